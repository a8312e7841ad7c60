import argparse
import json
import math
import shlex
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from edeclk import loop, measure, model, phases
from edeclk.spice import ROOT, Run, SimError, bench_corner, read_columns

CORNERS = ("tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735")
RATIOS = model.RATIOS
FREF = model.FREF
PHASES = phases.PHASES
DECK = "phases_spine.sp"
WAVE = "phases_spine_wave.txt"
SUPPLIES = ("ring", "buffers", "divider")
REST_DECK = "phases_rest.sp"
REST_WAVE = "phases_rest_wave.txt"
TUNING_RUNS = phases.TUNING_RUNS
FREQ_TOLERANCE = phases.FREQ_TOLERANCE
EDGE_LOW, EDGE_HIGH = 0.2, 0.8
RATIO_TOLERANCE = 0.25
PERIOD_SPREAD = 0.25

# RUN LENGTH, IN RING CYCLES AT THE TARGET
# The bank nodes behind open switches take about 1 ns to find their level after the latched start, which moved
# the period by 3% at ss in band 0, so the ring settles for 2.5 ns or four cycles, whichever is longer.
SETTLE_TIME = 2.5e-9
SETTLED_CYCLES = 4
MEASURED_CYCLES = 12
RESTART_LEAD_CYCLES = 2
STORE_CYCLES = 1
# A step limit of 50 steps a cycle stopped the run at ss at 1.6 GHz, so tuning runs use the quadrature bench's limit.
TUNING_STEP = 1.5625e-12
# 200 steps a cycle read the 20 to 80% edges 10 to 25% long. A 0.5 ps limit came within 1% of 0.25 ps.
EDGE_STEP = 0.5e-12

# REST OF THE IP, IN REFERENCE CYCLES
REST_REF0 = 0.2e-9
REST_PRESET_CYCLES = 2
# Under uic the first step throws the bias core's gate line from its preset state, and the supply current takes
# about 150 ns to come back within 1%, as in the loop bench, so the window sits at the end of 80 cycles.
REST_CYCLES = 80
REST_WINDOW = 8
REST_STEP = 4e-12
REST_SETTLE_TOLERANCE = 0.005


class Unreachable(model.ModelError):
    pass


# MEASUREMENTS
def duty_cycles(t, waves, level):
    """Mean high time over period of each waveform, each cycle from one rising edge to the next."""
    duties = []
    for k, v in enumerate(waves):
        rising = measure.crossings(t, v, level)
        falling = measure.crossings(t, v, level, rising=False)
        if len(rising) < phases.MIN_CYCLES + 1:
            raise measure.MeasureError(f"wave {k} has {len(rising)} rising edges, fewer than {phases.MIN_CYCLES + 1}")
        start, stop = rising[:-1], rising[1:]
        cycles = stop - start
        if np.any(np.abs(cycles / np.median(cycles) - 1) > PERIOD_SPREAD):
            raise measure.MeasureError(f"wave {k} has a cycle more than {100 * PERIOD_SPREAD:g}% off its median")
        inside = np.searchsorted(falling, stop) - np.searchsorted(falling, start, side="right")
        if np.any(inside != 1):
            raise measure.MeasureError(f"wave {k} has a cycle without exactly one falling edge")
        fall = falling[np.searchsorted(falling, start, side="right")]
        duties.append(float(np.mean((fall - start) / cycles)))
    return np.asarray(duties)


def transitions(t, v, low, high, rising=True):
    """Each edge's time from one level to the other, low to high when rising, high to low when falling."""
    first = measure.crossings(t, v, low if rising else high, rising)
    second = measure.crossings(t, v, high if rising else low, rising)
    if len(first) == 0 or len(second) == 0:
        raise measure.MeasureError(f"the wave does not cross both {low:.4g} and {high:.4g} V")
    following = np.searchsorted(second, first, side="right")
    held = following < len(second)
    first, ends = first[held], second[following[held]]
    # an edge that turns back before the far level has a second start ahead of its end
    if np.any(ends[:-1] > first[1:]):
        raise measure.MeasureError("an edge turns back before it reaches the far level")
    if len(first) < phases.MIN_CYCLES:
        raise measure.MeasureError(f"{len(first)} whole edges, fewer than {phases.MIN_CYCLES}")
    return ends - first


