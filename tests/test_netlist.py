import os
import shutil

import pytest

from tehvrow import netlist as netlist_module
from tehvrow.netlist import NetlistError, check, netlist, number, read_subckt, subckt_ports
from tehvrow.xschem import XschemError

INVERTER = """** sch_path: cells/tehvrow_inv_x1/tehvrow_inv_x1.sch
.subckt tehvrow_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MMP Y A VDD VDD sg13_hv_pmos w=2.19u l=0.45u ng=1 m=1
MMN Y A VSS VSS sg13_hv_nmos w=0.73u l=0.45u ng=1 m=1
.ends
"""


@pytest.fixture
def home(tmp_path, monkeypatch):
    folder = tmp_path / "home"
    folder.mkdir()
    monkeypatch.setenv("HOME", str(folder))
    return folder


def fake_xschem(folder, monkeypatch, script):
    """Puts a stand-in xschem ahead of the real one on PATH."""
    folder.mkdir()
    tool = folder / "xschem"
    tool.write_text("#!/bin/sh\n" + script + "\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")


def test_inverter(home, tmp_path):
    assert not (home / ".xschem").exists()
    text = netlist("tehvrow_inv_x1", tmp_path / "out").read_text()
    assert (home / ".xschem").is_dir()
    assert subckt_ports(text, "tehvrow_inv_x1") == ["A", "Y", "VDD", "VSS"]

    devices = {fields[5]: fields for fields in map(str.split, text.splitlines()) if fields[0].startswith("M")}
    assert len(devices) == 2
    assert devices["sg13_hv_pmos"][1:5] == ["Y", "A", "VDD", "VDD"]
    assert devices["sg13_hv_nmos"][1:5] == ["Y", "A", "VSS", "VSS"]
    assert "w=2.19u" in devices["sg13_hv_pmos"]
    assert "w=0.73u" in devices["sg13_hv_nmos"]


# subckt_ports and check
def test_ports():
    assert subckt_ports(INVERTER, "tehvrow_inv_x1") == ["A", "Y", "VDD", "VSS"]


@pytest.mark.parametrize("text, message", [
    (INVERTER.replace(".subckt", "**.subckt").replace(".ends", "**.ends"), "no .subckt tehvrow_inv_x1"),
    (INVERTER.replace(".ends\n", ""), "has no .ends"),
    (INVERTER.replace("tehvrow_inv_x1 A", "tehvrow_inv_x10 A"), "no .subckt tehvrow_inv_x1"),
], ids=["commented out", "no ends", "longer name"])
def test_bad_subckt(text, message):
    with pytest.raises(NetlistError, match=message):
        subckt_ports(text, "tehvrow_inv_x1")


def test_check(tmp_path):
    path = tmp_path / "tehvrow_inv_x1.spice"
    path.write_text(INVERTER)
    assert check(path, "tehvrow_inv_x1", ["A", "Y", "VDD", "VSS"]) == ["A", "Y", "VDD", "VSS"]
    with pytest.raises(NetlistError, match="ports A Y VDD VSS differ from the symbol's A Y VSS VDD"):
        check(path, "tehvrow_inv_x1", ["A", "Y", "VSS", "VDD"])


def test_check_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="xschem wrote no netlist"):
        check(tmp_path / "tehvrow_inv_x1.spice", "tehvrow_inv_x1", ["A", "Y", "VDD", "VSS"])


# read_subckt and number
EXTRACTED = """* extracted
.subckt tehvrow_inv_x1 A Y VDD VSS
X0 Y__1 A VDD VDD sg13_hv_pmos ad=0.4161p
+ w=2.19u l=0.45u
X1 Y A VSS VSS sg13_hv_nmos w=0.73u l=0.45u
R0 Y Y__1 12.5
C0 Y 0 1.5e-16
.ends tehvrow_inv_x1
X9 outside the cell
"""


