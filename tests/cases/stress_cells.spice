* Small cells for the stress tests, written in the kit's netlist form

* Equation 4 at DC and idle: XN<1> and XP<1> are an inverter on the use signal, XL08 and XL10 sit at
* the reference DC stress of their kind, XM4 is one m = 4 line beside four m = 1 lines at the same
* bias, XDS has its drain tied to its source, and XIDLE conducts only in the idle state (EN high).
* XNF1 and XNF2 have equal w, one and two fingers, at the reference stress. XPREF sits at the PMOS
* reference stress (source and bulk at VD, gate 1.8 V below it, drain 3.6 V below it) and XPLOW
* beside it with the gate 1.1 V below its source.
.subckt tarnish_stress_cell IN EN OUT VG VGH VD VDD VSS
XN<1> OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=1
XP<1> OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 mult=1
XL08 VD VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.8 mult=1
XL10 VD VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.0 mult=1
XM4 VD VGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 mult=1 m=4
XA VD VGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 mult=1
XB VD VGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 mult=1
XC VD VGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 mult=1
XD VD VGH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 mult=1
XDS VSS VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 mult=1
XIDLE VD EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6 mult=1
XNF1 VD VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 mult=1
XNF2 VD VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 mult=1
XPREF VSS VG VD VD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 mult=1
XPLOW VSS VGH VD VD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 mult=1
.ends

* Equations 16 and 17 on known windows: the use signal IN is the drain of XFULL and of XHALF (through
* a divider to half swing), each with its gate well on; XP17 has its source at VDD, its drain on IN and
* its gate inside the window of equation 17.
.subckt tarnish_window_cell IN HALF VG VGP VDD VSS
XFULL IN VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 mult=1
XHALF HALF VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 mult=1
XP17 IN VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 mult=1
RTOP IN HALF 100
RBOTTOM HALF VSS 100
.ends

* Duty factor rule on synthetic windows: XN16 has its drain on the use signal and its gate well on,
* and the signal is asserted high for 1/(8 x 28) of the cycle plus 0.8 of an edge; XP17 has its
* source at VDD and its drain on the signal, which is asserted low for 1/350 of the cycle plus 0.8
* of an edge. The methods are set to equations 16 and 17 in the tests.
.subckt tarnish_duty_n_cell IN VG VSS
XN16 IN VG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 mult=1
.ends

.subckt tarnish_duty_p_cell IN VGP VDD
XP17 IN VGP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 mult=1
.ends

* Bus ports in the kit's two spellings, for the stress deck's plain node names
.subckt tarnish_bracket_cell DM[2] pad<1> VDD VSS
XN pad<1> DM[2] VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 mult=1
XP pad<1> DM[2] VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 mult=1
.ends
