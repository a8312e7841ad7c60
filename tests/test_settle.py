import re
import subprocess

import numpy as np
import pytest

from edeclk import loop, measure, model, settle
from edeclk.spice import ROOT, SimError

PERIOD = 2.5e-9


def clock(t, period, delay, high=0.7, edge=20e-12):
    phase = ((t - delay) % period) / period
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return high * (rise - fall)


def curved_fit(missing=()):
    # every band rises over the table with a bend, so PCHIP and straight lines differ inside it
    points = np.linspace(0.2, 0.5, 7)
    shape = 1 + 0.9 * (points - 0.35) - 1.5 * (points - 0.35) ** 2
    rows = [None if band in missing else (3.2e9 * 0.93 ** band * shape).tolist() for band in range(model.BANDS)]
    return model.Fit(
        corner="synthetic", process="tt", vdd=0.7, temp=25.0, vctrl=points.tolist(), freq_hz=rows,
        leg_up_a=[1.2e-6 * 2 ** k for k in range(7)], leg_dn_a=[1.2e-6 * 2 ** k for k in range(7)],
        r_ohm=1.3e3, c1_f=64e-12, c2_f=2.2e-12, preset_level_v=0.35, gain_step_up_v=0.05,
        gain_step_dn_v=-0.05, preset_settle_s=200e-9, preset_step_v=0.1, preset_criterion_v=1e-3,
        pfd_overlap_s=40e-12, pfd_delay_s=50e-12,
        divider_delay_s=30e-12, generated_by="tests/test_settle.py")


# RING CURVE
def test_ring_curve_is_the_fit_inside_and_outside_the_table():
    fit = curved_fit()
    v = np.linspace(0.0, 0.7, 1401)
    for band in (0, 6, 15):
        assert settle.curve_value(*settle.ring_curve(fit, band), v) == pytest.approx(fit.freq(band, v), rel=1e-12)


def test_ring_source_writes_each_interval_and_both_ends():
    fit = curved_fit()
    knots, coefficients, slopes = settle.ring_curve(fit, 2)
    text = settle.ring_source(knots, coefficients, slopes)
    assert text.startswith("Bring ring_ghz 0 V=")
    assert text.count("?") == len(knots)
    for knot in knots:
        assert f"v(vctrl)<{knot:.6f}" in text
    # the frequency at the table's ends, in GHz
    assert f"{fit.freq(2, 0.2) / 1e9:+.9g}" in text
    assert f"{fit.freq(2, 0.5) / 1e9:+.9g}" in text
    assert "+-" not in text and "--" not in text


def test_ring_source_rejects_a_garbled_curve():
    knots, coefficients, slopes = settle.ring_curve(curved_fit(), 2)
    with pytest.raises(model.ModelError):
        settle.ring_source(knots[::-1], coefficients, slopes)
    with pytest.raises(model.ModelError):
        settle.ring_source(knots, coefficients[:-1], slopes)
    broken = coefficients.copy()
    broken[3, 1] = np.nan
    with pytest.raises(model.ModelError):
        settle.ring_source(knots, broken, slopes)


def test_ring_curve_of_a_band_not_measured_fails():
    with pytest.raises(model.BandNotMeasured):
        settle.ring_curve(curved_fit(missing=(4,)), 4)


def test_edge_gain_gives_the_edge_time():
    gain = settle.sharpness(400e6, 20e-12)
    # tanh(gain sin(2 pi x)) goes from -0.8 to 0.8 while x moves by 20 ps at 400 MHz, near the crossing
    half = 10e-12 * 400e6
    assert np.tanh(gain * np.sin(2 * np.pi * half)) == pytest.approx(0.8, rel=2e-3)


