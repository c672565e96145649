"""IR drop of the SCPA6 supply grid at the slices' peak current, and the droop on the decaps.

The metal and via resistances are the kit's worst case, from "SG13G2 Process Specification
Rev. 1.2" ($PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_process_spec.pdf): section 2.13
"Resistances, Line Width Deltas, Temperature Coefficients" gives RSMETn (Max), DWMETn (Min) and
TC1RSMETn, and section 2.14 "Contact & Via Resistances" gives RVIA1 and RVIA2 (Max). Section 1.2
states that the parameters are measured at 27 C. The specification gives no temperature
coefficient for the vias, so they keep their 27 C maximum.

For the comparison with Magic's resistance extraction, the grid can also take the typical sheet
and cut resistances of the kit's Magic tech file ($PDK_ROOT/ihp-sg13g2/libs.tech/magic/
ihp-sg13g2-extract.tech, style ngspice), which Magic applies to the drawn width.
"""

import argparse
import math
import numbers
import re
import shlex
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from alfscpaprims import centroid
from alfscpaprims.devices import CUTS, via_count
from alfscpaprims import design
from alfscpaprims.scpa6 import layout
from alfscpaprims.switch_slice import default_geometry
from alfscpaprims.tech import RULES

REFERENCE_C = 27.0
SS_HOT_C = 125.0
NETS = ("VDD", "VSS")
FEEDS = ("bottom", "both")
CHOSEN = "PROBE_B"
DROOP_SHARE = 0.05


class SupplyError(ValueError):
    pass


@dataclass(frozen=True)
class Metal:
    sheet_ohm: float                  # RSMETn, Max, at 27 C
    width_delta: float                # DWMETn, Min, um
    tc1: float                        # per K

    def resistance(self, length, width, temperature):
        effective = width + self.width_delta
        if effective <= 0:
            raise SupplyError(f"a wire {width} um wide has no width left after {self.width_delta} um")
        return self.sheet_ohm * (1 + self.tc1 * (temperature - REFERENCE_C)) * length / effective


METALS = {
    "Metal1": Metal(0.135, -0.064, 3400e-6),
    "Metal2": Metal(0.103, -0.056, 3500e-6),
    "Metal3": Metal(0.103, -0.056, 3500e-6),
}
VIA_OHM = {"Via1": 20.0, "Via2": 20.0}

TYPICAL_METALS = {
    "Metal1": Metal(0.110, 0.0, 3400e-6),
    "Metal2": Metal(0.088, 0.0, 3500e-6),
    "Metal3": Metal(0.088, 0.0, 3500e-6),
}
TYPICAL_VIA_OHM = {"Via1": 9.0, "Via2": 9.0}
SHEETS = ("max", "typical")


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SupplyError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise SupplyError(f"{name} is {value:g}, and it must be positive and finite")
    return value


def cuts(via, width, height):
    """Cuts that the layout's via fill puts in a width x height overlap."""
    size, space, enclosure, array_space = (RULES[rule] if rule else None for rule in CUTS[via])
    columns = via_count(width, size, space, enclosure)
    rows = via_count(height, size, space, enclosure)
    if array_space and columns > 3 and rows > 3:
        columns = via_count(width, size, array_space, enclosure)
        rows = via_count(height, size, array_space, enclosure)
    if not columns or not rows:
        raise SupplyError(f"no {via} fits in {width:g} x {height:g} um")
    return columns * rows


# network

def solve(resistors, loads, held):
    """Drop at every node, in V, from resistors [(a, b, ohm)], load currents {node: A} and the
    nodes that the supply holds.

    Nodes are any hashable keys. A load on a node that no resistor reaches, or a node with no
    path to a held node, is an error."""
    return solve_each(resistors, [loads], held)[0]


