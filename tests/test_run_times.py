"""Run-time report of signoff's run folders."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import run_times  # noqa: E402

CASES = ROOT / "tests" / "cases" / "run_times"


def copy_cases(tmp_path):
    target = tmp_path / "signoff"
    shutil.copytree(CASES, target)
    return target


def test_known_times_group_by_bench_and_corner():
    groups = run_times.collect(CASES)
    assert groups[("wakeup", "tt, 1.2 V, 27 C")] == [180.0, 60.0]
    assert groups[("iin", "ff_hot, 1.32 V, 70 C")] == [300.0]
    assert groups[("wakeup", "ss_cold, 1.08 V, 0 C")] == [None]
    text = run_times.table(groups)
    assert "| wakeup | tt, 1.2 V, 27 C | 2 | 0 | 4.0 | 2.0 | 3.0 |" in text
    assert "| iin | ff_hot, 1.32 V, 70 C | 1 | 0 | 5.0 | 5.0 | 5.0 |" in text
    assert "| wakeup | ss_cold, 1.08 V, 0 C | 1 | 1 | none | none | none |" in text
    assert "over all timed runs: 9.0 CPU minutes" in text


def test_largest_in_both_orders(tmp_path):
    root = copy_cases(tmp_path)
    first = root / "spec" / "wakeup" / "tt_vin_0.2" / "run.log"
    second = root / "spec" / "wakeup" / "tt_vin_0.35" / "run.log"
    first.write_text("Total analysis time (seconds) = 60\n")
    second.write_text("Total analysis time (seconds) = 180\n")
    assert "| wakeup | tt, 1.2 V, 27 C | 2 | 0 | 4.0 | 2.0 | 3.0 |" in run_times.table(run_times.collect(root))


def test_missing_log_counts_as_without_a_time(tmp_path):
    root = copy_cases(tmp_path)
    (root / "spec" / "iin" / "ff_hot_temp_70" / "run.log").unlink()
    assert "| iin | ff_hot, 1.32 V, 70 C | 1 | 1 | none | none | none |" in run_times.table(run_times.collect(root))


def test_deck_without_corner_fails(tmp_path):
    root = copy_cases(tmp_path)
    (root / "spec" / "iin" / "ff_hot_temp_70" / "run.sp").write_text("* garbled title\n")
    with pytest.raises(run_times.RunTimeError):
        run_times.collect(root)


def test_two_times_in_one_log_fail(tmp_path):
    root = copy_cases(tmp_path)
    log = root / "spec" / "iin" / "ff_hot_temp_70" / "run.log"
    log.write_text(log.read_text() * 2)
    with pytest.raises(run_times.RunTimeError):
        run_times.collect(root)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(run_times.RunTimeError):
        run_times.collect(tmp_path)
    assert run_times.main(["run_times.py", str(tmp_path)]) == 1
