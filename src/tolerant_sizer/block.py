"""A real block through ORFS with the library's cells (issue 8), and every check on the result.

    python -m tolerant_sizer.block all   [--design lfsr_crc] [--flop tos_sff_1]
                                         [--ref-flop sky130_fd_sc_hd__sdfxtp_1] [--cores 3]
    python -m tolerant_sizer.block route [--design ..] [--flop ..] [--workdir DIR]   # flow to detailed route

`all`: the block with FLOP through ORFS (sky130hd) to a routed final GDS; detailed-route
violations, #stdCellPinNoAp and DRT-0073 from the route log; Magic full DRC of the final GDS;
netgen LVS of Magic's extraction against the flow's powered netlist (the kit's SPICE, our CDL);
OpenSTA at tt and ss with our Liberty and the flow's parasitics; a gate-level Icarus run of the
routed netlist with our Verilog models in the flop's modes (cells/<flop>/cell.yaml) against the
RTL; the same design built with the kit's REF_FLOP for area and flop share. Report:
library/reports/block.md. Exit 1 when any check fails (the report says which), 2 on a tool error.

Work folders: build/block/<design>/<flop>/ (ORFS's results, logs and reports there; our cells'
GDS built from library/layout/ into gds/ there). Nothing of ORFS's or the kit's is copied.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, blockgen, flow, tech
from .errors import TosError
from .verify import orfs

LIB = flow.LIBRARY
_VIEWS = flow.view_files(LIB)
LEF = _VIEWS["lef"][0]
LIBERTY = {c: _VIEWS[f"liberty_{c}"][0] for c in flow.SHIPPED_CORNERS}
VERILOG = _VIEWS["verilog"][0]
REPORT = LIB / "reports" / "block.md"
WORK = flow.BUILD / "block"
KIT_LIB = {"tt": "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib"}
DEFAULT_DESIGN = "lfsr_crc"
DEFAULT_FLOP = "tos_sff_1"
DEFAULT_REF = "sky130_fd_sc_hd__sdfxtp_1"


def _cells_in(path: Path, pattern: str) -> set[str]:
    try:
        return set(re.findall(pattern, path.read_text(errors="replace"), re.M))
    except OSError as e:
        raise TosError(str(path), f"cannot read: {e}") from e


def liberty_cells(corner: str) -> set[str]:
    return flow.view_cells(f"liberty_{corner}", LIB)


def kit_lib(corner: str) -> Path:
    p = tech.pdk_root() / "libs.ref/sky130_fd_sc_hd/lib" / KIT_LIB[corner]
    if not p.is_file():
        raise TosError("environment", f"{p} does not exist")
    return p


def our_cells(des: blockgen.Design, flop: blockgen.Flop) -> list[str]:
    return sorted(set(des.cell_masters()) | ({flop.cell} if flop.ours else set()))


def require(cells: list[str], views: list[str], flop: blockgen.Flop) -> None:
    """Each of our cells the block uses must be in the registry and in each named view."""
    reg = set(flow.cells())
    for c in cells:
        if c not in reg:
            why = ""
            if (flow.CELLS_DIR / c / "placement.draft.yaml").is_file():
                why = " (it has only a draft placement: not a library cell yet, see README status)"
            raise TosError(c, f"not in the registry (no cells/{c}/placement.yaml){why}")
    for v in views:
        missing = sorted(set(cells) - flow.view_cells(v, LIB))
        if missing:
            raise TosError(str(_VIEWS[v][0].relative_to(ROOT)), f"has no {', '.join(missing)}: build it first "
                           f"({'make lef' if v == 'lef' else 'make libs' if v.startswith('liberty') else 'make verilog'})")


def dont_use(flop: blockgen.Flop) -> list[str]:
    """Our cells (only where instantiated) and the kit flop's other drives (the flops stay as written)."""
    out = set(liberty_cells("tt"))
    if not flop.ours:
        stem = flop.cell.rsplit("_", 1)[0]
        kit = _cells_in(tech.kit_lef(), r"^MACRO (\S+)")
        out |= {m for m in kit if m.rsplit("_", 1)[0] == stem and m != flop.cell}
    return sorted(out)


