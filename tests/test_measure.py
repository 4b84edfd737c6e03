"""Tests of the bench measurements."""

import cmath
import math

import pytest

from measure import loop, spectrum, transient, wrdata


# loop gain

def single_pole_loop(gain, pole, extra_pole, frequencies):
    """Return T(f) of a loop with two poles."""
    return [gain / ((1 + 1j * f / pole) * (1 + 1j * f / extra_pole)) for f in frequencies]


def log_grid(start, stop, per_decade=200):
    count = int(per_decade * math.log10(stop / start)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


def test_margin_of_two_pole_loop():
    # T = 1000 / ((1 + s/p1)(1 + s/p2)) with p2 at the crossover of the first pole alone
    frequencies = log_grid(1, 1e8)
    gains = single_pole_loop(1000, 100, 1e5, frequencies)
    crossover, margin = loop.phase_margin(frequencies, gains)
    assert crossover == pytest.approx(78.6e3, rel=0.01)
    assert margin == pytest.approx(180 - 89.93 - 38.2, abs=0.3)


def test_margin_sign_and_scale():
    # a factor of 2 in the gain moves the crossover, a sign flip is refused
    frequencies = log_grid(1, 1e8)
    _, margin_low = loop.phase_margin(frequencies, single_pole_loop(500, 100, 1e5, frequencies))
    _, margin_high = loop.phase_margin(frequencies, single_pole_loop(1000, 100, 1e5, frequencies))
    assert margin_low > margin_high + 5
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequencies, [-gain for gain in single_pole_loop(1000, 100, 1e5, frequencies)])


def test_margin_needs_crossing():
    frequencies = log_grid(1, 1e3)
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequencies, single_pole_loop(1000, 1e6, 1e7, frequencies))
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequencies, single_pole_loop(0.5, 1e6, 1e7, frequencies))


def test_margin_refuses_garbled_axis():
    with pytest.raises(loop.LoopError):
        loop.phase_margin([10, 1], [10, 0.1])
    with pytest.raises(loop.LoopError):
        loop.phase_margin([1], [10])


def test_lowest_margin_in_both_orders():
    frequencies = log_grid(1, 1e8)
    steep = (frequencies, single_pole_loop(1000, 100, 1e5, frequencies))
    gentle = (frequencies, single_pole_loop(500, 100, 1e5, frequencies))
    for cases in ({"steep": steep, "gentle": gentle}, {"gentle": gentle, "steep": steep}):
        name, _, margin = loop.lowest_margin(cases)
        assert name == "steep"
        assert margin == pytest.approx(loop.phase_margin(*steep)[1])


def test_lowest_margin_fails_on_any_bad_case():
    frequencies = log_grid(1, 1e8)
    good = (frequencies, single_pole_loop(1000, 100, 1e5, frequencies))
    inverted = (frequencies, [-gain for gain in good[1]])
    with pytest.raises(loop.LoopError):
        loop.lowest_margin({"good": good, "inverted": inverted})
    with pytest.raises(loop.LoopError):
        loop.lowest_margin({})


def test_tian_gain_of_known_loop():
    # figures from an ngspice run of an ideal loop: gain 100, 1 kOhm out, 10 kOhm load, so T = 1000/11
    vx1, ix1 = 0.99010880317, -9.8911968348e-07
    vx2, ix2 = 9.8911968348, 9.8911968348e-04
    assert loop.tian_gain(vx1, ix1, vx2, ix2) == pytest.approx(1000 / 11, rel=1e-6)


def test_unwrapped_phase_is_continuous():
    gains = [cmath.rect(1, math.radians(angle)) for angle in range(0, -400, -10)]
    phases = loop.unwrapped_phase(gains)
    assert phases[-1] == pytest.approx(-390)


# transients

def ramp_record(overshoot=0.0):
    """Return a 1 V step that rises in 1 ms, peaks at 1 + overshoot at 1.2 ms and settles by 1.5 ms."""
    times = [index * 1e-5 for index in range(301)]
    values = []
    for t in times:
        if t <= 1e-3:
            values.append(t / 1e-3)
        elif t <= 1.2e-3:
            values.append(1 + overshoot * (t - 1e-3) / 0.2e-3)
        elif t <= 1.5e-3:
            values.append(1 + overshoot * (1.5e-3 - t) / 0.3e-3)
        else:
            values.append(1.0)
    return times, values


