"""Extraction with klayout-pex's 2.5D engine, finger merging, and comparison with Magic's netlist."""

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
MIM_MODEL = "cap_cmim"
KPEX = Path.home() / ".venvs" / "kpex" / "bin" / "kpex"
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
FORMS = ("m", "ng")
# Lateral reach of sidewall and fringe capacitance in um, as in the kit's process stack. At 1 um
# cap_array's units, 5.4 um apart, all came out alike (doc/extraction.rst, The halo).
HALO_UM = 8.0

NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"\s\$\s.*$")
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

    @property
    def finger_width(self):
        return self.params["w"] / self.params.get("ng", 1.0)


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    params: dict = field(default_factory=dict)


@dataclass
class Netlist:
    name: str
    ports: list
    transistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: int = 0
    mims: list = field(default_factory=list)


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
        # an inline comment, as Magic writes after a floating net's capacitor
        line = INLINE_COMMENT.sub("", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def _sizes(name, settings, where):
    params = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        params[key.lower()] = spice_number(value)
    for key in ("w", "l"):
        if key not in params:
            raise ExtractionError(f"{where}: {name} has no {key}")
    return params


def _device(tokens, where, subcircuits=()):
    """A transistor, a MIM, or (name, nodes, subcircuit) for an instance of a subcircuit."""
    nodes = [token for token in tokens if "=" not in token]
    settings = [token for token in tokens if "=" in token]
    if len(nodes) < 2:
        raise ExtractionError(f"{where}: an instance needs nodes and a model: {' '.join(tokens)}")
    model = nodes[-1]
    if model in subcircuits:
        return (nodes[0], nodes[1:-1], model)
    if model in MOS_MODELS:
        if len(nodes) != 6:
            raise ExtractionError(f"{where}: a transistor needs four nodes and a model: {' '.join(tokens)}")
        return Transistor(*nodes, _sizes(nodes[0], settings, where))
    if model == MIM_MODEL:
        if len(nodes) != 4:
            raise ExtractionError(f"{where}: a cap_cmim needs two nodes: {' '.join(tokens)}")
        return Mim(nodes[0], nodes[1], nodes[2], _sizes(nodes[0], settings, where))
    raise ExtractionError(f"{where}: unknown device {model}")


def _subcircuits(path):
    """{name: (ports, [(line number, tokens)])} of every subcircuit in a file."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such netlist")
    circuits = {}
    current = None
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        # kpex writes net names such as \$6
        tokens = line.replace("\\", "").split()
        key = tokens[0].lower()
        if key == ".subckt":
            if current is not None:
                raise ExtractionError(f"{where}: a subcircuit inside {current}")
            if len(tokens) < 2:
                raise ExtractionError(f"{where}: subcircuit without a name")
            if tokens[1] in circuits:
                raise ExtractionError(f"{where}: {tokens[1]} defined twice")
            current = tokens[1]
            circuits[current] = (tokens[2:], [])
        elif key == ".ends":
            if current is None:
                raise ExtractionError(f"{where}: .ends outside a subcircuit")
            current = None
        elif current is None:
            raise ExtractionError(f"{where}: outside a subcircuit: {line}")
        else:
            circuits[current][1].append((where, tokens))
    if current is not None:
        raise ExtractionError(f"{path}: no .ends for {current}")
    if not circuits:
        raise ExtractionError(f"{path}: no subcircuit")
    return circuits


def _fill(netlist, where, tokens, subcircuits=()):
    """Add one element line to a flat netlist; returns an instance of a subcircuit unhandled."""
    key = tokens[0].lower()
    if key[0] == "x":
        item = _device(tokens, where, subcircuits)
        if isinstance(item, Transistor):
            netlist.transistors.append(item)
        elif isinstance(item, Mim):
            netlist.mims.append(item)
        else:
            return item
    elif key[0] == "c" and len(tokens) == 4:
        netlist.capacitors.append((tokens[1], tokens[2], spice_number(tokens[3])))
    elif key[0] == "r" and len(tokens) == 4:
        spice_number(tokens[3])
        netlist.resistors += 1
    else:
        raise ExtractionError(f"{where}: cannot read: {' '.join(tokens)}")
    return None


def read_spice(path):
    """One flat subcircuit of MOS transistors, MIM capacitors, capacitors and resistors."""
    circuits = _subcircuits(path)
    if len(circuits) > 1:
        raise ExtractionError(f"{path}: {len(circuits)} subcircuits in a flat netlist")
    (name, (ports, lines)), = circuits.items()
    netlist = Netlist(name, list(ports))
    for where, tokens in lines:
        if _fill(netlist, where, tokens) is not None:
            raise ExtractionError(f"{where}: an instance in a flat netlist")
    return netlist


def read_schematic(path, cell):
    """The schematic of cell, flattened: an inner net n of instance x1 is x1_n, as signoff names it."""
    circuits = _subcircuits(path)
    if cell not in circuits:
        raise ExtractionError(f"{path}: no subcircuit {cell}")
    netlist = Netlist(cell, list(circuits[cell][0]))

    def expand(name, prefix, nets, stack):
        if name in stack:
            raise ExtractionError(f"{path}: {name} contains itself")
        ports, lines = circuits[name]

        def net(node):
            return nets.get(node, prefix + node)

        for where, tokens in lines:
            before = len(netlist.transistors), len(netlist.mims), len(netlist.capacitors)
            instance = _fill(netlist, where, tokens, circuits)
            if instance is not None:
                child, nodes, model = instance
                child_ports = circuits[model][0]
                if len(nodes) != len(child_ports):
                    raise ExtractionError(f"{where}: {child} has {len(nodes)} nodes, {model} has "
                                          f"{len(child_ports)} ports")
                expand(model, f"{prefix}{child}_", dict(zip(child_ports, map(net, nodes))), stack + (name,))
                continue
            for t in netlist.transistors[before[0]:]:
                t.name, t.drain, t.gate, t.source, t.bulk = (prefix + t.name, net(t.drain), net(t.gate),
                                                             net(t.source), net(t.bulk))
            for c in netlist.mims[before[1]:]:
                c.name, c.top, c.bottom = prefix + c.name, net(c.top), net(c.bottom)
            netlist.capacitors[before[2]:] = [(net(a), net(b), value)
                                              for a, b, value in netlist.capacitors[before[2]:]]

    expand(cell, "", {port: port for port in netlist.ports}, ())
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
    width = max(10, *(len(net) for net in nets))
    rule = " ".join("=" * size for size in (width, 10, 16, 5))
    lines += [rule, f"{'Net':{width}} {'Magic (fF)':>10} {'klayout-pex (fF)':>16} {'Ratio':>5}", rule]
    for net, first, second, ratio in rows:
        lines.append(f"{net:{width}} {first:10.2f} {second:16.2f} {ratio:5.2f}")
    lines.append(rule)
    return "\n".join(lines)


# klayout-pex netlist to the schematic's names

def _nodes(netlist):
    nodes = {node for t in netlist.transistors for node in (t.drain, t.gate, t.source, t.bulk)}
    nodes |= {node for c in netlist.mims for node in (c.top, c.bottom)}
    nodes |= {node for c in netlist.capacitors for node in c[:2]}
    return nodes | set(netlist.ports)


def port_names(netlist, schematic):
    """Layout net name to schematic port; kpex joins the labels of one net with '|'."""
    ports = {port.upper(): port for port in schematic.ports}
    renamed = {}
    for node in sorted(_nodes(netlist)):
        hits = sorted({ports[label.upper()] for label in node.split("|") if label.upper() in ports})
        if len(hits) > 1:
            raise ExtractionError(f"{netlist.name}: ports {' and '.join(hits)} are one net in the layout")
        if hits:
            renamed[node] = hits[0]
    found = defaultdict(list)
    for node, port in renamed.items():
        found[port].append(node)
    split = sorted(port for port, nodes in found.items() if len(nodes) > 1)
    if split:
        raise ExtractionError(f"{netlist.name}: port {', '.join(split)} is more than one net in the layout")
    missing = set(schematic.ports) - set(renamed.values())
    if missing:
        raise ExtractionError(f"{netlist.name}: no label for port {', '.join(sorted(missing))}")
    return renamed


def rename(netlist, names):
    def net(node):
        return names.get(node, node)

    transistors = [replace(t, drain=net(t.drain), gate=net(t.gate), source=net(t.source), bulk=net(t.bulk))
                   for t in netlist.transistors]
    mims = [replace(c, top=net(c.top), bottom=net(c.bottom)) for c in netlist.mims]
    capacitors = [(net(a), net(b), value) for a, b, value in netlist.capacitors]
    return replace(netlist, ports=[net(port) for port in netlist.ports],
                   transistors=transistors, mims=mims, capacitors=capacitors)


def merge_fingers(transistors, form="m"):
    """Parallel fingers of equal width and length as one transistor.

    form "m" keeps the finger's own width and counts the fingers in m, with the mean junction
    area and perimeter of a finger, so that the model sees every finger as drawn. form "ng"
    gives the total width with the finger count in ng, which the kit's model card treats
    differently (its outer gate fringe is divided by ng).
    """
    if form not in FORMS:
        raise ExtractionError(f"unknown merged form {form!r}")
    groups = {}
    for t in transistors:
        key = (t.model, t.gate, t.bulk, frozenset((t.drain, t.source)),
               round(t.params["l"] * 1e9), round(t.finger_width * 1e9))
        groups.setdefault(key, []).append(t)

    merged = []
    for fingers in groups.values():
        first = min(fingers, key=lambda t: t.name)
        drain, source = first.drain, first.source
        if drain == first.bulk:
            drain, source = source, drain
        count = sum(t.fingers for t in fingers)
        total = defaultdict(float)
        for t in fingers:
            flipped = t.drain != drain
            for key, other in SWAPPED.items():
                total[key] += t.params.get(other if flipped else key, 0.0) * t.params.get("m", 1.0)
        if form == "m":
            params = {"w": first.finger_width, "l": first.params["l"], "ng": 1, "m": count}
            junctions = {key: value / count for key, value in total.items() if value > 0}
        else:
            params = {"w": first.finger_width * count, "l": first.params["l"], "ng": count, "m": 1}
            junctions = {key: value for key, value in total.items() if value > 0}
        merged.append(Transistor(first.name, drain, first.gate, source, first.bulk, first.model,
                                 params | junctions))
    return sorted(merged, key=lambda t: t.name)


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
    mim_class = db.DeviceClassCapacitor()
    mim_class.name = MIM_MODEL
    mim_class.equal_parameters = db.EqualDeviceParameters(db.DeviceClassCapacitor.PARAM_C, 0.0, 0.01)
    result.add(mim_class)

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
    for c in netlist.mims:
        device = circuit.create_device(mim_class, c.name)
        device.connect_terminal("A", net(c.top))
        device.connect_terminal("B", net(c.bottom))
        # plate area in um2 stands for the capacitance
        device.set_parameter("C", c.params["w"] * c.params["l"] * c.params.get("m", 1.0) * 1e12)
    # parallel devices of one kind are one device, as in the sign-off LVS
    result.combine_devices()
    return result, circuit, nets


def cross_reference(layout, schematic):
    """Schematic name of each layout net and device, from KLayout's netlist comparison."""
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
                                   ("device", xref.each_device_pair(pair), devices)):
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
        shown = "; ".join(problems[:20]) + (f"; and {len(problems) - 20} more" if len(problems) > 20 else "")
        raise ExtractionError(f"{layout.name}: the extracted netlist does not match the schematic"
                              + (": " + shown if problems else ""))
    return nets, devices


