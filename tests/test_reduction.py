import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from islaps import crossings, figures, isolated, report, stage, states, tone
from islaps.touchstone import BAND_HZ, BadResult, read

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def test_cases_match_their_generator():
    for name, files in make_cases.cases().items():
        for file, text in files.items():
            assert (CASES / name / file).read_text() == text, f"{name}/{file} differs from make_cases.py"


# DELAY LINE

def test_delay_line_phase_error():
    networks, centre = states.read_states(CASES / "delay")
    values = figures.state_figures(networks, centre)
    expected = np.sqrt(np.mean(make_cases.ERRORS_DEG[1:] ** 2))
    assert values["rms_phase_error_deg"] == pytest.approx(expected, abs=1e-4)


def test_delay_line_catches_sign_and_factor_slips():
    networks, centre = states.read_states(CASES / "delay")
    phases = figures.phase_deg(np.array([network.s[centre, 1, 0] for network in networks]))
    good = figures.rms_phase_error(phases)
    assert figures.rms_phase_error(-phases) > 10 * good
    assert figures.rms_phase_error(2 * phases) > 10 * good
    assert figures.rms_phase_error(phases / 2) > 10 * good


def test_delay_line_180_bit_over_band():
    networks, centre = states.read_states(CASES / "delay")
    values = figures.state_figures(networks, centre)
    lag_at_60 = 180 + make_cases.ERRORS_DEG[16]
    assert values["bit180_min_deg"] == pytest.approx(lag_at_60 * 57 / 60, abs=1e-4)
    assert values["bit180_max_deg"] == pytest.approx(lag_at_60 * 64 / 60, abs=1e-4)


def test_delay_line_gain_and_match():
    networks, centre = states.read_states(CASES / "delay")
    values = figures.state_figures(networks, centre)
    assert values["rms_gain_error_db"] == pytest.approx(np.std(make_cases.LOSS_DB), abs=1e-4)
    assert values["worst_loss_db"] == pytest.approx(make_cases.LOSS_DB.max(), abs=1e-4)
    assert values["worst_loss_state"] == 31
    assert values["return_loss_in_db"] == pytest.approx(20.0, abs=1e-4)


def test_each_return_loss_is_read_from_its_own_port():
    networks, centre = states.read_states(CASES / "unmatched")
    values = figures.state_figures(networks, centre)
    assert values["return_loss_in_db"] == pytest.approx(-20 * np.log10(0.2), abs=1e-4)
    assert values["return_loss_out_db"] == pytest.approx(-20 * np.log10((0.15 + 0.004 * 31) * 1.1), abs=1e-4)


def test_delay_line_band_error_is_worst_at_the_top():
    networks, centre = states.read_states(CASES / "delay")
    values = figures.state_figures(networks, centre)
    steps = np.arange(1, 32) * 11.25
    errors_at_64 = (steps + make_cases.ERRORS_DEG[1:]) * 64 / 60 - steps
    assert values["band_rms_phase_error_ghz"] == pytest.approx(64.0)
    assert values["band_rms_phase_error_deg"] == pytest.approx(np.sqrt(np.mean(errors_at_64 ** 2)), abs=1e-4)


def test_stage_step_is_a_lag():
    networks, _ = states.read_states(CASES / "delay")
    values = stage.stage_figures(networks[0], networks[4])
    assert values["step_deg"] == pytest.approx(45 + make_cases.ERRORS_DEG[4], abs=1e-4)
    assert values["loss_phase_db"] - values["loss_reference_db"] == pytest.approx(0.4, abs=1e-4)


# MONOTONIC STATES

def test_delay_line_least_step():
    networks, centre = states.read_states(CASES / "delay")
    values = figures.state_figures(networks, centre)
    steps = 11.25 + np.diff(make_cases.ERRORS_DEG)
    assert values["least_step_deg"] == pytest.approx(steps.min(), abs=1e-4)
    assert values["least_step_state"] == int(np.argmin(steps))

    # Every step of a delay line grows with frequency, so the least is at the bottom of the band.
    assert values["band_least_step_deg"] == pytest.approx(steps.min() * 57 / 60, abs=1e-4)
    assert values["band_least_step_state"] == int(np.argmin(steps))
    assert values["band_least_step_ghz"] == pytest.approx(57.0)


