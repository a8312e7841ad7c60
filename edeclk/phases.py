import argparse
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from edeclk import blocks, measure, model
from edeclk.spice import bench_corner, Run, SimError, read_columns

F_TARGET = 3.2e9
RATIO = 8
SEEDS = tuple(range(1, 31))
PHASES = 8
QUARTER = (0, 2, 4, 6)
EIGHTH = tuple(range(PHASES))
MIN_CYCLES = 8
FREQ_TOLERANCE = 0.005
TUNING_RUNS = 4
DECK = "phases_quad.sp"
WAVE = "phases_wave.txt"
# the deck stores the waveform from 1.5 ns, after the latched start has settled
SETTLED = 1.5e-9
STOP = 4.8e-9
SETTLE_TOLERANCE = 0.5e-12


# SPACING
def edge_times(t, waves, level, rising=True):
    if len(waves) != PHASES:
        raise measure.MeasureError(f"expected {PHASES} phase waveforms, got {len(waves)}")
    return [measure.crossings(t, v, level, rising) for v in waves]


def mean_period(edges):
    """Mean period over every phase, each from its first and last edge."""
    periods = []
    for k, times in enumerate(edges):
        if len(times) < MIN_CYCLES + 1:
            raise measure.MeasureError(f"phase {k} has {len(times)} edges, fewer than {MIN_CYCLES + 1}")
        periods.append((times[-1] - times[0]) / (len(times) - 1))
    return float(np.mean(periods))


def spacings(edges, order, period):
    """Mean delay from each phase in order to the next, cyclically, over every cycle that holds both edges."""
    result = []
    for a, b in zip(order, order[1:] + order[:1]):
        start, stop = np.asarray(edges[a], dtype=float), np.asarray(edges[b], dtype=float)
        if len(start) == 0 or len(stop) == 0:
            raise measure.MeasureError(f"phase {a} or {b} has no edge")
        following = np.searchsorted(stop, start, side="right")
        held = following < len(stop)
        delay = stop[following[held]] - start[held]
        if len(delay) < MIN_CYCLES:
            raise measure.MeasureError(f"{len(delay)} cycles from phase {a} to {b}, fewer than {MIN_CYCLES}")
        # A missing edge would show as a delay of over a period.
        if np.any(delay >= period):
            raise measure.MeasureError(f"an edge of phase {b} is missing after phase {a}")
        half = len(delay) // 2
        if abs(np.mean(delay[:half]) - np.mean(delay[half:])) > SETTLE_TOLERANCE:
            raise measure.MeasureError(f"the spacing from phase {a} to {b} still moves in the window")
        result.append(float(np.mean(delay)))
    return np.asarray(result)


def spacing_errors(edges, order, period):
    """Each spacing minus its share of the period, positive where the later phase lags."""
    steps = [(b - a) % PHASES for a, b in zip(order, order[1:] + order[:1])]
    if sum(steps) != PHASES:
        raise measure.MeasureError(f"phase order {order} does not go once round the cycle")
    return spacings(edges, order, period) - period * np.asarray(steps) / PHASES


