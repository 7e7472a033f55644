"""Timing and energy benches of the sizer (the paper's Fig. 7 bench, adapted to cells).

Common set-up, one ngspice session per bench (models loaded once, every vector in it):
  * every input comes from an ideal source (ramp IDEAL_RAMP) through two kit inverters,
    sky130_fd_sc_hd__inv_1 then inv_2 (read from the kit's SPICE netlist at run time); the inv_2
    driving the cell's pin has its own supply (Vdrv), so the energy spent on the cell's input
    capacitance is measured apart (energy_in), the first stage has another (Vbuf);
  * every output drives LOAD_FANOUT kit inv_1 inputs (supply Vload);
  * the cell's VPWR/VPB are on their own supply (Vcell): `energy` is the cell's alone.
  * delays are 50 %-50 % from the cell's input pin to its output pin.

bench_comb: every input arc (one input toggles and an output follows, from every reachable state
  of the cell's logic in cells/<cell>/cell.yaml, C-elements included) in one transient; delay_rise
  / delay_fall = worst over the arcs whose output rises / falls. Energy per cycle = ALPHA x the mean
  energy of an output transition (rise and fall equally likely), taken over each arc's vector.
  Leakage is not included (a nanosecond transient cannot resolve it).
bench_flop: D-to-Q = min over the data arrival time of (setup + clk-to-Q), rise and fall: a coarse
  sweep of the arrival (COARSE step), then a fine one (FINE = 5 ps) around each minimum, in the same
  session (the arrival offsets are .params changed with alterparam). Energy per cycle: 8 clock
  cycles with D toggling twice (ALPHA = 0.25), D arriving mid low phase.
"""
from __future__ import annotations

import re
import time
from collections import deque
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

import numpy as np
import yaml

from .. import ROOT, tech
from ..errors import TosError
from ..sim.ngspice import Session, deck_header

BUF1, BUF2 = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
LOAD_FANOUT = 4
ALPHA = 0.25
IDEAL_RAMP = 20e-12
COMB_PERIOD = 1.5e-9
COMB_STEP = 2e-12
FLOP_PERIOD = 2e-9          # CLK low for the first half, rising at mid-period
FLOP_STEP = 5e-12
COARSE = 40e-12             # data-arrival sweep steps
FINE = 5e-12
N_COARSE = 14               # offsets -40 ps .. 480 ps before the (ideal) clock edge
N_FINE = 13                 # +-30 ps around the coarse minimum
COARSE_FIRST = -40e-12
ENERGY_CYCLES = 8
SUPPLY = {"VPWR": "vcell", "VPB": "vcell", "VGND": "0", "VNB": "0"}


@dataclass
class BenchResult:
    delay_rise: float             # s, worst output-rise delay (comb) / D-to-Q with Q rising (flop)
    delay_fall: float
    energy: float                 # J per cycle, cell supply
    energy_in: float              # J per cycle, supply of the inverters driving the cell's inputs
    arcs: list = field(default_factory=list)   # comb: (input, output, dir, delay); flop: extras
    t_load: float = 0.0           # s, deck + model load
    t_sim: float = 0.0            # s, transients
    extra: dict = field(default_factory=dict)

    @property
    def delay(self) -> float:
        return max(self.delay_rise, self.delay_fall)


# ---------------------------------------------------------------- deck pieces
_KIT_CACHE: dict[str, str] = {}


def kit_subckt(name: str) -> str:
    if name not in _KIT_CACHE:
        path = tech.kit_spice()
        try:
            text = path.read_text(errors="replace")
        except OSError as e:
            raise TosError(str(path), f"cannot read the kit netlist: {e}") from e
        m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not m:
            raise TosError(str(path), f"no subckt {name}")
        _KIT_CACHE[name] = m.group(0)
    return _KIT_CACHE[name]


def subckt_ports(text: str, cell: str, where: str) -> list[str]:
    joined = re.sub(r"\n\s*\+", " ", text)
    for ln in joined.splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [p for p in w[2:] if "=" not in p]
    raise TosError(where, f"no '.subckt {cell}' in the netlist")


def _inst(name: str, cell: str, conn: dict[str, str]) -> str:
    ports = subckt_ports(kit_subckt(cell), cell, str(tech.kit_spice()))
    return f"{name} {' '.join(conn[p.upper()] for p in ports)} {cell}"


