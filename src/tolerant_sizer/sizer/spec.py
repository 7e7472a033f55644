"""Sizing spec (cells/<cell>/spec.yaml), sized CDL copies and the library's record of chosen sizes.

spec.yaml keys (unknown keys are errors; errors name the file, the key and its line):
  cell:      the cell name (must match the folder)
  corner:    corner of tech.CORNERS the bench runs at (default tt)
  bench:     comb (propagation delay) or flop (D-to-Q); see sizer/bench.py
  pins:      flop bench only: {D: <pin>, CLK: <pin>, Q: <pin>} when the cell's pins are named otherwise
  ties:      flop bench only: {<pin>: 0|1} static inputs, added to cell.yaml's sequential.modes.normal
  target:    delay: self              -> the delay the start sizes (the CDL's) measure
                    {kit: <kit cell>}  -> the same bench on the kit cell extracted from the kit GDS
                    {cell: <our cell>} -> the delay recorded in library/sizes/<cell>.yaml
             tolerance: fraction the delay may exceed the target by (default 0)
  minimise:  what to minimise once the target is met, in order: energy, area (default both)
  search:    step (first coordinate step, um), min_step (the search stops below it),
             max_steps (evaluated steps), energy_tol (relative energy difference treated as a tie)
  checks:    function: run the cell's function/mode bench on every would-be best (default true),
             corners: at these corners (default tt and ss, as the sign-off)
  groups:    name -> {devices: [..], w: [lo, hi]} or {devices: [..], l: [lo, hi]}, optional
             model: the kit model family every device of the group has (a declared device type;
             lvt devices need l >= 0.35 um, poly.1b). Devices of one group are tied:
             one free value. Devices in no group keep their CDL size. A device drawn in fingers
             (NAME, NAME_2, NAME_3 ... in the CDL: wider than a row holds) is named once, NAME:
             the group takes all its fingers, one width per finger, whatever their count.
Bounds are on the 5 nm grid and at or above the rules (pfet w >= difftap.2 0.42, nfet w >= 0.36
under areaid.standardc, where w < 0.42 means special_nfet_01v8 with l = 0.15; l >= 0.15).
Upper bounds are not checked against the row height: the generator refuses what does not fit,
and the loop counts that step as infeasible.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .. import flow, tech
from ..atomic import write_text_atomic as _write_atomic
from ..errors import TosError
from ..gen.cdl import LVT, LVT_MIN_L, SPECIAL, parse_cdl

NFET = "sky130_fd_pr__nfet_01v8"
TOP_KEYS = {"cell", "corner", "bench", "pins", "ties", "target", "minimise", "search", "checks", "groups"}
TARGET_KEYS = {"delay", "tolerance"}
SEARCH_KEYS = {"step", "min_step", "max_steps", "energy_tol"}
CHECK_KEYS = {"function", "corners"}
FUNCTION_CORNERS = ("tt", "ss")    # the sign-off's function corners (flow.signoff)
GROUP_KEYS = {"devices", "w", "l", "model"}
BENCHES = ("comb", "flop")
OBJECTIVES = ("energy", "area")


@dataclass
class Group:
    name: str
    devices: list[str]
    param: str            # "w" or "l"
    lo: float
    hi: float
    start: float          # the CDL's value (first device), clamped into [lo, hi]


@dataclass
class Spec:
    cell: str
    path: Path
    cdl: Path
    corner: str = "tt"
    bench: str = "comb"
    target: dict = field(default_factory=lambda: {"self": True})   # {"self"} | {"kit": n} | {"cell": n}
    tolerance: float = 0.0
    minimise: list[str] = field(default_factory=lambda: list(OBJECTIVES))
    step: float = 0.08
    min_step: float = 0.01
    max_steps: int = 60
    energy_tol: float = 0.01
    function_check: bool = True
    function_corners: list = field(default_factory=lambda: list(FUNCTION_CORNERS))
    pins: dict = field(default_factory=dict)
    ties: dict | None = None
    groups: list[Group] = field(default_factory=list)
    cdl_sizes: dict[str, tuple[float, float]] = field(default_factory=dict)   # every device: (w, l)

    def start(self) -> tuple[float, ...]:
        return tuple(g.start for g in self.groups)

    def sizes(self, x: tuple[float, ...]) -> dict[str, tuple[float, float]]:
        """Every device's (w, l) for the free values x (one per group)."""
        out = dict(self.cdl_sizes)
        for g, v in zip(self.groups, x):
            for d in g.devices:
                w, l = out[d]
                out[d] = (v, l) if g.param == "w" else (w, v)
        return out

    def clamp(self, x) -> tuple[float, ...]:
        return tuple(min(max(tech.snap(v), g.lo), g.hi) for g, v in zip(self.groups, x))


