"""Fault injection: plant defects a layout generator really makes and show that the checks catch them.

Faults are data (cells/faults.yaml, format documented at its top): each names a cell, what is
changed and which checks must catch it. A fault is applied to a copy in build/faults/<name>/
(library/ is never touched): optionally the generator is re-run on edited inputs (CDL
connections, placement rows), then generic operations edit the layout source's rectangles and
labels; the result is written as a layout source and a GDS, and every check runs on it.
The reference for LVS and the function bench stays the cell's own CDL and cell.yaml.

Every cell with a layout source also gets a control fault `none_<cell>` (no change): any flag
on it is a false alarm.

    python -m tolerant_sizer.faults [--fault NAME ...] [--cell CELL ...] [--must-only] [-j N]

prints a table fault x check (caught / MISSED / clean / FALSE ALARM / error / n.a. / skipped;
'as control': the fault is flagged but so is the unchanged cell, which proves nothing) and exits 1
if a must_catch check misses, a control raises a flag or a required check errs.
"""
from __future__ import annotations

import argparse
import ast
import operator
import os
import re
import shutil
import sys
import tempfile
import multiprocessing as mp
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT, flow, tech
from .errors import TosError

FAULTS_YAML = ROOT / "cells" / "faults.yaml"
WORK = flow.BUILD / "faults"
CHECKS = ("drc", "lvs", "pin_access", "openroad", "abut", "function", "hold", "charge_injection")
# checks computed by one run (one tool call serves both)
GROUP = {"drc": "drc", "lvs": "lvs", "pin_access": "pin_access", "openroad": "openroad",
         "abut": "abut", "function": "sim", "hold": "sim"}
NOT_AVAILABLE = {"charge_injection": "not available: the project has no charge-injection bench yet"}
CORNERS = ("tt", "ss")   # function bench corners; the long holds at ss (100 C) are the leakage test
OPS = ("remove", "add_rect", "cut", "shift", "resize", "change_layer",
       "move_label", "swap_labels", "remove_label")
GEN_KEYS = ("connect", "swap_nets", "placement_replace")
SELECT_KEYS = {"layer", "net", "contains_label", "near", "within", "on_rail", "gate_of", "part",
               "in_column_of", "pick"}
EPS = 1e-6


# ================================================================ the fault list
@dataclass
class Fault:
    name: str
    cell: str
    description: str = ""
    must_catch: list[str] = field(default_factory=list)
    ops: list[dict] = field(default_factory=list)
    generator: dict | None = None
    planted: int | None = None       # the brief's planted fault number, if any
    control: bool = False
    where: str = ""

    def built(self) -> bool:
        return (flow.LAYOUT_DIR / f"{self.cell}.py").is_file() and (flow.CELLS_DIR / self.cell).is_dir()


def control(cell: str) -> Fault:
    return Fault(f"none_{cell}", cell, "control: the cell unchanged (any flag is a false alarm)",
                 control=True, where="(control)")


def load_faults(path: Path = FAULTS_YAML) -> list[Fault]:
    """The faults of `path`, checked (names unique, known checks and operations)."""
    path = Path(path)
    try:
        text = path.read_text()
        root = yaml.compose(text)
        data = yaml.safe_load(text)
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(path), f"cannot read the fault list: {e}") from e
    if not isinstance(data, dict) or not isinstance(data.get("faults"), list):
        raise TosError(f"{path}:1", "needs a top-level 'faults' list")
    seq = next(v for k, v in root.value if k.value == "faults")
    out, seen = [], set()
    for node, d in zip(seq.value, data["faults"]):
        where = f"{path}:{node.start_mark.line + 1}"
        if not isinstance(d, dict):
            raise TosError(where, "each fault is a mapping")
        unknown = set(d) - {"name", "cell", "description", "must_catch", "ops", "generator", "planted"}
        if unknown:
            raise TosError(where, f"unknown keys {sorted(unknown)}")
        for k in ("name", "cell", "must_catch"):
            if k not in d:
                raise TosError(where, f"fault needs '{k}'")
        name = str(d["name"])
        if not re.match(r"^[A-Za-z0-9_]+$", name) or name.startswith("none_"):
            raise TosError(where, f"fault name {name!r}: letters, digits, underscores; 'none_' is reserved")
        if name in seen:
            raise TosError(where, f"fault {name} defined twice")
        seen.add(name)
        must = list(d["must_catch"] or [])
        bad = [c for c in must if c not in CHECKS or c in NOT_AVAILABLE]
        if bad or not must:
            raise TosError(where, f"must_catch {must}: give one or more of "
                           f"{[c for c in CHECKS if c not in NOT_AVAILABLE]}")
        ops = d.get("ops") or []
        for op in ops:
            if not isinstance(op, dict) or len(op) != 1 or next(iter(op)) not in OPS:
                raise TosError(where, f"operation {op!r}: one of {OPS}, written as '- op: {{...}}'")
        gen = d.get("generator")
        if gen is not None and (not isinstance(gen, dict) or set(gen) - set(GEN_KEYS)):
            raise TosError(where, f"generator: a mapping of {GEN_KEYS}")
        if not ops and not gen:
            raise TosError(where, "a fault needs 'ops' or 'generator' (the control is added by the harness)")
        out.append(Fault(name, str(d["cell"]), str(d.get("description", "")).strip(), must, ops, gen,
                         d.get("planted"), where=where))
    return out


