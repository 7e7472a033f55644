"""OpenROAD-flow-scripts (platform sky130hd) on a block, where ORFS lies ($FLOW_HOME).

run_flow() runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<config.mk> WORK_HOME=<dir> <target>`
in the block's work folder (everything ORFS writes stays there, under build/); route_result()
reads the detailed-route log (violations, #stdCellPinNoAp, DRT-0073); openroad_query() runs a
small OpenROAD script on a result database (powered netlist, instances and die/core area).
"""
from __future__ import annotations

import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import TosError
from . import tool

PLATFORM = "sky130hd"
MAX_CORES = 3          # the machine is shared: ORFS gets at most this many cores


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh:
        raise TosError("environment", "FLOW_HOME is not set (expected OpenROAD-flow-scripts' flow folder)")
    p = Path(fh)
    if not (p / "Makefile").is_file() or not (p / "platforms" / PLATFORM).is_dir():
        raise TosError("environment", f"{p} has no ORFS Makefile or no platform {PLATFORM}")
    return p


def platform_dir() -> Path:
    return flow_home() / "platforms" / PLATFORM


@dataclass
class FlowRun:
    workdir: Path
    design: str
    target: str
    wall_s: float
    log: Path

    def results(self) -> Path:
        return self.workdir / "results" / PLATFORM / self.design / "base"

    def logs(self) -> Path:
        return self.workdir / "logs" / PLATFORM / self.design / "base"

    def reports(self) -> Path:
        return self.workdir / "reports" / PLATFORM / self.design / "base"


