* three data lines side by side: dl0 to dl1 in two pieces, one written the other way round,
* dl1 to dl2 in one, none from dl0 to dl2
.subckt lines DL0 DL1 DL2 VSS
Cw0 DL0 DL1 40a
Cw1 dl1 dl0 0.02f
Cw2 DL1 DL2 57a
Cw3 DL0 VSS 0.3f
Cw4 DL2 VSS 0.3f
.ends lines
