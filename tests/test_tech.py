"""tech/ holds the facts; these tests hold them to the kit's own files."""
from __future__ import annotations

import re

from tolerant_sizer import tech
from tolerant_sizer.gen.maze import li1_bands, m1_levels


def test_layer_numbers_match_the_kit():
    lyp = (tech.pdk_root() / f"libs.tech/klayout/tech/{tech.pdk_name()}.lyp").read_text()
    kit = {m.group(1): (int(m.group(2)), int(m.group(3)))
           for m in re.finditer(r"<name>(\S+) - (\d+)/(\d+)</name>", lyp)}
    for name, ld in vars(tech.LAYER).items():
        kname = tech.KIT_LAYER_NAME[name]
        assert kname in kit, f"{name}: the kit has no layer {kname}"
        assert kit[kname] == ld, f"{name} ({kname}): ours {ld}, kit {kit[kname]}"


def test_tracks_match_orfs_sky130hd():
    text = (tech.Path(__import__("os").environ["FLOW_HOME"]) / "platforms/sky130hd/make_tracks.tcl").read_text()
    for layer in ("li1", "met1"):
        m = re.search(rf"make_tracks {layer} -x_offset ([\d.]+) -x_pitch ([\d.]+) -y_offset ([\d.]+) -y_pitch ([\d.]+)", text)
        assert m, layer
        t = getattr(tech.grid.tracks, layer)
        assert (t.x_offset, t.x_pitch, t.y_offset, t.y_pitch) == tuple(float(g) for g in m.groups())


