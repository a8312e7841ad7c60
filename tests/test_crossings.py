import json
from pathlib import Path

import numpy as np
import pytest

from edeclk import (blocks, crossing_checks, crossing_conditions, crossing_note, crossing_runs, crossings, model,
                    provenance)
from edeclk.crossing_checks import Check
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


@pytest.fixture(autouse=True)
def known_circuits(monkeypatch):
    monkeypatch.setattr(crossing_note, "commit_of_circuits", lambda: ("abc1234", False))


def only(monkeypatch, checks, pfd_checks=()):
    monkeypatch.setattr(crossing_checks, "CHECKS", checks)
    monkeypatch.setattr(crossing_checks, "PFD_CHECKS", pfd_checks)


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
    folder, header, netlist = crossing_conditions.write_crossing(Crossing("ff_125C_0v665", "ff", 0.665, 125, "slow"), tmp_path)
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


# FIGURES
def fit(freq_hz=None, preset=0.35):
    points = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    rows = freq_hz or [[1e9 * (4 - 0.2 * band) * (1 + (v - 0.35)) for v in points] for band in range(16)]
    return model.Fit(corner="x", process="ss", vdd=0.7, temp=25, vctrl=points, freq_hz=rows,
                     leg_up_a=[1e-6 * 2 ** k for k in range(7)], leg_dn_a=[1e-6 * 2 ** k for k in range(7)],
                     r_ohm=1300, c1_f=64e-12, c2_f=2.2e-12, preset_level_v=preset, gain_step_up_v=0.05,
                     gain_step_dn_v=-0.05, preset_settle_s=2e-7, preset_step_v=0.1, preset_criterion_v=1e-3,
                     pfd_overlap_s=4e-11, pfd_delay_s=6e-11,
                     divider_delay_s=3e-11, sources=provenance.stamp(blocks.FIT_DECKS), generated_by="test")


def test_band_counts_at_the_bank_ends():
    # band 0 at 4.0 GHz counts 40 of 32 at N = 8, band 15 at 1.0 GHz counts 20 at N = 4
    assert crossing_checks.band_counts(fit()) == (8, 12)
    # 3.3 GHz leaves one count at N = 8, and 1.55 GHz one at N = 4
    points = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    rows = [[f * (1 + (v - 0.35)) for v in points] for f in np.linspace(3.3e9, 1.55e9, 16)]
    assert crossing_checks.band_counts(fit(rows)) == (1, 1)


def test_least_reach_takes_the_narrower_side():
    # every band spans -15% to +15% about vdd/2 with a linear curve
    assert crossing_checks.least_reach(fit()) == pytest.approx(15, abs=1e-6)
    points = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    rows = [[1e9 * (4 - 0.2 * band) * (1 + (v - 0.35)) for v in points] for band in range(16)]
    rows[5] = [1e9 * 3 * (1 + 2 * (v - 0.35)) if v > 0.35 else 1e9 * 3 * (1 + 0.5 * (v - 0.35)) for v in points]
    assert crossing_checks.least_reach(fit(rows)) == pytest.approx(7.5, abs=1e-6)
    assert crossing_checks.least_reach(fit(rows), [4, 6]) == pytest.approx(15, abs=1e-6)


@pytest.mark.parametrize("slope, verdict", [(1.8, "pass"), (18.5 / 15, "pass"), (17 / 15, "miss")])
def test_reach_check_leaves_the_drift_to_the_tracking_path(slope, verdict):
    # a linear band moves by slope times 0.15 V either side of vdd/2, so a slope of 18.5/15 reaches 18.5% (the
    # ring at ss); the 27% that vctrl once had to reach alone would fail all but the first
    points = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    rows = [[1e9 * (4 - 0.2 * band) * (1 + slope * (v - 0.35)) for v in points] for band in range(16)]
    reach = crossing_checks.least_reach(fit(rows))
    assert reach == pytest.approx(15 * slope, abs=1e-6)
    check = next(check for check in crossing_checks.CHECKS if check.figure == "least_reach_searchable_pct")
    assert check.low == 18
    assert crossing_checks.judge(check, {"least_reach_searchable_pct": reach}) == verdict


def test_pfd_gain_from_two_phases():
    lead = {"phase_pin_ps": -10.0, "net_width_ps": -9.0}
    lag = {"phase_pin_ps": 10.0, "net_width_ps": 11.0}
    assert crossing_runs.pfd_gain(lead, lag) == pytest.approx(1.0)
    # a dead zone leaves the net width flat
    assert crossing_runs.pfd_gain({"phase_pin_ps": -10.0, "net_width_ps": 0.0},
                              {"phase_pin_ps": 10.0, "net_width_ps": 0.0}) == 0
    # swapped runs give a negative step, which cannot be read
    with pytest.raises(CrossingError):
        crossing_runs.pfd_gain(lag, lead)
    with pytest.raises(KeyError):
        crossing_runs.pfd_gain({"net_width_ps": 1.0}, lag)


