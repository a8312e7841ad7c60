import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from edeclk import measure, model
from edeclk.blocks import moved_header
from edeclk.loop import bits
from edeclk.spice import bench_corner, Run, SimError, read_columns

PERIOD = model.T_REF
SEEDS = tuple(range(1, 31))
OFFSETS = (0.0, 30e-12, -30e-12)
CELLS = ["refbuf", "pfd", "cp_bias", "cp", "lpf"]

# MEASUREMENT TIMING
FIRST_EDGE = 1.5e-9
EDGE = 30e-12
SAMPLE_LEAD = 0.4e-9          # filter charge read this long before a reference edge
RELEASE_LEAD = 1.2e-9         # hold released this long before a block's first measured edge
HOLD_START = 0.3e-9           # and the next settling begins this long before the edge after its last
RAMP = 100e-12
CODE_RAMP = 20e-12
PACE = 20e-12
PACE_RISE = (-60e-12, 60e-12)
PACE_FALL = (-60e-12, 40e-12)
STEP_MAX = "1n"
PIN_TOLERANCE = 3e-12

# SETTLING
# Each block settles with the PFD in reset and the clocks stopped. The replica's bias vbpr settles with a time
# constant of 40 to 50 reference cycles at ss, slowest at the window top, so a new level gets 240 cycles. A code
# that turns legs on loads vbpr and vbn with their gates and gets 160, and one that only turns legs off moves vbpr
# by under 0.1 mV and gets 60.
FIRST_SETTLE_CYCLES = 240
LEVEL_SETTLE_CYCLES = 240
CODE_SETTLE_CYCLES = 160
LEGS_OFF_SETTLE_CYCLES = 60
IDLE_CYCLES = 8
# The largest move of the bias, replica and dump nodes over the last 100 ns of any settling is printed as
# settle_drift_mv. Any node settling with a time constant under 58 reference cycles moves further over that span
# than it still has to go, so the figure bounds what the replica has left.
DRIFT_SPAN = 100e-9
SLOW_NODES = ("vbn", "vbp", "vbpr", "vdump")
PRESET_NODES = ("vbn", "vbp", "vbpr", "vdump", "vctrl", "zero", "divider")


class PumpError(RuntimeError):
    pass


# CODES AND LEVELS
# The ends of the range that calibration may choose and the typical code, fixed, so that the bench does not
# follow a committed fit that goes stale when a block changes.
CODES = (model.CODE_MIN, model.CODE_TYPICAL, model.CODE_MAX)
# The design target at the worst corner and seed with single wire loads is printed beside the figure and is
# not a gate. The relock model leaves the same offset at its lock point.
TARGET_PS = model.STATIC_OFFSET * 1e12


def levels(vdd):
    return (model.WINDOW_MARGIN, vdd / 2, vdd - model.WINDOW_MARGIN)


def settle_cycles(previous, block):
    """Reference cycles of settling before a (level, code) block, after the block before it or None."""
    if previous is None:
        return FIRST_SETTLE_CYCLES
    if previous[0] != block[0]:
        return LEVEL_SETTLE_CYCLES
    if block[1] & ~previous[1]:
        return CODE_SETTLE_CYCLES
    return LEGS_OFF_SETTLE_CYCLES


def blocks(vdd, codes):
    # the least code comes last at each level, so that the idle window follows it
    least, typical, greatest = codes
    order = [typical, greatest, least]
    return [(level, code) for level in levels(vdd) for code in order]


