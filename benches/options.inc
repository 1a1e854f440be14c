* trapezoidal integration: gear stalled on the macro's VDD node in a few runs in a
* hundred at ss_cold and tt ('timestep too small'), at no one place; 1 Tohm from every
* node to ground, because the floating drains of the uncontacted cells made each step
* at -40 C five times slower (the shunts add about 1 nA to the supply current)
.option method=trap rshunt=1e12
