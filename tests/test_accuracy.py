"""Tests of the accuracy bench."""

import math
import os
import re
from pathlib import Path

import pytest

from benches import accuracy, from_power_up

CASES = Path(__file__).parent / "cases"
PASSES = ["read", "heavy33", "light33", "heavy18", "light18"]


def case(name):
    return (CASES / f"accuracy_{name}.log").read_text()


def state(written, out=1.2, bok=3.3):
    return (f"* Intermediate Transient Solution\n* Circuit: polaris-ldo trim reading and check\n"
            f"* Recorded at simulation time: {written:g}\n.ic v(vin33) = 3.3\n.ic v(out) = {out}\n"
            f".ic v(xdut.bok) = {bok}\n")


# deck assembly

def test_every_pass_shares_one_circuit():
    lines = accuracy.circuit("/run/header.spice", "/run/cells.spice")
    decks = [accuracy.deck(lines, accuracy.read_control(1.2)),
             accuracy.deck(lines, accuracy.heavy_control(3.3, 20, 1.2)),
             accuracy.deck(lines, accuracy.light_control(1.8, 20, 1.2)),
             accuracy.deck(lines, accuracy.power_up_control(), accuracy.power_up_tail())]
    assert len({text.split(".control")[0] for text in decks}) == 1
    assert all(text.startswith(accuracy.TITLE + "\n") and text.rstrip().endswith(".end") for text in decks)


def test_circuit_includes_header_netlist_cells_and_harness_in_order():
    lines = accuracy.circuit("/run/header.spice", "/run/cells.spice")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    assert includes[-1] == str(accuracy.ROOT / "benches/lib/harness.spice")
    assert all(Path(path).is_file() for path in includes[2:])
    assert lines.index(".temp 27") > lines.index(".include /run/header.spice")
    assert ".param rail=3.3 code=2 trim=16" in lines
    assert "VISET iset 0 dc 105" in lines
    assert any(line.startswith("BLOAD out 0 i=0.0001*pow(10, pwl(v(iset), 0, 0, 100, 0.5, 105, 1, 115, 2))*v(out)")
               for line in lines)


def load_of(level):
    """Return the load that the B source draws at an ISET level, from the map it is given."""
    for (low, low_decades), (high, high_decades) in zip(accuracy.LOAD_MAP, accuracy.LOAD_MAP[1:]):
        if low <= level <= high:
            return accuracy.LOAD_UNIT * 10 ** (low_decades + (high_decades - low_decades) * (level - low) / (high - low))
    raise ValueError(f"level {level} is outside the map")


@pytest.mark.parametrize("load, level", [(1e-4, 0), (2e-4, 60.20599913), (10 ** -3.5, 100), (1e-3, 105), (1e-2, 115)])
def test_load_levels_follow_the_map(load, level):
    assert accuracy.load_level(load) == pytest.approx(level, abs=1e-6)
    assert load_of(accuracy.load_level(load)) == pytest.approx(load, rel=1e-8)


@pytest.mark.parametrize("load", [5e-5, 2e-2])
def test_load_outside_the_map_fails(load):
    with pytest.raises(accuracy.BenchError):
        accuracy.load_level(load)


def test_load_sweep_follows_the_load_down_in_fine_steps_near_the_light_load():
    words = accuracy.load_sweep(1e-3, 1e-4).split()
    assert words[:2] == ["dc", "VISET"]
    start, end, step = map(float, words[2:])
    assert start == accuracy.load_level(1e-3) and step == -accuracy.LOAD_STEP
    assert 0 < end / step < 1e-5
    levels = [start + step * index for index in range(round(start / -step) + 1)]
    assert levels[-1] == 0
    ratios = [load_of(high) / load_of(low) for high, low in zip(levels, levels[1:])]
    assert max(ratios) < 1.26 and all(ratio < 1.012 for ratio, level in zip(ratios, levels[1:]) if level < 100)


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


