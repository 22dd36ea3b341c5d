* Parameters of the small model library tests/cases/models_lib.spice

.param
+ sw_vth0_test_fet = 0.0
+ sw_u0_test_fet = 1.0
.param sw_activecd = 0.0
