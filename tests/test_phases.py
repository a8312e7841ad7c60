import numpy as np
import pytest

from edeclk import measure, model, phases
from edeclk.spice import ROOT, SimError

PERIOD = 1 / 3.2e9
FIT = ROOT / "tests" / "cases" / "fit_tt_25C_0v70.json"


def ideal_edges(shift=None, cycles=12):
    shift = shift or {}
    return [np.arange(cycles) * PERIOD + k * PERIOD / 8 + shift.get(k, 0.0) for k in range(8)]


def clocks(rise_shift=None, fall_shift=None, step=0.25e-12, edge=15e-12, vdd=0.7):
    # eight square waves over the deck's stored window, each with its own rising and falling delay
    rise_shift, fall_shift = rise_shift or {}, fall_shift or {}
    t = np.arange(phases.SETTLED, phases.STOP + step, step)
    waves = []
    for k in range(8):
        rise = np.arange(-1, 20) * PERIOD + k * PERIOD / 8 + rise_shift.get(k, 0.0)
        fall = rise + PERIOD / 2 - rise_shift.get(k, 0.0) + fall_shift.get(k, 0.0)
        v = np.zeros_like(t)
        for up, down in zip(rise, fall):
            v += np.clip((t - up) / edge + 0.5, 0, 1) - np.clip((t - down) / edge + 0.5, 0, 1)
        waves.append(vdd * v)
    return t, waves


# SPACING
def test_late_phase_gives_known_error():
    errors = phases.spacing_errors(ideal_edges({2: 3e-12}), phases.QUARTER, PERIOD)
    assert errors == pytest.approx([3e-12, -3e-12, 0, 0], abs=1e-15)


def test_early_phase_gives_opposite_sign():
    errors = phases.spacing_errors(ideal_edges({6: -2e-12}), phases.QUARTER, PERIOD)
    assert errors == pytest.approx([0, 0, -2e-12, 2e-12], abs=1e-15)


def test_eighth_steps_see_odd_phases():
    edges = ideal_edges({3: 1.5e-12})
    assert phases.spacing_errors(edges, phases.QUARTER, PERIOD) == pytest.approx([0, 0, 0, 0], abs=1e-15)
    steps = phases.spacing_errors(edges, phases.EIGHTH, PERIOD)
    assert steps == pytest.approx([0, 0, 1.5e-12, -1.5e-12, 0, 0, 0, 0], abs=1e-15)


def test_swapped_phases_show_half_a_period():
    edges = ideal_edges()
    edges[2], edges[6] = edges[6], edges[2]
    errors = phases.spacing_errors(edges, phases.QUARTER, PERIOD)
    assert errors == pytest.approx([PERIOD / 2] * 4, rel=1e-9)


def test_order_must_go_once_round():
    with pytest.raises(measure.MeasureError):
        phases.spacing_errors(ideal_edges(), (0, 4, 2, 6), PERIOD)


def test_missing_edge_fails():
    edges = ideal_edges()
    edges[4] = np.delete(edges[4], 5)
    with pytest.raises(measure.MeasureError):
        phases.spacing_errors(edges, phases.QUARTER, PERIOD)


def test_too_few_cycles_fail():
    with pytest.raises(measure.MeasureError):
        phases.spacing_errors(ideal_edges(cycles=6), phases.QUARTER, PERIOD)
    with pytest.raises(measure.MeasureError):
        phases.mean_period(ideal_edges(cycles=6))


def test_drifting_spacing_fails():
    edges = ideal_edges()
    edges[2] = edges[2] + np.linspace(0, 4e-12, len(edges[2]))
    with pytest.raises(measure.MeasureError):
        phases.spacing_errors(edges, phases.QUARTER, PERIOD)


# WAVEFORMS
def test_rising_and_falling_read_apart():
    t, waves = clocks(rise_shift={4: 2e-12}, fall_shift={2: 3e-12})
    result = phases.analyse(t, waves, 0.7)
    assert result["freq"] == pytest.approx(3.2e9, rel=1e-4)
    assert result["quadrature"] == pytest.approx([0, 2e-12, -2e-12, 0], abs=0.05e-12)
    assert result["falling"] == pytest.approx([3e-12, -3e-12, 0, 0], abs=0.05e-12)


def test_garbled_waveform_fails():
    t, waves = clocks()
    waves[5][40] = np.nan
    with pytest.raises(measure.MeasureError):
        phases.analyse(t, waves, 0.7)


def test_missing_phase_fails():
    t, waves = clocks()
    with pytest.raises(measure.MeasureError):
        phases.analyse(t, waves[:7], 0.7)


def test_short_run_fails():
    t, waves = clocks()
    keep = t < 3e-9
    with pytest.raises(measure.MeasureError):
        phases.analyse(t[keep], [v[keep] for v in waves], 0.7)


def test_flat_phase_fails():
    t, waves = clocks()
    waves[6] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        phases.analyse(t, waves, 0.7)


# WORST OF SEEDS
def test_worst_in_either_order():
    rows = [[1e-12, -5e-12, 2e-12], [2e-12, 3e-12, -1e-12]]
    assert phases.worst(rows) == (pytest.approx(5e-12), 0, 1)
    assert phases.worst(rows[::-1]) == (pytest.approx(5e-12), 1, 1)
    rows = [[4e-12, 0, 0], [0, 0, -4.5e-12]]
    assert phases.worst(rows) == (pytest.approx(4.5e-12), 1, 2)
    assert phases.worst(rows[::-1]) == (pytest.approx(4.5e-12), 0, 2)


def test_worst_refuses_a_missing_seed():
    with pytest.raises(measure.MeasureError):
        phases.worst([[1e-12, np.nan], [2e-12, 0]])
    with pytest.raises(measure.MeasureError):
        phases.worst([])


def test_identical_seeds_fail():
    same = {"step": np.arange(8) * 1e-13}
    other = {"step": np.arange(8) * 2e-13}
    phases.distinct([same, other])
    with pytest.raises(SimError):
        phases.distinct([same, other, dict(same)])


# TUNING
class FakeBench(phases.PhasesBench):
    def __init__(self, ring):
        super().__init__("unused", None, None, 0.7, 2)
        self.ring = ring
        self.calls = []

    def run(self, name, vctrl, seed=None):
        self.calls.append(vctrl)
        return {"freq": self.ring(vctrl)}


def test_tuning_reaches_the_target():
    fit = model.Fit.from_json(FIT)
    bench = FakeBench(lambda v: 0.97 * fit.freq(2, v))
    vctrl, result, tried = bench.tune(fit)
    assert abs(result["freq"] / 3.2e9 - 1) <= phases.FREQ_TOLERANCE
    assert len(bench.calls) <= phases.TUNING_RUNS
    assert vctrl > fit.vctrl_for(2, 3.2e9)


def test_tuning_fails_after_its_count():
    fit = model.Fit.from_json(FIT)
    bench = FakeBench(lambda v: 3.1e9 + 1e7 * np.arctan(v))
    with pytest.raises(SimError):
        bench.tune(fit)
    assert len(bench.calls) == phases.TUNING_RUNS


def test_corner_without_fit_fails(tmp_path):
    with pytest.raises(model.ModelError):
        phases.quadrature(tmp_path, None, None, 0.7, "nokit_25C_0v70", 2)
