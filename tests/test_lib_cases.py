"""Known answers for the shipped Liberty (issue 35): every case of
../shared/cases/c-lib-constraints/cases.yaml is one Liberty entry at one table point, with the
bound an independent bench found for it. Each case is judged twice:

  * the shipped value against the case's bound ("at least X ns" / "at most X pF");
  * the project's own bench (sim/characterize: the set-up and measurement decks that measured
    the entry) run at the shipped value on the R+C netlist of the committed layout: a setup or
    hold there must capture the right value within the push-out, a pulse that wide must write
    every value it can write, and a pin capacitance must be at least the largest over the
    pin's states (pin_charges) less CAP_TOL.

A case file that is missing, or a case this runner cannot read, fails: it is never skipped.
"""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np
import pytest
import yaml

from tolerant_sizer import ROOT, flow, libflow
from tolerant_sizer.sim import characterize as C
from tolerant_sizer.verify import magic
from tolerant_sizer.views import liberty

CASES = ROOT.parent / "shared" / "cases" / "c-lib-constraints" / "cases.yaml"
CAP_TOL = 0.10        # a pin capacitance may be this much under the bench's largest state (slews differ)
UNITS = {"ns": 1.0, "ps": 1e-3, "pf": 1.0, "ff": 1e-3, None: 1.0}
WORK = flow.BUILD / "test_lib_cases" / os.environ.get("PYTEST_XDIST_WORKER", "main")


def _cases() -> list:
    if not CASES.is_file():
        return [pytest.param(None, id="cases-file-missing")]
    data = yaml.safe_load(CASES.read_text())
    cases = (data or {}).get("cases") if isinstance(data, dict) else None
    if not isinstance(cases, list) or not cases:
        return [pytest.param(None, id="cases-file-unreadable")]
    return [pytest.param(c, id=str(c.get("id", f"case{i}")) if isinstance(c, dict) else f"case{i}")
            for i, c in enumerate(cases)]


def parse_bound(text: str) -> tuple[str, float]:
    """'at least -0.17 ns' -> ('>=', -0.17); 'at most 2 fF ...' -> ('<=', 0.002) (Liberty units)."""
    m = re.match(r"\s*at (least|most)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*(ns|ps|pF|fF)?\b",
                 str(text), re.I)
    if not m:
        raise ValueError(f"bound '{text}' is not 'at least|at most <number> [ns|ps|pF|fF]'")
    unit = m.group(3).lower() if m.group(3) else None
    return (">=" if m.group(1).lower() == "least" else "<="), float(m.group(2)) * UNITS[unit]


def _interp(lib: liberty.Group, g: liberty.Group, table: str, point: dict, where: str) -> float:
    """Value of the table group `table` of timing group `g` at `point` (the template's variable
    names -> values), linear between index points; `lib` holds the templates."""
    t = g.one(table)
    tpl = [x for x in lib.groups if x.type == "lu_table_template" and x.args == [t.args[0]]]
    assert tpl, f"{where}: no lu_table_template {t.args[0]}"
    variables = [tpl[0].attrs.get(f"variable_{k}") for k in (1, 2) if tpl[0].attrs.get(f"variable_{k}")]
    vals = g.table(table)
    axes = []
    for k, var in enumerate(variables, 1):
        assert var in point, f"{where}: the case gives no {var} (the table's variable_{k})"
        axes.append((g.index(table, k), float(point[var])))
    for idx, x in axes:
        assert idx[0] - 1e-9 <= x <= idx[-1] + 1e-9, f"{where}: {x} outside the table index {idx}"
    if len(axes) == 1:      # one variable: values() is one row along index_1
        assert vals.size == len(axes[0][0]), f"{where}: {vals.size} values for {len(axes[0][0])} index points"
        return float(np.interp(axes[0][1], axes[0][0], vals.ravel()))
    row = [np.interp(axes[0][1], axes[0][0], vals[:, j]) for j in range(vals.shape[1])]
    return float(np.interp(axes[1][1], axes[1][0], row))


def shipped_value(cell: str, corner: str, entry: dict, point: dict) -> float:
    """The shipped Liberty's value of a case's entry (measured on the committed layout)."""
    p = libflow.liberty_path(corner)
    assert p.is_file(), f"{p} is missing: the shipped Liberty is committed"
    text = p.read_text()
    digest = libflow.layout_digest(cell)
    assert digest in text, f"{p} was not measured on the current layout ({digest}): run make lib"
    lib = liberty.read_liberty(p)
    cg = lib.one("cell", cell)
    pins = [g for g in cg.find("pin") if g.args == [entry["pin"]]]
    assert pins, f"{cell} has no pin {entry['pin']} in {p}"
    pin = pins[0]
    where = f"{p}: {cell}/{entry['pin']}"
    if "attribute" in entry:
        assert entry["attribute"] in pin.attrs, f"{where}: no attribute {entry['attribute']}"
        return float(pin.attrs[entry["attribute"]])
    related = entry.get("related_pin", entry["pin"] if entry["timing_type"] == "min_pulse_width" else None)
    tgs = [t for t in pin.find("timing") if t.attrs.get("timing_type") == entry["timing_type"]
           and t.attrs.get("related_pin") == related]
    assert len(tgs) == 1, f"{where}: {len(tgs)} timing groups {entry['timing_type']} related to {related}"
    return _interp(lib, tgs[0], entry["table"], point, f"{where} {entry['timing_type']} {entry['table']}")


_RC: dict[str, Path] = {}


def _rc(cell: str) -> Path:
    """The R+C netlist libflow measures: GDS from the committed layout source, Magic's R+C
    extraction (one per cell and test worker)."""
    if cell not in _RC:
        gds = flow.write_gds(cell, out=WORK / "gds" / f"{cell}.gds")
        _RC[cell] = magic.extract_rc(gds, cell, WORK / "rc" / cell)
    return _RC[cell]


