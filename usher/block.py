"""The PLA carry-lookahead adder block: netlist, phase rule, transistor count, taps and bench."""

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import nblock, sizing
from .kit import KitError, default_kit
from .layout import Template

CLOCK = "CLK"
CLOCK_BAR = "CLKB"
SITE = "UsherSite"
WIDEST_OR = 9
ANT_DEVICES = len(sizing.ANT_DEVICES)

# N-blocks of the cells that have no sizing file yet
FUNCTIONS = {"ANT_XOR2_X1": "A - B_N // A_N - B", "ANT_AO21_X1": "A // B - C",
             **{f"ANT_OR{k}_X1": " // ".join("ABCDEFGHI"[:k]) for k in range(3, WIDEST_OR + 1)}}
# static cells: input pin and whether they invert
STATIC = {"INV_X1": ("A", True), "CLKBUF_X4": ("A", False)}
TIES = ("TIELO", "TIEHI")
PASSIVE = ("TAP", "FILL1", "FILL2", "FILL4")

IDENT = r"[A-Za-z_][A-Za-z0-9_]*"
DECLARATION = rf"(input|output|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*({IDENT}(?:\s*,\s*{IDENT})*)"
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "supply0",
            "supply1", "parameter", "always", "initial"}


class BlockError(RuntimeError):
    pass


# --- netlist --------------------------------------------------------------------------------

@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    group: str = ""
    kind: str = ""


@dataclass
class Netlist:
    module: str
    ports: list = field(default_factory=list)      # (direction, name, width or None)
    wires: list = field(default_factory=list)
    sections: list = field(default_factory=list)   # (label, [Instance])

    @property
    def instances(self):
        return [instance for _, members in self.sections for instance in members]

    def cells(self):
        return sorted({instance.cell for instance in self.instances})


def or_cell(width):
    if width == 1:
        return "ANT_BUF_X1"
    if not 2 <= width <= WIDEST_OR:
        raise BlockError(f"no OR cell of {width} inputs; the widest is ANT_OR{WIDEST_OR}_X1")
    return f"ANT_OR{width}_X1"


def or_pins(literals):
    return dict(zip("ABCDEFGHI", literals))


def function_of(cell, cells="cells"):
    path = Path(cells) / f"{cell}.toml"
    if path.is_file():
        return sizing.load(path)
    if cell in FUNCTIONS:
        return sizing.Sizing(cell, "AntGate", FUNCTIONS[cell])
    raise BlockError(f"{cell} has no sizing file in {cells} and no known function")


def transistors(cell, cells="cells"):
    """(ANT block, N-block, static) transistors of one cell, counted from its function."""
    if cell in PASSIVE:
        return 0, 0, 0
    cell_sizing = function_of(cell, cells)
    if cell_sizing.pcell == "AntGate":
        return ANT_DEVICES, len(nblock.leaves(nblock.parse(cell_sizing.function))), 0
    return 0, 0, len(cell_sizing.expected_devices())


def cell_inputs(cell, cells="cells"):
    if cell in STATIC:
        return [STATIC[cell][0]]
    if cell in TIES or cell in PASSIVE:
        return []
    return function_of(cell, cells).inputs


class Builder:
    def __init__(self, module):
        self.netlist = Netlist(module)
        self.members = None
        self.inverted = {}

    def section(self, label):
        self.members = []
        self.netlist.sections.append((label, self.members))

    def add(self, cell, name, group, kind, **pins):
        self.members.append(Instance(cell, name, pins, group, kind))
        for net in pins.values():
            if net not in self.netlist.wires and not self.is_port(net):
                self.netlist.wires.append(net)
        return pins.get("Y")

    def ant(self, cell, name, clock, group, kind, output, **pins):
        return self.add(cell, name, group, kind, CLK=clock, **pins, Y=output)

    def invert(self, net, group, kind, label=None):
        if net not in self.inverted:
            label = label or net
            self.inverted[net] = self.add("INV_X1", f"inv_{label}", group, kind, A=net, Y=f"n_{label}")
        return self.inverted[net]

    def is_port(self, net):
        base = net.split("[")[0]
        return any(name == base for _, name, _ in self.netlist.ports)


