import json
from pathlib import Path

import pytest

from edeclk import crossing_checks, crossing_conditions, crossing_runs, crossings
from edeclk.crossing_conditions import Crossing, CrossingError
from test_crossing_checks import fit
# the note's fixtures, its autouse circuits among them
from test_crossing_note import known_circuits, result, seeds_run, small_note  # noqa: F401

def test_collect_fails_without_a_result(tmp_path):
    with pytest.raises(CrossingError, match="no result"):
        crossings.collect(tmp_path)


def test_collect_takes_the_loop_rows_again_from_the_fit(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", ())
    folder = tmp_path / crossing.name
    folder.mkdir()
    stored = result(crossing.name, relock_us=99.0, ref_rise_ps=12.0)
    stored["failures"]["loop model"] = "stale"
    (folder / "result.json").write_text(json.dumps(stored))
    fit().to_json(folder / "fit.json")
    figures = crossings.collect(tmp_path, reference=())[0]["figures"]
    assert figures["ref_rise_ps"] == 12.0
    assert figures["band0_spare_counts"] == 8
    assert figures["relock_us"] == pytest.approx(crossing_checks.fit_figures(fit())[0]["relock_us"])
    assert figures["relock_us"] != 99.0


def test_collect_fails_on_a_result_of_another_crossing(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    (tmp_path / crossing.name).mkdir()
    (tmp_path / crossing.name / "result.json").write_text(json.dumps(result("ff_125C_0v665")))
    with pytest.raises(CrossingError, match="not a result"):
        crossings.collect(tmp_path, reference=())


def test_rows_option_takes_one_clean_commit(tmp_path, small_note, monkeypatch):
    note = tmp_path / "crossings.md"
    note.write_text(small_note)
    for name, commit in (("a", "abc9999"), ("b", "abc9999 with changes")):
        (tmp_path / name).mkdir()
        (tmp_path / name / "result.json").write_text(json.dumps(dict(result(name, ref_rise_ps=12.0),
                                                                     commit=commit)))
    assert crossings.main(["--dir", str(tmp_path), "--out", str(note), "--rows", "a", "--rows", "b"]) == 1
    assert note.read_text() == small_note
    assert crossings.main(["--dir", str(tmp_path), "--out", str(note), "--rows", "a"]) == 0
    assert "(`python3 -m edeclk.crossings --only a` on abc9999)" in note.read_text()
    with pytest.raises(SystemExit):
        crossings.main(["--rows", "a", "--collect"])


def test_seed_rows_from_a_finished_run(tmp_path, small_note):
    note = tmp_path / "crossings.md"
    note.write_text(small_note)
    assert crossings.main(["--seed-rows", "b", "--dir", str(tmp_path), "--out", str(note)]) == 1
    assert note.read_text() == small_note
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "pump_seeds.json").write_text(json.dumps(seeds_run(21.0)))
    assert crossings.main(["--seed-rows", "b", "--dir", str(tmp_path), "--out", str(note)]) == 0
    assert "| 21 |" in note.read_text()
    assert "`python3 -m edeclk.crossings --seeds b`" in note.read_text()
    with pytest.raises(SystemExit):
        crossings.main(["--seed-rows", "b", "--seeds", "b", "--dir", str(tmp_path), "--out", str(note)])


def test_collect_takes_a_pfd_condition_without_a_fit_and_the_seeds(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    pfd_crossing = Crossing("tt_125C_0v70_fast_passives", "tt", 0.7, 125, "fast")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", (pfd_crossing,))
    for name, stored in ((crossing.name, result(crossing.name, ref_rise_ps=12.0)),
                         (pfd_crossing.name, dict(result(pfd_crossing.name, pfd_overlap_ps=27.9), pfd_only=True))):
        (tmp_path / name).mkdir()
        (tmp_path / name / "result.json").write_text(json.dumps(stored))
    fit().to_json(tmp_path / crossing.name / "fit.json")
    fit().to_json(tmp_path / pfd_crossing.name / "fit.json")
    (tmp_path / crossing.name / "pump_seeds.json").write_text(json.dumps(seeds_run(13.5, seed=8)))
    first, second = crossings.collect(tmp_path, reference=())
    assert first["figures"]["static_phase_seeds_ps"] == 13.5 and first["seeds"]["worst_seed"] == 8
    assert "relock_us" in first["figures"] and first["stale_netlists"] == []
    assert second["figures"] == {"pfd_overlap_ps": 27.9} and "seeds" not in second
    (tmp_path / pfd_crossing.name / "result.json").unlink()
    with pytest.raises(CrossingError, match="no result"):
        crossings.collect(tmp_path, reference=())


def test_pfd_again_fills_every_result_and_runs_the_pfd_conditions(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    pfd_crossing = Crossing("tt_125C_0v70_fast_passives", "tt", 0.7, 125, "fast")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", (pfd_crossing,))
    (tmp_path / crossing.name).mkdir()
    stored = result(crossing.name, ref_rise_ps=12.0, pfd_gain=1.16)
    stored["failures"] = {"pfd lead": "old failure", "bias op": "kept"}
    (tmp_path / crossing.name / "result.json").write_text(json.dumps(stored))
    ran = []

    def fake_runs(folder, header, netlist, workers):
        ran.append(Path(folder).name)
        return {"pfd_overlap_ps": 33.0, "pfd_gain": 1.05}, {}

    monkeypatch.setattr(crossings, "pfd_runs", fake_runs)
    monkeypatch.setattr(crossing_runs, "pfd_runs", fake_runs)
    known = {crossing.name: crossing, pfd_crossing.name: pfd_crossing, "ff_n40C_0v735": "ff_n40C_0v735"}
    assert crossings.pfd_again(tmp_path, known, 2) == 0
    assert ran == [crossing.name, pfd_crossing.name]
    updated = json.loads((tmp_path / crossing.name / "result.json").read_text())
    assert updated["figures"] == {"ref_rise_ps": 12.0, "pfd_overlap_ps": 33.0, "pfd_gain": 1.05}
    assert updated["failures"] == {"bias op": "kept"}
    made = json.loads((tmp_path / pfd_crossing.name / "result.json").read_text())
    assert made["pfd_only"] and made["figures"]["pfd_overlap_ps"] == 33.0
    assert not (tmp_path / "ff_n40C_0v735").exists()


def test_pfd_option_runs_alone():
    for other in ("--collect", "--legs", "--seeds=ss_n40C_0v665"):
        with pytest.raises(SystemExit):
            crossings.main(["--pfd", other])
    with pytest.raises(SystemExit):
        crossings.main(["--seed-rows", "ss_n40C_0v665", "--pfd"])


def test_collect_leaves_the_run_folder_out_of_the_failures(tmp_path, monkeypatch):
    crossing = Crossing("ss_n40C_0v665", "ss", 0.665, -40, "own")
    monkeypatch.setattr(crossing_conditions, "CROSSINGS", (crossing,))
    monkeypatch.setattr(crossing_conditions, "PFD_CROSSINGS", ())
    (tmp_path / crossing.name).mkdir()
    stored = result(crossing.name)
    stored["failures"]["characterisation"] = f"cp_legs.sp: ngspice exit 1, see {tmp_path}/{crossing.name}/leg0/leg0.log"
    (tmp_path / crossing.name / "result.json").write_text(json.dumps(stored))
    found = crossings.collect(tmp_path, reference=())[0]
    assert found["failures"]["characterisation"] == f"cp_legs.sp: ngspice exit 1, see {crossing.name}/leg0/leg0.log"


def test_a_run_names_the_commit_it_started_on(tmp_path, monkeypatch):
    commits, taken = iter(["abc1111", "abc2222"]), []
    monkeypatch.setattr(crossings, "head_commit", lambda: next(commits))

    def fake_run(crossing, top, workers, commit):
        taken.append((crossing.name, commit))
        (Path(top) / crossing.name).mkdir(parents=True)
        return {"failures": {}}

    monkeypatch.setattr(crossings, "run_crossing", fake_run)
    assert crossings.main(["--dir", str(tmp_path), "--only", "ss_n40C_0v665", "--only", "ss_n40C_0v735"]) == 0
    assert taken == [("ss_n40C_0v665", "abc1111"), ("ss_n40C_0v735", "abc1111")]


def test_a_run_without_a_commit_fails(tmp_path, monkeypatch):
    def no_git():
        raise CrossingError("git names no commit")

    monkeypatch.setattr(crossings, "head_commit", no_git)
    assert crossings.main(["--dir", str(tmp_path), "--only", "ss_n40C_0v665"]) == 1
    assert not (tmp_path / "ss_n40C_0v665").exists()
