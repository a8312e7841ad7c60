import argparse
import json
import math
import sys
from pathlib import Path

from edeclk import crossing_conditions, model
from edeclk.crossing_checks import fit_figures
from edeclk.crossing_conditions import CrossingError, committed_fit, head_commit, write_crossing
from edeclk.crossing_note import commit_of_circuits, crossing_rows, note, seed_rows, stale_netlists
from edeclk.crossing_runs import (FAILURES, PFD_PHASES, pfd_runs, pump_seeds, run_corner, run_crossing,
                                  run_pfd_crossing, window_legs)
from edeclk.spice import bench_corner, corners


# SEED ROWS
def write_seed_rows(top, name, out):
    path = Path(top) / name / "pump_seeds.json"
    if not path.exists():
        raise CrossingError(f"{name} has no seeds run at {path}")
    note_path = Path(out)
    if not note_path.exists():
        raise CrossingError(f"no note at {out} to take the seed rows")
    command = f"`python3 -m edeclk.crossings --seeds {name}`"
    text, found = seed_rows(note_path.read_text(), name, json.loads(path.read_text()), command)
    note_path.write_text(text)
    for miss in found:
        print(f"miss: {miss}")
    return 0


# ONE CROSSING AGAIN
def write_crossing_rows(top, names, out):
    """Rewrite the columns and rows of the named crossings in the note from their finished runs."""
    note_path = Path(out)
    if not note_path.exists():
        raise CrossingError(f"no note at {out} to take the crossings' rows")
    results = [load_result(top, name) for name in names]
    commits = {result.get("commit") for result in results}
    if len(commits) != 1 or None in commits or "changes" in next(iter(commits)):
        raise CrossingError(f"the runs name the commits {sorted(map(str, commits))}, not one clean commit")
    runs = " ".join(f"--only {name}" for name in names)
    command = f"`python3 -m edeclk.crossings {runs}` on {commits.pop()}"
    text, circuits = note_path.read_text(), commit_of_circuits()
    for result in results:
        text, found = crossing_rows(text, result, command, circuits)
    note_path.write_text(text)
    for miss in found:
        print(f"miss: {miss}")
    return 0


# FINISHED RESULTS
def collect(top, reference=None):
    """Results of the crossings, the PFD-only conditions and the reference corners, with the fits' figures taken
    again and the seeds runs' figures added."""
    reference = list(corners()) if reference is None else reference
    conditions = crossing_conditions.CROSSINGS + crossing_conditions.PFD_CROSSINGS
    return [load_result(top, name) for name in [crossing.name for crossing in conditions] + list(reference)]


def load_result(top, name):
    """One finished result, with its fit's figures taken again and its seeds run's figures added."""
    path = Path(top) / name / "result.json"
    if not path.exists():
        raise CrossingError(f"{name} has no result at {path}")
    result = json.loads(path.read_text())
    if result.get("crossing", {}).get("name") != name or "figures" not in result:
        raise CrossingError(f"{path} is not a result of {name}")
    # the fit's figures are taken again, so that the loop rows follow the model as it now stands
    fit_path = committed_fit(name) if result.get("corner") else path.parent / "fit.json"
    if not result.get("pfd_only") and fit_path.exists():
        fitted, problems = fit_figures(model.Fit.from_json(fit_path))
        result["figures"].update({key: float(value) for key, value in fitted.items()})
        result["failures"].pop("loop model", None)
        if problems:
            result["failures"]["loop model"] = "; ".join(problems)
    seeds_path = path.parent / "pump_seeds.json"
    if seeds_path.exists():
        seeds = json.loads(seeds_path.read_text())
        result["figures"]["static_phase_seeds_ps"] = float(seeds["static_phase_error_ps"])
        result["figures"]["unit_current_min_ua"] = float(seeds["unit_current_min_ua"])
        result["seeds"] = seeds
    result["stale_netlists"] = [str(stale) for stale in stale_netlists(path.parent)]
    # the run folder is left out of the failures, so that the committed note does not name one
    result["failures"] = {job: text.replace(f"{Path(top).resolve()}/", "")
                          for job, text in result["failures"].items()}
    return result


