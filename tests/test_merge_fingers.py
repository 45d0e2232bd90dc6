import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MERGE = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "fingers.spice"


def merged(tmp_path, source=CASE):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, MERGE, source, out], capture_output=True, text=True, timeout=60)
    return result, out


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def params(tokens):
    return dict(token.split("=", 1) for token in tokens[6:])


def test_parallel_fingers_become_one_device(tmp_path):
    result, out = merged(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "6 MOS fingers merged into 4 devices" in result.stdout
    nmos = [d for d in devices(out) if d[5] == "sg13_lv_nmos" and d[2] == "G"]
    assert len(nmos) == 1
    p = params(nmos[0])
    assert nmos[0][1:5] == ["A", "G", "B", "VSS"]
    assert float(p["w"]) == pytest.approx(15e-6)
    assert p["ng"] == "3"
    # Areas and perimeters summed per net: A has 1p + 1p + 1p, B has 2p + 3p + 4p
    assert float(p["ad"]) == pytest.approx(3e-12)
    assert float(p["as"]) == pytest.approx(9e-12)
    assert float(p["pd"]) == pytest.approx(15e-6)
    assert float(p["ps"]) == pytest.approx(21e-6)


def test_other_devices_and_lines_are_kept(tmp_path):
    result, out = merged(tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(out)
    assert [d for d in found if d[5] == "sg13_lv_pmos"][0][4] == "VDD"
    assert sum(1 for d in found if d[1] == d[3]) == 2, "each shorted dummy stays a device of its own"
    dummy = params([d for d in found if d[1] == d[3]][0])
    assert float(dummy["ad"]) == pytest.approx(1e-12) and float(dummy["as"]) == pytest.approx(1e-12)
    text = out.read_text()
    assert "Cw0 A B 1.5e-15" in text and ".subckt fingers A B G VDD VSS" in text and ".ends fingers" in text


def test_netlist_without_mos_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty A B\nC1 A B 1f\n.ends empty\n")
    result, _ = merged(tmp_path, empty)
    assert result.returncode != 0 and "no MOS device" in result.stderr


def test_garbled_device_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("X0 A G B VSS sg13_lv_nmos w=5q l=0.13u\n")
    result, _ = merged(tmp_path, bad)
    assert result.returncode != 0 and "not a SPICE number" in result.stderr
