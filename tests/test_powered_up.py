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
