"""Mode benches of the sequential cells: every mode passes on the four CDLs at tt and ss, and
broken copies of the netlists are caught (each fault test fails if its bench misses the fault)."""
from __future__ import annotations

import functools
import random
import re

import pytest

from tolerant_sizer import flow, tech
from tolerant_sizer.errors import TosError
from tolerant_sizer.gen.cdl import parse_cdl
from tolerant_sizer.sim import modes

CORNERS = ("tt", "ss")
FLOPS = ("tos_sff_1", "tos_ecff_1", "tos_ecff_2")
ECFF = ("tos_ecff_1", "tos_ecff_2")
SEQ = ("tos_lat2p_1",) + FLOPS


@pytest.fixture
def tmp_path(request):
    """Generated files go under build/ (one folder per test)."""
    d = flow.BUILD / "test_modes" / re.sub(r"[^\w.-]+", "_", request.node.name)
    d.mkdir(parents=True, exist_ok=True)
    return d


def cdl(cell):
    return flow.CELLS_DIR / cell / f"{cell}.cdl"


def _ok(r):
    assert r.checks > 0
    assert r.ok, "\n".join(r.failures[:8])


@pytest.mark.parametrize("cell", SEQ)
def test_cdl_accepted(cell):
    sub = parse_cdl(cdl(cell), cell)
    sd = modes.load_seq_def(cell)
    assert sub.ports == sorted(sub.ports)
    assert {p.lower() for p in sub.ports} == {p.lower() for p in sd.ports}
    named = [n for v in (sd.spec.get("internal") or {}).values() for n in v] \
        if isinstance(sd.spec.get("internal"), dict) else list(sd.spec.get("internal") or [])
    named += list(sd.spec.get("scan_nets") or [])
    assert set(named) <= sub.nets(), f"cell.yaml names nets not in the CDL: {set(named) - sub.nets()}"


@pytest.mark.parametrize("corner", CORNERS)
def test_lat2p(corner):
    _ok(modes.check_lat2p(cdl("tos_lat2p_1"), corner))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_normal(cell, corner):
    _ok(modes.check_normal(cell, cdl(cell), corner))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_test_mode(cell, corner):
    _ok(modes.check_test_mode(cell, cdl(cell), corner))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLOPS)
def test_scan_chain(cell, corner):
    _ok(modes.check_scan_chain(cell, cdl(cell), corner, n=3))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ECFF)
def test_economy(cell, corner):
    r = modes.check_economy(cell, cdl(cell), corner)
    _ok(r)
    assert set(r.transitions) == set(modes.load_seq_def(cell).spec["scan_nets"])
    assert not any(r.transitions.values())


# ---- hold sweep (issue 15) ----------------------------------------------------------------------
RACE = flow.ROOT / "tests" / "cases" / "tos_ecff_1_race.cdl"   # the old tos_ecff_1 (8b1a77e)
HOLD_MARGIN = 30e-12   # the EC flops' hold limit: tos_sff_1's own hold time at the corner + this


@functools.lru_cache(maxsize=None)
def _sff_hold(corner):
    """tos_sff_1's hold sweep at `corner`, measured once per test process."""
    h = modes.hold_sweep("tos_sff_1", cdl("tos_sff_1"), corner)
    assert h.checks > 0 and not h.failures, h.failures[:4]
    assert h.hold_time is not None, f"tos_sff_1 {corner}: no hold time within the sweep: {h.q}"
    return h


