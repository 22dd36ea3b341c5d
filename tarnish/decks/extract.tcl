# magic: flat extraction of one pad with junction, area and coupling capacitance and no resistance
locking disable
load ${cell}
select top cell

extract path ${folder}
extract do capacitance
extract do coupling
extract no resistance
extract all

ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -p ${folder} -o ${output} ${cell}
quit -noprompt