# ---------------------------------------------------------------- one build
@dataclass
class Build:
    design: blockgen.Design
    flop: blockgen.Flop
    workdir: Path
    config: Path
    top_v: Path
    sdc: Path
    gds: list[Path]
    tb: Path | None = None
    times: dict[str, float] = field(default_factory=dict)
    flow_run: orfs.FlowRun | None = None


def prepare(des: blockgen.Design, flop: blockgen.Flop, workdir: Path) -> Build:
    """Structural top, SDC, ORFS config, our cells' GDS (from library/layout/) and the test bench."""
    cells = our_cells(des, flop)
    require(cells, ["lef", "liberty_tt"], flop)
    if not flop.ours:
        kit = _cells_in(tech.kit_lef(), r"^MACRO (\S+)")
        if flop.cell not in kit:
            raise TosError(flop.cell, "not a macro of the kit's LEF")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    top_v = workdir / f"{des.top}.v"
    top_v.write_text(blockgen.top_verilog(des, flop))
    sdc = workdir / "constraint.sdc"
    sdc.write_text(blockgen.sdc_text(des, flop))
    gds = [flow.write_gds(c, out=workdir / "gds" / f"{c}.gds") for c in cells]
    cfg = blockgen.fill_template(des.dir / "config.mk.in", {
        "TOP": des.top, "VERILOG_FILES": f"{top_v} {des.logic_file.resolve()}", "SDC_FILE": sdc,
        "ADDITIONAL_LEFS": LEF, "ADDITIONAL_LIBS": LIBERTY["tt"], "ADDITIONAL_GDS": " ".join(map(str, gds)),
        "DONT_USE_CELLS": " ".join(dont_use(flop)),
        "CORE_UTILIZATION": des.flow.get("core_utilization", 35), "PLACE_DENSITY": des.flow.get("place_density", 0.55)})
    config = workdir / "config.mk"
    config.write_text(cfg)
    b = Build(des, flop, workdir, config, top_v, sdc, gds)
    if flop.ours:
        b.tb = workdir / "tb.v"
        b.tb.write_text(blockgen.testbench(des, flop, sim_modes(flop)))
    return b


def sim_modes(flop: blockgen.Flop) -> list[str]:
    """The modes the gate-level run covers: normal, test, economy, as far as the flop has them."""
    return [m for m in ("normal", "test", "economy") if m in flop.modes]


def run_flow(b: Build, target: str, cores: int) -> orfs.FlowRun:
    t0 = time.monotonic()
    b.flow_run = orfs.run_flow(b.config, b.workdir, b.design.top, target, cores)
    b.times[f"ORFS to {target}"] = time.monotonic() - t0
    return b.flow_run


def final_gds(b: Build) -> Path:
    p = b.flow_run.results() / "6_final.gds"
    if not p.is_file():
        raise TosError(b.design.top, f"no final GDS {p}")
    return p


@dataclass
class BlockDrc:
    count: int
    located: list[tuple[str, tuple[float, float, float, float], list[tuple[str, str]]]]  # rule, box, instances
    report: Path

    @property
    def ok(self) -> bool:
        return self.count == 0


def check_drc(b: Build) -> BlockDrc:
    """Magic full DRC of the final GDS; each error box with the instance(s) it falls in."""
    from .verify import magic
    r = magic.drc_top(final_gds(b), b.design.top, b.workdir / "signoff" / "drc", timeout=7200)
    located = []
    if r.count:
        p = orfs.placement(b.flow_run.results() / "6_final.odb", b.workdir / "signoff" / "drc_locate")
        for rule, boxes in r.errors:
            for (x0, y0, x1, y1) in boxes:
                located.append((rule, (x0, y0, x1, y1), p.at((x0 + x1) / 2, (y0 + y1) / 2)))
    return BlockDrc(r.count, located, r.report)


