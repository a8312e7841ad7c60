import math

import numpy as np
import pytest

from edeclk import model, noise
from edeclk.errors import BlocksError
from edeclk.spice import ROOT, SimError

FIT = ROOT / "tests" / "cases" / "fit_tt_25C_0v70.json"
PERIOD = 312.5e-12


# INTEGRATION
def test_flat_phase_noise_has_closed_form_jitter():
    # -100 dBc/Hz from 1 to 101 MHz is 2e-10 rad^2/Hz over 1e8 Hz, 0.1414 rad, 7.03 ps at 3.2 GHz
    f = np.linspace(1e6, 101e6, 501)
    s_phi = np.full_like(f, 2 * 10 ** (-100 / 10))
    expected = math.sqrt(2e-10 * 1e8) / (2 * math.pi * 3.2e9) * 1e12
    assert noise.jitter_ps(f, s_phi) == pytest.approx(expected, rel=1e-6)
    assert 7.0 < expected < 7.1


def test_jitter_rejects_negative_or_unordered_input():
    f = np.linspace(1e6, 2e6, 5)
    with pytest.raises(BlocksError):
        noise.jitter_ps(f, -np.ones(5))
    with pytest.raises(BlocksError):
        noise.jitter_ps(f[::-1], np.ones(5))
    with pytest.raises(BlocksError):
        noise.jitter_ps(f, np.array([1, 1, np.nan, 1, 1]))


# ISF EXTRACTION
def synthetic_trains(kicks, shifts, period=PERIOD, drift=0.0):
    """Sixteen edge trains at one edge a period, each shifted by the sum of the kicks before it."""
    trains = []
    for offset in np.arange(16) * period / 16:
        t = 1e-9 + offset + np.arange(400) * period
        moved = t + drift * (t - 1e-9) + sum(s * (t > k) for k, s in zip(kicks, shifts))
        trains.append(moved)
    return trains


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_shifts_recover_known_shifts_of_both_signs(sign):
    kicks = 3e-9 + np.arange(8) * 4.1 * PERIOD
    shifts = sign * np.array([0.5, -0.2, 1.0, 0.0, 0.3, -0.7, 0.1, 0.25]) * 1e-12
    found = noise.kick_shifts(synthetic_trains(kicks, shifts), kicks, PERIOD, 1.5 * PERIOD)
    assert np.allclose(found, shifts, atol=1e-16)


def test_kick_shifts_absorb_a_small_period_error():
    kicks = 3e-9 + np.arange(6) * 4.1 * PERIOD
    shifts = np.array([0.4, -0.4, 0.8, -0.1, 0.2, 0.6]) * 1e-12
    trains = synthetic_trains(kicks, shifts, drift=1e-4)
    found = noise.kick_shifts(trains, kicks, PERIOD, 1.5 * PERIOD)
    assert np.allclose(found, shifts, atol=1e-16)


def test_kick_phases_and_sign_of_isf():
    edges = 1e-9 + np.arange(20) * PERIOD
    phases = noise.kick_phases(edges, [1e-9 + 2.25 * PERIOD, 1e-9 + 5.75 * PERIOD], PERIOD)
    assert np.allclose(phases, [0.25, 0.75])
    # a later edge is a phase lag, so a positive shift gives a negative ISF
    kicks = 3e-9 + np.arange(4) * 4.1 * PERIOD
    shifts = np.array([1.0, -1.0, 1.0, -1.0]) * 1e-12
    found = noise.kick_shifts(synthetic_trains(kicks, shifts), kicks, PERIOD, 1.5 * PERIOD)
    isf = -2 * np.pi * found / PERIOD / 1e-15
    assert isf[0] < 0 < isf[1]


def test_kick_shifts_fail_without_edges_before_the_kicks():
    kicks = 1e-9 + np.arange(4) * 4.1 * PERIOD
    with pytest.raises(SimError):
        noise.kick_shifts([np.array([2e-9, 3e-9, 4e-9])], kicks, PERIOD, 1.5 * PERIOD)
    with pytest.raises(SimError):
        noise.kick_shifts(synthetic_trains(kicks, np.zeros(4)), kicks[::-1], PERIOD, 1.5 * PERIOD)


