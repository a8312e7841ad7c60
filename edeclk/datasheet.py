import argparse
import math
import sys
import tomllib
from pathlib import Path

from edeclk import lock
from edeclk.spice import LIMITS, ROOT, SimError, parse_figures

COMMAND = "python3 -m edeclk.datasheet"
JITTER_SOURCES = (("ring, thermal and flicker", "jitter_ring_ps"), ("pump", "jitter_pump_ps"),
                  ("loop filter resistor", "jitter_resistor_ps"), ("refbuf, PFD and divider", "jitter_edges_ps"),
                  ("tracking path", "jitter_tracking_ps"),
                  ("root sum of squares", "jitter_ps"))
LOCK_FIGURES = (("band", "band", "{:.0f}"), ("gain count difference", "gain_delta_count", "{:.0f}"),
                ("pump code", "pump_code", "{:.0f}"),
                ("closing level, gain steps from the preset level", "start_level", "{:+.0f}"),
                ("ring frequency at the closing level, from 3.2 GHz (%)", "start_freq_error_pct", "{:+.2f}"),
                ("start phase error (ps)", "start_error_ps", "{:.0f}"),
                ("two-run route (1) or one run of the whole deck (not printed)", "two_run", "{:.0f}"),
                ("planned reference cycles", "planned_cycles", "{:.0f}"),
                ("closed reference cycles", "closed_cycles", "{:.0f}"),
                ("vbn from its level settled with the code, at closing (mV)", "unsettled_vbn_mv", "{:+.2f}"),
                ("vbpr from its level settled with the code, at closing (mV)", "unsettled_vbpr_mv", "{:+.2f}"),
                ("vdump from its level settled with the code, at closing (mV)", "unsettled_vdump_mv", "{:+.2f}"),
                ("phase error over the last 20 cycles (ps)", "lock_error_ps", "{:.1f}"),
                ("locked control voltage (V)", "vctrl_locked_v", "{:.3f}"),
                ("supply power in lock (mW)", "power_mw", "{:.2f}"),
                ("step limit of the lock run (ps)", "lock_step_limit_ps", "{:.2f}"),
                ("CPU time of the lock run (s)", "loop_cpu_s", "{:.0f}"),
                ("CPU time a reference cycle before closing (s)", "loop_preset_cpu_per_cycle_s", "{:.2f}"),
                ("CPU time a closed reference cycle (s)", "loop_closed_cpu_per_cycle_s", "{:.2f}"),
                ("closed edge on which track_en rises", "track_edge_cycle", "{:.0f}"),
                ("vtrack's move with track_en high (mV)", "track_vtrack_move_mv", "{:+.3f}"),
                ("phase error with track_en high, greatest (ps)", "track_error_max_ps", "{:.1f}"),
                ("step limit of the settling run (ps)", "settle_step_limit_ps", "{:.2f}"),
                ("CPU time of the settling run (s)", "settle_cpu_s", "{:.0f}"),
                ("model agreement of the settling run, not the row's figure (%)", "settle_step_error_pct",
                 "{:.1f}"),
                ("reference cycles started in lock", "locked_closed_cycles", "{:.0f}"),
                ("ring cycles per fb period started in lock, least", "locked_ring_cycles_min", "{:.0f}"),
                ("ring cycles per fb period started in lock, most", "locked_ring_cycles_max", "{:.0f}"),
                ("planted phase step started in lock (ps)", "locked_start_offset_ps", "{:+.1f}"),
                ("step left at the end of the run started in lock (ps)", "locked_end_offset_ps", "{:+.1f}"),
                ("step pulled back (1)", "locked_pulled_back", "{:.0f}"),
                ("model agreement (%)", "step_error_pct", "{:.1f}"),
                ("step limit of the run started in lock (ps)", "locked_step_limit_ps", "{:.2f}"),
                ("CPU time of the run started in lock (s)", "locked_cpu_s", "{:.0f}"))

