import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from edeclk import loop, measure, model
from edeclk.blocks import BlocksError
from edeclk.spice import bench_corner, Run, SimError, read_columns

RATIO = loop.RATIO
FREF = loop.FREF

# BEHAVIOURAL RING AND DIVIDER
EDGE = 20e-12                   # 10 to 90% of ck0 and fb
TRACK = 10e-12                  # the divider's hold of the ring phase while restart is high

# STEP RUN
# The whole deck starts in lock with fb STEP off its lock point and runs until the model's response to that step
# has settled, stretched as the lock run's plan is.
LOCKED_RESTART = loop.RING_SETTLED
LOCKED_HOLD_CYCLES = 12            # free fb periods timed before the probe
STEP = 250e-12
# the probe sits in the middle of the reference's low half, where the restarted source agrees with the old one
PROBE_PHASE = 0.75
# the first new reference edge comes within one fb period after this lead from the probe
PROBE_LEAD = 2e-9
PLACEMENT_TOLERANCE = 5e-12
MIN_OFFSET = 5e-12

# RING CURVE
def ring_curve(fit, band):
    """Knots, cubic coefficients of each interval (highest power first, in powers of the distance from its lower
    knot) and the end slopes of the band's fitted tuning curve, PCHIP inside the table as in the model."""
    if fit.freq_hz[band] is None:
        raise model.BandNotMeasured(band)
    curve = PchipInterpolator(np.asarray(fit.vctrl, dtype=float), np.asarray(fit.freq_hz[band], dtype=float))
    slope = curve.derivative()
    knots = np.asarray(curve.x)
    return knots, curve.c.T, (float(slope(knots[0])), float(slope(knots[-1])))


def curve_value(knots, coefficients, slopes, vctrl):
    """The curve as the deck evaluates it."""
    v = np.asarray(vctrl, dtype=float)
    piece = np.clip(np.searchsorted(knots, v, side="right") - 1, 0, len(knots) - 2)
    d = v - knots[piece]
    c = np.asarray(coefficients)[piece]
    inside = ((c[..., 0] * d + c[..., 1]) * d + c[..., 2]) * d + c[..., 3]
    low = coefficients[0][3] + slopes[0] * (v - knots[0])
    last = coefficients[-1]
    width = knots[-1] - knots[-2]
    high = ((last[0] * width + last[1]) * width + last[2]) * width + last[3] + slopes[1] * (v - knots[-1])
    return np.where(v < knots[0], low, np.where(v > knots[-1], high, inside))


def ring_source(knots, coefficients, slopes):
    """Node ring_ghz at the ring's frequency for the voltage on vctrl: straight lines with the end slopes outside
    the knots, each interval's cubic inside."""
    knots = np.asarray(knots, dtype=float)
    coefficients = np.asarray(coefficients, dtype=float)
    if knots.ndim != 1 or len(knots) < 2 or coefficients.shape != (len(knots) - 1, 4):
        raise model.ModelError(f"ring curve needs n knots and n - 1 rows of 4 coefficients, got {knots.shape} "
                               f"and {coefficients.shape}")
    if not (np.all(np.isfinite(knots)) and np.all(np.isfinite(coefficients)) and np.all(np.isfinite(slopes))):
        raise model.ModelError("ring curve holds a non-finite value")
    if np.any(np.diff(knots) <= 0):
        raise model.ModelError("ring curve's knots do not rise")
    ghz = lambda value: f"{value / 1e9:+.9g}"
    top = float(curve_value(knots, coefficients, slopes, knots[-1]))
    terms = [f"x<{knots[0]:.6f} ? {ghz(coefficients[0][3])}{ghz(slopes[0])}*(x-{knots[0]:.6f})"]
    for k, (c3, c2, c1, c0) in enumerate(coefficients):
        d = f"(x-{knots[k]:.6f})"
        terms.append(f"x<{knots[k + 1]:.6f} ? (({ghz(c3)}*{d}{ghz(c2)})*{d}{ghz(c1)})*{d}{ghz(c0)}")
    terms.append(f"{ghz(top)}{ghz(slopes[1])}*(x-{knots[-1]:.6f})")
    lines = ["+ " + term + " :" for term in terms[:-1]] + ["+ " + terms[-1]]
    return "Bring ring_ghz 0 V=\n" + "\n".join(lines).replace("x", "v(vctrl)") + "\n"


