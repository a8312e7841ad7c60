import re
import subprocess
from pathlib import Path

from edeclk import crossing_checks, crossing_conditions, pump
from edeclk.crossing_checks import PFD_STEP_PS, cell, checks_of, judge, limit_text, miss_item, misses, near_item
from edeclk.crossing_conditions import CrossingError, number
from edeclk.spice import ROOT, leaf_cells

BASIS = {
    "ref_rise_ps": "function", "ref_fall_ps": "function",
    "bias_start_ns": "logic's start-up wait", "iunit_bias_ua": "function",
    "static_phase_nominal_ps": "static_phase row, nominal part", "static_phase_seeds_ps": "static_phase row",
    "startup_failures": "function",
    "band0_spare_counts": "plan", "band15_spare_counts": "plan", "least_reach_searchable_pct": "plan",
    "f_low_ghz": "range_low row", "f_high_ghz": "range_high row", "band_overlap_pct": "band_overlap row",
    "swing_ck0_min": "function", "quadrature_nominal_ps": "quadrature row, nominal part",
    "div_ratio_3g2": "function", "div_error_top_n4": "function", "div_error_top_n8": "function",
    "calibration_problems": "function", "bw_min_mhz": "bandwidth_low row", "bw_max_mhz": "bandwidth_high row",
    "pm_min_deg": "phase_margin row", "relock_us": "relock row",
}

BENCHES = [
    ("refbuf", "`benches/refbuf_edges.sp` into the PFD and the logic's clock pin"),
    ("pfd", f"`benches/pfd_transfer.sp` at 0 ps and with fb {PFD_STEP_PS} ps early and {PFD_STEP_PS} ps late"),
    ("cp_bias", "`benches/bias_start.sp` from a supply ramp, and `benches/cp_bias_op.sp` at its operating point"),
    ("cp", "`benches/cp_legs.sp` for each leg at vdd/2 and at both ends of the control window, and a nominal "
           "run of `benches/pump_static.sp` for each block of the pump bench's three levels (0.2 V, vdd/2, "
           "vdd - 0.2 V) and its codes "
           + ", ".join(str(code) for code in pump.CODES[:-1]) + f" and {pump.CODES[-1]}"),
    ("lpf", "`benches/lpf_preset.sp`"),
    ("vco", "`benches/vco_tune.sp` in every band at seven points over the control window, and "
            "`benches/vco_startup.sp` in bands 0 and 15 from a supply ramp and from the latched pattern"),
    ("phase_buf", "`benches/phases_quad.sp` with mismatch off at 3.2 GHz, in the band that calibration chooses "
                  "at N = 8, tuned as the phases bench tunes it"),
    ("div", "`benches/div_ratio.sp` at N = 8 and 3.2 GHz, and at N = 4 and N = 8 clocked at band 0's frequency "
            "at the window top, the fastest the ring can run"),
    ("loop model", "the loop model fitted to those runs, for the bandwidth, phase margin and relock rows"),
]

# a cause for each kind of miss, printed under the results only where that miss occurs
CAUSES = {
    "relock_us": "Relock is the open-loop sequence before closing (band search, the two gain counts, trim and "
                 "preset) and then the closing. The closing is longest where the closing level that calibration "
                 "chooses leaves the ring far from its target, because C1 must first be charged by the summed "
                 "phase error, and the slow pole sets the rest. The open-loop sequence takes the logic's waits "
                 "as the model carries them when this note is written.",
    "static_phase_seeds_ps": "With the resistors at their low extreme the bias resistor raises the unit "
                             "current, so the pump's sources lose headroom at the ends of the control window and "
                             "the nominal UP to DN mismatch there grows (the window-end rows above). The seeds add "
                             "to it as they do at the corner. The pump or its bias must change to hold 25 ps here.",
}


BENCHES_HEADING = "Each block ran these benches at each crossing:"
REPEATS = ("Each run stands apart from the others. A tuning run whose operating point fails is run once more with "
           "vctrl and vtrack set ahead of the operating point, and a leg, preset, bias or start-up run whose time "
           "step stalls once more with a finer step, so the circuits and decks stay as they are.")
SEEDS_NOTE = "The pump bench's 30 mismatch seeds"
NOT_AT_CROSSINGS = ("The jitter and spur estimates, the quadrature's 30 seeds, the lock and loop benches and the "
                    "doubled wire loads were not run at the crossings, and at the PFD-only conditions nothing "
                    "but the PFD ran.")
