import argparse
import datetime
import hashlib
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

from . import figures  # noqa: E402
from .report import read_rows as read_lines  # noqa: E402
from .states import read_states  # noqa: E402
from .touchstone import BadResult  # noqa: E402

CONFIGS = {"islaps": "signoff/islaps.toml", "core": "signoff/core.toml"}
BANKS = ["bank180", "bank90", "bank45", "bank22", "bank11"]
STATES = 32
REFERENCE_KELVIN = 290.0
MODEL_FIGURES = ["agreement_deg", "interaction_deg", "model_rms_phase_error_deg", "model_rms_gain_error_db",
                 "model_worst_loss_db", "loss_difference_db", "return_loss_in_difference_db",
                 "return_loss_out_difference_db"]
UNCOMMITTED = "with uncommitted changes"

# The driver sets the figures of these benches, and the driver is never drawn.
DRIVER_BENCHES = {"power", "switching"}

PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class MissingInput(Exception):
    pass


# LIMITS

def read_config(path, root=Path(".")):
    """The corners and [[spec]] rows of a configuration and of every file it includes, each row tagged with its file."""
    path = Path(path)
    full = root / path
    if not full.is_file():
        raise MissingInput(f"{full}: no such file")
    with full.open("rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise MissingInput(f"{full}: {error}") from None
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(name, root)
        corners += more_corners
        rows += more_rows
    corners += data.get("corner", [])
    rows += [dict(spec, file=str(path)) for spec in data.get("spec", [])]
    return corners, rows


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g} {unit}"
    elif high is not None:
        text = f"at most {high:g} {unit}"
    elif low is not None:
        text = f"at least {low:g} {unit}"
    else:
        raise MissingInput(f"row {spec['name']} has neither min nor max")
    return text.strip() + (", stretch" if spec.get("stretch") else "")


# RUN RESULTS

def read_rows(path):
    """Every value of a signoff values.csv as row -> [(where, value)], in file order."""
    try:
        lines = read_lines(path)
    except (FileNotFoundError, ValueError) as error:
        raise MissingInput(str(error)) from None
    rows = {}
    for name, where, value, _, _ in lines:
        rows.setdefault(name, []).append((where, value))
    return rows


def worst(values, low=None, high=None):
    """The value nearest to failing its limit, and where it was taken; the first of equals wins."""
    if not values:
        raise ValueError("no values")
    if low is None and high is None:
        raise ValueError("a limit needs min or max")

    def margin(item):
        value = item[1]
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)

    return min(values, key=margin)


def read_printed(path, names):
    """The named figures from a log of 'name = number' lines, refused if one is missing or not a number."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MissingInput(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MissingInput(f"{path}: no finite {', '.join(missing)}")
    return found


def netlist_cells(path):
    """Cell -> 'extracted' or 'schematic', from the comment that heads each cell in a signoff cells.spice."""
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such file")
    cells = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\*\s+(\w+)(,\s*extracted)?", line)
        if match and not line.startswith("* The cells"):
            cells[match[1]] = "extracted" if match[2] else "schematic"
    return cells


def source(bench, cells):
    if bench == "model":
        return "model"
    missing = [bank for bank in BANKS if bank not in cells]
    if missing:
        raise MissingInput(f"bench {bench} has no {', '.join(missing)} in its netlist")
    if any(cells[bank] != "extracted" for bank in BANKS):
        return "schematic"
    if bench in DRIVER_BENCHES and cells.get("driver") == "schematic":
        return "extracted banks, driver from its schematic"
    return "extracted"


def bench_source(run_folder, bench):
    if bench == "model":
        return "model"
    folders = sorted((run_folder / "spec" / bench).glob("*/cells.spice"), key=lambda path: path.parent.name != "typ")
    if not folders:
        raise MissingInput(f"{run_folder / 'spec' / bench}/typ/cells.spice: no such file")
    return source(bench, netlist_cells(folders[0]))


def verdicts(report):
    """Row -> signoff's own verdict on it, from its items and from its notes on stretch rows."""
    spec = report.get("checks", {}).get("spec", {})
    found = {}
    for item in spec.get("items", []):
        if item.get("status") == "pass":
            found[item["name"]] = "met"
        elif item.get("status") == "fail":
            found[item["name"]] = "open, pending" if item.get("pending") else "missed"
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (met|missed)", note)
        if match:
            found[match[1]] = match[2]
    return found


