"""Library views beyond LEF: Liberty (measured in ngspice), Verilog (Icarus vs SPICE), datasheets.

The full tables come from `make lib` (library/liberty/); these tests run a reduced 2x2 table on
the extracted netlists, check it for monotonic behaviour and against a direct ngspice
measurement, read the Liberty files with OpenSTA, time a small netlist of our cells, compare the
Verilog models with SPICE on the function bench's vectors, and check the datasheets.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import subprocess
import zlib
from contextlib import contextmanager
from pathlib import Path

import numpy as np
import pytest

from tolerant_sizer import flow, libflow, tech
from tolerant_sizer.errors import TosError
from tolerant_sizer.sim import characterize as C
from tolerant_sizer.sim.function import check_function
from tolerant_sizer.sim.ngspice import Session, deck_header
from tolerant_sizer.verify import magic
from tolerant_sizer.verify.tool import require
from tolerant_sizer.views import datasheet, liberty, verilog

REG = libflow.lib_cells()                                   # the registry's cells


def _in_library() -> list[str]:
    """Registry cells in the shipped tt Liberty (test_library_covers_registry asks for all)."""
    p = libflow.liberty_path("tt")
    if not p.is_file():
        return []
    have = {g.args[0] for g in liberty.read_liberty(p).find("cell")}
    return [c for c in REG if c in have]


LIBCELLS = _in_library()
KIND = {c: C.load_logic(c).kind for c in REG}
COMB = [c for c in REG if KIND[c] in ("comb", "celement")]
SEQ = [c for c in REG if c not in COMB]
# the flops with a CDL and cell.yaml but no Liberty yet (not laid out, or just entered the
# registry): their functional models are checked now, so the views are ready when they arrive
PENDING = [c for c in ("tos_sff_1", "tos_ecff_1", "tos_ecff_2") if flow.cdl_path(c).is_file()]
PENDING = [c for c in PENDING if c not in LIBCELLS]   # no Liberty yet: functional model only
WORK = flow.BUILD / "test_views"
SLEWS = [0.0531329, 0.282311]          # two of the kit's input slews (ns)
LOADS = [0.0013016700, 0.0229662000]   # two of the kit's load indices (pF)
VIO = [0.01]                           # one of the kit's constraint slews (ns): one-point setup/hold


def _digest(*parts) -> str:
    h = hashlib.sha1()
    for p in parts:
        h.update(p.read_bytes() if isinstance(p, Path) else str(p).encode())
    return h.hexdigest()[:12]


def _rc(cell: str) -> Path:
    """Extracted R+C netlist of a laid-out cell (into build/test_views/, keyed by the layout
    source, per test worker: parallel workers extract alike cells)."""
    src = flow.LAYOUT_DIR / f"{cell}.py"
    out = WORK / "rc" / f"{cell}.{_digest(src)}.{os.getpid()}"
    net = out / f"{cell}.rc.spice"
    if net.is_file():
        return net
    gds = flow.write_gds(cell, out=out / f"{cell}.gds")
    return magic.extract_rc(gds, cell, out)


def _netlist(cell: str) -> Path:
    return _rc(cell) if (flow.LAYOUT_DIR / f"{cell}.py").is_file() else flow.cdl_path(cell)


def _reduced(cell: str, corner: str, select=None, tag: str = "") -> dict:
    """Reduced characterization (2 slews x 2 loads, VIO for the constraint parts `select`
    keeps; none without it), cached in build/ by the netlist, the cell's definition and the
    characterization code."""
    net = _netlist(cell)
    key = _digest(net, flow.CELLS_DIR / cell / "cell.yaml", Path(C.__file__), SLEWS, LOADS, VIO, tag)
    out = WORK / "reduced" / f"{cell}_{corner}_{key}.json"
    if out.is_file():
        return json.loads(out.read_text())
    lg = C.load_logic(cell)
    rec = C.characterize(cell, net, corner, SLEWS, {o: LOADS for o in lg.outputs}, VIO,
                         source="reduced 2x2 test table", constraints=select is not None, select=select)
    rec["max_transition"] = 1.5
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_name(f"{out.name}.{os.getpid()}.part")
    part.write_text(json.dumps(rec))
    os.replace(part, out)   # atomic: parallel test workers may compute the same table
    return rec


def _sta(script: str, tmp: Path) -> str:
    require("sta")
    (tmp / "run.tcl").write_text(script + "\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp / "run.tcl")], capture_output=True,
                       text=True, timeout=120, cwd=tmp)
    return p.stdout + p.stderr


# ---------------------------------------------------------------- kit conventions
def test_kit_conventions_and_load_index():
    kit = libflow.kit_facts()
    libflow.check_conventions(kit)   # 50 % delays, 20-80 % slews, derate 1: as ours
    assert kit["slews"][0] == 0.01 and kit["slews"][-1] == 1.5 and len(kit["slews"]) == 7
    assert kit["vio"] == [0.01, 0.5, 1.5]
    # our load index rule reproduces the kit's own index for maj3_1 (read from the kit's Liberty)
    text = libflow.kit_liberty().read_text()
    i = text.index('cell ("sky130_fd_sc_hd__maj3_1")')
    m = re.search(r'cell_rise \("del_1_7_7"\) \{\s*index_1\("[^"]*"\);\s*index_2\("([^"]*)"\)', text[i:])
    kit_idx = [float(x) for x in m.group(1).split(",")]
    ours = libflow.load_index(kit["first_load"], kit_idx[-1])
    assert np.allclose(ours, kit_idx, rtol=1e-5)
    # max_capacitance from like output stages: drive 2 gets more than drive 1
    m1, refs1 = libflow.max_capacitance("tos_maj3_1", "X", kit)
    m2, _ = libflow.max_capacitance("tos_maj3_2", "X", kit)
    assert len(refs1) > 3 and m2 > 1.5 * m1


# ---------------------------------------------------------------- characterization
def _arc(rec, rel, pin):
    return next(a for a in rec["arcs"] if a["related"] == rel and a["pin"] == pin)


@pytest.mark.parametrize("cell", ["tos_maj3_1"])
def test_reduced_table_monotonic(cell):
    rec = _reduced(cell, "tt")
    assert rec["arcs"], "no timing arcs measured"
    for a in rec["arcs"]:
        for nm in ("rise", "fall"):
            if f"cell_{nm}" not in a:
                continue
            d, tr = np.array(a[f"cell_{nm}"]), np.array(a[f"{nm}_transition"])
            assert np.all(np.isfinite(d)) and np.all(d > 0) and np.all(d < 5), (a["related"], nm, d)
            assert np.all(np.diff(d, axis=1) > 0), f"{a['related']} {nm}: delay must grow with load {d}"
            assert np.all(np.diff(d, axis=0) > 0), f"{a['related']} {nm}: delay must grow with slew {d}"
            assert np.all(np.diff(tr, axis=1) > 0), f"{a['related']} {nm}: transition must grow with load {tr}"
    for p, v in rec["pins"].items():
        assert 0.3e-3 < v["capacitance"] < 20e-3, (p, v)   # 0.3-20 fF
    assert rec["leakage"] and all(0 < x["value"] < 1.0 for x in rec["leakage"])  # nW
    assert {a["sense"] for a in rec["arcs"]} == {"positive_unate"}


def test_celement_arcs_are_inverting():
    rec = _reduced("tos_cel2i_1", "tt")
    assert {(a["related"], a["pin"], a["sense"]) for a in rec["arcs"]} == \
        {("A", "Y", "negative_unate"), ("B", "Y", "negative_unate")}
    assert len(rec["leakage"]) == 6   # 4 input vectors + both held values for A != B
    assert rec["liberty"]["groups"][0]["type"] == "statetable"


def _direct_delay(cell: str, netlist: Path, pin: str, side: dict, out: str, slew: float, load: float):
    """Rise and fall delay of `pin` -> `out` with the other inputs at `side`: an own small deck,
    default ngspice options, 1 ps steps (independent of characterize's machinery)."""
    vdd = float(tech.CORNERS["tt"]["vdd"])
    text = netlist.read_text()
    ports = re.search(rf"(?m)^\.subckt\s+{cell}\s+(.*)$", text).group(1).split()
    tr = slew * 1e-9 / 0.6
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", out: "out", pin: "in"}
    for k, v in side.items():
        nodes[k] = "vdd" if v else "0"
    deck = "\n".join([f"* direct {cell}", deck_header("tt", set(re.findall(r"sky130_fd_pr__\w+", text))), text,
                      "Vdd vdd 0 {vdd}", f"Vin in 0 pwl(0 0 2n 0 {2e-9 + tr:.6g} {vdd} 8n {vdd} {8e-9 + tr:.6g} 0)",
                      f"Cl out 0 {load * 1e-12:.6g}", f"X1 {' '.join(nodes[p] for p in ports)} {cell}"])
    with Session(deck, f"{cell}/direct") as s:
        r = s.run_tran(1e-12, 14e-9, max_step=1e-12)
    t, vi, vo = r["time"], r["in"], r["out"]

    def cross(y, t0, t1):
        s_ = y - vdd / 2
        i = np.nonzero((s_[:-1] < 0) != (s_[1:] < 0))[0]
        ts = [t[k] + s_[k] / (s_[k] - s_[k + 1]) * (t[k + 1] - t[k]) for k in i]
        ts = [x for x in ts if t0 <= x <= t1]
        return ts[-1]
    rise = cross(vo, 2e-9, 8e-9) - cross(vi, 2e-9, 8e-9)
    fall = cross(vo, 8e-9, 14e-9) - cross(vi, 8e-9, 14e-9)
    return rise, fall


def test_table_point_agrees_with_direct_measurement():
    cell = "tos_maj3_1"
    rec = _reduced(cell, "tt")
    a = _arc(rec, "A", "X")
    # the table holds the worst of the sensitising conditions (B != C)
    got = [_direct_delay(cell, _rc(cell), "A", side, "X", SLEWS[1], LOADS[1])
           for side in ({"B": 1, "C": 0}, {"B": 0, "C": 1})]
    rise = max(g[0] for g in got) * 1e9
    fall = max(g[1] for g in got) * 1e9
    assert a["cell_rise"][1][1] == pytest.approx(rise, rel=0.15)
    assert a["cell_fall"][1][1] == pytest.approx(fall, rel=0.15)


def _lat2p_select(p: str) -> bool:
    return p.startswith(("constraint:D1:C1:", "mpw:C1:"))


def test_latch_constraints_and_pulse_width(tmp_path):
    """Setup, hold and min pulse width of the latch on its R+C netlist (one table point):
    physical relations that a wrong search or a wrong walk breaks, and OpenSTA reads them."""
    rec = _reduced("tos_lat2p_1", "tt", _lat2p_select, "lat2p")
    con = [c for c in rec["constraints"] if c["pin"] == "D1"]
    assert len(con) == 1 and con[0]["related"] == "C1" and con[0]["edge"] == "falling"
    for nm in ("rise", "fall"):
        su, ho = con[0]["setup"][nm][0][0], con[0]["hold"][nm][0][0]
        # the window in which D1 must be stable has a positive width and sits around the edge
        assert su + ho > 0.005, (nm, su, ho)
        assert -1.0 < su < 1.0 and -1.0 < ho < 1.0, (nm, su, ho)
    mpw = rec["min_pulse_width"]
    assert set(mpw) == {"C1"} and set(mpw["C1"]) == {"high"}      # a low pulse of C1 changes nothing
    assert C.ramp(VIO[0]) * 1e9 - 1e-6 <= mpw["C1"]["high"][0] < 1.0
    # longer than the latch's own C1 -> Q delay would be implausible: a pulse must only open it
    path = WORK / f"lat2p_{os.getpid()}.lib"
    liberty.write_liberty([rec], {**tech.CORNERS["tt"], "name": "tt"}, libflow.kit_facts(), path)
    lib = liberty.read_liberty(path)
    c = lib.one("cell", "tos_lat2p_1")
    assert c.one("latch").attrs["enable"] == "C1|C2"
    types = {t.attrs["timing_type"] for p in c.find("pin") for t in p.find("timing")}
    assert {"setup_falling", "hold_falling", "min_pulse_width", "rising_edge"} <= types, types
    out = _sta(f"read_liberty {path}\nreport_lib_cell tos__tt_025C_1v80/tos_lat2p_1", tmp_path)
    assert not _no_warnings(out), out
    assert re.search(r"C1 -> C1\s+width", out), out


def _sff_deck(net: Path, load: float, events_d: str, events_c: str, corner: str = "tt"):
    """A direct deck of tos_sff_1 in normal mode (independent of characterize's machinery)."""
    cell = "tos_sff_1"
    text = net.read_text()
    ports = re.search(rf"(?m)^\.subckt\s+{cell}\s+(.*)$", text).group(1).split()
    static = C.load_logic(cell).modes["normal"]
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "D": "d", "CLK": "clk",
             "Q": "q", "SO": "so", "SI": "0"}
    nodes.update({p: ("vdd" if v else "0") for p, v in static.items()})
    # KLU: the sparse solver only (the same time points, 3x faster on the R+C netlist)
    return "\n".join([f"* direct {cell}", deck_header(corner, set(re.findall(r"sky130_fd_pr__\w+", text))), text,
                      ".options klu", "Vdd vdd 0 {vdd}", f"Vd d 0 {events_d}", f"Vc clk 0 {events_c}",
                      f"Cq q 0 {load * 1e-12:.6g}", f"Cso so 0 {load * 1e-12:.6g}",
                      f"X1 {' '.join(nodes[p] for p in ports)} {cell}"])


