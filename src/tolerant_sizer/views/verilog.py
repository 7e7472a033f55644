"""Verilog view: library/verilog/tos.v, one behavioural model per cell, written as the kit's are
seen by a user: a functional model, power pins under `ifdef USE_POWER_PINS` (the output is x
unless VPWR is 1 and VGND is 0), and a specify block unless `FUNCTIONAL` is defined.

The logic comes from the cell's logic model (sim/characterize.Logic, read from cell.yaml): every
state element (C-element, latch) becomes a table (a case over its inputs and its present value)
computed exactly from the model, including x inputs (an entry is x unless every resolution of
the x's gives the same value). The table is evaluated in an always block after `#0`, once every
input change of the time step has arrived: inputs that switch together (as the SPICE benches
switch them) are seen together. A UDP would not do: Icarus hands a UDP its inputs one at a time,
so a C-element whose inputs swap (01 -> 10) passed through 11 and switched, where the circuit
holds. Path delays and setup/hold limits come from the tt Liberty at one table
point (SPEC_SLEW, SPEC_LOAD indices; see the file header). Never runs a tool.
"""
from __future__ import annotations

from itertools import product
from pathlib import Path

from ..atomic import write_text_atomic
from ..errors import TosError
from ..sim.characterize import Logic, _ev, expr_text, load_logic, names_in
from .liberty import read_liberty

SPEC_SLEW = 2    # index of the input slew (kit index: 0.053 ns)
SPEC_LOAD = 3    # index of the load (middle of the table: about four inv_1 inputs at drive 1)
SUPPLIES = (("VPWR", "supply1"), ("VGND", "supply0"), ("VPB", "supply1"), ("VNB", "supply0"))


def spec_value(t, table: str):
    """Value of a table at the spec point (indices clamped to the table's size) and the point."""
    v = t.table(table)
    i, j = min(SPEC_SLEW, v.shape[0] - 1), min(SPEC_LOAD, v.shape[1] - 1)
    return v[i][j], t.index(table, 1)[i], (t.index(table, 2)[j] if v.shape[1] > 1 else None)


def _v(x):
    return "x" if x is None else str(x)


def _table(lg: Logic, state: str) -> tuple[list[str], list[tuple[tuple, object, object]]]:
    """The state element's inputs (the names its enables and data read: pins and other state
    elements) and its rows (input values, present value, next value; None is x)."""
    pairs = lg.states[state]
    ins = sorted(set().union(*(names_in(e) | names_in(d) for e, d in pairs)) - {state},
                 key=lambda n: (n not in lg.inputs, n))
    rows = []
    for vals in product((0, 1, None), repeat=len(ins)):
        for cur in (0, 1, None):
            outs = set()
            for res in product((0, 1), repeat=sum(v is None for v in vals) + (cur is None)):
                it = iter(res)
                env = {n: (v if v is not None else next(it)) for n, v in zip(ins, vals)}
                c = cur if cur is not None else next(it)
                outs.add(_next(pairs, env, state, c))
            nxt = outs.pop() if len(outs) == 1 else None
            rows.append((vals, cur, nxt))
    return ins, rows


def _state_block(lg: Logic, state: str) -> list[str]:
    """reg st_<state> and the always block that updates it from its table (see the module doc)."""
    ins, rows = _table(lg, state)
    sig = [f"st_{a}" if a in lg.states else a for a in ins]
    n = len(ins) + 1
    out = [f"    // {state}: " + "; ".join(f"{expr_text(d)} while {expr_text(e)}" for e, d in lg.states[state]),
           f"    always @({' or '.join(sig)}) begin", "        #0;",
           f"        case ({{{', '.join(sig + [f'st_{state}'])}}})"]
    for vals, cur, nxt in rows:
        if nxt == cur and cur is not None:
            continue   # holds: the default below keeps the value
        out.append(f"            {n}'b{''.join(_v(v) for v in vals)}{_v(cur)}: st_{state} = 1'b{_v(nxt)};")
    out += ["            default: ;", "        endcase", "    end"]
    return out


def _next(pairs, env, state, cur):
    """Next value of a state element with every input known (0/1)."""
    allv = {**env, state: cur}
    vals = {_ev(d, allv) for e, d in pairs if _ev(e, allv) == 1}
    if not vals:
        return cur
    return vals.pop() if len(vals) == 1 else None


def _ren(node, states):
    """Tree with state names prefixed st_ (a C-element's state is named like its output)."""
    if isinstance(node, str):
        return f"st_{node}" if node in states else node
    if isinstance(node, int):
        return node
    return (node[0], *(_ren(n, states) for n in node[1:]))


def _vexpr(node, states) -> str:
    return expr_text(_ren(node, states)).replace("!", "~")


