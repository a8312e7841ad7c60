import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from edeclk import measure, model
from edeclk.blocks import BlocksError, characterise
from edeclk.spice import ROOT, bench_corner, Run, SimError, read_columns, simulate_or_refine, stalled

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
# A lock run of fewer preset cycles starts from the preset deck's state that many cycles before closing, with the
# code and closing level already applied. Four cycles saved 28 of 205 cycles at tt, but that run took 10.2 Newton
# iterations a step against 5.1 with the whole preset and stalled on node ref after 109 closed cycles, so the lock
# run keeps the logic's whole preset.
RUN_PRESET_CYCLES = PRESET_CYCLES

# RUN LENGTH
# The model plans the run to half the lock limit, which leaves room for its 20% disagreement with the
# transistors, and the count is stretched by a fifth for the same reason.
SETTLE_TOLERANCE = 12.5e-12
RUN_MARGIN = 1.2
MODEL_HORIZON = 2000               # reference cycles of the planning model

# ROUTE
# Closed cycles that the whole transistor deck runs in 27 minutes of CPU at each corner after its 34 cycles before
# closing, a tenth short of the 30 that a lock run may take, because
# the same deck's CPU time moved by a tenth with the machine's load. With the 4 ps limit the lock runs of the
# clean-clone CI run on 1ddeee1 took 8.95, 9.96 and 8.26 s a reference cycle at tt, ss and ff. The step limit of
# a fiftieth of a ring period took 0.82 times the CPU of the 4 ps limit beside it at tt, and ss takes as many steps
# a cycle with it. ff runs at 3 ps (START_FINE_STEP), which took 1.18 times the Newton iterations a cycle of the
# 4 ps limit in the same ff run on 7d41e5a.
# At these corners the lock run is always the whole deck from preset, and a longer run fails.
# Elsewhere a longer plan takes the two-run route with behavioural ring and divider.
SINGLE_RUN_CYCLES = {"tt_25C_0v70": 186, "ss_125C_0v665": 163, "ff_n40C_0v735": 131}
WHOLE_DECK_CORNERS = ("tt_25C_0v70",)

# STEP LIMIT
# A fiftieth of a ring period at the calibrated band's frequency, or at the start frequency where that is higher.
# That limit stalled at ff at the first reference edge and at tt on node ref after 109 closed cycles of a run from
# a late start in presetting, so a run that stalls is repeated with the 4 ps limit that ran the lock runs of every
# corner before, and once more with 3 ps, which ran past the PFD's first reset after closing at ff with the preset
# network of a fifth of the first divider's resistance.
STEPS_PER_RING_CYCLE = 50
LOCK_STEP = ".tran 1p {t_stop} 0 {max_step}"
FINE_LIMITS_PS = (4, 3)
LOCK_FINE_STEPS = tuple(f".tran 1p {{t_stop}} 0 {limit}p" for limit in FINE_LIMITS_PS)
# At ff the fiftieth stalls on node ref at the first reference edge and the 4 ps limit 0.8 ns after closing, so
# every ff run paid its operating point and preset twice before the 3 ps repeat ran through. ff starts at 3 ps.
START_FINE_STEP = {"ff_n40C_0v735": 2}
USAGE = re.compile(r"^(PRESET_USAGE|TOTAL_USAGE)$|^(Transient analysis time|Accepted timepoints)\s*=\s*(\S+)")

# TRACKING
# At these corners the lock run carries on past the edge on which the logic raises locked, with track_en high
# from PIN_DELAY after it, and its power is read there. vtrack must move the way vctrl's offset from vdd/2 asks in
# every reference cycle after the release, since the loop bench's fit has no tracking path to size it.
TRACK_RUN_CORNERS = ("tt_25C_0v70",)
TRACK_CYCLES = 40
TRACK_ERROR_MAX = 25e-12

# SUPPLY SPLIT
# The top level of a run that reads power is a copy of circuits/edeclk.sp with a zero-volt source in the supply
# lead of each group of blocks, since ngspice probes the terminal currents of top-level instances only.
SUPPLY_GROUPS = {"xvco": "ring", "xbuf": "buffers", "xdivbuf": "divider", "xload": "divider", "xdiv": "divider",
                 "xrefbuf": "refbuf", "xpfd": "pfd", "xbias": "pump", "xcp": "pump", "xlpf": "pump",
                 "xtrack": "track"}
