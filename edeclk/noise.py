import argparse
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from edeclk import model
from edeclk.errors import BlocksError
from edeclk.spice import Run, SimError, corners, nodeset_lines, read_levels, write_corner

BOLTZMANN = 1.380649e-23
RATIO = 8
F_OUT = RATIO * model.FREF
F_LOW, F_HIGH = 10e3, 200e6
NODES = 8
POINTS = 16

# CHARGE KICKS
KICKS = 32
KICK_FC = 0.5
KICK_EDGE = 4e-12
KICK_START = 3e-9
# The kicks walk 1.125 cycles of the ring, so that a ring a little slow of 3.2 GHz, or delayed on average by the
# kicks themselves, still has every part of its cycle sampled. A walk of one cycle left 0.12 of it unsampled at ss.
KICK_CYCLES = 4 + 1.125 / KICKS
SETTLE_CYCLES = 1.5
STEP_MAX = 1.5e-12

# The pump's UP-DN spread from the architecture's budget, used where no 30-seed figure is given
MISMATCH_BUDGET = 0.13


# EDGES AND KICKS
def crossings(t, v, level, rising=True):
    """Times at which v crosses level in one direction, by linear interpolation."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise SimError("crossings need two equal finite waveforms")
    above = v > level
    hits = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def kick_shifts(edges, kicks, period, settle):
    """Time shift (s, positive when later) of every edge train at each kick.

    edges holds one array of edge times per train, one edge a period. Each train's edges are compared with
    its own grid. The residuals from settle after one kick to the next kick are fitted with a level for each
    train, one drift and one step at the kick, and the step is the shift.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2 or np.any(np.diff(kicks) <= 0) or not period > 0:
        raise SimError("kick times must rise and the period must be positive")
    trains = []
    for train in edges:
        train = np.asarray(train, dtype=float)
        before = train[train < kicks[0]]
        if len(before) < 2:
            raise SimError("an edge train has fewer than two edges before the first kick")
        reference = before[-1]
        residual = train - reference - period * np.round((train - reference) / period)
        trains.append((train, residual))
    bounds = np.append(kicks, np.inf)
    shifts = []
    for k, kick in enumerate(kicks):
        start = kicks[k - 1] + settle if k else kick - (bounds[k + 1] - kick) + settle
        times, values, after, which = [], [], [], []
        for index, (train, residual) in enumerate(trains):
            for lo, hi, side in ((start, kick, 0), (kick + settle, bounds[k + 1], 1)):
                chosen = (train > lo) & (train < hi)
                times.append(train[chosen])
                values.append(residual[chosen])
                after.append(np.full(chosen.sum(), side))
                which.append(np.full(chosen.sum(), index))
        times, values, after, which = map(np.concatenate, (times, values, after, which))
        if (after == 0).sum() < 2 or (after == 1).sum() < 2:
            raise SimError(f"kick {k} has too few settled edges on one side")
        # each train keeps its own level, and all trains share the step and the drift
        levels = (which[:, None] == np.arange(len(trains))[None, :]).astype(float)
        design = np.column_stack([levels, after, (times - kick) / period])
        solution, *_ = np.linalg.lstsq(design, values - values.mean(), rcond=None)
        shifts.append(solution[-2])
    return np.array(shifts)