def spec_table(rows, values, run_folder, report):
    """One line per row: its text, limit, worst value, where, source and verdict."""
    judged = verdicts(report)
    table = []
    for spec in rows:
        bench = spec["figure"].split(".")[0]
        taken = values.get(spec["name"], [])
        line = {"name": spec["name"], "about": spec.get("about", spec["name"]), "limit": limit_text(spec),
                "unit": spec.get("unit", ""), "own": not spec["file"].endswith(".limits.toml"),
                "verdict": judged.get(spec["name"], "not in this run")}
        if taken:
            where, value = worst(taken, spec.get("min"), spec.get("max"))
            line.update(value=value, where=where, source=bench_source(run_folder, bench))
        else:
            line.update(value=None, where="", source="model" if bench == "model" else "")
        table.append(line)
    return table


class Run:
    def __init__(self, name, build, root):
        self.name = name
        self.config = CONFIGS[name]
        self.folder = build / name
        report_path = self.folder / "report.json"
        if not report_path.is_file():
            raise MissingInput(f"{report_path}: no such file; run signoff run {self.config} first")
        try:
            self.report = json.loads(report_path.read_text())
        except json.JSONDecodeError as error:
            raise MissingInput(f"{report_path}: {error}") from None
        self.verdict = self.report.get("verdict", "unknown")
        self.time = datetime.datetime.fromtimestamp(report_path.stat().st_mtime)
        self.changed = changed_inputs(self.report, root)
        self.corners, self.rows = read_config(self.config, root)
        self.values = read_rows(self.folder / "spec" / "values.csv")

    def title(self, commit):
        return f"`signoff run {self.config}` (commit {commit}, {self.time:%Y-%m-%d %H:%M})"


def changed_inputs(report, root):
    """Source files that differ from what the run read. Files under build/ are skipped, as each GDS write dates it."""
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = (root / name).resolve()
        relative = path.relative_to(root.resolve()) if path.is_relative_to(root.resolve()) else path
        if str(relative).startswith("build/"):
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(str(relative))
    return sorted(set(changed))


def run_commit(build_folder):
    """The commit that make test recorded before its runs, with a mark if the tree held changes then."""
    path = Path(build_folder) / "commit"
    if not path.is_file():
        raise MissingInput(f"{path}: no such file; make test records there the commit of its runs")
    commit = path.read_text().strip()
    if not commit:
        raise MissingInput(f"{path}: empty")
    if commit.endswith(UNCOMMITTED):
        raise MissingInput(f"{path}: the runs were made at {commit}, so no commit holds what they simulated; "
                           "commit the changes and run make test again")
    return commit


# STATES AND MODEL

def noise_figure_db(loss_db, kelvin=REFERENCE_KELVIN):
    """Noise figure of a passive two-port at physical temperature kelvin with available loss loss_db."""
    loss = 10 ** (np.asarray(loss_db, dtype=float) / 10)
    return 10 * np.log10(1 + (loss - 1) * kelvin / REFERENCE_KELVIN)


def model_noise(model_folder, corners):
    """Insertion loss of the model cascade: every state at 60 GHz at the first corner, and the worst of each corner."""
    typical, worst_by_corner, mismatch = None, [], 0.0
    for corner in corners:
        networks, centre = read_states(Path(model_folder) / corner["name"] / "cascade")
        loss = np.array([-figures.gain_db(network.s[:, 1, 0]) for network in networks])
        output = np.array([np.abs(network.s[:, 1, 1]) for network in networks])
        if typical is None:
            typical = loss[:, centre]
            mismatch = float(np.max(-10 * np.log10(1 - output[:, centre] ** 2)))
        state, point = np.unravel_index(int(np.argmax(loss)), loss.shape)
        kelvin = corner["temp"] + 273.15
        worst_by_corner.append({"corner": corner["name"], "temp": corner["temp"], "loss": float(loss[state, point]),
                                "state": int(state), "ghz": float(networks[0].f[point] / 1e9),
                                "noise": float(noise_figure_db(loss[state, point], kelvin))})
    return typical, worst_by_corner, mismatch


