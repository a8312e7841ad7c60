import argparse
import math
import os
import re
import resource
import shlex
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from edeclk import clock_jitter, model, noise, provenance
from edeclk.errors import BlocksError
from edeclk.spice import bench_corner, ROOT, Run, SimError, corners, move_header, write_corner

TUNING_POINTS = 7
LEGS = 7
PFD_LOAD_FINS = 254     # each of up, upb, dn and dnb drives 127 n-fins and 127 p-fins of slvt switch gate
DIVIDER_TEST_RATIO = 8
DIVIDER_TEST_GHZ = 3.2
START_BANDS = (0, 15)
PFD_STEP_PS = 10
# every deck that the characterisation runs, with the ring stage that the tuning decks include
FIT_DECKS = ("vco_tune.sp", "vco_startup.sp", "spine_stage.sp", "cp_legs.sp", "lpf_preset.sp", "pfd_transfer.sp",
             "div_ratio.sp", "bias_start.sp")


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


def corner_scales(corner):
    params = corners()[corner]["params"] if corner in corners() else {}
    scales = []
    for name in ("res_scale", "cap_scale"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}", params.get(name))
        if value is None:
            raise BlocksError(f"{name} is not known for corner {corner!r}")
        scales.append(float(value))
    return scales


def ring_frequency(at_buffer, at_ring):
    """One tuning point from vco_tune's two timings, and whether they disagree by over 0.5%."""
    # Each times two periods, at ck0 and at p0. A misplaced first edge once lengthened one window, so where
    # the two disagree the faster one holds and the disagreement is counted.
    if not (at_buffer > 0 and at_ring > 0):
        raise BlocksError(f"tuning run gave {at_buffer} and {at_ring} GHz")
    return max(at_buffer, at_ring), abs(at_buffer - at_ring) > 0.005 * max(at_buffer, at_ring)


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
        jobs[("leg", leg)] = job("cp_legs.sp", params, f"leg{leg}")
    jobs[("preset",)] = job("lpf_preset.sp", {}, "preset")
    jobs[("pfd",)] = job("pfd_transfer.sp", {"phase_ps": 0, "load_fins": PFD_LOAD_FINS}, "pfd")
    for side, phase in (("lead", -PFD_STEP_PS), ("lag", PFD_STEP_PS)):
        jobs[("pfd", side)] = job("pfd_transfer.sp", {"phase_ps": phase, "load_fins": PFD_LOAD_FINS}, f"pfd_{side}")
    jobs[("divider",)] = job("div_ratio.sp", {"ratio": DIVIDER_TEST_RATIO - 4, "fin_ghz": DIVIDER_TEST_GHZ},
                             "divider")
    if whole:
        jobs[("bias",)] = job("bias_start.sp", {}, "bias")
    return jobs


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
        temp=float(info.get("temp", os.environ.get("SIGNOFF_TEMP", "nan"))),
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


def kept(run):
    # a failed noise run leaves the estimate out, and the block benches carry on
    def guarded():
        try:
            return run()
        except (SimError, BlocksError, model.ModelError) as failure:
            return failure
    return guarded


def characterise_with_noise(folder, header, netlist, vdd, corner, workers=2, command=None):
    """The whole fit, and the noise figures or the failure that stopped them.

    The noise estimate's runs share the pool with the block benches. They start as soon as calibration at the
    noise ratio has the bands it searches, so that the long ISF run does not wait for the rest of the table.
    """
    folder = Path(folder)
    bands = range(model.BANDS)
    sources = provenance.stamp(FIT_DECKS)
    jobs = block_runs(folder, header, netlist, vdd, bands, True)
    jobs = {key: jobs[key] for key in list(FIT_RUNS) + [key for key in jobs if key not in FIT_RUNS]}
    results, state = {}, {}

    def arrange(pending):
        if state or any(key not in results for key in FIT_RUNS):
            return
        measured = [band for band in bands if all(("tune", band, k) in results for k in range(TUNING_POINTS))]
        try:
            point = noise.locked_point(assemble(results, measured, vdd, corner, netlist, command, False, sources))
        except model.BandNotMeasured as missing:
            wanted = [key for key in pending if key[:2] == ("tune", missing.band)]
            pending[:] = wanted + [key for key in pending if key not in wanted]
            return
        except (BlocksError, model.ModelError) as failure:
            state["failure"] = failure
            return
        state["point"] = point
        runs = noise.runs(folder, header, netlist, vdd, *point)
        jobs.update({("noise", name): kept(run) for name, run in runs.items()})
        pending[:0] = [("noise", name) for name in runs]

    run_all(jobs, workers, results, arrange)
    fit = assemble(results, bands, vdd, corner, netlist, command, True, sources)
    if "failure" in state:
        return fit, None, state["failure"]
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


