# Test table for the shift stage, made up for the tests (not device data).

[kind."test_nmos"]
polarity = "n"
m = 3.0
reference = { vgs = 2.5, vds = 5.5 }
dc_lifetime_s = 1.0e6
acceleration = { law = "exponential_inverse_vds", b_v = 100.0 }
delvto_range = [0.0, 0.1]
mulu0_range = [0.8, 1.0]
sets = [
  { age = 0.1, delvto = 0.005, mulu0 = 0.98 },
  { age = 1.0, delvto = 0.020, mulu0 = 0.95 },
  { age = 10.0, delvto = 0.050, mulu0 = 0.90 },
  { age = 100.0, delvto = 0.080, mulu0 = 0.85 },
]

# drain current enhancement that saturates early
[kind."test_pmos"]
polarity = "p"
m = 3.0
reference = { vgs = 2.0, vds = 5.5 }
dc_lifetime_s = 1.0e6
acceleration = { law = "exponential_inverse_vds", b_v = 150.0 }
delvto_range = [0.0, 0.009]
mulu0_range = [1.0, 1.07]
sets = [
  { age = 0.01, delvto = 0.004, mulu0 = 1.030 },
  { age = 0.1, delvto = 0.007, mulu0 = 1.050 },
  { age = 1.0, delvto = 0.008, mulu0 = 1.060 },
  { age = 10.0, delvto = 0.0082, mulu0 = 1.062 },
]
