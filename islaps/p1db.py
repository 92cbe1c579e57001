import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import figures
from .tone import content_lines, samples
from .touchstone import BadResult

TONE_HZ = 60e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
SOURCE, OUTPUT = "tone", "rf_out"
COMPRESSION_DB = 1.0
CYCLES = 12
HARMONICS = 3

# The pumped nodes settle with about 0.5 ns, so about twice the change between the last two windows
# is still to come, and this bounds the compression error at about 0.04 dB.
SETTLED_DB = 0.02
LISTED_DB = 0.01
REFERENCE_BACKOFF_DB = 10.0
POWERS_HEADER = ["index", "power_dbm", "amplitude_v", "hold_ns"]

# HIERARCHY
# The deck instantiates the top level as Xdut, with its vss on ground.
TOP_CELL = "islaps"
INSTANCE = "xdut"
SWITCH_MODEL = "sg13_lv_nmos"
GATE_RESISTOR = "rppd"
INVERTER = re.compile(r"sg13g2_inv_\d+")
BUFFER = re.compile(r"sg13g2_buf_\d+")
GROUNDS = {"0", "gnd"}


# NETLISTS

def cards(path):
    """Lower-case token lists of a SPICE file, with continuations joined and comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = re.sub(r"\{[^}]*\}", "{}", line.split("$", 1)[0]).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def read_subcircuits(folder):
    cells = {}
    for path in sorted(Path(folder).glob("*.sp")):
        name = None
        for words in cards(path):
            if words[0] == ".subckt":
                name = words[1]
                if name in cells:
                    raise BadResult(f"{path}: subcircuit {name} is defined twice")
                cells[name] = {"pins": [word for word in words[2:] if "=" not in word], "cards": []}
            elif words[0] == ".ends":
                name = None
            elif name is not None:
                cells[name]["cards"].append(words)
    return cells


def flatten(cells, cell, prefix, nets):
    """Primitive instances under cell as (path, model, nets), nets named as ngspice names them."""
    def resolve(net):
        if net in nets:
            return nets[net]
        return "0" if net in GROUNDS else prefix + net

    for words in cells[cell]["cards"]:
        if not words[0].startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        connected = [resolve(net) for net in nodes]
        if model in cells:
            pins = cells[model]["pins"]
            if len(pins) != len(connected):
                raise BadResult(f"{prefix}{words[0]}: {len(connected)} nets for the {len(pins)} pins of {model}")
            yield from flatten(cells, model, f"{prefix}{words[0]}.", dict(zip(pins, connected)))
        else:
            yield prefix + words[0], model, connected


def word_levels(primitives, word):
    """Logic level of every net that the pins and the kit's inverters and buffers drive."""
    levels = {"vdd": 1, "0": 0}
    levels.update({f"b{position}": (word >> position) & 1 for position in range(5)})
    gates = [(nets[0], nets[1], bool(INVERTER.fullmatch(model))) for _, model, nets in primitives
             if INVERTER.fullmatch(model) or BUFFER.fullmatch(model)]
    changed = True
    while changed:
        changed = False
        for output, data, inverting in gates:
            if data in levels and output not in levels:
                levels[output] = 1 - levels[data] if inverting else levels[data]
                changed = True
    return levels


def gate_level(gate, resistors, levels, switch):
    """Level that reaches a switch gate through its bias resistors."""
    seen, frontier = {gate}, [gate]
    while frontier:
        net = frontier.pop()
        if net in levels:
            return levels[net]
        for ends in resistors:
            if net in ends:
                other = ends[1] if ends[0] == net else ends[0]
                if other not in seen:
                    seen.add(other)
                    frontier.append(other)
    raise BadResult(f"{switch}: no control level reaches its gate {gate}")


def switches(folder, word):
    """Every bank switch of the top level in the word, as (path, on, drain, source)."""
    cells = read_subcircuits(folder)
    if TOP_CELL not in cells:
        raise BadResult(f"{folder}: no subcircuit {TOP_CELL}")
    pins = cells[TOP_CELL]["pins"]
    primitives = list(flatten(cells, TOP_CELL, f"{INSTANCE}.",
                              {pin: "0" if pin == "vss" else pin for pin in pins}))
    levels = word_levels(primitives, word)
    resistors = [tuple(nets[:2]) for _, model, nets in primitives if model == GATE_RESISTOR]
    found = []
    for path, model, nets in primitives:
        if model == SWITCH_MODEL:
            drain, gate, source = nets[:3]
            found.append((path, gate_level(gate, resistors, levels, path) == 1, drain, source))
    if not found:
        raise BadResult(f"{folder}: no {SWITCH_MODEL} switch under {TOP_CELL}")
    return found


def off_switch_terminals(folder, word):
    """Drain and source nets of the switches that are off in the word, ground left out."""
    terminals = []
    for _, on, drain, source in switches(folder, word):
        if not on:
            terminals += [net for net in (drain, source) if net != "0" and net not in terminals]
    return terminals


