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


# faults of cells not built yet that have a draft placement (cells/<cell>/placement.draft.yaml, e.g.
# the EC flops, too wide for a row): checked against the draft without building it
DRAFTED = [f for f in ALL if not f.control and not f.built()
           and (F.flow.CELLS_DIR / f.cell / "placement.draft.yaml").is_file()]
DEVICE_KEYS = ("gate_of", "in_column_of", "channel_of")


def _devices_named(node) -> set[str]:
    """Devices a fault's operations name in their selectors and refs."""
    out = set()
    if isinstance(node, dict):
        for k, v in node.items():
            if k in DEVICE_KEYS and isinstance(v, str):
                out.add(v)
            else:
                out |= _devices_named(v)
    elif isinstance(node, list):
        for v in node:
            out |= _devices_named(v)
    return out


@pytest.mark.parametrize("fault", DRAFTED, ids=lambda f: f.name)
def test_unbuilt_cell_fault_matches_its_draft(fault):
    """A fault of a cell without a layout source names devices that its draft placement puts in gate
    columns, and its generator edits (connect, placement_replace) give a CDL and placement that load
    and agree (every gate between the nodes it connects): so it goes live as written once the draft
    becomes the cell's placement.yaml."""
    from tolerant_sizer.gen.cdl import parse_cdl
    from tolerant_sizer.gen.placement import load_placement
    draft = F.flow.CELLS_DIR / fault.cell / "placement.draft.yaml"
    sub = parse_cdl(F.flow.cdl_path(fault.cell), fault.cell)
    cols, _ = F._columns(load_placement(draft, sub), sub)
    placed = {d for c in cols for d in c}
    named = _devices_named(F.expand_ops(fault))
    assert named <= placed, f"{fault.name}: {sorted(named - placed)} not in a gate column of {draft}"
    if fault.generator:
        text, rows = F.generator_inputs(fault, draft)
        d = F.flow.BUILD / "test_faults" / "drafted" / fault.name
        d.mkdir(parents=True, exist_ok=True)
        (d / f"{fault.cell}.cdl").write_text(text)
        (d / "placement.yaml").write_text(F.yaml.safe_dump(rows, default_flow_style=True))
        load_placement(d / "placement.yaml", parse_cdl(d / f"{fault.cell}.cdl", fault.cell))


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