def cla(bits, carries=False, cells="cells", config="signoff/usher.toml"):
    """The adder's netlist, checked against the phase rule."""
    if not 1 <= bits <= WIDEST_OR - 1:
        raise BlockError(f"--bits {bits}: C_n needs an OR of n + 1 inputs, "
                         f"so n runs from 1 to {WIDEST_OR - 1}")
    library_cells, tap = sizing.library(config)
    built = Builder(f"cla{bits}")
    ports = [("input", CLOCK, None), ("input", "A", bits), ("input", "B", bits), ("input", "CI", None),
             ("output", "CO", None)]
    built.netlist.ports = ports + ([] if carries else [("output", "S", bits)])

    built.section("clock")
    built.add("INV_X1", "clkb_inv", "inverters", "clock", A=CLOCK, Y=CLOCK_BAR)

    built.section("phase 1 (CLK): propagate, generate and the carry input")
    for i in range(bits):
        a, b = f"A[{i}]", f"B[{i}]"
        if carries:
            built.ant("ANT_OR2_X1", f"p1_or_P{i}", CLOCK, "P and G generation", "P (ANT_OR2_X1)",
                      f"P{i}", A=a, B=b)
        else:
            built.ant("ANT_XOR2_X1", f"p1_xor_P{i}", CLOCK, "P and G generation", "P (ANT_XOR2_X1)",
                      f"P{i}", A=a, A_N=built.invert(a, "inverters", "A and B rails", f"A{i}"),
                      B=b, B_N=built.invert(b, "inverters", "A and B rails", f"B{i}"))
        built.ant("ANT_AND2_X1", f"p1_and_G{i}", CLOCK, "P and G generation", "G (ANT_AND2_X1)",
                  f"G{i}", A=a, B=b)
    built.ant("ANT_BUF_X1", "p1_buf_C0", CLOCK, "outside (4)", "CI capture (ANT_BUF_X1)", "C0", A="CI")

    built.section("phase 2 (CLKB): first OR plane over the inverted literals")
    products = {}
    for i in range(1, bits + 1):
        products[i] = []
        for j in range(i - 1, -1, -1):
            literals = [f"P{k}" for k in range(i - 1, j - 1, -1)] + [f"G{j - 1}" if j else "C0"]
            name = f"T{i}_{j}"
            inverted = [built.invert(literal, "inverters", "P, G and C_0 literals") for literal in literals]
            products[i].append(built.ant(or_cell(len(literals)), f"p2_or_{name}", CLOCK_BAR, "first OR plane",
                                         "product terms (ANT_ORk)", f"n_{name}", **or_pins(inverted)))
    for k in range(bits):
        built.ant("ANT_BUF_X1", f"p2_buf_G{k}", CLOCK_BAR, "outside (4)", "retiming (ANT_BUF_X1)", f"G{k}_2",
                  A=f"G{k}")
    if not carries:
        for net in [f"P{k}" for k in range(bits)] + ["C0"]:
            built.ant("ANT_BUF_X1", f"p2_buf_{net}", CLOCK_BAR, "outside (4)", "retiming (ANT_BUF_X1)",
                      f"{net}_2", A=net)

    built.section("phase 3 (CLK): second OR plane gives the carries")
    for i in range(1, bits + 1):
        terms = [built.add("INV_X1", f"inv_{net[2:]}", "inverters", "product terms", A=net, Y=net[2:])
                 for net in products[i]]
        built.ant(or_cell(len(terms) + 1), f"p3_or_C{i}", CLOCK, "second OR plane", "carries (ANT_ORk)",
                  f"C{i}", **or_pins([f"G{i - 1}_2"] + terms))
    if not carries:
        for net in [f"P{k}" for k in range(bits)] + ["C0"]:
            built.ant("ANT_BUF_X1", f"p3_buf_{net}", CLOCK, "outside (4)", "retiming (ANT_BUF_X1)",
                      f"{net}_3", A=f"{net}_2")

    built.section("phase 4 (CLKB): sums and the carry output")
    if not carries:
        for i in range(bits):
            carry = f"C{i}" if i else "C0_3"
            built.ant("ANT_XOR2_X1", f"p4_xor_S{i}", CLOCK_BAR, "S generation", "S (ANT_XOR2_X1)", f"S[{i}]",
                      A=f"P{i}_3", A_N=built.invert(f"P{i}_3", "S generation", "P and C rails"),
                      B=carry, B_N=built.invert(carry, "S generation", "P and C rails"))
    built.ant("ANT_BUF_X1", "p4_buf_CO", CLOCK_BAR, "outside (4)", "CO buffer (ANT_BUF_X1)", "CO",
              A=f"C{bits}")

    # spares
    # A spare's clock is tied low too, so it stays in precharge and draws no clock power.
    used = set(built.netlist.cells())
    spares = [cell for cell in library_cells if cell not in (tap, "TIELO") and cell not in used]
    if spares:
        if "TIELO" not in library_cells:
            raise BlockError(f"spare {', '.join(spares)} needs TIELO, "
                             f"which is not in the library of {config}")
        built.section("spares, inputs tied low")
        built.add("TIELO", "spare_tielo", "outside (4)", "tie cells", Y="tielo")
        for cell in spares:
            built.add(cell, f"spare_{cell}", "outside (4)", "spares",
                      **{pin: "tielo" for pin in cell_inputs(cell, cells)})

    netlist = built.netlist
    check(parse(verilog(netlist, "usher block cla"), netlist.module))
    return netlist


