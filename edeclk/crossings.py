import argparse
import dataclasses
import json
import math
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from edeclk import blocks, measure, model, phases, pump
from edeclk.spice import ROOT, Run, SimError, bench_corner, corners, leaf_cells, move_header

PASSIVES = ("res_scale", "cap_scale")
CORNER_PARAMS = ("res_scale", "cap_scale", "vt_sigma", "wire_cap")
PFD_STEP_PS = 10
PFD_PHASES = {"pfd zero": 0, "pfd lead": -PFD_STEP_PS, "pfd lag": PFD_STEP_PS}
SPARE_COUNTS = 2
REACH_PCT = 27
FAILURES = (SimError, blocks.BlocksError, model.ModelError, measure.MeasureError, pump.PumpError)


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str           # own (the process corner's), fast (lowest) or slow (highest)


CROSSINGS = (
    Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own"),
    Crossing("ss_n40C_0v735", "ss", 0.735, -40, "own"),
    Crossing("ff_125C_0v665", "ff", 0.665, 125, "own"),
    Crossing("ss_125C_0v665_fast_passives", "ss", 0.665, 125, "fast"),
    Crossing("ff_n40C_0v735_slow_passives", "ff", 0.735, -40, "slow"),
)

# The reset delay is starved from the pump's bias, whose current rises with temperature and falls with the
# bias resistor, so each case takes the passive spread that moves the overlap further the way heat or cold does.
PFD_CROSSINGS = (
    Crossing("tt_n40C_0v70_slow_passives", "tt", 0.70, -40, "slow"),
    Crossing("tt_125C_0v70_fast_passives", "tt", 0.70, 125, "fast"),
    Crossing("ff_125C_0v735", "ff", 0.735, 125, "own"),
)


# HEADER
def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{what} = {value!r} is not a finite number")
    return float(value)


def base_corner(process, table):
    found = [name for name, corner in table.items() if corner.get("process") == process]
    if len(found) != 1:
        raise CrossingError(f"process {process!r} has {len(found)} corners, so no crossing can take its parameters")
    return found[0]


def span(table, key):
    values = [number(corner.get(key), f"{name} {key}") for name, corner in table.items()]
    return min(values), max(values)


def crossing_params(crossing, table=None):
    """The process corner a crossing starts from, and the parameters it runs with."""
    table = corners() if table is None else table
    base = base_corner(crossing.process, table)
    for key, value in (("vdd", crossing.vdd), ("temp", crossing.temp)):
        low, high = span(table, key)
        if not low <= number(value, f"{crossing.name} {key}") <= high:
            raise CrossingError(f"{crossing.name}: {key} {value} lies outside the corners' {low} to {high}")
    params = {}
    for key in CORNER_PARAMS:
        value = number(table[base].get("params", {}).get(key), f"{base} {key}")
        if value <= 0:
            raise CrossingError(f"{base} {key} = {value} is not positive")
        params[key] = value
    if crossing.passives != "own":
        pick = {"fast": min, "slow": max}.get(crossing.passives)
        if pick is None:
            raise CrossingError(f"{crossing.name}: passives {crossing.passives!r} is not own, fast or slow")
        for key in PASSIVES:
            params[key] = pick(number(corner.get("params", {}).get(key), f"{name} {key}")
                               for name, corner in table.items())
    return base, params


def write_crossing(crossing, folder, cells=None):
    """Header and netlist of a crossing, written as bench_corner writes its process corner and then moved."""
    base, params = crossing_params(crossing)
    _, folder, header, netlist, _ = bench_corner(base, folder, cells)
    moved = {".temp ": f".temp {crossing.temp:g}", ".param vdd=": f".param vdd={crossing.vdd:g}"}
    moved.update({f".param {key}=": f".param {key}={value:g}" for key, value in params.items()})
    try:
        lines = move_header(header, moved)
    except SimError as failure:
        raise CrossingError(f"{crossing.name}: the {base} header: {failure}")
    for line in lines:
        if line.startswith(".include") and line.endswith(".pm") and not Path(line.split()[1]).exists():
            raise CrossingError(f"{crossing.name}: no model file {line.split()[1]}")
    lines[0] = f"* {crossing.name}, moved from {base}"
    header.write_text("\n".join(lines) + "\n")
    return folder, header, netlist


# RUNS
def band_counts(fit):
    """32-cycle band search counts of the bank's ends at the preset level: band 0 at N = 8, band 15 at N = 4."""
    level = fit.preset_level_v
    fast = model.count(fit, max(model.RATIOS), 0, level, model.SEARCH_COUNT)
    slow = model.count(fit, min(model.RATIOS), model.BANDS - 1, level, model.SEARCH_COUNT)
    return fast - model.SEARCH_COUNT, model.SEARCH_COUNT - slow


def least_reach(fit, bands=None):
    """Least reach of the bands (every band unless given) from vdd/2 to either end of the window, in percent."""
    low, high = fit.window
    reach = []
    for band in range(model.BANDS) if bands is None else bands:
        middle = fit.freq(band, fit.vdd / 2)
        reach += [100 * (fit.freq(band, high) / middle - 1), 100 * (1 - fit.freq(band, low) / middle)]
    return min(reach)


