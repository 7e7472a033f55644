"""The kit's KLayout deck and an XOR against the kit's cells (issue 40).

Every registry cell between two kit taps, and the abutment array (every cell beside every cell,
itself and its mirror included, rows alternating R0 and MX), must be clean in the kit's deck with
its FEOL, BEOL and OFFGRID sections run; no registry cell may equal a kit cell of its frame in
diff, poly and met1, in any of the four orientations of a row. The gates: a rule just past its
limit fails and the limit itself passes (a FEOL, a BEOL and an OFFGRID rule); a section left off
fails; a garbled GDS, a missing top cell fail with an error; a kit cell under another name is
found equal in R0 and mirrored, one edge moved by a database unit is not, and a cell with a
compared layer removed is an error.

Nothing here is skipped: a missing tool fails the test and says what to install.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from tolerant_sizer import flow, tech
from tolerant_sizer.errors import TosError
from tolerant_sizer.tech import rules
from tolerant_sizer.verify import abut, tool
from tolerant_sizer.verify import klayout_deck as K

CELLS = flow.cells()
KIT = "sky130_fd_sc_hd__maj3_1"     # a kit cell the XOR gates copy under another name (into build/ only)


@pytest.fixture(scope="module")
def work(tmp_path_factory) -> Path:
    tool.require("klayout")
    return tmp_path_factory.mktemp("klayout")


def _gds(work: Path, cell: str) -> Path:
    p = work / "gds" / f"{cell}.gds"
    return p if p.is_file() else flow.write_gds(cell, out=p)


# ---------------------------------------------------------------- the library
@pytest.mark.parametrize("cell", [pytest.param(c, marks=pytest.mark.brief("klayout_drc", subject=c)) for c in CELLS])
def test_deck_clean_between_taps(work, cell):
    comp = work / "taps" / f"{cell}.gds"
    top = abut.compose_between_taps(_gds(work, cell), cell, comp)
    r = K.run_deck(comp, top, work / "taps" / cell)
    assert not r.not_run, f"sections that did not run: {r.not_run} ({r.log})"
    assert r.count == 0, f"{cell} between taps: {r.items} ({r.report})"


@pytest.mark.brief("klayout_drc", subject="abutment_array")
def test_deck_clean_on_the_abutment_array(work):
    comp = work / "array" / "array.gds"
    top = abut.compose_array({c: _gds(work, c) for c in CELLS}, comp)
    lay = db.Layout()
    lay.read(str(comp))
    placed = {lay.cell(i.cell_index).name for i in lay.cell(top).each_inst()}
    assert set(CELLS) <= placed, sorted(placed)
    r = K.run_deck(comp, top, work / "array")
    assert not r.not_run, f"sections that did not run: {r.not_run} ({r.log})"
    assert r.count == 0, f"abutment array: {r.items} ({r.report})"


@pytest.mark.parametrize("cell", [pytest.param(c, marks=pytest.mark.brief("klayout_xor", subject=c)) for c in CELLS])
def test_no_kit_cell_equals_the_cell(work, cell):
    eq = K.equal_kit_cells(_gds(work, cell), cell)
    assert not eq, f"{cell} equals in diff, poly and met1: {eq}"


# ---------------------------------------------------------------- the deck's gates
def _planted(work: Path, name: str, shapes: list[tuple[str, db.DBox | db.DPolygon]]) -> tuple[Path, str]:
    """tos_maj3_1 between taps with `shapes` drawn two rows above it, away from everything."""
    cell = "tos_maj3_1"
    comp = work / "gates" / f"{name}.gds"
    top = abut.compose_between_taps(_gds(work, cell), cell, comp)
    lay = db.Layout()
    lay.read(str(comp))
    shift = db.DTrans(1.0, 3 * tech.grid.site.height)
    for layer, s in shapes:
        lay.cell(top).shapes(lay.layer(*getattr(tech.LAYER, layer))).insert(s.transformed(shift))
    lay.write(str(comp))
    return comp, top


G = tech.MFG


@pytest.mark.parametrize("kind, rule, past, at", [
    # FEOL: poly width (poly.1a) one grid step under the rule, and at it
    ("FEOL", "poly.1a", [("poly", db.DBox(0, 0, rules.poly.width - G, 1.0))],
     [("poly", db.DBox(0, 0, rules.poly.width, 1.0))]),
    # BEOL: met1 spacing (m1.2) one grid step under the rule, and at it
    ("BEOL", "m1.2", [("met1", db.DBox(0, 0, 1.0, 0.5)), ("met1", db.DBox(1.0 + rules.met1.space - G, 0, 2.0, 0.5))],
     [("met1", db.DBox(0, 0, 1.0, 0.5)), ("met1", db.DBox(1.0 + rules.met1.space, 0, 2.0, 0.5))]),
    # OFFGRID: a met1 vertex one database unit off the manufacturing grid, and on it
    ("OFFGRID", "m1_OFFGRID", [("met1", db.DPolygon(db.DBox(0, 0, 1.0 + 0.001, 0.5)))],
     [("met1", db.DPolygon(db.DBox(0, 0, 1.0, 0.5)))]),
])
def test_deck_fails_just_past_a_limit_and_passes_at_it(work, kind, rule, past, at):
    comp, top = _planted(work, f"{rule}_past", past)
    r = K.run_deck(comp, top, work / "gates" / f"{rule}_past")
    assert not r.ok and r.items.get(rule, 0) >= 1, (kind, r.items)
    comp, top = _planted(work, f"{rule}_at", at)
    r = K.run_deck(comp, top, work / "gates" / f"{rule}_at")
    assert r.ok, (kind, r.items, r.not_run)


@pytest.mark.parametrize("left_off", list(K.SECTIONS))
def test_a_section_that_did_not_run_fails(work, left_off):
    cell = "tos_cel2i_1"
    comp = work / "sections" / f"{cell}.gds"
    top = abut.compose_between_taps(_gds(work, cell), cell, comp)
    r = K.run_deck(comp, top, work / "sections" / left_off, sections=tuple(s for s in K.SECTIONS if s != left_off))
    assert not r.ok and len(r.not_run) == 1 and r.not_run[0].startswith(K.SECTIONS[left_off][0]), r.not_run


def test_a_garbled_gds_is_an_error(work):
    cell = "tos_cel2i_1"
    comp = work / "garbled" / f"{cell}.gds"
    top = abut.compose_between_taps(_gds(work, cell), cell, comp)
    data = comp.read_bytes()
    comp.write_bytes(data[: len(data) // 2])
    with pytest.raises(TosError, match=rf"{top}/klayout drc"):
        K.run_deck(comp, top, work / "garbled")


def test_a_missing_top_cell_is_an_error(work):
    cell = "tos_cel2i_1"
    comp = work / "notop" / f"{cell}.gds"
    abut.compose_between_taps(_gds(work, cell), cell, comp)
    with pytest.raises(TosError, match="nosuchcell"):
        K.run_deck(comp, "nosuchcell", work / "notop")


def test_deck_rules_follow_the_deck(tmp_path):
    """The rules a section must report are read from the deck, without the parts behind switches
    left off; a deck this reader does not know (no BEOL section) is an error, not a pass."""
    rules_of = K.deck_rules(K.deck_path())
    assert "m1.2" in rules_of["BEOL"] and "poly.1a" in rules_of["FEOL"] and "m1_OFFGRID" in rules_of["OFFGRID"]
    assert "ct.3" not in rules_of["BEOL"] and "m1.x" not in rules_of["BEOL"]    # behind SEAL, FLOATING_MET
    text = K.deck_path().read_text()
    bad = tmp_path / "deck.drc"
    bad.write_text(text.replace("if BEOL", "if NOBEOL"))
    with pytest.raises(TosError, match="no rule found in its BEOL section"):
        K.deck_rules(bad)


# ---------------------------------------------------------------- the XOR's gates
def _kit_copy(work: Path, name: str, edit=None, mirror: bool = False) -> Path:
    """The kit cell KIT under the name `name` in a GDS of its own (build/ only), optionally edited."""
    lay = abut.kit_layout()
    out = db.Layout()
    out.dbu = lay.dbu
    src = out.create_cell("src")
    src.copy_tree(lay.cell(KIT))
    cell = out.create_cell(name)
    box = abut.outline(src)
    t = db.DTrans(2, True, box.right + box.left, 0) if mirror else db.DTrans()
    cell.insert(db.DCellInstArray(src.cell_index(), t))
    cell.flatten(True)
    if edit:
        edit(out, cell)
    p = work / "kitcopy" / f"{name}.gds"
    p.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    out.write(str(p), opt)
    return p


def test_xor_finds_a_kit_cell_under_another_name(work):
    eq = K.equal_kit_cells(_kit_copy(work, "tos_copy_1"), "tos_copy_1")
    assert (KIT, "R0") in eq, eq


def test_xor_finds_a_mirrored_kit_cell(work):
    eq = K.equal_kit_cells(_kit_copy(work, "tos_mirror_1", mirror=True), "tos_mirror_1")
    assert (KIT, "MY") in eq, eq


def _move_one_edge(layer: str, dx: int):
    def edit(lay, cell):
        li = lay.find_layer(*getattr(tech.LAYER, layer))
        shape = next(iter(cell.shapes(li).each()))
        b = shape.polygon.bbox()
        shape.polygon = db.Polygon(db.Box(b.left, b.bottom, b.right + dx, b.top))
    return edit


@pytest.mark.parametrize("layer", K.XOR_LAYERS)
def test_xor_one_database_unit_apart_is_not_equal(work, layer):
    p = _kit_copy(work, f"tos_moved_{layer}", edit=_move_one_edge(layer, 1))
    assert (KIT, "R0") not in K.equal_kit_cells(p, f"tos_moved_{layer}")


def test_xor_ignores_a_layer_it_does_not_compare(work):
    """li1 changed, diff, poly and met1 as the kit's: still the kit cell."""
    p = _kit_copy(work, "tos_li1_1", edit=_move_one_edge("li1", 5))
    assert (KIT, "R0") in K.equal_kit_cells(p, "tos_li1_1")


@pytest.mark.parametrize("layer", K.XOR_LAYERS)
def test_xor_of_a_cell_without_a_compared_layer_is_an_error(work, layer):
    def strip(lay, cell):
        cell.shapes(lay.find_layer(*getattr(tech.LAYER, layer))).clear()
    p = _kit_copy(work, f"tos_no_{layer}", edit=strip)
    with pytest.raises(TosError, match=rf"tos_no_{layer}/xor.*nothing on {layer}"):
        K.equal_kit_cells(p, f"tos_no_{layer}")


def test_xor_of_a_garbled_gds_or_missing_cell_is_an_error(work):
    p = _kit_copy(work, "tos_garbled_1")
    with pytest.raises(TosError, match="tos_other_1"):
        K.equal_kit_cells(p, "tos_other_1")
    p.write_bytes(p.read_bytes()[:100])
    with pytest.raises(TosError, match="tos_garbled_1/xor"):
        K.equal_kit_cells(p, "tos_garbled_1")
