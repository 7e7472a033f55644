"""Reader for our hand-written CDL: one .subckt, X devices with full sky130_fd_pr__ model names.

Errors name the file and line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from ..errors import TosError
from ..tech import check_grid, rules

# Devices the library may use, and what each may be used for (invariants of the library).
KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8": "n",
    # what an nfet narrower than difftap.2's 0.42 um is under areaid.standardc: Magic extracts it
    # as this device and the kit models it separately (binned at the minimum length only)
    "sky130_fd_pr__special_nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
}
LVT = {"sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
# invariant of the library: every lvt device (n and p) at least poly.1b's length, the kit's
# minimum for a pfet under lvtn
LVT_MIN_L = rules.poly.lvt_pfet_l_min
SPECIAL = "sky130_fd_pr__special_nfet_01v8"
POWER = ("VGND", "VNB", "VPB", "VPWR")


def port_order(ports) -> list[str]:
    """The order of a cell's ports wherever a position means something: its CDL's .subckt line
    (a netlist instantiates the cell through it by position) and the PINs of its LEF macro. By name."""
    return sorted(ports)


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    line: int

    @property
    def kind(self) -> str:
        return KIT_DEVICES[self.model]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: dict[str, Device] = field(default_factory=dict)
    path: Path | None = None

    def nets(self) -> set[str]:
        out = set(self.ports)
        for dv in self.devices.values():
            out |= {dv.d, dv.g, dv.s, dv.b}
        return out

    @property
    def signal_ports(self) -> list[str]:
        return [p for p in self.ports if p not in POWER]


_PARAM = re.compile(r"^(\w+)\s*=\s*([0-9.eE+-]+)(u?)$")


def _logical_lines(text: str):
    """Yield (first line number, joined text) with '+' continuations folded and comments dropped."""
    cur, start = None, 0
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is None:
                raise TosError(f"?:{i}", "continuation line with nothing to continue")
            cur += " " + s[1:]
            continue
        if cur is not None:
            yield start, cur
        cur, start = s, i
    if cur is not None:
        yield start, cur


def parse_cdl(path: Path, cell: str | None = None) -> Subckt:
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise TosError(str(path), f"cannot read CDL: {e}") from e
    sub: Subckt | None = None
    found: list[Subckt] = []
    for ln, s in _logical_lines(text):
        where = f"{path}:{ln}"
        tok = s.split()
        key = tok[0].lower()
        if key == ".subckt":
            if sub is not None:
                raise TosError(where, f".subckt {tok[1] if len(tok) > 1 else ''} inside .subckt {sub.name}")
            if len(tok) < 2:
                raise TosError(where, ".subckt without a name")
            sub = Subckt(tok[1], tok[2:], path=path)
        elif key == ".ends":
            if sub is None:
                raise TosError(where, ".ends without .subckt")
            found.append(sub)
            sub = None
        elif key.startswith("x"):
            if sub is None:
                raise TosError(where, "device outside a .subckt")
            sub.devices[tok[0]] = _device(tok, where, sub)
        elif key.startswith("m"):
            raise TosError(where, f"'{tok[0]}': write devices as X instances with full kit model names "
                                  "(sky130_fd_pr__nfet_01v8 ...), not M/CDL style")
        elif key.startswith("."):
            if key in (".global", ".param", ".option", ".end"):
                continue
            raise TosError(where, f"unsupported card {tok[0]}")
        else:
            raise TosError(where, f"cannot parse line: {s[:60]}")
    if sub is not None:
        raise TosError(str(path), f".subckt {sub.name} has no .ends")
    if cell is not None:
        found = [f for f in found if f.name == cell]
        if not found:
            raise TosError(str(path), f"no .subckt {cell}")
    if len(found) != 1:
        raise TosError(str(path), f"expected one .subckt, found {len(found)}")
    _check(found[0])
    return found[0]


def _device(tok: list[str], where: str, sub: Subckt) -> Device:
    if len(tok) < 6:
        raise TosError(where, f"device {tok[0]} needs 'd g s b model w= l='")
    name, d, g, s, b, model = tok[:6]
    if tok[0] in sub.devices:
        raise TosError(where, f"device {name} defined twice")
    if model not in KIT_DEVICES:
        raise TosError(where, f"device {name}: model '{model}' is not one this library uses from the kit "
                              f"({', '.join(sorted(KIT_DEVICES))})")
    params = {}
    for p in tok[6:]:
        m = _PARAM.match(p)
        if not m:
            raise TosError(where, f"device {name}: cannot parse parameter '{p}'")
        params[m.group(1).lower()] = float(m.group(2))
    for k in ("w", "l"):
        if k not in params:
            raise TosError(where, f"device {name}: missing {k}=")
    extra = set(params) - {"w", "l"}
    if extra:
        raise TosError(where, f"device {name}: unsupported parameters {sorted(extra)}")
    w = check_grid(params["w"], f"{where} {name} w")
    l = check_grid(params["l"], f"{where} {name} l")
    check_device_size(model, w, l, f"{where} {name}")
    bulk = "VNB" if KIT_DEVICES[model] == "n" else "VPB"
    if b != bulk:
        raise TosError(where, f"device {name}: body must be {bulk}, is {b}")
    return Device(name, d, g, s, b, model, w, l, int(where.rsplit(":", 1)[1]))


def check_device_size(model: str, w: float, l: float, where: str) -> None:
    kind = KIT_DEVICES[model]
    d = rules.difftap
    if model == SPECIAL:
        if not (d.w_min_stdcell - 1e-9 <= w < d.w_min - 1e-9):
            raise TosError(where, f"{model} is the standard-cell nfet for {d.w_min_stdcell} <= w < {d.w_min} um; "
                                  f"w={w} (use sky130_fd_pr__nfet_01v8 from {d.w_min} um)")
        if abs(l - rules.poly.width) > 1e-9:
            raise TosError(where, f"{model} is binned for l={rules.poly.width} um only; l={l}")
        return
    if w < d.w_min - 1e-9:
        hint = f" (an nfet of {d.w_min_stdcell} <= w < {d.w_min} um is {SPECIAL})" if kind == "n" else ""
        raise TosError(where, f"w={w} is below the rule minimum {d.w_min} um for {model} (difftap.2){hint}")
    if l < rules.poly.width - 1e-9:
        raise TosError(where, f"l={l} is below the minimum gate length {rules.poly.width} um (poly.1a)")
    if model in LVT and l < LVT_MIN_L - 1e-9:
        raise TosError(where, f"{model} l={l} is below {LVT_MIN_L} um: lvt devices in this library need "
                              f"l >= {LVT_MIN_L} um (poly.1b)")


def _check(sub: Subckt) -> None:
    where = str(sub.path)
    for p in POWER:
        if p not in sub.ports:
            raise TosError(where, f".subckt {sub.name} lacks port {p}")
    used = {n for dv in sub.devices.values() for n in (dv.d, dv.g, dv.s)}
    for p in sub.signal_ports:
        if p not in used:
            raise TosError(where, f"port {p} of {sub.name} connects to no device")
    for dv in sub.devices.values():
        if dv.kind == "p" and dv.model not in ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt"):
            raise TosError(f"{sub.path}:{dv.line}", f"{dv.name}: pull-ups must be pfet_01v8_hvt")
    lvt = [dv for dv in sub.devices.values() if dv.model in LVT]
    if lvt:
        defn, src = cell_definition(sub)
        stacks = celement_stacks(sub, defn)
        for dv in lvt:
            if dv.name not in stacks:
                raise TosError(f"{sub.path}:{dv.line}",
                               f"{dv.name}: {dv.model} outside the C-element stacks that {src} names "
                               f"({', '.join(sorted(stacks)) or 'none'}): lvt devices are allowed only there")


def cell_definition(sub: Subckt) -> tuple[dict, str]:
    """The cell's definition (cell.yaml) beside its CDL, else the registry's of that name; and where
    it was read. No definition: an empty one."""
    from .. import ROOT
    for p in ([sub.path.parent / "cell.yaml"] if sub.path else []) + [ROOT / "cells" / sub.name / "cell.yaml"]:
        if p.is_file():
            try:
                return yaml.safe_load(p.read_text()) or {}, str(p)
            except yaml.YAMLError as e:
                raise TosError(str(p), f"cannot read {sub.name}'s definition: {e}") from e
    return {}, f"no cell.yaml of {sub.name}"


def celement_stacks(sub: Subckt, definition: dict) -> set[str]:
    """The devices of the C-element stacks that a cell's definition names: the series networks
    (two or more devices) from a C-element's node through nets inside the cell to a rail, each
    entered through a device gated by one of the C-element's inputs. A `celement` output names
    its inputs; its node is the net where the n and p devices they gate meet. A sequential cell
    names its C-element as internal C: [node, keeper node]; there the inputs are every gate but
    the keeper node (the keeper's devices, straight to a rail or stacked, are not the C-element's)."""
    nodes: dict[str, object] = {}        # node -> which gates enter its stacks
    for spec in (definition.get("outputs") or {}).values():
        if isinstance(spec, dict) and isinstance(spec.get("celement"), dict):
            ins = frozenset(spec["celement"].get("inputs") or [])
            kinds: dict[str, set[str]] = {}
            for dv in sub.devices.values():
                if dv.g in ins:
                    for n in (dv.d, dv.s):
                        kinds.setdefault(n, set()).add(dv.kind)
            for n, k in kinds.items():
                if k == {"n", "p"}:
                    nodes[n] = lambda g, ins=ins: g in ins
    internal = (definition.get("sequential") or {}).get("internal")
    c = internal.get("C") if isinstance(internal, dict) else None
    if c:
        keeper = str(c[1]) if len(c) > 1 else None
        nodes[str(c[0])] = lambda g, keeper=keeper: g != keeper
    ends = set(POWER) | set(sub.ports) | set(nodes)
    stack: set[str] = set()
    for node, enters in nodes.items():
        for dv in sub.devices.values():
            for a, b in ((dv.d, dv.s), (dv.s, dv.d)):
                if a == node and b not in ends and enters(dv.g):
                    below = _to_rails(sub, b, ends)
                    if below:
                        stack |= {dv.name} | below
    return stack


def _to_rails(sub: Subckt, net: str, ends: set[str]) -> set[str]:
    """The devices on channel paths from the inner net `net` down to a rail (VPWR, VGND) through
    inner nets only; empty when no such path reaches a rail."""
    found, seen, todo = set(), {net}, [net]
    reached = False
    while todo:
        m = todo.pop()
        for dv in sub.devices.values():
            for a, b in ((dv.d, dv.s), (dv.s, dv.d)):
                if a != m:
                    continue
                if b in ("VPWR", "VGND"):
                    found.add(dv.name)
                    reached = True
                elif b not in ends and b not in seen:
                    found.add(dv.name)
                    seen.add(b)
                    todo.append(b)
    return found if reached else set()
