* gear integration, and 1 Tohm from every node to ground: the floating drains of the
* uncontacted cells made each step at -40 C five times slower; with the shunts a
* readall run at ss_cold gives the same Q crossing times, and they add about 1 nA
* to the supply current
.option method=gear rshunt=1e12
