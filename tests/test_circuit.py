"""make circuit's report (src/tolerant_sizer/circuit.py) on made-up figures: the transistor count
(fingers merged), every verdict just inside and just past its target on each side, the targets
read from brief.yaml's `circuit` section only, and a rendered report whose tables parse and name
every cell, corner and figure. The benches themselves are covered by test_modes and test_sizer."""
from __future__ import annotations

import copy
import dataclasses

import pytest
import yaml

from tolerant_sizer import circuit as K
from tolerant_sizer import flow
from tolerant_sizer.errors import TosError
from tolerant_sizer.unmet import md_tables

PS, FJ = 1e-12, 1e-15
HEAD = ".subckt inv A Y VGND VNB VPB VPWR\n"
N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8_hvt"


def _cdl(tmp_path, lines, name="inv"):
    p = tmp_path / f"{name}.cdl"
    p.write_text(HEAD.replace("inv", name) + "\n".join(lines) + "\n.ends\n")
    return p


# ---------------------------------------------------------------- transistor count
def test_fingers_count_once(tmp_path):
    p = _cdl(tmp_path, [f"XMN Y A VGND VNB {N} w=0.5 l=0.15",
                        f"XMN_2 VGND A Y VNB {N} w=0.5 l=0.15",      # source and drain swapped: same device
                        f"XMN_3 Y A VGND VNB {N} w=0.42 l=0.15",
                        f"XMP Y A VPWR VPB {P} w=1.0 l=0.15",
                        f"XMP_2 Y A VPWR VPB {P} w=1.0 l=0.15",
                        f"XK_2 Y A VPWR VPB {P} w=0.42 l=0.15"])     # no XK: a device of its own
    n = K.count_transistors(p, "inv")
    assert n == {"transistors": 3, "devices": 6, "fingered": {"XMN": 3, "XMP": 2}}


@pytest.mark.parametrize("bad", [f"XMN_2 Y VPWR VGND VNB {N} w=0.5 l=0.15",     # another gate
                                 f"XMN_2 Y A VPWR VNB {N} w=0.5 l=0.15",        # another source
                                 f"XMN_2 Y A VGND VNB {N} w=0.5 l=0.3",         # another length
                                 f"XMN_2 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15"])  # another model
def test_a_device_named_as_a_finger_that_is_not_one_is_refused(tmp_path, bad):
    p = _cdl(tmp_path, [f"XMN Y A VGND VNB {N} w=0.5 l=0.15", bad, f"XMP Y A VPWR VPB {P} w=1.0 l=0.15"])
    with pytest.raises(TosError, match=r"inv\.cdl:3: XMN_2 is named as a finger of XMN but is not one"):
        K.count_transistors(p, "inv")


def test_ecff_count_matches_its_netlist_header():
    """The committed CDLs state their own count in a comment: the reader must agree with it."""
    import re
    for cell in ("tos_ecff_1", "tos_ecff_2"):
        text = flow.cdl_path(cell).read_text()
        m = re.search(r"^\* Transistors: (\d+)", text, re.M)
        assert m, f"{cell}.cdl states no transistor count"
        assert K.count_transistors(flow.cdl_path(cell), cell)["transistors"] == int(m.group(1))


# ---------------------------------------------------------------- targets: one place
def test_targets_come_from_the_brief_only(tmp_path):
    d = yaml.safe_load((flow.ROOT / "brief.yaml").read_text())
    T = K.load_targets()
    assert dataclasses.asdict(T)["dtoq_ratio_max"] == d["circuit"]["dtoq_ratio_max"]
    # a changed brief changes the targets (nothing kept in the code)
    d["circuit"].update(dtoq_ratio_max=1.05, transistors_max=70, hold_above_ref_max_ps=20, energy_ratio_max=2.0)
    p = tmp_path / "brief.yaml"
    p.write_text(yaml.safe_dump(d))
    T2 = K.load_targets(p)
    assert (T2.dtoq_ratio_max, T2.transistors_max, T2.hold_above_ref_max_ps, T2.energy_ratio_max) == (1.05, 70, 20, 2.0)
    for key, val, msg in (("transistors_max", 76.5, "not a positive integer"), ("dtoq_ratio_max", 0, "not a positive"),
                          ("corners", ["tt", "xx"], "corners"), ("cells", ["tos_sff_1"], "must be distinct"),
                          ("no_slower_than", {"tos_ecff_2": "tos_ecff_2"}, "two different cells")):
        bad = copy.deepcopy(d)
        bad["circuit"][key] = val
        p.write_text(yaml.safe_dump(bad))
        with pytest.raises(TosError, match=msg):
            K.load_targets(p)
    bad = copy.deepcopy(d)
    del bad["circuit"]["energy_ratio_max"]
    p.write_text(yaml.safe_dump(bad))
    with pytest.raises(TosError, match=r"missing \['energy_ratio_max'\]"):
        K.load_targets(p)


