import math

import pytest

from edeclk import model, pump_dc
from edeclk.pump_dc import PumpError


def figures(offset_a=1.5, offset_b=0.8, offset_c=-4.0):
    return {"iup_a_ua": 28.0, "idn_a_ua": 27.0, "offset_off_a_mv": offset_a, "offset_up_a_mv": -3.0,
            "offset_dn_a_mv": 5.0, "iup_b_ua": 40.0, "idn_b_ua": 39.0, "offset_off_b_mv": offset_b,
            "offset_up_b_mv": -4.0, "offset_dn_b_mv": 6.0, "iup_c_ua": 145.0, "idn_c_ua": 139.0,
            "offset_off_c_mv": offset_c, "offset_up_c_mv": -18.0, "offset_dn_c_mv": 20.0, "iunit_ua": 1.2,
            "divider_ohm": 790.0, "gain_sink_ua": 63.0, "gain_source_ua": 59.0}


# STATIC PHASE FROM THE PARKED CHARGE
def test_parked_phase_known_answer():
    # 13 aC per mV times 4 mV over a 26 uA mean is 2 ps
    assert pump_dc.parked_phase_ps(13.0, 4.0, 27.0, 25.0) == pytest.approx(2.0)


def test_parked_phase_keeps_the_offset_sign():
    assert pump_dc.parked_phase_ps(13.0, -4.0, 27.0, 25.0) == pytest.approx(-2.0)


def test_parked_phase_scales_with_charge_and_current():
    base = pump_dc.parked_phase_ps(10.0, 3.0, 30.0, 30.0)
    assert pump_dc.parked_phase_ps(20.0, 3.0, 30.0, 30.0) == pytest.approx(2 * base)
    assert pump_dc.parked_phase_ps(10.0, 3.0, 60.0, 60.0) == pytest.approx(base / 2)


@pytest.mark.parametrize("args", [(-1.0, 3.0, 30.0, 30.0), (10.0, math.nan, 30.0, 30.0),
                                  (10.0, 3.0, 0.0, 30.0), (10.0, 3.0, 30.0, -5.0), ("ten", 3.0, 30.0, 30.0)])
def test_parked_phase_rejects_bad_input(args):
    with pytest.raises(PumpError):
        pump_dc.parked_phase_ps(*args)


# MISMATCH
def test_mismatch_known_answer_and_sign():
    assert pump_dc.mismatch_pct(110.0, 90.0) == pytest.approx(20.0)
    assert pump_dc.mismatch_pct(90.0, 110.0) == pytest.approx(-20.0)


def test_mismatch_needs_positive_currents():
    with pytest.raises(PumpError):
        pump_dc.mismatch_pct(0.0, 30.0)


# WORST AND SPREAD
def test_worst_in_both_orders():
    assert pump_dc.worst([1.0, -5.0, 3.0]) == -5.0
    assert pump_dc.worst([3.0, -5.0, 1.0]) == -5.0
    assert pump_dc.worst([-2.0, 6.0]) == 6.0
    assert pump_dc.worst([6.0, -2.0]) == 6.0


def test_worst_rejects_empty_and_non_finite():
    with pytest.raises(PumpError):
        pump_dc.worst([])
    with pytest.raises(PumpError):
        pump_dc.worst([1.0, math.inf])


def test_spread_known_answer():
    mean, sd, low, high = pump_dc.spread([1.0, 3.0])
    assert (mean, low, high) == (2.0, 1.0, 3.0)
    assert sd == pytest.approx(math.sqrt(2))


def test_spread_needs_two_values():
    with pytest.raises(PumpError):
        pump_dc.spread([1.0])


# RUN FIGURES
def test_codes_are_the_least_typical_and_greatest():
    assert pump_dc.CODES == (24, model.CODE_TYPICAL, 125)
    assert model.CODE_TYPICAL == 33


def test_split_codes_maps_suffixes_to_codes():
    by_code, common = pump_dc.split_codes(figures())
    assert by_code[24]["iup"] == 28.0 and by_code[33]["iup"] == 40.0 and by_code[125]["iup"] == 145.0
    assert by_code[24]["offset_off"] == 1.5 and by_code[33]["offset_off"] == 0.8
    assert by_code[125]["offset_off"] == -4.0
    assert common["iunit_ua"] == 1.2


