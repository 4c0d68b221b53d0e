# ------------------------------------------------------------------------------
# test_datasheet.py  Datasheet tables from a sign-off run
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from tools.datasheet import (electrical_table, load_run, replace_block,
                             results_table)
from tools.readers import InputError

from post_helpers import assert_cases_match_generator

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"


@pytest.fixture
def run(tmp_path):
    shutil.copy(CASE / "values.csv", tmp_path)
    shutil.copy(CASE / "table.md", tmp_path)
    return tmp_path


def rows_by_name(folder):
    return {row.name: row for row in load_run(CASE / "config.toml", folder)}


def test_worst_follows_the_limit_direction(run):
    rows = rows_by_name(run)
    assert rows["gain"].worst() == (30.0, "ff_85C_1v90")
    assert rows["noise"].worst() == (84.0, "ss_n40C_1v70")


def test_worst_is_found_in_either_order(run):
    lines = (run / "values.csv").read_text().splitlines()
    header, body = lines[0], lines[1:]
    (run / "values.csv").write_text("\n".join([header, *reversed(body)]) + "\n")
    rows = rows_by_name(run)
    assert rows["gain"].worst() == (30.0, "ff_85C_1v90")
    assert rows["noise"].worst() == (84.0, "ss_n40C_1v70")
    assert rows["spread"].worst() == (1.5, "tt_27C_1v80")


def test_samples_are_counted_and_views_named(run):
    table = electrical_table(list(rows_by_name(run).values()))
    assert "| spread | ≤ 2 | 1.5 (3 samples) | · | · | % | schematic | met |" in table
    assert "| gain | ≥ 20 | 40 | 50 | 30 | V/V | extracted | met |" in table
    assert "| agreement | ≤ 3 | 0.7 | · | · | % | model | met |" in table


def test_results_table_gives_the_worst_corner(run):
    table = results_table(list(rows_by_name(run).values()))
    assert "| noise | ≤ 100 | 84 | ss | e- | 16 % | extracted | met |" in table


def test_margin_is_taken_inside_the_limit(run):
    rows = rows_by_name(run)
    assert rows["gain"].margin(30.0) == pytest.approx((50.0, "%"))
    assert rows["noise"].margin(84.0) == pytest.approx((16.0, "%"))
    assert rows["noise"].margin(120.0) == pytest.approx((-20.0, "%"))
    assert rows["gain"].margin(None) == (None, "")


def test_margin_of_a_window_is_the_nearer_bound(run):
    row = rows_by_name(run)["gain"]
    row.minimum, row.maximum = 1.9, 2.1
    assert row.margin(2.08)[0] == pytest.approx(0.02 / 2.1 * 100)
    assert row.margin(1.94)[0] == pytest.approx(0.04 / 1.9 * 100)


def test_margin_against_a_zero_bound_keeps_the_unit(run):
    row = rows_by_name(run)["noise"]
    row.maximum, row.unit = 0, "ns"
    assert row.margin(-3.0) == pytest.approx((3.0, "ns"))
    row.maximum, row.minimum = None, 0
    assert row.margin(-3.0) == pytest.approx((-3.0, "ns"))


def test_missing_run_files_fail(run):
    (run / "values.csv").unlink()
    with pytest.raises(InputError, match="cannot read"):
        load_run(CASE / "config.toml", run)


def test_garbled_values_fail(run):
    text = (run / "values.csv").read_text().replace("84.0", "eighty")
    (run / "values.csv").write_text(text)
    with pytest.raises(InputError, match="not a number"):
        load_run(CASE / "config.toml", run)


