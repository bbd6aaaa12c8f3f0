#!/usr/bin/env python3
"""Standard-cell SPICE netlist from a Yosys JSON netlist."""
import argparse
import json
import pathlib
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
EXTRACTED_PREFIX = "ext_"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def fail(message):
    sys.exit(f"netlist_spice: {message}")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return [line.split("$")[0].split() for line in lines]


def read_subcircuits(text, wanted):
    """Ports and element lines of each wanted subcircuit."""
    found = {}
    current = None
    for words in logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1] if words[1] in wanted else None
            if current:
                found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current:
            found[current][1].append(words)
    return found


def devices(elements):
    """Model, width and length of each transistor, sorted.

    Both netlists run under a scale of 1e-6, where the kit writes 420000u and Magic 0.42.
    """
    listed = []
    for words in elements:
        if words[0][0].upper() != "X":
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if "w" not in values or "l" not in values:
            fail(f"transistor {words[0]} has no w or l")
        listed.append((model, round(spice_number(values["w"]), 4), round(spice_number(values["l"]), 4)))
    return sorted(listed)


def read_extracted(folder, cell, kit_ports, kit_elements):
    """The cell's Magic extraction, renamed, after checking it against the kit's netlist."""
    path = pathlib.Path(folder) / f"{cell}.spice"
    try:
        text = path.read_text()
    except OSError as error:
        fail(f"cannot read the extraction of {cell}: {error.strerror} ({path})")
    subcircuits = read_subcircuits(text, {cell})
    if cell not in subcircuits:
        fail(f"{path} holds no subcircuit {cell}")
    ports, elements = subcircuits[cell]
    if sorted(ports) != sorted(kit_ports):
        fail(f"{cell}: extracted ports {' '.join(ports)} differ from the kit's {' '.join(kit_ports)}")
    extracted, kit = devices(elements), devices(kit_elements)
    if extracted != kit:
        fail(f"{cell}: {len(extracted)} extracted transistors differ from the kit's {len(kit)}")

    # keep transistors and capacitors, leave out the zero capacitors
    name = EXTRACTED_PREFIX + cell
    lines = [f"* {name}, extracted by Magic from the kit's layout of {cell}",
             f".subckt {name} {' '.join(ports)}"]
    capacitors = 0
    for words in elements:
        kind = words[0][0].upper()
        if kind == "C":
            if spice_number(words[3]) == 0:
                continue
            capacitors += 1
        elif kind != "X":
            fail(f"{path}: unexpected element {words[0]}")
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    return ports, lines, len(extracted), capacitors


def port_nets(module):
    """Each port bit and its net name, in port order."""
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            yield bit, f"{name}{index}" if len(bits) > 1 else name


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("top")
    parser.add_argument("--list-cells", action="store_true", help="print the mapped cell types and stop")
    parser.add_argument("--library", help="the kit's standard-cell SPICE netlists")
    parser.add_argument("--extracted", help="folder of the cells' Magic extractions, NAME.spice")
    parser.add_argument("--output")
    args = parser.parse_args()

    # read the mapped design
    try:
        with open(args.json_netlist) as source:
            module = json.load(source)["modules"][args.top]
    except (OSError, ValueError, KeyError) as error:
        fail(f"cannot read {args.top} from {args.json_netlist}: {error}")
    cells = module["cells"]
    types = sorted({cell["type"] for cell in cells.values()})
    if args.list_cells:
        print(" ".join(types))
        return
    if not (args.library and args.extracted and args.output):
        fail("--library, --extracted and --output are needed")

    # check each extracted cell against the kit's
    with open(args.library) as library:
        kit = read_subcircuits(library.read(), set(types))
    missing = sorted(set(types) - set(kit))
    if missing:
        fail(f"cells missing from {args.library}: {', '.join(missing)}")
    orders, definitions = {}, []
    for cell in types:
        ports, lines, transistors, capacitors = read_extracted(args.extracted, cell, *kit[cell])
        orders[cell] = ports
        definitions += [""] + lines
        print(f"netlist_spice: {cell} extracted, {transistors} transistors as the kit's, {capacitors} capacitors")

    names = {0: "vss", 1: "vdd", "0": "vss", "1": "vdd"}
    names.update(port_nets(module))

    # name inner nets
    def net(bit):
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    ports = ["vdd", "vss"] + [name for _, name in port_nets(module)]

    # write one instance per cell
    lines = [f"* {args.top}, written by scripts/netlist_spice.py from Yosys and Magic; do not edit",
             f".subckt {args.top} {' '.join(ports)}"]
    for number, (instance, cell) in enumerate(sorted(cells.items()), start=1):
        pins = []
        for pin in orders[cell["type"]]:
            if pin in SUPPLY_PINS:
                pins.append(SUPPLY_PINS[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    fail(f"{instance}.{pin} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                fail(f"{instance} leaves pin {pin} of {cell['type']} open")
        lines.append(f"Xu{number} {' '.join(pins)} {EXTRACTED_PREFIX}{cell['type']}")
    lines.append(f".ends {args.top}")

    with open(args.output, "w") as output:
        output.write("\n".join(lines + definitions) + "\n")
    print(f"netlist_spice: {len(cells)} cells written to {args.output}")


if __name__ == "__main__":
    main()
