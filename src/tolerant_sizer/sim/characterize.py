"""Library characterization of one cell at one corner: what the Liberty view holds, measured.

Everything runs in ngspice sessions (sim/ngspice.Session): the deck and its models are loaded
once per part and every vector of the part runs in that session. A part is one of:

  * "timing": delay/transition tables (input slew x output load), internal power, pin
    capacitance and leakage. The deck holds one DUT copy per load index (each with its own
    supply, input sources and ideal load capacitor) and one leakage copy. The input slew is a
    parameter (``alterparam``): one transient per slew runs every arc of every copy.
  * "constraint:<data>:<clock>:<edge>": setup and hold of one data pin against one clock edge
    on a vio_3_3_1 grid. One DUT copy per (clock slew, data slew, data edge); every copy has
    its own data-edge offset parameter, so all copies bisect at once (one transient per step).

Conventions (those of sky130_fd_sc_hd's Liberty, whose header libflow reads at run time):
  * input slew = 20-80 % time of a linear 0-100 % ramp (full ramp = slew / 0.6), delays at
    50 % in to 50 % out, output transition = 20-80 % time (slew_derate_from_library 1);
  * internal power of an output arc = energy drawn from the copy's VPWR over the vector
    minus C_load * VDD^2 / 2 (the kit's switching_power_split_model); input pin power = energy
    drawn from VPWR when the pin toggles and no output does;
  * pin capacitance = charge the pin's ideal source delivers over a vector / VDD (rise and
    fall separately, smallest load, worst condition, median over slews);
  * leakage = VDD * mean supply current at the end of a long hold (HOLD_LEAK) per state,
    gear integration and gmin/abstol 1e-15 (see the tool notes: nanosecond transients and the
    default gmin cannot resolve picowatts); a state whose current still drifts is an error;
  * setup/hold: data-edge offset (50 % data to 50 % clock) at which the captured value is
    still right and the output's crossing is at most PUSHOUT (10 %, the kit's
    violation_delay_degrade_pct) later than with the data far away. An output that shows the
    captured value only after later vectors is checked on the value alone.

Which vectors: the cell's logic model (Logic, from cells/<cell>/cell.yaml) is walked: every
(pin, edge) that changes an output is an arc, measured under up to CONDITIONS different
conditions (input vector and output values), worst case kept for timing, mean for power.
Sequential cells are walked in each mode of their cell.yaml with the mode's static pins
fixed and at most one clock high at a time.
"""
from __future__ import annotations

import math
import re
from collections import deque
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import numpy as np
import yaml

from .. import ROOT, tech
from ..errors import TosError
from .function import _Expr, load_cell_def
from .ngspice import Session, deck_header

CELLS_DIR = ROOT / "cells"
SLEW_LO, SLEW_HI = 0.2, 0.8     # slew thresholds (the kit's slew_*_threshold_pct); checked by libflow
CONDITIONS = 2                  # conditions measured per (pin, edge, output edge)
SETTLE = 4e-9                   # first guess of the time an output needs after a ramp
SETTLE_TOL = 0.02               # an output must be within 2 % of VDD of its rail at a vector's end
HOLD_LEAK = 10e-3               # leakage hold per state (floating nodes settle in ~1 ms)
LEAK_DRIFT = 0.03               # mean current over 60-80 % vs 80-100 % of the hold: 3 %
PUSHOUT = 0.10                  # setup/hold criterion: 10 % push-out
BISECT_RES = 1e-12              # setup/hold resolution (s)
# gear + small gmin/abstol for leakage; trtol=1 reltol=1e-4 keep the delays within 1 ps of a
# 2 ps fixed-step run at a 200 ps TMAX (measured on tos_maj3_1's R+C netlist: 5x faster).
OPTIONS = ".options method=gear gmin=1e-15 abstol=1e-15 trtol=1 reltol=1e-4"
TMAX_TIMING = 200e-12           # TMAX of the timing runs (ramp corners are breakpoints)
TMAX_CONSTRAINT = 5e-12         # near capture failure (tool notes: 5 ps or less)
SUPPLY = {"power": "vdd", "nwell": "vdd", "ground": "0", "pwell": "0"}


# ================================================================ logic model
def _ev(node, env):
    """Three-valued value (0, 1, None = unknown) of an _Expr tree."""
    if isinstance(node, int):
        return node
    if isinstance(node, str):
        return env.get(node)
    if node[0] == "!":
        v = _ev(node[1], env)
        return None if v is None else 1 - v
    a, b = _ev(node[1], env), _ev(node[2], env)
    if node[0] == "&":
        return 0 if 0 in (a, b) else (None if None in (a, b) else 1)
    if node[0] == "|":
        return 1 if 1 in (a, b) else (None if None in (a, b) else 0)
    return None if None in (a, b) else a ^ b


def expr_text(node) -> str:
    """Liberty/Verilog-neutral text of a tree: ! & | ^ and parentheses."""
    if isinstance(node, int):
        return str(node)
    if isinstance(node, str):
        return node
    if node[0] == "!":
        inner = expr_text(node[1])
        return "!" + (inner if isinstance(node[1], (str, int)) else f"({inner})")
    return f"({expr_text(node[1])}{node[0]}{expr_text(node[2])})"


def names_in(node) -> set[str]:
    if isinstance(node, str):
        return {node}
    if isinstance(node, int):
        return set()
    return set().union(*(names_in(n) for n in node[1:]))


