import json

import pytest

from edeclk.logic_bench import (BenchError, latch_count, read_checks, reset_tracking, reset_unknown,
                                stopped_tests, unreachable)


def stat(types):
    return json.dumps({"modules": {"\\edeclk_logic": {"num_cells": sum(types.values()),
                                                       "num_cells_by_type": types}}})


def record(case, check, ok, detail=""):
    return json.dumps({"case": case, "check": check, "ok": ok, "detail": detail})


def results(*tests):
    cases = "".join(f'<testcase name="{name}">{body}</testcase>' for name, body in tests)
    return f"<testsuites><testsuite>{cases}</testsuite></testsuites>"


# LATCHES
def test_latches_counted_by_type():
    assert latch_count(stat({"$_DFF_PN0_": 40, "$_DLATCH_P_": 2, "$_DLATCH_N_": 1, "$_AND_": 9})) == 3
    assert latch_count(stat({"$_DFF_PN0_": 40, "$_SR_PP_": 1})) == 1
    assert latch_count(stat({"$_DFF_PN0_": 40, "$_DFFE_PN1P_": 4, "$_XOR_": 3})) == 0


def test_garbled_statistics_fail():
    with pytest.raises(BenchError):
        latch_count("{not json")
    with pytest.raises(BenchError):
        latch_count(json.dumps({"modules": {}}))
    with pytest.raises(BenchError):
        latch_count(json.dumps({"design": {}}))


# RESET TEST
def test_reset_count_read():
    assert reset_unknown("unknown outputs mask = 00000000100\nreset_unknown_outputs = 1\n") == 1
    assert reset_unknown("reset_unknown_outputs = 0\n") == 0


def test_reset_count_missing_or_garbled_fails():
    for output in ("", "reset_unknown_outputs = x\n", "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n"):
        with pytest.raises(BenchError):
            reset_unknown(output)


def test_reset_tracking_read_apart_from_unknown_outputs():
    output = "unknown outputs mask = 000000000000\nreset_unknown_outputs = 0\nreset_track_en_high = 34\n"
    assert reset_tracking(output) == 34
    assert reset_unknown(output) == 0
    for output in ("reset_unknown_outputs = 0\n", "reset_track_en_high = -1\n", "reset_track_en_high =\n"):
        with pytest.raises(BenchError):
            reset_tracking(output)


# CHECKS
def test_failed_checks_named_and_counted():
    text = "\n".join([record("a", "locked", True), record("a", "band", False, "band 3, model 2"),
                      record("b", "code", False), record("b", "locked", True)])
    failed, total, figures = read_checks(text)
    assert total == 4
    assert failed == ["a: band (band 3, model 2)", "b: code ()"]
    assert figures == {}


def test_garbled_check_fails():
    for line in ("{", json.dumps({"case": "a", "ok": True}), record("a", "locked", "yes")):
        with pytest.raises(BenchError):
            read_checks(record("a", "locked", True) + "\n" + line)


def test_unreachable_needs_every_case():
    def figures(*pairs):
        return read_checks("\n".join(json.dumps({"case": case, "figure": "unreachable_reported", "value": value})
                                     for case, value in pairs))[2]
    assert unreachable(figures(("high", 0), ("high", 1), ("low", 0), ("low", 1))) == 1
    assert unreachable(figures(("high", 0), ("high", 1), ("low", 0))) == 0
    assert unreachable(figures(("high", 0), ("low", 0), ("low", 1))) == 0
    assert unreachable(figures(("high", 1), ("low", 1), ("high", 0))) == 0
    assert unreachable({}) == 0


# TEST OUTCOMES
def test_stopped_tests_found():
    own = '<failure message="2 checks failed in drift_after_lock&#10;assert 2 == 0" />'
    crash = '<failure message="ModelError: cannot read fit" />'
    error = '<error message="timeout" />'
    stopped, run = stopped_tests(results(("a", ""), ("b", own), ("c", crash), ("d", error)))
    assert run == 4
    assert stopped == ["c", "d"]


def test_missing_or_garbled_results_fail():
    for text in ("", "<testsuites>", "<testsuites><testsuite /></testsuites>"):
        with pytest.raises(BenchError):
            stopped_tests(text)
