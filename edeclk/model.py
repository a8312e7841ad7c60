import bisect
import copy
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from edeclk import measure, provenance

FREF = 400e6
T_REF = 1 / FREF
K_TRIM = 2450
CODE_MIN, CODE_MAX = 24, 125
# A code between the least and greatest for the pump bench. Calibration chose it at tt and ratio 8 before the
# ring had its tracking device, and chooses 49 since.
CODE_TYPICAL = 33
BANDS = 16
RATIOS = (4, 5, 6, 7, 8)

# LOGIC CYCLE COUNTS
# The slowest preset step at ss comes within 1% of its level in 32.4 reference cycles, so every gain count waits
# 36. The first band count waits 96, because vtrack must also come back within 2 mV of its reset level from
# either end of its usable range, about 215 ns at ss. The closing level gets 32, which leaves about 1% of a move
# across both gain steps at ss for the loop to take up.
RELOCK_WAIT = 96
SEARCH_WAIT, SEARCH_COUNT, SEARCH_STEPS = 8, 32, 5
GAIN_WAIT, GAIN_COUNT = 36, 256
TRIM_CYCLES = 16
PRESET_WAIT = 32
LOCK_WINDOWS, LOCK_WINDOW_CYCLES = 8, 16
TRACK_WINDOWS = 0               # lock windows from locked rising to track_en rising
LOCK_TIMEOUT = 2e-6
RESTART_RING_CYCLES = 3
WRITE_CYCLES = 3                # APB setup and access, then the registered restart request
SAMPLE_DELAY = 1.5              # the fb count is sampled on the falling edge and passes a second flip-flop
LOCK_TOLERANCE = 25e-12
# Relock is judged with the pump bench's static phase target left at the lock point, because an offset near
# LOCK_TOLERANCE stretches the tail without bound.
STATIC_OFFSET = 15e-12
WINDOW_MARGIN = 0.2
TRACK_RESET_TOLERANCE = 2e-3    # vtrack from its reset level at the first band count
# The onset's standing offset is judged on the phase error averaged over each lock window, from the onset to
# this many cycles after it. Where the OTA's output limit clips the ramp, as on the sinking side at ss, the offset
# stands on a plateau for up to about 2000 cycles before the ramp slows, and the run must pass that.
ONSET_CYCLES = 4800

SUBSTEPS = 32


class ModelError(ValueError):
    pass


class NotSettled(ModelError):
    """A closed loop whose phase error did not stay within the lock tolerance by the end of its run."""

    def __init__(self, message, bound_s, cal):
        super().__init__(message)
        self.bound_s = bound_s          # the relock is longer than this
        self.cal = cal


class StaleFit(ModelError):
    pass


class BandNotMeasured(ModelError):
    def __init__(self, band):
        super().__init__(f"band {band} was not measured")
        self.band = band


def preset_time_constant(settle_s, step_v, criterion_v):
    """Time constant of a preset step that took settle_s to come within criterion_v of its level."""
    if not (settle_s > 0 and step_v > criterion_v > 0):
        raise ModelError(f"a step of {step_v} V timed to {criterion_v} V in {settle_s} s gives no time constant")
    return settle_s / math.log(step_v / criterion_v)


