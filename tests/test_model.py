import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from edeclk import blocks, model, provenance

# Band centres of a made-up ring, fastest first, at a preset level of 0.35 V
CENTRES_GHZ = [6.0, 5.6, 5.0, 4.4, 3.9, 3.4, 3.1, 2.8, 2.5, 2.2, 2.0, 1.8, 1.6, 1.45, 1.3, 1.2]


def synthetic(slope=1.0, **change):
    # every band moves by `slope` of its centre frequency per volt about 0.35 V
    points = np.linspace(0.2, 0.5, 7)
    fields = dict(
        corner="synthetic", process="tt", vdd=0.7, temp=25.0,
        vctrl=points.tolist(),
        freq_hz=[(f * 1e9 * (1 + slope * (points - 0.35))).tolist() for f in CENTRES_GHZ],
        leg_up_a=[1.2e-6 * 2 ** k for k in range(7)],
        leg_dn_a=[1.2e-6 * 2 ** k for k in range(7)],
        r_ohm=2.6e3, c1_f=32e-12, c2_f=1.1e-12,
        preset_level_v=0.35, gain_step_up_v=0.1, gain_step_dn_v=-0.1,
        preset_settle_s=100e-9, preset_step_v=0.1, preset_criterion_v=1e-3,
        pfd_overlap_s=40e-12, pfd_delay_s=0.0, divider_delay_s=0.0,
        generated_by="tests/test_model.py",
    )
    fields.update(change)
    return model.Fit(**fields)


def levelled(up=(0.9, 1.0, 1.1), dn=(0.95, 1.0, 1.05), **change):
    # legs at the window's bottom, vdd/2 and top, each level a scale of the synthetic vdd/2 legs
    legs = [1.2e-6 * 2 ** k for k in range(7)]
    return synthetic(leg_levels_v=[0.2, 0.35, 0.5], leg_up_levels_a=[[a * i for i in legs] for a in up],
                     leg_dn_levels_a=[[a * i for i in legs] for a in dn], **change)


# LOOP RESPONSE
def test_scalar_curves_give_scipys_doubles():
    fit = levelled(freq_hz=[(f * 1e9 * (1 + 0.8 * (np.linspace(0.2, 0.5, 7) - 0.35)
                                      + 2.0 * (np.linspace(0.2, 0.5, 7) - 0.35) ** 2)).tolist()
                            for f in CENTRES_GHZ])
    rng = np.random.default_rng(3)
    points = np.concatenate([rng.uniform(0.15, 0.55, 400), fit.vctrl])
    for band in (0, 7, 15):
        for v in points:
            inside = float(np.clip(v, fit.vctrl[0], fit.vctrl[-1]))
            expected = fit.freq(band, np.array(v)) if inside != v else max(float(fit._curves[band](v)), 1e6)
            assert fit.freq(band, float(v)) == expected
            assert fit.kvco(band, float(v)) == float(fit._slopes[band](inside))
    plant = model.Plant(fit, 8)
    plant._pump(49)
    levels, up, dn = plant.pump_totals[49]
    for v in points:
        plant.vctrl = float(v)
        assert plant._pump(49) == (float(np.interp(v, levels, up)), float(np.interp(v, levels, dn)))


def test_unity_gain_second_order():
    # with C2 negligible and no delays but the sampling, L = K (1 + s R C1) / (N C1 s^2) exp(-s T/2)
    fit = synthetic(c2_f=1e-20)
    code, ratio, band, vctrl = 40, 8, 5, 0.35
    k = fit.pump(code) * fit.kvco(band, vctrl)
    assert k == pytest.approx(48e-6 * 3.4e9, rel=1e-6)
    a = k / (ratio * fit.c1_f)
    tau = fit.r_ohm * fit.c1_f
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    fc, pm = model.unity_gain(fit, ratio, band, code, vctrl)
    assert fc == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    expected = math.degrees(math.atan(omega * tau) - omega * model.T_REF / 2)
    assert pm == pytest.approx(expected, abs=0.05)
    # the same loop from its current and gain alone, and with their product doubled
    assert model.response(fit, ratio, fit.pump(code), fit.kvco(band, vctrl)) == (fc, pm)
    a *= 2
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a ** 4 * tau ** 4 + 4 * a * a)) / 2)
    fc, _ = model.response(fit, ratio, 2 * fit.pump(code), fit.kvco(band, vctrl))
    assert fc == pytest.approx(omega / (2 * math.pi), rel=1e-4)


def test_phase_margin_counts_the_pole_and_delays():
    fit = synthetic(pfd_delay_s=50e-12, divider_delay_s=30e-12)
    fc, pm = model.unity_gain(fit, 8, 5, 40, 0.35)
    omega = 2 * math.pi * fc
    tau_zero = fit.r_ohm * fit.c1_f
    tau_pole = tau_zero * fit.c2_f / (fit.c1_f + fit.c2_f)
    expected = math.atan(omega * tau_zero) - math.atan(omega * tau_pole) - omega * (model.T_REF / 2 + 80e-12)
    assert pm == pytest.approx(math.degrees(expected), abs=0.05)
    assert abs(model.open_loop(fit, 8, 5, 40, 0.35, fc)) == pytest.approx(1.0, rel=1e-5)


def test_bandwidth_follows_pump_current():
    fit = synthetic()
    low, _ = model.unity_gain(fit, 8, 5, 30, 0.35)
    high, _ = model.unity_gain(fit, 8, 5, 60, 0.35)
    assert 1.6 < high / low < 2.0


# TRACKING DOUBLET
def tracked(fit, w_t, ratio=1.2, c=18e-12):
    """The fit with a tracking path whose unity-gain angular frequency is w_t."""
    return dataclasses.replace(fit, track_gm_s=w_t * c / ratio, track_c_f=c, track_k_hz_per_v=ratio * 4e9,
                               track_kvco_hz_per_v=4e9, track_vtrack_low_v=0.05, track_vtrack_high_v=0.65)


def test_tracking_frequency_known_answer():
    # 1 uS onto 18 pF with K_track 1.2 times KVCO is 1.2e-6 / 18e-12 rad/s, 10.6 kHz
    fit = dataclasses.replace(synthetic(), track_gm_s=1e-6, track_c_f=18e-12, track_k_hz_per_v=7.2e9,
                              track_kvco_hz_per_v=6e9, track_vtrack_low_v=0.05, track_vtrack_high_v=0.65)
    assert model.tracking_frequency(fit) == pytest.approx(1.2e-6 / 18e-12, rel=1e-12)
    assert 10.5e3 < model.tracking_frequency(fit) / (2 * math.pi) < 10.7e3


