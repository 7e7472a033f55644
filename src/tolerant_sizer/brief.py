"""brief.yaml's sections of targets (`circuit`, `harden`): read and checked in one place.

section() returns a section's mapping with exactly the keys its reader names; positive() checks one
figure. Errors name the file and section (`brief.yaml:circuit`) and the key."""
from __future__ import annotations

from pathlib import Path

import yaml

from . import ROOT
from .errors import TosError

BRIEF = ROOT / "brief.yaml"


def section(path: Path, name: str, keys, what: str) -> dict:
    """The mapping `name` of the brief at `path`, holding every one of `keys` and nothing else;
    `what` names its reader in the error when the section is missing (e.g. 'make circuit')."""
    where = f"{path}:{name}"
    try:
        d = (yaml.safe_load(Path(path).read_text()) or {}).get(name)
    except (OSError, yaml.YAMLError, AttributeError) as e:
        raise TosError(str(path), f"cannot read the brief: {e}") from e
    if not isinstance(d, dict):
        raise TosError(where, f"no '{name}' mapping (the targets of {what})")
    missing, extra = sorted(set(keys) - set(d)), sorted(set(d) - set(keys))
    if missing or extra:
        raise TosError(where, f"keys missing {missing}, unknown {extra}")
    return d


def positive(where: str, key: str, v, kind=float):
    """v as a positive `kind` (float or int), else an error naming `where` and `key`."""
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0 or (kind is int and v != int(v)):
        raise TosError(where, f"{key}: {v!r} is not a positive {'integer' if kind is int else 'number'}")
    return kind(v)
