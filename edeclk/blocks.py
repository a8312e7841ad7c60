import argparse
import math
import os
import pickle
import re
import resource
import shlex
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from edeclk import clock_jitter, drift, model, noise, provenance, track
from edeclk.drift import ring_frequency
from edeclk.errors import BlocksError
from edeclk.spice import bench_corner, ROOT, Run, SimError, corners, move_header, simulate_or_refine, write_corner

TUNING_POINTS = 7
LEGS = 7
PFD_LOAD_FINS = 254     # each of up, upb, dn and dnb drives 127 n-fins and 127 p-fins of slvt switch gate
DIVIDER_TEST_RATIO = 8
DIVIDER_TEST_GHZ = 3.2
START_BANDS = (0, 15)
PFD_STEP_PS = 10
# At ss and -40 C the leg bench's time step can stall on the bias start node in the supply ramp. Such a run is
# repeated with its largest step cut from 1 ns to 100 ps, about nine times the CPU.
LEG_STEP = "tran 100p 5000n 0 1n uic"
LEG_FINE_STEP = "tran 100p 5000n 0 100p uic"
# every deck that the characterisation runs, with the ring stage that the tuning decks include
FIT_DECKS = ("vco_tune.sp", "vco_startup.sp", "spine_stage.sp", "cp_legs.sp", "lpf_preset.sp", "pfd_transfer.sp",
             "div_ratio.sp", "bias_start.sp", "track_dc.sp", "track_step.sp", "track_reset.sp")


def tuning_points(vdd):
    low, high = model.WINDOW_MARGIN, vdd - model.WINDOW_MARGIN
    return [round(v, 4) for v in np.linspace(low, high, TUNING_POINTS)]


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
FILTER_LINE = re.compile(r"^(Rzero|C1|C2)\s+\S+\s+\S+\s+\{\s*([0-9.]+)(meg|[fpnumk]?)\s*\*\s*(res|cap)_scale\s*\}",
                         re.IGNORECASE)


def filter_values(netlist):
    """Nominal R, C1 and C2 of the loop filter, read from its subcircuit in the netlist."""
    inside, found = False, {}
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lpf"]:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            break
        elif inside:
            match = FILTER_LINE.match(line.strip())
            if match:
                found[match.group(1).lower()] = float(match.group(2)) * SUFFIXES.get(match.group(3).lower(), 1.0)
    if set(found) != {"rzero", "c1", "c2"}:
        raise BlocksError(f"the lpf subcircuit gives {sorted(found)} of Rzero, C1 and C2")
    return found["rzero"], found["c1"], found["c2"]


def corner_temp(corner):
    info = corners().get(corner, {})
    return float(info.get("temp", os.environ.get("SIGNOFF_TEMP", "nan")))


def corner_scales(corner):
    params = corners()[corner]["params"] if corner in corners() else {}
    scales = []
    for name in ("res_scale", "cap_scale"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}", params.get(name))
        if value is None:
            raise BlocksError(f"{name} is not known for corner {corner!r}")
        scales.append(float(value))
    return scales


# PRESET SETTLING
PRESET_STEPS = ("down", "up", "release")
# the release must come back within this part of its criterion, or the levels the steps were timed to had not settled
PRESET_RETURN_SHARE = 0.25


def preset_settling(figures):
    """Settling time, step and criterion of the preset step with the longest time constant."""
    def value(name):
        number = figures.get(name)
        if number is None or not math.isfinite(number):
            raise BlocksError(f"preset run printed no {name}")
        return number

    share = value("preset_criterion_pct") / 100
    if not 0 < share < 1:
        raise BlocksError(f"preset criterion of {share * 100:.3g}% of the step")
    steps = {}
    for name in PRESET_STEPS:
        settle, step = value(f"preset_{name}_ns") * 1e-9, value(f"preset_{name}_step_mv") * 1e-3
        steps[name] = (model.preset_time_constant(settle, step, share * step), settle, step, share * step)

    criterion = steps["release"][3]
    back = value("preset_return_mv") * 1e-3
    if abs(back) > PRESET_RETURN_SHARE * criterion:
        raise BlocksError(f"the preset released from the upper gain level ends {back * 1e3:+.3f} mV from where it "
                          f"started, over a quarter of its {criterion * 1e3:.3f} mV criterion")
    return max(steps.values())[1:]


# CHARACTERISATION
FIT_RUNS = ((("preset",), ("pfd",), ("pfd", "lead"), ("pfd", "lag"), ("divider",))
            + tuple(("leg", leg) for leg in range(LEGS)))


