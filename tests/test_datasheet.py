import pytest

from edeclk import datasheet, lock

LIMITS = {
    "corner": [{"name": "tt_25C_0v70"}, {"name": "ss_125C_0v665"}],
    "spec": [
        {"name": "jitter", "figure": "blocks.jitter_ps", "max": 4, "unit": "ps", "about": "rms jitter; model estimate"},
        {"name": "range_high", "figure": "blocks.f_high_ghz", "min": 3.2, "unit": "GHz",
         "about": "top; transistors, schematic"},
        {"name": "power", "figure": "loop.power_mw", "max": 20, "corners": ["tt_25C_0v70"], "about": "power"},
    ],
}


def write_log(build, bench, corner, text):
    folder = build / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_margin_sign_for_both_limits():
    assert datasheet.margin({"name": "a", "max": 4}, 1.5) == pytest.approx(2.5)
    assert datasheet.margin({"name": "a", "max": 4}, 6.0) == pytest.approx(-2.0)
    assert datasheet.margin({"name": "b", "min": 3.2}, 4.0) == pytest.approx(0.8)
    assert datasheet.margin({"name": "b", "min": 3.2}, 3.0) == pytest.approx(-0.2)


def test_table_takes_the_least_margin_over_corners_in_both_orders(tmp_path):
    write_log(tmp_path, "blocks", "tt_25C_0v70", "jitter_ps = 1.5\nf_high_ghz = 3.0\n")
    write_log(tmp_path, "blocks", "ss_125C_0v665", "jitter_ps = 2.5\nf_high_ghz = 4.6\n")
    write_log(tmp_path, "loop", "tt_25C_0v70", "power_mw = 1.27\n")
    rows = datasheet.table(LIMITS, datasheet.read_values(tmp_path, LIMITS))
    jitter = next(row for row in rows if row.startswith("| jitter"))
    high = next(row for row in rows if row.startswith("| range_high"))
    assert "| 1.5 | model estimate |" in jitter
    assert "| -0.2 (unmet) | transistors, schematic |" in high
    power = next(row for row in rows if row.startswith("| power"))
    assert "| 1.27 |  | 18.73 |" in power


def test_a_missing_figure_is_unmet(tmp_path):
    write_log(tmp_path, "blocks", "tt_25C_0v70", "jitter_ps = 1.5\n")
    rows = datasheet.table(LIMITS, datasheet.read_values(tmp_path, LIMITS))
    jitter = next(row for row in rows if row.startswith("| jitter"))
    assert "not printed" in jitter and "unmet, not printed" in jitter


def test_garbled_log_and_empty_build_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no bench log"):
        datasheet.read_values(tmp_path, LIMITS)
    write_log(tmp_path, "blocks", "tt_25C_0v70", "jitter_ps = 1.5.2\n")
    with pytest.raises(datasheet.DatasheetError, match="unparsed"):
        datasheet.read_values(tmp_path, LIMITS)


def test_fill_replaces_only_the_marked_block():
    begin = f"<!-- generated rows by {datasheet.COMMAND}"
    document = f"intro\n{begin} from X -->\nold\n<!-- end of generated rows -->\noutro\n"
    filled = datasheet.fill(document, "rows", ["new"])
    assert filled == f"intro\n{begin} from X -->\nnew\n<!-- end of generated rows -->\noutro\n"
    with pytest.raises(datasheet.DatasheetError, match="jitter"):
        datasheet.fill(document, "jitter", ["new"])


def test_bench_table_marks_a_corner_not_run_and_a_figure_not_printed(tmp_path):
    write_log(tmp_path, "blocks", "tt_25C_0v70", "jitter_ring_ps = 1.04\njitter_ps = 1.47\n")
    rows = datasheet.jitter_table(tmp_path, ["tt_25C_0v70", "ss_125C_0v665"])
    assert "| ring, thermal and flicker | 1.04 | not run |" in rows
    assert "| pump | not printed | not run |" in rows
    with pytest.raises(datasheet.DatasheetError, match="loop"):
        datasheet.lock_table(tmp_path, ["tt_25C_0v70"])


