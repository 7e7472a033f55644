"""Charge injection on the CDLs at tt (short version of `make harden`).

Q0 here is the first steps of the bisection on tos_sff_1's PH1 (CLK low, to 1 fC): a bound the
full run's Q0 (smallest over every latch, to 0.1 fC) does not exceed. tos_ecff_1 must hold Q at
Q0 and 20 x Q0 (on internal latch nets and on SO, LB's complement, a pin of the cell); the same
strikes flip tos_sff_1 (the strike is real), and tos_ecff_1 with its C-element replaced by an
inverter of O1 loses Q (the hardening comes from the C-element). The C-element's node is the Q pin:
a strike on it lands on the instance's Q port node and moves Q. The keeper's pull-down conducts only
through O1 or O2: a strike on the keeper node cxb cannot pull Q down, and does without that cut-off.
The report's verdicts on the issue's targets follow the figures they are computed from, and
unmet.py reads the report's tables."""
from __future__ import annotations

import os
import re
import shutil

import pytest

from tolerant_sizer import flow

os.environ.setdefault("OMP_NUM_THREADS", "1")  # before libngspice loads: one thread per worker
from tolerant_sizer import harden as HD
from tolerant_sizer import unmet as U
from tolerant_sizer.sim import harden as H

REF, EC = "tos_sff_1", "tos_ecff_1"
CORNER = "tt"
Q0_NET = ("ph1_x", "low", 0)   # PH1's storage net at 1 (Q = 0)
# tos_ecff_1.cdl by device name (fingers XMPC1_2 ... of a device are matched by its base name):
C_STACKS = ("XMPC1", "XMPC2", "XMPCT", "XMNC1", "XMNC2", "XMNCT")   # C-element stacks, TEST bypass
KEEPER_FB = ("XMPK2", "XMNK2")                                        # keeper feedback on Q (gate cxb)
KEEPER_CUT = ("XMNK3", "XMNK4")                                       # XMNK2's path: O1 or O2
C_NODE, KEEPER_NODE = "Q", "cxb"                                      # cell.yaml internal 'C'


@pytest.fixture
def tmp_path(request):
    """Generated files go under build/ (one folder per test)."""
    d = flow.BUILD / "test_harden" / re.sub(r"[^\w.-]+", "_", request.node.name)
    d.mkdir(parents=True, exist_ok=True)
    return d


def cdl(cell):
    return flow.cdl_path(cell)


def devices(text: str) -> dict[str, list[str]]:
    """device name -> its words (X lines of the CDL)."""
    return {ln.split()[0]: ln.split() for ln in text.splitlines() if ln.strip().upper().startswith("X")}


def base(name: str) -> str:
    return re.sub(r"_\d+$", "", name)


def edit_cdl(text: str, drop: tuple[str, ...], add: list[str] = (), change=None) -> str:
    """The CDL without the devices whose base name is in `drop`, `change` applied to the others'
    words, `add` put before .ends."""
    names = {base(n) for n in devices(text)}
    assert set(drop) <= names, f"devices {sorted(set(drop) - names)} are not in the netlist"
    out = []
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].upper().startswith("X"):
            if base(w[0]) in drop:
                continue
            if change:
                ln = " ".join(change(w))
        out.append(ln)
    i = next(k for k, ln in enumerate(out) if ln.lower().startswith(".ends"))
    out[i:i] = list(add)
    return "\n".join(out) + "\n"


def test_cell_yaml_names_the_c_element_node_and_keeper():
    assert H.load_seq_def(EC).spec["internal"]["C"] == [C_NODE, KEEPER_NODE]
    assert HD.c_nets() == (C_NODE, [KEEPER_NODE])


@pytest.fixture(scope="module")
def bisection():
    with H.StrikeBench(REF, cdl(REF), CORNER, nets=[Q0_NET[0]]) as b:
        return b.qcrit(*Q0_NET, res=1.0)


@pytest.fixture(scope="module")
def q0(bisection):
    hi, lo, runs = bisection
    assert hi is not None
    return hi


def test_bisection_first_steps(bisection):
    hi, lo, runs = bisection
    assert hi is not None and 0 < hi - lo <= 1.0
    assert runs[0].q == H.Q_START
    by_q = {s.q: s for s in runs}
    assert by_q[hi].flipped and by_q[hi].q_glitch, "PH1 upset must reach Q in the reference flop"
    assert lo == 0 or not by_q[lo].flipped
    assert all(s.flipped == (s.q >= hi) for s in runs), "flipping is not monotonic in the charge"


# SO is LB's complement node and a pin: struck on the instance's SO port node
HANDFUL = [("ph1_x", "low"), ("lb_x", "low"), ("SO", "low"), ("ph2_x", "high"), ("la_xb", "high")]


