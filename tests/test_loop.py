import math
from pathlib import Path

import numpy as np
import pytest

from edeclk import loop, measure, model
from edeclk.spice import ROOT, SimError


def clock(t, period, delay, high=0.7, edge=20e-12):
    phase = ((t - delay) % period) / period
    rise = np.clip(phase * period / edge, 0, 1)
    fall = np.clip((phase - 0.5) * period / edge, 0, 1)
    return high * (rise - fall)


def fake_run(lag_start, lag_end, current=2e-3, cycles=100):
    params = loop.sequence(cycles)
    t = np.arange(0.0, params["t_stop"], 2e-12)
    ref = clock(t, 2.5e-9, params["t_ref0"])
    # fb lag decays from lag_start to lag_end after the loop closes
    closed = np.clip(t - params["t_close"], 0, None)
    lag = lag_end + (lag_start - lag_end) * np.exp(-closed / 20e-9)
    # restart holds fb low until shortly before the first compared reference edge
    fb = np.where(t < params["t_edge"] - 0.5e-9, 0.0, clock(t - lag, 2.5e-9, params["t_ref0"]))
    vctrl = 0.35 + 0.01 * (t > params["t_close"])
    zero = np.full_like(t, 0.34)
    ring = clock(t, 1 / 3.136e9, 0.0)
    return params, t, [ref, fb, vctrl, zero, np.full_like(t, -current), ring]


# ANALYSIS OF THE LOCK RUN
def test_analyse_reads_lag_and_power():
    params, t, waves = fake_run(400e-12, 8e-12)
    figures, response, closure = loop.analyse(params, t, waves, 0.7)
    assert figures["lock_error_ps"] == pytest.approx(8.0, abs=0.5)
    # the lag at the first fb edge, 2.4 ns plus the lag itself after pfd_en rises
    lag = 8 + 392 * math.exp(-(2.4 + 0.4) / 20)
    assert figures["start_error_ps"] == pytest.approx(lag, abs=1)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-3)
    assert figures["f_locked_ghz"] == pytest.approx(3.2, rel=1e-3)
    assert figures["start_freq_error_pct"] == pytest.approx(-2.0, abs=0.02)
    assert len(response) == 100
    assert closure["vctrl"] == pytest.approx(0.36)
    assert closure["zero"] == pytest.approx(0.34)


def test_analyse_reads_the_start_frequency_at_the_end_of_preset():
    params, t, waves = fake_run(400e-12, 8e-12)
    # the ring runs 4.3% slower until 30 ns before preset ends
    waves[5] = np.where(t < params["t_release"] - 30e-9, clock(t, 1 / 3.0e9, 0.0), waves[5])
    figures, _, _ = loop.analyse(params, t, waves, 0.7)
    assert figures["start_freq_error_pct"] == pytest.approx(-2.0, abs=0.02)


def test_analyse_sign_follows_fb():
    params, t, waves = fake_run(-400e-12, -8e-12)
    figures, response, _ = loop.analyse(params, t, waves, 0.7)
    assert figures["start_error_ps"] < -250
    assert figures["lock_error_ps"] == pytest.approx(8.0, abs=0.5)
    assert response[-1] == pytest.approx(-8e-12, abs=0.5e-12)


def test_analyse_fails_without_fb():
    params, t, waves = fake_run(400e-12, 8e-12)
    waves[1] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        loop.analyse(params, t, waves, 0.7)


def test_analyse_fails_on_garbled_waveform():
    params, t, waves = fake_run(400e-12, 8e-12)
    waves[0][500] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.analyse(params, t, waves, 0.7)


def test_analyse_fails_when_the_ring_is_still_during_preset():
    params, t, waves = fake_run(400e-12, 8e-12)
    waves[5] = np.where(t < params["t_release"], 0.0, waves[5])
    with pytest.raises(measure.MeasureError):
        loop.analyse(params, t, waves, 0.7)


def test_sequence_length_follows_cycles():
    short, long = loop.sequence(80), loop.sequence(160)
    assert long["t_stop"] - short["t_stop"] == pytest.approx(80 * 2.5e-9)
    assert short["t_code"] < short["t_close"] < short["t_edge"] < short["t_release"] < short["t_stop"]


def test_sequence_follows_the_logic():
    params = loop.sequence(100)
    period = 1 / loop.FREF
    # every pin changes the pin delay after a reference edge
    for name in ("t_code", "t_close", "t_release"):
        cycles = (params[name] - loop.PIN_DELAY - params["t_ref0"]) / period
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert params["t_release"] - params["t_code"] == pytest.approx(loop.PRESET_CYCLES * period)
    assert params["t_release"] - params["t_close"] == pytest.approx(period)
    assert params["t_release"] - params["t_edge"] == pytest.approx(loop.PIN_DELAY)
    assert params["t_code"] >= loop.RING_SETTLED - period
    assert loop.PRESET_CYCLES == 32


def test_gain_level_holds_one_cycle_after_preset_falls():
    params = loop.sequence(100)
    period = 1 / loop.FREF
    assert params["t_gain"] - params["t_release"] == pytest.approx(period)
    assert params["t_gain"] - params["t_edge"] == pytest.approx(period + loop.PIN_DELAY)


@pytest.mark.parametrize("deck", ["loop_lock.sp", "settle_lock.sp"])
def test_lock_decks_drop_the_gain_level_a_cycle_after_preset(deck):
    lines = (ROOT / "benches" / deck).read_text().splitlines()
    for pin in ("gain_up", "gain_dn"):
        source = next(line for line in lines if line.startswith(f"V{pin} "))
        assert source.endswith("{t_gain} {%s*vdd} {t_gain+20p} 0)" % pin)
        assert "t_release" not in source
    preset = next(line for line in lines if line.startswith("Vpreset "))
    assert "{t_release+20p} 0)" in preset


