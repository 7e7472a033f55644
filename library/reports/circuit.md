# Circuit of the EC flops on the hand-written CDL (issue 15)

Written by `make circuit` (`python -m tolerant_sizer.circuit`) from ngspice runs on each cell's hand-written CDL (devices only, no parasitics); nothing here is typed in. Targets from brief.yaml `circuit`, verdicts computed from the figures. Corners: tt (tt models, 1.8 V, 25 C), ss (ss models, 1.6 V, 100 C). Reference flop: tos_sff_1.

Benches:

- **D-to-Q**, **energy**: `sizer/bench.py` bench_flop (the sizer's bench): every input from an ideal 20 ps ramp through kit inv_1 and inv_2, Q and SO each loaded by 4 kit inv_1; normal mode (cell.yaml) with the ties of cells/<cell>/spec.yaml (SI = 0), as `make compare` runs it; D-to-Q = min over data arrival of setup + clk-to-Q, the larger of Q rise and Q fall; energy per cycle at activity 0.25, the cell's own supply (*cell*; the ratio and target use it) and the inv_2 stages driving its inputs (*inputs*, information); clock period 1.5 ns, doubled (up to 6 ns) while Q has not settled half a period after the capturing edge.
- **hold**: `sim/modes.py` hold_sweep: with D set up a full phase before CLK's rising edge, D goes back 0-200 ps after it (21 steps); hold time = the smallest delay from which Q takes D at every larger one, the larger of D = 1 and D = 0 (0 ps: Q took D at every delay of the sweep, a hold time at or below 0 ps). EC flops: check_hold, the limit tos_sff_1's hold time at the corner + 30 ps; each check is a delay at or past the limit where Q must not keep the previous value.
- **normal**: `sim/modes.py` check_normal: Q and SO take D at CLK's rising edge, D changing with CLK high does not reach Q, long holds (10 ms) with CLK low and high, and with the C-element's inputs disagreeing (LB upset, and PH1 upset; O1 != O2, Q = 1 and 0) Q held by its keeper.
- **test**: `sim/modes.py` check_test_mode: the paper's Fig. 4 sequence on one cell, both data polarities (shift in, UPDATE, CLK capture, CAPTURE, shift out; Q still during shifts).
- **scan_chain**: `sim/modes.py` check_scan_chain: 3 cells chained SO -> SI through the Fig. 4 sequence; every SO after every shift, every Q after UPDATE and capture.
- **economy**: `sim/modes.py` check_economy: in economy mode Q still takes D while SO holds and the scan half's nets make no transition; then back to normal mode.
- **transistors**: the CDL through `gen/cdl.py`'s reader; the fingers NAME, NAME_2, NAME_3 ... of one device (same model, length, gate, body and source/drain nets) are one transistor.

## Netlists

| cell | netlist | sha256 (first 12) |
|---|---|---|
| tos_sff_1 | cells/tos_sff_1/tos_sff_1.cdl | c7319b03c52e |
| tos_ecff_1 | cells/tos_ecff_1/tos_ecff_1.cdl | e7e2c6363664 |
| tos_ecff_2 | cells/tos_ecff_2/tos_ecff_2.cdl | a7c0a8070e4b |

## D-to-Q

| cell | corner | D-to-Q ps | Q rise ps | Q fall ps | setup + clk-to-Q rise ps | setup + clk-to-Q fall ps | clock period ns | / tos_sff_1 | target (at most) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| tos_sff_1 | tt | 230.5 | 224.6 | 230.5 | 65.9 + 158.7 | 42.5 + 188.0 | 1.5 | 1.000 | - | - |
| tos_sff_1 | ss | 377.4 | 364.0 | 377.4 | 108.8 + 255.2 | 59.8 + 317.6 | 1.5 | 1.000 | - | - |
| tos_ecff_1 | tt | 261.2 | 261.2 | 258.1 | 88.5 + 172.7 | 57.1 + 201.0 | 1.5 | 1.133 | 1.10 | FAIL |
| tos_ecff_1 | ss | 427.8 | 423.1 | 427.8 | 137.3 + 285.8 | 90.1 + 337.7 | 1.5 | 1.133 | 1.10 | FAIL |
| tos_ecff_2 | tt | 259.0 | 259.0 | 253.7 | 103.2 + 155.8 | 62.5 + 191.2 | 1.5 | 1.124 | 1.10 | FAIL |
| tos_ecff_2 | ss | 408.7 | 391.1 | 408.7 | 152.2 + 238.9 | 99.1 + 309.6 | 1.5 | 1.083 | 1.10 | PASS |

## D-to-Q by drive

| cell | corner | D-to-Q ps | against | its D-to-Q ps | ratio | target (at most) | verdict |
|---|---|---|---|---|---|---|---|
| tos_ecff_2 | tt | 259.0 | tos_ecff_1 | 261.2 | 0.992 | 1.00 | PASS |
| tos_ecff_2 | ss | 408.7 | tos_ecff_1 | 427.8 | 0.956 | 1.00 | PASS |

## Energy per cycle

| cell | corner | energy cell fJ | / tos_sff_1 | target (at most) | verdict | cell + inputs fJ | clock period ns |
|---|---|---|---|---|---|---|---|
| tos_sff_1 | tt | 15.12 | 1.000 | - | - | 31.17 | 1.5 |
| tos_sff_1 | ss | 11.66 | 1.000 | - | - | 24.33 | 1.5 |
| tos_ecff_1 | tt | 35.42 | 2.343 | 2.4 | PASS | 82.92 | 1.5 |
| tos_ecff_1 | ss | 27.76 | 2.380 | 2.4 | PASS | 64.32 | 1.5 |
| tos_ecff_2 | tt | 41.70 | 2.759 | - | - | 98.90 | 1.5 |
| tos_ecff_2 | ss | 32.89 | 2.820 | - | - | 77.20 | 1.5 |

## Hold

| cell | corner | hold D=1 ps | hold D=0 ps | hold time ps | tos_sff_1 hold ps | limit ps | checks | failures | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tos_sff_1 | tt | 0 | 0 | 0 | 0 | - | 84 | 0 | - |
| tos_sff_1 | ss | 0 | 0 | 0 | 0 | - | 84 | 0 | - |
| tos_ecff_1 | tt | 0 | 0 | 0 | 0 | 30 | 120 | 0 | PASS |
| tos_ecff_1 | ss | 0 | 0 | 0 | 0 | 30 | 120 | 0 | PASS |
| tos_ecff_2 | tt | 0 | 0 | 0 | 0 | 30 | 120 | 0 | PASS |
| tos_ecff_2 | ss | 0 | 0 | 0 | 0 | 30 | 120 | 0 | PASS |

## Mode benches

| cell | corner | bench | checks | failures | target (failures at most) | verdict |
|---|---|---|---|---|---|---|
| tos_ecff_1 | tt | normal | 86 | 0 | 0 | PASS |
| tos_ecff_1 | tt | test | 56 | 0 | 0 | PASS |
| tos_ecff_1 | tt | scan_chain | 168 | 0 | 0 | PASS |
| tos_ecff_1 | tt | economy | 57 | 0 | 0 | PASS |
| tos_ecff_1 | ss | normal | 86 | 0 | 0 | PASS |
| tos_ecff_1 | ss | test | 56 | 0 | 0 | PASS |
| tos_ecff_1 | ss | scan_chain | 168 | 0 | 0 | PASS |
| tos_ecff_1 | ss | economy | 57 | 0 | 0 | PASS |
| tos_ecff_2 | tt | normal | 86 | 0 | 0 | PASS |
| tos_ecff_2 | tt | test | 56 | 0 | 0 | PASS |
| tos_ecff_2 | tt | scan_chain | 168 | 0 | 0 | PASS |
| tos_ecff_2 | tt | economy | 57 | 0 | 0 | PASS |
| tos_ecff_2 | ss | normal | 86 | 0 | 0 | PASS |
| tos_ecff_2 | ss | test | 56 | 0 | 0 | PASS |
| tos_ecff_2 | ss | scan_chain | 168 | 0 | 0 | PASS |
| tos_ecff_2 | ss | economy | 57 | 0 | 0 | PASS |

## Transistors

| cell | transistors | devices drawn (fingers) | target (at most) | verdict |
|---|---|---|---|---|
| tos_sff_1 | 56 | 56 | - | - |
| tos_ecff_1 | 76 | 99 | 76 | PASS |
| tos_ecff_2 | 76 | 117 | 76 | PASS |

Devices drawn as fingers: tos_ecff_1: XMN1T x2, XMN2F x2, XMNAF x2, XMNAT2 x4, XMNBT x3, XMNC2 x2, XMNCT x3, XMP2F x2, XMP2T x3, XMPAF x2, XMPAT2 x3, XMPC1 x2, XMPC2 x4, XMPCT x3; tos_ecff_2: XMN1T x2, XMN2F x2, XMNAF x2, XMNAT2 x6, XMNBT x3, XMNC1 x2, XMNC2 x4, XMNCT x6, XMP2F x2, XMP2T x3, XMPAF x3, XMPAT2 x3, XMPBT x2, XMPC1 x3, XMPC2 x8, XMPCT x6.

27 of 30 verdicts PASS; FAIL: tos_ecff_1 tt D-to-Q, tos_ecff_1 ss D-to-Q, tos_ecff_2 tt D-to-Q.