@dataclass
class Logic:
    """The cell's behaviour as level-sensitive state elements.

    states: name -> [(enable, data)] trees; while an enable is 1 the element takes its data,
    while all are 0 it holds. A C-element is such an element with enable 'all inputs equal'.
    """
    cell: str
    kind: str                                   # comb | celement | lat2p | sff | ecff
    ports: dict[str, str]
    inputs: list[str]
    outputs: list[str]
    outexpr: dict = field(default_factory=dict)        # output -> tree over inputs and states
    states: dict = field(default_factory=dict)         # name -> [(enable tree, data tree)]
    state_kind: dict = field(default_factory=dict)     # name -> latch | celement
    modes: dict = field(default_factory=dict)          # mode -> {pin: level}
    liberty: dict = field(default_factory=dict)        # groups + output functions (see _liberty_*)
    texts: dict = field(default_factory=dict)          # source texts of the trees (for the writers)

    @property
    def clocks(self) -> list[str]:
        """Input pins that open a latch (not C-elements: those are logic)."""
        out = set()
        for s, pairs in self.states.items():
            if self.state_kind[s] == "latch":
                for en, _ in pairs:
                    out |= names_in(en) & set(self.inputs)
        return [p for p in self.inputs if p in out]

    def settle(self, state: dict, env: dict) -> dict:
        st = dict(state)
        for _ in range(4 * len(st) + 4):
            allv = {**env, **st}
            new = {}
            for s, pairs in self.states.items():
                vals, maybe = set(), False
                for en, d in pairs:
                    e = _ev(en, allv)
                    if e == 1:
                        vals.add(_ev(d, allv))
                    elif e is None:
                        vals.add(_ev(d, allv))
                        maybe = True
                if not vals:
                    new[s] = st[s]
                else:
                    if maybe or not any(_ev(en, allv) == 1 for en, _ in pairs):
                        vals.add(st[s])
                    new[s] = vals.pop() if len(vals) == 1 else None
            if new == st:
                return st
            st = new
        return {s: None for s in st}  # oscillates: unknown

    def out(self, state: dict, env: dict) -> dict:
        allv = {**env, **state}
        return {o: _ev(t, allv) for o, t in self.outexpr.items()}

    def legal(self, mode: str) -> list[dict]:
        static = self.modes[mode]
        free = [p for p in self.inputs if p not in static]
        clocks = [p for p in self.clocks if p in free]
        vecs = []
        for vals in product((0, 1), repeat=len(free)):
            v = {**static, **dict(zip(free, vals))}
            if sum(v[c] for c in clocks) <= 1:
                vecs.append({p: v[p] for p in self.inputs})
        return vecs


def _tree(text: str, names: list[str], where: str):
    return _Expr(text, names, where).tree


def load_logic(cell: str, path: Path | None = None) -> Logic:
    """The logic model of cells/<cell>/cell.yaml: 'outputs' (function / celement) or
    'sequential' (kind lat2p, sff or ecff; the latch networks are those its comments state)."""
    path = Path(path) if path else CELLS_DIR / cell / "cell.yaml"
    where = str(path)
    try:
        d = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TosError(where, f"cannot read cell definition: {e}") from e
    if not isinstance(d, dict) or not isinstance(d.get("ports"), dict):
        raise TosError(where, "needs a 'ports' mapping")
    ports = {str(k): str(v) for k, v in d["ports"].items()}
    inputs = [p for p, v in ports.items() if v == "input"]
    outputs = [p for p, v in ports.items() if v == "output"]
    if "outputs" in d:
        return _logic_comb(cell, path, ports, inputs, outputs)
    if "sequential" in d:
        return _logic_seq(cell, d["sequential"], where, ports, inputs, outputs)
    raise TosError(where, "needs 'outputs' or 'sequential'")


def _logic_comb(cell, path, ports, inputs, outputs) -> Logic:
    cd = load_cell_def(cell, path)
    lg = Logic(cell, "comb", ports, inputs, outputs, modes={"all": {}})
    for o, spec in cd.outputs.items():
        if isinstance(spec, _Expr):
            lg.outexpr[o] = spec.tree
            lg.liberty.setdefault("functions", {})[o] = expr_text(spec.tree)
            continue
        _, ins, inv = spec
        lg.kind = "celement"
        same = "(" + "&".join(ins) + ")|(" + "&".join("!" + i for i in ins) + ")"
        data = ("!" if inv else "") + ins[0]
        names = inputs + [o]
        lg.states[o] = [(_tree(same, names, str(path)), _tree(data, names, str(path)))]
        lg.state_kind[o] = "celement"
        lg.outexpr[o] = o
        lg.texts[o] = {"inputs": list(ins), "inverting": bool(inv)}
        rows = []
        for vals in product((0, 1), repeat=len(ins)):
            lv = " ".join("H" if v else "L" for v in vals)
            if len(set(vals)) == 1:
                rows.append(f"{lv} : - : {'H' if vals[0] ^ inv else 'L'}")
            else:
                rows.append(f"{lv} : - : N")
        lg.liberty.setdefault("groups", []).append(
            {"type": "statetable", "inputs": " ".join(ins), "nodes": f"IQ_{o}", "table": rows})
        lg.liberty.setdefault("state_functions", {})[o] = f"IQ_{o}"
    return lg


_SEQ_NETS = {
    # kind -> (states [(name, [(enable, data)], kind)], outputs {pin: expr})
    "lat2p": None,  # built from the ports list
    "sff": ([("PH2", [("!CLK", "D")], "latch"),
             ("PH1", [("CLK", "PH2"), ("UPDATE", "LB")], "latch"),
             ("LA", [("SCA", "SI"), ("CAPTURE", "{capture}")], "latch"),
             ("LB", [("SCB", "LA")], "latch")],
            {"Q": "PH1", "SO": "LB"}),
    "ecff": ([("PH2", [("!CLK", "D")], "latch"),
              ("PH1", [("CLK", "PH2"), ("UPDATE", "LB")], "latch"),
              ("LA", [("SCA", "SI"), ("CAPTURE&!CLK", "{capture}")], "latch"),
              ("LB", [("SCB|CLK", "LA")], "latch"),
              ("C", [("(PH1&((TEST&PH1)|(!TEST&LB)))|(!PH1&!((TEST&PH1)|(!TEST&LB)))", "PH1")], "celement")],
             {"Q": "C", "SO": "LB"}),
}
# Liberty view of the sequential kinds: one ff for the system path, latches for the scan path.
# Not expressed (stated in the Liberty comment): UPDATE (LB -> PH1) and, in the EC flop, the
# C-element hold of Q while PH1 and LB disagree.
_SEQ_LIBERTY = {
    "lat2p": None,
    "sff": ([{"type": "ff", "nodes": "IQ IQN", "clocked_on": "CLK", "next_state": "D"},
             {"type": "latch", "nodes": "LA LAN", "enable": "SCA|CAPTURE", "data_in": "(SCA&SI)|(CAPTURE&IQ)"},
             {"type": "latch", "nodes": "LB LBN", "enable": "SCB", "data_in": "LA"}],
            {"Q": "IQ", "SO": "LB"}),
    "ecff": ([{"type": "ff", "nodes": "IQ IQN", "clocked_on": "CLK", "next_state": "D"},
              {"type": "latch", "nodes": "LA LAN", "enable": "SCA|(CAPTURE&!CLK)",
               "data_in": "(SCA&SI)|(CAPTURE&!CLK&D)"},
              {"type": "latch", "nodes": "LB LBN", "enable": "SCB|CLK", "data_in": "LA"}],
             {"Q": "IQ", "SO": "LB"}),
}


