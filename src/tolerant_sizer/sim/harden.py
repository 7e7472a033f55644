"""Charge-injection (SEU) and economy-mode benches of the scan flops (tos_sff_1, tos_ecff_1).

Strike bench (StrikeBench): one ngspice session per bench, every strike of the bench in it.
  * the DUT in normal mode (static pins from cells/<cell>/cell.yaml 'sequential.modes.normal');
    D, CLK, SI from ideal ramps (IN_RAMP); Q and SO each drive LOAD_FANOUT kit inv_1 inputs;
  * a struck net that is internal to the cell is made a port of a copy of the DUT's subckt (an
    extracted netlist's node is found with sim.modes.find_nets) and wired to its own top-level node
    s_<net>; a struck net that is a pin of the cell (e.g. Q, the C-element's node, or SO, LB's
    complement) is struck on the instance's port node, the top-level net the bench wires to that
    pin (with its loads). Each struck net has its own voltage-controlled current source driven by
    one dense piecewise-linear double-exponential pulse (PULSE_POINTS corners starting at the
    .param ts: every corner is a breakpoint, so the injected charge does not depend on the time
    step, unlike ngspice's built-in exp source). The pulse's integral (trapezoid over its corners,
    exactly what ngspice injects) is 1 fC per unit gain; the charge of a run is the gain .param of
    its node (alterparam between runs). Tau rise TAU_RISE, tau fall TAU_FALL.
  * polarity: the sign of the charge pulls the node toward the opposite of its stored value
    (positive charge into a node at 0, negative out of a node at 1); the stored value is measured
    in a zero-charge reference run, never assumed.
  * time line (CLK starts low): a scan load SI -> LA -> LB (sff only: its scan latches hold in
    normal mode, so they get a known value), capture of D = v at T_EDGE1, strike at TS[phase]
    (CLK high: 0.8 ns after the rising edge; CLK low: 0.8 ns after the falling edge), the next
    capture (D still v) at T_EDGE2, end at STOP (CLK high).
  * outcome of a strike: Q glitch (Q crosses VDD/2 at any time after ts), Q wrong after the strike
    settles (at ts + SETTLE, before the next clock edge), Q wrong after the next capture (at STOP),
    the struck latch's state flipped (its node on the wrong side of VDD/2 at ts + SETTLE), and
    nets not repaired at the end (levels differing from the reference run's).
    flipped (the scan flop's Qcrit criterion) = any of the first four; held (the EC flop's
    criterion) = none of the Q failures and every latch repaired.

Activity bench (activity_bench): the sizer's bench pieces (sizer/bench.py: clock and data through
kit inv_1 + inv_2, FO4 kit inv_1 on every output, the cell on its own supply): N_CYCLES clock
cycles with D toggling in ALPHA of them (rises and falls equally), the cell's energy per cycle,
Q checked after every capture, and the transitions (VDD/2 crossings) of the cell's scan nets.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import tech
from ..errors import TosError
from ..sizer import bench as SB
from .modes import find_nets, load_seq_def
from .ngspice import Session, deck_header

TAU_RISE = 10e-12
TAU_FALL = 100e-12
PULSE_POINTS = 80            # corners of the PWL pulse (first at ts, geometric spacing)
PULSE_FIRST = 0.2e-12        # first corner after ts
PULSE_LEN = 12 * TAU_FALL    # last corner (current back to 0)
IN_RAMP = 50e-12             # 0-100 % ramps of the ideal D/CLK/SI sources
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
LOAD_FANOUT = 4
T_EDGE1, T_FALL1, T_EDGE2, STOP = 1.5e-9, 3.5e-9, 5.5e-9, 7.5e-9
TS = {"high": T_EDGE1 + 0.8e-9, "low": T_FALL1 + 0.8e-9}
SETTLE = 1.0e-9              # strike settled (before the next clock edge)
TMAX = 10e-12                # time step bound (Qcrit identical to 0.1 fC at 10, 5 and 2 ps, tt, 4 strikes)
SCAN_LOAD = ((0.1e-9, 0.5e-9), (0.6e-9, 1.0e-9))   # sff: SCA pulse, then SCB pulse
PHASES = ("low", "high")
# Latches holding in each CLK phase in normal mode (cells/<cell>/cell.yaml 'sequential' notes):
# sff: PH2 transparent while CLK is low, PH1 while high, LA/LB never (scan clocks low).
# ecff: PH2 and LA transparent while CLK is low, PH1 and LB while high; C (the C-element node
#   and its keeper node) is struck in both phases.
HOLDING = {"sff": {"PH2": ("high",), "PH1": ("low",), "LA": ("low", "high"), "LB": ("low", "high")},
           "ecff": {"PH2": ("high",), "PH1": ("low",), "LA": ("high",), "LB": ("low",),
                    "C": ("low", "high")}}
Q_START, Q_MAX, Q_RES = 2.0, 640.0, 0.1     # fC: bisection start, give-up bound, resolution
# hang guard of one ngspice run (not a result tolerance): a strike on an extracted flop (about 13,000
# coupling capacitors) took over 120 s on a loaded 8-core machine; as the mode benches' HANG_GUARD
HANG_GUARD = 600.0
# activity bench
ALPHA = 0.25
N_CYCLES = 16                # measured cycles (D toggles in ALPHA * N_CYCLES of them)
N_WARM = 2                   # cycles before the measured ones
CLK_P = 2e-9


# ---------------------------------------------------------------- pulse
def pulse_points() -> list[tuple[float, float]]:
    """(time after ts in s, current in uA) of a 1 fC double-exponential pulse (PWL corners)."""
    t = np.concatenate([[0.0], np.geomspace(PULSE_FIRST, PULSE_LEN, PULSE_POINTS - 1)])
    i = (np.exp(-t / TAU_FALL) - np.exp(-t / TAU_RISE)) / (TAU_FALL - TAU_RISE)
    i[-1] = 0.0
    i *= 1e-15 / np.trapezoid(i, t)          # the PWL's own integral is exactly 1 fC
    return [(float(a), float(b) * 1e6) for a, b in zip(t, i)]


# ---------------------------------------------------------------- netlists
def key(net: str) -> str:
    """Name stem of a struck net in the deck (ngspice names are case-insensitive)."""
    return re.sub(r"\W", "_", net.lower())


def split_port_nets(sd, nets: list[str], where: str) -> tuple[list[str], list[str]]:
    """(pin nets, internal nets) of `nets`: a pin net is an output pin of cell.yaml (struck or
    probed on the instance's port node); an input or supply pin is refused (the bench drives it)."""
    pins, internal = [], []
    upper = {p.upper(): (p, dr) for p, dr in sd.ports.items()}
    for n in nets:
        if n.upper() not in upper:
            internal.append(n)
            continue
        p, dr = upper[n.upper()]
        if dr != "output":
            raise TosError(where, f"net {n} is the {dr} pin {p}: the bench drives it, it cannot be struck")
        pins.append(n)
    seen: dict[str, str] = {}
    for n in nets:
        if key(n) in seen and seen[key(n)] != n:
            raise TosError(where, f"nets {seen[key(n)]} and {n} have the same name in ngspice")
        seen[key(n)] = n
    return pins, internal


def pin_nodes(ports: list[str], conn: list[str], pins: list[str], cell: str, where: str) -> dict[str, str]:
    """{pin net: the top-level node wired to that pin of the instance} (ports/conn in order)."""
    out = {}
    for n in pins:
        hit = [c for p, c in zip(ports, conn) if p.upper() == n.upper()]
        if len(hit) != 1:
            raise TosError(where, f"pin {n} is not a port of the netlist's subckt {cell}")
        out[n] = hit[0]
    return out


def read_text(netlist: Path) -> str:
    try:
        return Path(netlist).read_text()
    except OSError as e:
        raise TosError(str(netlist), f"cannot read netlist: {e}") from e


def expose(text: str, cell: str, nodes: list[str], where: str) -> tuple[str, list[str]]:
    """Copy of the netlist whose subckt `cell` has `nodes` appended as ports; (text, ports)."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        w = ln.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                w += lines[j].lstrip()[1:].split()
                j += 1
            ports = [p for p in w[2:] if "=" not in p]
            clash = [n for n in nodes if n.lower() in {p.lower() for p in ports}]
            if clash:
                raise TosError(where, f"nodes {clash} are ports of {cell}, not internal nets")
            head = " ".join(w[:2] + ports + nodes + [p for p in w[2:] if "=" in p])
            return "\n".join(lines[:i] + [head] + lines[j:]) + "\n", ports + nodes
    raise TosError(where, f"no '.subckt {cell}' in the netlist")


def net_nodes(cell: str, netlist: Path, nets: list[str], text: str) -> dict[str, str]:
    """{CDL net: node of `netlist`}: the CDL names themselves if the netlist has them, else
    the extracted nodes found by sim.modes.find_nets."""
    have = set(re.findall(r"[^\s=]+", text))
    if set(nets) <= have:
        return {n: n for n in nets}
    return find_nets(cell, netlist, nets)


def _pwl(pts: list[tuple[str, str]]) -> str:
    words = [f"{t} {v}" for t, v in pts]
    return "pwl(" + "\n+ ".join(" ".join(words[i:i + 6]) for i in range(0, len(words), 6)) + ")"


# ---------------------------------------------------------------- strike bench
@dataclass
class Strike:
    cell: str
    corner: str
    net: str                 # CDL net struck
    latch: str
    phase: str               # CLK "low" / "high" at the strike
    v: int                   # value the flop holds (D, Q)
    level: int               # the net's value before the strike
    q: float                 # charge, fC (magnitude; the sign pulls the net toward !level)
    q_glitch: bool = False
    q_settled_ok: bool = True
    q_capture_ok: bool = True
    state_flipped: bool = False
    unrepaired: list[str] = field(default_factory=list)
    q_extreme: float = 0.0   # Q's farthest excursion from its value after ts, V

    @property
    def polarity(self) -> str:
        return "+" if self.level == 0 else "-"

    @property
    def flipped(self) -> bool:
        return self.q_glitch or not self.q_settled_ok or not self.q_capture_ok or self.state_flipped

    @property
    def held(self) -> bool:
        return not (self.q_glitch or not self.q_settled_ok or not self.q_capture_ok or self.unrepaired)

    def failures(self) -> list[str]:
        out = []
        if self.q_glitch:
            out.append(f"Q glitch (to {self.q_extreme:.2f} V)")
        if not self.q_settled_ok:
            out.append("Q wrong after settling")
        if not self.q_capture_ok:
            out.append("Q wrong after next capture")
        if self.unrepaired:
            out.append("not repaired: " + ",".join(self.unrepaired))
        return out


class StrikeBench:
    """One session: the cell (netlist) at `corner` with current sources on `nets` (CDL names;
    default every net of cell.yaml 'sequential.internal')."""

    def __init__(self, cell: str, netlist: Path, corner: str, nets: list[str] | None = None,
                 tmax: float = TMAX, cell_def: Path | None = None):
        self.cell, self.corner, self.tmax = cell, corner, tmax
        self.where = f"{cell}/strike/{corner}"
        if corner not in tech.CORNERS:
            raise TosError(self.where, f"unknown corner (known: {', '.join(tech.CORNERS)})")
        self.vdd = float(tech.CORNERS[corner]["vdd"])
        self.sd = load_seq_def(cell, cell_def)
        internal = self.sd.spec.get("internal") or {}
        self.latch_of = {n: lt for lt, ns in internal.items() for n in ns}
        self.nets = list(nets) if nets else list(self.latch_of)
        bad = [n for n in self.nets if n not in self.latch_of]
        if bad:
            raise TosError(self.where, f"nets {bad} are not in cell.yaml 'sequential.internal'")
        self.all_nets = list(self.latch_of)           # probed for repair
        self.pins, inner = split_port_nets(self.sd, self.all_nets, self.where)
        text = read_text(netlist)
        self.nodes = net_nodes(cell, Path(netlist), inner, text) if inner else {}
        dut, ports = expose(text, cell, [self.nodes[n] for n in inner], self.where)
        self.ref: dict[tuple[str, int], dict] = {}
        self.params = {"v": 0, "ts": 0.0, **{f"g_{key(n)}": 0.0 for n in self.all_nets}}  # as in the deck
        self.probe: dict[str, str] = {}   # CDL net -> top-level node struck and probed (set by _deck)
        self.deck = self._deck(dut, ports)
        self.s = Session(self.deck, self.where, timeout=HANG_GUARD)
        self.runs = 0

    def _deck(self, dut: str, ports: list[str]) -> str:
        sd, vdd = self.sd, self.vdd
        kit = SB.kit_subckt(LOAD_CELL)
        devices = set(re.findall(r"sky130_fd_pr__\w+", dut + kit))
        normal = sd.mode("normal")
        node_of = {self.nodes[n]: f"s_{key(n)}" for n in self.nodes}
        conn = []
        for p in ports:
            dr = sd.ports.get(p) or sd.ports.get(p.upper())
            if p in node_of:
                conn.append(node_of[p])
            elif dr in ("power", "nwell"):
                conn.append("vpwr")
            elif dr in ("ground", "pwell"):
                conn.append("0")
            elif dr in ("input", "output"):
                conn.append(p.lower())
            else:
                raise TosError(self.where, f"port {p} of the netlist is not in cell.yaml")
        self.probe = {**{n: f"s_{key(n)}" for n in self.nodes},
                      **pin_nodes(ports, conn, self.pins, self.cell, self.where)}
        r = IN_RAMP
        clk = [("0", "0")]
        for t0, t1 in ((T_EDGE1, T_FALL1), (T_EDGE2, STOP + 1e-9)):
            clk += [(f"{t0:.6g}", "0"), (f"{t0 + r:.6g}", "{vdd}"), (f"{t1:.6g}", "{vdd}"), (f"{t1 + r:.6g}", "0")]
        body = [f"* strike bench {self.cell} at {self.corner}", deck_header(self.corner, devices), kit,
                re.sub(r"(?im)^\s*\.end\s*$", "", dut), "Vvpwr vpwr 0 {vdd}",
                ".options reltol=1e-4 gmin=1e-15 abstol=1e-15",
                ".param v=0 ts=0 " + " ".join(f"g_{key(n)}=0" for n in self.all_nets),
                f"Xdut {' '.join(conn)} {self.cell}",
                "Vclk clk 0 " + _pwl(clk), "Vd d 0 {v*vdd}", "Vsi si 0 {v*vdd}"]
        scan = set()
        if self.sd.kind == "sff":       # load the scan latches (they hold in normal mode)
            for pin, (a, b) in zip(("sca", "scb"), SCAN_LOAD):
                body.append(f"V{pin} {pin} 0 " + _pwl([("0", "0"), (f"{a:.6g}", "0"), (f"{a + r:.6g}", "{vdd}"),
                                                       (f"{b:.6g}", "{vdd}"), (f"{b + r:.6g}", "0")]))
                scan.add(pin.upper())
        for p, dr in sd.ports.items():
            if dr == "input" and p not in ("CLK", "D", "SI") and p not in scan:
                if p not in normal:
                    raise TosError(self.where, f"input {p} has no value in modes.normal")
                body.append(f"Vtie_{p.lower()} {p.lower()} 0 {normal[p] * vdd:g}")
        kp = SB.subckt_ports(kit, LOAD_CELL, LOAD_CELL)
        for o in (p for p, dr in sd.ports.items() if dr == "output"):
            for j in range(LOAD_FANOUT):
                c = {"A": o.lower(), "Y": f"ld_{o.lower()}_{j}", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
                body.append(f"Xld_{o.lower()}_{j} {' '.join(c[x.upper()] for x in kp)} {LOAD_CELL}")
        body.append("Vshape shape 0 " + _pwl([(f"{{ts+{t:.6g}}}", f"{i:.6g}") for t, i in pulse_points()]))
        for n in self.all_nets:   # G n+ n- : gm * V(shape) flows from n+ through the source into n-
            body.append(f"G_{key(n)} 0 {self.probe[n]} shape 0 {{g_{key(n)}*1e-6}}")
        return "\n".join(body) + "\n"

    def close(self) -> None:
        self.s.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def _tran(self, phase: str, v: int, gains: dict[str, float], what: str) -> dict:
        if phase not in TS:
            raise TosError(self.where, f"phase '{phase}' is not low or high")
        for k, val in (("v", v), ("ts", TS[phase]), *((f"g_{key(n)}", gains.get(n, 0.0)) for n in self.all_nets)):
            if self.params.get(k) != val:     # each alterparam re-evaluates the circuit: only changes
                self.s.alterparam(k, val)
                self.params[k] = val
        self.runs += 1
        return self.s.run_tran(self.tmax, STOP, what=what, max_step=self.tmax)

    def reference(self, phase: str, v: int) -> dict:
        """Zero-charge run: every net's level before the strike and at the end (checked digital)."""
        key = (phase, v)
        if key not in self.ref:
            res = self._tran(phase, v, {}, f"reference CLK {phase} v={v}")
            t, vdd, ts = res["time"], self.vdd, TS[phase]
            lv = {}
            for when, tag in ((ts - 10e-12, "before"), (STOP - 10e-12, "end")):
                for n in ["q"] + [self.probe[x] for x in self.all_nets]:
                    x = float(np.interp(when, t, res[n]))
                    if 0.2 * vdd < x < 0.8 * vdd:
                        raise TosError(self.where, f"reference run CLK {phase} v={v}: {n} at {x:.3f} V "
                                                   f"{tag} the strike time (not a logic level)")
                    lv[(n, tag)] = int(x > vdd / 2)
            if lv[("q", "before")] != v or lv[("q", "end")] != v:
                raise TosError(self.where, f"reference run CLK {phase} v={v}: Q does not hold {v}")
            self.ref[key] = lv
        return self.ref[key]

    def strike(self, net: str, phase: str, v: int, q: float) -> Strike:
        """Inject q fC (>= 0) into `net` at CLK `phase` while the flop holds v."""
        if net not in self.nets:
            raise TosError(self.where, f"net {net} is not struck by this bench")
        ref = self.reference(phase, v)
        level = ref[(self.probe[net], "before")]
        sign = 1.0 if level == 0 else -1.0
        res = self._tran(phase, v, {net: sign * q}, f"{net} CLK {phase} v={v} q={q:.4g} fC")
        t, vdd, ts = res["time"], self.vdd, TS[phase]
        st = Strike(self.cell, self.corner, net, self.latch_of[net], phase, v, level, q)
        qq = res["q"][t >= ts]
        ext = float(qq.min()) if v else float(qq.max())
        st.q_extreme = ext
        st.q_glitch = (ext < vdd / 2) if v else (ext > vdd / 2)

        def lvl(n, when):
            return int(float(np.interp(when, t, res[n])) > vdd / 2)
        st.q_settled_ok = lvl("q", ts + SETTLE) == v
        st.q_capture_ok = lvl("q", STOP - 10e-12) == v
        st.state_flipped = lvl(self.probe[net], ts + SETTLE) != level
        st.unrepaired = [x for x in self.all_nets
                         if lvl(self.probe[x], STOP - 10e-12) != ref[(self.probe[x], "end")]]
        return st

    def qcrit(self, net: str, phase: str, v: int, res: float = Q_RES, q_max: float = Q_MAX,
              start: float = Q_START) -> tuple[float | None, float, list[Strike]]:
        """Smallest charge (fC) flipping the flop (Strike.flipped) at `net`, CLK `phase`, value v:
        doubling from `start`, then bisection until the bracket is within `res`.
        Returns (hi: smallest flipping charge found, or None if q_max does not flip; lo: largest
        charge seen not to flip; the strikes run)."""
        runs, lo, hi = [], 0.0, start
        while True:
            s = self.strike(net, phase, v, hi)
            runs.append(s)
            if s.flipped:
                break
            lo = hi
            if hi >= q_max:
                return None, lo, runs
            hi = min(2 * hi, q_max)
        while hi - lo > res:
            mid = (lo + hi) / 2
            s = self.strike(net, phase, v, mid)
            runs.append(s)
            if s.flipped:
                hi = mid
            else:
                lo = mid
        return hi, lo, runs


# ---------------------------------------------------------------- activity bench
@dataclass
class Activity:
    cell: str
    corner: str
    mode: str
    energy: float            # J per cycle, the cell's supply
    energy_in: float         # J per cycle, the inverters driving the cell's inputs
    cycles: int
    toggles: int             # cycles in which D (and Q) toggled
    transitions: dict[str, int]
    excursion: dict[str, float]
    q_errors: list[str]


def activity_bench(cell: str, netlist: Path, corner: str, mode: str) -> Activity:
    """Energy per cycle at data activity ALPHA and the scan nets' transitions (module notes)."""
    where = f"{cell}/activity/{mode}/{corner}"
    sd = load_seq_def(cell)
    ties = sd.mode(mode)
    vdd = float(tech.CORNERS[corner]["vdd"])
    text = read_text(netlist)
    scan = list(sd.spec.get("scan_nets") or [n for lt in ("LA", "LB") for n in sd.spec["internal"][lt]])
    pins, inner = split_port_nets(sd, scan, where)
    nodes = net_nodes(cell, Path(netlist), inner, text) if inner else {}
    dut, ports = expose(text, cell, [nodes[n] for n in inner], where)
    node_of = {nodes[n]: f"s_{key(n)}" for n in inner}
    conn = {p: SB.SUPPLY.get(p.upper(), node_of.get(p, f"sig_{p.lower()}")) for p in ports}
    probe = {**{n: f"s_{key(n)}" for n in inner}, **pin_nodes(ports, [conn[p] for p in ports], pins, cell, where)}
    n_tog = round(ALPHA * N_CYCLES)
    # D toggles in evenly spaced cycles; rises and falls alternate (equally likely)
    tog = {N_WARM + (k * N_CYCLES) // n_tog for k in range(n_tog)}
    d, dv, dpts = [], 0, [("0", "0")]
    ncyc = N_WARM + N_CYCLES + 1
    for c in range(ncyc):
        if c in tog:
            a, dv = dv, 1 - dv
            tm = c * CLK_P + CLK_P / 4           # D mid low phase; CLK rises at c*P + P/2
            dpts += [(f"{tm:.6g}", f"{a * vdd:g}"), (f"{tm + SB.IDEAL_RAMP:.6g}", f"{dv * vdd:g}")]
        d.append(dv)
    clk = [("0", "0")]
    for c in range(ncyc):
        e = c * CLK_P + CLK_P / 2
        clk += [(f"{e:.6g}", "0"), (f"{e + SB.IDEAL_RAMP:.6g}", f"{vdd:g}"),
                (f"{(c + 1) * CLK_P:.6g}", f"{vdd:g}"), (f"{(c + 1) * CLK_P + SB.IDEAL_RAMP:.6g}", "0")]
    body = [f"Xdut {' '.join(conn[p] for p in ports)} {cell}",
            "Vin_clk src_clk 0 " + SB._pwl(clk), *SB._driver("sig_clk", "src_clk"),
            "Vin_d src_d 0 " + SB._pwl(dpts), *SB._driver("sig_d", "src_d")]
    for p, dr in sd.ports.items():
        if dr == "input" and p not in ("CLK", "D"):
            body.append(f"Vtie_{p.lower()} sig_{p.lower()} 0 {ties.get(p, 0) * vdd:g}")
        elif dr == "output":
            body += SB._loads(f"sig_{p.lower()}")
    deck = SB._deck(f"activity bench {cell} {mode} at {corner}", corner, dut, body)
    with Session(deck, where, timeout=HANG_GUARD) as s:
        res = s.run_tran(10e-12, ncyc * CLK_P, what=f"{cell} {mode}", max_step=10e-12)
    t = res["time"]
    t0, t1 = N_WARM * CLK_P, (N_WARM + N_CYCLES) * CLK_P
    e = SB._energy(t, res["vcell#branch"], vdd, t0, t1) / N_CYCLES
    ein = SB._energy(t, res["vdrv#branch"], vdd, t0, t1) / N_CYCLES
    qerr = []
    for c in range(1, ncyc):
        x = float(np.interp((c + 1) * CLK_P - 0.05e-9, t, res["sig_q"]))
        if (d[c] and x < 0.8 * vdd) or (not d[c] and x > 0.2 * vdd):
            qerr.append(f"cycle {c}: Q {x:.3f} V, expected {d[c]}")
    m = (t >= t0) & (t <= t1)
    trans, exc = {}, {}
    for n in scan:
        y = res[probe[n]][m]
        trans[n] = int(np.count_nonzero(np.diff(np.sign(y - vdd / 2)) != 0))
        exc[n] = float(np.max(np.abs(y - y[0])))
    return Activity(cell, corner, mode, e, ein, N_CYCLES, n_tog, trans, exc, qerr)
