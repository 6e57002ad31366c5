"""Self-checking bench of sar_logic around the real-number model, and the Icarus reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build/model/logic_bench"
PARAMS = {
    "params_ideal": ROOT / "tests/cases/logic_bench_params_ideal.txt",
    "params_unequal": ROOT / "tests/cases/logic_bench_params_unequal.txt",
}
SHOWN_FAILURES = 20


class BenchError(RuntimeError):
    pass


def tool(command, folder, log):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran for more than 600 s") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed with exit code {done.returncode}; see {folder / log}")
    return done.stdout


def read_count(text, name):
    """The whole number on the one `name = N` line of a run's output."""
    values = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if len(values) != 1:
        raise BenchError(f"{name} is printed {len(values)} times, not once")
    if not re.fullmatch(r"\d+", values[0].strip()):
        raise BenchError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])


def read_bench(text):
    """Failures of the logic bench, and its summary line, which must show checks made."""
    summary = re.search(r"(?m)^logic bench: (\d+) checks in (\d+) conversions and (\d+) resets$", text)
    if not summary:
        raise BenchError("the logic bench printed no summary of its checks")
    if int(summary[1]) == 0 or int(summary[2]) == 0:
        raise BenchError(f"the logic bench made no checks: {summary[0]}")
    return read_count(text, "failures"), summary[0]


def read_reset(text):
    """Unknown outputs of the reset test, and its summary line, which must show points sampled."""
    summary = re.search(r"(?m)^reset test: (\d+) outputs at (\d+) points$", text)
    if not summary:
        raise BenchError("the reset test printed no summary of its points")
    if int(summary[1]) == 0 or int(summary[2]) == 0:
        raise BenchError(f"the reset test sampled nothing: {summary[0]}")
    return read_count(text, "reset_unknowns"), summary[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # LOGIC BENCH
    if not BENCH.is_file():
        raise BenchError(f"{BENCH} is missing; make model builds it")
    for path in PARAMS.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    output = tool([str(BENCH)] + [f"+{name}={path}" for name, path in PARAMS.items()], folder, "logic_bench.log")
    failures, bench_summary = read_bench(output)
    failure_lines = [line for line in output.splitlines() if line.startswith("failure at ")]

    # RESET TEST
    tool(["iverilog", "-g2012", "-o", "reset_test.vvp", str(ROOT / "rtl/sar_logic.sv"),
          str(ROOT / "model/reset_test.sv")], folder, "iverilog.log")
    output = tool(["vvp", "-n", "reset_test.vvp"], folder, "reset_test.log")
    unknowns, reset_summary = read_reset(output)
    unknown_lines = [line for line in output.splitlines() if line.startswith("unknown at ")]

    for line in (failure_lines + unknown_lines)[:SHOWN_FAILURES]:
        print(line)
    if len(failure_lines) + len(unknown_lines) > SHOWN_FAILURES:
        print(f"(the rest are in {folder / 'logic_bench.log'} and {folder / 'reset_test.log'})")
    print(bench_summary)
    print(reset_summary)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
