"""Bad input gets a clear error naming the file and line (or the cell and step); nothing is half-written."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tolerant_sizer import ROOT, flow, tech
from tolerant_sizer.errors import TosError
from tolerant_sizer.gen.cdl import parse_cdl
from tolerant_sizer.gen.placement import load_placement

GOOD = (flow.cdl_path("tos_cel2i_1")).read_text()


def _cdl(tmp_path, text):
    p = tmp_path / "bad.cdl"
    p.write_text(text)
    return p


def _line_of(text, needle):
    return next(i for i, ln in enumerate(text.splitlines(), 1) if needle in ln)


def test_good_cdl_parses():
    sub = parse_cdl(flow.cdl_path("tos_cel2i_1"))
    assert sub.signal_ports == ["A", "B", "Y"]


def test_cdl_that_does_not_parse(tmp_path):
    text = GOOD.replace("XMNA na A VGND VNB", "XMNA na A VGND VNB garbage(")
    p = _cdl(tmp_path, text)
    with pytest.raises(TosError, match=rf"bad.cdl:{_line_of(text, 'garbage(')}"):
        parse_cdl(p)


def test_model_not_in_kit(tmp_path):
    text = GOOD.replace("XMNA na A VGND VNB sky130_fd_pr__nfet_01v8", "XMNA na A VGND VNB sky130_fd_pr__nfet_99v9")
    with pytest.raises(TosError, match=rf"bad.cdl:{_line_of(text, 'nfet_99v9')}.*not one this library uses"):
        parse_cdl(_cdl(tmp_path, text))


def test_width_below_rule(tmp_path):
    text = GOOD.replace("XMNA na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55", "XMNA na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.30")
    with pytest.raises(TosError, match=rf"bad.cdl:{_line_of(text, 'w=0.30')}.*below the rule minimum"):
        parse_cdl(_cdl(tmp_path, text))


@pytest.mark.parametrize("old,new", [
    ("XMNA na A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15", "XMNA na A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.3"),
    ("XMPA pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15", "XMPA pa A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.15"),
])
def test_lvt_length_below_library_minimum(tmp_path, old, new):
    """lvt devices (n and p) need l >= 0.35 um (poly.1b, the library's invariant for both)."""
    assert old in GOOD
    text = GOOD.replace(old, new)
    with pytest.raises(TosError, match=rf"bad.cdl:{_line_of(text, new)} {new.split()[0]}: .*_lvt l=0\.\d+ is below 0\.35"):
        parse_cdl(_cdl(tmp_path, text))
    ok = parse_cdl(_cdl(tmp_path, text.replace(new, new.replace(new.split()[-1], "l=0.35"))))
    assert ok.devices[new.split()[0]].l == 0.35


def test_width_off_grid(tmp_path):
    text = GOOD.replace("w=0.55", "w=0.553", 1)
    with pytest.raises(TosError, match=r"manufacturing grid"):
        parse_cdl(_cdl(tmp_path, text))


def test_port_with_no_device(tmp_path):
    text = GOOD.replace(".subckt tos_cel2i_1 A B VGND", ".subckt tos_cel2i_1 A B Z VGND")
    with pytest.raises(TosError, match=r"port Z .*connects to no device"):
        parse_cdl(_cdl(tmp_path, text))


def test_placement_naming_a_missing_device(tmp_path):
    sub = parse_cdl(flow.cdl_path("tos_maj3_1"))
    text = (flow.cell_dir("tos_maj3_1") / "placement.yaml").read_text().replace("XMN5", "XMN9")
    p = tmp_path / "placement.yaml"
    p.write_text(text)
    with pytest.raises(TosError, match=r"placement.yaml:\d+ \(row n, item \d+\).*'XMN9'"):
        load_placement(p, sub)


def test_placement_wrong_diffusion_neighbour(tmp_path):
    sub = parse_cdl(flow.cdl_path("tos_maj3_1"))
    text = (flow.cell_dir("tos_maj3_1") / "placement.yaml").read_text()
    text = text.replace("n: [X, XMNO, VGND", "n: [X, XMNO, n1")
    p = tmp_path / "placement.yaml"
    p.write_text(text)
    with pytest.raises(TosError, match=r"XMNO connects"):
        load_placement(p, sub)


def _to_lvt(line: str, l: float | None = None) -> str:
    """A CDL device line on the kit's lvt model of its kind, at least the library's lvt length."""
    tok = line.split()
    tok[5] = tok[5].replace("pfet_01v8_hvt", "pfet_01v8_lvt").replace("nfet_01v8", "nfet_01v8_lvt")
    length = max(float(tok[7][2:]), 0.35) if l is None else l
    return " ".join(tok[:7] + [f"l={length:g}"])


# (cell, device, inside a C-element stack): the stacks are the ones the cell's definition names
LVT_PLACES = [
    ("tos_maj3_1", "XMP2", False),      # a pull-up of the majority gate (no C-element in maj3)
    ("tos_cel2i_1", "XMPK2", False),    # the keeper, from the C-element's node straight to VPWR
    ("tos_cel2i_1", "XMPO", False),     # the output inverter
    ("tos_cel2i_1", "XMNK1", False),    # the keeper's inverter
    ("tos_ecff_1", "XMNK2", False),     # the gated keeper's stack (entered through the keeper node)
    ("tos_ecff_1", "XMPCK", False),     # the clock inverter
    ("tos_cel2i_1", "XMPA", True),      # the C-element's p stack, rail side
    ("tos_cel2i_1", "XMNB", True),      # its n stack, node side
    ("tos_ecff_1", "XMPC1", True),      # O1 at the node
    ("tos_ecff_1", "XMPCT", True),      # the TEST bypass beside O2, rail side
    ("tos_ecff_1", "XMNC2", True),
]


@pytest.mark.parametrize("cell, dev, inside", LVT_PLACES, ids=[f"{c}-{d}" for c, d, _ in LVT_PLACES])
def test_lvt_only_in_the_celement_stacks(tmp_path, cell, dev, inside):
    """The brief's invariant: pull-ups on pfet_01v8_hvt, lvt only in C-element stacks."""
    text = flow.cdl_path(cell).read_text()
    line = next(ln for ln in text.splitlines() if ln.split()[:1] == [dev])
    bad = text.replace(line, _to_lvt(line))
    p = tmp_path / f"{cell}.cdl"
    p.write_text(bad)
    if inside:
        assert parse_cdl(p, cell).devices[dev].model.endswith("_lvt")
        return
    with pytest.raises(TosError, match=rf"{cell}.cdl:{_line_of(bad, _to_lvt(line))}: {dev}: .*_lvt outside "
                                       rf"the C-element stacks that .*cells/{cell}/cell.yaml names"):
        parse_cdl(p, cell)


def test_lvt_pull_up_refused_by_the_layout_command(tmp_path, monkeypatch):
    """The issue's input: tos_maj3_1's line 10 on pfet_01v8_lvt (w=0.64 l=0.35): the layout
    command stops naming file and line, and the layout source already written stays as it was."""
    cell = "tos_maj3_1"
    text = flow.cdl_path(cell).read_text()
    line = text.splitlines()[9]
    assert line.startswith("XMP2 ")
    bad = tmp_path / "cells" / cell / f"{cell}.cdl"
    bad.parent.mkdir(parents=True)
    bad.write_text(text.replace(line, "XMP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35"))
    (bad.parent / "cell.yaml").write_text((flow.cell_dir(cell) / "cell.yaml").read_text())
    monkeypatch.setattr(flow, "cdl_path", lambda c: bad)
    out = tmp_path / "layout"
    out.mkdir()
    (out / f"{cell}.py").write_text("# previous good layout\n")
    with pytest.raises(TosError, match=rf"{cell}.cdl:10: XMP2: sky130_fd_pr__pfet_01v8_lvt outside the C-element stacks"):
        flow.write_layout_source(cell, out_dir=out)
    assert (out / f"{cell}.py").read_text() == "# previous good layout\n"


def test_failed_generation_writes_nothing(tmp_path, monkeypatch):
    """A generator error leaves the existing layout source untouched."""
    out = tmp_path / "layout"
    out.mkdir()
    target = out / "tos_maj3_1.py"
    target.write_text("# previous good layout\n")
    bad_sizes = {"XMNO": (0.9, 0.15)}   # taller than the n row: the generator refuses
    with pytest.raises(TosError, match="tos_maj3_1/layout.*XMNO"):
        flow.write_layout_source("tos_maj3_1", sizes=bad_sizes, out_dir=out)
    assert target.read_text() == "# previous good layout\n"
    assert sorted(p.name for p in out.iterdir()) == ["tos_maj3_1.py"]


# ---------------------------------------------------------------- the kit: $PDK_ROOT/$PDK
# command lines that need the kit: each must stop with an error naming the missing kit folder
# before it measures or writes anything (the made-up kit name: nokit)
KIT_COMMANDS = {
    "signoff": ["tolerant_sizer", "signoff", "--cell", "tos_maj3_1", "-j", "1"],
    "liberty": ["tolerant_sizer.libflow", "lib", "--cell", "tos_maj3_1", "--corner", "tt", "-j", "1"],
    "harden": ["tolerant_sizer.harden", "-j", "1"],
}


@pytest.mark.parametrize("name", sorted(KIT_COMMANDS))
def test_wrong_kit_name_is_a_clear_error(name):
    before = {p: p.read_bytes() for p in sorted(flow.LIBRARY.rglob("*")) if p.is_file()}
    env = {**os.environ, "PDK": "nokit"}
    r = subprocess.run([sys.executable, "-m", *KIT_COMMANDS[name]], cwd=ROOT, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    kit = f"{os.environ['PDK_ROOT']}/nokit"
    assert r.returncode == 2, (r.returncode, r.stdout[-500:], r.stderr[-500:])
    assert f"no kit {kit}" in r.stderr and "PDK=nokit" in r.stderr, r.stderr[-500:]
    assert "PASS" not in r.stdout
    after = {p: p.read_bytes() for p in sorted(flow.LIBRARY.rglob("*")) if p.is_file()}
    assert after == before, "library/ changed"


def test_kit_comes_from_pdk_root_and_pdk(monkeypatch):
    root, pdk = os.environ["PDK_ROOT"], os.environ["PDK"]
    assert tech.pdk_root() == Path(root) / pdk and tech.magicrc().name == f"{pdk}.magicrc"
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(TosError, match=rf"no kit {root}/nokit"):
        tech.pdk_root()
    monkeypatch.delenv("PDK")
    with pytest.raises(TosError, match="PDK is not set"):
        tech.pdk_root()
    monkeypatch.setenv("PDK", pdk)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(TosError, match="PDK_ROOT is not set"):
        tech.pdk_root()
