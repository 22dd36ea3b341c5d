# Map a pad's small design (designs/padring.v, designs/gpio_path.v) onto sky130_fd_sc_hd with one
# pad library linked. Run as `yosys -c synth/padring.tcl` with TARNISH_HD_LIB, TARNISH_PAD_LIB,
# TARNISH_DESIGN, TARNISH_TOP (its top module) and TARNISH_OUT (a folder) in the environment.

yosys -import

set hd $::env(TARNISH_HD_LIB)
set out $::env(TARNISH_OUT)

# both libraries as cells only, never as modules to synthesise
read_liberty -lib $hd
read_liberty -lib $::env(TARNISH_PAD_LIB)
set top $::env(TARNISH_TOP)
read_verilog $::env(TARNISH_DESIGN)
hierarchy -check -top $top

synth -top $top
dfflibmap -liberty $hd
abc -liberty $hd
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# every instance must resolve to a library cell after mapping
hierarchy -check -top $top
check -assert

tee -q -o $out/mapped.stat.json stat -json
write_verilog -noattr $out/mapped.v
