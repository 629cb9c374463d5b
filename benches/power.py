import os
from pathlib import Path

from measure.raw import read_raw
from measure.waves import average

START = 2.28e-6
STOP = START + 10 * 40e-9


def average_power(waves, vdd, vddio):
    """mW; the supplies are constant, so power is each voltage times its mean current"""
    time = waves.time
    return -(vdd * average(time, waves["i(vdd)"], START, STOP) + vddio * average(time, waves["i(vddio)"], START, STOP)) * 1e3


def main():
    waves = read_raw(Path(os.environ["SIGNOFF_DIR"]) / "power.raw")
    print(f"average = {average_power(waves, float(os.environ['SIGNOFF_VDD']), float(os.environ['SIGNOFF_VDDIO'])):.4g}")


if __name__ == "__main__":
    main()
