#!/usr/bin/env python3
"""Electrical table of the datasheet, from a sign-off run's figures.

    python3 tools/datasheet.py --run "clean-clone run of COMMIT"
        [--table CONFIG VALUES ...] [--not-measured NAME:ROW ...] [--sheet doc/datasheet.md]
        [--root DIR]

For each configuration (by default signoff/sram.toml and signoff/column.toml, with the run's
build/signoff/NAME/spec/values.csv) it reads the rows ([[spec]], with those of included files)
and the run's values (columns row, where, value, unit, netlist; one line per row and corner or
sample), and writes one table between the two marker lines of the datasheet: each row's least,
typical (tt) and greatest value, its limit, met or missed, where the worst value was found and
what the figure was simulated from. A configuration row with no value fails unless it is named
with --not-measured; a missing file, an unknown row, a second typical value or a garbled line
fails. The same inputs give the same text.
"""
import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
BEGIN = "<!-- electrical table: written by tools/datasheet.py; edit that script, not this part -->"
END = "<!-- end of the electrical table -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
# what signoff's netlist column says the figure was simulated from
SOURCES = {"layout": "extracted layout", "schematic": "schematic", "configured": "configured netlists"}
STATISTICS = {"3sigma"}


class SheetError(Exception):
    pass


# ---- configuration rows ----

def read_rows(config, root=ROOT):
    """The [[spec]] rows of a configuration and of the files it includes, in signoff's order."""
    def load(path, seen):
        full = os.path.join(root, path)
        if full in seen:
            raise SheetError(f"{path} includes itself")
        try:
            with open(full, "rb") as f:
                data = tomllib.load(f)
        except FileNotFoundError:
            raise SheetError(f"no configuration {path}")
        except tomllib.TOMLDecodeError as error:
            raise SheetError(f"{path}: {error}")
        included = data.get("include", [])
        rows = []
        for one in [included] if isinstance(included, str) else included:
            rows += load(one, seen | {full})
        return rows + data.get("spec", [])

    rows = load(config, set())
    names = [row.get("name") for row in rows]
    if any(not isinstance(name, str) for name in names) or len(set(names)) != len(names):
        raise SheetError(f"{config}: every row needs a name of its own")
    for row in rows:
        if row.get("min") is None and row.get("max") is None:
            raise SheetError(f"{config}: row {row['name']} has no limit")
        if row.get("statistic") and row["statistic"] not in STATISTICS:
            raise SheetError(f"{config}: row {row['name']}: statistic {row['statistic']} is not read")
    return rows


def config_name(config, root=ROOT):
    with open(os.path.join(root, config), "rb") as f:
        name = tomllib.load(f).get("name")
    return name or os.path.splitext(os.path.basename(config))[0]


# ---- the run's values ----

