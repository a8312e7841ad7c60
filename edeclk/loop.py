import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from edeclk import measure, model
from edeclk.blocks import BlocksError, characterise
from edeclk.spice import bench_corner, Run, SimError, read_columns

FREF = model.FREF
RATIO = 8
LOCK_WINDOW = 20
START_ERROR_MIN = 250e-12
START_LAG = 450e-12
DIVIDER_START_EDGES = 3
DIVIDER_DELAY = 50e-12
REF_DELAY = 20e-12
PRESET_NODES = ("vbn", "vbp", "vbpr", "vdump", "vctrl", "zero", "divider", "bias_core_gate", "bias_src",
                "bias_mirror_source", "bias_diode_source", "bias_start", "follow_load_n", "follow_tail_n",
                "follow_load_p", "follow_tail_p")
PRESET_DRIFT_MAX_MV = 0.5
HOLD_NODES = ("vbn", "vbp", "vbpr", "vdump", "vctrl")
RING_SETTLED = 5e-9
# the ring's start frequency is read at the end of preset, where the filter has settled
START_WINDOW = 20e-9

# PRESET
# The lock run starts from an operating point found with the bias, pump and filter held at their preset state,
# so preset need only last until the ring has settled and its start frequency has been read over START_WINDOW.
# The bench fails if those nodes move by more than PRESET_DRIFT_MAX_MV meanwhile.
PRESET_TIME = 30e-9
PRESET_CYCLES = round(PRESET_TIME * FREF)

# RUN LENGTH
# The model plans the run to half the lock limit, which leaves room for its 20% disagreement with the
# transistors, and the count is stretched by a fifth for the same reason.
SETTLE_TOLERANCE = 12.5e-12
RUN_MARGIN = 1.2
MODEL_HORIZON = 2000               # reference cycles of the planning model

# ROUTE
# Closed cycles that the whole transistor deck runs in 27 minutes of CPU at each corner, a tenth short of the 30
# that a lock run may take, because the same deck's CPU time moved by a tenth with the machine's load. The lock
# runs with the 30 ns preset took 3.10, 2.87 and 3.64 s of CPU per simulated nanosecond at tt, ss and ff, which
# is 7.8, 7.2 and 9.1 s per reference cycle after 35 ns before closure. A longer plan takes the two-run route
# with behavioural ring and divider.
SINGLE_RUN_CYCLES = {"tt_25C_0v70": 194, "ss_125C_0v665": 211, "ff_n40C_0v735": 163}


def bits(value, width, name):
    return {f"{name}_b{k}": (value >> k) & 1 for k in range(width)}


def sequence(f_start, closed_cycles):
    # preset for PRESET_CYCLES reference cycles, then the divider is released so that its first fb edge
    # lags the first enabled reference edge by START_LAG, give or take half a ring period
    period = 1 / FREF
    t_ref0 = 0.2e-9
    first_edge = t_ref0 + (PRESET_CYCLES + 2) * period
    latency = (DIVIDER_START_EDGES - 0.5) / f_start + DIVIDER_DELAY
    return {
        "t_ref0": t_ref0,
        "t_preset_off": t_ref0 + PRESET_CYCLES * period,
        "t_restart": first_edge + REF_DELAY + START_LAG - latency,
        "t_close": first_edge - 0.6 * period,
        "t_stop": first_edge + closed_cycles * period,
    }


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
        params = bits(code, 7, "code")
        params.update({"gain_up": int(level > 0), "gain_dn": int(level < 0)})
        figures = self.preset.simulate("loop_preset.sp", params, f"preset_{level:+d}")
        missing = [name for name in ["ic_" + node for node in PRESET_NODES] + ["preset_drift_mv"]
                   if name not in figures]
        if missing:
            raise SimError(f"loop_preset printed no figure for {', '.join(missing)}")
        if figures["preset_drift_mv"] > PRESET_DRIFT_MAX_MV:
            raise SimError(f"the preset state still moves {figures['preset_drift_mv']:.2f} mV at its end")
        return {name: figures["ic_" + name] for name in PRESET_NODES}

    def lock_run(self, band, code, level, state, f_start, cycles):
        params = sequence(f_start, cycles)
        params.update(bits(band, 4, "band"))
        params.update(bits(code, 7, "code"))
        params.update(bits(RATIO - 4, 3, "ratio"))
        params.update({"gain_up": int(level > 0), "gain_dn": int(level < 0)})
        params.update({"ic_" + name: value for name, value in state.items()})
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        figures = self.loop.simulate("loop_lock.sp", params, "lock")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        drift = hold_drift(figures, state)
        t, waves = read_columns(self.loop.folder / "loop_wave.txt", 6)
        return params, t, waves, cpu, drift


def hold_drift(figures, state):
    """Largest move (mV) of the bias, pump and filter from their preset state by the end of preset."""
    missing = [node for node in HOLD_NODES if "hold_" + node not in figures]
    if missing:
        raise SimError(f"loop_lock printed no hold figure for {', '.join(missing)}")
    drift = float(np.max(np.abs([figures["hold_" + node] - state[node] for node in HOLD_NODES]))) * 1e3
    if not drift <= PRESET_DRIFT_MAX_MV:
        raise SimError(f"the bias, pump and filter moved {drift:.2f} mV from their preset state during preset")
    return drift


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
    f_preset = measure.frequency(t, ck0, level, max(RING_SETTLED, params["t_preset_off"] - START_WINDOW),
                                 params["t_preset_off"])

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


