"""Library views beyond LEF: Liberty (characterized in ngspice over all cores), Verilog, datasheets.

    python -m tolerant_sizer.libflow lib --corner tt --corner ss [--cell C] [-j N]
    python -m tolerant_sizer.libflow lib --cell C --merge   # C's groups into the shipped files
    python -m tolerant_sizer.libflow verilog        # library/verilog/tos.v from the tt Liberty
    python -m tolerant_sizer.libflow datasheets     # library/datasheets/<cell>.pdf (tt and ss)
    python -m tolerant_sizer.libflow --bench        # full tt + ss characterization, timed

Netlists: the extracted R+C netlist (verify.magic.extract_rc of build/gds/<cell>.gds, written by
flow.write_gds from library/layout/<cell>.py) for every cell with a layout; the hand-written CDL
for a cell without one (the Liberty says so in the cell's comment; it has no area then).

Tables line up with sky130_fd_sc_hd: the kit's Liberty (tt) is read at run time for its
templates, thresholds, input-slew and constraint indices, and the max_capacitance of its cells:
a cell's max_capacitance is the median over the kit's output pins whose output stage (total
pfet and nfet width on the pin) is within 5 % of ours; its load index runs geometrically in
7 points from the kit's first load index value up to that max_capacitance (as the kit's do).

Records. Each (cell, corner) is measured into a record (sim/characterize.merge: every number at
full precision) and the Liberty is written from the records alone. The records are committed
beside the Liberty (library/liberty/records/<corner>/<cell>.json), each with the key of what it
was measured from (record_key: the netlist's bytes, the cell's definition, the simulation code,
the corner, the models ngspice loads, the kit facts, the indices; content only, so a clean clone
computes the same key) and the seal of the numbers it holds (record_seal, written with them). A
run keeps a record whose key is the current one and whose seal its content gives, and measures the
rest; tests/test_regenerated.py fails when a committed record's key is not the current one or its
seal is not what its content gives, when the shipped Liberty is not byte for byte what its records
give, and when a re-simulated arc of a cell differs from its record.

A run that names cells writes a library of those cells only, into build/lib/partial/; with
--merge it puts their groups into the shipped files instead (views.liberty.merge_liberty): a
named cell's group is replaced or added, every other cell's group stays byte for byte, and only
if that cell's recorded layout source (its sha1) is still the registry's layout, the library
heads agree and the result holds exactly the registry's cells.

Work is spread over cores as (cell, corner, part) tasks (sim/characterize.parts: the timing
part, one part per setup/hold pair), one ngspice session each, in a ProcessPoolExecutor.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import statistics
import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import flow, tech
from .atomic import write_text_atomic as _write_atomic
from .errors import TosError
from .sim import characterize as C

LIB_DIR = flow.LIBRARY / "liberty"
SHIPPED = ("tt", "ss")  # the corners the library ships (tech/corners.yaml names them)
RECORDS = "records"    # <Liberty folder>/records/<corner>/<cell>.json: what a Liberty is written from
VERILOG = flow.LIBRARY / "verilog" / "tos.v"
DATASHEETS = flow.LIBRARY / "datasheets"
REPORTS = flow.LIBRARY / "reports"
WORK = flow.BUILD / "lib"
TEMPLATES = ("constraint_3_0_1", "power_inputs_1", "power_outputs_1", "del_1_7_7", "vio_3_3_1")
STAGE_TOL = 0.05      # output stages "alike" within 5 % in pfet and nfet width
N_LOADS = 7


def liberty_path(corner: str, lib_dir: Path = LIB_DIR) -> Path:
    return Path(lib_dir) / f"tos__{tech.CORNERS[corner]['liberty']}.lib"


def records_dir(corner: str, lib_dir: Path = LIB_DIR) -> Path:
    return Path(lib_dir) / RECORDS / corner


def record_path(cell: str, corner: str, lib_dir: Path = LIB_DIR) -> Path:
    return records_dir(corner, lib_dir) / f"{cell}.json"



# ---------------------------------------------------------------- the kit's Liberty
def kit_liberty() -> Path:
    return tech.pdk_root() / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def kit_facts() -> dict:
    """Templates, thresholds, indices and per-output max_capacitance/output stage of the kit
    (cached in build/lib/kit_facts.json, keyed by the kit files and this module)."""
    lib, spice = kit_liberty(), tech.kit_spice()
    key = hashlib.sha1("|".join(f"{p}:{p.stat().st_mtime_ns}:{p.stat().st_size}" for p in (lib, spice)).encode()
                       + Path(__file__).read_bytes()).hexdigest()[:16]
    cache = WORK / "kit_facts.json"
    if cache.is_file():
        d = json.loads(cache.read_text())
        if d.get("key") == key:
            return d
    from .views.liberty import parse_liberty
    text = lib.read_text()
    first_cell = text.index("\n    cell (")
    head = parse_liberty(text[:first_cell] + "\n}\n", str(lib)).one("library")
    need = ["input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
            "output_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_derate_from_library"]
    th = {k: float(head.attrs[k]) for k in need}
    templates = []
    for name in TEMPLATES:
        m = re.search(r'\n    (lu_table_template|power_lut_template) \("' + name + r'"\) \{.*?\n    \}', text[:first_cell], re.S)
        if not m:
            raise TosError(str(lib), f"no template {name}")
        templates.append(m.group(0).strip())
    # indices used in the cells' tables, and max_capacitance of every output pin
    idx7, idx3, first_load = Counter(), Counter(), Counter()
    caps: dict[str, float] = {}
    cell = pin = None
    in_del = False
    for ln in text[first_cell:].splitlines():
        s = ln.strip()
        m = re.match(r'cell \("([^"]+)"\)', s)
        if m:
            cell, pin = m.group(1), None
            continue
        m = re.match(r'pin \("([^"]+)"\)', s)
        if m:
            pin = m.group(1)
            continue
        if s.startswith("max_capacitance") and cell and pin:
            caps[f"{cell}/{pin}"] = float(s.split(":")[1].rstrip(";"))
        if re.match(r'(cell_rise|cell_fall|rise_transition|fall_transition) \("del_1_7_7"\)', s):
            in_del = True
        elif s.startswith("index_1(") and in_del:
            v = tuple(float(x) for x in s[9:-3].split(","))
            idx7[v] += 1
        elif s.startswith("index_2(") and in_del:
            first_load[float(s[9:-3].split(",")[0])] += 1
            in_del = False
        elif re.match(r'(rise|fall)_constraint \("vio_3_3_1"\)', s):
            in_del = "vio"
        if in_del == "vio" and s.startswith("index_1("):
            idx3[tuple(float(x) for x in s[9:-3].split(","))] += 1
            in_del = False
    stages = {}
    stext = spice.read_text(errors="replace")
    for m in re.finditer(r"(?ms)^\.subckt\s+(\S+)\s.*?^\.ends", stext):
        sub = m.group(0)
        name = m.group(1)
        for k in [k for k in caps if k.startswith(name + "/")]:
            wp, wn = C.output_stage(sub, name, k.split("/")[1])
            if wp > 0 and wn > 0:
                stages[k] = (wp, wn)
    d = {"key": key, "liberty": str(lib), "thresholds": th,
         "default_max_transition": float(head.attrs["default_max_transition"]),
         "templates": templates, "slews": list(idx7.most_common(1)[0][0]),
         "vio": list(idx3.most_common(1)[0][0]), "first_load": first_load.most_common(1)[0][0],
         "max_cap": caps, "stages": stages}
    _write_atomic(cache, json.dumps(d))
    return d


def check_conventions(kit: dict) -> None:
    """Our measurement thresholds must be the kit's (a mismatch is an error, never adapted)."""
    th = kit["thresholds"]
    want = {"input_threshold_pct_fall": 50, "input_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
            "output_threshold_pct_rise": 50, "slew_lower_threshold_pct_fall": C.SLEW_LO * 100,
            "slew_lower_threshold_pct_rise": C.SLEW_LO * 100, "slew_upper_threshold_pct_fall": C.SLEW_HI * 100,
            "slew_upper_threshold_pct_rise": C.SLEW_HI * 100, "slew_derate_from_library": 1.0}
    bad = {k: (th[k], v) for k, v in want.items() if abs(th[k] - v) > 1e-9}
    if bad:
        raise TosError(kit["liberty"], f"kit thresholds differ from ours (kit, ours): {bad}")


