"""Proof of hardening and of the economy mode: `python -m tolerant_sizer.harden [-j N]`.

Runs (parallel over processes, one libngspice session per bench and process):
  1. Qcrit of tos_sff_1 at every storage net of every latch holding in a CLK phase (both phases,
     both polarities; sim.harden.StrikeBench.qcrit, bisection to 0.1 fC); Q0 per corner = the
     smallest. Qcrit of tos_ecff_1's C-element nets (cell.yaml internal 'C': the C-element's node,
     now the Q pin, then its keeper node). A net that is a pin of the cell is struck on the
     instance's port node (sim.harden.StrikeBench), an internal net on the instance's own node.
  2. Strikes of MULTIPLES x Q0 at every such net of both cells: tos_sff_1 must flip (the strike is
     real), tos_ecff_1 must hold Q (sim.harden.Strike.held). The Q0 net is measured again with a
     time step bound 5x smaller.
  3. Energy per cycle on the sizer's flop bench (sizer.bench.bench_flop: activity 0.25, FO4, kit
     inverter buffers) for tos_sff_1 and for tos_ecff_1 in normal and economy mode, and the same
     three on sim.harden.activity_bench, which also counts the scan nets' transitions.
  4. The issue's targets (issue 15; brief.yaml's `harden` section, load_targets), each with a
     verdict computed from the runs (verdicts()): the C-element node's smallest Qcrit >= C_TARGET x
     Q0; Q held at HELD_TARGET x Q0 on every latch storage net, both CLK phases, both polarities;
     economy mode saving >= ECONOMY_SAVING of normal mode's energy on both benches with no scan-net
     transition (and Q right every cycle).
Netlist: like with like (Q0 is the reference flop's, and the EC flop is judged against it): the
extracted R+C netlists when every cell has library/layout/<cell>.py (flow.write_gds, then
verify.magic.extract_rc under build/harden/<cell>/), else every cell's hand-written CDL; the report
says which. Report: library/reports/hardening.md (write_report only formats results).
"""
from __future__ import annotations

import argparse
import functools
import multiprocessing as mp
import os
import pickle
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import brief, flow, tech
from .atomic import write_text_atomic
from .errors import TosError
from .sim import harden as H

CELLS = ("tos_sff_1", "tos_ecff_1")
REF, EC = CELLS
CORNERS = ("tt", "ss")
MULTIPLES = (1, 2, 5, 10, 20)
REPORT = flow.LIBRARY / "reports" / "hardening.md"
WORK = flow.BUILD / "harden"
MODES = {REF: ("normal",), EC: ("normal", "economy")}
STEP_CHECK = 5     # the Q0 strike is measured again with TMAX / STEP_CHECK
SECTION = "harden"
TARGET_KEYS = ("celement_qcrit_min_q0", "held_min_q0", "economy_saving_min")


def load_targets(path: Path = brief.BRIEF) -> tuple[float, int, float]:
    """The issue's targets (issue 15) from brief.yaml's `harden` section, checked (every key, nothing
    else, positive numbers; the held multiple one of MULTIPLES, the saving below 1): figures a run
    is judged against, never results. Returns (C_TARGET, HELD_TARGET, ECONOMY_SAVING)."""
    where = f"{path}:{SECTION}"
    d = brief.section(path, SECTION, TARGET_KEYS, "make harden")
    c, held, saving = (brief.positive(where, k, d[k]) for k in TARGET_KEYS)
    if held not in MULTIPLES:
        raise TosError(where, f"held_min_q0: {d['held_min_q0']!r} is not a multiple the strikes run ({MULTIPLES})")
    if not saving < 1:
        raise TosError(where, f"economy_saving_min: {d['economy_saving_min']!r} is not a fraction below 1")
    return c, int(held), saving


targets = functools.cache(load_targets)   # read once, when a verdict or report first needs them


# ---------------------------------------------------------------- netlists
def netlists(cells=None, workdir: Path = WORK, prefer_extracted: bool = True) -> dict[str, tuple[Path, str]]:
    """{cell: (netlist, description)}, like with like: extracted R+C for every cell when every cell
    has a layout source, else every cell's CDL (a cell with a layout then says why)."""
    cells = list(cells or CELLS)
    missing = [c for c in cells if not (flow.LAYOUT_DIR / f"{c}.py").is_file()]
    extracted = prefer_extracted and not missing
    why = f"like with like: {', '.join(missing)} has no layout source yet" if prefer_extracted and missing else ""
    return {c: netlist_for(c, workdir, extracted, why) for c in cells}


def netlist_for(cell: str, workdir: Path = WORK, prefer_extracted: bool = True, why: str = "") -> tuple[Path, str]:
    """(netlist, description): extracted R+C if the cell has a layout source, else its CDL."""
    src = flow.LAYOUT_DIR / f"{cell}.py"
    if prefer_extracted and src.is_file():
        from .verify import magic
        gds = flow.write_gds(cell, out=workdir / cell / f"{cell}.gds")
        rc = magic.extract_rc(gds, cell, workdir / cell / "rc")
        return rc, f"extracted R+C netlist ({src.relative_to(flow.ROOT)} -> Magic extract_rc)"
    reason = why if src.is_file() else "no layout source yet"
    if not reason:
        reason = "the CDL asked for"
    return flow.cdl_path(cell), f"hand-written CDL ({flow.cdl_path(cell).relative_to(flow.ROOT)}; {reason})"


