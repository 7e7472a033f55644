"""The one place SKY130 facts are read from: tech/*.yaml (layers, rules, grid, corners).

Layout code says ``LAYER.li1`` and ``rules.li.space``; derived values are computed here,
snapped to the 5 nm manufacturing grid.
"""
from __future__ import annotations

import math
import os
from pathlib import Path
from types import SimpleNamespace

import yaml

from . import ROOT
from .errors import TosError

TECH_DIR = ROOT / "tech"


def _ns(d):
    if isinstance(d, dict):
        return SimpleNamespace(**{k: _ns(v) for k, v in d.items()})
    return d


def _load(name: str) -> dict:
    path = TECH_DIR / name
    try:
        return yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(path), f"cannot read tech file: {e}") from e


_layers = _load("layers.yaml")
LAYER = SimpleNamespace(**{k: (int(v[0]), int(v[1])) for k, v in _layers.items()})
KIT_LAYER_NAME = {k: v[2] for k, v in _layers.items()}
rules = _ns(_load("rules.yaml"))
grid = _ns(_load("grid.yaml"))
CORNERS: dict = _load("corners.yaml")

MFG = grid.manufacturing


def snap(x: float) -> float:
    """Nearest point of the 5 nm grid."""
    return round(round(x / MFG) * MFG, 4)


def snap_up(x: float) -> float:
    return round(math.ceil(round(x / MFG, 6)) * MFG, 4)


def on_grid(x: float) -> bool:
    return abs(x / MFG - round(x / MFG)) < 1e-6


def check_grid(x: float, what: str) -> float:
    if not on_grid(x):
        raise TosError(what, f"{x} um is off the {MFG} um manufacturing grid")
    return round(x, 4)


SITE_W = grid.site.width
CELL_H = grid.site.height


def met1_tracks(lo: float, hi: float, axis: str = "x") -> list[float]:
    t = grid.tracks.met1
    off, pitch = (t.x_offset, t.x_pitch) if axis == "x" else (t.y_offset, t.y_pitch)
    k0 = math.ceil((lo - off) / pitch - 1e-9)
    out = []
    k = k0
    while off + k * pitch <= hi + 1e-9:
        out.append(snap(off + k * pitch))
        k += 1
    return out


def pdk_root() -> Path:
    """The kit's folder: $PDK_ROOT/$PDK (README.md). A variable not set, or no folder there, is an
    error naming both."""
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root:
        raise TosError("environment", "PDK_ROOT is not set (expected the open_pdks install, e.g. /opt/pdk)")
    if not pdk:
        raise TosError("environment", f"PDK is not set (the kit's folder under PDK_ROOT={root})")
    p = Path(root) / pdk
    if not p.is_dir():
        raise TosError("environment", f"no kit {p}: $PDK_ROOT/$PDK (PDK_ROOT={root}, PDK={pdk}) is not a folder")
    return p


def pdk_name() -> str:
    """The kit's name ($PDK): the kit names its set-up files after it."""
    return pdk_root().name


def kit_gds() -> Path:
    return pdk_root() / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def kit_lef() -> Path:
    return pdk_root() / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def kit_techlef() -> Path:
    return pdk_root() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def kit_spice() -> Path:
    return pdk_root() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def magicrc() -> Path:
    return pdk_root() / f"libs.tech/magic/{pdk_name()}.magicrc"


def netgen_setup() -> Path:
    return pdk_root() / f"libs.tech/netgen/{pdk_name()}_setup.tcl"


def combined_models() -> Path:
    return pdk_root() / "libs.tech/combined/sky130.lib.spice"
