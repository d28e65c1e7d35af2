#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_spice.py  gate-level ruby_ctrl to a transistor subcircuit
# ----------------------------------------------------------------------------
"""Write the synthesised ruby_ctrl as a SPICE subcircuit of the kit's cells.

Reads Yosys's JSON netlist and the kit's sky130_fd_sc_hd transistor netlist,
and writes one file that holds the ruby_ctrl subcircuit and a copy of every
cell subcircuit that it uses. The output is a build product.
"""
import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "VDD18", "VPB": "VDD18", "VGND": "GND", "VNB": "GND"}

# Junction estimate
# The kit's cell netlists carry no source and drain areas, so each side gets
# the width times one contacted diffusion length.
DIFFUSION_UM = 0.29

# Wire estimate
# A few fF a net for local routing, plus one fF for each pin that it reaches.
WIRE_BASE_FF = 2.0
WIRE_PIN_FF = 1.0


def read_cells(path):
    """Return {cell name: (port list, subcircuit text)} from the kit netlist."""
    cells = {}
    name = None
    lines = []
    with open(path) as handle:
        for line in handle:
            if name is None:
                match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.I)
                if match:
                    name = match.group(1)
                    ports = match.group(2).split()
                    lines = [line]
            else:
                lines.append(line)
                if re.match(r"\.ends", line, re.I):
                    cells[name] = (ports, "".join(lines))
                    name = None
    if not cells:
        raise SystemExit(f"no subcircuit found in {path}")
    return cells


def number(text):
    """A netlist number, with the kit's 'u' suffix read under its scale of 1e-6."""
    return float(text[:-1]) * 1e-6 if text.lower().endswith("u") else float(text)


def with_junctions(text):
    """Add ad, as, pd and ps to every MOSFET of a cell that has none."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        is_fet = fields and fields[0][:1].upper() == "X" and any(
            "fet" in field and field.startswith("sky130_fd_pr__") for field in fields)
        if is_fet and not re.search(r"\bad\s*=", line, re.I):
            width = re.search(r"\bw\s*=\s*(\S+)", line, re.I)
            if not width:
                raise SystemExit(f"MOSFET without a width: {line}")
            w = number(width.group(1))
            area = w * DIFFUSION_UM
            perimeter = 2 * (w + DIFFUSION_UM)
            line += f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
        lines.append(line)
    return "\n".join(lines)


def net_names(module):
    """Map each bit number of the module to a net name."""
    names = {}
    for net, info in sorted(module["netnames"].items(),
                            key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            if info.get("hide_name"):
                names[bit] = f"{bit}"
            else:
                suffix = f"_{index}" if len(info["bits"]) > 1 else ""
                names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", net + suffix).strip("_")
    return names


def convert(module, cells, top):
    names = net_names(module)
    ports = list(module["ports"])
    port_names = [port.upper() for port in ports]
    renamed = {names[module["ports"][p]["bits"][0]]: p.upper() for p in ports}

    def net(bit):
        if bit == "0":
            return "GND"
        if bit == "1":
            return "VDD18"
        if not isinstance(bit, int):
            raise SystemExit(f"unsupported constant bit {bit!r}")
        name = names[bit]
        return renamed.get(name, "n_" + name)

    body = []
    used = []
    fanout = {}
    for index, (label, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise SystemExit(f"cell {kind} is not in the kit netlist")
        if kind not in used:
            used.append(kind)
        pins = []
        for pin in cells[kind][0]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
                continue
            if pin not in cell["connections"]:
                raise SystemExit(f"{label}: pin {pin} of {kind} is unconnected")
            node = net(cell["connections"][pin][0])
            fanout[node] = fanout.get(node, 0) + 1
            pins.append(node)
        body.append(f"X{index} {' '.join(pins)} {kind}")

    loads = []
    for node in sorted(fanout):
        if node in ("GND", "VDD18"):
            continue
        farads = WIRE_BASE_FF + WIRE_PIN_FF * fanout[node]
        loads.append(f"Cwire_{node} {node} GND {farads:g}f")

    text = [f".subckt {top} {' '.join(port_names)} VDD18 GND"]
    text += body
    text.append("* wire estimate")
    text += loads
    text.append(f".ends {top}")
    text.append("")
    for kind in used:
        text.append(with_junctions(cells[kind][1].rstrip()))
    return "\n".join(text) + "\n", len(body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("kit", help="sky130_fd_sc_hd transistor netlist")
    parser.add_argument("output")
    parser.add_argument("--top", default="ruby_ctrl")
    args = parser.parse_args(argv)

    with open(args.json) as handle:
        design = json.load(handle)
    if args.top not in design.get("modules", {}):
        raise SystemExit(f"module {args.top} missing from {args.json}")
    text, count = convert(design["modules"][args.top], read_cells(args.kit), args.top)
    with open(args.output, "w") as handle:
        handle.write(f"* {args.output}: generated by scripts/logic_spice.py from "
                     f"rtl/ruby_ctrl.sv; do not edit\n")
        handle.write(text)
    print(f"{args.top}: {count} cells written to {args.output}")


if __name__ == "__main__":
    sys.exit(main())