def _spice_name(node, tool="kpex"):
    """A net that no device touches keeps the extractor's name, made safe for ngspice."""
    return f"{tool}_" + re.sub(r"[^A-Za-z0-9_]", "_", node)


def convert(raw, schematic, form="m", tool="kpex"):
    """An extracted flat netlist in the schematic's subcircuit, port order and names, fingers merged."""
    if raw.name != schematic.name:
        raise ExtractionError(f"{tool} extracted {raw.name}, the schematic is {schematic.name}")
    netlist = rename(raw, port_names(raw, schematic))
    netlist = replace(netlist, ports=list(schematic.ports), transistors=merge_fingers(netlist.transistors, form))
    nets, devices = cross_reference(netlist, schematic)
    known = set(schematic.ports)
    names = {node: nets.get(node) or (node if node in known else _spice_name(node, tool))
             for node in _nodes(netlist)}
    netlist = rename(netlist, names)

    used = set()

    def device_name(name, fallback):
        chosen = devices.get(name)
        if not chosen or chosen in used:
            chosen = fallback
        used.add(chosen)
        return chosen

    transistors = [replace(t, name=device_name(t.name, f"XM{index}"))
                   for index, t in enumerate(netlist.transistors, 1)]
    mims = [replace(c, name=device_name(c.name, f"XC{index}"), params=c.params | {"mm_ok": 1})
            for index, c in enumerate(netlist.mims, 1)]

    capacitors = defaultdict(float)
    for first, second, value in netlist.capacitors:
        if first != second:
            capacitors[tuple(sorted((first, second)))] += value
    return replace(netlist, transistors=sorted(transistors, key=lambda t: t.name),
                   mims=sorted(mims, key=lambda c: c.name),
                   capacitors=[(a, b, value) for (a, b), value in sorted(capacitors.items())])


