# Block lfsr_crc through ORFS (sky130hd) with the library's cells

Written by `make block` (tolerant_sizer.block); design in `blocks/lfsr_crc/`, work in `build/block/lfsr_crc/` (not committed).

**Stand-in flop.** Every flop of this block is `tos_sff_1`, the reference scan flop (the paper's MSFF), not an error-correcting `tos_ecff_1`/`_2`: the EC flops do not fit a sky130hd row between the flow's taps yet (README status), so they are not library cells. The pipeline takes the flop as a parameter (`make block FLOP=tos_ecff_1` once it is in the registry, with its economy mode from its cell.yaml).

## Design

- 66 flops (`tos_sff_1`, pins and modes from `cells/tos_sff_1/cell.yaml`), scan chain si -> ff_0 -> ... -> ff_65 -> so (SO -> SI), scan controls capture, sca, scb, update as top-level inputs
- logic `logic.v` (LFSR, CRC-16/CCITT, counter, output register; left to synthesis), our cells: u_vote0 (tos_maj3_1), u_vote1 (tos_maj3_1), u_vote2 (tos_maj3_2), u_vote3 (tos_maj3_2), u_agree0 (tos_cel2i_1), u_agree1 (tos_cel2i_2), u_lat0 (tos_lat2p_1), u_lat1 (tos_lat2p_1)
- clock period 10 ns (`constraint.sdc.in`; scan controls held at the flop's normal-mode values)
- ORFS: CORE_UTILIZATION swept from 50 to 90 % in steps of 5, then every 1 % between the highest point that closes and the next one up, PLACE_DENSITY_LB_ADDON 0.2; our LEF, tt Liberty and GDS (built from `library/layout/` at run time) added; kit tap cells as the flow places them

## Utilisation sweep

A utilisation closes when ORFS reaches the final GDS, detailed route has 0 violations and 0 pins without access, Magic full DRC and netgen LVS of the merged GDS pass, and OpenSTA at tt and ss meets setup and hold with no slew or capacitance violation and every driver annotated.

| CORE_UTILIZATION (%) | placement density | core area (um^2) | detailed route | Magic DRC | LVS | STA tt | STA ss | closes |
|---|---|---|---|---|---|---|---|---|
| 50 | 0.642 | 12670.9 | PASS | PASS | PASS | PASS | PASS | yes |
| 55 | 0.690 | 11467.2 | PASS | PASS | PASS | PASS | PASS | yes |
| 60 | 0.738 | 10416.2 | PASS | PASS | PASS | PASS | PASS | yes |
| 65 | 0.770 | 9729.3 | PASS | PASS | PASS | PASS | PASS | yes |
| 70 | 0.826 | 8848.5 | PASS | PASS | PASS | PASS | PASS | yes |
| 75 | 0.866 | 8299.2 | PASS | PASS | PASS | PASS | PASS | yes |
| 80 | 0.906 | 7807.5 | PASS | PASS | PASS | PASS | PASS | yes |
| 85 | 0.954 | 7330.8 | PASS | PASS | PASS | PASS | PASS | yes |
| 86 | 0.954 | 7292.0 | PASS | PASS | PASS | PASS | PASS | yes |
| 87 | 0.962 | 7253.2 | PASS | PASS | PASS | PASS | PASS | yes |
| 88 | - | - | flow ERROR: [ERROR DPL-0036] Detailed placement failed. | not run | not run | not run | not run | no |
| 89 | - | - | flow ERROR: [ERROR FLW-0024] Place density exceeds 1.0 (current PLACE_DENSITY_LB_ADDON =  0.2). Please check if the value of  PLACE_DENSITY_LB_ADDON is between 0 and 0.99. | not run | not run | not run | not run | no |
| 90 | - | - | flow ERROR: [ERROR FLW-0024] Place density exceeds 1.0 (current PLACE_DENSITY_LB_ADDON =  0.2). Please check if the value of  PLACE_DENSITY_LB_ADDON is between 0 and 0.99. | not run | not run | not run | not run | no |

| highest closing CORE_UTILIZATION (%) | core area (um^2) | cell area, taps/fill/decap excluded (um^2) | the next point up |
|---|---|---|---|
| 87 | 7253.2 | 6855.3 | 88 %: flow: ERROR: [ERROR DPL-0036] Detailed placement failed. |

## Checks

At the highest closing utilisation, 87 %.

| check | result | figures |
|---|---|---|
| detailed route | PASS | violations 0, #stdCellPinNoAp 0, #stdCellValidViaAp 1163, DRT-0073 no, markers in 5_route_drc.rpt 0 |
| Magic full DRC, final GDS (flattened) | PASS | 0 errors |
| diagnosis: our cells' mcon cuts that tos.lef declares (the router sees only those) | - | tos_cel2i_1: 28 of 28, tos_cel2i_2: 36 of 36, tos_lat2p_1: 68 of 68, tos_maj3_1: 28 of 28, tos_maj3_2: 30 of 30, tos_sff_1: 158 of 158 |
| netgen LVS: Magic extraction vs the flow's powered netlist (kit SPICE, our CDL) | PASS | Circuits match uniquely; top level: devices 305 / 305, nets 384 / 384 (layout / netlist) |
| OpenSTA tt (sky130_fd_sc_hd__tt_025C_1v80.lib + tos__tt_025C_1v80.lib, 6_final.spef) | PASS | period 10 ns: setup WNS 0.000 ns (TNS 0.000; 0 where a latch borrows time), hold WNS 0.542 ns (TNS 0.000); flop-to-flop worst setup slack 6.648 ns (ff_32/Q -> ff_36/D), so a 3.352 ns period for those; slew/cap violations 0/0; unannotated drivers 0 (partly: 0) |
| OpenSTA ss (sky130_fd_sc_hd__ss_100C_1v60.lib + tos__ss_100C_1v60.lib, 6_final.spef) | PASS | period 10 ns: setup WNS 0.000 ns (TNS 0.000; 0 where a latch borrows time), hold WNS 0.953 ns (TNS 0.000); flop-to-flop worst setup slack 3.906 ns (ff_32/Q -> ff_36/D), so a 6.094 ns period for those; slew/cap violations 0/0; unannotated drivers 0 (partly: 0) |
| planted DRC fault caught | PASS | met1 square 0.10 um at (0.30, 0.30): 3 errors; at the square: ['Metal1 minimum area < 0.083um^2 (met1.6)', 'Metal1 width < 0.14um (met1.1)'] |
| planted LVS fault caught | PASS | D nets of ff_20 and ff_21 swapped in the powered netlist: Netlists do not match. Port matching may fail to disambiguate symmetries. |
| planted timing fault caught by OpenSTA | PASS | clock period 1.676 ns (half the 3.352 ns the flops need at tt): setup WNS -3.247 ns, TNS -132.775 ns |
| planted netlist fault caught by the gate-level bench | PASS | D nets of ff_20 and ff_21 swapped in the routed netlist: normal: 3108 mismatches; test: 3 mismatches |
| Icarus gate-level, routed netlist vs RTL | PASS | normal: 301 checks, 0 mismatches; test: 204 checks, 0 mismatches |
| modes not simulated | - | economy: `tos_sff_1` has no such mode (its cell.yaml lists normal, test) |

Critical setup path (tt): `ff_55/Q -> u_lat1/D2`

## Area against the same design with the kit's scan flop

`tos_sff_1` at CORE_UTILIZATION 87 %, `sky130_fd_sc_hd__sdfxtp_1` at 80 % (the highest point of the sweep up to ours where it closes).

| | `tos_sff_1` | `sky130_fd_sc_hd__sdfxtp_1` |
|---|---|---|
| die area (um^2) | 7824.3 | 4468.9 |
| core area (um^2) | 7253.2 | 4028.9 |
| cell area, taps/fill/decap excluded (um^2) | 6855.3 | 3702.3 |
| flops | 66 x 73.82 = 4872.2 um^2 | 66 x 26.28 = 1734.2 um^2 |
| flop share of the cell area | 71.1 % | 46.8 % |
| flop share of the core area | 67.2 % | 43.0 % |
| our other cells (um^2) | 161.4 | 161.4 |
| tap cells (um^2) | 123.9 | 62.6 |
| instances (all) | 511 | 481 |

Cell area ratio 1.85x, core area ratio 1.80x (same logic; utilisation 87 against 80 %; the flop alone 73.82 against 26.28 um^2).

Reference build: at 87 % does not close (flow: ERROR: [ERROR FLW-0024] Place density exceeds 1.0 (current PLACE_DENSITY_LB_ADDON =  0.2). Please check if the value of  PLACE_DENSITY_LB_ADDON is between 0 and 0.99.); at 85 % does not close (flow: ERROR: [ERROR FLW-0024] Place density exceeds 1.0 (current PLACE_DENSITY_LB_ADDON =  0.2). Please check if the value of  PLACE_DENSITY_LB_ADDON is between 0 and 0.99.); at 80 % closes; OpenSTA tt flop-to-flop worst setup slack 8.030 ns (ff_32/Q -> ff_47/D), hold WNS 0.426 ns.

## Wall time

| run | seconds |
|---|---|
| tos_sff_1 at 50 % (flow and closing checks) | 185 |
| tos_sff_1 at 55 % (flow and closing checks) | 210 |
| tos_sff_1 at 60 % (flow and closing checks) | 200 |
| tos_sff_1 at 65 % (flow and closing checks) | 190 |
| tos_sff_1 at 70 % (flow and closing checks) | 244 |
| tos_sff_1 at 75 % (flow and closing checks) | 199 |
| tos_sff_1 at 80 % (flow and closing checks) | 197 |
| tos_sff_1 at 85 % (flow and closing checks) | 276 |
| tos_sff_1 at 86 % (flow and closing checks) | 227 |
| tos_sff_1 at 87 % (flow and closing checks) | 225 |
| tos_sff_1 at 88 % (flow and closing checks) | 23 |
| tos_sff_1 at 89 % (flow and closing checks) | 14 |
| tos_sff_1 at 90 % (flow and closing checks) | 14 |
| extra checks at 87 % | 12 |
| sky130_fd_sc_hd__sdfxtp_1 at 87 % | 15 |
| sky130_fd_sc_hd__sdfxtp_1 at 85 % | 14 |
| sky130_fd_sc_hd__sdfxtp_1 at 80 % | 206 |
| all | 1159 |

3 sweep points at a time, each ORFS run with NUM_CORES=3, on a 8-core machine; the other steps are single-threaded.