def max_capacitance(cell: str, out: str, kit: dict) -> tuple[float, list[str]]:
    """max_capacitance of our output pin from the kit's pins with a like output stage."""
    wp, wn = C.output_stage(flow.cdl_path(cell).read_text(), cell, out)
    if wp <= 0 or wn <= 0:
        raise TosError(f"{cell}/max_capacitance", f"no pfet/nfet drives output {out} in the CDL")
    like = [k for k, (kp, kn) in kit["stages"].items()
            if abs(math.log(kp / wp)) <= STAGE_TOL and abs(math.log(kn / wn)) <= STAGE_TOL]
    if not like:
        raise TosError(f"{cell}/max_capacitance", f"no kit output stage like {out}'s ({wp:g}/{wn:g} um)")
    return statistics.median(kit["max_cap"][k] for k in like), sorted(like)


def load_index(first: float, max_cap: float, n: int = N_LOADS) -> list[float]:
    return [round(first * (max_cap / first) ** (k / (n - 1)), 10) for k in range(n)]


def cell_loads(cell: str, kit: dict, n_loads: int = N_LOADS) -> tuple[dict, dict, dict]:
    """(max_capacitance, the kit pins it came from, load index) per output pin of `cell`:
    what the characterization measures the cell's tables at."""
    mc, refs = {}, {}
    for o in C.load_logic(cell).outputs:
        mc[o], refs[o] = max_capacitance(cell, o, kit)
    return mc, refs, {o: load_index(kit["first_load"], mc[o], n_loads) for o in mc}


