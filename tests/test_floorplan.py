from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import numpy as np
import pytest

from islaps import floorplan

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "floorplan"
SYNTHETIC = CASES / "synthetic"

FAKE_RECIPE = {
    "bank": "bankfake",
    "place": "below",
    "axis": ["in", "out"],
    "nodes": {"in": ["a"], "out": ["b"]},
    "coils": {
        "Xleft": ("node in", "ground", "above"),
        "Xright": ("node out", "ground", "above"),
    },
    "mirror": {"Xright": "Xleft"},
    "leads": {"a": "Xlead_a", "b": "Xlead_b"},
    "straps": {},
}


def fake_bank(folder, labels=("a", "b")):
    """A 100 x 10 um bank with ports a and b on its top edge, a MIM 3 um below each and a resistor 1 um below a."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bankfake")
    top.shapes(layout.layer(189, 4)).insert(db.DBox(-50, -10, 50, 0))
    pins = layout.layer(126, 25)
    for name, x in (("a", -40.0), ("b", 40.0)):
        if name in labels:
            top.shapes(pins).insert(db.DText(name, x, -0.15))
    for name, x, y, box in (("C1", -40.0, -5.5, (-5, -2.5, 5, 2.5)), ("C2", 40.0, -5.5, (-5, -2.5, 5, 2.5)),
                            ("R1", -40.0, -1.5, (-2, -0.5, 2, 0.5))):
        device = layout.create_cell(f"device_{name}")
        device.shapes(layout.layer(36, 0)).insert(db.DBox(*box))
        instance = top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
        instance.set_property(61, name)
    layout.write(str(folder / "bankfake.gds"))
    return folder


@pytest.fixture
def fake_stage(monkeypatch):
    monkeypatch.setitem(floorplan.RECIPES, "stagefake", FAKE_RECIPE)


def plan(folder, circuits=SYNTHETIC):
    return floorplan.plan_shifter(circuits, SYNTHETIC, SYNTHETIC / "islaps.sp", folder)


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


def test_loop_needs_a_positive_inductance():
    with pytest.raises(floorplan.FloorplanError, match="positive"):
        floorplan.loop_radius_um(0.0)


# ROUTES

def test_route_turns_around_the_bank():
    bank = (-10.0, -5.0, 10.0, 5.0)
    # Beside or above the bank a route is the plain rectilinear distance.
    assert floorplan.route_length(0.0, 5.0, -20.0, -5.0, bank) == pytest.approx(30.0)
    assert floorplan.route_length(0.0, 5.0, 4.0, 15.0, bank) == pytest.approx(14.0)
    # Straight below it goes round the nearer side, 4 um there and 4 um back.
    assert floorplan.route_length(6.0, 5.0, 6.0, -8.0, bank) == pytest.approx(13.0 + 8.0)


def test_strap_reaches_the_plane_round_the_bank():
    bank = (-10.0, -5.0, 10.0, 5.0)
    plane = floorplan.box_region(-100, -100, 100, 100) - floorplan.box_region(-25, -8, 25, 30)
    port = floorplan.Port("gnd", 0.0, 5.0, "top", 0.0)
    length, point = floorplan.plane_route(port, plane, bank)
    # Sideways the plane is 25 um away; round the bank's side it is 10 across and 13 down.
    assert length == pytest.approx(23.0)
    assert abs(point[0]) == pytest.approx(10.0)
    assert point[1] == pytest.approx(-8.0)


# SYNTHETIC STAGE

def test_leads_of_the_synthetic_stage(tmp_path, fake_stage):
    shifter, _ = plan(fake_bank(tmp_path))
    stage = shifter.stages[0]
    for name in ("Xlead_a", "Xlead_b"):
        wire = stage.wires[name]
        assert wire.inside == pytest.approx(3.0)
        assert wire.outside == pytest.approx(floorplan.CLEARANCE_UM, abs=0.01)
        assert wire.length == pytest.approx(13.0, abs=0.01)
    left, right = stage.loops["Xleft"], stage.loops["Xright"]
    assert left.radius == pytest.approx(10.0, abs=0.01)
    assert (left.x, left.y) == pytest.approx((-right.x, right.y))
    assert left.y == pytest.approx(left.keepout + floorplan.AXIS_CLEAR_UM)
    assert stage.ports == pytest.approx((-40.0, 40.0), abs=0.01)


def test_synthetic_stage_matches_its_netlist(tmp_path, fake_stage):
    shifter, netlists = plan(fake_bank(tmp_path))
    assert floorplan.compare(shifter, netlists) == []
    assert floorplan.main(["--check", "--circuits", str(SYNTHETIC), "--banks", str(SYNTHETIC),
                           "--top", str(SYNTHETIC / "islaps.sp"), "--layout", str(tmp_path)]) == 0


def test_check_fails_on_a_mismatched_netlist(tmp_path, fake_stage, capsys):
    layout = fake_bank(tmp_path)
    shifter, netlists = plan(layout, SYNTHETIC / "mismatch")
    problems = floorplan.compare(shifter, netlists)
    assert len(problems) == 3
    assert any("Xlead_a" in problem and "+3.0 um" in problem for problem in problems)
    assert any("Xlead_b" in problem and "not in" in problem for problem in problems)
    assert any("Xlead_c" in problem and "not in the floorplan" in problem for problem in problems)
    status = floorplan.main(["--check", "--circuits", str(SYNTHETIC / "mismatch"), "--banks", str(SYNTHETIC),
                             "--top", str(SYNTHETIC / "islaps.sp"), "--layout", str(layout)])
    assert status == 1
    assert "FLOORPLAN CHECK FAILED: 3 differences" in capsys.readouterr().out


def test_check_fails_on_a_line_shorter_than_the_floorplan_needs():
    line = {"name": "line1", "length": 100.0, "least": 150.0, "drawn": 150.0, "between": ("stage180", "stage11")}
    shifter = SimpleNamespace(stages=[], lines=[line])
    assert floorplan.compare(shifter, []) == [
        "line1: 100 um in the top level, the floorplan needs 150 um between stage180 and stage11"]
    assert floorplan.compare(SimpleNamespace(stages=[], lines=[dict(line, length=150.0)]), []) == []


def test_missing_label_is_an_error(tmp_path, fake_stage):
    with pytest.raises(floorplan.FloorplanError, match="no label for port b"):
        plan(fake_bank(tmp_path, labels=("a",)))


def test_missing_layout_is_an_error(tmp_path, fake_stage):
    with pytest.raises(floorplan.FloorplanError, match="no layout"):
        plan(tmp_path)


def test_two_pin_coil_is_an_error(tmp_path, fake_stage):
    with pytest.raises(floorplan.FloorplanError, match="a coil takes three"):
        plan(fake_bank(tmp_path), CASES / "old_style")


# RECIPES AGAINST THE CASE NETLISTS

@pytest.mark.parametrize("stage", sorted(floorplan.RECIPES))
def test_recipe_joins_what_the_netlist_joins(stage):
    recipe = floorplan.RECIPES[stage]
    pins = floorplan.bank_pins(ROOT / "circuits", [recipe["bank"]])
    netlist = floorplan.read_stage_netlist(CASES / "circuits", stage, pins)
    assert set(netlist.wires) == set(recipe["leads"].values()) | set(recipe["straps"].values())
    assert set(netlist.coils) == set(recipe["coils"])
    assert floorplan.connection_problems(stage, recipe, netlist) == []


def test_miswired_coil_is_reported():
    recipe = floorplan.RECIPES["stage90"]
    pins = floorplan.bank_pins(ROOT / "circuits", ["bank90"])
    netlist = floorplan.read_stage_netlist(CASES / "circuits", "stage90", pins)
    nets, inductance = netlist.coils["Xdrain_in"]
    netlist.coils["Xdrain_in"] = (("tap_out", nets[1]), inductance)
    problems = floorplan.connection_problems("stage90", recipe, netlist)
    assert any("Xdrain_in" in problem for problem in problems)
