"""The EC flops' circuit on their hand-written CDL (issue 15) -> library/reports/circuit.md.

    python -m tolerant_sizer.circuit [-j N] [--out FILE]        (make circuit [JOBS=N])

Every figure is measured on cells/<cell>/<cell>.cdl (devices only, no parasitics) at each corner
of brief.yaml's `circuit` section, which also holds every target (ratios and margins against the
reference flop `ref`; read by load_targets, never written here as literals):

  D-to-Q, energy   sizer/bench.py bench_flop (the sizer's bench) in normal mode with the ties of
                   cells/<cell>/spec.yaml (SI = 0), called as compare.py calls it: at the sizer's
                   clock period first, then at twice it (compare.PERIODS) while the bench reports
                   that Q has not settled half a period after the capturing edge; the report names
                   every row benched at a longer period.
  hold             sim/modes.py hold_sweep on `ref`; check_hold on each EC flop with the limit
                   ref's hold time at that corner + hold_above_ref_max_ps.
  modes            sim/modes.py check_normal, check_test_mode, check_scan_chain (a chain of
                   scan_chain_cells cells), check_economy on each EC flop.
  transistors      the CDL through gen/cdl.py's reader; the fingers NAME, NAME_2, NAME_3 ... of one
                   device (same model, length, gate, body and source/drain nets) count once.

Each bench is one job (one ngspice session) on a process pool of -j workers; the report's order and
text do not depend on the order the jobs finish in, and it holds no times. A bench that cannot give
its figure (a TosError or any other exception in its job) stops the run with an error naming cell,
corner and bench; no report is written then. A figure past its target is a FAIL in the report
(written), and the run exits 1 naming each FAIL. An unchanged report file is left untouched.
"""
from __future__ import annotations

import argparse
import hashlib
import multiprocessing as mp
import re
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from . import brief, flow, tech
from .atomic import write_text_atomic
from .errors import TosError

REPORT = flow.LIBRARY / "reports" / "circuit.md"
BRIEF = brief.BRIEF
SECTION = "circuit"
MODE_BENCHES = ("normal", "test", "scan_chain", "economy")
PASS, FAIL, NONE = "PASS", "FAIL", "-"


# ---------------------------------------------------------------- targets (brief.yaml `circuit`)
@dataclass(frozen=True)
class Targets:
    ref: str
    cells: tuple[str, ...]
    corners: tuple[str, ...]
    dtoq_ratio_max: float
    no_slower_than: tuple[tuple[str, str], ...]     # (cell, the cell whose D-to-Q it must not exceed)
    hold_above_ref_max_ps: float
    transistors_max: int
    energy_ratio_max: float
    scan_chain_cells: int
    energy_cells: tuple[str, ...]   # the cells the energy target applies to (same drive as ref)

    @property
    def flops(self) -> tuple[str, ...]:
        return (self.ref, *self.cells)


