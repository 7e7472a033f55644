"""LEF view of a cell, written from the cell's own GDS geometry (as sky130_fd_sc_hd.lef lays out a macro).

Pins are found the way Magic finds them: a text label on a pin-label layer names the
connected region of the drawing layer it sits on (signal pins: li1 labelled on 67/5;
rails: met1 labelled on 68/5; bodies: nwell pin 64/16 labelled 64/5, pwell pin 122/16 labelled 64/59).
"""
from __future__ import annotations

import os
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import tech
from ..errors import TosError
from ..gen.cdl import port_order

POWER_NAMES = {"VPWR": "POWER", "VPB": "POWER", "VGND": "GROUND", "VNB": "GROUND"}


@dataclass
class CellShapes:
    """Geometry of one cell, in database units (dbu)."""
    cell: str
    dbu: float
    outline: kdb.Box
    li1: kdb.Region
    met1: kdb.Region
    mcon: kdb.Region
    pins: dict[str, kdb.Region] = field(default_factory=dict)   # signal pins on li1
    rails: dict[str, kdb.Region] = field(default_factory=dict)  # VPWR/VGND on met1
    bodies: dict[str, tuple[str, kdb.Region]] = field(default_factory=dict)  # VPB/VNB -> (lef layer, region)
    pin_met1: dict[str, kdb.Region] = field(default_factory=dict)  # met1 of a pin's net (through mcons)


def _region(cell: kdb.Cell, layout: kdb.Layout, ld: tuple[int, int]) -> kdb.Region:
    li = layout.find_layer(*ld)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li)).merged()


def _labels(cell: kdb.Cell, layout: kdb.Layout, ld: tuple[int, int]) -> list[tuple[str, kdb.Point]]:
    li = layout.find_layer(*ld)
    if li is None:
        return []
    out = []
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, kdb.Point(t.x, t.y)))
        it.next()
    return out


def _touched(region: kdb.Region, p: kdb.Point) -> kdb.Region:
    probe = kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))
    return region.interacting(probe)


def read_cell(gds: Path, cell: str) -> CellShapes:
    """Read cell `cell` of `gds` and find its pins, rails, body pins and outline."""
    where = f"{cell}/read {gds}"
    if not Path(gds).is_file():
        raise TosError(where, "GDS file does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise TosError(where, f"cannot read GDS: {e}") from e
    top = layout.cell(cell)
    if top is None:
        raise TosError(where, f"no cell named {cell} in the GDS")
    L = tech.LAYER
    outline = _region(top, layout, L.prboundary).bbox()
    if outline.empty():  # the kit's cells mark their outline with areaid.standardc only
        outline = _region(top, layout, L.areaid_sc).bbox()
    if outline.empty():
        raise TosError(where, "no prBoundary (235/4) or areaid.standardc (81/4) outline")
    cs = CellShapes(cell, layout.dbu, outline, _region(top, layout, L.li1),
                    _region(top, layout, L.met1), _region(top, layout, L.mcon))
    for name, p in _labels(top, layout, L.li1_label):
        r = _touched(cs.li1, p)
        if r.is_empty():
            raise TosError(f"{cell}/pin {name}", "label on 67/5 touches no li1 shape")
        cs.pins[name] = (cs.pins[name] + r).merged() if name in cs.pins else r
    for name, p in _labels(top, layout, L.met1_label):
        r = _touched(cs.met1, p)
        if r.is_empty():
            raise TosError(f"{cell}/pin {name}", "label on 68/5 touches no met1 shape")
        cs.rails[name] = (cs.rails[name] + r).merged() if name in cs.rails else r
    for lefl, pin_ld, lab_ld, drawn in (("nwell", L.nwell_pin, L.nwell_label, L.nwell),
                                        ("pwell", L.pwell_pin, L.pwell_label, None)):
        pin_r = _region(top, layout, pin_ld)
        draw_r = _region(top, layout, drawn) if drawn else kdb.Region()
        for name, p in _labels(top, layout, lab_ld):
            r = _touched(draw_r, p) if drawn else kdb.Region()
            if r.is_empty():  # the pin shape itself when there is no drawn well under the label
                r = _touched(pin_r, p)
            if r.is_empty():
                raise TosError(f"{cell}/pin {name}", f"{lefl} label touches no {lefl} pin shape")
            cs.bodies[name] = (lefl, r)
    # a pin is its whole net: li1 joined through mcons and met1 to more li1 (a router's met1 hop)
    rails_m1 = kdb.Region()
    for r in cs.rails.values():
        rails_m1 += r
    signal_m1 = cs.met1 - rails_m1
    for name in list(cs.pins):
        li, m1 = cs.pins[name], kdb.Region()
        while True:
            m1_new = signal_m1.interacting(cs.mcon.interacting(li))
            li_new = cs.li1.interacting(cs.mcon.interacting(m1_new)) + li
            li_new.merge()
            if li_new.area() == li.area() and m1_new.area() == m1.area():
                break
            li, m1 = li_new, m1_new
        cs.pins[name], cs.pin_met1[name] = li, m1.merged()
    both = set(cs.pins) & set(cs.rails)
    if both:
        raise TosError(where, f"pins labelled on both li1 and met1: {sorted(both)}")
    return cs


def _um(v: int, dbu: float, what: str) -> str:
    return f"{tech.check_grid(round(v * dbu, 4), what):.3f}"


def _rects(region: kdb.Region, dbu: float, what: str) -> list[str]:
    """Merged region -> LEF RECT lines (polygons cut into rectangles)."""
    out = []
    for poly in region.merged().each():
        for piece in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise TosError(what, f"non-Manhattan shape {piece} cannot be written as LEF RECTs")
            b = piece.bbox()
            out.append("RECT " + " ".join(_um(v, dbu, what) for v in (b.left, b.bottom, b.right, b.top)) + " ;")
    return out


def _write_atomic(out: Path, text: str) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=out.name + ".", suffix=".tmp")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, out)


