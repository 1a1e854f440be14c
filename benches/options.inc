* gear integration, and 1 Tohm from every node to ground: the floating drains of the
* uncontacted cells made each step at -40 C five times slower; with the shunts a
* readall run at ss_cold gives the same Q crossing times, and they add about 1 nA
* to the supply current
.option method=gear rshunt=1e12
* the step control held to trtol 1 (7 by default) in every deck: on the quieter read's control, at
* trtol 7 12 of 42 margin runs and 1 of 5 access runs of CI stopped, and at trtol 3 4 of about 190 runs
* of make mismatch, each on node vdd 0.5 to 1.9 ns after a CLK fall, where the precharges and the
* delay stages move slowly (docs/notes/benches-timestep.md, "With the quieter read")
.option trtol=1
* KLU as the linear solver: the same 64 words, one run of CI's readall deck at tt with each solver, outside signoff: 13 % faster (425 s against 489 s)
.options klu
