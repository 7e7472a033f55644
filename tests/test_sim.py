"""ngspice layer and function benches: trimmed models, sessions, truth tables, broken cells."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from tolerant_sizer import tech
from tolerant_sizer.errors import TosError
from tolerant_sizer.sim import function as F
from tolerant_sizer.sim.models import trimmed_models
from tolerant_sizer.sim.ngspice import Session, deck_header

INV_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
INV_BODY = """
X1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Vdd vdd 0 {vdd}
Va a 0 pulse(0 {vdd} 1n 80p 80p 2n 4n)
C1 y 0 5f
"""
CELLS = ["tos_cel2i_1", "tos_cel2i_2", "tos_maj3_1", "tos_maj3_2"]


def _inv(corner: str, models: str) -> dict[str, np.ndarray]:
    with Session(f"* inverter {corner}\n{models}" + INV_BODY, f"inv/{corner}", backend="subprocess") as s:
        return s.run_tran(5e-12, 8e-9)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_trimmed_models_bit_identical(corner, tmp_path):
    c = tech.CORNERS[corner]
    full = _inv(corner, f".lib {tech.combined_models()} {c['lib']}\n.param vdd={c['vdd']}\n.temp {c['temp']}\n")
    trimmed = _inv(corner, deck_header(corner, INV_DEVICES))
    assert np.array_equal(full["time"], trimmed["time"])
    assert np.array_equal(full["y"], trimmed["y"])
    assert np.ptp(full["y"]) > 0.9 * c["vdd"]  # the inverter really switched
    path = trimmed_models(corner, INV_DEVICES)
    text = path.read_text()
    assert re.search(r"(?m)^\.option scale=1\.0u", text)
    assert path.stat().st_size < 0.5 * sum(p.stat().st_size for p in
                                           tech.combined_models().parent.glob("continuous/models_*.spice"))


def test_trimmed_models_keep_the_corner():
    tt = _inv("tt", deck_header("tt", INV_DEVICES))
    ss = _inv("ss", deck_header("ss", INV_DEVICES).replace("vdd=1.6", "vdd=1.8").replace(".temp 100", ".temp 25"))
    # same supply and temperature, different model section: the waveforms must differ
    assert len(tt["time"]) != len(ss["time"]) or not np.allclose(tt["y"], ss["y"], atol=1e-3)
    with pytest.raises(TosError, match="not in the kit"):
        trimmed_models("tt", {"sky130_fd_pr__nfet_no_such"})
    with pytest.raises(TosError, match="unknown corner"):
        trimmed_models("xx", INV_DEVICES)


def test_lib_and_subprocess_agree_and_alter():
    deck = "* inv\n" + deck_header("tt", INV_DEVICES) + INV_BODY
    with Session(deck, "inv/lib", backend="lib") as s:
        a = s.run_tran(5e-12, 8e-9)
        s.alter("c1", 50e-15)
        b = s.run_tran(5e-12, 8e-9)
    with Session(deck, "inv/proc", backend="subprocess") as s:
        a2 = s.run_tran(5e-12, 8e-9)
        s.alter("c1", 50e-15)
        b2 = s.run_tran(5e-12, 8e-9)
    assert np.array_equal(a["y"], a2["y"]) and np.array_equal(b["y"], b2["y"])
    # a 10x load slows the falling edge: later 50 % crossing
    def t50(r):
        t, y = r["time"], r["y"]
        i = np.nonzero((t > 1e-9) & (y < 0.9))[0][0]
        return t[i]
    assert t50(b) > t50(a) + 20e-12


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_function_hand_written_cells(cell, corner):
    r = F.check_function(cell, F.CELLS_DIR / cell / f"{cell}.cdl", corner)
    assert r.ok, "\n".join(r.failures)
    for v in r.vectors:
        for o, want in v.expected.items():
            lo, hi = v.seen[o]
            assert (lo > 0.8 * tech.CORNERS[corner]["vdd"]) if want else (hi < 0.2 * tech.CORNERS[corner]["vdd"])


def test_vector_walks_cover_everything():
    maj = F._state_walk(F.load_cell_def("tos_maj3_1"))
    pairs = {(a[0], b[0]) for a, b in zip(maj, maj[1:])}
    assert len(pairs) == 8 * 7  # every vector entered from every other one
    for vin, exp, _ in maj:
        assert exp["X"] == int(sum(vin) >= 2)
    cel = F._state_walk(F.load_cell_def("tos_cel2i_1"))
    holds = {(vin, exp["Y"]) for vin, exp, long_ in cel if long_}
    assert holds == {((0, 1), 0), ((1, 0), 0), ((0, 1), 1), ((1, 0), 1)}
    states = {(vin, exp["Y"]) for vin, exp, _ in cel}
    assert ((0, 0), 1) in states and ((1, 1), 0) in states and len(states) == 6


def _copy_cdl(cell: str, tmp_path: Path, edit) -> Path:
    src = (F.CELLS_DIR / cell / f"{cell}.cdl").read_text()
    out = edit(src)
    assert out != src
    p = tmp_path / f"{cell}.cdl"
    p.write_text(out)
    return p


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_missing_keeper_fails(tmp_path, corner):
    p = _copy_cdl("tos_cel2i_1", tmp_path,
                  lambda s: "\n".join(ln for ln in s.splitlines() if not re.match(r"XM[PN]K2\b", ln)))
    r = F.check_function("tos_cel2i_1", p, corner)
    assert not r.ok
    assert any("held" in f and "vector #" in f and "Y expected" in f for f in r.failures), r.failures


def test_wrong_pulldown_fails(tmp_path):
    # XMN2's gate moved from B to C: the A&B pull-down branch becomes A&C
    p = _copy_cdl("tos_maj3_1", tmp_path, lambda s: s.replace("XMN2 n1 B VGND", "XMN2 n1 C VGND"))
    r = F.check_function("tos_maj3_1", p, "tt")
    assert not r.ok
    assert all("A=1 B=1 C=0" in f.split("(from")[0] for f in r.failures), r.failures
    assert any("X expected 1" in f for f in r.failures)


def test_garbage_and_non_converging_decks_raise(tmp_path):
    with pytest.raises(TosError, match="garbage"):
        with Session("* bad\nthis is not spice\nR1 a\n", "garbage", backend="lib") as s:
            s.run_tran(1e-12, 1e-9)
    with pytest.raises(TosError, match="garbage2"):
        with Session("* bad\nthis is not spice\nR1 a\n", "garbage2", backend="subprocess") as s:
            s.run_tran(1e-12, 1e-9)
    loop = "* loop\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n"
    for be in ("lib", "subprocess"):
        with pytest.raises(TosError, match=r"loop/cellX vec 3.*(singular|ngspice)"):
            with Session(loop, "loop", backend=be) as s:
                s.run_tran(1e-12, 1e-9, what="cellX vec 3")
    # a hang is stopped by the timeout
    slow = "* slow\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n"
    for be in ("lib", "subprocess"):
        with pytest.raises(TosError, match="timed out"):
            with Session(slow, "slow", timeout=0.5, backend=be) as s:
                s.run_tran(1e-15, 1e-3)
    # the library is usable again afterwards
    with Session("* ok\nV1 a 0 1\nR1 a 0 1k\n", "ok", backend="lib") as s:
        assert s.run_tran(1e-10, 1e-9)["a"][-1] == pytest.approx(1.0)


def test_bad_netlists_raise(tmp_path):
    p = tmp_path / "x.cdl"
    p.write_text(".subckt other A B VGND VNB VPB VPWR Y\n.ends\n")
    with pytest.raises(TosError, match="no '.subckt tos_cel2i_1'"):
        F.check_function("tos_cel2i_1", p, "tt")
    p.write_text(".subckt tos_cel2i_1 A B VGND VPB VPWR Y\n.ends\n")
    with pytest.raises(TosError, match="ports"):
        F.check_function("tos_cel2i_1", p, "tt")
    p = _copy_cdl("tos_maj3_1", tmp_path, lambda s: s.replace("XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42",
                                                              "XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.1"))
    with pytest.raises(TosError, match=r"tos_maj3_1/function/tt.*xmn2"):
        F.check_function("tos_maj3_1", p, "tt")


def test_cell_definition_errors(tmp_path):
    y = tmp_path / "cell.yaml"
    y.write_text("cell: c\nports: {A: input, X: output, VGND: ground, VNB: pwell, VPB: nwell, VPWR: power}\n"
                 "outputs: {X: {function: 'A & Q'}}\n")
    with pytest.raises(TosError, match="'Q' in function is not an input"):
        F.load_cell_def("c", y)
    y.write_text("cell: c\nports: {A: input, X: output, VGND: ground, VNB: pwell, VPB: nwell, VPWR: power}\n"
                 "outputs: {X: {function: '!(A'}}\n")
    with pytest.raises(TosError):
        F.load_cell_def("c", y)
    e = F._Expr("!A ^ (B | 0) & 1", ["A", "B"], "x")
    assert [e({"A": a, "B": b}) for a in (0, 1) for b in (0, 1)] == [1, 0, 0, 1]