def command_line(bits, carries):
    return f"usher block cla --bits {bits}" + (" --carries" if carries else "")


# --- Verilog --------------------------------------------------------------------------------

def _wrapped(keyword, names, width=100):
    lines, line = [], f"  {keyword} "
    for k, name in enumerate(names):
        piece = name + (", " if k < len(names) - 1 else ";")
        if len(line) + len(piece) > width and line.strip() != keyword:
            lines.append(line.rstrip())
            line = "  " + " " * len(keyword) + " "
        line += piece
    return lines + [line]


def verilog(netlist, command):
    lines = [f"// Generated by {command}; do not edit.",
             f"module {netlist.module} ({', '.join(name for _, name, _ in netlist.ports)});"]
    for direction, name, width in netlist.ports:
        lines.append(f"  {direction} {'' if width is None else f'[{width - 1}:0] '}{name};")
    lines.append("")
    lines += _wrapped("wire", netlist.wires)
    for label, members in netlist.sections:
        lines += ["", f"  // {label}"]
        for instance in members:
            pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
            lines.append(f"  {instance.cell} {instance.name} ({pins});")
    return "\n".join(lines + ["endmodule", ""])


@dataclass
class Parsed:
    module: str
    inputs: dict
    outputs: dict
    wires: set
    instances: list


