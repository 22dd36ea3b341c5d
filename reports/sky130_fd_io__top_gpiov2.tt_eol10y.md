# sky130_fd_io__top_gpiov2 at tt_eol10y

Made by `tarnish run profiles/eol10y.toml --cells sky130_fd_io__top_gpiov2` at commit e284dbd with uncommitted changes. Aged corner: profile eol10y, use class vddio3v3.

## Against the kit

Not compared: the kit's tables describe fresh silicon, and this corner carries ten years of hot-carrier shifts. It is judged against its own netlist by signoff.

## Age and shifts

Use class vddio3v3, from the stress run of `python3 -m tarnish.stress sky130_fd_io__top_gpiov2 vddio3v3` (part of `tarnish run`). The age table is an assumption, not measured data.

| Method | Devices |
|---|---|
| equation 4 | 585 |
| equation 6, W_g = 0 | 424 |

| Largest Ages | Kind | Age |
|---|---|---|
| Xipath_q0_XI106_Xlvls_q0_XI338 | sky130_fd_pr__pfet_01v8 | 0.0146 |
| Xopath_q0_Xopath_q0_Xdatoe_q0_Xdat_ls_q0_XI32 | sky130_fd_pr__pfet_01v8_hvt | 0.0099 |
| Xipath_q0_XI106_Xlvls_q0_XI348 | sky130_fd_pr__nfet_01v8 | 0.00604 |
| Xamux_q0_XBBM_logic_Xamux_lv_decoder_q0_XI43_XMIP1 | sky130_fd_pr__pfet_01v8_hvt | 0.00553 |
| Xopath_q0_Xopath_q0_Xdatoe_q0_Xdat_ls_q0_XI33 | sky130_fd_pr__pfet_01v8_hvt | 0.00516 |

1009 of 1009 devices carry a shift. Largest delvto: 4.7 mV (Xopath_q0_Xopath_q0_Xpredrvr_q0_Xpd_strong_q0_XI87); largest mulu0 change: 6.93% (Xopath_q0_Xopath_q0_Xdatoe_q0_Xdat_ls_q0_XI32).

## Delay and slew shift against the fresh corner

| Arc | Table | Median change (%) | Largest change (%) | Points |
|---|---|---|---|---|
| OUT_to_PAD_8 | cell_rise | +0.0672 | +0.3702 | 77 |
| OUT_to_PAD_8 | cell_fall | -0.3768 | -0.8648 | 77 |
| OUT_to_PAD_8 | rise_transition | +0.1103 | +0.4392 | 77 |
| OUT_to_PAD_8 | fall_transition | -0.1315 | -0.6169 | 77 |

Changes smaller than the step error of the characteriser's policy for this pad (doc/method.rst, Window and time step, and reports/cost.md) are step error, not ageing.

## Grid

| Arc | Points | Slews added (ns) | Loads added (pF) |
|---|---|---|---|
| OUT_to_PAD_8 | 7 x 11 | none | 6.49174, 9.52106, 34.2609, 52.9421 |

## Pin capacitance

| Pin | Rise (pF) | Fall (pF) |
|---|---|---|
| AMUXBUS_A | 0.04178 | 0.04176 |
| AMUXBUS_B | 0.04178 | 0.04176 |
| ANALOG_EN | 0.00497 | 0.00497 |
| ANALOG_POL | 0.00235 | 0.00235 |
| ANALOG_SEL | 0.00234 | 0.00235 |
| DM[0] | 0.00362 | 0.00362 |
| DM[1] | 0.00362 | 0.00363 |
| DM[2] | 0.00362 | 0.00363 |
| ENABLE_H | 0.01531 | 0.01528 |
| ENABLE_INP_H | 0.00821 | 0.00827 |
| ENABLE_VDDA_H | 0.01137 | 0.01136 |
| ENABLE_VDDIO | 0.00856 | 0.00849 |
| ENABLE_VSWITCH_H | 0.00990 | 0.00989 |
| HLD_H_N | 0.00512 | 0.00512 |
| HLD_OVR | 0.00362 | 0.00363 |
| IB_MODE_SEL | 0.00362 | 0.00363 |
| INP_DIS | 0.00362 | 0.00362 |
| OE_N | 0.00884 | 0.00884 |
| OUT | 0.01120 | 0.01120 |
| PAD | 0.61103 | 0.60739 |
| SLOW | 0.00362 | 0.00362 |
| VTRIP_SEL | 0.00362 | 0.00362 |

## Not built

Not built yet: 47 of the kit's 48 timing arcs, 55 constraints (min_pulse_width_high, min_pulse_width_low, non_seq_hold_falling, non_seq_hold_rising, non_seq_setup_falling, non_seq_setup_rising), internal power and leakage power. Each stands in signoff/pending.