def test_pins_step_the_code_and_the_level():
    params = loop.pins(2, 0, 33, -1, {"vbn": 0.37}, 100)
    assert [params[f"start_code_b{k}"] for k in range(7)] == [0] * 7
    assert [params[f"code_b{k}"] for k in range(7)] == [1, 0, 0, 0, 0, 1, 0]
    assert (params["start_gain_up"], params["start_gain_dn"]) == (1, 0)
    assert (params["gain_up"], params["gain_dn"]) == (0, 1)
    assert params["ic_vbn"] == 0.37
    assert [params[f"ratio_b{k}"] for k in range(3)] == [0, 0, 1]


def test_restart_lag_is_about_a_nanosecond():
    assert loop.restart_lag(3.2e9, 30e-12) == pytest.approx(0.1e-9 - 20e-12 + 2.5 / 3.2e9 + 30e-12)
    assert 0.8e-9 < loop.restart_lag(3.2e9, 30e-12) < 1.1e-9
    assert loop.restart_lag(3.2e9, 30e-12) >= loop.START_ERROR_MIN


# PRESET LEVEL
CENTRES_GHZ = [6.0, 5.6, 5.0, 4.4, 3.9, 3.4, 3.1, 2.8, 2.5, 2.2, 2.0, 1.8, 1.6, 1.45, 1.3, 1.2]


def ring_fit(shift):
    # band 6 runs at 3.1 GHz times shift at 0.35 V and moves by 0.5 of its frequency per volt
    points = np.linspace(0.2, 0.5, 7)
    return model.Fit(
        corner="synthetic", process="tt", vdd=0.7, temp=25.0, vctrl=points.tolist(),
        freq_hz=[(f * shift * 1e9 * (1 + 0.5 * (points - 0.35))).tolist() for f in CENTRES_GHZ],
        leg_up_a=[1.2e-6 * 2 ** k for k in range(7)], leg_dn_a=[1.2e-6 * 2 ** k for k in range(7)],
        r_ohm=2.6e3, c1_f=32e-12, c2_f=1.1e-12, preset_level_v=0.35, gain_step_up_v=0.1,
        gain_step_dn_v=-0.1, preset_settle_s=100e-9, preset_step_v=0.1, preset_criterion_v=1e-3,
        pfd_overlap_s=40e-12, pfd_delay_s=0.0,
        divider_delay_s=0.0, generated_by="tests/test_loop.py")


def test_start_level_follows_the_nearer_count_either_way():
    # band 6 runs 2.5% slow or band 5 3.5% fast, and a gain step moves the ring by 5%
    slow = ring_fit(3.2 * 0.975 / 3.1)
    fast = ring_fit(3.2 * 1.035 / 3.4)
    assert model.calibrate(slow, 8).band == 6
    assert model.calibrate(fast, 8).band == 5
    assert loop.start_level(slow, model.calibrate(slow, 8)) == 1
    assert loop.start_level(fast, model.calibrate(fast, 8)) == -1


def test_start_level_stays_in_the_middle_near_target():
    fit = ring_fit(3.2 / 3.1 * 1.01)
    assert loop.start_level(fit, model.calibrate(fit, 8)) == 0


def test_start_level_rejects_an_unknown_level():
    fit = ring_fit(1.0)
    cal = model.Calibration(6, (250, 280), 30, 82, 0.40, False)
    with pytest.raises(model.ModelError):
        loop.start_level(fit, cal)


# RUN LENGTH
def test_closed_cycles_from_a_known_decay():
    # 400 ps decaying over 24 cycles stays under 12.5 ps from cycle 84, so 1.2 * 84 + 20 cycles
    errors = 400e-12 * np.exp(-np.arange(300) / 24)
    assert math.ceil(24 * math.log(32)) == 84
    assert loop.closed_cycles(errors) == math.ceil(1.2 * 84) + 20


def test_closed_cycles_slower_decay_runs_longer():
    fast = loop.closed_cycles(400e-12 * np.exp(-np.arange(300) / 20))
    slow = loop.closed_cycles(-400e-12 * np.exp(-np.arange(300) / 30))
    assert slow > fast


def test_closed_cycles_plans_a_slow_decay_in_full():
    # 400 ps decaying over 70 cycles stays under 12.5 ps from cycle 243
    errors = 400e-12 * np.exp(-np.arange(loop.MODEL_HORIZON) / 70)
    assert math.ceil(70 * math.log(32)) == 243
    assert loop.closed_cycles(errors) == math.ceil(1.2 * 243) + 20


def test_closed_cycles_fails_where_the_model_never_settles():
    with pytest.raises(model.ModelError, match="does not settle"):
        loop.closed_cycles(np.full(loop.MODEL_HORIZON, 40e-12))
    ringing = 400e-12 * np.cos(np.arange(loop.MODEL_HORIZON) / 3)
    with pytest.raises(model.ModelError, match="does not settle"):
        loop.closed_cycles(ringing)


def test_closed_cycles_fails_when_the_plan_outruns_the_horizon():
    # settled at cycle 84 is a plan of 121 cycles, which 100 cycles of response cannot show to hold
    errors = 400e-12 * np.exp(-np.arange(100) / 24)
    with pytest.raises(model.ModelError):
        loop.closed_cycles(errors)
    assert loop.closed_cycles(400e-12 * np.exp(-np.arange(121) / 24)) == 121


@pytest.mark.parametrize("errors", [[], [[1e-12, 2e-12]], [400e-12, np.nan, 1e-12, 1e-12], [1e-12, np.inf],
                                    ["late", "early"]])
