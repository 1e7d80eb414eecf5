#!/usr/bin/env python3
"""Noise contributors

Ranks the devices of a .noise run by their input-referred contribution at one
frequency, from the table that the noise bench writes with wrdata.
"""
import argparse
import math
import os
import sys


class TableError(Exception):
    pass


def read_table(path):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty table")
    names, rows = lines[0], []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
    if not rows:
        raise TableError(f"{path}: no data rows")
    return names, rows


def device_totals(names):
    """Columns that are one device's total, not one of its generators."""
    devices = [name for name in names
               if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    return [name for name in devices
            if not any(name.startswith((other + ".", other + "_")) for other in devices)]


def rank(names, rows, frequency):
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in names:
            raise TableError(f"column {needed} is missing")
    column = {name: index for index, name in enumerate(names)}
    row = min(rows, key=lambda r: abs(r[column["frequency"]] - frequency))
    output, referred = row[column["onoise_spectrum"]], row[column["inoise_spectrum"]]
    if output <= 0 or referred <= 0:
        raise TableError("total noise is not positive")
    gain = output / referred
    totals = device_totals(names)
    if not totals:
        raise TableError("no device noise columns")
    ranked = sorted(((row[column[name]] / gain, name[len("onoise_"):]) for name in set(totals)),
                    reverse=True)
    return row[column["frequency"]], referred, ranked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_devices.txt"))
    parser.add_argument("--frequency", type=float, default=50e3)
    parser.add_argument("--top", type=int, default=6)
    args = parser.parse_args(argv)
    try:
        names, rows = read_table(args.table)
        frequency, total, ranked = rank(names, rows, args.frequency)
    except (OSError, TableError) as error:
        print(f"noise_top: {error}", file=sys.stderr)
        return 1
    print(f"input-referred contributions at {frequency:.0f} Hz, total {total * 1e9:.2f} nV/rtHz")
    for place, (density, device) in enumerate(ranked[:args.top], start=1):
        print(f"  {place}. {device}: {density * 1e9:.2f} nV/rtHz")
    print(f"noise_top_nv = {ranked[0][0] * 1e9:.4g}")
    print(f"noise_rss_check_nv = {math.sqrt(sum(d * d for d, _ in ranked)) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