def test_swapped_pair_gives_a_negative_step():
    networks, centre = states.read_states(CASES / "swapped")
    values = figures.state_figures(networks, centre)
    pair = make_cases.SWAPPED
    errors = make_cases.ERRORS_DEG
    expected = -11.25 + errors[pair] - errors[pair + 1]
    assert expected == pytest.approx(-8.66, abs=0.01)
    assert values["least_step_deg"] == pytest.approx(expected, abs=1e-4)
    assert values["least_step_state"] == pair
    assert values["band_least_step_deg"] == pytest.approx(expected * 64 / 60, abs=1e-4)
    assert values["band_least_step_state"] == pair
    assert values["band_least_step_ghz"] == pytest.approx(64.0)


def lags_of(steps):
    return figures.lag_deg(0.0, -np.concatenate([[0.0], np.cumsum(steps)]))


@pytest.mark.parametrize("order", [1, -1])
def test_least_step_in_both_orders(order):
    steps = np.full(31, 11.25)
    first, second = (4, 25)[::order]
    steps[first], steps[second] = -2.0, -5.0
    assert figures.least_step(lags_of(steps)) == (pytest.approx(-5.0), second)


@pytest.mark.parametrize("order", [1, -1])
def test_band_least_step_in_both_orders(order):
    shallow, deep = np.full(31, 11.25), np.full(31, 11.25)
    shallow[7], deep[20] = -3.0, -6.0
    frequencies = np.array([57e9, 64e9])[::order]
    lags = np.column_stack([lags_of(shallow), lags_of(deep)][::order])
    step, state, frequency = figures.band_least_step(frequencies, lags)
    assert step == pytest.approx(-6.0)
    assert state == 20
    assert frequency == 64e9


def test_least_step_across_the_wrap():
    # State 1 lags state 0 by -1 degree, which reads as 359, and state 31 lags by more than a turn.
    steps = np.full(31, 12.5)
    steps[0] = -1.0
    lags = lags_of(steps)
    assert lags[1] == pytest.approx(359.0) and lags[31] == pytest.approx(14.0)
    step, state = figures.least_step(lags)
    assert step == pytest.approx(-1.0)
    assert state == 0


def test_least_step_refuses_a_lag_that_is_not_a_number():
    lags = lags_of(np.full(31, 11.25))
    lags[5] = np.nan
    with pytest.raises(BadResult, match="state 5 is not a number"):
        figures.least_step(lags)
    with pytest.raises(BadResult, match="shape"):
        figures.least_step(lags[:1])
    with pytest.raises(BadResult, match="for 3 frequencies"):
        figures.band_least_step(np.array([57e9, 60e9, 64e9]), np.zeros((32, 2)))


