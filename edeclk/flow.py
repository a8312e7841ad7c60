import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "edeclk_logic"
CORNERS = ("slow", "fast")
POWER_CORNER = "fast"
DERATE = 0.05
MIN_CORES = 2

VIOLATIONS = re.compile(r"Number of violations = (\d+)")
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
UNANNOTATED = re.compile(r"^unannotated loaded drivers = (\d+)\s*$", re.MULTILINE)
CLOCKS = re.compile(r"^clocks = (\d+)\s*$", re.MULTILINE)
UNTIMED = re.compile(r"^cells without liberty = (\d+)\s*$", re.MULTILINE)
TIME_UNIT = re.compile(r"^time unit = (\S+)\s*$", re.MULTILINE)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+", re.MULTILINE)


class FlowError(RuntimeError):
    pass


# REPORTS
def route_violations(log):
    """The detailed router's last count of violations."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed router's log holds no count of violations")
    if "Complete detail routing." not in log:
        raise FlowError("the detailed router did not finish")
    return int(counts[-1])


def corner_slacks(output):
    """Worst setup and hold slack in ns from one corner's timing run."""
    units = TIME_UNIT.findall(output)
    if units != ["ns"]:
        raise FlowError(f"the timing run reports time in {units or 'no unit'}, not ns")
    clocks = CLOCKS.findall(output)
    if clocks != ["2"]:
        raise FlowError(f"the timing run found {clocks[0] if clocks else 'no'} clocks, not ref_clk and fb")
    untimed = UNTIMED.findall(output)
    if len(untimed) != 1:
        raise FlowError("the timing run printed no count of cells without liberty")
    if int(untimed[0]):
        raise FlowError(f"{untimed[0]} logic cells have no liberty at this corner")
    unannotated = UNANNOTATED.findall(output)
    if len(unannotated) != 1:
        raise FlowError("the timing run printed no count of drivers without parasitics")
    if int(unannotated[0]):
        raise FlowError(f"{unannotated[0]} drivers of loaded nets have no parasitics")
    slacks = {}
    for kind, value in SLACK.findall(output):
        if kind in slacks:
            raise FlowError(f"the timing run printed two worst {kind} slacks")
        try:
            slacks[kind] = float(value)
        except ValueError:
            raise FlowError(f"worst {kind} slack reads {value!r}")
    if set(slacks) != {"max", "min"}:
        raise FlowError("the timing run printed no worst setup or hold slack")
    if any(abs(value) > 1e6 for value in slacks.values()):
        raise FlowError("a worst slack is unbounded, so no path was timed")
    return slacks["max"], slacks["min"]


def worst(values):
    """The least slack over the corners, and its corner."""
    if not values:
        raise FlowError("no corner was timed")
    corner = min(values, key=values.get)
    return values[corner], corner


def corner_power(report, corner):
    """Total power in mW from the flow's final report at one corner."""
    heading = list(re.finditer(r"^\S+ report_power\s*$", report, flags=re.MULTILINE))
    if len(heading) != 1:
        raise FlowError(f"the final report holds {len(heading)} power sections")
    sections = re.split(r"^Corner: (\S+)\s*$", report[heading[0].end():], flags=re.MULTILINE)
    found = [text for name, text in zip(sections[1::2], sections[2::2]) if name == corner]
    if len(found) != 1:
        raise FlowError(f"the final report holds {len(found)} power tables for corner {corner}")
    total = POWER_TOTAL.search(found[0])
    if total is None:
        raise FlowError(f"the power table for corner {corner} has no total")
    internal, switching, leakage, power = (float(value) for value in total.groups())
    if power <= 0 or abs(internal + switching + leakage - power) > 0.02 * power:
        raise FlowError(f"the power total for corner {corner} does not add up")
    return power * 1e3


# TOOLS
def flow_variables(*names):
    """Variables as the flow's make sees them with the project's configuration."""
    result = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
                             *(f"print-{name}" for name in names)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    values = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
    if result.returncode != 0 or any(not values.get(name, "").strip() for name in names):
        raise FlowError(f"the flow's make gave no value for {', '.join(names)}")
    return [values[name].split() for name in names]


