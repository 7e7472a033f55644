"""Damaged copies of the shipped views are caught (issue 38; brief rows damaged_liberty_delay,
damaged_lef_pin).

Each patch of ../shared/cases/c-damaged-views/ (a deliberate test damage of a shipped view) is
applied alone to a copy of the tree, and the views tests of the files it touches (the tests
marked `views`, tests/conftest.py) are run in that copy: they must fail. The same views tests, all
of them, must pass in an undamaged copy, so a copy that cannot run them never counts as caught.

Every section of a patch (each 'diff --git' part: text, binary, a deletion) is applied, and the
damage counts as caught only when the copy holds all of it: every file a section names is changed
(or gone, for a deletion). A section that does not apply to today's file fails the test, naming it,
unless it was written against an older tree and can be re-based on its own base (the blob its
'index' line names, from this repository's history, to which it must apply):
  * a Liberty file (rebase_liberty): the numbers it changes are found by their group (cell, pin,
    timing arc, table) in the file it was made from, and the same change (each number times the
    patch's new/old) is made to the same group of today's file;
  * a Liberty record (rebase_record): the same, each number found by its place in the record
    (keys; list items that are objects by their names, e.g. an arc's related pin, pin and type);
  * a datasheet (binary): the page the project's writer makes from the copy's damaged Liberty,
    which is what such a section carries (a datasheet written from the numbers it damages).
"""
from __future__ import annotations

import difflib
import json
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
def sections(patch: str, where: str) -> list[tuple[str, str]]:
    """Every 'diff --git' section of a patch, in order: (the path it makes, the section). The text
    before the first one is the patch's message. A patch without a section, or a section whose
    header is not 'diff --git a/<path> b/<path>', fails."""
    parts = re.split(r"(?m)^(?=diff --git )", patch)[1:]
    if not parts:
        raise AssertionError(f"{where}: no 'diff --git' section")
    out = []
    for p in parts:
        m = re.match(r"diff --git a/(\S+) b/(\S+)\n", p)
        if not m:
            raise AssertionError(f"{where}: unreadable section header '{p.splitlines()[0]}'")
        out.append((m.group(2), p))
    return out


def _deletes(section: str) -> bool:
    return re.search(r"^deleted file mode ", section, re.M) is not None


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


def rebase_record(base: str, damaged: str, today: str, where: str) -> str:
    """Make in the record `today` (JSON, as libflow commits it) the numeric change that turns the
    record `base` into `damaged` (see the module notes)."""
    a, b, t = json.loads(base), json.loads(damaged), json.loads(today)
    if json.dumps(t, indent=1, sort_keys=True) + "\n" != today:
        raise AssertionError(f"{where}: today's record is not in the committed format")
    changed = 0

    def name(x) -> tuple:
        return tuple(sorted((k, v) for k, v in x.items() if isinstance(v, str))) if isinstance(x, dict) else ()

    def walk(x, y, z, path: str):
        nonlocal changed
        if isinstance(x, bool) or not isinstance(x, (dict, list, int, float)) or type(x) is not type(y):
            raise AssertionError(f"{where}: {path or '/'} changes more than numbers")
        if isinstance(x, dict):
            if set(x) != set(y):
                raise AssertionError(f"{where}: {path or '/'} adds or removes keys")
            for k in x:
                if x[k] != y[k]:
                    if not isinstance(z, dict) or k not in z:
                        raise AssertionError(f"{where}: today's record has no {path}/{k}")
                    z[k] = walk(x[k], y[k], z[k], f"{path}/{k}")
            return z
        if isinstance(x, list):
            if len(x) != len(y) or not isinstance(z, list):
                raise AssertionError(f"{where}: {path} changes a list's length")
            for i, (xi, yi) in enumerate(zip(x, y)):
                if xi == yi:
                    continue
                if isinstance(xi, dict):     # an object of a list: the one of today's with its names
                    js = [j for j, zj in enumerate(z) if name(zj) == name(xi)]
                    if len(js) != 1:
                        raise AssertionError(f"{where}: {len(js)} items {dict(name(xi))} in today's {path}")
                    j = js[0]
                elif len(z) == len(x):
                    j = i
                else:
                    raise AssertionError(f"{where}: today's {path} has {len(z)} items, the patch's {len(x)}")
                z[j] = walk(xi, yi, z[j], f"{path}/{i}")
            return z
        if isinstance(z, bool) or not isinstance(z, (int, float)):
            raise AssertionError(f"{where}: today's {path} is not a number")
        changed += 1
        return z * y / x if x != 0 else z + y - x

    out = walk(a, b, t, "")
    if not changed:
        raise AssertionError(f"{where}: re-basing the patch changed nothing")
    return json.dumps(out, indent=1, sort_keys=True) + "\n"


