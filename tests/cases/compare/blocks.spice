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