def all_faults(path: Path = FAULTS_YAML) -> list[Fault]:
    """The controls (one per registered cell and per faulted cell), then the listed faults."""
    listed = load_faults(path)
    cells = sorted(set(flow.cells()) | {f.cell for f in listed})
    return [control(c) for c in cells] + listed


# ================================================================ the layout being edited
class Shapes:
    """A cell's rectangles and labels, with each rectangle's net where the generator knows it,
    and the gate columns of the placement (device -> poly strip) for device selectors."""

    def __init__(self, cell: str, rects, labels, width: float, nets, gate_cols, kinds):
        self.cell = cell
        self.rects = [tuple(r) for r in rects]
        self.nets = list(nets) if nets is not None else None
        self.labels = [tuple(lb) for lb in labels]
        self.width = width
        self.gate_cols = gate_cols      # list of device-name lists, left to right
        self.kinds = kinds              # device -> "n" | "p"

    # ---- construction
    @classmethod
    def from_geom(cls, g, pl, sub) -> "Shapes":
        rects = [(r.layer, r.x0, r.y0, r.x1, r.y1) for r in g.rects]
        return cls(g.name, rects, g.labels, g.width, [r.net for r in g.rects], *_columns(pl, sub))

    @classmethod
    def from_draft(cls, cell: str, placement: Path) -> "Shapes":
        """The generator's layout of `cell` on a draft placement (a cell outside the registry has no
        layout source to edit): nets known."""
        from .gen.cdl import parse_cdl
        from .gen.layout import build
        from .gen.placement import load_placement
        from .sizer.spec import load_sizes
        sub = parse_cdl(flow.cdl_path(cell), cell)
        pl = load_placement(placement, sub)
        return cls.from_geom(build(sub, pl, load_sizes(cell)), pl, sub)

    @classmethod
    def from_library(cls, cell: str) -> "Shapes":
        from .gen.cdl import parse_cdl
        from .gen.placement import load_placement
        mod = flow.load_layout_module(cell)
        sub = parse_cdl(flow.cdl_path(cell), cell)
        pl = load_placement(flow.cell_dir(cell) / "placement.yaml", sub)
        nets = None
        try:   # nets are known if the committed source is what the generator makes today
            g = flow.generate(cell)
            gen = sorted(((r.layer, r.x0, r.y0, r.x1, r.y1), r.net or "") for r in g.rects)
            if [t for t, _ in gen] == sorted(tuple(r) for r in mod.RECTS):
                lookup: dict = {}
                for t, n in gen:
                    lookup.setdefault(t, n or None)
                nets = [lookup[tuple(r)] for r in mod.RECTS]
        except TosError:
            pass
        return cls(cell, mod.RECTS, mod.LABELS, mod.WIDTH, nets, *_columns(pl, sub))

    def where(self, what: str) -> str:
        return f"{self.cell}/fault {what}"

    # ---- geometry helpers
    def label(self, text: str):
        hits = [lb for lb in self.labels if lb[1] == text]
        if len(hits) != 1:
            raise TosError(self.where("label"), f"{len(hits)} labels '{text}' (need exactly one)")
        return hits[0]

    def _group(self, dev: str) -> list[int]:
        """Indices of the poly rectangles of the gate column that holds `dev`."""
        col = next((k for k, devs in enumerate(self.gate_cols) if dev in devs), None)
        if col is None:
            raise TosError(self.where("gate_of"), f"no device {dev} in the placement of {self.cell}")
        groups: dict[float, list[int]] = {}
        for i, r in enumerate(self.rects):
            if r[0] == "poly":
                groups.setdefault(round((r[1] + r[3]) / 2, 4), []).append(i)
        xs = sorted(groups)
        if len(xs) != len(self.gate_cols):
            raise TosError(self.where("gate_of"), f"{len(xs)} poly columns but {len(self.gate_cols)} "
                           "gate columns in the placement")
        return groups[xs[col]]

    def strip(self, dev: str) -> int:
        g = self._group(dev)
        return max(g, key=lambda i: (self.rects[i][4] - self.rects[i][2], -i))

    def channel(self, dev: str) -> tuple:
        """The channel box of `dev`: its poly strip across the diffusion of its row."""
        s = self.rects[self.strip(dev)]
        xc, mid = (s[1] + s[3]) / 2, tech.CELL_H / 2
        row = self.kinds[dev]
        diffs = [r for r in self.rects if r[0] == "diff" and r[1] < xc < r[3]
                 and ((r[4] <= mid) if row == "n" else (r[2] >= mid))]
        if not diffs:
            raise TosError(self.where("channel_of"), f"no diffusion under the gate of {dev}")
        return (s[1], min(r[2] for r in diffs), s[3], max(r[4] for r in diffs))

    # ---- selectors
    def select(self, spec: dict, what: str) -> list[int]:
        where = self.where(what)
        if not isinstance(spec, dict) or set(spec) - SELECT_KEYS:
            raise TosError(where, f"selector {spec!r}: keys among {sorted(SELECT_KEYS)}")
        idx = list(range(len(self.rects)))
        if "layer" in spec:
            layers = spec["layer"] if isinstance(spec["layer"], list) else [spec["layer"]]
            idx = [i for i in idx if self.rects[i][0] in layers]
        if "net" in spec:
            if self.nets is None:
                raise TosError(where, "net selectors need the layout source to match the generator "
                               "(run 'make layout')")
            idx = [i for i in idx if self.nets[i] == spec["net"]]
        if "contains_label" in spec:
            _, _, x, y = self.label(spec["contains_label"])
            idx = [i for i in idx if _inside_pt(self.rects[i], x, y)]
        if "within" in spec:
            b = spec["within"]
            idx = [i for i in idx if _contains(b, self.rects[i][1:])]
        if "on_rail" in spec:
            y = {"VGND": 0.0, "VPWR": tech.CELL_H}[spec["on_rail"]]
            idx = [i for i in idx if abs((self.rects[i][2] + self.rects[i][4]) / 2 - y) < EPS]
        if "gate_of" in spec:
            dev, part = spec["gate_of"], spec.get("part", "strip")
            grp, s = self._group(dev), self.strip(dev)
            pads = [i for i in grp if i != s] or [s]
            pad = self.rects[pads[0]]
            cts = [i for i, r in enumerate(self.rects) if r[0] == "licon1" and _contains(pad[1:], r[1:])]
            if part == "strip":
                keep = {s}
            elif part == "pad":
                keep = set(pads)
            elif part == "contact":
                keep = set(cts)
            elif part == "pad_li1":
                keep = {i for i, r in enumerate(self.rects) if r[0] == "li1"
                        and any(_contains(r[1:], self.rects[c][1:]) for c in cts)}
            else:
                raise TosError(where, f"part {part!r}: strip, pad, contact or pad_li1")
            idx = [i for i in idx if i in keep]
        if "in_column_of" in spec:
            s = self.rects[self.strip(spec["in_column_of"])]
            idx = [i for i in idx if s[1] - EPS <= (self.rects[i][1] + self.rects[i][3]) / 2 <= s[3] + EPS]
        if "near" in spec:
            x, y = spec["near"]
            if idx:
                best = min(idx, key=lambda i: (_dist(self.rects[i], x, y), _area(self.rects[i])))
                idx = [best]
        idx = sorted(set(idx), key=lambda i: (self.rects[i][1], self.rects[i][2], self.rects[i][0]))
        if "pick" in spec:
            k = int(spec["pick"])
            idx = [idx[k]] if -len(idx) <= k < len(idx) else []
        if not idx:
            raise TosError(where, f"selector {spec} matches no shape of {self.cell}")
        return idx

    def box_of(self, spec: dict, what: str) -> tuple:
        if isinstance(spec, dict) and set(spec) == {"channel_of"}:
            return self.channel(spec["channel_of"])
        idx = self.select(spec, what)
        rs = [self.rects[i] for i in idx]
        return (min(r[1] for r in rs), min(r[2] for r in rs), max(r[3] for r in rs), max(r[4] for r in rs))

    def box(self, spec, refs: dict, what: str) -> tuple:
        env = {k: self.box_of(v, f"{what} ref {k}") for k, v in (refs or {}).items()}
        if not isinstance(spec, list) or len(spec) != 4:
            raise TosError(self.where(what), f"box {spec!r}: four coordinates [x0, y0, x1, y1]")
        vals = [tech.snap(_eval(v, env, self.width, self.where(what))) for v in spec]
        if vals[0] >= vals[2] or vals[1] >= vals[3]:
            raise TosError(self.where(what), f"box {spec} evaluates to an empty box {vals}")
        return tuple(vals)

    # ---- edits
    def _set(self, keep: list[int], new: list[tuple], new_nets: list) -> None:
        nets = self.nets
        self.rects = [self.rects[i] for i in keep] + new
        if nets is not None:
            self.nets = [nets[i] for i in keep] + new_nets

    def apply(self, op: dict) -> None:
        kind, a = next(iter(op.items()))
        a = a or {}
        w = kind
        if kind == "remove":
            gone = set(self.select(a, w))
            self._set([i for i in range(len(self.rects)) if i not in gone], [], [])
        elif kind == "add_rect":
            b = self.box(a.get("box"), a.get("refs"), w)
            self._set(list(range(len(self.rects))), [(a["layer"], *b)], [a.get("net")])
        elif kind == "cut":
            b = self.box(a.get("box"), a.get("refs"), w)
            sel = set(self.select(a.get("select") or {"layer": a["layer"]}, w))
            keep, new, nn = [], [], []
            for i, r in enumerate(self.rects):
                pieces = _subtract(r[1:], b) if i in sel else None
                if pieces is None:
                    keep.append(i)
                    continue
                new += [(r[0], *p) for p in pieces]
                nn += [self.nets[i] if self.nets else None] * len(pieces)
            self._set(keep, new, nn)
        elif kind == "shift":
            dx, dy = a["by"]
            for i in self.select(a["select"], w):
                L, x0, y0, x1, y1 = self.rects[i]
                self.rects[i] = (L, *(tech.snap(v) for v in (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
            for text in a.get("labels", []):
                L, t, x, y = self.label(text)
                self.labels[self.labels.index((L, t, x, y))] = (L, t, tech.snap(x + dx), tech.snap(y + dy))
        elif kind == "resize":
            l, b, r_, t = a["by"]
            for i in self.select(a["select"], w):
                L, x0, y0, x1, y1 = self.rects[i]
                self.rects[i] = (L, *(tech.snap(v) for v in (x0 - l, y0 - b, x1 + r_, y1 + t)))
        elif kind == "change_layer":
            for i in self.select(a["select"], w):
                self.rects[i] = (a["to"], *self.rects[i][1:])
        elif kind == "move_label":
            lb = self.label(a["text"])
            if "to" in a:
                x, y = a["to"]
            else:
                x0, y0, x1, y1 = self.rects[self.select(a["to_shape"], w)[0]][1:]
                x, y = (x0 + x1) / 2, (y0 + y1) / 2
            self.labels[self.labels.index(lb)] = (lb[0], lb[1], tech.snap(x), tech.snap(y))
        elif kind == "swap_labels":
            la, lb = self.label(a["a"]), self.label(a["b"])
            ia, ib = self.labels.index(la), self.labels.index(lb)
            self.labels[ia], self.labels[ib] = (la[0], la[1], lb[2], lb[3]), (lb[0], lb[1], la[2], la[3])
        elif kind == "remove_label":
            self.labels.remove(self.label(a["text"]))
        for r in self.rects:
            if not hasattr(tech.LAYER, r[0]):
                raise TosError(self.where(w), f"unknown layer {r[0]!r}")


def _columns(pl, sub):
    cols = [[pl.cols[c][r].dev.name for r in "np" if pl.cols[c][r].kind == "gate"]
            for c in range(len(pl.cols)) if pl.col_kind(c) == "gate"]
    return cols, {n: d.kind for n, d in sub.devices.items()}


def _inside_pt(r, x, y) -> bool:
    return r[1] - EPS <= x <= r[3] + EPS and r[2] - EPS <= y <= r[4] + EPS


def _contains(outer, inner) -> bool:
    return (outer[0] - EPS <= inner[0] and outer[1] - EPS <= inner[1]
            and inner[2] <= outer[2] + EPS and inner[3] <= outer[3] + EPS)


def _dist(r, x, y) -> float:
    dx = max(r[1] - x, 0.0, x - r[3])
    dy = max(r[2] - y, 0.0, y - r[4])
    return (dx * dx + dy * dy) ** 0.5


def _area(r) -> float:
    return (r[3] - r[1]) * (r[4] - r[2])


def _subtract(r, b):
    """r minus box b as up to four rectangles; None if they do not overlap."""
    x0, y0, x1, y1 = r
    bx0, by0, bx1, by1 = b
    if bx0 >= x1 - EPS or bx1 <= x0 + EPS or by0 >= y1 - EPS or by1 <= y0 + EPS:
        return None
    out = []
    if by0 > y0 + EPS:
        out.append((x0, y0, x1, by0))
    if by1 < y1 - EPS:
        out.append((x0, by1, x1, y1))
    my0, my1 = max(y0, by0), min(y1, by1)
    if bx0 > x0 + EPS:
        out.append((x0, my0, bx0, my1))
    if bx1 < x1 - EPS:
        out.append((bx1, my0, x1, my1))
    return out


_BIN = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
_EDGES = {"x0": 0, "y0": 1, "x1": 2, "y1": 3}


def _eval(expr, env: dict, width: float, where: str) -> float:
    """A coordinate: a number or an expression of numbers, + - * /, REF.x0|y0|x1|y1|xc|yc
    (a box named in the op's refs), W (cell width), H (cell height), rules.* and grid.* (tech)."""
    if isinstance(expr, (int, float)):
        return float(expr)

    def ev(n):
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.BinOp) and type(n.op) in _BIN:
            return _BIN[type(n.op)](ev(n.left), ev(n.right))
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, ast.USub):
            return -ev(n.operand)
        if isinstance(n, ast.Name) and n.id in ("W", "H"):
            return width if n.id == "W" else tech.CELL_H
        if isinstance(n, ast.Attribute):
            chain, m = [], n
            while isinstance(m, ast.Attribute):
                chain.insert(0, m.attr)
                m = m.value
            if isinstance(m, ast.Name) and m.id in env and len(chain) == 1:
                b = env[m.id]
                e = chain[0]
                if e in _EDGES:
                    return b[_EDGES[e]]
                if e in ("xc", "yc"):
                    return (b[0] + b[2]) / 2 if e == "xc" else (b[1] + b[3]) / 2
            if isinstance(m, ast.Name) and m.id in ("rules", "grid"):
                v = getattr(tech, m.id)
                for c in chain:
                    v = getattr(v, c, None)
                if isinstance(v, (int, float)):
                    return float(v)
        raise TosError(where, f"cannot evaluate {ast.unparse(n)!r} in coordinate {expr!r}")
    try:
        return ev(ast.parse(str(expr), mode="eval").body)
    except SyntaxError as e:
        raise TosError(where, f"coordinate {expr!r} is not an expression") from e


# ================================================================ applying a fault
def placement_rows(f: Fault, placement: Path | None = None) -> dict[str, list[str]]:
    """The placement rows the fault's generator edits are applied to (the cell's placement.yaml,
    or `placement`), with its placement_replace runs applied; a run that is not there is an error."""
    where = f"{f.cell}/fault {f.name} generator"
    path = Path(placement) if placement else flow.cell_dir(f.cell) / "placement.yaml"
    try:
        rows = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(path), f"cannot read the placement: {e}") from e
    rows = {r: [str(t) for t in rows[r]] for r in "np"}
    sw = (f.generator or {}).get("swap_nets")
    if sw:
        swap = {sw["a"]: sw["b"], sw["b"]: sw["a"]}
        rows = {r: [swap.get(t, t) for t in items] for r, items in rows.items()}
    for r, (old, new) in ((f.generator or {}).get("placement_replace") or {}).items():
        old, new = [str(t) for t in old], [str(t) for t in new]
        items = rows[r]
        at = next((k for k in range(len(items) - len(old) + 1) if items[k:k + len(old)] == old), None)
        if at is None:
            raise TosError(where, f"row {r} of {path} has no run {old}")
        rows[r] = items[:at] + new + items[at + len(old):]
    return rows


