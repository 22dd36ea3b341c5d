# Age table for the pull-up check's own tests, with round numbers so that every shift can be worked
# by hand. Not a model of any device.

[kind."sky130_fd_pr__nfet_g5v0d10v5"]
polarity = "n"
delvto_range = [0.0, 0.5]
mulu0_range = [0.5, 1.0]
sets = [
  { age = 1.0, delvto = 0.01, mulu0 = 0.99 },
  { age = 100.0, delvto = 0.1, mulu0 = 0.9 },
  { age = 10000.0, delvto = 0.2, mulu0 = 0.8 },
]

[kind."sky130_fd_pr__pfet_g5v0d10v5"]
polarity = "p"
delvto_range = [0.0, 0.013]
mulu0_range = [1.0, 1.07]
sets = [
  { age = 1.0, delvto = 0.004, mulu0 = 1.02 },
  { age = 16.0, delvto = 0.008, mulu0 = 1.04 },
]
