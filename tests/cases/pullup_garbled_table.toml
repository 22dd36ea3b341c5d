# An age table whose second set gives its Age as text, for the pull-up check's tests.

[kind."sky130_fd_pr__nfet_g5v0d10v5"]
polarity = "n"
delvto_range = [0.0, 0.5]
mulu0_range = [0.5, 1.0]
sets = [
  { age = 1.0, delvto = 0.01, mulu0 = 0.99 },
  { age = "ten", delvto = 0.1, mulu0 = 0.9 },
]