def test_doublet_off_leaves_the_loop_as_it_was():
    fit = synthetic()
    plain = model.unity_gain(fit, 8, 5, 40, 0.35)
    assert model.tracking_frequency(fit) == 0
    assert model.unity_gain(fit, 8, 5, 40, 0.35, tracking=False) == plain
    assert model.unity_gain(tracked(fit, 2 * math.pi * 10e3), 8, 5, 40, 0.35, tracking=False) == plain
    assert model.tracking_tail(fit, 8, 5, 40, 0.35) == (0.0, 0.0)


@pytest.mark.parametrize("share", [30, 300, 1000])
def test_doublet_costs_atan_of_its_share_of_fc(share):
    fit = synthetic()
    fc, pm = model.unity_gain(fit, 8, 5, 40, 0.35)
    moved = tracked(fit, 2 * math.pi * fc / share)
    fc_tracked, pm_tracked = model.unity_gain(moved, 8, 5, 40, 0.35)
    assert pm - pm_tracked == pytest.approx(math.degrees(math.atan(1 / share)), rel=0.03)
    assert fc_tracked == pytest.approx(fc, rel=2 / share ** 2)
    # far below w_t the loop gain rises by w_t / f
    f = fc / share / 100
    gain = model.open_loop(moved, 8, 5, 40, 0.35, f) / model.open_loop(fit, 8, 5, 40, 0.35, f)
    assert abs(gain) == pytest.approx(100, rel=0.01)


@pytest.mark.parametrize("share", [100, 300])
def test_doublet_tail_matches_the_step_response(share):
    from scipy import signal
    fit = synthetic()
    fc, _ = model.unity_gain(fit, 8, 5, 40, 0.35)
    w_t = 2 * math.pi * fc / share
    moved = tracked(fit, w_t)
    tail, tau = model.tracking_tail(moved, 8, 5, 40, 0.35)
    assert tau == pytest.approx(1 / w_t, rel=0.1)
    # the phase error after a unit step, simulated from the same polynomials
    gain, _ = model.loop_gain_terms(moved, 8, 5, 40, 0.35)
    denominator = model.characteristic(moved, 8, 5, 40, 0.35, True)
    error = signal.lti(np.polysub(denominator, np.polymul(gain, [1, w_t])), denominator)
    t = np.linspace(0, 4 * tau, 40001)
    # after 30 of the main loop's slowest time constants only the tail is left
    late = (t > 30 * model.slow_pole(fit, 8, 5, 40, 0.35)) & (t < 3 * tau)
    assert late.sum() > 1000
    response = signal.step(error, T=t)[1]
    assert np.allclose(np.abs(response[late]), tail * np.exp(-t[late] / tau), rtol=0.03)
    # without the doublet the error has long gone by then
    plain = signal.lti(np.polysub(model.characteristic(moved, 8, 5, 40, 0.35), gain),
                       model.characteristic(moved, 8, 5, 40, 0.35))
    assert np.max(np.abs(signal.step(plain, T=t)[1][late])) < 1e-3 * tail
    # the tail grows with the square of w_t, so a doublet three times faster leaves about nine times as much
    faster, _ = model.tracking_tail(tracked(fit, 3 * w_t), 8, 5, 40, 0.35)
    assert 8 < faster / tail < 10


def test_characteristic_without_tracking_has_the_plain_roots():
    fit = synthetic()
    c_total = fit.c1_f + fit.c2_f
    tau_pole = fit.r_ohm * fit.c1_f * fit.c2_f / c_total
    k = fit.pump(40) * fit.kvco(5, 0.35)
    expected = [8 * c_total * tau_pole, 8 * c_total, k * fit.r_ohm * fit.c1_f, k]
    assert np.allclose(model.characteristic(fit, 8, 5, 40, 0.35), expected, rtol=1e-12)
    assert len(model.characteristic(tracked(fit, 1e5), 8, 5, 40, 0.35, True)) == 5


@pytest.mark.parametrize("damage", ["no_capacitor", "no_kvco", "negative_gm", "ends_reversed", "nan",
                                    "half_a_limit", "negative_limit", "negative_reset_time",
                                    "reset_outside_range"])
def test_half_a_tracking_path_fails(damage):
    fit = tracked(synthetic(), 2 * math.pi * 10e3)
    change = {"no_capacitor": {"track_c_f": 0.0}, "no_kvco": {"track_kvco_hz_per_v": 0.0},
              "negative_gm": {"track_gm_s": -1e-6},
              "ends_reversed": {"track_vtrack_low_v": 0.65, "track_vtrack_high_v": 0.05},
              "nan": {"track_offset_v": float("nan")},
              "half_a_limit": {"track_source_max_a": 40e-9},
              "negative_limit": {"track_source_max_a": 40e-9, "track_sink_max_a": -40e-9},
              "negative_reset_time": {"track_reset_tau_s": -1e-9},
              "reset_outside_range": {"track_reset_offset_v": 0.31}}[damage]
    with pytest.raises(model.ModelError):
        dataclasses.replace(fit, **change)


def test_reset_time_without_a_tracking_path_fails():
    with pytest.raises(model.ModelError):
        synthetic(track_reset_tau_s=30e-9)


def test_fit_without_tracking_fields_loads_without_the_doublet(tmp_path):
    path = tmp_path / "fit.json"
    fit = tracked(synthetic(sources=provenance.stamp(blocks.FIT_DECKS)), 2 * math.pi * 10e3)
    fit.to_json(path)
    assert model.tracking_frequency(model.Fit.from_json(path)) == pytest.approx(2 * math.pi * 10e3)
    data = json.loads(path.read_text())
    for name in model.TRACK_FIELDS:
        del data[name]
    path.write_text(json.dumps(data))
    assert model.tracking_frequency(model.Fit.from_json(path)) == 0


# PUMP AT VCTRL AND PFD GAIN
def test_pump_follows_vctrl_between_the_leg_levels():
    fit = levelled()
    # code 40 is legs 3 and 5, 48 uA at vdd/2
    assert fit.pump_up(40) == pytest.approx(48e-6)
    assert fit.pump_up(40, 0.35) == pytest.approx(48e-6)
    assert fit.pump_up(40, 0.275) == pytest.approx(0.95 * 48e-6)
    assert fit.pump_dn(40, 0.5) == pytest.approx(1.05 * 48e-6)
    assert fit.pump(40, 0.425) == pytest.approx(0.5 * (1.05 + 1.025) * 48e-6)
    # held beyond the window's ends
    assert fit.pump_up(40, 0.1) == pytest.approx(0.9 * 48e-6)
    assert fit.pump_up(40, 0.6) == pytest.approx(1.1 * 48e-6)
    assert synthetic().pump_up(40, 0.2) == pytest.approx(48e-6)


