"""Mode benches of the sequential cells (two-port latch, scan flop, BISER EC flop).

Each bench runs ONE ngspice session (sim/ngspice.Session) and one transient holding all of its
vectors, on any netlist of the cell: the hand-written CDL or an extracted R+C netlist with the same
port names. The cell's definition (ports, kind, mode pin values, internal net names) is read from
cells/<cell>/cell.yaml (section 'sequential').

Bench conditions:
  * inputs are piecewise-linear ramps of INPUT_RAMP (0-100 %); clocks are pulses of PHASE,
    so the clock period is 2 * PHASE (10 ns);
  * every output (Q, SO) is loaded with LOAD_FANOUT inputs of the kit's sky130_fd_sc_hd__inv_1
    (its subckt read from the kit's SPICE netlist at run time); in the scan chain SO also drives
    the next cell's SI;
  * every check is a window from SETTLE after the step's input change to the end of the step;
    a node passes if it stays above HIGH * VDD (1) or below LOW * VDD (0) for the whole window;
  * long holds (HOLD_LONG) with the clocks stopped, and in the EC flop with its C-element inputs
    disagreeing, show a missing keeper or a dynamic node (tos_ecff_1 without the C-element's
    keeper feedback lost Q = 1 after about 2.5 ms at ss and held both values for 10 ms at tt:
    a missing keeper shows at ss).

Failure messages name the cell, corner, bench (mode), the step (cycle and what was applied),
the node, and expected vs seen value and time.

Hold sweep of the flops (hold_sweep, check_hold; issue 15): in normal mode, per polarity v and
per delay d of HOLD_DELAYS (0 to 200 ps in 10 ps, a count of steps), D = v is set up a full
PHASE before CLK rises and goes back to 1 - v at d after CLK (50 % to 50 %, same ramps), and Q
is read from SETTLE after D's return to the next rising edge. The old tos_ecff_1 netlist
(tests/cases/tos_ecff_1_race.cdl) shows why: its LA's D port closed three gate delays after CLK
rose while LB was already transparent, so a D returning 0-60 ps (tt) after the edge reached LB
while PH1 kept the captured value, and the C-element kept the previous Q.

Internal nets (economy mode counts transitions of the scan half's nets). Benches probe a net of
the DUT as ngspice's vector "xdut<k>.<node>". The CDL names them (cell.yaml lists them); an
extracted netlist has Magic's names (a_123_45.t0 ...). `find_nets` finds the extracted node of a
CDL net by the devices it connects: nets that the extraction's resistor network splits into
nodes are joined first, then both netlists are coloured by iterative refinement (colour of a
net = its port name or 'internal', then the multiset of (device model, W, L, terminal role,
colours of the device's other nets), repeated until the partition is stable). A CDL net matches
the one extracted net of its colour; an ambiguous or missing match raises TosError (pass a
`nodes` mapping {CDL net: node name} instead). The probed node is the one of the net's nodes that
touches most device terminals.
"""
from __future__ import annotations

import math
import re
from collections import Counter, defaultdict
from dataclasses import dataclass, field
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
PHASE = 5e-9          # one clock phase / one scan pulse; clock period 2 * PHASE
SETTLE = 3e-9         # outputs are checked from this long after an input change
HOLD_LONG = 10e-3     # long hold: clocks stopped (and, in the EC flop, C-element inputs disagreeing)
INPUT_RAMP = 75e-12   # 0-100 % input ramp (60 ps 10-90 %)
LOAD_FANOUT = 3       # kit inv_1 inputs on each output
LOAD_CELL = "sky130_fd_sc_hd__inv_1"
HIGH, LOW = 0.8, 0.2  # logic thresholds, fractions of VDD
PRINT_STEP = 10e-12
# hold sweep: D goes back HOLD_DELAYS after CLK's rising edge (a count of steps, not a time
# budget): 0, 10, ..., 200 ps
HOLD_DELAY_STEP_PS = 10
HOLD_DELAY_COUNT = 21
HOLD_DELAYS = tuple(k * HOLD_DELAY_STEP_PS / 1e12 for k in range(HOLD_DELAY_COUNT))
# hold sweep's TMAX: the race copy of tos_ecff_1 (tests/cases) at tt gave the same Q at every
# delay with 50, 20 and 5 ps (10, 24 and 85 s); 10 ps, equal to the print step, stopped with
# "timestep too small" at a clock edge
HOLD_TMAX = 50e-12
MAX_STEP = 10e-6      # TMAX: quiet holds run in large steps; every ramp corner is a breakpoint
OPTIONS = ".options reltol=1e-4 gmin=1e-15 abstol=1e-15"  # low gmin/abstol: leakage shows in long holds
SUPPLY = {"power": "vpwr", "nwell": "vpwr", "ground": "0", "pwell": "0"}


# ---- cell definition -----------------------------------------------------------------------
@dataclass
class SeqDef:
    cell: str
    ports: dict[str, str]   # name -> direction
    kind: str               # lat2p | sff | ecff
    spec: dict              # the 'sequential' section of cell.yaml

    def mode(self, name: str) -> dict[str, int]:
        m = (self.spec.get("modes") or {}).get(name)
        if m is None:
            raise TosError(f"{self.cell}/{name}", f"cell.yaml defines no mode '{name}'")
        return {str(k): int(v) for k, v in m.items()}