# ---------------------------------------------------------------- YAML with line numbers
def _lines(node, prefix="") -> dict[str, int]:
    """'key.sub' -> line of every mapping key of a composed YAML node."""
    out = {}
    if isinstance(node, yaml.MappingNode):
        for k, v in node.value:
            key = f"{prefix}{k.value}"
            out[key] = k.start_mark.line + 1
            out.update(_lines(v, key + "."))
    return out


def spec_path(cell: str) -> Path:
    return flow.cell_dir(cell) / "spec.yaml"


def load_spec(cell: str, path: Path | None = None) -> Spec:
    """Read and check cells/<cell>/spec.yaml (or `path`) against the cell's CDL."""
    path = Path(path) if path else spec_path(cell)
    try:
        text = path.read_text()
        data = yaml.safe_load(text)
        lines = _lines(yaml.compose(text))
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(path), f"cannot read the sizing spec: {e}") from e

    def err(key: str, msg: str):
        ln = lines.get(key)
        return TosError(f"{path}:{ln}" if ln else str(path), f"{key}: {msg}" if key else msg)

    if not isinstance(data, dict):
        raise err("", "the spec must be a mapping")
    for k in data:
        if k not in TOP_KEYS:
            raise err(str(k), f"unknown key (known: {', '.join(sorted(TOP_KEYS))})")
    if data.get("cell", cell) != cell:
        raise err("cell", f"is '{data.get('cell')}', the folder is '{cell}'")
    cdl = flow.cdl_path(cell)
    sub = parse_cdl(cdl, cell)
    sp = Spec(cell, path, cdl, cdl_sizes={n: (d.w, d.l) for n, d in sub.devices.items()})

    sp.corner = str(data.get("corner", "tt"))
    if sp.corner not in tech.CORNERS:
        raise err("corner", f"unknown corner '{sp.corner}' (known: {', '.join(tech.CORNERS)})")
    sp.bench = str(data.get("bench", "comb"))
    if sp.bench not in BENCHES:
        raise err("bench", f"unknown bench '{sp.bench}' (known: {', '.join(BENCHES)})")

    for key in ("pins", "ties"):
        if key not in data:
            continue
        m = data[key]
        if sp.bench != "flop":
            raise err(key, "is for the flop bench only")
        if not isinstance(m, dict):
            raise err(key, "must be a mapping")
        for k, v in m.items():
            pin = v if key == "pins" else k
            if key == "pins" and k not in ("D", "CLK", "Q"):
                raise err(f"{key}.{k}", "unknown role (known: D, CLK, Q)")
            if key == "ties" and v not in (0, 1):
                raise err(f"{key}.{k}", f"must be 0 or 1; is {v!r}")
            if pin not in sub.signal_ports:
                raise err(f"{key}.{k}", f"'{pin}' is not a signal port of {cdl} ({', '.join(sub.signal_ports)})")
    sp.pins = {str(k): str(v) for k, v in (data.get("pins") or {}).items()}
    sp.ties = {str(k): int(v) for k, v in data["ties"].items()} if "ties" in data else None

    tg = data.get("target", {"delay": "self"})
    if not isinstance(tg, dict):
        raise err("target", "must be a mapping (delay:, tolerance:)")
    for k in tg:
        if k not in TARGET_KEYS:
            raise err(f"target.{k}", f"unknown key (known: {', '.join(sorted(TARGET_KEYS))})")
    d = tg.get("delay", "self")
    if d == "self":
        sp.target = {"self": True}
    elif isinstance(d, dict) and len(d) == 1 and next(iter(d)) in ("kit", "cell"):
        kind, name = next(iter(d.items()))
        sp.target = {kind: str(name)}
        if kind == "cell" and name == cell:
            raise err("target.delay", "a cell cannot take its target from itself (use 'self')")
    else:
        raise err("target.delay", f"must be 'self', {{kit: <kit cell>}} or {{cell: <our cell>}}; is {d!r}")
    sp.tolerance = _num(tg.get("tolerance", 0.0), err, "target.tolerance", lo=0.0)

    mins = data.get("minimise", list(OBJECTIVES))
    if not isinstance(mins, list) or not mins or any(m not in OBJECTIVES for m in mins) or len(set(mins)) != len(mins):
        raise err("minimise", f"must be a list of distinct items of {list(OBJECTIVES)}; is {mins!r}")
    sp.minimise = list(mins)

    se = data.get("search", {}) or {}
    if not isinstance(se, dict):
        raise err("search", "must be a mapping")
    for k in se:
        if k not in SEARCH_KEYS:
            raise err(f"search.{k}", f"unknown key (known: {', '.join(sorted(SEARCH_KEYS))})")
    sp.step = _grid(se.get("step", sp.step), err, "search.step")
    sp.min_step = _grid(se.get("min_step", sp.min_step), err, "search.min_step")
    if sp.min_step > sp.step or sp.min_step <= 0:
        raise err("search.min_step", f"must be > 0 and <= step ({sp.step})")
    ms = se.get("max_steps", sp.max_steps)
    if not isinstance(ms, int) or ms < 1:
        raise err("search.max_steps", f"must be a positive integer; is {ms!r}")
    sp.max_steps = ms
    sp.energy_tol = _num(se.get("energy_tol", sp.energy_tol), err, "search.energy_tol", lo=0.0)

    ch = data.get("checks", {}) or {}
    if not isinstance(ch, dict):
        raise err("checks", "must be a mapping")
    for k in ch:
        if k not in CHECK_KEYS:
            raise err(f"checks.{k}", f"unknown key (known: {', '.join(sorted(CHECK_KEYS))})")
    if not isinstance(ch.get("function", True), bool):
        raise err("checks.function", "must be true or false")
    sp.function_check = ch.get("function", True)
    corners = ch.get("corners", list(FUNCTION_CORNERS))
    if not isinstance(corners, list) or not corners or any(c not in tech.CORNERS for c in corners):
        raise err("checks.corners", f"must be a list of corners of {list(tech.CORNERS)}; is {corners!r}")
    sp.function_corners = list(corners)

    groups = data.get("groups")
    if not isinstance(groups, dict) or not groups:
        raise err("groups", "needs at least one group of free devices")
    owner: dict[str, str] = {}
    for gname, g in groups.items():
        key = f"groups.{gname}"
        if not isinstance(g, dict):
            raise err(key, "must be a mapping {devices: [...], w: [lo, hi]} (or l:)")
        for k in g:
            if k not in GROUP_KEYS:
                raise err(f"{key}.{k}", f"unknown key (known: {', '.join(sorted(GROUP_KEYS))})")
        named = g.get("devices")
        if not isinstance(named, list) or not named:
            raise err(f"{key}.devices", "must be a non-empty list of CDL device names")
        devs = []
        for nm in named:
            if nm not in sub.devices:
                raise err(f"{key}.devices", f"device '{nm}' is not in {cdl} "
                                            f"(devices: {', '.join(sub.devices)})")
            for dv in fingers(sub.devices, nm):
                if dv in owner:
                    raise err(f"{key}.devices", f"device '{dv}' is already in group '{owner[dv]}'")
                owner[dv] = gname
                devs.append(dv)
        params = [p for p in ("w", "l") if p in g]
        if len(params) != 1:
            raise err(key, "needs exactly one of w: [lo, hi] or l: [lo, hi]")
        p = params[0]
        b = g[p]
        if not (isinstance(b, list) and len(b) == 2):
            raise err(f"{key}.{p}", f"must be [lo, hi] in um; is {b!r}")
        lo = _grid(b[0], err, f"{key}.{p}")
        hi = _grid(b[1], err, f"{key}.{p}")
        if lo > hi:
            raise err(f"{key}.{p}", f"lo {lo} > hi {hi}")
        kinds = {sub.devices[dv].kind for dv in devs}
        models = {_family(sub.devices[dv].model) for dv in devs}
        if p == "w" and len(kinds) != 1:   # a tied length may span both kinds (same rule)
            raise err(f"{key}.devices", "ties the widths of nfets and pfets: a width group is one device kind")
        if p == "w" and len(models) != 1:
            raise err(f"{key}.devices", f"ties the widths of devices of different models {sorted(models)}")
        kind = "n" if kinds == {"n"} else "p" if kinds == {"p"} else "np"
        if "model" in g:
            if len(models) != 1:
                raise err(f"{key}.model", f"the group's devices are of several models {sorted(models)}")
            if _family(str(g["model"])) not in models:
                raise err(f"{key}.model", f"is {g['model']}, the CDL's devices are {sorted(models)}")
        _check_bounds(sub, devs, p, lo, hi, kind, err, f"{key}.{p}")
        v0 = sub.devices[devs[0]].w if p == "w" else sub.devices[devs[0]].l
        sp.groups.append(Group(str(gname), list(devs), p, lo, hi, min(max(v0, lo), hi)))
    return sp