@pytest.mark.parametrize("net,phase", HANDFUL)
def test_ecff_holds(net, phase, q0):
    with H.StrikeBench(EC, cdl(EC), CORNER, nets=[net]) as b:
        for v in (0, 1):
            for m in (1, 20):   # 20 x Q0: the figure (LA's larger forward inverter holds la_xb at 10 x)
                s = b.strike(net, phase, v, m * q0)
                assert s.held, f"{EC} {net} CLK {phase} v={v} {m} x Q0 ({m * q0:.1f} fC): {s.failures()}"
                if m == 20:
                    assert s.state_flipped, f"20 x Q0 did not upset {net}: the strike proves nothing"


@pytest.mark.parametrize("net,phase", [("ph1_x", "low"), ("ph2_x", "high")])
def test_strike_is_real(net, phase, q0):
    with H.StrikeBench(REF, cdl(REF), CORNER, nets=[net]) as b:
        for v in (0, 1):
            s = b.strike(net, phase, v, 10 * q0)
            assert s.flipped and s.q_glitch, f"{REF} {net} CLK {phase} v={v} 10 x Q0 did not flip Q"


def test_celement_is_the_hardening(q0, tmp_path):
    """tos_ecff_1 with Q driven by an inverter of O1 (C-element stacks and keeper feedback gone,
    the keeper node cxb = !Q kept): a PH1 strike that the real cell holds reaches Q."""
    text = cdl(EC).read_text()
    drop = C_STACKS + KEEPER_FB + KEEPER_CUT
    variant = tmp_path / f"{EC}_inverter.cdl"
    variant.write_text(edit_cdl(text, drop, [
        "XMPCI Q ph1_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15",
        "XMNCI Q ph1_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15"]))
    dv = devices(variant.read_text())
    assert sorted(n for n, w in dv.items() if C_NODE in (w[1], w[3])) == ["XMNCI", "XMPCI"], \
        "Q must be driven by the inverter alone"
    assert not [n for n, w in dv.items() if set(w[1:5]) & {"cpa", "cna", "nk2"}]
    with H.StrikeBench(EC, variant, CORNER, nets=["ph1_x"]) as b:
        for v in (0, 1):
            s = b.strike("ph1_x", "low", v, 10 * q0)
            assert not s.held and s.q_glitch, f"without the C-element Q still held (v={v})"


def _pin_node(deck: str, cell: str, pin: str) -> str:
    """The top-level node wired to `pin` of the bench's Xdut instance (from the deck text)."""
    sub = next(ln.split() for ln in deck.splitlines() if ln.lower().startswith(f".subckt {cell.lower()} "))
    ports = [p for p in sub[2:] if "=" not in p]
    inst = next(ln.split() for ln in deck.splitlines() if ln.startswith("Xdut "))
    assert inst[-1] == cell and len(inst) - 2 == len(ports)
    return inst[1 + [p.upper() for p in ports].index(pin.upper())]


def test_celement_node_strike_is_on_the_q_pin(q0):
    """The C-element's node is the Q pin: its current source sits on the node the bench wires to
    the instance's Q (and loads, and reads as Q), and a charge well above Q0 moves Q past VDD/2."""
    with H.StrikeBench(EC, cdl(EC), CORNER, nets=[C_NODE]) as b:
        node = _pin_node(b.deck, EC, C_NODE)
        assert b.probe[C_NODE] == node == "q"
        assert re.search(rf"^G_\w+ 0 {node} shape 0 ", b.deck, re.M), "no current source on Q's port node"
        for v in (0, 1):
            assert b.reference("low", v)[(node, "before")] == v
            s = b.strike(C_NODE, "low", v, 100 * q0)
            assert s.level == v, "the struck node does not hold Q's value"
            assert s.q_glitch, f"a {100 * q0:.0f} fC strike on Q did not move Q past VDD/2 (v={v}: {s.q_extreme:.2f} V)"


def test_keeper_strike_cannot_pull_q_down(q0, tmp_path):
    """Q = 1: the keeper node cxb is at 0; a strike driving it high turns XMNK2 on, but its path to
    ground runs only through O1 or O2 (both 0): Q holds at 20 x Q0. The same cell with XMNK2's
    source on VGND (the cut-off XMNK3, XMNK4 removed) loses Q to the same strike."""
    text = cdl(EC).read_text()
    variant = tmp_path / f"{EC}_no_cutoff.cdl"
    variant.write_text(edit_cdl(text, KEEPER_CUT,
                                change=lambda w: w[:3] + ["VGND"] + w[4:] if w[0] == "XMNK2" else w))
    assert devices(variant.read_text())["XMNK2"][1:5] == [C_NODE, KEEPER_NODE, "VGND", "VNB"]
    for nl, holds in ((cdl(EC), True), (variant, False)):
        with H.StrikeBench(EC, nl, CORNER, nets=[KEEPER_NODE]) as b:
            s = b.strike(KEEPER_NODE, "low", 1, 20 * q0)
            assert s.level == 0 and s.polarity == "+"
            assert s.held == holds and s.q_glitch != holds, f"{nl.name}: {s.failures()}"


