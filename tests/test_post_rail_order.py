"""Tests of the rail-order window."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches/post"))

import rail_order  # noqa: E402

POST = Path(__file__).resolve().parents[1] / "benches/post/rail_order.py"


def test_window_closes_where_an_enable_first_rises():
    times = [0, 0.6e-3, 1.05e-3, 1.06e-3, 1.2e-3]
    assert rail_order.window_end(times, [0, 0, 0.2, 0.5, 3.3], 3.3, 1.1e-3) == 1.06e-3


def test_floating_enable_of_an_unpowered_driver_does_not_close_the_window():
    times = [0, 0.6e-3, 1e-3, 1.2e-3]
    assert rail_order.window_end(times, [0.43, 0.35, 0.34, 3.0], 3.0, 1.1e-3) == 1.1e-3


def test_window_closes_at_the_ramp_end_without_an_enable():
    times = [0, 1e-3, 1.1e-3, 1.2e-3]
    assert rail_order.window_end(times, [0, 0, 0, 3.3], 3.3, 1.1e-3) == 1.1e-3


def test_peaks_leave_out_the_start_and_what_follows_the_window():
    vectors = {"iout": [1.0, 1e-6, 5e-6, 1.0], "i18": [1.0, 2e-6, 1e-6, 0], "v(out)": [1.0, 0, 1e-3, 1.2]}
    assert rail_order.peaks([0, 0.6e-3, 1e-3, 2e-3], vectors, 1.5e-3) == (5e-6, 2e-6, 1e-3)


def test_missing_record_fails(tmp_path):
    (tmp_path / "run.log").write_text("window end 0.0011\n")
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert result.returncode == 1


def test_log_without_the_ramp_end_fails(tmp_path):
    (tmp_path / "run.log").write_text("vout = 1.2\n")
    (tmp_path / "rail_order.txt").write_text("time iout i18 v(out) enable\n0 0 0 0 0\n1 0 0 0 0\n")
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "3.3"})
    assert result.returncode == 1
