"""README results table from the last signoff run"""

import csv
import sys
import tomllib

START = "<!-- results: written by `make results` from the last `signoff run`; do not edit by hand -->"
END = "<!-- end of results -->"


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "none"


def margin(row, value):
    """Distance of a value inside its nearest limit, negative outside."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, records):
    numbers = [(float(record["value"]), record["where"]) for record in records]
    return min(numbers, key=lambda number: (margin(row, number[0]), number[1]))


def met(row, value):
    return margin(row, value) >= 0


def netlist_text(limits, netlist):
    """signoff calls a run 'schematic' while any block is one; name the drawn blocks it extracted."""
    drawn = limits.get("drawn", [])
    if netlist == "schematic" and drawn:
        return f"{', '.join(drawn)} extracted"
    return netlist


def table(limits, values):
    lines = [START, "",
             "| row | limit | unit | tt | worst | where | netlist | status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        records = values.get(row["name"])
        if not records:
            lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | | | | | not measured |")
            continue
        by_corner = {record["where"]: record for record in records}
        typical = by_corner.get("tt", {}).get("value", "")
        if row.get("statistic") or row.get("samples"):
            typical = ""
        typical_text = f"{float(typical):.4g}" if typical else ""
        netlist = netlist_text(limits, records[0]["netlist"])
        if "min" not in row and "max" not in row:
            numbers = [float(record["value"]) for record in records]
            span = f"{min(numbers):.4g} to {max(numbers):.4g}" if len(numbers) > 1 else f"{numbers[0]:.4g}"
            where = "every corner" if len(numbers) > 1 else records[0]["where"]
            lines.append(f"| {row['name']} | none | {row.get('unit', '')} | {typical_text} | "
                         f"{span} | {where} | {netlist} | recorded |")
            continue
        value, where = worst(row, records)
        status = "met" if met(row, value) else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {row['name']} | {limit_text(row)} | {row.get('unit', '')} | {typical_text} | "
                     f"{value:.4g} | {where} | {netlist} | {status} |")
    lines += ["", END]
    return "\n".join(lines)


def read_rows(config_path):
    """Every [[spec]] row of a configuration and of the file it includes, locked rows first."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    included = config.get("include")
    rows = []
    if included:
        with open(included, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    return {"spec": rows + config.get("spec", []), "drawn": drawn}


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m measure.results CONFIG.toml VALUES.csv README.md", file=sys.stderr)
        return 2
    config_path, values_path, readme_path = arguments
    try:
        limits = read_rows(config_path)
        values = read_values(values_path)
        with open(readme_path) as handle:
            readme = handle.read()
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    if START not in readme or END not in readme:
        print(f"results: {readme_path} has no results markers", file=sys.stderr)
        return 1
    head, _, rest = readme.partition(START)
    _, _, tail = rest.partition(END)
    with open(readme_path, "w") as handle:
        handle.write(head + table(limits, values) + tail)
    print(f"results: wrote the table into {readme_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