def macro_text(cs: CellShapes, directions: dict[str, str]) -> str:
    """The MACRO ... END block of one cell."""
    cell, dbu = cs.cell, cs.dbu
    unknown = set(directions) - set(cs.pins)
    if unknown:
        raise TosError(f"{cell}/lef", f"directions given for pins not in the GDS: {sorted(unknown)}")
    missing = set(cs.pins) - set(directions)
    if missing:
        raise TosError(f"{cell}/lef", f"no DIRECTION given for pins {sorted(missing)}")
    for name in set(cs.rails) | set(cs.bodies):
        if name not in POWER_NAMES:
            raise TosError(f"{cell}/lef", f"supply/body label {name!r} is not one of {sorted(POWER_NAMES)}")
    if cs.outline.left != 0 or cs.outline.bottom != 0:
        raise TosError(f"{cell}/lef", f"outline {cs.outline} does not start at the origin")
    w, h = _um(cs.outline.width(), dbu, cell), _um(cs.outline.height(), dbu, cell)
    L = [f"MACRO {cell}", "  CLASS CORE ;", f"  FOREIGN {cell} ;", "  ORIGIN 0.000 0.000 ;",
         f"  SIZE {w} BY {h} ;", "  SYMMETRY X Y ;", f"  SITE {tech.grid.site.name} ;"]

    def pin(name, direction, use, layer, region, abut=False, more=()):
        L.extend([f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"])
        if abut:
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for lay, reg in ((layer, region), *more):
            if not reg.is_empty():
                L.append(f"      LAYER {lay} ;")
                L.extend("        " + r for r in _rects(reg, dbu, f"{cell}/pin {name}"))
        L.extend(["    END", f"  END {name}"])

    kinds = {**{n: "sig" for n in cs.pins}, **{n: "rail" for n in cs.rails}, **{n: "body" for n in cs.bodies}}
    for name in port_order(kinds):
        kind = kinds[name]
        if kind == "sig":
            d = directions[name].upper()
            if d not in ("INPUT", "OUTPUT", "INOUT"):
                raise TosError(f"{cell}/pin {name}", f"bad direction {directions[name]!r}")
            pin(name, d, "SIGNAL", "li1", cs.pins[name], more=(("met1", cs.pin_met1.get(name, kdb.Region())),))
        elif kind == "rail":
            pin(name, "INOUT", POWER_NAMES[name], "met1", cs.rails[name], abut=True)
        else:
            layer, region = cs.bodies[name]
            pin(name, "INOUT", POWER_NAMES[name], layer, region)
    obs_li = cs.li1.dup()
    for r in cs.pins.values():
        obs_li -= r
    obs_m1 = cs.met1.dup()
    for r in list(cs.rails.values()) + list(cs.pin_met1.values()):
        obs_m1 -= r
    # every mcon cut, as an obstruction: the router keeps its own mcons ct.2 away from them (a via
    # it drops on a pin's li1 can land beside the pin's own mcon, and Magic's DRC of the routed
    # block then finds mcon.2)
    obs_ct = cs.mcon.dup()
    if not (obs_li.is_empty() and obs_m1.is_empty() and obs_ct.is_empty()):
        L.append("  OBS")
        for layer, region in (("li1", obs_li), ("met1", obs_m1), ("mcon", obs_ct)):
            if not region.is_empty():
                L.append(f"      LAYER {layer} ;")
                L.extend("        " + r for r in _rects(region, dbu, f"{cell}/obs {layer}"))
        L.append("  END")
    L.append(f"END {cell}")
    return "\n".join(L) + "\n"


def write_lef(gds: Path, cell: str, out: Path, directions: dict[str, str]) -> Path:
    """Write the one-macro LEF of `cell` (no header: see write_lef_library for a full library)."""
    text = macro_text(read_cell(gds, cell), directions)
    _write_atomic(Path(out), text)
    return Path(out)


HEADER = 'VERSION 5.7 ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n'


def write_lef_library(lef_files: list[Path], out: Path) -> Path:
    """Concatenate per-cell macro files into one library LEF with header and END LIBRARY."""
    parts = [HEADER]
    for f in lef_files:
        try:
            text = Path(f).read_text()
        except OSError as e:
            raise TosError(str(f), f"cannot read macro LEF: {e}") from e
        if not text.lstrip().startswith("MACRO "):
            raise TosError(f"{f}:1", "expected a bare MACRO block (as write_lef writes)")
        parts.append(text)
    parts.append("END LIBRARY\n")
    _write_atomic(Path(out), "\n".join(parts))
    return Path(out)