@pytest.mark.parametrize("span, stop", [("cold", -40), ("hot", 85)])
@pytest.mark.parametrize("load", [1e-4, 1e-2])
def test_temperature_sweeps_reach_both_ends_in_small_steps(span, stop, load):
    words = accuracy.temperature_sweep(span, load).split()
    assert words[:2] == ["dc", "temp"]
    start, end, step = map(float, words[2:])
    assert start == 27 and 0 < (end - stop) / step < 1e-5
    assert 0 < abs(step) <= accuracy.TEMP_STEP[load] <= 25
    assert math.isclose(start + accuracy.temperature_steps(span, load) * step, stop)
    temperatures = accuracy.temperatures(span, load)
    assert (temperatures[0], temperatures[-1]) == (27, stop)
    assert len(temperatures) == accuracy.temperature_steps(span, load) + 1


def test_power_up_writes_one_state_before_the_rail_change_and_one_after():
    control = accuracy.power_up_control()
    assert control[0] == "set num_threads=1"
    stop = float(re.match(r"stop when time > (\S+)", control[2]).group(1))
    assert 0 < stop < accuracy.SWITCH_AT < accuracy.POWER_UP_END
    assert control[4:] == ["wrnodev state33.ic", "delete all", "resume", "wrnodev state18.ic"]
    tail = accuracy.power_up_tail()
    assert tail[:-1] == from_power_up.POWER_UP
    assert tail[-1] == f".param tpin={accuracy.SWITCH_AT:g} b_rs_end=1"


def test_power_up_starts_from_zero_with_the_runners_step_cap():
    ours = accuracy.power_up_control()[3].split()
    runners = next(line for line in from_power_up.power_up_control(1) if line.startswith("tran")).split()
    assert ours[0] == runners[0] == "tran" and ours[-1] == runners[-1] == "uic"
    assert float(ours[1]) == pytest.approx(2e-6) and runners[1] == "2u"
    assert float(ours[2]) == accuracy.POWER_UP_END


def test_heavy_pass_follows_both_words_to_the_light_load_then_checks_the_heavy_load():
    control = accuracy.heavy_control(1.8, 25, 1.2)
    sweeps = [index for index, line in enumerate(control) if line.startswith("dc VISET")]
    assert len(sweeps) == 2 and all(control[index] == accuracy.load_sweep(1e-3, 1e-4) for index in sweeps)
    assert "alter VPT4 dc = 1.2" in control[:sweeps[0]] and "alter VPT0 dc = 0" in control[:sweeps[0]]
    assert "alter VPT0 dc = 1.2" in control[sweeps[0]:sweeps[1]] and "alter VPRS dc = 1.2" in control[:sweeps[0]]
    assert control[sweeps[0] + 1:sweeps[0] + 4] == ["let vref = v(xdut.vref)[0]", 'echo "vref heavy18 $&vref"',
                                                    "wrnodev state18_reading.ic"]
    assert control[sweeps[1] + 1:sweeps[1] + 5] == ["let vout = v(out)[0]", 'echo "vout 1.8 $&vout"',
                                                    "wrnodev state18_trimmed.ic", "alter VISET dc = 115"]
    assert [line for line in control if line.startswith("dc temp")] == [
        accuracy.temperature_sweep("cold", 1e-2), accuracy.temperature_sweep("hot", 1e-2)]


def test_light_pass_reads_vref_at_the_nominal_word_before_the_trim_word():
    control = accuracy.light_control(3.3, 25, 1.2)
    first = control.index("op")
    assert "alter VPT4 dc = 1.2" in control[:first] and "alter VPT0 dc = 0" in control[:first]
    assert "alter VISET dc = 0" in control[:first]
    assert control[first + 2] == 'echo "vref light33 $&vref"'
    sweep = next(index for index, line in enumerate(control) if line.startswith("dc temp"))
    assert "alter VPT0 dc = 1.2" in control[first:sweep] and "alter VPT1 dc = 0" in control[first:sweep]
    assert [line for line in control if line.startswith("dc temp")] == [
        accuracy.temperature_sweep("cold", 1e-4), accuracy.temperature_sweep("hot", 1e-4)]


@pytest.mark.parametrize("control, rail, load", [(accuracy.light_control, 3.3, 1e-4),
                                                (accuracy.heavy_control, 1.8, 1e-2)])