def _on_base(tree: Path, section: str, path: str, where: str) -> tuple[bytes, bytes]:
    """(the file a section was made from, that file with the section applied): its base blob from
    this repository's history, the section applied to it in tree/_base."""
    m = re.search(r"^index ([0-9a-f]+)\.\.", section, re.M)
    if m is None:
        raise AssertionError(f"{where}: does not apply, and has no 'index' line naming its base: cannot re-base it")
    base = subprocess.run(["git", "cat-file", "-p", m.group(1)], cwd=ROOT, capture_output=True)
    if base.returncode != 0:
        raise AssertionError(f"{where}: does not apply, and the file it was made from (blob {m.group(1)}) is "
                             f"not in this repository's history: cannot re-base it")
    old = tree / "_base" / path
    old.parent.mkdir(parents=True, exist_ok=True)
    old.write_bytes(base.stdout)
    r = _git_apply(tree, section, "--directory=_base")
    if r.returncode != 0:
        raise AssertionError(f"{where}: applies neither to today's file nor to its own base {m.group(1)}: "
                             f"{r.stderr.strip()}")
    damaged = old.read_bytes()
    shutil.rmtree(tree / "_base")
    return base.stdout, damaged


def apply_damage(tree: Path, patch_file: Path) -> list[str]:
    """Apply every section of `patch_file` to the copy `tree`, as it is, else re-based (see the
    module notes); returns the files it touches. Fails naming a section it cannot apply."""
    parts = sections(patch_file.read_text(), patch_file.name)
    remake = []
    for path, part in parts:
        where = f"{patch_file.name}: the section of {path}"
        r = _git_apply(tree, part)
        if r.returncode == 0:
            continue
        if _deletes(part) or not (tree / path).is_file():
            raise AssertionError(f"{where} does not apply: {r.stderr.strip()}")
        base, damaged = _on_base(tree, part, path, where)
        target = tree / path
        if path.endswith(".lib"):
            target.write_text(rebase_liberty(base.decode(), damaged.decode(), target.read_text(), where))
        elif re.fullmatch(r"library/liberty/records/[^/]+/[^/]+\.json", path):
            target.write_text(rebase_record(base.decode(), damaged.decode(), target.read_text(), where))
        elif re.fullmatch(r"library/datasheets/[^/]+\.pdf", path):
            remake.append(Path(path).stem)
        else:
            raise AssertionError(f"{where} does not apply and is of no kind that can be re-based: "
                                 f"{r.stderr.strip()}")
    if remake:     # the pages the project's writer makes from the copy's (damaged) Liberty
        env = {**os.environ, "PYTHONPATH": str(tree / "src")}
        r = subprocess.run([sys.executable, "-m", "tolerant_sizer.libflow", "datasheets",
                            *[a for c in remake for a in ("--cell", c)]],
                           cwd=tree, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        if r.returncode != 0:
            raise AssertionError(f"{patch_file.name}: writing the datasheets {', '.join(remake)} in the copy "
                                 f"failed: {r.stderr.strip()[-1000:]}")
    return [path for path, _ in parts]


def holds_whole_damage(tree: Path, patch_file: Path) -> list[str]:
    """The sections of `patch_file` whose damage the copy does not hold (empty: all of it): a file
    not changed, or not gone for a deletion."""
    out = []
    for path, part in sections(patch_file.read_text(), patch_file.name):
        f = tree / path
        if _deletes(part):
            if f.exists():
                out.append(f"{path} is not deleted")
        elif not f.is_file() or ((ROOT / path).is_file() and f.read_bytes() == (ROOT / path).read_bytes()):
            out.append(f"{path} is not changed")
    return out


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
    missing = holds_whole_damage(tree, patch)
    assert not missing, f"{patch.name}: the copy does not hold the whole damage: " + "; ".join(missing)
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


def test_every_section_is_read_binary_and_deletions_too():
    patch = ("message\n"
             "diff --git a/x.lib b/x.lib\nindex 1..2 100644\n--- a/x.lib\n+++ b/x.lib\n@@ -1 +1 @@\n-a\n+b\n"
             "diff --git a/d.pdf b/d.pdf\nindex 3..4 100644\nGIT binary patch\nliteral 1\nIcmZo*000010RR91\n\n"
             "diff --git a/gone.v b/gone.v\ndeleted file mode 100644\nindex 5..0\n--- a/gone.v\n+++ /dev/null\n"
             "@@ -1 +0,0 @@\n-x\n")
    got = sections(patch, "t")
    assert [p for p, _ in got] == ["x.lib", "d.pdf", "gone.v"]
    assert [_deletes(s) for _, s in got] == [False, False, True]
    with pytest.raises(AssertionError, match="no 'diff --git' section"):
        sections("just words\n", "t")


def test_a_section_that_does_not_apply_fails_naming_it(tmp_path):
    (tmp_path / "notes.txt").write_text("today\n")
    p = tmp_path / "bad.patch"
    p.write_text("diff --git a/notes.txt b/notes.txt\n--- a/notes.txt\n+++ b/notes.txt\n@@ -1 +1 @@\n-then\n+now\n")
    with pytest.raises(AssertionError, match="the section of notes.txt"):
        apply_damage(tmp_path, p)
    p.write_text("diff --git a/notes.txt b/notes.txt\ndeleted file mode 100644\n--- a/notes.txt\n+++ /dev/null\n"
                 "@@ -1 +0,0 @@\n-then\n")
    with pytest.raises(AssertionError, match="the section of notes.txt does not apply"):
        apply_damage(tmp_path, p)


def test_the_copy_must_hold_every_section(tmp_path):
    p = tmp_path / "two.patch"
    p.write_text("diff --git a/README.md b/README.md\n--- a/README.md\n+++ b/README.md\n@@ -1 +1 @@\n-x\n+y\n"
                 "diff --git a/Makefile b/Makefile\ndeleted file mode 100644\n--- a/Makefile\n+++ /dev/null\n")
    tree = tmp_path / "tree"
    tree.mkdir()
    shutil.copy2(ROOT / "Makefile", tree / "Makefile")
    (tree / "README.md").write_text("changed\n")
    assert holds_whole_damage(tree, p) == ["Makefile is not deleted"]
    (tree / "Makefile").unlink()
    shutil.copy2(ROOT / "README.md", tree / "README.md")
    assert holds_whole_damage(tree, p) == ["README.md is not changed"]


def test_rebase_record_makes_the_patch_change_in_todays_numbers():
    def rec(rise, fall):
        return json.dumps({"arcs": [{"pin": "Q", "related": "CLK", "cell_fall": fall},
                                    {"pin": "Q", "related": "D", "cell_fall": rise}], "key": "k"},
                          indent=1, sort_keys=True) + "\n"
    base = rec([[1.0]], [[2.0, 4.0]])
    damaged = rec([[1.0]], [[1.0, 2.0]])
    today = json.dumps({"arcs": [{"pin": "Q", "related": "D", "cell_fall": [[3.0]]},
                                 {"pin": "Q", "related": "CLK", "cell_fall": [[6.0, 10.0]]}], "key": "k2"},
                       indent=1, sort_keys=True) + "\n"
    out = json.loads(rebase_record(base, damaged, today, "t"))
    assert out["arcs"][1]["cell_fall"] == [[3.0, 5.0]] and out["arcs"][0]["cell_fall"] == [[3.0]]
    assert out["key"] == "k2"
    with pytest.raises(AssertionError, match="changes more than numbers"):
        rebase_record(base, base.replace('"k"', '"x"'), today, "t")
