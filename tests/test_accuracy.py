"""Tests of the accuracy bench's code groups and state run."""

from benches import accuracy


def test_groups_cover_every_valid_code_once():
    covered = [(rail, code) for (rail, _), codes in accuracy.GROUPS.items() for code in codes]
    expected = [(rail, code) for rail, codes in accuracy.CODES.items() for code in codes]
    assert sorted(covered) == sorted(expected)


def test_each_code_starts_within_two_codes_of_its_state():
    for (rail, start), codes in accuracy.GROUPS.items():
        assert start in codes
        assert all(abs(code - start) <= 2 for code in codes)


def test_state_run_visits_each_group_start_in_time_order():
    plateaus = accuracy.schedule()
    assert [(rail, code) for rail, code, _ in plateaus] == list(accuracy.GROUPS)
    ends = [end for _, _, end in plateaus]
    assert ends[0] == accuracy.POWER_UP + accuracy.FIRST_PLATEAU
    gaps = [later - earlier for earlier, later in zip(ends, ends[1:])]
    assert all(gap >= accuracy.CODE_PLATEAU - 1e-12 for gap in gaps)


def test_rail_change_gets_the_long_plateau():
    plateaus = accuracy.schedule()
    for (rail, _, end), (following, _, later) in zip(plateaus, plateaus[1:]):
        if following != rail:
            assert later - end >= accuracy.RAIL_PLATEAU - 1e-12


def test_pin_changes_only_where_its_bit_changes():
    line = accuracy.pin_pwl("VPV0", "pv0", [(0.0, 1), (1e-3, 1), (2e-3, 0)], 1.2, 20e-6)
    assert line.startswith("VPV0 pv0 0 dc 1.2 pwl(")
    points = line[line.index("(") + 1:-1].split()
    times = [float(value) for value in points[0::2]]
    values = [float(value) for value in points[1::2]]
    assert times == [0.0, 20e-6, 2e-3, 2e-3 + accuracy.EDGE]
    assert values == [0.0, 1.2, 1.2, 0.0]