def edge_times(t, waves, vdd):
    """Mean 20 to 80% rise and fall time of each waveform."""
    low, high = EDGE_LOW * vdd, EDGE_HIGH * vdd
    rise = [float(np.mean(transitions(t, v, low, high))) for v in waves]
    fall = [float(np.mean(transitions(t, v, low, high, rising=False))) for v in waves]
    return np.asarray(rise), np.asarray(fall)


def worst_from(values, ideal=0.0):
    """Value furthest from ideal and its index."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"expected a row of finite values, got {values!r}")
    index = int(np.argmax(np.abs(values - ideal)))
    return float(values[index]), index


def degrees(error, period):
    if not period > 0:
        raise measure.MeasureError(f"period of {period} s")
    return np.asarray(error, dtype=float) / period * 360.0


def positions(steps):
    """Each phase's error from k times 45 degrees after ck0, from the eight step errors in order."""
    steps = np.asarray(steps, dtype=float)
    if steps.shape != (PHASES,):
        raise measure.MeasureError(f"expected {PHASES} step errors, got shape {steps.shape}")
    return np.concatenate([[0.0], np.cumsum(steps[:-1])])


def power_sum(parts, names):
    """Total of the named power parts (W). Every part must be there, finite and positive."""
    missing = [name for name in names if name not in parts]
    if missing:
        raise measure.MeasureError(f"no power figure for {', '.join(missing)}")
    for name in names:
        value = parts[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"power of {name} is {value!r}")
    return float(sum(parts[name] for name in names))


def divider_cycle(t, fb, level, ring_period, ratio):
    """The last whole fb cycle, checked to hold ratio ring periods."""
    edges = measure.crossings(t, fb, level)
    if len(edges) < 2:
        raise measure.MeasureError(f"fb has {len(edges)} rising edges, fewer than 2")
    start, stop = edges[-2], edges[-1]
    measured = (stop - start) / ring_period
    if abs(measured - ratio) > RATIO_TOLERANCE:
        raise measure.MeasureError(f"the divider divides by {measured:.3f}, not {ratio}")
    return start, stop, measured


def ring_frequency(t, waves, vdd, settled):
    """Mean frequency of the eight phases after settled."""
    t = np.asarray(t, dtype=float)
    window = t >= settled
    return 1 / phases.mean_period(phases.edge_times(t[window], [v[window] for v in waves[:PHASES]], vdd / 2))


def analyse(t, waves, currents, vdd, ratio, settled):
    """Frequency, spacing, duty, edges and power by supply from one nominal run."""
    t = np.asarray(t, dtype=float)
    if t[0] > settled or t[-1] <= settled:
        raise measure.MeasureError(f"the waveform spans {t[0]:.3g} to {t[-1]:.3g} s, not past {settled:.3g} s")
    clocks, fb = waves[:PHASES], waves[PHASES]
    window = t >= settled
    tw = t[window]
    ck = [v[window] for v in clocks]
    rising = phases.edge_times(tw, ck, vdd / 2)
    period = phases.mean_period(rising)
    steps = phases.spacing_errors(rising, phases.EIGHTH, period)
    falling = phases.edge_times(tw, ck, vdd / 2, rising=False)
    falling_steps = phases.spacing_errors(falling, phases.EIGHTH, phases.mean_period(falling))
    rise, fall = edge_times(tw, ck, vdd)
    start, stop, divided = divider_cycle(t, fb, vdd / 2, period, ratio)
    power = {name: measure.average_power(t, -current, vdd, start, stop)
             for name, current in zip(SUPPLIES, currents)}
    return {
        "freq": 1 / period,
        "steps": steps,
        "positions": positions(steps),
        "falling_steps": falling_steps,
        "duty": duty_cycles(tw, ck, vdd / 2),
        "rise": rise,
        "fall": fall,
        "divided": divided,
        "power": power,
    }


