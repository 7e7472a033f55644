# Sign-off

Written by `make signoff` from real runs: Magic full DRC (cell between two kit tapvpwrvgnd_1),
netgen LVS against the hand-written CDL (match and no property errors), our pin-access checker
(on-track mcon sites per pin), OpenROAD `pin_access` + `detailed_route` in R0 and MX rows
between kit cells (access points per pin: fewest over the two rows), abutment DRC (self, MY, MX,
kit inv_1 and tap), and the truth table on the extracted R+C netlist at tt and ss.

| cell | verdict | DRC errors | LVS | our access points | OpenROAD access points | OR noAP / DRVs | abutment DRC | function tt / ss | sites | area um^2 |
|---|---|---|---|---|---|---|---|---|---|---|
| tos_cel2i_1 | PASS | 0 | match | A:2 B:2 Y:6 | A:4 B:4 Y:3 | 0 / 0 | 0 | pass / pass | 14 | 17.5168 |
| tos_cel2i_2 | PASS | 0 | match | A:2 B:2 Y:5 | A:4 B:4 Y:3 | 0 / 0 | 0 | pass / pass | 15 | 18.768 |
| tos_lat2p_1 | PASS | 0 | match | C1:6 C2:2 D1:6 D2:6 Q:2 | C1:15 C2:3 D1:3 D2:5 Q:6 | 0 / 0 | 0 | pass / pass | 26 | 32.5312 |
| tos_maj3_1 | PASS | 0 | match | A:5 B:9 C:2 X:6 | A:3 B:5 C:3 X:3 | 0 / 0 | 0 | pass / pass | 14 | 17.5168 |
| tos_maj3_2 | PASS | 0 | match | A:4 B:9 C:2 X:4 | A:3 B:5 C:5 X:6 | 0 / 0 | 0 | pass / pass | 15 | 18.768 |

## Area against the kit

| cell | area um^2 | sites | kit cell | kit area um^2 | kit sites |
|---|---|---|---|---|---|
| tos_maj3_1 | 17.5168 | 14 | sky130_fd_sc_hd__maj3_1 | 10.0096 | 8 |
| tos_maj3_2 | 18.768 | 15 | sky130_fd_sc_hd__maj3_2 | 11.2608 | 9 |
