"""The brief marker: `@pytest.mark.brief(KEY, subject=...)` says that a test is the CI check of
the brief's row KEY (brief.yaml, `ci:` and the planted faults) for one subject: `subject=`, else
the test's `cell` parameter, else its `fault` parameter's name, else '*'.

`pytest --collect-only --brief-map=FILE` writes {KEY: [subjects]} of the collected tests to FILE:
that is how `make unmet` (src/tolerant_sizer/unmet.py) sees which brief checks the suite runs.
"""
from __future__ import annotations

import json
from pathlib import Path


def pytest_addoption(parser):
    parser.addoption("--brief-map", default=None, metavar="FILE",
                     help="write {brief key: [subjects]} of the collected tests to FILE (JSON)")


def pytest_configure(config):
    config.addinivalue_line("markers", "brief(key, subject=None): the CI check of brief.yaml's row KEY "
                                       "for SUBJECT (default: the test's cell or fault parameter)")


def brief_subject(item, marker) -> str:
    if marker.kwargs.get("subject"):
        return str(marker.kwargs["subject"])
    params = getattr(getattr(item, "callspec", None), "params", {})
    if "cell" in params:
        return str(params["cell"])
    if "fault" in params:
        return str(getattr(params["fault"], "name", params["fault"]))
    return "*"


def pytest_collection_finish(session):
    out = session.config.getoption("--brief-map")
    if not out:
        return
    found: dict[str, set[str]] = {}
    for item in session.items:
        for m in item.iter_markers("brief"):
            found.setdefault(str(m.args[0]), set()).add(brief_subject(item, m))
    Path(out).write_text(json.dumps({k: sorted(v) for k, v in sorted(found.items())}, indent=1) + "\n")
