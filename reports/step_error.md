# Step error of PAD_to_XRES_H_N_0 at tt

Made by `python3 -m tarnish.steperror sky130_fd_io__top_xres4v2 tt PAD_to_XRES_H_N_0 --slew 12.5 --load 0.420067 --load 1.06942 --report reports/step_error.md` at commit 98ecf1f. sky130_fd_io__top_xres4v2, input slew 12.5 ns. The fine run is the characteriser's own deck with the largest step forced to 2.4 ps.

| Load (pF) | Table | Written (ns) | Rerun (ns) | Fine step (ns) | Step error (%) |
|---|---|---|---|---|---|
| 0.420067 | cell_rise | 161.744 | 161.744 | 161.78 | -0.022 |
| 0.420067 | rise_transition | 0.571194 | 0.571194 | 0.568565 | +0.462 |
| 0.420067 | cell_fall | 164.152 | 164.152 | 164.207 | -0.034 |
| 0.420067 | fall_transition | 0.621522 | 0.621522 | 0.618388 | +0.507 |
| 1.06942 | cell_rise | 162.281 | 162.281 | 162.316 | -0.021 |
| 1.06942 | rise_transition | 1.31787 | 1.31787 | 1.3122 | +0.432 |
| 1.06942 | cell_fall | 164.826 | 164.826 | 164.885 | -0.036 |
| 1.06942 | fall_transition | 1.48625 | 1.48625 | 1.48129 | +0.335 |
