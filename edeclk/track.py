import math
from pathlib import Path

import numpy as np

from edeclk import model
from edeclk.errors import BlocksError
from edeclk.spice import Run, SimError, read_columns

GM_SPAN = 0.01          # half-span of the transconductance's differences, V
DRIVE = 0.03            # input offset of the output-range sweeps and of the step, as in the decks, V
USABLE_SHARE = 0.5      # an output end is usable while it still gives half its mid-range current
TRACK_STEP = 0.025      # step of vtrack and vctrl for the ring's two gains, V
SETTLE_TOLERANCE = 1e-3
RELEASE = 400e-9        # track_en rises, as in benches/track_step.sp
SLOPE_FROM = 1e-6       # the integration's slope is fitted from here to the end of the run
RESET_TOLERANCE = model.TRACK_RESET_TOLERANCE
# The reset run's two copies must end within this of the DC run's reset level, or they had not settled.
RESET_AGREEMENT = 1e-3

# BUDGET
FT_LOW, FT_HIGH = 5e3, 20e3
FC_SHARE = 300          # fc must be at least this many times f_t


def _sweep(x, y, what):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
        raise BlocksError(f"{what}: need two equal sweeps of three or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BlocksError(f"{what}: the sweep holds a non-finite value")
    if np.any(np.diff(x) <= 0):
        raise BlocksError(f"{what}: the swept voltage does not rise")
    return x, y


def _inside(x, low, high, what):
    if low < x[0] or high > x[-1]:
        raise BlocksError(f"{what}: {low:.4f} to {high:.4f} V is outside the sweep {x[0]:.4f} to {x[-1]:.4f} V")


# TRANSCONDUCTOR
def transconductance(vctrl, current, mid, span=GM_SPAN):
    """gm (S) at mid, its sourcing half (mid to mid + span) and sinking half, and the current at mid (A).

    current is the net current onto the capacitor, positive when the block sources it.
    """
    vctrl, current = _sweep(vctrl, current, "transconductance")
    _inside(vctrl, mid - span, mid + span, "transconductance")
    at = lambda v: float(np.interp(v, vctrl, current))
    centre = at(mid)
    sourcing = (at(mid + span) - centre) / span
    sinking = (centre - at(mid - span)) / span
    return 0.5 * (sourcing + sinking), sourcing, sinking, centre


def balance(vctrl, current):
    """vctrl (V) at which the net current onto the capacitor is zero."""
    vctrl, current = _sweep(vctrl, current, "balance")
    signs = np.sign(current)
    hits = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(hits) != 1:
        raise BlocksError(f"balance: the current crosses zero {len(hits)} times over the sweep")
    k = hits[0]
    if current[k + 1] == current[k]:
        return float(vctrl[k])
    return float(vctrl[k] - current[k] * (vctrl[k + 1] - vctrl[k]) / (current[k + 1] - current[k]))


def usable_ends(vtrack, sourcing, sinking, mid, share=USABLE_SHARE):
    """Lowest and highest vtrack (V) at which the output still gives share of its current at mid.

    sourcing is swept with vctrl above vdd/2 and must be positive at mid, sinking with vctrl below and negative.
    The high end is where sourcing falls to share, the low end where sinking does.
    """
    vtrack, sourcing = _sweep(vtrack, sourcing, "sourcing")
    vtrack, sinking = _sweep(vtrack, sinking, "sinking")
    _inside(vtrack, mid, mid, "usable ends")
    source_mid = float(np.interp(mid, vtrack, sourcing))
    sink_mid = float(np.interp(mid, vtrack, sinking))
    if not source_mid > 0 or not sink_mid < 0:
        raise BlocksError(f"usable ends: the output gives {source_mid:.3g} A sourcing and {sink_mid:.3g} A "
                          "sinking at mid-range")

    def end(values, threshold, upward):
        order = np.nonzero(vtrack >= mid)[0] if upward else np.nonzero(vtrack <= mid)[0][::-1]
        previous = None
        for k in order:
            if values[k] < threshold:
                if previous is None:
                    return float(vtrack[k])
                v0, v1, y0, y1 = vtrack[previous], vtrack[k], values[previous], values[k]
                return float(v0 + (threshold - y0) * (v1 - v0) / (y1 - y0))
            previous = k
        return float(vtrack[order[-1]])

    high = end(sourcing, share * source_mid, True)
    low = end(-sinking, -share * sink_mid, False)
    return low, high


# RESET AND INTEGRATION
def settle_time(t, v, until, tolerance=SETTLE_TOLERANCE):
    """Time (s) from the start until v stays within tolerance of its value at until.

    A run that settles only in the last fifth of the time before until is still moving, and fails.
    """
    t, v = _sweep(t, v, "settling")
    if not t[0] < until <= t[-1]:
        raise BlocksError(f"settling: {until:.3g} s is outside the run")
    final = float(np.interp(until, t, v))
    chosen = t <= until
    outside = np.nonzero(np.abs(v[chosen] - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    settled = float(t[outside[-1] + 1] - t[0])
    if settled > 0.8 * (until - t[0]):
        raise BlocksError(f"settling: within {tolerance * 1e3:.1f} mV only {settled * 1e9:.0f} ns into "
                          f"{(until - t[0]) * 1e9:.0f} ns")
    return settled


def slope(t, v, start, stop=None):
    """Least-squares slope (V/s) of v from start to stop."""
    t, v = _sweep(t, v, "slope")
    stop = t[-1] if stop is None else stop
    chosen = (t >= start) & (t <= stop)
    if chosen.sum() < 3:
        raise BlocksError(f"slope: fewer than three samples from {start:.3g} to {stop:.3g} s")
    return float(np.polyfit(t[chosen], v[chosen], 1)[0])


def reset_time(t, v, level, tolerance=RESET_TOLERANCE):
    """Time (s) from the start until v comes within tolerance of level for good, and the span it started at.

    A run that settles only in the last fifth of its time may still be moving, and fails, as does one that
    starts within the tolerance.
    """
    t, v = _sweep(t, v, "reset")
    away = np.abs(v - level)
    span = float(away[0])
    if not span > tolerance:
        raise BlocksError(f"reset: the run starts {span * 1e3:.2f} mV from the reset level, inside the "
                          f"{tolerance * 1e3:.1f} mV it is timed to")
    outside = np.nonzero(away > tolerance)[0]
    last = outside[-1]
    if last == len(t) - 1:
        raise BlocksError(f"reset: still {away[-1] * 1e3:.2f} mV from the reset level at the run's end")
    a0, a1 = away[last], away[last + 1]
    settled = float(t[last] + (a0 - tolerance) * (t[last + 1] - t[last]) / (a0 - a1) - t[0])
    if settled > 0.8 * (t[-1] - t[0]):
        raise BlocksError(f"reset: within {tolerance * 1e3:.1f} mV only {settled * 1e9:.0f} ns into "
                          f"{(t[-1] - t[0]) * 1e9:.0f} ns")
    return settled, span


def reset_figures(vdd, dc, reset, tolerance=RESET_TOLERANCE):
    """Reset time (s) from the worse end of the usable range, and the time constant that the plant takes.

    Each copy is timed to its own final level, which must lie within RESET_AGREEMENT of the DC run's reset level.
    The time constant is t / ln(span / tolerance) of the copy that gives the larger.
    """
    level = vdd / 2 + need(dc["figures"], "reset_mv", "track_dc") * 1e-3
    times, constants = [], []
    for side in ("low", "high"):
        v = np.asarray(reset[side], dtype=float)
        if not np.all(np.isfinite(v)):
            raise BlocksError(f"reset from the {side} end holds a non-finite value")
        final = float(v[-1])
        if abs(final - level) > RESET_AGREEMENT:
            raise BlocksError(f"reset from the {side} end ends at {final:.4f} V, {(final - level) * 1e3:+.2f} mV "
                              f"from the DC run's reset level")
        settled, span = reset_time(reset["t"], v, final, tolerance)
        times.append(settled)
        constants.append(model.preset_time_constant(settled, span, tolerance))
    return max(times), max(constants)


def capacitance(current_up, current_down, slope_up, slope_down):
    """The capacitor (F) from the currents at the two drives and the slopes they give, averaged."""
    if not (slope_up > 0 > slope_down) or not (current_up > 0 > current_down):
        raise BlocksError(f"capacitance: currents {current_up:.3g}, {current_down:.3g} A and slopes "
                          f"{slope_up:.3g}, {slope_down:.3g} V/s do not integrate the right way")
    return 0.5 * (current_up / slope_up + current_down / slope_down)


# RING
def gain(f_low, f_high, step):
    """Frequency gain (Hz/V) from two runs step apart."""
    values = (f_low, f_high, step)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values):
        raise BlocksError(f"gain: frequencies {f_low}, {f_high} Hz over a step of {step} V")
    return (f_high - f_low) / step


def reach(f_low, f_reset, f_high):
    """Ring frequency change (Hz) at the output's high and low ends, up and down from the reset level."""
    if not (0 < f_low < f_reset < f_high):
        raise BlocksError(f"reach: {f_low:.4g}, {f_reset:.4g} and {f_high:.4g} Hz do not rise with vtrack")
    return f_high - f_reset, f_reset - f_low


def unity_gain_hz(gm, c, k_track, kvco):
    """Tracking loop's unity-gain frequency, gm K_track / (2 pi C KVCO)."""
    values = (gm, c, k_track, kvco)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values):
        raise BlocksError(f"unity gain: gm {gm}, C {c}, K_track {k_track} and KVCO {kvco} must be positive")
    return gm * k_track / (2 * math.pi * c * kvco)


def cover(f_low_end, f_high_end, target):
    """Share (%) by which the ring at the two usable ends of vtrack brackets the target frequency.

    Positive when the target lies between them, and the smaller of the two sides; negative by how far it is
    outside.
    """
    if not (f_low_end > 0 and f_high_end > 0 and target > 0):
        raise BlocksError(f"cover: frequencies {f_low_end}, {f_high_end} and target {target} Hz")
    if not f_low_end < f_high_end:
        raise BlocksError(f"cover: the ring runs at {f_low_end:.4g} Hz at the low end and {f_high_end:.4g} Hz "
                          "at the high end")
    return 100 * min(f_high_end / target - 1, 1 - f_low_end / target)


# RUNS
def read_sweep(path):
    try:
        x, (y,) = read_columns(path, 1)
    except ValueError as failure:
        raise SimError(f"{path}: {failure}")
    return x, y


def dc_sweeps(folder):
    return {sweep: read_sweep(Path(folder) / f"track_{sweep}.txt") for sweep in ("gm", "gm_hot", "source", "sink")}


def dc_run(folder, header, netlist, name="track_dc"):
    """DC at the corner, with the transconductance again at 125 C."""
    folder = Path(folder)
    figures = Run(folder / name, header, netlist, top=False).simulate("track_dc.sp", {}, name)
    return {"figures": figures, "sweeps": dc_sweeps(folder / name)}


def ends(vdd, dc):
    """Usable ends of vtrack (V) from a DC run."""
    (vtrack, source), (vtrack_sink, sink) = dc["sweeps"]["source"], dc["sweeps"]["sink"]
    if len(vtrack) != len(vtrack_sink) or not np.allclose(vtrack, vtrack_sink):
        raise BlocksError("the sourcing and sinking sweeps of vtrack differ")
    return usable_ends(vtrack, source, sink, vdd / 2)


def block_runs(folder, header, netlist):
    """The block's own runs: DC and the reset and integration step."""
    folder = Path(folder)

    def step():
        figures = Run(folder / "track_step", header, netlist, top=False).simulate("track_step.sp", {}, "track_step")
        try:
            t, (up, down) = read_columns(folder / "track_step" / "track_step.txt", 2)
        except ValueError as failure:
            raise SimError(f"track_step.txt: {failure}")
        return {"figures": figures, "t": t, "up": up, "down": down}

    return {"dc": lambda: dc_run(folder, header, netlist), "step": step}


def reset_run(folder, header, netlist, low, high):
    """The reset from each usable end of vtrack, with track_en low from the start."""
    folder = Path(folder)

    def run():
        params = {"start_low_v": round(low, 5), "start_high_v": round(high, 5)}
        figures = Run(folder / "track_reset", header, netlist, top=False).simulate("track_reset.sp", params,
                                                                                   "track_reset")
        for name, level in (("start_low_v", low), ("start_high_v", high)):
            if abs(need(figures, name, "track_reset") - level) > 1e-4:
                raise BlocksError(f"track_reset started at {figures[name]:.4f} V, not at {level:.4f} V")
        try:
            t, (from_low, from_high) = read_columns(folder / "track_reset" / "track_reset.txt", 2)
        except ValueError as failure:
            raise SimError(f"track_reset.txt: {failure}")
        return {"figures": figures, "t": t, "low": from_low, "high": from_high}
    return run


def ring_points(vdd, vctrl, low, high):
    """vco_tune runs by name: (vctrl, vtrack). Two for each gain at the lock point and three for the reach."""
    mid = vdd / 2
    return {
        "ctrl_low": (vctrl - TRACK_STEP, mid), "ctrl_high": (vctrl + TRACK_STEP, mid),
        "track_low": (vctrl, mid - TRACK_STEP), "track_high": (vctrl, mid + TRACK_STEP),
        "reach_low": (mid, low), "reach_mid": (mid, mid), "reach_high": (mid, high),
    }


def tune(folder, header, netlist, band, vctrl, vtrack, name, frequency):
    params = {"band": band, "vctrl_v": round(vctrl, 5), "vtrack_v": round(vtrack, 5)}
    return frequency(Run(Path(folder) / name, header, netlist, top=False).simulate("vco_tune.sp", params, name))


def ring_runs(folder, header, netlist, vdd, band, vctrl, low, high, frequency):
    """One job that runs the ring at every point of ring_points in turn; frequency reads a run's figures."""
    def run():
        return {name: tune(folder, header, netlist, band, ctrl, track, f"track_{name}", frequency)
                for name, (ctrl, track) in ring_points(vdd, vctrl, low, high).items()}
    return run


def drift_run(folder, header, netlist, vdd, band, frequency, dc):
    """One job at a moved supply and temperature: the ring at the balance vctrl of the block's DC run there (dc,
    as dc_run gives it), with vtrack at each usable end."""
    def run():
        low, high = ends(vdd, dc)
        vctrl = balance(*dc["sweeps"]["gm"])
        found = {name: tune(folder, header, netlist, band, vctrl, level, f"track_{name}", frequency)
                 for name, level in (("end_low", low), ("end_high", high))}
        return {"low_v": low, "high_v": high, "vctrl_v": vctrl, **found}
    return run


# FIGURES
def need(figures, name, what):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BlocksError(f"{what} printed no {name}")
    return value


def figures(vdd, dc, step, ring=None, reset=None):
    """The tracking path's figures from its runs, and the values that the fit carries.

    ring and reset may be None while those runs are still to come.
    """
    mid = vdd / 2
    out = {}

    # TRANSCONDUCTOR
    gm, sourcing, sinking, centre = transconductance(*dc["sweeps"]["gm"], mid)
    if not gm > 0:
        raise BlocksError(f"the transconductance at vdd/2 is {gm:.3g} S, so the tracking loop has the wrong sign")
    offset = balance(*dc["sweeps"]["gm"]) - mid
    out.update(track_gm_ns=gm * 1e9, track_gm_source_ns=sourcing * 1e9, track_gm_sink_ns=sinking * 1e9,
               track_leak_na=centre * 1e9, track_offset_mv=offset * 1e3)
    gm_hot, _, _, centre_hot = transconductance(*dc["sweeps"]["gm_hot"], mid)
    out.update(track_gm_hot_ns=gm_hot * 1e9, track_leak_hot_na=centre_hot * 1e9,
               track_offset_hot_mv=(balance(*dc["sweeps"]["gm_hot"]) - mid) * 1e3)
    low, high = ends(vdd, dc)
    out.update(track_low_v=low, track_high_v=high)
    out.update(track_power_uw=need(dc["figures"], "i_track_ua", "track_dc") * vdd,
               track_reset_power_uw=need(dc["figures"], "i_reset_ua", "track_dc") * vdd,
               track_reset_level_mv=need(dc["figures"], "reset_mv", "track_dc"))

    # OUTPUT LIMIT
    # the greatest current either way over the sweep of vctrl, 60 mV either side of vdd/2
    x, y = dc["sweeps"]["gm"]
    source_max, sink_max = float(np.max(y)), -float(np.min(y))
    if not (source_max > 0 and sink_max > 0):
        raise BlocksError(f"the OTA gives {source_max:.3g} A sourcing and {sink_max:.3g} A sinking at most")
    out.update(track_source_max_na=source_max * 1e9, track_sink_max_na=sink_max * 1e9)

    # CAPACITOR
    # The step's own reset, from 0.1 V off either rail, must have settled before its release.
    t = step["t"]
    out["track_step_reset_ns"] = 1e9 * max(settle_time(t, step["up"], RELEASE),
                                           settle_time(t, step["down"], RELEASE))
    current_up, current_down = float(np.interp(mid + DRIVE, x, y)), float(np.interp(mid - DRIVE, x, y))
    c = capacitance(current_up, current_down, slope(t, step["up"], SLOPE_FROM), slope(t, step["down"], SLOPE_FROM))
    out["track_c_pf"] = c * 1e12
    fields = {"track_gm_s": gm, "track_c_f": c, "track_vtrack_low_v": low, "track_vtrack_high_v": high,
              "track_offset_v": offset, "track_source_max_a": source_max, "track_sink_max_a": sink_max,
              "track_reset_offset_v": out["track_reset_level_mv"] * 1e-3}

    # RESET FROM THE USABLE ENDS
    if reset is not None:
        settled, tau = reset_figures(vdd, dc, reset)
        out.update(track_reset_ns=settled * 1e9, track_reset_tau_ns=tau * 1e9,
                   track_reset_wait_ns=model.reset_wait() * 1e9)
        fields["track_reset_tau_s"] = tau

    # RING
    if ring is not None:
        k_track = gain(ring["track_low"], ring["track_high"], 2 * TRACK_STEP)
        kvco = gain(ring["ctrl_low"], ring["ctrl_high"], 2 * TRACK_STEP)
        up, down = reach(ring["reach_low"], ring["reach_mid"], ring["reach_high"])
        out.update(track_k_mhz_per_v=k_track / 1e6, track_kvco_mhz_per_v=kvco / 1e6, track_ratio=k_track / kvco,
                   track_ft_khz=unity_gain_hz(gm, c, k_track, kvco) / 1e3,
                   track_reach_up_mhz=up / 1e6, track_reach_down_mhz=down / 1e6,
                   track_reach_up_pct=100 * up / ring["reach_mid"],
                   track_reach_down_pct=100 * down / ring["reach_mid"])
        fields.update(track_k_hz_per_v=k_track, track_kvco_hz_per_v=kvco)
    return out, fields


def drift_figures(target, ring, moved):
    """Worst covers (%) by the usable ends of vtrack, over every moved supply and temperature.

    ring holds the corner's reach runs, and moved maps a label to a drift_run result. The drift margin is the
    cover of the ring's own frequency at the corner with vctrl and vtrack at vdd/2, so it judges the drift
    alone, because vctrl takes the band residual that calibration leaves. The hold margin is the cover of the
    target, at the corner too, which says whether vctrl can be held at vdd/2 with that residual added.
    Returns the figures and the labels of the two worst cases.
    """
    if not moved:
        raise BlocksError("no moved supply and temperature to judge the reach against")
    drift = {label: cover(run["end_low"], run["end_high"], ring["reach_mid"]) for label, run in moved.items()}
    hold = {label: cover(run["end_low"], run["end_high"], target) for label, run in moved.items()}
    hold["corner"] = cover(ring["reach_low"], ring["reach_high"], target)
    worst_drift, worst_hold = min(drift, key=drift.get), min(hold, key=hold.get)
    figures = {"track_drift_margin_pct": drift[worst_drift], "track_hold_margin_pct": hold[worst_hold]}
    return figures, (worst_drift, worst_hold)


def problems(out, fc_min_hz, worst=None):
    """Figures outside the architecture's budget for the tracking path; worst names the drift case."""
    found = []
    ft = out["track_ft_khz"] * 1e3
    if not FT_LOW <= ft <= FT_HIGH:
        found.append(f"tracking loop at {ft / 1e3:.2f} kHz, outside {FT_LOW / 1e3:.0f} to {FT_HIGH / 1e3:.0f} kHz")
    if not fc_min_hz >= FC_SHARE * ft:
        found.append(f"tracking loop at {ft / 1e3:.2f} kHz is only {fc_min_hz / ft:.0f} times below the least "
                     f"fc of {fc_min_hz / 1e6:.2f} MHz")
    if "track_reset_ns" in out and not out["track_reset_ns"] <= out["track_reset_wait_ns"]:
        found.append(f"vtrack takes {out['track_reset_ns']:.1f} ns to come within "
                     f"{RESET_TOLERANCE * 1e3:.0f} mV of its reset level, over the "
                     f"{out['track_reset_wait_ns']:.1f} ns before the first band count")
    if "track_drift_margin_pct" in out and not out["track_drift_margin_pct"] >= 0:
        found.append(f"the tracking path's usable range misses the locked frequency by "
                     f"{-out['track_drift_margin_pct']:.2f}% at {worst or 'a drift case'}")
    return found
