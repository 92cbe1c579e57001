import argparse
import io
import math
import re
import sys
from collections import namedtuple
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
from scipy.optimize import brentq


class FloorplanError(Exception):
    pass


# PLACEMENT
# Written by hand, in um, with the RF path running towards +x. Each stage has an origin on the
# shifter, from which its own points are taken, and the top level has rf_in, rf_out and waypoints.
#   bank       (x, y, rotation) of the outline's centre, the rotation counterclockwise in degrees,
#              with "mirror" added to flip the GDS about its horizontal centre line first
#   loops      (x, y, facing) of each coil's centre, the facing in degrees from +x towards the
#              terminals. Seen along the facing, pin a is on the left and pin b on the right,
#              unless "swap" is added
#   junctions  points by netlist node
#   waypoints  corners of a wire or line that does not run straight, from its first node (a strap
#              from its bank port)
PLACEMENT = {
    "stage180": {
        "origin": (110.8, 0.0),
        "bank": (0.00, -0.10, 0),
        "loops": {
            "Xport_in":  (-74.4, -44.5, 48),
            "Xport_out": (79.0, -53.5, 131, "swap"),
            "Xlow":      (-1.1, -59.0, 87),
            "Xhigh1":    (-27.2, 49.4, -67),
            "Xhigh2":    (39.7, 47.7, -127, "swap"),
        },
        "junctions": {"in": (-40.2, 2.7), "out": (41.1, -0.6)},
    },
    "stage11": {
        "origin": (312.6, -0.6),
        "bank": (0.00, -22.03, 0),
        "loops": {
            "XLs1": (0.0, 49.6, -90, "swap"),
            "XLd1": (-44.4, -74.3, 43),
            "XLd2": (44.3, -74.4, 126),
        },
        "junctions": {"in": (-74.6, 0.0), "j1": (-7.9, 0.0), "j2": (7.9, 0.0), "out": (74.6, 0.0)},
    },
    "stage45": {
        "origin": (509.8, 27.1),
        "bank": (0.00, -21.53, 0),
        "loops": {
            "XLo1": (-90.3, 18.9, -35, "swap"),
            "XLo2": (90.0, 18.0, -145, "swap"),
            "XLs1": (-44.9, 83.0, -68, "swap"),
            "XLs2": (45.8, 83.1, -112, "swap"),
            "XLd1": (-74.9, -80.1, 33),
            "XLd2": (-0.1, -98.4, 84),
            "XLd3": (74.9, -80.9, 135),
        },
        "junctions": {"in": (-55.5, -27.7), "out": (55.1, -28.5), "j1": (-36.9, 4.4), "j2": (0.2, 18.3), "j3": (37.0, 4.3)},
    },
    "stage22": {
        "origin": (729.7, 6.6),
        "bank": (0.00, -21.53, 0),
        "loops": {
            "XLo1": (-63.2, 39.0, -49, "swap"),
            "XLo2": (69.6, 20.6, -134, "swap"),
            "XLd1": (-54.9, -62.2, 26),
            "XLd2": (24.2, -78.7, 101),
            "XLs1": (8.4, 66.5, -92, "swap"),
        },
        "junctions": {"in": (-31.2, -8.0), "out": (37.7, -26.5), "j1": (-16.8, 7.4), "j2": (24.4, 0.6)},
    },
    "stage90": {
        "origin": (865.2, -19.3),
        "bank": (0.00, -25.98, 0),
        "loops": {
            "Xseries":    (-0.1, 40.3, -85, "swap"),
            "Xshunt_in":  (-45.4, -41.2, 36),
            "Xshunt_out": (52.3, -38.1, 144, "swap"),
            "Xdrain_in":  (-15.7, -82.1, 71),
            "Xdrain_out": (30.9, -83.8, 121, "swap"),
        },
        "junctions": {"in": (-14.7, -0.6), "out": (20.6, 2.2), "tj_in": (-11.4, -34.6), "tj_out": (16.7, -38.2)},
    },
    "top": {
        "rf_in": (20.6, 2.7),
        "rf_out": (935.8, -17.1),
        "waypoints": {
        },
    },
}


