"""The unmet list: every item of the brief (brief.yaml) that the repository does not yet meet.

Each item is decided by a check (CHECKS) from the repository's state (the registry, the shipped
views) and the measured figures of its committed reports, read from the reports' tables, never
from their prose; nothing is stored as met. CI prints the list after the tests on every run
(an unmet row does not fail CI); `make release` refuses while it holds a row.

    python -m tolerant_sizer.unmet [--root DIR] [--json] [--strict]

Exit status: 0 (the list is printed, empty or not), 1 with --strict and a row, 2 when the
list cannot be computed (bad brief.yaml, a report that cannot be read, test collection failed).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import asdict, dataclass
from pathlib import Path

import yaml

from . import ROOT, flow
from .errors import TosError

BRIEF = "brief.yaml"


@dataclass(frozen=True)
class Row:
    """One item of the brief that is not met: what, why (the measured figure against its target,
    or "not built"), and the check that decides it (function and the file it reads)."""
    id: str
    what: str
    why: str
    check: str

    def line(self) -> str:
        return f"- {self.what}: {self.why} [{self.check}]"


# ---------------------------------------------------------------- Markdown tables of the reports
@dataclass
class Table:
    section: str                 # the nearest heading above the table ('' before any)
    header: list[str]
    rows: list[dict[str, str]]

    def col(self, *names: str) -> str | None:
        """The first header that starts with one of `names` (case-insensitive)."""
        for n in names:
            for h in self.header:
                if h.lower().startswith(n.lower()):
                    return h
        return None


def md_tables(text: str) -> list[Table]:
    """Every pipe table of a Markdown text, with the heading it sits under."""
    out: list[Table] = []
    section = ""
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        ln = lines[i].strip()
        if ln.startswith("#"):
            section = ln.lstrip("#").strip()
        elif ln.startswith("|") and i + 1 < len(lines) and re.match(r"^\|(\s*:?-+:?\s*\|)+\s*$", lines[i + 1].strip()):
            header = _cells(ln)
            rows = []
            i += 2
            while i < len(lines) and lines[i].strip().startswith("|"):
                vals = _cells(lines[i].strip())
                rows.append(dict(zip(header, vals + [""] * (len(header) - len(vals)))))
                i += 1
            out.append(Table(section, header, rows))
            continue
        i += 1
    return out


def _cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def number(s: str | None) -> float | None:
    """The leading number of a table cell ('1093', '6.6 fC', '0 (8 nets)'), else None."""
    m = re.match(r"^\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)", s or "")
    return float(m.group(1)) if m else None


def _fmt(x: float) -> str:
    return f"{x:g}"


# ---------------------------------------------------------------- the repository as the checks see it
class Repo:
    """Read-only view of a repository tree (the real one, or a copy in a test)."""

    def __init__(self, root: Path, collected: dict[str, list[str]] | None = None):
        self.root = Path(root)
        self._collected = collected
        self._cache: dict = {}
        self._registry: list[str] | None = None

    # -- files
    def path(self, rel: str) -> Path:
        return self.root / rel

    def text(self, rel: str) -> str | None:
        p = self.path(rel)
        return p.read_text(errors="replace") if p.is_file() else None

    def tables(self, rel: str) -> list[Table] | None:
        if rel not in self._cache:
            t = self.text(rel)
            self._cache[rel] = None if t is None else md_tables(t)
        return self._cache[rel]

    # -- the registry (flow.cells() of this tree)
    def registry(self) -> list[str]:
        if self._registry is None:
            self._registry = flow.cells(self.path("cells"))
        return self._registry

    def cell_yaml(self, cell: str) -> dict:
        p = self.path(f"cells/{cell}/cell.yaml")
        try:
            return yaml.safe_load(p.read_text()) or {}
        except (OSError, yaml.YAMLError) as e:
            raise TosError(str(p), f"cannot read {cell}'s definition: {e}") from e

    def layout_sites(self, cell: str) -> int | None:
        """Sites of the committed layout source, from its generated header."""
        t = self.text(f"library/layout/{cell}.py")
        m = re.search(r"\((\d+) sites\)", t or "")
        return int(m.group(1)) if m else None

    def layout_digest(self, cell: str) -> str | None:
        p = self.path(f"library/layout/{cell}.py")
        if not p.is_file():
            return None
        from .libflow import layout_digest
        return layout_digest(cell, p.parent)

    def signoff(self) -> dict[str, dict[str, str]]:
        """cell -> its row of library/reports/signoff.md's first table."""
        tabs = self.tables("library/reports/signoff.md") or []
        t = next((t for t in tabs if t.col("verdict")), None)
        return {r["cell"]: r for r in t.rows} if t else {}

    def built(self, cell: str) -> bool:
        return not_built_why(self, cell) is None

    # -- the tests that CI runs, by brief key
    def collected(self) -> dict[str, list[str]]:
        if self._collected is None:
            self._collected = collect_brief_tests(self.root)
        return self._collected