def _driver(sig: str, src: str) -> list[str]:
    """Ideal source node `src` -> inv_1 (Vbuf) -> inv_2 (Vdrv) -> cell pin node `sig`."""
    return [_inst(f"Xb1_{sig}", BUF1, {"A": src, "Y": f"m_{sig}", "VPWR": "vbuf", "VPB": "vbuf", "VGND": "0", "VNB": "0"}),
            _inst(f"Xb2_{sig}", BUF2, {"A": f"m_{sig}", "Y": sig, "VPWR": "vdrv", "VPB": "vdrv", "VGND": "0", "VNB": "0"})]


def _loads(sig: str) -> list[str]:
    return [_inst(f"Xl_{sig}_{j}", LOAD_CELL, {"A": sig, "Y": f"l_{sig}_{j}", "VPWR": "vload", "VPB": "vload",
                                                "VGND": "0", "VNB": "0"}) for j in range(LOAD_FANOUT)]


def _deck(title: str, corner: str, net_text: str, body: list[str]) -> str:
    kits = "\n".join(kit_subckt(c) for c in sorted({BUF1, BUF2, LOAD_CELL}))
    devices = set(re.findall(r"sky130_fd_pr__\w+", net_text + kits))
    if not devices:
        raise TosError(title, "no sky130_fd_pr__ devices in the netlist")
    net = re.sub(r"(?im)^\s*\.end\s*$", "", net_text)
    return "\n".join([f"* {title}", deck_header(corner, devices), kits, net,
                      "Vcell vcell 0 {vdd}", "Vdrv vdrv 0 {vdd}", "Vbuf vbuf 0 {vdd}", "Vload vload 0 {vdd}",
                      *body]) + "\n"


def _wrap(words: list[str]) -> str:
    lines, cur = [], ""
    for w in words:
        if len(cur) + len(w) > 200:
            lines.append(cur)
            cur = ""
        cur += (" " if cur else "") + w
    lines.append(cur)
    return "\n+ ".join(lines)


def _pwl(points: list[tuple[str, str]]) -> str:
    return "pwl(" + _wrap([f"{t} {v}" for t, v in points]) + ")"


def crossing(t: np.ndarray, v: np.ndarray, level: float, t0: float, t1: float, rising: bool) -> float | None:
    """First time in [t0, t1] where v crosses `level` in the given direction (linear interpolation)."""
    i0, i1 = np.searchsorted(t, t0), np.searchsorted(t, t1)
    seg_v, seg_t = v[max(i0 - 1, 0):i1 + 1], t[max(i0 - 1, 0):i1 + 1]
    above = seg_v > level
    idx = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    for k in idx:
        ta, tb, va, vb = seg_t[k], seg_t[k + 1], seg_v[k], seg_v[k + 1]
        tc = ta + (level - va) * (tb - ta) / (vb - va)
        if t0 <= tc <= t1:
            return float(tc)
    return None


