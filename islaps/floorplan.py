import argparse
import io
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy.optimize import brentq

from .model import chain_of
from .touchstone import BadResult


class FloorplanError(Exception):
    pass


# PHYSICAL RULES
MU0_PH_PER_UM = 1.2566
SECTION_RADIUS_UM = 1.34  # equivalent radius of a 3 x 3 um TopMetal2 section
RING_WIDTH_UM = 3.0
TERMINAL_GAP_UM = 6.0
KEEPOUT_UM = 10.0
CLEARANCE_UM = 10.0
LINE_WIDTH_UM = 8.0
LEAD_WIDTH_UM = 3.0
LINE_STEP_UM = 50.0
PLANE_MARGIN_UM = 10.0
FIXED_POINT_STEPS = 8

ARM_OFFSET_UM = (TERMINAL_GAP_UM + RING_WIDTH_UM) / 2
BAND_UM = LINE_WIDTH_UM / 2
AXIS_CLEAR_UM = BAND_UM + CLEARANCE_UM
DBU_UM = 0.001
DIRECTIONS = [(math.cos(k * math.pi / 4), math.sin(k * math.pi / 4)) for k in range(8)]


# RECIPES
# A coil end is "node NAME", "port NAME" or "ground". A node is a junction, on the RF axis when it
# is listed in axis (rf_in side first), and it names the bank ports whose leads join it. A port end
# is reached by the wire listed for that port under leads. Coils are placed in the order written, and a coil named in
# mirror goes with the one it mirrors, as its image about the bank's centre line, with its ends
# listed in the same order. A strap key with several ports merges them into one at their midpoint.
# The bank sits below or above the axis, or across it with the axis through the ports named.
RECIPES = {
    "stage180": {
        "bank": "bank180",
        "place": "across in out",
        "axis": ["in", "out"],
        "nodes": {"in": ["in"], "out": ["out"]},
        "coils": {
            "Xlow": ("port a1", "port a2", "below"),
            "Xhigh1": ("port b1", "ground", "above"),
            "Xhigh2": ("port b2", "ground", "above"),
            "Xport_in": ("node in", "ground", "below"),
            "Xport_out": ("node out", "ground", "below"),
        },
        "mirror": {"Xhigh2": "Xhigh1", "Xport_out": "Xport_in"},
        "leads": {"in": "Xlead_in", "out": "Xlead_out", "a1": "Xlead_a1", "a2": "Xlead_a2",
                  "b1": "Xlead_b1", "b2": "Xlead_b2"},
        "straps": {"gnd1": "Xstrap1", "gnd2": "Xstrap2"},
    },
    "stage11": {
        "bank": "bank11",
        "place": "below",
        "axis": ["in", "j1", "j2", "out"],
        "nodes": {"j1": ["n1"], "j2": ["n2"]},
        "coils": {
            "XLs1": ("node j1", "node j2", "above"),
            "XLo1": ("node in", "node j1", "above"),
            "XLo2": ("node j2", "node out", "above"),
            "XLd1": ("port x1", "ground", "below"),
            "XLd2": ("port x2", "ground", "below"),
        },
        "mirror": {"XLo2": "XLo1", "XLd2": "XLd1"},
        "leads": {"n1": "Xlead_n1", "n2": "Xlead_n2", "x1": "Xlead_x1", "x2": "Xlead_x2"},
        "straps": {"gnd_rf": "Xstrap"},
    },
    "stage45": {
        "bank": "bank45",
        "place": "below",
        "axis": ["in", "j1", "j2", "j3", "out"],
        "nodes": {"j1": ["n1"], "j2": ["n2"], "j3": ["n3"]},
        "coils": {
            "XLs1": ("node j1", "node j2", "above"),
            "XLs2": ("node j2", "node j3", "above"),
            "XLo1": ("node in", "node j1", "above"),
            "XLo2": ("node j3", "node out", "above"),
            "XLd1": ("port x1", "ground", "below"),
            "XLd3": ("port x3", "ground", "below"),
            "XLd2": ("port x2", "ground", "below"),
        },
        "mirror": {"XLs2": "XLs1", "XLo2": "XLo1", "XLd3": "XLd1"},
        "leads": {"n1": "Xlead_n1", "n2": "Xlead_n2", "n3": "Xlead_n3",
                  "x1": "Xlead_x1", "x2": "Xlead_x2", "x3": "Xlead_x3"},
        "straps": {"gnd_rf": "Xstrap"},
    },
    "stage22": {
        "bank": "bank22",
        "place": "below",
        "axis": ["in", "j1", "j2", "out"],
        "nodes": {"j1": ["n1"], "j2": ["n2"]},
        "coils": {
            "XLs1": ("node j1", "node j2", "above"),
            "XLo1": ("node in", "node j1", "above"),
            "XLo2": ("node j2", "node out", "above"),
            "XLd1": ("port x1", "ground", "below"),
            "XLd2": ("port x2", "ground", "below"),
        },
        "mirror": {"XLo2": "XLo1", "XLd2": "XLd1"},
        "leads": {"n1": "Xlead_n1", "n2": "Xlead_n2", "x1": "Xlead_x1", "x2": "Xlead_x2"},
        "straps": {"gnd_rf": "Xstrap"},
    },
    "stage90": {
        "bank": "bank90",
        "place": "below",
        "axis": ["in", "out"],
        "nodes": {"in": ["in"], "out": ["out"], "tap_in": ["tap_in"], "tap_out": ["tap_out"]},
        "coils": {
            "Xseries": ("node in", "node out", "above"),
            "Xshunt_in": ("node in", "node tap_in", "below"),
            "Xshunt_out": ("node out", "node tap_out", "below"),
            "Xdrain_in": ("node tap_in", "ground", "below"),
            "Xdrain_out": ("node tap_out", "ground", "below"),
        },
        "mirror": {"Xshunt_out": "Xshunt_in", "Xdrain_out": "Xdrain_in"},
        "leads": {"in": "Xlead_in", "out": "Xlead_out", "tap_in": "Xlead_tap_in", "tap_out": "Xlead_tap_out"},
        "straps": {"gnd1": "Xstrap1", "gnd2": "Xstrap2"},
    },
}


# LOOP RADIUS

def loop_inductance_ph(radius_um):
    return MU0_PH_PER_UM * radius_um * (math.log(8 * radius_um / SECTION_RADIUS_UM) - 2)


def loop_radius_um(inductance_ph):
    """Radius of the one-turn loop of the given inductance, by root finding."""
    if not inductance_ph > 0:
        raise FloorplanError(f"a loop needs a positive inductance, got {inductance_ph} pH")
    smallest = SECTION_RADIUS_UM * math.e ** 2 / 8
    largest = smallest
    while loop_inductance_ph(largest) < inductance_ph:
        largest *= 2
    return brentq(lambda radius: loop_inductance_ph(radius) - inductance_ph, smallest, largest, xtol=1e-9)


def fixed_point_radius_um(inductance_ph, steps=FIXED_POINT_STEPS):
    """The same radius by the fixed-point steps of a SPICE parameter chain, from a log term of 3."""
    radius = inductance_ph / MU0_PH_PER_UM / 3
    for _ in range(steps):
        radius = inductance_ph / (MU0_PH_PER_UM * (math.log(8 * radius / SECTION_RADIUS_UM) - 2))
    return radius


# NETLISTS

@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: dict


