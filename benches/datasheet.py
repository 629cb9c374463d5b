import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")
EXTRACTED_BENCHES = {"driver", "powerup", "idle", "power", "core_stress", "core_pg_level", "layout_core_slew"}
MODEL_BENCHES = {"model", "mc"}
LOGIC_BENCHES = {"logic": "RTL in Icarus", "flow": "routed controller"}
EDGE_WINDOW = (2215e-9, 2275e-9)

PINS = [
    ("PAD", "output", "VDDIO", "pad, 20 pF load in every bench. While VDDIO is up and VDD is absent the pull-up can drive PAD to VDDIO, at slow silicon for as long as VDD stays away. PAD is at high impedance only once VDD is up and RST_N is low"),
    ("DIN", "input", "VDD", "data"),
    ("CLK", "input", "VDD", "50 MHz bench clock, counts the rings during calibration"),
    ("RST_N", "input", "VDD", "reset, low for at least 40 ms after both supplies are up"),
    ("VREF", "input", "analog", "1.50 V reference from a 10 kOhm source, for the comparators and the shifter bias; must be present whenever the driver is enabled"),
    ("DONE", "output", "VDD", "calibration finished, driver enabled; the codes are then held until the next reset and do not follow VDD, VDDIO or temperature, so the driver must be reset after they move (the README's Operation section)"),
    ("NCODE[2:0]", "output", "VDD", "pull-down code, 1 to 7"),
    ("PCODE[2:0]", "output", "VDD", "pull-up code, 1 to 7"),
    ("VDD", "supply", "", "1.62 to 1.98 V"),
    ("VDDIO", "supply", "", "3.0 to 3.6 V"),
    ("VSS", "supply", "", "ground"),
]


class DatasheetError(Exception):
    pass


def load_rows(config):
    """Every [[spec]] row of a configuration and the files that it includes, by name."""
    data = tomllib.loads(config.read_text())
    rows = {}
    include = data.get("include")
    if include:
        rows.update(load_rows(config.parent.parent / include))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_values(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run make signoff first")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: value {record['value']!r} of {record['row']} is not a number")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def pending_keys(path):
    keys = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def worst(row, values):
    """The value nearest its limit, its margin in percent of the limit and where it occurred."""
    low, high = row.get("min"), row.get("max")
    best = None
    for where, value in values:
        margins = []
        if high is not None:
            margins.append((high - value) / abs(high) * 100 if high else high - value)
        if low is not None:
            margins.append((value - low) / abs(low) * 100 if low else value - low)
        margin = min(margins)
        if best is None or margin < best[1]:
            best = (value, margin, where)
    return best


def limit_text(row):
    unit = row.get("unit", "")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    return f"at least {low:g} {unit}".strip()


def bench_of(row):
    return row["figure"].split(".")[0]


def tag_of(row, configuration):
    bench = bench_of(row)
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    if configuration == "driver_core" or bench in EXTRACTED_BENCHES:
        return "extracted core"
    return "schematic"


def commit_of(root):
    done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() or "an uncommitted tree"


def run_commit(root):
    """The commit that make signoff ran on, which it writes beside its logs."""
    path = root / "build" / "logs" / "signoff_commit"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run make signoff first")
    commit = path.read_text().strip()
    if not commit:
        raise DatasheetError(f"{path} is empty")
    return commit


def cornerless_benches(config):
    data = tomllib.loads(config.read_text())
    return {bench["name"] for bench in data.get("bench", []) if "no_corners" in bench}


