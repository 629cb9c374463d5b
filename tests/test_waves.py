from pathlib import Path

import numpy as np
import pytest

from measure.raw import read_raw
from measure.waves import (MeasurementError, average, bit_errors, crossings, delays, overlap_charge,
                           peak_rise_rate, slews)

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def edges():
    return read_raw(CASES / "edges.raw.txt")


def test_ramp_slope(edges):
    # rise is 3.3 V in 4 ns, fall 3.3 V in 2 ns
    result = slews(edges.time, edges["pad"], 0.0, 3.3)
    assert result.rise == pytest.approx([0.825], rel=1e-6)
    assert result.fall == pytest.approx([1.65], rel=1e-6)
    assert result.rise_times == pytest.approx([5.2e-9])
    assert result.fall_times == pytest.approx([13.6e-9])


def test_rise_and_fall_kept_apart():
    time = np.array([0, 1, 2, 4, 8, 10, 11, 12]) * 1e-9
    slow_fall = np.array([0, 0, 3.3, 3.3, 0.0, 0.0, 3.3, 3.3])
    result = slews(time, slow_fall, 0.0, 3.3)
    assert result.rise == pytest.approx([3.3, 3.3])
    assert result.fall == pytest.approx([0.825])

    slow_rise = 3.3 - slow_fall
    result = slews(time, slow_rise, 0.0, 3.3)
    assert result.rise == pytest.approx([0.825])
    assert result.fall == pytest.approx([3.3, 3.3])


def test_slowest_and_fastest_in_either_order():
    fast_first = np.array([0, 1, 2, 3, 4, 8, 9, 10]) * 1e-9
    slow_first = np.array([0, 1, 5, 6, 7, 8, 9, 10]) * 1e-9
    values = np.array([0, 0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    for time, expected in ((fast_first, [1.0, 0.25]), (slow_first, [0.25, 1.0])):
        result = slews(time, values, 0.0, 1.0)
        assert result.rise == pytest.approx(expected)
        assert min(result.rise) == pytest.approx(0.25)
        assert max(result.rise) == pytest.approx(1.0)


def test_partial_edge_is_not_an_edge():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    values = np.array([0, 0, 1.0, 0.5, 1.0, 1.0])
    result = slews(time, values, 0.0, 1.0)
    assert result.rise == pytest.approx([1.0])


def test_crossing_interpolation():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 1.0, -1.0])
    assert crossings(time, values, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(time, values, 0.5, "fall") == pytest.approx([1.5])
    assert crossings(time, values, 0.5) == pytest.approx([0.5, 1.5])


def test_known_delay(edges):
    same = delays(edges.time, edges["din"], edges["pad"], 0.9, 1.65, "same")
    assert same.rise == pytest.approx([3.0])
    assert same.fall == pytest.approx([2.0])
    assert same.rise_times == pytest.approx([1e-9])


def test_opposite_sense_delay():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    din = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    pad = np.array([3.3, 3.3, 3.3, 3.3, 0.0, 0.0, 0.0])
    result = delays(time, din, pad, 0.9, 1.65, "opposite")
    assert result.rise == pytest.approx([2.0])
    assert result.fall == []
    with pytest.raises(MeasurementError):
        delays(time, din, pad, 0.9, 1.65, "same")


def _bit_stream(bits, period, delay, edge, level, points_per_bit=40):
    time = np.linspace(0, len(bits) * period, len(bits) * points_per_bit + 1)
    wave = np.zeros_like(time)
    previous = 0
    for index, bit in enumerate(bits):
        start = index * period + delay
        wave += (bit - previous) * level * np.clip((time - start) / edge, 0, 1)
        previous = bit
    return time, wave


def test_bit_error_is_counted():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    period = 20e-9
    time, din = _bit_stream(bits, period, 0.0, 0.1e-9, 1.8)
    _, pad = _bit_stream(bits, period, 5e-9, 3e-9, 3.3)
    clean = bit_errors(time, din, pad, period, 0.0, 8e-9, 0.9, 1.65, guard=1e-9)
    assert clean.bits == len(bits) and clean.errors == 0

    wrong = list(bits)
    wrong[3] = 0
    _, bad_pad = _bit_stream(wrong, period, 5e-9, 3e-9, 3.3)
    result = bit_errors(time, din, bad_pad, period, 0.0, 8e-9, 0.9, 1.65, guard=1e-9)
    assert result.errors == 1
    assert result.failing == [3]


def test_slow_pad_fails_its_bits():
    bits = [1, 0, 1, 0]
    period = 20e-9
    time, din = _bit_stream(bits, period, 0.0, 0.1e-9, 1.8)
    _, pad = _bit_stream(bits, period, 25e-9, 3e-9, 3.3)
    assert bit_errors(time, din, pad, period, 0.0, 8e-9, 0.9, 1.65, guard=1e-9).errors == 4


def test_supply_current_keeps_its_sign(edges):
    assert average(edges.time, edges["i(vddio)"], 0.0, 20e-9) == pytest.approx(-2.9e-3, rel=1e-9)
    assert average(edges.time, edges["i(vddio)"], 11e-9, 12e-9) == pytest.approx(-3.5e-3, rel=1e-9)


def test_average_window_outside_record(edges):
    with pytest.raises(MeasurementError):
        average(edges.time, edges["i(vddio)"], 0.0, 25e-9)


def test_peak_rise_rate_of_a_ramp():
    # 0 to 20 mA in 1 ns is 20 mA/ns; a 10 mA step down must not count
    time = np.array([0, 1, 2, 3, 3.001, 5]) * 1e-9
    current = np.array([0, 0, 20e-3, 20e-3, 10e-3, 10e-3])
    assert peak_rise_rate(time, current, 0.0, 5e-9) == pytest.approx(20e-3 / 1e-9, rel=1e-6)
    assert peak_rise_rate(time, -current, 0.0, 5e-9) == pytest.approx(10e-3 / 0.1e-9, rel=1e-2)


def test_peak_rise_rate_resolves_a_short_rise():
    # 10 mA in 50 ps gives 10 mA over the 100 ps span, 100 mA/ns, not 200
    time = np.array([0, 1, 1.05, 3]) * 1e-9
    current = np.array([0, 0, 10e-3, 10e-3])
    assert peak_rise_rate(time, current, 0.0, 3e-9) == pytest.approx(10e-3 / 100e-12, rel=1e-6)


def test_peak_rise_rate_refuses_a_window_outside():
    time = np.array([0.0, 1e-9])
    with pytest.raises(MeasurementError):
        peak_rise_rate(time, time, 0.0, 2e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_overlap_charge_takes_the_smaller_current(swap):
    # both stacks carry 2 mA together for 1 ns, then only one of them carries 5 mA
    time = np.array([0, 1, 2, 3]) * 1e-9
    up = np.array([2e-3, 2e-3, 0.0, 0.0])
    down = np.array([2e-3, 2e-3, 5e-3, 5e-3])
    if swap:
        up, down = down, up
    assert overlap_charge(time, up, -down, 0.0, 3e-9) == pytest.approx(2e-12 + 1e-12, rel=1e-6)
