"""KLayout on a cell: the kit's DRC deck, and an XOR against the kit's own cells.

run_deck() runs the kit's deck ($PDK_ROOT/$PDK/libs.tech/klayout/drc/<kit>_mr.drc) in batch
with its FEOL, BEOL and OFFGRID sections switched on, reads the report database it writes and
says which rules were broken, and which of the sections did not run: a section ran when the run's
log names it and the report holds every rule the deck outputs in it (read from the deck itself,
without the parts behind switches we leave off: SEAL, FLOATING_MET, ...).

equal_kit_cells() compares a cell's diff, poly and met1 with those of every kit cell of the same
frame (outline width and height), in the four orientations a row can give it: a kit cell whose
three layers XOR to nothing is returned. The kit's GDS is read at run time; nothing of it is kept.
"""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..errors import TosError
from . import tool

SECTIONS = {"feol": ("FEOL", "FEOL section"), "beol": ("BEOL", "BEOL section"),
            "offgrid": ("OFFGRID", "OFFGRID-ANGLES section")}
# switches of the deck that a run with feol, beol and offgrid on has on (its defaults)
_ON = {"FEOL", "BEOL", "OFFGRID", "SRAM_EXCLUDE", "backend_flow = AL"}
XOR_LAYERS = ("diff", "poly", "met1")


def deck_path() -> Path:
    p = tech.pdk_root() / "libs.tech" / "klayout" / "drc" / f"{tech.pdk_name()}_mr.drc"
    if not p.is_file():
        raise TosError("environment", f"no KLayout deck {p}")
    return p


@functools.lru_cache(maxsize=None)
def deck_rules(deck: Path) -> dict[str, frozenset[str]]:
    """Section (FEOL, BEOL, OFFGRID) -> the rule names the deck outputs in it when that section is
    on and the deck's other switches keep their defaults."""
    try:
        lines = deck.read_text().splitlines()
    except OSError as e:
        raise TosError(str(deck), f"cannot read the deck: {e}") from e
    stack: list[str | None] = []     # the condition of each open block; None: a block that is no condition
    out: dict[str, set[str]] = {s: set() for s, _ in SECTIONS.values()}
    for n, ln in enumerate(lines, 1):
        code = ln.split("#", 1)[0].strip()
        if m := re.match(r"^if\s+(.+?)\s*$", code):
            stack.append(m.group(1))
        elif re.match(r"^else\b", code):
            if not stack:
                raise TosError(f"{deck}:{n}", "'else' outside a block")
            stack[-1] = f"not {stack[-1]}"
        elif re.match(r"^(class|module|def|begin|case|while|until|unless|for)\b", code) or re.search(r"\bdo(\s*\|[^|]*\|)?$", code):
            stack.append(None)
        elif code == "end":
            if not stack:
                raise TosError(f"{deck}:{n}", "'end' closes no block")
            stack.pop()
        conds = [c for c in stack if c is not None]
        sect = [c for c in conds if c in out]
        if len(sect) == 1 and all(c in _ON for c in conds):
            out[sect[0]] |= set(re.findall(r'\.output\(\s*"([^"]+)"', code))
    for s, rules in out.items():
        if not rules:
            raise TosError(str(deck), f"no rule found in its {s} section: the deck is not the one this reader knows")
    return {s: frozenset(r) for s, r in out.items()}


@dataclass
class DeckResult:
    items: dict[str, int]              # rule -> violations
    not_run: list[str] = field(default_factory=list)   # sections that did not run, and why
    report: Path | None = None
    log: Path | None = None

    @property
    def count(self) -> int:
        return sum(self.items.values())

    @property
    def ok(self) -> bool:
        return self.count == 0 and not self.not_run