# RING LOAD
def test_ring_load_is_the_control_devices_of_the_ring():
    vco = (ROOT / "circuits" / "vco.sp").read_text()
    stage = re.search(r"^\.subckt vco_stage .*?^\.ends", vco, re.S | re.M).group(0)
    control = [line for line in stage.splitlines() if re.match(r"N\S+ tail vctrl vss vss ", line)]
    assert len(control) == 1
    ring = re.search(r"^\.subckt vco .*?^\.ends", vco, re.S | re.M).group(0)
    stages = len(re.findall(r"^Xstage\d+ .* vco_stage$", ring, re.M))
    fins = int(re.search(r"nfin=(\d+)", control[0]).group(1))

    deck = (ROOT / "benches" / "settle_lock.sp").read_text()
    load = re.search(r"^Nring_load 0 vctrl 0 0 (\S+) nfin=(\d+) (l=\S+)", deck, re.M)
    assert load.group(1) == control[0].split()[5]
    assert int(load.group(2)) == stages * fins
    assert load.group(3) in control[0]


# BEHAVIOURAL RING AND DIVIDER IN NGSPICE
def deck_section(title):
    lines = (ROOT / "benches" / "settle_lock.sp").read_text().split("\n")
    start = lines.index(f"* {title}")
    stop = lines.index("", start)
    return [line for line in lines[start:stop] if not line.startswith("*")]


def run_behaviour(folder, fit, band, vctrl, release=5e-9, stop=40e-9):
    params = {"vdd": 0.7, **settle.behaviour_params(fit)}
    deck = ["behavioural ring and divider"]
    deck += [f".param {name}={value}" for name, value in params.items()]
    deck += [".include ring.spice", f"Vctrl vctrl 0 {vctrl}",
             f"Vrestart restart 0 PWL(0 0.7 {release} 0.7 {release + 20e-12} 0)"]
    deck += deck_section("BEHAVIOURAL RING") + deck_section("BEHAVIOURAL DIVIDER")
    deck += [".option method=trap rshunt=1e9", f".tran 1p {stop} 0 4p uic", ".control", "set num_threads=1",
             "run", "wrdata wave.txt v(ck0) v(fb) v(restart)", "echo END_OF_RUN", ".endc", ".end"]
    (folder / "ring.spice").write_text(settle.ring_source(*settle.ring_curve(fit, band)))
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert "END_OF_RUN" in done.stdout, done.stdout + done.stderr
    data = np.loadtxt(folder / "wave.txt")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


@pytest.mark.parametrize("vctrl", [0.27, 0.43])
def test_behavioural_ring_runs_on_the_fit_and_divides_by_the_ratio(tmp_path, vctrl):
    fit = curved_fit()
    t, ck0, fb, restart = run_behaviour(tmp_path, fit, 3, vctrl)
    assert measure.frequency(t, ck0, 0.35, 2e-9) == pytest.approx(fit.freq(3, vctrl), rel=1e-4)

    # fb rises the divider delay after the third ring edge from the release, then every eight ring cycles
    release = measure.crossings(t, restart, 0.35, rising=False)[0]
    ck_edges = measure.crossings(t, ck0, 0.35)
    fb_edges = measure.crossings(t, fb, 0.35)
    third = ck_edges[ck_edges > release][2]
    assert fb_edges[0] - third == pytest.approx(fit.divider_delay_s, abs=1e-12)
    counts = loop.ring_counts(t, ck0, fb, 0.35, 0, t[-1])
    assert loop.count_check(counts, 8) == (8, 8)
    assert len(counts) >= 9


# RING COUNT
def test_ring_count_of_a_locked_divider():
    t = np.arange(0, 30e-9, 2e-12)
    ck0 = clock(t, PERIOD / 8, 17e-12)
    fb = clock(t, PERIOD, 40e-12)
    counts = loop.ring_counts(t, ck0, fb, 0.35, 0, t[-1])
    assert len(counts) == 11
    assert loop.count_check(counts, 8) == (8, 8)


def test_ring_count_catches_a_wrong_ratio_and_a_lost_edge():
    t = np.arange(0, 30e-9, 2e-12)
    fb = clock(t, PERIOD, 40e-12)
    ck0 = clock(t, PERIOD / 7, 17e-12)
    with pytest.raises(measure.MeasureError, match="not 8"):
        loop.count_check(loop.ring_counts(t, ck0, fb, 0.35, 0, t[-1]), 8)
    ck0 = clock(t, PERIOD / 8, 17e-12)
    ck0[(t > 10.3e-9) & (t < 10.5e-9)] = 0.0
    with pytest.raises(measure.MeasureError, match="holds 7"):
        loop.count_check(loop.ring_counts(t, ck0, fb, 0.35, 0, t[-1]), 8)


