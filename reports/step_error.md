# Step error of PAD_to_XRES_H_N_0 at tt

Made by `python3 -m tarnish.steperror sky130_fd_io__top_xres4v2 tt PAD_to_XRES_H_N_0 --slew 12.5 --load 0.420067 --load 1.06942 --report reports/step_error.md` at commit d7886a4 with uncommitted changes. sky130_fd_io__top_xres4v2, input slew 12.5 ns. The fine run is the characteriser's own deck with the largest step forced to 2.4 ps, at reltol 0.0001 with bypass off.

| Load (pF) | Table | Written (ns) | Rerun (ns) | Fine step (ns) | Step error (%) |
|---|---|---|---|---|---|
| 0.420067 | cell_rise | 187.614 | 187.614 | 187.672 | -0.031 |
| 0.420067 | rise_transition | 0.642631 | 0.642631 | 0.63867 | +0.620 |
| 0.420067 | cell_fall | 193.019 | 193.019 | 193.088 | -0.036 |
| 0.420067 | fall_transition | 0.687838 | 0.687838 | 0.683817 | +0.588 |
| 1.06942 | cell_rise | 188.17 | 188.17 | 188.224 | -0.029 |
| 1.06942 | rise_transition | 1.36325 | 1.36325 | 1.35908 | +0.307 |
| 1.06942 | cell_fall | 193.706 | 193.706 | 193.775 | -0.036 |
| 1.06942 | fall_transition | 1.5266 | 1.5266 | 1.5229 | +0.243 |
