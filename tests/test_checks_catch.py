"""The checks catch deliberately broken copies of a clean cell (each test fails if its check misses)."""
from __future__ import annotations

import pytest

from tolerant_sizer import flow
from tolerant_sizer.gen.emit import component_from, write_gds
from tolerant_sizer.tech import grid, rules
from tolerant_sizer.verify import magic, netgen

CELL = "tos_maj3_1"
WORK = flow.BUILD / "test_checks_catch"


def _broken(name: str, rects, labels):
    gds = write_gds(component_from(CELL, rects, labels), WORK / name / f"{CELL}.gds")
    return gds


def _lvs(gds, name):
    spice = magic.extract_lvs(gds, CELL, WORK / name / "ext")
    return netgen.lvs(spice, flow.reference_cdl(CELL, WORK / name), CELL, WORK / name / "lvs")


def test_clean_copy_passes_drc_and_lvs():
    mod = flow.load_layout_module(CELL)
    gds = _broken("clean", mod.RECTS, mod.LABELS)
    assert magic.drc(gds, CELL, WORK / "clean" / "drc").count == 0
    assert _lvs(gds, "clean").ok


@pytest.mark.brief("damaged_spacing", subject=CELL)
def test_li1_spacing_below_rule_is_caught_by_drc():
    mod = flow.load_layout_module(CELL)
    # the output pin's widest li1 strip, and a li1 square one grid step closer than li.3 beside it
    x_rects = [r for r in mod.RECTS if r[0] == "li1_pin"]
    lab = next(lb for lb in mod.LABELS if lb[1] == "X")
    strip = next(r for r in x_rects if r[1] <= lab[2] <= r[3] and r[2] <= lab[3] <= r[4])
    gap = round(rules.li.space - grid.manufacturing, 4)
    y = lab[3]
    extra = ("li1", round(strip[3] + gap, 4), round(y - 0.085, 4), round(strip[3] + gap + 0.17, 4), round(y + 0.085, 4))
    gds = _broken("li1_space", list(mod.RECTS) + [extra], mod.LABELS)
    r = magic.drc(gds, CELL, WORK / "li1_space" / "drc")
    assert r.count > 0
    assert any("li.3" in why for why, _ in r.errors), [why for why, _ in r.errors]


@pytest.mark.brief("damaged_contact", subject=CELL)
def test_removed_gate_contact_is_caught_by_lvs():
    mod = flow.load_layout_module(CELL)
    pads = [r for r in mod.RECTS if r[0] == "poly"]
    gate_licons = [r for r in mod.RECTS if r[0] == "licon1"
                   and any(p[1] <= r[1] and r[3] <= p[3] and p[2] <= r[2] and r[4] <= p[4] for p in pads)]
    assert gate_licons
    rects = [r for r in mod.RECTS if r != gate_licons[0]]
    r = _lvs(_broken("no_gate_contact", rects, mod.LABELS), "no_gate_contact")
    assert not r.ok


def test_pin_label_on_wrong_net_is_caught_by_lvs():
    mod = flow.load_layout_module(CELL)
    b = next(lb for lb in mod.LABELS if lb[1] == "B")
    labels = [(lb[0], lb[1], b[2], b[3]) if lb[1] == "A" else lb for lb in mod.LABELS]
    r = _lvs(_broken("label_wrong_net", mod.RECTS, labels), "label_wrong_net")
    assert not r.ok
