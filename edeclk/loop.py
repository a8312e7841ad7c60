import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from edeclk import measure, model
from edeclk.blocks import BlocksError, characterise
from edeclk.spice import bench_corner, Run, SimError, read_columns, simulate_or_refine

FREF = model.FREF
RATIO = 8
LOCK_WINDOW = 20
START_ERROR_MIN = 250e-12
DIVIDER_START_EDGES = 3
REF_DELAY = 20e-12
PRESET_NODES = ("vbn", "vbp", "vbpr", "vdump", "vctrl", "zero", "divider", "bias_core_gate", "bias_src",
                "bias_mirror_source", "bias_diode_source", "bias_start", "follow_load_n", "follow_tail_n",
                "follow_load_p", "follow_tail_p")
PRESET_DRIFT_MAX_MV = 0.5
BIAS_NODES = ("vbn", "vbpr", "vdump")
RING_SETTLED = 5e-9
# the ring's start frequency is read at the end of preset
START_WINDOW = 20e-9

# SEQUENCE
# The run starts in the state that the gain measurement leaves: the pump code 0 and preset at the upper level of
# the last count. Presetting applies the trimmed code and the closing level PRESET_CYCLES reference cycles before
# restart falls, pfd_en rises a cycle before that, and the pins change PIN_DELAY after each reference edge. The
# gain level is held for one reference cycle after preset falls.
GAIN_LEVEL = 1
LEAD_CYCLES = 2                    # the ring starts from its operating point
PRESET_CYCLES = model.PRESET_WAIT
PIN_DELAY = 100e-12
# The divider's first edge comes between two and three ring cycles after restart falls, as the ring's phase then
# falls, and the plan's length swings with it (59 to 77 cycles at tt), so the run takes the longest of these.
RESTART_PHASES = 16
PRESET_SETTLE = 4e-6               # loop_preset.sp settles this long before the code step

# RUN LENGTH
# The model plans the run to half the lock limit, which leaves room for its 20% disagreement with the
# transistors, and the count is stretched by a fifth for the same reason.
SETTLE_TOLERANCE = 12.5e-12
RUN_MARGIN = 1.2
MODEL_HORIZON = 2000               # reference cycles of the planning model

# ROUTE
# Closed cycles that the whole transistor deck runs in 27 minutes of CPU at each corner, a tenth short of the 30
# that a lock run may take, because the same deck's CPU time moved by a tenth with the machine's load. With the
# tracking path and the faster preset, the lock runs of the clean-clone CI run on 1ddeee1 took 1826 s at tt
# (166 closed cycles) and 1285 s at ff (91), and the ss run started in lock 843 s (about 102 cycles), which is
# 8.95, 9.96 and 8.26 s per reference cycle. The run holds the 4 ps step limit throughout (636 steps a
# reference cycle at tt, preset or closed), so the 38 cycles before closing cost as much as closed ones.
# A longer plan takes the two-run route with behavioural ring and divider.
# The whole deck's time step stalled at ff at the PFD's first reset after closing with the preset network of a
# fifth of the first divider's resistance. Such a run is repeated with a 3 ps step limit, which ran past it.
LOCK_STEP = ".tran 1p {t_stop} 0 4p"
LOCK_FINE_STEP = ".tran 1p {t_stop} 0 3p"
SINGLE_RUN_CYCLES = {"tt_25C_0v70": 143, "ss_125C_0v665": 158, "ff_n40C_0v735": 124}

# TRACKING
# At these corners the two-run route's step run carries on past its step with track_en high, raised where the
# logic raises it (model.TRACK_WINDOWS), and its power is read there.
TRACK_RUN_CORNERS = ("tt_25C_0v70",)


# The preset deck's time step stalled on the bias start-up node during the supply ramp at ff once the filter's
# gain-step branch came on with preset. Such a run is repeated with a 0.2 ns step limit, which ran past it.
PRESET_STEP = ".tran 1n {t_closing} 0 1n"
PRESET_FINE_STEP = ".tran 1n {t_closing} 0 0.2n"


