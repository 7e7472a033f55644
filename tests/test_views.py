"""Library views beyond LEF: Liberty (measured in ngspice), Verilog (Icarus vs SPICE), datasheets.

The full tables come from `make lib` (library/liberty/); these tests run a reduced 2x2 table on
the extracted netlists, check it for monotonic behaviour and against a direct ngspice
measurement, read the Liberty files with OpenSTA, time a small netlist of our cells, compare the
Verilog models with SPICE on the function bench's vectors, and check the datasheets.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import zlib
from pathlib import Path

import numpy as np
import pytest

from tolerant_sizer import flow, libflow, tech
from tolerant_sizer.errors import TosError
from tolerant_sizer.sim import characterize as C
from tolerant_sizer.sim.function import check_function
from tolerant_sizer.sim.ngspice import Session, deck_header
from tolerant_sizer.verify import magic
from tolerant_sizer.views import datasheet, liberty, verilog

COMB = ["tos_cel2i_1", "tos_cel2i_2", "tos_maj3_1", "tos_maj3_2"]
SEQ = ["tos_lat2p_1", "tos_sff_1", "tos_ecff_1", "tos_ecff_2"]
WORK = flow.BUILD / "test_views"
SLEWS = [0.0531329, 0.282311]          # two of the kit's input slews (ns)
LOADS = [0.0013016700, 0.0229662000]   # two of the kit's load indices (pF)


def _rc(cell: str) -> Path:
    """Extracted R+C netlist of a laid-out cell (into build/test_views/)."""
    gds = flow.gds_path(cell)
    if not gds.is_file():
        flow.write_gds(cell)
    return magic.extract_rc(gds, cell, WORK / "rc" / cell)


def _netlist(cell: str) -> Path:
    return _rc(cell) if (flow.LAYOUT_DIR / f"{cell}.py").is_file() else flow.cdl_path(cell)


def _reduced(cell: str, corner: str) -> dict:
    """2x2 characterization (no setup/hold), cached per test session in build/."""
    out = WORK / "reduced" / f"{cell}_{corner}.json"
    lg = C.load_logic(cell)
    if out.is_file():
        return json.loads(out.read_text())
    rec = C.characterize(cell, _netlist(cell), corner, SLEWS, {o: LOADS for o in lg.outputs}, [0.01, 0.5],
                         source="reduced 2x2 test table", constraints=False)
    rec["max_transition"] = 1.5
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_name(f"{out.name}.{os.getpid()}.part")
    part.write_text(json.dumps(rec))
    os.replace(part, out)   # atomic: parallel test workers may compute the same table
    return rec


def _sta(script: str, tmp: Path) -> str:
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    (tmp / "run.tcl").write_text(script + "\nexit\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tmp / "run.tcl")], capture_output=True,
                       text=True, timeout=120, cwd=tmp)
    return p.stdout + p.stderr


# ---------------------------------------------------------------- kit conventions
def test_kit_conventions_and_load_index():
    kit = libflow.kit_facts()
    libflow.check_conventions(kit)   # 50 % delays, 20-80 % slews, derate 1: as ours
    assert kit["slews"][0] == 0.01 and kit["slews"][-1] == 1.5 and len(kit["slews"]) == 7
    assert kit["vio"] == [0.01, 0.5, 1.5]
    # our load index rule reproduces the kit's own index for maj3_1 (read from the kit's Liberty)
    text = libflow.kit_liberty().read_text()
    i = text.index('cell ("sky130_fd_sc_hd__maj3_1")')
    m = re.search(r'cell_rise \("del_1_7_7"\) \{\s*index_1\("[^"]*"\);\s*index_2\("([^"]*)"\)', text[i:])
    kit_idx = [float(x) for x in m.group(1).split(",")]
    ours = libflow.load_index(kit["first_load"], kit_idx[-1])
    assert np.allclose(ours, kit_idx, rtol=1e-5)
    # max_capacitance from like output stages: drive 2 gets more than drive 1
    m1, refs1 = libflow.max_capacitance("tos_maj3_1", "X", kit)
    m2, _ = libflow.max_capacitance("tos_maj3_2", "X", kit)
    assert len(refs1) > 3 and m2 > 1.5 * m1


# ---------------------------------------------------------------- characterization
def _arc(rec, rel, pin):
    return next(a for a in rec["arcs"] if a["related"] == rel and a["pin"] == pin)


@pytest.mark.parametrize("cell", ["tos_maj3_1"])
def test_reduced_table_monotonic(cell):
    rec = _reduced(cell, "tt")
    assert rec["arcs"], "no timing arcs measured"
    for a in rec["arcs"]:
        for nm in ("rise", "fall"):
            if f"cell_{nm}" not in a:
                continue
            d, tr = np.array(a[f"cell_{nm}"]), np.array(a[f"{nm}_transition"])
            assert np.all(np.isfinite(d)) and np.all(d > 0) and np.all(d < 5), (a["related"], nm, d)
            assert np.all(np.diff(d, axis=1) > 0), f"{a['related']} {nm}: delay must grow with load {d}"
            assert np.all(np.diff(d, axis=0) > 0), f"{a['related']} {nm}: delay must grow with slew {d}"
            assert np.all(np.diff(tr, axis=1) > 0), f"{a['related']} {nm}: transition must grow with load {tr}"
    for p, v in rec["pins"].items():
        assert 0.3e-3 < v["capacitance"] < 20e-3, (p, v)   # 0.3-20 fF
    assert rec["leakage"] and all(0 < x["value"] < 1.0 for x in rec["leakage"])  # nW
    assert {a["sense"] for a in rec["arcs"]} == {"positive_unate"}


def test_celement_arcs_are_inverting():
    rec = _reduced("tos_cel2i_1", "tt")
    assert {(a["related"], a["pin"], a["sense"]) for a in rec["arcs"]} == \
        {("A", "Y", "negative_unate"), ("B", "Y", "negative_unate")}
    assert len(rec["leakage"]) == 6   # 4 input vectors + both held values for A != B
    assert rec["liberty"]["groups"][0]["type"] == "statetable"


def _direct_delay(cell: str, netlist: Path, pin: str, side: dict, out: str, slew: float, load: float):
    """Rise and fall delay of `pin` -> `out` with the other inputs at `side`: an own small deck,
    default ngspice options, 1 ps steps (independent of characterize's machinery)."""
    vdd = float(tech.CORNERS["tt"]["vdd"])
    text = netlist.read_text()
    ports = re.search(rf"(?m)^\.subckt\s+{cell}\s+(.*)$", text).group(1).split()
    tr = slew * 1e-9 / 0.6
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", out: "out", pin: "in"}
    for k, v in side.items():
        nodes[k] = "vdd" if v else "0"
    deck = "\n".join([f"* direct {cell}", deck_header("tt", set(re.findall(r"sky130_fd_pr__\w+", text))), text,
                      "Vdd vdd 0 {vdd}", f"Vin in 0 pwl(0 0 2n 0 {2e-9 + tr:.6g} {vdd} 8n {vdd} {8e-9 + tr:.6g} 0)",
                      f"Cl out 0 {load * 1e-12:.6g}", f"X1 {' '.join(nodes[p] for p in ports)} {cell}"])
    with Session(deck, f"{cell}/direct") as s:
        r = s.run_tran(1e-12, 14e-9, max_step=1e-12)
    t, vi, vo = r["time"], r["in"], r["out"]

    def cross(y, t0, t1):
        s_ = y - vdd / 2
        i = np.nonzero((s_[:-1] < 0) != (s_[1:] < 0))[0]
        ts = [t[k] + s_[k] / (s_[k] - s_[k + 1]) * (t[k + 1] - t[k]) for k in i]
        ts = [x for x in ts if t0 <= x <= t1]
        return ts[-1]
    rise = cross(vo, 2e-9, 8e-9) - cross(vi, 2e-9, 8e-9)
    fall = cross(vo, 8e-9, 14e-9) - cross(vi, 8e-9, 14e-9)
    return rise, fall


def test_table_point_agrees_with_direct_measurement():
    cell = "tos_maj3_1"
    rec = _reduced(cell, "tt")
    a = _arc(rec, "A", "X")
    # the table holds the worst of the sensitising conditions (B != C)
    got = [_direct_delay(cell, _rc(cell), "A", side, "X", SLEWS[1], LOADS[1])
           for side in ({"B": 1, "C": 0}, {"B": 0, "C": 1})]
    rise = max(g[0] for g in got) * 1e9
    fall = max(g[1] for g in got) * 1e9
    assert a["cell_rise"][1][1] == pytest.approx(rise, rel=0.15)
    assert a["cell_fall"][1][1] == pytest.approx(fall, rel=0.15)


# ---------------------------------------------------------------- Liberty + OpenSTA
@pytest.fixture(scope="module")
def reduced_libs():
    kit = libflow.kit_facts()
    out = {}
    for corner in ("tt", "ss"):
        recs = [_reduced(c, corner) for c in COMB]
        path = WORK / f"tos_reduced_{corner}.lib"
        liberty.write_liberty(recs, {**tech.CORNERS[corner], "name": corner}, kit, path,
                              ["reduced 2x2 test tables"])
        out[corner] = (path, recs)
    return out


def test_liberty_round_trip(reduced_libs):
    path, recs = reduced_libs["tt"]
    lib = liberty.read_liberty(path)
    assert lib.args[0] == "tos__tt_025C_1v80"
    for r in recs:
        c = lib.one("cell", r["cell"])
        for a in r["arcs"]:
            t = next(t for t in c.one("pin", a["pin"]).find("timing") if t.attrs["related_pin"] == a["related"])
            for nm in ("rise", "fall"):
                if f"cell_{nm}" in a:
                    assert np.allclose(t.table(f"cell_{nm}"), a[f"cell_{nm}"], rtol=1e-8, atol=1e-9)
            assert t.index("cell_rise" if "cell_rise" in a else "cell_fall", 1) == pytest.approx(SLEWS)
        assert len(c.find("leakage_power")) == len(r["leakage"])
        assert c.one("pin", "A").attrs["direction"] == "input"


def _no_warnings(text: str) -> list[str]:
    return [ln for ln in text.splitlines() if re.search(r"warning|error", ln, re.I)]


def test_sta_reads_reduced_liberty_without_warning(reduced_libs, tmp_path):
    for corner, (path, _) in reduced_libs.items():
        lib = f"tos__{tech.CORNERS[corner]['liberty']}"
        out = _sta(f"read_liberty {path}\n" + "\n".join(f"report_lib_cell {lib}/{c}" for c in COMB), tmp_path)
        assert not _no_warnings(out), out
        assert all(f"Cell {c}" in out for c in COMB), out


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_reads_library_liberty_without_warning(corner, tmp_path):
    path = libflow.liberty_path(corner)
    assert path.is_file(), f"{path} missing: run 'make lib'"
    lib_name = path.stem
    out = _sta(f"read_liberty {path}\n" + "\n".join(f"report_lib_cell {lib_name}/{c}" for c in libflow.lib_cells()),
               tmp_path)
    assert not _no_warnings(out), out
    for c in libflow.lib_cells():
        assert f"Cell {c}" in out, f"{c} not in {path}"


NETLIST = """module top (a, b, c, y);
  input a, b, c;
  output y;
  wire n1, n2, n3;
  tos_maj3_1 u1 (.A(a), .B(b), .C(c), .X(n1));
  tos_cel2i_1 u2 (.A(n1), .B(n1), .Y(n2));
  tos_maj3_2 u3 (.A(n2), .B(b), .C(c), .X(n3));
  tos_cel2i_2 u4 (.A(n3), .B(n3), .Y(y));
endmodule
"""


def _report_checks(lib: Path, tmp: Path) -> tuple[str, list[float], float]:
    (tmp / "top.v").write_text(NETLIST)
    out = _sta("\n".join([f"read_liberty {lib}", f"read_verilog {tmp / 'top.v'}", "link_design top",
                          "create_clock -name vclk -period 10", "set_input_delay 0 -clock vclk [all_inputs]",
                          "set_output_delay 0 -clock vclk [all_outputs]", "set_load 0.005 [all_outputs]",
                          "set_input_transition 0.05 [all_inputs]",
                          "report_checks -path_delay max -digits 4 -from [get_ports a]"]), tmp)
    incr = [float(m.group(1)) for m in re.finditer(r"^\s*(-?[\d.]+)\s+[\d.]+\s+[\^v]\s+u\d/", out, re.M)]
    arr = re.search(r"^\s*([\d.]+)\s+data arrival time", out, re.M)
    return out, incr, float(arr.group(1)) if arr else math.nan


def test_report_checks_gives_sane_delays(reduced_libs, tmp_path):
    for corner, (path, recs) in reduced_libs.items():
        out, incr, arrival = _report_checks(path, tmp_path)
        assert not _no_warnings(out), out
        assert len(incr) == 4, out                       # one increment per cell on the path
        assert all(0.02 < d < 2.0 for d in incr), incr    # ns: positive, finite, plausible
        assert arrival == pytest.approx(sum(incr), abs=2e-3)
    tt = _report_checks(reduced_libs["tt"][0], tmp_path)[2]
    ss = _report_checks(reduced_libs["ss"][0], tmp_path)[2]
    assert ss > 1.2 * tt, (tt, ss)                       # the slow corner is slower


# ---------------------------------------------------------------- Verilog vs SPICE
def _iverilog(tb: str, vfile: Path, name: str, defines=()) -> str:
    d = WORK / "verilog" / name
    d.mkdir(parents=True, exist_ok=True)
    (d / "tb.v").write_text(tb)
    cmd = ["iverilog", "-g2012", "-gspecify", *[f"-D{x}" for x in defines], "-o", str(d / "sim"),
           str(d / "tb.v"), str(vfile)]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    p = subprocess.run(["vvp", "-n", str(d / "sim")], capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


def _testbench(cell: str, vectors: list[dict], power: bool) -> str:
    lg = C.load_logic(cell)
    ins, outs = lg.inputs, lg.outputs
    conn = ", ".join(f".{p}({p})" for p in ins + outs)
    if power:
        conn += ", .VPWR(1'b1), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0)"
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)};", f"  wire {', '.join(outs)};",
             f"  {cell} dut ({conn});", "  initial begin"]
    for k, v in enumerate(vectors):
        lines.append("    " + " ".join(f"{p} = 1'b{v[p]};" for p in ins) + " #20;")
        lines.append(f'    $display("V {k} ' + " ".join(f"{o}=%b" for o in outs) + '", ' + ", ".join(outs) + ");")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def _parse_vvp(out: str) -> dict[int, dict[str, str]]:
    res = {}
    for m in re.finditer(r"^V (\d+) (.*)$", out, re.M):
        res[int(m.group(1))] = dict(x.split("=") for x in m.group(2).split())
    return res


