"""Charge injection on the CDLs at tt (short version of `make harden`).

Q0 here is the first steps of the bisection on tos_sff_1's PH1 (CLK low, to 1 fC): a bound the
full run's Q0 (smallest over every latch, to 0.1 fC) does not exceed. tos_ecff_1 must hold Q at
Q0 and 10 x Q0; the same strikes flip tos_sff_1 (the strike is real), and tos_ecff_1 with its
C-element replaced by an inverter of O1 loses Q (the hardening comes from the C-element)."""
from __future__ import annotations

import os
import re

import pytest

from tolerant_sizer import flow

os.environ.setdefault("OMP_NUM_THREADS", "1")  # before libngspice loads: one thread per worker
from tolerant_sizer.sim import harden as H

REF, EC = "tos_sff_1", "tos_ecff_1"
CORNER = "tt"
Q0_NET = ("ph1_x", "low", 0)   # PH1's storage net at 1 (Q = 0)
# the C-element (stacks, TEST bypass) and keeper feedback of tos_ecff_1.cdl
C_DEVICES = ("XMPCA", "XMPCB", "XMNCB", "XMNCA", "XMPCT", "XMNCT", "XMPK2", "XMNK2")


@pytest.fixture
def tmp_path(request):
    """Generated files go under build/ (one folder per test)."""
    d = flow.BUILD / "test_harden" / re.sub(r"[^\w.-]+", "_", request.node.name)
    d.mkdir(parents=True, exist_ok=True)
    return d


def cdl(cell):
    return flow.cdl_path(cell)


@pytest.fixture(scope="module")
def bisection():
    with H.StrikeBench(REF, cdl(REF), CORNER, nets=[Q0_NET[0]]) as b:
        return b.qcrit(*Q0_NET, res=1.0)


@pytest.fixture(scope="module")
def q0(bisection):
    hi, lo, runs = bisection
    assert hi is not None
    return hi


def test_bisection_first_steps(bisection):
    hi, lo, runs = bisection
    assert hi is not None and 0 < hi - lo <= 1.0
    assert runs[0].q == H.Q_START
    by_q = {s.q: s for s in runs}
    assert by_q[hi].flipped and by_q[hi].q_glitch, "PH1 upset must reach Q in the reference flop"
    assert lo == 0 or not by_q[lo].flipped
    assert all(s.flipped == (s.q >= hi) for s in runs), "flipping is not monotonic in the charge"


HANDFUL = [("ph1_x", "low"), ("lb_x", "low"), ("ph2_x", "high"), ("la_xb", "high")]


@pytest.mark.parametrize("net,phase", HANDFUL)
def test_ecff_holds(net, phase, q0):
    with H.StrikeBench(EC, cdl(EC), CORNER, nets=[net]) as b:
        for v in (0, 1):
            for m in (1, 10):
                s = b.strike(net, phase, v, m * q0)
                assert s.held, f"{EC} {net} CLK {phase} v={v} {m} x Q0 ({m * q0:.1f} fC): {s.failures()}"
                if m == 10:
                    assert s.state_flipped, f"10 x Q0 did not upset {net}: the strike proves nothing"


@pytest.mark.parametrize("net,phase", [("ph1_x", "low"), ("ph2_x", "high")])
def test_strike_is_real(net, phase, q0):
    with H.StrikeBench(REF, cdl(REF), CORNER, nets=[net]) as b:
        for v in (0, 1):
            s = b.strike(net, phase, v, 10 * q0)
            assert s.flipped and s.q_glitch, f"{REF} {net} CLK {phase} v={v} 10 x Q0 did not flip Q"


def test_celement_is_the_hardening(q0, tmp_path):
    text = cdl(EC).read_text()
    lines = text.splitlines()
    names = {ln.split()[0] for ln in lines if ln.strip() and not ln.startswith(("*", "."))}
    assert set(C_DEVICES) <= names
    keep = [ln for ln in lines if not (ln.split() and ln.split()[0] in C_DEVICES)]
    i = next(k for k, ln in enumerate(keep) if ln.lower().startswith(".ends"))
    keep[i:i] = ["XMPCI cx ph1_x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15",
                 "XMNCI cx ph1_x VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15"]
    variant = tmp_path / f"{EC}_inverter.cdl"
    variant.write_text("\n".join(keep) + "\n")
    assert not re.search(r"lb_x\s+cpa|cx\s+lb_x", variant.read_text())
    with H.StrikeBench(EC, variant, CORNER, nets=["ph1_x"]) as b:
        for v in (0, 1):
            s = b.strike("ph1_x", "low", v, 10 * q0)
            assert not s.held and s.q_glitch, f"without the C-element Q still held (v={v})"