# ---------------------------------------------------------------- netlists
def layout_digest(cell: str, layout_dir: Path = flow.LAYOUT_DIR) -> str:
    """'library/layout/<cell>.py sha1 <12 hex>': names the layout a Liberty cell was measured on
    (`layout_dir`: the library/layout folder of another tree, e.g. a copy in a test)."""
    src = layout_dir / f"{cell}.py"
    return f"library/layout/{cell}.py sha1 {hashlib.sha1(src.read_bytes()).hexdigest()[:12]}"


def netlist_for(cell: str, work: Path = WORK) -> dict:
    """{'netlist', 'source', 'width', 'area'}: extracted R+C if the cell has a layout, else the CDL
    (`work`: where the GDS and extraction go; another folder, e.g. a test worker's, gives the same
    netlist)."""
    if (flow.LAYOUT_DIR / f"{cell}.py").is_file():
        from .verify import magic
        from .views.lef import read_cell
        gds = flow.write_gds(cell, out=None if work == WORK else Path(work) / "gds" / f"{cell}.gds")
        rc = magic.extract_rc(gds, cell, Path(work) / "rc" / cell)
        cs = read_cell(gds, cell)
        width = round(cs.outline.width() * cs.dbu, 3)
        return {"netlist": str(rc), "width": width, "area": round(width * tech.CELL_H, 4),
                "source": f"extracted R+C netlist (Magic: extresist R, C-only extraction C) of {gds.name}, "
                          f"layout source {layout_digest(cell)}"}
    return {"netlist": str(flow.cdl_path(cell)), "width": None, "area": None,
            "source": f"CDL netlist cells/{cell}/{cell}.cdl: NO LAYOUT YET (no wiring R or C, no area)"}


