#!/usr/bin/env python3
# LugVband crossing table

import argparse
import datetime
import sys
import tomllib
from pathlib import Path

CONDITIONS = [("process", "MOS"), ("res", "Resistors"), ("cap", "Capacitors"), ("hbt", "HBT"),
              ("vdd", "VDD (V)"), ("temp", "Temperature (C)")]


def log(message):
    print(f"crossings_table: {message}", file=sys.stderr)


def read_table(path):
    # Keep each row's worst figure and the status that signoff gave it
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            continue
        label, limit, worst, unit, _, _, _, status = cells
        if "(stretch)" in status:
            continue
        rows[label] = {"limit": f"{limit} {unit}".strip(), "worst": worst, "status": status}
    return rows


def cell(row):
    if row is None:
        return "not run"
    if not row["status"].startswith(("met", "missed")):
        return "no value"
    if row["status"].startswith("missed"):
        return f"**{row['worst']}**"
    return row["worst"]


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {value}" for value in row[1:])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table of the crossing runs")
    parser.add_argument("config", help="configuration that holds the crossings")
    parser.add_argument("runs", help="folder with one signoff sim output folder per crossing")
    args = parser.parse_args(argv)

    # Take the crossings that the configuration itself defines
    with open(args.config, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if not corners:
        log(f"error: {args.config} defines no corners")
        return 1

    # Read each crossing's table
    tables = {}
    for corner in corners:
        path = Path(args.runs) / corner["name"] / "spec" / "table.md"
        if path.is_file():
            tables[corner["name"]] = read_table(path)
            log(f"{corner['name']}: {len(tables[corner['name']])} rows")
        else:
            tables[corner["name"]] = {}
            log(f"{corner['name']}: no table, the run did not finish")

    labels = []
    limits = {}
    for rows in tables.values():
        for label, row in rows.items():
            if label not in limits:
                labels.append(label)
                limits[label] = row["limit"]

    # Conditions, figures and misses
    out = [f"Run with ``make crossings`` on {datetime.date.today().isoformat()}.", ""]
    header = ["Crossing"] + [title for _, title in CONDITIONS]
    body = [[corner["name"]] + [str(corner.get(key, "")) for key, _ in CONDITIONS] for corner in corners]
    out += list_table(header, body) + [""]

    header = ["Row", "Limit"] + [corner["name"] for corner in corners]
    body = [[label, limits[label]] + [cell(tables[corner["name"]].get(label)) for corner in corners]
            for label in labels]
    out += list_table(header, body) + [""]

    misses = []
    for corner in corners:
        rows = tables[corner["name"]]
        if not rows:
            misses.append(f"- {corner['name']}: the run gave no table")
        for label, row in rows.items():
            if not row["status"].startswith("met"):
                misses.append(f"- {corner['name']}: {label}, {row['worst']} ({row['status']})")
    out += misses if misses else ["Every row is met at every crossing."]

    print("\n".join(out))
    log(f"{len(corners)} crossings, {len(misses)} misses")
    return 0


if __name__ == "__main__":
    sys.exit(main())
