# Hardening: charge injection and economy mode

Written by `make harden` (`python -m tolerant_sizer.harden`); every figure below is measured by that run (wall time 310 s).

## Set-up

- tos_sff_1: hand-written CDL (cells/tos_sff_1/tos_sff_1.cdl; like with like: tos_ecff_1 has no layout source yet).
- tos_ecff_1: hand-written CDL (cells/tos_ecff_1/tos_ecff_1.cdl; no layout source yet).
- Strike: a current source on the struck net, driven by a dense piecewise-linear double-exponential pulse (80 corners, tau rise 10 ps, tau fall 100 ps, last corner 1200 ps); its charge is the pulse's exact integral. The sign pulls the net toward the opposite of its stored value (measured in a zero-charge run): + injects into a net at 0, - draws from a net at 1.
- Bench: normal mode (cell.yaml), Q and SO each loaded by 4 kit inv_1; D = v captured at 1.5 ns; strike at 2.3 ns (CLK high) or 4.3 ns (CLK low); next capture (D still v) at 5.5 ns; end 7.5 ns; time step <= 10 ps. tos_sff_1's scan latches are loaded with v by an SCA, SCB pulse first (they hold in normal mode).
- Struck nets: both storage nets of every latch while it holds (a transparent latch is overwritten by its driver): tos_sff_1 PH2 with CLK high, PH1 with CLK low, LA/LB (scan clocks off) in both phases; tos_ecff_1 PH2 and LA with CLK high, PH1 and LB with CLK low (LA/LB as the redundant flop), the C-element's node Q and keeper node cxb (cell.yaml internal 'C') in both phases.
- Where the struck net is a pin of the cell (tos_ecff_1: SO, Q), the strike and the probe are on the instance's port node, the top-level net the bench wires to that pin (with its 4 inv_1 loads); an internal net is made a port of a copy of the subckt and struck on its own node.
- One strike on one net per run (the paper's single-event-upset assumption). The paper's key case is PH1 or LB struck while CLK is low: the C-element holds Q while O1 and O2 disagree, the next capture repairs the struck latch.
- Flipped (Qcrit criterion): Q crosses VDD/2 after the strike, or Q is wrong 1 ns after it or after the next capture, or the struck latch's net is on the wrong side of VDD/2 1 ns after it. Held (tos_ecff_1): Q never crosses VDD/2, is right 1 ns after the strike and after the next capture, and every latch is back to its reference value at the end. 'held, latch upset': the struck latch did flip and Q still held.
- Qcrit: doubling from 2 fC, then bisection to 0.1 fC (the figure is the smallest charge seen to flip).

## Qcrit of tos_sff_1

| net | latch | CLK | polarity | Qcrit tt (fC) | Qcrit ss (fC) |
|---|---|---|---|---|---|
| ph2_x | PH2 | high | + (node at 0) | 18.6 | 9.4 |
| ph2_x | PH2 | high | - (node at 1) | 7.9 | 5.6 |
| ph2_xb | PH2 | high | + (node at 0) | 34.0 | 22.8 |
| ph2_xb | PH2 | high | - (node at 1) | 23.2 | 18.8 |
| ph1_x | PH1 | low | + (node at 0) | 17.8 | 10.0 |
| ph1_x | PH1 | low | - (node at 1) | 8.8 | 6.4 |
| ph1_xb | PH1 | low | + (node at 0) | 27.7 | 18.0 |
| ph1_xb | PH1 | low | - (node at 1) | 22.1 | 28.8 |
| la_x | LA | high | + (node at 0) | 14.3 | 7.7 |
| la_x | LA | high | - (node at 1) | 6.6 | 4.8 |
| la_x | LA | low | + (node at 0) | 14.3 | 7.7 |
| la_x | LA | low | - (node at 1) | 6.7 | 4.8 |
| la_xb | LA | high | + (node at 0) | 27.6 | 15.7 |
| la_xb | LA | high | - (node at 1) | 12.3 | 9.6 |
| la_xb | LA | low | + (node at 0) | 27.6 | 15.8 |
| la_xb | LA | low | - (node at 1) | 12.4 | 9.6 |
| lb_x | LB | high | + (node at 0) | 19.7 | 11.1 |
| lb_x | LB | high | - (node at 1) | 8.8 | 6.6 |
| lb_x | LB | low | + (node at 0) | 19.7 | 11.1 |
| lb_x | LB | low | - (node at 1) | 8.9 | 6.6 |
| lb_xb | LB | high | + (node at 0) | 28.3 | 16.7 |
| lb_xb | LB | high | - (node at 1) | 12.6 | 9.1 |
| lb_xb | LB | low | + (node at 0) | 28.4 | 16.7 |
| lb_xb | LB | low | - (node at 1) | 12.6 | 9.1 |

- **Q0 tt = 6.6 fC** (smallest over every storage latch: la_x, CLK high, - (node at 1)); smallest over the system latches PH2/PH1 alone: 7.9 fC.
  Time-step check: the same strike with time step <= 2 ps gives Qcrit 6.6 fC (vs 6.6 fC).
- **Q0 ss = 4.8 fC** (smallest over every storage latch: la_x, CLK high, - (node at 1)); smallest over the system latches PH2/PH1 alone: 5.6 fC.
  Time-step check: the same strike with time step <= 2 ps gives Qcrit 4.8 fC (vs 4.8 fC).

## tos_ecff_1: the C-element node (a known single point)

Qcrit per struck net (Q: the C-element's node, the Q pin; cxb: the keeper node).

| net | CLK | polarity | Qcrit tt (fC) | x Q0 tt | Qcrit ss (fC) | x Q0 ss |
|---|---|---|---|---|---|---|
| Q | high | + (node at 0) | 59.0 | 8.9 | 36.1 | 7.6 |
| Q | high | - (node at 1) | 34.6 | 5.2 | 24.8 | 5.2 |
| Q | low | + (node at 0) | 59.6 | 9.0 | 36.6 | 7.7 |
| Q | low | - (node at 1) | 35.2 | 5.3 | 25.5 | 5.4 |
| cxb | high | + (node at 0) | > 640 | - | > 640 | - |
| cxb | high | - (node at 1) | > 640 | - | > 640 | - |
| cxb | low | + (node at 0) | > 640 | - | > 640 | - |
| cxb | low | - (node at 1) | > 640 | - | > 640 | - |

- tt: the C-element/keeper's smallest Qcrit is 34.6 fC = 5.2 x Q0 (6.6 fC).
- ss: the C-element/keeper's smallest Qcrit is 24.8 fC = 5.2 x Q0 (4.8 fC).

The C-element node against the issue's figure (C-element node Qcrit >= 5 x Q0; smallest over both CLK phases and both polarities); the keeper node with the same figure, reported beside it (not the issue's claim):

| corner | net | node | smallest Qcrit (fC) | at | Q0 (fC) | x Q0 | target (x Q0) | verdict |
|---|---|---|---|---|---|---|---|---|
| tt | Q | C-element node | 34.6 | CLK high, - (node at 1) | 6.6 | 5.2 | 5 | PASS |
| ss | Q | C-element node | 24.8 | CLK high, - (node at 1) | 4.8 | 5.2 | 5 | PASS |
| tt | cxb | keeper node | > 640 | - | 6.6 | > 96.6 | 5 | PASS |
| ss | cxb | keeper node | > 640 | - | 4.8 | > 134.7 | 5 | PASS |

## Strikes at multiples of Q0

Outcome per net, CLK phase, polarity and multiple of the corner's Q0 (tos_sff_1: flipped / held; tos_ecff_1: held, or FAIL with what failed).

### tt (Q0 = 6.6 fC)

| cell | net | latch | CLK | polarity | 1 x Q0 | 2 x Q0 | 5 x Q0 | 10 x Q0 | 20 x Q0 |
|---|---|---|---|---|---|---|---|---|---|
| tos_sff_1 | ph2_x | PH2 | high | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | ph2_x | PH2 | high | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | ph2_xb | PH2 | high | + (node at 0) | held | held | held | flipped | flipped |
| tos_sff_1 | ph2_xb | PH2 | high | - (node at 1) | held | held | flipped | flipped | flipped |
| tos_sff_1 | ph1_x | PH1 | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | ph1_x | PH1 | low | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | ph1_xb | PH1 | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | ph1_xb | PH1 | low | - (node at 1) | held | held | flipped | flipped | flipped |
| tos_sff_1 | la_x | LA | high | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | la_x | LA | high | - (node at 1) | flipped | flipped | flipped | flipped | flipped |
| tos_sff_1 | la_x | LA | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | la_x | LA | low | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | la_xb | LA | high | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | la_xb | LA | high | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | la_xb | LA | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | la_xb | LA | low | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | lb_x | LB | high | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | lb_x | LB | high | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | lb_x | LB | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | lb_x | LB | low | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | lb_xb | LB | high | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | lb_xb | LB | high | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | lb_xb | LB | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | lb_xb | LB | low | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_ecff_1 | ph2_x | PH2 | high | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph2_x | PH2 | high | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph2_xb | PH2 | high | + (node at 0) | held | held | held | held | held, latch upset |
| tos_ecff_1 | ph2_xb | PH2 | high | - (node at 1) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_x | PH1 | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_x | PH1 | low | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_xb | PH1 | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_xb | PH1 | low | - (node at 1) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_x | LA | high | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_x | LA | high | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_xb | LA | high | + (node at 0) | held | held | held | held | held, latch upset |
| tos_ecff_1 | la_xb | LA | high | - (node at 1) | held | held | held | held | held, latch upset |
| tos_ecff_1 | SO | LB | low | + (node at 0) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | SO | LB | low | - (node at 1) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_x | LB | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_x | LB | low | - (node at 1) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | Q | C | high | + (node at 0) | held | held | held | FAIL: Q glitch (to 1.32 V) | FAIL: Q glitch (to 2.65 V) |
| tos_ecff_1 | Q | C | high | - (node at 1) | held | held | held | FAIL: Q glitch (to -0.53 V) | FAIL: Q glitch (to -0.86 V) |
| tos_ecff_1 | Q | C | low | + (node at 0) | held | held | held | FAIL: Q glitch (to 1.22 V) | FAIL: Q glitch (to 2.64 V) |
| tos_ecff_1 | Q | C | low | - (node at 1) | held | held | held | FAIL: Q glitch (to -0.48 V) | FAIL: Q glitch (to -0.86 V) |
| tos_ecff_1 | cxb | C | high | + (node at 0) | held | held | held | held | held |
| tos_ecff_1 | cxb | C | high | - (node at 1) | held | held | held | held | held |
| tos_ecff_1 | cxb | C | low | + (node at 0) | held | held | held | held | held |
| tos_ecff_1 | cxb | C | low | - (node at 1) | held | held | held | held | held |

### ss (Q0 = 4.8 fC)

| cell | net | latch | CLK | polarity | 1 x Q0 | 2 x Q0 | 5 x Q0 | 10 x Q0 | 20 x Q0 |
|---|---|---|---|---|---|---|---|---|---|
| tos_sff_1 | ph2_x | PH2 | high | + (node at 0) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | ph2_x | PH2 | high | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | ph2_xb | PH2 | high | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | ph2_xb | PH2 | high | - (node at 1) | held | held | flipped | flipped | flipped |
| tos_sff_1 | ph1_x | PH1 | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | ph1_x | PH1 | low | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | ph1_xb | PH1 | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | ph1_xb | PH1 | low | - (node at 1) | held | held | held | flipped | flipped |
| tos_sff_1 | la_x | LA | high | + (node at 0) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | la_x | LA | high | - (node at 1) | flipped | flipped | flipped | flipped | flipped |
| tos_sff_1 | la_x | LA | low | + (node at 0) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | la_x | LA | low | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | la_xb | LA | high | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | la_xb | LA | high | - (node at 1) | held | held | flipped | flipped | flipped |
| tos_sff_1 | la_xb | LA | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | la_xb | LA | low | - (node at 1) | held | held | flipped | flipped | flipped |
| tos_sff_1 | lb_x | LB | high | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | lb_x | LB | high | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | lb_x | LB | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | lb_x | LB | low | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | lb_xb | LB | high | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | lb_xb | LB | high | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_sff_1 | lb_xb | LB | low | + (node at 0) | held | held | flipped | flipped | flipped |
| tos_sff_1 | lb_xb | LB | low | - (node at 1) | held | flipped | flipped | flipped | flipped |
| tos_ecff_1 | ph2_x | PH2 | high | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph2_x | PH2 | high | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph2_xb | PH2 | high | + (node at 0) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | ph2_xb | PH2 | high | - (node at 1) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_x | PH1 | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_x | PH1 | low | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_xb | PH1 | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_xb | PH1 | low | - (node at 1) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_x | LA | high | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_x | LA | high | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_xb | LA | high | + (node at 0) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | la_xb | LA | high | - (node at 1) | held | held | held | held | held, latch upset |
| tos_ecff_1 | SO | LB | low | + (node at 0) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | SO | LB | low | - (node at 1) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_x | LB | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_x | LB | low | - (node at 1) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | Q | C | high | + (node at 0) | held | held | held | FAIL: Q glitch (to 1.32 V) | FAIL: Q glitch (to 2.58 V) |
| tos_ecff_1 | Q | C | high | - (node at 1) | held | held | held | FAIL: Q glitch (to -0.37 V) | FAIL: Q glitch (to -1.02 V) |
| tos_ecff_1 | Q | C | low | + (node at 0) | held | held | held | FAIL: Q glitch (to 1.24 V) | FAIL: Q glitch (to 2.58 V) |
| tos_ecff_1 | Q | C | low | - (node at 1) | held | held | held | FAIL: Q glitch (to -0.31 V) | FAIL: Q glitch (to -1.02 V) |
| tos_ecff_1 | cxb | C | high | + (node at 0) | held | held | held | held | held |
| tos_ecff_1 | cxb | C | high | - (node at 1) | held | held | held | held | held |
| tos_ecff_1 | cxb | C | low | + (node at 0) | held | held | held | held | held |
| tos_ecff_1 | cxb | C | low | - (node at 1) | held | held | held | held | held |

### Summary

- **tos_sff_1 tt**: flipped in 1/24 at 1 x Q0, 10/24 at 2 x Q0, 23/24 at 5 x Q0, 24/24 at 10 x Q0, 24/24 at 20 x Q0 (Q0 = 6.6 fC).
- **tos_ecff_1 tt**: Q held in all 80 latch strikes up to 20 x Q0 (132.5 fC), every net, both phases, both polarities; the struck latch itself flipped in 42 of them.
  C-element/keeper nets (the single point, not part of the SEU latch claim): first fails at 10 x Q0.
- **tos_sff_1 ss**: flipped in 1/24 at 1 x Q0, 11/24 at 2 x Q0, 23/24 at 5 x Q0, 24/24 at 10 x Q0, 24/24 at 20 x Q0 (Q0 = 4.8 fC).
- **tos_ecff_1 ss**: Q held in all 80 latch strikes up to 20 x Q0 (95.0 fC), every net, both phases, both polarities; the struck latch itself flipped in 44 of them.
  C-element/keeper nets (the single point, not part of the SEU latch claim): first fails at 10 x Q0.

The latch claim: Q held at 20 x Q0 (and at every multiple run below it) on every latch storage net of cell.yaml (internal, all but C), both CLK phases, both polarities:

| corner | Q0 (fC) | strikes at 20 x Q0 | Q held at 20 x Q0 | Q held, every multiple up to 20 x Q0 | storage nets x polarities struck | CLK phases | target | verdict | failed |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.6 | 16 | 16 | 80 of 80 | 16 of 16 | high, low | 20 x Q0 held | PASS | - |
| ss | 4.8 | 16 | 16 | 80 of 80 | 16 of 16 | high, low | 20 x Q0 held | PASS | - |

## Economy mode

Energy per clock cycle drawn by the cell's own supply (the inverters driving its inputs apart). Sizer bench = `sizer.bench.bench_flop` (the paper's Fig. 7 bench: activity 0.25 with rises and falls equally likely, FO4 kit inv_1 on Q and SO, CLK and D through kit inv_1 + inv_2). Activity bench = `sim.harden.activity_bench`: 16 cycles of 2 ns, D toggling in 4 of them, same drivers and loads; it also counts VDD/2 crossings of the scan half's nets (cell.yaml scan_nets) and checks Q after every capture. Modes: normal, and economy = CAPTURE 0, SCB 1, TEST 1 (cell.yaml).

