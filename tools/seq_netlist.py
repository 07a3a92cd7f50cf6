#!/usr/bin/env python3
import argparse
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}
CONSTANTS = {"1'b1": "VDD", "1'h1": "VDD", "1'b0": "VSS", "1'h0": "VSS"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[\s*(\d+)\s*\])?$")
RANGE = re.compile(r"^\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*(.*)$", re.S)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(rf"\.({IDENTIFIER})\s*\(([^()]*)\)")


class NetlistError(Exception):
    pass


def cell_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line[:7].lower() == ".subckt":
                fields = line.split()
                ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path}: no .subckt lines found")
    return ports


def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if statement:
            yield statement


def bare(name):
    return name[1:] if name.startswith("\\") else name


class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.widths = {}
        self.parent = {}
        self.instances = []

    def declare(self, names):
        match = RANGE.match(names)
        width = None
        if match:
            width = (int(match.group(1)), int(match.group(2)))
            names = match.group(3)
        for name in names.split(","):
            name = bare(name.strip())
            if not name:
                raise NetlistError("empty name in a declaration")
            self.widths[name] = width

    def bit(self, expression):
        expression = expression.strip()
        if expression in CONSTANTS:
            return CONSTANTS[expression]
        match = NET.match(expression)
        if not match:
            raise NetlistError(f"cannot map net expression '{expression}'")
        name = bare(match.group(1))
        if name not in self.widths:
            raise NetlistError(f"net '{name}' is not declared")
        width = self.widths[name]
        index = match.group(2)
        if width is None:
            if index is not None:
                raise NetlistError(f"bit select on scalar net '{name}'")
            return name
        if index is None:
            if width[0] != width[1]:
                raise NetlistError(f"whole vector '{name}' used as one bit")
            index = width[0]
        if not min(width) <= int(index) <= max(width):
            raise NetlistError(f"index {index} outside '{name}'")
        return f"{name}[{index}]"

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, left, right):
        left, right = self.find(left), self.find(right)
        if left == right:
            return
        fixed = set(self.ports) | {"VDD", "VSS"}
        if left in fixed and right in fixed:
            raise NetlistError(f"'{left}' and '{right}' would be shorted, "
                               "a subcircuit cannot merge two of its ports")
        if left in fixed:
            left, right = right, left
        self.parent[left] = right


def parse(text):
    module = Module()
    ended = False
    for statement in statements(text):
        if ended:
            raise NetlistError("more than one module in the mapped netlist")
        keyword = statement.split()[0]
        if keyword == "module":
            match = re.match(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", statement)
            if not match or module.name:
                raise NetlistError(f"cannot read module header '{statement}'")
            module.name = bare(match.group(1))
            module.ports = [bare(port.strip()) for port in match.group(2).split(",")]
        elif keyword in ("input", "output", "inout", "wire"):
            if module.name is None:
                raise NetlistError("declaration outside a module")
            module.declare(statement[len(keyword):].strip())
        elif keyword == "assign":
            target, _, source = statement[len("assign"):].partition("=")
            if not source:
                raise NetlistError(f"cannot read '{statement}'")
            module.join(module.bit(target), module.bit(source))
        elif keyword == "endmodule":
            ended = True
        else:
            if keyword.lstrip("\\").startswith("$"):
                raise NetlistError(f"internal Yosys cell '{keyword}' was left unmapped")
            match = INSTANCE.match(statement)
            if not match or module.name is None:
                raise NetlistError(f"cannot map statement '{statement[:80]}'")
            pins = PIN.findall(match.group(3))
            leftover = PIN.sub("", match.group(3)).replace(",", "").strip()
            if leftover:
                raise NetlistError(f"instance {match.group(2)}: cannot read "
                                   f"connections '{leftover[:60]}'")
            module.instances.append((bare(match.group(1)), bare(match.group(2)),
                                     {bare(pin): expression for pin, expression in pins}))
    if module.name is None or not ended:
        raise NetlistError("no complete module found")
    for port in module.ports:
        if module.widths.get(port, 0) is not None:
            raise NetlistError(f"port '{port}' is missing or not a single bit")
    return module


def spice_name(net, module, names):
    net = module.find(net)
    if net in module.ports or net in ("VDD", "VSS"):
        return net
    if net not in names:
        name = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("]", ""))
        if not name or name.upper() in ("VDD", "VSS", "0") or name in module.ports:
            name = "n" + name
        while name in names.values():
            name += "_"
        names[net] = name
    return names[net]


