#!/usr/bin/env python3
"""Sign-off's arcs and reference figures for doc/nldm.rst, from the report.json of a sign-off run.

It prints what sign-off measured: for each cell, its delay and slew items with the largest difference
between the table and ngspice, and its capacitance items as sign-off printed them, then the kit median
of each corner that the run had a lib at, and the signed median of each table kind from the run's
models/reference.CORNER.csv. It judges nothing: the verdict of every item is sign-off's.
"""
import csv
import json
import re
import statistics
import sys
from pathlib import Path

from probe_tables import table


def difference(item):
    # The table against ngspice, in ps and percent of ngspice; sign-off gives one ngspice value per side state
    ngspice = max(item["ngspice_ps"])
    return item["table_ps"] - ngspice, 100.0 * (item["table_ps"] / ngspice - 1.0)


def arcs_table(items):
    cells = list(dict.fromkeys(i["name"].split("/")[0] for i in items))
    rows = []
    for cell in cells:
        mine = [i for i in items if i["name"].startswith(cell + "/")]
        for kind in ["delay", "slew"]:
            timed = [i for i in mine if i["name"].split("/")[2] == kind]
            if not timed:
                sys.exit(f"{cell} has no {kind} item")
            passed = sum(1 for i in timed if i["status"] == "pass")
            worst_pct = max(timed, key=lambda i: abs(difference(i)[1]))
            worst_ps = max(timed, key=lambda i: abs(difference(i)[0]))
            rows.append([
                cell.split("__")[-1],
                kind,
                f"{passed} of {len(timed)}",
                f"{difference(worst_pct)[1]:+.2f}% ({'/'.join(worst_pct['name'].split('/')[3:])})",
                f"{difference(worst_ps)[0]:+.2f} ps ({'/'.join(worst_ps['name'].split('/')[3:])})",
            ])
    return table(["Cell", "Table", "Passed", "Largest difference in %", "Largest difference in ps"], rows)


def capacitance_table(items):
    rows = []
    pattern = re.compile(r"capacitance is ([\d.]+) fF; charge over swing in ngspice is ([\d.]+) to ([\d.]+) fF")
    for item in items:
        parts = item["name"].split("/")
        if parts[2] != "capacitance":
            continue
        match = pattern.search(item["text"])
        if not match:
            sys.exit(f"unread capacitance item {item['name']}: {item['text']}")
        rows.append([parts[0].split("__")[-1], parts[3], match.group(1), f"{match.group(2)} to {match.group(3)}", item["status"]])
    return table(["Cell", "Pin", "Liberty fF", "ngspice fF (sign-off)", "Item"], rows)


def signed_table(folder):
    # Signed median of HELVA's table over the kit's, per corner and table kind
    rows = []
    for path in sorted(Path(folder).glob("models/reference.*.csv")):
        corner = path.name.split(".")[1]
        with open(path) as handle:
            entries = list(csv.DictReader(handle))
        if not entries:
            sys.exit(f"{path} holds no entry")
        line = [corner, str(len(entries))]
        for kind in ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]:
            errors = [float(e["own_ps"]) / float(e["kit_ps"]) - 1.0 for e in entries if e["table"] == kind]
            line.append(f"{100.0 * statistics.median(errors):+.1f}%")
        rows.append(line)
    return table(["Corner", "Entries", "cell_rise", "cell_fall", "rise_transition", "fall_transition"], rows)


def main(report):
    data = json.loads(Path(report).read_text())
    checks = data["checks"]
    if "arcs" in checks:
        items = checks["arcs"]["items"]
        print(arcs_table([i for i in items if "table_ps" in i]))
        print()
        print(capacitance_table(items))
        print()
    print(signed_table(Path(report).parent))
    print()
    for name, value in sorted(data["figures"].items()):
        if name.startswith("kit_median_error_"):
            print(f"{name} = {value:.3f}")
    for item in checks.get("reference", {}).get("items", []):
        print(f"reference {item['name']}: {item['status']}, {item['text']}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: doc/liberty_tables.py build/signoff/NAME/report.json")
    main(sys.argv[1])