def test_read_subckt():
    ports, elements = read_subckt(EXTRACTED, "tehvrow_inv_x1")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert [(element.name, element.kind) for element in elements] == [
        ("X0", "device"), ("X1", "device"), ("R0", "resistor"), ("C0", "capacitor")]
    assert elements[0].nodes == ("Y__1", "A", "VDD", "VDD") and elements[0].model == "sg13_hv_pmos"
    assert elements[0].parameter("W") == "2.19u" and elements[0].line == 3
    assert elements[2].value == 12.5 and elements[3].value == pytest.approx(1.5e-16)


@pytest.mark.parametrize("text, value", [("2.19u", 2.19e-6), ("0.4161p", 0.4161e-12), ("1.5e-16", 1.5e-16),
                                         ("3meg", 3e6), ("12k", 12e3), ("5m", 5e-3), ("-2", -2.0), ("10fF", 1e-14)])
def test_number(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("old, new, message", [
    ("R0 Y Y__1 12.5", "R0 Y Y__1 ohm", "'ohm' is not a number"),
    ("R0 Y Y__1 12.5", "L0 Y Y__1 1n", "L0 is no device, resistor or capacitor"),
    ("R0 Y Y__1 12.5", "R0 Y 12.5", "R0 needs two nodes and a value"),
    ("X1 Y A VSS VSS", "X1 Y A VSS", "a device needs four nodes and a model"),
    ("ad=0.4161p", "ad=", "'ad=' is not a key=value pair"),
    ("C0 Y 0", ".param x=1\nC0 Y 0", ".param inside .subckt tehvrow_inv_x1"),
    ("C0 Y 0", "R0 Y 0", "names r0 twice"),
    ("* extracted\n", "+ w=1u\n", "line 1 continues no line"),
], ids=["value", "inductor", "short", "three nodes", "empty", "param", "twice", "continuation"])
def test_read_subckt_garbled(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(NetlistError, match=message):
        read_subckt(EXTRACTED.replace(old, new, 1), "tehvrow_inv_x1")


# set-up faults
def test_missing_schematic(home, tmp_path):
    with pytest.raises(NetlistError, match="no schematic"):
        netlist("absent_x1", tmp_path / "out", cells_dir=tmp_path)


def test_pdk_root_unset(home, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NetlistError, match=r"PDK_ROOT is not set; xschem needs \$PDK_ROOT/ihp-sg13g2"):
        netlist("tehvrow_inv_x1", tmp_path / "out")


def test_pdk_root_without_kit(home, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NetlistError, match="no xschemrc of ihp-sg13g2"):
        netlist("tehvrow_inv_x1", tmp_path / "out")


def test_xschem_not_on_path(home, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(NetlistError, match="xschem is not on PATH"):
        netlist("tehvrow_inv_x1", tmp_path / "out")


def test_xschem_fails(home, tmp_path, monkeypatch):
    fake_xschem(tmp_path / "bin", monkeypatch, "echo 'symbol not found' >&2; exit 3")
    with pytest.raises(NetlistError, match=r"xschem failed on tehvrow_inv_x1 \(exit 3\): symbol not found"):
        netlist("tehvrow_inv_x1", tmp_path / "out")


def test_stale_netlist_is_not_taken(home, tmp_path, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    (out / "tehvrow_inv_x1.spice").write_text(INVERTER)
    fake_xschem(tmp_path / "bin", monkeypatch, "exit 0")
    with pytest.raises(NetlistError, match="xschem wrote no netlist"):
        netlist("tehvrow_inv_x1", out)


def test_missing_symbol(home, root, tmp_path, monkeypatch):
    folder = tmp_path / "cells" / "tehvrow_inv_x1"
    folder.mkdir(parents=True)
    shutil.copy(root / "cells" / "tehvrow_inv_x1" / "tehvrow_inv_x1.sch", folder)
    fake_xschem(tmp_path / "bin", monkeypatch, "exit 0")
    with pytest.raises(XschemError, match="cannot read the symbol .*tehvrow_inv_x1.sym"):
        netlist("tehvrow_inv_x1", tmp_path / "out", cells_dir=tmp_path / "cells")


def test_command_line_missing_cell(home, tmp_path, capsys):
    assert netlist_module.main(["--out", str(tmp_path / "out"), "absent_x1"]) == 1
    assert "netlist: no schematic" in capsys.readouterr().err
