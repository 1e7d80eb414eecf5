#!/usr/bin/env python3
"""Chopper clock logic through the stock OpenROAD flow"""

import argparse
import os
import re
import shutil
import subprocess
import sys

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
PROJECT_DIR = os.path.dirname(FLOW_DIR)
sys.path.insert(0, os.path.join(PROJECT_DIR, "scripts"))
from gen_spice import INSTANCE, PIN, split_statements, strip_comments  # noqa: E402

TOOLS = ["make", "yosys", "openroad", "sta", "klayout"]
RESULTS = "results/sky130hd/chop_clock/base"
LOGS = "logs/sky130hd/chop_clock/base"
WORK_FOLDERS = ["logs", "objects", "reports", "results"]
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_100C_1v95"}


class FlowError(Exception):
    pass


def say(text):
    print(f"run_flow: {text}", flush=True)


def run(command, cwd, log, env=None):
    say(f"running {command[0]} {' '.join(command[1:3])}, log in {log}")
    with open(os.path.join(cwd, log), "w") as handle:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        with open(os.path.join(cwd, log)) as handle:
            tail = handle.readlines()[-15:]
        sys.stdout.write("".join(tail))
        raise FlowError(f"{command[0]} failed with status {status}")


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as handle:
        return handle.read()


def last_number(text, pattern, what):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in the flow's log")
    return int(found[-1])


def instances(path):
    # Drop the Yosys attributes first, because the netlist parser does not read them.
    text = re.sub(r"\(\*.*?\*\)", " ", read(path), flags=re.S)
    cells = {}
    for statement in split_statements(strip_comments(text)):
        found = INSTANCE.match(statement)
        if not found or statement.startswith("module "):
            continue
        cell, name, body = found.groups()
        pins = {}
        for item in body.split(","):
            pin = PIN.match(item.strip())
            if not pin:
                raise FlowError(f"{path}: instance {name}: unparsed connection {item.strip()}")
            pins[pin.group(1)] = re.sub(r"[\\\s]", "", pin.group(2) or "")
        cells[name.lstrip("\\")] = (cell, pins)
    return cells


def compare_named(run_dir):
    listing = read(os.path.join(run_dir, RESULTS, "1_named_cells.txt"))
    names = [line.split("/", 1)[1] for line in listing.split() if "/" in line]
    if not names:
        raise FlowError("the named cell list is empty")
    synthesised = instances(os.path.join(run_dir, RESULTS, "1_2_yosys.v"))
    final = instances(os.path.join(run_dir, RESULTS, "6_final.v"))

    # Compare each cell and its nets
    # A buffer that repair_design puts behind a kept driver leaves the cell as it was but
    # moves it off its net, so the nets are compared too.
    mismatches = 0
    kinds = {}
    for name in names:
        before, after = synthesised.get(name), final.get(name)
        if before is None or after is None or before[0] != after[0]:
            say(f"named cell {name}: {before and before[0]} synthesised, {after and after[0]} routed")
            mismatches += 1
            continue
        moved = [f"{pin} {net} to {after[1].get(pin)}" for pin, net in sorted(before[1].items())
                 if after[1].get(pin) != net]
        if moved:
            say(f"named cell {name}: pins moved: {', '.join(moved)}")
            mismatches += 1
        kinds[after[0]] = kinds.get(after[0], 0) + 1
    summary = ", ".join(f"{count} {cell.replace('sky130_fd_sc_hd__', '')}"
                        for cell, count in sorted(kinds.items()))
    say(f"{len(names)} named cells, {mismatches} changed by the flow ({summary})")
    return mismatches


def kit_drc(run_dir):
    deck = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "drc",
                        "sky130A_mr.drc")
    report = os.path.join(os.path.abspath(run_dir), "reports", "kit_drc.lyrdb")
    # The deck's own rule switches are all off unless given; one thread, as for the core.
    run(["klayout", "-b", "-zz", "-rd", f"input={RESULTS}/6_final.gds", "-rd", f"report={report}",
         "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true", "-rd", "thr=1",
         "-r", deck], run_dir, "kit_drc.log")
    text = read(report)
    if "<report-database>" not in text:
        raise FlowError(f"unreadable DRC report {report}")
    return text.count("<item>")


SECTIONS = ["disabled edges", "constraint checks", "worst paths", "electrical checks"]
ELECTRICAL_HEADER = re.compile(r"^(max slew|max capacitance|max fanout|Pin\s+Limit\s+\w+\s+Slack|-+)$")
ELECTRICAL_ROW = re.compile(r"^\S+\s+-?[0-9.]+\s+-?[0-9.]+\s+-?[0-9.]+ \((VIOLATED|MET)\)$")


def sections(text, log):
    found = {}
    current = None
    for line in text.splitlines():
        if line.strip() in SECTIONS:
            current = line.strip()
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowError(f"{log}: no {', '.join(missing)} section")
    return found