def _delays_ps(h):
    return [round(d * 1e12) for d in h.delays]


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_sweep_sff(corner):
    h = _sff_hold(corner)
    assert _delays_ps(h) == list(range(0, 201, 10))
    for v in (1, 0):
        assert len(h.q[v]) == len(h.delays)
        assert h.hold[v] is not None and h.q[v][-1] == v
        i = h.delays.index(h.hold[v])
        assert all(x == v for x in h.q[v][i:])
        assert i == 0 or h.q[v][i - 1] != v
        assert h.prev_kept[v] == [d for d, x in zip(h.delays, h.q[v]) if x == 1 - v]
    assert h.hold_time == max(h.hold.values())


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ECFF)
def test_hold_ecff_within_sff_plus_margin(cell, corner):
    """Each EC flop's hold time is at most tos_sff_1's (same corner) + 30 ps, and check_hold
    with that limit passes: Q never keeps the previous value when D is stable past it."""
    limit = _sff_hold(corner).hold_time + HOLD_MARGIN
    r = modes.check_hold(cell, cdl(cell), corner, limit)
    _ok(r)
    assert r.figures["limit"] == limit
    assert r.figures["hold_time"] is not None and r.figures["hold_time"] <= limit, r.figures


def test_hold_race_copy_fails():
    """The old tos_ecff_1 (LA's D port closed three gate delays after CLK, LB already open):
    with D back within the race window, PH1 keeps the captured D but LB takes the new one, and
    the C-element keeps the previous Q. check_hold at tt with the EC flops' limit must fail,
    naming a delay at or past the limit where Q kept the previous value."""
    limit = _sff_hold("tt").hold_time + HOLD_MARGIN
    r = modes.check_hold("tos_ecff_1", RACE, "tt", limit)
    assert r.checks > 0 and not r.ok
    kept = [f for f in r.failures if "kept the previous value" in f]
    assert kept, r.failures
    for f in kept:
        m = re.search(r"D=(\d) captured, back to (\d) (\d+) ps after CLK: Q expected (\d), seen (\d)", f)
        assert m, f
        v, back, d, want, seen = (int(x) for x in m.groups())
        assert back == 1 - v and want == v and seen == 1 - v and d * 1000 >= round(limit * 1e15), f  # fs
        assert "tos_ecff_1 tt hold" in f
    assert r.figures["hold_time"] is None or r.figures["hold_time"] > limit, r.figures


def test_hold_limit_just_past():
    """check_hold fails at a limit 10 ps short of a measured hold time and passes at it.
    tos_sff_1 when its hold time is above the sweep's bottom; at 0 (as measured on the CDL at tt),
    a limit of 0 must pass on it, and the same boundary is tested on the race copy, whose
    sweep must give a hold time above that limit."""
    sff = _sff_hold("tt")
    if sff.hold_time > 0:
        cell, net, h = "tos_sff_1", cdl("tos_sff_1"), sff.hold_time
    else:
        _ok(modes.check_hold("tos_sff_1", cdl("tos_sff_1"), "tt", 0.0))
        race = modes.hold_sweep("tos_ecff_1", RACE, "tt")
        assert not race.failures, race.failures[:4]
        assert race.hold_time is not None and race.hold_time > 0, race.q
        cell, net, h = "tos_ecff_1", RACE, race.hold_time
    short = modes.check_hold(cell, net, "tt", h - 10e-12)
    assert not short.ok and short.failures, short.figures
    assert all(f" {round((h - 10e-12) * 1e12)} ps after CLK" in f for f in short.failures), short.failures
    _ok(modes.check_hold(cell, net, "tt", h))


# ---- broken copies ---------------------------------------------------------------------------
def _base(name: str) -> str:
    """A device's name without its finger suffix (XMPCT_3 -> XMPCT)."""
    return re.sub(r"_\d+$", "", name)


def _edit(cell, tmp_path, fn, name):
    """Copy of the cell's CDL with every device line passed through fn(line) -> line or None;
    fn sees each finger (NAME_k) under its device's name NAME."""
    out = []
    for ln in cdl(cell).read_text().splitlines():
        if ln.startswith("X"):
            w = ln.split()
            k = w[0][len(_base(w[0])):]
            ln = fn(" ".join([_base(w[0])] + w[1:]))
            if ln is not None:
                ln = ln.split()[0] + k + ln[len(ln.split()[0]):]
            if ln is None:
                continue
        out.append(ln)
    p = tmp_path / f"{name}.cdl"
    p.write_text("\n".join(out) + "\n")
    return p


