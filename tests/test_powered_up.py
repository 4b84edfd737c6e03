"""Tests of the powered-up bench driver."""

import pytest

from benches import powered_up


DECK = """Title line
.include cells/polaris_ldo.spice
.param code=2
.control
set num_threads=1
op
.endc
.end
"""


def test_deck_splits_into_title_circuit_and_control():
    title, body, control = powered_up.split_deck(DECK)
    assert title == "Title line"
    assert body == [".include cells/polaris_ldo.spice", ".param code=2"]
    assert control == ["set num_threads=1", "op"]


def test_deck_without_control_fails():
    with pytest.raises(powered_up.BenchError):
        powered_up.split_deck("Title\n.param a=1\n.end\n")


def test_includes_point_at_the_project():
    (line,) = powered_up.resolve_includes([".include cells/polaris_ldo.spice"])
    assert line == f".include {powered_up.ROOT / 'cells/polaris_ldo.spice'}"


def test_ic_lines_become_nodesets():
    text = "* header\n.ic v(out) = 1.2\n.ic v(xdut.vref) = 0.5008\n"
    assert powered_up.nodesets(text) == [".nodeset v(out)=1.2", ".nodeset v(xdut.vref)=0.5008"]


def test_state_without_nodes_fails():
    with pytest.raises(powered_up.BenchError):
        powered_up.nodesets("* nothing recorded\n")


def test_figures_keep_names_and_skip_vectors():
    log = "vn_uvrms = 36.25\nv(out) = 1.2\npsrr10k_db          =  4.61e+01\nDoing analysis at TEMP = 27\n"
    assert powered_up.figures(log) == [("vn_uvrms", 36.25), ("psrr10k_db", 46.1)]


def test_spice_numbers_read_their_suffixes():
    assert powered_up.spice_number("10u") == pytest.approx(10e-6)
    assert powered_up.spice_number("2.5m") == pytest.approx(2.5e-3)
    assert powered_up.spice_number("1meg") == pytest.approx(1e6)
    assert powered_up.spice_number("3e-7") == pytest.approx(3e-7)


def test_garbled_number_fails():
    with pytest.raises(powered_up.BenchError):
        powered_up.spice_number("{tstop}")


def test_step_and_cap_scale_but_stop_times_stay():
    lines = ["tran 0.1u 2.9m 2.3m 1u", ".tran 1u {tstop}", "meas tran vmin min v(out)"]
    scaled = powered_up.scale_steps(lines, 0.5)
    assert scaled[0] == "tran 5e-08 2.9m 2.3m 5e-07"
    assert scaled[1] == ".tran 5e-07 {tstop}"
    assert scaled[2] == lines[2]


def test_stopped_transient_runs_again(tmp_path, monkeypatch):
    calls = []

    def fake(name, text, workdir):
        calls.append(text)
        (workdir / f"{name}.log").write_text(text)
        if len(calls) < len(powered_up.FIGURE_ATTEMPTS):
            raise powered_up.BenchError(f"{name}: ngspice reported '{powered_up.STOP}'")
        return "done"

    monkeypatch.setattr(powered_up, "simulate", fake)
    build = lambda scale, options: f"{scale} {' '.join(options)}"
    assert powered_up.simulate_tran("bench", build, tmp_path) == "done"
    assert calls == [f"{scale} {' '.join(options)}" for scale, options in powered_up.FIGURE_ATTEMPTS]
    for attempt in range(len(powered_up.FIGURE_ATTEMPTS) - 1):
        assert (tmp_path / f"bench.stop{attempt}.log").exists()


def test_attempt_scales_steps_and_adds_its_options():
    body, control = powered_up.variant([".tran 1u 4m"], ["save v(out)", "tran 10u 2.5m"], 0.5,
                                       (".option maxord=1",))
    assert body == [".tran 5e-07 4m", ".option maxord=1"]
    assert control == ["save v(out)", "tran 5e-06 2.5m"]


def test_first_attempt_keeps_the_deck():
    body, control = powered_up.variant(["R1 a b 1k"], ["save v(out)", "tran 10u 2.5m"], 1.0, ())
    assert body == ["R1 a b 1k"]
    assert control == ["save v(out)", "tran 10u 2.5m"]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    def fake(name, text, workdir):
        raise powered_up.BenchError(f"{name}: ngspice exited with 1")

    monkeypatch.setattr(powered_up, "simulate", fake)
    with pytest.raises(powered_up.BenchError, match="exited"):
        powered_up.simulate_tran("bench", lambda scale, options: "", tmp_path)


def test_last_stop_fails(tmp_path, monkeypatch):
    def fake(name, text, workdir):
        (workdir / f"{name}.log").write_text(text)
        raise powered_up.BenchError(f"{name}: ngspice reported '{powered_up.STOP}'")

    monkeypatch.setattr(powered_up, "simulate", fake)
    with pytest.raises(powered_up.BenchError):
        powered_up.simulate_tran("bench", lambda scale, options: "", tmp_path)


def test_row_parameters_come_from_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.temp 27\n.param vdd=3.3\n.param rail=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert powered_up.row_parameters() == [".param vdd=3.3", ".param rail=1.8"]