@pytest.mark.parametrize("damage", ["falling", "short", "no_vdd_half_row", "zero"])
def test_bad_leg_levels_fail(damage):
    legs = [1.2e-6 * 2 ** k for k in range(7)]
    rows = [[0.9 * i for i in legs], legs, [1.1 * i for i in legs]]
    levels = [0.2, 0.35, 0.5]
    if damage == "falling":
        levels = levels[::-1]
    elif damage == "short":
        rows = [row[:6] for row in rows]
    elif damage == "no_vdd_half_row":
        rows[1] = [1.01 * i for i in legs]
    else:
        rows[0][2] = 0.0
    with pytest.raises(model.ModelError):
        synthetic(leg_levels_v=levels, leg_up_levels_a=rows, leg_dn_levels_a=rows)


def test_loop_gain_takes_the_pump_at_vctrl_and_the_pfd_gain():
    f = np.array([1e6, 1e7])
    plain = model.open_loop(synthetic(), 8, 5, 40, 0.3, f)
    # at 0.3 V the levelled legs give 0.9667 of UP and 0.9833 of DN, so 0.975 of the vdd/2 current
    assert model.open_loop(levelled(), 8, 5, 40, 0.3, f) == pytest.approx(0.975 * plain, rel=1e-9)
    assert model.open_loop(synthetic(pfd_gain=1.12), 8, 5, 40, 0.3, f) == pytest.approx(1.12 * plain, rel=1e-9)
    fc, _ = model.unity_gain(synthetic(pfd_gain=1.12), 8, 5, 40, 0.3)
    stronger, _ = model.unity_gain(synthetic(leg_up_a=[1.12 * 1.2e-6 * 2 ** k for k in range(7)],
                                             leg_dn_a=[1.12 * 1.2e-6 * 2 ** k for k in range(7)]), 8, 5, 40, 0.3)
    assert fc == pytest.approx(stronger, rel=1e-6)
    poles = model.closed_loop_poles(synthetic(pfd_gain=1.12), 8, 5, 40, 0.3)
    assert np.allclose(np.sort_complex(poles), np.sort_complex(model.closed_loop_poles(
        synthetic(leg_up_a=[1.12 * 1.2e-6 * 2 ** k for k in range(7)],
                  leg_dn_a=[1.12 * 1.2e-6 * 2 ** k for k in range(7)]), 8, 5, 40, 0.3)))


def test_pfd_net_pulse_holds_its_gain_over_the_span():
    fit = synthetic(pfd_gain=1.2, pfd_gain_span_s=10e-12)
    assert fit.pfd_net(5e-12) == pytest.approx(6e-12)
    assert fit.pfd_net(-5e-12) == pytest.approx(-6e-12)
    assert fit.pfd_net(100e-12) == pytest.approx(102e-12)
    assert fit.pfd_net(-100e-12) == pytest.approx(-102e-12)
    assert synthetic().pfd_net(7e-12) == 7e-12


def plant_charge(fit, lag, band=5, code=40, vctrl=None):
    """Charge that the plant's pump puts into the filter in one reference period with fb lagging by about lag,
    and the lag at the PFD, which the UP pulse shortens a little."""
    vctrl = fit.vctrl_for(band, 3.2e9) if vctrl is None else vctrl
    plant = model.Plant(fit, 8)
    plant.vctrl = plant.vzero = vctrl
    plant.divider_target = 8
    plant.ring_cycles = 8 - lag * plant.ring_frequency(band, vctrl)
    before = fit.c1_f * plant.vzero + fit.c2_f * plant.vctrl
    edges = plant.cycle(band, code, False, False, False, True, False, 8)
    assert edges == [pytest.approx(lag, abs=0.5e-12)]
    return fit.c1_f * plant.vzero + fit.c2_f * plant.vctrl - before, edges[0]


@pytest.mark.parametrize("gain", [0.8, 1.0, 1.2])
@pytest.mark.parametrize("lag", [4e-12, 60e-12])
def test_plant_pulse_follows_the_pfd_gain(gain, lag):
    fit = synthetic(pfd_gain=gain, pfd_gain_span_s=10e-12, leg_dn_a=[1.3e-6 * 2 ** k for k in range(7)])
    charge, lag = plant_charge(fit, lag)
    net = lag + (gain - 1) * min(lag, 10e-12)
    expected = 48e-6 * (net + fit.pfd_overlap_s) - 52e-6 * fit.pfd_overlap_s
    assert charge == pytest.approx(expected, rel=1e-9)


def test_plant_pulse_takes_the_pump_at_vctrl():
    # band 7 runs near 3.1 GHz at 0.45 V, where UP is 16/15 and DN 31/30 of their vdd/2 current; the pulse
    # itself moves vctrl by a few mV, hence the looser tolerance
    fit = levelled()
    charge, lag = plant_charge(fit, 30e-12, band=7, vctrl=0.45)
    expected = 48e-6 * (16 / 15 * (lag + 40e-12) - 31 / 30 * 40e-12)
    assert charge == pytest.approx(expected, rel=3e-3)


# CLOSED LOOP
def test_phase_step_decays_with_the_slow_pole():
    fit = synthetic()
    band, code, ratio = 5, 40, 8
    vctrl = fit.vctrl_for(band, ratio * model.FREF)
    assert vctrl == pytest.approx(0.35 + (3.2 / 3.4 - 1), abs=1e-6)
    errors, _ = model.closed_loop(fit, ratio, band, code, vctrl, vctrl, 300e-12, 200)
    # the UP pulse speeds the ring up before the first fb edge
    assert errors[0] == pytest.approx(300e-12, abs=3e-12)
    tau = model.slow_pole(fit, ratio, band, code, vctrl)
    assert 50e-9 < tau < 80e-9
    assert model.decay_time(errors, 80, 160) == pytest.approx(tau, rel=0.05)
    assert abs(errors[-1]) < 1e-12


def test_typical_fit_decays_near_the_filter_zero():
    # the first loop's transistor run decayed with 55 to 63 ns at tt
    fit = model.Fit.from_json(Path(__file__).parent / "cases" / "fit_tt_25C_0v70.json")
    cal = model.calibrate(fit, 8)
    vctrl = fit.vctrl_for(cal.band, 8 * model.FREF)
    errors, _ = model.closed_loop(fit, 8, cal.band, cal.code, vctrl, vctrl, 300e-12, 300)
    tau = model.slow_pole(fit, 8, cal.band, cal.code, vctrl)
    assert 50e-9 < tau < fit.r_ohm * fit.c1_f
    assert model.decay_time(errors, 80, 200) == pytest.approx(tau, rel=0.05)