def test_ring_count_fails_on_missing_or_garbled_input():
    t = np.arange(0, 30e-9, 2e-12)
    ck0 = clock(t, PERIOD / 8, 17e-12)
    with pytest.raises(measure.MeasureError):
        loop.ring_counts(t, ck0, np.zeros_like(t), 0.35, 0, t[-1])
    fb = clock(t, PERIOD, 40e-12)
    fb[100] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.ring_counts(t, ck0, fb, 0.35, 0, t[-1])
    with pytest.raises(measure.MeasureError):
        loop.count_check([], 8)


# CORRECTION
def test_correction_of_a_late_start_pulled_back():
    errors = 3e-12 + 20e-12 * np.exp(-np.arange(11) / 4)
    vctrl = 0.36 + 2e-4 * (np.arange(11) > 0)
    found = settle.correction(errors, 3e-12, vctrl, 0.0)
    assert found["start_offset_ps"] == pytest.approx(20.0)
    assert found["correction_ps"] == pytest.approx(20 * (np.exp(-2.5) - 1))
    assert found["vctrl_step_mv"] == pytest.approx(0.2)
    assert found["pulled_back"] == 1


def test_correction_of_an_early_start_pulled_back():
    errors = -20e-12 * np.exp(-np.arange(11) / 4)
    vctrl = 0.36 - 2e-4 * (np.arange(11) > 0)
    assert settle.correction(errors, 0.0, vctrl, 0.0)["pulled_back"] == 1


def test_correction_pushed_out_or_of_the_wrong_sign_fails():
    grows = 20e-12 * np.exp(np.arange(11) / 8)
    up = 0.36 + 2e-4 * (np.arange(11) > 0)
    assert settle.correction(grows, 0.0, up, 0.0)["pulled_back"] == 0
    falls = 20e-12 * np.exp(-np.arange(11) / 4)
    assert settle.correction(falls, 0.0, 0.72 - up, 0.0)["pulled_back"] == 0
    assert settle.correction(-falls, 0.0, up, 0.0)["pulled_back"] == 0


def test_correction_is_judged_against_the_free_ring():
    # a slow free ring adds 3 ps a cycle, so a start of 20 ps left alone ends at 50 ps
    up = 0.36 + 2e-4 * (np.arange(11) > 0)
    held = 20e-12 + 3e-12 * np.arange(11) - 25e-12 * (1 - np.exp(-np.arange(11) / 4))
    found = settle.correction(held, 0.0, up, 3e-12)
    assert found["end_offset_ps"] > found["start_offset_ps"]
    assert found["correction_ps"] == pytest.approx(-25 * (1 - np.exp(-2.5)))
    assert found["pulled_back"] == 1
    # with the loop doing nothing the error follows the free ring
    assert settle.correction(20e-12 + 3e-12 * np.arange(11), 0.0, up, 3e-12)["pulled_back"] == 0


def test_correction_fails_on_garbled_input():
    errors = 20e-12 * np.exp(-np.arange(11) / 4)
    vctrl = 0.36 + 2e-4 * (np.arange(11) > 0)
    broken = errors.copy()
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        settle.correction(broken, 0.0, vctrl, 0.0)
    with pytest.raises(measure.MeasureError):
        settle.correction(errors[:2], 0.0, vctrl[:2], 0.0)
    with pytest.raises(measure.MeasureError):
        settle.correction(errors, 0.0, vctrl[:-1], 0.0)
    with pytest.raises(measure.MeasureError, match="too small"):
        settle.correction(errors, 18e-12, vctrl, 0.0)


