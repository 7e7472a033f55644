"""Function (truth-table) bench: does a subckt netlist of one of our cells do what cells/<cell>/cell.yaml says?

Works on any netlist of the cell with the cell's port names (the hand-written CDL or an extracted
R+C netlist). The bench, in one ngspice session and one transient:
  * drives the inputs with piecewise-linear ramps (INPUT_RAMP, 0-100 %),
  * loads every output with LOAD_FANOUT inputs of the kit's sky130_fd_sc_hd__inv_1 (its subckt is
    read from the kit's SPICE netlist at run time),
  * walks the cell's state graph so that every transition between input vectors is taken from
    every reachable state (for a combinational cell: every vector entered from every other one;
    for a C-element also the hold states entered from both sides),
  * for every C-element output, holds each stored value (0 and 1) under each disagreeing input
    combination for HOLD_LONG, so a missing or broken keeper shows up,
  * after SETTLE past each input change, checks that each output stays at its expected level
    for the rest of the vector: high > 0.8*VDD, low < 0.2*VDD.

Numerics (measured on the four cells, see tests/test_sim.py): a keeper-less C-element keeps its
value for 1-100 ms in simulation (its floating node drifts to a leakage balance), so the long
hold is HOLD_LONG = 100 ms with gmin/abstol at 1e-15 (the defaults, 1e-12, are as large as the
leakage). Quiet holds then run with large steps (TMAX = MAX_STEP); the short vectors stay
accurate because every ramp corner is a breakpoint and the truncation-error control is tight
(trtol=1, reltol=1e-5): against a 9 ps TMAX run the sampled levels agree within 10 mV. A small
TMAX on a long run also trips an ngspice rounding problem ("timestep too small" at a breakpoint
once TMAX*1e-11 nears the float resolution of the time).
"""
from __future__ import annotations

import re
from collections import deque
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import numpy as np
import yaml

from .. import ROOT, tech
from ..errors import TosError
from .kit import kit_subckt
from .ngspice import Session, deck_header

# a hang guard, not a figure: these benches take seconds, but a CI machine under full load
# (every core running a tool) has been seen to need over 120 s for one
HANG_GUARD = 600.0

CELLS_DIR = ROOT / "cells"
PERIOD = 2e-9        # one vector
SETTLE = 1e-9        # outputs are checked from this long after an input change
HOLD_LONG = 0.1      # long hold with disagreeing inputs: a proxy for a static hold (see module doc)
INPUT_RAMP = 75e-12  # 0-100 % input ramp (60 ps 10-90 %)
LOAD_FANOUT = 4      # kit inv_1 inputs on each output
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
HIGH, LOW = 0.8, 0.2  # logic thresholds, fractions of VDD
PRINT_STEP = 10e-12
MAX_STEP = HOLD_LONG / 1000  # TMAX: quiet holds run in large steps; edges are resolved by breakpoints + OPTIONS
OPTIONS = ".options trtol=1 reltol=1e-5 gmin=1e-15 abstol=1e-15"
SUPPLY_DIRS = {"power", "ground", "nwell", "pwell"}


# ---- cell definition -----------------------------------------------------------------------
class _Expr:
    """Boolean expression over input names: ! & | ^ ( ) 0 1. Precedence ! > & > ^ > |."""

    def __init__(self, text: str, names: list[str], where: str):
        self.where, self.names = where, set(names)
        self.toks = re.findall(r"[A-Za-z_]\w*|[01!&|^()]|\S", text)
        self.i = 0
        self.tree = self._or()
        if self.i != len(self.toks):
            raise TosError(where, f"unexpected '{self.toks[self.i]}' in function '{text}'")

    def _peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else None

    def _take(self):
        t = self._peek()
        if t is None:
            raise TosError(self.where, "function ends too early")
        self.i += 1
        return t

    def _bin(self, op, sub):
        node = sub()
        while self._peek() == op:
            self.i += 1
            node = (op, node, sub())
        return node

    def _or(self):
        return self._bin("|", self._xor)

    def _xor(self):
        return self._bin("^", self._and)

    def _and(self):
        return self._bin("&", self._not)

    def _not(self):
        t = self._take()
        if t == "!":
            return ("!", self._not())
        if t == "(":
            node = self._or()
            if self._take() != ")":
                raise TosError(self.where, "missing ')' in function")
            return node
        if t in ("0", "1"):
            return int(t)
        if t in self.names:
            return t
        raise TosError(self.where, f"'{t}' in function is not an input ({', '.join(sorted(self.names))})")

    def __call__(self, env: dict[str, int], node=None) -> int:
        node = self.tree if node is None else node
        if isinstance(node, int):
            return node
        if isinstance(node, str):
            return env[node]
        if node[0] == "!":
            return 1 - self(env, node[1])
        a, b = self(env, node[1]), self(env, node[2])
        return {"&": a & b, "|": a | b, "^": a ^ b}[node[0]]


