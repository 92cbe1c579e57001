from pathlib import Path

import numpy as np
import skrf

BAND_HZ = np.linspace(57e9, 64e9, 15)
CENTRE_HZ = 60e9


class BadResult(Exception):
    pass


UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")


def options(path, line):
    """Frequency unit and reference of an option line, with the defaults of the format (GHz R 50).
    The data format is left to scikit-rf, once it is known to be one of its three."""
    unit, reference = "ghz", 50.0
    words = line.lower().split()[1:]
    while words:
        word = words.pop(0)
        if word in UNITS:
            unit = word
        elif word == "r" and words:
            try:
                reference = float(words.pop(0))
            except ValueError:
                raise BadResult(f"{path}: option line '{line}' has no reference impedance after R") from None
        elif word not in FORMATS and word != "s":
            raise BadResult(f"{path}: option line '{line}' is not of S-parameters in Hz, kHz, MHz or GHz and RI, MA or DB")
    return unit, reference


def read(path, band=BAND_HZ):
    """One two-port from a Touchstone file, in 50 ohm at the band's points, refused unless each of them is there."""
    path = Path(path)
    if not path.is_file():
        raise BadResult(f"{path}: no such file")

    # STRICT PARSE
    # scikit-rf reads a file cut off mid-row without complaint, so each row is checked here first.
    rows, option = [], None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("!")[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            if option:
                raise BadResult(f"{path}:{number}: a second option line")
            option = options(path, text)
            continue
        words = text.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadResult(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 9 or not np.all(np.isfinite(values)):
            raise BadResult(f"{path}:{number}: a two-port row needs 9 finite numbers, found {len(values)}")
        rows.append(values)
    if not option:
        raise BadResult(f"{path}: no option line")
    unit, reference = option

    # BAND POINTS
    frequencies = np.array([row[0] for row in rows]) * UNITS[unit]
    points = [np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-9, atol=0)) for frequency in band]
    missing = [frequency for frequency, found in zip(band, points) if len(found) != 1]
    if missing:
        raise BadResult(f"{path}: {len(frequencies)} points, and {missing[0] / 1e9:g} GHz is missing or repeated; "
                        f"expected every point from {band[0] / 1e9:g} to {band[-1] / 1e9:g} GHz")

    network = skrf.Network(str(path))
    if network.s.shape != (len(frequencies), 2, 2) or not np.allclose(network.f, frequencies, rtol=1e-9):
        raise BadResult(f"{path}: scikit-rf read {network.s.shape} at other points, not this two-port")
    network = network[[found[0] for found in points]]
    if reference != 50.0:
        network.renormalize(50.0)
    return network


def centre_index(network):
    index = int(np.argmin(abs(network.f - CENTRE_HZ)))
    if abs(network.f[index] - CENTRE_HZ) > 1e3:
        raise BadResult(f"{network.name}: no point at 60 GHz")
    return index
