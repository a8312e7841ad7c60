import io
import math
import threading
from pathlib import Path

import numpy as np
import pytest

from edeclk import blocks, drift, model, noise, provenance, track
from edeclk.errors import BlocksError
from edeclk.spice import ROOT, Run, SimError, write_corner
from test_model import synthetic


def banded(spans_ghz):
    # straight tuning lines from the window's bottom to its top
    points = np.linspace(0.2, 0.5, 7)
    table = [(np.interp(points, [0.2, 0.5], [low, high]) * 1e9).tolist() for low, high in spans_ghz]
    return synthetic(vctrl=points.tolist(), freq_hz=table)


def stack(overlap_at=None, share=0.25):
    # bands of 30% span, each overlapping the next faster one by `share` of its span
    spans = []
    high = 4.0
    for band in range(16):
        low = high / 1.3
        spans.append((low, high))
        # the next band's top sits above this band's bottom by the share of its own, narrower span
        step = share if band != overlap_at else 0.05
        high = low / (1 - step * 0.3 / 1.3)
    return spans


# RANGE AND OVERLAP
def test_range_and_overlap_known():
    spans = stack()
    figures = blocks.range_figures(banded(spans))
    assert figures["f_high_ghz"] == pytest.approx(4.0)
    assert figures["f_low_ghz"] == pytest.approx(spans[15][0])
    assert figures["band_overlap_pct"] == pytest.approx(25.0, rel=1e-6)


@pytest.mark.parametrize("band", [0, 14])
def test_overlap_takes_the_least_pair(band):
    figures = blocks.range_figures(banded(stack(overlap_at=band)))
    assert figures["band_overlap_pct"] == pytest.approx(5.0, rel=1e-6)


def test_overlap_uses_the_narrower_band():
    spans = [(3.0, 4.0), (2.8, 3.2)] + [(2.8 - 0.1 * k, 3.2 - 0.1 * k) for k in range(1, 15)]
    figures = blocks.range_figures(banded(spans))
    # bands 0 and 1 share 0.2 GHz of the narrower 0.4 GHz span
    assert figures["band_overlap_pct"] == pytest.approx(50.0, rel=1e-6)


def test_gap_gives_negative_overlap():
    spans = [(3.3, 4.0), (2.5, 3.2)] + [(2.5 - 0.1 * k, 3.2 - 0.1 * k) for k in range(1, 15)]
    figures = blocks.range_figures(banded(spans))
    assert figures["band_overlap_pct"] == pytest.approx(-100 * 0.1 / 0.7, rel=1e-6)


# REPORT
def full_figures():
    return {name: 1.0 for name in blocks.REQUIRED}


def test_report_prints_every_figure():
    out, err = io.StringIO(), io.StringIO()
    assert blocks.report(full_figures(), [], out, err) == 0
    assert "relock_us = 1" in out.getvalue()


@pytest.mark.parametrize("broken", [None, float("nan")])
def test_missing_figure_fails(broken):
    figures = full_figures()
    figures["bw_min_mhz"] = broken
    out, err = io.StringIO(), io.StringIO()
    assert blocks.report(figures, [], out, err) == 1
    assert "bw_min_mhz" in err.getvalue()
    assert "\nbw_min_mhz =" not in "\n" + out.getvalue()


@pytest.mark.parametrize("corner", ["tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735"])
def test_locked_figure_on_the_committed_fits(corner):
    fit = model.Fit.from_json(Path(__file__).parent / "cases" / f"fit_{corner}.json")
    figures = blocks.locked_figures(fit)
    assert set(figures) == {"locked_us"} and math.isfinite(figures["locked_us"])
    cycles = figures["locked_us"] * 1e-6 / model.T_REF
    assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert round(cycles) >= model.WRITE_CYCLES + model.open_cycles() + 2 + 8 * 16


def test_locked_flag_failure_is_a_problem(monkeypatch):
    def failing(fit):
        raise model.ModelError("locked does not rise")
    monkeypatch.setattr(model, "locked_flag", failing)
    figures, problems = blocks.all_figures(synthetic())
    assert "locked_us" not in figures
    assert any(problem.startswith("locked flag:") for problem in problems)
    assert blocks.report(figures, problems, io.StringIO(), io.StringIO()) == 1


