import math

import numpy as np
from scipy.special import sici

from edeclk.errors import BlocksError

# A data bit at double rate lasts half a clock period.
UI_PER_PERIOD = 2
N_UI = tuple(range(1, 31))
# points per decade of the resampled spectrum, fine against the sin^2 ripple at 30 UI
DENSITY = 4000
# slopes the spectrum may end on, dB per decade; a 1/f^2 extension of a steeper tail overstates the jitter
TAIL_SLOPE_DB = (-35.0, -19.0)


class Spectrum:
    """One-sided phase noise S_phi(f) in rad^2/Hz of a clock at f_out, extended for time-domain jitter.

    Below the first offset the density is taken flat, and above the last it falls as 1/f^2, which is the
    free-running ring far outside the loop. A tail that falls slower than that fails, since the extension
    would then understate the jitter.
    """

    def __init__(self, f, s_phi, f_out):
        f, s_phi = np.asarray(f, dtype=float), np.asarray(s_phi, dtype=float)
        if f.ndim != 1 or f.shape != s_phi.shape or len(f) < 8 or np.any(np.diff(f) <= 0) or f[0] <= 0:
            raise BlocksError("clock jitter needs rising positive offsets with one density each")
        if not np.all(np.isfinite(s_phi)) or np.any(s_phi <= 0):
            raise BlocksError("phase noise holds a density that is not positive and finite")
        if not f_out > 0:
            raise BlocksError(f"clock frequency {f_out} is not positive")
        slope = 10 * np.polyfit(np.log10(f[-4:]), np.log10(s_phi[-4:]), 1)[0]
        if not TAIL_SLOPE_DB[0] <= slope <= TAIL_SLOPE_DB[1]:
            raise BlocksError(f"the spectrum ends at {slope:.1f} dB/decade, not near or below 1/f^2")
        self.f_out = f_out
        self.head = (f[0], s_phi[0])
        self.tail = (f[-1], s_phi[-1] * f[-1] ** 2)
        decades = math.log10(f[-1] / f[0])
        self.grid = np.geomspace(f[0], f[-1], max(2, int(decades * DENSITY)))
        self.density = np.exp(np.interp(np.log(self.grid), np.log(f), np.log(s_phi)))

    def variance(self, taps, spacing):
        """Variance (s^2) of sum(taps[k] * x(t + k * spacing)), x the timing error of the edges."""
        taps = np.asarray(taps, dtype=float)
        if taps.ndim != 1 or len(taps) < 2 or abs(taps.sum()) > 1e-12 or not spacing > 0:
            raise BlocksError("a jitter measure needs two or more taps summing to zero and a positive spacing")
        # |sum a_k exp(j w k T)|^2 as sum over lags m of weight_m cos(w m T)
        lags = np.arange(len(taps))
        weights = np.array([np.sum(taps[:len(taps) - m] * taps[m:]) for m in lags])
        weights[1:] *= 2

        w = 2 * np.pi * self.grid
        gain = sum(weight * np.cos(w * m * spacing) for m, weight in zip(lags, weights))
        body = np.trapezoid(self.density * gain, self.grid)

        # flat below the first offset
        f0, s0 = self.head
        head = s0 * sum(weight * (f0 if m == 0 else math.sin(2 * math.pi * f0 * m * spacing) /
                                  (2 * math.pi * m * spacing)) for m, weight in zip(lags, weights))

        # c / f^2 above the last offset, with the cosine integral in closed form
        f1, c = self.tail
        tail = 0.0
        for m, weight in zip(lags, weights):
            if m == 0:
                tail += weight / f1
            else:
                b = 2 * math.pi * m * spacing
                tail += weight * (math.cos(b * f1) / f1 - b * (math.pi / 2 - sici(b * f1)[0]))
        return (body + head + c * tail) / (2 * math.pi * self.f_out) ** 2


def period_ps(spectrum):
    """Rms period jitter."""
    return math.sqrt(spectrum.variance((-1, 1), 1 / spectrum.f_out)) * 1e12


def cycle_to_cycle_ps(spectrum):
    """Rms difference of consecutive periods."""
    return math.sqrt(spectrum.variance((1, -2, 1), 1 / spectrum.f_out)) * 1e12


def accumulated_ps(spectrum, n_ui):
    """Rms timing error accumulated over n_ui unit intervals, (4 / w0^2) * integral S_phi sin^2(pi f tau) df."""
    if not (isinstance(n_ui, int) and n_ui > 0):
        raise BlocksError(f"N of {n_ui} unit intervals is not a positive whole number")
    return math.sqrt(spectrum.variance((-1, 1), n_ui / (UI_PER_PERIOD * spectrum.f_out))) * 1e12


def table(f, s_phi, f_out):
    """Period, cycle-to-cycle and accumulated N-UI jitter for N in N_UI, all in ps rms."""
    spectrum = Spectrum(f, s_phi, f_out)
    return {"period_ps": period_ps(spectrum), "cycle_to_cycle_ps": cycle_to_cycle_ps(spectrum),
            "n_ui_ps": {n: accumulated_ps(spectrum, n) for n in N_UI}}
