# Hardening: charge injection and economy mode

Written by `make harden` (`python -m tolerant_sizer.harden`); every figure below is measured by that run (wall time 1265 s).

## Set-up

- tos_sff_1: hand-written CDL (cells/tos_sff_1/tos_sff_1.cdl; no layout source yet).
- tos_ecff_1: hand-written CDL (cells/tos_ecff_1/tos_ecff_1.cdl; no layout source yet).
- Strike: a current source on the struck net, driven by a dense piecewise-linear double-exponential pulse (80 corners, tau rise 10 ps, tau fall 100 ps, last corner 1200 ps); its charge is the pulse's exact integral. The sign pulls the net toward the opposite of its stored value (measured in a zero-charge run): + injects into a net at 0, - draws from a net at 1.
- Bench: normal mode (cell.yaml), Q and SO each loaded by 4 kit inv_1; D = v captured at 1.5 ns; strike at 2.3 ns (CLK high) or 4.3 ns (CLK low); next capture (D still v) at 5.5 ns; end 7.5 ns; time step <= 10 ps. tos_sff_1's scan latches are loaded with v by an SCA, SCB pulse first (they hold in normal mode).
- Struck nets: both storage nets of every latch while it holds (a transparent latch is overwritten by its driver): tos_sff_1 PH2 with CLK high, PH1 with CLK low, LA/LB (scan clocks off) in both phases; tos_ecff_1 PH2 and LA with CLK high, PH1 and LB with CLK low (LA/LB as the redundant flop), the C-element node cx and keeper node cxb in both phases.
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
| ph1_x | PH1 | low | + (node at 0) | 17.7 | 10.0 |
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

| net | CLK | polarity | Qcrit tt (fC) | x Q0 tt | Qcrit ss (fC) | x Q0 ss |
|---|---|---|---|---|---|---|
| cx | high | + (node at 0) | 39.6 | 6.0 | 24.9 | 5.2 |
| cx | high | - (node at 1) | 22.0 | 3.3 | 17.1 | 3.6 |
| cx | low | + (node at 0) | 39.8 | 6.0 | 26.4 | 5.6 |
| cx | low | - (node at 1) | 21.9 | 3.3 | 17.2 | 3.6 |
| cxb | high | + (node at 0) | 58.1 | 8.8 | 41.9 | 8.8 |
| cxb | high | - (node at 1) | 38.7 | 5.8 | 28.7 | 6.0 |
| cxb | low | + (node at 0) | 58.1 | 8.8 | 41.9 | 8.8 |
| cxb | low | - (node at 1) | 38.7 | 5.8 | 30.9 | 6.5 |

- tt: the C-element/keeper's smallest Qcrit is 21.9 fC = 3.3 x Q0 (6.6 fC).
- ss: the C-element/keeper's smallest Qcrit is 17.1 fC = 3.6 x Q0 (4.8 fC).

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
| tos_ecff_1 | ph2_xb | PH2 | high | + (node at 0) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | ph2_xb | PH2 | high | - (node at 1) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_x | PH1 | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_x | PH1 | low | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_xb | PH1 | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_xb | PH1 | low | - (node at 1) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_x | LA | high | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_x | LA | high | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_xb | LA | high | + (node at 0) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | la_xb | LA | high | - (node at 1) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_x | LB | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_x | LB | low | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_xb | LB | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_xb | LB | low | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | cx | C | high | + (node at 0) | held | held | held | FAIL: Q glitch (to 1.84 V) | FAIL: Q glitch (to 1.84 V) |
| tos_ecff_1 | cx | C | high | - (node at 1) | held | held | FAIL: Q glitch (to -0.02 V) | FAIL: Q glitch (to -0.02 V) | FAIL: Q glitch (to -0.02 V) |
| tos_ecff_1 | cx | C | low | + (node at 0) | held | held | held | FAIL: Q glitch (to 1.84 V) | FAIL: Q glitch (to 1.84 V) |
| tos_ecff_1 | cx | C | low | - (node at 1) | held | held | FAIL: Q glitch (to -0.02 V) | FAIL: Q glitch (to -0.02 V) | FAIL: Q glitch (to -0.02 V) |
| tos_ecff_1 | cxb | C | high | + (node at 0) | held | held | held | FAIL: Q glitch (to -0.01 V) | FAIL: Q glitch (to -0.02 V) |
| tos_ecff_1 | cxb | C | high | - (node at 1) | held | held | held | FAIL: Q glitch (to 1.84 V) | FAIL: Q glitch (to 1.84 V) |
| tos_ecff_1 | cxb | C | low | + (node at 0) | held | held | held | FAIL: Q glitch (to -0.01 V) | FAIL: Q glitch (to -0.02 V) |
| tos_ecff_1 | cxb | C | low | - (node at 1) | held | held | held | FAIL: Q glitch (to 1.84 V) | FAIL: Q glitch (to 1.84 V) |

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
| tos_ecff_1 | ph2_x | PH2 | high | + (node at 0) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph2_x | PH2 | high | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph2_xb | PH2 | high | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph2_xb | PH2 | high | - (node at 1) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_x | PH1 | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_x | PH1 | low | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_xb | PH1 | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | ph1_xb | PH1 | low | - (node at 1) | held | held | held | held, latch upset | held, latch upset |
| tos_ecff_1 | la_x | LA | high | + (node at 0) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_x | LA | high | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_xb | LA | high | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | la_xb | LA | high | - (node at 1) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_x | LB | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_x | LB | low | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_xb | LB | low | + (node at 0) | held | held | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | lb_xb | LB | low | - (node at 1) | held | held, latch upset | held, latch upset | held, latch upset | held, latch upset |
| tos_ecff_1 | cx | C | high | + (node at 0) | held | held | held | FAIL: Q glitch (to 1.64 V) | FAIL: Q glitch (to 1.64 V) |
| tos_ecff_1 | cx | C | high | - (node at 1) | held | held | FAIL: Q glitch (to -0.02 V) | FAIL: Q glitch (to -0.02 V) | FAIL: Q glitch (to -0.02 V); Q wrong after settling |
| tos_ecff_1 | cx | C | low | + (node at 0) | held | held | held | FAIL: Q glitch (to 1.64 V) | FAIL: Q glitch (to 1.64 V) |
| tos_ecff_1 | cx | C | low | - (node at 1) | held | held | FAIL: Q glitch (to -0.02 V) | FAIL: Q glitch (to -0.02 V) | FAIL: Q glitch (to -0.02 V); Q wrong after settling |
| tos_ecff_1 | cxb | C | high | + (node at 0) | held | held | held | FAIL: Q glitch (to 0.01 V) | FAIL: Q glitch (to -0.02 V) |
| tos_ecff_1 | cxb | C | high | - (node at 1) | held | held | held | FAIL: Q glitch (to 1.64 V) | FAIL: Q glitch (to 1.64 V) |
| tos_ecff_1 | cxb | C | low | + (node at 0) | held | held | held | FAIL: Q glitch (to 0.01 V) | FAIL: Q glitch (to -0.02 V) |
| tos_ecff_1 | cxb | C | low | - (node at 1) | held | held | held | FAIL: Q glitch (to 1.64 V) | FAIL: Q glitch (to 1.64 V) |

