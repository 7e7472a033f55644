"""Our own pin-access check: where can a router drop an mcon on a signal pin of the cell?

An access point is an mcon centred on a met1 track crossing that lies wholly inside the
pin's li1 shape, whose mcon keeps mcon spacing from every other mcon of the cell, and
whose met1 landing pad (either orientation of the 1-direction enclosure) stays inside
the cell outline and keeps met1 spacing from every met1 shape of the cell (rails too).
A pin passes with at least MIN_POINTS access points.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import tech
from ..errors import TosError
from ..views.lef import read_cell

MIN_POINTS = 2


def _box(cx: int, cy: int, hx: int, hy: int) -> kdb.Box:
    return kdb.Box(cx - hx, cy - hy, cx + hx, cy + hy)


def _clear(shape: kdb.Box, others: kdb.Region, space: int) -> bool:
    """True if `shape` neither touches nor comes closer than `space` to any of `others`."""
    me = kdb.Region(shape)
    if not others.interacting(me).is_empty():
        return False
    return me.separation_check(others, space, False, kdb.Metrics.Euclidian).is_empty()


def check_pin_access(gds: Path, cell: str) -> dict[str, list[tuple[float, float]]]:
    """Access points (x, y in um) of every signal pin of `cell`."""
    cs = read_cell(gds, cell)
    dbu, r = cs.dbu, tech.rules

    def d(v: float) -> int:
        return round(v / dbu)

    half = d(r.mcon.size) // 2
    if 2 * half != d(r.mcon.size):
        raise TosError(f"{cell}/pin access", f"mcon size {r.mcon.size} cannot be centred on the {dbu} um grid")
    encl, encl1 = d(r.met1.mcon_encl), d(r.met1.mcon_encl_1dir)
    m1_space, ct_space = d(r.met1.space), d(r.mcon.space)
    ob = cs.outline
    xs = tech.met1_tracks(ob.left * dbu, ob.right * dbu, "x")
    ys = tech.met1_tracks(ob.bottom * dbu, ob.top * dbu, "y")
    out: dict[str, list[tuple[float, float]]] = {}
    for name, pin in sorted(cs.pins.items()):
        # the pin's own mcons and the met1 they reach are the same net: no spacing applies to them
        own_ct = cs.mcon.interacting(pin)
        own_m1 = cs.met1.interacting(own_ct)
        other_ct = cs.mcon - own_ct
        other_m1 = cs.met1 - own_m1
        pts = []
        for x in xs:
            for y in ys:
                cx, cy = d(x), d(y)
                ct = _box(cx, cy, half, half)
                if not kdb.Region(ct).not_inside(pin).is_empty():
                    continue
                if not _clear(ct, other_ct, ct_space):
                    continue
                pads = (ct.enlarged(encl1, encl), ct.enlarged(encl, encl1))
                if any(ob.contains(p.p1) and ob.contains(p.p2) and _clear(p, other_m1, m1_space) for p in pads):
                    pts.append((x, y))
        out[name] = pts
    return out


@dataclass
class PinAccessVerdict:
    cell: str
    points: dict[str, list[tuple[float, float]]]
    failing: list[str]          # pins with fewer than MIN_POINTS access points

    @property
    def ok(self) -> bool:
        return not self.failing

    def summary(self) -> str:
        lines = [f"{self.cell}: pin access {'PASS' if self.ok else 'FAIL'} (need >= {MIN_POINTS} points per pin)"]
        for pin, pts in self.points.items():
            mark = "ok  " if len(pts) >= MIN_POINTS else "FAIL"
            lines.append(f"  {mark} {pin}: {len(pts)} " + " ".join(f"({x:.3f},{y:.3f})" for x, y in pts))
        return "\n".join(lines)


def pin_access_verdict(gds: Path, cell: str) -> PinAccessVerdict:
    pts = check_pin_access(gds, cell)
    return PinAccessVerdict(cell, pts, [p for p, v in pts.items() if len(v) < MIN_POINTS])