def test_unknown_row_and_place_fail(run):
    (run / "values.csv").write_text(
        "row,where,value,unit,netlist\nother,tt_27C_1v80,1,V,layout\n")
    with pytest.raises(InputError, match="unknown row"):
        load_run(CASE / "config.toml", run)
    (run / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,nokit_corner,1,V,layout\n")
    with pytest.raises(InputError, match="place"):
        load_run(CASE / "config.toml", run)


def test_table_of_another_run_fails(run):
    text = (run / "table.md").read_text().replace("Noise, worst corner", "Other")
    (run / "table.md").write_text(text)
    with pytest.raises(InputError, match="not in the configuration"):
        load_run(CASE / "config.toml", run)


def test_block_replacement_needs_its_markers():
    text = "a\n<!-- generated: x -->\nold\n<!-- end of generated: x -->\nb\n"
    assert replace_block(text, "x", "new", "doc") == \
        "a\n<!-- generated: x -->\nnew\n<!-- end of generated: x -->\nb\n"
    with pytest.raises(InputError):
        replace_block("no markers", "x", "new", "doc")


def test_records_table_and_a_garbled_record(tmp_path):
    from tools.datasheet import records_table
    for record in ("linearity", "noise", "column"):
        (tmp_path / f"{record}.txt").write_text(f"tt_27C_1v80: {record} result, met\n")
    table = records_table(tmp_path)
    assert "| Noise, 2000 dark frames | tt_27C_1v80 | noise result, met |" in table
    (tmp_path / "noise.txt").write_text("garbled\n")
    with pytest.raises(InputError):
        records_table(tmp_path)
    (tmp_path / "noise.txt").unlink()
    with pytest.raises(InputError):
        records_table(tmp_path)


def test_drawn_cells_make_a_schematic_run_mixed(run, tmp_path):
    config = tmp_path / "drawn.toml"
    config.write_text((CASE / "config.toml").read_text()
                      + '\n[library]\ncells = ["x", "y"]\n'
                      + '\n[[cell]]\nname = "x"\nlayout = "x.gds"\n')
    rows = {row.name: row for row in load_run(config, run)}
    table = electrical_table(list(rows.values()))
    assert "| spread | ≤ 2 | 1.5 (3 samples) | · | · | % | mixed | met |" in table
    assert "| gain | ≥ 20 | 40 | 50 | 30 | V/V | extracted | met |" in table


# ---------------------------------------------------------------------------
# Noise split and full scale
# ---------------------------------------------------------------------------

RANGE_CASE = CASE.parent / "datasheet_range"


@pytest.fixture
def range_run(tmp_path):
    shutil.copytree(RANGE_CASE, tmp_path / "run")
    return tmp_path / "run"


def ranges_by_corner(folder):
    from tools.datasheet import corner_ranges
    return {entry.corner: entry
            for entry in corner_ranges(folder / "spec", folder / "frame.spice")}


def test_noise_is_split_into_channel_and_detector(range_run):
    ranges = ranges_by_corner(range_run)
    assert ranges["tt_27C_1v80"].channel_e == pytest.approx(80.0)
    assert ranges["tt_27C_1v80"].detector_e == pytest.approx(60.0)
    assert ranges["ss_n40C_1v70"].channel_e == pytest.approx(40.0)
    assert ranges["ff_85C_1v90"].residue_e == pytest.approx(2.0)


def test_full_scale_figures_of_each_corner(range_run):
    ranges = ranges_by_corner(range_run)
    tt = ranges["tt_27C_1v80"]
    assert tt.step_v == pytest.approx(36000 * 0.90 / 54000)
    assert tt.longest_tint == 180
    assert tt.dynamic_range == pytest.approx(360.0)
    assert tt.range_short_e == pytest.approx(50000.0)
    assert tt.range_long_e == pytest.approx(54000.0)
    # Dark charge at the cold corner is below zero, so the sequencer's
    # longest tint is the limit; at ff the range caps it above 255
    assert ranges["ss_n40C_1v70"].longest_tint == 255
    assert ranges["ff_85C_1v90"].longest_tint == 255


def test_range_tables_name_every_corner(range_run):
    from tools.datasheet import noise_table, range_table
    ranges = list(ranges_by_corner(range_run).values())
    assert "| tt_27C_1v80 | 100.0 | 80.0 | 60.0 | 3.0 |" in noise_table(ranges)
    assert "| tt_27C_1v80 | 50,000 | 54,000 | 0.600 | 100.0 | 180 | 360 |" in range_table(ranges)


def test_detector_larger_than_the_row_fails(range_run):
    shares = range_run / "spec" / "noise" / "tt_27C_1v80" / "noise_shares.txt"
    shares.write_text(shares.read_text().replace("60.000", "160.000"))
    with pytest.raises(InputError, match="does not fit"):
        ranges_by_corner(range_run)


@pytest.mark.parametrize("name", [
    "noise/ss_n40C_1v70/noise_shares.txt",
    "noise/ss_n40C_1v70/post.log",
    "settle/ff_85C_1v90/settle_levels.txt",
    "ramp/tt_27C_1v80/post.log",
    "ramp/tt_27C_1v80_rated_tint_4/post.log",
])
def test_missing_bench_files_fail(range_run, name):
    path = range_run / "spec" / name
    if path.name == "post.log" and path.parent.name.endswith("rated_tint_4"):
        import shutil as tree
        tree.rmtree(path.parent)
    else:
        path.unlink()
    with pytest.raises(InputError):
        ranges_by_corner(range_run)


def test_garbled_bench_files_fail(range_run):
    levels = range_run / "spec" / "settle" / "tt_27C_1v80" / "settle_levels.txt"
    levels.write_text(levels.read_text().replace("residue_e = 3.0", "residue_e = three"))
    with pytest.raises(InputError):
        ranges_by_corner(range_run)
    shares = range_run / "spec" / "noise" / "ff_85C_1v90" / "noise_shares.txt"
    shares.write_text(shares.read_text().replace("xdleak", "xdleak x"))
    with pytest.raises(InputError):
        ranges_by_corner(range_run)


def test_range_case_matches_its_generator(tmp_path):
    assert_cases_match_generator("make_datasheet_range_cases.py",
                                 ("datasheet_range",), tmp_path)


def test_rows_run_at_a_setting_keep_it_as_a_note(run):
    values = run / "values.csv"
    values.write_text(values.read_text()
                      + "gain,tt_27C_1v80 rated_tint=4,25.0,V/V,layout\n")
    rows = rows_by_name(run)
    assert rows["gain"].worst() == (25.0, "tt_27C_1v80")
    assert "25 (rated_tint=4)" in electrical_table(list(rows.values()))
    values.write_text(values.read_text().replace("rated_tint=4", "rated tint"))
    with pytest.raises(InputError, match="place"):
        rows_by_name(run)


def test_row_at_two_settings_names_the_worst_in_either_order(run):
    values = run / "values.csv"
    base = values.read_text()
    extra = ["gain,ss_n40C_1v70 tint=4,22.0,V/V,layout",
             "gain,ss_n40C_1v70 tint=20,45.0,V/V,layout"]
    for lines in (extra, list(reversed(extra))):
        values.write_text(base + "\n".join(lines) + "\n")
        table = electrical_table(list(rows_by_name(run).values()))
        assert "| gain | ≥ 20 | 40 | 22 (tint=4) | 30 |" in table


# ---------------------------------------------------------------------------
# CSC against the source-follower lane
# ---------------------------------------------------------------------------

LANES_CASE = CASE.parent / "datasheet_lanes"


@pytest.fixture
def lanes_run(tmp_path):
    shutil.copytree(LANES_CASE, tmp_path / "run")
    return tmp_path / "run" / "spec"


def lanes_by_key(spec):
    from tools.datasheet import lane_entries
    return {(entry.corner, entry.lane): entry for entry in lane_entries(spec)}


def test_lanes_are_read_apart_at_every_corner(lanes_run):
    entries = lanes_by_key(lanes_run)
    assert len(entries) == 6
    csc, sf = entries[("ff_85C_1v90", "CSC")], entries[("ff_85C_1v90", "SF")]
    assert (csc.column_uv_per_e, csc.gain, csc.noise_e) == (13.0, 37.0, 86.0)
    assert (csc.input_e, csc.ktc_e, csc.ota_e, csc.leakage_e, csc.other_e) == \
        (40.0, 4.0, 25.0, 48.0, 50.0)
    assert (sf.column_uv_per_e, sf.gain, sf.noise_e) == (0.30, 0.74, 1720.0)
    assert (sf.input_e, sf.ktc_e, sf.ota_e, sf.leakage_e, sf.other_e) == \
        (170.0, 260.0, 1600.0, 49.0, 500.0)
    assert sf.ratio == pytest.approx(20.0)
    assert entries[("ss_n40C_1v70", "SF")].ratio == pytest.approx(20.0)


def test_lane_table_rows(lanes_run):
    from tools.datasheet import lane_entries, lane_table
    table = lane_table(lane_entries(lanes_run))
    assert "| tt_27C_1v80 | CSC | 15.000 | 40 | 60.0 | 36.0 | 5.0 | 21.0 | 12.0 | 40.0 | · |" in table
    assert ("| tt_27C_1v80 | SF | 0.330 | 0.72 | 1200.0 | 150.0 | 225.0 | 1100.0 | 12.5 "
            "| 400.0 | 20.0 |") in table
    assert table.index("| tt_27C_1v80 | CSC") < table.index("| tt_27C_1v80 | SF")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("noise_saving = 20", "noise_saving = 10"), "noise_saving"),
    (lambda text: text.replace("sf_enc_e", "sf_enc_x"), "missing sf_enc_e"),
    (lambda text: text.replace("enc_e = 60", "enc_e = sixty"), "not a number"),
    (lambda text: text + "garbled line\n", "garbled"),
    (lambda text: text.replace("sf_gain_ramp = 0.72", "sf_gain_ramp = -0.72"), "not positive"),
])
def test_garbled_lane_figures_fail(lanes_run, change, message):
    path = lanes_run / "noise" / "tt_27C_1v80" / "post.log"
    path.write_text(change(path.read_text()))
    with pytest.raises(InputError, match=message):
        lanes_by_key(lanes_run)