def sharpness(rate, edge=EDGE):
    """Gain of tanh(gain sin(2 pi x)) that gives a 10 to 90% edge of the given time at the given rate of x."""
    return math.atanh(0.8) / (math.pi * rate * edge)


def behaviour_params(fit, ratio=RATIO):
    return {"ratio": ratio, "start_edges": loop.DIVIDER_START_EDGES, "divider_delay_s": fit.divider_delay_s,
            "track_s": TRACK, "ck_sharpness": sharpness(ratio * FREF), "fb_sharpness": sharpness(FREF)}


def correction(errors, lock_point, vctrl, drift):
    """Figures of a planted offset's correction from the phase errors and vctrl at each closed reference edge.

    drift is the free-running ring's phase error gain a reference cycle. The correction is what the loop moved
    the error against the free ring by the last edge. Its sign is right when it takes back at least half the start
    offset and the first pump cycle moves vctrl the way that cuts the offset (up for a late fb, since the ring
    speeds up with vctrl).
    """
    errors = np.asarray(errors, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if errors.ndim != 1 or errors.shape != vctrl.shape or len(errors) < 3:
        raise measure.MeasureError(f"need equal series of at least 3 errors and vctrl values, got "
                                   f"{errors.shape} and {vctrl.shape}")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vctrl)) and np.isfinite(lock_point)
            and np.isfinite(drift)):
        raise measure.MeasureError("a closed cycle has no fb edge or no vctrl value")
    start = errors[0] - lock_point
    end = errors[-1] - lock_point
    if abs(start) < MIN_OFFSET:
        raise measure.MeasureError(f"start offset of {start * 1e12:.1f} ps is too small to show a correction")
    pulled = end - (start + (len(errors) - 1) * drift)
    step = vctrl[1] - vctrl[0]
    right = pulled * start < 0 and abs(pulled) >= abs(start) / 2 and step * start > 0
    return {"start_offset_ps": start * 1e12, "end_offset_ps": end * 1e12, "correction_ps": pulled * 1e12,
            "vctrl_step_mv": step * 1e3, "pulled_back": int(right)}


# SETTLING RUN ANALYSIS
def analyse(params, t, waves, vdd):
    """The lock run's analysis, with the supply power renamed: the behavioural ring and divider draw nothing."""
    figures, response, closure = loop.analyse(params, t, waves, vdd)
    figures["settle_transistor_power_mw"] = figures.pop("power_mw")
    _, fb, _, _, _, ck0 = waves
    counts = loop.ring_counts(t, ck0, fb, vdd / 2, params["t_close"], t[-1])
    figures["settle_ring_cycles_min"], figures["settle_ring_cycles_max"] = loop.count_check(counts)
    return figures, response, closure


def locked_state(params, t, waves, vdd, cycles=loop.LOCK_WINDOW):
    """vctrl, the zero node and the phase error, each the mean over the last cycles of a settled run."""
    ref, fb, vctrl, zero, _, _ = waves
    ref_edges = measure.crossings(t, ref, vdd / 2)
    ref_edges = ref_edges[ref_edges > params["t_close"]]
    fb_edges = measure.crossings(t, fb, vdd / 2)
    if len(ref_edges) < cycles + 1:
        raise measure.MeasureError(f"run holds {len(ref_edges)} closed reference edges, fewer than {cycles + 1}")
    start, stop = ref_edges[-(cycles + 1)], ref_edges[-1]
    at, error = measure.phase_errors(ref_edges, fb_edges)
    window = (at >= start) & (at < stop)
    if np.count_nonzero(window) != cycles:
        raise measure.MeasureError(f"{np.count_nonzero(window)} fb edges in the last {cycles} reference cycles")
    inside = (t >= start) & (t <= stop)
    return {"vctrl": float(np.mean(vctrl[inside])), "zero": float(np.mean(zero[inside])),
            "lock_point": float(np.mean(error[window]))}


def model_locked_state(fit, band, code, closing, f_start, cycles=loop.LOCK_WINDOW):
    """vctrl, the zero node and the phase error of the model's lock, from the lock run's closing state."""
    lag = loop.restart_lags(f_start, fit.divider_delay_s)[0]
    errors, vctrls = model.closed_loop(fit, RATIO, band, code, closing["vctrl"], closing["zero"], lag,
                                       loop.MODEL_HORIZON)
    if model.settled_after(errors, loop.SETTLE_TOLERANCE) is None:
        raise model.ModelError(f"the model does not settle within {len(errors)} cycles from the closing state")
    vctrl = float(np.mean(vctrls[-cycles:]))
    return {"vctrl": vctrl, "zero": vctrl, "lock_point": float(np.mean(errors[-cycles:]))}