def load_targets(path: Path = BRIEF) -> Targets:
    """brief.yaml's `circuit` section, checked: every key present, numbers positive, cells with a
    folder under cells/, corners known to tech/corners.yaml."""
    path = Path(path)
    where = f"{path}:{SECTION}"
    d = brief.section(path, SECTION, Targets.__dataclass_fields__, "make circuit")

    def num(k, kind=float):
        return brief.positive(where, k, d[k], kind)
    cells = d["cells"]
    if not (isinstance(cells, list) and cells and all(isinstance(c, str) for c in cells)):
        raise TosError(where, f"cells: {cells!r} is not a list of cell names")
    corners = d["corners"]
    if not (isinstance(corners, list) and corners and all(c in tech.CORNERS for c in corners)):
        raise TosError(where, f"corners: {corners!r} (known: {', '.join(tech.CORNERS)})")
    if d["ref"] in cells or len(set(cells)) != len(cells):
        raise TosError(where, f"cells: {cells} must be distinct and not hold ref {d['ref']}")
    nst = d["no_slower_than"]
    if not isinstance(nst, dict):
        raise TosError(where, f"no_slower_than: {nst!r} is not a mapping cell: cell")
    flops = [d["ref"], *cells]
    for a, b in nst.items():
        if a not in cells or b not in cells or a == b:
            raise TosError(where, f"no_slower_than: {a}: {b} must name two different cells of 'cells'")
    ec = d["energy_cells"]
    if not (isinstance(ec, list) and ec and all(c in cells for c in ec)):
        raise TosError(where, f"energy_cells: {ec!r} must list cells of 'cells'")
    for c in flops:
        if not isinstance(c, str) or not (flow.CELLS_DIR / c).is_dir():
            raise TosError(where, f"no cell folder cells/{c}")
    return Targets(d["ref"], tuple(cells), tuple(corners), num("dtoq_ratio_max"),
                   tuple((str(a), str(b)) for a, b in nst.items()), num("hold_above_ref_max_ps"),
                   num("transistors_max", int), num("energy_ratio_max"), num("scan_chain_cells", int),
                   tuple(ec))


# ---------------------------------------------------------------- transistor count
_FINGER = re.compile(r"^(?P<base>.+)_(?P<k>[2-9]|[1-9]\d+)$")


def count_transistors(cdl: Path, cell: str) -> dict:
    """{transistors, devices, fingered: {device: fingers}} of the CDL: devices named NAME_k
    (k >= 2) beside a device NAME are its fingers and count once; a so-named device that is not
    a finger of NAME (another model, length, gate, body or source/drain pair) is an error."""
    from .gen.cdl import parse_cdl
    sub = parse_cdl(Path(cdl), cell)
    groups: dict[str, list[str]] = {}
    for name in sub.devices:
        m = _FINGER.match(name)
        base = m.group("base") if m and m.group("base") in sub.devices else name
        groups.setdefault(base, []).append(name)

    def sig(dv):
        return dv.model, dv.l, dv.g, dv.b, frozenset((dv.d, dv.s))
    for base, names in groups.items():
        for n in names:
            a, b = sub.devices[base], sub.devices[n]
            if sig(a) != sig(b):
                raise TosError(f"{cdl}:{b.line}", f"{n} is named as a finger of {base} but is not one "
                                                 f"({b.model} l={b.l} {b.d} {b.g} {b.s} {b.b} against "
                                                 f"{a.model} l={a.l} {a.d} {a.g} {a.s} {a.b})")
    return {"transistors": len(groups), "devices": len(sub.devices),
            "fingered": {b: len(n) for b, n in sorted(groups.items()) if len(n) > 1}}


# ---------------------------------------------------------------- one job = one bench = one ngspice
def _fs(t: float) -> int:
    """Seconds as whole femtoseconds: hold times and limits compared on an integer grid."""
    return round(t * 1e15)


def hold_limit(ref_hold: float, T: Targets) -> float:
    """The EC flops' hold limit (s) at a corner: ref's hold time there + the allowed margin."""
    return ref_hold + T.hold_above_ref_max_ps * 1e-12


def _dtoq(cell: str, corner: str, netlist: Path) -> dict:
    """bench_flop as compare.measure runs it (compare's periods, its slow-flop pattern and its
    bench call with the cell's spec.yaml ties)."""
    from . import compare as C
    row = C.Row(cell, cell, "flop", C.SRC_CDL, str(netlist), 0.0, "", ties=C._our_ties(cell))
    tried = []
    for period in C.PERIODS:
        try:
            r = C._bench(row, corner, None, period)
            break
        except TosError as e:
            if not C.SLOW.search(e.msg) or period == C.PERIODS[-1]:
                raise TosError(e.where, e.msg + (f" (also at {', '.join(f'{p * 1e9:g} ns' for p in tried)})"
                                                 if tried else "")) from e
            tried.append(period)
    return {"delay_rise": r.delay_rise, "delay_fall": r.delay_fall, "energy": r.energy,
            "energy_in": r.energy_in, "period": period, "tried": tried,
            **{k: r.extra[k] for k in ("setup_rise", "clk_q_rise", "setup_fall", "clk_q_fall")}}