def test_closed_cycles_rejects_a_garbled_response(errors):
    with pytest.raises(model.ModelError):
        loop.closed_cycles(errors)


# PRESET STATE AND WAVEFORM FILES
class FakeRun:
    def __init__(self, folder, figures):
        self.folder = folder
        self.figures = figures
        self.params = []

    def simulate(self, deck, params, name):
        self.params.append(dict(params))
        return dict(self.figures)


def bench_with(tmp_path, figures):
    bench = loop.LoopBench.__new__(loop.LoopBench)
    bench.vdd = 0.7
    bench.preset = FakeRun(tmp_path, figures)
    bench.loop = FakeRun(tmp_path, {})
    return bench


STATE = dict({f"ic_{name}": 0.35 for name in loop.PRESET_NODES}, closing_vctrl=0.356, closing_zero=0.357,
             closing_vbn=0.37, closing_vbpr=0.33, closing_vdump=0.356)


def test_preset_state_reads_every_node(tmp_path):
    state = bench_with(tmp_path, dict(STATE, ic_vbn=0.37, preset_drift_mv=0.01)).preset_state(36, 1)
    assert state["vbn"] == 0.37
    assert set(state) == set(loop.PRESET_NODES)


def test_preset_step_reads_the_closing_state(tmp_path):
    bench = bench_with(tmp_path, dict(STATE, preset_drift_mv=0.01))
    state, closing = bench.preset_step(0, 1, 36, -1, "start")
    assert closing == {"vctrl": 0.356, "zero": 0.357, "vbn": 0.37, "vbpr": 0.33, "vdump": 0.356}
    params = bench.preset.params[-1]
    assert [params[f"start_code_b{k}"] for k in range(7)] == [0] * 7
    assert [params[f"code_b{k}"] for k in range(7)] == [0, 0, 1, 0, 0, 1, 0]
    assert (params["start_gain_up"], params["gain_up"], params["gain_dn"]) == (1, 0, 1)
    assert params["t_closing"] - params["t_step"] == pytest.approx(loop.PRESET_CYCLES / loop.FREF)


def test_start_states_step_the_code_from_zero_or_hold_it(tmp_path):
    bench = bench_with(tmp_path, dict(STATE, preset_drift_mv=0.01))
    start_code, start_level, _, _, _ = loop.start_states(bench, 36, 0)
    held, stepped = bench.preset.params
    assert (start_code, start_level) == (0, loop.GAIN_LEVEL)
    assert held["t_late"] == stepped["t_late"] == loop.PRESET_SETTLE
    assert held["start_code_b2"] == held["code_b2"] == 1 and held["start_gain_up"] == 1
    assert stepped["start_code_b2"] == 0 and stepped["code_b2"] == 1 and stepped["start_gain_up"] == 1
    assert held["gain_up"] == stepped["gain_up"] == 0
    start_code, _, _, _, _ = loop.start_states(bench, 36, 0, held=True)
    assert start_code == 36
    assert bench.preset.params[-1]["start_code_b2"] == 1 and bench.preset.params[-1]["start_gain_up"] == 1


def test_a_late_start_takes_the_preset_state_a_few_cycles_before_closing(tmp_path):
    late = {f"late_{name}": 0.36 for name in loop.PRESET_NODES}
    bench = bench_with(tmp_path, dict(STATE, preset_drift_mv=0.01, **late))
    start_code, start_level, state, closing, _ = loop.start_states(bench, 36, -1, preset_cycles=4)
    assert (start_code, start_level) == (36, -1)
    assert state == {name: 0.36 for name in loop.PRESET_NODES}
    assert closing["vctrl"] == 0.356
    params = bench.preset.params[-1]
    # the run's start lies as far before closing in the preset deck as in the lock deck
    sequence = loop.sequence(100, preset_cycles=4)
    assert params["t_closing"] - params["t_late"] == pytest.approx(sequence["t_edge"])
    assert sequence["t_edge"] == pytest.approx(0.2e-9 + (loop.LEAD_CYCLES + 4) / loop.FREF)
    lock_params = loop.pins(2, start_code, 36, -1, state, 100, start_level=start_level, preset_cycles=4)
    assert (lock_params["start_gain_up"], lock_params["start_gain_dn"]) == (0, 1)
    assert lock_params["t_edge"] == pytest.approx(sequence["t_edge"])
    del bench.preset.figures["late_vbn"]
    with pytest.raises(SimError, match="late_vbn"):
        loop.start_states(bench, 36, -1, preset_cycles=4)


def test_preset_state_fails_on_missing_node(tmp_path):
    figures = dict(STATE, preset_drift_mv=0.01)
    del figures["ic_vbpr"]
    with pytest.raises(SimError):
        bench_with(tmp_path, figures).preset_state(36, 0)
    figures = dict(STATE, preset_drift_mv=0.01)
    del figures["closing_zero"]
    with pytest.raises(SimError, match="closing_zero"):
        bench_with(tmp_path, figures).preset_step(0, 1, 36, 0, "start")


def test_preset_state_fails_while_moving(tmp_path):
    with pytest.raises(SimError):
        bench_with(tmp_path, dict(STATE, preset_drift_mv=2.0)).preset_state(36, 0)
    with pytest.raises(SimError):
        bench_with(tmp_path, dict(STATE, preset_drift_mv=float("nan"))).preset_state(36, 0)


USAGE_LOG = """PRESET_USAGE
Accepted timepoints = 25000
Transient analysis time = 170.0
TOTAL_USAGE
Accepted timepoints = 125000
Transient analysis time = 1170.0
"""


