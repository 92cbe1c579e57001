import argparse
import math
import sys

from .report import netlists_used, read_values, run_paths

CROSSINGS = ["ss_hot_cap_high", "ff_hot_low_supply", "ss_cold_high_supply", "tt_cap_high", "tt_cap_low",
             "tt_res_high", "tt_res_low"]


def crossing_table(path):
    """One finite value per row and crossing, refused if any is missing, repeated or from a mismatch sample."""
    table, units = read_values(path)
    if not table:
        raise ValueError(f"{path}: no rows")
    for name, row in table.items():
        extra = sorted(set(row) - set(CROSSINGS))
        if extra:
            raise ValueError(f"{path}: row {name} has values at {', '.join(extra)}, which is no crossing")
        for crossing in CROSSINGS:
            values = row.get(crossing, [])
            if len(values) != 1 or not math.isfinite(values[0]):
                raise ValueError(f"{path}: row {name} at {crossing} has {values or 'no value'}, expected one number")
    return {name: {crossing: row[crossing][0] for crossing in CROSSINGS} for name, row in table.items()}, units


def main():
    parser = argparse.ArgumentParser(description="The states figures at each crossing, one line per crossing")
    parser.add_argument("values", nargs="?", default="build/crossings/spec/values.csv",
                        help="the spec/values.csv of the run, or its run folder")
    arguments = parser.parse_args()
    try:
        run_folder, values = run_paths(arguments.values)
        table, units = crossing_table(values)
        netlists = netlists_used(run_folder)
    except (FileNotFoundError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
    names = list(table)
    print("| Crossing | " + " | ".join(f"{name} ({units[name][0]})" for name in names) + " |")
    print("|---|" + "---|" * len(names))
    for crossing in CROSSINGS:
        print(f"| {crossing} | " + " | ".join(f"{table[name][crossing]:.2f}" for name in names) + " |")
    print(f"\nNetlists: {netlists}")


if __name__ == "__main__":
    main()