def test_clock_jitter_table_gives_period_cycle_to_cycle_and_thirty_ui_rows(tmp_path):
    write_log(tmp_path, "blocks", "ff_n40C_0v735", "jitter_period_ps = 0.14\njitter_ui30_ps = 0.702\n")
    rows = datasheet.clock_jitter_table(tmp_path, ["tt_25C_0v70", "ff_n40C_0v735"])
    assert "| period | not run | 0.140 |" in rows
    assert "| 30 UI accumulated | not run | 0.702 |" in rows
    assert "| 7 UI accumulated | not run | not printed |" in rows
    assert len(rows) == 2 + 2 + 30


def test_power_table_splits_the_typical_corner_by_block(tmp_path):
    write_log(tmp_path, "loop", "tt_25C_0v70", "power_ring_mw = 0.812\npower_track_mw = 0.0011\npower_mw = 1.9\n"
              "power_track_en_high = 1\n")
    write_log(tmp_path, "loop", "ss_125C_0v665", "power_ring_mw = 0.5\n")
    rows = datasheet.power_table(tmp_path, ["tt_25C_0v70", "ss_125C_0v665"])
    assert rows[0] == "| Block, 3.2 GHz in lock (mW) | tt_25C_0v70 |"
    assert "| ring and band bank | 0.812 |" in rows
    assert "| tracking path | 0.001 |" in rows
    assert "| PFD | not printed |" in rows
    assert "| analog IP, sum | 1.900 |" in rows and "| track_en high over the window (1) | 1 |" in rows
    assert len(rows) == 2 + len(datasheet.POWER_FIGURES)
    with pytest.raises(datasheet.DatasheetError, match="loop"):
        datasheet.power_table(tmp_path, ["ff_n40C_0v735", "tt_25C_0v70"])


MARKERS = ("rows", "jitter", "clock jitter", "pump", "drift", "relock", "lock", "power")


def marked(*names):
    return "".join(f"<!-- generated {name} by {datasheet.COMMAND} -->\nold\n<!-- end of generated {name} -->\n"
                   for name in names)


def run_main(tmp_path, readme_text):
    # one blocks and one loop log at tt, a datasheet with every marker, and a README as given
    build = tmp_path / "build"
    write_log(build, "blocks", "tt_25C_0v70", "jitter_ps = 1.5\nrelock_us = 2.7\n")
    write_log(build, "loop", "tt_25C_0v70", f"{lock.WHOLE_DECK}\n{lock.TRACKED}\npower_mw = 1.35\n")
    write_log(build, "pump", "tt_25C_0v70", "static_phase_error_ps = 9.8\n")
    doc, readme = tmp_path / "datasheet.md", tmp_path / "README.md"
    doc.write_text(marked(*MARKERS))
    readme.write_text(readme_text)
    status = datasheet.main(["--build", str(build), "--run", "run R", "--doc", str(doc), "--readme", str(readme)])
    return status, doc, readme


def test_main_fills_the_readme_rows_with_the_datasheet(tmp_path):
    status, doc, readme = run_main(tmp_path, "# edeclk\n" + marked("rows") + "## Set-up\n")
    assert status == 0
    rows = readme.read_text().split("\n")
    assert rows[0] == "# edeclk" and rows[-2] == "## Set-up"
    assert "From run R." in rows and any(line.startswith("| power |") and "1.35" in line for line in rows)
    assert readme.read_text().count("| power |") == doc.read_text().count("| power |") == 1
    assert "| analog IP, sum | 1.350 |" in doc.read_text().split("\n")


def test_main_without_readme_markers_fails_and_writes_neither(tmp_path):
    status, doc, readme = run_main(tmp_path, "# edeclk\n")
    assert status == 1
    assert doc.read_text() == marked(*MARKERS)
    assert readme.read_text() == "# edeclk\n"