def worst(errors):
    """Largest magnitude over seeds and spacings: (value, seed index, spacing index)."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.size == 0:
        raise measure.MeasureError(f"expected seeds by spacings, got shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("a seed has no spacing error")
    seed, spacing = np.unravel_index(np.argmax(np.abs(errors)), errors.shape)
    return float(abs(errors[seed, spacing])), int(seed), int(spacing)


def analyse(t, waves, vdd):
    """Rising quadrature, rising eighth-cycle steps and falling quadrature errors (s), and the frequency."""
    t = np.asarray(t, dtype=float)
    if t[0] > SETTLED + 10e-12 or t[-1] < STOP - 10e-12:
        raise measure.MeasureError(f"the waveform spans {t[0]:.3g} to {t[-1]:.3g} s, short of the window")
    rising = edge_times(t, waves, vdd / 2)
    falling = edge_times(t, waves, vdd / 2, rising=False)
    period = mean_period(rising)
    return {
        "quadrature": spacing_errors(rising, QUARTER, period),
        "step": spacing_errors(rising, EIGHTH, period),
        "falling": spacing_errors(falling, QUARTER, mean_period(falling)),
        "freq": 1 / period,
    }


# BAND
def choose_band(freq, vdd, target=F_TARGET):
    """Band nearest target at vdd/2 of those that reach it inside the window, and two points on its curve.

    freq(band, vctrl) gives the ring frequency in Hz. The search is binary over the four band bits at vdd/2,
    band 0 fastest, as the logic's band search is, and it leaves the slowest band that is not slower than
    target, so that band and the next slower one hold the nearest vdd/2 frequency.
    """
    low, mid, high = model.WINDOW_MARGIN, vdd / 2, vdd - model.WINDOW_MARGIN
    measured = {}

    def at(band, vctrl):
        if (band, vctrl) not in measured:
            f = freq(band, vctrl)
            if isinstance(f, bool) or not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
                raise SimError(f"band {band} at {vctrl:.4f} V gave a ring frequency of {f!r}")
            measured[(band, vctrl)] = float(f)
        return measured[(band, vctrl)]

    band = 0
    for bit in (8, 4, 2, 1):
        if at(band | bit, mid) >= target:
            band |= bit
    candidates = [band]
    if at(band, mid) >= target and band + 1 < model.BANDS:
        candidates.append(band + 1)
    # a band that falls short stays short in every band beyond it, so two candidates are enough
    for band in sorted(candidates, key=lambda b: abs(at(b, mid) - target)):
        end = low if at(band, mid) >= target else high
        if (at(band, end) - target) * (at(band, mid) - target) <= 0:
            return band, sorted([(mid, at(band, mid)), (end, at(band, end))]), len(measured)
    found = ", ".join(f"band {b} {f / 1e9:.3f} GHz at {v:.3f} V" for (b, v), f in sorted(measured.items()))
    raise model.ModelError(f"no band reaches {target / 1e9} GHz inside the window: {found}")


# RUNS
class PhasesBench:
    def __init__(self, folder, header, netlist, vdd, band=None):
        self.folder = Path(folder)
        self.header, self.netlist = header, netlist
        self.vdd = vdd
        self.band = band

    def ring_frequency(self, band, vctrl):
        name = f"tune_b{band}_{vctrl:.4f}"
        figures = Run(self.folder / name, self.header, self.netlist, top=False).simulate(
            "vco_tune.sp", {"band": band, "vctrl_v": f"{vctrl:.6f}"}, name)
        if "f_ghz" not in figures or "f_p0_ghz" not in figures:
            raise SimError(f"vco_tune printed no f_ghz or f_p0_ghz for band {band} at {vctrl:.4f} V")
        try:
            return blocks.ring_frequency(figures["f_ghz"], figures["f_p0_ghz"])[0] * 1e9
        except blocks.BlocksError as failure:
            raise SimError(str(failure))

    def find_band(self):
        """The band for the target from the nominal ring's own runs, and two points on its curve."""
        self.band, points, runs = choose_band(self.ring_frequency, self.vdd)
        return points, runs

    def run(self, name, vctrl, seed=None):
        bench = Run(self.folder / name, self.header, self.netlist, top=False)
        # The seed option is read before the header's, because ngspice keeps the first one it meets.
        (bench.folder / "seed.spice").write_text(f".option seed={seed or 1}\n")
        bench.simulate(DECK, {"band": self.band, "vctrl_v": f"{vctrl:.6f}", "mismatch": int(seed is not None)},
                       name)
        t, waves = read_columns(bench.folder / WAVE, PHASES)
        return analyse(t, waves, self.vdd)

    def tune(self, points):
        """Nominal runs, a secant on vctrl at most TUNING_RUNS long from two points on the band's curve."""
        (v0, f0), (v1, f1) = points
        slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 0.0
        if not slope > 0:
            raise SimError(f"band {self.band} does not rise from {v0:.4f} to {v1:.4f} V")
        vctrl = v0 + (F_TARGET - f0) / slope
        tried = []
        for k in range(TUNING_RUNS):
            result = self.run(f"nominal{k}", vctrl)
            tried.append((vctrl, result["freq"]))
            if abs(result["freq"] / F_TARGET - 1) <= FREQ_TOLERANCE:
                return vctrl, result, tried
            if len(tried) == 1:
                # the curve's slope, scaled to this deck's frequency
                slope *= result["freq"] / F_TARGET
            else:
                (v0, f0), (v1, f1) = tried[-2], tried[-1]
                slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 0.0
            if not slope > 0:
                raise SimError(f"the ring frequency does not rise with vctrl near {vctrl:.4f} V")
            vctrl += (F_TARGET - result["freq"]) / slope
        found = ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in tried)
        raise SimError(f"no vctrl within {100 * FREQ_TOLERANCE}% of {F_TARGET / 1e9} GHz in "
                       f"{TUNING_RUNS} runs: {found}")

    def seeds(self, vctrl, workers):
        with ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(self.run, f"seed{seed:02d}", vctrl, seed) for seed in SEEDS]
            try:
                return [future.result() for future in futures]
            except Exception:
                for future in futures:
                    future.cancel()
                raise


