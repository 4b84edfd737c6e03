"""Tests of the dropout figure."""

import subprocess
import sys
from pathlib import Path

import pytest

POST = Path(__file__).resolve().parents[1] / "benches/post/dropout.py"


def run(folder, first, second):
    (folder / "bench1.log").write_text(first)
    (folder / "bench2.log").write_text(second)
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder)})


def test_error_is_relative_to_the_nominal_vout(tmp_path):
    result = run(tmp_path, "vout = 2.5\nvout_err_pct = 0\n", "vdrop = 2.475\n")
    assert result.returncode == 0
    assert "err_pct = 1\n" in result.stdout


def test_sign_of_the_change_does_not_matter(tmp_path):
    result = run(tmp_path, "vout = 2.5\n", "vdrop = 2.525\n")
    assert "err_pct = 1\n" in result.stdout


@pytest.mark.parametrize("first, second", [("", "vdrop = 2.4\n"), ("vout = 2.5\n", "vdrop = x\n"),
                                           ("vout = 2.5\nvout = 2.4\n", "vdrop = 2.4\n")])
def test_missing_garbled_or_doubled_value_fails(tmp_path, first, second):
    assert run(tmp_path, first, second).returncode == 1


def test_missing_log_fails(tmp_path):
    (tmp_path / "bench1.log").write_text("vout = 2.5\n")
    result = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
