# tolerant-sizer

```
make        # set up (.venv with the pinned Python deps), generate the cells, GDS, LEF, sign-off report,
            # Liberty (tt, ss), Verilog, datasheets
make test   # every sign-off check on every cell, and tests that the checks catch planted faults
```

The goal: error-correcting (BISER) flip-flop cells for `sky130_fd_sc_hd` rows, two flops joined by an
inverting C-element, the scan half reused. Not all of it is built; `make unmet` lists what is not.

Shipped in `library/` today (layout source, LEF, Liberty at tt and ss, Verilog, datasheet; sign-off in
`library/reports/signoff.md`): `tos_cel2i_1`, `tos_cel2i_2`, `tos_maj3_1`, `tos_maj3_2`, `tos_lat2p_1`, `tos_sff_1`.

Not built yet (no view in `library/`): `tos_ecff_1`, `tos_ecff_2`, the error-correcting flops
themselves. Their netlists are simulated on the hand-written CDL (`make circuit`, `make harden`), but
their layouts do not route. The shipped cells' sizes are the ones written in their CDL: the
extraction-in-the-loop sizer (`make size`) has sized none of them (no sizing log).

Layouts come from our own generator. Tools used where they lie: Magic 8.3 and netgen with the kit's
set-up under `$PDK_ROOT/$PDK/libs.tech` (both variables are read; one not set, or no folder there, is
an error naming it), ngspice 45 (libngspice), OpenROAD, and the kit's tap and inverter cells as
neighbours in checks. Nothing of the kit's is copied into this repo.

## Layout of the repository

| folder | what | who writes it |
|---|---|---|
| `brief.yaml` | the brief as data: every cell (first and next release), view, figure and CI check the library promises, each naming the check (`src/tolerant_sizer/unmet.py`) that decides it | the designer |
| `cells/<cell>/` | `<cell>.cdl` (hand-written netlist, X devices, full kit model names), `placement.yaml` (column order of the two rows), `cell.yaml` (ports and function) | the designer |
| `tech/` | SKY130 layer map, rule values (named as in the rule manual), grid, tracks, cell frame, corners | the designer, once |
| `src/tolerant_sizer/` | `gen/` (CDL reader, placement, router, packing, gdsfactory emitter), `verify/` (magic, netgen, openroad, our pin-access checker, abutment), `sim/` (ngspice session, trimmed models, function and mode benches, characterization), `views/` (LEF, Liberty, Verilog, datasheet), `libflow.py` (library views over all cores), `blockgen.py` and `block.py` (the block of issue 8: structural top, SDC, ORFS config, test bench; the run and its checks, with `verify/orfs.py`, `verify/sta.py`, `verify/icarus.py`) | code |
| `library/` | `layout/<cell>.py` (sized layout as gdsfactory source), `lef/tos.lef`, `liberty/tos__<corner>.lib` with the measurement records it is written from (`liberty/records/<corner>/<cell>.json`), `verilog/tos.v`, `datasheets/<cell>.pdf`, `reports/` (`signoff.md`, `bench_lib.md`, ...) | the tool, committed |
| `blocks/<design>/` | a real design for ORFS (issue 8): `design.yaml` (state bits, ports, our extra cell instances, clock, flow and bench settings), the logic (`logic.v`) and behavioural reference (`rtl.v`, `kat_tb.v` known answers), `config.mk.in` and `constraint.sdc.in` templates; `blocks/block.mk` the make fragment (`FLOP`, `REF_FLOP`, `BLOCK`, `BLOCK_CORES`, `BLOCK_JOBS`) | the designer |
| `build/` | GDS, extraction, logs (git-ignored) | the tool |

## Targets

