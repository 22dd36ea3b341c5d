* padcap_cell with a 200 kohm leak from PAD to ground, so that the static current is a few percent
* of the band's charge

.subckt padcap_leaky PAD EN VDD VSS
C1 PAD VSS 1p
D1 VSS PAD padcap_junction
Rleak PAD VSS 200k
R1 EN VSS 1meg
.model padcap_junction d is=1e-18 cjo=0.5p vj=0.8 m=0.5
.ends padcap_leaky