def run_flow(config: Path, workdir: Path, design: str, target: str, cores: int = MAX_CORES,
             timeout: float = 3600) -> FlowRun:
    """ORFS up to `target` (synth, route, finish, ...). Raises TosError with the log's tail on failure."""
    fh = flow_home()
    where = f"{design}/orfs {target}"
    cores = max(1, min(int(cores), MAX_CORES))
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"          # Yosys' abc hangs with a long TMPDIR (tool notes)
    venv = os.environ.get("VIRTUAL_ENV")
    if venv:                        # the flow's scripts use the system's Python, not our venv
        env["PATH"] = os.pathsep.join(p for p in env.get("PATH", "").split(os.pathsep)
                                      if not p.startswith(venv))
        env.pop("VIRTUAL_ENV", None)
    log = workdir / f"orfs_{target}.log"
    cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={Path(config).resolve()}",
           f"WORK_HOME={workdir}", f"FLOW_HOME={fh}", f"NUM_CORES={cores}", target]
    t0 = time.monotonic()
    try:
        with open(log, "w") as fh_log:
            proc = subprocess.run(cmd, cwd=workdir, env=env, stdin=subprocess.DEVNULL, stdout=fh_log,
                                  stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as e:
        raise TosError(where, f"cannot run make: {e}") from e
    except subprocess.TimeoutExpired as e:
        raise TosError(where, f"ORFS did not finish in {timeout:.0f} s (log {log})") from e
    wall = time.monotonic() - t0
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        raise TosError(where, f"ORFS failed (exit {proc.returncode}, log {log}):\n{tail}")
    return FlowRun(workdir, design, target, wall, log)


# ---------------------------------------------------------------- detailed route
@dataclass
class RouteResult:
    violations: int            # the last "Number of violations" of detailed_route
    no_ap: int                 # #stdCellPinNoAp (pin access inside detailed_route)
    valid_via_ap: int
    drt_0073: bool
    drc_report_markers: int    # violation entries in reports/5_route_drc.rpt (0 when absent or empty)
    log: Path

    @property
    def ok(self) -> bool:
        return self.violations == 0 and self.no_ap == 0 and not self.drt_0073 and self.drc_report_markers == 0


def route_result(run: FlowRun) -> RouteResult:
    where = f"{run.design}/detailed route"
    log = run.logs() / "5_2_route.log"
    if not log.is_file():
        raise TosError(where, f"no detailed-route log {log}")
    text = log.read_text(errors="replace")
    viol = re.findall(r"Number of violations = (\d+)", text)
    if not viol:
        raise TosError(where, f"no 'Number of violations' in {log}")
    no_ap = re.findall(r"^#stdCellPinNoAp\s*=\s*(\d+)", text, re.M)
    via = re.findall(r"^#stdCellValidViaAp\s*=\s*(\d+)", text, re.M)
    if not no_ap:
        raise TosError(where, f"no #stdCellPinNoAp in {log}: did pin access run?")
    rpt = run.reports() / "5_route_drc.rpt"
    markers = 0
    if rpt.is_file():
        markers = len(re.findall(r"^\s*violation type", rpt.read_text(errors="replace"), re.M))
    return RouteResult(violations=int(viol[-1]), no_ap=sum(int(x) for x in no_ap),
                       valid_via_ap=sum(int(x) for x in via), drt_0073="DRT-0073" in text,
                       drc_report_markers=markers, log=log)


def place_density(run: FlowRun) -> float | None:
    """The placement density global placement used (its log; None when it did not say)."""
    log = run.logs() / "3_3_place_gp.log"
    m = log.is_file() and re.search(r"^Placement density is ([0-9.]+)", log.read_text(errors="replace"), re.M)
    return float(m.group(1)) if m else None


# ---------------------------------------------------------------- OpenROAD on a result database
def openroad_query(script: str, workdir: Path, name: str, timeout: float = 600) -> str:
    """Run an OpenROAD Tcl script; returns its output (also in <workdir>/<name>.log)."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script + '\nputs "TOS_DONE"\n')
    log = workdir / f"{name}.log"
    proc = tool.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(tcl)],
                    workdir, name, timeout, log)
    if proc.returncode != 0 or "TOS_DONE" not in proc.stdout:
        raise tool.failure(name, "openroad", proc, log)
    return proc.stdout


def powered_netlist(odb: Path, out: Path) -> Path:
    """The routed design as Verilog with power and ground pins (physical cells included: netgen's
    set-up ignores fill and tap cells, decaps are devices)."""
    odb, out = Path(odb).resolve(), Path(out).resolve()
    openroad_query(f"read_db {{{odb}}}\nwrite_verilog -include_pwr_gnd {{{out}}}", out.parent, "powered_netlist")
    if not out.is_file():
        raise TosError(str(out), "openroad wrote no powered netlist")
    return out


@dataclass
class Placement:
    die_um2: float
    core_um2: float
    masters: dict[str, tuple[int, float]] = field(default_factory=dict)   # master -> (count, area of one, um2)
    instances: list[tuple[str, str, tuple[float, float, float, float]]] = field(default_factory=list)  # name, master, bbox um

    def at(self, x: float, y: float) -> list[tuple[str, str]]:
        """(instance, master) of the instances whose box holds the point (x, y), in um."""
        return [(n, m) for n, m, (x0, y0, x1, y1) in self.instances if x0 <= x <= x1 and y0 <= y <= y1]


def placement(odb: Path, workdir: Path) -> Placement:
    """Die and core area, and every instance's master with its area, read from the database."""
    odb = Path(odb).resolve()
    script = f"""read_db {{{odb}}}
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set die [$block getDieArea]
set core [$block getCoreArea]
puts "TOS_DIE [expr {{double([$die dx]) * [$die dy] / $dbu / $dbu}}]"
puts "TOS_CORE [expr {{double([$core dx]) * [$core dy] / $dbu / $dbu}}]"
foreach inst [$block getInsts] {{
    set m [$inst getMaster]
    set b [$inst getBBox]
    puts "TOS_INST [$m getName] [expr {{double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}}] [$inst getName] [$b xMin] [$b yMin] [$b xMax] [$b yMax] $dbu"
}}"""
    text = openroad_query(script, workdir, "placement")
    die = re.search(r"^TOS_DIE (\S+)", text, re.M)
    core = re.search(r"^TOS_CORE (\S+)", text, re.M)
    if not die or not core:
        raise TosError(str(odb), "no die/core area from openroad")
    p = Placement(float(die.group(1)), float(core.group(1)))
    for m in re.finditer(r"^TOS_INST (\S+) (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\d+)$", text, re.M):
        cnt, _ = p.masters.get(m.group(1), (0, 0.0))
        p.masters[m.group(1)] = (cnt + 1, float(m.group(2)))
        dbu = int(m.group(8))
        p.instances.append((m.group(3), m.group(1), tuple(int(m.group(i)) / dbu for i in range(4, 8))))
    if not p.masters:
        raise TosError(str(odb), "no instances read")
    return p
