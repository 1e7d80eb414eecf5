#!/usr/bin/env python3
"""Model beside the transistors on the large-signal and whole-circuit stimuli

Reads the figures that the model bench printed at each corner and writes a
table against the recorded transistor figures of model/transistors.toml.
"""
import argparse
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")

# Differences past these need the model mended
GAIN_LIMIT_DB = 0.2
THD_LIMIT_DB = 6.0

NAMES = {
    "large_gain_db": "large_gain_db",
    "large_thd_db": "thd_db",
    "top_gain_db": "top_gain_db",
    "glitch_depth_pct": "top_glitch_depth_pct",
    "glitch_width_us": "top_glitch_width_us",
}


def figures(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="folder of the model bench's runs, one folder a corner")
    parser.add_argument("output", help="table to write (Markdown)")
    args = parser.parse_args(argv)
    with open(os.path.join(ROOT, "model/transistors.toml"), "rb") as handle:
        reference = tomllib.load(handle)

    rows, failures = [], 0
    for corner in CORNERS:
        log = os.path.join(args.runs, corner, "command.log")
        try:
            model = figures(log)
        except OSError as error:
            print(f"model_compare: {error}", file=sys.stderr)
            return 1
        missing = [name for name in NAMES.values() if name not in model]
        if missing:
            print(f"model_compare: {log} lacks {', '.join(missing)}", file=sys.stderr)
            return 1
        values = {key: (reference[corner][key], model[name]) for key, name in NAMES.items()}
        gain_diff = max(abs(values[key][1] - values[key][0]) for key in ("large_gain_db", "top_gain_db"))
        thd_diff = abs(values["large_thd_db"][1] - values["large_thd_db"][0])
        verdict = "agrees" if gain_diff <= GAIN_LIMIT_DB and thd_diff <= THD_LIMIT_DB else "differs"
        failures += verdict == "differs"
        rows.append((corner, values, gain_diff, thd_diff, verdict))
        print(f"model_compare: {corner}: gain within {gain_diff:.3f} dB, THD within {thd_diff:.1f} dB, {verdict}")

    lines = ["| Corner | Large-signal gain (dB) | Large-signal THD (dB) | Top gain (dB) "
             "| Glitch depth (%) | Glitch width (us) | Verdict |",
             "|---|---|---|---|---|---|---|"]
    for corner, values, _, _, verdict in rows:
        cells = [f"{values[key][0]:g} / {values[key][1]:.2f}" for key in NAMES]
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {verdict} |")
    text = ("Transistors / model, 80 mVppd at 1 kHz on +100 mV (large signal) and "
            "10 mV peak while chopping (top)\n\n" + "\n".join(lines) + "\n")
    with open(args.output, "w") as handle:
        handle.write(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
