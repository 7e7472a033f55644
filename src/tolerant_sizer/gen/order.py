"""Order a cell's diffusion chains so that its routing fits the column grid.

    python -m tolerant_sizer.gen.order CELL [--from PLACEMENT] [--out FILE]

A placement is a row of chains (runs of columns between ``|`` breaks); a chain keeps its inner
order but may be flipped. What makes a long cell unroutable on our grid is a *wall*: a column
whose n and p contacts hold the same signal net, joined top to bottom in li1, so every net that
crosses it must do so on met1 (six tracks, fewer where a pin holds its access met1). This tool
counts, for every column, the nets that cross it without a terminal there, and searches chain
orders and flips (simulated annealing with a fixed seed) to keep every crossing within the
column's capacity, then the total net span small. The router (maze.py) remains the judge: the
tool only proposes an order that the designer commits as cells/<cell>/placement.yaml.
"""
from __future__ import annotations

import argparse
import math
import random
import sys
from pathlib import Path

import yaml

from ..errors import TosError
from .cdl import parse_cdl
from .placement import BREAK, EMPTY, PASS, SHARED, load_placement
from .maze import RAILS

SEED = 11
_MARKS = (SHARED, EMPTY, BREAK, PASS)
CAP_WALL = 5          # six met1 tracks, one kept for the mcons that reach the wall's own net
CAP_PIN_WALL = 3      # a pin's wall also holds its two access met1 levels
CAP_OPEN = 8          # li1 levels 1, 3, 4 (2 off gate columns) and the met1 tracks, less the drops
BREAK_COST = 12       # a diffusion break costs about as much width as a dozen columns of net span


def chains_of(rows: dict[str, list[str]]) -> list[tuple[list[str], list[str]]]:
    out, cur = [], ([], [])
    for tn, tp in zip(rows["n"], rows["p"]):
        if tn == BREAK and tp == BREAK:
            if cur[0]:
                out.append(cur)
            cur = ([], [])
        else:
            cur[0].append(tn)
            cur[1].append(tp)
    if cur[0]:
        out.append(cur)
    return out


def join(chains, order, flips) -> dict[str, list[str]]:
    rows = {"n": [], "p": []}
    for i, k in enumerate(order):
        n, p = chains[k]
        if flips[k]:
            n, p = n[::-1], p[::-1]
        if i and rows["n"][-1] == n[0] and rows["p"][-1] == p[0] and n[0] not in _MARKS and p[0] not in _MARKS:
            n, p = n[1:], p[1:]            # two chains meeting at the same contacts share them
        elif i:
            rows["n"].append(BREAK)
            rows["p"].append(BREAK)
        rows["n"] += n
        rows["p"] += p
    return rows


def _terms(rows, devices) -> dict[str, list[int]]:
    """net -> columns of its terminals (contacts, and gates at their column)."""
    out: dict[str, list[int]] = {}
    for c, (tn, tp) in enumerate(zip(rows["n"], rows["p"])):
        for t in (tn, tp):
            if t in devices:
                out.setdefault(devices[t].g, []).append(c)
            elif t not in _MARKS:
                out.setdefault(t, []).append(c)
    return {n: sorted(set(cs)) for n, cs in out.items()}


def cost(rows, devices, pins: set[str]) -> tuple[float, int, int]:
    """(score, overflow, total span): overflow = sum over columns of crossings beyond capacity."""
    terms = _terms(rows, devices)
    ncol = len(rows["n"])
    diff = [0] * (ncol + 1)
    span = 0
    for net, cs in terms.items():
        if net in RAILS or (len(cs) < 2 and net not in pins):
            continue
        a, b = cs[0], cs[-1]
        span += b - a
        if b - a > 1:
            diff[a + 1] += 1
            diff[b] -= 1
    over, run = 0, 0
    for c in range(ncol):
        run += diff[c]
        tn, tp = rows["n"][c], rows["p"][c]
        # nets with a terminal in this column do not cross it: subtract those counted in run
        here = {devices[t].g if t in devices else t for t in (tn, tp)} - set(_MARKS)
        cross = run - sum(1 for h in here if h in terms and terms[h][0] < c < terms[h][-1])
        wall = tn == tp and tn not in devices and tn not in RAILS and tn not in _MARKS
        cap = (CAP_PIN_WALL if tn in pins else CAP_WALL) if wall else CAP_OPEN
        over += max(0, cross - cap)
    breaks = rows["n"].count(BREAK)
    return over * 1000.0 + span + BREAK_COST * breaks, over, span


def anneal(chains, devices, pins, steps: int = 60000, seed: int = SEED, fixed_ends=None):
    rng = random.Random(seed)
    n = len(chains)
    order, flips = list(range(n)), [False] * n
    cur = cost(join(chains, order, flips), devices, pins)[0]
    best = (cur, list(order), list(flips))
    t0 = 50.0
    for s in range(steps):
        T = t0 * (1 - s / steps) + 0.05
        o, f = list(order), list(flips)
        mv = rng.random()
        if mv < 0.4:
            i, j = rng.sample(range(n), 2)
            o[i], o[j] = o[j], o[i]
        elif mv < 0.7:
            k = rng.randrange(n)
            f[k] = not f[k]
        else:                     # move one chain elsewhere
            i, j = rng.randrange(n), rng.randrange(n)
            o.insert(j, o.pop(i))
        c = cost(join(chains, o, f), devices, pins)[0]
        if c <= cur or rng.random() < math.exp((cur - c) / T):
            order, flips, cur = o, f, c
            if c < best[0]:
                best = (c, list(o), list(f))
    return best


def main(argv=None) -> int:
    from .. import flow
    ap = argparse.ArgumentParser(prog="tolerant_sizer.gen.order")
    ap.add_argument("cell")
    ap.add_argument("--from", dest="src", help="placement whose chains are ordered (default: the cell's)")
    ap.add_argument("--out", help="write the proposed placement here (default: print it)")
    ap.add_argument("--steps", type=int, default=60000)
    ap.add_argument("--seed", type=int, default=SEED)
    a = ap.parse_args(argv)
    try:
        cdl = flow.cdl_path(a.cell)
        sub = parse_cdl(cdl, a.cell)
        src = Path(a.src) if a.src else flow.cell_dir(a.cell) / "placement.yaml"
        load_placement(src, sub)          # the chains must be valid before they are ordered
        rows = {r: [str(t) for t in yaml.safe_load(src.read_text())[r]] for r in "np"}
    except TosError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    chains = chains_of(rows)
    pins = set(sub.signal_ports)
    before = cost(rows, sub.devices, pins)
    score, order, flips = anneal(chains, sub.devices, pins, a.steps, a.seed)
    new = join(chains, order, flips)
    after = cost(new, sub.devices, pins)
    print(f"{a.cell}: {len(chains)} chains; overflow {before[1]} -> {after[1]}, span {before[2]} -> {after[2]}, "
          f"breaks {rows['n'].count(BREAK)} -> {new['n'].count(BREAK)}", file=sys.stderr)
    text = ("# chain order proposed by tolerant_sizer.gen.order "
            f"(overflow {after[1]}, span {after[2]})\n"
            + "n: [" + ", ".join(_q(t) for t in new["n"]) + "]\n"
            + "p: [" + ", ".join(_q(t) for t in new["p"]) + "]\n")
    if a.out:
        Path(a.out).write_text(text)
    else:
        print(text, end="")
    return 0


def _q(t: str) -> str:
    return f'"{t}"' if t in _MARKS else t


if __name__ == "__main__":
    sys.exit(main())
