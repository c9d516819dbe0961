import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGURATIONS = ("ota1", "rosebay_droop")
NETLISTS = {"layout": "extracted ota1", "schematic": "schematic", "model": "model"}
WORST = re.compile(r"^(?P<value>[-+0-9.eE]+) (?P<unit>.*?) \((?P<limit>at (?:least|most) [-+0-9.eE]+)\)"
                   r"(?: at (?P<where>[^;]+))?")


class ResultsError(ValueError):
    pass


def rows(configuration):
    """Each row of a configuration and its included limits, in file order."""
    found = []
    path = ROOT / "signoff" / f"{configuration}.toml"
    while path:
        table = tomllib.loads(path.read_text())
        found = table.get("spec", []) + found
        include = table.get("include")
        path = ROOT / include if include else None
    return found


def typical(values, name):
    """The row's value at tt without mismatch, and the netlists its runs used."""
    at_tt = [row for row in values if row["row"] == name and row["where"] == "tt"]
    netlists = sorted({NETLISTS.get(row["netlist"], row["netlist"]) for row in values if row["row"] == name})
    return (at_tt[0]["value"] if at_tt else ""), ", ".join(netlists)


def number(text):
    return f"{float(text):.4g}"


def table(build, commit):
    lines = [f".. Written by doc/results.py from the sign-off reports of one CI run (commit {commit}); do not edit.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "   :widths: 22 14 12 22 10 20",
             "",
             "   * - Row", "     - Limit", "     - tt", "     - Worst", "     - State", "     - Run"]
    for configuration in CONFIGURATIONS:
        folder = Path(build) / configuration
        report = json.loads((folder / "report.json").read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        with open(folder / "spec" / "values.csv", newline="") as handle:
            values = list(csv.DictReader(handle))
        for row in rows(configuration):
            name = row["name"]
            if name not in items:
                raise ResultsError(f"{configuration}: no spec item {name} in the report")
            item = items[name]
            match = WORST.match(item["text"])
            value, runs = typical(values, name)
            unit = row.get("unit", "")
            if match:
                worst = f"{number(match['value'])} {unit}" + (f" ({match['where']})" if match["where"] else "")
                limit = match["limit"].replace("at least", "≥").replace("at most", "≤") + f" {unit}"
            else:
                worst = item["text"]
                limit = (f"≥ {row['min']} {unit}" if "min" in row else f"≤ {row['max']} {unit}")
            state = item["status"] + (", stretch" if row.get("stretch") else "")
            label = name if configuration == "rosebay_droop" else f"{name} ({configuration})"
            lines += [f"   * - {label}", f"     - {limit}", f"     - {number(value) + ' ' + unit if value else ''}",
                      f"     - {worst}", f"     - {state}", f"     - {runs}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: results.py BUILD_SIGNOFF_FOLDER COMMIT", file=sys.stderr)
        return 2
    try:
        text = table(argv[1], argv[2])
    except (OSError, KeyError, ValueError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "results.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
