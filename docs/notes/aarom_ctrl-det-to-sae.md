# aarom_ctrl: DET to SAE over its budget

The plan gives 0.1 ns from DET to SAE at ss_cold. `benches/blocks/aarom_ctrl_cycle.sp` measures 188 ps at ss_cold, 119 ps at tt and 86 ps at ff_hot. This is not fixed.

DET is the output of the detector, a copy of the sense inverter (1.0 um + 1.0 um PMOS stack, 0.4 um + 0.4 um NMOS stack). It rises slowly because that stack is weak at ss_cold, and RDL's tail below the trip point is slow as well. DET takes about 130 ps from 10% to 90%. The NAND (SAN) cannot switch until DET is well past half the rail, and then the SAE inverter drives about 25 fF. Wider NAND inputs load DET and gain nothing. With the earlier detector copy (0.8 um PMOS, 0.6 um NMOS) the DET NMOS of the NAND at 1.5 um and at 2.5 um both gave 167 ps, and at 4 um it gave 177 ps. A PMOS on DET fed back from SAN made it slower (210 ps). Cutting the SAE PMOS from 5 um to 3.5 um, to save standby leakage, cost about 20 ps. From RDL crossing half the rail to SAE it is 360 ps at ss_cold.

The CLK to SAE total at ss_cold with the stand-in replica is 1.68 ns. The plan's split of CLK buffer, wordline, replica slack and SAE comes to 1.75 ns, so the read still fits the access budget. Closing this item needs a stronger detector output stage, which belongs to the sense block's choice of the sense inverter. Otherwise the budget split should charge the detector's slope to the replica's slack.
