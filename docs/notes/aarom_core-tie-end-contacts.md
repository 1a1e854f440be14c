# aarom_core: extra contacts at the ends of the tie rows

The first drawing put one more contact at each end of the three tie rows (the two substrate ties and the NWell tie), 0.305 um from the contact under the outermost column. `signoff run signoff/aarom_core.toml --only drc,lvs,pex` on that drawing found 6 Cnt.b errors (contact space 0.145 um against 0.18 um) and 2 V1.b errors on the NWell tie, whose contacts each carry a Via1 up to the VDD bar (via space 0.115 um against 0.22 um).

The end contacts were dropped. Each tie row now has one contact, and on the NWell tie one Via1, under every column. The tie activ reaches 0.38 um past the outermost contact, well inside the 6 um of LU.d1, and the next run of the same command showed no Cnt.b or V1.b error.
