import numpy as np
import pytest

from edeclk import loop, measure
from edeclk.spice import SimError


def clock(t, period, delay, high=0.7, edge=20e-12):
    phase = ((t - delay) % period) / period
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return high * (rise - fall)


def fake_run(lag_start, lag_end, current=2e-3):
    params = loop.sequence(3.2e9)
    t = np.arange(0.0, params["t_stop"], 2e-12)
    ref = clock(t, 2.5e-9, params["t_ref0"])
    # fb lag decays from lag_start to lag_end after the loop closes
    closed = np.clip(t - params["t_close"], 0, None)
    lag = lag_end + (lag_start - lag_end) * np.exp(-closed / 20e-9)
    fb = clock(t - lag, 2.5e-9, params["t_ref0"])
    vctrl = np.full_like(t, 0.35)
    return params, t, ref, fb, vctrl, np.full_like(t, -current)


# ANALYSIS OF THE LOCK RUN
def test_analyse_reads_lag_and_power():
    params, t, ref, fb, vctrl, current = fake_run(400e-12, 8e-12)
    figures, (at, error) = loop.analyse(params, t, ref, fb, vctrl, current, 0.7)
    assert figures["lock_error_ps"] == pytest.approx(8.0, abs=0.5)
    assert figures["start_error_ps"] > 250
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-3)
    assert figures["f_locked_ghz"] == pytest.approx(3.2, rel=1e-3)


def test_analyse_sign_follows_fb():
    params, t, ref, fb, vctrl, current = fake_run(-400e-12, -8e-12)
    figures, _ = loop.analyse(params, t, ref, fb, vctrl, current, 0.7)
    assert figures["start_error_ps"] < -250
    assert figures["lock_error_ps"] == pytest.approx(8.0, abs=0.5)


def test_analyse_fails_without_fb():
    params, t, ref, fb, vctrl, current = fake_run(400e-12, 8e-12)
    with pytest.raises(measure.MeasureError):
        loop.analyse(params, t, ref, np.zeros_like(fb), vctrl, current, 0.7)


# BAND SEARCH AND TRIM
class FakeRing(loop.LoopBench):
    def __init__(self, curve, step=None, vdd=0.7):
        self.vdd = vdd
        self.curve = curve
        self.step = step or {"gain_step_up_v": 0.1, "gain_step_dn_v": -0.1,
                             "preset_offset_mv": 0.0, "preset_settle_ns": 20.0}

    def ring_frequency(self, band, vctrl):
        return self.curve(band, vctrl)

    @property
    def filter(self):
        step = self.step

        class Filter:
            def simulate(self, deck, params, name):
                return dict(step)
        return Filter()


def geometric(f0, ratio, kvco_rel):
    return lambda band, vctrl: f0 * ratio ** (-band) * (1 + kvco_rel * (vctrl - 0.35))


def test_band_search_keeps_nearer_neighbour_either_way():
    # target 3.2 GHz sits between band 3 and band 4 of a 10% ladder
    fast_nearer = FakeRing(geometric(3.2e9 * 1.1 ** 3 * 1.02, 1.1, 1.2))
    slow_nearer = FakeRing(geometric(3.2e9 * 1.1 ** 3 * 1.08, 1.1, 1.2))
    assert fast_nearer.band_search(3.2e9) == 3
    assert slow_nearer.band_search(3.2e9) == 4


def test_band_search_fails_at_both_ends():
    with pytest.raises(SimError):
        FakeRing(geometric(3.0e9, 1.1, 1.2)).band_search(3.2e9)
    with pytest.raises(SimError):
        FakeRing(geometric(30e9, 1.1, 1.2)).band_search(3.2e9)


def test_pump_code_from_count_difference():
    # KVCO of 3.2 GHz/V over 0.2 V gives counts 256 * (3.52, 2.88) / 3.2 = 281.6, 230.4
    ring = FakeRing(lambda band, vctrl: 3.2e9 + 3.2e9 * (vctrl - 0.35))
    code, delta, _ = ring.pump_code(0)
    assert delta == 281 - 230
    assert code == round(2450 / 51)


def test_pump_code_rejects_high_gain():
    ring = FakeRing(lambda band, vctrl: 3.2e9 + 8e9 * (vctrl - 0.35))
    with pytest.raises(SimError):
        ring.pump_code(0)


def test_pump_code_fails_on_missing_figure():
    ring = FakeRing(lambda band, vctrl: 3.2e9 + 3.2e9 * (vctrl - 0.35),
                    step={"gain_step_up_v": 0.1, "gain_step_dn_v": -0.1})
    with pytest.raises(SimError):
        ring.pump_code(0)
