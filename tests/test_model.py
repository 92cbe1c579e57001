import re
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.network import a2s

from islaps import figures, model
from islaps.touchstone import BAND_HZ, BadResult

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FREQUENCY = skrf.Frequency.from_f(BAND_HZ, unit="hz")
OMEGA = 2 * np.pi * BAND_HZ


def delay_line(seconds, loss_db=0.0):
    transmission = 10 ** (-loss_db / 20) * np.exp(-1j * OMEGA * seconds)
    s = np.zeros((len(BAND_HZ), 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = transmission
    return skrf.Network(frequency=FREQUENCY, s=s, z0=50)


def l_section_abcd(inductance, capacitance):
    """Series coil then shunt capacitor, which is mismatched and faces each way differently."""
    abcd = np.zeros((len(BAND_HZ), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1 - OMEGA ** 2 * inductance * capacitance
    abcd[:, 0, 1] = 1j * OMEGA * inductance
    abcd[:, 1, 0] = 1j * OMEGA * capacitance
    abcd[:, 1, 1] = 1
    return abcd


def l_section(inductance, capacitance):
    return skrf.Network(frequency=FREQUENCY, s=a2s(l_section_abcd(inductance, capacitance), 50), z0=50)


def s_of_abcd(abcd, impedance=50.0):
    """S-parameters of a two-port from its ABCD matrix, written out rather than taken from scikit-rf."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1] / impedance, abcd[:, 1, 0] * impedance, abcd[:, 1, 1]
    denominator = a + b + c + d
    s = np.empty_like(abcd)
    s[:, 0, 0] = (a + b - c - d) / denominator
    s[:, 0, 1] = 2 * (a * d - b * c) / denominator
    s[:, 1, 0] = 2 / denominator
    s[:, 1, 1] = (-a + b - c + d) / denominator
    return s


def seconds_of(degrees):
    return degrees / 360 / 60e9


CHAIN = model.chain_of(ROOT / model.TOP)
LINE_LENGTHS = [element[1] for element in CHAIN if element[0] == "line"]
WEIGHTS = {"stage11": 11.25, "stage22": 22.5, "stage45": 45.0, "stage90": 90.0, "stage180": 180.0}


def known_lines(loss_db_per_um=0.0):
    """A delay line of 0.2 degree per um at 60 GHz for each line length of the top level."""
    return {length: delay_line(seconds_of(length / 5), loss_db_per_um * length) for length in set(LINE_LENGTHS)}


# TOP LEVEL

def test_chain_follows_the_top_level():
    stages = [element[1:] for element in CHAIN if element[0] == "stage"]
    assert stages == [("stage180", 4), ("stage11", 0), ("stage45", 2), ("stage22", 1), ("stage90", 3)]
    # Line k joins the stage before it to the stage after it, so the lengths come in the order of their names.
    written = re.findall(r"^Xline(\d) \S+ \S+ vss line length=([0-9.]+)", (ROOT / "circuits" / "islaps.sp").read_text(), re.M)
    assert [element[1] for element in CHAIN if element[0] == "line"] == [float(length) for _, length in sorted(written)]
    assert len(written) == 6


def test_broken_path_is_refused():
    with pytest.raises(BadResult, match="breaks at n5"):
        model.chain_of(CASES / "model" / "broken_top.sp")


# CASCADE OF KNOWN LINES

def test_cascade_of_delay_lines_adds_the_delays():
    lines = known_lines(loss_db_per_um=0.005)
    stages = {name: (delay_line(seconds_of(30.0), 1.0), delay_line(seconds_of(30.0 + weight), 1.5))
              for name, weight in WEIGHTS.items()}
    predicted = model.predict(CHAIN, lines, stages)
    centre = 6

    total_deg = sum(LINE_LENGTHS) / 5 + 5 * 30.0
    line_loss_db = 0.005 * sum(LINE_LENGTHS)
    assert figures.phase_deg(predicted[0].s[centre, 1, 0]) == pytest.approx(figures.wrap_signed(-total_deg), abs=1e-9)
    assert figures.gain_db(predicted[0].s[centre, 1, 0]) == pytest.approx(-(line_loss_db + 5 * 1.0), abs=1e-9)
    assert np.allclose(model.lags_at(predicted, centre), np.arange(32) * 11.25, atol=1e-9)
    assert figures.gain_db(predicted[31].s[centre, 1, 0]) == pytest.approx(-(line_loss_db + 5 * 1.5), abs=1e-9)
    bit180 = figures.lag_deg(figures.phase_deg(predicted[0].s[:, 1, 0]), figures.phase_deg(predicted[16].s[:, 1, 0]))
    assert np.allclose(bit180, 180 * BAND_HZ / 60e9, atol=1e-9)


def test_cascade_catches_a_sign_slip_in_a_stage():
    lines = known_lines()
    stages = {name: (delay_line(0.0), delay_line(seconds_of(weight))) for name, weight in WEIGHTS.items()}
    stages["stage45"] = (delay_line(0.0), delay_line(seconds_of(-45.0)))
    lags = model.lags_at(model.predict(CHAIN, lines, stages), 6)
    assert lags[4] == pytest.approx(315.0, abs=1e-9)
    assert figures.rms_phase_error(-lags) > 40


# ORDER

def test_swapped_stage_order_changes_the_result():
    lines = known_lines()
    stages = {name: (l_section(60e-12 + 10e-12 * index, 20e-15), l_section(150e-12 + 10e-12 * index, 60e-15))
              for index, name in enumerate(WEIGHTS)}
    swapped = list(CHAIN)
    first, second = swapped.index(("stage", "stage180", 4)), swapped.index(("stage", "stage11", 0))
    swapped[first], swapped[second] = swapped[second], swapped[first]

    plan = model.lags_at(model.predict(CHAIN, lines, stages), 6)
    other = model.lags_at(model.predict(swapped, lines, stages), 6)
    assert np.max(np.abs(figures.wrap_signed(plan - other))) > 1.0


def test_cascade_is_the_abcd_product_from_rf_in():
    sections = {"line": {length: (60e-12 + 0.4e-12 * length, 15e-15 + 0.2e-15 * length) for length in set(LINE_LENGTHS)}}
    sections.update({name: ((60e-12 + 10e-12 * index, 20e-15), (150e-12 + 10e-12 * index, 60e-15 + 5e-15 * index))
                     for index, name in enumerate(WEIGHTS)})
    lines = {length: l_section(*values) for length, values in sections["line"].items()}
    stages = {name: (l_section(*sections[name][0]), l_section(*sections[name][1])) for name in WEIGHTS}
    predicted = model.predict(CHAIN, lines, stages)

    assert CHAIN[0] == ("line", 50)
    for word in range(32):
        product = np.broadcast_to(np.eye(2, dtype=complex), (len(BAND_HZ), 2, 2))
        for element in CHAIN:
            if element[0] == "line":
                product = product @ l_section_abcd(*sections["line"][element[1]])
            else:
                product = product @ l_section_abcd(*sections[element[1]][word >> element[2] & 1])
        assert np.allclose(predicted[word].s, s_of_abcd(product), atol=1e-9), f"state {word}"


# AGREEMENT

def test_agreement_of_a_known_offset():
    lines = known_lines()
    stages = {name: (l_section(60e-12, 20e-15), l_section(150e-12, 60e-15)) for name in WEIGHTS}
    predicted = model.predict(CHAIN, lines, stages)
    values, _ = model.model_figures(CHAIN, lines, stages, predicted)
    assert values["agreement_deg"] == pytest.approx(0.0, abs=1e-9)

    shifted = [network.copy() for network in predicted]
    shifted[7].s = shifted[7].s * np.exp(-1j * np.radians(4.0))
    values, _ = model.model_figures(CHAIN, lines, stages, shifted)
    assert values["agreement_deg"] == pytest.approx(np.sqrt(16 / 32), abs=1e-9)


# DECKS

def test_deck_takes_cells_from_the_netlist_and_the_rest_by_full_path():
    text = model.deck(ROOT / "benches" / "states.sp", "/run/header.spice", CASES / "model" / "netlist.spice")
    lines = text.splitlines()
    assert lines[0].startswith("ISLAPS states")
    assert lines[1:3] == [".include /run/header.spice", f".include {CASES / 'model' / 'netlist.spice'}"]
    assert f".include {ROOT / 'circuits' / 'stage45.sp'}" in lines
    assert not any(line.endswith("driver.sp") for line in lines)
    assert text.count(".subckt sg13g2_buf_1") == 1
    assert text.index(".subckt sg13g2_buf_1") < text.index("Xbuf0")


# MODEL AGAINST TRANSISTORS

def test_loss_and_match_of_model_and_transistors():
    lines = known_lines()
    stages = {name: (l_section(20e-12, 8e-15), l_section(30e-12, 12e-15)) for name in WEIGHTS}
    predicted = model.predict(CHAIN, lines, stages)
    transistors = [network.copy() for network in predicted]
    transistors[5].s[:, 1, 0] *= 0.5
    transistors[5].s[:, 0, 1] *= 0.5
    transistors[2].s[:, 0, 0] = 0.3
    transistors[9].s[:, 1, 1] = 0.4
    values, _ = model.model_figures(CHAIN, lines, stages, transistors)

    centre = 6

    def worst_loss(networks):
        return max(-20 * np.log10(abs(network.s[centre, 1, 0])) for network in networks)

    def return_loss(networks, port):
        return min(np.min(-20 * np.log10(abs(network.s[:, port, port]))) for network in networks)

    assert values["transistor_worst_loss_db"] == pytest.approx(worst_loss(transistors), abs=1e-9)
    assert values["transistor_worst_loss_db"] == pytest.approx(-20 * np.log10(abs(predicted[5].s[centre, 1, 0]) / 2))
    assert values["transistor_return_loss_in_db"] == pytest.approx(-20 * np.log10(0.3), abs=1e-9)
    assert values["transistor_return_loss_out_db"] == pytest.approx(-20 * np.log10(0.4), abs=1e-9)
    assert values["model_worst_loss_db"] == pytest.approx(worst_loss(predicted), abs=1e-9)
    assert values["loss_difference_db"] == pytest.approx(worst_loss(predicted) - worst_loss(transistors), abs=1e-9)
    assert values["return_loss_in_difference_db"] == pytest.approx(
        return_loss(predicted, 0) + 20 * np.log10(0.3), abs=1e-9)
    assert values["return_loss_out_difference_db"] == pytest.approx(
        return_loss(predicted, 1) + 20 * np.log10(0.4), abs=1e-9)
    assert values["return_loss_in_difference_db"] != pytest.approx(values["return_loss_out_difference_db"], abs=0.1)


def test_printed_names_of_the_model():
    lines = known_lines()
    stages = {name: (l_section(60e-12, 20e-15), l_section(150e-12, 60e-15)) for name in WEIGHTS}
    values, _ = model.model_figures(CHAIN, lines, stages, model.predict(CHAIN, lines, stages))
    assert list(values)[:17] == [
        "agreement_deg", "model_rms_phase_error_deg", "model_rms_gain_error_db", "model_worst_loss_db",
        "model_return_loss_in_db", "model_return_loss_out_db", "model_bit180_min_deg", "model_bit180_max_deg",
        "transistor_rms_phase_error_deg", "transistor_worst_loss_db", "transistor_return_loss_in_db",
        "transistor_return_loss_out_db", "loss_difference_db", "return_loss_in_difference_db",
        "return_loss_out_difference_db", "isolated_rms_phase_error_deg", "interaction_deg"]
    assert values["loss_difference_db"] == 0.0
    assert values["return_loss_in_difference_db"] == 0.0
    assert values["return_loss_out_difference_db"] == 0.0


def test_line_bench_writes_every_line_of_the_top_level():
    # The model reads line_LENGTH.s2p for each line of the top level, so the line bench must list them all.
    deck = (ROOT / "benches" / "line.sp").read_text()
    listed = next(line.split()[2:] for line in deck.splitlines() if line.startswith("foreach microns"))
    assert {float(word) for word in listed} == set(LINE_LENGTHS)