def load_seq_def(cell: str, path: Path | None = None) -> SeqDef:
    """Read the 'ports' and 'sequential' sections of cells/<cell>/cell.yaml."""
    path = Path(path) if path else CELLS_DIR / cell / "cell.yaml"
    try:
        d = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(path), f"cannot read cell definition: {e}") from e
    if not isinstance(d, dict) or not isinstance(d.get("ports"), dict) \
            or not isinstance(d.get("sequential"), dict):
        raise TosError(str(path), "needs 'ports' and 'sequential' mappings")
    sq = d["sequential"]
    kind = sq.get("kind")
    if kind not in ("lat2p", "sff", "ecff"):
        raise TosError(str(path), f"sequential.kind '{kind}' is not lat2p, sff or ecff")
    ports = {str(k): str(v) for k, v in d["ports"].items()}
    need = {"lat2p": {"Q"} | {p[k] for p in sq.get("ports", []) for k in ("data", "clock")},
            "sff": {"CAPTURE", "CLK", "D", "Q", "SCA", "SCB", "SI", "SO", "UPDATE"},
            "ecff": {"CAPTURE", "CLK", "D", "Q", "SCA", "SCB", "SI", "SO", "TEST", "UPDATE"}}[kind]
    sig = {p for p, dr in ports.items() if dr in ("input", "output")}
    if sig != need:
        raise TosError(str(path), f"{kind} cell needs signal ports {sorted(need)}, has {sorted(sig)}")
    return SeqDef(cell, ports, kind, sq)


# ---- netlists --------------------------------------------------------------------------------
@dataclass
class _Net:
    ports: list[str]
    devices: list[tuple[str, float, float, str, str, str]]  # model, w, l, d, g, s
    resistors: list[tuple[str, str]]
    nodes: set[str]


def _read_netlist(text: str, cell: str, where: str) -> _Net:
    lines, cur = [], None
    for raw in text.splitlines():
        s = raw.split("$", 1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if cur is not None:
                lines[-1] += " " + s[1:]
            continue
        lines.append(s)
        cur = s
    inside, ports, devs, res, nodes = False, None, [], [], set()
    for ln in lines:
        tok = ln.split()
        key = tok[0].lower()
        if key == ".subckt" and len(tok) > 1 and tok[1].lower() == cell.lower():
            inside, ports = True, [t for t in tok[2:] if "=" not in t]
        elif key == ".ends" and inside:
            break
        elif inside and key[0] == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) != 5:
                raise TosError(where, f"device {tok[0]}: expected 'd g s b model', got {' '.join(pos)}")
            par = {}
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    try:
                        par[k.lower()] = float(v)
                    except ValueError:
                        pass
            if "w" not in par or "l" not in par:
                raise TosError(where, f"device {tok[0]}: no numeric w= and l=")
            d, g, s, _b, model = pos
            devs.append((model, round(par["w"], 3), round(par["l"], 3), d, g, s))
            nodes |= {d, g, s}
        elif inside and key[0] == "r":
            res.append((tok[1], tok[2]))
            nodes |= {tok[1], tok[2]}
    if ports is None:
        raise TosError(where, f"no '.subckt {cell}' in the netlist")
    return _Net(ports, devs, res, nodes | set(ports))


def _groups(n: _Net) -> dict[str, str]:
    """node -> net root, joining nodes of the resistor network (ports are their nets' roots)."""
    parent = {x: x for x in n.nodes}

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for a, b in n.resistors:
        ra, rb = find(a), find(b)
        if ra != rb:
            if rb in n.ports:
                ra, rb = rb, ra
            parent[rb] = ra
    return {x: find(x) for x in n.nodes}


def _refine(graphs: list[tuple[_Net, dict[str, str]]]) -> list[dict[str, int]]:
    """Colour every net root of each graph, jointly, until the partition is stable."""
    cols = []
    for n, grp in graphs:
        portset = {p.lower() for p in n.ports}
        cols.append({r: (r.lower() if r.lower() in portset else "") for r in set(grp.values())})
    table: dict = {}
    cols = [{r: table.setdefault(("init", c), len(table)) for r, c in col.items()} for col in cols]
    classes = -1
    for _ in range(100):
        sigs = []
        for (n, grp), col in zip(graphs, cols):
            items = defaultdict(list)
            for model, w, l, d, g, s in n.devices:
                d, g, s = grp[d], grp[g], grp[s]
                dsig = (model, w, l, col[g], tuple(sorted((col[d], col[s]))))
                items[g].append(("g", dsig))
                items[d].append(("sd", dsig))
                items[s].append(("sd", dsig))
            sigs.append({r: (col[r], tuple(sorted(items[r], key=repr))) for r in col})
        table = {}
        for sg in sigs:
            for v in sorted(set(sg.values()), key=repr):
                table.setdefault(v, len(table))
        cols = [{r: table[v] for r, v in sg.items()} for sg in sigs]
        if len(table) == classes:
            break
        classes = len(table)
    return cols


def find_nets(cell: str, netlist: Path, nets: list[str], cdl: Path | None = None) -> dict[str, str]:
    """{CDL net: node of `netlist`} for internal nets of the cell's CDL (see the module notes)."""
    cdl = Path(cdl) if cdl else CELLS_DIR / cell / f"{cell}.cdl"
    where = f"{cell}/find_nets"
    try:
        ref = _read_netlist(cdl.read_text(), cell, str(cdl))
        ext = _read_netlist(Path(netlist).read_text(), cell, str(netlist))
    except OSError as e:
        raise TosError(where, f"cannot read netlist: {e}") from e
    gr, ge = _groups(ref), _groups(ext)
    cr, ce = _refine([(ref, gr), (ext, ge)])
    terms = Counter(t for dv in ext.devices for t in dv[3:])
    out = {}
    for net in nets:
        if net not in cr:
            raise TosError(where, f"net '{net}' is not in {cdl}")
        c = cr[net]
        same_ref = [r for r, k in cr.items() if k == c]
        same_ext = [r for r, k in ce.items() if k == c]
        if len(same_ref) != 1 or len(same_ext) != 1:
            raise TosError(where, f"net '{net}' cannot be matched uniquely in {netlist} (CDL nets "
                                  f"{same_ref}, netlist nets {same_ext} alike): pass a nodes mapping")
        root = same_ext[0]
        members = sorted(x for x, r in ge.items() if r == root)
        out[net] = max(members, key=lambda x: (terms[x], x == root))
    return out