def block_runs(folder, header, netlist, vdd, bands, whole):
    """Every block bench's run at the corner by key, the slow tuning runs first so that the pool stays full."""
    points = tuning_points(vdd)
    mid = points[len(points) // 2]

    def job(deck, params, name):
        return lambda: Run(folder / name, header, netlist, top=False).simulate(deck, params, name)

    jobs = {}
    for band in bands:
        for k, v in enumerate(points):
            jobs[("tune", band, k)] = job("vco_tune.sp", {"band": band, "vctrl_v": v}, f"tune_b{band}_{k}")
    if whole:
        for band in START_BANDS:
            for latched in (0, 1):
                params = {"band": band, "vctrl_v": mid, "latched": latched}
                name = f"start_b{band}_{'latched' if latched else 'ramp'}"
                jobs[("start", band, latched)] = job("vco_startup.sp", params, name)
    for leg in range(LEGS):
        params = {"code": 1 << leg, "vctrl_v": vdd / 2, "bottom_v": points[0], "top_v": points[-1]}
        jobs[("leg", leg)] = leg_job(folder / f"leg{leg}", header, netlist, params, f"leg{leg}")
    jobs[("preset",)] = job("lpf_preset.sp", {}, "preset")
    jobs[("pfd",)] = job("pfd_transfer.sp", {"phase_ps": 0, "load_fins": PFD_LOAD_FINS}, "pfd")
    for side, phase in (("lead", -PFD_STEP_PS), ("lag", PFD_STEP_PS)):
        jobs[("pfd", side)] = job("pfd_transfer.sp", {"phase_ps": phase, "load_fins": PFD_LOAD_FINS}, f"pfd_{side}")
    jobs[("divider",)] = job("div_ratio.sp", {"ratio": DIVIDER_TEST_RATIO - 4, "fin_ghz": DIVIDER_TEST_GHZ},
                             "divider")
    if whole:
        jobs[("bias",)] = job("bias_start.sp", {}, "bias")
    return jobs


def leg_job(folder, header, netlist, params, name):
    def run():
        figures, _ = simulate_or_refine(Run(folder, header, netlist, top=False), "cp_legs.sp", params, name,
                                        LEG_STEP, LEG_FINE_STEP)
        return figures
    return run


def run_all(jobs, workers, results, arrange=None):
    """Run every job that results does not yet hold on a few workers, in the order of jobs.

    After each run, arrange(pending) may reorder the keys still waiting, or add jobs and put their keys in.
    """
    pending = [key for key in jobs if key not in results]
    running = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            while pending or running:
                while pending and len(running) < workers:
                    key = pending.pop(0)
                    running[pool.submit(jobs[key])] = key
                done, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in done:
                    results[running.pop(future)] = future.result()
                if arrange:
                    arrange(pending)
        except Exception:
            for future in running:
                future.cancel()
            raise


def pfd_gain(lead, lag):
    """Net UP width against the phase at the pins, between a leading and a lagging fb edge."""
    step = lag["phase_pin_ps"] - lead["phase_pin_ps"]
    if not step > 0:
        raise BlocksError(f"the PFD runs were {step} ps apart at the pins")
    return (lag["net_width_ps"] - lead["net_width_ps"]) / step


def assemble(results, bands, vdd, corner, netlist, command, whole, sources=None):
    """The fit from the runs in results, with a tuning curve for each band in bands.

    sources is the stamp of the circuits and decks taken before the runs, or now when not given.
    """

    def figure(key, name):
        value = results[key].get(name)
        if value is None or not math.isfinite(value):
            raise BlocksError(f"{key[0]} run printed no {name}")
        return value

    # TUNING TABLE
    points = tuning_points(vdd)
    table = [None] * model.BANDS
    disagreements = 0
    for band in bands:
        table[band] = []
        for k in range(len(points)):
            f, differs = ring_frequency(figure(("tune", band, k), "f_ghz"), figure(("tune", band, k), "f_p0_ghz"))
            table[band].append(f * 1e9)
            disagreements += differs

    # PUMP LEGS AT THE WINDOW'S BOTTOM, VDD/2 AND ITS TOP
    for leg in range(LEGS):
        for name in ("up_drift_pct", "up_bottom_drift_pct", "dn_bottom_drift_pct", "up_top_drift_pct",
                     "dn_top_drift_pct"):
            value = figure(("leg", leg), name)
            if abs(value) > 1:
                raise BlocksError(f"leg {leg}: a current still moves when it is read ({name} = {value:.3g})")
    levels = [points[0], vdd / 2, points[-1]]
    suffixes = ("_bottom", "", "_top")
    legs_up = [[figure(("leg", leg), f"iup{suffix}_ua") * 1e-6 for leg in range(LEGS)] for suffix in suffixes]
    legs_dn = [[figure(("leg", leg), f"idn{suffix}_ua") * 1e-6 for leg in range(LEGS)] for suffix in suffixes]

    # PFD GAIN NEAR ZERO
    lead, lag = ({name: figure(("pfd", side), name) for name in ("phase_pin_ps", "net_width_ps")}
                 for side in ("lead", "lag"))
    gain = pfd_gain(lead, lag)
    if not gain > 0:
        raise BlocksError(f"the PFD's net pulse moves {gain:.3g} ps per ps of phase")

    preset_settle, preset_step, preset_criterion = preset_settling(results[("preset",)])
    res_scale, cap_scale = corner_scales(corner)
    r_ohm, c1_f, c2_f = filter_values(Path(netlist).read_text())
    info = corners().get(corner, {})
    fit = model.Fit(
        corner=corner,
        process=str(info.get("process", "")),
        vdd=float(vdd),
        temp=corner_temp(corner),
        vctrl=points,
        freq_hz=table,
        leg_up_a=legs_up[1],
        leg_dn_a=legs_dn[1],
        r_ohm=r_ohm * res_scale,
        c1_f=c1_f * cap_scale,
        c2_f=c2_f * cap_scale,
        preset_level_v=vdd / 2 + figure(("preset",), "preset_offset_mv") * 1e-3,
        gain_step_up_v=figure(("preset",), "gain_step_up_v"),
        gain_step_dn_v=figure(("preset",), "gain_step_dn_v"),
        preset_settle_s=preset_settle,
        preset_step_v=preset_step,
        preset_criterion_v=preset_criterion,
        pfd_overlap_s=figure(("pfd",), "reset_pulse_ps") * 1e-12,
        pfd_delay_s=figure(("pfd",), "ref_to_up_ps") * 1e-12,
        divider_delay_s=figure(("divider",), "restart_delay_ps") * 1e-12,
        leg_levels_v=levels,
        leg_up_levels_a=legs_up,
        leg_dn_levels_a=legs_dn,
        pfd_gain=gain,
        pfd_gain_span_s=(lag["phase_pin_ps"] - lead["phase_pin_ps"]) / 2 * 1e-12,
        sources=sources or provenance.stamp(FIT_DECKS),
        generated_by=command or "python3 -m edeclk.blocks",
        extra={"tuning_disagreements": disagreements},
    )
    if whole:
        fit.extra["startup_failures"] = sum(figure(("start", band, latched), "oscillating") != 1
                                            for band in START_BANDS for latched in (0, 1))
        fit.extra["bias_start_ns"] = figure(("bias",), "bias_start_ns")
        fit.extra["iunit_bias_ua"] = figure(("bias",), "iunit_ua")
    if ("track", "ring") in results:
        if ("track", "reset") not in results:
            raise BlocksError("the tracking path's ring runs are in but its reset run is not")
        found, fields = track.figures(vdd, results[("track", "dc")], results[("track", "step")],
                                      results[("track", "ring")], results[("track", "reset")])
        moved = {key[2]: value for key, value in results.items() if key[:2] == ("track", "drift")}
        drift, (worst_drift, worst_hold) = track.drift_figures(DRIFT_TARGET, results[("track", "ring")], moved)
        found.update(drift)
        fit.extra.update(track_drift_worst=worst_drift, track_hold_worst=worst_hold)
        for name, value in fields.items():
            setattr(fit, name, value)
        fit.check_tracking()
        fit.extra.update(found)
    return fit


def characterise(folder, header, netlist, vdd, corner, workers=2, command=None, bands=None, results=None):
    """Run every block bench at the corner and return the fitted blocks.

    With bands given, only those bands are tuned and the start-up and bias runs are left out, so the fit
    holds no curve for the other bands. Runs already in results are not repeated, and new ones are added.
    """
    whole = bands is None
    bands = range(model.BANDS) if whole else sorted(bands)
    results = {} if results is None else results
    sources = provenance.stamp(FIT_DECKS)
    run_all(block_runs(Path(folder), header, netlist, vdd, bands, whole), workers, results)
    return assemble(results, bands, vdd, corner, netlist, command, whole, sources)


# TRACKING PATH
DRIFT_TARGET = noise.F_OUT
TRACK_PM_CHANGE_DEG = 0.5       # largest phase margin change by the doublet
TRACK_TAIL_PCT = 1.0            # largest share of a phase step in its slow tail


def track_ring_hz(figures):
    at_buffer, at_ring = (track.need(figures, name, "vco_tune") for name in ("f_ghz", "f_p0_ghz"))
    return ring_frequency(at_buffer, at_ring)[0] * 1e9


def track_moves(corner):
    """The far ends of supply and temperature that a loop calibrated at this corner may drift to."""
    if corner not in corners():
        raise BlocksError(f"no supply and temperature of corner {corner!r} to move from")
    info = corners()[corner]
    return [(temp, vdd) for temp, vdd in drift.conditions(info["temp"], info["vdd"])
            if temp in drift.TEMPERATURES and any(math.isclose(vdd, end) for end in drift.SUPPLIES)]


def track_jobs(folder, header, netlist, vdd, point, dc):
    """The tracking path's ring runs at the ratio-8 lock point, once its DC run gives the usable ends."""
    band, _, vctrl = point
    low, high = track.ends(vdd, dc)
    return {("track", "ring"): track.ring_runs(folder, header, netlist, vdd, band, vctrl, low, high, track_ring_hz)}


def kept(run):
    # a failed noise run or drift case leaves its figures out, and the block benches carry on
    def guarded():
        try:
            return run()
        except (SimError, BlocksError, model.ModelError) as failure:
            return failure
    return guarded


def characterise_with_noise(folder, header, netlist, vdd, corner, workers=2, command=None, study=None,
                            computed=None):
    """The whole fit with the tracking path, and the noise figures or the failure that stopped them.

    Every run goes into one pool. The noise estimate's runs start as soon as calibration at the noise ratio has
    the bands it searches, so that the long ISF run does not wait for the rest of the table. The tracking path's
    ring runs start at the same lock point once its DC run gives the usable ends. The drift study's DC runs
    start with the block runs, since the tracking path's moves need them too, and each drift case starts once
    calibration at its ratio has its bands and the DC run at its condition is in. A study without ratios runs
    only the DC runs of the moves. The cases leave their runs in the study, and their first failure in
    study.failure. With computed given, the model's long runs join the pool once the fit is whole, and their
    results go into computed by (name, ratio) for all_figures.
    """
    folder = Path(folder)
    bands = range(model.BANDS)
    sources = provenance.stamp(FIT_DECKS)
    study = study or drift.Study(folder / "drift", header, netlist, corner_temp(corner), vdd, ratios=())
    moves = track_moves(corner)
    jobs = block_runs(folder, header, netlist, vdd, bands, True)
    jobs.update({("track", name): run for name, run in track.block_runs(folder, header, netlist).items()})
    places = [place for place in study.conditions if study.ratios or place in moves]
    jobs.update({("drift", "dc", *place): kept(lambda place=place: study.dc(*place)) for place in places})
    first = list(FIT_RUNS) + [("track", "dc"), ("track", "step")] + [("drift", "dc", *place) for place in places]
    jobs = {key: jobs[key] for key in first + [key for key in jobs if key not in first]}
    results, state = {}, {"cases": {}}

    # Runs that others wait for go first, then the longest, the ISF run and the model's runs. The rest of the fit
    # comes next, so that the model's runs can start, and the drift cases, which nothing waits for, fill the tail.
    # A stable sort keeps the order within each rank.
    def rank(key):
        if key in FIT_RUNS or key[:2] in (("track", "dc"), ("track", "step"), ("track", "reset"), ("drift", "dc")):
            return 0
        if key == ("noise", "ring") or key[0] == "model":
            return 1
        if key[0] in ("noise", "track"):
            return 2
        return 4 if key[0] == "drift" else 3

    def moved_dc(place):
        found = results.get(("drift", "dc", *place))
        if isinstance(found, Exception):
            raise found
        return found

    def add_track(pending):
        if ("track", "dc") not in results:
            return
        if "reset" not in state:
            state["reset"] = True
            low, high = track.ends(vdd, results[("track", "dc")])
            jobs[("track", "reset")] = track.reset_run(folder, header, netlist, low, high)
            pending.insert(0, ("track", "reset"))
        if "point" not in state:
            return
        if "track" not in state:
            state["track"] = True
            added = track_jobs(folder, header, netlist, vdd, state["point"], results[("track", "dc")])
            jobs.update(added)
            pending[:0] = list(added)
        for place in moves:
            key = ("track", "drift", drift.label(*place))
            if key in jobs or moved_dc(place) is None:
                continue
            where, moved = study.place(*place)
            jobs[key] = track.drift_run(where, moved, netlist, place[1], state["point"][0], track_ring_hz,
                                        moved_dc(place))
            pending.insert(0, key)

    def first_bands(pending, band):
        wanted = [key for key in pending if key[:2] == ("tune", band)]
        pending[:] = wanted + [key for key in pending if key not in wanted]

    def add_noise(pending, fit):
        try:
            point = noise.locked_point(fit)
        except model.BandNotMeasured as missing:
            first_bands(pending, missing.band)
            return
        except (BlocksError, model.ModelError) as failure:
            state["failure"] = failure
            return
        state["point"] = point
        add_track(pending)
        runs = noise.runs(folder, header, netlist, vdd, *point)
        jobs.update({("noise", name): kept(run) for name, run in runs.items()})
        pending[:0] = [("noise", name) for name in runs]

    def make_cases(pending, fit):
        for ratio in study.ratios:
            if ratio in state["cases"]:
                continue
            try:
                state["cases"][ratio] = [drift.Case(fit, ratio, *place) for place in study.conditions]
            except model.BandNotMeasured as missing:
                first_bands(pending, missing.band)
            except (BlocksError, model.ModelError) as failure:
                study.failure = study.failure or failure
                state["cases"][ratio] = []

    def add_cases(pending):
        for ratio, cases in state["cases"].items():
            for case in cases:
                key = ("drift", "case", ratio, case.temp, case.vdd)
                dc_key = ("drift", "dc", case.temp, case.vdd)
                if key in jobs:
                    continue
                if dc_key not in results:
                    if dc_key in pending:
                        pending.remove(dc_key)
                        pending.insert(0, dc_key)
                    continue
                found = results[dc_key]
                if isinstance(found, Exception):
                    study.failure = study.failure or found
                    jobs[key] = lambda found=found: found
                else:
                    jobs[key] = kept(lambda case=case: study.evaluate(case, respond=False))
                pending.insert(0, key)

    def add_model(pending):
        whole = [key for key in jobs if key[0] in ("tune", "start", "leg", "preset", "pfd", "divider", "bias", "track")]
        if "model" in state or "track" not in state or any(key not in results for key in whole):
            return
        if any(("track", "drift", drift.label(*place)) not in results for place in moves):
            return
        state["model"] = True
        try:
            state["fit"] = assemble(results, bands, vdd, corner, netlist, command, True, sources)
        except (BlocksError, model.ModelError):
            return
        added = model_jobs(state["fit"])
        jobs.update(added)
        pending[:0] = list(added)

    def arrange(pending):
        add_track(pending)
        waiting = ("point" not in state and "failure" not in state) or len(state["cases"]) < len(study.ratios)
        if waiting and all(key in results for key in FIT_RUNS):
            measured = [band for band in bands if all(("tune", band, k) in results for k in range(TUNING_POINTS))]
            blocks_only = {key: value for key, value in results.items()
                           if key[0] not in ("track", "drift", "noise")}
            try:
                fit = assemble(blocks_only, measured, vdd, corner, netlist, command, False, sources)
            except (BlocksError, model.ModelError) as failure:
                state.setdefault("failure", failure)
                study.failure = study.failure or failure
                state["cases"].update({ratio: [] for ratio in study.ratios})
                return
            if "point" not in state and "failure" not in state:
                add_noise(pending, fit)
            make_cases(pending, fit)
        add_cases(pending)
        if computed is not None:
            add_model(pending)
        pending.sort(key=rank)

    run_all(jobs, workers, results, arrange)
    fit = state.get("fit") or assemble(results, bands, vdd, corner, netlist, command, True, sources)
    if computed is not None:
        computed.update({(key[1], *key[2:]) if len(key) > 2 else (key[1], None): value
                         for key, value in results.items() if key[0] == "model"})
    for key, value in results.items():
        if key[:2] == ("drift", "case") and isinstance(value, Exception):
            study.failure = study.failure or value
    if "failure" in state:
        return fit, None, state["failure"]
    if ("track", "ring") not in results or ("track", "reset") not in results:
        raise BlocksError("the tracking path's ring or reset runs never started")
    noise_results = {key[1]: value for key, value in results.items() if key[0] == "noise"}
    for value in noise_results.values():
        if isinstance(value, Exception):
            return fit, None, value
    try:
        estimates, spectrum = noise.finish(folder, fit, state["point"], noise_results)
        estimates.update(clock_jitter_figures(spectrum))
    except (SimError, BlocksError, model.ModelError) as failure:
        return fit, None, failure
    return fit, estimates, None


def drift_outcome(study, fit):
    """The drift rows on the whole fit, whose cases find every run already made, and their figures."""
    if study.failure is not None:
        raise study.failure
    rows = [study.evaluate(case) for case in study.cases(fit)]
    figures = drift.figures(rows)
    figures["drift_cpu_s"] = study.cpu_s
    return figures, rows


def clock_jitter_figures(spectrum):
    """Period, cycle-to-cycle and accumulated N-UI jitter at 3.2 GHz from the same phase-noise estimate."""
    table = clock_jitter.table(spectrum["offset_hz"], spectrum["total"], noise.F_OUT)
    figures = {"jitter_period_ps": table["period_ps"], "jitter_cycle_to_cycle_ps": table["cycle_to_cycle_ps"]}
    figures.update({f"jitter_ui{n}_ps": value for n, value in table["n_ui_ps"].items()})
    return figures


# FIGURES
def band_spans(fit):
    low, high = fit.window
    return np.array([[fit.freq(band, low), fit.freq(band, high)] for band in range(model.BANDS)])


def range_figures(fit):
    spans = band_spans(fit)
    overlaps = []
    for band in range(model.BANDS - 1):
        (lo_a, hi_a), (lo_b, hi_b) = spans[band], spans[band + 1]
        shared = min(hi_a, hi_b) - max(lo_a, lo_b)
        overlaps.append(100 * shared / min(hi_a - lo_a, hi_b - lo_b))
    return {
        "f_low_ghz": float(spans[:, 0].min()) / 1e9,
        "f_high_ghz": float(spans[:, 1].max()) / 1e9,
        "band_overlap_pct": float(min(overlaps)),
    }


def dynamics_figures(fit, changes=None, tails=None):
    """Bandwidth and phase margin over every ratio, every band the search can choose and every count error.

    With a tracking path in the fit, changes and tails collect in each case the phase margin that its doublet
    takes (degrees, positive when the margin falls) and the slow tail's share of a phase step.
    """
    bandwidths, margins = [], []
    changes = [] if changes is None else changes
    tails = [] if tails is None else tails
    problems = []
    for ratio in model.RATIOS:
        bands = model.searchable_bands(fit, ratio)
        if not bands:
            problems.append(f"ratio {ratio}: band search fails")
        for band in bands:
            vctrl = fit.vctrl_for(band, ratio * model.FREF)
            if vctrl is None:
                problems.append(f"ratio {ratio} band {band}: {ratio * model.FREF / 1e9:.1f} GHz is outside "
                                "the band over the window")
                continue
            for low in (-1, 0, 1):
                for high in (-1, 0, 1):
                    cal = model.calibrate(fit, ratio, (low, high), band=band)
                    if cal.cal_fail:
                        problems.append(f"ratio {ratio} band {band} counts {cal.counts}: code {cal.code} "
                                        f"from delta {cal.delta} is outside {model.CODE_MIN}..{model.CODE_MAX}")
                        continue
                    fc, pm = model.unity_gain(fit, ratio, band, cal.code, vctrl)
                    bandwidths.append(fc)
                    margins.append(pm)
                    if model.tracking_frequency(fit) > 0:
                        _, untracked = model.unity_gain(fit, ratio, band, cal.code, vctrl, tracking=False)
                        changes.append(untracked - pm)
                        tails.append(model.tracking_tail(fit, ratio, band, cal.code, vctrl)[0])
    return bandwidths, margins, problems


# LONG MODEL RUNS
def model_run(name, fit, ratio=None):
    """One of the model's long runs on fit (relock, locked or onset at a ratio), with its failure as a value.

    It runs in a child process of its own, so that the runs share the block runs' workers.
    """
    try:
        if name == "relock":
            return "done", model.relock(fit)
        if name == "locked":
            return "done", model.locked_flag(fit)
        return "done", model.onset_offset(fit, ratio)
    except model.NotSettled as unsettled:
        return "unsettled", (str(unsettled), unsettled.bound_s, unsettled.cal)
    except model.ModelError as failure:
        return "failed", str(failure)


CHILD = ("import pickle, sys; from edeclk.blocks import model_run; "
         "sys.stdout.buffer.write(pickle.dumps(model_run(*pickle.load(sys.stdin.buffer))))")


def in_child(name, fit, ratio=None):
    # a process of its own, since the parent's threads share one interpreter
    child = subprocess.run([sys.executable, "-c", CHILD], input=pickle.dumps((name, fit, ratio)), cwd=ROOT,
                           capture_output=True)
    if child.returncode != 0:
        raise BlocksError(f"model run {name} exited {child.returncode}: {child.stderr.decode(errors='replace')[-400:]}")
    return pickle.loads(child.stdout)


def model_jobs(fit):
    runs = [("relock",), ("locked",)]
    if model.tracking_frequency(fit) > 0:
        runs += [("onset", ratio) for ratio in model.RATIOS]
    return {("model", *run): (lambda run=run: in_child(run[0], fit, *run[1:])) for run in runs}


def outcome(computed, fit, name, ratio=None):
    """A long run's result from computed when it holds it, else from the model now; a failure is raised."""
    kind, value = computed.get((name, ratio)) or model_run(name, fit, ratio)
    if kind == "unsettled":
        raise model.NotSettled(*value)
    if kind == "failed":
        raise model.ModelError(value)
    return value


def locked_figures(fit, computed=None):
    """Time from the write of ratio 8 while locked at ratio 6 until STATUS.locked rises."""
    seconds, _ = outcome(computed or {}, fit, "locked")
    return {"locked_us": seconds * 1e6}


def onset_figures(fit, computed=None):
    """The greatest standing phase offset that the tracking onset adds over every ratio, and where."""
    found = {ratio: outcome(computed or {}, fit, "onset", ratio) for ratio in model.RATIOS}
    worst = max(found, key=lambda ratio: abs(found[ratio][0]))
    offset, cal = found[worst]
    return {"track_onset_offset_ps": abs(offset) * 1e12, "track_onset_signed_ps": offset * 1e12,
            "track_onset_ratio": worst, "track_onset_band": cal.band}


def all_figures(fit, computed=None):
    """Every figure of the fit, with the long model runs taken from computed, by (name, ratio), where it has them."""
    computed = {} if computed is None else computed
    figures = dict(range_figures(fit))
    # a case that cannot calibrate or lock leaves the loop rows without a figure
    changes, tails = [], []
    bandwidths, margins, problems = dynamics_figures(fit, changes, tails)
    figures["calibration_problems"] = len(problems)
    if bandwidths and not problems:
        figures["bw_min_mhz"] = min(bandwidths) / 1e6
        figures["bw_max_mhz"] = max(bandwidths) / 1e6
        figures["pm_min_deg"] = min(margins)
        if changes:
            figures.update(track_figures(fit, min(bandwidths), changes, tails, problems))
    # A loop that has not settled by the end of the model's run is a measured relock longer than that run, so the
    # run's length is printed as the figure and the relock row judges it.
    try:
        try:
            seconds, cal = outcome(computed, fit, "relock")
            figures["relock_settled"] = 1
        except model.NotSettled as unsettled:
            seconds, cal = unsettled.bound_s, unsettled.cal
            figures["relock_settled"] = 0
            print(f"blocks bench: relock: {unsettled}, so relock_us is the run's length, a lower bound",
                  file=sys.stderr)
        figures["relock_us"] = seconds * 1e6
        vctrl = fit.vctrl_for(cal.band, 8 * model.FREF)
        if vctrl is not None:
            figures["slow_pole_ns"] = model.slow_pole(fit, 8, cal.band, cal.code, vctrl) * 1e9
        figures["relock_band"] = cal.band
        figures["relock_code"] = cal.code
    except model.ModelError as failure:
        problems.append(f"relock: {failure}")
    try:
        figures.update(locked_figures(fit, computed))
    except model.ModelError as failure:
        problems.append(f"locked flag: {failure}")
    if model.tracking_frequency(fit) > 0:
        try:
            figures.update(onset_figures(fit, computed))
        except model.ModelError as failure:
            problems.append(f"tracking onset: {failure}")
    figures["preset_tau_ns"] = fit.preset_tau_s * 1e9
    figures["preset_cycles"] = fit.preset_settle_s * model.FREF
    figures["startup_failures"] = fit.extra.get("startup_failures")
    figures["tuning_disagreements"] = fit.extra.get("tuning_disagreements")
    figures["bias_start_ns"] = fit.extra.get("bias_start_ns")
    return figures, problems


def track_figures(fit, fc_min, changes, tails, problems):
    """The tracking path's figures from the fit and the doublet's worst cases, with its budget's problems."""
    figures = {name: value for name, value in fit.extra.items()
               if name.startswith("track_") and isinstance(value, (int, float))}
    figures["track_pm_change_deg"] = max(changes, key=abs)
    figures["track_tail_pct"] = 100 * max(tails)
    figures["track_fc_over_ft"] = fc_min / (figures["track_ft_khz"] * 1e3)
    found = track.problems(figures, fc_min, fit.extra.get("track_drift_worst"))
    if abs(figures["track_pm_change_deg"]) >= TRACK_PM_CHANGE_DEG:
        found.append(f"the tracking doublet moves the phase margin by {figures['track_pm_change_deg']:.3f} deg")
    if figures["track_tail_pct"] >= TRACK_TAIL_PCT:
        found.append(f"the tracking doublet leaves {figures['track_tail_pct']:.3f}% of a phase step in its tail")
    problems += [f"tracking path: {problem}" for problem in found]
    return figures


REQUIRED = ("f_low_ghz", "f_high_ghz", "band_overlap_pct", "bw_min_mhz", "bw_max_mhz", "pm_min_deg",
            "relock_us", "locked_us", "slow_pole_ns", "startup_failures", "bias_start_ns", "jitter_ps", "spur_dbc",
            "drift_unlocked", "drift_bw_min_mhz", "drift_bw_max_mhz", "drift_pm_min_deg",
            "track_gm_ns", "track_c_pf", "track_ft_khz", "track_reach_up_pct", "track_reach_down_pct",
            "track_drift_margin_pct", "track_leak_na", "track_leak_hot_na", "track_reset_ns", "track_reset_wait_ns",
            "track_pm_change_deg", "track_tail_pct", "track_onset_offset_ps", "jitter_tracking_ps")


def report(figures, problems, out=None, err=None):
    """Print the figures; returns the exit status, non-zero when a figure is missing or a problem is listed."""
    out, err = out or sys.stdout, err or sys.stderr
    status = 0
    for name, value in figures.items():
        if value is not None and math.isfinite(value):
            print(f"{name} = {value:.6g}", file=out)
    for problem in problems:
        print(f"blocks bench: {problem}", file=err)
    missing = [name for name in REQUIRED if figures.get(name) is None or not math.isfinite(figures[name])]
    if missing:
        print(f"blocks bench failed: no figure for {', '.join(missing)}", file=err)
        status = 1
    if problems:
        print(f"blocks bench failed: {len(problems)} problems", file=err)
        status = 1
    return status


# DRIFT AFTER LOCK
DRIFT_CORNERS = ("tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735")
# the transistor point, with the tracking path driving vtrack
CHECK_CORNER, CHECK_RATIO, CHECK_MOVE = "ss_125C_0v665", 8, (-40, 0.735)
CHECK_TOLERANCE = 0.01


def moved_header(corner, folder, temp, vdd):
    header, netlist = write_corner(corner, folder)
    lines = move_header(header, {".temp ": f".temp {temp}", ".param vdd=": f".param vdd={vdd}"})
    header.write_text("\n".join(lines) + "\n")
    return header, netlist

def drift_figures(folder, header, netlist, fit, workers):
    """The drift rows of this corner's calibration, with the rows of every case and the CPU they took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    rows = drift.study(folder, header, netlist, fit, workers)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = drift.figures(rows)
    figures["drift_cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return figures, rows


def drift_check(folder, header, netlist, row):
    """Ring frequency (Hz) and vtrack's figures with the tracking path driving vtrack from the case's prediction."""
    folder = Path(folder)
    moved = drift.moved_header(header, folder, row["temp"], row["vdd"])
    params = {"band": row["band"], "vctrl_v": round(row["vctrl_after"], 4), "vtrack_v": round(row["vtrack_after"], 4)}
    figures = Run(folder, moved, netlist, top=False).simulate("drift_track.sp", params, "drift_track")
    for name in ("vtrack_start_v", "vtrack_move_mv"):
        if name not in figures:
            raise SimError(f"drift_track printed no {name}")
    return drift.ring_hz(figures), figures


def drift_study(folder, workers=2):
    """Every corner's drift rows from its committed fit, and the transistor point."""
    folder = Path(folder)
    rows = []
    for corner in DRIFT_CORNERS:
        fit = model.Fit.from_json(ROOT / "tests" / "cases" / f"fit_{corner}.json")
        header, netlist = write_corner(corner, folder / corner)
        figures, corner_rows = drift_figures(folder / corner, header, netlist, fit, workers)
        rows.append((corner, figures, corner_rows))
    row = next(row for corner, _, corner_rows in rows for row in corner_rows
               if corner == CHECK_CORNER and row["ratio"] == CHECK_RATIO and (row["temp"], row["vdd"]) == CHECK_MOVE)
    if not row["locked"]:
        raise BlocksError("the ss check point does not lock, so it has no prediction to check")
    header, netlist = write_corner(CHECK_CORNER, folder / "check")
    measured, figures = drift_check(folder / "check", header, netlist, row)
    return rows, row, measured, figures


def source_commit():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"


def _volts(value):
    return "none" if value is None else f"{value:.3f}"


def drift_note(rows, check, measured, check_figures, command, commit="an unnamed tree"):
    lines = [
        "# Drift after lock",
        "",
        "A calibrated loop keeps its band and pump code while the supply and temperature drift. With the loop "
        "locked, track_en is high and the tracking path integrates vctrl against vdd/2 onto vtrack, which drives "
        "a second starving device in every ring stage. The tracking path therefore holds vctrl at vdd/2 plus its "
        "own offset, and vtrack takes up the drift of the ring.",
        "",
        "We calibrate the model on each corner's committed fit at ratios 4 and 8 and move the supply to "
        "0.665 V and 0.735 V and the temperature to -40 C and 125 C, one at a time and together, which gives "
        "every condition other than the corner's own. At each condition:",
        "",
        "- The tracking path's offset and usable vtrack range come from benches/track_dc.sp at that condition. "
        "An end of the range is where the output's current at 30 mV of drive falls to half its value at vdd/2.",
        "- The ring (benches/vco_tune.sp) runs in the held band with vctrl at the held level, and a secant search "
        "over vtrack finds the locked frequency within 0.1%. Where no vtrack inside the usable range reaches it, "
        "vtrack rails at that end and the search moves vctrl inside the control window (0.2 V to vdd - 0.2 V). "
        "A case that neither can hold is unlocked.",
        "- KVCO is the slope between two ring runs 20 mV either side of the lock point's vctrl.",
        "- The held code's UP and DN currents come from the pump's operating point at vdd/2 (benches/cp_held.sp). "
        "When one side finds no operating point, the run is repeated with its nodes set to the levels of the side "
        "that did.",
        "- The unity-gain frequency and phase margin come from the model with that KVCO, the mean of UP and DN, "
        "and the corner's "
        "filter, PFD gain and delays. The tracking path's own pole and zero are not in this model.",
        "",
        "The blocks bench runs the same cases on the fit that it has just made and prints drift_unlocked, "
        "drift_bw_min_mhz, drift_bw_max_mhz and drift_pm_min_deg.",
        "",
        "## Results",
        "",
        "| Calibrated at | N | Band | Code | Moved to | vtrack before (V) | vtrack after (V) | Usable vtrack (V) "
        "| In reach | vctrl after (V) | KVCO before, after (GHz/V) | UP, DN before (uA) | UP, DN after (uA) "
        "| fc before, after (MHz) | Phase margin after (deg) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures, corner_rows in rows:
        for row in corner_rows:
            before = f"{row['iup_before'] * 1e6:.1f}, {row['idn_before'] * 1e6:.1f}"
            after = f"{row['iup'] * 1e6:.1f}, {row['idn'] * 1e6:.1f}" if "iup" in row else "n/a"
            kvco = f"{row['kvco_before'] / 1e9:.2f}, " + (f"{row['kvco'] / 1e9:.2f}" if "kvco" in row else "n/a")
            fc = f"{row['fc_before'] / 1e6:.2f}, " + (f"{row['fc'] / 1e6:.2f}" if "fc" in row else "n/a")
            pm = f"{row['pm']:.1f}" if "pm" in row else "n/a"
            reach = "yes" if row["in_reach"] else ("no, vctrl moves" if row["locked"] else "no, unlocked")
            lines.append(f"| {corner} | {row['ratio']} | {row['band']} | {row['code']} | "
                         f"{row['temp']:g} C, {row['vdd']:.3f} V | {row['vtrack_before']:.3f} | "
                         f"{_volts(row['vtrack_after'])} | {row['track_low']:.3f} to {row['track_high']:.3f} | "
                         f"{reach} | {_volts(row['vctrl_after'])} | {kvco} | {before} | {after} | {fc} | {pm} |")
    lines += [
        "",
        "| Calibrated at | Cases | Unlocked | Least fc (MHz) | Greatest fc (MHz) | Least phase margin (deg) "
        "| CPU (s) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, figures, _ in rows:
        cells = [f"{figures[name]:.2f}" if name in figures else "none"
                 for name in ("drift_bw_min_mhz", "drift_bw_max_mhz", "drift_pm_min_deg")]
        lines.append(f"| {corner} | {figures['drift_cases']} | {figures['drift_unlocked']} | {' | '.join(cells)} "
                     f"| {figures['drift_cpu_s']:.0f} |")
    error = 100 * (measured / (check["ratio"] * model.FREF) - 1)
    lines += [
        "",
        "Before is the loop as calibration leaves it at the corner, with vtrack at its reset level, vctrl "
        "at the calibrated lock point and the pump at the corner's vdd/2 (model on the fit). After is the moved "
        "loop with the tracking path settled, and KVCO after is the slope at its lock point.",
        "",
        "## Ring and tracking path together",
        "",
        f"At {check['corner']} and ratio {check['ratio']}, moved to {check['temp']:g} C and {check['vdd']:.3f} V, "
        f"benches/drift_track.sp runs the ring in band {check['band']} with the tracking path's own block "
        f"driving vtrack, track_en high, its capacitor started at the predicted {check['vtrack_after']:.4f} V "
        f"and vctrl held at the predicted {check['vctrl_after']:.4f} V. The ring gives "
        f"{measured / 1e9:.4f} GHz against {check['ratio'] * model.FREF / 1e9:.1f} GHz ({error:+.2f}%, "
        f"limit ±{CHECK_TOLERANCE:.0%}), and vtrack moves {check_figures['vtrack_move_mv'] * 1e3:.2g} uV over the "
        "two timed periods."
        + ("" if check["in_reach"] else " At this point no usable vtrack holds vctrl at its level, so vtrack sits at "
           "the end of its range and vctrl takes up the rest of the drift."),
        "",
        f"Generated by `make drift` ({command}) on {commit} from the fits in tests/cases. The table comes from "
        "the model with ring, pump and tracking path runs on the schematic, and the check point from the "
        "schematic alone.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="every block at one corner, and the loop model fitted to them")
    parser.add_argument("--corner", help="standalone run at this corner, outside signoff")
    parser.add_argument("--dir", default="build/blocks")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--fit", help="also write the fit to this JSON file")
    parser.add_argument("--drift", help="run the drift study instead and write its note to this file")
    args = parser.parse_args(argv)

    if args.drift:
        try:
            rows, check, measured, check_figures = drift_study(Path(args.dir).resolve(), args.workers)
        except (SimError, BlocksError, model.ModelError) as failure:
            print(f"drift study failed: {failure}", file=sys.stderr)
            return 1
        Path(args.drift).write_text(drift_note(rows, check, measured, check_figures,
                                               f"python3 -m edeclk.blocks --drift {args.drift}", source_commit()))
        error = measured / (check["ratio"] * model.FREF) - 1
        if abs(error) > CHECK_TOLERANCE:
            print(f"drift study: the check point is {error:+.2%} off the locked frequency", file=sys.stderr)
            return 1
        return 0

    # Below the loop bench's lock runs, the longest single jobs, and above the pump bench's seeds
    os.nice(5)
    try:
        corner, folder, header, netlist, vdd = bench_corner(args.corner, args.dir)
    except SimError as failure:
        parser.error(str(failure))

    # the run folder is left out, so that a committed fit does not name one
    command = "python3 -m edeclk.blocks"
    if args.corner:
        command += f" --corner {args.corner}"
    if args.fit:
        command += f" --fit {shlex.quote(args.fit)}"
    started, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    study, computed = drift.Study(Path(folder) / "drift", header, netlist, corner_temp(corner), vdd), {}
    try:
        fit, estimates, noise_failure = characterise_with_noise(folder, header, netlist, vdd, corner,
                                                                args.workers, command, study, computed)
    except (SimError, BlocksError, model.ModelError) as failure:
        print(f"blocks bench failed: {failure}", file=sys.stderr)
        return 1
    if args.fit:
        fit.to_json(args.fit)
    figures, problems = all_figures(fit, computed)
    if noise_failure is None:
        figures.update(estimates)
    else:
        problems.append(f"noise estimate: {noise_failure}")
    try:
        figures.update(drift_outcome(study, fit)[0])
    except (SimError, BlocksError, model.ModelError) as failure:
        problems.append(f"drift cases: {failure}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["blocks_cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    figures["blocks_wall_s"] = time.time() - started
    return report(figures, problems)


if __name__ == "__main__":
    sys.exit(main())
