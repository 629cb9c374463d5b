import argparse
import sys
import tempfile
from pathlib import Path

from tb.bench import RTL, BenchError, CALIBRATION_BENCH, codes, figure, simulate

PAIRS = {0: (0, 0), 1: (0, 1), 2: (1, 1)}
MAX_COUNT = 1000


def read_samples(path):
    """(count_n, count_p, vddio_class, vdd_class) a line; classes are 0 low, 1 nominal, 2 high."""
    samples = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.lstrip().startswith("#"):
                continue
            fields = line.split()
            try:
                values = [int(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not four integers: {line.strip()!r}") from None
            if len(values) != 4:
                raise ValueError(f"{path}:{number}: {len(values)} fields, not count_n count_p vddio_class vdd_class")
            count_n, count_p, vddio_class, vdd_class = values
            if not (0 <= count_n <= MAX_COUNT and 0 <= count_p <= MAX_COUNT):
                raise ValueError(f"{path}:{number}: counts must lie within 0 to {MAX_COUNT}")
            if vddio_class not in PAIRS or vdd_class not in PAIRS:
                raise ValueError(f"{path}:{number}: a class must be 0, 1 or 2")
            samples.append(tuple(values))
    if not samples:
        raise ValueError(f"{path}: no samples")
    return samples


def testbench_line(count_n, count_p, vddio_class, vdd_class):
    pair = lambda index: 2 * PAIRS[index][0] + PAIRS[index][1]
    phase = lambda count: 3 * (10 ** 9 // max(count, 1)) // 7
    return (f"{count_n} {count_p} {pair(vddio_class)} {pair(vdd_class)} 0 0 7000 60000 0 0 0 "
            f"{phase(count_n)} {phase(count_p)}")


def controller_codes(samples, rtl=RTL):
    """The (ncode, pcode) that the controller RTL latches for each sample."""
    with tempfile.TemporaryDirectory() as work:
        path = Path(work) / "samples.txt"
        path.write_text(f"{len(samples)}\n" + "".join(testbench_line(*sample) + "\n" for sample in samples))
        text = simulate(CALIBRATION_BENCH, rtl, work, f"+samples={path}")
    failures = figure(text, "logic.failures")
    if failures:
        lines = "\n".join(line for line in text.splitlines() if line.startswith("FAIL "))
        raise BenchError(f"the controller failed {failures} checks:\n{lines}")
    found = codes(text)
    if sorted(found) != list(range(len(samples))):
        raise BenchError(f"the testbench calibrated {len(found)} of {len(samples)} samples")
    return [found[index] for index in range(len(samples))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="controller codes for ring counts and supply classes")
    parser.add_argument("samples", help="count_n count_p vddio_class vdd_class a line")
    parser.add_argument("--rtl", default=str(RTL))
    arguments = parser.parse_args(argv)
    try:
        results = controller_codes(read_samples(arguments.samples), arguments.rtl)
    except (BenchError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for ncode, pcode in results:
        print(ncode, pcode)
    return 0


if __name__ == "__main__":
    sys.exit(main())
