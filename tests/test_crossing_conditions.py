import json

import pytest

from edeclk import crossing_conditions
from edeclk.crossing_conditions import Crossing, CrossingError

TABLE = {
    "tt_25C_0v70": {"process": "tt", "vdd": 0.70, "temp": 25,
                    "params": {"res_scale": 1.0, "cap_scale": 1.0, "vt_sigma": 0.015, "wire_cap": 0.15e-15}},
    "ss_125C_0v665": {"process": "ss", "vdd": 0.665, "temp": 125,
                      "params": {"res_scale": 1.2, "cap_scale": 1.2, "vt_sigma": 0.015, "wire_cap": 0.15e-15}},
    "ff_n40C_0v735": {"process": "ff", "vdd": 0.735, "temp": -40,
                      "params": {"res_scale": 0.8, "cap_scale": 0.8, "vt_sigma": 0.015, "wire_cap": 0.15e-15}},
}


def copy():
    return json.loads(json.dumps(TABLE))


# PARAMETERS
def test_crossing_takes_its_process_corner_and_the_passive_extremes():
    assert crossing_conditions.crossing_params(Crossing("x", "ss", 0.665, -40, "own"), TABLE) == (
        "ss_125C_0v665", {"res_scale": 1.2, "cap_scale": 1.2, "vt_sigma": 0.015, "wire_cap": 0.15e-15})
    base, fast = crossing_conditions.crossing_params(Crossing("x", "ss", 0.665, 125, "fast"), TABLE)
    assert (base, fast["res_scale"], fast["cap_scale"]) == ("ss_125C_0v665", 0.8, 0.8)
    base, slow = crossing_conditions.crossing_params(Crossing("x", "ff", 0.735, -40, "slow"), TABLE)
    assert (base, slow["res_scale"], slow["cap_scale"]) == ("ff_n40C_0v735", 1.2, 1.2)


def test_extremes_follow_the_corners_not_the_order():
    table = copy()
    table["tt_25C_0v70"]["params"]["cap_scale"] = 1.3
    table["ff_n40C_0v735"]["params"]["res_scale"] = 0.7
    _, slow = crossing_conditions.crossing_params(Crossing("x", "ff", 0.735, -40, "slow"), table)
    _, fast = crossing_conditions.crossing_params(Crossing("x", "ss", 0.665, 125, "fast"), table)
    assert (slow["res_scale"], slow["cap_scale"], fast["res_scale"], fast["cap_scale"]) == (1.2, 1.3, 0.7, 0.8)


def test_unknown_process_fails():
    with pytest.raises(CrossingError, match="'nokit' has 0 corners"):
        crossing_conditions.crossing_params(Crossing("x", "nokit", 0.7, 25, "own"), TABLE)


@pytest.mark.parametrize("change", [
    lambda t: t["ss_125C_0v665"]["params"].pop("wire_cap"),
    lambda t: t["ss_125C_0v665"]["params"].update(vt_sigma="0.015"),
    lambda t: t["ss_125C_0v665"]["params"].update(res_scale=float("nan")),
    lambda t: t["ss_125C_0v665"]["params"].update(cap_scale=0.0),
    lambda t: t["tt_25C_0v70"]["params"].pop("res_scale"),
])
def test_missing_or_wrong_corner_parameter_fails(change):
    table = copy()
    change(table)
    with pytest.raises(CrossingError):
        crossing_conditions.crossing_params(Crossing("x", "ss", 0.665, 125, "fast"), table)


@pytest.mark.parametrize("crossing", [Crossing("x", "ss", 0.60, -40, "own"), Crossing("x", "ff", 0.7, 150, "own"),
                                      Crossing("x", "ff", 0.7, 25, "typical")])
def test_crossing_outside_the_ranges_or_with_unknown_passives_fails(crossing):
    with pytest.raises(CrossingError):
        crossing_conditions.crossing_params(crossing, TABLE)


def test_header_moves_the_corner(tmp_path):
    crossing = Crossing("ff_125C_0v665", "ff", 0.665, 125, "slow")
    folder, header, netlist = crossing_conditions.write_crossing(crossing, tmp_path)
    lines = header.read_text().splitlines()
    assert lines[0] == "* ff_125C_0v665, moved from ff_n40C_0v735"
    assert "7nm_FF.pm" in lines[1]
    for line in (".temp 125", ".param vdd=0.665", ".param res_scale=1.2", ".param cap_scale=1.2"):
        assert lines.count(line) == 1
    assert ".temp -40" not in lines and ".param vdd=0.735" not in lines
    assert ".subckt vco " in netlist.read_text()


def test_header_without_a_line_to_move_fails(tmp_path, monkeypatch):
    original = crossing_conditions.bench_corner

    def without_temp(corner, folder, cells=None):
        result = original(corner, folder, cells)
        header = result[2]
        header.write_text("".join(line for line in header.read_text().splitlines(keepends=True)
                                  if not line.startswith(".temp")))
        return result

    monkeypatch.setattr(crossing_conditions, "bench_corner", without_temp)
    with pytest.raises(CrossingError, match=".temp"):
        crossing_conditions.write_crossing(Crossing("x", "ss", 0.665, -40, "own"), tmp_path)


def test_pfd_conditions_take_the_spread_that_follows_the_temperature():
    found = {crossing.name: crossing_conditions.crossing_params(crossing, TABLE)
             for crossing in crossing_conditions.PFD_CROSSINGS}
    assert {name: (base, params["res_scale"], params["cap_scale"]) for name, (base, params) in found.items()} == {
        "tt_n40C_0v70_slow_passives": ("tt_25C_0v70", 1.2, 1.2),
        "tt_125C_0v70_fast_passives": ("tt_25C_0v70", 0.8, 0.8),
        "ff_125C_0v735": ("ff_n40C_0v735", 0.8, 0.8)}
    names = {crossing.name for crossing in crossing_conditions.CROSSINGS}
    assert not {crossing.name for crossing in crossing_conditions.PFD_CROSSINGS} & names