def test_fb_lead_is_negative_and_pulls_back():
    fit = synthetic()
    vctrl = fit.vctrl_for(5, 3.2e9)
    errors, vctrls = model.closed_loop(fit, 8, 5, 40, vctrl, vctrl, -300e-12, 100)
    assert errors[0] == pytest.approx(-300e-12, abs=3e-12)
    # fb leads, so DN lowers vctrl first
    assert vctrls[1] < vctrl
    assert abs(errors[-1]) < 25e-12


def test_frequency_error_charges_c1():
    fit = synthetic()
    vctrl = fit.vctrl_for(5, 3.2e9)
    errors, vctrls = model.closed_loop(fit, 8, 5, 40, vctrl - 0.01, vctrl - 0.01, 0.0, 400)
    assert np.max(errors) > 100e-12
    assert vctrls[-1] == pytest.approx(vctrl, abs=1e-3)
    assert model.settled_after(errors) is not None


# CALIBRATION
def test_calibrate_known_band_and_code():
    cal = model.calibrate(synthetic(), 4)
    # band 12 counts exactly 32; the gain counts are 230 and 281 at 1.6 GHz +- 10%
    assert (cal.band, cal.counts, cal.delta, cal.code, cal.cal_fail) == (12, (230, 281), 51, 48, False)
    assert cal.preset_level_v == pytest.approx(0.35)


@pytest.mark.parametrize("error, delta, code", [((1, -1), 49, 50), ((-1, 1), 53, 46)])
def test_count_errors_both_orders(error, delta, code):
    cal = model.calibrate(synthetic(), 4, count_error=error)
    assert (cal.delta, cal.code) == (delta, code)


def test_target_between_bands_keeps_the_nearer_neighbour():
    # at 3.2 GHz band 5 counts 34 and band 6 counts 31, so the search keeps band 6
    assert model.band_search(synthetic(), 8) == (6, False)


def test_closing_level_nearest_the_target():
    # band 6 at 3.1 GHz counts 235, 247.5 and 260 at the three levels, so the loop closes from the upper one
    cal = model.calibrate(synthetic(gain_step_up_v=0.05, gain_step_dn_v=-0.05), 8)
    assert (cal.band, cal.counts, cal.code, cal.cal_fail) == (6, (235, 260), 98, False)
    assert cal.preset_level_v == pytest.approx(0.40)


def test_unreachable_gain_fails_calibration():
    cal = model.calibrate(synthetic(slope=0.1), 4)
    assert cal.delta == 5 and cal.cal_fail


def test_band_search_ends_still_slow():
    fit = synthetic()
    table = np.asarray(fit.freq_hz) * 0.4
    band, failed = model.band_search(synthetic(freq_hz=table.tolist()), 8)
    assert (band, failed) == (0, True)


def test_relock_is_the_sequence_plus_settling():
    seconds, cal = model.relock(synthetic())
    open_cycles = model.WRITE_CYCLES + model.open_cycles()
    assert seconds > open_cycles * model.T_REF
    assert seconds < open_cycles * model.T_REF + 1.5e-6


# LOCK DETECTOR
def edges_at(phase_cycles, cycles=900, rate=1.0):
    return (np.arange(cycles) * rate + phase_cycles) * model.T_REF


def test_lock_rises_eight_windows_after_the_first_edge():
    # an edge 0.4 cycles after closing is sampled on the falling edge at 0.5 and read on edge 2
    assert model.lock_rise(edges_at(0.4), 800) == 2 + 8 * 16
    # one 0.6 cycles after closing misses that falling edge and is read a cycle later
    assert model.lock_rise(edges_at(0.6), 800) == 3 + 8 * 16


def test_edge_on_the_falling_edge_is_read_a_cycle_later():
    assert model.lock_rise(edges_at(0.5), 800) == 3 + 8 * 16
    assert model.lock_rise(edges_at(0.5 - 1e-6), 800) == 2 + 8 * 16


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_window_one_edge_off_starts_the_run_again(change):
    # the third window spans the edges read on 34 to 50, so the eight exact windows start at 50
    edges = edges_at(0.4)
    if change == "missing":
        edges = np.delete(edges, 40)
    else:
        edges = np.sort(np.append(edges, 40.2 * model.T_REF))
    assert model.lock_rise(edges, 800) == 2 + 3 * 16 + 8 * 16


def test_first_window_opens_after_the_restart():
    # the divider held for five cycles after closing, so the window that would have opened at closing counts
    # 10 edges, and the detector waits for the first edge instead
    edges = edges_at(5.4)
    assert model.lock_rise(edges, 800) == 7 + 8 * 16
    # an early stray edge opens the first window, which then misses
    stray = np.sort(np.append(edges, 0.2 * model.T_REF))
    assert model.lock_rise(stray, 800) == 2 + 16 + 8 * 16


@pytest.mark.parametrize("rate", [1.01, 1 / 1.01])
def test_loop_one_percent_off_never_locks(rate):
    assert model.lock_rise(edges_at(0.4, rate=rate), 800) is None


def test_lock_rise_within_the_timeout_only():
    assert model.lock_rise(edges_at(0.4), 2 + 8 * 16) == 2 + 8 * 16
    assert model.lock_rise(edges_at(0.4), 1 + 8 * 16) is None


def test_no_fb_edge_never_locks():
    assert model.lock_rise(np.array([]), 800) is None
    assert model.lock_rise(edges_at(0.4)[:50], 800) is None


@pytest.mark.parametrize("damage", [[float("nan")], [[0.1e-9, 2.6e-9]], "edges"])
def test_garbled_edges_fail(damage):
    with pytest.raises((model.ModelError, ValueError)):
        model.lock_rise(damage, 800)


def test_cycle_counts_match_the_sequencer():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "sequencer.sv").read_text()
    parameters = {name: int(value) for name, value in re.findall(r"parameter int (\w+)\s*=\s*(\d+)", text)}
    assert parameters["RELOCK_CYCLES"] == model.RELOCK_WAIT
    assert (parameters["BAND_SETTLE"], parameters["BAND_WINDOW"]) == (model.SEARCH_WAIT, model.SEARCH_COUNT)
    assert (parameters["GAIN_SETTLE"], parameters["GAIN_WINDOW"]) == (model.GAIN_WAIT, model.GAIN_COUNT)
    assert parameters["PRESET_CYCLES"] == model.PRESET_WAIT
    assert (parameters["LOCK_WINDOW"], parameters["LOCK_WINDOWS"]) == (model.LOCK_WINDOW_CYCLES, model.LOCK_WINDOWS)
    assert parameters["LOCK_TIMEOUT"] == round(model.LOCK_TIMEOUT / model.T_REF)


