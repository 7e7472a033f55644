"""Every cell gets every check: one parametrised test per (cell, check), on the GDS built from the
committed layout source. A failure of any check fails its test."""
from __future__ import annotations

import filecmp
from pathlib import Path

import pytest

from tolerant_sizer import flow
from tolerant_sizer.verify import abut, magic, netgen, openroad, pinaccess
from tolerant_sizer.views.lef import write_lef_library

CELLS = flow.cells()
WORK = flow.BUILD / "test_cells"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """GDS and LEF of each cell from the committed layout source (library/layout/<cell>.py)."""
    cache: dict[str, tuple[Path, Path]] = {}

    def get(cell: str) -> tuple[Path, Path]:
        if cell not in cache:
            d = WORK / cell
            gds = flow.write_gds(cell, out=d / f"{cell}.gds")
            lef = flow.write_lef(cell, gds, d / f"{cell}.lef")
            lib = write_lef_library([lef], d / f"{cell}_lib.lef")
            cache[cell] = (gds, lib)
        return cache[cell]
    return get


def test_registry_has_the_four_cells():
    assert {"tos_cel2i_1", "tos_cel2i_2", "tos_maj3_1", "tos_maj3_2"} <= set(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_layout_source_is_current(cell, tmp_path):
    """The committed layout source is what the generator makes from cells/ today."""
    flow.write_layout_source(cell, out_dir=tmp_path)
    assert filecmp.cmp(tmp_path / f"{cell}.py", flow.LAYOUT_DIR / f"{cell}.py", shallow=False), \
        f"library/layout/{cell}.py is stale: run 'make layout'"


@pytest.mark.parametrize("cell", CELLS)
def test_drc_full_between_taps(cell, built):
    gds, _ = built(cell)
    r = magic.drc(gds, cell, WORK / cell / "drc")
    assert r.count == 0, f"{cell}: {r.count} DRC errors: {[e[0] for e in r.errors]}"


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(cell, built):
    gds, _ = built(cell)
    spice = magic.extract_lvs(gds, cell, WORK / cell / "ext")
    r = netgen.lvs(spice, flow.reference_cdl(cell, WORK / cell), cell, WORK / cell / "lvs")
    assert r.match_uniquely and not r.property_errors and r.ok, f"{cell}: {r.summary} ({r.report})"


@pytest.mark.parametrize("cell", CELLS)
def test_own_pin_access(cell, built):
    gds, _ = built(cell)
    pts = pinaccess.check_pin_access(gds, cell)
    assert set(pts) == set(flow.directions(cell)), f"{cell}: pins {sorted(pts)}"
    few = {p: len(v) for p, v in pts.items() if len(v) < 2}
    assert not few, f"{cell}: pins with fewer than two access points: {few}"


@pytest.mark.parametrize("cell", CELLS)
def test_openroad_pin_access(cell, built):
    _, lib = built(cell)
    r = openroad.openroad_pin_access([lib], [cell], WORK / cell / "openroad")
    assert r.no_ap == 0 and r.violations == 0 and not r.drt_0073 and r.ok, \
        f"{cell}: #stdCellPinNoAp={r.no_ap} violations={r.violations} ({r.log})"
    assert all(n >= 1 for n in r.per_pin.values())


@pytest.mark.parametrize("cell", CELLS)
def test_abutment_drc(cell, built):
    gds, _ = built(cell)
    comp = WORK / cell / "abut.gds"
    top = abut.compose_abutment(gds, cell, comp)
    r = magic.drc_top(comp, top, WORK / cell / "abut")
    assert r.count == 0, f"{cell}: abutment DRC {r.count}: {[e[0] for e in r.errors]}"


FUNCTION_CASES = [(c, k) for c in CELLS for k in flow.function_checks(c)]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell,check", FUNCTION_CASES)
def test_extracted_function(cell, check, corner, built):
    """The truth table (combinational cells) or each mode (sequential cells) on the R+C netlist."""
    gds, _ = built(cell)
    rc = magic.extract_rc(gds, cell, WORK / cell / f"rc_{check}_{corner}")
    r = flow.run_function_check(check, cell, rc, corner)
    assert r.ok, f"{cell} {check} {corner}: " + "; ".join(r.failures[:5])


@pytest.mark.parametrize("cell", CELLS)
def test_rc_netlist_keeps_net_capacitance(cell, built):
    """The R+C netlist's per-net capacitance equals the C-only extraction's (Magic issue 550)."""
    gds, _ = built(cell)
    rc = magic.extract_rc(gds, cell, WORK / cell / "rc_caps")
    c_only = magic.net_caps(magic.c_only_netlist(WORK / cell / "rc_caps", cell))
    with_r = magic.net_caps(rc)
    for net, c in c_only.items():
        assert with_r.get(net) == pytest.approx(c, rel=1e-6), net
    # and every capacitor sits on a node that something else touches (no dead capacitance)
    from tolerant_sizer.sizer.bench import floating_nodes
    assert floating_nodes(rc.read_text(), cell, str(rc)) == []
