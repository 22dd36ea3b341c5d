# sky130_fd_io__top_xres4v2 at tt

Made by `tarnish run --sample ci` at commit 4182e6c. Fresh corner, plain schematic netlist.

## Against the kit

Kit comparison of sky130_fd_io__top_xres4v2 at tt against sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib

| Arc | Table | Median abs error (%) | Max abs error (%) | Mean signed error (%) | Compared | Outside kit grid |
|---|---|---|---|---|---|---|
| PAD_to_XRES_H_N_0 | cell_rise | 15.66 | 18.59 | -15.59 | 49 | 0 |
| PAD_to_XRES_H_N_0 | rise_transition | 17.06 | 27.93 | -16.88 | 49 | 0 |
| PAD_to_XRES_H_N_0 | cell_fall | 11.44 | 11.63 | -11.21 | 49 | 0 |
| PAD_to_XRES_H_N_0 | fall_transition | 13.13 | 28.96 | -13.36 | 49 | 0 |
| PAD_to_XRES_H_N_1 | cell_rise | 15.62 | 18.84 | -15.51 | 49 | 0 |
| PAD_to_XRES_H_N_1 | rise_transition | 17.16 | 28.84 | -16.90 | 49 | 0 |
| PAD_to_XRES_H_N_1 | cell_fall | 10.63 | 13.05 | -10.64 | 49 | 0 |
| PAD_to_XRES_H_N_1 | fall_transition | 13.55 | 29.02 | -13.42 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | cell_rise | 12.46 | 12.55 | -12.47 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | rise_transition | 17.12 | 28.96 | -17.15 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | cell_fall | 12.97 | 13.07 | -12.95 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | fall_transition | 13.81 | 28.78 | -13.49 | 49 | 0 |
| PAD_to_XRES_H_N_2 | cell_rise | 12.19 | 12.33 | -12.19 | 49 | 0 |
| PAD_to_XRES_H_N_2 | rise_transition | 17.31 | 29.06 | -17.03 | 49 | 0 |
| PAD_to_XRES_H_N_2 | cell_fall | 12.41 | 12.74 | -12.44 | 49 | 0 |
| PAD_to_XRES_H_N_2 | fall_transition | 13.86 | 28.77 | -13.55 | 49 | 0 |
| PAD_to_XRES_H_N_3 | cell_rise | 12.21 | 12.34 | -12.21 | 49 | 0 |
| PAD_to_XRES_H_N_3 | rise_transition | 17.10 | 28.93 | -17.07 | 49 | 0 |
| PAD_to_XRES_H_N_3 | cell_fall | 12.42 | 12.77 | -12.45 | 49 | 0 |
| PAD_to_XRES_H_N_3 | fall_transition | 13.77 | 28.93 | -13.50 | 49 | 0 |
| pooled | delays and slews | 12.50 | | | 980 | 0 |

Limit on the pooled median: 25%. Points outside the kit grid are not compared.

Verdict: pass.

## Grid

| Arc | Points | Slews added (ns) | Loads added (pF) |
|---|---|---|---|
| PAD_to_XRES_H_N_0 | 7 x 7 | none | none |
| PAD_to_XRES_H_N_1 | 7 x 7 | none | none |
| FILT_IN_H_to_XRES_H_N_0 | 7 x 7 | none | none |
| PAD_to_XRES_H_N_2 | 7 x 7 | none | none |
| PAD_to_XRES_H_N_3 | 7 x 7 | none | none |

## Pin capacitance

| Pin | Rise (pF) | Fall (pF) |
|---|---|---|
| DISABLE_PULLUP_H | 0.01024 | 0.01023 |
| ENABLE_H | 0.01859 | 0.01860 |
| ENABLE_VDDIO | 0.00235 | 0.00235 |
| EN_VDDIO_SIG_H | 0.01682 | 0.01703 |
| FILT_IN_H | 0.00189 | 0.00189 |
| INP_SEL_H | 0.01697 | 0.01696 |
| PAD | 0.23804 | 0.23670 |
| PULLUP_H | 0.00633 | 0.00634 |

Pins without a stated capacitance:

- AMUXBUS_A: the rise edge moves no charge (-0 F)
- AMUXBUS_B: the rise edge moves no charge (-0 F)
- PAD_A_ESD_H: static current carries 2 times the rise charge, so charge over swing is no capacitance
- TIE_WEAK_HI_H: static current carries 2 times the rise charge, so charge over swing is no capacitance

## Not built

Not built yet: 2 constraints (non_seq_hold_falling, non_seq_hold_rising), internal power and leakage power. Each stands in signoff/pending.