# Unused inputs and the tree's dummy loads drive no pin, so they have no parasitics to miss.
LOADED_UNANNOTATED = """
report_parasitic_annotation -report_unannotated > {annotation}
set loaded 0
set annotation [open {annotation}]
foreach name [split [read $annotation] "\\n"] {{
  set name [string trim $name]
  if {{$name eq "" || [string match "Found *" $name]}} {{
    continue
  }}
  if {{[get_pins -quiet $name] ne ""}} {{
    set net [get_nets -quiet -of_objects [get_pins $name]]
  }} elseif {{[get_ports -quiet $name] ne ""}} {{
    # a port's net takes the port's name
    set net [get_nets -quiet $name]
  }} else {{
    incr loaded
    continue
  }}
  if {{$net ne "" && ([llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
      || [llength [get_ports -quiet -of_objects $net -filter "direction == output"]])}} {{
    incr loaded
  }}
}}
close $annotation
puts "unannotated loaded drivers = $loaded"
"""


# Fillers, decaps and taps have no liberty. Any other cell without one would leave its paths untimed.
UNTIMED_CELLS = """
set untimed 0
set block [ord::get_db_block]
foreach cell [get_cells *] {
  if {[get_lib_cells -quiet -of_objects $cell] eq "NULL"
      && [[[$block findInst [get_full_name $cell]] getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} {
    incr untimed
  }
}
puts "cells without liberty = $untimed"
"""


def timing_script(libraries, results, report):
    lines = [f"read_liberty {library}" for library in libraries]
    lines += [
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {results / '6_final.sdc'}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {results / '6_final.spef'}",
        f"set_timing_derate -early {1 - DERATE}",
        f"set_timing_derate -late {1 + DERATE}",
        "set_cmd_units -time ns",
        'puts "time unit = [sta::unit_scale_abbreviation time][sta::unit_suffix time]"',
        'puts "clocks = [llength [all_clocks]]"',
        UNTIMED_CELLS.strip(),
        LOADED_UNANNOTATED.format(annotation=report.with_suffix(".annotation")).strip(),
        f"report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > {report}",
        f"report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> {report}",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]
    return "\n".join(lines) + "\n"


def time_corner(folder, results, corner, libraries):
    script = folder / f"timing_{corner}.tcl"
    script.write_text(timing_script(libraries, results, folder / f"timing_{corner}.rpt"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"timing_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} failed ({result.returncode}): {result.stderr.strip()[-300:]}")
    return corner_slacks(result.stdout)


def free_cores(cores=None, load=None):
    """Cores left idle by the benches running beside the flow, and never fewer than two."""
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    load = os.getloadavg()[0] if load is None else load
    return max(MIN_CORES, cores - math.ceil(load))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    parser.add_argument("--no-run", action="store_true", help="time the layout already in --dir")
    args = parser.parse_args(argv)
    # The flow keeps normal priority: at low priority beside the pump bench's nine runs it did not finish within
    # its 30 minutes. The pump bench runs at low priority and fills the cores that the flow and the lock runs leave.
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    folder = Path(args.dir).resolve() / "flow"
    work = folder / "work"
    if not args.no_run:
        # a result left by an earlier run must never stand for this one
        shutil.rmtree(work, ignore_errors=True)
        folder.mkdir(parents=True, exist_ok=True)
        environment = dict(os.environ, NUM_CORES=str(free_cores()))
        with open(folder / "flow.log", "w") as log:
            log.write(f"NUM_CORES={environment['NUM_CORES']}\n")
            log.flush()
            code = subprocess.call([str(SCRIPT), str(work)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment)
        if code != 0:
            raise FlowError(f"the flow stopped with exit code {code}, see {folder / 'flow.log'}")
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.sdc", results / "6_final.spef",
                 logs / "5_2_route.log", reports / "6_finish.rpt"):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    violations = route_violations((logs / "5_2_route.log").read_text())
    libraries = dict(zip(CORNERS, flow_variables(*(f"{corner.upper()}_LIB_FILES" for corner in CORNERS))))
    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = time_corner(folder, results, corner, libraries[corner])
        print(f"{corner}: setup slack {setup[corner]:.4f} ns, hold slack {hold[corner]:.4f} ns")
    power = corner_power((reports / "6_finish.rpt").read_text(), POWER_CORNER)
    worst_setup, setup_corner = worst(setup)
    worst_hold, hold_corner = worst(hold)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}, derate {DERATE:.0%} early and late")
    print(f"power from the flow's final report at the {POWER_CORNER} corner")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_setup:.4f}")
    print(f"hold_slack_ns = {worst_hold:.4f}")
    print(f"logic_power_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.CalledProcessError, OSError) as failure:
        print(f"flow bench error: {failure}", file=sys.stderr)
        sys.exit(1)
