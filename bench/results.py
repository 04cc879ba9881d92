#!/usr/bin/env python3
"""Results table of one signoff run, written into README.md and doc/datasheet.md.

usage: python3 bench/results.py RUN_DIR COMMIT [FILE ...]

RUN_DIR is the run folder of `signoff run signoff/vanramp.toml` (build/signoff/vanramp), whose
spec/values.csv holds every row's figure at every point it ran. The table goes between the
markers below in each FILE (README.md and doc/datasheet.md by default). A row's status is read
from signoff/pending, never judged here: the run ended OPEN or PASS, so a row not on the list
passed at every point.
"""

import csv
import pathlib
import re
import sys
import tomllib

BEGIN = "<!-- results table: written by bench/results.py, do not edit by hand -->"
END = "<!-- end of results table -->"
CORNERS = ["tt", "slow", "fast", "sf_cold", "fs_cold"]
FILES = ["README.md", "doc/datasheet.md"]
CONFIG = "signoff/vanramp.toml"
PENDING = "signoff/pending"
NETLIST = {"schematic": "schematic", "extracted": "extracted", "model": "model"}


def rows_of(config):
    """Every [[spec]] row of a configuration and the files it includes, in file order."""
    path = pathlib.Path(config)
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(path.parent.parent / data["include"])
    return rows + data.get("spec", [])


def values(run_dir):
    """{row: [(where, value, unit, netlist)]} from the run's spec/values.csv."""
    path = pathlib.Path(run_dir) / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results: no {path}")
    found = {}
    with path.open(newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise SystemExit(f"results: {path} has columns {reader.fieldnames}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"results: {path}: row {line['row']} at {line['where']} has value {line['value']!r}")
            found.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not found:
        raise SystemExit(f"results: {path} holds no row")
    return found


def pending_rows(path=PENDING):
    """Row names that signoff/pending lists as vanramp:spec:ROW."""
    names = set()
    for line in pathlib.Path(path).read_text().splitlines():
        m = re.match(r"vanramp:spec:(\S+)\s", line)
        if m:
            names.add(m.group(1))
    return names


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"≥ {row['min']:g}"
    if "max" in row:
        return f"≤ {row['max']:g}"
    return "reported"


def order(point):
    where = point[0]
    base = where.split(",")[0].split(" ")[0]
    return (CORNERS.index(base) if base in CORNERS else len(CORNERS), where)


def point_text(points):
    """One entry a point; mismatch samples at a corner ("tt sample 3") as their range."""
    samples = {}
    for where, value, _, _ in points:
        m = re.fullmatch(r"(\S+) sample \d+", where)
        if m:
            samples.setdefault(m.group(1), []).append(value)
    entries = []
    for where, value, _, _ in points:
        m = re.fullmatch(r"(\S+) sample \d+", where)
        if not m:
            entries.append(f"{where} {value:.6g}")
        elif m.group(1) in samples:
            got = samples.pop(m.group(1))
            entries.append(f"{m.group(1)} {min(got):.6g} to {max(got):.6g} ({len(got)} samples)")
    return entries


def table(rows, found, pending, commit):
    lines = [BEGIN, "",
             f"Every figure in this table is from CI's run of commit {commit} (`signoff run "
             f"signoff/vanramp.toml`, its spec/values.csv); the status of a row is read from "
             f"signoff/pending.", "",
             "| row | figure | limit | values | source | status |", "|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        points = sorted(found.get(name, []), key=order)
        if points:
            unit = points[0][2]
            text = ", ".join(point_text(points))
            if unit:
                text += f" {unit}"
            source = ", ".join(sorted({NETLIST.get(p[3], p[3]) for p in points}))
        else:
            text, source = "no figure", ""
        if row.get("stretch"):
            status = "reported"
        elif name in pending:
            status = "pending"
        elif points:
            status = "met"
        else:
            raise SystemExit(f"results: row {name} has no figure and is not pending")
        lines.append(f"| {name} | {row['figure']} | {limit_text(row)} | {text} | {source} | {status} |")
    lines += ["", END]
    return "\n".join(lines)


def write(path, text):
    body = pathlib.Path(path).read_text()
    if body.count(BEGIN) != 1 or body.count(END) != 1 or body.index(BEGIN) > body.index(END):
        raise SystemExit(f"results: {path} has no single pair of results markers")
    head, rest = body.split(BEGIN)
    tail = rest.split(END)[1]
    pathlib.Path(path).write_text(head + text + tail)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    run_dir, commit = argv[1], argv[2]
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise SystemExit(f"results: {commit!r} is not a commit")
    text = table(rows_of(CONFIG), values(run_dir), pending_rows(), commit)
    for path in argv[3:] or FILES:
        write(path, text)


if __name__ == "__main__":
    main(sys.argv)