def _stop_time(t: float) -> float:
    """t plus a quiet PHASE, rounded up to 5 significant digits: Session.run_tran passes the stop
    time to ngspice as %.6g, which cut a 60.000145 ms run to 60.0001 ms."""
    x = t + PHASE
    q = 10.0 ** (math.floor(math.log10(x)) - 4)
    return math.ceil(x / q) * q


def _pwl(events: list[tuple[float, int]], vdd: float, t_end: float) -> str:
    """PWL of level changes (time, level) with INPUT_RAMP ramps, closed by a point at t_end."""
    pts = [(0.0, events[0][1])]
    for (_, a), (t, b) in zip(events, events[1:]):
        pts += [(t, a), (t + INPUT_RAMP, b)]
    pts.append((max(t_end, pts[-1][0] + INPUT_RAMP), events[-1][1]))
    pairs = [f"{t:.12g} {v * vdd:.6g}" for t, v in pts]
    lines = [" ".join(pairs[i:i + 8]) for i in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# ---- bench -----------------------------------------------------------------------------------
@dataclass
class ModeResult:
    bench: str
    cell: str
    corner: str
    netlist: Path
    checks: int = 0
    failures: list[str] = field(default_factory=list)
    transitions: dict[str, int] = field(default_factory=dict)  # economy: net -> transitions
    excursion: dict[str, float] = field(default_factory=dict)  # economy: net -> max |dV| (V)
    # what the bench applied and saw, for replaying it elsewhere (the Verilog view's test):
    # events {node: [(t, level)]}, instances [{port: node}], end time, and per check
    # (node, shown, expected, t0, t1, label, level seen in SPICE: 1, 0 or None)
    trace: dict = field(default_factory=dict)
    # measured figures of the bench (hold: hold_time, hold_1, hold_0 and the limit, in s)
    figures: dict[str, float | None] = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return self.checks > 0 and not self.failures


class _Bench:
    """Instances of the DUT, driven nodes with their events, checks, one transient."""

    def __init__(self, sd: SeqDef, netlist: Path, corner: str, bench: str):
        self.sd, self.netlist, self.corner, self.bench = sd, Path(netlist), corner, bench
        self.where = f"{sd.cell}/{bench}/{corner}"
        if corner not in tech.CORNERS:
            raise TosError(self.where, f"unknown corner (known: {', '.join(tech.CORNERS)})")
        self.vdd = float(tech.CORNERS[corner]["vdd"])
        try:
            self.text = self.netlist.read_text()
        except OSError as e:
            raise TosError(str(self.netlist), f"cannot read netlist: {e}") from e
        self.ports = _read_netlist(self.text, sd.cell, str(self.netlist)).ports
        if sorted(p.lower() for p in self.ports) != sorted(p.lower() for p in sd.ports):
            raise TosError(str(self.netlist), f"ports {self.ports} differ from cell.yaml's {list(sd.ports)}")
        self.by_lower = {p.lower(): p for p in sd.ports}
        self.inst: list[dict[str, str]] = []
        self.src: dict[str, list[tuple[float, int]]] = {}
        self.loads: list[str] = []
        self.checks: list[tuple[str, str, int, float, float, str]] = []  # node, shown, want, t0, t1, label
        self.t = 0.0
        self.max_step = MAX_STEP   # ngspice's TMAX for the transient

    def instance(self, conn: dict[str, str]) -> int:
        """Add a DUT instance; conn maps signal port -> deck node (inputs not yet driven get a source)."""
        k = len(self.inst)
        full = {}
        for p in self.ports:
            dr = self.sd.ports[self.by_lower[p.lower()]]
            full[p] = SUPPLY.get(dr) or conn[self.by_lower[p.lower()]]
            if dr == "output":
                self.loads.append(full[p])
        self.inst.append(full)
        return k

    def drive(self, node: str, value: int) -> None:
        self.src[node] = [(0.0, int(value))]

    def step(self, label: str, dur: float, sets: dict[str, int] | None = None,
             expect: dict[tuple[str, str], int | None] | None = None) -> None:
        """Apply `sets` (node -> level) now; check `expect` ((node, shown name) -> level) from
        SETTLE after now to now + dur."""
        for n, v in (sets or {}).items():
            if n not in self.src:
                raise TosError(self.where, f"node {n} is not driven")
            if self.src[n][-1][1] != v:
                self.src[n].append((self.t, int(v)))
        for (n, shown), v in (expect or {}).items():
            if v is not None:
                self.checks.append((n, shown, int(v), self.t + SETTLE, self.t + dur, label))
        self.t += dur

    def run(self, res_out: ModeResult) -> dict[str, np.ndarray]:
        stop = _stop_time(self.t)
        kit = kit_subckt(LOAD_CELL)
        devices = set(re.findall(r"sky130_fd_pr__\w+", self.text + kit))
        if not devices:
            raise TosError(str(self.netlist), "no sky130_fd_pr__ devices in the netlist")
        kit_ports = re.match(r"(?i)\.subckt\s+\S+\s+(.*)", kit.splitlines()[0]).group(1).split()
        lines = [f"* {self.bench} bench {self.sd.cell} at {self.corner} on {self.netlist}",
                 deck_header(self.corner, devices), kit,
                 re.sub(r"(?im)^\s*\.end\s*$", "", self.text), "Vvpwr vpwr 0 {vdd}", OPTIONS]
        for k, conn in enumerate(self.inst):
            lines.append(f"Xdut{k} {' '.join(conn[p] for p in self.ports)} {self.sd.cell}")
        for n, ev in self.src.items():
            lines.append(f"V{n} {n} 0 {_pwl(ev, self.vdd, stop)}")
        for o in self.loads:
            for j in range(LOAD_FANOUT):
                conn = {"A": o, "Y": f"ld_{o}_{j}", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
                lines.append(f"Xld_{o}_{j} {' '.join(conn[p.upper()] for p in kit_ports)} {LOAD_CELL}")
        deck = "\n".join(lines) + "\n"
        if float(f"{stop:.6g}") < self.t:
            raise TosError(self.where, f"stop time {stop} would be cut short by ngspice's argument format")
        with Session(deck, self.where, timeout=HANG_GUARD) as s:
            res = s.run_tran(PRINT_STEP, stop, what=f"{self.sd.cell} {self.bench}", max_step=self.max_step)
        tt = res["time"]
        vdd = self.vdd
        seen = []
        for n, shown, want, t0, t1, label in self.checks:
            w = res.get(n.lower())
            if w is None:
                raise TosError(self.where, f"no waveform for node {n}")
            m = (tt > t0) & (tt < t1)
            y = np.concatenate([w[m], np.interp([t0, t1], tt, w)])
            ty = np.concatenate([tt[m], [t0, t1]])
            seen.append((n, shown, want, t0, t1, label,
                         1 if y.min() > HIGH * vdd else 0 if y.max() < LOW * vdd else None))
            res_out.checks += 1
            if want == 1 and y.min() <= HIGH * vdd:
                i = int(np.argmin(y))
                res_out.failures.append(
                    f"{self.sd.cell} {self.corner} {self.bench}, {label}: {shown} expected 1 "
                    f"(> {HIGH * vdd:.3g} V), seen {y[i]:.3f} V at {ty[i] * 1e9:.3f} ns")
            elif want == 0 and y.max() >= LOW * vdd:
                i = int(np.argmax(y))
                res_out.failures.append(
                    f"{self.sd.cell} {self.corner} {self.bench}, {label}: {shown} expected 0 "
                    f"(< {LOW * vdd:.3g} V), seen {y[i]:.3f} V at {ty[i] * 1e9:.3f} ns")
        res_out.trace = {"events": {n: list(ev) for n, ev in self.src.items()},
                         "instances": [dict(c) for c in self.inst], "t_end": self.t, "checks": seen}
        return res


def _flop_bench(cell: str, netlist: Path, corner: str, bench: str, mode: str, kinds=("sff", "ecff"),
                n: int = 1, cell_def: Path | None = None):
    sd = load_seq_def(cell, cell_def)
    if sd.kind not in kinds:
        raise TosError(f"{cell}/{bench}", f"bench applies to {'/'.join(kinds)} cells, {cell} is {sd.kind}")
    b = _Bench(sd, netlist, corner, bench)
    static = sd.mode(mode)
    shared = ["CLK", "SCA", "SCB", "UPDATE", "CAPTURE"] + (["TEST"] if sd.kind == "ecff" else [])
    for p in shared:
        b.drive(p.lower(), static.get(p, 0))
    for k in range(n):
        si = "si" if k == 0 else f"so{k - 1}"
        conn = {p: p.lower() for p in shared}
        conn.update(D=f"d{k}", SI=si, Q=f"q{k}", SO=f"so{k}")
        b.drive(f"d{k}", 0)
        b.instance(conn)
    b.drive("si", 0)
    return sd, b, static


def _pins(n: int, names=("Q", "SO")):
    """(node, shown) keys of the outputs of instance k: pins(k)['Q']."""
    return [{p: (f"{p.lower()}{k}", p if n == 1 else f"{p}[{k}]") for p in names} for k in range(n)]


# ---- benches ---------------------------------------------------------------------------------
def check_lat2p(netlist: Path, corner: str, cell: str = "tos_lat2p_1",
                cell_def: Path | None = None) -> ModeResult:
    """Two-port latch: each port transparent while its clock is high, both low hold (also long)."""
    sd = load_seq_def(cell, cell_def)
    if sd.kind != "lat2p":
        raise TosError(f"{cell}/lat2p", f"{cell} is not a two-port latch (kind {sd.kind})")
    b = _Bench(sd, netlist, corner, "lat2p")
    out = sd.spec.get("output", "Q")
    pairs = [(p["data"], p["clock"]) for p in sd.spec["ports"]]
    conn = {p: p.lower() for p, dr in sd.ports.items() if dr in ("input", "output")}
    for p, dr in sd.ports.items():
        if dr == "input":
            b.drive(p.lower(), 0)
    b.instance(conn)
    q = (out.lower(), out)
    r = ModeResult("lat2p", cell, corner, Path(netlist))
    for i, (dp, cp) in enumerate(pairs):
        others = [x for x in pairs if x[0] != dp]
        d, c = dp.lower(), cp.lower()
        # the other ports' data opposite to this one's, their clocks low
        b.step(f"port {i + 1}: all clocks 0", PHASE, {oc.lower(): 0 for _, oc in pairs})
        for v in (1, 0, 1, 0):
            b.step(f"port {i + 1}: {cp}=1 {dp}={v}", PHASE,
                   {c: 1, d: v, **{od.lower(): 1 - v for od, _ in others}}, {q: v})
        for v in (1, 0):
            b.step(f"port {i + 1}: {dp}={v}, {cp}=1 -> 0 (hold {v})", PHASE, {d: v}, {q: v})
            b.step(f"port {i + 1}: {cp}=0, hold {v}", PHASE, {c: 0}, {q: v})
            b.step(f"port {i + 1}: {cp}=0, all data = {1 - v}, hold {v}", PHASE,
                   {d: 1 - v, **{od.lower(): 1 - v for od, _ in others}}, {q: v})
            b.step(f"port {i + 1}: long hold {v} ({HOLD_LONG * 1e3:g} ms, clocks low, data {1 - v})",
                   HOLD_LONG, {}, {q: v})
            b.step(f"port {i + 1}: {cp}=1 again, {dp}={1 - v}", PHASE, {c: 1}, {q: 1 - v})
    b.run(r)
    return r


def check_normal(cell: str, netlist: Path, corner: str, cell_def: Path | None = None) -> ModeResult:
    """Normal mode: Q takes D at the rising edge of CLK (and SO too in the EC flop); D changing
    while CLK is high does not reach Q; long holds with CLK low and high. EC flop: an upset of
    LB alone (SI loaded through SCA while CLK is high, so O2 != O1) is held off Q by the
    C-element for HOLD_LONG with CLK high and with CLK low, and the next edge recovers; so is a
    PH1 that disagrees with LB (LA loaded through SCA with CAPTURE = 0 while D differs, then
    captured), each with Q = 1 and Q = 0: every state of the keeper with O1 != O2."""
    sd, b, _ = _flop_bench(cell, netlist, corner, "normal", "normal", cell_def=cell_def)
    ec = sd.kind == "ecff"
    p = _pins(1)[0]
    r = ModeResult("normal", cell, corner, Path(netlist))

    def out(v):
        return {p["Q"]: v, **({p["SO"]: v} if ec else {})}
    data = [1, 0, 0, 1, 1, 0, 1, 0]
    q = None
    for i, d in enumerate(data):
        b.step(f"cycle {i}: CLK=0, D={d}", PHASE, {"clk": 0, "d0": d}, out(q))
        b.step(f"cycle {i}: CLK=1 (captures D={d})", PHASE, {"clk": 1}, out(d))
        if i % 3 == 1:
            b.step(f"cycle {i}: CLK=1, D={1 - d} after the edge", PHASE, {"d0": 1 - d}, out(d))
        q = d
    v = 1 - q
    b.step(f"cycle {len(data)}: CLK=0, D={v}", PHASE, {"clk": 0, "d0": v}, out(q))
    b.step(f"cycle {len(data)}: long hold CLK=0, D={v} ({HOLD_LONG * 1e3:g} ms)", HOLD_LONG, {}, out(q))
    b.step(f"cycle {len(data)}: CLK=1 (captures D={v})", PHASE, {"clk": 1}, out(v))
    b.step(f"cycle {len(data)}: long hold CLK=1, D={q}", HOLD_LONG, {"d0": q}, out(v))
    if ec:
        # upsets of O2 (LB) alone, once with Q = 1 and once with Q = 0
        cyc = len(data) + 1
        for up in range(2):
            qv = v
            b.step(f"cycle {cyc}: CLK=0, D={qv}", PHASE, {"clk": 0, "d0": qv}, out(qv))
            b.step(f"cycle {cyc}: CLK=1 (captures D={qv})", PHASE, {"clk": 1}, out(qv))
            b.step(f"cycle {cyc}: upset LB: SI={1 - qv}, SCA=1 while CLK=1", PHASE,
                   {"si": 1 - qv, "sca": 1}, {p["Q"]: qv, p["SO"]: 1 - qv})
            b.step(f"cycle {cyc}: LB upset, SCA=0, long hold CLK=1", HOLD_LONG,
                   {"sca": 0}, {p["Q"]: qv, p["SO"]: 1 - qv})
            b.step(f"cycle {cyc + 1}: LB upset, CLK=0, D={1 - qv}, long hold", HOLD_LONG,
                   {"clk": 0, "d0": 1 - qv}, {p["Q"]: qv, p["SO"]: 1 - qv})
            b.step(f"cycle {cyc + 1}: CLK=1 (captures D={1 - qv}: recovered)", PHASE, {"clk": 1}, out(1 - qv))
            v = 1 - qv
            cyc += 2
        # the other disagreement, O1 (PH1) the odd one, once with Q = 1 and once with Q = 0: with
        # CAPTURE = 0 (LA's D port shut) SCA loads LA with Q's value while D = !Q, so the capturing
        # edge puts !Q into PH1 and Q into LB; the keeper holds Q for HOLD_LONG (CLK high, then
        # low), and the next capture with CAPTURE = 1 recovers
        for up in range(2):
            qv = v
            b.step(f"cycle {cyc}: CLK=0, D={1 - qv}, CAPTURE=0, SI={qv}, SCA=1 (LA <- {qv})", PHASE,
                   {"clk": 0, "d0": 1 - qv, "capture": 0, "si": qv, "sca": 1}, {p["Q"]: qv})
            b.step(f"cycle {cyc}: SCA=0", PHASE, {"sca": 0}, {p["Q"]: qv})
            b.step(f"cycle {cyc}: CLK=1 (PH1 <- {1 - qv}, LB <- {qv}: O1 != O2), long hold", HOLD_LONG,
                   {"clk": 1}, {p["Q"]: qv, p["SO"]: qv})
            b.step(f"cycle {cyc + 1}: PH1 upset, CLK=0, long hold", HOLD_LONG, {"clk": 0},
                   {p["Q"]: qv, p["SO"]: qv})
            b.step(f"cycle {cyc + 1}: CAPTURE=1, D={1 - qv}", PHASE, {"capture": 1}, {p["Q"]: qv})
            b.step(f"cycle {cyc + 1}: CLK=1 (captures D={1 - qv}: recovered)", PHASE, {"clk": 1}, out(1 - qv))
            v = 1 - qv
            cyc += 2
    b.run(r)
    return r


def _shift(b: _Bench, label: str, si: int, sr: list, pins, extra=None):
    """One scan shift (SCA pulse, then SCB pulse) with SI = si; sr is the LB contents (updated)."""
    n = len(sr)
    la = [si] + sr[:-1]     # SCA: LA_k <- SI_k = LB_{k-1}
    keep = extra or {}
    b.step(f"{label}: SI={si}, SCA=1", PHASE, {"si": si, "sca": 1},
           {**keep, **{pins[k]["SO"]: sr[k] for k in range(n)}})
    b.step(f"{label}: SCA=0", PHASE, {"sca": 0}, {**keep, **{pins[k]["SO"]: sr[k] for k in range(n)}})
    sr[:] = la
    b.step(f"{label}: SCB=1 (LA -> LB)", PHASE, {"scb": 1}, {**keep, **{pins[k]["SO"]: sr[k] for k in range(n)}})
    b.step(f"{label}: SCB=0", PHASE, {"scb": 0}, {**keep, **{pins[k]["SO"]: sr[k] for k in range(n)}})


def _test_sequence(sd: SeqDef, b: _Bench, n: int, pattern: list[int], response: list[int],
                   fill: list[int], tag: str) -> None:
    """Fig. 4 on a chain of n cells: shift `pattern` in (cell k gets pattern[k]), UPDATE, CLK
    pulse capturing D = response, CAPTURE, shift out (SI fed with `fill`)."""
    pins = _pins(n)
    # known Q to start: a CLK pulse with D = !pattern
    qs = [1 - x for x in pattern]
    b.step(f"{tag} init: D=!pattern", PHASE, {f"d{k}": qs[k] for k in range(n)})
    b.step(f"{tag} init: CLK=1", PHASE, {"clk": 1}, {pins[k]["Q"]: qs[k] for k in range(n)})
    b.step(f"{tag} init: CLK=0", PHASE, {"clk": 0}, {pins[k]["Q"]: qs[k] for k in range(n)})
    sr: list = [None] * n
    qkeep = {pins[k]["Q"]: qs[k] for k in range(n)}
    for i, bit in enumerate(reversed(pattern)):
        _shift(b, f"{tag} shift-in {i}", bit, sr, pins, qkeep)
    b.step(f"{tag} UPDATE=1 (LB -> PH1)", PHASE, {"update": 1},
           {**{pins[k]["Q"]: pattern[k] for k in range(n)}, **{pins[k]["SO"]: sr[k] for k in range(n)}})
    b.step(f"{tag} UPDATE=0", PHASE, {"update": 0}, {pins[k]["Q"]: pattern[k] for k in range(n)})
    b.step(f"{tag} D=response", PHASE, {f"d{k}": response[k] for k in range(n)},
           {pins[k]["Q"]: pattern[k] for k in range(n)})
    # CLK pulse: PH1 <- D. In the EC flop LB is also transparent (SCB | CLK) and takes LA = its own value.
    b.step(f"{tag} CLK=1 (captures D)", PHASE, {"clk": 1},
           {**{pins[k]["Q"]: response[k] for k in range(n)}, **{pins[k]["SO"]: sr[k] for k in range(n)}})
    b.step(f"{tag} CLK=0", PHASE, {"clk": 0}, {pins[k]["Q"]: response[k] for k in range(n)})
    if sd.spec.get("capture_from") == "PH1":
        # D moves on: CAPTURE must take PH1's captured value, not D
        b.step(f"{tag} D=!response", PHASE, {f"d{k}": 1 - response[k] for k in range(n)},
               {pins[k]["Q"]: response[k] for k in range(n)})
    b.step(f"{tag} CAPTURE=1 (-> LA)", PHASE, {"capture": 1},
           {**{pins[k]["Q"]: response[k] for k in range(n)}, **{pins[k]["SO"]: sr[k] for k in range(n)}})
    b.step(f"{tag} CAPTURE=0", PHASE, {"capture": 0}, {pins[k]["Q"]: response[k] for k in range(n)})
    # shift out: SCB first moves LA into LB, then SCA/SCB alternately
    sr[:] = list(response)
    b.step(f"{tag} shift-out 0: SCB=1", PHASE, {"scb": 1}, {pins[k]["SO"]: sr[k] for k in range(n)})
    b.step(f"{tag} shift-out 0: SCB=0", PHASE, {"scb": 0}, {pins[k]["SO"]: sr[k] for k in range(n)})
    qkeep = {pins[k]["Q"]: response[k] for k in range(n)}
    for i, bit in enumerate(fill):
        _shift(b, f"{tag} shift-out {i + 1}", bit, sr, pins, qkeep)


def check_test_mode(cell: str, netlist: Path, corner: str, cell_def: Path | None = None) -> ModeResult:
    """Test mode (Fig. 4) on one cell, both data polarities: shift in, UPDATE, CLK capture,
    CAPTURE, shift out; Q must not move during scan shifts (EC flop: Q follows PH1 alone)."""
    sd, b, _ = _flop_bench(cell, netlist, corner, "test", "test", cell_def=cell_def)
    r = ModeResult("test", cell, corner, Path(netlist))
    for b_ in (1, 0):
        _test_sequence(sd, b, 1, [b_], [1 - b_], [b_], f"pattern {b_}:")
    b.run(r)
    return r


def check_scan_chain(cell: str, netlist: Path, corner: str, n: int = 3,
                     cell_def: Path | None = None) -> ModeResult:
    """n cells chained SO -> SI in test mode: shift a pattern in, UPDATE, capture, shift out;
    every SO after every shift, every Q after UPDATE and capture."""
    if n < 2:
        raise TosError(f"{cell}/scan_chain", f"a chain needs 2 or more cells, n={n}")
    sd, b, _ = _flop_bench(cell, netlist, corner, "scan_chain", "test", n=n, cell_def=cell_def)
    r = ModeResult("scan_chain", cell, corner, Path(netlist))
    pattern = [(k + 1) % 2 for k in range(n)]         # 1 0 1 ...
    response = [1 - x if k % 3 != 2 else x for k, x in enumerate(pattern)]
    fill = [k % 2 for k in range(n)]
    _test_sequence(sd, b, n, pattern, response, fill, "chain:")
    b.run(r)
    return r


def check_economy(cell: str, netlist: Path, corner: str, nodes: dict[str, str] | None = None,
                  cell_def: Path | None = None) -> ModeResult:
    """Economy mode of the EC flop: normal cycles, then CAPTURE=0, SCB=1, TEST=1 (entered while
    CLK is high): Q still takes D at each rising edge, SO holds, and the scan half's nets
    (cell.yaml scan_nets) make no transition (no crossing of VDD/2, no excursion beyond
    LOW * VDD from their level); then back to normal mode, where Q and SO follow D again.

    `nodes`: {CDL net: node in `netlist`}; by default the CDL names if the netlist has them,
    else found with find_nets."""
    sd, b, _ = _flop_bench(cell, netlist, corner, "economy", "normal", kinds=("ecff",), cell_def=cell_def)
    nets = list(sd.spec.get("scan_nets") or [])
    if not nets:
        raise TosError(f"{cell}/economy", "cell.yaml lists no scan_nets")
    if nodes is None:
        have = _read_netlist(b.text, cell, str(netlist)).nodes
        nodes = {x: x for x in nets} if set(nets) <= have else find_nets(cell, netlist, nets)
    missing = [x for x in nets if x not in nodes]
    if missing:
        raise TosError(f"{cell}/economy", f"no node given for scan nets {missing}")
    p = _pins(1)[0]
    r = ModeResult("economy", cell, corner, Path(netlist))
    normal, eco = sd.mode("normal"), sd.mode("economy")

    def out(v, so=True):
        return {p["Q"]: v, **({p["SO"]: v} if so else {})}
    q = None
    for i, d in enumerate([1, 0, 1]):
        b.step(f"normal cycle {i}: CLK=0, D={d}", PHASE, {"clk": 0, "d0": d}, out(q))
        b.step(f"normal cycle {i}: CLK=1", PHASE, {"clk": 1}, out(d))
        q = d
    so = q
    b.step("enter economy (CLK=1): " + " ".join(f"{k}={v}" for k, v in eco.items()), PHASE,
           {k.lower(): v for k, v in eco.items()}, {p["Q"]: q, p["SO"]: so})
    t_eco = b.t
    data = [0, 0, 1, 0, 1, 1, 0, 1]
    for i, d in enumerate(data):
        b.step(f"economy cycle {i}: CLK=0, D={d}", PHASE, {"clk": 0, "d0": d}, {p["Q"]: q, p["SO"]: so})
        b.step(f"economy cycle {i}: CLK=1", PHASE, {"clk": 1}, {p["Q"]: d, p["SO"]: so})
        if i == 3:
            b.step(f"economy cycle {i}: CLK=1, D={1 - d} after the edge", PHASE, {"d0": 1 - d},
                   {p["Q"]: d, p["SO"]: so})
        q = d
    t_end = b.t
    b.step("back to normal (CLK=1): " + " ".join(f"{k}={v}" for k, v in normal.items()), PHASE,
           {k.lower(): v for k, v in normal.items()}, {p["Q"]: q})
    for i, d in enumerate([1 - q, q]):
        b.step(f"normal again cycle {i}: CLK=0, D={d}", PHASE, {"clk": 0, "d0": d}, {p["Q"]: q})
        b.step(f"normal again cycle {i}: CLK=1", PHASE, {"clk": 1}, out(d))
        q = d
    res = b.run(r)
    tt = res["time"]
    m = (tt > t_eco + SETTLE) & (tt < t_end)
    for net in nets:
        key = f"xdut0.{nodes[net]}".lower()
        w = res.get(key)
        if w is None:
            raise TosError(f"{cell}/economy/{corner}", f"no waveform for scan net {net} ({key})")
        y = w[m]
        cross = int(np.count_nonzero(np.diff(np.sign(y - b.vdd / 2)) != 0))
        exc = float(np.max(np.abs(y - y[0]))) if len(y) else 0.0
        r.transitions[net], r.excursion[net] = cross, exc
        r.checks += 1
        if cross or exc >= LOW * b.vdd:
            i = int(np.argmax(np.abs(y - y[0])))
            r.failures.append(
                f"{cell} {corner} economy, cycles 0-{len(data) - 1}: scan net {net} expected no "
                f"transition, seen {cross} transitions, excursion {exc:.3f} V (limit {LOW * b.vdd:.3g} V) "
                f"at {tt[m][i] * 1e9:.3f} ns")
    return r


# ---- hold sweep (issue 15) -------------------------------------------------------------------
@dataclass
class HoldResult:
    """Q after a capture of D = v with D going back to 1 - v at each delay after CLK's edge.

    delays: the sweep (s); q[v]: Q's level per delay (1, 0, or None between the logic
    thresholds); hold[v]: the smallest delay d of the sweep with Q == v at every delay >= d
    (None if the largest delay still fails); prev_kept[v]: delays where Q kept the previous value
    1 - v. checks/failures: the sweep's own preparing captures (Q = 1 - v before each measured
    edge); a failure there means the bench did not set up what it measures."""
    cell: str
    corner: str
    netlist: Path
    delays: list[float]
    q: dict[int, list[int | None]]
    hold: dict[int, float | None]
    prev_kept: dict[int, list[float]]
    checks: int = 0
    failures: list[str] = field(default_factory=list)
    trace: dict = field(default_factory=dict)

    @property
    def hold_time(self) -> float | None:
        """The larger hold of the two polarities (None if either has none within the sweep)."""
        if any(h is None for h in self.hold.values()):
            return None
        return max(self.hold.values())


def _fs(t: float) -> int:
    """Time in whole femtoseconds: delays and limits are compared on this integer grid, so that
    a limit computed as hold + 30e-12 in floating point lands on the sweep's 10 ps grid exactly."""
    return round(t * 1e15)


def _ps(t: float | None) -> str:
    return "none within the sweep" if t is None else f"{t * 1e12:.0f} ps"


def hold_sweep(cell: str, netlist: Path, corner: str, cell_def: Path | None = None) -> HoldResult:
    """Hold sweep of a flop (sff, ecff) in normal mode: for v in (1, 0) and each delay d of
    HOLD_DELAYS: a capture sets Q = 1 - v; D = v from the falling CLK edge (a full phase of
    set-up); CLK rises; D goes back to 1 - v at d after CLK (50 % to 50 %: both inputs have
    the same INPUT_RAMP at the cell's pins); Q is read from SETTLE after D's return to the next
    rising edge. One session, one transient for the whole sweep (2 x HOLD_DELAY_COUNT x 4 phases)."""
    sd, b, _ = _flop_bench(cell, netlist, corner, "hold", "normal", cell_def=cell_def)
    p = _pins(1)[0]
    q_node = p["Q"][0]
    b.max_step = HOLD_TMAX
    pre = ModeResult("hold", cell, corner, Path(netlist))
    reads: list[tuple[int, int, float, float]] = []   # v, index of d, t0, t1 of Q's read
    for v in (1, 0):
        for i, d in enumerate(HOLD_DELAYS):
            tag = f"D={v}, back to {1 - v} {d * 1e12:.0f} ps after CLK"
            b.step(f"{tag}: CLK=0, D={1 - v}", PHASE, {"clk": 0, "d0": 1 - v})
            b.step(f"{tag}: CLK=1 (captures D={1 - v}: Q={1 - v} before the measured edge)",
                   PHASE, {"clk": 1}, {p["Q"]: 1 - v})
            b.step(f"{tag}: CLK=0, D={v} (set-up of a full phase)", PHASE,
                   {"clk": 0, "d0": v}, {p["Q"]: 1 - v})
            t_edge = b.t
            if _fs(d) == 0:
                b.step(f"{tag}: CLK=1 and D={1 - v} together", PHASE, {"clk": 1, "d0": 1 - v})
            else:
                b.step(f"{tag}: CLK=1", d, {"clk": 1})
                b.step(f"{tag}: D={1 - v}", PHASE - d, {"d0": 1 - v})
            # read to the next rising edge: the next vector's first phase changes D only with CLK low
            reads.append((v, i, t_edge + d + SETTLE, t_edge + 2 * PHASE))
    # the last read runs into one more low phase
    b.step("end: CLK=0", PHASE, {"clk": 0})
    res = b.run(pre)
    tt, w, vdd = res["time"], res.get(q_node.lower()), b.vdd
    if w is None:
        raise TosError(b.where, f"no waveform for node {q_node}")
    q: dict[int, list[int | None]] = {1: [None] * len(HOLD_DELAYS), 0: [None] * len(HOLD_DELAYS)}
    for v, i, t0, t1 in reads:
        m = (tt > t0) & (tt < t1)
        y = np.concatenate([w[m], np.interp([t0, t1], tt, w)])
        q[v][i] = 1 if y.min() > HIGH * vdd else 0 if y.max() < LOW * vdd else None
    hold: dict[int, float | None] = {}
    for v in (1, 0):
        h = None
        for i in reversed(range(len(HOLD_DELAYS))):
            if q[v][i] != v:
                break
            h = HOLD_DELAYS[i]
        hold[v] = h
    prev = {v: [d for d, x in zip(HOLD_DELAYS, q[v]) if x == 1 - v] for v in (1, 0)}
    return HoldResult(cell, corner, Path(netlist), list(HOLD_DELAYS), q, hold, prev,
                      checks=pre.checks, failures=list(pre.failures), trace=pre.trace)


def check_hold(cell: str, netlist: Path, corner: str, limit: float,
               cell_def: Path | None = None) -> ModeResult:
    """Q never keeps the previous value when D was stable from set-up to hold: with D = v held
    from a phase before CLK's rising edge to at least `limit` (s) after it, Q must be v, for
    both polarities, at every sweep delay >= limit. The hold time found is reported in
    `figures` (hold_time, hold_1, hold_0, limit; s, None if beyond the sweep) and in each failure."""
    if _fs(limit) > _fs(HOLD_DELAYS[-1]):
        raise TosError(f"{cell}/hold/{corner}", f"limit {limit * 1e12:.3g} ps is beyond the sweep "
                                                f"(its largest delay is {_ps(HOLD_DELAYS[-1])})")
    h = hold_sweep(cell, netlist, corner, cell_def=cell_def)
    r = ModeResult("hold", cell, corner, Path(netlist), checks=h.checks, failures=list(h.failures),
                   trace=h.trace)
    r.figures = {"hold_time": h.hold_time, "hold_1": h.hold[1], "hold_0": h.hold[0], "limit": limit}
    found = (f"hold time found {_ps(h.hold_time)} (D=1: {_ps(h.hold[1])}, D=0: {_ps(h.hold[0])}), "
             f"limit {limit * 1e12:.0f} ps")
    for v in (1, 0):
        for d, x in zip(h.delays, h.q[v]):
            if _fs(d) < _fs(limit):
                continue
            r.checks += 1
            if x != v:
                seen = "kept the previous value" if x == 1 - v else "between the logic thresholds"
                r.failures.append(
                    f"{cell} {corner} hold, D={v} captured, back to {1 - v} {d * 1e12:.0f} ps after "
                    f"CLK: Q expected {v}, seen {'-' if x is None else x} ({seen}); {found}")
    return r
