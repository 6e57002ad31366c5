"""OpenSTA power of the routed sar_logic on sky130_fd_sc_hd (typical) with the activity of full conversions."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow_bench  # noqa: E402
from flow_bench import FlowError  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CONVERSIONS = 8
SAMPLE_RATE = 1e6

# Activity of ports with a known answer at 1 MS/s: transitions a second and
# the share of the time high (track for 6 cycles of 16, valid for 1).
KNOWN_ACTIVITY = {"track": (2 * SAMPLE_RATE, 6 / 16), "valid": (2 * SAMPLE_RATE, 1 / 16)}

# Drivers that the SPEF leaves out must have no load, such as the unused sum
# outputs of half adders and the outputs of the clock tree's dummy loads.
POWER_TCL = r"""read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design sar_logic
read_sdc @SDC@
read_spef @SPEF@
set_propagated_clock [all_clocks]

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set loaded 0
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+/\S+)\s*$} $line -> name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net eq "" || $net eq "NULL"} continue
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
                    [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if {[llength $loads]} { incr loaded }
}
puts "unannotated loaded drivers $loaded"

read_vcd -scope tb/dut activity.vcd
report_activity_annotation
puts "activity track [get_property [get_ports track] activity]"
puts "activity valid [get_property [get_ports valid] activity]"
report_power
exit
"""


def tool(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed; see {folder / log}")
    return done.stdout


def total_power_watts(report):
    """The Total row of OpenSTA's report_power, in watts."""
    rows = re.findall(r"(?m)^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report)
    if len(rows) != 1:
        raise FlowError("report_power printed no single Total row")
    try:
        return float(rows[0][3])
    except ValueError:
        raise FlowError(f"report_power's total is not a number: {rows[0][3]!r}") from None


def check_conversions(log):
    """The gate-level run must convert every code right, or its activity is not a conversion's."""
    found = re.findall(r"(?m)^conversions (\d+) mismatches (\d+)\s*$", log)
    if len(found) != 1:
        raise FlowError("the gate-level run printed no single tally of conversions")
    done, wrong = (int(value) for value in found[0])
    if done != CONVERSIONS or wrong:
        raise FlowError(f"the gate-level run read {wrong} of {done} conversions wrong ({CONVERSIONS} expected)")


def check_annotation(report):
    """Every loaded net has parasitics, every pin has activity, and the ports' activity is of 1 MS/s."""
    loaded = re.findall(r"(?m)^unannotated loaded drivers (\d+)\s*$", report)
    if len(loaded) != 1:
        raise FlowError("the power run did not count drivers left without parasitics")
    if int(loaded[0]):
        raise FlowError(f"{loaded[0]} loaded drivers have no parasitics from the SPEF")
    missing = re.findall(r"(?m)^unannotated\s+(\d+)\s*$", report)
    if len(missing) != 1 or int(missing[0]):
        raise FlowError("OpenSTA left pins without activity from the gate-level run")
    for port, (density, duty) in KNOWN_ACTIVITY.items():
        found = re.findall(rf"(?m)^activity {port} (\S+) (\S+) (\S+)\s*$", report)
        if len(found) != 1:
            raise FlowError(f"the power run printed no single activity of {port}")
        try:
            seen_density, seen_duty = float(found[0][0]), float(found[0][1])
        except ValueError:
            raise FlowError(f"the activity of {port} is not a number: {found[0]}") from None
        if found[0][2] != "vcd" or abs(seen_density / density - 1) > 0.01 or abs(seen_duty - duty) > 0.01:
            raise FlowError(f"{port} switches {seen_density:.4g} times a second with duty {seen_duty:.3f} "
                            f"({found[0][2]}), not {density:.4g} and {duty:.3f} from the gate-level run")


def estimate(folder):
    if not LIBERTY.is_file():
        raise FlowError(f"no typical Liberty at {LIBERTY}")
    folder.mkdir(parents=True, exist_ok=True)

    # ROUTED NETLIST
    flow = flow_bench.run_flow(folder / "flow")
    netlist, spef, sdc = (flow.results / f"6_final.{ext}" for ext in ("v", "spef", "sdc"))

    # ACTIVITY OF FULL CONVERSIONS
    tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", "activity.vvp",
          str(CELLS / "verilog/primitives.v"), str(CELLS / "verilog/sky130_fd_sc_hd.v"),
          str(netlist), str(ROOT / "benches/logic_activity_tb.v")], folder, "iverilog.log")
    check_conversions(tool(["vvp", "-n", "activity.vvp"], folder, "vvp.log"))
    if not (folder / "activity.vcd").exists():
        raise FlowError("the gate-level run wrote no activity.vcd")

    # POWER
    script = POWER_TCL
    for key, value in (("LIBERTY", LIBERTY), ("NETLIST", netlist), ("SDC", sdc), ("SPEF", spef)):
        script = script.replace(f"@{key}@", str(value))
    (folder / "power.tcl").write_text(script)
    report = tool(["sta", "-no_init", "-exit", "power.tcl"], folder, "sta.log")
    check_annotation(report)
    return total_power_watts(report)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_power")) / "logic_power"
    watts = estimate(folder)
    print(f"logic_uw = {watts * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        sys.exit(1)
