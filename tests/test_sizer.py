"""The extraction-in-the-loop sizer: spec errors, sized CDL, sizes record, benches, and a short
real run on tos_cel2i_1 (outputs under build/test_sizer/, never library/)."""
from __future__ import annotations

import csv
import os
import shutil
from pathlib import Path

import pytest

from tolerant_sizer import flow
from tolerant_sizer.errors import TosError
from tolerant_sizer.gen.cdl import parse_cdl
from tolerant_sizer.sizer import bench as B
from tolerant_sizer.sizer import loop
from tolerant_sizer.sizer.spec import (load_sizes, load_spec, sized_cdl_text, write_sized_cdl,
                                       write_sizes)

CELL = "tos_cel2i_1"
OUT = flow.BUILD / "test_sizer"
GOOD = """cell: tos_cel2i_1
bench: comb
groups:
  out_n: {devices: [XMNO], w: [0.36, 0.65]}
"""


def _work(name: str) -> Path:
    d = OUT / f"{name}_{os.getpid()}"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def _spec_error(tmp_path, text: str) -> str:
    p = tmp_path / "spec.yaml"
    p.write_text(text)
    with pytest.raises(TosError) as e:
        load_spec(CELL, p)
    return str(e.value)


# ---------------------------------------------------------------- spec
def test_good_spec_loads(tmp_path):
    p = tmp_path / "spec.yaml"
    p.write_text(GOOD)
    sp = load_spec(CELL, p)
    assert [g.name for g in sp.groups] == ["out_n"]
    assert sp.start() == (0.65,)
    assert sp.sizes((0.5,))["XMNO"] == (0.5, 0.15)
    assert sp.sizes((0.5,))["XMPO"] == sp.cdl_sizes["XMPO"]


def test_every_committed_spec_loads():
    specs = [c for c in flow.cells() if (flow.cell_dir(c) / "spec.yaml").is_file()]
    assert CELL in specs
    for c in specs:
        assert load_spec(c).groups


def test_every_spec_loads_against_its_cdl():
    """Also the specs of cells outside the registry (the EC flops' drafts): every device a group
    names is in the cell's CDL, each finger in one group only, bounds within the rules."""
    from tolerant_sizer.sizer.__main__ import spec_cells
    cells = spec_cells()
    assert "tos_ecff_1" in cells
    for c in cells:
        sp = load_spec(c)
        assert sp.groups
        # the start is the CDL: a group ties only devices the CDL sizes alike
        assert sp.sizes(sp.start()) == sp.cdl_sizes, c


def test_group_takes_every_finger_of_a_device(tmp_path):
    """A device drawn in fingers (NAME, NAME_2 ... in the CDL) is named once in a group; naming a
    finger again in another group is an error."""
    cell = "tos_ecff_2"
    fingers = [d for d in parse_cdl(flow.cdl_path(cell), cell).devices if d.split("_")[0] == "XMNC2"]
    assert len(fingers) > 1
    p = tmp_path / "spec.yaml"
    p.write_text(f"cell: {cell}\nbench: flop\ngroups:\n  c: {{devices: [XMNC2], w: [0.36, 0.65]}}\n")
    sp = load_spec(cell, p)
    assert sp.groups[0].devices == sorted(fingers, key=lambda d: int(d.rsplit("_", 1)[1]) if "_" in d else 1)
    assert all(w == 0.5 for w, _ in (sp.sizes((0.5,))[d] for d in fingers))
    p.write_text(p.read_text() + f"  d: {{devices: [{fingers[1]}], w: [0.36, 0.65]}}\n")
    with pytest.raises(TosError, match="already in group"):
        load_spec(cell, p)


def test_spec_unknown_key(tmp_path):
    msg = _spec_error(tmp_path, GOOD + "speed: fast\n")
    assert "spec.yaml:5" in msg and "speed" in msg and "unknown key" in msg


def test_spec_unknown_group_key(tmp_path):
    msg = _spec_error(tmp_path, GOOD.replace("w: [0.36, 0.65]", "w: [0.36, 0.65], ratio: 2"))
    assert "spec.yaml:4" in msg and "groups.out_n.ratio" in msg


def test_spec_unknown_device(tmp_path):
    msg = _spec_error(tmp_path, GOOD.replace("[XMNO]", "[XMNO, XMNQ]"))
    assert "spec.yaml:4" in msg and "XMNQ" in msg and "not in" in msg


@pytest.mark.parametrize("group, rule", [
    ("out_n: {devices: [XMNO], w: [0.30, 0.65]}", "0.36"),      # nfet below areaid.standardc minimum
    ("out_p: {devices: [XMPO], w: [0.36, 1.0]}", "0.42"),       # pfet below difftap.2
    ("fb: {devices: [XMPK2, XMNK2], l: [0.10, 2.0]}", "0.15"),  # below poly.1a
])
def test_spec_bound_below_rule(tmp_path, group, rule):
    msg = _spec_error(tmp_path, f"cell: {CELL}\ngroups:\n  {group}\n")
    assert "spec.yaml:3" in msg and "below" in msg and rule in msg


