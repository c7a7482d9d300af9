import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOY = ROOT / "tests" / "cases" / "slots_toy.sp"


def run_toy(folder, control, *edits, toy=TOY):
    """Runs a stand-in deck with the project's scripts; returns exit code, figures, output."""
    deck = toy.read_text().replace("@RUN@", control)
    for old, new in edits:
        assert old in deck
        deck = deck.replace(old, new)
    (folder / "toy.sp").write_text(deck)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done.returncode, figures, done.stdout + done.stderr
