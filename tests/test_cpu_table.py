# ------------------------------------------------------------------------------
# test_cpu_table.py   CPU seconds of a sign-off's bench runs
# ------------------------------------------------------------------------------

import pytest

import cpu_table


def bench_run(root, *parts, text):
    folder = root.joinpath(*parts)
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_runs_and_totals(tmp_path):
    bench_run(tmp_path, "spec", "dco", "tt", text="f_min_ghz = 1.8\ncpu_s = 300.0\nwall_s = 310.0\n")
    bench_run(tmp_path, "spec", "dco", "slow", text="cpu_s = 420.0\n")
    bench_run(tmp_path, "spec", "loop", "tt", text="cpu_s = 1800.0\n")
    bench_run(tmp_path, "faults", "one", "spec", "model", "tt", text="cpu_s = 60.0\n")
    table = cpu_table.runs(tmp_path)
    assert ("spec", "dco", "slow", 420.0, None) in table
    assert ("faults/one/spec", "model", "tt", 60.0, None) in table
    text = cpu_table.format_table(table)
    assert "total dco" in text and "720.0 s" in text
    assert "total faults" in text
    assert "cpu_total_min = 43.0" in text


def test_a_run_without_cpu_is_counted_short(tmp_path):
    bench_run(tmp_path, "spec", "dco", "tt", text="cpu_s = 300.0\n")
    bench_run(tmp_path, "spec", "dco", "slow", text="crash\n")
    text = cpu_table.format_table(cpu_table.runs(tmp_path))
    assert "from 1 of 2 runs" in text
    assert "at least; 1 runs printed no cpu_s" in text


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_table.TableError):
        cpu_table.runs(tmp_path)
