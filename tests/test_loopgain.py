import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from korbist import loopgain
from korbist.measure import MeasurementError

CASE = Path(__file__).resolve().parent / "cases" / "known_loop.sp"


def known_loop_gain(frequency):
    """The return ratio of the known loop from its element values: gm beta (Zs || Zl) / (1 + s tau)."""
    values = dict(re.findall(r"(\w+)=(\S+)", re.search(r"(?m)^\.param (.*)$", CASE.read_text())[1]))
    units = {"m": 1e-3, "u": 1e-6, "p": 1e-12, "k": 1e3, "g": 1e9}
    number = {name: float(text[:-1]) * units[text[-1]] for name, text in values.items()}
    s = 2j * np.pi * frequency
    ground = 1 / (1 / number["rb"] + s * number["cin"])
    beta = ground / (ground + 1 / (s * number["cf"]))
    load = 1 / (s * number["cl"] + 1 / (1 / (s * number["cf"]) + ground))
    source = 1 / (1 / number["ro"] + s * number["co"])
    return number["gm"] * beta * source * load / (source + load) / (1 + s * number["tau"])


@pytest.fixture(scope="module")
def known_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("known_loop")
    shutil.copy(CASE, folder)
    done = subprocess.run(["ngspice", "-b", CASE.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder


def test_double_injection_reads_the_known_loop(known_runs):
    frequency, voltage_run = loopgain.read_run(known_runs / "loop_v.txt")
    _, current_run = loopgain.read_run(known_runs / "loop_i.txt")
    expected_crossing, expected_margin = loopgain.margin(frequency, known_loop_gain(frequency))
    assert 40 < expected_margin < 60

    crossing, margin, _ = loopgain.figures(known_runs)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=0.005)

    # The voltage injection alone misses the same loop by tens of degrees
    _, voltage_only = loopgain.margin(frequency, loopgain.voltage_ratio(voltage_run))
    assert voltage_only - expected_margin > 20


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


FREQUENCY = np.logspace(0, 9, 721)


def test_margin_of_a_two_pole_loop():
    # 1e4 gain, poles at 100 Hz and 1 MHz: crossing near 786 kHz, margin 51.8 degrees
    loop = two_pole(FREQUENCY, 1e4, 100, 1e6)
    crossing, margin = loopgain.margin(FREQUENCY, loop)
    assert crossing == pytest.approx(786e3, rel=0.005)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(crossing / 100) + np.arctan(crossing / 1e6)), abs=0.05)
    assert margin == pytest.approx(51.8, abs=0.1)

    # Twice the gain crosses at 1.25 MHz and leaves 38.7 degrees
    _, doubled = loopgain.margin(FREQUENCY, 2 * loop)
    assert doubled == pytest.approx(38.7, abs=0.2)


def test_margin_signs():
    loop = two_pole(FREQUENCY, 1e4, 100, 1e6)
    assert loopgain.margin(FREQUENCY, -loop)[1] == -180

    # A dominant pole in the right half plane leads the phase by 52 degrees at the crossing, which
    # must read as a margin of -128 degrees, not +232
    s = 2j * np.pi * FREQUENCY
    unstable = 1e4 / ((1 - s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
    assert loopgain.margin(FREQUENCY, unstable)[1] == pytest.approx(-128.2, abs=0.2)


def test_double_injection_recovers_the_loop_for_any_impedance_ratio():
    loop = two_pole(FREQUENCY, 1e4, 100, 1e6)
    for ratio in (1e-3, 1.0, 30.0, 1j, -0.5j):
        forward = loop * (1 + ratio)
        voltage, current = forward + ratio, (forward + 1) / ratio
        assert np.allclose(loopgain.double_injection(voltage, current), loop, rtol=1e-9)
        assert np.allclose(loopgain.double_injection(current, voltage), loop, rtol=1e-9)


def test_garbled_runs_fail(known_runs, tmp_path):
    with pytest.raises(MeasurementError):
        loopgain.read_run(tmp_path / "missing.txt")

    rows = np.loadtxt(known_runs / "loop_v.txt")
    cases = {"columns": rows[:, :-3], "nan": np.where(rows == rows[5, 4], np.nan, rows), "order": rows[::-1],
             "axis": np.hstack([rows[:, :3], rows[:, 3:] * 1.0001])}
    for name, table in cases.items():
        np.savetxt(tmp_path / f"{name}.txt", table)
        with pytest.raises(MeasurementError):
            loopgain.read_run(tmp_path / f"{name}.txt")

    (tmp_path / "text.txt").write_text("frequency v(op)\n1 2 3\n")
    with pytest.raises(MeasurementError):
        loopgain.read_run(tmp_path / "text.txt")

    with pytest.raises(MeasurementError):
        loopgain.margin(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


def test_runs_on_other_frequencies_fail(known_runs, tmp_path):
    for run in ("v", "i"):
        rows = np.loadtxt(known_runs / f"loop_{run}.txt")
        if run == "i":
            rows = rows[:-1]
        np.savetxt(tmp_path / f"loop_{run}.txt", rows)
    with pytest.raises(MeasurementError):
        loopgain.figures(tmp_path)
