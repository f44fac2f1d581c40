"""Capacitance on fb and Y of the ANT cells, and the first dip of Y that charge sharing alone gives."""

import argparse
import ast
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .kit import NMOS, PMOS, Kit, KitError

LOAD_FF = 1.0

# constants of the PSP 103.6 and JUNCAP2 source in the kit's libs.tech/verilog-a/psp103
KELVIN = 273.15
BOLTZMANN = 1.3806505e-23
CHARGE = 1.6021918e-19
EPS0 = 8.8541878176e-12
VBI_LOW = 0.05
JUNCAP_A = 2.0
EPS_CH = 0.1
WIDTH_NORM = 1e-6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|[tgkmunpf])[a-z]*)?$", re.IGNORECASE)
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


class NodeError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (0.13u, 86.1f, 1meg), or None."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    scale = SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


# --- kit models -----------------------------------------------------------------------------

def evaluate(expression, names, where):
    """An arithmetic parameter expression of the kit; NAMES are lower case."""
    text = expression.strip().strip("'").strip()
    number = spice_number(text)
    if number is not None:
        return number
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise KitError(f"{where}: cannot read {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            key = node.id.lower()
            if key not in names:
                raise KitError(f"{where}: parameter {node.id} is not defined")
            return names[key]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Div):
                return left / right
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}[type(node.op)]
        raise KitError(f"{where}: cannot read {expression!r}")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise KitError(f"{where}: {expression!r} divides by zero") from None


def logical_lines(text):
    """(number, text) of each line with its + continuations joined, comments dropped."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + stripped[1:])
        else:
            out.append((number, stripped))
    return out


def include_target(text, folder):
    name = text.split(None, 1)[1].strip().strip("'\"")
    return folder / name


@dataclass
class ModelCard:
    name: str
    path: Path
    values: dict

    def get(self, key, names):
        try:
            text = self.values[key]
        except KeyError:
            raise KitError(f"{self.path}: model {self.name} has no parameter {key}") from None
        return evaluate(text, names, f"{self.path}: {self.name} {key}")


@dataclass
class DeviceModel:
    """The kit's subcircuit of one device type at one corner."""
    device: str
    card: ModelCard
    defaults: dict
    corner_params: dict

    def names(self, instance):
        names = dict(self.corner_params)
        names.update(self.defaults)
        names.update(instance)
        return names

    def value(self, key, instance):
        return self.card.get(key, self.names(instance))


class Models:
    """Device models of one process corner, read from the kit's ngspice library."""

    def __init__(self, process, kit=None):
        kit = kit or Kit()
        self.process = process
        self.library = kit.model_lib
        self.corner_params, includes = self._section(self.library, f"mos_{process}")
        self.devices = {}
        for device in (NMOS, PMOS):
            self.devices[device] = self._device(device, includes)

    @staticmethod
    def _section(path, section):
        if not path.is_file():
            raise KitError(f"{path}: no such model library")
        params, includes, inside, found = {}, [], False, False
        for _, text in logical_lines(path.read_text()):
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
                inside = found = True
            elif keyword == ".endl" and inside:
                break
            elif inside and keyword == ".param":
                for key, value in PAIR.findall(text[len(words[0]):]):
                    params[key.lower()] = evaluate(value, params, f"{path}: {section} {key}")
            elif inside and keyword == ".include":
                includes.append(include_target(text, path.parent))
        if not found:
            raise KitError(f"{path}: no section {section}")
        return params, includes

    def _device(self, device, includes):
        for path in includes:
            if not path.is_file():
                raise KitError(f"{path}: no such model file, included by {self.library}")
            block = self._subckt(path, device)
            if block:
                return block
        raise KitError(f"{self.library} mos_{self.process}: no subcircuit {device}")

    def _subckt(self, path, device):
        lines = logical_lines(path.read_text())
        for start, (_, text) in enumerate(lines):
            words = text.split()
            if words[0].lower() == ".subckt" and words[1].lower() == device:
                break
        else:
            return None
        defaults = {key.lower(): evaluate(value, {}, f"{path}: {device} {key}")
                    for key, value in PAIR.findall(text)}
        cards, model = [], None
        for _, text in lines[start + 1:]:
            words = text.split()
            keyword = words[0].lower()
            if keyword == ".ends":
                break
            if keyword == ".include":
                cards.append(include_target(text, path.parent))
            elif keyword[0] == "n" and model is None and len(words) > 5:
                # the first instance is the branch for rfmode = 0, which every usher deck uses
                model = words[5].lower()
        if model is None:
            raise KitError(f"{path}: subcircuit {device} instantiates no model")
        for card_path in cards:
            card = self._card(card_path, model)
            if card:
                return DeviceModel(device, card, defaults, self.corner_params)
        raise KitError(f"{path}: no .model {model} for {device}")

    @staticmethod
    def _card(path, model):
        if not path.is_file():
            raise KitError(f"{path}: no such model file")
        for _, text in logical_lines(path.read_text()):
            words = text.split()
            if words[0].lower() == ".model" and words[1].lower() == model:
                values = {key.lower(): value for key, value in PAIR.findall(" ".join(words[3:]))}
                return ModelCard(model, path, values)
        return None

    def __getitem__(self, device):
        try:
            return self.devices[device]
        except KeyError:
            raise KitError(f"no model for device {device}") from None