def _spec_lines(cell: str, lib) -> list[str]:
    """specify entries from the Liberty cell group."""
    c = lib.one("cell", cell)
    out = []
    for pin in c.find("pin"):
        for t in pin.find("timing"):
            rel, typ = t.attrs["related_pin"], t.attrs["timing_type"]
            if typ in ("combinational", "rising_edge", "falling_edge"):
                d = {}
                for nm in ("rise", "fall"):
                    if t.find(f"cell_{nm}"):
                        d[nm] = spec_value(t, f"cell_{nm}")[0]
                r = d.get("rise", d.get("fall"))
                f = d.get("fall", d.get("rise"))
                if typ == "combinational":
                    pol = {"positive_unate": "+=>", "negative_unate": "-=>"}.get(t.attrs.get("timing_sense"), "=>")
                    out.append(f"        ({rel} {pol} {pin.args[0]}) = ({r:.4f}, {f:.4f});")
                else:
                    edge = "posedge" if typ == "rising_edge" else "negedge"
                    out.append(f"        ({edge} {rel} => ({pin.args[0]} : 1'bx)) = ({r:.4f}, {f:.4f});")
            elif typ.startswith(("setup_", "hold_")):
                kind, e = typ.split("_")
                edge = "posedge" if e == "rising" else "negedge"
                mid = len(t.index("rise_constraint", 1)) // 2
                v = max(t.table("rise_constraint")[mid][mid], t.table("fall_constraint")[mid][mid])
                v = max(v, 0.0)   # a negative limit is no check in a simulator
                if kind == "setup":
                    out.append(f"        $setup({pin.args[0]}, {edge} {rel}, {v:.4f});")
                else:
                    out.append(f"        $hold({edge} {rel}, {pin.args[0]}, {v:.4f});")
    return out


def module_text(cell: str, lib=None) -> str:
    """The module of `cell`; specify from `lib` (a parsed Liberty), none if None."""
    lg = load_logic(cell)
    sig = sorted(p for p, d in lg.ports.items() if d in ("input", "output"))
    outs = [p for p in sig if lg.ports[p] == "output"]
    ins = [p for p in sig if lg.ports[p] == "input"]
    tag = cell.upper()
    body = []
    for s in lg.states:
        body += _state_block(lg, s)
    for o in outs:
        body.append(f"    assign {o}_int = {_vexpr(lg.outexpr[o], lg.states)};")
    head = [f"`ifndef {tag}_V", f"`define {tag}_V", "`timescale 1ns / 1ps", "`default_nettype none",
            "`celldefine", f"module {cell} ("]
    head.append("    " + ", ".join(outs + ins))
    head += ["`ifdef USE_POWER_PINS", "    , VPWR, VGND, VPB, VNB", "`endif", ");"]
    decl = [f"    output {o};" for o in outs] + [f"    input  {i};" for i in ins]
    decl += ["`ifdef USE_POWER_PINS", *[f"    input  {n};" for n, _ in SUPPLIES], "`else",
             *[f"    {k} {n};" for n, k in SUPPLIES], "`endif"]
    decl += [f"    reg st_{s} = 1'bx;" for s in lg.states] + [f"    wire {o}_int;" for o in outs]
    decl += ["    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);"]
    tail = [f"    assign {o} = pwrgood ? {o}_int : 1'bx;" for o in outs]
    if lib is None:   # a cell not characterized yet: functional model only
        tail += ["    // no Liberty for this cell yet: no specify block", "endmodule",
                 "`endcelldefine", "`default_nettype wire", f"`endif // {tag}_V", ""]
        return "\n".join(head + decl + body + tail)
    spec = _spec_lines(cell, lib)
    tail += ["`ifndef FUNCTIONAL", "    specify", *spec, "    endspecify", "`endif", "endmodule",
             "`endcelldefine", "`default_nettype wire", f"`endif // {tag}_V", ""]
    return "\n".join(head + decl + body + tail)


def write_verilog(cells: list[str], tt_liberty: Path, out: Path) -> Path:
    """library/verilog/tos.v for `cells`, delays from `tt_liberty`; atomic write."""
    lib = read_liberty(tt_liberty)
    have = {g.args[0] for g in lib.find("cell")}
    missing = [c for c in cells if c not in have]
    if missing:
        raise TosError(str(tt_liberty), f"cells {missing} are not in the Liberty")
    hdr = ["// tos.v: behavioural models of the tolerant-sizer cells (sky130_fd_sc_hd rows).",
           "// Written by tolerant_sizer.views.verilog from cells/<cell>/cell.yaml and",
           f"// {Path(tt_liberty).name}: path delays at input slew index {SPEC_SLEW} and load index {SPEC_LOAD} of",
           "// each cell's tables (rise, fall); setup/hold at the middle of the vio_3_3_1 tables.",
           "// `define USE_POWER_PINS for VPWR/VGND/VPB/VNB ports; `define FUNCTIONAL for no specify.",
           "// C-elements and latches are tables computed from the cell's logic model (x-exact),",
           "// evaluated after #0 so that inputs switching together are seen together.", ""]
    text = "\n".join(hdr) + "\n".join(module_text(c, lib) for c in cells)
    return write_text_atomic(Path(out), text)
