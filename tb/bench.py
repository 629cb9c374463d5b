import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from tb.samples import RingModel, build, write, write_listing
from tb.table import read_table

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "controller.sv"
MODEL = ROOT / "tb" / "ring_counts.json"
MODELS = [ROOT / "tb" / "ring_model.sv", ROOT / "tb" / "comparator_model.sv"]
CALIBRATION_BENCH = ROOT / "tb" / "controller_tb.sv"
RESET_BENCH = ROOT / "tb" / "controller_reset_tb.sv"


class BenchError(RuntimeError):
    pass


def simulate(bench, rtl, work, *plusargs):
    """Compile bench with the models and the RTL, run it, and return what it printed."""
    work = Path(work)
    image = work / (Path(bench).stem + ".vvp")
    # the testbench goes first so that its timescale reaches the RTL, which has none
    command = ["iverilog", "-g2012", "-o", str(image), str(bench), *map(str, MODELS), str(rtl)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True)
    (work / (Path(bench).stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp {image.name} ended with {result.returncode}:\n{result.stdout[-2000:]}{result.stderr}")
    return result.stdout


def figure(text, name):
    values = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"the testbench printed {name} {len(values)} times")
    return int(values[0])


def codes(text):
    """{sample: (ncode, pcode)} of each finished calibration; an interrupted sample keeps its last."""
    found = {}
    for index, ncode, pcode in re.findall(r"^codes (\d+) (\d+) (\d+)$", text, re.M):
        found[int(index)] = (int(ncode), int(pcode))
    return found


def calibration_bench(rtl, work, samples_path, total):
    text = simulate(CALIBRATION_BENCH, rtl, work, f"+samples={samples_path}")
    lines = [line for line in text.splitlines() if line.startswith("FAIL ")]
    failures = figure(text, "logic.failures")
    if len(lines) != failures:
        raise BenchError(f"the testbench counted {failures} failures and printed {len(lines)}")
    read = figure(text, "samples")
    calibrated = codes(text)
    if read != total or len(calibrated) != total:
        lines.append(f"FAIL the testbench read {read} and calibrated {len(calibrated)} of {total} samples")
        failures += 1
    return failures, lines, calibrated


def reset_bench(rtl, work):
    text = simulate(RESET_BENCH, rtl, work)
    lines = [line for line in text.splitlines() if line.startswith("UNKNOWN ")]
    unknowns = figure(text, "logic.reset_unknowns")
    if figure(text, "reset_checks") == 0:
        lines.append("UNKNOWN the reset test checked nothing")
        unknowns += 1
    return unknowns, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="controller testbench and reset test in Icarus")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: a temporary one)")
    parser.add_argument("--rtl", default=str(RTL))
    parser.add_argument("--model", default=str(MODEL))
    arguments = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as scratch:
        work = Path(arguments.work or scratch)
        work.mkdir(parents=True, exist_ok=True)
        try:
            samples = build(read_table(arguments.rtl), RingModel(arguments.model))
            write(samples, work / "samples.txt")
            write_listing(samples, work / "samples.csv")
            failures, failure_lines, _ = calibration_bench(arguments.rtl, work, work / "samples.txt", len(samples))
            unknowns, unknown_lines = reset_bench(arguments.rtl, work)
        except (BenchError, ValueError, OSError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1

    # signoff files these under the bench's name, as logic.failures and logic.reset_unknowns
    for line in failure_lines + unknown_lines:
        print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
