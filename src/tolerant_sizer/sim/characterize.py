"""Library characterization of one cell at one corner: what the Liberty view holds, measured.

Everything runs in ngspice sessions (sim/ngspice.Session, one thread each): the deck and its
models are loaded once per part (a constraint or mpw part: a set-up and a measurement session
per grid point) and every vector runs in that session. A part is one of:

  * "timing": delay/transition tables (input slew x output load), internal power, pin
    capacitance and leakage. The deck holds one DUT copy per load index (each with its own
    supply, input sources and ideal load capacitor) and one leakage copy. The input slew is a
    parameter (``alterparam``): one transient per slew runs every arc of every copy.
  * "constraint:<data>:<clock>:<edge>:<setup|hold>:<rise|fall>:<clock slew index>": one row
    of setup or hold of one data pin against one clock edge on a vio_3_3_1 grid. Per grid point
    a set-up run brings one DUT copy into the state before the closing edge once; the search's
    transients start in that state (``.ic``) and hold only the closing and observation steps
    (see _constraint). "mpw:<clock>:<high|low>:<variant>" (min_pulse_width of the pulse that
    writes what <variant> names, e.g. PH1=0) is run the same way.

Conventions (those of sky130_fd_sc_hd's Liberty, whose header libflow reads at run time):
  * input slew = 20-80 % time of a linear 0-100 % ramp (full ramp = slew / 0.6), delays at
    50 % in to 50 % out, output transition = 20-80 % time (slew_derate_from_library 1);
  * internal power of an output arc = energy drawn from the copy's VPWR over the vector
    minus C_load * VDD^2 / 2 (the kit's switching_power_split_model); input pin power = energy
    drawn from VPWR when the pin toggles and no output does;
  * pin capacitance = charge the pin's ideal source delivers over a vector / VDD (rise and
    fall separately, smallest load, worst condition, median over slews); the walk toggles each
    pin in every state of the latch ports it feeds (pin_state), so the worst is the largest;
  * leakage = VDD * mean supply current at the end of a long hold (HOLD_LEAK) per state,
    gear integration and gmin/abstol 1e-15 (see the tool notes: nanosecond transients and the
    default gmin cannot resolve picowatts); a state whose current still drifts is an error;
  * setup/hold: data-edge offset (50 % data to 50 % clock) at which the captured value is
    still right and the output's delay from its trigger edge is at most PUSHOUT (10 %, the
    kit's violation_delay_degrade_pct) longer than with the data far away. rise_constraint
    and fall_constraint are the data pin's edge at the clock: in setup the edge to the value
    captured, in hold the edge away from it (a hold rise_constraint: the data rises after a 0
    was captured). The walk starts where the output changes in the passing history (a flop's
    Q at the clock edge), so the push-out is judged; an output that cannot (a latch's hold)
    or that shows the captured value only after later vectors is checked on the value alone.
    Measured with the outputs at the smallest load (part_load: the strictest push-out);
    setup + hold of one data edge must not be negative (_pairs);
  * min_pulse_width: per clock pin and level, the widest over what the pulse can write
    (pulse_variants: writing a 0 and writing a 1 differ).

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
from contextlib import contextmanager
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
BISECT_RES = 2e-12              # setup/hold resolution (s): about the TMAX_CONSTRAINT error
SETUP_STEP = 1.5e-9             # quiet time of the set-up vectors before a setup/hold edge
SESSION_TIMEOUT = 3600          # s per transient: a hang guard (tos_sff_1's ss timing run at slew 1.5 takes
                                # over 600 s on a busy machine)
SETTLE_CONSTRAINT = 1.5e-9       # quiet time after the measured edges and the observation edges
LEAD = 100e-12                  # setup/hold: settled time before the first measured edge
# trtol=1 reltol=1e-4 keep the delays within 1 ps of a
# 2 ps fixed-step run at a 200 ps TMAX (measured on tos_maj3_1's R+C netlist: 5x faster);
# KLU halves the time of a deck with 7 DUT copies.
OPTIONS = ".options trtol=1 reltol=1e-4 klu"
# leakage: gear and gmin/abstol 1e-15 (the defaults, 1e-12, are as large as tt leakage); they
# cost about 30 % in the timing runs and change no delay by more than 1 ps, so only here
OPTIONS_LEAK = ".options method=gear gmin=1e-15 abstol=1e-15 reltol=1e-4 klu"
TMAX_TIMING = 200e-12           # TMAX of the timing runs (ramp corners are breakpoints)
TMAX_CONSTRAINT = 50e-12        # setup/hold on tos_lat2p_1: within 2.3 ps of 5 ps TMAX runs (measured)
FAST_SLEW = 0.01                # ns: slew of the set-up and observation edges of a setup/hold run
STILL_SPAN = 100e-12            # settled: no node of the copy moves by more than STILL_TOL
STILL_TOL = 10e-3               # over STILL_SPAN (V)
SEARCH_STEP0 = 20e-12           # first step away from the guessed boundary (_bracket)
SEARCH_SLOPE = -0.2             # guessed boundary shift per unit of data ramp (_guess)
SUPPLY = {"power": "vdd", "nwell": "vdd", "ground": "0", "pwell": "0"}


def settle_factor(corner: str) -> float:
    """Quiet times are this much longer at the slow corner."""
    return 1.6 if corner == "ss" else 1.0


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


def pin_state(lg: Logic, pin: str, env: dict) -> tuple:
    """What a pin's load depends on besides its own gates: whether each latch port it feeds
    (as data or enable) is open under the input levels `env`. A data pin loads several times
    more while its port is open (tos_sff_1's SI: 1.5 fF with SCA = 0, 7.3 fF with SCA = 1)."""
    return tuple(_ev(en, env) for s, prs in lg.states.items() if lg.state_kind[s] == "latch"
                 for en, dd in prs if pin in names_in(dd) | names_in(en))


def timing_walk(lg: Logic) -> list[Step]:
    """Steps covering every (pin, edge) -> output change, under up to CONDITIONS conditions
    each, up to CONDITIONS 'hidden' toggles (no output change) per (pin, edge), and every
    pin's edges in every reachable pin_state (its capacitance is the largest over them)."""
    envs, cur = _init(lg)
    steps: list[Step] = [Step(e, label="initialize") for e in envs]
    count: dict = {}   # (pin, edge, output, output edge) -> conditions taken, over all modes
    caps: set = set()  # (pin, edge, pin_state) toggled, over all modes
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
                keys = [(p, edge, o, d) for o, d in ch] or [(p, edge, None, 0)]
                cap = (p, edge, pin_state(lg, p, env))
                # useful if it adds a condition to an output edge (in any mode) with fewer than
                # CONDITIONS, or toggles the pin in a state of its latch ports not seen yet
                for kk in keys:
                    count.setdefault(kk, set())
                if cap not in caps or any(len(count[kk]) < CONDITIONS and cond not in count[kk] for kk in keys):
                    for kk in keys:
                        count[kk].add(cond)
                    caps.add(cap)
                    targets[(p, edge, ch, cond)] = (k, env2)
        todo = [(p, edge, ch, k, env2) for (p, edge, ch, _), (k, env2) in targets.items()]
        while todo:  # greedy: the target nearest to the present state next
            pr = w.reach(cur)
            depth = {}
            for kk, pk in pr.items():  # insertion order is BFS order
                depth[kk] = 0 if pk is None else depth[pk] + 1
            best = min(range(len(todo)), key=lambda i: (depth.get(todo[i][3], 10 ** 9), i))
            p, edge, ch, k, env2 = todo.pop(best)
            if k not in pr:
                raise TosError(f"{lg.cell}/timing walk", f"state for {p} {edge} not reachable")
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
    """Steps of one setup ('setup') or hold ('hold') measurement of `plan` for the data edge
    `data_edge` (+1 rise, -1 fall: the Liberty's rise_constraint / fall_constraint), which is
    the data pin's edge near the closing clock edge: in setup the data goes to the value to be
    captured there (old -> new), in hold it leaves the captured value there (new -> old), so a
    hold rise_constraint is a data pin rising after a 0 was captured.

    The state before the closing edge is chosen (shortest walk among equals) so that the
    observed output first shows the capture at the closing step itself and, where the cell
    allows it, changes its value in the passing history (a flop's Q toggles at the clock edge,
    a latch's at the data edge): only then does the push-out criterion judge a crossing time;
    an output that keeps its value is judged on the value alone, which misses a capture that
    is right but late (measured: tos_sff_1's D setup fall 0.002 ns on the value, 0.09 ns with
    the push-out). From that state the clock closes and opens once more with the data pin held
    at the old value, so the cell enters the measured cycle with the data stable over the whole
    cycle before it: the charge left on the stacks' inner nodes depends on the data pin's
    history (measured: tos_sff_1's D setup fall at a 1.5 ns clock slew, ss, came out 5-7 ps
    shorter after a walk that toggled D while CLK was high than with D held).

    Returns (steps, closing step index, observed output, expected final value of it,
    index of the step in which the observed output first differs between the two captures).
    In the closing step the clock edge is at the step start and the data edge at the offset
    parameter.
    """
    w = _Walker(lg, plan.mode)
    rising = data_edge > 0
    new = (1 if rising else 0) if kind == "setup" else (0 if rising else 1)   # the value captured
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
    where = f"{lg.cell}/{plan.name}"
    final_data = old if kind == "hold" else new
    vecs = [v for v in w.vecs if v[plan.data] == final_data]
    best = None
    for plen, rk, k_path, v_close in sorted(cands):
        # one clock cycle with the data pin held at `old` before the measured one (see above)
        k0 = w.apply(w.apply(k_path, v_close), w.env(k_path))
        # two histories: the latch captured `new` or kept `old`
        k_new_open = w.apply(k0, {**w.env(k0), plan.data: new})
        k_cap_new = w.apply(k_new_open, {**v_close, plan.data: new})
        if kind == "hold":   # reverted in time
            k_cap_old = w.apply(w.apply(k_new_open, w.env(k0)), {**v_close, plan.data: old})
        else:
            k_cap_old = w.apply(k0, {**v_close, plan.data: old})
        k_cap_new = w.apply(k_cap_new, {**v_close, plan.data: final_data})
        k_cap_old = w.apply(k_cap_old, {**v_close, plan.data: final_data})
        d = _distinguish(w, k_cap_new, k_cap_old, vecs)
        if d is None:
            continue
        seq, obs, final = d
        before = w.outs(k_new_open if kind == "hold" else k0)[obs]
        rank = (len(seq) > 0, before == final, plen, rk)
        if best is None or rank < best[0]:
            best = (rank, k_path, k0, v_close, k_new_open, seq, obs, final)
        if rank[:2] == (False, False):
            break     # immediate and toggling, on the shortest walk that has one
    if best is None:
        raise TosError(where, "no vector sequence shows the captured value at an output")
    _, k_path, k0, v_close, k_new_open, seq, obs, final = best
    steps = [Step(e) for e in envs] + [Step(w.env(kk)) for kk in [cur] + w.path(prev, k_path)]
    steps += [Step(v_close, label="data held: the clock closes"), Step(w.env(k0), label="data held: it opens")]
    if kind == "hold":
        steps.append(Step(w.env(k_new_open), label="data new"))
    close_idx = len(steps)
    steps.append(Step({**v_close, plan.data: final_data}, plan.clock, plan.clock_edge, label="closing edge"))
    # distinguishing sequence: vectors with the data pin held, until an output differs
    for a in seq:
        steps.append(Step(w.env(a), label="observe"))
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

    def __init__(self, cell: str, netlist: Path, corner: str, logic: Logic, options: str = OPTIONS):
        self.cell, self.netlist, self.corner, self.lg = cell, Path(netlist), corner, logic
        self.options = options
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
        par = " ".join(f"{k}={v:.12g}" for k, v in {"tq": TQ, **self.params}.items())
        return "\n".join([f"* characterization of {self.cell} at {self.corner} on {self.netlist}",
                          deck_header(self.corner, devices),
                          _ZERO_CAP.sub("", re.sub(r"(?im)^\s*\.end\s*$", "", self.text)),
                          f".param {par}" if par else "", self.options, *self.lines]) + "\n"


# a capacitor card of value exactly 0 (1373 of tos_sff_1's 12882 R+C capacitors): it stamps
# nothing but still costs its matrix entries and its evaluation at every time point
_ZERO_CAP = re.compile(r"(?im)^C\S*[ \t]+\S+[ \t]+\S+[ \t]+0+(?:\.0*)?(?:[afpnum]|meg)?[ \t]*\n")


def _pwl(levels: list[int], t0: str, per: str, tr: str) -> str:
    """PWL of a pin holding levels[k] during step k, step k starting at t0 + k*per."""
    return _pwl_at(levels, [f"{t0}+{k}*{per}" for k in range(len(levels))], tr)


def _pwl_at(levels: list[int], starts: list[str], tr: str, offsets: dict[int, str] | None = None,
            ramps: dict[int, str] | None = None) -> str:
    """PWL of a pin holding levels[k] during step k starting at starts[k]; a change ramps over
    `tr` (ramps[k] if given) from starts[k] (+ offsets[k]). Times are parameter expressions in
    integer TQ units: sums of integers are exact, so edges of different copies that coincide
    get bit-identical times (near-coincident breakpoints stop ngspice with 'timestep too small')."""
    pts = [f"0 {{{levels[0]}*vdd}}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            st = f"{starts[k]}+{(offsets or {}).get(k, '0')}"
            r = (ramps or {}).get(k, tr)
            pts.append(f"{{tq*({st})}} {{{levels[k - 1]}*vdd}} {{tq*({st}+{r})}} {{{levels[k]}*vdd}}")
    return "pwl(" + "\n+ ".join(" ".join(pts[i:i + 3]) for i in range(0, len(pts), 3)) + ")"


def clock_first(lg: Logic, steps: list[Step], ramp_of, skip: tuple[int, ...] = ()) -> tuple[dict[str, dict[int, str]], int]:
    """The order of the edges in each step that changes a clock pin (Logic.clocks): first the
    clock edges that close a latch (an enable going 1 -> 0 with that pin alone changed), then the
    other clock edges, then every other pin's edge, each group starting when the one before has
    ended (ramp_of(pin) -> the parameter of its ramp). The model settles a step with all its new
    levels at once, so a latch that closes in it keeps its old data and one that opens takes the
    new data; edges at the same instant race instead (measured: tos_sff_1's constraint set-up at
    a 1.5 ns clock slew with D falling as CLK rose captured the new 0 where the model keeps 1,
    and every hold measured after it was judged on a Q that never toggled; SCB falling slowly as
    SCA rose let LA's old SI through LB). Steps in `skip` keep their own offsets.
    Returns (per input pin the offsets of its edges, parameter expressions in TQ; the most ramps
    one after another in a step: a step must last that many ramps plus its settling time)."""
    clocks = set(lg.clocks)
    latches = [en for s, prs in lg.states.items() if lg.state_kind[s] == "latch" for en, _ in prs]
    out: dict[str, dict[int, str]] = {p: {} for p in lg.inputs}
    depth = 1
    for k in range(1, len(steps)):
        if k in skip:
            continue
        before = steps[k - 1].env
        moved = [p for p in lg.inputs if steps[k].env[p] != before[p]]
        if not any(p in clocks for p in moved):
            continue

        def closes(c):
            return any(_ev(en, before) == 1 and _ev(en, {**before, c: steps[k].env[c]}) == 0 for en in latches)
        tiers = [[c for c in moved if c in clocks and closes(c)], [c for c in moved if c in clocks and not closes(c)],
                 [p for p in moved if p not in clocks]]
        off, n = "", 0
        for tier in (t for t in tiers if t):
            for p in tier:
                if off:
                    out[p][k] = off
            ramps = sorted({ramp_of(p) for p in tier})
            m = ramps[0]
            for r in ramps[1:]:
                m = f"max({m},{r})"
            off = f"{off}+{m}" if off else m
            n += 1
        depth = max(depth, n)
    return out, depth


TQ = 1e-13                      # time quantum of the PWL parameters (s)


def q(t: float) -> int:
    """Seconds -> integer multiple of TQ."""
    return int(round(t / TQ))


def _stop(t: float) -> float:
    """A stop time at or after t that survives ngspice's 6-digit argument format."""
    e = 10 ** (math.floor(math.log10(t)) - 4)
    return math.ceil(t / e) * e


def ramp(slew_ns: float) -> float:
    """Full 0-100 % ramp (s) of a linear input whose 20-80 % time is slew_ns (ns)."""
    return slew_ns * 1e-9 / (SLEW_HI - SLEW_LO)


class _Count:
    """Sessions started by this module in this process (libflow reports the number)."""
    started = 0


SESSIONS = _Count()


def _session(deck: str, name: str) -> Session:
    SESSIONS.started += 1
    return Session(deck, name, timeout=SESSION_TIMEOUT)


# ---------------------------------------------------------------- timing parts
def _settle0(corner: str, loads: dict[str, list[float]]) -> float:
    """First guess of the quiet time after a ramp: grows with the largest load (pF)."""
    base = SETTLE + 25e-9 * max(max(v) for v in loads.values())
    return base * settle_factor(corner)


def _timing(lg: Logic, netlist: Path, corner: str, slews: list[float], loads: dict[str, list[float]],
            i_slew: int, log=None) -> dict:
    """Every arc at input slew slews[i_slew] and every load (one DUT copy per load)."""
    where = f"{lg.cell}/timing/{corner}/slew {slews[i_slew]}"
    steps = timing_walk(lg)
    nload = len(next(iter(loads.values())))
    if any(len(v) != nload for v in loads.values()) or set(loads) != set(lg.outputs):
        raise TosError(where, f"loads must give {nload} values for each of {lg.outputs}")
    dk = _Deck(lg.cell, netlist, corner, lg)
    vdd = dk.vdd
    tr = q(ramp(slews[i_slew]))
    dk.params.update(ton_t=0, per_t=q(10e-9), tr_t=tr)
    starts = [f"ton_t+{k}*per_t" for k in range(len(steps))]
    order, depth = clock_first(lg, steps, lambda p: "tr_t")
    pw_t = {p: _pwl_at([s.env[p] for s in steps], starts, "tr_t", order[p]) for p in lg.inputs}
    for j in range(nload):
        dk.copy(f"t{j}", pw_t, {o: loads[o][j] for o in lg.outputs})
    clocks = set(lg.clocks)
    settle = _settle0(corner, loads)
    runs = 0
    with _session(dk.text_deck(), where) as s:
        for _ in range(4):
            per_q = depth * tr + q(settle)     # a step's edges one after another (clock_first)
            per = per_q * TQ
            s.alterparams({"per_t": per_q})
            r = s.run_tran(2e-12, _stop(len(steps) * per + per), what="arcs", max_step=TMAX_TIMING)
            runs += 1
            short = off_model(r, [f"t{j}" for j in range(nload)], steps,
                              [(k + 1) * per for k in range(len(steps))], lg, vdd)
            if not short:
                break
            settle *= 1.5
        else:
            raise TosError(where, f"outputs not at the model's levels at the end of {per * 1e9:.3g} ns "
                                  f"steps: {short[:3]}")
    t = r["time"]
    arcs: dict = {}
    pin_q = {(p, e): [] for p in lg.inputs for e in (1, -1)}
    pin_e = {(p, e): [] for p in lg.inputs for e in (1, -1)}
    for k, st in enumerate(steps):
        if st.pin is None:
            continue
        t0, t1 = k * per, (k + 1) * per
        p = st.pin
        xin = [c for c in _crossings(t, r[f"t0_{p.lower()}"], 0.5 * vdd) if t0 <= c[0] <= t1]
        if not xin:
            raise TosError(where, f"input {p} does not switch in step {k}")
        tin = xin[0][0]
        pin_q[(p, st.edge)].append(abs(_integral(t, r[f"vt0_{p.lower()}#branch"], t0, t1)) / vdd)
        if not st.changes:
            pin_e[(p, st.edge)].append(-vdd * _integral(t, r["vs_t0#branch"], t0, t1))
            continue
        typ = ("rising_edge" if st.edge > 0 else "falling_edge") if p in clocks else "combinational"
        for o, d in st.changes.items():
            a = arcs.setdefault((p, o, typ), {"senses": set(), "cond": {}})
            a["senses"].add(d * st.edge)
            for j in range(nload):
                y = r[f"t{j}_{o.lower()}"]
                cr = {lv: [c[0] for c in _crossings(t, y, lv * vdd) if t0 <= c[0] <= t1 and c[1] == d]
                      for lv in (0.5, SLEW_LO, SLEW_HI)}
                if not all(cr.values()):
                    raise TosError(where, f"{o} does not switch in step {k} ({st.label}), load {j}")
                e = -vdd * _integral(t, r[f"vs_t{j}#branch"], t0, t1)
                c_l = loads[o][j] * 1e-12
                a["cond"].setdefault((d, j), []).append(
                    (cr[0.5][-1] - tin, (cr[SLEW_HI][-1] - cr[SLEW_LO][-1]) * d, e - c_l * vdd * vdd / 2))
    if log:
        log(f"{lg.cell} {corner}: slew {slews[i_slew]} ns: {len(steps)} vectors x {nload} loads, {runs} run(s)")
    return {"i": i_slew, "arcs": arcs, "pin_q": pin_q, "pin_e": pin_e, "runs": runs, "vectors": len(steps)}


def _leakage(lg: Logic, netlist: Path, corner: str, log=None) -> dict:
    """Leakage per state (see the module notes): one long transient, HOLD_LEAK per state."""
    where = f"{lg.cell}/leakage/{corner}"
    leak = leakage_walk(lg)
    dk = _Deck(lg.cell, netlist, corner, lg, OPTIONS_LEAK)
    vdd = dk.vdd
    dk.params.update(ton_l=0, per_l=q(HOLD_LEAK), tr_l=q(100e-12))
    steps = [Step(e, label=when or "") for e, when in leak]
    order, _ = clock_first(lg, steps, lambda p: "tr_l")     # 100 ps ramps in 10 ms steps
    dk.copy("l", {p: _pwl_at([e[p] for e, _ in leak], [f"ton_l+{k}*per_l" for k in range(len(leak))], "tr_l",
                             order[p]) for p in lg.inputs}, {})
    with _session(dk.text_deck(), where) as s:
        r = s.run_tran(1e-9, _stop(len(leak) * HOLD_LEAK + HOLD_LEAK / 10), what="states",
                       max_step=HOLD_LEAK / 50)
    wrong = off_model(r, ["l"], steps, [(k + 1) * HOLD_LEAK for k in range(len(leak))], lg, vdd)
    if wrong:
        raise TosError(where, "the states held are not the model's: " + "; ".join(wrong[:4]))
    t, i_l = r["time"], -r["vs_l#branch"]
    out = []
    for k, (_, when) in enumerate(leak):
        if when is None:
            continue
        a = _integral(t, i_l, (k + 0.6) * HOLD_LEAK, (k + 0.8) * HOLD_LEAK) / (0.2 * HOLD_LEAK)
        b = _integral(t, i_l, (k + 0.8) * HOLD_LEAK, (k + 1.0) * HOLD_LEAK) / (0.2 * HOLD_LEAK)
        if abs(a - b) > LEAK_DRIFT * max(abs(b), 1e-15):
            raise TosError(where, f"leakage of state {when} still drifts after {HOLD_LEAK * 1e3:g} ms "
                                  f"({a * vdd * 1e9:.4g} -> {b * vdd * 1e9:.4g} nW)")
        out.append({"when": when, "value": b * vdd * 1e9})  # nW
    if log:
        log(f"{lg.cell} {corner}: leakage of {len(out)} states")
    return {"leakage": out, "runs": 1}


def _assemble(lg: Logic, parts_: list[dict], slews: list[float], nload: int, where: str) -> dict:
    """Tables (ns, pF, pJ) from the per-slew timing parts."""
    by_i = {p["i"]: p for p in parts_}
    if sorted(by_i) != list(range(len(slews))):
        raise TosError(where, f"timing parts for slews {sorted(by_i)} of {len(slews)}")
    keys = sorted({k for p in parts_ for k in p["arcs"]})
    arcs = []
    for key in keys:
        p, o, typ = key
        ent = {"related": p, "pin": o, "type": typ}
        senses = set().union(*(pp["arcs"][key]["senses"] for pp in parts_ if key in pp["arcs"]))
        if typ == "combinational":
            ent["sense"] = ("positive_unate" if senses == {1} else
                            "negative_unate" if senses == {-1} else "non_unate")
        for d, nm in ((1, "rise"), (-1, "fall")):
            cells = [[by_i[i]["arcs"].get(key, {"cond": {}})["cond"].get((d, j)) for j in range(nload)]
                     for i in range(len(slews))]
            if all(c is None for row in cells for c in row):
                continue
            if any(c is None for row in cells for c in row):
                raise TosError(where, f"arc {p}->{o} {nm}: table incomplete")
            ent[f"cell_{nm}"] = [[max(x[0] for x in c) * 1e9 for c in row] for row in cells]
            ent[f"{nm}_transition"] = [[max(x[1] for x in c) * 1e9 for c in row] for row in cells]
            ent[f"{nm}_power"] = [[float(np.mean([x[2] for x in c])) * 1e12 for c in row] for row in cells]
        arcs.append(ent)
    pins = {}
    for p in lg.inputs:
        caps, pw = {}, {}
        for e, nm in ((1, "rise"), (-1, "fall")):
            per_slew = [max(by_i[i]["pin_q"][(p, e)]) for i in range(len(slews)) if by_i[i]["pin_q"][(p, e)]]
            if not per_slew:
                raise TosError(where, f"pin {p} never toggles ({nm}) in the walk")
            caps[nm] = float(np.median(per_slew)) * 1e12
            es = [by_i[i]["pin_e"][(p, e)] for i in range(len(slews))]
            if all(es):
                pw[nm] = [float(np.mean(x)) * 1e12 for x in es]
        pins[p] = {"rise_capacitance": caps["rise"], "fall_capacitance": caps["fall"],
                   "capacitance": (caps["rise"] + caps["fall"]) / 2, "power": pw, "clock": p in set(lg.clocks)}
    return {"arcs": arcs, "pins": pins}


def model_outputs(lg: Logic, steps: list[Step]) -> list[dict]:
    """The logic model's outputs (0, 1, None = unknown) at the end of each step, from an
    unknown start."""
    w = _Walker(lg, None)
    key = w.key(steps[0].env, lg.settle({n: None for n in w.snames}, steps[0].env))
    out = []
    for st in steps:
        key = w.apply(key, st.env)
        out.append(w.outs(key))
    return out


def off_model(r, copies: list[str], steps: list[Step], ends: list[float], lg: Logic, vdd: float) -> list[str]:
    """Step ends (s; ends[k] closes steps[k]) at which an output the model knows is not within
    SETTLE_TOL of VDD of the model's rail, in any DUT copy (empty: the run is the model's
    walk). An output the model does not know yet (before the walk has set the state) may sit
    anywhere, even at a metastable DC point. An output at the other rail is a walk the circuit
    did not take (a race of two edges), not one that needs more time."""
    t = r["time"]
    bad = []
    known = model_outputs(lg, steps)
    for k, te in enumerate(ends):
        for n in copies:
            for o in lg.outputs:
                if known[k][o] is None:
                    continue
                v = float(np.interp(te - 1e-12, t, r[f"{n}_{o.lower()}"]))
                if abs(v - known[k][o] * vdd) > SETTLE_TOL * vdd:
                    bad.append(f"{n} step {k} ({steps[k].label or 'set-up'}) {o}={v:.3f} V, model {known[k][o]}")
    return bad


# ---------------------------------------------------------------- constraint part
class _ConstraintBench:
    """The decks of one setup or hold measurement (`kind`) of `plan` for data edge `de`
    (constraint_walk), one DUT copy loaded by `load` on every output:
      * the set-up deck: the walk's steps up to the state just before the closing edge (step
        ci-1), the clock pin's edges of slew trc, the others' of slew trd (floating nodes of a
        latch keep a charge that depends on them: a fast set-up moved one tos_sff_1 hold by
        5 ps), each step the slower ramp + SETUP_STEP long, the last one + SETTLE_CONSTRAINT;
        it must end settled (no node moves, _moving), and its node voltages are taken;
      * the measurement deck starts in that state (``.ic`` on every node of the copy: a
        restart reproduces the continued run within 25 uV, measured on tos_lat2p_1) and holds
        only the closing step (clock edge of slew trc, data edge of slew trd at the searched
        offset, LEAD after the start) and the observation steps (fast edges, SETTLE_CONSTRAINT
        apart): the search's transients no longer repeat the set-up steps.
    at(clock slew, data slew) is a context manager giving (f, far): f(offset) -> _observe's
    dict for a data edge `offset` s after the clock's 50 % point (negative: before), judged
    against the reference run at `far` (data far from the clock on the passing side), which
    at() runs and checks first."""

    def __init__(self, lg: Logic, netlist: Path, corner: str, plan: ConstraintPlan, kind: str, de: int,
                 load: float):
        self.lg, self.plan, self.kind = lg, plan, kind
        self.n = n = "r" if de > 0 else "f"
        self.where = where = f"{lg.cell}/{plan.name}/{kind}/{'rise' if de > 0 else 'fall'}/{corner}"
        self.f_settle = settle_factor(corner)
        trf = q(ramp(FAST_SLEW))
        self.qt = qt = trf + q(SETTLE_CONSTRAINT * self.f_settle)     # quiet time after a fast edge (TQ)
        self.lead = q(LEAD)
        steps, ci, obs, final, first = constraint_walk(lg, plan, de, kind)
        self.ci = ci
        pre = _Deck(lg.cell, netlist, corner, lg)
        pre.params.update({f"st_{n}": 0, f"trc_{n}": 0, f"trd_{n}": 0})
        self.pre_steps = steps[:ci]

        def tr_of(p):
            return f"trc_{n}" if p == plan.clock else f"trd_{n}"
        order, self.depth = clock_first(lg, self.pre_steps, tr_of)
        pre.copy(n, {p: _pwl_at([x.env[p] for x in self.pre_steps], [f"{k}*st_{n}" for k in range(ci)],
                                tr_of(p), order[p]) for p in lg.inputs},
                 {o: load for o in lg.outputs})
        self.pre_text = pre.text_deck()
        # ---- measurement deck: step 0 = step ci-1 (settled), 1 = the closing step, then observation
        ms = steps[ci - 1:]
        dk = _Deck(lg.cell, netlist, corner, lg)
        mstarts = ["0", f"c0_{n}"] + [f"c0_{n}+w2_{n}+{k * qt}" for k in range(len(ms) - 2)]
        dk.params.update({f"c0_{n}": 0, f"w2_{n}": 0, f"trc_{n}": 0, f"trd_{n}": 0, f"dt_{n}": 0, "trf": trf})
        pw = {}
        order, _ = clock_first(lg, ms, lambda p: "trf", skip=(1,))     # fast edges, SETTLE_CONSTRAINT apart
        for p in lg.inputs:
            lv = [x.env[p] for x in ms]
            if p == plan.data:   # clock 50 % at the closing step's start + trc/2, data 50 % at that + dt
                pw[p] = _pwl_at(lv, mstarts, "trf", {**order[p], 1: f"dt_{n}+trc_{n}/2-trd_{n}/2"},
                                {1: f"trd_{n}"})
            else:
                pw[p] = _pwl_at(lv, mstarts, "trf", order[p], {1: f"trc_{n}"} if p == plan.clock else None)
        dk.copy(n, pw, {o: load for o in lg.outputs})
        self.meas_text = dk.text_deck()
        self.vdd = dk.vdd
        self.c = {"name": n, "ci": 1, "obs": obs, "final": final, "first": first - ci + 1, "n_steps": len(ms)}
        self.runs = 0

    @contextmanager
    def at(self, sc: float, sd: float):
        lg, plan, kind, n, c, ci = self.lg, self.plan, self.kind, self.n, self.c, self.ci
        trc, trd = q(ramp(sc)), q(ramp(sd))
        window = max(trc, trd) + q(1e-9)        # |data - clock offset| searched (TQ)
        # a step's edges may follow one another (clock_first)
        st = self.depth * max(trc, trd) + q(SETUP_STEP * self.f_settle)
        # the state before the closing step is as old as in a walk that leaves room for the
        # whole window: step ci-1 lasts window + trd + ramp + SETTLE before the clock edge
        # (a node of tos_lat2p_1 still drifts there: 2.4 ns instead moved a hold by 2 ps)
        t_end = (ci - 1) * st + window + trd + max(trc, trd) + q(SETTLE * self.f_settle) - self.lead
        ends = [(k + 1) * st for k in range(ci - 1)] + [t_end]
        where = self.where
        state = _set_up(self.pre_text, n, lg, self.pre_steps, self.vdd, {f"st_{n}": st, f"trc_{n}": trc, f"trd_{n}": trd},
                        ends, f"{where}/set-up (slews {sc}/{sd} ns)")
        with _session(self.meas_text + _ic_lines(state), where) as s:

            def run(dt):
                dq = q(dt)
                c0 = self.lead + max(0, -(dq + trc // 2 - trd // 2))   # the data ramp may lead the clock
                w2 = max(trc, dq + (trc + trd) // 2 + 1) + self.qt
                s.alterparams({f"c0_{n}": c0, f"w2_{n}": w2, f"trc_{n}": trc, f"trd_{n}": trd, f"dt_{n}": dq})
                c["starts"] = [0.0, c0 * TQ] + [(c0 + w2 + k * self.qt) * TQ for k in range(c["n_steps"] - 1)]
                stop = math.ceil((c["starts"][-1] + 0.1e-9) / 1e-9) * 1e-9   # whole ns
                self.runs += 1
                return s.run_tran(1e-12, stop, what=f"run {self.runs}", max_step=TMAX_CONSTRAINT)
            # setup: early data passes, late fails; hold: early revert fails, late passes
            far = (-window if kind == "setup" else window) * TQ
            r0 = run(far)
            ref = _observe(r0, c, plan, self.vdd, kind, None, where)
            moving = _moving(r0, n, [(c["starts"][-1], "the end")])
            if moving:
                raise TosError(where, f"not settled at the end (slews {sc}/{sd} ns): " + "; ".join(moving[:4]))
            if not ref["ok"]:
                raise TosError(where, f"reference run fails (slews {sc}/{sd} ns): {ref['why']}")
            if abs((ref["t_data"] - ref["t_clk"]) - q(far) * TQ) > 2e-12:
                raise TosError(where, f"data-clock offset {ref['t_data'] - ref['t_clk']:.4g} s "
                                      f"is not the set {q(far) * TQ:.4g} s")

            def f(x):
                return _observe(run(x), c, plan, self.vdd, kind, ref, where)
            yield f, far


def _constraint(lg: Logic, netlist: Path, corner: str, plan: ConstraintPlan, kind: str, slews_c: list[float],
                slews_d: list[float], load: float, log=None, edges: tuple[int, ...] = (1, -1),
                i_c: int = 0) -> dict:
    """Setup or hold (`kind`) of `plan` on the slews_c x slews_d grid for the data `edges`
    (+1 rise, -1 fall); slews_c[0] is clock-slew index `i_c` of the full table. Per grid point
    a set-up run and a measurement session (_ConstraintBench). A data slew after the first is
    searched from the boundary found at the one before (_guess, _bracket), the first from the
    whole window. Returns the rows measured:
    out[kind][rise|fall] = {clock-slew index: [value per data slew]} (ns)."""
    out: dict = {"pin": plan.data, "related": plan.clock,
                 "edge": "rising" if plan.clock_edge > 0 else "falling", "runs": 0}
    for de in edges:
        b = _ConstraintBench(lg, netlist, corner, plan, kind, de, load)
        tab = np.zeros((len(slews_c), len(slews_d)))
        for i, sc in enumerate(slews_c):
            found = []    # (data ramp, boundary) of the data slews before (s)
            for j, sd in enumerate(slews_d):
                trd = q(ramp(sd))
                with b.at(sc, sd) as (f, far):
                    good, bad = _bracket(f, far, -far, _guess(found, trd * TQ))
                    if bad is None:
                        raise TosError(b.where, f"passes even with the data edge {-far * 1e9:.3g} ns from the "
                                                f"clock (slews {sc}/{sd} ns): no boundary in the searched window")
                    good = _search(f, good, bad, BISECT_RES)
                found.append((trd * TQ, good))
                # offset of the last passing run (50 % data - 50 % clock, quantized by TQ);
                # setup: data before clock is positive; hold: data after clock is positive
                dt = q(good) * TQ
                tab[i, j] = (-dt if kind == "setup" else dt) * 1e9
        out["runs"] += b.runs
        out.setdefault(kind, {})["rise" if de > 0 else "fall"] = {i_c + i: row for i, row in enumerate(tab.tolist())}
    if log:
        log(f"{lg.cell} {corner}: {kind} {plan.data} vs {plan.clock}: {out['runs']} runs")
    return out


def _guess(found: list[tuple[float, float]], ramp_d: float) -> float | None:
    """Where the boundary (data-clock offset, s) of a data ramp `ramp_d` should lie, from the
    boundary found at the data ramp before: it moves by SEARCH_SLOPE per unit of ramp (on
    tos_lat2p_1's committed tables -0.2 typically, -0.0 to -0.39 at the extremes). Only a
    starting point: _bracket checks both sides of the boundary it returns."""
    if not found:
        return None
    return found[-1][1] + SEARCH_SLOPE * (ramp_d - found[-1][0])


def _bracket(f, good: float, bad: float, guess: float | None):
    """(passing offset, failing offset) around the boundary; `good` passes (its run is the
    reference, not repeated), `bad` is the far end. Without a guess: `bad` is run (None if it
    passes: no boundary). With one: the guess, then steps of SEARCH_STEP0, doubling, away from
    it toward the side its result points to, clipped to the window (`bad` is run last)."""
    if guess is None or not min(good, bad) < guess < max(good, bad):
        return (good, bad) if not f(bad)["ok"] else (good, None)
    r = f(guess)
    step, x = SEARCH_STEP0, guess
    direction = 1 if bad > good else -1
    if r["ok"]:
        good = guess
        while True:   # toward the failing end
            x = x + direction * step
            if (x - bad) * direction >= 0:
                return (good, bad) if not f(bad)["ok"] else (good, None)
            if not f(x)["ok"]:
                return good, x
            good, step = x, step * 2
    bad_x = guess
    while True:       # toward the passing end (the reference passes)
        x = x - direction * step
        if (x - good) * direction <= 0:
            return good, bad_x
        if f(x)["ok"]:
            return x, bad_x
        bad_x, step = x, step * 2


def _moving(r, n: str, checks: list[tuple[float, str]]) -> list[str]:
    """Nodes of DUT copy `n` (its ports and internal nodes) that still move by more than
    STILL_TOL over the STILL_SPAN before each check time: ['<node> <dv> mV before <what>']."""
    t = r["time"]
    names = [k for k in r if "#branch" not in k and (k.startswith((f"x{n}.", f"{n}_", f"m.x{n}.")))]
    out = []
    for at, what in checks:
        t1 = at - TQ
        t0 = t1 - STILL_SPAN
        worst = max(((abs(float(np.interp(t1, t, r[k]) - np.interp(t0, t, r[k]))), k) for k in names))
        if worst[0] > STILL_TOL:
            out.append(f"{worst[1]} moves {worst[0] * 1e3:.2f} mV before {what}")
    return out


def _observe(r, c, plan, vdd, kind, ref, where) -> dict:
    """Pass/fail of one constraint copy in one run (see the module notes)."""
    n, t, st, ci = c["name"], r["time"], c["starts"], c["ci"]
    xc = [x[0] for x in _crossings(t, r[f"{n}_{plan.clock.lower()}"], 0.5 * vdd) if st[ci] <= x[0] <= st[ci + 1]]
    xd = [x for x in _crossings(t, r[f"{n}_{plan.data.lower()}"], 0.5 * vdd) if st[ci - 1] <= x[0] <= st[ci + 1]]
    if not xc or not xd:
        raise TosError(where, f"{n}: clock or data edge not found")
    t_clk, t_data = xc[0], xd[-1][0]
    y = r[f"{n}_{c['obs'].lower()}"]
    yend = float(np.interp(st[-1] - 1e-12, t, y))
    ok_final = (yend > 0.8 * vdd) if c["final"] else (yend < 0.2 * vdd)
    win = [x for x in _crossings(t, y, 0.5 * vdd) if x[0] >= st[ci - 1]]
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
                res["trigger"] = "clock" if trig == t_clk else "data"
            res["d_ref"] = t_x - trig
        return res
    if not ok_final or not immediate or ref.get("d_ref") is None:
        return res   # value-only check: no margin figure ("m" absent)
    # margin m (<= 0 passes): the crossing's delay from the reference's trigger edge in this run,
    # against the reference's. Never the crossing's absolute time: the clock edge itself moves
    # when the data ramp leads it (c0), and a moved clock is no push-out.
    trig = t_data if ref["trigger"] == "data" else t_clk
    res["m"] = None if t_x is None else (t_x - trig) / ref["d_ref"] - (1 + PUSHOUT)
    if res["m"] is None or res["m"] > 0:
        res["ok"], res["why"] = False, "push-out"
    return res


def _search(f, good: float, bad: float, res: float) -> float:
    """Boundary between a passing offset `good` and a failing `bad`, to `res`: regula falsi
    (Illinois) on the push-out margin where both ends have one, else bisection. f(x) returns
    _observe's dict (ok, and margin m when the output's crossing time could be judged)."""
    mg = mb = None
    side = 0
    while abs(good - bad) > res:
        if mg is not None and mb is not None and mb > mg:
            x = good + (bad - good) * (-mg) / (mb - mg)
            lo, hi = sorted((good, bad))
            x = min(max(x, lo + 0.05 * (hi - lo)), hi - 0.05 * (hi - lo))   # keep both ends moving
        else:
            x = (good + bad) / 2
        r = f(x)
        m = r.get("m")
        if r["ok"]:
            good, mg = x, m
            if side == 1 and mb is not None:
                mb /= 2     # Illinois: the end kept twice counts half
            side = 1
        else:
            bad, mb = x, m
            if side == -1 and mg is not None:
                mg /= 2
            side = -1
    return good


@dataclass
class PulsePlan:
    clock: str
    level: int               # 1: a high pulse (Liberty rise_constraint), 0: a low pulse (fall_constraint)
    mode: str

    @property
    def name(self) -> str:
        return f"mpw:{self.clock}:{'high' if self.level else 'low'}"


def _distinguish(w: "_Walker", a: Key, b: Key, vecs: list[dict]):
    """Shortest vector sequence (from `vecs`) after which some output differs between the two
    histories a and b: (sequence of keys of history a, output, its value), or None."""
    def differ(x, y):
        ox, oy = w.outs(x), w.outs(y)
        return [o for o in ox if ox[o] is not None and oy[o] is not None and ox[o] != oy[o]]
    seen = {(a, b): None}
    q = deque([(a, b)])
    while q:
        pr = q.popleft()
        d = differ(*pr)
        if d:
            seq, g = [], pr
            while seen[g] is not None:
                seq.append(g[0])
                g = seen[g]
            return seq[::-1], d[0], w.outs(pr[0])[d[0]]
        for v in vecs:
            n = (w.apply(pr[0], v), w.apply(pr[1], v))
            if n not in seen:
                seen[n] = pr
                q.append(n)
    return None


def pulse_plans(lg: Logic) -> list[PulsePlan]:
    """(clock pin, pulse level) pairs for which a pulse changes a state element (first mode
    that has each): the min_pulse_width checks of the cell."""
    plans: dict = {}
    for mode in lg.modes:
        w = _Walker(lg, mode)
        free = [p for p in lg.clocks if p not in lg.modes[mode]]
        for c in free:
            for lv in (1, 0):
                if (c, lv) in plans:
                    continue
                for v in w.vecs:
                    v2 = {**v, c: lv}
                    if v[c] == lv or v2 not in w.vecs:
                        continue
                    # a pulse matters if some state element is open only during it
                    if any(lg.state_kind[s] == "latch" and any(_ev(en, v2) == 1 and _ev(en, v) == 0 for en, _ in prs)
                           for s, prs in lg.states.items()):
                        plans[(c, lv)] = PulsePlan(c, lv, mode)
                        break
    return list(plans.values())


def _pulse_candidates(lg: Logic, plan: PulsePlan):
    """Every state from which a pulse of plan.clock shows at an output, with what the pulse
    writes: [(variant, cost, k, pulse vector, vector after, (sequence, output, value))],
    variant = the state elements the pulse leaves different from no pulse and the values it
    writes into them ('PH1=0'), cost = set-up steps + observation steps."""
    w = _Walker(lg, plan.mode)
    envs, cur = _init(lg)
    cur = w.start(cur)
    prev = w.reach(cur)
    out = []
    for k in sorted(prev, key=lambda k: (len(w.path(prev, k)), repr(k))):
        env = w.env(k)
        if env[plan.clock] == plan.level or None in k[1]:
            continue
        pv = {**env, plan.clock: plan.level}
        if pv not in w.vecs:
            continue
        k_pulse, k_none = w.apply(w.apply(k, pv), env), w.apply(k, env)
        if k_pulse == k_none:
            continue
        d = _distinguish(w, k_pulse, k_none, w.vecs)
        if d is None:
            continue
        sp, sn = w.st(k_pulse), w.st(k_none)
        variant = ",".join(f"{s}={sp[s]}" for s in w.snames if sp[s] != sn[s])
        out.append((variant, len(w.path(prev, k)) + len(d[0]), k, pv, env, d))
    return w, envs, cur, prev, out


def pulse_variants(lg: Logic, plan: PulsePlan) -> list[str]:
    """What a pulse of plan.clock can write, one name per distinct effect ('PH1=0', 'PH1=1'):
    a pulse that writes a 0 can need much longer than one that writes a 1 (measured on
    tos_sff_1's CLK: 0.26 against 0.14-0.16 ns), so each is measured and the Liberty takes
    the widest."""
    return sorted({c[0] for c in _pulse_candidates(lg, plan)[4]})


def pulse_walk(lg: Logic, plan: PulsePlan, variant: str):
    """Steps of a min_pulse_width measurement of one variant (pulse_variants): set-up steps,
    the pulse step (the clock at plan.level; its length is the pulse width), then vectors
    until an output shows whether the pulse took effect, on the cheapest walk that writes what
    the variant names. Returns (steps, pulse step index, observed output, its value when the
    pulse took effect)."""
    where = f"{lg.cell}/{plan.name}"
    w, envs, cur, prev, cands = _pulse_candidates(lg, plan)
    mine = [c for c in cands if c[0] == variant]
    if not mine:
        raise TosError(where, f"no state in which a pulse writes {variant} and shows at an output "
                              f"(variants: {', '.join(sorted({c[0] for c in cands})) or 'none'})")
    _, _, k, pv, env, (seq, obs, val) = min(mine, key=lambda c: (c[1], repr(c[2])))
    steps = [Step(e) for e in envs] + [Step(w.env(kk)) for kk in [cur] + w.path(prev, k)]
    pi = len(steps)
    steps.append(Step(pv, plan.clock, 1 if plan.level else -1, label="pulse"))
    steps.append(Step(env, label="pulse end"))
    steps += [Step(w.env(kk), label="observe") for kk in seq]
    steps.append(Step(dict(steps[-1].env), label="settle"))
    return steps, pi, obs, val


class _PulseBench:
    """The decks of one min_pulse_width variant: a set-up deck (the walk's steps before the
    pulse, every edge of the clock slew, one step = ramp + SETTLE) and a measurement deck that
    starts in its settled state (.ic, as _constraint) and holds the pulse (LEAD after the
    start) and the steps after it (ramp + SETTLE_CONSTRAINT each); one DUT copy.
    at(slew) is a context manager giving ok(pulse width in s) -> the pulse took effect."""

    def __init__(self, lg: Logic, netlist: Path, corner: str, plan: PulsePlan, variant: str, load: float):
        self.lg, self.plan, self.variant = lg, plan, variant
        self.where = f"{lg.cell}/{plan.name}:{variant}/{corner}"
        self.f_settle = settle_factor(corner)
        self.steps, self.pi, self.obs, self.val = pulse_walk(lg, plan, variant)
        steps, pi, n = self.steps, self.pi, "p"
        pre = _Deck(lg.cell, netlist, corner, lg)
        pre.params.update(per_p=0, tr_p=0)
        order, self.depth = clock_first(lg, steps[:pi], lambda p: "tr_p")
        pre.copy(n, {p: _pwl_at([s_.env[p] for s_ in steps[:pi]], [f"{k}*per_p" for k in range(pi)], "tr_p",
                                order[p]) for p in lg.inputs}, {o: load for o in lg.outputs})
        self.pre_text = pre.text_deck()
        # measurement: step 0 = step pi-1 (settled), 1 = the pulse (from LEAD, pw long), then per each
        self.ms = steps[pi - 1:]
        dk = _Deck(lg.cell, netlist, corner, lg)
        self.lead = lead = q(LEAD)
        starts = ["0", str(lead)] + [f"{lead}+pw_p+{k}*qp_p" for k in range(len(self.ms) - 2)]
        dk.params.update(qp_p=0, pw_p=0, tr_p=0)
        order, depth = clock_first(lg, self.ms, lambda p: "tr_p", skip=(1,))
        self.depth = max(self.depth, depth)
        dk.copy(n, {p: _pwl_at([s_.env[p] for s_ in self.ms], starts, "tr_p", order[p]) for p in lg.inputs},
                {o: load for o in lg.outputs})
        self.meas_text = dk.text_deck()
        self.vdd = dk.vdd
        self.runs = 0

    @contextmanager
    def at(self, slew: float):
        n, tr, lead, pi = "p", ramp(slew), self.lead, self.pi
        per = self.depth * q(tr) + q(SETTLE * self.f_settle)     # a step's edges one after another (clock_first)
        # the set-up ends LEAD before the pulse of a walk of per-long steps
        state = _set_up(self.pre_text, n, self.lg, self.steps[:pi], self.vdd, {"per_p": per, "tr_p": q(tr)},
                        [k * per for k in range(1, pi)] + [pi * per - lead], f"{self.where}/set-up (slew {slew} ns)")
        qp = self.depth * q(tr) + q(SETTLE_CONSTRAINT * self.f_settle)     # the steps after the pulse
        with _session(self.meas_text + _ic_lines(state), self.where) as s:
            s.alterparams({"qp_p": qp, "tr_p": q(tr)})

            def ok(pw):
                s.alterparams({"pw_p": q(pw)})
                t_end = (lead + q(pw) + (len(self.ms) - 2) * qp) * TQ
                r = s.run_tran(1e-12, _stop(t_end + 0.1e-9), what=f"pulse {pw * 1e12:.0f} ps",
                               max_step=TMAX_CONSTRAINT)
                self.runs += 1
                y = float(np.interp(t_end - 1e-12, r["time"], r[f"{n}_{self.obs.lower()}"]))
                return (y > 0.8 * self.vdd) if self.val else (y < 0.2 * self.vdd)
            yield ok


def _pulse(lg: Logic, netlist: Path, corner: str, plan: PulsePlan, variant: str, slews: list[float],
           load: float, log=None) -> dict:
    """min_pulse_width of plan.clock at plan.level, for the pulse that writes `variant`
    (pulse_variants), for each clock slew: the narrowest pulse (50 % to 50 %) after which the
    observed output ends at the value of a full-width pulse (value criterion, searched to
    BISECT_RES), never below the full ramp (a narrower pulse does not reach the rail; the kit's
    tables show the same floor). The Liberty takes the widest variant (_pulses)."""
    b = _PulseBench(lg, netlist, corner, plan, variant, load)
    out = []
    for sl in slews:
        tr = ramp(sl)
        with b.at(sl) as ok:
            wide = tr + 2e-9 * b.f_settle
            if not ok(wide):
                raise TosError(b.where, f"a {wide * 1e9:.3g} ns pulse (slew {sl} ns) does not take effect at {b.obs}")
            if ok(tr):
                out.append(tr * 1e9)
                continue
            good, bad = wide, tr
            while good - bad > BISECT_RES:
                mid = (good + bad) / 2
                if ok(mid):
                    good = mid
                else:
                    bad = mid
            out.append(q(good) * TQ * 1e9)
    if log:
        log(f"{lg.cell} {corner}: min pulse width {plan.clock} {'high' if plan.level else 'low'} "
            f"writing {variant}: {b.runs} runs")
    return {"pin": plan.clock, "level": plan.level, "variant": variant, "values": out, "runs": b.runs,
            "observed": b.obs}


def _set_up(deck_text: str, n: str, lg: Logic, steps: list[Step], vdd: float, params: dict, ends: list[int],
            where: str) -> dict:
    """Run a set-up deck (DUT copy `n`, `steps` ending at `ends`, TQ) once and return the node
    voltages of the copy at the last end (not its driven inputs and supply), where the copy
    must be settled (_moving; a step before may end with a slow node still moving, e.g.
    tos_sff_1's UPDATE pull-up at tt, as in a walk run as one transient) and every step must
    have ended with the outputs the model gives (off_model): the state measured from is the
    one the walk was chosen for."""
    with _session(deck_text, where) as s:
        s.alterparams(params)
        r = s.run_tran(1e-12, ends[-1] * TQ, what="set-up", max_step=TMAX_CONSTRAINT)
    moving = _moving(r, n, [(ends[-1] * TQ, "the end of the set-up")])
    if moving:
        raise TosError(where, "set-up steps do not settle: " + "; ".join(moving[:4]))
    wrong = off_model(r, [n], steps, [e * TQ for e in ends], lg, vdd)
    if wrong:
        raise TosError(where, "set-up steps do not give the model's outputs: " + "; ".join(wrong[:4]))
    driven = {f"{n}_{p.lower()}" for p in lg.inputs} | {f"{n}_vdd"}
    return {k: float(np.interp(ends[-1] * TQ, r["time"], v)) for k, v in r.items()
            if k.startswith((f"x{n}.", f"{n}_")) and "#" not in k and k not in driven}


def _ic_lines(state: dict) -> str:
    """``.ic`` cards that start a deck in `state` (node -> V)."""
    ics = [f"v({k})={v:.9g}" for k, v in sorted(state.items())]
    return "".join(".ic " + " ".join(ics[x:x + 6]) + "\n" for x in range(0, len(ics), 6))



# ---------------------------------------------------------------- logic levels of a walk
def walk_levels(cell: str, netlist: Path, corner: str, load: float = 0.005, per: float = 5e-9) -> list[dict]:
    """Run the timing walk's vectors (one DUT, `load` pF on each output) and return per vector
    {'env': inputs, 'spice': {out: 0/1/None}, 'model': {out: 0/1/None}}: the output level at
    the vector's end (1 above 0.8 VDD, 0 below 0.2 VDD, else None) and the logic model's value.
    Used to check the Verilog view of sequential cells against SPICE."""
    lg = load_logic(cell)
    steps = timing_walk(lg)
    dk = _Deck(cell, netlist, corner, lg)
    dk.params.update(per_w=q(per), tr_w=q(60e-12))
    dk.copy("w", {p: _pwl([s_.env[p] for s_ in steps], "0", "per_w", "tr_w") for p in lg.inputs},
            {o: load for o in lg.outputs})
    with _session(dk.text_deck(), f"{cell}/walk/{corner}") as s:
        r = s.run_tran(2e-12, _stop(len(steps) * per + per / 10), what="walk", max_step=TMAX_TIMING)
    model = model_outputs(lg, steps)
    out = []
    for k, st in enumerate(steps):
        te = (k + 1) * per - 1e-12
        lv = {}
        for o in lg.outputs:
            v = float(np.interp(te, r["time"], r[f"w_{o.lower()}"]))
            lv[o] = 1 if v > 0.8 * dk.vdd else 0 if v < 0.2 * dk.vdd else None
        out.append({"env": dict(st.env), "spice": lv, "model": model[k]})
    return out


# ================================================================ one shipped entry, simulated again
def part_load(loads: dict[str, list[float]]) -> float:
    """The output load of the constraint and min_pulse_width parts (pF): the smallest of the
    load indices. The push-out criterion is relative to the clock-to-output delay, which is
    shortest there, so the constraint is largest there (tos_sff_1's D setup fall at tt,
    0.01/0.01 ns: 0.0905 ns at 0.5 fF, 0.0825 ns at 9 fF, the middle of the index)."""
    return min(v[0] for v in loads.values())


def check_constraint(cell: str, netlist: Path, corner: str, pin: str, related: str, timing_type: str,
                     table: str, slew_c: float, slew_d: float, value: float, load: float) -> dict:
    """Simulate one setup/hold entry at its value (ns) with the benches that measured it:
    the reference run (data far on the passing side) and one run with the data edge at
    `value` (setup: before the clock, hold: after it). {'ok', 'why', 'observed', 'runs'}:
    ok when the captured value is right and its crossing is within the push-out."""
    lg = load_logic(cell)
    where = f"{cell}/{pin} {timing_type} {related}"
    try:
        kind, edge = timing_type.split("_")
        de = {"rise_constraint": 1, "fall_constraint": -1}[table]
        clock_edge = {"rising": 1, "falling": -1}[edge]
        if kind not in ("setup", "hold"):
            raise ValueError(kind)
    except (ValueError, KeyError):
        raise TosError(where, f"not a setup/hold entry: {timing_type} {table}") from None
    plans = [p for p in constraint_plans(lg) if p.data == pin and p.clock == related
             and p.clock_edge == clock_edge]
    if not plans:
        raise TosError(where, "the cell has no such setup/hold check")
    b = _ConstraintBench(lg, netlist, corner, plans[0], kind, de, load)
    with b.at(slew_c, slew_d) as (f, _):
        r = f((-value if kind == "setup" else value) * 1e-9)
    return {"ok": r["ok"], "why": r["why"], "observed": b.c["obs"], "runs": b.runs}


def check_pulse(cell: str, netlist: Path, corner: str, pin: str, level: int, slew: float, width: float,
                load: float) -> dict[str, bool]:
    """Simulate a pulse of `pin` at `level`, `width` ns wide (50 % to 50 %), in every variant
    (pulse_variants: what it writes): {variant: the pulse took effect}."""
    lg = load_logic(cell)
    plans = [p for p in pulse_plans(lg) if p.clock == pin and p.level == level]
    if not plans:
        raise TosError(f"{cell}/{pin}", f"no min_pulse_width check of a {'high' if level else 'low'} pulse")
    out = {}
    for v in pulse_variants(lg, plans[0]):
        b = _PulseBench(lg, netlist, corner, plans[0], v, load)
        with b.at(slew) as ok:
            out[v] = ok(width * 1e-9)
    return out


def pin_walk(lg: Logic, pin: str) -> list[Step]:
    """Steps that toggle `pin` up and down once in every pin_state reachable in a mode that
    leaves the pin free (the nearest such state next)."""
    envs, cur = _init(lg)
    steps = [Step(e) for e in envs]
    seen = set()
    for mode in lg.modes:
        if pin in lg.modes[mode]:
            continue
        w = _Walker(lg, mode)
        cur = w.start(cur)
        steps.append(Step(w.env(cur), label=f"mode {mode}"))
        while True:
            pr = w.reach(cur)   # insertion order is BFS order: the first match is the nearest
            k = next((k for k in pr if pin_state(lg, pin, w.env(k)) not in seen
                      and {**w.env(k), pin: 1 - w.env(k)[pin]} in w.vecs), None)
            if k is None:
                break
            env = w.env(k)
            seen.add(pin_state(lg, pin, env))
            steps += [Step(w.env(kk)) for kk in w.path(pr, k)]
            env2 = {**env, pin: 1 - env[pin]}
            steps.append(Step(env2, pin, 1 if env2[pin] else -1, label=f"{pin} in {pin_state(lg, pin, env)}"))
            steps.append(Step(env, pin, 1 if env[pin] else -1, label=f"{pin} back"))
            cur = w.apply(w.apply(k, env2), env)
    if not seen:
        raise TosError(f"{lg.cell}/{pin}", "no mode leaves the pin free")
    return steps


def pin_charges(cell: str, netlist: Path, corner: str, pin: str, slew: float, load: float) -> list[dict]:
    """The pin's capacitance in each of its states (pin_walk, one DUT copy, every output loaded
    by `load`): charge its ideal source delivers over the edge's step / VDD (pF).
    [{'state': pin_state, 'env': input levels before the toggle, 'rise': C, 'fall': C}]."""
    lg = load_logic(cell)
    steps = pin_walk(lg, pin)
    dk = _Deck(cell, netlist, corner, lg)
    order, depth = clock_first(lg, steps, lambda p: "tr_c")
    per = depth * q(ramp(slew)) + q(SETTLE * settle_factor(corner))    # a step's edges one after another
    dk.params.update(per_c=per, tr_c=q(ramp(slew)))
    dk.copy("c", {p: _pwl_at([s_.env[p] for s_ in steps], [f"{k}*per_c" for k in range(len(steps))], "tr_c",
                             order[p]) for p in lg.inputs},
            {o: load for o in lg.outputs})
    where = f"{cell}/{pin} capacitance/{corner}"
    with _session(dk.text_deck(), where) as s:
        r = s.run_tran(2e-12, _stop(len(steps) * per * TQ + 1e-10), what="pin walk", max_step=TMAX_TIMING)
    wrong = off_model(r, ["c"], steps, [(k + 1) * per * TQ for k in range(len(steps))], lg, dk.vdd)
    if wrong:
        raise TosError(where, "the walk's outputs are not the model's: " + "; ".join(wrong[:4]))
    out = []
    for k, st in enumerate(steps):
        if st.pin != pin:
            continue
        c = abs(_integral(r["time"], r[f"vc_{pin.lower()}#branch"], k * per * TQ, (k + 1) * per * TQ)) / dk.vdd
        if st.label.endswith("back"):
            out[-1]["rise" if st.edge > 0 else "fall"] = c * 1e12
        else:
            out.append({"state": pin_state(lg, pin, steps[k - 1].env), "env": dict(steps[k - 1].env),
                        "rise" if st.edge > 0 else "fall": c * 1e12})
    return out


# ================================================================ one cell
def parts(lg: Logic, n_slews: int, n_vio: int = 3) -> list[str]:
    """Names of the independent parts of a characterization (each one session): one timing
    part per input slew, the leakage part, and per setup/hold pair, check (setup, hold), data
    edge (rise, fall) and clock slew (vio index) one constraint part
    ('constraint:<data>:<clock>:<edge>:<setup|hold>:<rise|fall>:<clock slew index>')."""
    return ([f"timing:{i}" for i in range(n_slews)] + ["leakage"]
            + [f"{p.name}:{k}:{e}:{i}" for p in constraint_plans(lg) for k in ("setup", "hold")
               for e in ("rise", "fall") for i in range(n_vio)]
            + [f"{p.name}:{v}" for p in pulse_plans(lg) for v in pulse_variants(lg, p)])


def run_part(cell: str, netlist: Path, corner: str, part: str, slews: list[float],
             loads: dict[str, list[float]], vio: list[float], log=None) -> dict:
    """Run one part (see parts()); returns its raw measurements (for merge())."""
    lg = load_logic(cell)
    if part.startswith("timing:"):
        return {"timing": _timing(lg, netlist, corner, slews, loads, int(part.split(":")[1]), log)}
    if part == "leakage":
        return _leakage(lg, netlist, corner, log)
    load = part_load(loads)
    if part.startswith("mpw:"):
        pp = {f"{p.name}:{v}": (p, v) for p in pulse_plans(lg) for v in pulse_variants(lg, p)}
        if part not in pp:
            raise TosError(f"{cell}/characterize", f"unknown part '{part}' (known: {', '.join(pp)})")
        return {"pulse": _pulse(lg, netlist, corner, *pp[part], vio, load, log)}
    plans = {p.name: p for p in constraint_plans(lg)}
    f = part.split(":")
    name = ":".join(f[:4])
    if (len(f) != 7 or name not in plans or f[4] not in ("setup", "hold") or f[5] not in ("rise", "fall")
            or not f[6].isdigit() or int(f[6]) >= len(vio)):
        raise TosError(f"{cell}/characterize",
                       f"unknown part '{part}' (known: {', '.join(parts(lg, len(slews), len(vio)))})")
    kind, de, i_c = f[4], 1 if f[5] == "rise" else -1, int(f[6])
    return {"constraint": _constraint(lg, netlist, corner, plans[name], kind, [vio[i_c]], vio,
                                      load, log, edges=(de,), i_c=i_c)}


def merge(cell: str, corner: str, netlist: Path, source: str, slews, loads, vio, results: list[dict],
          area: float | None, width: float | None, max_cap: dict[str, float],
          max_transition: float = 1.5) -> dict:
    """One cell's characterization record (what views/liberty.py writes)."""
    lg = load_logic(cell)
    where = f"{cell}/characterize/{corner}"
    timing = [r["timing"] for r in results if "timing" in r]
    leak = [r["leakage"] for r in results if "leakage" in r]
    if len(leak) != 1:
        raise TosError(where, "needs exactly one leakage part")
    t = _assemble(lg, timing, slews, len(next(iter(loads.values()))), where)
    c = tech.CORNERS[corner]
    return {"cell": cell, "corner": corner, "vdd": float(c["vdd"]), "temp": float(c["temp"]),
            "netlist": str(netlist), "source": source, "kind": lg.kind,
            "area": area, "width": width, "slews": list(slews), "loads": loads, "vio": list(vio),
            "max_capacitance": max_cap, "max_transition": max_transition, "pushout_pct": PUSHOUT * 100,
            "ports": lg.ports, "liberty": lg.liberty,
            "arcs": t["arcs"], "pins": t["pins"], "leakage": leak[0],
            "constraints": _pairs([r["constraint"] for r in results if "constraint" in r], len(vio), where),
            "min_pulse_width": _pulses([r["pulse"] for r in results if "pulse" in r], lg, where),
            "vectors": timing[0]["vectors"],
            "runs": sum(r.get("timing", r.get("constraint", r.get("pulse", r))).get("runs", 0) for r in results)}


def _pulses(ps: list[dict], lg: Logic, where: str) -> dict:
    """{clock pin: {'high': [..], 'low': [..]}} (ns per clock slew): per clock slew the widest
    of the plan's variants (what the pulse writes); a plan measured in part, or a variant
    measured twice, is an error (a table of the easier variant alone is optimistic)."""
    got: dict = {}
    for p in ps:
        key = (p["pin"], p["level"])
        if p["variant"] in got.setdefault(key, {}):
            raise TosError(where, f"min pulse width {p['pin']} {'high' if p['level'] else 'low'} "
                                  f"writing {p['variant']} measured twice")
        got[key][p["variant"]] = p["values"]
    out: dict = {}
    for plan in pulse_plans(lg):
        key = (plan.clock, plan.level)
        if key not in got:
            continue
        missing = sorted(set(pulse_variants(lg, plan)) - set(got[key]))
        if missing:
            raise TosError(where, f"min pulse width {plan.clock} {'high' if plan.level else 'low'}: "
                                  f"variants not measured: {', '.join(missing)}")
        vals = list(got.pop(key).values())
        out.setdefault(plan.clock, {})["high" if plan.level else "low"] = [max(v) for v in zip(*vals)]
    if got:
        raise TosError(where, f"min pulse width of no plan of the cell: {sorted(got)}")
    return out


def _pairs(cons: list[dict], n_vio: int, where: str) -> list[dict]:
    """Join the constraint parts of each (data, clock, edge) into full setup and hold tables
    (rows: clock slew, columns: data slew); a missing or twice-measured row is an error."""
    out: dict = {}
    for c in cons:
        e = out.setdefault((c["pin"], c["related"], c["edge"]),
                           {"pin": c["pin"], "related": c["related"], "edge": c["edge"], "runs": 0,
                            "rows": {}})
        e["runs"] += c["runs"]
        for kind in ("setup", "hold"):
            for nm, rows in c.get(kind, {}).items():
                for i, row in rows.items():
                    key = (kind, nm, int(i))
                    if key in e["rows"]:
                        raise TosError(where, f"{e['pin']} vs {e['related']}: {kind} {nm} row {i} measured twice")
                    e["rows"][key] = row
    for e in out.values():
        rows = e.pop("rows")
        for kind in ("setup", "hold"):
            missing = [f"{nm} {i}" for nm in ("rise", "fall") for i in range(n_vio) if (kind, nm, i) not in rows]
            if missing:
                raise TosError(where, f"{e['pin']} vs {e['related']}: {kind} rows missing: {', '.join(missing)}")
            e[kind] = {nm: [rows[(kind, nm, i)] for i in range(n_vio)] for nm in ("rise", "fall")}
        # one data edge, two boundaries: captured when it comes `setup` before the clock, not
        # disturbing when it comes `hold` after it; a window of negative width is no circuit's
        for nm in ("rise", "fall"):
            for i, (rs, rh) in enumerate(zip(e["setup"][nm], e["hold"][nm])):
                for j, (su, ho) in enumerate(zip(rs, rh)):
                    if su + ho < 0:
                        raise TosError(where, f"{e['pin']} vs {e['related']} ({e['edge']}), data {nm}, "
                                              f"slews {i}/{j}: setup {su:.4f} + hold {ho:.4f} ns < 0")
    return list(out.values())


def characterize(cell: str, netlist: Path, corner: str, slews: list[float], loads: dict[str, list[float]],
                 vio: list[float], source: str = "", area=None, width=None, max_cap=None, log=None,
                 constraints: bool = True, select=None) -> dict:
    """Every part in this process, one after the other (libflow spreads parts over cores).
    constraints=False skips setup/hold and min_pulse_width; select(part name) -> bool keeps only
    some constraint/pulse parts (reduced tables in tests)."""
    lg = load_logic(cell)
    names = [p for p in parts(lg, len(slews), len(vio))
             if not p.startswith(("constraint", "mpw")) or (constraints and (select is None or select(p)))]
    res = [run_part(cell, netlist, corner, p, slews, loads, vio, log) for p in names]
    return merge(cell, corner, netlist, source, slews, loads, vio, res, area, width,
                 max_cap or {o: max(v) for o, v in loads.items()})