# STEP RUN ANALYSIS
def step_cycles(fit, band, code, locked):
    """Closed cycles of the step run: the model's response to a step either way, settled and stretched."""
    longest = 0
    for sign in (1, -1):
        errors, _ = model.closed_loop(fit, RATIO, band, code, locked["vctrl"], locked["zero"],
                                      locked["lock_point"] + sign * STEP, loop.MODEL_HORIZON)
        settled = model.settled_after(errors, loop.SETTLE_TOLERANCE)
        if settled is None:
            raise model.ModelError(f"the model's response to a {sign * STEP * 1e12:+.0f} ps step does not settle "
                                   f"to {loop.SETTLE_TOLERANCE * 1e12:.1f} ps within {len(errors)} cycles")
        longest = max(longest, math.ceil(loop.RUN_MARGIN * settled))
    return longest


def track_cycles(fit, band, code, locked):
    """Closed reference cycles from the step run's first compared edge to the edge on which track_en rises, for a
    late and an early step: where the logic raises locked on the model's response, model.TRACK_WINDOWS windows
    later."""
    cycles = {}
    for name, sign in (("late", 1), ("early", -1)):
        errors, _ = model.closed_loop(fit, RATIO, band, code, locked["vctrl"], locked["zero"],
                                      locked["lock_point"] + sign * STEP, loop.MODEL_HORIZON)
        errors = np.asarray(errors, dtype=float)
        if not np.all(np.isfinite(errors)):
            raise model.ModelError(f"the model's response to a {sign * STEP * 1e12:+.0f} ps step slips a cycle")
        fb_edges = np.arange(len(errors)) / FREF + errors
        rise = model.lock_rise(fb_edges, len(errors) - 1)
        if rise is None:
            raise model.ModelError(f"locked does not rise within {len(errors)} cycles of a "
                                   f"{sign * STEP * 1e12:+.0f} ps step in the model")
        cycles[name] = rise + model.TRACK_WINDOWS * model.LOCK_WINDOW_CYCLES
    return cycles


def closed_edges(printed, t, waves, vdd, cycles):
    """The reference and fb edges at the PFD from the first compared edge, cycles + 1 of each."""
    ref, fb = waves[0], waves[1]
    missing = [name for name in ("t_close", "free_period_ps", "planted_ps") if name not in printed]
    if missing:
        raise SimError(f"lock_hold printed no {', '.join(missing)}")
    ref_edges = measure.crossings(t, ref, vdd / 2)
    ref_edges = ref_edges[ref_edges > printed["t_close"]][:cycles + 1]
    fb_edges = measure.crossings(t, fb, vdd / 2)
    fb_edges = fb_edges[fb_edges > printed["t_close"]][:cycles + 1]
    if len(ref_edges) < cycles + 1 or len(fb_edges) < cycles + 1:
        raise measure.MeasureError(f"{len(ref_edges)} reference and {len(fb_edges)} fb edges after the loop "
                                   f"closed, fewer than {cycles + 1}")
    return ref_edges, fb_edges