# JUDGEMENT
def test_judge_against_each_side():
    low = Check("vco", "spare", "spare", "", low=2)
    high = Check("refbuf", "rise", "rise", "ps", high=20)
    both = Check("pfd", "gain", "gain", "", low=0.8, high=1.2)
    assert [crossing_checks.judge(low, {"spare": v}) for v in (1, 2, 3)] == ["miss", "pass", "pass"]
    assert [crossing_checks.judge(high, {"rise": v}) for v in (19, 20, 40)] == ["pass", "pass", "miss"]
    assert [crossing_checks.judge(both, {"gain": v}) for v in (0.5, 1.0, 2.0)] == ["miss", "pass", "miss"]


def test_missing_or_garbled_figure_is_not_printed():
    check = Check("refbuf", "rise", "rise", "ps", high=20)
    assert crossing_checks.judge(check, {}) == "not printed"
    assert crossing_checks.judge(check, {"rise": float("nan")}) == "not printed"
    shown = Check("lpf", "settle", "settle", "ns")
    assert crossing_checks.judge(shown, {"settle": 200}) == "pass"
    assert crossing_checks.judge(shown, {}) == "not printed"


def result(name, **figures):
    return {"crossing": {"name": name, "process": "ss", "vdd": 0.665, "temp": -40, "passives": "own"},
            "base": "ss_125C_0v665", "params": {"res_scale": 1.2, "cap_scale": 1.2}, "figures": figures,
            "failures": {}, "wall_s": 1.0, "cpu_s": 2.0}


def test_note_marks_a_miss_and_a_missing_figure(monkeypatch):
    only(monkeypatch, (Check("refbuf", "rise", "ref_rise_ps", "ps", high=20),
                       Check("vco", "spare", "band0_spare_counts", "", low=2, digits=0)))
    text, found = crossing_note.note([result("a", ref_rise_ps=30.0, band0_spare_counts=4.0),
                                  result("b", ref_rise_ps=12.0)], "make crossings")
    assert found == ["refbuf ref_rise_ps at a (30)", "vco band0_spare_counts at b (not printed)"]
    assert "| refbuf | rise (ps) | ≤ 20 ps | function | **30** miss | 12 |" in text
    assert "| vco | spare | ≥ 2 | plan | 4 | not printed |" in text


def test_collect_fails_without_a_result(tmp_path):
    with pytest.raises(CrossingError, match="no result"):
        crossings.collect(tmp_path)


