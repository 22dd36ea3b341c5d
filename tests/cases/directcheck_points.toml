# Points that tarnish.directcheck runs besides its off-grid ones. Slew in the library's time
# unit, board in its capacitance unit: the load outside the pad, to which the library's stated
# PAD capacitance is added for the table lookup, as OpenSTA does.

# gpiov2's fall_transition rises steeply above the 16.49 pF column and flattens towards 35.17 pF
[[point]]
name = "steep_fall"
cell = "sky130_fd_io__top_gpiov2"
arc = "OUT_to_PAD_8"
corners = ["tt", "tt_eol10y"]
slew = 0.76
board = 21.0
