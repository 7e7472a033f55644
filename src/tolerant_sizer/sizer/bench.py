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
  sweep of the arrival (COARSE step), then a fine one (FINE = 5 ps, time step <= 5 ps) around each
  minimum, in the same session (the arrival offsets are .params changed with alterparam).
  Energy per cycle: ALPHA x a cycle where D and Q toggle + (1 - ALPHA) x a cycle where they hold
  (the clock toggles every cycle).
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
from ..sim.kit import kit_subckt
from ..sim.ngspice import Session, deck_header

BUF1, BUF2 = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2"
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
LOAD_FANOUT = 4
ALPHA = 0.25
IDEAL_RAMP = 20e-12
COMB_PERIOD = 1.5e-9
FLOP_PERIOD = 1.5e-9        # CLK low for the first half, rising at mid-period
FLOP_TMAX = 5e-12           # time step bound of the fine sweep (the minimum sits near capture failure)
COARSE_TMAX = 20e-12        # the coarse sweep only locates the minimum
COARSE = 40e-12             # data-arrival sweep steps
FINE = 5e-12
COARSE_FIRST = -200e-12     # coarse offsets -200 ps (D after the edge: a latch's transparent
N_COARSE = 16               #   D-to-Q) .. 400 ps before the ideal clock edge
FINE_BELOW = 20e-12         # fine offsets after the coarse run: its minimum -20 ps .. +10 ps
N_FINE = 7
N_HINT = 5                  # fine offsets around a hint: -10 ps .. +10 ps
MAX_SHIFTS = 6
EDGE_TOL = 0.1e-12          # a window edge "still falls" when it beats its neighbour by more
COMB_TMAX = 5e-12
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
def _grid5(t: float) -> float:
    return round(t / FINE) * FINE


def subckt_ports(text: str, cell: str, where: str) -> list[str]:
    joined = re.sub(r"\n\s*\+", " ", text)
    for ln in joined.splitlines():
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [p for p in w[2:] if "=" not in p]
    raise TosError(where, f"no '.subckt {cell}' in the netlist")


def floating_nodes(text: str, cell: str, where: str) -> list[str]:
    """Nodes of subckt `cell` that only capacitors touch (no device, resistor or port): their
    capacitance loads nothing, so a bench on such a netlist would be wrong."""
    joined = re.sub(r"\n\s*\+", " ", text)
    inside, ports, wired, capped = False, set(), set(), set()
    for ln in joined.splitlines():
        w = ln.split("$", 1)[0].split()
        if not w or w[0].startswith("*"):
            continue
        key = w[0].lower()
        if key == ".subckt" and len(w) > 1 and w[1].lower() == cell.lower():
            inside, ports = True, {p for p in w[2:] if "=" not in p}
        elif key == ".ends" and inside:
            break
        elif inside and key[0] == "x":
            wired.update([t for t in w[1:] if "=" not in t][:-1])
        elif inside and key[0] in "rlv":
            wired.update(w[1:3])
        elif inside and key[0] == "c":
            capped.update(w[1:3])
    if not inside:
        raise TosError(where, f"no '.subckt {cell}' in the netlist")
    return sorted(capped - wired - ports - {"0", "gnd"})


def _check_connected(text: str, cell: str, where: str, netlist: Path) -> None:
    bad = floating_nodes(text, cell, where)
    if bad:
        raise TosError(where, f"{netlist}: {len(bad)} nodes carry capacitance but touch no device, "
                              f"resistor or port ({', '.join(bad[:5])}{' ...' if len(bad) > 5 else ''}): "
                              "the extraction lost their connection; refusing to simulate")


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


def bench_comb(cell: str, netlist: Path, corner: str, cell_def=None, backend: str = "auto",
               timeout: float = 120.0) -> BenchResult:
    """Delay and energy of the subckt `cell` in `netlist` (port names as in cell_def, default
    cells/<cell>/cell.yaml). A missing or wrong output transition raises TosError. `timeout`:
    seconds per transient."""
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
    _check_connected(net_text, cell, where, netlist)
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
    with Session(deck, where, timeout=timeout, backend=backend) as s:
        t1 = time.monotonic()
        res = s.run_tran(COMB_TMAX, stop, what=f"{len(plan)} arcs")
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
ROLES = ("D", "CLK", "Q")