# FITTED BLOCKS
@dataclass
class Fit:
    corner: str
    process: str
    vdd: float
    temp: float
    vctrl: list                 # tuning points, V
    freq_hz: list               # [band][point], ring frequency at ck0
    leg_up_a: list              # UP current of each binary leg, weight 1 to 64
    leg_dn_a: list
    r_ohm: float
    c1_f: float
    c2_f: float
    preset_level_v: float
    gain_step_up_v: float
    gain_step_dn_v: float
    preset_settle_s: float          # the slowest preset step's time to within preset_criterion_v of its level
    preset_step_v: float            # that step
    preset_criterion_v: float
    pfd_overlap_s: float
    pfd_delay_s: float
    divider_delay_s: float
    leg_levels_v: list = None       # vctrl of the leg runs, rising (none holds the legs at vdd/2)
    leg_up_levels_a: list = None    # [level][leg], the vdd/2 row repeating leg_up_a
    leg_dn_levels_a: list = None
    pfd_gain: float = 1.0           # net pulse width per unit of phase near zero
    pfd_gain_span_s: float = 10e-12  # phase either side of zero over which the gain was measured
    sources: dict = None            # hashes of the circuits and benches that the fit was made from
    generated_by: str = ""
    extra: dict = field(default_factory=dict)
    # TRACKING PATH, left out of the loop while track_gm_s is zero
    track_gm_s: float = 0.0         # OTA transconductance at vdd/2
    track_c_f: float = 0.0          # from the integration slope
    track_k_hz_per_v: float = 0.0   # ring gain from vtrack, ratio-8 band at its lock point
    track_kvco_hz_per_v: float = 0.0  # ring gain from vctrl at the same point and step
    track_vtrack_low_v: float = 0.0   # usable vtrack, where the OTA's output current has fallen to half
    track_vtrack_high_v: float = 0.0
    track_offset_v: float = 0.0     # vctrl less vdd/2 where the net current onto C is zero
    # The OTA's output limit and the reset. A zero limit leaves the current unbounded, a zero reset time makes
    # the reset instant, and a zero reset offset puts the reset level at vdd/2.
    track_source_max_a: float = 0.0   # greatest current onto C over the DC sweep of vctrl
    track_sink_max_a: float = 0.0     # greatest current off C, as a positive number
    track_reset_tau_s: float = 0.0
    track_reset_offset_v: float = 0.0  # reset level less vdd/2

    def __post_init__(self):
        self.check()
        points = np.asarray(self.vctrl, dtype=float)
        self._curves = [None if row is None else PchipInterpolator(points, np.asarray(row, dtype=float))
                        for row in self.freq_hz]
        self._slopes = [None if curve is None else curve.derivative() for curve in self._curves]
        self._knots = [float(v) for v in points]
        self._pieces = [None if curve is None else _pieces(curve) for curve in self._curves]
        self._slope_pieces = [None if slope is None else _pieces(slope) for slope in self._slopes]

    def check(self):
        points = np.asarray(self.vctrl, dtype=float)
        if points.ndim != 1 or len(points) < 5 or np.any(np.diff(points) <= 0):
            raise ModelError(f"{self.corner}: need at least 5 rising vctrl points, got {self.vctrl}")
        # a band left out (None) is one the loop bench's search never asked for
        if not isinstance(self.freq_hz, list) or len(self.freq_hz) != BANDS:
            raise ModelError(f"{self.corner}: frequency table needs {BANDS} bands")
        rows = [row for row in self.freq_hz if row is not None]
        table = np.asarray(rows, dtype=float).reshape(len(rows), -1) if rows else np.zeros((0, len(points)))
        if table.shape != (len(rows), len(points)):
            raise ModelError(f"{self.corner}: frequency table has shape {table.shape}, "
                             f"expected {len(points)} points a band")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ModelError(f"{self.corner}: frequency table holds a non-positive or non-finite value")
        if np.any(np.diff(table, axis=1) <= 0):
            raise ModelError(f"{self.corner}: a band's frequency does not rise with vctrl")
        legs = np.asarray([self.leg_up_a, self.leg_dn_a], dtype=float)
        if legs.shape != (2, 7) or not np.all(np.isfinite(legs)) or np.any(legs <= 0):
            raise ModelError(f"{self.corner}: need seven positive UP and DN leg currents")
        if self.leg_levels_v is not None:
            levels = np.asarray(self.leg_levels_v, dtype=float)
            rows = np.asarray([self.leg_up_levels_a, self.leg_dn_levels_a], dtype=float)
            if levels.ndim != 1 or len(levels) < 2 or np.any(np.diff(levels) <= 0):
                raise ModelError(f"{self.corner}: leg levels {self.leg_levels_v} do not rise")
            if rows.shape != (2, len(levels), 7) or not np.all(np.isfinite(rows)) or np.any(rows <= 0):
                raise ModelError(f"{self.corner}: need seven positive UP and DN leg currents at each leg level")
            if not any(np.array_equal(rows[:, k], legs) for k in range(len(levels))):
                raise ModelError(f"{self.corner}: no leg level repeats the vdd/2 leg currents")
        scalars = ("vdd", "r_ohm", "c1_f", "c2_f", "preset_level_v", "gain_step_up_v", "preset_settle_s",
                   "preset_step_v", "preset_criterion_v", "pfd_overlap_s", "pfd_delay_s", "divider_delay_s",
                   "pfd_gain", "pfd_gain_span_s")
        for name in scalars:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ModelError(f"{self.corner}: {name} = {value!r} is not a non-negative number")
        if not (self.preset_settle_s > 0 and self.preset_step_v > self.preset_criterion_v > 0):
            raise ModelError(f"{self.corner}: preset settling of {self.preset_settle_s} s from a step of "
                             f"{self.preset_step_v} V to {self.preset_criterion_v} V gives no time constant")
        if not self.pfd_gain > 0:
            raise ModelError(f"{self.corner}: PFD gain {self.pfd_gain} is not positive")
        if not self.gain_step_dn_v < 0 < self.gain_step_up_v:
            raise ModelError(f"{self.corner}: gain steps {self.gain_step_dn_v}, {self.gain_step_up_v} "
                             "must straddle the preset level")
        self.check_tracking()

    def check_tracking(self):
        names = ("track_gm_s", "track_c_f", "track_k_hz_per_v", "track_kvco_hz_per_v", "track_vtrack_low_v",
                 "track_vtrack_high_v", "track_offset_v", "track_source_max_a", "track_sink_max_a",
                 "track_reset_tau_s", "track_reset_offset_v")
        for name in names:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{self.corner}: {name} = {value!r} is not a number")
        if self.track_gm_s == 0 and not any(getattr(self, name) for name in names):
            return
        if not (self.track_gm_s > 0 and self.track_c_f > 0 and self.track_k_hz_per_v > 0
                and self.track_kvco_hz_per_v > 0):
            raise ModelError(f"{self.corner}: a tracking path needs a positive gm, capacitor, K_track and KVCO")
        if not 0 <= self.track_vtrack_low_v < self.track_vtrack_high_v <= self.vdd:
            raise ModelError(f"{self.corner}: usable vtrack {self.track_vtrack_low_v} to "
                             f"{self.track_vtrack_high_v} V is not inside the supply")
        limits = (self.track_source_max_a, self.track_sink_max_a)
        if any(limit < 0 for limit in limits) or (0 in limits and any(limits)):
            raise ModelError(f"{self.corner}: the OTA's output limit {limits} A needs both sides positive, "
                             "or neither given")
        if self.track_reset_tau_s < 0:
            raise ModelError(f"{self.corner}: tracking reset time {self.track_reset_tau_s} s is negative")
        reset = self.vdd / 2 + self.track_reset_offset_v
        if not self.track_vtrack_low_v < reset < self.track_vtrack_high_v:
            raise ModelError(f"{self.corner}: the reset level {reset} V lies outside the usable vtrack "
                             f"{self.track_vtrack_low_v} to {self.track_vtrack_high_v} V")

    # TRACKING
    def track_current(self, vctrl):
        """The OTA's net current onto C (A) with vctrl at its input, within the output limit."""
        current = self.track_gm_s * (vctrl - self.vdd / 2 - self.track_offset_v)
        if self.track_source_max_a > 0:
            current = min(max(current, -self.track_sink_max_a), self.track_source_max_a)
        return current

    @property
    def track_span_v(self):
        """vtrack's reach (V) down and up from its reset level."""
        reset = self.vdd / 2 + self.track_reset_offset_v
        return self.track_vtrack_low_v - reset, self.track_vtrack_high_v - reset

    # PRESET
    @property
    def preset_tau_s(self):
        return preset_time_constant(self.preset_settle_s, self.preset_step_v, self.preset_criterion_v)

    # RING
    @property
    def window(self):
        return WINDOW_MARGIN, self.vdd - WINDOW_MARGIN

    def freq(self, band, vctrl):
        # PCHIP inside the table, straight lines with the end slopes outside it
        curve, slope = self._curves[band], self._slopes[band]
        if curve is None:
            raise BandNotMeasured(band)
        low, high = self.vctrl[0], self.vctrl[-1]
        if isinstance(vctrl, float) and low <= vctrl <= high:
            return max(_piece_value(self._knots, self._pieces[band], float(vctrl)), 1e6)
        if np.ndim(vctrl) == 0 and low <= vctrl <= high:
            return max(float(curve(vctrl)), 1e6)
        v = np.asarray(vctrl, dtype=float)
        inside = curve(np.clip(v, low, high))
        below = curve(low) + slope(low) * (v - low)
        above = curve(high) + slope(high) * (v - high)
        f = np.where(v < low, below, np.where(v > high, above, inside))
        return np.maximum(f, 1e6) if f.ndim else float(max(f, 1e6))

    def kvco(self, band, vctrl):
        if self._slopes[band] is None:
            raise BandNotMeasured(band)
        if isinstance(vctrl, float) and not math.isnan(vctrl):
            v = min(max(float(vctrl), self._knots[0]), self._knots[-1])
            return _piece_value(self._knots, self._slope_pieces[band], v)
        v = np.clip(vctrl, self.vctrl[0], self.vctrl[-1])
        return float(self._slopes[band](v))

    def vctrl_for(self, band, f):
        """Control voltage at which the band runs at f, or None outside the window."""
        low, high = self.window
        if not self.freq(band, low) <= f <= self.freq(band, high):
            return None
        return brentq(lambda v: self.freq(band, v) - f, low, high, xtol=1e-7)

    # PUMP
    # Between the leg levels the current follows straight lines, and beyond them it holds the end value.
    def pump_up(self, code, vctrl=None):
        return self._pump(self.leg_up_a, self.leg_up_levels_a, code, vctrl)

    def pump_dn(self, code, vctrl=None):
        return self._pump(self.leg_dn_a, self.leg_dn_levels_a, code, vctrl)

    def pump(self, code, vctrl=None):
        return 0.5 * (self.pump_up(code, vctrl) + self.pump_dn(code, vctrl))

    def _pump(self, legs, levels, code, vctrl):
        if vctrl is None or self.leg_levels_v is None:
            return float(sum(i for k, i in enumerate(legs) if (code >> k) & 1))
        totals = [sum(i for k, i in enumerate(row) if (code >> k) & 1) for row in levels]
        return float(np.interp(vctrl, self.leg_levels_v, totals))

    # PFD
    def pfd_excess(self, phase_s):
        """Net pulse width beyond the phase itself. The gain holds over its measured span and no further."""
        span = self.pfd_gain_span_s
        return (self.pfd_gain - 1) * min(max(phase_s, -span), span)

    def pfd_net(self, phase_s):
        return phase_s + self.pfd_excess(phase_s)

    # FILE
    def to_json(self, path):
        # written whole or not at all, since make fits takes a fit's presence as its run's success
        path = Path(path)
        partial = path.with_name(path.name + ".partial")
        partial.write_text(json.dumps(asdict(self), indent=1) + "\n")
        partial.replace(path)

    @classmethod
    def from_json(cls, path, root=provenance.ROOT):
        """The fit in path, which must have been made from the circuits and benches now under root."""
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as failure:
            raise ModelError(f"cannot read fit {path}: {failure}")
        if not isinstance(data, dict):
            raise ModelError(f"{path}: fit is not a JSON object")
        problems = provenance.stale(data.get("sources"), root)
        if problems:
            raise StaleFit(f"{path} is stale: {'; '.join(problems)}. Make it again (`make fits` for the fits "
                           "in tests/cases)")
        names = set(cls.__dataclass_fields__)
        missing = sorted(names - set(data) - {"extra", "generated_by"} - set(TRACK_FIELDS))
        unknown = sorted(set(data) - names)
        if missing or unknown:
            raise ModelError(f"{path}: missing fields {missing}, unknown fields {unknown}")
        if not data.get("generated_by"):
            raise ModelError(f"{path}: fit does not say what generated it")
        return cls(**data)


