"""Single-fault coverage of the OTA and both choppers, scored by the test-mode frequency."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from korbist.measure import MeasurementError, coverage, detected  # noqa: E402

FAULTED_CELLS = ("korbist_ota", "korbist_chopper_in", "korbist_chopper_out")
OPEN = "10meg"
SHORT = "10"
WINDOWS = ("f_w00_khz", "f_w01_khz", "f_w10_khz", "f_w11_khz")
BAND = (0.75, 1.25)  # of the fault-free frequency, as the datasheet's pass band
KIT_OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
SPICEINIT = "".join(f"osdi {KIT_OSDI / name}\n" for name in
                    ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")) + "set num_threads=1\n"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# SUBSET
# The full list has 365 faults; one test-mode run takes 5 to 8 minutes of CPU, so the list would take
# some 30 to 50 hours. The CI run scores this fixed subset, chosen by name and not at random, one run
# per core, in one round with the fault-free reference run on 8 cores: drain opens of the NMOS and the PMOS
# half of two input TG classes (chopper phase 1 and stimulus high), and in the OTA an input-device
# open, a shorted Miller capacitor and the test-mode slowdown stuck off. The other TG classes
# (isolation, stimulus low, chopper phase 2), the output switches and every other fault are not run in
# CI; KORBIST_FAULTS=all runs the whole list.
SUBSET = (
    "korbist_chopper_in/XMA1N:open_d", "korbist_chopper_in/XMA1P:open_d",
    "korbist_chopper_in/XMSHAN:open_d", "korbist_chopper_in/XMSHAP:open_d",
    "korbist_ota/XMIP:open_d", "korbist_ota/XCCP:short", "korbist_ota/XMTS:short_ds",
)


# NETLIST
def subcircuits(text):
    """Lines of each subcircuit, by name, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    found, name = {}, None
    for line in joined:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            name = words[1]
            found[name] = [line]
        elif name:
            found[name].append(line)
            if words[:1] and words[0].lower() == ".ends":
                name = None
    return found


def faults_of(cell, lines):
    """Every single fault of the cell's devices: (name, line index, replacement lines)."""
    listed = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words[1:] if "=" not in word and not word.startswith("(")
                      and word.startswith(("sg13_", "rhigh", "rppd", "rsil", "cap_cmim", "cparasitic"))), None)
        if model is None or model == "cparasitic":
            continue
        device = words[0]
        pins = words[1:words.index(model)]
        tag = f"{cell}/{device}"
        # A switch conducts both ways, so a source open is the same fault as a drain open.
        if model.startswith("sg13_"):
            drain, gate, source = pins[0], pins[1], pins[2]
            listed.append((f"{tag}:open_d", index, opened(words, 1, device)))
            if cell == "korbist_ota":
                listed.append((f"{tag}:open_s", index, opened(words, 3, device)))
            listed.append((f"{tag}:short_ds", index, shorted(line, device, drain, source)))
            listed.append((f"{tag}:short_gd", index, shorted(line, device, gate, drain)))
            listed.append((f"{tag}:short_gs", index, shorted(line, device, gate, source)))
        else:
            listed.append((f"{tag}:open", index, opened(words, 1, device)))
            listed.append((f"{tag}:short", index, shorted(line, device, pins[0], pins[1])))
    return listed


def opened(words, position, device):
    node = words[position]
    split = f"{node}_{device}_open"
    changed = list(words)
    changed[position] = split
    return [" ".join(changed), f"RFAULT {node} {split} {OPEN}"]


def shorted(line, device, first, second):
    return [line, f"RFAULT {first} {second} {SHORT}"]


