import io

import numpy as np
import pytest

from edeclk import blocks, model
from test_model import synthetic


def banded(spans_ghz):
    # straight tuning lines from the window's bottom to its top
    points = np.linspace(0.2, 0.5, 7)
    table = [(np.interp(points, [0.2, 0.5], [low, high]) * 1e9).tolist() for low, high in spans_ghz]
    return synthetic(vctrl=points.tolist(), freq_hz=table)


def stack(overlap_at=None, share=0.25):
    # bands of 30% span, each overlapping the next faster one by `share` of its span
    spans = []
    high = 4.0
    for band in range(16):
        low = high / 1.3
        spans.append((low, high))
        # the next band's top sits above this band's bottom by the share of its own, narrower span
        step = share if band != overlap_at else 0.05
        high = low / (1 - step * 0.3 / 1.3)
    return spans


# RANGE AND OVERLAP
def test_range_and_overlap_known():
    spans = stack()
    figures = blocks.range_figures(banded(spans))
    assert figures["f_high_ghz"] == pytest.approx(4.0)
    assert figures["f_low_ghz"] == pytest.approx(spans[15][0])
    assert figures["band_overlap_pct"] == pytest.approx(25.0, rel=1e-6)


@pytest.mark.parametrize("band", [0, 14])
def test_overlap_takes_the_least_pair(band):
    figures = blocks.range_figures(banded(stack(overlap_at=band)))
    assert figures["band_overlap_pct"] == pytest.approx(5.0, rel=1e-6)


def test_overlap_uses_the_narrower_band():
    spans = [(3.0, 4.0), (2.8, 3.2)] + [(2.8 - 0.1 * k, 3.2 - 0.1 * k) for k in range(1, 15)]
    figures = blocks.range_figures(banded(spans))
    # bands 0 and 1 share 0.2 GHz of the narrower 0.4 GHz span
    assert figures["band_overlap_pct"] == pytest.approx(50.0, rel=1e-6)


def test_gap_gives_negative_overlap():
    spans = [(3.3, 4.0), (2.5, 3.2)] + [(2.5 - 0.1 * k, 3.2 - 0.1 * k) for k in range(1, 15)]
    figures = blocks.range_figures(banded(spans))
    assert figures["band_overlap_pct"] == pytest.approx(-100 * 0.1 / 0.7, rel=1e-6)


# REPORT
def full_figures():
    return {name: 1.0 for name in blocks.REQUIRED}


def test_report_prints_every_figure():
    out, err = io.StringIO(), io.StringIO()
    assert blocks.report(full_figures(), [], out, err) == 0
    assert "relock_us = 1" in out.getvalue()


@pytest.mark.parametrize("broken", [None, float("nan")])
def test_missing_figure_fails(broken):
    figures = full_figures()
    figures["bw_min_mhz"] = broken
    out, err = io.StringIO(), io.StringIO()
    assert blocks.report(figures, [], out, err) == 1
    assert "bw_min_mhz" in err.getvalue()
    assert "bw_min_mhz" not in out.getvalue()


def test_dynamics_cover_count_errors():
    fit = synthetic()
    bandwidths, margins, problems = blocks.dynamics_figures(fit)
    assert len(bandwidths) == len(margins) > 5 * 9
    assert max(bandwidths) / min(bandwidths) > 1.05


def test_unreachable_gain_is_a_problem():
    _, _, problems = blocks.dynamics_figures(synthetic(slope=0.1))
    assert problems and all("outside" in p for p in problems)


# FILTER VALUES FROM THE NETLIST
LPF = """.subckt lpf vctrl vdump preset gain_up gain_dn vbn vbp vdd vss
Rzero vctrl zero {2.6k*res_scale}
C1 zero vss {32p*cap_scale}
C2 vctrl vss {1.1p*cap_scale}
Rtop top divider {1.3k*res_scale}
.ends
"""


def test_filter_values_read_from_the_subcircuit():
    netlist = ".subckt other a b\nC1 a b {5p*cap_scale}\n.ends\n" + LPF
    assert blocks.filter_values(netlist) == pytest.approx((2.6e3, 32e-12, 1.1e-12))


def test_filter_values_missing_fails():
    with pytest.raises(blocks.BlocksError):
        blocks.filter_values(LPF.replace("C2 vctrl", "Cshunt vctrl"))
    with pytest.raises(blocks.BlocksError):
        blocks.filter_values("")


def test_calibration_problem_leaves_no_loop_figure():
    figures, problems = blocks.all_figures(synthetic(slope=0.1))
    assert problems
    assert "bw_min_mhz" not in figures and "pm_min_deg" not in figures
    assert blocks.report(figures, problems, io.StringIO(), io.StringIO()) == 1


# TUNING POINT
@pytest.mark.parametrize("pair", [(2.28063, 2.61502), (2.61502, 2.28063)])
def test_tuning_point_keeps_the_faster_timing(pair):
    # band 7 at ff read 2.281 GHz at ck0 and 2.615 GHz at p0 in one run
    assert blocks.ring_frequency(*pair) == (2.61502, True)


def test_tuning_point_agreeing_and_broken():
    assert blocks.ring_frequency(3.2, 3.201) == (3.201, False)
    with pytest.raises(blocks.BlocksError):
        blocks.ring_frequency(float("nan"), 3.2)


# DRIFT MOVES
def test_drift_moves_reach_the_far_ends_from_each_corner():
    from edeclk.blocks import drift_moves
    typical = drift_moves({"temp": 25, "vdd": 0.7})
    assert sorted(typical) == [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735)]
    slow = drift_moves({"temp": 125, "vdd": 0.665})
    assert slow == [(-40, 0.665), (125, 0.735), (-40, 0.735)]
    fast = drift_moves({"temp": -40, "vdd": 0.735})
    assert fast[:3] == [(125, 0.735), (-40, 0.665), (125, 0.665)]
    assert (25, 0.665) in fast and (75, 0.665) in fast