def lef_cut_audit(b: Build) -> dict[str, tuple[int, int]]:
    """For each of our cells in the block: mcon cuts drawn in its GDS, and mcon rectangles that
    tos.lef declares for it (pin ports or OBS). A router sees only the declared ones."""
    import klayout.db as kdb
    text = LEF.read_text()
    out = {}
    for gds in b.gds:
        cell = gds.stem
        lay = kdb.Layout()
        lay.read(str(gds))
        li = lay.find_layer(*tech.LAYER.mcon)
        drawn = 0 if li is None else kdb.Region(lay.cell(cell).begin_shapes_rec(li)).merged().count()
        m = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}", text, re.M | re.S)
        if not m:
            raise TosError(str(LEF), f"no MACRO {cell}")
        declared = 0
        for blk in re.finditer(r"LAYER (\S+) ;\n((?:\s+RECT[^\n]*\n)*)", m.group(1)):
            if blk.group(1) == "mcon":
                declared += blk.group(2).count("RECT")
        out[cell] = (drawn, declared)
    return out


def check_lvs(b: Build):
    from .verify import magic, netgen
    work = b.workdir / "signoff"
    powered = orfs.powered_netlist(b.flow_run.results() / "6_final.odb", work / "powered" / f"{b.design.top}.pwr.v")
    spice = magic.extract_block(final_gds(b), b.design.top, work / "extract", timeout=7200)
    libs = [tech.kit_spice()] + [flow.reference_cdl(c, work / "cdl") for c in our_cells(b.design, b.flop)]
    return netgen.lvs_block(spice, b.design.top, powered, libs, work / "lvs")


@dataclass
class Control:
    """A planted fault in a copy of the block's result: the check must catch it."""
    what: str
    caught: bool
    detail: str

    @property
    def ok(self) -> bool:
        return self.caught


def drc_control(b: Build) -> Control:
    """The final GDS with a 0.10 x 0.10 um met1 square (narrower than met1's minimum width) in the
    die's empty lower-left corner: Magic's full DRC must count more errors than on the clean GDS."""
    import klayout.db as kdb
    from .verify import magic
    work = b.workdir / "signoff" / "drc_control"
    work.mkdir(parents=True, exist_ok=True)
    lay = kdb.Layout()
    lay.read(str(final_gds(b)))
    top = lay.cell(b.design.top)
    li = lay.layer(*tech.LAYER.met1)
    x, y = 0.30, 0.30
    top.shapes(li).insert(kdb.DBox(x, y, x + 0.10, y + 0.10))
    planted = work / f"{b.design.top}.planted.gds"
    lay.write(str(planted))
    r = magic.drc_top(planted, b.design.top, work, timeout=7200)
    near = [w for w, boxes in r.errors for (x0, y0, x1, y1) in boxes if x0 <= x + 0.2 and y0 <= y + 0.2]
    return Control("met1 square 0.10 um at (0.30, 0.30)", bool(near),
                   f"{r.count} errors; at the square: {sorted(set(near)) or 'none'}")


def swap_d_nets(text: str, flop: blockgen.Flop, pair: tuple[str, str], where: str) -> str:
    """A netlist (Verilog) with the D nets of two flop instances exchanged."""
    d = flop.pins["D"]
    nets = []
    for inst in pair:
        m = re.search(rf"^\s*{flop.cell}\s+{inst}\s*\((.*?)\);", text, re.M | re.S)
        pin = m and re.search(rf"\.{d}\(([^)]*)\)", m.group(1))
        if not pin:
            raise TosError(where, f"no instance {inst} of {flop.cell} with pin {d}")
        nets.append((m.start(1), m.end(1), m.group(1), pin.group(1)))
    out, last = [], 0
    for (s0, s1, body, _), other in zip(nets, [nets[1][3], nets[0][3]]):
        out += [text[last:s0], re.sub(rf"\.{d}\([^)]*\)", lambda _m, o=other: f".{d}({o})", body)]
        last = s1
    out.append(text[last:])
    return "".join(out)


