import argparse
import json
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.code_table import VDD_BOUNDARIES, VDDIO_BOUNDARIES
from measure.raw import RawFileError, read_raw
from measure.waves import MeasurementError, slews
from model import fit
from tb.bench import BenchError
from tb.codes import controller_codes
from tb.samples import RingModel

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDD_RANGE = (1.62, 1.98)
VDDIO_RANGE = (3.0, 3.6)
TEMP_RANGE = (0.0, 70.0)
FIXED_CODE = 4
RING_COUNTS = ROOT / "tb" / "ring_counts.json"
MISMATCH = ROOT / "model" / "mismatch.toml"
OSDI = ROOT / "build" / "model" / "driver.osdi"


class MonteCarloError(Exception):
    pass


def bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def draw(generator, count, mismatch):
    """Independent samples of process, supplies, temperature and the mismatch part."""
    samples = []
    for _ in range(count):
        samples.append({
            "process": PROCESSES[generator.integers(len(PROCESSES))],
            "vdd": generator.uniform(*VDD_RANGE),
            "vddio": generator.uniform(*VDDIO_RANGE),
            "temp": generator.uniform(*TEMP_RANGE),
            "vddio_offset": generator.normal(0, mismatch["vddio_boundary_sigma"]),
            "vdd_offset": generator.normal(0, mismatch["vdd_boundary_sigma"]),
            "drive_offset": generator.normal(0, mismatch["pullup_drive_sigma"]),
            "count_spread": [float(value) for value in generator.normal(0, mismatch["ring_count_sigma"], size=2)],
        })
    return samples


def supply_class(value, boundaries, offset):
    low, high = boundaries
    return int(value > low + offset) + int(value > high + offset)


def with_codes(samples, rings):
    """Each sample's codes from the controller's RTL, fed the counts and classes that it would see."""
    lines = []
    for sample in samples:
        count_n, count_p = rings.counts(sample["process"], sample["vdd"], sample["temp"])
        count_n *= 1 + sample["count_spread"][0]
        count_p *= 1 + sample["count_spread"][1]
        lines.append((int(round(count_n)), int(round(count_p)),
                      supply_class(sample["vddio"], VDDIO_BOUNDARIES, sample["vddio_offset"]),
                      supply_class(sample["vdd"], VDD_BOUNDARIES, sample["vdd_offset"])))
    codes = controller_codes(lines)
    if len(codes) != len(samples):
        raise MonteCarloError(f"the controller gave {len(codes)} codes for {len(samples)} samples")
    for sample, line, (ncode, pcode) in zip(samples, lines, codes):
        if not (1 <= ncode <= 7 and 1 <= pcode <= 7):
            raise MonteCarloError(f"code {ncode}, {pcode} out of range for counts {line}")
        sample.update(count_n=line[0], count_p=line[1], vddio_class=line[2], vdd_class=line[3], ncode=ncode, pcode=pcode)
    return samples