def test_settle_time_of_ramp():
    times, values = ramp_record()
    final = transient.final_value(times, values, 0.5e-3)
    assert final == pytest.approx(1.0)
    assert transient.settle_time(times, values, final, 1.0) == pytest.approx(0.99e-3, rel=1e-3)


def test_settle_time_counts_overshoot():
    times, values = ramp_record(overshoot=0.05)
    assert transient.settle_time(times, values, 1.0, 1.0) == pytest.approx(1.44e-3, rel=1e-3)
    assert transient.overshoot_pct(values, 1.0) == pytest.approx(5.0)


def test_overshoot_absent_is_zero():
    _, values = ramp_record()
    assert transient.overshoot_pct(values, 1.0) == 0.0


def test_unsettled_record_fails():
    times, values = ramp_record()
    values[-1] = 1.2
    with pytest.raises(transient.TransientError):
        transient.settle_time(times, values, 1.0, 1.0)


def test_short_record_fails():
    with pytest.raises(transient.TransientError):
        transient.final_value([0, 1], [0, 1], 0.5)
    with pytest.raises(transient.TransientError):
        transient.final_value([0, 1, 2], [0, 1, 1], 5)


# wrdata files

def test_rising_edges_counts_each_pulse_once():
    record = [0, 0.2, 3.3, 3.1, 3.3, 0.1, 0, 3.3, 3.3]
    assert transient.rising_edges(record, 1.0, 2.3) == 2
    assert transient.rising_edges([3.3, 3.3, 0, 3.3], 1.0, 2.3) == 1
    assert transient.rising_edges([0, 1.5, 0.5, 1.5, 0], 1.0, 2.3) == 0


def test_rising_edges_refuses_bad_levels():
    with pytest.raises(transient.TransientError):
        transient.rising_edges([], 1.0, 2.3)
    with pytest.raises(transient.TransientError):
        transient.rising_edges([0, 3.3], 2.3, 1.0)


def test_wrdata_reads_real_and_complex(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(
        " frequency v(out) v(out) i(v1)\n"
        " 1.0e+00 1.0e+00 -2.0e+00 3.0e-03\n"
        " 1.0e+01 5.0e-01 -1.0e+00 2.0e-03\n"
    )
    scale, vectors = wrdata.read(path, ["v(out)", "i(v1)"])
    assert scale == [1.0, 10.0]
    assert vectors["v(out)"] == [1 - 2j, 0.5 - 1j]
    assert vectors["i(v1)"] == [3e-3, 2e-3]


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(tmp_path / "none.txt", ["v(out)"])


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-6 nan\n 2e-6 1\n")
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(path, ["v(out)"])
    path.write_text(" time v(out)\n 0 1\n 1e-6\n 2e-6 1\n")
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(path, ["v(out)"])


def test_wrdata_missing_vector_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-6 1\n 2e-6 1\n")
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(path, ["v(sense)"])


# band-limited noise

def test_flat_density_over_band():
    # 1 nV/sqrt(Hz) from 10 Hz to 100 kHz
    frequencies = log_grid(1, 1e6, per_decade=50)
    densities = [1e-9] * len(frequencies)
    assert spectrum.band_rms(frequencies, densities, 10, 100e3) == pytest.approx(
        1e-9 * math.sqrt(100e3 - 10), rel=1e-3)


def test_band_rms_scales_with_density_not_its_square():
    frequencies = log_grid(10, 1e5, per_decade=20)
    single = spectrum.band_rms(frequencies, [1e-9] * len(frequencies), 10, 1e5)
    double = spectrum.band_rms(frequencies, [2e-9] * len(frequencies), 10, 1e5)
    assert double == pytest.approx(2 * single)


def test_record_short_of_band_fails():
    frequencies = log_grid(100, 1e5, per_decade=20)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.band_rms(frequencies, [1e-9] * len(frequencies), 10, 1e5)


def test_falling_frequencies_fail():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.band_rms([10, 1e5, 1e3], [1e-9, 1e-9, 1e-9], 10, 1e5)


def test_root_sum_square_in_both_orders():
    assert spectrum.root_sum_square([3, 4]) == pytest.approx(5)
    assert spectrum.root_sum_square([4, 3]) == pytest.approx(5)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.root_sum_square([])