def _cross(t, y, level, t0, t1, last=False):
    s_ = y - level
    i = np.nonzero((s_[:-1] < 0) != (s_[1:] < 0))[0]
    ts = [t[k] + s_[k] / (s_[k] - s_[k + 1]) * (t[k + 1] - t[k]) for k in i]
    ts = [x for x in ts if t0 <= x <= t1]
    return (ts[-1] if last else ts[0]) if ts else None


@pytest.mark.parametrize("cell", ["tos_sff_1"])
def test_flop_clk_to_q_and_setup_match_direct(cell):
    """tos_sff_1 (R+C netlist once laid out, its CDL until then): clk-to-Q and setup of the
    characterization within 15 % of an own direct ngspice measurement at one table point."""
    rec = _reduced(cell, "tt", lambda p: p.startswith("constraint:D:CLK:"), "dclk")
    net = Path(rec["netlist"])   # the netlist the record was measured on
    vdd = float(tech.CORNERS["tt"]["vdd"])
    # clk-to-Q at slew SLEWS[1], load LOADS[1]: capture 0, then 1 (rise), then 0 (fall)
    trc = SLEWS[1] * 1e-9 / 0.6
    clk = (f"pwl(0 0 1n 0 {1e-9 + trc:.6g} {vdd} 2n {vdd} {2e-9 + trc:.6g} 0 4n 0 {4e-9 + trc:.6g} {vdd} "
           f"6n {vdd} {6e-9 + trc:.6g} 0 9n 0 {9e-9 + trc:.6g} {vdd})")
    d = f"pwl(0 0 2.5n 0 2.51n {vdd} 7n {vdd} 7.01n 0)"
    # 2 ps steps (the tool notes: 1 ps moves a flop's delay by under 0.5 ps at 4x the time);
    # the timeout is a hang guard for a loaded machine, not a figure
    with Session(_sff_deck(net, LOADS[1], d, clk), f"{cell}/direct clk-q", timeout=900) as s:
        r = s.run_tran(1e-12, 12e-9, max_step=2e-12)
    t = r["time"]
    rise = _cross(t, r["q"], vdd / 2, 4e-9, 6e-9) - _cross(t, r["clk"], vdd / 2, 4e-9, 6e-9)
    fall = _cross(t, r["q"], vdd / 2, 9e-9, 12e-9) - _cross(t, r["clk"], vdd / 2, 9e-9, 12e-9)
    a = next(a for a in rec["arcs"] if a["related"] == "CLK" and a["pin"] == "Q")
    assert a["type"] == "rising_edge"
    assert a["cell_rise"][1][1] == pytest.approx(rise * 1e9, rel=0.15)
    assert a["cell_fall"][1][1] == pytest.approx(fall * 1e9, rel=0.15)
    # setup of a rising D at clock and data slew VIO[0]: own bisection of the data edge against
    # a clock edge at 4 ns (Q 0 before), pass = Q ends high and crosses at most 10 % later
    # than with the data 1 ns early
    tr = VIO[0] * 1e-9 / 0.6
    tc = 4e-9
    clk = f"pwl(0 0 1n 0 {1e-9 + tr:.6g} {vdd} 2n {vdd} {2e-9 + tr:.6g} 0 {tc:.6g} 0 {tc + tr:.6g} {vdd})"
    load = C.part_load({"Q": LOADS})     # the constraint parts' load
    d = f"pwl(0 0 {{td}} 0 {{td+{tr:.6g}}} {vdd})"
    setup = _direct_boundary(_sff_deck(net, load, d, clk) + "\n.param td=3n\n",
                             f"{cell}/direct setup", lambda x: ("td", tc - x), tc, vdd)
    con = next(c for c in rec["constraints"] if c["pin"] == "D" and c["related"] == "CLK")
    assert con["setup"]["rise"][0][0] == pytest.approx(setup * 1e9, rel=0.15)
    # hold of a falling D (the Liberty's hold fall_constraint: D falls after the clock edge
    # that must capture its 1): D rises at 2.5 ns, Q 0 before the clock edge at tc, D falls
    # `hold` after it
    d = f"pwl(0 0 2.5n 0 {2.5e-9 + tr:.6g} {vdd} {{tf}} {vdd} {{tf+{tr:.6g}}} 0)"
    hold = _direct_boundary(_sff_deck(net, load, d, clk) + "\n.param tf=5n\n",
                            f"{cell}/direct hold", lambda x: ("tf", tc + x), tc, vdd)
    assert con["hold"]["fall"][0][0] == pytest.approx(hold * 1e9, abs=max(0.005, 0.15 * abs(hold * 1e9)))