# ONE BENCH AGAIN EVERYWHERE
def pfd_again(top, known, workers):
    """The PFD's transfer runs into every finished result, and the PFD-only conditions run whole."""
    for name, crossing in known.items():
        if crossing in crossing_conditions.PFD_CROSSINGS:
            print(f"{name}: PFD", flush=True)
            try:
                result = run_pfd_crossing(crossing, top, workers)
            except (CrossingError,) + FAILURES as failure:
                print(f"crossings failed at {name}: {failure}", file=sys.stderr)
                return 1
            (top / name / "result.json").write_text(json.dumps(result, indent=1) + "\n")
            continue
        path = top / name / "result.json"
        if not path.exists():
            continue
        print(f"{name}: PFD into its result", flush=True)
        if isinstance(crossing, str):
            _, folder, header, netlist, _ = bench_corner(name, top / name)
        else:
            folder, header, netlist = write_crossing(crossing, top / name)
        figures, failures = pfd_runs(folder, header, netlist, workers)
        result = json.loads(path.read_text())
        for job in list(result["failures"]):
            if job in PFD_PHASES or job in ("pfd", "pfd gain"):
                del result["failures"][job]
        result["figures"].update({key: float(value) for key, value in figures.items()})
        result["failures"].update(failures)
        path.write_text(json.dumps(result, indent=1) + "\n")
    return 0


