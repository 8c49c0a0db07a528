#!/usr/bin/env python3
# LugVband DC path currents

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

BENCH = "currents"
MIN_SAMPLES = 30

# Units of each device, from the schematic
UNITS = {"ic1": 8, "ic2": 3, "ic3": 3, "iref1": 2, "iref2": 1, "iref3": 1}

# Devices by the net that their collector, or a PMOS's drain, is on
COLLECTORS = {"c1": "ic1", "c2": "ic2", "c3": "ic3", "vb1": "iref1", "vb2": "iref2", "vb3": "iref3"}
DRAINS = {"xbias_d1a": "ileg1a", "xbias_d1b": "ileg1b", "xbias_d2a": "ileg2a", "xbias_d2b": "ileg2b",
          "xbias_d3a": "ileg3a", "xbias_d3b": "ileg3b", "pbias": "imp1", "xptat_vbq": "imp2", "xptat_sense": "ims"}

# Largest difference between a feed and its branches, as a share of the feed
BALANCE = 0.01

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
SAMPLE = re.compile(r"^(.+?)(?:_sample_(\d+))?$")
SEED = re.compile(r"^\s*\.options?\b.*?\bseed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
UNIT = re.compile(r"^(.+)_unit(\d+)_(\w+)$")


class InputError(Exception):
    pass


def log(message):
    print(f"currents: {message}", file=sys.stderr, flush=True)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    return path.read_text(errors="replace")


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def read_figures(path):
    # Read the lines "name = number", as signoff does
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise InputError(f"{path}: '{line.strip()}' is not a number")
        if not math.isfinite(value):
            raise InputError(f"{path}: {name} is {text}")
        if name in figures:
            raise InputError(f"{path}: {name} is printed twice")
        figures[name] = value
    return figures


# Post script of the bench

def read_subckts(path):
    # Read the subcircuits with their pins and X instances
    lines = []
    for line in read_text(path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    subckts = {}
    current = None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1].lower()
            pins = [token.lower() for token in tokens[2:] if "=" not in token]
            subckts[current] = (pins, [])
        elif keyword == ".ends":
            current = None
        elif current and keyword.startswith("x"):
            nodes = [token.lower() for token in tokens[1:] if "=" not in token]
            if len(nodes) < 2:
                raise InputError(f"{path}: instance '{tokens[0]}' has no nodes")
            subckts[current][1].append((keyword, nodes[:-1], nodes[-1]))
    return subckts


def flatten(subckts, cell="lvb_core", path="xcore", nets=None):
    # List the kit devices under CELL as (instance path, model, nets)
    # Inner nets take the instance names above them, x1/n as x1_n, so that
    # the schematic's nets read as the extracted netlist's.
    if cell not in subckts:
        raise InputError(f"no subcircuit {cell} in the netlist")
    pins, instances = subckts[cell]
    scope = path.split(".", 1)[1].replace(".", "_") + "_" if "." in path else ""
    if nets is None:
        nets = dict(zip(pins, pins))
    devices = []
    for name, nodes, model in instances:
        mapped = [nets.get(node, scope + node) for node in nodes]
        if model in subckts:
            inner_pins = subckts[model][0]
            if len(inner_pins) != len(mapped):
                raise InputError(f"{path}.{name}: {len(mapped)} nodes for {model} with {len(inner_pins)} pins")
            devices += flatten(subckts, model, f"{path}.{name}", dict(zip(inner_pins, mapped)))
        else:
            devices.append((f"{path}.{name}", model, mapped))
    return devices


def classify(devices):
    # Collect the units and legs that the layout's currents stand for
    groups = {name: [] for name in list(UNITS) + sorted(set(DRAINS.values()))}
    for path, model, nets in devices:
        if model == "npn13g2":
            role = COLLECTORS.get(nets[0])
        elif model == "sg13_lv_pmos" and nets[1] == "pbias":
            ends = {nets[0], nets[2]} - {"vdd"}
            role = DRAINS.get(ends.pop()) if len(ends) == 1 else None
        else:
            role = None
        if role:
            groups[role].append(path)
    for role, count in UNITS.items():
        if len(groups[role]) != count:
            raise InputError(f"{len(groups[role])} npn13G2 units on the {role} collector, {count} expected")
    for role, paths in groups.items():
        if not paths:
            raise InputError(f"no PMOS device for {role}")
        paths.sort(key=natural)
    return groups


def read_show(path):
    # Read the tables of ngspice's show command
    table = {}
    names = None
    for line in read_text(path).splitlines():
        tokens = line.split()
        if not tokens:
            names = None
        elif tokens[0] == "device":
            names = tokens[1:]
        elif names is not None and tokens[0] != "model":
            if len(tokens) != len(names) + 1:
                raise InputError(f"{path}: {len(tokens) - 1} values of {tokens[0]} for {len(names)} devices")
            for name, text in zip(names, tokens[1:]):
                table.setdefault(name, {})[tokens[0]] = text
    if not table:
        raise InputError(f"{path}: no device table")
    return table


def device_value(table, path, letter, instance, parameter):
    # Match names by their start, because show cuts long device names short,
    # sometimes inside the instance path.
    key = f"{letter}.{instance}."
    shown = [name for name in table if name.startswith(key) or key.startswith(name)]
    if len(shown) != 1:
        raise InputError(f"{path}: {len(shown)} devices shown for {instance}")
    text = table[shown[0]].get(parameter)
    if text is None:
        raise InputError(f"{path}: no {parameter} for {shown[0]}")
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}: {parameter} of {shown[0]} is '{text}'")
    if not math.isfinite(value):
        raise InputError(f"{path}: {parameter} of {shown[0]} is {text}")
    return value


