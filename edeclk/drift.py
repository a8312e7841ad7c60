import math
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from edeclk import model, track
from edeclk.errors import BlocksError
from edeclk.spice import Run, SimError, move_header, nodeset_lines, read_levels

SUPPLIES = (0.665, 0.735)
TEMPERATURES = (-40, 125)
RATIOS = (4, 8)
TRACK_GAIN_GUESS = 1.25     # tracking device fins over control device fins, the first guess of K_track / KVCO
KVCO_STEP = 0.02            # vctrl either side of the lock point for KVCO, V
LOCK_TOLERANCE = 1e-3       # a search stops within this share of the locked frequency
SEARCH_RUNS = 10
PUMP_BOUND = 3.0            # a held code's current beyond this factor of its calibrated value is a bias fault


# CASES
def conditions(temp, vdd):
    """Every supply and temperature pair other than the corner's own: each moved alone, then both."""
    temps = [temp] + [t for t in TEMPERATURES if t != temp]
    supplies = [vdd] + [v for v in SUPPLIES if not math.isclose(v, vdd)]
    alone = [(t, vdd) for t in temps[1:]] + [(temp, v) for v in supplies[1:]]
    together = [(t, v) for t in temps[1:] for v in supplies[1:]]
    return alone + together


def moved_header(header, folder, temp, vdd):
    """The corner header moved to temp and vdd, written into folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = move_header(header, {".temp ": f".temp {temp:g}", ".param vdd=": f".param vdd={vdd:g}"})
    lines[0] = f"{lines[0]}, moved to {temp:g} C and {vdd:g} V"
    moved = folder / "moved_header.spice"
    moved.write_text("\n".join(lines) + "\n")
    return moved


# TRACKING PATH AT DC
def track_offset(vctrl, current, mid):
    """vctrl at which the net current onto the tracking capacitor is zero, less mid (V)."""
    offset = track.balance(vctrl, current) - mid
    if not current[-1] > current[0]:
        raise BlocksError("track offset: the current falls as vctrl rises, so the tracking loop has the wrong sign")
    return offset


track_range = track.usable_ends


def track_levels(dc, vdd):
    """Offset and usable vtrack range of the tracking path from a DC run of benches/track_dc.sp."""
    x, gm = dc["sweeps"]["gm"]
    vtrack, sourcing = dc["sweeps"]["source"]
    other, sinking = dc["sweeps"]["sink"]
    if len(other) != len(vtrack) or not np.allclose(other, vtrack):
        raise BlocksError("track_dc: the sourcing and sinking sweeps of vtrack differ")
    low, high = track_range(vtrack, sourcing, sinking, vdd / 2)
    return {"offset_v": track_offset(x, gm, vdd / 2), "low_v": low, "high_v": high}


# SEARCH
def solve(frequency, target, start, guess, low, high, tolerance=LOCK_TOLERANCE, runs=SEARCH_RUNS):
    """x within low to high at which frequency(x) reaches target, from runs at start and guess.

    frequency must rise with x. Each step is a secant in log frequency through the nearest runs either side of
    the target, or through the two runs nearest it until they straddle it. Returns x and the runs by x, or None
    and the runs when the target lies beyond an end.
    """
    if not low < high:
        raise BlocksError(f"search: empty range {low:.4f} to {high:.4f} V")
    seen = {}

    def at(x):
        if x not in seen:
            if len(seen) >= runs:
                tried = ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in sorted(seen.items()))
                raise BlocksError(f"search: no x within {tolerance:.1%} of {target / 1e9:.4f} GHz in {runs} runs "
                                  f"({tried})")
            value = frequency(x)
            if not (math.isfinite(value) and value > 0):
                raise BlocksError(f"search: {value} Hz at {x:.4f} V")
            seen[x] = value
        return seen[x]

    clip = lambda x: min(max(x, low), high)
    at(clip(start))
    x = clip(guess)
    if x in seen:
        x = clip(x + (0.01 if seen[x] < target else -0.01))
    at(x)
    while True:
        points = sorted(seen.items())
        rates = np.diff([math.log(f) for _, f in points])
        if np.any(rates <= 0):
            tried = ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in points)
            raise BlocksError(f"search: the frequency does not rise ({tried})")
        below = [(v, f) for v, f in points if f < target]
        above = [(v, f) for v, f in points if f >= target]
        if below and above:
            (x0, f0), (x1, f1) = below[-1], above[0]
        else:
            (x0, f0), (x1, f1) = sorted(points, key=lambda point: abs(math.log(point[1] / target)))[:2]
        x = x0 + math.log(target / f0) * (x1 - x0) / math.log(f1 / f0)
        if below and above and min(abs(f / target - 1) for _, f in points) > tolerance:
            # a quarter of the bracket from either end, so that it shrinks at every run
            x = min(max(x, x0 + (x1 - x0) / 4), x1 - (x1 - x0) / 4)
        if x > high or x < low:
            end = high if x > high else low
            if end in seen:
                return None, seen
            x = end
        elif min(abs(f / target - 1) for _, f in points) <= tolerance:
            return x, seen
        at(x)


# ONE CASE
class Case:
    """A loop calibrated at the corner, held while supply and temperature move, with the tracking path on."""

    def __init__(self, fit, ratio, temp, vdd):
        cal = model.calibrate(fit, ratio)
        if cal.cal_fail:
            raise model.ModelError(f"{fit.corner}: calibration at ratio {ratio} fails")
        self.fit, self.ratio, self.temp, self.vdd = fit, ratio, temp, vdd
        self.band, self.code = cal.band, cal.code
        self.target = ratio * model.FREF
        self.vctrl_before = fit.vctrl_for(self.band, self.target)
        if self.vctrl_before is None:
            raise model.ModelError(f"{fit.corner}: ratio {ratio} does not lock inside the window in band {self.band}")

    def evaluate(self, ring, pump, track, respond=True):
        """The case's row from ring(vctrl, vtrack), pump(vctrl) and the tracking path's figures.

        ring gives the held band's frequency in Hz at the moved conditions, pump the held code's UP and DN in A,
        and track holds offset_v, low_v and high_v, the offset and usable range at the moved conditions. With
        respond false the row has no fc and phase margin, so that a fit without its tracking path can drive the
        runs.
        """
        fit, mid = self.fit, self.vdd / 2
        held = mid + track["offset_v"]
        low, high = track["low_v"], track["high_v"]
        window = (model.WINDOW_MARGIN, self.vdd - model.WINDOW_MARGIN)
        if not low < mid < high:
            raise BlocksError(f"tracking range {low:.3f} to {high:.3f} V does not hold vdd/2")
        kvco_guess = fit.kvco(self.band, self.vctrl_before)
        row = {"corner": fit.corner, "ratio": self.ratio, "band": self.band, "code": self.code, "temp": self.temp,
               "vdd": self.vdd, "vctrl_before": self.vctrl_before, "vtrack_before": fit.vdd / 2 + fit.track_reset_offset_v,
               "offset_v": track["offset_v"], "track_low": low, "track_high": high, "window": window,
               "kvco_before": kvco_guess, "iup_before": fit.pump_up(self.code, fit.vdd / 2),
               "idn_before": fit.pump_dn(self.code, fit.vdd / 2)}
        if respond:
            row["fc_before"], row["pm_before"] = model.unity_gain(fit, self.ratio, self.band, self.code,
                                                                  self.vctrl_before)

        # VTRACK WITH VCTRL HELD
        start = ring(held, mid)
        guess = mid + (self.target - start) / (kvco_guess * TRACK_GAIN_GUESS)
        vtrack, runs = solve(lambda v: start if v == mid else ring(held, v), self.target, mid, guess, low, high)
        row["in_reach"] = vtrack is not None
        vctrl = held
        railed_runs = {}
        if vtrack is None:
            # vtrack rails at the end it ran to, and vctrl takes up the rest if the window allows
            vtrack = max(runs) if self.target > runs[max(runs)] else min(runs)
            railed = runs[vtrack]
            vctrl, railed_runs = solve(lambda v: railed if v == held else ring(v, vtrack), self.target, held,
                                       held + (self.target - railed) / kvco_guess, *window)
            railed_runs = {v: f for v, f in railed_runs.items() if v != held}
        row["vtrack_after"] = vtrack
        row["vctrl_after"] = vctrl
        row["locked"] = vctrl is not None
        if vctrl is None:
            return row

        # KVCO AND PUMP AT THE LOCK POINT
        below, above = ring(vctrl - KVCO_STEP, vtrack), ring(vctrl + KVCO_STEP, vtrack)
        row["ring_runs"] = len(runs) + len(railed_runs) + 2
        row["kvco"] = (above - below) / (2 * KVCO_STEP)
        row["lock_error"] = (below + above) / 2 / self.target - 1
        up, down = pump(mid if row["in_reach"] else vctrl)
        bound = [row["iup_before"] / PUMP_BOUND, row["iup_before"] * PUMP_BOUND]
        if not (bound[0] < up < bound[1] and bound[0] < down < bound[1]):
            raise BlocksError(f"code {self.code} gives UP {up * 1e6:.3g} and DN {down * 1e6:.3g} uA at "
                              f"{self.temp:g} C and {self.vdd:g} V against {row['iup_before'] * 1e6:.3g} uA "
                              "calibrated, so the bias may have started in its zero-current state")
        row["iup"], row["idn"] = up, down
        if not row["kvco"] > 0:
            raise BlocksError(f"KVCO {row['kvco']:.3g} Hz/V at {self.temp:g} C and {self.vdd:g} V")
        if respond:
            row["fc"], row["pm"] = model.response(fit, self.ratio, (up + down) / 2, row["kvco"])
        return row


def figures(rows):
    """Unlocked count and the worst bandwidth and margin of the locked cases."""
    if not rows:
        raise BlocksError("no drift cases")
    locked = [row for row in rows if row.get("locked")]
    out = {"drift_cases": len(rows), "drift_unlocked": len(rows) - len(locked)}
    for row in locked:
        for name in ("fc", "pm"):
            if not math.isfinite(row.get(name, math.nan)):
                raise BlocksError(f"drift case {row['ratio']} at {row['temp']} C {row['vdd']} V has no {name}")
    if locked:
        out["drift_bw_min_mhz"] = min(row["fc"] for row in locked) / 1e6
        out["drift_bw_max_mhz"] = max(row["fc"] for row in locked) / 1e6
        out["drift_pm_min_deg"] = min(row["pm"] for row in locked)
    return out


# RUNS
SWITCH_LINES = ("up", "upb", "dn", "dnb")


def held_pump(run, params, name):
    """UP and DN currents (A) of a held code from benches/cp_held.sp.

    The two sides' operating points are found from scratch, and under a weaker pump one of them can fail on the
    bias start node. The run is then repeated with every node but the switch lines set to the levels of the
    side that converged, so that Newton's method starts at a running bias.
    """
    for side in ("up", "dn"):
        (run.folder / f"held_{side}.raw").unlink(missing_ok=True)
    (run.folder / "nodeset.spice").write_text("* none\n")
    try:
        got = run.simulate("cp_held.sp", params, name)
    except SimError:
        levels = read_levels(run.folder / "held_up.raw") or read_levels(run.folder / "held_dn.raw")
        if levels is None:
            raise
        (run.folder / f"{name}.log").rename(run.folder / f"{name}_no_start.log")
        (run.folder / "nodeset.spice").write_text(nodeset_lines(levels, SWITCH_LINES))
        got = run.simulate("cp_held.sp", params, name)
    if "iup_ua" not in got or "idn_ua" not in got:
        raise SimError(f"{name}: cp_held printed no iup_ua or idn_ua")
    return got["iup_ua"] * 1e-6, got["idn_ua"] * 1e-6


def ring_frequency(at_buffer, at_ring):
    """One tuning point from vco_tune's two timings, and whether they disagree by over 0.5%."""
    # Each times two periods, at ck0 and at p0. A misplaced first edge once lengthened one window, so where
    # the two disagree the faster one holds and the disagreement is counted.
    if not (at_buffer > 0 and at_ring > 0):
        raise BlocksError(f"tuning run gave {at_buffer} and {at_ring} GHz")
    return max(at_buffer, at_ring), abs(at_buffer - at_ring) > 0.005 * max(at_buffer, at_ring)


