import argparse
import json
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from edeclk.spice import CONFIG, LIMITS, ROOT, SimError, corners, parse_figures, write_corner

SCALES = (1, 2)


class StudyError(RuntimeError):
    pass


def benches():
    with open(CONFIG, "rb") as f:
        return {bench["name"]: bench for bench in tomllib.load(f)["bench"]}


def rows():
    with open(LIMITS, "rb") as f:
        return tomllib.load(f)["spec"]


def scaled_header(corner, folder, scale):
    header, netlist = write_corner(corner, folder)
    # params.sp sets wire_scale to 1, and the later definition wins
    with open(header, "a") as f:
        f.write(f".param wire_scale={scale}\n")
    return header, netlist


def run_bench(bench, corner, scale, folder, workers):
    """One bench at one corner and wire scale, run as signoff runs a command bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = scaled_header(corner, folder, scale)
    info = corners()[corner]
    env = dict(os.environ, SIGNOFF_CORNER=corner, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD=str(info["vdd"]), SIGNOFF_TEMP=str(info["temp"]),
               SIGNOFF_WIRE_CAP=str(info["params"]["wire_cap"] * scale))
    command = bench["command"].split() + ["--workers", str(workers)]
    start = time.monotonic()
    with open(folder / "command.log", "w") as out, open(folder / "command.err", "w") as err:
        code = subprocess.call(command, cwd=ROOT, env=env, stdout=out, stderr=err, stdin=subprocess.DEVNULL)
    figures = parse_figures((folder / "command.log").read_text())
    result = {"bench": bench["name"], "corner": corner, "scale": scale, "exit": code, "figures": figures,
              "wall_s": round(time.monotonic() - start, 1),
              "errors": (folder / "command.err").read_text().strip().splitlines()[-3:]}
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def collect(folders):
    """Results of finished runs under the study folders, read back from their logs."""
    names = {f"{bench}_{corner}_x{scale}": (bench, corner, scale)
             for bench in benches() for corner in corners() for scale in SCALES}
    results = []
    for top in folders:
        for folder in sorted(Path(top).iterdir()):
            if folder.name not in names:
                continue
            bench, corner, scale = names[folder.name]
            log, err = folder / "command.log", folder / "command.err"
            if not log.exists() or not err.exists():
                raise StudyError(f"{folder}: no command log")
            errors = err.read_text().strip().splitlines()
            if (folder / "result.json").exists():
                result = json.loads((folder / "result.json").read_text())
            else:
                # a run from before results were written keeps its figures but not its exit status
                result = {"bench": bench, "corner": corner, "scale": scale, "exit": "not recorded",
                          "figures": parse_figures(log.read_text()), "wall_s": "not recorded",
                          "errors": errors[-3:]}
            result["folder"] = folder.name
            results.append(result)
    return results


def collect_signoff(build):
    """The wire_scale 1 runs of a signoff run, from its build folder's spec/BENCH/CORNER logs."""
    results = []
    for bench in benches():
        for corner in corners():
            folder = Path(build) / "spec" / bench / corner
            if not folder.is_dir():
                continue
            log = folder / "command.log"
            if not log.exists():
                raise StudyError(f"{folder}: no command log")
            results.append({"bench": bench, "corner": corner, "scale": 1, "exit": "see the signoff report",
                            "figures": parse_figures(log.read_text()), "wall_s": "not recorded", "errors": [],
                            "folder": f"signoff spec/{bench}/{corner}"})
    if not results:
        raise StudyError(f"{build}: no bench run of signoff")
    return results


# TABLE
def margin(row, value):
    """Distance inside the limit in the row's unit, negative where the figure misses."""
    if value is None:
        return None
    if "max" in row:
        return row["max"] - value
    return value - row["min"]


def table(results):
    found = {(r["bench"], r["corner"], r["scale"]): r for r in results}
    corner_benches = {name for name, bench in benches().items() if "no_corners" not in bench}
    lines = []
    for row in rows():
        bench, figure = row["figure"].split(".", 1)
        if bench not in corner_benches:
            continue
        for corner in row.get("corners", list(corners())):
            runs = [found.get((bench, corner, scale)) for scale in SCALES]
            if not any(runs):
                continue
            lines.append((row, corner, [NOT_RUN if run is None else run["figures"].get(figure) for run in runs]))
    return lines


NOT_RUN = "not run"


def fmt(value, digits=4):
    if value is NOT_RUN:
        return value
    return "not printed" if value is None else f"{value:.{digits}g}"


