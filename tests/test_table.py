# ==============================================================================
# test_table.py    Results tables for the README and the datasheet
# ==============================================================================

import json

import pytest

from quad import table

LIMITS = """
[[spec]]
name   = "divider_input"
figure = "band.input_vpp"
min    = 0.8
unit   = "V"

[[spec]]
name   = "division"
figure = "band.divides"
min    = 1

[[spec]]
name    = "supply_ripple"
figure  = "ripple.edge_shift_ps"
max     = 3
unit    = "ps"
stretch = true
"""


CROSSINGS = """
[[spec]]
name   = "crossing_division"
figure = "band.serializer_divides"
min    = 1
"""


def make_build(root, values, statuses):
    for config in ("channel", "crossings", "core"):
        spec = root / "build" / config / "spec"
        spec.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"]
        lines += [f"{row},{where},{value},{unit},schematic" for row, where, value, unit in values.get(config, [])]
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
        (spec / "table.md").write_text("| Row |\n|---|\n")
        items = [{"name": name, "status": status, "text": ""} for name, status in statuses.get(config, {}).items()]
        (root / "build" / config / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
        (root / "signoff").mkdir(exist_ok=True)
        if config == "crossings":
            (root / "signoff" / "crossings.toml").write_text(CROSSINGS)
        else:
            (root / "signoff" / f"{config}.limits.toml").write_text(LIMITS if config == "channel" else "")
    (root / "doc").mkdir()
    for document in ("datasheet.rst", "design_note.rst"):
        marks = table.ROWS_RUN_MARKS
        extra = f"{table.CHARACTERISTICS_MARKS[0]}\n{table.CHARACTERISTICS_MARKS[1]}\n" if document == "datasheet.rst" else ""
        (root / "doc" / document).write_text(f"Title\n\n{extra}{marks[0]}\nstale text\n{marks[1]}\ntail\n")
    (root / "README.md").write_text(f"# x\n{table.README_MARKS[0]}\nstale text\n{table.README_MARKS[1]}\n")
    return root


AMPLITUDES = [("divider_input", "ss_hot code=3 edge=0", 1.0, "V"),
              ("divider_input", "tt code=0 edge=0", 1.5, "V"),
              ("divider_input", "tt code=3 edge=0", 1.7, "V"),
              ("divider_input", "ff_cold code=0 edge=1", 2.0, "V")]


@pytest.mark.parametrize("order", [1, -1])
def test_least_typical_greatest_in_either_order(tmp_path, order):
    root = make_build(tmp_path, {"channel": AMPLITUDES[::order]}, {"channel": {"divider_input": "pass"}})
    assert table.main(root / "build", root) == 0
    text = (root / "doc" / "datasheet.rst").read_text()
    row = text.split("* - divider_input", 1)[1].split("* -", 1)[0]
    cells = [line.strip()[2:] for line in row.splitlines() if line.strip().startswith("- ")]
    assert cells[1:5] == ["1", "1.6", "2", "V"]
    assert "stale text" not in text


def test_flags_count_runs_and_status_follows_report(tmp_path):
    values = {"channel": [("division", "tt code=0 edge=0", 1, ""), ("division", "ss_hot code=0 edge=0", 0, ""),
                          ("supply_ripple", "tt", 10.1, "ps")]}
    statuses = {"channel": {"division": "fail"}}
    root = make_build(tmp_path, values, statuses)
    assert table.main(root / "build", root) == 0
    text = (root / "doc" / "design_note.rst").read_text()
    assert "ss_hot, tt" in text
    assert "stretch, missed" in text
    assert "1 of 2 runs" in (root / "doc" / "datasheet.rst").read_text()


def test_rows_of_a_configuration_without_a_limits_file(tmp_path):
    values = {"crossings": [("crossing_division", "ss_hot_bcs code=0 edge=0", 0, ""),
                            ("crossing_division", "ss_cold_bcs code=3 edge=1", 1, "")]}
    root = make_build(tmp_path, values, {"crossings": {"crossing_division": "fail"}})
    assert table.main(root / "build", root) == 0
    text = (root / "doc" / "design_note.rst").read_text()
    row = text.split("* - crossing_division", 1)[1].split("* -", 1)[0]
    assert "signoff/crossings.toml" in row
    assert "ss_cold_bcs, ss_hot_bcs" in row
    assert "1 of 2 runs" in (root / "doc" / "datasheet.rst").read_text()


def test_configuration_without_any_file_fails(tmp_path, capsys):
    root = make_build(tmp_path, {"channel": AMPLITUDES}, {})
    (root / "signoff" / "crossings.toml").unlink()
    assert table.main(root / "build", root) == 1
    assert "crossings.toml is missing" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    root = make_build(tmp_path, {"channel": [("divider_input", "tt", "1.2.3", "V")]}, {})
    assert table.main(root / "build", root) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_report_fails(tmp_path, capsys):
    root = make_build(tmp_path, {"channel": AMPLITUDES}, {})
    (root / "build" / "core" / "report.json").unlink()
    assert table.main(root / "build", root) == 1
    assert "report.json is missing" in capsys.readouterr().err


def test_missing_markers_fail(tmp_path, capsys):
    root = make_build(tmp_path, {"channel": AMPLITUDES}, {})
    (root / "doc" / "design_note.rst").write_text("no markers\n")
    assert table.main(root / "build", root) == 1
    assert "markers" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_stretch_row_status_from_its_values(tmp_path, order):
    values = {"channel": [("supply_ripple", "tt", 2.0, "ps"), ("supply_ripple", "ff_cold", 3.5, "ps")][::order]}
    root = make_build(tmp_path, values, {})
    assert table.main(root / "build", root) == 0
    assert "stretch, missed" in (root / "doc" / "design_note.rst").read_text()


SIGNOFF_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| swing at the divider clock input | at least 0.8 | 1.0 | V | ss_hot code=3 edge=0 | 1.0 | 2.0 | met on the schematic |
| division | at least 1 | 0 |  | ss_cold | 0 | 1 | missed on the schematic |"""

SPECS = [{"name": "divider_input", "about": "swing at the divider clock input"},
         {"name": "division"}]


def test_netlist_column_replaces_the_schematic_wording():
    lines = table.with_netlists(SIGNOFF_TABLE, SPECS, "channel").splitlines()
    assert lines[0].endswith("| Status | Netlist |")
    assert lines[1] == "|---|---|---|---|---|---|---|---|---|"
    assert lines[2].endswith("| met | extracted core, other cells schematic |")
    assert lines[3].endswith("| missed | extracted core, other cells schematic |")
    core = table.with_netlists(SIGNOFF_TABLE, SPECS, "core").splitlines()
    assert core[2].endswith("| met | extracted core, divider schematic |")


@pytest.mark.parametrize("body, message", [
    (SIGNOFF_TABLE.replace("| division |", "| unknown row |"), "no limit names"),
    (SIGNOFF_TABLE.replace("| 0 |  | ss_cold |", "| 0 | ss_cold |"), "row of 7 cells"),
    ("no table here", "no header"),
])
def test_table_it_cannot_read_fails(body, message):
    with pytest.raises(table.TableError, match=message):
        table.with_netlists(body, SPECS, "channel")