def solve_each(resistors, load_sets, held):
    """solve() for several sets of loads on one network, which is factored once."""
    nodes = {}
    for a, b, ohm in resistors:
        _positive(f"resistor {a}-{b}", ohm)
        if a == b:
            raise SupplyError(f"resistor from {a} to itself")
        for node in (a, b):
            nodes.setdefault(node, len(nodes))
    for loads in load_sets:
        for node, current in loads.items():
            if node not in nodes:
                raise SupplyError(f"load on {node}, which no resistor reaches")
            if isinstance(current, bool) or not isinstance(current, numbers.Real) or not math.isfinite(current):
                raise SupplyError(f"load on {node} is {current!r}")
    if not held:
        raise SupplyError("no node is held by the supply")
    for node in held:
        if node not in nodes:
            raise SupplyError(f"held node {node} is not in the network")

    neighbours = {node: [] for node in nodes}
    for a, b, _ in resistors:
        neighbours[a].append(b)
        neighbours[b].append(a)
    reached, frontier = set(held), list(held)
    while frontier:
        for other in neighbours[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if len(reached) < len(nodes):
        stranded = next(node for node in nodes if node not in reached)
        raise SupplyError(f"{stranded} has no path to a held node")

    # conductance among the free nodes, since the held ones sit at 0 V
    held = set(held)
    free = {}
    for node in nodes:
        if node not in held:
            free[node] = len(free)
    conductance = np.zeros((len(free), len(free)))
    for a, b, ohm in resistors:
        i, j = free.get(a), free.get(b)
        if i is not None:
            conductance[i, i] += 1 / ohm
        if j is not None:
            conductance[j, j] += 1 / ohm
        if i is not None and j is not None:
            conductance[i, j] -= 1 / ohm
            conductance[j, i] -= 1 / ohm
    current = np.zeros((len(free), len(load_sets)))
    for column, loads in enumerate(load_sets):
        for node, value in loads.items():
            if node in free:
                current[free[node], column] += value
    drop = np.linalg.solve(conductance, current) if free else current
    results = []
    for column in range(len(load_sets)):
        values = {node: 0.0 for node in held}
        values.update((node, float(drop[index, column])) for node, index in free.items())
        results.append(values)
    return results


# extracted network

@dataclass(frozen=True)
class Device:
    model: str
    x: float                          # um, lower-left corner of the gate
    y: float
    terminals: tuple                  # rnodes on the source and drain sides


@dataclass(frozen=True)
class Extracted:
    """Resistor network of a .res.ext file, um and Ohm."""

    nodes: dict                       # rnode: (x, y)
    resistors: list                   # (a, b, ohm)
    devices: list

    def net(self, name):
        """The rnodes of one net. extresist names them after the net, with a suffix after a dot."""
        members = {node for node in self.nodes if node == name or node.startswith(name + ".")}
        if not members:
            raise SupplyError(f"no rnode of net {name}")
        return members

    def resistors_of(self, members):
        return [(a, b, ohm) for a, b, ohm in self.resistors if a in members and b in members]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SupplyError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise SupplyError(f"{where}: '{text}' is not a finite number")
    return value


def _device(fields, lscale, where):
    if len(fields) < 7:
        raise SupplyError(f"{where}: device line too short")
    x, y = (_number(value, where) * lscale / 100 for value in fields[3:5])
    _number(fields[5], where)
    _number(fields[6], where)
    rest = fields[7:]
    while rest and "=" in rest[0]:
        rest = rest[1:]
    triples = rest[1:]
    if len(triples) < 6 or len(triples) % 3:
        raise SupplyError(f"{where}: device terminals are not in threes after the substrate")
    for length in triples[1::3]:
        _number(length, where)
    return Device(fields[2], x, y, tuple(triples[3::3]))


def read_res_ext(path):
    """Nodes, resistors and devices of the network that Magic's extresist wrote.

    The scale line "scale rscale cscale lscale" works as in a .ext file: a resistance times rscale
    is in milliohms and a length times lscale is in centimicrons."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path} is missing")
    scale = None
    nodes, resistors, devices = {}, [], []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path.name}:{number}"
        try:
            fields = shlex.split(line)
        except ValueError:
            raise SupplyError(f"{where}: unbalanced quotes") from None
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "scale":
            if scale is not None or len(fields) != 4:
                raise SupplyError(f"{where}: a second or short scale line")
            scale = [_number(value, where) for value in fields[1:]]
            if min(scale) <= 0:
                raise SupplyError(f"{where}: scale factors must be positive")
            rscale, _, lscale = scale
        elif keyword == "killnode":
            continue
        elif keyword not in ("rnode", "resist", "device"):
            raise SupplyError(f"{where}: unknown line '{keyword}'")
        elif scale is None:
            raise SupplyError(f"{where}: {keyword} before the scale line")
        elif keyword == "rnode":
            if len(fields) != 7:
                raise SupplyError(f"{where}: rnode needs a name, R, C, x, y and type")
            if fields[1] in nodes:
                raise SupplyError(f"{where}: rnode {fields[1]} is defined twice")
            nodes[fields[1]] = (_number(fields[4], where) * lscale / 100, _number(fields[5], where) * lscale / 100)
        elif keyword == "resist":
            if len(fields) != 4:
                raise SupplyError(f"{where}: resist needs two nodes and a value")
            ohm = _number(fields[3], where) * rscale / 1000
            if ohm <= 0 or fields[1] == fields[2]:
                raise SupplyError(f"{where}: resistor of {ohm:g} Ohm from {fields[1]} to {fields[2]}")
            resistors.append((fields[1], fields[2], ohm))
        else:
            devices.append(_device(fields, lscale, where))

    if scale is None or not nodes or not resistors:
        raise SupplyError(f"{path} holds no scale line, rnodes or resistors")
    for a, b, _ in resistors:
        for node in (a, b):
            if node not in nodes:
                raise SupplyError(f"{path}: resistor on {node}, which has no rnode line")
    return Extracted(nodes, resistors, devices)


def nearest(extracted, members, x, y):
    """The rnode among members nearest the point (x, y), um."""
    ranked = sorted((math.hypot(extracted.nodes[node][0] - x, extracted.nodes[node][1] - y), node)
                    for node in members)
    if not ranked:
        raise SupplyError("no rnode to choose from")
    if len(ranked) > 1 and ranked[1][0] - ranked[0][0] < 1e-6:
        raise SupplyError(f"{ranked[0][1]} and {ranked[1][1]} are equally near ({x:g}, {y:g})")
    return ranked[0][1]


def collector_nodes(extracted, members, box):
    """The net's rnodes on a Metal3 collector in box (x1, y1, x2, y2), um.

    Straps, taps and decap wiring of the same net also have rnodes inside the box, some at the
    very point where a strap's Via2 lands, and holding those would short the vias. We keep the
    chain of rnodes joined along x that spans the most of the box, because only the collector
    runs the length of the row."""
    x1, y1, x2, y2 = box
    inside = {node for node in members
              if x1 <= extracted.nodes[node][0] <= x2 and y1 <= extracted.nodes[node][1] <= y2}
    links = {node: [] for node in inside}
    for a, b, _ in extracted.resistors:
        if a in inside and b in inside:
            dx = abs(extracted.nodes[a][0] - extracted.nodes[b][0])
            dy = abs(extracted.nodes[a][1] - extracted.nodes[b][1])
            if dx > max(dy, 1e-3):
                links[a].append(b)
                links[b].append(a)

    chains, seen = [], set()
    for start in sorted(inside):
        if start in seen or not links[start]:
            continue
        chain, frontier = {start}, [start]
        while frontier:
            for other in links[frontier.pop()]:
                if other not in chain:
                    chain.add(other)
                    frontier.append(other)
        seen |= chain
        xs = [extracted.nodes[node][0] for node in chain]
        chains.append((max(xs) - min(xs), chain))
    if not chains:
        raise SupplyError(f"no chain of rnodes along the collector in {box}")
    chains.sort(key=lambda item: -item[0])
    if len(chains) > 1 and chains[0][0] - chains[1][0] < 1e-6:
        raise SupplyError(f"two chains of rnodes span {chains[0][0]:g} um in {box}")
    return chains[0][1]


def source_nodes(extracted, members, net, grid=None):
    """{(column, row): [rnode, ...]}: the net's terminals of every slice's output inverter, left
    to right.

    The devices are told apart by their place: a PMOS (VDD) or NMOS (VSS) whose gate lies in the
    output inverter's row and columns of a slice."""
    grid = grid or Grid()
    geometry = default_geometry()
    kind, mos, bottom = (("pmos", geometry.stages[-1][1], geometry.p_bottom) if net == "VDD"
                         else ("nmos", geometry.stages[-1][0], geometry.n_bottom))
    span_left, span_right = geometry.output_span()
    found = {}
    for device in extracted.devices:
        if kind not in device.model:
            continue
        column = math.floor((device.x - grid.slice_x) / grid.pitch_x)
        row = math.floor((device.y - grid.slice_y) / grid.pitch_y)
        x = device.x - column * grid.pitch_x - grid.slice_x
        y = device.y - row * grid.pitch_y - grid.slice_y
        if (0 <= column < grid.columns and 0 <= row < grid.rows
                and span_left <= x <= span_right
                and bottom - 0.01 <= y <= bottom + mos.width):
            found.setdefault((column, row), set()).update(name for name in device.terminals if name in members)

    expected = len(grid.sources(net))
    sources = {}
    for column in range(grid.columns):
        for row in range(grid.rows):
            names = found.get((column, row), set())
            if len(names) != expected:
                raise SupplyError(f"slice ({column}, {row}) has {len(names)} inverter sources on {net}, "
                                  f"and the grid has {expected}")
            sources[column, row] = sorted(names, key=lambda node: extracted.nodes[node][0])
    return sources


def _live(resistors, held, keep):
    """The resistors that can carry current: those joined to a held node, less dead ends."""
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached, frontier = set(held) & set(neighbours), list(set(held) & set(neighbours))
    while frontier:
        for other in neighbours[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)

    # strip unloaded branches from their tips
    fixed = set(held) | set(keep)
    degree = {node: len(neighbours[node] & reached) for node in reached}
    tips = [node for node, count in degree.items() if count <= 1 and node not in fixed]
    removed = set()
    while tips:
        node = tips.pop()
        if node in removed:
            continue
        removed.add(node)
        for other in neighbours[node]:
            if other in reached and other not in removed:
                degree[other] -= 1
                if degree[other] <= 1 and other not in fixed:
                    tips.append(other)
    alive = reached - removed
    return [(a, b, ohm) for a, b, ohm in resistors if a in alive and b in alive]


def point_figures(resistors, loads, held, points):
    """{point: (ohm, volt)}: each point's resistance to the held nodes, alone, and its drop with
    every load on."""
    resistors = _live(resistors, held, set(loads) | set(points))
    present = {node for a, b, _ in resistors for node in (a, b)}
    held = [node for node in held if node in present]
    for point in points:
        if point not in present:
            raise SupplyError(f"{point} has no path to a held node")
    drops, *alone = solve_each(resistors, [loads, *({point: 1.0} for point in points)], held)
    return {point: (unit[point], drops[point]) for point, unit in zip(points, alone)}


# grid

@dataclass(frozen=True)
class Grid:
    """The SCPA6 supply grid, um, with the origin at the lower-left corner of core unit (0, 0)."""

    columns: int = design.COLUMNS
    rows: int = design.ROWS
    pitch_x: float = design.PITCH_X
    pitch_y: float = design.PITCH_Y
    slice_x: float = design.SLICE_X
    slice_y: float = design.SLICE_Y
    rail_height: float = 0.6
    vss_rail: float = 0.3             # rail centres, slice-local
    vdd_rail: float = default_geometry().vdd_rail
    strap_width: float = design.STRAP_W
    strap_right: float = design.STRAP_RIGHT
    collector_width: float = design.COLLECTOR_W
    vss_collector: float = 1.6        # collector centres above the dummy row's lower edge
    vdd_collector: float = 4.85
    temperature: float = SS_HOT_C
    sheet: str = "max"                # the kit's "max" or Magic's "typical" resistances

    def strap_x(self, k):
        return k * self.pitch_x + self.strap_right - self.strap_width / 2

    def straps(self, net):
        first = 0 if net == "VDD" else 1
        return list(range(first, self.columns + 1, 2))

    def rail_y(self, net, row):
        return row * self.pitch_y + self.slice_y + (self.vdd_rail if net == "VDD" else self.vss_rail)

    def collector_y(self, net, where):
        row = -1 if where == "bottom" else self.rows
        return row * self.pitch_y + (self.vdd_collector if net == "VDD" else self.vss_collector)

    @property
    def collector_span(self):
        half = self.strap_width / 2
        return round(self.strap_x(0) - half, 6), round(self.strap_x(self.columns) + half, 6)

    def sources(self, net):
        """x of the inverter's source columns of every slice, slice-local: the PMOS's on VDD,
        the NMOS's on VSS. They carry the edge current."""
        return default_geometry().output_sources()


def network(grid, net, currents, feed="bottom"):
    """Resistors, loads and held nodes of one net of the grid.

    currents[column, row] is each slice's current in A. feed is "bottom" (both bottom collectors
    held along their length), "both" (top collectors too) or an x in um, where the supply
    enters the bottom collector at one point."""
    if net not in NETS:
        raise SupplyError(f"net {net!r} is not VDD or VSS")
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (grid.columns, grid.rows):
        raise SupplyError(f"currents are {currents.shape}, and the grid has {grid.columns} x {grid.rows} slices")
    if not np.all(np.isfinite(currents)) or np.any(currents < 0):
        raise SupplyError("slice currents must be finite and not negative")
    if grid.sheet not in SHEETS:
        raise SupplyError(f"sheet {grid.sheet!r} is not one of {', '.join(SHEETS)}")
    metals, vias = (METALS, VIA_OHM) if grid.sheet == "max" else (TYPICAL_METALS, TYPICAL_VIA_OHM)
    metal1, metal2, metal3 = metals["Metal1"], metals["Metal2"], metals["Metal3"]
    temperature = grid.temperature
    straps = grid.straps(net)
    via1 = vias["Via1"] / cuts("Via1", grid.strap_width, grid.rail_height)
    via2 = vias["Via2"] / cuts("Via2", grid.strap_width, grid.collector_width)
    resistors, loads = [], {}

    # row rails, cut at every own strap and every source
    offsets = grid.sources(net)
    for row in range(grid.rows):
        points = {round(grid.strap_x(k), 6) for k in straps}
        for column in range(grid.columns):
            share = currents[column, row] / len(offsets)
            for offset in offsets:
                x = round(column * grid.pitch_x + grid.slice_x + offset, 6)
                points.add(x)
                loads[("rail", row, x)] = loads.get(("rail", row, x), 0.0) + share
        points = sorted(points)
        for left, right in zip(points, points[1:]):
            resistors.append((("rail", row, left), ("rail", row, right),
                              metal1.resistance(right - left, grid.rail_height, temperature)))

    # straps: Via1 onto the own rail in every row, Via2 onto both collectors
    for k in straps:
        x = round(grid.strap_x(k), 6)
        levels = [grid.collector_y(net, "bottom"), *(grid.rail_y(net, row) for row in range(grid.rows)),
                  grid.collector_y(net, "top")]
        for low, high in zip(levels, levels[1:]):
            resistors.append((("strap", k, low), ("strap", k, high),
                              metal2.resistance(high - low, grid.strap_width, temperature)))
        for row in range(grid.rows):
            resistors.append((("strap", k, grid.rail_y(net, row)), ("rail", row, x), via1))
        for where, level in (("bottom", levels[0]), ("top", levels[-1])):
            resistors.append((("strap", k, level), ("collector", where, x), via2))

    # collectors, and where the supply enters
    held = []
    for where in ("bottom", "top"):
        points = {round(grid.strap_x(k), 6) for k in straps}
        if where == "bottom" and not isinstance(feed, str):
            low, high = grid.collector_span
            if isinstance(feed, bool) or not isinstance(feed, numbers.Real) or not low <= feed <= high:
                raise SupplyError(f"feed {feed!r} is not on the collector ({low:g} to {high:g} um)")
            points.add(round(float(feed), 6))
            held.append(("collector", where, round(float(feed), 6)))
        points = sorted(points)
        for left, right in zip(points, points[1:]):
            resistors.append((("collector", where, left), ("collector", where, right),
                              metal3.resistance(right - left, grid.collector_width, temperature)))
        if isinstance(feed, str):
            if feed not in FEEDS:
                raise SupplyError(f"feed {feed!r} is not one of {', '.join(FEEDS)} or an x on the collector")
            if where == "bottom" or feed == "both":
                held += [("collector", where, x) for x in points]
    return resistors, loads, held


@dataclass(frozen=True)
class Drop:
    net: str
    feed: object
    slices: np.ndarray                # V, [column, row], current-weighted over each slice's sources

    def worst(self):
        column, row = np.unravel_index(int(np.argmax(self.slices)), self.slices.shape)
        return float(self.slices[column, row]), (int(column), int(row))

    def at(self, column, row):
        return float(self.slices[column, row])


def ir_drop(grid, net, currents, feed="bottom"):
    resistors, loads, held = network(grid, net, currents, feed)
    drops = solve(resistors, loads, held)
    currents = np.asarray(currents, dtype=float)
    offsets = grid.sources(net)
    slices = np.zeros((grid.columns, grid.rows))
    for column in range(grid.columns):
        for row in range(grid.rows):
            points = [round(column * grid.pitch_x + grid.slice_x + offset, 6) for offset in offsets]
            slices[column, row] = sum(drops[("rail", row, x)] for x in points) / len(points)
    return Drop(net, feed, slices)


def probe_sites(grid=Grid()):
    sites = centroid.build_map(design.BITS, grid.columns, grid.rows)
    return {site.name: position for position, site in sites.items() if site.bit == centroid.PROBE}


def slice_currents(coded, probe, grid=Grid()):
    """Every coded slice at one current and the two probes at theirs, in A."""
    currents = np.full((grid.columns, grid.rows), _positive("coded slice current", coded))
    probe = _positive("probe current", probe)
    for column, row in probe_sites(grid).values():
        currents[column, row] = probe
    return currents


def droop(charge, capacitance, count=design.DECAP_COUNT):
    """Supply droop, in V, if the decaps alone deliver one edge's charge."""
    total = _positive("decap count", count) * _positive("decap capacitance", capacitance)
    return _positive("charge", charge) / total


# bench figures

FIGURES = ("vdd_v", "peak_vdd_ma_a", "peak_vdd_ma_b", "peak_vdd_ma_p", "peak_vss_ma_a", "peak_vss_ma_b",
           "peak_vss_ma_p", "peak_vdd_ma", "peak_vss_ma", "edge_vdd_pc", "edge_vss_pc", "decap_ff")


def read_figures(path, names=FIGURES):
    """The figures that the supply bench printed, from its ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise SupplyError(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S*)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise SupplyError(f"{path} holds {len(values)} lines of '{name}', not one")
        try:
            found[name] = _positive(name, float(values[0]))
        except ValueError:
            raise SupplyError(f"{path}: {name} is '{values[0]}', not a positive number") from None
    return found


def loads_from(figures, grid=Grid()):
    """Slice currents of each net, in A: the coded slices at the worse half, and the probes."""
    return {net: slice_currents(max(figures[f"peak_{net.lower()}_ma_a"], figures[f"peak_{net.lower()}_ma_b"]) * 1e-3,
                                figures[f"peak_{net.lower()}_ma_p"] * 1e-3, grid)
            for net in NETS}


def report(figures, grid=Grid(), feeds=("bottom", "both")):
    lines = []
    for name in ("Metal1", "Metal2", "Metal3"):
        metal = METALS[name]
        lines.append(f"{name}: {1e3 * metal.resistance(1, 1 - metal.width_delta, grid.temperature):.1f} mOhm/sq "
                     f"at {grid.temperature:g} C, width {1e3 * metal.width_delta:+.0f} nm")
    via1 = cuts("Via1", grid.strap_width, grid.rail_height)
    via2 = cuts("Via2", grid.strap_width, grid.collector_width)
    lines.append(f"Via1: {via1} cuts of {VIA_OHM['Via1']:g} Ohm per strap and rail, "
                 f"Via2: {via2} cuts of {VIA_OHM['Via2']:g} Ohm per strap and collector")

    loads = loads_from(figures, grid)
    chosen = probe_sites(grid)[CHOSEN]
    lines.append(f"load: VDD {1e3 * loads['VDD'].sum():.1f} mA, VSS {1e3 * loads['VSS'].sum():.1f} mA "
                 f"(bench peak_vdd_ma {figures['peak_vdd_ma']:g}, peak_vss_ma {figures['peak_vss_ma']:g})")
    lines.append(f"{'net':<4} {'feed':<14} {'worst mV':>8}  {'at slice':<16} {CHOSEN + ' mV':>10}")
    for feed in feeds:
        for net in NETS:
            drop = ir_drop(grid, net, loads[net], feed)
            value, (column, row) = drop.worst()
            where = feed if isinstance(feed, str) else f"x = {feed:g} um"
            lines.append(f"{net:<4} {where:<14} {1e3 * value:8.1f}  column {column:2d} row {row}  "
                         f"{1e3 * drop.at(*chosen):10.1f}")

    capacitance = figures["decap_ff"] * 1e-15
    total = design.DECAP_COUNT * capacitance
    charge = figures["edge_vdd_pc"] * 1e-12
    needed = charge / (DROOP_SHARE * figures["vdd_v"])
    lines.append(f"decaps: {design.DECAP_COUNT} x {figures['decap_ff']:.1f} fF = {1e12 * total:.2f} pF, "
                 f"edge charge {figures['edge_vdd_pc']:.2f} pC, droop Q/C {1e3 * droop(charge, capacitance):.0f} mV, "
                 f"{DROOP_SHARE:.0%} of {figures['vdd_v']:g} V needs {1e12 * needed:.0f} pF")
    return "\n".join(lines)


# model against extraction

SOURCE_INDEX = 1                      # second source column, x = 4.71 um in the slice, on both devices


@dataclass(frozen=True)
class Point:
    net: str
    label: str
    node: object
    x: float                          # um
    y: float
    ohm: float                        # to the held collectors, alone
    drop: float                       # V, every slice loaded


def compare(extracted, names, figures, boxes, grid=Grid(), chosen=CHOSEN):
    """Points of one slice's supply on the extracted network and on the model at its two
    corners, with the same slice currents, every collector held along its length.

    names maps VDD and VSS to the extracted nets, boxes maps (net, "bottom"|"top") to the
    collectors' boxes."""
    loads = loads_from(figures, grid)
    column, row = probe_sites(grid)[chosen]
    typical = replace(grid, temperature=REFERENCE_C, sheet="typical")
    hot = replace(grid, temperature=SS_HOT_C, sheet="max")
    points = []
    for net in NETS:
        currents = loads[net]
        x = round(column * grid.pitch_x + grid.slice_x + grid.sources(net)[SOURCE_INDEX], 6)
        y = grid.rail_y(net, row)

        # extraction, loaded at the inverter sources
        members = extracted.net(names[net])
        held = set()
        for (owner, _), box in boxes.items():
            if owner == net:
                held |= collector_nodes(extracted, members, box)
        sources = source_nodes(extracted, members, net, grid)
        terminals = {node for nodes in sources.values() for node in nodes}
        source = sources[column, row][SOURCE_INDEX]
        rail = nearest(extracted, members - terminals - held, x, y)
        extracted_loads = {}
        for (slice_column, slice_row), nodes in sources.items():
            share = currents[slice_column, slice_row] / len(nodes)
            for node in nodes:
                extracted_loads[node] = extracted_loads.get(node, 0.0) + share
        found = point_figures(extracted.resistors_of(members), extracted_loads, held, [source, rail])
        for label, node in (("extracted, source", source), ("extracted, rail", rail)):
            points.append(Point(net, label, node, *extracted.nodes[node], *found[node]))

        # model at the same rail point
        for label, corner in (("model 27 C typical", typical), ("model 125 C max", hot)):
            resistors, model_loads, model_held = network(corner, net, currents, "both")
            node = ("rail", row, x)
            found = point_figures(resistors, model_loads, model_held, [node])
            points.append(Point(net, label, node, x, y, *found[node]))
    return points


def comparison_report(points, chosen=CHOSEN, grid=Grid()):
    column, row = probe_sites(grid)[chosen]
    lines = [f"{chosen} slice ({column}, {row}), inverter source on diffusion column {2 * SOURCE_INDEX}, "
             "collectors held along their length",
             f"{'net':<4} {'network':<20} {'node':<16} {'x um':>8} {'y um':>7} {'R Ohm':>7} {'drop mV':>8}"]
    for point in points:
        node = point.node if isinstance(point.node, str) else "rail"
        lines.append(f"{point.net:<4} {point.label:<20} {node:<16} {point.x:8.3f} {point.y:7.3f} "
                     f"{point.ohm:7.3f} {1e3 * point.drop:8.2f}")
    for net in NETS:
        by_label = {point.label: point for point in points if point.net == net}
        rail, model, hot = by_label["extracted, rail"], by_label["model 27 C typical"], by_label["model 125 C max"]
        lines.append(f"{net} extracted/model at the rail: R {rail.ohm / model.ohm:.3f}, "
                     f"drop {rail.drop / model.drop:.3f}, so {1e3 * hot.drop * rail.drop / model.drop:.1f} mV "
                     f"at 125 C max")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m alfscpaprims.supply",
                                     description="IR drop of the SCPA6 supply grid and droop on its decaps, "
                                                 "from the log of one supply bench run.")
    parser.add_argument("log", help="run.log of the supply bench")
    parser.add_argument("--temperature", type=float, default=SS_HOT_C, help="metal temperature, C")
    parser.add_argument("--feed-x", type=float, action="append", default=[],
                        help="also feed the bottom collector at this one x, um")
    parser.add_argument("--res-ext", help="instead, compare the model with this extresist network at the "
                                          f"{CHOSEN} slice, at 27 C typical and 125 C max")
    parser.add_argument("--net", action="append", default=[], metavar="NET=NAME",
                        help="name of VDD or VSS in the extraction, if not its own (VDD=label35x)")
    arguments = parser.parse_args(argv)
    try:
        figures = read_figures(arguments.log)
        if arguments.res_ext:
            names = {net: net for net in NETS}
            for pair in arguments.net:
                net, _, name = pair.partition("=")
                if net not in NETS or not name:
                    raise SupplyError(f"--net {pair} is not VDD=NAME or VSS=NAME")
                names[net] = name
            extracted = read_res_ext(arguments.res_ext)
            print(comparison_report(compare(extracted, names, figures, layout.collectors())))
        else:
            grid = replace(Grid(), temperature=arguments.temperature)
            print(report(figures, grid, ("bottom", "both", *arguments.feed_x)))
    except SupplyError as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
