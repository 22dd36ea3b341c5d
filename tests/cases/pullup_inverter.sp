* inverter of two g5v0d10v5 devices, laid out as a flat netlist of tarnish.netlist

.subckt pullup_inverter IN OUT VDD VSS
Xmp OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10.0 l=0.5 mult=1 m=1
Xmn OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5 mult=1 m=1
.ends pullup_inverter
