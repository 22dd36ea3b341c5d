* Small model library in the kit's combined form, cut by tests/test_models.py

* Typical corner (tt)
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1
.include models_lib_params.spice
.option scale=1.0u

.model test_res_used r rsh = 48.2
.model test_res_spare r rsh = 319.8

* three bins that meet at L = 0.5 um and W = 1 um
.subckt  test_fet  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0
+ swx_vth = {sw_vth0_test_fet}

Mtest_fet  d g s b tshort_model l = {l} w = {w} ad = {ad} as = {as} nf = {nf}
* + mulu0  = sw_u0_test_fet
+ delvto = {swx_vth}

.model tshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7
+ wmax = 1E-6 version = 4.5
+ vth0 = 0.52
.model tshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 5E-7
* wmin and wmax on the next line
+ wmin = 1E-6 wmax = 5E-6 version = 4.5
+ vth0 = 0.51
.model tshort_model.3 nmos level = 54 lmin = 5E-7 lmax = 2E-6 wmin = 4.2E-7 wmax = 5E-6 version = 4.5 vth0 = 0.50
.ends test_fet

.subckt  test_pair  d g s b
Xtest_pair_fet  d g s b test_fet l = {0.15*2} w = 0.42
.ends test_pair

.subckt  test_spare  d g s b
Mtest_spare  d g s b tspare_model l = 1 w = 1
.model tspare_model nmos level = 54
.ends test_spare
.endl tt

* Fast corner (ff)
.lib ff
.param corner_factor=1
.endl ff
