# Read every Liberty named in TARNISH_LIBERTY (one path a line); exit 1 on any warning or error

set paths {}
if {[info exists ::env(TARNISH_LIBERTY)]} {
  foreach path [split $::env(TARNISH_LIBERTY) "\n"] {
    if {[string trim $path] ne ""} {
      lappend paths $path
    }
  }
}
if {[llength $paths] == 0} {
  puts "Error: no Liberty given in TARNISH_LIBERTY"
  exit 1
}

set bad 0
foreach path $paths {
  # OpenSTA prints warnings and carries on, so its report is captured and read here
  sta::redirect_string_begin
  set failed [catch {read_liberty $path} message]
  set said [sta::redirect_string_end]
  if {$said ne ""} {
    puts -nonewline $said
  }
  if {$failed} {
    puts $message
    incr bad
  } elseif {[regexp -line {^\s*(Warning|Error)} $said]} {
    incr bad
  } else {
    puts "read $path"
  }
}

if {$bad} {
  puts "Error: $bad of [llength $paths] Liberty files gave warnings or errors"
  exit 1
}
exit 0
