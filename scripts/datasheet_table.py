#!/usr/bin/env python3
# LugVband datasheet table

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

TYPICAL = "tt"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
STATUS_WORDS = {"pass": "met", "fail": "missed"}


class TableError(Exception):
    pass


def log(message):
    print(f"datasheet_table: {message}", file=sys.stderr)


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file")
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}")


def read_config(path):
    # Take rows from the included limits first, then the configuration's own
    data = load_toml(path)
    includes = data.get("include", [])
    parts = [load_toml(Path(name)) for name in ([includes] if isinstance(includes, str) else includes)]
    parts.append(data)
    rows = [row for part in parts for row in part.get("spec", [])]
    drawn = any(cell.get("layout") for part in parts for cell in part.get("cell", []))
    if not rows:
        raise TableError(f"{path} has no [[spec]] rows")
    return rows, drawn


def parse_where(text):
    # Split 'tt hg=1 temp=-20 sample 13' into corner, parameters and sample
    tokens = text.split()
    if not tokens:
        raise ValueError("empty place")
    corner, params, sample = tokens[0], {}, None
    index = 1
    while index < len(tokens):
        token = tokens[index]
        if token == "sample" and index + 1 < len(tokens):
            sample = int(tokens[index + 1])
            index += 2
        elif "=" in token:
            key, value = token.split("=", 1)
            params[key] = value
            index += 1
        else:
            raise ValueError(f"unexpected '{token}'")
    return corner, tuple(sorted(params.items())), sample


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, newline="", errors="replace") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise TableError(f"{path}: header is not {','.join(COLUMNS)}")
        values = []
        for number, line in enumerate(reader, start=2):
            if None in line or None in line.values():
                raise TableError(f"{path}:{number}: expected {len(COLUMNS)} columns")
            try:
                corner, params, sample = parse_where(line["where"])
            except ValueError as error:
                raise TableError(f"{path}:{number}: cannot read '{line['where']}' ({error})")
            text = line["value"].strip()
            try:
                value = float(text) if text else math.nan
            except ValueError:
                raise TableError(f"{path}:{number}: value '{text}' is not a number")
            values.append({"row": line["row"], "corner": corner, "params": params, "sample": sample,
                           "value": value, "netlist": line["netlist"], "source": f"{path}:{number}"})
    if not values:
        raise TableError(f"{path}: no values")
    return values


