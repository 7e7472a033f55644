"""The cell registry and the steps that tie inputs (cells/), code and outputs (library/, build/).

Every cell under cells/ with a CDL, a placement and a cell definition is in the registry, so
"every cell gets every check" is one loop (or one parametrised test).
"""
from __future__ import annotations

import importlib.util
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT
from .errors import TosError

CELLS_DIR = ROOT / "cells"
LIBRARY = ROOT / "library"
BUILD = ROOT / "build"
LAYOUT_DIR = LIBRARY / "layout"


def cells(cells_dir: Path = CELLS_DIR) -> list[str]:
    """The registry: every cell folder of `cells_dir` with a CDL and a placement.yaml."""
    return sorted(p.name for p in cells_dir.iterdir()
                  if p.is_dir() and (p / f"{p.name}.cdl").exists() and (p / "placement.yaml").exists())


SHIPPED_CORNERS = ("tt", "ss")      # the corners whose Liberty the library ships
_LIB_CELL = r'^\s*cell \("?([A-Za-z0-9_]+)"?\)'


def view_files(library: Path = LIBRARY) -> dict[str, tuple[Path, str]]:
    """The shipped views that name our cells: view -> (its file under `library`, the pattern whose
    group 1 is a cell's name)."""
    from .tech import CORNERS
    return {"lef": (library / "lef" / "tos.lef", r"^MACRO (\S+)"),
            **{f"liberty_{c}": (library / "liberty" / f"tos__{CORNERS[c]['liberty']}.lib", _LIB_CELL)
               for c in SHIPPED_CORNERS},
            "verilog": (library / "verilog" / "tos.v", r"^module (\S+) ")}


def view_cells(view: str, library: Path = LIBRARY) -> set[str]:
    """The cells a shipped view holds (a TosError naming the file when it cannot be read)."""
    path, pattern = view_files(library)[view]
    try:
        return set(re.findall(pattern, path.read_text(errors="replace"), re.M))
    except OSError as e:
        raise TosError(str(path), f"cannot read: {e}") from e


def cell_dir(cell: str) -> Path:
    d = CELLS_DIR / cell
    if not d.is_dir():
        raise TosError(f"{cell}", f"no such cell (no folder {d}); known: {', '.join(cells())}")
    return d


def cdl_path(cell: str) -> Path:
    return cell_dir(cell) / f"{cell}.cdl"


def cell_def(cell: str) -> dict:
    path = cell_dir(cell) / "cell.yaml"
    try:
        return yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(path), f"cannot read {cell}'s definition: {e}") from e


def function_checks(cell: str) -> list[str]:
    """The function benches a cell gets: the truth table, or its sequential modes."""
    seq = cell_def(cell).get("sequential")
    if not seq:
        return ["function"]
    kind = seq.get("kind")
    if kind == "lat2p":
        return ["lat2p"]
    checks = ["normal", "test", "chain"]
    if kind == "ecff":
        checks.append("economy")
    return checks


def run_function_check(check: str, cell: str, netlist: Path, corner: str):
    """One function bench on a netlist of the cell; returns an object with .ok and .failures."""
    from .sim import modes
    if check == "function":
        from .sim.function import check_function
        return check_function(cell, netlist, corner)
    fn = {"lat2p": lambda: modes.check_lat2p(netlist, corner, cell=cell),
          "normal": lambda: modes.check_normal(cell, netlist, corner),
          "test": lambda: modes.check_test_mode(cell, netlist, corner),
          "chain": lambda: modes.check_scan_chain(cell, netlist, corner),
          "economy": lambda: modes.check_economy(cell, netlist, corner)}
    return fn[check]()


