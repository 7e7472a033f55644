"""A cell's placement description (cells/<cell>/placement.yaml) checked against its CDL.

The description lists two rows of items, left to right, one item per column:

    n: [VGND, XMNA, ~, XMNB, X]     # nfet row
    p: [VPWR, XMPA, ~, XMPB, X]     # pfet row (same number of items; column k of both rows align)

Items: a CDL device name (a gate), a net name (a diffusion contact to that net), ``~``
(shared diffusion between two series gates, no contact), ``=`` (diffusion passes under a
column whose gate is in the other row: how a transmission gate's CK/CKB pair is drawn),
``.`` (nothing in this row) and ``|`` (a diffusion break). A gate column holds the same gate
net in both rows (one poly strip), a gate in one row and ``.`` or ``=`` in the other, or gates
of two different nets (a split column: two polys, the p gate contacted above the n gate's
contact; a transmission gate's clock pair in one column).
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from ..errors import TosError
from .cdl import Device, Subckt

SHARED, EMPTY, BREAK, PASS = "~", ".", "|", "="


@dataclass
class Item:
    kind: str              # "contact" | "gate" | "shared" | "empty" | "break"
    net: str | None = None  # contact net, or gate net
    dev: Device | None = None


@dataclass
class Placement:
    cell: str
    cols: list[dict[str, Item]]   # each {"n": Item, "p": Item}
    path: Path

    def split(self, c: int) -> bool:
        """A split gate column: n and p gates of different nets, two polys, the p gate contacted
        above the poly-contact row."""
        col = self.cols[c]
        return col["n"].kind == col["p"].kind == "gate" and col["n"].net != col["p"].net

    def gate_nets(self, c: int) -> dict[str, str]:
        """row -> gate net of a gate column (one entry per row that holds a gate)."""
        return {r: self.cols[c][r].net for r in "np" if self.cols[c][r].kind == "gate"}

    def col_kind(self, c: int) -> str:
        kinds = {self.cols[c][r].kind for r in "np"} - {"empty"}
        if "gate" in kinds:
            return "gate"
        if "contact" in kinds:
            return "contact"
        return kinds.pop() if kinds else "empty"


def _line_of(text: str, key: str) -> int:
    for i, ln in enumerate(text.splitlines(), 1):
        if ln.strip().startswith(f"{key}:"):
            return i
    return 1


def load_placement(path: Path, sub: Subckt) -> Placement:
    path = Path(path)
    try:
        text = path.read_text()
        data = yaml.safe_load(text)
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(path), f"cannot read placement: {e}") from e
    if not isinstance(data, dict) or set(data) - {"n", "p"} or not {"n", "p"} <= set(data):
        raise TosError(f"{path}:1", "placement needs exactly the keys 'n' and 'p' (lists of items)")
    rows = {}
    for r in "np":
        if not isinstance(data[r], list) or not data[r]:
            raise TosError(f"{path}:{_line_of(text, r)}", f"row '{r}' must be a non-empty list")
        rows[r] = [str(t) for t in data[r]]
    if len(rows["n"]) != len(rows["p"]):
        raise TosError(f"{path}:{_line_of(text, 'p')}",
                       f"rows have {len(rows['n'])} and {len(rows['p'])} items; columns must align")
    nets = sub.nets()
    used: dict[str, int] = {}
    cols = []
    for c, (tn, tp) in enumerate(zip(rows["n"], rows["p"])):
        col = {}
        for r, tok in (("n", tn), ("p", tp)):
            where = f"{path}:{_line_of(text, r)} (row {r}, item {c})"
            if tok == SHARED:
                col[r] = Item("shared")
            elif tok == EMPTY:
                col[r] = Item("empty")
            elif tok == BREAK:
                col[r] = Item("break")
            elif tok == PASS:
                col[r] = Item("pass")
            elif tok in sub.devices:
                dv = sub.devices[tok]
                if dv.kind != r:
                    raise TosError(where, f"{tok} is a {dv.kind}fet, placed in the {r} row")
                if tok in used:
                    raise TosError(where, f"{tok} placed twice (also item {used[tok]})")
                used[tok] = c
                col[r] = Item("gate", dv.g, dv)
            elif tok in nets:
                col[r] = Item("contact", tok)
            else:
                raise TosError(where, f"'{tok}' is neither a device nor a net of {sub.name}")
        kinds = {col["n"].kind, col["p"].kind}
        if "gate" in kinds and not kinds <= {"gate", "empty", "pass"}:
            raise TosError(f"{path}:{_line_of(text, 'n')} (column {c})",
                           "a gate column may hold gates, '.' or '=' only")
        if "pass" in kinds and "gate" not in kinds:
            raise TosError(f"{path}:{_line_of(text, 'n')} (column {c})",
                           "'=' belongs in a column whose other row holds a gate")
        cols.append(col)
    missing = sorted(set(sub.devices) - set(used))
    if missing:
        raise TosError(str(path), f"devices not placed: {', '.join(missing)}")
    pl = Placement(sub.name, cols, path)
    _check_diffusion(pl, text)
    return pl


def neighbour(items: list[Item], c: int, step: int) -> int | None:
    """Index of the nearest item beside c (step -1 or +1) that is not a pass-through."""
    k = c + step
    while 0 <= k < len(items) and items[k].kind == "pass":
        k += step
    return k if 0 <= k < len(items) else None


def _check_diffusion(pl: Placement, text: str) -> None:
    """Every gate sits between the diffusion nodes its device names (d and s, either order)."""
    for r in "np":
        allitems = [col[r] for col in pl.cols]
        for c, it in enumerate(allitems):
            if it.kind == "pass":
                a, b = neighbour(allitems, c, -1), neighbour(allitems, c, +1)
                if a is None or b is None or allitems[a].kind in ("break", "empty") or allitems[b].kind in ("break", "empty"):
                    raise TosError(f"{pl.path}:{_line_of(text, r)} (row {r}, item {c})",
                                   "'=' must have diffusion on both sides")
        # judge each item against its neighbours with pass-throughs skipped
        keep = [c for c, it in enumerate(allitems) if it.kind != "pass"]
        items = [allitems[c] for c in keep]
        for c, it in enumerate(items):
            where = f"{pl.path}:{_line_of(text, r)} (row {r}, item {keep[c]})"
            if it.kind == "gate":
                if c == 0 or c == len(items) - 1:
                    raise TosError(where, f"gate {it.dev.name} at the row end has no diffusion on one side")
                left, right = items[c - 1], items[c + 1]
                sides = []
                for nb in (left, right):
                    if nb.kind == "contact":
                        sides.append(nb.net)
                    elif nb.kind == "shared":
                        sides.append(None)
                    else:
                        raise TosError(where, f"gate {it.dev.name} needs diffusion on both sides, has '{nb.kind}'")
                dv = it.dev
                want = {dv.d, dv.s}
                known = [s for s in sides if s is not None]
                if known and not set(known) <= want:
                    raise TosError(where, f"{dv.name} connects {sorted(want)}, placed between {sides}")
                if len(known) == 2 and set(known) != want:
                    raise TosError(where, f"{dv.name} connects {sorted(want)}, placed between {sides}")
            elif it.kind == "shared":
                ok = 0 < c < len(items) - 1 and items[c - 1].kind == "gate" and items[c + 1].kind == "gate"
                if not ok:
                    raise TosError(where, "'~' must sit between two gates")
                a, b = items[c - 1].dev, items[c + 1].dev
                common = ({a.d, a.s} & {b.d, b.s})
                if not common:
                    raise TosError(where, f"{a.name} and {b.name} share no diffusion node")
            elif it.kind == "contact":
                nbs = [items[k] for k in (c - 1, c + 1) if 0 <= k < len(items)]
                if not any(nb.kind == "gate" for nb in nbs):
                    raise TosError(where, f"contact {it.net} touches no gate")
