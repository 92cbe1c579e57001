import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from islaps import datasheet
from islaps.datasheet import MissingInput
from islaps.touchstone import BadResult

PROJECT = Path(__file__).parent.parent
DELAY = Path(__file__).parent / "cases" / "delay"
CORNERS = ["typ", "slow_hot"]

CASE = Path(__file__).parent / "cases" / "datasheet"
CELLS = (CASE / "run" / "cells.spice").read_text()


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_tree(root):
    """A project with two corners whose runs hold the delay-line states everywhere."""
    shutil.copytree(CASE / "signoff", root / "signoff")
    write(root / "doc" / "core.png", "")

    build = root / "build" / "signoff"
    run = CASE / "run"
    write(build / "commit", (run / "commit").read_text())
    for name in ("islaps", "core"):
        write(build / name / "spec" / "values.csv", (run / "values.csv").read_text())
        write(build / name / "report.json", (run / "report.json").read_text())
        for corner in CORNERS:
            states = build / name / "spec" / "states" / corner
            shutil.copytree(DELAY, states)
            write(states / "cells.spice", CELLS)

    islaps = build / "islaps" / "spec"
    for corner in CORNERS:
        write(islaps / "switching" / corner / "post.log", (run / "post.log").read_text())
        write(islaps / "switching" / corner / "cells.spice", CELLS)
        shutil.copytree(DELAY, islaps / "model" / corner / "cascade")
        write(islaps / "model" / corner / "command.log", (run / "command.log").read_text())
    write(islaps / "power" / "typ" / "run.log", (run / "run.log").read_text())
    write(islaps / "power" / "typ" / "cells.spice", CELLS)
    return build


@pytest.fixture
def tree(tmp_path):
    return make_tree(tmp_path)


# WORST VALUE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit_in_both_orders(order):
    values = [("typ", 1.0), ("slow_hot", 3.7), ("fast_cold", 2.0)][::order]
    assert datasheet.worst(values, high=8.0) == ("slow_hot", 3.7)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_in_both_orders(order):
    values = [("typ", 10.5), ("fast_cold_cap_low", 8.7), ("slow_cold", 11.7)][::order]
    assert datasheet.worst(values, low=8.0) == ("fast_cold_cap_low", 8.7)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_is_nearest_its_edge(order):
    values = [("typ", 179.0), ("slow_hot", 175.0), ("fast_cold", 185.5)][::order]
    assert datasheet.worst(values, low=174.0, high=186.0) == ("fast_cold", 185.5)


def test_worst_of_the_table():
    values = datasheet.read_rows(CASE / "samples.csv")
    assert datasheet.worst(values["phase"], high=8.0) == ("typ sample 2", 1.1)


# BAD INPUT

def test_missing_or_garbled_table_is_refused(tmp_path):
    with pytest.raises(MissingInput, match="values.csv: no such file"):
        datasheet.read_rows(tmp_path / "values.csv")
    with pytest.raises(MissingInput, match="garbled.csv:2"):
        datasheet.read_rows(CASE / "garbled.csv")


def test_printed_figure_must_be_there(tmp_path):
    with pytest.raises(MissingInput, match="post.log: no such file"):
        datasheet.read_printed(tmp_path / "post.log", ["settle_ns"])
    with pytest.raises(MissingInput, match="settle_ns"):
        datasheet.read_printed(CASE / "nan.log", ["settle_ns"])


def test_missing_model_file_writes_nothing(tree):
    (tree / "islaps" / "spec" / "model" / "slow_hot" / "cascade" / "state_9.s2p").unlink()
    root = tree.parent.parent
    with pytest.raises((MissingInput, BadResult), match="slow_hot/cascade/state_9.s2p: no such file"):
        datasheet.build(tree, None, root, root / "doc")
    assert not (root / "doc" / "datasheet.md").exists()


def test_command_names_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "islaps.datasheet", str(tmp_path / "nowhere"), "--doc",
                           str(tmp_path)], capture_output=True, text=True, cwd=PROJECT)
    assert done.returncode != 0
    assert "nowhere/commit: no such file" in done.stderr
    assert not (tmp_path / "datasheet.md").exists()


# COMMIT OF THE RUNS

def test_runs_without_a_recorded_commit_are_refused(tree):
    root = tree.parent.parent
    (tree / "commit").unlink()
    with pytest.raises(MissingInput, match="commit: no such file; make test records"):
        datasheet.build(tree, None, root, root / "doc")
    assert not (root / "doc" / "datasheet.md").exists()


