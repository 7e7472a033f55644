"""One ngspice session per bench: load the deck (and its models) once, run many transients in it.

Two back ends with one interface:
  * "lib": libngspice through ctypes (found with ``ctypes.util.find_library`` or /usr/local/lib).
    The deck is parsed once; each ``run_tran`` runs ``bg_tran`` in ngspice's background thread
    so that a hang is stopped with ``bg_halt`` after ``timeout`` seconds.
  * "subprocess": ``ngspice -b`` on one deck with a ``.control`` script per ``run_tran``
    (used when libngspice is missing or already busy with another open Session).

The control language is used only to run analyses; results come back as numpy arrays and all
search logic stays in Python (``meas`` keeps stale values, ``destroy all`` deletes vectors).
Non-convergence, errors and empty results raise TosError naming the bench (``name``) and the
run (``what``, e.g. the cell and the vector).
"""
from __future__ import annotations

import ctypes as C
import ctypes.util
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

from .. import tech
from ..errors import TosError
from .models import trimmed_models

# ngspice settings the kit asks for (libs.tech/combined/spinit); read when a deck is parsed.
# num_threads=1: ngspice 45 built with OpenMP evaluates devices in 2 threads unless told
# otherwise (it ignores OMP_NUM_THREADS). On a machine whose cores are all busy (libflow's
# pool) the two threads wait on each other: a tos_lat2p_1 constraint part took 576 s instead of
# 52 s (4 parts on 2 cores, measured); on an idle core 1 thread is as fast (21 s either way).
INIT_COMMANDS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")

_FAIL = re.compile(
    r"timestep too small|singular matrix|no convergence|simulation\(s\) aborted|"
    r"error on line|could not find|unknown subckt|unknown model|"
    r"there is no circuit|fatal|error:|\berror\b.*\bline\b|unable to find definition",
    re.I,
)
_IGNORED = re.compile(r"warning|note:", re.I)


def deck_header(corner: str, devices: set[str]) -> str:
    """Lines that put a deck at `corner` (name of tech.CORNERS): trimmed models, supply, temperature.

    Defines ``.param vdd=...`` for the deck to use.
    """
    if corner not in tech.CORNERS:
        raise TosError(f"corner/{corner}", f"unknown corner (known: {', '.join(tech.CORNERS)})")
    c = tech.CORNERS[corner]
    models = trimmed_models(corner, devices)
    return (
        f"* corner {corner}: section {c['lib']}, vdd {c['vdd']} V, {c['temp']} C\n"
        f".include {models}\n.param vdd={c['vdd']}\n.temp {c['temp']}\n"
    )


def _find_lib() -> str | None:
    env = os.environ.get("TOS_LIBNGSPICE")
    if env:
        return env
    name = ctypes.util.find_library("ngspice")
    if name:
        return name
    for p in ("/usr/local/lib/libngspice.so.0", "/usr/local/lib/libngspice.so", "/usr/lib/libngspice.so.0"):
        if Path(p).exists():
            return p
    return None


def _check_output(text: str, name: str, what: str) -> None:
    lines = [re.sub(r"^(stdout|stderr) ", "", ln).strip() for ln in text.splitlines()]
    bad = []
    for i, ln in enumerate(lines):
        if _FAIL.search(ln) and not _IGNORED.search(ln):
            bad.append(ln)
            if ln.lower().startswith("error on line") and i + 1 < len(lines):
                bad.append(" ".join(lines[i + 1].split()[:2]) + " ...")  # the offending card
    if bad:
        raise TosError(f"{name}/{what}", "ngspice failed: " + " | ".join(dict.fromkeys(bad[:6])))


def _check_result(res: dict[str, np.ndarray], stop: float, name: str, what: str) -> None:
    t = res.get("time")
    if t is None or len(t) < 2:
        raise TosError(f"{name}/{what}", "ngspice returned no data")
    if t[-1] < stop * (1 - 1e-6):
        raise TosError(f"{name}/{what}", f"transient stopped at {t[-1]:.4g} s of {stop:.4g} s")
    for k, v in res.items():
        if not np.all(np.isfinite(v)):
            raise TosError(f"{name}/{what}", f"non-finite values in {k}")


class _VecInfo(C.Structure):
    _fields_ = [("v_name", C.c_char_p), ("v_type", C.c_int), ("v_flags", C.c_short),
                ("v_realdata", C.POINTER(C.c_double)), ("v_compdata", C.c_void_p),
                ("v_length", C.c_int)]


