"""Decks for command benches: the bench's deck with signoff's header and cells, run by ngspice."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# A failed operating point falls back to a transient one and says so only in a note.
ERROR = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|^\s*\S+ measurement failed|failed!|"
                   r"(?i:transient op started|source stepping failed)")


class SimulationError(RuntimeError):
    pass


def revision():
    """The project's commit, and whether tracked files differ from it, for the record of a run."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (head or "unknown commit") + " with uncommitted changes" * bool(dirty)


def inline(path, given=frozenset(), seen=()):
    """The file with $ROOT filled in, the project's .include files read in place, and the
    subcircuits that the cells file already gives left out, so that those are simulated."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    lines, skipping = [], None
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        words = line.split()
        if skipping:
            skipping = None if words[:1] and words[0].lower() == ".ends" else skipping
            continue
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in given:
            skipping = words[1]
            continue
        match = re.match(r"""(?i)\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", line)
        if match and not os.path.isabs(match[1]):
            lines.append(inline(path.parent / match[1], given, (*seen, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(deck, parameters=None, settings=None):
    """A runnable deck: title, signoff's header and cells, then the bench with its parameters
    and with the control block's `set NAME = ...` lines that settings replaces."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run this through signoff")
    given = frozenset(name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text()))
    title, body = inline(deck, given).split("\n", 1)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    for name, value in (parameters or {}).items():
        body, count = re.subn(rf"(?im)^(\.param\b.*?\s){name}=\S+", rf"\g<1>{name}={value}", body, count=1)
        if not count:
            raise SimulationError(f"{deck} defines no .param {name}")
    for name, value in (settings or {}).items():
        body, count = re.subn(rf"(?m)^(\s*set\s+{name}\s*=\s*).*$", lambda match: match[1] + value, body, count=1)
        if not count:
            raise SimulationError(f"{deck} sets no {name} in its control block")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body, ".end", ""])


def run(decks, folder, minutes=20, jobs=1):
    """Run the named decks, jobs at a time, one ngspice thread each. Returns {name: log text}.

    signoff already runs as many benches side by side as there are cores. Decks run
    side by side on top of that took more CPU time each (a convert deck 89 s alone
    and about 122 s in CI), so a command bench runs its decks one after the other
    unless told otherwise."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def one(item):
        name, text = item
        deck = folder / f"{name}.sp"
        deck.write_text(text)
        try:
            # The deck is named relative to the folder it runs in.
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        problems = [match.group(0).strip() for match in ERROR.finditer(log)]
        if done.returncode != 0 or problems:
            raise SimulationError(f"{name}: ngspice failed ({done.returncode}): {problems[:3]}; see {folder / (name + '.log')}")
        return name, log

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, decks.items()))