def strike_plan(cell: str) -> list[tuple[str, str, str]]:
    """(net, latch, phase) of every holding storage net of `cell` (sim.harden.HOLDING)."""
    sd = H.load_seq_def(cell)
    hold = H.HOLDING[sd.kind]
    out = []
    for latch, nets in (sd.spec.get("internal") or {}).items():
        if latch not in hold:
            raise TosError(f"{cell}/harden", f"latch {latch} of cell.yaml has no holding phases in sim.harden.HOLDING")
        out += [(n, latch, ph) for n in nets for ph in hold[latch]]
    return out


# ---------------------------------------------------------------- tasks (one process each)
def _qcrit_task(cell, corner, netlist, net, phases):
    out = []
    with H.StrikeBench(cell, netlist, corner, nets=[net]) as b:
        for ph in phases:
            for v in (0, 1):
                hi, lo, runs = b.qcrit(net, ph, v)
                at_hi = next((s for s in reversed(runs) if s.q == hi), None)
                out.append((net, ph, v, runs[0].level, hi, lo, len(runs), at_hi))
    return "qcrit", cell, corner, out


def _multiples_task(cell, corner, netlist, net, phases, q0, multiples, tmax=H.TMAX):
    out = []
    with H.StrikeBench(cell, netlist, corner, nets=[net], tmax=tmax) as b:
        for ph in phases:
            for v in (0, 1):
                for m in multiples:
                    out.append((m, b.strike(net, ph, v, m * q0)))
    return "strikes", cell, corner, out


def _step_task(cell, corner, netlist, net, phase, v):
    with H.StrikeBench(cell, netlist, corner, nets=[net], tmax=H.TMAX / STEP_CHECK) as b:
        hi, lo, runs = b.qcrit(net, phase, v)
    return "step", cell, corner, (net, phase, v, hi, lo)


def _energy_task(cell, corner, netlist, mode):
    from .sizer import bench as SB
    sd = H.load_seq_def(cell)
    normal = sd.mode("normal")
    ties = {"SI": 0, **{k: v for k, v in sd.mode(mode).items() if normal.get(k) != v}}
    try:            # a failure of the sizer's bench is reported (the activity bench still measures)
        fb = SB.bench_flop(cell, netlist, corner, ties=ties)
    except TosError as e:
        fb = str(e)
    act = H.activity_bench(cell, netlist, corner, mode)
    return "energy", cell, corner, (mode, fb, act)


def _run(tasks, jobs):
    # libngspice is built with OpenMP: one thread per process, or N processes x N threads contend
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    if jobs <= 1:
        return [f(*a) for f, a in tasks]
    t0 = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs, mp_context=mp.get_context("spawn")) as ex:
        futs = {ex.submit(f, *a): (f.__name__, a[:2], a[3] if len(a) > 3 else "") for f, a in tasks}
        for k, fu in enumerate(as_completed(futs), 1):
            fu.result()
            name, (cell, corner), what = futs[fu]
            print(f"harden: {k}/{len(futs)} {name[1:-5]} {cell} {corner} {what} "
                  f"({time.monotonic() - t0:.0f} s)", file=sys.stderr, flush=True)
        return [f.result() for f in futs]


# ---------------------------------------------------------------- orchestration
@dataclass
class Results:
    corners: tuple
    netlists: dict                      # cell -> (path, description)
    qcrit: dict = field(default_factory=dict)      # (cell, corner) -> [(net, phase, v, level, hi, lo, runs, Strike)]
    strikes: dict = field(default_factory=dict)    # (cell, corner) -> [(multiple, Strike)]
    q0: dict = field(default_factory=dict)         # corner -> (fC, net, phase, level)
    step: dict = field(default_factory=dict)       # corner -> (net, phase, v, hi, lo)
    energy: dict = field(default_factory=dict)     # (cell, corner, mode) -> (BenchResult, Activity)
    wall: float = 0.0


