"""Low-Vt devices drawn by the generator, proven on a real layout: tos_cel2i_1 with its C-element
stacks made lvt (the paper's stacks), derived at run time from the committed CDL and placement,
generated, and signed off with the library's own checks (Magic full DRC between kit taps, netgen
LVS against the lvt CDL, our pin access, abutment DRC). Everything is written under build/."""
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from tolerant_sizer import flow, tech
from tolerant_sizer.errors import TosError
from tolerant_sizer.gen.cdl import KIT_DEVICES, LVT, LVT_MIN_L, parse_cdl
from tolerant_sizer.gen.emit import component, write_gds
from tolerant_sizer.gen.layout import build, w_max
from tolerant_sizer.gen.placement import load_placement
from tolerant_sizer.verify import netgen
from tolerant_sizer.verify.tool import require

CELL = "tos_cel2i_1"
# one folder per pytest-xdist worker: each worker builds the module fixture itself, and a shared
# folder would be cleared under another worker's feet
WORK = flow.BUILD / "test_lvt" / os.environ.get("PYTEST_XDIST_WORKER", "main")
LVT_MODEL = {KIT_DEVICES[m]: m for m in LVT}      # kind -> the kit's lvt model


def stack_devices() -> list[str]:
    """The C-element stack: the devices gated by the C-element's inputs (cell.yaml)."""
    inputs = set(flow.cell_def(CELL)["outputs"]["Y"]["celement"]["inputs"])
    sub = parse_cdl(flow.cdl_path(CELL), CELL)
    return [d.name for d in sub.devices.values() if d.g in inputs]


def lvt_cdl(out: Path, devices: list[str], clamp: bool = True) -> Path:
    """The committed CDL with `devices` rewritten to the kit's lvt model of their kind at the
    library's lvt length; `clamp`: widths cut to what the generator's lvt rows hold."""
    sub = parse_cdl(flow.cdl_path(CELL), CELL)
    lines = flow.cdl_path(CELL).read_text().splitlines()
    for name in devices:
        dv = sub.devices[name]
        tok = lines[dv.line - 1].split()
        assert tok[0] == name
        tok[5] = LVT_MODEL[dv.kind]
        w = min(dv.w, w_max(dv.kind, lvt=True)) if clamp else dv.w
        tok = [f"w={w:g}" if t.startswith("w=") else f"l={LVT_MIN_L:g}" if t.startswith("l=") else t
               for t in tok]
        lines[dv.line - 1] = " ".join(tok)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def generate(cdl: Path):
    sub = parse_cdl(cdl, CELL)
    return build(sub, load_placement(flow.cell_dir(CELL) / "placement.yaml", sub))


@pytest.fixture(scope="module")
def variant():
    """(CDL, geometry, GDS) of the lvt variant."""
    if WORK.exists():
        shutil.rmtree(WORK)
    cdl = lvt_cdl(WORK / f"{CELL}.cdl", stack_devices())
    g = generate(cdl)
    gds = write_gds(component(g), WORK / f"{CELL}.gds")
    return cdl, g, gds


def test_variant_is_the_stack_in_lvt(variant):
    cdl, _, _ = variant
    sub = parse_cdl(cdl, CELL)
    stack = stack_devices()
    assert sorted(stack) == ["XMNA", "XMNB", "XMPA", "XMPB"]
    for dv in sub.devices.values():
        assert (dv.model in LVT) == (dv.name in stack), dv.name
        if dv.model in LVT:
            assert dv.l == LVT_MIN_L and dv.w <= w_max(dv.kind, lvt=True)


def test_lvtn_and_hvtp_as_drawn(variant):
    """lvtn encloses the stack; the hvtp band is cut around it (lvtn.9) and stays whole at the
    cell's edges; the committed cell draws neither lvtn nor a cut."""
    _, g, _ = variant
    lv = [r for r in g.rects if r.layer == "lvtn"]
    hv = sorted((r for r in g.rects if r.layer == "hvtp"), key=lambda r: r.x0)
    assert lv and len(hv) == 2
    assert hv[0].x0 == 0 and hv[-1].x1 == g.width
    for h in hv:
        assert h.x1 - h.x0 >= tech.rules.hvtp.width
    for r in lv:
        for h in hv:
            assert r.x0 - h.x1 >= tech.rules.lvtn.hvtp_space - 1e-9 or h.x0 - r.x1 >= tech.rules.lvtn.hvtp_space - 1e-9
    src = (flow.LAYOUT_DIR / f"{CELL}.py").read_text()
    assert "'lvtn'" not in src and len(re.findall(r"\('hvtp'", src)) == 1
    committed = flow.load_layout_module(CELL).WIDTH
    print(f"\n{CELL}: committed {committed / tech.SITE_W:.0f} sites ({committed} um), "
          f"lvt stack {g.width / tech.SITE_W:.0f} sites ({g.width} um)")


