import os
import re
import subprocess
import sys
from pathlib import Path

from benches.code_table import VDD_BOUNDARIES, VDDIO_BOUNDARIES, class_of, code_from_count, skew_metric
from measure.raw import RawFileError, read_raw
from measure.waves import MeasurementError, delays, slews
from model import fit

ROOT = Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "controller.sv"
DET_COUNT = ROOT / "benches" / "blocks" / "det_count.sp"
UNIT_SWEEP = ROOT / "benches" / "blocks" / "core_unit_sweep.sp"
CORE_EDGE = ROOT / "benches" / "blocks" / "core_edge.sp"
MODEL_EDGE = ROOT / "benches" / "model_edge.sp"
CARD = "driver_model.spice"
PARAMETERS = "model_parameters.toml"
VDD_STEP = 0.15
HOT = 40.0
VDDIO_STEP = 0.2
FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"singular matrix|no such vector|measure .* failed")


class BenchError(Exception):
    """A block run that failed, or a figure that could not be taken."""


def controller_table(path=CONTROLLER):
    """N and P threshold rows by class index and the skew weight, read from the controller's RTL."""
    text = Path(path).read_text()

    def rows(name, count):
        block = re.search(rf"localparam logic \[\d+:0\] {name} = \{{(.*?)\n\s*\}};", text, re.S)
        if not block:
            raise BenchError(f"{path}: no {name}")
        found = [[int(value) for value in re.findall(r"8'd(\d+)", row)]
                 for row in re.findall(r"\{([^{}]*)\}", block.group(1))]
        if len(found) != count or any(len(row) != 6 for row in found):
            raise BenchError(f"{path}: {name} needs {count} rows of six thresholds")
        # the first row listed is the most significant, so the highest class index
        return {count - 1 - index: row for index, row in enumerate(found)}

    weight = re.search(r"localparam int SKEW_WEIGHT = (\d+);", text)
    if not weight:
        raise BenchError(f"{path}: no SKEW_WEIGHT")
    return rows("N_THRESHOLDS", 3), int(weight.group(1)), rows("P_THRESHOLDS", 9)


def supply_class(value, boundaries, name):
    classes = class_of(value, boundaries)
    if len(classes) != 1:
        raise BenchError(f"{name} {value:g} V lies on a class boundary, so the class is not defined")
    return classes[0]


def choose_codes(count_n, count_p, vdd, vddio, table=None):
    """The codes that the controller latches for these ring counts and the classes of these supplies."""
    n_rows, weight, p_rows = table or controller_table()
    vdd_class = supply_class(vdd, VDD_BOUNDARIES, "VDD")
    vddio_class = supply_class(vddio, VDDIO_BOUNDARIES, "VDDIO")
    count_n, count_p = int(count_n), int(count_p)
    ncode = code_from_count(count_n, n_rows[vdd_class])
    pcode = code_from_count(skew_metric(count_p, count_n, weight), p_rows[3 * vddio_class + vdd_class])
    return ncode, pcode


def deck_text(path, header, netlist, changes):
    """A block deck with the corner's header and the bench's cells included, and its own parameters last."""
    lines = Path(path).read_text().split("\n")
    body = [line.replace("$ROOT", str(ROOT)) for line in lines[1:]
            if not re.match(r"(?i)\s*\.include\s+\S*spice/driver_core\.spice", line)]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    extra = [f".temp {value}" if name == "temp" else f".param {name}={value}" for name, value in changes.items()]
    includes = [f'.include "{header}"'] + ([f'.include "{netlist}"'] if netlist else [])
    return "\n".join([lines[0], *includes, *body, *extra, ".end", ""])


def run_deck(folder, name, path, header, netlist, changes=None):
    """Run one deck in its own folder and return its log."""
    place = Path(folder) / name
    place.mkdir(parents=True, exist_ok=True)
    deck = place / f"{name}.sp"
    deck.write_text(deck_text(path, header, netlist, changes or {}))
    log = place / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=place, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problem = FAILED.search(text)
    if done.returncode or problem:
        reason = problem.group(0).strip() if problem else f"exit status {done.returncode}"
        raise BenchError(f"ngspice run {name} failed ({reason}); see {log}")
    return text