def run_deck(gds: Path, top: str, workdir: Path, sections: tuple[str, ...] = tuple(SECTIONS),
             where: str | None = None) -> DeckResult:
    """The kit's deck on cell `top` of `gds` with `sections` on. A tool failure, an unreadable
    GDS or a missing top cell is a TosError naming `where`."""
    where = where or f"{top}/klayout drc"
    tool.need("klayout", where)
    deck = deck_path()
    gds, workdir = Path(gds).resolve(), Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file():
        raise TosError(where, f"no GDS {gds}")
    rdb, log = workdir / f"{top}.lyrdb", workdir / f"{top}.klayout.log"
    rdb.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
           "-rd", f"report={rdb}", "-rd", "thr=1", *[a for s in SECTIONS for a in ("-rd", f"{s}={int(s in sections)}")]]
    proc = tool.run(cmd, workdir, where, None, log, name="klayout")    # the deck ends: no limit in seconds
    if proc.returncode != 0 or not rdb.is_file():
        raise tool.failure(where, "klayout", proc, log)
    text = rdb.read_text(errors="replace")
    if not re.search(rf"<top-cell>'?{re.escape(top)}'?</top-cell>", text):
        raise TosError(where, f"the report {rdb} is not of cell {top}: is {top} in {gds}?")
    cats = set(re.findall(r"<category>\s*<name>'?([^<']*)'?</name>", text))
    items: dict[str, int] = {}
    for c in re.findall(r"<item>.*?<category>'?([^<']*)'?</category>", text, re.S):
        items[c] = items.get(c, 0) + 1
    rules = deck_rules(deck)
    not_run = []
    for s, (name, banner) in SECTIONS.items():
        missing = sorted(rules[name] - cats)
        if banner not in proc.stdout:
            not_run.append(f"{name}: the log has no '{banner}'")
        elif missing:
            not_run.append(f"{name}: {len(missing)} of its {len(rules[name])} rules not in the report ({', '.join(missing[:5])})")
    return DeckResult(items, not_run, rdb, log)


# ---------------------------------------------------------------- XOR against the kit's cells
_ORIENT = {"R0": (0, False), "MX": (0, True), "MY": (2, True), "R180": (2, False)}


def _layers(cell) -> tuple[tuple[int, int], dict[str, object]]:
    """The cell's frame (width, height in dbu) and its XOR layers merged, moved so the frame's
    lower-left corner is the origin."""
    import klayout.db as db
    from .abut import outline
    lay = cell.layout()
    box = outline(cell).to_itype(lay.dbu)
    out = {}
    for name in XOR_LAYERS:
        li = lay.find_layer(*getattr(tech.LAYER, name))
        reg = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()
        out[name] = reg.moved(-box.left, -box.bottom)
    return (box.width(), box.height()), out


def equal_kit_cells(gds: Path, cell: str) -> list[tuple[str, str]]:
    """(kit cell, orientation) of every kit cell of `cell`'s frame whose diff, poly and met1 equal
    `cell`'s in that orientation. An unreadable GDS, a missing cell, or a cell with nothing on one
    of the layers is a TosError."""
    import klayout.db as db
    from .abut import kit_layout, read_cell
    where = f"{cell}/xor"
    lay = read_cell(gds, cell, "xor")
    (w, h), ours = _layers(lay.cell(cell))
    empty = [n for n, r in ours.items() if r.is_empty()]
    if empty:
        raise TosError(where, f"{gds}: {cell} has nothing on {', '.join(empty)}: no cell to compare")
    kit = kit_layout()
    if abs(kit.dbu - lay.dbu) > 1e-12:
        raise TosError(where, f"database unit {lay.dbu} differs from the kit's {kit.dbu}")
    equal = []
    for kc in kit.each_cell():
        if not kc.name.startswith("sky130_fd_sc_"):
            continue
        try:
            (kw, kh), theirs = _layers(kc)
        except TosError:        # a kit cell without an outline is no cell of a row
            continue
        if (kw, kh) != (w, h):
            continue
        for o, (rot, mirror) in _ORIENT.items():
            t = db.Trans(rot, mirror, 0, 0)
            if all((ours[n] ^ _in_frame(theirs[n], t, w, h)).is_empty() for n in XOR_LAYERS):
                equal.append((kc.name, o))
    return equal


def _in_frame(reg, t, w: int, h: int):
    """`reg` (in a w x h frame at the origin) transformed by `t` and moved back into the frame."""
    import klayout.db as db
    frame = db.Box(0, 0, w, h).transformed(t)
    return reg.transformed(t).moved(-frame.left, -frame.bottom)
