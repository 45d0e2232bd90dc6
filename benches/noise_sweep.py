"""Input-pair gate area against noise at 5 kHz, from the noise bench at three corners.

Each area runs in a copy of the project under build/noise_sweep/ (circuits, benches, configuration and
the drawn choppers), whose OTA has the pair resized (fixed length, fingers of 10 um), through
`signoff sim`. Writes runs/noise_sweep.txt and doc/noise_area.png.
"""
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "noise_sweep"
CORNERS = ["ss_cold", "tt", "ff_hot"]
LENGTH_UM = 8
WIDTHS_UM = [50, 100, 150, 200, 300, 400]
PAIR = re.compile(r"^(XMI[PN] \S+ \S+ TAIL TAIL sg13_lv_pmos) w=\S+ l=\S+ ng=\S+", re.M)
FIGURE = re.compile(r"^noise \S+: (.*)$", re.M)
Q = 1.602e-19
F_NOISE = 5e3
C_VG = 33.5e-12  # Cin + Cf; leaving out the gate capacitance overstates the sinks' term


def resized_copy(width_um):
    target = WORK / f"w{width_um}"
    if target.exists():
        shutil.rmtree(target)
    for folder in ("circuits", "benches", "signoff", "build/layout", "build/merged"):
        shutil.copytree(ROOT / folder, target / folder)
    ota = target / "circuits" / "korbist_ota.spice"
    text, count = PAIR.subn(
        lambda m: f"{m.group(1)} w={width_um}u l={LENGTH_UM}u ng={max(1, width_um // 10)}", ota.read_text())
    if count != 2:
        raise RuntimeError(f"input pair not found in {ota}")
    ota.write_text(text)
    return target


def run(width_um, corner, project):
    result = subprocess.run(
        ["signoff", "sim", "signoff/korbist.toml", "noise", "--corner", corner, "--out", f"build/sim_{corner}"],
        cwd=project, capture_output=True, text=True)
    match = FIGURE.search(result.stdout)
    if result.returncode != 0 or not match:
        raise RuntimeError(f"noise bench failed for w={width_um}u at {corner}:\n{result.stdout}{result.stderr}")
    values = dict(item.split("=") for item in match.group(1).split(", "))
    if "vn_nv" not in values or "reset_cm_pa" not in values:
        raise RuntimeError(f"noise bench printed no vn_nv at w={width_um}u, {corner}: {match.group(0)}")
    gate_pa = float(values["reset_cm_pa"])
    sinks_nv = math.sqrt(2 * 2 * Q * abs(gate_pa) * 1e-12) / (2 * math.pi * F_NOISE * C_VG) * 1e9
    return width_um, corner, float(values["vn_nv"]), gate_pa, sinks_nv


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner in CORNERS:
        points = sorted((w * LENGTH_UM, vn) for w, c, vn, _, _ in rows if c == corner)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=corner)
    axes.axhline(80, color="grey", linestyle="--", linewidth=1)
    axes.set_xscale("log")
    axes.set_xlabel("gate area per input device (um2)")
    axes.set_ylabel("input noise at 5 kHz (nV/rtHz)")
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    projects = {w: resized_copy(w) for w in WIDTHS_UM}
    jobs = [(w, c, projects[w]) for w in WIDTHS_UM for c in CORNERS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        rows = list(pool.map(lambda job: run(*job), jobs))

    lines = [
        "# Written by make noise_sweep (benches/noise_sweep.py): noise bench, schematic, input pair at",
        f"# l={LENGTH_UM}u, fingers of 10 um. sinks_nv is the sinks' shot noise at the gate current,",
        "# which the noise bench's reset-state operating point leaves out (upper bound, Cin + Cf only).",
        "# width_um  area_um2  corner    vn_nv   gate_pa  sinks_nv",
    ]
    for w, c, vn, gate, sinks in sorted(rows, key=lambda r: (r[0], CORNERS.index(r[1]))):
        lines.append(f"{w:9d} {w * LENGTH_UM:9d}  {c:8s} {vn:7.1f} {gate:9.1f} {sinks:9.1f}")
    (ROOT / "runs").mkdir(exist_ok=True)
    (ROOT / "runs" / "noise_sweep.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    plot(rows, ROOT / "doc" / "noise_area.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
