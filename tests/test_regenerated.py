"""The shipped views are what the sources give (issue 36; brief rows liberty_regenerated,
arc_resimulated, lef_regenerated).

The Liberty is written from the committed records alone (library/liberty/records/<corner>/<cell>.json)
and each record carries the key of the inputs it was measured from (libflow.record_key). So:
- every number of the shipped Liberty is its record's: the writer run on the records gives the
  shipped file byte for byte;
- every record was measured from today's inputs: its key is the one the current netlist (extracted
  here, in this worker's folder), cell definition, simulation code, models and kit facts give;
- every record's numbers are the ones its characterization wrote: the seal it wrote with them
  (libflow.record_seal) is what the record's content gives, so a number changed afterwards fails even
  when the Liberty was written anew from the changed record (issue 49);
- the records are what the simulation gives: two timing parts of every cell (every arc at one input
  slew, every load: the first slew at tt, the last at ss) and its leakage part at ss are run again,
  and each must equal its record number for number;
- Verilog, datasheets and LEF written anew from the shipped Liberty and the layout sources are the
  shipped files byte for byte.
A damaged copy (a Liberty number, a record number, a record's key, a changed input) must fail.
"""
from __future__ import annotations

import functools
import json
import os
import shutil
from pathlib import Path

import pytest

from tolerant_sizer import flow, libflow
from tolerant_sizer.errors import TosError
from tolerant_sizer.sim import characterize as C
from tolerant_sizer.views import liberty
from tolerant_sizer.views.lef import write_lef_library

REG = libflow.lib_cells()
WORK = flow.BUILD / "test_regenerated" / os.environ.get("PYTEST_XDIST_WORKER", "main")


@functools.cache
def _net(cell: str) -> dict:
    """The cell's netlist as libflow measures it, extracted into this worker's folder."""
    return libflow.netlist_for(cell, WORK / "lib")


def _copy_library(dst: Path) -> Path:
    """A copy of library/liberty (Liberty files and records) to damage."""
    shutil.copytree(libflow.LIB_DIR, dst)
    return dst


# ---------------------------------------------------------------- Liberty = its records
@pytest.mark.views("library/liberty/*")
@pytest.mark.parametrize("corner", [pytest.param(c, marks=pytest.mark.brief("liberty_regenerated", subject=c))
                                    for c in libflow.SHIPPED])
def test_liberty_is_written_from_its_records(corner):
    shipped = libflow.liberty_path(corner)
    diff = libflow.text_differences(shipped.read_text(), libflow.regenerated(corner))
    assert not diff, f"{shipped} is not what its records give: " + "; ".join(diff)
    have = sorted(f.stem for f in libflow.records_dir(corner).glob("*.json"))
    assert have == sorted(REG), f"records of {corner}: {have}, the registry: {sorted(REG)}"


@pytest.mark.views("library/liberty/records/*", "library/layout/*")
@pytest.mark.parametrize("cell", REG)
def test_records_measured_from_current_inputs(cell):
    stale = libflow.stale_records(cell, libflow.SHIPPED, _net(cell))
    assert not stale, "; ".join(stale)


# (corner, input slew index) re-simulated for every cell: the first slew at the first shipped corner,
# the last (the slowest input) at the last shipped corner (issue 49: a damage of ss's slow rows alone)
RESIM = ((libflow.SHIPPED[0], 0), (libflow.SHIPPED[-1], -1))


