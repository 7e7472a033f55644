"""The fast setup/hold machinery of sim/characterize.py: the search (bracket from a guessed
boundary, then bisection / regula falsi), the restart of a measurement deck from a set-up
run's settled state (.ic), ngspice's thread count, parameter batching, zero capacitors, and the
shipped Liberty's latch tables measured again with the fast method (equal within the search
resolution)."""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np
import pytest

from tolerant_sizer import flow, libflow
from tolerant_sizer.errors import TosError
from tolerant_sizer.sim import characterize as C
from tolerant_sizer.sim import ngspice as N
from tolerant_sizer.verify import magic
from tolerant_sizer.views import liberty

RES = C.BISECT_RES


# ---------------------------------------------------------------- search logic (no ngspice)
def _oracle(boundary: float, passes_below: bool):
    """f(x) like _observe's: passes on one side of `boundary`; counts its calls."""
    calls = []

    def f(x):
        calls.append(x)
        ok = (x < boundary) if passes_below else (x > boundary)
        return {"ok": ok}
    return f, calls


@pytest.mark.parametrize("passes_below", [True, False])
@pytest.mark.parametrize("boundary", [-2.9e-9, -0.43e-9, 0.0123e-9, 1.7e-9])
@pytest.mark.parametrize("guess", [None, -0.4e-9, 0.5e-9, 2.95e-9, 5e-9])
def test_bracket_then_search_finds_the_boundary(boundary, passes_below, guess):
    w = 3e-9
    good_end, bad_end = (-w, w) if passes_below else (w, -w)
    f, calls = _oracle(boundary, passes_below)
    good, bad = C._bracket(f, good_end, bad_end, guess)
    assert bad is not None
    assert f(good)["ok"] and not f(bad)["ok"]          # a real bracket
    x = C._search(f, good, bad, RES)
    assert f(x)["ok"] and abs(x - boundary) <= RES
    assert x not in (good_end,) or abs(boundary - good_end) <= RES


def test_bracket_reports_no_boundary_and_a_good_guess_saves_runs():
    f, _ = _oracle(10e-9, True)                          # passes everywhere in the window
    assert C._bracket(f, -3e-9, 3e-9, None) == (-3e-9, None)
    assert C._bracket(f, -3e-9, 3e-9, 0.1e-9)[1] is None
    f1, c1 = _oracle(0.4321e-9, True)
    C._search(f1, *C._bracket(f1, -3e-9, 3e-9, None), RES)
    f2, c2 = _oracle(0.4321e-9, True)
    C._search(f2, *C._bracket(f2, -3e-9, 3e-9, 0.44e-9), RES)
    assert len(c2) < len(c1) - 3, (len(c1), len(c2))


def test_guess_follows_the_data_ramp():
    assert C._guess([], 1e-9) is None
    g = C._guess([(1.67e-11, -0.172e-9)], 0.833e-9)
    assert g == pytest.approx(-0.172e-9 + C.SEARCH_SLOPE * (0.833e-9 - 1.67e-11))
    assert g < -0.172e-9                                  # a slower data ramp: earlier boundary


# ---------------------------------------------------------------- ngspice layer
def test_ngspice_single_thread_and_batched_params():
    assert "set num_threads=1" in N.INIT_COMMANDS
    deck = "* rc\n.param tau_r=1k\nV1 a 0 pwl(0 0 10p 1)\nR1 a b {tau_r}\nC1 b 0 1p\n"
    with N.Session(deck, "rc/params", backend="lib") as s:
        a = s.run_tran(1e-12, 2e-9)
        s.alterparams({"tau_r": 2000})
        b = s.run_tran(1e-12, 2e-9)
        s.alterparams({"tau_r": 2000})          # unchanged: nothing sent, same result
        c = s.run_tran(1e-12, 2e-9)
    vb = lambda r, t: float(np.interp(t, r["time"], r["b"]))
    assert vb(a, 1e-9) == pytest.approx(1 - np.exp(-1e-9 / 1e-9), abs=0.01)
    assert vb(b, 1e-9) == pytest.approx(1 - np.exp(-1e-9 / 2e-9), abs=0.01)
    assert np.array_equal(b["b"], c["b"])


def test_zero_capacitors_dropped_only():
    text = "C1 a b 0f\nC2 a b 0.0\nc3 a b 0\nC4 a b 0.01f\nC5 a b 10f\nR1 a b 0\nC6 a b 0e0\n"
    kept = C._ZERO_CAP.sub("", text)
    assert kept.splitlines() == ["C4 a b 0.01f", "C5 a b 10f", "R1 a b 0", "C6 a b 0e0"]


# ---------------------------------------------------------------- restart from a settled state
def _latch_net() -> Path:
    """The latch's R+C netlist as libflow extracts it (build/lib/rc), else its CDL."""
    rc = libflow.WORK / "rc" / "tos_lat2p_1" / "tos_lat2p_1.rc.spice"
    return rc if rc.is_file() else flow.cdl_path("tos_lat2p_1")


