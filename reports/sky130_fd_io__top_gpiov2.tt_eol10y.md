# sky130_fd_io__top_gpiov2 at tt_eol10y

Made by `tarnish run profiles/eol10y.toml --cells sky130_fd_io__top_gpiov2` at commit 050ef94. Aged corner: profile eol10y, use class vddio3v3, extracted netlist view (the flat schematic back-annotated from the kit's layout).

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
| Xipath_q0_XI106_Xlvls_q0_XI338 | sky130_fd_pr__pfet_01v8 | 0.0147 |
| Xopath_q0_Xopath_q0_Xdatoe_q0_Xdat_ls_q0_XI32 | sky130_fd_pr__pfet_01v8_hvt | 0.0115 |
| Xamux_q0_XBBM_logic_Xamux_lv_decoder_q0_XI43_XMIP1 | sky130_fd_pr__pfet_01v8_hvt | 0.00609 |
| Xopath_q0_Xopath_q0_Xdatoe_q0_Xdat_ls_q0_XI33 | sky130_fd_pr__pfet_01v8_hvt | 0.00533 |
| Xopath_q0_Xopath_q0_Xpredrvr_q0_Xpd_strong_q0_XI87 | sky130_fd_pr__pfet_g5v0d10v5 | 0.00365 |

1008 of 1009 devices carry a shift. Largest delvto: 6.33 mV (Xopath_q0_Xopath_q0_Xpredrvr_q0_Xpd_strong_q0_XI87); largest mulu0 change: 7.11% (Xopath_q0_Xopath_q0_Xdatoe_q0_Xdat_ls_q0_XI32).

## Delay and slew shift against the fresh corner

| Arc | Table | Median change (%) | Largest change (%) | Points |
|---|---|---|---|---|
| OUT_to_PAD_8 | cell_rise | +0.1748 | +0.6691 | 91 |
| OUT_to_PAD_8 | cell_fall | -0.3761 | -0.7437 | 91 |
| OUT_to_PAD_8 | rise_transition | +0.4276 | +0.9763 | 91 |
| OUT_to_PAD_8 | fall_transition | -0.0113 | -0.2027 | 91 |

Changes smaller than the step error of the characteriser's policy for this pad (doc/method.rst, Window and time step, and reports/cost.md) are step error, not ageing.

## Grid

| Arc | Points | Slews added (ns) | Loads added (pF) |
|---|---|---|---|
| OUT_to_PAD_8 | 7 x 14 | none | 2.96727, 7.84675, 11.2004, 24.8136, 37.9376, 58.6191, 223.502 |

Every interval passed its probe.

## Pin capacitance

| Pin | Rise, extracted (pF) | Fall, extracted (pF) | Kit (pF) |
|---|---|---|---|
| AMUXBUS_A | 0.16590 | 0.16584 | 0.14854 |
| AMUXBUS_B | 0.16312 | 0.16299 | 0.14166 |
| ANALOG_EN | 0.04334 | 0.04327 | 0.03278 |
| ANALOG_POL | 0.02401 | 0.02403 | 0.01768 |
| ANALOG_SEL | 0.02777 | 0.02776 | 0.01676 |
| DM[0] | 0.01073 | 0.01071 | 0.00633 |
| DM[1] | 0.00718 | 0.00718 | 0.00467 |
| DM[2] | 0.00813 | 0.00811 | 0.00644 |
| ENABLE_H | 0.02248 | 0.02243 | 0.01819 |
| ENABLE_INP_H | 0.01201 | 0.01209 | 0.01230 |
| ENABLE_VDDA_H | 0.04367 | 0.04362 | 0.03301 |
| ENABLE_VDDIO | 0.06550 | 0.06531 | 0.05197 |
| ENABLE_VSWITCH_H | 0.03604 | 0.03600 | 0.02824 |
| HLD_H_N | 0.00761 | 0.00760 | 0.00535 |
| HLD_OVR | 0.00868 | 0.00867 | 0.00688 |
| IB_MODE_SEL | 0.00579 | 0.00579 | 0.00534 |
| INP_DIS | 0.00813 | 0.00816 | 0.00664 |
| OE_N | 0.02905 | 0.02894 | 0.02490 |
| OUT | 0.04367 | 0.04369 | 0.03679 |
| PAD | 2.02518 | 2.02058 | 1.11722 |
| SLOW | 0.01864 | 0.01865 | 0.01412 |
| VTRIP_SEL | 0.00848 | 0.00847 | 0.00673 |

## Not built

Not built yet: 47 of the kit's 48 timing arcs, 55 constraints (min_pulse_width_high, min_pulse_width_low, non_seq_hold_falling, non_seq_hold_rising, non_seq_setup_falling, non_seq_setup_rising), internal power and leakage power. Each stands in signoff/pending.
