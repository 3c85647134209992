#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# json_to_spice.py
# Yosys JSON netlist to a kit-ordered SPICE subcircuit
# ----------------------------------------------------------------------------
"""Write a mapped Yosys netlist as one SPICE subcircuit of kit cell calls.

Yosys write_spice orders cell pins by connection and drops the power pins,
so the pin order is taken from the kit's own SPICE library instead.
"""

import argparse
import json
import re
import sys

POWER_NETS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_pin_orders(path):
    orders = {}
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                orders[fields[1]] = [f for f in fields[2:] if "=" not in f]
    return orders


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def bit_names(module):
    """Map each net bit to a readable name, ports first."""
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            suffix = f"_{index}" if len(info["bits"]) > 1 else ""
            names.setdefault(bit, spice_name(port) + suffix)
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            suffix = f"_{index}" if len(info["bits"]) > 1 else ""
            names.setdefault(bit, spice_name(net) + suffix)
    return names


def convert(netlist, orders, top):
    module = netlist["modules"].get(top)
    if module is None:
        raise SystemExit(f"error: module {top} not in the netlist")

    names = bit_names(module)

    def net(bit):
        if isinstance(bit, str):
            # Constants must come from tie cells, never from the rails.
            raise SystemExit(f"error: constant or undriven bit '{bit}' in {top}")
        return names.setdefault(bit, f"net{bit}")

    ports = []
    for port, info in module["ports"].items():
        if info["direction"] == "inout":
            raise SystemExit(f"error: inout port {port} is not supported")
        ports.extend(net(bit) for bit in info["bits"])
    if {"vdd", "vss"} & set(ports):
        raise SystemExit("error: the logic must not have its own vdd or vss port")

    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"error: cell {kind} ({cell_name}) not in the kit library")
        pins = []
        for pin in orders[kind]:
            if pin in POWER_NETS:
                pins.append(POWER_NETS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise SystemExit(f"error: pin {pin} of {cell_name} ({kind}) is not one bit")
            pins.append(net(bits[0]))
        extra = set(cell["connections"]) - set(orders[kind])
        if extra:
            raise SystemExit(f"error: pins {sorted(extra)} of {kind} not in the kit library")
        lines.append(f"x{number} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kit_spice", help="sky130_fd_sc_hd.spice of the kit")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="bias_calibration")
    args = parser.parse_args()

    orders = kit_pin_orders(args.kit_spice)
    with open(args.netlist) as stream:
        netlist = json.load(stream)
    body = convert(netlist, orders, args.top)

    rule = "* " + "-" * 76
    banner = [rule, f"* {args.top}.spice", "* Gate netlist from Yosys, kit pin order", rule, ""]
    with open(args.output, "w") as stream:
        stream.write("\n".join(banner + body) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
