# ==============================================================================
# table.py    Results tables from the last sign-off runs
# ==============================================================================
"""Copy the last sign-off runs' tables into spec/, the README and the datasheet."""

import csv
import json
import pathlib
import statistics
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "signoff"

README_MARKS = ("<!-- results: written by make table -->", "<!-- end of results -->")
CHARACTERISTICS_MARKS = (".. characteristics: written by make table", ".. end of characteristics")
ROWS_RUN_MARKS = (".. rows run: written by make table", ".. end of rows run")

# configuration, file prefix in spec/, and what its netlists are
CONFIGS = (
    ("channel", "", "the extracted gm_driver and tank_core with the schematics of the other cells"),
    ("crossings", "crossings_", "the extracted gm_driver and tank_core with the schematics of the other cells"),
    ("core", "core_", "the extracted gm_driver and tank_core"),
)

# rows that are 1 when the function works, shown as a count of runs
FLAGS = {"phase_order", "division", "mismatch_division", "crossing_division"}

# conditions of each row, as the datasheet states them
CONDITIONS = {
    "phase_order": "tt, 4.8 GHz, code 2",
    "duty_low": "tt, 4.8 GHz, code 2, at VDD/2",
    "duty_high": "tt, 4.8 GHz, code 2, at VDD/2",
    "power": "tt, 4.8 GHz, code 2, bias reference included",
    "division": "four corners, both band edges of every code, from a supply ramp",
    "divider_input": "four corners, both band edges of every code",
    "third_harmonic": "four corners, both band edges of every code",
    "ringing": "ff_cold, every code, 10 ns to 12 ns after a 100 mV kick",
    "stability": "four corners, every code, 10 ns to 12 ns after a 100 mV kick",
    "mismatch_division": "ss_cold, 40 seeds, 4.8 GHz, code 2",
    "quadrature_error": "ss_cold, 40 seeds, 4.8 GHz, code 2",
    "model_amplitude": "four corners, 4.8 GHz, code 2",
    "jitter": "four corners, 10 kHz to 10 MHz, an estimate from .noise",
    "supply_ripple": "tt, 50 mVpp at 50 MHz on VDD",
    "crossing_division": "ss, 1.08 V, bcs passives, -20 C and 105 C, both band edges of every code",
    "drive_input": "four corners, both band edges of codes 0 and 3",
    "tank_ringing": "four corners, every code, 10 ns to 12 ns after a 100 mV kick",
}

# where each row's figure comes from
SOURCES = {
    "channel": "extracted core, other cells schematic",
    "crossings": "extracted core, other cells schematic",
    "core": "extracted core, divider schematic",
}
MODEL_ROWS = {"model_amplitude": "model against the extracted core", "jitter": "model, .noise estimate"}


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def read_values(path):
    """Values of each row, in file order, as (where, value, unit) tuples."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where, value and unit columns")
        for line, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{line}: value {record['value']!r} is not a number") from None
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return rows


def read_items(path):
    """Status and text of each spec item of a report."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{path} has no spec items ({error})") from None
    return {item["name"]: item for item in items}


def read_limits(path):
    with pathlib.Path(path).open("rb") as handle:
        limits = tomllib.load(handle)
    return limits.get("spec", [])


def config_specs(root, config):
    """Rows of a configuration: those of its locked limits file, if it has one, then its own."""
    folder = pathlib.Path(root) / "signoff"
    own = folder / f"{config}.toml"
    locked = folder / f"{config}.limits.toml"
    if not own.is_file() and not locked.is_file():
        raise TableError(f"signoff/{config}.toml is missing")
    return (read_limits(locked) if locked.is_file() else []) + (read_limits(own) if own.is_file() else [])


# ------------------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------------------

def corner_of(where):
    return where.split()[0]


def summarize(name, values):
    """Least, typical and greatest of one row; typical is the tt value or the median of the tt runs."""
    numbers = [value for _, value, _ in values]
    if not numbers:
        raise TableError(f"row {name} has no values")
    unit = values[0][2]
    if name in FLAGS:
        met = sum(1 for value in numbers if value >= 1)
        return {"least": "", "typical": f"{met} of {len(numbers)} runs", "greatest": "", "unit": ""}
    at_tt = [value for where, value, _ in values if corner_of(where) == "tt"]
    typical = statistics.median(at_tt) if at_tt else statistics.median(numbers)
    return {"least": f"{min(numbers):.4g}", "typical": f"{typical:.4g}",
            "greatest": f"{max(numbers):.4g}", "unit": unit}


def within(spec, values):
    numbers = [value for _, value, _ in values]
    if "min" in spec and min(numbers) < spec["min"]:
        return False
    if "max" in spec and max(numbers) > spec["max"]:
        return False
    return True


def status_of(item, stretch, spec=None, values=()):
    # stretch rows are notes in the report, so their status comes from the values
    if item is None and stretch and values:
        return "stretch, met" if within(spec, values) else "stretch, missed"
    if item is None:
        return "not run"
    passed = item.get("status") == "pass"
    if stretch:
        return "stretch, met" if passed else "stretch, missed"
    if passed:
        return "met"
    return "missed, listed in signoff/pending" if "pending" in item else "missed"


