"""Running an EDA tool as a subprocess: one place for the hang guard and the missing-binary error.

Every tool module (magic, netgen, orfs, sta, icarus) calls `run`; each judges the result itself
(its own done marker, report file or exit code), since what "finished" means differs per tool.
"""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

from ..errors import TosError

# binary -> what to install when it is not on PATH (the versions the project runs with; what Debian
# offers checked with `apt-cache policy`)
INSTALL: dict[str, str] = {
    "magic": "Magic 8.3 (this image provides /usr/local/bin/magic; build it from opencircuitdesign.com's "
             "source: Debian has no magic package)",
    "netgen": "netgen-lvs 1.5 (this image provides /usr/local/bin/netgen, the one used; Debian's package is "
              "netgen-lvs, its 'netgen' package is an unrelated mesh generator)",
    "ngspice": "ngspice 45 with libngspice (this image provides /usr/local/bin/ngspice; Debian's ngspice "
               "package is 44)",
    "openroad": "OpenROAD (this image provides /usr/local/bin/openroad; build it from "
                "github.com/The-OpenROAD-Project/OpenROAD: Debian has no openroad package)",
    "sta": "OpenSTA as built with OpenROAD (this image provides /usr/local/bin/sta; Debian's opensta package "
           "is a 2019 snapshot)",
    "yosys": "Yosys (this image provides /usr/local/bin/yosys, 0.69; Debian's yosys package is older)",
    "iverilog": "Icarus Verilog (this image provides /usr/local/bin/iverilog, 13.0; or Debian package iverilog)",
    "vvp": "Icarus Verilog, which brings vvp (this image provides /usr/local/bin/vvp, 13.0; or Debian "
           "package iverilog)",
    "make": "GNU make (Debian package make)",
    "setarch": "util-linux (Debian package util-linux), which brings setarch",
    "klayout": "KLayout (this image provides /usr/local/bin/klayout, 0.30.8; or Debian package klayout)",
}


def install_hint(binary: str) -> str:
    """What to install for `binary` (its INSTALL entry; for a binary not listed, its own name)."""
    return INSTALL.get(binary, binary)


def need(binary: str, where: str = "environment") -> str:
    """The path of `binary` on PATH; a TosError naming what to install when it is not there."""
    path = shutil.which(binary)
    if path is None:
        raise TosError(where, f"{binary} is not on PATH: install {install_hint(binary)}")
    return path


def require(*binaries: str) -> dict[str, str]:
    """`need` for each of `binaries` (for tests: the TosError fails the test with its message);
    binary -> path."""
    return {b: need(b, "test needs") for b in binaries}


def run(cmd: list[str], cwd: Path, where: str, timeout: float | None, log: Path | None = None,
        name: str | None = None, env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    """Run `cmd` in `cwd` (no stdin, stderr into stdout, text); write its output to `log` when
    given (also what it printed before a time-out). A binary not on PATH or a run past `timeout`
    seconds (None: no limit) is a TosError naming `where` and the tool. `env`: the tool's whole
    environment (default: this process's)."""
    tool = name or cmd[0]
    try:
        proc = subprocess.run(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, errors="replace", timeout=timeout,
                              env=env)
    except FileNotFoundError as e:
        raise TosError(where, f"{cmd[0]} is not on PATH: install {install_hint(cmd[0])}") from e
    except subprocess.TimeoutExpired as e:
        if log is not None:
            out = e.stdout or ""
            log.write_text(out if isinstance(out, str) else out.decode(errors="replace"))
        raise TosError(where, f"{tool} timed out after {timeout:g} s (did not finish"
                       + (f"; log: {log})" if log is not None else ")")) from e
    if log is not None:
        log.write_text(proc.stdout)
    return proc


def failure(where: str, tool: str, proc: subprocess.CompletedProcess, log: Path | None, lines: int = 15) -> TosError:
    """The error for a run that did not finish its job: exit code, log path and the output's tail."""
    tail = "\n".join(proc.stdout.splitlines()[-lines:])
    return TosError(where, f"{tool} failed (exit {proc.returncode}" + (f", log: {log}" if log else "") + f"):\n{tail}")
