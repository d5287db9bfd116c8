"""The results table of the README and the datasheet, from the values of a whole sign-off run.

python3 -m measure.results_table build/signoff/ascycle prints one line a row: the worst figure at each
corner (over every mismatch sample), against the row's limit.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt_27C_1v20", "ss_0C_1v08", "ff_85C_1v32"]


def rows():
    """Every [[spec]] row of the converter's configuration, locked and own, in file order."""
    found = []
    for path in ("signoff/ascycle.limits.toml", "signoff/ascycle.toml"):
        found += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return found


def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def worst_by_corner(values, row):
    """The worst value at each corner: the largest against a max, the smallest against a lone min."""
    pick = min if "min" in row else max
    worst = {}
    for where, value in values:
        corner = where.split(" sample")[0]
        worst[corner] = value if corner not in worst else pick(worst[corner], value)
    return worst


def met(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def table(run):
    values = {}
    with open(Path(run) / "spec" / "values.csv") as handle:
        for entry in csv.DictReader(handle):
            if entry["value"]:
                values.setdefault(entry["row"], []).append((entry["where"], float(entry["value"])))
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Status |", "|---|---|---|---|---|---|"]
    for row in rows():
        worst = worst_by_corner(values.get(row["name"], []), row)
        cells = [f"{worst[corner]:.4g}" if corner in worst else "" for corner in CORNERS]
        missed = [corner for corner in CORNERS if corner in worst and not met(row, worst[corner])]
        if not worst:
            status = "no value"
        elif missed:
            status = "missed at " + ", ".join(missed)
        else:
            status = "met"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", type=Path, help="a signoff output folder, such as build/signoff/ascycle")
    args = parser.parse_args(argv)
    try:
        print(table(args.run))
    except (OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
