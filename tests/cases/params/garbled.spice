.subckt core BL0 VSS
Cw0 BL0 VSS onefemto
.ends core