def cell_bodies(path, used):
    """Kit cell definitions that the netlist uses, each device given junction areas."""
    bodies = {}
    current = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if line[:7].lower() == ".subckt" and fields[1] in used:
                current = fields[1]
                bodies[current] = []
            if current is None:
                continue
            bodies[current].append(with_junctions(line.rstrip("\n")))
            if line[:5].lower() == ".ends":
                current = None
    missing = sorted(set(used) - set(bodies))
    if missing:
        raise NetlistError(f"{path}: no definition for {', '.join(missing)}")
    return "\n".join(line for cell in sorted(bodies) for line in bodies[cell]) + "\n"


def with_junctions(line):
    # The kit's cell netlists carry no diffusion areas, which would leave junction leakage
    # out of the power-down current. A single-finger estimate is added to each device.
    width = re.search(r"\bw=([0-9.e+-]+)u\b", line)
    if not line.startswith("X") or "sky130_fd_pr__" not in line or width is None or " ad=" in line:
        return line
    w = float(width.group(1)) * 1e-6
    area = 0.29 * w
    perimeter = 2 * (w + 0.29)
    return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def write_spice(module, library, source):
    names = {}
    lines = [f"* Generated by tools/seq_netlist.py from {source} (Yosys mapping), do not edit",
             f".subckt {module.name} {' '.join(module.ports)} VDD VSS"]
    for cell, instance, pins in module.instances:
        if cell not in library:
            raise NetlistError(f"instance {instance}: cell '{cell}' is not in the kit's SPICE library")
        nodes = []
        for port in library[cell]:
            if port in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[port])
            elif port in pins and pins[port].strip():
                nodes.append(spice_name(module.bit(pins[port]), module, names))
            elif port in OUTPUT_PINS:
                nodes.append(spice_name(f"open_{instance}_{port}", module, names))
            else:
                raise NetlistError(f"instance {instance}: input pin {port} of {cell} is not connected")
        extra = set(pins) - set(library[cell]) - set(SUPPLY_PINS)
        if extra:
            raise NetlistError(f"instance {instance}: {cell} has no pin {', '.join(sorted(extra))}")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance)
        lines.append(f"X{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(
        description="Write a mapped Yosys netlist as a SPICE subcircuit of sky130_fd_sc_hd cells.")
    parser.add_argument("mapped", help="netlist written by Yosys write_verilog -noattr -noexpr")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--cells", help="kit cell library (default: sky130_fd_sc_hd.spice under $PDK_ROOT)")
    arguments = parser.parse_args()

    cells = arguments.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("seq_netlist: PDK_ROOT is not set and --cells is not given")
        cells = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd",
                             "spice", "sky130_fd_sc_hd.spice")
    try:
        library = cell_ports(cells)
        with open(arguments.mapped) as handle:
            module = parse(handle.read())
        text = write_spice(module, library, os.path.basename(arguments.mapped))
        used = sorted({cell for cell, _, _ in module.instances})
        text += "\n* KIT CELLS USED\n" + cell_bodies(cells, used)
    except (OSError, NetlistError) as error:
        # Drop an older netlist so that a failed run cannot be simulated by mistake.
        if os.path.exists(arguments.spice):
            os.remove(arguments.spice)
        sys.exit(f"seq_netlist: {error}")

    with open(arguments.spice, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