MISSES = "These checks miss or print nothing:"
FAILED = "These runs failed or printed a problem:"
NEAR = "These pass within 10% of their limit:"
STALE_OVERLAP_PS = 1.0


def commit_of_circuits():
    """The last commit that changed circuits/, and whether the checkout's circuits differ from it."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "circuits"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as failure:
        raise CrossingError(f"git cannot name the circuits' commit: {failure}")
    if not commit:
        raise CrossingError("git names no commit of circuits/")
    return commit, bool(changed)


def netlist_text(cells):
    """A run's netlist as write_corner writes it from the circuits now in the checkout."""
    return "".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n" for cell in cells)


def stale_netlists(folder):
    """Netlists under a run folder that differ from the circuits now in the checkout."""
    current = {netlist_text(leaf_cells()), netlist_text(pump.CELLS)}
    return [path for path in sorted(Path(folder).rglob("*cells.spice")) if path.read_text() not in current]


def circuits_text(results, circuits):
    """The sentence that names the circuits every run was made on."""
    commit, changed = circuits
    stale = [result["crossing"]["name"] for result in results if result.get("stale_netlists")]
    if stale:
        return ("These conditions' runs were made on circuits other than those in circuits/ as this note was "
                f"written: {', '.join(stale)}. The others ran on the circuits of commit {commit}.")
    if changed:
        return f"Every run was made on circuits/ as it stood with changes after commit {commit}."
    return f"Every run was made on the circuits of commit {commit}."


def seeds_text(results):
    """The paragraph that says where the pump's seeds ran."""
    runs = [(result["crossing"]["name"], result["seeds"]) for result in results if result.get("seeds")]
    if not runs:
        return f"{SEEDS_NOTE} were not run at any crossing. {NOT_AT_CROSSINGS}"
    codes = [number(runs[0][1].get(key), f"the seeds run's {key}")
             for key in ("least_code", "typical_code", "greatest_code")]
    shown = ", ".join(f"{code:.0f}" for code in codes[:-1]) + f" and {codes[-1]:.0f}"
    worst = []
    for name, seeds in runs:
        seed, level, code = (number(seeds.get(key), f"the seeds run's {key} at {name}")
                             for key in ("worst_seed", "worst_level_v", "worst_code"))
        worst.append(f"seed {seed:.0f} at {level:g} V and code {code:.0f} at {name}")
    names = [name for name, _ in runs]
    commands = ", ".join(f"`python3 -m edeclk.crossings --seeds {name}`" for name in names)
    others = [crossing.name for crossing in crossing_conditions.CROSSINGS if crossing.name not in names]
    skipped = f" They were not run at {listed(others)}." if others else ""
    return (f"{SEEDS_NOTE} ran at {listed(names)}, at the pump bench's codes {shown}, in separate runs ({commands}) "
            f"that made those crossings' two rows of 30 seeds. The worst cases are {listed(worst)}.{skipped} "
            f"{NOT_AT_CROSSINGS}")


def listed(items):
    return ", ".join(items[:-1]) + f" and {items[-1]}" if len(items) > 1 else items[0]


def stale_fits_text(results):
    """The sentence that names the corners whose committed fit disagrees with the PFD's own run there."""
    stale = [(result["crossing"]["name"], result["figures"]["reset_pulse_ps"], result["figures"]["pfd_overlap_ps"])
             for result in results if result.get("corner")
             and "reset_pulse_ps" in result["figures"] and "pfd_overlap_ps" in result["figures"]
             and abs(result["figures"]["reset_pulse_ps"] - result["figures"]["pfd_overlap_ps"]) > STALE_OVERLAP_PS]
    if not stale:
        return []
    shown = listed([f"{fitted:.4g} against {run:.4g} ps at {name}" for name, fitted, run in stale])
    return ["", f"The committed fits of {listed([name for name, _, _ in stale])} predate these circuits, because "
                f"the reset overlap they hold differs from the PFD's own run ({shown}). The corner columns' rows "
                "that come from those fits (the legs, filter, ring and loop model) are therefore stale and are "
                "shown only as they stand. A fit holds no record of the circuits it came from, so an overlap "
                "that agrees does not show that a fit is current."]