def generator_inputs(f: Fault, placement: Path | None = None) -> tuple[str, dict[str, list[str]]]:
    """The fault's edited copies of the cell's CDL (text) and placement rows (its placement.yaml,
    or `placement`, a draft): connect and swap_nets applied to the CDL, placement_replace (and the
    swap) to the rows."""
    where = f"{f.cell}/fault {f.name} generator"
    gen = f.generator or {}
    lines = flow.cdl_path(f.cell).read_text().splitlines()
    devs = {}
    for k, ln in enumerate(lines):
        w = ln.split()
        if w and w[0][0] in "Xx" and len(w) >= 6:
            devs[w[0]] = k

    def edit(dev: str, pin: str, fn):
        if dev not in devs:
            raise TosError(where, f"no device {dev} in {flow.cdl_path(f.cell)}")
        w = lines[devs[dev]].split()
        pos = "dgsb".index(pin) + 1
        w[pos] = fn(w[pos])
        lines[devs[dev]] = " ".join(w)

    for c in gen.get("connect", []):
        edit(c["device"], c["pin"], lambda _old, n=c["net"]: n)
    sw = gen.get("swap_nets")
    if sw:
        swap = {sw["a"]: sw["b"], sw["b"]: sw["a"]}
        for dev in sw["devices"]:
            for pin in "dgs":
                edit(dev, pin, lambda old: swap.get(old, old))
    return "\n".join(lines) + "\n", placement_rows(f, placement)