def test_onset_figure_is_the_worst_ratio_by_size(monkeypatch):
    fit = synthetic()
    offsets = {4: 3e-12, 5: -7.5e-12, 6: 7e-12, 7: 1e-12, 8: -2e-12}
    monkeypatch.setattr(model, "onset_offset", lambda fit, ratio: (offsets[ratio], model.calibrate(fit, ratio)))
    figures = blocks.onset_figures(fit)
    assert figures["track_onset_offset_ps"] == pytest.approx(7.5)
    assert figures["track_onset_signed_ps"] == pytest.approx(-7.5)
    assert figures["track_onset_ratio"] == 5


def test_onset_failure_is_a_problem(monkeypatch):
    def failing(fit, ratio):
        raise model.ModelError("the offset still grows")
    monkeypatch.setattr(model, "onset_offset", failing)
    monkeypatch.setattr(model, "tracking_frequency", lambda fit: 1e5)
    monkeypatch.setattr(model, "relock", lambda fit: (2e-6, model.calibrate(fit, 8)))
    monkeypatch.setattr(blocks, "locked_figures", lambda fit, computed=None: {"locked_us": 2.0})
    monkeypatch.setattr(blocks, "dynamics_figures", lambda fit, changes, tails: ([], [], []))
    figures, problems = blocks.all_figures(synthetic())
    assert "track_onset_offset_ps" not in figures
    assert any(problem.startswith("tracking onset:") for problem in problems)
    assert blocks.report(figures, problems, io.StringIO(), io.StringIO()) == 1


def test_dynamics_cover_count_errors():
    fit = synthetic()
    bandwidths, margins, problems = blocks.dynamics_figures(fit)
    assert len(bandwidths) == len(margins) > 5 * 9
    assert max(bandwidths) / min(bandwidths) > 1.05


def test_unreachable_gain_is_a_problem():
    _, _, problems = blocks.dynamics_figures(synthetic(slope=0.1))
    assert problems and all("outside" in p for p in problems)


# FILTER VALUES FROM THE NETLIST
LPF = """.subckt lpf vctrl vdump preset gain_up gain_dn vbn vbp vdd vss
Rzero vctrl zero {2.6k*res_scale}
C1 zero vss {32p*cap_scale}
C2 vctrl vss {1.1p*cap_scale}
Rtop top divider {1.3k*res_scale}
.ends
"""


def test_filter_values_read_from_the_subcircuit():
    netlist = ".subckt other a b\nC1 a b {5p*cap_scale}\n.ends\n" + LPF
    assert blocks.filter_values(netlist) == pytest.approx((2.6e3, 32e-12, 1.1e-12))


def test_filter_values_missing_fails():
    with pytest.raises(blocks.BlocksError):
        blocks.filter_values(LPF.replace("C2 vctrl", "Cshunt vctrl"))
    with pytest.raises(blocks.BlocksError):
        blocks.filter_values("")


def test_calibration_problem_leaves_no_loop_figure():
    figures, problems = blocks.all_figures(synthetic(slope=0.1))
    assert problems
    assert "bw_min_mhz" not in figures and "pm_min_deg" not in figures
    assert blocks.report(figures, problems, io.StringIO(), io.StringIO()) == 1


# TRACKING PATH FIGURES
def tracked_fit(ft_khz=10.0, margin=2.0):
    fit = synthetic()
    fit.extra.update(track_ft_khz=ft_khz, track_drift_margin_pct=margin, track_gm_ns=800.0, track_drift_worst="hot")
    return fit


@pytest.mark.parametrize("changes, tails", [([0.05, -0.2], [1e-5, 3e-5]), ([-0.2, 0.05], [3e-5, 1e-5])])
def test_track_figures_take_the_largest_change_and_tail_either_way(changes, tails):
    problems = []
    figures = blocks.track_figures(tracked_fit(), 8e6, changes, tails, problems)
    assert figures["track_pm_change_deg"] == -0.2
    assert figures["track_tail_pct"] == pytest.approx(3e-3)
    assert figures["track_fc_over_ft"] == pytest.approx(800)
    assert figures["track_gm_ns"] == 800.0 and "track_drift_worst" not in figures
    assert problems == []