def legs_again(top, known, workers):
    """The pump legs at the window ends again, into every finished result."""
    for name, crossing in known.items():
        path = top / name / "result.json"
        if not path.exists() or crossing in crossing_conditions.PFD_CROSSINGS:
            continue
        if isinstance(crossing, str):
            _, folder, header, netlist, vdd = bench_corner(name, top / name)
            fit = model.Fit.from_json(committed_fit(name))
        else:
            folder, header, netlist = write_crossing(crossing, top / name)
            vdd, fit = crossing.vdd, model.Fit.from_json(top / name / "fit.json")
        result = json.loads(path.read_text())
        try:
            result["figures"].update(window_legs(folder, header, netlist, vdd, fit, workers))
        except FAILURES + (KeyError,) as failure:
            result["failures"]["window legs"] = f"{type(failure).__name__}: {failure}"
        path.write_text(json.dumps(result, indent=1) + "\n")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="every block's shortest bench at the crossings of the corners")
    parser.add_argument("--dir", default="build/crossings")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--only", action="append", help="run this crossing alone and write no note")
    parser.add_argument("--collect", action="store_true", help="write the note from finished runs")
    parser.add_argument("--seeds", help="run the pump's 30 seeds at this crossing alone into --dir, and rewrite "
                                         "only that crossing's rows of 30 seeds in the note")
    parser.add_argument("--seed-rows", help="rewrite only this crossing's rows of 30 seeds in the note from its "
                                            "finished --seeds run in --dir")
    parser.add_argument("--rows", action="append",
                        help="rewrite only this crossing's column and rows of the note from its finished run in --dir, "
                             "and name that run as made again")
    parser.add_argument("--legs", action="store_true",
                        help="run only the pump legs at the window ends again, into every finished result")
    parser.add_argument("--pfd", action="store_true",
                        help="run only the PFD's transfer runs again, into every finished result and at the "
                             "PFD-only conditions")
    args = parser.parse_args(argv)

    known = {crossing.name: crossing for crossing in crossing_conditions.CROSSINGS + crossing_conditions.PFD_CROSSINGS}
    known.update({name: name for name in corners()})
    unknown = [name for name in args.only or [] if name not in known]
    if unknown:
        parser.error(f"unknown crossing {', '.join(unknown)}")
    if args.collect and args.only:
        parser.error("--collect writes the note from every crossing, so it takes no --only")
    for name in (args.seeds, args.seed_rows):
        if name and name not in {crossing.name for crossing in crossing_conditions.CROSSINGS}:
            parser.error(f"unknown crossing {name}")
    if args.rows:
        if args.seeds or args.seed_rows or args.collect or args.only or args.legs or args.pfd:
            parser.error("--rows runs nothing, so it takes no other option but --dir and --out")
        unknown = [name for name in args.rows if name not in {crossing.name for crossing in
                                                               crossing_conditions.CROSSINGS}]
        if unknown:
            parser.error(f"unknown crossing {', '.join(unknown)}")
        try:
            return write_crossing_rows(Path(args.dir).resolve(), args.rows, args.out)
        except (CrossingError, OSError, json.JSONDecodeError, model.ModelError) as failure:
            print(f"crossings note failed: {failure}", file=sys.stderr)
            return 1
    if args.seed_rows:
        if args.seeds or args.collect or args.only or args.legs or args.pfd:
            parser.error("--seed-rows runs nothing, so it takes no --seeds, --collect, --only, --legs or --pfd")
        try:
            return write_seed_rows(Path(args.dir).resolve(), args.seed_rows, args.out)
        except (CrossingError, OSError, json.JSONDecodeError) as failure:
            print(f"crossings note failed: {failure}", file=sys.stderr)
            return 1
    if sum(map(bool, (args.collect, args.seeds, args.legs, args.pfd))) > 1:
        parser.error("--collect, --seeds, --legs and --pfd each run alone")
    alone = args.collect or args.seeds or args.legs or args.pfd
    chosen = [] if alone else [known[name] for name in args.only] if args.only else list(known.values())
    top = Path(args.dir).resolve()
    try:
        commit = head_commit() if chosen else None
    except CrossingError as failure:
        print(f"crossings failed: {failure}", file=sys.stderr)
        return 1
    for crossing in chosen:
        name = crossing if isinstance(crossing, str) else crossing.name
        print(f"{name}: running", flush=True)
        try:
            if isinstance(crossing, str):
                result = run_corner(crossing, top, args.workers)
            elif crossing in crossing_conditions.PFD_CROSSINGS:
                result = run_pfd_crossing(crossing, top, args.workers)
            else:
                result = run_crossing(crossing, top, args.workers, commit)
        except (CrossingError,) + FAILURES as failure:
            print(f"crossings failed at {name}: {failure}", file=sys.stderr)
            return 1
        (top / name / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        for job, text in result["failures"].items():
            print(f"{name}, {job}: {text}", file=sys.stderr)
    if args.only:
        return 0

    # PFD AGAIN
    if args.pfd:
        return pfd_again(top, known, args.workers)

    # PUMP LEGS AT THE WINDOW ENDS
    if args.legs:
        return legs_again(top, known, args.workers)

    # PUMP SEEDS AT THE WORST CROSSING
    if not args.collect:
        if args.seeds:
            worst = known[args.seeds]
        else:
            nominal = {crossing: json.loads((top / crossing.name / "result.json").read_text())["figures"].get(
                "static_phase_nominal_ps", math.inf) for crossing in crossing_conditions.CROSSINGS}
            worst = max(nominal, key=nominal.get)
        print(f"{worst.name}: pump seeds", flush=True)
        try:
            seeds = pump_seeds(worst, top, args.workers)
        except (CrossingError,) + FAILURES as failure:
            print(f"pump seeds failed at {worst.name}: {failure}", file=sys.stderr)
            return 1
        (top / worst.name / "pump_seeds.json").write_text(json.dumps(seeds, indent=1) + "\n")
        if args.seeds:
            try:
                return write_seed_rows(top, worst.name, args.out)
            except (CrossingError, OSError, json.JSONDecodeError) as failure:
                print(f"crossings note failed: {failure}", file=sys.stderr)
                return 1
    try:
        # the run folder is left out, so that the committed note does not name one
        command = f"python3 -m edeclk.crossings --out {args.out}" + (" --collect" if args.collect else "")
        text, found = note(collect(top), command)
    except (CrossingError, json.JSONDecodeError) as failure:
        print(f"crossings note failed: {failure}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for miss in found:
        print(f"miss: {miss}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
