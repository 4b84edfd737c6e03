"""Tests of the accuracy bench."""

import math
import os
import re
from pathlib import Path

import pytest

from benches import accuracy

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# deck assembly

def test_both_runs_share_one_circuit():
    lines = accuracy.circuit("/run/header.spice", "/run/cells.spice")
    read = accuracy.deck(lines, accuracy.read_control(1.2))
    check = accuracy.deck(lines, accuracy.check_control(20, 1.2))
    assert read.split(".control")[0] == check.split(".control")[0]
    assert read.startswith(accuracy.TITLE + "\n")
    assert read.rstrip().endswith(".end")


def test_circuit_includes_header_netlist_cells_and_harness_in_order():
    lines = accuracy.circuit("/run/header.spice", "/run/cells.spice")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert includes[-1] == str(accuracy.ROOT / "benches/lib/harness.spice")
    assert all(Path(path).is_file() for path in includes[2:])
    assert lines.index(".temp 27") > lines.index(".include /run/header.spice")


def test_every_altered_pin_is_a_harness_source():
    harness = (accuracy.ROOT / accuracy.HARNESS).read_text()
    sources = set(re.findall(r"(?m)^(V\w+) ", harness))
    assert set(accuracy.pin_levels(3.3, 0, 0, 1.2)) <= sources


def test_pin_levels_follow_rail_code_and_word():
    levels = accuracy.pin_levels(1.8, 3, 25, 1.2)
    assert levels["VPRS"] == 1.2
    assert [levels[f"VPV{bit}"] for bit in range(4)] == [1.2, 1.2, 0, 0]
    assert [levels[f"VPT{bit}"] for bit in range(5)] == [1.2, 0, 0, 1.2, 1.2]
    levels = accuracy.pin_levels(3.3, 12, 6, 1.08)
    assert levels["VPRS"] == 0
    assert [levels[f"VPV{bit}"] for bit in range(4)] == [0, 0, 1.08, 1.08]
    assert [levels[f"VPT{bit}"] for bit in range(5)] == [0, 1.08, 1.08, 0, 0]


@pytest.mark.parametrize("rail, code, word", [(1.8, 4, 16), (3.3, 16, 16), (2.5, 2, 16), (3.3, 2, 32)])
def test_invalid_pins_fail(rail, code, word):
    with pytest.raises(accuracy.BenchError):
        accuracy.pin_levels(rail, code, word, 1.2)


@pytest.mark.parametrize("stop", [accuracy.COLD, accuracy.HOT])
def test_temperature_sweeps_reach_both_ends_in_small_steps(stop):
    words = accuracy.temperature_sweep(stop).split()
    assert words[:2] == ["dc", "temp"]
    start, end, step = map(float, words[2:5])
    assert (start, end) == (27, stop)
    assert 0 < abs(step) <= 25
    assert math.isclose(start + accuracy.TEMP_STEPS * step, stop)
    assert words[5:] == ["VISET", "0.0001", "0.01", "0.0099"]


def test_check_sets_the_word_before_the_sweeps_and_returns_to_the_reading_point():
    control = accuracy.check_control(25, 1.2)
    assert control[0] == "set num_threads=1"
    first = next(index for index, line in enumerate(control) if line.startswith("dc temp"))
    assert control.index("op") < first
    assert control[:control.index("op")] == accuracy.read_control(1.2)[:control.index("op")]
    assert "alter VPT0 dc = 1.2" in control[first - 10:first]
    assert "alter VPT1 dc = 0" in control[first - 10:first]
    assert sum(line.startswith("dc temp") for line in control) == 40
    last = control[-15:]
    assert "alter VPT4 dc = 1.2" in last and "alter VPT0 dc = 0" in last and "alter VPV1 dc = 1.2" in last
    assert "alter VISET dc = 0.001" in last and "op" in last


def test_check_echoes_what_the_parser_expects():
    # Stand a number in for each value that ngspice would fill in.
    log = "\n".join(re.sub(r"\$&\w+", "1.2", line[6:-1]) for line in accuracy.check_control(20, 1.2)
                    if line.startswith("echo"))
    vrefs, _, sweeps = accuracy.parse(log)
    assert [label for label, _ in vrefs] == ["check", "final"]
    assert [sweep[:4] for sweep in sweeps] == accuracy.expected_sweeps(20)


# parsing of the runs' logs

def test_read_log_gives_vref_and_vout():
    vrefs, readings, sweeps = accuracy.parse(case("accuracy_read.log"))
    assert vrefs == [("reading", 0.487522)]
    assert readings == [1.17025]
    assert sweeps == []
    assert accuracy.failure(case("accuracy_read.log")) is None


def test_transient_op_voids_the_run():
    assert "stepping failed" in accuracy.failure(case("accuracy_transient_op.log"))
    text = case("accuracy_transient_op.log").replace("failed", "done")
    assert accuracy.failure(text) == "Note: Transient op started"


def test_garbled_line_fails():
    with pytest.raises(accuracy.BenchError):
        accuracy.parse(case("accuracy_garbled.log"))
    with pytest.raises(accuracy.BenchError):
        accuracy.parse("vref reading nan\n")