def lib_cells() -> list[str]:
    """The registry's cells (flow.cells(): a CDL and cells/<cell>/placement.yaml); a cell enters
    the library views when it enters the registry."""
    return flow.cells()


def kit_digest(kit: dict) -> str:
    """Digest of the kit facts' content (not of the kit files' times or paths)."""
    facts = {k: v for k, v in kit.items() if k not in ("key", "liberty")}
    return hashlib.sha1(json.dumps(facts, sort_keys=True).encode()).hexdigest()[:16]


def record_key(cell: str, corner: str, net: dict, kit: dict, slews, loads, vio) -> str:
    """Digest of everything a (cell, corner) record is measured from: the netlist's bytes, the
    cell's definition, the simulation code (sim/*.py), the corners, the models ngspice loads for
    the netlist's devices, the kit facts and the indices. Content only: no path or file time."""
    from .sim.models import trimmed_models
    netlist = Path(net["netlist"])
    devices = set(re.findall(r"sky130_fd_pr__\w+", netlist.read_text()))
    h = hashlib.sha1()
    sim = sorted((Path(C.__file__).parent).glob("*.py"))
    for p in [netlist, flow.CELLS_DIR / cell / "cell.yaml", *sim, tech.ROOT / "tech" / "corners.yaml",
              trimmed_models(corner, devices)]:
        h.update(p.read_bytes())
    h.update(json.dumps([corner, net["area"], net["width"], net["source"], kit_digest(kit), slews, loads, vio],
                        sort_keys=True).encode())
    return h.hexdigest()[:16]


def read_record(cell: str, corner: str, lib_dir: Path = LIB_DIR) -> dict:
    f = record_path(cell, corner, lib_dir)
    if not f.is_file():
        raise TosError(str(f), f"no record of {cell} at {corner}: run 'make lib'")
    try:
        return json.loads(f.read_text())
    except ValueError as e:
        raise TosError(str(f), f"not a record: {e}") from e


def stale_records(cell: str, corners, net: dict, lib_dir: Path = LIB_DIR) -> list[str]:
    """Why the records of `cell` in lib_dir are not what its current inputs give (`net`: its
    netlist_for); empty when every record's key is the current one and its numbers are the ones
    its characterization wrote (record_seal)."""
    kit = kit_facts()
    loads = cell_loads(cell, kit)[2]
    out = []
    for corner in corners:
        rec = read_record(cell, corner, lib_dir)
        out += unsealed(rec, str(record_path(cell, corner, lib_dir)))
        key = rec.get("key")
        want = record_key(cell, corner, net, kit, kit["slews"], loads, kit["vio"])
        if key != want:
            out.append(f"{record_path(cell, corner, lib_dir)}: measured from inputs {key}, the current "
                       f"inputs are {want} (a cell, its layout, the extraction, the "
                       f"simulation code, the models or the kit changed): run 'make lib'")
    return out


def record_text(rec: dict) -> str:
    """A record as committed: keys sorted, the netlist named relative to the repository."""
    net = Path(rec["netlist"])
    if net.is_absolute() and net.is_relative_to(flow.ROOT):
        rec = {**rec, "netlist": str(net.relative_to(flow.ROOT))}
    return json.dumps(rec, indent=1, sort_keys=True) + "\n"


def record_seal(rec: dict) -> str:
    """Digest of a record's content as committed, its seal left out. The characterization writes it
    into the record with the numbers it measured; a number changed afterwards (by hand, or by a
    damage that changes the Liberty alike) no longer gives it (issue 49)."""
    return hashlib.sha1(record_text({k: v for k, v in rec.items() if k != "seal"}).encode()).hexdigest()[:16]


def unsealed(rec: dict, where: str) -> list[str]:
    """Why a record's numbers are not the ones its characterization wrote (empty: they are)."""
    seal = rec.get("seal")
    if seal is None:
        return [f"{where}: no seal (the characterization writes one with the numbers it measures): run 'make lib'"]
    if seal != record_seal(rec):
        return [f"{where}: its content is not what its characterization wrote (seal {seal}, content "
                f"{record_seal(rec)}): a number was changed after the measurement; 'make lib' measures it again"]
    return []


