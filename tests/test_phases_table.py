import dataclasses

import numpy as np
import pytest

from edeclk import measure, model, phases_table as table
from edeclk.spice import ROOT

VDD = 0.7
PERIOD = 1 / 3.2e9
STEP = 0.1e-12
FIT = ROOT / "tests" / "cases" / "fit_tt_25C_0v70.json"


def clock(t, delay=0.0, duty=0.5, rise=10e-12, fall=20e-12, period=PERIOD):
    # linear edges, rise and fall long from rail to rail, each centred on its vdd/2 crossing
    v = np.zeros_like(t)
    for start in np.arange(-2, len(t) * STEP / period + 2) * period + delay:
        stop = start + duty * period
        v += np.clip((t - start) / rise + 0.5, 0, 1) - np.clip((t - stop) / fall + 0.5, 0, 1)
    return VDD * v


def times(cycles=14, period=PERIOD):
    return np.arange(0, cycles * period, STEP)


def eight(t, shift=None, **kwargs):
    shift = shift or {}
    return [clock(t, k * PERIOD / 8 + shift.get(k, 0.0), **kwargs) for k in range(8)]


# DUTY
def test_duty_has_known_value_and_side():
    t = times()
    assert table.duty_cycles(t, [clock(t, duty=0.4)], VDD / 2) == pytest.approx([0.4], abs=1e-4)
    assert table.duty_cycles(t, [clock(t, duty=0.6)], VDD / 2) == pytest.approx([0.6], abs=1e-4)


def test_duty_fails_on_a_missing_pair_of_edges():
    t = times()
    v = clock(t, duty=0.4)
    # hold the wave high through one falling edge and the rising edge after it
    v[(t > 5.3 * PERIOD) & (t < 6.05 * PERIOD)] = VDD
    with pytest.raises(measure.MeasureError):
        table.duty_cycles(t, [v], VDD / 2)


def test_duty_fails_on_too_few_cycles():
    t = times(cycles=6)
    with pytest.raises(measure.MeasureError):
        table.duty_cycles(t, [clock(t)], VDD / 2)


# EDGES
def test_edges_from_20_to_80_percent():
    t = times()
    rise, fall = table.edge_times(t, [clock(t, rise=10e-12, fall=20e-12)], VDD)
    assert rise == pytest.approx([6e-12], rel=1e-3)
    assert fall == pytest.approx([12e-12], rel=1e-3)


def test_rise_and_fall_are_not_swapped():
    t = times()
    rise, fall = table.edge_times(t, [clock(t, rise=25e-12, fall=5e-12)], VDD)
    assert rise == pytest.approx([15e-12], rel=1e-3)
    assert fall == pytest.approx([3e-12], rel=1e-3)


def test_slowest_phase_is_found():
    t = times()
    waves = eight(t)
    waves[5] = clock(t, 5 * PERIOD / 8, rise=30e-12)
    rise, _ = table.edge_times(t, waves, VDD)
    assert np.argmax(rise) == 5
    assert np.max(rise) == pytest.approx(18e-12, rel=1e-3)


def test_edge_that_turns_back_fails():
    t = times()
    v = clock(t, rise=20e-12)
    # one rising edge falls back below 20% before it reaches 80%
    v[(t > 4 * PERIOD) & (t < 4 * PERIOD + 30e-12)] = 0.1 * VDD
    with pytest.raises(measure.MeasureError):
        table.transitions(t, v, 0.2 * VDD, 0.8 * VDD)


def test_wave_that_never_reaches_80_percent_fails():
    t = times()
    with pytest.raises(measure.MeasureError):
        table.edge_times(t, [0.7 * clock(t)], VDD)


# SPACING
def test_worst_is_furthest_from_ideal_in_either_order():
    assert table.worst_from([0.52, 0.47], 0.5) == (pytest.approx(0.47), 1)
    assert table.worst_from([0.47, 0.52], 0.5) == (pytest.approx(0.47), 0)
    assert table.worst_from([-3e-12, 2e-12]) == (pytest.approx(-3e-12), 0)
    assert table.worst_from([2e-12, -3e-12]) == (pytest.approx(-3e-12), 1)


def test_worst_fails_on_an_empty_or_non_finite_row():
    with pytest.raises(measure.MeasureError):
        table.worst_from([])
    with pytest.raises(measure.MeasureError):
        table.worst_from([1e-12, np.nan])


def test_degrees_keep_scale_and_sign():
    assert float(table.degrees(1e-12, PERIOD)) == pytest.approx(1.152, rel=1e-9)
    assert float(table.degrees(-PERIOD / 8, PERIOD)) == pytest.approx(-45.0)
    with pytest.raises(measure.MeasureError):
        table.degrees(1e-12, 0.0)


def test_positions_accumulate_steps_from_ck0():
    steps = [1e-12, 0, 0, -1e-12, 0, 0, 0, 0]
    assert table.positions(steps) == pytest.approx([0, 1e-12, 1e-12, 1e-12, 0, 0, 0, 0], abs=1e-18)
    with pytest.raises(measure.MeasureError):
        table.positions(steps[:7])


# POWER
def test_power_sum_adds_every_part():
    parts = {"ring": 0.7e-3, "buffers": 0.05e-3, "divider": 0.01e-3, "rest": 0.5e-3}
    assert table.power_sum(parts, table.SUPPLIES + ("rest",)) == pytest.approx(1.26e-3)