# DECKS
def deck(header, cells, bench, extra):
    """The test-mode bench on a netlist of its own, with the core and top levels from the circuits."""
    parents = []
    for name in ("korbist_core", "korbist_top"):
        text = (ROOT / "circuits" / f"{name}.spice").read_text()
        parents.append("\n".join(line for line in text.splitlines() if not line.lower().startswith(".include")))
    body = [line for line in bench.splitlines()[1:]
            if not line.lower().startswith((".include", ".param vdd"))]
    return "\n".join(["* korbist fault run", header, cells, *parents, *extra, *body, ""])


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in WINDOWS:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{folder.name}: unreadable figure in {line!r}") from None
    if done.returncode != 0 or set(figures) != set(WINDOWS):
        return None
    return {window: (value * 1e3 if value > 0 else None) for window, value in figures.items()}


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    bench = (ROOT / "benches" / "testmode.sp").read_text()
    blocks = subcircuits(netlist)

    # Faults go into the schematics of the faulted cells, also where the other benches simulate a
    # cell's layout: extraction renames the devices and splits them into fingers.
    for cell in FAULTED_CELLS:
        if cell not in blocks:
            sys.exit(f"cell {cell} is not in the netlist")
        schematic = subcircuits((ROOT / "circuits" / f"{cell}.spice").read_text())
        if cell not in schematic:
            sys.exit(f"cell {cell} has no schematic")
        placed = netlist.replace("\n".join(blocks[cell]), "\n".join(schematic[cell]))
        if placed == netlist and blocks[cell] != schematic[cell]:
            sys.exit(f"could not put the schematic of {cell} into the netlist")
        netlist = placed
    blocks = subcircuits(netlist)

    jobs = []
    for cell in FAULTED_CELLS:
        if cell not in blocks:
            sys.exit(f"cell {cell} is not in the netlist")
        for name, index, replacement in faults_of(cell, blocks[cell]):
            lines = list(blocks[cell])
            lines[index:index + 1] = replacement
            faulted = netlist.replace("\n".join(blocks[cell]), "\n".join(lines))
            if faulted == netlist:
                sys.exit(f"could not place fault {name}")
            jobs.append((name, faulted))
    if os.environ.get("KORBIST_FAULTS") != "all":
        listed = {name for name, _ in jobs}
        absent = [name for name in SUBSET if name not in listed]
        if absent:
            sys.exit(f"faults of the subset are not in the list: {absent}")
        jobs = [job for job in jobs if job[0] in SUBSET]
        print(f"scoring the fixed subset of {len(jobs)} faults; the full list has {len(listed)}")

    def simulate(job):
        name, faulted = job
        folder = work / ("reference" if name is None else "faults/" + re.sub(r"[^\w]+", "_", name))
        return name, run(folder, deck(header, faulted, bench, []))

    # REFERENCE AND FAULTS
    # The fault-free run shares the first round with the faults, and nothing is scored until it has
    # oscillated in every window. One ngspice per core that this process may use, so that a run pinned
    # to fewer cores (taskset) does not crowd them.
    cores = len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=cores) as pool:
        finished = list(pool.map(simulate, [(None, netlist)] + jobs))
    reference = finished[0][1]
    if reference is None:
        sys.exit("the fault-free run failed or printed no window figures")
    frequencies = [value for value in reference.values() if value is not None]
    if len(frequencies) != len(WINDOWS):
        sys.exit(f"the fault-free channel does not oscillate in every window: {reference}")
    nominal = min(frequencies)
    low, high = BAND[0] * nominal, BAND[1] * nominal

    results, unrun = {}, []
    for name, windows in finished[1:]:
        if windows is None:
            unrun.append(name)
            results[name] = False
            print(f"fault {name}: simulation failed, counted as missed")
            continue
        try:
            results[name] = detected(reference, windows, low, high)
        except MeasurementError as error:
            sys.exit(f"fault {name} could not be scored: {error}")
        shown = " ".join(f"{windows[w] / 1e3:.1f}" if windows[w] else "none" for w in WINDOWS)
        print(f"fault {name}: {'caught' if results[name] else 'MISSED'} ({shown} kHz)")

    missed = sorted(name for name, caught in results.items() if not caught)
    print(f"reference windows: {' '.join(f'{reference[w] / 1e3:.1f}' for w in WINDOWS)} kHz,"
          f" band {low / 1e3:.1f} to {high / 1e3:.1f} kHz")
    for name in missed:
        print(f"miss: {name}")
    print(f"faults_scored = {len(results)}")
    print(f"faults_missed = {len(missed)}")
    print(f"faults_unrun = {len(unrun)}")
    print(f"coverage_pct = {coverage(results):.1f}")


if __name__ == "__main__":
    main()
