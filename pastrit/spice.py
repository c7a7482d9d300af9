"""Runs ngspice decks for the command benches and reads what they print."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SimulationError(RuntimeError):
    pass


def signoff_files():
    """Header and cell netlist that signoff hands to a command bench, and its run folder."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SimulationError(f"missing {path}")
    return header, netlist, pathlib.Path(folder)


def run(folder, name, deck, timeout=3600):
    """Runs one deck in its own folder; returns the figures it echoed and its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        "set ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {folder / name}.log")
    for line in (done.stdout + done.stderr).splitlines():
        if line.startswith("Error") or "fatal error" in line:
            raise SimulationError(f"{name}: {line.strip()}")
    return parse_figures(done.stdout), done.stdout


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def require(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"no figure for {', '.join(missing)}")
    return [figures[name] for name in names]


def read_columns(path, count):
    """Columns of a wrdata file: time and value pairs, one pair a vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise SimulationError(f"{path}:{number}: expected {2 * count} columns")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SimulationError(f"{path}:{number}: not a number") from None
    if not rows:
        raise SimulationError(f"{path}: no data")
    time = [row[0] for row in rows]
    return time, [[row[2 * index + 1] for row in rows] for index in range(count)]