def test_locked_flag_is_the_write_the_sequence_and_the_windows():
    fit = synthetic()
    seconds, cal = model.locked_flag(fit)
    cycles = seconds / model.T_REF
    assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert round(cycles) >= model.WRITE_CYCLES + model.open_cycles() + 2 + 8 * 16
    assert round(cycles) <= model.WRITE_CYCLES + model.open_cycles() + model.LOCK_TIMEOUT / model.T_REF
    assert cal == model.relock(fit)[1]


@pytest.mark.parametrize("phases", [(0.4, 5.4), (5.4, 0.4)])
def test_locked_flag_takes_the_later_side(monkeypatch, phases):
    fit = synthetic()
    cal = model.calibrate(fit, 8)
    closing = 100 * model.T_REF
    runs = [(offset, np.array([closing]), closing + edges_at(phase))
            for offset, phase in zip((model.STATIC_OFFSET, -model.STATIC_OFFSET), phases)]
    monkeypatch.setattr(model, "closing_runs", lambda *args: (cal, runs))
    seconds, _ = model.locked_flag(fit)
    assert round(seconds / model.T_REF) == model.WRITE_CYCLES + model.open_cycles() + 7 + 8 * 16


def test_lock_lost_at_the_window_that_misses_an_edge():
    # locked rises on edge 130, and edge 300 is read in the window that ends on edge 306
    edges = edges_at(0.4)
    assert model.lock_lost(edges, 130, 800) is None
    assert model.lock_lost(np.delete(edges, 300), 130, 800) == 306
    assert model.lock_lost(np.delete(edges, 300), 130, 305) is None


def test_locked_flag_fails_when_the_onset_loses_lock(monkeypatch):
    fit = synthetic()
    closing = 100 * model.T_REF
    runs = [(model.STATIC_OFFSET, closing + np.arange(800) * model.T_REF, closing + np.delete(edges_at(0.4), 300),
             130)]
    monkeypatch.setattr(model, "closing_runs", lambda *args: (model.calibrate(fit, 8), runs))
    with pytest.raises(model.ModelError, match="locked falls 176 cycles"):
        model.locked_flag(fit)


def test_locked_flag_fails_without_lock(monkeypatch):
    fit = synthetic()
    runs = [(model.STATIC_OFFSET, np.array([0.0]), edges_at(0.4, rate=1.01))]
    monkeypatch.setattr(model, "closing_runs", lambda *args: (model.calibrate(fit, 8), runs))
    with pytest.raises(model.ModelError):
        model.locked_flag(fit)


# STATIC OFFSET AT THE LOCK POINT
def test_offset_current_known_answer_on_both_sides():
    # code 40 gives 48 uA UP and 52 uA DN; with a 40 ps overlap a lag of 10 ps leaves
    # 48u * 50p - 52u * 40p = 0.32 fC a cycle, and a lead of 10 ps 48u * 40p - 52u * 50p = -0.68 fC
    fit = synthetic(leg_dn_a=[1.3e-6 * 2 ** k for k in range(7)])
    assert model.offset_current(fit, 40, 10e-12) == pytest.approx(-0.32e-15 / model.T_REF, rel=1e-9)
    assert model.offset_current(fit, 40, -10e-12) == pytest.approx(0.68e-15 / model.T_REF, rel=1e-9)
    assert model.offset_current(synthetic(), 40, 0.0) == pytest.approx(0.0, abs=1e-15)


def test_offset_current_takes_the_pfd_gain_and_vctrl():
    # a lag of 5 ps gives 6 ps of net UP at a gain of 1.2; at 0.5 V UP is 52.8 uA and DN 50.4 uA
    fit = levelled(pfd_gain=1.2)
    charge = 52.8e-6 * (40e-12 + 6e-12) - 50.4e-6 * 40e-12
    assert model.offset_current(fit, 40, 5e-12, 0.5) == pytest.approx(-charge / model.T_REF, rel=1e-9)
    charge = 48e-6 * 40e-12 - 48e-6 * (40e-12 + 6e-12)
    assert model.offset_current(fit, 40, -5e-12) == pytest.approx(-charge / model.T_REF, rel=1e-9)


@pytest.mark.parametrize("gain", [0.85, 1.15])
@pytest.mark.parametrize("offset", [12e-12, -12e-12])
def test_closed_loop_settles_at_the_offset_away_from_vdd_half(gain, offset):
    # band 5 locks near 0.29 V, where the levelled legs are 0.96 and 0.98 of their vdd/2 current
    fit = levelled(pfd_gain=gain)
    vctrl = fit.vctrl_for(5, 3.2e9)
    assert vctrl == pytest.approx(0.2912, abs=1e-4)
    errors, _ = model.closed_loop(fit, 8, 5, 40, vctrl, vctrl, 300e-12, 400, offset_s=offset)
    assert errors[-1] == pytest.approx(offset, abs=0.05e-12)
    plain, _ = model.closed_loop(fit, 8, 5, 40, vctrl, vctrl, 300e-12, 400)
    # the legs alone leave a lag whose net UP pulse balances the DN excess over the overlap
    up, dn = fit.pump_up(40, vctrl), fit.pump_dn(40, vctrl)
    assert plain[-1] == pytest.approx(40e-12 * (dn / up - 1) / gain, abs=0.05e-12)


@pytest.mark.parametrize("offset", [12e-12, -12e-12])
def test_closed_loop_settles_at_the_offset(offset):
    fit = synthetic(leg_dn_a=[1.3e-6 * 2 ** k for k in range(7)])
    vctrl = fit.vctrl_for(5, 3.2e9)
    errors, _ = model.closed_loop(fit, 8, 5, 40, vctrl, vctrl, 300e-12, 400, offset_s=offset)
    assert errors[-1] == pytest.approx(offset, abs=0.05e-12)
    plain, _ = model.closed_loop(fit, 8, 5, 40, vctrl, vctrl, 300e-12, 400)
    # the fitted legs alone leave 40 ps * (52/48 - 1) = 3.3 ps
    assert plain[-1] == pytest.approx(40e-12 * (52 / 48 - 1), abs=0.05e-12)


def test_relock_takes_the_side_that_lengthens_the_tail():
    # the synthetic loop's tail approaches from a lagging fb, so a lag left at lock lengthens it
    fit = synthetic()
    lag, cal = model.relock(fit, offset_s=model.STATIC_OFFSET)
    lead, _ = model.relock(fit, offset_s=-model.STATIC_OFFSET)
    assert lag > lead
    assert model.relock(fit) == (lag, cal)
    # a larger lag left at lock lengthens it further
    assert model.relock(fit, offset_s=24e-12)[0] > lag


def test_relock_fails_with_the_lock_point_outside_the_tolerance():
    with pytest.raises(model.ModelError):
        model.relock(synthetic(), offset_s=30e-12)
    with pytest.raises(model.ModelError):
        model.relock(synthetic(), offset_s=-30e-12)


