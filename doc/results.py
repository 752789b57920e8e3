"""Results table of the README from a sign-off run's values and report."""

import argparse
import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_cold", "fast_hot")


def rows_of(config):
    """Spec rows of a configuration and the files it includes, in their order."""
    text = tomllib.loads(config.read_text())
    rows = []
    if "include" in text:
        rows += rows_of(ROOT / text["include"])
    rows += text.get("spec", [])
    return rows


def limit_text(row):
    parts = []
    if "min" in row and "max" in row:
        parts.append(f"{row['min']:g} to {row['max']:g}")
    elif "min" in row:
        parts.append(f"at least {row['min']:g}")
    elif "max" in row:
        parts.append(f"at most {row['max']:g}")
    if row.get("statistic"):
        parts.append(f"({row['statistic']})")
    if row.get("stretch"):
        parts.append("(stretch)")
    return " ".join(parts)


def read_values(path):
    """Values by row and corner: the nominal figures and the mismatch samples apart.

    A row with conditions (at = {...}) has one nominal figure and one set of samples
    for each of them, so both are kept as lists."""
    values = defaultdict(lambda: defaultdict(
        lambda: {"nominal": [], "samples": [], "sigma": None, "conditions": set()}))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].replace(",", " ").split()
            corner = where[0]
            entry = values[record["row"]][corner]
            number = float(record["value"])
            entry["conditions"].add(" ".join(word for word in where[1:] if "=" in word))
            if "sigma" in where[1:]:
                entry["sigma"] = number
            elif "sample" in where[1:]:
                entry["samples"].append(number)
            else:
                entry["nominal"].append(number)
    return values


def cell(entry, row):
    if entry is None:
        return ""
    worst = max if "max" in row else min
    text = []
    if entry["nominal"]:
        text.append(f"{worst(entry['nominal']):.4g}")
    if entry["sigma"] is not None:
        text.append(f"sigma {entry['sigma']:.4g}")
    if entry["samples"]:
        low, high = min(entry["samples"]), max(entry["samples"])
        seeds = len(entry["samples"]) // len(entry["conditions"])
        text.append(f"{low:.4g} to {high:.4g} ({seeds} seeds)")
    conditions = sorted(entry["conditions"] - {""})
    if conditions:
        text.append("worst of " + ", ".join(conditions) if len(conditions) > 1 else conditions[0])
    return ", ".join(text)


def status_text(item):
    if item is None:
        return "not run"
    if item["status"] == "pass":
        return "met"
    if item.get("pending") is not None:
        return "open (signoff/pending)"
    return item["status"]


def table(config, spec_folder):
    values = read_values(spec_folder / "values.csv")
    report = json.loads((spec_folder.parent / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    lines = ["| row | limit | unit | tt | slow_cold | fast_hot | status |",
             "|---|---|---|---|---|---|---|"]
    for row in rows_of(config):
        name = row["name"]
        found = values.get(name, {})
        corners = [cell(found.get(corner), row) for corner in CORNERS]
        status = status_text(items.get(name))
        if row.get("stretch"):
            status = "printed (stretch)"
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(corners) + f" | {status} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", type=Path, help="signoff/NAME.toml")
    parser.add_argument("--run", type=Path, help="the run's folder, build/signoff/NAME by default")
    args = parser.parse_args(argv)
    run = args.run or ROOT / "build" / "signoff" / args.config.stem
    if not (run / "spec" / "values.csv").exists() or not (run / "report.json").exists():
        print(f"results: no values.csv or report.json under {run}", file=sys.stderr)
        return 1
    print(table(args.config, run / "spec"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
