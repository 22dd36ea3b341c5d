# Operating envelope of direct_cell
cell = "direct_cell"

[supplies]
VCCD = "vccd"
VDDIO = "vddio"
VSSIO = 0

[levels]
OUT = "vccd"
OE_N = "vccd"
SLOW = "vccd"
PAD = "vddio"

[functions]
PAD = "OUT"
