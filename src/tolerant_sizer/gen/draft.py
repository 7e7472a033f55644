"""Check a draft placement of a cell outside the registry (one that does not fit a row yet, e.g. the
EC flops) and install it as cells/<cell>/placement.draft.yaml, never as placement.yaml.

    python -m tolerant_sizer.gen.draft CELL [--placement FILE] [--install] [--faults] [--work DIR]

The placement (default: what `make order CELL=..` proposed, build/order/<cell>.placement.yaml) is
checked against the CDL, generated (the sizer's sizes if it chose some, as compare and density
build it), written as a GDS under build/draft/<cell>/, extracted by Magic and compared by netgen
against the reference CDL, and checked for pin access (ours, and OpenROAD's pin access and detailed
route in R0 and MX rows). --install copies it to cells/<cell>/placement.draft.yaml with what was
measured (sites, LVS, pin access, or why it does not build) in its header. --faults applies the cell's faults of cells/faults.yaml to the draft (selectors,
placement_replace runs) and runs their LVS check, which each must flag where it is a must_catch.
Full DRC is not run: a draft wider than the run between two taps fails LU.2/LU.3 there anyway.
Exits 1 if a check fails, 2 on bad input.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .. import flow
from ..atomic import write_text_atomic
from ..errors import TosError
from ..tech import SITE_W

CHECK_STEPS = ("lvs", "access", "openroad")


def default_placement(cell: str) -> Path:
    return flow.BUILD / "order" / f"{cell}.placement.yaml"


def draft_gds(cell: str, placement: Path, work: Path) -> tuple[Path, float]:
    """The generator's layout of `cell` on `placement` as a GDS in `work`; (GDS, width um)."""
    from .cdl import parse_cdl
    from .emit import component, write_gds
    from .layout import build
    from .placement import load_placement
    from ..sizer.spec import load_sizes
    sub = parse_cdl(flow.cdl_path(cell), cell)
    g = build(sub, load_placement(placement, sub), load_sizes(cell))
    return write_gds(component(g), work / f"{cell}.gds"), g.width


def check(cell: str, placement: Path, work: Path, log=print) -> tuple[bool, dict]:
    """Generate, LVS and pin access of the draft; (all pass, figures). A placement the generator
    cannot build (the router does not converge) is a result too: figures['error'] says why."""
    t0 = time.monotonic()
    try:
        gds, width = draft_gds(cell, placement, work)
    except TosError as e:
        fig = {"error": str(e), "generate_s": round(time.monotonic() - t0)}
        log(f"[draft] {cell}: does not build ({fig['generate_s']} s): {e}")
        return False, fig
    fig = {"width": width, "sites": round(width / SITE_W), "generate_s": round(time.monotonic() - t0)}
    log(f"[draft] {cell}: generated, {fig['sites']} sites ({width:g} um) in {fig['generate_s']} s")
    t0 = time.monotonic()
    s = flow.signoff(cell, gds=gds, workdir=work / "check", steps=CHECK_STEPS)
    fig.update(lvs=s.lvs_summary, lvs_ok=bool(s.lvs_ok), access=dict(s.access), or_no_ap=s.or_no_ap,
               or_violations=s.or_violations, or_ok=bool(s.or_ok), check_s=round(time.monotonic() - t0))
    ok = (bool(s.lvs_ok) and bool(s.access) and min(s.access.values()) >= 2 and bool(s.or_ok))
    log(f"[draft] {cell}: LVS {s.lvs_summary}; pin access (ours) min "
        f"{min(s.access.values()) if s.access else 0} points; OpenROAD no_ap={s.or_no_ap} "
        f"violations={s.or_violations} ({fig['check_s']} s)")
    return ok, fig


def check_faults(cell: str, placement: Path, work: Path, log=print) -> bool:
    """Every fault of `cell` in cells/faults.yaml applies to the draft and its LVS check flags it."""
    from .. import faults as F
    ok = True
    mine = [f for f in F.load_faults() if f.cell == cell]
    if not mine:
        log(f"[draft] {cell}: no faults listed")
    for f in mine:
        try:
            gds = F.prepare(f, work / "faults", placement=placement)
        except TosError as e:
            log(f"[draft] fault {f.name}: not applied: {e}")
            ok = False
            continue
        v = F.run_group("lvs", cell, gds, work / "faults" / f.name)["lvs"]
        want = "lvs" in f.must_catch
        good = v.flag is True if want else v.flag is not None
        ok &= good
        log(f"[draft] fault {f.name}: applied; LVS {'flags it' if v.flag else 'clean' if v.flag is False else 'error'}"
            f" ({v.detail[:160]}){'' if good else '  <- must catch'}")
    return ok


def install(cell: str, placement: Path, fig: dict, note: str = "") -> Path:
    """cells/<cell>/placement.draft.yaml: the placement's rows under a header that says what it is
    and what the checks measured on it (also when they failed: the draft is the cell's current
    placement proposal, and density/compare report on it)."""
    import yaml
    d = yaml.safe_load(placement.read_text())
    if "error" in fig:
        status = f"does NOT build: {fig['error'].split('; ')[0]}"
    else:
        status = (f"{fig['sites']} sites, LVS {'match' if fig['lvs_ok'] else 'FAIL (' + fig['lvs'] + ')'}, "
                  f"OpenROAD pin access {'clean' if fig['or_ok'] else 'FAIL'}")
    head = [f"# DRAFT placement of {cell} (the registry skips it: no placement.yaml), from",
            f"# cells/{cell}/chains.yaml by make order CELL={cell}{note}; checked and installed by",
            f"# python -m tolerant_sizer.gen.draft {cell} --install:"]
    words, line = status.split(), "#"
    for w in words:
        if len(line) + len(w) > 98:
            head.append(line)
            line = "#"
        line += " " + w
    head.append(line)
    from .order import _q
    text = "\n".join(head) + "\n" + "".join(f"{r}: [" + ", ".join(_q(str(t)) for t in d[r]) + "]\n" for r in "np")
    out = flow.cell_dir(cell) / "placement.draft.yaml"
    write_text_atomic(out, text)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tolerant_sizer.gen.draft", description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--placement", type=Path, help="default: build/order/<cell>.placement.yaml (make order)")
    ap.add_argument("--install", action="store_true", help="copy to cells/<cell>/placement.draft.yaml if it passes")
    ap.add_argument("--faults", action="store_true", help="apply the cell's faults to the draft, check LVS flags them")
    ap.add_argument("--seed", help="the order seed, recorded in the installed file's header")
    ap.add_argument("--work", type=Path, help="default: build/draft/<cell>")
    a = ap.parse_args(argv)
    try:
        d = flow.cell_dir(a.cell)
        if (d / "placement.yaml").exists():
            raise TosError(a.cell, "is a registry cell (cells/<cell>/placement.yaml): drafts are for cells outside it")
        placement = a.placement or default_placement(a.cell)
        if not placement.is_file():
            raise TosError(str(placement), f"no placement: run make order CELL={a.cell} first")
        from .cdl import parse_cdl
        from .placement import load_placement
        load_placement(placement, parse_cdl(flow.cdl_path(a.cell), a.cell))   # a valid placement first
        work = a.work or flow.BUILD / "draft" / a.cell
        ok, fig = check(a.cell, placement, work)
        if a.faults:
            ok &= check_faults(a.cell, placement, work)
        if a.install:
            out = install(a.cell, placement, fig, f" SEED={a.seed}" if a.seed else "")
            print(f"[draft] installed {out}{'' if ok else ' (with the failed checks in its header)'}")
    except TosError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
