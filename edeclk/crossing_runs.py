import dataclasses
import json
import math
import resource
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from edeclk import blocks, measure, model, phases, provenance, pump
from edeclk.crossing_checks import PFD_STEP_PS, fit_figures
from edeclk.crossing_conditions import (CrossingError, committed_fit, crossing_params, head_commit, number,
                                        write_crossing)
from edeclk.spice import ROOT, Run, SimError, bench_corner, corners, simulate_or_refine

PFD_PHASES = {"pfd zero": 0, "pfd lead": -PFD_STEP_PS, "pfd lag": PFD_STEP_PS}
FAILURES = (SimError, blocks.BlocksError, model.ModelError, measure.MeasureError, pump.PumpError)


# PFD
def pfd_gain(lead, lag):
    """Net UP width against the phase at the pins, between a lagging and a leading fb edge."""
    try:
        return blocks.pfd_gain(lead, lag)
    except blocks.BlocksError as failure:
        raise CrossingError(str(failure))


def pfd_figures(runs):
    """The PFD's figures from its transfer runs at zero phase and with fb early and late."""
    missing = [name for name in PFD_PHASES if name not in runs]
    if missing:
        raise CrossingError(f"no PFD run {', '.join(missing)}")
    for name, run in runs.items():
        for key in ("phase_pin_ps", "reset_pulse_ps", "net_width_ps", "pulse_swing_pct", "skew_ps"):
            number(run.get(key), f"the {name} run's {key}")
    zero, lead, lag = (runs[name] for name in PFD_PHASES)
    return {"pfd_overlap_ps": zero["reset_pulse_ps"],
            "pfd_overlap_lead_ps": lead["reset_pulse_ps"], "pfd_overlap_lag_ps": lag["reset_pulse_ps"],
            "pfd_lead_net_ps": lead["net_width_ps"], "pfd_lag_net_ps": lag["net_width_ps"],
            "pfd_gain": pfd_gain(lead, lag),
            "pfd_swing_pct": min(run["pulse_swing_pct"] for run in runs.values()),
            "pfd_skew_ps": max(abs(run["skew_ps"]) for run in runs.values())}


def pfd_jobs(folder, header, netlist):
    """The PFD's transfer runs as jobs, one folder each."""
    def job(name, phase):
        folder_name = name.replace(" ", "_")
        return lambda: Run(Path(folder) / folder_name, header, netlist, top=False).simulate(
            "pfd_transfer.sp", {"phase_ps": phase, "load_fins": blocks.PFD_LOAD_FINS}, folder_name)
    return {name: job(name, phase) for name, phase in PFD_PHASES.items()}


def pfd_runs(folder, header, netlist, workers):
    """The PFD's figures and the runs that failed."""
    done, failures = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in pfd_jobs(folder, header, netlist).items()}
        for name, future in futures.items():
            try:
                done[name] = future.result()
            except FAILURES as failure:
                failures[name] = f"{type(failure).__name__}: {failure}"
    if failures:
        return {}, failures
    try:
        return pfd_figures(done), {}
    except CrossingError as failure:
        return {}, {"pfd": str(failure)}


# PUMP AND PHASES
def pump_nominal(folder, header, netlist, vdd, codes):
    """One nominal static phase run over the pump bench's levels and codes."""
    bench = pump.SeedBench(folder, header, netlist, vdd, codes)
    cases, leaks, _ = bench.static("static", bench.nominal())
    top = pump.worst(cases)
    return {"static_phase_ps": abs(top.phase_s) * 1e12, "static_level_v": top.level, "static_code": top.code,
            "filter_leak_na": max(leaks, key=abs) * 1e9}


def phases_nominal(folder, header, netlist, vdd, fit):
    """The phases bench's nominal tuning, in the band that calibration at N = 8 chooses on the crossing's fit."""
    band = model.calibrate(fit, phases.RATIO).band
    vctrl = fit.vctrl_for(band, phases.F_TARGET)
    if vctrl is None:
        raise model.ModelError(f"band {band} does not reach {phases.F_TARGET / 1e9} GHz in the window")
    points = [(v, fit.freq(band, v)) for v in (vctrl - 0.01, vctrl + 0.01)]
    return phases.PhasesBench(folder, header, netlist, vdd, band).tune(points)