def read_values(path, rows):
    """{row name: [(value, where, netlist)]} in the file's order; any doubt fails."""
    units = {row["name"]: row.get("unit", "") for row in rows}
    try:
        with open(path, newline="", encoding="utf-8") as f:
            lines = list(csv.reader(f))
    except FileNotFoundError:
        raise SheetError(f"no values file {path}")
    except (csv.Error, UnicodeDecodeError) as error:
        raise SheetError(f"{path}: {error}")
    if not lines or lines[0] != HEADER:
        raise SheetError(f"{path}: the first line is not {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise SheetError(f"{path} line {number}: {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, netlist = line
        if name not in units:
            raise SheetError(f"{path} line {number}: no row {name!r} in the configuration")
        try:
            value = float(text)
        except ValueError:
            raise SheetError(f"{path} line {number}: value {text!r} is not a number")
        if not math.isfinite(value):
            raise SheetError(f"{path} line {number}: value {text!r} is not finite")
        if unit != units[name]:
            raise SheetError(f"{path} line {number}: unit {unit!r}, the row's is {units[name]!r}")
        if netlist not in SOURCES:
            raise SheetError(f"{path} line {number}: netlist {netlist!r} is none of {', '.join(SOURCES)}")
        if not where.strip():
            raise SheetError(f"{path} line {number}: no corner")
        values.setdefault(name, []).append((value, where, netlist))
    return values


# ---- one row ----

def margin(row, value):
    """Distance inside the limits; negative outside."""
    bars = [(1, row.get("min")), (-1, row.get("max"))]
    return min(sign * (value - bar) for sign, bar in bars if bar is not None)


def typical(row, lines):
    """The tt value, or for a 3sigma row the mean (halfway between mean - 3 sigma and + 3 sigma)."""
    if row.get("statistic") == "3sigma":
        if len(lines) != 2 or lines[0][1] != lines[1][1]:
            raise SheetError(f"row {row['name']}: a 3sigma row needs its two values at one place")
        return (lines[0][0] + lines[1][0]) / 2, " (mean)"
    tt = [value for value, where, _ in lines if where.split()[0] == "tt" and "sample" not in where]
    if len(tt) > 1:
        raise SheetError(f"row {row['name']}: {len(tt)} typical values")
    return (tt[0], "") if tt else (None, "")


def number(value):
    return "—" if value is None else f"{value:.5g}"


def limit(row):
    words = [f"at least {row['min']:g}" if row.get("min") is not None else "",
             f"at most {row['max']:g}" if row.get("max") is not None else ""]
    return ", ".join(word for word in words if word)


def table_line(row, lines):
    cells = [row.get("about", row["name"]).replace("|", r"\|") + f" (`{row['name']}`)", limit(row)]
    stretch = " (stretch)" if row.get("stretch") else ""
    if not lines:
        return cells + ["", "", "", row.get("unit", ""), "", "not measured" + stretch, ""]
    numbers = [value for value, _, _ in lines]
    typ, note = typical(row, lines)
    worst = min(lines, key=lambda line: margin(row, line[0]))
    met = all(margin(row, value) >= 0 for value in numbers)
    sources = ", ".join(SOURCES[key] for key in SOURCES if key in {line[2] for line in lines})
    return cells + [number(min(numbers)), number(typ) + note, number(max(numbers)), row.get("unit", ""),
                    worst[1], ("met" if met else "missed") + stretch, sources]


def table(title, rows, values, not_measured):
    text = [f"**{title}**", "",
            "| Row | Limit | Least | Typical (tt) | Greatest | Unit | Worst at | Result | Simulated from |",
            "|---" * 9 + "|"]
    for row in rows:
        lines = values.get(row["name"], [])
        if not lines and row["name"] not in not_measured:
            raise SheetError(f"row {row['name']} has no value in the run and is not named as not measured")
        if lines and row["name"] in not_measured:
            raise SheetError(f"row {row['name']} is named as not measured but has values")
        text.append("| " + " | ".join(table_line(row, lines)) + " |")
    return text


def electrical_table(run, tables, not_measured=(), root=ROOT):
    """The text between the markers; tables holds (config, values file) pairs."""
    if not run.strip():
        raise SheetError("--run names no run")
    keys = set(not_measured)
    text = [BEGIN, "", f"Figures of the {run}, read from each configuration's spec/values.csv by "
            "tools/datasheet.py. Least and greatest are over the row's corners and samples; the "
            "typical value is the tt corner's, and a mean-minus-three-sigma row shows its mean. "
            "A row is met when every value of the run is within its limit.", ""]
    for config, path in tables:
        name = config_name(config, root)
        rows = read_rows(config, root)
        values = read_values(os.path.join(root, path), rows)
        own = {key.split(":", 1)[1] for key in keys if key.split(":", 1)[0] == name}
        unknown = own - {row["name"] for row in rows}
        if unknown:
            raise SheetError(f"--not-measured names rows that {config} lacks: {', '.join(sorted(unknown))}")
        keys -= {f"{name}:{row}" for row in own}
        text += table(f"{name} ({config})", rows, values, own) + [""]
    if keys:
        raise SheetError(f"--not-measured names no configuration's row: {', '.join(sorted(keys))}")
    return "\n".join(text + [END]) + "\n"


def write_sheet(sheet, body):
    """Replaces the text from the begin marker to the end marker (both kept, once each)."""
    try:
        with open(sheet, encoding="utf-8") as f:
            text = f.read()
    except FileNotFoundError:
        raise SheetError(f"no datasheet {sheet}")
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SheetError(f"{sheet} needs the two marker lines once each, in order")
    head, rest = text.split(BEGIN, 1)
    tail = rest.split(END, 1)[1]
    with open(sheet, "w", encoding="utf-8") as f:
        f.write(head + body.rstrip("\n") + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help='the run, as "clean-clone run of COMMIT"')
    parser.add_argument("--table", nargs=2, action="append", metavar=("CONFIG", "VALUES"),
                        help="a configuration and its run's values.csv (repeat)")
    parser.add_argument("--not-measured", action="append", default=[], metavar="NAME:ROW",
                        help="a row that the run did not measure (repeat)")
    parser.add_argument("--sheet", default="doc/datasheet.md")
    parser.add_argument("--root", default=ROOT, help="the project's root, where paths start")
    args = parser.parse_args(argv)
    tables = args.table or [(f"signoff/{name}.toml", f"build/signoff/{name}/spec/values.csv")
                            for name in ("sram", "column")]
    try:
        body = electrical_table(args.run, tables, args.not_measured, args.root)
        write_sheet(os.path.join(args.root, args.sheet), body)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
