#!/usr/bin/env python3
"""Sequencer in the kit's standard cells."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = "rtl/sequencer.sv"
TOP = "sequencer"
SUBCKT = "sequencer_cells"
SUPPLIES = ("VDDD", "VSSD")
KIT_POWER = ("VDD", "VSS")
TIE_CELLS = {"1": ("sg13g2_tiehi", "tie_hi"), "0": ("sg13g2_tielo", "tie_lo")}
GENERATOR = "scripts/synth_sequencer.py"


class NetlistError(Exception):
    pass


def stdcell_dir():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise NetlistError("PDK_ROOT is not set")
    return Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def kit_pins(spice_text):
    """Pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    for line in re.sub(r"\n\+", " ", spice_text).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError("no .subckt lines in the kit's cell netlist")
    return pins


def liberty_directions(liberty_text):
    """Direction of every signal pin of every cell in a Liberty file."""
    directions, cell, pin = {}, None, None
    for line in liberty_text.splitlines():
        match = re.match(r"\s*(cell|pin)\s*\(\s*\"?([\w\[\]]+)\"?\s*\)", line)
        if match:
            if match.group(1) == "cell":
                cell, pin = match.group(2), None
                directions[cell] = {}
            else:
                pin = match.group(2)
            continue
        match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?", line)
        if match and cell and pin and pin not in directions[cell]:
            directions[cell][pin] = match.group(1)
    if not directions:
        raise NetlistError("no cells in the Liberty file")
    return directions


