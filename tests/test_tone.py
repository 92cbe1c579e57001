import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from islaps import figures, tone
from islaps.touchstone import BadResult

CASES = Path(__file__).parent / "cases" / "switching_ac"
GATE_CASES = Path(__file__).parent / "cases" / "switching_gates"
sys.path.insert(0, str(GATE_CASES.parent))
import make_cases  # noqa: E402
WORDS = [0, 1, 2, 4, 8, 16, 31, 0]
LAGS_DEG = {0: 0.0, 1: 11.25, 2: 22.5, 4: 45.0, 8: 90.0, 16: 180.0, 31: 348.75}
HOLD = 2e-9
PERIOD = 1 / tone.TONE_HZ
WINDOW = 10 * PERIOD
TONE_WINDOW = 0.4e-9
HIGH = 1.2

# The small-signal phase of word 0 differs from the transient's, as with the deck's sine source
# against the fitted cosine, so only lags relative to word 0 can agree.
AC_WORD0_DEG = 37.0
TRAN_WORD0_DEG = -53.0


def settling_tone(time_constants, hold=HOLD, step=0.25e-12):
    """Tone whose lag moves to each word's weight exponentially, with one time constant a word."""
    time = np.arange(0, len(WORDS) * hold + step / 2, step)
    slot = np.minimum((time // hold).astype(int), len(WORDS) - 1)
    lag = np.zeros_like(time)
    previous = 0.0
    for index, word in enumerate(WORDS):
        inside = slot == index
        jump = float(figures.wrap_signed(previous - LAGS_DEG[word]))
        lag[inside] = LAGS_DEG[word] + jump * np.exp(-(time[inside] - index * hold) / time_constants[index])
        previous = LAGS_DEG[word] + jump * np.exp(-hold / time_constants[index])
    signal = 0.1 * np.cos(2 * np.pi * tone.TONE_HZ * time + np.radians(TRAN_WORD0_DEG - lag)) + 0.02
    ac_phases = figures.wrap_signed([AC_WORD0_DEG - LAGS_DEG[word] for word in WORDS])
    return time, signal, ac_phases


def left_in_window(jump, time_constant, hold=HOLD):
    """Mean of the exponential remainder over the last 10 cycles of the hold."""
    start = hold - WINDOW
    return abs(jump) * time_constant / WINDOW * (np.exp(-start / time_constant) - np.exp(-hold / time_constant))


def gate_steps(time_constants, hold=HOLD, step=1e-12):
    """Two gates that toggle at every word edge and approach their new level exponentially, the first with
    a tenth of each word's time constant and the second with the whole of it."""
    time = np.arange(0, len(WORDS) * hold + step / 2, step)
    finals = np.array([[HIGH * (index % 2), HIGH * ((index + 1) % 2)] for index in range(len(WORDS))])
    volts = np.zeros((len(time), 2))
    for index in range(len(WORDS)):
        inside = time >= index * hold
        previous = finals[index - 1] if index else finals[0]
        taus = np.array([time_constants[index] / 10, time_constants[index]])
        decay = np.exp(-(time[inside] - index * hold)[:, None] / taus)
        volts[inside] = finals[index] + (previous - finals[index]) * decay
    return time, volts, finals


def gate_settle(time_constant):
    return time_constant * np.log(HIGH / tone.GATE_TOLERANCE_V)


def figures_of(time, signal, ac_phases, gate_constants, words=WORDS):
    gate_time, gate_volts, gate_final = gate_steps(gate_constants)
    return tone.switching_figures(time, signal, words, HOLD, ac_phases, (gate_time, gate_volts, gate_final),
                                  TONE_WINDOW)


# SETTLING

def test_exponential_settling_against_the_small_signal_lag():
    time_constants = [0.2e-9] * len(WORDS)
    time_constants[5] = 0.35e-9
    time, signal, ac_phases = settling_tone(time_constants)
    values = figures_of(time, signal, ac_phases, time_constants)

    # The slower gate of word 16 leaves 30 mV of its 1.2 V step at tau ln 40.
    assert values["settle_ns"] == pytest.approx(gate_settle(0.35e-9) * 1e9, abs=0.002)
    assert values["unsettled_words"] == 0
    assert values["ac_agreement_deg"] == pytest.approx(left_in_window(90.0, 0.35e-9), rel=0.02)
    assert values["lag16_deg"] == pytest.approx(180.0 - left_in_window(90.0, 0.35e-9), abs=0.01)


def test_word_still_moving_at_the_end_of_its_hold():
    time_constants = [0.2e-9] * len(WORDS)
    time_constants[7] = 4e-9
    time, signal, ac_phases = settling_tone(time_constants)
    values = figures_of(time, signal, ac_phases, [0.2e-9] * len(WORDS))

    # The gates settle, but the last word creeps less than 1 degree over its last 10 cycles but is 7 degrees short of its
    # small-signal lag, so it counts as unsettled.
    assert values["unsettled_words"] == 1
    assert values["settle_ns"] >= HOLD * 1e9
    assert values["ac_agreement_deg"] == pytest.approx(left_in_window(11.25, 4e-9), rel=0.02)
    assert values["return_deg"] == pytest.approx(left_in_window(11.25, 4e-9), abs=0.05)


def test_settling_is_judged_against_the_lag_not_its_opposite():
    time_constants = [0.2e-9] * len(WORDS)
    time, signal, ac_phases = settling_tone(time_constants)
    values = figures_of(time, signal, -ac_phases, time_constants)

    # Only word 16, at 180 degrees, and the return to word 0 read the same either way.
    assert values["unsettled_words"] == 5
    assert values["settle_ns"] >= HOLD * 1e9


def test_settle_time_of_one_word():
    time, volts, finals = gate_steps([0.2e-9] * len(WORDS))
    settle = tone.settle_time(time, volts, finals[4], 4 * HOLD, 5 * HOLD)
    assert settle == pytest.approx(gate_settle(0.2e-9), abs=2e-12)
    assert tone.settle_time(time, volts, finals[4] + 0.05, 4 * HOLD, 5 * HOLD) == pytest.approx(HOLD)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_gate_in_either_column(order):
    time_constants = [0.2e-9] * len(WORDS)
    time_constants[3] = 0.3e-9
    time, volts, finals = gate_steps(time_constants)
    settle = tone.settle_time(time, volts[:, ::order], finals[3, ::order], 3 * HOLD, 4 * HOLD)
    assert settle == pytest.approx(gate_settle(0.3e-9), abs=2e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_word_in_either_place(order):
    time_constants = [0.2e-9] * len(WORDS)
    slow, slower = (2, 6)[::order]
    time_constants[slow], time_constants[slower] = 0.25e-9, 0.3e-9
    time, signal, ac_phases = settling_tone([0.2e-9] * len(WORDS))
    values = figures_of(time, signal, ac_phases, time_constants)
    assert values["settle_ns"] == pytest.approx(gate_settle(0.3e-9) * 1e9, abs=0.002)


def test_gate_still_moving_when_the_tone_starts():
    # At 0.5 ns the slower gate needs 1.84 ns, past the 1.6 ns before the tone window, so the word counts
    # its whole hold though its phase has settled.
    time_constants = [0.2e-9] * len(WORDS)
    time_constants[4] = 0.5e-9
    time, signal, ac_phases = settling_tone([0.2e-9] * len(WORDS))
    values = figures_of(time, signal, ac_phases, time_constants)
    assert gate_settle(0.5e-9) > HOLD - TONE_WINDOW
    assert values["settle_ns"] == pytest.approx(HOLD * 1e9)
    assert values["unsettled_words"] == 0


def test_settle_time_from_the_generated_gates():
    time, names, volts = tone.read_gates(GATE_CASES / "switching_gates.txt")
    finals = tone.read_operating_points(GATE_CASES / "switching_op.txt", make_cases.GATE_WORDS, names)
    assert names == make_cases.GATE_NAMES
    hold = make_cases.GATE_HOLD
    settles = [tone.settle_time(time, volts, finals[index], index * hold, (index + 1) * hold)
               for index in range(1, len(make_cases.GATE_WORDS))]

    # Words 1 and 2 move g0 and the 11.25 degree gate, word 4 moves nothing and word 8 the bypass gate.
    # The samples are 50 ps apart, so the crossing falls between two of them.
    expected = [gate_settle(0.5e-9), gate_settle(0.5e-9), 0.0, gate_settle(0.3e-9)]
    assert settles == pytest.approx(expected, abs=50e-12)


@pytest.mark.parametrize("file, message", [("garbled_gates.txt", r"garbled_gates.txt:41: not a row of numbers"),
                                           ("short_row_gates.txt", r"short_row_gates.txt:61: expected time and 3"),
                                           ("falling_time_gates.txt", r"falling_time_gates.txt: time does not rise")])
def test_bad_gate_file_is_refused(file, message):
    with pytest.raises(BadResult, match=message):
        tone.read_gates(GATE_CASES / file)


@pytest.mark.parametrize("file, message", [("swapped_op.txt", r"swapped_op.txt:3: word 1 node .*, expected word 0"),
                                           ("missing_node_op.txt", r"missing_node_op.txt: 14 rows, expected 3 nodes")])
def test_bad_operating_points_are_refused(file, message):
    with pytest.raises(BadResult, match=message):
        tone.read_operating_points(GATE_CASES / file, make_cases.GATE_WORDS, make_cases.GATE_NAMES)


def test_missing_or_headless_gate_files_are_refused(tmp_path):
    with pytest.raises(BadResult, match="no such file"):
        tone.read_gates(tmp_path / "switching_gates.txt")
    with pytest.raises(BadResult, match="no such file"):
        tone.read_operating_points(tmp_path / "switching_op.txt", WORDS, make_cases.GATE_NAMES)
    lines = (GATE_CASES / "switching_gates.txt").read_text().splitlines()
    (tmp_path / "switching_gates.txt").write_text("\n".join(lines[2:]))
    with pytest.raises(BadResult, match="first line"):
        tone.read_gates(tmp_path / "switching_gates.txt")


def test_fit_window_without_the_tone_is_refused():
    # Samples 5 ps apart in the last cycles of word 8, as where the step was left free.
    time, signal, ac_phases = settling_tone([0.2e-9] * len(WORDS))
    keep = (time < 4.5 * HOLD) | (time >= 5 * HOLD) | (np.arange(len(time)) % 20 == 0)
    with pytest.raises(BadResult, match="word 8 at 4: the last 10 cycles"):
        figures_of(time[keep], signal[keep], ac_phases, [0.2e-9] * len(WORDS))


# SMALL-SIGNAL PHASES

def test_small_signal_phases_are_read_in_order():
    phases = tone.read_ac_phases(CASES / "switching_ac.txt", WORDS)
    assert len(phases) == len(WORDS)
    assert phases[0] == phases[-1] == pytest.approx(-35.214)
    assert float(figures.lag_deg(phases[0], phases[WORDS.index(31)])) == pytest.approx(347.065, abs=1e-3)


@pytest.mark.parametrize("file, message", [("garbled.txt", r"garbled.txt:6: not a word and a phase"),
                                           ("short_line.txt", r"short_line.txt:7: .* found 1 fields"),
                                           ("missing_word.txt", r"missing_word.txt: words .*, expected"),
                                           ("swapped_words.txt", r"swapped_words.txt: words 0 1 2 4 16 8")])
def test_bad_small_signal_file_is_refused(file, message):
    with pytest.raises(BadResult, match=message):
        tone.read_ac_phases(CASES / file, WORDS)


def test_missing_or_headless_small_signal_file_is_refused(tmp_path):
    with pytest.raises(BadResult, match="no such file"):
        tone.read_ac_phases(tmp_path / "switching_ac.txt", WORDS)
    (tmp_path / "switching_ac.txt").write_text("")
    with pytest.raises(BadResult, match="first line"):
        tone.read_ac_phases(tmp_path / "switching_ac.txt", WORDS)
    (tmp_path / "switching_ac.txt").write_text("\n".join((CASES / "switching_ac.txt").read_text().splitlines()[1:]))
    with pytest.raises(BadResult, match="first line"):
        tone.read_ac_phases(tmp_path / "switching_ac.txt", WORDS)


def test_phase_count_must_match_the_words():
    time, signal, ac_phases = settling_tone([0.2e-9] * len(WORDS))
    with pytest.raises(BadResult, match="7 small-signal phases for 8 words"):
        figures_of(time, signal, ac_phases[:-1], [0.2e-9] * len(WORDS))


# COMMAND LINE

def run_tone(*arguments):
    return subprocess.run([sys.executable, "-m", "islaps.tone", *map(str, arguments)], capture_output=True,
                          text=True, cwd=Path(__file__).parent.parent)


def write_gates(folder, time_constants):
    time, volts, finals = gate_steps(time_constants, step=5e-12)
    names = ["v(xdut.g0)", "v(xdut.g0_n)"]
    rows = [" time " + " ".join(names)] + [" ".join(f"{value:.10e}" for value in (moment, *row))
                                           for moment, row in zip(time, volts)]
    (folder / "switching_gates.txt").write_text("\n".join(rows) + "\n")
    points = ["word node volts"] + [f"{word} {name} {level:.6E}" for word, levels in zip(WORDS, finals)
                                    for name, level in zip(names, levels)]
    (folder / "switching_op.txt").write_text("\n".join(points) + "\n")


def test_command_reads_the_files_beside_the_wave(tmp_path):
    time_constants = [0.2e-9] * len(WORDS)
    time_constants[7] = 4e-9
    time, signal, ac_phases = settling_tone(time_constants)
    np.savetxt(tmp_path / "switching.txt", np.column_stack([time, signal]))
    words = " ".join(map(str, WORDS))
    arguments = ("--words", words, "--hold-ns", HOLD * 1e9, "--window-ns", TONE_WINDOW * 1e9)
    done = run_tone(tmp_path / "switching.txt", *arguments)
    assert done.returncode != 0
    assert "switching_ac.txt: no such file" in done.stderr
    assert "=" not in done.stdout

    rows = [f"{word} {phase:g}" for word, phase in zip(WORDS, ac_phases)]
    (tmp_path / "switching_ac.txt").write_text("word phase_deg\n" + "\n".join(rows) + "\n")
    done = run_tone(tmp_path / "switching.txt", *arguments)
    assert done.returncode != 0
    assert "switching_gates.txt: no such file" in done.stderr
    assert "=" not in done.stdout

    write_gates(tmp_path, [0.2e-9] * len(WORDS))
    done = run_tone(tmp_path / "switching.txt", *arguments)
    assert done.returncode == 0, done.stderr
    assert "unsettled_words = 1" in done.stdout.splitlines()
    assert "settle_ns = 2.0000" in done.stdout.splitlines()


def test_command_refuses_a_garbled_small_signal_file(tmp_path):
    done = run_tone(tmp_path / "switching.txt", "--ac", CASES / "garbled.txt")
    assert done.returncode != 0
    assert "garbled.txt:6" in done.stderr
    assert "=" not in done.stdout
