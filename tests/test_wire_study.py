import json

import pytest

from edeclk import wire_study


def result(bench, corner, scale, **figures):
    return {"bench": bench, "corner": corner, "scale": scale, "exit": 0, "figures": figures, "wall_s": 1.0,
            "errors": [], "folder": f"build/{bench}_{corner}_x{scale}"}


def test_margin_follows_the_limit_side():
    assert wire_study.margin({"max": 25}, 20) == pytest.approx(5)
    assert wire_study.margin({"max": 25}, 30) == pytest.approx(-5)
    assert wire_study.margin({"min": 6.5}, 9.0) == pytest.approx(2.5)
    assert wire_study.margin({"min": 6.5}, 6.0) == pytest.approx(-0.5)
    assert wire_study.margin({"min": 6.5}, None) is None


def test_note_reports_a_miss_at_double_load(monkeypatch):
    monkeypatch.setattr(wire_study, "rows", lambda: [
        {"name": "quadrature", "figure": "phases.quadrature_error_ps", "max": 6, "unit": "ps"},
        {"name": "logic_bench", "figure": "logic.failures", "max": 0}])
    monkeypatch.setattr(wire_study, "corners", lambda: {"tt_25C_0v70": {}})
    results = [result("phases", "tt_25C_0v70", 1, quadrature_error_ps=2.0),
               result("phases", "tt_25C_0v70", 2, quadrature_error_ps=7.5)]
    text, misses = wire_study.note(results, "make wire-study")
    assert misses == ["quadrature at tt_25C_0v70 (7.5)"]
    assert "| quadrature | tt_25C_0v70 | ≤ 6 ps | 2 | 7.5 | 4 | -1.5 | -5.5 |" in text
    assert "logic_bench" not in text.split("| Row |")[1]


def test_note_counts_an_unprinted_figure_as_a_miss(monkeypatch):
    monkeypatch.setattr(wire_study, "rows", lambda: [
        {"name": "jitter", "figure": "blocks.jitter_ps", "max": 4, "unit": "ps"}])
    monkeypatch.setattr(wire_study, "corners", lambda: {"ss_125C_0v665": {}})
    results = [result("blocks", "ss_125C_0v665", 1, jitter_ps=2.0), result("blocks", "ss_125C_0v665", 2)]
    text, misses = wire_study.note(results, "make wire-study")
    assert misses == ["jitter at ss_125C_0v665 (not printed)"]
    assert "not printed" in text


def test_stretch_row_is_printed_but_never_a_miss(monkeypatch):
    monkeypatch.setattr(wire_study, "rows", lambda: [
        {"name": "ref_spur", "figure": "blocks.spur_dbc", "max": -35, "unit": "dBc", "stretch": True}])
    monkeypatch.setattr(wire_study, "corners", lambda: {"tt_25C_0v70": {}})
    results = [result("blocks", "tt_25C_0v70", 1, spur_dbc=-30.0), result("blocks", "tt_25C_0v70", 2, spur_dbc=-29.0)]
    text, misses = wire_study.note(results, "make wire-study")
    assert misses == []
    assert "ref_spur (stretch)" in text


def test_scaled_header_sets_the_later_wire_scale(tmp_path):
    header, _ = wire_study.scaled_header("tt_25C_0v70", tmp_path, 2)
    lines = header.read_text().splitlines()
    assert lines[-1] == ".param wire_scale=2"
    assert any("params.sp" in line for line in lines[:-1])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(Exception):
        wire_study.scaled_header("nokit_corner", tmp_path, 2)


def test_garbled_figures_file_fails(tmp_path):
    broken = tmp_path / "figures.json"
    broken.write_text("{not json")
    assert wire_study.main(["--from-json", str(broken), "--out", str(tmp_path / "note.md")]) == 1
    assert not (tmp_path / "note.md").exists()


def test_collect_reads_finished_runs(tmp_path):
    run = tmp_path / "phases_tt_25C_0v70_x2"
    run.mkdir()
    (run / "command.log").write_text("quadrature_error_ps = 3.5\n")
    (run / "command.err").write_text("")
    (tmp_path / "unrelated").mkdir()
    [result] = wire_study.collect([tmp_path])
    assert (result["bench"], result["corner"], result["scale"]) == ("phases", "tt_25C_0v70", 2)
    assert result["figures"] == {"quadrature_error_ps": 3.5}
    assert result["exit"] == "not recorded"


def test_collect_fails_on_a_run_without_log(tmp_path):
    (tmp_path / "pump_ss_125C_0v665_x1").mkdir()
    with pytest.raises(wire_study.StudyError):
        wire_study.collect([tmp_path])


def test_collect_signoff_takes_scale_one(tmp_path):
    run = tmp_path / "spec" / "pump" / "ss_125C_0v665"
    run.mkdir(parents=True)
    (run / "command.log").write_text("static_phase_error_ps = 23.5\n")
    [result] = wire_study.collect_signoff(tmp_path)
    assert (result["bench"], result["corner"], result["scale"]) == ("pump", "ss_125C_0v665", 1)
    assert result["figures"] == {"static_phase_error_ps": 23.5}


