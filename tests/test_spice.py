import pytest

from edeclk import spice


def test_bench_corner_standalone_writes_the_corner(tmp_path):
    corner, folder, header, netlist, vdd = spice.bench_corner("ss_125C_0v665", tmp_path)
    assert (corner, folder, vdd) == ("ss_125C_0v665", tmp_path.resolve(), 0.665)
    text = header.read_text()
    assert ".temp 125" in text and "7nm_SS.pm" in text
    assert ".subckt cp_bias" in netlist.read_text()


def test_bench_corner_reads_signoff_environment(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_CORNER": "ff_n40C_0v735", "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_VDD": "0.735"}.items():
        monkeypatch.setenv(name, value)
    assert spice.bench_corner(None, "unused") == ("ff_n40C_0v735", tmp_path, "h.spice", "n.spice", 0.735)


def test_bench_corner_fails_without_corner_or_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimError, match="SIGNOFF_CORNER"):
        spice.bench_corner(None, "unused")
    with pytest.raises(spice.SimError, match="unknown corner"):
        spice.bench_corner("nokit_25C_0v70", "unused")


# FAILED MEASURES
FAILED_LOG = """Error: measure  tcross  when(WHEN) : out of interval
 .meas tran tcross when v(a)=2 rise=1 failed!
tok_ns = 1.5
END_OF_RUN
"""


def test_failed_measure_rejects_run_unless_expected():
    with pytest.raises(spice.SimError, match="tcross"):
        spice.check_log(FAILED_LOG, "deck")
    spice.check_log(FAILED_LOG, "deck", may_fail=["TCROSS"])
    assert "tcross" not in spice.parse_figures(FAILED_LOG)


def test_expected_failure_of_one_measure_keeps_other_errors():
    with pytest.raises(spice.SimError, match="tcross"):
        spice.check_log(FAILED_LOG, "deck", may_fail=["tcros"])
    with pytest.raises(spice.SimError, match="singular"):
        spice.check_log("Error: singular matrix\n" + FAILED_LOG, "deck", may_fail=["tcross"])


# MOVED HEADERS
def test_move_header_replaces_each_key_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n.param vddx=1\n")
    lines = spice.move_header(header, {".temp ": ".temp -40", ".param vdd=": ".param vdd=0.665"})
    assert lines == [".temp -40", ".param vdd=0.665", ".param vddx=1"]


def test_move_header_fails_on_a_missing_or_repeated_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.temp 27\n")
    with pytest.raises(spice.SimError, match=r"\.temp"):
        spice.move_header(header, {".temp ": ".temp -40"})
    with pytest.raises(spice.SimError, match=r"\.param vdd="):
        spice.move_header(header, {".param vdd=": ".param vdd=0.665"})