def test_check_passes_echo_what_the_parser_expects(control, rail, load):
    # Stand a number in for each value that ngspice would fill in.
    lines = [line[5:].strip('"') for line in control(rail, 20, 1.2) if line.startswith("echo")]
    log = "\n".join(re.sub(r"\$&\w+", "0.5" if line.startswith(("vref", "vout")) else "0.5 0.4", line)
                    for line in lines)
    vrefs, readings, vouts, sweeps = accuracy.parse(log)
    assert vrefs == [(accuracy.pass_name(rail, load), 0.5)] and not readings
    assert vouts == ([(rail, 0.5)] if load == 1e-2 else [])
    names = {"temp", "out", "fb", *(f"tap{code}" for code in accuracy.CODES[rail])}
    assert set(sweeps) == {(rail, load, span, name) for span in accuracy.SPANS for name in names}


# the logs of each pass

def test_read_log_gives_vref_and_vout():
    assert accuracy.parse(case("read")) == ([("reading", 0.503723)], [1.21038], [], {})
    assert accuracy.failure(case("read")) is None


def test_heavy_log_gives_vref_trimmed_vout_and_the_heavy_load():
    vrefs, readings, vouts, sweeps = accuracy.parse(case("heavy18"))
    assert (vrefs, readings, vouts) == ([("heavy18", 0.503723)], [], [(1.8, 1.20051)])
    assert len(sweeps) == 2 * (3 + 4)
    assert sweeps[(1.8, 1e-2, "cold", "temp")] == pytest.approx(accuracy.temperatures("cold", 1e-2), abs=1e-4)


def test_light_log_gives_every_vector():
    vrefs, _, _, sweeps = accuracy.parse(case("light33"))
    assert vrefs == [("light33", 0.503723)]
    assert len(sweeps) == 2 * (3 + 16)
    assert sweeps[(3.3, 1e-4, "hot", "temp")] == pytest.approx(accuracy.temperatures("hot", 1e-4), abs=1e-4)
    assert sweeps[(3.3, 1e-4, "cold", "out")][-1] == 1.20022


def test_failed_operating_points_void_the_run():
    assert accuracy.failure(case("transient_op")) == "Note: Starting dynamic gmin stepping"
    assert accuracy.failure("Warning: source stepping failed\n") == "Warning: source stepping failed"
    assert accuracy.failure("Note: Transient op started\n") == "Note: Transient op started"
    assert accuracy.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-05\n")


def test_garbled_lines_fail():
    with pytest.raises(accuracy.BenchError, match="garbled"):
        accuracy.parse(case("garbled"))
    for line in ("vref reading nan", "reading", "vout 3.3", "sweep 3.3 0.01 warm out 1.2", "sweep 3.3 0.01 hot out"):
        with pytest.raises(accuracy.BenchError):
            accuracy.parse(line + "\n")
    with pytest.raises(accuracy.BenchError, match="twice"):
        accuracy.parse("sweep 3.3 0.01 hot out 1.2\nsweep 3.3 0.01 hot out 1.2\n")


def test_run_stops_at_the_first_failed_operating_point(tmp_path, monkeypatch):
    # Stand a script that prints a recorded log in for ngspice.
    for name in ("read", "transient_op"):
        (tmp_path / name).write_text(case(name))
    program = tmp_path / "ngspice"
    program.write_text('#!/bin/sh\ncat "$LOG"\n')
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:{os.environ['PATH']}")

    monkeypatch.setenv("LOG", str(tmp_path / "read"))
    assert accuracy.simulate("read", "deck", tmp_path) == case("read")
    assert (tmp_path / "read.sp").read_text() == "deck"

    monkeypatch.setenv("LOG", str(tmp_path / "transient_op"))
    with pytest.raises(accuracy.BenchError, match="gmin stepping"):
        accuracy.simulate("read", "deck", tmp_path)
    assert "Transient op" not in (tmp_path / "read.log").read_text()


# states

def test_state_becomes_nodesets(tmp_path):
    (tmp_path / "state33.ic").write_text(state(3.81e-4))
    assert accuracy.nodesets("state33", 3.8e-4, 4e-4, tmp_path) == "state33.nodeset"
    text = (tmp_path / "state33.nodeset").read_text()
    assert ".nodeset v(out) = 1.2" in text and ".ic " not in text


