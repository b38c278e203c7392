#!/usr/bin/env python3
"""Effort model tables for doc/effort.rst, from build/effort/CORNER.csv and CORNER.misses.csv."""
import csv
import sys
from pathlib import Path

from probe_tables import table

CORNERS = ["tt", "ss", "ff"]


def read(build):
    # Read the written table and the misses of every corner
    rows = {}
    for corner in CORNERS:
        for name, missed in ((f"{corner}.csv", False), (f"{corner}.misses.csv", True)):
            path = Path(build) / "effort" / name
            print(f"reading {path}", file=sys.stderr)
            with open(path) as handle:
                for row in csv.DictReader(handle):
                    row["missed"] = missed
                    rows[(row["cell"], row["arc"], row["edge"], corner)] = row
    if not rows:
        sys.exit("no effort rows were found")
    return rows


def main(build):
    rows = read(build)
    arcs = list(dict.fromkeys((cell, arc, edge) for cell, arc, edge, _ in rows))

    # Tau and p_inv per edge and corner
    tau_rows = []
    for corner in CORNERS:
        for edge in ("rise", "fall"):
            row = rows[("inv_2", "A", edge, corner)]
            tau_rows.append([corner, edge, row["tau_ps"], row["p_inv"]])
    print(table(["Corner", "Output edge", "tau (ps)", "p_inv"], tau_rows))
    print()

    # g, p and the worst held-out error per arc, edge and corner
    header = ["Cell", "Arc", "Edge"]
    for corner in CORNERS:
        header += [f"g {corner}", f"p {corner}", f"worst {corner}"]
    body = []
    for cell, arc, edge in arcs:
        line = [cell, arc, edge]
        for corner in CORNERS:
            row = rows.get((cell, arc, edge, corner))
            if row is None:
                sys.exit(f"{cell} {arc} {edge} has no row at {corner}")
            worst = f"{float(row['worst_error_ps']):+.2f} ({float(row['worst_ratio']):.2f}, h={row['worst_fanout']})"
            if row["missed"]:
                worst += " miss"
            line += [row["g"], row["p"], worst]
        body.append(line)
    print(table(header, body))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
