# Results table from a sign-off run

from pathlib import Path

import pytest

from kerla import results

CASES = Path(__file__).resolve().parent / "cases" / "results"


def table():
    return results.table(CASES / "run", [CASES / "limits.toml"]).splitlines()


def test_each_row_has_its_corners_samples_and_status():
    lines = table()
    print("\n".join(lines))
    offset = next(line for line in lines if line.startswith("| Distance"))
    assert "| at most 0.1 UI | 0.06413 | 0.07401 | 0.06882 | 0.06549 |  | met |" in offset
    margin = next(line for line in lines if line.startswith("| Timing margin"))
    assert "| 0.5341 to 0.5995 | met |" in margin


def test_a_stretch_row_over_its_bound_is_missed_and_an_unbuilt_row_is_open():
    lines = table()
    assert next(line for line in lines if line.startswith("| Stretch")).endswith("| stretch missed |")
    assert next(line for line in lines if line.startswith("| Violations")).endswith("|  |  |  |  |  | open |")


def test_the_supply_table_reads_the_lane_at_tt():
    lines = results.supplies(CASES / "run").splitlines()
    print("\n".join(lines))
    assert lines[2:] == ["| pi | 10.475 | 10.60 |", "| clkdiv | 6.774 | 5.00 |"]


def test_a_readme_block_is_replaced_between_its_markers_only():
    begin, end = results.markers("results")
    text = f"head\n{begin}\nold\n{end}\ntail\n"
    replaced = results.replace(text, "results", "new")
    print(replaced)
    assert replaced == f"head\n{begin}\nnew\n{end}\ntail\n"
    with pytest.raises(SystemExit):
        results.replace(text, "supplies", "new")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        results.values(tmp_path)
    with pytest.raises(SystemExit):
        results.statuses(tmp_path)
    with pytest.raises(SystemExit):
        results.supplies(tmp_path)


def test_a_datasheet_table_has_a_column_a_corner():
    table = results.rst_table(CASES / "run", "deser", [("setup_slack_ps", "setup slack (ps)"), ("bits", "bits")])
    print(table)
    lines = table.splitlines()
    assert lines[:8] == [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - tt", "     - ss_hot",
                         "     - ss_cold", "     - ff_cold"]
    assert lines[8:13] == ["   * - setup slack (ps)", "     - 214.1", "     - 31.5", "     -", "     -"]


def test_a_figure_that_no_run_printed_fails():
    with pytest.raises(SystemExit):
        results.rst_table(CASES / "run", "deser", [("ck1g_to_data_ps", "ck1g to data (ps)")])
    with pytest.raises(SystemExit):
        results.rst_table(CASES / "run", "lane", [("bits", "bits")])


def saved_rows(tmp_path, lines):
    begin, end = results.markers("results")
    readme = tmp_path / "README.md"
    readme.write_text(f"{begin}\nFrom the CI run of commit abc1234.\n\n" + "\n".join(lines) + f"\n{end}\n")
    path = tmp_path / "rows.csv"
    results.save_rows(readme, path, [CASES / "limits.toml"])
    return path


def test_saved_rows_give_each_drawn_bench_row_before_and_after(tmp_path):
    path = saved_rows(tmp_path, table())
    print(path.read_text())
    assert "CI run of commit abc1234" in path.read_text().splitlines()[0]
    block = results.changes(CASES / "run", path, [CASES / "limits.toml"])
    print(block)
    lines = block.splitlines()
    assert lines[0] == "Schematic from the CI run of commit abc1234, extracted from the run named above."
    offset = lines.index("   * - Distance of the locked phase's mean from eye centre (model)")
    assert lines[offset + 1:offset + 5] == ["     - 0.06413 to 0.06413", "     - 0.07401 to 0.07401",
                                            "     - 0.06882 to 0.06882", "     - 0.06549 to 0.06549"]
    assert not any("Violations" in line for line in lines)


def test_a_saved_row_that_is_no_row_of_the_configuration_fails(tmp_path):
    lines = table() + ["| Some row that was removed | at most 1 | 0.5 |  |  |  |  | met |"]
    with pytest.raises(SystemExit):
        saved_rows(tmp_path, lines)
