"""The diffusion chains of the EC flops (tos_ecff_1/_2), composed from their CDL.

    python -m tolerant_sizer.gen.ecff_chains CELL [--out cells/CELL/chains.yaml]

The chains follow the reference flop's (tos_sff_1) style: one short run per stage or port, the
order search (gen/order.py) joins runs that end on the same contacts. A device wider than a row's
finger is drawn as fingers NAME, NAME_2, ... (cells/<cell>/<cell>.cdl); they are read from the CDL
here, so a change of sizes that changes a finger count needs only a re-run. A change of topology
(a device or net renamed, added or removed) is an error naming the device: the runs below are the
designer's and must be edited then.

Runs (n row / p row; '=' diffusion under the other row's gate, '.' nothing, '~' shared):
  inverters CK UP SA TS CP        rail, input fingers, output (both rows)
  NOR lb_cb = !(CLK | SCB)        n in parallel, p in series
  transmission gates (PH2, PH1, LB): the n and p gates differ and the p is too wide for a split
                                  column (licon.9 + psdm.5a: p <= 0.465 um), so one n and one p gate
                                  sit in two columns, each over '=', and further fingers of either
                                  row form a run of their own
  feedback + forward inverter     per latch, as tos_sff_1's
  LA's D port                     n stack CAPTURE (fingers) then lb_cb; p on la_g (fingers)
  la_g                            TG passing CLK (n CAPTURE, p capb: a split column), p pull-up
  C-element                       O2 (lb_x) fingers in both rows, the TEST bypass as '=' pairs
                                  (n on TEST, p on testb), O1 (ph1_x) fingers at Q
  keeper                          Q's pull-down (cxb) to nk2, O1's and O2's nfets to VGND, pull-up, cxb
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from .. import flow
from ..atomic import write_text_atomic
from ..errors import TosError
from .cdl import parse_cdl

CELLS = ("tos_ecff_1", "tos_ecff_2")


def fingers(devices, name: str) -> list[str]:
    """NAME, NAME_2, NAME_3 ... of the device NAME, in finger order."""
    out = [d for d in devices if d == name or re.fullmatch(re.escape(name) + r"_\d+", d)]
    return sorted(out, key=lambda d: 1 if d == name else int(d.rsplit("_", 1)[1]))


def run(a: str, b: str, fs: list[str]) -> list[str]:
    """Fingers fs in parallel between nodes a and b: a, f1, b, f2, a, ..."""
    out = [a]
    for i, f in enumerate(fs):
        out += [f, b if i % 2 == 0 else a]
    return out


def _pad(n: list[str], p: list[str]) -> tuple[list[str], list[str]]:
    k = max(len(n), len(p))
    return n + ["."] * (k - len(n)), p + ["."] * (k - len(p))


def _alone(row: str, items: list[str]) -> tuple[list[str], list[str]]:
    empty = ["."] * len(items)
    return (items, empty) if row == "n" else (empty, items)


SPLIT_P_MAX = 0.465     # a split column's p gate: licon.9 + psdm.5a to its upper contact (gen/layout.py)


def compose(cell: str, cdl: Path | None = None) -> dict[str, tuple[list[str], list[str]]]:
    """name -> (n row, p row) of every run of `cell`, from its CDL."""
    cdl = Path(cdl) if cdl else flow.cdl_path(cell)
    sub = parse_cdl(cdl, cell)
    devs = sub.devices
    where = f"{cell}/chains"

    def F(name: str) -> list[str]:
        f = fingers(devs, name)
        if not f:
            raise TosError(where, f"no device {name} in {cdl}: the runs of gen/ecff_chains.py name the "
                                  "netlist's devices; edit them for the new topology")
        return f

    def one(name: str) -> str:
        f = F(name)
        if len(f) != 1:
            raise TosError(where, f"{name} is drawn in {len(f)} fingers {f}: its run in gen/ecff_chains.py "
                                  "holds one; extend it")
        return f[0]

    C: dict[str, tuple[list[str], list[str]]] = {}

    def bank(key: str, an: str, bn: str, ap: str, bp: str, nf: list[str], pf: list[str]) -> None:
        """Devices in parallel, n fingers nf between an and bn, p fingers pf between ap and bp: n and p
        fingers side by side, one column where their gates are one net or the p fits a split
        column, else two columns each over '=' (the other row's diffusion passing under); the
        fingers one row has more form a run of their own."""
        n, p = [an], [ap]
        xn, xp = an, ap
        pairs = list(zip(nf, pf))
        for d_n, d_p in pairs:
            yn, yp = (bn if xn == an else an), (bp if xp == ap else ap)
            if devs[d_n].g == devs[d_p].g or devs[d_p].w <= SPLIT_P_MAX + 1e-9:
                n += [d_n, yn]
                p += [d_p, yp]
            else:
                n += [d_n, "=", yn]
                p += ["=", d_p, yp]
            xn, xp = yn, yp
        C[key] = (n, p)
        for row, rest, a, b in (("n", nf[len(pairs):], an, bn), ("p", pf[len(pairs):], ap, bp)):
            if rest:
                C[f"{key}_{row}"] = _alone(row, run(a, b, rest))

    def gates(*names: str) -> list[str]:
        return [f for nm in names for f in F(nm)]

    # inverters and the NOR lb_cb = !(CLK | SCB) (n in parallel, p in series)
    for nm, out in (("CK", "clkb"), ("UP", "updb"), ("SA", "scab"), ("TS", "testb"), ("CP", "capb")):
        bank(nm, "VGND", out, "VPWR", out, F("XMN" + nm), F("XMP" + nm))
    C["NOR"] = (["VGND", one("XMNG1"), "lb_cb", one("XMNG2"), "VGND"],
                ["VPWR", one("XMPG1"), "pg1", one("XMPG2"), "lb_cb"])
    # PH2: D's transmission gate; feedback (clocked inverter) and forward inverter
    bank("PH2_TG", "D", "ph2_x", "D", "ph2_x", F("XMN2T"), F("XMP2T"))
    bank("PH2_F", "VGND", "ph2_xb", "VPWR", "ph2_xb", F("XMN2F"), F("XMP2F"))
    C["PH2_B"] = (["ph2_x", one("XMN2B2"), "n2b1", one("XMN2B1"), "VGND"],
                  ["ph2_x", one("XMP2B2"), "p2b1", one("XMP2B1"), "VPWR"])
    # PH1: UPDATE port (clocked inverter from SO), transmission gate, feedback, forward inverter
    C["PH1_U"] = (["VGND", one("XMN1U1"), "n1u1", one("XMN1U2"), "ph1_x"],
                  ["VPWR", one("XMP1U1"), "p1u1", one("XMP1U2"), "ph1_x"])
    bank("PH1_TG", "ph2_xb", "ph1_x", "ph2_xb", "ph1_x", F("XMN1T"), F("XMP1T"))
    C["PH1_FB"] = (["ph1_x", one("XMN1B3"), "n1b2", one("XMN1B2"), "n1b1", one("XMN1B1"), "VGND", one("XMN1F"), "ph1_xb"],
                   ["ph1_x", one("XMP1B3"), "p1b2", one("XMP1B2"), "p1b1", one("XMP1B1"), "VPWR", one("XMP1F"), "ph1_xb"])
    # LA: SI's transmission gate; feedback (n: scab, la_g, la_xb; p: lb_cb || CAPTURE, SCA, la_xb)
    # and forward inverter; D port: n stack CAPTURE then lb_cb, p on la_g; la_g = CAPTURE ? CLK : 1
    bank("LA_SI", "SI", "la_x", "SI", "la_x", F("XMNAT1"), F("XMPAT1"))
    C["LA_FB"] = ([".", ".", "la_x", one("XMNAB3"), "nab2", one("XMNAB2"), "nab1", one("XMNAB1"), "VGND"],
                  ["pab2", one("XMPAB4"), "la_x", one("XMPAB3"), "pab2", one("XMPAB2"), "pab1", one("XMPAB1"), "VPWR"])
    bank("LA_F", "VGND", "la_xb", "VPWR", "la_xb", F("XMNAF"), F("XMPAF"))
    nat2 = F("XMNAT2")
    n = run("D", "nat2", nat2) if len(nat2) % 2 else run("nat2", "D", nat2)     # ends at nat2
    C["LA_DN"] = _alone("n", n + [one("XMNAT3"), "la_x"])
    C["LA_DP"] = _alone("p", run("la_x", "D", F("XMPAT2")))
    bank("LA_G", "CLK", "la_g", "CLK", "la_g", F("XMNGG"), F("XMPGG"))
    C["LA_G"] = (C["LA_G"][0] + [".", "."], C["LA_G"][1] + [one("XMPGU"), "VPWR"])
    # LB: transmission gate (n on CLK and SCB, p on lb_cb), feedback, SO's inverter
    bank("LB_TG", "la_xb", "lb_x", "la_xb", "lb_x", gates("XMNBT", "XMNBS"), F("XMPBT"))
    C["LB_FB"] = (["lb_x", one("XMNBB2"), "nbb1", one("XMNBB1"), "VGND", ".", "VGND", one("XMNBF"), "SO"],
                  ["lb_x", one("XMPBB3"), "pbb2", one("XMPBB2"), "pbb1", one("XMPBB1"), "VPWR", one("XMPBF"), "SO"])
    # C-element: O2 (lb_x) and the TEST bypass (n TEST, p testb) between the rails and cna/cpa, O1
    # (ph1_x) between cna/cpa and Q
    bank("C_O2", "VGND", "cna", "VPWR", "cpa", gates("XMNC2", "XMNCT"), gates("XMPC2", "XMPCT"))
    bank("C_O1", "Q", "cna", "Q", "cpa", F("XMNC1"), F("XMPC1"))
    # keeper: Q's pull-down (cxb) to nk2, then O1's nfet, or O2's and !TEST's in series, to VGND;
    # Q's pull-up on cxb; cxb = !Q
    C["K"] = (["Q", one("XMNK2"), "nk2", one("XMNK3"), "VGND", one("XMNK1"), "cxb"],
              ["Q", one("XMPK2"), "VPWR", ".", "VPWR", one("XMPK1"), "cxb"])
    C["K45"] = _alone("n", ["nk2", one("XMNK4"), "nk4", one("XMNK5"), "VGND"])
    placed = {t for n_, p_ in C.values() for t in n_ + p_}
    missing = sorted(set(devs) - placed)
    if missing:
        raise TosError(where, f"devices in no run: {', '.join(missing)}; edit gen/ecff_chains.py for the new topology")
    return {k: (_shared(v[0], devs, "n"), _shared(v[1], devs, "p")) for k, v in C.items()}


def _shared(row: list[str], devs, kind: str) -> list[str]:
    """A contact between two gates of a run becomes '~' (shared diffusion, no contact) where its net
    is the source or drain of exactly those two devices and of nothing else, and no device's gate."""
    from .maze import RAILS
    out = list(row)
    gate_nets = {dv.g for dv in devs.values()}
    for i in range(1, len(row) - 1):
        net, a, b = row[i], row[i - 1], row[i + 1]
        if net in devs or net in RAILS or net in ("~", ".", "=", "|") or a not in devs or b not in devs:
            continue
        users = [d for d, dv in devs.items() if net in (dv.d, dv.s)]
        if sorted(users) == sorted({a, b}) and net not in gate_nets and not net[:1].isupper():
            out[i] = "~"
    return out


def chains_text(cell: str, cdl: Path | None = None) -> str:
    from .order import _q
    C = compose(cell, cdl)
    rows = {"n": [], "p": []}
    for i, (n, p) in enumerate(C.values()):
        if i:
            rows["n"].append("|")
            rows["p"].append("|")
        rows["n"] += n
        rows["p"] += p
    head = (f"# Diffusion chains of {cell}: runs of columns between '|' breaks, composed from\n"
            f"# cells/{cell}/{cell}.cdl by python -m tolerant_sizer.gen.ecff_chains {cell} (the runs and\n"
            f"# why: see that module). make order CELL={cell} orders and flips them.\n")
    return head + "".join(f"{r}: [" + ", ".join(_q(t) for t in rows[r]) + "]\n" for r in "np")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="tolerant_sizer.gen.ecff_chains", description=__doc__.splitlines()[0])
    ap.add_argument("cell", choices=CELLS)
    ap.add_argument("--out", type=Path, help="write here (default: print)")
    a = ap.parse_args(argv)
    try:
        text = chains_text(a.cell)
        if a.out:
            from .placement import load_placement
            write_text_atomic(a.out, text)
            load_placement(a.out, parse_cdl(flow.cdl_path(a.cell), a.cell))   # the chains check as placements do
        else:
            sys.stdout.write(text)
    except TosError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
