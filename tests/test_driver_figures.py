import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.raw import Waveforms
from measure.waves import MeasurementError

spec = importlib.util.spec_from_file_location("driver_bench", Path(__file__).parents[1] / "benches" / "driver.py")
driver = importlib.util.module_from_spec(spec)
spec.loader.exec_module(driver)

VDD = 1.8
VDDIO = 3.3
START = driver.DATA_START
BIT = driver.BIT
TIME = np.arange(0, START + 8 * BIT, 0.05e-9)


def pwl(points):
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def edge(start, level_from, level_to, slew):
    """breakpoints of a full-swing pad edge whose 20 to 80% slew is slew V/ns"""
    return [(start, level_from), (start + VDDIO / slew * 1e-9, level_to)]


def latch(first, second):
    """a comparator output holding first from the first strobe and second from the second"""
    return pwl([(0, 0), (1.15e-6, 0), (1.1501e-6, VDD * first), (1.35e-6, VDD * first),
                (1.3501e-6, VDD * second), (TIME[-1], VDD * second)])


def bench(rise_slews, fall_slews, delay=3e-9, vddio_class=(1, 0), codes=(4, 3), vdd_class=(1, 0)):
    """four data bits 1 0 1 0 and the pad following them"""
    din = [(0, 0), (START, 0), (START + 0.1e-9, VDD), (START + BIT, VDD), (START + BIT + 0.1e-9, 0),
           (START + 2 * BIT, 0), (START + 2 * BIT + 0.1e-9, VDD), (START + 3 * BIT, VDD), (START + 3 * BIT + 0.1e-9, 0)]
    pad = [(0, 0)]
    for index in range(2):
        pad += edge(START + 2 * index * BIT + delay, 0, VDDIO, rise_slews[index])
        pad += edge(START + (2 * index + 1) * BIT + delay, VDDIO, 0, fall_slews[index])
    vectors = {
        "time": TIME,
        "v(din)": pwl(din),
        "v(pad)": pwl(pad + [(TIME[-1], 0)]),
        "v(rst_n)": pwl([(0, 0), (100e-9, 0), (100.2e-9, VDD), (TIME[-1], VDD)]),
        "v(done)": pwl([(0, 0), (1.3e-6, 0), (1.3001e-6, VDD), (TIME[-1], VDD)]),
        "v(xtop.compare_clock)": pwl([(0, 0), (1.149e-6, 0), (1.1491e-6, VDD), (1.169e-6, VDD),
                                      (1.1691e-6, 0), (1.349e-6, 0), (1.3491e-6, VDD), (1.369e-6, VDD),
                                      (1.3691e-6, 0), (TIME[-1], 0)]),
        "v(xtop.above_low_boundary)": latch(vddio_class[0], vdd_class[0]),
        "v(xtop.above_high_boundary)": latch(vddio_class[1], vdd_class[1]),
    }
    for name, value in zip(("ncode", "pcode"), codes):
        for bit in range(3):
            vectors[f"v({name}{bit})"] = np.full_like(TIME, VDD * (value >> bit & 1))
    return Waveforms(vectors, "time", "synthetic", "synthetic")


def values(found, name):
    return [value for key, value in found if key == name]


@pytest.mark.parametrize("rises, falls", [((0.6, 1.0), (0.9, 0.7)), ((1.0, 0.6), (0.7, 0.9))])
def test_slowest_and_fastest_edge_in_either_order(rises, falls):
    found = driver.figures(bench(rises, falls), VDD, VDDIO)
    assert values(found, "slew_rise") == pytest.approx([0.6, 1.0], rel=1e-3)
    assert values(found, "slew_fall") == pytest.approx([0.7, 0.9], rel=1e-3)


def test_delay_and_calibration_time():
    found = driver.figures(bench((0.8, 0.8), (0.8, 0.8), delay=4e-9), VDD, VDDIO)
    # the pad crosses 50% half an edge after it starts
    half_edge = VDDIO / 0.8 / 2
    assert values(found, "delay") == pytest.approx([4 + half_edge - 0.05] * 2, abs=0.02)
    assert values(found, "calibration_time") == pytest.approx([1.2], abs=1e-3)
    assert values(found, "bit_errors") == [0]


def test_late_pad_is_a_bit_error():
    found = driver.figures(bench((0.8, 0.8), (0.8, 0.8), delay=19e-9), VDD, VDDIO)
    assert values(found, "bit_errors")[0] > 0


