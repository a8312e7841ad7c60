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
from edeclk.spice import bench_corner, nodeset_lines, read_columns, read_levels, Run, SimError, stalled

PERIOD = model.T_REF
SEEDS = tuple(range(1, 31))
CELLS = ["refbuf", "pfd", "cp_bias", "cp", "lpf"]

# MEASUREMENT TIMING
FIRST_EDGE = 1.5e-9
EDGE = 30e-12
SAMPLE_LEAD = 0.4e-9          # filter charge read this long before a reference edge
RELEASE_LEAD = 1.2e-9         # hold released this long before the measured edge
RAMP = 100e-12
PACE = 20e-12
PACE_RISE = (-60e-12, 60e-12)
# The held stretch takes steps of up to 5 ns. A run whose time step stalls runs again with 1 ns steps.
STEP_MAX = "5n"
FINE_STEP_MAX = "1n"
PIN_TOLERANCE = 3e-12

# SETTLING
# Each block starts from its own operating point with the clocks low, the PFD enabled with both flip-flops
# cleared and the filter held at the level. That is the state in which the replica's bias, with its time
# constant of 40 to 50 reference cycles at ss, ends after hundreds of cycles of transient. The run holds it
# for the drift span before the release, and the largest move of the bias, replica and dump nodes over that
# span is printed as settle_drift_mv, so that a start that is not a steady state of the transient shows.
HELD_CYCLES = 40
IDLE_CYCLES = 8
DRIFT_SPAN = 100e-9
SLOW_NODES = ("vbn", "vbp", "vbpr", "vdump")
# nodes that the bench's own sources drive, which take no nodeset
SOURCE_NODES = ("ref_src", "fb_src", "hold", "level", "pfd_en_src", "pace", "vdd", "preset", "gain_up", "gain_dn") + \
    tuple(f"code{bit}_src" for bit in range(7))
# The enabled PFD also has an operating point with its reset loop at mid-rail. From the point with the PFD in
# reset, these nodes take their levels with the flip-flops cleared and the reset released, in units of vdd.
CLEARED = {"pfd_en": 1.0, "xpfd.enb": 0.0, "xpfd.rdx": 1.0, "xpfd.rstd": 1.0, "xpfd.un3": 0.0, "xpfd.u3x": 0.0,
           "xpfd.dn3": 0.0, "xpfd.d3x": 0.0}
# A seed's bias that took the start-up branch's dead state would sit far from the nominal one.
BIAS_NODES = ("vbn", "vbp")
START_TOLERANCE = 0.1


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
    measured: int            # index of the measured edge
    idle: tuple              # first and last edge of the idle window, or None
    settled: float           # time at which the settling is judged


def schedule(vdd, block, idle, enable=True):
    """Sources of one block's run from its operating point: the held stretch, the release, the measured cycle,
    and with idle the pump idle after it. Without enable the PFD stays in reset."""
    volts, code = block
    edge = lambda k: FIRST_EDGE + k * PERIOD
    k = HELD_CYCLES
    hold = [(0.0, 1.0), (edge(k) - RELEASE_LEAD, 0.0)]
    window = None
    last = k + 1
    if idle:
        window = (k + 1, k + 1 + IDLE_CYCLES)
        last = window[1]
    t_stop = edge(last) - SAMPLE_LEAD + 0.05e-9
    times = edge(np.arange(last + 1))

    # Both clocks come from one waveform and rise once, on the measured edge, and stay high to the end of the
    # run, because the PFD has long been reset when they would fall. Their phase at the PFD pins is the
    # reference buffers' skew, read from the runs.
    rise = times[k]
    clock = [(0.0, 0.0), (rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd)]

    # breakpoints as the edge arrives, and at every charge sample
    marks = set(np.round((rise + np.arange(*PACE_RISE, PACE)) * 1e15))
    samples = [k, k + 1] + (list(window) if window else [])
    marks.update(np.round((times[samples] - SAMPLE_LEAD) * 1e15))
    pace = [(0.0, 0.0)] + [(mark * 1e-15, 1e-3 * (n % 2)) for n, mark in enumerate(sorted(marks))]

    codes = [[(0.0, vdd * ((code >> bit) & 1))] for bit in range(7)]
    text = sources(pwl(clock), steps(hold, RAMP), [(0.0, volts)], [(0.0, vdd if enable else 0.0)], codes, pace)
    return Plan(text, t_stop, times, k, window, hold[1][0] - 0.05e-9)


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


