import argparse
import json
import re
import sys

import numpy as np

from benches.code_table import read_runs

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDD_CENTRE, VDD_SPAN = 1.8, 0.18
TEMP_CENTRE, TEMP_SPAN = 35.0, 35.0


def features(vdd, temp):
    x = (vdd - VDD_CENTRE) / VDD_SPAN
    y = (temp - TEMP_CENTRE) / TEMP_SPAN
    return [1.0, x, y, x * y]


def fit(runs):
    """Bilinear count over VDD and temperature, per process and ring, by least squares."""
    coefficients = {}
    for process in PROCESSES:
        points = [run for run in runs if run["process"] == process]
        vdds = {run["vdd"] for run in points}
        temps = {run["temp"] for run in points}
        if len(points) < 4 or len(vdds) < 2 or len(temps) < 2:
            raise ValueError(f"det_count runs at {process} do not span VDD and temperature")
        rows = np.array([features(run["vdd"], run["temp"]) for run in points])
        coefficients[process] = {}
        for ring in ("count_n", "count_p"):
            target = np.array([run[ring] for run in points])
            weights, *_ = np.linalg.lstsq(rows, target, rcond=None)
            coefficients[process][ring] = [round(float(value), 4) for value in weights]
    return coefficients


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit ring counts to det_count runs")
    parser.add_argument("logs", nargs="+", help="output of signoff sim signoff/jarrah.toml det_count")
    parser.add_argument("--output", default="tb/ring_counts.json")
    arguments = parser.parse_args(argv)

    runs = []
    for (bench, process, where), values in sorted(read_runs(arguments.logs).items()):
        if bench != "det_count":
            continue
        where = dict(where)
        if "count_n" not in values or "count_p" not in values or "vdd" not in where or "temp" not in where:
            raise ValueError(f"det_count at {process} {where} lacks a count or its conditions")
        runs.append({"process": process, "vdd": where["vdd"], "temp": where["temp"],
                     "count_n": values["count_n"], "count_p": values["count_p"]})

    document = {
        "generated": "by tb/fit_rings.py from the det_count runs listed below; do not edit",
        "runs_made_by": "signoff sim signoff/jarrah.toml det_count --corner PROCESS --at vdd=VDD --at temp=TEMP (schematic)",
        "model": "count = c0 + c1 x + c2 y + c3 x y, x = (vdd - 1.8) / 0.18, y = (temp - 35) / 35",
        "runs": runs,
        "coefficients": fit(runs),
    }
    text = json.dumps(document, indent=1)
    # one run or one coefficient list a line
    text = re.sub(r"\{\n\s+(\"process\"[^}]*?)\n\s+\}", lambda match: "{" + re.sub(r"\n\s+", " ", match.group(1)) + "}", text)
    text = re.sub(r"\[\n\s+([-\d.,\s]+?)\n\s+\]", lambda match: "[" + re.sub(r"\n\s+", " ", match.group(1)) + "]", text)
    with open(arguments.output, "w") as handle:
        handle.write(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