def _generate(f: Fault, work: Path, placement: Path | None = None) -> Shapes:
    """Re-run the generator on edited copies of the cell's CDL and placement (its placement.yaml,
    or `placement`, a draft)."""
    from .gen.cdl import parse_cdl
    from .gen.layout import build
    from .gen.placement import load_placement
    text, rows = generator_inputs(f, placement)
    d = work / "gen"
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{f.cell}.cdl").write_text(text)
    (d / "placement.yaml").write_text(yaml.safe_dump(rows, default_flow_style=True))
    sub = parse_cdl(d / f"{f.cell}.cdl", f.cell)
    pl = load_placement(d / "placement.yaml", sub)
    return Shapes.from_geom(build(sub, pl), pl, sub)


FINGER = "FINGER"


def fingers_of(cell: str, device: str) -> list[str]:
    """The fingers DEVICE, DEVICE_2, DEVICE_3 ... of a device of the cell's CDL (a device wider than
    a row's finger is drawn as several), in finger order; an error if the CDL has none."""
    from .gen.cdl import parse_cdl
    devs = parse_cdl(flow.cdl_path(cell), cell).devices
    out = [d for d in devs if d == device or re.fullmatch(re.escape(device) + r"_\d+", d)]
    if not out:
        raise TosError(f"{cell}/faults", f"each_finger: no device {device} in {flow.cdl_path(cell)}")
    return sorted(out, key=lambda d: 1 if d == device else int(d.rsplit("_", 1)[1]))