# PLOTS

def state_curves(folder):
    networks, _ = read_states(folder)
    transmission = np.array([network.s[:, 1, 0] for network in networks])
    phases = figures.phase_deg(transmission)
    return {
        "ghz": networks[0].f / 1e9,
        "phases": phases,
        "gains": figures.gain_db(transmission),
        "input": -figures.gain_db(np.array([network.s[:, 0, 0] for network in networks])),
        "output": -figures.gain_db(np.array([network.s[:, 1, 1] for network in networks])),
    }


def relative_phase(phases):
    """Lag of each state behind state 0, kept within half a turn of its nominal so that no curve wraps."""
    nominal = figures.STEP_DEG * np.arange(len(phases))[:, None]
    return nominal + figures.wrap_signed(figures.lag_deg(phases[0], phases) - nominal)


def save(figure, path):
    """A 100 dpi PNG on a palette of 64 colours, which keeps a plot of 32 curves to a few tens of kB."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)


def state_colours(count=STATES):
    return plt.get_cmap("viridis")(np.linspace(0, 1, count))


def plot_states(curves, values, ylabel, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for state, colour in enumerate(state_colours()):
        axes.plot(curves["ghz"], values[state], color=colour, linewidth=0.9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.grid(alpha=0.3)
    bar = figure.colorbar(plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, STATES - 1)), ax=axes)
    bar.set_label("State")
    save(figure, path)


def plot_match(curves, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4), sharey=True)
    for side, (key, title) in zip(axes, [("input", "Input (S11)"), ("output", "Output (S22)")]):
        for state, colour in enumerate(state_colours()):
            side.plot(curves["ghz"], curves[key][state], color=colour, linewidth=0.8)
        side.set_title(title, fontsize=10)
        side.set_xlabel("Frequency (GHz)")
        side.grid(alpha=0.3)
    axes[0].set_ylabel("Return loss (dB)")
    save(figure, path)


def plot_errors(by_corner, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.4))
    for corner, curves in by_corner.items():
        points = range(len(curves["ghz"]))
        phase = [figures.rms_phase_error(curves["phases"][:, point]) for point in points]
        gain = [figures.rms_gain_error(curves["gains"][:, point]) for point in points]
        axes[0].plot(curves["ghz"], phase, marker=".", label=corner)
        axes[1].plot(curves["ghz"], gain, marker=".", label=corner)
    axes[0].set_ylabel("RMS phase error (deg)")
    axes[1].set_ylabel("RMS gain error (dB)")
    for side in axes:
        side.set_xlabel("Frequency (GHz)")
        side.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    save(figure, path)


# DOCUMENT

def number(value):
    return f"{value:.2f}" if abs(value) < 100 else f"{value:.1f}"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no such file")
    items = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise MissingInput(f"{path}:{index}: {words[0]} has no reason")
        items.append((words[0], words[1].strip()))
    return items


INTRODUCTION = """\
ISLAPS is a 5-bit switch-type passive phase shifter for the 57 to 64 GHz ISM band on IHP SG13G2. It is one element
of the beamformer of a 60 GHz phased-array transceiver. Five switched stages sit in cascade between two 50 ohm
ports, with a lumped 50 ohm line between neighbours, and the RF path draws no DC current. Five control pins select
one of 32 states in steps of 11.25 degrees through the kit's inverters. The 180 degree bit switches between a
low-pass and a high-pass network, so their opposite frequency slopes cancel and its step stays flat across the band
and between capacitor corners. The shifter has no trim, and every figure below is untrimmed.