def pfd_table(results):
    """The PFD's rows, one for each condition."""
    pfd_checks = crossing_checks.PFD_CHECKS
    lines = ["| Condition | vdd (V) | Temperature (C) | res_scale | cap_scale | "
             + " | ".join(f"{check.what}{f' ({check.unit})' if check.unit else ''}" for check in pfd_checks) + " |",
             "|---|---|---|---|---|" + "---|" * len(pfd_checks)]
    for result in results:
        crossing, params, corner = result["crossing"], result["params"], result.get("corner", False)
        name = crossing["name"] + (" (corner)" if corner else "")
        cells = " | ".join(cell(check, result["figures"], corner) for check in pfd_checks)
        lines.append(f"| {name} | {crossing['vdd']:g} | {crossing['temp']:g} | {params['res_scale']:g} | "
                     f"{params['cap_scale']:g} | {cells} |")
    return lines


def note(results, command, circuits=None):
    circuits = commit_of_circuits() if circuits is None else circuits
    main = [result for result in results if not result.get("pfd_only")]
    names = [result["crossing"]["name"] + (" (corner)" if result.get("corner") else "") for result in main]
    crossing_results = [result for result in main if not result.get("corner")]
    judged_results = [result for result in results if not result.get("corner")]
    pfd_only = [result["crossing"]["name"] for result in results if result.get("pfd_only")]
    lines = [
        "# Crossings",
        "",
        "The design is signed off at three corners, each of which ties a process to one end of the supply, "
        "temperature and passive ranges. Here every block's shortest bench runs once at the crossings of "
        "those ranges that no corner holds: slow and cold, fast and hot at the low supply, and each process "
        "with the opposite spread of the ideal resistors and capacitors. Every run is nominal, with mismatch "
        "off, and every figure comes from the schematic. The loop rows come from the model fitted to each "
        "crossing's own block runs, as the blocks bench fits it at a corner, and are taken from those fits "
        "with the model as it stands when this note is written. The signed-off corners stand beside them "
        "for reference, with their figures from the committed fits in tests/cases and the benches outside "
        "the characterisation run again, so their CPU time covers those benches alone.",
        "",
        "The PFD's reset delay is starved from the pump's bias, whose current rises with temperature and falls "
        "as the bias resistor grows. The PFD alone therefore also runs at typical process and 0.7 V at -40 C "
        "with the slow passive spread and at 125 C with the fast one, and at fast process, 125 C and 0.735 V "
        "with its own passives, which are the fast extreme. Each takes the spread that moves the overlap "
        "further the way the temperature does. The typical cases hold the supply at its nominal 0.7 V.",
        "",
        circuits_text(results, circuits),
    ]
    lines += stale_fits_text(results)
    lines += [
        "",
        "| Crossing | Process | vdd (V) | Temperature (C) | res_scale | cap_scale | Moved from | Runs | CPU (s) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        crossing, params = result["crossing"], result["params"]
        base = "its own corner" if result.get("corner") else result["base"]
        runs = ("PFD only" if result.get("pfd_only") else "benches outside the characterisation"
                if result.get("corner") else "every block")
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']:g} | {crossing['temp']:g} | "
                     f"{params['res_scale']:g} | {params['cap_scale']:g} | {base} | {runs} | "
                     f"{result['cpu_s']:.0f} |")
    lines += ["", "## Benches", "", BENCHES_HEADING, ""]
    lines += [f"- {block}: {text}." for block, text in BENCHES]
    lines += ["", REPEATS, "", seeds_text(results), "", "## Results", "",
              "A check's basis is a row of the specification, the plan's band, start-up and PFD budgets, or the "
              "block's own function where no row applies. A figure in bold misses its check. Figures without a "
              "limit are shown for the reader and are not judged.",
              "",
              "| Block | Check | Limit | Basis | " + " | ".join(names) + " |",
              "|---|---|---|---|" + "---|" * len(names)]
    for check in crossing_checks.CHECKS:
        cells = " | ".join(cell(check, result["figures"], result.get("corner", False)) for result in main)
        unit = f" ({check.unit})" if check.unit else ""
        lines.append(f"| {check.block} | {check.what}{unit} | {limit_text(check)} | {basis_of(check)} | {cells} |")

    judged = [check for check in crossing_checks.CHECKS if check.low is not None or check.high is not None]
    verdicts = [(result["crossing"]["name"], [judge(check, result["figures"]) for check in judged])
                for result in crossing_results]
    lines += ["", "Judged checks passed: " + ", ".join(
        f"{found.count('pass')} of {len(found) - found.count('not run')} at {name}" for name, found in verdicts) + "."]
    near = [near_item(check, result["crossing"]["name"], result["figures"])
            for result in judged_results for check in checks_of(result)
            if check.low is not None or check.high is not None]
    near = [item for item in near if item]
    if near:
        lines += ["", NEAR, ""] + [f"- {item}" for item in near]

    pfd_judged = [check for check in crossing_checks.PFD_CHECKS if check.low is not None or check.high is not None]
    pfd_verdicts = [(result["crossing"]["name"], [judge(check, result["figures"]) for check in pfd_judged])
                    for result in judged_results]
    where = f", at the PFD-only conditions ({', '.join(pfd_only)})" if pfd_only else ""
    lines += ["", "## PFD", "",
              f"The PFD's transfer runs at every crossing{where} and at the corners. The shorter pulse is the "
              "time UP and DN are both on, and at zero phase it is the reset overlap that multiplies every UP to "
              "DN mismatch. The plan's PFD budget sets these limits at every crossing, and the corners are shown "
              "beside them:",
              ""]
    lines += [f"- {check.what}: {limit_text(check)}" for check in pfd_judged]
    lines += [""]
    lines += pfd_table(results)
    lines += ["", "PFD checks passed: " + ", ".join(
        f"{found.count('pass')} of {len(found) - found.count('not run')} at {name}"
        for name, found in pfd_verdicts) + "."]

    found = misses(results)
    lines += ["", "## Misses", ""]
    if found:
        lines.append(MISSES)
        lines.append("")
        lines += [f"- {miss}" for miss in found]
        lines += causes_of(found)
    else:
        lines.append("Every check passes at every crossing.")
    failed = [(result["crossing"]["name"], job, text) for result in results
              for job, text in result["failures"].items()]
    if failed:
        lines += [""] + failed_lines([(name, job) for name, job, _ in failed],
                                     [f"{name}, {job}: {text}" for name, job, text in failed])
    lines += [
        "",
        f"Generated by `{command}`, which `make crossings` runs after every crossing's and corner's runs. "
        "Each crossing's runs sit in a folder of its own name "
        "under the run folder (--dir, build/crossings by default), with the fitted blocks in fit.json and the "
        "figures in result.json.",
    ]
    return "\n".join(lines) + "\n", found


