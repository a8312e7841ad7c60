import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

from edeclk import measure
from edeclk.spice import Run, SimError, corners, read_columns, write_corner

FREF = 400e6
RATIO = 8
K_TRIM = 2450
CODE_MIN, CODE_MAX = 24, 125
GAIN_CYCLES = 256
LOCK_WINDOW = 20
START_ERROR_MIN = 250e-12
CLOSED_CYCLES = 100
START_LAG = 450e-12
DIVIDER_START_EDGES = 3
DIVIDER_DELAY = 50e-12
REF_DELAY = 20e-12


def bits(value, width, name):
    return {f"{name}_b{k}": (value >> k) & 1 for k in range(width)}


def sequence(f_start):
    # preset for six reference cycles, then the divider is released so that its first fb edge
    # lags the first enabled reference edge by START_LAG, give or take half a ring period
    period = 1 / FREF
    t_ref0 = 0.2e-9
    first_edge = t_ref0 + 8 * period
    latency = (DIVIDER_START_EDGES - 0.5) / f_start + DIVIDER_DELAY
    return {
        "t_ref0": t_ref0,
        "t_preset_off": t_ref0 + 6 * period,
        "t_restart": first_edge + REF_DELAY + START_LAG - latency,
        "t_close": first_edge - 0.6 * period,
        "t_stop": first_edge + CLOSED_CYCLES * period,
    }