def _si(value, unit):
    scale = {"u": 1e-6, "p": 1e-12, "f": 1e-15}[unit]
    return f"{value / scale:.6g}{unit}"


def write_spice(netlist, path, header):
    lines = [f"* {line}" for line in header]
    lines.append(f".subckt {netlist.name} {' '.join(netlist.ports)}")
    for t in netlist.transistors:
        p = t.params
        settings = [f"w={_si(p['w'], 'u')}", f"l={_si(p['l'], 'u')}", f"ng={int(p.get('ng', 1))}",
                    f"m={int(p.get('m', 1))}"]
        settings += [f"{key}={_si(p[key], 'p' if key in ('ad', 'as') else 'u')}"
                     for key in ("ad", "as", "pd", "ps") if key in p]
        # as in Magic's netlist: the extraction holds the wiring that pre_layout=1 would add
        settings.append("pre_layout=0")
        lines.append(f"{t.name} {t.drain} {t.gate} {t.source} {t.bulk} {t.model} {' '.join(settings)}")
    for c in netlist.mims:
        settings = [f"w={_si(c.params['w'], 'u')}", f"l={_si(c.params['l'], 'u')}"]
        if "m" in c.params:
            settings.append(f"m={int(c.params['m'])}")
        # the kit's model varies a MIM in a mismatch run only with mm_ok=1
        if "mm_ok" in c.params:
            settings.append(f"mm_ok={int(c.params['mm_ok'])}")
        lines.append(f"{c.name} {c.top} {c.bottom} {MIM_MODEL} {' '.join(settings)}")
    for index, (first, second, value) in enumerate(netlist.capacitors):
        lines.append(f"C{index} {first} {second} {_si(value, 'f')}")
    lines.append(f".ends {netlist.name}")
    Path(path).write_text("\n".join(lines) + "\n")