def check_balance(name, total, parts):
    share = sum(parts)
    if not total > 0 or abs(total - share) > BALANCE * total:
        raise InputError(f"{name} is {total:.5g} mA but its branches carry {share:.5g} mA")
    log(f"{name} {total:.5g} mA, branches {share:.5g} mA")


def bench_figures(folder):
    folder = Path(folder)
    groups = classify(flatten(read_subckts(folder / "cells.spice")))
    log(", ".join(f"{len(paths)} {role}" for role, paths in groups.items()))
    bjt = read_show(folder / "bjt.txt")
    mos = read_show(folder / "mos.txt")
    printed = read_figures(folder / "run.log")
    if "idd_ma" not in printed:
        raise InputError(f"{folder / 'run.log'}: no idd_ma")

    # take collector and base of every unit, in mA
    ic, ib = {}, {}
    for role in UNITS:
        ic[role] = [1e3 * device_value(bjt, folder / "bjt.txt", "q", path, "ic") for path in groups[role]]
        ib[role] = [1e3 * device_value(bjt, folder / "bjt.txt", "q", path, "ib") for path in groups[role]]

    # sum the legs and PTAT branches over their fingers, in mA
    legs = {role: 1e3 * sum(abs(device_value(mos, folder / "mos.txt", "n", path, "ids")) for path in groups[role])
            for role in DRAINS.values()}

    figures = {}
    for role in ("ic1", "ic2", "ic3", "iref1"):
        for k, value in enumerate(ic[role], start=1):
            figures[f"{role}_unit{k}_ma"] = value
    figures["ib1_unit_ua"] = 1e3 * ib["ic1"][0]
    figures["ib2_unit_ua"] = 1e3 * ib["ic2"][0]
    figures["ib3_unit_ua"] = 1e3 * ib["ic3"][0]
    figures["iref1_unit_ma"] = ic["iref1"][0]
    figures["iref2_ma"] = ic["iref2"][0]
    figures["iref3_ma"] = ic["iref3"][0]
    for stage in ("ic1", "ic2", "ic3"):
        figures[f"{stage}_total_ma"] = sum(ic[stage])
    for leg in ("ileg1a", "ileg1b", "ileg2a", "ileg2b", "ileg3a", "ileg3b"):
        figures[f"{leg}_ma"] = legs[leg]
    for stage in (1, 2, 3):
        figures[f"ivb{stage}_ma"] = legs[f"ileg{stage}a"] + legs[f"ileg{stage}b"]
    for branch in ("imp1", "imp2", "ims"):
        figures[f"{branch}_ua"] = 1e3 * legs[branch]
    figures["ibias_ma"] = sum(legs.values())

    # hold the supply and the feeds to their branches
    # A device missed or counted twice on the extracted core shows here first.
    check_balance("idd_ma", printed["idd_ma"],
                  [figures["ic1_total_ma"], figures["ic2_total_ma"], figures["ic3_total_ma"], figures["ibias_ma"]])
    for stage in (1, 2, 3):
        check_balance(f"ivb{stage}_ma", figures[f"ivb{stage}_ma"],
                      ic[f"iref{stage}"] + ib[f"iref{stage}"] + ib[f"ic{stage}"])
    return figures


# Table over the samples of a run

def read_run(run, bench=BENCH):
    # Read the figures and seed of every run folder, by sample number (0 for the nominal)
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise InputError(f"{folder}: no such run")
    samples, places = {}, set()
    for path in sorted(folder.iterdir(), key=lambda path: natural(path.name)):
        if not path.is_dir():
            continue
        place, number = SAMPLE.match(path.name).groups()
        places.add(place)
        figures = read_figures(path / "run.log")
        if (path / "post.log").is_file():
            figures.update(read_figures(path / "post.log"))
        seed = SEED.search(read_text(path / "run.sp"))
        if not seed:
            raise InputError(f"{path / 'run.sp'}: no seed")
        samples[int(number or 0)] = {"figures": figures, "seed": int(seed.group(1)), "folder": path}
    if not samples:
        raise InputError(f"{folder}: no run folders")
    if len(places) > 1:
        raise InputError(f"{folder}: runs at {', '.join(sorted(places))}, one expected")
    return places.pop(), samples


