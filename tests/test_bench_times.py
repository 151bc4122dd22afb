# ==============================================================================
# test_bench_times.py : wall times read from a sign-off run folder
# ==============================================================================

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import bench_times  # noqa: E402


def touch(path, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (when, when))


def test_times_from_command_line_to_last_file(tmp_path):
    touch(tmp_path / "agreement/tt/command.log.cmd", 1000)
    touch(tmp_path / "agreement/tt/command.log", 1900)
    touch(tmp_path / "agreement/tt/whole/run.log", 1800)
    touch(tmp_path / "offset/tt_sample_1/run.log.cmd", 1100)
    touch(tmp_path / "offset/tt_sample_1/post.log", 1400)
    times = bench_times.bench_times(tmp_path)
    assert times[("agreement", "tt")] == (1000, 1900, 900)
    assert times[("offset", "tt_sample_1")][2] == 300


def test_run_without_command_line_fails(tmp_path):
    touch(tmp_path / "noise/tt/run.log", 1000)
    with pytest.raises(ValueError, match="no command line"):
        bench_times.bench_times(tmp_path)


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no such folder"):
        bench_times.bench_times(tmp_path / "absent")
    with pytest.raises(ValueError, match="no bench runs"):
        bench_times.bench_times(tmp_path)
