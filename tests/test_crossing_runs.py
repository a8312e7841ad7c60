import math
from pathlib import Path

import numpy as np
import pytest

from edeclk import blocks, crossing_conditions, crossing_runs, model
from edeclk.crossing_conditions import CROSSINGS
from edeclk.crossing_conditions import CrossingError
from edeclk.spice import ROOT, Run, SimError
from test_crossing_checks import fit
from test_blocks import preset_figures

FIT = model.Fit.from_json(ROOT / "tests" / "cases" / "fit_ss_125C_0v665.json")
COLD = next(crossing for crossing in CROSSINGS if crossing.name == "ss_n40C_0v665")


def deck_name(deck):
    return Path(deck).name


def figures_of(deck, params):
    """Figures that each deck prints, taken from the committed fit at ss."""
    name = deck_name(deck)
    if name in ("vco_tune.sp", "vco_tune_nodeset.sp"):
        ghz = FIT.freq(params["band"], params["vctrl_v"]) / 1e9
        return {"f_ghz": ghz, "f_p0_ghz": ghz, "swing_ck0_v": 0.68}
    if name == "cp_legs.sp":
        leg = int(np.log2(params["code"]))
        figures = {"up_drift_pct": 0}
        for level, suffix in zip(FIT.leg_levels_v, ("_bottom", "", "_top")):
            figures[f"iup{suffix}_ua"] = FIT.pump_up(1 << leg, level) * 1e6
            figures[f"idn{suffix}_ua"] = FIT.pump_dn(1 << leg, level) * 1e6
            figures[f"up{suffix}_drift_pct"] = figures[f"dn{suffix}_drift_pct"] = 0
        return figures
    if name == "pfd_transfer.sp":
        phase = float(np.sign(params["phase_ps"])) * FIT.pfd_gain_span_s
        return {"reset_pulse_ps": FIT.pfd_overlap_s * 1e12, "ref_to_up_ps": FIT.pfd_delay_s * 1e12,
                "phase_pin_ps": phase * 1e12, "net_width_ps": FIT.pfd_net(phase) * 1e12,
                "pulse_swing_pct": 101.0, "skew_ps": 0.02}
    if name == "div_ratio.sp":
        return {"restart_delay_ps": FIT.divider_delay_s * 1e12, "div_ratio": params["ratio"] + 4,
                "period_error_max": 0.0}
    return {
        "vco_startup.sp": {"oscillating": 1, "start_ns": 1.5},
        "lpf_preset.sp": dict(preset_figures(FIT), preset_offset_mv=(FIT.preset_level_v - FIT.vdd / 2) * 1e3,
                              gain_step_up_v=FIT.gain_step_up_v, gain_step_dn_v=FIT.gain_step_dn_v),
        "bias_start.sp": {"bias_start_ns": 60.0, "iunit_ua": 0.9},
        "refbuf_edges.sp": {"ref_rise_ps": 14.0, "ref_fall_ps": 15.0, "delay_rise_ps": 20.0},
        "cp_bias_op.sp": {"iunit_n_ua": 0.9, "start_mv": 1.0},
    }[name]


@pytest.fixture
def benches(monkeypatch):
    """Every deck prints the committed fit's figures, except the runs that a test names as failing."""
    failing, taken = {}, []

    def simulate(run, deck, params, name, seed=None, options=None, may_fail=()):
        taken.append((deck_name(deck), name))
        kind = failing.get(name)
        if kind == "op twice" or (kind == "op" and deck_name(deck) == "vco_tune.sp"):
            (run.folder / f"{name}.log").write_text("Note: Transient op started\n"
                                                    "Error: Transient op failed, timestep too small\n")
            raise SimError(f"{deck}: Error: Transient op failed")
        if kind == "other":
            raise SimError(f"{deck}: the run stopped before its end mark")
        return figures_of(deck, params)

    monkeypatch.setattr(Run, "simulate", simulate)
    monkeypatch.setattr(crossing_runs, "pump_nominal", lambda *args: {
        "static_phase_ps": 4.0, "static_level_v": 0.2, "static_code": 33, "filter_leak_na": -16.0})
    monkeypatch.setattr(crossing_runs, "phases_nominal", lambda *args: (
        0.33, {"quadrature": np.array([1e-13, -2e-13])}, 2))
    monkeypatch.setattr(crossing_runs, "head_commit", lambda: "abc1234")
    return failing, taken


