"""Merging a partial characterization into the shipped Liberty (libflow lib --cell C --merge):
the named cells' groups are replaced or added, every other cell's group stays byte for byte, and
the merge refuses a kept cell whose layout changed, a head that differs, a library that would not
hold exactly the registry's cells, and text another writer made. Text only: no simulation."""
from __future__ import annotations

import shutil

import pytest

from tolerant_sizer import flow, libflow
from tolerant_sizer.errors import TosError
from tolerant_sizer.views import liberty as L

CORNERS = ("tt", "ss")


def _shipped(corner: str) -> str:
    p = libflow.liberty_path(corner)
    assert p.is_file(), f"{p} is missing: the shipped Liberty is committed (git checkout library/liberty)"
    return p.read_text()


def _assemble(pre, notes, head, blocks) -> str:
    order = sorted(blocks)
    return "\n".join(pre + [notes[c] for c in order] + [" */"] + head + [""]
                     + [ln for c in order for ln in blocks[c]] + ["}", ""])


def _renamed(notes, blocks, old: str, new: str):
    """A copy of cell `old`'s note and group under the name `new`."""
    note = notes[old].replace(f" * {old}: ", f" * {new}: ", 1)
    block = [blocks[old][0].replace(f"/* {old}: ", f"/* {new}: ", 1),
             blocks[old][1].replace(f'cell ("{old}")', f'cell ("{new}")')] + blocks[old][2:]
    return note, block


@pytest.mark.parametrize("corner", CORNERS)
def test_split_round_trip(corner):
    """The shipped files are in the writer's form: split and put together again, byte for byte."""
    text = _shipped(corner)
    pre, notes, head, blocks = L.split_liberty(text)
    assert sorted(blocks) == sorted(g.args[0] for g in L.parse_liberty(text).one("library").find("cell"))
    assert _assemble(pre, notes, head, blocks) == text


@pytest.mark.parametrize("corner", CORNERS)
def test_merge_replaces_and_adds_only_named_cells(corner):
    text = _shipped(corner)
    pre, notes, head, blocks = L.split_liberty(text)
    cells = sorted(blocks)
    changed = cells[0]
    # a re-measured group: one value moved, a new source
    block = list(blocks[changed])
    k = next(i for i, ln in enumerate(block) if "value : " in ln)
    block[k] = block[k].rstrip(";") + "1;"
    block[0] = block[0].replace(" */", " (re-measured) */")
    note = notes[changed].rstrip() + " (re-measured)"
    new_note, new_block = _renamed(notes, blocks, cells[-1], "tos_zz_new_1")
    fresh = _assemble(pre, {changed: note, "tos_zz_new_1": new_note}, head,
                      {changed: block, "tos_zz_new_1": new_block})
    seen = []
    merged = L.merge_liberty(text, fresh, lambda c, src: seen.append(c))
    assert sorted(seen) == cells[1:]                       # every kept cell checked, no other
    m_pre, m_notes, m_head, m_blocks = L.split_liberty(merged)
    assert sorted(m_blocks) == sorted(cells + ["tos_zz_new_1"])
    assert (m_pre, m_head) == (pre, head)
    for c in cells[1:]:
        assert m_blocks[c] == blocks[c] and m_notes[c] == notes[c]   # byte for byte
    assert m_blocks[changed] == block and m_notes[changed] == note
    assert m_blocks["tos_zz_new_1"] == new_block
    lib = L.parse_liberty(merged).one("library")            # still a library the reader takes
    assert len(lib.find("cell")) == len(cells) + 1
    # merging the shipped cells into themselves changes nothing
    assert L.merge_liberty(text, text, None) == text