def _part_load(cell: str) -> float:
    """The load the characterization's constraint and pulse parts use (the load index as libflow builds it)."""
    return C.part_load(libflow.cell_loads(cell, libflow.kit_facts())[2])


def bench_verdict(cell: str, corner: str, entry: dict, point: dict, value: float) -> tuple[bool, str]:
    """The project's bench at the shipped value: (passes, what it saw)."""
    net, load = _rc(cell), _part_load(cell)
    if "attribute" in entry:
        attr = entry["attribute"]
        slews = libflow.kit_facts()["slews"]
        slew = float(point.get("input_transition", slews[len(slews) // 2]))
        states = C.pin_charges(cell, net, corner, entry["pin"], slew, load)
        pick = {"capacitance": lambda s: (s["rise"] + s["fall"]) / 2, "rise_capacitance": lambda s: s["rise"],
                "fall_capacitance": lambda s: s["fall"]}
        assert attr in pick, f"{cell}/{entry['pin']}: attribute {attr} is not a pin capacitance"
        worst = max(pick[attr](s) for s in states)
        seen = "; ".join(f"{s['state']}: {pick[attr](s):.5f} pF" for s in states)
        return value >= (1 - CAP_TOL) * worst, f"{attr} per pin state: {seen}"
    if entry["timing_type"] == "min_pulse_width":
        level = {"rise_constraint": 1, "fall_constraint": 0}[entry["table"]]
        got = C.check_pulse(cell, net, corner, entry["pin"], level, float(point["related_pin_transition"]),
                            value, load)
        return all(got.values()), f"a {value:.4f} ns pulse takes effect: {got}"
    r = C.check_constraint(cell, net, corner, entry["pin"], entry["related_pin"], entry["timing_type"],
                           entry["table"], float(point["related_pin_transition"]),
                           float(point["constrained_pin_transition"]), value, load)
    return r["ok"], f"{r['observed']} at {value:.4f} ns: {'passes' if r['ok'] else r['why']}"


@pytest.mark.parametrize("case", _cases())
def test_shipped_liberty_meets_known_answer(case):
    assert case is not None, (f"{CASES} is missing or holds no cases: the known answers of issue 35 "
                              f"(../shared beside the clone) are part of CI")
    for k in ("id", "cell", "entry", "bound"):
        assert k in case, f"{CASES}: case {case.get('id', '?')} has no '{k}'"
    cell, entry, point = case["cell"], case["entry"], case.get("point") or {}
    corner = case.get("corner", "tt")
    value = shipped_value(cell, corner, entry, point)
    op, bound = parse_bound(case["bound"])
    ok_bound = value >= bound if op == ">=" else value <= bound
    assert ok_bound, f"{case['id']}: shipped {value:.6g} is not {op} {bound:.6g} ({case['bound']})"
    ok, seen = bench_verdict(cell, corner, entry, point, value)
    assert ok, f"{case['id']}: shipped {value:.6g}, the project's bench: {seen}"


@pytest.mark.parametrize("text,want", [("at least -0.17 ns", (">=", -0.17)),
                                       ("at least 0.0066 pF (the largest state, less 10 %)", (">=", 0.0066)),
                                       ("at most 240 ps", ("<=", 0.24)), ("at least 7.3 fF", (">=", 0.0073))])
def test_bound_parser(text, want):
    op, v = parse_bound(text)
    assert op == want[0] and v == pytest.approx(want[1])


def test_bound_parser_refuses_what_it_cannot_read():
    with pytest.raises(ValueError, match="not 'at least"):
        parse_bound("about 0.2 ns")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_shipped_windows_have_positive_width(corner):
    """Setup + hold of one data edge at one table point is the width of the window in which the
    data must not move: never negative (the shipped tos_lat2p_1 D1 rise had -0.0097 ns when the
    hold tables held the other data edge)."""
    p = libflow.liberty_path(corner)
    lib = liberty.read_liberty(p)
    n = 0
    for cg in lib.find("cell"):
        for pin in cg.find("pin"):
            tg = {}
            for t in pin.find("timing"):
                m = re.match(r"(setup|hold)_(rising|falling)$", t.attrs.get("timing_type", ""))
                if m:
                    tg[(m.group(1), m.group(2), t.attrs["related_pin"])] = t
            for (kind, edge, rel), t in tg.items():
                if kind != "setup":
                    continue
                h = tg.get(("hold", edge, rel))
                assert h is not None, f"{cg.args[0]}/{pin.args[0]}: setup_{edge} {rel} without a hold"
                for nm in ("rise_constraint", "fall_constraint"):
                    w = t.table(nm) + h.table(nm)
                    assert (w >= 0).all(), f"{p}: {cg.args[0]}/{pin.args[0]} vs {rel} {nm}: setup + hold {w.tolist()}"
                    n += 1
    assert n > 0, f"{p}: no setup/hold pair"


OPTIMISTIC = Path(__file__).parent / "cases" / "lib_optimistic.yaml"


@pytest.mark.parametrize("case", [pytest.param(c, id=c["id"]) for c in yaml.safe_load(OPTIMISTIC.read_text())["cases"]])
def test_bench_fails_an_optimistic_value(case):
    """The other side of every judgement above: the bench run at a value known to be optimistic
    (tests/cases/lib_optimistic.yaml: the values issue 35 found shipped) fails."""
    ok, seen = bench_verdict(case["cell"], case.get("corner", "tt"), case["entry"], case.get("point") or {},
                             float(case["value"]))
    assert not ok, f"{case['id']}: the bench passes {case['value']}: {seen}"