# OPERATING POINT
def test_failed_operating_point_is_repeated_with_the_control_nodes_set(tmp_path, benches):
    failing, taken = benches
    failing["tune_b0_4"] = "op"
    run = crossing_runs.tune_job(tmp_path / "tune_b0_4", tmp_path / "h", tmp_path / "n", 0.665, 0, 0.3767,
                                 "tune_b0_4")
    (tmp_path / "h").write_text("* header\n")
    (tmp_path / "n").write_text("* cells\n")
    figures = run()
    assert figures["nodeset"] == 1 and figures["f_ghz"] == pytest.approx(FIT.freq(0, 0.3767) / 1e9)
    assert taken == [("vco_tune.sp", "tune_b0_4"), ("vco_tune_nodeset.sp", "tune_b0_4")]
    deck = (tmp_path / "tune_b0_4" / "vco_tune_nodeset.sp").read_text()
    assert ".nodeset v(vctrl)=0.3767 v(vtrack)=0.3325\n.option method=trap" in deck
    assert deck.replace(".nodeset v(vctrl)=0.3767 v(vtrack)=0.3325\n", "") == \
        (ROOT / "benches" / "vco_tune.sp").read_text()
    assert (tmp_path / "tune_b0_4" / "tune_b0_4_op.log").exists()


@pytest.mark.parametrize("kind", ["other", "op twice"])
def test_a_run_that_fails_otherwise_or_again_fails(tmp_path, benches, kind):
    failing, taken = benches
    failing["tune_b1_4"] = kind
    for name in ("h", "n"):
        (tmp_path / name).write_text("*\n")
    run = crossing_runs.tune_job(tmp_path / "tune_b1_4", tmp_path / "h", tmp_path / "n", 0.665, 1, 0.3767,
                                 "tune_b1_4")
    with pytest.raises(SimError):
        run()
    assert len(taken) == (1 if kind == "other" else 2)


def test_every_repeated_deck_holds_its_step_line():
    for deck, (line, fine) in crossing_runs.FINE_STEPS.items():
        assert (ROOT / "benches" / deck).read_text().count(line) == 1, deck
        assert line != fine
    assert (ROOT / "benches" / "vco_tune.sp").read_text().count(crossing_runs.TUNE_ANCHOR) == 1


# EACH BLOCK APART
def raw_runs():
    jobs = crossing_runs.characterisation_jobs(Path("unused"), None, None, COLD.vdd)
    raw = {}
    for key in jobs:
        deck = {"tune": "vco_tune.sp", "start": "vco_startup.sp", "leg": "cp_legs.sp", "preset": "lpf_preset.sp",
                "pfd": "pfd_transfer.sp", "divider": "div_ratio.sp", "bias": "bias_start.sp"}[key[0]]
        params = {"band": key[1], "vctrl_v": 0.3} if key[0] == "tune" else \
            {"code": 1 << key[1]} if key[0] == "leg" else {"phase_ps": 0, "ratio": 4}
        raw[key] = figures_of(deck, params)
    return raw


def test_block_figures_from_known_runs():
    raw = raw_runs()
    raw[("leg", 3)].update(iup_ua=8.0, idn_ua=7.6)
    raw[("start", 15, 1)]["start_ns"] = 2.5
    raw[("start", 0, 0)]["oscillating"] = 0
    figures, failures = crossing_runs.block_figures(raw, COLD.vdd)
    assert failures == {}
    assert figures["leg_mismatch_pct"] == pytest.approx(5.0)
    assert figures["leg_unit_ua"] == pytest.approx(FIT.pump_up(1, FIT.vdd / 2) * 1e6)
    assert (figures["bias_start_ns"], figures["iunit_bias_ua"]) == (60.0, 0.9)
    assert (figures["startup_failures"], figures["start_ns_max"]) == (1, 2.5)
    assert figures["swing_ck0_min"] == pytest.approx(0.68 / 0.665)
    assert figures["gain_step_dn_mv"] == pytest.approx(FIT.gain_step_dn_v * 1e3)
    assert figures["gain_step_dn_mv"] < 0 < figures["gain_step_up_mv"]
    assert figures["div_ratio_3g2"] == 8


def test_a_missing_or_garbled_run_empties_its_own_block_only():
    raw = raw_runs()
    del raw[("leg", 2)]
    raw[("bias",)]["iunit_ua"] = math.nan
    figures, failures = crossing_runs.block_figures(raw, COLD.vdd)
    assert set(failures) == {"cp legs", "cp_bias"}
    assert "leg 2 failed" in failures["cp legs"]
    assert "leg_unit_ua" not in figures and "iunit_bias_ua" not in figures
    assert {"preset_settle_ns", "startup_failures", "swing_ck0_min", "div_ratio_3g2"} <= set(figures)


