"""The electrical table of the datasheet and the README, from a signoff run's values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

from .measure import MeasurementError

LIMITS = Path("signoff/alyribbonamp.limits.toml")
CONFIG = Path("signoff/alyribbonamp.toml")
BEGIN = "<!-- electrical table: made by make tables (python3 -m alyribbonamp.datasheet) from {source} -->"
END = "<!-- end of electrical table -->"
MODEL_ROWS = {"model_gain", "imd3"}
LOGIC_ROWS = {"sar_logic", "flow_setup", "flow_hold", "flow_violations"}


def read_values(path):
    """Each row's values by corner (a list, for mismatch samples), and the netlist that each came from."""
    values, netlists = {}, {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
                raise MeasurementError(f"{path}: not a values.csv of signoff")
            for record in reader:
                corner = record["where"].split()[0] if record["where"] else ""
                try:
                    value = float(record["value"])
                except ValueError as error:
                    raise MeasurementError(f"{path}: {record['row']} at {record['where']}: {record['value']!r}") from error
                values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
                netlists.setdefault(record["row"], set()).add(record["netlist"])
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values, netlists


def read_limits(limits=LIMITS):
    try:
        return tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {limits}: {error}") from error


def read_rows(limits=LIMITS):
    table = read_limits(limits)
    return [c["name"] for c in table["corner"]], table["spec"]


def limit_text(row):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "reported"
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def cell_text(values):
    if not values:
        return "not run"
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g} ({len(values)})"


def status_text(row, measured, corners):
    wanted = [corner for corner in corners if corner in row.get("corners", corners)]
    found = [value for corner in wanted for value in measured.get(corner, [])]
    if not found or any(corner not in measured for corner in wanted):
        return "not run"
    held = all(("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"]) for value in found)
    if row.get("stretch"):
        if "min" not in row and "max" not in row:
            return "reported"
        return "stretch, met" if held else "stretch, missed"
    return "met" if held else "missed"


def netlists_of_benches(config=CONFIG):
    """What each bench simulates: its cells, with those drawn and extracted named apart."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"cannot read {config}: {error}") from error
    library = table.get("library", {}).get("cells", [])
    drawn = {cell["name"] for cell in table.get("cell", []) if "layout" in cell}
    found = {}
    for bench in table.get("bench", []):
        cells = bench.get("cell", library if "deck" in bench else [])
        cells = [cells] if isinstance(cells, str) else list(cells)
        extracted = [cell for cell in cells if cell in drawn]
        schematic = [cell for cell in cells if cell not in drawn]
        parts = []
        if extracted:
            parts.append(", ".join(extracted) + " extracted")
        if schematic:
            parts.append(("others" if extracted else ", ".join(schematic)) + " schematic")
        found[bench["name"]] = ", ".join(parts)
    return found


def source_text(row, benches):
    name = row["name"]
    if name in MODEL_ROWS:
        return "model fitted to the extracted stage"
    if name in LOGIC_ROWS:
        return "RTL in Icarus" if name == "sar_logic" else "routed logic"
    bench = row["figure"].split(".")[0]
    if bench not in benches or not benches[bench]:
        raise MeasurementError(f"row {name}: the configuration has no bench {bench} with cells")
    return benches[bench]


def table(values_path, limits=LIMITS, config=CONFIG):
    corners, rows = read_rows(limits)
    values, _ = read_values(values_path)
    benches = netlists_of_benches(config)
    lines = [
        "| row | limit | unit | " + " | ".join(corners) + " | status | netlist |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for row in rows:
        name = row["name"]
        measured = values.get(name, {})
        cells = [cell_text(measured.get(corner, [])) if corner in row.get("corners", corners) else "" for corner in corners]
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {status_text(row, measured, corners)} | {source_text(row, benches)} |")
    return "\n".join(lines)


def replace_block(path, block, source):
    text = Path(path).read_text()
    begin = text.find("<!-- electrical table:")
    end = text.find(END)
    if begin < 0 or end < begin:
        raise MeasurementError(f"{path}: no electrical table markers")
    header = BEGIN.format(source=source)
    Path(path).write_text(text[:begin] + header + "\n" + f"Figures from {source}.\n\n" + block + "\n" + text[end:])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3:
        print("usage: python3 -m alyribbonamp.datasheet VALUES_CSV SOURCE_TEXT FILE...", file=sys.stderr)
        return 2
    values_path, source, files = argv[0], argv[1], argv[2:]
    try:
        block = table(values_path)
        for path in files:
            replace_block(path, block, source)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
