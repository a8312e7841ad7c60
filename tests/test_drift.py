import dataclasses
import io
import math
from pathlib import Path

import numpy as np
import pytest

from edeclk import blocks, drift, model
from edeclk.errors import BlocksError
from edeclk.spice import SimError
from test_model import synthetic


# CASE LIST
def test_typical_corner_moves_to_every_other_condition():
    moved = drift.conditions(25, 0.7)
    assert moved[:4] == [(-40, 0.7), (125, 0.7), (25, 0.665), (25, 0.735)]
    assert sorted(moved[4:]) == [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735)]
    assert len(set(moved)) == 8


@pytest.mark.parametrize("corner, expected", [
    ((125, 0.665), [(-40, 0.665), (125, 0.735), (-40, 0.735)]),
    ((-40, 0.735), [(125, 0.735), (-40, 0.665), (125, 0.665)]),
])
def test_corner_at_the_ends_moves_to_the_three_others(corner, expected):
    assert drift.conditions(*corner) == expected
    assert corner not in drift.conditions(*corner)


def test_moved_header_replaces_temperature_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_125C_0v665\n.temp 125\n.param vdd=0.665\n.param res_scale=1.2\n")
    moved = drift.moved_header(header, tmp_path / "moved", -40, 0.735).read_text().splitlines()
    assert moved[1:] == [".temp -40", ".param vdd=0.735", ".param res_scale=1.2"]
    header.write_text("* garbled\n.param vdd=0.665\n")
    with pytest.raises(Exception):
        drift.moved_header(header, tmp_path / "garbled", -40, 0.735)


# TRACKING PATH AT DC
def test_offset_is_where_the_current_crosses_zero():
    vctrl = np.linspace(0.29, 0.41, 61)
    current = 0.8e-6 * (vctrl - 0.355)
    assert drift.track_offset(vctrl, current, 0.35) == pytest.approx(0.005, abs=1e-9)
    assert drift.track_offset(vctrl, 0.8e-6 * (vctrl - 0.347), 0.35) == pytest.approx(-0.003, abs=1e-9)


def test_offset_of_a_reversed_or_missing_crossing_fails():
    vctrl = np.linspace(0.29, 0.41, 61)
    with pytest.raises(BlocksError):
        drift.track_offset(vctrl, -0.8e-6 * (vctrl - 0.355), 0.35)
    with pytest.raises(BlocksError):
        drift.track_offset(vctrl, 0.8e-6 * (vctrl - 0.5), 0.35)
    with pytest.raises(BlocksError):
        drift.track_offset(vctrl, np.where(vctrl > 0.4, np.nan, vctrl - 0.355), 0.35)
    with pytest.raises(BlocksError):
        drift.track_offset(vctrl[:-1], vctrl - 0.355, 0.35)


def test_usable_range_ends_at_half_the_mid_range_current():
    vtrack = np.linspace(0, 0.7, 141)
    # sourcing falls linearly to zero at 0.6 V from 20 nA, sinking to zero at 0.1 V from -10 nA
    sourcing = 20e-9 * np.clip((0.6 - vtrack) / 0.25, 0, 1)
    sinking = -10e-9 * np.clip((vtrack - 0.1) / 0.25, 0, 1)
    low, high = drift.track_range(vtrack, sourcing, sinking, 0.35)
    assert low == pytest.approx(0.225, abs=1e-6)
    assert high == pytest.approx(0.475, abs=1e-6)


def test_usable_range_of_a_wrong_or_garbled_sweep_fails():
    vtrack = np.linspace(0, 0.7, 141)
    sourcing = 20e-9 * np.clip((0.6 - vtrack) / 0.25, 0, 1)
    sinking = -10e-9 * np.clip((vtrack - 0.1) / 0.25, 0, 1)
    with pytest.raises(BlocksError):
        drift.track_range(vtrack, -sourcing, sinking, 0.35)
    with pytest.raises(BlocksError):
        drift.track_range(vtrack, sourcing, sinking[:-1], 0.35)
    with pytest.raises(BlocksError):
        drift.track_range(vtrack, sourcing, sinking, 0.8)
    with pytest.raises(BlocksError):
        drift.track_range(vtrack[::-1], sourcing, sinking, 0.35)


# SEARCH
def ring_like(x):
    # a floor and a device in weak inversion, strongly convex like the ring's vtrack curve
    return 1.45e9 + 0.15e9 * math.exp((x - 0.2) / 0.1)