def _logic_seq(cell, sq, where, ports, inputs, outputs) -> Logic:
    if not isinstance(sq, dict):
        raise TosError(where, "'sequential' must be a mapping")
    kind = sq.get("kind")
    if kind not in _SEQ_NETS:
        raise TosError(where, f"sequential.kind '{kind}' is not one of {sorted(_SEQ_NETS)}")
    modes = {str(k): {str(p): int(v) for p, v in (m or {}).items()}
             for k, m in (sq.get("modes") or {}).items()} or {"all": {}}
    for m, st in modes.items():
        bad = [p for p in st if p not in inputs]
        if bad:
            raise TosError(where, f"mode {m}: {bad} are not input pins")
    lg = Logic(cell, kind, ports, inputs, outputs, modes=modes)
    if kind == "lat2p":
        pp = sq.get("ports") or []
        q = sq.get("output", "Q")
        try:
            pairs = [(str(p["clock"]), str(p["data"])) for p in pp]
        except (TypeError, KeyError) as e:
            raise TosError(where, f"lat2p ports need clock and data: {e}") from e
        nets = [("IQ", pairs, "latch")]
        outs = {q: "IQ"}
        lib = ([{"type": "latch", "nodes": "IQ IQN", "enable": "|".join(c for c, _ in pairs),
                 "data_in": "|".join(f"({c}&{dd})" for c, dd in pairs)}], {q: "IQ"})
    else:
        cap = str(sq.get("capture_from", "PH1"))
        nets = [(n, [(e, dd.replace("{capture}", cap)) for e, dd in prs], k)
                for n, prs, k in _SEQ_NETS[kind][0]]
        outs = _SEQ_NETS[kind][1]
        lib = _SEQ_LIBERTY[kind]
    names = inputs + [n for n, _, _ in nets]
    for n, prs, k in nets:
        lg.states[n] = [(_tree(e, names, where), _tree(dd, names, where)) for e, dd in prs]
        lg.state_kind[n] = k
        lg.texts[n] = prs
    for o, e in outs.items():
        if o not in outputs:
            raise TosError(where, f"{kind} cell needs output {o}")
        lg.outexpr[o] = _tree(e, names, where)
    lg.liberty = {"groups": lib[0], "functions": lib[1]}
    return lg


# ================================================================ walks over the logic model
Key = tuple  # (input values tuple, state values tuple)


class _Walker:
    def __init__(self, lg: Logic, mode: str | None):
        """Walks the legal vectors of `mode` (None: of every mode)."""
        self.lg, self.mode = lg, mode
        if mode is None:
            self.vecs = []
            for m in lg.modes:
                self.vecs += [v for v in lg.legal(m) if v not in self.vecs]
        else:
            self.vecs = lg.legal(mode)
        self.snames = list(lg.states)

    def key(self, env: dict, st: dict) -> Key:
        return (tuple(env[p] for p in self.lg.inputs), tuple(st[s] for s in self.snames))

    def env(self, key: Key) -> dict:
        return dict(zip(self.lg.inputs, key[0]))

    def st(self, key: Key) -> dict:
        return dict(zip(self.snames, key[1]))

    def apply(self, key: Key, env: dict) -> Key:
        return self.key(env, self.lg.settle(self.st(key), env))

    def outs(self, key: Key) -> dict:
        return self.lg.out(self.st(key), self.env(key))

    def base(self) -> dict:
        """The mode's vector with every free pin low."""
        static = self.lg.modes.get(self.mode, {}) if self.mode else {}
        return {p: static.get(p, 0) for p in self.lg.inputs}

    def start(self, key: Key | None) -> Key:
        env = self.base()
        if key is None:
            return self.key(env, self.lg.settle({s: None for s in self.snames}, env))
        return self.apply(key, env)

    def reach(self, src: Key) -> dict[Key, Key | None]:
        prev, q = {src: None}, deque([src])
        while q:
            k = q.popleft()
            for v in self.vecs:
                n = self.apply(k, v)
                if n not in prev:
                    prev[n] = k
                    q.append(n)
        return prev

    @staticmethod
    def path(prev: dict, goal: Key) -> list[Key]:
        out = []
        while prev[goal] is not None:
            out.append(goal)
            goal = prev[goal]
        return out[::-1]


def _init(lg: Logic) -> tuple[list[dict], Key]:
    """Input vectors (over every mode's legal vectors) that take the cell from an unknown
    state to one in which every state element is known, and that state."""
    w = _Walker(lg, None)
    k0 = w.start(None)
    prev = w.reach(k0)
    known = [k for k in prev if None not in k[1]]
    if not known:
        raise TosError(f"{lg.cell}/characterize", "no vector sequence sets every state element")
    goal = min(known, key=lambda k: (len(w.path(prev, k)), repr(k)))
    return [w.env(k0)] + [w.env(k) for k in w.path(prev, goal)], goal


@dataclass
class Step:
    env: dict                       # input levels during the step
    pin: str | None = None          # the pin whose edge is measured (None: a set-up step)
    edge: int = 0                   # +1 rise, -1 fall
    changes: dict = field(default_factory=dict)  # output -> +1/-1 expected at this step
    label: str = ""


def timing_walk(lg: Logic) -> list[Step]:
    """Steps covering every (pin, edge) -> output change, under up to CONDITIONS conditions
    each, and up to CONDITIONS 'hidden' toggles (no output change) per (pin, edge)."""
    envs, cur = _init(lg)
    steps: list[Step] = [Step(e, label="initialize") for e in envs]
    for mode in lg.modes:
        w = _Walker(lg, mode)
        cur = w.start(cur)
        steps.append(Step(w.env(cur), label=f"mode {mode}"))
        prev = w.reach(cur)
        targets: dict = {}
        for k in prev:
            o0 = w.outs(k)
            if None in o0.values():
                continue
            env = w.env(k)
            for p in lg.inputs:
                if p in lg.modes[mode]:
                    continue
                env2 = {**env, p: 1 - env[p]}
                if env2 not in w.vecs:
                    continue
                n = w.apply(k, env2)
                o1 = w.outs(n)
                if None in o1.values():
                    continue
                ch = tuple(sorted((o, 1 if o1[o] > o0[o] else -1) for o in o0 if o1[o] != o0[o]))
                edge = 1 if env2[p] else -1
                cond = (tuple(sorted(env.items())), tuple(sorted(o0.items())))
                lst = targets.setdefault((p, edge, ch), {})
                if cond not in lst and len(lst) < CONDITIONS:
                    lst[cond] = (k, env2)
        for (p, edge, ch), conds in sorted(targets.items(), key=lambda t: repr(t[0])):
            for k, env2 in conds.values():
                pr = w.reach(cur)
                if k not in pr:
                    continue  # not reachable from here any more (cannot happen in a strongly connected walk)
                for kk in w.path(pr, k):
                    steps.append(Step(w.env(kk)))
                cur = w.apply(k, env2)
                steps.append(Step(env2, p, edge, dict(ch),
                                  f"{mode}: {p} {'rise' if edge > 0 else 'fall'} from "
                                  + " ".join(f"{a}={b}" for a, b in w.env(k).items())))
        # pins that no mode leaves free (configuration pins, e.g. TEST): toggle and restore
        fixed = [p for p in lg.modes[mode] if all(p in st for st in lg.modes.values())]
        for p in fixed:
            if any(s.pin == p for s in steps):
                continue
            pr = w.reach(cur)
            picks = [k for k in pr if None not in w.outs(k).values()][:CONDITIONS]
            for k in picks:
                for kk in w.path(w.reach(cur), k):
                    steps.append(Step(w.env(kk)))
                cur = k
                for env2 in ({**w.env(k), p: 1 - w.env(k)[p]}, w.env(k)):
                    o0 = w.outs(cur)
                    n = w.apply(cur, env2)
                    o1 = w.outs(n)
                    ch = {o: (1 if o1[o] > o0[o] else -1) for o in o0
                          if None not in (o0[o], o1[o]) and o1[o] != o0[o]}
                    steps.append(Step(env2, p, 1 if env2[p] else -1, ch, f"{mode}: {p} toggled"))
                    cur = n
    return steps