# SETTLING RUN
def settling_run(lag_end=4e-12, cycles=60):
    params = {"t_ref0": 0.2e-9, "t_close": 13.7e-9, "t_release": 16.2e-9}
    t = np.arange(0.0, 15.2e-9 + cycles * PERIOD, 2e-12)
    ref = clock(t, PERIOD, params["t_ref0"])
    lag = lag_end + 300e-12 * np.exp(-np.clip(t - params["t_close"], 0, None) / 20e-9)
    fb = clock(t - lag, PERIOD, params["t_ref0"])
    ck0 = clock(t - lag, PERIOD / 8, params["t_ref0"] - 60e-12)
    vctrl = 0.36 + 0.002 * np.exp(-np.clip(t - params["t_close"], 0, None) / 20e-9)
    zero = np.full_like(t, 0.359)
    return params, t, [ref, fb, vctrl, zero, np.full_like(t, -1e-3), ck0]


def test_settling_analysis_renames_its_power_and_counts_the_ring():
    params, t, waves = settling_run(cycles=100)
    figures, response, _ = settle.analyse(params, t, waves, 0.7)
    assert "power_mw" not in figures
    assert figures["settle_transistor_power_mw"] == pytest.approx(0.7)
    assert (figures["settle_ring_cycles_min"], figures["settle_ring_cycles_max"]) == (8, 8)
    assert figures["lock_error_ps"] == pytest.approx(4.0, abs=0.1)
    assert len(response) == 100


def test_settling_analysis_fails_on_a_lost_ring_edge():
    params, t, waves = settling_run()
    waves[5][(t > 80e-9) & (t < 80.3e-9)] = 0.0
    with pytest.raises(measure.MeasureError):
        settle.analyse(params, t, waves, 0.7)


def test_locked_state_of_a_settled_run():
    params, t, waves = settling_run(lag_end=-3e-12, cycles=150)
    state = settle.locked_state(params, t, waves, 0.7)
    assert state["lock_point"] == pytest.approx(-3e-12, abs=0.05e-12)
    assert state["vctrl"] == pytest.approx(0.36, abs=1e-5)
    assert state["zero"] == pytest.approx(0.359)


def test_locked_state_fails_without_fb():
    params, t, waves = settling_run()
    waves[1] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        settle.locked_state(params, t, waves, 0.7)


# STEP RUN
def locked_run(start=22e-12, lock_point=2e-12, cycles=10, onset=0.0):
    t_close = 5e-9
    first = t_close + 1.5e-9
    t = np.arange(0.0, first + (cycles + 1.5) * PERIOD, 2e-12)
    ref = clock(t, PERIOD, first)
    lag = lock_point + (start - lock_point) * np.exp(-np.clip(t - first - onset, 0, None) / 10e-9)
    fb = clock(t - lag, PERIOD, first)
    ck0 = clock(t - lag, PERIOD / 8, first - 20e-12)
    vctrl = 0.36 + 2e-4 * np.sign(start - lock_point) * (t > first + 0.5e-9)
    zero = np.full_like(t, 0.359)
    # the supply current falls to 1.5 mA after the first 20 ns
    current = np.where(t < 20e-9, -2.5e-3, -1.5e-3)
    vbn = np.full_like(t, 0.3702)
    waves = [ref, fb, vctrl, zero, current, ck0, vbn]
    params = {"lock_point_s": lock_point, "ic_vbn": 0.37}
    printed = {"t_close": t_close, "free_period_ps": 2500.5, "planted_ps": round((start - lock_point) * 1e12)}
    return params, printed, t, waves


def test_locked_analysis_reads_the_count_the_correction_and_the_power():
    params, printed, t, waves = locked_run()
    figures, errors, closure = settle.locked_analyse(params, printed, t, waves, 0.7, 10)
    assert len(errors) == 11
    assert (figures["locked_ring_cycles_min"], figures["locked_ring_cycles_max"]) == (8, 8)
    assert figures["locked_start_offset_ps"] == pytest.approx(20.0, abs=0.1)
    assert figures["locked_end_offset_ps"] == pytest.approx(20 * np.exp(-2.5), abs=0.1)
    assert figures["locked_free_freq_error_ppm"] == pytest.approx(-200, abs=0.1)
    assert figures["locked_vctrl_step_mv"] == pytest.approx(0.2)
    assert figures["locked_pulled_back"] == 1
    assert figures["locked_bias_error_mv"] == pytest.approx(0.2)
    assert figures["locked_fb_mhz"] == pytest.approx(400, rel=1e-3)
    assert figures["locked_closed_cycles"] == 10
    assert closure["vctrl"] == pytest.approx(0.36)
    assert closure["zero"] == pytest.approx(0.359)
    assert len(closure["vctrl_cycles"]) == 11


