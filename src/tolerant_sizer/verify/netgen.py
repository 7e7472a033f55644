"""netgen LVS of an extracted netlist against our hand-written CDL.

netgen exits 0 on a mismatch, so the verdict is read from the report: a pass needs
"Circuits match uniquely" as the final result and no property error anywhere.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import tech
from ..errors import TosError
from . import tool

TIMEOUT = 300

# Anything of these in the report is a failure, whatever else it says.
_FAIL = re.compile(r"Property errors|Netlists do not match|failed pin matching|\*\*Mismatch\*\*"
                   r"|Cells have no pins in common|do not match", re.I)


@dataclass
class LvsResult:
    ok: bool
    match_uniquely: bool
    property_errors: bool
    summary: str
    report: Path
    port_order: str = ""       # how the CDL's .subckt port order differs from the layout's ('' when it does not)


def port_order_difference(layout_spice: Path, cdl: Path, cell: str) -> str:
    """'' when the CDL's .subckt line lists the layout's ports in the cell's port order (by name,
    as its LEF macro lists its pins; gen.cdl.port_order), else what differs. The extracted
    netlist's own order is Magic's label order, so only its port names are taken."""
    from ..gen.cdl import port_order
    from .magic import read_subckt
    want = port_order(read_subckt(Path(layout_spice), cell, "lvs")[1])
    have = read_subckt(Path(cdl), cell, "lvs")[1]
    if have == want:
        return ""
    if sorted(have) != want:
        return f"CDL ports {' '.join(have)} are not the layout's {' '.join(want)}"
    k = next(i for i, (a, b) in enumerate(zip(have, want)) if a != b)
    return (f"CDL .subckt port order {' '.join(have)} differs from the layout's {' '.join(want)}: "
            f"position {k + 1} is {have[k]}, the layout's is {want[k]}")


def lvs(layout_spice: Path, cdl: Path, cell: str, workdir: Path, timeout: float = TIMEOUT) -> LvsResult:
    where = f"{cell}/lvs"
    if not re.match(r"^[A-Za-z0-9_]+$", cell):
        raise TosError(where, "cell name must be letters, digits and underscores")
    workdir.mkdir(parents=True, exist_ok=True)
    # netgen picks the reader by file extension and rejects ".cdl": work on copies with
    # plain names (our CDL is SPICE syntax with X devices).
    for src, dst in ((layout_spice, "layout.spice"), (cdl, "reference.spice")):
        try:
            shutil.copyfile(src, workdir / dst)
        except OSError as e:
            raise TosError(where, f"cannot read {src}: {e}") from e
    report = workdir / f"{cell}.lvs.txt"
    part = workdir / f"{cell}.lvs.part"
    part.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs", f"layout.spice {cell}", f"reference.spice {cell}",
           str(tech.netgen_setup()), part.name]
    log = workdir / "lvs.log"
    proc = tool.run(cmd, workdir, where, timeout, log)
    r = _finish(proc, part, report, where, log, need_done=True)
    order = port_order_difference(layout_spice, cdl, cell)
    if order:
        r.ok, r.port_order, r.summary = False, order, f"{r.summary}; {order}"
    return r


def _finish(proc, part: Path, report: Path, where: str, log: Path, need_done: bool) -> LvsResult:
    """netgen's run is done when its report has a final result (and, for a cell, it said so)."""
    text = part.read_text(errors="replace") if part.is_file() else ""
    if proc.returncode != 0 or (need_done and "LVS Done" not in proc.stdout) or "Final result" not in text:
        tail = "\n".join(proc.stdout.splitlines()[-15:])
        raise TosError(where, f"netgen did not finish LVS (exit {proc.returncode}, log: {log}):\n{tail}")
    part.replace(report)
    return parse_report(report)


def parse_report(report: Path) -> LvsResult:
    text = report.read_text(errors="replace")
    final = text.rsplit("Final result:", 1)[1].strip() if "Final result:" in text else ""
    match = "Circuits match uniquely" in final
    prop = "Property errors" in text
    ok = match and not prop and not _FAIL.search(text)
    summary = " ".join(final.split()) or "no final result in report"
    return LvsResult(ok=ok, match_uniquely=match, property_errors=prop, summary=summary, report=report)


def lvs_block(layout_spice: Path, top: str, verilog: Path, spice_libs: list[Path], workdir: Path,
              timeout: float = 1800) -> LvsResult:
    """LVS of a block: Magic's hierarchical extraction against a powered Verilog netlist whose
    cells are defined by `spice_libs` (the kit's SPICE, our CDLs: X devices, full model names)."""
    where = f"{top}/lvs_block"
    if not re.match(r"^[A-Za-z0-9_]+$", top):
        raise TosError(where, "top name must be letters, digits and underscores")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    copies = []
    for i, src in enumerate([layout_spice, verilog, *spice_libs]):
        dst = workdir / ("layout.spice" if i == 0 else "reference.v" if i == 1 else f"lib{i - 2}_{Path(src).stem}.spice")
        try:
            shutil.copyfile(src, dst)
        except OSError as e:
            raise TosError(where, f"cannot read {src}: {e}") from e
        copies.append(dst.name)
    report = workdir / f"{top}.lvs.txt"
    part = workdir / f"{top}.lvs.part"
    part.unlink(missing_ok=True)
    lines = [f"set c1 [readnet spice {copies[0]}]", f"set c2 [readnet verilog {copies[1]}]"]
    lines += [f"readnet spice {c} $c2" for c in copies[2:]]
    lines += [f'lvs "$c1 {top}" "$c2 {top}" {{{tech.netgen_setup()}}} {part.name}', "quit"]
    script = workdir / "lvs_block.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = workdir / "lvs.log"
    proc = tool.run(["netgen", "-batch", "source", script.name], workdir, where, timeout, log)
    return _finish(proc, part, report, where, log, need_done=False)