def parse(text, source="netlist"):
    """Our structural subset: header, input, output and wire declarations, named connections."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group().count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    module, inputs, outputs, wires, instances, names = None, {}, {}, set(), [], set()
    header, ended = [], False
    position = 0
    for chunk in text.split(";"):
        line = text.count("\n", 0, position + len(chunk) - len(chunk.lstrip())) + 1
        position += len(chunk) + 1
        statement = " ".join(chunk.split())
        if not statement:
            continue
        where = f"{source}:{line}"
        if ended:
            raise BlockError(f"{where}: text after endmodule: {statement[:60]!r}")
        if module is None:
            match = re.fullmatch(rf"module ({IDENT})\s*(?:\((.*)\))?", statement)
            if not match:
                raise BlockError(f"{where}: expected a module header, got {statement[:60]!r}")
            module = match.group(1)
            header = [name.strip() for name in (match.group(2) or "").split(",") if name.strip()]
            continue
        if statement == "endmodule":
            ended = True
            continue
        match = re.fullmatch(DECLARATION, statement)
        if match:
            kind, high, low, declared = match.groups()
            width = None if high is None else (int(high), int(low))
            for name in (name.strip() for name in declared.split(",")):
                target = {"input": inputs, "output": outputs}.get(kind)
                if target is None:
                    wires.add(name)
                    continue
                if name not in header:
                    raise BlockError(f"{where}: {kind} {name} is not in the module header")
                target[name] = width
            continue
        match = re.fullmatch(rf"({IDENT}) ({IDENT}) ?\((.*)\)", statement)
        if not match or match.group(1) in KEYWORDS:
            raise BlockError(f"{where}: not a statement of the structural subset: {statement[:60]!r}")
        cell, name, body = match.groups()
        if name in names:
            raise BlockError(f"{where}: instance {name} appears twice")
        names.add(name)
        pins = {}
        for connection in (piece.strip() for piece in body.split(",") if body.strip()):
            pin = re.fullmatch(rf"\.\s*({IDENT})\s*\(\s*({IDENT}(?:\s*\[\s*\d+\s*\])?)?\s*\)", connection)
            if not pin:
                raise BlockError(f"{where}: {name}: connection {connection!r} is not .PIN(net)")
            pins[pin.group(1)] = None if pin.group(2) is None else re.sub(r"\s+", "", pin.group(2))
        instances.append(Instance(cell, name, pins))
    if module is None or not ended:
        raise BlockError(f"{source}: no complete module")
    for name in header:
        if name not in inputs and name not in outputs:
            raise BlockError(f"{source}: port {name} has no direction")
    result = Parsed(module, inputs, outputs, wires, instances)
    for instance in instances:
        for pin, net in instance.pins.items():
            if net is not None:
                _declared(result, net, f"{source}: {instance.name} pin {pin}")
    return result


def _declared(parsed, net, where):
    match = re.fullmatch(rf"({IDENT})(?:\[(\d+)\])?", net)
    base, bit = match.group(1), match.group(2)
    if base in parsed.wires and bit is None:
        return
    if base not in parsed.inputs and base not in parsed.outputs:
        raise BlockError(f"{where}: net {net} is not declared")
    width = parsed.inputs.get(base, parsed.outputs.get(base))
    if (width is None) != (bit is None):
        raise BlockError(f"{where}: {net} does not match the declaration of {base}")
    if bit is not None and not min(width) <= int(bit) <= max(width):
        raise BlockError(f"{where}: {net} is outside [{width[0]}:{width[1]}]")


# --- phase rule -----------------------------------------------------------------------------

def _outputs(cell):
    if cell.startswith("ANT_") or cell in STATIC or cell in TIES:
        return ["Y"]
    if cell in PASSIVE:
        return []
    raise BlockError(f"unknown cell {cell}")


def check(parsed):
    """Refuse an ANT data pin that is not fed, through static cells, by an ANT cell of the other
    clock or, on a CLK cell, by a primary input. Returns the count of ANT cells checked."""
    drivers = {name: ("port", name) for name, width in parsed.inputs.items() if width is None}
    for name, width in parsed.inputs.items():
        if width is not None:
            for bit in range(min(width), max(width) + 1):
                drivers[f"{name}[{bit}]"] = ("port", f"{name}[{bit}]")
    problems = []
    for instance in parsed.instances:
        for pin in _outputs(instance.cell):
            net = instance.pins.get(pin)
            if net is None:
                continue
            if net in drivers:
                problems.append(f"net {net} is driven by {instance.name} and by {drivers[net][1]}")
            drivers[net] = ("cell", instance)

    def trace(net):
        """The source of a net through static cells: (kind, what, path of statics, inversions)."""
        path, inversions = [], 0
        while True:
            driver = drivers.get(net)
            if driver is None:
                return "undriven", net, path, inversions
            if driver[0] == "port":
                return ("clock" if net == CLOCK else "input"), net, path, inversions
            instance = driver[1]
            if instance.cell in TIES:
                return "tie", instance, path, inversions
            if instance.cell not in STATIC:
                return "ant", instance, path, inversions
            if instance in path:
                return "loop", instance, path, inversions
            pin, inverts = STATIC[instance.cell]
            path.append(instance)
            inversions += inverts
            net = instance.pins.get(pin)

    def clock_of(instance):
        kind, _, _, inversions = trace(instance.pins.get("CLK"))
        if kind == "clock":
            return CLOCK_BAR if inversions % 2 else CLOCK
        return "tie" if kind == "tie" else None

    checked = 0
    for instance in parsed.instances:
        if not instance.cell.startswith("ANT_"):
            continue
        checked += 1
        clock = clock_of(instance)
        label = f"{instance.name} ({instance.cell}, {clock or 'no clock'})"
        if clock is None:
            problems.append(f"{label} pin CLK: not on {CLOCK} or {CLOCK_BAR}")
            continue
        kinds = {}
        for pin, net in instance.pins.items():
            if pin in ("CLK", "Y"):
                continue
            if net is None:
                problems.append(f"{label} pin {pin}: not connected")
                continue
            kind, source, path, _ = trace(net)
            kinds.setdefault(kind, pin)
            through = f" through {', '.join(cell.name for cell in path)}" if path else ""
            if kind == "tie":
                continue
            if clock == "tie":
                problems.append(f"{label} pin {pin}: a spare with its clock tied must have every input tied")
            elif kind == "undriven":
                problems.append(f"{label} pin {pin}: net {source} has no driver{through}")
            elif kind == "loop":
                problems.append(f"{label} pin {pin}: static loop{through}")
            elif kind == "clock":
                problems.append(f"{label} pin {pin}: fed by the clock{through}")
            elif kind == "input" and clock != CLOCK:
                problems.append(f"{label} pin {pin}: reads primary input {source}{through}, "
                                f"which only a {CLOCK} cell may read")
            elif kind == "ant":
                other = clock_of(source)
                if other == clock or other not in (CLOCK, CLOCK_BAR):
                    problems.append(f"{label} pin {pin}: fed by {source.name} ({other or 'no clock'})"
                                    f"{through}; it needs an ANT cell of the other clock")
        # A CLK cell that also reads a CLKB cell is in phase 3, where the inputs have moved on.
        if "input" in kinds and "ant" in kinds and clock == CLOCK:
            problems.append(f"{label} pin {kinds['input']}: reads a primary input beside the output of "
                            f"a {CLOCK_BAR} cell at pin {kinds['ant']}, so it is not in phase 1")
    for name in parsed.outputs:
        width = parsed.outputs[name]
        bits = [name] if width is None else [f"{name}[{bit}]" for bit in range(min(width), max(width) + 1)]
        problems += [f"output {bit} is not driven" for bit in bits if bit not in drivers]
    if problems:
        raise BlockError(f"{parsed.module}: phase rule broken:\n  " + "\n  ".join(problems))
    return checked


# --- transistor count -----------------------------------------------------------------------

BRACKETS = ("first OR plane", "second OR plane", "inverters", "P and G generation", "S generation")


def equation4(n):
    """The five bracketed terms of equation (4) and its closed form."""
    products = n * (n + 1) // 2
    devices = (n + 1) * (n + 2) * (n + 3) // 6 - (n + 1)
    terms = [products * 7 + devices, 7 * n + products + n, 2 * (4 * n + products + 2),
             n * (2 + 7) + n * (4 + 7), n * (4 + 7) + 4 * n]
    closed = (n + 1) * (n + 2) * (n + 3) // 6 + 5 * n * (n + 1) + 50 * n + 3
    return terms, closed


def count(netlist, cells="cells"):
    """Rows (group, kind, cells, ANT block, N-block, static), in the order of the brackets of (4)."""
    rows = {}
    for instance in netlist.instances:
        block, literals, static = transistors(instance.cell, cells)
        row = rows.setdefault((instance.group, instance.kind), [0, 0, 0, 0])
        for k, value in enumerate((1, block, literals, static)):
            row[k] += value
    order = list(BRACKETS) + ["outside (4)"]
    return [(group, kind, *values) for (group, kind), values
            in sorted(rows.items(), key=lambda item: order.index(item[0][0]))]


def count_report(netlist, bits, carries, cells="cells"):
    rows = count(netlist, cells)
    terms, closed = equation4(bits)
    lines = [f"# Generated by {command_line(bits, carries)}; do not edit.",
             f"{'group':<20}{'kind':<26}{'cells':>6}{'ANT block':>11}{'N-block':>9}{'static':>8}{'total':>7}"]
    for group, kind, number, block, literals, static in rows:
        lines.append(f"{group:<20}{kind:<26}{number:>6}{block:>11}{literals:>9}{static:>8}"
                     f"{block + literals + static:>7}")
    ours = {}
    for row in rows:
        ours[row[0]] = ours.get(row[0], 0) + sum(row[3:])
    total = sum(ours.values())
    lines += ["", f"{'equation (4)':<20}{'bracket':<26}{'ours':>6}{'(4)':>6}{'difference':>12}"]
    labels = ("[T_p*7 + N_p]", "[7n + T_p + n]", "[2(4n + n(n+1)/2 + 2)]", "[n(2+7) + n(4+7)]", "[n(4+7) + 4n]")
    for group, label, term in zip(BRACKETS, labels, terms):
        value = ours.get(group, 0)
        lines.append(f"{group:<20}{label:<26}{value:>6}{term:>6}{value - term:>+12}")
    outside = ours.get("outside (4)", 0)
    lines.append(f"{'outside (4)':<46}{outside:>6}{0:>6}{outside:>+12}")
    lines.append(f"{'total':<46}{total:>6}{sum(terms):>6}{total - sum(terms):>+12}")
    lines.append(f"(4) in closed form, (n+1)(n+2)(n+3)/6 + 5n(n+1) + 50n + 3 at n = {bits}: {closed}")
    lines += [""] + differences(bits, carries, rows, cells)
    return "\n".join(lines) + "\n"


def differences(n, carries, rows, cells="cells"):
    def cells_of(kind):
        return sum(row[2] for row in rows if row[1] == kind)

    def size(cell):
        return sum(transistors(cell, cells))

    notes = []
    if carries:
        notes.append(f"inverters: no A and B rails without the XOR2 (-{4 * n})")
    notes.append("inverters: G_(n-1) enters C_n only as a single literal, so it is never inverted (-2)")
    if carries:
        notes.append(f"P and G generation: P is ANT_OR2_X1 ({size('ANT_OR2_X1')}) in place of ANT_XOR2_X1 "
                     f"({size('ANT_XOR2_X1')}) (-{n * (size('ANT_XOR2_X1') - size('ANT_OR2_X1'))})")
        notes.append(f"S generation: no sums (-{15 * n})")
    retimed = cells_of("retiming (ANT_BUF_X1)")
    notes.append(f"outside (4): the CI capture, {retimed} retiming buffer{'s' * (retimed != 1)} (G in phase 2"
                 + ("" if carries else ", P and C_0 in phases 2 and 3")
                 + f") and the CO buffer of phase 4, {size('ANT_BUF_X1')} transistors each"
                 + (f", and {cells_of('spares')} spares" if cells_of("spares") else ""))
    notes.append("clock: (4) counts one clock inverter, as clkb_inv here; "
                 "the clock trees are not in the netlist")
    return notes


# --- tap spacing ----------------------------------------------------------------------------

def tap_spacing(kit=None, tap="TAP", cells="cells"):
    """Row pitch D of the taps and tapcell's -distance D/2, in um, from the latch-up rules."""
    kit = kit or default_kit()
    site = Template().site
    tap_sites = sizing.load_cell(tap, cells).sites
    if tap_sites < 1:
        raise BlockError(f"{tap} in {cells} gives no sites")
    reach = round(min(kit.rule("LU_a"), kit.rule("LU_b")) * 1000)
    sites = (2 * reach - tap_sites * site) // site - 1
    if sites < 2:
        raise BlockError(f"latch-up reach of {reach / 1000} um leaves no room between taps "
                         f"of {tap_sites} sites")
    return sites * site / 1000, sites * site / 2000


