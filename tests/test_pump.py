import io

import numpy as np
import pytest

from edeclk import measure, model, pump, spice
from edeclk.spice import Run

PS = 1e-12
UP = 33e-6
DN = 36e-6


def charge(x, x0, up=UP, dn=DN):
    # net charge per cycle with the UP slope for a lagging fb and the DN slope for a leading one
    x = np.asarray(x, dtype=float)
    at_zero = -(up if x0 >= 0 else dn) * x0
    return at_zero + np.where(x >= 0, up * x, dn * x)


# STATIC PHASE FROM ONE CYCLE
@pytest.mark.parametrize("x0", [-7 * PS, 5 * PS, -22 * PS, 18 * PS])
def test_static_phase_known_answer_at_zero_skew(x0):
    assert pump.static_phase(float(charge(0.0, x0)), UP, DN, 0.0) == pytest.approx(x0, abs=1e-16)


@pytest.mark.parametrize("x0", [-7 * PS, 5 * PS, -22 * PS, 18 * PS])
@pytest.mark.parametrize("skew", [-1.5 * PS, 1.5 * PS])
def test_static_phase_known_answer_beside_the_slope_change(x0, skew):
    # exact where the skew and the answer lie on one side of zero; across it the two slopes' difference over the
    # skew is the error, here 3 uA of 33 over 1.5 ps
    found = pump.static_phase(float(charge(skew, x0)), UP, DN, skew)
    if (skew > 0) == (x0 > 0):
        assert found == pytest.approx(x0, abs=1e-16)
    assert found == pytest.approx(x0, abs=(DN - UP) / UP * abs(skew) * 1.01)


def test_static_phase_sign_follows_the_net_charge():
    # a net DN charge is cancelled by a lagging fb, a net UP charge by a leading one
    assert pump.static_phase(-1e-16, UP, DN, 0.0) > 0
    assert pump.static_phase(1e-16, UP, DN, 0.0) < 0


@pytest.mark.parametrize("values", [(np.nan, UP, DN, 0.0), (1e-16, UP, float("inf"), 0.0), (1e-16, UP, DN, np.nan),
                                    (1e-16, 0.0, DN, 0.0), (1e-16, UP, -DN, 0.0)])
def test_static_phase_rejects_a_garbled_charge_or_current(values):
    with pytest.raises(pump.PumpError):
        pump.static_phase(*values)


# LEG CURRENTS
def leg_waves(t, up_unit, dn_unit):
    # each leg's p source drain current (negative) and n source drain current, in weight order
    waves = []
    for bit in range(7):
        waves += [np.full_like(t, -up_unit * 2 ** bit), np.full_like(t, dn_unit * 2 ** bit)]
    return waves


def test_leg_currents_sum_the_enabled_legs_only():
    t = np.linspace(0.0, 1e-6, 11)
    waves = leg_waves(t, 1e-6, 1.1e-6)
    waves[2] = np.full_like(t, -50e-6)       # leg 1 is off at code 65 and must not count
    up, dn = pump.leg_currents(t, waves, 0b1000001, 0.5e-6)
    assert up == pytest.approx(65e-6)
    assert dn == pytest.approx(71.5e-6)


def test_leg_currents_need_all_fourteen_waves():
    t = np.linspace(0.0, 1e-6, 11)
    with pytest.raises(pump.PumpError):
        pump.leg_currents(t, leg_waves(t, 1e-6, 1e-6)[:13], 33, 0.5e-6)


# WORST CASE
def case(seed, phase):
    return pump.Case(seed, 0.35, 33, phase, UP, DN)


def test_worst_takes_the_largest_magnitude_in_either_order():
    small, large = case(1, 4 * PS), case(2, -9 * PS)
    assert pump.worst([small, large]).seed == 2
    assert pump.worst([large, small]).seed == 2
    assert pump.worst([case(3, 9.5 * PS), large]).seed == 3


def test_worst_fails_without_a_finite_phase():
    with pytest.raises(pump.PumpError):
        pump.worst([])
    with pytest.raises(pump.PumpError):
        pump.worst([case(1, 4 * PS), case(2, float("nan"))])


# CODES AND LEVELS
def test_codes_are_the_range_ends_and_the_typical_code():
    assert pump.CODES == (24, 33, 125)
    assert pump.CODES == (model.CODE_MIN, model.CODE_TYPICAL, model.CODE_MAX)


def test_blocks_cover_the_window_and_end_each_level_on_the_least_code():
    cases = pump.blocks(0.7, pump.CODES)
    assert len(cases) == 9
    assert sorted({level for level, _ in cases}) == pytest.approx([0.2, 0.35, 0.5])
    assert [code for level, code in cases if level == 0.2] == [33, 125, 24]