def run_all(corners=CORNERS, jobs: int = os.cpu_count() or 1, prefer_extracted: bool = True,
            multiples=MULTIPLES) -> Results:
    t0 = time.monotonic()
    nets = netlists(CELLS, prefer_extracted=prefer_extracted)
    r = Results(tuple(corners), nets)
    plans = {c: strike_plan(c) for c in CELLS}

    def by_net(cell, latches=None):
        d = {}
        for n, lt, ph in plans[cell]:
            if latches is None or lt in latches:
                d.setdefault(n, []).append(ph)
        return d
    tasks = []   # the long energy benches first
    for corner in corners:
        for cell in CELLS:
            for mode in MODES[cell]:
                tasks.append((_energy_task, (cell, corner, nets[cell][0], mode)))
    for corner in corners:
        for n, phs in by_net(REF).items():
            tasks.append((_qcrit_task, (REF, corner, nets[REF][0], n, phs)))
        for n, phs in by_net(EC, {"C"}).items():
            tasks.append((_qcrit_task, (EC, corner, nets[EC][0], n, phs)))
    _collect(r, _run(tasks, jobs))
    for corner in corners:
        found = [(hi, n, ph, lvl) for n, ph, v, lvl, hi, lo, k, s in r.qcrit[(REF, corner)] if hi is not None]
        if not found:
            raise TosError(f"{REF}/harden/{corner}", f"no strike up to {H.Q_MAX} fC flips the reference flop")
        r.q0[corner] = min(found)
    tasks = []
    for corner in corners:
        q0 = r.q0[corner][0]
        for cell in CELLS:
            for n, phs in by_net(cell).items():
                tasks.append((_multiples_task, (cell, corner, nets[cell][0], n, phs, q0, tuple(multiples))))
        _, n, ph, lvl = r.q0[corner]
        v = next(v for n2, ph2, v, l2, *_ in r.qcrit[(REF, corner)] if (n2, ph2, l2) == (n, ph, lvl))
        tasks.append((_step_task, (REF, corner, nets[REF][0], n, ph, v)))
    _collect(r, _run(tasks, jobs))
    r.wall = time.monotonic() - t0
    return r


def _collect(r: Results, outs) -> None:
    for kind, cell, corner, data in outs:
        if kind == "qcrit":
            r.qcrit.setdefault((cell, corner), []).extend(data)
        elif kind == "strikes":
            r.strikes.setdefault((cell, corner), []).extend(data)
        elif kind == "step":
            r.step[corner] = data
        elif kind == "energy":
            mode, fb, act = data
            r.energy[(cell, corner, mode)] = (fb, act)


# ---------------------------------------------------------------- the targets
@dataclass
class Verdict:
    corner: str
    claim: str                # what is claimed (with its target figure)
    ok: bool
    measured: str             # the measured figure, in words
    why: list[str] = field(default_factory=list)   # what failed (empty when ok)
    figures: dict = field(default_factory=dict)    # the numbers of the table row

    @property
    def verdict(self) -> str:
        return "PASS" if self.ok else "FAIL"


def c_nets(cell: str = EC) -> tuple[str, list[str]]:
    """(the C-element's node, its keeper nodes) from cell.yaml internal 'C' (node first)."""
    nets = list(H.load_seq_def(cell).spec.get("internal", {}).get("C") or [])
    if not nets:
        raise TosError(f"{cell}/harden", "cell.yaml internal has no 'C' (C-element node, keeper node)")
    return nets[0], nets[1:]


def qcrit_verdict(r: Results, corner: str, net: str, cell: str = EC, what: str = "C-element node") -> Verdict:
    """The smallest Qcrit of `net` (both CLK phases, both polarities) against C_TARGET x Q0."""
    C_TARGET = targets()[0]
    claim = f"{what} Qcrit >= {C_TARGET:g} x Q0"
    runs = [x for x in r.qcrit.get((cell, corner), []) if x[0] == net]
    q0 = r.q0.get(corner, (None,))[0]
    v = Verdict(corner, claim, False, "not measured", figures={"net": net, "q0": q0})
    if not runs or q0 is None:
        v.why.append(f"no Qcrit of {net} at {corner}" if runs == [] else f"no Q0 at {corner}")
        return v
    found = [(hi, ph, lvl) for n, ph, vv, lvl, hi, lo, k, s in runs if hi is not None]
    cases = {(ph, lvl) for n, ph, vv, lvl, hi, lo, k, s in runs}
    if not found:         # no charge up to Q_MAX flipped it in any case
        v.ok = True
        v.measured = f"> {H.Q_MAX:g} fC in all {len(cases)} cases (> {H.Q_MAX / q0:.1f} x Q0)"
        v.figures.update(qcrit=None, multiple=None, at="-")
        return v
    hi, ph, lvl = min(found)
    mult = hi / q0
    v.ok = mult >= C_TARGET
    v.measured = f"{hi:.1f} fC = {mult:.1f} x Q0 ({net}, CLK {ph}, {_pol(lvl)})"
    v.figures.update(qcrit=hi, multiple=mult, at=f"CLK {ph}, {_pol(lvl)}")
    if not v.ok:
        v.why.append(f"{net} flips at {hi:.1f} fC = {mult:.1f} x Q0 (CLK {ph}, {_pol(lvl)}), below {C_TARGET:g} x Q0")
    return v