# --- JUNCAP2 --------------------------------------------------------------------------------

PARTS = ("bot", "sti", "gat")


def smooth_min(x, x0, eps):
    """JUNCAP2's hypfunction5 and its slope d/dx."""
    h2d = x + eps * eps / x0
    h3, h4 = x0 + h2d, x0 - h2d
    h5 = math.sqrt(h4 * h4 + 4 * eps * eps)
    value = 2 * x * x0 / (h3 + h5)
    slope = 2 * x0 / (h3 + h5) - 2 * x * x0 * (1 - h4 / h5) / (h3 + h5) ** 2
    return value, slope


@dataclass
class JunctionPart:
    cjo: float
    vbi: float
    grading: float


def junction_parts(model, instance, celsius):
    """Zero-bias capacitance and built-in voltage of the bottom, STI-edge and gate-edge parts at
    the device temperature."""
    if model.value("swjunasym", instance) != 0:
        raise KitError(f"{model.card.path}: {model.card.name} has swjunasym on, which usher does not read")
    reference = KELVIN + model.value("trj", instance)
    device = max(celsius + KELVIN + instance["trise"], KELVIN - 250)
    ratio = device / reference
    phi_r, phi_d = BOLTZMANN / CHARGE * reference, BOLTZMANN / CHARGE * device

    def gap_shift(kelvin):
        return -(7.02e-4 * kelvin * kelvin) / (1108.0 + kelvin)

    parts = {}
    for part in PARTS:
        cjor = model.value(f"cjor{part}", instance)
        vbir = model.value(f"vbir{part}", instance)
        grading = model.value(f"p{part}", instance)
        gap = model.value(f"phig{part}", instance)
        ftd = ratio ** 1.5 * math.exp(0.5 * ((gap + gap_shift(reference)) / phi_r
                                             - (gap + gap_shift(device)) / phi_d))
        ubi = vbir * ratio - 2 * phi_d * math.log(ftd)
        vbi = ubi + phi_d * math.log1p(math.exp((VBI_LOW - ubi) / phi_d))
        parts[part] = JunctionPart(cjor * (vbir / vbi) ** grading, vbi, grading)
    return parts


def junction_capacitance(parts, area, edge_sti, edge_gate, forward):
    """dQ/dV of one JUNCAP2 junction (F) at forward voltage FORWARD (reverse bias negative)."""
    sizes = {"bot": area, "sti": edge_sti, "gat": edge_gate}
    if not any(sizes.values()):
        return 0.0
    built_in = {part: parts[part].vbi for part in PARTS}
    gradings = {part: parts[part].grading for part in PARTS}
    others = {"bot": ("sti", "gat"), "sti": ("bot", "gat"), "gat": ("bot", "sti")}
    for part, (one, two) in others.items():
        if sizes[part] == 0:
            built_in[part] = parts[one].vbi + parts[two].vbi
            gradings[part] = 0.9 * min(parts[one].grading, parts[two].grading)
    vbi_min = min(built_in.values())
    knee = vbi_min * (1 - JUNCAP_A ** (-1 / max(gradings.values())))
    vj, slope = smooth_min(forward, knee, vbi_min * EPS_CH)
    total = 0.0
    for part in PARTS:
        if sizes[part]:
            p = parts[part]
            depletion = p.cjo * (1 - vj / p.vbi) ** -p.grading
            total += sizes[part] * (depletion * slope + JUNCAP_A * p.cjo * (1 - slope))
    return total


# --- netlist --------------------------------------------------------------------------------

@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    device: str
    params: dict
    line: int


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def net(self, name):
        """The netlist's own spelling of a net, matched without case as SPICE does."""
        nets = set(self.ports)
        for t in self.transistors:
            nets.update((t.drain, t.gate, t.source, t.bulk))
        for _, one, two, _ in self.capacitors:
            nets.update((one, two))
        for net in nets:
            if net.lower() == name.lower():
                return net
        raise NodeError(f"{self.path}: {self.cell} has no net {name}")