def test_crossings_of_a_sine():
    t = np.linspace(0, 3e-9, 30001)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * 1e9 * (t - 0.25e-9))
    assert np.allclose(noise.crossings(t, v, 0.35, True), [0.25e-9, 1.25e-9, 2.25e-9], atol=1e-14)
    assert np.allclose(noise.crossings(t, v, 0.35, False), [0.75e-9, 1.75e-9, 2.75e-9], atol=1e-14)


# RING NOISE
def test_ring_coefficients_weight_white_by_rms_and_flicker_by_mean():
    phases = np.arange(32) / 32
    constant = np.full(32, 2.0)
    white, flicker = noise.ring_coefficients(phases, constant, np.full(16, 3.0), np.full(16, 5.0))
    assert white == pytest.approx(8 * 4 * 3)
    assert flicker == pytest.approx(8 * 4 * 5)
    # an ISF of zero mean upconverts no flicker but keeps its white noise
    odd = np.where(phases < 0.5, 2.0, -2.0)
    white, flicker = noise.ring_coefficients(phases, odd, np.full(16, 3.0), np.full(16, 5.0))
    assert white == pytest.approx(8 * 4 * 3)
    assert flicker == pytest.approx(0, abs=1e-9)


def test_white_and_flicker_fit():
    f = np.logspace(3, 9, 61)
    white, flicker = noise.white_and_flicker(f, 1e-22 + 3e-17 / f)
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert flicker == pytest.approx(3e-17, rel=1e-3)


