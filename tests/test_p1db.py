import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from islaps import p1db
from islaps.touchstone import BadResult

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

KNOWN = CASES / "p1db"
CIRCUITS = CASES / "p1db_circuits"


def write_case(folder, files):
    folder.mkdir(exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


def copy_case(tmp_path):
    return Path(shutil.copytree(KNOWN, tmp_path / "run"))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# KNOWN COMPRESSION

def test_known_compression_law():
    values, table, nodes = p1db.reduce(KNOWN, CIRCUITS)
    assert values["p1db_dbm"] == pytest.approx(make_cases.P1DB_EXPECTED_DBM, abs=0.005)
    assert values["small_signal_gain_db"] == pytest.approx(make_cases.P1DB_GAIN_DB, abs=0.001)
    assert values["output_p1db_dbm"] == pytest.approx(make_cases.P1DB_EXPECTED_DBM + make_cases.P1DB_GAIN_DB - 1,
                                                      abs=0.005)
    powers, _, compressions = zip(*table)
    assert powers == pytest.approx(make_cases.P1DB_POWERS_DBM, abs=0.001)
    assert compressions == pytest.approx(make_cases.P1DB_COMPRESSION_DB, abs=0.002)
    assert values["settle_drift_db"] < 0.001


def test_power_units():
    # 2 V peak behind 50 ohm makes 10 mW available, and 1 V peak across 50 ohm takes 10 mW. A factor
    # of 2, RMS for peak, dBW for dBm or the source voltage taken as the port's all move these.
    assert p1db.available_dbm(2.0) == pytest.approx(10.0, abs=1e-9)
    assert p1db.output_dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert p1db.amplitude(*sine(0.7, phase=0.4)) == pytest.approx(0.7, rel=1e-9)


def test_fit_on_uneven_time_points():
    # The deck writes the simulator's own time points, so the fit must hold between them too.
    generator = np.random.default_rng(3)
    time = np.sort(generator.uniform(0, 12 / p1db.TONE_HZ, 400))
    angle = 2 * np.pi * p1db.TONE_HZ * time
    signal = 0.5 * np.cos(angle + 0.2) + 0.05 * np.cos(2 * angle) + 0.08 * np.sin(3 * angle) - 0.1
    assert p1db.amplitude(time, signal) == pytest.approx(0.5, rel=1e-9)


def sine(peak, phase=0.0, periods=12, points=32):
    time = np.arange(periods * points) / (points * p1db.TONE_HZ)
    return time, peak * np.sin(2 * np.pi * p1db.TONE_HZ * time + phase) + 0.3


def test_source_must_give_the_listed_power(tmp_path):
    folder = copy_case(tmp_path)
    edit(folder / "p1db_powers.txt", "2 9.5 ", "2 9.6 ")
    edit(folder / "p1db_powers.txt", "-10 8 9.5 ", "-10 8 9.6 ")
    with pytest.raises(BadResult, match=r"power step 2 \(9.6 dBm\): the source gives 9.500 dBm"):
        p1db.reduce(folder, CIRCUITS)


# CROSSING

@pytest.mark.parametrize("compressions, expected", [([0.0, 0.2, 1.4, 3.0], 1 + 0.8 / 1.2),
                                                    ([0.0, 0.6, 1.8, 3.0], 1 + 0.4 / 1.2),
                                                    ([0.0, 0.5, 1.5, 0.8, 2.0], 1.5),
                                                    ([0.0, -0.3, 0.5, 1.5, 0.5], 2.5)])
def test_first_crossing_is_interpolated(compressions, expected):
    powers = np.arange(len(compressions), dtype=float)
    assert p1db.crossing(powers, compressions) == pytest.approx(expected)


def test_list_short_of_compression_is_refused(tmp_path):
    files = make_cases.p1db_files(make_cases.P1DB_POWERS_DBM[:3], make_cases.P1DB_COMPRESSION_DB[:3],
                                  make_cases.P1DB_HOLDS_NS[:3])
    folder = write_case(tmp_path / "run", files)
    with pytest.raises(BadResult, match=r"reaches only 0.600 dB at the highest power, 9.50 dBm.*not extrapolated"):
        p1db.reduce(folder, CIRCUITS)


def test_compression_at_the_first_step_is_refused(tmp_path):
    files = make_cases.p1db_files(compressions=[0.0, 1.2, 2.0, 3.0, 4.0])
    with pytest.raises(BadResult, match=r"already 1.200 dB at 8.00 dBm"):
        p1db.reduce(write_case(tmp_path / "run", files), CIRCUITS)


def test_reference_must_be_well_below_compression(tmp_path):
    files = make_cases.p1db_files(powers=[1.0, 8.0, 9.5, 11.0, 12.5])
    with pytest.raises(BadResult, match=r"the reference, 1.00 dBm, is less than 10 dB below"):
        p1db.reduce(write_case(tmp_path / "run", files), CIRCUITS)


@pytest.mark.parametrize("powers", [[-10.0, 9.5, 8.0, 11.0, 12.5], [-10.0, 8.0, 8.0, 11.0, 12.5]])
def test_powers_must_rise(tmp_path, powers):
    folder = write_case(tmp_path / "run", make_cases.p1db_files(powers=powers))
    with pytest.raises(BadResult, match="do not rise"):
        p1db.reduce(folder, CIRCUITS)


# SETTLING

def test_unsettled_step_is_refused(tmp_path):
    files = make_cases.p1db_files(drifts=[0.0, 0.0, 0.0, 0.5, 0.0])
    with pytest.raises(BadResult, match=r"power step 3 \(11.00 dBm\) has not settled"):
        p1db.reduce(write_case(tmp_path / "run", files), CIRCUITS)


def test_small_drift_is_accepted(tmp_path):
    files = make_cases.p1db_files(drifts=[0.0, 0.01, 0.0, 0.0, 0.0])
    moving = p1db.step_figures(*p1db.read_wave(write_case(tmp_path / "run", files) / "p1db_1.txt", 0.5e-9), 8.0)
    settled = p1db.step_figures(*p1db.read_wave(KNOWN / "p1db_1.txt", 0.5e-9), 8.0)
    assert abs(moving["drift_db"]) < p1db.SETTLED_DB
    assert moving["drift_db"] > 10 * abs(settled["drift_db"])


# OFF SWITCHES

@pytest.mark.parametrize("word", [0, 16])
def test_least_off_switch_voltage(tmp_path, word):
    folder = copy_case(tmp_path)
    edit(folder / "p1db_powers.txt", "word 0", f"word {word}")
    values, _, nodes = p1db.reduce(folder, CIRCUITS)
    node, voltage = make_cases.P1DB_LEAST_V[word]
    assert nodes["least"] == node
    assert values["least_off_switch_v"] == pytest.approx(voltage, abs=1e-6)
    assert values["word"] == word


@pytest.mark.parametrize("word, expected", [
    (0, ["xdut.xstage180.bank_in", "xdut.xstage180.a", "xdut.xstage11.bank_in", "xdut.xstage11.a"]),
    (16, ["xdut.xstage180.bank_in", "xdut.xstage180.b", "xdut.xstage11.bank_in", "xdut.xstage11.a"]),
    (17, ["xdut.xstage180.bank_in", "xdut.xstage180.b", "xdut.xstage11.bank_in", "xdut.xstage11.b"])])
def test_off_switches_follow_the_word(word, expected):
    assert p1db.off_switch_terminals(CIRCUITS, word) == expected


def test_gate_with_no_control_is_refused(tmp_path):
    folder = Path(shutil.copytree(CIRCUITS, tmp_path / "circuits"))
    edit(folder / "islaps.sp", "XRa gate_a g vss rppd", "XRa gate_a g_float vss rppd")
    with pytest.raises(BadResult, match="xdut.xstage180.xbank.xma: no control level reaches its gate"):
        p1db.off_switch_terminals(folder, 0)


def test_unsaved_off_switch_terminal_is_refused(tmp_path):
    folder = copy_case(tmp_path)
    for path in folder.glob("p1db_*.txt"):
        if path.name != "p1db_powers.txt":
            edit(path, "xdut.xstage11.a ", "xdut.xstage11.c ")
    with pytest.raises(BadResult, match="off-switch terminals not saved by the deck: xdut.xstage11.a$"):
        p1db.reduce(folder, CIRCUITS)


def saved_nodes(deck):
    names = set()
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".save"):
            names.update(re.findall(r"v\(([^)]+)\)", line.lower()))
    return names