# SETTLING
def test_settling_follows_the_change_before_each_block():
    assert pump.settle_cycles(None, (0.2, 33)) == pump.FIRST_SETTLE_CYCLES
    assert pump.settle_cycles((0.2, 24), (0.35, 33)) == pump.LEVEL_SETTLE_CYCLES
    assert pump.settle_cycles((0.35, 125), (0.2, 24)) == pump.LEVEL_SETTLE_CYCLES
    # 33 to 125 turns on the legs of weight 4, 8, 16 and 64, and 125 to 33 only turns legs off
    assert pump.settle_cycles((0.2, 33), (0.2, 125)) == pump.CODE_SETTLE_CYCLES
    assert pump.settle_cycles((0.2, 125), (0.2, 33)) == pump.LEGS_OFF_SETTLE_CYCLES
    assert pump.settle_cycles((0.2, 125), (0.2, 24)) == pump.LEGS_OFF_SETTLE_CYCLES
    assert pump.settle_cycles((0.2, 24), (0.2, 33)) == pump.CODE_SETTLE_CYCLES
    assert pump.LEGS_OFF_SETTLE_CYCLES < pump.CODE_SETTLE_CYCLES < pump.LEVEL_SETTLE_CYCLES


def test_schedule_settles_each_block_for_its_change():
    plan_blocks = pump.blocks(0.7, pump.CODES)
    plan = pump.schedule(0.7, plan_blocks)
    assert plan.measured[0] == pump.FIRST_SETTLE_CYCLES
    gaps = [later - earlier - 1 for earlier, later in zip(plan.measured, plan.measured[1:])]
    idle = pump.IDLE_CYCLES
    level, code, off = pump.LEVEL_SETTLE_CYCLES, pump.CODE_SETTLE_CYCLES, pump.LEGS_OFF_SETTLE_CYCLES
    assert gaps == [code, off, idle + level, code, off, idle + level, code, off]
    # the clocks run for each block's measured cycle alone, and the drift is judged a cycle before it
    assert plan.active == plan.measured
    for at, k in zip(plan.settled, plan.measured):
        assert plan.edges[k - 1] - pump.HOLD_START - 0.1e-9 < at < plan.edges[k - 1] - pump.HOLD_START