def lock(folder, header, netlist, vdd, corner, workers, two_run=None):
    """Figures of one corner, the transistor response, and the fit, calibration and closing state behind them.

    A plan longer than the corner's single-run count goes to two_run(folder, header, netlist, vdd, corner,
    workers, fit), whose answer is returned in place of the lock run's.
    """
    fit, cal = search(folder / "blocks", header, netlist, vdd, corner, workers)
    if cal.cal_fail:
        raise model.ModelError(f"calibration fails: band {cal.band}, counts {cal.counts}, code {cal.code}")
    level = start_level(fit, cal)

    bench = LoopBench(folder, header, netlist, vdd)
    state = bench.preset_state(cal.code, level)
    f_start = bench.ring_frequency(cal.band, state["vctrl"])

    # the model plans the run from the measured start frequency and the designed start lag
    scale = f_start / fit.freq(cal.band, state["vctrl"])
    planned, _ = model.closed_loop(fit, RATIO, cal.band, cal.code, state["vctrl"], state["zero"], START_LAG,
                                   MODEL_HORIZON, freq_scale=scale)
    cycles = closed_cycles(planned)
    if not single_run(corner, cycles):
        if two_run is None:
            raise model.ModelError(f"the plan of {cycles} closed cycles exceeds the {SINGLE_RUN_CYCLES[corner]} "
                                   f"that the transistor deck runs in 30 minutes of CPU at {corner}, "
                                   "and no two-run route is given")
        return two_run(folder, header, netlist, vdd, corner, workers, fit)

    params, t, waves, cpu, drift = bench.lock_run(cal.band, cal.code, level, state, f_start, cycles)
    figures, response, closure = analyse(params, t, waves, vdd)
    if len(response) != cycles:
        raise SimError(f"the lock run covered {len(response)} closed cycles of the {cycles} planned")
    head = {
        "band": cal.band,
        "pump_code": cal.code,
        "gain_delta_count": cal.delta,
        "start_level": level,
        "preset_vctrl_v": state["vctrl"],
        "ring_bench_freq_error_pct": 100 * (f_start / (RATIO * FREF) - 1),
        "hold_drift_mv": drift,
        "planned_cycles": cycles,
        "closed_cycles": len(response),
    }
    head.update(figures)
    head["loop_cpu_s"] = cpu
    return head, response, (fit, cal, closure)


def two_run_lock(folder, header, netlist, vdd, corner, workers, fit):
    """The settling run with behavioural ring and divider, then ten cycles of the whole deck started in lock."""
    from edeclk import settle
    head, response, closure, _, _ = settle.settle(folder, header, netlist, vdd, corner, workers, fit)
    if head["locked_pulled_back"] != 1:
        raise measure.MeasureError("the whole deck started in lock did not take back its planted offset")
    # the settling run's ring draws nothing, so the IP's power is read in lock on the whole deck
    head["power_mw"] = head["locked_power_mw"]
    head["two_run"] = 1
    return head, response, (fit, model.calibrate(fit, RATIO), closure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock of the transistor deck at one corner")
    parser.add_argument("--corner", help="standalone run at this corner, outside signoff")
    parser.add_argument("--dir", default="build/lock")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once in the characterisation")
    args = parser.parse_args(argv)

    try:
        corner, folder, header, netlist, vdd = bench_corner(args.corner, args.dir)
    except SimError as failure:
        parser.error(str(failure))

    try:
        figures, response, (fit, cal, closure) = lock(folder, header, netlist, vdd, corner, args.workers,
                                                      two_run=two_run_lock)
    except (SimError, BlocksError, model.ModelError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1

    if not abs(figures["start_error_ps"]) >= START_ERROR_MIN * 1e12:
        print(f"loop bench failed: start phase error {figures['start_error_ps']:.0f} ps is not at least 250 ps",
              file=sys.stderr)
        return 1

    # MODEL AGREEMENT
    # A response the model cannot follow leaves step_error_pct unprinted, so its row fails.
    modelled = None
    try:
        modelled = model_response(fit, cal.band, cal.code, closure, response)
        figures["step_error_pct"] = 100 * measure.step_error(modelled[0], response, response[0])
    except (model.ModelError, measure.MeasureError) as failure:
        print(f"loop bench: no model comparison: {failure}", file=sys.stderr)

    two_run = figures.get("two_run") == 1
    if two_run:
        print("lock_error_ps, step_error_pct and the start figures come from the settling run with behavioural "
              "ring and divider; the locked_ figures and power_mw from ten reference cycles of the whole "
              "transistor deck started in lock")
    else:
        print("every figure comes from one lock run of the whole transistor deck")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    if two_run:
        plot(folder / "lock_transient.png", response, closure["vctrl_cycles"], modelled,
             f"Settling at ratio {RATIO}, {corner}, behavioural ring and divider against the model",
             label="settling run, ring and divider behavioural")
    else:
        plot(folder / "lock_transient.png", response, closure["vctrl_cycles"], modelled,
             f"Lock at ratio {RATIO}, {corner}, transistor schematic against the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