_PRINT = C.CFUNCTYPE(C.c_int, C.c_char_p, C.c_int, C.c_void_p)
_EXIT = C.CFUNCTYPE(C.c_int, C.c_int, C.c_bool, C.c_bool, C.c_int, C.c_void_p)
_BGRUN = C.CFUNCTYPE(C.c_int, C.c_bool, C.c_int, C.c_void_p)


class _Lib:
    """The process-wide libngspice (it holds one simulator state per process)."""

    _inst: "_Lib | None" = None

    def __init__(self, path: str):
        self.dll = C.CDLL(path)
        self.dll.ngSpice_Command.argtypes = [C.c_char_p]
        self.dll.ngGet_Vec_Info.argtypes = [C.c_char_p]
        self.dll.ngGet_Vec_Info.restype = C.POINTER(_VecInfo)
        self.dll.ngSpice_running.restype = C.c_bool
        self.dll.ngSpice_CurPlot.restype = C.c_char_p
        self.dll.ngSpice_AllVecs.argtypes = [C.c_char_p]
        self.dll.ngSpice_AllVecs.restype = C.POINTER(C.c_char_p)
        self.lock = threading.Lock()
        self.out: list[str] = []
        self.dead = False
        self.busy = False  # an open Session owns the simulator
        # keep references to the callbacks: ngspice calls them for the life of the process
        # the background thread reports itself: waiting on it (not polling ngSpice_running right
        # after bg_tran, which on a loaded machine can run before the thread has started)
        self.bg_done = threading.Event()
        self._cb = (_PRINT(self._print), _EXIT(self._exit), _BGRUN(self._bgrun))
        self.dll.ngSpice_Init(self._cb[0], None, self._cb[1], None, None, self._cb[2], None)

    def _print(self, s, ident, user):
        with self.lock:
            self.out.append(s.decode(errors="replace"))
        return 0

    def _bgrun(self, noruns, ident, user):
        if noruns:
            self.bg_done.set()
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.dead = True
        with self.lock:
            self.out.append(f"ngspice exited (status {status})")
        return 0

    @classmethod
    def get(cls) -> "_Lib | None":
        if cls._inst is None:
            path = _find_lib()
            if path is None:
                return None
            try:
                cls._inst = _Lib(path)
            except OSError:
                return None
        return None if cls._inst.dead else cls._inst

    def take_output(self) -> str:
        with self.lock:
            text, self.out = "".join(s + "\n" for s in self.out), []
        return text

    def cmd(self, command: str, where: str) -> None:
        if len(command.encode()) > 900:  # libngspice truncates commands of about 1 KB
            raise TosError(where, f"ngspice command too long ({len(command)} chars): put it in the deck")
        if self.dll.ngSpice_Command(command.encode()) != 0 or self.dead:
            raise TosError(where, f"ngspice rejected '{command}': {self.take_output()[-500:]}")

    def vec(self, name: str) -> np.ndarray | None:
        p = self.dll.ngGet_Vec_Info(name.encode())
        if not p:
            return None
        v = p.contents
        if not v.v_realdata or v.v_length <= 0:
            return None
        return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()

    def vec_names(self) -> list[str]:
        plot = self.dll.ngSpice_CurPlot()
        arr = self.dll.ngSpice_AllVecs(plot)
        names, i = [], 0
        while arr and arr[i]:
            names.append(arr[i].decode())
            i += 1
        return names


def _read_raw(path: Path) -> dict[str, np.ndarray]:
    """ngspice binary rawfile (real data) -> {vector name: array}."""
    data = path.read_bytes()
    head, sep, body = data.partition(b"Binary:\n")
    if not sep:
        raise ValueError("not a binary rawfile")
    lines = head.decode(errors="replace").splitlines()
    nvars = npts = 0
    names: list[str] = []
    for i, ln in enumerate(lines):
        if ln.startswith("No. Variables:"):
            nvars = int(ln.split(":")[1])
        elif ln.startswith("No. Points:"):
            npts = int(ln.split(":")[1])
        elif ln.startswith("Variables:"):
            names = [lines[i + 1 + k].split()[1] for k in range(nvars)]
    arr = np.frombuffer(body[: 8 * nvars * npts], dtype="<f8").reshape(npts, nvars)
    return {_vecname(n): arr[:, k].copy() for k, n in enumerate(names)}


