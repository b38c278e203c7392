#!/usr/bin/env python3
"""Probe results tables for doc/threshold.rst, from build/probe/CORNER.csv."""
import csv
import sys
from pathlib import Path

CORNERS = ["tt", "ss", "ff"]
METHODS = [("q1", "vth_q1_mv", "vth_q1_corrected_mv"),
           ("q05", "vth_q05_mv", "vth_q05_corrected_mv"),
           ("peak", "vth_peak_mv", "vth_peak_corrected_mv")]


def table(header, rows):
    widths = [max(len(str(c)) for c in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(r) for r in rows] + [rule])


def main(build):
    # Read every corner's rows
    rows = {}
    for corner in CORNERS:
        path = Path(build) / "probe" / f"{corner}.csv"
        print(f"reading {path}", file=sys.stderr)
        with open(path) as handle:
            for row in csv.DictReader(handle):
                rows.setdefault((row["device"], row["geometry"], corner), []).append(row)
    devices = list(dict.fromkeys((d, g) for d, g, _ in rows))

    # Spread table
    spread_rows = []
    for device, geometry in devices:
        for method, plain, corrected in METHODS:
            for corner in CORNERS:
                points = rows[(device, geometry, corner)]
                if points[0]["status"] != "reported":
                    spread_rows.append([device, geometry, method, corner, "none", "", "", ""])
                    continue
                if not points[0][plain]:
                    spread_rows.append([device, geometry, method, corner, "no peak", "", "", ""])
                    continue
                before = [float(p[plain]) for p in points]
                after = [float(p[corrected]) for p in points]
                unc, cor = max(before) - min(before), max(after) - min(after)
                spread_rows.append([device, geometry, method, corner, f"{after[0]:.1f}", f"{unc:.1f}", f"{cor:.1f}", f"{cor / unc:.3f}"])
    print(table(["Device", "Geometry", "Method", "Corner", "Vth (mV)", "Spread (mV)", "Corrected (mV)", "Ratio"], spread_rows))
    print()

    # Slope factor, specific current and gap
    other_rows = []
    for device, geometry in devices:
        for corner in CORNERS:
            points = rows[(device, geometry, corner)]
            first = points[0]
            if first["status"] != "reported":
                other_rows.append([device, geometry, corner, "none", "", "", "", ""])
                continue
            gap = float(first["vth_q1_corrected_mv"]) - float(first["vth_q05_corrected_mv"])
            n = float(first["n"])
            phi_t = 1.0 / (n * float(first["gmid_max_per_v"]))
            worst = max(float(p["gm_error"]) for p in points)
            other_rows.append([device, geometry, corner, f"{n:.3f}", f"{float(first['is_a']) * 1e9:.1f}",
                               f"{gap:.1f}", f"{(0.5 + 0.6931472) * n * phi_t * 1e3:.1f}", f"{100 * worst:.2f}"])
    print(table(["Device", "Geometry", "Corner", "n", "IS (nA)", "Gap (mV)", "ACM gap (mV)", "gm check (%)"], other_rows))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