# SCALAR CURVES
# The plant asks for one frequency at a time about a million times a run, where scipy's call costs ten times the
# sum itself. These give the same sums in the same order as scipy's piecewise polynomial, so the same doubles.
def _pieces(curve):
    return [[float(value) for value in column] for column in np.asarray(curve.c).T]


def _piece_value(knots, pieces, v):
    k = min(max(bisect.bisect_right(knots, v) - 1, 0), len(pieces) - 1)
    s = v - knots[k]
    total, power = 0.0, 1.0
    for coefficient in reversed(pieces[k]):
        total = total + coefficient * power
        power *= s
    return total


def _line(levels, values, v):
    # numpy's interp for one point, with the same sums, holding the end values outside the levels
    v = float(v)
    if math.isnan(v):
        return v
    if v < levels[0]:
        return float(values[0])
    if v >= levels[-1]:
        return float(values[-1])
    k = bisect.bisect_right(levels, v) - 1
    if levels[k] == v:
        return float(values[k])
    slope = (values[k + 1] - values[k]) / (levels[k + 1] - levels[k])
    return float(slope * (v - levels[k]) + values[k])


TRACK_FIELDS = tuple(name for name in Fit.__dataclass_fields__ if name.startswith("track_"))


# LOOP RESPONSE
def filter_impedance(fit, s):
    c_total = fit.c1_f + fit.c2_f
    tau_zero = fit.r_ohm * fit.c1_f
    tau_pole = fit.r_ohm * fit.c1_f * fit.c2_f / c_total
    return (1 + s * tau_zero) / (s * c_total * (1 + s * tau_pole))


def loop_delay(fit):
    return fit.pfd_delay_s + fit.divider_delay_s


def tracking_frequency(fit):
    """Unity-gain angular frequency of the tracking loop, w_t = gm K_track / (C KVCO) in rad/s, 0 without it."""
    # K_track / KVCO is taken as the same in every band, because the tracking and control devices are of one
    # kind and share each stage's tail.
    if fit.track_gm_s <= 0:
        return 0.0
    return fit.track_gm_s * fit.track_k_hz_per_v / (fit.track_c_f * fit.track_kvco_hz_per_v)


def open_loop(fit, ratio, band, code, vctrl, f, tracking=True):
    """Loop gain at frequency f (Hz) about the lock point vctrl.

    The pump's mean current is Icp times the PFD's net pulse per unit of phase times the phase error over 2 pi.
    Once locked, the tracking path integrates vctrl's offset onto vtrack, so the ring's gain becomes
    KVCO (1 + w_t / s). tracking=False leaves that doublet out, as while track_en is low.
    """
    return loop_gain(fit, ratio, fit.pump(code, vctrl), fit.kvco(band, vctrl), f, tracking)


