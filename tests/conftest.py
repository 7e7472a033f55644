"""The brief marker: `@pytest.mark.brief(KEY, subject=...)` says that a test is the CI check of
the brief's row KEY (brief.yaml, `ci:` and the planted faults) for one subject: `subject=`, else
the test's `cell` parameter, else its `fault` parameter's name, else '*'.

`pytest --collect-only --brief-map=FILE` writes {KEY: [subjects]} of the collected tests to FILE:
that is how `make unmet` (src/tolerant_sizer/unmet.py) sees which brief checks the suite runs.

The views marker: `@pytest.mark.views(PATTERN, ...)` says that a test checks the shipped files the
patterns match (repository paths, fnmatch). `pytest --views-of=PATH,PATH` runs only the views tests
of those files (`--views-of=*`: every views test): tests/test_damaged_views.py runs them in a
damaged copy of the tree.
"""
from __future__ import annotations

import json
from fnmatch import fnmatch
from pathlib import Path


def pytest_addoption(parser):
    parser.addoption("--brief-map", default=None, metavar="FILE",
                     help="write {brief key: [subjects]} of the collected tests to FILE (JSON)")
    parser.addoption("--views-of", default=None, metavar="PATHS",
                     help="run only the tests marked views whose patterns match one of these "
                          "comma-separated repository paths ('*': every views test)")


def pytest_configure(config):
    config.addinivalue_line("markers", "brief(key, subject=None): the CI check of brief.yaml's row KEY "
                                       "for SUBJECT (default: the test's cell or fault parameter)")
    config.addinivalue_line("markers", "views(*patterns): the test checks the shipped files these "
                                       "repository paths (fnmatch) match")


def views_match(item, paths: list[str]) -> bool:
    """Whether `item` is a views test of one of `paths` ('*' in paths: of any)."""
    pats = [p for m in item.iter_markers("views") for p in m.args]
    return bool(pats) and ("*" in paths or any(fnmatch(f, p) for f in paths for p in pats))


def pytest_collection_modifyitems(config, items):
    paths = config.getoption("--views-of")
    if paths is None:
        return
    paths = [p for p in paths.split(",") if p]
    keep = [it for it in items if views_match(it, paths)]
    config.hook.pytest_deselected(items=[it for it in items if it not in keep])
    items[:] = keep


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
