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


def fit_phase(time, signal, frequency=TONE_HZ):
    """Phase in degrees of A cos(2 pi f t + phase) fitted by least squares, with an offset."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if len(time) < 8:
        raise BadResult(f"{len(time)} samples are too few to fit a tone")
    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return float(np.degrees(np.arctan2(-quadrature, in_phase))), float(np.hypot(in_phase, quadrature))


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise BadResult(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadResult(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 2 or not np.all(np.isfinite(values)):
            raise BadResult(f"{path}:{number}: expected time and value, found {len(values)} numbers")
        rows.append(values)
    if not rows:
        raise BadResult(f"{path}: empty")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BadResult(f"{path}: time does not rise")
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


def word_phases(time, signal, words, hold, cycles=10):
    """Phase of each word, fitted over its last cycles; word i is held from i*hold to (i+1)*hold."""
    if time[-1] < len(words) * hold * (1 - 1e-6):
        raise BadResult(f"the run ends at {time[-1] * 1e9:.3f} ns, before the last word ends at {len(words) * hold * 1e9:.3f} ns")
    phases = []
    for index in range(len(words)):
        end = (index + 1) * hold
        window = (time >= end - cycles / TONE_HZ) & (time < end)
        phases.append(fit_phase(time[window], signal[window])[0])
    return np.array(phases)


def settle_time(time, signal, start, end, reference, lag, tolerance=SETTLED_DEG):
    """Time after start at which the lag behind reference, fitted cycle by cycle, last leaves lag +- tolerance."""
    period = 1 / TONE_HZ
    last, outside = start, False
    for edge in np.arange(start, end - period * 0.999, period):
        window = (time >= edge) & (time <= edge + period)
        phase, _ = fit_phase(time[window], signal[window])
        outside = abs(figures.wrap_signed(figures.lag_deg(reference, phase) - lag)) > tolerance
        if outside:
            last = edge + period

    # Still outside in the last cycle, so the word has not settled within its hold.
    return (end if outside else last) - start


def switching_figures(time, signal, words, hold, ac_phases):
    """Bit weights from the transient, settling judged against the small-signal lag of each word."""
    if len(ac_phases) != len(words):
        raise BadResult(f"{len(ac_phases)} small-signal phases for {len(words)} words")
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

    settles = []
    for index in range(1, len(words)):
        settle = settle_time(time, signal, index * hold, (index + 1) * hold, reference, ac_lags[index])
        settles.append(max(settle, hold) if unsettled[index] else settle)
    values = {"bit_weight_error_pct": float(max(errors)), "settle_ns": max(settles) * 1e9,
              "unsettled_words": int(np.count_nonzero(unsettled)), "ac_agreement_deg": float(np.max(differences))}
    for word, weight in WEIGHTS_DEG.items():
        values[f"lag{word}_deg"] = float(lags[words.index(word)])
    if 31 in words:
        values["lag31_deg"] = float(lags[words.index(31)])
    values["return_deg"] = float(figures.wrap_signed(phases[-1] - reference))
    return values


def main():
    parser = argparse.ArgumentParser(description="Bit weights and settling from a transient at 60 GHz")
    parser.add_argument("wave", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "switching.txt"))
    parser.add_argument("--ac", help="small-signal phase of each word, switching_ac.txt beside the wave by default")
    parser.add_argument("--words", default="0 1 2 4 8 16 31 0")
    parser.add_argument("--hold-ns", type=float, default=4.0)
    arguments = parser.parse_args()
    words = [int(word) for word in arguments.words.split()]
    ac = arguments.ac or os.path.join(os.path.dirname(arguments.wave), "switching_ac.txt")
    try:
        ac_phases = read_ac_phases(ac, words)
        time, signal = read_wave(arguments.wave)
        values = switching_figures(time, signal, words, arguments.hold_ns * 1e-9, ac_phases)
    except BadResult as error:
        sys.exit(f"error: {error}")
    figures.print_figures(values)


if __name__ == "__main__":
    main()
