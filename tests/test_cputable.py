# CPU table of a sign-off run folder

from pathlib import Path

from kerla import cputable

RUN = Path(__file__).resolve().parent / "cases" / "cputable" / "run"


def rows(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines()[2:]}


def test_table_of_a_run_folder():
    print("every run's cpu_s lands in its bench's row and its corner's column, with totals")
    runs = cputable.spec_runs(RUN / "spec") | cputable.fault_runs(RUN / "faults")
    text, whole, missing = cputable.table(runs)
    print(text)
    heads = [cell.strip() for cell in text.splitlines()[0].split("|")[2:-1]]
    assert heads == ["tt", "ss_hot", "tt_sample_1", "Total"]
    table = rows(text)
    assert table["blocks"] == ["352", "375", "355", "1082"]
    assert table["pi"] == ["218", "no figure", "", "218"]
    assert table["logic"] == ["308", "", "", "308"]
    assert table["pi_cell_width: pi"] == ["118", "", "", "118"]
    assert table["retimers_on_edge_clock: skew"] == ["160", "", "", "160"]
    assert table["clean copy: skew"] == ["150", "", "", "150"]
    assert missing == 1
    assert round(whole, 1) == round(352.4 + 375.0 + 355.1 + 217.7 + 307.6 + 117.6 + 160.2 + 150.0, 1)
    assert table["Total"][-1] == f"{whole:.0f}"


def test_main_prints_the_table(capsys):
    print("the command prints the table and a closing count")
    assert cputable.main([str(RUN)]) == 0
    out = capsys.readouterr().out
    assert "\n| Bench | tt | ss_hot | tt_sample_1 | Total |\n" in out
    assert "9 runs" in out and "1 printed no cpu_s" in out


def test_main_refuses_a_folder_without_runs(tmp_path, capsys):
    print("a folder that is no sign-off run is refused")
    assert cputable.main([str(tmp_path)]) == 2
    (tmp_path / "spec").mkdir()
    assert cputable.main([str(tmp_path)]) == 2
