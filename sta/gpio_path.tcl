# CLK to PAD delay of designs/gpio_path.v through the pad's OUT to PAD arc.
# Settings come from the environment: TARNISH_HD_LIB, TARNISH_LIBERTY, TARNISH_DESIGN,
# TARNISH_CASE (pin value pairs), TARNISH_SLEW (clock, ns, 20-80) and TARNISH_LOAD (pF on PAD).

read_liberty $::env(TARNISH_HD_LIB)
read_liberty $::env(TARNISH_LIBERTY)
read_verilog $::env(TARNISH_DESIGN)
link_design gpio_path

# mode pins at the state of the arc being timed
foreach {pin value} $::env(TARNISH_CASE) {
  set port [get_ports $pin]
  if {$port eq ""} {
    error "no port $pin in gpio_path"
  }
  set_case_analysis $value $port
}

# The clock is propagated so that the flop's CLK pin sees the port's transition, as the
# ngspice ramp gives it, in place of an ideal clock's zero slew.
create_clock -name clk -period 100 [get_ports CLK]
set_propagated_clock [get_clocks clk]
set_input_transition $::env(TARNISH_SLEW) [get_ports CLK]

# OpenSTA adds the PAD pin's own capacitance from the library to this external load
set_load $::env(TARNISH_LOAD) [get_ports PAD]

# every OUT to PAD arc of the pad, with whether case analysis turned it off
foreach edge [get_timing_edges -from [get_pins gpio/OUT] -to [get_pins gpio/PAD]] {
  puts "arc [$edge is_disabled_constant] [$edge cond]"
}

foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -from [get_pins launch/CLK] -${edge}_to [get_ports PAD]]
  if {[llength $ends] != 1} {
    error "expected one $edge path from launch/CLK to PAD, found [llength $ends]"
  }
  puts "sta_$edge = [[lindex $ends 0] data_arrival_time]"
  report_checks -unconstrained -from [get_pins launch/CLK] -${edge}_to [get_ports PAD] \
    -format full -fields {cap slew input_pins} -digits 6
}

# capacitance in F, as OpenSTA holds it
puts "sta_load = [[get_nets PAD] capacitance [sta::cmd_scene] max]"
exit 0
