"""Damaged copies of the shipped views are caught (issue 38; brief rows damaged_liberty_delay,
damaged_lef_pin).

Each patch of ../shared/cases/c-damaged-views/ (a deliberate test damage of a shipped view) is
applied alone to a copy of the tree, and the views tests of the files it touches (the tests
marked `views`, tests/conftest.py) are run in that copy: they must fail. The same views tests, all
of them, must pass in an undamaged copy, so a copy that cannot run them never counts as caught.

A patch written against an older tree whose hunks no longer apply to a Liberty file is re-based
(rebase_liberty): the numbers it changes are found by their group (cell, pin, timing arc, table)
in the file it was made from, and the same change (each number times the patch's new/old) is made
to the same group of today's file. Any other patch that does not apply fails the test.
"""
from __future__ import annotations

import difflib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tolerant_sizer import ROOT, flow

CASES = ROOT.parent / "shared" / "cases" / "c-damaged-views"
PATCHES = sorted(CASES.glob("*.patch")) if CASES.is_dir() else []
WORK = flow.BUILD / "test_damaged_views"
BRIEF = {"liberty": "damaged_liberty_delay", "lef": "damaged_lef_pin"}   # brief rows these patches test


def test_cases_are_there():
    assert PATCHES, f"{CASES}: no damaged-view cases (issue 38's ../shared/cases/c-damaged-views/*.patch)"


# ---------------------------------------------------------------- a copy of the tree
def _copy(dst: Path) -> Path:
    """The files git tracks, as they are in the working tree, copied to `dst`."""
    shutil.rmtree(dst, ignore_errors=True)
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in names.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (dst / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, dst / name)
    return dst


def _views_run(tree: Path, paths: list[str]) -> subprocess.CompletedProcess:
    """The views tests of `paths` run in `tree` (its own src/ first on the path, its own build/)."""
    env = {**os.environ, "PYTHONPATH": str(tree / "src")}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:xdist",
                           f"--views-of={','.join(paths)}", "tests"],
                          cwd=tree, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)


# ---------------------------------------------------------------- applying a patch
def _file_patches(patch: str) -> dict[str, str]:
    """The patch split per file: {path: its 'diff --git' section}."""
    parts = re.split(r"(?m)^(?=diff --git )", patch)
    out = {}
    for p in parts:
        m = re.search(r"^\+\+\+ b/(\S+)$", p, re.M)
        if m:
            out[m.group(1)] = p
    return out


def _git_apply(tree: Path, patch: str, *opts: str) -> subprocess.CompletedProcess:
    """`git apply` in the copy as a plain patch tool: the copy sits under build/ of this
    repository, where git would apply only paths below the copy's folder, i.e. none."""
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": str(tree.parent)}
    return subprocess.run(["git", "apply", *opts, "-"], cwd=tree, input=patch, text=True, capture_output=True,
                          env=env)


def _groups(lines: list[str]) -> list[tuple]:
    """For every line of a Liberty text, the path of groups it is in: each group named by its
    header and the attributes that tell same-named groups apart (related_pin, timing_type, when)."""
    parent, header, attrs, start = [], [], [], []
    stack: list[int] = []
    of_line = []
    for k, ln in enumerate(lines):
        s = ln.strip()
        of_line.append(stack[-1] if stack else -1)
        if s.endswith("{"):
            parent.append(stack[-1] if stack else -1)
            header.append(s[:-1].strip())
            attrs.append({})
            start.append(k)
            stack.append(len(header) - 1)
            of_line[k] = stack[-1]
        elif s == "}" and stack:
            stack.pop()
        elif stack:
            m = re.match(r'(related_pin|timing_type|when)\s*:\s*"?([^";]*)"?\s*;', s)
            if m:
                attrs[stack[-1]][m.group(1)] = m.group(2)

    def path(g: int) -> tuple:
        out = []
        while g >= 0:
            out.append((header[g], tuple(sorted(attrs[g].items()))))
            g = parent[g]
        return tuple(reversed(out))

    return [(path(g), k - start[g]) if g >= 0 else ((), k) for k, g in enumerate(of_line)]


_NUM = re.compile(r"-?\d+\.\d+(?:[eE][-+]?\d+)?")


