"""Runs a deck text in ngspice for the generator tests and collects its "name = number" lines."""
import re
import subprocess


def run(tmp_path, deck):
    path = tmp_path / "fake.sp"
    path.write_text(deck)
    res = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                         timeout=120, cwd=tmp_path)
    out = res.stdout + res.stderr
    figures = {}
    for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M):
        figures[m.group(1)] = float(m.group(2))
    return out, figures