```
rf_in - line0 - stage180 - line1 - stage11 - line2 - stage45 - line3 - stage22 - line4 - stage90 - line5 - rf_out
                   |            |            |            |            |
                 g4,g4_n      g0,g0_n      g2,g2_n      g1,g1_n      g3,g3_n
                   |            |            |            |            |
b4 b3 b2 b1 b0 ---------------------- driver (kit inverters) ------------------------ vdd vss
```
"""

PINS = [
    ("rf_in", "RF", "50 ohm, DC at vss"),
    ("rf_out", "RF", "50 ohm, DC at vss"),
    ("b0 .. b4", "input", "CMOS at vdd levels. b_k high selects the phase state of the bit of weight "
                          "11.25 x 2^k degrees"),
    ("vdd", "supply", "1.08 to 1.32 V, driver only"),
    ("vss", "ground", "RF and driver ground"),
]

RMS_PHASE_ERROR_TEXT = """\
The RMS phase error is taken at 60 GHz over states 1 to 31 against their nominal lags of n x 11.25 degrees. State 0
is the reference, and no common offset is removed. With p_n the phase of S21 in state n, the relative phase of state
n is d_n = p_0 - p_n wrapped into [0, 360) degrees, and its error is e_n = d_n - 11.25 n wrapped into (-180, 180].
The RMS phase error is the square root of the mean of e_n squared over the 31 states. The band figure applies the
same definition at every point of 57 to 64 GHz, and the worst point is reported.
"""

MODEL_TEXT = """\
The model cascades the two-ports of each stage and line, each simulated alone, in the order of the top level. The
agreement compares its 32 lags at 60 GHz with those of the whole circuit as transistors. Both are built from the same
linear stage netlists, so the agreement checks the cascade itself and is near zero by construction. What the model
adds is the interaction, the RMS phase error of the whole circuit less that of the isolated stage steps added up,
which shows how much the stages load one another. The loss and return loss differences are the model's figures less
those of the transistors.
"""

CORNER_TEXT = """\
In the kit's naming, wcs is the slow corner of resistors and capacitors (high value) and bcs the fast one (low value).
The capacitors are crossed against the transistors at slow_hot (high switch resistance with low capacitance) and
fast_cold (low resistance with high capacitance), because both pairs move the phase of a low-pass section one way and
so hold its extremes. slow_cold has the least gate overdrive. fast_cold_cap_low pairs low switch resistance with low
capacitance, which was the worst crossing of the first cut because its small bits offset one corner against the
other.
"""


def corner_table(corners):
    lines = [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
              corner.get("res", "typ"), corner.get("cap", "typ")) for corner in corners]
    return table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"], lines)


def results_table(lines):
    body = []
    for line in lines:
        if line["value"] is None:
            figure, where = "no figure in this run", ""
        else:
            figure, where = f"{number(line['value'])} {line['unit']}".strip(), line["where"]
        run = line["run"] + (", own row" if line["own"] else "")
        body.append((line["about"], line["limit"], figure, where, line["source"], run, line["verdict"]))
    return table(["Row", "Limit", "Worst", "Where", "Source", "Run", "Verdict"], body)


def build(build_folder, model_folder, root, doc):
    build_folder, root, doc = Path(build_folder), Path(root), Path(doc)
    model_folder = Path(model_folder) if model_folder else build_folder / "islaps" / "spec" / "model"
    commit = run_commit(build_folder)
    runs = {name: Run(name, build_folder, root) for name in CONFIGS}
    islaps, core = runs["islaps"], runs["core"]
    corners = islaps.corners
    if [corner["name"] for corner in core.corners] != [corner["name"] for corner in corners]:
        raise MissingInput(f"the corners of {islaps.config} and {core.config} differ")
    if not (doc / "core.png").is_file():
        raise MissingInput(f"{doc / 'core.png'}: no such file; layout/picture.py draws it")

    # FIGURES
    rows = []
    for run in (islaps, core):
        for line in spec_table(run.rows, run.values, run.folder, run.report):
            rows.append(dict(line, run=run.name))

    states_folder = islaps.folder / "spec" / "states"
    by_corner = {corner["name"]: state_curves(states_folder / corner["name"]) for corner in corners}
    typical = corners[0]["name"]

    noise_typical, noise_corners, mismatch = model_noise(model_folder, corners)
    model = {corner["name"]: read_printed(model_folder / corner["name"] / "command.log", MODEL_FIGURES)
             for corner in corners}

    settle = {corner["name"]: read_printed(islaps.folder / "spec" / "switching" / corner["name"] / "post.log",
                                           ["settle_ns"])["settle_ns"] for corner in corners}
    power = read_printed(islaps.folder / "spec" / "power" / typical / "run.log",
                         ["static_power_nw", "static_power_word", "least_power_nw"])
    driven = {bench: bench_source(islaps.folder, bench) for bench in ("states", "switching", "power")}
    areas = {}
    for bank in BANKS:
        key = f"{bank}.area_um2"
        if key not in core.report.get("figures", {}):
            raise MissingInput(f"{core.folder / 'report.json'}: no figure {key}")
        areas[bank] = float(core.report["figures"][key])

    pending = read_pending(root / "signoff" / "pending")

    # PLOTS
    curves = by_corner[typical]
    title = islaps.title(commit)
    plot_states(curves, relative_phase(curves["phases"]), "Lag behind state 0 (deg)", doc / "datasheet_phase.png")
    plot_states(curves, -curves["gains"], "Insertion loss (dB)", doc / "datasheet_loss.png")
    plot_match(curves, doc / "datasheet_match.png")
    plot_errors(by_corner, doc / "datasheet_errors.png")
    captions = {name: f"States testbench at {typical} ({driven['states']}), from {title}. Drawn by islaps/datasheet.py."
                for name in ("phase", "loss", "match")}
    captions["errors"] = (f"States testbench at every corner ({driven['states']}), from {title}. "
                          "Drawn by islaps/datasheet.py.")

    # TEXT
    text = ["# ISLAPS", "", INTRODUCTION]

    text += ["## Pins", "", table(["Pin", "Direction", "Level or impedance"], PINS), ""]

    text += ["## Operating conditions", "",
             "The driver supply is 1.08 to 1.32 V, and the temperature range is -40 to 85 C. Every figure is "
             "simulated at the five corners below, which are those of the specification.", "",
             corner_table(corners), "", CORNER_TEXT]

    text += ["## Results", ""]
    text += [f"The figures come from two runs, {islaps.title(commit)} with verdict {islaps.verdict} and "
             f"{core.title(commit)} with verdict {core.verdict}. The core run judges the rows of the drawn core "
             "after DRC and LVS. Each row gives the worst value over the corners, samples and conditions that it "
             "names, and where that value was taken. The source is read from the netlist of each run, and the "
             "verdict is the one printed by signoff. Stretch rows gate nothing.", "", RMS_PHASE_ERROR_TEXT]
    for run in (islaps, core):
        if run.changed:
            text += [f"Note that {', '.join(run.changed)} changed after {run.title(commit)}, so the figures of "
                     "that run may not hold for this commit.", ""]
    text += [results_table(rows), ""]

    text += ["## Noise figure", "",
             "The RF path is passive, so its noise figure equals its insertion loss. It is taken as "
             "-20 log10 |S21| between 50 ohm ports, from the Touchstone file of each state that the cascade model "
             "writes at each corner. This holds at "
             f"{REFERENCE_KELVIN:g} K. At another physical temperature T the noise figure is "
             f"10 log10(1 + (L - 1) T / {REFERENCE_KELVIN:g} K), with L the loss as a ratio, which is given for the "
             "worst point of each corner below. The exact figure uses the available loss, which is lower than the "
             f"insertion loss by the output mismatch term, at most {mismatch:.2f} dB at 60 GHz at {typical}.", ""]
    text += [f"Noise figure (dB) of each state at 60 GHz at {typical}, from the model of {title}:", ""]
    body = [(f"{start} to {start + 7}",) + tuple(f"{noise_typical[state]:.2f}" for state in range(start, start + 8))
            for start in range(0, STATES, 8)]
    text += [table(["States"] + [f"+{offset}" for offset in range(8)], body), ""]
    text += [f"Worst noise figure over every state and 57 to 64 GHz at each corner, from the model of {title}:", ""]
    body = [(line["corner"], f"{line['loss']:.2f}", f"{line['noise']:.2f} at {line['temp']:g} C", line["state"],
             f"{line['ghz']:g}") for line in noise_corners]
    text += [table(["Corner", "Equal to loss (dB)", "At the corner temperature (dB)", "State", "Frequency (GHz)"],
                   body), ""]
    highest = max(noise_corners, key=lambda line: line["loss"])
    text += [f"The worst noise figure, taken as equal to loss, is {highest['loss']:.2f} dB at {highest['corner']} in "
             f"state {highest['state']} at {highest['ghz']:g} GHz.", ""]
    text += ["## Cascade model", "", MODEL_TEXT, f"The model's own figures at each corner, from {title}:", ""]
    body = [(name,) + tuple(f"{model[name][figure]:.2f}" for figure in MODEL_FIGURES) for name in model]
    text += [table(["Corner", "Agreement (deg)", "Interaction (deg)", "RMS phase error (deg)", "RMS gain error (dB)",
                    "Worst loss (dB)", "Loss difference (dB)", "Input return loss difference (dB)",
                    "Output return loss difference (dB)"], body), ""]

    text += ["## Switching, power and area", "",
             f"After a word changes at the pins, every driver output and switch gate is within 30 mV of its "
             f"operating point in {max(settle.values()):.2f} ns at the worst corner ({max(settle, key=settle.get)}), "
             f"from the switching testbench ({driven['switching']}). "
             f"The static driver power is {power['static_power_nw']:.1f} nW at {typical} for the largest word "
             f"({power['static_power_word']:.0f}) and {power['least_power_nw']:.1f} nW for the least, from the power "
             f"testbench ({driven['power']}). Both come from {title}.", ""]
    text += [table(["Corner", "Settling time (ns)"], [(name, f"{value:.2f}") for name, value in settle.items()]), ""]
    text += [f"The core is the five banks. Their areas are taken from signoff's extraction in {core.title(commit)}.",
             ""]
    body = [(bank, f"{areas[bank]:.0f}") for bank in BANKS] + [("total", f"{sum(areas.values()):.0f}")]
    text += [table(["Bank", "Area (um2)"], body), ""]

    text += ["## Open items", "",
             "Every item below stays open in signoff/pending, with its reason.", ""]
    text += [table(["Item", "Reason"], [(f"`{key}`", reason) for key, reason in pending]), ""]
    missed = [line for line in rows if line["verdict"] == "missed" and "stretch" in line["limit"]]
    for line in missed:
        text += [f"The stretch row \"{line['about']}\" of the {line['run']} run is missed, at "
                 f"{number(line['value'])} {line['unit']} ({line['where']}) against "
                 f"{line['limit'].removesuffix(', stretch')}.", ""]

    text += ["## Plots", ""]
    text += ["![Relative phase of the 32 states](datasheet_phase.png)", "", captions["phase"], ""]
    text += ["![Insertion loss of the 32 states](datasheet_loss.png)", "", captions["loss"], ""]
    text += ["![Return loss of every state at both ports](datasheet_match.png)", "", captions["match"], ""]
    text += ["![RMS phase and gain error at each corner](datasheet_errors.png)", "", captions["errors"], ""]
    text += ["![The five banks of the drawn core](core.png)", "",
             "The drawn core, from the built GDS by layout/picture.py.", ""]

    text += [f"This datasheet is generated by islaps/datasheet.py from {islaps.title(commit)} and "
             f"{core.title(commit)}."]
    (doc / "datasheet.md").write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description="The datasheet and its plots from the last signoff runs")
    parser.add_argument("build", nargs="?", default="build/signoff", help="folder holding the signoff runs")
    parser.add_argument("--model", help="folder of the model bench, one folder per corner "
                                        "(default BUILD/islaps/spec/model)")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()
    try:
        build(arguments.build, arguments.model, Path("."), arguments.doc)
    except (MissingInput, BadResult) as error:
        sys.exit(f"error: {error}")
    print(f"wrote {Path(arguments.doc) / 'datasheet.md'}")


if __name__ == "__main__":
    main()