### Summary

- **tos_sff_1 tt**: flipped in 1/24 at 1 x Q0, 10/24 at 2 x Q0, 23/24 at 5 x Q0, 24/24 at 10 x Q0, 24/24 at 20 x Q0 (Q0 = 6.6 fC).
- **tos_ecff_1 tt**: Q held in all 80 latch strikes up to 20 x Q0 (132.5 fC), every net, both phases, both polarities; the struck latch itself flipped in 51 of them.
  C-element/keeper nets (the single point, not part of the SEU latch claim): first fails at 5 x Q0.
- **tos_sff_1 ss**: flipped in 1/24 at 1 x Q0, 11/24 at 2 x Q0, 23/24 at 5 x Q0, 24/24 at 10 x Q0, 24/24 at 20 x Q0 (Q0 = 4.8 fC).
- **tos_ecff_1 ss**: Q held in all 80 latch strikes up to 20 x Q0 (95.0 fC), every net, both phases, both polarities; the struck latch itself flipped in 54 of them.
  C-element/keeper nets (the single point, not part of the SEU latch claim): first fails at 5 x Q0.

## Economy mode

Energy per clock cycle drawn by the cell's own supply (the inverters driving its inputs apart). Sizer bench = `sizer.bench.bench_flop` (the paper's Fig. 7 bench: activity 0.25 with rises and falls equally likely, FO4 kit inv_1 on Q and SO, CLK and D through kit inv_1 + inv_2). Activity bench = `sim.harden.activity_bench`: 16 cycles of 2 ns, D toggling in 4 of them, same drivers and loads; it also counts VDD/2 crossings of the scan half's nets (cell.yaml scan_nets) and checks Q after every capture. Modes: normal, and economy = CAPTURE 0, SCB 1, TEST 1 (cell.yaml).

| corner | cell | mode | energy, sizer bench (fJ) | energy, activity bench (fJ) | input drive, sizer / activity (fJ) | D-to-Q rise / fall, sizer bench (ps) | scan-net transitions | max scan-net excursion (V) | Q errors |
|---|---|---|---|---|---|---|---|---|---|
| tt | tos_sff_1 | normal | 16.63 | 16.29 | 20.75 / 20.79 | 229 / 232 | 0 (4 nets) | 0.000 | 0 |
| tt | tos_ecff_1 | normal | 59.37 | 58.67 | 21.90 / 21.87 | 576 / 478 | 144 (8 nets) | 1.964 | 0 |
| tt | tos_ecff_1 | economy | 26.24 | 25.78 | 18.90 / 18.94 | 493 / 451 | 0 (8 nets) | 0.096 | 0 |
| ss | tos_sff_1 | normal | 12.95 | 12.60 | 16.28 / 16.27 | 370 / 381 | 0 (4 nets) | 0.000 | 0 |
| ss | tos_ecff_1 | normal | failed (below) | 44.99 | - / 17.03 | - | 144 (8 nets) | 1.792 | 0 |
| ss | tos_ecff_1 | economy | failed (below) | 19.87 | - / 14.82 | - | 0 (8 nets) | 0.093 | 0 |

- **tt**: economy mode saves 56.1 % of tos_ecff_1's energy per cycle on the activity bench (tos_ecff_1 / tos_sff_1 = 3.60 in normal mode, 1.58 in economy mode); 55.8 % on the sizer bench, where tos_ecff_1 / tos_sff_1 = 3.57 in normal mode and 1.58 in economy mode. Scan-net transitions in economy mode: 0 (normal mode: 144).
- **ss**: economy mode saves 55.8 % of tos_ecff_1's energy per cycle on the activity bench (tos_ecff_1 / tos_sff_1 = 3.57 in normal mode, 1.58 in economy mode); the sizer bench failed (below). Scan-net transitions in economy mode: 0 (normal mode: 144).

- sizer bench, tos_ecff_1 normal ss: tos_ecff_1/flop bench/ss: trial 0 rise: Q = 0.113 V after the hold cycle, expected 1: the flop does not capture
- sizer bench, tos_ecff_1 economy ss: tos_ecff_1/flop bench/ss: trial 0 rise: Q = 0.331 V after the hold cycle, expected 1: the flop does not capture
