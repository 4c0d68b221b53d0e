# ------------------------------------------------------------------------------
# test_datasheet.py  Datasheet tables from a sign-off run
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from tools.datasheet import (electrical_table, load_run, replace_block,
                             results_table)
from tools.readers import InputError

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
                      + '\n[[cell]]\nname = "x"\nlayout = "x.gds"\n')
    rows = {row.name: row for row in load_run(config, run)}
    table = electrical_table(list(rows.values()))
    assert "| spread | ≤ 2 | 1.5 (3 samples) | · | · | % | mixed | met |" in table
    assert "| gain | ≥ 20 | 40 | 50 | 30 | V/V | extracted | met |" in table