@dataclass
class CellDef:
    cell: str
    ports: dict[str, str]                 # name -> direction
    inputs: list[str]
    outputs: dict[str, object]            # name -> _Expr or ("celement", [inputs], inverting)

    def step(self, held: dict[str, int | None], env: dict[str, int]) -> dict[str, int | None]:
        """Outputs after applying input vector `env` with outputs `held` before it (None: unknown)."""
        out = {}
        for o, spec in self.outputs.items():
            if isinstance(spec, _Expr):
                out[o] = spec(env)
            else:
                _, ins, inv = spec
                vals = {env[i] for i in ins}
                out[o] = (vals.pop() ^ inv) if len(vals) == 1 else held[o]
        return out


def load_cell_def(cell: str, path: Path | None = None) -> CellDef:
    """Read cells/<cell>/cell.yaml (format documented at the top of each such file)."""
    path = Path(path) if path else CELLS_DIR / cell / "cell.yaml"
    where = str(path)
    try:
        d = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TosError(where, f"cannot read cell definition: {e}") from e
    if not isinstance(d, dict) or not isinstance(d.get("ports"), dict) or not isinstance(d.get("outputs"), dict):
        raise TosError(where, "needs 'ports' and 'outputs' mappings")
    if d.get("cell", cell) != cell:
        raise TosError(where, f"cell is '{d.get('cell')}', expected '{cell}'")
    ports = {str(k): str(v) for k, v in d["ports"].items()}
    for p, dr in ports.items():
        if dr not in {"input", "output"} | SUPPLY_DIRS:
            raise TosError(where, f"port {p}: unknown direction '{dr}'")
    for need in SUPPLY_DIRS:
        if list(ports.values()).count(need) != 1:
            raise TosError(where, f"needs exactly one port of direction '{need}'")
    inputs = [p for p, dr in ports.items() if dr == "input"]
    outputs: dict[str, object] = {}
    for o, spec in d["outputs"].items():
        w = f"{where}: output {o}"
        if ports.get(o) != "output":
            raise TosError(w, "is not a port of direction 'output'")
        if not isinstance(spec, dict) or len(spec) != 1:
            raise TosError(w, "needs exactly one of 'function' or 'celement'")
        if "function" in spec:
            outputs[o] = _Expr(str(spec["function"]), inputs, w)
        elif "celement" in spec:
            c = spec["celement"] or {}
            ins = c.get("inputs") or []
            if len(ins) < 2 or any(i not in inputs for i in ins):
                raise TosError(w, f"celement inputs {ins} must be two or more of {inputs}")
            outputs[o] = ("celement", list(ins), int(bool(c.get("inverting", False))))
        else:
            raise TosError(w, f"unknown kind '{next(iter(spec))}'")
    missing = [p for p, dr in ports.items() if dr == "output" and p not in outputs]
    if missing:
        raise TosError(where, f"outputs without a definition: {missing}")
    return CellDef(cell, ports, inputs, outputs)


# ---- vector sequence -----------------------------------------------------------------------
@dataclass
class Vector:
    index: int
    inputs: dict[str, int]
    expected: dict[str, int]
    t_start: float
    t_end: float
    label: str
    seen: dict[str, tuple[float, float]] = field(default_factory=dict)  # output -> (min, max) V