# CHECKS THE CHARACTERISATION LEAVES OUT
def extra_checks(folder, header, netlist, vdd, fit, workers):
    """The short benches that the blocks characterisation does not run, and the runs that failed."""
    folder = Path(folder)
    figures, failures = {}, {}

    def simulate(deck, bench_params, name):
        return Run(folder / name, header, netlist, top=False).simulate(deck, bench_params, name)

    jobs = {
        "refbuf": lambda: simulate("refbuf_edges.sp", {}, "refbuf"),
        "bias op": lambda: simulate("cp_bias_op.sp", {}, "bias_op"),
        "pump": lambda: pump_nominal(folder / "pump", header, netlist, vdd, pump.CODES),
    }
    jobs.update(pfd_jobs(folder, header, netlist))
    if fit is not None:
        f_top = fit.freq(0, fit.window[1])
        figures["f_top_ghz"] = f_top / 1e9
        for ratio in (min(model.RATIOS), max(model.RATIOS)):
            jobs[f"divider {ratio}"] = (lambda ratio=ratio: simulate(
                "div_ratio.sp", {"ratio": ratio - 4, "fin_ghz": f"{f_top / 1e9:.4f}"}, f"divider_top_n{ratio}"))
        jobs["phases"] = lambda: phases_nominal(folder / "phases", header, netlist, vdd, fit)

    done = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        for name, future in futures.items():
            try:
                done[name] = future.result()
            except FAILURES + (CrossingError, KeyError) as failure:
                failures[name] = f"{type(failure).__name__}: {failure}"

    def take(job, names):
        for key, name in names.items():
            value = done.get(job, {}).get(name)
            if value is not None:
                figures[key] = value

    take("refbuf", {"ref_rise_ps": "ref_rise_ps", "ref_fall_ps": "ref_fall_ps", "refbuf_delay_ps": "delay_rise_ps"})
    take("bias op", {"iunit_op_ua": "iunit_n_ua", "start_mv": "start_mv"})
    take("pump", {"static_phase_nominal_ps": "static_phase_ps", "static_level_v": "static_level_v",
                  "static_code": "static_code", "filter_leak_na": "filter_leak_na"})
    if all(name in done for name in PFD_PHASES):
        try:
            figures.update(pfd_figures({name: done[name] for name in PFD_PHASES}))
        except CrossingError as failure:
            failures["pfd"] = str(failure)
    for ratio in (min(model.RATIOS), max(model.RATIOS)):
        run = done.get(f"divider {ratio}")
        if run is not None:
            figures[f"div_error_top_n{ratio}"] = max(abs(run["div_ratio"] - ratio), run["period_error_max"])
    if "phases" in done:
        vctrl, nominal, _ = done["phases"]
        figures["quadrature_nominal_ps"] = float(np.max(np.abs(nominal["quadrature"]))) * 1e12
        figures["phases_vctrl_v"] = vctrl

    return figures, failures


def window_legs(folder, header, netlist, vdd, fit, workers):
    """UP against DN at the typical N = 8 code at both ends of the control window, in percent of DN."""
    code = model.calibrate(fit, max(model.RATIOS)).code
    params = {"code": code, "vctrl_v": vdd / 2, "bottom_v": model.WINDOW_MARGIN, "top_v": vdd - model.WINDOW_MARGIN}
    figures, _ = simulate_or_refine(Run(Path(folder) / "legs_window", header, netlist, top=False), "cp_legs.sp",
                                    params, "legs_window", blocks.LEG_STEP, blocks.LEG_FINE_STEP)
    return {f"pump_mismatch_{end}_pct": 100 * (figures[f"iup_{end}_ua"] - figures[f"idn_{end}_ua"])
            / figures[f"idn_{end}_ua"] for end in ("bottom", "top")}