def fit_figures(fit):
    """Every figure that the fitted blocks give, the loop model's rows among them, and the model's problems."""
    rows, problems = blocks.all_figures(fit)
    figures = {key: value for key, value in rows.items() if value is not None}
    figures["band0_spare_counts"], figures["band15_spare_counts"] = band_counts(fit)
    figures["f_band0_preset_ghz"] = fit.freq(0, fit.preset_level_v) / 1e9
    figures["f_band15_preset_ghz"] = fit.freq(model.BANDS - 1, fit.preset_level_v) / 1e9
    figures["least_reach_pct"] = least_reach(fit)
    searchable = sorted({band for ratio in model.RATIOS for band in model.searchable_bands(fit, ratio)})
    if searchable:
        figures["least_reach_searchable_pct"] = least_reach(fit, searchable)
    if "iunit_bias_ua" in fit.extra:
        figures["iunit_bias_ua"] = fit.extra["iunit_bias_ua"]
    figures["leg_unit_ua"] = fit.leg_up_a[0] * 1e6
    figures["leg_mismatch_pct"] = max(100 * abs(up - dn) / up for up, dn in zip(fit.leg_up_a, fit.leg_dn_a))
    figures["preset_settle_ns"] = fit.preset_settle_s * 1e9
    figures["preset_offset_mv"] = (fit.preset_level_v - fit.vdd / 2) * 1e3
    figures["gain_step_up_mv"] = fit.gain_step_up_v * 1e3
    figures["gain_step_dn_mv"] = fit.gain_step_dn_v * 1e3
    figures["reset_pulse_ps"] = fit.pfd_overlap_s * 1e12
    # the same cycle count as model.relock's open-loop sequence, so that the closing time can be read apart
    open_cycles = (model.RELOCK_WAIT + model.SEARCH_STEPS * (model.SEARCH_WAIT + model.SEARCH_COUNT)
                   + 2 * (model.GAIN_WAIT + model.GAIN_COUNT) + model.TRIM_CYCLES + model.PRESET_WAIT)
    figures["relock_open_us"] = open_cycles * model.T_REF * 1e6
    cal = model.calibrate(fit, max(model.RATIOS))
    if not cal.cal_fail:
        target = max(model.RATIOS) * model.FREF
        figures["relock_level_error_pct"] = 100 * (fit.freq(cal.band, cal.preset_level_v) / target - 1)
    return figures, problems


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
    figures = Run(Path(folder) / "legs_window", header, netlist, top=False).simulate("cp_legs.sp", params,
                                                                                     "legs_window")
    return {f"pump_mismatch_{end}_pct": 100 * (figures[f"iup_{end}_ua"] - figures[f"idn_{end}_ua"])
            / figures[f"idn_{end}_ua"] for end in ("bottom", "top")}