def loop_gain(fit, ratio, icp, kvco, f, tracking=True):
    """Loop gain at frequency f (Hz) with a pump current icp (A) and a ring gain kvco (Hz/V)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = icp * fit.pfd_gain * kvco * filter_impedance(fit, s) / (ratio * s)
    if tracking:
        gain = gain * (1 + tracking_frequency(fit) / s)
    sampling = np.exp(-s * T_REF / 2)
    return gain * sampling * np.exp(-s * loop_delay(fit))


def unity_gain(fit, ratio, band, code, vctrl, tracking=True):
    """Unity-gain frequency (Hz) and phase margin (degrees)."""
    return response(fit, ratio, fit.pump(code, vctrl), fit.kvco(band, vctrl), tracking)


def response(fit, ratio, icp, kvco, tracking=True):
    """Unity-gain frequency (Hz) and phase margin (degrees) with the fit's filter, PFD, delays and tracking path."""
    magnitude = lambda f: np.log(abs(loop_gain(fit, ratio, icp, kvco, f, tracking)))
    low, high = 1e3, FREF / 2
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise ModelError(f"loop gain does not cross unity between {low:.0f} and {high:.0f} Hz")
    fc = brentq(magnitude, low, high, xtol=1.0)
    # the margin is the phase of -L, which starts near zero at low frequency and needs no branch choice
    grid = np.linspace(0, fc, 2001)[1:]
    margin = np.unwrap(np.angle(-loop_gain(fit, ratio, icp, kvco, grid, tracking)))
    return fc, float(np.degrees(margin[-1]))


def loop_gain_terms(fit, ratio, band, code, vctrl):
    """Open-loop polynomials in s, highest power first, delays left out: L = gain / (s loop)."""
    c_total = fit.c1_f + fit.c2_f
    tau_pole = fit.r_ohm * fit.c1_f * fit.c2_f / c_total
    k = fit.pump(code, vctrl) * fit.pfd_gain * fit.kvco(band, vctrl)
    return np.array([k * fit.r_ohm * fit.c1_f, k]), np.array([ratio * c_total * tau_pole, ratio * c_total, 0.0])


def characteristic(fit, ratio, band, code, vctrl, tracking=False):
    """Closed loop's characteristic polynomial, highest power first, delays left out.

    ratio s^2 Ctot (1 + s tau_pole) + Icp Kvco (1 + s R C1) = 0. With the tracking path every term of the loop
    gains a factor s and the gain's terms a factor (s + w_t).
    """
    gain, loop = loop_gain_terms(fit, ratio, band, code, vctrl)
    loop = np.append(loop, 0.0)
    if not tracking:
        return np.polyadd(loop, gain)
    return np.polyadd(np.append(loop, 0.0), np.polymul(gain, [1.0, tracking_frequency(fit)]))


def closed_loop_poles(fit, ratio, band, code, vctrl, tracking=False):
    return np.roots(characteristic(fit, ratio, band, code, vctrl, tracking))


def tracking_tail(fit, ratio, band, code, vctrl):
    """Share of a phase step left in the slow tail that the tracking doublet adds, and its time constant (s).

    The phase error after a step is 1 - H, and the tail is its residue at the closed-loop pole near w_t, delays
    left out. (0, 0) without a tracking path.
    """
    w_t = tracking_frequency(fit)
    if w_t <= 0:
        return 0.0, 0.0
    gain, _ = loop_gain_terms(fit, ratio, band, code, vctrl)
    denominator = characteristic(fit, ratio, band, code, vctrl, True)
    poles = np.roots(denominator)
    slow = poles[np.argmin(np.abs(poles))]
    if not slow.real < 0:
        raise ModelError(f"the tracking doublet leaves a closed-loop pole at {slow:.4g} rad/s")
    numerator = np.polymul(gain, [1.0, w_t])
    # the step's error 1 - H = (D - N) / D over s has residue (D - N) / (s D') at the slow pole
    residue = np.polyval(np.polysub(denominator, numerator), slow) / (slow * np.polyval(np.polyder(denominator), slow))
    return float(abs(residue)), float(-1 / slow.real)


def slow_pole(fit, ratio, band, code, vctrl):
    """Time constant (s) of the slowest closed-loop pole, from its real part."""
    # The slowest root lies just above the filter zero 1 / (R C1), about 64 ns against the zero's 83 ns in the
    # typical fit, and a phase step's error ends on it. Where R C1 is small and the gain high (ff) it pairs with
    # the next root into a complex pair.
    poles = closed_loop_poles(fit, ratio, band, code, vctrl)
    return float(1 / np.min(np.abs(poles.real)))


# CALIBRATION
def count(fit, ratio, band, vctrl, cycles, freq_scale=1.0):
    return int(np.floor(cycles * fit.freq(band, vctrl) * freq_scale / (ratio * FREF)))