def merge_netlist(path, output, form):
    """An extracted flat netlist (Magic's or ours) again, with its fingers merged."""
    netlist = read_spice(path)
    if netlist.resistors:
        raise ExtractionError(f"{path}: {netlist.resistors} resistors; only a capacitance-only netlist merges")
    merged = replace(netlist, transistors=merge_fingers(netlist.transistors, form))
    write_spice(merged, output, [f"{netlist.name}, {path} with its fingers merged in {form}",
                                 "written by alfscpaprims.kpex merge"])
    return merged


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


def flat_layout(source, target, cell):
    """The cell flattened, with its own port labels copied from the pin datatype to the text datatype.

    klayout-pex 0.6.12 writes the wiring capacitance of a hierarchical layout at the top level but
    names the inner nets of each subcell as inside the subcell, so that the nets of every
    instance of one cell come out as one net. A flat layout avoids that. The labels of the
    subcells are dropped, because only the cell's ports are labelled for sign-off. The kit's
    LVS deck, which klayout-pex runs, reads labels only from datatype 25, and our cells carry
    them on datatype 2 with the pin shapes, as Magic reads them.
    """
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{source}: no cell {cell}")
    text_layers = [layer for layer in layout.layer_indexes()
                   if layout.get_info(layer).datatype in (PIN_DATATYPE, TEXT_DATATYPE)]
    for child in top.each_child_cell():
        for other in [layout.cell(child), *(layout.cell(index) for index in layout.cell(child).called_cells())]:
            for layer in text_layers:
                for shape in list(other.shapes(layer).each(db.Shapes.STexts)):
                    other.shapes(layer).erase(shape)
    top.flatten(True)

    copied = 0
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if info.datatype != PIN_DATATYPE:
            continue
        target_layer = layout.layer(info.layer, TEXT_DATATYPE)
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            top.shapes(target_layer).insert(shape.text)
            copied += 1
    if not copied:
        raise ExtractionError(f"{source}: no port label on a pin layer of {cell}")
    for other in [index for index in layout.each_top_cell() if index != top.cell_index()]:
        layout.delete_cell_rec(other)
    layout.write(str(target))
    return copied


