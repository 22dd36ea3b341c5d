# Operating envelopes of the small stress-test cells

[tarnish_stress_cell]
cell = "tarnish_stress_cell"
open = { pins = [] }

[tarnish_stress_cell.supplies]
VDD = "vddio"
VD = 3.6
VSS = 0

[tarnish_stress_cell.levels]
IN = "vddio"
EN = 1.8
VG = 1.8
VGH = 2.5

[tarnish_window_cell]
cell = "tarnish_window_cell"
open = { pins = ["HALF"] }

[tarnish_window_cell.supplies]
VDD = "vddio"
VSS = 0

[tarnish_window_cell.levels]
IN = "vddio"
VG = 3.3
VGP = 1.7

[tarnish_duty_n_cell]
cell = "tarnish_duty_n_cell"
open = { pins = [] }

[tarnish_duty_n_cell.supplies]
VSS = 0

[tarnish_duty_n_cell.levels]
IN = "vddio"
VG = 3.3

[tarnish_duty_p_cell]
cell = "tarnish_duty_p_cell"
open = { pins = [] }

[tarnish_duty_p_cell.supplies]
VDD = "vddio"

[tarnish_duty_p_cell.levels]
IN = "vddio"
VGP = 1.7

[tarnish_bracket_cell]
cell = "tarnish_bracket_cell"
open = { pins = [] }

[tarnish_bracket_cell.supplies]
VDD = "vddio"
VSS = 0

[tarnish_bracket_cell.levels]
"DM[2]" = "vddio"
