import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from edeclk import model
from edeclk.spice import Run, SimError, corners, write_corner

BANDS = model.BANDS


def window(vdd):
    return model.WINDOW_MARGIN, vdd / 2, vdd - model.WINDOW_MARGIN


def sweep_band(folder, header, netlist, band, points):
    run = Run(folder, header, netlist, top=False)
    row = []
    for vctrl in points:
        figures = run.simulate("vco_tune.sp", {"band": band, "vctrl_v": vctrl}, f"tune_{vctrl:.4f}")
        if "f_ghz" not in figures:
            raise SimError(f"vco_tune printed no f_ghz for band {band} at {vctrl:.4f} V")
        row.append(figures["f_ghz"])
    return row


class Tuning:
    """Measured ring frequencies in the shape that model.calibrate reads."""

    def __init__(self, folder, header, netlist, preset, jobs):
        self.folder, self.header, self.netlist, self.jobs = Path(folder), header, netlist, jobs
        self.preset_level_v = preset["level"]
        self.gain_step_up_v = preset["up"]
        self.gain_step_dn_v = preset["dn"]
        self.measured = {}

    def measure(self, points):
        points = [(band, round(v, 4)) for band, v in points if (band, round(v, 4)) not in self.measured]
        with ThreadPoolExecutor(self.jobs) as pool:
            found = pool.map(lambda point: sweep_band(self.folder / f"band{point[0]}_{point[1]:.4f}", self.header,
                                                      self.netlist, point[0], [point[1]])[0], points)
            self.measured.update(zip(points, found))

    def freq(self, band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in self.measured:
            self.measure([key])
        return self.measured[key] * 1e9


def preset_levels(folder, header, netlist, vdd):
    figures = Run(folder, header, netlist, top=False).simulate("lpf_preset.sp", {}, "preset")
    for name in ("preset_offset_mv", "gain_step_up_v", "gain_step_dn_v"):
        if name not in figures:
            raise SimError(f"lpf_preset printed no {name}")
    return {"level": vdd / 2 + figures["preset_offset_mv"] * 1e-3,
            "up": figures["gain_step_up_v"], "dn": figures["gain_step_dn_v"]}


def plan(rows):
    # rows[band] = (f at the window bottom, f at vdd/2, f at the window top), band 0 fastest
    if len(rows) < 2:
        raise ValueError("a band plan needs at least two bands")
    for band, (low, mid, high) in enumerate(rows):
        if not 0 < low < mid < high:
            raise ValueError(f"band {band} does not rise over the window: {low}, {mid}, {high}")
    for band in range(len(rows) - 1):
        if not rows[band][1] > rows[band + 1][1]:
            raise ValueError(f"band {band + 1} is not slower than band {band} at vdd/2")
    reach = [min(1 - low / mid, high / mid - 1) * 100 for low, mid, high in rows]
    overlap = []
    for fast, slow in zip(rows, rows[1:]):
        narrower = min(fast[2] - fast[0], slow[2] - slow[0])
        overlap.append((slow[2] - fast[0]) / narrower * 100)
    return reach, overlap


def least(values):
    if not values or any(math.isnan(v) for v in values):
        raise ValueError(f"no least value in {values}")
    index = min(range(len(values)), key=lambda k: values[k])
    return index, values[index]


def main():
    parser = argparse.ArgumentParser(description="band table of the ring at one corner")
    parser.add_argument("corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--netlist", type=Path, help="cells to use in place of the checkout's circuits")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--gain", action="store_true", help="also band search, gain counts and pump code at each ratio")
    args = parser.parse_args()
    corner = corners().get(args.corner)
    if corner is None:
        sys.exit(f"unknown corner {args.corner!r}")
    header, netlist = write_corner(args.corner, args.folder)
    if args.netlist:
        netlist = args.netlist
    points = window(corner["vdd"])
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(sweep_band, args.folder / f"band{band}", header, netlist, band, points)
                for band in range(BANDS)]
        rows = [job.result() for job in jobs]
    reach, overlap = plan(rows)
    print(f"{args.corner}, control window {points[0]:.3f} to {points[2]:.3f} V, GHz at ck0")
    print("band  f_low   f_mid   f_high  reach_%  overlap_next_%")
    for band, (low, mid, high) in enumerate(rows):
        tail = f"{overlap[band]:8.1f}" if band < BANDS - 1 else ""
        print(f"{band:4d}  {low:6.3f}  {mid:6.3f}  {high:6.3f}  {reach[band]:7.1f}{tail}")
    band, value = least(overlap)
    print(f"band_overlap_pct = {value:.2f}")
    print(f"overlap_least_band = {band}")
    band, value = least(reach)
    print(f"reach_least_pct = {value:.2f}")
    print(f"reach_least_band = {band}")
    print(f"f_low_ghz = {rows[-1][0]:.4f}")
    print(f"f_high_ghz = {rows[0][2]:.4f}")
    print(f"band0_mid_ghz = {rows[0][1]:.4f}")
    print(f"band15_mid_ghz = {rows[-1][1]:.4f}")
    if args.gain:
        calibrations(args.folder, header, netlist, corner["vdd"], args.jobs)


def calibrations(folder, header, netlist, vdd, jobs):
    preset = preset_levels(folder / "preset", header, netlist, vdd)
    tuning = Tuning(folder / "gain", header, netlist, preset, jobs)
    tuning.measure([(band, preset["level"]) for band in range(BANDS)])
    print(f"preset level {preset['level']:.4f} V, gain steps {preset['dn'] * 1e3:+.1f} and {preset['up'] * 1e3:+.1f} mV")
    # a search count one off either way can end in the neighbouring band
    chosen = {(ratio, model.band_search(tuning, ratio, error)[0]) for ratio in model.RATIOS for error in (-1, 0, 1)}
    tuning.measure([(band, preset["level"] + step) for _, band in chosen for step in (preset["dn"], preset["up"])])
    print("ratio  band  f_preset_ghz  count_dn  count_up  delta  code  cal_fail")
    for ratio, band in sorted(chosen):
        cal = model.calibrate(tuning, ratio, band=band)
        f = tuning.freq(band, preset["level"]) / 1e9
        print(f"{ratio:5d}  {band:4d}  {f:12.4f}  {cal.counts[0]:8d}  {cal.counts[1]:8d}  {cal.delta:5d}  "
              f"{cal.code:4d}  {int(cal.cal_fail):8d}")


if __name__ == "__main__":
    main()
