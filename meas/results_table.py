"""Markdown table of every row at every corner, from a sign-off run's values.csv.

The last column is the netlist that signoff names for the row's runs: "layout"
where every cell of the bench is extracted, "schematic" where any is not.
"""

import csv
import sys
import tomllib
from collections import OrderedDict

CORNERS = ["tt", "slow_hot", "slow_cold", "fast_cold"]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: results_table.py VALUES_CSV CONFIG_TOML...", file=sys.stderr)
        return 2

    rows = OrderedDict()
    for path in argv[1:]:
        with open(path, "rb") as file:
            for spec in tomllib.load(file).get("spec", []):
                bound = f"≥ {spec['min']:g}" if "min" in spec else f"≤ {spec['max']:g}"
                unit = spec.get("unit", "")
                if spec.get("stretch"):
                    unit += " (stretch)"
                rows[spec["name"]] = {"bound": bound, "unit": unit, "values": {}}

    with open(argv[0], newline="") as file:
        for record in csv.DictReader(file):
            row = rows.setdefault(record["row"], {"bound": "", "unit": record["unit"], "values": {}})
            row.setdefault("netlists", set()).add(record.get("netlist") or "unknown")
            where = record["where"]
            corner = where.split()[0]
            value = float(record["value"])
            if " sample" in where or " band=" in where:
                spread = row["values"].setdefault(corner + "*", [value, value])
                spread[0] = min(spread[0], value)
                spread[1] = max(spread[1], value)
            else:
                row["values"][corner] = value

    print("| Row | Limit | " + " | ".join(CORNERS) + " | Netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, row in rows.items():
        cells = []
        for corner in CORNERS:
            if corner in row["values"]:
                cells.append(f"{row['values'][corner]:.4g}")
            elif corner + "*" in row["values"]:
                low, high = row["values"][corner + "*"]
                cells.append(f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}")
            else:
                cells.append("")
        limit = f"{row['bound']} {row['unit']}".strip()
        netlist = " and ".join(sorted(row.get("netlists", []))) or "no value"
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {netlist} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
