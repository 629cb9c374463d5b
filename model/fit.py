import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.raw import RawFileError, read_raw
from measure.waves import MeasurementError, crossings

WEIGHTS = (1, 2, 4)
KNOTS = 11
STEP = 20e-12
SOFTNESS = 0.04
CELSIUS = 273.15
OFF_DRIVE = 0.15

# the first nanosecond follows the operating point
SETTLE = 1e-9

# gate slope above which a sample is taken as dynamic, and the span left out around it
GATE_MOVING = 0.05e9
EDGE_GUARD = (0.2e-9, 1e-9)

# the threshold is held to the range of the kit's switch devices, because where the cascode
# limits the current the VDD runs fix only the slope of the current with the gate drive
VTH_RANGE = (0.2, 0.8)

# the usual lattice-scattering exponent of the mobility, because the hot run, at one gate drive,
# can't part a threshold shift from a mobility change
MOBILITY = 1.5

# PG keeps settling for tens of ns after its edge, so the pull-up's drive is read where the pad
# passes 20 to 80% at the calibrated codes, about 1 to 4 ns after the gate's edge
DRIVE_WINDOW = (1e-9, 4e-9)

UNIT_RUNS = ("unit", "unit_low", "unit_high")
ALL_RUNS = (*UNIT_RUNS, "unit_hot", "unit_io", "gates")
SWEEP = "core_unit_sweep.raw"
VERILOG_A = Path(__file__).with_name("driver.va")
SMOOTHING = ("softness", "threshold_width", "leakage")
RUNS = "runs.toml"


class FitError(Exception):
    """Block runs that are missing, garbled or that no parameter set can follow."""


@dataclass
class Sweep:
    time: np.ndarray
    current: np.ndarray
    pad: np.ndarray
    slope: np.ndarray
    din: np.ndarray
    vdd: float
    vddio: float
    ng: np.ndarray
    pg: np.ndarray


@dataclass
class Stack:
    k: float
    vth: float
    alpha: float
    vsat: float
    lam: float
    caps: np.ndarray
    rms: float


def read_sweep(path):
    """A unit sweep resampled on a uniform grid, so that no stretch of it counts more for its time steps."""
    try:
        waves = read_raw(path)
        time = waves.time
        grid = np.arange(time[0], time[-1], STEP)
        if len(grid) < 100:
            raise FitError(f"{path}: {len(grid)} samples are too few for a sweep")

        def wave(name):
            return np.interp(grid, time, waves[name])

        pad = wave("pad")
        return Sweep(grid, wave("vpad#branch"), pad, np.gradient(pad, grid), wave("din"),
                     float(np.median(waves["vdd"])), float(np.median(waves["vddio"])),
                     np.array([wave(f"xcore.ng{bit}") for bit in range(3)]),
                     np.array([wave(f"xcore.pg{bit}") for bit in range(3)]))
    except (RawFileError, KeyError) as error:
        raise FitError(f"{path}: {error}") from error


def overdrive(gate, vth):
    return SOFTNESS * np.logaddexp(0.0, (gate - vth) / SOFTNESS)


def stack_current(gate, drain, k, vth, alpha, vsat, lam):
    """Current of one unit stack: an alpha-power overdrive term times a tanh knee and a drain slope."""
    return k * overdrive(gate, vth) ** alpha * np.tanh(drain / vsat) * (1 + lam * np.abs(drain))


def hats(position):
    """Piecewise-linear interpolation weights on the knots 0, 0.1 ... 1.0 of VDDIO."""
    scaled = np.clip(position, 0.0, 1.0) * (KNOTS - 1)
    return np.maximum(0.0, 1.0 - np.abs(scaled[:, None] - np.arange(KNOTS)[None, :]))


def _solve(columns, target):
    scale = np.linalg.norm(columns, axis=0)
    scale[scale == 0] = 1.0
    solution, *_ = np.linalg.lstsq(columns / scale, target, rcond=None)
    solution = solution / scale
    return solution, target - columns @ solution


@dataclass
class Samples:
    """What one side of the stage drove: gate drive per segment, drain voltage, pad slope term and current."""

    gates: np.ndarray
    drain: np.ndarray
    position: np.ndarray
    cap_slope: np.ndarray
    current: np.ndarray