def _direct_boundary(deck: str, name: str, param, tc: float, vdd: float) -> float:
    """Own bisection of a data edge's offset x (s; +1 ns passes, -0.5 ns must fail) in a direct
    deck whose parameter param(x) = (name, value) places the edge around a clock edge at tc
    (Q 0 before it, 1 captured): pass = Q high 2.5 ns after tc and crossing at most 10 % later
    after the clock than with x = 1 ns. Returns the last passing offset."""
    with Session(deck, name, timeout=900) as s:
        def run(x):
            s.alterparam(*param(x))
            r = s.run_tran(1e-12, 7e-9, max_step=2e-12)
            t, q = r["time"], r["q"]
            tq = _cross(t, q, vdd / 2, tc - 1e-9, 7e-9, last=True)
            tck = _cross(t, r["clk"], vdd / 2, tc - 1e-12, 7e-9)
            return float(np.interp(tc + 2.5e-9, t, q)) > 0.8 * vdd, (None if tq is None else tq - tck)
        ok, ref = run(1e-9)
        assert ok and ref and ref > 0
        good, bad = 1e-9, -0.5e-9
        assert not run(bad)[0]
        while good - bad > 1e-12:
            mid = (good + bad) / 2
            ok, dq = run(mid)
            if ok and dq is not None and dq <= 1.1 * ref:
                good = mid
            else:
                bad = mid
    return good