# --- function bench -------------------------------------------------------------------------

PERIOD_NS = 10
# CLKB cells must stop before the CLK cells' new outputs reach them through an inverter. The bench
# compiles with the models' specify delays (iverilog -gspecify) and checks that CLKB really lags
# CLK and CO really lags CLK's fall. In zero delay both land in CLK's time step and the order
# is up to the simulator. Icarus ignores the models' $setup and $hold, so only function is checked.
TESTBENCH = """\
// Generated by {command}; do not edit.
`timescale 1ns/1ps
module bench;
  localparam BITS = {bits};
  localparam TOTAL = {total};
  reg CLK = 0, CI = 0;
  reg [BITS-1:0] A = 0, B = 0;
  wire CO;
{sum_wire}
  {module} dut (.CLK(CLK), .A(A), .B(B), .CI(CI), .CO(CO){sum_port});

  integer k;
  realtime rise = 0, fall = 0;

  initial begin
    for (k = 0; k < TOTAL + 2; k = k + 1) begin
      #{quarter} {{CI, B, A}} = k;
      #{quarter} rise = $realtime; CLK = 1;
      #{quarter} if (k >= 2) $display("result %0d {format}", k - 2, {values});
      #{quarter} fall = $realtime; CLK = 0;
    end
    $display("done");
    $finish(0);
  end

  // path delays in force
  always @(negedge dut.CLKB)
    if ($realtime - rise < 0.001) begin
      $display("error CLKB falls with CLK at %0.3f ns, so the specify delays are not applied", $realtime);
      $finish(0);
    end
  always @(CO)
    if ($realtime - fall < 0.001) begin
      $display("error CO moves at %0.3f ns, not after CLK falls", $realtime);
      $finish(0);
    end
endmodule
"""


