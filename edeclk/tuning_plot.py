import argparse
import subprocess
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


def git(*words):
    try:
        return subprocess.run(["git", *words], cwd=ROOT, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as failure:
        raise model.ModelError(f"git {' '.join(words)} failed: {failure}")


def fit_commit(path):
    """The commit that last changed a fit file, or None when the file is not committed as it stands."""
    path = Path(path).resolve()
    try:
        path.relative_to(ROOT)
    except ValueError:
        return None
    if git("status", "--porcelain", "--", str(path)):
        return None
    return git("log", "-1", "--format=%h", "--", str(path)) or None


def footer(fits, paths):
    """The run that made the plot: the fits' command, commit and stamp, and the plot's own command and commit."""
    if any(fit.track_k_hz_per_v is None for fit in fits):
        raise model.ModelError("a fit holds no tracking path, so it predates the ring's tracking device")
    commands = {fit.generated_by.split(" --corner ")[0] for fit in fits}
    stamps = {fit.sources["sha256"][:12] for fit in fits}
    commits = {fit_commit(path) for path in paths}
    if len(commands) != 1 or len(stamps) != 1:
        raise model.ModelError("the fits come from different commands or circuits")
    made = (f"committed in {commits.pop()}" if len(commits) == 1 and None not in commits
            else "not committed as they stand")
    changed = git("status", "--porcelain", "--untracked-files=no")
    head = git("rev-parse", "--short", "HEAD") + (" with changes" if changed else "")
    return (f"Schematic: {commands.pop()} --corner CORNER, fits ({made}, stamp {stamps.pop()}), ring with vtrack "
            f"at the tracking path's reset level.\nPlotted by make tuning-plot on {head}.")


def plot(fits, path, note=""):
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
    figure.text(0.01, 0.01, note, fontsize=6.5, va="bottom")
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning curves of every band at three corners from the fits")
    parser.add_argument("--fits", default=str(ROOT / "tests" / "cases"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "tuning_curves.png"))
    args = parser.parse_args(argv)
    try:
        paths = [Path(args.fits) / f"fit_{corner}.json" for corner in CORNERS]
        fits = [model.Fit.from_json(path) for path in paths]
        plot(fits, args.out, footer(fits, paths))
    except (OSError, model.ModelError) as failure:
        print(f"tuning plot failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