GROUPS = ("ring", "buffers", "divider", "refbuf", "pfd", "pump", "track")
SPLIT_TOLERANCE = 1e-3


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


def sequence(closed_cycles, track_edge=None, preset_cycles=PRESET_CYCLES):
    """Times of the logic's pins in the lock run, and of the reference edge on which the divider restarts.

    track_en rises PIN_DELAY after closed reference edge track_edge, counting the first compared edge as 0, or
    never when it is None. A run of fewer preset cycles than the logic's starts late in presetting.
    """
    period = 1 / FREF
    t_ref0 = 0.2e-9
    t_edge = t_ref0 + (LEAD_CYCLES + preset_cycles) * period
    return {
        "t_ref0": t_ref0,
        "t_code": t_ref0 + LEAD_CYCLES * period + PIN_DELAY,
        "t_close": t_edge - period + PIN_DELAY,
        "t_release": t_edge + PIN_DELAY,
        "t_gain": t_edge + period + PIN_DELAY,
        "t_edge": t_edge,
        "t_stop": t_edge + closed_cycles * period,
        "t_track": (2 * (t_edge + closed_cycles * period) if track_edge is None
                    else t_edge + track_edge * period + PIN_DELAY),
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


def pins(band, start_code, code, level, state, closed_cycles, track_edge=None, start_level=GAIN_LEVEL,
         preset_cycles=PRESET_CYCLES):
    """Parameters of a lock deck: the sequence, the codes and levels before and after the code step, and the start
    state."""
    params = sequence(closed_cycles, track_edge, preset_cycles)
    params.update(bits(band, 4, "band"))
    params.update(bits(start_code, 7, "start_code"))
    params.update(bits(code, 7, "code"))
    params.update(bits(RATIO - 4, 3, "ratio"))
    params.update(level_bits(start_level, "start_gain"))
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


def planned_responses(fit, band, code, closing, f_start, scale=1.0, longer_than=None):
    """The model's phase errors from the closing state at every restart lag, or up to the first lag whose plan is
    longer than longer_than closed cycles, since the plan is the longest of them."""
    responses = []
    for lag in restart_lags(f_start, fit.divider_delay_s):
        responses.append(model.closed_loop(fit, RATIO, band, code, closing["vctrl"], closing["zero"], lag,
                                           MODEL_HORIZON, freq_scale=scale)[0])
        if longer_than is not None and closed_cycles(responses[-1]) > longer_than:
            break
    return responses


def plan(fit, band, code, closing, f_start, scale=1.0, responses=None):
    """Closed cycles for the lock run: the longest plan over the restart lags from the closing state."""
    if responses is None:
        responses = planned_responses(fit, band, code, closing, f_start, scale)
    return max(closed_cycles(planned) for planned in responses)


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

    def preset_step(self, start_code, start_level, code, level, name, preset_cycles=PRESET_CYCLES):
        """Nodes settled with start_code at start_level, and the filter, bias and replica nodes when the divider
        restarts after presetting with code at level.

        With fewer preset_cycles than the logic's, the nodes are those where a lock run of that many preset
        cycles starts, late in presetting.
        """
        params = bits(start_code, 7, "start_code")
        params.update(bits(code, 7, "code"))
        params.update(level_bits(start_level, "start_gain"))
        params.update(level_bits(level))
        t_closing = PRESET_SETTLE + PRESET_CYCLES / FREF
        late = preset_cycles < PRESET_CYCLES
        params.update({"t_step": PRESET_SETTLE, "t_closing": t_closing,
                       "t_late": t_closing - sequence(0, preset_cycles=preset_cycles)["t_edge"] if late
                       else PRESET_SETTLE})
        figures = simulate_preset(self.preset, params, name)
        closing = ("vctrl", "zero") + BIAS_NODES
        start = "late_" if late else "ic_"
        missing = [name for name in [start + node for node in PRESET_NODES] + ["closing_" + node for node in closing]
                   + ["preset_drift_mv"] if name not in figures]
        if missing:
            raise SimError(f"loop_preset printed no figure for {', '.join(missing)}")
        if not figures["preset_drift_mv"] <= PRESET_DRIFT_MAX_MV:
            raise SimError(f"the preset state still moves {figures['preset_drift_mv']:.2f} mV at its end")
        return ({node: figures[start + node] for node in PRESET_NODES},
                {node: figures["closing_" + node] for node in closing})

    def lock_run(self, band, start_code, code, level, state, settled, cycles, max_step, track_edge=None,
                 start_level=GAIN_LEVEL, preset_cycles=PRESET_CYCLES, first=0):
        params = pins(band, start_code, code, level, state, cycles, track_edge, start_level, preset_cycles)
        params["max_step"] = max_step
        top = self.loop.folder / "top.spice"
        top.write_text(sensed_top(top.read_text()))
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        figures, refined = simulate_lock(self.loop, params, first)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        unsettled = bias_unsettled(figures, settled)
        unsettled["lock_fine_step"] = refined
        unsettled.update(cpu_split(self.loop.folder / "lock.log", params))
        t, waves = read_columns(self.loop.folder / "loop_wave.txt", 8 + len(GROUPS))
        return params, t, waves, cpu, unsettled


def simulate_stepped(run, deck, params, name, first=0):
    """Figures of a run of deck, and how many finer step limits it needed after the one it started with.

    The run starts with the deck's own LOCK_STEP line, or with LOCK_FINE_STEPS[first - 1] when first is 1 or more.
    A run whose time step stalls is repeated from a copy of the deck with each finer limit in turn, and each
    stalled log is kept. run.cpu_s then holds the CPU of every attempt.
    """
    text = (ROOT / "benches" / deck).read_text()
    if text.count(LOCK_STEP) != 1:
        raise SimError(f"{deck} no longer holds the line '{LOCK_STEP}' once, which the finer-step repeats replace")
    lines = (LOCK_STEP,) + LOCK_FINE_STEPS
    if not 0 <= first < len(lines):
        raise SimError(f"no step limit {first} to start {deck} with")
    spent = 0.0
    for refined in range(first, len(lines)):
        path = deck
        if refined:
            path = run.folder / f"{Path(deck).stem}_step_{refined}.sp"
            path.write_text(text.replace(LOCK_STEP, lines[refined]))
        try:
            figures = run.simulate(path, params, name)
            run.cpu_s = spent + getattr(run, "cpu_s", 0.0)
            return figures, refined - first
        except SimError:
            spent += getattr(run, "cpu_s", 0.0)
            if refined == len(lines) - 1 or not stalled(run, name):
                raise
            (run.folder / f"{name}_stalled.log").rename(run.folder / f"{name}_stalled_{refined}.log")


def simulate_lock(run, params, first=0):
    """Figures of a lock run, and how many finer step limits it needed."""
    return simulate_stepped(run, "loop_lock.sp", params, "lock", first)


def usage(text):
    """Analysis time (s) and accepted time points at the usage lines before closing and at the end of a lock log."""
    found, part = {}, None
    for line in text.splitlines():
        match = USAGE.match(line.strip())
        if not match:
            continue
        if match.group(1):
            part = match.group(1)
        elif part is not None and (part, match.group(2)) not in found:
            try:
                found[part, match.group(2)] = float(match.group(3))
            except ValueError:
                raise SimError(f"unparsed usage line: {line.strip()}")
    names = [(part, name) for part in ("PRESET_USAGE", "TOTAL_USAGE")
             for name in ("Transient analysis time", "Accepted timepoints")]
    missing = [f"{name} after {part}" for part, name in names if (part, name) not in found]
    if missing:
        raise SimError(f"the lock log holds no {', '.join(missing)}")
    return [found[name] for name in names]


def cpu_split(log, params):
    """CPU seconds and time steps per reference cycle before closing and after it, from the lock log's usage."""
    preset_cpu, preset_steps, total_cpu, total_steps = usage(Path(log).read_text(errors="replace"))
    preset = params["t_edge"] * FREF
    closed = (params["t_stop"] - params["t_edge"]) * FREF
    if not (0 < preset_cpu <= total_cpu and 0 < preset_steps <= total_steps and preset > 0 and closed > 0):
        raise SimError(f"the lock log's usage does not split: {preset_cpu} of {total_cpu} s, {preset_steps} of "
                       f"{total_steps} steps")
    return {"loop_preset_cpu_per_cycle_s": preset_cpu / preset,
            "loop_closed_cpu_per_cycle_s": (total_cpu - preset_cpu) / closed,
            "loop_preset_steps_per_cycle": preset_steps / preset,
            "loop_closed_steps_per_cycle": (total_steps - preset_steps) / closed}


def step_limit(f_ring):
    """The lock run's step limit (s) for a ring at f_ring."""
    if not (math.isfinite(f_ring) and f_ring > 0):
        raise model.ModelError(f"no step limit for a ring at {f_ring} Hz")
    return 1 / (STEPS_PER_RING_CYCLE * f_ring)


def corner_step(corner, f_ring):
    """The step limit (s) that a run at corner starts with, and its place among the finer limits (0 for none)."""
    limit, first = step_limit(f_ring), START_FINE_STEP.get(corner, 0)
    if first:
        return FINE_LIMITS_PS[first - 1] * 1e-12, first
    return limit, first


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


# RING COUNT AND TRACKING ONSET
def ring_counts(t, ck0, fb, level, start, stop):
    """Rising ck0 edges in each fb period that starts and ends between start and stop."""
    fb_edges = measure.crossings(t, fb, level)
    fb_edges = fb_edges[(fb_edges >= start) & (fb_edges <= stop)]
    if len(fb_edges) < 2:
        raise measure.MeasureError(f"{len(fb_edges)} fb edges between {start} and {stop}")
    ck_edges = measure.crossings(t, ck0, level)
    return np.diff(np.searchsorted(ck_edges, fb_edges))


def count_check(counts, ratio=RATIO):
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(counts) == 0:
        raise measure.MeasureError("no fb period to count ring cycles in")
    wrong = np.nonzero(counts != ratio)[0]
    if len(wrong):
        raise measure.MeasureError(f"fb period {wrong[0]} holds {counts[wrong[0]]} ring cycles, not {ratio}")
    return int(counts.min()), int(counts.max())


def supply_split(t, waves, vdd, start, stop):
    """Supply power (mW) of each block group between start and stop, which must add up to the IP's."""
    if len(waves) != 8 + len(GROUPS):
        raise SimError(f"the run wrote {len(waves)} vectors, not {8 + len(GROUPS)} with each group's current")
    total = measure.average_power(t, -waves[4], vdd, start, stop) * 1e3
    split = {f"power_{group}_mw": measure.average_power(t, current, vdd, start, stop) * 1e3
             for group, current in zip(GROUPS, waves[8:])}
    summed = sum(split.values())
    if not (np.isfinite(summed) and abs(summed - total) <= SPLIT_TOLERANCE * abs(total)):
        raise measure.MeasureError(f"the block groups draw {summed:.4f} mW together, not the IP's {total:.4f} mW")
    return split


def track_analyse(ref_edges, fb_edges, t, waves, vdd, edge):
    """Figures of a run after track_en rose on closed reference edge edge: vtrack's move and how steadily it went,
    the ring count and the phase error from the edge to the end.

    ref_edges and fb_edges are the run's edges at the PFD from its first compared edge, one more than its closed
    cycles.
    """
    ref, fb, vctrl, _, _, ck0 = waves[:6]
    vtrack = waves[7]
    total = len(ref_edges) - 1
    if edge < 1 or total - edge < TRACK_CYCLES:
        raise measure.MeasureError(f"track_en rose on closed edge {edge} of {total}, which leaves fewer than "
                                   f"{TRACK_CYCLES} cycles after it")

    def mean(wave, start, stop):
        inside = (t >= start) & (t <= stop)
        if np.count_nonzero(inside) < 2:
            raise measure.MeasureError(f"no samples between {start} and {stop}")
        return float(np.mean(wave[inside]))

    # Levels are averaged over a reference cycle, which holds eight ring cycles of ripple. The reset switch kicks
    # vtrack down by about 50 uV at tt as it lets go, over a third of what the OTA integrates in the 40 cycles
    # after, so the move is read from the first whole cycle after the release and the kick is printed apart.
    offset = mean(vctrl, ref_edges[edge - 1], ref_edges[edge]) - vdd / 2
    held = mean(vtrack, ref_edges[edge - 1], ref_edges[edge])
    levels = np.array([mean(vtrack, ref_edges[k], ref_edges[k + 1]) for k in range(edge + 1, total)])
    steps = np.diff(levels)
    counts = ring_counts(t, ck0, fb, vdd / 2, ref_edges[edge] - 0.5 / FREF, t[-1])
    errors = measure.errors_in_order(ref_edges, fb_edges)[edge:]
    worst = float(np.max(np.abs(errors))) if np.all(np.isfinite(errors)) else math.inf
    return {
        "track_edge_cycle": edge,
        "track_vctrl_offset_mv": offset * 1e3,
        "track_vtrack_edge_v": held,
        "track_release_step_mv": (levels[0] - held) * 1e3,
        "track_vtrack_move_mv": (levels[-1] - levels[0]) * 1e3,
        "track_vtrack_steady_cycles": int(np.count_nonzero(steps * offset > 0)),
        "track_vtrack_cycles": len(steps),
        "track_counts_exact": int(len(counts) > 0 and np.all(counts == RATIO)),
        "track_error_max_ps": worst * 1e12,
    }


def track_failures(figures):
    """Reasons the run after track_en rose fails, none when it holds."""
    names = ("track_vctrl_offset_mv", "track_vtrack_move_mv", "track_vtrack_steady_cycles", "track_vtrack_cycles",
             "track_counts_exact", "track_error_max_ps")
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        return [f"no finite {', '.join(missing)}"]
    failures = []
    move, offset = figures["track_vtrack_move_mv"], figures["track_vctrl_offset_mv"]
    if offset == 0 or move * offset <= 0:
        failures.append(f"vtrack moved {move:+.3f} mV with vctrl {offset:+.1f} mV from vdd/2")
    elif figures["track_vtrack_steady_cycles"] != figures["track_vtrack_cycles"]:
        failures.append(f"vtrack moved the way vctrl asks in {figures['track_vtrack_steady_cycles']:.0f} of "
                        f"{figures['track_vtrack_cycles']:.0f} reference cycles after the release")
    if figures["track_counts_exact"] != 1:
        failures.append("an fb period after track_en rose does not hold exactly 8 ring cycles")
    if "track_logic_edge_cycle" in figures and figures["track_logic_edge_cycle"] != figures["track_edge_cycle"]:
        failures.append(f"track_en rose on closed edge {figures['track_edge_cycle']:.0f}, where the logic raises it "
                        f"on {figures['track_logic_edge_cycle']:.0f} for this run's fb")
    if not figures["track_error_max_ps"] <= TRACK_ERROR_MAX * 1e12:
        failures.append(f"the phase error after track_en rose reaches {figures['track_error_max_ps']:.1f} ps")
    if "power_track_en_high" in figures and figures["power_track_en_high"] != 1:
        failures.append("power was read before track_en rose")
    return failures


def reported_track_failures(figures, bench):
    """Print each failure after track_en rose under the bench's name, and whether there was one."""
    failures = track_failures(figures)
    for failure in failures:
        print(f"{bench} failed after track_en rose: {failure}", file=sys.stderr)
    return bool(failures)


def track_edge(responses):
    """The closed reference edge on which the logic raises track_en in the model's plan, the same at every restart
    lag, counting the first compared edge as 0."""
    edges = set()
    for errors in responses:
        errors = np.asarray(errors, dtype=float)
        if not np.all(np.isfinite(errors)):
            raise model.ModelError("the planned response slips a cycle")
        edges.add(logic_track_edge(np.arange(len(errors)) / FREF + errors, len(errors) - 1))
    if None in edges or not edges:
        raise model.ModelError("locked does not rise within the planned responses")
    if len(edges) != 1:
        raise model.ModelError(f"the restart lag moves the edge on which track_en rises over {sorted(edges)}")
    return edges.pop()


def logic_track_edge(fb_edges, cycles):
    """The closed edge on which the logic raises track_en for fb edges in seconds from the first compared edge."""
    rise = model.lock_rise(fb_edges, cycles)
    return None if rise is None else rise + model.TRACK_WINDOWS * model.LOCK_WINDOW_CYCLES


# SENSED TOP LEVEL
def sensed_top(text, subckt="edeclk", supply="vdd"):
    """The top level with each block instance's supply node moved behind its group's zero-volt source."""
    lines = text.splitlines()
    joined, inside, header_done, used = [], False, False, set()
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    out = []
    for line in joined:
        words = line.split()
        low = [word.lower() for word in words]
        if low[:2] == [".subckt", subckt]:
            inside = True
            out.append(line)
            continue
        if inside and not header_done:
            header_done = True
            out += [f"Vsense_{group} {supply} {supply}_{group} 0" for group in GROUPS]
        if inside and low[:1] == [".ends"]:
            inside = False
        if inside and low and low[0].startswith("x"):
            group = SUPPLY_GROUPS.get(low[0].rstrip("0123456789"))
            nodes = [k for k, word in enumerate(low[1:-1], 1) if word == supply]
            if group is None:
                raise SimError(f"instance {words[0]} of the top level belongs to no supply group")
            if len(nodes) != 1:
                raise SimError(f"instance {words[0]} of the top level has {len(nodes)} supply nodes, not one")
            words[nodes[0]] = f"{supply}_{group}"
            used.add(group)
            line = " ".join(words)
        out.append(line)
    if not header_done or inside:
        raise SimError(f"the top level holds no whole subcircuit {subckt}")
    empty = [group for group in GROUPS if group not in used]
    if empty:
        raise SimError(f"no instance of the top level is in the supply group {', '.join(empty)}")
    return "\n".join(out) + "\n"


# ANALYSIS
def analyse(params, t, waves, vdd):
    ref, fb, vctrl, zero, current, ck0 = waves[:6]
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
        modelled_cycles = np.arange(len(modelled[0]))
        top.plot(modelled_cycles, modelled[0] * 1e12, "-", lw=0.9, label="model from the same start")
        bottom.plot(modelled_cycles, modelled[1], "-", lw=0.9)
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


def start_states(bench, code, level, held=False, preset_cycles=PRESET_CYCLES):
    """The lock run's start code, level and state, and its closing state with the code stepped as the logic steps
    it (or held), with the closing state of a run that held the code throughout beside it.

    The start is the gain measurement's last state, with the pump code 0 or, held, already the trimmed code. A run
    of fewer preset cycles than the logic's starts from the preset deck's state that many cycles before closing,
    with the code and the closing level already applied.
    """
    state_held, closing_held = bench.preset_step(code, GAIN_LEVEL, code, level, "preset_held", preset_cycles)
    late = preset_cycles < PRESET_CYCLES
    if held:
        return code, level if late else GAIN_LEVEL, state_held, closing_held, closing_held
    state, closing = bench.preset_step(0, GAIN_LEVEL, code, level, "preset_stepped", preset_cycles)
    return (code, level, state, closing, closing_held) if late else (0, GAIN_LEVEL, state, closing, closing_held)


def lock(folder, header, netlist, vdd, corner, workers, two_run=None, held=False, step_s=None,
         preset_cycles=RUN_PRESET_CYCLES):
    """Figures of one corner, the transistor response, and the fit, calibration and closing state behind them.

    Outside WHOLE_DECK_CORNERS a plan longer than the corner's single-run count goes to two_run(folder, header,
    netlist, vdd, corner, workers, fit, start), whose answer is returned in place of the lock run's. start holds
    the preset decks' start states when they are the logic's own (code stepped, whole preset), else None. held
    starts the run with the trimmed code already applied, and step_s replaces the step limit, both for comparison
    only.
    """
    fit, cal = search(folder / "blocks", header, netlist, vdd, corner, workers)
    if cal.cal_fail:
        raise model.ModelError(f"calibration fails: band {cal.band}, counts {cal.counts}, code {cal.code}")
    level = start_level(fit, cal)

    bench = LoopBench(folder, header, netlist, vdd)
    start_code, start_gain, state, closing, settled = start_states(bench, cal.code, level, held, preset_cycles)
    f_start = bench.ring_frequency(cal.band, closing["vctrl"])

    # the model plans the run from the closing state and the divider's restart at the measured start frequency
    scale = f_start / fit.freq(cal.band, closing["vctrl"])
    # A lag whose plan the whole deck cannot run settles the route, and the two-run route plans afresh.
    route_only = corner not in WHOLE_DECK_CORNERS + TRACK_RUN_CORNERS and two_run is not None
    responses = planned_responses(fit, cal.band, cal.code, closing, f_start, scale,
                                  SINGLE_RUN_CYCLES.get(corner) if route_only else None)
    cycles = plan(fit, cal.band, cal.code, closing, f_start, scale, responses)
    edge = track_edge(responses) if corner in TRACK_RUN_CORNERS else None
    run_cycles = cycles if edge is None else max(cycles, edge + TRACK_CYCLES + 1)
    if not single_run(corner, run_cycles):
        if corner in WHOLE_DECK_CORNERS or two_run is None:
            raise model.ModelError(f"the run of {run_cycles} closed cycles exceeds the {SINGLE_RUN_CYCLES[corner]} "
                                   f"that the transistor deck runs in 27 minutes of CPU at {corner}, and "
                                   f"{corner} takes no two-run route")
        logic_start = not held and preset_cycles == PRESET_CYCLES
        start = (start_code, start_gain, state, closing, settled) if logic_start else None
        return two_run(folder, header, netlist, vdd, corner, workers, fit, start)

    if step_s is None:
        max_step, first = corner_step(corner, max(f_start, RATIO * FREF))
    else:
        max_step, first = step_s, 0
    params, t, waves, cpu, unsettled = bench.lock_run(cal.band, start_code, cal.code, level, state, settled,
                                                      run_cycles, max_step, edge, start_gain, preset_cycles, first)
    figures, response, closure = analyse(params, t, waves, vdd)
    if len(response) != run_cycles:
        raise SimError(f"the lock run covered {len(response)} closed cycles of the {run_cycles} it ran")
    start_plan = replan(fit, cal.band, cal.code, closure, response, scale)
    head = {
        "band": cal.band,
        "pump_code": cal.code,
        "start_pump_code": start_code,
        "run_preset_cycles": preset_cycles,
        "gain_delta_count": cal.delta,
        "start_level": level,
        "closing_vctrl_v": closing["vctrl"],
        "ring_bench_freq_error_pct": 100 * (f_start / (RATIO * FREF) - 1),
        "planned_cycles": cycles,
        "start_plan_cycles": start_plan,
        "closed_cycles": len(response),
        "lock_step_limit_ps": max_step * 1e12,
    }
    head.update(unsettled)
    head.update(figures)
    head.update(power_window(params, t, waves, vdd, edge))
    if edge is not None:
        head.update(onset(params, t, waves, vdd, edge))
    head["loop_cpu_s"] = cpu
    return head, response, (fit, cal, closure)


def pfd_edges(params, t, waves, vdd):
    """Reference and fb edges at the PFD after the loop closed, from the first compared edge."""
    ref_edges = measure.crossings(t, waves[0], vdd / 2)
    fb_edges = measure.crossings(t, waves[1], vdd / 2)
    return ref_edges[ref_edges > params["t_close"]], fb_edges[fb_edges > params["t_close"]]


def power_window(params, t, waves, vdd, edge):
    """Each block group's power over the last LOCK_WINDOW cycles, and whether track_en was high there when it
    rises at all in the run."""
    ref_edges, _ = pfd_edges(params, t, waves, vdd)
    start, stop = ref_edges[-(LOCK_WINDOW + 1)], ref_edges[-1]
    figures = supply_split(t, waves, vdd, start, stop)
    if edge is not None:
        figures["power_track_en_high"] = int(0 < params["t_track"] < start)
    return figures


def onset(params, t, waves, vdd, edge):
    """The tracking onset's figures, with the edge on which the logic would raise track_en on this run's own fb."""
    ref_edges, fb_edges = pfd_edges(params, t, waves, vdd)
    ref_edges = ref_edges[ref_edges <= t[-1]]
    total = len(ref_edges) - 1
    figures = track_analyse(ref_edges, fb_edges, t, waves, vdd, edge)
    logic = logic_track_edge(fb_edges - ref_edges[0], total)
    figures["track_logic_edge_cycle"] = math.nan if logic is None else logic
    return figures