def _hold_ref(cell: str, corner: str, netlist: Path) -> dict:
    from .sim import modes
    h = modes.hold_sweep(cell, netlist, corner)
    where = f"{cell}/hold/{corner}"
    if h.failures:
        raise TosError(where, f"the sweep's preparing captures failed ({len(h.failures)} of {h.checks}): "
                              f"{h.failures[0]}")
    if h.hold_time is None:
        raise TosError(where, f"no hold time within the sweep (D=1: {h.hold[1]}, D=0: {h.hold[0]}): "
                              "no limit for the EC flops")
    return {"hold_1": h.hold[1], "hold_0": h.hold[0], "hold_time": h.hold_time, "checks": h.checks,
            "failures": []}


def _hold_check(cell: str, corner: str, netlist: Path, limit: float) -> dict:
    from .sim import modes
    r = modes.check_hold(cell, netlist, corner, limit)
    f = r.figures
    return {"hold_1": f["hold_1"], "hold_0": f["hold_0"], "hold_time": f["hold_time"], "limit": f["limit"],
            "checks": r.checks, "failures": list(r.failures), "ok": r.ok}


def _mode(cell: str, corner: str, netlist: Path, bench: str, n_chain: int) -> dict:
    from .sim import modes
    if bench == "normal":
        r = modes.check_normal(cell, netlist, corner)
    elif bench == "test":
        r = modes.check_test_mode(cell, netlist, corner)
    elif bench == "scan_chain":
        r = modes.check_scan_chain(cell, netlist, corner, n=n_chain)
    elif bench == "economy":
        r = modes.check_economy(cell, netlist, corner)
    else:
        raise TosError(f"{cell}/{bench}/{corner}", f"unknown bench (known: {', '.join(MODE_BENCHES)})")
    return {"checks": r.checks, "failures": list(r.failures), "ok": r.ok}


@dataclass(frozen=True)
class Job:
    bench: str          # "D-to-Q" | "hold" | one of MODE_BENCHES
    cell: str
    corner: str
    limit: float | None = None    # hold: an EC flop's limit (s); None for ref's sweep

    @property
    def key(self) -> tuple[str, str, str]:
        return self.bench, self.cell, self.corner

    def label(self) -> str:
        return f"{self.cell} {self.corner} {self.bench}"


def run_job(job: Job, n_chain: int) -> dict:
    import os
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    net = flow.cdl_path(job.cell)
    if job.bench == "D-to-Q":
        return _dtoq(job.cell, job.corner, net)
    if job.bench == "hold":
        if job.limit is None:
            return _hold_ref(job.cell, job.corner, net)
        return _hold_check(job.cell, job.corner, net, job.limit)
    return _mode(job.cell, job.corner, net, job.bench, n_chain)


def _error(e: BaseException) -> str:
    return str(e) if isinstance(e, TosError) else f"{type(e).__name__}: {e}"