def sim_control(b: Build) -> Control:
    """The routed netlist with the D nets of ff_20 and ff_21 swapped: the gate-level bench must
    report mismatches."""
    from .verify import icarus
    res = b.flow_run.results()
    work = b.workdir / "signoff" / "sim_control"
    work.mkdir(parents=True, exist_ok=True)
    planted = work / "6_final.planted.v"
    planted.write_text(swap_d_nets((res / "6_final.v").read_text(), b.flop, ("ff_20", "ff_21"), str(res / "6_final.v")))
    srcs = [b.tb, planted, b.design.rtl_file.resolve(), b.design.logic_file.resolve(), VERILOG, *icarus.kit_verilog()]
    r = icarus.simulate(srcs, "tb", work, sim_modes(b.flop))
    return Control("D nets of ff_20 and ff_21 swapped in the routed netlist", r.errors > 0,
                   "; ".join(f"{m}: {e} mismatches" for m, (_, e) in r.modes.items()))


def lvs_control(b: Build, lvs_work: Path) -> Control:
    """The powered netlist with two flops' D nets swapped, against the same extraction: netgen
    must not match."""
    from .verify import netgen
    ref = lvs_work / "reference.v"
    layout = lvs_work / "layout.spice"
    if not ref.is_file() or not layout.is_file():
        raise TosError(b.design.top, f"no LVS inputs in {lvs_work}: run the LVS step first")
    planted = lvs_work.parent / "lvs_control" / "planted.v"
    planted.parent.mkdir(parents=True, exist_ok=True)
    planted.write_text(swap_d_nets(ref.read_text(), b.flop, ("ff_20", "ff_21"), str(ref)))
    libs = sorted(lvs_work.glob("lib*_*.spice"))
    r = netgen.lvs_block(layout, b.design.top, planted, libs, planted.parent)
    return Control(f"D nets of ff_20 and ff_21 swapped in the powered netlist", not r.ok, r.summary)


def check_sta(b: Build, corner: str):
    from .verify import sta
    res = b.flow_run.results()
    spef = res / "6_final.spef"
    ours = [LIBERTY[corner]]
    return sta.run_sta(corner, [kit_lib(corner), *ours], res / "6_final.v", b.design.top, res / "6_final.sdc",
                       spef if spef.is_file() else None, b.workdir / "signoff" / "sta")


def check_sim(b: Build):
    from .verify import icarus
    if b.tb is None:
        raise TosError(b.flop.cell, "no gate-level bench: it covers our scan flops (sff, ecff) only")
    require(our_cells(b.design, b.flop), ["verilog"], b.flop)
    res = b.flow_run.results()
    srcs = [b.tb, res / "6_final.v", b.design.rtl_file.resolve(), b.design.logic_file.resolve(), VERILOG,
            *icarus.kit_verilog()]
    return icarus.simulate(srcs, "tb", b.workdir / "signoff" / "sim", sim_modes(b.flop))


@dataclass
class Area:
    die: float
    core: float
    cells: float          # every instance but fill, decap and tap cells
    flops: float
    n_flops: int
    taps: float
    decap_fill: float
    ours: float           # our cells besides the flops (maj3, cel2i)
    masters: dict