def printed(text, name):
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(values) != 1:
        raise BenchError(f"the run printed {len(values)} values of {name}")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{name} = {values[0]} is not a number") from None


def edge_figures(path):
    """Rise and fall slew in V/ns and delay in ns of the one pulse of an edge run."""
    try:
        waves = read_raw(path)
    except RawFileError as error:
        raise BenchError(str(error)) from error
    time, pad, din = waves.time, waves["pad"], waves["din"]
    vdd, vddio = float(waves["vdd"][0]), float(waves["vddio"][0])
    edges = slews(time, pad, 0.0, vddio)
    if len(edges.rise) != 1 or len(edges.fall) != 1:
        raise MeasurementError(f"{path}: {len(edges.rise)} rising and {len(edges.fall)} falling edges, not one each")
    delay = delays(time, din, pad, vdd / 2, vddio / 2, "same")
    return {"slew_rise": edges.rise[0], "slew_fall": edges.fall[0],
            "delay_rise": delay.rise[0], "delay_fall": delay.fall[0]}


def error_percent(model, core):
    if not core > 0:
        raise MeasurementError(f"core slew {core:g} V/ns is not positive")
    return abs(model - core) / core * 100


def write_runs(folder, runs):
    lines = ["# conditions of the block runs that model/fit.py reads, written by model/bench.py"]
    for name, conditions in runs.items():
        lines.append(f"\n[{name}]")
        lines += [f"{key} = {value:g}" for key, value in conditions.items()]
    (Path(folder) / fit.RUNS).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddio = float(os.environ["SIGNOFF_VDDIO"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # codes from the rings and the supply classes
    counts = run_deck(folder, "det_count", DET_COUNT, header, netlist)
    count_n, count_p = printed(counts, "count_n"), printed(counts, "count_p")
    ncode, pcode = choose_codes(count_n, count_p, vdd, vddio)

    # unit and gate runs, and the fit
    other_vddio = vddio - VDDIO_STEP if vddio >= 3.3 else vddio + VDDIO_STEP
    runs = {
        "unit": {"code": 1, "vdd": vdd, "vddio": vddio, "temp": temp},
        "unit_low": {"code": 1, "vdd": vdd - VDD_STEP, "vddio": vddio, "temp": temp},
        "unit_high": {"code": 1, "vdd": vdd + VDD_STEP, "vddio": vddio, "temp": temp},
        "unit_hot": {"code": 1, "vdd": vdd, "vddio": vddio, "temp": temp + HOT},
        "unit_io": {"code": 1, "vdd": vdd, "vddio": other_vddio, "temp": temp},
        "gates": {"code": 7, "vdd": vdd, "vddio": vddio, "temp": temp},
    }
    for name, conditions in runs.items():
        run_deck(folder, name, UNIT_SWEEP, header, netlist, conditions)
    write_runs(folder, runs)
    parameters = fit.corner_parameters(folder)
    fit.write_parameters(parameters, folder / PARAMETERS, corner)

    # the core and the model at the chosen code
    codes = {"ncode": ncode, "pcode": pcode}
    run_deck(folder, "core_edge", CORE_EDGE, header, netlist, codes)
    model_folder = folder / "model_edge"
    model_folder.mkdir(exist_ok=True)
    (model_folder / CARD).write_text(fit.model_card(parameters, "jarrah_driver_fit"))
    run_deck(folder, "model_edge", MODEL_EDGE, header, None, codes)
    core = edge_figures(folder / "core_edge" / "core_edge.raw")
    model = edge_figures(model_folder / "model_edge.raw")

    figures = [("count_n", count_n), ("count_p", count_p), ("ncode", ncode), ("pcode", pcode)]
    for name in ("slew_rise", "slew_fall", "delay_rise", "delay_fall"):
        figures += [(f"{name}_core", core[name]), (f"{name}_model", model[name])]
    figures += [("slew_rise_error", error_percent(model["slew_rise"], core["slew_rise"])),
                ("slew_fall_error", error_percent(model["slew_fall"], core["slew_fall"]))]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, MeasurementError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
