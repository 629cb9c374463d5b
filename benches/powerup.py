import os
import sys
from pathlib import Path

from measure.raw import read_raw
from measure.stress import stress_of_run
from measure.waves import MeasurementError


# VDDIO less VPS is judged while VDDIO is within this part of its top
SETTLED = 0.98


def vps_window(waves):
    """Least and largest VDDIO less VPS while VDDIO is up, whatever VDD and VREF do."""
    vddio = waves["vddio"]
    if vddio.max() < 1.0:
        raise MeasurementError("VDDIO never came up")
    up = vddio >= SETTLED * vddio.max()
    drop = vddio[up] - waves["xtop.xcore.vps"][up]
    return float(drop.min()), float(drop.max())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    report = stress_of_run(folder, folder / "powerup.raw")
    print(f"stress = {report.worst.value:.4g}")
    low, high = vps_window(read_raw(folder / "powerup.raw"))
    print(f"vps_drop = {low:.4g}")
    print(f"vps_drop = {high:.4g}")
    print(f"stress device {report.worst.device} {report.worst.pair} at {report.worst.time * 1e6:.2f} us", file=sys.stderr)


if __name__ == "__main__":
    main()
