"""Trajectory plot of a sizing run: delay (rise, fall, target), energy and area against the step.
Infeasible steps are marked on every panel's bottom edge; accepted steps are joined."""
from __future__ import annotations

import os
import tempfile
from pathlib import Path


def plot_run(spec, steps, target: float, out: Path) -> Path:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    sim = [s for s in steps if s.result is not None]
    acc = [s for s in steps if s.accepted]
    bad = [s.n for s in steps if s.infeasible]
    fig, ax = plt.subplots(3, 1, sharex=True, figsize=(8, 8))
    n = lambda ss: [s.n for s in ss]  # noqa: E731
    ax[0].plot(n(sim), [s.result.delay_rise * 1e12 for s in sim], "^", ms=4, label="rise")
    ax[0].plot(n(sim), [s.result.delay_fall * 1e12 for s in sim], "v", ms=4, label="fall")
    ax[0].plot(n(acc), [s.result.delay * 1e12 for s in acc], "k-", lw=1, label="best (worst of r/f)")
    ax[0].axhline(target * 1e12, color="r", ls="--", lw=1, label="target")
    ax[0].set_ylabel("delay (ps)")
    ax[1].plot(n(sim), [s.result.energy * 1e15 for s in sim], "o", ms=3, label="cell")
    ax[1].plot(n(sim), [(s.result.energy + s.result.energy_in) * 1e15 for s in sim], "s", ms=3,
               label="cell + input drivers")
    ax[1].plot(n(acc), [(s.result.energy + s.result.energy_in) * 1e15 for s in acc], "k-", lw=1)
    ax[1].set_ylabel("energy / cycle (fJ)")
    lay = [s for s in steps if s.area is not None]
    ax[2].plot(n(lay), [s.area for s in lay], "o", ms=3)
    ax[2].plot(n(acc), [s.area for s in acc], "k-", lw=1)
    ax[2].set_ylabel("area (um2)")
    ax[2].set_xlabel("step")
    for a in ax:
        if bad:
            a.plot(bad, [0] * len(bad), "rx", transform=a.get_xaxis_transform(), clip_on=False,
                   label=f"infeasible ({len(bad)})")
        a.grid(alpha=0.3)
        if a.get_legend_handles_labels()[0]:
            a.legend(fontsize=7, loc="best")
    fig.suptitle(f"{spec.cell}: sizing at {spec.corner} ({len(steps)} steps)")
    fig.tight_layout()
    fd, tmp = tempfile.mkstemp(suffix=".png", dir=out.parent)
    os.close(fd)
    try:
        fig.savefig(tmp, dpi=110)
        os.replace(tmp, out)
    finally:
        plt.close(fig)
        Path(tmp).unlink(missing_ok=True)
    return out
