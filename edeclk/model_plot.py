import argparse
import sys
from pathlib import Path

from edeclk import loop, model
from edeclk.spice import ROOT

CORNERS = ("tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735")


def model_lock(fit):
    """Calibration, start level, phase error and vctrl of the model's lock from the loop bench's start."""
    cal = model.calibrate(fit, loop.RATIO)
    if cal.cal_fail:
        raise model.ModelError(f"{fit.corner}: calibration fails (band {cal.band}, counts {cal.counts}, "
                               f"code {cal.code})")
    level = loop.start_level(fit, cal)

    # preset leaves both filter nodes at the chosen level, and fb's first edge comes the divider's restart delay
    # after the first compared reference edge
    lag = loop.restart_lag(fit.freq(cal.band, cal.preset_level_v), fit.divider_delay_s)
    errors, vctrl = model.closed_loop(fit, loop.RATIO, cal.band, cal.code, cal.preset_level_v,
                                      cal.preset_level_v, lag, loop.MODEL_HORIZON)
    return cal, level, errors, vctrl


def summary(fit, cal, level, errors):
    settled = model.settled_after(errors, loop.SETTLE_TOLERANCE)
    try:
        planned = loop.closed_cycles(errors)
    except model.ModelError:
        planned = None
    # the planned run is what the lock transient covers, and the whole horizon stands in where there is none
    shown = planned or len(errors)
    return {
        "corner": fit.corner,
        "band": cal.band,
        "code": cal.code,
        "level": level,
        "settled": settled,
        "planned": planned,
        "shown": shown,
        "final_ps": float(errors[shown - 1]) * 1e12,
    }


def describe(row):
    settled = "never settles" if row["settled"] is None else f"settles in {row['settled']} cycles"
    planned = "no lock run plan" if row["planned"] is None else f"lock run of {row['planned']} cycles"
    return (f"{row['corner']}: band {row['band']}, code {row['code']}, start level {row['level']:+d}, "
            f"{settled} to {loop.SETTLE_TOLERANCE * 1e12:g} ps, {planned}, "
            f"final error {row['final_ps']:.2f} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's lock at ratio 8 on committed fits, as plotted "
                                                 "by the loop bench")
    parser.add_argument("--fit", action="append", help="fit to lock (repeatable); the three committed fits "
                                                       "by default")
    parser.add_argument("--dir", default="build/model")
    args = parser.parse_args(argv)
    fits = args.fit or [str(ROOT / "tests" / "cases" / f"fit_{corner}.json") for corner in CORNERS]
    command = "python3 -m edeclk.model_plot" + "".join(f" --fit {name}" for name in args.fit or [])
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)

    status = 0
    for name in fits:
        try:
            fit = model.Fit.from_json(name)
            cal, level, errors, vctrl = model_lock(fit)
        except model.ModelError as failure:
            print(f"model lock failed: {failure}", file=sys.stderr)
            status = 1
            continue
        row = summary(fit, cal, level, errors)
        path = folder / f"lock_model_{fit.corner}.png"
        shown = row["shown"]
        loop.plot(path, errors[:shown], vctrl[:shown], None, f"Lock at ratio {loop.RATIO}, {fit.corner}, model on "
                  f"{Path(name).name} (no transistor run)", label="model", line=True, note=command)
        print(f"{describe(row)}, figure {path}")
    return status


if __name__ == "__main__":
    sys.exit(main())