# CHARACTERISATION
OP_FAILED = ("transient op failed", "operating point could not be simulated")
# the line of vco_tune.sp above which a repeated run's node settings go
TUNE_ANCHOR = ".option method=trap"
# A stalled run of these decks is repeated once with its largest step cut, as the loop bench repeats its preset.
FINE_STEPS = {
    "lpf_preset.sp": ("tran 20p 1520n 0 1n", "tran 20p 1520n 0 0.2n"),
    "bias_start.sp": ("tran 20p 1u 0 100p uic", "tran 20p 1u 0 20p uic"),
    "vco_startup.sp": (".tran 1p 8n 0 4p", ".tran 1p 8n 0 1p"),
}


def op_failed(run, name):
    """Whether the run's log shows a failed operating point, in which case the log is kept as NAME_op.log."""
    log = run.folder / f"{name}.log"
    if not log.exists() or not any(mark in log.read_text(errors="replace").lower() for mark in OP_FAILED):
        return False
    log.rename(run.folder / f"{name}_op.log")
    return True


def tune_nodeset(vctrl, vtrack):
    return f".nodeset v(vctrl)={vctrl:.6g} v(vtrack)={vtrack:.6g}\n"


def tune_job(folder, header, netlist, vdd, band, vctrl, name):
    """One vco_tune.sp point, repeated with vctrl and vtrack set ahead of the operating point if its own fails.

    With the ring's rails at zero and the tracking path in reset, the operating point at ss, -40 C and 0.665 V
    diverged at vctrl 0.3767 V in every band and at 0.2442 V in bands 4, 5 and 7, so the repeat sets vctrl to its
    source and vtrack to vdd/2. The circuit and deck are unchanged, and vtrack still settles at the reset
    divider's own level.
    """
    params = {"band": band, "vctrl_v": vctrl}

    def run():
        simulation = Run(folder, header, netlist, top=False)
        try:
            return simulation.simulate("vco_tune.sp", params, name)
        except SimError:
            if not op_failed(simulation, name):
                raise
        text = (ROOT / "benches" / "vco_tune.sp").read_text()
        if text.count(TUNE_ANCHOR) != 1:
            raise SimError(f"vco_tune.sp holds the line '{TUNE_ANCHOR}' other than once, so no nodeset can go in")
        deck = simulation.folder / "vco_tune_nodeset.sp"
        deck.write_text(text.replace(TUNE_ANCHOR, tune_nodeset(vctrl, vdd / 2) + TUNE_ANCHOR))
        figures = simulation.simulate(deck, params, name)
        figures["nodeset"] = 1.0
        return figures
    return run


def refined_job(folder, header, netlist, deck, params, name):
    def run():
        figures, fine = simulate_or_refine(Run(folder, header, netlist, top=False), deck, params, name,
                                           *FINE_STEPS[deck])
        figures["fine_step"] = float(fine)
        return figures
    return run


