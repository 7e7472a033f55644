"""Command line: python -m tolerant_sizer STEP [--cell CELL ...]. The Makefile calls these."""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor

from . import flow, tech
from .errors import TosError


def _layout(cell):
    return str(flow.write_layout_source(cell))


def _gds(cell):
    return str(flow.write_gds(cell))


def _lef(cell):
    return str(flow.write_lef(cell))


def _signoff(cell):
    return flow.signoff(cell)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tolerant_sizer")
    ap.add_argument("step", choices=["layout", "gds", "lef", "signoff", "cells"])
    ap.add_argument("--cell", action="append", help="cell name (repeat); default: every cell")
    ap.add_argument("-j", type=int, default=0, help="parallel jobs (default: cores)")
    a = ap.parse_args(argv)
    names = a.cell or flow.cells()
    try:
        for c in names:
            flow.cell_dir(c)
        if a.step == "cells":
            print("\n".join(names))
            return 0
        if a.step == "signoff":
            tech.pdk_root()       # every sign-off step runs a tool with the kit: a wrong kit stops here
        fn = {"layout": _layout, "gds": _gds, "lef": _lef, "signoff": _signoff}[a.step]
        with ProcessPoolExecutor(max_workers=a.j or None) as ex:
            results = {}
            for c, r in zip(names, ex.map(fn, names)):
                results[c] = r
                print(f"[{a.step}] {c}: {r if not isinstance(r, flow.Signoff) else ('PASS' if r.ok else 'FAIL')}", flush=True)
        if a.step == "lef":
            out = flow.LIBRARY / "lef" / "tos.lef"
            flow.write_library_lef(flow.cells(), out)
            print(f"[lef] library: {out}")
        if a.step == "signoff":
            from .report import write_signoff
            # the committed report covers every cell; a partial run reports into build/
            out = flow.LIBRARY / "reports" / "signoff.md" if not a.cell else flow.BUILD / "reports" / "signoff.md"
            path = write_signoff(list(results.values()), out)
            print(f"[signoff] report: {path}")
            bad = [s for s in results.values() if not s.ok]
            for s in bad:
                print(f"[signoff] {s.cell} FAILS: {'; '.join(s.problems())}", file=sys.stderr)
            return 1 if bad else 0
    except TosError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
