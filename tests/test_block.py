"""Issue 8's block (blocks/lfsr_crc): the reference's known answers, the generated top's scan
chain, the gate-level bench catching planted faults, the design using every registry cell, and
the CI-sized flow: the block at the highest closing utilisation that library/reports/block.md
reports, through ORFS to the final GDS, with detailed route, Magic full DRC and netgen LVS of the
merged GDS, OpenSTA at tt and ss and the gate-level run, each with a planted fault it must catch.

Nothing here is skipped: a missing tool or view fails the test and says what is missing.
`make block` runs the utilisation sweep that finds that utilisation.
"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from tolerant_sizer import ROOT, block, blockgen, flow
from tolerant_sizer.errors import TosError
from tolerant_sizer.verify import icarus, orfs, tool
from tolerant_sizer.views.verilog import module_text

DESIGN = "lfsr_crc"
FLOP = os.environ.get("FLOP", block.DEFAULT_FLOP)
BLOCK_DIR = ROOT / "blocks" / DESIGN
WORK = ROOT / "build" / "test_block"


def _iverilog(tmp: Path, sources: list[Path], top: str, defines=("-DFUNCTIONAL",)) -> str:
    tool.require("iverilog", "vvp")
    vvp = tmp / f"{top}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", *defines, "-s", top, "-o", str(vvp), *map(str, sources)],
                          capture_output=True, text=True, timeout=300)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=600)
    return run.stdout


# ---------------------------------------------------------------- the reference itself
def test_rtl_known_answers(tmp_path):
    out = _iverilog(tmp_path, [BLOCK_DIR / "kat_tb.v", BLOCK_DIR / "rtl.v", BLOCK_DIR / "logic.v"], "kat_tb")
    assert "KAT_DONE errors=0" in out, out


def test_known_answers_catch_a_wrong_polynomial(tmp_path):
    bad = tmp_path / "logic.v"
    text = (BLOCK_DIR / "logic.v").read_text()
    assert "16'h1021" in text
    bad.write_text(text.replace("16'h1021", "16'h1023"))
    out = _iverilog(tmp_path, [BLOCK_DIR / "kat_tb.v", BLOCK_DIR / "rtl.v", bad], "kat_tb")
    assert "KAT_FAIL crc" in out and "KAT_DONE errors=0" not in out, out


# ---------------------------------------------------------------- the generated top
_INST = re.compile(r"^\s+(\S+) (ff_\d+) \((.*)\);$", re.M)


def _instances(text: str) -> dict[str, dict[str, str]]:
    return {m.group(2): dict(re.findall(r"\.(\w+)\(([^)]*)\)", m.group(3))) for m in _INST.finditer(text)}


@pytest.mark.parametrize("flop_cell", [FLOP, block.DEFAULT_REF])
def test_top_stitches_one_chain_through_every_flop(flop_cell):
    des = blockgen.load_design(DESIGN)
    flop = blockgen.load_flop(flop_cell)
    text = blockgen.top_verilog(des, flop)
    inst = _instances(text)
    assert len(inst) == des.n >= 64
    si, so = flop.pins["SI"], flop.pins["SO"]
    order = des.order()
    assert inst[f"ff_{order[0]}"][si] == "si"
    for a, b in zip(order, order[1:]):
        assert inst[f"ff_{b}"][si] == inst[f"ff_{a}"][so], (a, b)
    last = inst[f"ff_{order[-1]}"][so]
    assert last == "so" or re.search(rf"assign so = {re.escape(last)};", text)
    for name, pins in inst.items():
        bit = name.split("_")[1]
        assert pins[flop.pins["D"]] == f"d[{bit}]" and pins[flop.pins["Q"]] == f"q[{bit}]"
        for c in flop.controls:
            assert pins[c] == c.lower()
    for c in des.cells:
        assert re.search(rf"^\s+{c['cell']} {c['name']} \(", text, re.M)


def test_flop_roles_come_from_cell_yaml():
    ec = blockgen.load_flop("tos_ecff_1")
    assert "TEST" in ec.controls and "economy" in ec.modes and ec.capture_from == "D"
    assert block.sim_modes(ec) == ["normal", "test", "economy"]
    with pytest.raises(TosError, match="not a scan flop"):
        blockgen.load_flop("tos_maj3_1")
    with pytest.raises(TosError, match="no such flop"):
        blockgen.load_flop("tos_nothing_1")


def test_a_flop_outside_the_registry_is_refused_with_the_reason():
    """tos_ecff_1 is not a library cell while it does not fit a row: the block must say so."""
    des, ec = blockgen.load_design(DESIGN), blockgen.load_flop("tos_ecff_1")
    if "tos_ecff_1" in flow.cells():
        block.require(block.our_cells(des, ec), ["lef"], ec)    # in the registry: no refusal
        return
    with pytest.raises(TosError, match="not in the registry.*draft placement"):
        block.require(block.our_cells(des, ec), ["lef"], ec)


# ---------------------------------------------------------------- the gate-level bench, on the unsynthesized top
def _rtl_bench(tmp: Path, text: str, des, flop) -> icarus.SimResult:
    """The bench on the unsynthesized top (logic as RTL), with models of our cells written from
    their cell.yaml by the library's own Verilog writer (functional, no Liberty needed)."""
    models = tmp / "models.v"
    models.write_text("\n".join(module_text(c) for c in block.our_cells(des, flop)))
    top = tmp / "top.v"
    top.write_text(text)
    tb = tmp / "tb.v"
    tb.write_text(blockgen.testbench(des, flop, block.sim_modes(flop)))
    tool.require("iverilog", "vvp")
    return icarus.simulate([tb, top, des.rtl_file, des.logic_file, models], "tb", tmp, block.sim_modes(flop))


