.subckt top IN OUT VDD VSS
xa IN MID VSS inner
xb MID OUT VSS inner
xp OUT IN VDD VDD sg13_lv_pmos w=1u l=0.13u $ one device, 1 x (0.13 + 0.68) um2
xw MID VSS cparasitic c=2f
.ends top
.subckt inner D G VSS
xn D G VSS VSS sg13_lv_nmos
+ w=0.40u l=130.00n
.ends inner
.subckt doubled IN OUT VSS
xn OUT IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=2
.ends doubled
.subckt fingers IN OUT VSS
xn OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=4
xc OUT VSS cap_cmim w=5u l=5u
.ends fingers
.subckt half IN OUT VSS
xn OUT IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u m=1.5
.ends half
.subckt unknown IN OUT VSS
xn OUT IN VSS VSS nothing_here w=0.4u l=0.13u
.ends unknown
