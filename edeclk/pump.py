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
from edeclk import loop
from edeclk.loop import bits
from edeclk.spice import bench_corner, Run, SimError, read_columns, stalled

PERIOD = model.T_REF
SEEDS = tuple(range(1, 31))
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
# The settling takes steps of up to 5 ns. Four seeds at each corner read every case within 0.17 ps of 1 ns
# steps and a warm-up cycle before each measured one, in 54% of the CPU at tt.
STEP_MAX = "5n"
# Seed 8 at ff stalled on refclk 51 ns into its first settling with 5 ns steps (clean-clone CI run on e1e3cee), so
# a seed whose time step stalls runs again with the 1 ns steps that every seed took before.
FINE_STEP_MAX = "1n"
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
def static_phase(charge, up_a, dn_a, skew):
    """Phase offset at the PFD pins at which the net charge per cycle is zero.

    The charge is measured with the pins skew apart, where the UP and DN pulses are nearly equal. The net charge
    per cycle rises with the offset at the UP current where fb lags and at the DN current where it leads, so a
    net DN charge is cancelled by lagging fb further at the UP current, and a net UP charge by leading it at the
    DN current.
    """
    values = (charge, up_a, dn_a, skew)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise PumpError("a charge, current or skew is not finite")
    if up_a <= 0 or dn_a <= 0:
        raise PumpError(f"the UP and DN currents must be positive, got {up_a:.3g} and {dn_a:.3g} A")
    return skew - charge / (up_a if charge < 0 else dn_a)


@dataclass
class Case:
    seed: int
    level: float
    code: int
    phase_s: float
    up_a: float        # UP current of the enabled legs, the slope of the net charge against a lagging fb
    dn_a: float        # DN current, the slope against a leading fb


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


def sources(clock, hold, level, enable, codes, pace):
    lines = [f"Vref ref_src 0 {clock}", f"Vfb fb_src 0 {clock}", f"Vhold hold 0 {pwl(hold)}",
             f"Vlevel level 0 {pwl(level)}", f"Vpfd_en pfd_en_src 0 {pwl(enable)}",
             f"Vpace pace 0 {pwl(pace)}"]
    lines += [f"Vcode{bit} code{bit}_src 0 {pwl(points)}" for bit, points in enumerate(codes)]
    return "\n".join(lines) + "\n"


@dataclass
class Plan:
    text: str
    t_stop: float
    edges: np.ndarray        # reference edge times at the sources
    measured: list           # per block, the index of its measured edge
    idle: list               # per level, the first and last edge of the idle window
    settled: list            # per block, the time at which its settling is judged
    active: list             # edges at which both clocks run


