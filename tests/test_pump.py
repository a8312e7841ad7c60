import io
from pathlib import Path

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


# SCHEDULE
def test_schedule_holds_the_block_for_the_drift_span_before_the_release():
    plan = pump.schedule(0.7, (0.2, 33), False)
    k = plan.measured
    assert k == pump.HELD_CYCLES
    release = plan.edges[k] - pump.RELEASE_LEAD
    assert release - 0.1e-9 < plan.settled < release
    assert plan.settled - pump.DRIFT_SPAN > 0
    assert plan.idle is None
    # the run ends just after the charge sample a period after the edge
    assert plan.edges[k + 1] - pump.SAMPLE_LEAD < plan.t_stop < plan.edges[k + 1]


def test_schedule_adds_the_idle_window_only_when_asked():
    plan = pump.schedule(0.7, (0.2, 24), True)
    k = plan.measured
    assert plan.idle == (k + 1, k + 1 + pump.IDLE_CYCLES)
    assert plan.edges[plan.idle[1]] - pump.SAMPLE_LEAD < plan.t_stop < plan.edges[plan.idle[1]]


def source_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    values = np.array(line[line.index("PWL(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    return values[:, 0], values[:, 1]


def clock_edges(text, name, vdd=0.7):
    t, v = source_points(text, name)
    return measure.crossings(t, v, vdd / 2), measure.crossings(t, v, vdd / 2, rising=False)


def test_clocks_rise_together_once_on_the_measured_edge():
    plan = pump.schedule(0.7, (0.35, 125), True)
    ref_rise, ref_fall = clock_edges(plan.text, "Vref")
    fb_rise, fb_fall = clock_edges(plan.text, "Vfb")
    assert ref_rise == pytest.approx([plan.edges[plan.measured]], abs=1e-15)
    assert fb_rise == pytest.approx(ref_rise, abs=1e-15)
    assert len(ref_fall) == len(fb_fall) == 0


def test_schedule_holds_the_level_code_and_enable_from_the_start():
    plan = pump.schedule(0.7, (0.5, 0b0011000), False)
    assert source_points(plan.text, "Vlevel")[1] == pytest.approx([0.5])
    assert [source_points(plan.text, f"Vcode{bit}")[1][0] for bit in range(7)] == pytest.approx(
        [0, 0, 0, 0.7, 0.7, 0, 0])
    assert source_points(plan.text, "Vpfd_en")[1] == pytest.approx([0.7])
    assert source_points(pump.schedule(0.7, (0.5, 24), False, enable=False).text, "Vpfd_en")[1] == pytest.approx([0])
    t, hold = source_points(plan.text, "Vhold")
    assert hold[0] == 1 and hold[-1] == 0
    assert t[-1] == pytest.approx(plan.edges[plan.measured] - pump.RELEASE_LEAD + pump.RAMP)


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


# ANALYSIS OF SYNTHETIC RUNS
def synthetic(plan, block, x0, skew=1.5 * PS, vdd=0.7, c1=64e-12, c2=2.2e-12, leak=0.0):
    # the clocks skew apart at the pins, the block's net charge on the filter's zero node, a leakage after the
    # release, and leg currents that give UP and DN in proportion to the code
    _, code = block
    t = np.arange(0.0, plan.t_stop, 5 * PS)
    k = plan.measured
    ref = vdd * np.clip((t - plan.edges[k]) / 20e-12 + 0.5, 0, 1)
    fb = vdd * np.clip((t - plan.edges[k] - skew) / 20e-12 + 0.5, 0, 1)
    q = charge(skew, x0, UP * code / 33, DN * code / 33)
    release = plan.edges[k] - pump.RELEASE_LEAD
    vctrl = 0.35 + leak * np.clip(t - release, 0, None) / (c1 + c2)
    zero = vctrl + q / c1 * (t > plan.edges[k] + 0.2e-9)
    waves = [ref, fb, vctrl, zero, 0 * t, 0 * t, vdd + 0 * t]
    return t, waves, c1, c2, (t, leg_waves(t, UP / 33, DN / 33))


@pytest.mark.parametrize("x0", [-6 * PS, 11 * PS])
def test_analyse_reads_the_static_phase_and_its_sign(x0):
    for block in pump.blocks(0.7, pump.CODES)[:3]:
        plan = pump.schedule(0.7, block, False)
        t, waves, c1, c2, currents = synthetic(plan, block, x0)
        found, leak = pump.analyse(plan, block, 1, t, waves, c1, c2, 1.5 * PS, currents)
        # the buffers' skew lies beside the slope change, which costs under 0.15 ps here
        assert found.phase_s == pytest.approx(x0, abs=0.15 * PS)
        assert (found.up_a, found.dn_a) == pytest.approx((UP * block[1] / 33, DN * block[1] / 33), rel=1e-9)
        assert (found.level, found.code) == block
        assert leak is None


def test_analyse_reads_the_leakage_over_the_idle_window():
    block = (0.2, 24)
    plan = pump.schedule(0.7, block, True)
    t, waves, c1, c2, currents = synthetic(plan, block, 0.0, leak=-10e-9)
    _, leak = pump.analyse(plan, block, 1, t, waves, c1, c2, 1.5 * PS, currents)
    assert leak == pytest.approx(-10e-9, rel=1e-6)


def test_analyse_counts_the_leakage_over_the_measured_cycle():
    # a filter that loses 10 nA needs that charge back from the pump every cycle, so fb lags by it
    block = (0.2, 24)
    plan = pump.schedule(0.7, block, False)
    t, waves, c1, c2, currents = synthetic(plan, block, 0.0, skew=0.0, leak=-10e-9)
    found, _ = pump.analyse(plan, block, 1, t, waves, c1, c2, 0.0, currents)
    assert found.phase_s == pytest.approx(10e-9 * pump.PERIOD / (UP * 24 / 33), rel=1e-6)


def pin_runs(skews, vdd=0.7):
    runs = []
    for index, skew in enumerate(skews):
        block = pump.blocks(vdd, pump.CODES)[index]
        plan = pump.schedule(vdd, block, False)
        t, waves, _, _, _ = synthetic(plan, block, 0.0, skew=skew, vdd=vdd)
        runs.append((plan, t, waves))
    return runs


@pytest.mark.parametrize("skew", [1.5 * PS, -2.0 * PS])
def test_pin_skew_is_the_median_of_the_blocks(skew):
    found = pump.pin_skew(1, pin_runs([skew, skew + 0.2 * PS, skew - 0.1 * PS]), 0.7)
    assert found == pytest.approx(skew, abs=0.02 * PS)


def test_pin_skew_fails_on_a_missing_or_straying_edge():
    runs = pin_runs([1.5 * PS] * 3)
    plan, t, waves = runs[1]
    waves[1] = 0 * t
    with pytest.raises(pump.PumpError):
        pump.pin_skew(1, runs, 0.7)
    with pytest.raises(pump.PumpError):
        pump.pin_skew(1, pin_runs([1.5 * PS, 1.5 * PS, 5.0 * PS]), 0.7)
    with pytest.raises(pump.PumpError):
        pump.pin_skew(1, [], 0.7)


def test_start_checks_pass_a_running_bias_and_a_cleared_pfd():
    pump.check_cleared(0.001, 0.0, 0.699, 0.7, "run")
    start = {"vbn": 0.36, "vbp": 0.35}
    pump.check_start([np.full(3, 0.37), np.full(3, 0.34), np.full(3, 0.3), np.full(3, 0.3)], start, "run")


@pytest.mark.parametrize("levels", [(0.7, 0.0, 0.7), (0.0, 0.7, 0.7), (0.0, 0.0, 0.378), (0.33, 0.33, 0.38)])
def test_start_checks_fail_on_a_pfd_that_is_not_cleared(levels):
    with pytest.raises(pump.PumpError):
        pump.check_cleared(*levels, 0.7, "run")


def test_start_checks_fail_on_a_bias_stuck_off():
    start = {"vbn": 0.36, "vbp": 0.35}
    with pytest.raises(pump.PumpError):
        pump.check_start([np.full(3, 0.0), np.full(3, 0.34), np.full(3, 0.3), np.full(3, 0.3)], start, "run")
    with pytest.raises(pump.PumpError):
        pump.check_start([np.full(3, 0.37), np.full(3, 0.7), np.full(3, 0.3), np.full(3, 0.3)], start, "run")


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
def write_point(path, levels):
    # an ngspice ASCII raw file of one operating point
    lines = ["Title: pump", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(levels)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\tv({name})\tvoltage" for k, name in enumerate(levels)]
    lines += ["Values:", " 0\t" + "\n\t".join(f"{value:.9g}" for value in levels.values())]
    Path(path).write_text("\n".join(lines) + "\n")


def nominal_bench(tmp_path, monkeypatch, cleared=True, vbn=0.36):
    taken = []

    def fake_simulate(self, deck, params, name, **kwargs):
        nodesets = (self.folder / "nodeset.spice").read_text()
        enabled = "Vpfd_en pfd_en_src 0 PWL(0 0.7)" in (self.folder / "schedule.spice").read_text()
        taken.append((name, dict(params), nodesets, enabled))
        up = 0.0 if cleared or not enabled else 0.33
        write_point(self.folder / "start_point.raw", {"vbn": vbn, "vbp": 0.35, "up": up, "dn": up,
                                                       "xpfd.rstd": 0.7 if enabled and cleared else 0.0,
                                                       "xpfd.un3": 0.0 if enabled else 0.7, "level": 0.2})
        return {}

    monkeypatch.setattr(Run, "simulate", fake_simulate)
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    return pump.SeedBench(tmp_path / "run", header, cells, 0.7, pump.CODES), taken


def test_nominal_points_start_from_the_reset_point_with_the_pfd_cleared(tmp_path, monkeypatch):
    bench, taken = nominal_bench(tmp_path, monkeypatch)
    points = bench.nominal()
    assert len(points) == 9
    assert [name for name, *_ in taken][:4] == ["reset0", "start0", "reset1", "start1"]
    for name, params, nodesets, enabled in taken:
        assert params["start_only"] == 1 and params["mismatch"] == 0
        assert enabled == name.startswith("start")
        if enabled:
            # the cleared levels replace the reset point's, and no source's node takes a nodeset
            assert ".nodeset v(xpfd.rstd)=0.7" in nodesets and ".nodeset v(xpfd.un3)=0" in nodesets
            assert "v(level)" not in nodesets
        else:
            assert ".nodeset" not in nodesets


def test_nominal_fails_on_a_pfd_left_at_mid_rail(tmp_path, monkeypatch):
    bench, _ = nominal_bench(tmp_path, monkeypatch, cleared=False)
    with pytest.raises(pump.PumpError):
        bench.nominal()


def test_nominal_fails_on_a_bias_stuck_off(tmp_path, monkeypatch):
    bench, _ = nominal_bench(tmp_path, monkeypatch, vbn=0.0)
    with pytest.raises(pump.PumpError):
        bench.nominal()


def test_nominal_fails_without_an_operating_point(tmp_path, monkeypatch):
    bench, _ = nominal_bench(tmp_path, monkeypatch)

    def no_point(self, deck, params, name, **kwargs):
        (self.folder / "start_point.raw").write_text("Title: pump\nPlotname: constants\n")
        return {}

    monkeypatch.setattr(Run, "simulate", no_point)
    with pytest.raises(spice.SimError):
        bench.nominal()


# BLOCK RUNS
def test_block_run_gives_the_deck_every_parameter_it_reads(tmp_path, monkeypatch):
    import re
    from edeclk.spice import ROOT
    bench, taken = nominal_bench(tmp_path, monkeypatch)

    def fake_simulate(self, deck, params, name, **kwargs):
        taken.append(params)
        for wave in ("static", "source", "slow"):
            (self.folder / f"{wave}_wave.txt").write_text("0 0\n")
        return {}

    monkeypatch.setattr(Run, "simulate", fake_simulate)
    run = Run(tmp_path / "block", tmp_path / "header.spice", tmp_path / "cells.spice", top=False)
    bench.block_run(run, "block0", pump.schedule(0.7, (0.2, 33), False), {"vbn": 0.36}, 3)
    deck = (ROOT / "benches" / "pump_static.sp").read_text()
    names = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
    read = {name for expression in re.findall(r"\{([^}]*)\}", deck) for name in names.findall(expression)}
    read -= {"v", "hold", "vctrl", "level", "xlpf"}
    assert read - set(taken[0]) <= {"vdd", "cap_scale", "wire_cap", "wire_scale"}
    assert taken[0]["mismatch"] == 1 and taken[0]["start_only"] == 0
    assert ".nodeset v(vbn)=0.36" in (run.folder / "nodeset.spice").read_text()
    assert all((run.folder / f"block0_{wave}_wave.txt").exists() for wave in ("static", "source", "slow"))


def test_block_run_fails_when_the_deck_writes_no_waves(tmp_path, monkeypatch):
    bench, _ = nominal_bench(tmp_path, monkeypatch)
    monkeypatch.setattr(Run, "simulate", lambda self, deck, params, name, **kwargs: {})
    run = Run(tmp_path / "block", tmp_path / "header.spice", tmp_path / "cells.spice", top=False)
    with pytest.raises(spice.SimError):
        bench.block_run(run, "block0", pump.schedule(0.7, (0.2, 33), False), {"vbn": 0.36}, 3)