def test_nodesets_leave_out_the_level_shifters_pins_and_thermal_nodes(tmp_path):
    shifters = ["xdut.xlt3.x1", "xdut.xlv0.xc1.1", "xdut.xlen.ab", "xdut.t4b", "xdut.s2", "xdut.rselb", "xdut.enl",
                "trim0", "pt2", "vsel3", "pv1", "en", "pen", "rail_sel", "prs"]
    thermal = ["xdut.xfb.xr216.dt", "xdut.xbg.xr2b.dt", "xdut.xrd.xra1.dt"]
    kept = ["xdut.vref", "xdut.xbg.qb", "xdut.gate33", "xdut.xrd.d33", "xdut.sense", "vin18", "xdut.xfb.tap3",
            "xdut.xfb.n8_1", "xdut.xfb.ntop_16"]
    nodes = shifters + thermal + kept
    (tmp_path / "state18.ic").write_text(state(5.5e-4) + "".join(f".ic v({node}) = 0.5\n" for node in nodes))
    accuracy.nodesets("state18", 5.5e-4, 5.5e-4, tmp_path)
    nodes = re.findall(r"^\.nodeset v\((\S+)\)", (tmp_path / "state18.nodeset").read_text(), re.MULTILINE)
    assert nodes == ["vin33", "out", "xdut.bok", *kept]


@pytest.mark.parametrize("text", [state(4.2e-4), state(3.7e-4), state(3.9e-4).replace("v(out)", "v(sense)"),
                                  state(3.9e-4).replace("Recorded at simulation time", "Recorded"), "",
                                  state(3.9e-4, bok=0.2), state(3.9e-4).replace("v(xdut.bok)", "v(xdut.bokb)")])
def test_state_at_the_wrong_time_without_out_or_with_bias_ok_low_fails(tmp_path, text):
    (tmp_path / "state33.ic").write_text(text)
    with pytest.raises(accuracy.BenchError):
        accuracy.nodesets("state33", 3.8e-4, 4e-4, tmp_path)


def test_light_nodesets_lie_half_way_between_both_words(tmp_path):
    reading = {"xdut.vref": 0.52, "pt4": 1.2, "xdut.xrd.g18off": 0.51, "xdut.xrd.d18": 0.62, "xdut.xrd.g33off": 3.3}
    trimmed = {"xdut.vref": 0.5, "pt4": 0, "xdut.xrd.g18off": 0.03, "xdut.xrd.d18": 0.66, "xdut.xrd.g33off": 3.29}
    for name, out, values in (("reading", 1.24, reading), ("trimmed", 1.20, trimmed)):
        (tmp_path / f"state18_{name}.ic").write_text(
            state(2e-17, out=out) + "".join(f".ic v({node}) = {value}\n" for node, value in values.items()))
    assert accuracy.light_nodesets(1.8, tmp_path) == "state18_light.nodeset"
    values = dict(re.findall(r"^\.nodeset v\((\S+)\) = (\S+)$", (tmp_path / "state18_light.nodeset").read_text(),
                             re.MULTILINE))
    assert {node: float(value) for node, value in values.items()} == pytest.approx(
        {"vin33": 3.3, "out": 1.22, "xdut.bok": 3.3, "xdut.vref": 0.51, "xdut.xrd.d18": 0.64, "xdut.xrd.g33off": 3.295})


def test_light_nodesets_of_a_state_away_from_the_light_load_fail(tmp_path):
    (tmp_path / "state33_reading.ic").write_text(state(0))
    (tmp_path / "state33_trimmed.ic").write_text(state(0.02))
    with pytest.raises(accuracy.BenchError, match="state33_trimmed"):
        accuracy.light_nodesets(3.3, tmp_path)


# VOUT of every code from one solution

def test_code_vout_has_known_answers():
    # taps of the string at 5/(10+k) of OUT, FB held at 0.5 V
    assert math.isclose(accuracy.code_vout(0.5, 1.2, 0.6), 1.0)
    assert math.isclose(accuracy.code_vout(0.5, 1.2, 1.2 * 5 / 25), 2.5)
    assert math.isclose(accuracy.code_vout(0.5006, 1.3, 0.5), 1.30156)
    assert math.isclose(accuracy.code_vout(0.49, 1.0, 0.7), 0.7)