def directions(cell: str) -> dict[str, str]:
    path = cell_dir(cell) / "cell.yaml"
    try:
        ports = yaml.safe_load(path.read_text())["ports"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise TosError(str(path), f"cannot read the ports of {cell}: {e}") from e
    m = {"input": "INPUT", "output": "OUTPUT"}
    return {p: m[d] for p, d in ports.items() if d in m}


# ---------------------------------------------------------------- layout
def generate(cell: str, sizes: dict | None = None):
    from .gen.cdl import parse_cdl
    from .gen.layout import build
    from .gen.placement import load_placement

    sub = parse_cdl(cdl_path(cell), cell)
    pl = load_placement(cell_dir(cell) / "placement.yaml", sub)
    if sizes is None:                       # the sizer's choice, when it has made one
        from .sizer.spec import load_sizes
        sizes = load_sizes(cell)
    return build(sub, pl, sizes)


def reference_cdl(cell: str, workdir: Path) -> Path:
    """The netlist LVS compares against: the sized copy when the sizer chose sizes, else cells/."""
    from .sizer.spec import reference_cdl as _ref
    return _ref(cell, workdir)


def write_layout_source(cell: str, sizes: dict | None = None, out_dir: Path = LAYOUT_DIR) -> Path:
    from .gen.emit import write_source

    g = generate(cell, sizes)   # raises before anything is written
    return write_source(g, out_dir / f"{cell}.py", header=f"{g.width / 0.46:.0f} sites")


def load_layout_module(cell: str, src_dir: Path = LAYOUT_DIR):
    path = src_dir / f"{cell}.py"
    if not path.exists():
        raise TosError(str(path), f"no layout source for {cell}: run 'make layout'")
    spec = importlib.util.spec_from_file_location(f"tos_layout_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def gds_path(cell: str) -> Path:
    return BUILD / "gds" / f"{cell}.gds"


def write_gds(cell: str, src_dir: Path = LAYOUT_DIR, out: Path | None = None) -> Path:
    from .gen.emit import write_gds as _write

    mod = load_layout_module(cell, src_dir)
    return _write(mod.cell(), out or gds_path(cell))


def lef_path(cell: str) -> Path:
    return BUILD / "lef" / f"{cell}.lef"


def write_lef(cell: str, gds: Path | None = None, out: Path | None = None) -> Path:
    from .views.lef import write_lef as _write

    return _write(gds or gds_path(cell), cell, out or lef_path(cell), directions(cell))


def write_library_lef(names: list[str], out: Path) -> Path:
    from .views.lef import write_lef_library

    return write_lef_library([lef_path(c) for c in names], out)


# ---------------------------------------------------------------- sign-off
@dataclass
class Signoff:
    cell: str
    width: float = 0.0
    drc: int | None = None
    drc_rules: list[str] = field(default_factory=list)
    lvs_ok: bool | None = None
    lvs_summary: str = ""
    access: dict[str, int] = field(default_factory=dict)          # ours: points per pin
    or_access: dict[str, int] = field(default_factory=dict)       # OpenROAD: points per pin (min over rows)
    or_no_ap: int | None = None
    or_violations: int | None = None
    or_ok: bool | None = None
    abut_drc: int | None = None
    function: dict[str, tuple[bool, list[str]]] = field(default_factory=dict)  # corner -> (ok, failures)

    @property
    def ok(self) -> bool:
        return (self.drc == 0 and bool(self.lvs_ok) and bool(self.access)
                and min(self.access.values()) >= 2 and bool(self.or_ok) and self.abut_drc == 0
                and bool(self.function) and all(ok for ok, _ in self.function.values()))

    def problems(self) -> list[str]:
        out = []
        if self.drc != 0:
            out.append(f"DRC: {self.drc} errors {self.drc_rules[:5]}")
        if not self.lvs_ok:
            out.append(f"LVS: {self.lvs_summary}")
        bad = {p: n for p, n in self.access.items() if n < 2}
        if bad or not self.access:
            out.append(f"pin access (ours): {bad or 'no pins'}")
        if not self.or_ok:
            out.append(f"OpenROAD: no_ap={self.or_no_ap} violations={self.or_violations}")
        if self.abut_drc != 0:
            out.append(f"abutment DRC: {self.abut_drc}")
        for corner, (ok, fails) in self.function.items():
            if not ok:
                out.append(f"function {corner}: {fails[:3]}")
        if not self.function:
            out.append("function: not run")
        return out


def signoff(cell: str, corners=("tt", "ss"), gds: Path | None = None, cdl: Path | None = None,
            workdir: Path | None = None, steps=("drc", "lvs", "access", "openroad", "abut", "function")) -> Signoff:
    """Run every sign-off step on one cell's GDS; each step's result is recorded, none skipped."""
    from .verify import abut, magic, netgen, openroad, pinaccess
    from .views.lef import read_cell

    gds = gds or gds_path(cell)
    work = workdir or BUILD / "signoff" / cell
    work.mkdir(parents=True, exist_ok=True)
    cdl = cdl or reference_cdl(cell, work)
    s = Signoff(cell)
    cs = read_cell(gds, cell)
    s.width = round(cs.outline.width() * cs.dbu, 3)
    if "drc" in steps:
        r = magic.drc(gds, cell, work / "drc")
        s.drc, s.drc_rules = r.count, [e[0] for e in r.errors]
    if "lvs" in steps or "function" in steps:
        spice = magic.extract_lvs(gds, cell, work / "ext")
        r = netgen.lvs(spice, cdl, cell, work / "lvs")
        s.lvs_ok, s.lvs_summary = r.ok, r.summary
    if "access" in steps:
        pts = pinaccess.check_pin_access(gds, cell)
        s.access = {p: len(v) for p, v in pts.items()}
    if "openroad" in steps:
        lef = work / "lef" / f"{cell}.lef"
        write_lef(cell, gds, lef)
        from .views.lef import write_lef_library
        lib = write_lef_library([lef], work / "lef" / f"{cell}_lib.lef")
        r = openroad.openroad_pin_access([lib], [cell], work / "openroad")
        s.or_no_ap, s.or_violations, s.or_ok = r.no_ap, r.violations, r.ok
        per: dict[str, int] = {}
        for (inst, pin), n in r.per_pin.items():
            per[pin] = min(per.get(pin, n), n)
        s.or_access = per
    if "abut" in steps:
        comp = work / "abut.gds"
        top = abut.compose_abutment(gds, cell, comp)
        s.abut_drc = magic.drc_top(comp, top, work / "abut").count
    if "function" in steps:
        rc = magic.extract_rc(gds, cell, work / "rc")
        for corner in corners:
            ok, fails = True, []
            for check in function_checks(cell):
                fr = run_function_check(check, cell, rc, corner)
                ok &= fr.ok
                fails += [f"{check}: {f}" for f in fr.failures]
            s.function[corner] = (ok, fails)
    return s


def area_um2(width: float) -> float:
    from .tech import CELL_H
    return round(width * CELL_H, 4)
