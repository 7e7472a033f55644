# Cell width: wiring against the device floor

Measured by `make density` (`python -m tolerant_sizer.gen.density`): each cell's generated
layout packed as drawn, with li1 spacing ignored, and with all wiring spacing (li1, mcon,
met1) ignored: the last is the floor of its placement, which no routing can beat.
Free run between taps of an ORFS sky130hd row: **59 sites** (27.14 um), from $FLOW_HOME/platforms/sky130hd/tapcell.tcl (-distance 14: a tap every 60 sites in a row).

| cell | placement | devices | columns | breaks | sites | no li1 spacing | device floor | wiring share | fits between taps |
|---|---|---|---|---|---|---|---|---|---|
| tos_cel2i_1 | registry | 10 | 11 | 0 | 13 | 12 | 11 | 15% | yes |
| tos_cel2i_2 | registry | 12 | 13 | 0 | 16 | 14 | 12 | 25% | yes |
| tos_ecff_1 | draft | 76 | 100 | 11 | 85 | 69 | 62 | 27% | no (26 over) |
| tos_ecff_2 | draft | 78 | 102 | 11 | 85 | 68 | 61 | 28% | no (26 over) |
| tos_lat2p_1 | registry | 18 | 29 | 3 | 25 | 22 | 20 | 20% | yes |
| tos_maj3_1 | registry | 12 | 13 | 0 | 12 | 11 | 10 | 17% | yes |
| tos_maj3_2 | registry | 14 | 15 | 0 | 13 | 12 | 11 | 15% | yes |
| tos_sff_1 | draft | 56 | 73 | 8 | 59 | 48 | 43 | 27% | yes |