def latch_verdict(r: Results, corner: str, cell: str = EC) -> Verdict:
    """Q held at HELD_TARGET x Q0 (and at every multiple run below it) on every latch storage net
    of cell.yaml (internal, all but 'C'), both CLK phases, both polarities."""
    HELD_TARGET = targets()[1]
    claim = f"Q held at {HELD_TARGET} x Q0 on every latch storage net, both phases, both polarities"
    internal = H.load_seq_def(cell).spec.get("internal") or {}
    storage = [n for lt, ns in internal.items() if lt != "C" for n in ns]
    ss = [(m, s) for m, s in r.strikes.get((cell, corner), []) if s.latch != "C"]
    at = [s for m, s in ss if m == HELD_TARGET]
    upto = [(m, s) for m, s in ss if m <= HELD_TARGET]
    missing = [f"{n} {'+' if lvl == 0 else '-'}" for n in storage for lvl in (0, 1)
               if not any(s.net == n and s.level == lvl for s in at)]
    phases = sorted({s.phase for s in at})
    bad = [(m, s) for m, s in upto if not s.held]
    v = Verdict(corner, claim, False, "", figures={
        "strikes": len(at), "held": sum(s.held for s in at),
        "upto": len(upto), "held_upto": len(upto) - len(bad),
        "nets": len(storage), "nets_struck": len({s.net for s in at} & set(storage)),
        "pairs": 2 * len(storage), "pairs_struck": 2 * len(storage) - len(missing), "phases": phases})
    if not at:
        v.why.append(f"no strike at {HELD_TARGET} x Q0 at {corner}")
    if missing:
        v.why.append(f"not struck at {HELD_TARGET} x Q0: {', '.join(missing)}")
    if not {"low", "high"} <= set(phases):
        v.why.append(f"struck only with CLK {', '.join(phases) or 'none'}")
    for m, s in sorted(bad, key=lambda x: x[0])[:3]:
        v.why.append(f"{s.net} CLK {s.phase} {s.polarity} at {m} x Q0: {', '.join(s.failures())}")
    if len(bad) > 3:
        v.why.append(f"and {len(bad) - 3} more strikes not held")
    v.ok = not v.why
    v.measured = (f"Q held in {v.figures['held']} of {len(at)} strikes at {HELD_TARGET} x Q0, "
                  f"{v.figures['held_upto']} of {len(upto)} at every multiple up to it")
    return v


def economy_verdict(r: Results, corner: str, cell: str = EC) -> Verdict:
    """1 - economy / normal energy per cycle >= ECONOMY_SAVING on the sizer and the activity bench,
    no transition of a scan net and no Q error in economy mode."""
    ECONOMY_SAVING = targets()[2]
    claim = f"economy mode saves >= {100 * ECONOMY_SAVING:.0f} % (both benches), 0 scan-net transitions"
    v = Verdict(corner, claim, False, "not measured")
    try:
        (fn, an), (fe, ae) = r.energy[(cell, corner, "normal")], r.energy[(cell, corner, "economy")]
    except KeyError:
        v.why.append(f"no normal and economy runs of {cell} at {corner}")
        return v
    sizer = None if isinstance(fn, str) or isinstance(fe, str) or fn.energy <= 0 else 1 - fe.energy / fn.energy
    act = None if an.energy <= 0 else 1 - ae.energy / an.energy
    tr = sum(ae.transitions.values())
    qe = len(ae.q_errors)
    v.figures = {"sizer": sizer, "activity": act, "transitions": tr, "nets": len(ae.transitions), "q_errors": qe}
    for name, x in (("sizer", sizer), ("activity", act)):
        if x is None:
            v.why.append(f"the {name} bench failed")
        elif x < ECONOMY_SAVING:
            v.why.append(f"{name} bench saves {100 * x:.1f} %, below {100 * ECONOMY_SAVING:.0f} %")
    if tr:
        v.why.append(f"{tr} scan-net transitions in economy mode")
    if qe:
        v.why.append(f"Q wrong in {qe} cycles in economy mode")
    v.ok = not v.why
    pc = lambda x: "failed" if x is None else f"{100 * x:.1f} %"    # noqa: E731
    v.measured = f"saves {pc(sizer)} (sizer bench), {pc(act)} (activity bench); {tr} scan-net transitions"
    return v


def verdicts(r: Results) -> dict[str, list[Verdict]]:
    """The issue's targets per corner: 'celement' (the C-element node), 'keeper' (the keeper
    nodes: the same figure, reported, not the issue's claim), 'latches', 'economy'."""
    node, keepers = c_nets()
    return {"celement": [qcrit_verdict(r, c, node) for c in r.corners],
            "keeper": [qcrit_verdict(r, c, k, what="keeper node") for c in r.corners for k in keepers],
            "latches": [latch_verdict(r, c) for c in r.corners],
            "economy": [economy_verdict(r, c) for c in r.corners]}


# ---------------------------------------------------------------- report (formatting only)
def _fc(x) -> str:
    return "n/a" if x is None else f"{x:.1f}"


def _pol(level: int) -> str:
    return "+ (node at 0)" if level == 0 else "- (node at 1)"


def _outcome(cell: str, s: H.Strike) -> str:
    if cell == REF:
        return "flipped" if s.flipped else "held"
    if s.held:
        return "held, latch upset" if s.state_flipped else "held"
    return "FAIL: " + "; ".join(s.failures())


