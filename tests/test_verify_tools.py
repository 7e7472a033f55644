"""Magic/netgen sign-off modules, checked on the kit's own inv_1 (read from the kit GDS at run time)."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from tolerant_sizer import ROOT, tech
from tolerant_sizer.errors import TosError
from tolerant_sizer.verify import abut, magic, netgen
from tolerant_sizer.verify.tool import require


@pytest.fixture(scope="module", autouse=True)
def magic_on_path():
    """Every test here runs Magic (module scope: before the module fixtures that run it); a missing
    one fails the tests, naming what to install."""
    require("magic")


INV = "sky130_fd_sc_hd__inv_1"
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
BUILD = ROOT / "build" / "test_verify_tools"


def _kit_cell_gds(name: str, out: Path, extra=None) -> Path:
    lay = db.Layout()
    lay.read(str(tech.kit_gds()))
    new = db.Layout()
    new.dbu = lay.dbu
    cell = new.create_cell(name)
    cell.copy_tree(lay.cell(name))
    if extra:
        extra(new, cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    new.write(str(out))
    return out


@pytest.fixture(scope="module")
def inv_gds() -> Path:
    return _kit_cell_gds(INV, BUILD / "inv_1.gds")


def _kit_devices(cell: str) -> list[list[str]]:
    """Device lines of `cell` in the kit's SPICE netlist, W/L converted to um."""
    text = tech.kit_spice().read_text()
    m = re.search(rf"^\.subckt {cell} (.*?)\n(.*?)^\.ends", text, re.M | re.S)
    assert m, f"{cell} not in the kit netlist"
    devs = []
    for line in m.group(2).splitlines():
        toks = line.split()
        if not toks or not toks[0].upper().startswith("X"):
            continue
        out = []
        for t in toks:
            k, eq, v = t.partition("=")
            if eq and k.lower() in ("w", "l"):
                # "650000u" is 0.65, in um under the models' .option scale=1u
                t = f"{k}={magic.spice_number(v, cell):.6g}"
            out.append(t)
        devs.append(out)
    return m.group(1).split(), devs