def simulate_preset(run, params, name):
    """Figures of one preset deck run, repeated with the finer step limit if its time step stalls."""
    figures, _ = simulate_or_refine(run, "loop_preset.sp", params, name, PRESET_STEP, PRESET_FINE_STEP)
    return figures


def bits(value, width, name):
    return {f"{name}_b{k}": (value >> k) & 1 for k in range(width)}


def sequence(closed_cycles):
    """Times of the logic's pins in the lock run, and of the reference edge on which the divider restarts."""
    period = 1 / FREF
    t_ref0 = 0.2e-9
    t_edge = t_ref0 + (LEAD_CYCLES + PRESET_CYCLES) * period
    return {
        "t_ref0": t_ref0,
        "t_code": t_ref0 + LEAD_CYCLES * period + PIN_DELAY,
        "t_close": t_edge - period + PIN_DELAY,
        "t_release": t_edge + PIN_DELAY,
        "t_gain": t_edge + period + PIN_DELAY,
        "t_edge": t_edge,
        "t_stop": t_edge + closed_cycles * period,
    }


def restart_lag(f_start, divider_delay, ring_cycles=DIVIDER_START_EDGES - 0.5):
    """fb's first edge after the reference edge on which the divider restarts, at the PFD's inputs."""
    return PIN_DELAY - REF_DELAY + ring_cycles / f_start + divider_delay


def restart_lags(f_start, divider_delay):
    """Every restart lag that the ring's phase when restart falls can give, a sixteenth of a ring cycle apart."""
    cycles = DIVIDER_START_EDGES - 1 + np.arange(RESTART_PHASES + 1) / RESTART_PHASES
    return [restart_lag(f_start, divider_delay, count) for count in cycles]


def level_bits(level, name="gain"):
    return {f"{name}_up": int(level > 0), f"{name}_dn": int(level < 0)}


def pins(band, start_code, code, level, state, closed_cycles):
    """Parameters of a lock deck: the sequence, the codes before and after the code step, and the start state."""
    params = sequence(closed_cycles)
    params.update(bits(band, 4, "band"))
    params.update(bits(start_code, 7, "start_code"))
    params.update(bits(code, 7, "code"))
    params.update(bits(RATIO - 4, 3, "ratio"))
    params.update(level_bits(GAIN_LEVEL, "start_gain"))
    params.update(level_bits(level))
    params.update({"ic_" + name: value for name, value in state.items()})
    return params


# CALIBRATION
def start_level(fit, cal):
    """The preset level the logic closes from: -1, 0 or +1 gain steps from the preset level."""
    levels = {-1: fit.preset_level_v + fit.gain_step_dn_v, 0: fit.preset_level_v,
              1: fit.preset_level_v + fit.gain_step_up_v}
    level, voltage = min(levels.items(), key=lambda item: abs(item[1] - cal.preset_level_v))
    if abs(voltage - cal.preset_level_v) > 1e-6:
        raise model.ModelError(f"calibration closes from {cal.preset_level_v:.4f} V, "
                               "which is none of the three preset levels")
    return level


def closed_cycles(planned_errors):
    """Closed reference cycles for the lock run from the model's phase-error response to the same start."""
    try:
        errors = np.asarray(planned_errors, dtype=float)
    except (TypeError, ValueError):
        errors = np.array([np.nan])
    if errors.ndim != 1 or len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise model.ModelError("the planned response is not a series of finite phase errors")
    settled = model.settled_after(errors, SETTLE_TOLERANCE)
    cycles = None if settled is None else math.ceil(RUN_MARGIN * settled) + LOCK_WINDOW
    # the model must hold the error inside the tolerance over the whole run it plans, not only reach it
    if cycles is None or cycles > len(errors):
        raise model.ModelError(f"the model's response from the measured start does not settle to "
                               f"{SETTLE_TOLERANCE * 1e12:.1f} ps and hold over its plan within "
                               f"{len(errors)} cycles (last error {errors[-1] * 1e12:.1f} ps)")
    return cycles