def dynamics_figures(fit):
    """Bandwidth and phase margin over every ratio, every band the search can choose and every count error."""
    bandwidths, margins = [], []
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
    return bandwidths, margins, problems


def all_figures(fit):
    figures = dict(range_figures(fit))
    # a case that cannot calibrate or lock leaves the loop rows without a figure
    bandwidths, margins, problems = dynamics_figures(fit)
    if bandwidths and not problems:
        figures["bw_min_mhz"] = min(bandwidths) / 1e6
        figures["bw_max_mhz"] = max(bandwidths) / 1e6
        figures["pm_min_deg"] = min(margins)
    figures["calibration_problems"] = len(problems)
    try:
        seconds, cal = model.relock(fit)
        figures["relock_us"] = seconds * 1e6
        vctrl = fit.vctrl_for(cal.band, 8 * model.FREF)
        if vctrl is not None:
            figures["slow_pole_ns"] = model.slow_pole(fit, 8, cal.band, cal.code, vctrl) * 1e9
        figures["relock_band"] = cal.band
        figures["relock_code"] = cal.code
    except model.ModelError as failure:
        problems.append(f"relock: {failure}")
    figures["preset_tau_ns"] = fit.preset_tau_s * 1e9
    figures["preset_cycles"] = fit.preset_settle_s * model.FREF
    figures["startup_failures"] = fit.extra.get("startup_failures")
    figures["tuning_disagreements"] = fit.extra.get("tuning_disagreements")
    figures["bias_start_ns"] = fit.extra.get("bias_start_ns")
    return figures, problems


REQUIRED = ("f_low_ghz", "f_high_ghz", "band_overlap_pct", "bw_min_mhz", "bw_max_mhz", "pm_min_deg",
            "relock_us", "slow_pole_ns", "startup_failures", "bias_start_ns", "jitter_ps", "spur_dbc")


def report(figures, problems, out=None, err=None):
    """Print the figures; returns the exit status, non-zero when a figure is missing."""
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
    return status


# DRIFT AFTER LOCK
DRIFT_CORNERS = ("tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735")
DRIFT_RATIOS = (4, 8)
SUPPLIES = (0.665, 0.735)
TEMPERATURES = (-40, 125)
# steps between the ends, where a corner's far end loses lock
INNER_TEMPERATURES = (25, 75)