def crossings_summary(path):
    """The record's own opening paragraph, which names its runs and netlists."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    lines = path.read_text().splitlines()
    paragraph = []
    for line in lines[2:] if len(lines) > 2 and set(lines[1]) <= {"=", "-"} else lines:
        if not line.strip():
            if paragraph:
                break
            continue
        paragraph.append(line.strip())
    if not paragraph:
        raise DatasheetError(f"{path} has no opening paragraph")
    return " ".join(paragraph)


def crossing_rows_lines(rows, pending):
    """Where the record is not of this circuit, the rows of the driver bench that run at crossings."""
    if "crossings_incomplete" not in pending:
        return []
    names = [name for name, row in rows.items() if row.get("at") and row["figure"].startswith("driver.")]
    covered = f" On this circuit the rows {', '.join(names)} of the table above run the driver bench at crossings." if names else ""
    return [f"That record is of an earlier circuit and does not hold for this one until `make crossings` is rerun "
            f"(signoff/pending, crossings_incomplete).{covered}", ""]


def margin_text(row, margin):
    if row.get("max") or row.get("min"):
        return f"{margin:.1f}%"
    unit = row.get("unit", "")
    return f"{margin:.3g} {unit}".strip()


def row_table(configuration, rows, values, pending, run, extra=None, cornerless=()):
    lines = ["| Row | Limit | Worst | Margin | Where | From | Status |", "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        key = f"{configuration}:spec:{name}"
        found = values.get(name)
        tag = tag_of(row, configuration)
        if not found and extra and row["figure"] in extra:
            found, source = extra[row["figure"]]
            tag, row_run = tag, source
        else:
            row_run = run
        stretch = " (stretch)" if row.get("stretch") else ""
        if not found:
            reason = pending.get(key, "no value in the last run")
            lines.append(f"| {row['about']}{stretch} | {limit_text(row)} | | | | {tag} | open: {reason} |")
            continue
        value, margin, where = worst(row, found)
        unit = row.get("unit", "")
        status = "met" if margin >= 0 else ("open, listed in signoff/pending" if key in pending else "missed")
        if row.get("stretch") and margin < 0:
            status = "missed, gates nothing"
        if bench_of(row) in cornerless:
            where = "no corner"
        lines.append(f"| {row['about']}{stretch} | {limit_text(row)} | {value:.4g} {unit} | {margin_text(row, margin)} | "
                     f"{where} | {tag}, {row_run} | {status} |")
    return lines


def corner_figures(spec_folder):
    """Slews and codes that the driver bench printed at each corner of the last run."""
    figures = {}
    for corner in CORNERS:
        log = spec_folder / "driver" / corner / "post.log"
        if not log.exists():
            continue
        found = {}
        for line in log.read_text().splitlines():
            match = re.match(r"^(slew_rise|slew_fall|ncode|pcode|delay) = ([-\d.e+]+)$", line.strip())
            if match:
                found.setdefault(match[1], []).append(float(match[2]))
        if {"slew_rise", "slew_fall", "ncode", "pcode"} <= set(found):
            figures[corner] = found
    return figures


def plot_edges(spec_folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from measure.raw import read_raw

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    drawn = 0
    for corner in CORNERS:
        raw = spec_folder / "driver" / corner / "driver.raw"
        if not raw.exists():
            continue
        waves = read_raw(raw)
        time = waves.time
        keep = (time >= EDGE_WINDOW[0]) & (time <= EDGE_WINDOW[1])
        axis.plot((time[keep] - EDGE_WINDOW[0]) * 1e9, waves["v(pad)"][keep], label=corner)
        drawn += 1
    if not drawn:
        raise DatasheetError(f"no driver.raw under {spec_folder / 'driver'}")
    axis.set_xlabel("time from 2.215 us (ns)")
    axis.set_ylabel("PAD (V)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_slews(figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not figures:
        raise DatasheetError("the driver bench printed no slews and codes")
    corners = list(figures)
    positions = np.arange(len(corners))
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.axhspan(0.5, 1.2, color="green", alpha=0.08, label="0.5 to 1.2 V/ns")
    axis.axhspan(0.6, 1.0, color="green", alpha=0.08)
    for name, offset in (("slew_rise", -0.1), ("slew_fall", 0.1)):
        for index, corner in enumerate(corners):
            values = figures[corner][name]
            axis.plot([index + offset] * len(values), values, "o" if name == "slew_rise" else "s",
                      color="C0" if name == "slew_rise" else "C1", label=name.replace("_", " ") if index == 0 else None)
    labels = [f"{corner}\nN{int(figures[corner]['ncode'][-1])} P{int(figures[corner]['pcode'][-1])}" for corner in corners]
    axis.set_xticks(positions, labels)
    axis.set_ylabel("slew, 20 to 80% (V/ns)")
    axis.set_ylim(0.4, 1.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def mc_lines(summary_path, pending):
    if not summary_path.exists():
        if "mc" in pending:
            return [f"The Monte Carlo is not built yet; it stands in signoff/pending ({pending['mc']})."]
        raise DatasheetError(f"{summary_path} is missing: run make mc first")
    summary = json.loads(summary_path.read_text())
    for key in ("samples", "seed", "spread_ratio", "compensated", "fixed"):
        if key not in summary:
            raise DatasheetError(f"{summary_path} has no {key}")
    compensated, fixed = summary["compensated"], summary["fixed"]
    return [
        f"The model was run over {summary['samples']} samples of process, VDD, VDDIO and temperature "
        f"(seed {summary['seed']}), once with the codes that the controller's table gives and once at "
        f"code {summary.get('fixed_code', 4)} for both stages.",
        "",
        "| Case | Rise slew (V/ns) | Fall slew (V/ns) | Spread (5 to 95% range over median) |",
        "|---|---|---|---|",
        f"| compensated | {compensated['rise_min']:.2f} to {compensated['rise_max']:.2f} | "
        f"{compensated['fall_min']:.2f} to {compensated['fall_max']:.2f} | {compensated['spread']:.2f} |",
        f"| fixed code | {fixed['rise_min']:.2f} to {fixed['rise_max']:.2f} | "
        f"{fixed['fall_min']:.2f} to {fixed['fall_max']:.2f} | {fixed['spread']:.2f} |",
        "",
        f"The spread ratio, compensated over fixed, is {summary['spread_ratio']:.2f} (stretch row mc_spread_ratio, "
        f"at most 0.5). Figures from the model (make mc).",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from the last signoff run")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/datasheet.md")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    doc = root / "doc"
    pending = pending_keys(root / "signoff" / "pending")
    run = f"signoff run of {run_commit(root)}"

    extra = {}
    summary_path = root / "build" / "mc" / "summary.json"
    if summary_path.exists():
        ratio = json.loads(summary_path.read_text()).get("spread_ratio")
        if ratio is None:
            raise DatasheetError(f"{summary_path} has no spread_ratio")
        extra["mc.spread_ratio"] = ([("tt", ratio)], f"make mc on {commit_of(root)}")

    sections = []
    for configuration in ("jarrah", "driver_core"):
        spec_folder = root / "build" / "signoff" / configuration / "spec"
        rows = load_rows(root / "signoff" / f"{configuration}.toml")
        values = read_values(spec_folder / "values.csv")
        cornerless = cornerless_benches(root / "signoff" / f"{configuration}.toml")
        sections.append((configuration, row_table(configuration, rows, values, pending, run, extra, cornerless)))

    spec_folder = root / "build" / "signoff" / "jarrah" / "spec"
    figures = corner_figures(spec_folder)
    plot_edges(spec_folder, doc / "datasheet_edges.png")
    plot_slews(figures, doc / "datasheet_slew.png")
    monte_carlo = mc_lines(root / "build" / "mc" / "summary.json", pending)

    lines = [
        "# jarrah-drive datasheet",
        "",
        "Generated by `make datasheet` (benches/datasheet.py) from the last signoff run, the Monte Carlo of "
        "`make mc` and the records in doc/. Do not edit by hand.",
        "",
        "jarrah-drive is a slew-controlled 3.3 V output driver on SKY130, built only from 1.8 V thin-oxide "
        "transistors stacked two high. After reset it counts two skewed ring oscillators, classes VDDIO and VDD "
        "on two StrongARM comparators, and sets the codes of a 1:2:4 segmented pull-up and pull-down so that slew "
        "into 20 pF stays within 0.5 to 1.2 V/ns at every corner. It then powers its detectors down and idles at "
        "a few microamps.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Domain | Description |",
        "|---|---|---|---|",
        *[f"| {pin} | {direction} | {domain} | {text} |" for pin, direction, domain, text in PINS],
        "",
        "## Rows of the specification",
        "",
        f"Every row below is judged by signoff. The column From says whether a figure comes from the model, the "
        f"schematic or the extracted core, and the run that made it ({run}). Rows on the driver, power-up, idle, "
        f"power and core benches simulate the extracted driver core with the other blocks as schematics. A margin "
        f"is the distance to the nearest limit in percent of that limit.",
        "",
        *sections[0][1],
        "",
        "### Drawn core alone",
        "",
        *sections[1][1],
        "",
        "## Slew at the corners",
        "",
        "![pad edges at the five corners, extracted core](datasheet_edges.png)",
        "",
        "![slew and codes at the five corners, extracted core](datasheet_slew.png)",
        "",
        "| Corner | NCODE | PCODE | Rise slew (V/ns) | Fall slew (V/ns) | Delay (ns) |",
        "|---|---|---|---|---|---|",
        *[f"| {corner} | {int(found['ncode'][-1])} | {int(found['pcode'][-1])} | "
          f"{min(found['slew_rise']):.3f} to {max(found['slew_rise']):.3f} | "
          f"{min(found['slew_fall']):.3f} to {max(found['slew_fall']):.3f} | "
          f"{max(found.get('delay', [math.nan])):.2f} |" for corner, found in figures.items()],
        "",
        "## Monte Carlo",
        "",
        *monte_carlo,
        "",
        *(["![slew with and without compensation, model](mc.png)", ""] if "mc" not in pending else []),
        "## Crossings and mismatch",
        "",
        "The crossings of the specification's ranges beyond the five corners are recorded in doc/crossings.rst, "
        f"which opens as follows. {crossings_summary(doc / 'crossings.rst')}",
        "",
        *crossing_rows_lines(load_rows(root / "signoff" / "jarrah.toml"), pending),
        "Mismatch rows (comparator offset, VDDIO and VDD class boundaries, PG low level) run 16 fixed-seed samples "
        "in the signoff run and appear in the table above.",
        "",
        "## Open items",
        "",
        "What is not met or not built stands in signoff/pending, a row each, with its figure and reason:",
        "",
        *[f"- `{key}`: {reason}" for key, reason in pending.items()],
        "",
        "## Layout",
        "",
        "![driver core layout](driver_core_layout.png)",
        "",
    ]
    (root / arguments.out).write_text("\n".join(lines))
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