def kick_phases(reference_edges, kicks, period):
    """Phase of each kick in cycles (0 to 1) after the last reference edge before it."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    phases = []
    for kick in kicks:
        before = reference_edges[reference_edges <= kick]
        if len(before) == 0:
            raise SimError("a kick comes before the first reference edge")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases)


def periodic(phases, values, grid):
    """Values at grid phases (cycles), by linear interpolation around the cycle."""
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(np.asarray(grid) % 1.0, np.concatenate([x - 1, x, x + 1]), np.tile(y, 3))


def read_table(path, columns):
    path = Path(path)
    if not path.exists():
        raise SimError(f"missing waveform file {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as failure:
        raise SimError(f"{path}: {failure}")
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise SimError(f"{path}: expected {columns} finite columns, got shape {data.shape}")
    return data


def isf_from_waveforms(path, level, q_coulomb, kicks):
    """ISF in rad per coulomb at each kick phase, the period, and the waveform for the bias points."""
    data = read_table(path, 1 + NODES)
    t = data[:, 0]
    trains = []
    for node in range(NODES):
        trains.append(crossings(t, data[:, 1 + node], level, True))
        trains.append(crossings(t, data[:, 1 + node], level, False))
    rise = trains[0]
    steady = rise[(rise > kicks[0] - 5 / F_OUT) & (rise < kicks[0])]
    if len(steady) < 3:
        raise SimError(f"{path}: the ring makes fewer than three cycles before the first kick")
    period = float(np.mean(np.diff(steady)))
    if abs(period * F_OUT - 1) > 0.05:
        raise SimError(f"{path}: the ring runs at {1e-9 / period:.3f} GHz, not near {F_OUT / 1e9:.1f} GHz")
    shifts = kick_shifts(trains, kicks, period, SETTLE_CYCLES * period)
    phases = kick_phases(rise, kicks, period)
    # a kick too large pulls the ring's phase along with it, and the kicks then bunch at one phase
    ordered = np.sort(phases)
    gap = float(np.max(np.diff(np.append(ordered, ordered[0] + 1))))
    if gap > 3 / len(kicks):
        raise SimError(f"{path}: the kicks leave {gap:.3f} of the cycle unsampled")
    isf = -2 * np.pi * shifts / period / q_coulomb
    return phases, isf, period, data, rise


def bias_points(data, rise, kicks, period):
    """Stage 0's terminal voltages at POINTS phases of one cycle after a rising p0 edge before the kicks."""
    start = rise[rise < kicks[0] - period][-1]
    times = start + period * np.arange(POINTS) / POINTS
    t = data[:, 0]
    node = lambda k: np.interp(times, t, data[:, 1 + k])
    # stage 0 drives p0 and p4 from p3 and p7
    return {"inp": node(3), "inn": node(7), "outp": node(0), "outn": node(4)}


# DEVICE NOISE
def read_spectrum(path):
    data = read_table(path, 2)
    f, density = data[:, 0], data[:, 1]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0) or np.any(density <= 0):
        raise SimError(f"{path}: noise spectrum has a non-positive frequency or density")
    return f, density ** 2


def white_and_flicker(f, psd, f_max=10e6):
    """A and B of psd = A + B/f, fitted in relative error up to f_max."""
    chosen = f <= f_max
    if chosen.sum() < 4:
        raise SimError("a noise spectrum has fewer than four points to fit")
    f, psd = f[chosen], psd[chosen]
    design = np.column_stack([1 / psd, 1 / (f * psd)])
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(f), rcond=None)
    if not white > 0 or flicker < 0:
        raise SimError(f"noise fit gives white {white:.3g} and flicker {flicker:.3g}")
    return float(white), float(flicker)


# LOOP SHAPING
def loop_terms(fit, band, code, vctrl, f):
    s = 2j * np.pi * f
    gain = model.open_loop(fit, RATIO, band, code, vctrl, f)
    vco = 2 * np.pi * fit.kvco(band, vctrl) / s
    return gain, vco, s


def ring_coefficients(phases, isf, points_white, points_flicker):
    """White and flicker terms (rad^2/s^2 and rad^2/s^2 Hz) of the ring's frequency noise.

    Each point's noise current is weighted by the ISF at its phase. White noise goes through the ISF's rms,
    flicker only through its mean. The eight nodes are taken as alike and independent.
    """
    h = periodic(phases, isf, np.arange(len(points_white)) / len(points_white))
    white = NODES * np.mean(h ** 2 * points_white)
    flicker = NODES * np.mean(h * np.sqrt(points_flicker)) ** 2
    return float(white), float(flicker)


def ring_spectrum(f, white, flicker):
    """Free-running ring phase noise (rad^2/Hz, single-sided)."""
    return (white + flicker / f) / (2 * np.pi * f) ** 2