def lock_folder(tmp_path):
    (tmp_path / "top.spice").write_text((ROOT / "circuits" / "edeclk.sp").read_text())
    (tmp_path / "lock.log").write_text(USAGE_LOG)


def test_lock_run_fails_without_waveform(tmp_path):
    bench = bench_with(tmp_path, {})
    bench.loop = FakeRun(tmp_path, {f"closing_{node}": 0.35 for node in loop.BIAS_NODES})
    state = {name: 0.35 for name in loop.PRESET_NODES}
    lock_folder(tmp_path)
    with pytest.raises(SimError, match="missing waveform"):
        bench.lock_run(2, 0, 36, 0, state, state, 100, 4e-12)
    assert "Vsense_ring vdd vdd_ring 0" in (tmp_path / "top.spice").read_text()
    assert bench.loop.params[0]["max_step"] == 4e-12


# BIAS AT CLOSING
SETTLED = {name: 0.35 for name in loop.PRESET_NODES}


def test_bias_unsettled_reads_each_node():
    figures = {f"closing_{node}": 0.35 for node in loop.BIAS_NODES}
    figures.update(closing_vbpr=0.35 + 2.5e-3, closing_vdump=0.35 - 0.3e-3)
    unsettled = loop.bias_unsettled(figures, SETTLED)
    assert unsettled == pytest.approx({"unsettled_vbn_mv": 0.0, "unsettled_vbpr_mv": 2.5, "unsettled_vdump_mv": -0.3})


def test_bias_unsettled_fails_on_a_missing_or_garbled_figure():
    figures = {f"closing_{node}": 0.35 for node in loop.BIAS_NODES}
    del figures["closing_vdump"]
    with pytest.raises(SimError, match="vdump"):
        loop.bias_unsettled(figures, SETTLED)
    figures["closing_vdump"] = float("nan")
    with pytest.raises(SimError, match="not finite"):
        loop.bias_unsettled(figures, SETTLED)
    figures["closing_vdump"] = 0.35
    with pytest.raises(SimError, match="vbn"):
        loop.bias_unsettled(figures, {"vbpr": 0.35, "vdump": 0.35})


# SEARCH ON A PARTIAL FIT
def partial_characterise(full, tuned):
    def characterise(folder, header, netlist, vdd, corner, workers=2, command=None, bands=None, results=None):
        tuned.append(set(bands))
        data = {name: getattr(full, name) for name in full.__dataclass_fields__}
        data["freq_hz"] = [row if band in bands else None for band, row in enumerate(full.freq_hz)]
        return model.Fit(**data)
    return characterise


@pytest.mark.parametrize("corner", ["tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735"])
def test_search_tunes_only_the_bands_it_visits(monkeypatch, corner):
    full = model.Fit.from_json(f"tests/cases/fit_{corner}.json")
    tuned = []
    monkeypatch.setattr(loop, "characterise", partial_characterise(full, tuned))
    fit, cal = loop.search("unused", "h", "n", full.vdd, corner, 1)
    expected = model.calibrate(full, loop.RATIO)
    assert (cal.band, cal.code, cal.counts) == (expected.band, expected.code, expected.counts)
    assert 4 <= len(tuned[-1]) <= 6
    assert cal.band in tuned[-1]
    assert tuned[0] == set()


def test_partial_fit_names_the_missing_band():
    full = model.Fit.from_json("tests/cases/fit_tt_25C_0v70.json")
    data = {name: getattr(full, name) for name in full.__dataclass_fields__}
    data["freq_hz"] = [None] * 7 + [full.freq_hz[7]] + [None] * 8
    fit = model.Fit(**data)
    assert fit.freq(7, 0.35) == pytest.approx(full.freq(7, 0.35))
    with pytest.raises(model.BandNotMeasured) as missing:
        fit.freq(8, 0.35)
    assert missing.value.band == 8
    with pytest.raises(model.BandNotMeasured):
        fit.kvco(3, 0.35)


def test_search_gives_up_after_every_band(monkeypatch):
    full = model.Fit.from_json("tests/cases/fit_tt_25C_0v70.json")
    tuned = []
    asked = iter(range(100))
    monkeypatch.setattr(loop, "characterise", partial_characterise(full, tuned))

    def calibrate(fit, ratio):
        raise model.BandNotMeasured(next(asked) % model.BANDS)
    monkeypatch.setattr(loop.model, "calibrate", calibrate)
    with pytest.raises(model.ModelError, match="still asks"):
        loop.search("unused", "h", "n", full.vdd, "tt_25C_0v70", 1)
    assert len(tuned) == model.BANDS


# ROUTE
def test_single_run_by_count_at_each_corner():
    for corner, count in loop.SINGLE_RUN_CYCLES.items():
        assert loop.single_run(corner, count)
        assert not loop.single_run(corner, count + 1)
    assert loop.SINGLE_RUN_CYCLES["ff_n40C_0v735"] < loop.SINGLE_RUN_CYCLES["tt_25C_0v70"]


def test_single_run_fails_at_an_unknown_corner():
    with pytest.raises(model.ModelError, match="no single-run"):
        loop.single_run("tt_85C_0v70", 10)


class Ran(Exception):
    pass


class FakeLoopBench:
    def __init__(self, folder, header, netlist, vdd):
        pass

    def preset_state(self, code, level):
        return {name: 0.35 for name in loop.PRESET_NODES}

    def preset_step(self, start_code, start_level, code, level, name, preset_cycles=loop.PRESET_CYCLES):
        return {name: 0.35 for name in loop.PRESET_NODES}, {"vctrl": 0.356, "zero": 0.357, "vbn": 0.37,
                                                            "vbpr": 0.33, "vdump": 0.356}

    def ring_frequency(self, band, vctrl):
        return 3.15e9

    def lock_run(self, *args):
        raise Ran