@pytest.fixture(scope="module")
def tos_v():
    """tos.v written from the committed tt Liberty into build/ (the writer under test)."""
    lib = libflow.liberty_path("tt")
    assert lib.is_file(), f"{lib} missing: run 'make lib'"
    return verilog.write_verilog(libflow.lib_cells(), lib, WORK / "verilog" / "tos.v")


@pytest.mark.parametrize("cell", COMB)
def test_verilog_matches_spice_function_bench(cell, tos_v):
    rc = _rc(cell)
    fr = check_function(cell, rc, "tt")
    vdd = float(tech.CORNERS["tt"]["vdd"])
    spice = {}
    for v in fr.vectors:
        spice[v.index] = {o: ("1" if lo > 0.8 * vdd else "0" if hi < 0.2 * vdd else "x")
                          for o, (lo, hi) in v.seen.items()}
    vecs = [v.inputs for v in fr.vectors]
    for power in (False, True):
        got = _parse_vvp(_iverilog(_testbench(cell, vecs, power), tos_v, f"{cell}_{int(power)}",
                                   ["USE_POWER_PINS"] if power else []))
        assert len(got) == len(vecs)
        bad = [(k, spice[k], got[k]) for k in spice if spice[k] != got[k]]
        assert not bad, f"{cell}: Verilog differs from SPICE at {bad[:5]}"


