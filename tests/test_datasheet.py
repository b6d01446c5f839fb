"""Tests of tools/datasheet.py, the datasheet's electrical table from a sign-off run's values."""
import os
import shutil
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import datasheet  # noqa: E402

CASE = os.path.join(HERE, "cases", "datasheet")
RUN = "clean-clone run of 0000000"
TABLES = [("macro.toml", "macro.csv"), ("column.toml", "column.csv")]
ABSENT = ["macro:model"]


@pytest.fixture
def case(tmp_path):
    """A copy of the case: macro.toml (including limits.toml) and column.toml with their values."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def table(root, tables=TABLES, absent=ABSENT):
    return datasheet.electrical_table(RUN, tables, absent, root=str(root))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def line_of(text, name):
    [line] = [one for one in text.splitlines() if f"(`{name}`)" in one]
    return [cell.strip() for cell in line.strip("|").split(" | ")]


# ---- the known table ----

def test_known_table(case):
    with open(os.path.join(CASE, "table.md"), encoding="utf-8") as f:
        assert table(case) == f.read()


def test_row_figures(case):
    text = table(case)
    # least, typical (tt), greatest, worst at, result, source
    assert line_of(text, "swing")[2:] == ["47.5", "62.5", "98.75", "% of VDD", "fs_cold", "met", "schematic"]
    assert line_of(text, "access")[2:] == ["1216.4", "—", "1216.4", "ns", "ss_cold", "missed", "schematic"]
    assert line_of(text, "snm")[3] == "135 (mean)"
    assert line_of(text, "mismatch")[6:8] == ["fs_cold sample 2", "missed"]
    assert line_of(text, "lowv")[7:] == ["met (stretch)", "configured netlists"]
    assert line_of(text, "discharge")[7:] == ["missed", "extracted layout"]
    assert line_of(text, "model")[7] == "not measured"
    assert RUN in text


@pytest.mark.parametrize("order", [0, 1])
def test_least_greatest_and_worst_in_both_orders(case, order):
    lines = ["discharge,tt,12.5,ns,layout", "discharge,ss_cold,370.0,ns,layout"]
    if order:
        lines.reverse()
    (case / "column.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    assert line_of(table(case), "discharge")[2:8] == ["12.5", "12.5", "370", "ns", "ss_cold", "missed"]


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_a_lower_limit_in_both_orders(case, order):
    lines = ["swing,tt,45.0,% of VDD,schematic", "swing,fs_cold,39.5,% of VDD,schematic"]
    if order:
        lines.reverse()
    text = (case / "macro.csv").read_text()
    kept = [one for one in text.splitlines() if not one.startswith("swing,")]
    (case / "macro.csv").write_text("\n".join(kept + lines) + "\n")
    assert line_of(table(case), "swing")[2:8] == ["39.5", "45", "45", "% of VDD", "fs_cold", "missed"]


def test_limit_met_exactly(case):
    edit(case / "column.csv", "687.25", "350")
    assert line_of(table(case), "discharge")[7] == "met"


# ---- the datasheet ----

def test_writes_between_the_markers_and_reruns_alike(case):
    sheet = case / "sheet.md"
    body = table(case)
    datasheet.write_sheet(str(sheet), body)
    first = sheet.read_text()
    assert first.startswith("# A sheet\n\nText before the table.\n\n" + datasheet.BEGIN)
    assert first.endswith(datasheet.END + "\n\nText after the table.\n")
    assert "stale text" not in first
    datasheet.write_sheet(str(sheet), table(case))
    assert sheet.read_text() == first


@pytest.mark.parametrize("text", ["no markers\n", datasheet.END + "\n" + datasheet.BEGIN + "\n",
                                  datasheet.BEGIN + "\n" + datasheet.BEGIN + "\n" + datasheet.END + "\n"])
def test_sheet_without_its_markers_fails(case, text):
    (case / "sheet.md").write_text(text)
    with pytest.raises(datasheet.SheetError):
        datasheet.write_sheet(str(case / "sheet.md"), table(case))


def test_command_line(case, capsys):
    sheet = case / "sheet.md"
    args = ["--run", RUN, "--sheet", "sheet.md", "--not-measured", "macro:model", "--root", str(case)]
    for config, values in TABLES:
        args += ["--table", config, values]
    assert datasheet.main(args) == 0
    assert RUN in sheet.read_text()
    assert datasheet.main(args[:4] + args[6:]) == 1
    assert "model" in capsys.readouterr().err


# ---- missing or garbled inputs fail ----

def test_missing_values_file_fails(case):
    os.remove(case / "column.csv")
    with pytest.raises(datasheet.SheetError, match="no values file"):
        table(case)


def test_missing_configuration_fails(case):
    os.remove(case / "limits.toml")
    with pytest.raises(datasheet.SheetError, match="no configuration"):
        table(case)


def test_missing_row_fails(case):
    edit(case / "macro.csv", "access,ss_cold,1216.44,ns,schematic\n", "")
    with pytest.raises(datasheet.SheetError, match="access"):
        table(case)


def test_row_not_measured_unless_named(case):
    with pytest.raises(datasheet.SheetError, match="model"):
        table(case, absent=[])


@pytest.mark.parametrize("absent", [["macro:access", "macro:model"], ["macro:model", "macro:nothing"],
                                    ["macro:model", "nokit:model"]])
def test_wrong_not_measured_fails(case, absent):
    with pytest.raises(datasheet.SheetError):
        table(case, absent=absent)


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),                 # header
    ("1216.44,ns,schematic", "1216.44,ns"),                                   # a field short
    ("1216.44,ns,schematic", "1216.44,ns,schematic,x"),                       # a field more
    ("1216.44", "1216.4.4"),                                                  # not a number
    ("1216.44", "nan"),                                                       # not finite
    ("1216.44", ""),                                                          # empty value
    ("access,ss_cold,1216.44,ns", "acess,ss_cold,1216.44,ns"),                # unknown row
    ("access,ss_cold,1216.44,ns", "access,ss_cold,1216.44,us"),               # wrong unit
    ("access,ss_cold,1216.44,ns,schematic", "access,ss_cold,1216.44,ns,gds"),  # unknown source
    ("access,ss_cold,", "access,,"),                                          # no corner
    ("lowv,tt vdd=0.45", "lowv,tt vdd=0.45,1.0,ns,configured\nlowv,tt"),      # two typical values
    ('190.0,mV,schematic\n', '190.0,mV,schematic\nsnm,"tt temp=70",1.0,mV,schematic\n'),  # 3sigma
])
def test_garbled_values_fail(case, old, new):
    edit(case / "macro.csv", old, new)
    with pytest.raises(datasheet.SheetError):
        table(case)


def test_garbled_configuration_fails(case):
    edit(case / "limits.toml", 'max = 1000', 'max = ')
    with pytest.raises(datasheet.SheetError):
        table(case)


def test_unread_statistic_fails(case):
    edit(case / "limits.toml", 'statistic = "3sigma"', 'statistic = "sigma"')
    with pytest.raises(datasheet.SheetError, match="statistic"):
        table(case)


def test_empty_run_name_fails(case):
    with pytest.raises(datasheet.SheetError):
        datasheet.electrical_table(" ", TABLES, ABSENT, root=str(case))
