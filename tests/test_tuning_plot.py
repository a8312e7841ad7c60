import copy
import dataclasses

import pytest

from edeclk import model, tuning_plot
from edeclk.spice import ROOT

FIT = ROOT / "tests" / "cases" / "fit_tt_25C_0v70.json"


def test_curves_span_the_window_and_follow_the_fit():
    fit = model.Fit.from_json(FIT)
    vctrl, table = tuning_plot.curves(fit)
    assert (vctrl[0], vctrl[-1]) == pytest.approx(fit.window)
    assert len(table) == model.BANDS
    middle = len(vctrl) // 2
    assert table[3][middle] == pytest.approx(fit.freq(3, vctrl[middle]) / 1e9)
    assert table[0][middle] > table[15][middle]


def test_curves_fail_on_a_band_not_measured():
    fit = model.Fit.from_json(FIT)
    rows = list(fit.freq_hz)
    rows[7] = None
    partial = dataclasses.replace(fit, freq_hz=rows)
    with pytest.raises(model.ModelError, match=r"\[7\]"):
        tuning_plot.curves(partial)


def test_missing_fit_fails(tmp_path):
    assert tuning_plot.main(["--fits", str(tmp_path), "--out", str(tmp_path / "t.png")]) == 1
    assert not (tmp_path / "t.png").exists()


CORNER_FITS = [ROOT / "tests" / "cases" / f"fit_{corner}.json" for corner in tuning_plot.CORNERS]


def test_footer_names_the_fits_run_and_the_plot():
    fits = [model.Fit.from_json(path) for path in CORNER_FITS]
    text = tuning_plot.footer(fits, CORNER_FITS)
    commit = tuning_plot.git("log", "-1", "--format=%h", "--", str(CORNER_FITS[0]))
    assert text.startswith("Schematic: python3 -m edeclk.blocks --corner CORNER, fits (committed in " + commit)
    assert f"stamp {fits[0].sources['sha256'][:12]}" in text
    assert "Plotted by make tuning-plot on " in text


def test_footer_refuses_a_fit_without_tracking_or_from_another_run(tmp_path):
    fits = [model.Fit.from_json(path) for path in CORNER_FITS]
    untracked = copy.copy(fits[0])
    untracked.track_k_hz_per_v = None
    with pytest.raises(model.ModelError, match="tracking"):
        tuning_plot.footer([untracked] + fits[1:], CORNER_FITS)
    with pytest.raises(model.ModelError, match="different"):
        tuning_plot.footer([dataclasses.replace(fits[0], generated_by="python3 -m edeclk.crossings")] + fits[1:],
                           CORNER_FITS)
    elsewhere = tmp_path / "fit_tt_25C_0v70.json"
    elsewhere.write_text(CORNER_FITS[1].read_text())
    assert "not committed as they stand" in tuning_plot.footer(fits, CORNER_FITS[:1] + [elsewhere] + CORNER_FITS[2:])
