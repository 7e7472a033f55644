"""LVS alone against damaged copies of a CDL (issue 41): ../shared/cases/c-lvs-damage/.

Each patch there edits one hand-written CDL; its README gives the expected verdict. The patch is
applied to a copy of that CDL only; the committed layout (library/layout/) is built to GDS,
extracted by Magic and compared by netgen with the kit's setup against the damaged copy, as
`make signoff` does. The verdict must be the README's: a device's W or L past netgen's 1 %
tolerance fails, within it passes, and a .subckt line with two ports exchanged fails (the
project's LVS also holds the CDL's port order to the layout's). The undamaged CDL passes.

Nothing here is skipped: a missing tool or case folder fails the test and says what is missing.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tolerant_sizer import ROOT, flow
from tolerant_sizer.verify import magic, netgen, tool

CASES = ROOT.parent / "shared" / "cases" / "c-lvs-damage"
PATCHES = sorted(CASES.glob("*.patch")) if CASES.is_dir() else []
WORK = flow.BUILD / "test_lvs_damage"
BRIEF = {"w-plus-1.07pct.patch": "lvs_width_tolerance", "w-plus-0.98pct.patch": "lvs_width_tolerance"}


def expected() -> dict[str, str]:
    """patch file -> 'pass' or 'fail', from the cases' README table."""
    text = (CASES / "README.md").read_text()
    return {m.group(1): m.group(2) for m in re.finditer(r"^\|\s*(\S+\.patch)\s*\|\s*(pass|fail)\s*\|", text, re.M)}


def test_cases_are_there():
    assert PATCHES, f"{CASES}: no LVS damage cases (issue 41's ../shared/cases/c-lvs-damage/*.patch)"
    exp = expected()
    assert sorted(exp) == [p.name for p in PATCHES], f"README verdicts {sorted(exp)} vs patches {[p.name for p in PATCHES]}"


def _cdl_of(patch: str) -> str:
    files = re.findall(r"^\+\+\+ b/(\S+)$", patch, re.M)
    assert len(files) == 1 and re.fullmatch(r"cells/(\w+)/\1\.cdl", files[0]), \
        f"a case must edit one CDL under cells/, this one edits {files}"
    return files[0]


def _lvs(cell: str, cdl: Path, work: Path) -> netgen.LvsResult:
    tool.require("magic", "netgen")
    gds = flow.write_gds(cell, out=work / f"{cell}.gds")
    spice = magic.extract_lvs(gds, cell, work / "ext")
    return netgen.lvs(spice, cdl, cell, work / "lvs")


def _marks(name: str) -> list:
    key = BRIEF.get(name)
    return [pytest.mark.brief("gate_limit", subject=key)] if key else []


@pytest.mark.parametrize("patch", [pytest.param(p, id=p.stem, marks=_marks(p.name)) for p in PATCHES])
def test_lvs_alone_gives_the_expected_verdict(patch):
    text = patch.read_text()
    rel = _cdl_of(text)
    cell = Path(rel).parent.name
    tree = WORK / patch.stem / "tree"
    shutil.rmtree(tree.parent, ignore_errors=True)
    (tree / rel).parent.mkdir(parents=True)
    shutil.copy2(ROOT / rel, tree / rel)
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(tree.parent)}
    a = subprocess.run(["git", "apply", "-"], cwd=tree, input=text, text=True, capture_output=True, env=env)
    assert a.returncode == 0, f"{patch.name} does not apply to {rel}: {a.stderr}"
    assert (tree / rel).read_text() != (ROOT / rel).read_text()
    r = _lvs(cell, tree / rel, tree.parent)
    want = expected()[patch.name]
    assert ("pass" if r.ok else "fail") == want, f"{patch.name}: LVS {r.summary} (expected {want}; {r.report})"


@pytest.mark.parametrize("cell", sorted({Path(_cdl_of(p.read_text())).parent.name for p in PATCHES}))
def test_the_undamaged_cdl_passes(cell):
    r = _lvs(cell, flow.cdl_path(cell), WORK / "undamaged" / cell)
    assert r.ok and not r.port_order, r.summary


def test_every_port_order_but_the_cells_fails(tmp_path):
    """Any two ports of tos_maj3_1's .subckt line exchanged (devices unchanged) fails LVS."""
    cell = "tos_maj3_1"
    src = flow.cdl_path(cell).read_text()
    ports = magic.read_subckt(flow.cdl_path(cell), cell, "test")[1]
    spice = magic.extract_lvs(flow.write_gds(cell, out=tmp_path / f"{cell}.gds"), cell, tmp_path / "ext")
    line = next(ln for ln in src.splitlines() if ln.startswith(f".subckt {cell} "))
    for i in range(len(ports)):
        j = (i + 1) % len(ports)
        swapped = list(ports)
        swapped[i], swapped[j] = swapped[j], swapped[i]
        cdl = tmp_path / f"swap{i}" / f"{cell}.cdl"
        cdl.parent.mkdir()
        cdl.write_text(src.replace(line, f".subckt {cell} {' '.join(swapped)}"))
        assert netgen.port_order_difference(spice, cdl, cell), swapped
    r = netgen.lvs(spice, cdl, cell, tmp_path / "lvs")
    assert not r.ok and "position" in r.port_order and "Circuits match uniquely" in r.summary, r.summary


@pytest.mark.brief("gate_limit", subject="lvs_width_tolerance")
@pytest.mark.parametrize("param, factor", [("w", 1.0107), ("w", 0.9893), ("w", 1.0098), ("w", 0.9902),
                                           ("l", 1.0113), ("l", 0.9887), ("l", 1.0093), ("l", 0.9907)])
def test_width_and_length_on_each_side_of_the_tolerance(tmp_path, param, factor):
    """One device's W or L scaled just past netgen's 1 % (either way) fails, just within passes."""
    cell, dev = "tos_maj3_1", "XMN1"
    src = flow.cdl_path(cell).read_text()
    line = next(ln for ln in src.splitlines() if ln.split()[:1] == [dev])
    m = re.search(rf"\b{param}=(\S+)", line)
    bad = line.replace(m.group(0), f"{param}={float(m.group(1)) * factor:.6g}")
    cdl = tmp_path / f"{cell}.cdl"
    cdl.write_text(src.replace(line, bad))
    r = _lvs(cell, cdl, tmp_path)
    want = "fail" if abs(factor - 1) > 0.01 else "pass"
    assert ("pass" if r.ok else "fail") == want, f"{param} x {factor}: {r.summary}"