def jitter_ps(f, s_phi, f_out=F_OUT):
    """Rms jitter (ps) from single-sided phase noise (rad^2/Hz) over the band f covers."""
    f, s_phi = np.asarray(f, dtype=float), np.asarray(s_phi, dtype=float)
    if f.shape != s_phi.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise BlocksError("jitter needs rising frequencies and one density each")
    if not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
        raise BlocksError("phase noise holds a negative or non-finite density")
    area = float(np.sum(0.5 * (s_phi[1:] + s_phi[:-1]) * np.diff(f)))
    return math.sqrt(area) / (2 * np.pi * f_out) * 1e12


def tracking_spectrum(f, white, flicker, k_track, c, gain):
    """Phase noise (rad^2/Hz, single-sided) from the tracking OTA's output noise current A + B/f (A^2/Hz).

    The current integrates on c, vtrack moves the ring by k_track (Hz/V), and the closed loop, whose gain
    includes the tracking doublet, high-passes the phase.
    """
    f = np.asarray(f, dtype=float)
    if not (k_track > 0 and c > 0 and white > 0 and flicker >= 0):
        raise BlocksError(f"tracking noise needs a positive gain, capacitor and noise, got K_track {k_track}, "
                          f"C {c}, A {white} and B {flicker}")
    omega = 2 * np.pi * f
    return (white + flicker / f) * (2 * np.pi * k_track / (omega ** 2 * c)) ** 2 / np.abs(1 + gain) ** 2


# SPUR
def spur_dbc(fit, band, code, vctrl, i_up, i_dn, i_leak):
    """First reference sideband (dBc) from the pump's UP and DN currents, the overlap and the leakage.

    The fb edge is at zero and the reference edge at a, chosen so that the net charge over a cycle is zero.
    """
    period, overlap = model.T_REF, fit.pfd_overlap_s

    def pulses(a):
        end = max(a, 0.0) + overlap
        return [(a, end, i_up), (0.0, end, -i_dn)]

    def net(a):
        return sum(i * (t2 - t1) for t1, t2, i in pulses(a)) + i_leak * period

    limit = period / 4
    if net(-limit) * net(limit) > 0:
        raise BlocksError(f"no static phase within {limit * 1e12:.0f} ps balances the pump")
    a = brentq(net, -limit, limit, xtol=1e-16)
    omega = 2 * np.pi * model.FREF
    # the leakage is constant and has no component at the reference frequency
    first = sum(i * (np.exp(-1j * omega * t2) - np.exp(-1j * omega * t1)) / (-1j * omega)
                for t1, t2, i in pulses(a))
    current = 2 * abs(first) / period
    gain, vco, s = loop_terms(fit, band, code, vctrl, np.array([model.FREF]))
    ripple = current * abs(model.filter_impedance(fit, s) / (1 + gain))[0]
    index = fit.kvco(band, vctrl) * ripple / model.FREF
    return 20 * math.log10(index / 2), a


# ESTIMATE
def locked_point(fit):
    cal = model.calibrate(fit, RATIO)
    if cal.cal_fail:
        raise BlocksError(f"calibration at ratio {RATIO} fails at {fit.corner}")
    vctrl = fit.vctrl_for(cal.band, F_OUT)
    if vctrl is None:
        raise BlocksError(f"band {cal.band} does not reach {F_OUT / 1e9:.1f} GHz inside the window")
    return cal.band, cal.code, vctrl


# Starting levels for the pump's operating point, tried in turn. Newton's method at ff lands on no solution
# from some of them, with a different one failing for different codes, and a failed run prints no figure.
# After the first, every node but the driven ones starts at the levels that the first run's operating point
# with both sides off reached, when it reached one, because the bias then starts already running.
PUMP_DRIVEN = ("up", "upb", "dn", "dnb", "sense")
PUMP_NODESETS = (
    ".nodeset v(vdump)={vctrl_v} v(xcp.replica)={vctrl_v} v(vbpr)={vdd/2}",
    ".nodeset v(vdump)={vctrl_v} v(xcp.replica)={vctrl_v} v(vbpr)={vdd/2} v(vbn)={0.46*vdd} v(vbp)={0.53*vdd}",
    ".nodeset v(vdump)={vctrl_v} v(xcp.replica)={vctrl_v} v(vbpr)={vdd/2} v(vbn)={0.53*vdd} v(vbp)={0.48*vdd}",
)