DIRECT_TMAX = 5e-12      # time step of the direct constraint bench: push-out within 0.3 % of 2 ps runs
#                          at tos_sff_1's hold boundary (measured; 10 ps is 1.2 % off)
DIRECT_TOL = (2e-3, 0.05)  # ns, relative: a shipped constraint within the larger of the two of the boundary


@contextmanager
def _direct_constraint(net: Path, corner: str, kind: str, edge: str, slew_c: float, slew_d: float, load: float):
    """Own bench of one tos_sff_1 setup or hold entry (independent of characterize: own decks,
    no walk, no .ic restart), returning passes(x): x ns is the entry's value (setup: the data's
    50 % point x before the clock's, hold: x after it). CLK captures the old value at 0.5 ns and
    falls at 3.5 ns; the measured edge rises at 10 ns. Setup: D goes old -> new x before it. Hold:
    D goes to new at 6.5 ns and back to old x after it. Passes: Q ends at the new value and its
    crossing comes at most 10 % (the Liberty's violation_delay_degrade_pct) later after the
    clock's 50 % point than with the data edge 3.5 ns on the passing side (whose Q must show the
    old value before the edge)."""
    vdd = float(tech.CORNERS[corner]["vdd"])
    trc, trd = slew_c * 1e-9 / 0.6, slew_d * 1e-9 / 0.6
    new = (1 if edge == "rise" else 0) if kind == "setup" else (0 if edge == "rise" else 1)
    old, tc = 1 - new, 10e-9
    c50 = tc + trc / 2
    clk = (f"pwl(0 0 0.5n 0 {0.5e-9 + trc:.6g} {vdd} 3.5n {vdd} {3.5e-9 + trc:.6g} 0 "
           f"{tc:.6g} 0 {tc + trc:.6g} {vdd})")
    lv = {0: "0", 1: f"{vdd}"}
    if kind == "setup":
        d = f"pwl(0 {lv[old]} {{{c50 - trd / 2:.6g}-x}} {lv[old]} {{{c50 + trd / 2:.6g}-x}} {lv[new]})"
    else:
        d = (f"pwl(0 {lv[old]} 6.5n {lv[old]} {6.5e-9 + trd:.6g} {lv[new]} "
             f"{{{c50 - trd / 2:.6g}+x}} {lv[new]} {{{c50 + trd / 2:.6g}+x}} {lv[old]})")
    stop = tc + trc + trd + 5.5e-9
    with Session(_sff_deck(net, load, d, clk, corner) + "\n.param x=3.5n\n", f"tos_sff_1/direct {kind} {edge}",
                 timeout=900) as s:

        def run(x):
            """(Q before the edge, Q at the end, its last crossing after the clock's) for x s."""
            s.alterparam("x", x)
            r = s.run_tran(1e-12, stop, max_step=DIRECT_TMAX)
            t, y = r["time"], r["q"]
            tq = _cross(t, y, vdd / 2, tc, stop, last=True)
            return (float(np.interp(tc, t, y)), float(np.interp(stop - 1e-12, t, y)),
                    None if tq is None else tq - _cross(t, r["clk"], vdd / 2, tc, stop))

        def ends_new(y):
            return y > 0.8 * vdd if new else y < 0.2 * vdd
        before, end, ref = run(3.5e-9)
        assert abs(before - old * vdd) < 0.02 * vdd and ends_new(end) and ref, \
            f"direct {kind} {edge} ({corner}): the reference run fails (Q {before:.3f} V before, {end:.3f} V after)"

        def passes(x_ns):
            _, end, dq = run(x_ns * 1e-9)
            return ends_new(end) and dq is not None and dq <= 1.1 * ref
        yield passes


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("kind,edge", [pytest.param(k, e, marks=pytest.mark.brief("liberty_entry", subject=f"{k}_rising_data_{e}"))
                                       for k, e in (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))])
