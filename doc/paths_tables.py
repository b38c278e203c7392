#!/usr/bin/env python3
"""Path correlation tables for doc/results/paths.rst, from build/paths/CORNER.csv."""
import csv
import sys
from pathlib import Path

from probe_tables import table

CORNERS = ["tt", "ss", "ff"]


def percent(model, reference):
    return f"{100.0 * (float(model) / float(reference) - 1.0):+.2f}"


def main(build, stage_case, stage_corner, stage_input):
    rows = {}
    for corner in CORNERS:
        path = Path(build) / "paths" / f"{corner}.csv"
        print(f"reading {path}", file=sys.stderr)
        with open(path) as handle:
            rows[corner] = list(csv.DictReader(handle))
        if not rows[corner]:
            sys.exit(f"{path} has no rows")

    # Arrivals and errors per corner, case and input edge
    for corner in CORNERS:
        arrivals = []
        for row in rows[corner]:
            if row["stage"] != "arrival":
                continue
            effort = percent(row["effort_delay_ps"], row["ngspice_delay_ps"]) if row["effort_delay_ps"] else "held back"
            arrivals.append([row["case"], row["input"], row["ngspice_delay_ps"], percent(row["helva_delay_ps"], row["ngspice_delay_ps"]),
                             percent(row["kit_delay_ps"], row["ngspice_delay_ps"]), effort])
        print(f"{corner}\n")
        print(table(["Case", "Input", "ngspice (ps)", "HELVA (%)", "Kit (%)", "Effort (%)"], arrivals))
        print()

    # One stage table
    stages = []
    for row in rows[stage_corner]:
        if row["case"] != stage_case or row["input"] != stage_input or row["stage"] == "arrival":
            continue
        effort = row["effort_delay_ps"] or "held back"
        stages.append([row["instance"], row["cell"], row["arc"], row["output"], f"{float(row['load_ff']):.2f}",
                       f"{float(row['ngspice_delay_ps']):.1f}", f"{float(row['helva_delay_ps']):.1f}", f"{float(row['kit_delay_ps']):.1f}",
                       f"{float(effort):.1f}" if effort != "held back" else effort,
                       f"{float(row['ngspice_slew_ps']):.1f}", f"{float(row['helva_slew_ps']):.1f}", f"{float(row['kit_slew_ps']):.1f}"])
    if not stages:
        sys.exit(f"no stage of {stage_case} {stage_input} at {stage_corner}")
    print(f"{stage_case}, {stage_input} input, at {stage_corner}\n")
    print(table(["Stage", "Cell", "Arc", "Output", "Load (fF)", "ngspice (ps)", "HELVA (ps)", "Kit (ps)", "Effort (ps)",
                 "ngspice slew", "HELVA slew", "Kit slew"], stages))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: paths_tables.py BUILD CASE CORNER rise|fall")
    main(*sys.argv[1:])