def need(figures, name, what):
    value = figures.get(name)
    if value is None or not math.isfinite(value):
        raise BlocksError(f"{what} printed no {name}")
    return value


def runs(folder, header, netlist, vdd, band, code, vctrl):
    """The estimate's ngspice runs at the locked point, by name. The ring's returns its ISF and the noise at its
    bias points, because the second of its two runs takes those points from the first."""
    folder = Path(folder)
    period_guess = 1 / F_OUT
    kick_params = {"band": band, "vctrl_v": round(vctrl, 5), "kick_fc": KICK_FC, "kick_edge": KICK_EDGE,
                   "kick_start": KICK_START, "kick_period": KICK_CYCLES * period_guess, "kicks": KICKS,
                   "step_max": STEP_MAX}
    pump_params = {"code": code, "vctrl_v": round(vctrl, 5)}

    def job(deck, params, name):
        return lambda: Run(folder / f"noise_{name}", header, netlist, top=False).simulate(deck, params, name)

    def ring_job():
        Run(folder / "noise_isf", header, netlist, top=False).simulate("vco_isf.sp", kick_params, "isf")
        kicks = KICK_START + KICK_EDGE + np.arange(KICKS) * kick_params["kick_period"]
        phases, isf, period, data, rise = isf_from_waveforms(folder / "noise_isf" / "edges.txt", vdd / 2,
                                                             KICK_FC * 1e-15, kicks)
        points = bias_points(data, rise, kicks, period)
        ring_params = {"vctrl_v": round(vctrl, 5)}
        for k in range(POINTS):
            for name, values in points.items():
                ring_params[f"{name}_{k}"] = round(float(values[k]), 6)
        ring_run = folder / "noise_ring"
        Run(ring_run, header, netlist, top=False).simulate("noise_ring.sp", ring_params, "ring")
        fits = [white_and_flicker(*read_spectrum(ring_run / f"ring_noise_{k}")) for k in range(POINTS)]
        return {"phases": phases, "isf": isf, "white": np.array([w for w, _ in fits]),
                "flicker": np.array([b for _, b in fits])}

    def pump_job():
        failures, levels = [], None
        starts = [PUMP_NODESETS[0], None, *PUMP_NODESETS[1:]]
        for attempt, nodeset in enumerate(starts):
            if nodeset is None:
                if levels is None:
                    continue
                nodeset = nodeset_lines(levels, PUMP_DRIVEN)
            run = Run(folder / ("noise_pump" if attempt == 0 else f"noise_pump_{attempt}"), header, netlist,
                      top=False)
            (run.folder / "nodeset.spice").write_text(nodeset.rstrip("\n") + "\n")
            (run.folder / "pump_off.raw").unlink(missing_ok=True)
            try:
                return run.simulate("noise_cp.sp", pump_params, "pump"), run.folder
            except SimError as failure:
                failures.append(str(failure))
                levels = levels or read_levels(run.folder / "pump_off.raw")
        raise BlocksError("noise_cp found no operating point from any start: " + "; ".join(failures))

    return {"ring": ring_job,
            "pump": pump_job,
            "edges": job("noise_edges.sp", {}, "edges"),
            "refbuf": job("refbuf_edges.sp", {}, "refbuf"),
            "track": job("track_noise.sp", {}, "track")}


def estimate(folder, header, netlist, fit, vdd, workers=2, mismatch=MISMATCH_BUDGET):
    """Jitter by source and the reference spur at the fit's corner, as (figures, spectrum)."""
    started, cpu = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    band, code, vctrl = locked_point(fit)
    jobs = runs(folder, header, netlist, vdd, band, code, vctrl)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {key: pool.submit(run) for key, run in jobs.items()}
        try:
            results = {key: future.result() for key, future in futures.items()}
        except Exception:
            for future in futures.values():
                future.cancel()
            raise
    figures, spectrum = finish(folder, fit, (band, code, vctrl), results, mismatch)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["noise_cpu_s"] = after.ru_utime + after.ru_stime - cpu.ru_utime - cpu.ru_stime
    figures["noise_wall_s"] = time.time() - started
    return figures, spectrum