# ANALYSIS
def zero_crossing(offsets, charges):
    """Phase offset at which the net charge per cycle is zero, piecewise linear between measured offsets."""
    x = np.asarray(offsets, dtype=float)
    q = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.shape != q.shape or len(x) < 2:
        raise PumpError(f"need two or more offsets with a charge each, got {x.shape} and {q.shape}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(q))):
        raise PumpError("an offset or a charge is not finite")
    order = np.argsort(x)
    x, q = x[order], q[order]
    if np.any(np.diff(x) <= 0) or np.any(np.diff(q) <= 0):
        raise PumpError("net charge does not rise with the phase offset")
    segment = int(np.clip(np.searchsorted(q, 0.0), 1, len(q) - 1))
    x0, x1, q0, q1 = x[segment - 1], x[segment], q[segment - 1], q[segment]
    return float(x0 - q0 * (x1 - x0) / (q1 - q0))


@dataclass
class Case:
    seed: int
    level: float
    code: int
    phase_s: float
    up_a: float        # slope of the net charge against a lagging fb, the UP current


def worst(cases):
    """The case of largest static phase magnitude."""
    cases = list(cases)
    if not cases:
        raise PumpError("no static phase to judge")
    for case in cases:
        if not math.isfinite(case.phase_s):
            raise PumpError(f"seed {case.seed}, level {case.level}, code {case.code} has no static phase")
    return max(cases, key=lambda case: abs(case.phase_s))


# SCHEDULES
def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def steps(changes, ramp):
    """PWL points of a signal that takes each (time, value) in turn with the given ramp."""
    points = [(0.0, changes[0][1])]
    for t, value in changes[1:]:
        if value != points[-1][1]:
            points += [(t, points[-1][1]), (t + ramp, value)]
    return points


def sources(ref, fb, hold, level, enable, codes, pace):
    lines = [f"Vref ref_src 0 {ref}", f"Vfb fb_src 0 {fb}", f"Vhold hold 0 {pwl(hold)}",
             f"Vlevel level 0 {pwl(level)}", f"Vpfd_en pfd_en_src 0 {pwl(enable)}",
             f"Vpace pace 0 {pwl(pace)}"]
    lines += [f"Vcode{bit} code{bit}_src 0 {pwl(points)}" for bit, points in enumerate(codes)]
    return "\n".join(lines) + "\n"


@dataclass
class Plan:
    text: str
    t_stop: float
    edges: np.ndarray        # reference edge times at the sources
    offsets: np.ndarray      # fb offset at the source for each edge
    measured: list           # per block, the indexes of its measured edges
    idle: list               # per level, the first and last edge of the idle window
    settled: list            # per block, the time at which its settling is judged
    active: list             # edges at which both clocks run


def schedule(vdd, plan_blocks):
    """Settling, codes, holds and fb offsets for every block of one seed in a single transient."""
    edge = lambda k: FIRST_EDGE + k * PERIOD
    hold, level, enable = [], [], []
    code_bits = [[] for _ in range(7)]
    offsets, active, measured, idle, settled = {}, [], [], [], []
    k = 0
    previous = None
    for index, (volts, code) in enumerate(plan_blocks):
        start = 0.0 if index == 0 else edge(k) - HOLD_START
        hold.append((start, 1.0))
        enable.append((start, 0.0))
        level.append((start, volts))
        for bit in range(7):
            code_bits[bit].append((start, vdd * ((code >> bit) & 1)))
        k += settle_cycles(previous, (volts, code))
        previous = (volts, code)
        # one cycle of PFD pulses into the held filter before the release
        enable.append((edge(k - 1) - HOLD_START, vdd))
        settled.append(edge(k - 1) - HOLD_START - 0.05e-9)
        active.append(k - 1)
        hold.append((edge(k) - RELEASE_LEAD, 0.0))
        block = []
        for offset in OFFSETS:
            offsets[k] = offset
            block.append(k)
            active.append(k)
            k += 1
        measured.append(block)
        last_at_level = index + 1 == len(plan_blocks) or plan_blocks[index + 1][0] != volts
        if last_at_level:
            # the pump idle with the PFD in reset, for the leakage into the filter
            enable.append((edge(k) - HOLD_START, 0.0))
            idle.append((k, k + IDLE_CYCLES))
            k += IDLE_CYCLES
    t_stop = edge(k) - SAMPLE_LEAD + 0.05e-9
    count = k + 1
    times = edge(np.arange(count))
    shift = np.array([offsets.get(j, 0.0) for j in range(count)])
    # Both clocks run only while the PFD does, so that the settling takes long steps. They fall together whatever
    # the offset, because the PFD acts on rising edges only and one falling edge takes fewer time steps than two.
    ref, fb = [(0.0, 0.0)], [(0.0, 0.0)]
    for j in sorted(active):
        fall = times[j] + PERIOD / 2 - EDGE
        for clock, s in ((ref, 0.0), (fb, shift[j])):
            rise = times[j] + s
            clock += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    # breakpoints as the edges arrive while the PFD runs, and at every charge sample
    marks = set()
    for j in active:
        for low, high, centre in (PACE_RISE + (times[j],), PACE_FALL + (times[j] + PERIOD / 2,)):
            marks.update(np.round((centre + np.arange(low, high, PACE)) * 1e15))
    samples = [j for block in measured for j in block] + [block[-1] + 1 for block in measured]
    samples += [j for window in idle for j in window]
    marks.update(np.round((times[samples] - SAMPLE_LEAD) * 1e15))
    pace = [(0.0, 0.0)] + [(mark * 1e-15, 1e-3 * (n % 2)) for n, mark in enumerate(sorted(marks))]
    text = sources(pwl(ref), pwl(fb), steps(hold, RAMP), steps(level, RAMP), steps(enable, CODE_RAMP),
                   [steps(points, CODE_RAMP) for points in code_bits], pace)
    return Plan(text, t_stop, times, shift, measured, idle, settled, sorted(active))


def settle_drift(t, waves, settled):
    """Largest move of any slow node over the drift span that ends at each time a settling is judged."""
    t = np.asarray(t, dtype=float)
    waves = [np.asarray(wave, dtype=float) for wave in waves]
    if len(t) < 2 or not waves or any(wave.shape != t.shape for wave in waves):
        raise PumpError("the slow nodes' waveforms are missing or of unequal length")
    if not (np.all(np.isfinite(t)) and all(np.all(np.isfinite(wave)) for wave in waves)):
        raise PumpError("a slow node's waveform is not finite")
    if len(settled) == 0 or min(settled) - DRIFT_SPAN < t[0] or max(settled) > t[-1]:
        raise PumpError("a settling is judged outside the slow nodes' waveforms")
    return max(abs(np.interp(at, t, wave) - np.interp(at - DRIFT_SPAN, t, wave)) for at in settled for wave in waves)


def filter_charge(t, vctrl, zero, c1, c2, at):
    return c1 * np.interp(at, t, zero) + c2 * np.interp(at, t, vctrl)


def analyse(plan, plan_blocks, seed, t, waves, c1, c2, vdd):
    """Static phase and UP current of each block, and the leakage into the filter at each level."""
    ref, fb, vctrl, zero = waves
    ref_edges = measure.crossings(t, ref, vdd / 2)
    fb_edges = measure.crossings(t, fb, vdd / 2)
    if len(ref_edges) != len(plan.active) or len(fb_edges) != len(plan.active):
        raise PumpError(f"seed {seed}: {len(ref_edges)} ref and {len(fb_edges)} fb edges at the PFD, "
                        f"expected {len(plan.active)}")

    def pin_offset(k):
        ref_k = ref_edges[np.argmin(np.abs(ref_edges - plan.edges[k]))]
        fb_k = fb_edges[np.argmin(np.abs(fb_edges - ref_k - plan.offsets[k]))]
        return fb_k - ref_k

    # the two buffers' delays differ by a constant, read over every measured edge
    indexes = [k for block in plan.measured for k in block]
    pins = np.array([pin_offset(k) for k in indexes])
    skew = float(np.median(pins - plan.offsets[indexes]))
    if np.max(np.abs(pins - plan.offsets[indexes] - skew)) > PIN_TOLERANCE:
        raise PumpError(f"seed {seed}: the phase at the PFD pins strays from the sources' by over "
                        f"{PIN_TOLERANCE * 1e12:.0f} ps")
    sample = lambda k: filter_charge(t, vctrl, zero, c1, c2, plan.edges[k] - SAMPLE_LEAD)
    cases = []
    for (volts, code), block in zip(plan_blocks, plan.measured):
        x = plan.offsets[block] + skew
        q = np.array([sample(k + 1) - sample(k) for k in block])
        phase = zero_crossing(x, q)
        order = np.argsort(x)
        up = float((q[order[-1]] - q[order[-2]]) / (x[order[-1]] - x[order[-2]]))
        cases.append(Case(seed, volts, code, phase, up))
    leaks = [float((sample(last) - sample(first)) / ((last - first) * PERIOD)) for first, last in plan.idle]
    return cases, leaks, skew


# RUNS
class SeedBench:
    def __init__(self, folder, header, netlist, vdd, codes):
        self.folder = Path(folder)
        self.header, self.netlist, self.vdd, self.codes = header, netlist, vdd, codes
        self.blocks = blocks(vdd, codes)

    def nominal(self):
        run = Run(self.folder / "nominal", self.header, self.netlist, top=False)
        params = bits(self.codes[1], 7, "code")
        params.update({"gain_up": 0, "gain_dn": 0})
        figures = run.simulate("loop_preset.sp", params, "preset")
        missing = [node for node in PRESET_NODES if "ic_" + node not in figures]
        if missing:
            raise SimError(f"loop_preset printed no figure for {', '.join(missing)}")
        return {node: figures["ic_" + node] for node in PRESET_NODES}

    def seed(self, seed, start):
        run = Run(self.folder / f"seed{seed}", self.header, self.netlist, top=False)
        plan = schedule(self.vdd, self.blocks)
        (run.folder / "schedule.spice").write_text(plan.text)
        params = {"ic_" + node: value for node, value in start.items()}
        params.update({"t_stop": plan.t_stop, "step_max": STEP_MAX, "mismatch": 1})
        figures = run.simulate("pump_static.sp", params, "static", seed=seed)
        if not (figures.get("c1_f", 0) > 0 and figures.get("c2_f", 0) > 0):
            raise PumpError(f"seed {seed}: the deck printed no filter capacitance")
        t, waves = read_columns(run.folder / "static_wave.txt", 4)
        cases, leaks, skew = analyse(plan, self.blocks, seed, t, waves, figures["c1_f"], figures["c2_f"], self.vdd)
        t, waves = read_columns(run.folder / "slow_wave.txt", len(SLOW_NODES))
        return cases, leaks, float(settle_drift(t, waves, plan.settled))


def run_seeds(folder, header, netlist, vdd, codes, seeds, workers):
    bench = SeedBench(folder, header, netlist, vdd, codes)
    start = bench.nominal()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(bench.seed, seed, start) for seed in seeds]
        try:
            return [future.result() for future in futures]
        except Exception:
            for future in futures:
                future.cancel()
            raise


