import subprocess
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "edeclk_logic"


def run_reset_test(build):
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    image = build / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
                    str(HERE / "reset_test.sv"), *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return result.stdout


def run_cases(build, pattern=None):
    """Runs the cocotb cases and returns the files of their checks and results."""
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    checks = build / "checks.jsonl"
    results = build / "results.xml"
    checks.unlink(missing_ok=True)
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=build / "sim", timescale=("1ps", "1ps"),
                 always=True, log_file=build / "build.log")
    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(ROOT), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(test_module="cases", hdl_toplevel=TOP, build_dir=build / "sim", test_dir=build,
                test_filter=pattern, seed=1, timescale=("1ps", "1ps"), results_xml=str(results),
                extra_env={"LOGIC_CHECKS": str(checks)}, log_file=build / "cases.log")
    return checks, results


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic"
    print(run_reset_test(folder), end="")
    print(run_cases(folder, sys.argv[2] if len(sys.argv) > 2 else None))
