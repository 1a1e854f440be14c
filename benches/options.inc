* gear integration, and 1 Tohm from every node to ground: the floating drains of the
* uncontacted cells made each step at -40 C five times slower; with the shunts a
* readall run at ss_cold gives the same Q crossing times, and they add about 1 nA
* to the supply current
.option method=gear rshunt=1e12
* the step control held to trtol 1 (7 by default) in every deck: with the bitline holds drawn,
* readall stopped at ss_cold and sf_hot, energy at ss_cold and two timing runs, each as a
* Newton solve failed on a long step over the replica's discharge and the sense firing, from
* which ngspice does not recover with the kit's OSDI devices (docs/notes/benches-timestep.md)
.option trtol=1
* KLU as the linear solver: the same 64 words, one run of CI's readall deck at tt with each solver, outside signoff: 13 % faster (425 s against 489 s)
.options klu