def basis_of(check):
    return BASIS.get(check.figure, "shown") if check.low is not None or check.high is not None else "shown"


def causes_of(found):
    causes = [CAUSES[figure] for figure in CAUSES if any(f" {figure} at " in miss for miss in found)]
    return [""] + causes if causes else []


# SEED ROWS
SEED_FIGURES = ("static_phase_seeds_ps", "unit_current_min_ua")
ITEM = re.compile(r"^- (.+) (\w+) at (\S+) \(")


def table_cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def cell_verdict(text):
    """The verdict that cell() wrote into a table cell."""
    if text in ("not run", "not printed"):
        return text
    if text.endswith(" miss"):
        return "miss"
    try:
        float(text)
    except ValueError:
        raise CrossingError(f"the note's cell {text!r} is not a figure")
    return "pass"


def ordered(items, names):
    """Items of a note's list sorted as note() orders them, by crossing and then by check."""
    order = {check.figure: k for k, check in enumerate(crossing_checks.CHECKS + crossing_checks.PFD_CHECKS)}

    def key(item):
        match = ITEM.match("- " + item)
        if not match or match.group(3) not in names or match.group(2) not in order:
            raise CrossingError(f"the note's item {item!r} names no known check and crossing")
        return names.index(match.group(3)), order[match.group(2)]

    return sorted(items, key=key)


def list_items(lines, heading):
    """Index of a list's heading and the items under it, or None and no items."""
    if heading not in lines:
        return None, []
    start = lines.index(heading) + 2
    end = start
    while end < len(lines) and lines[end].startswith("- "):
        end += 1
    return lines.index(heading), [line[2:] for line in lines[start:end]]


