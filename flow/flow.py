import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW = Path(__file__).resolve().parent
WORK = FLOW.parent / "build" / "flow"
PLATFORM = "sky130hd"
DESIGN = "controller"
CORNERS = ("slow", "fast")
CLOCKS = ("clk", "ring_n_clock", "ring_p_clock")

# after the flow, on the final layout and its extracted parasitics, one corner at a time
FIGURES_TCL = """\
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set report $::env(REPORTS_DIR)/figures.rpt
set out [open $report w]
puts $out "antenna violations [check_antennas]"
close $out
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set out [open $report a]
    puts $out "scene $corner $side"
    close $out
    report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $report
  }
}
"""


class FlowError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def routing_violations(report, log):
    """Violations left by the detailed router: entries of its DRC report, checked against its log."""
    entries = len(re.findall(r"(?m)^violation type:", report))
    if report.strip() and not entries:
        raise FlowError("the routing DRC report holds no violation entries")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"the router's log counts {counts[-1]} violations and its report {entries}")
    return entries


def layout_violations(text):
    """Items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowError("the KLayout DRC report has no categories or no items")
    return len(items.findall("item"))


def figures(text, clocks=CLOCKS):
    """Antenna violations and {(corner, side): worst slack in ns} from the figures report."""
    antenna = re.findall(r"(?m)^antenna violations (\d+)$", text)
    if len(antenna) != 1:
        raise FlowError("the figures report gives no antenna count")
    slacks = {}
    for corner, side, body in re.findall(r"(?ms)^scene (\w+) (max|min)\n(.*?)(?=^scene |\Z)", text):
        groups = dict(re.findall(r"(?m)^(\w+)\s+(-?\d+\.\d+)\s*$", body))
        if missing := [clock for clock in clocks if clock not in groups]:
            raise FlowError(f"no {side} slack for {', '.join(missing)} at the {corner} corner")
        slacks[(corner, side)] = min(float(value) for value in groups.values())
    if missing := [f"{corner} {side}" for corner in CORNERS for side in ("max", "min") if (corner, side) not in slacks]:
        raise FlowError(f"the figures report lacks {', '.join(missing)}")
    return int(antenna[0]), slacks


def run_flow():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set, so the flow can't be found")
    flow_home = Path(os.environ["FLOW_HOME"])
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # the platform's DRC deck asks for four threads; a run-time copy keeps it to one
    deck = (flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc").read_text()
    deck, changed = re.subn(r"(?m)^threads\(\d+\)", "threads(1)", deck)
    if changed != 1:
        raise FlowError("the platform's DRC deck sets no thread count")
    (WORK / f"{PLATFORM}.lydrc").write_text(deck)
    (WORK / "figures.tcl").write_text(FIGURES_TCL)

    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}",
            "NUM_CORES=2", f"KLAYOUT_DRC_FILE={WORK / f'{PLATFORM}.lydrc'}"]
    steps = (("flow", ["finish", "drc"]),
             ("figures", ["run", f"RUN_SCRIPT={WORK / 'figures.tcl'}", "RUN_LOG_NAME_STEM=figures", "NUM_CORES=1"]))
    for name, arguments in steps:
        with open(WORK / f"{name}.log", "w") as log:
            done = subprocess.run(make + arguments, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if done.returncode:
            raise FlowError(f"the {name} step failed with exit code {done.returncode}; see {WORK / f'{name}.log'}")


def main():
    start = time.monotonic()
    try:
        run_flow()
        reports = WORK / "reports" / PLATFORM / DESIGN / "base"
        logs = WORK / "logs" / PLATFORM / DESIGN / "base"

        # detailed router's DRC, antenna check of the final layout, KLayout's DRC of the final GDS
        routing = routing_violations(read_report(reports / "5_route_drc.rpt"), read_report(logs / "5_2_route.log"))
        layout = layout_violations(read_report(reports / "6_drc.lyrdb"))
        antenna, slacks = figures(read_report(reports / "figures.rpt"))
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"violations: routing {routing}, antenna {antenna}, layout DRC {layout}", file=sys.stderr)
    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[(corner, 'max')]:.4f} ns, hold slack {slacks[(corner, 'min')]:.4f} ns", file=sys.stderr)
    print(f"{time.monotonic() - start:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU, run in {WORK}", file=sys.stderr)
    print(f"violations = {routing + antenna + layout}")
    for corner in CORNERS:
        print(f"setup_slack = {slacks[(corner, 'max')]:.4f}")
    for corner in CORNERS:
        print(f"hold_slack = {slacks[(corner, 'min')]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
