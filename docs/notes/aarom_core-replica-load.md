# aarom_core: replica load of two columns a cell left too little slack

With two replica cells on RWL discharging four replica columns (k = 2), the read deck `benches/blocks/aarom_core_read.sp` at ss_cold showed the replica detector tripping 0.44 ns after RWL, while the data line of a stored 0 on an all-0 bitline had fallen 250 mV below the sense trip point only 0.10 ns earlier. A cell 4 sigma weak carries about 0.78 of the nominal current at ss_cold, so its data line would have reached that level just as the detector tripped, with nothing left for ripple or the replica's own mismatch.

The replica load was raised to three columns a discharging cell (k = 3, six replica columns). In the same deck at ss_cold the detector now trips 0.59 ns after RWL and 0.25 ns after the all-0 data line is 250 mV below the trip point, so a cell carrying 0.58 of the nominal current still meets the margin. RWL to SAE stays at 0.79 ns, inside the 1.2 ns allowed from bitline to SAE.