def fake_lock(monkeypatch, planned_cycles):
    fit = ring_fit(3.2 / 3.1 * 1.01)
    monkeypatch.setattr(loop, "search", lambda *args: (fit, model.calibrate(fit, loop.RATIO)))
    monkeypatch.setattr(loop, "LoopBench", FakeLoopBench)
    monkeypatch.setattr(loop.model, "closed_loop", lambda *args, **kwargs: (np.zeros(10), np.zeros(10)))
    monkeypatch.setattr(loop, "closed_cycles", lambda planned: planned_cycles)
    return fit


def test_lock_runs_a_short_plan_on_transistors(monkeypatch, tmp_path):
    fake_lock(monkeypatch, loop.SINGLE_RUN_CYCLES["ss_125C_0v665"])
    with pytest.raises(Ran):
        loop.lock(tmp_path, "h", "n", 0.665, "ss_125C_0v665", 1)


def test_lock_fails_on_a_long_plan_without_the_two_run_route(monkeypatch, tmp_path):
    fake_lock(monkeypatch, loop.SINGLE_RUN_CYCLES["ss_125C_0v665"] + 1)
    with pytest.raises(model.ModelError, match="no two-run route"):
        loop.lock(tmp_path, "h", "n", 0.665, "ss_125C_0v665", 1)


def test_lock_hands_a_long_plan_to_the_two_run_route(monkeypatch, tmp_path):
    fit = fake_lock(monkeypatch, loop.SINGLE_RUN_CYCLES["ss_125C_0v665"] + 1)
    calls = []

    def two_run(*args):
        calls.append(args)
        return "settled"
    assert loop.lock(tmp_path, "h", "n", 0.665, "ss_125C_0v665", 1, two_run=two_run) == "settled"
    assert [call[:7] for call in calls] == [(tmp_path, "h", "n", 0.665, "ss_125C_0v665", 1, fit)]
    # the preset decks' start states go along, so the settling run does not run them again
    start_code, start_level, state, closing, closing_held = calls[0][7]
    assert start_code == 0 and start_level == loop.GAIN_LEVEL
    assert state == {name: 0.35 for name in loop.PRESET_NODES} and closing == closing_held
    assert closing["vctrl"] == 0.356


def test_lock_plans_one_lag_past_the_single_run_count_before_the_two_run_route(monkeypatch, tmp_path):
    fake_lock(monkeypatch, loop.SINGLE_RUN_CYCLES["ss_125C_0v665"] + 1)
    calls = []
    monkeypatch.setattr(loop.model, "closed_loop", lambda *args, **kwargs: calls.append(args) or (np.zeros(10),
                                                                                                  np.zeros(10)))
    assert loop.lock(tmp_path, "h", "n", 0.665, "ss_125C_0v665", 1, two_run=lambda *args: "settled") == "settled"
    assert len(calls) == 1
    # a plan the whole deck runs takes every lag
    fake_lock(monkeypatch, loop.SINGLE_RUN_CYCLES["ss_125C_0v665"])
    calls.clear()
    monkeypatch.setattr(loop.model, "closed_loop", lambda *args, **kwargs: calls.append(args) or (np.zeros(10),
                                                                                                  np.zeros(10)))
    with pytest.raises(Ran):
        loop.lock(tmp_path, "h", "n", 0.665, "ss_125C_0v665", 1, two_run=lambda *args: "settled")
    assert len(calls) == loop.RESTART_PHASES + 1


def test_lock_hands_no_start_to_the_two_run_route_for_a_held_code(monkeypatch, tmp_path):
    fake_lock(monkeypatch, loop.SINGLE_RUN_CYCLES["ss_125C_0v665"] + 1)
    calls = []
    loop.lock(tmp_path, "h", "n", 0.665, "ss_125C_0v665", 1, two_run=lambda *args: calls.append(args), held=True)
    assert calls[0][7] is None


def test_lock_never_takes_the_two_run_route_at_tt(monkeypatch, tmp_path):
    fake_lock(monkeypatch, loop.SINGLE_RUN_CYCLES["tt_25C_0v70"] + 1)
    monkeypatch.setattr(loop, "track_edge", lambda responses: 10)
    with pytest.raises(model.ModelError, match="takes no two-run route"):
        loop.lock(tmp_path, "h", "n", 0.7, "tt_25C_0v70", 1, two_run=lambda *args: "settled")
    assert "tt_25C_0v70" in loop.WHOLE_DECK_CORNERS and "tt_25C_0v70" in loop.TRACK_RUN_CORNERS


def recorded_lock_runs(monkeypatch):
    """The arguments of each lock run that loop.lock starts, which then stops it."""
    runs = []

    class Recording(FakeLoopBench):
        def lock_run(self, *args):
            runs.append(args)
            raise Ran
    monkeypatch.setattr(loop, "LoopBench", Recording)
    return runs


def test_lock_carries_the_tracked_run_past_the_track_edge(monkeypatch, tmp_path):
    fake_lock(monkeypatch, 60)
    monkeypatch.setattr(loop, "track_edge", lambda responses: 70)
    runs = recorded_lock_runs(monkeypatch)
    with pytest.raises(Ran):
        loop.lock(tmp_path, "h", "n", 0.7, "tt_25C_0v70", 1)
    band, start_code, code, level, state, settled, cycles, max_step, edge, start_level, preset_cycles, first = runs[0]
    assert (cycles, edge) == (70 + loop.TRACK_CYCLES + 1, 70)
    assert max_step == pytest.approx(1 / (50 * 3.2e9)) and first == 0


