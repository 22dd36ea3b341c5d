# sky130_fd_io__top_xres4v2 at tt

Made by `tarnish run --sample ci` at commit a19cf43. Fresh corner, extracted netlist view (the flat schematic back-annotated from the kit's layout).

## Against the kit

| View | Our grid | Pooled median (%) | Limit (%) | Verdict |
|---|---|---|---|---|
| extracted | refined | 2.74 | 10 | pass |
| plain | the kit's own, not refined | 12.50 | 25 | pass |

Kit comparison of sky130_fd_io__top_xres4v2 at tt, extracted view, against sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib

| Arc | Table | Median abs error (%) | Max abs error (%) | Mean signed error (%) | Compared | Outside kit grid |
|---|---|---|---|---|---|---|
| PAD_to_XRES_H_N_0 | cell_rise | 2.15 | 5.20 | -2.11 | 49 | 0 |
| PAD_to_XRES_H_N_0 | rise_transition | 5.80 | 14.66 | 3.05 | 49 | 0 |
| PAD_to_XRES_H_N_0 | cell_fall | 4.33 | 5.65 | 4.51 | 49 | 0 |
| PAD_to_XRES_H_N_0 | fall_transition | 7.22 | 17.31 | 7.39 | 49 | 0 |
| PAD_to_XRES_H_N_1 | cell_rise | 2.68 | 6.08 | -2.61 | 49 | 0 |
| PAD_to_XRES_H_N_1 | rise_transition | 5.76 | 14.63 | 2.99 | 49 | 0 |
| PAD_to_XRES_H_N_1 | cell_fall | 4.11 | 5.95 | 4.08 | 49 | 0 |
| PAD_to_XRES_H_N_1 | fall_transition | 6.63 | 17.26 | 7.31 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | cell_rise | 1.01 | 1.12 | 1.01 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | rise_transition | 5.75 | 14.12 | 2.65 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | cell_fall | 2.08 | 2.16 | 2.08 | 49 | 0 |
| FILT_IN_H_to_XRES_H_N_0 | fall_transition | 6.43 | 17.15 | 7.20 | 49 | 0 |
| PAD_to_XRES_H_N_2 | cell_rise | 1.48 | 1.55 | 1.48 | 49 | 0 |
| PAD_to_XRES_H_N_2 | rise_transition | 5.78 | 14.99 | 2.81 | 49 | 0 |
| PAD_to_XRES_H_N_2 | cell_fall | 2.64 | 2.74 | 2.64 | 49 | 0 |
| PAD_to_XRES_H_N_2 | fall_transition | 6.30 | 17.00 | 7.11 | 49 | 0 |
| PAD_to_XRES_H_N_3 | cell_rise | 1.47 | 1.54 | 1.47 | 49 | 0 |
| PAD_to_XRES_H_N_3 | rise_transition | 5.71 | 14.86 | 2.78 | 49 | 0 |
| PAD_to_XRES_H_N_3 | cell_fall | 2.64 | 2.74 | 2.63 | 49 | 0 |
| PAD_to_XRES_H_N_3 | fall_transition | 6.36 | 16.98 | 7.17 | 49 | 0 |
| pooled | delays and slews | 2.74 | | | 980 | 0 |

Limit on the pooled median: 10%. Our grid: refined. Points outside the kit grid are not compared.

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

| Pin | Rise, extracted (pF) | Fall, extracted (pF) | Rise, plain (pF) | Fall, plain (pF) | Kit (pF) |
|---|---|---|---|---|---|
| DISABLE_PULLUP_H | 0.02173 | 0.02170 | 0.01024 | 0.01023 | 0.01832 |
| ENABLE_H | 0.03141 | 0.03104 | 0.01859 | 0.01860 | 0.02843 |
| ENABLE_VDDIO | 0.01866 | 0.01944 | 0.00235 | 0.00235 | 0.01743 |
| EN_VDDIO_SIG_H | 0.03952 | 0.03997 | 0.01682 | 0.01703 | 0.03221 |
| FILT_IN_H | 0.01137 | 0.01137 | 0.00189 | 0.00189 | 0.00945 |
| INP_SEL_H | 0.02933 | 0.02931 | 0.01697 | 0.01696 | 0.02471 |
| PAD | 1.04039 | 1.03915 | 0.23804 | 0.23670 | 0.93241 |
| PULLUP_H | 0.04370 | 0.04363 | 0.00633 | 0.00634 | 0.12285 |

Pins without a stated capacitance:

- AMUXBUS_A: the rise edge moves no charge (-0 F)
- AMUXBUS_B: the rise edge moves no charge (-0 F)
- PAD_A_ESD_H: static current carries 2 times the rise charge, so charge over swing is no capacitance
- TIE_WEAK_HI_H: static current carries 1.55 times the rise charge, so charge over swing is no capacitance

## Not built

Not built yet: 2 constraints (non_seq_hold_falling, non_seq_hold_rising), internal power and leakage power. Each stands in signoff/pending.