def _state_walk(cd: CellDef) -> list[tuple[tuple[int, ...], dict[str, int], bool]]:
    """(input vector, expected outputs, long hold?) list covering every transition of the
    reachable state graph, then one long hold of every held value under every disagreeing input."""
    vecs = list(product((0, 1), repeat=len(cd.inputs)))
    env = lambda v: dict(zip(cd.inputs, v))  # noqa: E731
    start_in = vecs[0]
    start = (start_in, tuple(sorted(cd.step({o: None for o in cd.outputs}, env(start_in)).items())))
    if any(v is None for _, v in start[1]):
        raise TosError(cd.cell, "outputs undefined for the all-zero input vector")

    def succ(s):
        return [(v, tuple(sorted(cd.step(dict(s[1]), env(v)).items()))) for v in vecs if v != s[0]]

    def path_to(src, goal):  # BFS: shortest list of states after src reaching goal(state)
        prev, q = {src: None}, deque([src])
        while q:
            s = q.popleft()
            if goal(s) and s != src:
                out = []
                while s != src:
                    out.append(s)
                    s = prev[s]
                return out[::-1]
            for n in succ(s):
                if n not in prev:
                    prev[n] = s
                    q.append(n)
        return None

    # reachable graph, then a greedy walk with shortest detours until every edge is used
    seen, q = {start}, deque([start])
    while q:
        for n in succ(q.popleft()):
            if n not in seen:
                seen.add(n)
                q.append(n)
    unused = {(s, n) for s in seen for n in succ(s)}
    walk, cur = [start], start
    while unused:
        nxt = next((n for n in succ(cur) if (cur, n) in unused), None)
        if nxt is None:
            detour = path_to(cur, lambda s: any((s, n) in unused for n in succ(s)))
            for s in detour:
                unused.discard((cur, s))
                walk.append(s)
                cur = s
            continue
        unused.discard((cur, nxt))
        walk.append(nxt)
        cur = nxt
    steps = [(s[0], dict(s[1]), False) for s in walk]
    # long holds for the C-element outputs
    for o, spec in cd.outputs.items():
        if isinstance(spec, _Expr):
            continue
        _, ins, _ = spec
        for val in (0, 1):
            for v in vecs:
                e = env(v)
                if len({e[i] for i in ins}) == 1:
                    continue
                goal = lambda s, v=v, val=val: s[0] == v and dict(s[1])[o] == val  # noqa: E731
                path = path_to(cur, goal)
                if path is None:
                    raise TosError(cd.cell, f"cannot reach hold state {o}={val} with {e}")
                steps += [(s[0], dict(s[1]), False) for s in path[:-1]]
                steps.append((path[-1][0], dict(path[-1][1]), True))
                cur = path[-1]
    return steps


# ---- netlist and deck ----------------------------------------------------------------------
def _subckt_ports(text: str, cell: str, where: str) -> list[str]:
    joined = re.sub(r"\n\s*\+", " ", text)
    for ln in joined.splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [p for p in w[2:] if "=" not in p]
    raise TosError(where, f"no '.subckt {cell}' in the netlist")


def _fmt_t(t: float) -> str:
    for unit, k in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if t >= k:
            return f"{t / k:.4g} {unit}"
    return f"{t * 1e12:.4g} ps"


def _pwl(times: list[float], vals: list[int], vdd: float) -> str:
    pts = [(0.0, vals[0])]
    for t, a, b in zip(times[1:], vals, vals[1:]):
        if a != b:
            pts += [(t, a), (t + INPUT_RAMP, b)]
    body = " ".join(f"{t:.12g} {v * vdd:.6g}" for t, v in pts)
    # wrap: keep deck lines short
    words, lines, cur = body.split(" "), [], ""
    for i in range(0, len(words), 2):
        pair = words[i] + " " + words[i + 1]
        if len(cur) + len(pair) > 200:
            lines.append(cur)
            cur = ""
        cur += (" " if cur else "") + pair
    lines.append(cur)
    return "pwl(" + "\n+ ".join(lines) + ")"


@dataclass
class FunctionResult:
    cell: str
    corner: str
    netlist: Path
    vectors: list[Vector]
    failures: list[str]

    @property
    def ok(self) -> bool:
        return not self.failures


