"""Datasheet view: library/datasheets/<cell>.pdf, one A4 page (matplotlib), from the cell's
cell.yaml (pins, function), its GDS (picture rendered with the klayout module, area) and the tt
and ss Liberty files (capacitance, delays, transitions, constraints, leakage, energy).

Figures are read from the files, never typed in; what is not measured yet says so. Table values
are at one point of each table (verilog.spec_value: the point of the Verilog view's delays; constraints at the middle of the vio_3_3_1 tables). Never runs a tool.
"""
from __future__ import annotations

import io
import re
import tempfile
from pathlib import Path

import yaml

from .. import ROOT, tech
from ..atomic import write_bytes_atomic
from ..errors import TosError
from ..sim.characterize import expr_text, load_logic
from .liberty import read_liberty
from .verilog import spec_value

ACTIVITY = 0.25          # output transitions per clock cycle of the energy figure
HARDENING = ROOT / "library" / "reports" / "hardening.md"
SIZING = ROOT / "library" / "reports" / "sizing"
# name, colour, dither (0 solid, 1 hollow, 5 hatched), frame width
STYLE = (("nwell", 0xe8eeff, 0, 1), ("diff", 0x6ec06e, 0, 1), ("tap", 0x2f7a2f, 0, 1),
         ("poly", 0xd84040, 0, 1), ("li1", 0x6a6aff, 5, 1), ("licon1", 0x101010, 0, 1),
         ("met1", 0x1030a0, 1, 2), ("mcon", 0x101010, 0, 1), ("prboundary", 0x000000, 1, 1))


def render_layout(gds: Path, cell: str, png: Path, width: int = 1400, height: int = 560) -> Path:
    """PNG of the cell's layout (layers from tech.LAYER, our colours)."""
    import klayout.lay as lay
    lv = lay.LayoutView()
    lv.set_config("background-color", "#ffffff")
    lv.set_config("grid-visible", "false")
    lv.load_layout(str(gds), False)
    if lv.active_cellview().layout().cell(cell) is None:
        raise TosError(f"{cell}/datasheet", f"no cell {cell} in {gds}")
    lv.select_cell(lv.active_cellview().layout().cell(cell).cell_index(), 0)
    lv.clear_layers()
    for name, col, dither, w in STYLE:
        layer, dt = getattr(tech.LAYER, name)
        lp = lay.LayerPropertiesNode()
        lp.source = f"{layer}/{dt}@1"
        lp.fill_color = lp.frame_color = col
        lp.dither_pattern, lp.width = dither, w
        lv.insert_layer(lv.end_layers(), lp)
    lv.max_hier()
    lv.zoom_fit()
    lv.save_image(str(png), width, height)
    return png


def _function_lines(cell: str) -> list[str]:
    lg = load_logic(cell)
    lines = []
    if lg.kind in ("comb", "celement"):
        ins = lg.inputs
        lines.append("  ".join(ins) + "  |  " + "  ".join(lg.outputs))
        from itertools import product
        for vals in product((0, 1), repeat=len(ins)):
            env = dict(zip(ins, vals))
            st = lg.settle({s: None for s in lg.states}, env)
            o = lg.out(st, env)
            lines.append("  ".join(str(v) for v in vals) + "  |  "
                         + "  ".join("hold" if o[x] is None else str(o[x]) for x in lg.outputs))
        for o, t in lg.outexpr.items():
            if o in lg.liberty.get("functions", {}):
                lines.append(f"{o} = {lg.liberty['functions'][o]}")
        return lines
    for s, pairs in lg.texts.items():
        if isinstance(pairs, list):
            lines.append(f"{s} <- " + "; ".join(f"{d} while {e}" for e, d in pairs))
    for o, t in lg.outexpr.items():
        lines.append(f"{o} = {expr_text(t)}")
    for m, st in lg.modes.items():
        if st:
            lines.append(f"mode {m}: " + " ".join(f"{p}={v}" for p, v in st.items()))
    return lines


def _arcs(lib, cell: str) -> list[dict]:
    c = lib.one("cell", cell)
    out = []
    for pin in c.find("pin"):
        for t in pin.find("timing"):
            typ = t.attrs["timing_type"]
            if typ == "min_pulse_width":
                continue   # _mpw
            e = {"pin": pin.args[0], "related": t.attrs["related_pin"], "type": typ}
            if typ.startswith(("setup", "hold")):
                n = len(t.index("rise_constraint", 1)) // 2
                e["rise"] = t.table("rise_constraint")[n][n]
                e["fall"] = t.table("fall_constraint")[n][n]
            else:
                for nm in ("rise", "fall"):
                    if t.find(f"cell_{nm}"):
                        e[f"d_{nm}"], e["slew"], e["load"] = spec_value(t, f"cell_{nm}")
                        e[f"t_{nm}"] = spec_value(t, f"{nm}_transition")[0]
            out.append(e)
    return out


