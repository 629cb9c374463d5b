import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/crossings.toml"
LIMITS = ("signoff/jarrah.limits.toml", "signoff/jarrah.toml")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# the shortest bench of each block, and the whole driver
BENCHES = ("driver", "core_stress", "pbias_window", "det_ring", "det_stress", "det_class")

# rows that name a few corners but must hold at every crossing too
EVERYWHERE = {"pbias_window"}

# benches on VDD alone, which signoff refuses a VDDIO for
VDD_ONLY = {"det_ring"}

# benches of the drawn core run it extracted, as its rows are judged; the others run schematics
EXTRACTED = {"driver", "core_stress"}

# process, VDD, VDDIO and temperature at the crossings of the specification's ranges that the
# five corners do not reach; the passive crossings are corners of benches/crossings.toml
CASES = [
    ("slow_cold_low", "ss", 1.62, 3.0, 0),
    ("slow_cold_vdd_high", "ss", 1.98, 3.0, 0),
    ("slow_hot_vdd_high", "ss", 1.98, 3.0, 70),
    ("fast_hot_vdd_low_io_high", "ff", 1.62, 3.6, 70),
    ("fast_hot_vdd_low_io_low", "ff", 1.62, 3.0, 70),
    ("sf_vdd_low_cold", "sf", 1.62, 3.0, 0),
    ("sf_vdd_low_hot", "sf", 1.62, 3.0, 70),
    ("sf_vdd_high_cold", "sf", 1.98, 3.0, 0),
    ("sf_vdd_high_hot", "sf", 1.98, 3.0, 70),
    ("sf_vdd_low_io_high_cold", "sf", 1.62, 3.6, 0),
    ("sf_vdd_high_io_high_cold", "sf", 1.98, 3.6, 0),
    ("fs_vdd_low_cold", "fs", 1.62, 3.6, 0),
    ("fs_vdd_low_hot", "fs", 1.62, 3.6, 70),
    ("fs_vdd_high_cold", "fs", 1.98, 3.6, 0),
    ("fs_vdd_high_hot", "fs", 1.98, 3.6, 70),
    ("fs_vdd_low_io_low_cold", "fs", 1.62, 3.0, 0),
    ("typical_vdd_low_io_high_hot", "tt", 1.62, 3.6, 70),
    ("typical_vdd_high_io_low_cold", "tt", 1.98, 3.0, 0),
    ("slow_below_low_boundary", "ss", 1.62, 3.10, 0),
    ("slow_above_low_boundary", "ss", 1.62, 3.18, 0),
    ("slow_below_high_boundary", "ss", 1.62, 3.41, 0),
    ("slow_above_high_boundary", "ss", 1.62, 3.49, 0),
    ("fast_below_low_boundary", "ff", 1.98, 3.10, 0),
    ("fast_above_low_boundary", "ff", 1.98, 3.18, 0),
    ("fast_below_high_boundary", "ff", 1.98, 3.41, 0),
    ("fast_above_high_boundary", "ff", 1.98, 3.49, 0),
    ("slow_passives_low", "ss_passives_low", None, None, None),
    ("fast_passives_high", "ff_passives_high", None, None, None),
]


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False


@dataclass
class Result:
    case: str
    bench: str
    figures: dict = field(default_factory=dict)
    error: str = ""


def rows():
    found = []
    for path in LIMITS:
        with open(ROOT / path, "rb") as handle:
            table = tomllib.load(handle)
        for spec in table.get("spec", []):
            if spec.get("samples") or (spec.get("corners") and spec["name"] not in EVERYWHERE):
                continue
            bench, _, figure = spec["figure"].partition(".")
            found.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                             spec.get("stretch", False)))
    return found


