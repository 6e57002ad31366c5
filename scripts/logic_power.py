"""OpenSTA power estimate of sar_logic on sky130_fd_sc_hd (typical) with the activity of one conversion."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = CELLS / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CLOCK_NS = 62.5


class FlowError(RuntimeError):
    pass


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


def estimate(folder):
    folder.mkdir(parents=True, exist_ok=True)

    # SYNTHESIS
    tool(["yosys", "-q", "-p", f"read_verilog -sv {ROOT}/rtl/sar_logic.sv; synth -top sar_logic -flatten; "
          f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean -purge; "
          "write_verilog -noattr -noexpr sar_logic_net.v; tee -o cells.txt stat"], folder, "yosys.log")

    # ACTIVITY OF ONE CONVERSION
    tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", "activity.vvp",
          str(CELLS / "verilog/primitives.v"), str(CELLS / "verilog/sky130_fd_sc_hd.v"),
          "sar_logic_net.v", str(ROOT / "benches/logic_activity_tb.v")], folder, "iverilog.log")
    tool(["vvp", "-n", "activity.vvp"], folder, "vvp.log")
    if not (folder / "activity.vcd").exists():
        raise FlowError("the gate-level run wrote no activity.vcd")

    # POWER
    (folder / "power.tcl").write_text("\n".join([
        f"read_liberty {LIBERTY}", "read_verilog sar_logic_net.v", "link_design sar_logic",
        f"create_clock -name clk -period {CLOCK_NS} [get_ports clk]",
        "read_vcd -scope tb/dut activity.vcd", "report_power", "exit", ""]))
    report = tool(["sta", "-no_init", "-exit", "power.tcl"], folder, "sta.log")
    if not re.search(r"Annotated [1-9]\d* pin activities", report):
        raise FlowError("OpenSTA annotated no activity from the conversion")
    return total_power_watts(report)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_power")) / "logic_power"
    watts = estimate(folder)
    cells = re.search(r"(\d+)\s+cells\b", (folder / "cells.txt").read_text())
    print(f"logic cells (Yosys, sky130_fd_sc_hd): {cells[1] if cells else 'unknown'}")
    print(f"logic_uw = {watts * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        sys.exit(1)