# SOURCE BY ROUTE
LOOP_LIMITS = {
    "corner": [{"name": "tt_25C_0v70"}, {"name": "ss_125C_0v665"}, {"name": "ff_n40C_0v735"}],
    "spec": [
        {"name": "power", "figure": "loop.power_mw", "max": 20, "corners": ["tt_25C_0v70"],
         "about": "power; transistors, schematic"},
        {"name": "lock_typical", "figure": "loop.lock_error_ps", "max": 25, "corners": ["tt_25C_0v70"],
         "about": "lock; transistors, schematic"},
        {"name": "lock_corners", "figure": "loop.lock_error_ps", "max": 25, "about": "lock; transistors, schematic"},
        {"name": "model_agreement", "figure": "loop.step_error_pct", "max": 20,
         "about": "step; model against schematic"},
        {"name": "jitter", "figure": "blocks.jitter_ps", "max": 4, "about": "rms jitter; model estimate"},
    ],
}
WHOLE_LOG = f"{lock.WHOLE_DECK}\n{lock.TRACKED}\nlock_error_ps = 7.1\nstep_error_pct = 1.8\npower_mw = 1.38\n"
TWO_RUN_LOG = f"{lock.TWO_RUN}\n{lock.TWO_RUN_UNTRACKED}\nlock_error_ps = 3.3\nstep_error_pct = 3.2\ntwo_run = 1\n"


def source_cells(tmp_path):
    rows = datasheet.table(LOOP_LIMITS, datasheet.read_values(tmp_path, LOOP_LIMITS), tmp_path)
    return {row.split(" | ")[0][2:]: row.rsplit(" | ", 1)[1][:-2] for row in rows[2:]}


def test_source_cells_follow_the_route_of_each_corner(tmp_path):
    write_log(tmp_path, "loop", "tt_25C_0v70", WHOLE_LOG)
    write_log(tmp_path, "loop", "ss_125C_0v665", TWO_RUN_LOG)
    write_log(tmp_path, "loop", "ff_n40C_0v735", WHOLE_LOG)
    write_log(tmp_path, "blocks", "tt_25C_0v70", "jitter_ps = 1.3\n")
    cells = source_cells(tmp_path)
    assert cells["lock_typical"] == "whole transistor deck from preset, schematic"
    assert cells["power"] == "whole transistor deck from preset, schematic"
    assert cells["lock_corners"] == ("whole transistor deck from preset, schematic at tt_25C_0v70 and ff_n40C_0v735, "
                                     "settling run, behavioural ring and divider at ss_125C_0v665")
    assert cells["model_agreement"] == (
        "model against the whole transistor deck from preset, schematic at tt_25C_0v70 and ff_n40C_0v735, "
        "model against the whole deck started in lock, schematic at ss_125C_0v665")
    assert cells["jitter"] == "model estimate"
    preface = datasheet.lock_preface(tmp_path, ["tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735"])
    assert preface.startswith("At tt_25C_0v70 and ff_n40C_0v735 every figure comes from one run of the whole")
    assert "At ss_125C_0v665 the start and lock figures come from the settling run" in preface
    assert "carried on past the edge" in datasheet.power_run(tmp_path, ["tt_25C_0v70"])


def test_source_cells_of_a_two_run_typical_corner(tmp_path):
    for corner in ("tt_25C_0v70", "ss_125C_0v665", "ff_n40C_0v735"):
        write_log(tmp_path, "loop", corner, TWO_RUN_LOG)
    cells = source_cells(tmp_path)
    assert cells["lock_typical"] == cells["lock_corners"] == "settling run, behavioural ring and divider"
    assert cells["model_agreement"] == "model against the whole deck started in lock, schematic"
    assert cells["power"] == "whole deck started in lock, schematic"
    assert "started in lock" in datasheet.power_run(tmp_path, ["tt_25C_0v70"])


def test_a_log_naming_no_route_or_both_fails(tmp_path):
    write_log(tmp_path, "loop", "tt_25C_0v70", "lock_error_ps = 7.1\npower_mw = 1.38\nstep_error_pct = 1.8\n")
    with pytest.raises(datasheet.DatasheetError, match="no route"):
        source_cells(tmp_path)
    (tmp_path / "spec" / "loop" / "tt_25C_0v70" / "command.log").write_text(WHOLE_LOG + TWO_RUN_LOG)
    with pytest.raises(datasheet.DatasheetError, match="both routes"):
        source_cells(tmp_path)
    assert datasheet.route(tmp_path, "ss_125C_0v665") is None
    with pytest.raises(datasheet.DatasheetError, match="no log"):
        datasheet.power_run(tmp_path, ["ss_125C_0v665"])
