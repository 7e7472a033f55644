"""Mode benches of the sequential cells: every mode passes on the four CDLs at tt and ss, and
broken copies of the netlists are caught (each fault test fails if its bench misses the fault)."""
from __future__ import annotations

import random
import re

import pytest

from tolerant_sizer import flow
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


# ---- broken copies ---------------------------------------------------------------------------
def _edit(cell, tmp_path, fn, name):
    """Copy of the cell's CDL with every device line passed through fn(line) -> line or None."""
    out = []
    for ln in cdl(cell).read_text().splitlines():
        if ln.startswith("X"):
            ln = fn(ln)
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
    bad = _edit("tos_ecff_1", tmp_path, lambda ln: None if ln.split()[0] in ("XMPK2", "XMNK2") else ln,
                "nokeeper")
    assert parse_cdl(bad, "tos_ecff_1")
    r = modes.check_normal("tos_ecff_1", bad, "ss")
    assert not r.ok
    assert all("long hold" in f for f in r.failures), r.failures


def test_ecff_or_gate_on_wrong_scan_clock_toggles_in_economy(tmp_path):
    # LB's OR gate fed by SCA instead of SCB: in economy LB's clock follows CLK
    bad = _edit("tos_ecff_1", tmp_path,
                lambda ln: _nodes(ln, {"SCB": "SCA"}) if ln.split()[0] in ("XMPG4", "XMNG4") else ln,
                "or_sca")
    r = modes.check_economy("tos_ecff_1", bad, "tt")
    assert not r.ok
    assert r.transitions["lb_c"] > 0 and r.transitions["lb_cb"] > 0
    assert any("economy" in f and "lb_c" in f for f in r.failures)


def test_ecff_and_gate_ignoring_capture_toggles_in_economy(tmp_path):
    # LA's AND gate with its CAPTURE input tied high: LA keeps sampling D every low phase
    def tie(ln):
        t = ln.split()
        if t[0] in ("XMPG1", "XMNG1"):
            t[2] = "VPWR"
        return " ".join(t)
    bad = _edit("tos_ecff_1", tmp_path, tie, "and_nocapture")
    r = modes.check_economy("tos_ecff_1", bad, "tt")
    assert not r.ok
    assert r.transitions["la_c2"] > 0 and r.transitions["la_x"] > 0


def test_ecff_without_test_bypass_fails_test_mode(tmp_path):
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
    bad = _edit("tos_ecff_1", tmp_path,
                lambda ln: _nodes(ln, {"SCB": "SCA"}) if ln.split()[0] in ("XMPG4", "XMNG4") else ln, "or_sca")
    pb, _ = _renamed("tos_ecff_1", tmp_path, seed=2, edit=bad)
    # nodes found by matching against the broken CDL itself (the extraction of a broken layout)
    nodes = modes.find_nets("tos_ecff_1", pb, modes.load_seq_def("tos_ecff_1").spec["scan_nets"], cdl=bad)
    r = modes.check_economy("tos_ecff_1", pb, "tt", nodes=nodes)
    assert not r.ok and r.transitions["lb_c"] > 0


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
    with pytest.raises(TosError, match="cannot be matched uniquely|not in"):
        modes.find_nets("tos_ecff_1", cdl("tos_ecff_1"), ["no_such_net"])