def test_flop_constraint_at_slow_clock_matches_direct(corner, kind, edge):
    """Issue 47: tos_sff_1's shipped setup and hold at the slowest clock and the fastest data slew
    of the tables (where a slow clock edge meets a fast data edge), at both shipped corners,
    against _direct_constraint: the value moved by the tolerance to the safe side (later revert,
    earlier data) must pass there and moved to the unsafe side must fail. An optimistic value, a
    factor of 2, a swapped edge (rise for fall) or sense (setup for hold) fails."""
    cell = "tos_sff_1"
    p = libflow.liberty_path(corner)
    assert p.is_file(), f"{p} is missing"
    lib = liberty.read_liberty(p)
    pin = next(g for g in lib.one("cell", cell).find("pin") if g.args == ["D"])
    tg = [t for t in pin.find("timing") if t.attrs.get("timing_type") == f"{kind}_rising"
          and t.attrs.get("related_pin") == "CLK"]
    assert len(tg) == 1, f"{p}: {cell}/D has {len(tg)} {kind}_rising groups related to CLK"
    table = f"{edge}_constraint"
    clock_slews, data_slews = tg[0].index(table, 1), tg[0].index(table, 2)
    value = float(tg[0].table(table)[-1][0])       # the slowest clock, the fastest data
    tol = max(DIRECT_TOL[0], DIRECT_TOL[1] * abs(value))
    load = C.part_load(libflow.cell_loads(cell, libflow.kit_facts())[2])
    with _direct_constraint(_rc(cell), corner, kind, edge, clock_slews[-1], data_slews[0], load) as passes:
        safe, unsafe = passes(value + tol), passes(value - tol)
    where = (f"{cell} D {kind}_rising {table} at CLK slew {clock_slews[-1]} ns, D slew {data_slews[0]} ns "
             f"({corner}): shipped {value:.4f} ns")
    assert safe, f"{where}: the direct bench fails at {value + tol:.4f} ns (the shipped value is optimistic)"
    assert not unsafe, f"{where}: the direct bench passes at {value - tol:.4f} ns (the shipped value is too large)"


# ---------------------------------------------------------------- Liberty + OpenSTA
@pytest.fixture(scope="module")
def reduced_libs():
    kit = libflow.kit_facts()
    out = {}
    for corner in ("tt", "ss"):
        recs = [_reduced(c, corner) for c in COMB]
        path = WORK / f"tos_reduced_{corner}.lib"
        liberty.write_liberty(recs, {**tech.CORNERS[corner], "name": corner}, kit, path,
                              ["reduced 2x2 test tables"])
        out[corner] = (path, recs)
    return out


def test_liberty_round_trip(reduced_libs):
    path, recs = reduced_libs["tt"]
    lib = liberty.read_liberty(path)
    assert lib.args[0] == "tos__tt_025C_1v80"
    for r in recs:
        c = lib.one("cell", r["cell"])
        for a in r["arcs"]:
            t = next(t for t in c.one("pin", a["pin"]).find("timing") if t.attrs["related_pin"] == a["related"])
            for nm in ("rise", "fall"):
                if f"cell_{nm}" in a:
                    assert np.allclose(t.table(f"cell_{nm}"), a[f"cell_{nm}"], rtol=1e-8, atol=1e-9)
            assert t.index("cell_rise" if "cell_rise" in a else "cell_fall", 1) == pytest.approx(SLEWS)
        assert len(c.find("leakage_power")) == len(r["leakage"])
        assert c.one("pin", "A").attrs["direction"] == "input"


def test_liberty_merge_equals_full_write(reduced_libs):
    """libflow lib --cell C --merge: a group re-measured or added by merging gives the library the
    writer gives for all the cells at once (the other groups untouched)."""
    _, recs = reduced_libs["tt"]
    assert len(recs) >= 2
    kit, corner = libflow.kit_facts(), {**tech.CORNERS["tt"], "name": "tt"}

    def text(rs):
        rs = sorted(rs, key=lambda r: r["cell"])
        return liberty.liberty_text(rs, corner, kit, [f"{r['cell']}: {r['source']}" for r in rs])
    new = json.loads(json.dumps(recs[0]))
    new["source"] += " (re-measured)"
    new["leakage"][0]["value"] *= 1.01
    assert liberty.merge_liberty(text(recs), text([new]), None) == text([new, *recs[1:]])
    assert liberty.merge_liberty(text(recs[1:]), text(recs[:1]), None) == text(recs)


def _no_warnings(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if re.search(r"warning|error", ln, re.I)]


def test_sta_reads_reduced_liberty_without_warning(reduced_libs, tmp_path):
    for corner, (path, _) in reduced_libs.items():
        lib = f"tos__{tech.CORNERS[corner]['liberty']}"
        out = _sta(f"read_liberty {path}\n" + "\n".join(f"report_lib_cell {lib}/{c}" for c in COMB), tmp_path)
        assert not _no_warnings(out), out
        assert all(f"Cell {c}" in out for c in COMB), out


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_reads_library_liberty_without_warning(corner, tmp_path):
    path = libflow.liberty_path(corner)
    assert path.is_file(), f"{path} missing: run 'make lib'"
    lib_name = path.stem
    out = _sta(f"read_liberty {path}\n" + "\n".join(f"report_lib_cell {lib_name}/{c}" for c in LIBCELLS),
               tmp_path)
    assert not _no_warnings(out), out
    assert LIBCELLS, f"no registry cell in {path}"
    for c in LIBCELLS:
        assert f"Cell {c}" in out, f"{c} not in {path}"