def finish(folder, fit, point, results, mismatch=MISMATCH_BUDGET):
    """Figures and spectrum from the runs at the locked point (band, code, vctrl)."""
    folder = Path(folder)
    band, code, vctrl = point
    if locked_point(fit) != point:
        raise BlocksError(f"the noise runs were made at {point}, but the fit locks at {locked_point(fit)}")
    phases, isf = results["ring"]["phases"], results["ring"]["isf"]
    points_white, points_flicker = results["ring"]["white"], results["ring"]["flicker"]

    f = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), 400)
    gain, vco, s = loop_terms(fit, band, code, vctrl, f)
    ring_white, ring_flicker = ring_coefficients(phases, isf, points_white, points_flicker)
    ring_free = ring_spectrum(f, ring_white, ring_flicker)
    grid = np.linspace(0, 1, 256, endpoint=False)
    h_grid = periodic(phases, isf, grid)

    # PUMP
    pump, pump_folder = results["pump"]
    i_up, i_dn = need(pump, "iup_ua", "noise_cp") * 1e-6, need(pump, "idn_ua", "noise_cp") * 1e-6
    for measured, fitted, side in ((i_up, fit.pump_up(code, vctrl), "UP"), (i_dn, fit.pump_dn(code, vctrl), "DN")):
        if not 0.7 < measured / fitted < 1.3:
            raise BlocksError(f"the noise bench's {side} current {measured * 1e6:.2f} uA is far from the "
                              f"fit's {fitted * 1e6:.2f} uA at code {code}")
    # UP and DN are taken as independent, so their densities add
    sides = [white_and_flicker(*read_spectrum(pump_folder / f"pump_noise_{side}.txt"))
             for side in ("up", "dn")]
    pump_white, pump_flicker = sum(w for w, _ in sides), sum(b for _, b in sides)
    duty = fit.pfd_overlap_s / model.T_REF
    pump_psd = duty * pump_white + duty ** 2 * pump_flicker / f
    to_output = np.abs(vco / (1 + gain)) ** 2
    impedance = model.filter_impedance(fit, s)

    # FILTER RESISTOR
    kelvin = fit.temp + 273.15
    divider = fit.c1_f / (fit.c1_f + fit.c2_f + s * fit.r_ohm * fit.c1_f * fit.c2_f)
    resistor_psd = 4 * BOLTZMANN * kelvin * fit.r_ohm * np.abs(divider) ** 2

    # EDGES
    edges = results["edges"]
    ratios = []
    for side in ("fall", "rise"):
        current = need(edges, f"i_{side}_ua", "noise_edges") * 1e-6
        if not current > 0:
            raise BlocksError(f"the refbuf {side} probe draws {current:.3g} A")
        white, _ = white_and_flicker(*read_spectrum(folder / "noise_edges" / f"edge_noise_{side}.txt"))
        ratios.append(white / (2 * current ** 2))
    refbuf_delay = need(results["refbuf"], "delay_rise_ps", "refbuf_edges") * 1e-12
    # jitter accrues along the gates, so each path's variance scales with its delay
    path = refbuf_delay + 2 * fit.pfd_delay_s + fit.divider_delay_s
    edge_variance = float(np.mean(ratios)) * path
    edge_time_psd = 2 * edge_variance / model.FREF

    # TRACKING PATH
    # K_track is scaled from the point where it was measured by the ring's own gain here, which is the same
    # point at ratio 8.
    if not model.tracking_frequency(fit) > 0:
        raise BlocksError(f"the fit at {fit.corner} carries no tracking path")
    need(results["track"], "i_out_na", "track_noise")
    track_white, track_flicker = white_and_flicker(*read_spectrum(folder / "noise_track" / "track_noise.txt"))
    k_track = fit.track_k_hz_per_v * fit.kvco(band, vctrl) / fit.track_kvco_hz_per_v

    spectrum = {
        "offset_hz": f,
        "ring_free": ring_free,
        "ring": ring_free / np.abs(1 + gain) ** 2,
        "pump": pump_psd * np.abs(impedance) ** 2 * to_output,
        "resistor": resistor_psd * to_output,
        "edges": (2 * np.pi * F_OUT) ** 2 * edge_time_psd * np.abs(gain / (1 + gain)) ** 2,
        "tracking": tracking_spectrum(f, track_white, track_flicker, k_track, fit.track_c_f, gain),
    }
    sources = ("ring", "pump", "resistor", "edges", "tracking")
    spectrum["total"] = sum(spectrum[name] for name in sources)

    # SPUR
    leak = need(pump, "leak_off_na", "noise_cp") * 1e-9
    spurs = {}
    icp = fit.pump(code, vctrl)
    for label, up, dn in (("nominal", fit.pump_up(code, vctrl), fit.pump_dn(code, vctrl)),
                          ("high", icp * (1 + mismatch / 2), icp * (1 - mismatch / 2)),
                          ("low", icp * (1 - mismatch / 2), icp * (1 + mismatch / 2))):
        spurs[label] = spur_dbc(fit, band, code, vctrl, up, dn, leak)

    figures = {f"jitter_{name}_ps": jitter_ps(f, spectrum[name]) for name in sources}
    figures["jitter_ps"] = jitter_ps(f, spectrum["total"])
    figures["ring_pn_1mhz_dbc"] = 10 * math.log10(float(np.interp(1e6, f, ring_free)) / 2)
    figures["isf_rms_mrad_per_fc"] = float(np.sqrt(np.mean(h_grid ** 2))) * 1e-15 * 1e3
    figures["isf_dc_mrad_per_fc"] = float(np.mean(h_grid)) * 1e-15 * 1e3
    figures["ring_flicker_corner_mhz"] = ring_flicker / ring_white / 1e6
    figures["pump_noise_pa"] = math.sqrt(pump_white) * 1e12
    figures["track_noise_fa"] = math.sqrt(track_white) * 1e15
    figures["spur_dbc"] = max(spurs["high"][0], spurs["low"][0])
    figures["spur_nominal_dbc"] = spurs["nominal"][0]
    figures["leak_off_na"] = leak * 1e9
    figures["noise_band"] = band
    figures["noise_code"] = code
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BlocksError(f"noise estimate gives {name} = {value}")
    spectrum["isf_phase"] = phases
    spectrum["isf_rad_per_c"] = isf
    return figures, spectrum


