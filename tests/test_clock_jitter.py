import math

import numpy as np
import pytest

from edeclk import clock_jitter
from edeclk.errors import BlocksError

F_OUT = 3.2e9
W0 = 2 * math.pi * F_OUT
OFFSETS = np.geomspace(1e3, 2e8, 400)


# FREE-RUNNING RING
# White frequency noise, S_phi = c / f^2, accumulates as a random walk: sigma^2(tau) = 2 pi^2 c tau / w0^2,
# consecutive periods are independent, so cycle-to-cycle is sqrt(2) times the period jitter.
C_WALK = 10 ** (-90 / 10) * 2 * 1e6 ** 2        # -90 dBc/Hz at 1 MHz


def walk_ps(tau):
    return math.sqrt(2 * math.pi ** 2 * C_WALK * tau) / W0 * 1e12


def test_random_walk_period_and_accumulated_jitter():
    result = clock_jitter.table(OFFSETS, C_WALK / OFFSETS ** 2, F_OUT)
    assert result["period_ps"] == pytest.approx(walk_ps(1 / F_OUT), rel=1e-3)
    for n in (1, 2, 7, 30):
        assert result["n_ui_ps"][n] == pytest.approx(walk_ps(n / (2 * F_OUT)), rel=1e-3)
    assert result["n_ui_ps"][2] == pytest.approx(result["period_ps"], rel=1e-6)
    assert 0.05 < result["period_ps"] < 0.2


def test_random_walk_cycle_to_cycle_is_root_two_of_period():
    result = clock_jitter.table(OFFSETS, C_WALK / OFFSETS ** 2, F_OUT)
    assert result["cycle_to_cycle_ps"] / result["period_ps"] == pytest.approx(math.sqrt(2), rel=1e-3)


# LOCKED LOOP
# A first-order loop around the same ring, S_phi = c / (f^2 + fc^2), saturates:
# sigma^2(tau) = (pi c / (fc w0^2)) (1 - exp(-2 pi fc tau)).
FC = 1e8
WIDE = np.geomspace(1e3, 2e9, 500)


def test_first_order_loop_saturates_as_closed_form():
    result = clock_jitter.table(WIDE, C_WALK / (WIDE ** 2 + FC ** 2), F_OUT)
    for n in (1, 4, 30):
        tau = n / (2 * F_OUT)
        expected = math.sqrt(math.pi * C_WALK / (FC * W0 ** 2) * (1 - math.exp(-2 * math.pi * FC * tau)))
        assert result["n_ui_ps"][n] == pytest.approx(expected * 1e12, rel=2e-3)
    # well below the walk's sqrt(N) growth at 30 UI
    assert result["n_ui_ps"][30] < 0.8 * walk_ps(30 / (2 * F_OUT))


# INPUTS
def test_rejects_garbled_spectra():
    good = C_WALK / OFFSETS ** 2
    with pytest.raises(BlocksError):
        clock_jitter.table(OFFSETS[::-1], good[::-1], F_OUT)
    with pytest.raises(BlocksError):
        clock_jitter.table(OFFSETS, -good, F_OUT)
    with pytest.raises(BlocksError):
        clock_jitter.table(OFFSETS, good[:-1], F_OUT)
    with pytest.raises(BlocksError):
        clock_jitter.table(OFFSETS, np.where(OFFSETS > 1e6, np.nan, good), F_OUT)
    with pytest.raises(BlocksError):
        clock_jitter.table(OFFSETS, good, 0.0)


def test_rejects_a_tail_that_falls_slower_than_one_over_f_squared():
    with pytest.raises(BlocksError, match="1/f\\^2"):
        clock_jitter.table(OFFSETS, np.full_like(OFFSETS, 1e-12), F_OUT)
    with pytest.raises(BlocksError, match="1/f\\^2"):
        clock_jitter.table(OFFSETS, C_WALK * 1e-6 / OFFSETS, F_OUT)


def test_a_steeper_tail_is_bounded_by_the_extension():
    # 1/f^3 beyond 1 MHz, cut off at the end of the band: the extension can only add jitter
    steep = C_WALK / OFFSETS ** 2 * np.minimum(1.0, 1e6 / OFFSETS)
    short = clock_jitter.table(OFFSETS, steep, F_OUT)
    assert short["period_ps"] < walk_ps(1 / F_OUT)
    assert short["period_ps"] > 0


def test_rejects_a_fractional_unit_count():
    spectrum = clock_jitter.Spectrum(OFFSETS, C_WALK / OFFSETS ** 2, F_OUT)
    with pytest.raises(BlocksError):
        clock_jitter.accumulated_ps(spectrum, 1.5)
    with pytest.raises(BlocksError):
        clock_jitter.accumulated_ps(spectrum, 0)


# BLOCKS BENCH FIGURES
def test_blocks_bench_prints_every_unit_count():
    from edeclk import blocks
    figures = blocks.clock_jitter_figures({"offset_hz": OFFSETS, "total": C_WALK / OFFSETS ** 2})
    assert [f"jitter_ui{n}_ps" for n in range(1, 31)] == [name for name in figures if name.startswith("jitter_ui")]
    assert figures["jitter_ui2_ps"] == pytest.approx(figures["jitter_period_ps"], rel=1e-6)
    assert figures["jitter_cycle_to_cycle_ps"] > figures["jitter_period_ps"]
