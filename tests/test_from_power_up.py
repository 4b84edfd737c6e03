"""Tests of the power-up runner."""

import subprocess

import pytest

from benches import from_power_up

DECK = """Title line
.include cells/polaris_ldo.spice
.param code=2
.control
set num_threads=1
op
.endc
.end
"""


def test_deck_splits_into_title_circuit_and_control(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text(DECK)
    title, body, control = from_power_up.split(deck)
    assert title == "Title line"
    assert body == [f".include {from_power_up.ROOT}/cells/polaris_ldo.spice", ".param code=2"]
    assert control == ["set num_threads=1", "op"]


def test_deck_without_control_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Title\n.param a=1\n.end\n")
    with pytest.raises(ValueError):
        from_power_up.split(deck)


def test_row_parameters_follow_the_deck(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib models tt\n.param vdd=3.3\n.param rail=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    lines = from_power_up.assemble("Title", [".param rail=3.3"], [".param state=2"], ["op"]).splitlines()
    assert lines.index(".param rail=3.3") < lines.index(".param rail=1.8") < lines.index(".param state=2")
    assert lines.index(".control") < lines.index("op") < lines.index(".endc") < lines.index(".param vdd=3.3")
    assert lines[-1] == ".end"


def run_with_log(monkeypatch, tmp_path, log, code=0):
    def fake(command, cwd, capture_output, text):
        return subprocess.CompletedProcess(command, code, log, "")
    monkeypatch.setattr(from_power_up.subprocess, "run", fake)
    return from_power_up.simulate("bench", "Title\n.end\n", tmp_path)


def test_clean_run_passes_its_log(monkeypatch, tmp_path):
    assert run_with_log(monkeypatch, tmp_path, "vout = 1.2\n") == "vout = 1.2\n"
    assert (tmp_path / "bench.log").read_text() == "vout = 1.2\n"


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 1e-4\n",
                                 "Warning: Transient op started\nvout = 0\n",
                                 "Error: no such vector v(out)\n",
                                 "tran simulation(s) aborted\n"])
def test_stopped_or_fallen_back_run_fails(monkeypatch, tmp_path, log):
    with pytest.raises(from_power_up.BenchError):
        run_with_log(monkeypatch, tmp_path, log)


def test_nonzero_exit_fails(monkeypatch, tmp_path):
    with pytest.raises(from_power_up.BenchError):
        run_with_log(monkeypatch, tmp_path, "vout = 1.2\n", code=1)


def test_one_state_power_up_runs_to_its_end():
    lines = from_power_up.power_up_control(1)
    assert "tran 2u 0.0015 uic" in lines
    assert lines[-1] == "wrnodev powerup1.ic"
    assert not any(line.startswith(("stop", "resume")) for line in lines)


def test_each_state_is_written_before_the_next_move():
    lines = from_power_up.power_up_control(3)
    assert lines.index("stop when time > 0.0015") < lines.index("tran 2u 0.0021 uic")
    assert lines.index("wrnodev powerup1.ic") < lines.index("stop when time > 0.0018") < lines.index("wrnodev powerup2.ic")
    assert lines[-2:] == ["resume", "wrnodev powerup3.ic"]
    assert lines.count("delete all") == 2