def _energy(lib, cell: str, vdd: float) -> list[tuple[str, float]]:
    """Energy per output cycle (rise + fall) from VPWR at the table point, pJ: the two
    internal-power entries plus C_load * VDD^2 (the Liberty split half of it off each edge)."""
    c = lib.one("cell", cell)
    out = []
    for pin in c.find("pin"):
        for ip in pin.find("internal_power"):
            if "related_pin" not in ip.attrs or not ip.find("rise_power") or not ip.find("fall_power"):
                continue
            if len(ip.index("rise_power", 1)) == 0 or "index_2" not in ip.one("rise_power").attrs:
                continue
            rp, _, load = spec_value(ip, "rise_power")
            e = rp + spec_value(ip, "fall_power")[0] + load * vdd * vdd
            out.append((f"{ip.attrs['related_pin']}->{pin.args[0]}", e))
    return out


def _clock_pin_energy(lib, cell: str, clock: str) -> float | None:
    """Energy (pJ) of one rise and one fall of `clock` with no output change (input pin power,
    at the table's slew point)."""
    pg = lib.one("cell", cell).find("pin", clock)
    if not pg:
        return None
    ips = [ip for ip in pg[0].find("internal_power") if ip.find("rise_power") and ip.find("fall_power")]
    if not ips:
        return None
    v = [float(ips[0].table(f"{nm}_power").ravel()[min(2, ips[0].table(f"{nm}_power").size - 1)])
         for nm in ("rise", "fall")]
    return sum(v)


def cycle_energy(lib, cell: str, lg, vdd: float) -> tuple[float, str] | None:
    """Energy per clock cycle (pJ) at output activity ACTIVITY and how it was formed:
    gates: ACTIVITY x the mean over arcs of (E_rise + E_fall) / 2; clocked cells: the clock's own
    rise + fall (input pin power) plus ACTIVITY x (E_rise + E_fall) / 2 of its clock -> output arc."""
    en = _energy(lib, cell, vdd)
    if not en:
        return None
    clocks = [c for c in lg.clocks if any(n.startswith(f"{c}->") for n, _ in en)]
    if not clocks:
        e = ACTIVITY * sum(x for _, x in en) / len(en) / 2
        return e, f"{ACTIVITY} x mean over {len(en)} arcs of (E_rise + E_fall) / 2"
    c = clocks[0]
    arc = [x for n, x in en if n.startswith(f"{c}->")]
    clk = _clock_pin_energy(lib, cell, c)
    if clk is None:
        return None
    return clk + ACTIVITY * arc[0] / 2, f"{c} rise + fall ({clk * 1e3:.1f} fJ) + {ACTIVITY} x (E_rise + E_fall) / 2 of {c}->output"


def hardening_lines(cell: str, path: Path = HARDENING) -> list[str] | None:
    """The charge-injection summary of `cell` from `make harden`'s report (None: not in it)."""
    if not Path(path).is_file():
        return None
    got = []
    for ln in Path(path).read_text().splitlines():
        m = re.match(rf"- \*\*{re.escape(cell)} (\w+)\*\*: (.*)", ln)
        if m:
            got.append(f"{m.group(1)}: {m.group(2)}")
    return got or None