def area(b: Build) -> Area:
    p = orfs.placement(b.flow_run.results() / "6_final.odb", b.workdir / "signoff" / "area")
    a = Area(p.die_um2, p.core_um2, 0.0, 0.0, 0, 0.0, 0.0, 0.0, p.masters)
    for m, (n, one) in p.masters.items():
        tot = n * one
        if m == b.flop.cell:
            a.flops += tot
            a.n_flops += n
        if re.search(r"__tapvpwrvgnd_", m):
            a.taps += tot
        elif re.search(r"__(fill|decap)", m):
            a.decap_fill += tot
        else:
            a.cells += tot
            if m.startswith("tos_") and m != b.flop.cell:
                a.ours += tot
    if a.n_flops != b.design.n:
        raise TosError(b.design.top, f"{a.n_flops} instances of {b.flop.cell} in the routed design, "
                       f"expected {b.design.n}")
    return a


# ---------------------------------------------------------------- the whole run
@dataclass
class Outcome:
    name: str
    ok: bool | None          # None: the step raised
    value: object = None
    error: str = ""
    seconds: float = 0.0


def _step(out: dict, name: str, fn, okf=lambda v: bool(getattr(v, "ok", True))):
    t0 = time.monotonic()
    print(f"[block] {name} ...", flush=True)
    try:
        v = fn()
        o = Outcome(name, bool(okf(v)), v, seconds=time.monotonic() - t0)
    except TosError as e:
        o = Outcome(name, None, None, str(e), time.monotonic() - t0)
    except Exception as e:     # a bug: recorded, and the run goes on to report it
        o = Outcome(name, None, None, f"{type(e).__name__}: {e}\n{traceback.format_exc()}", time.monotonic() - t0)
    out[name] = o
    state = "ok" if o.ok else ("FAIL" if o.ok is False else "ERROR")
    print(f"[block] {name}: {state} ({o.seconds:.0f} s){' ' + o.error.splitlines()[0] if o.error else ''}", flush=True)
    return o


def run_all(design: str, flop_name: str, ref_name: str, cores: int, report: Path = REPORT) -> int:
    t_all = time.monotonic()
    des = blockgen.load_design(design)
    flop, ref = blockgen.load_flop(flop_name), blockgen.load_flop(ref_name)
    out: dict[str, Outcome] = {}
    main = _step(out, "prepare", lambda: prepare(des, flop, WORK / design / flop.cell)).value
    if main:
        fr = _step(out, "flow", lambda: run_flow(main, "finish", cores)).value
        if fr:
            _step(out, "route", lambda: orfs.route_result(fr))
            _step(out, "drc", lambda: check_drc(main))
            _step(out, "lef_cuts", lambda: lef_cut_audit(main), lambda a: True)   # a diagnosis, not a check
            _step(out, "lvs", lambda: check_lvs(main))
            _step(out, "drc_control", lambda: drc_control(main))
            if out["lvs"].value is not None:
                _step(out, "lvs_control", lambda: lvs_control(main, main.workdir / "signoff" / "lvs"))
            _step(out, "sta_tt", lambda: check_sta(main, "tt"), lambda r: r.met)
            _step(out, "sta_ss", lambda: check_sta(main, "ss"), lambda r: r.met)
            _step(out, "sim", lambda: check_sim(main))
            if out["sim"].value is not None:
                _step(out, "sim_control", lambda: sim_control(main))
            _step(out, "area", lambda: area(main), lambda a: True)
    rb = _step(out, "ref_prepare", lambda: prepare(des, ref, WORK / design / ref.cell)).value
    if rb:
        rr = _step(out, "ref_flow", lambda: run_flow(rb, "finish", cores)).value
        if rr:
            _step(out, "ref_route", lambda: orfs.route_result(rr))
            _step(out, "ref_sta_tt", lambda: check_sta(rb, "tt"), lambda r: r.met)
            _step(out, "ref_area", lambda: area(rb), lambda a: True)
    wall = time.monotonic() - t_all
    path = write_report(des, flop, ref, main, rb, out, wall, cores, report)
    print(f"[block] report: {path} ({wall:.0f} s)")
    bad = [o for o in out.values() if not o.ok]
    for o in bad:
        print(f"[block] {o.name}: {'FAIL' if o.ok is False else 'ERROR ' + o.error.splitlines()[0]}", file=sys.stderr)
    if any(o.ok is None for o in bad):
        return 2
    return 1 if bad else 0