@pytest.mark.parametrize("case", ["slow", "fast", "near_fc", "reach", "margin", "tail"])
def test_track_figures_outside_the_budget_fail_the_bench(case):
    fit = tracked_fit(ft_khz={"slow": 4.0, "fast": 21.0}.get(case, 10.0), margin=-1.0 if case == "reach" else 2.0)
    fc_min = 2.5e6 if case == "near_fc" else 8e6
    changes = [0.6] if case == "margin" else [0.05]
    tails = [0.02] if case == "tail" else [1e-5]
    problems = []
    figures = blocks.track_figures(fit, fc_min, changes, tails, problems)
    assert len(problems) == 1 and problems[0].startswith("tracking path")
    if case == "reach":
        assert "hot" in problems[0]
    everything = {name: 1.0 for name in blocks.REQUIRED}
    everything.update(figures)
    assert blocks.report(everything, problems, io.StringIO(), io.StringIO()) == 1
    assert blocks.report(everything, [], io.StringIO(), io.StringIO()) == 0


# TUNING POINT
@pytest.mark.parametrize("pair", [(2.28063, 2.61502), (2.61502, 2.28063)])
def test_tuning_point_keeps_the_faster_timing(pair):
    # band 7 at ff read 2.281 GHz at ck0 and 2.615 GHz at p0 in one run
    assert blocks.ring_frequency(*pair) == (2.61502, True)


def test_tuning_point_agreeing_and_broken():
    assert blocks.ring_frequency(3.2, 3.201) == (3.201, False)
    with pytest.raises(blocks.BlocksError):
        blocks.ring_frequency(float("nan"), 3.2)


# TUNING DECK
# The ring, its buffers and the divider buffer are replaced by pulse sources of known period, so that the deck's
# own edge timing is what is tested.
STAND_INS = """.subckt vco vctrl vtrack b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss
Vp0 p0 vss pulse(0 {vdd} {ring_delay} 10p 10p {ring_period/2-10p} {ring_period})
Rp1 p1 vss 1k
Rp2 p2 vss 1k
Rp3 p3 vss 1k
Rp4 p4 vss 1k
Rp5 p5 vss 1k
Rp6 p6 vss 1k
Rp7 p7 vss 1k
.ends
.subckt phase_buf in out vdd vss
Vout out vss pulse(0 {vdd} {buffer_delay} 10p 10p {buffer_period/2-10p} {buffer_period})
.ends
.subckt divbuf in out vdd vss
Rout out vss 1k
.ends
.subckt divbuf_load in vdd vss
.ends
.subckt track vctrl vtrack track_en vbn vdd vss
Rreset vtrack vss 1k
.ends
"""


def tune_stand_in(tmp_path, ring_period, buffer_period, ring_delay=0.3e-9, buffer_delay=0.35e-9):
    header, _ = write_corner("tt_25C_0v70", tmp_path)
    netlist = tmp_path / "stand_ins.spice"
    netlist.write_text(STAND_INS)
    params = {"band": 0, "vctrl_v": 0.35, "ring_period": ring_period, "buffer_period": buffer_period,
              "ring_delay": ring_delay, "buffer_delay": buffer_delay}
    return Run(tmp_path / "run", header, netlist, top=False).simulate("vco_tune.sp", params, "tune")