| target | does |
|---|---|
| `make layout [CELL=..]` | generator: `cells/` -> `library/layout/<cell>.py` |
| `make order CELL=.. [SEED=..]` | chain-order search over `cells/<cell>/chains.yaml` -> `build/order/<cell>.placement.yaml` (the designer reads its overflow line and commits it as `placement.yaml`) |
| `make density` | each cell's width as drawn, with li1 spacing ignored, and at its placement's device floor (all wiring spacing ignored), against the free run between taps computed from ORFS's `platforms/sky130hd/tapcell.tcl` -> `library/reports/density.md` |
| `make gds` | `library/layout/<cell>.py` -> `build/gds/<cell>.gds` |
| `make lef` | `build/lef/<cell>.lef`, `library/lef/tos.lef` |
| `make signoff [CELL=..]` | Magic full DRC between kit taps, netgen LVS (a pass: "Circuits match uniquely", no property error, and the CDL's `.subckt` line listing the ports in the cell's order, by name as `tos.lef` lists its pins, since netgen matches ports by name and a netlist instantiates the cell by position), pin access (ours and OpenROAD's, R0 and MX rows), abutment DRC, truth table on the extracted R+C netlist at tt and ss -> `library/reports/signoff.md`; exits non-zero if any cell fails |
| `make lib [CORNER=..]` | Liberty from ngspice on the extracted R+C netlists (models loaded once per session, parts spread over cores): the kit's templates and indices read from its Liberty at run time, pin caps (the largest over the states of the latch ports a pin feeds), delays, transitions, setup/hold (search on the 10 % push-out of the output's delay, the walk chosen so the output changes and ending with one clock cycle with the data pin held at its old value before the measured one, since the stacks' inner nodes keep the data's history; rise/fall = the data pin's edge at the clock, so a hold rise_constraint is a data pin rising after a 0 was captured; outputs at the smallest load, where the push-out is strictest; setup + hold of one edge never negative; every vector walk runs as the logic model says: in a step that changes a clock, the clock edges that close a latch come first, then the other clock edges, then the other pins' edges, each when the one before has ended, since the model keeps a closing latch's old data, and a part fails when a walk or set-up step ends with an output that is not the model's: issue 47, where D falling as a slow CLK rose was captured in the set-up and tos_sff_1's D-rising hold at slow clocks came out 64-95 ps optimistic), min_pulse_width (the widest of the pulses that write a 0 and a 1), internal power, leakage per state, ff/latch/statetable groups, pg_pins -> `library/liberty/tos__tt_025C_1v80.lib`, `tos__ss_100C_1v60.lib` (CORNER=ff etc.: that corner only). Each (cell, corner) is measured into a record (every number at full precision, committed in `library/liberty/records/<corner>/<cell>.json`) with the key of what it was measured from (the netlist's bytes, `cell.yaml`, the simulation code `sim/*.py`, the corners, the models ngspice loads, the kit facts, the indices); the Liberty is written from the records alone. A record whose key is the current inputs' is kept, the rest re-measured: so `make` on a clean clone keeps every record and writes the same files, and `rm -r library/liberty/records && make lib` re-measures everything (then `git diff library/` shows what the sources give today). `python -m tolerant_sizer.libflow lib --cell C --merge`: only C measured, its groups put into the shipped files; every other cell's group kept byte for byte, refused unless its recorded layout sha1 is the current layout and the result holds exactly the registry's cells (without `--merge` a run naming cells writes `build/lib/partial/`) |
| `make verilog` | `library/verilog/tos.v`: models from cell.yaml, `USE_POWER_PINS` variant, specify from the tt Liberty |
| `make datasheets` | `library/datasheets/<cell>.pdf`, one page per cell (tt and ss) |
| `make bench-lib` | full characterization at tt and ss, timed: wall time, ngspice sessions -> `library/reports/bench_lib.md` |
| `make compare` | `tos_ecff_1` and `tos_sff_1` against the kit's `sdfxtp_1`, `maj3_1` and TMR (3 x `sdfxtp_1` voting in `maj3_1`) on the sizer's bench: D-to-Q, energy per cycle at activity 0.25 (cell and input drivers), leakage (a DC operating point per state), area; each row from our extracted R+C layout or CDL, the kit's SPICE (no parasitics) or its GDS extracted R+C (LVS-checked), at tt and ss, at most two ngspice processes -> `library/reports/comparison.md` |
| `make harden` | charge injection on `tos_sff_1` and `tos_ecff_1` (like with like: both extracted R+C when both have a layout, else both hand-written CDL): Qcrit of every storage net of `tos_sff_1` (Q0 = the smallest), `tos_ecff_1` struck at 1, 2, 5, 10, 20 x Q0 on every storage net of PH2, PH1, LA, LB (both CLK phases, both polarities), the C-element's node (the Q pin) and keeper node; economy mode against normal mode on the sizer's and an activity bench, with the scan half's transitions; each of issue 15's targets (brief.yaml's `harden` section: C-element node Qcrit >= 5 x Q0, Q held at 20 x Q0, economy saving >= 50 % with 0 transitions) with a computed verdict, exit 1 on a FAIL -> `library/reports/hardening.md` |
| `make circuit` | issue 15: `tos_ecff_1`/`_2` against `tos_sff_1` on their hand-written CDL at tt and ss, each figure with its target (brief.yaml's `circuit` section) and a computed PASS/FAIL: D-to-Q (the sizer's bench as `make compare` runs it, SI = 0, the period doubled for a flop not settled half a period after the edge), energy per cycle at activity 0.25 (the cell's own; cell + input drivers beside it), ecff_2 no slower than ecff_1, hold time (`hold_sweep`/`check_hold`, limit `tos_sff_1`'s + the margin), the normal, test, 3-cell scan-chain and economy mode benches, transistors per cell (fingers `NAME`, `NAME_2` ... one device); one ngspice per job over `JOBS` workers; no report when a bench cannot run (the error names cell, corner and bench), exit 1 on a FAIL -> `library/reports/circuit.md` |
| `make block [FLOP=..]` | the block `blocks/lfsr_crc` (66 scan flops of cell `FLOP`, chain stitched SO -> SI, and instances of every other registry cell: `tos_maj3_1`/`_2`, `tos_cel2i_1`/`_2`, two `tos_lat2p_1` clocked through each port) through ORFS sky130hd with our LEF, tt Liberty and GDS (built into `build/` at run time), at each CORE_UTILIZATION of the design's sweep (`BLOCK_JOBS` points at a time, `BLOCK_CORES` each). The final GDS gets metal drawn under each top-level pin (ORFS's GDS merge writes a DEF pin on the pin purpose only, e.g. met3.pin 70/16, and the mask and the kit's KLayout deck take metal from the drawing purpose: issue 48's m3.6 island). A point closes when detailed route has 0 violations, 0 `#stdCellPinNoAp` and no DRT-0073, Magic full DRC of the final GDS is clean, the kit's KLayout deck (FEOL, BEOL, OFFGRID) reports no violation on it, netgen LVS of its extraction matches the flow's powered netlist (kit SPICE, our CDL) and OpenSTA at tt and ss is clean. At the highest point that closes: planted DRC, LVS, timing and netlist faults caught, and two met3 squares a grid step under and over m3.6's area of which the KLayout deck must report exactly the first, Icarus gate-level run of the routed netlist with `tos.v` in the flop's modes against the RTL, area and flop share against the same design with `REF_FLOP` (sky130_fd_sc_hd__sdfxtp_1) -> `library/reports/block.md` (the sweep table and the highest closing utilisation). `FLOP` defaults to the stand-in `tos_sff_1` |
| `make block-check` | the block at the highest closing utilisation that `library/reports/block.md` reports, every check of `make block` there (what `tests/test_block.py` runs in `make test`) |
| `make unmet` | the unmet list: every row of `brief.yaml` the tree does not meet, one line each (what, why: the measured figure against its target or "not built", and the deciding check), then the count. Computed on every call from the registry, the shipped views, the tables of `library/reports/*.md` (never their prose) and the tests marked `@pytest.mark.brief(KEY)` (pytest's collection); `.ci/run` prints it after the tests on every run. An unmet row does not fail it (exit 2 only when the list cannot be computed) |
| `make release` | refused while `make unmet` lists a row; then `make test`, then `library/` packed reproducibly into `build/release/` |
| `make test` | pytest: the same checks per cell (one parametrised test per check), among them the kit's KLayout deck (`<kit>_mr.drc` with FEOL, BEOL and OFFGRID on; a section whose banner is missing from the log or one of whose rules, read from the deck, is missing from the report fails) on each cell between kit taps and on the abutment array (every cell beside every cell and its mirror, rows alternating R0 and MX), and an XOR of diff, poly and met1 against every kit cell of the same frame in R0, MX, MY and R180 (`tests/test_klayout.py`, with a rule just past its limit and at it, a section left off, a garbled GDS, a kit cell copied or mirrored under another name), planted-fault tests, bad-input tests, LVS alone against the damaged CDLs of `../shared/cases/c-lvs-damage/` (`tests/test_lvs_damage.py`: each patch applied to a copy of its CDL, the committed layout extracted, the verdict the cases' README gives: W and L just past netgen's 1 % fail, W just within passes, two ports exchanged on the `.subckt` line fail), views (reduced tables, OpenSTA, `tos_sff_1`'s shipped setup and hold (each data edge) at the tables' slowest clock and fastest data slew, tt and ss, against an own direct bench: the value moved by max(2 ps, 5 %) to the safe side must pass there and to the other side fail, the shipped `tos.v` in Icarus against the mode and function benches on the extracted R+C netlist at tt and ss, datasheet pages), the shipped views against their regeneration (`tests/test_regenerated.py`: each Liberty byte for byte what its committed records give, every record's key the one today's inputs give and its seal (a digest of its numbers the characterization writes with them) the one its content gives, two timing parts of every cell (every arc at one input slew, every load: the first slew at tt, the last at ss) and its leakage part at ss re-simulated, each equal to its record number for number, `tos.v`, the datasheets and `tos.lef` written anew equal to the shipped files; damaged copies fail), the damaged views of `../shared/cases/c-damaged-views/` (`tests/test_damaged_views.py`: each patch applied alone to a copy of the tree, whose tests marked `views` for the files it touches must fail, while an undamaged copy passes all of them; every section of a patch is applied (text, binary, deletions) and the copy must hold all of it; a section made against an older tree that no longer applies is re-based on its own base from history: a Liberty's or a record's numbers, found by their group or place in the file it was made from, changed by the same factor in today's file, a datasheet written by the project's writer from the copy's damaged Liberty; any other section that does not apply fails, naming it. A record and its Liberty changed alike fail the record's seal), and the shipped Liberty against the known answers of `../shared/cases/c-lib-constraints/cases.yaml` (`tests/test_lib_cases.py`: each entry against its bound, and the characterization's own bench run at the shipped value; the same bench must fail the optimistic values of `tests/cases/lib_optimistic.yaml`) |