# PLANT
def test_plant_restart_and_divider():
    fit = synthetic()
    plant = model.Plant(fit, 8)
    assert plant.cycle(5, 40, True, False, False, False, True, 8) == []
    edges = plant.cycle(5, 40, True, False, False, False, False, 8)
    f = 3.4e9
    assert edges[0] == pytest.approx(3 / f, rel=1e-3)
    times = []
    for k in range(40):
        times += [k * model.T_REF + t for t in plant.cycle(5, 40, True, False, False, False, False, 8)]
    assert np.mean(np.diff(times)) == pytest.approx(8 / f, rel=1e-3)
    assert all(0 <= t < model.T_REF for t in edges)


def test_plant_preset_gain_step_and_scales():
    fit = synthetic()
    plant = model.Plant(fit, 8)
    for _ in range(200):
        plant.cycle(5, 40, True, True, False, False, True, 8)
    assert plant.vctrl == pytest.approx(0.45, abs=1e-4)
    base = plant.ring_frequency(5, 0.45)
    plant.gain_scale = 0.5
    assert plant.ring_frequency(5, 0.45) == pytest.approx(fit.freq(5, 0.40), rel=1e-9)
    plant.freq_scale = 1.05
    assert plant.ring_frequency(5, 0.45) == pytest.approx(1.05 * fit.freq(5, 0.40), rel=1e-9)
    assert base == pytest.approx(fit.freq(5, 0.45))


def test_preset_time_constant_known():
    # 20 ns from 58 mV to 1 mV takes 20 ln 58 ns, and to 1% of the step 20 ln 100 ns
    assert model.preset_time_constant(20e-9 * math.log(58), 58e-3, 1e-3) == pytest.approx(20e-9)
    assert model.preset_time_constant(20e-9 * math.log(100), 58e-3, 0.58e-3) == pytest.approx(20e-9)
    assert model.preset_time_constant(20e-9 * math.log(58), 58e-3, 0.58e-3) < 18e-9


@pytest.mark.parametrize("settle, step, criterion", [(0.0, 0.1, 1e-3), (1e-7, 1e-3, 1e-3), (1e-7, 1e-3, 2e-3),
                                                     (1e-7, 0.1, 0.0), (float("nan"), 0.1, 1e-3)])
def test_preset_time_constant_rejects_a_step_it_cannot_time(settle, step, criterion):
    with pytest.raises(model.ModelError):
        model.preset_time_constant(settle, step, criterion)
    with pytest.raises(model.ModelError):
        synthetic(preset_settle_s=settle, preset_step_v=step, preset_criterion_v=criterion)


def test_plant_preset_settles_with_the_fitted_time_constant():
    # 50 ns from a 58 mV step to 1 mV is a time constant of 12.3 ns
    fit = synthetic(preset_settle_s=50e-9, preset_step_v=58e-3, preset_criterion_v=1e-3)
    tau = 50e-9 / math.log(58)
    plant = model.Plant(fit, 8)
    assert plant.tau_preset == pytest.approx(tau)
    for _ in range(8):
        plant.cycle(5, 40, True, True, False, False, True, 8)
    rest = (fit.preset_level_v + fit.gain_step_up_v - plant.vzero) / fit.gain_step_up_v
    assert rest == pytest.approx(math.exp(-8 * model.T_REF / tau), rel=1e-6)


def test_plant_pump_off_holds_vctrl():
    fit = synthetic()
    plant = model.Plant(fit, 8)
    plant.cycle(5, 40, True, False, False, False, True, 8)
    held = plant.vctrl
    for _ in range(20):
        plant.cycle(5, 40, False, False, False, False, False, 8)
    assert plant.vctrl == pytest.approx(held, abs=1e-9)


def test_plant_closes_and_locks():
    fit = synthetic()
    plant = model.Plant(fit, 8)
    for _ in range(60):
        plant.cycle(6, 37, True, False, False, False, True, 8)
    counts = []
    for _ in range(600):
        counts.append(len(plant.cycle(6, 37, False, False, False, True, False, 8)))
    assert counts[-100:] == [1] * 100
    assert fit.freq(6, plant.vctrl) == pytest.approx(3.2e9, rel=1e-4)


# TRACKING IN THE PLANT
def held_plant(fit, vctrl):
    """A plant with the pump off and both filter nodes at vctrl, so that vctrl holds."""
    plant = model.Plant(fit, 8)
    plant.vctrl = plant.vzero = vctrl
    return plant


def idle(plant, cycles, track_en):
    for _ in range(cycles):
        plant.cycle(5, 40, False, False, False, False, False, 8, track_en=track_en)


def test_vtrack_integrates_gm_times_the_offset_onto_c():
    # 1 uS at 20 mV onto 18 pF is 1.11 mV/us, so 400 cycles give 1.11 mV
    fit = tracked(synthetic(), 2 * math.pi * 10e3)
    fit = dataclasses.replace(fit, track_gm_s=1e-6, track_c_f=18e-12, track_offset_v=0.0)
    plant = held_plant(fit, 0.37)
    idle(plant, 400, True)
    assert plant.vtrack_v == pytest.approx(1e-6 * 0.02 / 18e-12 * 400 * model.T_REF, rel=1e-9)
    below = held_plant(fit, 0.33)
    idle(below, 400, True)
    assert below.vtrack_v == pytest.approx(-plant.vtrack_v, rel=1e-9)


def test_vtrack_slope_takes_the_input_offset_and_the_output_limit():
    fit = dataclasses.replace(tracked(synthetic(), 2 * math.pi * 10e3), track_gm_s=1e-6, track_c_f=18e-12,
                              track_offset_v=0.005, track_source_max_a=10e-9, track_sink_max_a=4e-9)
    # 15 mV past the offset asks 15 nA and the source gives 10, 40 mV below it asks 40 and the sink gives 4
    up, down, small = held_plant(fit, 0.37), held_plant(fit, 0.315), held_plant(fit, 0.357)
    for plant in (up, down, small):
        idle(plant, 400, True)
    assert up.vtrack_v == pytest.approx(10e-9 / 18e-12 * 1e-6, rel=1e-9)
    assert down.vtrack_v == pytest.approx(-4e-9 / 18e-12 * 1e-6, rel=1e-9)
    assert small.vtrack_v == pytest.approx(2e-9 / 18e-12 * 1e-6, rel=1e-9)


