"""The planted faults of cells/faults.yaml are caught by the checks that must catch them, and the
unchanged cells (controls) raise no flag. Only faults of built cells (a layout source in
library/layout/) are tests; a planted fault of a cell not yet built is a row of the unmet list
(`make unmet`, brief.yaml's planted_faults), never a skipped test."""
from __future__ import annotations

import pytest

from tolerant_sizer import faults as F

ALL = F.all_faults()
PLANTED = [f for f in ALL if f.planted and f.built()]
CONTROLS = [f for f in ALL if f.control and f.built()]
WORK = F.flow.BUILD / "test_faults"
# the brief's damaged copies these faults are: inputs of an asymmetric cell swapped (2), an
# inner node cut (3)
DAMAGED_INPUTS = (2, 3)


def _planted(f: F.Fault):
    marks = [pytest.mark.brief("planted_fault", subject=f.name)]
    if f.planted in DAMAGED_INPUTS:
        marks.append(pytest.mark.brief("damaged_inputs", subject=f.name))
    return pytest.param(f, id=f.name, marks=marks)


def _run(f: F.Fault, must_only: bool) -> F.FaultResult:
    return F.run([f], must_only=must_only, root=WORK)[0]


def test_planted_faults_are_listed():
    """Every planted kind is in the list, and kinds 1 and 3 run live on a built cell."""
    listed = {f.planted for f in ALL if f.planted}
    assert {1, 2, 3} <= listed
    assert any(f.planted == 1 for f in PLANTED)
    assert any(f.planted == 3 for f in PLANTED)


@pytest.mark.parametrize("fault", [_planted(f) for f in PLANTED])
def test_planted_fault_is_caught(fault):
    r = _run(fault, must_only=True)
    for c in fault.must_catch:
        o = r.outcomes[c]
        assert o.status == "caught", f"{fault.name}: {c} {o.status}: {o.detail}"
    assert not r.bad, F.details([r])


@pytest.mark.parametrize("fault", CONTROLS, ids=lambda f: f.name)
def test_unchanged_cell_raises_no_flag(fault):
    r = _run(fault, must_only=False)
    flagged = {c: o for c, o in r.outcomes.items() if o.status not in ("clean", "n.a.")}
    assert not flagged, F.details([r])
    assert r.outcomes["charge_injection"].status == "n.a."   # never reported as a pass


def test_selector_that_matches_nothing_is_an_error(tmp_path):
    f = F.Fault("no_such_shape", "tos_maj3_1", must_catch=["lvs"],
                ops=[{"remove": {"layer": "mcon", "net": "NO_SUCH_NET"}}])
    with pytest.raises(F.TosError, match="matches no shape"):
        F.prepare(f, tmp_path)


def test_bad_fault_list_names_file_and_line(tmp_path):
    p = tmp_path / "faults.yaml"
    p.write_text("faults:\n  - name: a\n    cell: tos_maj3_1\n    must_catch: [lvs]\n    ops: []\n"
                 "  - name: b\n    cell: tos_maj3_1\n    must_catch: [drc]\n    ops: [{explode: {}}]\n")
    with pytest.raises(F.TosError, match=r"faults.yaml:2"):
        F.load_faults(p)
    p.write_text("faults:\n  - name: b\n    cell: tos_maj3_1\n    must_catch: [charge_injection]\n"
                 "    ops: [{remove: {layer: mcon}}]\n")
    with pytest.raises(F.TosError, match=r"faults.yaml:2.*must_catch"):
        F.load_faults(p)