def _nodes(ln, mapping):
    """Rename nodes (d g s) of a device line."""
    t = ln.split()
    t[1:4] = [mapping.get(x, x) for x in t[1:4]]
    return " ".join(t)


def test_sff_d_si_swapped_fails_normal(tmp_path):
    bad = _edit("tos_sff_1", tmp_path, lambda ln: _nodes(ln, {"D": "SI", "SI": "D"}), "swap")
    r = modes.check_normal("tos_sff_1", bad, "tt")
    assert not r.ok
    assert any("normal" in f and "cycle" in f and "Q expected" in f for f in r.failures), r.failures


def test_ecff_without_keeper_feedback_fails_long_hold(tmp_path):
    """The C-element's keeper is XMPK2 (pull-up of Q, gate cxb = !Q) and XMNK2 (pull-down of Q,
    gate cxb, through XMNK3 on O1 or XMNK4 on O2): without XMPK2 and XMNK2 nothing
    holds Q while O1 and O2 disagree, and the long holds fail at ss."""
    bad = _edit("tos_ecff_1", tmp_path, lambda ln: None if ln.split()[0] in ("XMPK2", "XMNK2") else ln,
                "nokeeper")
    assert parse_cdl(bad, "tos_ecff_1")
    r = modes.check_normal("tos_ecff_1", bad, "ss")
    assert not r.ok
    # only while O1 != O2 (the long holds, and CAPTURE's step before the recovering capture)
    assert all("long hold" in f or "CAPTURE=1, D=" in f for f in r.failures), r.failures
    assert any("long hold" in f for f in r.failures)


def test_ecff_without_keeper_o2_branch_loses_q_when_ph1_disagrees(tmp_path):
    """XMNK4 (gate O2) is the keeper pull-down's path while PH1 is the odd one (O1 = 0, O2 = 1,
    Q = 0: the state of check_normal's 'PH1 upset' holds): without it Q = 0 is held by nothing
    and leaks up at ss within the long hold; the LB-upset holds (the XMNK3 path) still pass."""
    bad = _edit("tos_ecff_1", tmp_path, lambda ln: None if ln.split()[0] == "XMNK4" else ln, "nok4")
    r = modes.check_normal("tos_ecff_1", bad, "ss")
    assert not r.ok
    assert any("PH1" in f and "long hold" in f and "Q expected 0" in f for f in r.failures), r.failures
    assert not any("LB upset" in f for f in r.failures), r.failures


# LB's OR gate (SCB | CLK): the NOR lb_cb = !(CLK | SCB) (XMPG1, XMNG1 on SCB) for LB's pfet and
# LA's n side, and LB's nfets on CLK and on SCB (XMNBS) in parallel; LB's feedback pull-up is off
# while SCB | CLK (XMPBB2 on SCB). The fault: every SCB input of it on SCA instead.
OR_SCB = ("XMPG1", "XMNG1", "XMNBS", "XMPBB2")


def _or_on_sca(ln):
    return _nodes(ln, {"SCB": "SCA"}) if ln.split()[0] in OR_SCB else ln


def test_ecff_or_gate_on_wrong_scan_clock_toggles_in_economy(tmp_path):
    """LB's OR gate fed by SCA instead of SCB (OR_SCB): in economy (SCA = 0) LB's clock lb_cb
    follows !CLK. (The old netlist's lb_c no longer exists: the gated clock is lb_cb alone.)"""
    bad = _edit("tos_ecff_1", tmp_path, _or_on_sca, "or_sca")
    assert sum(ln.split()[0] in OR_SCB and "SCA" in ln.split()[1:4]
               for ln in bad.read_text().splitlines()) == len(OR_SCB)
    r = modes.check_economy("tos_ecff_1", bad, "tt")
    assert not r.ok
    assert r.transitions["lb_cb"] > 0
    assert any("economy" in f and "lb_cb" in f for f in r.failures)