def test_spectrum_files_missing_or_garbled_fail(tmp_path):
    with pytest.raises(SimError):
        noise.read_spectrum(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise_spectrum\n1e3 abc\n1e4 def\n")
    with pytest.raises(SimError):
        noise.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text("frequency onoise_spectrum\n1e3 1e-12\n")
    with pytest.raises(SimError):
        noise.read_spectrum(short)
    negative = tmp_path / "negative.txt"
    negative.write_text("frequency onoise_spectrum\n1e3 1e-12\n1e4 -1e-12\n")
    with pytest.raises(SimError):
        noise.read_spectrum(negative)


# SPUR
def test_leakage_spur_matches_its_closed_form():
    fit = model.Fit.from_json(FIT)
    band, code, vctrl = noise.locked_point(fit)
    icp = fit.pump(code)
    leak = 1e-9
    spur, _ = noise.spur_dbc(fit, band, code, vctrl, icp, icp, leak)
    # a short pulse of charge leak * T each cycle has a fundamental of 2 * leak
    f = np.array([model.FREF])
    gain = model.open_loop(fit, 8, band, code, vctrl, f)
    ripple = 2 * leak * abs(model.filter_impedance(fit, 2j * np.pi * f) / (1 + gain))[0]
    expected = 20 * math.log10(fit.kvco(band, vctrl) * ripple / model.FREF / 2)
    assert spur == pytest.approx(expected, abs=0.1)


def test_spur_grows_with_mismatch_in_either_order():
    fit = model.Fit.from_json(FIT)
    band, code, vctrl = noise.locked_point(fit)
    icp = fit.pump(code)
    small, _ = noise.spur_dbc(fit, band, code, vctrl, icp * 1.02, icp * 0.98, 0.0)
    large, _ = noise.spur_dbc(fit, band, code, vctrl, icp * 1.1, icp * 0.9, 0.0)
    flipped, _ = noise.spur_dbc(fit, band, code, vctrl, icp * 0.9, icp * 1.1, 0.0)
    assert large > small + 10
    assert flipped == pytest.approx(large, abs=1.0)


def test_estimate_fails_when_calibration_fails(tmp_path):
    fit = model.Fit.from_json(FIT)
    fit.leg_up_a = [i * 1e-3 for i in fit.leg_up_a]
    fit.leg_dn_a = [i * 1e-3 for i in fit.leg_dn_a]
    fit.leg_up_levels_a = [[i * 1e-3 for i in row] for row in fit.leg_up_levels_a]
    fit.leg_dn_levels_a = [[i * 1e-3 for i in row] for row in fit.leg_dn_levels_a]
    fit.freq_hz = [[f * 0.1 for f in row] for row in fit.freq_hz]
    fit.__post_init__()
    with pytest.raises(BlocksError):
        noise.estimate(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", fit, 0.7)


# TRACKING PATH
def test_tracking_spectrum_integrates_the_current_onto_the_capacitor():
    # 1 pA/rtHz on 18 pF with K_track 7 GHz/V, open loop, at 100 kHz: vtrack moves 88.4 nV/rtHz,
    # the ring 0.619 kHz/rtHz and the phase 6.19e-3 rad/rtHz
    f = np.array([1e5, 2e5])
    open_loop = noise.tracking_spectrum(f, 1e-24, 0.0, 7e9, 18e-12, np.zeros(2))
    assert math.sqrt(open_loop[0]) == pytest.approx(1e-12 * 7e9 / (2 * math.pi * 1e5 ** 2 * 18e-12), rel=1e-9)
    assert 6.1e-3 < math.sqrt(open_loop[0]) < 6.3e-3
    # the phase falls as 1/f^2, and the loop divides it by |1 + L|
    assert open_loop[0] / open_loop[1] == pytest.approx(16, rel=1e-9)
    closed = noise.tracking_spectrum(f, 1e-24, 0.0, 7e9, 18e-12, np.array([9.0, 3.0]))
    assert closed / open_loop == pytest.approx([0.01, 1 / 16], rel=1e-9)
    flicker = noise.tracking_spectrum(f, 1e-24, 1e-19, 7e9, 18e-12, np.zeros(2))
    assert flicker[0] / open_loop[0] == pytest.approx(2, rel=1e-9)


@pytest.mark.parametrize("k_track, c, white", [(7e9, 0.0, 1e-24), (0.0, 18e-12, 1e-24), (7e9, 18e-12, float("nan"))])
def test_tracking_spectrum_fails_without_a_path(k_track, c, white):
    with pytest.raises(BlocksError):
        noise.tracking_spectrum(np.array([1e5]), white, 0.0, k_track, c, np.zeros(1))


# PUMP OPERATING POINT
RAW_OFF = """Title: cp output noise with UP on and with DN on, and the currents
Plotname: Operating Point
No. Variables: 3
Variables:
\t0\tv(up)\tvoltage
\t1\tv(sense)\tvoltage
\t2\tv(xbias.start)\tvoltage
Values:
 0\t0.0
\t1e-12
\t0.2
"""


def pump_attempts(monkeypatch, tmp_path, off_converges):
    tried = []

    def simulate(run, deck, params, name):
        nodeset = (run.folder / "nodeset.spice").read_text()
        tried.append((run.folder.name, nodeset))
        if run.folder.name == "noise_pump" and off_converges:
            (run.folder / "pump_off.raw").write_text(RAW_OFF)
        if "xbias.start" not in nodeset:
            raise SimError("noise_cp.sp: the run stopped before its end mark")
        return {"iup_ua": 48.89, "idn_ua": 48.88, "leak_off_na": 0.0}

    monkeypatch.setattr(noise.Run, "simulate", simulate)
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* stand-in\n")
    netlist.write_text("* stand-in\n")
    return noise.runs(tmp_path, header, netlist, 0.735, 12, 56, 0.33656)["pump"], tried


def test_pump_repeats_from_the_levels_with_both_sides_off(monkeypatch, tmp_path):
    pump, tried = pump_attempts(monkeypatch, tmp_path, off_converges=True)
    figures, folder = pump()
    assert figures["iup_ua"] == 48.89 and folder == tmp_path / "noise_pump_1"
    assert [name for name, _ in tried] == ["noise_pump", "noise_pump_1"]
    assert tried[1][1] == ".nodeset v(xbias.start)=0.2\n"


def test_pump_without_any_operating_point_fails_after_every_start(monkeypatch, tmp_path):
    pump, tried = pump_attempts(monkeypatch, tmp_path, off_converges=False)
    (tmp_path / "noise_pump").mkdir()
    (tmp_path / "noise_pump" / "pump_off.raw").write_text(RAW_OFF)
    with pytest.raises(BlocksError, match="no operating point from any start"):
        pump()
    assert [name for name, _ in tried] == ["noise_pump", "noise_pump_2", "noise_pump_3"]
