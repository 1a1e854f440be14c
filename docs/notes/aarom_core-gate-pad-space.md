# aarom_core: gate contact pads too close to the first column

The left gate contacts (WL0..WL15, RWL, PCB0..PCB3, Y0..Y3) first sat 0.48 um left of bitline 0. Their Metal1 pads are 0.30 um wide and centred on the contact, so their right edge came 0.17 um from the 0.32 um wide Metal1 pads on the cell drains and on the precharge and mux devices of column 0. `signoff run signoff/aarom_core.toml --only drc,lvs,pex` on that drawing found 22 M1.b errors (Metal1 space 0.18 um), all between x = 0.47 and 0.64 um.

The contacts moved to 0.53 um left of bitline 0. The pads now clear the column 0 pads by 0.22 um and the start of the array's VSS rows by 0.25 um, and the poly pads stay 0.18 um from the array's activ. The next run showed no M1.b error. The outline did not change, since the pads had room inside it.
