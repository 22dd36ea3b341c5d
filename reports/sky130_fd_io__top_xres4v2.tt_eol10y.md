# sky130_fd_io__top_xres4v2 at tt_eol10y

Made by `tarnish run --sample ci` at commit 4182e6c. Aged corner: profile eol10y, use class vddio3v3.

## Against the kit

Not compared: the kit's tables describe fresh silicon, and this corner carries ten years of hot-carrier shifts. It is judged against its own netlist by signoff.

## Age and shifts

Use class vddio3v3, from the stress run of `python3 -m tarnish.stress sky130_fd_io__top_xres4v2 vddio3v3` (part of `tarnish run`). The age table is an assumption, not measured data.

| Method | Devices |
|---|---|
| equation 4 | 76 |
| equation 6, W_g = 0 | 76 |

| Largest Ages | Kind | Age |
|---|---|---|
| Xgpio_inbuf_q0_XI165_XMIP1 | sky130_fd_pr__pfet_01v8_hvt | 1.34e-06 |
| XI367_XI9 | sky130_fd_pr__pfet_g5v0d10v5 | 1.86e-07 |
| Xgpio_inbuf_q0_XI14 | sky130_fd_pr__pfet_g5v0d10v5 | 3.26e-08 |
| Xgpio_inbuf_q0_XI252 | sky130_fd_pr__pfet_g5v0d10v5 | 8.6e-09 |
| XI361 | sky130_fd_pr__pfet_g5v0d10v5 | 2.33e-09 |

148 of 152 devices carry a shift. Largest delvto: 0.469 mV (XI367_XI9); largest mulu0 change: 0.663% (Xgpio_inbuf_q0_XI165_XMIP1).

## Delay and slew shift against the fresh corner

| Arc | Table | Median change (%) | Largest change (%) | Points |
|---|---|---|---|---|
| PAD_to_XRES_H_N_0 | cell_rise | -0.0020 | -0.0030 | 49 |
| PAD_to_XRES_H_N_0 | cell_fall | +0.0003 | +0.0017 | 49 |
| PAD_to_XRES_H_N_0 | rise_transition | +0.0019 | +0.2507 | 49 |
| PAD_to_XRES_H_N_0 | fall_transition | +0.0018 | -0.3904 | 49 |
| PAD_to_XRES_H_N_1 | cell_rise | -0.0020 | -0.0035 | 49 |
| PAD_to_XRES_H_N_1 | cell_fall | +0.0002 | +0.0013 | 49 |
| PAD_to_XRES_H_N_1 | rise_transition | -0.0037 | -0.2181 | 49 |
| PAD_to_XRES_H_N_1 | fall_transition | +0.0014 | +0.4826 | 49 |
| FILT_IN_H_to_XRES_H_N_0 | cell_rise | -0.0031 | -0.0039 | 49 |
| FILT_IN_H_to_XRES_H_N_0 | cell_fall | +0.0006 | +0.0020 | 49 |
| FILT_IN_H_to_XRES_H_N_0 | rise_transition | -0.0001 | +0.2781 | 49 |
| FILT_IN_H_to_XRES_H_N_0 | fall_transition | -0.0030 | -0.3868 | 49 |
| PAD_to_XRES_H_N_2 | cell_rise | -0.0019 | -0.0034 | 49 |
| PAD_to_XRES_H_N_2 | cell_fall | +0.0005 | +0.0013 | 49 |
| PAD_to_XRES_H_N_2 | rise_transition | -0.0043 | +0.1917 | 49 |
| PAD_to_XRES_H_N_2 | fall_transition | +0.0009 | +0.3473 | 49 |
| PAD_to_XRES_H_N_3 | cell_rise | -0.0020 | -0.0033 | 49 |
| PAD_to_XRES_H_N_3 | cell_fall | +0.0005 | +0.0019 | 49 |
| PAD_to_XRES_H_N_3 | rise_transition | -0.0041 | +0.2262 | 49 |
| PAD_to_XRES_H_N_3 | fall_transition | +0.0011 | +0.3053 | 49 |

Changes smaller than the step error of the characteriser's policy for this pad (doc/method.rst, Window and time step, and reports/cost.md) are step error, not ageing.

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
| PAD | 0.23794 | 0.23670 |
| PULLUP_H | 0.00633 | 0.00634 |

Pins without a stated capacitance:

- AMUXBUS_A: the rise edge moves no charge (-0 F)
- AMUXBUS_B: the rise edge moves no charge (-0 F)
- PAD_A_ESD_H: static current carries 2 times the rise charge, so charge over swing is no capacitance
- TIE_WEAK_HI_H: static current carries 2 times the rise charge, so charge over swing is no capacitance

## Not built

Not built yet: 2 constraints (non_seq_hold_falling, non_seq_hold_rising), internal power and leakage power. Each stands in signoff/pending.