def expand_ops(f: Fault) -> list[dict]:
    """The fault's operations with every `each_finger: DEVICE` operation repeated once per finger of
    DEVICE, the value FINGER in its arguments replaced by the finger's name."""
    def sub(node, name):
        if isinstance(node, dict):
            return {k: sub(v, name) for k, v in node.items()}
        if isinstance(node, list):
            return [sub(v, name) for v in node]
        return name if node == FINGER else node
    out = []
    for op in f.ops:
        kind, a = next(iter(op.items()))
        if isinstance(a, dict) and "each_finger" in a:
            rest = {k: v for k, v in a.items() if k != "each_finger"}
            out += [{kind: sub(rest, d)} for d in fingers_of(f.cell, a["each_finger"])]
        else:
            out.append(op)
    return out


def prepare(f: Fault, root: Path = WORK, placement: Path | None = None) -> Path:
    """Apply `f` to a copy in root/<name>/: layout source and GDS. Returns the GDS. With
    `placement` (a draft placement of a cell outside the registry) the fault is applied to the
    generator's layout on it instead of the committed layout source."""
    from .gen.emit import write_source
    from .gen.layout import CellGeom, R
    work = root / f.name
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    if f.generator:
        s = _generate(f, work, placement)
    else:
        s = Shapes.from_draft(f.cell, placement) if placement else Shapes.from_library(f.cell)
    for op in expand_ops(f):
        s.apply(op)
    g = CellGeom(f.cell, s.width, [R(*r) for r in s.rects], list(s.labels), {})
    write_source(g, work / "layout" / f"{f.cell}.py", header=f"FAULT {f.name}")
    return flow.write_gds(f.cell, src_dir=work / "layout", out=work / f"{f.cell}.gds")