def check_samples(samples, min_samples):
    numbers = sorted(number for number in samples if number > 0)
    if len(numbers) < min_samples:
        raise InputError(f"{len(numbers)} mismatch samples, at least {min_samples} needed")
    missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
    if missing:
        raise InputError(f"sample {', '.join(map(str, missing))} missing")

    # require every figure in every sample
    names = {}
    for number in sorted(samples):
        for name in samples[number]["figures"]:
            names.setdefault(name, None)
    if not names:
        raise InputError("no figures in any sample")
    for number in sorted(samples):
        absent = [name for name in names if name not in samples[number]["figures"]]
        if absent:
            raise InputError(f"{samples[number]['folder']}: no {', '.join(absent)}")
    return list(names), numbers


def statistics_of(name, samples, numbers, nominal):
    values = [samples[number]["figures"][name] for number in numbers]
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    worst = max(numbers, key=lambda number: samples[number]["figures"][name])
    return {"name": name, "values": values, "nominal": nominal.get(name), "mean": mean, "sigma": sigma,
            "high": mean + 3 * sigma, "worst": samples[worst]["figures"][name],
            "seed": samples[worst]["seed"]}


def rounded(value):
    return "none" if value is None else f"{value:.4g}"


def rst_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def unit_rows(stats):
    # Take the largest mean plus three sigma over the units of each device, and that of all units pooled
    groups = {}
    for row in stats:
        match = UNIT.match(row["name"])
        if match:
            stem, unit, suffix = match.groups()
            groups.setdefault(f"{stem}_unit*_{suffix}", []).append((int(unit), row))
    rows = []
    for group, units in groups.items():
        unit, row = max(units, key=lambda item: item[1]["high"])
        pooled = [value for _, other in units for value in other["values"]]
        high = statistics.fmean(pooled) + 3 * statistics.stdev(pooled)
        rows.append([group, str(len(units)), rounded(row["high"]), str(unit), rounded(high)])
    return rows


def table(run, bench=BENCH, min_samples=MIN_SAMPLES, nominal_run=None):
    place, samples = read_run(run, bench)
    names, numbers = check_samples(samples, min_samples)
    log(f"{len(numbers)} samples at {place} in {run}")

    # take the nominal from sample 0, else from a run without mismatch
    nominal, source = {}, None
    if 0 in samples:
        nominal, source = samples[0]["figures"], f"sample 0 of {run}"
    elif nominal_run:
        nominal_place, others = read_run(nominal_run, bench)
        if nominal_place != place or 0 not in others:
            raise InputError(f"{nominal_run}: no nominal run at {place}")
        nominal, source = others[0]["figures"], f"{nominal_run}"
        absent = [name for name in names if name not in nominal]
        if absent:
            raise InputError(f"{nominal_run}: no {', '.join(absent)}")

    stats = [statistics_of(name, samples, numbers, nominal) for name in names]
    header = ["Figure", "Nominal", "Mean", "Sigma", "Mean + 3 sigma", "Largest", "Seed"]
    rows = [[row["name"], rounded(row["nominal"]), rounded(row["mean"]), rounded(row["sigma"]),
             rounded(row["high"]), rounded(row["worst"]), str(row["seed"])] for row in stats]
    seeds = [samples[number]["seed"] for number in numbers]
    out = [".. Generated by scripts/currents.py table (make currents). Do not edit.", "",
           f"Branch currents at {place}, {len(numbers)} mismatch samples with seeds {min(seeds)} to "
           f"{max(seeds)}, from ``{run}``. Sigma is the sample standard deviation.", ""]
    if source:
        out += [f"The nominal column comes from {source}.", ""]
    else:
        out += ["The run has no nominal sample, so the nominal column reads none.", ""]
    out += rst_table(header, rows)
    units = unit_rows(stats)
    if units:
        out += ["", "Mean plus three sigma over the units of one device, the largest unit's and all units' "
                "taken together:", ""]
        out += rst_table(["Figures", "Units", "Largest", "Of unit", "Pooled"], units)
    log(f"{len(names)} figures, {len(units)} unit groups")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="branch currents of the currents bench")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("bench", help="device figures of one run folder of the currents bench")
    post.add_argument("folder")
    summary = commands.add_parser("table", help="statistics over the mismatch samples of a run")
    summary.add_argument("run", help="output folder of signoff sim")
    summary.add_argument("--nominal", help="output folder of a run of the same bench without mismatch")
    summary.add_argument("--bench", default=BENCH)
    summary.add_argument("--min-samples", type=int, default=MIN_SAMPLES)
    args = parser.parse_args(argv)

    try:
        if args.command == "bench":
            for name, value in bench_figures(args.folder).items():
                print(f"{name} = {value:.6g}")
        else:
            print(table(args.run, args.bench, args.min_samples, args.nominal))
    except InputError as error:
        log(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
