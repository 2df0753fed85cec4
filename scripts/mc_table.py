import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast", "slow_hot", "fast_cold")

# Figures in table order, with their kind
FIGURES = (
    ("band", "int"),
    ("corner", "corner"),
    ("draws", "int"),
    ("unfinished", "int"),
    ("code_mean", "real"),
    ("code_sigma", "real"),
    ("amp_error_mean_mv", "real"),
    ("amp_error_3sigma_mv", "real"),
    ("amp_min_v", "real"),
    ("amp_max_v", "real"),
    ("outside_0v8_1v1", "int"),
)
KINDS = dict(FIGURES)

FIGURE_LINE = re.compile(r"^(\w+) =(.*)$")
INTEGER = re.compile(r"^[0-9]+$")
REAL = re.compile(r"^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$")


class TableError(Exception):
    pass


def check(name, value, kind, where):
    if kind == "int":
        ok = INTEGER.match(value)
    elif kind == "real":
        ok = REAL.match(value) and math.isfinite(float(value))
    else:
        ok = value in CORNERS
    if not ok:
        raise TableError(f"{where}: {name} = '{value}' is not a valid {kind}")
    return value


def parse_log(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such log")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in KINDS:
            continue
        name, value = match.group(1), match.group(2).strip()
        where = f"{path}:{number}"
        if name in found:
            raise TableError(f"{where}: {name} printed a second time")
        found[name] = check(name, value, KINDS[name], where)
    missing = [name for name, _ in FIGURES if name not in found]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    if int(found["band"]) > 3:
        raise TableError(f"{path}: band {found['band']} is not 0 to 3")
    return found


def table(paths, command):
    rows = []
    seen = {}
    for path in paths:
        row = parse_log(path)
        key = (row["band"], row["corner"])
        if key in seen:
            raise TableError(f"{path}: band {key[0]} at {key[1]} already read from {seen[key]}")
        seen[key] = path
        rows.append(row)
    out = io.StringIO()
    out.write(f"# {command}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow([name for name, _ in FIGURES])
    for row in rows:
        writer.writerow([row[name] for name, _ in FIGURES])
    return out.getvalue()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the calibration Monte Carlo logs")
    parser.add_argument("logs", nargs="+")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--command", required=True, help="the command that wrote the table, for its first line")
    args = parser.parse_args(argv)
    try:
        text = table(args.logs, args.command)
    except TableError as error:
        print(f"mc_table: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
