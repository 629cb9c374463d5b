import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def cases(path, count):
    """The first count cases of a todo file, which lists the farthest from the aim first."""
    found = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"{path}:{number}: expected process vdd vddio temp code distance, got {line!r}")
        process, vdd, vddio, temp, code, _ = fields
        found.append((process, float(vdd), float(vddio), float(temp), int(float(code))))
    return found[:count]


def run(case, out):
    process, vdd, vddio, temp, code = case
    folder = out / f"{process}_{vdd:g}_{vddio:g}_{temp:g}_{code}"
    command = ["signoff", "sim", "signoff/jarrah.toml", "ctl_slew", "--schematic", "--corner", process,
               "--at", f"vdd={vdd:g}", "--at", f"vddio={vddio:g}", "--at", f"temp={temp:g}",
               "--at", f"code={code}", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode not in (0, 1):
        raise RuntimeError(f"{' '.join(command)} exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="ctl_slew at the chosen codes of the cases nearest the window's edges")
    parser.add_argument("todo")
    parser.add_argument("--count", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/code_table/verify")
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out
    chosen = cases(arguments.todo, arguments.count)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for text in pool.map(lambda case: run(case, out), chosen):
            sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
