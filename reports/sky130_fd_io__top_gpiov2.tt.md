# sky130_fd_io__top_gpiov2 at tt

Made by `tarnish run profiles/eol10y.toml --cells sky130_fd_io__top_gpiov2` at commit e284dbd with uncommitted changes. Fresh corner, plain schematic netlist.

## Against the kit

Kit comparison of sky130_fd_io__top_gpiov2 at tt against sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib

| Arc | Table | Median abs error (%) | Max abs error (%) | Mean signed error (%) | Compared | Outside kit grid |
|---|---|---|---|---|---|---|
| OUT_to_PAD_8 | cell_rise | 26.65 | 34.99 | -26.07 | 77 | 0 |
| OUT_to_PAD_8 | rise_transition | 30.22 | 40.60 | -26.30 | 77 | 0 |
| OUT_to_PAD_8 | cell_fall | 25.25 | 36.86 | -23.14 | 77 | 0 |
| OUT_to_PAD_8 | fall_transition | 18.11 | 22.72 | -10.68 | 77 | 0 |
| pooled | delays and slews | 21.92 | | | 308 | 0 |

Limit on the pooled median: 25%. Points outside the kit grid are not compared.

Verdict: pass.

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
| OUT | 0.01119 | 0.01119 |
| PAD | 0.61106 | 0.60730 |
| SLOW | 0.00362 | 0.00362 |
| VTRIP_SEL | 0.00362 | 0.00362 |

## Not built

Not built yet: 47 of the kit's 48 timing arcs, 55 constraints (min_pulse_width_high, min_pulse_width_low, non_seq_hold_falling, non_seq_hold_rising, non_seq_setup_falling, non_seq_setup_rising), internal power and leakage power. Each stands in signoff/pending.