@dataclass
class Cell:
    name: str
    pins: list
    instances: list
    path: Path


def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"{path}: no such netlist")
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise FloorplanError(f"{path}: continuation before any line")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def subcircuits(path):
    cells, current = {}, None
    for line in spice_lines(path):
        words = re.findall(r"\S+=\{[^}]*\}|\S+", line)
        head = words[0].lower()
        if head == ".subckt":
            current = Cell(words[1], [word for word in words[2:] if "=" not in word], [], Path(path))
            cells[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if not nodes:
                raise FloorplanError(f"{path}: {words[0]} names no cell")
            current.instances.append(Instance(words[0], nodes[:-1], nodes[-1], parameters))
    return cells


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def inductance_ph(text, where):
    match = re.fullmatch(r"\{?\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?h?\s*\}?", text.strip().lower())
    if not match:
        raise FloorplanError(f"{where}: cannot read an inductance from l={text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0) / 1e-12


def length_um(text, where):
    match = re.fullmatch(r"\{?\s*([0-9]*\.?[0-9]+)\s*(?:\*\s*strap\s*)?\}?", text.strip())
    if not match:
        raise FloorplanError(f"{where}: cannot take a number from length={text}")
    return float(match[1])


@dataclass
class StageNetlist:
    name: str
    path: Path
    pins: list
    bank: str
    bank_nets: dict
    ground: str
    coils: dict
    wires: dict


def read_stage_netlist(folder, stage, bank_pins):
    """Coils, wires and the bank of one stage, in the three-pin style of coil.sp and wire."""
    path = Path(folder) / f"{stage}.sp"
    cells = subcircuits(path)
    if stage not in cells:
        raise FloorplanError(f"{path}: no subcircuit {stage}")
    cell = cells[stage]
    coils, wires, banks, grounds = {}, {}, [], set()
    for instance in cell.instances:
        where = f"{path}: {instance.name}"
        if instance.cell == "coil":
            if len(instance.nodes) != 3:
                raise FloorplanError(f"{where} has {len(instance.nodes)} pins, a coil takes three (a b vss)")
            if "l" not in instance.parameters:
                raise FloorplanError(f"{where} has no l=")
            coils[instance.name] = (tuple(instance.nodes[:2]), inductance_ph(instance.parameters["l"], where))
            grounds.add(instance.nodes[2])
        elif instance.cell == "wire":
            if len(instance.nodes) != 3:
                raise FloorplanError(f"{where} has {len(instance.nodes)} pins, a wire takes three (a b vss)")
            if "length" not in instance.parameters:
                raise FloorplanError(f"{where} has no length=")
            wires[instance.name] = (tuple(instance.nodes[:2]), length_um(instance.parameters["length"], where))
            grounds.add(instance.nodes[2])
        elif instance.cell.startswith("bank"):
            banks.append(instance)
    if len(banks) != 1:
        raise FloorplanError(f"{path}: {stage} holds {len(banks)} banks, expected one")
    bank = banks[0]
    pins = bank_pins.get(bank.cell)
    if pins is None:
        raise FloorplanError(f"{path}: {bank.name} is a {bank.cell}, which no recipe places")
    if len(pins) != len(bank.nodes):
        raise FloorplanError(f"{path}: {bank.name} has {len(bank.nodes)} nodes, {bank.cell} has {len(pins)} ports")
    if len(grounds) != 1:
        raise FloorplanError(f"{path}: coils and wires of {stage} name {len(grounds)} ground nets, expected one")
    return StageNetlist(stage, path, cell.pins, bank.cell, dict(zip(pins, bank.nodes)), grounds.pop(), coils, wires)


# BANKS

@dataclass
class Port:
    name: str
    x: float
    y: float
    edge: str
    inside: float


@dataclass
class Bank:
    name: str
    box: tuple
    ports: dict
    notes: list = field(default_factory=list)

    @property
    def area(self):
        x1, y1, x2, y2 = self.box
        return (x2 - x1) * (y2 - y1)

    def moved(self, dx, dy, mirror=False):
        flip = {"top": "bottom", "bottom": "top", "left": "left", "right": "right"}
        sign = -1 if mirror else 1
        x1, y1, x2, y2 = self.box
        ys = sorted((sign * y1 + dy, sign * y2 + dy))
        ports = {name: Port(name, port.x + dx, sign * port.y + dy, flip[port.edge] if mirror else port.edge,
                            port.inside) for name, port in self.ports.items()}
        return Bank(self.name, (x1 + dx, ys[0], x2 + dx, ys[1]), ports, self.notes)


# A device body is the bounding box of its generated cell, guard ring included. Resistors, gates
# and bodies carry no RF current, so only the drain and source of a switch and both plates of a MIM
# count as the devices of a net.
MOS_RF_PINS = (0, 2)


def device_nets(instance, where):
    model = instance.cell.lower()
    if "mos" in model:
        return {instance.nodes[k] for k in MOS_RF_PINS}
    if "cmim" in model:
        return set(instance.nodes[:2])
    if model.startswith("r"):
        return set()
    raise FloorplanError(f"{where}: {instance.name} is a {instance.cell}, not a transistor, MIM or resistor")


def snap(box, x, y):
    """Nearest point of the outline and the edge it lies on."""
    x1, y1, x2, y2 = box
    edges = {"left": x - x1, "right": x2 - x, "bottom": y - y1, "top": y2 - y}
    edge = min(edges, key=edges.get)
    point = {"left": (x1, y), "right": (x2, y), "bottom": (x, y1), "top": (x, y2)}[edge]
    return point, edge, edges[edge]


def box_distance(box, x, y):
    x1, y1, x2, y2 = box
    return max(x1 - x, 0.0, x - x2) + max(y1 - y, 0.0, y - y2)


def read_bank(layout_folder, bank_folder, name, port_groups):
    """Outline, port positions and the routed length inside the bank for each port group."""
    gds = Path(layout_folder) / f"{name}.gds"
    if not gds.is_file():
        raise FloorplanError(f"{gds}: no layout, run make layout")
    netlist_path = Path(bank_folder) / f"{name}.sp"
    cells = subcircuits(netlist_path)
    if name not in cells:
        raise FloorplanError(f"{netlist_path}: no subcircuit {name}")
    netlist = cells[name]

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise FloorplanError(f"{gds}: no cell {name}")
    outline = cell.dbbox()
    box = (outline.left, outline.bottom, outline.right, outline.top)

    # LABELS
    labels = {}
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                text = shape.dtext
                labels.setdefault(text.string, (text.x, text.y))
    for pin in netlist.pins:
        if pin not in labels:
            raise FloorplanError(f"{gds}: no label for port {pin} of {name}")

    # DEVICE BODIES
    placed = {}
    for instance in cell.each_inst():
        label = instance.property(61)
        if label is not None:
            bounds = instance.dbbox()
            placed[str(label).lower()] = (bounds.left, bounds.bottom, bounds.right, bounds.top)
    bodies = []
    for instance in netlist.instances:
        nets = device_nets(instance, netlist_path)
        if not nets:
            continue
        key = instance.name[1:].lower()
        if key not in placed:
            raise FloorplanError(f"{gds}: no device {instance.name[1:]} of {netlist_path}")
        bodies.append((nets, placed[key]))

    # PORTS
    ports, notes = {}, []
    for group in port_groups:
        names = group.split()
        for port in names:
            if port not in netlist.pins:
                raise FloorplanError(f"{netlist_path}: {name} has no port {port}")
        x = sum(labels[port][0] for port in names) / len(names)
        y = sum(labels[port][1] for port in names) / len(names)
        (px, py), edge, depth = snap(box, x, y)
        if depth > 1.0:
            raise FloorplanError(f"{gds}: port {group} of {name} lies {depth:.2f} um inside the outline")
        if len(names) > 1:
            spread = max(abs(labels[a][0] - labels[b][0]) + abs(labels[a][1] - labels[b][1])
                         for a in names for b in names)
            notes.append(f"{name}: {', '.join(names)} taken as one port at their midpoint, "
                         f"their labels {spread:.1f} um apart")
        nets = set(names)
        reach = [box_distance(body, px, py) for body_nets, body in bodies if body_nets & nets]
        if not reach:
            raise FloorplanError(f"{netlist_path}: port {group} of {name} reaches no transistor or MIM")
        ports[group] = Port(group, px, py, edge, min(reach))
    return Bank(name, box, ports, notes)


def bank_pins(folder, names):
    pins = {}
    for name in names:
        path = Path(folder) / f"{name}.sp"
        cells = subcircuits(path)
        if name not in cells:
            raise FloorplanError(f"{path}: no subcircuit {name}")
        pins[name] = cells[name].pins
    return pins


# ROUTES
# A route is rectilinear and turns around the rectangle of its own bank. One rectangle can only
# force a detour when it spans the whole box of the two ends in one direction.

def route_length(px, py, tx, ty, rect):
    px, py, tx, ty = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (px, py, tx, ty)))
    direct = np.abs(px - tx) + np.abs(py - ty)
    x1, y1, x2, y2 = rect
    left, right = np.minimum(px, tx), np.maximum(px, tx)
    low, high = np.minimum(py, ty), np.maximum(py, ty)
    across_x = (x1 < left) & (x2 > right) & (y1 < high) & (y2 > low)
    across_y = (y1 < low) & (y2 > high) & (x1 < right) & (x2 > left)
    detour = np.where(across_x, 2 * np.minimum(left - x1, x2 - right), 0.0)
    detour = detour + np.where(across_y, 2 * np.minimum(low - y1, y2 - high), 0.0)
    return direct + detour