def plan(fit, band, code, closing, f_start, scale=1.0):
    """Closed cycles for the lock run: the longest plan over the restart lags from the closing state."""
    plans = []
    for lag in restart_lags(f_start, fit.divider_delay_s):
        planned, _ = model.closed_loop(fit, RATIO, band, code, closing["vctrl"], closing["zero"], lag, MODEL_HORIZON,
                                       freq_scale=scale)
        plans.append(closed_cycles(planned))
    return max(plans)


def replan(fit, band, code, closure, response, scale=1.0):
    """The plan from the run's own start, which its length must cover."""
    planned, _ = model.closed_loop(fit, RATIO, band, code, closure["vctrl"], closure["zero"], float(response[0]),
                                   MODEL_HORIZON, freq_scale=scale)
    cycles = closed_cycles(planned)
    if cycles > len(response):
        raise SimError(f"the run of {len(response)} closed cycles is shorter than the {cycles} that the model plans "
                       f"from its measured start of {response[0] * 1e12:.0f} ps")
    return cycles


def single_run(corner, cycles):
    """Whether a plan of this many closed cycles runs on the whole transistor deck at this corner."""
    if corner not in SINGLE_RUN_CYCLES:
        raise model.ModelError(f"no single-run cycle count for corner {corner!r}")
    return cycles <= SINGLE_RUN_CYCLES[corner]


class LoopBench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.ring = Run(self.folder / "ring", header, netlist, top=False)
        self.preset = Run(self.folder / "preset", header, netlist, top=False)
        self.loop = Run(self.folder / "loop", header, netlist)

    def ring_frequency(self, band, vctrl):
        figures = self.ring.simulate("vco_tune.sp", {"band": band, "vctrl_v": vctrl}, f"tune_b{band}_{vctrl:.4f}")
        if "f_ghz" not in figures:
            raise SimError(f"vco_tune printed no f_ghz for band {band} at {vctrl:.4f} V")
        return figures["f_ghz"] * 1e9

    def preset_state(self, code, level):
        """Nodes settled with the code at the level."""
        state, _ = self.preset_step(code, level, code, level, f"preset_{level:+d}")
        return state

    def preset_step(self, start_code, start_level, code, level, name):
        """Nodes settled with start_code at start_level, and the filter, bias and replica nodes when the divider
        restarts after presetting with code at level."""
        params = bits(start_code, 7, "start_code")
        params.update(bits(code, 7, "code"))
        params.update(level_bits(start_level, "start_gain"))
        params.update(level_bits(level))
        params.update({"t_step": PRESET_SETTLE, "t_closing": PRESET_SETTLE + PRESET_CYCLES / FREF})
        figures = simulate_preset(self.preset, params, name)
        closing = ("vctrl", "zero") + BIAS_NODES
        missing = [name for name in ["ic_" + node for node in PRESET_NODES] + ["closing_" + node for node in closing]
                   + ["preset_drift_mv"] if name not in figures]
        if missing:
            raise SimError(f"loop_preset printed no figure for {', '.join(missing)}")
        if not figures["preset_drift_mv"] <= PRESET_DRIFT_MAX_MV:
            raise SimError(f"the preset state still moves {figures['preset_drift_mv']:.2f} mV at its end")
        return ({node: figures["ic_" + node] for node in PRESET_NODES},
                {node: figures["closing_" + node] for node in closing})

    def lock_run(self, band, start_code, code, level, state, settled, cycles):
        params = pins(band, start_code, code, level, state, cycles)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        figures, refined = simulate_or_refine(self.loop, "loop_lock.sp", params, "lock", LOCK_STEP, LOCK_FINE_STEP)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        unsettled = bias_unsettled(figures, settled)
        unsettled["lock_fine_step"] = int(refined)
        t, waves = read_columns(self.loop.folder / "loop_wave.txt", 6)
        return params, t, waves, cpu, unsettled