def leakage_walk(lg: Logic) -> list[tuple[dict, str | None]]:
    """(input levels, Liberty 'when' or None for a set-up step) for every distinct state
    (input vector and output values) of the first mode."""
    mode = next(iter(lg.modes))
    w = _Walker(lg, mode)
    envs, cur = _init(lg)
    cur = w.start(cur)
    prev = w.reach(cur)
    states = {}
    for k in prev:
        o = w.outs(k)
        if None in o.values():
            continue
        states.setdefault((k[0], tuple(sorted(o.items()))), k)
    out = [(e, None) for e in envs] + [(w.env(cur), None)]
    for (_, _), k in sorted(states.items(), key=lambda t: repr(t[0])):
        pr = w.reach(cur)
        for kk in w.path(pr, k)[:-1]:
            out.append((w.env(kk), None))
        env, o = w.env(k), w.outs(k)
        when = "&".join((p if v else "!" + p) for p, v in {**env, **o}.items())
        out.append((env, when))
        cur = k
    return out


@dataclass
class ConstraintPlan:
    data: str
    clock: str
    clock_edge: int          # +1: the latch closes at the clock's rise (setup_rising)
    mode: str

    @property
    def name(self) -> str:
        return f"constraint:{self.data}:{self.clock}:{'rising' if self.clock_edge > 0 else 'falling'}"


def constraint_plans(lg: Logic) -> list[ConstraintPlan]:
    """(data pin, clock pin, closing edge) pairs of the cell's latches, first mode that has each."""
    plans: dict = {}
    for mode in lg.modes:
        w = _Walker(lg, mode)
        free = [p for p in lg.inputs if p not in lg.modes[mode]]
        for s, pairs in lg.states.items():
            if lg.state_kind[s] != "latch":
                continue
            for en, dd in pairs:
                for dp in sorted(names_in(dd) & set(free)):
                    for cp in sorted(names_in(en) & set(free) & set(lg.clocks)):
                        for v in w.vecs:
                            allv = {**v}
                            if _ev(en, allv) != 1:
                                continue
                            v2 = {**v, cp: 1 - v[cp]}
                            if v2 in w.vecs and _ev(en, v2) == 0:
                                edge = 1 if v2[cp] else -1
                                key = (dp, cp, edge)
                                if key not in plans:
                                    plans[key] = ConstraintPlan(dp, cp, edge, mode)
    return list(plans.values())


def constraint_walk(lg: Logic, plan: ConstraintPlan, data_edge: int, kind: str):
    """Steps of one setup ('setup') or hold ('hold') measurement of `plan` with the data pin
    going to (data_edge > 0: 1, else 0) for setup, or pulsing to it and back for hold.

    Returns (steps, closing step index, observed output, expected final value of it,
    index of the step in which the observed output first differs between the two captures).
    In the closing step the clock edge is at the step start and the data edge at the offset
    parameter; in setup the data goes old -> new there, in hold new -> old.
    """
    w = _Walker(lg, plan.mode)
    new = 1 if data_edge > 0 else 0
    old = 1 - new
    envs, cur = _init(lg)
    cur = w.start(cur)
    prev = w.reach(cur)
    cands = []
    for k in prev:
        env = w.env(k)
        if env[plan.data] != old:
            continue
        v2 = {**env, plan.clock: 1 - env[plan.clock]}
        if (1 if v2[plan.clock] else -1) != plan.clock_edge or v2 not in w.vecs:
            continue
        # the latch that captures: open now, closed after the edge, fed by the data pin
        opened = [s for s, prs in lg.states.items() if lg.state_kind[s] == "latch"
                  and any(_ev(en, env) == 1 and plan.data in names_in(dd) for en, dd in prs)]
        if not opened or None in k[1]:
            continue
        cands.append((len(w.path(prev, k)), repr(k), k, v2))
    if not cands:
        raise TosError(f"{lg.cell}/{plan.name}", "no state in which the latch is open before the edge")
    _, _, k0, v_close = min(cands)
    where = f"{lg.cell}/{plan.name}"
    steps = [Step(e) for e in envs] + [Step(w.env(kk)) for kk in [cur] + w.path(prev, k0)]
    # two histories: the latch captured `new` or kept `old`
    env_new = {**w.env(k0), plan.data: new}
    k_new_open = w.apply(k0, env_new)
    if kind == "hold":
        steps.append(Step(env_new, label="data new"))
        k_cap_new = w.apply(k_new_open, {**v_close, plan.data: new})
        k_cap_old = w.apply(w.apply(k_new_open, w.env(k0)), {**v_close, plan.data: old})  # reverted in time
        final_data = old
    else:
        k_cap_new = w.apply(k_new_open, {**v_close, plan.data: new})
        k_cap_old = w.apply(k0, {**v_close, plan.data: old})
        final_data = new
    k_cap_new = w.apply(k_cap_new, {**v_close, plan.data: final_data})
    k_cap_old = w.apply(k_cap_old, {**v_close, plan.data: final_data})
    close_idx = len(steps)
    steps.append(Step({**v_close, plan.data: final_data}, plan.clock, plan.clock_edge, label="closing edge"))
    # distinguishing sequence: vectors with the data pin held, until an output differs
    vecs = [v for v in w.vecs if v[plan.data] == final_data]

    def differ(a, b):
        oa, ob = w.outs(a), w.outs(b)
        return [o for o in oa if oa[o] is not None and ob[o] is not None and oa[o] != ob[o]]

    seen = {(k_cap_new, k_cap_old): None}
    q = deque([(k_cap_new, k_cap_old)])
    goal = None
    while q:
        pr = q.popleft()
        if differ(*pr):
            goal = pr
            break
        for v in vecs:
            n = (w.apply(pr[0], v), w.apply(pr[1], v))
            if n not in seen:
                seen[n] = pr
                q.append(n)
    if goal is None:
        raise TosError(where, "no vector sequence shows the captured value at an output")
    seq = []
    g = goal
    while seen[g] is not None:
        seq.append(g)
        g = seen[g]
    seq = seq[::-1]
    for a, _ in seq:
        steps.append(Step(w.env(a), label="observe"))
    obs = differ(*goal)[0]
    final = w.outs(goal[0])[obs]
    first_diff = close_idx + len(seq)
    # give the output one more quiet step to settle
    steps.append(Step(dict(steps[-1].env), label="settle"))
    return steps, close_idx, obs, final, first_diff