def testbench(bits, carries, module, command):
    quarter = PERIOD_NS / 4
    return TESTBENCH.format(
        command=command, bits=bits, total=2 ** (2 * bits + 1), module=module, quarter=quarter,
        sum_wire="" if carries else "  wire [BITS-1:0] S;",
        sum_port="" if carries else ", .S(S)",
        format="%b" if carries else "%b %b", values="CO" if carries else "S, CO")


def models_of(cells, models="verilog"):
    """Each cell's Verilog model file, refusing a cell that has none."""
    files = [Path(models) / f"{cell}.v" for cell in cells]
    missing = [cell for cell, path in zip(cells, files) if not path.is_file()]
    if missing:
        raise BlockError(f"no Verilog model in {models} for {', '.join(missing)}")
    return files


def simulate(netlist_path, bits, carries, models="verilog", work="build/block/sim", command=None):
    """Run every addition at this width through the netlist in Icarus; returns the count checked."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BlockError(f"{tool} is not on PATH")
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise BlockError(f"netlist {netlist_path} does not exist")
    parsed = parse(netlist_path.read_text(), str(netlist_path))
    if parsed.module != f"cla{bits}":
        raise BlockError(f"{netlist_path}: module {parsed.module}, expected cla{bits}")
    cells = sorted({instance.cell for instance in parsed.instances})
    model_files = models_of(cells, models)

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    bench = work / f"bench_cla{bits}.v"
    program = work / f"cla{bits}.vvp"
    command = command or f"usher block sim --bits {bits}" + (" --carries" if carries else "")
    bench.write_text(testbench(bits, carries, parsed.module, command))
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(program), str(bench), str(netlist_path),
                               *map(str, model_files)],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BlockError(f"iverilog failed:\n{compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    if run.returncode:
        raise BlockError(f"vvp failed ({run.returncode}):\n{run.stderr.strip()}")
    return judge(run.stdout, bits, carries)


def judge(output, bits, carries):
    total = 2 ** (2 * bits + 1)
    value = r"([01]+)"
    pattern = re.compile(rf"result (\d+) {value}" + ("" if carries else f" {value}"))
    checked, done = 0, False
    for line in output.splitlines():
        if line.startswith("error "):
            raise BlockError(f"bench: {line[6:]}")
        if line == "done":
            done = True
            continue
        match = pattern.fullmatch(line)
        if not match or done:
            raise BlockError(f"bench printed a line we cannot read: {line!r}")
        index = int(match.group(1))
        if index != checked:
            raise BlockError(f"bench gave result {index} where {checked} was due")
        a, b, carry_in = index % 2 ** bits, (index >> bits) % 2 ** bits, index >> (2 * bits)
        expected = a + b + carry_in
        carry_out = int(match.group(2 if carries else 3), 2)
        got_sum = None if carries else int(match.group(2), 2)
        if carry_out != expected >> bits or (not carries and got_sum != expected % 2 ** bits):
            want = f"CO={expected >> bits}" + ("" if carries else f" S={expected % 2 ** bits}")
            got = f"CO={carry_out}" + ("" if carries else f" S={got_sum}")
            raise BlockError(f"addition {index}: A={a} B={b} CI={carry_in}: expected {want}, got {got}")
        checked += 1
    if not done or checked != total:
        raise BlockError(f"bench read {checked} of {total} results" + ("" if done else " and did not finish"))
    return checked


# --- command line ---------------------------------------------------------------------------

def cmd_cla(args):
    from .views import write_staged
    _, tap = sizing.library(args.config)
    netlist = cla(args.bits, args.carries, args.cells, args.config)
    models_of(netlist.cells(), args.verilog)
    pitch, distance = tap_spacing(tap=tap, cells=args.cells)

    command = command_line(args.bits, args.carries)
    out, name = Path(args.out), netlist.module
    flow = [f"# Generated by {command}; do not edit.", f"set design {name}", f"set tap_distance {distance:g}",
            f"set tap_pitch {pitch:g}", f"set tap_master {tap}", f"set site {SITE}", ""]
    write_staged([(out / f"{name}.v", verilog(netlist, command)),
                (out / f"{name}.count.txt", count_report(netlist, args.bits, args.carries, args.cells)),
                (out / f"{name}.flow.tcl", "\n".join(flow))])
    print(f"{name}: {len(netlist.instances)} cells in {out / (name + '.v')}")
    return 0


def cmd_check(args):
    path = Path(args.netlist)
    if not path.is_file():
        raise BlockError(f"netlist {path} does not exist")
    checked = check(parse(path.read_text(), str(path)))
    print(f"{path}: phase rule holds for {checked} ANT cells")
    return 0


def cmd_sim(args):
    command = (f"usher block sim --bits {args.bits}" + (" --carries" if args.carries else "")
               + f" --netlist {args.netlist}")
    checked = simulate(args.netlist, args.bits, args.carries, args.verilog, args.work, command)
    print(f"{args.netlist}: {checked} additions checked")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="usher block", description="the PLA carry-lookahead adder block")
    commands = parser.add_subparsers(dest="command", required=True)
    generate = commands.add_parser("cla", help="write claN.v, claN.count.txt and claN.flow.tcl")
    generate.add_argument("--bits", type=int, required=True)
    generate.add_argument("--carries", action="store_true", help="carry network alone, P = A | B, no sums")
    generate.add_argument("--out", default="build/block")
    generate.add_argument("--verilog", default="verilog", help="folder of the cells' Verilog models")
    generate.add_argument("--cells", default="cells", help="folder of sizing files")
    generate.add_argument("--config", default="signoff/usher.toml", help="library list and tap cell")
    phase = commands.add_parser("check", help="check a structural netlist against the phase rule")
    phase.add_argument("netlist", metavar="FILE.v")
    bench = commands.add_parser("sim", help="run every addition through a netlist in Icarus")
    bench.add_argument("--bits", type=int, required=True)
    bench.add_argument("--carries", action="store_true", help="check CO alone")
    bench.add_argument("--netlist", required=True, metavar="FILE.v")
    bench.add_argument("--verilog", default="verilog")
    bench.add_argument("--work", default="build/block/sim")
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        return {"cla": cmd_cla, "check": cmd_check, "sim": cmd_sim}[args.command](args)
    except (BlockError, KitError, sizing.SizingError, nblock.ExpressionError) as err:
        print(f"usher block: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