def run_crossing(crossing, top, workers):
    """Every block's bench at one crossing: the blocks characterisation, then the checks it leaves out."""
    wall, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    folder, header, netlist = write_crossing(crossing, Path(top) / crossing.name)
    base, params = crossing_params(crossing)
    vdd = crossing.vdd
    figures, failures = {}, {}

    # BLOCKS CHARACTERISATION
    raw = {}
    try:
        fit = blocks.characterise(folder, header, netlist, vdd, base, workers, "python3 -m edeclk.crossings",
                                  results=raw)
    except FAILURES as failure:
        failures["characterisation"] = str(failure)
        fit = None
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
        figures["div_ratio_3g2"] = raw[("divider",)]["div_ratio"]
        figures["start_ns_max"] = max(raw[("start", band, latched)].get("start_ns", math.inf)
                                      for band in blocks.START_BANDS for latched in (0, 1))
        tunes = [value for key, value in raw.items() if key[0] == "tune"]
        figures["swing_ck0_min"] = min(run["swing_ck0_v"] for run in tunes) / vdd

    extra, extra_failures = extra_checks(folder, header, netlist, vdd, fit, workers)
    figures.update(extra)
    failures.update(extra_failures)
    if fit is not None:
        try:
            figures.update(window_legs(folder, header, netlist, vdd, fit, workers))
        except FAILURES + (KeyError,) as failure:
            failures["window legs"] = f"{type(failure).__name__}: {failure}"

    return {"crossing": dataclasses.asdict(crossing), "base": base, "params": params,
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


def committed_fit(corner):
    return ROOT / "tests" / "cases" / f"fit_{corner}.json"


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


# CHECKS
@dataclass(frozen=True)
class Check:
    block: str
    what: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    digits: int = 3
    optional: bool = False      # run at some crossings only


CHECKS = (
    Check("refbuf", "reference rise time, 10 to 90%", "ref_rise_ps", "ps", high=20),
    Check("refbuf", "reference fall time, 90 to 10%", "ref_fall_ps", "ps", high=20),
    Check("cp_bias", "start-up from a supply ramp", "bias_start_ns", "ns", high=2000),
    Check("cp_bias", "unit current after start-up", "iunit_bias_ua", "µA", low=0.5),
    Check("cp", "UP current of the 1-unit leg", "leg_unit_ua", "µA"),
    Check("cp", "largest UP to DN mismatch of a leg at vdd/2", "leg_mismatch_pct", "%"),
    Check("cp", "nominal static phase over the window and codes", "static_phase_nominal_ps", "ps", high=25),
    Check("cp", "UP against DN at the N = 8 code, window bottom", "pump_mismatch_bottom_pct", "%"),
    Check("cp", "UP against DN at the N = 8 code, window top", "pump_mismatch_top_pct", "%"),
    Check("cp", "static phase over 30 mismatch seeds", "static_phase_seeds_ps", "ps", high=25, optional=True),
    Check("cp", "unit current over 30 seeds, least", "unit_current_min_ua", "µA", optional=True),
    Check("cp", "filter leakage, pump idle", "filter_leak_na", "nA"),
    Check("lpf", "preset settling to 1 mV", "preset_settle_ns", "ns"),
    Check("lpf", "preset level above vdd/2", "preset_offset_mv", "mV"),
    Check("lpf", "gain step up", "gain_step_up_mv", "mV"),
    Check("lpf", "gain step down", "gain_step_dn_mv", "mV"),
    Check("vco", "ring start-up failures (bands 0 and 15)", "startup_failures", "", high=0, digits=0),
    Check("vco", "slowest start to the first ck0 edge", "start_ns_max", "ns"),
    Check("vco", "band 0 counts to spare at N = 8", "band0_spare_counts", "", low=SPARE_COUNTS, digits=0),
    Check("vco", "band 15 counts to spare at N = 4", "band15_spare_counts", "", low=SPARE_COUNTS, digits=0),
    Check("vco", "band 0 at the preset level", "f_band0_preset_ghz", "GHz"),
    Check("vco", "band 15 at the preset level", "f_band15_preset_ghz", "GHz"),
    Check("vco", "least reach from vdd/2, bands that search can choose", "least_reach_searchable_pct", "%",
          low=REACH_PCT),
    Check("vco", "least reach from vdd/2, every band", "least_reach_pct", "%"),
    Check("vco", "range, lowest frequency", "f_low_ghz", "GHz", high=1.6),
    Check("vco", "range, highest frequency", "f_high_ghz", "GHz", low=3.2),
    Check("vco", "least band overlap", "band_overlap_pct", "%", low=10),
    Check("phase_buf", "least ck0 swing, share of vdd", "swing_ck0_min", "", low=0.9),
    Check("phase_buf", "nominal quadrature error at 3.2 GHz", "quadrature_nominal_ps", "ps", high=6),
    Check("div", "ratio 8 at 3.2 GHz", "div_ratio_3g2", "", low=7.99, high=8.01),
    Check("div", "count error at N = 4, band 0 window top", "div_error_top_n4", "", high=0.01),
    Check("div", "count error at N = 8, band 0 window top", "div_error_top_n8", "", high=0.01),
    Check("loop model", "calibration cases that fail", "calibration_problems", "", high=0, digits=0),
    Check("loop model", "least bandwidth", "bw_min_mhz", "MHz", low=6.5),
    Check("loop model", "greatest bandwidth", "bw_max_mhz", "MHz", high=14),
    Check("loop model", "least phase margin", "pm_min_deg", "deg", low=55),
    Check("loop model", "relock from N = 6 to N = 8", "relock_us", "µs", high=3),
    Check("loop model", "relock, open-loop sequence before closing", "relock_open_us", "µs"),
    Check("loop model", "ring frequency error at the closing level, N = 8", "relock_level_error_pct", "%"),
    Check("loop model", "slow closed-loop pole at N = 8", "slow_pole_ns", "ns"),
)

# judged at every condition, the PFD-only ones among them, in a table of their own
PFD_CHECKS = (
    Check("pfd", "reset overlap at zero phase", "pfd_overlap_ps", "ps", low=25, high=45, digits=4),
    Check("pfd", f"shorter pulse, fb {PFD_STEP_PS} ps early", "pfd_overlap_lead_ps", "ps", digits=4),
    Check("pfd", f"shorter pulse, fb {PFD_STEP_PS} ps late", "pfd_overlap_lag_ps", "ps", digits=4),
    Check("pfd", f"net UP width, fb {PFD_STEP_PS} ps early", "pfd_lead_net_ps", "ps", digits=4),
    Check("pfd", f"net UP width, fb {PFD_STEP_PS} ps late", "pfd_lag_net_ps", "ps", digits=4),
    Check("pfd", f"net UP width per ps of phase over ±{PFD_STEP_PS} ps", "pfd_gain", "", low=1.0, high=1.2),
    Check("pfd", "least pulse swing, share of vdd", "pfd_swing_pct", "%", low=90, digits=4),
    Check("pfd", "largest UP to DN rise skew", "pfd_skew_ps", "ps", high=5, digits=2),
)


def judge(check, figures):
    """'pass', 'miss', 'not run' or 'not printed' for one check against one crossing's figures."""
    value = figures.get(check.figure)
    if value is None and check.optional:
        return "not run"
    if value is None or not math.isfinite(value):
        return "not printed"
    if check.low is not None and value < check.low:
        return "miss"
    if check.high is not None and value > check.high:
        return "miss"
    return "pass"


def close(check, figures, share=0.1):
    """Whether a passing figure lies within share of its limit's magnitude."""
    if judge(check, figures) != "pass":
        return False
    value = figures[check.figure]
    if check.low is not None and check.high is not None:
        return min(value - check.low, check.high - value) < share * (check.high - check.low)
    near_low = check.low is not None and check.low != 0 and value - check.low < share * abs(check.low)
    near_high = check.high is not None and check.high != 0 and check.high - value < share * abs(check.high)
    return near_low or near_high


def limit_text(check):
    unit = f" {check.unit}" if check.unit else ""
    if check.low is not None and check.high is not None:
        return f"{check.low:g} to {check.high:g}{unit}"
    if check.low is not None:
        return f"≥ {check.low:g}{unit}"
    if check.high == 0 and check.low is None:
        return "none"
    if check.high is not None:
        return f"≤ {check.high:g}{unit}"
    return "shown"


def cell(check, figures, corner=False):
    verdict = judge(check, figures)
    if verdict == "not run":
        return "not run"
    if verdict == "not printed":
        return "not rerun" if corner else "not printed"
    text = f"{figures[check.figure]:.{check.digits}g}" if check.digits else f"{figures[check.figure]:.0f}"
    return f"**{text}** miss" if verdict == "miss" else text


def miss_item(check, name, figures):
    """The misses list's line for one check at one crossing, or None where it passes or was not run."""
    verdict = judge(check, figures)
    if verdict not in ("miss", "not printed"):
        return None
    shown = "not printed" if verdict == "not printed" else f"{figures[check.figure]:.4g}"
    return f"{check.block} {check.figure} at {name} ({shown})"


def near_item(check, name, figures):
    if not close(check, figures):
        return None
    return f"{check.block} {check.figure} at {name} ({figures[check.figure]:.4g} against {limit_text(check)})"


def checks_of(result):
    return PFD_CHECKS if result.get("pfd_only") else CHECKS + PFD_CHECKS


def misses(results):
    found = []
    for result in results:
        if result.get("corner"):
            continue
        for check in checks_of(result):
            item = miss_item(check, result["crossing"]["name"], result["figures"])
            if item:
                found.append(item)
    return found


# NOTE
BASIS = {
    "ref_rise_ps": "function", "ref_fall_ps": "function",
    "bias_start_ns": "logic's start-up wait", "iunit_bias_ua": "function",
    "static_phase_nominal_ps": "static_phase row, nominal part", "static_phase_seeds_ps": "static_phase row",
    "startup_failures": "function",
    "band0_spare_counts": "plan", "band15_spare_counts": "plan", "least_reach_searchable_pct": "plan",
    "f_low_ghz": "range_low row", "f_high_ghz": "range_high row", "band_overlap_pct": "band_overlap row",
    "swing_ck0_min": "function", "quadrature_nominal_ps": "quadrature row, nominal part",
    "div_ratio_3g2": "function", "div_error_top_n4": "function", "div_error_top_n8": "function",
    "calibration_problems": "function", "bw_min_mhz": "bandwidth_low row", "bw_max_mhz": "bandwidth_high row",
    "pm_min_deg": "phase_margin row", "relock_us": "relock row",
}

BENCHES = [
    ("refbuf", "`benches/refbuf_edges.sp` into the PFD and the logic's clock pin"),
    ("pfd", f"`benches/pfd_transfer.sp` at 0 ps and with fb {PFD_STEP_PS} ps early and {PFD_STEP_PS} ps late"),
    ("cp_bias", "`benches/bias_start.sp` from a supply ramp, and `benches/cp_bias_op.sp` at its operating point"),
    ("cp", "`benches/cp_legs.sp` for each leg at vdd/2 and at both ends of the control window, and one nominal "
           "run of `benches/pump_static.sp` over the pump bench's three levels (0.2 V, vdd/2, vdd - 0.2 V) and "
           "its codes "
           + ", ".join(str(code) for code in pump.CODES[:-1]) + f" and {pump.CODES[-1]}"),
    ("lpf", "`benches/lpf_preset.sp`"),
    ("vco", "`benches/vco_tune.sp` in every band at seven points over the control window, and "
            "`benches/vco_startup.sp` in bands 0 and 15 from a supply ramp and from the latched pattern"),
    ("phase_buf", "`benches/phases_quad.sp` with mismatch off at 3.2 GHz, in the band that calibration chooses "
                  "at N = 8, tuned as the phases bench tunes it"),
    ("div", "`benches/div_ratio.sp` at N = 8 and 3.2 GHz, and at N = 4 and N = 8 clocked at band 0's frequency "
            "at the window top, the fastest the ring can run"),
    ("loop model", "the loop model fitted to those runs, for the bandwidth, phase margin and relock rows"),
]

# a cause for each kind of miss, printed under the results only where that miss occurs
CAUSES = {
    "relock_us": "Relock is the open-loop sequence before closing (band search, the two gain counts, trim and "
                 "preset) and then the closing. The closing is longest where the closing level that calibration "
                 "chooses leaves the ring far from its target, because C1 must first be charged by the summed "
                 "phase error, and the slow pole sets the rest. The open-loop sequence takes the logic's waits "
                 "as the model carries them when this note is written.",
    "static_phase_seeds_ps": "With the resistors at their low extreme the bias resistor raises the unit "
                             "current, so the pump's sources lose headroom at the ends of the control window and "
                             "the nominal UP to DN mismatch there grows (the window-end rows above). The seeds add "
                             "to it as they do at the corner. The pump or its bias must change to hold 25 ps here.",
}


SEEDS_NOTE = "The pump bench's 30 mismatch seeds"
NOT_AT_CROSSINGS = ("The jitter and spur estimates, the quadrature's 30 seeds, the lock and loop benches and the "
                    "doubled wire loads were not run at the crossings, and at the PFD-only conditions nothing "
                    "but the PFD ran.")
MISSES = "These checks miss or print nothing:"
NEAR = "These pass within 10% of their limit:"
STALE_OVERLAP_PS = 1.0


def commit_of_circuits():
    """The last commit that changed circuits/, and whether the checkout's circuits differ from it."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "circuits"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as failure:
        raise CrossingError(f"git cannot name the circuits' commit: {failure}")
    if not commit:
        raise CrossingError("git names no commit of circuits/")
    return commit, bool(changed)


def netlist_text(cells):
    """A run's netlist as write_corner writes it from the circuits now in the checkout."""
    return "".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in cells)