NETLIST = """module top (a, b, c, y);
  input a, b, c;
  output y;
  wire n1, n2, n3;
  tos_maj3_1 u1 (.A(a), .B(b), .C(c), .X(n1));
  tos_cel2i_1 u2 (.A(n1), .B(n1), .Y(n2));
  tos_maj3_2 u3 (.A(n2), .B(b), .C(c), .X(n3));
  tos_cel2i_2 u4 (.A(n3), .B(n3), .Y(y));
endmodule
"""


def _report_checks(lib: Path, tmp: Path) -> tuple[str, list[float], float]:
    (tmp / "top.v").write_text(NETLIST)
    out = _sta("\n".join([f"read_liberty {lib}", f"read_verilog {tmp / 'top.v'}", "link_design top",
                          "create_clock -name vclk -period 10", "set_input_delay 0 -clock vclk [all_inputs]",
                          "set_output_delay 0 -clock vclk [all_outputs]", "set_load 0.005 [all_outputs]",
                          "set_input_transition 0.05 [all_inputs]",
                          "report_checks -path_delay max -digits 4 -from [get_ports a]"]), tmp)
    incr = [float(m.group(1)) for m in re.finditer(r"^\s*(-?[\d.]+)\s+[\d.]+\s+[\^v]\s+u\d/", out, re.M)]
    arr = re.search(r"^\s*([\d.]+)\s+data arrival time", out, re.M)
    return out, incr, float(arr.group(1)) if arr else math.nan


def test_report_checks_gives_sane_delays(reduced_libs, tmp_path):
    for corner, (path, recs) in reduced_libs.items():
        out, incr, arrival = _report_checks(path, tmp_path)
        assert not _no_warnings(out), out
        assert len(incr) == 4, out                       # one increment per cell on the path
        assert all(0.02 < d < 2.0 for d in incr), incr    # ns: positive, finite, plausible
        assert arrival == pytest.approx(sum(incr), abs=2e-3)
    tt = _report_checks(reduced_libs["tt"][0], tmp_path)[2]
    ss = _report_checks(reduced_libs["ss"][0], tmp_path)[2]
    assert ss > 1.2 * tt, (tt, ss)                       # the slow corner is slower


# ---------------------------------------------------------------- Verilog vs SPICE
def _iverilog(tb: str, vfile: Path, name: str, defines=()) -> str:
    require("iverilog", "vvp")
    d = WORK / "verilog" / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "tb.v").write_text(tb)
    cmd = ["iverilog", "-g2012", "-gspecify", *[f"-D{x}" for x in defines], "-o", str(d / "sim"),
           str(d / "tb.v"), str(vfile)]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(d / "sim")], capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


def _testbench(cell: str, vectors: list[dict], power: bool) -> str:
    lg = C.load_logic(cell)
    ins, outs = lg.inputs, lg.outputs
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    if power:
        conn += ", .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)"
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};",
             f"  {cell} dut ({conn});", "  initial begin"]
    for k, v in enumerate(vectors):
        lines.append("    " + " ".join(f"{p} = 1'b{v[p]};" for p in ins) + " #20;")
        lines.append(f'    $display("V {k} ' + " ".join(f"{o}=%b" for o in outs) + '", ' + ", ".join(outs) + ");")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def _parse_vvp(out: str) -> dict[int, dict[str, str]]:
    res = {}
    for m in re.finditer(r"^V (\d+) (.*)$", out, re.M):
        res[int(m.group(1))] = dict(x.split("=") for x in m.group(2).split())
    return res


@pytest.fixture(scope="module")
def tos_v():
    """The shipped library/verilog/tos.v: what a user loads is what is simulated
    (tests/test_regenerated.py checks that it is what the writer makes of the tt Liberty)."""
    assert libflow.VERILOG.is_file(), f"{libflow.VERILOG} missing: run 'make verilog'"
    return libflow.VERILOG


@pytest.mark.views("library/verilog/*")
@pytest.mark.parametrize("corner", libflow.SHIPPED)
@pytest.mark.parametrize("cell", [c for c in COMB if c in LIBCELLS])
def test_verilog_matches_spice_function_bench(cell, corner, tos_v):
    """The shipped model against the function bench on the extracted R+C netlist, at each
    shipped corner: every vector's output level."""
    rc = _rc(cell)
    fr = check_function(cell, rc, corner)
    vdd = float(tech.CORNERS[corner]["vdd"])
    spice = {}
    for v in fr.vectors:
        spice[v.index] = {o: ("1" if lo > 0.8 * vdd else "0" if hi < 0.2 * vdd else "x")
                          for o, (lo, hi) in v.seen.items()}
    vecs = [v.inputs for v in fr.vectors]
    for power in (False, True):
        got = _parse_vvp(_iverilog(_testbench(cell, vecs, power), tos_v, f"{cell}_{corner}_{int(power)}",
                                   ["USE_POWER_PINS"] if power else []))
        assert len(got) == len(vecs)
        bad = [(k, spice[k], got[k]) for k in spice if spice[k] != got[k]]
        assert not bad, f"{cell}: Verilog differs from SPICE at {bad[:5]}"


