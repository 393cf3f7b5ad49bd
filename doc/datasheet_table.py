"""Writes the table of rows into doc/datasheet.md from the spec/values.csv that `signoff run` left."""

import csv
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot")
START = "<!-- rows: written by doc/datasheet_table.py from the CI run; edit that, not this table -->"
END = "<!-- end of rows -->"


def rows_of(config):
    """Every [[spec]] of a configuration and of what it includes, in file order."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def read_values(path):
    if not os.path.exists(path):
        sys.exit(f"no {path}: run make test first")
    values = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append(entry)
    return values


def number(text):
    value = float(text)
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) + f" {row.get('unit', '')}".rstrip()
    return text + (" (stretch)" if row.get("stretch") else "")


CONFIGS = ("signoff/ortolan_slot.toml", "signoff/cdac.toml", "signoff/comparator.toml", "signoff/sample_tg.toml",
           "signoff/cdac_driver.toml", "signoff/sr_latch.toml", "signoff/late_join.toml")


def source(row, config):
    """Every leaf of the converter is drawn and simulated from its extraction; the boundary stdcells stay the kit's."""
    bench = row["figure"].split(".")[0]
    if bench in ("model", "model_dnl"):
        return f"model, characterized on the extracted leaves ({bench})"
    if bench in ("rtl_bench", "rtl_reset", "flow"):
        return f"logic ({bench})"
    if config == CONFIGS[0]:
        return f"extracted leaves ({bench})"
    return f"extracted block ({bench})"


def cells(row, entries):
    by_corner = {corner: [] for corner in CORNERS}
    other = []
    for entry in entries:
        where = entry["where"]
        corner, _, statistic = where.partition(", ")
        if where in by_corner:
            by_corner[where].append(number(entry["value"]))
        elif statistic and corner in by_corner:
            by_corner[corner].append(f"{number(entry['value'])} ({statistic})")
        elif re.fullmatch(r"\w+ sample \d+", where):
            by_corner.setdefault(where.split()[0], []).append(entry)
        else:
            other.append(f"{number(entry['value'])} at {where}")
    text = []
    for corner in CORNERS:
        found = by_corner[corner]
        if found and isinstance(found[0], dict):
            values = [float(entry["value"]) for entry in found]
            text.append(f"{min(values):.4g} to {max(values):.4g} over {len(values)} seeds")
        else:
            text.append(", ".join(found))
    if other:
        text[-1] = "; ".join(part for part in [text[-1], *other] if part)
    return text


def table(config, values):
    lines = ["| row | limit | tt | slow_hot | slow_cold | fast_hot | from |", "|---|---|---|---|---|---|---|"]
    for row in rows_of(config):
        entries = values.get(row["name"], [])
        if not entries:
            lines.append(f"| {row['name']} | {limit(row)} | not run | | | | |")
            continue
        lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells(row, entries)) + f" | {source(row, config)} |")
    return lines


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff")
    parts = []
    for config in CONFIGS:
        name = os.path.splitext(os.path.basename(config))[0]
        parts += [f"Configuration `{config}`:", ""]
        parts += table(config, read_values(os.path.join(run, name, "spec", "values.csv"))) + [""]
    path = os.path.join(HERE, "datasheet.md")
    text = open(path).read()
    if text.count(START) != 1 or text.count(END) != 1:
        sys.exit(f"{path} needs exactly one pair of row markers")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    with open(path, "w") as handle:
        handle.write(head + START + "\n" + "\n".join(parts) + END + tail)


if __name__ == "__main__":
    main()
