"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a multi-finger MOS as a device of its own: the input chopper's 20 TGs
come out as 480 devices, and a whole-channel transient then spends most of its time on them. Fingers
with the same model, length, gate and bulk, between the same two nets, are one device electrically;
this writes them as one, with the summed width, ng set to the finger count, and each net's drain and
source areas and perimeters summed to that net. Every other line (parasitic capacitors, the subcircuit
header) is copied as it is.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import re
import sys

SIZE = re.compile(r"^(-?[0-9.]+(?:e-?[0-9]+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def number(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_device(line):
    """(name, drain, gate, source, bulk, model, params) of a MOS line, or None for any other line."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0] not in "xX" or tokens[5] not in MOS:
        return None
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise ValueError(f"unexpected token {token!r} in: {line}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    return tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], params


def ends(drain, source):
    """Keys for summing areas: the nets, or the terminals of a device whose drain and source are one net."""
    return (drain, source) if drain != source else ("drain", "source")


def merge(lines):
    """The lines with each group of parallel fingers replaced by one device, in first-seen order."""
    groups = {}
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = device
        key = (model, params.get("l"), gate, bulk, frozenset((drain, source)))
        if drain == source:
            key = key + (name,)  # a shorted device stays on its own
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "w": 0.0, "n": 0,
                           "area": {}, "perim": {}, "params": params}
            out.append(key)
        group = groups[key]
        group["w"] += number(params["w"])
        group["n"] += int(params.get("ng", "1"))
        for end, area, perim in zip(ends(drain, source), ("ad", "as"), ("pd", "ps")):
            group["area"][end] = group["area"].get(end, 0.0) + number(params.get(area, "0"))
            group["perim"][end] = group["perim"].get(end, 0.0) + number(params.get(perim, "0"))
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        model, length, gate, bulk = item[0], item[1], item[2], item[3]
        drain, source = group["drain"], group["source"]
        end_d, end_s = ends(drain, source)
        extra = " ".join(f"{k}={v}" for k, v in group["params"].items()
                         if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        text.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model}"
            f" ad={group['area'][end_d]:.6g} pd={group['perim'][end_d]:.6g}"
            f" as={group['area'][end_s]:.6g} ps={group['perim'][end_s]:.6g}"
            f" w={group['w']:.6g} l={length} ng={group['n']}" + (f" {extra}" if extra else ""))
    return text


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    merged = merge(lines)
    before = sum(1 for line in lines if parse_device(line))
    after = sum(1 for line in merged if parse_device(line))
    if before == 0:
        sys.exit(f"{argv[1]}: no MOS device found")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with parallel fingers merged by layout/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"{argv[2]}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main(sys.argv)