def measure(T: Targets, jobs: int = 2, log=print) -> dict:
    """Every bench of the report on a pool of `jobs` processes: {(bench, cell, corner): result}.
    The EC flops' hold checks wait for ref's sweep at their corner (their limit)."""
    first = [Job("hold", T.ref, c) for c in T.corners]
    first += [Job("D-to-Q", cell, c) for cell in T.flops for c in T.corners]
    first += [Job(b, cell, c) for b in MODE_BENCHES for cell in T.cells for c in T.corners]
    results: dict = {}
    errors: list[str] = []
    t0 = time.monotonic()
    total = len(first) + len(T.cells) * len(T.corners)
    with ProcessPoolExecutor(max(1, jobs), mp_context=mp.get_context("spawn")) as ex:
        futs = {ex.submit(run_job, j, T.scan_chain_cells): j for j in first}
        while futs:
            done, _ = wait(futs, return_when=FIRST_COMPLETED)
            for f in sorted(done, key=lambda f: futs[f].key):
                j = futs.pop(f)
                try:
                    res = f.result()
                except Exception as e:      # noqa: BLE001 -- every failure is named and collected
                    errors.append(f"{j.label()}: {_error(e)}")
                    log(f"circuit: {j.label()}: FAILED ({time.monotonic() - t0:.0f} s)")
                    if j.bench == "hold" and j.cell == T.ref:
                        errors += [f"{c} {j.corner} hold: not run (no limit: {T.ref}'s hold sweep failed)"
                                   for c in T.cells]
                    continue
                results[j.key] = res
                log(f"circuit: {len(results)}/{total} {j.label()} ({time.monotonic() - t0:.0f} s)")
                if j.bench == "hold" and j.cell == T.ref:
                    lim = hold_limit(res["hold_time"], T)
                    for c in T.cells:
                        futs[ex.submit(run_job, Job("hold", c, j.corner, lim), T.scan_chain_cells)] = \
                            Job("hold", c, j.corner, lim)
    if errors:
        raise TosError("circuit", f"{len(errors)} benches failed, no report written:\n  " + "\n  ".join(sorted(errors)))
    return results


# ---------------------------------------------------------------- verdicts (pure: tested on made-up figures)
def at_most(value: float | None, limit: float) -> str:
    return PASS if value is not None and value <= limit else FAIL


def dtoq(r: dict) -> float:
    return max(r["delay_rise"], r["delay_fall"])


def evaluate(T: Targets, results: dict, counts: dict) -> dict:
    """The rows of every table, verdicts computed from the figures and T:
    {table: [row dict]}; each row that has a target carries 'verdict' PASS or FAIL."""
    out: dict[str, list[dict]] = {"dtoq": [], "drive": [], "energy": [], "hold": [], "modes": [], "count": []}
    for cell in T.flops:
        for c in T.corners:
            r, ref = results[("D-to-Q", cell, c)], results[("D-to-Q", T.ref, c)]
            is_ref = cell == T.ref
            ratio = dtoq(r) / dtoq(ref)
            out["dtoq"].append({"cell": cell, "corner": c, "r": r, "ratio": ratio,
                                "target": None if is_ref else T.dtoq_ratio_max,
                                "verdict": NONE if is_ref else at_most(ratio, T.dtoq_ratio_max)})
            e = r["energy"] / ref["energy"]
            judged = cell in T.energy_cells
            out["energy"].append({"cell": cell, "corner": c, "r": r, "ratio": e,
                                  "target": T.energy_ratio_max if judged else None,
                                  "verdict": at_most(e, T.energy_ratio_max) if judged else NONE})
    for a, b in T.no_slower_than:
        for c in T.corners:
            ra, rb = results[("D-to-Q", a, c)], results[("D-to-Q", b, c)]
            out["drive"].append({"cell": a, "corner": c, "against": b, "a": dtoq(ra), "b": dtoq(rb),
                                 "ratio": dtoq(ra) / dtoq(rb),
                                 "verdict": PASS if dtoq(ra) <= dtoq(rb) else FAIL})
    for cell in T.flops:
        for c in T.corners:
            h, ref = results[("hold", cell, c)], results[("hold", T.ref, c)]
            if cell == T.ref:
                out["hold"].append({"cell": cell, "corner": c, "h": h, "ref": ref["hold_time"], "limit": None,
                                    "verdict": NONE})
                continue
            lim = hold_limit(ref["hold_time"], T)
            if _fs(h["limit"]) != _fs(lim):
                raise TosError(f"{cell}/hold/{c}", f"checked against {h['limit']:.4g} s, the limit is {lim:.4g} s")
            # check_hold's verdict, and the hold time it found against the same limit: both must pass
            ok = h["ok"] and h["hold_time"] is not None and _fs(h["hold_time"]) <= _fs(lim)
            out["hold"].append({"cell": cell, "corner": c, "h": h, "ref": ref["hold_time"], "limit": lim,
                                "verdict": PASS if ok else FAIL})
    for cell in T.cells:
        for c in T.corners:
            for b in MODE_BENCHES:
                m = results[(b, cell, c)]
                ok = m["ok"] and m["checks"] > 0 and not m["failures"]
                out["modes"].append({"cell": cell, "corner": c, "bench": b, "m": m, "verdict": PASS if ok else FAIL})
    for cell in T.flops:
        n = counts[cell]
        is_ref = cell == T.ref
        out["count"].append({"cell": cell, "n": n, "target": None if is_ref else T.transistors_max,
                             "verdict": NONE if is_ref else at_most(n["transistors"], T.transistors_max)})
    return out