def _mpw(lib, cell: str) -> list[str]:
    """'pin high/low' min pulse widths at the middle of the constraint table (ns)."""
    out = []
    for pin in lib.one("cell", cell).find("pin"):
        for t in pin.find("timing"):
            if t.attrs.get("timing_type") != "min_pulse_width":
                continue
            for nm, lv in (("rise_constraint", "high"), ("fall_constraint", "low")):
                if t.find(nm):
                    v = t.table(nm).ravel()
                    out.append((f"{pin.args[0]} {lv}", float(v[len(v) // 2])))
    return out


def _f(x, unit_scale=1.0, fmt="{:.1f}"):
    return "-" if x is None else fmt.format(x * unit_scale)


def write_datasheet(cell: str, liberties: dict[str, Path], gds: Path | None, out: Path) -> Path:
    """One-page PDF for `cell`; liberties: corner name ('tt', 'ss') -> Liberty path."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    libs = {k: read_liberty(p) for k, p in liberties.items()}
    for k, lib in libs.items():
        if not lib.find("cell", cell):
            raise TosError(str(liberties[k]), f"no cell {cell}")
    desc = yaml.safe_load((ROOT / "cells" / cell / "cell.yaml").read_text()).get("description", "")
    lg = load_logic(cell)
    corners = list(libs)
    vdd = {k: float(libs[k].one("operating_conditions").attrs["voltage"]) for k in corners}

    # the PDF's 14 core fonts: small files, and the page's text is plain text in the PDF
    with matplotlib.rc_context({"pdf.use14corefonts": True, "font.family": "sans-serif",
                                "font.sans-serif": ["Helvetica"], "font.monospace": ["Courier"]}):
        return _page(cell, libs, gds, Path(out), desc, lg, corners, vdd, plt)


def _page(cell, libs, gds, out, desc, lg, corners, vdd, plt) -> Path:
    fig = plt.figure(figsize=(8.27, 11.69))
    fig.text(0.06, 0.965, cell, fontsize=18, weight="bold")
    fig.text(0.06, 0.945, desc, fontsize=9)
    tt = libs[corners[0]].one("cell", cell)
    y = 0.925
    if gds is not None:
        from .lef import read_cell
        cs = read_cell(gds, cell)
        width = cs.outline.width() * cs.dbu
        fig.text(0.06, y, f"Width {width:.2f} um = {width / tech.SITE_W:.0f} sites of {tech.SITE_W} um, "
                          f"height {tech.CELL_H} um, area {float(tt.attrs.get('area', width * tech.CELL_H)):.2f} um^2",
                 fontsize=9)
        with tempfile.TemporaryDirectory() as td:
            png = render_layout(gds, cell, Path(td) / f"{cell}.png")
            img = plt.imread(str(png))
        ax = fig.add_axes([0.06, 0.72, 0.88, 0.18])
        ax.imshow(img)
        ax.set_axis_off()
        ax.set_title("layout (nwell, diff, tap, poly, licon, li1, mcon, met1 outlines)", fontsize=7, pad=2)
    else:
        fig.text(0.06, y, "No layout yet: no width, area or picture (timing from the CDL netlist).", fontsize=9,
                 color="darkred")
    # pins
    rows = []
    for p in sorted(lg.ports):
        d = lg.ports[p]
        caps = []
        for k in corners:
            pg = libs[k].one("cell", cell).find("pin", p)
            caps.append(float(pg[0].attrs["capacitance"]) * 1e3 if pg and "capacitance" in pg[0].attrs else None)
        rows.append([p, d] + [_f(c, 1, "{:.2f}") for c in caps])
    ax = fig.add_axes([0.06, 0.50, 0.40, 0.19])
    ax.set_axis_off()
    tb = ax.table(cellText=rows, colLabels=["pin", "direction"] + [f"C {k} (fF)" for k in corners],
                  loc="upper left", cellLoc="left")
    tb.auto_set_font_size(False)
    tb.set_fontsize(7)
    ax.set_title("pins", fontsize=9, loc="left")
    # function
    fl = _function_lines(cell)
    fig.text(0.52, 0.69, "function", fontsize=9)
    fig.text(0.52, 0.685, "\n".join(fl[:24]), fontsize=6.5, family="monospace", va="top")
    # timing
    arcs = {k: _arcs(libs[k], cell) for k in corners}
    rows = []
    first = arcs[corners[0]]
    for i, a in enumerate(first):
        if a["type"].startswith(("setup", "hold")):
            continue
        r = [f"{a['related']}->{a['pin']}", a["type"].replace("combinational", "comb")]
        for k in corners:
            b = arcs[k][i]
            r += [f"{_f(b.get('d_rise'), 1e3, '{:.0f}')}/{_f(b.get('d_fall'), 1e3, '{:.0f}')}",
                  f"{_f(b.get('t_rise'), 1e3, '{:.0f}')}/{_f(b.get('t_fall'), 1e3, '{:.0f}')}"]
        rows.append(r)
    y0 = 0.47
    if rows:
        a0 = next(a for a in first if "slew" in a)
        ax = fig.add_axes([0.06, y0 - 0.015 * (len(rows) + 2), 0.88, 0.015 * (len(rows) + 1)])
        ax.set_axis_off()
        cols = ["arc", "type"] + [x for k in corners for x in (f"delay {k} r/f (ps)", f"transition {k} r/f (ps)")]
        tb = ax.table(cellText=rows, colLabels=cols, loc="upper left", cellLoc="left")
        tb.auto_set_font_size(False)
        tb.set_fontsize(7)
        ax.set_title(f"delays at input slew {a0['slew'] * 1e3:.0f} ps, load {a0['load'] * 1e3:.2f} fF "
                     "(50 % to 50 %; transition 20-80 %)", fontsize=9, loc="left")
        y0 -= 0.015 * (len(rows) + 2) + 0.03
    cons = [(i, a) for i, a in enumerate(first) if a["type"].startswith(("setup", "hold"))]
    if cons:
        rows = [[f"{a['pin']} vs {a['related']}", a["type"]]
                + [f"{arcs[k][i]['rise'] * 1e3:.0f}/{arcs[k][i]['fall'] * 1e3:.0f}" for k in corners]
                for i, a in cons]
        ax = fig.add_axes([0.06, y0 - 0.015 * (len(rows) + 1), 0.88, 0.015 * (len(rows) + 1)])
        ax.set_axis_off()
        tb = ax.table(cellText=rows, colLabels=["data vs clock", "check"] + [f"{k} data r/f (ps)" for k in corners],
                      loc="upper left", cellLoc="left")
        tb.auto_set_font_size(False)
        tb.set_fontsize(7)
        ax.set_title("setup / hold (middle of the vio_3_3_1 table: clock and data slew 0.5 ns; "
                     "10 % push-out)", fontsize=9, loc="left")
        y0 -= 0.015 * (len(rows) + 2) + 0.03
    # leakage and energy
    lines = []
    mp = {k: dict(_mpw(libs[k], cell)) for k in corners}
    if mp[corners[0]]:
        lines.append("min pulse width (clock slew at the table middle, ps): "
                     + "; ".join(f"{n} " + " / ".join(f"{k} {mp[k].get(n, float('nan')) * 1e3:.0f}" for k in corners)
                                 for n in mp[corners[0]]))
    for k in corners:
        c = libs[k].one("cell", cell)
        vals = [float(g.attrs["value"]) for g in c.find("leakage_power")]
        lines.append(f"leakage {k}: mean {float(c.attrs['cell_leakage_power']) * 1e3:.2f} pW "
                     f"(states {min(vals) * 1e3:.2f} to {max(vals) * 1e3:.2f} pW)")
    for k in corners:
        ce = cycle_energy(libs[k], cell, lg, vdd[k])
        if ce:
            lines.append(f"energy per cycle {k} at activity {ACTIVITY}: {ce[0] * 1e3:.2f} fJ ({ce[1]})")
    csv = SIZING / f"{cell}.csv"
    traj = csv.is_file()
    if not traj:
        lines.append("Sizing trajectory: not yet measured (no library/reports/sizing/" + cell + ".csv)")
    if lg.kind in ("sff", "ecff"):
        hl = hardening_lines(cell)
        lines += ([f"Charge injection ({HARDENING.name}): " + s_ for s_ in hl] if hl
                  else ["Charge injection (critical charge): not yet measured for " + cell])
    import textwrap
    lines = [w for ln in lines for w in textwrap.wrap(ln, 150, subsequent_indent="    ")]
    fig.text(0.06, max(y0, 0.20 if traj else 0.04), "\n".join(lines), fontsize=7, va="top")
    if traj:
        _trajectory(fig, csv)
    fig.text(0.06, 0.015, "Measured by tolerant_sizer (ngspice on "
             + ("the extracted R+C netlist" if gds is not None else "the CDL netlist")
             + "); corners: " + ", ".join(f"{k} {libs[k].args[0]}" for k in corners), fontsize=6)
    buf = io.BytesIO()
    try:
        # no CreationDate: the same Liberty and layout give the same bytes
        fig.savefig(buf, format="pdf", metadata={"Title": f"{cell} datasheet", "Creator": "tolerant_sizer",
                                                 "CreationDate": None})
    finally:
        plt.close(fig)
    write_bytes_atomic(out, buf.getvalue())
    return out


def _trajectory(fig, csv_path: Path) -> None:
    """The sizer's run: delay (and target) and energy against the step, from its CSV."""
    import csv
    rows = list(csv.DictReader(Path(csv_path).open()))
    n = [int(r["step"]) for r in rows if r["delay_ps"]]
    d = [float(r["delay_ps"]) for r in rows if r["delay_ps"]]
    e = [float(r["energy_fJ"]) for r in rows if r["delay_ps"]]
    ax = fig.add_axes([0.09, 0.05, 0.36, 0.11])
    ax.plot(n, d, "o-", ms=2)
    tg = [float(r["target_ps"]) for r in rows if r.get("target_ps")]
    if tg:
        ax.axhline(tg[0], color="r", ls="--", lw=1)
    ax.set_xlabel("sizing step", fontsize=7)
    ax.set_ylabel("delay (ps)", fontsize=7)
    ax.tick_params(labelsize=6)
    ax2 = fig.add_axes([0.56, 0.05, 0.36, 0.11])
    ax2.plot(n, e, "s-", ms=2, color="tab:green")
    ax2.set_xlabel("sizing step", fontsize=7)
    ax2.set_ylabel("energy (fJ)", fontsize=7)
    ax2.tick_params(labelsize=6)
    fig.text(0.06, 0.175, f"sizing trajectory ({Path(csv_path).name})", fontsize=8)


def pdf_pages(path: Path) -> int:
    """Number of pages of a PDF (its /Type /Page objects)."""
    import re
    data = Path(path).read_bytes()
    return len(re.findall(rb"/Type\s*/Page(?![s\w])", data))