def pin_skew(seed, runs, vdd):
    """Phase of fb against the reference at the PFD pins, the median over the measured edges of a seed's runs.

    runs holds each block's plan and its waves (refclk and fb first). Each run must show exactly one edge of
    each clock, and the buffers' delays must differ by the same amount in every run.
    """
    pins = []
    for plan, t, waves in runs:
        ref_edges = measure.crossings(t, waves[0], vdd / 2)
        fb_edges = measure.crossings(t, waves[1], vdd / 2)
        if len(ref_edges) != 1 or len(fb_edges) != 1:
            raise PumpError(f"seed {seed}: {len(ref_edges)} ref and {len(fb_edges)} fb edges at the PFD in one "
                            f"block, expected one of each")
        if abs(ref_edges[0] - plan.edges[plan.measured]) > PERIOD / 4:
            raise PumpError(f"seed {seed}: the reference edge at the PFD is {ref_edges[0] * 1e9:.3f} ns, "
                            f"expected near {plan.edges[plan.measured] * 1e9:.3f} ns")
        pins.append(fb_edges[0] - ref_edges[0])
    if not pins:
        raise PumpError(f"seed {seed}: no block to read the phase at the pins from")
    pins = np.array(pins)
    skew = float(np.median(pins))
    if np.max(np.abs(pins - skew)) > PIN_TOLERANCE:
        raise PumpError(f"seed {seed}: the phase at the PFD pins strays by over {PIN_TOLERANCE * 1e12:.0f} ps")
    return skew


def analyse(plan, block, seed, t, waves, c1, c2, skew, currents):
    """Static phase, UP and DN currents of one block, and the leakage into the filter over its idle window."""
    volts, code = block
    vctrl, zero = waves[2], waves[3]
    sample = lambda k: filter_charge(t, vctrl, zero, c1, c2, plan.edges[k] - SAMPLE_LEAD)
    k = plan.measured
    up, dn = leg_currents(currents[0], currents[1], code, plan.edges[k] - SAMPLE_LEAD)
    phase = static_phase(float(sample(k + 1) - sample(k)), up, dn, skew)
    leak = None
    if plan.idle:
        first, last = plan.idle
        leak = float((sample(last) - sample(first)) / ((last - first) * PERIOD))
    return Case(seed, volts, code, phase, up, dn), leak


def check_cleared(up, dn, reset, vdd, name):
    """Fails unless UP and DN are low and the PFD's reset is released, the state between edges."""
    if not (max(up, dn) < 0.1 * vdd and reset > 0.9 * vdd):
        raise PumpError(f"{name}: the PFD starts with UP {up:.3g} V, DN {dn:.3g} V and reset {reset:.3g} V, "
                        f"not cleared")


def check_start(slow, start, name):
    """Fails when a bias line starts away from the nominal point, as it would with the bias stuck off."""
    for node, wave in zip(SLOW_NODES, slow):
        if node in BIAS_NODES and not abs(wave[0] - start[node]) < START_TOLERANCE:
            raise PumpError(f"{name}: {node} starts at {wave[0]:.4g} V against {start[node]:.4g} V nominal, "
                            f"so the operating point is not the running bias")


