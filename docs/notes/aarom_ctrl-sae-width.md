# aarom_ctrl: SAE pulse too long

With a five-inverter delay from SAE to the reset, a 0.4 um reset PMOS on WB and a 1 um WLEN pull-down, SAE stayed high 808 ps at tt and 813 ps at ss_cold (`benches/blocks/aarom_ctrl_cycle.sp`). The plan asks for about 0.3 to 0.5 ns at ss_cold. Most of the width came from the slow edges around the loop (WB rising into the large WLEN driver, WLEN falling on 60 fF, SAN rising through 0.5 um), not from the delay line.

The delay line is gone. The pulse is now the loop SAE, RSTB (one inverter), WB, WLEN, SAN and back to SAE. Only its falling-edge devices were widened (4 um WB pull-up, 3 um WLEN NMOS, 1 um SAN PMOS, 2.5 um SAE NMOS). Each of these is on or has no voltage across it in standby, so none adds leakage. SAE is now 446 ps wide at ss_cold, 285 ps at tt and 204 ps at ff_hot.
