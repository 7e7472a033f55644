# Characterization benchmark

Measured by `python -m tolerant_sizer.libflow --bench` (full tables, every cell, tt and ss).

| what | value |
|---|---|
| cells | 5 (tos_cel2i_1, tos_cel2i_2, tos_lat2p_1, tos_maj3_1, tos_maj3_2) |
| corners | tt, ss |
| worker processes | 7 (machine: 8 cores, 1-min load average 16.4 at the start, 14.7 at the end; other work shares them) |
| wall time | 2933.3 s |
| ngspice sessions started | 132 |
| parts (one session each) | 132 |
| summed part time | 20440.6 s |

Slowest parts:

| part | corner | cell | time (s) |
|---|---|---|---|
| constraint:D2:C2:falling:hold:rise:2 | ss | tos_lat2p_1 | 566.5 |
| constraint:D2:C2:falling:hold:fall:2 | ss | tos_lat2p_1 | 556.6 |
| constraint:D1:C1:falling:hold:fall:2 | ss | tos_lat2p_1 | 513.1 |
| constraint:D1:C1:falling:hold:rise:2 | ss | tos_lat2p_1 | 495.6 |
| constraint:D2:C2:falling:setup:fall:2 | ss | tos_lat2p_1 | 455.3 |
| constraint:D2:C2:falling:hold:rise:1 | ss | tos_lat2p_1 | 451.6 |
| constraint:D2:C2:falling:hold:rise:0 | ss | tos_lat2p_1 | 448.6 |
| constraint:D2:C2:falling:hold:fall:1 | ss | tos_lat2p_1 | 439.1 |
| constraint:D2:C2:falling:setup:fall:1 | ss | tos_lat2p_1 | 421.8 |
| constraint:D2:C2:falling:hold:fall:0 | ss | tos_lat2p_1 | 410.4 |
| constraint:D1:C1:falling:hold:fall:1 | ss | tos_lat2p_1 | 392.2 |
| constraint:D2:C2:falling:setup:rise:2 | ss | tos_lat2p_1 | 389.1 |
