#!/usr/bin/env python3
"""Results table of one signoff run, written into README.md and doc/datasheet.md, and the
bandwidth over the operating points, written into doc/rtl.md, doc/model.md and doc/datasheet.md.

usage: python3 bench/results.py RUN_DIR COMMIT [FILE ...]

RUN_DIR is the run folder of `signoff run signoff/vanramp.toml` (build/signoff/vanramp), whose
spec/values.csv holds every row's figure at every point it ran, and whose spec/model/CORNER/
command.log holds what the model bench printed at each corner. Each table goes between its
markers below in each FILE that has them (by default README.md and the three documents). A
row's status is read from signoff/pending, never judged here: the run ended OPEN or PASS, so a
row not on the list passed at every point.
"""

import csv
import pathlib
import re
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from model import BW_POINTS, point_label  # noqa: E402

BEGIN = "<!-- results table: written by bench/results.py, do not edit by hand -->"
END = "<!-- end of results table -->"
CORNERS = ["tt", "slow", "fast", "sf_cold", "fs_cold"]
FILES = ["README.md", "doc/datasheet.md", "doc/rtl.md", "doc/model.md"]
BW_BEGIN = "<!-- bandwidth table: written by bench/results.py, do not edit by hand -->"
BW_END = "<!-- end of bandwidth table -->"
BW_LINE = re.compile(r"^bw_(n\d+(?:to\d+)?)_(mhz|band|trim|seed_min_mhz|seed_max_mhz) = (\S+)$")
CONFIG = "signoff/vanramp.toml"
PENDING = "signoff/pending"
NETLIST = {"schematic": "schematic", "extracted": "extracted", "model": "model"}
BW_FIGURE = "model.bw_mhz"
BW_LABELS = [point_label(*point) for point in BW_POINTS]  # the model bench's operating points, in its order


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
    """One entry a point; mismatch samples at a corner ("tt sample 3") and several values at one
    point (the model's operating points) as their range."""
    groups = {}
    for where, value, _, _ in points:
        m = re.fullmatch(r"(\S+) sample \d+", where)
        key = (m.group(1), "samples") if m else (where, "values")
        groups.setdefault(key, []).append(value)
    entries = []
    for (where, kind), got in groups.items():
        if kind == "values" and len(got) == 1:
            entries.append(f"{where} {got[0]:.6g}")
        else:
            entries.append(f"{where} {min(got):.6g} to {max(got):.6g} ({len(got)} {kind})")
    return entries


def operating_text(row, points):
    """The bandwidth row's text when the run printed no bw_mhz at some corner (a point there gave
    no figure): the lowest figure at each corner, from the operating points, and whether any
    point's figure lies outside the row's limit."""
    outside = [corner for corner, got in points.items()
               if any(("min" in row and value["mhz"] < row["min"]) or ("max" in row and value["mhz"] > row["max"])
                      for value in got.values())]
    lowest = []
    for corner, got in points.items():
        low = min(got, key=lambda label: got[label]["mhz"])
        lowest.append(f"{corner} {got[low]['mhz']:.3g} ({point_name(low)})")
    head = (f"missed at {', '.join(outside)}" if outside else "within the limit at every point with a figure")
    return (f"{head}; no bw_mhz, since points gave no figure (bandwidth table); lowest at each corner: "
            f"{', '.join(lowest)} MHz")


def table(rows, found, pending, commit, operating=None):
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
        elif row["figure"] == BW_FIGURE and operating:
            text, source = operating_text(row, operating), "model"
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


def operating_points(run_dir, corners=CORNERS):
    """{corner: {label: {figure: value}}} from the bw_LABEL_FIGURE lines that the model bench
    printed at each corner (spec/model/CORNER/command.log)."""
    found = {}
    for corner in corners:
        path = pathlib.Path(run_dir) / "spec" / "model" / corner / "command.log"
        if not path.is_file():
            raise SystemExit(f"results: no {path}")
        points = {}
        for line in path.read_text().splitlines():
            m = BW_LINE.match(line.strip())
            if m:
                try:
                    points.setdefault(m.group(1), {})[m.group(2)] = float(m.group(3))
                except ValueError:
                    raise SystemExit(f"results: {path}: {line!r}")
        if not points:
            raise SystemExit(f"results: {path} holds no operating point's bandwidth")
        found[corner] = points
    return found


def point_name(label):
    m = re.fullmatch(r"n(\d+)(?:to(\d+))?", label)
    return f"N = {m.group(1)}" if not m.group(2) else f"N = {m.group(2)} after {m.group(1)}"


def bandwidth_table(found, commit):
    """The lowest and highest bandwidth at each corner with their operating points, the figure at
    800 MHz and the operating points of the model bench (BW_POINTS) that printed no figure; a
    point without its band, trim or bandwidth fails."""
    lines = [BW_BEGIN, "",
             f"Every figure in this table is from CI's run of commit {commit} (`signoff run "
             f"signoff/vanramp.toml`, the model bench's lines at each corner). An operating point is "
             f"the calibrated start at N, or N written in LOCK after the start at 16.", "",
             "| corner | points | lowest (point, band, trim) | highest (point, band, trim) | 800 MHz (band, trim) | no figure |",
             "|---|---|---|---|---|---|"]
    for corner, points in found.items():
        for label, got in points.items():
            if not {"mhz", "band", "trim"} <= got.keys():
                raise SystemExit(f"results: {corner} {label} lacks its band, trim or bandwidth")
        low = min(points, key=lambda label: points[label]["mhz"])
        high = max(points, key=lambda label: points[label]["mhz"])

        def entry(label):
            got = points[label]
            return f"{got['mhz']:.3g} MHz ({point_name(label)}, {got['band']:.0f}, {got['trim']:.0f})"

        top = entry("n16") if "n16" in points else "no figure"
        absent = [point_name(label) for label in BW_LABELS if label not in points]
        lines.append(f"| {corner} | {len(points)} | {entry(low)} | {entry(high)} | {top.replace('N = 16, ', '')} "
                     f"| {', '.join(absent) or 'none'} |")
    lines += ["", BW_END]
    return "\n".join(lines)


def write(path, text, begin=BEGIN, end=END):
    body = pathlib.Path(path).read_text()
    if body.count(begin) != 1 or body.count(end) != 1 or body.index(begin) > body.index(end):
        raise SystemExit(f"results: {path} has no single pair of markers {begin}")
    head, rest = body.split(begin)
    tail = rest.split(end)[1]
    pathlib.Path(path).write_text(head + text + tail)


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    run_dir, commit = argv[1], argv[2]
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise SystemExit(f"results: {commit!r} is not a commit")
    operating = operating_points(run_dir)
    text = table(rows_of(CONFIG), values(run_dir), pending_rows(), commit, operating)
    bandwidth = bandwidth_table(operating, commit)
    written = 0
    for path in argv[3:] or FILES:
        body = pathlib.Path(path).read_text()
        if BEGIN in body:
            write(path, text)
            written += 1
        if BW_BEGIN in body:
            write(path, bandwidth, BW_BEGIN, BW_END)
            written += 1
        if BEGIN not in body and BW_BEGIN not in body:
            raise SystemExit(f"results: {path} has neither table's markers")
    print(f"results: {written} tables written")


if __name__ == "__main__":
    main(sys.argv)