def fails(ev: dict) -> list[str]:
    """'cell corner figure' of every FAIL verdict, in table order."""
    out = []
    for tab, rows in ev.items():
        for r in rows:
            if r["verdict"] == FAIL:
                what = {"dtoq": "D-to-Q", "drive": f"D-to-Q against {r.get('against')}", "energy": "energy",
                        "hold": "hold", "count": "transistors"}.get(tab) or r.get("bench")
                out.append(f"{r['cell']} {r.get('corner', '-')} {what}")
    return out


# ---------------------------------------------------------------- report
def _ps(x: float | None, nd: int = 1) -> str:
    return "none in the sweep" if x is None else f"{x * 1e12:.{nd}f}"


def _sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def _bench_lines(T: Targets) -> list[str]:
    from . import compare as C
    from .sim import modes
    from .sizer import bench as B
    d = modes.HOLD_DELAYS
    return [
        f"- **D-to-Q**, **energy**: `sizer/bench.py` bench_flop (the sizer's bench): every input from an ideal "
        f"{B.IDEAL_RAMP * 1e12:g} ps ramp through kit inv_1 and inv_2, Q and SO each loaded by {B.LOAD_FANOUT} kit "
        f"inv_1; normal mode (cell.yaml) with the ties of cells/<cell>/spec.yaml (SI = 0), as `make compare` "
        f"runs it; D-to-Q = min over data arrival of setup + clk-to-Q, the larger of Q rise and Q fall; energy "
        f"per cycle at activity {B.ALPHA}, the cell's own supply (*cell*; the ratio and target use it) and "
        f"the inv_2 stages driving its inputs (*inputs*, information); clock period "
        f"{C.PERIODS[0] * 1e9:g} ns, doubled (up to {C.PERIODS[-1] * 1e9:g} ns) while Q has not settled half a "
        "period after the capturing edge.",
        f"- **hold**: `sim/modes.py` hold_sweep: with D set up a full phase before CLK's rising edge, D goes "
        f"back {d[0] * 1e12:g}-{d[-1] * 1e12:g} ps after it ({len(d)} steps); hold time = the smallest delay from "
        f"which Q takes D at every larger one, the larger of D = 1 and D = 0 ({d[0] * 1e12:g} ps: Q took D at every "
        f"delay of the sweep, a hold time at or below {d[0] * 1e12:g} ps). EC flops: check_hold, the limit "
        f"{T.ref}'s hold time at the corner + {T.hold_above_ref_max_ps:g} ps; each check is a delay at or past "
        "the limit where Q must not keep the previous value.",
        "- **normal**: `sim/modes.py` check_normal: Q and SO take D at CLK's rising edge, D changing with CLK "
        f"high does not reach Q, long holds ({modes.HOLD_LONG * 1e3:g} ms) with CLK low and high, and with the "
        "C-element's inputs disagreeing (LB upset, and PH1 upset; O1 != O2, Q = 1 and 0) Q held by its keeper.",
        "- **test**: `sim/modes.py` check_test_mode: the paper's Fig. 4 sequence on one cell, both data "
        "polarities (shift in, UPDATE, CLK capture, CAPTURE, shift out; Q still during shifts).",
        f"- **scan_chain**: `sim/modes.py` check_scan_chain: {T.scan_chain_cells} cells chained SO -> SI through "
        "the Fig. 4 sequence; every SO after every shift, every Q after UPDATE and capture.",
        "- **economy**: `sim/modes.py` check_economy: in economy mode Q still takes D while SO holds and the "
        "scan half's nets make no transition; then back to normal mode.",
        "- **transistors**: the CDL through `gen/cdl.py`'s reader; the fingers NAME, NAME_2, NAME_3 ... of one "
        "device (same model, length, gate, body and source/drain nets) are one transistor.",
    ]