def check_function(cell: str, netlist: Path, corner: str, cell_def: Path | None = None,
                   backend: str = "auto") -> FunctionResult:
    """Run the function bench of `cell` on the subckt in `netlist` at `corner` (tech.CORNERS)."""
    netlist = Path(netlist)
    where = f"{cell}/function/{corner}"
    cd = load_cell_def(cell, cell_def)
    if corner not in tech.CORNERS:
        raise TosError(where, f"unknown corner (known: {', '.join(tech.CORNERS)})")
    vdd = float(tech.CORNERS[corner]["vdd"])
    try:
        net_text = netlist.read_text()
    except OSError as e:
        raise TosError(str(netlist), f"cannot read netlist: {e}") from e
    ports = _subckt_ports(net_text, cell, str(netlist))
    by_lower = {p.lower(): p for p in cd.ports}
    if sorted(p.lower() for p in ports) != sorted(by_lower):
        raise TosError(str(netlist), f"ports {ports} differ from cell.yaml's {list(cd.ports)}")

    steps = _state_walk(cd)
    vectors, t = [], 0.0
    prev_in = None
    for i, (vin, exp, long_) in enumerate(steps):
        dur = HOLD_LONG if long_ else PERIOD
        e = dict(zip(cd.inputs, vin))
        lab = " ".join(f"{k}={v}" for k, v in e.items())
        if prev_in is not None:
            lab += " (from " + " ".join(f"{k}={v}" for k, v in zip(cd.inputs, prev_in)) + ")"
        if long_:
            lab += f" held {_fmt_t(dur)}"
        vectors.append(Vector(i, e, exp, t, t + dur, f"#{i} {lab}"))
        prev_in, t = vin, t + dur
    stop = t

    kit = kit_subckt(LOAD_CELL)
    devices = set(re.findall(r"sky130_fd_pr__\w+", net_text + kit))
    if not devices:
        raise TosError(str(netlist), "no sky130_fd_pr__ devices in the netlist")
    node = {}
    for p in ports:
        dr = cd.ports[by_lower[p.lower()]]
        node[p] = {"power": "vpwr", "nwell": "vpwr", "ground": "0", "pwell": "0"}.get(dr, f"sig_{p.lower()}")
    lines = [f"* function bench {cell} at {corner} on {netlist}", deck_header(corner, devices),
             kit, re.sub(r"(?im)^\s*\.end\s*$", "", net_text),
             "Vvpwr vpwr 0 {vdd}", OPTIONS, f"Xdut {' '.join(node[p] for p in ports)} {cell}"]
    times = [v.t_start for v in vectors]
    for k in cd.inputs:
        lines.append(f"V{k.lower()} sig_{k.lower()} 0 " + _pwl(times, [v.inputs[k] for v in vectors], vdd))
    kit_ports = _subckt_ports(kit, LOAD_CELL, str(tech.kit_spice()))
    for o in cd.outputs:
        for j in range(LOAD_FANOUT):
            conn = {"A": f"sig_{o.lower()}", "Y": f"load_{o.lower()}_{j}", "VPWR": "vpwr",
                    "VPB": "vpwr", "VGND": "0", "VNB": "0"}
            lines.append(f"Xload_{o.lower()}_{j} {' '.join(conn[p.upper()] for p in kit_ports)} {LOAD_CELL}")
    deck = "\n".join(lines) + "\n"

    with Session(deck, where, backend=backend, timeout=HANG_GUARD) as s:
        res = s.run_tran(PRINT_STEP, stop, what=f"{cell} {len(vectors)} vectors", max_step=MAX_STEP)
    tt = res["time"]
    failures = []
    for v in vectors:
        t0, t1 = v.t_start + SETTLE, v.t_end
        m = (tt > t0) & (tt < t1)
        for o, want in v.expected.items():
            w = res.get(f"sig_{o.lower()}")
            if w is None:
                raise TosError(where, f"no waveform for output {o}")
            y = np.concatenate([w[m], np.interp([t0, t1], tt, w)])
            lo, hi = float(y.min()), float(y.max())
            v.seen[o] = (lo, hi)
            if (want == 1 and lo <= HIGH * vdd) or (want == 0 and hi >= LOW * vdd):
                bad = lo if want == 1 else hi
                when = tt[m][np.argmin(w[m]) if want == 1 else np.argmax(w[m])] if m.any() else t1
                limit = f"> {HIGH * vdd:.3g} V" if want == 1 else f"< {LOW * vdd:.3g} V"
                failures.append(f"{cell} {corner} vector {v.label}: {o} expected {want} ({limit}), "
                                f"seen {bad:.3f} V at {_fmt_t(when - v.t_start)} into the vector")
    return FunctionResult(cell, corner, netlist, vectors, failures)
