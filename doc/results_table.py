"""Writes the datasheet's results table from the report of one whole signoff run."""
import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: written by doc/results_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"

# SOURCE OF EACH BENCH'S FIGURES
SOURCE = {
    "comp_offset": "schematic",
    "model": "model",
    "trim_rtl": "RTL",
    "trim_flow": "routed logic",
}
DEFAULT_SOURCE = "extracted core"

# Benches that run at no process corner, whose figures signoff files under tt
NO_CORNER = {
    "trim_rtl": "none",
    "trim_flow": "the flow's slow and fast libraries",
}

# "312.973 mV (at most 250) at ss_hot; 4 values from 230.17 to 312.97, 3 outside"
ITEM = re.compile(r"^(?P<value>[-+0-9.eE]+) ?(?P<unit>\S*) \((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
                  r"(; \d+ values from (?P<least>[-+0-9.eE]+) to (?P<greatest>[-+0-9.eE]+).*)?$")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), [^:]+: (?P<text>.+)$")


class TableError(RuntimeError):
    pass


def read_rows(limits_paths):
    rows = {}
    for path in limits_paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = spec
    if not rows:
        raise TableError("no [[spec]] rows in " + ", ".join(map(str, limits_paths)))
    return rows


def parse_item(text):
    match = ITEM.match(text.strip())
    if not match:
        raise TableError(f"unreadable figure: '{text}'")
    value, unit, limit, where = (match.group(key) for key in ("value", "unit", "limit", "where"))
    if limit == "no limit" and match.group("least") is not None:
        return f"{float(match.group('least')):.4g} to {float(match.group('greatest')):.4g}", unit, limit, "all runs"
    return f"{float(value):.4g}", unit, limit, where.strip()


def table(report, rows):
    spec = report["checks"]["spec"]
    judged = {item["name"]: item for item in spec["items"]}
    for note in spec.get("notes", []):
        match = STRETCH.match(note)
        if match:
            judged[match.group("name")] = {"status": "stretch", "text": match.group("text")}
    lines = ["| Row | Limit | Worst | Corner | From | Status |", "|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if name not in judged:
            raise TableError(f"row {name} is not in the report")
        item = judged[name]
        bench = row["figure"].split(".")[0]
        source = SOURCE.get(bench, DEFAULT_SOURCE)
        if item["status"] == "fail" and "pending" not in item:
            status = "FAILED"
        elif item["status"] == "fail":
            status = "missed, pending"
        elif item["status"] == "stretch":
            status = "printed (stretch)" if not ("min" in row or "max" in row) else "stretch"
        else:
            status = "met"
        try:
            value, unit, limit, where = parse_item(item["text"])
            worst = f"{value} {unit}".strip()
        except TableError:
            if item["status"] == "pass":
                raise
            worst, limit, where = item["text"], "", ""
        if item["status"] == "stretch" and ("min" in row or "max" in row):
            low, high = row.get("min"), row.get("max")
            number = float(value)
            status = "met (stretch)" if ((low is None or number >= low) and
                                         (high is None or number <= high)) else "missed (stretch)"
        if bench in NO_CORNER:
            where = NO_CORNER[bench]
        lines.append(f"| {row['about']} | {limit} | {worst} | {where} | {source} | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("report")
    parser.add_argument("--limits", nargs="+", default=["signoff/ldo.limits.toml", "signoff/ldo.toml"])
    parser.add_argument("--write", help="document whose marked table is replaced")
    arguments = parser.parse_args()
    report = json.loads(Path(arguments.report).read_text())
    text = table(report, read_rows(arguments.limits))
    if not arguments.write:
        print(text)
        return
    document = Path(arguments.write)
    content = document.read_text()
    if BEGIN not in content or END not in content:
        raise TableError(f"{document} has no table markers")
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    document.write_text(f"{head}{BEGIN}\n{text}\n{END}{tail}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, KeyError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"results_table: {error}")
