"""README.md says no more than the tree (issue 37): the cells its first lines name as shipped are
exactly the registry's (tests/test_views.py checks that library/ holds every view of each), the ones
named as not built are exactly the brief's first-release cells outside the registry, and no sentence
gives an issue's state (the issue list does that). A damaged copy of each must fail."""
from __future__ import annotations

import re

import pytest
import yaml

from tolerant_sizer import ROOT, flow

README = (ROOT / "README.md").read_text()
SHIPPED = "Shipped in `library/` today"
NOT_BUILT = "Not built yet"


def _named(text: str, start: str) -> set[str]:
    """The cells named (`tos_...`) in the paragraph of `text` that starts with `start`."""
    m = re.search(rf"^{re.escape(start)}.*?(?:\n\n|\Z)", text, re.S | re.M)
    if m is None:
        raise AssertionError(f"README.md has no paragraph starting {start!r}")
    return set(re.findall(r"`(tos_\w+)`", m.group(0)))


def _first_release_not_built() -> set[str]:
    brief = yaml.safe_load((ROOT / "brief.yaml").read_text())
    return set(brief["cells"]["first_release"]) - set(flow.cells())


def _issue_states(text: str) -> list[str]:
    sentences = re.split(r"(?<=[.!?])\s+", " ".join(text.split()))
    return [s for s in sentences if re.search(r"\b[Ii]ssues? \d+\b[^.]*\b(open|closed|resolved|fixed)\b", s)]


def problems(text: str) -> list[str]:
    out = []
    if _named(text, SHIPPED) != set(flow.cells()):
        out.append(f"shipped: README names {sorted(_named(text, SHIPPED))}, the registry holds {flow.cells()}")
    if _named(text, NOT_BUILT) != _first_release_not_built():
        out.append(f"not built: README names {sorted(_named(text, NOT_BUILT))}, "
                   f"brief.yaml's first release outside the registry: {sorted(_first_release_not_built())}")
    out += [f"an issue's state: {s!r}" for s in _issue_states(text)]
    return out


def test_readme_says_what_library_ships():
    assert problems(README) == []


@pytest.mark.parametrize("damage", ["ecff_shipped", "sff_dropped", "ecff_built", "issue_state"])
def test_damaged_readme_fails(damage):
    shipped_line = next(ln for ln in README.splitlines() if "`tos_sff_1`" in ln and "`tos_lat2p_1`" in ln)
    text = {
        "ecff_shipped": README.replace(shipped_line, shipped_line.replace("`tos_sff_1`", "`tos_sff_1`, `tos_ecff_1`")),
        "sff_dropped": README.replace(shipped_line, shipped_line.replace(", `tos_sff_1`", "")),
        "ecff_built": README.replace(f"{NOT_BUILT} (no view in `library/`): `tos_ecff_1`, `tos_ecff_2`",
                                     f"{NOT_BUILT} (no view in `library/`): `tos_ecff_2`"),
        "issue_state": README.replace("## Status\n", "## Status\n\nIssue 8 stays open until then.\n"),
    }[damage]
    assert text != README
    assert problems(text)