def stale_netlists(folder):
    """Netlists under a run folder that differ from the circuits now in the checkout."""
    current = {netlist_text(leaf_cells()), netlist_text(pump.CELLS)}
    return [path for path in sorted(Path(folder).rglob("*cells.spice")) if path.read_text() not in current]


def circuits_text(results, circuits):
    """The sentence that names the circuits every run was made on."""
    commit, changed = circuits
    stale = [result["crossing"]["name"] for result in results if result.get("stale_netlists")]
    if stale:
        return ("These conditions' runs were made on circuits other than those in circuits/ as this note was "
                f"written: {', '.join(stale)}. The others ran on the circuits of commit {commit}.")
    if changed:
        return f"Every run was made on circuits/ as it stood with changes after commit {commit}."
    return f"Every run was made on the circuits of commit {commit}."


def seeds_text(results):
    """The paragraph that says where the pump's seeds ran."""
    runs = [(result["crossing"]["name"], result["seeds"]) for result in results if result.get("seeds")]
    if not runs:
        return f"{SEEDS_NOTE} were not run at any crossing. {NOT_AT_CROSSINGS}"
    codes = [number(runs[0][1].get(key), f"the seeds run's {key}")
             for key in ("least_code", "typical_code", "greatest_code")]
    shown = ", ".join(f"{code:.0f}" for code in codes[:-1]) + f" and {codes[-1]:.0f}"
    worst = []
    for name, seeds in runs:
        seed, level, code = (number(seeds.get(key), f"the seeds run's {key} at {name}")
                             for key in ("worst_seed", "worst_level_v", "worst_code"))
        worst.append(f"seed {seed:.0f} at {level:g} V and code {code:.0f} at {name}")
    names = [name for name, _ in runs]
    commands = ", ".join(f"`python3 -m edeclk.crossings --seeds {name}`" for name in names)
    others = [crossing.name for crossing in CROSSINGS if crossing.name not in names]
    skipped = f" They were not run at {listed(others)}." if others else ""
    return (f"{SEEDS_NOTE} ran at {listed(names)}, at the pump bench's codes {shown}, in separate runs ({commands}) "
            f"that made those crossings' two rows of 30 seeds. The worst cases are {listed(worst)}.{skipped} "
            f"{NOT_AT_CROSSINGS}")