def distinct(results):
    """Every seed must draw its own devices, so no two seeds may give the same spacings."""
    rows = np.round(np.asarray([r["step"] for r in results]) * 1e15, 3)
    if len({tuple(row) for row in rows}) != len(rows):
        raise SimError("two seeds gave identical spacings, so the seed option did not take")


def quadrature(folder, header, netlist, vdd, workers):
    wall = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    bench = PhasesBench(folder, header, netlist, vdd)
    points, band_runs = bench.find_band()
    vctrl, nominal, tried = bench.tune(points)
    results = bench.seeds(vctrl, workers)
    distinct(results)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    quad, seed_index, _ = worst([r["quadrature"] for r in results])
    step, _, _ = worst([r["step"] for r in results])
    fall, fall_index, _ = worst([r["falling"] for r in results])
    freqs = [r["freq"] for r in results]
    with open(Path(folder) / "phases_seeds.csv", "w") as table:
        table.write("seed,freq_ghz," + ",".join(f"quadrature{k}_ps" for k in range(4)) + ","
                    + ",".join(f"falling{k}_ps" for k in range(4)) + "\n")
        for seed, r in zip(SEEDS, results):
            table.write(f"{seed},{r['freq'] / 1e9:.5f},"
                        + ",".join(f"{e * 1e12:.3f}" for e in np.concatenate([r["quadrature"], r["falling"]]))
                        + "\n")
    return {
        "quadrature_error_ps": quad * 1e12,
        "quadrature_worst_seed": SEEDS[seed_index],
        "quadrature_nominal_ps": float(np.max(np.abs(nominal["quadrature"]))) * 1e12,
        "phase_step_error_ps": step * 1e12,
        "quadrature_falling_error_ps": fall * 1e12,
        "quadrature_falling_worst_seed": SEEDS[fall_index],
        "band": bench.band,
        "band_mid_ghz": dict(points)[vdd / 2] / 1e9,
        "band_runs": band_runs,
        "vctrl_v": vctrl,
        "tuning_runs": len(tried),
        "f_ghz": nominal["freq"] / 1e9,
        "f_seed_min_ghz": min(freqs) / 1e9,
        "f_seed_max_ghz": max(freqs) / 1e9,
        "phases_cpu_s": cpu,
        "phases_wall_s": time.monotonic() - wall,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="quadrature spacing over mismatch seeds at 3.2 GHz")
    parser.add_argument("--corner", help="standalone run at this corner, outside signoff")
    parser.add_argument("--dir", default="build/phases")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)

    try:
        _, folder, header, netlist, vdd = bench_corner(args.corner, args.dir)
    except SimError as failure:
        parser.error(str(failure))

    try:
        figures = quadrature(folder, header, netlist, vdd, args.workers)
    except (SimError, model.ModelError, measure.MeasureError) as failure:
        print(f"phases bench failed: {failure}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
