"""Magic in batch: full DRC (between kit taps), LVS extraction and a sound R+C extraction.

Each step runs one small Tcl template from verify/tcl/ in a work directory; Magic's output
goes to <step>.log there. A crash, a timeout or a missing result raises TosError("cell/step").
"""
from __future__ import annotations

import os
import platform
import re
import shutil
import tempfile
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .. import tech
from ..errors import TosError
from . import abut
from . import tool

TCL_DIR = Path(__file__).parent / "tcl"
TIMEOUT = 300  # seconds; a small cell takes about 1 s per step
_NAME = re.compile(r"^[A-Za-z0-9_]+$")


@dataclass
class DrcResult:
    count: int                                   # distinct (rule, box) errors
    errors: list[tuple[str, list[tuple[float, float, float, float]]]] = field(default_factory=list)
    report: Path | None = None                   # boxes in um, in the checked top cell's coordinates


# ---------------------------------------------------------------- running Magic

def _tcl_word(value: str, where: str) -> str:
    if any(ch in value for ch in "{}\\\n"):
        raise TosError(where, f"cannot pass {value!r} to Magic (braces, backslash or newline)")
    return "{" + value + "}"


def _check_name(cell: str, step: str) -> None:
    if not _NAME.match(cell):
        raise TosError(f"{cell}/{step}", "cell name must be letters, digits and underscores")


# Magic runs in a fresh folder /tmp/tos_magic_<8 characters>: a path of one length whatever the
# caller's folder (its length moves Magic's memory layout; TMPDIR is not read for the same reason)
SCRATCH = Path("/tmp")


def magic_command(script: str, where: str) -> tuple[list[str], dict[str, str]]:
    """The command and the whole environment Magic runs with.

    Magic 8.3's extraction is not the same from run to run: extract writes its coupling caps in
    hash order and extresist sorts devices by pointer address (Magic issues 538, 551), so the
    node capacitances of an R+C netlist move in their 6th digit with the address layout of the
    run (tos_sff_1: one run in three differed). So Magic runs with address randomization off
    (setarch -R), in a folder whose path has one length (SCRATCH) and with arguments and an
    environment that do not depend on the caller (its folder, HOME, PATH or other variables):
    every run on this machine then lays memory out the same way and extracts the same bytes
    (tests/test_verify_tools.py)."""
    kit = tech.pdk_root()
    env = {"PATH": os.defpath, "HOME": str(SCRATCH), "LC_ALL": "C", "PDK_ROOT": str(kit.parent), "PDK": kit.name}
    cmd = [tool.need("setarch", where), platform.machine(), "-R", tool.need("magic", where), "-dnull",
           "-noconsole", "-rcfile", str(tech.magicrc()), script]
    return cmd, env


