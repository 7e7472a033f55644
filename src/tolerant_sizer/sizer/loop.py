"""The extraction-in-the-loop sizer: a coordinate search on the 5 nm grid over the free widths
(and lengths) of cells/<cell>/spec.yaml, every step measured on the extracted layout.

One step (a snapped vector of the spec's free values; identical vectors are never re-run):
  layout   flow.generate with the sizes (the generator refusing, e.g. a width the row cannot
           hold, makes the step infeasible), GDS, and a sized copy of the CDL for LVS
  drc      Magic full DRC between kit taps           } run side by side
  extract  Magic LVS netlist + sound R+C netlist     }
  lvs      netgen against the sized CDL
  access   our pin-access check (>= 2 points per pin)
  sim      the bench (sizer/bench.py) on the R+C netlist -- only if every check above passed
A step that would become the new best must also pass
  openroad OpenROAD pin access / detailed route in the harness (N and FS rows)
  function the cell's function bench (combinational), two-port latch bench or normal-mode bench
           (flops), at every corner of spec checks.corners (default the sign-off's tt and ss)
before it is accepted. A step failing any check is infeasible: never simulated (or, for the
last two, never accepted), and counted.

Search: from the CDL's sizes, each group in turn is moved by +-h (downsizing first while the
target is met, upsizing first while it is not); the first better vector is taken. A sweep with
no improvement halves h (on the grid); the search ends when h < min_step or after max_steps
evaluated steps. "Better": a smaller excess over the delay target while either misses it; else
lexicographic over spec.minimise (energy ties within energy_tol pass to the next objective; a
tie on all of them is decided strictly by the first). Energy = the cell's plus its input drivers'
(the paper's bench: a cell's input capacitance costs energy upstream).

Outputs (written at the end, atomically): <library>/layout/<cell>.py (only if the chosen layout
passed every check -- it always did, or the run fails), <library>/sizes/<cell>.yaml,
<library>/reports/sizing/<cell>.csv (rewritten after every step), <build>/sizing/<cell>.png.
"""
from __future__ import annotations

import csv
import io
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .. import flow, tech
from ..errors import TosError
from . import bench as B
from .spec import Spec, _write_atomic, load_record, load_spec, write_sized_cdl, write_sizes

CHECKS = ("layout", "drc", "lvs", "access", "sim", "openroad", "function")
STAGES = ("layout", "drc", "extract", "lvs", "access", "sim", "openroad", "function")


@dataclass
class Step:
    n: int
    x: tuple
    sizes: dict
    verdict: dict = field(default_factory=lambda: {c: "skip" for c in CHECKS})
    times: dict = field(default_factory=dict)
    result: B.BenchResult | None = None
    area: float | None = None
    width: float | None = None
    note: str = ""
    accepted: bool = False
    geom: object = None
    gds: Path | None = None
    rc: Path | None = None
    workdir: Path | None = None

    @property
    def simulated(self) -> bool:
        return self.result is not None

    @property
    def infeasible(self) -> bool:
        return any(v == "fail" for v in self.verdict.values())


@dataclass
class Run:
    cell: str
    spec: Spec
    steps: list[Step]
    best: Step
    target: float
    target_source: str
    converged: bool
    outputs: dict[str, Path]

    @property
    def infeasible(self) -> int:
        return sum(1 for s in self.steps if s.infeasible)


# ---------------------------------------------------------------- one step
def _fmt_sizes(spec: Spec, x) -> str:
    return " ".join(f"{g.name}={v:g}" for g, v in zip(spec.groups, x))