def crosses_box(a, b, rect):
    """Whether an axis-parallel segment runs through the inside of the rectangle."""
    x1, y1, x2, y2 = rect
    low_x, high_x = sorted((a[0], b[0]))
    low_y, high_y = sorted((a[1], b[1]))
    overlap_x = min(high_x, x2) - max(low_x, x1)
    overlap_y = min(high_y, y2) - max(low_y, y1)
    if low_y == high_y:
        return y1 < low_y < y2 and overlap_x > 1e-9
    if low_x == high_x:
        return x1 < low_x < x2 and overlap_y > 1e-9
    return overlap_x > 1e-9 and overlap_y > 1e-9


def crosses_disk(a, b, x, y, radius):
    (ax, ay), (bx, by) = a, b
    span = (bx - ax) ** 2 + (by - ay) ** 2
    t = 0.0 if span == 0 else min(max(((x - ax) * (bx - ax) + (y - ay) * (by - ay)) / span, 0.0), 1.0)
    return math.hypot(ax + t * (bx - ax) - x, ay + t * (by - ay) - y) < radius - 0.01


def route_path(port, target, rect, disks=()):
    """Corner points of a shortest route from a bank port, clear of the bank and if possible of the disks."""
    (px, py), (tx, ty) = (port.x, port.y), target
    x1, y1, x2, y2 = rect
    shortest = float(route_length(px, py, tx, ty, rect))
    candidates = [[(px, py), (px, ty), (tx, ty)], [(px, py), (tx, py), (tx, ty)]]
    for x in (x1, x2):
        candidates.append([(px, py), (x, py), (x, ty), (tx, ty)])
    for y in (y1, y2):
        candidates.append([(px, py), (px, y), (tx, y), (tx, ty)])
    routes = []
    for points in candidates:
        length = sum(abs(a[0] - b[0]) + abs(a[1] - b[1]) for a, b in zip(points, points[1:]))
        if length > shortest + 1e-6 or any(crosses_box(a, b, rect) for a, b in zip(points, points[1:])):
            continue
        hits = sum(crosses_disk(a, b, *disk) for a, b in zip(points, points[1:]) for disk in disks)
        routes.append((hits, len(points), points))
    if not routes:
        raise FloorplanError(f"no route from port {port.name} to ({tx:.1f}, {ty:.1f}) clear of the bank")
    return min(routes, key=lambda route: route[:2])[2]


def segment_distance(px, py, segment):
    """L1 distance from points to an axis-parallel segment."""
    (ax, ay), (bx, by) = segment
    dx = np.maximum(np.maximum(min(ax, bx) - px, 0.0), px - max(ax, bx))
    dy = np.maximum(np.maximum(min(ay, by) - py, 0.0), py - max(ay, by))
    return dx + dy


def segment_nearest(px, py, segment):
    (ax, ay), (bx, by) = segment
    return (min(max(px, min(ax, bx)), max(ax, bx)), min(max(py, min(ay, by)), max(ay, by)))


# PLACEMENT

@dataclass
class Loop:
    name: str
    inductance: float
    radius: float
    side: int
    ends: tuple = ()
    x: float = 0.0
    y: float = 0.0
    facing: tuple = (0.0, -1.0)
    terminals: tuple = ()

    @property
    def outer(self):
        return self.radius + RING_WIDTH_UM / 2

    @property
    def keepout(self):
        return self.outer + KEEPOUT_UM


@dataclass
class Wire:
    name: str
    kind: str
    port: str
    joins: str
    inside: float
    outside: float
    path: list

    @property
    def length(self):
        return self.inside + self.outside


@dataclass
class StagePlan:
    name: str
    bank: Bank
    axis: list
    loops: dict
    spans: dict
    traces: dict
    wires: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def ports(self):
        return self.spans[self.axis[0]][0], self.spans[self.axis[-1]][1]

    def bounds(self):
        x1, y1, x2, y2 = self.bank.box
        for loop in self.loops.values():
            x1, x2 = min(x1, loop.x - loop.keepout), max(x2, loop.x + loop.keepout)
            y1, y2 = min(y1, loop.y - loop.keepout), max(y2, loop.y + loop.keepout)
        points = [point for wire in self.wires.values() for point in wire.path]
        points += [point for segments in self.traces.values() for segment in segments for point in segment]
        for x, y in points:
            x1, x2, y1, y2 = min(x1, x), max(x2, x), min(y1, y), max(y2, y)
        left, right = self.ports
        return min(x1, left), min(y1, -BAND_UM), max(x2, right), max(y2, BAND_UM)


def end_kind(end, recipe, stage):
    words = end.split()
    if words == ["ground"]:
        return "ground", None
    if len(words) == 2 and words[0] in ("node", "port"):
        if words[0] == "node" and words[1] not in recipe["axis"] and words[1] not in recipe.get("nodes", {}):
            raise FloorplanError(f"{stage}: node {words[1]} is neither on the axis nor in the nodes")
        if words[0] == "port" and words[1] not in recipe["leads"]:
            raise FloorplanError(f"{stage}: port {words[1]} has no lead")
        return words[0], words[1]
    raise FloorplanError(f"{stage}: coil end '{end}' is not 'node NAME', 'port NAME' or 'ground'")