def figures_of(results, codes):
    cases = [case for seed_cases, _, _ in results for case in seed_cases]
    leaks = [leak for _, seed_leaks, _ in results for leak in seed_leaks]
    least = codes[0]
    top = worst(cases)
    top_least = worst(case for case in cases if case.code == least)
    # the unit current of each seed from its UP current at the typical code and mid-rail
    mid = sorted({case.level for case in cases})[1]
    units = {case.seed: case.up_a / case.code for case in cases if case.code == codes[1] and case.level == mid}
    if len(units) != len({case.seed for case in cases}) or min(units.values()) <= 0:
        raise PumpError("a seed has no positive UP current at the typical code")
    low_seed = min(units, key=units.get)
    low_bias = worst(case for case in cases if case.seed == low_seed)
    leak = max(leaks, key=abs)
    least_up = min(case.up_a for case in cases if case.code == least)
    return {
        "static_phase_error_ps": abs(top.phase_s) * 1e12,
        "worst_phase_ps": top.phase_s * 1e12,
        "worst_seed": top.seed,
        "worst_level_v": top.level,
        "worst_code": top.code,
        "least_code": least,
        "typical_code": codes[1],
        "greatest_code": codes[2],
        "least_code_phase_ps": top_least.phase_s * 1e12,
        "least_code_worst_seed": top_least.seed,
        "least_code_worst_level_v": top_least.level,
        "unit_current_min_ua": min(units.values()) * 1e6,
        "unit_current_max_ua": max(units.values()) * 1e6,
        "low_bias_seed": low_seed,
        "low_bias_phase_ps": low_bias.phase_s * 1e12,
        "filter_leak_na": leak * 1e9,
        "leak_phase_least_code_ps": -leak * PERIOD / least_up * 1e12,
        "settle_drift_mv": max(drift for _, _, drift in results) * 1e3,
        "seeds": len(results),
        "static_phase_target_ps": TARGET_PS,
        "static_phase_target_margin_ps": TARGET_PS - abs(top.phase_s) * 1e12,
    }