def test_lock_starts_ff_at_the_limit_that_runs_through(monkeypatch, tmp_path):
    fake_lock(monkeypatch, 60)
    runs = recorded_lock_runs(monkeypatch)
    with pytest.raises(Ran):
        loop.lock(tmp_path, "h", "n", 0.735, "ff_n40C_0v735", 1)
    max_step, first = runs[0][7], runs[0][-1]
    assert loop.START_FINE_STEP["ff_n40C_0v735"] == first == 2 and max_step == pytest.approx(3e-12)
    # a limit given for comparison runs as given
    with pytest.raises(Ran):
        loop.lock(tmp_path, "h", "n", 0.735, "ff_n40C_0v735", 1, step_s=5e-12)
    assert runs[1][7] == 5e-12 and runs[1][-1] == 0


def test_lock_fails_on_a_run_shorter_than_its_plan(monkeypatch, tmp_path):
    fake_lock(monkeypatch, 120)
    monkeypatch.setattr(loop, "TRACK_RUN_CORNERS", ())

    class ShortBench(FakeLoopBench):
        def lock_run(self, *args):
            params, t, waves = fake_run(400e-12, 8e-12, cycles=100)
            return params, t, waves, 1.0, {"unsettled_vbn_mv": 0.01}
    monkeypatch.setattr(loop, "LoopBench", ShortBench)
    with pytest.raises(SimError, match="covered 100 closed cycles of the 120"):
        loop.lock(tmp_path, "h", "n", 0.7, "tt_25C_0v70", 1)


# PLAN OVER THE RESTART PHASE
def test_restart_lags_cover_one_ring_cycle():
    lags = loop.restart_lags(3.2e9, 30e-12)
    assert len(lags) == loop.RESTART_PHASES + 1
    assert lags[0] == pytest.approx(loop.restart_lag(3.2e9, 30e-12, loop.DIVIDER_START_EDGES - 1))
    assert lags[-1] - lags[0] == pytest.approx(1 / 3.2e9)
    assert np.all(np.diff(lags) > 0)


def test_plan_takes_the_longest_over_the_restart_lags(monkeypatch):
    fit = ring_fit(1.0)
    lags = []

    def closed_loop(fit, ratio, band, code, vctrl0, vzero0, phase0, cycles, freq_scale=1.0):
        lags.append(phase0)
        return np.full(3, phase0), None
    monkeypatch.setattr(loop.model, "closed_loop", closed_loop)
    monkeypatch.setattr(loop, "closed_cycles", lambda errors: int(errors[0] * 1e12))
    cycles = loop.plan(fit, 6, 33, {"vctrl": 0.35, "zero": 0.35}, 3.2e9)
    assert lags == pytest.approx(loop.restart_lags(3.2e9, fit.divider_delay_s))
    assert cycles == int(max(lags) * 1e12)


def test_replan_fails_on_a_run_shorter_than_the_plan_from_its_start():
    fit = model.Fit.from_json("tests/cases/fit_tt_25C_0v70.json")
    cal = model.calibrate(fit, loop.RATIO)
    closure = {"vctrl": cal.preset_level_v, "zero": cal.preset_level_v}
    planned, _ = model.closed_loop(fit, loop.RATIO, cal.band, cal.code, cal.preset_level_v, cal.preset_level_v,
                                   800e-12, loop.MODEL_HORIZON)
    cycles = loop.closed_cycles(planned)
    response = np.full(cycles, 1e-12)
    response[0] = 800e-12
    assert loop.replan(fit, cal.band, cal.code, closure, response) == cycles
    with pytest.raises(SimError, match="shorter than"):
        loop.replan(fit, cal.band, cal.code, closure, response[:-1])



def test_lock_deck_holds_the_step_line_that_the_retry_replaces():
    deck = (ROOT / "benches" / "loop_lock.sp").read_text()
    assert deck.count(loop.LOCK_STEP) == 1 and not any(line in deck for line in loop.LOCK_FINE_STEPS)
    assert loop.LOCK_STEP.split()[-1] == "{max_step}"
    assert [line.split()[-1] for line in loop.LOCK_FINE_STEPS] == ["4p", "3p"]


