import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
FATAL = ("timestep too small", "singular matrix", "simulation(s) aborted", "no such vector",
         "error:", "doanalyses", "cannot open", "unknown subckt", "could not find")


class SimulationError(RuntimeError):
    pass


def header_text(path=None):
    path = path or os.environ.get("SIGNOFF_HEADER")
    if not path:
        raise SimulationError("SIGNOFF_HEADER is not set")
    return Path(path).read_text()


def netlist_text(path=None):
    path = path or os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SimulationError("SIGNOFF_NETLIST is not set")
    return Path(path).read_text()


def with_mismatch(header):
    """The header with the thin-oxide devices taken from the kit's mismatch section."""
    changed, count = re.subn(r"(cornerMOSlv\.lib\s+mos_[a-z]{2})\b(?!_mismatch)", r"\1_mismatch", header)
    if count != 1:
        raise SimulationError("no thin-oxide corner line in the header to switch to mismatch")
    return changed


def without_klu(header):
    """The header on ngspice's default sparse solver, since KLU breaks .noise."""
    lines = []
    for line in header.splitlines():
        if line.lower().startswith(".option"):
            line = re.sub(r"\bklu\b", "", line, flags=re.IGNORECASE)
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(name, deck, folder, timeout=900):
    """Run one deck in ngspice batch mode and return the figures it prints."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice did not finish in {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {folder / name}.log")
    for line in log.lower().splitlines():
        if any(text in line for text in FATAL) and "warning" not in line or "stepping failed" in line \
                or "op failed" in line:
            raise SimulationError(f"{name}: {line.strip()}")
    return figures(log)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def need(found, *names):
    """The named figures, each one finite, or an error naming the first one missing."""
    values = []
    for name in names:
        value = found.get(name.lower())
        if value is None or not math.isfinite(value):
            raise SimulationError(f"figure {name} was not printed or is not a number")
        values.append(value)
    return values if len(values) > 1 else values[0]
