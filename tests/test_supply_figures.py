import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.raw import Waveforms
from measure.waves import MeasurementError

BENCHES = Path(__file__).parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


idle = load("idle")
power = load("power")


def supplies(time, vdd_current, vddio_current):
    return Waveforms({"time": time, "i(vdd)": vdd_current, "i(vddio)": vddio_current}, "time", "synthetic", "synthetic")


def test_idle_current_sign_sum_and_windows():
    time = np.linspace(0, 244e-6, 24401)
    # pad high draws 2 uA from VDD and 1 uA from VDDIO, pad low 0.5 and 4 uA
    high = time < 124e-6
    waves = supplies(time, np.where(high, -2e-6, -0.5e-6), np.where(high, -1e-6, -4e-6))
    found = idle.currents(waves)
    assert found["high"] == pytest.approx((3.0, 3.0))
    assert found["low"] == pytest.approx((4.5, 4.5))


def test_idle_windows_see_a_settling_tap():
    time = np.linspace(0, 244e-6, 24401)
    # VDDIO current decays from 6 uA towards 4 uA with a 20 us time constant after the edge at 124 us
    after = np.clip(time - 124e-6, 0, None)
    vddio = np.where(time < 124e-6, -1e-6, -(4e-6 + 2e-6 * np.exp(-after / 20e-6)))
    early, late = idle.currents(supplies(time, np.zeros_like(time), vddio))["low"]
    assert early > late > 4.0
    assert idle.window_change(early, late) == pytest.approx((early - late) / late * 100)
    assert idle.window_change(4.0, 4.08) == pytest.approx(1.961, rel=1e-3)
    assert idle.window_change(4.08, 4.0) == pytest.approx(2.0)


def test_idle_current_needs_the_whole_record():
    time = np.linspace(0, 120e-6, 101)
    with pytest.raises(MeasurementError):
        idle.currents(supplies(time, -np.ones_like(time), -np.ones_like(time)))


def test_power_weights_each_supply_by_its_own_voltage():
    time = np.linspace(0, 2.7e-6, 2701)
    # 1 mA from VDD at 1.8 V and 2 mA from VDDIO at 3.3 V is 8.4 mW; swapping the currents gives 6.9 mW
    assert power.average_power(supplies(time, np.full_like(time, -1e-3), np.full_like(time, -2e-3)), 1.8, 3.3) == pytest.approx(8.4)
    assert power.average_power(supplies(time, np.full_like(time, -2e-3), np.full_like(time, -1e-3)), 1.8, 3.3) == pytest.approx(6.9)


powerup = load("powerup")


def ramps(vddio, vps):
    time = np.linspace(0, 1e-3, len(vddio))
    return Waveforms({"time": time, "v(vddio)": np.array(vddio), "v(xtop.xcore.vps)": np.array(vps)},
                     "time", "synthetic", "synthetic")


def test_vps_window_only_while_vddio_is_up():
    # before VDDIO is up the drop is small; once up it moves between 1.5 and 2.0 V
    waves = ramps([0.0, 1.0, 3.3, 3.3, 3.3, 3.3], [0.0, 0.9, 1.8, 1.3, 1.6, 1.7])
    assert powerup.vps_window(waves) == pytest.approx((1.5, 2.0))
    # the same samples in the other order give the same pair
    waves = ramps([0.0, 1.0, 3.3, 3.3, 3.3, 3.3], [0.0, 0.9, 1.3, 1.8, 1.7, 1.6])
    assert powerup.vps_window(waves) == pytest.approx((1.5, 2.0))


def test_vps_window_needs_vddio_and_vps():
    with pytest.raises(MeasurementError):
        powerup.vps_window(ramps([0.0, 0.2, 0.4], [0.0, 0.1, 0.2]))
    waves = Waveforms({"time": np.linspace(0, 1, 3), "v(vddio)": np.full(3, 3.3)}, "time", "synthetic", "synthetic")
    with pytest.raises(KeyError):
        powerup.vps_window(waves)
