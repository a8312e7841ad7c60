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


def note(results, command):
    lines = ["# Doubled wire loads", "",
             "Nothing analog is drawn on this kit, so we judge the layout's effect by doubling every estimated wire "
             "load (wire_scale = 2 on every local net and on the top level's nets) and rerunning every bench at "
             "every corner. Every figure here is from the schematic, or from the model fitted to schematic runs "
             "where the row is a model row.", "",
             f"Generated by {command}. Each bench ran as a command bench with the corner's header and "
             "wire_scale 1 or 2, in the run folder named in the last table under the study's folder.", "",
             "The logic's rows (its bench and flow) carry no analog wire load and were not rerun.", "",
             "| Row | Corner | Limit | 1x | 2x | Margin 1x | Margin 2x | Moved |",
             "|---|---|---|---|---|---|---|---|"]
    misses, not_run = [], []
    for row, corner, (single, double) in table(results):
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
        lines.append(f"| {row['name']}{stretch} | {corner} | {limit} | {fmt(single)} | {fmt(double)} | "
                     f"{fmt(m1, 3)} | {fmt(m2, 3)} | {fmt(moved, 3)} |")
        if double is NOT_RUN:
            not_run.append(f"{row['name']} at {corner}")
        elif not row.get("stretch") and (m2 is None or m2 < 0):
            misses.append(f"{row['name']} at {corner} ({fmt(double)})")
    lines += ["", "A negative margin is a miss. " + ("Rows that miss or print nothing at 2x: " + ", ".join(misses)
                                                     + "." if misses else "No row misses at 2x."), "",
              "Rows not run at 2x: " + ", ".join(not_run) + "." if not_run else "Every row ran at both loads.", "",
              "| Bench | Corner | Scale | Exit | Wall s | Run folder |", "|---|---|---|---|---|---|"]
    for r in sorted(results, key=lambda r: (r["bench"], r["corner"], r["scale"])):
        lines.append(f"| {r['bench']} | {r['corner']} | {r['scale']} | {r['exit']} | {r['wall_s']} | "
                     f"{r['folder']} |")
    return "\n".join(lines) + "\n", misses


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
    parser.add_argument("--scales", type=int, nargs="+", default=list(SCALES), choices=SCALES)
    args = parser.parse_args(argv)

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
    jobs = [(bench, corner, scale) for bench in order for corner in corners() for scale in args.scales]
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


def write_note(results, out, command="`make wire-study`"):
    text, misses = note(results, command)
    Path(out).write_text(text)
    for miss in misses:
        print(f"wire study: misses at 2x: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