def results_rows(lines, name):
    """The results table of a note: its columns, the column of name, the crossings' columns and rows by figure."""
    header = next((k for k, line in enumerate(lines) if line.startswith("| Block | Check | Limit | Basis |")), None)
    if header is None:
        raise CrossingError("the note has no results table")
    columns = table_cells(lines[header])
    if name not in columns:
        raise CrossingError(f"the note's results table has no column for {name}")
    crossing_columns = [k for k, title in enumerate(columns[4:], 4) if not title.endswith(" (corner)")]
    checks = {(check.block, check.what + (f" ({check.unit})" if check.unit else "")): check
              for check in crossing_checks.CHECKS}
    rows, end = {}, header + 2
    while end < len(lines) and lines[end].startswith("|"):
        row = table_cells(lines[end])
        if len(row) != len(columns) or (row[0], row[1]) not in checks:
            raise CrossingError(f"the note's results row {lines[end]!r} does not match the checks")
        rows[checks[(row[0], row[1])].figure] = end
        end += 1
    missing = [check.figure for check in crossing_checks.CHECKS if check.figure not in rows]
    if missing:
        raise CrossingError(f"the note has no row for {', '.join(missing)}")
    return columns, columns.index(name), crossing_columns, rows


def count_at(lines, start, name, verdicts):
    """The count of passes at name put into the line that starts with start."""
    count = f"{verdicts.count('pass')} of {len(verdicts) - verdicts.count('not run')} at {name}"
    at = next((k for k, line in enumerate(lines) if line.startswith(start)), None)
    if at is None or not re.search(rf"\d+ of \d+ at {re.escape(name)}\b", lines[at]):
        raise CrossingError(f"the note does not count its checks at {name} on a line '{start}'")
    lines[at] = re.sub(rf"\d+ of \d+ at {re.escape(name)}\b", count, lines[at])
    return at


def rewrite_column(lines, name, figures, changed):
    """The note's lines with the changed checks' cells, counts, near items and misses at name taken from figures.

    changed holds checks of the results table and the PFD table alike. The results table's cells of the changed
    checks are written here, and the PFD table's row is left to the caller.
    """
    columns, column, crossing_columns, rows = results_rows(lines, name)
    kept_elsewhere = False
    relimited = []
    for check in changed:
        if check.figure not in rows:
            continue
        row = table_cells(lines[rows[check.figure]])
        kept_elsewhere |= any(row[k] != "not run" for k in crossing_columns if k != column)
        row[column] = cell(check, figures)
        if row[2] != limit_text(check):
            # the other columns' figures must hold the verdicts they show against the limit as it now stands
            for k in crossing_columns:
                shown = row[k].removesuffix(" miss").strip("*")
                if k != column and row[k] not in ("not run", "not printed") and \
                        judge(check, {check.figure: float(shown)}) != cell_verdict(row[k]):
                    raise CrossingError(f"{columns[k]}'s {check.figure} of {shown} changes its verdict against "
                                        f"{limit_text(check)}, so every crossing must run again")
            relimited.append(check)
        row[2], row[3] = limit_text(check), basis_of(check)
        lines[rows[check.figure]] = "| " + " | ".join(row) + " |"

    # JUDGED CHECKS AND NEAR ONES
    judged = [check for check in crossing_checks.CHECKS if check.low is not None or check.high is not None]
    verdicts = [cell_verdict(table_cells(lines[rows[check.figure]])[column]) for check in judged]
    at = count_at(lines, "Judged checks passed: ", name, verdicts)
    names = [columns[k] for k in crossing_columns] + [crossing.name
                                                      for crossing in crossing_conditions.PFD_CROSSINGS]
    stale = tuple(f" {check.figure} at {name} (" for check in changed)
    moved = tuple(f" {check.figure} at " for check in relimited)
    others = [(columns[k], check, float(table_cells(lines[rows[check.figure]])[k].removesuffix(" miss").strip("*")))
              for check in relimited for k in crossing_columns if k != column
              and table_cells(lines[rows[check.figure]])[k] not in ("not run", "not printed")]

    heading, near = list_items(lines, NEAR)
    if heading is not None:
        # the blank line above the heading, the heading, the blank line below and the items
        del lines[heading - 1:heading + 2 + len(near)]
    near = [item for item in near if not any(mark in item for mark in stale + moved)]
    near += [item for other, check, shown in others if (item := near_item(check, other, {check.figure: shown}))]
    near = ordered(near + [item for check in changed if (item := near_item(check, name, figures))], names)
    if near:
        lines[at + 1:at + 1] = ["", NEAR, ""] + [f"- {item}" for item in near]

    # MISSES
    start = lines.index("## Misses") if "## Misses" in lines else None
    if start is None:
        raise CrossingError("the note has no misses section")
    end = next((k for k in range(start + 1, len(lines))
                if lines[k].startswith(FAILED) or lines[k].startswith("Generated by")), None)
    if end is None:
        raise CrossingError("the note's misses section has no end")
    _, found = list_items(lines[start:end], MISSES)
    found = [item for item in found if not any(mark in item for mark in stale)]
    found = ordered(found + [item for check in changed if (item := miss_item(check, name, figures))], names)
    body = [MISSES, ""] + [f"- {item}" for item in found] + causes_of(found) if found else \
        ["Every check passes at every crossing."]
    lines[start + 1:end] = [""] + body + [""]
    return found, kept_elsewhere


