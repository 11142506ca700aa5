#!/usr/bin/env python3
"""Last lines of make sweep, read from the spec folder that signoff sim left."""

import csv
import fnmatch
import re
import sys
import tomllib
from pathlib import Path

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed)( on the \w+)?( \(stretch\))?$")


# INPUTS
def spec_rows(config):
    """Every [[spec]] of a configuration and of the files that it includes, by name."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{config}: unreadable ({error})") from None
    rows = {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(spec_rows(Path(name)))
    for row in data.get("spec", []):
        rows[row["name"]] = row
    return rows


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no rows")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if cells[0] != HEADER or set(lines[1]) - set("|-"):
        raise ValueError(f"{path}: unexpected header {lines[0]}")
    table = []
    for line, row in zip(lines[2:], cells[2:]):
        if len(row) != len(HEADER):
            raise ValueError(f"{path}: unparsed line {line}")
        entry = dict(zip(HEADER, row))
        status = STATUS.match(entry["Status"])
        try:
            entry["worst"] = float(entry["Worst"])
        except ValueError:
            status = None
        if not status:
            raise ValueError(f"{path}: undecided line {line}")
        entry["met"] = status.group(1) == "met"
        table.append(entry)
    return table


def read_values(path):
    """{row: [(where, value), ...]} from values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: unexpected header {reader.fieldnames}")
        for record in reader:
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unparsed line {record}") from None
    if not values:
        raise ValueError(f"{path}: no rows")
    return values


def pending_rows(path, design="legexpo"):
    """Row patterns that stand in the pending list under design:spec:ROW."""
    patterns = []
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatch(design, parts[0]):
            patterns.append(parts[2])
    return patterns


# ROWS
def is_pending(name, pending):
    return any(fnmatch.fnmatch(name, pattern) for pattern in pending)


def is_moved(where, corner):
    """Whether a point is the corner moved by a row's `at`; a point at another corner is refused."""
    words = where.split()
    if not words or words[0] != corner:
        raise ValueError(f"point '{where}' is not at corner {corner}")
    return any("=" in word for word in words[1:])


def join(table, values, rows):
    """Name each line of table.md by its row's about text, checked against values.csv."""
    joined = []
    for entry in table:
        names = [name for name, row in rows.items() if row.get("about", name) == entry["Row"]]
        matches = []
        for name in names:
            for where, value in values.get(name, []):
                if where == entry["Where"] and abs(value - entry["worst"]) <= 1e-3 * abs(value) + 1e-4:
                    matches.append(name)
                    break
        if len(matches) != 1:
            raise ValueError(f"row '{entry['Row']}' at {entry['Where']} matches {len(matches)} rows of values.csv")
        joined.append(dict(entry, name=matches[0], points=values[matches[0]]))
    return joined


def not_run(rows, values):
    """Rows of the benches that ran which have no value. A row moved with `at` is listed, because
    the main job's own configuration leaves those rows to signoff run, and any other row is refused."""
    benches = {rows[name]["figure"].split(".")[0] for name in values if name in rows}
    missing = [name for name, row in rows.items()
               if row["figure"].split(".")[0] in benches and name not in values]
    unmoved = [name for name in missing if "at" not in rows[name]]
    if unmoved:
        raise ValueError(f"rows {', '.join(unmoved)} were not run")
    return missing


def moved_points(row):
    """The points of a row moved with `at`, as its corners and settings."""
    settings = " ".join(f"{name}={','.join(str(value) for value in values) if isinstance(values, list) else values}"
                        for name, values in row["at"].items())
    return f"{', '.join(row.get('corners', ['every corner']))} {settings}"


def holds(value, row):
    return value >= row.get("min", -float("inf")) and value <= row.get("max", float("inf"))


def summary(joined, rows, corner, pending, skipped=()):
    """Lines of the summary and whether every binding row at the corner is met. The skipped rows
    are crossing rows that were not run, listed apart and never judged."""
    at_corner, moved, elsewhere = [], [], []
    for entry in joined:
        row = rows[entry["name"]]
        if is_moved(entry["Where"], corner):
            moved.append(entry)
        elif "corners" in row and corner not in row["corners"]:
            elsewhere.append(entry)
        else:
            at_corner.append(entry)

    def describe(entry):
        text = f"{entry['name']} {entry['Worst']} {entry['Unit']} ({entry['Limit']})"
        if entry["Where"] != corner:
            text += f" at {entry['Where']}"
        if rows[entry["name"]].get("stretch"):
            text += ", stretch"
        if not entry["met"] and is_pending(entry["name"], pending):
            text += ", pending"
        return text

    lines = [f"ROWS AT {corner}"]
    lines += [f"  {'met' if entry['met'] else 'MISSED':6} {describe(entry)}" for entry in at_corner]
    if elsewhere:
        lines.append(f"ROWS OF OTHER CORNERS, RUN AT {corner} FOR REFERENCE")
        lines += [f"  {'met' if entry['met'] else 'missed':6} {describe(entry)} (the row is held at "
                  f"{', '.join(rows[entry['name']]['corners'])} only)" for entry in elsewhere]
    missed_moved = [entry for entry in moved if not entry["met"]]
    if moved:
        lines.append(f"CROSSING ROWS, THEIR `at` APPLIED TO {corner}")
        for entry in missed_moved:
            row = rows[entry["name"]]
            points = [(where, value) for where, value in entry["points"] if not holds(value, row)]
            if entry["Where"] not in [where for where, _ in points]:
                raise ValueError(f"row {entry['name']} is missed in table.md but its worst point holds its limit")
            for where, value in points:
                lines.append(f"  MISSED {entry['name']} {value:.5g} {entry['Unit']} ({entry['Limit']}) at {where}"
                             + (", pending" if is_pending(entry["name"], pending) else ""))
        met_moved = [entry["name"] for entry in moved if entry["met"]]
        if met_moved:
            lines.append(f"  met    {', '.join(met_moved)}")

    if skipped:
        lines.append("CROSSING ROWS, NOT RUN BY make sweep")
        lines += [f"  NOT RUN {name} at {moved_points(rows[name])}" for name in skipped]

    binding = [entry for entry in at_corner if not rows[entry["name"]].get("stretch")]
    failed = [entry["name"] for entry in binding if not entry["met"]]
    stretch = [entry["name"] for entry in at_corner if rows[entry["name"]].get("stretch") and not entry["met"]]
    if failed:
        verdict = f"make sweep: at {corner} {len(failed)} of {len(binding)} binding rows miss ({', '.join(failed)})"
    else:
        verdict = f"make sweep: at {corner} all {len(binding)} binding rows are met"
    if stretch:
        verdict += f", and the stretch rows {', '.join(stretch)} miss"
    if moved:
        verdict += f". At the moved points {len(missed_moved)} of {len(moved)} crossing rows miss, listed above"
    if skipped:
        verdict += f". The {len(skipped)} crossing rows listed above were not run (signoff run holds them)"
    lines.append(verdict + ".")
    return lines, not failed


def main(argv):
    if len(argv) != 2:
        print("usage: sweep_summary.py SPEC_FOLDER CORNER", file=sys.stderr)
        return 2
    folder, corner = Path(argv[0]), argv[1]
    try:
        rows = spec_rows("signoff/legexpo.toml")
        values = read_values(folder / "values.csv")
        joined = join(read_table(folder / "table.md"), values, rows)
        lines, met = summary(joined, rows, corner, pending_rows("signoff/pending"), not_run(rows, values))
    except (OSError, ValueError) as error:
        print(f"make sweep: no summary, {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
