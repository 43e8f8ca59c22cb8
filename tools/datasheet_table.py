"""Figure table of the datasheet from a sign-off run: python3 tools/datasheet_table.py build/signoff/adc/spec/values.csv"""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
SOURCES = {"extracted": "extracted layout", "schematic": "schematic", "configured": "logic and flow"}


def rows():
    specs = []
    for path in (ROOT / "signoff" / "adc.limits.toml", ROOT / "signoff" / "adc.toml"):
        specs += tomllib.loads(path.read_text()).get("spec", [])
    return {spec["name"]: spec for spec in specs}


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    unit = spec.get("unit", "")
    if low is not None and high is not None:
        return f"{low} to {high} {unit}".strip()
    return f"{'>=' if low is not None else '<='} {low if low is not None else high} {unit}".strip()


def margin(spec, values):
    low, high = spec.get("min"), spec.get("max")
    margins = []
    for value in values:
        if high is not None:
            margins.append((high - value) / abs(high) if high else None)
        if low is not None:
            margins.append((value - low) / abs(low) if low else None)
    margins = [item for item in margins if item is not None]
    return f"{100 * min(margins):.0f}%" if margins else ""


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 tools/datasheet_table.py VALUES_CSV")
    specs = rows()
    found = defaultdict(dict)
    sources = defaultdict(set)
    with open(sys.argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] not in specs:
                raise SystemExit(f"datasheet table: no row {record['row']} in the configuration")
            found[record["row"]][record["where"]] = float(record["value"])
            sources[record["row"]].add(SOURCES.get(record["netlist"], record["netlist"]))
    print("| Row | Limit | tt | slow | fast | Margin | Source |")
    print("|---|---|---|---|---|---|---|")
    for name, values in found.items():
        spec = specs[name]
        cells = [f"{values[corner]:g}" if corner in values else "" for corner in CORNERS]
        source = "model" if spec["figure"].startswith("model.") or "model_gap" in spec["figure"] else \
            ", ".join(sorted(sources[name]))
        print(f"| {name} | {limit(spec)} | " + " | ".join(cells) + f" | {margin(spec, values.values())} | {source} |")


if __name__ == "__main__":
    main()
