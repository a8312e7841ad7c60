import pytest

from edeclk.flow import FlowError, corner_power, corner_slacks, free_cores, route_violations, timing_script, worst

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 591.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 42.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def timing_output(setup="-0.0193", hold="0.0514", unit="ns", clocks=2, untimed=0, unannotated=0):
    return (f"time unit = {unit}\nclocks = {clocks}\ncells without liberty = {untimed}\n"
            f"unannotated loaded drivers = {unannotated}\n"
            f"worst slack max {setup}\nworst slack min {hold}\n")


def power_report(slow_total="2.99e-04", fast_total="4.73e-04"):
    table = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             9.77e-05   2.32e-06   6.55e-07   1.01e-04  33.7%
----------------------------------------------------------------
Total                  {internal}   {switching}   {leakage}   {total} 100.0%
                          64.7%      33.6%       1.8%
"""
    return ("finish report_checks -path_delay max\nCorner: fast\nStartpoint: a\n"
            "==========\nfinish report_power\n------\n"
            "Corner: slow\n" + table.format(internal="1.93e-04", switching="1.00e-04", leakage="5.24e-06",
                                             total=slow_total)
            + "Corner: fast\n" + table.format(internal="3.20e-04", switching="1.53e-04", leakage="2.44e-07",
                                               total=fast_total))


# ROUTING
def test_violations_are_the_last_count():
    assert route_violations(ROUTE_LOG.format(last=0)) == 0
    assert route_violations(ROUTE_LOG.format(last=7)) == 7


def test_router_log_without_count_or_end_fails():
    with pytest.raises(FlowError):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError):
        route_violations(ROUTE_LOG.format(last=0).replace("Complete detail routing.", ""))


# TIMING
def test_slacks_read_in_ns():
    assert corner_slacks(timing_output()) == (-0.0193, 0.0514)
    assert corner_slacks(timing_output(setup="0.2748", hold="-0.0021")) == (0.2748, -0.0021)


def test_timing_in_ps_or_without_clocks_liberty_or_parasitics_fails():
    for output in (timing_output(unit="ps"), timing_output(clocks=1), timing_output(unannotated=3),
                   timing_output(untimed=308), timing_output().replace("cells without liberty = 0\n", ""),
                   timing_output().replace("unannotated loaded drivers = 0\n", "")):
        with pytest.raises(FlowError):
            corner_slacks(output)


def test_missing_garbled_or_unbounded_slack_fails():
    for output in (timing_output().replace("worst slack min 0.0514\n", ""), timing_output(hold="abc"),
                   timing_output(setup="INF"), timing_output(setup="1e+30"),
                   timing_output() + "worst slack max 0.1\n"):
        with pytest.raises(FlowError):
            corner_slacks(output)


def test_worst_corner_in_either_order():
    assert worst({"slow": -0.019, "fast": 0.275}) == (-0.019, "slow")
    assert worst({"slow": 0.051, "fast": 0.019}) == (0.019, "fast")
    with pytest.raises(FlowError):
        worst({})


def test_timing_script_derates_both_ways(tmp_path):
    script = timing_script(["a.lib"], tmp_path, tmp_path / "timing_slow.rpt")
    assert "set_timing_derate -early 0.95" in script
    assert "set_timing_derate -late 1.05" in script
    assert script.index("read_spef") < script.index("report_worst_slack")


# POWER
def test_power_of_the_named_corner_in_mw():
    assert corner_power(power_report(), "fast") == pytest.approx(0.473)
    assert corner_power(power_report(), "slow") == pytest.approx(0.299)


def test_power_missing_corner_or_garbled_total_fails():
    for report, corner in ((power_report(), "typical"), (power_report(fast_total="x"), "fast"),
                           (power_report(fast_total="9.46e-04"), "fast"),
                           (power_report().replace("finish report_power", ""), "fast")):
        with pytest.raises(FlowError):
            corner_power(report, corner)


def test_flow_takes_the_idle_cores_and_never_fewer_than_two():
    assert free_cores(cores=8, load=0.0) == 8
    assert free_cores(cores=8, load=3.2) == 4
    assert free_cores(cores=8, load=7.5) == 2
    assert free_cores(cores=8, load=12.0) == 2