def ring_hz(figures_of_run):
    if "f_ghz" not in figures_of_run or "f_p0_ghz" not in figures_of_run:
        raise SimError("vco_tune printed no f_ghz or f_p0_ghz")
    return ring_frequency(figures_of_run["f_ghz"], figures_of_run["f_p0_ghz"])[0] * 1e9


def label(temp, vdd):
    return f"{temp:g}C_{vdd:g}V"


class Counted:
    """A run folder that adds the CPU time of each of its runs to its study's."""

    def __init__(self, run, study):
        self.run, self.study, self.folder = run, study, run.folder

    def simulate(self, *args, **kwargs):
        self.run.cpu_s = 0.0
        try:
            return self.run.simulate(*args, **kwargs)
        finally:
            with self.study.guard:
                self.study.cpu_s += self.run.cpu_s


class Study:
    """The runs of every drift case at a corner, each made once and kept by its conditions and levels.

    The cases can run on a fit that holds only the bands they search, and be evaluated again on the whole fit,
    which then finds every run already made.
    """

    def __init__(self, folder, header, netlist, temp, vdd, ratios=RATIOS):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.conditions = conditions(temp, vdd)
        self.ratios = ratios
        self.kept, self.locks = {}, {}
        self.guard = threading.Lock()
        self.cpu_s = 0.0
        self.failure = None

    def once(self, key, make):
        with self.guard:
            lock = self.locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self.kept:
                self.kept[key] = make()
        return self.kept[key]

    def place(self, temp, vdd):
        """Run folder and moved header of a condition."""
        where = self.folder / label(temp, vdd)
        return where, self.once(("header", temp, vdd), lambda: moved_header(self.header, where, temp, vdd))

    def run(self, folder, header):
        return Counted(Run(folder, header, self.netlist, top=False), self)

    def dc(self, temp, vdd):
        """The tracking path's DC run at a condition, as track.dc_run gives it."""
        def make():
            where, moved = self.place(temp, vdd)
            figures = self.run(where / "track", moved).simulate("track_dc.sp", {}, "track_dc")
            return {"figures": figures, "sweeps": track.dc_sweeps(where / "track")}
        return self.once(("dc", temp, vdd), make)

    def cases(self, fit):
        return [Case(fit, ratio, temp, vdd) for temp, vdd in self.conditions for ratio in self.ratios]

    def evaluate(self, case, respond=True):
        where, moved = self.place(case.temp, case.vdd)
        levels = track_levels(self.dc(case.temp, case.vdd), case.vdd)
        prefix = f"n{case.ratio}_b{case.band}"

        def ring(vctrl, vtrack):
            name = f"{prefix}_c{vctrl:.4f}_t{vtrack:.4f}"
            params = {"band": case.band, "vctrl_v": round(vctrl, 4), "vtrack_v": round(vtrack, 4)}
            return self.once(("ring", where, case.band, params["vctrl_v"], params["vtrack_v"]),
                             lambda: ring_hz(self.run(where / name, moved).simulate("vco_tune.sp", params, name)))

        def pump(vctrl):
            name = f"cp_{case.code}_{vctrl:.4f}"
            params = {"code": case.code, "vctrl_v": round(vctrl, 4)}
            return self.once(("pump", where, case.code, params["vctrl_v"]),
                             lambda: held_pump(self.run(where / name, moved), params, name))

        return case.evaluate(ring, pump, levels, respond)


def study(folder, header, netlist, fit, workers=2, temp=None, vdd=None, ratios=RATIOS):
    """Rows of every drift case of a loop calibrated on fit, with the runs at each moved condition.

    temp and vdd are the corner's own (the fit's when not given). The tracking path's DC run and the pump's
    operating point are shared by the cases of one condition.
    """
    work = Study(folder, header, netlist, fit.temp if temp is None else temp, fit.vdd if vdd is None else vdd,
                 ratios)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(work.evaluate, work.cases(fit)))
