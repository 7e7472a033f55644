"""A block of the library's cells for ORFS (issue 8): structural top, SDC, config, test bench.

blocks/<design>/design.yaml names the combinational logic (a Verilog module from q[N-1:0] to
d[N-1:0] and the outputs), the behavioural reference, the clock and our extra cell instances.
The flop cell is a parameter: a tos scan flop (its pins and modes read from cells/<cell>/cell.yaml)
or a kit mux-scan flop (the reference build). Each state bit q[i] is one flop instance ff_<i>,
the chain runs si -> ff_0 -> ff_1 ... -> so (SO -> SI), the flop's other inputs become top-level
inputs named in lower case. Logic stays for synthesis; the instances are kept as written.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import ROOT, flow
from .errors import TosError

BLOCKS_DIR = ROOT / "blocks"
_NET = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])?$")

# Kit flops the block can be built with for comparison: pin roles (the kit's LEF and Liberty
# names). SO is the flop's Q (mux scan: SCE selects SCD at the clock edge).
KIT_FLOPS = {
    "sky130_fd_sc_hd__sdfxtp_1": {"CLK": "CLK", "D": "D", "Q": "Q", "SI": "SCD", "SO": "Q",
                                  "controls": ["SCE"], "modes": {"normal": {"SCE": 0}, "test": {"SCE": 1}}},
}


@dataclass
class Flop:
    cell: str
    kind: str                     # sff | ecff (ours, from cell.yaml) | mux (a kit flop)
    pins: dict[str, str]          # role (CLK D Q SI SO) -> pin
    controls: list[str]           # other input pins: top-level inputs of the same name, lower case
    modes: dict[str, dict[str, int]]
    capture_from: str | None      # what CAPTURE loads into LA (PH1 or D), ours only
    source: str

    @property
    def ours(self) -> bool:
        return self.kind in ("sff", "ecff")

    def port(self, pin: str) -> str:
        return pin.lower()


def load_flop(cell: str) -> Flop:
    """Pin roles and modes of a flop cell: ours from cells/<cell>/cell.yaml, a kit flop from KIT_FLOPS."""
    if cell in KIT_FLOPS:
        k = KIT_FLOPS[cell]
        return Flop(cell, "mux", {r: k[r] for r in ("CLK", "D", "Q", "SI", "SO")}, list(k["controls"]),
                    {m: dict(v) for m, v in k["modes"].items()}, None, "tolerant_sizer.blockgen.KIT_FLOPS")
    path = flow.CELLS_DIR / cell / "cell.yaml"
    if not path.is_file():
        raise TosError(cell, f"no such flop: neither cells/{cell}/cell.yaml nor a kit flop ({', '.join(KIT_FLOPS)})")
    d = flow.cell_def(cell)
    seq = d.get("sequential") or {}
    kind = seq.get("kind")
    if kind not in ("sff", "ecff"):
        raise TosError(str(path), f"{cell} is not a scan flop (sequential.kind {kind!r}, need sff or ecff)")
    ports = {str(p): str(v) for p, v in (d.get("ports") or {}).items()}
    roles = {"CLK": "input", "D": "input", "Q": "output", "SI": "input", "SO": "output"}
    for pin, direction in roles.items():
        if ports.get(pin) != direction:
            raise TosError(str(path), f"{cell} needs {direction} pin {pin} for the block (ports: {sorted(ports)})")
    controls = sorted(p for p, v in ports.items() if v == "input" and p not in roles)
    for pin in ("SCA", "SCB", "UPDATE", "CAPTURE"):
        if pin not in controls:
            raise TosError(str(path), f"{cell} ({kind}) has no {pin} input: the scan test sequence needs it")
    modes = {str(m): {str(p): int(v) for p, v in (st or {}).items()} for m, st in (seq.get("modes") or {}).items()}
    if "normal" not in modes or "test" not in modes:
        raise TosError(str(path), f"{cell} needs modes 'normal' and 'test' (has {sorted(modes)})")
    for m, st in modes.items():
        bad = sorted(set(st) - set(controls))
        if bad:
            raise TosError(str(path), f"mode {m} sets {bad}, which are not control inputs of {cell}")
    cap = str(seq.get("capture_from", "PH1"))
    if cap not in ("PH1", "D"):
        raise TosError(str(path), f"capture_from must be PH1 or D, not {cap!r}")
    return Flop(cell, kind, {r: r for r in roles}, controls, modes, cap, str(path.relative_to(ROOT)))


# ---------------------------------------------------------------- the design
@dataclass
class Design:
    name: str
    dir: Path
    top: str
    logic_file: Path
    logic_module: str
    rtl_file: Path
    rtl_module: str
    n: int
    clock_port: str
    period_ns: float
    io_fraction: float
    inputs: list[str]
    outputs: dict[str, int]
    cells: list[dict]
    flow: dict
    sim: dict
    raw: dict = field(default_factory=dict)

    def order(self) -> list[int]:
        """Chain order: position i holds state bit order()[i]."""
        return list(range(self.n))

    def cell_masters(self) -> list[str]:
        return sorted({c["cell"] for c in self.cells})

    def utilisations(self) -> list[int]:
        """The CORE_UTILIZATION points (%) of the sweep, lowest first."""
        s = self.flow["utilisation_sweep"]
        return list(range(int(s["from"]), int(s["to"]) + 1, int(s["step"])))

    @property
    def place_density_lb_addon(self) -> float:
        return float(self.flow["place_density_lb_addon"])


def load_design(name: str, blocks_dir: Path = BLOCKS_DIR) -> Design:
    d_dir = Path(blocks_dir) / name
    path = d_dir / "design.yaml"
    try:
        d = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise TosError(str(path), f"cannot read the block's definition: {e}") from e
    try:
        des = Design(
            name=str(d["design"]), dir=d_dir, top=str(d["top"]),
            logic_file=d_dir / d["logic"]["file"], logic_module=str(d["logic"]["module"]),
            rtl_file=d_dir / d["rtl"]["file"], rtl_module=str(d["rtl"]["module"]),
            n=int(d["state_bits"]), clock_port=str(d["clock"]["port"]),
            period_ns=float(d["clock"]["period_ns"]), io_fraction=float(d["clock"].get("io_fraction", 0.2)),
            inputs=[str(x) for x in d["inputs"]], outputs={str(k): int(v) for k, v in d["outputs"].items()},
            cells=list(d.get("cells") or []), flow=dict(d.get("flow") or {}), sim=dict(d.get("sim") or {}), raw=d)
    except (KeyError, TypeError, ValueError) as e:
        raise TosError(str(path), f"bad or missing field: {e}") from e
    for f in (des.logic_file, des.rtl_file):
        if not f.is_file():
            raise TosError(str(path), f"{f} does not exist")
    if des.n < 2:
        raise TosError(str(path), "state_bits must be at least 2")
    try:
        pts, addon = des.utilisations(), des.place_density_lb_addon
    except (KeyError, TypeError, ValueError) as e:
        raise TosError(str(path), f"flow needs utilisation_sweep {{from, to, step}} (integers, %) and "
                       f"place_density_lb_addon: {e}") from e
    if not pts or not all(0 < u < 100 for u in pts) or int(des.flow["utilisation_sweep"]["step"]) < 1:
        raise TosError(str(path), f"utilisation_sweep {des.flow['utilisation_sweep']}: need 0 < from <= to < 100, step >= 1")
    if not 0 <= addon < 1:
        raise TosError(str(path), f"place_density_lb_addon {addon}: need 0 <= it < 1")
    names = [des.clock_port, *des.inputs, *des.outputs]
    if len(set(names)) != len(names) or {"si", "so", "q", "d"} & set(names):
        raise TosError(str(path), f"port names must be distinct and not si, so, q, d: {names}")
    seen = set()
    for c in des.cells:
        for key in ("name", "cell", "pins"):
            if key not in c:
                raise TosError(str(path), f"cell instance {c} has no {key}")
        if c["name"] in seen:
            raise TosError(str(path), f"instance {c['name']} twice")
        seen.add(c["name"])
        ports = flow.directions(c["cell"])
        if set(c["pins"]) != set(ports):
            raise TosError(str(path), f"{c['name']}: pins {sorted(c['pins'])} are not {c['cell']}'s {sorted(ports)}")
        for pin, net in c["pins"].items():
            _check_net(des, str(net), ports[pin], f"{path}: {c['name']}.{pin}")
    return des


_CONST = ("1'b0", "1'b1")


def _check_net(des: Design, net: str, direction: str, where: str) -> None:
    if net in _CONST:
        if direction == "OUTPUT":
            raise TosError(where, f"an output pin cannot be tied to {net}")
        return
    m = _NET.match(net)
    if not m:
        raise TosError(where, f"net {net!r} is not name, name[bit], 1'b0 or 1'b1")
    base, bit = m.group(1), m.group(2)
    width = {"q": des.n, **des.outputs}.get(base, 1 if base in (*des.inputs, des.clock_port) else None)
    if width is None:
        raise TosError(where, f"net {net!r}: no such signal (q, inputs, the clock, outputs)")
    if bit is not None and int(bit) >= width:
        raise TosError(where, f"net {net!r}: bit out of range (width {width})")
    if direction == "OUTPUT" and base not in des.outputs:
        raise TosError(where, f"an output pin must drive an output bit, not {net!r}")


def driven_outputs(des: Design) -> dict[str, dict]:
    """Output bits driven by our cell instances: 'name[bit]' -> the instance."""
    out = {}
    for c in des.cells:
        for pin, direction in flow.directions(c["cell"]).items():
            if direction == "OUTPUT":
                out[c["pins"][pin]] = c
    return out


def logic_outputs(des: Design) -> list[str]:
    """Outputs the logic module drives (those no instance drives)."""
    drv = {_NET.match(n).group(1) for n in driven_outputs(des)}
    return [o for o in des.outputs if o not in drv]


def _decl(name: str, width: int) -> str:
    return f"[{width - 1}:0] {name}" if width > 1 else name


# ---------------------------------------------------------------- structural top
def top_verilog(des: Design, flop: Flop) -> str:
    ctl = [flop.port(p) for p in flop.controls]
    ports = [des.clock_port, *des.inputs, "si", *ctl, "so", *des.outputs]
    n, order = des.n, des.order()
    L = [f"// {des.top}: generated by tolerant_sizer.blockgen from blocks/{des.name}/design.yaml",
         f"// flop {flop.cell} ({flop.source}); chain si -> " + " -> ".join(f"ff_{b}" for b in order[:3])
         + f" ... ff_{order[-1]} -> so. Do not edit.",
         "`default_nettype none", f"module {des.top} ({', '.join(ports)});",
         f"    input  wire {des.clock_port};"]
    L += [f"    input  wire {p};" for p in des.inputs]
    L += ["    input  wire si;"] + [f"    input  wire {p};" for p in ctl] + ["    output wire so;"]
    L += [f"    output wire {_decl(o, w)};" for o, w in des.outputs.items()]
    L += [f"    wire [{n - 1}:0] q;", f"    wire [{n - 1}:0] d;"]
    if flop.pins["SO"] != flop.pins["Q"]:
        L.append(f"    wire [{n - 2}:0] sc;    // scan chain: SO of position i -> SI of position i + 1")
    conns = [".q(q)", ".d(d)", *[f".{p}({p})" for p in des.inputs], *[f".{o}({o})" for o in logic_outputs(des)]]
    L.append(f"    {des.logic_module} u_logic ({', '.join(conns)});")
    for pos, bit in enumerate(order):
        pins = {flop.pins["CLK"]: des.clock_port, flop.pins["D"]: f"d[{bit}]", flop.pins["Q"]: f"q[{bit}]"}
        if flop.pins["SO"] != flop.pins["Q"]:
            pins[flop.pins["SI"]] = "si" if pos == 0 else f"sc[{pos - 1}]"
            pins[flop.pins["SO"]] = "so" if pos == n - 1 else f"sc[{pos}]"
        else:
            pins[flop.pins["SI"]] = "si" if pos == 0 else f"q[{order[pos - 1]}]"
        for p in flop.controls:
            pins[p] = flop.port(p)
        L.append(f"    {flop.cell} ff_{bit} (" + ", ".join(f".{p}({v})" for p, v in pins.items()) + ");")
    if flop.pins["SO"] == flop.pins["Q"]:
        L.append(f"    assign so = q[{order[-1]}];")
    for c in des.cells:
        L.append(f"    {c['cell']} {c['name']} (" + ", ".join(f".{p}({v})" for p, v in c["pins"].items()) + ");")
    L += ["endmodule", "`default_nettype wire", ""]
    return "\n".join(L)


# ---------------------------------------------------------------- constraints, ORFS config
def fill_template(path: Path, values: dict[str, str]) -> str:
    try:
        text = path.read_text()
    except OSError as e:
        raise TosError(str(path), f"cannot read template: {e}") from e
    for k, v in values.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise TosError(str(path), f"template field(s) not filled: {sorted(set(left))}")
    return text


def sdc_text(des: Design, flop: Flop) -> str:
    normal = flop.modes["normal"]
    case = [f"set_case_analysis {normal.get(p, 0)} [get_ports {flop.port(p)}]"
            for p in flop.controls if p in normal]
    return fill_template(des.dir / "constraint.sdc.in", {
        "TOP": des.top, "CLOCK_PERIOD": f"{des.period_ns:g}", "CLOCK_PORT": des.clock_port,
        "IO_FRACTION": f"{des.io_fraction:g}",
        "CASE_ANALYSIS": "\n".join(case) or "# (no static scan controls in normal mode)"})


# ---------------------------------------------------------------- gate-level test bench
def _rtl_expr(des: Design, net: str) -> str:
    """A top-level net as the test bench sees it in the reference."""
    if net in _CONST:
        return net
    base, bit = _NET.match(net).group(1), _NET.match(net).group(2)
    sel = f"[{bit}]" if bit is not None else ""
    if base == "q":
        return f"rtl.q{sel}"
    if base in des.outputs:
        return f"{base}_r{sel}"
    return f"{base}{sel}"


def testbench(des: Design, flop: Flop, modes: list[str]) -> str:
    """Icarus test bench: the routed netlist (module des.top) against the reference, in `modes`
    (normal and economy: reset, then random en/din cycle by cycle; test: scan load, UPDATE, one
    capture clock, CAPTURE, scan unload, compared bit by bit). Prints TB_MODE and TB_DONE lines."""
    if not flop.ours:
        raise TosError(flop.cell, "the gate-level bench covers our scan flops (sff, ecff) only")
    sim = des.sim
    H = float(sim.get("half_period_ns", 100))
    cycles, patterns, seed = int(sim.get("cycles", 200)), int(sim.get("patterns", 2)), int(sim.get("seed", 1))
    n, order = des.n, des.order()
    ctl = [flop.port(p) for p in flop.controls]
    celem = {}     # output bit -> (inputs) for C-element outputs: compared only where the inputs agree
    for net, c in driven_outputs(des).items():
        lg = flow.cell_def(c["cell"]).get("outputs") or {}
        for pin, spec in lg.items():
            if isinstance(spec, dict) and "celement" in spec and c["pins"][pin] == net:
                celem[net] = [c["pins"][i] for i in spec["celement"]["inputs"]]
    L = ["`timescale 1ns / 1ps", "`default_nettype none",
         f"// generated by tolerant_sizer.blockgen: {des.top} (flop {flop.cell}) against {des.rtl_module}",
         "module tb;",
         f"    localparam integer N = {n};",
         f"    localparam real H = {H};        // half clock period",
         "    localparam real PW = 10.0;      // width of a scan-control pulse",
         "    localparam real GAP = 40.0;     // quiet time after a pulse",
         f"    localparam real SETTLE = {H};",
         f"    reg {des.clock_port} = 1'b0;",
         "    reg si = 1'b0;"]
    L += [f"    reg {p} = 1'b0;" for p in des.inputs + ctl]
    L.append("    wire so;")
    for o, w in des.outputs.items():
        L += [f"    wire {_decl(o + '_g', w)};", f"    wire {_decl(o + '_r', w)};"]
    conn = [f".{p}({p})" for p in [des.clock_port, *des.inputs, "si", *ctl, "so"]]
    conn += [f".{o}({o}_g)" for o in des.outputs]
    L.append(f"    {des.top} dut ({', '.join(conn)});")
    rconn = [f".{p}({p})" for p in [des.clock_port, *des.inputs]] + [f".{o}({o}_r)" for o in des.outputs]
    L.append(f"    {des.rtl_module} rtl ({', '.join(rconn)});")
    L += ["    integer seed = %d;" % seed, "    integer errors = 0;", "    integer mode_errors, mode_checks;",
          "    integer pos_bit [0:N-1];    // chain position -> state bit",
          "    initial begin"]
    L += [f"        pos_bit[{i}] = {b};" for i, b in enumerate(order)]
    L += ["    end", ""]
    # compare
    L += ["    task fail(input [8*64-1:0] what);",
          "        begin",
          "            mode_errors = mode_errors + 1; errors = errors + 1;",
          "            if (mode_errors <= 12) $display(\"MISMATCH t=%0t %0s\", $time, what);",
          "        end",
          "    endtask",
          "    task check_outputs(input [8*24-1:0] where);",
          "        begin",
          "            mode_checks = mode_checks + 1;"]
    for o, w in des.outputs.items():
        bits = [f"{o}[{i}]" if w > 1 else o for i in range(w)]
        plain = [b for b in bits if b not in celem]
        for b in plain:
            g, r = (b.replace(o, o + "_g", 1), b.replace(o, o + "_r", 1))
            L.append(f"            if ({g} !== {r}) begin $display(\"  {b}: gate %b rtl %b (%0s)\", {g}, {r}, where); fail(\"{b}\"); end")
        for b in bits:
            if b in celem:
                g, r = (b.replace(o, o + "_g", 1), b.replace(o, o + "_r", 1))
                ins = [_rtl_expr(des, x) for x in celem[b]]
                agree = " && ".join(f"{ins[0]} === {x}" for x in ins[1:]) + f" && {ins[0]} !== 1'bx"
                L.append(f"            if (({agree}) && {g} !== {r}) begin $display(\"  {b}: gate %b rtl %b (%0s)\", {g}, {r}, where); fail(\"{b}\"); end")
    L += ["        end", "    endtask", ""]
    # pulses
    for p in ctl:
        L += [f"    task pulse_{p}; begin {p} = 1'b1; #PW {p} = 1'b0; #GAP; end endtask"]
    L += [f"    task clock_cycle; begin #H {des.clock_port} = 1'b1; #H {des.clock_port} = 1'b0; end endtask", ""]
    # static pins of a mode
    for m, st in flop.modes.items():
        sets = " ".join(f"{flop.port(p)} = 1'b{st.get(p, 0)};" for p in flop.controls)
        L.append(f"    task static_{m}; begin {sets} end endtask")
    L.append("")
    # functional run (normal, economy)
    rand_in = " ".join(f"{p} = $random(seed);" for p in des.inputs if p not in ("rst", "en"))
    en = "en = (($random(seed) & 3) != 0); " if "en" in des.inputs else ""
    rst_on = "rst = 1'b1; " if "rst" in des.inputs else ""
    rst_off = "rst = 1'b0; " if "rst" in des.inputs else ""
    L += ["    task run_functional(input [8*8-1:0] name);",
          "        integer i;",
          "        begin",
          "            mode_errors = 0; mode_checks = 0;",
          f"            {rst_on}#SETTLE;",
          "            repeat (3) clock_cycle;",
          f"            {rst_off}",
          f"            for (i = 0; i < {cycles}; i = i + 1) begin",
          f"                {en}{rand_in}",
          "                #H check_outputs(name);",
          f"                {des.clock_port} = 1'b1; #H {des.clock_port} = 1'b0;",
          "            end",
          "            #H check_outputs(name);",
          "            $display(\"TB_MODE %0s checks=%0d errors=%0d\", name, mode_checks, mode_errors);",
          "        end",
          "    endtask", ""]
    # scan test
    cap_expr = "rtl.d" if flop.capture_from == "D" else "rtl.q"
    L += ["    task run_scan;",
          "        integer p, i;",
          "        reg [N-1:0] P, E;",
          "        begin",
          "            mode_errors = 0; mode_checks = 0;",
          f"            {des.clock_port} = 1'b0; {rst_off}#SETTLE;",
          f"            for (p = 0; p < {patterns}; p = p + 1) begin",
          "                for (i = 0; i < N; i = i + 1) P[i] = $random(seed);",
          "                // shift in: the first bit shifted in ends at the last chain position",
          "                for (i = N - 1; i >= 0; i = i - 1) begin",
          "                    si = P[pos_bit[i]]; #GAP; pulse_sca; pulse_scb;",
          "                end",
          "                pulse_update;                  // LB -> PH1: Q = the loaded pattern",
          "                rtl.q = P;",
          "                #SETTLE check_outputs(\"scan load\");",
          f"                {en}{rand_in} #SETTLE;",
          f"                {des.clock_port} = 1'b1; #H {des.clock_port} = 1'b0; #SETTLE;   // capture clock",
          "                check_outputs(\"capture clock\");",
          f"                E = {cap_expr};   // what CAPTURE loads into LA ({flop.capture_from})",
          "                pulse_capture;",
          "                for (i = N - 1; i >= 0; i = i - 1) begin",
          "                    if (i != N - 1) pulse_sca;",
          "                    pulse_scb;",
          "                    mode_checks = mode_checks + 1;",
          "                    if (so !== E[pos_bit[i]]) begin",
          "                        $display(\"  so at chain position %0d (q[%0d]): gate %b expected %b\", i, pos_bit[i], so, E[pos_bit[i]]);",
          "                        fail(\"scan out\");",
          "                    end",
          "                end",
          "            end",
          "            $display(\"TB_MODE test checks=%0d errors=%0d\", mode_checks, mode_errors);",
          "        end",
          "    endtask", ""]
    L += ["    initial begin",
          f"        #({int(H) * 40 * (cycles * len(modes) + patterns * 4 * n + 100)}) $display(\"TB_TIMEOUT\"); $finish;",
          "    end",
          "    initial begin"]
    for m in modes:
        if m not in flop.modes:
            raise TosError(flop.cell, f"no mode {m} in {flop.source}")
        L.append(f"        static_{m};")
        L.append("        run_scan;" if m == "test" else f"        run_functional(\"{m}\");")
    L += ["        $display(\"TB_DONE errors=%0d\", errors);", "        $finish;", "    end", "endmodule",
          "`default_nettype wire", ""]
    return "\n".join(L)