def test_spec_off_grid_and_special_with_long_l(tmp_path):
    assert "grid" in _spec_error(tmp_path, GOOD.replace("0.36, 0.65", "0.362, 0.65"))
    msg = _spec_error(tmp_path, f"cell: {CELL}\ngroups:\n  k: {{devices: [XMNK2], w: [0.36, 0.6]}}\n")
    assert "special_nfet" in msg


def test_spec_device_twice_and_lvt(tmp_path):
    msg = _spec_error(tmp_path, GOOD + "  again: {devices: [XMNO], w: [0.36, 0.6]}\n")
    assert "already in group" in msg
    msg = _spec_error(tmp_path, GOOD.replace("w: [0.36, 0.65]", "w: [0.42, 0.65], model: sky130_fd_pr__nfet_01v8_lvt"))
    assert "lvt" in msg


# ---------------------------------------------------------------- sized CDL and record
def test_sized_cdl(tmp_path):
    cdl = flow.cdl_path(CELL)
    text = sized_cdl_text(cdl, {"XMNO": (0.4, 0.15), "XMPO": (0.8, 0.15), "XMNA": (0.6, 0.15)})
    lines = {ln.split()[0]: ln.split() for ln in text.splitlines() if ln.startswith("X")}
    assert lines["XMNO"][5] == "sky130_fd_pr__special_nfet_01v8" and "w=0.4" in lines["XMNO"]
    assert lines["XMPO"][5] == "sky130_fd_pr__pfet_01v8_hvt" and "w=0.8" in lines["XMPO"]
    assert lines["XMNB"] == next(ln.split() for ln in cdl.read_text().splitlines() if ln.startswith("XMNB"))
    out = write_sized_cdl(cdl, {"XMNO": (0.4, 0.15)}, tmp_path / "s.cdl")
    assert parse_cdl(out, CELL).devices["XMNO"].w == 0.4
    with pytest.raises(TosError, match="special_nfet"):
        sized_cdl_text(cdl, {"XMNO": (0.4, 0.5)})
    with pytest.raises(TosError, match="XMZZ"):
        sized_cdl_text(cdl, {"XMZZ": (0.4, 0.15)})


def test_sizes_record(tmp_path):
    assert load_sizes(CELL, tmp_path) is None
    p = write_sizes(CELL, {"XMNO": (0.4, 0.15)}, {"delay_s": 1e-10}, tmp_path)
    got = load_sizes(CELL, tmp_path)
    assert got["XMNO"] == (0.4, 0.15) and got["XMPO"] == (1.0, 0.15)
    p.write_text(p.read_text().replace("XMNO:", "XMNX:"))
    with pytest.raises(TosError, match="XMNX"):
        load_sizes(CELL, tmp_path)


# ---------------------------------------------------------------- benches
def test_comb_plan_covers_every_arc():
    from tolerant_sizer.sim.function import load_cell_def
    vec, plan = B.comb_plan(load_cell_def(CELL))
    # C-element: each input completes the agreement in both directions
    assert sorted((i, d) for _, i, _, d, _ in plan) == [(0, "fall"), (0, "rise"), (1, "fall"), (1, "rise")]
    for k, i, _, _, _ in plan:
        diff = [a != b for a, b in zip(vec[k - 1][0], vec[k][0])]
        assert diff.count(True) == 1 and diff[i]
    _, plan = B.comb_plan(load_cell_def("tos_maj3_1"))
    assert len(plan) == 12


def _kit_flop_netlist(d: Path) -> Path:
    net = d / "kitff.spice"
    net.write_text(B.kit_subckt("sky130_fd_sc_hd__dfxtp_1") +
                   "\n.subckt kitff CLK D Q VGND VNB VPB VPWR\n"
                   "X1 CLK D VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_1\n.ends\n")
    return net


def test_bench_flop_on_kit_dfxtp():
    d = _work("flop")
    r = B.bench_flop("kitff", _kit_flop_netlist(d), "tt")
    for k in ("rise", "fall"):
        dq, setup, cq = getattr(r, f"delay_{k}"), r.extra[f"setup_{k}"], r.extra[f"clk_q_{k}"]
        assert abs(dq - (setup + cq)) < 1e-15              # D-to-Q = setup + clk-to-Q at the minimum
        assert 100e-12 < dq < 1e-9 and 0 < cq < dq
        # the minimum is inside the fine sweep, not at its largest offset (so the sweep found it)
        assert r.extra[f"offset_{k}"] < B.COARSE_FIRST + (B.N_COARSE - 1) * B.COARSE
    assert 1e-15 < r.energy < 1e-12 and 0 < r.energy_in < r.energy * 2


