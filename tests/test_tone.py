import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from islaps import figures, tone
from islaps.touchstone import BadResult

CASES = Path(__file__).parent / "cases" / "switching_ac"
WORDS = [0, 1, 2, 4, 8, 16, 31, 0]
LAGS_DEG = {0: 0.0, 1: 11.25, 2: 22.5, 4: 45.0, 8: 90.0, 16: 180.0, 31: 348.75}
HOLD = 2e-9
PERIOD = 1 / tone.TONE_HZ
WINDOW = 10 * PERIOD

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


# SETTLING

def test_exponential_settling_against_the_small_signal_lag():
    time_constants = [0.2e-9] * len(WORDS)
    time_constants[5] = 0.35e-9
    time, signal, ac_phases = settling_tone(time_constants)
    values = tone.switching_figures(time, signal, WORDS, HOLD, ac_phases)

    # Word 16 steps 90 degrees from word 8 and leaves 1 degree at tau ln 90.
    expected = 0.35e-9 * np.log(90.0)
    assert values["settle_ns"] == pytest.approx(expected * 1e9, abs=PERIOD * 1e9)
    assert values["unsettled_words"] == 0
    assert values["ac_agreement_deg"] == pytest.approx(left_in_window(90.0, 0.35e-9), rel=0.02)
    assert values["lag16_deg"] == pytest.approx(180.0 - left_in_window(90.0, 0.35e-9), abs=0.01)


def test_word_still_moving_at_the_end_of_its_hold():
    time_constants = [0.2e-9] * len(WORDS)
    time_constants[7] = 4e-9
    time, signal, ac_phases = settling_tone(time_constants)
    values = tone.switching_figures(time, signal, WORDS, HOLD, ac_phases)

    # The last word creeps less than 1 degree over its last 10 cycles but is 7 degrees short of its
    # small-signal lag, so it counts as unsettled.
    assert values["unsettled_words"] == 1
    assert values["settle_ns"] >= HOLD * 1e9
    assert values["ac_agreement_deg"] == pytest.approx(left_in_window(11.25, 4e-9), rel=0.02)
    assert values["return_deg"] == pytest.approx(left_in_window(11.25, 4e-9), abs=0.05)


def test_settling_is_judged_against_the_lag_not_its_opposite():
    time_constants = [0.2e-9] * len(WORDS)
    time, signal, ac_phases = settling_tone(time_constants)
    values = tone.switching_figures(time, signal, WORDS, HOLD, -ac_phases)

    # Only word 16, at 180 degrees, and the return to word 0 read the same either way.
    assert values["unsettled_words"] == 5
    assert values["settle_ns"] >= HOLD * 1e9


def test_settle_time_of_one_word():
    time, signal, _ = settling_tone([0.2e-9] * len(WORDS))
    reference = TRAN_WORD0_DEG
    settle = tone.settle_time(time, signal, 4 * HOLD, 5 * HOLD, reference, LAGS_DEG[8])
    assert settle == pytest.approx(0.2e-9 * np.log(45.0), abs=PERIOD)
    assert tone.settle_time(time, signal, 4 * HOLD, 5 * HOLD, reference, LAGS_DEG[8] + 2.0) == pytest.approx(HOLD)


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
        tone.switching_figures(time, signal, WORDS, HOLD, ac_phases[:-1])


# COMMAND LINE

def run_tone(*arguments):
    return subprocess.run([sys.executable, "-m", "islaps.tone", *map(str, arguments)], capture_output=True,
                          text=True, cwd=Path(__file__).parent.parent)


def test_command_reads_the_small_signal_file_beside_the_wave(tmp_path):
    time_constants = [0.2e-9] * len(WORDS)
    time_constants[7] = 4e-9
    time, signal, ac_phases = settling_tone(time_constants)
    np.savetxt(tmp_path / "switching.txt", np.column_stack([time, signal]))
    words = " ".join(map(str, WORDS))
    done = run_tone(tmp_path / "switching.txt", "--words", words, "--hold-ns", HOLD * 1e9)
    assert done.returncode != 0
    assert "switching_ac.txt: no such file" in done.stderr
    assert "=" not in done.stdout

    rows = [f"{word} {phase:g}" for word, phase in zip(WORDS, ac_phases)]
    (tmp_path / "switching_ac.txt").write_text("word phase_deg\n" + "\n".join(rows) + "\n")
    done = run_tone(tmp_path / "switching.txt", "--words", words, "--hold-ns", HOLD * 1e9)
    assert done.returncode == 0, done.stderr
    assert "unsettled_words = 1" in done.stdout.splitlines()


def test_command_refuses_a_garbled_small_signal_file(tmp_path):
    done = run_tone(tmp_path / "switching.txt", "--ac", CASES / "garbled.txt")
    assert done.returncode != 0
    assert "garbled.txt:6" in done.stderr
    assert "=" not in done.stdout
