"""Tests of the accuracy bench's state run."""

from benches import accuracy


def test_states_cover_every_valid_code_once():
    expected = [(rail, code) for rail, codes in accuracy.CODES.items() for code in codes]
    assert sorted(accuracy.ORDER) == sorted(expected)
    assert len(set(accuracy.ORDER)) == len(accuracy.ORDER)


def test_state_run_starts_at_the_reading_point():
    plateaus = accuracy.schedule()
    assert plateaus[0][:2] == (accuracy.READ_RAIL, accuracy.READ_CODE)
    assert plateaus[0][2] == accuracy.POWER_UP + accuracy.FIRST_PLATEAU
    assert [(rail, code) for rail, code, _ in plateaus] == accuracy.ORDER


def test_falling_codes_and_rail_changes_get_the_long_plateau():
    plateaus = accuracy.schedule()
    for (rail, code, end), (following, next_code, later) in zip(plateaus, plateaus[1:]):
        assert later - end >= accuracy.CODE_PLATEAU - 1e-12
        if following != rail or next_code < code:
            assert later - end >= accuracy.LONG_PLATEAU - 1e-12


def test_pin_changes_only_where_its_bit_changes():
    line = accuracy.pin_pwl("VPV0", "pv0", [(0.0, 1), (1e-3, 1), (2e-3, 0)], 1.2, 20e-6)
    assert line.startswith("VPV0 pv0 0 dc 1.2 pwl(")
    points = line[line.index("(") + 1:-1].split()
    times = [float(value) for value in points[0::2]]
    values = [float(value) for value in points[1::2]]
    assert times == [0.0, 20e-6, 2e-3, 2e-3 + accuracy.EDGE]
    assert values == [0.0, 1.2, 1.2, 0.0]