def locked_analyse(params, printed, t, waves, vdd, cycles, total=None):
    """Figures of the run started in lock over its first cycles closed cycles, the phase error at each reference
    edge, and vctrl and the zero node there. Power is read over the end of all total closed cycles."""
    total = cycles if total is None else total
    if total < cycles:
        raise measure.MeasureError(f"a run of {total} closed cycles cannot hold a step response of {cycles}")
    ref, fb, vctrl, zero, current, ck0, vbn = waves[:7]
    level = vdd / 2
    all_ref, all_fb = closed_edges(printed, t, waves, vdd, total)
    ref_edges, fb_edges = all_ref[:cycles + 1], all_fb[:cycles + 1]
    errors = measure.errors_in_order(ref_edges, fb_edges)
    counts = loop.ring_counts(t, ck0, fb, level, fb_edges[0], fb_edges[-1])
    low, high = loop.count_check(counts)
    drift = printed["free_period_ps"] * 1e-12 - 1 / FREF
    vctrl_cycles = np.interp(ref_edges, t, vctrl)
    found = correction(errors, params["lock_point_s"], vctrl_cycles, drift)
    misplaced = found["start_offset_ps"] - printed["planted_ps"]
    if abs(misplaced) > PLACEMENT_TOLERANCE * 1e12:
        raise measure.MeasureError(f"the first closed fb edge lands {misplaced:+.1f} ps from its planted place")
    # power over the settled end of the whole run
    window = all_ref[-min(loop.LOCK_WINDOW, total) - 1:]
    t_track = printed.get("t_track", 0.0)
    figures = {
        "locked_closed_cycles": cycles,
        "locked_ring_cycles_min": low,
        "locked_ring_cycles_max": high,
        "locked_fb_mhz": cycles / (fb_edges[-1] - fb_edges[0]) / 1e6,
        "locked_free_freq_error_ppm": (1 / (FREF * printed["free_period_ps"] * 1e-12) - 1) * 1e6,
        "locked_lock_point_ps": params["lock_point_s"] * 1e12,
        "locked_planted_ps": printed["planted_ps"],
        "locked_start_offset_ps": found["start_offset_ps"],
        "locked_end_offset_ps": found["end_offset_ps"],
        "locked_correction_ps": found["correction_ps"],
        "locked_vctrl_step_mv": found["vctrl_step_mv"],
        "locked_pulled_back": found["pulled_back"],
        "locked_bias_error_mv": (float(np.interp(ref_edges[0], t, vbn)) - params["ic_vbn"]) * 1e3,
        "locked_run_cycles": total,
        "locked_power_mw": measure.average_power(t, -current, vdd, window[0], window[-1]) * 1e3,
        "power_track_en_high": int(0 < t_track < window[0]),
    }
    closure = {"vctrl": float(vctrl_cycles[0]), "zero": float(np.interp(ref_edges[0], t, zero)),
               "vctrl_cycles": vctrl_cycles}
    return figures, errors, closure


def track_analyse(printed, t, waves, vdd, total):
    """The tracking onset's figures of the step run, which printed the closed edge on which track_en rose."""
    if "track_cycles" not in printed:
        raise SimError("lock_hold printed no track_cycles")
    ref_edges, fb_edges = closed_edges(printed, t, waves, vdd, total)
    return loop.track_analyse(ref_edges, fb_edges, t, waves, vdd, int(round(printed["track_cycles"])))


class SettleBench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.settle = Run(self.folder / "settle", header, netlist, top=False)
        self.locked = Run(self.folder / "locked", header, netlist)

    def settle_run(self, fit, band, start_code, code, level, state, closing_held, cycles, max_step,
                   start_level=loop.GAIN_LEVEL, first=0):
        """Run (a): the lock run's sequence and start state with the ring and divider behavioural."""
        params = loop.pins(band, start_code, code, level, state, cycles, start_level=start_level,
                           preset_cycles=loop.RUN_PRESET_CYCLES)
        params.update(behaviour_params(fit))
        params["max_step"] = max_step
        (self.settle.folder / "ring.spice").write_text(ring_source(*ring_curve(fit, band)))
        figures, refined = loop.simulate_stepped(self.settle, "settle_lock.sp", params, "settle", first)
        cpu = self.settle.cpu_s
        unsettled = loop.bias_unsettled(figures, closing_held)
        unsettled["settle_step_limit_ps"] = max_step * 1e12
        unsettled["settle_fine_step"] = refined
        t, waves = read_columns(self.settle.folder / "settle_wave.txt", 6)
        return params, t, waves, cpu, unsettled

    def locked_run(self, band, code, settled, locked, cycles, max_step, hold_cycles=None, track=None, first=0):
        """Run (b): the whole transistor deck from the locked state, bias settled with the code, fb STEP off, and
        track_en rising on the closed edge that track gives for a late or an early step, or never."""
        hold_cycles = LOCKED_HOLD_CYCLES if hold_cycles is None else hold_cycles
        track = track or {"late": 0, "early": 0}
        period = 1 / FREF
        t_ref0 = loop.sequence(0)["t_ref0"]
        t_probe = t_ref0 + (hold_cycles + PROBE_PHASE) * period
        params = {
            "t_ref0": t_ref0,
            "t_restart": LOCKED_RESTART,
            "t_probe": t_probe,
            "probe_lead": PROBE_LEAD,
            "t_stop": t_probe + PROBE_LEAD + (cycles + 1.5) * period,
            "offset_s": STEP,
            "lock_point_s": locked["lock_point"],
            "pin_delay": loop.PIN_DELAY,
            "track_cycles_late": track["late"],
            "track_cycles_early": track["early"],
            "max_step": max_step,
        }
        params.update(loop.bits(band, 4, "band"))
        params.update(loop.bits(code, 7, "code"))
        params.update(loop.bits(RATIO - 4, 3, "ratio"))
        held = dict(settled, vctrl=locked["vctrl"], zero=locked["zero"], divider=locked["vctrl"],
                    vdump=locked["vctrl"])
        params.update({"ic_" + name: value for name, value in held.items()})
        top = self.locked.folder / "top.spice"
        top.write_text(loop.sensed_top(top.read_text()))
        printed, refined = loop.simulate_stepped(self.locked, "lock_hold.sp", params, "locked", first)
        printed["locked_fine_step"] = refined
        cpu = self.locked.cpu_s
        t, waves = read_columns(self.locked.folder / "locked_wave.txt", 8 + len(loop.GROUPS))
        return params, printed, t, waves, cpu