# ================================================================ kit facts used for the tables
def output_stage(netlist_text: str, cell: str, out: str) -> tuple[float, float]:
    """Total pfet and nfet width (um) whose drain or source is on port `out` of `cell`."""
    from ..verify.magic import spice_number
    inside, wp, wn = False, 0.0, 0.0
    text = re.sub(r"\n\+", " ", netlist_text)
    for ln in text.splitlines():
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt":
            inside = len(tok) > 1 and tok[1] == cell
            continue
        if tok[0].lower() == ".ends":
            inside = False
        if not inside or tok[0][0].upper() not in "XM":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        par = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
        if len(pos) < 5 or "w" not in par:
            continue
        d, _g, s, _b, model = pos[:5]
        if out not in (d, s):
            continue
        wv = spice_number(par["w"], cell)
        if "pfet" in model:
            wp += wv
        elif "nfet" in model:
            wn += wv
    return wp, wn


# ================================================================ deck and measurements
def _subckt_ports(text: str, cell: str, where: str) -> list[str]:
    joined = re.sub(r"\n\s*\+", " ", text)
    for ln in joined.splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return [p for p in w[2:] if "=" not in p]
    raise TosError(where, f"no '.subckt {cell}' in the netlist")


def _crossings(t: np.ndarray, y: np.ndarray, level: float) -> list[tuple[float, int]]:
    s = y - level
    idx = np.nonzero((s[:-1] < 0) != (s[1:] < 0))[0]
    out = []
    for i in idx:
        f = s[i] / (s[i] - s[i + 1]) if s[i] != s[i + 1] else 0.0
        out.append((float(t[i] + f * (t[i + 1] - t[i])), 1 if s[i + 1] > s[i] else -1))
    return out


def _integral(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    return float(np.trapezoid(yy, tt))


class _Deck:
    """DUT copies, each with its own supply, input sources and output loads."""

    def __init__(self, cell: str, netlist: Path, corner: str, logic: Logic):
        self.cell, self.netlist, self.corner, self.lg = cell, Path(netlist), corner, logic
        if corner not in tech.CORNERS:
            raise TosError(f"{cell}/characterize", f"unknown corner {corner}")
        self.vdd = float(tech.CORNERS[corner]["vdd"])
        try:
            self.text = self.netlist.read_text()
        except OSError as e:
            raise TosError(str(self.netlist), f"cannot read netlist: {e}") from e
        self.ports = _subckt_ports(self.text, cell, str(self.netlist))
        if sorted(self.ports) != sorted(logic.ports):
            raise TosError(str(self.netlist), f"ports {self.ports} differ from cell.yaml's {list(logic.ports)}")
        self.lines: list[str] = []
        self.params: dict[str, float] = {}

    def copy(self, name: str, pwls: dict[str, str], loads: dict[str, float]) -> None:
        conn = []
        for p in self.ports:
            dr = self.lg.ports[p]
            if dr in SUPPLY:
                conn.append(f"{name}_vdd" if SUPPLY[dr] == "vdd" else "0")
            else:
                conn.append(f"{name}_{p.lower()}")
        self.lines.append(f"Vs_{name} {name}_vdd 0 {{vdd}}")
        self.lines.append(f"X{name} {' '.join(conn)} {self.cell}")
        for p, w in pwls.items():
            self.lines.append(f"V{name}_{p.lower()} {name}_{p.lower()} 0 {w}")
        for o, c in loads.items():
            self.lines.append(f"C{name}_{o.lower()} {name}_{o.lower()} 0 {c * 1e-12:.6g}")

    def text_deck(self) -> str:
        devices = set(re.findall(r"sky130_fd_pr__\w+", self.text))
        if not devices:
            raise TosError(str(self.netlist), "no sky130_fd_pr__ devices in the netlist")
        par = " ".join(f"{k}={v:.9g}" for k, v in self.params.items())
        return "\n".join([f"* characterization of {self.cell} at {self.corner} on {self.netlist}",
                          deck_header(self.corner, devices),
                          re.sub(r"(?im)^\s*\.end\s*$", "", self.text),
                          f".param {par}" if par else "", OPTIONS, *self.lines]) + "\n"


def _pwl(levels: list[int], t0: str, per: str, tr: str, offsets: dict[int, str] | None = None,
         tr_at: dict[int, str] | None = None) -> str:
    """PWL of a pin holding levels[k] during step k (k = 0..); a change at step k ramps over
    `tr` from t0 + k*per (+ offsets[k]). All times are parameter expressions."""
    pts = [f"0 {{{levels[0]}*vdd}}"]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        off = (offsets or {}).get(k, "0")
        r = (tr_at or {}).get(k, tr)
        start = f"{t0}+{k}*{per}+{off}"
        pts.append(f"{{{start}}} {{{levels[k - 1]}*vdd}} {{{start}+{r}}} {{{levels[k]}*vdd}}")
    lines, cur = [], ""
    for p in pts:
        if len(cur) + len(p) > 200:
            lines.append(cur)
            cur = ""
        cur += (" " if cur else "") + p
    lines.append(cur)
    return "pwl(" + "\n+ ".join(lines) + ")"


def _stop(t: float) -> float:
    """A stop time at or after t that survives ngspice's 6-digit argument format."""
    e = 10 ** (math.floor(math.log10(t)) - 4)
    return math.ceil(t / e) * e


def ramp(slew_ns: float) -> float:
    """Full 0-100 % ramp (s) of a linear input whose 20-80 % time is slew_ns (ns)."""
    return slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)