def test_tuning_deck_times_each_node_and_ends_early(tmp_path):
    figures = tune_stand_in(tmp_path, ring_period=160e-12, buffer_period=250e-12)
    assert figures["f_p0_ghz"] == pytest.approx(6.25, rel=1e-4)
    assert figures["f_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert figures["stop_ns"] < 4.2


def test_tuning_deck_waits_for_slow_edges(tmp_path):
    figures = tune_stand_in(tmp_path, ring_period=2.5e-9, buffer_period=3e-9, ring_delay=1e-9, buffer_delay=1.5e-9)
    assert figures["f_p0_ghz"] == pytest.approx(0.4, rel=1e-4)
    assert figures["f_ghz"] == pytest.approx(1 / 3, rel=1e-4)
    # the third ck0 edge after 2 ns is at 10.5 ns
    assert 10.5 < figures["stop_ns"] < 10.7


def test_tuning_deck_without_edges_fails(tmp_path):
    with pytest.raises(SimError):
        tune_stand_in(tmp_path, ring_period=40e-9, buffer_period=0.2e-9)


# RUN ORDER
# PRESET SETTLING
def preset_figures(fit):
    # the fit's own step is the slowest, the down step settles faster and the release twice as fast
    share = fit.preset_criterion_v / fit.preset_step_v
    step_mv, settle_ns = fit.preset_step_v * 1e3, fit.preset_settle_s * 1e9
    return {"preset_down_ns": 0.8 * settle_ns, "preset_down_step_mv": step_mv / 2,
            "preset_up_ns": settle_ns, "preset_up_step_mv": step_mv,
            "preset_release_ns": settle_ns / 2, "preset_release_step_mv": step_mv / 2,
            "preset_criterion_pct": 100 * share, "preset_return_mv": 0.0}


def exponential_step(tau_ns, step_mv, share=0.01):
    # the time an exponential step of that size takes to come within share of it
    return tau_ns * math.log(1 / share), step_mv


@pytest.mark.parametrize("order", [(20.0, 15.0), (15.0, 20.0)])
def test_preset_settling_takes_the_longest_time_constant(order):
    down_tau, release_tau = order
    figures = {"preset_criterion_pct": 1, "preset_return_mv": 0.0}
    for name, tau, step in (("down", down_tau, 58.0), ("up", 10.0, 116.0), ("release", release_tau, 60.0)):
        figures[f"preset_{name}_ns"], figures[f"preset_{name}_step_mv"] = exponential_step(tau, step)
    settle, step, criterion = blocks.preset_settling(figures)
    slowest = max(order)
    assert settle == pytest.approx(slowest * math.log(100) * 1e-9)
    assert step == pytest.approx((58e-3 if down_tau > release_tau else 60e-3))
    assert criterion == pytest.approx(step / 100)
    assert model.preset_time_constant(settle, step, criterion) == pytest.approx(slowest * 1e-9)


def test_preset_settling_of_a_step_twice_as_large():
    # the same time to 1% is the same time constant whatever the step, and ln 100 is not ln of the step in mV
    figures = {"preset_criterion_pct": 1, "preset_return_mv": 0.0, "preset_down_ns": 92.1, "preset_down_step_mv": 58,
               "preset_up_ns": 92.1, "preset_up_step_mv": 116, "preset_release_ns": 50, "preset_release_step_mv": 60}
    settle, step, criterion = blocks.preset_settling(figures)
    assert model.preset_time_constant(settle, step, criterion) == pytest.approx(92.1e-9 / math.log(100))


@pytest.mark.parametrize("broken", [("preset_up_ns", None), ("preset_down_step_mv", float("nan")),
                                    ("preset_criterion_pct", 0), ("preset_criterion_pct", 100),
                                    ("preset_release_ns", 0.0), ("preset_return_mv", 0.2),
                                    ("preset_return_mv", -0.2)])
def test_preset_settling_broken_fails(broken):
    figures = {"preset_criterion_pct": 1, "preset_return_mv": 0.1, "preset_down_ns": 80, "preset_down_step_mv": 58,
               "preset_up_ns": 70, "preset_up_step_mv": 116, "preset_release_ns": 75, "preset_release_step_mv": 60}
    blocks.preset_settling(figures)
    name, value = broken
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises((blocks.BlocksError, model.ModelError)):
        blocks.preset_settling(figures)


def test_run_all_skips_known_runs_and_takes_added_ones_first():
    order = []
    jobs = {key: (lambda key=key: order.append(key) or key) for key in "abcd"}

    def arrange(pending):
        if "x" not in jobs:
            jobs["x"] = lambda: order.append("x") or "x"
            pending.insert(0, "x")

    results = {"b": "known"}
    blocks.run_all(jobs, 1, results, arrange)
    assert order == ["a", "x", "c", "d"]
    assert results == {"a": "a", "b": "known", "c": "c", "d": "d", "x": "x"}


def test_run_all_passes_a_failure_on():
    def broken():
        raise SimError("no end mark")

    with pytest.raises(SimError):
        blocks.run_all({"a": lambda: 1, "b": broken, "c": lambda: 3}, 2, {})


# CHARACTERISATION WITH THE NOISE RUNS
FIT = ROOT / "tests" / "cases" / "fit_tt_25C_0v70.json"
NOISE_RUNS = ("ring", "pump", "edges", "refbuf", "track")
TRACK_RUNS = 3 + 1 + 4 + 4      # DC, step and reset, the ring at the lock point, and tt's four moves and their DC


def fake_bench(monkeypatch, tmp_path, broken_noise=False):
    """Block benches that print the committed fit's figures, noise runs that only note their turn."""
    fit = model.Fit.from_json(FIT)
    order, lock = [], threading.Lock()

    def simulate(run, deck, params, name):
        with lock:
            order.append(name)
        if deck == "vco_tune.sp":
            ghz = fit.freq(params["band"], params["vctrl_v"]) / 1e9
            return {"f_ghz": ghz, "f_p0_ghz": ghz}
        if deck == "cp_legs.sp":
            leg = int(np.log2(params["code"]))
            figures = {"up_drift_pct": 0}
            for level, suffix in zip(fit.leg_levels_v, ("_bottom", "", "_top")):
                assert params[f"{suffix[1:] or 'vctrl'}_v"] == pytest.approx(level)
                figures[f"iup{suffix}_ua"] = fit.pump_up(1 << leg, level) * 1e6
                figures[f"idn{suffix}_ua"] = fit.pump_dn(1 << leg, level) * 1e6
                figures[f"up{suffix}_drift_pct"] = figures[f"dn{suffix}_drift_pct"] = 0
            return figures
        if deck == "pfd_transfer.sp":
            # fb arrives at the committed fit's span from ref at the PFD's pins
            phase = float(np.sign(params["phase_ps"])) * fit.pfd_gain_span_s
            return {"reset_pulse_ps": fit.pfd_overlap_s * 1e12, "ref_to_up_ps": fit.pfd_delay_s * 1e12,
                    "phase_pin_ps": phase * 1e12, "net_width_ps": fit.pfd_net(phase) * 1e12}
        return {
            "vco_startup.sp": {"oscillating": 1},
            "lpf_preset.sp": dict(preset_figures(fit),
                                  preset_offset_mv=(fit.preset_level_v - fit.vdd / 2) * 1e3,
                                  gain_step_up_v=fit.gain_step_up_v, gain_step_dn_v=fit.gain_step_dn_v),
            "div_ratio.sp": {"restart_delay_ps": fit.divider_delay_s * 1e12},
            "bias_start.sp": {"bias_start_ns": 50.0, "iunit_ua": 1.2},
        }[deck]

    def runs(folder, header, netlist, vdd, band, code, vctrl):
        def note(name):
            def run():
                with lock:
                    order.append(f"noise_{name}")
                if broken_noise and name == "pump":
                    raise SimError("noise_cp found no operating point")
                return name
            return run
        return {name: note(name) for name in NOISE_RUNS}

    def track_note(name, value):
        def run():
            with lock:
                order.append(f"track_{name}")
            return value
        return run

    def track_block_runs(folder, header, netlist):
        return {name: track_note(name, name) for name in ("dc", "step")}

    def reset_run(folder, header, netlist, low, high):
        finished["reset_ends"] = (low, high)
        return track_note("reset", "reset")

    def ring_runs(folder, header, netlist, vdd, band, vctrl, low, high, frequency):
        finished["track_point"] = (band, vctrl, low, high)
        return track_note("ring", "ring")

    def drift_run(folder, header, netlist, vdd, band, frequency, dc):
        assert band == finished["track_point"][0] and dc == f"dc_{folder.name}"
        return track_note(f"drift_{folder.name}", "moved")

    def moved_dc(study, temp, vdd):
        with lock:
            order.append(f"drift_dc_{drift.label(temp, vdd)}")
        return f"dc_{drift.label(temp, vdd)}"

    def track_figures(vdd, dc, step, ring=None, reset=None):
        assert (dc, step, ring, reset) == ("dc", "step", "ring", "reset")
        return {"track_gm_ns": 800.0}, {"track_gm_s": 0.8e-6, "track_c_f": 18e-12, "track_k_hz_per_v": 7e9,
                                        "track_kvco_hz_per_v": 6e9, "track_vtrack_low_v": 0.05,
                                        "track_vtrack_high_v": 0.65, "track_offset_v": 0.002,
                                        "track_reset_tau_s": 40e-9}

    def drift_figures(target, ring, moved):
        finished["moved"] = moved
        return {"track_drift_margin_pct": 2.0, "track_hold_margin_pct": -1.0}, ("hot", "cold")

    finished = {}

    def finish(folder, fit, point, results, mismatch=noise.MISMATCH_BUDGET):
        finished.update(point=point, results=results)
        offsets = np.geomspace(1e4, 2e8, 50)
        return {"jitter_ps": 1.5}, {"offset_hz": offsets, "total": 1e-2 / offsets ** 2}

    monkeypatch.setattr(Run, "simulate", simulate)
    monkeypatch.setattr(noise, "runs", runs)
    monkeypatch.setattr(noise, "finish", finish)
    monkeypatch.setattr(track, "block_runs", track_block_runs)
    monkeypatch.setattr(track, "ring_runs", ring_runs)
    monkeypatch.setattr(track, "reset_run", reset_run)
    monkeypatch.setattr(track, "drift_run", drift_run)
    monkeypatch.setattr(drift.Study, "dc", moved_dc)
    monkeypatch.setattr(track, "figures", track_figures)
    monkeypatch.setattr(track, "drift_figures", drift_figures)
    monkeypatch.setattr(track, "ends", lambda vdd, dc: (0.05, 0.65))
    header = tmp_path / "header.spice"
    header.write_text("* stand-in\n.temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LPF)
    return fit, header, netlist, order, finished


@pytest.mark.parametrize("workers", [1, 3])
def test_noise_runs_at_the_whole_fit_lock_point(monkeypatch, tmp_path, workers):
    committed, header, netlist, order, finished = fake_bench(monkeypatch, tmp_path)
    fit, estimates, failure = blocks.characterise_with_noise(tmp_path, header, netlist, committed.vdd,
                                                             "tt_25C_0v70", workers)
    assert failure is None and estimates["jitter_ps"] == 1.5
    assert estimates["jitter_ui2_ps"] == pytest.approx(estimates["jitter_period_ps"], rel=1e-6)
    assert np.allclose(fit.freq_hz, committed.freq_hz, rtol=1e-12, atol=0)
    assert fit.leg_levels_v == pytest.approx(committed.leg_levels_v)
    assert np.allclose(fit.leg_up_levels_a, committed.leg_up_levels_a, rtol=1e-12, atol=0)
    assert np.allclose(fit.leg_dn_levels_a, committed.leg_dn_levels_a, rtol=1e-12, atol=0)
    assert (fit.pfd_gain, fit.pfd_gain_span_s) == pytest.approx((committed.pfd_gain, committed.pfd_gain_span_s))
    assert fit.sources == committed.sources == provenance.stamp(blocks.FIT_DECKS)
    assert (fit.preset_settle_s, fit.preset_step_v, fit.preset_criterion_v) == pytest.approx(
        (committed.preset_settle_s, committed.preset_step_v, committed.preset_criterion_v))
    assert finished["point"] == noise.locked_point(committed)
    assert finished["results"] == {name: name for name in NOISE_RUNS}
    assert len(order) == len(set(order)) == 16 * blocks.TUNING_POINTS + 17 + len(NOISE_RUNS) + TRACK_RUNS
    # the tracking path's ring runs at the noise's lock point, between the usable ends, and at the four moves
    band, _, vctrl = finished["point"]
    assert finished["track_point"] == (band, vctrl, 0.05, 0.65)
    assert sorted(finished["moved"]) == ["-40C_0.665V", "-40C_0.735V", "125C_0.665V", "125C_0.735V"]
    assert (fit.track_gm_s, fit.track_c_f, fit.track_k_hz_per_v) == (0.8e-6, 18e-12, 7e9)
    assert fit.track_reset_tau_s == 40e-9 and finished["reset_ends"] == (0.05, 0.65)
    assert fit.extra["track_drift_margin_pct"] == 2.0 and fit.extra["track_gm_ns"] == 800.0
    assert (fit.extra["track_drift_worst"], fit.extra["track_hold_worst"]) == ("hot", "cold")


def test_noise_runs_start_once_calibration_has_its_bands(monkeypatch, tmp_path):
    committed, header, netlist, order, finished = fake_bench(monkeypatch, tmp_path)
    blocks.characterise_with_noise(tmp_path, header, netlist, committed.vdd, "tt_25C_0v70", 1)
    # the fixed parts of the fit first, then band search from band 8, and the ISF run well before the last band
    assert order[:len(blocks.FIT_RUNS)] == (["preset", "pfd", "pfd_lead", "pfd_lag", "divider"]
                                            + [f"leg{leg}" for leg in range(7)])
    tunes = [k for k, name in enumerate(order) if name.startswith("tune_")]
    assert all(order[k].startswith("tune_b8_") for k in tunes[:blocks.TUNING_POINTS])
    assert order.index("noise_ring") < tunes[len(tunes) // 2]
    # the ring and reset runs need the usable ends from the DC run
    assert order.index("track_dc") < order.index("track_ring")
    assert order.index("track_dc") < order.index("track_reset")


def test_failed_noise_run_keeps_the_fit(monkeypatch, tmp_path):
    committed, header, netlist, order, finished = fake_bench(monkeypatch, tmp_path, broken_noise=True)
    fit, estimates, failure = blocks.characterise_with_noise(tmp_path, header, netlist, committed.vdd,
                                                             "tt_25C_0v70", 2)
    assert estimates is None and "operating point" in str(failure)
    assert "results" not in finished
    # every block run, the noise runs and the tracking path's runs
    assert fit.extra["startup_failures"] == 0
    assert len(order) == 16 * blocks.TUNING_POINTS + 17 + len(NOISE_RUNS) + TRACK_RUNS


def test_calibration_failure_leaves_the_noise_out(monkeypatch, tmp_path):
    committed, header, netlist, order, finished = fake_bench(monkeypatch, tmp_path)
    monkeypatch.setattr(model, "CODE_MAX", 30)
    fit, estimates, failure = blocks.characterise_with_noise(tmp_path, header, netlist, committed.vdd,
                                                             "tt_25C_0v70", 2)
    assert estimates is None and "calibration" in str(failure)
    assert not any(name.startswith("noise_") for name in order)


def test_unsettled_relock_prints_the_run_length_as_a_failing_figure(monkeypatch):
    fit = synthetic()
    cal = model.calibrate(fit, 8)

    def unsettled(fit):
        raise model.NotSettled("no lock within 2 us", 4.3275e-6, cal)
    monkeypatch.setattr(model, "relock", unsettled)
    monkeypatch.setattr(blocks, "locked_figures", lambda fit, computed=None: {"locked_us": 2.0})
    monkeypatch.setattr(blocks, "onset_figures", lambda fit, computed=None: {"track_onset_offset_ps": 7.0})
    figures, problems = blocks.all_figures(fit)
    assert figures["relock_us"] == pytest.approx(4.3275) and figures["relock_settled"] == 0
    assert not any(problem.startswith("relock:") for problem in problems)


def test_drift_cases_share_the_pool_and_need_no_run_on_the_whole_fit(monkeypatch, tmp_path):
    committed, header, netlist, order, finished = fake_bench(monkeypatch, tmp_path)
    blocks_simulate = Run.simulate
    mid = committed.vdd / 2

    # every moved ring runs 2% fast, and vtrack pulls it 1.25 times as hard as vctrl
    def simulate(run, deck, params, name):
        if deck == "vco_tune.sp" and "vtrack_v" in params:
            order.append(f"drift_{name}")
            level = params["vctrl_v"] + 1.25 * (params["vtrack_v"] - mid)
            ghz = 1.02 * committed.freq(params["band"], level) / 1e9
            return {"f_ghz": ghz, "f_p0_ghz": ghz}
        if deck == "cp_held.sp":
            order.append(f"drift_{name}")
            return {"iup_ua": committed.pump_up(params["code"], mid) * 1e6,
                    "idn_ua": committed.pump_dn(params["code"], mid) * 1e6}
        return blocks_simulate(run, deck, params, name)

    monkeypatch.setattr(Run, "simulate", simulate)
    monkeypatch.setattr(drift.Study, "dc", lambda study, temp, vdd: study.once(("dc", temp, vdd),
                                                                              lambda: moved_dc(order, temp, vdd)))
    monkeypatch.setattr(track, "drift_run", lambda folder, header, netlist, vdd, band, frequency, dc: lambda: "moved")
    study = drift.Study(tmp_path / "drift", header, netlist, 25, committed.vdd)
    fit, estimates, failure = blocks.characterise_with_noise(tmp_path, header, netlist, committed.vdd,
                                                             "tt_25C_0v70", 1, study=study)
    assert failure is None and study.failure is None
    made = list(order)
    figures, rows = blocks.drift_outcome(study, fit)
    assert order == made
    assert len(rows) == 16 and figures["drift_unlocked"] == 0
    assert all(row["in_reach"] and abs(row["lock_error"]) < 2e-3 for row in rows)
    assert figures["drift_bw_min_mhz"] > 0
    # each moved condition's DC run is made once, and the cases, which nothing waits for, follow the table
    assert sorted(name for name in order if name.startswith("drift_dc_")) == sorted(
        f"drift_dc_{drift.label(*place)}" for place in drift.conditions(25, committed.vdd))
    tunes = [k for k, name in enumerate(order) if name.startswith("tune_")]
    assert min(k for k, name in enumerate(order) if name.startswith("drift_n")) > tunes[-1]


def test_failed_drift_case_is_kept_for_the_rows(monkeypatch, tmp_path):
    committed, header, netlist, order, finished = fake_bench(monkeypatch, tmp_path)
    monkeypatch.setattr(drift.Study, "dc", lambda study, temp, vdd: moved_dc(order, temp, vdd, sign=-1))
    monkeypatch.setattr(track, "drift_run", lambda folder, header, netlist, vdd, band, frequency, dc: lambda: "moved")
    study = drift.Study(tmp_path / "drift", header, netlist, 25, committed.vdd, ratios=(8,))
    fit, estimates, failure = blocks.characterise_with_noise(tmp_path, header, netlist, committed.vdd,
                                                             "tt_25C_0v70", 2, study=study)
    assert failure is None and "wrong sign" in str(study.failure)
    made = list(order)
    with pytest.raises(BlocksError):
        blocks.drift_outcome(study, fit)
    assert order == made


def moved_dc(order, temp, vdd, sign=1):
    """The tracking path's sweeps at a moved condition, balanced 2 mV above vdd/2 and usable nearly rail to rail."""
    order.append(f"drift_dc_{drift.label(temp, vdd)}")
    vctrl = np.linspace(vdd / 2 - 0.06, vdd / 2 + 0.06, 61)
    vtrack = np.linspace(0, vdd, 141)
    return {"sweeps": {"gm": (vctrl, sign * 0.8e-6 * (vctrl - vdd / 2 - 0.002)),
                       "source": (vtrack, 20e-9 * np.clip((vdd - vtrack) / 0.1, 0, 1)),
                       "sink": (vtrack, -20e-9 * np.clip(vtrack / 0.1, 0, 1))}}


def test_model_runs_join_the_pool_once_the_fit_is_whole(monkeypatch, tmp_path):
    committed, header, netlist, order, finished = fake_bench(monkeypatch, tmp_path)
    cal = model.calibrate(committed, 8)

    def child(name, fit, ratio=None):
        order.append(f"model_{name}_{ratio}")
        if name == "onset":
            return "done", (ratio * 1e-12, cal)
        return "done", ((3e-6 if name == "relock" else 2e-6), cal)

    monkeypatch.setattr(blocks, "in_child", child)
    computed = {}
    fit, estimates, failure = blocks.characterise_with_noise(tmp_path, header, netlist, committed.vdd,
                                                             "tt_25C_0v70", 2, computed=computed)
    assert set(computed) == {("relock", None), ("locked", None)} | {("onset", ratio) for ratio in model.RATIOS}
    whole = [k for k, name in enumerate(order) if name.startswith(("tune_", "start_", "track_", "leg"))]
    assert min(k for k, name in enumerate(order) if name.startswith("model_")) > max(whole)
    monkeypatch.setattr(blocks, "dynamics_figures", lambda fit, changes, tails: ([7e6], [60.0], []))
    figures, problems = blocks.all_figures(fit, computed)
    assert (figures["relock_us"], figures["locked_us"]) == (pytest.approx(3.0), pytest.approx(2.0))
    assert figures["track_onset_offset_ps"] == pytest.approx(8.0) and figures["track_onset_ratio"] == 8


def test_failed_model_run_is_a_problem_of_its_row(monkeypatch):
    fit = synthetic()
    cal = model.calibrate(fit, 8)
    computed = {("relock", None): ("unsettled", ("no lock within 2 us", 4.5e-6, cal)),
                ("locked", None): ("failed", "the lock detector never fired")}
    monkeypatch.setattr(blocks, "onset_figures", lambda fit, computed=None: {"track_onset_offset_ps": 7.0})
    figures, problems = blocks.all_figures(fit, computed)
    assert figures["relock_us"] == pytest.approx(4.5) and figures["relock_settled"] == 0
    assert "locked flag: the lock detector never fired" in problems and "locked_us" not in figures


def test_model_run_in_a_child_gives_the_parent_result():
    fit = synthetic()
    assert blocks.in_child("relock", fit) == blocks.model_run("relock", fit)