def row_line(row, corner, single, double):
    """One line of the rows table, and the row's name where it misses or was not run at 2x."""
    limit = f"≤ {row['max']}" if "max" in row else f"≥ {row['min']}"
    unit = row.get("unit", "")
    if unit:
        limit += f" {unit}"
    m1 = None if single is NOT_RUN else margin(row, single)
    m2 = None if double is NOT_RUN else margin(row, double)
    moved = None if m1 is None or m2 is None else m2 - m1
    if double is NOT_RUN:
        m2 = moved = NOT_RUN
    stretch = " (stretch)" if row.get("stretch") else ""
    line = (f"| {row['name']}{stretch} | {corner} | {limit} | {fmt(single)} | {fmt(double)} | "
            f"{fmt(m1, 3)} | {fmt(m2, 3)} | {fmt(moved, 3)} |")
    miss = not_run = None
    if double is NOT_RUN:
        not_run = f"{row['name']} at {corner}"
    elif not row.get("stretch") and (m2 is None or m2 < 0):
        miss = f"{row['name']} at {corner} ({fmt(double)})"
    return line, miss, not_run


def summary(misses, not_run):
    return ["A negative margin is a miss. " + ("Rows that miss or print nothing at 2x: " + ", ".join(misses) + "."
                                               if misses else "No row misses at 2x."), "",
            "Rows not run at 2x: " + ", ".join(not_run) + "." if not_run else "Every row ran at both loads."]


RUNS_HEADER = "| Bench | Corner | Scale | Exit | Wall s | Run folder |"
ROWS_HEADER = "| Row | Corner | Limit | 1x | 2x | Margin 1x | Margin 2x | Moved |"


def run_line(r):
    return f"| {r['bench']} | {r['corner']} | {r['scale']} | {r['exit']} | {r['wall_s']} | {r['folder']} |"


def note(results, command):
    lines = ["# Doubled wire loads", "",
             "Nothing analog is drawn on this kit, so we judge the layout's effect by doubling every estimated wire "
             "load (wire_scale = 2 on every local net and on the top level's nets) and rerunning every bench at "
             "every corner. Every figure here is from the schematic, or from the model fitted to schematic runs "
             "where the row is a model row.", "",
             f"Generated by {command}. Each bench ran as a command bench with the corner's header and "
             "wire_scale 1 or 2, in the run folder named in the last table under the study's folder.", "",
             "The logic's rows (its bench and flow) carry no analog wire load and were not rerun.", "",
             ROWS_HEADER, "|---|---|---|---|---|---|---|---|"]
    misses, not_run = [], []
    for row, corner, (single, double) in table(results):
        line, miss, missing = row_line(row, corner, single, double)
        lines.append(line)
        misses += [miss] if miss else []
        not_run += [missing] if missing else []
    lines += [""] + summary(misses, not_run) + ["", RUNS_HEADER, "|---|---|---|---|---|---|"]
    for r in sorted(results, key=lambda r: (r["bench"], r["corner"], r["scale"])):
        lines.append(run_line(r))
    return "\n".join(lines) + "\n", misses


# PUMP ROWS
PUMP = "pump"
PUMP_NOTE = "The pump bench's rows"


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def table_span(lines, header):
    """Indexes of a table's first and one past its last body line."""
    if header not in lines:
        raise StudyError(f"the note has no table headed {header}")
    first = lines.index(header) + 2
    last = first
    while last < len(lines) and lines[last].startswith("|"):
        last += 1
    return first, last


def number_or_text(text):
    if text in (NOT_RUN, "not printed"):
        return NOT_RUN if text == NOT_RUN else None
    try:
        return float(text)
    except ValueError:
        raise StudyError(f"the note's cell {text!r} is not a figure")