def test_swapped_set_with_a_state_missing_is_refused(tmp_path):
    for state in range(32):
        if state != make_cases.SWAPPED + 1:
            shutil.copy(CASES / "swapped" / f"state_{state}.s2p", tmp_path)
    done = subprocess.run([sys.executable, "-m", "islaps.states", str(tmp_path)], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
    assert f"state_{make_cases.SWAPPED + 1}.s2p: no such file" in done.stderr
    assert "least_step" not in done.stdout


# MEASURED FORMATS

@pytest.mark.parametrize("file", ["state_5_ghz_db.s2p", "state_5_mhz_ma.s2p", "state_5_khz_ri.s2p"])
def test_measured_file_reduces_like_a_simulated_one(file):
    measured, simulated = read(CASES / "formats" / file), read(CASES / "delay" / "state_5.s2p")
    reference = read(CASES / "delay" / "state_0.s2p")
    assert np.allclose(measured.f, simulated.f)
    assert np.allclose(measured.s, simulated.s, atol=1e-6)
    step = stage.stage_figures(reference, measured)
    assert step["step_deg"] == pytest.approx(5 * 11.25 + make_cases.ERRORS_DEG[5], abs=1e-4)
    assert step["loss_phase_db"] == pytest.approx(make_cases.LOSS_DB[5], abs=1e-6)


# WORST STATE

@pytest.mark.parametrize("order", [1, -1])
def test_worst_loss_in_both_orders(order):
    gains = np.array([-10.0, -14.5, -11.0, -12.0])[::order]
    loss, state = figures.worst_loss(gains)
    assert loss == 14.5
    assert gains[state] == -14.5


@pytest.mark.parametrize("order", [1, -1])
def test_least_return_loss_in_both_orders(order):
    reflections = np.array([[0.05, 0.1], [0.3, 0.02], [0.1, 0.1]])[::order]
    assert figures.return_loss(reflections) == pytest.approx(-20 * np.log10(0.3))


@pytest.mark.parametrize("case, worst_ghz, weight_at_60", [("tilt_low", 57.0, 1 + 4 / 7), ("tilt_high", 64.0, 1 + 3 / 7)])
def test_band_error_found_at_either_end(case, worst_ghz, weight_at_60):
    networks, centre = states.read_states(CASES / case)
    values = figures.state_figures(networks, centre)
    flat = np.sqrt(np.mean(make_cases.ERRORS_DEG[1:] ** 2))
    assert values["rms_phase_error_deg"] == pytest.approx(weight_at_60 * flat, abs=1e-4)
    assert values["band_rms_phase_error_ghz"] == pytest.approx(worst_ghz)
    assert values["band_rms_phase_error_deg"] == pytest.approx(2 * flat, abs=1e-4)


# BAD INPUT

@pytest.mark.parametrize("case, file", [("truncated", "state_7.s2p"), ("garbled", "state_12.s2p"),
                                        ("short_row", "state_9.s2p")])
def test_bad_file_is_refused(case, file):
    with pytest.raises(BadResult, match=file):
        states.read_states(CASES / case)
    done = subprocess.run([sys.executable, "-m", "islaps.states", str(CASES / case)], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
    assert file in done.stderr
    assert "=" not in done.stdout


def test_short_row_is_named_by_its_line():
    with pytest.raises(BadResult, match=rf"short_row/state_9.s2p:{make_cases.SHORT_ROW}: .* found 7$"):
        read(CASES / "short_row" / "state_9.s2p")


@pytest.mark.parametrize("file", ["state_5_short_sweep.s2p", "state_5_admittance.s2p"])
def test_measured_file_without_the_band_or_of_other_parameters_is_refused(file):
    with pytest.raises(BadResult, match=file):
        read(CASES / "formats" / file)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(BadResult, match="no such file"):
        read(tmp_path / "state_0.s2p")


def test_missing_wave_is_refused(tmp_path):
    with pytest.raises(BadResult):
        tone.read_wave(tmp_path / "switching.txt")
    (tmp_path / "switching.txt").write_text("1e-12 0.1\n2e-12 nan\n")
    with pytest.raises(BadResult):
        tone.read_wave(tmp_path / "switching.txt")


# TONE FIT

def test_tone_phase_has_its_sign():
    time = np.arange(0, 10 / 60e9, 0.2e-12)
    phase, amplitude = tone.fit_phase(time, 0.3 * np.cos(2 * np.pi * 60e9 * time + np.radians(30)) + 0.01)
    assert phase == pytest.approx(30, abs=1e-6)
    assert amplitude == pytest.approx(0.3, abs=1e-9)


def test_switching_sequence_of_known_lags():
    words, hold, step = [0, 1, 2, 4, 8, 16, 31, 0], 1e-9, 0.25e-12
    lags = {0: 0.0, 1: 12.0, 2: 22.5, 4: 40.0, 8: 90.0, 16: 181.0, 31: 348.75}
    time = np.arange(0, len(words) * hold + step / 2, step)
    index = np.minimum((time // hold).astype(int), len(words) - 1)
    lag = np.array([lags[words[i]] for i in index])
    signal = 0.1 * np.cos(2 * np.pi * 60e9 * time - np.radians(lag))
    ac_phases = figures.wrap_signed([-90.0 - lags[word] for word in words])
    levels = np.array([[1.2 * (word & 1)] for word in words])
    gates = (time, levels[index], levels)
    values = tone.switching_figures(time, signal, words, hold, ac_phases, gates, 0.4e-9)
    assert values["lag4_deg"] == pytest.approx(40.0, abs=1e-6)
    assert values["bit_weight_error_pct"] == pytest.approx(5 / 45 * 100, abs=1e-4)
    assert values["settle_ns"] < 0.05
    assert values["unsettled_words"] == 0
    assert values["ac_agreement_deg"] == pytest.approx(0.0, abs=1e-6)


# WRAP

def test_wrap_of_a_difference():
    assert figures.agreement([359.9], [0.1]) == pytest.approx(0.2, abs=1e-9)
    assert figures.agreement([0.1], [359.9]) == pytest.approx(0.2, abs=1e-9)
    assert float(figures.wrap_signed(-180.0)) == 180.0
    assert float(figures.lag_deg(0.1, 359.9)) == pytest.approx(0.2)


# ISOLATED STAGES

def test_isolated_prediction_adds_the_bits(tmp_path):
    folders = {}
    for name, bit in isolated.BITS.items():
        folders[name] = tmp_path / name
        folders[name].mkdir()
        (folders[name] / "reference.s2p").write_text((CASES / "delay" / "state_0.s2p").read_text())
        (folders[name] / "phase.s2p").write_text((CASES / "delay" / f"state_{1 << bit}.s2p").read_text())
    values = isolated.isolated_prediction(isolated.read_stages(folders))
    errors = make_cases.ERRORS_DEG
    words = np.arange(1, 32)
    expected = np.array([sum(errors[1 << bit] for bit in range(5) if word >> bit & 1) for word in words])
    assert values["isolated_rms_phase_error_deg"] == pytest.approx(np.sqrt(np.mean(expected ** 2)), abs=1e-4)


def test_bit_map_is_the_weight_order():
    assert isolated.BITS == {"stage11": 0, "stage22": 1, "stage45": 2, "stage90": 3, "stage180": 4}


def flat_stage(lag_deg, loss_db):
    """A two-port with the same lag, loss and match at every band point."""
    s = np.full((len(BAND_HZ), 2, 2), 0.05, dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 10 ** (-loss_db / 20) * np.exp(-1j * np.radians(lag_deg))
    return skrf.Network(frequency=skrf.Frequency.from_f(BAND_HZ, unit="hz"), s=s, z0=50)


# Steps off their weights by unequal amounts of both signs, and loss steps unequal from bit to bit.
UNEQUAL_STEPS = {"stage11": (12.0, 0.2), "stage22": (21.0, 0.4), "stage45": (46.5, 0.7), "stage90": (88.0, 1.1),
                 "stage180": (183.0, 1.6)}


def test_isolated_prediction_of_unequal_steps():
    stages = {name: (flat_stage(30.0, 1.0), flat_stage(30.0 + step, 1.0 + loss))
              for name, (step, loss) in UNEQUAL_STEPS.items()}
    lags, gains = isolated.isolated_states(stages)
    values = isolated.isolated_prediction(stages)

    order = ["stage11", "stage22", "stage45", "stage90", "stage180"]
    words = np.arange(32)
    expected_lags = np.array([sum(UNEQUAL_STEPS[name][0] for bit, name in enumerate(order) if word >> bit & 1)
                              for word in words])
    expected_gains = np.array([-sum(UNEQUAL_STEPS[name][1] for bit, name in enumerate(order) if word >> bit & 1)
                               for word in words])
    errors = (expected_lags - 11.25 * words)[1:]
    assert np.allclose(lags, expected_lags, atol=1e-9)
    assert np.allclose(gains, expected_gains, atol=1e-9)
    assert gains[1] == pytest.approx(-0.2) and gains[31] == pytest.approx(-4.0)
    assert values["isolated_rms_phase_error_deg"] == pytest.approx(np.sqrt(np.mean(errors ** 2)), abs=1e-9)
    assert values["isolated_rms_gain_error_db"] == pytest.approx(np.std(expected_gains), abs=1e-9)


# REPORT

def test_report_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nworst_loss,typ,ten,dB,schematic\n")
    with pytest.raises(ValueError):
        report.read_values(tmp_path / "values.csv")


def test_report_keeps_corners_and_samples_apart(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "worst_loss,typ,9.5,dB,schematic\nworst_loss,slow_hot,11.2,dB,schematic\n"
                                         "phase,typ sample 1,0.4,deg,schematic\nphase,typ sample 2,0.6,deg,schematic\n")
    table, _ = report.read_values(tmp_path / "values.csv")
    assert table["worst_loss"] == {"typ": [9.5], "slow_hot": [11.2]}
    assert report.cell(table["phase"]["typ samples"]) == "0.4 to 0.6"


RUN = CASES / "report" / "run"
SIMULATED = "extracted bank180 bank90, schematic driver, kit cells sg13g2_buf_1 sg13g2_inv_1"


def report_command(*arguments):
    return subprocess.run([sys.executable, "-m", "islaps.report", *map(str, arguments)], capture_output=True,
                          text=True, cwd=Path(__file__).parent.parent)


def test_report_names_what_was_simulated():
    assert report.netlists_used(RUN) == SIMULATED


@pytest.mark.parametrize("given", ["run folder", "values"])
def test_report_reads_a_run_folder_or_its_values(given):
    done = report_command(RUN if given == "run folder" else RUN / "spec" / "values.csv")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("| Row | Unit | Netlists | typ | slow_hot |")
    assert f"| rms_phase_error | deg | {SIMULATED} | 1.046 | 3.2 |  |  |  |" in lines
    assert "| schematic |" not in done.stdout


def test_report_refuses_a_run_without_netlists(tmp_path):
    shutil.copytree(RUN / "spec", tmp_path / "spec")
    with pytest.raises(FileNotFoundError, match="netlists: no such folder"):
        report.netlists_used(tmp_path)
    done = report_command(tmp_path)
    assert done.returncode != 0
    assert "netlists: no such folder" in done.stderr
    assert "|" not in done.stdout

    (tmp_path / "netlists" / "kit").mkdir(parents=True)
    (tmp_path / "netlists" / "kit" / "sg13g2_inv_1.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    with pytest.raises(ValueError, match="no cell netlists"):
        report.netlists_used(tmp_path)


def test_report_refuses_a_netlist_that_says_neither(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "netlists" / "bank45.spice").write_text("* bank45\n.subckt bank45 n1 n2 n3\n.ends\n")
    with pytest.raises(ValueError, match="bank45.spice: first line"):
        report.netlists_used(tmp_path / "run")
    assert report_command(tmp_path / "run").returncode != 0


# CROSSINGS

def crossing_lines(rows=("rms_phase_error", "worst_loss")):
    return [f"{row},{crossing},{10 * number + index + 0.5},deg,schematic"
            for number, row in enumerate(rows) for index, crossing in enumerate(crossings.CROSSINGS)]


@pytest.mark.parametrize("order", [1, -1])
def test_crossings_table_keeps_each_value_in_its_place(tmp_path, order):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(crossing_lines()[::order]) + "\n")
    table, units = crossings.crossing_table(tmp_path / "values.csv")
    assert table["rms_phase_error"]["ss_hot_cap_high"] == 0.5
    assert table["rms_phase_error"]["tt_res_low"] == 6.5
    assert table["worst_loss"]["ff_hot_low_supply"] == 11.5
    assert units["worst_loss"] == ("deg", "schematic")


@pytest.mark.parametrize("change", ["missing", "header only", "garbled", "cut short", "crossing left out", "repeated",
                                    "sample", "unknown corner", "nan"])
def test_crossings_refuse_a_bad_table(tmp_path, change):
    lines = crossing_lines()
    edits = {
        "header only": [],
        "garbled": [lines[0].replace("0.5", "O.5")] + lines[1:],
        "cut short": lines[:-1] + [lines[-1].rsplit(",", 2)[0]],
        "crossing left out": lines[1:],
        "repeated": lines + lines[:1],
        "sample": lines + ["rms_phase_error,typ sample 1,0.4,deg,schematic"],
        "unknown corner": lines + ["rms_phase_error,typ,0.4,deg,schematic"],
        "nan": [lines[0].replace("0.5", "nan")] + lines[1:],
    }
    path = tmp_path / "values.csv"
    if change != "missing":
        path.write_text("row,where,value,unit,netlist\n" + "\n".join(edits.get(change, lines)) + "\n")
    with pytest.raises((FileNotFoundError, ValueError)):
        crossings.crossing_table(path)
    done = subprocess.run([sys.executable, "-m", "islaps.crossings", str(path)], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
    assert "|" not in done.stdout


def test_crossings_name_what_was_simulated(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(crossing_lines()) + "\n")
    command = [sys.executable, "-m", "islaps.crossings", str(tmp_path / "spec" / "values.csv")]
    done = subprocess.run(command, capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode != 0
    assert "netlists: no such folder" in done.stderr

    shutil.copytree(RUN / "netlists", tmp_path / "netlists")
    done = subprocess.run(command, capture_output=True, text=True, cwd=Path(__file__).parent.parent)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == f"Netlists: {SIMULATED}"