def fingers(devices, name: str) -> list[str]:
    """name and its further fingers name_2, name_3 ... among `devices`, in finger order."""
    more = [d for d in devices if re.fullmatch(re.escape(name) + r"_\d+", d)]
    return [name] + sorted(more, key=lambda d: int(d.rsplit("_", 1)[1]))


def _family(model: str) -> str:
    return NFET if model == SPECIAL else model


def _num(v, err, key, lo=None) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise err(key, f"must be a number; is {v!r}")
    if lo is not None and v < lo:
        raise err(key, f"must be >= {lo}; is {v}")
    return float(v)


def _grid(v, err, key) -> float:
    v = _num(v, err, key)
    if not tech.on_grid(v):
        raise err(key, f"{v} um is off the {tech.MFG} um grid")
    return round(v, 4)


def _check_bounds(sub, devs, p, lo, hi, kind, err, key) -> None:
    d, lmin = tech.rules.difftap, tech.rules.poly.width
    if p == "w":
        wmin = d.w_min_stdcell if kind == "n" else d.w_min
        if lo < wmin - 1e-9:
            raise err(key, f"lower bound {lo} um is below the rule minimum {wmin} um for "
                           f"{'nfets under areaid.standardc' if kind == 'n' else 'pfets (difftap.2)'}")
        if kind == "n" and lo < d.w_min - 1e-9:
            bad = [dv for dv in devs if abs(sub.devices[dv].l - lmin) > 1e-9]
            if bad:
                raise err(key, f"{bad}: w below {d.w_min} um makes a special_nfet_01v8, "
                               f"which exists only at l={lmin} um")
    else:
        if lo < lmin - 1e-9:
            raise err(key, f"lower bound {lo} um is below the minimum gate length {lmin} um (poly.1a)")
        if any(sub.devices[dv].model in LVT for dv in devs) and lo < LVT_MIN_L - 1e-9:
            raise err(key, f"lvt devices in this library need l >= {LVT_MIN_L} um (poly.1b)")
        if "n" in kind and hi > lmin + 1e-9:
            bad = [dv for dv in devs if sub.devices[dv].w < d.w_min - 1e-9]
            if bad:
                raise err(key, f"{bad} are special_nfet_01v8 (w < {d.w_min}): l must stay {lmin} um")


