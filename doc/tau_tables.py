#!/usr/bin/env python3
"""Tau explanation tables for doc/results/tau.rst, from build/tau/tau.csv."""
import csv
import sys
from pathlib import Path

from probe_tables import table


def main(build):
    # Read the explanation's rows
    path = Path(build) / "tau" / "tau.csv"
    print(f"reading {path}", file=sys.stderr)
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} has no rows")

    # Device figures, currents and tau per edge and corner
    inputs = []
    for row in rows:
        inputs.append([row["edge"], row["corner"], row["device"], f"{float(row['vth_q1_mv']):.1f}", f"{float(row['n']):.4f}",
                       row["is_a"], f"{float(row['ion_acm_a']) * 1e6:.1f}", f"{float(row['ion_op_a']) * 1e6:.1f}", f"{float(row['tau_ps']):.2f}"])
    print(table(["Edge", "Corner", "Device", "Vth(q=1) (mV)", "n", "IS (A)", "Ion ACM (uA)", "Ion op (uA)", "tau (ps)"], inputs))
    print()

    # Ratios against tt and the errors of both predictions
    ratios = []
    for row in rows:
        if not row["error_vth_is_pct"] and not row["error_current_pct"] and row["ratio_measured"] == "1":
            continue
        percent = lambda text: f"{float(text):+.1f}%" if text else "none"
        ratios.append([row["edge"], row["corner"], row["ratio_measured"], row["ratio_vth_is"], percent(row["error_vth_is_pct"]),
                       row["ratio_current"], percent(row["error_current_pct"]), row["closer"] or "equal"])
    print(table(["Edge", "Corner", "Measured", "Vth and IS", "Error", "On-current", "Error", "Closer"], ratios))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