@pytest.mark.parametrize("flop_cell", sorted({FLOP, "tos_ecff_1"}))
def test_bench_passes_the_structural_top(tmp_path, flop_cell):
    """Also the EC flop (economy mode included), which is not a library cell yet."""
    des, flop = blockgen.load_design(DESIGN), blockgen.load_flop(flop_cell)
    r = _rtl_bench(tmp_path, blockgen.top_verilog(des, flop), des, flop)
    assert r.ok, (r.modes, r.mismatches)
    assert set(r.modes) == set(block.sim_modes(flop))


@pytest.mark.parametrize("flop_cell", sorted({FLOP, "tos_ecff_1"}))
def test_bench_catches_a_crossed_chain(tmp_path, flop_cell):
    des, flop = blockgen.load_design(DESIGN), blockgen.load_flop(flop_cell)
    text = blockgen.top_verilog(des, flop)
    si = flop.pins["SI"]
    a, b = f".{si}(sc[9])", f".{si}(sc[10])"
    assert text.count(a) == 1 and text.count(b) == 1
    bad = text.replace(a, "@A@").replace(b, a).replace("@A@", b)
    r = _rtl_bench(tmp_path, bad, des, flop)
    assert not r.ok and r.modes["test"][1] > 0, r.modes


def test_bench_catches_a_wrong_data_pin(tmp_path):
    des, flop = blockgen.load_design(DESIGN), blockgen.load_flop(FLOP)
    text = blockgen.top_verilog(des, flop)
    d = flop.pins["D"]
    bad = text.replace(f".{d}(d[20])", f".{d}(d[21])")
    assert bad != text
    r = _rtl_bench(tmp_path, bad, des, flop)
    assert not r.ok and r.modes["normal"][1] > 0, r.modes


# ---------------------------------------------------------------- the design and its sweep
def test_the_block_instantiates_every_registry_cell():
    des, flop = blockgen.load_design(DESIGN), blockgen.load_flop(block.DEFAULT_FLOP)
    missing = sorted(set(flow.cells()) - set(block.our_cells(des, flop)))
    assert not missing, f"blocks/{DESIGN}/design.yaml instantiates no {missing}"


def _design_copy(tmp_path: Path, edit) -> None:
    """blocks/<DESIGN> copied under tmp_path, its design.yaml changed by edit(the parsed yaml)."""
    import shutil
    import yaml
    d = tmp_path / DESIGN
    shutil.copytree(BLOCK_DIR, d)
    y = yaml.safe_load((d / "design.yaml").read_text())
    edit(y)
    (d / "design.yaml").write_text(yaml.safe_dump(y))


@pytest.mark.parametrize("sweep, addon, match", [
    ({"from": 40, "to": 30, "step": 5}, 0.2, "need 0 < from <= to < 100"),
    ({"from": 40, "to": 100, "step": 5}, 0.2, "need 0 < from <= to < 100"),
    ({"from": 40, "to": 60, "step": 0}, 0.2, "utilisation_sweep"),
    ({"from": 40, "to": 60}, 0.2, "utilisation_sweep"),
    ({"from": 40, "to": 60, "step": 5}, 1.0, "place_density_lb_addon"),
    ({"from": 40, "to": 60, "step": 5}, None, "place_density_lb_addon"),
])
def test_a_bad_sweep_is_refused_naming_the_file(tmp_path, sweep, addon, match):
    def edit(y):
        y["flow"] = {"utilisation_sweep": sweep, **({} if addon is None else {"place_density_lb_addon": addon})}
    _design_copy(tmp_path, edit)
    with pytest.raises(TosError, match=match) as e:
        blockgen.load_design(DESIGN, tmp_path)
    assert "design.yaml" in str(e.value)


@pytest.mark.parametrize("net, match", [("1'b0", "cannot be tied"), ("clk", "must drive an output bit")])
def test_an_output_pin_on_a_constant_or_the_clock_is_refused(tmp_path, net, match):
    _design_copy(tmp_path, lambda y: y["cells"][0]["pins"].update(X=net))
    with pytest.raises(TosError, match=match):
        blockgen.load_design(DESIGN, tmp_path)