def test_ecff_and_gate_ignoring_capture_toggles_in_economy(tmp_path):
    """LA's AND gate (CAPTURE & !CLK) is made in LA's D port: XMNAT2 (gate CAPTURE) and XMNAT3
    (gate lb_cb) on the n side, the pfet XMPAT2 on la_g = CAPTURE ? CLK : 1 (XMNGG/XMPGG pass CLK
    while CAPTURE = 1, XMPGU pulls la_g high while CAPTURE = 0) on the p side. The fault: its
    CAPTURE input tied high (XMNAT2, XMNGG and XMPGU gates to VPWR, XMPGG's to VGND): in economy
    (CAPTURE = 0) la_g follows CLK, the port's pfet opens every low CLK phase and D pulls la_x
    against LA's feedback; the n side stays shut (lb_cb = 0 while SCB = 1), so la_x shows it as an
    excursion beyond the bench's limit or a transition. (The old fault cut la_c2/la_c2b, which no
    longer exist; la_x is the scan net that shows it now.)"""
    tie = {"XMNAT2": "VPWR", "XMNGG": "VPWR", "XMPGU": "VPWR", "XMPGG": "VGND"}

    def fn(ln):
        t = ln.split()
        if t[0] in tie:
            t[2] = tie[t[0]]
        return " ".join(t)
    want = sum(_base(ln.split()[0]) in tie for ln in cdl("tos_ecff_1").read_text().splitlines() if ln.startswith("X"))
    bad = _edit("tos_ecff_1", tmp_path, fn, "and_nocapture")
    assert want >= len(tie) and sum(_base(ln.split()[0]) in tie and ln.split()[2] in ("VPWR", "VGND")
                                    for ln in bad.read_text().splitlines()) == want
    r = modes.check_economy("tos_ecff_1", bad, "tt")
    assert not r.ok
    vdd = float(tech.CORNERS["tt"]["vdd"])
    assert r.transitions["la_x"] > 0 or r.excursion["la_x"] >= modes.LOW * vdd, (r.transitions, r.excursion)
    assert any("economy" in f and "scan net la_x " in f for f in r.failures), r.failures


def test_ecff_without_test_bypass_fails_test_mode(tmp_path):
    """TEST = 1 bypasses O2's device in each C-element stack: XMPCT (gate testb) beside O2's
    pfet XMPC2, XMNCT (gate TEST) beside O2's nfet XMNC2. Without them Q does not follow PH1
    alone in test mode."""
    bad = _edit("tos_ecff_1", tmp_path, lambda ln: None if ln.split()[0] in ("XMPCT", "XMNCT") else ln,
                "nobypass")
    r = modes.check_test_mode("tos_ecff_1", bad, "tt")
    assert not r.ok
    assert any("test" in f and "Q expected" in f for f in r.failures), r.failures


def test_lat2p_without_feedback_fails_long_hold(tmp_path):
    bad = _edit("tos_lat2p_1", tmp_path, lambda ln: None if ln.split()[0].startswith("XMPB")
                or ln.split()[0].startswith("XMNB") else ln, "nofb")
    r = modes.check_lat2p(bad, "ss")
    assert not r.ok
    assert any("long hold" in f for f in r.failures), r.failures


# ---- internal nets of a netlist with other names ----------------------------------------------
def _renamed(cell, tmp_path, seed=1, edit=None):
    """The cell's CDL with Magic-like internal net names, shuffled devices, d/s swapped on half."""
    path = edit or cdl(cell)
    net = modes._read_netlist(path.read_text(), cell, str(path))
    rnd = random.Random(seed)
    internal = sorted(net.nodes - set(net.ports))
    new = {n: f"a_{rnd.randrange(10 ** 6)}_{i}.t0" for i, n in enumerate(internal)}
    devs = list(net.devices)
    rnd.shuffle(devs)
    lines = [f".subckt {cell} {' '.join(net.ports)}"]
    for i, (model, w, l, d, g, s) in enumerate(devs):
        a, b = (d, s) if i % 2 else (s, d)
        body = "VPB" if "pfet" in model else "VNB"
        lines.append(f"X{i} {new.get(a, a)} {new.get(g, g)} {new.get(b, b)} {body} {model} w={w:g} l={l:g}")
    lines.append(".ends")
    p = tmp_path / f"{cell}_renamed_{seed}.spice"
    p.write_text("\n".join(lines) + "\n")
    return p, new


