"""SPICE names are case-blind: an inner net spelt like a port in other case is the port itself.

Twice a net meant to be apart from a port was joined to it (the core's latched data d0 with its
input D0, and the timing block's detected pref with its input PREF). This test reads every
subcircuit in cells/ and benches/ and fails where an inner net differs from a port only in case.
"""
import glob
import os

ROOT = os.path.join(os.path.dirname(__file__), "..")


def statements(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def case_clashes(text):
    """(subckt, element, net, port) for each inner net equal to a port but for case."""
    found = []
    ports = None
    name = None
    for st in statements(text):
        tok = st.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            name = tok[1]
            ports = [p for p in tok[2:] if "=" not in p]
            continue
        if head == ".ends":
            ports = None
            continue
        if ports is None or head.startswith("."):
            continue
        kind = tok[0][0].upper()
        if kind == "X":
            nets = [x for x in tok[1:-1] if "=" not in x]
        elif kind in "CRLV":
            nets = tok[1:3]
        else:
            continue
        for net in nets:
            for port in ports:
                if net.lower() == port.lower() and net != port:
                    found.append((name, tok[0], net, port))
    return found


def test_detects_a_clash():
    bad = ".subckt blk D Q VDD VSS\nXA d D VDD VSS inv\nXB Q d VDD VSS inv\n.ends blk\n"
    assert case_clashes(bad) == [("blk", "XA", "d", "D"), ("blk", "XB", "d", "D")]
    good = ".subckt blk D Q VDD VSS\nXA dl D VDD VSS inv\nXB Q dl VDD VSS inv\n.ends blk\n"
    assert case_clashes(good) == []


def test_cells_and_benches_have_no_clash():
    files = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")) +
                   glob.glob(os.path.join(ROOT, "benches", "*.sp")))
    assert files, "no cells found"
    clashes = []
    for f in files:
        with open(f) as fh:
            clashes += [(os.path.basename(f),) + c for c in case_clashes(fh.read())]
    assert clashes == []