def side_samples(sweep, side, segments):
    """Quasi-static samples of one side with the other side off.

    The pad current is I - C dV/dt pulling up and -I - C dV/dt pulling down, so both are turned into
    I + C times cap_slope. Samples from 0.2 ns before to 1 ns after a gate edge are left out, because
    the middle nodes of the stacks then still charge and the current lags its gate.
    """
    after = sweep.time > sweep.time[0] + SETTLE
    if side == "down":
        other_off = np.max(sweep.vddio - sweep.pg, axis=0) < OFF_DRIVE
        gates, drain = sweep.ng[list(segments)], sweep.pad
        current, cap_slope = -sweep.current, sweep.slope
    else:
        other_off = np.max(sweep.ng, axis=0) < OFF_DRIVE
        gates, drain = sweep.vddio - sweep.pg[list(segments)], sweep.vddio - sweep.pad
        current, cap_slope = sweep.current, -sweep.slope
    moving = np.max(np.abs(np.gradient(gates, sweep.time, axis=1)), axis=0) > GATE_MOVING
    before, behind = int(round(EDGE_GUARD[0] / STEP)), int(round(EDGE_GUARD[1] / STEP))
    guarded = np.convolve(moving.astype(float), np.ones(before + behind + 1), mode="full")
    guarded = guarded[before:before + len(moving)] > 0
    keep = after & other_off & ~guarded
    if np.count_nonzero(keep) < 200:
        raise FitError(f"only {np.count_nonzero(keep)} quasi-static samples with the other side off")
    return Samples(gates[:, keep], drain[keep], sweep.pad[keep] / sweep.vddio, cap_slope[keep], current[keep])


def _drive(samples, weights, vth, alpha, vsat):
    drive = sum(weight * overdrive(gate, vth) ** alpha for weight, gate in zip(weights, samples.gates))
    return drive * np.tanh(samples.drain / vsat)


def _caps(runs):
    """Capacitance columns, a set of knots for each run, block by block."""
    blocks = []
    for index, samples in enumerate(runs):
        block = np.zeros((len(samples.current), KNOTS * len(runs)))
        block[:, KNOTS * index:KNOTS * (index + 1)] = hats(samples.position) * samples.cap_slope[:, None]
        blocks.append(block)
    return np.vstack(blocks)


def fit_stack(runs, weights=(1,), alpha=None):
    """k, vth, alpha, vsat and lambda of a unit stack, shared by the runs, and the pad capacitance knots
    of each run, by least squares with the linear part solved exactly for each try of the others.
    A given alpha is kept. The capacitance returned is that of the first run."""
    current = np.concatenate([samples.current for samples in runs])
    scale = max(np.percentile(np.abs(current), 95), 1e-6)
    target = current / scale
    caps = _caps(runs)
    drain = np.abs(np.concatenate([samples.drain for samples in runs]))

    def unpack(theta):
        return (theta[0], theta[1], theta[2]) if alpha is None else (theta[0], alpha, theta[1])

    def residual(theta):
        vth, power, vsat = unpack(theta)
        shaped = np.concatenate([_drive(samples, weights, vth, power, vsat) for samples in runs])
        solution, left = _solve(np.column_stack([shaped, shaped * drain, caps]), target)
        return left, solution

    powers = np.arange(0.5, 2.61, 0.3) if alpha is None else [None]
    best = None
    for vth in np.arange(VTH_RANGE[0], VTH_RANGE[1] + 0.01, 0.1):
        for power in powers:
            for vsat in np.geomspace(0.03, 2.0, 9):
                theta = np.array([vth, vsat] if power is None else [vth, power, vsat])
                cost = float(np.sum(residual(theta)[0] ** 2))
                if best is None or cost < best[0]:
                    best = (cost, theta)

    lower, upper = np.array([VTH_RANGE[0], 0.3, 0.01]), np.array([VTH_RANGE[1], 4.0, 5.0])
    if alpha is not None:
        lower, upper = lower[[0, 2]], upper[[0, 2]]
    theta = levenberg_marquardt(lambda theta: residual(theta)[0], best[1], lower, upper)
    left, solution = residual(theta)
    vth, power, vsat = unpack(theta)
    k, k_lambda = solution[0] * scale, solution[1] * scale
    if not k > 0:
        raise FitError(f"the fitted unit current factor is {k:g}, not positive")
    return Stack(k, float(vth), float(power), float(vsat), k_lambda / k, solution[2:2 + KNOTS] * scale,
                 float(np.sqrt(np.mean(left ** 2))))


