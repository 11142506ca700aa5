#!/usr/bin/env python3
"""Writes doc/yield.md from the sampled range-sweep runs that make yield leaves in build/yield."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sweep_summary import spec_rows  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
BENCH = "sweep_range"
ROWS = {"span_samples": "span_db", "deviation_samples": "deviation_db"}
POINTS = [("0.3", "iout_0p3_ua"), ("0.6", "iout_0p6_ua"), ("0.9", "iout_0p9_ua")]
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# READING ONE CORNER
def read_rows(path, corner):
    """{row: {sample: value}} for the sampled rows in values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    found = {row: {} for row in ROWS}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: unexpected header {reader.fieldnames}")
        for record in reader:
            if record["row"] not in ROWS:
                continue
            match = SAMPLE.match(record["where"] or "")
            if not match or match.group(1) != corner:
                raise ValueError(f"{path}: point '{record['where']}' is not a sample at {corner}")
            try:
                found[record["row"]][int(match.group(2))] = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: unparsed line {record}") from None
    for row, values in found.items():
        if not values:
            raise ValueError(f"{path}: no samples of {row}")
    if found["span_samples"].keys() != found["deviation_samples"].keys():
        raise ValueError(f"{path}: the two rows hold different samples")
    return found


def read_figures(path):
    """The figures that the bench's post script printed for one sample."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            raise ValueError(f"{path}: unparsed line '{line}'")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: unparsed line '{line}'") from None
    missing = [name for _, name in POINTS if name not in figures] + [name for name in ROWS.values() if name not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return figures


def netlist_source(folder):
    """'extracted core' or 'schematic core', with the blocks simulated from their schematics."""
    netlists = Path(folder) / "netlists"
    core = netlists / "core.spice"
    if not core.is_file():
        raise ValueError(f"{netlists}: no core netlist")
    first = core.read_text().split("\n", 1)[0]
    schematics = sorted(path.name.removesuffix(".schematic.spice") for path in netlists.glob("*.schematic.spice"))
    kind = "extracted core" if "extracted" in first else "schematic core"
    return kind, schematics


def read_corner(folder, corner):
    folder = Path(folder)
    commit_file = folder.parent / f"{corner}.commit"
    if not commit_file.is_file() or not commit_file.read_text().strip():
        raise ValueError(f"{commit_file}: missing")
    rows = read_rows(folder / "spec" / "values.csv", corner)
    samples = sorted(rows["span_samples"])
    figures = {}
    for sample in samples:
        found = read_figures(folder / "spec" / BENCH / f"{corner}_sample_{sample}" / "post.log")
        for row, name in ROWS.items():
            if abs(found[name] - rows[row][sample]) > 1e-3 * abs(rows[row][sample]) + 1e-4:
                raise ValueError(f"{corner} sample {sample}: {name} {found[name]} in post.log, {rows[row][sample]} in values.csv")
        figures[sample] = found
    kind, schematics = netlist_source(folder)
    return {"commit": commit_file.read_text().strip(), "samples": samples, "figures": figures,
            "source": kind, "schematics": schematics}


# STATISTICS
def holds(value, row):
    return value >= row.get("min", -np.inf) and value <= row.get("max", np.inf)


def worst(values, row):
    """The value nearest to failing its row: the least for a lower limit, the greatest for an upper."""
    if "min" in row and "max" in row:
        raise ValueError(f"row {row['name']} has two limits, no single worst")
    return min(values) if "min" in row else max(values)


def stats(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise ValueError("fewer than two samples, no sigma")
    return values.min(), values.max(), values.mean(), values.std(ddof=1)


def to_db(current_ua):
    if current_ua <= 0:
        raise ValueError(f"output {current_ua} uA is not positive")
    return 20 * np.log10(current_ua)


def block_list(blocks):
    if not blocks:
        return "no other block"
    names = list(blocks)
    return (", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]) + " blocks"


def limit_text(row):
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


# DOCUMENT
def document(results, rows):
    commits = sorted({result["commit"] for result in results.values()})
    sources = sorted({(result["source"], tuple(result["schematics"])) for result in results.values()})
    source_text = " and ".join(f"the {kind} with the schematics of {block_list(blocks)}" for kind, blocks in sources)
    span_row, deviation_row = rows["span_samples"], rows["deviation_samples"]
    count = {corner: len(result["samples"]) for corner, result in results.items()}
    lines = [
        "# Yield over mismatch",
        "",
        f"Generated by scripts/yield.py from `make yield` on commit {', '.join(commits)}. Do not edit by hand.",
        "",
        f"Every figure comes from signoff sim of the {BENCH} bench on mismatch samples of fixed seeds "
        f"(1 to {max(max(result['samples']) for result in results.values())}) at each corner, simulated on {source_text}.",
        "CI holds both rows at all three corners on the same seeds, so this table repeats its samples in one place.",
        "",
        "## Samples that hold each row",
        "",
        f"| Corner | Samples | span_samples ({limit_text(span_row)} dB) | deviation_samples ({limit_text(deviation_row)} dB) | Both |",
        "|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        figures = result["figures"].values()
        span_held = [holds(item["span_db"], span_row) for item in figures]
        deviation_held = [holds(item["deviation_db"], deviation_row) for item in figures]
        both = sum(a and b for a, b in zip(span_held, deviation_held))
        lines.append(f"| {corner} | {count[corner]} | {sum(span_held)} | {sum(deviation_held)} | {both} |")

    lines += ["", "## Span and deviation", "",
              "| Corner | Span worst dB | Span mean dB | Span sigma dB | Deviation worst dB | Deviation mean dB | Deviation sigma dB |",
              "|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        cells = []
        for row, name in (("span_samples", "span_db"), ("deviation_samples", "deviation_db")):
            values = [item[name] for item in result["figures"].values()]
            _, _, mean, sigma = stats(values)
            cells += [f"{worst(values, rows[row]):.2f}", f"{mean:.2f}", f"{sigma:.2f}"]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")

    lines += ["", "## Output current", "",
              "Iout in dB re 1 uA. The least and greatest are given because the worst is the greatest at 0.3 V and the least at 0.9 V.",
              "",
              "| Corner | vctrl V | Least dB | Greatest dB | Mean dB | Sigma dB |",
              "|---|---|---|---|---|---|"]
    for corner, result in results.items():
        for point, name in POINTS:
            least, greatest, mean, sigma = stats([to_db(item[name]) for item in result["figures"].values()])
            lines.append(f"| {corner} | {point} | {least:.2f} | {greatest:.2f} | {mean:.2f} | {sigma:.2f} |")

    failures = []
    for corner, result in results.items():
        for sample, item in result["figures"].items():
            missed = [row for row, name in ROWS.items() if not holds(item[name], rows[row])]
            if missed:
                failures.append(f"| {corner} | {sample} | {item['span_db']:.2f} | {item['deviation_db']:.2f} | "
                                f"{to_db(item['iout_0p3_ua']):.2f} | {to_db(item['iout_0p9_ua']):.2f} | {', '.join(missed)} |")
    lines += ["", "## Failures", ""]
    if failures:
        lines += ["| Corner | Sample | Span dB | Deviation dB | Iout 0.3 V dB | Iout 0.9 V dB | Rows missed |",
                  "|---|---|---|---|---|---|---|"] + failures
    else:
        lines.append("Every sample holds both rows at every corner.")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: yield.py RUN_FOLDER CONFIG TARGET_MD", file=sys.stderr)
        return 2
    runs, config, target = Path(argv[0]), argv[1], Path(argv[2])
    try:
        rows = spec_rows(config)
        missing = [row for row in ROWS if row not in rows]
        if missing:
            raise ValueError(f"{config}: no row {', '.join(missing)}")
        results = {corner: read_corner(runs / corner, corner) for corner in CORNERS}
        text = document(results, rows)
    except (OSError, ValueError) as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    print(f"yield: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
