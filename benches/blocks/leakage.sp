leakage: off current of each device type that has the supply across it in standby
vdd VDD 0 {vdd}

* array cell, gate low, drain on a precharged bitline
vcell VDD CELL_D 0
xcell CELL_D 0 0 0 sg13_lv_nmos w=0.40u l=0.13u

* unselected mux nmos, gate low, data line at vdd, bitline drained
vmux VDD MUX_D 0
xmux MUX_D 0 0 0 sg13_lv_nmos w=0.30u l=0.13u

* bitline precharge pmos of an unselected column, gate high, bitline drained
vpre PRE_S 0 0
xpre PRE_S VDD VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* wordline driver pmos, gate high, wordline low
vwl WL_D 0 0
xwl WL_D VDD VDD VDD sg13_lv_pmos w=1.6u l=0.13u

.control
op
let cell = @vcell[i]*1e9
let mux = @vmux[i]*1e9
let pre = @vpre[i]*1e9
let wl = @vwl[i]*1e9
echo "cell_na = $&cell"
echo "mux_na = $&mux"
echo "precharge_na = $&pre"
echo "wordline_pmos_na = $&wl"
.endc
.end