def test_search_finds_the_target_on_a_convex_curve():
    target = 1.6e9
    expected = 0.2
    x, runs = drift.solve(ring_like, target, 0.35, 0.3, 0.03, 0.65)
    assert x == pytest.approx(expected, abs=2e-4)
    assert len(runs) <= drift.SEARCH_RUNS
    # from below too
    x, _ = drift.solve(ring_like, 2.0e9, 0.05, 0.1, 0.03, 0.65)
    assert ring_like(x) == pytest.approx(2.0e9, rel=drift.LOCK_TOLERANCE)


def test_search_beyond_an_end_gives_none():
    x, runs = drift.solve(ring_like, 1.4e9, 0.35, 0.3, 0.03, 0.65)
    assert x is None and 0.03 in runs
    x, runs = drift.solve(ring_like, 20e9, 0.35, 0.4, 0.03, 0.65)
    assert x is None and 0.65 in runs


def test_search_of_a_falling_or_broken_curve_fails():
    with pytest.raises(BlocksError):
        drift.solve(lambda x: 3e9 - 1e9 * x, 2.7e9, 0.35, 0.3, 0.0, 0.7)
    with pytest.raises(BlocksError):
        drift.solve(lambda x: float("nan"), 1.6e9, 0.35, 0.3, 0.0, 0.7)
    with pytest.raises(BlocksError):
        drift.solve(ring_like, 1.6e9, 0.35, 0.3, 0.03, 0.65, runs=2)


# ONE CASE
def linear_ring(scale, control=1.0, track=1.25):
    # the held band's frequency at the moved conditions, scale times 1.6 GHz at 0.35 V on both inputs
    return lambda vctrl, vtrack: 1.6e9 * scale * (1 + control * (vctrl - 0.35) + track * (vtrack - 0.35))


TRACK = {"offset_v": 0.002, "low_v": 0.05, "high_v": 0.62}


def test_case_in_reach_holds_vctrl_and_reads_kvco_and_pump():
    fit = synthetic()
    case = drift.Case(fit, 4, -40, 0.7)
    assert (case.band, case.code) == (12, 48)
    pump_calls = []

    def pump(vctrl):
        pump_calls.append(vctrl)
        return 40e-6, 44e-6

    row = case.evaluate(linear_ring(1.05), pump, TRACK)
    held = 0.352
    expected = 0.35 + (1 / 1.05 - 1 - (held - 0.35)) / 1.25
    assert row["in_reach"] and row["locked"]
    assert row["vctrl_after"] == pytest.approx(held)
    assert row["vtrack_after"] == pytest.approx(expected, abs=2e-4)
    assert row["kvco"] == pytest.approx(1.6e9 * 1.05, rel=1e-9)
    assert pump_calls == [0.35]
    assert (row["iup"], row["idn"]) == (40e-6, 44e-6)
    fc, pm = model.response(fit, 4, 42e-6, 1.6e9 * 1.05)
    assert (row["fc"], row["pm"]) == (pytest.approx(fc), pytest.approx(pm))
    assert row["iup_before"] == pytest.approx(fit.pump_up(48))
    assert row["vtrack_before"] == pytest.approx(0.35)


def test_case_before_tracking_has_vtrack_at_its_reset_level():
    fit = dataclasses.replace(synthetic(), track_gm_s=1e-6, track_c_f=18e-12, track_k_hz_per_v=7.2e9,
                              track_kvco_hz_per_v=6e9, track_vtrack_low_v=0.05, track_vtrack_high_v=0.65,
                              track_reset_offset_v=-3.4e-3)
    row = drift.Case(fit, 4, -40, 0.7).evaluate(linear_ring(1.05), lambda vctrl: (40e-6, 44e-6), TRACK)
    assert row["vtrack_before"] == pytest.approx(0.3466)


def test_case_beyond_reach_moves_vctrl_inside_the_window():
    fit = synthetic()
    case = drift.Case(fit, 4, 125, 0.7)
    # too slow for vtrack at 0.62 V with vctrl held, so vctrl rises
    ring = linear_ring(0.72)
    row = case.evaluate(ring, lambda vctrl: (50e-6, 50e-6), TRACK)
    assert not row["in_reach"] and row["locked"]
    assert row["vtrack_after"] == 0.62
    assert ring(row["vctrl_after"], 0.62) == pytest.approx(1.6e9, rel=drift.LOCK_TOLERANCE)
    assert 0.352 < row["vctrl_after"] < 0.5


def test_case_beyond_reach_and_window_is_unlocked():
    fit = synthetic()
    case = drift.Case(fit, 4, 125, 0.7)
    row = case.evaluate(linear_ring(0.3), lambda vctrl: (50e-6, 50e-6), TRACK)
    assert not row["locked"] and "fc" not in row
    assert drift.figures([row])["drift_unlocked"] == 1


