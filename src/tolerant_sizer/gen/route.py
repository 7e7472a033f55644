"""Trunk-and-branch routing inside a cell, chosen on column indices before packing.

Every multi-terminal net gets one trunk: a horizontal li1 track (h1..h4 of the frame), a
horizontal met1 track (only where li1 cannot do it), or, when all its terminals share one
column, a vertical li1 strip. Each terminal reaches the trunk with a vertical li1 branch in
its own column. A backtracking search picks trunks so that no two nets' li1 (or met1)
come closer than the spacing rule in the same column or along a trunk; li1 is preferred.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from ..errors import TosError
from ..tech import grid, met1_tracks, rules
from .placement import Placement

F = grid.frame
RAILS = {"VGND": "n", "VPWR": "p"}


@dataclass(frozen=True)
class Term:
    col: int
    kind: str          # "n" contact, "p" contact, "g" gate pad


@dataclass
class Trunk:
    layer: str         # "li1" | "met1" | "col"
    y0: float
    y1: float
    c0: int
    c1: int


@dataclass
class Routing:
    trunks: dict[str, Trunk] = field(default_factory=dict)
    # per column: list of (net, y0, y1) li1 vertical extents (terminal regions plus branches)
    verticals: dict[int, list[tuple[str, float, float]]] = field(default_factory=dict)
    mcons: list[tuple[str, int, float]] = field(default_factory=list)   # (net, column, y centre)
    access: dict[str, tuple[int, tuple[float, ...]]] = field(default_factory=dict)  # pin -> (column, mcon ys)


def term_region(t: Term) -> tuple[float, float]:
    """li1 extent of a terminal with a single contact (grown later where free)."""
    lc = rules.licon
    gap = grid.rail.li1_width / 2 + rules.li.space   # li1 of a contact stays clear of the rail li1
    span = lc.size + 2 * rules.li.licon_encl_1dir
    if t.kind == "n":
        y0 = max(F.ndiff_bottom + lc.diff_encl_1dir - rules.li.licon_encl_1dir, gap)
        return y0, round(y0 + span, 4)
    if t.kind == "p":
        y1 = min(F.pdiff_top - lc.diff_encl_1dir + rules.li.licon_encl_1dir, grid.site.height - gap)
        return round(y1 - span, 4), y1
    return tuple(F.h_tracks.h2)


def terminals(pl: Placement) -> dict[str, list[Term]]:
    nets: dict[str, list[Term]] = {}
    seen_gate: set[tuple[int, str]] = set()
    for c, col in enumerate(pl.cols):
        for r in "np":
            it = col[r]
            if it.kind == "contact":
                nets.setdefault(it.net, []).append(Term(c, r))
            elif it.kind == "gate" and (c, it.net) not in seen_gate:
                seen_gate.add((c, it.net))
                nets.setdefault(it.net, []).append(Term(c, "g"))
    return nets


def _access_bands(t: Term):
    """li1 extents at a pin's access column that hold two mcons on met1 y tracks."""
    h = rules.mcon.size / 2
    ys = met1_tracks(0.4, grid.site.height - 0.4, "y")
    pairs = {"g": [(0, 1), (-1, 0)], "n": [(-2, -1)], "p": [(2, 3)]}[t.kind]
    k0 = ys.index(min(ys, key=lambda y: abs(y - F.poly_contact_y)))
    for a, b in pairs:
        ya, yb = ys[k0 + a], ys[k0 + b]
        yield (ya, yb), (round(ya - h, 4), round(yb + h, 4))


def _options(net: str, terms: list[Term]):
    cols = sorted({t.col for t in terms})
    c0, c1 = cols[0], cols[-1]
    if net in RAILS:
        yield Trunk("rail", 0, 0, c0, c1)
        return
    if len(terms) == 1:
        yield Trunk("none", 0, 0, c0, c1)
        return
    if c0 == c1:
        yield Trunk("col", 0, 0, c0, c1)
    for name in ("h2", "h1", "h3", "h4"):
        y0, y1 = getattr(F.h_tracks, name)
        yield Trunk("li1", y0, y1, c0, c1)
    half = rules.mcon.size / 2
    for y in met1_tracks(0.4, 2.3, "y"):
        if abs(y - F.poly_contact_y) < 0.1:
            continue   # the met1 track over the poly-contact row is kept for input-pin access
        yield Trunk("met1", round(y - half, 4), round(y + half, 4), c0, c1)


def _branches(net: str, terms: list[Term], tr: Trunk) -> list[tuple[int, float, float]]:
    out = []
    if tr.layer == "rail":
        for t in terms:
            y0, y1 = term_region(t)
            out.append((t.col, 0.0, y1) if t.kind == "n" else (t.col, y0, grid.site.height))
        return out
    if tr.layer == "col":
        ys = [v for t in terms for v in term_region(t)]
        return [(tr.c0, min(ys), max(ys))]
    for t in terms:
        y0, y1 = term_region(t)
        if tr.layer != "none":
            y0, y1 = min(y0, tr.y0), max(y1, tr.y1)
        out.append((t.col, y0, y1))
    return out