# DECK OUTPUT

def read_powers(path):
    """The word, and per power step its index, available power, source amplitude and hold, every planned step present."""
    path = Path(path)
    if not path.is_file():
        raise BadResult(f"{path}: no such file")
    lines = content_lines(path)
    if not lines or len(lines[0][1]) != 2 or lines[0][1][0] != "word" or not lines[0][1][1].isdigit():
        raise BadResult(f"{path}: first line is not 'word N'")
    word = int(lines[0][1][1])
    try:
        if len(lines) < 3 or lines[1][1][0] != "powers":
            raise ValueError
        planned = [float(field) for field in lines[1][1][1:]]
    except ValueError:
        raise BadResult(f"{path}: second line is not 'powers' and the planned powers in dBm") from None
    if len(planned) < 3:
        raise BadResult(f"{path}: {len(planned)} powers planned, at least a reference and two more are needed")
    if np.any(np.diff(planned) <= 0):
        raise BadResult(f"{path}: powers {' '.join(f'{power:g}' for power in planned)} dBm do not rise")
    if lines[2][1] != POWERS_HEADER:
        raise BadResult(f"{path}: third line is not '{' '.join(POWERS_HEADER)}'")

    rows = []
    for number, fields in lines[3:]:
        if len(fields) != len(POWERS_HEADER):
            raise BadResult(f"{path}:{number}: expected {len(POWERS_HEADER)} fields, found {len(fields)}")
        try:
            row = (int(fields[0]), *map(float, fields[1:]))
        except ValueError:
            raise BadResult(f"{path}:{number}: not a row of numbers: {' '.join(fields)[:60]}") from None
        if not np.all(np.isfinite(row)):
            raise BadResult(f"{path}:{number}: {' '.join(fields)}")
        rows.append(row)
    if [row[0] for row in rows] != list(range(len(rows))):
        raise BadResult(f"{path}: indices {' '.join(str(row[0]) for row in rows)}, expected 0 upwards")
    if len(rows) != len(planned):
        raise BadResult(f"{path}: {len(rows)} of the {len(planned)} planned power steps were run")
    for number, row in enumerate(rows):
        if row[1] != planned[number]:
            raise BadResult(f"{path}: step {number} was run at {row[1]:g} dBm, {planned[number]:g} was planned")
    return word, rows


def read_wave(path, hold):
    """Time and the named columns of one wrdata file, which must reach the end of its hold."""
    path = Path(path)
    if not path.is_file():
        raise BadResult(f"{path}: no such file")
    lines = content_lines(path)
    names = lines[0][1] if lines else []
    if not names or names[0] != "time":
        raise BadResult(f"{path}: first line is not a header that starts with time")
    data = samples(path, lines[1:], len(names))
    time = data[:, 0]
    if time[-1] < hold * (1 - 1e-6):
        raise BadResult(f"{path}: ends at {time[-1] * 1e9:.4f} ns, before its hold of {hold * 1e9:.4f} ns")

    # wrdata lists the scale again among the vectors, so a later time column is dropped.
    columns = {}
    for index, name in enumerate(names[1:], 1):
        if name == "time":
            continue
        if name in columns:
            raise BadResult(f"{path}: column {name} appears twice")
        columns[name] = data[:, index]
    for name in (SOURCE, OUTPUT):
        if name not in columns:
            raise BadResult(f"{path}: no column {name}")
    return time, columns


# FIGURES

def amplitude(time, signal, frequency=TONE_HZ, harmonics=HARMONICS):
    """Peak amplitude of the fundamental, fitted by least squares with an offset and the low harmonics."""
    if len(time) < 4 * harmonics:
        raise BadResult(f"{len(time)} samples are too few to fit a tone")
    angle = 2 * np.pi * frequency * np.asarray(time)
    basis = [np.ones_like(angle)]
    for order in range(1, harmonics + 1):
        basis += [np.cos(order * angle), np.sin(order * angle)]
    (_, in_phase, quadrature, *_), *_ = np.linalg.lstsq(np.column_stack(basis), signal, rcond=None)
    return float(np.hypot(in_phase, quadrature))


def windows(time, cycles=CYCLES, frequency=TONE_HZ):
    """Masks of the last window of whole periods and of the one before it, ending at the last whole period."""
    period = 1 / frequency
    end = np.floor(time[-1] / period + 1e-6) * period
    margin = period * 1e-3
    last = (time >= end - cycles * period - margin) & (time < end - margin)
    before = (time >= end - 2 * cycles * period - margin) & (time < end - cycles * period - margin)
    if time[0] > end - 2 * cycles * period + margin:
        raise BadResult(f"the wave starts at {time[0] * 1e9:.4f} ns, too late for two windows of {cycles} periods")
    return last, before


def available_dbm(source_amplitude):
    return 10 * np.log10(source_amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3)


def output_dbm(output_amplitude):
    return 10 * np.log10(output_amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)