def test_variant_signs_off(variant):
    """Magic full DRC between kit taps 0, LVS match without property errors against the lvt CDL
    (so Magic extracts the lvt models), our pin access, abutment DRC 0."""
    require("magic", "netgen")               # missing: the test fails, naming what to install
    cdl, _, gds = variant
    work = WORK / "signoff"
    s = flow.signoff(CELL, gds=gds, cdl=cdl, workdir=work, steps=("drc", "lvs", "access", "abut"))
    assert s.drc == 0, f"DRC: {s.drc} {s.drc_rules}"
    r = netgen.parse_report(work / "lvs" / f"{CELL}.lvs.txt")
    assert r.match_uniquely and not r.property_errors and r.ok and s.lvs_ok, f"LVS: {r.summary} ({r.report})"
    assert s.access and min(s.access.values()) >= 2, f"pin access: {s.access}"
    assert s.abut_drc == 0, f"abutment DRC: {s.abut_drc} (build/test_lvt/signoff/abut)"
    # what Magic extracted: the four stack devices as lvt, the rest as before
    models = re.findall(r"^X\S+(?:\s+\S+){4}\s+(sky130_fd_pr__\w+)", (work / "ext" / f"{CELL}.spice").read_text(), re.M)
    assert sorted(m for m in models if m in LVT) == sorted(list(LVT_MODEL.values()) * 2)
    assert sorted(m for m in models if m not in LVT) == ["sky130_fd_pr__nfet_01v8"] * 3 + ["sky130_fd_pr__pfet_01v8_hvt"] * 3
    print(f"\nDRC {s.drc}, LVS {s.lvs_summary}, access {s.access}, abutment DRC {s.abut_drc}")


def test_abutment_second_opinion_klayout(variant):
    """Magic checks lvtn and hvtp only through the devices it derives; the kit's KLayout deck checks
    the drawn layers (lvtn.1a, lvtn.2, hvtp.1, hvtp.2): nothing on the abutment composite."""
    require("magic", "netgen", "klayout")    # missing: the test fails, naming what to install
    from tolerant_sizer.verify import abut, klayout_deck
    _, _, gds = variant
    comp = WORK / "klayout" / "abut.gds"
    top = abut.compose_abutment(gds, CELL, comp)
    r = klayout_deck.run_deck(comp, top, WORK / "klayout")
    assert "lvtn.2" in klayout_deck.deck_rules(klayout_deck.deck_path())["FEOL"]
    assert not r.not_run, f"sections that did not run: {r.not_run} ({r.log})"
    assert r.count == 0, f"KLayout: {r.items} ({r.report})"


def test_wide_lvt_pfet_refused():
    """The committed stack widths (p 1.0 um) in lvt do not fit: an lvt p gate keeps lvtn.9 + lvtn.4b
    from the VPWR edge, where the row above brings its hvtp."""
    cdl = lvt_cdl(WORK / "wide" / f"{CELL}.cdl", stack_devices(), clamp=False)
    with pytest.raises(TosError, match=rf"{CELL}/layout: XMP[AB]: w=1.0 exceeds the p-row height for lvt devices, "
                                       rf"{w_max('p', lvt=True)} um"):
        generate(cdl)


def test_lvt_gate_sharing_a_column_with_an_hvt_gate_refused():
    """An lvt nfet under an hvt pfet in one column: the hvtp cut would take the pfet's hvtp."""
    cdl = lvt_cdl(WORK / "nonly" / f"{CELL}.cdl", [d for d in stack_devices() if d.startswith("XMN")])
    with pytest.raises(TosError, match=rf"{CELL}/layout: column \d+ .*lvt gate and a gate of another Vt share"):
        generate(cdl)


def test_vpwr_margin_is_needed(variant, monkeypatch):
    """Planted fault: lvt p gates hung from the ordinary row top (2.485 um) instead of lvtn.9 +
    lvtn.4b below the VPWR edge. The generator's own check refuses it; drawn anyway, Magic's
    abutment DRC finds lvtn.9 against the hvt pfets of the row above."""
    require("magic", "netgen")               # missing: the test fails, naming what to install
    from tolerant_sizer.gen import layout
    cdl, _, _ = variant
    monkeypatch.setattr(layout, "PDIFF_TOP_LVT", layout.F.pdiff_top)
    with pytest.raises(TosError, match="too near the cell's bottom/top edge"):
        generate(cdl)
    monkeypatch.setattr(layout, "_check_vt", lambda *a: None)
    gds = write_gds(component(generate(cdl)), WORK / "fault" / f"{CELL}.gds")
    s = flow.signoff(CELL, gds=gds, cdl=cdl, workdir=WORK / "fault", steps=("abut",))
    text = next((WORK / "fault" / "abut").glob("*.drc.txt")).read_text()
    assert s.abut_drc > 0 and "(lvtn.9)" in text, s.abut_drc