def place_bank(bank, place, stage):
    words = place.split()
    x1, y1, x2, y2 = bank.box
    dx = -(x1 + x2) / 2
    if words[0] == "across":
        levels = {bank.ports[port].y for port in words[1:] if port in bank.ports}
        if len(words) < 2 or len(levels) != 1:
            raise FloorplanError(f"{stage}: the axis must run through ports {' '.join(words[1:])} at one level")
        return bank.moved(dx, -levels.pop())
    if words == ["below"]:
        return bank.moved(dx, -AXIS_CLEAR_UM - y2)
    if words == ["above"]:
        return bank.moved(dx, AXIS_CLEAR_UM + y2, mirror=True)
    raise FloorplanError(f"{stage}: bank placement '{place}' is not 'across PORTS', 'below' or 'above'")


class Placer:
    """Places the loops of one stage one by one, each where its leads and junction traces are shortest."""

    def __init__(self, name, recipe, bank):
        self.name = name
        self.recipe = recipe
        self.bank = bank
        self.axis = recipe["axis"]
        self.nodes = recipe.get("nodes", {})
        self.loops = {}
        self.spans = {}
        self.risers = {}
        self.traces = {}

    def extent(self, loop):
        x1, y1, x2, y2 = self.bank.box
        for other in self.loops.values():
            x1, x2 = min(x1, other.x - other.keepout), max(x2, other.x + other.keepout)
            y1, y2 = min(y1, other.y - other.keepout), max(y2, other.y + other.keepout)
        reach = 2 * loop.keepout + 50
        return x1 - reach, y1 - reach, x2 + reach, y2 + reach

    def legal(self, loop, cx, cy):
        ok = np.ones(np.broadcast(cx, cy).shape, dtype=bool)
        for other in self.loops.values():
            ok &= np.hypot(cx - other.x, cy - other.y) >= loop.outer + other.outer + KEEPOUT_UM - 1e-9
        x1, y1, x2, y2 = self.bank.box
        dx = np.maximum(np.maximum(x1 - cx, 0.0), cx - x2)
        dy = np.maximum(np.maximum(y1 - cy, 0.0), cy - y2)
        ok &= np.hypot(dx, dy) >= loop.keepout - 1e-9
        for risers in self.risers.values():
            for (x, low), (_, high) in risers:
                gap_x = np.abs(cx - x)
                gap_y = np.maximum(np.maximum(min(low, high) - cy, 0.0), cy - max(low, high))
                ok &= np.hypot(gap_x, gap_y) >= loop.keepout - 1e-9
        return ok

    def riser_clear(self, tx, ty):
        """A riser from (tx, ty) to the axis stays out of every placed keep-out."""
        ok = np.ones(np.broadcast(tx, ty).shape, dtype=bool)
        for other in self.loops.values():
            low, high = np.minimum(ty, 0.0), np.maximum(ty, 0.0)
            gap_y = np.maximum(np.maximum(low - other.y, 0.0), other.y - high)
            ok &= np.hypot(tx - other.x, gap_y) >= other.keepout - 1e-9
        return ok

    def node_cost(self, node, tx, ty):
        """Lead and junction trace added by joining a terminal at (tx, ty) to node."""
        ports = [self.bank.ports[port] for port in self.nodes.get(node, [])]
        rect = self.bank.box
        if node in self.axis:
            old = self.spans.get(node)
            low = tx if old is None else np.minimum(old[0], tx)
            high = tx if old is None else np.maximum(old[1], tx)
            cost = (high - low) - (0.0 if old is None else old[1] - old[0]) + np.abs(ty) - BAND_UM
            for port in ports:
                level = min(max(port.y, -BAND_UM), BAND_UM)
                new = route_length(port.x, port.y, np.clip(port.x, low, high), level, rect)
                if old is not None:
                    new = new - route_length(port.x, port.y, min(max(port.x, old[0]), old[1]), level, rect)
                cost = cost + new
            return cost
        segments = self.traces.get(node)
        if not segments:
            cost = np.zeros(np.broadcast(tx, ty).shape)
            for port in ports:
                cost = cost + route_length(port.x, port.y, tx, ty, rect)
            return cost
        cost = np.min([segment_distance(tx, ty, segment) for segment in segments], axis=0)
        for port in ports:
            old = min(self.trace_route(port, segment)[0] for segment in segments)
            cost = cost + np.minimum(route_length(port.x, port.y, tx, ty, rect) - old, 0.0)
        return cost

    def trace_route(self, port, segment):
        """Shortest route from a port to a segment, sampled at the points where its length can turn."""
        x1, y1, x2, y2 = self.bank.box
        (ax, ay), (bx, by) = segment
        xs = [ax, bx, port.x, x1, x2, x1 + x2 - port.x]
        ys = [ay, by, port.y, y1, y2, y1 + y2 - port.y]
        points = [segment_nearest(x, y, segment) for x in xs for y in ys]
        lengths = [float(route_length(port.x, port.y, x, y, self.bank.box)) for x, y in points]
        best = int(np.argmin(lengths))
        return lengths[best], points[best]

    def end_cost(self, kind, name, tx, ty):
        if kind == "ground":
            return np.zeros(np.broadcast(tx, ty).shape)
        if kind == "port":
            port = self.bank.ports[name]
            return route_length(port.x, port.y, tx, ty, self.bank.box)
        return self.node_cost(name, tx, ty)

    def order_ok(self, name, tx):
        """Axis junctions stay in their order, one terminal gap apart."""
        index = self.axis.index(name)
        ok = np.ones(np.shape(tx), dtype=bool)
        for other, span in self.spans.items():
            position = self.axis.index(other)
            if position < index:
                ok &= tx >= span[1] + 2 * ARM_OFFSET_UM - 1e-9
            elif position > index:
                ok &= tx <= span[0] - 2 * ARM_OFFSET_UM + 1e-9
        return ok

    def terminals(self, loop, cx, cy, direction):
        dx, dy = direction
        tx, ty = -dy, dx
        centre_x, centre_y = cx + dx * loop.keepout, cy + dy * loop.keepout
        return ((centre_x - tx * ARM_OFFSET_UM, centre_y - ty * ARM_OFFSET_UM),
                (centre_x + tx * ARM_OFFSET_UM, centre_y + ty * ARM_OFFSET_UM))

    def options(self, loop, kinds, cx, cy, direction, legal):
        """Cost of both ways of joining the two terminals to the two ends, infinite where illegal."""
        first, second = self.terminals(loop, cx, cy, direction)
        on_axis = [kind == "node" and name in self.axis for kind, name in kinds]
        costs = []
        for pair in ((first, second), (second, first)):
            cost = 1e-3 * (np.abs(cx) + np.abs(cy))
            ok = legal.copy()
            for (kind, name), axis_end, (tx, ty) in zip(kinds, on_axis, pair):
                cost = cost + self.end_cost(kind, name, tx, ty)
                if axis_end:
                    ok &= self.order_ok(name, tx) & self.riser_clear(tx, ty)
            if all(on_axis):
                first_node, second_node = (self.axis.index(name) for _, name in kinds)
                ok &= (pair[0][0] < pair[1][0]) == (first_node < second_node)
            costs.append(np.where(ok, cost, np.inf))
        return costs

    def pair_cost(self, pair, cx, cy, direction, legal):
        """Least cost of the loop and its twin, and the way each joins its terminals."""
        loop, kinds, _ = pair[0]
        costs = self.options(loop, kinds, cx, cy, direction, legal[0])
        if len(pair) == 1:
            swap = costs[1] < costs[0]
            return np.where(swap, costs[1], costs[0]), [swap]
        twin, twin_kinds, twin_axis = pair[1]
        twin_costs = self.options(twin, twin_kinds, -cx, cy, (-direction[0], direction[1]), legal[1])
        apart = 2 * np.abs(cx) >= loop.outer + twin.outer + KEEPOUT_UM - 1e-9
        if all(twin_axis):
            twin_swap = twin_costs[1] < twin_costs[0]
            twin_best = np.where(twin_swap, twin_costs[1], twin_costs[0])
            swap = costs[1] < costs[0]
            total = np.where(swap, costs[1], costs[0]) + twin_best
            return np.where(apart, total, np.inf), [swap, twin_swap]

        # The twin joins its ends in the mirror image of the way the loop joins its own.
        straight = costs[0] + twin_costs[1]
        crossed = costs[1] + twin_costs[0]
        swap = crossed < straight
        return np.where(apart, np.where(swap, crossed, straight), np.inf), [swap, ~swap]

    def directions(self, pair):
        """Loops with an end on the axis face it or run along it, so that their risers stay clear."""
        for loop, _, on_axis in pair:
            if any(on_axis):
                return [d for d in DIRECTIONS if d[1] * -loop.side >= -1e-9]
        return DIRECTIONS

    def place(self, loop, ends, twin=None, twin_ends=None):
        """Places the loop, and its mirror image about the bank's centre line if it has a twin."""
        pair = [(loop, [end_kind(end, self.recipe, self.name) for end in ends])]
        if twin is not None:
            if twin.side != loop.side:
                raise FloorplanError(f"{self.name}: {twin.name} can't mirror {loop.name} from the other side")
            pair.append((twin, [end_kind(end, self.recipe, self.name) for end in twin_ends]))
        pair = [(item, kinds, [kind == "node" and name in self.axis for kind, name in kinds])
                for item, kinds in pair]

        # COARSE GRID
        # Every keep-out stays out of the axis clearance.
        side = loop.side
        near = max(item.keepout for item, _, _ in pair) + AXIS_CLEAR_UM
        x1, y1, x2, y2 = self.extent(loop)
        reach = math.ceil(max(abs(x1), abs(x2)))
        far = max(abs(y1), abs(y2)) + near
        grid_x, grid_y = np.meshgrid(np.arange(-reach, reach, 2.0), side * np.arange(near, far, 2.0))
        legal = [self.legal(item, grid_x if k == 0 else -grid_x, grid_y) for k, (item, _, _) in enumerate(pair)]
        best = None
        for direction in self.directions(pair):
            cost, _ = self.pair_cost(pair, grid_x, grid_y, direction, legal)
            k = np.unravel_index(np.argmin(cost), cost.shape)
            if np.isfinite(cost[k]) and (best is None or cost[k] < best[0]):
                best = (cost[k], grid_x[k], grid_y[k], direction)
        if best is None:
            raise FloorplanError(f"{self.name}: no room for {loop.name}")

        # FINE STEPS
        _, x, y, direction = best
        for window, step in ((3.0, 0.1), (0.1, 0.002)):
            fine = np.arange(-window, window + step / 2, step)
            fine_x, fine_y = np.meshgrid(x + fine, y + fine)
            fine_y = np.where(side * fine_y < near, side * near, fine_y)
            legal = [self.legal(item, fine_x if k == 0 else -fine_x, fine_y) for k, (item, _, _) in enumerate(pair)]
            cost, swaps = self.pair_cost(pair, fine_x, fine_y, direction, legal)
            k = np.unravel_index(np.argmin(cost), cost.shape)
            x, y = fine_x[k], fine_y[k]
        for index, (item, kinds, _) in enumerate(pair):
            sign = 1 if index == 0 else -1
            item.x, item.y = float(sign * fine_x[k]), float(fine_y[k])
            item.facing = direction if index == 0 else (-direction[0], direction[1])
            first, second = self.terminals(item, item.x, item.y, item.facing)
            terminals = (second, first) if swaps[index][k] else (first, second)
            item.terminals = tuple((float(tx), float(ty)) for tx, ty in terminals)
            self.loops[item.name] = item
            self.join(item, kinds)

    def join(self, loop, kinds):
        for (kind, name), terminal in zip(kinds, loop.terminals):
            if kind != "node":
                continue
            x, y = terminal
            if name in self.axis:
                low, high = self.spans.get(name, (x, x))
                self.spans[name] = (min(low, x), max(high, x))
                self.risers.setdefault(name, []).append(((x, y), (x, math.copysign(BAND_UM, y))))
            elif name not in self.traces:
                self.traces[name] = [((x, y), (x, y))]
            else:
                nearest = min((segment_nearest(x, y, segment) for segment in self.traces[name]),
                              key=lambda point: abs(point[0] - x) + abs(point[1] - y))
                corner = (x, nearest[1])
                self.traces[name] += [(nearest, corner), (corner, (x, y))]