def collect_brief_tests(root: Path) -> dict[str, list[str]]:
    """{key: [subjects]} of the tests of root/tests marked @pytest.mark.brief(key) (pytest's own
    collection, through tests/conftest.py's --brief-map)."""
    with tempfile.TemporaryDirectory(prefix="brief_") as d:
        out = Path(d) / "brief.json"
        env = {**os.environ, "PYTHONDONTWRITEBYTECODE": "1"}
        proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                               f"--brief-map={out}", "tests"], cwd=root, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        if proc.returncode != 0 or not out.is_file():
            tail = "\n".join(proc.stdout.splitlines()[-15:])
            raise TosError(f"{root / 'tests'}", f"pytest could not collect the tests (exit {proc.returncode}):\n{tail}")
        return json.loads(out.read_text())


# ---------------------------------------------------------------- checks
CHECKS: dict = {}


def check(fn):
    CHECKS[fn.__name__] = fn
    return fn


def not_built_why(repo: Repo, cell: str) -> str | None:
    """Why `cell` is not built, or None when it is."""
    d = repo.path(f"cells/{cell}")
    if not d.is_dir():
        return "not built: no cells/ folder (no netlist, no layout)"
    if not (d / f"{cell}.cdl").is_file():
        return f"not built: no netlist cells/{cell}/{cell}.cdl"
    if not (d / "placement.yaml").is_file():
        draft = " (a draft placement.draft.yaml only)" if (d / "placement.draft.yaml").is_file() else ""
        return f"not built: not in the registry, no cells/{cell}/placement.yaml{draft}"
    row = repo.signoff().get(cell)
    if row is None:
        return "not signed off: no row in library/reports/signoff.md (make signoff)"
    if row.get("verdict") != "PASS":
        return f"sign-off {row.get('verdict')} in library/reports/signoff.md"
    sites, drawn = number(row.get("sites")), repo.layout_sites(cell)
    if drawn is None:
        return f"no layout source library/layout/{cell}.py (make layout)"
    if sites != drawn:
        return f"signoff.md signed off a {_fmt(sites or 0)}-site layout, library/layout/{cell}.py is {drawn} sites (make signoff)"
    return None


def cell_rows(repo: Repo, brief: dict) -> list[Row]:
    rows = []
    for release, cells in brief["cells"].items():
        for cell, what in cells.items():
            why = not_built_why(repo, cell)
            if why:
                rows.append(Row(f"cell:{cell}", f"cell {cell} ({release.replace('_', ' ')}: {what})", why,
                                "unmet.cell: cells/<cell>/placement.yaml, library/reports/signoff.md"))
    return rows


# where each view of a cell is looked for (the writer of each view puts it there); the views that
# name cells in one file are flow.view_files()'s
_NAMED = {v: str(path.relative_to(ROOT)) for v, (path, _) in flow.view_files().items()}
VIEWS = {
    "lef": f"{_NAMED['lef']} (MACRO <cell>)",
    "liberty_tt": f"{_NAMED['liberty_tt']} (cell group measured on the current layout)",
    "liberty_ss": f"{_NAMED['liberty_ss']} (cell group measured on the current layout)",
    "verilog": f"{_NAMED['verilog']} (module <cell>)",
    "datasheet": "library/datasheets/<cell>.pdf",
    "sizing_log": "library/reports/sizing/<cell>.csv (one row per sizing step)",
}