# ---------------------------------------------------------------- sized CDL
def model_for(model: str, w: float) -> str:
    """The kit model an nfet of width w is (special_nfet_01v8 below difftap.2's 0.42 um)."""
    if _family(model) != NFET:
        return model
    return SPECIAL if w < tech.rules.difftap.w_min - 1e-9 else NFET


def sized_cdl_text(cdl_path: Path, sizes: dict[str, tuple[float, float]]) -> str:
    """The CDL with w=/l= of the named devices rewritten (nfets switch between nfet_01v8 and
    special_nfet_01v8 at 0.42 um); everything else is kept byte for byte."""
    cdl_path = Path(cdl_path)
    lines = cdl_path.read_text().splitlines(keepends=True)
    seen = set()
    for i, raw in enumerate(lines):
        tok = raw.split()
        if not tok or tok[0] not in sizes:
            continue
        where = f"{cdl_path}:{i + 1}"
        if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
            raise TosError(where, f"{tok[0]}: a sized device must sit on one line (no '+' continuation)")
        if len(tok) < 8:
            raise TosError(where, f"{tok[0]}: expected 'name d g s b model w= l='")
        w, l = (tech.check_grid(v, f"{where} {tok[0]}") for v in sizes[tok[0]])
        tok[5] = model_for(tok[5], w)
        if tok[5] == SPECIAL and abs(l - tech.rules.poly.width) > 1e-9:
            raise TosError(where, f"{tok[0]}: w={w} makes a {SPECIAL}, which exists only at "
                                  f"l={tech.rules.poly.width}; l={l}")
        rest = [t for t in tok[6:] if not re.match(r"^[wl]=", t, re.I)]
        lines[i] = " ".join(tok[:6] + [f"w={w:g}", f"l={l:g}"] + rest) + "\n"
        seen.add(tok[0])
    missing = set(sizes) - seen
    if missing:
        raise TosError(str(cdl_path), f"sized devices not in the CDL: {sorted(missing)}")
    return "".join(lines)