def test_runs_with_uncommitted_changes_are_refused(tree):
    root = tree.parent.parent
    (tree / "commit").write_text("abc1234 with uncommitted changes\n")
    with pytest.raises(MissingInput, match="abc1234 with uncommitted changes"):
        datasheet.build(tree, None, root, root / "doc")
    done = subprocess.run([sys.executable, "-m", "islaps.datasheet", str(tree), "--doc", str(root / "doc")],
                          capture_output=True, text=True, cwd=PROJECT)
    assert done.returncode != 0
    assert "with uncommitted changes" in done.stderr
    assert "make test" in done.stderr
    assert not (root / "doc" / "datasheet.md").exists()


# SOURCE AND NOISE

def test_source_follows_the_netlist():
    cells = datasheet.netlist_cells(CASE / "run" / "cells.spice")
    assert datasheet.source("states", cells) == "extracted"
    assert datasheet.source("power", cells) == "extracted banks, driver from its schematic"
    assert datasheet.source("states", dict(cells, bank90="schematic")) == "schematic"
    assert datasheet.source("model", {}) == "model"


def test_noise_figure_of_a_passive_network():
    assert datasheet.noise_figure_db(11.0) == pytest.approx(11.0)
    assert datasheet.noise_figure_db(10.0, 358.15) == pytest.approx(10 * math.log10(1 + 9 * 358.15 / 290), abs=1e-9)
    assert datasheet.noise_figure_db(0.0, 358.15) == pytest.approx(0.0)


# WHOLE DATASHEET

def test_datasheet_from_a_small_project(tree):
    root = tree.parent.parent
    datasheet.build(tree, None, root, root / "doc")
    text = (root / "doc" / "datasheet.md").read_text()
    lines = text.splitlines()
    assert lines[0] == "# ISLAPS"
    assert lines[-1].startswith("This datasheet is generated by islaps/datasheet.py")
    assert "| RMS phase error | at most 8 deg | 3.50 deg | slow_hot | extracted | islaps | met |" in text
    assert "| Input return loss | at least 8 dB | 8.50 dB | typ | extracted | islaps |" in text
    assert "| Model against transistors | at most 1.5 deg | no figure in this run |  | model |" in text
    assert "at most 8 deg, stretch | 9.00 deg | typ | extracted | islaps, own row | missed |" in text
    assert "| total | 1500 |" in text
    assert "`islaps:spec:model_agreement`" in text
    for name in ("phase", "loss", "match", "errors"):
        picture = root / "doc" / f"datasheet_{name}.png"
        assert 0 < picture.stat().st_size < 100_000
        assert f"](datasheet_{name}.png)" in text
    assert text.count("Drawn by islaps/datasheet.py") == 4


def test_rows_the_configuration_gains_are_shown(tree):
    root = tree.parent.parent
    with (root / "signoff" / "islaps.toml").open("a") as config:
        config.write((CASE / "gained_rows.toml").read_text())
    with (tree / "islaps" / "spec" / "values.csv").open("a") as values:
        values.write((CASE / "gained_values.csv").read_text())
    datasheet.build(tree, None, root, root / "doc")
    text = (root / "doc" / "datasheet.md").read_text()

    own = "extracted | islaps, own row | not in this run"
    shown = [
        ("RMS phase error over 32 states at the worst point of 57 to 64 GHz", "at most 10 deg", "9.60 deg", "slow_hot"),
        ("RMS phase error at the worst point of the band at typical, stretch", "at most 6 deg, stretch", "5.80 deg",
         "typ"),
        ("RMS phase error at 60 GHz, every coil 5 percent low", "at most 8 deg", "4.10 deg",
         "slow_hot coil_scale=0.95"),
        ("RMS phase error at 60 GHz, every coil 5 percent high", "at most 8 deg", "3.90 deg",
         "slow_hot coil_scale=1.05"),
        ("Input return loss, every coil 5 percent low", "at least 8 dB", "8.40 dB", "slow_hot coil_scale=0.95"),
        ("Input return loss, every coil 5 percent high", "at least 8 dB", "10.10 dB", "typ coil_scale=1.05"),
        ("Output return loss, every coil 5 percent low", "at least 8 dB", "11.20 dB", "typ coil_scale=0.95"),
        ("Output return loss, every coil 5 percent high", "at least 8 dB", "7.60 dB", "slow_hot coil_scale=1.05"),
        ("RMS phase error at 60 GHz, 2 fF more on every bank port", "at most 8 deg", "7.40 deg",
         "slow_hot bank_load=2"),
    ]
    for about, limit, value, where in shown:
        assert f"| {about} | {limit} | {value} | {where} | {own} |" in text
    assert ("| Model against transistors at typical, held tight | at most 0.1 deg | 0.02 deg | typ | model | "
            "islaps, own row | not in this run |") in text
