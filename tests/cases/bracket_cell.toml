# Operating envelope of bracket_cell
cell = "bracket_cell"

[supplies]
VDDIO = "vccd"
VSSIO = 0

[levels]
"DM[2]" = "vccd"
"SLEW_CTL[1]" = "vccd"
"pad<1>" = "vccd"
"TIE_LO<0>" = "vccd"

[functions]
"pad<1>" = "!DM[2]"
"TIE_LO<0>" = "0"