def liberty_of(records: list[dict], corner: str, kit: dict) -> str:
    """The Liberty text of `records` (one per cell) at `corner`: the records are all it holds."""
    from .views.liberty import liberty_text
    notes = [f"{r['cell']}: {r['source']}" for r in records]
    return liberty_text(records, {**tech.CORNERS[corner], "name": corner}, kit, notes)


def regenerated(corner: str, lib_dir: Path = LIB_DIR) -> str:
    """The Liberty of `corner` written anew from the records in lib_dir (every registry cell's)."""
    return liberty_of([read_record(c, corner, lib_dir) for c in lib_cells()], corner, kit_facts())


def text_differences(shipped: str, fresh: str, limit: int = 8) -> list[str]:
    """Lines where two texts of a view (Liberty, LEF, Verilog) differ, each with its line number and
    the cell it is in; the count of differing lines last. Empty when they are equal."""
    if shipped == fresh:
        return []
    a, b = shipped.splitlines(), fresh.splitlines()
    out, cell, n = [], "header", 0
    for k in range(max(len(a), len(b))):
        x = a[k] if k < len(a) else "<none>"
        y = b[k] if k < len(b) else "<none>"
        m = re.match(r'\s*(?:cell \("([^"]+)"\)|MACRO (\S+)|module (\w+))', y)   # Liberty, LEF, Verilog
        cell = next(g for g in m.groups() if g) if m else cell
        if x != y:
            n += 1
            if len(out) < limit:
                out.append(f"line {k + 1} ({cell}): shipped {x.strip()[:90]!r}, regenerated {y.strip()[:90]!r}")
    return out + [f"{n} line(s) differ ({len(a)} shipped, {len(b)} regenerated)"]


# ---------------------------------------------------------------- parallel characterization
# CPU time of a part relative to a constraint part on the same netlist (tos_sff_1, measured):
# a timing part runs one long walk with a DUT copy per load
PART_COST = {"timing": 5.0, "constraint": 1.0, "mpw": 0.8, "leakage": 0.5}


def _netlist_size(net: Path) -> int:
    """Elements (devices, resistors, capacitors) of a netlist: a part's time grows with it."""
    return sum(1 for ln in net.read_text().splitlines() if ln[:1].upper() in "XMRC")


def _worker_init():
    # one thread per worker, the pool already fills the cores (libngspice ignores this variable:
    # its device threads are set by "set num_threads=1" in sim/ngspice.INIT_COMMANDS)
    os.environ["OMP_NUM_THREADS"] = "1"


def _task(args):
    cell, corner, part, net, slews, loads, vio = args
    n0, t0 = C.SESSIONS.started, time.monotonic()
    res = C.run_part(cell, Path(net), corner, part, slews, loads, vio,
                     log=lambda m: print(f"  [lib] {m}", flush=True))
    return res, C.SESSIONS.started - n0, time.monotonic() - t0