def test_case_with_a_dead_bias_fails():
    fit = synthetic()
    case = drift.Case(fit, 4, -40, 0.7)
    with pytest.raises(BlocksError):
        case.evaluate(linear_ring(1.05), lambda vctrl: (1e-9, 1e-9), TRACK)


def test_case_with_a_range_off_mid_fails():
    fit = synthetic()
    case = drift.Case(fit, 4, -40, 0.7)
    with pytest.raises(BlocksError):
        case.evaluate(linear_ring(1.05), lambda vctrl: (40e-6, 40e-6), dict(TRACK, high_v=0.3))


# WORST CASES
def rows_of(*pairs):
    return [{"ratio": 4, "temp": -40, "vdd": 0.7, "locked": True, "fc": fc * 1e6, "pm": pm} for fc, pm in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_cases_in_both_orders(order):
    rows = rows_of((7.0, 61.0), (12.5, 56.0), (9.0, 64.0))[::order]
    found = drift.figures(rows + [{"ratio": 8, "temp": 125, "vdd": 0.665, "locked": False}])
    assert found["drift_bw_min_mhz"] == pytest.approx(7.0)
    assert found["drift_bw_max_mhz"] == pytest.approx(12.5)
    assert found["drift_pm_min_deg"] == pytest.approx(56.0)
    assert (found["drift_cases"], found["drift_unlocked"]) == (4, 1)


def test_no_cases_or_a_missing_figure_fails():
    with pytest.raises(BlocksError):
        drift.figures([])
    broken = rows_of((7.0, 61.0))
    broken[0]["pm"] = float("nan")
    with pytest.raises(BlocksError):
        drift.figures(broken)
    del broken[0]["pm"]
    with pytest.raises(BlocksError):
        drift.figures(broken)


def test_every_case_unlocked_leaves_the_bandwidth_rows_unprinted():
    found = drift.figures([{"ratio": 4, "temp": 125, "vdd": 0.665, "locked": False}])
    assert found["drift_unlocked"] == 1 and "drift_bw_min_mhz" not in found


# BENCH
def test_bench_fails_without_drift_figures():
    figures = {name: 1.0 for name in blocks.REQUIRED}
    del figures["drift_pm_min_deg"]
    err = io.StringIO()
    assert blocks.report(figures, [], io.StringIO(), err) == 1
    assert "drift_pm_min_deg" in err.getvalue()


# PLUMBING
class FakeRun:
    """Stands in for a run folder: the ring is linear_ring(1.05), the pump gives fixed currents and the tracking
    path's sweeps cross zero 2 mV above vdd/2 with a range of 0.05 V to vdd - 0.05 V."""

    printed = {"iup_ua": 40.0, "idn_ua": 44.0}

    def __init__(self, folder, header, netlist, top=True):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = float(next(line.split("=")[1] for line in Path(header).read_text().splitlines()
                              if line.startswith(".param vdd=")))

    def simulate(self, deck, params, name):
        if deck == "vco_tune.sp":
            f = linear_ring(1.05)(params["vctrl_v"], params["vtrack_v"]) / 1e9
            return {"f_ghz": f, "f_p0_ghz": f}
        if deck == "cp_held.sp":
            return dict(FakeRun.printed)
        mid = self.vdd / 2
        vctrl = np.linspace(mid - 0.06, mid + 0.06, 61)
        np.savetxt(self.folder / "track_gm.txt", np.column_stack([vctrl, 0.8e-6 * (vctrl - mid - 0.002)]))
        np.savetxt(self.folder / "track_gm_hot.txt", np.column_stack([vctrl, 0.9e-6 * (vctrl - mid + 0.006)]))
        vtrack = np.linspace(0, self.vdd, 141)
        source = 20e-9 * np.clip((self.vdd - vtrack) / 0.1, 0, 1)
        sink = -20e-9 * np.clip(vtrack / 0.1, 0, 1)
        np.savetxt(self.folder / "track_source.txt", np.column_stack([vtrack, source]))
        np.savetxt(self.folder / "track_sink.txt", np.column_stack([vtrack, sink]))
        return {}


def fake_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* synthetic\n.temp 25\n.param vdd=0.7\n")
    return header


def test_study_runs_every_case_with_shared_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(drift, "Run", FakeRun)
    fit = synthetic()
    rows = drift.study(tmp_path / "drift", fake_header(tmp_path), tmp_path / "cells.spice", fit, workers=3, ratios=(4,))
    assert [(row["temp"], row["vdd"]) for row in rows] == drift.conditions(25, 0.7)
    for row in rows:
        assert row["locked"] and row["in_reach"]
        assert row["offset_v"] == pytest.approx(0.002, abs=1e-6)
        assert (row["track_low"], row["track_high"]) == (pytest.approx(0.05), pytest.approx(row["vdd"] - 0.05))
        assert (row["iup"], row["idn"]) == (pytest.approx(40e-6), pytest.approx(44e-6))
    assert drift.figures(rows)["drift_unlocked"] == 0


def test_study_fails_on_a_pump_run_that_prints_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(drift, "Run", FakeRun)
    monkeypatch.setattr(FakeRun, "printed", {"iup_ua": 40.0})
    with pytest.raises(SimError):
        drift.study(tmp_path / "drift", fake_header(tmp_path), tmp_path / "cells.spice", synthetic(), ratios=(4,))


def test_study_fails_on_a_missing_sweep(tmp_path, monkeypatch):
    class NoSweep(FakeRun):
        def simulate(self, deck, params, name):
            figures = super().simulate(deck, params, name)
            if deck == "track_dc.sp":
                (self.folder / "track_sink.txt").unlink()
            return figures
    monkeypatch.setattr(drift, "Run", NoSweep)
    with pytest.raises(SimError):
        drift.study(tmp_path / "drift", fake_header(tmp_path), tmp_path / "cells.spice", synthetic(), ratios=(4,))


def test_note_names_each_case_and_the_check_point():
    fit = synthetic()
    rows = [drift.Case(fit, 4, t, 0.7).evaluate(linear_ring(scale), lambda vctrl: (40e-6, 44e-6), TRACK)
            for t, scale in ((-40, 1.05), (125, 0.72), (125, 0.3))]
    found = dict(drift.figures(rows), drift_cpu_s=1.0)
    note = blocks.drift_note([("synthetic", found, rows)], rows[1], 1.6016e9, {"vtrack_move_mv": 2e-4}, "cmd", "abc")
    assert note.count("| synthetic | 4 | 12 | 48 |") == 3
    assert "| yes |" in note and "| no, vctrl moves |" in note and "| no, unlocked |" in note
    assert "(+0.10%, limit ±1%)" in note and "0.2 uV" in note and "sits at the end of its range" in note
    assert "on abc from the fits" in note


# HELD CODE RETRY
class HeldRun:
    """A cp_held run whose DN side finds no operating point unless the nodesets are present."""

    def __init__(self, folder, up_converges=True):
        self.folder, self.up_converges, self.nodesets = Path(folder), up_converges, []
        self.folder.mkdir(parents=True, exist_ok=True)

    def simulate(self, deck, params, name):
        nodeset = (self.folder / "nodeset.spice").read_text()
        self.nodesets.append(nodeset)
        (self.folder / f"{name}.log").write_text("run\n")
        if self.up_converges:
            (self.folder / "held_up.raw").write_text(RAW_UP)
        if ".nodeset" not in nodeset:
            raise SimError("cp_held.sp: ngspice exit 1")
        return {"iup_ua": 17.6161, "idn_ua": 17.6175}


RAW_UP = """Title: cp held code at its operating point
Plotname: Operating Point
No. Variables: 4
Variables:
\t0\tv(dn)\tvoltage
\t1\tv(vbn)\tvoltage
\t2\tv(xbias.start)\tvoltage
\t3\ti(vctrl)\tcurrent
Values:
 0\t0.0
\t0.36355
\t0.1
\t1.76e-05
"""


def test_held_code_repeats_from_the_side_that_converged(tmp_path):
    run = HeldRun(tmp_path / "cp_37_0.3325")
    assert drift.held_pump(run, {"code": 37, "vctrl_v": 0.3325}, "cp_37") == \
        (pytest.approx(17.6161e-6), pytest.approx(17.6175e-6))
    assert run.nodesets == ["* none\n", ".nodeset v(vbn)=0.36355\n.nodeset v(xbias.start)=0.1\n"]
    assert (run.folder / "cp_37_no_start.log").exists()


def test_held_code_with_no_side_converged_fails_even_beside_an_earlier_run(tmp_path):
    run = HeldRun(tmp_path / "cp_37_0.3325", up_converges=False)
    (run.folder / "held_up.raw").write_text(RAW_UP)
    with pytest.raises(SimError, match="exit 1"):
        drift.held_pump(run, {"code": 37, "vctrl_v": 0.3325}, "cp_37")
    assert run.nodesets == ["* none\n"]