def test_crossing_with_every_run_fits_and_checks_each_block(tmp_path, benches):
    result = crossing_runs.run_crossing(COLD, tmp_path, 2)
    assert result["commit"] == "abc1234"
    assert result["failures"] == {}
    figures = result["figures"]
    assert {"f_low_ghz", "bw_min_mhz", "relock_us", "iunit_bias_ua", "leg_unit_ua", "preset_settle_ns",
            "startup_failures", "div_ratio_3g2", "ref_rise_ps", "pfd_overlap_ps", "quadrature_nominal_ps",
            "div_error_top_n4", "pump_mismatch_top_pct", "static_phase_nominal_ps"} <= set(figures)
    assert (tmp_path / COLD.name / "fit.json").exists() and (tmp_path / COLD.name / "runs.json").exists()


def test_one_failed_run_leaves_every_other_block_printed(tmp_path, benches):
    failing, _ = benches
    failing["tune_b0_4"] = "op twice"
    failing["leg5"] = "other"
    result = crossing_runs.run_crossing(COLD, tmp_path, 2)
    failures, figures = result["failures"], result["figures"]
    assert {"tune 0 4", "leg 5", "cp legs", "phase_buf swing", "fit"} <= set(failures)
    assert "f_low_ghz" not in figures and "bw_min_mhz" not in figures and "leg_unit_ua" not in figures
    assert {"iunit_bias_ua", "preset_settle_ns", "startup_failures", "div_ratio_3g2", "ref_rise_ps",
            "pfd_overlap_ps", "static_phase_nominal_ps"} <= set(figures)
    assert not (tmp_path / COLD.name / "fit.json").exists()


def test_a_failed_operating_point_alone_still_fits(tmp_path, benches):
    failing, taken = benches
    failing["tune_b2_4"] = "op"
    result = crossing_runs.run_crossing(COLD, tmp_path, 2)
    assert result["failures"] == {}
    assert result["figures"]["tuning_nodesets"] == 1
    assert ("vco_tune_nodeset.sp", "tune_b2_4") in taken
    assert blocks.TUNING_POINTS * model.BANDS == sum(name.startswith("tune_") for _, name in taken) - 1


def test_pfd_gain_from_two_phases():
    lead = {"phase_pin_ps": -10.0, "net_width_ps": -9.0}
    lag = {"phase_pin_ps": 10.0, "net_width_ps": 11.0}
    assert crossing_runs.pfd_gain(lead, lag) == pytest.approx(1.0)
    # a dead zone leaves the net width flat
    assert crossing_runs.pfd_gain({"phase_pin_ps": -10.0, "net_width_ps": 0.0},
                              {"phase_pin_ps": 10.0, "net_width_ps": 0.0}) == 0
    # swapped runs give a negative step, which cannot be read
    with pytest.raises(CrossingError):
        crossing_runs.pfd_gain(lag, lead)
    with pytest.raises(KeyError):
        crossing_runs.pfd_gain({"net_width_ps": 1.0}, lag)


def test_pump_seeds_take_the_fixed_codes_without_a_fit(tmp_path, monkeypatch):
    taken = []

    def fake_seeds(folder, header, netlist, vdd, codes, seeds, workers):
        taken.append((codes, seeds, vdd))
        cases = [crossing_runs.pump.Case(seed, level, code, 3e-12, 1.2e-6 * code, 1.3e-6 * code)
                 for seed in seeds for level, code in crossing_runs.pump.blocks(vdd, codes)]
        return [([case for case in cases if case.seed == seed], [-6e-9], 1e-3) for seed in seeds]

    monkeypatch.setattr(crossing_runs.pump, "run_seeds", fake_seeds)
    crossing = next(c for c in crossing_conditions.CROSSINGS if c.name == "ss_125C_0v665_fast_passives")
    figures = crossing_runs.pump_seeds(crossing, tmp_path, 2)
    assert taken == [((24, 33, 125), crossing_runs.pump.SEEDS, 0.665)]
    assert (figures["least_code"], figures["typical_code"], figures["greatest_code"]) == (24, 33, 125)
    assert figures["static_phase_error_ps"] == pytest.approx(3.0)


