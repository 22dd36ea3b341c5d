* A linear stand-in for a pad driver. PAD follows OUT, scaled to VDDIO, through 1 kohm when it
* rises and 600 ohm when it falls. SLOW high doubles both, OE_N high opens the driver, and the pad
* holds 0.5 pF of its own.
.subckt direct_cell OUT OE_N SLOW PAD VCCD VDDIO VSSIO
Bpad VSSIO PAD I = (V(OUT, VSSIO) * V(VDDIO, VSSIO) / V(VCCD, VSSIO) - V(PAD, VSSIO))
+ * (V(OUT, VSSIO) * V(VDDIO, VSSIO) / V(VCCD, VSSIO) > V(PAD, VSSIO) ? 1e-3 : 1.666667e-3)
+ * (1 - V(OE_N, VSSIO) / V(VCCD, VSSIO)) / (1 + V(SLOW, VSSIO) / V(VCCD, VSSIO))
Cpad PAD VSSIO 0.5p
.ends
