"""Pin access: our own checker, the LEF writer and the OpenROAD harness, on a fake cell drawn here."""
import re

import klayout.db as kdb
import pytest

from tolerant_sizer import tech
from tolerant_sizer.errors import TosError
from tolerant_sizer.verify.openroad import openroad_pin_access
from tolerant_sizer.verify.pinaccess import MIN_POINTS, check_pin_access, pin_access_verdict
from tolerant_sizer.verify.tool import require
from tolerant_sizer.views.lef import write_lef, write_lef_library

CELL = "tos_fake_1"
DIRS = {"A": "INPUT", "Y": "OUTPUT"}
GOOD_A = (0.425, 0.765, 0.595, 1.615)   # li1 bar on met1 track x=0.51, over crossings y=0.85/1.19/1.53
BAD_Y = (1.28, 1.25, 1.52, 1.49)        # li1 square between tracks: no mcon on a crossing fits inside
TINY_Y = (1.35, 1.32, 1.45, 1.42)       # smaller than an mcon: nothing can land on it
BLOCKER = (0.70, 1.40, 0.90, 1.90)      # met1 next to A's upper crossings


def make_fake_cell(path, y_pin=BAD_Y, blocker=False):
    """A 4-site cell: rails, wells, good pin A, pin Y at `y_pin`, optional met1 blocker."""
    L = tech.LAYER
    ly = kdb.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(CELL)

    def box(ld, b):
        c.shapes(ly.layer(*ld)).insert(kdb.DBox(*b))

    def text(ld, s, x, y):
        c.shapes(ly.layer(*ld)).insert(kdb.DText(s, x, y))

    w, h = 4 * tech.SITE_W, tech.CELL_H
    box(L.prboundary, (0, 0, w, h))
    for name, (y1, y2) in {"VGND": (-0.24, 0.24), "VPWR": (h - 0.24, h + 0.24)}.items():
        box(L.met1, (0, y1, w, y2))
        box(L.met1_pin, (0, y1, w, y2))
        text(L.met1_label, name, w / 2, (y1 + y2) / 2)
    box(L.li1, (0, -0.085, w, 0.085))
    box(L.li1, (0, h - 0.085, w, h + 0.085))
    box(L.nwell, (-0.19, 1.305, w + 0.19, 2.91))
    box(L.nwell_pin, (0.1, 2.5, 0.3, 2.7))
    text(L.nwell_label, "VPB", 0.2, 2.6)
    box(L.pwell_pin, (0.1, 0.0, 0.3, 0.2))
    text(L.pwell_label, "VNB", 0.2, 0.1)
    for name, b in (("A", GOOD_A), ("Y", y_pin)):
        box(L.li1, b)
        box(L.li1_pin, b)
        text(L.li1_label, name, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
    if blocker:
        box(L.met1, BLOCKER)
    ly.write(str(path))
    return path


@pytest.fixture
def fake(tmp_path):
    return make_fake_cell(tmp_path / f"{CELL}.gds")


def test_checker_passes_good_pin_fails_bad_pin(fake):
    pts = check_pin_access(fake, CELL)
    assert set(pts) == {"A", "Y"}
    assert len(pts["A"]) >= MIN_POINTS
    assert pts["Y"] == []
    v = pin_access_verdict(fake, CELL)
    assert not v.ok and v.failing == ["Y"]
    # every point is a met1 track crossing whose mcon lies inside A's bar
    half = tech.rules.mcon.size / 2
    for x, y in pts["A"]:
        assert x in tech.met1_tracks(0, 2, "x") and y in tech.met1_tracks(0, 3, "y")
        assert GOOD_A[0] <= x - half and x + half <= GOOD_A[2]
        assert GOOD_A[1] <= y - half and y + half <= GOOD_A[3]


def test_met1_neighbour_removes_access_points(tmp_path, fake):
    free = check_pin_access(fake, CELL)["A"]
    blocked = check_pin_access(make_fake_cell(tmp_path / "blocked.gds", blocker=True), CELL)["A"]
    assert set(blocked) < set(free)
    # each point lost has no pad orientation that keeps met1 spacing from the blocker
    r = tech.rules
    for x, y in set(free) - set(blocked):
        dists = []
        for ex, ey in ((r.met1.mcon_encl_1dir, r.met1.mcon_encl), (r.met1.mcon_encl, r.met1.mcon_encl_1dir)):
            hx, hy = r.mcon.size / 2 + ex, r.mcon.size / 2 + ey
            dx = max(BLOCKER[0] - (x + hx), (x - hx) - BLOCKER[2], 0)
            dy = max(BLOCKER[1] - (y + hy), (y - hy) - BLOCKER[3], 0)
            dists.append((dx * dx + dy * dy) ** 0.5)
        assert min(dists) < r.met1.space


def test_checker_bad_input(tmp_path, fake):
    with pytest.raises(TosError):
        check_pin_access(fake, "no_such_cell")
    with pytest.raises(TosError):
        check_pin_access(tmp_path / "missing.gds", CELL)


def test_lef_macro(tmp_path, fake):
    lef = write_lef(fake, CELL, tmp_path / f"{CELL}.lef", DIRS)
    text = lef.read_text()
    assert text.startswith(f"MACRO {CELL}") and text.rstrip().endswith(f"END {CELL}")
    for s in ("CLASS CORE ;", f"FOREIGN {CELL} ;", "ORIGIN 0.000 0.000 ;", "SIZE 1.840 BY 2.720 ;",
              "SYMMETRY X Y ;", "SITE unithd ;", "LAYER nwell ;", "LAYER pwell ;"):
        assert s in text
    pins = dict(re.findall(r"PIN (\S+)\n    DIRECTION (\w+)", text))
    assert pins == {"A": "INPUT", "Y": "OUTPUT", "VGND": "INOUT", "VNB": "INOUT", "VPB": "INOUT", "VPWR": "INOUT"}
    assert "RECT 0.425 0.765 0.595 1.615 ;" in text
    vpwr = re.search(r"PIN VPWR\n(.*?)END VPWR", text, re.S).group(1)
    assert "USE POWER" in vpwr and "SHAPE ABUTMENT" in vpwr and "LAYER met1" in vpwr
    obs = re.search(r"  OBS\n(.*?)  END\n", text, re.S).group(1)
    assert "LAYER li1" in obs and "LAYER met1" not in obs   # li1 rails are obstructions, met1 rails are pins
    for v in re.findall(r"RECT (.*) ;", text):
        for num in v.split():
            assert tech.on_grid(float(num))
    with pytest.raises(TosError):
        write_lef(fake, CELL, tmp_path / "x.lef", {"A": "INPUT"})


def test_lef_of_an_l_shaped_pin_is_cut_into_rectangles(tmp_path):
    gds = make_fake_cell(tmp_path / "l.gds", y_pin=BAD_Y)
    ly = kdb.Layout()
    ly.read(str(gds))
    ly.top_cell().shapes(ly.layer(*tech.LAYER.li1)).insert(kdb.DBox(1.28, 1.49, 1.45, 2.2))
    ly.write(str(gds))
    text = write_lef(gds, CELL, tmp_path / "l.lef", DIRS).read_text()
    y = re.search(r"PIN Y\n(.*?)END Y", text, re.S).group(1)
    rects = [tuple(map(float, r.split())) for r in re.findall(r"RECT (.*) ;", y)]
    area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in rects)
    assert len(rects) == 2 and area == pytest.approx(0.24 * 0.24 + 0.17 * 0.71)