def test_phases_nominal_tunes_the_calibrated_band_from_the_fit(monkeypatch):
    fitted = fit()
    band = model.calibrate(fitted, 8).band
    runs = []

    def fake_run(self, name, vctrl, seed=None):
        runs.append((self.band, vctrl))
        return {"freq": 0.98 * fitted.freq(band, vctrl)}

    monkeypatch.setattr(crossing_runs.phases.PhasesBench, "run", fake_run)
    vctrl, result, tried = crossing_runs.phases_nominal("unused", None, None, 0.7, fitted)
    assert {run_band for run_band, _ in runs} == {band}
    assert runs[0][1] == pytest.approx(fitted.vctrl_for(band, 3.2e9), abs=2e-3)
    assert abs(result["freq"] / 3.2e9 - 1) <= crossing_runs.phases.FREQ_TOLERANCE
    assert vctrl > runs[0][1]


# PFD
def transfer(phase, reset, net, swing=100.5, skew=0.0):
    return {"phase_pin_ps": phase, "reset_pulse_ps": reset, "net_width_ps": net, "pulse_swing_pct": swing,
            "skew_ps": skew}


def test_pfd_figures_from_the_three_runs():
    runs = {"pfd zero": transfer(0.0, 25.3, 0.0, swing=100.8),
            "pfd lead": transfer(-10.0, 24.0, -11.06, swing=92.0, skew=0.03),
            "pfd lag": transfer(10.0, 24.1, 11.06, skew=-0.2)}
    figures = crossing_runs.pfd_figures(runs)
    assert figures["pfd_overlap_ps"] == 25.3
    assert (figures["pfd_overlap_lead_ps"], figures["pfd_overlap_lag_ps"]) == (24.0, 24.1)
    assert (figures["pfd_lead_net_ps"], figures["pfd_lag_net_ps"]) == (-11.06, 11.06)
    assert figures["pfd_gain"] == pytest.approx(1.106)
    assert figures["pfd_swing_pct"] == 92.0 and figures["pfd_skew_ps"] == 0.2


@pytest.mark.parametrize("change", [lambda runs: runs.pop("pfd zero"),
                                    lambda runs: runs["pfd lag"].pop("pulse_swing_pct"),
                                    lambda runs: runs["pfd lead"].update(reset_pulse_ps=float("nan"))])
def test_pfd_figures_refuse_a_missing_run_or_figure(change):
    runs = {"pfd zero": transfer(0.0, 30.0, 0.0), "pfd lead": transfer(-10.0, 29.0, -10.5),
            "pfd lag": transfer(10.0, 29.0, 10.5)}
    change(runs)
    with pytest.raises(CrossingError):
        crossing_runs.pfd_figures(runs)


def test_pfd_crossing_runs_the_three_phases_alone(tmp_path, monkeypatch):
    runs = []

    def fake_simulate(self, deck, params, name, seed=None, options=None, may_fail=()):
        runs.append((deck, params["phase_ps"], self.folder.name))
        return transfer(params["phase_ps"], 30.0 - abs(params["phase_ps"]) / 10, 1.1 * params["phase_ps"])

    monkeypatch.setattr(crossing_runs.Run, "simulate", fake_simulate)
    crossing = crossing_conditions.PFD_CROSSINGS[0]
    result = crossing_runs.run_pfd_crossing(crossing, tmp_path, 2)
    assert sorted(runs) == [("pfd_transfer.sp", -10, "pfd_lead"), ("pfd_transfer.sp", 0, "pfd_zero"),
                            ("pfd_transfer.sp", 10, "pfd_lag")]
    assert result["pfd_only"] and result["failures"] == {}
    assert result["figures"]["pfd_overlap_ps"] == 30.0 and result["figures"]["pfd_gain"] == pytest.approx(1.1)
    assert result["params"]["res_scale"] == max(corner["params"]["res_scale"] for corner in
                                                crossing_runs.corners().values())


def test_pfd_crossing_records_a_failed_run(tmp_path, monkeypatch):
    def fake_simulate(self, deck, params, name, seed=None, options=None, may_fail=()):
        if params["phase_ps"] > 0:
            raise crossing_runs.SimError("the run stopped before its end mark")
        return transfer(params["phase_ps"], 30.0, params["phase_ps"])

    monkeypatch.setattr(crossing_runs.Run, "simulate", fake_simulate)
    result = crossing_runs.run_pfd_crossing(crossing_conditions.PFD_CROSSINGS[1], tmp_path, 1)
    assert result["figures"] == {} and list(result["failures"]) == ["pfd lag"]
