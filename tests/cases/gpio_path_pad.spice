* A stand-in with the GPIO pad's ports: PAD is switched to VDDIO through 200 ohm while OUT is
* above 0.9 V, and to VSSIO through 100 ohm below it, so each PAD edge is an RC step from there.
.subckt sky130_fd_io__top_gpiov2 AMUXBUS_A AMUXBUS_B ANALOG_EN ANALOG_POL ANALOG_SEL DM[2] DM[1] DM[0]
+ ENABLE_H ENABLE_INP_H ENABLE_VDDA_H ENABLE_VDDIO ENABLE_VSWITCH_H HLD_H_N HLD_OVR IB_MODE_SEL IN IN_H
+ INP_DIS OE_N OUT PAD PAD_A_ESD_0_H PAD_A_ESD_1_H PAD_A_NOESD_H SLOW TIE_HI_ESD TIE_LO_ESD VCCD VCCHIB
+ VDDA VDDIO VDDIO_Q VSSA VSSD VSSIO VSSIO_Q VSWITCH VTRIP_SEL
Sup VDDIO pull_up OUT VSSD closed_above
Rup pull_up PAD 200
Sdown pull_down VSSIO VCCD OUT closed_above
Rdown PAD pull_down 100
.model closed_above sw vt=0.9 vh=0 ron=1 roff=1e12
.ends