def listed(items):
    return ", ".join(items[:-1]) + f" and {items[-1]}" if len(items) > 1 else items[0]


def stale_fits_text(results):
    """The sentence that names the corners whose committed fit disagrees with the PFD's own run there."""
    stale = [(result["crossing"]["name"], result["figures"]["reset_pulse_ps"], result["figures"]["pfd_overlap_ps"])
             for result in results if result.get("corner")
             and "reset_pulse_ps" in result["figures"] and "pfd_overlap_ps" in result["figures"]
             and abs(result["figures"]["reset_pulse_ps"] - result["figures"]["pfd_overlap_ps"]) > STALE_OVERLAP_PS]
    if not stale:
        return []
    shown = listed([f"{fitted:.4g} against {run:.4g} ps at {name}" for name, fitted, run in stale])
    return ["", f"The committed fits of {listed([name for name, _, _ in stale])} predate these circuits, because "
                f"the reset overlap they hold differs from the PFD's own run ({shown}). The corner columns' rows "
                "that come from those fits (the legs, filter, ring and loop model) are therefore stale and are "
                "shown only as they stand. A fit holds no record of the circuits it came from, so an overlap "
                "that agrees does not show that a fit is current."]


def pfd_table(results):
    """The PFD's rows, one for each condition."""
    lines = ["| Condition | vdd (V) | Temperature (C) | res_scale | cap_scale | "
             + " | ".join(f"{check.what}{f' ({check.unit})' if check.unit else ''}" for check in PFD_CHECKS) + " |",
             "|---|---|---|---|---|" + "---|" * len(PFD_CHECKS)]
    for result in results:
        crossing, params, corner = result["crossing"], result["params"], result.get("corner", False)
        name = crossing["name"] + (" (corner)" if corner else "")
        cells = " | ".join(cell(check, result["figures"], corner) for check in PFD_CHECKS)
        lines.append(f"| {name} | {crossing['vdd']:g} | {crossing['temp']:g} | {params['res_scale']:g} | "
                     f"{params['cap_scale']:g} | {cells} |")
    return lines


def note(results, command, circuits=None):
    circuits = commit_of_circuits() if circuits is None else circuits
    main = [result for result in results if not result.get("pfd_only")]
    names = [result["crossing"]["name"] + (" (corner)" if result.get("corner") else "") for result in main]
    crossing_results = [result for result in main if not result.get("corner")]
    judged_results = [result for result in results if not result.get("corner")]
    pfd_only = [result["crossing"]["name"] for result in results if result.get("pfd_only")]
    lines = [
        "# Crossings",
        "",
        "The design is signed off at three corners, each of which ties a process to one end of the supply, "
        "temperature and passive ranges. Here every block's shortest bench runs once at the crossings of "
        "those ranges that no corner holds: slow and cold, fast and hot at the low supply, and each process "
        "with the opposite spread of the ideal resistors and capacitors. Every run is nominal, with mismatch "
        "off, and every figure comes from the schematic. The loop rows come from the model fitted to each "
        "crossing's own block runs, as the blocks bench fits it at a corner, and are taken from those fits "
        "with the model as it stands when this note is written. The signed-off corners stand beside them "
        "for reference, with their figures from the committed fits in tests/cases and the benches outside "
        "the characterisation run again, so their CPU time covers those benches alone.",
        "",
        "The PFD's reset delay is starved from the pump's bias, whose current rises with temperature and falls "
        "as the bias resistor grows. The PFD alone therefore also runs at typical process and 0.7 V at -40 C "
        "with the slow passive spread and at 125 C with the fast one, and at fast process, 125 C and 0.735 V "
        "with its own passives, which are the fast extreme. Each takes the spread that moves the overlap "
        "further the way the temperature does. The typical cases hold the supply at its nominal 0.7 V.",
        "",
        circuits_text(results, circuits),
    ]
    lines += stale_fits_text(results)
    lines += [
        "",
        "| Crossing | Process | vdd (V) | Temperature (C) | res_scale | cap_scale | Moved from | Runs | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        crossing, params = result["crossing"], result["params"]
        base = "its own corner" if result.get("corner") else result["base"]
        runs = ("PFD only" if result.get("pfd_only") else "benches outside the characterisation"
                if result.get("corner") else "every block")
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']:g} | {crossing['temp']:g} | "
                     f"{params['res_scale']:g} | {params['cap_scale']:g} | {base} | {runs} | "
                     f"{result['cpu_s']:.0f} |")
    lines += ["", "## Benches", "", "Each block ran these benches at each crossing:", ""]
    lines += [f"- {block}: {text}." for block, text in BENCHES]
    lines += ["", seeds_text(results), "", "## Results", "",
              "A check's basis is a row of the specification, the plan's band, start-up and PFD budgets, or the "
              "block's own function where no row applies. A figure in bold misses its check. Figures without a "
              "limit are shown for the reader and are not judged.",
              "",
              "| Block | Check | Limit | Basis | " + " | ".join(names) + " |",
              "|---|---|---|---|" + "---|" * len(names)]
    for check in CHECKS:
        basis = BASIS.get(check.figure, "shown") if check.low is not None or check.high is not None else "shown"
        cells = " | ".join(cell(check, result["figures"], result.get("corner", False)) for result in main)
        unit = f" ({check.unit})" if check.unit else ""
        lines.append(f"| {check.block} | {check.what}{unit} | {limit_text(check)} | {basis} | {cells} |")

    judged = [check for check in CHECKS if check.low is not None or check.high is not None]
    verdicts = [(result["crossing"]["name"], [judge(check, result["figures"]) for check in judged])
                for result in crossing_results]
    lines += ["", "Judged checks passed: " + ", ".join(
        f"{found.count('pass')} of {len(found) - found.count('not run')} at {name}" for name, found in verdicts) + "."]
    near = [near_item(check, result["crossing"]["name"], result["figures"])
            for result in judged_results for check in checks_of(result)
            if check.low is not None or check.high is not None]
    near = [item for item in near if item]
    if near:
        lines += ["", NEAR, ""] + [f"- {item}" for item in near]

    pfd_judged = [check for check in PFD_CHECKS if check.low is not None or check.high is not None]
    pfd_verdicts = [(result["crossing"]["name"], [judge(check, result["figures"]) for check in pfd_judged])
                    for result in judged_results]
    where = f", at the PFD-only conditions ({', '.join(pfd_only)})" if pfd_only else ""
    lines += ["", "## PFD", "",
              f"The PFD's transfer runs at every crossing{where} and at the corners. The shorter pulse is the "
              "time UP and DN are both on, and at zero phase it is the reset overlap that multiplies every UP to "
              "DN mismatch. The plan's PFD budget sets these limits at every crossing, and the corners are shown "
              "beside them:",
              ""]
    lines += [f"- {check.what}: {limit_text(check)}" for check in pfd_judged]
    lines += [""]
    lines += pfd_table(results)
    lines += ["", "PFD checks passed: " + ", ".join(
        f"{found.count('pass')} of {len(found) - found.count('not run')} at {name}"
        for name, found in pfd_verdicts) + "."]

    found = misses(results)
    lines += ["", "## Misses", ""]
    if found:
        lines.append(MISSES)
        lines.append("")
        lines += [f"- {miss}" for miss in found]
        lines += causes_of(found)
    else:
        lines.append("Every check passes at every crossing.")
    failed = [(result["crossing"]["name"], job, text) for result in results
              for job, text in result["failures"].items()]
    if failed:
        lines += ["", "These runs failed or printed a problem:", ""]
        lines += [f"- {name}, {job}: {text}" for name, job, text in failed]
        stopped = [name for name, job, _ in failed if job == "characterisation"]
        if stopped:
            lines += ["", f"The characterisation stops at its first failed run, so at {', '.join(stopped)} no fit "
                          "was made and every row that rests on it (the ring, legs, filter, divider, phases and "
                          "loop model) printed nothing. The benches outside the characterisation ran there all "
                          "the same."]
    lines += [
        "",
        f"Generated by `{command}`, which `make crossings` runs after every crossing's and corner's runs. "
        "Each crossing's runs sit in a folder of its own name "
        "under the run folder (--dir, build/crossings by default), with the fitted blocks in fit.json and the "
        "figures in result.json.",
    ]
    return "\n".join(lines) + "\n", found