def pump_rows(text, results, command, single_source):
    """The note with the pump bench's rows and runs taken from results, and every other line kept.

    results hold the pump bench at wire_scale 2 at every corner, and at wire_scale 1 where single_source says
    where those came from. Without wire_scale 1 results the 1x column is kept from the note.
    """
    results = [r for r in results if r["bench"] == PUMP]
    doubles = [r for r in results if r["scale"] == 2]
    if not doubles:
        raise StudyError("no run of the pump bench at wire_scale 2")
    codes = {tuple(r["figures"].get(name) for name in ("least_code", "typical_code", "greatest_code"))
             for r in doubles}
    lines = text.splitlines()
    first, last = table_span(lines, ROWS_HEADER)
    found = {(r["corner"], r["scale"]): r for r in results}
    pump_specs = {row["name"]: row for row in rows() if row["figure"].split(".", 1)[0] == PUMP}
    if not pump_specs:
        raise StudyError("no row of the specification reads the pump bench")
    rewritten, misses, not_run = [], [], []
    for line in lines[first:last]:
        if len(cells(line)) != len(cells(ROWS_HEADER)):
            raise StudyError(f"the note's row {line!r} does not have the table's columns")
        name, corner, *rest = cells(line)
        name = name.removesuffix(" (stretch)")
        if name in pump_specs:
            row = pump_specs[name]
            figure = row["figure"].split(".", 1)[1]
            run = found.get((corner, 1))
            single = run["figures"].get(figure) if run else number_or_text(rest[1])
            run = found.get((corner, 2))
            double = run["figures"].get(figure) if run else NOT_RUN
            line, miss, missing = row_line(row, corner, single, double)
        else:
            stretch = "(stretch)" in cells(line)[0]
            double, m2 = rest[2], rest[4]
            miss = missing = None
            if double == NOT_RUN:
                missing = f"{name} at {corner}"
            elif not stretch and (m2 == "not printed" or number_or_text(m2) < 0):
                miss = f"{name} at {corner} ({double})"
        rewritten.append(line)
        misses += [miss] if miss else []
        not_run += [missing] if missing else []
    lines[first:last] = rewritten

    # SUMMARY
    start = next((k for k, line in enumerate(lines) if line.startswith("A negative margin is a miss.")), None)
    if start is None or start + 2 >= len(lines):
        raise StudyError("the note has no summary of misses")
    lines[start:start + 3] = summary(misses, not_run)

    # RUNS
    first, last = table_span(lines, RUNS_HEADER)
    kept = [line for line in lines[first:last]
            if cells(line)[0] != PUMP or (cells(line)[2] == "1" and not any(r["scale"] == 1 for r in results))]
    runs = kept + [run_line(r) for r in results]
    lines[first:last] = sorted(runs, key=lambda line: (cells(line)[0], cells(line)[1], int(cells(line)[2])))

    # WHICH RUN MADE WHICH ROWS
    [shown] = codes if len(codes) == 1 else [None]
    if shown is None or None in shown:
        code_text = "at codes that differ between corners or were not printed"
    else:
        code_text = "at its codes " + ", ".join(f"{code:.0f}" for code in shown[:-1]) + f" and {shown[-1]:.0f}"
    if single_source == "the same run":
        single_text = "Both their 1x and 2x figures are from that run."
    elif single_source:
        single_text = f"Their 2x figures are from that run and their 1x figures from {single_source}."
    else:
        single_text = ("Their 2x figures are from that run, and their 1x figures are kept from the runs that made "
                       "the note before, which may have used other codes.")
    paragraph = (f"{PUMP_NOTE} ({', '.join(pump_specs)}) and its runs in the last table come from a later run of "
                 f"that bench alone ({command}), {code_text}. {single_text} Every other row comes from the runs "
                 "named above.")
    old = next((k for k, line in enumerate(lines) if line.startswith(PUMP_NOTE)), None)
    if old is not None:
        lines[old] = paragraph
    else:
        anchor = next((k for k, line in enumerate(lines) if line.startswith("Generated by")), None)
        if anchor is None:
            raise StudyError("the note does not say what generated it")
        lines[anchor + 1:anchor + 1] = ["", paragraph]
    return "\n".join(lines) + "\n", misses


