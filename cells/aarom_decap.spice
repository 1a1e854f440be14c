.subckt aarom_decap VDD VSS

* supply decoupling: eight thick-oxide nmos gate capacitors, about 0.5 pF in all
* the sense step draws milliamps for about 100 ps through the macro's feed. with no
* charge of its own on the rails, vdd followed every gate that switched and the
* transient stalled there (docs/notes/benches-timestep.md). thick oxide: 80 um2 of
* lv gate leaked 0.33 uA at ff_hot, and the kit's mim, with its series resistor,
* slowed the stalled margin run by about a fifth
xdc0 VSS VDD VSS VSS sg13_hv_nmos w=10u l=2u
xdc1 VSS VDD VSS VSS sg13_hv_nmos w=10u l=2u
xdc2 VSS VDD VSS VSS sg13_hv_nmos w=10u l=2u
xdc3 VSS VDD VSS VSS sg13_hv_nmos w=10u l=2u
xdc4 VSS VDD VSS VSS sg13_hv_nmos w=10u l=2u
xdc5 VSS VDD VSS VSS sg13_hv_nmos w=10u l=2u
xdc6 VSS VDD VSS VSS sg13_hv_nmos w=10u l=2u
xdc7 VSS VDD VSS VSS sg13_hv_nmos w=10u l=2u
.ends aarom_decap