@pytest.mark.parametrize("cell", SEQ)
def test_verilog_matches_spice_sequential(cell, tos_v):
    """Sequential cells: the characterization walk's vectors in SPICE (CDL or R+C) vs Icarus."""
    if not flow.cdl_path(cell).is_file():
        pytest.fail(f"{cell}: no CDL")
    lv = C.walk_levels(cell, _netlist(cell), "tt")
    got = _parse_vvp(_iverilog(_testbench(cell, [x["env"] for x in lv], False), tos_v, cell))
    bad = []
    for k, x in enumerate(lv):
        for o, m in x["model"].items():
            if m is None:
                continue
            if x["spice"][o] != m or got[k][o] != str(m):
                bad.append((k, o, m, x["spice"][o], got[k][o]))
    assert not bad, f"{cell}: (vector, pin, model, SPICE, Verilog) differ: {bad[:6]}"
    assert sum(1 for x in lv for m in x["model"].values() if m is not None) > len(lv)


def test_verilog_power_pins_off_gives_x(tos_v):
    tb = "\n".join(["`timescale 1ns/1ps", "module tb;", "  reg A, B, C; wire X;",
                    "  tos_maj3_1 dut (.A(A), .B(B), .C(C), .X(X), .VPWR(1'b0), .VGND(1'b0), .VPB(1'b1), .VNB(1'b0));",
                    '  initial begin A = 1; B = 1; C = 0; #20; $display("V 0 X=%b", X); $finish; end', "endmodule", ""])
    assert _parse_vvp(_iverilog(tb, tos_v, "pwr_off", ["USE_POWER_PINS"]))[0]["X"] == "x"


