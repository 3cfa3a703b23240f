import os

import pytest

from coldtrim import cpu_report

START = 1_800_000_000.0


def job(folder, name, start, minutes, text="ngspice -b run.sp"):
    """A command file stamped at its start and its log stamped at its end, as signoff leaves them."""
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.cmd"
    log = folder / name
    command.write_text(text)
    log.write_text("done\n")
    os.utime(command, (START + start * 60, START + start * 60))
    os.utime(log, (START + (start + minutes) * 60, START + (start + minutes) * 60))


def run_folder(root):
    (root / "spec").mkdir(parents=True)
    (root / "report.json").write_text("{}")
    return root


@pytest.fixture
def macro(tmp_path):
    root = run_folder(tmp_path / "cold_trim")
    job(root / "spec/conversion/tt", "command.log", 0, 30)
    job(root / "spec/conversion/slow", "command.log", 0, 32)
    job(root / "spec/dvbe/tt_sample_1", "run.log", 0, 2)
    job(root / "spec/dvbe/tt_sample_1", "post.log", 2, 1)
    job(root / "spec/flow/tt", "command.log", 32, 4)
    job(root / "cells/ptat_core", "extract.log", 0, 1)
    fault = root / "faults/ladder"
    job(fault, "patch.log", 40, 0)
    job(fault, "run.log", 40, 9, "signoff run signoff/cold_trim.toml --only =spec")
    job(fault / "run/spec/model/tt_sample_1", "command.log", 40, 5)
    job(fault / "run/spec/model/tt_sample_2", "command.log", 40, 4)
    return root


def test_rows_and_faults_by_bench(macro):
    groups, parts = cpu_report.report([macro])
    table = {(part, group): (runs, total, longest) for _, part, group, runs, total, longest in groups}
    assert table[("rows", "conversion")] == pytest.approx((2, 62, 32))
    assert table[("rows", "dvbe")] == pytest.approx((1, 3, 3))
    assert table[("faults", "ladder")] == pytest.approx((3, 9, 5))
    rows, faults = parts
    assert rows[1:4] == ("rows", 5, pytest.approx(70))
    assert faults[1:4] == ("faults", 3, pytest.approx(9))


def test_fault_wrapper_is_not_a_job(macro):
    found = cpu_report.jobs(macro)
    assert all(minutes < 9 for part, _, minutes, _ in found if part == "faults")


def test_overlapping_commands_in_one_folder_are_separate_jobs(tmp_path):
    root = run_folder(tmp_path / "ptat_core")
    job(root / "drc", "front.log", 0, 2)
    job(root / "drc", "back.log", 0, 3)
    job(root / "drc", "extra.log", 3, 1)
    minutes = sorted(value for _, _, value, _ in cpu_report.jobs(root))
    assert minutes == pytest.approx([3, 3])


def test_two_core_schedule_is_longest_first():
    assert cpu_report.two_core_minutes([(3, 1), (3, 1), (2, 1), (2, 1), (2, 1)]) == pytest.approx(7)
    assert cpu_report.two_core_minutes([(10, 1), (1, 1), (1, 1)]) == pytest.approx(10)


def test_two_thread_job_holds_both_workers():
    assert cpu_report.two_core_minutes([(4, 2), (3, 1), (3, 1)]) == pytest.approx(7)


def test_two_core_figure_is_the_sum_over_parts(macro):
    text = cpu_report.markdown(*cpu_report.report([macro]), " cold_trim")
    # rows: 32 and 30, the flow on both workers to 36, then 3 and 1; faults: 5 and 4
    assert text.splitlines()[-1] == "| all | | 8 | 79.0 | | 44.0 |"


def test_missing_folder_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError, match="missing"):
        cpu_report.jobs(tmp_path / "ptat_core")


def test_unfinished_run_fails(tmp_path):
    root = tmp_path / "cold_trim"
    job(root / "spec/dvbe/tt", "run.log", 0, 1)
    with pytest.raises(cpu_report.ReportError, match="report.json"):
        cpu_report.jobs(root)


def test_command_without_log_fails(macro):
    (macro / "spec/startup/tt").mkdir(parents=True)
    (macro / "spec/startup/tt/run.log.cmd").write_text("ngspice -b run.sp")
    with pytest.raises(cpu_report.ReportError, match="did not finish"):
        cpu_report.jobs(macro)


def test_fault_that_ran_nothing_fails(macro):
    job(macro / "faults/empty", "run.log", 50, 1, "signoff run")
    with pytest.raises(cpu_report.ReportError, match="ran no job"):
        cpu_report.jobs(macro)


def test_log_older_than_its_command_fails(macro):
    job(macro / "spec/startup/tt", "run.log", 10, -5)
    with pytest.raises(cpu_report.ReportError, match="before its command started"):
        cpu_report.jobs(macro)


def test_empty_run_fails(tmp_path):
    with pytest.raises(cpu_report.ReportError, match="no jobs"):
        cpu_report.jobs(run_folder(tmp_path / "cold_trim"))


def test_main_fails_on_a_missing_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr("sys.argv", ["cpu_report", str(tmp_path / "cold_trim")])
    assert cpu_report.main() == 1
    assert "missing" in capsys.readouterr().err


def test_main_keeps_the_sections_below(macro, tmp_path, monkeypatch):
    out = tmp_path / "cpu_time.md"
    out.write_text("# old\n\nold table\n\n## Attempts\n\nkept\n")
    monkeypatch.setattr("sys.argv", ["cpu_report", str(macro), "--out", str(out)])
    assert cpu_report.main() == 0
    text = out.read_text()
    assert "old table" not in text
    assert text.endswith("## Attempts\n\nkept\n")