def rest_power(t, current, vdd, edges):
    """Mean power over the last REST_WINDOW reference cycles, which must agree between their halves."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < REST_WINDOW + 1:
        raise measure.MeasureError(f"{len(edges)} reference edges, fewer than {REST_WINDOW + 1}")
    window = edges[-(REST_WINDOW + 1):]
    middle = window[REST_WINDOW // 2]
    early = measure.average_power(t, current, vdd, window[0], middle)
    late = measure.average_power(t, current, vdd, middle, window[-1])
    if abs(late - early) > REST_SETTLE_TOLERANCE * abs(late):
        raise measure.MeasureError(f"the power still moves from {early * 1e3:.4f} to {late * 1e3:.4f} mW")
    return measure.average_power(t, current, vdd, window[0], window[-1])


# RUNS
class SpineBench:
    def __init__(self, folder, header, netlist, vdd, ratio, band):
        self.folder = Path(folder)
        self.header, self.netlist = header, netlist
        self.vdd = vdd
        self.ratio = ratio
        self.band = band
        self.target = ratio * FREF

    @property
    def settled(self):
        return max(SETTLE_TIME, SETTLED_CYCLES / self.target)

    def run(self, name, vctrl, step):
        cycle = 1 / self.target
        bench = Run(self.folder / name, self.header, self.netlist, top=False)
        bench.simulate(DECK, {"band": self.band, "vctrl_v": f"{vctrl:.6f}", "ratio": self.ratio,
                              "t_restart": self.settled - RESTART_LEAD_CYCLES * cycle,
                              "t_stop": self.settled + MEASURED_CYCLES * cycle,
                              "t_store": STORE_CYCLES * cycle, "t_step": step}, name)
        return read_columns(bench.folder / WAVE, PHASES + 1 + len(SUPPLIES))

    def tune(self, fit):
        """A secant on vctrl, at most TUNING_RUNS runs, then one run with a finer step for the edges."""
        vctrl = fit.vctrl_for(self.band, self.target)
        if vctrl is None:
            raise Unreachable(f"band {self.band} does not reach {self.target / 1e9:.1f} GHz in the window")
        low, high = fit.window
        tried = []
        for k in range(TUNING_RUNS):
            t, waves = self.run(f"tune{k}", vctrl, TUNING_STEP)
            freq = ring_frequency(t, waves, self.vdd, self.settled)
            tried.append((vctrl, freq))
            if abs(freq / self.target - 1) <= FREQ_TOLERANCE:
                break
            if len(tried) == 1:
                slope = fit.kvco(self.band, vctrl) * freq / fit.freq(self.band, vctrl)
            else:
                (v0, f0), (v1, f1) = tried[-2], tried[-1]
                slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 0.0
            if not slope > 0:
                raise SimError(f"the ring frequency does not rise with vctrl near {vctrl:.4f} V")
            vctrl += (self.target - freq) / slope
            if not low <= vctrl <= high:
                raise Unreachable(f"band {self.band} needs {vctrl:.3f} V, outside the window")
        else:
            found = ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in tried)
            raise SimError(f"no vctrl within {100 * FREQ_TOLERANCE}% of {self.target / 1e9:.1f} GHz "
                           f"in {TUNING_RUNS} runs: {found}")
        t, waves = self.run("edges", vctrl, EDGE_STEP)
        result = analyse(t, waves[:PHASES + 1], waves[PHASES + 1:PHASES + 1 + len(SUPPLIES)], self.vdd, self.ratio,
                         self.settled)
        if abs(result["freq"] / self.target - 1) > FREQ_TOLERANCE:
            raise SimError(f"the edge run at {vctrl:.4f} V gives {result['freq'] / 1e9:.4f} GHz, "
                           f"outside {100 * FREQ_TOLERANCE}% of {self.target / 1e9:.1f} GHz")
        return vctrl, result, len(tried)


def rest_run(folder, header, netlist, vdd, code, level):
    """Preset state from the loop's own preset bench, then the rest of the IP in lock."""
    state = loop.LoopBench(folder, header, netlist, vdd).preset_state(code, level)
    period = 1 / FREF
    params = loop.bits(code, 7, "code")
    params.update({"gain_up": int(level > 0), "gain_dn": int(level < 0), "t_ref0": REST_REF0,
                   "t_preset_off": REST_REF0 + REST_PRESET_CYCLES * period,
                   "t_stop": REST_REF0 + REST_CYCLES * period, "t_step": REST_STEP})
    params.update({"ic_" + name: value for name, value in state.items()})
    bench = Run(Path(folder) / "rest", header, netlist, top=False)
    bench.simulate(REST_DECK, params, "rest")
    t, (refclk, vctrl, current) = read_columns(bench.folder / REST_WAVE, 3)
    edges = measure.crossings(t, refclk, vdd / 2)
    return {"power": rest_power(t, -current, vdd, edges), "vctrl": float(vctrl[-1])}