def read_report(path):
    # Keep each row's status as the report gives it
    try:
        report = json.loads(Path(path).read_text())
        spec = report["checks"]["spec"]
        statuses = {item["name"]: ("pending" if item.get("pending")
                                   else STATUS_WORDS.get(item["status"], item["status"]))
                    for item in spec["items"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{path}: not a readable report ({error})")
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\S+), ([^:]+):", note)
        if match:
            statuses[match.group(1)] = f"{match.group(2)} (stretch)"
    return report.get("verdict", "unknown"), statuses


def worst(values, row):
    # Lowest against a minimum, highest against a maximum, least margin against both
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if low is not None:
        return min(values)
    if high is not None:
        return max(values)
    return None


def view_name(netlists, drawn):
    names = set()
    for netlist in netlists:
        if netlist == "configured":
            names.add("extracted" if drawn else "schematic")
        else:
            names.add(netlist)
    return ", ".join(sorted(names)) if names else ""


def number(value):
    return f"{value:.4g}" if value is not None and math.isfinite(value) else "no value"


def limit_text(row):
    parts = []
    if row.get("min") is not None:
        parts.append(f">= {row['min']:g}")
    if row.get("max") is not None:
        parts.append(f"<= {row['max']:g}")
    return ", ".join(parts)


def build_lines(rows, values, drawn, statuses):
    figures = {row["name"]: row.get("figure") for row in rows}
    by_row = {}
    for item in values:
        by_row.setdefault(item["row"], []).append(item)

    # Collect mismatch samples by figure and condition
    samples = {}
    for item in values:
        if item["sample"] is not None and math.isfinite(item["value"]):
            samples.setdefault((figures.get(item["row"]), item["params"]), []).append(item)

    lines = []
    folded = set()
    for row in rows:
        if row.get("samples"):
            continue
        items = [item for item in by_row.get(row["name"], []) if item["sample"] is None]
        conditions = sorted({item["params"] for item in items}) or [()]
        for params in conditions:
            here = [item for item in items if item["params"] == params]
            finite = [item["value"] for item in here if math.isfinite(item["value"])]
            typical = [item["value"] for item in here if item["corner"] == TYPICAL and math.isfinite(item["value"])]
            drawn_samples = samples.get((row.get("figure"), params), [])
            folded.update(id(item) for item in drawn_samples)
            lines.append({
                "row": row, "params": params,
                "min": min(finite) if finite else None,
                "typ": worst(typical, row) if len(typical) > 1 else (typical[0] if typical else None),
                "max": max(finite) if finite else None,
                "mismatch": worst([item["value"] for item in drawn_samples], row) if drawn_samples else None,
                "samples": len(drawn_samples),
                "view": view_name({item["netlist"] for item in here + drawn_samples}, drawn),
                "status": statuses.get(row["name"]),
            })

    # List mismatch rows that no corner row carries
    carried = {row.get("figure") for row in rows if not row.get("samples")}
    for row in rows:
        if not row.get("samples"):
            continue
        items = [item for item in by_row.get(row["name"], []) if id(item) not in folded]
        if not by_row.get(row["name"]) and row.get("figure") not in carried:
            items = [None]
        for params in sorted({item["params"] if item else () for item in items}):
            here = [item for item in items if item and item["params"] == params and math.isfinite(item["value"])]
            lines.append({"row": row, "params": params, "min": None, "typ": None, "max": None,
                          "mismatch": worst([item["value"] for item in here], row) if here else None,
                          "samples": len(here),
                          "view": view_name({item["netlist"] for item in here}, drawn),
                          "status": statuses.get(row["name"])})
    return lines


def render(lines, with_status):
    header = ["Row", "Condition", "Limit", "Unit", "Min", "Typ (tt)", "Max", "Mismatch worst", "View"]
    if with_status:
        header.append("Status")
    out = [".. list-table:: Figures over the corners and mismatch", "   :header-rows: 1", ""]
    body = []
    for line in lines:
        row = line["row"]
        about = row.get("about", row["name"])
        if row.get("stretch"):
            about += " (stretch)"
        condition = " ".join(f"{key}={value}" for key, value in line["params"])
        mismatch = f"{number(line['mismatch'])} ({line['samples']} samples)" if line["samples"] else "not run"
        cells = [about, condition, limit_text(row), row.get("unit", ""),
                 number(line["min"]), number(line["typ"]), number(line["max"]), mismatch, line["view"]]
        if with_status:
            cells.append(line["status"] or "not in the report")
        body.append(cells)
    for cells in [header] + body:
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" if cell else "     -" for cell in cells[1:])
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table from signoff run or sim folders")
    parser.add_argument("--config", default="signoff/lugvband.toml")
    parser.add_argument("runs", nargs="*", default=["build/signoff/lugvband"],
                        help="output folders of signoff run or signoff sim")
    args = parser.parse_args(argv)

    try:
        rows, drawn = read_config(args.config)

        # Read every folder's values, and the report of a whole run where there is one
        values, statuses, verdicts = [], {}, []
        seen = {}
        for folder in map(Path, args.runs):
            found = read_values(folder / "spec" / "values.csv")
            for item in found:
                key = (item["row"], item["corner"], item["params"], item["sample"])
                if key in seen:
                    raise TableError(f"{item['source']}: {item['row']} at this place is also in {seen[key]}")
                seen[key] = item["source"]
            values += found
            report = folder / "report.json"
            if report.is_file():
                verdict, found_statuses = read_report(report)
                statuses.update(found_statuses)
                verdicts.append(f"{folder}: {verdict}")
                log(f"{folder}: {len(found)} values, report verdict {verdict}")
            else:
                log(f"{folder}: {len(found)} values, no report.json (signoff sim output)")

        lines = build_lines(rows, values, drawn, statuses)
    except TableError as error:
        log(f"error: {error}")
        return 1

    unknown = sorted({item["row"] for item in values} - {row["name"] for row in rows})
    if unknown:
        log(f"error: rows not in {args.config}: {', '.join(unknown)}")
        return 1

    print("\n".join(render(lines, bool(verdicts))))
    log(f"{len(lines)} lines from {len(values)} values")
    return 0


if __name__ == "__main__":
    sys.exit(main())