def test_collect_takes_the_loop_rows_again_from_the_fit(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", ())
    folder = tmp_path / crossing.name
    folder.mkdir()
    stored = result(crossing.name, relock_us=99.0, ref_rise_ps=12.0)
    stored["failures"]["loop model"] = "stale"
    (folder / "result.json").write_text(json.dumps(stored))
    fit().to_json(folder / "fit.json")
    figures = crossings.collect(tmp_path, reference=())[0]["figures"]
    assert figures["ref_rise_ps"] == 12.0
    assert figures["band0_spare_counts"] == 8
    assert figures["relock_us"] == pytest.approx(crossing_checks.fit_figures(fit())[0]["relock_us"])
    assert figures["relock_us"] != 99.0


def test_collect_fails_on_a_result_of_another_crossing(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    (tmp_path / crossing.name).mkdir()
    (tmp_path / crossing.name / "result.json").write_text(json.dumps(result("ff_125C_0v665")))
    with pytest.raises(CrossingError, match="not a result"):
        crossings.collect(tmp_path, reference=())


def test_close_to_a_limit_on_either_side():
    low = Check("vco", "spare", "spare", "", low=2)
    high = Check("loop model", "relock", "relock", "µs", high=3)
    assert [crossing_checks.close(low, {"spare": v}) for v in (1, 2, 2.1, 3)] == [False, True, True, False]
    assert [crossing_checks.close(high, {"relock": v}) for v in (2.5, 2.8, 3.0, 3.1)] == [False, True, True, False]
    assert not crossing_checks.close(Check("vco", "failures", "failures", "", high=0), {"failures": 0})
    assert not crossing_checks.close(Check("lpf", "settle", "settle", "ns"), {"settle": 1})
    both = Check("div", "ratio", "ratio", "", low=7.99, high=8.01)
    assert [crossing_checks.close(both, {"ratio": v}) for v in (7.991, 8.0, 8.0095)] == [True, False, True]


def test_corner_column_is_shown_but_not_judged(monkeypatch):
    only(monkeypatch, (Check("refbuf", "rise", "ref_rise_ps", "ps", high=20),
                       Check("div", "ratio", "div_ratio_3g2", "", low=7.99, high=8.01)))
    corner = dict(result("tt_25C_0v70", ref_rise_ps=30.0), corner=True)
    text, found = crossing_note.note([result("a", ref_rise_ps=12.0, div_ratio_3g2=8.0), corner], "make crossings")
    assert found == []
    assert "| refbuf | rise (ps) | ≤ 20 ps | function | 12 | **30** miss |" in text
    assert "| div | ratio | 7.99 to 8.01 | function | 8 | not rerun |" in text
    assert "tt_25C_0v70 (corner)" in text and "1 of 2 at" not in text


def test_optional_check_not_run_is_no_miss_but_a_garbled_one_is(monkeypatch):
    check = Check("cp", "seeds", "static_phase_seeds_ps", "ps", high=25, optional=True)
    assert crossing_checks.judge(check, {}) == "not run"
    assert crossing_checks.judge(check, {"static_phase_seeds_ps": float("nan")}) == "not printed"
    assert crossing_checks.judge(check, {"static_phase_seeds_ps": 27.0}) == "miss"
    only(monkeypatch, (check,))
    text, found = crossing_note.note([result("a"), result("b", static_phase_seeds_ps=27.0)], "make crossings")
    assert found == ["cp static_phase_seeds_ps at b (27)"]
    assert "| not run | **27** miss |" in text
    assert "0 of 0 at a, 0 of 1 at b" in text


# SEED ROWS
SMALL_CHECKS = (Check("refbuf", "rise", "ref_rise_ps", "ps", high=20),
                Check("cp", "seeds", "static_phase_seeds_ps", "ps", high=25, optional=True),
                Check("cp", "least unit", "unit_current_min_ua", "µA", optional=True),
                Check("loop model", "relock", "relock_us", "µs", high=3))
SMALL_CROSSINGS = (Crossing("a", "ss", 0.665, -40, "own"), Crossing("b", "ss", 0.665, 125, "fast"))


def seeds_run(phase, unit=1.48, seed=17):
    return {"static_phase_error_ps": phase, "unit_current_min_ua": unit, "least_code": 24, "typical_code": 33,
            "greatest_code": 125, "worst_seed": seed, "worst_level_v": 0.465, "worst_code": 24, "wall_s": 9.0}


@pytest.fixture
def small_note(monkeypatch):
    only(monkeypatch, SMALL_CHECKS)
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", SMALL_CROSSINGS)
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", ())
    corner = dict(result("tt_25C_0v70", ref_rise_ps=12.0, relock_us=2.5), corner=True)
    corner["params"] = {"res_scale": 1.0, "cap_scale": 1.0}
    text, found = crossing_note.note([result("a", ref_rise_ps=12.0, relock_us=2.9),
                                  result("b", ref_rise_ps=19.0, relock_us=2.0, static_phase_seeds_ps=27.0,
                                         unit_current_min_ua=1.51), corner], "make crossings")
    assert found == ["cp static_phase_seeds_ps at b (27)"]
    return text


def changed(before, after):
    old, new = before.splitlines(), after.splitlines()
    return [line for line in old if line not in new], [line for line in new if line not in old]


def test_seed_rows_rewrite_one_column_and_what_follows_from_it(small_note):
    text, found = crossing_note.seed_rows(small_note, "b", seeds_run(23.0), "`seeds run`")
    assert found == []
    assert "| cp | seeds (ps) | ≤ 25 ps | static_phase row | not run | 23 | not run |" in text
    assert "| cp | least unit (µA) | shown | shown | not run | 1.48 | not run |" in text
    assert "Judged checks passed: 2 of 2 at a, 3 of 3 at b." in text
    # 23 ps lies within 10% of 25 ps, after b's 19 ps rise and a's 2.9 us relock
    near = text.split(crossing_note.NEAR + "\n\n")[1].split("\n\n")[0].splitlines()
    assert near == ["- loop model relock_us at a (2.9 against ≤ 3 µs)",
                    "- refbuf ref_rise_ps at b (19 against ≤ 20 ps)",
                    "- cp static_phase_seeds_ps at b (23 against ≤ 25 ps)"]
    assert "Every check passes at every crossing." in text and crossing_note.MISSES not in text
    assert crossing_note.CAUSES["static_phase_seeds_ps"] not in text
    paragraph = [line for line in text.splitlines() if line.startswith(crossing_note.SEEDS_NOTE)]
    assert len(paragraph) == 1
    assert "at b, at the pump bench's codes 24, 33 and 125" in paragraph[0] and "(`seeds run`)" in paragraph[0]
    assert "seed 17 at 0.465 V and code 24" in paragraph[0] and "kept from earlier runs" not in paragraph[0]
    gone, added = changed(small_note, text)
    assert not any(line.startswith("| refbuf") or line.startswith("| loop model") or line.startswith("| a ")
                   for line in gone)


def test_seed_rows_keep_a_miss_with_its_cause_and_rewrite_again(small_note):
    first, found = crossing_note.seed_rows(small_note, "b", seeds_run(28.5), "`seeds run`")
    assert found == ["cp static_phase_seeds_ps at b (28.5)"]
    assert "| **28.5** miss |" in first and "2 of 3 at b" in first
    assert f"{crossing_note.MISSES}\n\n- cp static_phase_seeds_ps at b (28.5)\n\n" in first
    assert crossing_note.CAUSES["static_phase_seeds_ps"] in first
    assert "static_phase_seeds_ps at b (28.5 against" not in first
    again, _ = crossing_note.seed_rows(first, "b", seeds_run(28.5), "`seeds run`")
    assert again == first
    # a later run at the other crossing keeps b's cells and says so
    other, found = crossing_note.seed_rows(first, "a", seeds_run(10.0, unit=1.6, seed=3), "`other run`")
    assert found == ["cp static_phase_seeds_ps at b (28.5)"]
    assert "| cp | seeds (ps) | ≤ 25 ps | static_phase row | 10 | **28.5** miss | not run |" in other
    assert "3 of 3 at a, 2 of 3 at b" in other
    assert "kept from earlier runs" in other and "seed 3 at" in other


def test_seed_rows_refuse_a_garbled_run_or_note(small_note):
    broken = seeds_run(23.0)
    del broken["unit_current_min_ua"]
    with pytest.raises(CrossingError):
        crossing_note.seed_rows(small_note, "b", broken, "`seeds run`")
    with pytest.raises(CrossingError):
        crossing_note.seed_rows(small_note, "b", dict(seeds_run(23.0), static_phase_error_ps=float("nan")), "`run`")
    with pytest.raises(CrossingError):
        crossing_note.seed_rows(small_note, "c", seeds_run(23.0), "`seeds run`")
    with pytest.raises(CrossingError):
        crossing_note.seed_rows(small_note.replace("| 12 | 19 |", "| 12 | nineteen |"), "b", seeds_run(23.0), "`run`")
    with pytest.raises(CrossingError):
        crossing_note.seed_rows("# Crossings\n", "b", seeds_run(23.0), "`seeds run`")


# ONE CROSSING AGAIN
def test_crossing_rows_rewrite_one_column_and_keep_the_seeds(small_note):
    again = result("a", ref_rise_ps=21.0)
    again["failures"] = {"tune 0 4": "SimError: vco_tune.sp: Error: Transient op failed", "fit": "no fit"}
    again["cpu_s"] = 1234.4
    text, found = crossing_note.crossing_rows(small_note, again, "`run` on abc9999", ("abc1234", False))
    assert found == ["refbuf ref_rise_ps at a (21)", "loop model relock_us at a (not printed)",
                     "cp static_phase_seeds_ps at b (27)"]
    assert "| refbuf | rise (ps) | ≤ 20 ps | function | **21** miss | 19 | 12 |" in text
    assert "| loop model | relock (µs) | ≤ 3 µs | relock row | not printed | 2 | 2.5 |" in text
    assert "| cp | seeds (ps) | ≤ 25 ps | static_phase row | not run | **27** miss | not run |" in text
    assert "Judged checks passed: 0 of 2 at a, 2 of 3 at b." in text
    assert "| a | ss | 0.665 | -40 | 1.2 | 1.2 | ss_125C_0v665 | every block | 1234 |" in text
    assert ("The runs at a were made again on the circuits of commit abc1234 (`run` on abc9999), and every other "
            "run on those of commit abc1234.") in text
    assert "- a, tune 0 4: SimError: vco_tune.sp: Error: Transient op failed" in text
    assert "At a no fit was made" in text
    assert "- loop model relock_us at a (2.9 against ≤ 3 µs)" not in text
    later, _ = crossing_note.crossing_rows(text, result("b", ref_rise_ps=12.0, relock_us=2.0), "`run` on abc9999",
                                           ("abc1234", False))
    assert "The runs at a and b were made again on the circuits of commit abc1234" in later
    assert "| cp | seeds (ps) | ≤ 25 ps | static_phase row | not run | **27** miss | not run |" in later


def test_crossing_rows_refuse_another_run_or_a_garbled_note(small_note):
    again = result("a", ref_rise_ps=12.0, relock_us=2.9)
    with pytest.raises(CrossingError, match="cannot join them"):
        first, _ = crossing_note.crossing_rows(small_note, again, "`run` on abc9999", ("abc1234", False))
        crossing_note.crossing_rows(first, result("b"), "`other` on abc0000", ("abc1234", False))
    with pytest.raises(CrossingError, match="differs"):
        crossing_note.crossing_rows(small_note, again, "`run`", ("abc1234", True))
    with pytest.raises(CrossingError, match="other than"):
        crossing_note.crossing_rows(small_note, dict(again, stale_netlists=["a/cells.spice"]), "`run`",
                                    ("abc1234", False))
    with pytest.raises(CrossingError, match="unknown"):
        crossing_note.crossing_rows(small_note, result("c"), "`run`", ("abc1234", False))
    with pytest.raises(CrossingError, match="which circuits"):
        crossing_note.crossing_rows(small_note.replace("Every run was made", "Each run was made"), again, "`run`",
                                    ("abc1234", False))


def test_rows_option_takes_one_clean_commit(tmp_path, small_note, monkeypatch):
    note = tmp_path / "crossings.md"
    note.write_text(small_note)
    for name, commit in (("a", "abc9999"), ("b", "abc9999 with changes")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "result.json").write_text(json.dumps(dict(result(name, ref_rise_ps=12.0),
                                                                     commit=commit)))
    assert crossings.main(["--dir", str(tmp_path), "--out", str(note), "--rows", "a", "--rows", "b"]) == 1
    assert note.read_text() == small_note
    assert crossings.main(["--dir", str(tmp_path), "--out", str(note), "--rows", "a"]) == 0
    assert "(`python3 -m edeclk.crossings --only a` on abc9999)" in note.read_text()
    with pytest.raises(SystemExit):
        crossings.main(["--rows", "a", "--collect"])


def test_seed_rows_from_a_finished_run(tmp_path, small_note):
    note = tmp_path / "crossings.md"
    note.write_text(small_note)
    assert crossings.main(["--seed-rows", "b", "--dir", str(tmp_path), "--out", str(note)]) == 1
    assert note.read_text() == small_note
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "pump_seeds.json").write_text(json.dumps(seeds_run(21.0)))
    assert crossings.main(["--seed-rows", "b", "--dir", str(tmp_path), "--out", str(note)]) == 0
    assert "| 21 |" in note.read_text()
    assert "`python3 -m edeclk.crossings --seeds b`" in note.read_text()
    with pytest.raises(SystemExit):
        crossings.main(["--seed-rows", "b", "--seeds", "b", "--dir", str(tmp_path), "--out", str(note)])


def test_seed_rows_of_the_committed_note():
    before = (crossing_note.ROOT / "doc" / "crossings.md").read_text()
    name = "ss_125C_0v665_fast_passives"
    text, found = crossing_note.seed_rows(before, name, seeds_run(24.0), "`seeds run`")
    assert not any(f"static_phase_seeds_ps at {name} " in item for item in found)
    assert found == crossing_note.list_items(before.splitlines(), crossing_note.MISSES)[1]
    gone, added = changed(before, text)
    for line in gone + added:
        assert (line.startswith("| cp |") or line.startswith("Judged") or line.startswith(crossing_note.SEEDS_NOTE)
                or line.startswith("- cp static_phase_seeds_ps at " + name) or line.startswith(crossing_note.MISSES)
                or line.startswith("Every check passes") or line == ""
                or line == crossing_note.CAUSES["static_phase_seeds_ps"] or line.startswith("The static phase is")), line


def test_pump_seeds_take_the_fixed_codes_without_a_fit(tmp_path, monkeypatch):
    taken = []

    def fake_seeds(folder, header, netlist, vdd, codes, seeds, workers):
        taken.append((codes, seeds, vdd))
        cases = [crossing_runs.pump.Case(seed, level, code, 3e-12, 1.2e-6 * code, 1.3e-6 * code)
                 for seed in seeds for level, code in crossing_runs.pump.blocks(vdd, codes)]
        return [([case for case in cases if case.seed == seed], [-6e-9], 1e-3) for seed in seeds]

    monkeypatch.setattr(crossing_runs.pump, "run_seeds", fake_seeds)
    crossing = next(c for c in crossing_conditions.CROSSINGS if c.name == "ss_125C_0v665_fast_passives")
    figures = crossing_runs.pump_seeds(crossing, tmp_path, 2)
    assert taken == [((24, 33, 125), crossing_runs.pump.SEEDS, 0.665)]
    assert (figures["least_code"], figures["typical_code"], figures["greatest_code"]) == (24, 33, 125)
    assert figures["static_phase_error_ps"] == pytest.approx(3.0)


def test_phases_nominal_tunes_the_calibrated_band_from_the_fit(monkeypatch):
    fitted = fit()
    band = model.calibrate(fitted, 8).band
    runs = []

    def fake_run(self, name, vctrl, seed=None):
        runs.append((self.band, vctrl))
        return {"freq": 0.98 * fitted.freq(band, vctrl)}

    monkeypatch.setattr(crossing_runs.phases.PhasesBench, "run", fake_run)
    vctrl, result, tried = crossing_runs.phases_nominal("unused", None, None, 0.7, fitted)
    assert {run_band for run_band, _ in runs} == {band}
    assert runs[0][1] == pytest.approx(fitted.vctrl_for(band, 3.2e9), abs=2e-3)
    assert abs(result["freq"] / 3.2e9 - 1) <= crossing_runs.phases.FREQ_TOLERANCE
    assert vctrl > runs[0][1]


# PFD
def transfer(phase, reset, net, swing=100.5, skew=0.0):
    return {"phase_pin_ps": phase, "reset_pulse_ps": reset, "net_width_ps": net, "pulse_swing_pct": swing,
            "skew_ps": skew}


def test_pfd_figures_from_the_three_runs():
    runs = {"pfd zero": transfer(0.0, 25.3, 0.0, swing=100.8),
            "pfd lead": transfer(-10.0, 24.0, -11.06, swing=92.0, skew=0.03),
            "pfd lag": transfer(10.0, 24.1, 11.06, skew=-0.2)}
    figures = crossing_runs.pfd_figures(runs)
    assert figures["pfd_overlap_ps"] == 25.3
    assert (figures["pfd_overlap_lead_ps"], figures["pfd_overlap_lag_ps"]) == (24.0, 24.1)
    assert (figures["pfd_lead_net_ps"], figures["pfd_lag_net_ps"]) == (-11.06, 11.06)
    assert figures["pfd_gain"] == pytest.approx(1.106)
    assert figures["pfd_swing_pct"] == 92.0 and figures["pfd_skew_ps"] == 0.2


@pytest.mark.parametrize("change", [lambda runs: runs.pop("pfd zero"),
                                    lambda runs: runs["pfd lag"].pop("pulse_swing_pct"),
                                    lambda runs: runs["pfd lead"].update(reset_pulse_ps=float("nan"))])
def test_pfd_figures_refuse_a_missing_run_or_figure(change):
    runs = {"pfd zero": transfer(0.0, 30.0, 0.0), "pfd lead": transfer(-10.0, 29.0, -10.5),
            "pfd lag": transfer(10.0, 29.0, 10.5)}
    change(runs)
    with pytest.raises(CrossingError):
        crossing_runs.pfd_figures(runs)


def test_pfd_checks_hold_the_plan_window():
    overlap, gain, swing, skew = (next(check for check in crossing_checks.PFD_CHECKS if check.figure == figure)
                                  for figure in ("pfd_overlap_ps", "pfd_gain", "pfd_swing_pct", "pfd_skew_ps"))
    assert [crossing_checks.judge(overlap, {"pfd_overlap_ps": v}) for v in (24.9, 25.3, 45.0, 45.1)] == [
        "miss", "pass", "pass", "miss"]
    assert [crossing_checks.judge(gain, {"pfd_gain": v}) for v in (0.99, 1.0, 1.2, 1.21)] == [
        "miss", "pass", "pass", "miss"]
    assert crossing_checks.judge(swing, {"pfd_swing_pct": 85.0}) == "miss"
    assert crossing_checks.judge(skew, {"pfd_skew_ps": 5.5}) == "miss"
    assert not {check.figure for check in crossing_checks.PFD_CHECKS} & {check.figure for check in crossing_checks.CHECKS}


def test_pfd_conditions_take_the_spread_that_follows_the_temperature():
    found = {crossing.name: crossing_conditions.crossing_params(crossing, TABLE) for crossing in crossing_conditions.PFD_CROSSINGS}
    assert {name: (base, params["res_scale"], params["cap_scale"]) for name, (base, params) in found.items()} == {
        "tt_n40C_0v70_slow_passives": ("tt_25C_0v70", 1.2, 1.2),
        "tt_125C_0v70_fast_passives": ("tt_25C_0v70", 0.8, 0.8),
        "ff_125C_0v735": ("ff_n40C_0v735", 0.8, 0.8)}
    assert not {crossing.name for crossing in crossing_conditions.PFD_CROSSINGS} & {c.name for c in crossing_conditions.CROSSINGS}


def test_pfd_crossing_runs_the_three_phases_alone(tmp_path, monkeypatch):
    runs = []

    def fake_simulate(self, deck, params, name, seed=None, options=None, may_fail=()):
        runs.append((deck, params["phase_ps"], self.folder.name))
        return transfer(params["phase_ps"], 30.0 - abs(params["phase_ps"]) / 10, 1.1 * params["phase_ps"])

    monkeypatch.setattr(crossing_runs.Run, "simulate", fake_simulate)
    crossing = crossing_conditions.PFD_CROSSINGS[0]
    result = crossing_runs.run_pfd_crossing(crossing, tmp_path, 2)
    assert sorted(runs) == [("pfd_transfer.sp", -10, "pfd_lead"), ("pfd_transfer.sp", 0, "pfd_zero"),
                            ("pfd_transfer.sp", 10, "pfd_lag")]
    assert result["pfd_only"] and result["failures"] == {}
    assert result["figures"]["pfd_overlap_ps"] == 30.0 and result["figures"]["pfd_gain"] == pytest.approx(1.1)
    assert result["params"]["res_scale"] == max(corner["params"]["res_scale"] for corner in
                                                crossing_runs.corners().values())


def test_pfd_crossing_records_a_failed_run(tmp_path, monkeypatch):
    def fake_simulate(self, deck, params, name, seed=None, options=None, may_fail=()):
        if params["phase_ps"] > 0:
            raise crossing_runs.SimError("the run stopped before its end mark")
        return transfer(params["phase_ps"], 30.0, params["phase_ps"])

    monkeypatch.setattr(crossing_runs.Run, "simulate", fake_simulate)
    result = crossing_runs.run_pfd_crossing(crossing_conditions.PFD_CROSSINGS[1], tmp_path, 1)
    assert result["figures"] == {} and list(result["failures"]) == ["pfd lag"]


PFD_SMALL = (Check("pfd", "overlap", "pfd_overlap_ps", "ps", low=25, high=45),
             Check("pfd", "gain", "pfd_gain", "", low=1.0, high=1.2))


def test_note_puts_the_pfd_conditions_in_their_own_table(monkeypatch):
    only(monkeypatch, (Check("refbuf", "rise", "ref_rise_ps", "ps", high=20),), PFD_SMALL)
    pfd = dict(result("tt_125C_0v70_fast_passives", pfd_overlap_ps=24.5, pfd_gain=1.13), pfd_only=True)
    pfd["crossing"].update(process="tt", vdd=0.7, temp=125, passives="fast")
    corner = dict(result("tt_25C_0v70", ref_rise_ps=12.0, pfd_overlap_ps=30.9, pfd_gain=1.1), corner=True)
    text, found = crossing_note.note([result("a", ref_rise_ps=12.0, pfd_overlap_ps=37.3, pfd_gain=1.01), pfd, corner],
                                 "make crossings")
    assert found == ["pfd pfd_overlap_ps at tt_125C_0v70_fast_passives (24.5)"]
    assert "| Block | Check | Limit | Basis | a | tt_25C_0v70 (corner) |" in text
    assert "| tt_125C_0v70_fast_passives | tt | 0.7 | 125 | 1.2 | 1.2 | ss_125C_0v665 | PFD only | 2 |" in text
    assert "| a | 0.665 | -40 | 1.2 | 1.2 | 37.3 | 1.01 |" in text
    assert "| tt_125C_0v70_fast_passives | 0.7 | 125 | 1.2 | 1.2 | **24.5** miss | 1.13 |" in text
    assert "| tt_25C_0v70 (corner) | 0.665 | -40 | 1.2 | 1.2 | 30.9 | 1.1 |" in text
    assert "Judged checks passed: 1 of 1 at a." in text
    assert "PFD checks passed: 2 of 2 at a, 1 of 2 at tt_125C_0v70_fast_passives." in text
    assert "- pfd pfd_gain at a (1.01 against 1 to 1.2)" in text
    assert "Every run was made on the circuits of commit abc1234." in text


def test_note_names_runs_on_other_circuits(monkeypatch):
    only(monkeypatch, (Check("refbuf", "rise", "ref_rise_ps", "ps", high=20),))
    stale = dict(result("b", ref_rise_ps=12.0), stale_netlists=["b/cells.spice"])
    text, _ = crossing_note.note([result("a", ref_rise_ps=12.0), stale], "make crossings")
    assert "written: b. The others ran on the circuits of commit abc1234." in text
    text, _ = crossing_note.note([result("a", ref_rise_ps=12.0)], "make crossings", ("abc1234", True))
    assert "with changes after commit abc1234" in text


def test_stale_netlists_against_the_checkout(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "corner_cells.spice").write_text(crossing_note.netlist_text(crossing_note.leaf_cells()))
    (tmp_path / "run" / "cells.spice").write_text(crossing_note.netlist_text(crossing_runs.pump.CELLS))
    assert crossing_note.stale_netlists(tmp_path) == []
    (tmp_path / "old").mkdir()
    (tmp_path / "old" / "cells.spice").write_text(crossing_note.netlist_text(crossing_runs.pump.CELLS).replace("nfin=12", "nfin=9"))
    assert crossing_note.stale_netlists(tmp_path) == [tmp_path / "old" / "cells.spice"]


def test_seeds_paragraph_names_every_seeds_run():
    a = dict(result("a"), seeds=seeds_run(12.0, seed=4))
    b = dict(result("b"), seeds=dict(seeds_run(14.0, seed=9), worst_level_v=0.2, worst_code=125))
    text = crossing_note.seeds_text([a, b, result("c")])
    assert text.startswith(crossing_note.SEEDS_NOTE + " ran at a and b, at the pump bench's codes 24, 33 and 125")
    assert "seed 4 at 0.465 V and code 24 at a and seed 9 at 0.2 V and code 125 at b." in text
    assert "`python3 -m edeclk.crossings --seeds a`, `python3 -m edeclk.crossings --seeds b`" in text
    assert text.endswith(crossing_note.NOT_AT_CROSSINGS)
    assert crossing_note.seeds_text([result("a")]) == (f"{crossing_note.SEEDS_NOTE} were not run at any crossing. "
                                                    f"{crossing_note.NOT_AT_CROSSINGS}")
    with pytest.raises(CrossingError):
        crossing_note.seeds_text([dict(result("a"), seeds=dict(seeds_run(12.0), worst_seed=None))])


def test_collect_takes_a_pfd_condition_without_a_fit_and_the_seeds(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    pfd_crossing = Crossing("tt_125C_0v70_fast_passives", "tt", 0.7, 125, "fast")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", (pfd_crossing,))
    for name, stored in ((crossing.name, result(crossing.name, ref_rise_ps=12.0)),
                         (pfd_crossing.name, dict(result(pfd_crossing.name, pfd_overlap_ps=27.9), pfd_only=True))):
        (tmp_path / name).mkdir()
        (tmp_path / name / "result.json").write_text(json.dumps(stored))
    fit().to_json(tmp_path / crossing.name / "fit.json")
    fit().to_json(tmp_path / pfd_crossing.name / "fit.json")
    (tmp_path / crossing.name / "pump_seeds.json").write_text(json.dumps(seeds_run(13.5, seed=8)))
    first, second = crossings.collect(tmp_path, reference=())
    assert first["figures"]["static_phase_seeds_ps"] == 13.5 and first["seeds"]["worst_seed"] == 8
    assert "relock_us" in first["figures"] and first["stale_netlists"] == []
    assert second["figures"] == {"pfd_overlap_ps": 27.9} and "seeds" not in second
    (tmp_path / pfd_crossing.name / "result.json").unlink()
    with pytest.raises(CrossingError, match="no result"):
        crossings.collect(tmp_path, reference=())


def test_pfd_again_fills_every_result_and_runs_the_pfd_conditions(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    pfd_crossing = Crossing("tt_125C_0v70_fast_passives", "tt", 0.7, 125, "fast")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", (pfd_crossing,))
    (tmp_path / crossing.name).mkdir()
    stored = result(crossing.name, ref_rise_ps=12.0, pfd_gain=1.16)
    stored["failures"] = {"pfd lead": "old failure", "bias op": "kept"}
    (tmp_path / crossing.name / "result.json").write_text(json.dumps(stored))
    ran = []

    def fake_runs(folder, header, netlist, workers):
        ran.append(Path(folder).name)
        return {"pfd_overlap_ps": 33.0, "pfd_gain": 1.05}, {}

    monkeypatch.setattr(crossings, "pfd_runs", fake_runs)
    monkeypatch.setattr(crossing_runs, "pfd_runs", fake_runs)
    known = {crossing.name: crossing, pfd_crossing.name: pfd_crossing, "ff_n40C_0v735": "ff_n40C_0v735"}
    assert crossings.pfd_again(tmp_path, known, 2) == 0
    assert ran == [crossing.name, pfd_crossing.name]
    updated = json.loads((tmp_path / crossing.name / "result.json").read_text())
    assert updated["figures"] == {"ref_rise_ps": 12.0, "pfd_overlap_ps": 33.0, "pfd_gain": 1.05}
    assert updated["failures"] == {"bias op": "kept"}
    made = json.loads((tmp_path / pfd_crossing.name / "result.json").read_text())
    assert made["pfd_only"] and made["figures"]["pfd_overlap_ps"] == 33.0
    assert not (tmp_path / "ff_n40C_0v735").exists()


def test_seed_rows_keep_a_pfd_miss_at_a_pfd_condition(monkeypatch):
    only(monkeypatch, SMALL_CHECKS, PFD_SMALL)
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", SMALL_CROSSINGS)
    pfd_crossing = Crossing("p", "tt", 0.7, 125, "fast")
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", (pfd_crossing,))
    pfd = dict(result("p", pfd_overlap_ps=24.0, pfd_gain=1.1), pfd_only=True)
    text, found = crossing_note.note([result("a", ref_rise_ps=12.0, relock_us=2.5, pfd_overlap_ps=30.0, pfd_gain=1.1),
                                  result("b", ref_rise_ps=12.0, relock_us=2.5, pfd_overlap_ps=31.0, pfd_gain=1.1),
                                  pfd], "make crossings")
    assert found == ["pfd pfd_overlap_ps at p (24)"]
    again, found = crossing_note.seed_rows(text, "a", seeds_run(26.0), "`seeds run`")
    assert found == ["cp static_phase_seeds_ps at a (26)", "pfd pfd_overlap_ps at p (24)"]


def test_pfd_option_runs_alone():
    for other in ("--collect", "--legs", "--seeds=ss_n40C_0v665"):
        with pytest.raises(SystemExit):
            crossings.main(["--pfd", other])
    with pytest.raises(SystemExit):
        crossings.main(["--seed-rows", "ss_n40C_0v665", "--pfd"])


def test_note_says_what_a_missing_fit_leaves_out(monkeypatch):
    only(monkeypatch, (Check("refbuf", "rise", "ref_rise_ps", "ps", high=20),
                       Check("loop model", "relock", "relock_us", "µs", high=3)))
    stopped = result("a", ref_rise_ps=12.0)
    stopped["failures"]["leg 0"] = "SimError: cp_legs.sp: ngspice exit 1"
    stopped["failures"]["fit"] = "no fit, because a run it needs failed"
    text, found = crossing_note.note([stopped, result("b", ref_rise_ps=12.0, relock_us=2.5)], "make crossings")
    assert found == ["loop model relock_us at a (not printed)"]
    assert "- a, leg 0: SimError: cp_legs.sp: ngspice exit 1" in text
    assert "At a no fit was made" in text and "Every other block's runs stand apart" in text
    again, _ = crossing_note.note([result("b", ref_rise_ps=12.0, relock_us=2.5)], "make crossings")
    assert "no fit was made" not in again


def test_note_flags_a_corner_fit_that_predates_the_circuits(monkeypatch):
    only(monkeypatch, (Check("refbuf", "rise", "ref_rise_ps", "ps", high=20),))
    stale = dict(result("ss_125C_0v665", ref_rise_ps=18.5, reset_pulse_ps=59.45, pfd_overlap_ps=35.59), corner=True)
    fresh = dict(result("tt_25C_0v70", ref_rise_ps=12.0, reset_pulse_ps=30.9, pfd_overlap_ps=30.92), corner=True)
    text, _ = crossing_note.note([result("a", ref_rise_ps=12.0), fresh, stale], "make crossings")
    assert "The committed fits of ss_125C_0v665 predate these circuits" in text
    assert "(59.45 against 35.59 ps at ss_125C_0v665)" in text and "at tt_25C_0v70)" not in text
    text, _ = crossing_note.note([result("a", ref_rise_ps=12.0), fresh], "make crossings")
    assert "predate" not in text


def test_collect_leaves_the_run_folder_out_of_the_failures(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", ())
    (tmp_path / crossing.name).mkdir()
    stored = result(crossing.name)
    stored["failures"]["characterisation"] = f"cp_legs.sp: ngspice exit 1, see {tmp_path}/{crossing.name}/leg0/leg0.log"
    (tmp_path / crossing.name / "result.json").write_text(json.dumps(stored))
    found = crossings.collect(tmp_path, reference=())[0]
    assert found["failures"]["characterisation"] == f"cp_legs.sp: ngspice exit 1, see {crossing.name}/leg0/leg0.log"