def build_liberty(corners: list[str], cells: list[str] | None = None, jobs: int = 0,
                  slews: list[float] | None = None, n_loads: int = N_LOADS,
                  vio: list[float] | None = None, out_dir: Path = LIB_DIR, reuse: bool = True,
                  merge: bool = False) -> dict:
    """Characterize `cells` at `corners` and write one Liberty per corner. Returns statistics
    (wall time, sessions, per-part times, paths).

    reuse: a (cell, corner) whose record (out_dir's or the shipped one, record_path) was measured
    from the same inputs (record_key) is taken as it is; the benchmark passes reuse=False.
    Records go to out_dir/records/<corner>/ with the Liberty files.
    merge: put the cells' groups into the libraries already in out_dir (merge_into) instead of
    writing libraries of `cells` only; checked before any simulation, written only when every
    corner merges."""
    t_start = time.monotonic()
    load0 = os.getloadavg()[0]
    kit = kit_facts()
    check_conventions(kit)
    cells = cells or lib_cells()
    if not cells:
        raise TosError(str(out_dir), "no cells to write")
    slews = slews or kit["slews"]
    vio = vio or kit["vio"]
    for c in corners:
        if c not in tech.CORNERS:
            raise TosError(f"corner/{c}", f"unknown corner (known: {', '.join(tech.CORNERS)})")
    if merge:   # fail before hours of simulation, not after
        for corner in corners:
            merge_check(corner, cells, out_dir)
    jobs = jobs or os.cpu_count() or 1
    print(f"[lib] {len(cells)} cells x {len(corners)} corners on {jobs} cores", flush=True)
    with ProcessPoolExecutor(max_workers=jobs, initializer=_worker_init) as ex:
        nets = dict(zip(cells, ex.map(netlist_for, cells)))
        setup = {}
        for cell in cells:
            lg = C.load_logic(cell)
            mc, refs, loads = cell_loads(cell, kit, n_loads)
            setup[cell] = (lg, mc, refs, loads, C.parts(lg, len(slews), len(vio)))
            print(f"[lib] {cell}: {nets[cell]['source']}; max_capacitance "
                  + ", ".join(f"{o} {mc[o]:.4g} pF ({len(refs[o])} kit pins alike)" for o in mc), flush=True)
        keys = {(cell, corner): record_key(cell, corner, nets[cell], kit, slews, setup[cell][3], vio)
                for corner in corners for cell in cells}
        kept = {}
        for (cell, corner), key in keys.items():
            if not reuse:
                continue
            for f in dict.fromkeys([record_path(cell, corner, out_dir), record_path(cell, corner)]):
                rec = json.loads(f.read_text()) if f.is_file() else {}
                if rec.get("key") == key and not unsealed(rec, str(f)):
                    kept[(cell, corner)] = rec
                    print(f"[lib] {corner} {cell}: inputs unchanged, record {f} kept", flush=True)
                    break
        tasks = [(cell, corner, part, nets[cell]["netlist"], slews, setup[cell][3], vio)
                 for corner in corners for cell in cells for part in setup[cell][4] if (cell, corner) not in kept]
        # longest first (the pool then ends within about one part of the ideal time)
        size = {cell: _netlist_size(Path(nets[cell]["netlist"])) for cell in cells}
        tasks.sort(key=lambda t: (-size[t[0]] * PART_COST[t[2].split(":")[0]], t[0], t[2]))
        futs = {ex.submit(_task, t): t for t in tasks}
        results: dict = {}
        sessions, times = 0, []
        for k, f in enumerate(as_completed(futs), 1):
            cell, corner, part = futs[f][:3]
            res, ns, dt = f.result()
            results.setdefault((cell, corner), []).append(res)
            sessions += ns
            times.append((dt, cell, corner, part))
            print(f"[lib] {k}/{len(tasks)} {corner} {cell} {part}: {dt:.1f} s", flush=True)
    paths, texts, records = {}, {}, {}
    for corner in corners:
        recs = []
        for cell in cells:
            if (cell, corner) in kept:
                recs.append(kept[(cell, corner)])
                continue
            lg, mc, refs, loads, _ = setup[cell]
            n = nets[cell]
            rec = C.merge(cell, corner, Path(n["netlist"]), n["source"], slews, loads, vio,
                          results[(cell, corner)], n["area"], n["width"], mc, kit["default_max_transition"])
            rec["max_cap_refs"] = refs
            rec["key"] = keys[(cell, corner)]
            rec = json.loads(record_text(rec))   # as committed (the writer sees what a re-read gives)
            rec["seal"] = record_seal(rec)
            recs.append(rec)
        for r in recs:
            records[record_path(r["cell"], corner, out_dir)] = record_text(r)
        out = liberty_path(corner, out_dir)
        text = liberty_of(recs, corner, kit)
        texts[corner] = (out, merge_into(out, text, cells) if merge else text)
    # every corner built (and merged) before anything is written; records before the Liberty
    for f, text in records.items():
        _write_atomic(f, text)
    if not merge:   # a run of every cell: records of cells that left the registry go
        for corner in corners:
            for f in sorted(records_dir(corner, out_dir).glob("*.json")):
                if f.stem not in cells:
                    f.unlink()
                    print(f"[lib] {corner}: {f} removed (not a cell of this run)", flush=True)
    for corner, (out, text) in texts.items():
        paths[corner] = _write_atomic(out, text)
        print(f"[lib] {corner}: {paths[corner]}{' (merged: ' + ', '.join(cells) + ')' if merge else ''}", flush=True)
    return {"wall": time.monotonic() - t_start, "sessions": sessions, "times": sorted(times, reverse=True),
            "paths": paths, "jobs": jobs, "cells": cells, "corners": corners, "cores": os.cpu_count(),
            "load": (load0, os.getloadavg()[0]), "tasks": len(tasks), "kept": sorted(kept)}


