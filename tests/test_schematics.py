import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATED = ["comparator", "sample_net", "phase_gen", "trim_bias"]


@pytest.mark.parametrize("cell", GENERATED)
def test_committed_schematic_is_what_its_generator_writes(cell, tmp_path):
    target = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "gen" / f"{cell}.py"), str(target)],
                   check=True, env={"PYTHONDONTWRITEBYTECODE": "1"})
    assert target.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
