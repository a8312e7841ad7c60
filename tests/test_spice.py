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


# FINER-STEP RETRY
class StallingRun:
    def __init__(self, folder, stall=True, message="timestep too small"):
        self.folder, self.stall, self.message, self.decks = folder, stall, message, []

    def simulate(self, deck, params, name):
        self.decks.append(str(deck))
        log = self.folder / f"{name}.log"
        if str(deck) == "cp_legs.sp" and self.stall:
            log.write_text(f"doAnalyses: {self.message}\n")
            raise spice.SimError("stalled")
        log.write_text("END_OF_RUN\n")
        return {"iup_ua": 0.83}


def test_a_stalled_run_is_repeated_with_the_finer_step(tmp_path):
    step, fine = "tran 100p 5000n 0 1n uic", "tran 100p 5000n 0 100p uic"
    run = StallingRun(tmp_path)
    figures, refined = spice.simulate_or_refine(run, "cp_legs.sp", {}, "leg3", step, fine)
    assert figures == {"iup_ua": 0.83} and refined
    deck = (tmp_path / "cp_legs_fine_step.sp").read_text()
    assert fine in deck and step not in deck
    assert (tmp_path / "leg3_stalled.log").exists() and run.decks[1].endswith("cp_legs_fine_step.sp")


def test_a_run_that_runs_is_not_repeated(tmp_path):
    run = StallingRun(tmp_path, stall=False)
    assert spice.simulate_or_refine(run, "cp_legs.sp", {}, "leg0", "tran 100p 5000n 0 1n uic", "x") == \
        ({"iup_ua": 0.83}, False)
    assert run.decks == ["cp_legs.sp"]


def test_another_failure_or_a_missing_step_line_fails(tmp_path):
    with pytest.raises(spice.SimError, match="stalled"):
        spice.simulate_or_refine(StallingRun(tmp_path, message="singular matrix"), "cp_legs.sp", {}, "leg1",
                                 "tran 100p 5000n 0 1n uic", "x")
    with pytest.raises(spice.SimError, match="no longer holds"):
        spice.simulate_or_refine(StallingRun(tmp_path), "cp_legs.sp", {}, "leg2", "tran 1p 2n", "x")
