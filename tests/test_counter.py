import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Counts are f_osc x 1024 / f_clk, give or take one edge at each end of the window.
EXPECTED = {
    "good_10mhz": (20, 21, 1),
    "good_1mhz": (204, 205, 1),
    "fast_800khz_1mhz": (819, 820, 0),
    "fast_1200khz_1mhz": (1228, 1229, 0),
    "dead_10mhz": (0, 0, 0),
    "saturates": (4095, 4095, 0),
    "good_20mhz": (10, 11, 1),
}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    binary = tmp_path_factory.mktemp("counter") / "counter_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/korbist_counter.sv"),
                    str(ROOT / "tests/rtl/counter_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True, timeout=300)
    found = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"case (\w+) count (\S+) pass (\S+) done (\S+)", line.strip())
        if match:
            found[match[1]] = match.groups()[1:]
    return found


@pytest.mark.parametrize("name", EXPECTED)
def test_window_count(cases, name):
    low, high, passed = EXPECTED[name]
    count, verdict, done = cases[name]
    assert done == "1"
    assert low <= int(count) <= high
    assert verdict == str(passed)


def test_reset_clears_every_output(cases):
    count, verdict, done = cases["reset"]
    assert count == "0" * 12 and verdict == "0" and done == "0"