def causes_of(found):
    causes = [CAUSES[figure] for figure in CAUSES if any(f" {figure} at " in miss for miss in found)]
    return [""] + causes if causes else []


# SEED ROWS
SEED_FIGURES = ("static_phase_seeds_ps", "unit_current_min_ua")
ITEM = re.compile(r"^- (.+) (\w+) at (\S+) \(")


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def cell_verdict(text):
    """The verdict that cell() wrote into a table cell."""
    if text in ("not run", "not printed"):
        return text
    if text.endswith(" miss"):
        return "miss"
    try:
        float(text)
    except ValueError:
        raise CrossingError(f"the note's cell {text!r} is not a figure")
    return "pass"


def ordered(items, names):
    """Items of a note's list sorted as note() orders them, by crossing and then by check."""
    order = {check.figure: k for k, check in enumerate(CHECKS + PFD_CHECKS)}

    def key(item):
        match = ITEM.match("- " + item)
        if not match or match.group(3) not in names or match.group(2) not in order:
            raise CrossingError(f"the note's item {item!r} names no known check and crossing")
        return names.index(match.group(3)), order[match.group(2)]

    return sorted(items, key=key)


def list_items(lines, heading):
    """Index of a list's heading and the items under it, or None and no items."""
    if heading not in lines:
        return None, []
    start = lines.index(heading) + 2
    end = start
    while end < len(lines) and lines[end].startswith("- "):
        end += 1
    return lines.index(heading), [line[2:] for line in lines[start:end]]


