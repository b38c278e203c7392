#!/usr/bin/env python3
"""Effort model tables for doc/effort.rst, from build/effort/CORNER.csv and CORNER.misses.csv.

With a second build folder (--before OLD), it prints instead every arc, edge and corner whose g, p or
held-out ratio differs between the two runs at the table's rounding, with both values, largest change
of p first, and tau and p_inv of both runs."""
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


def compare(build, before):
    new, old = read(build), read(before)
    if set(new) != set(old):
        sys.exit(f"the two runs hold different arcs: {sorted(set(new) ^ set(old))}")

    # Tau and p_inv of both runs
    tau_rows = []
    for corner in CORNERS:
        for edge in ("rise", "fall"):
            a, b = old[("inv_2", "A", edge, corner)], new[("inv_2", "A", edge, corner)]
            tau_rows.append([corner, edge, a["tau_ps"], b["tau_ps"], a["p_inv"], b["p_inv"]])
    print(table(["Corner", "Output edge", "tau before", "tau after", "p_inv before", "p_inv after"], tau_rows))
    print()

    # Every row whose printed g, p or ratio moved
    moved = []
    for key, a in old.items():
        b = new[key]
        ratio_a, ratio_b = f"{float(a['worst_ratio']):.3f}", f"{float(b['worst_ratio']):.3f}"
        if (a["g"], a["p"], ratio_a) != (b["g"], b["p"], ratio_b) or a["missed"] != b["missed"]:
            cell, arc, edge, corner = key
            change = abs(float(b["p"]) - float(a["p"]))
            mark = lambda row, ratio: ratio + (" miss" if row["missed"] else "")
            moved.append((change, [cell, arc, edge, corner, a["g"], b["g"], a["p"], b["p"], f"{100 * (float(b['p']) / float(a['p']) - 1):+.2f}", mark(a, ratio_a), mark(b, ratio_b)]))
    moved.sort(key=lambda m: -m[0])
    print(table(["Cell", "Arc", "Edge", "Corner", "g before", "g after", "p before", "p after", "p change %", "ratio before", "ratio after"], [m[1] for m in moved]))
    print(f"{len(moved)} of {len(old)} rows moved", file=sys.stderr)


if __name__ == "__main__":
    args = sys.argv[1:]
    if len(args) == 3 and args[1] == "--before":
        compare(args[0], args[2])
    elif len(args) <= 1:
        main(args[0] if args else "build")
    else:
        sys.exit("usage: effort_tables.py [BUILD] [--before OLD_BUILD]")