def read_netlist(path, cell):
    """The one subcircuit of an extracted netlist: X lines on the kit's devices and C lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, IsADirectoryError):
        raise NodeError(f"{path}: no such netlist") from None
    except UnicodeDecodeError:
        raise NodeError(f"{path}: not a text netlist") from None
    # SPICE names ignore case, so every net keeps the spelling it is first seen with
    spelling = {}

    def canonical(name):
        return spelling.setdefault(name.lower(), name)

    netlist, ended, closed = None, False, False
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        where = f"{path}:{number}"
        if head == ".subckt":
            if netlist is not None or len(words) < 2:
                raise NodeError(f"{where}: unparsed line {line[:60]!r}")
            if words[1].lower() != cell.lower():
                raise NodeError(f"{where}: subcircuit {words[1]}, not {cell}")
            netlist = Netlist(path, words[1], [canonical(w) for w in words[2:] if "=" not in w])
        elif head == ".ends" and netlist is not None and not ended:
            ended = True
        elif head == ".end" and ended and not closed:
            closed = True
        elif netlist is None or ended:
            raise NodeError(f"{where}: unparsed line outside .subckt {cell}: {line[:60]!r}")
        elif head[0] == "x":
            netlist.transistors.append(_transistor(words, where, number, canonical))
        elif head[0] == "c":
            value = spice_number(words[3]) if len(words) == 4 else None
            if value is None:
                raise NodeError(f"{where}: unparsed capacitor {line[:60]!r}")
            netlist.capacitors.append((words[0], canonical(words[1]), canonical(words[2]), value))
        else:
            raise NodeError(f"{where}: unparsed line {line[:60]!r}")
    if netlist is None or not ended:
        raise NodeError(f"{path}: no complete .subckt {cell}")
    for name in ("fb", "Y"):
        netlist.net(name)
    return netlist


def _transistor(words, where, number, canonical):
    nodes = [w for w in words[1:] if "=" not in w]
    pairs = [w for w in words[1:] if "=" in w]
    if len(nodes) != 5 or words[1:6] != nodes:
        raise NodeError(f"{where}: unparsed device line {' '.join(words)[:60]!r}")
    device = nodes[4].lower()
    if device not in (NMOS, PMOS):
        raise NodeError(f"{where}: {words[0]} is a {nodes[4]}, not {NMOS} or {PMOS}")
    params = {}
    for pair in pairs:
        key, _, value = pair.partition("=")
        number = spice_number(value)
        if not key or number is None:
            raise NodeError(f"{where}: unparsed parameter {pair!r} of {words[0]}")
        params[key.lower()] = number
    for key in ("w", "l", "ad", "pd", "as", "ps"):
        if key not in params:
            raise NodeError(f"{where}: {words[0]} has no {key}")
    # The kit's subcircuit puts in its own drain and source geometry when as is zero, so
    # such a device would not be simulated with the extracted areas.
    if params["as"] <= 1e-50:
        raise NodeError(f"{where}: {words[0]} has as=0, and the kit would replace its junction geometry")
    return Transistor(words[0], *map(canonical, nodes[:4]), device, params, number)


# --- figures --------------------------------------------------------------------------------

@dataclass
class NodeCap:
    """Capacitance of one net in fF."""
    net: str
    wiring: float = 0.0
    junction: float = 0.0
    gate: float = 0.0
    overlap: float = 0.0

    @property
    def total(self):
        return self.wiring + self.junction + self.gate + self.overlap


def levels(netlist, vdd):
    """Net voltages just before CLK rises in a pass after a pass."""
    return {netlist.net("fb"): 0.0, netlist.net("Y"): vdd,
            netlist.net("VDD"): vdd, netlist.net("VSS"): 0.0}


def instance_params(model, transistor):
    """The kit subcircuit's defaults with the netlist's parameters over them."""
    instance = dict(model.defaults)
    instance.update(transistor.params)
    for key in ("ng", "m", "trise", "rfmode"):
        if key not in instance:
            raise KitError(f"{model.card.path}: subcircuit {model.device} has no parameter {key}")
    if instance["rfmode"] != 0:
        raise NodeError(f"{transistor.name} asks for rfmode {instance['rfmode']:g}; usher reads the rfmode 0 models")
    return instance


def device_caps(model, transistor, terminal_net, bias, celsius):
    """Junction and overlap capacitance (F) of the drain or source terminals on a net."""
    instance = instance_params(model, transistor)
    if model.value("swjuncap", instance) != 3 or model.value("swgeo", instance) != 1:
        raise KitError(f"{model.card.path}: {model.card.name} needs swjuncap 3 and swgeo 1 for usher's geometry")
    fingers = max(math.floor(instance["ng"] + 0.5), 1)
    multiple = instance["m"] * fingers
    width = instance["w"] / fingers
    length = instance["l"]
    wvar = (model.value("wvaro", instance) * (1 + model.value("wvarl", instance) * WIDTH_NORM / length)
            * (1 + model.value("wvarw", instance) * WIDTH_NORM / width))
    wot = model.value("wot", instance)
    dwq = model.value("dwq", instance)
    edge = max(width + wvar - 2 * wot, 1e-9)
    eps_ox = EPS0 * model.value("epsroxo", instance)
    overlap = (eps_ox * max(width + wvar - 2 * wot + dwq, 1e-9) * model.value("lov", instance)
               / model.value("toxovo", instance)
               + model.value("cfrw", instance) * max(width + wvar + dwq, 1e-9) / WIDTH_NORM)
    parts = junction_parts(model, instance, celsius)
    junction = overlaps = 0.0
    for side, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
        if getattr(transistor, side) != terminal_net:
            continue
        junction += multiple * junction_capacitance(
            parts, instance[area] / fingers, max(instance[perimeter] / fingers - edge, 0.0), edge, -bias)
        if transistor.gate != terminal_net:
            overlaps += multiple * overlap
    return junction, overlaps


def gate_cap(model, transistor):
    instance = instance_params(model, transistor)
    oxide = EPS0 * model.value("epsroxo", instance) / model.value("toxo", instance)
    return oxide * instance["w"] * instance["l"] * instance["m"]


def node_cap(netlist, name, models, vdd, celsius):
    net = netlist.net(name)
    volts = levels(netlist, vdd)
    cap = NodeCap(net)
    for _, one, two, value in netlist.capacitors:
        if (one == net) != (two == net):
            cap.wiring += value * 1e15
    for t in netlist.transistors:
        model = models[t.device]
        if t.gate == net:
            cap.gate += gate_cap(model, t) * 1e15
        if net not in (t.drain, t.source):
            continue
        if t.bulk not in volts:
            raise NodeError(f"{netlist.path}:{t.line}: {t.name} has its bulk on {t.bulk}, not a supply")
        bias = volts[net] - volts[t.bulk] if t.device == NMOS else volts[t.bulk] - volts[net]
        junction, overlap = device_caps(model, t, net, bias, celsius)
        cap.junction += junction * 1e15
        cap.overlap += overlap * 1e15
    return cap


def coupling(netlist, one, two):
    """Wiring capacitance in fF between two nets."""
    a, b = netlist.net(one), netlist.net(two)
    return sum(value for _, x, y, value in netlist.capacitors if {x, y} == {a, b}) * 1e15


def sharing_dip(fb, y, shared, load_ff=LOAD_FF):
    """First dip of Y in % of VDD from charge sharing alone. SHARED (fF) lies between Y and fb,
    so once N4 joins them it holds no charge and counts on neither side."""
    fb_own, y_own = fb.total - shared, y.total - shared
    return 100 * fb_own / (fb_own + y_own + load_ff)


def worst_dip(figures, load_ff=LOAD_FF):
    """The bench's largest dip at one load over its sections: (dip in % of VDD, section)."""
    chosen = [f for f in figures if f.load_ff == load_ff]
    if not chosen:
        raise NodeError(f"the edge bench gave no figures at {load_ff:g} fF")
    worst = max(chosen, key=lambda f: f.dip)
    return worst.dip * 100, worst.section