def _view_why(repo: Repo, cell: str, view: str) -> str | None:
    if view in _NAMED:
        rel = _NAMED[view]
        if not repo.path(rel).is_file():
            return f"no {rel}"
        if cell not in flow.view_cells(view, repo.path("library")):
            return f"{cell} is not in {rel}"
        if view.startswith("liberty_"):
            dig = repo.layout_digest(cell)
            if dig is None or dig not in repo.text(rel):
                return f"{rel} was measured on another layout than library/layout/{cell}.py (make lib)"
        return None
    if view == "datasheet":
        p = repo.path(f"library/datasheets/{cell}.pdf")
        return None if p.is_file() and p.read_bytes()[:5] == b"%PDF-" else f"no library/datasheets/{cell}.pdf"
    if view == "sizing_log":
        t = repo.text(f"library/reports/sizing/{cell}.csv")
        steps = [ln for ln in (t or "").splitlines()[1:] if ln.strip()]
        return None if steps else f"no sizing log library/reports/sizing/{cell}.csv (make size CELL={cell})"
    raise TosError(BRIEF, f"unknown view '{view}' (known: {', '.join(VIEWS)})")


def view_rows(repo: Repo, brief: dict) -> list[Row]:
    rows = []
    for cell in repo.registry():
        for view in brief["views"]:
            why = _view_why(repo, cell, view)
            if why:
                rows.append(Row(f"view:{cell}:{view}", f"view {view} of {cell}", why, f"unmet.view: {VIEWS[view]}"))
    return rows


# -- figures: each returns [(sub-id, why)] of what is not met
def _corner_table(repo: Repo, report: str, corner: str, *cols: str) -> Table | None:
    for t in repo.tables(report) or []:
        if t.section.split(" ")[0] == corner and all(t.col(c) for c in cols):
            return t
    return None


def _cmp_row(t: Table, design: str, source: str) -> dict | None:
    return next((r for r in t.rows if r.get("design") == design and r.get("netlist source") == source), None)


def _draft_row(t: Table, cell: str, source: str) -> dict | None:
    return next((r for r in t.rows if r.get("design", "").startswith(f"{cell} (") and r.get("netlist source") == source), None)


EXTRACTED = "extracted R+C"
KIT_EXTRACTED = "kit GDS extracted R+C"


@check
def dtoq_at_most(repo: Repo, cell: str, ref: str, corners: list[str], report: str):
    out = []
    for corner in corners:
        t = _corner_table(repo, report, corner, "design", "netlist source", "D-to-Q")
        if t is None:
            out.append((corner, f"{report} has no {corner} table with D-to-Q"))
            continue
        col = t.col("D-to-Q")
        mine, theirs = _cmp_row(t, cell, EXTRACTED), _cmp_row(t, ref, EXTRACTED)
        r = number(theirs[col]) if theirs else None
        if r is None:
            out.append((corner, f"{report} has no extracted D-to-Q of {ref} at {corner}"))
            continue
        v = number(mine[col]) if mine else None
        if v is None or not repo.built(cell):
            d = _draft_row(t, cell, EXTRACTED)
            dv = number(d[col]) if d else None
            seen = f" (its {d['design'][len(cell) + 1:].strip('()')}: {_fmt(dv)} ps)" if dv is not None else ""
            out.append((corner, f"not measured on a built layout of {cell}{seen}; {ref} {_fmt(r)} ps at {corner}"))
        elif v > r:
            out.append((corner, f"{_fmt(v)} ps > {ref}'s {_fmt(r)} ps at {corner}"))
    return out


@check
def reported_against(repo: Repo, cell: str, kit: list[str], corners: list[str], report: str):
    out = []
    for corner in corners:
        t = _corner_table(repo, report, corner, "design", "netlist source", "energy/cycle cell", "area")
        if t is None:
            out.append((corner, f"{report} has no {corner} table with energy and area"))
            continue
        e, a = t.col("energy/cycle cell"), t.col("area")
        missing = []
        mine = _cmp_row(t, cell, EXTRACTED)
        if not (mine and repo.built(cell) and number(mine[e]) is not None and number(mine[a]) is not None):
            d = _draft_row(t, cell, EXTRACTED)
            missing.append(f"{cell} extracted from a built layout" + (" (only a draft layout's row)" if d else ""))
        for k in kit:
            r = _cmp_row(t, k, KIT_EXTRACTED)
            if not (r and number(r[e]) is not None and number(r[a]) is not None):
                missing.append(f"{k} ({KIT_EXTRACTED})")
        if missing:
            out.append((corner, f"no energy and area at {corner} of {', '.join(missing)}"))
    return out


def _netlist_of(repo: Repo, report: str, cell: str) -> str | None:
    """Which netlist `cell` ran on, from the report's set-up list ('- <cell>: <netlist> ...')."""
    m = re.search(rf"^- {re.escape(cell)}: (.*)$", repo.text(report) or "", re.M)
    return m.group(1) if m else None


