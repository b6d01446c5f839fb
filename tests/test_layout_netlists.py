"""Tests of layout/column.py's reading of device sizes and of the netlists it writes for LVS."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import column  # noqa: E402


def use_cells(monkeypatch, folder):
    monkeypatch.setattr(column, "CELLS", str(folder))


def test_sizes_with_continuation(tmp_path, monkeypatch):
    (tmp_path / "x.spice").write_text(
        ".subckt other A B\nXMA A B A A sky130_fd_pr__nfet_01v8 w=9 l=9\n.ends other\n"
        ".subckt x A B VSS\n"
        "XMA A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6\n+ l=0.35 as=0.1 ad=0.1\n"
        "XQ1P B A VSS VSS sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
        "C1 A VSS {cwire*1f}\n.ends x\n")
    use_cells(monkeypatch, tmp_path)
    devs = column.read_devices("cells/x.spice", "x")
    assert set(devs) == {"XMA", "XQ1P"}           # the other subcircuit's XMA is not read
    assert devs["XMA"]["w"] == 0.6 and devs["XMA"]["l"] == 0.35
    assert devs["XMA"]["nets"] == ["A", "B", "VSS", "VSS"]
    assert devs["XMA"]["model"] == "sky130_fd_pr__nfet_01v8_lvt"
    assert devs["XQ1P"]["w"] == 1.0 and devs["XQ1P"]["l"] == 0.15


def test_missing_device_fails(tmp_path, monkeypatch):
    for name in ("bitcell", "column", "readbuf"):
        (tmp_path / f"{name}.spice").write_text(f".subckt {name} A\n.ends {name}\n")
    use_cells(monkeypatch, tmp_path)
    with pytest.raises(SystemExit):
        column.device_table()


def test_lvs_netlists_drop_wire_estimates(tmp_path):
    column.lvs_netlists(str(tmp_path))
    for name in ("bitcell", "array", "column"):
        text = (tmp_path / f"{name}.spice").read_text()
        lines = [ln for ln in text.splitlines() if ln and not ln.startswith("*")]
        assert not [ln for ln in lines if ln[0] in "Cc"], name
        assert "cwire" not in "\n".join(lines), name
    array = (tmp_path / "array.spice").read_text()
    head = next(ln for ln in array.splitlines() if ln.startswith(".subckt array")).split()
    assert "RBL" in head and "PRE_N" in head and "RWL15" in head
    for port in ("VGND", "SENSE", "Q", "QB"):
        assert port not in head
    assert "XRB " not in array and ".subckt bitcell" in array
    col = (tmp_path / "column.spice").read_text()
    assert ".subckt readbuf" in col and ".subckt bitcell" in col and "XRB " in col
    # the devices themselves are kept
    def fets(text):
        return len([ln for ln in text.splitlines() if ln[:1] == "X" and "sky130_fd_pr__" in ln])
    assert fets(col) == fets(array) + len([k for k in column.DEV if k.startswith("readbuf.")])


def test_stacks_of_the_read_buffer():
    stacks = column.readbuf_stacks()
    devices = [d for st in stacks for d in st["devs"]]
    assert sorted(devices) == sorted(k for k in column.DEV if k.startswith("readbuf."))
    for st in stacks:
        assert len(st["nets"]) == len(st["devs"]) + 1
        assert len(st["gates"]) == len(st["devs"])
    # series pairs share an inner node, which is neither a port nor a supply
    ports = set(column.subckt_ports("cells/readbuf.spice", "readbuf"))
    for st in stacks:
        assert not set(st["nets"][1:-1]) & ports