class LoopBench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.ring = Run(self.folder / "ring", header, netlist, top=False)
        self.filter = Run(self.folder / "filter", header, netlist, top=False)
        self.loop = Run(self.folder / "loop", header, netlist)
        self.tuning = {}

    # RING AT THE CORNER
    def ring_frequency(self, band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in self.tuning:
            figures = self.ring.simulate("vco_tune.sp", {"band": band, "vctrl_v": vctrl},
                                         f"tune_b{band}_{vctrl:.3f}")
            if "f_ghz" not in figures:
                raise SimError(f"vco_tune printed no f_ghz for band {band} at {vctrl:.3f} V")
            self.tuning[key] = figures["f_ghz"] * 1e9
        return self.tuning[key]

    def band_search(self, target):
        # binary search for the slowest band still at or above target, then the nearer neighbour
        mid = self.vdd / 2
        band = 0
        if self.ring_frequency(0, mid) < target:
            raise SimError(f"band 0 is slow at vdd/2: {self.ring_frequency(0, mid) / 1e9:.3f} GHz")
        for bit in (8, 4, 2, 1):
            if self.ring_frequency(band | bit, mid) >= target:
                band |= bit
        if band == 15:
            raise SimError("band 15 is still fast at vdd/2")
        fast = self.ring_frequency(band, mid)
        slow = self.ring_frequency(band + 1, mid)
        return band if fast - target <= target - slow else band + 1

    # GAIN AND PUMP CODE
    def pump_code(self, band):
        step = self.filter.simulate("lpf_preset.sp", {}, "preset")
        for name in ("gain_step_up_v", "gain_step_dn_v", "preset_offset_mv", "preset_settle_ns"):
            if name not in step:
                raise SimError(f"lpf_preset printed no {name}")
        # the filter bench gives both steps from the preset level, which sits preset_offset_mv off vdd/2
        preset_level = self.vdd / 2 + step["preset_offset_mv"] * 1e-3
        counts = []
        for vctrl in (preset_level + step["gain_step_dn_v"], preset_level + step["gain_step_up_v"]):
            f = self.ring_frequency(band, vctrl)
            counts.append(int(np.floor(GAIN_CYCLES * f / (RATIO * FREF))))
        delta = counts[1] - counts[0]
        if delta <= 0:
            raise SimError(f"gain count difference {delta} is not positive")
        code = int(round(K_TRIM / delta))
        if not CODE_MIN <= code <= CODE_MAX:
            raise SimError(f"pump code {code} from count difference {delta} is outside {CODE_MIN}..{CODE_MAX}")
        return code, delta, step

    # CLOSED LOOP
    def lock_run(self, band, code, f_start):
        params = sequence(f_start)
        params.update(bits(band, 4, "band"))
        params.update(bits(code, 7, "code"))
        params.update(bits(RATIO - 4, 3, "ratio"))
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self.loop.simulate("loop_lock.sp", params, "lock")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        t, (ref, fb, vctrl, current) = read_columns(self.loop.folder / "loop_wave.txt", 4)
        return params, t, ref, fb, vctrl, current, cpu


def analyse(params, t, ref, fb, vctrl, current, vdd):
    level = vdd / 2
    ref_edges = measure.crossings(t, ref, level)
    fb_edges = measure.crossings(t, fb, level)
    ref_edges = ref_edges[ref_edges > params["t_close"]]
    fb_edges = fb_edges[fb_edges > params["t_close"]]
    at, error = measure.phase_errors(ref_edges, fb_edges)
    if len(error) == 0:
        raise measure.MeasureError("no fb edge after the loop closed")
    lock = measure.lock_error(ref_edges, fb_edges, LOCK_WINDOW)
    window_start = ref_edges[-(LOCK_WINDOW + 1)]
    window_stop = ref_edges[-1]
    power = measure.average_power(t, -current, vdd, window_start, window_stop)
    fb_window = fb_edges[(fb_edges >= window_start) & (fb_edges <= window_stop)]
    f_locked = RATIO * (len(fb_window) - 1) / (fb_window[-1] - fb_window[0])
    locked_vctrl = float(np.mean(vctrl[(t >= window_start) & (t <= window_stop)]))
    return {
        "lock_error_ps": lock * 1e12,
        "start_error_ps": float(error[0]) * 1e12,
        "power_mw": power * 1e3,
        "f_locked_ghz": float(f_locked) / 1e9,
        "vctrl_locked_v": locked_vctrl,
    }, (at, error)


def plot(path, t, vctrl, at, error, params, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=110)
    start = params["t_close"]
    top.plot((at - start) * 1e9, error * 1e12, ".-", ms=3, lw=0.8)
    top.axhspan(-25, 25, color="0.9")
    top.set_ylabel("phase error (ps)")
    top.set_title(title, fontsize=9)
    keep = t >= start
    bottom.plot((t[keep] - start) * 1e9, vctrl[keep], lw=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after loop closure (ns)")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock of the transistor deck at one corner")
    parser.add_argument("--corner", help="standalone run at this corner, outside signoff")
    parser.add_argument("--dir", default="build/lock")
    args = parser.parse_args(argv)

    if args.corner:
        folder = Path(args.dir).resolve()
        header, netlist = write_corner(args.corner, folder)
        vdd = float(corners()[args.corner]["vdd"])
    else:
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            parser.error(f"{missing} is not set; give --corner for a standalone run")

    try:
        bench = LoopBench(folder, header, netlist, vdd)
        target = RATIO * FREF
        band = bench.band_search(target)
        code, delta, step = bench.pump_code(band)
        f_start = bench.ring_frequency(band, vdd / 2)
        params, t, ref, fb, vctrl, current, cpu = bench.lock_run(band, code, f_start)
        figures, (at, error) = analyse(params, t, ref, fb, vctrl, current, vdd)
    except (SimError, measure.MeasureError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        return 1

    if abs(figures["start_error_ps"]) < START_ERROR_MIN * 1e12:
        print(f"loop bench failed: start phase error {figures['start_error_ps']:.0f} ps is under 250 ps",
              file=sys.stderr)
        return 1
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "")
    plot(folder / "lock_transient.png", t, vctrl, at, error, params,
         f"Lock at ratio {RATIO}, {corner}, transistor schematic")

    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"gain_delta_count = {delta}")
    print(f"f_preset_ghz = {f_start / 1e9:.4f}")
    print(f"start_freq_error_pct = {100 * (f_start / (RATIO * FREF) - 1):.2f}")
    print(f"preset_settle_ns = {step['preset_settle_ns']:.2f}")
    print(f"gain_step_up_v = {step['gain_step_up_v']:.4f}")
    print(f"gain_step_dn_v = {step['gain_step_dn_v']:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"loop_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