def step_figures(time, columns, listed_dbm):
    """Available power, gain, settling drift and window of one power step."""
    last, before = windows(time)
    powers = []
    for mask in (last, before):
        source = amplitude(time[mask], columns[SOURCE][mask])
        output = amplitude(time[mask], columns[OUTPUT][mask])
        powers.append((available_dbm(source), output_dbm(output)))
    (available, output), (_, output_before) = powers
    if abs(available - listed_dbm) > LISTED_DB:
        raise BadResult(f"the source gives {available:.3f} dBm available where {listed_dbm:g} dBm is listed")
    return {"available_dbm": available, "gain_db": output - available, "drift_db": output - output_before,
            "settled": last | before}


def crossing(powers, compressions, level=COMPRESSION_DB):
    """Input power at which compression first reaches level, interpolated between the steps around it."""
    above = np.nonzero(np.asarray(compressions) >= level)[0]
    if len(above) == 0:
        raise BadResult(f"compression reaches only {compressions[-1]:.3f} dB at the highest power, "
                        f"{powers[-1]:.2f} dBm, so the 1 dB point lies above the list and is not extrapolated")
    step = int(above[0])
    if step < 2:
        raise BadResult(f"compression is already {compressions[step]:.3f} dB at {powers[step]:.2f} dBm, the first step "
                        f"above the reference, so no step lies below the 1 dB point to interpolate from")
    low, high = powers[step - 1], powers[step]
    return low + (level - compressions[step - 1]) * (high - low) / (compressions[step] - compressions[step - 1])


def p1db_figures(word, rows, waves, terminals):
    """Figures of the run from its power table, one wave per step and the off-switch terminals of the word."""
    steps = []
    for (index, listed, _, _), (time, columns) in zip(rows, waves):
        try:
            steps.append(step_figures(time, columns, listed))
        except BadResult as error:
            raise BadResult(f"power step {index} ({listed:g} dBm): {error}") from None
    available = np.array([step["available_dbm"] for step in steps])
    gains = np.array([step["gain_db"] for step in steps])
    drifts = np.array([step["drift_db"] for step in steps])
    unsettled = np.nonzero(np.abs(drifts) > SETTLED_DB)[0]
    if len(unsettled):
        index = int(unsettled[0])
        raise BadResult(f"power step {index} ({available[index]:.2f} dBm) has not settled: its output moves "
                        f"{drifts[index]:+.4f} dB between the last two windows of {CYCLES} periods")
    compressions = gains[0] - gains
    p1db = crossing(available, compressions)
    if p1db - available[0] < REFERENCE_BACKOFF_DB:
        raise BadResult(f"the reference, {available[0]:.2f} dBm, is less than {REFERENCE_BACKOFF_DB:g} dB "
                        f"below the 1 dB point, {p1db:.2f} dBm")

    time, columns = waves[-1]
    missing = [name for name in terminals if name not in columns]
    if missing:
        raise BadResult(f"off-switch terminals not saved by the deck: {' '.join(missing)}")
    if not terminals:
        raise BadResult(f"no switch is off in word {word}")
    settled = steps[-1]["settled"]
    lows = {name: float(np.min(columns[name][settled])) for name in terminals}
    means = {name: float(np.mean(columns[name][settled])) for name in terminals}
    least = min(lows, key=lows.get)
    pumped = min(means, key=means.get)

    values = {"word": word, "p1db_dbm": float(p1db),
              "output_p1db_dbm": float(p1db + gains[0] - COMPRESSION_DB),
              "small_signal_gain_db": float(gains[0]), "highest_power_dbm": float(available[-1]),
              "compression_at_highest_db": float(compressions[-1]),
              "least_off_switch_v": lows[least], "pumped_off_switch_v": means[pumped],
              "settle_drift_db": float(np.max(np.abs(drifts)))}
    table = [(float(power), float(gain), float(compression))
             for power, gain, compression in zip(available, gains, compressions)]
    return values, table, {"least": least, "pumped": pumped}


def reduce(folder, circuits):
    folder = Path(folder)
    word, rows = read_powers(folder / "p1db_powers.txt")
    waves = [read_wave(folder / f"p1db_{index}.txt", hold * 1e-9) for index, _, _, hold in rows]
    terminals = off_switch_terminals(circuits, word)
    return p1db_figures(word, rows, waves, terminals)


def main():
    parser = argparse.ArgumentParser(description="Input 1 dB compression point from the tone steps of the P1dB bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--circuits", default="circuits", help="folder of the netlists that the deck includes")
    arguments = parser.parse_args()
    try:
        values, table, nodes = reduce(arguments.folder, arguments.circuits)
    except (BadResult, OSError) as error:
        sys.exit(f"error: {error}")
    print("power_dbm gain_db compression_db")
    for row in table:
        print("{:9.3f} {:7.3f} {:14.3f}".format(*row))
    print(f"least off-switch voltage at {nodes['least']}, most pumped mean at {nodes['pumped']}")
    figures.print_figures(values)


if __name__ == "__main__":
    main()
