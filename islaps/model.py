import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from skrf.network import cascade_list

from . import figures
from .isolated import isolated_prediction
from .stage import stage_figures
from .touchstone import BadResult, centre_index, read

STATES = 32
TOP = Path("circuits/islaps.sp")
PIN_BUFFER = "sg13g2_buf_1"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# TOP-LEVEL ORDER

def chain_of(top):
    """The RF path of the top level from rf_in to rf_out, as ('line', length) and ('stage', name, bit)."""
    top = Path(top)
    elements = {}
    for line in top.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        cell = nodes.pop()
        if cell == "line":
            elements[nodes[0]] = (nodes[1], ("line", float(parameters["length"])))
        elif cell.startswith("stage"):
            gate = re.fullmatch(r"g(\d)", nodes[2])
            if not gate:
                raise BadResult(f"{top}: {words[0]} has gate {nodes[2]}, expected g0 to g4")
            elements[nodes[0]] = (nodes[1], ("stage", cell, int(gate[1])))

    chain, node = [], "rf_in"
    while node != "rf_out":
        if node not in elements:
            raise BadResult(f"{top}: the RF path breaks at {node}")
        node, element = elements.pop(node)
        chain.append(element)
    return chain


# CASCADE

def bit(word, position):
    return (word >> position) & 1


def predict(chain, lines, stages):
    """Each state's two-port as the cascade of the lines and of each stage in the state its bit sets."""
    predicted = []
    for word in range(STATES):
        two_ports = [lines[element[1]] if element[0] == "line" else stages[element[1]][bit(word, element[2])]
                     for element in chain]
        predicted.append(cascade_list(two_ports))
    return predicted


def lags_at(networks, point):
    """Lag of every state behind state 0 at one point, wrapped into [0, 360)."""
    phases = figures.phase_deg(np.array([network.s[point, 1, 0] for network in networks]))
    return figures.lag_deg(phases[0], phases)


def model_figures(chain, lines, stages, transistors):
    predicted = predict(chain, lines, stages)
    centre = centre_index(predicted[0])
    own = figures.state_figures(predicted, centre)
    measured = figures.state_figures(transistors, centre)
    isolated = isolated_prediction(stages, {element[1]: element[2] for element in chain if element[0] == "stage"})
    values = {
        "agreement_deg": figures.agreement(lags_at(predicted, centre), lags_at(transistors, centre)),
        "model_rms_phase_error_deg": own["rms_phase_error_deg"],
        "model_rms_gain_error_db": own["rms_gain_error_db"],
        "model_worst_loss_db": own["worst_loss_db"],
        "model_return_loss_in_db": own["return_loss_in_db"],
        "model_return_loss_out_db": own["return_loss_out_db"],
        "model_bit180_min_deg": own["bit180_min_deg"],
        "model_bit180_max_deg": own["bit180_max_deg"],
        "transistor_rms_phase_error_deg": measured["rms_phase_error_deg"],
        "transistor_worst_loss_db": measured["worst_loss_db"],
        "transistor_return_loss_in_db": measured["return_loss_in_db"],
        "transistor_return_loss_out_db": measured["return_loss_out_db"],
        "loss_difference_db": own["worst_loss_db"] - measured["worst_loss_db"],
        "return_loss_in_difference_db": own["return_loss_in_db"] - measured["return_loss_in_db"],
        "return_loss_out_difference_db": own["return_loss_out_db"] - measured["return_loss_out_db"],
        "isolated_rms_phase_error_deg": isolated["isolated_rms_phase_error_deg"],
        "interaction_deg": measured["rms_phase_error_deg"] - isolated["isolated_rms_phase_error_deg"],
    }
    for name, (reference, phase) in stages.items():
        values[f"{name}_match_db"] = stage_figures(reference, phase)["match_db"]
    return values, predicted


# DECKS

def subcircuits(netlist):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text()))


def kit_cell(name):
    text = (Path(os.environ["PDK_ROOT"]) / KIT_CELLS).read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", text)
    if not found:
        raise BadResult(f"{KIT_CELLS}: no subcircuit {name}")
    return found[0]