def refit_stack(samples, base, weights=(1,), k=None, vth=None):
    """The base stack's alpha, vsat and lambda kept, a given k or vth kept too, and the rest and the
    capacitance fitted again. A free vth is found by golden-section search."""
    scale = max(np.percentile(np.abs(samples.current), 95), 1e-6)
    target = samples.current / scale
    caps = hats(samples.position) * samples.cap_slope[:, None]

    def residual(threshold):
        shaped = _drive(samples, weights, threshold, base.alpha, base.vsat) * (1 + base.lam * np.abs(samples.drain))
        if k is None:
            return _solve(np.column_stack([shaped, caps]), target)
        solution, left = _solve(caps, target - k * shaped / scale)
        return np.concatenate([[k / scale], solution]), left

    threshold = vth
    if threshold is None:
        low, high = base.vth - 0.4, base.vth + 0.4
        golden = (math.sqrt(5) - 1) / 2
        for _ in range(60):
            first, second = high - golden * (high - low), low + golden * (high - low)
            if np.sum(residual(first)[1] ** 2) < np.sum(residual(second)[1] ** 2):
                high = second
            else:
                low = first
        threshold = (low + high) / 2
    solution, left = residual(threshold)
    return Stack(solution[0] * scale, float(threshold), base.alpha, base.vsat, base.lam, solution[1:] * scale,
                 float(np.sqrt(np.mean(left ** 2))))


def levenberg_marquardt(residual, start, lower, upper, iterations=60):
    theta = np.clip(np.asarray(start, dtype=float), lower, upper)
    current = residual(theta)
    cost = float(current @ current)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(current), len(theta)))
        for index in range(len(theta)):
            step = 1e-5 * max(abs(theta[index]), 0.1)
            moved = theta.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        improved = False
        for _ in range(12):
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = np.clip(theta + change, lower, upper)
            trial_residual = residual(trial)
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                theta, current, cost = trial, trial_residual, trial_cost
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(change)) < 1e-7:
            break
    return theta


def _edge(time, values, level, direction, after):
    found = crossings(time, values, level, direction)
    found = found[found > after]
    if not len(found):
        raise FitError(f"no {direction} crossing of {level:.3g} after {after * 1e9:.2f} ns")
    return float(found[0])


def din_edges(sweep):
    rises = crossings(sweep.time, sweep.din, sweep.vdd / 2, "rise")
    falls = crossings(sweep.time, sweep.din, sweep.vdd / 2, "fall")
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise FitError("the sweep needs one rising and then one falling DIN edge")
    return float(rises[0]), float(falls[0])


def pull_up_drive(sweep, segment):
    """VDDIO - PG of a segment over the window after its turn-on, where the pad edge would be."""
    rise, _ = din_edges(sweep)
    drive = sweep.vddio - sweep.pg[segment]
    level = float(np.interp(rise + 10e-9, sweep.time, drive))
    middle = _edge(sweep.time, drive, level / 2, "rise", rise)
    window = (sweep.time >= middle + DRIVE_WINDOW[0]) & (sweep.time <= middle + DRIVE_WINDOW[1])
    return float(np.mean(drive[window]))


def time_constants(time, state, start, direction):
    """Lag and gate time constants of the model's two first-order states that put the gate's 50%
    and 90% points where the state has them, the 90% point being the last 10% away from its end."""
    if direction == "rise":
        middle = _edge(time, state, 0.5, "rise", start)
        near = _edge(time, state, 0.9, "rise", middle)
    else:
        middle = _edge(time, state, 0.5, "fall", start)
        near = _edge(time, state, 0.1, "fall", middle)
    gate = (near - middle) / math.log(5)
    lag = max((middle - start) / math.log(2) - gate, 1e-12)
    return lag, gate


