import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "cases" / "make_cases.py"

# The rules need the klayout module, which the kit's Python has and the venv does not. A missing
# interpreter or module fails these tests.
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "python3")


def run(*args):
    return subprocess.run([KLAYOUT_PYTHON, *map(str, args)], capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    made = run(CASES, folder)
    assert made.returncode == 0, made.stderr
    return folder


def test_interpreter_has_klayout():
    found = run("-c", "import klayout.db")
    assert found.returncode == 0, f"{KLAYOUT_PYTHON} can't import klayout: {found.stderr}"


def test_clean_case_passes(cases):
    result = run(RULES, cases / "clean.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "LU.b: worst N+ to substrate tie 10.0" in result.stdout
    assert "M1.e (Metal1" in result.stdout and "worst 0.250 um" in result.stdout
    assert "M2.f (Metal2" in result.stdout and "worst 0.600 um" in result.stdout
    assert "VIOLATION" not in result.stdout


@pytest.mark.parametrize("case, rule", [
    ("far_tie", "LU.b"),
    ("uncontacted_tie", "LU.b"),
    ("metal1_wide", "M1.e"),
    ("metal3_wide", "M3.e"),
    ("metal4_very_wide", "M4.f"),
    ("topmetal2_wide", "TM2.bR"),
])
def test_broken_case_fails(cases, case, rule):
    result = run(RULES, cases / f"{case}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    flagged = [line.split(":")[0].split(" ")[0] for line in result.stdout.splitlines() if "VIOLATION" in line]
    assert flagged == [rule], result.stdout


def test_far_tie_reports_distance(cases):
    result = run(RULES, cases / "far_tie.gds")
    worst = float(result.stdout.split("tie ")[1].split(" um")[0])
    assert 31.5 < worst < 32.5


@pytest.mark.parametrize("name", ["missing.gds", "garbled.gds"])
def test_unreadable_input_fails(cases, name):
    result = run(RULES, cases / name)
    assert result.returncode == 2
    assert "error:" in result.stderr


def test_no_argument_fails():
    assert run(RULES).returncode == 2