# PLOT
def plot(spectrum, path, corner, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = spectrum["offset_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, style in (("total", "k-"), ("ring", "C0-"), ("pump", "C1-"), ("resistor", "C2-"),
                        ("edges", "C3-"), ("tracking", "C4-"), ("ring_free", "C0:")):
        label = "ring, free running" if name == "ring_free" else name
        axes.semilogx(f, 10 * np.log10(spectrum[name] / 2), style, label=label, linewidth=1.2)
    axes.set_xlabel("offset from 3.2 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Model estimate from simulated sensitivities and device noise, {corner}", fontsize=9)
    axes.set_ylim(-200, -40)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.01, command, fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter and reference spur from a committed fit")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--fit", required=True)
    parser.add_argument("--dir", default="build/noise")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--plot")
    args = parser.parse_args(argv)
    try:
        if args.corner not in corners():
            raise BlocksError(f"unknown corner {args.corner!r}")
        fit = model.Fit.from_json(args.fit)
        if fit.corner != args.corner:
            raise BlocksError(f"{args.fit} is a fit at {fit.corner}, not {args.corner}")
        folder = Path(args.dir).resolve()
        header, netlist = write_corner(args.corner, folder)
        figures, spectrum = estimate(folder, header, netlist, fit, float(corners()[args.corner]["vdd"]),
                                     args.workers)
    except (SimError, BlocksError, model.ModelError) as failure:
        print(f"noise estimate failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        command = (f"python3 -m edeclk.noise --corner {args.corner} --fit {args.fit} --dir D "
                   f"--plot {args.plot}")
        plot(spectrum, args.plot, args.corner, command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