def test_vtrack_stops_at_the_usable_ends():
    fit = dataclasses.replace(tracked(synthetic(), 2 * math.pi * 10e3), track_gm_s=1e-6, track_c_f=0.1e-12,
                              track_reset_offset_v=-0.01)
    up, down = held_plant(fit, 0.45), held_plant(fit, 0.25)
    for plant in (up, down):
        idle(plant, 1000, True)
    assert up.vtrack_v == pytest.approx(0.65 - 0.34)
    assert down.vtrack_v == pytest.approx(0.05 - 0.34)


def test_vtrack_decays_with_the_reset_time_constant():
    fit = dataclasses.replace(tracked(synthetic(), 2 * math.pi * 10e3), track_reset_tau_s=20e-9)
    plant = held_plant(fit, 0.45)
    plant.vtrack_v = 0.05
    idle(plant, 8, False)
    assert plant.vtrack_v == pytest.approx(0.05 * math.exp(-8 * model.T_REF / 20e-9), rel=1e-9)
    instant = held_plant(dataclasses.replace(fit, track_reset_tau_s=0.0), 0.45)
    instant.vtrack_v = 0.05
    idle(instant, 1, False)
    assert instant.vtrack_v == 0


def test_vtrack_above_its_reset_speeds_the_ring():
    # K_track is 1.2 times KVCO, and band 5 has KVCO 3.4 GHz/V at 0.35 V, so 10 mV adds 40.8 MHz
    fit = tracked(synthetic(), 2 * math.pi * 10e3)
    plant = model.Plant(fit, 8)
    base = plant.ring_frequency(5, 0.35)
    plant.vtrack_v = 0.01
    assert plant.ring_frequency(5, 0.35) - base == pytest.approx(1.2 * 3.4e9 * 0.01, rel=1e-6)
    plant.vtrack_v = -0.01
    assert plant.ring_frequency(5, 0.35) - base == pytest.approx(-1.2 * 3.4e9 * 0.01, rel=1e-6)
    plant.gain_scale, plant.freq_scale = 0.5, 1.05
    assert plant.ring_frequency(5, 0.35) == pytest.approx(1.05 * (base - 0.5 * 1.2 * 3.4e9 * 0.01), rel=1e-6)


def test_tracking_draws_a_locked_loop_towards_vdd_half():
    # locked above vdd/2, the onset moves vtrack up and the loop brings vctrl down by K_track / KVCO of it
    fit = dataclasses.replace(tracked(synthetic(), 2 * math.pi * 10e3), track_gm_s=1e-6, track_c_f=1e-12)
    plant = model.Plant(fit, 8)
    for _ in range(60):
        plant.cycle(6, 37, True, False, False, False, True, 8)
    for _ in range(600):
        plant.cycle(6, 37, False, False, False, True, False, 8)
    locked = plant.vctrl
    assert locked > 0.36
    for _ in range(2000):
        plant.cycle(6, 37, False, False, False, True, False, 8, track_en=True)
    assert 0 < plant.vtrack_v
    assert plant.vctrl - 0.35 < 0.2 * (locked - 0.35)
    assert plant.vctrl - 0.35 == pytest.approx(locked - 0.35 - 1.2 * plant.vtrack_v, abs=2e-3)


@pytest.mark.parametrize("track_en", [False, True])
def test_plant_without_a_tracking_path_ignores_track_en(track_en):
    runs = []
    for fit, enable in ((synthetic(), track_en), (tracked(synthetic(), 2 * math.pi * 10e3), False)):
        plant = model.Plant(fit, 8)
        edges = []
        for _ in range(60):
            edges.append(plant.cycle(6, 37, True, False, False, False, True, 8, track_en=enable))
        for _ in range(300):
            edges.append(plant.cycle(6, 37, False, False, False, True, False, 8, track_en=enable))
        assert plant.vtrack_v == 0
        runs.append((edges, plant.vctrl))
    plain = model.Plant(synthetic(), 8)
    edges = [plain.cycle(6, 37, True, False, False, False, True, 8) for _ in range(60)]
    edges += [plain.cycle(6, 37, False, False, False, True, False, 8) for _ in range(300)]
    assert runs[0] == runs[1] == (edges, plain.vctrl)


# TRACKING ONSET
def onset_fit():
    return dataclasses.replace(tracked(synthetic(), 2 * math.pi * 10e3), track_gm_s=1e-6, track_c_f=18e-12)


def test_reset_wait_is_the_relock_wait_and_the_search_settling_less_the_sampling():
    assert model.reset_wait() == pytest.approx((96 + 8 - 1.5) * model.T_REF)


def test_track_en_rises_with_locked():
    fit = onset_fit()
    cal = model.calibrate(fit, 8)
    plain = model.closing(fit, 8, cal, 0.0)
    ref, fb, _ = model.run_edges(plain, cal.band, cal.code, 800)
    rise = model.lock_rise(fb - ref[0], 800)
    ref_on, fb_on, onset, untracked = model.onset_run(model.closing(fit, 8, cal, 0.0), cal.band, cal.code, 800, 700)
    assert onset == rise
    assert len(ref_on) == max(800, rise + 700)
    assert untracked.vtrack_v == 0 and untracked.time == pytest.approx(ref[rise])
    assert np.array_equal(fb_on[fb_on < ref[rise]], fb[fb < ref[rise]])
    assert not np.array_equal(fb_on[fb_on > ref[rise + 200]][:50], fb[fb > ref[rise + 200]][:50])


def test_track_windows_delay_the_onset(monkeypatch):
    fit = onset_fit()
    cal = model.calibrate(fit, 8)
    _, _, onset, _ = model.onset_run(model.closing(fit, 8, cal, 0.0), cal.band, cal.code, 800)
    monkeypatch.setattr(model, "TRACK_WINDOWS", 2)
    _, _, later, _ = model.onset_run(model.closing(fit, 8, cal, 0.0), cal.band, cal.code, 800)
    assert later == onset + 32


def ramp(cycles=1200, peak=7e-12, rise=50, fall=2000, ripple=3e-12):
    """A made-up added offset that rises and falls, on an untracked error with a cycle-to-cycle ripple."""
    k = np.arange(cycles)
    untracked = 2e-12 + ripple * (-1.0) ** k
    return untracked + peak * (1 - np.exp(-k / rise)) * np.exp(-k / fall), untracked


def test_standing_offset_of_a_known_ramp():
    # 7 ps (1 - exp(-k / 50)) exp(-k / 2000) peaks at k = 50 ln 41 with 7 ps (40 / 41) exp(-ln 41 / 40)
    tracked, untracked = ramp()
    expected = 7e-12 * 40 / 41 * math.exp(-math.log(41) / 40)
    offset, peak = model.standing_offset(tracked, untracked)
    assert offset == pytest.approx(expected, rel=0.01)
    assert abs(peak + 7.5 - 50 * math.log(41)) < 20
    assert model.standing_offset(2 * untracked - tracked, untracked)[0] == pytest.approx(-expected, rel=0.01)


