"""OpenSTA (`sta`) on a routed netlist: the kit's Liberty plus ours at one corner, the flow's SDC
and its extracted parasitics. Returns worst setup and hold slack, total negative slack, the
critical paths (in <workdir>/<corner>.paths.txt) and whether the parasitics were annotated.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import TosError
from . import tool

TIMEOUT = 600


@dataclass
class StaResult:
    corner: str
    period_ns: float
    setup_ws: float            # worst setup slack, ns
    setup_tns: float
    hold_ws: float
    hold_tns: float
    endpoints: int             # timing endpoints checked (setup)
    unannotated: int           # drivers without parasitics; output pins the netlist leaves unconnected not counted
    dummy_loads: int           # unannotated output pins that drive no net (CTS dummy loads, a tie cell's unused side)
    partial: int               # drivers with parasitics to some of their loads only
    slew_violations: int
    cap_violations: int
    critical: str              # "startpoint -> endpoint" of the worst setup path
    r2r_ws: float | None       # worst setup slack of flop-to-flop paths (no I/O constraint, no latch in it)
    r2r_path: str
    paths: Path
    log: Path

    @property
    def min_period_ns(self) -> float:
        """The period at which the worst setup path would have zero slack."""
        return self.period_ns - self.setup_ws

    @property
    def r2r_min_period_ns(self) -> float | None:
        """The period at which the worst register-to-register path would have zero slack."""
        return None if self.r2r_ws is None else self.period_ns - self.r2r_ws

    @property
    def met(self) -> bool:
        return self.setup_ws >= 0 and self.hold_ws >= 0

    @property
    def clean(self) -> bool:
        """Setup and hold met, no slew or capacitance violation, every driver's parasitics read."""
        return self.met and self.slew_violations == 0 and self.cap_violations == 0 and self.unannotated == 0


def _drives_nothing(netlist: str, pin: str) -> bool:
    """Whether the instance pin 'inst/PIN' is left out of (or empty in) the instance's port list."""
    inst, _, name = pin.rpartition("/")
    m = re.search(rf"^\s*\S+\s+{re.escape(inst)}\s*\((.*?)\);", netlist, re.M | re.S)
    if not m:
        return False
    c = re.search(rf"\.{re.escape(name)}\s*\(([^)]*)\)", m.group(1))
    return c is None or not c.group(1).strip()


def _tcl_path(p: Path) -> str:
    s = str(p)
    if any(c in s for c in "{}\\ \n"):
        raise TosError(s, "path not usable in Tcl")
    return "{" + s + "}"