@pytest.mark.parametrize("values", [(0.5, 1.2, 0.0), (0.5, -1.2, 0.6), (math.nan, 1.2, 0.6), (0.5, 1.2, 1.3)])
def test_code_vout_of_bad_voltages_fails(values):
    with pytest.raises(accuracy.BenchError):
        accuracy.code_vout(*values)


def sweeps_of(rail, load, fb=0.5, out=1.2):
    """Return the vectors of a rail's sweeps at one load for a string that divides exactly."""
    sweeps = {}
    for span in accuracy.SPANS:
        points = len(accuracy.temperatures(span, load))
        sweeps[(rail, load, span, "temp")] = accuracy.temperatures(span, load)
        sweeps[(rail, load, span, "out")] = [out] * points
        sweeps[(rail, load, span, "fb")] = [fb] * points
        for code in accuracy.CODES[rail]:
            sweeps[(rail, load, span, f"tap{code}")] = [out * 5 / (10 + code)] * points
    return sweeps


def test_sweep_pairs_give_every_code_at_every_point():
    pairs = accuracy.sweep_pairs(1.8, 1e-2, sweeps_of(1.8, 1e-2, fb=0.501))
    points = sum(len(accuracy.temperatures(span, 1e-2)) for span in accuracy.SPANS)
    assert len(pairs) == 4 * points
    assert {condition[1] for _, _, condition in pairs} == {0, 1, 2, 3}
    for vout, wanted, (rail, code, load, _) in pairs:
        assert (rail, load) == (1.8, 1e-2)
        assert math.isclose(vout, 1.002 * (1 + 0.1 * code))
        assert math.isclose(wanted, 1 + 0.1 * code)
    assert math.isclose(accuracy.worst(pairs)[0], 0.2)


@pytest.mark.parametrize("change", ["missing", "short", "shifted"])
def test_sweep_pairs_of_incomplete_sweeps_fail(change):
    sweeps = sweeps_of(3.3, 1e-4)
    if change == "missing":
        del sweeps[(3.3, 1e-4, "hot", "tap15")]
    elif change == "short":
        sweeps[(3.3, 1e-4, "cold", "fb")].pop()
    else:
        sweeps[(3.3, 1e-4, "cold", "temp")] = [temp + 1 for temp in accuracy.temperatures("cold", 1e-4)]
    with pytest.raises(accuracy.BenchError):
        accuracy.sweep_pairs(3.3, 1e-4, sweeps)


def test_worst_takes_the_largest_error_in_both_orders():
    pairs = [(1.006, 1.0, "a"), (2.47, 2.5, "b"), (1.199, 1.2, "c")]
    assert accuracy.worst(pairs) == pytest.approx((1.2, "b"))
    assert accuracy.worst(pairs[::-1]) == pytest.approx((1.2, "b"))
    with pytest.raises(accuracy.BenchError):
        accuracy.worst([])


def test_redraw_is_the_spread_of_vref():
    vrefs = [("reading", 0.5), ("heavy33", 0.50003), ("light18", 0.49999)]
    assert math.isclose(accuracy.redraw_ppm(vrefs), 80, rel_tol=1e-3)
    assert math.isclose(accuracy.redraw_ppm(vrefs[::-1]), 80, rel_tol=1e-3)


@pytest.mark.parametrize("vrefs", [[], [("reading", 0.5)], [("reading", 0.5), ("heavy33", 0.0)]])
def test_redraw_without_two_good_values_fails(vrefs):
    with pytest.raises(accuracy.BenchError):
        accuracy.redraw_ppm(vrefs)


