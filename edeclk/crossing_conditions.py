import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from edeclk.spice import ROOT, SimError, bench_corner, corners, move_header

PASSIVES = ("res_scale", "cap_scale")
CORNER_PARAMS = ("res_scale", "cap_scale", "vt_sigma", "wire_cap")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str           # own (the process corner's), fast (lowest) or slow (highest)


CROSSINGS = (
    Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own"),
    Crossing("ss_n40C_0v735", "ss", 0.735, -40, "own"),
    Crossing("ff_125C_0v665", "ff", 0.665, 125, "own"),
    Crossing("ss_125C_0v665_fast_passives", "ss", 0.665, 125, "fast"),
    Crossing("ff_n40C_0v735_slow_passives", "ff", 0.735, -40, "slow"),
)

# The reset delay is starved from the pump's bias, whose current rises with temperature and falls with the
# bias resistor, so each case takes the passive spread that moves the overlap further the way heat or cold does.
PFD_CROSSINGS = (
    Crossing("tt_n40C_0v70_slow_passives", "tt", 0.70, -40, "slow"),
    Crossing("tt_125C_0v70_fast_passives", "tt", 0.70, 125, "fast"),
    Crossing("ff_125C_0v735", "ff", 0.735, 125, "own"),
)


# HEADER
def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{what} = {value!r} is not a finite number")
    return float(value)


def base_corner(process, table):
    found = [name for name, corner in table.items() if corner.get("process") == process]
    if len(found) != 1:
        raise CrossingError(f"process {process!r} has {len(found)} corners, so no crossing can take its parameters")
    return found[0]


def span(table, key):
    values = [number(corner.get(key), f"{name} {key}") for name, corner in table.items()]
    return min(values), max(values)


def crossing_params(crossing, table=None):
    """The process corner a crossing starts from, and the parameters it runs with."""
    table = corners() if table is None else table
    base = base_corner(crossing.process, table)
    for key, value in (("vdd", crossing.vdd), ("temp", crossing.temp)):
        low, high = span(table, key)
        if not low <= number(value, f"{crossing.name} {key}") <= high:
            raise CrossingError(f"{crossing.name}: {key} {value} lies outside the corners' {low} to {high}")
    params = {}
    for key in CORNER_PARAMS:
        value = number(table[base].get("params", {}).get(key), f"{base} {key}")
        if value <= 0:
            raise CrossingError(f"{base} {key} = {value} is not positive")
        params[key] = value
    if crossing.passives != "own":
        pick = {"fast": min, "slow": max}.get(crossing.passives)
        if pick is None:
            raise CrossingError(f"{crossing.name}: passives {crossing.passives!r} is not own, fast or slow")
        for key in PASSIVES:
            params[key] = pick(number(corner.get("params", {}).get(key), f"{name} {key}")
                               for name, corner in table.items())
    return base, params


def write_crossing(crossing, folder, cells=None):
    """Header and netlist of a crossing, written as bench_corner writes its process corner and then moved."""
    base, params = crossing_params(crossing)
    _, folder, header, netlist, _ = bench_corner(base, folder, cells)
    moved = {".temp ": f".temp {crossing.temp:g}", ".param vdd=": f".param vdd={crossing.vdd:g}"}
    moved.update({f".param {key}=": f".param {key}={value:g}" for key, value in params.items()})
    try:
        lines = move_header(header, moved)
    except SimError as failure:
        raise CrossingError(f"{crossing.name}: the {base} header: {failure}")
    for line in lines:
        if line.startswith(".include") and line.endswith(".pm") and not Path(line.split()[1]).exists():
            raise CrossingError(f"{crossing.name}: no model file {line.split()[1]}")
    lines[0] = f"* {crossing.name}, moved from {base}"
    header.write_text("\n".join(lines) + "\n")
    return folder, header, netlist


def committed_fit(corner):
    return ROOT / "tests" / "cases" / f"fit_{corner}.json"


def head_commit():
    """The checkout's commit, marked as changed when its tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True, capture_output=True,
                                text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as failure:
        raise CrossingError(f"git cannot name the checkout's commit: {failure}")
    if not commit:
        raise CrossingError("git names no commit")
    return commit + (" with changes" if changed else "")