def render(T: Targets, results: dict, counts: dict, netlists: dict[str, str]) -> str:
    """The report's text from the figures (no times, no order of completion)."""
    from . import compare as C
    ev = evaluate(T, results, counts)
    cdesc = ", ".join(f"{c} ({tech.CORNERS[c]['lib']} models, {tech.CORNERS[c]['vdd']} V, "
                      f"{tech.CORNERS[c]['temp']} C)" for c in T.corners)
    L = [f"# Circuit of the EC flops on the hand-written CDL (issue 15)", "",
         "Written by `make circuit` (`python -m tolerant_sizer.circuit`) from ngspice runs on each cell's "
         "hand-written CDL (devices only, no parasitics); nothing here is typed in. Targets from brief.yaml "
         f"`{SECTION}`, verdicts computed from the figures. Corners: {cdesc}. Reference flop: {T.ref}.", "",
         "Benches:", "", *_bench_lines(T), "",
         "## Netlists", "", "| cell | netlist | sha256 (first 12) |", "|---|---|---|"]
    L += [f"| {c} | cells/{c}/{c}.cdl | {netlists[c]} |" for c in T.flops]

    L += ["", "## D-to-Q", "",
          f"| cell | corner | D-to-Q ps | Q rise ps | Q fall ps | setup + clk-to-Q rise ps | setup + clk-to-Q fall ps "
          f"| clock period ns | / {T.ref} | target (at most) | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    slow = []
    for x in ev["dtoq"]:
        r = x["r"]
        L.append(f"| {x['cell']} | {x['corner']} | {_ps(dtoq(r))} | {_ps(r['delay_rise'])} | {_ps(r['delay_fall'])} "
                 f"| {_ps(r['setup_rise'])} + {_ps(r['clk_q_rise'])} | {_ps(r['setup_fall'])} + {_ps(r['clk_q_fall'])} "
                 f"| {r['period'] * 1e9:g} | {x['ratio']:.3f} | "
                 f"{NONE if x['target'] is None else format(x['target'], '.2f')} | {x['verdict']} |")
        if r["tried"]:
            slow.append(f"{x['cell']} at {x['corner']}: {r['period'] * 1e9:g} ns (at "
                        f"{', '.join(f'{p * 1e9:g} ns' for p in r['tried'])} Q had not settled half a period "
                        "after the capturing edge)")
    if slow:
        L += ["", f"Benched at a longer clock period than {C.PERIODS[0] * 1e9:g} ns: " + "; ".join(slow) +
              ". D-to-Q does not depend on the period; the energy per cycle grows by the leakage over the "
              "longer cycle."]

    L += ["", "## D-to-Q by drive", "",
          "| cell | corner | D-to-Q ps | against | its D-to-Q ps | ratio | target (at most) | verdict |",
          "|---|---|---|---|---|---|---|---|"]
    L += [f"| {x['cell']} | {x['corner']} | {_ps(x['a'])} | {x['against']} | {_ps(x['b'])} | {x['ratio']:.3f} "
          f"| 1.00 | {x['verdict']} |" for x in ev["drive"]]

    L += ["", "## Energy per cycle", "",
          f"| cell | corner | energy cell fJ | / {T.ref} | target (at most) | verdict | cell + inputs fJ "
          "| clock period ns |",
          "|---|---|---|---|---|---|---|---|"]
    L += [f"| {x['cell']} | {x['corner']} | {x['r']['energy'] * 1e15:.2f} | {x['ratio']:.3f} | "
          f"{NONE if x['target'] is None else format(x['target'], 'g')} | {x['verdict']} | "
          f"{(x['r']['energy'] + x['r']['energy_in']) * 1e15:.2f} | {x['r']['period'] * 1e9:g} |" for x in ev["energy"]]

    L += ["", "## Hold", "",
          f"| cell | corner | hold D=1 ps | hold D=0 ps | hold time ps | {T.ref} hold ps | limit ps | checks "
          "| failures | verdict |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for x in ev["hold"]:
        h = x["h"]
        L.append(f"| {x['cell']} | {x['corner']} | {_ps(h['hold_1'], 0)} | {_ps(h['hold_0'], 0)} | "
                 f"{_ps(h['hold_time'], 0)} | {_ps(x['ref'], 0)} | {NONE if x['limit'] is None else _ps(x['limit'], 0)} "
                 f"| {h['checks']} | {len(h['failures'])} | {x['verdict']} |")

    L += ["", "## Mode benches", "", "| cell | corner | bench | checks | failures | target (failures at most) | verdict |",
          "|---|---|---|---|---|---|---|"]
    L += [f"| {x['cell']} | {x['corner']} | {x['bench']} | {x['m']['checks']} | {len(x['m']['failures'])} | 0 | "
          f"{x['verdict']} |" for x in ev["modes"]]

    L += ["", "## Transistors", "", "| cell | transistors | devices drawn (fingers) | target (at most) | verdict |",
          "|---|---|---|---|---|"]
    L += [f"| {x['cell']} | {x['n']['transistors']} | {x['n']['devices']} | "
          f"{NONE if x['target'] is None else x['target']} | {x['verdict']} |" for x in ev["count"]]
    fing = [f"{x['cell']}: " + ", ".join(f"{b} x{k}" for b, k in x["n"]["fingered"].items())
            for x in ev["count"] if x["n"]["fingered"]]
    if fing:
        L += ["", "Devices drawn as fingers: " + "; ".join(fing) + "."]

    first = [f"- {x['cell']} {x['corner']} {x.get('bench', tab)}: {x['h' if tab == 'hold' else 'm']['failures'][0]}"
             for tab in ("hold", "modes") for x in ev[tab]
             if x["verdict"] == FAIL and x["h" if tab == "hold" else "m"]["failures"]]
    bad = fails(ev)
    n = sum(1 for rows in ev.values() for r in rows if r["verdict"] in (PASS, FAIL))
    L += ["", f"{n - len(bad)} of {n} verdicts PASS" + (f"; FAIL: {', '.join(bad)}." if bad else ".")]
    if first:
        L += ["", "First failure of each failing bench:", "", *first]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- what a report must hold
TABLES = {   # section -> the columns every row of it fills
    "Netlists": ("cell", "netlist", "sha256"),
    "D-to-Q": ("cell", "corner", "D-to-Q ps", "Q rise ps", "Q fall ps", "clock period ns", "target", "verdict"),
    "D-to-Q by drive": ("cell", "corner", "D-to-Q ps", "against", "ratio", "target", "verdict"),
    "Energy per cycle": ("cell", "corner", "energy cell fJ", "target", "verdict", "cell + inputs fJ"),
    "Hold": ("cell", "corner", "hold time ps", "limit ps", "checks", "verdict"),
    "Mode benches": ("cell", "corner", "bench", "checks", "failures", "target", "verdict"),
    "Transistors": ("cell", "transistors", "devices drawn", "target", "verdict"),
}


def report_problems(text: str, T: Targets) -> list[str]:
    """What a report's tables (unmet.md_tables) lack: every table of TABLES with its columns, a
    row of every cell at every corner (transistors: every cell), every mode bench of every EC flop,
    each drive pair, verdicts PASS/FAIL where a target applies."""
    from .unmet import md_tables, number
    tabs = {t.section: t for t in md_tables(text)}
    out = []
    for sec, cols in TABLES.items():
        t = tabs.get(sec)
        if t is None:
            out.append(f"no table under '## {sec}'")
            continue
        names = {c: t.col(c) for c in cols}
        out += [f"{sec}: no column '{c}'" for c, h in names.items() if h is None]
        if any(h is None for h in names.values()):
            continue
        rows = t.rows
        want: list[tuple] = []
        if sec in ("Netlists", "Transistors"):
            want = [(c,) for c in T.flops]
        elif sec == "Mode benches":
            want = [(c, k, b) for c in T.cells for k in T.corners for b in MODE_BENCHES]
        elif sec == "D-to-Q by drive":
            want = [(a, k) for a, _ in T.no_slower_than for k in T.corners]
        else:
            want = [(c, k) for c in T.flops for k in T.corners]
        for w in want:
            hit = [r for r in rows if (r[names["cell"]],) + ((r[names["corner"]],) if len(w) > 1 else ())
                   + ((r[names["bench"]],) if len(w) > 2 else ()) == w]
            if len(hit) != 1:
                out.append(f"{sec}: {len(hit)} rows of {' '.join(w)}")
                continue
            r = hit[0]
            for c, h in names.items():
                if not r[h]:
                    out.append(f"{sec}: {' '.join(w)} has no {c}")
            if "verdict" in names:
                v = r[names["verdict"]]
                # no target: the reference, and the energy of a cell not of the reference's drive
                ref = w[0] == T.ref or (sec == "Energy per cycle" and w[0] not in T.energy_cells)
                if v not in ((NONE,) if ref else (PASS, FAIL)):
                    out.append(f"{sec}: {' '.join(w)} verdict '{v}'")
                tgt = names.get("target") or names.get("limit ps")
                if not ref and number(r[tgt]) is None:
                    out.append(f"{sec}: {' '.join(w)} target '{r[tgt]}' is not a number")
    return out


def write_if_changed(path: Path, text: str) -> bool:
    """Write `text` to `path` unless it already holds exactly that (then the file is untouched)."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    write_text_atomic(path, text)
    return True


def run(jobs: int = 2, report: Path = REPORT, brief: Path = BRIEF, log=print) -> tuple[Path, list[str]]:
    """Measure, write the report (if changed); (path, FAILs)."""
    T = load_targets(brief)
    counts = {c: count_transistors(flow.cdl_path(c), c) for c in T.flops}
    nets = {c: _sha(flow.cdl_path(c)) for c in T.flops}
    results = measure(T, jobs, log)
    text = render(T, results, counts, nets)
    probs = report_problems(text, T)
    if probs:
        raise TosError("circuit/report", "the report's tables lack: " + "; ".join(probs))
    changed = write_if_changed(report, text)
    log(f"circuit: {'wrote' if changed else 'unchanged'} {report}")
    return report, fails(evaluate(T, results, counts))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tolerant_sizer.circuit", description=__doc__.splitlines()[0])
    ap.add_argument("-j", "--jobs", type=int, default=2, help="parallel benches, one ngspice each (default 2)")
    ap.add_argument("--out", type=Path, default=REPORT)
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        out, bad = run(a.jobs, a.out)
    except TosError as e:
        print(f"circuit: {e}", file=sys.stderr)
        return 1
    print(f"circuit: {out} ({time.monotonic() - t0:.0f} s wall)")
    if bad:
        print(f"circuit: {len(bad)} FAIL: " + "; ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