def schedule(vdd, plan_blocks):
    """Settling, codes, holds and the measured cycle of every block of one seed in a single transient."""
    edge = lambda k: FIRST_EDGE + k * PERIOD
    hold, level, enable = [], [], []
    code_bits = [[] for _ in range(7)]
    active, measured, idle, settled = [], [], [], []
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
        # the PFD enabled into the held filter a cycle ahead of the release, then the measured cycle
        enable.append((edge(k - 1) - HOLD_START, vdd))
        settled.append(edge(k - 1) - HOLD_START - 0.05e-9)
        hold.append((edge(k) - RELEASE_LEAD, 0.0))
        active.append(k)
        measured.append(k)
        k += 1
        last_at_level = index + 1 == len(plan_blocks) or plan_blocks[index + 1][0] != volts
        if last_at_level:
            # the pump idle with the PFD in reset, for the leakage into the filter
            enable.append((edge(k) - HOLD_START, 0.0))
            idle.append((k, k + IDLE_CYCLES))
            k += IDLE_CYCLES
    t_stop = edge(k) - SAMPLE_LEAD + 0.05e-9
    times = edge(np.arange(k + 1))
    # Both clocks come from one waveform and run only while the PFD does, so that the settling takes long steps.
    # Their phase at the PFD pins is the reference buffers' skew, read from the run.
    clock = [(0.0, 0.0)]
    for j in active:
        rise, fall = times[j], times[j] + PERIOD / 2 - EDGE
        clock += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd), (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    # breakpoints as the edges arrive while the PFD runs, and at every charge sample
    marks = set()
    for j in active:
        for low, high, centre in (PACE_RISE + (times[j],), PACE_FALL + (times[j] + PERIOD / 2,)):
            marks.update(np.round((centre + np.arange(low, high, PACE)) * 1e15))
    samples = measured + [j + 1 for j in measured] + [j for window in idle for j in window]
    marks.update(np.round((times[samples] - SAMPLE_LEAD) * 1e15))
    pace = [(0.0, 0.0)] + [(mark * 1e-15, 1e-3 * (n % 2)) for n, mark in enumerate(sorted(marks))]
    text = sources(pwl(clock), steps(hold, RAMP), steps(level, RAMP), steps(enable, CODE_RAMP),
                   [steps(points, CODE_RAMP) for points in code_bits], pace)
    return Plan(text, t_stop, times, measured, idle, settled, active)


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


def leg_currents(t, waves, code, at):
    """UP and DN currents of the legs that a code enables, from the sources' drain currents at a time.

    waves holds, for each leg in weight order, the drain current of its p source and then of its n source; the
    p device's is negative. At the time read the switches steer every enabled leg to the dump node, which the
    dump amplifier holds at the filter's voltage, so each source carries the current it gives when steered to
    the filter.
    """
    if len(waves) != 14:
        raise PumpError(f"need the drain currents of 7 legs' two sources, got {len(waves)} waves")
    enabled = [bit for bit in range(7) if (code >> bit) & 1]
    up = sum(-np.interp(at, t, waves[2 * bit]) for bit in enabled)
    dn = sum(np.interp(at, t, waves[2 * bit + 1]) for bit in enabled)
    return float(up), float(dn)


def analyse(plan, plan_blocks, seed, t, waves, c1, c2, vdd, currents):
    """Static phase, UP and DN currents of each block, and the leakage into the filter at each level."""
    ref, fb, vctrl, zero = waves
    ref_edges = measure.crossings(t, ref, vdd / 2)
    fb_edges = measure.crossings(t, fb, vdd / 2)
    if len(ref_edges) != len(plan.active) or len(fb_edges) != len(plan.active):
        raise PumpError(f"seed {seed}: {len(ref_edges)} ref and {len(fb_edges)} fb edges at the PFD, "
                        f"expected {len(plan.active)}")

    def pin_offset(k):
        ref_k = ref_edges[np.argmin(np.abs(ref_edges - plan.edges[k]))]
        fb_k = fb_edges[np.argmin(np.abs(fb_edges - ref_k))]
        return fb_k - ref_k

    # the two buffers' delays differ by a constant, read over every measured edge
    pins = np.array([pin_offset(k) for k in plan.measured])
    skew = float(np.median(pins))
    if np.max(np.abs(pins - skew)) > PIN_TOLERANCE:
        raise PumpError(f"seed {seed}: the phase at the PFD pins strays by over {PIN_TOLERANCE * 1e12:.0f} ps")
    sample = lambda k: filter_charge(t, vctrl, zero, c1, c2, plan.edges[k] - SAMPLE_LEAD)
    cases = []
    for (volts, code), k in zip(plan_blocks, plan.measured):
        up, dn = leg_currents(currents[0], currents[1], code, plan.edges[k] - SAMPLE_LEAD)
        phase = static_phase(float(sample(k + 1) - sample(k)), up, dn, skew)
        cases.append(Case(seed, volts, code, phase, up, dn))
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
        # the typical code held through the preset deck's code step, at vdd/2
        params = bits(self.codes[1], 7, "code")
        params.update(bits(self.codes[1], 7, "start_code"))
        params.update(loop.level_bits(0))
        params.update(loop.level_bits(0, "start_gain"))
        params.update({"t_step": loop.PRESET_SETTLE, "t_closing": loop.PRESET_SETTLE + loop.PRESET_CYCLES / loop.FREF})
        figures = loop.simulate_preset(run, params, "preset")
        missing = [node for node in PRESET_NODES if "ic_" + node not in figures]
        if missing:
            raise SimError(f"loop_preset printed no figure for {', '.join(missing)}")
        return {node: figures["ic_" + node] for node in PRESET_NODES}

    def seed(self, seed, start):
        """One mismatch seed's cases, leakages and settling drift."""
        return self.static(f"seed{seed}", start, seed)

    def static(self, name, start, seed=None):
        """One static phase run over every block; without a seed the devices have no mismatch."""
        run = Run(self.folder / name, self.header, self.netlist, top=False)
        plan = schedule(self.vdd, self.blocks)
        (run.folder / "schedule.spice").write_text(plan.text)
        params = {"ic_" + node: value for node, value in start.items()}
        params.update({"t_stop": plan.t_stop, "step_max": STEP_MAX, "mismatch": 0 if seed is None else 1})
        try:
            figures = run.simulate("pump_static.sp", params, "static", seed=seed)
        except SimError:
            if not stalled(run, "static"):
                raise
            params["step_max"] = FINE_STEP_MAX
            figures = run.simulate("pump_static.sp", params, "static", seed=seed)
        if not (figures.get("c1_f", 0) > 0 and figures.get("c2_f", 0) > 0):
            raise PumpError(f"{name}: the deck printed no filter capacitance")
        t, waves = read_columns(run.folder / "static_wave.txt", 4)
        currents = read_columns(run.folder / "source_wave.txt", 14)
        cases, leaks, skew = analyse(plan, self.blocks, seed or 0, t, waves, figures["c1_f"], figures["c2_f"], self.vdd,
                                     currents)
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
    figures["fine_step_seeds"] = sum(1 for _ in Path(folder).glob("seed*/static_stalled.log"))
    figures["pump_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures["pump_wall_s"] = time.monotonic() - start
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
