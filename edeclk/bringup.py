import argparse
import sys
from pathlib import Path

from edeclk import loop, measure
from edeclk.spice import ROOT, Run, SimError, corners, leaf_cells, read_columns, write_corner

STEPS = [
    [],
    ["refbuf", "pfd"],
    ["refbuf", "pfd", "cp_bias", "cp", "lpf"],
    ["refbuf", "pfd", "cp_bias", "cp", "lpf", "div", "divbuf"],
    ["refbuf", "pfd", "cp_bias", "cp", "lpf", "div", "divbuf", "vco", "divbuf_load", "phase_buf"],
]


def mixed_netlist(folder, transistor):
    parts = [(ROOT / "circuits" if block in transistor else ROOT / "benches/behav") / f"{block}.sp"
             for block in leaf_cells()]
    parts = [path.read_text() for path in parts]
    netlist = Path(folder) / "mixed_cells.spice"
    netlist.write_text("\n".join(parts))
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description="lock transient with behavioural and transistor blocks mixed")
    parser.add_argument("--corner", default="tt_25C_0v70")
    parser.add_argument("--step", type=int, required=True, help=f"0 to {len(STEPS) - 1}")
    parser.add_argument("--f0-ghz", type=float, default=3.3, help="behavioural ring at vdd/2")
    parser.add_argument("--kvco-ghz", type=float, default=3.2, help="behavioural ring gain, GHz/V")
    parser.add_argument("--code", type=int, default=48)
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--dir", default="build/bringup")
    args = parser.parse_args(argv)

    vdd = float(corners()[args.corner]["vdd"])
    folder = Path(args.dir).resolve() / f"step{args.step}"
    header, _ = write_corner(args.corner, folder, cells=[])
    netlist = mixed_netlist(folder, STEPS[args.step])
    run = Run(folder, header, netlist)

    f_start = args.f0_ghz * 1e9
    params = loop.sequence(f_start)
    params.update({
        "behav_f0": f_start, "behav_kvco": args.kvco_ghz * 1e9, "behav_v0": vdd / 2,
        "behav_iunit": 1.2e-6, "behav_ratio": loop.RATIO,
    })
    params.update(loop.bits(args.band, 4, "band"))
    params.update(loop.bits(args.code, 7, "code"))
    params.update(loop.bits(loop.RATIO - 4, 3, "ratio"))
    try:
        run.simulate("loop_lock.sp", params, "lock")
        t, (ref, fb, vctrl, current) = read_columns(folder / "loop_wave.txt", 4)
        figures, (at, error) = loop.analyse(params, t, ref, fb, vctrl, current, vdd)
    except (SimError, measure.MeasureError) as failure:
        print(f"bring-up step {args.step} failed: {failure}", file=sys.stderr)
        return 1
    loop.plot(folder / "lock_transient.png", t, vctrl, at, error, params,
              f"Bring-up step {args.step}, {args.corner}: transistors for {', '.join(STEPS[args.step]) or 'no block'}")
    lines = [f"step = {args.step}"] + [f"{name} = {value:.4g}" for name, value in figures.items()]
    (folder / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