@dataclass
class Session_:
    """Counts sessions started by this module (libflow reports the number)."""
    started: int = 0


SESSIONS = Session_()


def _session(deck: str, name: str) -> Session:
    SESSIONS.started += 1
    return Session(deck, name, timeout=600)


# ---------------------------------------------------------------- timing part
def _timing(lg: Logic, netlist: Path, corner: str, slews: list[float], loads: dict[str, list[float]],
            log=None) -> dict:
    where = f"{lg.cell}/timing/{corner}"
    steps = timing_walk(lg)
    leak = leakage_walk(lg)
    nload = len(next(iter(loads.values())))
    if any(len(v) != nload for v in loads.values()) or set(loads) != set(lg.outputs):
        raise TosError(where, f"loads must give {nload} values for each of {lg.outputs}")
    dk = _Deck(lg.cell, netlist, corner, lg)
    vdd = dk.vdd
    dk.params.update(ton_t=0.0, per_t=10e-9, tr_t=ramp(slews[0]), ton_l=1e3, per_l=HOLD_LEAK, tr_l=100e-12)
    pw_t = {p: _pwl([s.env[p] for s in steps], "ton_t", "per_t", "tr_t") for p in lg.inputs}
    pw_l = {p: _pwl([e[p] for e, _ in leak], "ton_l", "per_l", "tr_l") for p in lg.inputs}
    for j in range(nload):
        dk.copy(f"t{j}", pw_t, {o: loads[o][j] for o in lg.outputs})
    dk.copy("l", pw_l, {})
    res_t = {"steps": [s.label for s in steps], "runs": 0}
    arcs: dict = {}     # (related, out, type) -> {"delay": {edge: [[..]]}, ...}
    pin_q = {p: {1: [], -1: []} for p in lg.inputs}        # per slew: list of charges
    pin_e = {p: {1: [], -1: []} for p in lg.inputs}        # per slew: hidden energies
    clocks = set(lg.clocks)
    with _session(dk.text_deck(), where) as s:
        for i, sl in enumerate(slews):
            tr = ramp(sl)
            settle = SETTLE * (1.6 if corner in ("ss",) else 1.0)
            for attempt in range(4):
                per = tr + settle
                s.alterparam("tr_t", tr)
                s.alterparam("per_t", per)
                stop = _stop(len(steps) * per + per)
                r = s.run_tran(2e-12, stop, what=f"slew {sl} ns", max_step=TMAX_TIMING)
                res_t["runs"] += 1
                short = _settled(r, steps, lg, nload, per, vdd)
                if not short:
                    break
                settle *= 2
            else:
                raise TosError(where, f"outputs do not settle within {per * 1e9:.3g} ns: {short[:3]}")
            t = r["time"]
            qs = {p: {1: [], -1: []} for p in lg.inputs}
            es = {p: {1: [], -1: []} for p in lg.inputs}
            for k, st in enumerate(steps):
                if st.pin is None:
                    continue
                t0, t1 = k * per, (k + 1) * per
                p = st.pin
                vin = r[f"t0_{p.lower()}"]
                xin = [c for c in _crossings(t, vin, 0.5 * vdd) if t0 <= c[0] <= t1]
                if not xin:
                    raise TosError(where, f"input {p} does not switch in step {k}")
                tin = xin[0][0]
                qsrc = -_integral(t, r[f"vt0_{p.lower()}#branch"], t0, t1)
                qs[p][st.edge].append(abs(qsrc) / vdd)
                if not st.changes:
                    e = -vdd * _integral(t, r["vs_t0#branch"], t0, t1)
                    es[p][st.edge].append(e)
                    continue
                typ = ("rising_edge" if st.edge > 0 else "falling_edge") if p in clocks else "combinational"
                for o, d in st.changes.items():
                    a = arcs.setdefault((p, o, typ), {"senses": set(), "cond": {}})
                    a["senses"].add(d * st.edge)
                    tab = a["cond"].setdefault(d, {})
                    for j in range(nload):
                        y = r[f"t{j}_{o.lower()}"]
                        xo = [c for c in _crossings(t, y, 0.5 * vdd) if t0 <= c[0] <= t1 and c[1] == d]
                        lo = [c for c in _crossings(t, y, SLEW_LO * vdd) if t0 <= c[0] <= t1 and c[1] == d]
                        hi = [c for c in _crossings(t, y, SLEW_HI * vdd) if t0 <= c[0] <= t1 and c[1] == d]
                        if not (xo and lo and hi):
                            raise TosError(where, f"{o} does not switch in step {k} ({st.label}), load {j}")
                        delay = xo[-1][0] - tin
                        slew = (hi[-1][0] - lo[-1][0]) * d
                        e = -vdd * _integral(t, r[f"vs_t{j}#branch"], t0, t1)
                        c_l = loads[o][j] * 1e-12
                        ent = tab.setdefault((i, j), [])
                        ent.append((delay, slew, e - c_l * vdd * vdd / 2))
            for p in lg.inputs:
                for ed in (1, -1):
                    pin_q[p][ed].append(max(qs[p][ed]) if qs[p][ed] else None)
                    pin_e[p][ed].append(float(np.mean(es[p][ed])) if es[p][ed] else None)
            if log:
                log(f"{lg.cell} {corner}: slew {sl} ns done ({len(steps)} vectors x {nload} loads)")
        # leakage: the timing copies stay still (ton_t beyond the stop time)
        s.alterparam("ton_t", 1e3)
        s.alterparam("ton_l", 0.0)
        stop = _stop(len(leak) * HOLD_LEAK + HOLD_LEAK / 10)
        r = s.run_tran(1e-9, stop, what="leakage", max_step=HOLD_LEAK / 50)
        res_t["runs"] += 1
    t = r["time"]
    i_l = -r["vs_l#branch"]
    leakage = []
    for k, (env, when) in enumerate(leak):
        if when is None:
            continue
        a = _integral(t, i_l, (k + 0.6) * HOLD_LEAK, (k + 0.8) * HOLD_LEAK) / (0.2 * HOLD_LEAK)
        b = _integral(t, i_l, (k + 0.8) * HOLD_LEAK, (k + 1.0) * HOLD_LEAK) / (0.2 * HOLD_LEAK)
        if abs(a - b) > LEAK_DRIFT * max(abs(b), 1e-15):
            raise TosError(where, f"leakage of state {when} still drifts after {HOLD_LEAK * 1e3:g} ms "
                                  f"({a * vdd * 1e9:.4g} -> {b * vdd * 1e9:.4g} nW)")
        leakage.append({"when": when, "value": b * vdd * 1e9})  # nW
    # tables (ns, pF, pJ)
    out_arcs = []
    for (p, o, typ), a in sorted(arcs.items()):
        ent = {"related": p, "pin": o, "type": typ}
        if typ == "combinational":
            ss = a["senses"]
            ent["sense"] = "positive_unate" if ss == {1} else "negative_unate" if ss == {-1} else "non_unate"
        for d, tab in a["cond"].items():
            nm = "rise" if d > 0 else "fall"
            shape = (len(slews), nload)
            dl, sw, pw = np.full(shape, np.nan), np.full(shape, np.nan), np.full(shape, np.nan)
            for (i, j), lst in tab.items():
                dl[i, j] = max(x[0] for x in lst) * 1e9
                sw[i, j] = max(x[1] for x in lst) * 1e9
                pw[i, j] = float(np.mean([x[2] for x in lst])) * 1e12
            if np.isnan(dl).any():
                raise TosError(where, f"arc {p}->{o} {nm}: table incomplete")
            ent[f"cell_{nm}"] = dl.tolist()
            ent[f"{nm}_transition"] = sw.tolist()
            ent[f"{nm}_power"] = pw.tolist()
        out_arcs.append(ent)
    pins = {}
    for p in lg.inputs:
        caps = {}
        for ed, nm in ((1, "rise"), (-1, "fall")):
            vals = [v for v in pin_q[p][ed] if v is not None]
            if not vals:
                raise TosError(where, f"pin {p} never toggles {nm} in the walk")
            caps[nm] = float(np.median(vals)) * 1e12
        pw = {}
        for ed, nm in ((1, "rise"), (-1, "fall")):
            v = pin_e[p][ed]
            if all(x is not None for x in v):
                pw[nm] = [x * 1e12 for x in v]
        pins[p] = {"rise_capacitance": caps["rise"], "fall_capacitance": caps["fall"],
                   "capacitance": (caps["rise"] + caps["fall"]) / 2, "power": pw,
                   "clock": p in clocks}
    return {"arcs": out_arcs, "pins": pins, "leakage": leakage, "runs": res_t["runs"],
            "vectors": len(steps)}


