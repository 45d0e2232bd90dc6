"""Differential loop gain by Middlebrook's double injection, from two ngspice ac runs."""
import sys
from pathlib import Path

import numpy as np

from korbist.measure import MeasurementError

# The wrdata columns after each frequency, as real and imaginary parts. OP and ON are the load sides of
# the break, OAP and OAN the OTA outputs, and VBRP and VBRN the series sources between them.
COLUMNS = ("op", "on", "oap", "oan", "vgp", "vgn", "ibrp", "ibrn")
INJECTED = 1.0  # differential current of the current run (0.5 A into OP, -0.5 A into ON)


def read_run(path):
    """Frequency and a dict of complex columns from one wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if table.shape[1] != 3 * len(COLUMNS) or table.shape[0] < 2:
        raise MeasurementError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, "
                               f"expected {3 * len(COLUMNS)} columns")
    frequency = table[:, 0]
    for k in range(1, len(COLUMNS)):
        if not np.array_equal(table[:, 3 * k], frequency):
            raise MeasurementError(f"{path}: column {COLUMNS[k]} has another frequency axis")
    if not np.all(np.isfinite(table)) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: a value is not finite or the frequencies do not rise")
    return frequency, {name: table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k, name in enumerate(COLUMNS)}


def voltage_ratio(run):
    """Tv = -vy/vx, the return over the forward voltage at the break."""
    return -(run["oap"] - run["oan"]) / (run["op"] - run["on"])


def current_ratio(run, injected=INJECTED):
    """Ti = -iy/ix. iy flows from the OTA into the break node (the negative of the source's branch
    current), and ix from the node into the load, so ix = injected + iy."""
    from_ota = -(run["ibrp"] - run["ibrn"])
    return -from_ota / (injected + from_ota)


def double_injection(tv, ti):
    """Loop gain T from Tv and Ti: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)."""
    return (tv * ti - 1) / (tv + ti + 2)


def open_loop_gain_db(run):
    """OTA gain from the virtual grounds to its outputs at the lowest frequency."""
    gain = (run["oap"][0] - run["oan"][0]) / (run["vgp"][0] - run["vgn"][0])
    return 20 * np.log10(abs(gain))


def margin(frequency, loop):
    """Unity-gain frequency and phase margin in degrees.

    The phase at the crossing is taken into (-360, 0], so a lead from a pole in the right half plane
    reads as a negative margin. A loop whose feedback is positive at the lowest frequency has no
    margin at all and reads -180.
    """
    magnitude = np.abs(loop)
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not falls.size:
        raise MeasurementError("the loop gain never falls through 1")
    k = falls[0]
    where = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing = np.exp(np.log(frequency[k]) + where * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    step = np.angle(loop[k + 1] / loop[k])
    phase = np.degrees(np.angle(loop[k]) + where * step)
    phase = -((-phase) % 360)
    if abs(np.degrees(np.angle(loop[0]))) > 90:
        return crossing, -180.0
    return crossing, 180.0 + phase


def figures(folder):
    """Unity-gain frequency, phase margin and open-loop gain from loop_v.txt and loop_i.txt."""
    frequency, voltage_run = read_run(Path(folder) / "loop_v.txt")
    frequency_i, current_run = read_run(Path(folder) / "loop_i.txt")
    if not np.array_equal(frequency, frequency_i):
        raise MeasurementError("the voltage and current runs have different frequencies")
    loop = double_injection(voltage_ratio(voltage_run), current_ratio(current_run))
    crossing, phase_margin = margin(frequency, loop)
    return crossing, phase_margin, open_loop_gain_db(voltage_run)


def main(folder):
    crossing, phase_margin, gain_db = figures(folder)
    print(f"aol_db = {gain_db:.3f}")
    print(f"ugf_khz = {crossing / 1e3:.2f}")
    print(f"pm_deg = {phase_margin:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m korbist.loopgain RUN_FOLDER")
    try:
        main(sys.argv[1])
    except MeasurementError as error:
        sys.exit(f"loopgain: {error}")