def test_bench_flop_refuses_untied_pins(tmp_path):
    net = tmp_path / "sff.spice"
    net.write_text(B.kit_subckt("sky130_fd_sc_hd__sdfxtp_1"))
    with pytest.raises(TosError, match="SC"):
        B.bench_flop("sky130_fd_sc_hd__sdfxtp_1", net, "tt")


# ---------------------------------------------------------------- the loop
def test_loop_on_cel2i_counts_infeasible_and_writes_a_clean_layout():
    """A few real steps: out_n may grow to 0.80 um but the n row holds 0.65 um, so the generator
    refuses that step (counted infeasible, never simulated); the chosen layout passes DRC and LVS."""
    from tolerant_sizer.gen.emit import write_gds
    from tolerant_sizer.verify import magic, netgen

    d = _work("loop")
    spec = d / "spec.yaml"
    spec.write_text(f"""cell: {CELL}
bench: comb
target: {{delay: self}}
search: {{step: 0.15, min_step: 0.05, max_steps: 4}}
groups:
  out_n: {{devices: [XMNO], w: [0.65, 0.80]}}
  stack_n: {{devices: [XMNA, XMNB], w: [0.36, 0.65]}}
""")
    lib, build = d / "library", d / "build"
    lines = []
    run = loop.size_cell(CELL, spec, library=lib, build=build, log=lines.append)
    assert 1 <= len(run.steps) <= 4
    gen_fail = [s for s in run.steps if s.verdict["layout"] == "fail"]
    assert gen_fail and all(s.result is None and not s.accepted for s in gen_fail)
    assert "exceeds the n-row height" in gen_fail[0].note
    assert run.infeasible == len([s for s in run.steps if s.infeasible]) >= 1
    assert any("infeasible" in ln for ln in lines)
    # CSV: one row per step, every check has a verdict
    rows = list(csv.DictReader(open(lib / "reports" / "sizing" / f"{CELL}.csv")))
    assert len(rows) == len(run.steps)
    for r in rows:
        for c in loop.CHECKS:
            assert r[c] in ("pass", "fail", "skip", "off")
    bad = [r for r in rows if r["layout"] == "fail"]
    assert bad and all(r["delay_ps"] == "" and r["feasible"] == "no" for r in bad)
    best = [r for r in rows if r["step"] == str(run.best.n)][0]
    assert all(best[c] == "pass" for c in loop.CHECKS)
    assert (build / "sizing" / f"{CELL}.png").stat().st_size > 1000
    # the written layout source rebuilds a cell that passes DRC and LVS against the sized CDL
    assert load_sizes(CELL, lib) == run.best.sizes
    mod = flow.load_layout_module(CELL, lib / "layout")
    gds = write_gds(mod.cell(), d / "check" / f"{CELL}.gds")
    assert magic.drc(gds, CELL, d / "check" / "drc").count == 0
    ref = write_sized_cdl(flow.cdl_path(CELL), load_sizes(CELL, lib), d / "check" / f"{CELL}.cdl")
    spice = magic.extract_lvs(gds, CELL, d / "check" / "ext")
    assert netgen.lvs(spice, ref, CELL, d / "check" / "lvs").ok


def test_better_orders_target_then_energy_then_area(tmp_path):
    p = tmp_path / "spec.yaml"
    p.write_text(GOOD)
    sp = load_spec(CELL, p)

    def st(delay, energy, area):
        s = loop.Step(0, (0.5,), {})
        s.result, s.area = B.BenchResult(delay, delay, energy, 0.0), area
        return s
    t = 100e-12
    assert loop.better(st(90e-12, 2e-15, 10), st(101e-12, 1e-15, 5), sp, t)     # meets vs misses
    assert loop.better(st(104e-12, 9e-15, 10), st(105e-12, 1e-15, 5), sp, t)    # both miss: smaller miss
    assert loop.better(st(99e-12, 1.0e-15, 10), st(90e-12, 1.1e-15, 5), sp, t)  # energy beyond tolerance
    assert loop.better(st(99e-12, 1.005e-15, 9), st(90e-12, 1.0e-15, 10), sp, t)  # energy tie: area
    assert not loop.better(st(99e-12, 1.005e-15, 10), st(90e-12, 1.0e-15, 10), sp, t)
    assert loop.better(st(99e-12, 0.999e-15, 10), st(90e-12, 1.0e-15, 10), sp, t)  # full tie: energy strictly


def test_make_deps_order_ecff_after_sff():
    from tolerant_sizer.sizer.__main__ import deps_text, spec_cells
    text = deps_text()
    assert "size-tos_ecff_1: $(filter size-tos_sff_1," in text
    for c in spec_cells():
        other = load_spec(c).target.get("cell")
        assert (f"size-{c}: $(filter size-{other}," in text) == bool(other)

