import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "edeclk.limits.toml"
CONFIG = ROOT / "signoff" / "edeclk.toml"
END_MARK = "END_OF_RUN"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
# ngspice's own line for a measure that found no answer
FAILED_MEASURE = re.compile(r"error: measure\s+(\S+)\s")
SEED_OPTION = re.compile(r"^\s*\.option\s+seed\s*=", re.IGNORECASE)


class SimError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as f:
        return {c["name"]: c for c in tomllib.load(f)["corner"]}


def leaf_cells():
    with open(CONFIG, "rb") as f:
        return tomllib.load(f)["library"]["cells"]


def osdi_path():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"


def write_corner(name, folder, cells=None):
    # standalone header and netlist, in the form the signoff run hands to a command bench
    corner = corners().get(name)
    if corner is None:
        raise SimError(f"unknown corner {name!r}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
    lines = [f"* {name}",
             f".include {models}/7nm_{corner['process'].upper()}.pm",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    lines.append(f'.include "{ROOT}/circuits/params.sp"')
    header = folder / "corner_header.spice"
    header.write_text("\n".join(lines) + "\n")
    netlist = folder / "corner_cells.spice"
    netlist.write_text("".join((ROOT / "circuits" / f"{cell}.sp").read_text() + "\n"
                               for cell in (leaf_cells() if cells is None else cells)))
    return header, netlist


def bench_corner(corner, folder, cells=None):
    """Corner, run folder, header, netlist and vdd: standalone at a named corner, else from signoff's environment."""
    if corner:
        if corner not in corners():
            raise SimError(f"unknown corner {corner!r}")
        folder = Path(folder).resolve()
        header, netlist = write_corner(corner, folder, cells)
        return corner, folder, header, netlist, float(corners()[corner]["vdd"])
    try:
        return (os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise SimError(f"{missing} is not set; give --corner for a standalone run")


def move_header(header, moved):
    """Lines of a written corner header with each line that starts with a key of moved replaced by its value.

    Every key must start exactly one line, so that a header of another shape fails instead of running unmoved.
    """
    found = dict.fromkeys(moved, 0)
    lines = []
    for line in Path(header).read_text().splitlines():
        for start, replacement in moved.items():
            if line.startswith(start):
                found[start] += 1
                line = replacement
        lines.append(line)
    wrong = [start.strip() for start, count in found.items() if count != 1]
    if wrong:
        raise SimError(f"{header} holds {', '.join(wrong)} other than once")
    return lines


def run_ngspice(deck, folder, out):
    """Exit code and CPU time of one batch run.

    The child is reaped with its own usage, so that runs on parallel threads each know their CPU time.
    """
    process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime


class Run:
    """One ngspice run folder holding header.spice, cells.spice, spine_stage.sp, top.spice and bench.spice."""

    def __init__(self, folder, header, netlist, top=True):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(header, self.folder / "header.spice")
        shutil.copyfile(netlist, self.folder / "cells.spice")
        shutil.copyfile(ROOT / "benches" / "spine_stage.sp", self.folder / "spine_stage.sp")
        if top:
            shutil.copyfile(ROOT / "circuits" / "edeclk.sp", self.folder / "top.spice")
        (self.folder / ".spiceinit").write_text(f"osdi {osdi_path()}\nset num_threads=1\n")
        self.header = (self.folder / "header.spice").read_text()

    def simulate(self, deck, params, name, seed=None, options=None, may_fail=()):
        bench = [f".param {key}={value}" for key, value in params.items()]
        header = self.header
        if seed is not None:
            # ngspice keeps the first seed option it reads, so the header's own seed gives way to the run's
            header = "".join(line for line in header.splitlines(keepends=True) if not SEED_OPTION.match(line))
            bench.append(f".option seed={int(seed)}")
        bench += [f".option {key}={value}" for key, value in (options or {}).items()]
        (self.folder / "header.spice").write_text(header)
        (self.folder / "bench.spice").write_text("\n".join(bench) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            code, self.cpu_s = run_ngspice(ROOT / "benches" / deck, self.folder, out)
        text = log.read_text(errors="replace")
        if code != 0:
            raise SimError(f"{deck}: ngspice exit {code}, see {log}")
        check_log(text, f"{deck} ({log})", may_fail)
        return parse_figures(text)


def simulate_or_refine(run, deck, params, name, step_line, fine_line):
    """Figures of a run, and whether it needed the finer step.

    A run whose time step stalls is run once more from a copy of its deck with step_line replaced by fine_line,
    which caps the largest step.
    """
    try:
        return run.simulate(deck, params, name), False
    except SimError:
        if not stalled(run, name):
            raise
    text = (ROOT / "benches" / deck).read_text()
    if step_line not in text:
        raise SimError(f"{deck} no longer holds the line '{step_line}' that the finer-step retry replaces")
    fine_deck = run.folder / f"{Path(deck).stem}_fine_step.sp"
    fine_deck.write_text(text.replace(step_line, fine_line))
    return run.simulate(fine_deck, params, name), True


def stalled(run, name):
    """Whether the run's log shows a stalled time step, in which case the log is kept as NAME_stalled.log."""
    log = run.folder / f"{name}.log"
    if not log.exists() or "timestep too small" not in log.read_text(errors="replace").lower():
        return False
    log.rename(run.folder / f"{name}_stalled.log")
    return True


def check_log(text, what, may_fail=()):
    """Rejects a run on any error line, except a failed measure that the caller names in may_fail."""
    if END_MARK not in text:
        raise SimError(f"{what}: the run stopped before its end mark")
    expected = {name.lower() for name in may_fail}
    for line in text.splitlines():
        low = line.lower()
        failed_measure = FAILED_MEASURE.match(low)
        if failed_measure and failed_measure.group(1) in expected:
            continue
        if low.startswith("error") or "fatal" in low or "timestep too small" in low:
            raise SimError(f"{what}: {line.strip()}")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise SimError(f"unparsed figure line: {line.strip()}")
    return figures


def read_columns(path, count):
    # wrdata writes time and value pairs, one pair per vector
    import numpy as np
    path = Path(path)
    if not path.exists():
        raise SimError(f"missing waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count or len(data) < 2:
        raise SimError(f"{path}: expected {2 * count} columns, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# OPERATING POINT LEVELS
def read_levels(path):
    """Node voltages of an operating point that ngspice wrote as an ASCII raw file, by node name.

    Returns None for a missing file or for one that holds another plot, such as the constants that ngspice
    writes when no operating point was found. A garbled or non-finite file fails.
    """
    path = Path(path)
    if not path.exists():
        return None
    lines = path.read_text(errors="replace").splitlines()
    plot = next((line.split(":", 1)[1].strip() for line in lines if line.startswith("Plotname:")), None)
    if plot != "Operating Point":
        return None
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise SimError(f"{path}: not an ngspice raw file")
    names = [line.split() for line in lines[start:start + count]]
    numbers = " ".join(lines[values_at:]).split()
    if len(names) != count or any(len(fields) < 3 for fields in names) or len(numbers) != count + 1:
        raise SimError(f"{path}: expected {count} variables and one point")
    levels = {}
    for (_, name, kind, *_), number in zip(names, numbers[1:]):
        try:
            value = float(number)
        except ValueError:
            raise SimError(f"{path}: unparsed value {number!r} of {name}")
        if not math.isfinite(value):
            raise SimError(f"{path}: {name} is {value}")
        if kind == "voltage":
            levels[name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name] = value
    if not levels:
        raise SimError(f"{path}: no node voltages")
    return levels


def nodeset_lines(levels, skip=()):
    """.nodeset lines for the circuit's own nodes, leaving out those in skip and the devices' internal nodes."""
    skip = {name.lower() for name in skip}
    chosen = [(name, value) for name, value in levels.items()
              if name.lower() not in skip and "#" not in name]
    if not chosen:
        raise SimError("no nodes are left to set")
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in chosen)