def test_collect_signoff_fails_on_an_empty_build(tmp_path):
    with pytest.raises(wire_study.StudyError):
        wire_study.collect_signoff(tmp_path)
    (tmp_path / "spec" / "loop" / "tt_25C_0v70").mkdir(parents=True)
    with pytest.raises(wire_study.StudyError):
        wire_study.collect_signoff(tmp_path)


# PUMP ROWS
ROWS = [{"name": "range_high", "figure": "blocks.f_high_ghz", "min": 3.2, "unit": "GHz"},
        {"name": "ref_spur", "figure": "blocks.spur_dbc", "max": -35, "unit": "dBc", "stretch": True},
        {"name": "static_phase", "figure": "pump.static_phase_error_ps", "max": 25, "unit": "ps"}]
CORNERS = {"tt_25C_0v70": {}, "ss_125C_0v665": {}}
BENCHES = {"blocks": {"name": "blocks"}, "pump": {"name": "pump"}}


def pump_result(corner, scale, phase, folder=None):
    found = result("pump", corner, scale, static_phase_error_ps=phase, least_code=24.0, typical_code=33.0,
                   greatest_code=125.0)
    found["folder"] = folder or f"pump_{corner}_x{scale}"
    return found


@pytest.fixture
def small_note(monkeypatch):
    monkeypatch.setattr(wire_study, "rows", lambda: ROWS)
    monkeypatch.setattr(wire_study, "corners", lambda: CORNERS)
    monkeypatch.setattr(wire_study, "benches", lambda: BENCHES)
    results = [result("blocks", corner, scale, f_high_ghz=4.5, spur_dbc=-30.0)
               for corner in CORNERS for scale in (1, 2)]
    results += [pump_result("tt_25C_0v70", 1, 17.0), pump_result("tt_25C_0v70", 2, 21.0),
                pump_result("ss_125C_0v665", 1, 24.0), pump_result("ss_125C_0v665", 2, 30.0)]
    text, misses = wire_study.note(results, "the first runs")
    assert misses == ["static_phase at ss_125C_0v665 (30)"]
    return text


def changed(before, after):
    old, new = before.splitlines(), after.splitlines()
    return [line for line in old if line not in new], [line for line in new if line not in old]


def test_pump_rows_rewrite_only_the_pump_lines(small_note):
    doubles = [pump_result("tt_25C_0v70", 2, 12.5), pump_result("ss_125C_0v665", 2, 19.0)]
    for run in doubles:
        run["wall_s"] = 2.0
    text, misses = wire_study.pump_rows(small_note, doubles, "`pump run`", None)
    assert misses == []
    gone, added = changed(small_note, text)
    # the 1x figures are kept from the note, and the margins and moves follow the new 2x figures
    assert "| static_phase | tt_25C_0v70 | ≤ 25 ps | 17 | 12.5 | 8 | 12.5 | 4.5 |" in added
    assert "| static_phase | ss_125C_0v665 | ≤ 25 ps | 24 | 19 | 1 | 6 | 5 |" in added
    assert "A negative margin is a miss. No row misses at 2x." in added
    assert all("blocks" not in line and "range_high" not in line and "ref_spur" not in line for line in gone)
    assert len(gone) == 5 and len(added) == 6
    paragraph = [line for line in added if line.startswith(wire_study.PUMP_NOTE)]
    assert len(paragraph) == 1
    assert "(`pump run`)" in paragraph[0] and "codes 24, 33 and 125" in paragraph[0]
    assert "1x figures are kept from the runs" in paragraph[0]
    # the runs table keeps the earlier 1x pump runs beside the new 2x ones
    runs = text.split(wire_study.RUNS_HEADER)[1]
    assert runs.count("| pump |") == 4 and runs.count("| blocks |") == 4
    assert "| pump | ss_125C_0v665 | 2 | 0 | 2.0 | pump_ss_125C_0v665_x2 |" in runs
    assert "| pump | ss_125C_0v665 | 1 | 0 | 1.0 | pump_ss_125C_0v665_x1 |" in runs


def test_pump_rows_take_the_single_load_and_rewrite_again(small_note):
    first, _ = wire_study.pump_rows(small_note, [pump_result("tt_25C_0v70", 2, 12.5),
                                                 pump_result("ss_125C_0v665", 2, 19.0)], "`pump run`", None)
    again = [pump_result("tt_25C_0v70", 1, 10.0, "signoff spec/pump/tt_25C_0v70"),
             pump_result("tt_25C_0v70", 2, 13.0), pump_result("ss_125C_0v665", 2, 26.0)]
    text, misses = wire_study.pump_rows(first, again, "`second run`", "a signoff run")
    assert misses == ["static_phase at ss_125C_0v665 (26)"]
    assert "| static_phase | tt_25C_0v70 | ≤ 25 ps | 10 | 13 | 15 | 12 | -3 |" in text
    # ss keeps its 1x cell, which the first rewrite also kept
    assert "| static_phase | ss_125C_0v665 | ≤ 25 ps | 24 | 26 | 1 | -1 | -2 |" in text
    paragraphs = [line for line in text.splitlines() if line.startswith(wire_study.PUMP_NOTE)]
    assert len(paragraphs) == 1 and "`second run`" in paragraphs[0] and "from a signoff run" in paragraphs[0]
    runs = text.split(wire_study.RUNS_HEADER)[1]
    assert "signoff spec/pump/tt_25C_0v70" in runs and runs.count("| pump |") == 3


