import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import figures
from .touchstone import BadResult, centre_index, read


def stage_figures(reference, phase):
    centre = centre_index(reference)
    step = figures.lag_deg(figures.phase_deg(reference.s[:, 1, 0]), figures.phase_deg(phase.s[:, 1, 0]))
    reflections = [network.s[:, port, port] for network in (reference, phase) for port in (0, 1)]
    return {
        "step_deg": float(step[centre]),
        "step_min_deg": float(np.min(step)),
        "step_max_deg": float(np.max(step)),
        "loss_reference_db": float(-figures.gain_db(reference.s[centre, 1, 0])),
        "loss_phase_db": float(-figures.gain_db(phase.s[centre, 1, 0])),
        "match_db": figures.return_loss([reflection[centre:centre + 1] for reflection in reflections]),
        "match_band_db": figures.return_loss(reflections),
    }


def main():
    parser = argparse.ArgumentParser(description="Phase step, loss and match of one stage in both states")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    folder = Path(parser.parse_args().folder)
    try:
        values = stage_figures(read(folder / "reference.s2p"), read(folder / "phase.s2p"))
    except BadResult as error:
        sys.exit(f"error: {error}")
    figures.print_figures(values)


if __name__ == "__main__":
    main()