def test_verilog_specify_delay_is_the_liberty_one(tos_v):
    """With specify, X follows A after the tt Liberty's delay at the stated table point."""
    lib = liberty.read_liberty(libflow.liberty_path("tt"))
    t = next(t for t in lib.one("cell", "tos_maj3_1").one("pin", "X").find("timing") if t.attrs["related_pin"] == "A")
    want = t.table("cell_rise")[verilog.SPEC_SLEW][verilog.SPEC_LOAD]
    tb = "\n".join(["`timescale 1ns/1ps", "module tb;", "  reg A, B, C; wire X; real t0;",
                    "  tos_maj3_1 dut (.A(A), .B(B), .C(C), .X(X));",
                    "  initial begin A = 0; B = 1; C = 0; #20; t0 = $realtime; A = 1; @(posedge X);",
                    '    $display("V 0 d=%0.4f", $realtime - t0); $finish; end', "endmodule", ""])
    got = float(_parse_vvp(_iverilog(tb, tos_v, "specify"))[0]["d"])
    assert got == pytest.approx(want, abs=1.5e-3)


# ---------------------------------------------------------------- datasheets
def _pdf_text(path: Path) -> bytes:
    data = path.read_bytes()
    text = data
    for m in re.finditer(rb"stream\r?\n(.*?)\r?\nendstream", data, re.S):
        try:
            text += zlib.decompress(m.group(1))
        except zlib.error:
            pass
    return text