def test_locked_analysis_reads_power_over_the_settled_end():
    params, printed, t, waves = locked_run(start=252e-12, cycles=40, onset=0.5e-9)
    figures, errors, _ = settle.locked_analyse(params, printed, t, waves, 0.7, 40)
    assert len(errors) == 41
    assert figures["locked_start_offset_ps"] == pytest.approx(250.0, abs=0.1)
    assert figures["locked_power_mw"] == pytest.approx(1.05)
    # ten cycles read the first 20 ns too
    figures, _, _ = settle.locked_analyse(params, printed, t, waves, 0.7, 10)
    assert figures["locked_power_mw"] > 1.05


def test_locked_analysis_sign_follows_the_offset():
    params, printed, t, waves = locked_run(start=-18e-12)
    figures, _, _ = settle.locked_analyse(params, printed, t, waves, 0.7, 10)
    assert figures["locked_start_offset_ps"] == pytest.approx(-20.0, abs=0.1)
    assert figures["locked_vctrl_step_mv"] == pytest.approx(-0.2)
    assert figures["locked_pulled_back"] == 1


def test_locked_analysis_fails_when_the_start_misses_its_planted_place():
    params, printed, t, waves = locked_run()
    printed["planted_ps"] = -20.0
    with pytest.raises(measure.MeasureError, match="planted"):
        settle.locked_analyse(params, printed, t, waves, 0.7, 10)


def test_locked_analysis_fails_on_missing_input():
    params, printed, t, waves = locked_run()
    del printed["free_period_ps"]
    with pytest.raises(SimError):
        settle.locked_analyse(params, printed, t, waves, 0.7, 10)
    params, printed, t, waves = locked_run()
    keep = t < 20e-9
    with pytest.raises(measure.MeasureError):
        settle.locked_analyse(params, printed, t[keep], [wave[keep] for wave in waves], 0.7, 10)
    params, printed, t, waves = locked_run()
    with pytest.raises(measure.MeasureError):
        settle.locked_analyse(params, printed, t, waves, 0.7, 12)


def test_step_runs_until_the_model_settles_either_way():
    fit = model.Fit.from_json(ROOT / "tests" / "cases" / "fit_ss_125C_0v665.json")
    cal = model.calibrate(fit, 8)
    vctrl = fit.vctrl_for(cal.band, 3.2e9)
    locked = {"vctrl": vctrl, "zero": vctrl, "lock_point": 0.0}
    cycles = settle.step_cycles(fit, cal.band, cal.code, locked)
    settled = []
    for sign in (1, -1):
        errors, _ = model.closed_loop(fit, 8, cal.band, cal.code, vctrl, vctrl, sign * settle.STEP, 2000)
        settled.append(model.settled_after(errors, 12.5e-12))
    assert cycles == max(int(np.ceil(1.2 * count)) for count in settled)
    assert 40 < cycles < 150


def test_step_run_fails_where_the_model_never_settles(monkeypatch):
    fit = model.Fit.from_json(ROOT / "tests" / "cases" / "fit_ss_125C_0v665.json")
    monkeypatch.setattr(settle.model, "closed_loop", lambda *args, **kwargs: (np.full(2000, 40e-12), None))
    with pytest.raises(model.ModelError, match="does not settle"):
        settle.step_cycles(fit, 0, 28, {"vctrl": 0.35, "zero": 0.35, "lock_point": 0.0})