@dataclass
class CellNodes:
    cell: str
    corner: str
    vdd: float
    temp: float
    fb: NodeCap
    y: NodeCap
    shared: float
    estimate_pct: float
    bench_pct: float | None = None
    bench_section: str = ""


def figure(netlist_path, cell, corner, models=None):
    models = models or Models(corner.process)
    netlist = read_netlist(netlist_path, cell)
    fb = node_cap(netlist, "fb", models, corner.vdd, corner.temp)
    y = node_cap(netlist, "Y", models, corner.vdd, corner.temp)
    shared = coupling(netlist, "fb", "Y")
    return CellNodes(cell, corner.name, corner.vdd, corner.temp, fb, y, shared, sharing_dip(fb, y, shared))


def bench_dip(cell, netlist_path, corner, folder, cells="cells"):
    from . import edges, sizing
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(corner.header())
    bench_cell = edges.cell_of(sizing.load_cell(cell, cells))
    if bench_cell.static:
        raise NodeError(f"{cell} is not an ANT cell, so its bench has no dip")
    # Both loads run, as in the bench's own deck, since one load alone gives ngspice another time grid.
    result = edges.run_edges(bench_cell, header, netlist_path, corner.vdd, folder)
    return worst_dip(result.figures)


# --- report ---------------------------------------------------------------------------------

