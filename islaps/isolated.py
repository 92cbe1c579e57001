import argparse
import sys
from pathlib import Path

import numpy as np

from . import figures
from .stage import stage_figures
from .touchstone import BadResult, centre_index, read

BITS = {"stage11": 0, "stage22": 1, "stage45": 2, "stage90": 3, "stage180": 4}


def read_stages(folders):
    return {name: (read(folders[name] / "reference.s2p"), read(folders[name] / "phase.s2p")) for name in BITS}


def isolated_states(stages, bits=BITS):
    """Lag and gain of each of the 32 words against word 0, from each stage's step and loss step alone."""
    steps, losses = np.zeros(5), np.zeros(5)
    for name, bit in bits.items():
        values = stage_figures(*stages[name])
        steps[bit] = values["step_deg"]
        losses[bit] = values["loss_phase_db"] - values["loss_reference_db"]
    words = np.arange(32)
    set_bits = (words[:, None] >> np.arange(5)) & 1
    lags = set_bits @ steps
    gains = -(set_bits @ losses)
    return lags, gains


def isolated_prediction(stages, bits=BITS):
    """RMS phase and gain error of the 32 states if the stages, each simulated alone in both states, did not interact."""
    lags, gains = isolated_states(stages, bits)
    return {"isolated_rms_phase_error_deg": figures.rms_phase_error(-lags), "isolated_rms_gain_error_db": figures.rms_gain_error(gains)}


def main():
    parser = argparse.ArgumentParser(description="The 32-state figures from the stages alone, with no interaction")
    parser.add_argument("runs", help="folder holding one run folder per stage bench, such as build/signoff")
    parser.add_argument("--corner", default="typ")
    arguments = parser.parse_args()
    folders = {name: Path(arguments.runs) / f"islaps.sim.{name}" / "spec" / name / arguments.corner for name in BITS}
    try:
        values = isolated_prediction(read_stages(folders))
    except BadResult as error:
        sys.exit(f"error: {error}")
    figures.print_figures(values)


if __name__ == "__main__":
    main()