def test_restart_from_set_up_state_continues_the_run():
    """A deck started in the state a set-up run ends in (.ic on every node) follows the set-up
    run continued: every node within 0.5 mV 1 ns later (the measured figure is 25 uV)."""
    lg = C.load_logic("tos_lat2p_1")
    net = _latch_net()
    levels = [{"C1": 0, "C2": 0, "D1": 0, "D2": 0}, {"C1": 1, "C2": 0, "D1": 1, "D2": 0},
              {"C1": 0, "C2": 0, "D1": 0, "D2": 0}]
    per = C.q(2e-9)
    pre = C._Deck("tos_lat2p_1", net, "ss", lg)
    pre.params.update(per=per, trf=C.q(C.ramp(0.01)))
    pre.copy("a", {p: C._pwl_at([v[p] for v in levels], [f"{k}*per" for k in range(3)], "trf")
                   for p in lg.inputs}, {"Q": 0.009})
    text = pre.text_deck()
    t_end = 3 * per
    steps = [C.Step(v) for v in levels]
    vdd = pre.vdd
    state = C._set_up(text, "a", lg, steps, vdd, {"per": per}, [per, 2 * per, t_end], "restart test")
    assert any(k.startswith("xa.") for k in state) and "a_q" in state and "a_c1" not in state
    with N.Session(text, "continued") as s:
        s.alterparams({"per": per})
        r = s.run_tran(1e-12, t_end * C.TQ + 1e-9, max_step=C.TMAX_CONSTRAINT)
    dk = C._Deck("tos_lat2p_1", net, "ss", lg)
    dk.copy("a", {p: f"{{{levels[-1][p]}*vdd}}" for p in lg.inputs}, {"Q": 0.009})
    with N.Session(dk.text_deck() + C._ic_lines(state), "restarted") as s:
        r2 = s.run_tran(1e-12, 1e-9, max_step=C.TMAX_CONSTRAINT)
    dev = max(abs(float(np.interp(1e-9, r2["time"], r2[k])) - float(np.interp(t_end * C.TQ + 1e-9, r["time"], r[k])))
              for k in state)
    assert dev < 0.5e-3, dev
    # and a state that is not one: the restart is taken from a moving copy -> an error
    with pytest.raises(TosError, match="not settle"):
        C._set_up(text, "a", lg, steps[:2], vdd, {"per": per}, [per, per + C.q(30e-12)], "moving test")


def test_closing_clock_edges_come_first_then_opening_ones_then_data():
    """tos_sff_1's scan latches in one step: SCB falls (LB closes), SCA rises (LA opens) and SI
    changes. The model keeps LB's old value; in time that is SCB's edge, then SCA's, then SI's."""
    lg = C.load_logic("tos_sff_1")
    base = {"CAPTURE": 0, "CLK": 0, "D": 0, "SCA": 0, "SCB": 1, "SI": 0, "UPDATE": 0}
    steps = [C.Step(base), C.Step({**base, "SCB": 0, "SCA": 1, "SI": 1}), C.Step({**base, "SCB": 0, "SCA": 1, "SI": 0})]
    order, depth = C.clock_first(lg, steps, lambda p: f"tr_{p.lower()}")
    assert order["SCB"] == {} and order["SCA"] == {1: "tr_scb"} and order["SI"] == {1: "tr_scb+tr_sca"}
    assert depth == 3
    assert all(v == {} for p, v in order.items() if p not in ("SCA", "SI"))    # step 2 moves no clock


@pytest.mark.parametrize("cell", ["tos_sff_1", "tos_lat2p_1"])
def test_the_measured_cycle_follows_a_cycle_with_the_data_held(cell):
    """Every setup/hold walk enters the measured clock cycle after one whole cycle with the data
    pin at the old value (issue 47: the stacks' inner nodes keep the data's history): the clock
    closes and opens again with the data pin unchanged, and nothing else moves."""
    lg = C.load_logic(cell)
    for plan in C.constraint_plans(lg):
        for kind in ("setup", "hold"):
            for de in (1, -1):
                steps, ci, *_ = C.constraint_walk(lg, plan, de, kind)
                held = [k for k, st in enumerate(steps) if st.label.startswith("data held")]
                assert held == [ci - 2, ci - 1] if kind == "setup" else [ci - 3, ci - 2], (plan.name, kind, de)
                a, b, c = (steps[k].env for k in (held[0] - 1, held[0], held[1]))
                assert a[plan.data] == b[plan.data] == c[plan.data]
                assert {p for p in lg.inputs if a[p] != b[p]} == {plan.clock} and c == a, (plan.name, kind, de)