def segment_timing(sweep, segment, drive):
    """(delay_on, delay_off, gate_on, gate_off) of each side of one segment."""
    rise, fall = din_edges(sweep)
    down = sweep.ng[segment] / sweep.vdd
    up = sweep.vddio - sweep.pg[segment]
    before_fall = (sweep.time > fall - 1e-9) & (sweep.time < fall)
    held = float(np.mean(up[before_fall]))
    down_on = time_constants(sweep.time, down, fall, "rise")
    down_off = time_constants(sweep.time, down, rise, "fall")
    up_on = time_constants(sweep.time, up / drive, rise, "rise")
    up_off = time_constants(sweep.time, up / held, fall, "fall")
    return {"n": (down_on[0], down_off[0], down_on[1], down_off[1]),
            "p": (up_on[0], up_off[0], up_on[1], up_off[1])}


def split_capacitance(curves):
    """Knots of the capacitance with every unit off and of each unit on, from (units up, units down, knots)."""
    rows = np.array([[1.0, up, down] for up, down, _ in curves])
    values = np.array([knots for _, _, knots in curves])
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    return solution[0], solution[1], solution[2]


def read_runs(folder):
    folder = Path(folder)
    try:
        runs = tomllib.loads((folder / RUNS).read_text())
    except FileNotFoundError as error:
        raise FitError(f"{folder / RUNS} is missing") from error
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{folder / RUNS}: {error}") from error
    for name in ALL_RUNS:
        if name not in runs or not {"temp", "vdd", "vddio", "code"} <= runs[name].keys():
            raise FitError(f"{folder / RUNS} lacks the run {name} or its conditions")
    return runs


def check_runs(runs):
    unit = runs["unit"]
    if any(runs[name]["code"] != 1 for name in ALL_RUNS if name != "gates") or runs["gates"]["code"] != 7:
        raise FitError("the unit runs need code 1 and the gate run code 7")
    if not runs["unit_low"]["vdd"] < unit["vdd"] < runs["unit_high"]["vdd"]:
        raise FitError("unit_low and unit_high must lie below and above the unit run's VDD")
    if not runs["unit_hot"]["temp"] > unit["temp"]:
        raise FitError("the hot run must be hotter than the unit run")
    if abs(runs["unit_io"]["vddio"] - unit["vddio"]) < 0.05:
        raise FitError("the VDDIO run must be at another VDDIO")


def corner_parameters(folder):
    """The model's parameters at one corner, fitted to the block runs in folder."""
    folder = Path(folder)
    runs = read_runs(folder)
    check_runs(runs)
    sweeps = {name: read_sweep(folder / name / SWEEP) for name in ALL_RUNS}
    unit, hot, io, gates = (sweeps[name] for name in ("unit", "unit_hot", "unit_io", "gates"))
    temp, temp_hot = runs["unit"]["temp"], runs["unit_hot"]["temp"]
    warming = (temp_hot + CELSIUS) / (temp + CELSIUS)

    # the pull-down's gate drive is VDD, which the three VDD runs move; the pull-up's gate drive
    # moves only as PG settles after its edge
    parameters = {"temp_fit": temp, "vddio_fit": unit.vddio}
    curves = {}
    for side, name in (("n", "down"), ("p", "up")):
        stack = fit_stack([side_samples(sweeps[run], name, (0,)) for run in UNIT_RUNS])
        warm = refit_stack(side_samples(hot, name, (0,)), stack, k=stack.k * warming ** -MOBILITY)
        moved = refit_stack(side_samples(io, name, (0,)), stack, vth=stack.vth)
        full = refit_stack(side_samples(gates, name, (0, 1, 2)), stack, WEIGHTS, vth=stack.vth)
        parameters |= {
            f"k_{side}": stack.k, f"vth_{side}": stack.vth, f"alpha_{side}": stack.alpha,
            f"vsat_{side}": stack.vsat, f"lambda_{side}": stack.lam,
            f"tc_vth_{side}": (warm.vth - stack.vth) / (temp_hot - temp),
            f"mobility_{side}": MOBILITY,
            f"k_vddio_{side}": (moved.k / stack.k - 1) / (io.vddio - unit.vddio),
            f"fit_error_{side}": stack.rms,
        }
        curves[side] = (stack.caps, full.caps)

    down_one, down_all = curves["n"]
    up_one, up_all = curves["p"]
    base, per_up, per_down = split_capacitance([(0, 1, down_one), (0, 7, down_all), (1, 0, up_one), (7, 0, up_all)])
    for index in range(KNOTS):
        parameters |= {f"cap_base{index}": base[index], f"cap_up{index}": per_up[index],
                       f"cap_down{index}": per_down[index]}

    drives = [pull_up_drive(gates, segment) for segment in range(3)]
    single = pull_up_drive(unit, 0)
    parameters |= {f"drive_p{segment}": drives[segment] for segment in range(3)}
    parameters |= {
        "drive_p_shared": (single - drives[0]) / 2,
        "drive_p_vddio": (pull_up_drive(io, 0) - single) / (io.vddio - unit.vddio),
        "drive_p_tc": (pull_up_drive(hot, 0) - single) / (temp_hot - temp),
    }

    for segment in range(3):
        timing = segment_timing(gates, segment, drives[segment])
        for side in ("n", "p"):
            delay_on, delay_off, gate_on, gate_off = timing[side]
            parameters |= {f"delay_{side}_on{segment}": delay_on, f"delay_{side}_off{segment}": delay_off,
                           f"gate_{side}_on{segment}": gate_on, f"gate_{side}_off{segment}": gate_off}
    return parameters