def test_codes_are_read_bit_by_bit():
    found = driver.figures(bench((0.8, 0.8), (0.8, 0.8), codes=(6, 1)), VDD, VDDIO)
    assert values(found, "ncode") == [6]
    assert values(found, "pcode") == [1]


@pytest.mark.parametrize("vddio, wanted", [(3.0, 0), (3.3, 1), (3.6, 2), (3.15, None), (3.44, None)])
def test_expected_class(vddio, wanted):
    assert driver.expected_class(vddio, 3.14, 3.45, 0.06) == wanted


def test_class_error_counts_a_misread():
    assert values(driver.figures(bench((0.8, 0.8), (0.8, 0.8), vddio_class=(1, 0)), VDD, VDDIO), "class_error") == [0]
    assert values(driver.figures(bench((0.8, 0.8), (0.8, 0.8), vddio_class=(1, 1)), VDD, VDDIO), "class_error") == [1]


def test_each_class_is_read_after_its_own_strobe():
    # VDDIO 3.0 V reads low before the second strobe and VDD 1.98 V reads high after it
    found = driver.figures(bench((0.8, 0.8), (0.8, 0.8), vddio_class=(0, 0), vdd_class=(1, 1)), 1.98, 3.0)
    assert values(found, "vddio_class") == [0]
    assert values(found, "vdd_class") == [2]
    assert values(found, "class_error") == [0]
    swapped = driver.figures(bench((0.8, 0.8), (0.8, 0.8), vddio_class=(1, 1), vdd_class=(0, 0)), 1.98, 3.0)
    assert values(swapped, "class_error") == [4]


def test_a_missing_second_strobe_fails():
    waves = bench((0.8, 0.8), (0.8, 0.8))
    waves["v(xtop.compare_clock)"] = np.where(TIME < 1.2e-6, waves["v(xtop.compare_clock)"], 0.0)
    with pytest.raises(MeasurementError, match="strobes"):
        driver.figures(waves, VDD, VDDIO)


def test_no_done_fails():
    waves = bench((0.8, 0.8), (0.8, 0.8))
    waves["v(done)"] = np.zeros_like(TIME)
    with pytest.raises(MeasurementError):
        driver.figures(waves, VDD, VDDIO)


def test_edge_currents_per_edge():
    waves = bench((0.8, 0.8), (0.8, 0.8))
    # both stacks carry 1 mA together for 2 ns after the first falling DIN edge; the VSS current
    # ramps to 20 mA over 1 ns on that edge and VDDIO's to 10 mA over 1 ns on the first rise
    fall = START + BIT
    pull_up = pwl([(0, 0), (fall, 1e-3), (fall + 2e-9, 1e-3), (fall + 2.001e-9, 0), (TIME[-1], 0)])
    pull_down = pwl([(0, 0), (fall, 5e-3), (fall + 4e-9, 5e-3), (fall + 4.001e-9, 0), (TIME[-1], 0)])
    waves["i(vss)"] = pwl([(0, 0), (fall + 1e-9, 0), (fall + 2e-9, 20e-3), (TIME[-1], 20e-3)])
    waves["i(vddio)"] = -pwl([(0, 0), (START + 1e-9, 0), (START + 2e-9, 10e-3), (TIME[-1], 10e-3)])
    rows = driver.edge_currents(waves, pull_up, pull_down, VDD)
    assert [row[0] for row in rows] == ["rise", "fall", "rise", "fall"]
    direction, start, charge, rate_io, rate_ground = rows[1]
    assert start == pytest.approx(fall + 0.05e-9, abs=1e-11)
    assert charge == pytest.approx(1e-3 * 2e-9, rel=0.05)
    assert rate_ground == pytest.approx(20e-3 / 1e-9, rel=1e-3)
    assert rows[0][3] == pytest.approx(10e-3 / 1e-9, rel=1e-3)
    assert rows[2][2] == pytest.approx(0, abs=1e-18)


def test_delay_per_edge_in_both_orders():
    for rise, fall in ((0.6, 0.9), (0.9, 0.6)):
        found = driver.figures(bench((rise, rise), (fall, fall), delay=4e-9), VDD, VDDIO)
        assert values(found, "delay_rise") == pytest.approx([4 + VDDIO / rise / 2 - 0.05], abs=0.02)
        assert values(found, "delay_fall") == pytest.approx([4 + VDDIO / fall / 2 - 0.05], abs=0.02)