REQUIRED = ("static_phase_error_ps", "worst_seed", "least_code_phase_ps", "unit_current_min_ua",
            "low_bias_phase_ps", "filter_leak_na", "pump_cpu_s")


def report(figures, out=None, err=None):
    """Print the figures; the exit status is non-zero when one is missing or not finite."""
    out = out or sys.stdout
    err = err or sys.stderr
    bad = [name for name in REQUIRED
           if not isinstance(figures.get(name), (int, float)) or not math.isfinite(figures[name])]
    if bad:
        print(f"pump bench failed: no figure for {', '.join(bad)}", file=err)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", file=out)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="static phase error of the PFD and pump over 30 seeds")
    parser.add_argument("--corner", help="standalone run at this corner, outside signoff")
    parser.add_argument("--dir", default="build/pump")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--temp", type=float, help="standalone run with the corner moved to this temperature")
    parser.add_argument("--seeds", type=int, default=len(SEEDS), choices=range(1, len(SEEDS) + 1),
                        metavar="COUNT", help="run the first COUNT seeds only, outside signoff")
    args = parser.parse_args(argv)
    if args.temp is not None and not args.corner:
        parser.error("--temp needs --corner")
    if args.seeds != len(SEEDS) and not args.corner:
        parser.error("--seeds needs --corner, because signoff judges all of them")

    # Lower priority, so that the loop bench's single-threaded lock run, the longest job, keeps its core
    os.nice(10)
    try:
        corner, folder, header, netlist, vdd = bench_corner(args.corner, args.dir, CELLS)
    except SimError as failure:
        parser.error(str(failure))
    if args.temp is not None:
        header, netlist = moved_header(corner, folder, args.temp, vdd)

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        results = run_seeds(folder, header, netlist, vdd, CODES, SEEDS[:args.seeds], args.workers)
        figures = figures_of(results, CODES)
    except (SimError, PumpError, model.ModelError, measure.MeasureError) as failure:
        print(f"pump bench failed: {failure}", file=sys.stderr)
        return 1
    figures["pump_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures["pump_wall_s"] = time.monotonic() - start
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