def prepare(cell, gds, schematic_path, work):
    """The schematic, the work folder and the flat labelled copy of the layout that an extractor reads."""
    gds = Path(gds)
    if not gds.is_file():
        raise ExtractionError(f"{gds}: no such layout")
    schematic = read_schematic(schematic_path, cell)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    labelled = work / f"{cell}.gds"
    flat_layout(gds, labelled, cell)
    return schematic, work, labelled


def run_logged(command, log, tool, cell, raw, cwd=None):
    """Run an extractor into its log; it must end well and leave its netlist."""
    raw.unlink(missing_ok=True)
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, cwd=cwd)
    if result.returncode != 0:
        raise ExtractionError(f"{tool} failed on {cell} (exit {result.returncode}), see {log}")
    if not raw.is_file():
        raise ExtractionError(f"{tool} wrote no netlist for {cell}, see {log}")


def extract(cell, gds, schematic_path, output, work, kpex=KPEX, halo=HALO_UM):
    kpex = find_kpex(kpex)
    schematic, work, labelled = prepare(cell, gds, schematic_path, work)

    raw = work / "run" / f"{cell}__{cell}" / f"{cell}_k25d_pex_netlist.spice"
    # MIMs stay devices (--blackbox), so that the kit's model and its mismatch apply to them
    command = [kpex, "extract", "--pdk", tech.KIT, "--2.5D", "--mode", "CC", "--blackbox", "true",
               "--halo", f"{halo:g}", "--threads", "1", "--gds", str(labelled),
               "--schematic", str(Path(schematic_path).resolve()), "--cell", cell,
               "--out-dir", str(work / "run")]
    run_logged(command, work / "kpex.log", "klayout-pex", cell, raw)

    netlist = convert(read_spice(raw), schematic)
    write_spice(netlist, output, [
        f"{cell}, extracted by klayout-pex {kpex_version(kpex)} (2.5D engine, capacitance only, halo {halo:g} um)",
        f"written by alfscpaprims.kpex from {gds}, fingers merged with m"])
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
    run.add_argument("--halo", type=float, default=HALO_UM, help="lateral reach of sidewall and fringe, um")
    run.add_argument("-o", "--output", required=True)

    merge = commands.add_parser("merge", help="merge the fingers of an extracted netlist")
    merge.add_argument("netlist")
    merge.add_argument("--form", choices=FORMS, default="m")
    merge.add_argument("-o", "--output", required=True)

    table = commands.add_parser("compare", help="capacitance per net, Magic against klayout-pex")
    table.add_argument("magic")
    table.add_argument("klayout_pex")
    table.add_argument("nets", nargs="+")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "extract":
            netlist = extract(arguments.cell, arguments.gds, arguments.schematic, arguments.output,
                              arguments.work, arguments.kpex, arguments.halo)
            print(f"kpex: {arguments.output}: {len(netlist.transistors)} transistors, "
                  f"{len(netlist.mims)} MIM capacitors, {len(netlist.capacitors)} capacitors")
        elif arguments.command == "merge":
            netlist = merge_netlist(arguments.netlist, arguments.output, arguments.form)
            print(f"kpex: {arguments.output}: {len(netlist.transistors)} transistors")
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
