#!/usr/bin/env python3
"""NLDM tables for doc/nldm.rst, from build/nldm/CORNER/CELL.csv and the cost table that helva nldm prints."""
import csv
import re
import sys
from pathlib import Path

from probe_tables import table

CORNERS = ["tt", "ss", "ff"]
CELLS = ["inv_2", "nand3_1", "nor2_4", "a21oi_2", "mux2i_1", "xnor2_1"]
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]


def read(build):
    # Read every cell's rows at every corner
    rows = {}
    for corner in CORNERS:
        for cell in CELLS:
            path = Path(build) / "nldm" / corner / f"{cell}.csv"
            print(f"reading {path}", file=sys.stderr)
            with open(path) as handle:
                rows[(corner, cell)] = list(csv.DictReader(handle))
    return rows


def groups(rows):
    # Timing groups in file order
    return list(dict.fromkeys((r["pin"], r["sense"]) for r in rows if r["record"] == "slew_index"))


def grid_table(rows):
    # Grid size, the last round that added a value, and the worst check between grid points (centres,
    # midpoints and quarter points) per group and corner
    lines = []
    for cell in CELLS:
        for pin, sense in groups(rows[("tt", cell)]):
            line = [cell, f"{pin} {sense.replace('_unate', '')}"]
            for corner in CORNERS:
                mine = [r for r in rows[(corner, cell)] if r["pin"] == pin and r["sense"] == sense]
                slews = [r for r in mine if r["record"] == "slew_index"]
                loads = [r for r in mine if r["record"] == "load_index"]
                rounds = max(int(r["round"]) for r in slews + loads)
                worst = max((r for r in mine if r["record"] in ("centre", "midpoint", "quarter")), key=lambda r: float(r["ratio"]))
                mark = " miss" if float(worst["ratio"]) > 1.0 else ""
                line += [f"{len(slews)}x{len(loads)} ({rounds})", f"{float(worst['ratio']):.3f} {worst['table']}{mark}"]
            lines.append(line)
    header = ["Cell", "Group"]
    for corner in CORNERS:
        header += [f"grid {corner}", f"worst {corner}"]
    return table(header, lines)


def lattice_table(rows):
    # The worst lattice point per group and corner, with its place
    lines = []
    for cell in CELLS:
        for pin, sense in groups(rows[("tt", cell)]):
            line = [cell, f"{pin} {sense.replace('_unate', '')}"]
            for corner in CORNERS:
                mine = [r for r in rows[(corner, cell)] if r["pin"] == pin and r["sense"] == sense and r["record"] == "lattice"]
                if not mine:
                    sys.exit(f"{cell} {pin} {sense} at {corner} has no lattice record")
                worst = max(mine, key=lambda r: float(r["ratio"]))
                mark = " miss" if float(worst["ratio"]) > 1.0 else ""
                line.append(f"{float(worst['ratio']):.3f} {worst['table']}{mark}")
            lines.append(line)
    return table(["Cell", "Group"] + [f"lattice {corner}" for corner in CORNERS], lines)


def side_state_table(rows):
    # For each group of several side states, at each corner and table: how many grid points take the
    # written value from each side state (a tie counts for every state that holds the value)
    lines = []
    for cell in CELLS:
        for pin, sense in groups(rows[("tt", cell)]):
            sides = list(dict.fromkeys(r["side"] for r in rows[("tt", cell)] if r["record"] == "point" and r["pin"] == pin and r["sense"] == sense))
            if len(sides) < 2:
                continue
            for corner in CORNERS:
                mine = [r for r in rows[(corner, cell)] if r["pin"] == pin and r["sense"] == sense]
                points = {(r["side"], r["table"], r["slew_ns"], r["load_pf"]): r["value"] for r in mine if r["record"] == "point"}
                line = [cell, f"{pin} {sense.replace('_unate', '')}", corner]
                for name in TABLES:
                    written = [r for r in mine if r["record"] == "table" and r["table"] == name]
                    counts = []
                    for side in sides:
                        taken = sum(1 for r in written if points.get((side, name, r["slew_ns"], r["load_pf"])) == r["value"])
                        counts.append(str(taken))
                    line.append(f"{' / '.join(counts)} of {len(written)}")
                line.append(", ".join(sides))
                lines.append(line)
    return table(["Cell", "Group", "Corner"] + TABLES + ["Side states, in order"], lines)


def capacitance_table(rows):
    # Rise, fall and mean capacitance of every pin (fF)
    lines = []
    for cell in CELLS:
        pins = list(dict.fromkeys(r["pin"] for r in rows[("tt", cell)] if r["record"] == "capacitance"))
        for pin in pins:
            line = [cell, pin]
            for corner in CORNERS:
                value = {r["table"]: float(r["value"]) * 1e3 for r in rows[(corner, cell)] if r["record"] == "capacitance" and r["pin"] == pin}
                line += [f"{value['rise_capacitance']:.3f}", f"{value['fall_capacitance']:.3f}"]
            lines.append(line)
    header = ["Cell", "Pin"]
    for corner in CORNERS:
        header += [f"rise {corner}", f"fall {corner}"]
    return table(header, lines)


def cost_table(log):
    # The cost table of helva nldm's output, each deck's row as printed
    lines = []
    pattern = re.compile(r"^(nldm-\S+)\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+(\S+)\s+(\S+)$")
    loads = []
    for text in Path(log).read_text().splitlines():
        match = pattern.match(text.strip())
        if match:
            lines.append(list(match.groups()))
        elif text.startswith("model load at"):
            loads.append(text.strip())
    if not lines:
        sys.exit(f"{log} holds no cost table")
    header = ["Deck", "Points", "Wall s", "CPU s", "Wall/pt s", "CPU/pt s", "7x7 table s", "7x7 ratio", "Deck ratio"]
    return "\n".join(loads) + "\n\n" + table(header, lines)


def main(build, log):
    rows = read(build)
    print(grid_table(rows))
    print()
    print(lattice_table(rows))
    print()
    print(side_state_table(rows))
    print()
    print(capacitance_table(rows))
    print()
    if log:
        print(cost_table(log))


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: doc/nldm_tables.py BUILD [NLDM_LOG]")
    main(sys.argv[1], sys.argv[2] if len(sys.argv) == 3 else None)
