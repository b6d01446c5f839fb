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


# ---- the bitcell's plan ------------------------------------------------------------------------
def cells_with_read_stack(tmp_path, monkeypatch, w, l, order=None):
    """A copy of the cells with the read stack at w/l (and, if given, other nets for it)."""
    for f in os.listdir(os.path.join(column.ROOT, "cells")):
        if f.endswith(".spice"):
            (tmp_path / f).write_text(open(os.path.join(column.ROOT, "cells", f)).read())
    text = (tmp_path / "bitcell.spice").read_text().splitlines()
    for i, ln in enumerate(text):
        words = ln.split()
        if words and words[0] in ("XMR1", "XMR2", "XMR3"):
            if order:
                words[1:4] = order[words[0]]
            words = [f"w={w}" if x.startswith("w=") else f"l={l}" if x.startswith("l=") else x
                     for x in words]
            text[i] = " ".join(words)
    (tmp_path / "bitcell.spice").write_text("\n".join(text) + "\n")
    use_cells(monkeypatch, tmp_path)
    monkeypatch.setattr(column, "DEV", column.device_table())


def test_pitch_follows_the_read_stack_length(tmp_path, monkeypatch):
    heights = {}
    for l in (0.35, 0.5, 0.7, 0.8, 0.9):
        cells_with_read_stack(tmp_path, monkeypatch, 2, l)
        heights[l] = column.bitcell_plan()["h"]
    # long devices: the read column sets the pitch, three gate lengths of it
    assert heights[0.8] == pytest.approx(3.715)
    assert heights[0.9] - heights[0.8] == pytest.approx(0.3)
    # short ones fit beside the latch, which then sets it
    assert heights[0.35] == heights[0.5] == heights[0.7] < heights[0.8]


def test_width_follows_the_read_stack_width(tmp_path, monkeypatch):
    plans = {}
    for w in (1.2, 2, 3):
        cells_with_read_stack(tmp_path, monkeypatch, w, 0.5)
        plans[w] = column.bitcell_plan()
    assert plans[3]["right"] - plans[2]["right"] == pytest.approx(1.0)
    assert plans[2]["right"] - plans[1.2]["right"] == pytest.approx(0.8)
    for w, p in plans.items():
        assert p["xr"] - p["xl"] == pytest.approx(w)
        assert p["rbl"] == pytest.approx((p["xl"] + p["xr"]) / 2)
        assert p["h"] == plans[2]["h"]


def test_read_diffusion_drawn_at_the_netlist_width(tmp_path, monkeypatch):
    cells_with_read_stack(tmp_path, monkeypatch, 3, 0.5)
    lib = column.gdstk.Library()
    cell, p = column.make_bitcell(lib)
    spans = [poly.bounding_box() for poly in cell.polygons
             if (poly.layer, poly.datatype) == column.L_DIFF]
    # the read column's diffusion runs from the n-row's bottom across the VDD edge
    read = [((x0, y0), (x1, y1)) for (x0, y0), (x1, y1) in spans if y1 > p["h"]]
    assert len(read) == 1
    (x0, y0), (x1, y1) = read[0]
    assert x1 - x0 == pytest.approx(3)
    assert y0 == pytest.approx(p["yn"]) and y1 == pytest.approx(p["h"] + 0.145)


def test_former_stack_order_is_refused(tmp_path, monkeypatch):
    # RBL-MR1-a-MR2(q)-b-MR3-VSS, the order the cell had before
    former = {"XMR1": ["RBL", "RWL", "a"], "XMR2": ["a", "q", "b"], "XMR3": ["b", "RWL", "VSS"]}
    cells_with_read_stack(tmp_path, monkeypatch, 2, 0.5, order=former)
    with pytest.raises(SystemExit):
        column.bitcell_plan()


def test_unequal_access_devices_are_refused(tmp_path, monkeypatch):
    cells_with_read_stack(tmp_path, monkeypatch, 2, 0.5)
    text = (tmp_path / "bitcell.spice").read_text()
    text = "\n".join(ln.replace("w=0.84", "w=1") if ln.startswith("XMAQB ") else ln
                     for ln in text.splitlines())
    (tmp_path / "bitcell.spice").write_text(text + "\n")
    monkeypatch.setattr(column, "DEV", column.device_table())
    with pytest.raises(SystemExit):
        column.bitcell_plan()


def test_contact_row():
    xs = column.contact_row(column.gdstk.Cell("t"), 0.145, 1.855, 0.5)
    assert len(xs) == 6
    assert all(b - a == pytest.approx(0.34) for a, b in zip(xs, xs[1:]))
    assert xs[0] >= 0.145 - 1e-9 and xs[-1] <= 1.855 + 1e-9
    assert column.contact_row(column.gdstk.Cell("t"), 1.0, 1.2, 0.5) == [1.1]


def test_merged_boxes():
    a, b, c = (0, 0, 1, 1), (1.2, 0, 2, 1), (2.4, 0, 3, 1)
    # 0.2 apart: joined; 0.4 apart: kept apart, in either order
    for boxes in ([a, b, c], [c, b, a]):
        merged = sorted(column.merged_boxes(boxes, 0.27))
        assert merged == [(0, 0, 2, 1), c]