# TRACKING RELEASE
def test_track_edge_is_where_the_model_raises_locked(monkeypatch):
    fit = model.Fit.from_json(ROOT / "tests" / "cases" / "fit_tt_25C_0v70.json")
    cal = model.calibrate(fit, 8)
    vctrl = fit.vctrl_for(cal.band, 3.2e9)
    locked = {"vctrl": vctrl, "zero": vctrl, "lock_point": 0.0}
    edges = settle.track_cycles(fit, cal.band, cal.code, locked)
    for name, sign in (("late", 1), ("early", -1)):
        errors, _ = model.closed_loop(fit, 8, cal.band, cal.code, vctrl, vctrl, sign * settle.STEP, 2000)
        assert edges[name] == model.lock_rise(np.arange(2000) * PERIOD + errors, 1999)
    # a step that keeps every window exact opens the first window on edge 2 and ends eight windows later
    assert edges == {"late": 130, "early": 130}
    monkeypatch.setattr(settle.model, "TRACK_WINDOWS", 2)
    assert settle.track_cycles(fit, cal.band, cal.code, locked) == {"late": 162, "early": 162}


def test_track_edge_fails_where_the_model_slips_or_never_locks(monkeypatch):
    fit = model.Fit.from_json(ROOT / "tests" / "cases" / "fit_tt_25C_0v70.json")
    locked = {"vctrl": 0.38, "zero": 0.38, "lock_point": 0.0}
    errors = np.zeros(2000)
    errors[40] = np.nan
    monkeypatch.setattr(settle.model, "closed_loop", lambda *args, **kwargs: (errors, None))
    with pytest.raises(model.ModelError, match="slips"):
        settle.track_cycles(fit, 2, 33, locked)
    monkeypatch.setattr(settle.model, "closed_loop", lambda *args, **kwargs: (np.zeros(2000), None))
    monkeypatch.setattr(settle.model, "lock_rise", lambda *args: None)
    with pytest.raises(model.ModelError, match="does not rise"):
        settle.track_cycles(fit, 2, 33, locked)


GROUP_MA = (0.9, 0.1, 0.05, 0.02, 0.03, 0.8, 0.1)


def tracked_run(cycles=60, edge=15, rate=1200.0, lag_after=2e-12, lost_edge=False, offset=0.03, jump=0.0):
    """A run in lock whose track_en rises on closed edge edge, with vtrack ramping at rate (V/s) from there."""
    t_close = 5e-9
    first = t_close + 1.5e-9
    t = np.arange(0.0, first + (cycles + 1.5) * PERIOD, 2e-12)
    t_edge = first + edge * PERIOD
    ref = clock(t, PERIOD, first)
    lag = np.where(t < t_edge + PERIOD / 2, 2e-12, lag_after)
    fb = clock(t - lag, PERIOD, first)
    ck0 = clock(t - lag, PERIOD / 8, first - 20e-12)
    if lost_edge:
        ck0[(t > t_edge + 10.2 * PERIOD) & (t < t_edge + 10.2 * PERIOD + PERIOD / 8)] = 0.0
    vctrl = np.full_like(t, 0.35 + offset)
    zero = np.full_like(t, 0.359)
    current = np.full_like(t, -sum(GROUP_MA) * 1e-3)
    vbn = np.full_like(t, 0.37)
    vtrack = (0.3492 - 50e-6 * (t > t_edge + 75e-12) + rate * np.clip(t - t_edge - 75e-12, 0, None)
              + jump * (t > t_edge + 20 * PERIOD))
    groups = [np.full_like(t, ma * 1e-3) for ma in GROUP_MA]
    waves = [ref, fb, vctrl, zero, current, ck0, vbn, vtrack] + groups
    printed = {"t_close": t_close, "free_period_ps": 2500.5, "planted_ps": 0.0, "track_cycles": float(edge),
               "t_track": t_edge + 75e-12}
    return printed, t, waves