def plan_stage(name, recipe, bank, netlist):
    """Bank, loops, junctions and leads of one stage in its own frame, the bank centred on x = 0."""
    bank = place_bank(bank, recipe["place"], name)
    placer = Placer(name, recipe, bank)
    mirrors = recipe.get("mirror", {})
    twins = {original: copy for copy, original in mirrors.items()}
    for copy, original in mirrors.items():
        if copy not in recipe["coils"] or original not in recipe["coils"] or original in mirrors:
            raise FloorplanError(f"{name}: {copy} can only mirror a coil of the recipe that mirrors none")

    def loop_of(coil):
        if coil not in netlist.coils:
            raise FloorplanError(f"{netlist.path}: no coil {coil}, which the floorplan of {name} places")
        first, second, side = recipe["coils"][coil]
        if side not in ("above", "below"):
            raise FloorplanError(f"{name}: {coil} must be above or below the axis, not {side}")
        inductance = netlist.coils[coil][1]
        return Loop(coil, inductance, loop_radius_um(inductance), 1 if side == "above" else -1, (first, second))

    for coil in recipe["coils"]:
        if coil in mirrors:
            continue
        twin = twins.get(coil)
        placer.place(loop_of(coil), recipe["coils"][coil][:2],
                     loop_of(twin) if twin else None, recipe["coils"][twin][:2] if twin else None)
    for coil in netlist.coils:
        if coil not in recipe["coils"]:
            raise FloorplanError(f"{netlist.path}: coil {coil} has no place in the floorplan of {name}")
    for node in recipe["axis"]:
        if node not in placer.spans:
            raise FloorplanError(f"{name}: no coil joins the axis node {node}")

    traces = dict(placer.traces)
    for node, risers in placer.risers.items():
        traces[node] = risers
    plan = StagePlan(name, bank, recipe["axis"], placer.loops, placer.spans, traces)
    plan.notes += bank.notes

    # LEADS
    disks = [(loop.x, loop.y, loop.keepout) for loop in placer.loops.values()]
    joined = {}
    for coil, loop in placer.loops.items():
        for end, terminal in zip(loop.ends, loop.terminals):
            kind, port = end_kind(end, recipe, name)
            if kind == "port":
                joined.setdefault(port, []).append((coil, terminal))
    for node, ports in placer.nodes.items():
        for port in ports:
            joined.setdefault(port, []).append((f"node {node}", None))
    for port, lead in recipe["leads"].items():
        if port not in bank.ports:
            raise FloorplanError(f"{name}: lead {lead} leaves port {port}, which {bank.name} lacks")
        targets = joined.get(port, [])
        if len(targets) != 1:
            raise FloorplanError(f"{name}: port {port} joins {len(targets)} coils or nodes, expected one")
        joins, terminal = targets[0]
        entry = bank.ports[port]
        if terminal is None:
            node = joins.split()[1]
            segments = list(traces.get(node, []))
            if node in placer.axis:
                low, high = placer.spans[node]
                level = min(max(entry.y, -BAND_UM), BAND_UM)
                segments.append(((low, level), (high, level)))
            terminal = min(placer.trace_route(entry, segment) for segment in segments)[1]
        outside = float(route_length(entry.x, entry.y, terminal[0], terminal[1], bank.box))
        path = route_path(entry, terminal, bank.box, disks)
        plan.wires[lead] = Wire(lead, "lead", port, joins, entry.inside, outside, path)

    # STRAPS
    plane = stage_plane(plan)
    for group, strap in recipe["straps"].items():
        if group not in bank.ports:
            raise FloorplanError(f"{name}: strap {strap} leaves port {group}, which {bank.name} lacks")
        entry = bank.ports[group]
        outside, point = plane_route(entry, plane, bank.box)
        path = route_path(entry, point, bank.box, disks)
        plan.wires[strap] = Wire(strap, "strap", group, "ground plane", entry.inside, outside, path)
    plan.notes += conflicts(plan)
    return plan