def test_pump_rows_mark_a_missing_corner_and_an_unprinted_figure(small_note):
    failed = pump_result("tt_25C_0v70", 2, 0.0)
    failed["figures"] = {}
    text, misses = wire_study.pump_rows(small_note, [failed], "`pump run`", None)
    assert misses == ["static_phase at tt_25C_0v70 (not printed)"]
    assert "| static_phase | ss_125C_0v665 | ≤ 25 ps | 24 | not run | 1 | not run | not run |" in text
    assert "Rows not run at 2x: static_phase at ss_125C_0v665." in text
    assert "codes that differ between corners or were not printed" in text


def test_pump_rows_refuse_no_pump_run_or_a_foreign_note(small_note):
    with pytest.raises(wire_study.StudyError):
        wire_study.pump_rows(small_note, [pump_result("tt_25C_0v70", 1, 10.0)], "`pump run`", None)
    with pytest.raises(wire_study.StudyError):
        wire_study.pump_rows("# Some other note\n", [pump_result("tt_25C_0v70", 2, 10.0)], "`pump run`", None)
    garbled = small_note.replace("| 17 |", "| seventeen |")
    with pytest.raises(wire_study.StudyError):
        wire_study.pump_rows(garbled, [pump_result("tt_25C_0v70", 2, 10.0)], "`pump run`", None)


def test_pump_rows_of_the_committed_note():
    # the committed note parses, and only its static_phase rows, summary, pump runs and the new paragraph change
    before = (wire_study.ROOT / "doc" / "wire_study.md").read_text()
    doubles = [pump_result(corner, 2, 14.0) for corner in wire_study.corners()]
    text, _ = wire_study.pump_rows(before, doubles, "`pump run`", None)
    gone, added = changed(before, text)
    for line in gone + added:
        assert (line.startswith("| static_phase |") or line.startswith("| pump |") or line.startswith("A negative")
                or line.startswith(wire_study.PUMP_NOTE) or line == ""), line
    summary = [line for line in text.splitlines() if line.startswith("A negative")]
    assert len(summary) == 1 and "static_phase at ss_125C_0v665" not in summary[0]


def test_pump_rows_from_a_finished_run(tmp_path, monkeypatch, small_note):
    note = tmp_path / "note.md"
    note.write_text(small_note)
    for corner, phase in (("tt_25C_0v70", 11.0), ("ss_125C_0v665", 16.0)):
        run = tmp_path / "runs" / f"pump_{corner}_x2"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"static_phase_error_ps = {phase}\nleast_code = 24\ntypical_code = 33\n"
                                         "greatest_code = 125\n")
        (run / "command.err").write_text("")
    assert wire_study.main(["--pump-rows", "--dir", str(tmp_path / "runs"), "--out", str(note)]) == 0
    text = note.read_text()
    assert "| static_phase | ss_125C_0v665 | ≤ 25 ps | 24 | 16 | 1 | 9 | 8 |" in text
    assert "`python3 -m edeclk.wire_study --pump`" in text
    # a run folder with no pump runs leaves the note alone
    note.write_text(small_note)
    (tmp_path / "empty").mkdir()
    assert wire_study.main(["--pump-rows", "--dir", str(tmp_path / "empty"), "--out", str(note)]) == 1
    assert note.read_text() == small_note


def test_pump_run_runs_the_pump_bench_alone_at_double_load(tmp_path, monkeypatch, small_note):
    note = tmp_path / "note.md"
    note.write_text(small_note)
    calls = []

    def fake_run(bench, corner, scale, folder, workers):
        calls.append((bench["name"], corner, scale, folder.name))
        return pump_result(corner, scale, 15.0)

    monkeypatch.setattr(wire_study, "run_bench", fake_run)
    assert wire_study.main(["--pump", "--dir", str(tmp_path / "runs"), "--out", str(note)]) == 0
    assert sorted(calls) == [("pump", "ss_125C_0v665", 2, "pump_ss_125C_0v665_x2"),
                             ("pump", "tt_25C_0v70", 2, "pump_tt_25C_0v70_x2")]
    assert len(json.loads((tmp_path / "runs" / "figures.json").read_text())) == 2
    text = note.read_text()
    assert "| static_phase | ss_125C_0v665 | ≤ 25 ps | 24 | 15 | 1 | 10 | 9 |" in text
    assert wire_study.main(["--pump", "--pump-rows", "--dir", str(tmp_path / "runs"), "--out", str(note)]) == 1
