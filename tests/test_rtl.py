import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def simulate(target):
    subprocess.run(["make", "-s", f"build/rtl/{target}.vvp"], cwd=ROOT, check=True)
    return subprocess.run(["vvp", "-n", f"build/rtl/{target}.vvp"], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_encoder_bench_passes():
    done = simulate("trit_encoder_tb")
    assert done.returncode == 0, done.stdout
    match = re.search(r"(\d+) passed, (\d+) failed", done.stdout)
    assert match and int(match.group(1)) > 140 and match.group(2) == "0"


def test_encoder_reset_defines_every_output():
    done = simulate("trit_encoder_reset_tb")
    assert done.returncode == 0
    assert re.search(r"^unknown_outputs = 0$", done.stdout, re.M)
