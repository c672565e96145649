"""Second extraction of a drawn cell with klayout-pex's 2.5D engine, and its comparison with Magic's."""

import argparse
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from . import tech

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KPEX = Path.home() / ".venvs" / "kpex" / "bin" / "kpex"
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class ExtractionError(Exception):
    """A run or an input that gives no trustworthy netlist; always a failure."""


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict = field(default_factory=dict)

    @property
    def fingers(self):
        return int(round(self.params.get("ng", 1.0) * self.params.get("m", 1.0)))


@dataclass
class Netlist:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: int = 0


# reading SPICE

def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def _logical_lines(path):
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def _transistor(tokens, where):
    nodes = [token for token in tokens if "=" not in token]
    settings = [token for token in tokens if "=" in token]
    if len(nodes) != 6:
        raise ExtractionError(f"{where}: a transistor needs four nodes and a model: {' '.join(tokens)}")
    name, drain, gate, source, bulk, model = nodes
    if model not in MOS_MODELS:
        raise ExtractionError(f"{where}: unknown device {model}")
    params = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        params[key.lower()] = spice_number(value)
    for key in ("w", "l"):
        if key not in params:
            raise ExtractionError(f"{where}: {name} has no {key}")
    return Transistor(name, drain, gate, source, bulk, model, params)


def read_spice(path):
    """One flat subcircuit of MOS transistors, capacitors and resistors."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such netlist")
    netlist = None
    ended = False
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        # kpex writes net names such as \$6
        tokens = line.replace("\\", "").split()
        key = tokens[0].lower()
        if key == ".subckt":
            if netlist is not None:
                raise ExtractionError(f"{where}: a second subcircuit")
            if len(tokens) < 2:
                raise ExtractionError(f"{where}: subcircuit without a name")
            netlist = Netlist(tokens[1], tokens[2:])
        elif key == ".ends":
            ended = True
        elif netlist is None or ended:
            raise ExtractionError(f"{where}: outside the subcircuit: {line}")
        elif key[0] == "x":
            netlist.transistors.append(_transistor(tokens, where))
        elif key[0] == "c" and len(tokens) == 4:
            netlist.capacitors.append((tokens[1], tokens[2], spice_number(tokens[3])))
        elif key[0] == "r" and len(tokens) == 4:
            spice_number(tokens[3])
            netlist.resistors += 1
        else:
            raise ExtractionError(f"{where}: cannot read: {line}")
    if netlist is None:
        raise ExtractionError(f"{path}: no subcircuit")
    if not ended:
        raise ExtractionError(f"{path}: no .ends")
    return netlist


# comparison

def base_net(node):
    """The net of a node; Magic's resistor networks name their nodes NET__label0xt3 or net__a_12_34t0."""
    return node.split("__")[0].upper()


def net_capacitance(netlist):
    """Total capacitance of each net to every other net, in F, keyed by upper-case net name."""
    totals = defaultdict(float)
    for first, second, value in netlist.capacitors:
        first, second = base_net(first), base_net(second)
        if first == second:
            continue
        totals[first] += value
        totals[second] += value
    return dict(totals)


def compare(magic, klayout_pex, nets):
    """Rows (net, Magic fF, klayout-pex fF, ratio), the last one for the whole cell."""
    magic_totals = net_capacitance(magic)
    kpex_totals = net_capacitance(klayout_pex)
    rows = []
    for net in nets:
        key = net.upper()
        if key not in magic_totals or key not in kpex_totals:
            raise ExtractionError(f"{magic.name}: net {net} has no capacitance in "
                                  + ("Magic's netlist" if key not in magic_totals else "klayout-pex's netlist"))
        rows.append((net, magic_totals[key] * 1e15, kpex_totals[key] * 1e15))
    rows.append(("whole cell", sum(magic_totals.values()) / 2 * 1e15, sum(kpex_totals.values()) / 2 * 1e15))
    return [(net, first, second, second / first) for net, first, second in rows]