def deck(sample, card):
    """The model at the sample's codes and at the fixed code, each into its own 20 pF."""
    vdd, vddio = sample["vdd"], sample["vddio"]
    lines = [f"model Monte Carlo sample", card, f".temp {sample['temp']:.4f}",
             f"vvdd vdd 0 {vdd:.5f}", f"vvddio vddio 0 {vddio:.5f}",
             f"vdata data 0 pulse(0 {vdd:.5f} 5n 100p 100p 25n 200n)", "rdata data din 100"]
    for name, ncode, pcode in (("comp", sample["ncode"], sample["pcode"]), ("fixed", FIXED_CODE, FIXED_CODE)):
        nodes = []
        for side, code in (("n", ncode), ("p", pcode)):
            for bit, level in enumerate(bits(code)):
                node = f"{name}_{side}{bit}"
                lines.append(f"v{node} {node} 0 {level * vdd:.5f}")
                nodes.append(node)
        lines.append(f"n{name} din {' '.join(nodes)} pad_{name} vdd vddio 0 sample_model")
        lines.append(f"c{name} pad_{name} 0 20p")
    lines += [".control", "set num_threads=1", "save v(pad_comp) v(pad_fixed)", "tran 20p 50n", "write sample.raw",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(index, sample, card, work):
    folder = work / f"sample_{index:04d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set ngbehavior=hsa\nset num_threads=1\nosdi '{OSDI}'\n")
    (folder / "sample.sp").write_text(deck(sample, card))
    done = subprocess.run(["ngspice", "-b", "sample.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise MonteCarloError(f"ngspice failed on sample {index}; see {folder}")
    try:
        waves = read_raw(folder / "sample.raw")
    except RawFileError as error:
        raise MonteCarloError(str(error)) from error
    found = {}
    for name in ("comp", "fixed"):
        edges = slews(waves.time, waves[f"pad_{name}"], 0.0, sample["vddio"])
        if len(edges.rise) != 1 or len(edges.fall) != 1:
            raise MeasurementError(f"sample {index}, {name}: {len(edges.rise)} rising and {len(edges.fall)} falling edges")
        found[name] = (edges.rise[0], edges.fall[0])
    return found


def spread(values):
    """The 5 to 95% range of a slew distribution, over its median."""
    low, middle, high = np.percentile(values, [5, 50, 95])
    return (high - low) / middle


def summary_of(samples, seed):
    result = {"samples": len(samples), "seed": seed, "fixed_code": FIXED_CODE}
    for name in ("comp", "fixed"):
        rise = np.array([sample["slews"][name][0] for sample in samples])
        fall = np.array([sample["slews"][name][1] for sample in samples])
        result["compensated" if name == "comp" else "fixed"] = {
            "rise_min": float(rise.min()), "rise_max": float(rise.max()),
            "fall_min": float(fall.min()), "fall_max": float(fall.max()),
            "rise_spread": float(spread(rise)), "fall_spread": float(spread(fall)),
            "spread": float(max(spread(rise), spread(fall))),
        }
    result["spread_ratio"] = result["compensated"]["spread"] / result["fixed"]["spread"]
    result["outside_window"] = int(sum(not (0.5 <= value <= 1.2) for sample in samples for value in sample["slews"]["comp"]))
    return result


def plot(samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7, 3), dpi=100, sharey=True)
    bins = np.linspace(0.2, 2.0, 46)
    for axis, edge, title in ((axes[0], 0, "rise"), (axes[1], 1, "fall")):
        for name, label in (("fixed", f"fixed code {FIXED_CODE}"), ("comp", "calibrated codes")):
            axis.hist([sample["slews"][name][edge] for sample in samples], bins=bins, alpha=0.6, label=label)
        axis.axvspan(0.5, 1.2, color="green", alpha=0.08)
        axis.set_title(f"{title} slew, model", fontsize=9)
        axis.set_xlabel("V/ns")
    axes[0].set_ylabel("samples")
    axes[1].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def read_mismatch(path=MISMATCH):
    values = tomllib.loads(Path(path).read_text())
    needed = ("vddio_boundary_sigma", "vdd_boundary_sigma", "pullup_drive_sigma", "ring_count_sigma")
    missing = [key for key in needed if key not in values]
    if missing:
        raise MonteCarloError(f"{path} has no {', '.join(missing)}")
    return values


def cards(fits):
    """A model card for each process, from the parameters that the model bench fitted at that corner."""
    found = {}
    for process in PROCESSES:
        path = Path(fits) / process / "model_parameters.toml"
        found[process] = fit.read_parameters(path)
    return found


def check_netlist(fits, netlist):
    """Each fit must come from the same netlist that this run simulates, or its parameters are stale."""
    def circuit(path):
        return [line for line in Path(path).read_text().splitlines() if not line.startswith("*")]

    expected = circuit(netlist)
    for process in PROCESSES:
        path = Path(fits) / process / "cells.spice"
        if not path.exists():
            raise MonteCarloError(f"{path} is missing: run make mc-fits first")
        if circuit(path) != expected:
            raise MonteCarloError(f"the {process} fit in {fits} was made on another netlist than {netlist}: "
                                  "run make mc-fits again")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the driver model over seeded samples, with and without calibration")
    parser.add_argument("fits", help="folder with one run folder of the model bench for each process")
    parser.add_argument("-n", "--samples", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/mc")
    parser.add_argument("--plot", default="doc/mc.png", help="the plot to write, or an empty string for none")
    parser.add_argument("--netlist", help="the netlist that every fit must have been made on")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    if not OSDI.exists():
        raise MonteCarloError(f"{OSDI} is missing: run make model first")

    if arguments.netlist:
        check_netlist(arguments.fits, arguments.netlist)
    out = Path(arguments.out)
    generator = np.random.default_rng(arguments.seed)
    mismatch = read_mismatch()
    parameters = cards(arguments.fits)
    samples = with_codes(draw(generator, arguments.samples, mismatch), RingModel(RING_COUNTS))

    def run(item):
        index, sample = item
        moved = dict(parameters[sample["process"]])
        for segment in range(3):
            moved[f"drive_p{segment}"] += sample["drive_offset"]
        return simulate(index, sample, fit.model_card(moved, "sample_model"), out / "samples")

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for sample, found in zip(samples, pool.map(run, enumerate(samples))):
            sample["slews"] = found

    result = summary_of(samples, arguments.seed)
    (out / "summary.json").write_text(json.dumps(result, indent=1) + "\n")
    (out / "samples.json").write_text(json.dumps(samples, indent=0, default=float) + "\n")
    if arguments.plot:
        plot(samples, arguments.plot)
    for name in ("compensated", "fixed"):
        part = result[name]
        print(f"{name}: rise {part['rise_min']:.3f} to {part['rise_max']:.3f} V/ns, "
              f"fall {part['fall_min']:.3f} to {part['fall_max']:.3f} V/ns, spread {part['spread']:.3f}")
    print(f"calibrated edges outside 0.5 to 1.2 V/ns: {result['outside_window']}")
    print(f"spread_ratio = {result['spread_ratio']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MonteCarloError, MeasurementError, BenchError, fit.FitError, ValueError, OSError) as error:
        print(f"mc: {error}", file=sys.stderr)
        sys.exit(1)