def test_merge_refuses_other_head_and_foreign_text():
    text = _shipped("tt")
    pre, notes, head, blocks = L.split_liberty(text)
    c = sorted(blocks)[0]
    other = [ln.replace("1.5000000000", "1.4000000000") if "default_max_transition" in ln else ln for ln in head]
    assert other != head
    with pytest.raises(TosError, match="library head differs"):
        L.merge_liberty(text, _assemble(pre, {c: notes[c]}, other, {c: blocks[c]}), None)
    with pytest.raises(TosError, match="library head differs"):    # another corner's library
        L.merge_liberty(text, _shipped("ss"), None)
    with pytest.raises(TosError, match="opening comment"):
        L.split_liberty("library (x) {\n    cell (\"a\") {\n    }\n}\n")
    with pytest.raises(TosError, match="note and its group's source comment differ"):
        L.split_liberty(_assemble(pre, {**notes, c: notes[c] + " edited"}, head, blocks))
    with pytest.raises(TosError, match="opening comment names"):
        L.split_liberty(text.replace(notes[c] + "\n", "", 1))


def test_kept_cell_must_be_on_its_current_layout():
    text = _shipped("tt")
    blocks = L.split_liberty(text)[3]
    laid = [c for c in blocks if (flow.LAYOUT_DIR / f"{c}.py").is_file()]
    assert laid
    c = laid[0]
    d = libflow.layout_digest(c)
    stale = d[:-12] + "000000000000"
    libflow.check_layout_unchanged(c, blocks[c][0])        # the shipped group: the current layout
    with pytest.raises(TosError, match="not measured on"):
        libflow.check_layout_unchanged(c, blocks[c][0].replace(d, stale))
    # a kept cell on another layout stops the merge; the same cell named is replaced
    shipped = text.replace(d, stale)
    with pytest.raises(TosError, match="not measured on"):
        L.merge_liberty(shipped, _only(text, [x for x in blocks if x != c][:1]), libflow.check_layout_unchanged)
    assert L.merge_liberty(shipped, _only(text, [c]), libflow.check_layout_unchanged) == text


def _only(text: str, cells: list[str]) -> str:
    pre, notes, head, blocks = L.split_liberty(text)
    return _assemble(pre, {c: notes[c] for c in cells}, head, {c: blocks[c] for c in cells})


def test_merge_check_wants_exactly_the_registry(tmp_path):
    for corner in CORNERS:
        shutil.copy(libflow.liberty_path(corner), tmp_path)
    reg = libflow.lib_cells()
    out = tmp_path / libflow.liberty_path("tt").name
    text = out.read_text()
    have = sorted(L.split_liberty(text)[3])
    extra = [c for c in reg if c not in have]   # registry cells not characterized yet: named
    with pytest.raises(TosError, match="not in the registry"):
        libflow.merge_check("tt", [*extra, "tos_no_such_1"], tmp_path)
    # a registry cell the library lacks must be named
    dropped = have[0]
    out.write_text(_only(text, have[1:]))
    with pytest.raises(TosError, match=f"neither in the library nor named: {dropped}$"):
        libflow.merge_check("tt", extra, tmp_path)
    if dropped in reg:
        assert sorted(libflow.merge_check("tt", [*extra, dropped], tmp_path)) == [c for c in have[1:] if c in reg]
    # a cell the registry no longer holds is not carried along
    pre, notes, head, blocks = L.split_liberty(text)
    note, block = _renamed(notes, blocks, have[0], "tos_gone_1")
    out.write_text(_assemble(pre, {**notes, "tos_gone_1": note}, head, {**blocks, "tos_gone_1": block}))
    with pytest.raises(TosError, match="no longer in the registry: tos_gone_1"):
        libflow.merge_check("tt", extra, tmp_path)
    # a kept cell measured on another layout
    laid = [c for c in have if (flow.LAYOUT_DIR / f"{c}.py").is_file()]
    d = libflow.layout_digest(laid[0])
    out.write_text(text.replace(d, d[:-12] + "000000000000"))
    with pytest.raises(TosError, match="not measured on"):
        libflow.merge_check("tt", extra, tmp_path)
    with pytest.raises(TosError, match="no library to merge into"):
        libflow.merge_check("tt", [], tmp_path / "empty")


def test_merge_flag_needs_named_cells(capsys):
    with pytest.raises(SystemExit):
        libflow.main(["lib", "--merge"])
    assert "--merge goes with" in capsys.readouterr().err
