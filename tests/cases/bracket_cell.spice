* A small cell with bus and angle-bracket ports, written in the kit's netlist form

* An inverter from DM[2] to pad<1> with a weak pull-down, which SLEW_CTL[1] high makes strong, and a
* tie-low output.
.subckt bracket_cell DM[2] SLEW_CTL[1] pad<1> TIE_LO<0> VDDIO VSSIO
XP<0> pad<1> DM[2] VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1 l=0.15 mult=1
XN<0> pad<1> DM[2] VSSIO VSSIO sky130_fd_pr__nfet_01v8 w=0.42 l=1 mult=1
XN<1> pad<1> DM[2] strong VSSIO sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1
XS strong SLEW_CTL[1] VSSIO VSSIO sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1
XT TIE_LO<0> VDDIO VSSIO VSSIO sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1
.ends