# TABLE
def nearest_band(fit, ratio):
    """The measured band whose vdd/2 frequency lies nearest N x 400 MHz."""
    bands = [band for band in range(model.BANDS) if fit.freq_hz[band] is not None]
    return min(bands, key=lambda band: abs(fit.freq(band, fit.preset_level_v) - ratio * FREF))


def plan(corner, fit, ratio):
    """Band and pump code as calibration sets them, or the reason it cannot."""
    band, failed = model.band_search(fit, ratio)
    if failed:
        raise Unreachable(f"band search ends at band {band} without reaching {ratio * FREF / 1e9:.1f} GHz")
    cal = model.calibrate(fit, ratio, band=band)
    level = loop.start_level(fit, cal)
    code_fail = None
    if cal.cal_fail:
        code_fail = f"calibration sets cal_fail, count difference {cal.delta} and code {cal.code}"
    return band, cal.code, level, code_fail


def characterise(root, corners, ratios, workers):
    rows, rests, jobs = [], {}, []
    setups = {}
    for corner in corners:
        name, folder, header, netlist, vdd = bench_corner(corner, Path(root) / corner)
        fit = model.Fit.from_json(ROOT / "tests" / "cases" / f"fit_{corner}.json")
        setups[corner] = (folder, header, netlist, vdd, fit)
        for ratio in ratios:
            row = {"corner": corner, "ratio": ratio, "target_hz": ratio * FREF}
            rows.append(row)
            try:
                row["nearest_band"] = nearest_band(fit, ratio)
                row["band"], row["code"], row["level"], row["code_fail"] = plan(corner, fit, ratio)
            except model.ModelError as failure:
                row["unreached"] = str(failure)
                continue
            if row["code_fail"] is None:
                rests.setdefault((corner, row["code"], row["level"]), None)

    def spine(row):
        folder, header, netlist, vdd, fit = setups[row["corner"]]
        where = folder / f"ratio{row['ratio']}"
        bench = SpineBench(where, header, netlist, vdd, row["ratio"], row["band"])
        try:
            row["vctrl"], row["result"], row["tuning_runs"] = bench.tune(fit)
            row["run"] = str((where / "edges").relative_to(folder.parent))
        except Unreachable as failure:
            row["unreached"] = str(failure)
        except (SimError, measure.MeasureError, model.ModelError) as failure:
            row["failed"] = str(failure)

    def rest(key):
        corner, code, level = key
        folder, header, netlist, vdd, fit = setups[corner]
        where = folder / f"rest_code{code}_level{level:+d}"
        try:
            rests[key] = dict(rest_run(where, header, netlist, vdd, code, level), run=str((where / "rest").relative_to(folder.parent)))
        except (SimError, measure.MeasureError) as failure:
            rests[key] = {"failed": str(failure)}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(spine, row) for row in rows if "band" in row and "unreached" not in row]
        jobs += [pool.submit(rest, key) for key in list(rests)]
        for job in jobs:
            job.result()

    for row in rows:
        key = (row["corner"], row.get("code"), row.get("level"))
        if key in rests:
            row["rest"] = rests[key]
        if "result" in row and "failed" not in row.get("rest", {}) and row.get("code_fail") is None:
            parts = dict(row["result"]["power"], rest=row["rest"]["power"])
            row["total_power"] = power_sum(parts, SUPPLIES + ("rest",))
    return rows


def summary(row):
    """The row's figures as plain numbers, for the JSON record."""
    out = {key: row[key] for key in ("corner", "ratio", "target_hz") if key in row}
    for key in ("band", "nearest_band", "code", "level", "code_fail", "unreached", "failed", "vctrl", "tuning_runs", "run", "total_power"):
        if key in row:
            out[key] = row[key]
    if "result" in row:
        result = row["result"]
        out.update({key: (value.tolist() if isinstance(value, np.ndarray) else value)
                    for key, value in result.items()})
    if "rest" in row:
        out["rest"] = row["rest"]
    return out


def status(row):
    for key in ("unreached", "failed"):
        if key in row:
            return row[key]
    return None


def duty_note(rows):
    duties = [d for row in rows if not status(row) for d in row["result"]["duty"]]
    if not duties:
        return "No row was measured."
    return (f"Over every measured row the duty cycle at the spine input lies between {100 * min(duties):.1f} and "
            f"{100 * max(duties):.1f}%.")


