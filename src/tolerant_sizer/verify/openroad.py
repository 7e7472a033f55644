"""OpenROAD pin-access harness: can the real router reach every pin of our cells?

Each cell under test is placed twice, in an N row of one design and a mirrored FS row of
a second design run alongside, between kit cells: kit inverters drive its inputs and are driven by its outputs, a kit tap sits in
every row. OpenROAD runs pin_access, global_route and detailed_route on that design.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..errors import TosError
from . import tool

TCL_DIR = Path(__file__).parent / "tcl_or"
TIMEOUT_S = 120
DRIVER = "sky130_fd_sc_hd__inv_1"   # pins A (in) -> Y (out)
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
MARGIN_UM = 4.6                     # die margin around the rows (room for IO pins and routing)


@dataclass
class ORResult:
    no_ap: int                                  # #stdCellPinNoAp reported by pin_access
    valid_via_ap: int                           # #stdCellValidViaAp
    violations: int                             # detailed-route DRVs (-1 if it did not finish)
    drt_0073: bool                              # "No access point" error stopped the router
    per_pin: dict[tuple[str, str], int] = field(default_factory=dict)  # (inst, pin) -> access points
    errors: list[str] = field(default_factory=list)
    log: Path | None = None

    @property
    def ok(self) -> bool:
        return self.no_ap == 0 and self.violations == 0 and not self.drt_0073 and not self.errors


@dataclass
class _Macro:
    width: float
    height: float
    pins: dict[str, str]  # signal pin -> DIRECTION


def _read_macros(lef: Path, wanted: set[str]) -> dict[str, _Macro]:
    """Size and signal pins (with DIRECTION) of the wanted macros of a LEF file."""
    try:
        text = lef.read_text()
    except OSError as e:
        raise TosError(str(lef), f"cannot read LEF: {e}") from e
    out = {}
    for m in re.finditer(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", text, re.M | re.S):
        name, body = m.group(1), m.group(2)
        if name not in wanted:
            continue
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body, re.M)
        if not size:
            line = text.count("\n", 0, m.start()) + 1
            raise TosError(f"{lef}:{line}", f"MACRO {name} has no SIZE")
        pins = {}
        for p in re.finditer(r"^\s*PIN\s+(\S+)\s*\n(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
            use = re.search(r"^\s*USE\s+(\w+)", p.group(2), re.M)
            if use and use.group(1) != "SIGNAL":
                continue
            d = re.search(r"^\s*DIRECTION\s+(\w+)", p.group(2), re.M)
            pins[p.group(1)] = d.group(1) if d else "INOUT"
        out[name] = _Macro(float(size.group(1)), float(size.group(2)), pins)
    return out


def _dbu(um: float) -> int:
    return round(tech.snap(um) * 1000)


def _build_def(cells: list[str], macros: dict[str, _Macro], orient: str) -> str:
    """Harness design: cell i in row 2i+1 (FS) or 2i+2 (N); rows alternate N/FS from row 0."""
    site_w, row_h = tech.SITE_W, tech.CELL_H
    drv = macros[DRIVER]
    comps, nets, pins, rows = [], [], [], []
    row_len = 0.0
    placements = [(2 * i + (1 if orient == "FS" else 2), orient, c) for i, c in enumerate(cells)]
    n_rows = 2 * len(cells) + 3
    for r, orient, c in placements:
        m = macros[c]
        x = 0.0
        row_comps = []

        def put(name, master, width):
            nonlocal x
            row_comps.append((name, master, x))
            x += width
        tag = f"{c}_{orient}"
        put(f"tapl_{tag}", TAP, macros[TAP].width)
        for p, d in sorted(m.pins.items()):
            if d == "INPUT":
                put(f"drv_{tag}_{p}", DRIVER, drv.width)
                nets.append((f"in_{tag}_{p}", [("PIN", f"in_{tag}_{p}"), (f"drv_{tag}_{p}", "A")]))
                pins.append((f"in_{tag}_{p}", "INPUT"))
                nets.append((f"n_{tag}_{p}", [(f"drv_{tag}_{p}", "Y"), (f"dut_{tag}", p)]))
        put(f"dut_{tag}", c, m.width)
        for p, d in sorted(m.pins.items()):
            if d == "OUTPUT":
                put(f"ld_{tag}_{p}", DRIVER, drv.width)
                nets.append((f"n_{tag}_{p}", [(f"dut_{tag}", p), (f"ld_{tag}_{p}", "A")]))
                nets.append((f"out_{tag}_{p}", [(f"ld_{tag}_{p}", "Y"), ("PIN", f"out_{tag}_{p}")]))
                pins.append((f"out_{tag}_{p}", "OUTPUT"))
            elif d != "INPUT":
                nets.append((f"io_{tag}_{p}", [(f"dut_{tag}", p), ("PIN", f"io_{tag}_{p}")]))
                pins.append((f"io_{tag}_{p}", "INOUT"))
        put(f"tapr_{tag}", TAP, macros[TAP].width)
        row_len = max(row_len, x)
        y = MARGIN_UM + r * row_h
        comps += [(n, mst, MARGIN_UM + cx, y, orient) for n, mst, cx in row_comps]
    n_sites = round(tech.snap_up(row_len + 2 * site_w) / site_w)
    for r in range(n_rows):
        rows.append(f"ROW ROW_{r} {tech.grid.site.name} {_dbu(MARGIN_UM)} {_dbu(MARGIN_UM + r * row_h)} "
                    f"{'N' if r % 2 == 0 else 'FS'} DO {n_sites} BY 1 STEP {_dbu(site_w)} 0 ;")
    die_w = _dbu(2 * MARGIN_UM + n_sites * site_w)
    die_h = _dbu(2 * MARGIN_UM + n_rows * row_h)
    L = ['VERSION 5.8 ;', 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pa_harness ;",
         "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {die_w} {die_h} ) ;", *rows,
         f"COMPONENTS {len(comps)} ;"]
    L += [f"- {n} {mst} + FIXED ( {_dbu(x)} {_dbu(y)} ) {o} ;" for n, mst, x, y, o in comps]
    L += ["END COMPONENTS", f"PINS {len(pins)} ;"]
    L += [f"- {n} + NET {n} + DIRECTION {d} + USE SIGNAL ;" for n, d in pins]
    L += ["END PINS", f"NETS {len(nets)} ;"]
    L += [f"- {n} " + " ".join(f"( {a} {b} )" for a, b in conns) + " ;" for n, conns in nets]
    L += ["END NETS", "END DESIGN"]
    return "\n".join(L) + "\n"


def _tcl_list(items) -> str:
    return "[list " + " ".join("{" + str(p) + "}" for p in items) + "]"


ORIENTS = ("N", "FS")


def openroad_pin_access(lef_files: list[Path], cells: list[str], workdir: Path,
                        timeout: float = TIMEOUT_S) -> ORResult:
    """Place `cells` (macros of `lef_files`, or kit cells) in the harness and run OpenROAD on it.

    Two designs run side by side, one with the cells in N rows and one in FS (mirrored)
    rows, so each design holds one instance per master and OpenROAD's access points of a
    master pin belong to that instance.
    """
    where = f"{','.join(cells)}/openroad pin access"
    if not cells or len(set(cells)) != len(cells):
        raise TosError(where, "give each cell once")
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise TosError(where, "FLOW_HOME is not set (expected the ORFS flow directory)")
    tracks = Path(flow) / "platforms/sky130hd/make_tracks.tcl"
    if not tracks.is_file():
        raise TosError(where, f"{tracks} does not exist")
    lefs = [Path(f).resolve() for f in lef_files]
    wanted = set(cells) | {DRIVER, TAP}
    macros: dict[str, _Macro] = {}
    for lef in [tech.kit_lef(), *lefs]:   # our LEFs override a kit macro of the same name
        macros.update(_read_macros(lef, wanted))
    missing = wanted - set(macros)
    if missing:
        raise TosError(where, f"no MACRO for {sorted(missing)} in {[str(p) for p in lefs]} or the kit LEF")
    for c in cells:
        if not macros[c].pins:
            raise TosError(where, f"{c} has no signal pins")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    kit_lefs = [tech.kit_techlef(), tech.kit_lef()]
    all_lefs = kit_lefs + [p for p in lefs if p not in kit_lefs]
    tool.need("openroad", where)
    procs = {}
    for o in ORIENTS:
        d = workdir / o
        d.mkdir(exist_ok=True)
        (d / "harness.def").write_text(_build_def(cells, macros, o))
        (d / "drc.rpt").unlink(missing_ok=True)
        (d / "run.tcl").write_text("\n".join([
            f"set lefs {_tcl_list(all_lefs)}", f"set def_file {{{d / 'harness.def'}}}",
            f"set drc_file {{{d / 'drc.rpt'}}}", f"set tracks_tcl {{{tracks}}}",
            f"set dut_masters {_tcl_list(cells)}",
            f"source {{{TCL_DIR / 'pin_access.tcl'}}}", ""]))
        try:
            procs[o] = subprocess.Popen(["openroad", "-exit", "-no_init", "-no_splash", str(d / "run.tcl")],
                                        cwd=d, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as e:
            raise TosError(where, f"cannot run openroad: {e}") from e
    texts, timed_out = {}, []
    for o, p in procs.items():
        try:
            texts[o], _ = p.communicate(timeout=timeout)
        except subprocess.TimeoutExpired:
            p.kill()
            texts[o], _ = p.communicate()
            timed_out.append(o)
        (workdir / o / "openroad.log").write_text(texts[o])
    log = workdir / "openroad.log"
    tmp = log.with_suffix(".log.tmp")
    tmp.write_text("".join(f"===== {o} rows: {workdir / o / 'run.tcl'} =====\n{texts[o]}" for o in ORIENTS))
    os.replace(tmp, log)
    if timed_out:
        raise TosError(where, f"openroad did not finish in {timeout} s ({timed_out} rows; log {log})")
    parts = [_parse(texts[o], procs[o].returncode, workdir / o / "openroad.log", where, o, cells, macros)
             for o in ORIENTS]
    return ORResult(no_ap=sum(r.no_ap for r in parts), valid_via_ap=sum(r.valid_via_ap for r in parts),
                    violations=-1 if any(r.violations < 0 for r in parts) else sum(r.violations for r in parts),
                    drt_0073=any(r.drt_0073 for r in parts),
                    per_pin={k: v for r in parts for k, v in r.per_pin.items()},
                    errors=[e for r in parts for e in r.errors], log=log)


def _parse(text: str, rc: int, log: Path, where: str, orient: str, cells: list[str],
           macros: dict[str, _Macro]) -> ORResult:
    where = f"{where} ({orient} rows)"
    drt_0073 = "DRT-0073" in text
    if "PA_DONE" not in text:
        raise TosError(where, f"openroad stopped (exit {rc}) before the end of the harness; see {log}")

    # pins named by DRT-0073 (pin_access stops at the first; then its counts are not printed)
    no_ap_pins = set(re.findall(r"DRT-0073\] No access point for (\S+)", text))

    def count(key: str) -> int:
        m = re.search(rf"^#{key}\s*=\s*(\d+)", text, re.M)
        if not m and no_ap_pins:
            return len(no_ap_pins) if key == "stdCellPinNoAp" else 0
        if not m:
            raise TosError(where, f"no #{key} in the pin_access output; see {log}")
        return int(m.group(1))

    failed = re.search(r"^PA_PIN_ACCESS_FAILED (.*)$", text, re.M)
    if failed and not no_ap_pins:
        raise TosError(where, f"pin_access failed: {failed.group(1)}; see {log}")
    points: dict[tuple[str, str], set] = {(c, p): set() for c in cells for p in macros[c].pins}
    for m in re.finditer(r"^PA_AP (\S+) (\S+) (-?\d+) (-?\d+) (\S+)$", text, re.M):
        points.setdefault((m.group(1), m.group(2)), set()).add(m.group(3, 4, 5))
    if failed:  # only the pins DRT-0073 named are known: they have no access point
        per_pin = {tuple(n.rsplit("/", 1)): 0 for n in no_ap_pins}
    else:
        per_pin = {(f"dut_{c}_{orient}", p): len(v) for (c, p), v in points.items()}
    drvs = re.search(r"^PA_DRVS (\d+)$", text, re.M)
    errors = re.findall(r"^PA_ERROR (.*)$", text, re.M)
    errors += [l for l in text.splitlines() if l.startswith("[ERROR") and "DRT-0073" not in l]
    return ORResult(no_ap=count("stdCellPinNoAp"), valid_via_ap=count("stdCellValidViaAp"),
                    violations=int(drvs.group(1)) if drvs else -1, drt_0073=drt_0073,
                    per_pin=per_pin, errors=errors, log=log)