## How a cell is made

1. `cells/<cell>/<cell>.cdl` is read (`gen/cdl.py`): only kit devices the library allows, widths
   on the 5 nm grid and above difftap.2 (nfets down to 0.36 um are `special_nfet_01v8`, which is
   what Magic extracts under `areaid.standardc`), bodies on VPB/VNB, pull-ups on `pfet_01v8_hvt`,
   `nfet_01v8_lvt`/`pfet_01v8_lvt` (L >= 0.35 um) only in the C-element stacks that the cell's
   `cell.yaml` names (a `celement` output's inputs, or a sequential cell's `internal: C` node and
   keeper node: the series networks from the node to a rail entered through an input's device;
   keepers and inverters are not stacks). Errors name file and line.
2. `placement.yaml` gives the left-to-right order of items in the nfet and pfet rows (devices,
   contacts, `~` shared diffusion, `|` break, `=` diffusion under the other row's gate); it is
   checked against the CDL. A column may hold an n and a p gate of different nets (a *split*
   column: two polys, the p gate contacted above the poly-contact row; a transmission gate's
   clock pair in one column; p width at most 0.465 um there). For long cells the designer writes
   `chains.yaml` (runs of columns between breaks) and `gen/order.py` searches their order and
   flips: a *wall* (a column whose n and p contacts are one net, joined in li1) can only be
   crossed on met1, so it keeps every wall's crossing count within the six met1 tracks (fewer at
   a pin), then the net span and the number of breaks small.