RELOCK_FIGURES = (("relock, ratio 6 to 8, to within 25 ps (us)", "relock_us", "{:.2f}"),
                  ("STATUS.locked, ratio 6 to 8 (us)", "locked_us", "{:.2f}"),
                  ("band chosen at ratio 8", "relock_band", "{:.0f}"),
                  ("pump code chosen at ratio 8", "relock_code", "{:.0f}"),
                  ("slowest closed-loop pole (ns)", "slow_pole_ns", "{:.0f}"),
                  ("bias start from a supply ramp (ns)", "bias_start_ns", "{:.0f}"))

CLOCK_JITTER_FIGURES = ((("period", "jitter_period_ps"), ("cycle to cycle", "jitter_cycle_to_cycle_ps"))
                        + tuple((f"{n} UI accumulated", f"jitter_ui{n}_ps") for n in range(1, 31)))
PUMP_FIGURES = (("static phase error, worst over seeds, codes and levels (ps)", "static_phase_error_ps", "{:.2f}"),
                ("worst seed", "worst_seed", "{:.0f}"),
                ("its control voltage (V)", "worst_level_v", "{:.3f}"),
                ("its pump code", "worst_code", "{:.0f}"),
                ("worst at the least code (ps)", "least_code_phase_ps", "{:+.2f}"),
                ("unit current over seeds, least (uA)", "unit_current_min_ua", "{:.3f}"),
                ("unit current over seeds, greatest (uA)", "unit_current_max_ua", "{:.3f}"),
                ("filter leakage (nA)", "filter_leak_na", "{:+.1f}"),
                ("design target (ps)", "static_phase_target_ps", "{:.0f}"),
                ("seeds", "seeds", "{:.0f}"),
                ("CPU time (s)", "pump_cpu_s", "{:.0f}"))
POWER_FIGURES = (("ring and band bank", "power_ring_mw", "{:.3f}"),
                 ("eight phase buffers into spine stages", "power_buffers_mw", "{:.3f}"),
                 ("divbuf, its seven matching loads and divider", "power_divider_mw", "{:.3f}"),
                 ("refbuf", "power_refbuf_mw", "{:.3f}"),
                 ("PFD", "power_pfd_mw", "{:.3f}"),
                 ("bias, pump and filter", "power_pump_mw", "{:.3f}"),
                 ("tracking path", "power_track_mw", "{:.3f}"),
                 ("analog IP, sum", "power_mw", "{:.3f}"),
                 ("track_en high over the window (1)", "power_track_en_high", "{:.0f}"))
DRIFT_FIGURES = (("cases unlocked", "drift_unlocked", "{:.0f}"),
                 ("least unity-gain frequency (MHz)", "drift_bw_min_mhz", "{:.2f}"),
                 ("greatest unity-gain frequency (MHz)", "drift_bw_max_mhz", "{:.2f}"),
                 ("least phase margin (deg)", "drift_pm_min_deg", "{:.1f}"))


# RUN SOURCES
# The loop bench names the run behind each figure in its log, and each corner's Source cell follows its route.
WHOLE_DECK, TWO_RUN = "whole deck", "two-run"
ROUTE_SOURCES = {
    WHOLE_DECK: {"lock_error_ps": "whole transistor deck from preset, schematic",
                 "step_error_pct": "model against the whole transistor deck from preset, schematic",
                 "power_mw": "whole transistor deck from preset, schematic"},
    TWO_RUN: {"lock_error_ps": "settling run, behavioural ring and divider",
              "step_error_pct": "model against the whole deck started in lock, schematic",
              "power_mw": "whole deck started in lock, schematic"},
}
POWER_RUNS = {WHOLE_DECK: "the whole deck from preset, carried on past the edge on which the logic raises locked",
              TWO_RUN: "the whole deck started in lock and carried on past its planted step"}


class DatasheetError(RuntimeError):
    pass


def corner_names(limits):
    return [corner["name"] for corner in limits["corner"]]


def bench_figures(build, bench, corner):
    """Every figure a bench printed at one corner of a whole signoff run; None when the bench has no log there."""
    log = Path(build) / "spec" / bench / corner / "command.log"
    if not log.exists():
        return None
    try:
        return parse_figures(log.read_text(errors="replace"))
    except SimError as failure:
        raise DatasheetError(f"{log}: {failure}")