def _extracted_why(repo: Repo, report: str, cell: str) -> str | None:
    src = _netlist_of(repo, report, cell)
    if src is None:
        return f"{report} does not say which netlist {cell} ran on"
    if not src.startswith("extracted"):
        return f"ran on the {src.split('(')[0].strip()}, not the extracted layout" + \
            ("" if repo.built(cell) else f" ({cell} is not built)")
    return None


@check
def strikes_held(repo: Repo, cell: str, multiples: list[int], corners: list[str], report: str):
    out = []
    why = _extracted_why(repo, report, cell)
    if why:
        out.append(("netlist", why))
    internal = repo.cell_yaml(cell).get("sequential", {}).get("internal", {})
    storage = {n: latch for latch, nets in internal.items() if latch != "C" for n in nets}
    if not storage:
        return out + [("nets", f"cells/{cell}/cell.yaml names no storage latch (sequential.internal)")]
    cols = [f"{m} x Q0" for m in multiples]
    for corner in corners:
        t = next((t for t in repo.tables(report) or [] if t.section.split(" ")[0] == corner
                  and t.col("cell") and all(c in t.header for c in cols)), None)
        if t is None:
            out.append((corner, f"{report} has no {corner} table of strikes at {', '.join(cols)}"))
            continue
        rows = [r for r in t.rows if r.get("cell") == cell and r.get("net") in storage]
        seen = {(r["net"], r.get("polarity", "")[:1]) for r in rows}
        gaps = sorted(f"{n} {p}" for n in storage for p in "+-" if (n, p) not in seen)
        phases = {r.get("CLK") for r in rows}
        flipped = [f"{r['net']} CLK {r.get('CLK')} {r.get('polarity', '')[:1]} at {c}: {r[c]}"
                   for r in rows for c in cols if not r[c].startswith("held")]
        if gaps:
            out.append((corner, f"no strikes at {corner} on {', '.join(gaps)}"))
        if not {"high", "low"} <= phases:
            out.append((corner, f"strikes at {corner} only with CLK {', '.join(sorted(p for p in phases if p))}"))
        if flipped:
            more = f" and {len(flipped) - 3} more" if len(flipped) > 3 else ""
            out.append((corner, f"Q not held at {corner}: {'; '.join(flipped[:3])}{more}"))
    return out


@check
def economy_saving(repo: Repo, cell: str, corners: list[str], report: str):
    out = []
    why = _extracted_why(repo, report, cell)
    t = next((t for t in repo.tables(report) or [] if t.col("corner") and t.col("mode")
              and t.col("scan-net transitions") and t.col("energy, activity")), None)
    if t is None:
        return out + [("table", f"{report} has no economy-mode table (energy, activity bench; scan-net transitions)")]
    e, tr, qe = t.col("energy, activity"), t.col("scan-net transitions"), t.col("Q errors")
    savings = []
    for corner in corners:
        rows = {r.get("mode"): r for r in t.rows if r.get("corner") == corner and r.get("cell") == cell}
        norm, eco = rows.get("normal"), rows.get("economy")
        if not (norm and eco):
            out.append((corner, f"no normal and economy rows of {cell} at {corner}"))
            continue
        en, ee = number(norm[e]), number(eco[e])
        if number(eco[tr]) != 0:
            out.append((corner, f"the scan half makes {eco[tr]} transitions in economy mode at {corner}"))
        if qe and number(eco[qe]) != 0:
            out.append((corner, f"Q wrong {eco[qe]} times in economy mode at {corner}"))
        if en is None or ee is None or en <= 0:
            out.append((corner, f"no economy-mode energy at {corner}"))
        elif ee >= en:
            out.append((corner, f"no saving at {corner}: {_fmt(ee)} fJ in economy mode, {_fmt(en)} fJ normal"))
        else:
            savings.append(f"{corner} {100 * (1 - ee / en):.1f} % saved")
    if why:
        out.append(("netlist", (f"{' and '.join(savings)}, but " if savings else "") + why))
    return out