# CORNER
def settle(folder, header, netlist, vdd, corner, workers, fit=None, start=None):
    """Both runs at one corner: figures of each, and each run's response with the model's from the same start.

    start is what loop.start_states gave for the logic's whole preset with the code stepped, when the lock bench
    has already run those preset decks.
    """
    if fit is None:
        fit, cal = loop.search(folder / "blocks", header, netlist, vdd, corner, workers)
    else:
        cal = model.calibrate(fit, RATIO)
    if cal.cal_fail:
        raise model.ModelError(f"calibration fails: band {cal.band}, counts {cal.counts}, code {cal.code}")
    level = loop.start_level(fit, cal)
    presets = loop.LoopBench(folder, header, netlist, vdd)
    if start is None:
        start = loop.start_states(presets, cal.code, level, preset_cycles=loop.RUN_PRESET_CYCLES)
    start_code, start_gain, state, closing, closing_held = start

    # the behavioural ring starts exactly on the fit, so the plan needs no frequency scale
    f_start = fit.freq(cal.band, closing["vctrl"])
    cycles = loop.plan(fit, cal.band, cal.code, closing, f_start)

    # STEP RUN START
    # The step run starts from the model's lock rather than from the end of the settling run, so that the two
    # runs go side by side. The settling run's ring and divider are the model's own fits, so both reach the same
    # vctrl, and the settling run's own lock state is printed beside the model's.
    locked = model_locked_state(fit, cal.band, cal.code, closing, f_start)
    locked_cycles = step_cycles(fit, cal.band, cal.code, locked)
    track = track_cycles(fit, cal.band, cal.code, locked) if corner in loop.TRACK_RUN_CORNERS else None
    run_cycles = locked_cycles if track is None else max(locked_cycles, max(track.values()) + loop.TRACK_CYCLES)
    settled = presets.preset_state(cal.code, level)

    # STEP LIMITS
    # Both runs take the lock run's limit, a fiftieth of a ring period or the finer limit that the corner starts
    # with, and repeat a run that stalls with the finer limits. The step run's ring starts in lock.
    settle_step, first = loop.corner_step(corner, max(f_start, RATIO * FREF))
    locked_step, _ = loop.corner_step(corner, RATIO * FREF)

    bench = SettleBench(folder, header, netlist, vdd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(bench.settle_run, fit, cal.band, start_code, cal.code, level, state, closing_held,
                               cycles, settle_step, start_gain, first)
        stepping = pool.submit(bench.locked_run, cal.band, cal.code, settled, locked, run_cycles, locked_step,
                               track=track, first=first)
        params, t, waves, settle_cpu, unsettled = settling.result()
        locked_params, printed, t_locked, locked_waves, locked_cpu = stepping.result()

    figures, response, closure = analyse(params, t, waves, vdd)
    if len(response) != cycles:
        raise SimError(f"the settling run covered {len(response)} closed cycles of the {cycles} planned")
    start_plan = loop.replan(fit, cal.band, cal.code, closure, response)
    head = {"band": cal.band, "pump_code": cal.code, "start_pump_code": start_code, "start_level": level,
            "closing_vctrl_v": closing["vctrl"], "planned_cycles": cycles, "start_plan_cycles": start_plan,
            "closed_cycles": len(response)}
    head.update(unsettled)
    head.update(figures)
    head["settle_cpu_s"] = settle_cpu

    # The settling run's ring and divider are the model's own fits, so its agreement is printed apart and never
    # stands for the model agreement.
    modelled, error = loop.model_agreement(fit, cal.band, cal.code, closure, response,
                                           "settle bench: no model comparison on the settling run")
    if error is not None:
        head["settle_step_error_pct"] = error
    reached = locked_state(params, t, waves, vdd)
    head["settle_locked_vctrl_v"] = reached["vctrl"]
    head["settle_lock_point_ps"] = reached["lock_point"] * 1e12
    head["model_locked_vctrl_v"] = locked["vctrl"]
    head["model_lock_point_ps"] = locked["lock_point"] * 1e12

    # STEP RUN
    # The step response is compared up to the edge on which track_en rises. A response the model cannot follow
    # leaves step_error_pct unprinted, as in the lock run on the whole deck.
    step_cycles_run = locked_cycles
    if track is not None:
        expected = track["late"] if printed.get("planted_ps", 0) > 0 else track["early"]
        if printed.get("track_cycles") != expected:
            raise SimError(f"lock_hold raised track_en on closed edge {printed.get('track_cycles')}, not {expected}")
        step_cycles_run = min(locked_cycles, expected)
    figures, step_response, step_closure = locked_analyse(locked_params, printed, t_locked, locked_waves, vdd,
                                                          step_cycles_run, run_cycles)
    head["locked_planned_cycles"] = locked_cycles
    head["locked_step_limit_ps"] = locked_params["max_step"] * 1e12
    head["locked_fine_step"] = printed["locked_fine_step"]
    head.update(figures)
    if track is not None:
        head.update(track_analyse(printed, t_locked, locked_waves, vdd, run_cycles))
    window = closed_edges(printed, t_locked, locked_waves, vdd, run_cycles)[0][-min(loop.LOCK_WINDOW, run_cycles) - 1:]
    head.update(loop.supply_split(t_locked, locked_waves, vdd, window[0], window[-1]))
    head["locked_cpu_s"] = locked_cpu
    step_modelled, error = loop.model_agreement(fit, cal.band, cal.code, step_closure, step_response,
                                                "settle bench: no model comparison on the step run")
    if error is not None:
        head["step_error_pct"] = error
    step = {"response": step_response, "vctrl_cycles": step_closure["vctrl_cycles"], "modelled": step_modelled}
    return head, response, closure, modelled, step


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling run with behavioural ring and divider, then the "
                                                 "whole transistor deck started in lock with a phase step")
    parser.add_argument("--corner", help="standalone run at this corner, outside signoff")
    parser.add_argument("--dir", default="build/settle")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once in the characterisation")
    parser.add_argument("--fit", help="take the fitted blocks from this JSON file instead of characterising")
    args = parser.parse_args(argv)

    try:
        corner, folder, header, netlist, vdd = bench_corner(args.corner, args.dir)
        fit = None if args.fit is None else model.Fit.from_json(args.fit)
        figures, response, closure, modelled, step = settle(folder, header, netlist, vdd, corner, args.workers, fit)
    except (SimError, BlocksError, model.ModelError, measure.MeasureError) as failure:
        print(f"settle bench failed: {failure}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    loop.plot(folder / "settle_transient.png", response, closure["vctrl_cycles"], modelled,
              f"Settling run at ratio {RATIO}, {corner}: ring and divider behavioural, other blocks transistors",
              label="settling run, behavioural ring and divider")
    loop.plot(folder / "step_transient.png", step["response"], step["vctrl_cycles"], step["modelled"],
              f"Step from lock at ratio {RATIO}, {corner}, transistor schematic against the model")
    if not abs(figures["start_error_ps"]) >= loop.START_ERROR_MIN * 1e12:
        print(f"settle bench failed: start phase error {figures['start_error_ps']:.0f} ps is not at least "
              f"{loop.START_ERROR_MIN * 1e12:.0f} ps", file=sys.stderr)
        return 1
    if not figures["locked_pulled_back"]:
        print("settle bench failed: the run started in lock did not take back its planted offset", file=sys.stderr)
        return 1
    if corner in loop.TRACK_RUN_CORNERS and loop.reported_track_failures(figures, "settle bench"):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