# ---------------------------------------------------------------- merging a partial run
def check_layout_unchanged(cell: str, source: str) -> None:
    """A kept cell's group (its source comment) must name the layout the registry holds now."""
    if not (flow.LAYOUT_DIR / f"{cell}.py").is_file():
        raise TosError(f"{cell}/liberty", "kept cell has no layout: its CDL-measured group cannot be checked; name it (--cell)")
    if layout_digest(cell) not in source:
        raise TosError(f"{cell}/liberty", f"kept group was not measured on {layout_digest(cell)} "
                       f"({source.strip()}): name it (--cell) or run the full characterization")


def merge_check(corner: str, cells: list[str], out_dir: Path = LIB_DIR) -> dict[str, list[str]]:
    """What merging `cells` into out_dir's library of `corner` keeps; raises TosError if the merge
    cannot give a library of exactly the registry's cells measured on their current layouts."""
    from .views.liberty import split_liberty
    out = Path(out_dir) / f"tos__{tech.CORNERS[corner]['liberty']}.lib"
    if not out.is_file():
        raise TosError(str(out), "no library to merge into: run the full characterization")
    reg = lib_cells()
    if set(cells) - set(reg):
        raise TosError(str(out), f"not in the registry: {', '.join(sorted(set(cells) - set(reg)))}")
    _, _, _, blocks = split_liberty(out.read_text(), str(out))
    kept = {c: blocks[c] for c in blocks if c not in cells}
    if set(kept) - set(reg):
        raise TosError(str(out), f"holds cells no longer in the registry: {', '.join(sorted(set(kept) - set(reg)))}")
    missing = set(reg) - set(kept) - set(cells)
    if missing:
        raise TosError(str(out), f"registry cells neither in the library nor named: {', '.join(sorted(missing))}")
    for c, block in kept.items():
        check_layout_unchanged(c, block[0])
    return kept


def merge_into(out: Path, fresh: str, cells: list[str]) -> str:
    """The shipped library `out` with the groups of `fresh` (a library of `cells`) merged in."""
    from .views.liberty import merge_liberty, split_liberty
    corner = next(c for c in tech.CORNERS if out.name == f"tos__{tech.CORNERS[c]['liberty']}.lib")
    merge_check(corner, cells, out.parent)       # again: the layouts may have moved during the run
    text = merge_liberty(out.read_text(), fresh, check_layout_unchanged, str(out))
    have = set(split_liberty(text, str(out))[3])
    if have != set(lib_cells()):
        raise TosError(str(out), f"merged library holds {sorted(have)}, the registry {lib_cells()}")
    return text


# ---------------------------------------------------------------- other views
def write_verilog(out: Path = VERILOG, cells: list[str] | None = None) -> Path:
    from .views.verilog import write_verilog as _w
    lib = liberty_path("tt")
    if not lib.is_file():
        raise TosError(str(lib), "no tt Liberty: run 'make lib CORNER=tt' first")
    return _w(cells or lib_cells(), lib, out)