def port_groups(recipe):
    return list(recipe["leads"]) + list(recipe["straps"])


# REGIONS

def to_dbu(value):
    return int(round(value / DBU_UM))


def disk(x, y, radius, points=128):
    return db.Polygon([db.Point(to_dbu(x + radius * math.cos(2 * math.pi * k / points)),
                                to_dbu(y + radius * math.sin(2 * math.pi * k / points))) for k in range(points)])


def box_region(x1, y1, x2, y2):
    return db.Region(db.Box(to_dbu(x1), to_dbu(y1), to_dbu(x2), to_dbu(y2)))


def path_region(points, width):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    return db.Region(path.polygon().to_itype(DBU_UM))


def stage_regions(plan, dx=0.0):
    """Solid parts (banks, rings, traces) and loop keep-outs of a stage, moved by dx."""
    solid, keepout, rf = db.Region(), db.Region(), db.Region()
    x1, y1, x2, y2 = plan.bank.box
    solid += box_region(x1 + dx, y1, x2 + dx, y2)
    for loop in plan.loops.values():
        solid.insert(disk(loop.x + dx, loop.y, loop.outer))
        keepout.insert(disk(loop.x + dx, loop.y, loop.keepout))
    for wire in plan.wires.values():
        if wire.kind == "lead":
            rf += path_region([(x + dx, y) for x, y in wire.path], LEAD_WIDTH_UM)
    for segments in plan.traces.values():
        for (ax, ay), (bx, by) in segments:
            rf += path_region([(ax + dx, ay), (bx + dx, by)], LEAD_WIDTH_UM)
    for low, high in plan.spans.values():
        rf += box_region(low + dx - LEAD_WIDTH_UM / 2, -BAND_UM, high + dx + LEAD_WIDTH_UM / 2, BAND_UM)
    solid += rf
    return solid.merged(), keepout.merged(), rf.merged()


def plane_region(envelope, plans_and_offsets):
    """Metal1 plane inside the envelope, outside every keep-out, bank and RF clearance."""
    x1, y1, x2, y2 = envelope
    plane = box_region(x1, y1, x2, y2)
    cut = box_region(x1, -AXIS_CLEAR_UM, x2, AXIS_CLEAR_UM)
    for plan, dx in plans_and_offsets:
        _, keepout, rf = stage_regions(plan, dx)
        bx1, by1, bx2, by2 = plan.bank.box
        cut += keepout + rf.sized(to_dbu(CLEARANCE_UM)) + box_region(bx1 + dx, by1, bx2 + dx, by2)
    return plane - cut


def stage_plane(plan):
    x1, y1, x2, y2 = plan.bounds()
    margin = PLANE_MARGIN_UM
    return plane_region((x1 - margin, y1 - margin, x2 + margin, y2 + margin), [(plan, 0.0)])


def plane_edges(plane):
    for polygon in plane.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(k)) for k in range(polygon.holes())]
        for points in contours:
            for a, b in zip(points, points[1:] + points[:1]):
                yield (a.x * DBU_UM, a.y * DBU_UM), (b.x * DBU_UM, b.y * DBU_UM)


def plane_route(port, plane, rect):
    """Shortest route from a port to the plane and the point where it lands."""
    x1, y1, x2, y2 = rect
    xs = [port.x, x1, x2, x1 + x2 - port.x]
    ys = [port.y, y1, y2, y1 + y2 - port.y]
    candidates = []
    for (ax, ay), (bx, by) in plane_edges(plane):
        candidates += [(ax, ay), (bx, by)]
        for x in xs:
            if min(ax, bx) < x < max(ax, bx):
                candidates.append((x, ay + (by - ay) * (x - ax) / (bx - ax)))
        for y in ys:
            if min(ay, by) < y < max(ay, by):
                candidates.append((ax + (bx - ax) * (y - ay) / (by - ay), y))
    if not candidates:
        raise FloorplanError(f"port {port.name} finds no ground plane")
    points = np.array(candidates)
    lengths = route_length(port.x, port.y, points[:, 0], points[:, 1], rect)
    k = int(np.argmin(lengths))
    return float(lengths[k]), (float(points[k, 0]), float(points[k, 1]))


def conflicts(plan):
    """Leads whose centre line enters the keep-out of a loop."""
    notes = []
    for wire in plan.wires.values():
        for loop in plan.loops.values():
            if any(crosses_disk(a, b, loop.x, loop.y, loop.keepout) for a, b in zip(wire.path, wire.path[1:])):
                notes.append(f"{plan.name}: {wire.name} crosses the keep-out of {loop.name}")
    return notes


# SHIFTER

@dataclass
class Shifter:
    stages: list
    offsets: list
    lines: list
    envelope: tuple
    notes: list

    @property
    def area(self):
        x1, y1, x2, y2 = self.envelope
        return (x2 - x1) * (y2 - y1)


def fits(plan, dx, placed):
    solid, keepout, _ = stage_regions(plan, dx)
    for other, other_dx in placed:
        other_solid, other_keepout, _ = stage_regions(other, other_dx)
        if not (solid & other_solid).is_empty():
            return False
        if not (keepout & other_solid).is_empty() or not (other_keepout & solid).is_empty():
            return False
    return True


