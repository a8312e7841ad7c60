import os
import shutil

import pytest

from edeclk import blocks, fit_check, model, provenance
from edeclk.spice import ROOT, Run
from test_blocks import fake_bench
from test_model import synthetic

CORNERS = ("tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735")


def copy_tree(folder):
    # only what the stamp reads: circuits/ and benches/
    for name in (provenance.CIRCUITS, provenance.BENCHES):
        shutil.copytree(ROOT / name, folder / name)
    return folder


@pytest.fixture
def tree(tmp_path):
    return copy_tree(tmp_path / "tree")


def fit_in(tree, path):
    synthetic(sources=provenance.stamp(blocks.FIT_DECKS, tree)).to_json(path)
    return path


# THE STAMP
def test_stamp_ignores_the_checkout_path_and_file_times(tmp_path, tree):
    other = copy_tree(tmp_path / "elsewhere" / "tree")
    for path in (other / "circuits").iterdir():
        os.utime(path, (1e9, 1e9))
    stamp = provenance.stamp(blocks.FIT_DECKS, tree)
    assert provenance.stamp(blocks.FIT_DECKS, other) == stamp
    assert provenance.stamp(blocks.FIT_DECKS) == stamp
    assert "circuits/pfd.sp" in stamp["files"] and "benches/cp_legs.sp" in stamp["files"]
    assert not any(str(tmp_path) in name for name in stamp["files"])


def test_stamp_covers_every_deck_the_characterisation_runs(monkeypatch, tmp_path):
    decks = set()
    committed, header, netlist, _, _ = fake_bench(monkeypatch, tmp_path)
    simulate = Run.simulate

    def noted(run, deck, params, name):
        decks.add(deck)
        return simulate(run, deck, params, name)

    monkeypatch.setattr(Run, "simulate", noted)
    blocks.characterise_with_noise(tmp_path, header, netlist, committed.vdd, "tt_25C_0v70", 2)
    assert decks and decks <= set(blocks.FIT_DECKS)
    # and whatever those decks include beside the files each run writes
    written = {"header.spice", "cells.spice", "bench.spice"}
    for deck in decks:
        for line in (ROOT / "benches" / deck).read_text().splitlines():
            words = line.split()
            if words[:1] == [".include"] and words[1] not in written:
                assert words[1] in blocks.FIT_DECKS, f"{deck} includes {words[1]}"


# FRESH AND STALE FITS
def test_fresh_fit_passes(tmp_path, tree):
    fit = model.Fit.from_json(fit_in(tree, tmp_path / "fit.json"), root=tree)
    assert fit.sources["sha256"] == provenance.stamp(blocks.FIT_DECKS, tree)["sha256"]


@pytest.mark.parametrize("committed", CORNERS)
def test_committed_fit_is_current(committed):
    fit = model.Fit.from_json(ROOT / "tests" / "cases" / f"fit_{committed}.json")
    assert fit.corner == committed
    assert fit.leg_levels_v is not None and fit.pfd_gain != 1.0
    assert fit.generated_by.startswith("python3 -m edeclk.blocks")


@pytest.mark.parametrize("change", ["edited", "added", "removed", "bench"])
def test_changed_circuit_or_bench_fails(tmp_path, tree, change):
    path = fit_in(tree, tmp_path / "fit.json")
    if change == "edited":
        (tree / "circuits" / "pfd.sp").write_text((tree / "circuits" / "pfd.sp").read_text() + "* mended\n")
        named = "circuits/pfd.sp has changed"
    elif change == "added":
        (tree / "circuits" / "spare.sp").write_text(".subckt spare a\n.ends\n")
        named = "circuits/spare.sp is new"
    elif change == "removed":
        (tree / "circuits" / "refbuf.sp").unlink()
        named = "circuits/refbuf.sp is gone"
    else:
        (tree / "benches" / "pfd_transfer.sp").write_text("* another deck\n")
        named = "benches/pfd_transfer.sp has changed"
    with pytest.raises(model.StaleFit, match="make fits") as stale:
        model.Fit.from_json(path, root=tree)
    assert named in str(stale.value)


def test_benches_the_fit_does_not_come_from_leave_it_current(tmp_path, tree):
    path = fit_in(tree, tmp_path / "fit.json")
    (tree / "benches" / "loop_lock.sp").write_text("* another lock deck\n")
    model.Fit.from_json(path, root=tree)


@pytest.mark.parametrize("damage", ["none", "empty", "hash"])
def test_fit_without_a_sound_stamp_fails(tmp_path, tree, damage):
    sources = {"none": None, "empty": {"sha256": "", "files": {}},
               "hash": {**provenance.stamp(blocks.FIT_DECKS, tree), "sha256": "0" * 64}}[damage]
    path = tmp_path / "fit.json"
    synthetic(sources=sources).to_json(path)
    with pytest.raises(model.StaleFit, match="make fits"):
        model.Fit.from_json(path, root=tree)


def test_check_command_names_the_stale_fit(tmp_path, capsys):
    stale = tmp_path / "fit_stale.json"
    synthetic().to_json(stale)
    assert fit_check.main([str(stale)]) == 1
    assert "fit_stale.json is stale" in capsys.readouterr().err
    fresh = tmp_path / "fit_fresh.json"
    synthetic(sources=provenance.stamp(blocks.FIT_DECKS)).to_json(fresh)
    assert fit_check.main([str(fresh)]) == 0


# READERS OF THE COMMITTED FITS
def stale_cases(folder):
    cases = folder / "tests" / "cases"
    cases.mkdir(parents=True)
    for corner in CORNERS:
        synthetic(corner=corner).to_json(cases / f"fit_{corner}.json")
    return cases


def test_logic_bench_stops_on_a_stale_fit(monkeypatch, tmp_path):
    from edeclk import logic_bench
    monkeypatch.setattr(logic_bench, "FITS", tmp_path)
    with pytest.raises(logic_bench.BenchError, match="make fits"):
        logic_bench.check_fits()
    monkeypatch.setattr(logic_bench, "FITS", stale_cases(tmp_path))
    with pytest.raises(logic_bench.BenchError, match="make fits"):
        logic_bench.check_fits()


def test_model_lock_and_drift_stop_on_a_stale_fit(monkeypatch, tmp_path, capsys):
    from edeclk import model_plot
    cases = stale_cases(tmp_path)
    assert model_plot.main(["--fit", str(cases / "fit_tt_25C_0v70.json"), "--dir", str(tmp_path / "model")]) == 1
    assert "make fits" in capsys.readouterr().err
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    note = tmp_path / "drift.md"
    assert blocks.main(["--drift", str(note), "--dir", str(tmp_path / "drift")]) == 1
    assert "make fits" in capsys.readouterr().err and not note.exists()