| corner | cell | mode | energy, sizer bench (fJ) | energy, activity bench (fJ) | input drive, sizer / activity (fJ) | D-to-Q rise / fall, sizer bench (ps) | scan-net transitions | max scan-net excursion (V) | Q errors |
|---|---|---|---|---|---|---|---|---|---|
| tt | tos_sff_1 | normal | 15.12 | 14.65 | 16.05 / 16.11 | 225 / 231 | 0 (4 nets) | 0.000 | 0 |
| tt | tos_ecff_1 | normal | 35.42 | 34.63 | 47.50 / 47.42 | 261 / 258 | 44 (4 nets) | 1.967 | 0 |
| tt | tos_ecff_1 | economy | 17.65 | 17.20 | 31.89 / 31.91 | 227 / 217 | 0 (4 nets) | 0.099 | 0 |
| ss | tos_sff_1 | normal | 11.66 | 11.30 | 12.67 / 12.67 | 364 / 377 | 0 (4 nets) | 0.000 | 0 |
| ss | tos_ecff_1 | normal | 27.76 | 26.60 | 36.55 / 36.55 | 423 / 428 | 44 (4 nets) | 1.748 | 0 |
| ss | tos_ecff_1 | economy | 13.60 | 13.22 | 24.78 / 24.78 | 364 / 361 | 0 (4 nets) | 0.080 | 0 |