@pytest.mark.parametrize("corner, i_slew", RESIM, ids=[f"{c}-slew{i}" for c, i in RESIM])
@pytest.mark.parametrize("cell", REG)
@pytest.mark.brief("arc_resimulated")
def test_arcs_resimulated_equal_their_records(cell, corner, i_slew):
    """One timing part (every arc at one input slew, every load, with its power) run again on the
    current netlist: every number equals its record's."""
    lg = C.load_logic(cell)
    rec = libflow.read_record(cell, corner)
    i = range(len(rec["slews"]))[i_slew]
    part = C.run_part(cell, Path(_net(cell)["netlist"]), corner, f"timing:{i}", rec["slews"], rec["loads"],
                      rec["vio"])
    nload = len(next(iter(rec["loads"].values())))
    # _assemble builds tables of the slews it is given: this part's slew alone, as row 0
    one = {**part["timing"], "i": 0}
    fresh = C._assemble(lg, [one], rec["slews"][i:i + 1], nload, f"{cell}/{corner}/timing:{i}")["arcs"]
    shipped = {(a["related"], a["pin"], a["type"]): a for a in rec["arcs"]}
    assert sorted((a["related"], a["pin"], a["type"]) for a in fresh) == sorted(shipped), \
        f"{cell} {corner}: the simulation gives other arcs than the record's"
    bad, n = [], 0
    for a in fresh:
        r = shipped[(a["related"], a["pin"], a["type"])]
        assert a.get("sense") == r.get("sense"), f"{cell} {corner} {a['related']}->{a['pin']}: sense"
        tables = [k for k in a if k.startswith(("cell_", "rise_", "fall_"))]
        assert sorted(tables) == sorted(k for k in r if k.startswith(("cell_", "rise_", "fall_")))
        for k in tables:
            n += len(a[k][0])
            if a[k][0] != r[k][i]:
                bad.append(f"{a['related']}->{a['pin']} {k}[{i}]: record {r[k][i]}, simulated {a[k][0]}")
    assert n > 0
    assert not bad, f"{cell} {corner}: {len(bad)} re-simulated rows differ from the records: " + "; ".join(bad[:4])


@pytest.mark.parametrize("cell", REG)
def test_leakage_resimulated_equals_its_record(cell):
    """The leakage part (every state) run again at ss on the current netlist equals its record."""
    corner = libflow.SHIPPED[-1]
    rec = libflow.read_record(cell, corner)
    part = C.run_part(cell, Path(_net(cell)["netlist"]), corner, "leakage", rec["slews"], rec["loads"], rec["vio"])
    assert part["leakage"] == rec["leakage"], f"{cell} {corner}: re-simulated leakage differs from the record"


# ---------------------------------------------------------------- damaged copies are caught
def test_damaged_liberty_number_is_caught(tmp_path):
    lib = _copy_library(tmp_path / "liberty")
    path = libflow.liberty_path("tt", lib)
    text = path.read_text()
    rec = libflow.read_record("tos_sff_1", "tt", lib)
    arc = next(a for a in rec["arcs"] if "cell_rise" in a)
    old = liberty._n(arc["cell_rise"][0][0])
    at = text.index(old, text.index('cell ("tos_sff_1")'))
    path.write_text(text[:at] + liberty._n(arc["cell_rise"][0][0] / 2) + text[at + len(old):])
    diff = libflow.text_differences(path.read_text(), libflow.regenerated("tt", lib))
    assert diff and "tos_sff_1" in diff[0] and diff[-1].startswith("1 line(s)"), diff


def test_damaged_record_number_is_caught(tmp_path):
    lib = _copy_library(tmp_path / "liberty")
    f = libflow.record_path("tos_maj3_1", "ss", lib)
    rec = json.loads(f.read_text())
    rec["leakage"][0]["value"] *= 1.001
    f.write_text(libflow.record_text(rec))
    diff = libflow.text_differences(libflow.liberty_path("ss", lib).read_text(), libflow.regenerated("ss", lib))
    assert diff and "tos_maj3_1" in diff[0], diff


def test_record_and_liberty_changed_alike_are_caught(tmp_path):
    """Issue 49's damage: a record's delays halved and its Liberty written anew from it (the key
    untouched): the Liberty is what its records give, but the record's seal is not its content's."""
    cell = "tos_sff_1"
    lib = _copy_library(tmp_path / "liberty")
    f = libflow.record_path(cell, "ss", lib)
    rec = json.loads(f.read_text())
    arc = next(a for a in rec["arcs"] if a["related"] == "CLK" and "cell_fall" in a)
    arc["cell_fall"][-1] = [v / 2 for v in arc["cell_fall"][-1]]
    f.write_text(libflow.record_text(rec))
    libflow.liberty_path("ss", lib).write_text(libflow.regenerated("ss", lib))
    assert not libflow.text_differences(libflow.liberty_path("ss", lib).read_text(), libflow.regenerated("ss", lib))
    stale = libflow.stale_records(cell, libflow.SHIPPED, _net(cell), lib)
    assert len(stale) == 1 and str(f) in stale[0] and "not what its characterization wrote" in stale[0], stale