def route(build, corner):
    """The route of the loop bench's run at one corner from the lines it printed, or None without a log."""
    log = Path(build) / "spec" / "loop" / corner / "command.log"
    if not log.exists():
        return None
    lines = log.read_text(errors="replace").splitlines()
    whole, two_run = lock.WHOLE_DECK in lines, lock.TWO_RUN in lines
    if whole == two_run:
        raise DatasheetError(f"{log} names {'both routes' if whole else 'no route'} of the loop bench")
    return WHOLE_DECK if whole else TWO_RUN


def row_source(build, spec, corners):
    """The Source cell of a row: from the route of each corner's run for the loop bench's figures, else the
    row's own about text."""
    bench, figure = spec["figure"].split(".", 1)
    if bench != "loop" or figure not in ROUTE_SOURCES[WHOLE_DECK]:
        return source(spec)
    by_source = {}
    for corner in spec.get("corners", corners):
        taken = route(build, corner)
        by_source.setdefault("no run" if taken is None else ROUTE_SOURCES[taken][figure], []).append(corner)
    if len(by_source) == 1:
        return next(iter(by_source))
    return ", ".join(f"{text} at {' and '.join(at)}" for text, at in by_source.items())


def read_values(build, limits):
    """Each row's figure at each corner from the benches' logs, as {(row, corner): value}."""
    values = {}
    for spec in limits["spec"]:
        bench, figure = spec["figure"].split(".", 1)
        for corner in spec.get("corners", corner_names(limits)):
            figures = bench_figures(build, bench, corner) or {}
            if figure in figures and math.isfinite(figures[figure]):
                values[(spec["name"], corner)] = figures[figure]
    if not values:
        raise DatasheetError(f"{build}: no bench log holds a row's figure")
    return values


# ROWS
def margin(spec, value):
    """Distance from the limit on the safe side, negative when the row is missed."""
    if "max" in spec:
        return spec["max"] - value
    if "min" in spec:
        return value - spec["min"]
    raise DatasheetError(f"{spec['name']} has no limit")


def source(spec):
    return spec.get("about", "").rsplit(";", 1)[-1].strip() or "not stated"


def number(value):
    return "not printed" if value is None else f"{value:.4g}"


def table(limits, values, build=None):
    corners = corner_names(limits)
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " | Least margin | Source |",
             "|---|---|---|" + "---|" * len(corners) + "---|---|"]
    for spec in limits["spec"]:
        limit = f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"
        if spec.get("stretch"):
            limit += " (stretch)"
        at = spec.get("corners", corners)
        cells, margins = [], []
        for corner in corners:
            if corner not in at:
                cells.append("")
                continue
            value = values.get((spec["name"], corner))
            cells.append(number(value))
            if value is not None:
                margins.append(margin(spec, value))
        missing = any(values.get((spec["name"], corner)) is None for corner in at)
        least = "unmet, not printed" if missing else f"{min(margins):.4g}"
        if not missing and min(margins) < 0:
            least += " (unmet)"
        lines.append(f"| {spec['name']} | {limit} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {least} | {source(spec) if build is None else row_source(build, spec, corners)} |")
    return lines


