import argparse
import os
import sys
from pathlib import Path

from . import figures
from .touchstone import BadResult, centre_index, read

STATES = 32


def read_states(folder):
    networks = [read(Path(folder) / f"state_{state}.s2p") for state in range(STATES)]
    return networks, centre_index(networks[0])


def print_tables(networks):
    reference = figures.phase_deg(networks[0].s[:, 1, 0])
    for state, network in enumerate(networks):
        print(f"\nState {state} (b4..b0 = {state:05b}), nominal lag {state * figures.STEP_DEG:g} deg")
        print(f"{'f (GHz)':>8} {'S21 (deg)':>10} {'lag (deg)':>10} {'S21 (dB)':>9} {'S11 (dB)':>9} {'S22 (dB)':>9}")
        transmission = network.s[:, 1, 0]
        lags = figures.lag_deg(reference, figures.phase_deg(transmission))
        for index, frequency in enumerate(network.f):
            print(f"{frequency / 1e9:8.2f} {figures.phase_deg(transmission[index]):10.2f} {lags[index]:10.2f} "
                  f"{figures.gain_db(transmission[index]):9.2f} {figures.gain_db(network.s[index, 0, 0]):9.2f} "
                  f"{figures.gain_db(network.s[index, 1, 1]):9.2f}")


def main():
    parser = argparse.ArgumentParser(description="Figures of the 32 states from their Touchstone files")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--tables", action="store_true", help="also print every state against frequency")
    arguments = parser.parse_args()
    try:
        networks, centre = read_states(arguments.folder)
        values = figures.state_figures(networks, centre)
    except BadResult as error:
        sys.exit(f"error: {error}")
    if arguments.tables:
        print_tables(networks)
        print()
    figures.print_figures(values)


if __name__ == "__main__":
    main()