def _close(a0, a1, b0, b1, space) -> bool:
    return a0 < b1 + space - 1e-9 and b0 < a1 + space - 1e-9


def _with_access(net, terms, tr, br, pins):
    """Yield (branches, access) for each way a pin net can hold two access points."""
    if net not in pins:
        yield br, None
        return
    for t in terms:
        for ys, (a, b) in _access_bands(t):
            nb = [(c, min(y0, a), max(y1, b)) if c == t.col else (c, y0, y1) for (c, y0, y1) in br]
            yield nb, (t.col, ys)


def _cost(tr: Trunk) -> int:
    return {"met1": 20, "li1": 2}.get(tr.layer, 0) + (tr.c1 - tr.c0)


def route(pl: Placement, pins: set[str] = frozenset()) -> Routing:
    nets = terminals(pl)
    order = sorted(nets, key=lambda n: (n not in RAILS, -(max(t.col for t in nets[n]) - min(t.col for t in nets[n])), n))
    sp_li, sp_m1 = rules.li.space, rules.met1.space
    m1_half = rules.mcon.size / 2 + rules.met1.mcon_encl

    chosen: dict[str, tuple[Trunk, list, tuple | None]] = {}

    pad_h = m1_half                       # half height of a met1 pad around an mcon
    body_h = rules.met1.width / 2         # half height of a met1 trunk between its mcons

    def m1_clear(ya, cols_a, span_a, yb, cols_b, span_b) -> bool:
        """Two horizontal met1 features keep met1 space: pads at mcon columns, thin body between."""
        if span_a[0] > span_b[1] + 1 or span_b[0] > span_a[1] + 1:
            return True
        d = abs(ya - yb)
        near = any(abs(a - b) <= 1 for a in cols_a for b in cols_b)
        need = 2 * pad_h + sp_m1 if near else pad_h + body_h + sp_m1
        return d >= need - 1e-9

    def fits(net, tr, br, acc) -> bool:
        for other, (otr, obr, oacc) in chosen.items():
            # met1 trunks against each other and against pins' access pads
            feats = []
            for (t, a, b) in ((tr, acc, br), (otr, oacc, obr)):
                f = []
                if t.layer == "met1":
                    cs = [c for (c, _, _) in b]
                    f.append(((t.y0 + t.y1) / 2, cs, (t.c0, t.c1)))
                if a is not None:
                    f += [(y, [a[0]], (a[0], a[0])) for y in a[1]]
                feats.append(f)
            for fa in feats[0]:
                for fb in feats[1]:
                    if not m1_clear(*fa, *fb):
                        return False
            # branches against branches in the same column
            for (c, y0, y1) in br:
                for (oc, oy0, oy1) in obr:
                    if c == oc and _close(y0, y1, oy0, oy1, sp_li):
                        return False
                if otr.layer == "li1" and otr.c0 <= c <= otr.c1 and _close(y0, y1, otr.y0, otr.y1, sp_li):
                    return False
            if tr.layer == "li1":
                for (oc, oy0, oy1) in obr:
                    if tr.c0 <= oc <= tr.c1 and _close(tr.y0, tr.y1, oy0, oy1, sp_li):
                        return False
                if otr.layer == "li1" and otr.c0 <= tr.c1 + 1 and tr.c0 <= otr.c1 + 1 \
                        and _close(tr.y0, tr.y1, otr.y0, otr.y1, sp_li):
                    return False
        return True

    best: list = [None, None]
    budget = [200000]

    def search(i: int, cost: int) -> None:
        budget[0] -= 1
        if budget[0] < 0 or (best[0] is not None and cost >= best[0]):
            return
        if i == len(order):
            best[0], best[1] = cost, dict(chosen)
            return
        net = order[i]
        for tr in _options(net, nets[net]):
            for br, acc in _with_access(net, nets[net], tr, _branches(net, nets[net], tr), pins):
                if fits(net, tr, br, acc):
                    chosen[net] = (tr, br, acc)
                    search(i + 1, cost + _cost(tr))
                    del chosen[net]

    search(0, 0)
    if best[1] is None:
        raise TosError(f"{pl.cell}/route", "no trunk assignment keeps li1/met1 spacing; "
                       f"change the column order in {pl.path}")
    out = Routing()
    for net, (tr, br, acc) in best[1].items():
        out.trunks[net] = tr
        if acc is not None:
            out.access[net] = acc
        for (c, y0, y1) in br:
            out.verticals.setdefault(c, []).append((net, y0, y1))
        if tr.layer == "met1":
            yc = round((tr.y0 + tr.y1) / 2, 4)
            for t in nets[net]:
                out.mcons.append((net, t.col, yc))
    return out