# ---------------------------------------------------------------- report
def _f(x, nd=3) -> str:
    return "-" if x is None else f"{x:.{nd}f}"


def _verdict(o: Outcome | None) -> str:
    if o is None:
        return "not run"
    if o.ok is None:
        return "ERROR: " + o.error.splitlines()[0]
    return "PASS" if o.ok else "FAIL"


def _lvs_figures(r) -> str:
    """The top-level comparison's final words and its device and net counts."""
    text = r.report.read_text(errors="replace")
    dev = re.findall(r"^Number of devices: (\d+)\s*\|Number of devices: (\d+)", text, re.M)
    nets = re.findall(r"^Number of nets: (\d+)\s*\|Number of nets: (\d+)", text, re.M)
    out = r.summary.rstrip(" .") + (", property errors" if r.property_errors else "")
    if dev:
        out += f"; top level: devices {dev[-1][0]} / {dev[-1][1]}"
    if nets:
        out += f", nets {nets[-1][0]} / {nets[-1][1]}"
    return out + " (layout / netlist)"


def write_report(des, flop, ref, main: Build | None, rb: Build | None, out: dict, wall: float, cores: int,
                 path: Path) -> Path:
    g = out.get
    L = [f"# Block {des.name} through ORFS (sky130hd) with the library's cells", "",
         f"Written by `make block` (tolerant_sizer.block); design in `blocks/{des.name}/`, work in "
         f"`build/block/{des.name}/` (not committed).", ""]
    if flop.cell == "tos_sff_1":
        L += ["**Stand-in flop.** Every flop of this block is `tos_sff_1`, the reference scan flop (the paper's MSFF), "
              "not an error-correcting `tos_ecff_1`/`_2`: the EC flops do not fit a sky130hd row between the flow's "
              "taps yet (85 sites against 59; README status), so they are not library cells. The pipeline takes the "
              "flop as a parameter (`make block FLOP=tos_ecff_1` once it is in the registry, with its economy mode "
              "from its cell.yaml). Issue 8 stays open until the block runs with the EC flops.", ""]
    n_ctl = ", ".join(flop.port(p) for p in flop.controls)
    L += ["## Design", "",
          f"- {des.n} flops (`{flop.cell}`, pins and modes from `{flop.source}`), scan chain si -> ff_0 -> ... -> "
          f"ff_{des.n - 1} -> so (SO -> SI), scan controls {n_ctl} as top-level inputs",
          f"- logic `{des.logic_file.name}` (LFSR, CRC-16/CCITT, counter, output register; left to synthesis), "
          f"our cells: " + ", ".join(f"{c['name']} ({c['cell']})" for c in des.cells),
          f"- clock period {des.period_ns:g} ns (`constraint.sdc.in`; scan controls held at the flop's normal-mode values)",
          f"- ORFS: core utilization {des.flow.get('core_utilization')} %, place density {des.flow.get('place_density')}, "
          f"our LEF, tt Liberty and GDS (built from `library/layout/` at run time) added; kit tap cells as the flow "
          f"places them", ""]
    L += ["## Checks", "", "| check | result | figures |", "|---|---|---|"]
    o = g("route")
    if o and o.value:
        r = o.value
        L.append(f"| detailed route | {_verdict(o)} | violations {r.violations}, #stdCellPinNoAp {r.no_ap}, "
                 f"#stdCellValidViaAp {r.valid_via_ap}, DRT-0073 {'yes' if r.drt_0073 else 'no'}, "
                 f"markers in 5_route_drc.rpt {r.drc_report_markers} |")
    else:
        L.append(f"| detailed route | {_verdict(o)} | |")
    o = g("drc")
    if o and o.value:
        where = "; ".join(f"{rule} at ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) in "
                          + (", ".join(f"{n} ({m})" for n, m in insts) or "no instance")
                          for rule, (x0, y0, x1, y1), insts in o.value.located[:8])
        L.append(f"| Magic full DRC, final GDS (flattened) | {_verdict(o)} | {o.value.count} errors"
                 f"{': ' + where if where else ''} |")
    else:
        L.append(f"| Magic full DRC, final GDS | {_verdict(o)} | |")
    o = g("lef_cuts")
    if o and o.value:
        L.append(f"| diagnosis: our cells' mcon cuts that tos.lef declares (the router sees only those) | - | "
                 + ", ".join(f"{c}: {n} of {d}" for c, (d, n) in o.value.items()) + " |")
    o = g("lvs")
    L.append(f"| netgen LVS: Magic extraction vs the flow's powered netlist (kit SPICE, our CDL) | {_verdict(o)} | "
             f"{_lvs_figures(o.value) if o and o.value else ''} |")
    for key, what in (("drc_control", "planted DRC fault caught"), ("lvs_control", "planted LVS fault caught"),
                      ("sim_control", "planted netlist fault caught by the gate-level bench")):
        o = g(key)
        L.append(f"| {what} | {_verdict(o)} | {o.value.what}: {o.value.detail} |" if o and o.value else
                 f"| {what} | {_verdict(o)} | |")
    for c in ("tt", "ss"):
        o = g(f"sta_{c}")
        if o and o.value:
            r = o.value
            L.append(f"| OpenSTA {c} ({KIT_LIB[c]} + {LIBERTY[c].name}, 6_final.spef) | {_verdict(o)} | period "
                     f"{r.period_ns:g} ns: setup WNS {_f(r.setup_ws)} ns (TNS {_f(r.setup_tns)}), hold WNS "
                     f"{_f(r.hold_ws)} ns (TNS {_f(r.hold_tns)}); period - setup WNS {_f(r.min_period_ns)} ns; register-to-register "
                     f"worst setup slack {_f(r.r2r_ws)} ns ({r.r2r_path}), so a {_f(r.r2r_min_period_ns)} ns period for those; "
                     f"slew/cap violations {r.slew_violations}/{r.cap_violations}; unannotated drivers {r.unannotated} |")
        else:
            L.append(f"| OpenSTA {c} | {_verdict(o)} | |")
    o = g("sim")
    if o and o.value:
        r = o.value
        figs = "; ".join(f"{m}: {c} checks, {e} mismatches" for m, (c, e) in r.modes.items())
        L.append(f"| Icarus gate-level, routed netlist vs RTL | {_verdict(o)} | {figs} |")
    else:
        L.append(f"| Icarus gate-level, routed netlist vs RTL | {_verdict(o)} | |")
    missing = [m for m in ("normal", "test", "economy") if m not in flop.modes]
    if missing:
        L.append(f"| modes not simulated | - | {', '.join(missing)}: `{flop.cell}` has no such mode "
                 f"(its cell.yaml lists {', '.join(flop.modes)}) |")
    L.append("")
    if g("sta_tt") and g("sta_tt").value:
        L += ["Critical setup path (tt): `" + g("sta_tt").value.critical + "`; "
              + ("ss: `" + g("sta_ss").value.critical + "`" if g("sta_ss") and g("sta_ss").value else ""), ""]
    a, ra = (g("area").value if g("area") else None), (g("ref_area").value if g("ref_area") else None)
    L += ["## Area against the same design with the kit's scan flop", "",
          f"| | `{flop.cell}` | `{ref.cell}` |", "|---|---|---|"]

    def row(name, fn, nd=1):
        L.append(f"| {name} | {fn(a) if a else '-'} | {fn(ra) if ra else '-'} |")
    row("die area (um^2)", lambda x: f"{x.die:.1f}")
    row("core area (um^2)", lambda x: f"{x.core:.1f}")
    row("cell area, taps/fill/decap excluded (um^2)", lambda x: f"{x.cells:.1f}")
    row("flops", lambda x: f"{x.n_flops} x {x.flops / x.n_flops:.2f} = {x.flops:.1f} um^2")
    row("flop share of the cell area", lambda x: f"{100 * x.flops / x.cells:.1f} %")
    row("flop share of the core area", lambda x: f"{100 * x.flops / x.core:.1f} %")
    row("our maj3/cel2i cells (um^2)", lambda x: f"{x.ours:.1f}")
    row("tap cells (um^2)", lambda x: f"{x.taps:.1f}")
    row("instances (all)", lambda x: f"{sum(n for n, _ in x.masters.values())}")
    if a and ra:
        L += ["", f"Cell area ratio {a.cells / ra.cells:.2f}x, core area ratio {a.core / ra.core:.2f}x "
              f"(same logic, same utilization target; the flop alone {a.flops / a.n_flops:.2f} against "
              f"{ra.flops / ra.n_flops:.2f} um^2)."]
    o = g("ref_route")
    rs = g("ref_sta_tt")
    L += ["", f"Reference build: detailed route {_verdict(o)}"
          + (f" (violations {o.value.violations}, #stdCellPinNoAp {o.value.no_ap})" if o and o.value else "")
          + (f"; OpenSTA tt setup WNS {_f(rs.value.setup_ws)} ns, hold WNS {_f(rs.value.hold_ws)} ns, "
             f"register-to-register worst setup slack {_f(rs.value.r2r_ws)} ns ({rs.value.r2r_path})"
             if rs and rs.value else "") + ".", ""]
    L += ["## Wall time", "", "| step | seconds |", "|---|---|"]
    L += [f"| {k} | {v.seconds:.0f} |" for k, v in out.items()]
    L += [f"| all | {wall:.0f} |", "", f"ORFS ran with NUM_CORES={cores} on a {os.cpu_count()}-core machine shared with "
          f"other work (load average at the end {os.getloadavg()[0]:.1f}); the other steps are single-threaded."]
    errs = [o for o in out.values() if o.ok is None]
    if errs:
        L += ["", "## Errors", ""] + [f"- {o.name}: {o.error.splitlines()[0]}" for o in errs]
    L.append("")
    from .atomic import write_text_atomic
    return write_text_atomic(path, "\n".join(L))


