# PAD to XRES_H_N delay of designs/xres_path.v, and optionally its SDF round trip.
# Settings come from the environment: TARNISH_LIBERTY, TARNISH_DESIGN, TARNISH_CASE
# (pin value pairs), TARNISH_SLEW (ns, 20-80), TARNISH_LOAD (pF) and TARNISH_SDF.

read_liberty $::env(TARNISH_LIBERTY)
read_verilog $::env(TARNISH_DESIGN)
link_design xres_path

# mode pins at the state of the arc being timed
foreach {pin value} $::env(TARNISH_CASE) {
  set port [get_ports $pin]
  if {$port eq ""} {
    error "no port $pin in xres_path"
  }
  set_case_analysis $value $port
}

set_input_transition $::env(TARNISH_SLEW) [get_ports PAD]

# The library states no capacitance on XRES_H_N, so OpenSTA's load on the net is
# this set_load alone. The net capacitance is printed so the caller can hold it to that.
set_load $::env(TARNISH_LOAD) [get_ports XRES_H_N]

proc report_delays {label} {
  foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -${edge}_from [get_ports PAD] -to [get_ports XRES_H_N]]
    if {[llength $ends] != 1} {
      error "expected one $edge path from PAD to XRES_H_N, found [llength $ends]"
    }
    puts "${label}_$edge = [[lindex $ends 0] data_arrival_time]"
  }
}

# times in s and capacitance in F, as OpenSTA holds them
report_delays sta
puts "sta_load = [[get_nets XRES_H_N] capacitance [sta::cmd_scene] max]"

if {[info exists ::env(TARNISH_SDF)] && $::env(TARNISH_SDF) ne ""} {
  write_sdf -digits 6 $::env(TARNISH_SDF)
  read_sdf $::env(TARNISH_SDF)
  report_annotated_delay -cell
  report_delays sdf
}
exit 0