def test_stale_record_is_caught(tmp_path):
    cell = "tos_cel2i_1"
    lib = _copy_library(tmp_path / "liberty")
    f = libflow.record_path(cell, "tt", lib)
    rec = json.loads(f.read_text())
    rec["key"] = "0" * 16
    rec["seal"] = libflow.record_seal(rec)     # sealed as if measured so: only the key is stale
    f.write_text(libflow.record_text(rec))
    stale = libflow.stale_records(cell, libflow.SHIPPED, _net(cell), lib)
    assert len(stale) == 1 and str(f) in stale[0], stale
    f.unlink()
    with pytest.raises(TosError, match="no record of tos_cel2i_1 at tt"):
        libflow.stale_records(cell, libflow.SHIPPED, _net(cell), lib)


def test_record_key_follows_every_input(tmp_path, monkeypatch):
    """A changed netlist value, a changed simulation source, another corner or other indices give
    another key (so a record measured before the change is stale)."""
    cell = "tos_cel2i_1"
    net, kit = _net(cell), libflow.kit_facts()
    slews, vio = kit["slews"], kit["vio"]
    loads = libflow.cell_loads(cell, kit)[2]
    key = libflow.record_key(cell, "tt", net, kit, slews, loads, vio)
    assert key == libflow.record_key(cell, "tt", dict(net), kit, list(slews), loads, list(vio))
    text = Path(net["netlist"]).read_text()
    assert " w=0.42 " in text
    (tmp_path / "n.spice").write_text(text.replace(" w=0.42 ", " w=0.43 ", 1))
    assert libflow.record_key(cell, "tt", {**net, "netlist": str(tmp_path / "n.spice")}, kit, slews, loads, vio) != key
    assert libflow.record_key(cell, "ss", net, kit, slews, loads, vio) != key
    assert libflow.record_key(cell, "tt", net, kit, slews[:-1], loads, vio) != key
    assert libflow.record_key(cell, "tt", net, {**kit, "default_max_transition": 1.0}, slews, loads, vio) != key
    sim = tmp_path / "sim"
    shutil.copytree(Path(C.__file__).parent, sim, ignore=shutil.ignore_patterns("__pycache__"))
    (sim / "characterize.py").write_text((sim / "characterize.py").read_text().replace("PUSHOUT = 0.10", "PUSHOUT = 0.11"))
    monkeypatch.setattr(libflow.C, "__file__", str(sim / "characterize.py"))
    assert libflow.record_key(cell, "tt", net, kit, slews, loads, vio) != key


# ---------------------------------------------------------------- Verilog, datasheets, LEF
@pytest.mark.views("library/verilog/*", "library/liberty/*")
def test_verilog_is_written_from_the_shipped_liberty(tmp_path):
    out = libflow.write_verilog(tmp_path / "tos.v")
    diff = libflow.text_differences(libflow.VERILOG.read_text(), out.read_text())
    assert not diff, f"{libflow.VERILOG} is not what the tt Liberty gives: " + "; ".join(diff)


@pytest.mark.views("library/datasheets/*", "library/liberty/*", "library/layout/*")
@pytest.mark.parametrize("cell", REG)
def test_datasheet_is_written_from_the_shipped_liberty(cell, tmp_path):
    shipped = libflow.DATASHEETS / f"{cell}.pdf"
    out = libflow.write_datasheets(tmp_path, [cell])[0]
    assert out.read_bytes() == shipped.read_bytes(), \
        f"{shipped} is not what the shipped Liberty and layout give: run 'make datasheets'"


@pytest.mark.views("library/lef/*", "library/layout/*")
@pytest.mark.brief("lef_regenerated")
def test_lef_is_written_from_the_layout_sources(tmp_path):
    lefs = [flow.write_lef(c, flow.write_gds(c, out=tmp_path / f"{c}.gds"), tmp_path / f"{c}.lef") for c in REG]
    out = write_lef_library(lefs, tmp_path / "tos.lef")
    shipped = flow.LIBRARY / "lef" / "tos.lef"
    diff = libflow.text_differences(shipped.read_text(), out.read_text())
    assert not diff, f"{shipped} is not what the layout sources give: " + "; ".join(diff)
