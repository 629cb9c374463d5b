import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.raw import read_raw
from measure.waves import MeasurementError, slews
from model import fit
from model.bench import BenchError, choose_codes, controller_table, edge_figures, error_percent

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
OSDI = ROOT / "build" / "model" / "driver.osdi"

TRUE = {"k": 4.0e-3, "vth": 0.45, "alpha": 1.3, "vsat": 0.35, "lam": 0.02}
CAPS = np.linspace(6e-12, 14e-12, fit.KNOTS)


def synthetic_run(gate_level, k=TRUE["k"], vth=TRUE["vth"], alpha=TRUE["alpha"]):
    """A pad triangle at 0.33 V/ns at one gate level, with a slow gate creep, as side_samples gives it."""
    time = np.arange(0, 40e-9, fit.STEP)
    pad = 3.3 * (1 - np.abs(time / 20e-9 - 1))
    slope = np.gradient(pad, time)
    gate = gate_level + 0.05 * time / 40e-9
    current = (fit.stack_current(gate, pad, k, vth, alpha, TRUE["vsat"], TRUE["lam"])
               + (fit.hats(pad / 3.3) @ CAPS) * slope)
    return fit.Samples(gate[None, :], pad, pad / 3.3, slope, current)


def test_fit_recovers_a_known_stack():
    stack = fit.fit_stack([synthetic_run(level) for level in (1.8, 1.6, 2.0)])
    assert stack.k == pytest.approx(TRUE["k"], rel=0.03)
    assert stack.vth == pytest.approx(TRUE["vth"], abs=0.02)
    assert stack.alpha == pytest.approx(TRUE["alpha"], rel=0.03)
    assert stack.vsat == pytest.approx(TRUE["vsat"], rel=0.03)
    assert stack.lam == pytest.approx(TRUE["lam"], abs=0.003)
    assert stack.caps == pytest.approx(CAPS, rel=0.03)


def test_fit_follows_a_doubled_unit():
    stack = fit.fit_stack([synthetic_run(level, k=2 * TRUE["k"]) for level in (1.8, 1.6, 2.0)])
    assert stack.k == pytest.approx(2 * TRUE["k"], rel=0.03)


def test_fit_keeps_a_given_exponent():
    stack = fit.fit_stack([synthetic_run(level, alpha=1.1) for level in (1.8, 1.6, 2.0)], alpha=1.1)
    assert stack.alpha == 1.1
    assert stack.vth == pytest.approx(TRUE["vth"], abs=0.02)
    assert stack.k == pytest.approx(TRUE["k"], rel=0.03)


def test_refit_finds_a_threshold_shift():
    base = fit.fit_stack([synthetic_run(level) for level in (1.8, 1.6, 2.0)])
    shifted = fit.refit_stack(synthetic_run(1.8, vth=TRUE["vth"] - 0.08), base, k=base.k)
    assert shifted.vth - base.vth == pytest.approx(-0.08, abs=0.01)


def model_gate(time, start, lag, gate, direction):
    """The model's gate for a DIN step at start: its lag passes half way, then the gate moves first-order."""
    switched = start + lag * math.log(2)
    moved = 1 - np.exp(-np.clip(time - switched, 0, None) / gate)
    return moved if direction == "rise" else 1 - moved


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_time_constants_of_a_known_gate(direction):
    time = np.arange(0, 30e-9, 1e-12)
    state = model_gate(time, 5e-9, 4e-9, 0.3e-9, direction)
    lag, gate = fit.time_constants(time, state, 5e-9, direction)
    assert lag == pytest.approx(4e-9, rel=0.01)
    assert gate == pytest.approx(0.3e-9, rel=0.01)


def test_capacitance_split():
    base, per_up, per_down = np.full(3, 5.0), np.array([0.1, 0.3, -0.2]), np.array([-0.1, 0.2, 0.4])
    curves = [(up, down, base + up * per_up + down * per_down) for up, down in ((0, 1), (0, 7), (1, 0), (7, 0))]
    found = fit.split_capacitance(curves)
    for got, wanted in zip(found, (base, per_up, per_down)):
        assert got == pytest.approx(wanted)


def test_evaluate_moves_threshold_and_current_factor():
    parameters = {"temp_fit": 25.0, "vddio_fit": 3.3, "drive_p_shared": -0.02, "drive_p_vddio": 0.5,
                  "drive_p_tc": -0.001, "drive_p0": 1.8, "drive_p1": 1.75, "drive_p2": 1.7}
    for side in ("n", "p"):
        parameters |= {f"vth_{side}": 0.5, f"tc_vth_{side}": -0.002, f"k_{side}": 4e-3,
                       f"mobility_{side}": 1.5, f"k_vddio_{side}": 0.1}
    at = fit.evaluate(parameters, 1.7, 3.5, 75.0, pull_up_segments=2)
    assert at["vth_n"] == pytest.approx(0.4)
    assert at["k_p"] == pytest.approx(4e-3 * (348.15 / 298.15) ** -1.5 * 1.02)
    assert at["drive_p0"] == pytest.approx(1.8 - 0.02 + 0.1 - 0.05)
    assert at["overdrive_n"] == pytest.approx(1.3)