def flop_ties(cell: str, ports: list[str], pins: dict | None = None, ties: dict | None = None
              ) -> tuple[dict[str, str], dict[str, int], list[str]]:
    """(role -> pin for D, CLK, Q; static pin values; output pins) of a flop bench.

    pins: role -> pin name (default the role's own name); ties: pin -> 0/1, added to (and
    overriding) cells/<cell>/cell.yaml 'sequential.modes.normal'. Without a cell.yaml, only Q is
    an output. Any other signal pin is an error."""
    path = ROOT / "cells" / cell / "cell.yaml"
    where = f"{cell}/bench"
    signal = [p for p in ports if p.upper() not in SUPPLY]
    role = {r: (pins or {}).get(r, r) for r in ROLES}
    normal = {}
    if path.is_file():
        try:
            d = yaml.safe_load(path.read_text())
            dirs = d["ports"]
            normal = ((d.get("sequential") or {}).get("modes") or {}).get("normal") or {}
            normal = {str(k): int(v) for k, v in normal.items()}
        except (OSError, yaml.YAMLError, KeyError, TypeError, AttributeError, ValueError) as e:
            raise TosError(str(path), f"cannot read ports and sequential.modes.normal: {e}") from e
        outputs = [p for p in signal if dirs.get(p) == "output"]
    else:
        outputs = [role["Q"]]
    ties = {**normal, **{str(k): int(v) for k, v in (ties or {}).items()}}
    for r, p in role.items():
        if p not in signal:
            raise TosError(where, f"a flop bench needs a {r} pin ({p}); ports: {ports}")
    if role["Q"] not in outputs:
        raise TosError(where, f"{role['Q']} is not an output of {cell}")
    bad = [p for p in ties if p not in signal or p in role.values() or p in outputs]
    if bad:
        raise TosError(where, f"tied pins {bad} are not free inputs of {cell}")
    left = [p for p in signal if p not in (role["D"], role["CLK"]) and p not in outputs and p not in ties]
    if left:
        raise TosError(where, f"pins {left} are neither D, CLK, an output nor tied in normal mode ({path})")
    return role, ties, outputs


