import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from edeclk import model

ROOT = Path(__file__).resolve().parents[1]
FITS = ROOT / "tests" / "cases"
TOP = "edeclk_logic"
LATCH_TYPES = re.compile(r"latch|^\$_?sr", re.IGNORECASE)
CHECKS_FAILED = "checks failed in"  # the cases' own message when a recorded check failed


class BenchError(RuntimeError):
    pass


# SYNTHESIS
def latch_count(stat):
    """Latch cells in yosys 'stat -json' output."""
    try:
        modules = json.loads(stat)["modules"]
        cells = [module["num_cells_by_type"] for module in modules.values()]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as failure:
        raise BenchError(f"unreadable yosys statistics: {failure}")
    if not cells:
        raise BenchError("yosys statistics hold no module")
    return sum(count for types in cells for name, count in types.items() if LATCH_TYPES.search(name))


def cell_count(stat):
    return sum(module["num_cells"] for module in json.loads(stat)["modules"].values())


def synthesise(folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL in rtl/")
    stat = folder / "stat.json"
    stat.unlink(missing_ok=True)
    script = f"read_slang {' '.join(sources)} --top {TOP}; synth -top {TOP}; tee -q -o {stat} stat -json"
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script],
                            capture_output=True, text=True)
    if result.returncode != 0 or not stat.exists():
        raise BenchError(f"yosys failed ({result.returncode}): {result.stderr.strip()[-400:]}")
    text = stat.read_text()
    return latch_count(text), cell_count(text)


# RESET TEST
def reset_count(output, name):
    values = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"reset test printed {len(values)} values of {name}")
    return int(values[0])


def reset_unknown(output):
    return reset_count(output, "reset_unknown_outputs")


def reset_tracking(output):
    """Samples with track_en not low, under reset and before the sequencer can lock."""
    return reset_count(output, "reset_track_en_high")


# COCOTB CASES
def read_checks(text):
    """Failed checks as 'case: check (detail)', the number of checks, and the figures by name."""
    failed, figures, total = [], {}, 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            case = record["case"]
            if "figure" in record:
                # a case's later value replaces its earlier one
                figures.setdefault(record["figure"], {})[case] = record["value"]
                continue
            name, ok = record["check"], record["ok"]
        except (json.JSONDecodeError, KeyError, TypeError) as failure:
            raise BenchError(f"check record {number} is garbled: {failure}")
        if not isinstance(ok, bool):
            raise BenchError(f"check record {number} has ok = {ok!r}")
        total += 1
        if not ok:
            failed.append(f"{case}: {name} ({record.get('detail', '')})")
    return failed, total, figures


def stopped_tests(xml_text):
    """cocotb tests that failed other than on their own recorded checks, and the number run."""
    try:
        tree = ElementTree.fromstring(xml_text)
    except ElementTree.ParseError as failure:
        raise BenchError(f"unreadable cocotb results: {failure}")
    tests = tree.findall(".//testcase")
    if not tests:
        raise BenchError("cocotb results hold no test")
    stopped = []
    for test in tests:
        for outcome in (test.find("failure"), test.find("error")):
            if outcome is not None and CHECKS_FAILED not in (outcome.get("message") or ""):
                stopped.append(test.get("name", "?"))
    return stopped, len(tests)


def unreachable(figures):
    """1 when every unreachable-gain case reported, else 0."""
    values = list(figures.get("unreachable_reported", {}).values())
    return int(bool(values) and min(values) == 1)


def check_fits():
    """The committed fits that the cases run on, each made from the circuits as they are now."""
    fits = sorted(FITS.glob("fit_*.json"))
    if not fits:
        raise BenchError(f"no fits in {FITS}; make them with `make fits`")
    for path in fits:
        try:
            model.Fit.from_json(path)
        except model.ModelError as failure:
            raise BenchError(str(failure))
    return fits


def run_cases(folder):
    sys.path.insert(0, str(ROOT / "tests" / "logic"))
    import runner
    reset_output = runner.run_reset_test(folder)
    checks, results = runner.run_cases(folder)
    if not results.exists():
        raise BenchError("the cocotb run wrote no results")
    text = checks.read_text() if checks.exists() else ""
    return reset_output, text, results.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    check_fits()
    latches, cells = synthesise(folder)
    print(f"synthesis: {cells} cells, {latches} latches")
    reset_output, checks, results = run_cases(folder)
    unknown = reset_unknown(reset_output)
    tracking = reset_tracking(reset_output)
    failed, total, figures = read_checks(checks)
    stopped, tests = stopped_tests(results)
    if total == 0:
        raise BenchError("the cocotb cases recorded no check")
    misses = failed + [f"{name}: stopped before its checks ended" for name in stopped]
    misses += [f"synthesis: {latches} latches"] if latches else []
    misses += [f"reset test: track_en not low in {tracking} samples out of reset"] if tracking else []
    print(f"cases: {tests} tests, {total} checks")
    for miss in misses:
        print(f"miss: {miss}")
    for name, values in sorted(figures.items()):
        if name != "unreachable_reported":
            print(f"{name}: {', '.join(map(str, values.values()))}")
    print(f"failures = {len(failed) + len(stopped) + latches + bool(tracking)}")
    print(f"unreachable_reported = {unreachable(figures)}")
    print(f"reset_unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, OSError) as failure:
        print(f"logic bench error: {failure}", file=sys.stderr)
        sys.exit(1)
