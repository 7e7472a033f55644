"""A model file holding only the device models a deck uses, cut out of the kit's combined library.

The kit's ``libs.tech/combined/sky130.lib.spice`` pulls in every device of the process for one
corner (``.lib sky130.lib.spice tt``) and takes seconds to parse. ``trimmed_models`` follows the
same ``.include`` tree for the corner section, keeps every top-level ``.param`` / ``.option`` /
``.func`` statement in its original order (so every corner parameter and ``.option scale=1.0u``
stays), and keeps only the ``.subckt`` / ``.model`` definitions that the requested devices need
(with their dependencies). The result is cached under build/models/ and written atomically.
"""
from __future__ import annotations

import hashlib
import re
from pathlib import Path

from .. import ROOT, tech
from ..atomic import write_text_atomic as _write_atomic
from ..errors import TosError

MODEL_DIR = ROOT / "build" / "models"
_KEEP_TOPLEVEL = (".param", ".option", ".options", ".func", ".csparam")


def _statements(path: Path, where: str) -> list[str]:
    """Statements of a SPICE file (continuation lines joined with a newline, comments dropped)."""
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as e:
        raise TosError(where, f"cannot read model file {path}: {e}") from e
    out: list[str] = []
    for ln in lines:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += "\n" + ln
            continue
        out.append(ln)
    return out


def _include_path(stmt: str, base: Path) -> Path:
    arg = stmt.split(None, 1)[1].strip().strip("'\"")
    return (base / arg).resolve()


def _flatten(path: Path, where: str, section: str | None = None) -> list[str]:
    """Statements of `path` (only the `.lib section` block if given) with includes inlined."""
    out: list[str] = []
    inside = section is None
    found = section is None
    for st in _statements(path, where):
        key = st.split(None, 1)[0].lower()
        if section is not None:
            if key == ".lib" and st.split()[1:] == [section]:
                inside = found = True
                continue
            if key == ".endl" and inside:
                inside = False
                continue
            if not inside:
                continue
        if key in (".include", ".inc"):
            out += _flatten(_include_path(st, path.parent), where)
        elif key == ".lib":
            raise TosError(where, f"nested .lib in {path} is not supported: {st.strip()}")
        else:
            out.append(st)
    if not found:
        raise TosError(where, f"no section '.lib {section}' in {path}")
    return out


def _split(stmts: list[str]):
    """Top-level statements, and the definitions by name: name -> list of statements."""
    top: list[tuple[str, str | None]] = []  # (statement, name of definition or None)
    defs: dict[str, list[str]] = {}
    cur: list[str] | None = None
    for st in stmts:
        words = st.split()
        key = words[0].lower()
        if cur is not None:
            cur.append(st)
            if key == ".ends":
                cur = None
            continue
        if key == ".subckt":
            name = words[1].lower()
            cur = defs.setdefault(name, [])
            cur.append(st)
            top.append(("", name))
        elif key == ".model":
            name = words[1].lower()
            defs.setdefault(name, []).append(st)
            top.append(("", name))
        else:
            top.append((st, None))
    return top, defs


_TOKEN = re.compile(r"[A-Za-z_][\w.]*")


def _closure(devices: set[str], defs: dict[str, list[str]], where: str) -> set[str]:
    need: set[str] = set()
    # binned models: an instance names "x__model", the library defines "x__model.0", "x__model.1", ...
    bins: dict[str, list[str]] = {}
    for name in defs:
        base, dot, num = name.rpartition(".")
        if dot and num.isdigit():
            bins.setdefault(base, []).append(name)
    todo = [d.lower() for d in devices]
    for d in todo:
        if d not in defs:
            raise TosError(where, f"device model '{d}' is not in the kit's combined library")
    while todo:
        d = todo.pop()
        if d in need:
            continue
        need.add(d)
        for st in defs[d][1:]:
            for tok in _TOKEN.findall(st):
                t = tok.lower()
                if t in defs and t not in need:
                    todo.append(t)
                for b in bins.get(t, ()):
                    if b not in need:
                        todo.append(b)
    return need


def trimmed_models(corner: str, devices: set[str], outdir: Path = MODEL_DIR) -> Path:
    """Path of a model file with only `devices` (full sky130_fd_pr__ names) for `corner`.

    `corner` is a name of tech.CORNERS (tt, ss, ff, sf, fs); its model section is used.
    Built once per (corner, device set, kit library) and cached in `outdir`.
    """
    where = f"models/{corner}"
    if corner not in tech.CORNERS:
        raise TosError(where, f"unknown corner '{corner}' (known: {', '.join(tech.CORNERS)})")
    if not devices:
        raise TosError(where, "no devices asked for")
    section = str(tech.CORNERS[corner]["lib"])
    lib = tech.combined_models()
    devs = sorted(d.lower() for d in devices)
    st = lib.stat()
    code = hashlib.sha1(Path(__file__).read_bytes()).hexdigest()  # a changed trimmer rebuilds
    key = hashlib.sha1(f"{lib}|{st.st_mtime_ns}|{section}|{' '.join(devs)}|{code}".encode()).hexdigest()[:12]
    out = Path(outdir) / f"sky130_{section}_{key}.spice"
    if out.is_file():
        return out
    top, defs = _split(_flatten(lib, where, section))
    need = _closure(set(devs), defs, where)
    twice = sorted(n for n in need if sum(1 for _, m in top if m == n) > 1)
    if twice:
        raise TosError(where, f"{', '.join(twice)} defined more than once in {lib}: cannot trim safely")
    body = [f"* trimmed from {lib} section '{section}' for: {' '.join(devs)}"]
    emitted: set[str] = set()
    for stmt, name in top:
        if name is None:
            if stmt.split(None, 1)[0].lower() in _KEEP_TOPLEVEL:
                body.append(stmt)
        elif name in need and name not in emitted:
            emitted.add(name)
            body += defs[name]
    _write_atomic(out, "\n".join(body) + "\n")
    return out