- **tt**: economy mode saves 50.3 % of tos_ecff_1's energy per cycle on the activity bench (tos_ecff_1 / tos_sff_1 = 2.36 in normal mode, 1.17 in economy mode); 50.2 % on the sizer bench, where tos_ecff_1 / tos_sff_1 = 2.34 in normal mode and 1.17 in economy mode. Scan-net transitions in economy mode: 0 (normal mode: 44).
- **ss**: economy mode saves 50.3 % of tos_ecff_1's energy per cycle on the activity bench (tos_ecff_1 / tos_sff_1 = 2.35 in normal mode, 1.17 in economy mode); 51.0 % on the sizer bench, where tos_ecff_1 / tos_sff_1 = 2.38 in normal mode and 1.17 in economy mode. Scan-net transitions in economy mode: 0 (normal mode: 44).

The economy-mode claim: saving = 1 - economy / normal energy per cycle of tos_ecff_1, at least 50 % on the sizer bench and on the activity bench, no scan-net transition in economy mode (and Q right after every capture):

| corner | saving, sizer bench (%) | saving, activity bench (%) | economy: scan-net transitions | economy: Q errors | target | verdict | failed |
|---|---|---|---|---|---|---|---|
| tt | 50.2 | 50.3 | 0 (4 nets) | 0 | >= 50 %, 0 transitions | PASS | - |
| ss | 51.0 | 50.3 | 0 (4 nets) | 0 | >= 50 %, 0 transitions | PASS | - |

## Targets (issue 15)

Each verdict is computed from the runs above (PASS only when every part of the target is met).

| corner | target | measured | verdict |
|---|---|---|---|
| tt | C-element node Qcrit >= 5 x Q0 | 34.6 fC = 5.2 x Q0 (Q, CLK high, - (node at 1)) | PASS |
| ss | C-element node Qcrit >= 5 x Q0 | 24.8 fC = 5.2 x Q0 (Q, CLK high, - (node at 1)) | PASS |
| tt | Q held at 20 x Q0 on every latch storage net, both phases, both polarities | Q held in 16 of 16 strikes at 20 x Q0, 80 of 80 at every multiple up to it | PASS |
| ss | Q held at 20 x Q0 on every latch storage net, both phases, both polarities | Q held in 16 of 16 strikes at 20 x Q0, 80 of 80 at every multiple up to it | PASS |
| tt | economy mode saves >= 50 % (both benches), 0 scan-net transitions | saves 50.2 % (sizer bench), 50.3 % (activity bench); 0 scan-net transitions | PASS |
| ss | economy mode saves >= 50 % (both benches), 0 scan-net transitions | saves 51.0 % (sizer bench), 50.3 % (activity bench); 0 scan-net transitions | PASS |
