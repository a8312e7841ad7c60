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
