# sky130_fd_io__top_xres4v2 at tt_eol10y

Made by `tarnish run --sample ci` at commit a19cf43. Aged corner: profile eol10y, use class vddio3v3, extracted netlist view (the flat schematic back-annotated from the kit's layout).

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
| XI367_XI9 | sky130_fd_pr__pfet_g5v0d10v5 | 2.37e-07 |
| Xgpio_inbuf_q0_XI14 | sky130_fd_pr__pfet_g5v0d10v5 | 5.09e-08 |
| Xgpio_inbuf_q0_XI252 | sky130_fd_pr__pfet_g5v0d10v5 | 1.48e-08 |
| XI361 | sky130_fd_pr__pfet_g5v0d10v5 | 2.33e-09 |

149 of 152 devices carry a shift. Largest delvto: 0.5 mV (XI367_XI9); largest mulu0 change: 0.663% (Xgpio_inbuf_q0_XI165_XMIP1).

## Delay and slew shift against the fresh corner

| Arc | Table | Median change (%) | Largest change (%) | Points |
|---|---|---|---|---|
| PAD_to_XRES_H_N_0 | cell_rise | -0.0026 | -0.0034 | 49 |
| PAD_to_XRES_H_N_0 | cell_fall | +0.0007 | +0.0012 | 49 |
| PAD_to_XRES_H_N_0 | rise_transition | -0.0008 | -0.2228 | 49 |
| PAD_to_XRES_H_N_0 | fall_transition | +0.0026 | -0.3307 | 49 |
| PAD_to_XRES_H_N_1 | cell_rise | -0.0028 | -0.0039 | 49 |
| PAD_to_XRES_H_N_1 | cell_fall | +0.0005 | +0.0015 | 49 |
| PAD_to_XRES_H_N_1 | rise_transition | +0.0054 | -0.2202 | 49 |
| PAD_to_XRES_H_N_1 | fall_transition | +0.0005 | -0.3242 | 49 |
| FILT_IN_H_to_XRES_H_N_0 | cell_rise | -0.0038 | -0.0044 | 49 |
| FILT_IN_H_to_XRES_H_N_0 | cell_fall | +0.0010 | +0.0021 | 49 |
| FILT_IN_H_to_XRES_H_N_0 | rise_transition | -0.0036 | -0.1499 | 49 |
| FILT_IN_H_to_XRES_H_N_0 | fall_transition | -0.0013 | +0.1880 | 49 |
| PAD_to_XRES_H_N_2 | cell_rise | -0.0029 | -0.0039 | 49 |
| PAD_to_XRES_H_N_2 | cell_fall | +0.0008 | +0.0015 | 49 |
| PAD_to_XRES_H_N_2 | rise_transition | -0.0084 | +0.1981 | 49 |
| PAD_to_XRES_H_N_2 | fall_transition | +0.0004 | +0.2228 | 49 |
| PAD_to_XRES_H_N_3 | cell_rise | -0.0029 | -0.0045 | 49 |
| PAD_to_XRES_H_N_3 | cell_fall | +0.0008 | +0.0024 | 49 |
| PAD_to_XRES_H_N_3 | rise_transition | -0.0021 | +0.1604 | 49 |
| PAD_to_XRES_H_N_3 | fall_transition | -0.0012 | -0.2785 | 49 |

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

| Pin | Rise, extracted (pF) | Fall, extracted (pF) | Kit (pF) |
|---|---|---|---|
| DISABLE_PULLUP_H | 0.02173 | 0.02170 | 0.01832 |
| ENABLE_H | 0.03141 | 0.03104 | 0.02843 |
| ENABLE_VDDIO | 0.01871 | 0.01944 | 0.01743 |
| EN_VDDIO_SIG_H | 0.03952 | 0.03997 | 0.03221 |
| FILT_IN_H | 0.01137 | 0.01137 | 0.00945 |
| INP_SEL_H | 0.02933 | 0.02931 | 0.02471 |
| PAD | 1.04039 | 1.03915 | 0.93241 |
| PULLUP_H | 0.04370 | 0.04363 | 0.12285 |

Pins without a stated capacitance:

- AMUXBUS_A: the rise edge moves no charge (-0 F)
- AMUXBUS_B: the rise edge moves no charge (-0 F)
- PAD_A_ESD_H: static current carries 2 times the rise charge, so charge over swing is no capacitance
- TIE_WEAK_HI_H: static current carries 1.55 times the rise charge, so charge over swing is no capacitance

## Not built

Not built yet: 2 constraints (non_seq_hold_falling, non_seq_hold_rising), internal power and leakage power. Each stands in signoff/pending.
