# Mission profile of the stress tests: one year of use, so that a device held at the reference DC
# stress of its kind all its life reaches Age 1 (the test age table gives the DC lifetime one year).
name = "stresstest"
lifetime_years = 1
cells = ["tarnish_stress_cell", "tarnish_window_cell", "tarnish_duty_n_cell", "tarnish_duty_p_cell",
         "tarnish_bracket_cell"]
corners = ["tt"]

[use_class.test]
corners = ["tt"]
process = "tt"
temperature_c = 25
supplies = { vccd = 1.8, vddio = 3.3 }

[pad.tarnish_stress_cell]
signal = "IN"
asserted_level = 0
asserted_share = 0.5
toggle_rate_hz = 1e6
active_fraction = 0.25
edge_s = 1e-9
source_ohm = 10
levels = { EN = 0, VG = 1, VGH = 1 }
loads = { OUT = 0.01 }
idle = [{ name = "released", levels = { IN = 1, EN = 1 } }]
stress = { settle_s = 0.2e-6, cycles = 2, max_step_s = 2e-9, reltol = 1e-4 }

[pad.tarnish_window_cell]
signal = "IN"
asserted_level = 0
asserted_share = 0.4
toggle_rate_hz = 1e6
active_fraction = 1.0
edge_s = 10e-9
source_ohm = 1
levels = { VG = 1, VGP = 1 }
stress = { settle_s = 0, cycles = 1, max_step_s = 1e-9, reltol = 1e-4 }

# windows of 1/(8 x 28) and 1/350 of a 1 us cycle: asserted time less 0.8 of the 1 ns edge
[pad.tarnish_duty_n_cell]
signal = "IN"
asserted_level = 1
asserted_share = 0.005264286
toggle_rate_hz = 1e6
active_fraction = 1.0
edge_s = 1e-9
source_ohm = 1
levels = { VG = 1 }
stress = { settle_s = 0, cycles = 1, max_step_s = 5e-12, reltol = 1e-4 }

[pad.tarnish_duty_p_cell]
signal = "IN"
asserted_level = 0
asserted_share = 0.003657143
toggle_rate_hz = 1e6
active_fraction = 1.0
edge_s = 1e-9
source_ohm = 1
levels = { VGP = 1 }
stress = { settle_s = 0, cycles = 1, max_step_s = 5e-12, reltol = 1e-4 }

[pad.tarnish_bracket_cell]
signal = "DM[2]"
asserted_level = 0
asserted_share = 0.5
toggle_rate_hz = 1e6
active_fraction = 0.5
edge_s = 1e-9
source_ohm = 10
loads = { "pad<1>" = 0.01 }
idle = [{ name = "low", levels = { "DM[2]" = 0 } }]
stress = { settle_s = 0, cycles = 1, max_step_s = 2e-9, reltol = 1e-4 }
