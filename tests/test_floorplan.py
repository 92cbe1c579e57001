import copy
import math
import re
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from islaps import floorplan

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "floorplan"
SYNTHETIC = CASES / "synthetic"

# Each loop faces its junction along the axis, and its pin a lands 48.5 um less its radius short of it.
TABLE = {
    "top": {"rf_in": (-40.0, 60.0), "rf_out": (40.0, 60.0), "waypoints": {}},
    "stagefake": {
        "origin": (0.0, 0.0),
        "bank": (0.0, -5.0, 0),
        "loops": {"Xleft": (-100.0, 5.5, 0), "Xright": (100.0, 5.5, 180, "swap")},
        "junctions": {"in": (-40.0, 10.0), "out": (40.0, 10.0)},
        "waypoints": {},
    },
}


def fake_bank(folder, labels=("a", "b", "gnd_rf")):
    """The 100 x 10 um bank of bankfake.sp, its devices placed as that file says."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bankfake")
    top.shapes(layout.layer(189, 4)).insert(db.DBox(-50, -10, 50, 0))
    for name, x, y in (("a", -40.0, -0.15), ("b", 40.0, -0.15), ("gnd_rf", 0.0, -9.85)):
        if name in labels:
            top.shapes(layout.layer(126, 25)).insert(db.DText(name, x, y))
    for name, x, y, box in (("C1", -40.0, -5.5, (-5, -2.5, 5, 2.5)), ("C2", 40.0, -5.5, (-5, -2.5, 5, 2.5)),
                            ("C3", 0.0, -5.0, (-2.5, -2.5, 2.5, 2.5)), ("R1", -40.0, -1.5, (-2, -0.5, 2, 0.5))):
        device = layout.create_cell(f"device_{name}")
        device.shapes(layout.layer(36, 0)).insert(db.DBox(*box))
        instance = top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        instance.set_property(61, name)
    layout.write(str(folder / "bankfake.gds"))
    return folder


def changed(stage=None, top=None):
    table = copy.deepcopy(TABLE)
    table["stagefake"].update(stage or {})
    table["top"].update(top or {})
    return table


def plan(layout, circuits=SYNTHETIC, table=TABLE, top=SYNTHETIC / "islaps.sp"):
    return floorplan.plan_shifter(circuits, SYNTHETIC, top, layout, table)


def arguments(layout, circuits=SYNTHETIC):
    return ["--circuits", str(circuits), "--banks", str(SYNTHETIC), "--top", str(SYNTHETIC / "islaps.sp"),
            "--layout", str(layout)]


def rewritten(folder, name, old, new, source=SYNTHETIC):
    """A copy of a case netlist with one piece of text replaced."""
    text = (source / name).read_text()
    assert old in text
    (folder / name).write_text(text.replace(old, new))
    return folder


def traces(shifter):
    return {trace.name: trace for trace in shifter.traces}


@pytest.fixture
def layout(tmp_path):
    folder = tmp_path / "layout"
    folder.mkdir()
    return fake_bank(folder)


# LOOP RADIUS

def test_loop_of_ten_micrometres():
    # 1.2566 pH/um x 10 um x (ln(80 / 1.34) - 2) = 12.566 x 2.0894 = 26.25 pH
    assert floorplan.loop_inductance_ph(10.0) == pytest.approx(26.255, abs=0.001)
    assert floorplan.loop_radius_um(26.255) == pytest.approx(10.0, abs=0.001)


def test_radius_inverts_the_inductance():
    for inductance in (20.0, 137.4, 371.8, 1000.0):
        assert floorplan.loop_inductance_ph(floorplan.loop_radius_um(inductance)) == pytest.approx(inductance)


def test_fixed_point_steps_agree_within_a_percent():
    for inductance in np.geomspace(20.0, 1000.0, 60):
        exact = floorplan.loop_radius_um(inductance)
        assert floorplan.fixed_point_radius_um(inductance) == pytest.approx(exact, rel=0.01)


def test_fixed_point_radius_is_that_of_the_coil_subcircuit():
    chain = re.findall(r"^\.param (r\d)=\{(.*)\}$", (ROOT / "circuits" / "coil.sp").read_text(), re.MULTILINE)
    assert [name for name, _ in chain] == [f"r{k}" for k in range(1, 9)]
    for inductance in (51.6, 155.8, 239.8):
        values = {"ph": inductance, "ln": math.log, "max": max}
        for name, expression in chain:
            values[name] = eval(expression, {}, values)
        assert floorplan.fixed_point_radius_um(inductance) == pytest.approx(values["r8"], rel=1e-12)


def test_loop_needs_a_positive_inductance():
    with pytest.raises(floorplan.FloorplanError, match="positive"):
        floorplan.loop_radius_um(0.0)
    with pytest.raises(floorplan.FloorplanError, match="positive"):
        floorplan.fixed_point_radius_um(-5.0)


# LOOP TERMINALS

def test_pin_a_is_on_the_left_of_the_facing():
    loop = floorplan.Loop("stage", "Xcoil", 26.25, (0.0, 0.0), 90, False)
    assert loop.keepout == pytest.approx(loop.radius + 11.5)
    assert loop.terminal("a") == pytest.approx((-4.5, loop.keepout))
    assert loop.terminal("b") == pytest.approx((4.5, loop.keepout))
    swapped = floorplan.Loop("stage", "Xcoil", 26.25, (0.0, 0.0), 90, True)
    assert swapped.terminal("a") == pytest.approx((4.5, loop.keepout))


# SYNTHETIC STAGE

def test_trace_from_a_known_terminal(layout):
    shifter = plan(layout)
    left = shifter.stages[0].loops["Xleft"]
    assert left.radius == pytest.approx(10.04, abs=0.01)
    trace = traces(shifter)["Xtrace_left"]
    assert trace.kind == "junction trace"
    assert trace.path[0] == pytest.approx((-40.0, 10.0))
    assert trace.path[1] == pytest.approx((-100.0 + left.radius + 11.5, 10.0))
    assert trace.length == pytest.approx(48.5 - left.radius, abs=1e-9)


def test_leads_and_strap_add_their_length_in_the_bank(layout):
    found = traces(plan(layout))
    assert found["Xlead_a"].kind == "lead"
    assert found["Xlead_a"].inside == pytest.approx(3.0)
    assert found["Xlead_a"].length == pytest.approx(13.0)
    assert found["Xstrap"].kind == "strap"
    assert found["Xstrap"].length == pytest.approx(2.5)


def test_synthetic_stage_passes_the_check(layout, capsys):
    assert floorplan.check(plan(layout)) == []
    assert floorplan.main(["--check", *arguments(layout)], TABLE) == 0
    assert "floorplan check passed" in capsys.readouterr().out


def test_netlist_without_a_trace_fails(layout, capsys):
    problems = floorplan.check(plan(layout, CASES / "missing_trace"))
    assert problems == [f"stagefake node in: Xleft a lies 38.5 um from in in the floorplan, 0 um in "
                        f"{CASES / 'missing_trace' / 'stagefake.sp'}, which has no wire between them"]
    assert floorplan.main(["--check", *arguments(layout, CASES / "missing_trace")], TABLE) == 1
    assert "FLOORPLAN CHECK FAILED: 1 differences" in capsys.readouterr().out


def test_terminal_that_joins_nothing_fails(layout, tmp_path):
    circuits = rewritten(tmp_path, "stagefake.sp", "Xtrace_left in left vss wire length=38.5\n", "")
    problems = floorplan.check(plan(layout, circuits))
    assert len(problems) == 1
    assert problems[0].startswith("stagefake node left: Xleft a joins nothing")


@pytest.mark.parametrize("offset, passes", [(0.5, True), (-0.5, True), (2.0, False), (-2.0, False)])
def test_wire_length_is_held_to_a_micrometre(layout, tmp_path, offset, passes):
    drawn = 48.5 - floorplan.fixed_point_radius_um(26.25)
    written = f"{drawn + offset:.3f}"
    circuits = rewritten(tmp_path, "stagefake.sp", "Xtrace_left in left vss wire length=38.5",
                         f"Xtrace_left in left vss wire length={written}")
    problems = floorplan.check(plan(layout, circuits))
    if passes:
        assert problems == []
    else:
        assert len(problems) == 1
        assert problems[0].startswith(f"stagefake Xtrace_left: {float(written):g} um in ")
        assert f"{drawn:.1f} um in the floorplan" in problems[0]


def test_strap_must_be_written_as_a_strap(layout, tmp_path):
    circuits = rewritten(tmp_path, "stagefake.sp", "length={2.5*strap}", "length=2.5")
    problems = floorplan.check(plan(layout, circuits))
    assert len(problems) == 1
    assert "Xstrap" in problems[0] and "written as a number" in problems[0]


def test_waypoints_lengthen_a_wire(layout, tmp_path):
    table = changed(stage={"waypoints": {"Xtrace_left": [(-60.0, 30.0)]}})
    trace = traces(plan(layout, table=table))["Xtrace_left"]
    assert trace.length == pytest.approx(math.hypot(20.0, 20.0) + math.hypot(trace.path[-1][0] + 60.0, 20.0))


def test_node_without_a_place_fails(layout):
    problems = floorplan.check(plan(layout, table=changed(stage={"junctions": {"out": (40.0, 10.0)}})))
    assert any(problem.startswith("stagefake Xlead_a: 13 um") and "between unplaced in and port a" in problem
               for problem in problems)
    assert any(problem.startswith("stagefake Xtrace_left: 38.5 um") for problem in problems)
    assert any(problem.startswith("top Xline0: 50 um") for problem in problems)


@pytest.mark.parametrize("rf_in, passes", [((-40.0, 60.5), True), ((-40.0, 62.0), False), ((-40.0, 58.0), False)])
def test_line_length_is_held_to_a_micrometre(layout, rf_in, passes):
    problems = floorplan.check(plan(layout, table=changed(top={"rf_in": rf_in})))
    assert (problems == []) == passes
    if not passes:
        assert problems[0].startswith("top Xline0: 50 um in ")
        assert f"{rf_in[1] - 10.0:.1f} um in the floorplan from rf_in to stagefake in" in problems[0]


def test_line_of_any_length(layout, tmp_path):
    top = rewritten(tmp_path, "islaps.sp", "Xline0 rf_in n1 vss line length=50",
                    "Xline0 rf_in n1 vss line length=37.3") / "islaps.sp"
    table = changed(top={"rf_in": (-57.3, 30.0), "waypoints": {"Xline0": [(-40.0, 30.0)]}})
    assert floorplan.check(plan(layout, table=table, top=top)) == []


@pytest.mark.parametrize("place, message", [
    ((-75.0, 5.5, 0), "stagefake Xleft and stagefake Xright: rings"),
    ((60.0, -25.0, 90), "stagefake Xright: bankfake of stagefake"),
    ((20.0, 40.0, 0), "stagefake Xright: Xline1"),
])
def test_overlap_fails(layout, place, message):
    table = changed(stage={"loops": {"Xleft": (-100.0, 5.5, 0), "Xright": place}})
    problems = floorplan.check(plan(layout, table=table))
    assert any(problem.startswith(message) for problem in problems)


def test_bank_turns_and_mirrors(layout):
    turned = plan(layout, table=changed(stage={"bank": (0.0, -5.0, 180)})).stages[0]
    assert turned.position("bank_a") == pytest.approx((40.0, -10.0))
    mirrored = plan(layout, table=changed(stage={"bank": (0.0, -5.0, 0, "mirror")})).stages[0]
    assert mirrored.position("bank_a") == pytest.approx((-40.0, -10.0))
    assert mirrored.position("bank_gnd") == pytest.approx((0.0, 0.0))


def test_table_and_picture(layout, tmp_path, capsys):
    picture = tmp_path / "floorplan.png"
    assert floorplan.main(["--table", "--png", str(picture), *arguments(layout)], TABLE) == 0
    out = capsys.readouterr().out
    assert "longest junction trace 38.5 um, Xtrace_left of stagefake" in out
    assert "banks 1000 um2 in all" in out
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# INPUTS THAT CANNOT BE CHECKED

def test_missing_label_is_an_error(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="no label for port gnd_rf"):
        plan(fake_bank(tmp_path, labels=("a", "b")))


def test_missing_layout_is_an_error(tmp_path, capsys):
    with pytest.raises(floorplan.FloorplanError, match="no layout"):
        plan(tmp_path)
    assert floorplan.main(["--check", *arguments(tmp_path)], TABLE) == 2
    assert "no layout" in capsys.readouterr().err


def test_two_pin_coil_is_an_error(layout):
    with pytest.raises(floorplan.FloorplanError, match="a coil takes three"):
        plan(layout, CASES / "old_style")


def test_coil_without_a_place_is_an_error(layout):
    with pytest.raises(floorplan.FloorplanError, match="Xright .* has no place"):
        plan(layout, table=changed(stage={"loops": {"Xleft": (-100.0, 5.5, 0)}}))


# THE PROJECT

def test_project_floorplan_matches_its_netlists():
    shifter = floorplan.plan_shifter(ROOT / "circuits", ROOT / "circuits", ROOT / "circuits" / "islaps.sp",
                                     ROOT / "build" / "layout")
    assert floorplan.check(shifter) == []