def write_sized_cdl(cdl_path: Path, sizes: dict, out: Path) -> Path:
    """Write the sized copy of the CDL to `out` and check it as any CDL is checked."""
    cdl_path = Path(cdl_path)
    _write_atomic(out, sized_cdl_text(cdl_path, sizes))
    parse_cdl(out, cdl_path.stem)
    return Path(out)


# ---------------------------------------------------------------- the library's record
def sizes_path(cell: str, library: Path = flow.LIBRARY) -> Path:
    return Path(library) / "sizes" / f"{cell}.yaml"


def write_sizes(cell: str, sizes: dict, figures: dict, library: Path = flow.LIBRARY) -> Path:
    """library/sizes/<cell>.yaml: the chosen (w, l, model) of every device and the figures the
    sizer measured for them (delay etc.)."""
    sub = parse_cdl(flow.cdl_path(cell), cell)
    devs = {}
    for n, dv in sub.devices.items():
        w, l = sizes.get(n, (dv.w, dv.l))
        devs[n] = {"w": float(w), "l": float(l), "model": model_for(dv.model, w)}
    doc = {"cell": cell, "devices": devs, "figures": figures}
    head = (f"# {cell}: sizes chosen by the sizer (python -m tolerant_sizer.sizer {cell}).\n"
            f"# The designer's CDL (cells/{cell}/{cell}.cdl) is left as written; flow uses these sizes.\n")
    return _write_atomic(sizes_path(cell, library), head + yaml.safe_dump(doc, sort_keys=False))


def load_record(cell: str, library: Path = flow.LIBRARY) -> dict | None:
    path = sizes_path(cell, library)
    if not path.is_file():
        return None
    try:
        doc = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(path), f"cannot read the sizes record: {e}") from e
    if not isinstance(doc, dict) or doc.get("cell") != cell or not isinstance(doc.get("devices"), dict):
        raise TosError(str(path), f"not a sizes record of {cell} (needs cell: {cell}, devices:)")
    return doc


def load_sizes(cell: str, library: Path = flow.LIBRARY) -> dict[str, tuple[float, float]] | None:
    """{device: (w, l)} from library/sizes/<cell>.yaml, or None if the cell was never sized.
    Every device must still be in the CDL (a stale record is an error, not a silent skip)."""
    doc = load_record(cell, library)
    if doc is None:
        return None
    path = sizes_path(cell, library)
    sub = parse_cdl(flow.cdl_path(cell), cell)
    out = {}
    for n, v in doc["devices"].items():
        if n not in sub.devices:
            raise TosError(str(path), f"device {n} is not in {flow.cdl_path(cell)}: re-run the sizer")
        try:
            out[n] = (tech.check_grid(float(v["w"]), f"{path} {n} w"), tech.check_grid(float(v["l"]), f"{path} {n} l"))
        except (KeyError, TypeError, ValueError) as e:
            raise TosError(str(path), f"device {n}: needs numeric w and l ({e})") from e
    return out


def reference_cdl(cell: str, workdir: Path, library: Path = flow.LIBRARY) -> Path:
    """The CDL that LVS of the library's layout must use: a sized copy (in `workdir`) when
    library/sizes/<cell>.yaml exists, else the committed CDL."""
    sizes = load_sizes(cell, library)
    if sizes is None:
        return flow.cdl_path(cell)
    return write_sized_cdl(flow.cdl_path(cell), sizes, Path(workdir) / f"{cell}.sized.cdl")
