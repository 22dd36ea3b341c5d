# sky130_fd_io__top_gpiov2 at tt

Made by `tarnish run profiles/eol10y.toml --cells sky130_fd_io__top_gpiov2` at commit 050ef94. Fresh corner, extracted netlist view (the flat schematic back-annotated from the kit's layout).

## Against the kit

Kit comparison of sky130_fd_io__top_gpiov2 at tt, extracted view, against sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib

| Arc | Table | Median abs error (%) | Max abs error (%) | Mean signed error (%) | Compared | Outside kit grid |
|---|---|---|---|---|---|---|
| OUT_to_PAD_8 | cell_rise | 3.10 | 10.99 | -1.09 | 91 | 0 |
| OUT_to_PAD_8 | rise_transition | 8.18 | 14.88 | -5.94 | 91 | 0 |
| OUT_to_PAD_8 | cell_fall | 5.48 | 14.52 | 6.74 | 91 | 0 |
| OUT_to_PAD_8 | fall_transition | 16.16 | 24.32 | 12.00 | 91 | 0 |
| pooled | delays and slews | 5.71 | | | 364 | 0 |

Limit on the pooled median: 10%. Our grid: refined. Points outside the kit grid are not compared.

Compared at equal board load (OUT_to_PAD_8): our index less our stated pad capacitance against the kit's index less the kit's.

Verdict: pass.

## Grid

| Arc | Points | Slews added (ns) | Loads added (pF) |
|---|---|---|---|
| OUT_to_PAD_8 | 7 x 13 | none | 7.84674, 11.2004, 24.8136, 37.9376, 58.6191, 223.502 |

Every interval passed its probe.

## Pin capacitance

| Pin | Rise, extracted (pF) | Fall, extracted (pF) | Kit (pF) |
|---|---|---|---|
| AMUXBUS_A | 0.16590 | 0.16584 | 0.14854 |
| AMUXBUS_B | 0.16312 | 0.16299 | 0.14166 |
| ANALOG_EN | 0.04334 | 0.04327 | 0.03278 |
| ANALOG_POL | 0.02402 | 0.02403 | 0.01768 |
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
| OE_N | 0.02905 | 0.02895 | 0.02490 |
| OUT | 0.04365 | 0.04368 | 0.03679 |
| PAD | 2.02517 | 2.02057 | 1.11722 |
| SLOW | 0.01864 | 0.01865 | 0.01412 |
| VTRIP_SEL | 0.00848 | 0.00847 | 0.00673 |

## Not built

Not built yet: 47 of the kit's 48 timing arcs, 55 constraints (min_pulse_width_high, min_pulse_width_low, non_seq_hold_falling, non_seq_hold_rising, non_seq_setup_falling, non_seq_setup_rising), internal power and leakage power. Each stands in signoff/pending.