def with_netlists(body, specs, config):
    """The sign-off's markdown table with a netlist column for each row.

    The sign-off's status reads 'on the schematic' for every row of a
    configuration of kind models, including rows whose benches simulate the
    extracted gm_driver and tank_core, so that phrase is taken out of the
    status and the netlist is stated in a column of its own.  A row that
    matches no row of the limits file fails.
    """
    names = {spec.get("about", spec["name"]): spec["name"] for spec in specs}
    names.update({spec["name"]: spec["name"] for spec in specs})
    lines = body.splitlines()
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[1].startswith("|---"):
        raise TableError(f"the {config} table has no header row")
    out = [lines[0] + " Netlist |", lines[1] + "---|"]
    for line in lines[2:]:
        cells = line.strip().strip("|").split("|")
        cells = [cell.strip() for cell in cells]
        if len(cells) != 8:
            raise TableError(f"the {config} table has a row of {len(cells)} cells: {line}")
        name = names.get(cells[0])
        if name is None:
            raise TableError(f"the {config} table has a row that no limit names: {cells[0]}")
        cells[7] = cells[7].replace(" on the schematic", "")
        cells.append(MODEL_ROWS.get(name, SOURCES[config]))
        out.append("| " + " | ".join(cells) + " |")
    return "\n".join(out)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return ""


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell if cell != '' else '..'}")
    return "\n".join(lines)


def gather(build, root):
    """One entry per specification row of every configuration, in the limits files' order."""
    entries = []
    for config, _, _ in CONFIGS:
        run = build / config
        values = read_values(run / "spec" / "values.csv")
        items = read_items(run / "report.json")
        for spec in config_specs(root, config):
            name = spec["name"]
            stretch = bool(spec.get("stretch"))
            found = values.get(name, [])
            entry = {"name": name, "config": config, "spec": spec, "stretch": stretch,
                     "status": status_of(items.get(name), stretch, spec, found),
                     "source": MODEL_ROWS.get(name, SOURCES[config]),
                     "corners": sorted({corner_of(where) for where, _, _ in found}),
                     "runs": len(found)}
            entry.update(summarize(name, found) if found else
                         {"least": "", "typical": "not measured", "greatest": "", "unit": spec.get("unit", "")})
            entries.append(entry)
    return entries


def characteristics_table(entries):
    header = ["Row", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Netlist"]
    rows = [[entry["name"], CONDITIONS.get(entry["name"], ""), entry["least"], entry["typical"],
             entry["greatest"], entry["unit"], limit_text(entry["spec"]), entry["source"]]
            for entry in entries]
    return list_table(header, rows, (12, 22, 7, 9, 7, 5, 10, 16))


def rows_run_table(entries):
    header = ["Row", "Configuration", "Corners run", "Runs", "Netlist", "Status"]
    rows = [[entry["name"], f"signoff/{entry['config']}.toml", ", ".join(entry["corners"]) or "none",
             str(entry["runs"]), entry["source"], entry["status"]] for entry in entries]
    return list_table(header, rows, (14, 14, 22, 6, 20, 18))


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def replace_between(path, marks, body):
    path = pathlib.Path(path)
    text = path.read_text()
    begin, end = marks
    if begin not in text or end not in text:
        raise TableError(f"{path} has no '{begin}' and '{end}' markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(f"{head}{begin}\n\n{body}\n\n{end}{tail}")


def main(build=BUILD, root=ROOT):
    build, root = pathlib.Path(build), pathlib.Path(root)
    try:
        sections = []
        for config, prefix, netlists in CONFIGS:
            run = build / config / "spec"
            table, values = run / "table.md", run / "values.csv"
            for source in (table, values):
                if not source.is_file():
                    raise TableError(f"{source} is missing; run signoff run signoff/{config}.toml first")
            body = table.read_text().strip()
            note = f"Generated by make table (quad/table.py) from signoff run signoff/{config}.toml."
            (root / "spec").mkdir(exist_ok=True)
            (root / "spec" / f"{prefix}table.md").write_text(f"{note}\n\n{body}\n")
            (root / "spec" / f"{prefix}values.csv").write_text(values.read_text())
            specs = config_specs(root, config)
            sections.append(f"The table below is the last `signoff run signoff/{config}.toml`, on {netlists}, "
                            f"from spec/{prefix}table.md with the netlist of each row added.\n\n"
                            f"{with_netlists(body, specs, config)}\n")
        replace_between(root / "README.md", README_MARKS, "\n".join(sections).strip())

        entries = gather(build, root)
        replace_between(root / "doc" / "datasheet.rst", CHARACTERISTICS_MARKS, characteristics_table(entries))
        for document in ("datasheet.rst", "design_note.rst"):
            replace_between(root / "doc" / document, ROWS_RUN_MARKS, rows_run_table(entries))
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    print("table: wrote spec/, the README results and the datasheet and design note tables")
    return 0


if __name__ == "__main__":
    sys.exit(main())
