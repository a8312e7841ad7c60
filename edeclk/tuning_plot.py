import argparse
import sys
from pathlib import Path

import numpy as np

from edeclk import model
from edeclk.spice import ROOT

CORNERS = ("ss_125C_0v665", "tt_25C_0v70", "ff_n40C_0v735")
RANGE_HZ = (1.6e9, 3.2e9)


def curves(fit):
    """Every band's tuning curve over the control window, in GHz; a fit that lacks a band fails."""
    missing = [band for band, row in enumerate(fit.freq_hz) if row is None]
    if missing:
        raise model.ModelError(f"{fit.corner}: bands {missing} were not measured")
    low, high = fit.window
    vctrl = np.linspace(low, high, 41)
    return vctrl, [np.array([fit.freq(band, v) for v in vctrl]) / 1e9 for band in range(model.BANDS)]


def plot(fits, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(fits), figsize=(9, 3.4), sharey=True)
    for axis, fit in zip(np.atleast_1d(axes), fits):
        vctrl, table = curves(fit)
        colours = plt.cm.viridis(np.linspace(0, 0.9, model.BANDS))
        for band, (ghz, colour) in enumerate(zip(table, colours)):
            axis.plot(vctrl, ghz, color=colour, lw=1, label=str(band) if band in (0, 15) else None)
        axis.axhspan(RANGE_HZ[0] / 1e9, RANGE_HZ[1] / 1e9, color="0.9", zorder=0)
        axis.set_title(fit.corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("ring frequency (GHz)")
    axes[0].legend(title="band", fontsize=7, title_fontsize=7, loc="upper left")
    figure.suptitle("Tuning curves of the 16 bands, schematic (blocks bench fits)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning curves of every band at three corners from the fits")
    parser.add_argument("--fits", default=str(ROOT / "tests" / "cases"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "tuning_curves.png"))
    args = parser.parse_args(argv)
    try:
        fits = [model.Fit.from_json(Path(args.fits) / f"fit_{corner}.json") for corner in CORNERS]
        plot(fits, args.out)
    except (OSError, model.ModelError) as failure:
        print(f"tuning plot failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