def seed_rows(text, name, seeds, command):
    """The note with the 30-seed rows of one crossing taken from a seeds run, and every other line kept."""
    if name not in {crossing.name for crossing in crossing_conditions.CROSSINGS}:
        raise CrossingError(f"unknown crossing {name}")
    figures = {}
    for figure in SEED_FIGURES:
        figures[figure] = number(seeds.get("static_phase_error_ps" if figure == "static_phase_seeds_ps"
                                           else figure), f"the seeds run's {figure}")
    lines = text.splitlines()
    changed = [check for check in crossing_checks.CHECKS if check.figure in SEED_FIGURES]
    found, kept_elsewhere = rewrite_column(lines, name, figures, changed)

    # WHICH RUN MADE WHICH ROWS
    at = next((k for k, line in enumerate(lines) if line.startswith(SEEDS_NOTE)), None)
    if at is None:
        raise CrossingError("the note does not say where the pump's seeds ran")
    codes = [number(seeds.get(key), f"the seeds run's {key}") for key in ("least_code", "typical_code",
                                                                          "greatest_code")]
    shown = ", ".join(f"{code:.0f}" for code in codes[:-1]) + f" and {codes[-1]:.0f}"
    seed, level, code = (number(seeds.get(key), f"the seeds run's {key}")
                         for key in ("worst_seed", "worst_level_v", "worst_code"))
    others = (" The other crossings' cells in those rows are kept from earlier runs." if kept_elsewhere else "")
    lines[at] = (f"{SEEDS_NOTE} ran once more at {name}, at the pump bench's codes {shown}, in a later run "
                 f"({command}) that made that crossing's two rows of 30 seeds. Its worst case is seed {seed:.0f} "
                 f"at {level:.3f} V and code {code:.0f}.{others} Every other figure comes from the runs named "
                 f"above. {NOT_AT_CROSSINGS}")
    return "\n".join(lines) + "\n", found


# ONE CROSSING AGAIN
RERUN = re.compile(r"^The runs at (.+) were made again on the circuits of commit (\w+) \((.+)\), and every other "
                   r"run on those of commit (\w+)\.$")
EVERY_RUN = re.compile(r"^Every run was made on the circuits of commit (\w+)\.$")


def rerun_sentence(line, name, commit, command):
    """The sentence on the circuits with name added to the crossings that were made again."""
    again = RERUN.match(line)
    if again:
        names = re.split(r", | and ", again.group(1))
        if again.group(2) != commit or again.group(3) != command:
            raise CrossingError(f"the note's other crossings were made again on the circuits of {again.group(2)} by "
                                f"{again.group(3)}, so {name} cannot join them")
        earlier = again.group(4)
    else:
        every = EVERY_RUN.match(line)
        if not every:
            raise CrossingError("the note does not say which circuits its runs were made on")
        names, earlier = [], every.group(1)
    names += [] if name in names else [name]
    return (f"The runs at {listed(names)} were made again on the circuits of commit {commit} ({command}), and "
            f"every other run on those of commit {earlier}.")