def band_search(fit, ratio, search_error=0):
    """Band, and whether the search failed. Band 0 is the fastest."""
    mid = fit.preset_level_v
    target = SEARCH_COUNT
    counts = {}

    def counted(band):
        if band not in counts:
            counts[band] = count(fit, ratio, band, mid, SEARCH_COUNT) + search_error
        return counts[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if counted(band | bit) >= target:
            band |= bit
    if band == 0 and counted(0) < target:
        return 0, True
    if band == 15:
        return 15, counted(15) > target
    # the neighbour replaces the band only when strictly nearer the target
    if abs(counted(band + 1) - target) < abs(counted(band) - target):
        band += 1
    return band, False


def searchable_bands(fit, ratio):
    """Every band that band search can end at with its counts one off either way."""
    bands = set()
    for error in (-1, 0, 1):
        band, failed = band_search(fit, ratio, error)
        if not failed:
            bands.add(band)
    return sorted(bands)


@dataclass
class Calibration:
    band: int
    counts: tuple
    delta: int
    code: int
    preset_level_v: float
    cal_fail: bool


def calibrate(fit, ratio, count_error=(0, 0), search_error=0, band=None):
    """Band search (unless a band is given), gain counts, trim and the closing level."""
    if band is None:
        band, failed = band_search(fit, ratio, search_error)
    else:
        failed = False
    levels = (fit.preset_level_v + fit.gain_step_dn_v, fit.preset_level_v, fit.preset_level_v + fit.gain_step_up_v)
    low = count(fit, ratio, band, levels[0], GAIN_COUNT) + count_error[0]
    high = count(fit, ratio, band, levels[2], GAIN_COUNT) + count_error[1]
    delta = high - low
    code = int(math.floor(K_TRIM / delta + 0.5)) if delta > 0 else 0
    failed = failed or delta <= 0 or not CODE_MIN <= code <= CODE_MAX

    # The middle level is judged by the band search's 32-cycle count scaled to 256 cycles. Ties go to
    # the middle, then to the lower level.
    middle = count(fit, ratio, band, fit.preset_level_v, SEARCH_COUNT) + search_error
    middle *= GAIN_COUNT // SEARCH_COUNT
    choices = [(abs(middle - GAIN_COUNT), levels[1]), (abs(low - GAIN_COUNT), levels[0]),
               (abs(high - GAIN_COUNT), levels[2])]
    level = min(choices, key=lambda choice: choice[0])[1]
    return Calibration(band, (low, high), delta, code, level, failed)


# PLANT
class Plant:
    """Ring, divider, pump and filter, advanced one reference period at a time."""

    def __init__(self, fit, ratio, freq_scale=1.0, gain_scale=1.0, offset_a=0.0):
        self.fit = fit
        self.ratio = ratio
        self.freq_scale = freq_scale
        self.gain_scale = gain_scale
        self.offset_a = offset_a        # steady current into the filter while the loop is closed
        self.vctrl = fit.preset_level_v
        self.vzero = fit.preset_level_v
        self.ring_cycles = 0.0          # ring cycles since the last divider output
        self.divider_target = None      # None while restart holds the divider
        self.up = self.dn = False
        self.pfd_en = False             # the pin as written on the last reference edge
        self.compared = False           # pfd_en high across the last reference edge
        self.reset_at = None
        self.first_edge_at = None       # the PFD's leading edge while it waits for the other
        self.switch = None              # (time, output, level) of one PFD output moved off its edge
        self.pump_totals = {}           # code: leg levels and the code's UP and DN current at each
        self.pending = []               # fb edges already timed, absolute seconds
        self.fired = []
        self.time = 0.0
        self.tau_preset = fit.preset_tau_s
        self.track_en = False           # the pin as written on the last reference edge
        self.vtrack_v = 0.0             # vtrack less its reset level

    def copy(self):
        """A plant in the same state that runs on apart from this one."""
        twin = copy.copy(self)
        twin.pending, twin.fired = list(self.pending), list(self.fired)
        return twin

    def ring_frequency(self, band, vctrl, vtrack_v=None):
        # The tracking device's gain is K_track / KVCO times the band's KVCO at vctrl, as in the loop response.
        fit = self.fit
        mid = fit.vdd / 2
        level = mid + self.gain_scale * (vctrl - mid)
        f = fit.freq(band, level)
        vtrack_v = self.vtrack_v if vtrack_v is None else vtrack_v
        if vtrack_v and fit.track_gm_s > 0:
            share = fit.track_k_hz_per_v / fit.track_kvco_hz_per_v
            f = max(f + share * fit.kvco(band, level) * self.gain_scale * vtrack_v, 1e6)
        return f * self.freq_scale

    # TRACKING
    def _track(self, h):
        """vtrack_v after h from now, integrating from vctrl now while track_en is high, decaying while low."""
        fit = self.fit
        if fit.track_gm_s <= 0:
            return 0.0
        if not self.track_en:
            tau = fit.track_reset_tau_s
            return 0.0 if tau <= 0 else self.vtrack_v * math.exp(-h / tau)
        low, high = fit.track_span_v
        return min(max(self.vtrack_v + fit.track_current(self.vctrl) * h / fit.track_c_f, low), high)

    # FILTER
    def _filter(self, charge_current, h):
        # C2 takes the pump current, C1 sits behind R. Total charge integrates, and the difference
        # between the two node voltages decays with R C1 C2 / (C1 + C2).
        fit = self.fit
        c_total = fit.c1_f + fit.c2_f
        tau = fit.r_ohm * fit.c1_f * fit.c2_f / c_total
        charge = fit.c1_f * self.vzero + fit.c2_f * self.vctrl + charge_current * h
        decay = math.exp(-h / tau)
        difference = (self.vctrl - self.vzero) * decay + charge_current * tau / fit.c2_f * (1 - decay)
        return (charge + fit.c1_f * difference) / c_total, (charge - fit.c2_f * difference) / c_total

    def _pump(self, code):
        if code not in self.pump_totals:
            fit = self.fit
            levels = fit.leg_levels_v or [fit.vdd / 2]
            self.pump_totals[code] = (levels, [fit.pump_up(code, v) for v in levels],
                                      [fit.pump_dn(code, v) for v in levels])
        levels, up, dn = self.pump_totals[code]
        return _line(levels, up, self.vctrl), _line(levels, dn, self.vctrl)

    def _switch_due(self):
        if self.switch is not None and self.time >= self.switch[0] - 1e-18:
            setattr(self, self.switch[1], self.switch[2])
            self.switch = None

    def _advance(self, band, code, h, closed):
        """Advance by h, or to the next PFD output switch, with the pump state held; returns the absolute time
        of any divider output."""
        current = 0.0
        if not closed:
            self.switch = None
        else:
            self._switch_due()
            if self.switch is not None:
                h = min(h, max(self.switch[0] - self.time, 0.0))
            up, dn = self._pump(code)
            current = self.up * up - self.dn * dn + self.offset_a
        start = self.ring_frequency(band, self.vctrl)
        vctrl_half, _ = self._filter(current, h / 2)
        vctrl_end, vzero_end = self._filter(current, h)
        vtrack_half, vtrack_end = self._track(h / 2), self._track(h)
        middle = self.ring_frequency(band, vctrl_half, vtrack_half)
        end = self.ring_frequency(band, vctrl_end, vtrack_end)
        gained = h * (start + 4 * middle + end) / 6
        if self.divider_target is not None and self.ring_cycles + gained >= self.divider_target:
            # crossing time from a frequency that moves linearly over the step
            need = self.divider_target - self.ring_cycles
            slope = (end - start) / h
            if abs(slope) * h < 1e-6 * start:
                dt = need / start
            else:
                dt = (-start + math.sqrt(max(start * start + 2 * slope * need, 0.0))) / slope
            dt = min(max(dt, 0.0), h)
            self.vtrack_v = self._track(dt)
            self.vctrl, self.vzero = self._filter(current, dt)
            self.ring_cycles = 0.0
            self.divider_target = self.ratio
            self.time += dt
            self._switch_due()
            return self.time
        self.vctrl, self.vzero = vctrl_end, vzero_end
        self.vtrack_v = vtrack_end
        self.ring_cycles += gained
        self.time += h
        self._switch_due()
        return None

    def _pfd_edge(self, which):
        if self.reset_at is not None:
            return
        if not (self.up or self.dn):
            self.first_edge_at = self.time
        leading, lagging = ("dn", "up") if which == "ref" else ("up", "dn")
        setattr(self, lagging, True)
        if not (self.up and self.dn):
            return

        # The net pulse follows the PFD's gain: the lagging output rises late where the gain exceeds one, and
        # the leading output falls early where it is below. An output already on when the plant was set up
        # is taken as older than the gain's span.
        overlap = self.fit.pfd_overlap_s
        lag = math.inf if self.first_edge_at is None else self.time - self.first_edge_at
        excess = self.fit.pfd_excess(lag)
        self.first_edge_at = None
        if excess > 0:
            setattr(self, lagging, False)
            self.switch = (self.time + excess, lagging, True)
            self.reset_at = self.time + excess + overlap
        else:
            if excess < 0:
                self.switch = (self.time + max(overlap + excess, 0.0), leading, False)
            self.reset_at = self.time + overlap

    def cycle(self, band, code, preset, gain_up, gain_dn, pfd_en, restart, ratio, track_en=False):
        """One reference period from a reference rising edge; fb rising edges in seconds from its start.

        The pins are those the logic writes on this edge. They take effect just after it, so the PFD
        compares this edge only if pfd_en was already high, and a divider released here counts from it.
        """
        start = self.time
        end = start + T_REF
        self.track_en = bool(track_en)
        self.compared = self.pfd_en and bool(pfd_en)
        self.pfd_en = bool(pfd_en)
        closed = self.pfd_en and not preset
        if not self.pfd_en:
            self.up = self.dn = False
            self.reset_at = None

        # DIVIDER CONTROL
        self.ratio = ratio
        if restart:
            self.divider_target = None
            self.ring_cycles = 0.0
            self.pending = []
        elif self.divider_target is None:
            # released on this reference edge, first output after three ring cycles
            self.divider_target = RESTART_RING_CYCLES
            self.ring_cycles = 0.0

        # PRESET
        if preset:
            level = self.fit.preset_level_v
            if gain_up:
                level += self.fit.gain_step_up_v
            elif gain_dn:
                level += self.fit.gain_step_dn_v
            settle = 1 - math.exp(-T_REF / self.tau_preset)
            self.vctrl += (level - self.vctrl) * settle
            self.vzero += (level - self.vzero) * settle

        if self.compared:
            self._pfd_edge("ref")

        # PERIOD
        # with the pump off and both filter nodes equal, vctrl stays put, so the period is one step
        quiet = not closed and (preset or abs(self.vctrl - self.vzero) < 1e-9)
        step = T_REF if quiet else T_REF / SUBSTEPS
        while self.time < end - 1e-18:
            h = min(step, end - self.time)
            if self.reset_at is not None:
                h = min(h, max(self.reset_at - self.time, 0.0))
            if self.pending:
                h = min(h, max(self.pending[0] - self.time, 0.0))
            held = (self.vctrl, self.vzero)
            edge = self._advance(band, code, h, closed)
            if preset:
                self.vctrl, self.vzero = held
            if edge is not None:
                self.pending.append(edge + self.fit.divider_delay_s)
            if self.reset_at is not None and self.time >= self.reset_at - 1e-18:
                self.up = self.dn = False
                self.reset_at = None
            while self.pending and self.pending[0] <= self.time + 1e-18:
                self.fired.append(self.pending.pop(0))
                if self.pfd_en:
                    self._pfd_edge("fb")
        self.time = end
        # an edge within the loop's 1e-18 s tolerance past the end belongs to the next period
        edges = sorted(t - start for t in self.fired if t < end)
        self.fired = [t for t in self.fired if t >= end]
        return [min(max(t, 0.0), np.nextafter(T_REF, 0)) for t in edges]


# CLOSED LOOP
def offset_current(fit, code, offset_s, vctrl=None):
    """Steady current into the filter that moves the lock point to offset_s (positive when fb lags), with the
    pump at vctrl (its vdd/2 current when None)."""
    # at the lock point UP is on for the overlap plus the net pulse of a lag, and DN for the overlap plus that of
    # a lead
    overlap, net = fit.pfd_overlap_s, fit.pfd_net(offset_s)
    charge = (fit.pump_up(code, vctrl) * (overlap + max(net, 0.0))
              - fit.pump_dn(code, vctrl) * (overlap + max(-net, 0.0)))
    return -charge / T_REF


def closed_loop(fit, ratio, band, code, vctrl0, vzero0, phase0_s, cycles, freq_scale=1.0, offset_s=None):
    """Phase error at the PFD (s, positive when fb lags) and vctrl at each reference edge after closing.

    The loop starts with its first fb edge phase0_s after the first reference edge. With offset_s given, a
    steady current into the filter moves the lock point there from where the fitted legs leave it.
    """
    offset = 0.0 if offset_s is None else offset_current(fit, code, offset_s,
                                                         fit.vctrl_for(band, ratio * FREF / freq_scale))
    plant = Plant(fit, ratio, freq_scale=freq_scale, offset_a=offset)
    plant.vctrl, plant.vzero = vctrl0, vzero0
    plant.pfd_en = True             # out of reset before the first reference edge
    frequency = plant.ring_frequency(band, vctrl0)
    crossing = phase0_s - fit.divider_delay_s
    plant.divider_target = ratio
    if crossing >= 0:
        plant.ring_cycles = ratio - crossing * frequency
    else:
        plant.ring_cycles = -crossing * frequency
        if phase0_s >= 0:
            plant.pending.append(phase0_s)
        else:
            # fb came first, so DN is already on at the first reference edge
            plant.dn = True
            plant.fired.append(phase0_s)
    if plant.ring_cycles < 0 or plant.ring_cycles > ratio:
        raise ModelError(f"phase0 of {phase0_s * 1e12:.0f} ps exceeds one divider period")
    return run_closed(plant, band, code, cycles)


def run_edges(plant, band, code, cycles, track_en=False, copies=None):
    """Reference edges, every fb edge and vctrl at each reference edge, over cycles closed periods.

    copies, when given, collects a copy of the plant at each reference edge before the logic writes its pins.
    """
    ref_edges, fb_edges, vctrl = [], [], []
    carried = list(plant.fired)
    plant.fired = []
    for k in range(cycles):
        if copies is not None:
            copies.append(plant.copy())
        ref_edges.append(plant.time)
        vctrl.append(plant.vctrl)
        start = plant.time
        fb_edges += [start + t for t in plant.cycle(band, code, False, False, False, True, False, plant.ratio,
                                                    track_en)]
    return ref_edges, np.array(sorted(carried + fb_edges)), vctrl


def onset_run(plant, band, code, cycles, after=0):
    """Closed periods with track_en raised as the logic raises it, and the edge on which it rises.

    Returns the reference and fb edges over cycles periods, or up to after periods past the onset if that is
    later, the onset's reference edge (None when locked does not rise in time), and the plant at the onset with
    track_en still low, from which the loop may run on without tracking.
    """
    # The lock detector is causal, so the run without tracking gives the edge, and the copy taken there runs on.
    copies = []
    ref_edges, fb_edges, _ = run_edges(plant, band, code, cycles, copies=copies)
    rise = lock_rise(fb_edges - ref_edges[0], cycles)
    onset = None if rise is None else rise + TRACK_WINDOWS * LOCK_WINDOW_CYCLES
    if onset is None or onset >= cycles:
        return np.asarray(ref_edges), fb_edges, None, None
    untracked = copies[onset]
    tracked = untracked.copy()
    before = fb_edges[fb_edges < tracked.time]
    more, later, _ = run_edges(tracked, band, code, max(cycles, onset + after) - onset, track_en=True)
    return np.asarray(ref_edges[:onset] + more), np.sort(np.concatenate([before, later])), onset, untracked


def lock_lost(fb_edges, rise, cycles):
    """First reference edge after locked rose on rise whose window misses the count, or None by edge cycles."""
    edges = np.sort(np.asarray(fb_edges, dtype=float))
    seen = lambda k: int(np.searchsorted(edges, (k - SAMPLE_DELAY) * T_REF, side="left"))
    k = rise + LOCK_WINDOW_CYCLES
    while k <= cycles:
        if seen(k) - seen(k - LOCK_WINDOW_CYCLES) != LOCK_WINDOW_CYCLES:
            return k
        k += LOCK_WINDOW_CYCLES
    return None


def run_closed(plant, band, code, cycles):
    ref_edges, fb, vctrl = run_edges(plant, band, code, cycles)
    try:
        errors = measure.errors_in_order(ref_edges, fb)
    except measure.MeasureError as failure:
        raise ModelError(f"closed loop: {failure}")
    return errors, np.array(vctrl)


def settled_after(errors, tolerance=LOCK_TOLERANCE):
    """Reference cycles until |error| stays within tolerance to the end, or None."""
    outside = ~(np.abs(errors) <= tolerance)
    if outside[-1]:
        return None
    hits = np.nonzero(outside)[0]
    return 0 if len(hits) == 0 else int(hits[-1] + 1)


def decay_time(errors, first, last):
    """Time constant of the error's approach to its final value, fitted over reference cycles first to last."""
    errors = np.asarray(errors, dtype=float)
    if last >= len(errors) - 10:
        raise ModelError(f"the fit window must end well before the run's {len(errors)} cycles")
    # the final value is the static phase offset that pump mismatch leaves
    tail = np.abs(errors[first:last] - errors[-1])
    if len(tail) < 4 or not np.all(tail > 0):
        raise ModelError(f"cycles {first} to {last} hold no decaying error")
    slope = np.polyfit(np.arange(len(tail)) * T_REF, np.log(tail), 1)[0]
    if slope * len(tail) * T_REF > -0.1:
        raise ModelError(f"the error falls by less than 10% over cycles {first} to {last}")
    return -1 / slope


# RELOCK
def open_cycles():
    """Reference cycles from the sequencer's restart to closing."""
    search_cycles = SEARCH_STEPS * (SEARCH_WAIT + SEARCH_COUNT)
    gain_cycles = 2 * (GAIN_WAIT + GAIN_COUNT)
    return RELOCK_WAIT + search_cycles + gain_cycles + TRIM_CYCLES + PRESET_WAIT


def closing(fit, ratio_to, cal, offset_s):
    """The plant at the closing edge after the logic's preset, with the lock point at offset_s."""
    # The trim leaves both filter nodes at the upper gain level. The pins step as the logic steps them: the
    # code from the first preset cycle, pfd_en from the last, and restart and preset falling on the next
    # edge, which is the first one the PFD compares. vtrack has reset during the wait before the first count.
    upper = fit.preset_level_v + fit.gain_step_up_v
    gain_up = cal.preset_level_v > fit.preset_level_v
    gain_dn = cal.preset_level_v < fit.preset_level_v
    plant = Plant(fit, ratio_to, offset_a=offset_current(fit, cal.code, offset_s))
    plant.vctrl = plant.vzero = upper
    for k in range(PRESET_WAIT):
        plant.cycle(cal.band, cal.code, True, gain_up, gain_dn, k == PRESET_WAIT - 1, True, ratio_to)
    return plant


def closing_runs(fit, ratio_to, count_error, offset_s):
    """Calibration, and the reference and fb edges after closing at each lock-point offset.

    The lock point sits at offset_s, or at STATIC_OFFSET on both sides when offset_s is None. track_en rises
    TRACK_WINDOWS lock windows after locked, and each run holds the onset's edge after closing, or None.
    """
    cal = calibrate(fit, ratio_to, count_error)
    if cal.cal_fail:
        raise ModelError(f"calibration at ratio {ratio_to} fails (band {cal.band}, delta {cal.delta}, "
                         f"code {cal.code})")
    cycles = int(LOCK_TIMEOUT / T_REF)
    offsets = (STATIC_OFFSET, -STATIC_OFFSET) if offset_s is None else (offset_s,)
    runs = []
    for offset in offsets:
        plant = closing(fit, ratio_to, cal, offset)
        ref_edges, fb_edges, onset, _ = onset_run(plant, cal.band, cal.code, cycles)
        runs.append((offset, ref_edges, fb_edges, onset))
    return cal, runs


def relock(fit, ratio_from=6, ratio_to=8, count_error=(0, 0), offset_s=None):
    """Seconds from a ratio write until the phase error stays within 25 ps, and the calibration.

    The lock point sits at offset_s, or at STATIC_OFFSET on whichever side gives the longer relock when
    offset_s is None. The write takes WRITE_CYCLES before the sequencer restarts.
    """
    cal, runs = closing_runs(fit, ratio_to, count_error, offset_s)
    settled = []
    for offset, ref_edges, fb_edges, *_ in runs:
        try:
            errors = measure.errors_in_order(ref_edges, fb_edges)
        except measure.MeasureError as failure:
            raise ModelError(f"closed loop: {failure}")
        settled.append(settled_after(errors))
        if settled[-1] is None:
            raise NotSettled(f"no lock within {LOCK_TIMEOUT * 1e6:.0f} us of closing with the lock point at "
                             f"{offset * 1e12:+.1f} ps", (WRITE_CYCLES + open_cycles() + len(errors)) * T_REF, cal)
    return (WRITE_CYCLES + open_cycles() + max(settled)) * T_REF, cal


# LOCK DETECTOR
def lock_rise(fb_edges, cycles):
    """Reference edge after closing on which the sequencer raises locked, or None by edge cycles.

    fb_edges are in seconds from the closing edge. The count that the logic reads on edge k holds the fb edges
    before the falling edge SAMPLE_DELAY cycles earlier. The first window opens on the first edge whose count
    differs from the one at closing, and locked rises on the edge that ends LOCK_WINDOWS exact windows in a row.
    """
    edges = np.sort(np.asarray(fb_edges, dtype=float))
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ModelError("fb edges must be a list of finite times")

    def seen(k):
        return int(np.searchsorted(edges, (k - SAMPLE_DELAY) * T_REF, side="left"))

    # FIRST WINDOW
    base, k = seen(0), 1
    while k <= cycles and seen(k) == base:
        k += 1
    if k > cycles:
        return None

    # EXACT WINDOWS
    base, good = seen(k), 0
    k += LOCK_WINDOW_CYCLES
    while k <= cycles:
        count = seen(k) - base
        base = seen(k)
        good = good + 1 if count == LOCK_WINDOW_CYCLES else 0
        if good >= LOCK_WINDOWS:
            return k
        k += LOCK_WINDOW_CYCLES
    return None


def locked_flag(fit, ratio_from=6, ratio_to=8, count_error=(0, 0), offset_s=None):
    """Seconds from a ratio write until STATUS.locked rises, and the calibration.

    The loop closes as in relock, with the lock point at offset_s, or at STATIC_OFFSET on whichever side
    raises locked later when offset_s is None. The write takes WRITE_CYCLES before the sequencer restarts.
    """
    cal, runs = closing_runs(fit, ratio_to, count_error, offset_s)
    rises = []
    cycles = int(LOCK_TIMEOUT / T_REF)
    for offset, ref_edges, fb_edges, *_ in runs:
        fb_edges = fb_edges - ref_edges[0]
        rises.append(lock_rise(fb_edges, cycles))
        if rises[-1] is None:
            raise ModelError(f"locked does not rise within {LOCK_TIMEOUT * 1e6:.0f} us of closing with the lock "
                             f"point at {offset * 1e12:+.1f} ps")
        lost = lock_lost(fb_edges, rises[-1], len(ref_edges))
        if lost is not None:
            raise ModelError(f"locked falls {lost - rises[-1]} cycles after it rose, with the tracking onset and "
                             f"the lock point at {offset * 1e12:+.1f} ps")
    return (WRITE_CYCLES + open_cycles() + max(rises)) * T_REF, cal


# TRACKING ONSET AND RESET
def reset_wait():
    """Seconds from track_en's fall to the opening of the first band count."""
    return (RELOCK_WAIT + SEARCH_WAIT - SAMPLE_DELAY) * T_REF


def standing_offset(tracked, untracked, cycles=LOCK_WINDOW_CYCLES):
    """Standing phase offset (s, positive when fb lags) that tracking adds where it is greatest, and the cycle
    after the onset where it peaks.

    tracked and untracked are the phase errors at each reference edge from the onset, run on with and without
    tracking. Their difference is averaged over each run of cycles edges, so that the PFD's cycle-to-cycle
    ripple drops out, and a peak in the last quarter of the run has not been passed and fails.
    """
    tracked, untracked = np.asarray(tracked, dtype=float), np.asarray(untracked, dtype=float)
    if tracked.ndim != 1 or tracked.shape != untracked.shape:
        raise ModelError("the runs with and without tracking must give one error per edge each")
    if not (np.all(np.isfinite(tracked)) and np.all(np.isfinite(untracked))):
        raise ModelError("a phase error is not finite")
    if len(tracked) < 4 * cycles:
        raise ModelError(f"{len(tracked)} edges hold fewer than four averages of {cycles}")
    added = np.convolve(tracked - untracked, np.ones(cycles) / cycles, mode="valid")
    peak = int(np.argmax(np.abs(added)))
    if peak >= 0.75 * len(added):
        raise ModelError(f"the offset still grows {peak} cycles into a run of {len(tracked)}")
    return float(added[peak]), peak


def onset_offset(fit, ratio, cycles=ONSET_CYCLES):
    """Standing phase offset (s, positive when fb lags) that the tracking onset adds at the ratio where it is
    greatest, and the calibration.

    The loop closes as in relock with no static offset, in the band that calibration chooses, and runs on from
    the onset's edge with and without tracking.
    """
    cal = calibrate(fit, ratio)
    if cal.cal_fail:
        raise ModelError(f"calibration at ratio {ratio} fails (band {cal.band}, delta {cal.delta}, code {cal.code})")
    plant = closing(fit, ratio, cal, 0.0)
    ref_edges, fb_edges, onset, untracked = onset_run(plant, cal.band, cal.code, int(LOCK_TIMEOUT / T_REF),
                                                       cycles)
    if onset is None:
        raise ModelError(f"locked does not rise at ratio {ratio}, so track_en never rises")
    before = fb_edges[fb_edges < untracked.time]
    ref_plain, fb_plain, _ = run_edges(untracked, cal.band, cal.code, len(ref_edges) - onset)
    try:
        errors = measure.errors_in_order(ref_edges, fb_edges)
        plain = measure.errors_in_order(np.concatenate([ref_edges[:onset], ref_plain]),
                                        np.concatenate([before, fb_plain]))
    except measure.MeasureError as failure:
        raise ModelError(f"onset at ratio {ratio}: {failure}")
    return standing_offset(errors[onset:], plain[onset:])[0], cal