@check
def planted_faults(repo: Repo, kinds: dict):
    from .faults import load_faults
    faults = [f for f in load_faults(repo.path("cells/faults.yaml")) if f.planted]
    covered = set(repo.collected().get("planted_fault", []))
    out = []
    for k, what in kinds.items():
        mine = [f for f in faults if f.planted == int(k)]
        if not mine:
            out.append((f"kind{k}", f"no planted fault {k} ({what}) in cells/faults.yaml"))
        for f in mine:
            if not repo.built(f.cell):
                out.append((f.name, f"{f.name} ({what}) on {f.cell}: not run, {f.cell} is not built"))
            elif f.name not in covered:
                out.append((f.name, f"{f.name} ({what}) on {f.cell}: no test runs it (tests/test_faults.py)"))
    return out


def _block_section(text: str, title: str) -> str:
    m = re.search(rf"^## {title}\s*$(.*?)(?=^## |\Z)", text, re.M | re.S)
    return m.group(1) if m else ""


@check
def block_uses_registry(repo: Repo, report: str):
    text = repo.text(report)
    if text is None:
        return [("report", f"no {report} (make block)")]
    out = []
    used = set(re.findall(r"\b(tos_[a-z0-9]+_\d+)\b", _block_section(text, "Design")))
    missing = [c for c in repo.registry() if c not in used]
    if missing:
        out.append(("cells", f"the block does not use {', '.join(missing)} (it uses {', '.join(sorted(used)) or 'none'})"))
    t = next((t for t in md_tables(_block_section(text, "Checks")) if t.col("check")), None)
    route = next((r for r in t.rows if r.get("check") == "detailed route"), None) if t else None
    if route is None or route.get("result") != "PASS":
        out.append(("route", f"detailed route {route.get('result') if route else 'not reported'} in {report}"))
    return out


@check
def block_utilisation(repo: Repo, report: str):
    """The report's highest closing utilisation is the highest of its sweep table's points that close."""
    tables = repo.tables(report) or []
    best = next((t for t in tables if t.col("highest closing")), None)
    sweep = next((t for t in tables if t.col("CORE_UTILIZATION") and t.col("closes")), None)
    if best is None or sweep is None or not best.rows:
        return [("sweep", f"not measured: {report} has no utilisation sweep with a 'highest closing' row (make block)")]
    u, cu, cc = number(best.rows[0][best.col("highest closing")]), sweep.col("CORE_UTILIZATION"), sweep.col("closes")
    closing = [number(r[cu]) for r in sweep.rows if r[cc] == "yes"]
    if u is None or not closing or u != max(closing):
        return [("sweep", f"{report}: highest closing {u} is not the highest closing point of its sweep ({closing})")]
    return []


@check
def fits_row(repo: Repo, report: str):
    from .gen.density import tap_free_run_sites
    free, _ = tap_free_run_sites()
    dens = {}
    t = next((t for t in repo.tables(report) or [] if t.col("placement") and t.col("sites")), None)
    if t:
        dens = {r["cell"]: r for r in t.rows if r.get("placement") == "draft"}
    out = []
    cells = sorted(set(repo.registry()) | set(dens))
    for c in cells:
        if c in repo.registry():
            s, src = repo.layout_sites(c), f"library/layout/{c}.py"
        else:
            s, src = number(dens[c].get("sites")), f"its draft placement ({report})"
        if s is None:
            out.append((c, f"{c}: no width known ({src})"))
        elif s > free:
            out.append((c, f"{c} is {_fmt(s)} sites in {src}, {_fmt(s - free)} over the {free} free between taps"))
    return out


@check
def ci_time(repo: Repo, cores: int, minutes: float, report: str):
    tabs = repo.tables(report)
    if tabs is None:
        return [("report", f"not measured: no {report} (make bench-ci)")]
    vals = {r[t.header[0]].lower(): r[t.header[1]] for t in tabs if len(t.header) >= 2 for r in t.rows}
    n, wall = number(vals.get("cores")), number(vals.get("wall time"))
    unit = (vals.get("wall time") or "").split()[1:2]
    if n is None or wall is None or unit not in (["s"], ["min"]):
        return [("report", f"{report} has no 'cores' and 'wall time' (s or min) rows")]
    wall_min = wall / 60 if unit == ["s"] else wall
    out = []
    if n != cores:
        out.append(("cores", f"measured on {_fmt(n)} cores, not {cores}"))
    if wall_min > minutes:
        out.append(("time", f"{wall_min:.1f} min > {_fmt(minutes)} min"))
    return out


