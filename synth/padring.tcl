# Map designs/padring.v onto sky130_fd_sc_hd with one pad library linked.
# Run as `yosys -c synth/padring.tcl` with TARNISH_HD_LIB, TARNISH_PAD_LIB,
# TARNISH_DESIGN and TARNISH_OUT (a folder) in the environment.

yosys -import

set hd $::env(TARNISH_HD_LIB)
set out $::env(TARNISH_OUT)

# both libraries as cells only, never as modules to synthesise
read_liberty -lib $hd
read_liberty -lib $::env(TARNISH_PAD_LIB)
read_verilog $::env(TARNISH_DESIGN)
hierarchy -check -top padring

synth -top padring
dfflibmap -liberty $hd
abc -liberty $hd
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# every instance must resolve to a library cell after mapping
hierarchy -check -top padring
check -assert

tee -q -o $out/padring.stat.json stat -json
write_verilog -noattr $out/padring.mapped.v