def test_missing_lane_corner_fails(lanes_run):
    (lanes_run / "noise" / "ss_n40C_1v70" / "post.log").unlink()
    with pytest.raises(InputError, match="not found"):
        lanes_by_key(lanes_run)


def test_lanes_case_matches_its_generator(tmp_path):
    assert_cases_match_generator("make_datasheet_lanes_cases.py",
                                 ("datasheet_lanes",), tmp_path)


def test_row_without_a_limit_gives_its_largest_value(run):
    row = rows_by_name(run)["noise"]
    row.maximum = None
    assert row.worst_of([3.0, 7.0, 5.0]) == 7.0
    assert row.worst_of([7.0, 3.0]) == 7.0
    assert row.margin(7.0) == (None, "")
    assert row.limit() == ""


def test_a_channel_drawn_but_for_its_references_reads_extracted(run, tmp_path):
    config = tmp_path / "drawn.toml"
    config.write_text((CASE / "config.toml").read_text()
                      + '\n[library]\ncells = ["x", "cuna_sf"]\n'
                      + '\n[[cell]]\nname = "x"\nlayout = "x.gds"\n')
    rows = {row.name: row for row in load_run(config, run)}
    table = electrical_table(list(rows.values()))
    assert "| spread | ≤ 2 | 1.5 (3 samples) | · | · | % | extracted | met |" in table
    assert "| gain | ≥ 20 | 40 | 50 | 30 | V/V | extracted | met |" in table

    # One channel block still on its schematic makes the run mixed again
    config.write_text(config.read_text().replace('"cuna_sf"]', '"cuna_sf", "y"]'))
    rows = {row.name: row for row in load_run(config, run)}
    table = electrical_table(list(rows.values()))
    assert "| spread | ≤ 2 | 1.5 (3 samples) | · | · | % | mixed | met |" in table