def test_deck_saves_every_switch_terminal_of_the_top_level():
    saved = saved_nodes(ROOT / "benches" / "p1db.sp")
    assert {p1db.SOURCE, p1db.OUTPUT} <= saved
    for word in range(32):
        terminals = {net for _, _, drain, source in p1db.switches(ROOT / "circuits", word)
                     for net in (drain, source) if net != "0"}
        assert terminals <= saved, f"word {word}: not saved {sorted(terminals - saved)}"


def test_every_bank_switch_turns_off_in_some_word():
    states = {}
    for word in range(32):
        for path, on, _, _ in p1db.switches(ROOT / "circuits", word):
            states.setdefault(path, set()).add(on)
    assert states and all(seen == {True, False} for seen in states.values())


# BAD FILES

def test_missing_files_are_refused(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "p1db_2.txt").unlink()
    with pytest.raises(BadResult, match=r"p1db_2.txt: no such file"):
        p1db.reduce(folder, CIRCUITS)
    (folder / "p1db_powers.txt").unlink()
    with pytest.raises(BadResult, match=r"p1db_powers.txt: no such file"):
        p1db.reduce(folder, CIRCUITS)


def test_truncated_wave_is_refused(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "p1db_3.txt"
    text = path.read_text()
    path.write_text(text[: text.rindex("\n", 0, len(text) // 2) + 1])
    with pytest.raises(BadResult, match=r"p1db_3.txt: ends at 0.2\d+ ns, before its hold of 0.5000 ns"):
        p1db.reduce(folder, CIRCUITS)
    path.write_text(text[: len(text) // 2])
    with pytest.raises(BadResult, match=r"p1db_3.txt:\d+: expected time and 9 finite values, found \d numbers"):
        p1db.reduce(folder, CIRCUITS)


def test_garbled_wave_is_refused(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "p1db_1.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BadResult, match=r"p1db_1.txt:41: not a row of numbers"):
        p1db.reduce(folder, CIRCUITS)


@pytest.mark.parametrize("old, new, message", [("word 0", "word zero", "first line is not 'word N'"),
                                               ("powers -10 8", "powers -10 B", "second line is not 'powers'"),
                                               ("powers -10 8 9.5", "powers -10 9.5 8", "do not rise"),
                                               ("hold_ns", "hold", "third line is not"),
                                               ("3 11 ", "3 1I ", r"p1db_powers.txt:8: not a row of numbers"),
                                               ("4 12.5 ", "4 ", r"p1db_powers.txt:9: expected 4 fields, found 3"),
                                               ("3 11 ", "4 11 ", "indices 0 1 2 4 4"),
                                               ("3 11 ", "3 11.5 ", "step 3 was run at 11.5 dBm, 11 was planned")])
def test_garbled_power_table_is_refused(tmp_path, old, new, message):
    folder = copy_case(tmp_path)
    edit(folder / "p1db_powers.txt", old, new)
    with pytest.raises(BadResult, match=message):
        p1db.reduce(folder, CIRCUITS)


def test_power_table_cut_short_is_refused(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "p1db_powers.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(BadResult, match="4 of the 5 planned power steps were run"):
        p1db.reduce(folder, CIRCUITS)


# COMMAND LINE

def run_p1db(*arguments):
    return subprocess.run([sys.executable, "-m", "islaps.p1db", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT)


def test_command_prints_the_figures():
    done = run_p1db(KNOWN, "--circuits", CIRCUITS)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "p1db_dbm = 10.2500" in lines
    assert "least_off_switch_v = -0.8000" in lines


def test_command_fails_on_a_list_short_of_compression(tmp_path):
    files = make_cases.p1db_files(make_cases.P1DB_POWERS_DBM[:4], make_cases.P1DB_COMPRESSION_DB[:3] + [0.9],
                                  make_cases.P1DB_HOLDS_NS[:4])
    done = run_p1db(write_case(tmp_path / "run", files), "--circuits", CIRCUITS)
    assert done.returncode != 0
    assert "not extrapolated" in done.stderr
    assert "=" not in done.stdout