# BENCH TABLES
def figure_table(build, corners, bench, entries, first):
    """A table of one bench's figures, one row an entry of (label, figure, format), one column a corner."""
    columns = [bench_figures(build, bench, corner) for corner in corners]
    if all(column is None for column in columns):
        raise DatasheetError(f"{build}: the {bench} bench has no log at any corner")
    lines = [f"| {first} | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for label, figure, form in entries:
        cells = ["not run" if column is None else
                 "not printed" if figure not in column else form.format(column[figure]) for column in columns]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def jitter_table(build, corners):
    entries = [(label, figure, "{:.2f}") for label, figure in JITTER_SOURCES]
    return figure_table(build, corners, "blocks", entries, "Jitter at 3.2 GHz, 10 kHz to 200 MHz (ps rms)")


def clock_jitter_table(build, corners):
    entries = [(label, figure, "{:.3f}") for label, figure in CLOCK_JITTER_FIGURES]
    return figure_table(build, corners, "blocks", entries, "Jitter at 3.2 GHz (ps rms)")


def pump_table(build, corners):
    return figure_table(build, corners, "pump", PUMP_FIGURES, "Pump bench, 30 seeds")


def drift_table(build, corners):
    return figure_table(build, corners, "blocks", DRIFT_FIGURES, "Calibration held, supply and temperature moved")


def relock_table(build, corners):
    return figure_table(build, corners, "blocks", RELOCK_FIGURES, "Calibration")


def power_table(build, corners):
    """Supply power by block at the typical corner, the first of the limits."""
    return figure_table(build, corners[:1], "loop", POWER_FIGURES, "Block, 3.2 GHz in lock (mW)")


def power_run(build, corners):
    """The run that the power table comes from, as its preface names it."""
    taken = route(build, corners[0])
    if taken is None:
        raise DatasheetError(f"{build}: the loop bench has no log at {corners[0]}")
    return POWER_RUNS[taken]


def lock_preface(build, corners):
    """Which run made the lock table's figures at each corner."""
    runs = {WHOLE_DECK: [], TWO_RUN: []}
    for corner in corners:
        taken = route(build, corner)
        if taken is not None:
            runs[taken].append(corner)
    text = []
    if runs[WHOLE_DECK]:
        text.append(f"At {' and '.join(runs[WHOLE_DECK])} every figure comes from one run of the whole transistor "
                    "deck from preset, as the logic closes the loop.")
    if runs[TWO_RUN]:
        text.append(f"At {' and '.join(runs[TWO_RUN])} the start and lock figures come from the settling run with "
                    "behavioural ring and divider, and the model agreement, power and the figures started in lock "
                    "from the whole transistor deck started in lock with a planted phase step.")
    return " ".join(text)


def lock_table(build, corners):
    return figure_table(build, corners, "loop", LOCK_FIGURES, "Lock run")


# DOCUMENT
def fill(document, name, block):
    begin, end = f"<!-- generated {name} by {COMMAND}", f"<!-- end of generated {name} -->"
    if begin not in document or end not in document:
        raise DatasheetError(f"the datasheet has no markers for {name}")
    head, rest = document.split(begin, 1)
    marker_line, _ = rest.split("\n", 1)
    _, tail = rest.split(end, 1)
    return head + begin + marker_line + "\n" + "\n".join(block) + "\n" + end + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description="fill the datasheet's generated tables from a whole signoff run")
    parser.add_argument("--build", required=True, help="the build folder of a whole signoff run (build/signoff/edeclk)")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the tables name it")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--readme", help="also fill this document's rows table, as the README opens with it")
    args = parser.parse_args(argv)
    try:
        with open(LIMITS, "rb") as f:
            limits = tomllib.load(f)
        corners = corner_names(limits)
        named = f"From {args.run}."
        blocks = {
            "rows": [named, ""] + table(limits, read_values(args.build, limits), args.build),
            "jitter": [named + " Model estimate from simulated sensitivities and device noise.", ""]
            + jitter_table(args.build, corners),
            "clock jitter": [named + " Model estimate from simulated sensitivities and device noise, from the "
                             "same phase-noise spectrum as the integrated jitter.", ""]
            + clock_jitter_table(args.build, corners),
            "pump": [named + " Transistor schematic with mismatch.", ""] + pump_table(args.build, corners),
            "drift": [named + " Model with ring and pump runs on the schematic at the moved conditions.", ""]
            + drift_table(args.build, corners),
            "relock": [named + " Model with the logic's sequence, fitted to the schematic's block runs.", ""]
            + relock_table(args.build, corners),
            "lock": [named + " Transistor schematic. " + lock_preface(args.build, corners), ""]
            + lock_table(args.build, corners),
            "power": [named + f" Transistor schematic, {power_run(args.build, corners)}, over its last 20 reference "
                      "cycles with track_en high, each group of blocks through its own supply lead.", ""]
            + power_table(args.build, corners),
        }
        path = Path(args.doc)
        document = path.read_text()
        for name, block in blocks.items():
            document = fill(document, name, block)
        if args.readme:
            readme = Path(args.readme)
            opening = fill(readme.read_text(), "rows", blocks["rows"])
        path.write_text(document)
        if args.readme:
            readme.write_text(opening)
    except (OSError, DatasheetError, tomllib.TOMLDecodeError) as failure:
        print(f"datasheet failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