# ---------------------------------------------------------------- verdicts on made-up figures
T = K.Targets(ref="tos_sff_1", cells=("tos_ecff_1", "tos_ecff_2"), corners=("tt", "ss"), dtoq_ratio_max=1.10,
              no_slower_than=(("tos_ecff_2", "tos_ecff_1"),), hold_above_ref_max_ps=30.0, transistors_max=76,
              energy_ratio_max=2.4, scan_chain_cells=3,
              energy_cells=("tos_ecff_1",))


def _dtoq(d_ps, e_fj, period=1.5e-9, tried=()):
    return {"delay_rise": d_ps * PS, "delay_fall": (d_ps - 20) * PS, "energy": e_fj * FJ, "energy_in": 3 * FJ,
            "period": period, "tried": list(tried), "setup_rise": 40 * PS, "clk_q_rise": (d_ps - 40) * PS,
            "setup_fall": 30 * PS, "clk_q_fall": (d_ps - 50) * PS}


def _hold(h_ps, limit_ps=None, ok=True, failures=0):
    r = {"hold_1": h_ps * PS, "hold_0": 0.0, "hold_time": h_ps * PS, "checks": 20, "failures": ["x"] * failures}
    if limit_ps is not None:
        r.update(limit=limit_ps * 1e-12, ok=ok)
    return r


def made_up() -> tuple[dict, dict]:
    """Every figure exactly at its target (all PASS): D-to-Q 1.10 x, ecff_2 = ecff_1, energy 2.4 x,
    hold = ref + 30 ps, 76 transistors."""
    res = {}
    for c in T.corners:
        res[("D-to-Q", "tos_sff_1", c)] = _dtoq(200, 10)
        res[("D-to-Q", "tos_ecff_1", c)] = _dtoq(220, 24)
        res[("D-to-Q", "tos_ecff_2", c)] = _dtoq(220, 24)
        res[("hold", "tos_sff_1", c)] = _hold(20)
        res[("hold", "tos_ecff_1", c)] = _hold(50, 50)
        res[("hold", "tos_ecff_2", c)] = _hold(40, 50)
        for cell in T.cells:
            for b in K.MODE_BENCHES:
                res[(b, cell, c)] = {"checks": 12, "failures": [], "ok": True}
    counts = {"tos_sff_1": {"transistors": 56, "devices": 56, "fingered": {}},
              "tos_ecff_1": {"transistors": 76, "devices": 85, "fingered": {"XMN1T": 2}},
              "tos_ecff_2": {"transistors": 76, "devices": 92, "fingered": {"XMNC1": 4}}}
    return res, counts


def _verdicts(res, counts):
    ev = K.evaluate(T, res, counts)
    return {(tab, r["cell"], r.get("corner"), r.get("bench")): r["verdict"] for tab, rows in ev.items() for r in rows}


def test_every_figure_at_its_target_passes():
    v = _verdicts(*made_up())
    assert set(v.values()) == {K.PASS, K.NONE}
    assert all(x == K.NONE for k, x in v.items() if k[1] == "tos_sff_1")
    assert K.fails(K.evaluate(T, *made_up())) == []