def _write_cdl(path: Path, ports: list[str], devs: list[list[str]]) -> Path:
    lines = [f".subckt {INV} {' '.join(ports)}", *(" ".join(d) for d in devs), ".ends", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# ------------------------------------------------------------------ DRC

def test_tap_alone_is_clean():
    gds = _kit_cell_gds(TAP, BUILD / "tap.gds")
    res = magic.drc_top(gds, TAP, BUILD / "drc_tap")
    assert res.count == 0, res.errors


def test_inv_between_taps_is_clean(inv_gds):
    res = magic.drc(inv_gds, INV, BUILD / "drc_inv")
    assert res.count == 0, res.errors
    assert res.report.is_file()


def test_lone_inv_shows_tap_rules(inv_gds):
    """Without taps the latch-up rules fire: the wrapper is what makes the check clean."""
    res = magic.drc_top(inv_gds, INV, BUILD / "drc_inv_lone")
    assert res.count > 0
    assert any("LU." in why for why, _ in res.errors), res.errors


def test_broken_li1_spacing_is_caught():
    """A li1 square li.3 - 5 nm below the li1 shape of the A pin."""
    def add(lay, cell):
        li = lay.layer(*tech.LAYER.li1)
        label = lay.layer(*tech.LAYER.li1_label)
        at = next(t.text for t in cell.shapes(label).each() if t.is_text() and t.text.string == "A")
        pin = next(p for p in db.Region(cell.begin_shapes_rec(li)).merged().each()
                   if p.inside(db.Point(at.x, at.y)))
        box = pin.bbox().to_dtype(lay.dbu)
        gap, size = tech.rules.li.space - tech.MFG, tech.rules.li.width
        cell.shapes(li).insert(db.DBox(box.left, box.bottom - gap - size, box.left + size, box.bottom - gap))

    gds = _kit_cell_gds(INV, BUILD / "inv_broken.gds", add)
    res = magic.drc(gds, INV, BUILD / "drc_broken")
    assert res.count > 0
    assert any("li.3" in why for why, _ in res.errors), res.errors


def test_missing_cell_raises(inv_gds):
    with pytest.raises(TosError, match="nosuchcell/drc"):
        magic.drc(inv_gds, "nosuchcell", BUILD / "drc_missing")


def test_magic_failure_raises():
    """Magic reading a GDS that does not exist must fail, not 'pass' an empty new cell."""
    with pytest.raises(TosError, match="nocell/drc: Magic failed"):
        magic.run_magic("drc", {"GDS": "missing.gds", "TOP": "nocell", "REPORT": "r.txt"},
                        BUILD / "magic_fail", "nocell", "drc")


def _extracted(cell: str, gds: Path, work: Path) -> dict[str, bytes]:
    """The files of one R+C extraction (the .ext's timestamp line dropped)."""
    magic.extract_rc(gds, cell, work)
    out = {n: (work / n).read_bytes() for n in (f"{cell}.rc.spice", f"r/{cell}.res.ext", f"r/{cell}.spice")}
    out["c.ext"] = re.sub(rb"(?m)^timestamp .*$", b"", (work / "c" / f"{cell}.ext").read_bytes())
    return out


def test_extraction_is_the_same_in_any_folder_and_environment(monkeypatch, tmp_path):
    """Magic's extract writes its coupling caps in hash order and extresist sorts by pointer address:
    run as it comes, every run's .ext had another order and one tos_sff_1 R+C netlist in three
    other capacitances. Run as magic.magic_command runs it, two extractions from folders of other
    path lengths, called from other folders with other environments, give the same bytes."""
    from tolerant_sizer import flow
    cell = "tos_maj3_1"
    gds = flow.write_gds(cell, out=tmp_path / f"{cell}.gds")
    first = _extracted(cell, gds, BUILD / "same_bytes" / "a")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("HOME", str(tmp_path))
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    monkeypatch.setenv("TOS_FILLER", "x" * 4000)
    monkeypatch.setenv("PATH", "/usr/local/sbin:" + os.environ["PATH"])
    second = _extracted(cell, gds, BUILD / "same_bytes" / ("b" * 40) / "deeper" / "still")
    assert [n for n in first if first[n] != second[n]] == []


# ------------------------------------------------------------------ LVS

@pytest.fixture(scope="module")
def inv_lvs_netlist(inv_gds) -> Path:
    return magic.extract_lvs(inv_gds, INV, BUILD / "lvs_extract")


def test_lvs_matches_kit_devices(inv_lvs_netlist):
    require("netgen")
    ports, devs = _kit_devices(INV)
    cdl = _write_cdl(BUILD / "cdl" / "inv_ok.cdl", ports, devs)
    res = netgen.lvs(inv_lvs_netlist, cdl, INV, BUILD / "lvs_ok")
    assert res.ok, res.summary
    assert res.match_uniquely and not res.property_errors


def test_lvs_width_change_fails(inv_lvs_netlist):
    require("netgen")
    ports, devs = _kit_devices(INV)
    d = devs[0]
    i = next(k for k, t in enumerate(d) if t.lower().startswith("w="))
    w = float(d[i][2:])
    d[i] = f"w={w + 0.1:.6g}"  # 0.1 um wider: well past netgen's 1 % cutoff
    cdl = _write_cdl(BUILD / "cdl" / "inv_w.cdl", ports, devs)
    res = netgen.lvs(inv_lvs_netlist, cdl, INV, BUILD / "lvs_w")
    assert not res.ok
    assert res.property_errors


def test_lvs_swapped_pins_fail(inv_lvs_netlist):
    require("netgen")
    ports, devs = _kit_devices(INV)
    swap = {"A": "Y", "Y": "A"}
    devs = [[d[0], *(swap.get(t, t) for t in d[1:])] for d in devs]
    cdl = _write_cdl(BUILD / "cdl" / "inv_swap.cdl", ports, devs)
    res = netgen.lvs(inv_lvs_netlist, cdl, INV, BUILD / "lvs_swap")
    assert not res.ok, res.summary
    assert "pin" in res.summary.lower()


def test_lvs_unreadable_reference_raises(inv_lvs_netlist):
    require("netgen")
    bad = BUILD / "cdl" / "empty.cdl"
    bad.write_text("* nothing\n")
    with pytest.raises(TosError, match=f"{INV}/lvs"):
        netgen.lvs(inv_lvs_netlist, bad, INV, BUILD / "lvs_bad")


# ------------------------------------------------------------------ R+C extraction

@pytest.fixture(scope="module")
def inv_rc(inv_gds) -> tuple[Path, Path, Path]:
    work = BUILD / "rc"
    rc = magic.extract_rc(inv_gds, INV, work)
    return rc, magic.c_only_netlist(work, INV), work / "lvs" / f"{INV}.spice"


def test_rc_keeps_c_only_totals(inv_rc):
    rc, c_only, _ = inv_rc
    got, want = magic.net_caps(rc), magic.net_caps(c_only)
    assert set(got) == set(want)
    assert all(v > 0 for v in want.values())
    for net, c in want.items():
        # rc values are written with 9 significant digits: relative rounding below 5e-9
        assert got[net] == pytest.approx(c, rel=1e-8, abs=0), net


def test_rc_has_resistors_and_lvs_port_order(inv_rc):
    rc, _, lvs = inv_rc
    _, ports_rc, body = magic.read_subckt(rc, INV, "test")
    _, ports_lvs, _ = magic.read_subckt(lvs, INV, "test")
    assert ports_rc == ports_lvs
    assert sum(1 for t in body if t[0].upper().startswith("R")) > 0
    assert sum(1 for t in body if t[0].upper().startswith("X")) == 2


def test_rc_netlist_loads_in_ngspice(inv_rc):
    """The inverter's output is high with A low and low with A high."""
    require("ngspice")
    rc, _, _ = inv_rc
    _, ports, _ = magic.read_subckt(rc, INV, "test")
    work = rc.parent
    conn = {"VGND": "0", "VNB": "0", "VPWR": "vdd", "VPB": "vdd", "A": "a", "Y": "y"}
    deck = "\n".join([
        "* rc load test",
        f".lib {tech.combined_models()} tt",
        f".include {rc}",
        "vdd vdd 0 1.8",
        "va a 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8)",
        f"x1 {' '.join(conn[p] for p in ports)} {INV}",
        ".tran 10p 3n",
        ".control",
        "run",
        "meas tran ylo find v(y) at=0.9n",
        "meas tran yhi find v(y) at=2.9n",
        "print ylo yhi",
        ".endc",
        ".end", ""])
    (work / "load.cir").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "load.cir"], cwd=work, capture_output=True, text=True, timeout=300)
    text = out.stdout + out.stderr
    vals = dict(re.findall(r"^(y(?:lo|hi))\s*=\s*([-+0-9.eE]+)", text, re.M))
    assert set(vals) == {"ylo", "yhi"}, text[-2000:]
    assert float(vals["ylo"]) > 0.9 * 1.8 and float(vals["yhi"]) < 0.1 * 1.8


# ------------------------------------------------------------------ abutment

def test_abutment_composite_is_clean(inv_gds):
    out = BUILD / "abut" / "inv_abut.gds"
    top = abut.compose_abutment(inv_gds, INV, out)
    lay = db.Layout()
    lay.read(str(out))
    cell = lay.cell(top)
    # three rows of the cell height, sharing rails at y=0 and y=h
    h = abut.outline(lay.cell(INV)).height()
    box = cell.dbbox()
    assert box.bottom <= -h + 1e-6 and box.top >= 2 * h - 1e-6
    res = magic.drc_top(out, top, BUILD / "drc_abut")
    assert res.count == 0, res.errors
