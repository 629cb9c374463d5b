import os
import sys
from pathlib import Path

import numpy as np

from measure.raw import read_raw
from measure.stress import LIMIT, current_probe, flatten, output_switches, run_files, stress_of_run
from measure.waves import (MeasurementError, bit_errors, crossings, delays, overlap_charge,
                           peak_rise_rate, slews)

DATA_START = 2.1e-6
BIT = 20e-9
LATENCY = 12e-9
GUARD = 0.5e-9
EDGE_WINDOW = 15e-9
LOW_BOUNDARY = 3.14
HIGH_BOUNDARY = 3.45
VDD_LOW_BOUNDARY = 1.74
VDD_HIGH_BOUNDARY = 1.86
VDDIO_GUARD = 0.06
VDD_GUARD = 0.03
STROBE_GUARD = 1e-9


def first_rise(time, values, level, after=0.0):
    times = crossings(time, values, level, "rise")
    times = times[times > after]
    if not len(times):
        raise MeasurementError(f"no rising edge through {level:g} V after {after:g} s")
    return times[0]


def code(waves, name, vdd):
    return sum(1 << bit for bit in range(3) if waves[f"{name}{bit}"][-1] > vdd / 2)


def expected_class(supply, low, high, guard):
    """0 low, 1 nominal, 2 high; None within guard of a boundary, where mismatch may go either way."""
    if min(abs(supply - low), abs(supply - high)) < guard:
        return None
    return int(supply > low) + int(supply > high)


def read_class(waves, vdd, at):
    """Class that the comparator latches hold at a time; 01 and 10 both read as nominal."""
    time = waves.time
    index = min(int(np.searchsorted(time, at)), len(time) - 1)
    return (int(waves["xtop.above_low_boundary"][index] > vdd / 2)
            + int(waves["xtop.above_high_boundary"][index] > vdd / 2))


def figures(waves, vdd, vddio):
    """(name, value) pairs in print order; slew is given for the slowest and the fastest edge."""
    time = waves.time
    data = time >= DATA_START
    pad, din = waves["pad"], waves["din"]
    found = []

    edges = slews(time[data], pad[data], 0.0, vddio)
    if not edges.rise or not edges.fall:
        raise MeasurementError("the pad made no complete rising and falling edge")
    found += [("slew_rise", min(edges.rise)), ("slew_rise", max(edges.rise))]
    found += [("slew_fall", min(edges.fall)), ("slew_fall", max(edges.fall))]

    delay = delays(time[data], din[data], pad[data], vdd / 2, vddio / 2, "same")
    found += [("delay", max(delay.rise)), ("delay", max(delay.fall))]
    found += [("delay_rise", max(delay.rise)), ("delay_fall", max(delay.fall))]

    check = bit_errors(time, din, pad, BIT, DATA_START, LATENCY, vdd / 2, vddio / 2, guard=GUARD)
    found.append(("bit_errors", check.errors))

    release = first_rise(time, waves["rst_n"], vdd / 2)
    done = first_rise(time, waves["done"], vdd / 2, release)
    found.append(("calibration_time", (done - release) * 1e6))
    found += [("ncode", code(waves, "ncode", vdd)), ("pcode", code(waves, "pcode", vdd))]

    # the latches hold the VDDIO class from the first strobe until the second, and the VDD
    # class from the second strobe on
    strobes = crossings(time, waves["xtop.compare_clock"], vdd / 2, "rise")
    strobes = strobes[strobes > release]
    if len(strobes) < 2:
        raise MeasurementError(f"{len(strobes)} comparator strobes after reset release, two expected")
    vddio_class = read_class(waves, vdd, strobes[1] - STROBE_GUARD)
    vdd_class = read_class(waves, vdd, time[-1])
    found += [("vddio_class", vddio_class), ("vdd_class", vdd_class)]
    errors = [abs(read - wanted) for read, wanted in
              ((vddio_class, expected_class(vddio, LOW_BOUNDARY, HIGH_BOUNDARY, VDDIO_GUARD)),
               (vdd_class, expected_class(vdd, VDD_LOW_BOUNDARY, VDD_HIGH_BOUNDARY, VDD_GUARD)))
              if wanted is not None]
    if errors:
        found.append(("class_error", sum(errors)))
    return found


def stack_currents(waves, folder):
    """Summed magnitudes of the pull-up and the pull-down switches' drain currents."""
    deck, extra = run_files(folder)
    resistors = []
    devices = flatten(deck, extra, resistors)
    pull_up, pull_down = output_switches(devices, "pad", resistors)
    if not pull_up or not pull_down:
        raise MeasurementError("no output stacks found on pad")
    total = []
    for side in (pull_up, pull_down):
        total.append(sum(abs(waves[current_probe(device)]) for device in side))
    return total


def edge_currents(waves, pull_up, pull_down, vdd):
    """Per DIN edge: direction, time, overlap charge (C), VDDIO and VSS peak rise rates (A/s)."""
    time = waves.time
    supply_io = -waves["i(vddio)"]
    supply_ground = waves["i(vss)"]
    rows = []
    for direction in ("rise", "fall"):
        for start in crossings(time, waves["din"], vdd / 2, direction):
            if start < DATA_START or start + EDGE_WINDOW > time[-1]:
                continue
            stop = start + EDGE_WINDOW
            rows.append((direction, start,
                         overlap_charge(time, pull_up, pull_down, start, stop),
                         peak_rise_rate(time, supply_io, start, stop),
                         peak_rise_rate(time, supply_ground, start, stop)))
    if not rows:
        raise MeasurementError("no DIN edge inside the data record")
    return sorted(rows, key=lambda row: row[1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddio = float(os.environ["SIGNOFF_VDDIO"])
    waves = read_raw(folder / "driver.raw")
    for name, value in figures(waves, vdd, vddio):
        print(f"{name} = {value:.4g}")

    pull_up, pull_down = stack_currents(waves, folder)
    rows = edge_currents(waves, pull_up, pull_down, vdd)
    for direction, start, charge, rate_io, rate_ground in rows:
        print(f"edge {direction} at {start * 1e9:.1f} ns: overlap {charge * 1e12:.3f} pC, "
              f"VDDIO rise {rate_io * 1e-6:.1f} mA/ns, VSS rise {rate_ground * 1e-6:.1f} mA/ns",
              file=sys.stderr)
    for direction in ("rise", "fall"):
        chosen = [row for row in rows if row[0] == direction]
        print(f"overlap_{direction} = {max(row[2] for row in chosen) * 1e12:.4g}")
    print(f"vddio_current_rate = {max(row[3] for row in rows) * 1e-6:.4g}")
    print(f"vss_current_rate = {max(row[4] for row in rows) * 1e-6:.4g}")

    report = stress_of_run(folder, folder / "driver.raw")
    print(f"stress = {report.worst.value:.4g}")
    for line in report.log_lines(LIMIT):
        print(f"stress: {line}", file=sys.stderr)


if __name__ == "__main__":
    main()
