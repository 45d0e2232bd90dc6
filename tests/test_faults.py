import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("faults", ROOT / "benches" / "faults.py")
faults = importlib.util.module_from_spec(spec)
spec.loader.exec_module(faults)

NETLIST = """* two cells
.subckt korbist_ota VDD VSS INP OUT
XM1 OUT INP VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XR1 VDD OUT VSS rhigh w=0.5u
+ l=10u b=0
XCP OUT VSS cparasitic c=10f
.ends korbist_ota
.subckt korbist_chopper_out A B G
XS A G B VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends korbist_chopper_out
"""


def test_subcircuits_join_continuations():
    cells = faults.subcircuits(NETLIST)
    assert set(cells) == {"korbist_ota", "korbist_chopper_out"}
    assert any("l=10u b=0" in line for line in cells["korbist_ota"])


def test_fault_list_of_each_device():
    cells = faults.subcircuits(NETLIST)
    names = [name for name, _, _ in faults.faults_of("korbist_ota", cells["korbist_ota"])]
    assert names == ["korbist_ota/XM1:open_d", "korbist_ota/XM1:open_s", "korbist_ota/XM1:short_ds",
                     "korbist_ota/XM1:short_gd", "korbist_ota/XM1:short_gs", "korbist_ota/XR1:open",
                     "korbist_ota/XR1:short"]
    switch = [name for name, _, _ in faults.faults_of("korbist_chopper_out", cells["korbist_chopper_out"])]
    assert "korbist_chopper_out/XS:open_s" not in switch
    assert "korbist_chopper_out/XS:open_d" in switch


def test_open_cuts_the_named_pin_and_short_joins_two():
    cells = faults.subcircuits(NETLIST)
    listed = {name: lines for name, _, lines in faults.faults_of("korbist_ota", cells["korbist_ota"])}
    device, resistor = listed["korbist_ota/XM1:open_d"]
    assert device.split()[1] == "OUT_XM1_open" and device.split()[3] == "VSS"
    assert resistor == "RFAULT OUT OUT_XM1_open 10meg"
    device, resistor = listed["korbist_ota/XM1:open_s"]
    assert device.split()[1] == "OUT" and device.split()[3] == "VSS_XM1_open"
    assert listed["korbist_ota/XM1:short_gs"][1] == "RFAULT INP VSS 10"
    assert listed["korbist_ota/XM1:short_gd"][1] == "RFAULT INP OUT 10"


def test_figures_of_a_garbled_run_are_refused(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "f_w00_khz = 200\nf_w01_khz = 210\nf_w10_khz = oops\n"
        stderr = ""

    monkeypatch.setattr(faults.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(faults.MeasurementError):
        faults.run(tmp_path / "one", "* deck")
    Done.stdout = "f_w00_khz = 200\nf_w01_khz = 210\n"
    assert faults.run(tmp_path / "short", "* deck") is None
    Done.stdout = "f_w00_khz = 200\nf_w01_khz = 0\nf_w10_khz = 190\nf_w11_khz = 195\n"
    windows = faults.run(tmp_path / "two", "* deck")
    assert windows == {"f_w00_khz": pytest.approx(200e3), "f_w01_khz": None,
                       "f_w10_khz": pytest.approx(190e3), "f_w11_khz": pytest.approx(195e3)}


def test_every_fault_of_the_subset_is_in_the_list_of_the_circuits():
    netlist = "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in faults.FAULTED_CELLS)
    cells = faults.subcircuits(netlist)
    listed = {name for cell in faults.FAULTED_CELLS for name, _, _ in faults.faults_of(cell, cells[cell])}
    assert faults.SUBSET and set(faults.SUBSET) <= listed
    assert len(set(faults.SUBSET)) == len(faults.SUBSET)