def _settled(r, steps, lg, nload, per, vdd) -> list[str]:
    """Vectors at whose end an output is not within SETTLE_TOL of a rail (empty: all fine)."""
    t = r["time"]
    bad = []
    for k in range(len(steps)):
        te = (k + 1) * per - 1e-12
        for j in range(nload):
            for o in lg.outputs:
                v = float(np.interp(te, t, r[f"t{j}_{o.lower()}"]))
                if min(v, vdd - v) > SETTLE_TOL * vdd:
                    bad.append(f"step {k} load {j} {o}={v:.3f} V")
    return bad


# ---------------------------------------------------------------- constraint part
def _constraint(lg: Logic, netlist: Path, corner: str, plan: ConstraintPlan, slews_c: list[float],
                slews_d: list[float], load: float, log=None) -> dict:
    where = f"{lg.cell}/{plan.name}/{corner}"
    out: dict = {"pin": plan.data, "related": plan.clock,
                 "edge": "rising" if plan.clock_edge > 0 else "falling", "runs": 0}
    edge_t = ramp(max(slews_c)), ramp(max(slews_d))
    per = 2 * (edge_t[0] + edge_t[1]) + SETTLE * (2.0 if corner == "ss" else 1.5)
    half = per / 2 - edge_t[1] - 0.1e-9   # |offset| bound keeps every PWL monotonic
    for kind in ("setup", "hold"):
        copies = []
        dk = _Deck(lg.cell, netlist, corner, lg)
        dk.params["per_c"] = per
        for de in (1, -1):
            steps, ci, obs, final, first = constraint_walk(lg, plan, de, kind)
            for i, sc in enumerate(slews_c):
                for j, sd in enumerate(slews_d):
                    n = f"c{len(copies)}"
                    trc, trd = ramp(sc), ramp(sd)
                    dk.params.update({f"dt_{n}": 0.0, f"trc_{n}": trc, f"trd_{n}": trd})
                    pw = {}
                    for p in lg.inputs:
                        lv = [s.env[p] for s in steps]
                        if p == plan.data:
                            # clock 50 % at the closing step's start + trc/2, data 50 % at that + dt
                            pw[p] = _pwl(lv, "0", "per_c", f"trd_{n}", {ci: f"dt_{n}+trc_{n}/2-trd_{n}/2"})
                        elif p == plan.clock:
                            pw[p] = _pwl(lv, "0", "per_c", f"trc_{n}")
                        else:
                            pw[p] = _pwl(lv, "0", "per_c", f"trd_{n}")
                    dk.copy(n, pw, {o: load for o in lg.outputs})
                    copies.append({"name": n, "i": i, "j": j, "edge": de, "steps": len(steps), "ci": ci,
                                   "obs": obs, "final": final, "first": first})
        stop = _stop(max(c["steps"] for c in copies) * per + per / 4)
        with _session(dk.text_deck(), f"{where}/{kind}") as s:
            def run(dts):
                for c, v in zip(copies, dts):
                    s.alterparam(f"dt_{c['name']}", v)
                out["runs"] += 1
                r = s.run_tran(1e-12, stop, what=f"{kind} run {out['runs']}", max_step=TMAX_CONSTRAINT)
                return r
            # setup: early data passes, late fails; hold: early revert fails, late passes
            lo_pass = kind == "setup"
            far = -half if lo_pass else half
            r = run([far] * len(copies))
            refs = [_observe(r, c, plan, lg, per, dk.vdd, kind, None, where) for c in copies]
            for c, ref in zip(copies, refs):
                if not ref["ok"]:
                    raise TosError(where, f"{kind} reference run fails for copy {c}: {ref['why']}")
            near = half if lo_pass else -half
            r = run([near] * len(copies))
            chk = [_observe(r, c, plan, lg, per, dk.vdd, kind, ref, where) for c, ref in zip(copies, refs)]
            for c, x in zip(copies, chk):
                if x["ok"]:
                    raise TosError(where, f"{kind}: the cell passes even with the data edge {near * 1e9:.3g} ns "
                                          f"from the clock (copy {c['name']}): no boundary in range")
            good = [far] * len(copies)
            bad = [near] * len(copies)
            best = [None] * len(copies)
            while max(abs(g - b) for g, b in zip(good, bad)) > BISECT_RES:
                mid = [(g + b) / 2 for g, b in zip(good, bad)]
                r = run(mid)
                for k, (c, ref) in enumerate(zip(copies, refs)):
                    x = _observe(r, c, plan, lg, per, dk.vdd, kind, ref, where)
                    if x["ok"]:
                        good[k] = mid[k]
                        best[k] = x
                    else:
                        bad[k] = mid[k]
            r = run(good)
            for k, (c, ref) in enumerate(zip(copies, refs)):
                x = _observe(r, c, plan, lg, per, dk.vdd, kind, ref, where)
                if not x["ok"]:
                    raise TosError(where, f"{kind}: the last passing offset fails on re-run (copy {c['name']})")
                best[k] = x
        tabs = {1: np.zeros((len(slews_c), len(slews_d))), -1: np.zeros((len(slews_c), len(slews_d)))}
        for c, x in zip(copies, best):
            # setup: data before clock is positive; hold: data after clock is positive
            sep = x["t_clk"] - x["t_data"] if kind == "setup" else x["t_data"] - x["t_clk"]
            tabs[c["edge"]][c["i"], c["j"]] = sep * 1e9
        out[kind] = {"rise": tabs[1].tolist(), "fall": tabs[-1].tolist()}
        if log:
            log(f"{lg.cell} {corner}: {kind} {plan.data} vs {plan.clock} done ({out['runs']} runs so far)")
    return out