def test_site_matches_the_kit_lef():
    text = tech.kit_techlef().read_text()
    m = re.search(r"SITE unithd.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S)
    assert (float(m.group(1)), float(m.group(2))) == (tech.SITE_W, tech.CELL_H)


def test_grid_snapping():
    assert tech.snap(0.1234) == 0.125
    assert tech.on_grid(0.235) and not tech.on_grid(0.2351)
    for x in tech.met1_tracks(0, 5):
        assert tech.on_grid(x)


def test_frame_values_are_on_grid():
    f = tech.grid.frame
    vals = [f.ndiff_bottom, f.pdiff_top, f.poly_contact_y, *f.nwell, *f.nsdm, *f.psdm, *f.npc, *f.hvtp]
    vals += [v for band in vars(f.h_tracks).values() for v in band]
    assert all(tech.on_grid(v) for v in vals)


def test_router_levels_hold_mcons_on_met1_tracks():
    """The li1 levels h2..h4 each hold an mcon on a met1 track, and all levels keep li.3 apart."""
    bands, ys = li1_bands(), m1_levels()
    assert all(tech.on_grid(v) for b in bands for v in b) and all(tech.on_grid(y) for y in ys)
    h = tech.rules.mcon.size / 2
    for k in (2, 3, 4):
        assert bands[k][0] <= ys[k] - h + 1e-9 and ys[k] + h <= bands[k][1] + 1e-9
    for a, b in zip(bands, bands[1:]):
        assert b[0] - a[1] >= tech.rules.li.space - 1e-9


def test_vt_layers_are_checked_against_the_kit():
    """lvtn (125/44) and hvtp (78/44), which the generator draws for lvt and hvt devices, are in the
    layer map test_layer_numbers_match_the_kit holds to the kit's sky130A.lyp, and Magic reads the
    same numbers."""
    assert tech.LAYER.lvtn == (125, 44) and tech.KIT_LAYER_NAME["lvtn"] == "lvtn.drawing"
    assert tech.LAYER.hvtp == (78, 44) and tech.KIT_LAYER_NAME["hvtp"] == "hvtp.drawing"
    text = (tech.pdk_root() / f"libs.tech/magic/{tech.pdk_name()}.tech").read_text()
    for name, magic in (("lvtn", "LVTN"), ("hvtp", "HVTP")):
        m = re.search(rf"^\s*calma\s+{magic}\s+(\d+)\s+(\d+)\s*$", text, re.M)
        assert m and (int(m.group(1)), int(m.group(2))) == getattr(tech.LAYER, name), name


def _magic_rule(text: str, tag: str) -> float:
    """The value (um) of the one Magic DRC statement whose message ends in '(tag)'."""
    stmts = [s for s in re.sub(r"\\\s*\n", " ", text).splitlines() if f"({tag})\"" in s]
    assert len(stmts) == 1, (tag, stmts)
    nums = [int(n) for n in re.findall(r"\s(\d{3,})\s", stmts[0])]
    assert nums, stmts[0]
    return nums[0] / 1000


def test_vt_rules_match_magic():
    """Magic's full DRC checks the threshold layers on the devices it derives, as sums of the
    manual's rules: those sums must come out of tech/rules.yaml, and so must the lvtn it writes."""
    text = (tech.pdk_root() / f"libs.tech/magic/{tech.pdk_name()}.tech").read_text()
    lv, hv, r = tech.rules.lvtn, tech.rules.hvtp, tech.rules
    assert _magic_rule(text, "lvtn.3a") == round(lv.gate_encl + lv.gate_space, 4)
    assert _magic_rule(text, "lvtn.3b") == round(lv.gate_encl + lv.gate_space_sd, 4)
    assert _magic_rule(text, "lvtn.9") == round(lv.gate_encl + lv.hvtp_space + hv.gate_encl, 4)
    assert _magic_rule(text, "lvtn.10 + lvtn.4b") == round(lv.nwell_encl + lv.gate_encl, 4)
    assert _magic_rule(text, "hvtp.4") == round(hv.gate_encl + hv.pfet_space, 4)
    assert _magic_rule(text, "poly.1b") == r.poly.lvt_pfet_l_min
    # GDS output: LVTN is the lvt gates grown by lvtn.4b, bridged at lvtn.1a/lvtn.2, area lvtn.13
    block = re.search(r"^\s*layer LVTN\s.*?calma", text, re.M | re.S).group(0)
    assert int(re.search(r"grow\s+(\d+)", block).group(1)) / 1000 == lv.gate_encl
    assert [int(v) / 1000 for v in re.search(r"bridge\s+(\d+)\s+(\d+)", block).groups()] == [lv.space, lv.width]
    assert int(re.search(r"close\s+(\d+)", block).group(1)) / 1e6 == lv.min_area
    block = re.search(r"^\s*layer HVTP\s.*?calma", text, re.M | re.S).group(0)
    assert int(re.search(r"grow\s+(\d+)", block).group(1)) / 1000 == hv.gate_encl
    assert [int(v) / 1000 for v in re.search(r"bridge\s+(\d+)\s+(\d+)", block).groups()] == [hv.space, hv.width]
    assert int(re.search(r"close\s+(\d+)", block).group(1)) / 1e6 == hv.min_area


def test_met3_rules_are_the_kit_decks():
    """tech/rules.yaml's met3 values (the block's routes and top-level pins) are the ones the kit's
    KLayout deck checks: m3.1 width, m3.2 space, m3.6 area."""
    from tolerant_sizer.verify import klayout_deck
    text = klayout_deck.deck_path().read_text()
    got = {}
    for rule, pat in (("m3.1", r"m3\.width\(([\d.]+)[^)]*\)\.output\(\"m3\.1\""),
                      ("m3.2", r"m3\.space\(([\d.]+)[^)]*\)\.output\(\"m3\.2\""),
                      ("m3.6", r"m3\.with_area\(0\.\.([\d.]+)\)\.output\(\"m3\.6\"")):
        m = re.search(pat, text)
        assert m, f"{klayout_deck.deck_path()}: no {rule} rule"
        got[rule] = float(m.group(1))
    r = tech.rules.met3
    assert (r.width, r.space, r.min_area) == (got["m3.1"], got["m3.2"], got["m3.6"]), got