def test_track_analysis_reads_the_move_the_count_and_the_error():
    printed, t, waves = tracked_run()
    figures = settle.track_analyse(printed, t, waves, 0.7, 60)
    duration = (60 - 15 - 2) * PERIOD
    assert figures["track_edge_cycle"] == 15
    assert figures["track_vctrl_offset_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["track_vtrack_edge_v"] == pytest.approx(0.3492, abs=1e-7)
    assert figures["track_release_step_mv"] == pytest.approx(-0.05 + 1200.0 * (1.5 * PERIOD - 75e-12) * 1e3,
                                                             rel=1e-3)
    assert figures["track_vtrack_move_mv"] == pytest.approx(1200.0 * duration * 1e3, rel=1e-3)
    assert (figures["track_vtrack_steady_cycles"], figures["track_vtrack_cycles"]) == (43, 43)
    assert figures["track_counts_exact"] == 1
    assert figures["track_error_max_ps"] == pytest.approx(2.0, abs=0.05)
    assert loop.track_failures(figures) == []


def test_track_analysis_fails_a_wrong_way_still_or_unsteady_vtrack():
    for rate, jump, match in ((-1200.0, 0.0, "moved"), (0.0, 0.0, "moved"), (0.0, 0.1e-3, "in 2 of 43")):
        printed, t, waves = tracked_run(rate=rate, jump=jump)
        failures = loop.track_failures(settle.track_analyse(printed, t, waves, 0.7, 60))
        assert len(failures) == 1 and match in failures[0]
    # below vdd/2 vtrack must fall
    printed, t, waves = tracked_run(rate=-1200.0, offset=-0.03)
    assert loop.track_failures(settle.track_analyse(printed, t, waves, 0.7, 60)) == []


def test_track_analysis_fails_a_lost_ring_edge_and_a_large_error():
    printed, t, waves = tracked_run(lost_edge=True)
    figures = settle.track_analyse(printed, t, waves, 0.7, 60)
    assert figures["track_counts_exact"] == 0
    assert any("8 ring cycles" in failure for failure in loop.track_failures(figures))
    printed, t, waves = tracked_run(lag_after=30e-12)
    figures = settle.track_analyse(printed, t, waves, 0.7, 60)
    assert figures["track_error_max_ps"] == pytest.approx(30.0, abs=0.05)
    assert any("30.0 ps" in failure for failure in loop.track_failures(figures))


def test_track_analysis_fails_on_missing_input_or_a_short_carry_on():
    printed, t, waves = tracked_run()
    del printed["track_cycles"]
    with pytest.raises(SimError):
        settle.track_analyse(printed, t, waves, 0.7, 60)
    printed, t, waves = tracked_run(edge=25)
    with pytest.raises(measure.MeasureError, match="fewer than 40"):
        settle.track_analyse(printed, t, waves, 0.7, 60)
    figures = settle.track_analyse(*tracked_run()[:3], 0.7, 60)
    figures["track_error_max_ps"] = float("nan")
    assert loop.track_failures(figures) == ["no finite track_error_max_ps"]


def test_locked_analysis_reads_power_with_track_en_high_at_the_end_of_the_whole_run():
    printed, t, waves = tracked_run()
    waves[4] = np.where(t < printed["t_track"], -2.5e-3, -1.5e-3)
    params = {"lock_point_s": 2e-12, "ic_vbn": 0.37}
    printed["planted_ps"] = 0.0
    with pytest.raises(measure.MeasureError, match="too small"):
        settle.locked_analyse(params, printed, t, waves, 0.7, 15, 60)
    params["lock_point_s"] = -18e-12
    printed["planted_ps"] = 20.0
    waves[2] = 0.38 + 2e-4 * (t > 7e-9)
    figures, errors, _ = settle.locked_analyse(params, printed, t, waves, 0.7, 15, 60)
    assert len(errors) == 16
    assert figures["locked_run_cycles"] == 60 and figures["locked_closed_cycles"] == 15
    assert figures["locked_power_mw"] == pytest.approx(1.05)
    assert figures["power_track_en_high"] == 1
    printed["t_track"] = 0.0
    figures, _, _ = settle.locked_analyse(params, printed, t, waves, 0.7, 15, 60)
    assert figures["power_track_en_high"] == 0
    with pytest.raises(measure.MeasureError, match="cannot hold"):
        settle.locked_analyse(params, printed, t, waves, 0.7, 61, 60)


# SUPPLY SPLIT
def test_supply_split_reads_each_group_and_their_sum():
    printed, t, waves = tracked_run()
    split = loop.supply_split(t, waves, 0.7, 20e-9, 60e-9)
    assert list(split) == [f"power_{group}_mw" for group in loop.GROUPS]
    assert split["power_ring_mw"] == pytest.approx(0.63)
    assert split["power_pump_mw"] == pytest.approx(0.56)
    assert sum(split.values()) == pytest.approx(0.7 * sum(GROUP_MA))


def test_supply_split_fails_on_a_missing_group_or_a_wrong_sum():
    printed, t, waves = tracked_run()
    with pytest.raises(SimError, match="vectors"):
        loop.supply_split(t, waves[:-1], 0.7, 20e-9, 60e-9)
    waves[8] = -waves[8]
    with pytest.raises(measure.MeasureError, match="not the IP's"):
        loop.supply_split(t, waves, 0.7, 20e-9, 60e-9)


def test_sensed_top_moves_every_block_behind_its_group_source():
    text = (ROOT / "circuits" / "edeclk.sp").read_text()
    lines = loop.sensed_top(text).splitlines()
    assert [line for line in lines if line.startswith("Vsense_")] == [
        f"Vsense_{group} vdd vdd_{group} 0" for group in loop.GROUPS]
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) == sum(line.startswith("X") for line in text.splitlines())
    assert all("vdd" not in words[1:-1] for words in instances)
    assert next(words for words in instances if words[0] == "Xload3")[2] == "vdd_divider"
    assert next(words for words in instances if words[0] == "Xcp")[-3] == "vdd_pump"
    assert lines[0].startswith(".subckt edeclk vdd vss ref") and lines[0].endswith("restart track_en")


