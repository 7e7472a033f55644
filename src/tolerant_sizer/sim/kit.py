"""The kit's own cell netlists (loads, buffers on the benches), read at run time from $PDK_ROOT."""
from __future__ import annotations

import re

from .. import tech
from ..errors import TosError

_CACHE: dict[str, str] = {}


def kit_subckt(name: str) -> str:
    """The .subckt ... .ends text of one sky130_fd_sc_hd cell from the kit's SPICE library."""
    if name not in _CACHE:
        path = tech.kit_spice()
        try:
            text = path.read_text(errors="replace")
        except OSError as e:
            raise TosError(str(path), f"cannot read the kit netlist: {e}") from e
        m = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not m:
            raise TosError(str(path), f"no subckt {name}")
        _CACHE[name] = m.group(0)
    return _CACHE[name]
