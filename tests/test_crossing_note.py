import pytest

from edeclk import crossing_checks, crossing_conditions, crossing_note, crossing_runs
from edeclk.crossing_checks import Check
from edeclk.crossing_conditions import Crossing, CrossingError

@pytest.fixture(autouse=True)
def known_circuits(monkeypatch):
    monkeypatch.setattr(crossing_note, "commit_of_circuits", lambda: ("abc1234", False))


def only(monkeypatch, checks, pfd_checks=()):
    monkeypatch.setattr(crossing_checks, "CHECKS", checks)
    monkeypatch.setattr(crossing_checks, "PFD_CHECKS", pfd_checks)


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
                or line == crossing_note.CAUSES["static_phase_seeds_ps"]
                or line.startswith("The static phase is")), line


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
    old = crossing_note.netlist_text(crossing_runs.pump.CELLS).replace("nfin=12", "nfin=9")
    (tmp_path / "old" / "cells.spice").write_text(old)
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



def test_crossing_rows_take_a_moved_limit_into_every_column(small_note, monkeypatch):
    looser = (Check("refbuf", "rise", "ref_rise_ps", "ps", high=20.5),) + SMALL_CHECKS[1:]
    monkeypatch.setattr(crossing_checks, "CHECKS", looser)
    text, _ = crossing_note.crossing_rows(small_note, result("a", ref_rise_ps=12.0, relock_us=2.9), "`run`",
                                          ("abc1234", False))
    assert "| refbuf | rise (ps) | ≤ 20.5 ps | function | 12 | 19 | 12 |" in text
    assert "- refbuf ref_rise_ps at b (19 against ≤ 20.5 ps)" in text
    assert crossing_note.REPEATS in text and text.count(crossing_note.REPEATS) == 1
    again, _ = crossing_note.crossing_rows(text, result("a", ref_rise_ps=12.0, relock_us=2.9), "`run`",
                                           ("abc1234", False))
    assert again.count(crossing_note.REPEATS) == 1
    tighter = (Check("refbuf", "rise", "ref_rise_ps", "ps", high=15),) + SMALL_CHECKS[1:]
    monkeypatch.setattr(crossing_checks, "CHECKS", tighter)
    with pytest.raises(CrossingError, match="b's ref_rise_ps of 19 changes its verdict"):
        crossing_note.crossing_rows(small_note, result("a", ref_rise_ps=12.0), "`run`", ("abc1234", False))