def test_sensed_top_fails_on_an_unknown_block_a_missing_supply_or_group():
    text = (ROOT / "circuits" / "edeclk.sp").read_text()
    with pytest.raises(SimError, match="no supply group"):
        loop.sensed_top(text.replace("Xtrack ", "Xtracker "))
    with pytest.raises(SimError, match="0 supply nodes"):
        loop.sensed_top(text.replace("Xrefbuf ref refclk vdd vss", "Xrefbuf ref refclk vdd2 vss"))
    with pytest.raises(SimError, match="supply group track"):
        loop.sensed_top("\n".join(line for line in text.splitlines() if not line.startswith("Xtrack")))
    with pytest.raises(SimError, match="no whole subcircuit"):
        loop.sensed_top(text.replace(".ends", ""))


# STEP LIMIT
def test_step_run_takes_the_lock_runs_limit_and_repeats_a_stall(tmp_path, monkeypatch):
    decks = []

    class Stalling:
        folder = tmp_path

        def simulate(self, deck, params, name):
            decks.append((deck, params["max_step"]))
            self.cpu_s = 10.0
            if len(decks) == 1:
                (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
                raise SimError("stalled")
            return {"planted_ps": 250.0}

    (tmp_path / "top.spice").write_text((ROOT / "circuits" / "edeclk.sp").read_text())
    bench = object.__new__(settle.SettleBench)
    bench.locked = Stalling()
    monkeypatch.setattr(settle, "read_columns", lambda path, count: (np.zeros(4), [np.zeros(4)] * count))
    state = {name: 0.35 for name in loop.PRESET_NODES}
    locked = {"vctrl": 0.38, "zero": 0.38, "lock_point": 1e-12}
    params, printed, _, _, cpu = bench.locked_run(2, 36, state, locked, 30, loop.step_limit(3.2e9))
    assert params["max_step"] == pytest.approx(6.25e-12)
    assert decks[0][0] == "lock_hold.sp" and loop.LOCK_FINE_STEPS[0] in decks[1][0].read_text()
    assert printed["locked_fine_step"] == 1 and cpu == 20.0
