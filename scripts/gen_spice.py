#!/usr/bin/env python3
"""Chopper clock gate netlist to SPICE"""

import argparse
import os
import re
import sys

PORTS = ["clk", "rst_n", "chop_en", "phase", "servo_hold",
         "p1_in", "p1b_in", "p2_in", "p2b_in", "p1_out", "p1b_out", "p2_out", "p2b_out",
         "rst_vg", "rst_vg_b", "hold", "hold_b"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM"}
CELL_PREFIX = "sky130_fd_sc_hd__"
DIFFUSION_UM = 0.29
MOS_LINE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__\S*[np]fet\S*\s")
WIDTH = re.compile(r"\bw=([0-9.eE+-]+)u\b")
TOOL = "scripts/gen_spice.py"


class NetlistError(Exception):
    pass


def spice_name(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def split_statements(text):
    # Escaped identifiers end at whitespace, so split on ';' outside them only.
    statements, current, escaped = [], [], False
    for char in text:
        if escaped and char.isspace():
            escaped = False
        elif char == "\\":
            escaped = True
        if char == ";" and not escaped:
            statements.append(" ".join("".join(current).split()))
            current = []
        else:
            current.append(char)
    tail = " ".join("".join(current).split())
    if tail:
        statements.append(tail)
    return [s for s in statements if s]


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = IDENT + r"(?:\s*\[\d+\])?"
INSTANCE = re.compile(r"^(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)$")
PIN = re.compile(r"^\.(\w+)\s*\(\s*(" + NET + r"|1'h[01]|1'b[01])?\s*\)$")


def parse_verilog(text):
    statements = split_statements(strip_comments(text))
    module, ports, instances, aliases = None, None, [], []
    for number, statement in enumerate(statements, 1):
        if statement.startswith("module "):
            found = re.match(r"^module\s+(\w+)\s*\((.*)\)$", statement)
            if not found:
                raise NetlistError(f"statement {number}: unparsed module header: {statement}")
            module = found.group(1)
            ports = [p.strip() for p in found.group(2).split(",")]
            continue
        if statement.startswith("endmodule"):
            rest = statement[len("endmodule"):].strip()
            if rest:
                raise NetlistError(f"statement {number}: text after endmodule: {rest}")
            continue
        if re.match(r"^(input|output|wire|inout)\b", statement):
            continue
        if statement.startswith("assign "):
            found = re.match(r"^assign\s+(" + NET + r")\s*=\s*(" + NET + r"|1'h[01]|1'b[01])$", statement)
            if not found:
                raise NetlistError(f"statement {number}: unparsed assign: {statement}")
            aliases.append((found.group(1), found.group(2)))
            continue
        found = INSTANCE.match(statement)
        if not found:
            raise NetlistError(f"statement {number}: unparsed line: {statement}")
        cell, name, body = found.groups()
        pins = {}
        for item in [i.strip() for i in body.split(",")]:
            pin = PIN.match(item)
            if not pin:
                raise NetlistError(f"instance {name}: unparsed connection: {item}")
            pins[pin.group(1)] = pin.group(2)
        instances.append((cell, name, pins))
    if module is None:
        raise NetlistError("no module found")
    return module, ports, instances, aliases


def read_cells(path):
    cells, current = {}, None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = {"pins": words[2:], "lines": [line.rstrip("\n")]}
            elif current is not None:
                cells[current]["lines"].append(line.rstrip("\n"))
                if words and words[0].lower() == ".ends":
                    current = None
    return cells


def add_junctions(line):
    # The kit's cell netlists leave out ad, as, pd and ps, and with no junction capacitance
    # an isolated node in a latch can share enough charge to flip it at ss_cold and ff_hot.
    if not MOS_LINE.match(line) or re.search(r"\bad=", line):
        return line
    found = WIDTH.search(line)
    if not found:
        raise NetlistError(f"no width on kit device: {line}")
    width = float(found.group(1)) * 1e-6
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return (f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def merge_fingers(lines):
    # Fingers of one device (same nets, either way round, same model and size) become one
    # instance with m, which the simulator evaluates once a time point instead of per finger.
    merged, order = {}, []
    for line in lines:
        if not MOS_LINE.match(line):
            order.append(line)
            continue
        words = line.split()
        if any(re.match(r"(m|mult)=", word) for word in words[6:]):
            raise NetlistError(f"kit device already has a multiplier: {line}")
        drain, gate, source, bulk, model = words[1:6]
        key = (tuple(sorted((drain, source))), gate, bulk, model, tuple(words[6:]))
        if key in merged:
            merged[key][1] += 1
        else:
            merged[key] = [words, 1]
            order.append(key)
    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        words, count = merged[item]
        out.append(" ".join(words) + (f" m={count} mult={count}" if count > 1 else ""))
    return out


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, keep, drop):
        self.parent[self.find(drop)] = self.find(keep)


def build(verilog_text, cells, source):
    module, ports, instances, aliases = parse_verilog(verilog_text)
    if module != "chop_clock":
        raise NetlistError(f"module is {module}, expected chop_clock")
    # The routed netlist lists its ports in another order; they are connected by name.
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {ports} differ from {PORTS}")

    # Merge assigned nets, keeping port names
    nets = Nets()
    constants = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vdd", "1'b1": "vdd"}
    for left, right in aliases:
        left, right = constants.get(left, spice_name(left)), constants.get(right, spice_name(right))
        if right in PORTS + ["vdd", "vss"] and left not in PORTS:
            nets.join(right, left)
        elif left in PORTS and right in PORTS:
            raise NetlistError(f"ports {left} and {right} are shorted")
        else:
            nets.join(left, right)

    def net_of(value, instance, pin):
        if value is None:
            return f"{instance}_{pin}_open"
        if value in constants:
            return constants[value]
        return nets.find(spice_name(value))

    # Write one line for each cell
    lines = [f"* Generated by {TOOL} from {source}; do not edit",
             ".subckt chop_clock " + " ".join(PORTS) + " vdd vss"]
    used = []
    for cell, name, pins in instances:
        if cell not in cells or not cell.startswith(CELL_PREFIX):
            raise NetlistError(f"instance {name}: unknown cell {cell}")
        order = cells[cell]["pins"]
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"instance {name}: pins {sorted(extra)} not on {cell}")
        missing = [p for p in order if p not in pins and p not in SUPPLY and p not in OUTPUT_PINS]
        if missing:
            raise NetlistError(f"instance {name}: pins {missing} of {cell} not connected")
        instance = "X" + spice_name(name).lstrip("_")
        connected = [SUPPLY[p] if p in SUPPLY else net_of(pins.get(p), instance, p) for p in order]
        lines.append(f"{instance} " + " ".join(connected) + f" {cell}")
        if cell not in used:
            used.append(cell)
    lines.append(".ends chop_clock")

    # Copy the kit cells used, with junction geometry
    lines.append("")
    lines.append(f"* Kit cells; MOS junctions estimated as {DIFFUSION_UM} um of diffusion each side,")
    lines.append("* parallel fingers of one device merged into one instance with m")
    for cell in sorted(used):
        lines.append("")
        lines.extend(merge_fingers([add_junctions(line) for line in cells[cell]["lines"]]))
    return "\n".join(lines) + "\n", len(instances), used


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", default="build/logic/chop_clock.v")
    parser.add_argument("--output", default="build/logic/chop_clock.sp")
    parser.add_argument("--cells", default=None,
                        help="kit SPICE library (default: from PDK_ROOT)")
    args = parser.parse_args()

    cells_path = args.cells
    if cells_path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            sys.exit("gen_spice: PDK_ROOT is not set")
        cells_path = os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                                  "spice", "sky130_fd_sc_hd.spice")
    print(f"gen_spice: reading {args.verilog}", flush=True)
    try:
        with open(args.verilog) as handle:
            text = handle.read()
        cells = read_cells(cells_path)
        if not cells:
            raise NetlistError(f"no subcircuits in {cells_path}")
        deck, count, used = build(text, cells, args.verilog)
    except (OSError, NetlistError) as error:
        sys.exit(f"gen_spice: error: {error}")
    with open(args.output, "w") as handle:
        handle.write(deck)
    print(f"gen_spice: wrote {args.output}: {count} cells of {len(used)} kinds")


if __name__ == "__main__":
    main()
