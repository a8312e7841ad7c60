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