def _replay_tb(cell: str, trace: dict, power: bool) -> tuple[str, list[tuple[int, int, int]]]:
    """A testbench that applies a mode bench's input events at their times and samples the
    checked outputs at the start and end of every check window. Returns the text and
    [(check index, sample index, SPICE level)] of the samples."""
    lg = C.load_logic(cell)
    conn = trace["instances"][0]
    port_of = {n: p for p, n in conn.items() if lg.ports.get(p) in ("input", "output")}
    ev, samples = [], []
    init = []
    for p in lg.inputs:
        evs = trace["events"][conn[p]]
        init.append(f"{p} = 1'b{evs[0][1]};")
        ev += [(round(t * 1e12), 0, f"{p} = 1'b{v};") for t, v in evs[1:]]
    for k, (n, shown, want, t0, t1, label, seen) in enumerate(trace["checks"]):
        if n not in port_of or lg.ports[port_of[n]] != "output":
            continue
        for j, t in enumerate((t0, t1 - 1e-12)):
            ev.append((round(t * 1e12), 1, f'$display("S {k} {j} %b", {port_of[n]});'))
            samples.append((k, j, seen))
    ev.sort(key=lambda e: (e[0], e[1]))
    conn_v = ", ".join(f".{p}({p})" for p in lg.inputs + lg.outputs)
    if power:
        conn_v += ", .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)"
    lines = ["`timescale 1ps/1ps", "module tb;", f"  reg {', '.join(lg.inputs)};", f"  wire {', '.join(lg.outputs)};",
             f"  {cell} dut ({conn_v});", "  initial begin", "    " + " ".join(init)]
    now = 0
    for t, _, stmt in ev:
        if t > now:
            lines.append(f"    #(64'd{t - now});")
            now = t
        lines.append(f"    {stmt}")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines), samples


def _replay(cell: str, net: Path, vfile: Path, tag: str, corner: str = "tt"):
    """Each single-instance mode bench of the cell in SPICE at `corner` (it must pass), then the
    same events on the Verilog model, with and without power pins: every sample must equal
    SPICE's level."""
    benches = [b for b in flow.function_checks(cell) if b != "chain"]
    assert benches
    for b in benches:
        r = flow.run_function_check(b, cell, net, corner)
        assert r.ok, r.failures[:3]
        for power in (False, True):
            tb, samples = _replay_tb(cell, r.trace, power)
            assert len(samples) >= 8, f"{cell} {b}: only {len(samples)} samples"
            got = {}
            for m in re.finditer(r"^S (\d+) (\d+) (\S+)$",
                                 _iverilog(tb, vfile, f"{tag}_{b}_{int(power)}",
                                           ["USE_POWER_PINS"] if power else []), re.M):
                got[(int(m.group(1)), int(m.group(2)))] = m.group(3)
            bad = [(k, j, r.trace["checks"][k][5], seen, got.get((k, j))) for k, j, seen in samples
                   if got.get((k, j)) != str(seen)]
            assert not bad, f"{cell} {b}: (check, sample, step, SPICE, Verilog) differ: {bad[:5]}"


@pytest.mark.views("library/verilog/*")
@pytest.mark.parametrize("corner", libflow.SHIPPED)
@pytest.mark.parametrize("cell", [c for c in SEQ if c in LIBCELLS])
def test_verilog_matches_spice_mode_benches(cell, corner, tos_v):
    """Sequential registry cells: their mode benches on the extracted R+C netlist at each
    shipped corner vs the shipped model in Icarus."""
    _replay(cell, _rc(cell), tos_v, f"{cell}_{corner}", corner)


@pytest.mark.parametrize("cell", PENDING)
def test_verilog_model_of_pending_cell_matches_spice(cell):
    """Cells without a Liberty yet: the functional model against the mode benches on the
    extracted R+C netlist (on the CDL while the cell has no layout), so the model is right when
    the cell is characterized."""
    vfile = WORK / "verilog" / f"{cell}_functional.v"
    vfile.parent.mkdir(parents=True, exist_ok=True)
    vfile.write_text(verilog.module_text(cell, None))
    _replay(cell, _netlist(cell), vfile, f"pending_{cell}")


def test_verilog_power_pins_off_gives_x(tos_v):
    tb = "\n".join(["`timescale 1ns/1ps", "module tb;", "  reg A, B, C; wire X;",
                    "  tos_maj3_1 dut (.A(A), .B(B), .C(C), .X(X), .VPWR(1'b0), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));",
                    '  initial begin A = 1; B = 1; C = 0; #20; $display("V 0 X=%b", X); $finish; end', "endmodule", ""])
    assert _parse_vvp(_iverilog(tb, tos_v, "pwr_off", ["USE_POWER_PINS"]))[0]["X"] == "x"


def test_verilog_specify_delay_is_the_liberty_one(tos_v):
    """With specify, X follows A after the tt Liberty's delay at the stated table point."""
    lib = liberty.read_liberty(libflow.liberty_path("tt"))
    t = next(t for t in lib.one("cell", "tos_maj3_1").one("pin", "X").find("timing") if t.attrs["related_pin"] == "A")
    want = t.table("cell_rise")[verilog.SPEC_SLEW][verilog.SPEC_LOAD]
    tb = "\n".join(["`timescale 1ns/1ps", "module tb;", "  reg A, B, C; wire X; real t0;",
                    "  tos_maj3_1 dut (.A(A), .B(B), .C(C), .X(X));",
                    "  initial begin A = 0; B = 1; C = 0; #20; t0 = $realtime; A = 1; @(posedge X);",
                    '    $display("V 0 d=%0.4f", $realtime - t0); $finish; end', "endmodule", ""])
    got = float(_parse_vvp(_iverilog(tb, tos_v, "specify"))[0]["d"])
    assert got == pytest.approx(want, abs=1.5e-3)


# ---------------------------------------------------------------- datasheets
def _pdf_text(path: Path) -> bytes:
    data = path.read_bytes()
    text = data
    for m in re.finditer(rb"stream\r?\n(.*?)\r?\nendstream", data, re.S):
        try:
            text += zlib.decompress(m.group(1))
        except zlib.error:
            pass
    return text