def test_a_step_with_clock_and_data_edges_runs_as_the_model_or_fails():
    """A walk step that closes a latch and changes its data (issue 47): the model keeps the old
    value. With both edges at the step's start a slow clock (1.5 ns) lets the new data in; the
    set-up run then ends with an output the model does not give, and _set_up says so instead of
    handing on a state the walk was not chosen for. clock_first starts the data edge when the
    clock's ramp has ended, and the same steps give the model's outputs."""
    lg = C.load_logic("tos_lat2p_1")
    net = _latch_net()
    # C1 open with D1 = 1 (Q = 1); C1 falls while D1 falls: the model holds Q = 1
    levels = [{"C1": 1, "C2": 0, "D1": 0, "D2": 0}, {"C1": 1, "C2": 0, "D1": 1, "D2": 0},
              {"C1": 0, "C2": 0, "D1": 0, "D2": 0}]
    steps = [C.Step(v) for v in levels]
    assert [m["Q"] for m in C.model_outputs(lg, steps)] == [0, 1, 1]
    order, depth = C.clock_first(lg, steps, lambda p: "trc" if p in lg.clocks else "trd")
    assert order == {"C1": {}, "C2": {}, "D1": {2: "trc"}, "D2": {}} and depth == 2
    per = C.q(6e-9)
    ends = [per * (k + 1) for k in range(3)]
    params = {"per": per, "trc": C.q(C.ramp(1.5)), "trd": C.q(C.ramp(0.01))}
    for first in (False, True):
        pre = C._Deck("tos_lat2p_1", net, "tt", lg)
        pre.params.update(per=0, trc=0, trd=0)
        pre.copy("a", {p: C._pwl_at([v[p] for v in levels], [f"{k}*per" for k in range(3)],
                                    "trc" if p in lg.clocks else "trd", order[p] if first else None)
                       for p in lg.inputs}, {"Q": 0.0005})
        if first:
            state = C._set_up(pre.text_deck(), "a", lg, steps, pre.vdd, params, ends, "clock first")
            assert state["a_q"] > 0.98 * pre.vdd
        else:
            with pytest.raises(TosError, match="model's outputs.*Q=0"):
                C._set_up(pre.text_deck(), "a", lg, steps, pre.vdd, params, ends, "race")


# ---------------------------------------------------------------- the shipped tables, again
def _shipped(cell: str, corner: str):
    """`cell`'s group in the shipped Liberty; the test fails when the file is missing or was not
    measured on the current layout (the Liberty is behind the layout: nothing to compare with)."""
    p = libflow.liberty_path(corner)
    assert p.is_file(), f"{p} is missing: the shipped Liberty is committed (git checkout library/liberty)"
    text = p.read_text()
    digest = libflow.layout_digest(cell)
    assert digest in text, (f"{p} was not measured on the current layout ({digest}): the shipped Liberty "
                            f"is behind the layout; run make lib (or libflow lib --cell {cell} --merge)")
    return liberty.read_liberty(p).one("cell", cell)


# one folder per pytest-xdist worker: each worker builds the module fixture itself
RC_WORK = flow.BUILD / "test_characterize_fast" / os.environ.get("PYTEST_XDIST_WORKER", "main")


@pytest.fixture(scope="module")
def latch_rc() -> Path:
    """tos_lat2p_1's R+C netlist built the way libflow.netlist_for builds the one the shipped
    Liberty was measured on: its GDS from the committed layout source, then Magic's R+C extraction."""
    cell = "tos_lat2p_1"
    gds = flow.write_gds(cell, out=RC_WORK / "gds" / f"{cell}.gds")
    return magic.extract_rc(gds, cell, RC_WORK / "rc" / cell)


@pytest.mark.parametrize("corner,kind,edge,row", [("tt", "setup", "rise", 0), ("ss", "hold", "fall", 2)])
def test_latch_constraint_row_equals_shipped_liberty(latch_rc, corner, kind, edge, row):
    """One row (3 data slews) of tos_lat2p_1's D1/C1 setup or hold, measured again on the
    netlist libflow measured the shipped Liberty on, equals the shipped row within the search
    resolution (the old method and the fast one end anywhere within it of the boundary)."""
    cell = "tos_lat2p_1"
    shipped = _shipped(cell, corner)
    net = latch_rc
    pin = next(p for p in shipped.find("pin") if p.args[0] == "D1")
    tg = next(t for t in pin.find("timing") if t.attrs["timing_type"] == f"{kind}_falling"
              and t.attrs["related_pin"].strip('"') == "C1")
    want = tg.table(f"{edge}_constraint")[row]
    kit = libflow.kit_facts()
    loads = libflow.cell_loads(cell, kit)[2]
    part = f"constraint:D1:C1:falling:{kind}:{edge}:{row}"
    got = C.run_part(cell, net, corner, part, kit["slews"], loads, kit["vio"])["constraint"][kind][edge][row]
    assert np.max(np.abs(np.array(got) - np.array(want))) <= RES * 1e9 + 1e-6, (got, want)
