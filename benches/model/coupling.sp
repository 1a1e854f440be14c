aarom rail coupling of a floating bitline and data line at the rail: ac from the supply
.include header.spice
.include coupling.inc

* each measured node takes its dc from the rail through 1 kH, open at f_coupling;
* its ac voltage over the supply's is its capacitance to vdd over its whole
.control
set wr_singlescale
set wr_vecnames
ac lin 1 $&f_coupling $&f_coupling
wrdata coupling.txt all
.endc
.end
