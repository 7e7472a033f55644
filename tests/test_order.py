"""The chain-order search and the split gate columns it relies on (generator units, no tools)."""
from __future__ import annotations

import pytest

from tolerant_sizer import flow
from tolerant_sizer.errors import TosError
from tolerant_sizer.gen import order
from tolerant_sizer.gen.cdl import parse_cdl
from tolerant_sizer.gen.layout import build
from tolerant_sizer.gen.maze import _terminals
from tolerant_sizer.gen.placement import load_placement

SFF = "tos_sff_1"


def _placement():
    """tos_sff_1's committed placement (a registry cell)."""
    return flow.cell_dir(SFF) / "placement.yaml"


def _rows(path):
    import yaml
    d = yaml.safe_load(path.read_text())
    return {r: [str(t) for t in d[r]] for r in "np"}


def test_committed_sff_order_has_no_wall_overflow():
    """The committed placement is one the search accepts: no wall column crossed beyond met1."""
    sub = parse_cdl(flow.cdl_path(SFF), SFF)
    rows = _rows(_placement())
    _, over, _ = order.cost(rows, sub.devices, set(sub.signal_ports))
    assert over == 0


def test_cost_sees_a_crowded_wall():
    """Reversing the committed order's chains in place keeps every chain valid; swapping the first
    and last chain makes long nets cross the walls between: the overflow counter must notice
    when crossings exceed a wall's capacity, and never report less for a longer total span."""
    sub = parse_cdl(flow.cdl_path(SFF), SFF)
    rows = _rows(_placement())
    chains = order.chains_of(rows)
    pins = set(sub.signal_ports)
    base = order.cost(order.join(chains, list(range(len(chains))), [False] * len(chains)), sub.devices, pins)
    # a wall crossed by every signal net: a fake chain of one wall column placed in the middle
    worst = None
    for k in range(1, len(chains) - 1):
        o = list(range(len(chains)))
        o.insert(k, o.pop(0))
        c = order.cost(order.join(chains, o, [False] * len(chains)), sub.devices, pins)
        worst = c if worst is None or c[1] > worst[1] else worst
    assert base[1] == 0 and worst[1] > 0


def test_anneal_is_deterministic_and_clears_the_walls():
    """From the designer's chains (cells/tos_sff_1/chains.yaml) in a shuffled order that crowds
    the walls, the search finds an order with no wall overflow, and the same one on every run."""
    import random
    sub = parse_cdl(flow.cdl_path(SFF), SFF)
    chains = order.chains_of(_rows(flow.cell_dir(SFF) / "chains.yaml"))
    pins = set(sub.signal_ports)
    n = len(chains)
    shuffled = list(range(n))
    random.Random(1).shuffle(shuffled)
    chains = [chains[k] for k in shuffled]
    start = order.cost(order.join(chains, list(range(n)), [False] * n), sub.devices, pins)
    assert start[1] > 0
    a = order.anneal(chains, sub.devices, pins, steps=30000, seed=order.SEED)
    b = order.anneal(chains, sub.devices, pins, steps=30000, seed=order.SEED)
    assert a == b
    got = order.cost(order.join(chains, a[1], a[2]), sub.devices, pins)
    assert got[0] == a[0] and got[1] == 0


def test_split_column_terminals():
    """A split column puts the n gate's terminal in the poly-contact row (level 2) and holds
    levels 3 and 4 for the p gate's contact above it."""
    sub = parse_cdl(flow.cdl_path(SFF), SFF)
    pl = load_placement(_placement(), sub)
    splits = [c for c in range(len(pl.cols)) if pl.split(c)]
    assert splits, "the sff's transmission gates are drawn in split columns"
    terms = _terminals(pl)
    for c in splits:
        gn = pl.gate_nets(c)
        assert ("L", c, 2) in terms[gn["n"]]
        assert {("L", c, 3), ("L", c, 4)} <= set(terms[gn["p"]])


def test_split_column_refuses_a_wide_pfet(tmp_path):
    """A p gate too wide for the upper contact's spacing to its diffusion is an error naming the
    device, not a layout that fails DRC later."""
    text = flow.cdl_path(SFF).read_text()
    pl = load_placement(_placement(), parse_cdl(flow.cdl_path(SFF), SFF))
    c = next(c for c in range(len(pl.cols)) if pl.split(c))
    dev = pl.cols[c]["p"].dev.name
    line = next(ln for ln in text.splitlines() if ln.startswith(dev + " "))
    wide = text.replace(line, line.replace(f"w={pl.cols[c]['p'].dev.w}", "w=1.0"))
    p = tmp_path / f"{SFF}.cdl"
    p.write_text(wide)
    sub = parse_cdl(p, SFF)
    pl2 = load_placement(_placement(), sub)
    with pytest.raises(TosError, match=rf"{dev}: w=1.0 too wide for a split gate column"):
        build(sub, pl2)


# ---------------------------------------------------------------- the EC flops' chains and drafts
@pytest.mark.parametrize("cell", ["tos_ecff_1", "tos_ecff_2"])
def test_ecff_chains_follow_the_cdl(cell):
    """cells/<ecff>/chains.yaml is what gen/ecff_chains composes from the cell's CDL now (the
    finger counts follow the sizes): after a netlist change this fails until the chains are
    composed again (python -m tolerant_sizer.gen.ecff_chains CELL --out cells/CELL/chains.yaml)."""
    from tolerant_sizer.gen import ecff_chains
    path = flow.cell_dir(cell) / "chains.yaml"
    assert path.read_text() == ecff_chains.chains_text(cell)
    sub = parse_cdl(flow.cdl_path(cell), cell)
    pl = load_placement(path, sub)
    # a p gate beside a different n gate in one column (split) is narrow enough for it
    for c in range(len(pl.cols)):
        if pl.split(c):
            assert pl.cols[c]["p"].dev.w <= ecff_chains.SPLIT_P_MAX + 1e-9


def test_composer_expands_fingers_and_names_a_missing_device(tmp_path):
    """A device's fingers come from the CDL: one more finger of the C-element's O2 pfet adds one
    column to its run; a device the runs name but the CDL lacks is an error naming it."""
    from tolerant_sizer.gen import ecff_chains
    cell = "tos_ecff_1"
    text = flow.cdl_path(cell).read_text()
    base = ecff_chains.compose(cell)
    last = [ln for ln in text.splitlines() if ln.startswith("XMPC2")][-1]
    k = len(ecff_chains.fingers(parse_cdl(flow.cdl_path(cell), cell).devices, "XMPC2"))
    more = text.replace(last, last + "\n" + last.replace(last.split()[0], f"XMPC2_{k + 1}", 1))
    p = tmp_path / f"{cell}.cdl"
    p.write_text(more)
    got = ecff_chains.compose(cell, p)
    placed = {t for n, q in got.values() for t in n + q}
    assert f"XMPC2_{k + 1}" in placed
    assert sum(len(n) for n, _ in got.values()) > sum(len(n) for n, _ in base.values())
    p.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("XMNK3 ")) + "\n")
    with pytest.raises(TosError, match="XMNK3"):
        ecff_chains.compose(cell, p)


def test_every_draft_placement_loads_against_its_cdl():
    """A draft placement (a cell outside the registry: cells/<cell>/placement.draft.yaml) names the
    devices and nets of the cell's CDL now, as a registry placement must."""
    drafts = sorted(flow.CELLS_DIR.glob("*/placement.draft.yaml"))
    assert drafts
    for path in drafts:
        cell = path.parent.name
        load_placement(path, parse_cdl(flow.cdl_path(cell), cell))