def stalling_run(tmp_path, stalls):
    calls = []

    class Stalling:
        folder = tmp_path

        def simulate(self, deck, params, name):
            calls.append(Path(deck).read_text() if Path(deck).is_absolute() else deck)
            if len(calls) <= stalls:
                (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
                raise SimError("stalled")
            return {"closing_vbn": 0.37}
    return Stalling(), calls


def test_lock_run_repeats_a_stalled_run_with_each_finer_step(tmp_path):
    run, calls = stalling_run(tmp_path, 0)
    assert loop.simulate_lock(run, {}) == ({"closing_vbn": 0.37}, 0)
    run, calls = stalling_run(tmp_path, 2)
    assert loop.simulate_lock(run, {}) == ({"closing_vbn": 0.37}, 2)
    assert calls[0] == "loop_lock.sp"
    assert loop.LOCK_FINE_STEPS[0] in calls[1] and loop.LOCK_STEP not in calls[1]
    assert loop.LOCK_FINE_STEPS[1] in calls[2]
    assert (tmp_path / "lock_stalled_0.log").exists() and (tmp_path / "lock_stalled_1.log").exists()


def test_lock_run_fails_when_every_step_limit_stalls_or_on_another_error(tmp_path):
    run, calls = stalling_run(tmp_path, 3)
    with pytest.raises(SimError, match="stalled"):
        loop.simulate_lock(run, {})
    assert len(calls) == 3

    class Broken:
        folder = tmp_path

        def simulate(self, deck, params, name):
            (tmp_path / f"{name}.log").write_text("Error: no such node\n")
            raise SimError("broken")
    with pytest.raises(SimError, match="broken"):
        loop.simulate_lock(Broken(), {})


def test_lock_run_can_start_at_a_finer_step(tmp_path):
    run, calls = stalling_run(tmp_path, 0)
    assert loop.simulate_lock(run, {}, first=1) == ({"closing_vbn": 0.37}, 0)
    assert loop.LOCK_FINE_STEPS[0] in calls[0] and loop.LOCK_STEP not in calls[0]
    run, calls = stalling_run(tmp_path, 1)
    assert loop.simulate_lock(run, {}, first=1) == ({"closing_vbn": 0.37}, 1)
    assert loop.LOCK_FINE_STEPS[1] in calls[1]
    assert (tmp_path / "lock_stalled_1.log").exists()
    with pytest.raises(SimError, match="no step limit"):
        loop.simulate_lock(run, {}, first=3)


def test_stepped_run_counts_the_cpu_of_every_attempt(tmp_path):
    run, _ = stalling_run(tmp_path, 1)
    spent = iter([7.0, 5.0])
    simulate = run.simulate

    def timed(deck, params, name):
        run.cpu_s = next(spent)
        return simulate(deck, params, name)
    run.simulate = timed
    assert loop.simulate_stepped(run, "lock_hold.sp", {}, "locked") == ({"closing_vbn": 0.37}, 1)
    assert run.cpu_s == 12.0
    assert (tmp_path / "lock_hold_step_1.sp").exists() and (tmp_path / "locked_stalled_0.log").exists()


@pytest.mark.parametrize("deck", ["lock_hold.sp", "settle_lock.sp"])
def test_two_run_decks_hold_the_step_line_that_the_retry_replaces(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert text.count(loop.LOCK_STEP) == 1 and not any(line in text for line in loop.LOCK_FINE_STEPS)


def test_preset_deck_holds_the_step_line_that_the_retry_replaces():
    deck = (ROOT / "benches" / "loop_preset.sp").read_text()
    assert deck.count(loop.PRESET_STEP) == 1 and loop.PRESET_FINE_STEP not in deck
    assert loop.PRESET_STEP.split()[-1] == "1n" and loop.PRESET_FINE_STEP.split()[-1] == "0.2n"


def test_preset_run_repeats_a_stalled_run_with_the_finer_step(tmp_path, monkeypatch):
    calls = []

    class Stalling:
        folder = tmp_path

        def simulate(self, deck, params, name):
            calls.append(Path(deck).read_text() if Path(deck).is_absolute() else deck)
            if len(calls) == 1:
                (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
                raise SimError("stalled")
            return {"ic_vbn": 0.3}

    assert loop.simulate_preset(Stalling(), {}, "preset") == {"ic_vbn": 0.3}
    assert calls[0] == "loop_preset.sp" and loop.PRESET_FINE_STEP in calls[1]
    assert (tmp_path / "preset_stalled.log").exists()


def test_lock_run_reports_whether_it_needed_the_finer_step(tmp_path, monkeypatch):
    bench = bench_with(tmp_path, {})
    bench.loop = FakeRun(tmp_path, {f"closing_{node}": 0.35 for node in loop.BIAS_NODES})
    state = {name: 0.35 for name in loop.PRESET_NODES}
    monkeypatch.setattr(loop, "read_columns", lambda path, columns: (np.zeros(4), np.zeros((columns, 4))))
    lock_folder(tmp_path)
    _, _, _, _, unsettled = bench.lock_run(2, 0, 36, 0, state, state, 100, 4e-12)
    assert unsettled["lock_fine_step"] == 0


# STEP LIMIT AND CPU SPLIT
def test_step_limit_is_a_fiftieth_of_a_ring_period():
    assert loop.step_limit(3.2e9) == pytest.approx(6.25e-12)
    assert loop.step_limit(1.6e9) == pytest.approx(12.5e-12)
    for wrong in (0.0, -3.2e9, float("nan")):
        with pytest.raises(model.ModelError):
            loop.step_limit(wrong)


def test_cpu_split_reads_each_part_per_reference_cycle(tmp_path):
    (tmp_path / "lock.log").write_text("rusage noise\n" + USAGE_LOG)
    params = loop.sequence(100)
    split = loop.cpu_split(tmp_path / "lock.log", params)
    preset = params["t_edge"] * loop.FREF
    assert preset == pytest.approx(loop.LEAD_CYCLES + loop.PRESET_CYCLES + 0.08)
    assert split["loop_preset_cpu_per_cycle_s"] == pytest.approx(170.0 / preset)
    assert split["loop_closed_cpu_per_cycle_s"] == pytest.approx(10.0)
    assert split["loop_preset_steps_per_cycle"] == pytest.approx(25000 / preset)
    assert split["loop_closed_steps_per_cycle"] == pytest.approx(1000.0)


def test_cpu_split_fails_on_missing_or_swapped_usage(tmp_path):
    params = loop.sequence(100)
    log = tmp_path / "lock.log"
    log.write_text(USAGE_LOG.split("TOTAL_USAGE")[0])
    with pytest.raises(SimError, match="after TOTAL_USAGE"):
        loop.cpu_split(log, params)
    swapped = USAGE_LOG.replace("Transient analysis time = 170.0", "Transient analysis time = 2170.0")
    log.write_text(swapped)
    with pytest.raises(SimError, match="does not split"):
        loop.cpu_split(log, params)
    log.write_text(USAGE_LOG.replace("= 170.0", "= fast"))
    with pytest.raises(SimError, match="unparsed"):
        loop.cpu_split(log, params)


# TRACKING RELEASE
def test_sequence_raises_track_en_a_pin_delay_after_its_edge():
    params = loop.sequence(200, 130)
    assert params["t_track"] == pytest.approx(params["t_edge"] + 130 * 2.5e-9 + loop.PIN_DELAY)
    assert params["t_track"] < params["t_stop"]
    assert loop.sequence(200)["t_track"] > loop.sequence(200)["t_stop"]


def locked_fb(lag, cycles=300):
    return np.arange(cycles) * 2.5e-9 + lag


def test_logic_track_edge_follows_the_first_window():
    # the first fb edge 0.8 ns after the first compared edge opens the count on edge 2, and eight exact windows
    # of 16 follow
    assert loop.logic_track_edge(locked_fb(0.8e-9), 299) == 2 + 8 * 16
    # an fb edge 1.5 ns late is seen a cycle later
    assert loop.logic_track_edge(locked_fb(1.5e-9), 299) == 3 + 8 * 16
    assert loop.logic_track_edge(locked_fb(0.8e-9, 100), 99) is None


def test_track_edge_takes_the_edge_common_to_every_lag():
    responses = [np.full(300, lag) for lag in (0.75e-9, 0.8e-9, 1.0e-9)]
    assert loop.track_edge(responses) == 130
    with pytest.raises(model.ModelError, match="moves the edge"):
        loop.track_edge(responses + [np.full(300, 1.5e-9)])
    with pytest.raises(model.ModelError, match="does not rise"):
        loop.track_edge([np.full(100, 0.8e-9)])
    broken = np.full(300, 0.8e-9)
    broken[40] = np.nan
    with pytest.raises(model.ModelError, match="slips"):
        loop.track_edge([broken])


GROUP_MA = (0.9, 0.1, 0.05, 0.02, 0.03, 0.8, 0.1)


def tracked_lock(cycles=60, edge=15, rate=1200.0, before_ma=2.5):
    """A lock run's waves in lock from closing, with track_en rising on closed edge edge and vtrack ramping."""
    params = loop.sequence(cycles, edge)
    t = np.arange(0.0, params["t_stop"], 2e-12)
    ref = clock(t, 2.5e-9, params["t_ref0"])
    fb = np.where(t < params["t_edge"] - 0.5e-9, 0.0, clock(t - 2e-12, 2.5e-9, params["t_ref0"]))
    ck0 = clock(t - 2e-12, 2.5e-9 / 8, params["t_ref0"] - 20e-12)
    vctrl = np.full_like(t, 0.38)
    zero = np.full_like(t, 0.38)
    current = np.where(t < params["t_track"], -before_ma * 1e-3, -sum(GROUP_MA) * 1e-3)
    vtrack = 0.3492 + rate * np.clip(t - params["t_track"], 0, None)
    groups = [np.full_like(t, ma * 1e-3) for ma in GROUP_MA]
    return params, t, [ref, fb, vctrl, zero, current, ck0, np.full_like(t, 0.37), vtrack] + groups


def test_onset_reads_the_move_and_the_logic_edge_of_the_run():
    params, t, waves = tracked_lock(edge=2)
    figures = loop.onset(params, t, waves, 0.7, 2)
    assert figures["track_edge_cycle"] == 2
    assert figures["track_vctrl_offset_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["track_vtrack_move_mv"] == pytest.approx(1200.0 * 55 * 2.5e-9 * 1e3, rel=1e-3)
    assert figures["track_counts_exact"] == 1
    assert figures["track_error_max_ps"] == pytest.approx(2.0, abs=0.05)
    # 60 cycles hold no eight exact windows, so the logic would not have raised track_en yet
    assert math.isnan(figures["track_logic_edge_cycle"])
    failures = loop.track_failures(figures)
    assert len(failures) == 1 and "where the logic raises it" in failures[0]
    params, t, waves = tracked_lock(cycles=180, edge=130, rate=1200.0)
    figures = loop.onset(params, t, waves, 0.7, 130)
    assert figures["track_logic_edge_cycle"] == 130
    assert loop.track_failures(figures) == []
    figures.update(loop.power_window(params, t, waves, 0.7, 130))
    assert loop.track_failures(figures) == []
    figures["power_track_en_high"] = 0
    assert loop.track_failures(figures) == ["power was read before track_en rose"]


def test_onset_fails_a_short_carry_on_or_a_still_vtrack():
    params, t, waves = tracked_lock(edge=25)
    with pytest.raises(measure.MeasureError, match="fewer than 40"):
        loop.onset(params, t, waves, 0.7, 25)
    params, t, waves = tracked_lock(cycles=180, edge=130, rate=0.0)
    assert any("moved" in failure for failure in loop.track_failures(loop.onset(params, t, waves, 0.7, 130)))


def test_power_window_reads_the_split_with_track_en_high():
    params, t, waves = tracked_lock(edge=15)
    figures = loop.power_window(params, t, waves, 0.7, 15)
    assert figures["power_track_en_high"] == 1
    assert figures["power_ring_mw"] == pytest.approx(0.63)
    assert sum(value for name, value in figures.items() if name.endswith("_mw")) == pytest.approx(
        0.7 * sum(GROUP_MA))
    params, t, waves = tracked_lock(edge=45, before_ma=sum(GROUP_MA))
    assert loop.power_window(params, t, waves, 0.7, 45)["power_track_en_high"] == 0
    assert "power_track_en_high" not in loop.power_window(params, t, waves, 0.7, None)
    with pytest.raises(SimError, match="vectors"):
        loop.power_window(params, t, waves[:-1], 0.7, 15)
