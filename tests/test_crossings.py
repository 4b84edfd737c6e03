"""Tests of the crossings run's log parsing and deck building."""

import pytest

from benches import crossings
from benches.crossings import FigureError, error_lines, parse_figure

LOG = """Circuit: error_amp_loop_1v8 at r8: mos_ss, wcs passives, -40 c
vref = 0.501771
v(xamp.q18) = 2.731600e+00
vin18_rej_10k_db    =  6.317000e+01
supply_current = 1.43204E-05
"""

R8 = crossings.Crossing("r8", "ss", "wcs", -40, 3.0, 1.98, 1.08)


# figures

def test_known_lines():
    assert parse_figure(LOG, "vref") == pytest.approx(0.501771)
    assert parse_figure(LOG, "v(xamp.q18)") == pytest.approx(2.7316)
    assert parse_figure(LOG, "vin18_rej_10k_db") == pytest.approx(63.17)
    assert parse_figure(LOG, "supply_current") == pytest.approx(1.43204e-5)


def test_last_value_wins():
    log = "vout = 1.1\nvout = 1.2\n"
    assert parse_figure(log, "vout") == pytest.approx(1.2)


def test_name_is_not_a_prefix():
    with pytest.raises(FigureError):
        parse_figure("vref_final = 0.5\n", "vref")


def test_missing_figure_raises():
    with pytest.raises(FigureError):
        parse_figure(LOG, "phase_margin_deg")


def test_garbled_figure_raises():
    with pytest.raises(FigureError):
        parse_figure("vref = 5.0e-0x1\n", "vref")
    with pytest.raises(FigureError):
        parse_figure("vref = nan\n", "vref")


def test_empty_figure_does_not_read_next_line():
    # A failed measurement echoes an empty value
    with pytest.raises(FigureError):
        parse_figure("bok_time = \n2.5\n", "bok_time")


# derived figures

def test_q18_headroom():
    assert crossings.figure(R8, LOG, "q18_headroom_v") == pytest.approx(3.0 - 2.7316)


def test_switch_path_takes_the_worst_in_either_order():
    values = [100.0 * code for code in range(16)]
    for order in (values, values[::-1]):
        log = "".join(f"switch_path_ohm_code{code} = {value}\n" for code, value in enumerate(order))
        assert crossings.figure(R8, log, "switch_path_max_ohm") == pytest.approx(1500.0)


def test_switch_path_with_a_missing_code_raises():
    log = "".join(f"switch_path_ohm_code{code} = 100\n" for code in range(15))
    with pytest.raises(FigureError):
        crossings.figure(R8, log, "switch_path_max_ohm")


# errors and limits

def test_error_lines():
    log = ("error_amp_loop: operating point\n"
           "Error: measure  tw  when(WHEN) : out of interval\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1e-6\n"
           "ratio_error_pct_code0 = 0.0005\n")
    assert error_lines(log) == ["Error: measure  tw  when(WHEN) : out of interval",
                                "doAnalyses: TRAN:  Timestep too small; time = 1e-6"]


def test_check_bounds():
    check = crossings.Check("at least 0.15 V", low=0.15)
    assert check.passes(0.2684)
    assert not check.passes(0.12)


# decks

def test_deck_order_and_overrides():
    bench = next(bench for bench in crossings.BENCHES if bench.name == "error_amp_loop_3v3")
    lines = crossings.build_deck(R8, bench).splitlines()
    assert lines[0].startswith("error_amp_loop_3v3 at r8")
    assert lines[1].endswith("cornerMOSlv.lib mos_ss")
    assert lines[3].endswith("cornerRES.lib res_wcs")
    assert lines[6].endswith("cornerDIO.lib dio_ss")
    assert ".temp -40" in lines
    assert lines[-3:] == [".param vdd=3.0 vin18=1.98 dvdd=1.08", ".param rail=3.3", ".end"]
    assert lines.count(".end") == 1