# ================================================================ the checks
@dataclass
class Verdict:
    flag: bool | None          # True: the check flags the cell; None: the check could not run
    detail: str
    evidence: frozenset | None = None   # what was flagged (DRC boxes, failing vectors), to compare with the control


def floating_nets(spice: Path, cell: str) -> list[str]:
    """Nets of the extracted netlist that reach transistor gates only (no port, no source/drain)."""
    text = re.sub(r"\n\+", " ", spice.read_text())
    ports, gates, driven, inside = set(), set(), set(), False
    for ln in text.splitlines():
        w = ln.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1] == cell:
            inside, ports = True, set(w[2:])
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "Xx":
            pos = [t for t in w[1:] if "=" not in t]
            if len(pos) >= 5 and pos[4].startswith("sky130_fd_pr__"):
                driven |= {pos[0], pos[2]}
                gates.add(pos[1])
    return sorted(gates - driven - ports)


def run_group(group: str, cell: str, gds: Path, work: Path) -> dict[str, Verdict]:
    """Run one tool on the faulted GDS; returns a verdict per check it serves."""
    from .verify import abut, magic, netgen, openroad, pinaccess
    from .views.lef import write_lef_library
    wd = work / group
    try:
        if group == "drc":
            r = magic.drc(gds, cell, wd)
            return {"drc": Verdict(r.count > 0, f"{r.count} errors {[e[0] for e in r.errors][:4]}", _boxes(r))}
        if group == "lvs":
            spice = magic.extract_lvs(gds, cell, wd / "ext")
            r = netgen.lvs(spice, flow.reference_cdl(cell, wd), cell, wd / "lvs")
            return {"lvs": Verdict(not r.ok, r.summary + (" (property errors)" if r.property_errors else ""))}
        if group == "pin_access":
            pts = pinaccess.check_pin_access(gds, cell)
            want = set(flow.directions(cell))
            few = {p: len(pts.get(p, [])) for p in sorted(want | set(pts))
                   if p not in want or len(pts.get(p, [])) < pinaccess.MIN_POINTS}
            return {"pin_access": Verdict(bool(few), f"pins short of {pinaccess.MIN_POINTS} points: {few}"
                                          if few else "every pin has access")}
        if group == "openroad":
            lef = flow.write_lef(cell, gds, wd / "lef" / f"{cell}.lef")
            lib = write_lef_library([lef], wd / "lef" / f"{cell}_lib.lef")
            r = openroad.openroad_pin_access([lib], [cell], wd / "run")
            return {"openroad": Verdict(not r.ok, f"no_ap={r.no_ap} drvs={r.violations} "
                                        f"DRT-0073={r.drt_0073} {r.errors[:2]}")}
        if group == "abut":
            top = abut.compose_abutment(gds, cell, wd / "abut.gds")
            r = magic.drc_top(wd / "abut.gds", top, wd / "drc")
            return {"abut": Verdict(r.count > 0, f"{r.count} errors {[e[0] for e in r.errors][:4]}", _boxes(r))}
        if group == "sim":
            return _sim(cell, gds, wd)
    except TosError as e:
        return {c: Verdict(None, f"error: {e}") for c, g in GROUP.items() if g == group}
    raise TosError(f"{cell}/faults", f"unknown check group {group}")


def _boxes(r) -> frozenset:
    return frozenset((why, box) for why, boxes in r.errors for box in boxes)