def test_the_reported_utilisation_is_read_from_the_report(tmp_path):
    pts = blockgen.load_design(DESIGN).utilisations()
    assert pts[0] <= block.reported_utilisation() <= pts[-1]
    bad = tmp_path / "block.md"
    bad.write_text("# Block\n\n| CORE_UTILIZATION (%) | closes |\n|---|---|\n| 40 | yes |\n")
    with pytest.raises(TosError, match="no 'highest closing'"):
        block.reported_utilisation(bad)


def test_pin_metal_closes_the_m3_island_of_issue_48(tmp_path):
    """Issue 48's place, alone: a via2 on a short met3 route stub beside a top-level pin that ORFS's
    GDS merge drew on the pin purpose only. The kit's KLayout deck reports m3.6 (the mask's met3 is
    the stub); with draw_pin_metal's metal under the pin it reports nothing, and a second call finds
    nothing to add and leaves the file untouched."""
    import klayout.db as kdb
    from tolerant_sizer import tech
    from tolerant_sizer.verify import klayout_deck
    lay = kdb.Layout()
    lay.dbu = 0.001
    top = lay.create_cell("pins")
    L = tech.LAYER
    for layer, box in ((L.met3_pin, (0.175, 0, 0.975, 0.33)), (L.met3, (0, 0, 0.38, 0.33)),
                       (L.via2, (0.09, 0.065, 0.29, 0.265)), (L.met2, (0.005, 0.025, 0.375, 0.305))):
        top.shapes(lay.layer(*layer)).insert(kdb.DBox(*box))
    gds = tmp_path / "pins.gds"
    lay.write(str(gds))
    before = klayout_deck.run_deck(gds, "pins", tmp_path / "before")
    assert before.items == {"m3.6": 1} and not before.not_run, (before.items, before.not_run)
    assert block.draw_pin_metal(gds, "pins") == 1
    after = klayout_deck.run_deck(gds, "pins", tmp_path / "after")
    assert after.ok, (after.items, after.not_run)
    t = gds.stat().st_mtime_ns
    assert block.draw_pin_metal(gds, "pins") == 0 and gds.stat().st_mtime_ns == t


# ---------------------------------------------------------------- the CI-sized flow
def test_block_closes_at_the_reported_utilisation():
    """The block at the highest closing utilisation that library/reports/block.md reports: ORFS to
    the final GDS; detailed route (0 violations, #stdCellPinNoAp 0, no DRT-0073), Magic full DRC, the
    kit's KLayout deck (any violation fails) and netgen LVS of the merged GDS, OpenSTA at tt and ss,
    the gate-level run against the RTL, each must pass, and the planted DRC, LVS, timing and netlist
    faults must each be caught, as must a met3 square a grid step under m3.6's area while one a
    grid step over it passes (issue 48). Each registry cell is placed as often as the design
    instantiates it."""
    tool.require("make", "yosys", "openroad", "klayout", "magic", "netgen", "sta", "iverilog", "vvp")
    if not os.environ.get("FLOW_HOME"):
        pytest.fail("FLOW_HOME is not set: the block test needs OpenROAD-flow-scripts")
    try:
        p, extra = block.run_check(DESIGN, FLOP, orfs.MAX_CORES, WORK / FLOP)
    except TosError as e:
        pytest.fail(str(e))
    faults = [f"{o.name}: {block._verdict(o)}" + (f" ({o.value.detail})" if hasattr(o.value, "detail") else "")
              for o in block.faults(p, extra)]
    assert set(extra) >= {"drc_control", "klayout_control", "lvs_control", "sta_control", "sim", "sim_control"}, \
        sorted(extra)
    assert not faults, f"at {p.utilisation} %: " + "; ".join(faults)
    des = blockgen.load_design(DESIGN)
    want = {FLOP: des.n}
    for c in des.cells:
        want[c["cell"]] = want.get(c["cell"], 0) + 1
    masters = p.out["area"].value.masters
    assert {c: masters.get(c, (0, 0))[0] for c in want} == want


@pytest.mark.parametrize("best, closes, row", [
    (80, {75: "yes", 80: "yes", 85: "no"}, False),
    (75, {75: "yes", 80: "yes", 85: "no"}, True),      # not the highest that closes
    (85, {75: "yes", 80: "yes", 85: "no"}, True),      # a point that does not close
    (None, {75: "yes"}, True),                         # no 'highest closing' row
])
def test_the_unmet_row_holds_the_sweep_to_its_highest_closing_point(tmp_path, best, closes, row):
    from tolerant_sizer import unmet as U
    (tmp_path / "library/reports").mkdir(parents=True)
    text = "## Utilisation sweep\n\n| CORE_UTILIZATION (%) | closes |\n|---|---|\n"
    text += "".join(f"| {u} | {c} |\n" for u, c in closes.items()) + "\n"
    if best is not None:
        text += f"| highest closing CORE_UTILIZATION (%) | core area (um^2) |\n|---|---|\n| {best} | 1.0 |\n"
    (tmp_path / "library/reports/block.md").write_text(text)
    got = U.block_utilisation(U.Repo(tmp_path), "library/reports/block.md")
    assert bool(got) == row, got