def run_sta(corner: str, libs: list[Path], netlist: Path, top: str, sdc: Path, spef: Path | None,
            workdir: Path, timeout: float = TIMEOUT) -> StaResult:
    where = f"{top}/sta {corner}"
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for f in [*libs, netlist, sdc] + ([spef] if spef else []):
        if not Path(f).is_file():
            raise TosError(where, f"{f} does not exist")
    paths = workdir / f"{corner}.paths.txt"
    lines = [f"read_liberty {_tcl_path(lib)}" for lib in libs]
    lines += [f"read_verilog {_tcl_path(netlist)}", f"link_design {top}", f"read_sdc {_tcl_path(sdc)}",
              "set_propagated_clock [all_clocks]"]
    if spef:
        lines.append(f"read_spef {_tcl_path(spef)}")
    lines += [
        "set clk [lindex [all_clocks] 0]",
        'puts "TOS_PERIOD [get_property $clk period]"',
        'puts "TOS_SETUP_WS [worst_slack -max]"',
        'puts "TOS_SETUP_TNS [total_negative_slack -max]"',
        'puts "TOS_HOLD_WS [worst_slack -min]"',
        'puts "TOS_HOLD_TNS [total_negative_slack -min]"',
        # flop to flop: a latch that borrows time has setup slack 0 by definition, so the worst slack
        # alone says nothing of the period the flops need
        "set r2r [find_timing_paths -path_delay max -from [all_registers -edge_triggered -clock_pins]"
        " -to [all_registers -edge_triggered -data_pins]]",
        'if {[llength $r2r]} { puts "TOS_R2R_WS [get_property [lindex $r2r 0] slack]" }',
        'foreach p $r2r { puts "TOS_R2R_PATH [get_full_name [get_property $p startpoint]] -> [get_full_name [get_property $p endpoint]]" }',
        'puts "TOS_ENDPOINTS [llength [all_registers -data_pins]] [llength [all_outputs]]"',
        "report_parasitic_annotation -report_unannotated",
        "report_check_types -max_slew -max_capacitance -violators",
        f"report_checks -path_delay max -group_path_count 3 -fields {{slew cap fanout}} -digits 3 > {_tcl_path(paths)}",
        f"report_checks -path_delay min -group_path_count 3 -digits 3 >> {_tcl_path(paths)}",
        "foreach p [find_timing_paths -path_delay max] {",
        '    puts "TOS_CRITICAL [get_full_name [get_property $p startpoint]] -> [get_full_name [get_property $p endpoint]]"',
        "}",
        'puts "TOS_DONE"', "exit"]
    tcl = workdir / f"{corner}.tcl"
    tcl.write_text("\n".join(lines) + "\n")
    log = workdir / f"{corner}.log"
    proc = tool.run(["sta", "-no_splash", "-exit", str(tcl)], workdir, where, timeout, log, name="sta (OpenSTA)")
    text = proc.stdout
    if proc.returncode != 0 or "TOS_DONE" not in text:
        tail = "\n".join(text.splitlines()[-20:])
        raise TosError(where, f"sta failed (exit {proc.returncode}, log {log}):\n{tail}")
    errs = [ln for ln in text.splitlines() if ln.startswith("Error")]
    if errs:
        raise TosError(where, f"sta reported errors (log {log}): {errs[:3]}")

    def num(key: str) -> float:
        m = re.search(rf"^TOS_{key} (\S+)", text, re.M)
        if not m:
            raise TosError(where, f"no {key} in the sta output (log {log})")
        return float(m.group(1))

    ep = re.search(r"^TOS_ENDPOINTS (\d+) (\d+)", text, re.M)
    unann, dummies = 0, 0
    m = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if m:
        names = m.group(2).split()
        if len(names) != int(m.group(1)):
            raise TosError(where, f"unreadable unannotated-driver list (log {log})")
        nl = Path(netlist).read_text(errors="replace")
        dummies = sum(1 for n in names if _drives_nothing(nl, n))
        unann = len(names) - dummies
    elif spef:
        raise TosError(where, f"no parasitic annotation report (log {log})")
    part = re.search(r"^Found (\d+) partially unannotated drivers\.", text, re.M)
    crit = re.search(r"^TOS_CRITICAL (.*)$", text, re.M)
    r2r = re.search(r"^TOS_R2R_WS (\S+)", text, re.M)
    r2p = re.search(r"^TOS_R2R_PATH (.*)$", text, re.M)
    sect = {"slew": 0, "cap": 0}
    cur = None
    for ln in text.splitlines():
        if ln.startswith("max slew"):
            cur = "slew"
        elif ln.startswith("max capacitance"):
            cur = "cap"
        elif cur and "VIOLATED" in ln:
            sect[cur] += 1
    return StaResult(corner=corner, period_ns=num("PERIOD"), setup_ws=num("SETUP_WS"), setup_tns=num("SETUP_TNS"),
                     hold_ws=num("HOLD_WS"), hold_tns=num("HOLD_TNS"),
                     endpoints=int(ep.group(1)) + int(ep.group(2)) if ep else 0, unannotated=unann, dummy_loads=dummies,
                     partial=int(part.group(1)) if part else 0,
                     slew_violations=sect["slew"], cap_violations=sect["cap"],
                     critical=crit.group(1).strip() if crit else "",
                     r2r_ws=float(r2r.group(1)) if r2r else None, r2r_path=r2p.group(1).strip() if r2p else "",
                     paths=paths, log=log)
