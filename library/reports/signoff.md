# Sign-off

Written by `make signoff` from real runs: Magic full DRC (cell between two kit tapvpwrvgnd_1),
netgen LVS against the hand-written CDL (match and no property errors), our pin-access checker
(on-track mcon sites per pin), OpenROAD `pin_access` + `detailed_route` in R0 and MX rows
between kit cells (access points per pin: fewest over the two rows), abutment DRC (self, MY, MX,
kit inv_1 and tap), and the truth table on the extracted R+C netlist at tt and ss.

| cell | verdict | DRC errors | LVS | our access points | OpenROAD access points | OR noAP / DRVs | abutment DRC | function tt / ss | sites | area um^2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tos_cel2i_1 | FAIL | 9 | FAIL | A:2 B:2 Y:5 | A:5 B:5 Y:5 | 0 / 0 | 54 | FAIL / FAIL | 10 | 12.512 |
| tos_cel2i_2 | FAIL | 9 | FAIL | A:2 B:2 Y:5 | A:3 B:5 Y:4 | 0 / 0 | 54 | FAIL / FAIL | 12 | 15.0144 |
| tos_maj3_1 | PASS | 0 | match | A:3 B:4 C:2 X:6 | A:2 B:4 C:3 X:5 | 0 / 0 | 0 | pass / pass | 12 | 15.0144 |
| tos_maj3_2 | PASS | 0 | match | A:3 B:4 C:2 X:5 | A:4 B:5 C:4 X:4 | 0 / 0 | 0 | pass / pass | 14 | 17.5168 |

## Area against the kit

| cell | area um^2 | sites | kit cell | kit area um^2 | kit sites |
|---|---|---|---|---|---|
| tos_maj3_1 | 15.0144 | 12 | sky130_fd_sc_hd__maj3_1 | 10.0096 | 8 |
| tos_maj3_2 | 17.5168 | 14 | sky130_fd_sc_hd__maj3_2 | 11.2608 | 9 |

## Failures

- tos_cel2i_1: DRC: 9 errors ['poly spacing to Diffusion < 0.075um (poly.4)']; LVS: Netlists do not match. Port matching may fail to disambiguate symmetries.; abutment DRC: 54; function tt: ['tos_cel2i_1 tt vector #6 A=0 B=0 (from A=1 B=1): Y expected 1 (> 1.44 V), seen 0.011 V at 13.035 ns', 'tos_cel2i_1 tt vector #7 A=0 B=1 (from A=0 B=0): Y expected 1 (> 1.44 V), seen -0.000 V at 15.085 ns', 'tos_cel2i_1 tt vector #8 A=1 B=0 (from A=0 B=1): Y expected 1 (> 1.44 V), seen 0.000 V at 17.950 ns']; function ss: ['tos_cel2i_1 ss vector #6 A=0 B=0 (from A=1 B=1): Y expected 1 (> 1.28 V), seen 0.007 V at 13.035 ns', 'tos_cel2i_1 ss vector #7 A=0 B=1 (from A=0 B=0): Y expected 1 (> 1.28 V), seen 0.000 V at 15.085 ns', 'tos_cel2i_1 ss vector #8 A=1 B=0 (from A=0 B=1): Y expected 1 (> 1.28 V), seen 0.000 V at 17.950 ns']
- tos_cel2i_2: DRC: 9 errors ['poly spacing to Diffusion < 0.075um (poly.4)']; LVS: Netlists do not match. Port matching may fail to disambiguate symmetries.; abutment DRC: 54; function tt: ['tos_cel2i_2 tt vector #6 A=0 B=0 (from A=1 B=1): Y expected 1 (> 1.44 V), seen 0.005 V at 13.035 ns', 'tos_cel2i_2 tt vector #7 A=0 B=1 (from A=0 B=0): Y expected 1 (> 1.44 V), seen -0.000 V at 15.085 ns', 'tos_cel2i_2 tt vector #8 A=1 B=0 (from A=0 B=1): Y expected 1 (> 1.44 V), seen -0.000 V at 17.350 ns']; function ss: ['tos_cel2i_2 ss vector #6 A=0 B=0 (from A=1 B=1): Y expected 1 (> 1.28 V), seen 0.003 V at 13.035 ns', 'tos_cel2i_2 ss vector #7 A=0 B=1 (from A=0 B=0): Y expected 1 (> 1.28 V), seen 0.000 V at 15.085 ns', 'tos_cel2i_2 ss vector #8 A=1 B=0 (from A=0 B=1): Y expected 1 (> 1.28 V), seen 0.000 V at 17.950 ns']