def test_power_sum_fails_on_a_missing_or_bad_part():
    names = table.SUPPLIES + ("rest",)
    with pytest.raises(measure.MeasureError):
        table.power_sum({"ring": 0.7e-3, "buffers": 0.05e-3, "divider": 0.01e-3}, names)
    for bad in (float("nan"), -0.5e-3, 0.0):
        with pytest.raises(measure.MeasureError):
            table.power_sum({"ring": 0.7e-3, "buffers": 0.05e-3, "divider": 0.01e-3, "rest": bad}, names)


def test_rest_power_over_the_last_reference_cycles():
    t = np.linspace(0, 30e-9, 30001)
    edges = np.arange(1, 12) * 2.5e-9
    assert table.rest_power(t, np.full_like(t, 1e-3), VDD, edges) == pytest.approx(0.7e-3, rel=1e-6)


def test_rest_power_fails_while_it_still_moves_or_is_short():
    t = np.linspace(0, 30e-9, 30001)
    edges = np.arange(1, 12) * 2.5e-9
    with pytest.raises(measure.MeasureError):
        table.rest_power(t, 1e-3 + 1e-3 * np.exp(-t / 10e-9), VDD, edges)
    with pytest.raises(measure.MeasureError):
        table.rest_power(t, np.full_like(t, 1e-3), VDD, edges[:5])


# DIVIDER
def test_divider_cycle_holds_the_ratio():
    t = times(cycles=20)
    fb = clock(t, 0.3 * PERIOD, period=8 * PERIOD)
    start, stop, divided = table.divider_cycle(t, fb, VDD / 2, PERIOD, 8)
    assert divided == pytest.approx(8.0, abs=1e-3)
    assert stop - start == pytest.approx(8 * PERIOD, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        table.divider_cycle(t, fb, VDD / 2, PERIOD, 4)


def test_divider_cycle_fails_without_two_fb_edges():
    t = times(cycles=8)
    with pytest.raises(measure.MeasureError):
        table.divider_cycle(t, clock(t, 0.3 * PERIOD, period=8 * PERIOD), VDD / 2, PERIOD, 8)


# WHOLE RUN
def run_waves(shift=None):
    t = times(cycles=20)
    waves = eight(t, shift) + [clock(t, 0.3 * PERIOD, period=8 * PERIOD)]
    currents = [np.full_like(t, -1e-3), np.full_like(t, -0.1e-3), np.full_like(t, -0.01e-3)]
    return t, waves, currents


def test_analyse_gives_known_figures():
    t, waves, currents = run_waves({3: 2e-12})
    result = table.analyse(t, waves, currents, VDD, 8, 2 * PERIOD)
    assert result["freq"] == pytest.approx(3.2e9, rel=1e-5)
    assert result["steps"] == pytest.approx([0, 0, 2e-12, -2e-12, 0, 0, 0, 0], abs=2e-15)
    assert result["positions"][3] == pytest.approx(2e-12, abs=2e-15)
    assert result["duty"] == pytest.approx([0.5] * 8, abs=1e-4)
    assert result["rise"] == pytest.approx([6e-12] * 8, rel=1e-3)
    assert result["fall"] == pytest.approx([12e-12] * 8, rel=1e-3)
    assert result["power"] == pytest.approx({"ring": 0.7e-3, "buffers": 0.07e-3, "divider": 0.007e-3})


def test_analyse_fails_on_a_garbled_wave():
    t, waves, currents = run_waves()
    waves[2][len(t) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        table.analyse(t, waves, currents, VDD, 8, 2 * PERIOD)


def test_analyse_fails_when_the_window_is_past_the_run():
    t, waves, currents = run_waves()
    with pytest.raises(measure.MeasureError):
        table.analyse(t, waves, currents, VDD, 8, t[-1] + PERIOD)


# PLAN AND TABLE
def test_plan_picks_calibrations_band_and_code():
    fit = model.Fit.from_json(FIT)
    band, code, level, fail = table.plan("tt_25C_0v70", fit, 8)
    cal = model.calibrate(fit, 8)
    assert (band, code, fail) == (cal.band, cal.code, None)
    assert level in (-1, 0, 1)


def test_plan_reports_a_ratio_no_band_reaches():
    fit = model.Fit.from_json(FIT)
    slow = dataclasses.replace(fit, freq_hz=[None if row is None else [0.2 * f for f in row] for row in fit.freq_hz])
    with pytest.raises(table.Unreachable):
        table.plan("tt_25C_0v70", slow, 8)


def test_table_says_plainly_what_was_not_measured(tmp_path):
    rows = [{"corner": "tt_25C_0v70", "ratio": 4, "target_hz": 1.6e9, "failed": "the run stopped"},
            {"corner": "tt_25C_0v70", "ratio": 5, "target_hz": 2.0e9, "unreached": "no band reaches 2.0 GHz"}]
    path = tmp_path / "phases.md"
    table.write_table(rows, path, "python3 -m edeclk.phases_table", "build/phases_table")
    text = path.read_text()
    assert "not measured: the run stopped" in text
    assert "not measured: no band reaches 2.0 GHz" in text
    assert "GHz | 1." not in text and "GHz | 2." not in text