# ---------------------------------------------------------------- verdicts and the report's tables
def _results(q0=6.0, c_mult=6.0, saving=0.6, transitions=0):
    """Results as run_all returns them, for both cells at tt and ss, every strike of strike_plan
    held (tos_ecff_1) at every multiple; the figures the verdicts are judged on are arguments."""
    from tolerant_sizer.sizer.bench import BenchResult
    r = HD.Results(("tt", "ss"), {c: (cdl(c), f"extracted R+C netlist (test of {c})") for c in HD.CELLS})
    for c in r.corners:
        r.q0[c] = (q0, "la_x", "high", 1)
        r.qcrit[(REF, c)] = [("la_x", "high", 1, 1, q0, q0 - 0.1, 9, None)]
        r.qcrit[(EC, c)] = [(n, ph, v, v if n == C_NODE else 1 - v, c_mult * q0 + (ph == "low") + (n != C_NODE) * 50,
                             0, 9, None) for n in (C_NODE, KEEPER_NODE) for ph in ("low", "high") for v in (0, 1)]
        for cell in HD.CELLS:
            r.strikes[(cell, c)] = [
                (m, H.Strike(cell, c, n, lt, ph, v, v, m * q0, q_glitch=cell == REF))
                for n, lt, ph in HD.strike_plan(cell) for v in (0, 1) for m in HD.MULTIPLES]
        for cell, mode, e in ((REF, "normal", 15.0), (EC, "normal", 40.0), (EC, "economy", 40.0 * (1 - saving))):
            fb = BenchResult(250e-12, 250e-12, e * 1e-15, 16e-15)
            tr = {n: 0 for n in H.load_seq_def(cell).spec.get("scan_nets") or ["la_x"]}
            if mode == "economy":
                tr[next(iter(tr))] = transitions
            r.energy[(cell, c, mode)] = (fb, H.Activity(cell, c, mode, e * 1e-15, 16e-15, 16, 4, tr,
                                                        {n: 0.0 for n in tr}, []))
    return r


def _targets(text: str) -> dict[tuple[str, str], str]:
    t = next(t for t in U.md_tables(text) if t.section.startswith("Targets"))
    return {(row["corner"], row["target"].split()[0]): row["verdict"] for row in t.rows}


def _tree(tmp_path, text: str) -> U.Repo:
    root = tmp_path / "tree"
    shutil.rmtree(root, ignore_errors=True)
    (root / "cells" / EC).mkdir(parents=True)
    shutil.copy(flow.ROOT / "cells" / EC / "cell.yaml", root / "cells" / EC / "cell.yaml")
    (root / "library/reports").mkdir(parents=True)
    (root / "library/reports/hardening.md").write_text(text)
    return U.Repo(root)


def _unmet(repo: U.Repo) -> list[tuple[str, str]]:
    rep = "library/reports/hardening.md"
    return (U.strikes_held(repo, EC, list(HD.MULTIPLES), ["tt", "ss"], rep)
            + U.economy_saving(repo, EC, ["tt", "ss"], rep))


