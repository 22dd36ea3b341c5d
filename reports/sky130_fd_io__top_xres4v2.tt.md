# sky130_fd_io__top_xres4v2 at tt

Made by `tarnish run --sample ci` at commit 68700fe. Fresh corner, plain schematic netlist.

## Against the kit

Kit comparison of sky130_fd_io__top_xres4v2 at tt against sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib

| Arc | Table | Median abs error (%) | Max abs error (%) | Mean signed error (%) | Compared | Outside kit grid |
|---|---|---|---|---|---|---|
| PAD_to_XRES_H_N_0 | cell_rise | 15.65 | 18.58 | -15.58 | 49 | 0 |
| PAD_to_XRES_H_N_0 | rise_transition | 17.06 | 27.91 | -16.87 | 49 | 0 |
| PAD_to_XRES_H_N_0 | cell_fall | 11.43 | 11.62 | -11.21 | 49 | 0 |
| PAD_to_XRES_H_N_0 | fall_transition | 13.13 | 28.85 | -13.34 | 49 | 0 |
| PAD_to_XRES_H_N_1 | cell_rise | 15.61 | 18.83 | -15.50 | 49 | 0 |
| PAD_to_XRES_H_N_1 | rise_transition | 17.06 | 28.82 | -16.89 | 49 | 0 |
| PAD_to_XRES_H_N_1 | cell_fall | 10.62 | 13.04 | -10.63 | 49 | 0 |
| PAD_to_XRES_H_N_1 | fall_transition | 13.52 | 29.01 | -13.39 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | cell_rise | 12.45 | 12.54 | -12.46 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | rise_transition | 17.22 | 28.93 | -17.16 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | cell_fall | 12.96 | 13.06 | -12.94 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | fall_transition | 13.82 | 28.79 | -13.48 | 49 | 0 |
| PAD_to_XRES_H_N_2 | cell_rise | 12.18 | 12.32 | -12.18 | 49 | 0 |
| PAD_to_XRES_H_N_2 | rise_transition | 17.31 | 28.92 | -17.02 | 49 | 0 |
| PAD_to_XRES_H_N_2 | cell_fall | 12.40 | 12.73 | -12.43 | 49 | 0 |
| PAD_to_XRES_H_N_2 | fall_transition | 13.87 | 28.83 | -13.56 | 49 | 0 |
| PAD_to_XRES_H_N_3 | cell_rise | 12.20 | 12.33 | -12.20 | 49 | 0 |
| PAD_to_XRES_H_N_3 | rise_transition | 17.13 | 28.83 | -17.06 | 49 | 0 |
| PAD_to_XRES_H_N_3 | cell_fall | 12.41 | 12.76 | -12.44 | 49 | 0 |
| PAD_to_XRES_H_N_3 | fall_transition | 13.73 | 28.95 | -13.51 | 49 | 0 |
| pooled | delays and slews | 12.49 | | | 980 | 0 |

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