def test_parts_kept_on_schematics_are_named():
    from tools.datasheet import Row, view_of
    column = Row(name="order", about="", figure="column.order_errors", views={"schematic"}, drawn=True)
    assert view_of(column) == "extracted, line followers from schematic"
    saving = Row(name="saving", about="", figure="noise.noise_saving", views={"schematic"}, drawn=True)
    assert view_of(saving) == "extracted, SF lane from schematic"
    noise = Row(name="noise", about="", figure="noise.enc_e", views={"schematic"}, drawn=True)
    assert view_of(noise) == "extracted"


def test_drawn_cells_come_from_the_channel_configuration(tmp_path):
    from tools.datasheet import drawn_cells
    config = tmp_path / "channel.toml"
    config.write_text('[[cell]]\nname = "b"\nlayout = "b.gds"\n\n'
                      '[[cell]]\nname = "a"\nlayout = "a.gds"\n\n'
                      '[[cell]]\nname = "c"\nlayout = ""\n')
    assert drawn_cells(config) == ["b", "a"]
    config.write_text('[library]\ncells = ["a"]\n')
    with pytest.raises(InputError):
        drawn_cells(config)


def test_an_escaped_bar_stays_inside_its_cell():
    from tools.datasheet import _cells
    assert _cells(r"| \|x - y\| error | ≤ 5 | 2 |") == ["|x - y| error", "≤ 5", "2"]
    assert _cells("| a | b |") == ["a", "b"]