def _sim(cell: str, gds: Path, wd: Path) -> dict[str, Verdict]:
    """Function bench on the extracted R+C netlist at CORNERS, split into the ordinary vectors
    (function) and the long holds of stored values (hold: the keeper against leakage)."""
    from .sim.function import check_function
    from .verify import magic
    rc = magic.extract_rc(gds, cell, wd / "rc")
    floating = floating_nets(wd / "rc" / "lvs" / f"{cell}.spice", cell)
    fn, hold, errors, n_hold = [], [], [], 0
    fn_ev, hold_ev = set(), set()
    checks = flow.function_checks(cell)
    for corner in CORNERS:
        if checks != ["function"]:      # a sequential cell: its mode benches; long holds are named so
            for check in checks:
                try:
                    r = flow.run_function_check(check, cell, rc, corner)
                except TosError as e:
                    errors.append(f"{corner} {check}: {e}")
                    continue
                for x in r.failures:
                    held = "hold" in x.lower() or "held" in x.lower()
                    (hold if held else fn).append(x)
                    (hold_ev if held else fn_ev).add((corner, check, x.split(":")[0]))
                n_hold += 1   # the mode benches hold stored values across long idle stretches
            continue
        try:
            r = check_function(cell, rc, corner)
        except TosError as e:
            errors.append(f"{corner}: {e}")
            continue
        for v in r.vectors:
            held = " held " in v.label
            n_hold += held
            bad = [x for x in r.failures if x.startswith(f"{cell} {corner} vector {v.label}:")]
            (hold if held else fn).extend(bad)
            if bad:
                (hold_ev if held else fn_ev).add((corner, v.label))
    out = {}
    if fn or floating:
        parts = ([f"floating gate nets {floating}"] if floating else []) + fn[:2] + errors[:1]
        out["function"] = Verdict(True, f"{len(fn)} failing vectors; " + "; ".join(parts),
                                  frozenset(fn_ev | {("floating", n) for n in floating}))
    elif errors:
        out["function"] = Verdict(None, "error: " + "; ".join(errors))
    else:
        out["function"] = Verdict(False, f"all vectors pass at {', '.join(CORNERS)}")
    if hold:
        out["hold"] = Verdict(True, f"{len(hold)} failing holds; {hold[0]}", frozenset(hold_ev))
    elif errors:
        out["hold"] = Verdict(None, "error: " + "; ".join(errors))
    elif n_hold == 0:
        out["hold"] = Verdict(None, "n.a.: the cell's bench has no long holds")
    else:
        out["hold"] = Verdict(False, f"{n_hold // len(CORNERS)} long holds kept at {', '.join(CORNERS)}")
    return out


# ================================================================ the harness
@dataclass
class Outcome:
    status: str                 # caught, MISSED, clean, FALSE ALARM, as control, error, n.a., skipped, -
    detail: str = ""
    bad: bool = False           # counts against the run
    evidence: frozenset | None = None


@dataclass
class FaultResult:
    fault: Fault
    outcomes: dict[str, Outcome]

    @property
    def bad(self) -> bool:
        return any(o.bad for o in self.outcomes.values())


def judge(f: Fault, check: str, v: Verdict | None) -> Outcome:
    must = check in f.must_catch
    if check in NOT_AVAILABLE:
        return Outcome("n.a.", NOT_AVAILABLE[check])
    if v is None:
        return Outcome("-", "not run")
    if v.flag is None:
        na = v.detail.startswith("n.a.")
        return Outcome("n.a." if na else "error", v.detail, bad=must or (f.control and not na))
    if f.control:
        return Outcome("FALSE ALARM" if v.flag else "clean", v.detail, bad=v.flag, evidence=v.evidence)
    if v.flag:
        return Outcome("caught", v.detail, evidence=v.evidence)
    return Outcome("MISSED" if must else "clean", v.detail, bad=must)


def _child(tx, fn, args) -> None:
    try:
        tx.send(("ok", fn(*args)))
    except TosError as e:
        tx.send(("error", str(e)))
    except Exception as e:  # noqa: BLE001 - reported to the parent as a tool failure
        tx.send(("error", f"{type(e).__name__}: {e}"))


def _isolated(fn, *args):
    """fn(*args) in a fresh process, so a crashing tool (libngspice has segfaulted here) costs
    one check, not the run. Returns ("ok", value) or ("error", message)."""
    ctx = mp.get_context("spawn")
    rx, tx = ctx.Pipe(duplex=False)
    p = ctx.Process(target=_child, args=(tx, fn, args))
    p.start()
    tx.close()
    try:
        out = rx.recv()
    except EOFError:
        out = None
    p.join()
    return out or ("error", f"the worker process died (exit code {p.exitcode})")


