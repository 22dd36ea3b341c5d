* PAD-like port: 1 pF to ground beside a reverse-biased junction, and one held pin

.subckt padcap_cell PAD EN VDD VSS
C1 PAD VSS 1p
D1 VSS PAD padcap_junction
R1 EN VSS 1meg
.model padcap_junction d is=1e-18 cjo=0.5p vj=0.8 m=0.5
.ends padcap_cell