def band_note(rows):
    differ = [f"{row['corner']} at N = {row['ratio']} (band {row['band']}, nearest {row['nearest_band']})"
              for row in rows if "band" in row and row["band"] != row.get("nearest_band", row["band"])]
    if not differ:
        return "In every row the band search ends at the band whose vdd/2 frequency on the fit lies nearest the target."
    return ("The band search ends away from the band whose vdd/2 frequency on the fit lies nearest the target in "
            + ", ".join(differ) + ".")


def write_table(rows, path, command, folder):
    lines = [
        "# Phases into the clock spine",
        "",
        "Each of ck0 to ck7 drives one clock-spine stage, an inverter of 8 n-fins and 8 p-fins with 40 fF of spine "
        "wire. The bench holds the ring and its bank, the eight phase buffers, divbuf and its seven dummies, and the "
        "divider at the ratio, whose fb drives a copy of the PFD's input inverter and the logic's pin. The runs are "
        "nominal, with no mismatch. The band is the one the logic's band search picks on the corner's committed "
        "fit, and vctrl comes from a bench source, tuned by a secant of at most "
        f"{TUNING_RUNS} runs with a {TUNING_STEP * 1e12:g} ps step limit to within {100 * FREQ_TOLERANCE:g}% of N x 400 MHz. "
        f"The figures come from one more run at that vctrl with a {EDGE_STEP * 1e12:g} ps step limit. Every figure "
        "is from the schematic.",
        "",
        "## Frequency, spacing and edges",
        "",
        "| Corner | N | Target GHz | f GHz | Error % | Band | vctrl V | Runs | Duty worst % | Step worst ps "
        "| Step worst deg | Position worst ps | Position worst deg | Falling step worst ps | Rise ps | Fall ps |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        head = f"| {row['corner']} | {row['ratio']} | {row['target_hz'] / 1e9:.1f} |"
        reason = status(row)
        if reason:
            lines.append(head + f" not measured: {reason} |" + " |" * 12)
            continue
        r = row["result"]
        period = 1 / r["freq"]
        duty, _ = worst_from(r["duty"], 0.5)
        step, _ = worst_from(r["steps"])
        position, _ = worst_from(r["positions"])
        falling, _ = worst_from(r["falling_steps"])
        error = round(100 * (r["freq"] / row["target_hz"] - 1), 2) + 0.0
        lines.append(head + f" {r['freq'] / 1e9:.4f} | {error:+.2f} | "
                     f"{row['band']} | {row['vctrl']:.4f} | {row['tuning_runs']} | {100 * duty:.2f} | "
                     f"{step * 1e12:+.2f} | {float(degrees(step, period)):+.2f} | {position * 1e12:+.2f} | "
                     f"{float(degrees(position, period)):+.2f} | {falling * 1e12:+.2f} | {np.max(r['rise']) * 1e12:.1f} | "
                     f"{np.max(r['fall']) * 1e12:.1f} |")
    lines += [
        "",
        "- Crossings at vdd/2 and edges from 20 to 80% of vdd, all at the spine-stage inputs, over "
        f"{MEASURED_CYCLES} ring cycles after {SETTLE_TIME * 1e9:g} ns or {SETTLED_CYCLES} cycles, whichever is "
        "longer, of settling from the latched start.",
        "- A step is the delay from ck k to ck k+1 (ck7 to ck0 for the last) less an eighth of the period. A position is "
        "ck k's delay after ck0 less k eighths. Positive means the later phase lags. The worst of the eight is given "
        "with its sign. Falling steps are the same from the falling crossings.",
        "- Runs counts the tuning runs. Rise and fall are the slowest phase's mean edge.",
        "- " + band_note(rows),
        "- Duty worst is the phase whose high time lies furthest from half the period. " + duty_note(rows),
        "",
        "## Duty cycle by phase, %",
        "",
        "| Corner | N | " + " | ".join(f"ck{k}" for k in range(PHASES)) + " |",
        "|---|---|" + "---|" * PHASES,
    ]
    for row in rows:
        head = f"| {row['corner']} | {row['ratio']} |"
        if status(row):
            lines.append(head + " not measured |" + " |" * (PHASES - 1))
            continue
        lines.append(head + " " + " | ".join(f"{100 * d:.2f}" for d in row["result"]["duty"]) + " |")
    lines += [
        "",
        "## Power, mW",
        "",
        "| Corner | N | Ring and bank | Phase buffers | divbuf and divider | Code | Rest | Total |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        head = f"| {row['corner']} | {row['ratio']} |"
        reason = status(row)
        if reason:
            lines.append(head + " not measured |" + " |" * 5)
            continue
        p = row["result"]["power"]
        cells = [f"{p[name] * 1e3:.3f}" for name in SUPPLIES] + [str(row["code"])]
        if row.get("code_fail"):
            cells += [f"not measured: {row['code_fail']}", ""]
        elif "failed" in row["rest"]:
            cells += [f"not measured: {row['rest']['failed']}", ""]
        else:
            cells += [f"{row['rest']['power'] * 1e3:.3f}", f"{row['total_power'] * 1e3:.3f}"]
        lines.append(head + " " + " | ".join(cells) + " |")
    lines += [
        "",
        "- Ring and bank, phase buffers, and divbuf with its dummies and the divider each have their own supply in "
        "the bench, averaged over the last whole fb cycle, which is also checked to hold N ring cycles.",
        "- Rest is the reference buffer, PFD, bias, pump and filter in lock at the same corner, from their own run "
        "(benches/phases_rest.sp). It starts from the loop's preset state at the pump code that calibration sets on "
        "the fit, with fb meeting the reference at the PFD, and is averaged over the last "
        f"{REST_WINDOW} of {REST_CYCLES} reference cycles once it has settled. vctrl there sits at the closing preset "
        "level rather than at the tuned vctrl above.",
        "- The spine stages and the loads on fb draw from the bench's own supply and are not counted. Neither is the "
        "logic.",
        "- For comparison, the loop bench gave 1.27 mW for the whole IP in lock at tt at 3.2 GHz, with band 2 and "
        "code 33 (CI run on commit d4d6adb).",
        "",
        "## Runs",
        "",
        f"This note is generated by edeclk/phases_table.py with `{command}`, from the schematic runs in {folder}. "
        "Do not edit it by hand.",
        "",
        "| Corner | N | Ring run | Rest run |",
        "|---|---|---|---|",
    ]
    for row in rows:
        rest = row.get("rest", {}).get("run", "")
        lines.append(f"| {row['corner']} | {row['ratio']} | {row.get('run', '')} | {rest} |")
    Path(path).write_text("\n".join(lines) + "\n")


def plot(rows, path, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=(7, 2.8), dpi=100)
    for corner in dict.fromkeys(row["corner"] for row in rows):
        done = [row for row in rows if row["corner"] == corner and not status(row)]
        ratios = [row["ratio"] for row in done]
        steps = [worst_from(row["result"]["steps"])[0] for row in done]
        angle = [float(degrees(s, 1 / row["result"]["freq"])) for s, row in zip(steps, done)]
        axes[0].plot(ratios, np.asarray(steps) * 1e12, "o-", label=corner)
        axes[1].plot(ratios, angle, "o-", label=corner)
    axes[0].set_ylabel("worst step error, ps")
    axes[1].set_ylabel("worst step error, degrees")
    for axis in axes:
        axis.set_xlabel("ratio N")
        axis.set_xticks(RATIOS)
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=7)
    fig.suptitle(f"Phase step error, nominal, schematic ({folder})", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="eight phases into the clock spine at every ratio and corner")
    parser.add_argument("--dir", default="build/phases_table")
    parser.add_argument("--out", default="doc/phases.md")
    parser.add_argument("--plot", default="doc/phases_spacing.png")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner only (repeatable)")
    parser.add_argument("--ratio", action="append", type=int, choices=RATIOS, help="one ratio only (repeatable)")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    command = "python3 -m edeclk.phases_table " + " ".join(shlex.quote(a) for a in (argv or sys.argv[1:]))

    try:
        rows = characterise(args.dir, args.corner or CORNERS, args.ratio or RATIOS, args.workers)
    except (SimError, model.ModelError, measure.MeasureError) as failure:
        print(f"phases table failed: {failure}", file=sys.stderr)
        return 1
    Path(args.dir).mkdir(parents=True, exist_ok=True)
    Path(args.dir, "phases_table.json").write_text(json.dumps([summary(row) for row in rows], indent=1) + "\n")
    write_table(rows, args.out, command, args.dir)
    plot(rows, args.plot, args.dir)

    failed = [row for row in rows if "failed" in row or "failed" in row.get("rest", {})]
    for row in failed:
        print(f"{row['corner']} ratio {row['ratio']}: {row.get('failed') or row['rest']['failed']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
