import pytest

from edeclk import loop, model, model_plot
from edeclk.spice import ROOT

FIT = ROOT / "tests" / "cases" / "fit_tt_25C_0v70.json"


def test_lock_starts_where_the_loop_bench_does():
    fit = model.Fit.from_json(FIT)
    cal, level, errors, vctrl = model_plot.model_lock(fit)
    assert cal == model.calibrate(fit, loop.RATIO)
    # UP speeds the ring up before the first fb edge, so that edge comes a little earlier than the lag
    lag = loop.restart_lag(fit.freq(cal.band, cal.preset_level_v), fit.divider_delay_s)
    assert 0.97 * lag < errors[0] < lag
    assert vctrl[0] == pytest.approx(cal.preset_level_v)
    assert len(errors) == len(vctrl) == loop.MODEL_HORIZON


def test_committed_fit_writes_its_figure(tmp_path, capsys):
    assert model_plot.main(["--fit", str(FIT), "--dir", str(tmp_path)]) == 0
    figure = tmp_path / "lock_model_tt_25C_0v70.png"
    assert figure.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    cal = model.calibrate(model.Fit.from_json(FIT), loop.RATIO)
    line = capsys.readouterr().out
    assert line.startswith(f"tt_25C_0v70: band {cal.band}, code {cal.code},")
    assert "settles in" in line and "final error" in line


def test_unsettled_lock_has_no_plan():
    errors = [400e-12] * 50
    fit = model.Fit.from_json(FIT)
    row = model_plot.summary(fit, model.calibrate(fit, loop.RATIO), 0, errors)
    assert row["settled"] is None and row["planned"] is None
    assert row["shown"] == 50 and row["final_ps"] == pytest.approx(400)
    assert "never settles" in model_plot.describe(row)


def test_missing_or_garbled_fit_fails(tmp_path):
    garbled = tmp_path / "fit_garbled.json"
    garbled.write_text("{\"corner\": ")
    for name in (tmp_path / "fit_absent.json", garbled):
        assert model_plot.main(["--fit", str(name), "--dir", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))
