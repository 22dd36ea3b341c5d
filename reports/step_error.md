# Step error of PAD_to_XRES_H_N_0 at tt

Made by `python3 -m tarnish.steperror sky130_fd_io__top_xres4v2 tt PAD_to_XRES_H_N_0 --slew 12.5 --load 0.420067 --load 1.06942 --report reports/step_error.md` at commit 4182e6c. sky130_fd_io__top_xres4v2, input slew 12.5 ns. The fine run is the characteriser's own deck with the largest step forced to 2.4 ps, at reltol 0.0001 with bypass off.

| Load (pF) | Table | Written (ns) | Rerun (ns) | Fine step (ns) | Step error (%) |
|---|---|---|---|---|---|
| 0.420067 | cell_rise | 161.73 | 161.73 | 161.78 | -0.031 |
| 0.420067 | rise_transition | 0.571829 | 0.571829 | 0.568565 | +0.574 |
| 0.420067 | cell_fall | 164.141 | 164.141 | 164.207 | -0.041 |
| 0.420067 | fall_transition | 0.621293 | 0.621293 | 0.618388 | +0.470 |
| 1.06942 | cell_rise | 162.269 | 162.269 | 162.316 | -0.029 |
| 1.06942 | rise_transition | 1.31677 | 1.31677 | 1.3122 | +0.349 |
| 1.06942 | cell_fall | 164.816 | 164.816 | 164.885 | -0.042 |
| 1.06942 | fall_transition | 1.48493 | 1.48493 | 1.48129 | +0.246 |
