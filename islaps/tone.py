import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import figures
from .touchstone import BadResult

TONE_HZ = 60e9
WEIGHTS_DEG = {1: 11.25, 2: 22.5, 4: 45.0, 8: 90.0, 16: 180.0}
SETTLED_DEG = 1.0
AC_HEADER = ["word", "phase_deg"]
OP_HEADER = ["word", "node", "volts"]

# A gate within 30 mV counts as settled. Every on-gate 30 mV short of its rail (the driver at 1.17 V
# against 1.2) moves the lag of word 31, the most sensitive, by 0.86 degree at typ in the ac run.
GATE_TOLERANCE_V = 0.030

# A fit window must be sampled 20 times a period or more. The deck's 0.5 ps limit gives that inside a tone
# window, and the free step outside does not, so a window that the tone missed is refused.
MAX_FIT_STEP = 1 / TONE_HZ / 20


def fit_phase(time, signal, frequency=TONE_HZ):
    """Phase in degrees of A cos(2 pi f t + phase) fitted by least squares, with an offset."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if len(time) < 8:
        raise BadResult(f"{len(time)} samples are too few to fit a tone")
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return float(np.degrees(np.arctan2(-quadrature, in_phase))), float(np.hypot(in_phase, quadrature))


def samples(path, lines, width):
    """Rows of finite numbers, time first and rising, from numbered lines split into fields."""
    rows = []
    for number, fields in lines:
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BadResult(f"{path}:{number}: not a row of numbers: {' '.join(fields)[:60]}") from None
        if len(values) != width or not np.all(np.isfinite(values)):
            raise BadResult(f"{path}:{number}: expected time and {width - 1} finite values, found {len(values)} numbers")
        rows.append(values)
    if not rows:
        raise BadResult(f"{path}: no samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BadResult(f"{path}: time does not rise")
    return data


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise BadResult(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    data = samples(path, lines, 2)
    return data[:, 0], data[:, 1]


def read_ac_phases(path, words):
    """Small-signal phase of each word of the sequence, in the deck's order."""
    path = Path(path)
    if not path.is_file():
        raise BadResult(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines or lines[0][1] != AC_HEADER:
        raise BadResult(f"{path}: first line is not '{' '.join(AC_HEADER)}'")
    found, phases = [], []
    for number, fields in lines[1:]:
        if len(fields) != 2:
            raise BadResult(f"{path}:{number}: expected word and phase, found {len(fields)} fields")
        try:
            word, phase = int(fields[0]), float(fields[1])
        except ValueError:
            raise BadResult(f"{path}:{number}: not a word and a phase: {' '.join(fields)[:60]}") from None
        if not np.isfinite(phase):
            raise BadResult(f"{path}:{number}: phase is {fields[1]}")
        found.append(word)
        phases.append(phase)
    if found != list(words):
        raise BadResult(f"{path}: words {' '.join(map(str, found))}, expected {' '.join(map(str, words))}")
    return np.array(phases)


def content_lines(path):
    """Numbered lines split into fields, leaving out blank lines and the comment lines (a '*' first) that head
    the file, as a generated case has."""
    lines = [(number, line.split()) for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    while lines and lines[0][1][0].startswith("*"):
        lines.pop(0)
    return lines


def read_gates(path):
    """Time and the voltage of each gate node, from a wrdata file with a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise BadResult(f"{path}: no such file")
    lines = content_lines(path)
    if not lines or lines[0][1][0] != "time" or len(lines[0][1]) < 2:
        raise BadResult(f"{path}: first line is not 'time' and the node names")
    names = lines[0][1][1:]
    if len(set(names)) != len(names):
        raise BadResult(f"{path}: a node is named twice")
    data = samples(path, lines[1:], len(names) + 1)
    return data[:, 0], names, data[:, 1:]


def read_operating_points(path, words, names):
    """Voltage of each gate node at the operating point of each word, one row per word of the sequence."""
    path = Path(path)
    if not path.is_file():
        raise BadResult(f"{path}: no such file")
    lines = content_lines(path)
    if not lines or lines[0][1] != OP_HEADER:
        raise BadResult(f"{path}: first line is not '{' '.join(OP_HEADER)}'")
    if len(lines) - 1 != len(words) * len(names):
        raise BadResult(f"{path}: {len(lines) - 1} rows, expected {len(names)} nodes for each of {len(words)} words")
    volts = np.zeros((len(words), len(names)))
    for row, (number, fields) in enumerate(lines[1:]):
        index, column = divmod(row, len(names))
        if len(fields) != 3:
            raise BadResult(f"{path}:{number}: expected word, node and volts, found {len(fields)} fields")
        try:
            word, value = int(fields[0]), float(fields[2])
        except ValueError:
            raise BadResult(f"{path}:{number}: not a word, a node and a voltage: {' '.join(fields)[:60]}") from None
        if word != words[index] or fields[1] != names[column]:
            raise BadResult(f"{path}:{number}: word {word} node {fields[1]}, expected word {words[index]} "
                            f"node {names[column]}")
        if not np.isfinite(value):
            raise BadResult(f"{path}:{number}: voltage is {fields[2]}")
        volts[index, column] = value
    return volts


def word_phases(time, signal, words, hold, cycles=10):
    """Phase of each word, fitted over its last cycles; word i is held from i*hold to (i+1)*hold."""
    if time[-1] < len(words) * hold * (1 - 1e-6):
        raise BadResult(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last word ends at {len(words) * hold * 1e9:.3f} ns")
    phases = []
    for index in range(len(words)):
        end = (index + 1) * hold
        window = (time >= end - cycles / TONE_HZ) & (time < end)
        samples = time[window]
        if len(samples) < 2 or np.max(np.diff(np.concatenate([samples, [end]]))) > MAX_FIT_STEP:
            raise BadResult(f"word {words[index]} at {index}: the last {cycles} cycles before {end * 1e9:.3f} ns hold "
                            f"{len(samples)} samples, more than {MAX_FIT_STEP * 1e12:.2f} ps apart somewhere")
        phases.append(fit_phase(samples, signal[window])[0])
    return np.array(phases)


def settle_time(time, volts, final, start, end, tolerance=GATE_TOLERANCE_V):
    """Time after start at which every node is last more than tolerance from its final value, up to end.
    A node still outside at end gives end - start."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise BadResult(f"{np.count_nonzero(inside)} gate samples from {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    times = time[inside]
    errors = np.max(np.abs(volts[inside] - final), axis=1)
    outside = np.flatnonzero(errors > tolerance)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        return end - start
    share = (errors[last] - tolerance) / (errors[last] - errors[last + 1])
    return times[last] + share * (times[last + 1] - times[last]) - start


def switching_figures(time, signal, words, hold, ac_phases, gates, window):
    """Bit weights from the tone windows, each word judged against its small-signal lag, and the settling time of
    the gates; gates is time, volts (samples x nodes) and the operating point of each word (words x nodes)."""
    if len(ac_phases) != len(words):
        raise BadResult(f"{len(ac_phases)} small-signal phases for {len(words)} words")
    gate_time, gate_volts, gate_final = gates
    if gate_final.shape != (len(words), gate_volts.shape[1]):
        raise BadResult(f"operating points of shape {gate_final.shape} for {len(words)} words "
                        f"and {gate_volts.shape[1]} nodes")
    phases = word_phases(time, signal, words, hold)
    reference = phases[words.index(0)]
    lags = figures.lag_deg(reference, phases)
    ac_lags = figures.lag_deg(ac_phases[words.index(0)], np.asarray(ac_phases, dtype=float))
    differences = np.abs(figures.wrap_signed(lags - ac_lags))
    unsettled = differences > SETTLED_DEG
    errors = []
    for word, weight in WEIGHTS_DEG.items():
        if word not in words:
            raise BadResult(f"word {word} is not in the sequence")
        errors.append(abs(lags[words.index(word)] - weight) / weight * 100)

    # The tone reaches the gates in its window, so they are judged from the pin edge to the window.
    settles = []
    for index in range(1, len(words)):
        quiet = (index + 1) * hold - window
        settle = settle_time(gate_time, gate_volts, gate_final[index], index * hold, quiet)
        settles.append(hold if unsettled[index] or settle >= quiet - index * hold else settle)
    values = {"bit_weight_error_pct": float(max(errors)), "settle_ns": max(settles) * 1e9,
              "unsettled_words": int(np.count_nonzero(unsettled)), "ac_agreement_deg": float(np.max(differences))}
    for word, weight in WEIGHTS_DEG.items():
        values[f"lag{word}_deg"] = float(lags[words.index(word)])
    if 31 in words:
        values["lag31_deg"] = float(lags[words.index(31)])
    values["return_deg"] = float(figures.wrap_signed(phases[-1] - reference))
    return values


def main():
    parser = argparse.ArgumentParser(description="Bit weights from tone windows at 60 GHz and settling of the gates")
    parser.add_argument("wave", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "switching.txt"))
    parser.add_argument("--ac", help="small-signal phase of each word, switching_ac.txt beside the wave by default")
    parser.add_argument("--words", default="0 1 2 4 8 16 31 0")
    parser.add_argument("--hold-ns", type=float, default=4.0)
    parser.add_argument("--window-ns", type=float, default=0.4, help="tone window at the end of each hold")
    arguments = parser.parse_args()
    words = [int(word) for word in arguments.words.split()]
    folder = os.path.dirname(arguments.wave)
    ac = arguments.ac or os.path.join(folder, "switching_ac.txt")
    try:
        ac_phases = read_ac_phases(ac, words)
        time, signal = read_wave(arguments.wave)
        gate_time, names, gate_volts = read_gates(os.path.join(folder, "switching_gates.txt"))
        gate_final = read_operating_points(os.path.join(folder, "switching_op.txt"), words, names)
        values = switching_figures(time, signal, words, arguments.hold_ns * 1e-9, ac_phases,
                                   (gate_time, gate_volts, gate_final), arguments.window_ns * 1e-9)
    except BadResult as error:
        sys.exit(f"error: {error}")
    figures.print_figures(values)


if __name__ == "__main__":
    main()
