"""tech/ holds the facts; these tests hold them to the kit's own files."""
from __future__ import annotations

import re

from tolerant_sizer import tech
from tolerant_sizer.gen.maze import li1_bands, m1_levels


def test_layer_numbers_match_the_kit():
    lyp = (tech.pdk_root() / "libs.tech/klayout/tech/sky130A.lyp").read_text()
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