def deck(bench, header, netlist):
    """A bench rewritten for a run folder of its own: the corner's header and cells first, as in every bench."""
    bench = Path(bench)
    title, *body = bench.read_text().splitlines()
    cells = subcircuits(netlist)
    lines = [title, f".include {header}", f".include {netlist}"]

    # The pin buffers are not cells of the design, so they come from the kit's standard-cell netlist.
    buffer_needed = PIN_BUFFER not in cells
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = (bench.parent / words[1]).resolve()
            if path.stem not in cells:
                lines.append(f".include {path}")
            continue
        if buffer_needed and PIN_BUFFER in line:
            lines.append(kit_cell(PIN_BUFFER))
            buffer_needed = False
        lines.append(line)
    return "\n".join(lines) + "\n"


def simulate(bench, folder, header, netlist, outputs):
    """Runs one bench in its own folder and fails unless ngspice ends cleanly and writes every output."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    path = folder / f"{Path(bench).stem}.sp"
    path.write_text(deck(bench, header, netlist))
    with open(folder / f"{Path(bench).stem}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    missing = [name for name in outputs if not (folder / name).is_file()]
    if done.returncode != 0 or missing:
        raise BadResult(f"{path}: ngspice exit {done.returncode}, missing {' '.join(missing) or 'nothing'}")


def run_benches(root, folder, header, netlist):
    chain = chain_of(root / TOP)
    for name in [element[1] for element in chain if element[0] == "stage"]:
        simulate(root / f"benches/{name}.sp", folder / name, header, netlist, ["reference.s2p", "phase.s2p"])
    lengths = sorted({element[1] for element in chain if element[0] == "line"})
    simulate(root / "benches/line.sp", folder / "lines", header, netlist, [f"line_{length:g}.s2p" for length in lengths])
    simulate(root / "benches/states.sp", folder / "chip", header, netlist, [f"state_{n}.s2p" for n in range(STATES)])
    return chain


def read_results(folder, chain):
    lines = {element[1]: read(folder / "lines" / f"line_{element[1]:g}.s2p") for element in chain if element[0] == "line"}
    stages = {element[1]: (read(folder / element[1] / "reference.s2p"), read(folder / element[1] / "phase.s2p"))
              for element in chain if element[0] == "stage"}
    transistors = [read(folder / "chip" / f"state_{n}.s2p") for n in range(STATES)]
    return lines, stages, transistors


# REPORT

def write_predictions(folder, predicted):
    folder.mkdir(parents=True, exist_ok=True)
    for word, network in enumerate(predicted):
        network.comments = f"ISLAPS state {word} predicted by the cascade of the stage and line two-ports, written by islaps/model.py"
        network.write_touchstone(str(folder / f"state_{word}"), form="ri", skrf_comment=False)


def print_table(predicted, transistors):
    centre = centre_index(predicted[0])
    model_lags, chip_lags = lags_at(predicted, centre), lags_at(transistors, centre)
    differences = figures.wrap_signed(model_lags - chip_lags)
    print(f"{'state':>5} {'model lag':>10} {'chip lag':>10} {'difference':>11} {'model dB':>9} {'chip dB':>8}")
    for word in range(STATES):
        print(f"{word:5d} {model_lags[word]:10.2f} {chip_lags[word]:10.2f} {differences[word]:11.3f} "
              f"{figures.gain_db(predicted[word].s[centre, 1, 0]):9.2f} {figures.gain_db(transistors[word].s[centre, 1, 0]):8.2f}")
    print()


def main():
    parser = argparse.ArgumentParser(description="Cascade of the stage and line two-ports against the 32 states as transistors")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder; without --table the benches are simulated there first")
    parser.add_argument("--table", action="store_true", help="read an earlier run and print every state")
    arguments = parser.parse_args()
    if not arguments.folder:
        sys.exit("error: no run folder and SIGNOFF_DIR is not set")
    folder, root = Path(arguments.folder), Path.cwd()
    try:
        if arguments.table:
            chain = chain_of(root / TOP)
        elif "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ:
            chain = run_benches(root, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        else:
            sys.exit("error: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set; run the model through signoff")
        lines, stages, transistors = read_results(folder, chain)
        values, predicted = model_figures(chain, lines, stages, transistors)
    except BadResult as error:
        sys.exit(f"error: {error}")
    write_predictions(folder / "cascade", predicted)
    if arguments.table:
        print_table(predicted, transistors)
    figures.print_figures(values)


if __name__ == "__main__":
    main()