def _energy(t: np.ndarray, i: np.ndarray, vdd: float, t0: float, t1: float) -> float:
    """Energy delivered by a supply (branch current i, ngspice sign: negative when delivering)."""
    m = (t >= t0) & (t <= t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    ii = np.concatenate([np.interp([t0], t, i), i[m], np.interp([t1], t, i)])
    return float(-vdd * np.trapezoid(ii, tt))


def _level_at(t, v, when) -> float:
    return float(np.interp(when, t, v))


# ---------------------------------------------------------------- combinational bench
def comb_plan(cd) -> tuple[list[tuple[tuple[int, ...], tuple]], list[tuple[int, int, str, int, int]]]:
    """Vector walk over the logic of `cd` (sim.function.CellDef) covering every arc.

    Returns (vectors, arcs): vectors = [(inputs, outputs)], arcs = [(vector index, input index,
    output name, 'rise'|'fall', expected final output)] -- each arc's vector differs from the one
    before it in that one input, and the output changes.
    """
    outs = list(cd.outputs)
    n = len(cd.inputs)

    def env(v):
        return dict(zip(cd.inputs, v))

    def toggle(s, i):
        v = list(s[0])
        v[i] ^= 1
        o = cd.step(dict(zip(outs, s[1])), env(v))
        return tuple(v), tuple(o[k] for k in outs)

    start_in = (0,) * n
    o0 = cd.step({o: None for o in outs}, env(start_in))
    if any(v is None for v in o0.values()):
        raise TosError(cd.cell, "outputs undefined for the all-zero input vector")
    start = (start_in, tuple(o0[k] for k in outs))
    seen, q = {start}, deque([start])
    arcs = []
    while q:
        s = q.popleft()
        for i in range(n):
            t = toggle(s, i)
            if t[1] != s[1]:
                arcs.append((s, i, t))
            if t not in seen:
                seen.add(t)
                q.append(t)
    if not arcs:
        raise TosError(cd.cell, "no input arc changes an output")

    def path(a, b):
        prev, q2 = {a: None}, deque([a])
        while q2:
            s = q2.popleft()
            if s == b:
                out = []
                while s != a:
                    out.append(s)
                    s = prev[s]
                return out[::-1]
            for i in range(n):
                t = toggle(s, i)
                if t not in prev:
                    prev[t] = s
                    q2.append(t)
        raise TosError(cd.cell, f"state {b} unreachable")

    vectors, plan, cur = [start], [], start
    todo = list(arcs)
    while todo:
        # nearest remaining arc first
        k = min(range(len(todo)), key=lambda j: len(path(cur, todo[j][0])))
        s, i, t = todo.pop(k)
        vectors += path(cur, s)
        vectors.append(t)
        for oi, o in enumerate(outs):
            if t[1][oi] != s[1][oi]:
                plan.append((len(vectors) - 1, i, o, "rise" if t[1][oi] else "fall", t[1][oi]))
        cur = t
    return vectors, plan


def bench_comb(cell: str, netlist: Path, corner: str, cell_def=None, backend: str = "auto") -> BenchResult:
    """Delay and energy of the subckt `cell` in `netlist` (port names as in cell_def, default
    cells/<cell>/cell.yaml). A missing or wrong output transition raises TosError."""
    from ..sim.function import load_cell_def

    where = f"{cell}/bench/{corner}"
    cd = cell_def or load_cell_def(cell)
    vdd = float(tech.CORNERS[corner]["vdd"])
    netlist = Path(netlist)
    try:
        net_text = netlist.read_text()
    except OSError as e:
        raise TosError(str(netlist), f"cannot read netlist: {e}") from e
    ports = subckt_ports(net_text, cell, str(netlist))
    if sorted(p.upper() for p in ports) != sorted(p.upper() for p in cd.ports):
        raise TosError(where, f"netlist ports {ports} differ from the cell definition's {list(cd.ports)}")
    vectors, plan = comb_plan(cd)
    P = COMB_PERIOD
    conn = {}
    for p in ports:
        conn[p] = SUPPLY.get(p.upper(), f"sig_{p.lower()}")
    body = [f"Xdut {' '.join(conn[p] for p in ports)} {cell}"]
    for i, name in enumerate(cd.inputs):
        # the two inverters keep the polarity: the ideal source carries the input's value
        pts = [("0", f"{vectors[0][0][i] * vdd:g}")]
        for k in range(1, len(vectors)):
            a, b = vectors[k - 1][0][i], vectors[k][0][i]
            if a != b:
                pts += [(f"{k * P:.6g}", f"{a * vdd:g}"), (f"{k * P + IDEAL_RAMP:.6g}", f"{b * vdd:g}")]
        body.append(f"Vin_{name.lower()} src_{name.lower()} 0 " + _pwl(pts))
        body += _driver(f"sig_{name.lower()}", f"src_{name.lower()}")
    for o in cd.outputs:
        body += _loads(f"sig_{o.lower()}")
    deck = _deck(f"sizer comb bench {cell} at {corner} on {netlist}", corner, net_text, body)
    stop = len(vectors) * P
    t0 = time.monotonic()
    with Session(deck, where, backend=backend) as s:
        t1 = time.monotonic()
        res = s.run_tran(COMB_STEP, stop, what=f"{len(plan)} arcs")
    t2 = time.monotonic()
    t = res["time"]
    arcs, e_rise, e_fall, ein = [], [], [], []
    for (k, i, o, d, final) in plan:
        a, b = k * P, (k + 1) * P
        vin, vout = res[f"sig_{cd.inputs[i].lower()}"], res[f"sig_{o.lower()}"]
        rising_in = bool(vectors[k][0][i])
        tin = crossing(t, vin, vdd / 2, a, b, rising_in)
        tout = None if tin is None else crossing(t, vout, vdd / 2, tin, b, d == "rise")
        lab = f"arc {cd.inputs[i]} {'rise' if rising_in else 'fall'} -> {o} {d} (vector {k})"
        if tin is None or tout is None:
            raise TosError(where, f"{lab}: {'input' if tin is None else 'output'} did not cross VDD/2")
        end = _level_at(t, vout, b)
        if (final and end < 0.9 * vdd) or (not final and end > 0.1 * vdd):
            raise TosError(where, f"{lab}: output ends the vector at {end:.3f} V")
        arcs.append((cd.inputs[i], o, d, tout - tin))
        (e_rise if d == "rise" else e_fall).append(_energy(t, res["vcell#branch"], vdd, a, b))
        ein.append(_energy(t, res["vdrv#branch"], vdd, a, b))
    rise = [x[3] for x in arcs if x[2] == "rise"]
    fall = [x[3] for x in arcs if x[2] == "fall"]
    if not rise or not fall:
        raise TosError(where, "the arcs do not cover both output directions")
    e_tr = (np.mean(e_rise) + np.mean(e_fall)) / 2
    return BenchResult(max(rise), max(fall), ALPHA * float(e_tr), ALPHA * float(np.mean(ein)), arcs,
                       t_load=t1 - t0, t_sim=t2 - t1)


# ---------------------------------------------------------------- flop bench
def flop_ties(cell: str, ports: list[str]) -> tuple[dict[str, int], list[str]]:
    """Static pin values of normal mode (cells/<cell>/cell.yaml 'sequential.modes.normal') and
    the outputs. Without a cell.yaml, only D, CLK, Q and the supplies are allowed."""
    path = ROOT / "cells" / cell / "cell.yaml"
    signal = [p for p in ports if p.upper() not in SUPPLY]
    if path.is_file():
        try:
            d = yaml.safe_load(path.read_text())
            normal = d["sequential"]["modes"]["normal"]
            dirs = d["ports"]
        except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
            raise TosError(str(path), f"cannot read ports and sequential.modes.normal: {e}") from e
        outputs = [p for p in signal if dirs.get(p) == "output"]
        ties = {str(k): int(v) for k, v in (normal or {}).items()}
    else:
        outputs = [p for p in signal if p.upper() == "Q"]
        ties = {}
    for need in ("D", "CLK", "Q"):
        if need not in signal:
            raise TosError(f"{cell}/bench", f"a flop bench needs pin {need}; ports: {ports}")
    left = [p for p in signal if p not in ("D", "CLK") and p not in outputs and p not in ties]
    if left:
        raise TosError(f"{cell}/bench", f"pins {left} are neither D, CLK, an output nor tied in "
                                        f"normal mode ({path})")
    return ties, outputs


def bench_flop(cell: str, netlist: Path, corner: str, backend: str = "auto") -> BenchResult:
    """D-to-Q (rise, fall) and energy per cycle of the flop subckt `cell` in `netlist`
    (pins D, CLK, Q; other inputs tied to their normal-mode values from cells/<cell>/cell.yaml)."""
    where = f"{cell}/flop bench/{corner}"
    vdd = float(tech.CORNERS[corner]["vdd"])
    netlist = Path(netlist)
    try:
        net_text = netlist.read_text()
    except OSError as e:
        raise TosError(str(netlist), f"cannot read netlist: {e}") from e
    ports = subckt_ports(net_text, cell, str(netlist))
    ties, outputs = flop_ties(cell, ports)
    P, N = FLOP_PERIOD, N_COARSE
    init = 2
    test0 = init                          # trial j: cycles test0 + 4j .. +3
    energy0 = test0 + 4 * N
    ncyc = energy0 + ENERGY_CYCLES + 1
    edge = lambda c: c * P + P / 2        # ideal clock rising edge of cycle c  # noqa: E731

    conn = {p: SUPPLY.get(p.upper(), f"sig_{p.lower()}") for p in ports}
    body = [f"Xdut {' '.join(conn[p] for p in ports)} {cell}",
            ".param r0=0 f0=0 ds=0"]
    clk = [("0", "0")]
    for c in range(ncyc):
        clk += [(f"{edge(c):.6g}", "0"), (f"{edge(c) + IDEAL_RAMP:.6g}", "{vdd}"),
                (f"{(c + 1) * P:.6g}", "{vdd}"), (f"{(c + 1) * P + IDEAL_RAMP:.6g}", "0")]
    body.append("Vin_clk src_clk 0 " + _pwl(clk))
    body += _driver("sig_clk", "src_clk")
    # D: 0 at start; trial j rises at edge(c0) - (r0 + j*ds), falls at edge(c2) - (f0 + j*ds)
    d = [("0", "0")]
    for j in range(N):
        c0 = test0 + 4 * j
        for c, base, a, b in ((c0, "r0", "0", "{vdd}"), (c0 + 2, "f0", "{vdd}", "0")):
            tt = f"{{{edge(c):.6g}-{base}-{j}*ds}}"
            tt2 = f"{{{edge(c) + IDEAL_RAMP:.6g}-{base}-{j}*ds}}"
            d += [(tt, a), (tt2, b)]
    for k, (c, a, b) in enumerate(((energy0 + 1, "0", "{vdd}"), (energy0 + 5, "{vdd}", "0"))):
        t_mid = edge(c) - P / 4           # middle of the low phase
        d += [(f"{t_mid:.6g}", a), (f"{t_mid + IDEAL_RAMP:.6g}", b)]
    body.append("Vin_d src_d 0 " + _pwl(d))
    body += _driver("sig_d", "src_d")
    for p, v in ties.items():
        body.append(f"Vtie_{p.lower()} sig_{p.lower()} 0 {v * vdd:g}")
    for o in outputs:
        body += _loads(f"sig_{o.lower()}")
    deck = _deck(f"sizer flop bench {cell} at {corner} on {netlist}", corner, net_text, body)
    stop = ncyc * P

    def offsets(r0, f0, ds):
        return [r0 + j * ds for j in range(N)], [f0 + j * ds for j in range(N)]

    def measure(res):
        t = res["time"]
        q, dd, ck = res["sig_q"], res["sig_d"], res["sig_clk"]
        out = {"rise": [], "fall": []}
        for j in range(N):
            for k, kind in ((0, "rise"), (2, "fall")):
                c = test0 + 4 * j + k
                a, b = c * P, (c + 1) * P
                td = crossing(t, dd, vdd / 2, a - P / 2, edge(c) + P / 2, kind == "rise")
                tc = crossing(t, ck, vdd / 2, edge(c), b, True)
                tq = None if td is None else crossing(t, q, vdd / 2, max(td, edge(c)), b + P / 2 - 1e-12,
                                                      kind == "rise")
                if td is None or tc is None:
                    raise TosError(where, f"trial {j} {kind}: no D or CLK edge at the cell's pins")
                out[kind].append(None if tq is None else (tq - td, tc - td, tq - tc))
                # the hold cycle after the test must capture D whatever the test did
                hold_end = (c + 2) * P
                want = 1 if kind == "rise" else 0
                lv = _level_at(t, q, hold_end)
                if (want and lv < 0.9 * vdd) or (not want and lv > 0.1 * vdd):
                    raise TosError(where, f"trial {j} {kind}: Q = {lv:.3f} V after the hold cycle, "
                                          f"expected {want}: the flop does not capture")
        return out

    def best(vals, offs, kind):
        ok = [(v[0], o, v) for v, o in zip(vals, offs) if v is not None]
        if not ok:
            raise TosError(where, f"no {kind} trial captured D")
        return min(ok)

    t0 = time.monotonic()
    with Session(deck, where, backend=backend) as s:
        t1 = time.monotonic()
        rr, ff = offsets(COARSE_FIRST, COARSE_FIRST, COARSE)
        s.alterparam("r0", COARSE_FIRST)
        s.alterparam("f0", COARSE_FIRST)
        s.alterparam("ds", COARSE)
        res = s.run_tran(FLOP_STEP, stop, what="coarse sweep")
        m = measure(res)
        t = res["time"]
        a, b = edge(energy0) - P / 2, edge(energy0) - P / 2 + ENERGY_CYCLES * P
        energy = _energy(t, res["vcell#branch"], vdd, a, b) / ENERGY_CYCLES
        energy_in = _energy(t, res["vdrv#branch"], vdd, a, b) / ENERGY_CYCLES
        qa = _level_at(t, res["sig_q"], edge(energy0 + 3))
        qb = _level_at(t, res["sig_q"], edge(energy0 + 7))
        if qa < 0.9 * vdd or qb > 0.1 * vdd:
            raise TosError(where, f"energy cycles: Q = {qa:.3f} / {qb:.3f} V, expected 1 / 0")
        cr = best(m["rise"], rr, "rise")
        cf = best(m["fall"], ff, "fall")
        half = (N_FINE - 1) // 2 * FINE
        r0, f0 = cr[1] - half, cf[1] - half
        s.alterparam("r0", r0)
        s.alterparam("f0", f0)
        s.alterparam("ds", FINE)
        m2 = measure(s.run_tran(FLOP_STEP, stop, what="fine sweep"))
        rr2, ff2 = offsets(r0, f0, FINE)
        m2 = {k: v[:N_FINE] for k, v in m2.items()}
        rise = min(cr, best(m2["rise"], rr2[:N_FINE], "rise"))
        fall = min(cf, best(m2["fall"], ff2[:N_FINE], "fall"))
    t2 = time.monotonic()
    extra = {"setup_rise": rise[2][1], "clk_q_rise": rise[2][2], "setup_fall": fall[2][1],
             "clk_q_fall": fall[2][2]}
    return BenchResult(rise[0], fall[0], energy, energy_in, [], t_load=t1 - t0, t_sim=t2 - t1, extra=extra)