# PHYSICAL RULES
MU0_PH_PER_UM = 1.2566
SECTION_RADIUS_UM = 1.34  # equivalent radius of a 3 x 3 um TopMetal2 section
FIXED_POINT_START_UM = 50.0
FIXED_POINT_STEPS = 8
RING_WIDTH_UM = 3.0
STUB_PITCH_UM = 9.0  # 3 um stubs, 6 um apart
KEEPOUT_UM = 10.0
RING_GAP_UM = 10.0
LINE_WIDTH_UM = 17.4  # 50 ohm on TopMetal2 over the Metal1 plane, as circuits/line.sp
TRACE_WIDTH_UM = 3.0
PLANE_MARGIN_UM = 10.0
TOLERANCE_UM = 1.0


# LOOP RADIUS

def loop_inductance_ph(radius_um):
    return MU0_PH_PER_UM * radius_um * (math.log(8 * radius_um / SECTION_RADIUS_UM) - 2)


def loop_radius_um(inductance_ph):
    """Radius of the one-turn loop of the given inductance, by root finding."""
    if not inductance_ph > 0:
        raise FloorplanError(f"a loop needs a positive inductance, got {inductance_ph} pH")
    largest = smallest = SECTION_RADIUS_UM * math.e ** 2 / 8
    while loop_inductance_ph(largest) < inductance_ph:
        largest *= 2
    return brentq(lambda radius: loop_inductance_ph(radius) - inductance_ph, smallest, largest, xtol=1e-9)


def fixed_point_radius_um(inductance_ph, steps=FIXED_POINT_STEPS):
    """The same radius by the parameter chain of circuits/coil.sp, which the floorplan draws."""
    if not inductance_ph > 0:
        raise FloorplanError(f"a loop needs a positive inductance, got {inductance_ph} pH")
    radius = FIXED_POINT_START_UM
    for _ in range(steps):
        radius = inductance_ph / (MU0_PH_PER_UM * max(math.log(8 * radius / SECTION_RADIUS_UM) - 2, 0.5))
    return radius