def test_check_log_gives_every_sweep():
    vrefs, readings, sweeps = accuracy.parse(case("accuracy_check.log"))
    assert [value for _, value in vrefs] == [0.487522, 0.48753]
    assert readings == []
    assert len(sweeps) == len(accuracy.expected_sweeps(25)) == 40
    assert sweeps[-1] == (25, 1.8, 3, "hot", 1.3052, 1.2961)


def test_run_stops_at_the_first_failed_operating_point(tmp_path, monkeypatch):
    # Stand a script that prints a recorded log in for ngspice.
    for name in ("accuracy_read.log", "accuracy_transient_op.log"):
        (tmp_path / name).write_text(case(name))
    program = tmp_path / "ngspice"
    program.write_text('#!/bin/sh\ncat "$LOG"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")

    monkeypatch.setenv("LOG", str(tmp_path / "accuracy_read.log"))
    assert accuracy.simulate("read", "deck", tmp_path) == case("accuracy_read.log")
    assert (tmp_path / "read.sp").read_text() == "deck"

    monkeypatch.setenv("LOG", str(tmp_path / "accuracy_transient_op.log"))
    with pytest.raises(accuracy.BenchError, match="stepping failed"):
        accuracy.simulate("read", "deck", tmp_path)
    assert "Transient op" not in (tmp_path / "read.log").read_text()


# redraw check and error computation

def test_redraw_is_the_spread_of_vref():
    vrefs = [("reading", 0.5), ("check", 0.50003), ("final", 0.49999)]
    assert math.isclose(accuracy.redraw_ppm(vrefs), 80, rel_tol=1e-3)
    assert math.isclose(accuracy.redraw_ppm(vrefs[::-1]), 80, rel_tol=1e-3)


@pytest.mark.parametrize("vrefs", [[], [("reading", 0.5)], [("reading", 0.5), ("check", 0.0)]])
def test_redraw_without_two_good_values_fails(vrefs):
    with pytest.raises(accuracy.BenchError):
        accuracy.redraw_ppm(vrefs)


def test_sweep_errors_take_both_extremes():
    sweeps = [(25, 3.3, 15, "cold", 2.53, 2.49), (25, 1.8, 0, "hot", 1.001, 0.99)]
    pairs = accuracy.sweep_errors(sweeps)
    assert pairs == [(2.53, 2.5), (2.49, 2.5), (1.001, 1.0), (0.99, 1.0)]
    assert math.isclose(accuracy.worst_error_pct(pairs), 1.2)
    assert math.isclose(accuracy.worst_error_pct(pairs[::-1]), 1.2)


def test_summary_of_a_sample():
    read_vrefs, readings, _ = accuracy.parse(case("accuracy_read.log"))
    check_vrefs, _, sweeps = accuracy.parse(case("accuracy_check.log"))
    figures = accuracy.summary(readings[0], 25, read_vrefs + check_vrefs, sweeps)
    assert figures["trim_word"] == 25
    assert math.isclose(figures["redraw_ppm"], 16.41, rel_tol=1e-3)
    assert math.isclose(figures["untrimmed_pct"], 100 * (1.2 - 1.17025) / 1.2, rel_tol=1e-9)
    assert math.isclose(figures["err_pct"], 1.2, rel_tol=1e-6)


# the whole bench on recorded logs

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_DVDD": "1.2", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_SEED": "3", "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice"}.items():
        monkeypatch.setenv(name, str(value))
    logs = {"read": case("accuracy_read.log"), "check": case("accuracy_check.log")}
    decks = {}

    def simulate(name, text, workdir):
        decks[name] = text
        return logs[name]

    monkeypatch.setattr(accuracy, "simulate", simulate)
    return logs, decks


def test_bench_prints_its_figures(signoff_run, capsys):
    _, decks = signoff_run
    accuracy.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed == {"trim_word": "25", "redraw_ppm": "16.41", "untrimmed_pct": "2.479", "err_pct": "1.2"}
    assert "alter VPT0 dc = 1.2" in decks["check"] and "alter VPT3 dc = 1.2" in decks["check"]


def test_bench_fails_when_the_draw_moves(signoff_run):
    logs, _ = signoff_run
    logs["check"] = logs["check"].replace("vref final 0.48753", "vref final 0.48767")
    with pytest.raises(accuracy.BenchError, match="ppm"):
        accuracy.main()


def test_bench_fails_on_a_missing_sweep(signoff_run):
    logs, _ = signoff_run
    logs["check"] = "\n".join(line for line in logs["check"].splitlines() if "1.8 3 hot" not in line)
    with pytest.raises(accuracy.BenchError, match="39"):
        accuracy.main()


def test_bench_fails_on_a_reading_beyond_the_trim_range(signoff_run):
    logs, _ = signoff_run
    logs["read"] = logs["read"].replace("reading 1.17025", "reading 1.08")
    with pytest.raises(accuracy.TrimError):
        accuracy.main()