@pytest.mark.parametrize("what, change, failing", [
    # D-to-Q 1.11 x the reference's
    ("dtoq", lambda r, n: r[("D-to-Q", "tos_ecff_1", "ss")].update(delay_rise=222 * PS),
     {("dtoq", "tos_ecff_1", "ss", None)}),
    # the reference faster: 1.11 x for both EC flops at tt
    ("dtoq ref", lambda r, n: r[("D-to-Q", "tos_sff_1", "tt")].update(delay_rise=220 / 1.11 * PS),
     {("dtoq", "tos_ecff_1", "tt", None), ("dtoq", "tos_ecff_2", "tt", None)}),
    # drive 2 a hair slower than drive 1 (a D-to-Q below the 1.10 x target)
    ("drive", lambda r, n: [r[("D-to-Q", c, "tt")].update(delay_rise=d * PS) for c, d in
                            (("tos_ecff_1", 210), ("tos_ecff_2", 210.01))],
     {("drive", "tos_ecff_2", "tt", None)}),
    # energy 2.41 x
    ("energy", lambda r, n: r[("D-to-Q", "tos_ecff_1", "tt")].update(energy=24.1 * FJ),
     {("energy", "tos_ecff_1", "tt", None)}),
    # the drive-2 flop's energy is reported, not judged against the drive-1 reference
    ("energy drive 2", lambda r, n: r[("D-to-Q", "tos_ecff_2", "tt")].update(energy=40 * FJ), set()),
    # cell + inputs is information only: no verdict moves
    ("energy inputs", lambda r, n: r[("D-to-Q", "tos_ecff_2", "tt")].update(energy_in=100 * FJ), set()),
    # hold 31 ps above the reference's (check_hold's own verdict still says ok)
    ("hold", lambda r, n: r[("hold", "tos_ecff_1", "tt")].update(hold_time=51 * PS), {("hold", "tos_ecff_1", "tt", None)}),
    # check_hold failed although the hold time found is within the limit
    ("hold check", lambda r, n: r[("hold", "tos_ecff_2", "ss")].update(ok=False, failures=["kept"]),
     {("hold", "tos_ecff_2", "ss", None)}),
    # no hold time within the sweep
    ("hold none", lambda r, n: r[("hold", "tos_ecff_2", "tt")].update(hold_time=None, ok=False),
     {("hold", "tos_ecff_2", "tt", None)}),
    # one failed mode check
    ("mode", lambda r, n: r[("economy", "tos_ecff_1", "ss")].update(failures=["scan net moved"], ok=False),
     {("modes", "tos_ecff_1", "ss", "economy")}),
    # a bench without checks never passes
    ("mode empty", lambda r, n: r[("scan_chain", "tos_ecff_2", "tt")].update(checks=0, ok=False),
     {("modes", "tos_ecff_2", "tt", "scan_chain")}),
    # 77 transistors
    ("count", lambda r, n: n["tos_ecff_2"].update(transistors=77), {("count", "tos_ecff_2", None, None)}),
    # the reference has no target: its own count or figures decide nothing
    ("ref count", lambda r, n: n["tos_sff_1"].update(transistors=200), set()),
])
def test_just_past_each_target_fails(what, change, failing):
    res, counts = made_up()
    change(res, counts)
    v = _verdicts(res, counts)
    assert {k for k, x in v.items() if x == K.FAIL} == failing, what
    assert len(K.fails(K.evaluate(T, res, counts))) == len(failing)


def test_hold_limit_is_the_reference_plus_the_margin():
    assert K._fs(K.hold_limit(20 * PS, T)) == K._fs(50 * PS)
    res, counts = made_up()
    res[("hold", "tos_ecff_1", "tt")]["limit"] = 60 * PS   # checked against another limit: refused
    with pytest.raises(TosError, match="tos_ecff_1/hold/tt"):
        K.evaluate(T, res, counts)


# ---------------------------------------------------------------- the report
NETS = {c: "0123456789ab" for c in T.flops}