def write_datasheets(out_dir: Path = DATASHEETS, cells: list[str] | None = None) -> list[Path]:
    from .views.datasheet import write_datasheet
    libs = {c: liberty_path(c) for c in SHIPPED}
    for c, p in libs.items():
        if not p.is_file():
            raise TosError(str(p), f"no {c} Liberty: run 'make lib' first")
    out = []
    for cell in cells or lib_cells():
        gds = flow.gds_path(cell) if (flow.LAYOUT_DIR / f"{cell}.py").is_file() else None
        if gds is not None and not gds.is_file():
            gds = flow.write_gds(cell)
        out.append(write_datasheet(cell, libs, gds, Path(out_dir) / f"{cell}.pdf"))
    return out


def bench_report(st: dict, out: Path = REPORTS / "bench_lib.md") -> Path:
    lines = ["# Characterization benchmark", "",
             "Measured by `python -m tolerant_sizer.libflow --bench` (`make bench-lib`): full tables of the cells below at tt and ss, every record re-measured.", "",
             "| what | value |", "|---|---|",
             f"| cells | {len(st['cells'])} ({', '.join(st['cells'])}) |",
             f"| corners | {', '.join(st['corners'])} |",
             f"| worker processes | {st['jobs']} (machine: {st['cores']} cores, 1-min load average "
             f"{st['load'][0]:.1f} at the start, {st['load'][1]:.1f} at the end; other work shares them) |",
             f"| wall time | {st['wall']:.1f} s |",
             f"| ngspice sessions started | {st['sessions']} |",
             f"| parts (one session each) | {len(st['times'])} |",
             f"| summed part time | {sum(t[0] for t in st['times']):.1f} s |", "",
             "Slowest parts:", "", "| part | corner | cell | time (s) |", "|---|---|---|---|"]
    for dt, cell, corner, part in st["times"][:12]:
        lines.append(f"| {part} | {corner} | {cell} | {dt:.1f} |")
    return _write_atomic(out, "\n".join(lines) + "\n")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tolerant_sizer.libflow")
    ap.add_argument("step", nargs="?", choices=["lib", "verilog", "datasheets"], default=None)
    ap.add_argument("--corner", action="append", help="corner (repeat); default tt and ss")
    ap.add_argument("--cell", action="append", help="cell (repeat); default every cell")
    ap.add_argument("-j", type=int, default=0, help="worker processes (default: cores)")
    ap.add_argument("--bench", action="store_true", help="time a full tt + ss characterization")
    ap.add_argument("--merge", action="store_true",
                    help="with --cell: put the named cells' groups into the shipped files (the other cells' "
                         "groups kept byte for byte if their layouts did not change)")
    ap.add_argument("--library", action="store_true",
                    help="with --cell: write library/ anyway (the files name their cells), e.g. while a "
                         "cell that just entered the registry is not characterized yet")
    a = ap.parse_args(argv)
    try:
        # the committed library covers every cell; a partial run writes into build/
        if a.merge and (not a.cell or a.step != "lib" or a.bench or a.library):
            ap.error("--merge goes with 'lib --cell C' only")
        out_dir = LIB_DIR if (not a.cell or a.library or a.merge) else WORK / "partial"
        if a.bench:
            st = build_liberty(list(SHIPPED), a.cell, a.j, out_dir=out_dir, reuse=False)
            print(f"[bench] report: {bench_report(st)}")   # it names the cells measured
        elif a.step == "lib":
            build_liberty(a.corner or list(SHIPPED), a.cell, a.j, out_dir=out_dir, merge=a.merge)
        elif a.step == "verilog":
            print(f"[verilog] {write_verilog(cells=a.cell)}")
        elif a.step == "datasheets":
            for p in write_datasheets(cells=a.cell):
                print(f"[datasheets] {p}")
        else:
            ap.error("give a step (lib, verilog, datasheets) or --bench")
    except TosError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