@pytest.mark.parametrize("key", ["offset_off_b_mv", "idn_a_ua", "iup_c_ua", "gain_sink_ua"])
def test_split_codes_fails_on_a_missing_figure(key):
    run = figures()
    del run[key]
    with pytest.raises(PumpError):
        pump_dc.split_codes(run)


def test_split_codes_fails_on_a_garbled_figure():
    run = figures()
    run["offset_up_a_mv"] = "nan"
    with pytest.raises(PumpError):
        pump_dc.split_codes(run)


def test_identical_seeds_fail():
    one = pump_dc.split_codes(figures())[0]
    other = pump_dc.split_codes(figures(offset_c=-2.5))[0]
    pump_dc.distinct([one, other])
    with pytest.raises(PumpError):
        pump_dc.distinct([one, dict(one)])


# GAIN STEP RATIO
def test_step_ratio_known_answer():
    # a mean step of 50 uA against 100 uA at code 125 is 62.5 weights
    assert pump_dc.step_ratio(60.0, 40.0, 110.0, 90.0, 125) == pytest.approx(62.5)


def test_step_ratio_follows_the_step_and_the_pump():
    base = pump_dc.step_ratio(60.0, 40.0, 110.0, 90.0, 125)
    assert pump_dc.step_ratio(120.0, 80.0, 110.0, 90.0, 125) == pytest.approx(2 * base)
    assert pump_dc.step_ratio(60.0, 40.0, 220.0, 180.0, 125) == pytest.approx(base / 2)


@pytest.mark.parametrize("args", [(-60.0, 40.0, 110.0, 90.0, 125), (60.0, 0.0, 110.0, 90.0, 125),
                                  (60.0, 40.0, math.nan, 90.0, 125), (60.0, 40.0, 110.0, 90.0, 0),
                                  (60.0, "forty", 110.0, 90.0, 125), (60.0, 40.0, 110.0, None, 125)])
def test_step_ratio_rejects_bad_input(args):
    with pytest.raises(PumpError):
        pump_dc.step_ratio(*args)


def test_deviation_known_answer_and_sign():
    assert pump_dc.deviation_pct([1.0, 1.0, 1.06]) == pytest.approx(100 * 0.04 / 1.02)
    assert pump_dc.deviation_pct([1.0, 1.0, 0.94]) == pytest.approx(-100 * 0.04 / 0.98)


def test_deviation_rejects_one_value_and_garbage():
    with pytest.raises(PumpError):
        pump_dc.deviation_pct([1.0])
    with pytest.raises(PumpError):
        pump_dc.deviation_pct([1.0, math.nan])


def test_summary_carries_the_step_ratio():
    records = []
    for scale in (1.0, 1.02, 0.98):
        by_code, common = pump_dc.split_codes(dict(figures(offset_b=0.8 * scale), gain_sink_ua=63.0 * scale,
                                                   gain_source_ua=59.0 * scale))
        by_code.update(common)
        records.append(by_code)
    points = (0.2, 0.35, 0.5)
    parked = {(code, vctrl): 10.0 for code in pump_dc.CODES for vctrl in points}
    _, bias = pump_dc.summarise(points, parked, {vctrl: records for vctrl in points})
    # (63 + 59) / (145 + 139) weights of 125 at the middle seed
    assert bias["ratio_weight"][0] == pytest.approx(122.0 / 284.0 * 125)
    assert bias["ratio_weight_worst_pct"] == pytest.approx(2.0)
    assert bias["ratio_unit"][0] == pytest.approx(61.0 / 1.2)


def test_summary_fails_on_a_missing_pump_current():
    by_code, common = pump_dc.split_codes(figures())
    by_code.update(common)
    broken = dict(by_code)
    broken[125] = dict(by_code[125], idn=0.0)
    points = (0.2, 0.35, 0.5)
    parked = {(code, vctrl): 10.0 for code in pump_dc.CODES for vctrl in points}
    with pytest.raises(PumpError):
        pump_dc.summarise(points, parked, {vctrl: [by_code, broken] for vctrl in points})