# RUNS
class SeedBench:
    def __init__(self, folder, header, netlist, vdd, codes):
        self.folder = Path(folder)
        self.header, self.netlist, self.vdd, self.codes = header, netlist, vdd, codes
        self.blocks = blocks(vdd, codes)

    def nominal(self):
        """Each block's nominal operating point, by node, from runs without mismatch.

        Each is found from the block's point with the PFD in reset, which has one state, with the nodes that
        clearing moves set to their cleared levels. From the point of the block before, a point took gmin
        stepping to the mid-rail one.
        """
        run = Run(self.folder / "nominal", self.header, self.netlist, top=False)
        points = []
        for index, block in enumerate(self.blocks):
            near = self.start_point(run, f"reset{index}", schedule(self.vdd, block, False, enable=False), None)
            near.update({node: level * self.vdd for node, level in CLEARED.items()})
            point = self.start_point(run, f"start{index}", schedule(self.vdd, block, False), near)
            check_cleared(point["up"], point["dn"], point["xpfd.rstd"], self.vdd, f"nominal block {index}")
            points.append(point)
        return points

    def start_point(self, run, name, plan, near):
        (run.folder / "schedule.spice").write_text(plan.text)
        (run.folder / "nodeset.spice").write_text(nodeset_lines(near, SOURCE_NODES) if near else "* none\n")
        raw = run.folder / "start_point.raw"
        raw.unlink(missing_ok=True)
        run.simulate("pump_static.sp", {"t_stop": plan.t_stop, "step_max": STEP_MAX, "mismatch": 0, "start_only": 1},
                     name)
        point = read_levels(raw)
        if point is None:
            raise SimError(f"{name} found no nominal operating point, see {run.folder}")
        # a bias stuck off leaves vbn near ground and vbp near the supply
        if not (point.get("vbn", 0) > self.vdd / 4 and self.vdd - point.get("vbp", self.vdd) > self.vdd / 4):
            raise PumpError(f"{name}: the nominal point has no bias current (vbn {point.get('vbn')}, "
                            f"vbp {point.get('vbp')} V)")
        raw.replace(run.folder / f"{name}.raw")
        return point

    def seed(self, seed, start):
        """One mismatch seed's cases, leakages and settling drift."""
        return self.static(f"seed{seed}", start, seed)

    def static(self, name, start, seed=None):
        """One run a block from its own operating point; without a seed the devices have no mismatch."""
        run = Run(self.folder / name, self.header, self.netlist, top=False)
        runs, drifts, c1, c2 = [], [], None, None
        for index, block in enumerate(self.blocks):
            idle = index + 1 == len(self.blocks) or self.blocks[index + 1][0] != block[0]
            plan = schedule(self.vdd, block, idle)
            figures = self.block_run(run, f"block{index}", plan, start[index], seed)
            if not (figures.get("c1_f", 0) > 0 and figures.get("c2_f", 0) > 0):
                raise PumpError(f"{name}: the deck printed no filter capacitance")
            c1, c2 = figures["c1_f"], figures["c2_f"]
            t, waves = read_columns(run.folder / f"block{index}_static_wave.txt", 7)
            check_cleared(waves[4][0], waves[5][0], waves[6][0], self.vdd, f"{name} block {index}")
            currents = read_columns(run.folder / f"block{index}_source_wave.txt", 14)
            slow_t, slow = read_columns(run.folder / f"block{index}_slow_wave.txt", len(SLOW_NODES))
            check_start(slow, start[index], f"{name} block {index}")
            drifts.append(float(settle_drift(slow_t, slow, [plan.settled])))
            runs.append((plan, block, t, waves, currents))
        skew = pin_skew(seed or 0, [(plan, t, waves) for plan, _, t, waves, _ in runs], self.vdd)
        cases, leaks = [], []
        for plan, block, t, waves, currents in runs:
            case, leak = analyse(plan, block, seed or 0, t, waves, c1, c2, skew, currents)
            cases.append(case)
            if leak is not None:
                leaks.append(leak)
        return cases, leaks, max(drifts)

    def block_run(self, run, name, plan, start, seed):
        """One block's run, repeated with the finer step limit if its time step stalls; its waves are kept."""
        (run.folder / "schedule.spice").write_text(plan.text)
        (run.folder / "nodeset.spice").write_text(nodeset_lines(start, SOURCE_NODES))
        params = {"t_stop": plan.t_stop, "step_max": STEP_MAX, "mismatch": 0 if seed is None else 1, "start_only": 0}
        try:
            figures = run.simulate("pump_static.sp", params, name, seed=seed)
        except SimError:
            if not stalled(run, name):
                raise
            params["step_max"] = FINE_STEP_MAX
            figures = run.simulate("pump_static.sp", params, name, seed=seed)
        for wave in ("static", "source", "slow"):
            written = run.folder / f"{wave}_wave.txt"
            if not written.exists():
                raise SimError(f"{name}: the deck wrote no {written.name}")
            written.replace(run.folder / f"{name}_{wave}_wave.txt")
        return figures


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
    figures["fine_step_runs"] = sum(1 for _ in Path(folder).glob("seed*/block*_stalled.log"))
    figures["pump_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures["pump_wall_s"] = time.monotonic() - start
    return report(figures)


if __name__ == "__main__":
    sys.exit(main())
