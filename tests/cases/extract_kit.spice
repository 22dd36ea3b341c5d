* Kit-style schematic of a small test cell for the extracted view: an inverter whose NMOS is one line
* of m = 2 and whose PMOS is two lines of unequal width, driven through two poly resistors in series
.subckt tcell IN OUT VDD VSS
XMN OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2
XMP1 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XMP2 OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XR1 IN rmid sky130_fd_pr__res_generic_po w=0.5 l=2 m=1
XR2 rmid mid sky130_fd_pr__res_generic_po w=0.5 l=3 m=1
RJ1 OUT out_stub sky130_fd_pr__res_generic_m1 w=1 l=0.5 m=1
.ends tcell
