#!/usr/bin/env python3
"""Sequencer in the kit's standard cells."""

import json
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
LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
GENERATOR = "scripts/synth_sequencer.py"

# Constants become tie cells here, since the mapping refuses them.
FINISH = [
    "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO",
    "splitnets -ports",
    "opt_clean -purge",
    "check -assert -noinit",
]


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


# Yosys

def run_yosys(steps, log):
    yosys = shutil.which("yosys")
    if yosys is None:
        raise NetlistError("yosys is not on the PATH")
    result = subprocess.run([yosys, "-q", "-l", str(log), "-p", "; ".join(steps)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed, log in {log}:\n{(result.stdout + result.stderr)[-1500:]}")
    return subprocess.run([yosys, "-V"], capture_output=True, text=True).stdout.split("(")[0].strip()


def synthesise(liberty, netlist, log):
    """Map the RTL onto the kit's cells and write yosys's JSON netlist."""
    return run_yosys([
        f"read_liberty -lib {liberty}",
        f"read_slang {ROOT / SOURCE}",
        f"hierarchy -check -top {TOP}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        "opt_clean -purge",
        *FINISH,
        f"tee -o {netlist.with_suffix('.stat')} stat -liberty {liberty}",
        f"write_json {netlist}",
    ], log)


def import_cells(verilog, top, liberty, netlist, log):
    """Write a structural Verilog netlist of kit cells as yosys's JSON netlist."""
    return run_yosys([
        f"read_liberty -lib {liberty}",
        f"read_verilog {verilog}",
        f"hierarchy -check -top {top}",
        *FINISH,
        f"write_json {netlist}",
    ], log)


def read_netlist(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read the JSON netlist {path}: {error}") from None


# SPICE writer

def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def one_bit(bits, what):
    if len(bits) != 1:
        raise NetlistError(f"{what} has {len(bits)} bits, split it into single bits first")
    if isinstance(bits[0], str):
        raise NetlistError(f"{what} is the constant {bits[0]}, which needs a tie cell")
    return bits[0]


def to_spice(netlist, top, pins, subckt, header):
    """The top module of a yosys JSON netlist as a SPICE subcircuit of kit cells on VDDD and VSSD."""
    try:
        module = netlist["modules"][top]
        ports, cells, nets = module["ports"], module["cells"], module["netnames"]
    except (KeyError, TypeError):
        raise NetlistError(f"the netlist holds no module {top} with ports, cells and nets") from None

    # name the nets, ports first
    names, owners = {}, {}
    for port, entry in ports.items():
        bit = one_bit(entry["bits"], f"port {port}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port.upper()} are one net, which needs a buffer between them")
        names[bit] = port.upper()
    for net, entry in sorted(nets.items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, int) and bit not in names:
                if entry.get("hide_name"):
                    names[bit] = f"_{bit}_"
                else:
                    names[bit] = spice_name(f"{net}[{index}]" if len(entry["bits"]) > 1 else net)
    for bit, name in names.items():
        if name.upper() in SUPPLIES:
            raise NetlistError(f"net {name} collides with the supply {name.upper()}")
        if owners.setdefault(name.lower(), bit) != bit:
            raise NetlistError(f"two nets become {name} in SPICE")

    # map every cell on its kit cell's pin order
    drivers, loads, lines, labels = {}, set(), [], set()
    for port, entry in ports.items():
        if entry["direction"] == "input":
            drivers.setdefault(entry["bits"][0], []).append(f"input {port}")
    for count, (name, cell) in enumerate(cells.items(), start=1):
        kind = cell.get("type")
        if kind not in pins:
            raise NetlistError(f"cell {kind} of {name} is not in the kit's cell netlist")
        if "port_directions" not in cell:
            raise NetlistError(f"cell {kind} of {name} has no pin directions, read the Liberty file first")
        label = f"X{count}" if cell.get("hide_name") else f"X{spice_name(name)}"
        if label.lower() in labels:
            raise NetlistError(f"two instances become {label} in SPICE")
        labels.add(label.lower())
        order, connections = pins[kind], cell.get("connections", {})
        for pin in connections:
            if pin not in order or pin in KIT_POWER:
                raise NetlistError(f"{name} connects {pin}, which {kind} has no signal pin for")

        nodes = []
        for pin in order:
            if pin in KIT_POWER:
                nodes.append(SUPPLIES[KIT_POWER.index(pin)])
                continue
            direction = cell["port_directions"].get(pin)
            if pin not in connections or not connections[pin]:
                if direction != "output":
                    raise NetlistError(f"input {pin} of {name} ({kind}) is not connected")
                nodes.append(spice_name(f"open_{label}_{pin}"))
                continue
            bit = one_bit(connections[pin], f"pin {pin} of {name}")
            if direction == "output":
                drivers.setdefault(bit, []).append(f"{name}.{pin}")
            else:
                loads.add(bit)
            nodes.append(names.get(bit, f"_{bit}_"))
        lines.append(f"{label} {' '.join(nodes)} {kind}")

    # check one driver a net
    for bit, sources in sorted(drivers.items()):
        if len(sources) > 1:
            raise NetlistError(f"net {names.get(bit, bit)} has {len(sources)} drivers: {', '.join(sources)}")
    outputs = {entry["bits"][0] for entry in ports.values() if entry["direction"] == "output"}
    for bit in sorted(loads | outputs):
        if bit not in drivers:
            raise NetlistError(f"net {names.get(bit, bit)} has no driver")

    body = [f".subckt {subckt} {' '.join(SUPPLIES)} {' '.join(port.upper() for port in ports)}", "", "* cells"]
    body += lines
    body.append(f".ends {subckt}")
    return "\n".join([f"* {text}" for text in header] + body) + "\n"


def main(argv):
    if len(argv) != 2:
        print(f"usage: {GENERATOR} OUTPUT.spice", file=sys.stderr)
        return 2
    target = Path(argv[1]).resolve()
    target.parent.mkdir(parents=True, exist_ok=True)
    cells = stdcell_dir()
    liberty = cells / "lib" / LIBERTY
    kit_spice = cells / "spice" / "sg13g2_stdcell.spice"

    try:
        # map the RTL onto the cells
        print(f"synth_sequencer: synthesising {SOURCE} onto {liberty.name}", flush=True)
        netlist_path = target.with_suffix(".json")
        version = synthesise(liberty, netlist_path, target.with_suffix(".yosys.log"))

        # write the subcircuit
        print(f"synth_sequencer: mapping {netlist_path.name} onto the pin order of {kit_spice.name}", flush=True)
        netlist = read_netlist(netlist_path)
        text = to_spice(netlist, TOP, kit_pins(kit_spice.read_text()), SUBCKT,
                        ["Sequencer in the kit's standard cells",
                         f"Generated by {GENERATOR} from {SOURCE} ({version}, {liberty.name}).",
                         "Edit the RTL or the script, not this file."])
    except NetlistError as error:
        print(f"synth_sequencer: error: {error}", file=sys.stderr)
        return 1

    target.write_text(text)
    counts = {}
    for cell in netlist["modules"][TOP]["cells"].values():
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1
    summary = ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items()))
    print(f"synth_sequencer: wrote {sum(counts.values())} cells to {target} ({summary})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
