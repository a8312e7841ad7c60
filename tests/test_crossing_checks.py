import numpy as np
import pytest

from edeclk import blocks, crossing_checks, model, provenance
from edeclk.crossing_checks import Check

# FIGURES
def fit(freq_hz=None, preset=0.35):
    points = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    rows = freq_hz or [[1e9 * (4 - 0.2 * band) * (1 + (v - 0.35)) for v in points] for band in range(16)]
    return model.Fit(corner="x", process="ss", vdd=0.7, temp=25, vctrl=points, freq_hz=rows,
                     leg_up_a=[1e-6 * 2 ** k for k in range(7)], leg_dn_a=[1e-6 * 2 ** k for k in range(7)],
                     r_ohm=1300, c1_f=64e-12, c2_f=2.2e-12, preset_level_v=preset, gain_step_up_v=0.05,
                     gain_step_dn_v=-0.05, preset_settle_s=2e-7, preset_step_v=0.1, preset_criterion_v=1e-3,
                     pfd_overlap_s=4e-11, pfd_delay_s=6e-11,
                     divider_delay_s=3e-11, sources=provenance.stamp(blocks.FIT_DECKS), generated_by="test")


def test_band_counts_at_the_bank_ends():
    # band 0 at 4.0 GHz counts 40 of 32 at N = 8, band 15 at 1.0 GHz counts 20 at N = 4
    assert crossing_checks.band_counts(fit()) == (8, 12)
    # 3.3 GHz leaves one count at N = 8, and 1.55 GHz one at N = 4
    points = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    rows = [[f * (1 + (v - 0.35)) for v in points] for f in np.linspace(3.3e9, 1.55e9, 16)]
    assert crossing_checks.band_counts(fit(rows)) == (1, 1)


def test_least_reach_takes_the_narrower_side():
    # every band spans -15% to +15% about vdd/2 with a linear curve
    assert crossing_checks.least_reach(fit()) == pytest.approx(15, abs=1e-6)
    points = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    rows = [[1e9 * (4 - 0.2 * band) * (1 + (v - 0.35)) for v in points] for band in range(16)]
    rows[5] = [1e9 * 3 * (1 + 2 * (v - 0.35)) if v > 0.35 else 1e9 * 3 * (1 + 0.5 * (v - 0.35)) for v in points]
    assert crossing_checks.least_reach(fit(rows)) == pytest.approx(7.5, abs=1e-6)
    assert crossing_checks.least_reach(fit(rows), [4, 6]) == pytest.approx(15, abs=1e-6)


@pytest.mark.parametrize("slope, verdict", [(1.8, "pass"), (18.5 / 15, "pass"), (17 / 15, "miss")])
def test_reach_check_leaves_the_drift_to_the_tracking_path(slope, verdict):
    # a linear band moves by slope times 0.15 V either side of vdd/2, so a slope of 18.5/15 reaches 18.5% (the
    # ring at ss); the 27% that vctrl once had to reach alone would fail all but the first
    points = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    rows = [[1e9 * (4 - 0.2 * band) * (1 + slope * (v - 0.35)) for v in points] for band in range(16)]
    reach = crossing_checks.least_reach(fit(rows))
    assert reach == pytest.approx(15 * slope, abs=1e-6)
    check = next(check for check in crossing_checks.CHECKS if check.figure == "least_reach_searchable_pct")
    assert check.low == 18
    assert crossing_checks.judge(check, {"least_reach_searchable_pct": reach}) == verdict


# JUDGEMENT
def test_judge_against_each_side():
    low = Check("vco", "spare", "spare", "", low=2)
    high = Check("refbuf", "rise", "rise", "ps", high=20)
    both = Check("pfd", "gain", "gain", "", low=0.8, high=1.2)
    assert [crossing_checks.judge(low, {"spare": v}) for v in (1, 2, 3)] == ["miss", "pass", "pass"]
    assert [crossing_checks.judge(high, {"rise": v}) for v in (19, 20, 40)] == ["pass", "pass", "miss"]
    assert [crossing_checks.judge(both, {"gain": v}) for v in (0.5, 1.0, 2.0)] == ["miss", "pass", "miss"]


def test_missing_or_garbled_figure_is_not_printed():
    check = Check("refbuf", "rise", "rise", "ps", high=20)
    assert crossing_checks.judge(check, {}) == "not printed"
    assert crossing_checks.judge(check, {"rise": float("nan")}) == "not printed"
    shown = Check("lpf", "settle", "settle", "ns")
    assert crossing_checks.judge(shown, {"settle": 200}) == "pass"
    assert crossing_checks.judge(shown, {}) == "not printed"


def test_close_to_a_limit_on_either_side():
    low = Check("vco", "spare", "spare", "", low=2)
    high = Check("loop model", "relock", "relock", "µs", high=3)
    assert [crossing_checks.close(low, {"spare": v}) for v in (1, 2, 2.1, 3)] == [False, True, True, False]
    assert [crossing_checks.close(high, {"relock": v}) for v in (2.5, 2.8, 3.0, 3.1)] == [False, True, True, False]
    assert not crossing_checks.close(Check("vco", "failures", "failures", "", high=0), {"failures": 0})
    assert not crossing_checks.close(Check("lpf", "settle", "settle", "ns"), {"settle": 1})
    both = Check("div", "ratio", "ratio", "", low=7.99, high=8.01)
    assert [crossing_checks.close(both, {"ratio": v}) for v in (7.991, 8.0, 8.0095)] == [True, False, True]


def test_pfd_checks_hold_the_plan_window():
    overlap, gain, swing, skew = (next(check for check in crossing_checks.PFD_CHECKS if check.figure == figure)
                                  for figure in ("pfd_overlap_ps", "pfd_gain", "pfd_swing_pct", "pfd_skew_ps"))
    assert [crossing_checks.judge(overlap, {"pfd_overlap_ps": v}) for v in (24.9, 25.3, 45.0, 45.1)] == [
        "miss", "pass", "pass", "miss"]
    assert [crossing_checks.judge(gain, {"pfd_gain": v}) for v in (0.99, 1.0, 1.2, 1.21)] == [
        "miss", "pass", "pass", "miss"]
    assert crossing_checks.judge(swing, {"pfd_swing_pct": 85.0}) == "miss"
    assert crossing_checks.judge(skew, {"pfd_skew_ps": 5.5}) == "miss"
    figures = {check.figure for check in crossing_checks.CHECKS}
    assert not {check.figure for check in crossing_checks.PFD_CHECKS} & figures