def test_verdicts_follow_the_figures(tmp_path):
    r = _results()
    text = HD.report_text(r)
    assert set(_targets(text).values()) == {"PASS"} and len(_targets(text)) == 6
    assert HD.failures(r) == []
    assert _unmet(_tree(tmp_path, text)) == [], "unmet.py does not read the report's tables as met"
    tabs = U.md_tables(text)
    c = next(t for t in tabs if t.col("smallest Qcrit"))
    row = next(x for x in c.rows if x["corner"] == "tt" and x["net"] == C_NODE)
    assert U.number(row["x Q0"]) == 6.0 and row["verdict"] == "PASS" and U.number(row["smallest Qcrit (fC)"]) == 36.0

    # the C-element node below 5 x Q0 at ss; its keeper node and the latches unchanged
    r = _results(c_mult=4.9)
    got = _targets(HD.report_text(r))
    assert got[("tt", "C-element")] == got[("ss", "C-element")] == "FAIL"
    assert got[("tt", "Q")] == "PASS"
    assert any("C-element node Qcrit" in f for f in HD.failures(r))

    # one strike on SO (a pin: LB's complement) not held at 20 x Q0 at ss
    r = _results()
    s = next(s for m, s in r.strikes[(EC, "ss")] if s.net == "SO" and s.level == 1 and m == 20)
    s.q_glitch = True
    text = HD.report_text(r)
    got = _targets(text)
    assert got[("ss", "Q")] == "FAIL" and got[("tt", "Q")] == "PASS"
    assert any(k == "ss" and "SO CLK low - at 20 x Q0: FAIL" in w for k, w in _unmet(_tree(tmp_path, text)))

    # SO never struck: the claim is not shown
    r = _results()
    r.strikes[(EC, "tt")] = [(m, s) for m, s in r.strikes[(EC, "tt")] if s.net != "SO"]
    v = HD.latch_verdict(r, "tt")
    assert not v.ok and "not struck at 20 x Q0: SO +, SO -" in v.why

    # economy: 49 % saved; then 55 % with one scan-net transition
    for kw, why in (({"saving": 0.49}, "below 50 %"), ({"saving": 0.55, "transitions": 1}, "1 scan-net transitions")):
        r = _results(**kw)
        text = HD.report_text(r)
        assert _targets(text)[("tt", "economy")] == "FAIL"
        assert all(why in "; ".join(v.why) for v in HD.verdicts(r)["economy"])
        assert ("transitions" in kw) == any(k == "tt" for k, w in _unmet(_tree(tmp_path, text)))


# ---------------------------------------------------------------- targets from brief.yaml `harden`
def test_targets_come_from_the_brief():
    """The figures the runs are judged against are brief.yaml's `harden` section (one place)."""
    import yaml
    d = yaml.safe_load((flow.ROOT / "brief.yaml").read_text())["harden"]
    assert HD.targets() == (d["celement_qcrit_min_q0"], d["held_min_q0"], d["economy_saving_min"])


@pytest.mark.parametrize("edit, match", [
    (lambda d: d.pop("held_min_q0"), r"keys missing \['held_min_q0'\]"),
    (lambda d: d.update(qcrit_q0=5), r"unknown \['qcrit_q0'\]"),
    (lambda d: d.update(celement_qcrit_min_q0=0), "celement_qcrit_min_q0: 0 is not a positive number"),
    (lambda d: d.update(celement_qcrit_min_q0="5"), "celement_qcrit_min_q0: '5' is not a positive number"),
    (lambda d: d.update(held_min_q0=15), r"held_min_q0: 15 is not a multiple the strikes run"),
    (lambda d: d.update(economy_saving_min=1.0), "economy_saving_min: 1.0 is not a fraction below 1"),
    (lambda d: d.clear(), "keys missing"),
])
def test_bad_targets_name_the_brief_and_key(edit, match, tmp_path):
    """A missing, unknown or out-of-range target is an error naming brief.yaml:harden and the key."""
    import yaml
    from tolerant_sizer.errors import TosError
    brief = yaml.safe_load((flow.ROOT / "brief.yaml").read_text())
    edit(brief["harden"])
    path = tmp_path / "brief.yaml"
    path.write_text(yaml.safe_dump(brief))
    with pytest.raises(TosError, match=match) as e:
        HD.load_targets(path)
    assert e.value.where == f"{path}:harden"


def test_no_harden_section_is_an_error(tmp_path):
    from tolerant_sizer.errors import TosError
    path = tmp_path / "brief.yaml"
    path.write_text("circuit: {}\n")
    with pytest.raises(TosError, match="no 'harden' mapping"):
        HD.load_targets(path)


def test_bad_brief_stops_make_harden_before_it_runs(tmp_path, monkeypatch, capsys):
    """`python -m tolerant_sizer.harden` with a bad `harden` section exits 2 naming brief.yaml:harden
    and the key, before any bench runs (the targets are read when the run starts, not at import)."""
    import functools
    import yaml
    brief = yaml.safe_load((flow.ROOT / "brief.yaml").read_text())
    brief["harden"]["economy_saving_min"] = 50
    path = tmp_path / "brief.yaml"
    path.write_text(yaml.safe_dump(brief))
    monkeypatch.setattr(HD, "targets", functools.cache(lambda: HD.load_targets(path)))

    def no_run(*a, **k):
        raise AssertionError("run_all must not start with a bad brief")
    monkeypatch.setattr(HD, "run_all", no_run)
    assert HD.main(["--out", str(tmp_path / "hardening.md")]) == 2
    err = capsys.readouterr().err
    assert f"{path}:harden" in err and "economy_saving_min: 50 is not a fraction below 1" in err
    assert not (tmp_path / "hardening.md").exists()