3. `gen/maze.py` routes on the column grid (six li1 levels, six met1 levels on the met1 tracks,
   mcons between) by negotiated congestion (PathFinder), li1 preferred, then rip-up and reroute;
   each pin reserves two on-track li1 levels and the met1 above them in one of its columns.
4. `gen/layout.py` packs the columns as tight as the rules allow (every width and length is a
   parameter), draws rails, wells, implants, npc, areaid.standardc, labels, and grows pins so each
   has at least two on-track access points. `gen/emit.py` writes the gdsfactory source.

## Status

| cell | layout | sign-off |
|---|---|---|
| tos_cel2i_1/_2, tos_maj3_1/_2, tos_lat2p_1 | generated, committed in `library/layout/` | all checks pass (`library/reports/signoff.md`) |
| tos_sff_1 | `cells/tos_sff_1/placement.yaml` (from `chains.yaml` by `make order CELL=tos_sff_1 SEED=32`), generated, committed in `library/layout/`: 59 sites, 27.14 x 2.72 = 73.82 um^2 (fits between ORFS taps; `sdfxtp_1`: 21 sites, 26.28 um^2) | all checks pass (`library/reports/signoff.md`), planted D/SI faults caught. Liberty measured at tt and ss on its extracted R+C netlist (`make libs JOBS=8` with no record kept, every cell: 224 parts, 44 min 4 s wall on 8 workers, 20,883 CPU-seconds of part time, after issue 47's ordered edges, model checks and held data cycle); at tt (0.01 ns slews, 0.5 fF): CLK to Q 0.152 ns rise / 0.234 ns fall, D setup 0.126 / 0.090 ns, D hold 0.011 / 0.012 ns (D rising / falling at the clock edge; at a 1.5 ns CLK slew: setup 0.477 / 0.016 ns, hold -0.252 / 0.027 ns), CLK high min pulse width 0.251 ns (writing a 0, the wider of the two), SI capacitance 7.3 fF (SCA = 1; 1.5 fF with SCA = 0); in `tos.v`, datasheet |
| tos_ecff_1/_2 | final netlist: 76 transistors, 99 / 117 drawn (a device wider than a row's finger in fingers NAME, NAME_2 ...); widths from a search on the CDL (D-to-Q on the sizer's bench at tt and ss, under the energy, economy-saving and C-element Qcrit targets), tos_ecff_2 = the C-element x2 and the path before it x1.3. `cells/<cell>/chains.yaml` composed from the CDL by `python -m tolerant_sizer.gen.ecff_chains CELL --out cells/CELL/chains.yaml` (fingers read from the CDL; 29 / 30 runs), ordered by `make order` (SEED=1 / 4, the lowest wall overflow of seeds 1-8: 10 / 7, span 895 / 1031, 20 / 20 breaks; the committed tos_sff_1 order: 0), checked and installed as `placement.draft.yaml` by `python -m tolerant_sizer.gen.draft CELL --install` | **the drafts do not route**: the generator's router does not converge (1052 s / 1185 s on the installed orders), so this netlist has no draft layout, site count or LVS yet; `make density` lists both under 'Did not build' and `make compare` cannot build tos_ecff_1 (comparison.md still holds the previous netlist's rows). Previous netlist (8b1a77e, 76 devices, no fingers): 85 / 85 sites, route, LVS match, OpenROAD pin access clean; a sky130hd row has 59 free sites between taps (`tapcell -distance 14`), so the EC flops were too wide already (issue 16). Circuit on the CDL (issue 15; `make circuit`, `library/reports/circuit.md`): D-to-Q 1.133 / 1.133 x tos_sff_1's at tt / ss (target 1.10: **not met**; the previous sizes 1.195 / 1.235, the old netlist 2.49 x at tt), tos_ecff_2 no slower than _1 (0.99 / 0.96 x), energy per cycle 2.34 / 2.38 x tos_sff_1's, hold time 0 ps (the old netlist's race: 70 / 120 ps), normal, test, 3-cell chain and economy benches pass, 76 transistors; `make harden` (`library/reports/hardening.md`): the C-element node (Q) Qcrit 5.2 x Q0 at tt and ss, Q held in every latch strike up to 20 x Q0, economy mode saves 50.2-51.0 % (sizer bench) and 50.3 % (activity bench) with 0 scan-net transitions |

A cell enters the registry (and so every check and `make` target) when `cells/<cell>/placement.yaml` exists.

The shipped views are what the sources give: `make` on a clean clone keeps every committed record
(their keys are the current inputs'), writes the Liberty, `tos.v`, the datasheets and `tos.lef`
anew, and leaves `library/` as committed; `tests/test_regenerated.py` fails on any difference. Magic
8.3's extraction is not reproducible as it comes: extract writes its coupling caps in hash order and
extresist sorts devices by pointer address (upstream Magic issues 538 and 551), so one tos_sff_1 R+C
netlist in three differed in the 6th digit of some capacitances, and so did every table measured on
it. `verify/magic.py` runs Magic with address randomization off, in a folder path of one length and
with an environment of its own, which gives the same bytes on every run on this machine
(`tests/test_verify_tools.py`). Another machine, kernel or Magic build may lay memory out otherwise
and extract other last digits: the records' keys then differ, and `make lib` re-measures (about
8,000 CPU-seconds).

The block of issue 8 (`make block`, `library/reports/block.md`) runs today with the reference scan flop
`tos_sff_1` as a stand-in for every flop: the error-correcting `tos_ecff_1`/`_2` do not fit a row yet, so
they are not library cells. The pipeline takes the flop as a parameter (`make block FLOP=tos_ecff_1` once it
is; its economy mode is then simulated too, from its cell.yaml). The block instantiates every registry cell
(66 `tos_sff_1`, 2 each of `tos_maj3_1`/`_2`, one each of `tos_cel2i_1`/`_2`, 2 `tos_lat2p_1` whose second
port's clock is tied low through a kit tie cell). Its utilisation sweep (50 to 90 % by 5, then by 1 % above the
highest that closed: 1159 s with 3 points at a time on 8 cores) closes at every point up to 87 %: detailed
route 0 violations and `#stdCellPinNoAp` 0, Magic full DRC of the final GDS 0, LVS match, OpenSTA tt and ss
clean (a latch borrowing time has setup slack 0), and at 87 % the gate-level run against the RTL and the
planted DRC, LVS, timing and netlist faults caught. At 88 % ORFS's detailed placement fails (DPL-0036), at
89 and 90 % its density check (FLW-0024: the lower bound with the flow's placement padding plus
`PLACE_DENSITY_LB_ADDON` 0.2 exceeds 1); the sweep holds that addon and the platform's padding fixed, so 87 %
is the highest with those. That sweep was measured before issue 48 added the kit's KLayout deck to the closing checks and before issue 47's Liberty; the block at 87 % with every current check (the KLayout deck clean after metal is drawn under the top-level pins, and its m3.6 control caught) passes in `make block-check` and in `make test`, but `make block` has not re-measured the other points since. The kit-flop build closes at 80 % and not at 85 or 87 % (FLW-0024), so the area
comparison is 87 % against 80 %. `make test` runs the block at the reported highest closing utilisation with
every one of these checks (`make block-check`; about 4 min with 3 ORFS threads); earlier Magic found 2
mcon.2 errors in the final GDS until `tos.lef` declared our cells' mcon cuts as obstructions.
