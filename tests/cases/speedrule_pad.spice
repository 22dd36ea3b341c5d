* SPEEDPAD, a made-up flat pad for the speed rule's driver search

.subckt SPEEDPAD PAD OUT EN VDDIO VSSIO VCCD VSSD TIE_LO_ESD TIE_HI_ESD
Xpredrive_n pd OUT VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 mult=1 m=1
Xpredrive_p pd OUT VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5 mult=1 m=1
Xdrive_n PAD pd VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.6 mult=1 m=2
Xdrive_p pad_r pd VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=0.6 mult=1 m=3
Xweak_n PAD EN VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.6 mult=1 m=1
Xclamp_n PAD TIE_LO_ESD VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.6 mult=1 m=2
Xclamp_p PAD TIE_HI_ESD VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=5.0 l=0.6 mult=1 m=2
Xpass_n pad_in OUT core VSSD sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=1.0 mult=1 m=1
Xup_n pad_r OUT VDDIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.6 mult=1 m=1
Xbehind_n core pd VSSIO VSSIO sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.6 mult=1 m=1
Xres_r PAD pad_r sky130_fd_pr__res_generic_po w=2 l=10.07 m=1
Xres_in pad_r pad_in sky130_fd_pr__res_generic_po w=2 l=3.15 m=1
Rpull pad_in VSSD 1e9
Cpad PAD 0 1p
.ends SPEEDPAD
