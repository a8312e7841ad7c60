import re
import subprocess

import numpy as np
import pytest

from edeclk import measure, model, settle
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
    counts = settle.ring_counts(t, ck0, fb, 0.35, 0, t[-1])
    assert settle.count_check(counts, 8) == (8, 8)
    assert len(counts) >= 9


# RING COUNT
def test_ring_count_of_a_locked_divider():
    t = np.arange(0, 30e-9, 2e-12)
    ck0 = clock(t, PERIOD / 8, 17e-12)
    fb = clock(t, PERIOD, 40e-12)
    counts = settle.ring_counts(t, ck0, fb, 0.35, 0, t[-1])
    assert len(counts) == 11
    assert settle.count_check(counts, 8) == (8, 8)


def test_ring_count_catches_a_wrong_ratio_and_a_lost_edge():
    t = np.arange(0, 30e-9, 2e-12)
    fb = clock(t, PERIOD, 40e-12)
    ck0 = clock(t, PERIOD / 7, 17e-12)
    with pytest.raises(measure.MeasureError, match="not 8"):
        settle.count_check(settle.ring_counts(t, ck0, fb, 0.35, 0, t[-1]), 8)
    ck0 = clock(t, PERIOD / 8, 17e-12)
    ck0[(t > 10.3e-9) & (t < 10.5e-9)] = 0.0
    with pytest.raises(measure.MeasureError, match="holds 7"):
        settle.count_check(settle.ring_counts(t, ck0, fb, 0.35, 0, t[-1]), 8)


def test_ring_count_fails_on_missing_or_garbled_input():
    t = np.arange(0, 30e-9, 2e-12)
    ck0 = clock(t, PERIOD / 8, 17e-12)
    with pytest.raises(measure.MeasureError):
        settle.ring_counts(t, ck0, np.zeros_like(t), 0.35, 0, t[-1])
    fb = clock(t, PERIOD, 40e-12)
    fb[100] = np.nan
    with pytest.raises(measure.MeasureError):
        settle.ring_counts(t, ck0, fb, 0.35, 0, t[-1])
    with pytest.raises(measure.MeasureError):
        settle.count_check([], 8)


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