def bias_unsettled(figures, settled):
    """How far (mV) the bias and replica nodes are at closing from where a run that held the code leaves them."""
    missing = [node for node in BIAS_NODES if "closing_" + node not in figures or node not in settled]
    if missing:
        raise SimError(f"no closing or settled value for {', '.join(missing)}")
    unsettled = {f"unsettled_{node}_mv": (figures["closing_" + node] - settled[node]) * 1e3 for node in BIAS_NODES}
    wrong = [name for name, value in unsettled.items() if not math.isfinite(value)]
    if wrong:
        raise SimError(f"{', '.join(wrong)} is not finite")
    return unsettled


# ANALYSIS
def analyse(params, t, waves, vdd):
    ref, fb, vctrl, zero, current, ck0 = waves
    level = vdd / 2
    period = 1 / FREF
    ref_edges = measure.crossings(t, ref, level)
    fb_edges = measure.crossings(t, fb, level)
    ref_edges = ref_edges[ref_edges > params["t_close"]]
    fb_edges = fb_edges[fb_edges > params["t_close"]]
    _, error = measure.phase_errors(ref_edges, fb_edges)
    if len(error) == 0:
        raise measure.MeasureError("no fb edge after the loop closed")
    lock = measure.lock_error(ref_edges, fb_edges, LOCK_WINDOW)
    window_start = ref_edges[-(LOCK_WINDOW + 1)]
    window_stop = ref_edges[-1]
    power = measure.average_power(t, -current, vdd, window_start, window_stop)
    fb_window = fb_edges[(fb_edges >= window_start) & (fb_edges <= window_stop)]
    f_locked = RATIO * (len(fb_window) - 1) / (fb_window[-1] - fb_window[0])
    locked_vctrl = float(np.mean(vctrl[(t >= window_start) & (t <= window_stop)]))
    f_preset = measure.frequency(t, ck0, level, max(RING_SETTLED, params["t_release"] - START_WINDOW),
                                 params["t_release"])

    # response at each reference edge, for the model comparison
    edges = ref_edges[ref_edges <= t[-1] - period / 2]
    response = measure.errors_in_order(edges, fb_edges)
    closure = {"vctrl": float(np.interp(edges[0], t, vctrl)), "zero": float(np.interp(edges[0], t, zero)),
               "vctrl_cycles": np.interp(edges, t, vctrl)}
    figures = {
        "start_freq_error_pct": 100 * (f_preset / (RATIO * FREF) - 1),
        "lock_error_ps": lock * 1e12,
        "start_error_ps": float(response[0]) * 1e12,
        "power_mw": power * 1e3,
        "f_locked_ghz": float(f_locked) / 1e9,
        "vctrl_locked_v": locked_vctrl,
    }
    return figures, response, closure


def model_response(fit, band, code, closure, response):
    """The model's phase error and vctrl from the transistor run's state at the first closed reference edge."""
    return model.closed_loop(fit, RATIO, band, code, closure["vctrl"], closure["zero"], float(response[0]),
                             len(response))


def model_agreement(fit, band, code, closure, response, failed):
    """The model's response from the run's start and its step error against the run (%), or None for both.

    A response the model cannot follow prints its reason after the failed prefix and leaves no figure, so the
    row that needs it fails.
    """
    try:
        modelled = model_response(fit, band, code, closure, response)
        return modelled, 100 * measure.step_error(modelled[0], response, response[0])
    except (model.ModelError, measure.MeasureError) as failure:
        print(f"{failed}: {failure}", file=sys.stderr)
        return None, None