@pytest.mark.parametrize("cell", libflow.lib_cells())
def test_datasheet_one_page_with_name(cell):
    path = libflow.DATASHEETS / f"{cell}.pdf"
    assert path.is_file(), f"{path} missing: run 'make datasheets'"
    assert datasheet.pdf_pages(path) == 1
    text = _pdf_text(path)
    assert f"({cell})".encode() in text, "cell name not drawn on the page"
    assert b"not yet measured" in text
    assert path.stat().st_size < 400_000


def test_datasheet_writer_one_page(reduced_libs, tmp_path):
    libs = {k: v[0] for k, v in reduced_libs.items()}
    p = datasheet.write_datasheet("tos_maj3_1", libs, flow.gds_path("tos_maj3_1"), tmp_path / "d.pdf")
    assert datasheet.pdf_pages(p) == 1
    text = _pdf_text(p)
    assert b"(tos_maj3_1)" in text and b"setup" not in text   # no flop-only fields for a gate


# ---------------------------------------------------------------- bad input
def test_bad_inputs(tmp_path):
    lg = C.load_logic("tos_maj3_1")
    with pytest.raises(TosError, match="unknown corner"):
        C._Deck("tos_maj3_1", flow.cdl_path("tos_maj3_1"), "xx", lg)
    with pytest.raises(TosError, match="subckt tos_maj3_1"):
        C._Deck("tos_maj3_1", flow.cdl_path("tos_cel2i_1"), "tt", lg)
    wrong = tmp_path / "w.spice"
    wrong.write_text(flow.cdl_path("tos_maj3_1").read_text().replace(" C VGND", " CC VGND"))
    with pytest.raises(TosError, match="differ from cell.yaml"):
        C._Deck("tos_maj3_1", wrong, "tt", lg)
    with pytest.raises(TosError, match="no cells"):
        liberty.write_liberty([], {**tech.CORNERS["tt"], "name": "tt"}, libflow.kit_facts(), tmp_path / "x.lib")
    bad = tmp_path / "cell.yaml"
    bad.write_text("cell: tos_x\nports: {A: input, Y: output}\nsequential: {kind: nonsense}\n")
    with pytest.raises(TosError, match="kind"):
        C.load_logic("tos_x", bad)
    with pytest.raises(TosError, match="unbalanced"):
        liberty.parse_liberty("library (x) { cell (y) { }")