@pytest.mark.parametrize("cell", SEQ)
def test_find_nets_on_renamed_netlist(cell, tmp_path):
    p, new = _renamed(cell, tmp_path)
    got = modes.find_nets(cell, p, sorted(new))
    assert got == new


def test_economy_on_renamed_netlist(tmp_path):
    p, _ = _renamed("tos_ecff_1", tmp_path)
    _ok(modes.check_economy("tos_ecff_1", p, "tt"))
    bad = _edit("tos_ecff_1", tmp_path, _or_on_sca, "or_sca")
    pb, _ = _renamed("tos_ecff_1", tmp_path, seed=2, edit=bad)
    # nodes found by matching against the broken CDL itself (the extraction of a broken layout)
    nodes = modes.find_nets("tos_ecff_1", pb, modes.load_seq_def("tos_ecff_1").spec["scan_nets"], cdl=bad)
    assert all(n.startswith("a_") for n in nodes.values()), nodes
    r = modes.check_economy("tos_ecff_1", pb, "tt", nodes=nodes)
    assert not r.ok and r.transitions["lb_cb"] > 0


def test_find_nets_on_extracted_rc_netlist(tmp_path):
    """A real Magic R+C extraction (the C-element cell, whose layout exists): its storage node X
    and XB are found, as nodes of the resistor network."""
    from tolerant_sizer.verify import magic
    cell = "tos_cel2i_1"
    gds = flow.write_gds(cell, out=tmp_path / f"{cell}.gds")
    rc = magic.extract_rc(gds, cell, tmp_path / "rc")
    got = modes.find_nets(cell, rc, ["X", "XB"])
    text = rc.read_text()
    # X is the drain of the long-L keeper devices, XB their gate
    keeper = [ln.split() for ln in text.splitlines()
              if ln.startswith("X") and float(re.search(r"\bl=([0-9.]+)", ln).group(1)) > 0.5]
    assert keeper, "no long-L keeper device in the extraction"
    net = magic.net_of
    assert {net(t[1]) for t in keeper} | {net(t[3]) for t in keeper} >= {net(got["X"])}
    assert {net(t[2]) for t in keeper} == {net(got["XB"])}


# ---- bad input ---------------------------------------------------------------------------------
def test_bad_inputs(tmp_path):
    with pytest.raises(TosError, match="unknown corner"):
        modes.check_normal("tos_sff_1", cdl("tos_sff_1"), "xx")
    with pytest.raises(TosError, match="applies to ecff"):
        modes.check_economy("tos_sff_1", cdl("tos_sff_1"), "tt")
    wrong = tmp_path / "sff_as_ecff.cdl"   # the scan flop's netlist (no TEST pin) under the EC name
    wrong.write_text(cdl("tos_sff_1").read_text().replace("tos_sff_1", "tos_ecff_1"))
    with pytest.raises(TosError, match="differ from cell.yaml"):
        modes.check_normal("tos_ecff_1", wrong, "tt")
    with pytest.raises(TosError, match="no '.subckt"):
        modes.check_lat2p(cdl("tos_sff_1"), "tt")
    with pytest.raises(TosError, match="applies to sff/ecff"):
        modes.hold_sweep("tos_lat2p_1", cdl("tos_lat2p_1"), "tt")
    with pytest.raises(TosError, match="beyond the sweep"):
        modes.check_hold("tos_sff_1", cdl("tos_sff_1"), "tt", modes.HOLD_DELAYS[-1] + 10e-12)
    with pytest.raises(TosError, match="cannot be matched uniquely|not in"):
        modes.find_nets("tos_ecff_1", cdl("tos_ecff_1"), ["no_such_net"])