def comparison_table(cell, magic, klayout_pex, nets):
    rows = compare(magic, klayout_pex, nets)
    magic_fingers = sum(t.fingers for t in magic.transistors)
    kpex_fingers = sum(t.fingers for t in klayout_pex.transistors)
    lines = [f"{cell}: Magic {len(magic.transistors)} transistors ({magic_fingers} fingers), "
             f"klayout-pex {len(klayout_pex.transistors)} ({kpex_fingers} fingers)", ""]
    rule = " ".join("=" * width for width in (10, 10, 16, 5))
    lines += [rule, f"{'Net':10} {'Magic (fF)':>10} {'klayout-pex (fF)':>16} {'Ratio':>5}", rule]
    for net, first, second, ratio in rows:
        lines.append(f"{net:10} {first:10.2f} {second:16.2f} {ratio:5.2f}")
    lines.append(rule)
    return "\n".join(lines)


# klayout-pex netlist to the schematic's names

def port_names(netlist, schematic):
    """Layout net name to schematic port; kpex joins the labels of one net with '|'."""
    ports = {port.upper(): port for port in schematic.ports}
    renamed = {}
    nodes = {node for t in netlist.transistors for node in (t.drain, t.gate, t.source, t.bulk)}
    nodes |= {node for c in netlist.capacitors for node in c[:2]}
    for node in sorted(nodes | set(netlist.ports)):
        hits = sorted({ports[label.upper()] for label in node.split("|") if label.upper() in ports})
        if len(hits) > 1:
            raise ExtractionError(f"{netlist.name}: ports {' and '.join(hits)} are one net in the layout")
        if hits:
            renamed[node] = hits[0]
    missing = set(schematic.ports) - set(renamed.values())
    if missing:
        raise ExtractionError(f"{netlist.name}: no label for port {', '.join(sorted(missing))}")
    return renamed


def rename(netlist, names):
    def net(node):
        return names.get(node, node)

    transistors = [replace(t, drain=net(t.drain), gate=net(t.gate), source=net(t.source), bulk=net(t.bulk))
                   for t in netlist.transistors]
    capacitors = [(net(a), net(b), value) for a, b, value in netlist.capacitors]
    return replace(netlist, ports=[net(port) for port in netlist.ports],
                   transistors=transistors, capacitors=capacitors)


def merge_fingers(transistors):
    """Parallel fingers of equal width and length as one transistor with ng fingers."""
    groups = {}
    for t in transistors:
        key = (t.model, t.gate, t.bulk, frozenset((t.drain, t.source)),
               round(t.params["l"] * 1e9), round(t.params["w"] / t.fingers * 1e9))
        groups.setdefault(key, []).append(t)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        drain, source = first.drain, first.source
        if drain == first.bulk:
            drain, source = source, drain
        total = defaultdict(float)
        for t in fingers:
            flipped = t.drain != drain
            total["w"] += t.params["w"]
            total["ng"] += t.fingers
            for key, other in SWAPPED.items():
                total[key] += t.params.get(other if flipped else key, 0.0)
        params = {"w": total["w"], "l": first.params["l"], "ng": total["ng"]}
        for key in SWAPPED:
            if total[key] > 0:
                params[key] = total[key]
        merged.append(Transistor(first.name, drain, first.gate, source, first.bulk, first.model, params))
    return merged


def _klayout_netlist(netlist):
    result = db.Netlist()
    classes = {}
    for model in MOS_MODELS:
        device_class = db.DeviceClassMOS4Transistor()
        device_class.name = model
        # a 1% tolerance, as in the sign-off LVS
        device_class.equal_parameters = (
            db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_W, 0.0, 0.01)
            + db.EqualDeviceParameters(db.DeviceClassMOS4Transistor.PARAM_L, 0.0, 0.01))
        result.add(device_class)
        classes[model] = device_class
    circuit = db.Circuit()
    circuit.name = netlist.name
    result.add(circuit)
    nets = {}

    def net(name):
        if name not in nets:
            nets[name] = circuit.create_net(name)
        return nets[name]

    for port in netlist.ports:
        circuit.connect_pin(circuit.create_pin(port), net(port))
    for t in netlist.transistors:
        device = circuit.create_device(classes[t.model], t.name)
        for terminal, node in zip("DGSB", (t.drain, t.gate, t.source, t.bulk)):
            device.connect_terminal(terminal, net(node))
        device.set_parameter("W", t.params["w"] * t.params.get("m", 1.0) * 1e6)
        device.set_parameter("L", t.params["l"] * 1e6)
    return result, circuit, nets