# NETLISTS
Instance = namedtuple("Instance", "name nodes cell parameters")
Cell = namedtuple("Cell", "name pins instances")
StageNetlist = namedtuple("StageNetlist", "name path pins ground bank coils wires")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def cell_of(path, name):
    """One subcircuit of a SPICE file, continuations joined and comments dropped."""
    if not Path(path).is_file():
        raise FloorplanError(f"{path}: no such netlist")
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0].strip()
        if text.startswith("+") and not lines:
            raise FloorplanError(f"{path}: continuation before any line")
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    cells, current = {}, None
    for line in lines:
        words = re.findall(r"\S+=\{[^}]*\}|\S+", line)
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0].lower() == ".subckt":
            current = cells[words[1]] = Cell(words[1], nodes[1:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0].lower().startswith("x"):
            if not nodes:
                raise FloorplanError(f"{path}: {words[0]} names no cell")
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current.instances.append(Instance(words[0], nodes[:-1], nodes[-1], parameters))
    if name not in cells:
        raise FloorplanError(f"{path}: no subcircuit {name}")
    return cells[name]


def inductance_ph(text, where):
    match = re.fullmatch(r"\{?\s*([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?h?\s*\}?", text.strip().lower())
    if not match:
        raise FloorplanError(f"{where}: cannot read an inductance from l={text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0) / 1e-12


def written_length(instance, where):
    """Length in um and whether it is written as N*strap."""
    if "length" not in instance.parameters:
        raise FloorplanError(f"{where}: {instance.name} has no length=")
    match = re.fullmatch(r"\{?\s*([0-9]*\.?[0-9]+)\s*(\*\s*strap\s*)?\}?", instance.parameters["length"].strip())
    if not match:
        raise FloorplanError(f"{where}: {instance.name} has no number in length={instance.parameters['length']}")
    return float(match[1]), match[2] is not None


def read_stage(folder, stage):
    """Bank, coils and wires of one stage, coils and wires with three pins (a b vss)."""
    path = Path(folder) / f"{stage}.sp"
    cell = cell_of(path, stage)
    coils, wires, banks, grounds = {}, {}, [], set()
    for instance in cell.instances:
        if instance.cell in ("coil", "wire"):
            if len(instance.nodes) != 3:
                raise FloorplanError(f"{path}: {instance.name} has {len(instance.nodes)} pins, "
                                     f"a {instance.cell} takes three (a b vss)")
            grounds.add(instance.nodes[2])
        if instance.cell == "coil":
            if "l" not in instance.parameters:
                raise FloorplanError(f"{path}: {instance.name} has no l=")
            coils[instance.name] = (instance.nodes[:2], inductance_ph(instance.parameters["l"], path))
        elif instance.cell == "wire":
            wires[instance.name] = (instance.nodes[:2], *written_length(instance, path))
        elif instance.cell.startswith("bank"):
            banks.append(instance)
    if len(banks) != 1 or len(grounds) != 1:
        raise FloorplanError(f"{path}: {stage} holds {len(banks)} banks and its coils and wires name "
                             f"{len(grounds)} ground nets, expected one of each")
    return StageNetlist(stage, path, cell.pins, grounds.pop(), banks[0], coils, wires)


def read_chain(top, placement):
    """Lines and stages of the RF path from rf_in to rf_out."""
    steps = {}
    for instance in cell_of(top, Path(top).stem).instances:
        if instance.cell == "line" or instance.cell.startswith("stage"):
            if instance.cell != "line" and instance.cell not in placement:
                raise FloorplanError(f"{top}: {instance.name} is a {instance.cell}, which the placement lacks")
            steps[instance.nodes[0]] = instance
    chain, node = [], "rf_in"
    while node != "rf_out":
        if node not in steps:
            raise FloorplanError(f"{top}: the RF path breaks at {node}")
        chain.append(steps.pop(node))
        node = chain[-1].nodes[1]
    kinds = [instance.cell == "line" for instance in chain]
    if not (kinds[0] and kinds[-1]) or any(a == b for a, b in zip(kinds, kinds[1:])):
        raise FloorplanError(f"{top}: the RF path must run line, stage, line and so on to a line")
    return chain


# BANKS
Bank = namedtuple("Bank", "name box ports inside")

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


def read_bank(layout_folder, bank_folder, name):
    """Outline and ports, and for every port that reaches a device the routed length inside."""
    gds = Path(layout_folder) / f"{name}.gds"
    if not gds.is_file():
        raise FloorplanError(f"{gds}: no layout, run make layout")
    netlist_path = Path(bank_folder) / f"{name}.sp"
    netlist = cell_of(netlist_path, name)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    if cell is None:
        raise FloorplanError(f"{gds}: no cell {name}")
    box = (cell.dbbox().left, cell.dbbox().bottom, cell.dbbox().right, cell.dbbox().top)

    # LABELS
    labels = {}
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                labels.setdefault(shape.dtext.string, (shape.dtext.x, shape.dtext.y))

    # DEVICE BODIES
    placed = {}
    for instance in cell.each_inst():
        if instance.property(61) is not None:
            bounds = instance.dbbox()
            placed[str(instance.property(61)).lower()] = (bounds.left, bounds.bottom, bounds.right, bounds.top)
    bodies = []
    for instance in netlist.instances:
        nets = device_nets(instance, netlist_path)
        if nets and instance.name[1:].lower() not in placed:
            raise FloorplanError(f"{gds}: no device {instance.name[1:]} of {netlist_path}")
        if nets:
            bodies.append((nets, placed[instance.name[1:].lower()]))

    # PORTS
    # A label is moved onto the nearest edge of the outline, where the port's trace leaves.
    ports, inside = {}, {}
    for pin in netlist.pins:
        if pin not in labels:
            raise FloorplanError(f"{gds}: no label for port {pin} of {name}")
        x, y = labels[pin]
        depth, point = min((x - box[0], (box[0], y)), (box[2] - x, (box[2], y)), (y - box[1], (x, box[1])),
                           (box[3] - y, (x, box[3])))
        if depth > TOLERANCE_UM:
            raise FloorplanError(f"{gds}: port {pin} of {name} lies {depth:.2f} um inside the outline")
        ports[pin] = point
        reach = [max(x1 - point[0], 0.0, point[0] - x2) + max(y1 - point[1], 0.0, point[1] - y2)
                 for nets, (x1, y1, x2, y2) in bodies if pin in nets]
        inside[pin] = min(reach) if reach else None
    return Bank(name, box, ports, inside)


# GEOMETRY

def shifted(point, origin):
    return point[0] + origin[0], point[1] + origin[1]


def path_length(points):
    return sum(math.dist(a, b) for a, b in zip(points, points[1:]))


def crossing(a, b, c, d):
    """Whether segments ab and cd cross, touching ends left out."""
    def side(p, q, r):
        return (q[0] - p[0]) * (r[1] - p[1]) - (q[1] - p[1]) * (r[0] - p[0])
    if min(math.dist(p, q) for p in (a, b) for q in (c, d)) < TOLERANCE_UM:
        return False
    return side(a, b, c) * side(a, b, d) < 0 and side(c, d, a) * side(c, d, b) < 0


def strip_distance(point, a, b, width):
    """Distance from a point to a straight strip with square ends."""
    span = math.dist(a, b)
    if span == 0:
        return math.dist(point, a)
    ux, uy = (b[0] - a[0]) / span, (b[1] - a[1]) / span
    along = (point[0] - a[0]) * ux + (point[1] - a[1]) * uy
    across = abs((point[1] - a[1]) * ux - (point[0] - a[0]) * uy)
    return math.hypot(max(-along, along - span, 0.0), max(across - width / 2, 0.0))


@dataclass
class Loop:
    stage: str
    name: str
    inductance: float
    centre: tuple
    facing: float
    swap: bool

    def __post_init__(self):
        self.radius = fixed_point_radius_um(self.inductance)
        self.outer = self.radius + RING_WIDTH_UM / 2
        self.keepout = self.outer + KEEPOUT_UM

    def terminal(self, pin, reach=None):
        """Centre of the stub of pin a or b at the keep-out edge, or at reach from the centre."""
        fx, fy = math.cos(math.radians(self.facing)), math.sin(math.radians(self.facing))
        side = (1 if (pin == "a") != self.swap else -1) * STUB_PITCH_UM / 2
        reach = self.keepout if reach is None else reach
        return self.centre[0] + reach * fx - side * fy, self.centre[1] + reach * fy + side * fx


@dataclass
class Trace:
    stage: str
    name: str
    kind: str
    ends: tuple
    source: Path
    written: float
    strap: bool = False
    inside: float = 0.0
    path: list = field(default_factory=list)

    @property
    def length(self):
        return self.inside + path_length(self.path)


@dataclass
class Stage:
    name: str
    netlist: StageNetlist
    bank: Bank
    box: tuple
    loops: dict
    things: dict

    def position(self, node):
        return self.things[node][0][1] if node in self.things else None

    def end(self, node):
        if node == self.netlist.ground:
            return "plane"
        return self.things[node][0][0] if node in self.things else f"unplaced {node}"


Shifter = namedtuple("Shifter", "stages traces envelope")


# PLACING

def entry(values, size, flag, where):
    if not isinstance(values, (tuple, list)) or len(values) < size or any(word != flag for word in values[size:]):
        raise FloorplanError(f"{where}: write {size} numbers and optionally \"{flag}\", not {values}")
    return [float(value) for value in values[:size]], flag in values[size:]


def place_stage(name, table, netlist, bank):
    """Bank and loops of one stage on the shifter, and what is placed at each node, a junction first."""
    origin = table.get("origin", (0.0, 0.0))
    (x, y, rotation), mirror = entry(table["bank"], 3, "mirror", f"{name} bank")
    if rotation % 90:
        raise FloorplanError(f"{name}: a bank turns by a multiple of 90 degrees, not {rotation}")
    outline = db.DBox(*bank.box)
    move = db.DCplxTrans(1.0, rotation, mirror, x + origin[0], y + origin[1]) * db.DCplxTrans(-outline.center().x,
                                                                                              -outline.center().y)
    outline = move * outline
    box = (outline.left, outline.bottom, outline.right, outline.top)
    ports = {pin: move * db.DPoint(*point) for pin, point in bank.ports.items()}
    loops = {}
    for coil, (_, inductance) in netlist.coils.items():
        if coil not in table["loops"]:
            raise FloorplanError(f"{name}: coil {coil} of {netlist.path} has no place in the table")
        (cx, cy, facing), swap = entry(table["loops"][coil], 3, "swap", f"{name} {coil}")
        loops[coil] = Loop(name, coil, inductance, shifted((cx, cy), origin), facing, swap)
    unknown = set(table["loops"]) - set(netlist.coils) or set(table.get("waypoints", {})) - set(netlist.wires)
    if unknown:
        raise FloorplanError(f"{name}: the table names {', '.join(sorted(unknown))}, which {netlist.path} lacks")
    if len(netlist.bank.nodes) != len(bank.ports):
        raise FloorplanError(f"{netlist.path}: {netlist.bank.name} has {len(netlist.bank.nodes)} nodes, "
                             f"{bank.name} {len(bank.ports)} ports")

    # PLACED THINGS
    nodes = {node for ends, *_ in [*netlist.coils.values(), *netlist.wires.values()] for node in ends}
    things = {}
    for node, point in table.get("junctions", {}).items():
        if node not in nodes | set(netlist.pins) | set(netlist.bank.nodes):
            raise FloorplanError(f"{name}: junction {node} is no node of {netlist.path}")
        things.setdefault(node, []).append((node, shifted(point, origin)))
    for pin, node in zip(bank.ports, netlist.bank.nodes):
        things.setdefault(node, []).append((f"port {pin}", (ports[pin].x, ports[pin].y)))
    for coil, loop in loops.items():
        for pin, node in zip("ab", netlist.coils[coil][0]):
            things.setdefault(node, []).append((f"{coil} {pin}", loop.terminal(pin)))
    things.pop(netlist.ground, None)
    return Stage(name, netlist, bank, box, loops, things)


def plane_point(point, disks):
    """Nearest point of the ground plane, straight out of the one keep-out that covers the point."""
    covering = [(centre, radius) for centre, radius in disks if math.dist(point, centre) < radius - 1e-6]
    if not covering:
        return point
    (x, y), radius = covering[0]
    span = math.dist(point, (x, y))
    if len(covering) > 1 or span == 0:
        raise FloorplanError(f"({point[0]:.1f}, {point[1]:.1f}) lies under {len(covering)} keep-outs, route the "
                             f"strap out of them with waypoints")
    return x + (point[0] - x) * radius / span, y + (point[1] - y) * radius / span


def route(stage, name, waypoints, disks):
    """A wire runs straight between its nodes or through its waypoints, a strap on to the plane."""
    (a, b), written, strap = stage.netlist.wires[name]
    ends = [node for node in (a, b) if node != stage.netlist.ground]
    ports = [what[5:] for node in ends for what, _ in stage.things.get(node, []) if what.startswith("port ")]
    coil_ends = [node for node in ends if any(what.startswith("X") for what, _ in stage.things.get(node, []))]
    kind = "strap" if len(ends) == 1 else "lead" if ports else "junction trace" if coil_ends else "arm"
    trace = Trace(stage.name, name, kind, (stage.end(a), stage.end(b)), stage.netlist.path, written, strap)
    if not ends or any(stage.position(node) is None for node in ends):
        return trace
    trace.path = [stage.position(ends[0]), *waypoints]
    trace.path.append(plane_point(trace.path[-1], disks) if kind == "strap" else stage.position(ends[1]))
    for port in ports:
        if stage.bank.inside[port] is None:
            raise FloorplanError(f"{stage.name}: {name} leaves port {port} of {stage.bank.name}, "
                                 f"which reaches no transistor or MIM")
        trace.inside += stage.bank.inside[port]
    return trace


def plan_shifter(circuits, banks_folder, top, layout, placement=None):
    placement = PLACEMENT if placement is None else placement
    if "top" not in placement:
        raise FloorplanError("the placement has no top level")
    chain = read_chain(top, placement)
    banks, stages = {}, []
    for instance in chain[1::2]:
        netlist = read_stage(circuits, instance.cell)
        if netlist.bank.cell not in banks:
            banks[netlist.bank.cell] = read_bank(layout, banks_folder, netlist.bank.cell)
        stages.append(place_stage(instance.cell, placement[instance.cell], netlist, banks[netlist.bank.cell]))
    disks = [(loop.centre, loop.keepout) for stage in stages for loop in stage.loops.values()]
    traces = []
    for stage in stages:
        origin, waypoints = placement[stage.name].get("origin", (0.0, 0.0)), placement[stage.name].get("waypoints", {})
        for name in stage.netlist.wires:
            traces.append(route(stage, name, [shifted(point, origin) for point in waypoints.get(name, [])], disks))

    # LINES
    ends = [("rf_in", placement["top"]["rf_in"])]
    for stage in stages:
        ends += [(f"{'' if stage.position(pin) else 'unplaced '}{stage.name} {pin}", stage.position(pin))
                 for pin in stage.netlist.pins[:2]]
    ends.append(("rf_out", placement["top"]["rf_out"]))
    for line, (start, start_at), (end, end_at) in zip(chain[::2], ends[::2], ends[1::2]):
        trace = Trace("top", line.name, "line", (start, end), Path(top), written_length(line, top)[0])
        if start_at is not None and end_at is not None:
            trace.path = [start_at, *placement["top"].get("waypoints", {}).get(line.name, []), end_at]
        traces.append(trace)

    # ENVELOPE
    reach = list(disks)
    reach += [(corner, 0.0) for stage in stages for corner in (stage.box[:2], stage.box[2:])]
    reach += [(point, LINE_WIDTH_UM / 2 if trace.kind == "line" else 0.0) for trace in traces for point in trace.path]
    margin = PLANE_MARGIN_UM
    envelope = (min(x - r for (x, _), r in reach) - margin, min(y - r for (_, y), r in reach) - margin,
                max(x + r for (x, _), r in reach) + margin, max(y + r for (_, y), r in reach) + margin)
    return Shifter(stages, traces, envelope)


# CHECK

def check(shifter, tolerance=TOLERANCE_UM):
    """Every difference between the floorplan and the netlists, and every overlap."""
    problems = []
    for stage in shifter.stages:
        wired = {node for ends, *_ in stage.netlist.wires.values() for node in ends} | set(stage.netlist.pins)
        for node, ((reference, point), *others) in stage.things.items():
            for what, other in others:
                if math.dist(point, other) > tolerance:
                    problems.append(f"{stage.name} node {node}: {what} lies {math.dist(point, other):.1f} um from "
                                    f"{reference} in the floorplan, 0 um in {stage.netlist.path}, which has no wire "
                                    f"between them")
            if not others and node not in wired:
                problems.append(f"{stage.name} node {node}: {reference} joins nothing in {stage.netlist.path}, "
                                f"no wire of any length")
    for trace in shifter.traces:
        where = f"{trace.stage} {trace.name}: {trace.written:g} um in {trace.source}"
        if not trace.path:
            problems.append(f"{where}, no length in the floorplan between {trace.ends[0]} and {trace.ends[1]}")
        elif abs(trace.written - trace.length) > tolerance:
            problems.append(f"{where}, {trace.length:.1f} um in the floorplan from {trace.ends[0]} to "
                            f"{trace.ends[1]} ({trace.written - trace.length:+.1f} um)")
        if trace.kind != "line" and trace.strap != (trace.kind == "strap"):
            problems.append(f"{where} written as {'N*strap' if trace.strap else 'a number'}, a {trace.kind} of "
                            f"{trace.length:.1f} um in the floorplan")

    # OVERLAPS
    loops = [loop for stage in shifter.stages for loop in stage.loops.values()]
    lines = [trace for trace in shifter.traces if trace.kind == "line"]
    for k, loop in enumerate(loops):
        where = f"{loop.stage} {loop.name}"
        for other in loops[k + 1:]:
            gap = math.dist(loop.centre, other.centre) - loop.outer - other.outer
            if gap < RING_GAP_UM - 1e-6:
                problems.append(f"{where} and {other.stage} {other.name}: rings {gap:.1f} um apart, "
                                f"at least {RING_GAP_UM:g} um")
        for stage in shifter.stages:
            (x, y), (x1, y1, x2, y2) = loop.centre, stage.box
            apart = math.hypot(max(x1 - x, 0.0, x - x2), max(y1 - y, 0.0, y - y2))
            if apart < loop.keepout - 1e-6:
                problems.append(f"{where}: {stage.bank.name} of {stage.name} {apart:.1f} um from the centre, "
                                f"inside the keep-out of {loop.keepout:.1f} um")
        for line in lines:
            apart = min([strip_distance(loop.centre, a, b, LINE_WIDTH_UM) for a, b in zip(line.path, line.path[1:])],
                        default=math.inf)
            if apart < loop.keepout - 1e-6:
                problems.append(f"{where}: {line.name} {apart:.1f} um from the centre, inside the keep-out of "
                                f"{loop.keepout:.1f} um")

    # CROSSINGS
    # Leads, straps and traces share TopMetal1 and lines run on TopMetal2 over the same plane, so
    # none may cross a line, another wire or the ring of a loop that it does not end on.
    wires = [trace for trace in shifter.traces if trace.kind != "line" and trace.path]
    for k, trace in enumerate(wires):
        segments = list(zip(trace.path, trace.path[1:]))
        others = [other for other in lines + wires[k + 1:] if other.stage in (trace.stage, "top")]
        for other in others:
            if any(crossing(a, b, c, d) for a, b in segments for c, d in zip(other.path, other.path[1:])):
                problems.append(f"{trace.stage} {trace.name} crosses {other.name}")
        for loop in loops:
            own = any(loop.name in end for end in trace.ends) and loop.stage == trace.stage
            apart = min(strip_distance(loop.centre, a, b, TRACE_WIDTH_UM) for a, b in segments)
            if not own and apart < loop.outer:
                problems.append(f"{trace.stage} {trace.name} runs over {loop.stage} {loop.name}")
    return problems


# TABLE

def table(shifter):
    text, bank_area = [], 0.0
    width = max(len(trace.name) for trace in shifter.traces) + 2
    for stage in shifter.stages:
        x1, y1, x2, y2 = stage.bank.box
        bank_area += (x2 - x1) * (y2 - y1)
        text += [f"{stage.name.upper()}  {stage.bank.name} {x2 - x1:.1f} x {y2 - y1:.1f} um",
                 f"  {'wire':<{width}}{'kind':<16}{'from':<14}{'to':<14}{'in bank':>8}{'length':>8}{'netlist':>9}"]
        for trace in (trace for trace in shifter.traces if trace.stage == stage.name):
            length = f"{trace.length:8.1f}" if trace.path else f"{'-':>8}"
            text.append(f"  {trace.name:<{width}}{trace.kind:<16}{trace.ends[0]:<14}{trace.ends[1]:<14}"
                        f"{trace.inside:8.1f}{length}{trace.written:9g}")
        text.append(f"  {'loop':<{width}}{'L (pH)':>8}{'diameter':>10}{'x':>9}{'y':>9}{'facing':>8}")
        for loop in stage.loops.values():
            text.append(f"  {loop.name:<{width}}{loop.inductance:8.1f}{2 * loop.radius:10.1f}{loop.centre[0]:9.1f}"
                        f"{loop.centre[1]:9.1f}{loop.facing:8g}")
        text.append("")
    text.append("LINES")
    for line in (trace for trace in shifter.traces if trace.kind == "line"):
        drawn = f"{line.length:.1f} um drawn" if line.path else "not drawn"
        text.append(f"  {line.name:<8}{line.ends[0]} to {line.ends[1]}: {line.written:g} um in the top level, {drawn}")
    x1, y1, x2, y2 = shifter.envelope
    text += ["", "AREA", f"  shifter {x2 - x1:.0f} x {y2 - y1:.0f} um = {(x2 - x1) * (y2 - y1) / 1e6:.4f} mm2, "
             f"with {PLANE_MARGIN_UM:g} um of ground plane beyond every keep-out"]
    junctions = [trace for trace in shifter.traces if trace.kind == "junction trace" and trace.path]
    if junctions:
        longest = max(junctions, key=lambda trace: trace.length)
        text.append(f"  longest junction trace {longest.length:.1f} um, {longest.name} of {longest.stage}")
    text.append(f"  banks {bank_area:.0f} um2 in all")
    return "\n".join(text)


# PICTURE

def draw(shifter, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Circle, Rectangle, Wedge
    from PIL import Image

    metal = "#b8860b"
    colours = {"line": metal, "lead": "#1f5fbf", "strap": "#2e8b57", "junction trace": "#c0392b", "arm": "#8e44ad"}
    x1, y1, x2, y2 = shifter.envelope
    figure, axes = plt.subplots(figsize=(16.0, max(2.5, 16.0 * (y2 - y1) / (x2 - x1) + 0.6)), dpi=100)
    axes.set(xlim=(x1, x2), ylim=(y1, y2), aspect="equal")
    axes.axis("off")
    axes.set_title(f"Floorplan, {x2 - x1:.0f} x {y2 - y1:.0f} um", fontsize=9)

    # Widths of lines and traces are drawn to scale, in points per micrometre of the finished axes.
    figure.canvas.draw()
    scale = (axes.transData.transform((1.0, 0.0)) - axes.transData.transform((0.0, 0.0)))[0] * 72 / figure.dpi

    def wire(points, width, colour):
        axes.plot(*zip(*points), color=colour, linewidth=width * scale, solid_capstyle="butt", zorder=4)

    # PLANE AND BANKS
    axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, facecolor="#d9d9d9", edgecolor="none", zorder=0))
    loops = [loop for stage in shifter.stages for loop in stage.loops.values()]
    for loop in loops:
        axes.add_patch(Circle(loop.centre, loop.keepout, facecolor="white", edgecolor="none", zorder=1))
    for stage in shifter.stages:
        bx1, by1, bx2, by2 = stage.box
        axes.add_patch(Rectangle((bx1, by1), bx2 - bx1, by2 - by1, facecolor="#e8a0a0", edgecolor="#802020",
                                 linewidth=0.6, zorder=5))
        axes.text((bx1 + bx2) / 2, (by1 + by2) / 2, stage.bank.name, ha="center", va="center", fontsize=4, zorder=6)
        top = max([by2] + [loop.centre[1] + loop.keepout for loop in stage.loops.values()])
        axes.text((bx1 + bx2) / 2, top, stage.name, ha="center", va="bottom", fontsize=8)

    # LOOPS
    for loop in loops:
        gap = math.degrees(math.asin(min(1.0, STUB_PITCH_UM / 2 / loop.radius)))
        axes.add_patch(Wedge(loop.centre, loop.outer, loop.facing + gap, loop.facing - gap + 360,
                             width=RING_WIDTH_UM, color=metal, zorder=3))
        ring = math.sqrt(max(loop.radius ** 2 - (STUB_PITCH_UM / 2) ** 2, 0.0))
        for pin in "ab":
            wire([loop.terminal(pin, ring), loop.terminal(pin)], RING_WIDTH_UM, metal)
        axes.text(*loop.centre, f"{loop.name}\n{loop.inductance:.0f} pH", ha="center", va="center", fontsize=4)

    # LINES AND WIRES
    for trace in shifter.traces:
        if trace.path:
            wire(trace.path, LINE_WIDTH_UM if trace.kind == "line" else TRACE_WIDTH_UM, colours[trace.kind])
        if trace.kind == "line" and trace.path:
            a, b = max(zip(trace.path, trace.path[1:]), key=lambda pair: math.dist(*pair))
            axes.text((a[0] + b[0]) / 2, (a[1] + b[1]) / 2 - LINE_WIDTH_UM, f"{trace.name} {trace.length:.0f} um",
                      ha="center", va="top", fontsize=5)

    # SCALE BAR
    axes.add_patch(Rectangle((x1 + 10, y1 + 5), 100.0, 3, color="black"))
    axes.text(x1 + 60, y1 + 10, "100 um", ha="center", va="bottom", fontsize=7)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", bbox_inches="tight")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=32).save(path, optimize=True)


# COMMAND LINE

def main(argv=None, placement=None):
    parser = argparse.ArgumentParser(prog="python -m islaps.floorplan",
                                     description="Floorplan of the shifter, checked against the netlists.")
    parser.add_argument("--circuits", default="circuits", help="folder of the stage netlists")
    parser.add_argument("--banks", default="circuits", help="folder of the bank netlists")
    parser.add_argument("--top", default="circuits/islaps.sp", help="top level with the lines")
    parser.add_argument("--layout", default="build/layout", help="folder of the bank GDS files")
    parser.add_argument("--table", action="store_true", help="print every wire, loop and line and the area")
    parser.add_argument("--check", action="store_true", help="compare the floorplan with the netlists")
    parser.add_argument("--png", metavar="PATH", help="draw the floorplan")
    options = parser.parse_args(argv)
    if not (options.table or options.check or options.png):
        parser.error("give --table, --check or --png")

    try:
        shifter = plan_shifter(options.circuits, options.banks, options.top, options.layout, placement)
        if options.table:
            print(table(shifter))
        if options.png:
            draw(shifter, options.png)
        if options.check:
            problems = check(shifter)
            for problem in problems:
                print(problem)
            if problems:
                print(f"FLOORPLAN CHECK FAILED: {len(problems)} differences")
                return 1
            print(f"floorplan check passed: {len(shifter.traces)} wires and lines within {TOLERANCE_UM:g} um")
    except (FloorplanError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