def run_route(design: str, flop_name: str, workdir: Path, cores: int) -> tuple[Build, orfs.RouteResult]:
    """The CI-sized run: the block through ORFS to detailed route, and the route log's figures."""
    des = blockgen.load_design(design)
    flop = blockgen.load_flop(flop_name)
    b = prepare(des, flop, workdir)
    fr = run_flow(b, "route", cores)
    return b, orfs.route_result(fr)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tolerant_sizer.block")
    ap.add_argument("step", choices=["all", "route"])
    ap.add_argument("--design", default=DEFAULT_DESIGN)
    ap.add_argument("--flop", default=DEFAULT_FLOP)
    ap.add_argument("--ref-flop", default=DEFAULT_REF)
    ap.add_argument("--cores", type=int, default=orfs.MAX_CORES)
    ap.add_argument("--workdir", type=Path, help="route: work folder (default build/block/<design>/<flop>)")
    a = ap.parse_args(argv)
    try:
        if a.step == "all":
            return run_all(a.design, a.flop, a.ref_flop, a.cores)
        b, r = run_route(a.design, a.flop, a.workdir or WORK / a.design / a.flop, a.cores)
        print(f"[block] route: violations={r.violations} #stdCellPinNoAp={r.no_ap} DRT-0073={'yes' if r.drt_0073 else 'no'} "
              f"({b.times['ORFS to route']:.0f} s)")
        return 0 if r.ok else 1
    except TosError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
