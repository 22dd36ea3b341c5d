# Age table for the stress tests only. An assumption, not measured data: the numbers are round
# values chosen so that the tests can state their expected Age by hand.

[kind."sky130_fd_pr__nfet_g5v0d10v5"]
polarity = "n"
m = 3.0
reference = { vgs = 1.8, vds = 3.6 }
dc_lifetime_s = 3.15576e7
acceleration = { law = "exponential_inverse_vds", b_v = 40.0 }

[kind."sky130_fd_pr__pfet_g5v0d10v5"]
polarity = "p"
m = 3.0
reference = { vgs = -1.8, vds = -3.6 }
dc_lifetime_s = 1.0e8
acceleration = { law = "exponential_inverse_vds", b_v = 40.0 }

[kind."sky130_fd_pr__nfet_05v0_nvt"]
polarity = "n"
m = 3.0
reference = { vgs = 2.5, vds = 5.5 }
dc_lifetime_s = 3.15576e7
acceleration = { law = "exponential_inverse_vds", b_v = 40.0 }

[kind."sky130_fd_pr__nfet_01v8"]
polarity = "n"
m = 3.0
reference = { vgs = 1.0, vds = 1.98 }
dc_lifetime_s = 3.15576e7
acceleration = { law = "exponential_inverse_vds", b_v = 20.0 }

[kind."sky130_fd_pr__pfet_01v8_hvt"]
polarity = "p"
m = 3.0
reference = { vgs = -1.0, vds = -1.98 }
dc_lifetime_s = 1.0e8
acceleration = { law = "exponential_inverse_vds", b_v = 20.0 }