# the whole bench on recorded logs

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_DVDD": "1.2", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_SEED": "1", "SIGNOFF_HEADER": tmp_path / "header.spice",
                        "SIGNOFF_NETLIST": tmp_path / "cells.spice", "PDK_ROOT": tmp_path}.items():
        monkeypatch.setenv(name, str(value))
    spiceinit = tmp_path / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    spiceinit.parent.mkdir(parents=True)
    spiceinit.write_text("* kit start-up\n")
    logs = {name: case(name) for name in PASSES}
    logs["powerup"] = ""
    decks = {}

    # Write the states that each pass would write.
    def simulate(name, text, workdir):
        decks[name] = text
        written = {"powerup": {"state33": 2.41e-4, "state18": 3.2e-4}}.get(name, {})
        if name.startswith("heavy"):
            written = {f"state{name[5:]}_reading": 0, f"state{name[5:]}_trimmed": 0}
        for state_name, time in written.items():
            (workdir / f"{state_name}.ic").write_text(state(time))
        return logs[name]

    monkeypatch.setattr(accuracy, "simulate", simulate)
    return logs, decks


def test_bench_prints_its_figures(signoff_run, capsys):
    _, decks = signoff_run
    accuracy.main()
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert printed == [["err_pct", "0.34513"], ["untrimmed_pct", "0.865"], ["trim_word", "13"],
                       ["redraw_ppm", "0"], ["vout_err_pct", "0.0416667"], ["vout_err_pct", "0.0425"]]
    assert list(decks) == ["powerup", *PASSES]
    assert ".include state33.nodeset" in decks["read"] and ".include state18.nodeset" in decks["heavy18"]
    assert ".include state18_light.nodeset" in decks["light18"]
    assert "alter VPT0 dc = 1.2" in decks["heavy18"] and "alter VPT3 dc = 1.2" in decks["light33"]


def test_bench_fails_when_the_draw_moves(signoff_run):
    logs, _ = signoff_run
    logs["light18"] = logs["light18"].replace("vref light18 0.503723", "vref light18 0.503783")
    with pytest.raises(accuracy.BenchError, match="ppm"):
        accuracy.main()


def test_bench_fails_on_a_missing_sweep_line(signoff_run):
    logs, _ = signoff_run
    logs["heavy33"] = "\n".join(line for line in logs["heavy33"].splitlines()
                                if not line.startswith("sweep 3.3 0.01 hot tap9 "))
    with pytest.raises(accuracy.BenchError, match="tap9"):
        accuracy.main()


def test_bench_fails_on_a_vector_of_another_code(signoff_run):
    logs, _ = signoff_run
    logs["light18"] = logs["light18"].replace("sweep 1.8 0.0001 hot tap3 ", "sweep 1.8 0.0001 hot tap4 ")
    with pytest.raises(accuracy.BenchError, match="another rail, load or code"):
        accuracy.main()


def test_bench_fails_on_a_garbled_log(signoff_run):
    logs, _ = signoff_run
    logs["light33"] = case("garbled")
    with pytest.raises(accuracy.BenchError, match="garbled"):
        accuracy.main()


def test_bench_fails_on_a_missing_state(signoff_run, monkeypatch):
    simulate = accuracy.simulate
    monkeypatch.setattr(accuracy, "simulate", lambda name, text, workdir: "" if name == "powerup"
                        else simulate(name, text, workdir))
    with pytest.raises(OSError):
        accuracy.main()


def test_bench_fails_on_a_reading_beyond_the_trim_range(signoff_run):
    logs, _ = signoff_run
    logs["read"] = logs["read"].replace("reading 1.21038", "reading 1.08")
    with pytest.raises(accuracy.TrimError):
        accuracy.main()


@pytest.mark.parametrize("reading, word", [("1.1498", 31), ("1.2535", 0)])
def test_bench_fails_on_a_word_at_the_end_of_the_range(signoff_run, reading, word):
    logs, _ = signoff_run
    logs["read"] = logs["read"].replace("reading 1.21038", f"reading {reading}")
    with pytest.raises(accuracy.BenchError, match=f"trim word {word} "):
        accuracy.main()


def test_bench_fails_on_a_dead_check_pass(signoff_run):
    logs, _ = signoff_run
    logs["heavy18"] = logs["heavy18"].replace("vout 1.8 1.20051", "vout 1.8 0.000245893")
    with pytest.raises(accuracy.BenchError, match="regulating"):
        accuracy.main()