def test_report_tables_name_every_cell_corner_and_figure():
    res, counts = made_up()
    res[("D-to-Q", "tos_ecff_2", "ss")].update(period=3e-9, tried=[1.5e-9])
    res[("normal", "tos_ecff_1", "tt")].update(failures=["tos_ecff_1 tt normal, cycle 3: Q expected 1"], ok=False)
    text = K.render(T, res, counts, NETS)
    assert K.report_problems(text, T) == []
    tabs = {t.section: t for t in md_tables(text)}
    assert set(K.TABLES) <= set(tabs)
    dq = tabs["D-to-Q"].rows
    assert {(r["cell"], r["corner"]) for r in dq} == {(c, k) for c in T.flops for k in T.corners}
    row = next(r for r in dq if r["cell"] == "tos_ecff_1" and r["corner"] == "tt")
    assert (row["D-to-Q ps"], row["/ tos_sff_1"], row["target (at most)"], row["verdict"]) == ("220.0", "1.100", "1.10", "PASS")
    e = next(r for r in tabs["Energy per cycle"].rows if r["cell"] == "tos_ecff_1" and r["corner"] == "ss")
    assert (e["energy cell fJ"], e["cell + inputs fJ"], e["target (at most)"], e["verdict"]) == ("24.00", "27.00", "2.4", "PASS")
    h = next(r for r in tabs["Hold"].rows if r["cell"] == "tos_ecff_1" and r["corner"] == "tt")
    assert (h["hold time ps"], h["tos_sff_1 hold ps"], h["limit ps"], h["verdict"]) == ("50", "20", "50", "PASS")
    m = next(r for r in tabs["Mode benches"].rows if r["cell"] == "tos_ecff_1" and r["corner"] == "tt"
             and r["bench"] == "normal")
    assert (m["failures"], m["verdict"]) == ("1", "FAIL")
    assert {r["cell"]: r["transistors"] for r in tabs["Transistors"].rows} == {"tos_sff_1": "56", "tos_ecff_1": "76",
                                                                             "tos_ecff_2": "76"}
    # the longer period is said, and the failing bench's first failure
    assert "tos_ecff_2 at ss: 3 ns (at 1.5 ns Q had not settled" in text
    assert "- tos_ecff_1 tt normal: tos_ecff_1 tt normal, cycle 3: Q expected 1" in text
    # the same figures give the same text, whatever order they came in
    assert K.render(T, dict(reversed(list(res.items()))), counts, NETS) == text


def test_report_problems_catch_a_missing_row_or_column():
    res, counts = made_up()
    text = K.render(T, res, counts, NETS)
    lines = text.splitlines()
    no_row = "\n".join(ln for ln in lines if not ln.startswith("| tos_ecff_2 | ss | economy"))
    assert K.report_problems(no_row, T) == ["Mode benches: 0 rows of tos_ecff_2 ss economy"]
    no_verdict = text.replace("| 76 | PASS |", "| 76 | maybe |", 1)
    assert K.report_problems(no_verdict, T) == ["Transistors: tos_ecff_1 verdict 'maybe'"]
    no_section = text.replace("## Hold", "## Holding")
    assert K.report_problems(no_section, T) == ["no table under '## Hold'"]


def test_writer_leaves_an_unchanged_report_untouched(tmp_path):
    p = tmp_path / "circuit.md"
    assert K.write_if_changed(p, "a\n")
    st = p.stat()
    assert not K.write_if_changed(p, "a\n")
    assert p.stat().st_mtime_ns == st.st_mtime_ns and p.stat().st_ino == st.st_ino
    assert K.write_if_changed(p, "b\n") and p.read_text() == "b\n"


def test_a_failing_bench_is_named(monkeypatch):
    """measure() stops naming cell, corner and bench of each job that raised (one process here)."""
    def fake(job, n):
        if job.bench == "economy" and job.cell == "tos_ecff_2" and job.corner == "ss":
            raise TosError("tos_ecff_2/economy/ss", "ngspice: timestep too small")
        if job.bench == "hold" and job.limit is None and job.corner == "tt":
            raise RuntimeError("sweep broke")
        return {"hold_time": 0.0} if job.bench == "hold" else {}
    import concurrent.futures as cf
    monkeypatch.setattr(K, "run_job", fake)
    monkeypatch.setattr(K, "ProcessPoolExecutor", lambda n, mp_context=None: cf.ThreadPoolExecutor(1))
    with pytest.raises(TosError) as e:
        K.measure(T, 1, log=lambda *a: None)
    msg = str(e.value)
    assert "tos_ecff_2 ss economy: tos_ecff_2/economy/ss: ngspice: timestep too small" in msg
    assert "tos_sff_1 tt hold: RuntimeError: sweep broke" in msg
    assert "tos_ecff_1 tt hold: not run (no limit: tos_sff_1's hold sweep failed)" in msg
    assert "no report written" in msg


def test_committed_report_is_complete_and_names_the_current_netlists():
    """library/reports/circuit.md (written by make circuit): every table, cell, corner and verdict,
    and the netlists it measured are the CDLs in the tree now (a stale report fails)."""
    T2 = K.load_targets()
    text = K.REPORT.read_text()
    assert K.report_problems(text, T2) == []
    nets = {r["cell"]: r["sha256 (first 12)"] for t in md_tables(text) if t.section == "Netlists" for r in t.rows}
    assert nets == {c: K._sha(flow.cdl_path(c)) for c in T2.flops}