def drift_moves(info):
    """Supply and temperature pairs that a loop calibrated at this corner is moved to."""
    if info["temp"] == 25:
        return [(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
    temp_other = TEMPERATURES[0] if info["temp"] > 25 else TEMPERATURES[1]
    vdd_other = SUPPLIES[1] if info["vdd"] < 0.7 else SUPPLIES[0]
    moves = [(temp_other, info["vdd"]), (info["temp"], vdd_other), (temp_other, vdd_other)]
    if info["temp"] < 25:
        moves += [(temp, vdd_other) for temp in INNER_TEMPERATURES]
    return moves


def moved_header(corner, folder, temp, vdd):
    header, netlist = write_corner(corner, folder)
    lines = move_header(header, {".temp ": f".temp {temp}", ".param vdd=": f".param vdd={vdd}"})
    header.write_text("\n".join(lines) + "\n")
    return header, netlist


def drift_study(folder, workers=2):
    """Rows of the drift table: each corner's calibrated codes with the ring at moved supply and temperature."""
    folder = Path(folder)
    plans = []
    for corner in DRIFT_CORNERS:
        fit = model.Fit.from_json(ROOT / "tests" / "cases" / f"fit_{corner}.json")
        for ratio in DRIFT_RATIOS:
            band = model.calibrate(fit, ratio).band
            for temp, vdd in drift_moves(corners()[corner]):
                plans.append((corner, fit, ratio, band, temp, vdd))

    def tune(corner, band, temp, vdd, vctrl, name):
        run_folder = folder / name
        header, netlist = moved_header(corner, run_folder, temp, vdd)
        figures = Run(run_folder, header, netlist, top=False).simulate("vco_tune.sp", {"band": band,
                                                                                      "vctrl_v": vctrl}, name)
        if "f_ghz" not in figures or "f_p0_ghz" not in figures:
            raise SimError(f"{name}: vco_tune printed no f_ghz or f_p0_ghz")
        return ring_frequency(figures["f_ghz"], figures["f_p0_ghz"])[0] * 1e9

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = []
        for corner, fit, ratio, band, temp, vdd in plans:
            points = tuning_points(vdd)
            names = [f"{corner}_n{ratio}_{temp}C_{vdd}_{k}" for k in range(len(points))]
            futures.append([pool.submit(tune, corner, band, temp, vdd, v, n) for v, n in zip(points, names)])
        curves = [[f.result() for f in row] for row in futures]

    rows = []
    for (corner, fit, ratio, band, temp, vdd), freqs in zip(plans, curves):
        result = model.drift(fit, ratio, tuning_points(vdd), freqs, vdd)
        rows.append({"corner": corner, "ratio": ratio, "temp": temp, "vdd": vdd, **result})

    # one transistor point against the model's prediction, at ss with both moved
    def both_moved(row):
        info = corners()[row["corner"]]
        return row["temp"] != info["temp"] and row["vdd"] != info["vdd"]

    check = next(row for row in rows if row["corner"].startswith("ss") and row["ratio"] == 8 and both_moved(row))
    if check["vctrl_after"] is None:
        raise BlocksError("the ss check point has no predicted lock voltage")
    measured = tune(check["corner"], check["band"], check["temp"], check["vdd"], round(check["vctrl_after"], 4),
                    "ss_check")
    return rows, check, measured


def drift_note(rows, check, measured, command):
    lines = [
        "# Drift after lock",
        "",
        "A calibrated loop keeps its band and pump code while the supply and temperature move. We hold the "
        "codes that calibration chose at each corner and move the ring to the other end of the "
        "supply and temperature ranges, one at a time and together. The ring is rerun on transistors "
        "(benches/vco_tune.sp, schematic) in the chosen band at the moved conditions, and the model finds "
        "the control voltage that holds the locked frequency and the loop response there with the held code.",
        "",
        "| Calibrated at | N | Band | Code | Moved to | vctrl before (V) | vctrl after (V) | Window (V) "
        "| In window | fc (MHz) | Phase margin (deg) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        after = "none" if row["vctrl_after"] is None else f"{row['vctrl_after']:.3f}"
        before = "none" if row["vctrl_before"] is None else f"{row['vctrl_before']:.3f}"
        fc = f"{row['fc'] / 1e6:.2f}" if "fc" in row else "n/a"
        pm = f"{row['pm']:.1f}" if "pm" in row else "n/a"
        inside = "yes" if row["in_window"] else "no"
        lines.append(f"| {row['corner']} | {row['ratio']} | {row['band']} | {row['code']} | "
                     f"{row['temp']} C, {row['vdd']:.3f} V | {before} | {after} | "
                     f"{row['low']:.3f} to {row['high']:.3f} | {inside} | {fc} | {pm} |")
    error = 100 * (measured / (check["ratio"] * model.FREF) - 1)
    lines += [
        "",
        "Where vctrl after reads none, the band cannot reach the locked frequency inside the control window at "
        "the moved conditions, so vctrl rails and the lock detector reports loss of lock. The unity-gain "
        "frequency and phase margin are those of the held code with the moved ring's slope, and no new trim.",
        "",
        f"The transistor check point is {check['corner']} at ratio {check['ratio']}, moved to "
        f"{check['temp']} C and {check['vdd']:.3f} V. The ring run at the predicted "
        f"{check['vctrl_after']:.4f} V gives {measured / 1e9:.4f} GHz against "
        f"{check['ratio'] * model.FREF / 1e9:.1f} GHz ({error:+.2f}%).",
        "",
        f"Generated by `make drift` ({command}) from the fits in tests/cases. "
        "The table comes from the model with ring runs on the schematic.",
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
            rows, check, measured = drift_study(Path(args.dir).resolve(), args.workers)
        except (SimError, BlocksError, model.ModelError) as failure:
            print(f"drift study failed: {failure}", file=sys.stderr)
            return 1
        Path(args.drift).write_text(drift_note(rows, check, measured,
                                               f"python3 -m edeclk.blocks --drift {args.drift}"))
        return 0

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
    try:
        fit, estimates, noise_failure = characterise_with_noise(folder, header, netlist, vdd, corner,
                                                                args.workers, command)
    except (SimError, BlocksError, model.ModelError) as failure:
        print(f"blocks bench failed: {failure}", file=sys.stderr)
        return 1
    if args.fit:
        fit.to_json(args.fit)
    figures, problems = all_figures(fit)
    if noise_failure is None:
        figures.update(estimates)
    else:
        problems.append(f"noise estimate: {noise_failure}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["blocks_cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    figures["blocks_wall_s"] = time.time() - started
    return report(figures, problems)


if __name__ == "__main__":
    sys.exit(main())
