* gear integration with a current tolerance of 1 nA and a voltage tolerance of 10 uV:
* with the default 1 pA and 1 uV, a few runs in a hundred stalled on the macro's VDD
* node ('timestep too small'), with gear and with the trapezoidal rule alike; 1 Tohm
* from every node to ground, because the floating drains of the uncontacted cells
* made each step at -40 C five times slower (the shunts add about 1 nA to the supply)
.option method=gear abstol=1e-9 vntol=1e-5 rshunt=1e12