def evaluate(parameters, vdd, vddio, temp, pull_up_segments=3):
    """Threshold, current factor, gate drive and overdrive of each side at a VDD, VDDIO and temperature,
    as the model computes them."""
    warmer = temp - parameters["temp_fit"]
    cooling = (temp + CELSIUS) / (parameters["temp_fit"] + CELSIUS)
    above = vddio - parameters["vddio_fit"]
    found = {}
    for side in ("n", "p"):
        found[f"vth_{side}"] = parameters[f"vth_{side}"] + parameters[f"tc_vth_{side}"] * warmer
        found[f"k_{side}"] = (parameters[f"k_{side}"] * cooling ** -parameters[f"mobility_{side}"]
                              * (1 + parameters[f"k_vddio_{side}"] * above))
    shift = (parameters["drive_p_shared"] * (3 - pull_up_segments) + parameters["drive_p_vddio"] * above
             + parameters["drive_p_tc"] * warmer)
    found |= {f"drive_p{segment}": parameters[f"drive_p{segment}"] + shift for segment in range(3)}
    found["drive_n"] = vdd
    found["overdrive_n"] = vdd - found["vth_n"]
    found["overdrive_p"] = found["drive_p0"] - found["vth_p"]
    return found


def model_parameters():
    """The parameter names of the Verilog-A model, in its order."""
    names = re.findall(r"(?m)^\s*parameter real (\w+)", VERILOG_A.read_text())
    if not names:
        raise FitError(f"{VERILOG_A} declares no parameters")
    return names


def model_card(parameters, name):
    """A .model card of every fitted parameter that the model has. Its smoothing keeps the model's own values."""
    names = model_parameters()
    missing = [key for key in names if key not in parameters and key not in SMOOTHING]
    if missing:
        raise FitError(f"no fitted value for {', '.join(missing)}")
    lines = [f".model {name} jarrah_driver", f"+ softness={SOFTNESS:g}"]
    lines += [f"+ {key}={parameters[key]:.8g}" for key in names if key in parameters]
    return "\n".join(lines) + "\n"


def write_parameters(parameters, path, corner):
    lines = [f"# model parameters at corner {corner}, fitted by model/fit.py to the block runs beside this file",
             f'corner = "{corner}"']
    lines += [f"{key} = {value:.8g}" for key, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        values = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise FitError(f"{path}: {error}") from error
    values.pop("corner", None)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the driver model to the block runs of a model bench run")
    parser.add_argument("folder", help="run folder of the model bench at one corner")
    parser.add_argument("--at", nargs=3, type=float, metavar=("VDD", "VDDIO", "TEMP"),
                        help="also evaluate the thresholds and drives at these conditions")
    arguments = parser.parse_args(argv)
    try:
        parameters = corner_parameters(arguments.folder)
    except (FitError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")
    if arguments.at:
        for key, value in evaluate(parameters, *arguments.at).items():
            print(f"at.{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