def _vecname(n: str) -> str:
    """Rawfile names as libngspice names them: v(a) -> a, i(v1) -> v1#branch."""
    n = n.lower()
    m = re.fullmatch(r"([vi])\((.*)\)", n)
    if m:
        return m.group(2) if m.group(1) == "v" else m.group(2) + "#branch"
    return n


class Session:
    """One circuit loaded once; many transients.

    deck_text: a complete netlist without analysis commands (``.end`` optional); use
        deck_header() for models, supply and temperature.
    name: the bench name used in error messages (e.g. "tos_maj3_1/function/tt").
    backend: "auto" (lib if free, else subprocess), "lib" or "subprocess".
    """

    def __init__(self, deck_text: str, name: str, timeout: float = 120.0, backend: str = "auto"):
        self.name, self.timeout = name, timeout
        self.deck = re.sub(r"(?im)^\s*\.end\s*$", "", deck_text).rstrip() + "\n"
        self._alters: list[str] = []
        self._params: dict[str, str] = {}   # .param values set by alterparam(s)
        self._lib: _Lib | None = None
        self._tmp: Path | None = None
        lib = _Lib.get() if backend in ("auto", "lib") else None
        if lib is not None and lib.busy:
            lib = None
        if backend == "lib" and lib is None:
            raise TosError(f"{name}/load", "libngspice is not available (missing, busy or crashed)")
        if backend not in ("auto", "lib", "subprocess"):
            raise TosError(f"{name}/load", f"unknown backend '{backend}'")
        if lib is not None:
            self._load_lib(lib)
        else:
            if shutil.which("ngspice") is None:
                raise TosError(f"{name}/load", "neither libngspice nor the ngspice program was found")
            self._tmp = Path(tempfile.mkdtemp(prefix="tos_ngspice_"))
            (self._tmp / ".spiceinit").write_text("\n".join(INIT_COMMANDS) + "\n")
        self.backend = "lib" if self._lib else "subprocess"

    # ---- libngspice ------------------------------------------------------------------------
    def _load_lib(self, lib: _Lib) -> None:
        where = f"{self.name}/load"
        lib.take_output()
        lib.cmd("destroy all", where)
        for c in INIT_COMMANDS:
            lib.cmd(c, where)
        lines = self.deck.splitlines() + [".end"]
        arr = (C.c_char_p * (len(lines) + 1))(*[ln.encode() for ln in lines], None)
        rc = lib.dll.ngSpice_Circ(arr)
        out = lib.take_output()
        try:
            if rc != 0 or lib.dead:
                raise TosError(where, f"ngspice could not load the deck: {out[-800:]}")
            _check_output(out, self.name, "load")
        except TosError:
            if not lib.dead:
                lib.dll.ngSpice_Command(b"remcirc")  # drop the half-loaded circuit
                lib.take_output()
            raise
        lib.busy = True
        self._lib = lib

    def _tran_lib(self, args: str, what: str) -> dict[str, np.ndarray]:
        lib, where = self._lib, f"{self.name}/{what}"
        lib.cmd("destroy all", where)
        lib.take_output()
        lib.bg_done.clear()
        lib.cmd(f"bg_tran {args}", where)
        t0 = time.monotonic()
        while not lib.bg_done.wait(0.002) or lib.dll.ngSpice_running():
            if time.monotonic() - t0 > self.timeout:
                lib.dll.ngSpice_Command(b"bg_halt")
                for _ in range(500):
                    if not lib.dll.ngSpice_running():
                        break
                    time.sleep(0.01)
                else:
                    lib.dead = True  # stuck inside a device evaluation: give up on the library
                raise TosError(where, f"ngspice timed out after {self.timeout:.3g} s")
            time.sleep(0.002)
        out = lib.take_output()
        if lib.dead:
            raise TosError(where, f"ngspice exited: {out[-800:]}")
        _check_output(out, self.name, what)
        if not (lib.dll.ngSpice_CurPlot() or b"").startswith(b"tran"):
            raise TosError(where, f"ngspice returned no transient data: {out[-500:]}")
        res = {}
        for n in lib.vec_names():
            v = lib.vec(n)
            if v is not None:
                res[n.lower()] = v
        lib.cmd("destroy all", where)
        return res

    # ---- subprocess ------------------------------------------------------------------------
    def _tran_proc(self, args: str, what: str) -> dict[str, np.ndarray]:
        where = f"{self.name}/{what}"
        raw = self._tmp / "out.raw"
        raw.unlink(missing_ok=True)
        ctl = [".control", "set filetype=binary", *self._alters,
               f"tran {args}", f"write {raw} all", "quit", ".endc", ".end"]
        deck = self._tmp / "deck.cir"
        deck.write_text(self.deck + "\n".join(ctl) + "\n")
        try:
            p = subprocess.run(["ngspice", "-b", str(deck)], cwd=self._tmp, capture_output=True,
                               text=True, timeout=self.timeout)
        except subprocess.TimeoutExpired:
            raise TosError(where, f"ngspice timed out after {self.timeout:.3g} s") from None
        out = p.stdout + p.stderr
        _check_output(out, self.name, what)
        if not raw.is_file():
            raise TosError(where, f"ngspice wrote no data (exit {p.returncode}): {out[-800:]}")
        try:
            return _read_raw(raw)
        except (ValueError, IndexError) as e:
            raise TosError(where, f"cannot read ngspice output {raw}: {e}") from e

    # ---- public ----------------------------------------------------------------------------
    def run_tran(self, step: float, stop: float, what: str = "tran",
                 max_step: float | None = None) -> dict[str, np.ndarray]:
        """Transient from 0 to `stop` (seconds). The time step is at most `step`, or `max_step`
        if given (ngspice's TMAX; then `step` is only the print step and long quiet stretches
        run with large steps while waveform corners still set breakpoints).

        Returns every vector of the run keyed by lower-case ngspice name: "time", node voltages
        by node name (e.g. "y", "x1.xn" style names as ngspice prints them), source currents
        as "vname#branch". `what` names the run (cell, vector) in error messages.
        """
        if self._lib is None and self._tmp is None:
            raise TosError(f"{self.name}/{what}", "session is closed")
        if not (0 < step < stop):
            raise TosError(f"{self.name}/{what}", f"bad transient step {step} / stop {stop}")
        if max_step is not None and max_step <= 0:
            raise TosError(f"{self.name}/{what}", f"bad max_step {max_step}")
        args = f"{step:.12g} {stop:.12g}" + ("" if max_step is None else f" 0 {max_step:.12g}")
        res = self._tran_lib(args, what) if self._lib else self._tran_proc(args, what)
        _check_result(res, stop, self.name, what)
        return res

    def _control(self, command: str, what: str) -> None:
        if self._lib is not None:
            self._lib.cmd(command, f"{self.name}/{what}")
        elif self._tmp is not None:
            self._alters.append(command)
        else:
            raise TosError(f"{self.name}/{what}", "session is closed")

    def alter(self, device: str, value: float, param: str | None = None) -> None:
        """Change one element value (``alter dev value``) or parameter (``alter @dev[param]``)."""
        cmd = f"alter {device} {value:.12g}" if param is None else f"alter @{device}[{param}]={value:.12g}"
        self._control(cmd, f"alter {device}")

    def alterparam(self, name: str, value: float) -> None:
        """Change a ``.param`` and re-evaluate the circuit (``alterparam`` + ``reset``)."""
        self._control(f"alterparam {name}={value:.12g}", f"alterparam {name}")
        self._control("reset", f"alterparam {name}")
        self._params[name] = f"{value:.12g}"

    def alterparams(self, values: dict[str, float]) -> None:
        """Change several ``.param``s with one re-evaluation (each ``reset`` re-reads the whole
        deck); values equal to those last set here are not sent again."""
        new = {k: f"{v:.12g}" for k, v in values.items()}
        new = {k: v for k, v in new.items() if self._params.get(k) != v}
        if not new:
            return
        for k, v in new.items():
            self._control(f"alterparam {k}={v}", f"alterparam {k}")
        self._control("reset", f"alterparam {', '.join(new)}")
        self._params.update(new)

    def close(self) -> None:
        if self._lib is not None:
            lib, self._lib = self._lib, None
            if not lib.dead:
                lib.dll.ngSpice_Command(b"destroy all")
                lib.dll.ngSpice_Command(b"remcirc")
                lib.take_output()
            lib.busy = False
        if self._tmp is not None:
            shutil.rmtree(self._tmp, ignore_errors=True)
            self._tmp = None

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, *exc) -> None:
        self.close()

    def __del__(self):
        try:
            self.close()
        except Exception:
            pass