def characterisation_jobs(folder, header, netlist, vdd):
    """The blocks bench's runs at a crossing, each with the repeat that mends its own kind of stall."""
    folder = Path(folder)
    points = blocks.tuning_points(vdd)
    mid = points[len(points) // 2]
    jobs = blocks.block_runs(folder, header, netlist, vdd, range(model.BANDS), True)
    for band in range(model.BANDS):
        for k, vctrl in enumerate(points):
            name = f"tune_b{band}_{k}"
            jobs[("tune", band, k)] = tune_job(folder / name, header, netlist, vdd, band, vctrl, name)
    jobs[("preset",)] = refined_job(folder / "preset", header, netlist, "lpf_preset.sp", {}, "preset")
    jobs[("bias",)] = refined_job(folder / "bias", header, netlist, "bias_start.sp", {}, "bias")
    for band in blocks.START_BANDS:
        for latched in (0, 1):
            name = f"start_b{band}_{'latched' if latched else 'ramp'}"
            jobs[("start", band, latched)] = refined_job(folder / name, header, netlist, "vco_startup.sp",
                                                         {"band": band, "vctrl_v": mid, "latched": latched}, name)
    return jobs


def run_each(jobs, workers):
    """Every job on a few workers, each apart: the results and the failures, both by key."""
    done, failures = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {key: pool.submit(job) for key, job in jobs.items()}
        for key, future in futures.items():
            try:
                done[key] = future.result()
            except FAILURES + (KeyError,) as failure:
                failures[key] = f"{type(failure).__name__}: {failure}"
    return done, failures


def run_name(key):
    return " ".join(str(part) for part in key)


def printed(run, name):
    figure = run.get(name)
    if figure is None or not math.isfinite(figure):
        raise CrossingError(f"the run printed no {name}")
    return figure


def block_figures(raw, vdd):
    """Each block's own figures from its runs, whatever became of the others', and the blocks that failed."""
    figures, failures = {}, {}

    def block(name, keys, make):
        missing = [key for key in keys if key not in raw]
        if missing:
            failures[name] = f"no figures, because {', '.join(run_name(key) for key in missing)} failed"
            return
        try:
            figures.update(make())
        except (CrossingError, blocks.BlocksError, model.ModelError) as failure:
            failures[name] = str(failure)

    def bias():
        return {"bias_start_ns": printed(raw[("bias",)], "bias_start_ns"),
                "iunit_bias_ua": printed(raw[("bias",)], "iunit_ua")}

    legs = [("leg", leg) for leg in range(blocks.LEGS)]

    def pump_legs():
        up = [printed(raw[key], "iup_ua") for key in legs]
        down = [printed(raw[key], "idn_ua") for key in legs]
        return {"leg_unit_ua": up[0], "leg_mismatch_pct": max(100 * abs(u - d) / u for u, d in zip(up, down))}

    def preset():
        settle, _, _ = blocks.preset_settling(raw[("preset",)])
        return {"preset_settle_ns": settle * 1e9, "preset_offset_mv": printed(raw[("preset",)], "preset_offset_mv"),
                "gain_step_up_mv": printed(raw[("preset",)], "gain_step_up_v") * 1e3,
                "gain_step_dn_mv": printed(raw[("preset",)], "gain_step_dn_v") * 1e3}

    starts = [("start", band, latched) for band in blocks.START_BANDS for latched in (0, 1)]

    def start():
        return {"startup_failures": sum(printed(raw[key], "oscillating") != 1 for key in starts),
                "start_ns_max": max(raw[key].get("start_ns", math.inf) for key in starts)}

    tunes = [key for key in raw if key[0] == "tune"]
    tune_keys = [("tune", band, k) for band in range(model.BANDS) for k in range(blocks.TUNING_POINTS)]

    def swing():
        return {"swing_ck0_min": min(printed(raw[key], "swing_ck0_v") for key in tune_keys) / vdd,
                "tuning_nodesets": float(sum(raw[key].get("nodeset", 0) for key in tunes))}

    block("cp_bias", [("bias",)], bias)
    block("cp legs", legs, pump_legs)
    block("lpf", [("preset",)], preset)
    block("vco start-up", starts, start)
    block("phase_buf swing", tune_keys, swing)
    block("div", [("divider",)], lambda: {"div_ratio_3g2": printed(raw[("divider",)], "div_ratio")})
    return figures, failures


def run_crossing(crossing, top, workers, commit=None):
    """Every block's bench at one crossing, each run apart, then the checks that the characterisation leaves out.

    commit names the code that runs, which a process reads once as it starts, since later commits do not reach it.
    """
    wall, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    commit = commit or head_commit()
    folder, header, netlist = write_crossing(crossing, Path(top) / crossing.name)
    base, params = crossing_params(crossing)
    vdd = crossing.vdd

    # BLOCK RUNS
    sources = provenance.stamp(blocks.FIT_DECKS)
    raw, run_failures = run_each(characterisation_jobs(folder, header, netlist, vdd), workers)
    (folder / "runs.json").write_text(json.dumps([[list(key), run] for key, run in raw.items()]) + "\n")
    failures = {run_name(key): text for key, text in run_failures.items()}
    figures, block_failures = block_figures(raw, vdd)
    failures.update(block_failures)

    # FITTED BLOCKS
    fit = None
    if run_failures:
        failures["fit"] = "no fit, because a run it needs failed, so the ring's and the loop model's rows are empty"
    else:
        try:
            fit = blocks.assemble(raw, range(model.BANDS), vdd, base, netlist, "python3 -m edeclk.crossings", True,
                                  sources)
        except FAILURES as failure:
            failures["fit"] = f"{type(failure).__name__}: {failure}"
    if fit is not None:
        r_ohm, c1_f, c2_f = blocks.filter_values(Path(netlist).read_text())
        fit = dataclasses.replace(fit, corner=crossing.name, temp=float(crossing.temp),
                                  r_ohm=r_ohm * params["res_scale"], c1_f=c1_f * params["cap_scale"],
                                  c2_f=c2_f * params["cap_scale"])
        fit.to_json(folder / "fit.json")
        fitted, problems = fit_figures(fit)
        figures.update(fitted)
        if problems:
            failures["loop model"] = "; ".join(problems)

    # OUTSIDE THE CHARACTERISATION
    extra, extra_failures = extra_checks(folder, header, netlist, vdd, fit, workers)
    figures.update(extra)
    failures.update(extra_failures)
    if fit is not None:
        try:
            figures.update(window_legs(folder, header, netlist, vdd, fit, workers))
        except FAILURES + (KeyError,) as failure:
            failures["window legs"] = f"{type(failure).__name__}: {failure}"

    return {"crossing": dataclasses.asdict(crossing), "base": base, "params": params, "commit": commit,
            "figures": {key: float(value) for key, value in figures.items()}, "failures": failures,
            "wall_s": round(time.monotonic() - wall, 1),
            "cpu_s": round(resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, 1)}


def run_pfd_crossing(crossing, top, workers):
    """The PFD's transfer runs alone at one condition."""
    wall, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    folder, header, netlist = write_crossing(crossing, Path(top) / crossing.name)
    base, params = crossing_params(crossing)
    figures, failures = pfd_runs(folder, header, netlist, workers)
    return {"crossing": dataclasses.asdict(crossing), "base": base, "params": params, "pfd_only": True,
            "figures": {key: float(value) for key, value in figures.items()}, "failures": failures,
            "wall_s": round(time.monotonic() - wall, 1),
            "cpu_s": round(resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, 1)}


def pump_seeds(crossing, top, workers):
    """The pump bench's 30 mismatch seeds at one crossing, at the pump bench's own codes."""
    wall = time.monotonic()
    folder, header, netlist = write_crossing(crossing, Path(top) / crossing.name / "pump_seeds", pump.CELLS)
    results = pump.run_seeds(folder, header, netlist, crossing.vdd, pump.CODES, pump.SEEDS, workers)
    figures = pump.figures_of(results, pump.CODES)
    figures["wall_s"] = round(time.monotonic() - wall, 1)
    return figures


def run_corner(name, top, workers):
    """A signed-off corner for reference: its committed fit, and the short benches beside it run again."""
    wall, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    info = corners()[name]
    _, folder, header, netlist, vdd = bench_corner(name, Path(top) / name)
    fit = model.Fit.from_json(committed_fit(name))
    figures, problems = fit_figures(fit)
    failures = {"loop model": "; ".join(problems)} if problems else {}
    extra, extra_failures = extra_checks(folder, header, netlist, vdd, fit, workers)
    figures.update(extra)
    failures.update(extra_failures)
    try:
        figures.update(window_legs(folder, header, netlist, vdd, fit, workers))
    except FAILURES + (KeyError,) as failure:
        failures["window legs"] = f"{type(failure).__name__}: {failure}"
    crossing = {"name": name, "process": info["process"], "vdd": info["vdd"], "temp": info["temp"],
                "passives": "own"}
    return {"crossing": crossing, "base": name, "params": info["params"], "corner": True,
            "figures": {key: float(value) for key, value in figures.items()}, "failures": failures,
            "wall_s": round(time.monotonic() - wall, 1),
            "cpu_s": round(resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, 1)}
