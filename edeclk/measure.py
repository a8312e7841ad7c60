import numpy as np


class MeasureError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(f"time and value must be equal 1-D arrays, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level in the given direction, by linear interpolation."""
    t, v = _checked(t, v)
    above = v >= level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    share = (level - v0) / (v1 - v0)
    return t[idx] + share * (t[idx + 1] - t[idx])


def frequency(t, v, level, start=0.0, stop=None):
    """Mean frequency from rising crossings between start and stop."""
    edges = crossings(t, v, level)
    stop = np.inf if stop is None else stop
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges between {start} and {stop}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors(ref_edges, fb_edges):
    """Each fb edge against the nearest ref edge: (ref time, fb - ref). Positive means fb lags."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(ref) < 2 or len(fb) < 1:
        raise MeasureError(f"need edges of both clocks, got {len(ref)} ref and {len(fb)} fb")
    period = np.median(np.diff(ref))
    pos = np.clip(np.searchsorted(ref, fb), 1, len(ref) - 1)
    nearer = np.where(np.abs(fb - ref[pos - 1]) <= np.abs(fb - ref[pos]), pos - 1, pos)
    error = fb - ref[nearer]
    keep = np.abs(error) <= period / 2
    return ref[nearer][keep], error[keep]


def lock_error(ref_edges, fb_edges, cycles):
    """Largest |phase error| over the last `cycles` reference cycles; every cycle must have its fb edge."""
    ref = np.asarray(ref_edges, dtype=float)
    if len(ref) < cycles + 1:
        raise MeasureError(f"run holds {len(ref)} ref edges, fewer than {cycles + 1}")
    last = ref[-(cycles + 1):-1]
    at, error = phase_errors(ref, fb_edges)
    window = np.isin(at, last)
    if np.count_nonzero(window) != cycles:
        raise MeasureError(f"{np.count_nonzero(window)} fb edges in the last {cycles} ref cycles")
    return float(np.max(np.abs(error[window])))


def average_power(t, current, vdd, start, stop):
    """Mean supply power over [start, stop] from the current drawn out of the supply."""
    t, current = _checked(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start}..{stop} is outside the run {t[0]}..{t[-1]}")
    grid = np.linspace(start, stop, 20001)
    return float(vdd * np.mean(np.interp(grid, t, current)))


def settling_time(t, v, final, tolerance, start):
    """Time from start until v enters final +- tolerance and stays there to the end."""
    t, v = _checked(t, v)
    after = t >= start
    t, v = t[after], v[after]
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("waveform has not settled by the end of the run")
    return float(t[last + 1] - start)


def errors_in_order(ref_edges, fb_edges):
    """fb edge k minus ref edge k, paired in order from the first edge of each as the PFD pairs them.

    Positive when fb lags. The error may exceed half a period, as a PFD's range does. A ref edge without its
    fb edge, or a pair a whole period apart (a slip), gives NaN.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if len(ref) < 2 or len(fb) < 1:
        raise MeasureError(f"need edges of both clocks, got {len(ref)} ref and {len(fb)} fb")
    period = np.median(np.diff(ref))
    paired = min(len(ref), len(fb))
    error = np.full(len(ref), np.nan)
    error[:paired] = fb[:paired] - ref[:paired]
    return np.where(np.abs(error) < period, error, np.nan)


def step_error(modelled, measured, step):
    """Largest gap between two phase-error responses, cycle by cycle, as a share of the step."""
    modelled = np.asarray(modelled, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if modelled.ndim != 1 or modelled.shape != measured.shape or len(modelled) < 2:
        raise MeasureError(f"responses must be equal 1-D arrays, got {modelled.shape} and {measured.shape}")
    if not (np.all(np.isfinite(modelled)) and np.all(np.isfinite(measured))):
        raise MeasureError("a response has a cycle without its fb edge")
    if not np.isfinite(step) or step == 0:
        raise MeasureError(f"step of {step} s cannot scale the gap")
    return float(np.max(np.abs(modelled - measured)) / abs(step))