def clock_edges(text, name, vdd=0.7):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    values = np.array(line[line.index("PWL(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    t, v = values[:, 0], values[:, 1]
    return measure.crossings(t, v, vdd / 2), measure.crossings(t, v, vdd / 2, rising=False)


def test_clocks_run_together_on_the_active_edges_only():
    plan_blocks = pump.blocks(0.7, pump.CODES)[:3]
    plan = pump.schedule(0.7, plan_blocks)
    ref_rise, ref_fall = clock_edges(plan.text, "Vref")
    fb_rise, fb_fall = clock_edges(plan.text, "Vfb")
    active = np.array(plan.active)
    assert ref_rise == pytest.approx(plan.edges[active], abs=1e-15)
    assert fb_rise == pytest.approx(ref_rise, abs=1e-15)
    assert fb_fall == pytest.approx(ref_fall, abs=1e-15)
    assert ref_fall - ref_rise == pytest.approx(np.full(len(active), pump.PERIOD / 2 - pump.EDGE), abs=1e-15)


def test_settle_drift_reads_the_largest_move_over_the_span():
    t = np.linspace(0.0, 1e-6, 1001)
    # 1 mV/us and -3 mV/us: the steeper node moves 0.3 mV over 100 ns, in either order
    slow, fast = 0.3 + 1e-3 * t / 1e-6, 0.4 - 3e-3 * t / 1e-6
    for waves in ([slow, fast], [fast, slow]):
        assert pump.settle_drift(t, waves, [0.5e-6, 0.9e-6]) == pytest.approx(0.3e-3 * pump.DRIFT_SPAN / 100e-9)
    # an exponential with the replica's 125 ns moves further over the span than it has left
    tau, at = 125e-9, 0.6e-6
    wave = 0.3 + 1e-3 * np.exp(-t / tau)
    left = 1e-3 * np.exp(-at / tau)
    assert pump.settle_drift(t, [wave], [at]) > left
    assert pump.settle_drift(t, [wave], [at]) == pytest.approx(left * (np.exp(pump.DRIFT_SPAN / tau) - 1), rel=1e-3)


def test_settle_drift_fails_on_a_missing_or_garbled_wave():
    t = np.linspace(0.0, 1e-6, 1001)
    wave = 0.3 + 0 * t
    with pytest.raises(pump.PumpError):
        pump.settle_drift(t, [], [0.5e-6])
    with pytest.raises(pump.PumpError):
        pump.settle_drift(t, [wave[:-1]], [0.5e-6])
    with pytest.raises(pump.PumpError):
        pump.settle_drift(t, [np.where(t > 0.4e-6, np.nan, wave)], [0.5e-6])
    with pytest.raises(pump.PumpError):
        pump.settle_drift(t, [wave], [1.2e-6])
    with pytest.raises(pump.PumpError):
        pump.settle_drift(t, [wave], [0.05e-6])
    with pytest.raises(pump.PumpError):
        pump.settle_drift(t, [wave], [])


# ANALYSIS OF A SYNTHETIC RUN
def synthetic(plan, plan_blocks, x0, skew=1.5 * PS, vdd=0.7, c1=64e-12, c2=2.2e-12):
    # the clocks skew apart at the pins, each block's net charge on the filter's zero node, and leg currents
    # that give UP and DN in proportion to the code
    t = np.arange(0.0, plan.t_stop, 5 * PS)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    for k in plan.active:
        for wave, at in ((ref, plan.edges[k]), (fb, plan.edges[k] + skew)):
            wave += vdd * np.clip((t - at) / 20e-12 + 0.5, 0, 1)
            wave -= vdd * np.clip((t - at - pump.PERIOD / 2) / 20e-12 + 0.5, 0, 1)
    zero = np.full_like(t, 0.35)
    for (_, code), k in zip(plan_blocks, plan.measured):
        q = charge(skew, x0, UP * code / 33, DN * code / 33)
        zero += q / c1 * (t > plan.edges[k] + 0.2e-9)
    currents = (t, leg_waves(t, UP / 33, DN / 33))
    return t, [ref, fb, np.full_like(t, 0.35), zero], c1, c2, currents


@pytest.mark.parametrize("x0", [-6 * PS, 11 * PS])
def test_analyse_reads_the_static_phase_and_its_sign(x0):
    plan_blocks = pump.blocks(0.7, pump.CODES)[:3]
    plan = pump.schedule(0.7, plan_blocks)
    t, waves, c1, c2, currents = synthetic(plan, plan_blocks, x0)
    cases, leaks, skew = pump.analyse(plan, plan_blocks, 1, t, waves, c1, c2, 0.7, currents)
    assert len(cases) == len(plan_blocks)
    # the buffers' skew lies beside the slope change, which costs under 0.15 ps here
    for (_, code), found in zip(plan_blocks, cases):
        assert found.phase_s == pytest.approx(x0, abs=0.15 * PS)
        assert (found.up_a, found.dn_a) == pytest.approx((UP * code / 33, DN * code / 33), rel=1e-9)
    assert skew == pytest.approx(1.5 * PS, abs=0.05 * PS)
    assert leaks == pytest.approx([0.0])


def test_analyse_fails_on_a_missing_fb_edge():
    plan_blocks = pump.blocks(0.7, pump.CODES)[:3]
    plan = pump.schedule(0.7, plan_blocks)
    t, waves, c1, c2, currents = synthetic(plan, plan_blocks, 0.0)
    k = plan.measured[1]
    waves[1][(t > plan.edges[k] - 0.5e-9) & (t < plan.edges[k] + 1.5e-9)] = 0.0
    with pytest.raises(pump.PumpError):
        pump.analyse(plan, plan_blocks, 1, t, waves, c1, c2, 0.7, currents)


# REPORT
def good_figures():
    return {"static_phase_error_ps": 6.0, "worst_seed": 1, "least_code_phase_ps": 5.3, "unit_current_min_ua": 1.1,
            "low_bias_phase_ps": 6.0, "filter_leak_na": -6.2, "pump_cpu_s": 500.0}


def test_report_prints_the_figures():
    out = io.StringIO()
    assert pump.report(good_figures(), out=out, err=io.StringIO()) == 0
    assert "static_phase_error_ps = 6" in out.getvalue()


@pytest.mark.parametrize("garble", [None, float("nan"), "6.0"])
def test_report_fails_on_a_missing_or_garbled_figure(garble):
    figures = good_figures()
    if garble is None:
        del figures["static_phase_error_ps"]
    else:
        figures["static_phase_error_ps"] = garble
    out, err = io.StringIO(), io.StringIO()
    assert pump.report(figures, out=out, err=err) == 1
    assert "static_phase_error_ps" in err.getvalue()
    assert "static_phase_error_ps =" not in out.getvalue()


# FIGURES OF THE SEEDS
def seed_result(seed, phases, unit=1.2e-6, leak=-6e-9):
    # one seed's cases over the bench's blocks, phases given per (level index, code)
    levels = list(pump.levels(0.7))
    cases = [pump.Case(seed, level, code, phases.get((levels.index(level), code), 1e-12), unit * code,
                       1.1 * unit * code)
             for level, code in pump.blocks(0.7, pump.CODES)]
    return cases, [leak, leak / 2, leak / 3], 1e-3


def test_figures_name_the_worst_seed_and_the_target_in_either_order():
    first = seed_result(1, {(2, 24): -9 * PS})
    second = seed_result(2, {(0, 125): 12 * PS, (0, 24): 7 * PS}, unit=1.1e-6)
    for results in ([first, second], [second, first]):
        figures = pump.figures_of(results, pump.CODES)
        assert figures["static_phase_error_ps"] == pytest.approx(12)
        assert (figures["worst_seed"], figures["worst_code"]) == (2, 125)
        assert figures["worst_level_v"] == pytest.approx(0.2)
        assert figures["least_code_phase_ps"] == pytest.approx(-9)
        assert figures["least_code_worst_seed"] == 1
        assert (figures["least_code"], figures["typical_code"], figures["greatest_code"]) == (24, 33, 125)
        assert figures["unit_current_min_ua"] == pytest.approx(1.1)
        assert figures["low_bias_seed"] == 2
        assert figures["static_phase_target_ps"] == pytest.approx(15)
        assert figures["static_phase_target_margin_ps"] == pytest.approx(3)
        assert figures["seeds"] == 2


def test_figures_over_the_target_give_a_negative_margin():
    figures = pump.figures_of([seed_result(1, {(1, 33): -18 * PS})], pump.CODES)
    assert figures["static_phase_target_margin_ps"] == pytest.approx(-3)


def test_figures_fail_without_the_typical_code():
    cases, leaks, drift = seed_result(1, {})
    cases = [case for case in cases if case.code != 33]
    with pytest.raises(pump.PumpError):
        pump.figures_of([(cases, leaks, drift)], pump.CODES)


def test_seed_count_needs_a_standalone_corner(capsys):
    with pytest.raises(SystemExit):
        pump.main(["--seeds", "2"])
    with pytest.raises(SystemExit):
        pump.main(["--corner", "tt_25C_0v70", "--seeds", "0"])
    with pytest.raises(SystemExit):
        pump.main(["--corner", "tt_25C_0v70", "--seeds", "31"])


# RUN SEED
def fake_ngspice(deck, folder, out):
    out.write("END_OF_RUN\n")
    return 0, 0.0


def test_run_seed_replaces_the_header_seed(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_ngspice", fake_ngspice)
    header = tmp_path / "corner_header.spice"
    header.write_text("* tt\n.option seed=1\n.temp 25\n")
    netlist = tmp_path / "corner_cells.spice"
    netlist.write_text("")
    run = Run(tmp_path / "run", header, netlist, top=False)
    run.simulate("pump_static.sp", {"t_stop": 1e-9}, "a", seed=7, options={"reltol": 1e-4})
    assert ".option seed" not in (run.folder / "header.spice").read_text()
    bench = (run.folder / "bench.spice").read_text().splitlines()
    assert ".option seed=7" in bench and ".option reltol=0.0001" in bench
    # a later run without a seed keeps the header as it came
    run.simulate("pump_static.sp", {"t_stop": 1e-9}, "b")
    assert (run.folder / "header.spice").read_text() == header.read_text()
    assert ".option" not in (run.folder / "bench.spice").read_text()


# NOMINAL START
def test_nominal_start_gives_the_preset_deck_every_parameter_it_reads(tmp_path, monkeypatch):
    import re
    from edeclk.spice import ROOT
    taken = {}

    def fake_simulate(self, deck, params, name, **kwargs):
        taken.update(params)
        return {"ic_" + node: 0.35 for node in pump.PRESET_NODES}

    monkeypatch.setattr(Run, "simulate", fake_simulate)
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    bench = pump.SeedBench(tmp_path / "run", header, cells, 0.7, pump.CODES)
    bench.nominal()
    deck = (ROOT / "benches" / "loop_preset.sp").read_text()
    defined = set(re.findall(r"^\.param\s+(\w+)", deck, re.MULTILINE)) | {"vdd"}
    names = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
    read = {name for expression in re.findall(r"\{([^}]*)\}", deck) for name in names.findall(expression)}
    assert read - defined - set(taken) <= {"res_scale", "cap_scale", "vt_sigma", "wire_cap"}
    # the typical code is held through the deck's code step, at vdd/2
    assert all(taken[f"code_b{k}"] == taken[f"start_code_b{k}"] for k in range(7))
    assert taken["gain_up"] == taken["gain_dn"] == taken["start_gain_up"] == taken["start_gain_dn"] == 0