def run(faults: list[Fault], must_only: bool = False, jobs: int | None = None,
        root: Path = WORK) -> list[FaultResult]:
    """Apply each fault and run its checks (all, or only its must_catch ones with must_only;
    controls always get every check), each tool run in its own process, `jobs` at a time."""
    results: dict[str, FaultResult] = {}
    live = []
    for f in faults:
        if not f.built():
            msg = f"cell not yet built (no {flow.LAYOUT_DIR.relative_to(ROOT)}/{f.cell}.py)"
            results[f.name] = FaultResult(f, {c: Outcome("skipped", msg) for c in CHECKS})
        else:
            live.append(f)
    verdicts: dict[str, dict[str, Verdict]] = {}
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as ex:
        prepared = dict(zip([f.name for f in live], ex.map(lambda f: _isolated(prepare, f, root), live)))
        futs = {}
        for f in live:
            kind, gds = prepared[f.name]
            if kind != "ok":
                results[f.name] = FaultResult(f, {c: Outcome("error", f"fault not applied: {gds}", bad=True)
                                                  for c in CHECKS})
                continue
            wanted = CHECKS if (f.control or not must_only) else f.must_catch
            for g in sorted({GROUP[c] for c in wanted if c in GROUP}):
                futs[(f.name, g)] = ex.submit(_isolated, run_group, g, f.cell, gds, root / f.name)
        for (name, g), fut in futs.items():
            kind, v = fut.result()
            if kind != "ok":
                v = {c: Verdict(None, f"error: {v}") for c, gg in GROUP.items() if gg == g}
            verdicts.setdefault(name, {}).update(v)
    for f in live:
        if f.name not in results:
            v = verdicts.get(f.name, {})
            results[f.name] = FaultResult(f, {c: judge(f, c, v.get(c)) for c in CHECKS})
    # a flag the unchanged cell raises too (the same DRC boxes, the same failing vectors, or for
    # LVS any mismatch) is no evidence that the fault was caught
    for r in results.values():
        ctl = results.get(control(r.fault.cell).name)
        if r.fault.control or ctl is None:
            continue
        for c, o in r.outcomes.items():
            co = ctl.outcomes[c]
            if o.status == "caught" and co.status == "FALSE ALARM" and (
                    o.evidence is None or co.evidence is None or o.evidence <= co.evidence):
                r.outcomes[c] = Outcome("as control", "the unchanged cell flags this check too: " + o.detail,
                                        bad=c in r.fault.must_catch)
    return [results[f.name] for f in faults]


def table(results: list[FaultResult]) -> str:
    w0 = max([len("fault")] + [len(r.fault.name) for r in results])
    ws = [max(len(c), 11) for c in CHECKS]
    head = f"{'fault':<{w0}}  " + "  ".join(f"{c:<{w}}" for c, w in zip(CHECKS, ws))
    lines = [head, "-" * len(head)]
    for r in results:
        cells = []
        for c, w in zip(CHECKS, ws):
            o = r.outcomes[c]
            mark = "*" if c in r.fault.must_catch else ""
            cells.append(f"{o.status + mark:<{w}}")
        lines.append(f"{r.fault.name:<{w0}}  " + "  ".join(cells))
    lines.append("(* = must catch)")
    return "\n".join(lines)


def details(results: list[FaultResult]) -> str:
    out = []
    for r in results:
        f = r.fault
        out.append(f"{f.name} [{f.cell}] {f.where}: {f.description.splitlines()[0] if f.description else ''}")
        for c in CHECKS:
            o = r.outcomes[c]
            if o.status not in ("-",):
                out.append(f"    {c:<16} {o.status:<11} {o.detail[:300]}")
    return "\n".join(out)


def _write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, suffix=".part")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tolerant_sizer.faults", description=__doc__.split("\n\n")[0])
    ap.add_argument("--fault", action="append", help="fault name (repeat; controls are none_<cell>)")
    ap.add_argument("--cell", action="append", help="only faults of this cell (repeat)")
    ap.add_argument("--must-only", action="store_true", help="run only each fault's must_catch checks")
    ap.add_argument("--faults-file", type=Path, default=FAULTS_YAML)
    ap.add_argument("-j", type=int, default=0, help="parallel jobs (default: cores)")
    a = ap.parse_args(argv)
    try:
        faults = all_faults(a.faults_file)
        if a.fault:
            names = {f.name for f in faults}
            unknown = [n for n in a.fault if n not in names]
            if unknown:
                raise TosError(str(a.faults_file), f"no fault named {unknown}; known: {sorted(names)}")
            faults = [f for f in faults if f.name in a.fault]
        if a.cell:
            faults = [f for f in faults if f.cell in a.cell]
        results = run(faults, must_only=a.must_only, jobs=a.j or None)
    except TosError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    text = table(results) + "\n\n" + details(results) + "\n"
    print(text)
    _write_atomic(WORK / "report.txt", text)
    bad = [r.fault.name for r in results if r.bad]
    if bad:
        print(f"[faults] FAIL: {', '.join(bad)} (a must-catch check missed, a control raised a flag, "
              "or a required check could not run)", file=sys.stderr)
        return 1
    skipped = sum(all(o.status == "skipped" for o in r.outcomes.values()) for r in results)
    print(f"[faults] {len(results) - skipped} runs: every must-catch check caught its fault, no control "
          f"raised a flag; {skipped} skipped (cell not yet built); report: {WORK / 'report.txt'}")
    return 0


if __name__ == "__main__":
    # the workers unpickle functions by module name: run main() of the imported module, not of __main__
    from tolerant_sizer.faults import main as _main
    sys.exit(_main())