def _warnings_about(log_text, *names):
    return [l for l in log_text.splitlines()
            if ("WARNING" in l or "ERROR" in l) and any(n in l for n in names)]


def test_openroad_reads_our_lef(tmp_path, fake):
    require("openroad")                      # missing: the test fails, naming what to install
    macro = write_lef(fake, CELL, tmp_path / f"{CELL}.lef", DIRS)
    lib = write_lef_library([macro], tmp_path / "lib.lef")
    text = lib.read_text()
    assert text.startswith("VERSION 5.7 ;") and text.rstrip().endswith("END LIBRARY")
    r = openroad_pin_access([lib], [CELL], tmp_path / "or")
    log = r.log.read_text()
    assert "Start pin access" in log
    assert _warnings_about(log, str(lib), CELL) == []
    assert r.per_pin[(f"dut_{CELL}_N", "A")] > 0 and r.per_pin[(f"dut_{CELL}_FS", "A")] > 0


def test_openroad_kit_maj3(tmp_path):
    require("openroad")                      # missing: the test fails, naming what to install
    cell = "sky130_fd_sc_hd__maj3_1"
    r = openroad_pin_access([], [cell], tmp_path / "or")
    assert r.no_ap == 0 and r.violations == 0 and not r.drt_0073 and r.errors == []
    assert r.ok
    assert {p for (_, p) in r.per_pin} == {"A", "B", "C", "X"}
    assert all(n > 0 for n in r.per_pin.values())
    assert (tmp_path / "or" / "N" / "drc.rpt").exists()


def test_openroad_inaccessible_pin_fails(tmp_path):
    require("openroad")                      # missing: the test fails, naming what to install
    gds = make_fake_cell(tmp_path / "tiny.gds", y_pin=TINY_Y)
    assert check_pin_access(gds, CELL)["Y"] == []
    lib = write_lef_library([write_lef(gds, CELL, tmp_path / "tiny.lef", DIRS)], tmp_path / "lib.lef")
    r = openroad_pin_access([lib], [CELL], tmp_path / "or")
    assert r.no_ap > 0 or r.drt_0073
    assert not r.ok
    assert r.per_pin.get((f"dut_{CELL}_N", "Y"), 0) == 0


def test_openroad_unknown_cell(tmp_path):
    require("openroad")                      # missing: the test fails, naming what to install
    with pytest.raises(TosError):
        openroad_pin_access([], ["no_such_cell"], tmp_path / "or")


def test_openroad_hang_is_an_error(tmp_path):
    require("openroad")                      # missing: the test fails, naming what to install
    with pytest.raises(TosError, match="did not finish"):
        openroad_pin_access([], ["sky130_fd_sc_hd__maj3_1"], tmp_path / "or", timeout=0.05)


def test_lef_obstructs_every_mcon_cut(tmp_path):
    """Every mcon of the layout is an mcon obstruction in the LEF, so a router keeps its own vias
    ct.2 away from them (a routed block's DRC caught a via dropped beside a pin's own mcon)."""
    from tolerant_sizer import flow
    cell = "tos_maj3_1"
    gds = flow.write_gds(cell, out=tmp_path / f"{cell}.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    cuts = {(round(b.left * ly.dbu, 3), round(b.bottom * ly.dbu, 3), round(b.right * ly.dbu, 3), round(b.top * ly.dbu, 3))
            for b in (s.bbox() for s in ly.cell(cell).shapes(ly.layer(*tech.LAYER.mcon)).each())}
    assert cuts
    text = write_lef(gds, cell, tmp_path / f"{cell}.lef", flow.directions(cell)).read_text()
    obs = re.search(r"  OBS\n(.*?)  END\n", text, re.S).group(1)
    ct = re.search(r"LAYER mcon ;\n(.*?)(?:\n      LAYER|\Z)", obs, re.S).group(1)
    got = {tuple(float(v) for v in r.split()) for r in re.findall(r"RECT (.*) ;", ct)}
    assert got == cuts