def seed_rows(text, name, seeds, command):
    """The note with the 30-seed rows of one crossing taken from a seeds run, and every other line kept."""
    if name not in {crossing.name for crossing in CROSSINGS}:
        raise CrossingError(f"unknown crossing {name}")
    figures = {}
    for figure in SEED_FIGURES:
        figures[figure] = number(seeds.get("static_phase_error_ps" if figure == "static_phase_seeds_ps"
                                           else figure), f"the seeds run's {figure}")
    lines = text.splitlines()
    header = next((k for k, line in enumerate(lines) if line.startswith("| Block | Check | Limit | Basis |")), None)
    if header is None:
        raise CrossingError("the note has no results table")
    columns = table_cells(lines[header])
    if name not in columns:
        raise CrossingError(f"the note's results table has no column for {name}")
    column = columns.index(name)
    crossing_columns = [k for k, title in enumerate(columns[4:], 4) if not title.endswith(" (corner)")]
    checks = {(check.block, check.what + (f" ({check.unit})" if check.unit else "")): check for check in CHECKS}
    rows, end = {}, header + 2
    while end < len(lines) and lines[end].startswith("|"):
        row = table_cells(lines[end])
        if len(row) != len(columns) or (row[0], row[1]) not in checks:
            raise CrossingError(f"the note's results row {lines[end]!r} does not match the checks")
        rows[checks[(row[0], row[1])].figure] = end
        end += 1
    missing = [figure for figure in SEED_FIGURES if figure not in rows]
    if missing:
        raise CrossingError(f"the note has no row for {', '.join(missing)}")
    kept_elsewhere = False
    for figure in SEED_FIGURES:
        check = next(check for check in CHECKS if check.figure == figure)
        row = table_cells(lines[rows[figure]])
        kept_elsewhere |= any(row[k] != "not run" for k in crossing_columns if k != column)
        row[column] = cell(check, figures)
        lines[rows[figure]] = "| " + " | ".join(row) + " |"

    # JUDGED CHECKS AND NEAR ONES
    judged = [check for check in CHECKS if check.low is not None or check.high is not None]
    absent = [check.figure for check in judged if check.figure not in rows]
    if absent:
        raise CrossingError(f"the note has no row for the judged {', '.join(absent)}")
    verdicts = [cell_verdict(table_cells(lines[rows[check.figure]])[column]) for check in judged]
    count = f"{verdicts.count('pass')} of {len(verdicts) - verdicts.count('not run')} at {name}"
    at = next((k for k, line in enumerate(lines) if line.startswith("Judged checks passed: ")), None)
    if at is None or not re.search(rf"\d+ of \d+ at {re.escape(name)}\b", lines[at]):
        raise CrossingError(f"the note does not count the judged checks at {name}")
    lines[at] = re.sub(rf"\d+ of \d+ at {re.escape(name)}\b", count, lines[at])
    names = [columns[k] for k in crossing_columns] + [crossing.name for crossing in PFD_CROSSINGS]
    changed = [check for check in CHECKS if check.figure in SEED_FIGURES]
    stale = tuple(f" {check.figure} at {name} (" for check in changed)

    heading, near = list_items(lines, NEAR)
    if heading is not None:
        # the blank line above the heading, the heading, the blank line below and the items
        del lines[heading - 1:heading + 2 + len(near)]
    near = [item for item in near if not any(mark in item for mark in stale)]
    near = ordered(near + [item for check in changed if (item := near_item(check, name, figures))], names)
    if near:
        lines[at + 1:at + 1] = ["", NEAR, ""] + [f"- {item}" for item in near]

    # MISSES
    start = lines.index("## Misses") if "## Misses" in lines else None
    if start is None:
        raise CrossingError("the note has no misses section")
    end = next((k for k in range(start + 1, len(lines))
                if lines[k].startswith("These runs failed") or lines[k].startswith("Generated by")), None)
    if end is None:
        raise CrossingError("the note's misses section has no end")
    _, found = list_items(lines[start:end], MISSES)
    found = [item for item in found if not any(mark in item for mark in stale)]
    found = ordered(found + [item for check in changed if (item := miss_item(check, name, figures))], names)
    body = [MISSES, ""] + [f"- {item}" for item in found] + causes_of(found) if found else \
        ["Every check passes at every crossing."]
    lines[start + 1:end] = [""] + body + [""]

    # WHICH RUN MADE WHICH ROWS
    at = next((k for k, line in enumerate(lines) if line.startswith(SEEDS_NOTE)), None)
    if at is None:
        raise CrossingError("the note does not say where the pump's seeds ran")
    codes = [number(seeds.get(key), f"the seeds run's {key}") for key in ("least_code", "typical_code",
                                                                          "greatest_code")]
    shown = ", ".join(f"{code:.0f}" for code in codes[:-1]) + f" and {codes[-1]:.0f}"
    seed, level, code = (number(seeds.get(key), f"the seeds run's {key}")
                         for key in ("worst_seed", "worst_level_v", "worst_code"))
    others = (" The other crossings' cells in those rows are kept from earlier runs." if kept_elsewhere else "")
    lines[at] = (f"{SEEDS_NOTE} ran once more at {name}, at the pump bench's codes {shown}, in a later run "
                 f"({command}) that made that crossing's two rows of 30 seeds. Its worst case is seed {seed:.0f} "
                 f"at {level:.3f} V and code {code:.0f}.{others} Every other figure comes from the runs named "
                 f"above. {NOT_AT_CROSSINGS}")
    return "\n".join(lines) + "\n", found


def write_seed_rows(top, name, out):
    path = Path(top) / name / "pump_seeds.json"
    if not path.exists():
        raise CrossingError(f"{name} has no seeds run at {path}")
    note_path = Path(out)
    if not note_path.exists():
        raise CrossingError(f"no note at {out} to take the seed rows")
    command = f"`python3 -m edeclk.crossings --seeds {name}`"
    text, found = seed_rows(note_path.read_text(), name, json.loads(path.read_text()), command)
    note_path.write_text(text)
    for miss in found:
        print(f"miss: {miss}")
    return 0


def collect(top, reference=None):
    """Results of the crossings, the PFD-only conditions and the reference corners, with the fits' figures taken
    again and the seeds runs' figures added."""
    results = []
    reference = list(corners()) if reference is None else reference
    for name in [crossing.name for crossing in CROSSINGS + PFD_CROSSINGS] + list(reference):
        path = Path(top) / name / "result.json"
        if not path.exists():
            raise CrossingError(f"{name} has no result at {path}")
        result = json.loads(path.read_text())
        if result.get("crossing", {}).get("name") != name or "figures" not in result:
            raise CrossingError(f"{path} is not a result of {name}")
        # the fit's figures are taken again, so that the loop rows follow the model as it now stands
        fit_path = committed_fit(name) if result.get("corner") else path.parent / "fit.json"
        if not result.get("pfd_only") and fit_path.exists():
            fitted, problems = fit_figures(model.Fit.from_json(fit_path))
            result["figures"].update({key: float(value) for key, value in fitted.items()})
            result["failures"].pop("loop model", None)
            if problems:
                result["failures"]["loop model"] = "; ".join(problems)
        seeds_path = path.parent / "pump_seeds.json"
        if seeds_path.exists():
            seeds = json.loads(seeds_path.read_text())
            result["figures"]["static_phase_seeds_ps"] = float(seeds["static_phase_error_ps"])
            result["figures"]["unit_current_min_ua"] = float(seeds["unit_current_min_ua"])
            result["seeds"] = seeds
        result["stale_netlists"] = [str(stale) for stale in stale_netlists(path.parent)]
        # the run folder is left out of the failures, so that the committed note does not name one
        result["failures"] = {job: text.replace(f"{Path(top).resolve()}/", "")
                              for job, text in result["failures"].items()}
        results.append(result)
    return results