# Gate netlist reader

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\],;.:=#])
""", re.VERBOSE | re.DOTALL)


def tokens(text):
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind, value = match.lastgroup, match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        if kind in ("space", "comment"):
            line += value.count("\n")
        else:
            yield kind, value, line
        position = match.end()


class Reader:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.index = 0

    def line(self):
        if self.index < len(self.items):
            return self.items[self.index][2]
        return self.items[-1][2] if self.items else 1

    def peek(self):
        return self.items[self.index][1] if self.index < len(self.items) else None

    def take(self, expected=None, kind=None):
        if self.index >= len(self.items):
            raise NetlistError(f"line {self.line()}: netlist ends early")
        item_kind, value, line = self.items[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"line {line}: expected '{expected}', found '{value}'")
        if kind is not None and item_kind != kind:
            raise NetlistError(f"line {line}: expected a {kind}, found '{value}'")
        self.index += 1
        return value

    def range(self):
        """An optional [msb:lsb], as a list of bit indices."""
        if self.peek() != "[":
            return None
        self.take("[")
        msb = int(self.take(kind="number"))
        self.take(":")
        lsb = int(self.take(kind="number"))
        self.take("]")
        step = 1 if lsb <= msb else -1
        return list(range(lsb, msb + step, step))

    def signal(self):
        """A net name, a bit of a bus, or a one-bit constant."""
        line = self.line()
        if self.index < len(self.items) and self.items[self.index][0] == "constant":
            value = self.take()
            width, digits = value.split("'")
            if width not in ("", "1") or digits[1:] not in ("0", "1"):
                raise NetlistError(f"line {line}: constant {value} is not a defined single bit")
            return digits[1:]
        name = self.take(kind="name")
        if self.peek() == "[":
            self.take("[")
            name += f"[{self.take(kind='number')}]"
            self.take("]")
        return name


def parse_netlist(text):
    """Read a flat structural Verilog module of cell instances."""
    reader = Reader(text)
    reader.take("module")
    module = {"name": reader.take(kind="name"), "ports": [], "directions": {}, "nets": set(),
              "buses": set(), "instances": [], "assigns": []}
    reader.take("(")
    while reader.peek() != ")":
        module["ports"].append(reader.take(kind="name"))
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    while reader.peek() != "endmodule":
        line = reader.line()
        word = reader.take(kind="name")

        # declarations
        if word in ("input", "output", "inout", "wire"):
            bits = reader.range()
            while True:
                name = reader.take(kind="name")
                if bits is None:
                    module["nets"].add(name)
                else:
                    module["buses"].add(name)
                    module["nets"].update(f"{name}[{bit}]" for bit in bits)
                if word != "wire":
                    if bits is not None:
                        raise NetlistError(f"line {line}: port {name} is a bus, split it into bits first")
                    if name not in module["ports"]:
                        raise NetlistError(f"line {line}: {name} is declared {word} but is not a port")
                    module["directions"][name] = word
                if reader.peek() != ",":
                    break
                reader.take(",")
            reader.take(";")

        # net joins
        elif word == "assign":
            target = reader.signal()
            reader.take("=")
            module["assigns"].append((target, reader.signal(), line))
            reader.take(";")

        # cell instances
        else:
            name = reader.take(kind="name")
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.take(kind="name")
                if pin in pins:
                    raise NetlistError(f"line {reader.line()}: {name} connects {pin} twice")
                reader.take("(")
                pins[pin] = reader.signal() if reader.peek() != ")" else None
                reader.take(")")
                if reader.peek() == ",":
                    reader.take(",")
            reader.take(")")
            reader.take(";")
            module["instances"].append({"cell": word, "name": name, "pins": pins, "line": line})

    reader.take("endmodule")
    if reader.peek() is not None:
        raise NetlistError(f"line {reader.line()}: text after endmodule")
    for port in module["ports"]:
        if port not in module["directions"]:
            raise NetlistError(f"port {port} has no direction")
    return module


# SPICE writer

def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def to_spice(module, pins, directions, subckt, header):
    """The module as a SPICE subcircuit of kit cells on VDDD and VSSD."""
    ports = module["ports"]
    known = module["nets"]

    def check_net(net, line):
        if net not in ("0", "1") and net not in known:
            if net in module["buses"]:
                raise NetlistError(f"line {line}: bus {net} used without a bit select")
            raise NetlistError(f"line {line}: net {net} is not declared")

    # join assigned nets
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for target, source, line in module["assigns"]:
        check_net(target, line)
        check_net(source, line)
        if target in ("0", "1"):
            raise NetlistError(f"line {line}: cannot assign to a constant")
        first, second = root(target), root(source)
        # Keep a constant as the name of the joined net.
        if first in ("0", "1"):
            first, second = second, first
        if first != second:
            parent[first] = second

    groups = {}
    for net in list(known) + ["0", "1"]:
        groups.setdefault(root(net), []).append(net)
    names = {}
    for head, members in groups.items():
        in_ports = [port for port in ports if port in members]
        if len(in_ports) > 1:
            raise NetlistError(f"ports {' and '.join(in_ports)} are one net, which needs a buffer between them")
        if in_ports and head in ("0", "1"):
            raise NetlistError(f"port {in_ports[0]} is tied to constant {head}, which needs a tie cell")
        if head in ("0", "1"):
            name = TIE_CELLS[head][1]
        elif in_ports:
            name = in_ports[0].upper()
        else:
            name = spice_name(head)
        for net in members:
            names[net] = name

    # keep SPICE names apart, without regard to case
    owners = {}
    for net, name in names.items():
        owners.setdefault(name.lower(), {})[root(net)] = net
    for name, heads in owners.items():
        if len(heads) > 1:
            raise NetlistError(f"nets {' and '.join(sorted(heads.values()))} all become {name} in SPICE")
        if name.upper() in SUPPLIES:
            raise NetlistError(f"net {next(iter(heads.values()))} collides with the supply {name.upper()}")

    # map every instance on its kit cell's pin order
    drivers, loads, lines, ties, instances = {}, set(), [], set(), {}
    for port in ports:
        if module["directions"][port] == "input":
            drivers.setdefault(names[port], []).append(f"input {port}")
    for instance in module["instances"]:
        cell, name, line = instance["cell"], instance["name"], instance["line"]
        if cell not in pins:
            raise NetlistError(f"line {line}: cell {cell} is not in the kit's cell netlist")
        if cell not in directions:
            raise NetlistError(f"line {line}: cell {cell} is not in the Liberty file")
        label = f"X{spice_name(name)}"
        if label.lower() in instances:
            raise NetlistError(f"line {line}: instances {instances[label.lower()]} and {name} "
                               f"both become {label} in SPICE")
        instances[label.lower()] = name
        order = pins[cell]
        for pin in instance["pins"]:
            if pin not in order or pin in KIT_POWER:
                raise NetlistError(f"line {line}: {name} connects {pin}, which {cell} has no signal pin for")
        nodes = []
        for pin in order:
            if pin == KIT_POWER[0]:
                nodes.append(SUPPLIES[0])
                continue
            if pin == KIT_POWER[1]:
                nodes.append(SUPPLIES[1])
                continue
            direction = directions[cell].get(pin)
            net = instance["pins"].get(pin)
            if net is None:
                if direction != "output":
                    raise NetlistError(f"line {line}: input {pin} of {name} ({cell}) is not connected")
                nodes.append(spice_name(f"open_{name}_{pin}"))
                continue
            check_net(net, line)
            node = names[net]
            if direction == "output":
                if net in ("0", "1") or node in (TIE_CELLS["0"][1], TIE_CELLS["1"][1]):
                    raise NetlistError(f"line {line}: output {pin} of {name} drives a constant")
                drivers.setdefault(node, []).append(f"{name}.{pin}")
            else:
                loads.add(node)
                if node in (TIE_CELLS["0"][1], TIE_CELLS["1"][1]):
                    ties.add(node)
            nodes.append(node)
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    # check one driver a net
    for node, sources in sorted(drivers.items()):
        if len(sources) > 1:
            raise NetlistError(f"net {node} has {len(sources)} drivers: {', '.join(sources)}")
    for node in sorted(loads | {names[port] for port in ports if module["directions"][port] == "output"}):
        if node not in ties and node not in drivers:
            raise NetlistError(f"net {node} has no driver")

    # add one tie cell for each constant still in use
    tie_lines = []
    for value in ("1", "0"):
        cell, node = TIE_CELLS[value]
        if node not in ties:
            continue
        if cell not in pins:
            raise NetlistError(f"tie cell {cell} is not in the kit's cell netlist")
        output = [pin for pin in pins[cell] if pin not in KIT_POWER]
        nodes = [node if pin in output else SUPPLIES[KIT_POWER.index(pin)] for pin in pins[cell]]
        if f"x{node}" in instances:
            raise NetlistError(f"instance {instances[f'x{node}']} takes the name of the tie cell X{node}")
        tie_lines.append(f"X{node} {' '.join(nodes)} {cell}")

    body = [f".subckt {subckt} {' '.join(SUPPLIES)} {' '.join(port.upper() for port in ports)}", "", "* cells"]
    body += lines
    if tie_lines:
        body += ["", "* tie cells for constants"] + tie_lines
    body.append(f".ends {subckt}")
    return "\n".join([f"* {text}" for text in header] + body) + "\n"


# Synthesis

def synthesise(liberty, netlist, log):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError("yosys is not on the PATH")
    script = "; ".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {ROOT / SOURCE}",
        f"hierarchy -check -top {TOP}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
        "splitnets -ports",
        "opt_clean -purge",
        "check -assert -noinit",
        f"tee -o {netlist.with_suffix('.stat')} stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ])
    result = subprocess.run([yosys, "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed, log in {log}:\n{(result.stdout + result.stderr)[-1500:]}")
    version = subprocess.run([yosys, "-V"], capture_output=True, text=True).stdout.split("(")[0].strip()
    return version


def main(argv):
    if len(argv) != 2:
        print(f"usage: {GENERATOR} OUTPUT.spice", file=sys.stderr)
        return 2
    target = Path(argv[1]).resolve()
    target.parent.mkdir(parents=True, exist_ok=True)
    cells = stdcell_dir()
    liberty = cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    kit_spice = cells / "spice" / "sg13g2_stdcell.spice"

    try:
        # map the RTL onto the cells
        print(f"synth_sequencer: synthesising {SOURCE} onto {liberty.name}", flush=True)
        netlist = target.with_suffix(".v")
        version = synthesise(liberty, netlist, target.with_suffix(".yosys.log"))

        # write the subcircuit
        print(f"synth_sequencer: converting {netlist.name} with the pin order of {kit_spice.name}", flush=True)
        module = parse_netlist(netlist.read_text())
        if module["name"] != TOP:
            raise NetlistError(f"the netlist holds module {module['name']}, not {TOP}")
        text = to_spice(module, kit_pins(kit_spice.read_text()), liberty_directions(liberty.read_text()),
                        SUBCKT, ["Sequencer in the kit's standard cells",
                                 f"Generated by {GENERATOR} from {SOURCE} ({version}, {liberty.name}).",
                                 "Edit the RTL or the script, not this file."])
    except NetlistError as error:
        print(f"synth_sequencer: error: {error}", file=sys.stderr)
        return 1

    target.write_text(text)
    counts = {}
    for instance in module["instances"]:
        counts[instance["cell"]] = counts.get(instance["cell"], 0) + 1
    summary = ", ".join(f"{count} {cell}" for cell, count in sorted(counts.items()))
    print(f"synth_sequencer: wrote {len(module['instances'])} cells to {target} ({summary})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