def cross_reference(layout, schematic):
    """Schematic name of each layout net and transistor, from KLayout's netlist comparison."""
    layout_db, layout_circuit, layout_nets = _klayout_netlist(layout)
    schematic_db, schematic_circuit, schematic_nets = _klayout_netlist(schematic)
    comparer = db.NetlistComparer()
    for port in schematic.ports:
        comparer.same_nets(layout_circuit, schematic_circuit, layout_nets[port], schematic_nets[port])
    xref = db.NetlistCrossReference()
    matched = comparer.compare(layout_db, schematic_db, xref)

    nets, devices, problems = {}, {}, []
    for pair in xref.each_circuit_pair():
        for kind, pairs, names in (("net", xref.each_net_pair(pair), nets),
                                   ("transistor", xref.each_device_pair(pair), devices)):
            for item in pairs:
                first, second = item.first(), item.second()
                if first and second:
                    names[first.name] = second.name
                    if item.status() != db.NetlistCrossReference.Match:
                        problems.append(f"{kind} {first.name} against {second.name}")
                elif first:
                    problems.append(f"{kind} {first.name} only in the layout")
                else:
                    problems.append(f"{kind} {second.name} only in the schematic")
    if not matched:
        raise ExtractionError(f"{layout.name}: klayout-pex's netlist does not match the schematic"
                              + (": " + "; ".join(problems) if problems else ""))
    return nets, devices


def convert(raw, schematic):
    """kpex's netlist in the schematic's subcircuit, port order and names, fingers merged."""
    if raw.name != schematic.name:
        raise ExtractionError(f"klayout-pex extracted {raw.name}, the schematic is {schematic.name}")
    netlist = rename(raw, port_names(raw, schematic))
    netlist = replace(netlist, ports=list(schematic.ports), transistors=merge_fingers(netlist.transistors))
    nets, devices = cross_reference(netlist, schematic)
    netlist = rename(netlist, nets)
    transistors = [replace(t, name=devices[t.name]) for t in netlist.transistors]

    capacitors = defaultdict(float)
    for first, second, value in netlist.capacitors:
        if first != second:
            capacitors[tuple(sorted((first, second)))] += value
    return replace(netlist, transistors=sorted(transistors, key=lambda t: t.name),
                   capacitors=[(a, b, value) for (a, b), value in sorted(capacitors.items())])


def _si(value, unit):
    scale = {"u": 1e-6, "p": 1e-12, "f": 1e-15}[unit]
    return f"{value / scale:.6g}{unit}"


def write_spice(netlist, path, header):
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {netlist.name} {' '.join(netlist.ports)}")
    for t in netlist.transistors:
        p = t.params
        settings = [f"w={_si(p['w'], 'u')}", f"l={_si(p['l'], 'u')}", f"ng={int(p['ng'])}"]
        settings += [f"{key}={_si(p[key], 'p' if key in ('ad', 'as') else 'u')}"
                     for key in ("ad", "as", "pd", "ps") if key in p]
        # as in Magic's netlist: the extraction holds the wiring that pre_layout=1 would add
        settings.append("pre_layout=0")
        lines.append(f"{t.name} {t.drain} {t.gate} {t.source} {t.bulk} {t.model} {' '.join(settings)}")
    for index, (first, second, value) in enumerate(netlist.capacitors):
        lines.append(f"C{index} {first} {second} {_si(value, 'f')}")
    lines.append(f".ends {netlist.name}")
    Path(path).write_text("\n".join(lines) + "\n")