def crossing_rows(text, result, command, circuits):
    """The note with one crossing's column, rows, counts, lists and failures taken from a new run of it.

    The 30-seed rows stay as they are, since a seeds run of their own makes them.
    """
    name = result["crossing"]["name"]
    if name not in {crossing.name for crossing in crossing_conditions.CROSSINGS}:
        raise CrossingError(f"unknown crossing {name}")
    if result.get("stale_netlists"):
        raise CrossingError(f"{name} was run on circuits other than those in circuits/")
    commit, changed_circuits = circuits
    if changed_circuits:
        raise CrossingError("circuits/ differs from its last commit, so the note cannot name the runs' circuits")
    figures = result["figures"]
    lines = text.splitlines()

    # CIRCUITS AND CPU
    at = next((k for k, line in enumerate(lines) if EVERY_RUN.match(line) or RERUN.match(line)), None)
    if at is None:
        raise CrossingError("the note does not say which circuits its runs were made on")
    lines[at] = rerun_sentence(lines[at], name, commit, command)
    crossing, params = result["crossing"], result["params"]
    at = next((k for k, line in enumerate(lines) if line.startswith(f"| {name} | {crossing['process']} |")), None)
    if at is None:
        raise CrossingError(f"the note's conditions table has no row for {name}")
    lines[at] = (f"| {name} | {crossing['process']} | {crossing['vdd']:g} | {crossing['temp']:g} | "
                 f"{params['res_scale']:g} | {params['cap_scale']:g} | {result['base']} | every block | "
                 f"{result['cpu_s']:.0f} |")

    # BENCHES AND THEIR REPEATS
    heading, items = list_items(lines, BENCHES_HEADING)
    if heading is None:
        raise CrossingError("the note does not list its benches")
    after = heading + 2 + len(items)
    lines[heading + 2:after] = [f"- {block}: {text}." for block, text in BENCHES]
    after = heading + 2 + len(BENCHES)
    if REPEATS not in lines:
        lines[after:after] = ["", REPEATS]

    # PFD ROW AND COUNT
    header = next((k for k, line in enumerate(lines) if line.startswith("| Condition |")), None)
    at = next((k for k in range(header + 2, len(lines)) if lines[k].startswith(f"| {name} |")), None) \
        if header is not None else None
    if at is None:
        raise CrossingError(f"the note's PFD table has no row for {name}")
    lines[at] = pfd_table([result])[2]
    pfd_judged = [check for check in crossing_checks.PFD_CHECKS if check.low is not None or check.high is not None]
    count_at(lines, "PFD checks passed: ", name, [judge(check, figures) for check in pfd_judged])

    # CELLS, LISTS AND MISSES
    changed = [check for check in crossing_checks.CHECKS + crossing_checks.PFD_CHECKS
               if check.figure not in SEED_FIGURES]
    found, _ = rewrite_column(lines, name, figures, changed)

    # FAILED RUNS
    start = next((k for k, line in enumerate(lines) if line.startswith(FAILED)), None)
    end = next((k for k, line in enumerate(lines) if line.startswith("Generated by")), None)
    if end is None:
        raise CrossingError("the note has no line that names its command")
    failed = []
    if start is not None:
        failed = [line[2:] for line in lines[start + 2:end] if line.startswith("- ")
                  and not line.startswith(f"- {name}, ")]
    else:
        start = end
    failed += [f"{name}, {job}: {text}" for job, text in result["failures"].items()]
    order = [crossing.name for crossing in crossing_conditions.CROSSINGS + crossing_conditions.PFD_CROSSINGS]
    failed.sort(key=lambda item: order.index(item.split(", ")[0]) if item.split(", ")[0] in order else len(order))
    block = failed_lines([(item.split(", ")[0], item.split(", ", 1)[1].split(":")[0]) for item in failed], failed)
    lines[start:end] = block + [""] if block else []
    return "\n".join(lines) + "\n", found


def failed_lines(jobs, items):
    """The failed runs' list and what a missing fit leaves out, from (condition, job) pairs and the list's items."""
    if not items:
        return []
    lines = [FAILED, ""] + [f"- {item}" for item in items]
    unfitted = [name for name, job in jobs if job == "fit"]
    if unfitted:
        lines += ["", f"At {listed(unfitted)} no fit was made, so the ring's tuning rows, the loop model and the "
                      "benches that are set from the fit (the divider at band 0's top, the phases and the legs "
                      "at the window ends) printed nothing. Every other block's runs stand apart and their "
                      "figures are printed."]
    return lines