def provenance(out):
    """Where the runs are, and the commit whose circuit they simulate."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise RuntimeError("no git commit to name the circuit by")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if dirty:
        raise RuntimeError("the tree has uncommitted changes, so no commit names the circuit")
    return f"Runs of ``make crossings`` on commit {commit}."


def figures_of(folder):
    """Every 'name = number' line that the deck and its post script printed."""
    found = {}
    logs = sorted(folder.rglob("run.log")) + sorted(folder.rglob("post.log"))
    if not logs:
        raise RuntimeError(f"no run.log under {folder}")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run(case, bench, out, keep=False):
    name, corner, vdd, vddio, temp = case
    folder = out / name / bench
    done = out / name / f"{bench}.done"
    if keep and done.exists():
        try:
            return Result(name, bench, figures_of(folder))
        except RuntimeError:
            pass
    done.unlink(missing_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder), "-j", "1"]
    if bench not in EXTRACTED:
        command.append("--schematic")
    for key, value in (("vdd", vdd), ("vddio", vddio), ("temp", temp)):
        if value is not None and not (key == "vddio" and bench in VDD_ONLY):
            command += ["--at", f"{key}={value}"]
    result = Result(name, bench)
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / name).mkdir(parents=True, exist_ok=True)
    (out / name / f"{bench}.log").write_text(completed.stdout + completed.stderr)
    # exit 1 is a missed row, which is recorded; a run that gave no figure is a failure
    log = completed.stdout + completed.stderr
    if completed.returncode not in (0, 1) or "not measured" in log:
        result.error = f"signoff sim exited {completed.returncode} with no figure"
        return result
    try:
        result.figures = figures_of(folder)
    except RuntimeError as error:
        result.error = str(error)
        return result

    # the figures are in the logs; a run's waveforms take up to a gigabyte
    for raw in folder.rglob("*.raw"):
        raw.unlink()
    done.touch()
    return result


# instance names of the blocks, as the stress log names them, and their cells
CELLS = {"xshifter": "level_shifter", "xoutput": "output_stage", "xpredriver": "predriver", "xpbias": "pbias",
         "xbias": "bias_divider", "xring_n": "ring_n", "xring_p": "ring_p", "xstring": "vddio_detector",
         "xdivider": "vdd_divider", "xselect": "compare_select", "xcompare": "strongarm"}
WORST = re.compile(r"^worst device (\S+) in (\S+), (v[gdbs]{2}) ([-\d.e+]+) V")


def verdict(row, values):
    if not values:
        return "not printed"
    low, high = min(values), max(values)
    if row.minimum is not None and low < row.minimum:
        return f"missed ({low:.4g})"
    if row.maximum is not None and high > row.maximum:
        return f"missed ({high:.4g})"
    return "met"


def shown(values):
    if not values:
        return "-"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def device_of(name):
    """A flattened device name as its cell and device, for example level_shifter XM16."""
    lowered = name.lower()
    device = re.split(r"[._]", lowered)[-1].upper()
    for prefix in sorted(CELLS, key=len, reverse=True):
        if re.search(r"(?:^|[._])x*" + prefix.lstrip("x"), lowered):
            return f"{CELLS[prefix]} {device}"
    return name


def worst_device(folder):
    """The stress log's worst device of every run in a folder, as (volts, device)."""
    found = []
    for log in sorted(folder.rglob("post.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = WORST.match(line.strip())
            if match:
                found.append((float(match.group(4)), device_of(match.group(1))))
    return max(found) if found else None


def record(results, path, out):
    judged = rows()
    names = {case[0]: case for case in CASES}
    misses = []
    table = []
    data = ["case,bench,figure,values"]
    for name, case in names.items():
        _, corner, vdd, vddio, temp = case
        where = corner if vdd is None else f"{corner}, {vdd} V, {vddio} V, {temp} C"
        cells = {"driver": "-", "stress": []}
        for result in (item for item in results if item.case == name):
            if result.error:
                misses.append((name, result.bench, "run", result.error))
                cells["stress"].append(f"{result.bench} run failed")
                continue
            for figure in sorted(result.figures):
                values = result.figures[figure]
                data.append(f"{name},{result.bench},{figure},{' '.join(f'{value:g}' for value in values)}")
                for row in (row for row in judged if row.bench == result.bench and row.figure == figure):
                    text = verdict(row, values)
                    if text != "met" and not row.stretch:
                        misses.append((name, result.bench, row.name, text))
            figures = result.figures
            if result.bench == "driver":
                cells["driver"] = (f"{shown(figures.get('slew_rise', []))} / {shown(figures.get('slew_fall', []))} V/ns, "
                                   f"{max(figures.get('delay', [float('nan')])):.2f} ns, "
                                   f"{shown(figures.get('bit_errors', []))} errors")
            if "stress" in figures:
                worst = worst_device(out / name / result.bench)
                device = f" {worst[1]}" if worst else ""
                cells["stress"].append(f"{result.bench} {max(figures['stress']):.3f}{device}")
        case_misses = sorted({row for case_name, _, row, _ in misses if case_name == name})
        table.append((name, where, cells["driver"], ", ".join(cells["stress"]) or "-",
                      ", ".join(case_misses) or "none"))

    lines = [
        "Crossings",
        "=========",
        "",
        f"{provenance(out)} The driver bench and core_stress simulate the extracted driver core and the",
        "other benches the schematics. Each case is one crossing of the specification's ranges that the five",
        "corners do not reach, run on the driver bench and the shortest bench of each block. Generated by",
        "``make crossings`` (benches/crossings.py), which keeps every figure of every run in",
        "build/crossings/figures.csv.",
        "",
        "Slew is the slowest to fastest edge of the PRBS7 stream, rise then fall, and delay the worst edge.",
        "Stress is the largest terminal voltage of each bench, with its device. A row is missed where any",
        "figure that the row judges falls outside its limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Case",
        "     - Process, VDD, VDDIO, temperature",
        "     - Driver slew, delay, bit errors",
        "     - Worst stress (V)",
        "     - Rows missed",
    ]
    for name, where, driver, stress, missed in table:
        lines += [f"   * - {name}", f"     - {where}", f"     - {driver}", f"     - {stress}", f"     - {missed}"]
    lines += ["", "Misses", "------", ""]
    if misses:
        lines += [f"- {case}, {bench}: {row} {text}" for case, bench, row, text in misses]
    else:
        lines.append("No binding row was missed.")
    path.write_text("\n".join(lines) + "\n")
    out.mkdir(parents=True, exist_ok=True)
    (out / "figures.csv").write_text("\n".join(data) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/crossings.py")
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, one thread each")
    parser.add_argument("--out", default="build/crossings", help="run folders")
    parser.add_argument("--record", default="doc/crossings.rst", help="the record to write")
    parser.add_argument("--only", nargs="+", metavar="CASE", help="some cases only")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), metavar="BENCH")
    parser.add_argument("--keep", action="store_true",
                        help="take the figures of runs that completed before, on the same cells")
    arguments = parser.parse_args(argv)

    global CASES
    if arguments.only:
        unknown = set(arguments.only) - {case[0] for case in CASES}
        if unknown:
            parser.error(f"unknown cases: {', '.join(sorted(unknown))}")
        CASES = [case for case in CASES if case[0] in arguments.only]
    out = ROOT / arguments.out
    jobs = [(case, bench) for case in CASES for bench in arguments.benches]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], out, arguments.keep), jobs))
    misses = record(results, ROOT / arguments.record, out)
    for case, bench, row, text in misses:
        print(f"{case} {bench}: {row} {text}")
    failed = [result for result in results if result.error]
    print(f"{len(jobs) - len(failed)} runs completed, {len(failed)} failed; {len(misses)} misses")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
