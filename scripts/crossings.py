import argparse
import concurrent.futures
import datetime
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import spicedeck

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
RUNS = ROOT / "build" / "crossings"
NOTE = ROOT / "doc" / "notes" / "crossings.md"
RESULTS_HEADING = "## Results"
CONVERTER_BENCHES = ("convert", "supply_noise", "power", "dr1_top_l", "overrange")
PARALLEL = 3

ROW_LINE = re.compile(r"^row (?P<name>\w[\w.+-]*), (?P<status>not measured|measured|met|missed)(?P<schematic> on the schematic)?: (?P<detail>.*)$")
ROW_FIGURE = re.compile(r"^(?P<value>\S+)(?P<unit>(?: [^()]*?)?) \((?P<limit>[^()]+)\) at (?P<where>[^;]+?)(?:; (?P<spread>.*))?$")


class ReadError(ValueError):
    pass


# CONFIGURATION

def load_config(path, seen=()):
    path = Path(path)
    if path.resolve() in seen:
        raise ReadError(f"{path} includes itself")
    with open(ROOT / path if not path.is_absolute() else path, "rb") as stream:
        own = tomllib.load(stream)
    merged = {"bench": [], "spec": [], "corner": []}
    includes = own.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_config(include, (*seen, path.resolve()))
        for key in merged:
            merged[key] += inner[key]
    for key in merged:
        merged[key] += own.get(key, [])
    merged["own_corners"] = [corner["name"] for corner in own.get("corner", [])]
    return merged


def block_benches(config):
    return [bench for bench in config["bench"] if bench["name"] not in CONVERTER_BENCHES]


def rows_of(config, bench):
    return [row["name"] for row in config["spec"] if row.get("figure", "").rpartition(".")[0] == bench]


# PARSING OF SIGNOFF'S OUTPUT

def parse_rows(text):
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        found = ROW_LINE.match(line.strip())
        if not found:
            raise ReadError(f"unreadable row line: {line!r}")
        name, status, detail = found["name"], found["status"], found["detail"]
        if name in rows:
            raise ReadError(f"row {name} printed twice")
        if status == "not measured":
            rows[name] = {"status": "failed", "reason": detail.strip() or "no value"}
            continue
        figure = ROW_FIGURE.match(detail.strip())
        if not figure:
            raise ReadError(f"row {name} has no readable figure: {detail!r}")
        try:
            value = float(figure["value"])
        except ValueError:
            raise ReadError(f"row {name} has a figure that is not a number: {figure['value']!r}") from None
        if not math.isfinite(value):
            raise ReadError(f"row {name} has a figure of {value}")
        rows[name] = {
            "status": status,
            "value": value,
            "unit": figure["unit"].strip(),
            "limit": figure["limit"],
            "where": figure["where"],
            "netlist": "schematic" if found["schematic"] else "configured",
        }
    return rows


def judge_run(text, expected):
    """Each expected row's record; a row that signoff did not print counts as failed."""
    if not expected:
        return {"none": {"status": "failed", "reason": "the configuration has no row on this bench"}}
    try:
        rows = parse_rows(text)
    except ReadError as error:
        return {name: {"status": "failed", "reason": str(error)} for name in expected}
    last = ([line for line in text.splitlines() if line.strip()] or ["no output"])[-1]
    missing = {"status": "failed", "reason": f"signoff printed no line for this row ({last.strip()})"}
    return {name: rows.get(name, missing) for name in expected}


# RUNS

def run_one(bench, corner, rows):
    folder = RUNS / bench / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder / "signoff")]
    started = now()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "signoff.out").write_text(output)
    record = {"bench": bench, "corner": corner, "started": started, "finished": now(), "revision": spicedeck.revision(),
              "returncode": done.returncode, "command": " ".join(command), "rows": judge_run(output, rows)}
    (folder / "record.json").write_text(json.dumps(record, indent=1))
    return record


def load_records():
    records = []
    for path in sorted(RUNS.glob("*/*/record.json")):
        records.append(json.loads(path.read_text()))
    return records


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# TABLE

def table(records, config):
    order = {bench["name"]: index for index, bench in enumerate(config["bench"])}
    corners = {name: index for index, name in enumerate(config["own_corners"])}
    lines = ["| Bench | Corner | Row | Figure | Limit | Status |", "|---|---|---|---|---|---|"]
    for record in sorted(records, key=lambda one: (order.get(one["bench"], 99), corners.get(one["corner"], 99))):
        for name, row in record["rows"].items():
            if row["status"] == "failed":
                reason = re.sub(r"\s+", " ", row["reason"]).replace("|", "/")
                reason = re.sub(r"; see \S+", "", reason)
                lines.append(f"| {record['bench']} | {record['corner']} | {name} | none | | failed: {reason} |")
            else:
                figure = f"{row['value']:.4g} {row['unit']}".strip()
                status = row["status"] + " on the schematic" * (row["netlist"] == "schematic")
                lines.append(f"| {record['bench']} | {record['corner']} | {name} | {figure} | {row['limit']} | {status} |")
    return lines


def write_note(records, config):
    starts = sorted(record["started"] for record in records)
    revisions = " and ".join(sorted({record["revision"] for record in records}))
    when = f"started at {starts[0]}" if starts[0] == starts[-1] else f"started between {starts[0]} and {starts[-1]}"
    intro = f"This table is generated by `make crossings` from the runs of {revisions} {when}."
    section = [RESULTS_HEADING, "", intro, "", *table(records, config), ""]
    text = NOTE.read_text() if NOTE.exists() else "# Crossing corners\n\n"
    head = text.split(RESULTS_HEADING, 1)[0].rstrip() + "\n\n"
    NOTE.write_text(head + "\n".join(section))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="append", help="run these benches again and keep the other records")
    args = parser.parse_args()

    config = load_config(CONFIG)
    benches = block_benches(config)
    if args.bench:
        unknown = set(args.bench) - {bench["name"] for bench in benches}
        if unknown:
            sys.exit(f"not a block bench: {', '.join(sorted(unknown))}")
        benches = [bench for bench in benches if bench["name"] in args.bench]
    else:
        shutil.rmtree(RUNS, ignore_errors=True)
    if not config["own_corners"]:
        sys.exit(f"{CONFIG} adds no corner")

    # longest benches first, so the last runs are short
    benches.sort(key=lambda bench: -bench.get("minutes", 10))
    jobs = [(bench["name"], corner, rows_of(config, bench["name"])) for bench in benches for corner in config["own_corners"]]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        for record in pool.map(lambda job: run_one(*job), jobs):
            states = sorted({row["status"] for row in record["rows"].values()})
            print(f"{record['bench']} at {record['corner']}: {', '.join(states)}", flush=True)

    records = load_records()
    if not records:
        sys.exit("no run was recorded")
    write_note(records, config)
    failed = [f"{record['bench']} at {record['corner']}" for record in records
              if any(row["status"] == "failed" for row in record["rows"].values())]
    if failed:
        print("no figures from: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