def run_magic(template: str, values: dict[str, str], workdir: Path, cell: str, step: str,
              timeout: float = TIMEOUT) -> str:
    """Fill tcl/<template>.tcl and run it; return Magic's output (also in <step>.log).

    The run is in a fresh SCRATCH folder (see magic_command): the file named by values["GDS"]
    (relative to workdir, or absolute) is copied in, and every file Magic writes is moved to
    `workdir` afterwards, the Tcl script too."""
    where = f"{cell}/{step}"
    workdir.mkdir(parents=True, exist_ok=True)
    script = (TCL_DIR / f"{template}.tcl").read_text()
    scratch = Path(tempfile.mkdtemp(prefix="tos_magic_", dir=SCRATCH))
    try:
        vals = dict(values)
        src = workdir / values["GDS"] if "GDS" in values else None
        if src is not None and src.is_file():    # a missing one: Magic's own failure says so
            shutil.copyfile(src, scratch / src.name)
            vals["GDS"] = src.name
        for key, val in vals.items():
            script = script.replace("{{" + key + "}}", _tcl_word(val, where))
        if "{{" in script:
            raise TosError(where, f"template {template}.tcl has an unfilled placeholder")
        tcl = scratch / f"{step}.tcl"
        tcl.write_text(script)
        log = workdir / f"{step}.log"
        cmd, env = magic_command(tcl.name, where)
        proc = tool.run(cmd, scratch, where, timeout, log, name="Magic", env=env)
        for f in sorted(scratch.iterdir()):
            if src is None or f.name != src.name:
                shutil.move(f, workdir / f.name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if proc.returncode != 0 or "TOS_DONE" not in proc.stdout:
        raise tool.failure(where, "Magic", proc, log)
    return proc.stdout


def _finish(part: Path, final: Path, cell: str, step: str) -> Path:
    if not part.is_file():
        raise TosError(f"{cell}/{step}", f"Magic wrote no {part.name} (log in {part.parent})")
    os.replace(part, final)
    return final


# ---------------------------------------------------------------- DRC

def drc(gds: Path, cell: str, workdir: Path) -> DrcResult:
    """Full DRC of `cell` placed between two kit tap cells (abutting, same orientation).

    Everything is reported, errors inside the taps included: the wrapper is flattened.
    """
    _check_name(cell, "drc")
    workdir.mkdir(parents=True, exist_ok=True)
    wrapped = workdir / f"{cell}__taps.gds"
    top = abut.compose_between_taps(gds, cell, wrapped)
    return _drc(wrapped, top, workdir, cell, "drc")


def drc_top(gds: Path, top: str, workdir: Path, timeout: float = TIMEOUT) -> DrcResult:
    """Full DRC of any top cell of `gds` (flattened first, so no error hides in a subcell)."""
    _check_name(top, "drc_top")
    workdir.mkdir(parents=True, exist_ok=True)
    flat = workdir / f"{top}.flat.gds"
    abut.flat_copy(gds, top, flat, "drc_top")
    return _drc(flat, top, workdir, top, "drc_top", timeout)


def _drc(gds: Path, top: str, workdir: Path, cell: str, step: str, timeout: float = TIMEOUT) -> DrcResult:
    part = workdir / f"{top}.drc.part"
    part.unlink(missing_ok=True)
    run_magic("drc", {"GDS": gds.name if gds.parent == workdir else str(gds), "TOP": top,
                      "REPORT": part.name}, workdir, cell, step, timeout)
    report = _finish(part, workdir / f"{top}.drc.txt", cell, step)
    scale, magic_count = None, 0
    boxes: dict[str, list] = defaultdict(list)
    for line in report.read_text().splitlines():
        kind, _, rest = line.partition("\t")
        if kind == "scale":
            scale = float(rest)
        elif kind == "count":
            nums = re.findall(r"-?\d+", rest)
            magic_count = sum(int(n) for n in nums[-1:])  # "drc list count total" -> total
        elif kind == "error":
            why, _, coords = rest.rpartition("\t")
            nums = coords.split()
            if scale is None or len(nums) != 4:
                raise TosError(f"{cell}/{step}", f"unreadable DRC report line in {report}: {line!r}")
            box = tuple(round(int(n) * scale, 4) for n in nums)
            if box not in boxes[why]:
                boxes[why].append(box)
    errors = sorted(boxes.items())
    count = sum(len(b) for _, b in errors)
    if count == 0 and magic_count > 0:
        count = magic_count  # never report clean when Magic counts errors it did not list
    return DrcResult(count=count, errors=errors, report=report)


# ---------------------------------------------------------------- extraction

def extract_lvs(gds: Path, cell: str, workdir: Path) -> Path:
    """Device-only netlist of the lone cell (`ext2spice lvs`), as <workdir>/<cell>.spice."""
    return _extract("extract_lvs", gds, cell, workdir, "extract_lvs")


def extract_block(gds: Path, top: str, workdir: Path, timeout: float = TIMEOUT) -> Path:
    """Hierarchical device netlist of a placed-and-routed block (every cell a subcircuit), as
    <workdir>/<top>.spice; the GDS is read as it is (not flattened)."""
    _check_name(top, "extract_block")
    workdir.mkdir(parents=True, exist_ok=True)
    part = workdir / f"{top}.part.spice"
    part.unlink(missing_ok=True)
    run_magic("extract_block", {"GDS": str(Path(gds).resolve()), "TOP": top, "OUT": part.name},
              workdir, top, "extract_block", timeout)
    out = _finish(part, workdir / f"{top}.spice", top, "extract_block")
    read_subckt(out, top, "extract_block")
    return out


def _extract(template: str, gds: Path, cell: str, workdir: Path, step: str) -> Path:
    _check_name(cell, step)
    workdir.mkdir(parents=True, exist_ok=True)
    abut.flat_copy(gds, cell, workdir / f"{cell}.gds", step)
    part = workdir / f"{cell}.part.spice"
    part.unlink(missing_ok=True)
    run_magic(template, {"GDS": f"{cell}.gds", "TOP": cell, "OUT": part.name}, workdir, cell, step)
    out = _finish(part, workdir / f"{cell}.spice", cell, step)
    read_subckt(out, cell, step)  # fails if the cell's subcircuit is missing
    return out


def c_only_netlist(workdir: Path, cell: str) -> Path:
    """Where extract_rc leaves the C-only netlist it took the capacitances from."""
    return workdir / "c" / f"{cell}.spice"


def extract_rc(gds: Path, cell: str, workdir: Path) -> Path:
    """R+C netlist <workdir>/<cell>.rc.spice for ngspice, port order as the LVS netlist.

    Resistor network: Magic's extresist. Capacitance: a C-only extraction (`ext2spice
    cthresh 0`), because Magic 8.3.629's extresist mishandles coupling caps (issue 550).
    Each C-only capacitor C(a, b) is spread over the R-network nodes of its nets: half of it
    over net a's nodes (weighted by the capacitance extresist put on each node) to net b's
    main node, the other half the same way from b to a. Every net's total stays exactly
    its C-only total (see net_caps).
    """
    step = "extract_rc"
    lvs = extract_lvs(gds, cell, workdir / "lvs")
    c_net = _extract("extract_c", gds, cell, workdir / "c", "extract_c")
    r_net = _extract("extract_r", gds, cell, workdir / "r", "extract_r")
    _, ports, _ = read_subckt(lvs, cell, step)
    _, c_ports, c_lines = read_subckt(c_net, cell, step)
    _, r_ports, r_lines = read_subckt(r_net, cell, step)
    if not (set(ports) == set(c_ports) == set(r_ports)):
        raise TosError(f"{cell}/{step}", f"ports differ: LVS {ports}, C-only {c_ports}, R {r_ports}")

    keep, weight, nodes_of = [], defaultdict(float), defaultdict(set)
    for toks in r_lines:
        kind = toks[0][0].upper()
        if kind == "C":
            val = spice_number(toks[3], f"{cell}/{step}")
            weight[toks[1]] += val
            weight[toks[2]] += val
        elif kind in "XR":
            keep.append(" ".join(toks))
            for node in _nodes(toks):
                nodes_of[net_of(node)].add(node)
        else:
            raise TosError(f"{cell}/{step}", f"unexpected element in {r_net}: {' '.join(toks)}")

    def hub(net: str) -> str:
        cand = nodes_of.get(net_of(net)) or {net}
        return max(sorted(cand), key=lambda n: (weight[n], n == net))

    def spread(net: str) -> list[tuple[str, float]]:
        cand = sorted(nodes_of.get(net_of(net)) or {net})
        total = sum(weight[n] for n in cand)
        if total <= 0:
            return [(hub(net), 1.0)]
        return [(n, weight[n] / total) for n in cand if weight[n] > 0]

    caps: dict[tuple[str, str], float] = defaultdict(float)
    for toks in c_lines:
        if toks[0][0].upper() != "C":
            continue
        a, b = toks[1], toks[2]
        val = spice_number(toks[3], f"{cell}/{step}")
        for x, y in ((a, b), (b, a)):
            hy = hub(y)
            for n, w in spread(x):
                caps[tuple(sorted((n, hy)))] += val * w / 2

    lines = [f"* R+C netlist of {cell}: R from Magic extresist, C from the C-only extraction",
             f".subckt {cell} {' '.join(ports)}", *keep]
    lines += [f"C{i} {a} {b} {v * 1e15:.9g}f" for i, ((a, b), v) in enumerate(sorted(caps.items()))]
    lines += [".ends", ""]
    out = workdir / f"{cell}.rc.spice"
    part = out.with_name(out.name + ".part")
    part.write_text("\n".join(lines))
    os.replace(part, out)
    return out


# ---------------------------------------------------------------- SPICE reading

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text: str, where: str) -> float:
    m = _NUM.match(text)
    if not m:
        raise TosError(where, f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def net_of(node: str) -> str:
    """The net a node belongs to: 'Y.t0', 'Y.n3' -> 'Y'; Magic's internal names lose their '#'
    ('a_637_199#' in a C-only netlist is 'a_637_199.t0' in the resistor network)."""
    m = re.match(r"^(.*)\.[tn]\d+$", node)
    return (m.group(1) if m else node).removesuffix("#")


def _nodes(toks: list[str]) -> list[str]:
    if toks[0][0].upper() == "X":
        pos = [t for t in toks[1:] if "=" not in t]
        return pos[:-1]  # the last positional word is the subcircuit (model) name
    return toks[1:3]


def read_subckt(path: Path, cell: str, step: str) -> tuple[str, list[str], list[list[str]]]:
    """(name, ports, element lines as words) of subcircuit `cell` in `path`."""
    logical: list[str] = []
    for raw in path.read_text().splitlines():
        line = raw.split("$", 1)[0].rstrip() if "$" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    inside, ports, body = False, None, []
    for line in logical:
        toks = line.split()
        key = toks[0].lower()
        if key == ".subckt" and len(toks) > 1 and toks[1] == cell:
            inside, ports = True, toks[2:]
        elif key == ".ends" and inside:
            return cell, ports, body
        elif inside:
            body.append(toks)
    raise TosError(f"{cell}/{step}", f"no complete .subckt {cell} in {path}")


def net_caps(spice_path: Path) -> dict[str, float]:
    """Total capacitance (F) on each net of the netlist's first subcircuit; extresist nodes
    (net.tN, net.nN) count for their net, capacitors inside one net count for none."""
    text = spice_path.read_text().split()
    try:
        cell = text[text.index(next(t for t in text if t.lower() == ".subckt")) + 1]
    except (StopIteration, IndexError) as e:
        raise TosError(str(spice_path), "no .subckt") from e
    _, _, body = read_subckt(spice_path, cell, "net_caps")
    total: dict[str, float] = defaultdict(float)
    for toks in body:
        if toks[0][0].upper() != "C":
            continue
        a, b = net_of(toks[1]), net_of(toks[2])
        if a == b:
            continue
        val = spice_number(toks[3], str(spice_path))
        total[a] += val
        total[b] += val
    return dict(total)