def pfd_again(top, known, workers):
    """The PFD's transfer runs into every finished result, and the PFD-only conditions run whole."""
    for name, crossing in known.items():
        if crossing in PFD_CROSSINGS:
            print(f"{name}: PFD", flush=True)
            try:
                result = run_pfd_crossing(crossing, top, workers)
            except (CrossingError,) + FAILURES as failure:
                print(f"crossings failed at {name}: {failure}", file=sys.stderr)
                return 1
            (top / name / "result.json").write_text(json.dumps(result, indent=1) + "\n")
            continue
        path = top / name / "result.json"
        if not path.exists():
            continue
        print(f"{name}: PFD into its result", flush=True)
        if isinstance(crossing, str):
            _, folder, header, netlist, _ = bench_corner(name, top / name)
        else:
            folder, header, netlist = write_crossing(crossing, top / name)
        figures, failures = pfd_runs(folder, header, netlist, workers)
        result = json.loads(path.read_text())
        for job in list(result["failures"]):
            if job in PFD_PHASES or job in ("pfd", "pfd gain"):
                del result["failures"][job]
        result["figures"].update({key: float(value) for key, value in figures.items()})
        result["failures"].update(failures)
        path.write_text(json.dumps(result, indent=1) + "\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="every block's shortest bench at the crossings of the corners")
    parser.add_argument("--dir", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--only", action="append", help="run this crossing alone and write no note")
    parser.add_argument("--collect", action="store_true", help="write the note from finished runs")
    parser.add_argument("--seeds", help="run the pump's 30 seeds at this crossing alone into --dir, and rewrite "
                                         "only that crossing's rows of 30 seeds in the note")
    parser.add_argument("--seed-rows", help="rewrite only this crossing's rows of 30 seeds in the note from its "
                                            "finished --seeds run in --dir")
    parser.add_argument("--legs", action="store_true",
                        help="run only the pump legs at the window ends again, into every finished result")
    parser.add_argument("--pfd", action="store_true",
                        help="run only the PFD's transfer runs again, into every finished result and at the "
                             "PFD-only conditions")
    args = parser.parse_args(argv)

    known = {crossing.name: crossing for crossing in CROSSINGS + PFD_CROSSINGS}
    known.update({name: name for name in corners()})
    unknown = [name for name in args.only or [] if name not in known]
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)}")
    if args.collect and args.only:
        parser.error("--collect writes the note from every crossing, so it takes no --only")
    for name in (args.seeds, args.seed_rows):
        if name and name not in {crossing.name for crossing in CROSSINGS}:
            parser.error(f"unknown crossing {name}")
    if args.seed_rows:
        if args.seeds or args.collect or args.only or args.legs or args.pfd:
            parser.error("--seed-rows runs nothing, so it takes no --seeds, --collect, --only, --legs or --pfd")
        try:
            return write_seed_rows(Path(args.dir).resolve(), args.seed_rows, args.out)
        except (CrossingError, OSError, json.JSONDecodeError) as failure:
            print(f"crossings note failed: {failure}", file=sys.stderr)
            return 1
    if sum(map(bool, (args.collect, args.seeds, args.legs, args.pfd))) > 1:
        parser.error("--collect, --seeds, --legs and --pfd each run alone")
    alone = args.collect or args.seeds or args.legs or args.pfd
    chosen = [] if alone else [known[name] for name in args.only] if args.only else list(known.values())
    top = Path(args.dir).resolve()
    for crossing in chosen:
        name = crossing if isinstance(crossing, str) else crossing.name
        print(f"{name}: running", flush=True)
        try:
            if isinstance(crossing, str):
                result = run_corner(crossing, top, args.workers)
            elif crossing in PFD_CROSSINGS:
                result = run_pfd_crossing(crossing, top, args.workers)
            else:
                result = run_crossing(crossing, top, args.workers)
        except (CrossingError,) + FAILURES as failure:
            print(f"crossings failed at {name}: {failure}", file=sys.stderr)
            return 1
        (top / name / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        for job, text in result["failures"].items():
            print(f"{name}, {job}: {text}", file=sys.stderr)
    if args.only:
        return 0

    # PFD AGAIN
    if args.pfd:
        return pfd_again(top, known, args.workers)

    # PUMP LEGS AT THE WINDOW ENDS
    if args.legs:
        for name, crossing in known.items():
            path = top / name / "result.json"
            if not path.exists() or crossing in PFD_CROSSINGS:
                continue
            if isinstance(crossing, str):
                _, folder, header, netlist, vdd = bench_corner(name, top / name)
                fit = model.Fit.from_json(committed_fit(name))
            else:
                folder, header, netlist = write_crossing(crossing, top / name)
                vdd, fit = crossing.vdd, model.Fit.from_json(top / name / "fit.json")
            result = json.loads(path.read_text())
            try:
                result["figures"].update(window_legs(folder, header, netlist, vdd, fit, args.workers))
            except FAILURES + (KeyError,) as failure:
                result["failures"]["window legs"] = f"{type(failure).__name__}: {failure}"
            path.write_text(json.dumps(result, indent=1) + "\n")
        return 0

    # PUMP SEEDS AT THE WORST CROSSING
    if not args.collect:
        if args.seeds:
            worst = known[args.seeds]
        else:
            nominal = {crossing: json.loads((top / crossing.name / "result.json").read_text())["figures"].get(
                "static_phase_nominal_ps", math.inf) for crossing in CROSSINGS}
            worst = max(nominal, key=nominal.get)
        print(f"{worst.name}: pump seeds", flush=True)
        try:
            seeds = pump_seeds(worst, top, args.workers)
        except (CrossingError,) + FAILURES as failure:
            print(f"pump seeds failed at {worst.name}: {failure}", file=sys.stderr)
            return 1
        (top / worst.name / "pump_seeds.json").write_text(json.dumps(seeds, indent=1) + "\n")
        if args.seeds:
            try:
                return write_seed_rows(top, worst.name, args.out)
            except (CrossingError, OSError, json.JSONDecodeError) as failure:
                print(f"crossings note failed: {failure}", file=sys.stderr)
                return 1
    try:
        # the run folder is left out, so that the committed note does not name one
        command = f"python3 -m edeclk.crossings --out {args.out}" + (" --collect" if args.collect else "")
        text, found = note(collect(top), command)
    except (CrossingError, json.JSONDecodeError) as failure:
        print(f"crossings note failed: {failure}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for miss in found:
        print(f"miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