def plan_shifter(circuits, banks_folder, top, layout):
    chain = chain_of(top)
    kinds = [element[0] for element in chain]
    if kinds[0] != "line" or kinds[-1] != "line" or any(a == b for a, b in zip(kinds, kinds[1:])):
        raise FloorplanError(f"{top}: the RF path must run line, stage, line and so on to a line")
    stage_names = [element[1] for element in chain if element[0] == "stage"]
    for stage in stage_names:
        if stage not in RECIPES:
            raise FloorplanError(f"{top}: {stage} has no floorplan recipe")
    bank_names = sorted({RECIPES[stage]["bank"] for stage in stage_names})
    pins = bank_pins(banks_folder, bank_names)
    banks = {name: read_bank(layout, banks_folder, name,
                             sorted({group for stage in stage_names if RECIPES[stage]["bank"] == name
                                     for group in port_groups(RECIPES[stage])}))
             for name in bank_names}
    plans = []
    for stage in stage_names:
        netlist = read_stage_netlist(circuits, stage, pins)
        recipe = RECIPES[stage]
        if netlist.bank != recipe["bank"]:
            raise FloorplanError(f"{netlist.path}: {stage} holds {netlist.bank}, its recipe {recipe['bank']}")
        plans.append((plan_stage(stage, recipe, banks[netlist.bank], netlist), netlist))

    # CHAIN ALONG THE AXIS
    # A line that would bring the loops of its two stages together is drawn at the least
    # multiple of 50 um that keeps them apart, and reported.
    x, placed, lines, offsets, notes = 0.0, [], [], [], []
    pending = None
    for element in chain:
        if element[0] == "line":
            pending = (f"line{len(lines)}", float(element[1]))
            continue
        plan = plans[len(placed)][0]
        name, length = pending
        left, right = plan.ports
        least = LINE_STEP_UM if placed else 0.0
        while placed and not fits(plan, x + least - left, placed):
            least += LINE_STEP_UM
            if least > 100 * LINE_STEP_UM:
                raise FloorplanError(f"{plan.name}: no line length up to {least:g} um keeps it clear")
        drawn = max(length, least)
        lines.append({"name": name, "start": x, "length": length, "least": least, "drawn": drawn,
                      "between": (placed[-1][0].name if placed else "rf_in", plan.name)})
        dx = x + drawn - left
        placed.append((plan, dx))
        offsets.append(dx)
        x = dx + right
    name, length = (f"line{len(lines)}", float(chain[-1][1]))
    lines.append({"name": name, "start": x, "length": length, "least": 0.0, "drawn": length,
                  "between": (placed[-1][0].name, "rf_out")})
    end = x + length

    # ENVELOPE
    x1, y1, x2, y2 = 0.0, -AXIS_CLEAR_UM, end, AXIS_CLEAR_UM
    for plan, dx in placed:
        bx1, by1, bx2, by2 = plan.bounds()
        x1, y1, x2, y2 = min(x1, bx1 + dx), min(y1, by1), max(x2, bx2 + dx), max(y2, by2)
    envelope = (x1 - PLANE_MARGIN_UM, y1 - PLANE_MARGIN_UM, x2 + PLANE_MARGIN_UM, y2 + PLANE_MARGIN_UM)
    for plan, _ in placed:
        notes += plan.notes
    return Shifter([plan for plan, _ in plans], offsets, lines, envelope, notes), [netlist for _, netlist in plans]


# CHECK

def compare(shifter, netlists, tolerance=1.0):
    """Differences between the wire lengths of the netlists and of the floorplan."""
    problems = []
    for plan, netlist in zip(shifter.stages, netlists):
        for name, wire in plan.wires.items():
            if name not in netlist.wires:
                problems.append(f"{plan.name} {name}: in the floorplan ({wire.length:.1f} um), not in {netlist.path}")
                continue
            written = netlist.wires[name][1]
            if abs(written - wire.length) > tolerance:
                problems.append(f"{plan.name} {name}: {written:g} um in {netlist.path}, {wire.length:.1f} um "
                                f"in the floorplan, {written - wire.length:+.1f} um")
        for name in netlist.wires:
            if name not in plan.wires:
                problems.append(f"{plan.name} {name}: in {netlist.path}, not in the floorplan")
        problems += connection_problems(plan.name, RECIPES[plan.name], netlist)
    for line in shifter.lines:
        if line["length"] < line["least"]:
            problems.append(f"{line['name']}: {line['length']:g} um in the top level, the floorplan needs "
                            f"{line['least']:g} um between {line['between'][0]} and {line['between'][1]}")
    return problems


def connection_problems(stage, recipe, netlist):
    """Nets of the netlist that don't join what the recipe says they join."""
    problems = []
    bank = netlist.bank_nets
    far = {}
    for group, lead in recipe["leads"].items():
        if lead not in netlist.wires:
            continue
        nets = netlist.wires[lead][0]
        if bank[group] not in nets:
            problems.append(f"{stage} {lead}: joins {' and '.join(nets)}, not port {group} ({bank[group]})")
            continue
        far[group] = nets[1] if nets[0] == bank[group] else nets[0]
    for group, strap in recipe["straps"].items():
        if strap not in netlist.wires:
            continue
        nets = set(netlist.wires[strap][0])
        ports = {bank[port] for port in group.split()}
        if len(ports) != 1 or nets != ports | {netlist.ground}:
            problems.append(f"{stage} {strap}: joins {' and '.join(sorted(nets))}, not port {group} and ground")

    node_nets = {recipe["axis"][0]: netlist.pins[0], recipe["axis"][-1]: netlist.pins[1]}
    for node, ports in recipe.get("nodes", {}).items():
        for port in ports:
            if port in far and node_nets.setdefault(node, far[port]) != far[port]:
                problems.append(f"{stage} {recipe['leads'][port]}: joins {far[port]}, node {node} is {node_nets[node]}")

    def expected(end):
        kind, name = end_kind(end, recipe, stage)
        if kind == "ground":
            return netlist.ground
        if kind == "port":
            return far.get(name)
        return node_nets.get(name)

    for coil, (first, second, _) in recipe["coils"].items():
        nets = netlist.coils[coil][0]
        wanted = [expected(first), expected(second)]
        for k, end in enumerate((first, second)):
            if wanted[k] is None and end.startswith("node"):
                other = nets[1] if wanted[1 - k] == nets[0] else nets[0]
                node_nets[end.split()[1]] = other
                wanted[k] = other
        if None in wanted:
            continue
        if sorted(wanted) != sorted(nets):
            problems.append(f"{stage} {coil}: joins {' and '.join(nets)}, the floorplan {first} ({wanted[0]}) "
                            f"and {second} ({wanted[1]})")
    return problems


# TABLE

def junction_lengths(plan):
    """Trace of each junction between its coil terminals: its stretch of the axis, risers and taps."""
    lengths = {}
    for node, (low, high) in plan.spans.items():
        lengths[node] = high - low
    for node, segments in plan.traces.items():
        lengths[node] = lengths.get(node, 0.0) + sum(abs(ax - bx) + abs(ay - by) for (ax, ay), (bx, by) in segments)
    return lengths


