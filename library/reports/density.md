# Cell width: wiring against the device floor

Measured by `make density` (`python -m tolerant_sizer.gen.density`): each cell's generated
layout packed as drawn, with li1 spacing ignored, and with all wiring spacing (li1, mcon,
met1) ignored: the last is the floor of its placement, which no routing can beat.
Free run between taps of an ORFS sky130hd row: **59 sites** (27.14 um), from $FLOW_HOME/platforms/sky130hd/tapcell.tcl (-distance 14: a tap every 60 sites in a row).

| cell | placement | devices | columns | breaks | sites | no li1 spacing | device floor | wiring share | fits between taps |
|---|---|---|---|---|---|---|---|---|---|
| tos_cel2i_1 | registry | 10 | 11 | 0 | 13 | 12 | 11 | 15% | yes |
| tos_cel2i_2 | registry | 12 | 13 | 0 | 16 | 14 | 12 | 25% | yes |
| tos_lat2p_1 | registry | 18 | 29 | 3 | 25 | 22 | 20 | 20% | yes |
| tos_maj3_1 | registry | 12 | 13 | 0 | 12 | 11 | 10 | 17% | yes |
| tos_maj3_2 | registry | 14 | 15 | 0 | 13 | 12 | 11 | 15% | yes |
| tos_sff_1 | registry | 56 | 73 | 8 | 59 | 48 | 43 | 27% | yes |

## What sets each column's position (as drawn)

The packer places each column as close to the previous ones as every pair of shapes allows.
Each column's advance is put down to what set it: device (diffusion, poly and licon rules: the
transistors themselves and diffusion breaks); li1 or met1 + mcon (a wiring pair, counted only
where it asks for more than the device pairs: contact and gate li1 heads beside vertical li1
runs, via pads, vertical met1); pin tracks (a pin's access column moved on to a met1 track
beyond that); order/edge. The device floor above counts the pin-track moves; the last column
gives it without them.

| cell | width (um) | li1 | met1 + mcon | device | pin tracks | order, edge | device floor without pin tracks (sites) |
|---|---|---|---|---|---|---|---|
| tos_cel2i_1 | 5.98 | 1.86 (31%) | 0.86 (14%) | 2.17 (36%) | 0.22 (4%) | 0.00 (0%) | 10 |
| tos_cel2i_2 | 7.36 | 1.86 (25%) | 1.72 (23%) | 2.17 (30%) | 0.63 (9%) | 0.00 (0%) | 11 |
| tos_lat2p_1 | 11.50 | 4.14 (36%) | 2.08 (18%) | 3.48 (30%) | 0.85 (7%) | 0.00 (0%) | 18 |
| tos_maj3_1 | 5.52 | 1.80 (33%) | 1.29 (23%) | 0.86 (16%) | 0.39 (7%) | 0.00 (0%) | 8 |
| tos_maj3_2 | 5.98 | 2.23 (37%) | 1.29 (22%) | 1.07 (18%) | 0.68 (11%) | 0.00 (0%) | 9 |
| tos_sff_1 | 27.14 | 14.42 (53%) | 4.71 (17%) | 5.64 (21%) | 1.79 (7%) | 0.00 (0%) | 39 |

## Against the kit's density

Sites per transistor of kit cells (transistors counted in the kit's SPICE netlist, width from
its LEF) and of ours; the last column is each of our cells at the kit's median sites per
transistor, what a layout as dense as the kit's hand layout would take.

| kit cell | transistors | sites | sites per transistor |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 | 24 | 16 | 0.67 |
| sky130_fd_sc_hd__sdfxtp_1 | 32 | 21 | 0.66 |
| sky130_fd_sc_hd__sdfrtp_1 | 36 | 25 | 0.69 |
| sky130_fd_sc_hd__sdfbbp_1 | 48 | 31 | 0.65 |
| sky130_fd_sc_hd__edfxtp_1 | 34 | 24 | 0.71 |
| sky130_fd_sc_hd__maj3_1 | 14 | 8 | 0.57 |

Kit median: 0.66 sites per transistor.

| cell | transistors | sites | sites per transistor | at the kit's median (sites) |
|---|---|---|---|---|
| tos_cel2i_1 | 10 | 13 | 1.30 | 7 |
| tos_cel2i_2 | 12 | 16 | 1.33 | 8 |
| tos_lat2p_1 | 18 | 25 | 1.39 | 12 |
| tos_maj3_1 | 12 | 12 | 1.00 | 8 |
| tos_maj3_2 | 14 | 13 | 0.93 | 10 |
| tos_sff_1 | 56 | 59 | 1.05 | 38 |

Did not build:

- tos_ecff_1: tos_ecff_1/route: routing did not converge in 200 passes; still shared: ('L', 50, 2):['D', 'SO'], ('L', 83, 3):['D', 'lb_cb'], ('L', 84, 0):['D', 'nat2'], ('L', 84, 1):['D', 'nat2'], ('L', 90, 0):['D', 'nat2'], ('L', 90, 1):['D', 'nat2']; change the column order in /work/main/cells/tos_ecff_1/placement.draft.yaml
- tos_ecff_2: tos_ecff_2/route: routing did not converge in 200 passes; still shared: ('L', 18, 1):['D', 'ph2_xb'], ('L', 46, 3):['SO', 'ph1_x'], ('L', 57, 1):['SCB', 'lb_cb'], ('L', 60, 2):['CLK', 'lb_cb'], ('L', 62, 2):['SCB', 'la_xb'], ('L', 62, 3):['la_xb', 'lb_x']; change the column order in /work/main/cells/tos_ecff_2/placement.draft.yaml
