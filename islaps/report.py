import argparse
import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_cold_cap_low"]


def read_rows(path):
    """Every line of a signoff values.csv as (row, where, value, unit, netlist), refused unless each value is a finite number."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file; run signoff first")
    lines = []
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: header is {reader.fieldnames}, expected row,where,value,unit,netlist")
        for row in reader:
            if None in row or None in row.values():
                raise ValueError(f"{path}:{reader.line_num}: expected {len(reader.fieldnames)} fields")
            try:
                value = float(row["value"])
            except ValueError:
                raise ValueError(f"{path}:{reader.line_num}: value {row['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{reader.line_num}: value {row['value']} is not finite")
            lines.append((row["row"], row["where"], value, row["unit"], row["netlist"]))
    return lines


def read_values(path):
    """Row -> corner -> values, with the mismatch samples of a corner in a column of their own."""
    table = defaultdict(dict)
    units = {}
    for name, where, value, unit, netlist in read_rows(path):
        corner, _, variant = where.partition(" ")
        column = corner if not variant.startswith("sample") else f"{corner} samples"
        table[name].setdefault(column, []).append(value)
        units[name] = (unit, netlist)
    return table, units


def run_paths(path):
    """The run folder and its values.csv, from either of them."""
    path = Path(path)
    if path.suffix == ".csv":
        return path.parent.parent, path
    return path, path / "spec" / "values.csv"


def netlists_used(run_folder):
    """What a run simulated, from its netlists folder: extracted cells, schematics and the kit's cells."""
    folder = Path(run_folder) / "netlists"
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such folder; signoff writes there the netlist of each cell it simulated")
    kit = sorted(path.stem for path in (folder / "kit").glob("*.spice"))
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        name = path.name.removesuffix(".spice")
        if name.endswith(".schematic"):
            name = name.removesuffix(".schematic")
            if name not in kit:
                schematic.append(name)
            continue
        with path.open(errors="replace") as handle:
            first = handle.readline().strip()
        if "extracted" not in first.lower():
            raise ValueError(f"{path}: first line {first!r} does not say extracted, "
                             "and the name does not say schematic")
        extracted.append(name)
    if not extracted and not schematic:
        raise ValueError(f"{folder}: no cell netlists")

    groups = [("extracted", extracted), ("schematic", schematic), ("kit cells", kit)]
    return ", ".join(f"{label} {' '.join(names)}" for label, names in groups if names)


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def main():
    parser = argparse.ArgumentParser(description="Every row of a sign-off run, one column per corner")
    parser.add_argument("run", nargs="?", default="build/signoff/islaps",
                        help="run folder, or the spec/values.csv of one")
    arguments = parser.parse_args()

    # The netlists are read from the run folder, as signoff's own column says schematic for every row of a models run.
    try:
        run_folder, values = run_paths(arguments.run)
        table, units = read_values(values)
        netlists = netlists_used(run_folder)
    except (FileNotFoundError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")

    columns = CORNERS + sorted({column for row in table.values() for column in row} - set(CORNERS))
    print("| Row | Unit | Netlists | " + " | ".join(columns) + " |")
    print("|---|---|---|" + "---|" * len(columns))
    for name, row in table.items():
        unit, _ = units[name]
        print(f"| {name} | {unit} | {netlists} | " + " | ".join(cell(row.get(column, [])) for column in columns) + " |")


if __name__ == "__main__":
    main()