def run_bench(spec: Spec, cell: str, netlist: Path, cell_def=None, hint=None) -> B.BenchResult:
    """The spec's bench on a netlist; a libngspice glitch is retried once in a subprocess.
    hint: a flop's previous (offset_rise, offset_fall) of the D-to-Q minimum (see bench_flop)."""
    def go(backend):
        if spec.bench == "comb":
            return B.bench_comb(cell, netlist, spec.corner, cell_def=cell_def, backend=backend)
        return B.bench_flop(cell, netlist, spec.corner, backend=backend, pins=spec.pins or None,
                            ties=spec.ties, hint=hint)
    try:
        return go("auto")
    except TosError as e:
        if "ngspice" not in e.msg:
            raise
        return go("subprocess")


def evaluate(spec: Spec, x: tuple, n: int, workdir: Path, hint=None) -> Step:
    from ..gen import emit
    from ..verify import magic, netgen, pinaccess

    cell = spec.cell
    st = Step(n, x, spec.sizes(x), workdir=workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    T = time.monotonic
    t0 = T()
    try:
        g = flow.generate(cell, st.sizes)
    except TosError as e:
        st.verdict["layout"], st.note = "fail", f"generator: {e.msg}"
        st.times["layout"] = st.times["step"] = T() - t0
        return st
    st.geom, st.width = g, g.width
    st.area = flow.area_um2(g.width)
    st.gds = emit.write_gds(emit.component(g), workdir / f"{cell}.gds")
    cdl = write_sized_cdl(spec.cdl, st.sizes, workdir / f"{cell}.cdl")
    st.verdict["layout"] = "pass"
    st.times["layout"] = T() - t0

    def timed(key, fn, *a):
        t = T()
        r = fn(*a)
        st.times[key] = T() - t
        return r

    with ThreadPoolExecutor(2) as ex:
        f_drc = ex.submit(timed, "drc", magic.drc, st.gds, cell, workdir / "drc")
        f_rc = ex.submit(timed, "extract", magic.extract_rc, st.gds, cell, workdir / "rc")
        drc, st.rc = f_drc.result(), f_rc.result()
    st.verdict["drc"] = "pass" if drc.count == 0 else "fail"
    lvs_net = workdir / "rc" / "lvs" / f"{cell}.spice"      # extract_rc's LVS netlist
    if not lvs_net.is_file():
        lvs_net = timed("extract", magic.extract_lvs, st.gds, cell, workdir / "ext")
    lv = timed("lvs", netgen.lvs, lvs_net, cdl, cell, workdir / "lvs")
    st.verdict["lvs"] = "pass" if lv.ok else "fail"
    pts = timed("access", pinaccess.check_pin_access, st.gds, cell)
    bad = {p: len(v) for p, v in pts.items() if len(v) < pinaccess.MIN_POINTS}
    st.verdict["access"] = "pass" if pts and not bad else "fail"
    notes = []
    if drc.count:
        notes.append(f"DRC {drc.count}: {', '.join(r for r, _ in drc.errors[:3])}")
    if not lv.ok:
        notes.append(f"LVS: {lv.summary}")
    if bad or not pts:
        notes.append(f"pin access: {bad or 'no pins'}")
    if notes:
        st.note = "; ".join(notes)
        st.times["step"] = T() - t0
        return st
    # an R+C netlist with capacitance on unconnected nodes is a tool failure, not a verdict
    B._check_connected(st.rc.read_text(), cell, f"{cell}/extract_rc", st.rc)
    t = T()
    try:
        st.result = run_bench(spec, cell, st.rc, hint=hint)
        st.verdict["sim"] = "pass"
    except TosError as e:
        st.verdict["sim"], st.note = "fail", f"bench: {e.msg}"
    st.times["sim"] = T() - t
    if st.result:
        st.times["sim_load"] = st.result.t_load
    st.times["step"] = T() - t0
    return st


def final_checks(spec: Spec, st: Step) -> bool:
    """OpenROAD pin access and the function bench on a would-be best; records the verdicts."""
    from ..verify import openroad
    from ..views.lef import write_lef_library

    cell, d, T = spec.cell, st.workdir, time.monotonic
    t = T()
    if st.verdict["openroad"] == "skip":
        lef = flow.write_lef(cell, st.gds, d / "lef" / f"{cell}.lef")
        lib = write_lef_library([lef], d / "lef" / f"{cell}_lib.lef")
        r = openroad.openroad_pin_access([lib], [cell], d / "openroad")
        st.verdict["openroad"] = "pass" if r.ok else "fail"
        if not r.ok:
            st.note = f"OpenROAD: no_ap={r.no_ap} violations={r.violations} {r.errors[:2]}"
        st.times["openroad"] = T() - t
    if st.verdict["openroad"] != "pass":
        return False
    if not spec.function_check:
        st.verdict["function"] = "off"
    elif st.verdict["function"] == "skip":
        t = T()
        for corner in spec.function_corners:
            ok, msg = _function(spec, st.rc, corner)
            if not ok:
                st.verdict["function"], st.note = "fail", f"function at {corner}: {msg}"
                break
        else:
            st.verdict["function"] = "pass"
        st.times["function"] = T() - t
    return st.verdict["function"] in ("pass", "off")


def _function(spec: Spec, rc: Path, corner: str) -> tuple[bool, str]:
    """The sign-off's function bench of the cell: truth table / C-element holds (combinational),
    the two-port latch bench, or the flop's normal-mode bench."""
    if spec.bench == "comb":
        from ..sim.function import check_function
        r = check_function(spec.cell, rc, corner)
        return r.ok, "; ".join(r.failures[:2])
    from ..sim import modes
    if modes.load_seq_def(spec.cell).kind == "lat2p":
        r = modes.check_lat2p(rc, corner, spec.cell)
    else:
        r = modes.check_normal(spec.cell, rc, corner)
    return r.ok, "; ".join(r.failures[:2]) or ("no checks ran" if not r.checks else "")


# ---------------------------------------------------------------- target and comparison
def resolve_target(spec: Spec, workdir: Path, library: Path, start: Step | None) -> tuple[float, str]:
    """(delay target in s, where it came from)."""
    if "self" in spec.target:
        if start is None or start.result is None:
            raise TosError(f"{spec.cell}/target", "the start sizes did not measure: no 'self' target")
        return start.result.delay, "self: the CDL's sizes on this bench"
    if "cell" in spec.target:
        other = spec.target["cell"]
        rec = load_record(other, library)
        if rec is None:
            raise TosError(f"{spec.path}", f"target: {other} has no sizes record in {library}/sizes: size it first")
        fig = rec.get("figures") or {}
        if fig.get("corner") != spec.corner or fig.get("bench") != spec.bench or "delay_s" not in fig:
            raise TosError(f"{library}/sizes/{other}.yaml", f"no {spec.bench} delay at corner {spec.corner} "
                                                              f"to take as {spec.cell}'s target")
        return float(fig["delay_s"]), f"cell {other} (library/sizes/{other}.yaml)"
    from ..verify import magic
    kit = spec.target["kit"]
    rc = magic.extract_rc(tech.kit_gds(), kit, workdir / "target" / kit)
    cd = None
    if spec.bench == "comb":
        from ..sim.function import load_cell_def
        cd = load_cell_def(spec.cell)
    r = run_bench(spec, kit, rc, cell_def=cd)
    return r.delay, f"kit {kit}, extracted from the kit GDS, on this bench"


def _viol(st: Step, target: float, tol: float) -> float:
    return max(0.0, st.result.delay / (target * (1 + tol)) - 1.0)


def _value(st: Step, obj: str) -> float:
    return st.result.energy + st.result.energy_in if obj == "energy" else st.area


def better(a: Step, b: Step, spec: Spec, target: float) -> bool:
    va, vb = _viol(a, target, spec.tolerance), _viol(b, target, spec.tolerance)
    if va > 0 or vb > 0:
        return va < vb
    for obj in spec.minimise:
        fa, fb = _value(a, obj), _value(b, obj)
        tol = spec.energy_tol if obj == "energy" else 0.0
        if fa < fb * (1 - tol) - 1e-12 * abs(fb):
            return True
        if fa > fb * (1 + tol) + 1e-12 * abs(fb):
            return False
    # a tie within the tolerances: the first objective decides strictly
    first = spec.minimise[0]
    return _value(a, first) < _value(b, first) - 1e-12 * abs(_value(b, first))


# ---------------------------------------------------------------- the run
def size_cell(cell: str, spec_path: Path | None = None, library: Path = flow.LIBRARY,
              build: Path = flow.BUILD, max_steps: int | None = None, log=print) -> Run:
    """Size `cell`; write its layout source, sizes record, CSV and plot (see module doc)."""
    spec = load_spec(cell, spec_path)
    limit = max_steps if max_steps is not None else spec.max_steps
    work = Path(build) / "sizing" / cell
    library, build = Path(library), Path(build)
    csv_path = library / "reports" / "sizing" / f"{cell}.csv"
    cache: dict[tuple, Step] = {}
    steps: list[Step] = []
    t_run = time.monotonic()

    def say(msg):
        log(f"[size {cell}] {msg}")

    best = None

    def step(x) -> Step:
        x = spec.clamp(x)
        if x in cache:
            return cache[x]
        n = len(steps)
        hint = None
        if best is not None and "offset_rise" in best.result.extra:
            hint = (best.result.extra["offset_rise"], best.result.extra["offset_fall"])
        try:
            st = evaluate(spec, x, n, work / f"step_{n:03d}", hint)
        except TosError as e:   # a tool failed (not a verdict): stop, naming the step
            raise TosError(f"{cell}/size step {n} [{_fmt_sizes(spec, x)}]", f"{e.where}: {e.msg}") from e
        cache[x] = st
        steps.append(st)
        return st

    def show(st: Step, what: str):
        if st.result:
            r = st.result
            fig = (f"delay r/f {r.delay_rise * 1e12:.1f}/{r.delay_fall * 1e12:.1f} ps "
                   f"E {r.energy * 1e15:.2f}+{r.energy_in * 1e15:.2f} fJ area {st.area:.2f} um2")
        else:
            fig = f"not simulated ({st.note})"
        ver = " ".join(f"{k}:{v}" for k, v in st.verdict.items() if v != "skip")
        say(f"step {st.n}/{limit} [{_fmt_sizes(spec, st.x)}] {fig} | {ver} | {what} "
            f"({st.times.get('step', 0) + st.times.get('openroad', 0) + st.times.get('function', 0):.1f} s)")
        write_csv(csv_path, spec, steps, target)

    target = math.nan
    say(f"spec {spec.path}: {len(spec.groups)} free groups, corner {spec.corner}, bench {spec.bench}, "
        f"max {limit} steps")
    start = step(spec.start())
    if start.result is None:
        show(start, "start infeasible")
        raise TosError(f"{cell}/size step 0", f"the start sizes (the CDL's) fail: {start.note}")
    target, src = resolve_target(spec, work, library, start)
    say(f"target delay {target * 1e12:.1f} ps ({src}); minimise {', '.join(spec.minimise)}")
    if not final_checks(spec, start):
        show(start, "start rejected")
        raise TosError(f"{cell}/size step 0", f"the start sizes (the CDL's) fail: {start.note}")
    start.accepted = True
    best = start
    show(start, "start")
    h, hit_limit = spec.step, False
    while h >= spec.min_step - 1e-9 and len(steps) < limit:
        improved = False
        for gi, g in enumerate(spec.groups):
            meets = _viol(best, target, spec.tolerance) == 0
            for sign in ((-1, 1) if meets else (1, -1)):
                x = list(best.x)
                x[gi] = tech.snap(x[gi] + sign * h)
                x = spec.clamp(x)
                if x == best.x or x in cache:
                    continue
                if len(steps) >= limit:
                    hit_limit = True
                    break
                st = step(x)
                if st.result is None:
                    show(st, "infeasible")
                    continue
                if not better(st, best, spec, target):
                    show(st, "not better")
                    continue
                if not final_checks(spec, st):
                    show(st, "rejected")
                    continue
                st.accepted, best, improved = True, st, True
                show(st, "new best")
                break
        if not improved:
            h = tech.snap(h / 2) if h > tech.MFG else 0.0
            if h >= spec.min_step - 1e-9 and not hit_limit:
                say(f"no improvement at this step size: step -> {h:g} um")
    converged = not hit_limit and h < spec.min_step - 1e-9
    if _viol(best, target, spec.tolerance) > 0:
        say(f"WARNING: best delay {best.result.delay * 1e12:.1f} ps misses the target {target * 1e12:.1f} ps")
    outs = write_outputs(spec, best, steps, target, src, converged, library, build, csv_path)
    n_inf = sum(1 for s in steps if s.infeasible)
    say(f"done in {time.monotonic() - t_run:.0f} s: {len(steps)} steps, {n_inf} infeasible, "
        f"{'converged' if converged else 'stopped at max_steps'}; best step {best.n} "
        f"[{_fmt_sizes(spec, best.x)}] delay {best.result.delay * 1e12:.1f} ps, "
        f"energy {(best.result.energy + best.result.energy_in) * 1e15:.2f} fJ, area {best.area:.2f} um2")
    return Run(cell, spec, steps, best, target, src, converged, outs)


# ---------------------------------------------------------------- outputs
def csv_text(spec: Spec, steps: list[Step], target: float) -> str:
    f = io.StringIO()
    w = csv.writer(f, lineterminator="\n")
    w.writerow(["step", *[f"{g.name}_{g.param}_um" for g in spec.groups], "delay_rise_ps", "delay_fall_ps",
                "delay_ps", "target_ps", "energy_fJ", "energy_in_fJ", "area_um2", "width_um",
                *CHECKS, "feasible", "accepted", *[f"t_{s}_s" for s in STAGES], "note"])

    def num(v, k=1.0, nd=3):
        return "" if v is None else f"{v * k:.{nd}f}"

    for s in steps:
        r = s.result
        w.writerow([s.n, *[f"{v:g}" for v in s.x],
                    num(r and r.delay_rise, 1e12, 2), num(r and r.delay_fall, 1e12, 2), num(r and r.delay, 1e12, 2),
                    "" if math.isnan(target) else f"{target * 1e12:.2f}",
                    num(r and r.energy, 1e15), num(r and r.energy_in, 1e15), num(s.area, 1, 4), num(s.width, 1, 3),
                    *[s.verdict[c] for c in CHECKS], "no" if s.infeasible else "yes",
                    "yes" if s.accepted else "no", *[num(s.times.get(k), 1, 2) for k in STAGES], s.note])
    return f.getvalue()


def write_csv(path: Path, spec: Spec, steps: list[Step], target: float) -> Path:
    return _write_atomic(path, csv_text(spec, steps, target))


def write_outputs(spec, best: Step, steps, target, src, converged, library: Path, build: Path,
                  csv_path: Path) -> dict[str, Path]:
    from ..gen.emit import write_source
    from .plot import plot_run

    cell = spec.cell
    ok = all(best.verdict[c] in ("pass", "off") for c in CHECKS)
    if not ok:      # cannot happen: only fully checked steps are accepted
        raise TosError(f"{cell}/size", f"the chosen step {best.n} did not pass every check: {best.verdict}")
    r = best.result
    figures = {"corner": spec.corner, "bench": spec.bench, "delay_s": r.delay, "delay_rise_s": r.delay_rise,
               "delay_fall_s": r.delay_fall, "target_s": target, "target_from": src,
               "energy_J": r.energy, "energy_in_J": r.energy_in, "area_um2": best.area, "width_um": best.width,
               "step": best.n, "steps": len(steps), "infeasible_steps": sum(1 for s in steps if s.infeasible),
               "converged": converged, **{k: float(v) for k, v in r.extra.items()}}
    outs = {"csv": write_csv(csv_path, spec, steps, target)}
    outs["sizes"] = write_sizes(cell, best.sizes, figures, library)
    outs["layout"] = write_source(best.geom, library / "layout" / f"{cell}.py",
                                  header=f"{best.width / tech.SITE_W:.0f} sites, sizes from library/sizes/{cell}.yaml")
    outs["plot"] = plot_run(spec, steps, target, build / "sizing" / f"{cell}.png")
    return outs


# ---------------------------------------------------------------- benchmark
def _full_model_load(corner: str) -> float:
    """Seconds to load the kit's full combined model library in one session (for comparison)."""
    from ..sim.ngspice import Session
    c = tech.CORNERS[corner]
    deck = (f"* full model load\n.lib {tech.combined_models()} {c['lib']}\n.param vdd={c['vdd']}\n"
            "X1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nX2 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "Vdd vdd 0 {vdd}\nVa a 0 0\n")
    t = time.monotonic()
    with Session(deck, "bench/full model load"):
        return time.monotonic() - t


def benchmark_text(run: Run, wall: float, full_load: float) -> str:
    import statistics as S
    steps = run.steps
    rows = []
    for k in [*STAGES, "sim_load", "step"]:
        v = [s.times[k] for s in steps if k in s.times]
        if v:
            rows.append(f"| {k} | {len(v)} | {S.mean(v):.2f} | {S.median(v):.2f} | {max(v):.2f} |")
    last = max(s.n for s in steps if s.accepted)
    sim_steps = [s.times["step"] for s in steps if s.result is not None]
    return "\n".join([
        f"## {run.cell}", "",
        f"Measured by `python -m tolerant_sizer.sizer --bench {run.cell}` (outputs under build/bench_sizer/); "
        f"{len(steps)} steps, {run.infeasible} infeasible, last improvement at step {last}, "
        f"{'converged' if run.converged else 'stopped at max_steps'}; run wall time {wall:.0f} s.",
        "DRC and extraction run side by side, so a step's wall time (`step`) is less than the sum of its stages. "
        "`openroad` and `function` run only on would-be best steps; `sim_load` is the ngspice deck + trimmed model "
        f"load inside `sim` (the kit's full combined library takes {full_load:.2f} s to load in one session).", "",
        "| stage | steps | mean s | median s | max s |", "|---|---|---|---|---|", *rows, "",
        f"Simulated steps: mean wall {sum(sim_steps) / max(len(sim_steps), 1):.2f} s per step.", ""])


def run_benchmark(cell: str, max_steps: int | None = None, library: Path = flow.LIBRARY,
                  build: Path = flow.BUILD) -> Path:
    """Size `cell` into build/bench_sizer/ and write its timing section of
    <library>/reports/bench_sizer.md (other cells' sections are kept)."""
    import re
    root = Path(build) / "bench_sizer"
    t = time.monotonic()
    run = size_cell(cell, library=root / "library", build=root, max_steps=max_steps)
    wall = time.monotonic() - t
    section = benchmark_text(run, wall, _full_model_load(run.spec.corner))
    out = Path(library) / "reports" / "bench_sizer.md"
    head = ("# Sizer benchmark: seconds per sizing step by stage\n\n"
            "Target: a tos_ecff_1 step under 10 s. Each section is rewritten by its own run.\n\n")
    old = out.read_text() if out.is_file() else head
    parts = re.split(r"(?m)^(?=## )", old)
    keep = [p for p in parts[1:] if not p.startswith(f"## {cell}\n")]
    return _write_atomic(out, (parts[0] or head) + "".join(sorted(keep + [section + "\n"])))