def _pct(x) -> str:
    return "failed" if x is None else f"{100 * x:.1f}"


def report_text(r: Results) -> str:
    C_TARGET, HELD_TARGET, ECONOMY_SAVING = targets()
    C = r.corners
    V = verdicts(r)
    node, keepers = c_nets()
    sd_ec = H.load_seq_def(EC)
    pins = [n for lt, ns in sd_ec.spec["internal"].items() for n in ns if n.upper() in {p.upper() for p in sd_ec.ports}]
    L = ["# Hardening: charge injection and economy mode", "",
         "Written by `make harden` (`python -m tolerant_sizer.harden`); every figure below is measured by that run "
         f"(wall time {r.wall:.0f} s).", "",
         "## Set-up", ""]
    for cell, (path, desc) in r.netlists.items():
        L.append(f"- {cell}: {desc}.")
    L += [f"- Strike: a current source on the struck net, driven by a dense piecewise-linear double-exponential "
          f"pulse ({H.PULSE_POINTS} corners, tau rise {H.TAU_RISE * 1e12:g} ps, tau fall {H.TAU_FALL * 1e12:g} ps, "
          f"last corner {H.PULSE_LEN * 1e12:g} ps); its charge is the pulse's exact integral. The sign pulls the net "
          "toward the opposite of its stored value (measured in a zero-charge run): + injects into a net at 0, "
          "- draws from a net at 1.",
          f"- Bench: normal mode (cell.yaml), Q and SO each loaded by {H.LOAD_FANOUT} kit inv_1; D = v captured at "
          f"{H.T_EDGE1 * 1e9:g} ns; strike at {H.TS['high'] * 1e9:g} ns (CLK high) or {H.TS['low'] * 1e9:g} ns "
          f"(CLK low); next capture (D still v) at {H.T_EDGE2 * 1e9:g} ns; end {H.STOP * 1e9:g} ns; time step "
          f"<= {H.TMAX * 1e12:g} ps. tos_sff_1's scan latches are loaded with v by an SCA, SCB pulse first "
          "(they hold in normal mode).",
          "- Struck nets: both storage nets of every latch while it holds (a transparent latch is overwritten by "
          "its driver): tos_sff_1 PH2 with CLK high, PH1 with CLK low, LA/LB (scan clocks off) in both phases; "
          "tos_ecff_1 PH2 and LA with CLK high, PH1 and LB with CLK low (LA/LB as the redundant flop), "
          f"the C-element's node {node} and keeper node{'s' if len(keepers) != 1 else ''} {', '.join(keepers)} "
          "(cell.yaml internal 'C') in both phases.",
          "- Where the struck net is a pin of the cell (tos_ecff_1: " + (", ".join(pins) or "none") + "), the strike "
          "and the probe are on the instance's port node, the top-level net the bench wires to that pin (with its "
          f"{H.LOAD_FANOUT} inv_1 loads); an internal net is made a port of a copy of the subckt and struck on "
          "its own node.",
          "- One strike on one net per run (the paper's single-event-upset assumption). The paper's key case is "
          "PH1 or LB struck while CLK is low: the C-element holds Q while O1 and O2 disagree, the next capture "
          "repairs the struck latch.",
          "- Flipped (Qcrit criterion): Q crosses VDD/2 after the strike, or Q is wrong 1 ns after it or after the "
          "next capture, or the struck latch's net is on the wrong side of VDD/2 1 ns after it. "
          "Held (tos_ecff_1): Q never crosses VDD/2, is right 1 ns after the strike and after the next capture, "
          "and every latch is back to its reference value at the end. 'held, latch upset': the struck latch did "
          "flip and Q still held.",
          "- Qcrit: doubling from 2 fC, then bisection to 0.1 fC (the figure is the smallest charge seen to flip).", ""]
    # Qcrit of the reference
    L += ["## Qcrit of tos_sff_1", "", "| net | latch | CLK | polarity | " + " | ".join(f"Qcrit {c} (fC)" for c in C) + " |",
          "|---|---|---|---|" + "---|" * len(C)]
    rows = {}
    for c in C:
        for n, ph, v, lvl, hi, lo, k, s in r.qcrit.get((REF, c), []):
            rows.setdefault((n, ph, lvl), {})[c] = hi
    latch_of = H.load_seq_def(REF).spec["internal"]
    lt = {n: l for l, ns in latch_of.items() for n in ns}
    for (n, ph, lvl), d in sorted(rows.items(), key=lambda x: (list(lt).index(x[0][0]), x[0][1], x[0][2])):
        L.append(f"| {n} | {lt[n]} | {ph} | {_pol(lvl)} | " + " | ".join(_fc(d.get(c)) for c in C) + " |")
    L.append("")
    for c in C:
        q, n, ph, lvl = r.q0[c]
        sysq = min((hi for n2, ph2, v, l2, hi, lo, k, s in r.qcrit[(REF, c)] if hi is not None and lt[n2] in ("PH2", "PH1")),
                   default=None)
        L.append(f"- **Q0 {c} = {q:.1f} fC** (smallest over every storage latch: {n}, CLK {ph}, {_pol(lvl)}); "
                 f"smallest over the system latches PH2/PH1 alone: {_fc(sysq)} fC.")
        if c in r.step:
            n2, ph2, v2, hi2, lo2 = r.step[c]
            L.append(f"  Time-step check: the same strike with time step <= {H.TMAX / STEP_CHECK * 1e12:g} ps gives "
                     f"Qcrit {_fc(hi2)} fC (vs {q:.1f} fC).")
    L.append("")
    # C-element
    L += ["## tos_ecff_1: the C-element node (a known single point)", "",
          f"Qcrit per struck net ({node}: the C-element's node, the Q pin; "
          f"{', '.join(keepers)}: the keeper node).", "",
          "| net | CLK | polarity | " + " | ".join(f"Qcrit {c} (fC) | x Q0 {c}" for c in C) + " |",
          "|---|---|---|" + "---|---|" * len(C)]
    rows = {}
    for c in C:
        for n, ph, v, lvl, hi, lo, k, s in r.qcrit.get((EC, c), []):
            rows.setdefault((n, ph, lvl), {})[c] = hi
    for (n, ph, lvl), d in sorted(rows.items()):
        cells = []
        for c in C:
            hi = d.get(c)
            cells += [f"> {H.Q_MAX:g}" if hi is None else f"{hi:.1f}",
                      "-" if hi is None else f"{hi / r.q0[c][0]:.1f}"]
        L.append(f"| {n} | {ph} | {_pol(lvl)} | " + " | ".join(cells) + " |")
    L.append("")
    for c in C:
        his = [hi for n, ph, v, lvl, hi, lo, k, s in r.qcrit.get((EC, c), []) if hi is not None]
        if his:
            L.append(f"- {c}: the C-element/keeper's smallest Qcrit is {min(his):.1f} fC = "
                     f"{min(his) / r.q0[c][0]:.1f} x Q0 ({r.q0[c][0]:.1f} fC).")
    L += ["", f"The C-element node against the issue's figure (C-element node Qcrit >= {C_TARGET:g} x Q0; "
          "smallest over both CLK phases and both polarities); the keeper node with the same figure, reported "
          "beside it (not the issue's claim):", "",
          "| corner | net | node | smallest Qcrit (fC) | at | Q0 (fC) | x Q0 | target (x Q0) | verdict |",
          "|---|---|---|---|---|---|---|---|---|"]
    for role, vs in (("C-element node", V["celement"]), ("keeper node", V["keeper"])):
        for v in vs:
            f = v.figures
            qc = f"> {H.Q_MAX:g}" if f.get("qcrit") is None and v.ok else _fc(f.get("qcrit"))
            mu = f"> {H.Q_MAX / f['q0']:.1f}" if f.get("qcrit") is None and v.ok else \
                ("n/a" if f.get("multiple") is None else f"{f['multiple']:.1f}")
            L.append(f"| {v.corner} | {f['net']} | {role} | {qc} | {f.get('at', '-')} | {_fc(f.get('q0'))} | {mu} | "
                     f"{C_TARGET:g} | {v.verdict} |")
    L.append("")
    # the big table
    mults = sorted({m for v in r.strikes.values() for m, _ in v})
    L += ["## Strikes at multiples of Q0", "",
          "Outcome per net, CLK phase, polarity and multiple of the corner's Q0 (tos_sff_1: flipped / held; "
          "tos_ecff_1: held, or FAIL with what failed).", ""]
    for c in C:
        L += [f"### {c} (Q0 = {r.q0[c][0]:.1f} fC)", "",
              "| cell | net | latch | CLK | polarity | " + " | ".join(f"{m} x Q0" for m in mults) + " |",
              "|---|---|---|---|---|" + "---|" * len(mults)]
        for cell in CELLS:
            tab = {}
            for m, s in r.strikes.get((cell, c), []):
                tab.setdefault((s.net, s.latch, s.phase, s.level), {})[m] = s
            order = list(H.load_seq_def(cell).spec["internal"])
            for (n, latch, ph, lvl), d in sorted(tab.items(), key=lambda x: (order.index(x[0][1]), x[0][0], x[0][2], x[0][3])):
                L.append(f"| {cell} | {n} | {latch} | {ph} | {_pol(lvl)} | "
                         + " | ".join(_outcome(cell, d[m]) if m in d else "-" for m in mults) + " |")
        L.append("")
    L += ["### Summary", ""]
    for c in C:
        q0 = r.q0[c][0]
        for cell in CELLS:
            ss = r.strikes.get((cell, c), [])
            latch = [(m, s) for m, s in ss if s.latch != "C"]
            if cell == REF:
                per = {m: sum(s.flipped for mm, s in latch if mm == m) for m in mults}
                tot = {m: sum(1 for mm, s in latch if mm == m) for m in mults}
                L.append(f"- **{cell} {c}**: flipped in " + ", ".join(f"{per[m]}/{tot[m]} at {m} x Q0" for m in mults)
                         + f" (Q0 = {q0:.1f} fC).")
            else:
                bad = sorted(((m, s) for m, s in latch if not s.held), key=lambda x: x[0])
                upset = sum(s.state_flipped for m, s in latch)
                n = len(latch)
                if not bad:
                    L.append(f"- **{cell} {c}**: Q held in all {n} latch strikes up to {max(mults)} x Q0 "
                             f"({max(mults) * q0:.1f} fC), every net, both phases, both polarities; the struck "
                             f"latch itself flipped in {upset} of them.")
                else:
                    m0 = bad[0][0]
                    what = "; ".join(f"{s.net} CLK {s.phase} {s.polarity}: {', '.join(s.failures())}"
                                     for m, s in bad if m == m0)
                    L.append(f"- **{cell} {c}**: first failure at {m0} x Q0 ({m0 * q0:.1f} fC): {what} "
                             f"({len(bad)} of {n} latch strikes fail in all).")
                cbad = sorted(((m, s) for m, s in ss if s.latch == "C" and not s.held), key=lambda x: x[0])
                cfirst = f"first fails at {cbad[0][0]} x Q0" if cbad else f"held up to {max(mults)} x Q0"
                L.append(f"  C-element/keeper nets (the single point, not part of the SEU latch claim): {cfirst}.")
    L += ["", f"The latch claim: Q held at {HELD_TARGET} x Q0 (and at every multiple run below it) on every latch "
          "storage net of cell.yaml (internal, all but C), both CLK phases, both polarities:", "",
          f"| corner | Q0 (fC) | strikes at {HELD_TARGET} x Q0 | Q held at {HELD_TARGET} x Q0 | "
          f"Q held, every multiple up to {HELD_TARGET} x Q0 | storage nets x polarities struck | CLK phases | "
          "target | verdict | failed |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for v in V["latches"]:
        f = v.figures
        L.append(f"| {v.corner} | {_fc(r.q0.get(v.corner, (None,))[0])} | {f['strikes']} | {f['held']} | "
                 f"{f['held_upto']} of {f['upto']} | {f['pairs_struck']} of {f['pairs']} | "
                 f"{', '.join(f['phases']) or '-'} | {HELD_TARGET} x Q0 held | {v.verdict} | "
                 f"{'; '.join(v.why) or '-'} |")
    L.append("")
    # economy
    L += ["## Economy mode", "",
          "Energy per clock cycle drawn by the cell's own supply (the inverters driving its inputs apart). "
          "Sizer bench = `sizer.bench.bench_flop` (the paper's Fig. 7 bench: activity 0.25 with rises and falls "
          "equally likely, FO4 kit inv_1 on Q and SO, CLK and D through kit inv_1 + inv_2). Activity bench = "
          f"`sim.harden.activity_bench`: {H.N_CYCLES} cycles of {H.CLK_P * 1e9:g} ns, D toggling in "
          f"{round(H.ALPHA * H.N_CYCLES)} of them, same drivers and loads; it also counts VDD/2 crossings of the "
          "scan half's nets (cell.yaml scan_nets) and checks Q after every capture. Modes: normal, and economy "
          "= CAPTURE 0, SCB 1, TEST 1 (cell.yaml).", "",
          "| corner | cell | mode | energy, sizer bench (fJ) | energy, activity bench (fJ) | input drive, sizer / activity (fJ) | "
          "D-to-Q rise / fall, sizer bench (ps) | scan-net transitions | max scan-net excursion (V) | Q errors |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    errs = []
    for c in C:
        for cell in CELLS:
            for mode in MODES[cell]:
                if (cell, c, mode) not in r.energy:
                    continue
                fb, a = r.energy[(cell, c, mode)]
                tr = sum(a.transitions.values())
                if isinstance(fb, str):
                    sizer = ["failed (below)", "-", "-"]
                    errs.append(f"- sizer bench, {cell} {mode} {c}: {fb}")
                else:
                    sizer = [f"{fb.energy * 1e15:.2f}", f"{fb.energy_in * 1e15:.2f}",
                             f"{fb.delay_rise * 1e12:.0f} / {fb.delay_fall * 1e12:.0f}"]
                L.append(f"| {c} | {cell} | {mode} | {sizer[0]} | {a.energy * 1e15:.2f} | "
                         f"{sizer[1]} / {a.energy_in * 1e15:.2f} | {sizer[2]} | "
                         f"{tr} ({len(a.transitions)} nets) | {max(a.excursion.values()):.3f} | {len(a.q_errors)} |")
    L.append("")
    for c in C:
        try:
            (fn, an), (fe, ae), (fr, ar) = (r.energy[(EC, c, "normal")], r.energy[(EC, c, "economy")],
                                            r.energy[(REF, c, "normal")])
        except KeyError:
            continue
        sva = 100 * (an.energy - ae.energy) / an.energy
        if any(isinstance(x, str) for x in (fn, fe, fr)):
            sizer = "the sizer bench failed (below)"
        else:
            sizer = (f"{100 * (fn.energy - fe.energy) / fn.energy:.1f} % on the sizer bench, where tos_ecff_1 / "
                     f"tos_sff_1 = {fn.energy / fr.energy:.2f} in normal mode and {fe.energy / fr.energy:.2f} "
                     "in economy mode")
        L.append(f"- **{c}**: economy mode saves {sva:.1f} % of tos_ecff_1's energy per cycle on the activity "
                 f"bench (tos_ecff_1 / tos_sff_1 = {an.energy / ar.energy:.2f} in normal mode, "
                 f"{ae.energy / ar.energy:.2f} in economy mode); {sizer}. Scan-net transitions in economy mode: "
                 f"{sum(ae.transitions.values())} (normal mode: {sum(an.transitions.values())}).")
    L += ["", f"The economy-mode claim: saving = 1 - economy / normal energy per cycle of {EC}, at least "
          f"{100 * ECONOMY_SAVING:.0f} % on the sizer bench and on the activity bench, no scan-net transition in "
          "economy mode (and Q right after every capture):", "",
          "| corner | saving, sizer bench (%) | saving, activity bench (%) | economy: scan-net transitions | "
          "economy: Q errors | target | verdict | failed |",
          "|---|---|---|---|---|---|---|---|"]
    for v in V["economy"]:
        f = v.figures
        if not f:
            L.append(f"| {v.corner} | - | - | - | - | >= {100 * ECONOMY_SAVING:.0f} %, 0 transitions | "
                     f"{v.verdict} | {'; '.join(v.why)} |")
            continue
        L.append(f"| {v.corner} | {_pct(f['sizer'])} | {_pct(f['activity'])} | {f['transitions']} ({f['nets']} nets) | "
                 f"{f['q_errors']} | >= {100 * ECONOMY_SAVING:.0f} %, 0 transitions | {v.verdict} | "
                 f"{'; '.join(v.why) or '-'} |")
    L += [""] + errs + ([""] if errs else [])
    # every target in one table
    L += ["## Targets (issue 15)", "",
          "Each verdict is computed from the runs above (PASS only when every part of the target is met).", "",
          "| corner | target | measured | verdict |", "|---|---|---|---|"]
    for key in ("celement", "latches", "economy"):
        for v in V[key]:
            L.append(f"| {v.corner} | {v.claim} | {v.measured} | {v.verdict} |")
    L.append("")
    return "\n".join(L)


def write_report(r: Results, path: Path = REPORT) -> Path:
    return write_text_atomic(path, report_text(r))


def failures(r: Results) -> list[str]:
    """What the run shows wrong: the EC flop losing Q in a latch strike, Q errors / scan-net
    transitions in economy mode, and every target of the issue (verdicts()) not met."""
    out = []
    for (cell, c), ss in r.strikes.items():
        if cell == EC:
            out += [f"{c} {s.net} CLK {s.phase} {s.polarity} {m} x Q0: {', '.join(s.failures())}"
                    for m, s in ss if s.latch != "C" and not s.held]
    for (cell, c, mode), (fb, a) in r.energy.items():
        out += [f"{cell} {c} {mode}: {e}" for e in a.q_errors]
        if cell == EC and mode == "economy" and sum(a.transitions.values()):
            out.append(f"{cell} {c} economy: scan nets switch {a.transitions}")
    V = verdicts(r)
    out += [f"{v.corner} target '{v.claim}': {'; '.join(v.why)}"
            for key in ("celement", "latches", "economy") for v in V[key] if not v.ok]
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tolerant_sizer.harden", description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(tech.CORNERS))
    ap.add_argument("--cdl", action="store_true", help="use the CDL netlists even where a layout exists")
    ap.add_argument("--out", type=Path, default=REPORT)
    ap.add_argument("--results", type=Path, default=WORK / "results.pickle",
                    help="where the run's results are kept (pickle)")
    ap.add_argument("--report-only", action="store_true", help="re-write the report from --results")
    a = ap.parse_args(argv)
    try:
        targets()                         # a bad brief stops the run before it starts
    except TosError as e:
        print(f"harden: {e}", file=sys.stderr)
        return 2
    if a.report_only:
        r = pickle.loads(a.results.read_bytes())
    else:
        try:
            r = run_all(tuple(a.corners), a.jobs, prefer_extracted=not a.cdl)
        except TosError as e:
            print(f"harden: {e}", file=sys.stderr)
            return 2
        a.results.parent.mkdir(parents=True, exist_ok=True)
        part = a.results.with_name(a.results.name + ".part")
        part.write_bytes(pickle.dumps(r))
        os.replace(part, a.results)       # atomic, as write_text_atomic (binary)
    print(f"wrote {write_report(r, a.out)}")
    bad = failures(r)
    for b in bad:
        print(f"FAIL {b}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