COLUMNS = ("wiring", "junction", "gate", "overlap", "total")


def table(results):
    head = (f"{'cell':12} {'corner':6} {'net':3} " + " ".join(f"{c:>8}" for c in COLUMNS)
            + f" {'Y-fb':>6} {'sharing':>8} {'bench':>7}  section")
    lines = [head, f"{'':27}" + " ".join(f"{'fF':>8}" for _ in COLUMNS)
             + f" {'fF':>6} {'% vdd':>8} {'% vdd':>7}"]
    for r in results:
        for node in (r.fb, r.y):
            parts = " ".join(f"{getattr(node, c):8.3f}" for c in COLUMNS)
            row = f"{r.cell:12} {r.corner:6} {node.net:3} {parts}"
            if node is r.fb:
                bench = f"{r.bench_pct:7.2f}  {r.bench_section}" if r.bench_pct is not None else f"{'-':>7}"
                row += f" {r.shared:6.3f} {r.estimate_pct:8.2f} {bench}"
            lines.append(row.rstrip())
    return "\n".join(lines)


def report(results, command, netlists):
    corners = list(dict.fromkeys((r.corner, r.vdd, r.temp) for r in results))
    lines = [f"# Generated by {command}",
             "",
             f"Extracted netlists are read from {netlists} and the load is {LOAD_FF:g} fF. The corners are "
             + ", ".join(f"{name} ({vdd:g} V, {temp:g} C)" for name, vdd, temp in corners) + ".",
             "Every capacitance is taken just before CLK rises in a pass after a pass, with fb at 0 V,",
             "Y at VDD and the NMOS and PMOS bulks at VSS and VDD.",
             "",
             "Wiring is every extracted capacitor on the net. Junction is JUNCAP2 of the kit's models on the",
             "extracted AD/PD and AS/PS at that bias. Gate is the oxide capacitance W x L of each gate on the",
             "net (N3 on fb). Overlap is the gate overlap and outer fringe of each drain or source on the net,",
             "taken at its full oxide value, which the kit's model lowers where the overlap depletes.",
             "Sharing is 100 x C_fb / (C_fb + C_Y + load), with the Y-fb wiring taken off both sides because",
             "N4 shorts it. Bench is the worst dip_pct of the edge bench at the same load over its sections.",
             "",
             table(results)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    from .size import EvaluationError, corners
    parser = argparse.ArgumentParser(prog="usher nodes",
                                     description="capacitance on fb and Y, and the charge-sharing dip of Y")
    parser.add_argument("names", nargs="+", metavar="NAME")
    parser.add_argument("--corner", action="append", required=True, help="tt, ss or tt,ss")
    parser.add_argument("--netlists", default="build/extracted", help="folder of NAME.spice (default build/extracted)")
    parser.add_argument("--out", default="build/nodes/nodes.txt", help="report (default build/nodes/nodes.txt)")
    parser.add_argument("--dir", default="build/nodes", help="bench run folders (default build/nodes)")
    parser.add_argument("--cells", default="cells", help="folder of sizing files (default cells)")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2), help="bench runs at once")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    command = "usher nodes " + " ".join(argv)
    names = [name for item in args.corner for name in item.split(",") if name]
    netlists = Path(args.netlists)

    try:
        chosen = corners(names)
        models = {corner.name: Models(corner.process) for corner in chosen}
        jobs = [(name, corner) for name in args.names for corner in chosen]
        results = [figure(netlists / f"{name}.spice", name, corner, models[corner.name])
                   for name, corner in jobs]

        def bench(job):
            name, corner = job
            return bench_dip(name, netlists / f"{name}.spice", corner,
                             Path(args.dir) / name / corner.name, args.cells)

        with ThreadPoolExecutor(args.jobs) as pool:
            dips = list(pool.map(bench, jobs))
    except (NodeError, KitError, EvaluationError, ValueError, RuntimeError) as err:
        print(f"usher nodes: {err}", file=sys.stderr)
        return 1
    for result, (dip, section) in zip(results, dips):
        result.bench_pct, result.bench_section = dip, section
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(results, command, netlists))
    print(table(results))
    print(f"report in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