def table(shifter):
    lines = []
    bank_area = 0.0
    for plan in shifter.stages:
        x1, y1, x2, y2 = plan.bounds()
        bank_area += plan.bank.area
        bx1, by1, bx2, by2 = plan.bank.box
        lines.append(f"{plan.name.upper()}  {plan.bank.name} {bx2 - bx1:.1f} x {by2 - by1:.1f} um, "
                     f"stage {x2 - x1:.1f} x {y2 - y1:.1f} um with keep-outs")
        lines.append(f"  {'wire':<14}{'kind':<7}{'from':<16}{'to':<16}{'in bank':>9}{'outside':>9}{'length':>9}")
        for wire in plan.wires.values():
            lines.append(f"  {wire.name:<14}{wire.kind:<7}{wire.port:<16}{wire.joins:<16}"
                         f"{wire.inside:>9.1f}{wire.outside:>9.1f}{wire.length:>9.1f}")
        lines.append(f"  {'coil':<14}{'L (pH)':>9}{'diameter (um)':>15}{'outer (um)':>12}")
        for loop in plan.loops.values():
            lines.append(f"  {loop.name:<14}{loop.inductance:>9.1f}{2 * loop.radius:>15.1f}{2 * loop.outer:>12.1f}")
        spans = [f"{node} {length:.1f}" for node, length in junction_lengths(plan).items() if length > 0.05]
        if spans:
            lines.append(f"  junction traces between coil terminals (um): {', '.join(spans)}")
        lines.append("")
    lines.append("LINES")
    for line in shifter.lines:
        first, second = line["between"]
        text = f"  {line['name']:<8}{first} to {second}: {line['length']:g} um in the top level"
        if line["least"]:
            text += f", least that fits {line['least']:g} um"
            if line["least"] > line["length"]:
                text += ", drawn at that length"
        lines.append(text)
    lines.append("")
    x1, y1, x2, y2 = shifter.envelope
    lines.append("AREA")
    lines.append(f"  shifter {x2 - x1:.0f} x {y2 - y1:.0f} um = {shifter.area / 1e6:.4f} mm2, "
                 f"with {PLANE_MARGIN_UM:g} um of ground plane beyond every keep-out")
    lines.append(f"  banks {bank_area:.0f} um2 in all")
    if shifter.notes:
        lines.append("")
        lines.append("NOTES")
        lines += [f"  {note}" for note in shifter.notes]
    return "\n".join(lines)


# PICTURE

def draw(shifter, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import PathPatch, Polygon, Rectangle, Wedge
    from matplotlib.path import Path as Outline
    from PIL import Image

    x1, y1, x2, y2 = shifter.envelope
    width = 22.0
    figure, axes = plt.subplots(figsize=(width, max(2.5, width * (y2 - y1) / (x2 - x1) + 0.6)))
    axes.set_aspect("equal")
    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    axes.axis("off")

    # GROUND PLANE
    plane = plane_region(shifter.envelope, list(zip(shifter.stages, shifter.offsets)))
    vertices, codes = [], []
    for polygon in plane.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(k)) for k in range(polygon.holes())]
        for points in contours:
            vertices += [(p.x * DBU_UM, p.y * DBU_UM) for p in points] + [(0, 0)]
            codes += [Outline.MOVETO] + [Outline.LINETO] * (len(points) - 1) + [Outline.CLOSEPOLY]
    if vertices:
        axes.add_patch(PathPatch(Outline(vertices, codes), facecolor="#d9d9d9", edgecolor="none"))

    # LINES
    for line in shifter.lines:
        axes.add_patch(Rectangle((line["start"], -BAND_UM), line["drawn"], LINE_WIDTH_UM, color="#b8860b"))
        label = f"{line['name']} {line['drawn']:g} um"
        if line["drawn"] != line["length"]:
            label += f"\n({line['length']:g} in the netlist)"
        axes.text(line["start"] + line["drawn"] / 2, -BAND_UM - 2, label, ha="center", va="top", fontsize=6)

    for plan, dx in zip(shifter.stages, shifter.offsets):
        # JUNCTIONS AND LEADS
        for low, high in plan.spans.values():
            axes.add_patch(Rectangle((low + dx - LEAD_WIDTH_UM / 2, -BAND_UM), high - low + LEAD_WIDTH_UM,
                                     LINE_WIDTH_UM, color="#b8860b"))
        for segments in plan.traces.values():
            for (ax, ay), (bx, by) in segments:
                axes.plot([ax + dx, bx + dx], [ay, by], color="#b8860b", linewidth=1.2, solid_capstyle="butt")
        for wire in plan.wires.values():
            colour = "#1f5fbf" if wire.kind == "lead" else "#2e8b57"
            xs, ys = zip(*wire.path)
            axes.plot([x + dx for x in xs], ys, color=colour, linewidth=1.0)

        # BANK
        bx1, by1, bx2, by2 = plan.bank.box
        axes.add_patch(Rectangle((bx1 + dx, by1), bx2 - bx1, by2 - by1, facecolor="#e8a0a0", edgecolor="#802020",
                                 linewidth=0.6))
        axes.text((bx1 + bx2) / 2 + dx, (by1 + by2) / 2, plan.bank.name, ha="center", va="center", fontsize=5)
        axes.text(dx, y2 - 18, plan.name, ha="center", va="top", fontsize=8)

        # LOOPS
        for loop in plan.loops.values():
            centre = (loop.x + dx, loop.y)
            angle = math.degrees(math.atan2(loop.facing[1], loop.facing[0]))
            gap = math.degrees(2 * math.asin(min(1.0, ARM_OFFSET_UM / loop.radius)))
            axes.add_patch(Wedge(centre, loop.outer, angle + gap / 2, angle - gap / 2 + 360, width=RING_WIDTH_UM,
                                 color="#b8860b"))
            fx, fy = loop.facing
            for tx, ty in loop.terminals:
                across = (tx - loop.x) * -fy + (ty - loop.y) * fx
                start = math.sqrt(max(loop.radius ** 2 - across ** 2, 0.0))
                sx, sy = loop.x + fx * start - fy * across, loop.y + fy * start + fx * across
                axes.plot([sx + dx, tx + dx], [sy, ty], color="#b8860b", linewidth=1.0)
            axes.text(*centre, f"{loop.inductance:.0f} pH", ha="center", va="center", fontsize=5)

    # SCALE BAR
    bar = 100.0
    axes.add_patch(Rectangle((x1 + 15, y1 + 12), bar, 3, color="black"))
    axes.text(x1 + 15 + bar / 2, y1 + 18, f"{bar:g} um", ha="center", va="bottom", fontsize=7)
    axes.set_title(f"Floorplan, {x2 - x1:.0f} x {y2 - y1:.0f} um", fontsize=9)

    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png", bbox_inches="tight")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(path, optimize=True)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m islaps.floorplan",
                                     description="Floorplan of the shifter and the lengths of its leads and straps.")
    parser.add_argument("--circuits", default="circuits", help="folder of the stage netlists")
    parser.add_argument("--banks", default="circuits", help="folder of the bank netlists")
    parser.add_argument("--top", default="circuits/islaps.sp", help="top level with the lines")
    parser.add_argument("--layout", default="build/layout", help="folder of the bank GDS files")
    parser.add_argument("--table", action="store_true", help="print the table")
    parser.add_argument("--check", action="store_true", help="compare the wire lengths of the netlists")
    parser.add_argument("--png", metavar="PATH", help="draw the floorplan")
    options = parser.parse_args(argv)
    if not (options.table or options.check or options.png):
        parser.error("give --table, --check or --png")

    try:
        shifter, netlists = plan_shifter(options.circuits, options.banks, options.top, options.layout)
        if options.table:
            print(table(shifter))
        if options.png:
            draw(shifter, options.png)
        if options.check:
            problems = compare(shifter, netlists)
            for problem in problems:
                print(problem)
            if problems:
                print(f"FLOORPLAN CHECK FAILED: {len(problems)} differences")
                return 1
            count = sum(len(plan.wires) for plan in shifter.stages)
            print(f"floorplan check passed: {count} wires within 1 um")
    except (FloorplanError, BadResult, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
