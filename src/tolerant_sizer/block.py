"""A real block through ORFS with the library's cells (issue 8), and every check on the result.

    python -m tolerant_sizer.block all   [--design lfsr_crc] [--flop tos_sff_1]
                                         [--ref-flop sky130_fd_sc_hd__sdfxtp_1] [--cores 3] [--jobs 2]
    python -m tolerant_sizer.block check [--design ..] [--flop ..] [--workdir DIR]

`all`: the utilisation sweep of the design (design.yaml flow.utilisation_sweep). At each
CORE_UTILIZATION the block goes through ORFS (sky130hd) to a routed final GDS, and closes when
(CLOSING) detailed route has no violation, no #stdCellPinNoAp and no DRT-0073, Magic's full DRC of
the final GDS is clean, the kit's KLayout deck reports no violation on it (the final GDS with metal
drawn under each top-level pin: draw_pin_metal), netgen LVS of Magic's extraction matches the flow's powered netlist (the
kit's SPICE, our CDL), and OpenSTA at tt and ss with our Liberty and the flow's parasitics is
clean. At the highest utilisation that closes: planted DRC (Magic; KLayout's m3.6 just past its
limit), LVS, timing and netlist faults that the checks must catch, a gate-level Icarus run of the routed netlist with our Verilog models in the
flop's modes (cells/<flop>/cell.yaml) against the RTL, and the same design with the kit's REF_FLOP
for area. Report: library/reports/block.md. Exit 1 when no point closes or a check there fails, 2
on a tool error.
`check`: the block at the highest closing utilisation the report gives, every check of `all` there.

Work folders: build/block/<design>/<flop>/u<utilisation>/ (ORFS's results, logs and reports there;
our cells' GDS built from library/layout/ into gds/ there). Nothing of ORFS's or the kit's is copied.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
import traceback
from dataclasses import dataclass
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
    utilisation: int
    tb: Path | None = None
    flow_run: orfs.FlowRun | None = None


def prepare(des: blockgen.Design, flop: blockgen.Flop, workdir: Path, utilisation: int) -> Build:
    """Structural top, SDC, ORFS config at CORE_UTILIZATION `utilisation` (%), our cells' GDS (from
    library/layout/) and the test bench."""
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
        "CORE_UTILIZATION": utilisation, "PLACE_DENSITY_LB_ADDON": des.place_density_lb_addon})
    config = workdir / "config.mk"
    config.write_text(cfg)
    b = Build(des, flop, workdir, config, top_v, sdc, gds, utilisation)
    if flop.ours:
        b.tb = workdir / "tb.v"
        b.tb.write_text(blockgen.testbench(des, flop, sim_modes(flop)))
    return b


def sim_modes(flop: blockgen.Flop) -> list[str]:
    """The modes the gate-level run covers: normal, test, economy, as far as the flop has them."""
    return [m for m in ("normal", "test", "economy") if m in flop.modes]


def run_flow(b: Build, target: str, cores: int) -> orfs.FlowRun:
    b.flow_run = orfs.run_flow(b.config, b.workdir, b.design.top, target, cores)
    if target == "finish":
        draw_pin_metal(final_gds(b), b.design.top)
    return b.flow_run


PIN_METALS = ("li1", "met1", "met2", "met3", "met4", "met5")   # tech.LAYER names: <m> drawing, <m>_pin


def draw_pin_metal(gds: Path, top: str) -> int:
    """Metal under the top cell's pins: ORFS's GDS merge writes a top-level (DEF) pin on the pin
    purpose only (met3.pin, 70/16), and the kit's KLayout deck, like the mask, takes metal from the
    drawing purpose (70/20) alone (Magic's tech reads both into metal): a via landing on a short route
    stub beside the pin was a met3 island under m3.6's area (issue 48). Each pin shape not already
    covered is drawn on its metal's drawing layer; the GDS is rewritten only when one was added.
    Returns the number of shapes added."""
    import klayout.db as kdb
    lay = kdb.Layout()
    lay.read(str(gds))
    cell = lay.cell(top)
    if cell is None:
        raise TosError(str(gds), f"no top cell {top}")
    added = 0
    for m in PIN_METALS:
        pin = lay.find_layer(*getattr(tech.LAYER, f"{m}_pin"))
        if pin is None:
            continue
        drawn = lay.layer(*getattr(tech.LAYER, m))
        missing = kdb.Region(cell.shapes(pin)) - kdb.Region(cell.begin_shapes_rec(drawn))
        if not missing.is_empty():
            cell.shapes(drawn).insert(missing)
            added += missing.count()
    if added:
        part = gds.with_name(gds.name + ".part.gds")
        lay.write(str(part))
        part.replace(gds)
    return added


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


def check_klayout(b: Build):
    """The kit's KLayout deck (FEOL, BEOL, OFFGRID) on the final GDS: a DeckResult, ok when no rule
    is broken and every section ran."""
    from .verify import klayout_deck
    return klayout_deck.run_deck(final_gds(b), b.design.top, b.workdir / "signoff" / "klayout",
                                 where=f"{b.design.top}/klayout drc")


def _clear_spot(lay, top, layer: tuple[int, int], size: float, keep: float) -> tuple[float, float]:
    """Lower-left corner (um) of a size x size box inside the top cell's outline whose surroundings
    `keep` um wide hold no shape of `layer`: the lowest, then leftmost such place."""
    import klayout.db as kdb
    cell = lay.cell(top)
    li = lay.find_layer(*layer)
    used = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
    dbu = lay.dbu
    margin, half = int(round(keep / dbu)), int(round(size / dbu)) // 2 + 1
    # where the box's centre may go: the outline and the used shapes' surroundings, less half the box
    free = (kdb.Region(cell.bbox()).sized(-margin) - used.sized(margin)).sized(-half)
    spots = sorted((b.bottom, b.left) for b in (p.bbox() for p in free.decompose_convex().each()))
    if not spots:
        raise TosError(top, f"no place {keep} um clear of layer {layer} for a planted shape")
    y, x = spots[0]
    return tech.snap(x * dbu - size / 2 + tech.MFG), tech.snap(y * dbu - size / 2 + tech.MFG)


def klayout_control(b: Build, base) -> Control:
    """Two met3 squares planted, apart, in a clear part of the final GDS: one a grid step under
    m3.6's minimum area, one a grid step over it. The kit's deck must report exactly one violation
    more than on the clean GDS (`base`), and that one an m3.6."""
    import math
    import klayout.db as kdb
    from .verify import klayout_deck
    work = b.workdir / "signoff" / "klayout_control"
    work.mkdir(parents=True, exist_ok=True)
    g, r3 = tech.MFG, tech.rules.met3
    side = math.sqrt(r3.min_area)
    under = math.floor(side / g) * g            # under*under < min_area
    over = (math.floor(side / g) + 1) * g        # over*over >= min_area
    if not (under * under < r3.min_area <= over * over and under >= r3.width):
        raise TosError(b.design.top, f"cannot make met3 squares around m3.6's {r3.min_area} um^2")
    lay = kdb.Layout()
    lay.read(str(final_gds(b)))
    x, y = _clear_spot(lay, b.design.top, tech.LAYER.met3, 2 * over + 2 * r3.space, 2 * r3.space)
    li = lay.layer(*tech.LAYER.met3)
    top = lay.cell(b.design.top)
    top.shapes(li).insert(kdb.DBox(x, y, x + under, y + under))
    x2 = x + over + 2 * r3.space
    top.shapes(li).insert(kdb.DBox(x2, y, x2 + over, y + over))
    planted = work / f"{b.design.top}.planted.gds"
    lay.write(str(planted))
    r = klayout_deck.run_deck(planted, b.design.top, work, where=f"{b.design.top}/klayout control")
    added = {k: v - base.items.get(k, 0) for k, v in r.items.items() if v != base.items.get(k, 0)}
    caught = added == {"m3.6": 1} and not r.not_run
    return Control(f"met3 squares {under:.3f} um (under m3.6's {r3.min_area} um^2) and {over:.3f} um (over) "
                   f"at ({x:.2f}, {y:.2f})", caught,
                   f"{r.count} violations, {base.count} on the clean GDS; added: "
                   + (", ".join(f"{k} {v:+d}" for k, v in sorted(added.items())) or "none")
                   + ("; sections not run: " + "; ".join(r.not_run) if r.not_run else ""))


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


def check_sta(b: Build, corner: str, sdc: Path | None = None, workdir: Path | None = None):
    """OpenSTA on the routed netlist with the kit's and our Liberty at `corner`, the flow's
    parasitics and its final SDC (or `sdc`)."""
    from .verify import sta
    res = b.flow_run.results()
    spef = res / "6_final.spef"
    return sta.run_sta(corner, [kit_lib(corner), LIBERTY[corner]], res / "6_final.v", b.design.top,
                       sdc or res / "6_final.sdc", spef if spef.is_file() else None,
                       workdir or b.workdir / "signoff" / "sta")


def sta_control(b: Build, base) -> Control:
    """The flow's SDC with the clock period cut to half the one the flops need at tt (flop to flop,
    `base`: the block's STA result at tt): OpenSTA must report negative setup slack."""
    res = b.flow_run.results()
    sdc = (res / "6_final.sdc").read_text()
    if base.r2r_min_period_ns is None:
        raise TosError(b.design.top, "no flop-to-flop path for the STA control")
    period = round(base.r2r_min_period_ns / 2, 3)
    planted, n = re.subn(r"^(create_clock .*-period )(\S+)", lambda m: m.group(1) + f"{period:g}", sdc, flags=re.M)
    if n != 1:
        raise TosError(str(res / "6_final.sdc"), f"{n} create_clock lines with -period: cannot plant the STA control")
    work = b.workdir / "signoff" / "sta_control"
    work.mkdir(parents=True, exist_ok=True)
    (work / "planted.sdc").write_text(planted)
    r = check_sta(b, "tt", work / "planted.sdc", work)
    return Control(f"clock period {period:g} ns (half the {base.r2r_min_period_ns:.3f} ns the flops need at tt)",
                   r.period_ns == period and r.setup_ws < 0, f"setup WNS {_f(r.setup_ws)} ns, TNS {_f(r.setup_tns)} ns")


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


def _step(out: dict, name: str, fn, okf=lambda v: bool(getattr(v, "ok", True)), tag: str = "block"):
    t0 = time.monotonic()
    print(f"[{tag}] {name} ...", flush=True)
    try:
        v = fn()
        o = Outcome(name, bool(okf(v)), v, seconds=time.monotonic() - t0)
    except TosError as e:
        o = Outcome(name, None, None, str(e), time.monotonic() - t0)
    except Exception as e:     # a bug: recorded, and the run goes on to report it
        o = Outcome(name, None, None, f"{type(e).__name__}: {e}\n{traceback.format_exc()}", time.monotonic() - t0)
    out[name] = o
    state = "ok" if o.ok else ("FAIL" if o.ok is False else "ERROR")
    print(f"[{tag}] {name}: {state} ({o.seconds:.0f} s){' ' + o.error.splitlines()[0] if o.error else ''}", flush=True)
    return o


# A utilisation closes when each of these passes: ORFS to the final GDS, detailed route clean with
# every pin accessed, Magic full DRC, the kit's KLayout deck and netgen LVS of the merged GDS,
# OpenSTA clean at each corner.
CLOSING = ("flow", "route", "drc", "klayout", "lvs", *(f"sta_{c}" for c in flow.SHIPPED_CORNERS))


@dataclass
class Point:
    """The block at one CORE_UTILIZATION, with the outcome of each step."""
    utilisation: int
    out: dict[str, Outcome]
    build: Build | None

    @property
    def closes(self) -> bool:
        return all(self.out.get(k) is not None and self.out[k].ok for k in CLOSING)

    def first_fault(self) -> str:
        """The first closing step that did not pass, and how ('' when it closes)."""
        for k in CLOSING:
            o = self.out.get(k)
            if o is None or not o.ok:
                return f"{k}: {_verdict(o)}"
        return ""


def check_point(design: str, flop_name: str, utilisation: int, cores: int, workdir: Path | None = None) -> Point:
    """The block with the flop at CORE_UTILIZATION `utilisation` through ORFS to its final GDS, and
    the checks that decide whether it closes (CLOSING), plus its area."""
    des, flop = blockgen.load_design(design), blockgen.load_flop(flop_name)
    workdir = workdir or WORK / des.name / flop.cell / f"u{utilisation}"
    out: dict[str, Outcome] = {}
    tag = f"block {flop.cell} u{utilisation}"
    b = _step(out, "prepare", lambda: prepare(des, flop, workdir, utilisation), tag=tag).value
    fr = b and _step(out, "flow", lambda: run_flow(b, "finish", cores), tag=tag).value
    if fr:
        _step(out, "route", lambda: orfs.route_result(fr), tag=tag)
        _step(out, "drc", lambda: check_drc(b), tag=tag)
        _step(out, "klayout", lambda: check_klayout(b), tag=tag)
        _step(out, "lvs", lambda: check_lvs(b), tag=tag)
        for c in flow.SHIPPED_CORNERS:
            _step(out, f"sta_{c}", lambda c=c: check_sta(b, c), lambda r: r.clean, tag=tag)
        _step(out, "area", lambda: area(b), lambda a: True, tag=tag)
    return Point(utilisation, out, b)


def extra_checks(p: Point) -> dict[str, Outcome]:
    """On a routed point: the planted faults that DRC, LVS, STA and the gate-level bench must each
    catch, the gate-level run of the routed netlist against the RTL, and the LEF cut audit."""
    b, out = p.build, {}
    tag = f"block {b.flop.cell} u{p.utilisation}"
    _step(out, "lef_cuts", lambda: lef_cut_audit(b), lambda a: True, tag=tag)   # a diagnosis, not a check
    _step(out, "drc_control", lambda: drc_control(b), tag=tag)
    if p.out.get("klayout") and p.out["klayout"].value is not None:
        _step(out, "klayout_control", lambda: klayout_control(b, p.out["klayout"].value), tag=tag)
    if p.out.get("lvs") and p.out["lvs"].value is not None:
        _step(out, "lvs_control", lambda: lvs_control(b, b.workdir / "signoff" / "lvs"), tag=tag)
    if p.out.get("sta_tt") and p.out["sta_tt"].value is not None:
        _step(out, "sta_control", lambda: sta_control(b, p.out["sta_tt"].value), tag=tag)
    _step(out, "sim", lambda: check_sim(b), tag=tag)
    if out["sim"].value is not None:
        _step(out, "sim_control", lambda: sim_control(b), tag=tag)
    return out


def check_points(design: str, flop_name: str, utilisations: list[int], cores: int, jobs: int) -> list[Point]:
    """check_point at each utilisation, `jobs` at a time (each ORFS run on `cores`)."""
    from concurrent.futures import ProcessPoolExecutor
    from itertools import repeat
    if not utilisations:
        return []
    with ProcessPoolExecutor(max(1, min(jobs, len(utilisations)))) as ex:
        return list(ex.map(check_point, repeat(design), repeat(flop_name), utilisations, repeat(cores)))


def highest_closing(points: list[Point]) -> Point | None:
    ok = [p for p in points if p.closes]
    return max(ok, key=lambda p: p.utilisation) if ok else None


def next_up(points: list[Point], best: Point) -> Point | None:
    above = [p for p in points if p.utilisation > best.utilisation]
    return min(above, key=lambda p: p.utilisation) if above else None


def sweep(design: str, flop_name: str, cores: int, jobs: int) -> list[Point]:
    """The design's sweep (from, from + step, ... to), then every 1 % between its highest closing
    point and the next point up: the points run, lowest first."""
    points = check_points(design, flop_name, blockgen.load_design(design).utilisations(), cores, jobs)
    best = highest_closing(points)
    up = best and next_up(points, best)
    if up:
        points += check_points(design, flop_name, list(range(best.utilisation + 1, up.utilisation)), cores, jobs)
    return sorted(points, key=lambda p: p.utilisation)


def run_all(design: str, flop_name: str, ref_name: str, cores: int, jobs: int, report: Path = REPORT) -> int:
    """The sweep; at its highest closing utilisation the extra checks, and the same design with the
    kit's flop for area. Exit 0 when a utilisation closes and every check there passes."""
    t_all = time.monotonic()
    des = blockgen.load_design(design)
    flop, ref = blockgen.load_flop(flop_name), blockgen.load_flop(ref_name)
    points = sweep(design, flop_name, cores, jobs)
    best = highest_closing(points)
    extra, refs = {}, []
    if best:
        extra = extra_checks(best)
        refs = reference_points(design, ref_name, best.utilisation, cores)
    refp = refs[-1] if refs else None
    wall = time.monotonic() - t_all
    path = write_report(des, flop, ref, points, best, extra, refs, wall, cores, jobs, report)
    print(f"[block] report: {path} ({wall:.0f} s)")
    if best is None:
        print(f"[block] no utilisation of {des.utilisations()} closes", file=sys.stderr)
        return 1
    bad = [o for o in extra.values() if not o.ok]
    if refp and not refp.closes:
        print(f"[block] {ref.cell} closes at no point up to {best.utilisation} %: {refp.first_fault()}", file=sys.stderr)
    for o in bad:
        print(f"[block] {o.name}: {'FAIL' if o.ok is False else 'ERROR ' + o.error.splitlines()[0]}", file=sys.stderr)
    if any(o.ok is None for o in bad):
        return 2
    return 1 if bad or (refp and not refp.closes) else 0


def faults(p: Point, extra: dict[str, Outcome]) -> list[Outcome]:
    """The closing steps and extra checks of a point that did not pass (a closing step that did not
    run counts, as an error)."""
    return [o for o in [*(p.out.get(k) or Outcome(k, None, error="not run") for k in CLOSING), *extra.values()]
            if not o.ok]


def reference_points(design: str, ref_name: str, utilisation: int, cores: int) -> list[Point]:
    """The design with the kit's flop at `utilisation`, then at each lower point of the sweep until
    one closes: the points run, the last the one compared."""
    below = [u for u in blockgen.load_design(design).utilisations() if u < utilisation]
    out = []
    for u in [utilisation, *sorted(below, reverse=True)]:
        out.append(check_point(design, ref_name, u, cores))
        if out[-1].closes:
            break
    return out


def reported_utilisation(report: Path = REPORT) -> int:
    """The highest closing CORE_UTILIZATION that the block report gives."""
    from .unmet import md_tables, number
    try:
        text = report.read_text()
    except OSError as e:
        raise TosError(str(report), f"cannot read the block report: {e} (make block)") from e
    for t in md_tables(text):
        c = t.col("highest closing")
        if c and t.rows and number(t.rows[0][c]) is not None:
            return int(number(t.rows[0][c]))
    raise TosError(str(report), "no 'highest closing' utilisation in it (make block)")


def run_check(design: str, flop_name: str, cores: int, workdir: Path | None = None) -> tuple[Point, dict]:
    """The CI-sized run: the block at the reported highest closing utilisation, every closing check
    and the extra checks."""
    p = check_point(design, flop_name, reported_utilisation(), cores, workdir)
    return p, (extra_checks(p) if p.out.get("flow") and p.out["flow"].ok else {})


# ---------------------------------------------------------------- report
def _f(x, nd=3) -> str:
    return "-" if x is None else f"{x:.{nd}f}"


def _verdict(o: Outcome | None) -> str:
    """PASS, FAIL, not run, or ERROR with the tool's own error line where it gave one."""
    if o is None:
        return "not run"
    if o.ok is None:
        tool_err = re.search(r"^\[ERROR [A-Z]+-\d+\].*$", o.error, re.M)
        return "ERROR: " + (tool_err.group(0).strip() if tool_err else o.error.splitlines()[0])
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


def _sta_figures(r) -> str:
    return (f"period {r.period_ns:g} ns: setup WNS {_f(r.setup_ws)} ns (TNS {_f(r.setup_tns)}; 0 where a latch borrows "
            f"time), hold WNS {_f(r.hold_ws)} ns (TNS {_f(r.hold_tns)}); flop-to-flop worst setup slack {_f(r.r2r_ws)} ns "
            f"({r.r2r_path}), so a {_f(r.r2r_min_period_ns)} ns period for those; slew/cap violations "
            f"{r.slew_violations}/{r.cap_violations}; unannotated drivers {r.unannotated} (partly: {r.partial})")


def _check_rows(out: dict[str, Outcome], flop) -> list[str]:
    g = out.get
    L = []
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
    o = g("klayout")
    if o and o.value:
        broken = ", ".join(f"{k} {v}" for k, v in sorted(o.value.items.items()))
        L.append(f"| the kit's KLayout deck (FEOL, BEOL, OFFGRID), final GDS | {_verdict(o)} | {o.value.count} "
                 f"violations{': ' + broken if broken else ''}"
                 f"{'; sections not run: ' + '; '.join(o.value.not_run) if o.value.not_run else ''} |")
    else:
        L.append(f"| the kit's KLayout deck, final GDS | {_verdict(o)} | |")
    o = g("lef_cuts")
    if o and o.value:
        L.append(f"| diagnosis: our cells' mcon cuts that tos.lef declares (the router sees only those) | - | "
                 + ", ".join(f"{c}: {n} of {d}" for c, (d, n) in o.value.items()) + " |")
    o = g("lvs")
    L.append(f"| netgen LVS: Magic extraction vs the flow's powered netlist (kit SPICE, our CDL) | {_verdict(o)} | "
             f"{_lvs_figures(o.value) if o and o.value else ''} |")
    for c in flow.SHIPPED_CORNERS:
        o = g(f"sta_{c}")
        L.append(f"| OpenSTA {c} ({KIT_LIB[c]} + {LIBERTY[c].name}, 6_final.spef) | {_verdict(o)} | "
                 f"{_sta_figures(o.value) if o and o.value else ''} |")
    for key, what in (("drc_control", "planted DRC fault caught"),
                      ("klayout_control", "planted m3.6 fault caught by the KLayout deck"),
                      ("lvs_control", "planted LVS fault caught"),
                      ("sta_control", "planted timing fault caught by OpenSTA"),
                      ("sim_control", "planted netlist fault caught by the gate-level bench")):
        o = g(key)
        L.append(f"| {what} | {_verdict(o)} | {o.value.what}: {o.value.detail} |" if o and o.value else
                 f"| {what} | {_verdict(o)} | |")
    o = g("sim")
    if o and o.value:
        figs = "; ".join(f"{m}: {c} checks, {e} mismatches" for m, (c, e) in o.value.modes.items())
        L.append(f"| Icarus gate-level, routed netlist vs RTL | {_verdict(o)} | {figs} |")
    else:
        L.append(f"| Icarus gate-level, routed netlist vs RTL | {_verdict(o)} | |")
    missing = [m for m in ("normal", "test", "economy") if m not in flop.modes]
    if missing:
        L.append(f"| modes not simulated | - | {', '.join(missing)}: `{flop.cell}` has no such mode "
                 f"(its cell.yaml lists {', '.join(flop.modes)}) |")
    return L


def _density(p: Point) -> str:
    fr = p.build.flow_run if p.build else None
    d = orfs.place_density(fr) if fr else None
    return _f(d) if d is not None else "-"


def write_report(des, flop, ref, points: list[Point], best: Point | None, extra: dict[str, Outcome],
                 refs: list[Point], wall: float, cores: int, jobs: int, path: Path) -> Path:
    refp = refs[-1] if refs else None
    L = [f"# Block {des.name} through ORFS (sky130hd) with the library's cells", "",
         f"Written by `make block` (tolerant_sizer.block); design in `blocks/{des.name}/`, work in "
         f"`build/block/{des.name}/` (not committed).", ""]
    if flop.cell == "tos_sff_1":
        L += ["**Stand-in flop.** Every flop of this block is `tos_sff_1`, the reference scan flop (the paper's MSFF), "
              "not an error-correcting `tos_ecff_1`/`_2`: the EC flops do not fit a sky130hd row between the flow's "
              "taps yet (README status), so they are not library cells. The pipeline takes the "
              "flop as a parameter (`make block FLOP=tos_ecff_1` once it is in the registry, with its economy mode "
              "from its cell.yaml).", ""]
    n_ctl = ", ".join(flop.port(p) for p in flop.controls)
    pts = des.utilisations()
    L += ["## Design", "",
          f"- {des.n} flops (`{flop.cell}`, pins and modes from `{flop.source}`), scan chain si -> ff_0 -> ... -> "
          f"ff_{des.n - 1} -> so (SO -> SI), scan controls {n_ctl} as top-level inputs",
          f"- logic `{des.logic_file.name}` (LFSR, CRC-16/CCITT, counter, output register; left to synthesis), "
          f"our cells: " + ", ".join(f"{c['name']} ({c['cell']})" for c in des.cells),
          f"- clock period {des.period_ns:g} ns (`constraint.sdc.in`; scan controls held at the flop's normal-mode values)",
          f"- ORFS: CORE_UTILIZATION swept from {pts[0]} to {pts[-1]} % in steps of {des.flow['utilisation_sweep']['step']}, "
          f"then every 1 % between the highest point that closes and the next one up, "
          f"PLACE_DENSITY_LB_ADDON {des.place_density_lb_addon:g}; our LEF, tt Liberty and GDS (built from "
          f"`library/layout/` at run time) added; kit tap cells as the flow places them", ""]
    L += ["## Utilisation sweep", "",
          "A utilisation closes when ORFS reaches the final GDS, detailed route has 0 violations and 0 pins without "
          "access, Magic full DRC and netgen LVS of the merged GDS pass, and OpenSTA at "
          + " and ".join(flow.SHIPPED_CORNERS) + " meets setup and hold with no slew or capacitance violation and every "
          "driver annotated.", "",
          "| CORE_UTILIZATION (%) | placement density | core area (um^2) | detailed route | Magic DRC | LVS | "
          + " | ".join(f"STA {c}" for c in flow.SHIPPED_CORNERS) + " | closes |",
          "|---|---|---|---|---|---|" + "---|" * len(flow.SHIPPED_CORNERS) + "---|"]
    for p in points:
        a = p.out.get("area")
        core = f"{a.value.core:.1f}" if a and a.value else "-"
        cells = [_verdict(p.out.get(k)) for k in ("route", "drc", "lvs", *(f"sta_{c}" for c in flow.SHIPPED_CORNERS))]
        if p.out.get("flow") and not p.out["flow"].ok:
            cells = [f"flow {_verdict(p.out['flow'])}"] + ["not run"] * (len(cells) - 1)
        L.append(f"| {p.utilisation} | {_density(p)} | {core} | " + " | ".join(c.replace("|", "/") for c in cells)
                 + f" | {'yes' if p.closes else 'no'} |")
    L.append("")
    if best:
        up = next_up(points, best)
        nxt = (f"{up.utilisation} %: {up.first_fault()}".replace("|", "/") if up else
               f"none: {best.utilisation} % is the sweep's top, a higher one was not tried")
        a = best.out["area"].value
        L += ["| highest closing CORE_UTILIZATION (%) | core area (um^2) | cell area, taps/fill/decap excluded (um^2) "
              "| the next point up |", "|---|---|---|---|",
              f"| {best.utilisation} | {a.core:.1f} | {a.cells:.1f} | {nxt} |", ""]
    else:
        L += [f"No utilisation of the sweep closes.", ""]
    L += ["## Checks", ""]
    if best:
        L += [f"At the highest closing utilisation, {best.utilisation} %.", "",
              "| check | result | figures |", "|---|---|---|"] + _check_rows({**best.out, **extra}, flop)
        sta_tt = best.out.get("sta_tt")
        if sta_tt and sta_tt.value:
            L += ["", "Critical setup path (tt): `" + sta_tt.value.critical + "`"]
    L.append("")
    a = best.out["area"].value if best else None
    ra = refp.out["area"].value if refp and refp.out.get("area") and refp.out["area"].value else None
    L += ["## Area against the same design with the kit's scan flop", "",
          f"`{flop.cell}` at CORE_UTILIZATION {best.utilisation if best else '-'} %, `{ref.cell}` at "
          f"{refp.utilisation if refp else '-'} % (the highest point of the sweep up to ours where it closes).", "",
          f"| | `{flop.cell}` | `{ref.cell}` |", "|---|---|---|"]

    def row(name, fn):
        L.append(f"| {name} | {fn(a) if a else '-'} | {fn(ra) if ra else '-'} |")
    row("die area (um^2)", lambda x: f"{x.die:.1f}")
    row("core area (um^2)", lambda x: f"{x.core:.1f}")
    row("cell area, taps/fill/decap excluded (um^2)", lambda x: f"{x.cells:.1f}")
    row("flops", lambda x: f"{x.n_flops} x {x.flops / x.n_flops:.2f} = {x.flops:.1f} um^2")
    row("flop share of the cell area", lambda x: f"{100 * x.flops / x.cells:.1f} %")
    row("flop share of the core area", lambda x: f"{100 * x.flops / x.core:.1f} %")
    row("our other cells (um^2)", lambda x: f"{x.ours:.1f}")
    row("tap cells (um^2)", lambda x: f"{x.taps:.1f}")
    row("instances (all)", lambda x: f"{sum(n for n, _ in x.masters.values())}")
    if a and ra:
        L += ["", f"Cell area ratio {a.cells / ra.cells:.2f}x, core area ratio {a.core / ra.core:.2f}x "
              f"(same logic; utilisation {best.utilisation} against {refp.utilisation} %; the flop alone {a.flops / a.n_flops:.2f} against "
              f"{ra.flops / ra.n_flops:.2f} um^2)."]
    if refp:
        rs = refp.out.get("sta_tt")
        L += ["", "Reference build: " + "; ".join(f"at {r.utilisation} % "
                                                  + ("closes" if r.closes else f"does not close ({r.first_fault()})")
                                                  for r in refs)
              + (f"; OpenSTA tt flop-to-flop worst setup slack {_f(rs.value.r2r_ws)} ns ({rs.value.r2r_path}), "
                 f"hold WNS {_f(rs.value.hold_ws)} ns" if rs and rs.value else "") + "."]
    L += ["", "## Wall time", "", "| run | seconds |", "|---|---|"]
    L += [f"| {flop.cell} at {p.utilisation} % (flow and closing checks) | {sum(o.seconds for o in p.out.values()):.0f} |"
          for p in points]
    if best:
        L.append(f"| extra checks at {best.utilisation} % | {sum(o.seconds for o in extra.values()):.0f} |")
    L += [f"| {ref.cell} at {r.utilisation} % | {sum(o.seconds for o in r.out.values()):.0f} |" for r in refs]
    L += [f"| all | {wall:.0f} |", "", f"{jobs} sweep points at a time, each ORFS run with NUM_CORES={cores}, on a "
          f"{os.cpu_count()}-core machine; the other steps are single-threaded."]
    errs = [(f"{p.utilisation} %", o) for p in ([best] if best else []) for o in p.out.values() if o.ok is None]
    errs += [("extra", o) for o in extra.values() if o.ok is None]
    errs += [(f"{ref.cell}", o) for o in (refp.out.values() if refp else []) if o.ok is None]
    if errs:
        L += ["", "## Errors", ""] + [f"- {w} {o.name}: {o.error.splitlines()[0]}" for w, o in errs]
    L.append("")
    from .atomic import write_text_atomic
    return write_text_atomic(path, "\n".join(L))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tolerant_sizer.block")
    ap.add_argument("step", choices=["all", "check"])
    ap.add_argument("--design", default=DEFAULT_DESIGN)
    ap.add_argument("--flop", default=DEFAULT_FLOP)
    ap.add_argument("--ref-flop", default=DEFAULT_REF)
    ap.add_argument("--cores", type=int, default=orfs.MAX_CORES, help="NUM_CORES of each ORFS run")
    ap.add_argument("--jobs", type=int, default=2, help="all: sweep points run at a time")
    ap.add_argument("--workdir", type=Path, help="check: work folder (default build/block/<design>/<flop>/u<N>)")
    a = ap.parse_args(argv)
    try:
        if a.step == "all":
            return run_all(a.design, a.flop, a.ref_flop, a.cores, a.jobs)
        p, extra = run_check(a.design, a.flop, a.cores, a.workdir)
    except TosError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    bad = faults(p, extra)
    for o in bad:
        print(f"[block] {o.name}: {_verdict(o)}", file=sys.stderr)
    print(f"[block] at {p.utilisation} %: {'every check passes' if not bad else f'{len(bad)} checks fail'}")
    return 2 if any(o.ok is None for o in bad) else (1 if bad else 0)


if __name__ == "__main__":
    sys.exit(main())
