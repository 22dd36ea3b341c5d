# netgen: layout against schematic, both flat, then the schematic name of every layout net
lvs "${layout} ${cell}" "${schematic} ${cell}" ${setup} ${report} -json

set names [open ${nets} r]
set found [open ${matches} w]
foreach net [split [read $$names] "\n"] {
    if {$$net eq ""} continue
    if {[catch {netgen::matching node $$net} other]} {
        puts $$found "$$net"
    } else {
        puts $$found "$$net $$other"
    }
}
close $$found
close $$names
