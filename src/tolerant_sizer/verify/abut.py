"""Compositions of a cell with kit neighbours, for DRC in context (klayout.db).

Kit cells (tap, inv_1) are copied from the kit GDS at run time into GDS files under build/
only; nothing of the kit is stored in the repo.
"""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as db

from .. import tech
from ..errors import TosError

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
INV = "sky130_fd_sc_hd__inv_1"

_kit_cache: db.Layout | None = None


def kit_layout() -> db.Layout:
    """The kit's standard-cell GDS, read once per process."""
    global _kit_cache
    if _kit_cache is None:
        path = tech.kit_gds()
        lay = db.Layout()
        try:
            lay.read(str(path))
        except RuntimeError as e:
            raise TosError(str(path), f"cannot read kit GDS: {e}") from e
        _kit_cache = lay
    return _kit_cache


def read_cell(gds: Path, cell: str, step: str) -> db.Layout:
    """Read `gds`; fail naming cell/step if it is unreadable or has no cell `cell`."""
    lay = db.Layout()
    try:
        lay.read(str(gds))
    except RuntimeError as e:
        raise TosError(f"{cell}/{step}", f"cannot read {gds}: {e}") from e
    if not lay.has_cell(cell):
        raise TosError(f"{cell}/{step}", f"{gds} has no cell named {cell}")
    return lay


def copy_cell(dst: db.Layout, src: db.Layout, name: str) -> db.Cell:
    """Copy cell `name` (with its hierarchy) from `src` into `dst`; returns the new cell."""
    if src.dbu != dst.dbu:
        raise TosError(name, f"database unit {src.dbu} differs from {dst.dbu}")
    new = dst.create_cell(name)  # gets a unique suffix if the name is taken
    new.copy_tree(src.cell(name))
    return new


def copy_kit_cell(dst: db.Layout, name: str) -> db.Cell:
    if not kit_layout().has_cell(name):
        raise TosError(str(tech.kit_gds()), f"kit GDS has no cell {name}")
    return copy_cell(dst, kit_layout(), name)


def outline(cell: db.Cell) -> db.DBox:
    """The cell's placement outline: prBoundary if drawn, else areaid.standardc."""
    lay = cell.layout()
    for name in ("prboundary", "areaid_sc"):
        li = lay.find_layer(*getattr(tech.LAYER, name))
        if li is None:
            continue
        box = db.Region(cell.begin_shapes_rec(li)).bbox()
        if not box.empty():
            return box.to_dtype(lay.dbu)
    raise TosError(f"{cell.name}/outline", "no prBoundary or areaid.standardc shape gives the cell outline")


def write_atomic(lay: db.Layout, out: Path, opt: db.SaveLayoutOptions | None = None) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.name + ".part.gds")
    lay.write(str(tmp), opt or db.SaveLayoutOptions())
    os.replace(tmp, out)


def _row(top: db.Cell, items: list[tuple[db.Cell, bool]], y: float, flip: bool) -> None:
    """Place cells left to right from x=0, abutting outline to outline.

    items: (cell, my) with my=True for a copy mirrored about the y axis. flip=True is the
    standard flipped row (MX): the row occupies [y - height, y] and shares the rail at y.
    """
    x = 0.0
    for cell, my in items:
        box = outline(cell)
        w = box.width()
        # Transform so the outline lands on [x, x+w] x [y, y+h] (or [y-h, y] if flipped).
        if not my and not flip:
            t = db.DTrans(0, False, x - box.left, y - box.bottom)
        elif my and not flip:  # mirror about the y axis: M90
            t = db.DTrans(2, True, x + box.right, y - box.bottom)
        elif not my and flip:  # mirror about the x axis: M0
            t = db.DTrans(0, True, x - box.left, y + box.bottom)
        else:  # both mirrors: R180
            t = db.DTrans(2, False, x + box.right, y + box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), t))
        x += w


def _row_height(tap: db.Cell, cells: list[db.Cell], step: str) -> float:
    """The kit's row height (the tap's); a cell of another height is an error naming it and `step`."""
    h = outline(tap).height()
    for c in cells:
        if abs(outline(c).height() - h) > c.layout().dbu / 2:
            raise TosError(f"{c.name}/{step}", f"cell height {outline(c).height()} differs from the kit's {h}")
    return h


def _stack(top: db.Cell, rows: dict[int, list[tuple[db.Cell, bool]]], h: float) -> None:
    """Row k at [k h, (k+1) h]: even rows R0, odd rows MX, so each shares its rails with both neighbours."""
    for k, items in rows.items():
        if k % 2 == 0:
            _row(top, items, k * h, False)
        else:
            _row(top, items, (k + 1) * h, True)


