"""Pseudo-resistor chain current against the voltage across it, earlier and split chain, at four corners.

Runs the pseudo_r_iv bench through `signoff sim` and draws doc/pseudo_r_iv.png from the sweeps it writes.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "pseudo_r_iv"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
PICTURE = ROOT / "doc" / "pseudo_r_iv.png"


def simulate():
    result = subprocess.run(
        ["signoff", "sim", "signoff/korbist.toml", "pseudo_r_iv", "--corner", ",".join(CORNERS),
         "-j", "2", "--out", str(OUT)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        sys.exit(f"pseudo_r_iv bench failed:\n{result.stderr}")


def sweep(corner):
    """Output-end voltage (mV) and the split and earlier chains' currents (pA) at one corner."""
    found = list((OUT / "spec" / "pseudo_r_iv").glob(f"{corner}*/pseudo_r_iv.txt"))
    if len(found) != 1:
        sys.exit(f"expected one sweep for {corner}, found {len(found)}")
    volts, split, earlier = [], [], []
    for line in found[0].read_text().split("\n"):
        words = line.split()
        if len(words) == 4:
            volts.append(float(words[0]) * 1e3)
            split.append(float(words[1]))
            earlier.append(float(words[3]))
    return volts, split, earlier


def plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=90)
    for corner in CORNERS:
        volts, split, earlier = sweep(corner)
        line, = left.plot(volts, earlier, label=corner)
        right.plot(volts, split, color=line.get_color(), label=corner)
    left.set_title("earlier chain, every gate on VPR", fontsize=9)
    right.set_title("split chain, as built", fontsize=9)
    left.set_yscale("symlog", linthresh=1)
    right.set_ylim(-3, 3)
    for axes in (left, right):
        axes.set_xlabel("output end against virtual-ground end (mV)", fontsize=8)
        axes.axvspan(-160, 160, color="grey", alpha=0.12, linewidth=0)
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)
    left.set_ylabel("chain current (pA)", fontsize=8)
    right.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PICTURE)


if __name__ == "__main__":
    simulate()
    plot()