def _says_what_is_missing(cell: str, text: bytes) -> None:
    """A figure the page cannot show yet is named as not yet measured; one it can is shown."""
    if (datasheet.SIZING / f"{cell}.csv").is_file():
        assert b"sizing trajectory" in text
    else:
        assert b"Sizing trajectory: not yet measured" in text
    if C.load_logic(cell).kind in ("sff", "ecff"):
        hl = datasheet.hardening_lines(cell)
        if hl:
            assert b"Charge injection" in text and b"x Q0" in text   # the report's summary, per corner
        else:
            assert b"not yet measured for " + cell.encode() in text


@pytest.mark.views("library/*")
def test_library_covers_registry():
    """Every registry cell is in both shipped Liberty files, in tos.v and has a datasheet
    (a cell that just entered the registry fails here until `make` has characterized it)."""
    missing = []
    for corner in ("tt", "ss"):
        p = libflow.liberty_path(corner)
        have = {g.args[0] for g in liberty.read_liberty(p).find("cell")} if p.is_file() else set()
        missing += [f"{c} not in {p.name}" for c in REG if c not in have]
    v = libflow.VERILOG.read_text() if libflow.VERILOG.is_file() else ""
    missing += [f"{c} not in tos.v" for c in REG if f"module {c} (" not in v]
    missing += [f"no datasheet for {c}" for c in REG if not (libflow.DATASHEETS / f"{c}.pdf").is_file()]
    # measured on the layout the registry holds now (the Liberty names its layout source)
    text = libflow.liberty_path("tt").read_text() if libflow.liberty_path("tt").is_file() else ""
    missing += [f"{c} in the Liberty is not from {libflow.layout_digest(c)}" for c in REG
                if (flow.LAYOUT_DIR / f"{c}.py").is_file() and libflow.layout_digest(c) not in text]
    assert not missing, "library views behind the registry (run make): " + "; ".join(missing)


@pytest.mark.parametrize("cell", LIBCELLS)
def test_datasheet_one_page_with_name(cell):
    path = libflow.DATASHEETS / f"{cell}.pdf"
    assert path.is_file(), f"{path} missing: run 'make datasheets'"
    assert datasheet.pdf_pages(path) == 1
    text = _pdf_text(path)
    assert f"({cell})".encode() in text, "cell name not drawn on the page"
    assert b"energy per cycle tt at activity 0.25" in text
    _says_what_is_missing(cell, text)
    assert path.stat().st_size < 400_000


def test_datasheet_writer_one_page(reduced_libs, tmp_path):
    libs = {k: v[0] for k, v in reduced_libs.items()}
    p = datasheet.write_datasheet("tos_maj3_1", libs, _rc("tos_maj3_1").parent / "tos_maj3_1.gds", tmp_path / "d.pdf")
    assert datasheet.pdf_pages(p) == 1
    text = _pdf_text(p)
    assert b"(tos_maj3_1)" in text and b"setup" not in text   # no flop-only fields for a gate
    assert b"Charge injection" not in text
    _says_what_is_missing("tos_maj3_1", text)


def test_datasheet_of_a_flop_one_page(tmp_path):
    """A flop's page (from its reduced tables; with its layout, or without one saying so) with its setup/hold,
    pulse widths and the charge-injection result when `make harden` has one."""
    rec = _reduced("tos_sff_1", "tt", lambda p: p.startswith("constraint:D:CLK:"), "dclk")
    path = tmp_path / "sff.lib"
    liberty.write_liberty([rec], {**tech.CORNERS["tt"], "name": "tt"}, libflow.kit_facts(), path)
    # a registry flop's page shows its layout: its GDS is built here from the committed source (a
    # fresh checkout has no build/gds yet)
    gds = flow.write_gds("tos_sff_1", out=tmp_path / "tos_sff_1.gds") if "tos_sff_1" in REG else None
    p = datasheet.write_datasheet("tos_sff_1", {"tt": path}, gds, tmp_path / "sff.pdf")
    assert datasheet.pdf_pages(p) == 1
    text = _pdf_text(p)
    assert b"(tos_sff_1)" in text and b"setup_rising" in text
    if gds is None:
        assert b"No layout yet" in text
    _says_what_is_missing("tos_sff_1", text)


# ---------------------------------------------------------------- bad input
def test_bad_inputs(tmp_path):
    lg = C.load_logic("tos_maj3_1")
    with pytest.raises(TosError, match="unknown corner"):
        C._Deck("tos_maj3_1", flow.cdl_path("tos_maj3_1"), "xx", lg)
    with pytest.raises(TosError, match="subckt tos_maj3_1"):
        C._Deck("tos_maj3_1", flow.cdl_path("tos_cel2i_1"), "tt", lg)
    wrong = tmp_path / "w.spice"
    wrong.write_text(flow.cdl_path("tos_maj3_1").read_text().replace(" C VGND", " CC VGND"))
    with pytest.raises(TosError, match="differ from cell.yaml"):
        C._Deck("tos_maj3_1", wrong, "tt", lg)
    with pytest.raises(TosError, match="no cells"):
        liberty.write_liberty([], {**tech.CORNERS["tt"], "name": "tt"}, libflow.kit_facts(), tmp_path / "x.lib")
    bad = tmp_path / "cell.yaml"
    bad.write_text("cell: tos_x\nports: {A: input, Y: output}\nsequential: {kind: nonsense}\n")
    with pytest.raises(TosError, match="kind"):
        C.load_logic("tos_x", bad)
    with pytest.raises(TosError, match="unbalanced"):
        liberty.parse_liberty("library (x) { cell (y) { }")