def test_codes_from_the_controller_table():
    # det_count on the extracted core at tt, and the codes that the table gives there
    assert choose_codes(122.079, 115.17, 1.8, 3.3) == (5, 6)
    # worked by hand from the thresholds: the P/N skew moves only pcode
    assert choose_codes(100, 90, 1.8, 3.3) == (5, 7)
    assert choose_codes(90, 100, 1.8, 3.3) == (5, 6)
    assert choose_codes(100, 100, 1.62, 3.0) == (5, 7)


def test_a_supply_on_a_class_boundary_has_no_code():
    with pytest.raises(BenchError):
        choose_codes(122.0, 115.0, 1.74, 3.3)


def test_a_garbled_controller_table_fails(tmp_path):
    text = (ROOT / "rtl" / "controller.sv").read_text().replace("8'd154, ", "", 1)
    (tmp_path / "controller.sv").write_text(text)
    with pytest.raises(BenchError):
        controller_table(tmp_path / "controller.sv")


def test_edge_figures_of_a_known_pulse():
    found = edge_figures(CASES / "model_edge.raw.txt")
    assert found["slew_rise"] == pytest.approx(0.825)
    assert found["slew_fall"] == pytest.approx(1.65)
    assert found["delay_rise"] == pytest.approx(2.95)
    assert found["delay_fall"] == pytest.approx(1.95)


def test_error_is_taken_against_the_core():
    assert error_percent(0.8, 1.0) == pytest.approx(20.0)
    assert error_percent(1.0, 0.8) == pytest.approx(25.0)
    with pytest.raises(MeasurementError):
        error_percent(0.8, 0.0)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(BenchError):
        edge_figures(tmp_path / "absent.raw")
    with pytest.raises(BenchError):
        edge_figures(CASES / "edges_garbled.raw.txt")
    with pytest.raises(fit.FitError):
        fit.read_sweep(CASES / "edges_garbled.raw.txt")
    with pytest.raises(fit.FitError):
        fit.corner_parameters(tmp_path)
    (tmp_path / fit.RUNS).write_text("[unit]\ntemp = \n")
    with pytest.raises(fit.FitError):
        fit.corner_parameters(tmp_path)


def test_a_sweep_without_the_gates_fails():
    with pytest.raises(fit.FitError):
        fit.read_sweep(CASES / "model_edge.raw.txt")


def test_model_card_needs_every_parameter():
    with pytest.raises(fit.FitError):
        fit.model_card({"k_n": 1e-3}, "partial")


def constant_current_card(cap_base):
    """A model whose units each give 1 mA at full gate from 1 mV of drain voltage up, and nothing off."""
    parameters = {key: 0.0 for key in fit.model_parameters() if key not in fit.SMOOTHING}
    parameters |= {"temp_fit": 25.0, "vddio_fit": 3.3}
    for side in ("n", "p"):
        parameters |= {f"k_{side}": 1e-3 / 1.5, f"vth_{side}": 0.3, f"alpha_{side}": 1.0,
                       f"vsat_{side}": 1e-3, f"mobility_{side}": 0.0}
    parameters |= {f"drive_p{segment}": 1.8 for segment in range(3)}
    for kind in ("delay", "gate"):
        for side in ("n", "p"):
            for way in ("on", "off"):
                parameters |= {f"{kind}_{side}_{way}{segment}": 0.1e-9 for segment in range(3)}
    parameters |= {f"cap_base{index}": cap_base for index in range(fit.KNOTS)}
    return fit.model_card(parameters, "jarrah_driver_fit")


@pytest.mark.parametrize("cap_base, rise, fall", [(0.0, 0.25, 0.2), (4e-12, 5 / 24, 4 / 24)])
def test_model_slews_are_current_over_capacitance(tmp_path, cap_base, rise, fall):
    # pcode 5 gives 5 mA and ncode 4 gives 4 mA into 20 pF and the pad's own capacitance
    assert OSDI.exists(), "build/model/driver.osdi is missing: run make model"
    (tmp_path / ".spiceinit").write_text(f"set ngbehavior=hsa\nosdi '{OSDI}'\n")
    (tmp_path / "driver_model.spice").write_text(constant_current_card(cap_base))
    deck = (ROOT / "benches" / "model_edge.sp").read_text().replace(".end\n", ".param vdd=1.8 vddio=3.3\n.end\n")
    (tmp_path / "model_edge.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    subprocess.run(["ngspice", "-b", "model_edge.sp"], cwd=tmp_path, env=environment, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
    waves = read_raw(tmp_path / "model_edge.raw")
    edges = slews(waves.time, waves["pad"], 0.0, 3.3)
    assert edges.rise == pytest.approx([rise], rel=0.01)
    assert edges.fall == pytest.approx([fall], rel=0.01)