def plot(path, response, vctrl, modelled, title, label="transistor schematic", line=False, note=None):
    """Phase error and vctrl at each reference edge after closure, with the model's from the same start."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=110)
    cycles = np.arange(len(response))
    marks = {"ls": "-", "lw": 0.9} if line else {"ls": "none", "marker": ".", "ms": 3}
    top.plot(cycles, response * 1e12, label=label, **marks)
    bottom.plot(cycles, vctrl, **marks)
    if modelled is not None:
        top.plot(cycles, modelled[0] * 1e12, "-", lw=0.9, label="model from the same start")
        bottom.plot(cycles, modelled[1], "-", lw=0.9)
    top.axhspan(-25, 25, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("reference cycles after loop closure")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    if note:
        fig.text(0.01, 0.01, note, fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def search(folder, header, netlist, vdd, corner, workers):
    """Calibration on a fit that tunes only the bands the search asks for, as the logic meets them."""
    bands, results = set(), {}
    for _ in range(model.BANDS):
        fit = characterise(folder, header, netlist, vdd, corner, workers=workers, bands=bands, results=results)
        try:
            return fit, model.calibrate(fit, RATIO)
        except model.BandNotMeasured as missing:
            bands.add(missing.band)
    raise model.ModelError(f"calibration still asks for a band after tuning {sorted(bands)}")


def start_states(bench, code, level, held=False):
    """The lock run's start code and state, and its closing state with the code stepped as the logic steps it
    (or held), with the closing state of a run that held the code throughout beside it.

    The start is the gain measurement's last state, with the pump code 0 or, held, already the trimmed code.
    """
    state_held, closing_held = bench.preset_step(code, GAIN_LEVEL, code, level, "preset_held")
    if held:
        return code, state_held, closing_held, closing_held
    state, closing = bench.preset_step(0, GAIN_LEVEL, code, level, "preset_stepped")
    return 0, state, closing, closing_held


def lock(folder, header, netlist, vdd, corner, workers, two_run=None, held=False):
    """Figures of one corner, the transistor response, and the fit, calibration and closing state behind them.

    A plan longer than the corner's single-run count goes to two_run(folder, header, netlist, vdd, corner,
    workers, fit), whose answer is returned in place of the lock run's. held starts the run with the trimmed
    code already applied, for comparison with the logic's order.
    """
    fit, cal = search(folder / "blocks", header, netlist, vdd, corner, workers)
    if cal.cal_fail:
        raise model.ModelError(f"calibration fails: band {cal.band}, counts {cal.counts}, code {cal.code}")
    level = start_level(fit, cal)

    bench = LoopBench(folder, header, netlist, vdd)
    start_code, state, closing, settled = start_states(bench, cal.code, level, held)
    f_start = bench.ring_frequency(cal.band, closing["vctrl"])

    # the model plans the run from the closing state and the divider's restart at the measured start frequency
    scale = f_start / fit.freq(cal.band, closing["vctrl"])
    cycles = plan(fit, cal.band, cal.code, closing, f_start, scale)
    if not single_run(corner, cycles):
        if two_run is None:
            raise model.ModelError(f"the plan of {cycles} closed cycles exceeds the {SINGLE_RUN_CYCLES[corner]} "
                                   f"that the transistor deck runs in 30 minutes of CPU at {corner}, "
                                   "and no two-run route is given")
        return two_run(folder, header, netlist, vdd, corner, workers, fit)

    params, t, waves, cpu, unsettled = bench.lock_run(cal.band, start_code, cal.code, level, state, settled, cycles)
    figures, response, closure = analyse(params, t, waves, vdd)
    if len(response) != cycles:
        raise SimError(f"the lock run covered {len(response)} closed cycles of the {cycles} planned")
    start_plan = replan(fit, cal.band, cal.code, closure, response, scale)
    head = {
        "band": cal.band,
        "pump_code": cal.code,
        "start_pump_code": start_code,
        "gain_delta_count": cal.delta,
        "start_level": level,
        "closing_vctrl_v": closing["vctrl"],
        "ring_bench_freq_error_pct": 100 * (f_start / (RATIO * FREF) - 1),
        "planned_cycles": cycles,
        "start_plan_cycles": start_plan,
        "closed_cycles": len(response),
    }
    head.update(unsettled)
    head.update(figures)
    head["loop_cpu_s"] = cpu
    return head, response, (fit, cal, closure)


def two_run_lock(folder, header, netlist, vdd, corner, workers, fit):
    """The settling run with behavioural ring and divider, then the whole deck started in lock with a phase step."""
    from edeclk import settle
    head, response, closure, _, step = settle.settle(folder, header, netlist, vdd, corner, workers, fit)
    if head["locked_pulled_back"] != 1:
        raise measure.MeasureError("the whole deck started in lock did not take back its planted step")
    # the settling run's ring draws nothing, so the IP's power is read in lock on the whole deck
    head["power_mw"] = head["locked_power_mw"]
    if corner in TRACK_RUN_CORNERS and head.get("power_track_en_high") != 1:
        raise measure.MeasureError("the run started in lock read its power before track_en rose")
    head["two_run"] = 1
    return head, (response, step), (fit, model.calibrate(fit, RATIO), closure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock of the transistor deck at one corner")
    parser.add_argument("--corner", help="standalone run at this corner, outside signoff")
    parser.add_argument("--dir", default="build/lock")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once in the characterisation")
    parser.add_argument("--code-held", action="store_true",
                        help="start the lock run with the trimmed code already applied, for comparison only")
    args = parser.parse_args(argv)

    try:
        corner, folder, header, netlist, vdd = bench_corner(args.corner, args.dir)
    except SimError as failure:
        parser.error(str(failure))

    try:
        figures, response, (fit, cal, closure) = lock(folder, header, netlist, vdd, corner, args.workers,
                                                      two_run=two_run_lock, held=args.code_held)
    except (SimError, BlocksError, model.ModelError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1

    if not abs(figures["start_error_ps"]) >= START_ERROR_MIN * 1e12:
        print(f"loop bench failed: start phase error {figures['start_error_ps']:.0f} ps is not at least 250 ps",
              file=sys.stderr)
        return 1

    two_run = figures.get("two_run") == 1
    if two_run:
        response, step = response
        print("lock_error_ps and the start figures come from the settling run with behavioural ring and divider "
              "(settle_step_error_pct is that run against the model, whose ring and divider it shares); "
              "step_error_pct, the locked_ figures and power_mw come from the whole transistor deck started in "
              "lock with a planted phase step")
        if "track_edge_cycle" in figures:
            print("the track_ figures come from the same run carried on past its step with track_en high from "
                  "closed edge track_edge_cycle, and power_mw and the power_ split from its last 20 cycles with "
                  "track_en high")
        else:
            print("power_mw and the power_ split come from the last 20 cycles of the run started in lock, with "
                  "track_en low")
    else:
        print("every figure comes from one lock run of the whole transistor deck")
    if args.code_held:
        print("the pump code is held from the start of the run, not stepped when presetting begins as the logic "
              "does")

    # MODEL AGREEMENT
    modelled = None
    if not two_run:
        modelled, error = model_agreement(fit, cal.band, cal.code, closure, response, "loop bench: no model comparison")
        if error is not None:
            figures["step_error_pct"] = error

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if two_run:
        plot(folder / "lock_transient.png", response, closure["vctrl_cycles"], None,
             f"Settling at ratio {RATIO}, {corner}, behavioural ring and divider",
             label="settling run, ring and divider behavioural")
        plot(folder / "step_transient.png", step["response"], step["vctrl_cycles"], step["modelled"],
             f"Step from lock at ratio {RATIO}, {corner}, transistor schematic against the model")
        if corner in TRACK_RUN_CORNERS:
            from edeclk import settle
            failures = settle.track_failures(figures)
            for failure in failures:
                print(f"loop bench failed after track_en rose: {failure}", file=sys.stderr)
            if failures:
                return 1
    else:
        plot(folder / "lock_transient.png", response, closure["vctrl_cycles"], modelled,
             f"Lock at ratio {RATIO}, {corner}, transistor schematic against the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
