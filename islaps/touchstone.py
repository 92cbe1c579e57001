from pathlib import Path

import numpy as np
import skrf

BAND_HZ = np.linspace(57e9, 64e9, 15)
CENTRE_HZ = 60e9


class BadResult(Exception):
    pass


def read(path, band=BAND_HZ):
    """One two-port from an ngspice Touchstone file, refused unless every point of the band is there."""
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
            option = text.lower().split()
            continue
        words = text.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadResult(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != 9 or not np.all(np.isfinite(values)):
            raise BadResult(f"{path}:{number}: a two-port row needs 9 finite numbers, found {len(values)}")
        rows.append(values)
    if option != ["#", "hz", "s", "ri", "r", "50"]:
        raise BadResult(f"{path}: option line is {' '.join(option or ['missing'])}, expected '# Hz S RI R 50'")
    frequencies = np.array([row[0] for row in rows])
    if len(frequencies) != len(band) or not np.allclose(frequencies, band, rtol=1e-9):
        raise BadResult(f"{path}: {len(frequencies)} points, expected {len(band)} from {band[0]/1e9:g} to {band[-1]/1e9:g} GHz")

    network = skrf.Network(str(path))
    if network.s.shape != (len(band), 2, 2):
        raise BadResult(f"{path}: scikit-rf read {network.s.shape}, not a two-port")
    return network


def centre_index(network):
    index = int(np.argmin(abs(network.f - CENTRE_HZ)))
    if abs(network.f[index] - CENTRE_HZ) > 1e3:
        raise BadResult(f"{network.name}: no point at 60 GHz")
    return index
