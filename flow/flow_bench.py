"""Stock OpenROAD flow of sar_logic on sky130hd, and its figures from the routed design."""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
CORNERS = ("slow", "fast")
STAGE = Path("sky130hd/sar_logic/base")
FOLDERS = ("logs", "objects", "reports", "results")


class FlowError(RuntimeError):
    pass


@dataclass
class Flow:
    work: Path

    @property
    def results(self):
        return self.work / "results" / STAGE

    @property
    def reports(self):
        return self.work / "reports" / STAGE

    @property
    def logs(self):
        return self.work / "logs" / STAGE

    def read(self, folder, name):
        path = getattr(self, folder) / name
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
        return path.read_text()


def default_work():
    signoff = os.environ.get("SIGNOFF_DIR")
    return Path(signoff) / "flow" if signoff else ROOT / "build/flow"


def run_flow(work):
    """Runs ORFS from synthesis to the final report in work, on one thread."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # Leftovers of an earlier run would let make skip steps.
    for name in FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", "finish"]
    log = work / "flow.log"
    with log.open("w") as out:
        done = subprocess.run(command, cwd=work, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"the flow stopped with exit code {done.returncode}; the end of {log}:\n{tail}")
    flow = Flow(work)
    for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.sdc"):
        if not (flow.results / name).is_file():
            raise FlowError(f"the flow wrote no {flow.results / name}")
    return flow


# REPORT PARSING

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    # OpenSTA gives 1e30 where nothing was timed.
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} is {text}, so nothing was timed")
    return value


def count(text, pattern, what):
    """The one integer that pattern's group catches in text."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what} is given {len(found)} times, not once")
    if not re.fullmatch(r"\d+", found[0]):
        raise FlowError(f"{what} is not a count: {found[0]!r}")
    return int(found[0])


def corner_slacks(text):
    """{(kind, corner): ns} from 6_corners.rpt, kind setup or hold, for every corner."""
    slacks = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(setup|hold)_slack\s+(\S+)\s+(.*?)\s*", line)
        if not match:
            continue
        kind, corner, value = match.groups()
        if (kind, corner) in slacks:
            raise FlowError(f"{kind} slack at {corner} is given twice")
        slacks[kind, corner] = number(value, f"{kind} slack at {corner}")
    missing = [f"{kind} at {corner}" for kind in ("setup", "hold") for corner in CORNERS
               if (kind, corner) not in slacks]
    if missing:
        raise FlowError("the corner report has no slack for " + ", ".join(missing))
    return slacks


def worst(slacks, kind):
    return min(slacks[kind, corner] for corner in CORNERS)


def routing_violations(route_log):
    """Detailed-routing DRC violations left after the last iteration."""
    if "Complete detail routing." not in route_log:
        raise FlowError("the detailed-routing log does not reach the end of routing")
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", route_log, flags=re.MULTILINE)
    if not found:
        raise FlowError("the detailed-routing log gives no violation count")
    if not re.fullmatch(r"\d+", found[-1]):
        raise FlowError(f"the last violation count is not a count: {found[-1]!r}")
    return int(found[-1])


def electrical_violations(finish_report):
    """Max slew, capacitance and fanout violations of the flow's final report."""
    return {name: count(finish_report, rf"^max {key} violation count (\S+)\s*$", f"max {name} violations")
            for name, key in (("slew", "slew"), ("capacitance", "cap"), ("fanout", "fanout"))}


def antenna_nets(corner_report):
    return count(corner_report, r"^antenna_nets (\S+)\s*$", "antenna nets")


def size(corner_report):
    cells = count(corner_report, r"^cells (\S+)\s*$", "cell count")
    sides = re.findall(r"^core_um (\S+) (\S+)\s*$", corner_report, flags=re.MULTILINE)
    if len(sides) != 1:
        raise FlowError(f"the core size is given {len(sides)} times, not once")
    width, height = (number(side, "core side") for side in sides[0])
    return cells, width, height


def libraries(corner_report):
    found = dict(re.findall(r"^library (\S+) (\S+)\s*$", corner_report, flags=re.MULTILINE))
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FlowError("the corner report names no Liberty for " + ", ".join(missing))
    return found


# FIGURES

def figures(flow):
    corners = flow.read("reports", "6_corners.rpt")
    slacks = corner_slacks(corners)
    parts = {"detailed-routing DRC": routing_violations(flow.read("logs", "5_2_route.log")),
             "antenna nets": antenna_nets(corners)}
    for name, value in electrical_violations(flow.read("reports", "6_finish.rpt")).items():
        parts[f"max {name}"] = value
    cells, width, height = size(corners)
    views = libraries(corners)

    print(f"sar_logic on sky130hd: {cells} cells (fill and tap cells aside), core {width:.1f} x {height:.1f} um "
          f"({width * height:.0f} um^2)")
    print("corners: " + ", ".join(f"{corner} ({views[corner]})" for corner in CORNERS)
          + ", 5% derate, parasitics from the flow's SPEF")
    for corner in CORNERS:
        print(f"slack at {corner}: setup {slacks['setup', corner]:.3f} ns, hold {slacks['hold', corner]:.3f} ns")
    print("violations counted: " + ", ".join(f"{name} {value}" for name, value in parts.items()))
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"violations = {sum(parts.values())}")


def main():
    work = Path(sys.argv[1]) if len(sys.argv) > 1 else default_work()
    figures(run_flow(work))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