def second_limits(path: Path) -> list[int]:
    """Lines of a Python file that set or take a limit in seconds: a `timeout=` argument of a call,
    or a parameter named `timeout` (subprocess's, our Session's and tool runners' hang guards)."""
    import ast
    try:
        tree = ast.parse(path.read_text(), str(path))
    except (OSError, SyntaxError) as e:
        raise TosError(str(path), f"cannot parse: {e}") from e
    lines = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Call):
            lines |= {node.lineno for k in node.keywords if k.arg == "timeout"}
        elif isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            a = node.args
            lines |= {node.lineno for p in a.posonlyargs + a.args + a.kwonlyargs if p.arg == "timeout"}
    return sorted(lines)


@check
def no_second_limits(repo: Repo, dirs: list[str]):
    found = [f"{p.relative_to(repo.root)}:{n}" for d in dirs for p in sorted(repo.path(d).rglob("*.py"))
             for n in second_limits(p)]
    if not found:
        return []
    more = f" and {len(found) - 4} more" if len(found) > 4 else ""
    return [("seconds", f"{len(found)} limits in seconds ({', '.join(found[:4])}{more})")]


@check
def suite(repo: Repo, key: str, subjects: list[str] | None = None):
    have = set(repo.collected().get(key, []))
    if not have:
        return [("tests", f"no test of tests/ is marked brief('{key}')")]
    want = []
    for s in subjects or []:
        want += repo.registry() if s == "registry" else [s]
    missing = [s for s in want if s not in have]
    return [("subjects", f"no test for {', '.join(missing)}")] if missing else []


def figure_rows(repo: Repo, brief: dict, part: str) -> list[Row]:
    rows = []
    for item in brief.get(part) or []:
        fn = CHECKS.get(item["check"])
        if fn is None:
            raise TosError(BRIEF, f"{part} item {item.get('id')}: unknown check '{item['check']}' (known: {', '.join(CHECKS)})")
        args = item.get("args") or {}
        src = args.get("report") or ("tests/ (@pytest.mark.brief)" if item["check"] == "suite"
                                     else ", ".join(f"{d}/" for d in args.get("dirs", [])))
        for sub, why in fn(repo, **args):
            rows.append(Row(f"{item['id']}:{sub}", item["what"], why, f"unmet.{item['check']}" + (f": {src}" if src else "")))
    return rows


# ---------------------------------------------------------------- the list
def load_brief(root: Path) -> dict:
    p = Path(root) / BRIEF
    try:
        b = yaml.safe_load(p.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(p), f"cannot read the brief: {e}") from e
    for key in ("cells", "views", "figures", "ci"):
        if not isinstance(b, dict) or key not in b:
            raise TosError(str(p), f"the brief has no '{key}'")
    for v in b["views"]:
        if v not in VIEWS:
            raise TosError(str(p), f"unknown view '{v}' (known: {', '.join(VIEWS)})")
    return b


def unmet(root: Path = ROOT, collected: dict[str, list[str]] | None = None) -> tuple[list[Row], int]:
    """(rows not met, number of items decided)."""
    repo = Repo(root, collected)
    brief = load_brief(repo.root)
    n_items = (sum(len(c) for c in brief["cells"].values()) + len(repo.registry()) * len(brief["views"])
               + len(brief["figures"]) + len(brief["ci"]))
    rows = cell_rows(repo, brief) + view_rows(repo, brief) + figure_rows(repo, brief, "figures") \
        + figure_rows(repo, brief, "ci")
    return rows, n_items


def render(rows: list[Row], n_items: int) -> str:
    lines = ["Unmet list (brief.yaml; each row decided by the check in brackets):"]
    lines += [r.line() for r in rows]
    lines.append(f"unmet: {len(rows)} rows ({n_items} items of the brief checked)")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tolerant_sizer.unmet", description=__doc__.split("\n\n")[0])
    ap.add_argument("--root", type=Path, default=ROOT, help="repository to judge (default: this one)")
    ap.add_argument("--json", action="store_true", help="the rows as JSON")
    ap.add_argument("--strict", action="store_true", help="exit 1 while the list holds a row (make release)")
    a = ap.parse_args(argv)
    try:
        rows, n = unmet(a.root)
    except TosError as e:
        print(f"error: the unmet list cannot be computed: {e}", file=sys.stderr)
        return 2
    if a.json:
        print(json.dumps([asdict(r) for r in rows], indent=1))
    else:
        sys.stdout.write(render(rows, n))
    if a.strict and rows:
        print(f"refused: {len(rows)} rows of the brief are unmet", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