def parse_timing(text, log):
    """Slacks and the violations in one corner's timing log."""
    found = sections(text, log)

    # Count the loops that the timer cuts itself
    # Such a cut, for example behind a renamed NOR, drops paths without a word, so each
    # counts as a violation.
    loop_cuts = 0
    for line in found["disabled edges"]:
        if re.search(r"\bloop$", line) and "constraint" not in line:
            say(f"{log}: a loop is cut by the timer, not by the SDC: {line}")
            loop_cuts += 1

    # Count every line of check_setup
    # It prints nothing for a clean design, so any line is a finding, read or not.
    setup_findings = [line for line in found["constraint checks"] if line.strip()]
    for line in setup_findings:
        say(f"{log}: check_setup: {line.strip()}")

    # Count the slew and capacitance violators
    electrical = 0
    for line in found["electrical checks"]:
        line = line.strip()
        if not line or ELECTRICAL_HEADER.match(line) or re.match(r"^(setup|hold)_slack_ns = ", line):
            continue
        row = ELECTRICAL_ROW.match(line)
        if not row:
            raise FlowError(f"{log}: unparsed line in the electrical checks: {line}")
        if row.group(1) == "VIOLATED":
            say(f"{log}: {line}")
            electrical += 1

    slacks = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = re.search(rf"^{name} = (-?[0-9.]+)$", text, flags=re.M)
        if not value:
            raise FlowError(f"no {name} in {log}")
        slacks.append(float(value.group(1)))
    return slacks, loop_cuts + len(setup_findings) + electrical, electrical


def timing(run_dir, corner, liberty):
    env = dict(os.environ, FLOW_LIBERTY=liberty, FLOW_RESULTS=RESULTS)
    log = f"timing_{corner}.log"
    run(["sta", "-no_init", "-exit", os.path.join(FLOW_DIR, "timing.tcl")], run_dir, log, env)
    slacks, violations, electrical = parse_timing(read(os.path.join(run_dir, log)), log)
    say(f"{corner} corner: setup {slacks[0]:.3f} ns, hold {slacks[1]:.3f} ns, "
        f"{electrical} slew or capacitance violations, {violations} in all")
    return min(slacks), violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    default_dir = os.path.join(os.environ["SIGNOFF_DIR"], "orfs") if "SIGNOFF_DIR" in os.environ \
        else "build/flow"
    parser.add_argument("--run-dir", default=default_dir)
    parser.add_argument("--netlist", help="copy the routed netlist here")
    parser.add_argument("--cores", default="2")
    args = parser.parse_args()

    try:
        # Check the tools and the kit
        for tool in TOOLS:
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not installed")
        flow_home = os.environ.get("FLOW_HOME", "")
        if not os.path.isfile(os.path.join(flow_home, "Makefile")):
            raise FlowError(f"no OpenROAD-flow-scripts at FLOW_HOME '{flow_home}'")
        if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A")):
            raise FlowError("no sky130A kit under PDK_ROOT")

        # Run the flow from a clean work folder
        run_dir = args.run_dir
        os.makedirs(run_dir, exist_ok=True)
        for folder in WORK_FOLDERS:
            shutil.rmtree(os.path.join(run_dir, folder), ignore_errors=True)
        make = ["make", "-f", os.path.join(flow_home, "Makefile"),
                f"DESIGN_CONFIG={os.path.join(FLOW_DIR, 'config.mk')}", "WORK_HOME=.",
                f"NUM_CORES={args.cores}"]
        run(make + ["finish"], run_dir, "flow.log")

        # Count routing and DRC violations
        route_log = read(os.path.join(run_dir, LOGS, "5_2_route.log"))
        routing = last_number(route_log, r"Number of violations = (\d+)", "routing violation count")
        antenna = (last_number(route_log, r"Found (\d+) net violations", "antenna net count")
                   + last_number(route_log, r"Found (\d+) pin violations", "antenna pin count"))
        drc = kit_drc(run_dir)
        say(f"{routing} routing, {antenna} antenna and {drc} DRC violations")
        changed = compare_named(run_dir)

        # Time each corner alone
        lib_dir = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
        timed = {corner: timing(run_dir, corner, os.path.join(lib_dir, f"sky130_fd_sc_hd__{view}.lib"))
                 for corner, view in CORNERS.items()}
        slack = {corner: value for corner, (value, _) in timed.items()}
        timing_violations = sum(count for _, count in timed.values())

        if args.netlist:
            shutil.copyfile(os.path.join(run_dir, RESULTS, "6_final.v"), args.netlist)
            say(f"routed netlist copied to {args.netlist}")
    except (FlowError, OSError) as error:
        sys.exit(f"run_flow: error: {error}")

    print(f"violations = {routing + antenna + drc + changed + timing_violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")


if __name__ == "__main__":
    main()
