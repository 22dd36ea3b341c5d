* layout capacitors on a pad net joined by a metal jumper, in both orders of their nets

.subckt padcap_layout OUT PAD PAD_A_NOESD_H VDD VSS
RRS0_0_ PAD PAD_A_NOESD_H sky130_fd_pr__res_generic_m3 w=1.07 l=0.035
Rlong PAD far sky130_fd_pr__res_generic_m1 w=0.14 l=10
Xesd PAD inner sky130_fd_pr__res_generic_po w=2 l=3.15 m=1
Xdrv PAD OUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.6 m=1
Cl0 PAD VDD 1e-15
Cl1 VDD PAD 2f
Cl2 VSS PAD 4e-15
Cl3 PAD OUT 8e-15
Cl4 PAD_A_NOESD_H VSS 1.6e-14
Cl5 OUT PAD_A_NOESD_H 3.2e-14
Cl6 PAD PAD_A_NOESD_H 6.4e-14
Cl7 inner VSS 1.28e-13
Cl8 inner PAD 2.56e-13
Cl9 VDD VSS 5.12e-13
Cl10 VSS far 1.024e-12
.ends padcap_layout
