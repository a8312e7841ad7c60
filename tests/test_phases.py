import numpy as np
import pytest

from edeclk import measure, model, phases
from edeclk.spice import SimError

PERIOD = 1 / 3.2e9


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


# BAND CHOICE
# vdd/2 frequencies of a made-up ring in GHz, fastest first
CENTRES_GHZ = [6.0, 5.6, 5.0, 4.4, 3.9, 3.4, 3.1, 2.8, 2.5, 2.2, 2.0, 1.8, 1.6, 1.45, 1.3, 1.2]


class FakeRing:
    """Frequency of each band rising linearly over the window by its own reach from vdd/2."""

    def __init__(self, centres=CENTRES_GHZ, reach=0.3, vdd=0.7):
        self.centres, self.vdd, self.calls = list(centres), vdd, []
        self.reach = reach if isinstance(reach, dict) else {}
        self.default = reach if not isinstance(reach, dict) else 0.3

    def __call__(self, band, vctrl):
        self.calls.append((band, round(vctrl, 4)))
        span = self.vdd / 2 - 0.2
        return self.centres[band] * 1e9 * (1 + self.reach.get(band, self.default) * (vctrl - self.vdd / 2) / span)


def test_band_search_is_binary_and_keeps_the_nearer_neighbour():
    ring = FakeRing()
    band, points, runs = phases.choose_band(ring, 0.7)
    # bands 5 and 6 run at 3.4 and 3.1 GHz at vdd/2, and band 6 is the nearer
    assert band == 6
    assert ring.calls == [(8, 0.35), (4, 0.35), (6, 0.35), (5, 0.35), (6, 0.5)]
    assert runs == 5
    assert points == [(pytest.approx(0.35), pytest.approx(3.1e9)), (pytest.approx(0.5), pytest.approx(4.03e9))]


def test_band_choice_takes_the_faster_neighbour_when_nearer():
    centres = list(CENTRES_GHZ)
    centres[5], centres[6] = 3.25, 2.9
    band, points, _ = phases.choose_band(FakeRing(centres), 0.7)
    assert band == 5
    assert points == [(pytest.approx(0.2), pytest.approx(3.25e9 * 0.7)), (pytest.approx(0.35), pytest.approx(3.25e9))]


def test_band_choice_passes_over_a_nearer_band_that_cannot_reach():
    # band 6 reaches only 3.1 * 1.02 = 3.16 GHz at the window top
    band, _, _ = phases.choose_band(FakeRing(reach={6: 0.02}), 0.7)
    assert band == 5


def test_band_choice_fails_when_neither_neighbour_reaches():
    with pytest.raises(model.ModelError):
        phases.choose_band(FakeRing(reach={5: 0.02, 6: 0.02}), 0.7)


def test_band_choice_at_the_bank_ends():
    slow = [f * 0.5 for f in CENTRES_GHZ]
    assert phases.choose_band(FakeRing(slow), 0.7)[0] == 0
    with pytest.raises(model.ModelError):
        phases.choose_band(FakeRing([f * 0.4 for f in CENTRES_GHZ]), 0.7)
    fast = [f * 2.8 for f in CENTRES_GHZ]
    assert phases.choose_band(FakeRing(fast), 0.7)[0] == 15


@pytest.mark.parametrize("garble", [float("nan"), 0.0, -3.2e9, None])
def test_band_choice_fails_on_a_garbled_frequency(garble):
    with pytest.raises(SimError):
        phases.choose_band(lambda band, vctrl: garble if band == 4 else 3e9, 0.7)


# TUNING
class FakeBench(phases.PhasesBench):
    def __init__(self, ring):
        super().__init__("unused", None, None, 0.7, 2)
        self.ring = ring
        self.calls = []

    def run(self, name, vctrl, seed=None):
        self.calls.append(vctrl)
        return {"freq": self.ring(vctrl)}


def curve(v):
    return 3.1e9 * (1 + 2 * (v - 0.35))


def test_tuning_reaches_the_target():
    bench = FakeBench(lambda v: 0.97 * curve(v))
    vctrl, result, tried = bench.tune([(0.35, curve(0.35)), (0.5, curve(0.5))])
    assert abs(result["freq"] / 3.2e9 - 1) <= phases.FREQ_TOLERANCE
    assert len(bench.calls) <= phases.TUNING_RUNS
    # the guide curve alone puts 3.2 GHz at 0.366 V, and the slower ring needs more
    assert bench.calls[0] == pytest.approx(0.35 + 0.1 / 6.2, abs=1e-9)
    assert vctrl > bench.calls[0]


def test_tuning_fails_after_its_count():
    bench = FakeBench(lambda v: 3.1e9 + 1e7 * np.arctan(v))
    with pytest.raises(SimError):
        bench.tune([(0.35, curve(0.35)), (0.5, curve(0.5))])
    assert len(bench.calls) == phases.TUNING_RUNS


def test_tuning_refuses_a_falling_curve():
    bench = FakeBench(curve)
    with pytest.raises(SimError):
        bench.tune([(0.35, curve(0.5)), (0.5, curve(0.35))])
    assert bench.calls == []


def test_find_band_sets_the_band_from_the_ring_runs():
    class Ring(phases.PhasesBench):
        ring_frequency = staticmethod(FakeRing())

    bench = Ring("unused", None, None, 0.7)
    points, runs = bench.find_band()
    assert (bench.band, runs) == (6, 5)
    assert points[0] == (pytest.approx(0.35), pytest.approx(3.1e9))