def rebase_liberty(base: str, damaged: str, today: str, where: str) -> str:
    """Make in `today` the numeric change that turns `base` into `damaged` (see the module notes)."""
    a, b, t = base.splitlines(keepends=True), damaged.splitlines(keepends=True), today.splitlines(keepends=True)
    ga, gt = _groups(a), _groups(t)
    where_t = {g: k for k, g in enumerate(gt)}
    out = list(t)
    changed = 0
    for op, i0, i1, j0, j1 in difflib.SequenceMatcher(None, a, b, autojunk=False).get_opcodes():
        if op == "equal":
            continue
        if op != "replace" or i1 - i0 != j1 - j0:
            raise AssertionError(f"{where}: the patch adds or removes lines; only changed numbers can be re-based")
        for i, j in zip(range(i0, i1), range(j0, j1)):
            old, new = _NUM.findall(a[i]), _NUM.findall(b[j])
            if _NUM.sub("#", a[i]) != _NUM.sub("#", b[j]) or len(old) != len(new):
                raise AssertionError(f"{where}: line {i + 1} changes more than numbers")
            k = where_t.get(ga[i])
            if k is None:
                raise AssertionError(f"{where}: no group {' / '.join(h for h, _ in ga[i][0])} in today's file")
            now = _NUM.findall(t[k])
            if len(now) != len(old):
                raise AssertionError(f"{where}: today's line {k + 1} holds {len(now)} numbers, the patch's {len(old)}")
            vals = iter(f"{float(n) * float(y) / float(x):.{len(n.split('.')[1])}f}" if float(x) != 0
                        else f"{float(n) + float(y) - float(x):.{len(n.split('.')[1])}f}"
                        for n, x, y in zip(now, old, new))
            out[k] = _NUM.sub(lambda m: next(vals), t[k])
            changed += out[k] != t[k]
    if not changed:
        raise AssertionError(f"{where}: re-basing the patch changed nothing")
    return "".join(out)


def apply_damage(tree: Path, patch_file: Path) -> list[str]:
    """Apply `patch_file` to the copy `tree` (each file's part as it is, else re-based for a
    Liberty file); returns the files it touched."""
    text = patch_file.read_text()
    for path, part in _file_patches(text).items():
        r = _git_apply(tree, part)
        if r.returncode == 0:
            continue
        m = re.search(r"^index ([0-9a-f]+)\.\.", part, re.M)
        if not path.endswith(".lib") or m is None:
            raise AssertionError(f"{patch_file.name}: does not apply to {path} and is not a Liberty patch "
                                 f"that can be re-based: {r.stderr.strip()}")
        base = subprocess.run(["git", "cat-file", "-p", m.group(1)], cwd=ROOT, capture_output=True, text=True)
        if base.returncode != 0:
            raise AssertionError(f"{patch_file.name}: the file it was made from (blob {m.group(1)}) is not in "
                                 f"this repository's history: cannot re-base it")
        old = tree / "_base" / path
        old.parent.mkdir(parents=True, exist_ok=True)
        old.write_text(base.stdout)
        r = _git_apply(tree, part, "--directory=_base")
        if r.returncode != 0:
            raise AssertionError(f"{patch_file.name}: does not apply to its own base {m.group(1)}: {r.stderr.strip()}")
        target = tree / path
        target.write_text(rebase_liberty(base.stdout, old.read_text(), target.read_text(), f"{patch_file.name}:{path}"))
        shutil.rmtree(tree / "_base")
    return sorted(_file_patches(text))


# ---------------------------------------------------------------- the runs
def test_undamaged_copy_passes_every_views_test():
    tree = _copy(WORK / "undamaged")
    r = _views_run(tree, ["*"])
    assert r.returncode == 0, f"views tests fail on an undamaged copy:\n{r.stdout[-3000:]}"
    assert re.search(r"\d+ passed", r.stdout), r.stdout[-500:]


def _marks(p: Path):
    key = next((v for k, v in BRIEF.items() if k in p.name), None)
    return [pytest.mark.brief(key)] if key else []


@pytest.mark.parametrize("patch", [pytest.param(p, id=p.stem, marks=_marks(p)) for p in PATCHES])
def test_damaged_copy_fails_its_views_tests(patch):
    tree = _copy(WORK / patch.stem)
    touched = apply_damage(tree, patch)
    assert any((tree / f).read_bytes() != (ROOT / f).read_bytes() for f in touched), "the patch changed nothing"
    r = _views_run(tree, touched)
    assert re.search(r"\d+ failed", r.stdout) and r.returncode == 1, \
        f"{patch.name} applied to a copy passes its views tests ({', '.join(touched)}):\n{r.stdout[-2000:]}"


def test_rebase_liberty_makes_the_patch_change_in_todays_numbers():
    base = 'cell ("a") {\n  pin ("Q") {\n    timing () {\n      related_pin : "CLK";\n      values("1.0000, 2.0000");\n    }\n  }\n}\n'
    damaged = base.replace("1.0000, 2.0000", "0.5000, 1.0000")
    today = base.replace("1.0000, 2.0000", "3.0000, 5.0000").replace('cell ("a") {\n', 'cell ("a") {\n  area : 1.0;\n')
    assert "1.5000, 2.5000" in rebase_liberty(base, damaged, today, "t")
    other = today.replace('"CLK"', '"D"')
    with pytest.raises(AssertionError, match="no group"):
        rebase_liberty(base, damaged, other, "t")