@pytest.mark.parametrize("damage", ["rising", "nan", "lengths", "short"])
def test_standing_offset_fails_on_a_run_it_cannot_judge(damage):
    tracked, untracked = ramp(fall=1e9) if damage == "rising" else ramp()
    if damage == "rising":
        tracked, untracked = ramp(rise=2000, fall=1e9)
    elif damage == "nan":
        tracked[600] = math.nan
    elif damage == "lengths":
        tracked = tracked[:-1]
    else:
        tracked, untracked = tracked[:50], untracked[:50]
    with pytest.raises(model.ModelError):
        model.standing_offset(tracked, untracked)


def test_onset_offset_is_the_ramp_that_the_pump_must_follow():
    # At ratio 8 the synthetic loop locks in band 6 about 32 mV above vdd/2, so vtrack ramps up at gm 32 mV / C
    # and the pump must take vctrl down at K_track / KVCO of that rate, which makes fb lead by
    # Ctot 1.2 gm 32 mV T / (C Icp) when the ramp has not yet slowed.
    fit = onset_fit()
    offset, cal = model.onset_offset(fit, 8)
    vctrl = fit.vctrl_for(cal.band, 8 * model.FREF)
    assert 0.03 < vctrl - 0.35 < 0.034
    expected = ((fit.c1_f + fit.c2_f) * 1.2 * 1e-6 * (vctrl - 0.35) * model.T_REF
                / (18e-12 * fit.pump(cal.code, vctrl)))
    assert offset == pytest.approx(-expected, rel=0.08)
    assert model.onset_offset(synthetic(), 8)[0] == 0


# PIN TIMING
def close(plant, early):
    """Preset with restart high, then restart falls with pfd_en raised on that edge or on the one before."""
    for k in range(40):
        plant.cycle(5, 40, True, False, False, early and k == 39, True, 8)
    held = plant.vctrl
    edges = plant.cycle(5, 40, False, False, False, True, False, 8)
    return held, edges


def test_pfd_en_raised_as_restart_falls_compares_the_next_edge():
    fit = synthetic(divider_delay_s=30e-12)
    plant = model.Plant(fit, 8)
    held, edges = close(plant, early=False)
    assert not plant.compared
    # fb arrives first, with the pump still off, and DN runs until the next reference edge
    assert edges[0] == pytest.approx(3 / fit.freq(5, held) + 30e-12, rel=1e-3)
    assert plant.vctrl < held
    plant.cycle(5, 40, False, False, False, True, False, 8)
    assert plant.compared


def test_pfd_en_raised_a_cycle_early_compares_the_restart_edge():
    fit = synthetic(divider_delay_s=30e-12)
    plant = model.Plant(fit, 8)
    held, edges = close(plant, early=True)
    assert plant.compared
    # UP from the restart edge speeds the ring a little before fb's first edge
    lag = 3 / fit.freq(5, held) + 30e-12
    assert 0.95 * lag < edges[0] < lag
    assert plant.vctrl > held


def test_pfd_en_falling_resets_the_pfd():
    plant = model.Plant(synthetic(), 8)
    close(plant, early=False)
    plant.cycle(5, 40, False, False, False, False, False, 8)
    assert not plant.compared and not plant.up and not plant.dn


# FILE
def test_json_round_trip(tmp_path):
    fit = levelled(pfd_gain=1.1, sources=provenance.stamp(blocks.FIT_DECKS))
    path = tmp_path / "fit.json"
    fit.to_json(path)
    again = model.Fit.from_json(path)
    assert again.freq(7, 0.33) == fit.freq(7, 0.33)
    assert again.pump(37, 0.3) == fit.pump(37, 0.3)
    assert again.pfd_net(3e-12) == fit.pfd_net(3e-12)
    assert json.loads(path.read_text())["generated_by"] == "tests/test_model.py"


@pytest.mark.parametrize("damage", ["garbled", "missing", "short", "falling", "no_source"])
def test_bad_json_fails(tmp_path, damage):
    path = tmp_path / "fit.json"
    synthetic(sources=provenance.stamp(blocks.FIT_DECKS)).to_json(path)
    data = json.loads(path.read_text())
    if damage == "garbled":
        path.write_text(path.read_text()[:-40])
    else:
        if damage == "missing":
            del data["c1_f"]
        elif damage == "short":
            data["freq_hz"] = data["freq_hz"][:15]
        elif damage == "falling":
            data["freq_hz"][3] = data["freq_hz"][3][::-1]
        elif damage == "no_source":
            data["generated_by"] = ""
        path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Fit.from_json(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.Fit.from_json(tmp_path / "none.json")


def test_decay_time_needs_a_decay():
    with pytest.raises(model.ModelError):
        model.decay_time(np.full(100, 10e-12), 10, 40)
    with pytest.raises(model.ModelError):
        model.decay_time(np.zeros(100), 10, 40)
    with pytest.raises(model.ModelError):
        model.decay_time(np.exp(-np.arange(100) / 10), 10, 95)
    rising = 1 - np.exp(-np.arange(400) * model.T_REF / 40e-9)
    assert model.decay_time(rising, 10, 60) == pytest.approx(40e-9, rel=0.01)


def test_lock_point_on_the_reference_edge_keeps_every_fb_edge():
    # fb edges that land within the step tolerance past a period's end carry into the next period
    fit = model.Fit.from_json(Path(__file__).parent / "cases" / "fit_tt_25C_0v70.json")
    cal = model.calibrate(fit, 8)
    errors, _ = model.closed_loop(fit, 8, cal.band, cal.code, fit.preset_level_v, fit.preset_level_v,
                                  100e-12, 700, offset_s=0.0)
    assert np.all(np.isfinite(errors))
    assert abs(errors[-1]) < 1e-15


def test_relock_that_never_settles_gives_the_run_length():
    fit = synthetic()
    fit.leg_up_a = [value * 1e-3 for value in fit.leg_up_a]
    fit.leg_dn_a = [value * 1e-3 for value in fit.leg_dn_a]
    if fit.leg_levels_v:
        fit.leg_up_levels_a = [[value * 1e-3 for value in row] for row in fit.leg_up_levels_a]
        fit.leg_dn_levels_a = [[value * 1e-3 for value in row] for row in fit.leg_dn_levels_a]
    with pytest.raises(model.NotSettled) as unsettled:
        model.relock(fit)
    bound = (model.WRITE_CYCLES + model.open_cycles() + int(model.LOCK_TIMEOUT / model.T_REF)) * model.T_REF
    assert unsettled.value.bound_s == pytest.approx(bound, abs=2 * model.T_REF)