def bench_flop(cell: str, netlist: Path, corner: str, backend: str = "auto", pins: dict | None = None,
               ties: dict | None = None, hint: tuple[float, float] | None = None,
               timeout: float = 120.0, period: float = FLOP_PERIOD) -> BenchResult:
    """D-to-Q (rise, fall) and energy per cycle of the flop subckt `cell` in `netlist`
    (pins D, CLK, Q -- or as `pins` maps them; other inputs tied to their normal-mode values from
    cells/<cell>/cell.yaml, or to `ties`). Q rises with D; CLK captures on its rising edge (for a
    latch transparent while CLK is high, the minimum is its transparent D-to-Q).

    One transient holds one settling cycle and then trials of four clock cycles each: D rises
    at (r0 + j*ds) before the ideal clock edge (rise test), a hold cycle (D stays: Q must be 1
    after it whatever the test did), D falls at (f0 + j*ds) before the edge (fall test), a hold
    cycle. The coarse run (COARSE_TMAX) locates each minimum, the fine run (FLOP_TMAX, FINE
    steps on the global 5 ps grid of offsets) measures it; while a fine window's minimum sits at
    its edge and still falls there, the window moves and runs again. With `hint` (the offsets of
    rise and fall minima of a similar netlist, e.g. the sizer's previous best) the coarse run is
    skipped and the fine window (N_HINT trials) starts around the hint: the same minimum on the
    same grid when the curve has one minimum. All runs in one session (offsets by alterparam);
    `timeout`: seconds per transient (a large extracted netlist needs more than the default).
    `period`: the clock period (default FLOP_PERIOD); a flop whose clk-to-Q exceeds about half of
    it fails the hold-cycle check of the first coarse trial (D arriving after the edge).
    Before the trials, an energy trial of the same four cycles with D arriving mid low phase:
    energy per cycle = ALPHA x (mean of its two toggle cycles) + (1 - ALPHA) x (mean of its two
    hold cycles), from the fine run; each cycle window [cP, (c+1)P) holds one falling and one
    rising clock edge.
    """
    where = f"{cell}/flop bench/{corner}"
    vdd = float(tech.CORNERS[corner]["vdd"])
    netlist = Path(netlist)
    try:
        net_text = netlist.read_text()
    except OSError as e:
        raise TosError(str(netlist), f"cannot read netlist: {e}") from e
    ports = subckt_ports(net_text, cell, str(netlist))
    _check_connected(net_text, cell, where, netlist)
    role, ties, outputs = flop_ties(cell, ports, pins, ties)
    P, N = period, max(N_COARSE, N_FINE)
    e0 = 1                                # energy trial: cycles e0 .. e0 + 3, D mid low phase
    test0 = e0 + 4                        # trial j: cycles test0 + 4j .. +3
    ncyc = test0 + 4 * N

    def edge(c):                          # ideal clock rising edge of cycle c
        return c * P + P / 2

    node = {role["D"]: "sig_d", role["CLK"]: "sig_clk", role["Q"]: "sig_q"}
    conn = {p: SUPPLY.get(p.upper(), node.get(p, f"pin_{p.lower()}")) for p in ports}
    body = [f"Xdut {' '.join(conn[p] for p in ports)} {cell}", ".param r0=0 f0=0 ds=0"]
    clk = [("0", "0")]
    for c in range(ncyc):
        clk += [(f"{edge(c):.6g}", "0"), (f"{edge(c) + IDEAL_RAMP:.6g}", "{vdd}"),
                (f"{(c + 1) * P:.6g}", "{vdd}"), (f"{(c + 1) * P + IDEAL_RAMP:.6g}", "0")]
    body.append("Vin_clk src_clk 0 " + _pwl(clk))
    body += _driver("sig_clk", "src_clk")
    d = [("0", "0")]
    for c, a, b in ((e0, "0", "{vdd}"), (e0 + 2, "{vdd}", "0")):
        d += [(f"{edge(c) - P / 4:.6g}", a), (f"{edge(c) - P / 4 + IDEAL_RAMP:.6g}", b)]
    for j in range(N):
        c0 = test0 + 4 * j
        for c, base, a, b in ((c0, "r0", "0", "{vdd}"), (c0 + 2, "f0", "{vdd}", "0")):
            d += [(f"{{{edge(c):.6g}-{base}-{j}*ds}}", a), (f"{{{edge(c) + IDEAL_RAMP:.6g}-{base}-{j}*ds}}", b)]
    body.append("Vin_d src_d 0 " + _pwl(d))
    body += _driver("sig_d", "src_d")
    for p, v in ties.items():
        body.append(f"Vtie_{p.lower()} {conn[p]} 0 {v * vdd:g}")
    for o in outputs:
        body += _loads(conn[o])
    deck = _deck(f"sizer flop bench {cell} at {corner} on {netlist}", corner, net_text, body)

    def measure(res, n):
        t = res["time"]
        q, dd, ck = res["sig_q"], res["sig_d"], res["sig_clk"]
        out = {"rise": [], "fall": []}
        for j in range(-1, n):            # j = -1: the energy trial
            for k, kind in ((0, "rise"), (2, "fall")):
                c = test0 + 4 * j + k
                td = crossing(t, dd, vdd / 2, c * P, edge(c) + P / 2, kind == "rise")
                tc = crossing(t, ck, vdd / 2, edge(c), (c + 1) * P, True)
                if td is None or tc is None:
                    raise TosError(where, f"trial {j} {kind}: no D or CLK edge at the cell's pins")
                tq = crossing(t, q, vdd / 2, max(td, edge(c)), edge(c + 1), kind == "rise")
                if j >= 0:
                    out[kind].append(None if tq is None else (tq - td, tc - td, tq - tc))
                elif tq is None:
                    raise TosError(where, f"energy trial: Q does not {kind} with D set up half a phase early")
                want = 1 if kind == "rise" else 0      # after the hold cycle, whatever the test did
                lv = _level_at(t, q, (c + 2) * P)
                if (want and lv < 0.9 * vdd) or (not want and lv > 0.1 * vdd):
                    raise TosError(where, f"trial {j} {kind}: Q = {lv:.3f} V after the hold cycle, "
                                          f"expected {want}: the flop does not capture")
        return out

    def best(vals, lo, ds, kind):
        ok = [(v[0], round(lo + j * ds, 15), v) for j, v in enumerate(vals) if v is not None]
        if not ok:
            raise TosError(where, f"no {kind} trial of offsets {lo * 1e12:.0f} ps + k*{ds * 1e12:.0f} ps captured D")
        return min(ok)

    def shift(vals) -> int:
        """Trials to move the fine window by: its minimum at an edge, still falling there."""
        ok = [j for j, v in enumerate(vals) if v is not None]
        k = min(ok, key=lambda j: vals[j][0])
        nb = {0: 1, len(vals) - 1: len(vals) - 2}.get(k)
        if nb is None or (vals[nb] is not None and vals[nb][0] - vals[k][0] < EDGE_TOL):
            return 0
        return -(len(vals) - 2) if k == 0 else len(vals) - 2

    t0 = time.monotonic()
    with Session(deck, where, timeout=timeout, backend=backend) as s:
        t1 = time.monotonic()

        def run(r_lo, f_lo, ds, n, tmax, what):
            for k, v in (("r0", r_lo), ("f0", f_lo), ("ds", ds)):
                s.alterparam(k, v)
            res = s.run_tran(tmax, (test0 + 4 * n) * P, what=what)
            return res, measure(res, n)

        if hint:
            n_fine = N_HINT
            r_lo, f_lo = (_grid5(h) - (N_HINT // 2) * FINE for h in hint)
        else:
            _, m = run(COARSE_FIRST, COARSE_FIRST, COARSE, N_COARSE, COARSE_TMAX, "coarse sweep")
            n_fine = N_FINE
            r_lo = best(m["rise"], COARSE_FIRST, COARSE, "rise")[1] - FINE_BELOW
            f_lo = best(m["fall"], COARSE_FIRST, COARSE, "fall")[1] - FINE_BELOW
        # every fine trial measured, per kind: grid index of the offset -> the latest run's value;
        # the window starts visited. Two windows that each point at the other (the curve is flat
        # where they overlap, and their shared trials differ by more than EDGE_TOL from one time
        # grid to the other) hold the minimum between them: the window stops there and the kind's
        # minimum is taken over every offset measured.
        seen: dict[str, dict[int, tuple | None]] = {"rise": {}, "fall": {}}
        visited: dict[str, set[int]] = {"rise": set(), "fall": set()}
        settled: set[str] = set()

        def best_seen(kind):
            ok = [(v[0], round(k * FINE, 15), v) for k, v in seen[kind].items() if v is not None]
            if not ok:
                raise TosError(where, f"no {kind} trial of the fine windows captured D")
            return min(ok)

        for it in range(MAX_SHIFTS + 1):
            for lo in (r_lo, f_lo):
                if lo < -P / 2 + 2 * IDEAL_RAMP or lo + (n_fine - 1) * FINE > P / 2 - 2 * IDEAL_RAMP:
                    raise TosError(where, f"the D-to-Q minimum lies outside the half period (window from "
                                          f"{lo * 1e12:.0f} ps)")
            res, m = run(r_lo, f_lo, FINE, n_fine, FLOP_TMAX, f"fine sweep {it}")
            moves = {}
            for kind, lo in (("rise", r_lo), ("fall", f_lo)):
                k0 = round(lo / FINE)
                visited[kind].add(k0)
                seen[kind].update({k0 + j: v for j, v in enumerate(m[kind])})
                sh = shift(m[kind])
                if sh and k0 + sh in visited[kind]:
                    settled.add(kind)
                    sh = 0
                moves[kind] = sh
            rise = best_seen("rise") if "rise" in settled else best(m["rise"], r_lo, FINE, "rise")
            fall = best_seen("fall") if "fall" in settled else best(m["fall"], f_lo, FINE, "fall")
            sr, sf = moves["rise"], moves["fall"]
            if not sr and not sf:
                break
            r_lo, f_lo = r_lo + sr * FINE, f_lo + sf * FINE
        else:
            raise TosError(where, f"no D-to-Q minimum inside the fine window after {MAX_SHIFTS} moves")
        runs = it + 1 + (0 if hint else 1)
    t2 = time.monotonic()
    t = res["time"]

    def e_cyc(c, branch):
        return _energy(t, res[branch], vdd, c * P, (c + 1) * P)

    energy = {}
    for key, br in (("cell", "vcell#branch"), ("in", "vdrv#branch")):
        toggle = (e_cyc(e0, br) + e_cyc(e0 + 2, br)) / 2
        idle = (e_cyc(e0 + 1, br) + e_cyc(e0 + 3, br)) / 2
        energy[key] = ALPHA * toggle + (1 - ALPHA) * idle
    extra = {"setup_rise": rise[2][1], "clk_q_rise": rise[2][2], "setup_fall": fall[2][1],
             "clk_q_fall": fall[2][2], "offset_rise": rise[1], "offset_fall": fall[1], "runs": runs,
             "settled": sorted(settled)}
    return BenchResult(rise[0], fall[0], energy["cell"], energy["in"], [], t_load=t1 - t0,
                       t_sim=t2 - t1, extra=extra)
