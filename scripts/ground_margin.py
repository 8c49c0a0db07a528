#!/usr/bin/env python3
# LugVband ground margin

import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROW = "mu"
WHERE = re.compile(r"(?P<corner>\S+)(?P<params>( \w+=[-+0-9.e]+)+)")


class InputError(Exception):
    pass


def log(message):
    print(f"ground_margin: {message}", file=sys.stderr)


def read_points(path):
    # Take the row mu at each corner, mode, grounding and link scale
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}")
    points = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != ROW:
                continue
            match = WHERE.fullmatch(line["where"].strip())
            if not match:
                raise InputError(f"{path} line {reader.line_num}: cannot read where '{line['where']}'")
            params = dict(pair.split("=") for pair in match["params"].split())
            try:
                key = (match["corner"], int(float(params["hg"])), int(float(params.get("ground", 0))),
                       float(params.get("gscale", 1)))
                value = float(line["value"])
            except (KeyError, ValueError):
                raise InputError(f"{path} line {reader.line_num}: cannot read '{line['where']}' = '{line['value']}'")
            if not math.isfinite(value):
                raise InputError(f"{path} line {reader.line_num}: mu is not finite")
            points[key] = value
    if not points:
        raise InputError(f"{path}: no value of the row {ROW}")
    return points


def check_complete(points, scales):
    # Every case must hold every scale that was asked for, or a run failed
    cases = sorted({key[:3] for key in points})
    missing = [f"{corner} hg={hg} ground={ground} x{scale:g}" for corner, hg, ground in cases
               for scale in scales if (corner, hg, ground, scale) not in points]
    if missing:
        raise InputError(f"no value of mu at {', '.join(missing)}")


def margins(points):
    # The first link scale at which mu is 1 or less, for each corner, mode and grounding
    result = {}
    for corner, hg, ground in sorted({key[:3] for key in points}):
        scales = sorted(scale for c, h, g, scale in points if (c, h, g) == (corner, hg, ground))
        values = [points[(corner, hg, ground, scale)] for scale in scales]
        first = next((scale for scale, value in zip(scales, values) if value <= 1.0), None)
        result[(corner, hg, ground)] = {"scales": scales, "values": values, "first": first}
    return result


def table(result):
    scales = sorted({scale for entry in result.values() for scale in entry["scales"]})
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Mode", "     - Reference"]
    lines += [f"     - x{scale:g}" for scale in scales]
    lines.append("     - mu falls to 1 at")
    for (corner, hg, ground), entry in result.items():
        values = dict(zip(entry["scales"], entry["values"]))
        lines.append(f"   * - {corner}")
        lines.append(f"     - {'high gain' if hg else 'low power'}")
        lines.append(f"     - {'GIN and GOUT' if ground else 'VSS'}")
        lines += [f"     - {values[scale]:.3f}" if scale in values else "     - not run" for scale in scales]
        first = entry["first"]
        lines.append(f"     - x{first:g}" if first is not None else f"     - above x{max(entry['scales']):g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="link scale at which mu first falls to 1")
    parser.add_argument("values", help="spec/values.csv of a signoff sim run of the sp bench")
    parser.add_argument("--scales", required=True,
                        help="link scales of the run, with commas between them")
    args = parser.parse_args(argv)
    try:
        scales = [float(text) for text in args.scales.split(",")]
    except ValueError:
        parser.error(f"cannot read the scales '{args.scales}'")
    try:
        log(f"reading {args.values}")
        points = read_points(Path(args.values))
        check_complete(points, scales)
        result = margins(points)
    except (InputError, csv.Error, UnicodeDecodeError) as error:
        log(f"ERROR {error}")
        return 2
    print(table(result))
    worst = [entry["first"] for entry in result.values() if entry["first"] is not None]
    log(f"{len(result)} cases; " + (f"mu first falls to 1 at x{min(worst):g}" if worst
                                   else "mu stays above 1 at every scale run"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
