"""Tests of the datasheet table writer"""

import pytest

from benches import datasheet_table


def run_folder(root, bench, name, text):
    folder = root / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def config(tmp_path, body):
    path = tmp_path / "config.toml"
    path.write_text(body)
    return path


ROW = '[[spec]]\nname = "dnl"\nfigure = "transfer.dnl_lsb"\nmax = 0.5\nunit = "LSB"\ncorners = ["tt"]\nsamples = 2\n'


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_corner_takes_the_worst_sample(tmp_path, first, second):
    run_folder(tmp_path, "transfer", "tt_sample_1", f"dnl_lsb = {first}\n")
    run_folder(tmp_path, "transfer", "tt_sample_2", f"dnl_lsb = {second}\n")
    text = datasheet_table.table(tmp_path, config(tmp_path, ROW))
    assert "| dnl | at most 0.5 | LSB | 0.3 |  |  | 0.1 to 0.3 |" in text


def test_lower_limit_takes_the_smallest(tmp_path):
    run_folder(tmp_path, "transfer", "tt", "headroom_v = 0.3\n")
    run_folder(tmp_path, "transfer", "slow", "headroom_v = 0.2\n")
    run_folder(tmp_path, "transfer", "fast", "headroom_v = 0.25\n")
    row = '[[spec]]\nname = "headroom"\nfigure = "transfer.headroom_v"\nmin = 0.1\nunit = "V"\n'
    assert "| 0.3 | 0.2 | 0.25 |" in datasheet_table.table(tmp_path, config(tmp_path, row))


def test_missing_figure_fails(tmp_path):
    run_folder(tmp_path, "transfer", "tt_sample_1", "dnl_lsb = 0.1\n")
    run_folder(tmp_path, "transfer", "tt_sample_2", "inl_lsb = 0.1\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(tmp_path, config(tmp_path, ROW))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(tmp_path / "none", config(tmp_path, ROW))


def test_listed_at_values_give_a_line_each(tmp_path):
    for corner, times in (("tt", (14.5, 13.9)), ("slow", (16.0, 14.9)), ("fast", (12.6, 12.1))):
        for mode, time in enumerate(times):
            run_folder(tmp_path, "open_output", f"{corner}_clock_mode_{mode}", f"open_time_ns = {time}\n")
    row = '[[spec]]\nname = "open"\nfigure = "open_output.open_time_ns"\nmax = 2000\nunit = "ns"\nat = {clock_mode = [0, 1]}\n'
    text = datasheet_table.table(tmp_path, config(tmp_path, row))
    assert "| open at clock_mode 0 | at most 2000 | ns | 14.5 | 16 | 12.6 |" in text
    assert "| open at clock_mode 1 | at most 2000 | ns | 13.9 | 14.9 | 12.1 |" in text
    (tmp_path / "open_output" / "slow_clock_mode_1" / "command.log").write_text("other = 1\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.table(tmp_path, config(tmp_path, row))
