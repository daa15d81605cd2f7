"""The results table of the README and the datasheet, from one sign-off run's figures.

usage: results.py LABEL RUN [RUN ...]
Each RUN is a signoff output folder (build/signoff/scout_bias) whose spec/values.csv is read, with the
rows and limits of the configuration of the same name in signoff/. The table goes into README.md
between its results markers and into doc/results.rst, both marked as made from LABEL.
"""
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results: made by doc/results.py -->", "<!-- end of results -->"


class ResultsError(Exception):
    pass


def tables_of(config, key):
    """The [[key]] tables of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(ROOT, config).read_text())
    found = []
    if "include" in data:
        for name in [data["include"]] if isinstance(data["include"], str) else data["include"]:
            found += tables_of(name, key)
    return found + data.get(key, [])


def rows_of(config):
    return tables_of(config, "spec")


def holds_array(bench):
    """Whether a bench simulates the drawn array: a command that lists it, or a deck with an instance of
    it or of a level above it."""
    if "command" in bench:
        return "dac_array" in bench.get("cell", [])
    deck = Path(ROOT, bench["deck"]).read_text()
    return re.search(r"^[X+].*\s(scout_bias|scout_bias_core|dac_array)\s*$", deck, re.M | re.I) is not None


# signoff's names of what was simulated; in the models configuration it calls every row's netlist
# schematic, though the drawn array is simulated extracted wherever a bench holds it
VIEWS = {"layout": "extracted", "configured": "logic or flow"}


def view(netlist, bench):
    if netlist == "schematic":
        return "extracted array" if bench is not None and holds_array(bench) else "schematic"
    if netlist not in VIEWS:
        raise ResultsError(f"unknown netlist {netlist!r}")
    return VIEWS[netlist]


def figures(text):
    """row name -> [(where, value, unit, netlist)] from a values.csv."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise ResultsError(f"values.csv columns {reader.fieldnames}")
    found = {}
    for line in reader:
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ResultsError(f"row {line['row']} at {line['where']}: value {line['value']!r} is no number")
        if not math.isfinite(value):
            raise ResultsError(f"row {line['row']} at {line['where']}: value {line['value']} is not finite")
        found.setdefault(line["row"], []).append((line["where"], value, line["unit"], line["netlist"]))
    if not found:
        raise ResultsError("values.csv holds no figure")
    return found


def margin(row, value):
    """How far a value lies inside its limits, in the row's unit; negative outside."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    if not sides:
        raise ResultsError(f"row {row['name']} has no limit")
    return min(sides)


# what a bench holds that the locked row's title leaves out
CONDITIONS = {"wakeup": "after 0.5 us of sleep"}


def title(row):
    about = row.get("about", row["name"])
    return f"{about} ({CONDITIONS[row['name']]})" if row["name"] in CONDITIONS else about


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def judge(row, values, pending, bench=None):
    """One table line: the worst value, where it was, the range, the view and the status."""
    worst = min(values, key=lambda item: margin(row, item[1]))
    views = sorted({view(item[3], bench) for item in values})
    least, greatest = min(item[1] for item in values), max(item[1] for item in values)
    met = margin(row, worst[1]) >= 0
    status = "met" if met else "missed"
    if row.get("stretch"):
        status += " (stretch)"
    elif not met and row["name"] in pending:
        status += " (pending)"
    return {"about": title(row), "limit": limit_text(row), "unit": row.get("unit", ""),
            "worst": f"{worst[1]:.4g}", "where": worst[0], "range": f"{least:.4g} to {greatest:.4g}",
            "view": ", ".join(views), "status": status}


def pending_rows(text):
    """Row names that stand in signoff/pending under NAME:spec:ROW."""
    names = set()
    for line in text.splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            names.add(parts[2])
    return names


def table(runs, pending):
    lines = []
    for run in runs:
        config = Path("signoff", f"{run.name}.toml")
        values_file = Path(run, "spec", "values.csv")
        if not values_file.is_file():
            raise ResultsError(f"{values_file} is missing")
        found = figures(values_file.read_text())
        benches = {bench["name"]: bench for bench in tables_of(config, "bench")}
        for row in rows_of(config):
            if row["name"] in found:
                lines.append(judge(row, found[row["name"]], pending, benches.get(row["figure"].split(".")[0])))
            else:
                lines.append({"about": title(row), "limit": limit_text(row),
                              "unit": row.get("unit", ""), "worst": "none", "where": "", "range": "",
                              "view": "", "status": "not measured (pending)" if row["name"] in pending
                              else "not measured"})
    return lines


COLUMNS = [("about", "Row"), ("limit", "Limit"), ("unit", "Unit"), ("worst", "Worst"), ("where", "Where"),
           ("range", "Range"), ("view", "View"), ("status", "Status")]


def markdown(lines, label):
    text = [BEGIN, f"Made by `doc/results.py` from {label}.", "",
            "| " + " | ".join(title for _, title in COLUMNS) + " |",
            "|" + "---|" * len(COLUMNS)]
    text += ["| " + " | ".join(line[key] for key, _ in COLUMNS) + " |" for line in lines]
    return "\n".join(text + [END])


def rst(lines, label):
    text = [f".. made by doc/results.py from {label}", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [[title for _, title in COLUMNS]] + [[line[key] for key, _ in COLUMNS] for line in lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(text) + "\n"


def place(readme, block):
    if readme.count(BEGIN) != 1 or readme.count(END) != 1 or readme.index(BEGIN) > readme.index(END):
        raise ResultsError("README.md needs one pair of results markers")
    return readme[:readme.index(BEGIN)] + block + readme[readme.index(END) + len(END):]


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    label, runs = arguments[0], [Path(run) for run in arguments[1:]]
    try:
        lines = table(runs, pending_rows(Path(ROOT, "signoff", "pending").read_text()))
        readme = Path(ROOT, "README.md")
        readme.write_text(place(readme.read_text(), markdown(lines, label)))
        Path(ROOT, "doc", "results.rst").write_text(rst(lines, label))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