def compose_between_taps(gds: Path, cell: str, out_gds: Path) -> str:
    """`cell` with a kit tap cell abutting each side, flattened into one top cell. Returns its name."""
    lay = read_cell(gds, cell, "drc")
    dut = lay.cell(cell)
    tap = copy_kit_cell(lay, TAP)
    top = lay.create_cell(f"{cell}__taps")
    _row(top, [(tap, False), (dut, False), (tap, False)], outline(dut).bottom, False)
    top.flatten(True)
    return _write_only(lay, top, out_gds)


def _write_only(lay: db.Layout, top: db.Cell, out_gds: Path) -> str:
    """Write `top` and its subtree only (other cells of the input GDS are left out)."""
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    write_atomic(lay, out_gds, opt)
    return top.name


def compose_abutment(gds: Path, cell: str, out_gds: Path) -> str:
    """Abutment composite of `cell` with itself, its mirror and kit neighbours. Returns the top name.

    Every row starts and ends with a kit tap. A row where two copies of the cell abut (J) lies
    between two rows (W) that carry a tap over that junction, as the flow's checkerboard of taps
    gives every row (ORFS sky130hd, `tapcell -distance 14`: neighbouring rows' taps staggered by
    half the in-row pitch): a row shares its pwell with the row below its VGND and its nwell with
    the row beyond its VPWR, so a wide cell's latch-up rules see the taps a real row gives them.
      row 6 R0:  W   tap | C | tap | C(MY) | tap
      row 5 MX:  J   tap | C(MY) | C | inv_1 | tap     (C(MY) beside C, flipped)
      row 4 R0:  W   tap | C | tap | C(MY) | tap
      row 3 MX:  J   tap | C | C(MY) | inv_1 | tap     (C beside its mirror, flipped)
      row 2 R0:  W   tap | C | tap | C(MY) | tap
      row 1 MX:  W'  tap | inv_1 | C | tap | C(MY) | tap
      row 0 R0:  J   tap | inv_1 | C | C | tap         (C beside itself)
      row -1 MX: W'  tap | inv_1 | C | tap | C(MY) | tap
    so the cell abuts itself and its mirror on both sides, inv_1 and a tap on its left and right,
    in both row orientations, and copies of it above and below across the shared rails. For a
    narrow cell the extra taps change nothing; the cell alone between two taps is checked
    separately (verify.magic.drc).
    """
    lay = read_cell(gds, cell, "abutment")
    dut = lay.cell(cell)
    tap = copy_kit_cell(lay, TAP)
    inv = copy_kit_cell(lay, INV)
    h = _row_height(tap, [dut], "abutment")
    C, M, T, I = (dut, False), (dut, True), (tap, False), (inv, False)
    W, W1 = [T, C, T, M, T], [T, I, C, T, M, T]
    rows = {-1: W1, 0: [T, I, C, C, T], 1: W1, 2: W, 3: [T, C, M, I, T], 4: W, 5: [T, M, C, I, T], 6: W}
    top = lay.create_cell(f"{cell}__abut")
    _stack(top, rows, h)
    return _write_only(lay, top, out_gds)


def compose_array(gds: dict[str, Path], out_gds: Path, name: str = "tos_abutment_array") -> str:
    """Every cell of `gds` (cell -> its GDS) beside every one, itself included: for each ordered
    pair (A, B) a row tap | A | B | tap and a row tap | A | B(MY) | tap, so each cell's right edge
    meets each cell's left and right edge; the rows alternate R0 and MX, so each row shares its
    rails, wells and implants with the next. Returns the top cell's name."""
    lay = db.Layout()
    cells = {}
    for c, path in sorted(gds.items()):
        src = read_cell(path, c, "abutment array")
        if lay.cells() == 0:
            lay.dbu = src.dbu
        cells[c] = copy_cell(lay, src, c)
    tap = copy_kit_cell(lay, TAP)
    h = _row_height(tap, list(cells.values()), "abutment array")
    top = lay.create_cell(name)
    rows = [[(tap, False), (cells[a], False), (cells[b], my), (tap, False)]
            for a in cells for b in cells for my in (False, True)]
    _stack(top, dict(enumerate(rows)), h)
    return _write_only(lay, top, out_gds)


def flat_copy(gds: Path, cell: str, out_gds: Path, step: str) -> str:
    """`cell` alone, flattened, written to `out_gds` under its own name (input for Magic)."""
    lay = read_cell(gds, cell, step)
    top = lay.cell(cell)
    top.flatten(True)
    return _write_only(lay, top, out_gds)

