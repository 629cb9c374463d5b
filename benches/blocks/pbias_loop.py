"""Phase margin of the pbias loop, broken at the amplifier output in a copy of the cell.

The loop runs from the amplifier output through the sink gate (XM3) and the sense node back to
the amplifier input, and VPS lies outside it. The copy feeds the sink gate from the amplifier
output through 1 GH, which closes the loop for the operating point and opens it for the AC
sweep, and drives the sink gate through 1 F from the AC source. The loop gain is then minus the
amplifier output over the sink gate, with the amplifier's compensation capacitor still on its
output.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAILED = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"singular matrix|no such vector|measure .* failed")


def open_copy(netlist):
    """The pbias subcircuit renamed pbias_open, its sink gate on a port of its own."""
    text = Path(netlist).read_text()
    found = re.search(r"(?ims)^\.subckt\s+pbias\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise SystemExit(f"no subcircuit pbias in {netlist}")
    ports, body = found.group(1).split(), found.group(2)
    body = re.sub(r"\n\+", " ", body)
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if words and words[0].lower() == "xm3":
            if words[2] != "gate":
                raise SystemExit(f"sink XM3 is not on net gate: {line}")
            words[2] = "sink_gate"
            line = " ".join(words)
        lines.append(line)
    return "\n".join([f".subckt pbias_open {' '.join(ports)} gate sink_gate", *lines, ".ends"])


def deck(header, netlist, vdd, vddio):
    return f"""pbias loop gain, broken at the sink gate
.include "{header}"
.include "{netlist}"
{open_copy(netlist)}
.include {ROOT}/benches/blocks/pbias_load.spice

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vdivider vddio_divider 0 {vddio}
vref ref_source 0 1.5
rref ref_source vref 10k

xbias vn vp vddio_divider 0 bias_divider
xpbias vref vps vn vdd vddio 0 amplifier_out sink_gate pbias_open
xload vps vddio 0 pbias_load
lbreak amplifier_out sink_gate 1G
cinject sink_gate inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
op
let sink_bias = v(sink_gate)
set sink_bias = $&sink_bias
ac dec 20 1 100Meg
let loop = -v(amplifier_out)/v(sink_gate)
let gain = db(loop)
let phase = 180/pi*cph(loop)
meas ac low_gain find gain at=1
meas ac unity when gain=0
meas ac unity_phase find phase when gain=0
let margin = 180 + unity_phase
let unity_khz = unity/1e3
echo "phase_margin = $&margin"
echo "unity_frequency = $&unity_khz"
echo "loop_gain = $&low_gain"
echo "sink_gate_bias = $sink_bias"
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VDDIO"])
    path = folder / "pbias_loop.sp"
    path.write_text(text)
    log = folder / "pbias_loop.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    result = log.read_text(errors="replace")
    problem = FAILED.search(result)
    if done.returncode or problem:
        reason = problem.group(0).strip() if problem else f"exit status {done.returncode}"
        print(f"ngspice failed ({reason}); see {log}", file=sys.stderr)
        return 1
    for line in result.split("\n"):
        if re.match(r"^(phase_margin|unity_frequency|loop_gain|sink_gate_bias) = ", line):
            print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