def _observe(r, c, plan, lg, per, vdd, kind, ref, where) -> dict:
    """Pass/fail of one constraint copy in one run (see the module notes)."""
    n = c["name"]
    t = r["time"]
    t_c0 = c["ci"] * per
    xc = [x[0] for x in _crossings(t, r[f"{n}_{plan.clock.lower()}"], 0.5 * vdd) if t_c0 <= x[0] <= t_c0 + per / 2]
    vd = r[f"{n}_{plan.data.lower()}"]
    xd = [x for x in _crossings(t, vd, 0.5 * vdd) if t_c0 - per <= x[0] <= t_c0 + per]
    if not xc or not xd:
        raise TosError(where, f"{n}: clock or data edge not found")
    t_clk = xc[0]
    t_data = xd[-1][0]
    y = r[f"{n}_{c['obs'].lower()}"]
    yend = float(np.interp(c["steps"] * per - 1e-12, t, y))
    ok_final = (yend > 0.8 * vdd) if c["final"] else (yend < 0.2 * vdd)
    win = [x for x in _crossings(t, y, 0.5 * vdd) if x[0] >= t_c0 - per]
    t_x = win[-1][0] if win else None
    res = {"ok": ok_final, "t_clk": t_clk, "t_data": t_data, "t_x": t_x,
           "why": "" if ok_final else f"{c['obs']} ends at {yend:.3f} V"}
    immediate = c["first"] == c["ci"]
    if ref is None:
        # reference: how far after its trigger the observed output crossed
        if ok_final and immediate and t_x is not None:
            if kind == "setup":
                trig = t_data if t_x < t_clk else t_clk
                res["trigger"] = "data" if t_x < t_clk else "clock"
            else:
                before = [x[0] for x in xd if x[0] < t_x] + ([t_clk] if t_clk < t_x else [])
                trig = max(before) if before else t_clk
            res["d_ref"] = t_x - trig
        return res
    if not ok_final or not immediate or ref.get("d_ref") is None:
        return res
    if kind == "setup":
        trig = t_data if ref["trigger"] == "data" else t_clk
        if t_x is None or t_x - trig > (1 + PUSHOUT) * ref["d_ref"]:
            res["ok"], res["why"] = False, "push-out"
    else:
        if t_x is None or t_x > ref["t_x"] + PUSHOUT * ref["d_ref"]:
            res["ok"], res["why"] = False, "push-out"
    return res


# ================================================================ one cell
def parts(lg: Logic) -> list[str]:
    """Names of the independent parts of a characterization (each one session)."""
    return ["timing"] + [p.name for p in constraint_plans(lg)]


def run_part(cell: str, netlist: Path, corner: str, part: str, slews: list[float],
             loads: dict[str, list[float]], vio: list[float], log=None) -> dict:
    """Run one part (see parts()); returns its measurements (ns, pF, pJ, nW)."""
    lg = load_logic(cell)
    if part == "timing":
        return {"timing": _timing(lg, netlist, corner, slews, loads, log)}
    plans = {p.name: p for p in constraint_plans(lg)}
    if part not in plans:
        raise TosError(f"{cell}/characterize", f"unknown part '{part}' (known: {', '.join(parts(lg))})")
    mid = {o: v[len(v) // 2] for o, v in loads.items()}
    load = max(mid.values())
    return {"constraint": _constraint(lg, netlist, corner, plans[part], vio, vio, load, log)}


def merge(cell: str, corner: str, netlist: Path, source: str, slews, loads, vio, results: list[dict],
          area: float | None, width: float | None, max_cap: dict[str, float]) -> dict:
    """One cell's characterization record (what views/liberty.py writes)."""
    lg = load_logic(cell)
    t = next((r["timing"] for r in results if "timing" in r), None)
    if t is None:
        raise TosError(f"{cell}/characterize", "no timing part among the results")
    c = tech.CORNERS[corner]
    return {"cell": cell, "corner": corner, "vdd": float(c["vdd"]), "temp": float(c["temp"]),
            "netlist": str(netlist), "source": source, "kind": lg.kind,
            "area": area, "width": width, "slews": list(slews), "loads": loads, "vio": list(vio),
            "max_capacitance": max_cap, "ports": lg.ports, "liberty": lg.liberty,
            "arcs": t["arcs"], "pins": t["pins"], "leakage": t["leakage"],
            "constraints": [r["constraint"] for r in results if "constraint" in r],
            "runs": sum(r.get("timing", r.get("constraint", {})).get("runs", 0) for r in results)}


def characterize(cell: str, netlist: Path, corner: str, slews: list[float], loads: dict[str, list[float]],
                 vio: list[float], source: str = "", area=None, width=None, max_cap=None, log=None,
                 constraints: bool = True) -> dict:
    """Every part in this process, one after the other (libflow spreads parts over cores)."""
    lg = load_logic(cell)
    names = parts(lg) if constraints else ["timing"]
    res = [run_part(cell, netlist, corner, p, slews, loads, vio, log) for p in names]
    return merge(cell, corner, netlist, source, slews, loads, vio, res, area, width,
                 max_cap or {o: max(v) for o, v in loads.items()})
