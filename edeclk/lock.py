import argparse
import subprocess
import sys

from edeclk import loop, measure, model, settle
from edeclk.blocks import BlocksError
from edeclk.spice import ROOT, bench_corner, SimError

# ROUTE LINES
# The datasheet's Source cells are built from these lines in the bench's log, so their wording is part of the
# bench's output.
WHOLE_DECK = "every figure comes from one lock run of the whole transistor deck"
TRACKED = ("the track_ figures come from the same run carried on past the edge on which the logic raises locked, "
           "with track_en high from closed edge track_edge_cycle, and power_mw and the power_ split from its last "
           "20 cycles with track_en high; step_error_pct compares the run with the model up to that edge")
TWO_RUN = ("lock_error_ps and the start figures come from the settling run with behavioural ring and divider "
           "(settle_step_error_pct is that run against the model, whose ring and divider it shares); "
           "step_error_pct, the locked_ figures and power_mw come from the whole transistor deck started in "
           "lock with a planted phase step")
TWO_RUN_TRACKED = ("the track_ figures come from the same run carried on past its step with track_en high from "
                   "closed edge track_edge_cycle, and power_mw and the power_ split from its last 20 cycles with "
                   "track_en high")
TWO_RUN_UNTRACKED = ("power_mw and the power_ split come from the last 20 cycles of the run started in lock, with "
                     "track_en low")


def two_run_lock(folder, header, netlist, vdd, corner, workers, fit, start=None):
    """The settling run with behavioural ring and divider, then the whole deck started in lock with a phase step."""
    head, response, closure, _, step = settle.settle(folder, header, netlist, vdd, corner, workers, fit, start)
    if head["locked_pulled_back"] != 1:
        raise measure.MeasureError("the whole deck started in lock did not take back its planted step")
    # the settling run's ring draws nothing, so the IP's power is read in lock on the whole deck
    head["power_mw"] = head["locked_power_mw"]
    if corner in loop.TRACK_RUN_CORNERS and head.get("power_track_en_high") != 1:
        raise measure.MeasureError("the run started in lock read its power before track_en rose")
    head["two_run"] = 1
    return head, (response, step), (fit, model.calibrate(fit, loop.RATIO), closure)


def commit():
    """The checkout's commit, with a mark when the tree differs from it, or 'no commit' outside git."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return head + (" with local changes" if changed else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock of the transistor deck at one corner")
    parser.add_argument("--corner", help="standalone run at this corner, outside signoff")
    parser.add_argument("--dir", default="build/lock")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once in the characterisation")
    parser.add_argument("--code-held", action="store_true",
                        help="start the lock run with the trimmed code already applied, for comparison only")
    parser.add_argument("--step-limit-ps", type=float,
                        help="the lock run's step limit in place of a fiftieth of a ring period, for comparison only")
    parser.add_argument("--preset-cycles", type=int, choices=range(2, loop.PRESET_CYCLES + 1), metavar="N",
                        help="start the lock run N preset cycles before closing, for comparison only")
    args = parser.parse_args(argv)

    try:
        corner, folder, header, netlist, vdd = bench_corner(args.corner, args.dir)
    except SimError as failure:
        parser.error(str(failure))

    step_s = None if args.step_limit_ps is None else args.step_limit_ps * 1e-12
    try:
        figures, response, (fit, cal, closure) = loop.lock(folder, header, netlist, vdd, corner, args.workers,
                                                           two_run=two_run_lock, held=args.code_held, step_s=step_s,
                                                           preset_cycles=args.preset_cycles or loop.RUN_PRESET_CYCLES)
    except (SimError, BlocksError, model.ModelError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1

    if not abs(figures["start_error_ps"]) >= loop.START_ERROR_MIN * 1e12:
        print(f"loop bench failed: start phase error {figures['start_error_ps']:.0f} ps is not at least 250 ps",
              file=sys.stderr)
        return 1

    two_run = figures.get("two_run") == 1
    tracked = "track_edge_cycle" in figures
    if two_run:
        response, step = response
        print(TWO_RUN)
        print(TWO_RUN_TRACKED if tracked else TWO_RUN_UNTRACKED)
    else:
        print(WHOLE_DECK)
        if tracked:
            print(TRACKED)
    if args.code_held:
        print("the pump code is held from the start of the run, not stepped when presetting begins as the logic "
              "does")
    if args.preset_cycles is not None:
        print(f"the lock run starts {args.preset_cycles} preset cycles before closing, for comparison only")
    if step_s is not None:
        print(f"the lock run's step limit is {args.step_limit_ps:g} ps, not a fiftieth of a ring period")

    # MODEL AGREEMENT
    modelled = None
    if not two_run:
        compared = response[:int(figures["track_edge_cycle"])] if tracked else response
        modelled, error = loop.model_agreement(fit, cal.band, cal.code, closure, compared,
                                               "loop bench: no model comparison")
        if error is not None:
            figures["step_error_pct"] = error

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")

    command = f"python3 -m edeclk.lock --corner {corner}" if args.corner else f"signoff loop bench at {corner}"
    note = f"{command}, commit {commit()}, transistor schematic"
    if two_run:
        loop.plot(folder / "lock_transient.png", response, closure["vctrl_cycles"], None,
                  f"Settling at ratio {loop.RATIO}, {corner}, behavioural ring and divider",
                  label="settling run, ring and divider behavioural", note=note)
        loop.plot(folder / "step_transient.png", step["response"], step["vctrl_cycles"], step["modelled"],
                  f"Step from lock at ratio {loop.RATIO}, {corner}, transistor schematic against the model", note=note)
    else:
        loop.plot(folder / "lock_transient.png", response, closure["vctrl_cycles"], modelled,
                  f"Lock at ratio {loop.RATIO}, {corner}, transistor schematic against the model", note=note)
    if tracked and loop.reported_track_failures(figures, "loop bench"):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
