import os
import sys
from pathlib import Path

from measure.raw import read_raw
from measure.waves import average

# two windows late in each static half; the later one is the figure, the earlier one shows
# that the bias taps have settled after the pad edge
WINDOWS = {"high": ((100e-6, 110e-6), (112e-6, 122e-6)),
           "low": ((220e-6, 230e-6), (232e-6, 242e-6))}


def window_current(waves, start, stop):
    """Total supply current in uA; ngspice gives a supply's current negative."""
    time = waves.time
    return -(average(time, waves["i(vdd)"], start, stop) + average(time, waves["i(vddio)"], start, stop)) * 1e6


def currents(waves):
    """(earlier, later) window current in uA for each pad level."""
    return {level: tuple(window_current(waves, *window) for window in pair)
            for level, pair in WINDOWS.items()}


def window_change(early, late):
    """Change from the earlier to the later window, in percent of the later."""
    return abs(late - early) / abs(late) * 100


def main():
    waves = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "idle.raw")
    found = currents(waves)
    for level, (early, late) in found.items():
        print(f"pad {level}: {early:.4f} uA, then {late:.4f} uA", file=sys.stderr)
    for early, late in found.values():
        print(f"current = {late:.4g}")
    for early, late in found.values():
        print(f"current_change = {window_change(early, late):.4g}")


if __name__ == "__main__":
    main()