def write_pump_rows(results, out, command, single_source=None):
    path = Path(out)
    if not path.exists():
        raise StudyError(f"no note at {out} to take the pump rows")
    text, misses = pump_rows(path.read_text(), results, command, single_source)
    path.write_text(text)
    for miss in misses:
        print(f"wire study: misses at 2x: {miss}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="every corner bench at wire_scale 1 and 2")
    parser.add_argument("--dir", default="build/wire_study")
    parser.add_argument("--out", default="doc/wire_study.md")
    parser.add_argument("--jobs", type=int, default=4, help="benches at once")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once inside each bench")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--from-json", help="write the note again from a study's figures.json, running nothing")
    parser.add_argument("--collect", nargs="+", help="write the note from the finished runs under these folders")
    parser.add_argument("--signoff", help="with --collect, take the wire_scale 1 runs from this signoff build folder")
    parser.add_argument("--scales", type=int, nargs="+", choices=SCALES, help="wire scales to run, both by default")
    parser.add_argument("--pump", action="store_true",
                        help="run the pump bench alone, at wire_scale 2 unless --scales says otherwise, into --dir, "
                             "and rewrite only its rows of the note")
    parser.add_argument("--pump-rows", action="store_true",
                        help="rewrite only the pump bench's rows of the note from a finished --pump run in --dir")
    args = parser.parse_args(argv)

    if args.pump or args.pump_rows:
        return pump_study(args)

    if args.from_json:
        try:
            results = json.loads(Path(args.from_json).read_text())
        except (OSError, json.JSONDecodeError) as failure:
            print(f"wire study: cannot read {args.from_json}: {failure}", file=sys.stderr)
            return 1
        return write_note(results, args.out)
    if args.collect:
        try:
            results = collect(args.collect)
            if args.signoff:
                results = [r for r in results if r["scale"] != 1] + collect_signoff(args.signoff)
        except (StudyError, SimError, OSError, json.JSONDecodeError) as failure:
            print(f"wire study: {failure}", file=sys.stderr)
            return 1
        benches_run = ", ".join(sorted({result["bench"] for result in results if result["scale"] == 2}))
        command = f"runs of `python3 -m edeclk.wire_study` for benches {benches_run}, gathered with `--collect`"
        if args.signoff:
            command += ", with the wire_scale 1 figures from a whole `signoff run` of the same revision"
        return write_note(results, args.out, command)

    folder = Path(args.dir).resolve()
    chosen = {name: bench for name, bench in benches().items()
              if "no_corners" not in bench and (not args.bench or name in args.bench)}
    if not chosen:
        print("wire study: no corner bench to run", file=sys.stderr)
        return 1
    # the lock runs are the longest, so they start first
    order = sorted(chosen.values(), key=lambda bench: -bench.get("minutes", 0))
    jobs = [(bench, corner, scale) for bench in order for corner in corners() for scale in args.scales or SCALES]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [(pool.submit(run_bench, bench, corner, scale,
                                folder / f"{bench['name']}_{corner}_x{scale}", args.workers),
                    folder / f"{bench['name']}_{corner}_x{scale}")
                   for bench, corner, scale in jobs]
        results = []
        for future, run_folder in futures:
            try:
                result = future.result()
            except (SimError, OSError) as failure:
                raise StudyError(f"{run_folder}: {failure}")
            result["folder"] = run_folder.name
            results.append(result)
    (folder / "figures.json").write_text(json.dumps(results, indent=1) + "\n")
    return write_note(results, args.out)


def pump_study(args):
    """The pump bench alone at every corner, or its finished runs, into the note's pump rows."""
    if args.bench or args.from_json or args.collect or (args.pump and args.pump_rows):
        print("wire study: --pump and --pump-rows take no --bench, --from-json or --collect, nor each other",
              file=sys.stderr)
        return 1
    folder = Path(args.dir).resolve()
    bench = benches()[PUMP]
    try:
        if args.pump:
            jobs = [(corner, scale) for corner in corners() for scale in args.scales or (2,)]
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                futures = [(pool.submit(run_bench, bench, corner, scale, folder / f"{PUMP}_{corner}_x{scale}",
                                        args.workers), f"{PUMP}_{corner}_x{scale}") for corner, scale in jobs]
                results = []
                for future, name in futures:
                    result = future.result()
                    result["folder"] = name
                    results.append(result)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "figures.json").write_text(json.dumps(results, indent=1) + "\n")
        else:
            results = [r for r in collect([folder]) if r["bench"] == PUMP]
        single_source = None
        if args.signoff:
            results = [r for r in results if r["scale"] != 1]
            singles = [r for r in collect_signoff(args.signoff) if r["bench"] == PUMP]
            if not singles:
                raise StudyError(f"{args.signoff}: no run of the pump bench")
            results += singles
            single_source = "a whole `signoff run` of the same revision"
        elif any(r["scale"] == 1 for r in results):
            single_source = "the same run"
        command = "`python3 -m edeclk.wire_study --pump`"
        return write_pump_rows(results, args.out, command, single_source)
    except (StudyError, SimError, OSError, json.JSONDecodeError) as failure:
        print(f"wire study: {failure}", file=sys.stderr)
        return 1


def write_note(results, out, command="`make wire-study`"):
    text, misses = note(results, command)
    Path(out).write_text(text)
    for miss in misses:
        print(f"wire study: misses at 2x: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
