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
RING_SETTLED = 5e-9
# the ring's start frequency is read at the end of preset, where the filter has settled
START_WINDOW = 20e-9

# PRESET
# Under uic ngspice does not start the transistors' charges at the .ic voltages, and the first step throws the
# bias core's gate line from its preset state to near 0 V. The core takes about 150 ns to bring the pump current
# back within 1%, and at a gain-step level the filter needs as long again at ss to return to its level, so the
# lock run holds preset for 300 ns before the loop closes.
PRESET_TIME = 300e-9
PRESET_CYCLES = round(PRESET_TIME * FREF)

# RUN LENGTH
# The model plans the run to half the lock limit, which leaves room for its 20% disagreement with the
# transistors, and the count is stretched by a fifth for the same reason.
SETTLE_TOLERANCE = 12.5e-12
RUN_MARGIN = 1.2
# 550 ns, about 1700 s of CPU at ss with the preset, inside the 30 minutes a corner that the run may take
MAX_CLOSED_CYCLES = 220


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
    settled = model.settled_after(np.asarray(planned_errors, dtype=float), SETTLE_TOLERANCE)
    if settled is None:
        return MAX_CLOSED_CYCLES
    return min(math.ceil(RUN_MARGIN * settled) + LOCK_WINDOW, MAX_CLOSED_CYCLES)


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
        self.loop.simulate("loop_lock.sp", params, "lock")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        t, waves = read_columns(self.loop.folder / "loop_wave.txt", 6)
        return params, t, waves, cpu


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


def plot(path, response, vctrl, modelled, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=110)
    cycles = np.arange(len(response))
    top.plot(cycles, response * 1e12, ".", ms=3, label="transistor schematic")
    bottom.plot(cycles, vctrl, ".", ms=3)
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


def lock(folder, header, netlist, vdd, corner, workers):
    """Figures of one corner, the transistor response, and the fit, calibration and closing state behind them."""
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
                                   MAX_CLOSED_CYCLES, freq_scale=scale)
    cycles = closed_cycles(planned)

    params, t, waves, cpu = bench.lock_run(cal.band, cal.code, level, state, f_start, cycles)
    figures, response, closure = analyse(params, t, waves, vdd)
    head = {
        "band": cal.band,
        "pump_code": cal.code,
        "gain_delta_count": cal.delta,
        "start_level": level,
        "preset_vctrl_v": state["vctrl"],
        "ring_bench_freq_error_pct": 100 * (f_start / (RATIO * FREF) - 1),
        "closed_cycles": cycles,
    }
    head.update(figures)
    head["loop_cpu_s"] = cpu
    return head, response, (fit, cal, closure)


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
        figures, response, (fit, cal, closure) = lock(folder, header, netlist, vdd, corner, args.workers)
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

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    plot(folder / "lock_transient.png", response, closure["vctrl_cycles"], modelled,
         f"Lock at ratio {RATIO}, {corner}, transistor schematic against the model")
    return 0


if __name__ == "__main__":
    sys.exit(main())
