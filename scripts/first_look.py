#!/usr/bin/env python3
# LugVband first look

import argparse
import dataclasses
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"row (?P<name>\w[\w.+-]*), (?P<status>[^:]+): (?P<detail>.*)")
RUN = re.compile(r"(?P<label>\w[\w.+-]* [^:]*): (?P<summary>.*)")
FIGURE = r"[\w.]+=[^,\s(]+(\(sigma [^)]+\))?"
FIGURES = re.compile(rf"{FIGURE}(, {FIGURE})*( and \d+ more)?")
STATUSES = ("met", "missed", "measured", "not measured")
SCHEMATIC = " on the schematic"
STRETCH = " (stretch)"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FINISHED = "Not a sign-off."
ERROR = "SIGNOFF ERROR"


class Unreadable(Exception):
    pass


@dataclasses.dataclass
class Verdict:
    rows: int = 0
    met: int = 0
    pending: list = dataclasses.field(default_factory=list)
    stretch: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)


def say(message):
    print(f"first_look: {message}", flush=True)


def verdict_word(status):
    # Keep the verdict and drop the note that a row fell back to a schematic
    word = status.removesuffix(SCHEMATIC)
    if word not in STATUSES:
        raise Unreadable(f"unknown status {status!r}")
    return word


def read_log(text):
    runs, rows, errors, unread = [], [], [], []
    finished = False
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith(FINISHED):
            finished = True
        elif line.startswith(ERROR):
            errors.append(line)
        elif match := ROW.fullmatch(line):
            rows.append((match["name"], verdict_word(match["status"]), match["detail"]))
        elif match := RUN.fullmatch(line):
            runs.append((match["label"], match["summary"]))
        else:
            unread.append(line)
    return runs, rows, errors, unread, finished


def read_table(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != HEADER or not set(lines[1]) <= set("|-"):
        raise Unreadable("the table has no header")
    statuses = []
    for line in lines[2:]:
        cells = split_cells(line)
        if len(cells) != len(HEADER):
            raise Unreadable(f"a line of {len(cells)} cells: {line}")
        status = cells[-1]
        stretch = status.endswith(STRETCH)
        statuses.append((verdict_word(status.removesuffix(STRETCH)), stretch))
    return statuses


def split_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_pending(text, name):
    # Keep the spec rows of this configuration, as (row pattern, reason)
    entries = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) in (2, 3) and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]):
            entries.append((parts[2] if len(parts) == 3 else "*", reason.strip()))
    return entries


def pending_reason(entries, row):
    for pattern, reason in entries:
        if fnmatch.fnmatchcase(row, pattern):
            return reason or "no reason given"
    return None


def judge(log_text, table_text, exit_status, pending):
    verdict = Verdict()
    fail = verdict.failures.append
    if log_text is None:
        fail("there is no output of signoff sim")
        return verdict

    # Read what signoff printed
    try:
        runs, rows, errors, unread, finished = read_log(log_text)
    except Unreadable as error:
        fail(f"the output of signoff sim cannot be read, {error}")
        return verdict
    for line in errors:
        fail(f"signoff could not run: {line}")
    for line in unread:
        fail(f"signoff printed a line that is not read: {line}")
    if not finished:
        fail("signoff sim did not finish")
    if not rows:
        fail("signoff sim judged no row")

    # Check each run
    broken = [(label, summary) for label, summary in runs if not FIGURES.fullmatch(summary)]
    for label, summary in broken:
        fail(f"run {label} failed: {summary}")

    # Take the stretch marks from the table, row by row in the printed order
    stretches = None
    if table_text is None:
        fail("signoff sim wrote no table")
    else:
        try:
            table = read_table(table_text)
        except Unreadable as error:
            fail(f"the table cannot be read, {error}")
        else:
            if [status for _, status, _ in rows] == [status for status, _ in table]:
                stretches = [stretch for _, stretch in table]
            else:
                fail("the table and the printed rows disagree")

    # Sort the rows
    firm_faults = 0
    for index, (name, status, detail) in enumerate(rows):
        verdict.rows += 1
        if status in ("met", "measured"):
            verdict.met += 1
            continue
        firm_faults += stretches is None or not stretches[index]
        if status == "not measured":
            fail(f"row {name} was not measured: {detail}")
        elif stretches is None:
            fail(f"row {name} missed, and whether it is a stretch row cannot be read: {detail}")
        elif stretches[index]:
            verdict.stretch.append((name, detail))
        elif (reason := pending_reason(pending, name)) is not None:
            verdict.pending.append((name, reason))
        else:
            fail(f"row {name} missed and is not pending: {detail}")

    # Check that the exit status has its reason in the output
    explained = bool(broken or firm_faults)
    if exit_status not in (0, 1):
        fail(f"signoff sim exited with status {exit_status}")
    elif exit_status == 1 and not explained:
        fail("signoff sim exited with status 1 and printed no miss or failed run")
    elif exit_status == 0 and explained:
        fail("signoff sim exited with status 0 although it printed misses or failed runs")
    return verdict


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        say(f"cannot read {path}: {error}")
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="match the misses of a signoff sim run with the pending list")
    parser.add_argument("log", help="everything that signoff sim printed")
    parser.add_argument("table", help="spec/table.md of the run")
    parser.add_argument("--signoff-exit", type=int, required=True, help="exit status of signoff sim")
    parser.add_argument("--config", required=True, help="configuration that the run used")
    parser.add_argument("--pending", required=True, help="pending list")
    args = parser.parse_args(argv)

    # Take the configuration's name for the pending keys
    with open(args.config, "rb") as handle:
        name = tomllib.load(handle).get("name", Path(args.config).stem)
    pending_path = Path(args.pending)
    pending = read_pending(pending_path.read_text(), name) if pending_path.exists() else []
    say(f"{len(pending)} pending spec rows of {name} in {args.pending}")

    # Show the figures
    say(f"reading {args.log}")
    log_text = read_text(args.log)
    if log_text is not None:
        print(log_text, end="" if log_text.endswith("\n") else "\n", flush=True)
    say(f"reading {args.table}")
    table_text = read_text(args.table)

    # Report the misses and failures
    verdict = judge(log_text, table_text, args.signoff_exit, pending)
    say(f"{verdict.rows} rows, {verdict.met} met, {len(verdict.pending)} missed and pending, "
        f"{len(verdict.stretch)} missed on stretch rows, {len(verdict.failures)} failures")
    for row, reason in verdict.pending:
        print(f"pending miss {row}: {reason}")
    for row, detail in verdict.stretch:
        print(f"stretch miss {row}: {detail}")
    for failure in verdict.failures:
        print(f"failure: {failure}")
    if verdict.failures:
        say("failed")
        return 1
    say("passed, every miss is pending or on a stretch row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