# running klayout-pex

def find_kpex(kpex):
    found = shutil.which(str(kpex))
    if not found:
        raise ExtractionError(f"klayout-pex not found: {kpex}")
    return found


def kpex_version(kpex):
    result = subprocess.run([kpex, "--version"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.startswith("kpex "):
        raise ExtractionError(f"{kpex} --version: {(result.stdout + result.stderr).strip()}")
    return result.stdout.split()[1]


def copy_labels(source, target):
    """Copy the port labels from the pin datatype to the text datatype.

    The kit's LVS deck, which klayout-pex runs, reads labels only from datatype 25, and
    our cells carry them on datatype 2 with the pin shapes, as Magic reads them.
    """
    layout = db.Layout()
    layout.read(str(source))
    pin_layers = {layer: info.layer for layer, info in
                  ((layer, layout.get_info(layer)) for layer in layout.layer_indexes())
                  if info.datatype == PIN_DATATYPE}
    copied = 0
    for cell in layout.each_cell():
        for layer, number in pin_layers.items():
            target_layer = layout.layer(number, TEXT_DATATYPE)
            for shape in cell.shapes(layer).each(db.Shapes.STexts):
                cell.shapes(target_layer).insert(shape.text)
                copied += 1
    if not copied:
        raise ExtractionError(f"{source}: no port label on a pin layer")
    layout.write(str(target))
    return copied


def extract(cell, gds, schematic_path, output, work, kpex=KPEX):
    kpex = find_kpex(kpex)
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractionError(f"{gds}: no such layout")
    schematic = read_spice(schematic_path)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    labelled = work / f"{cell}.gds"
    copy_labels(gds, labelled)

    raw_path = work / "run" / f"{cell}__{cell}" / f"{cell}_k25d_pex_netlist.spice"
    raw_path.unlink(missing_ok=True)
    log = work / "kpex.log"
    command = [kpex, "extract", "--pdk", tech.KIT, "--2.5D", "--mode", "CC", "--threads", "1",
               "--gds", str(labelled), "--schematic", str(Path(schematic_path).resolve()),
               "--cell", cell, "--out-dir", str(work / "run")]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ExtractionError(f"klayout-pex failed on {cell} (exit {result.returncode}), see {log}")
    if not raw_path.is_file():
        raise ExtractionError(f"klayout-pex wrote no netlist for {cell}, see {log}")

    netlist = convert(read_spice(raw_path), schematic)
    version = kpex_version(kpex)
    write_spice(netlist, output, [
        f"{cell}, extracted by klayout-pex {version} (2.5D engine, capacitance only)",
        f"written by alfscpaprims.kpex from {gds}"])
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfscpaprims.kpex",
                                     description="klayout-pex extraction and its comparison with Magic's.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("extract", help="extract a cell with the 2.5D engine")
    run.add_argument("cell")
    run.add_argument("--gds", required=True)
    run.add_argument("--schematic", required=True)
    run.add_argument("--work", required=True, help="folder for klayout-pex's run")
    run.add_argument("--kpex", default=str(KPEX), help="the kpex command")
    run.add_argument("-o", "--output", required=True)

    table = commands.add_parser("compare", help="capacitance per net, Magic against klayout-pex")
    table.add_argument("magic")
    table.add_argument("klayout_pex")
    table.add_argument("nets", nargs="+")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "extract":
            netlist = extract(arguments.cell, arguments.gds, arguments.schematic, arguments.output,
                              arguments.work, arguments.kpex)
            print(f"kpex: {arguments.output}: {len(netlist.transistors)} transistors, "
                  f"{len(netlist.capacitors)} capacitors")
        else:
            magic = read_spice(arguments.magic)
            klayout_pex = read_spice(arguments.klayout_pex)
            print(comparison_table(magic.name, magic, klayout_pex, arguments.nets))
    except ExtractionError as error:
        print(f"kpex: FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
