"""The sizer's flop bench search (sizer/bench.py bench_flop) on a D-to-Q curve that is flat where two
fine windows overlap."""
from __future__ import annotations

import os
from pathlib import Path

os.environ.setdefault("OMP_NUM_THREADS", "1")  # before libngspice loads: one thread per worker
from tolerant_sizer.sizer import bench as B  # noqa: E402

CASE = Path(__file__).parent / "cases" / "tos_ecff_1_flat_dtoq.cdl"


def test_bench_flop_settles_between_two_windows():
    """Each window's minimum sits at its edge, pointing at the other (their shared trials differ by
    more than the edge tolerance from one time grid to the other): the search stops there instead
    of moving between them until it gives up, and reports the minimum over every offset it measured
    (extra['settled'] names the kind)."""
    r = B.bench_flop("tos_ecff_1", CASE, "tt", ties={"SI": 0})
    assert r.extra["settled"] == ["fall"]
    assert r.extra["runs"] == 1 + 2                 # the coarse run and the two windows
    assert 150e-12 < r.delay_fall < 500e-12 and 150e-12 < r.delay_rise < 500e-12
