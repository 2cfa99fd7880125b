"""Write a Yosys JSON netlist of sg13g2_stdcell instances as a SPICE subcircuit."""

import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


def read_cell_ports(spice_path):
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise SystemExit(f"error: no .subckt found in {spice_path}")
    return ports


def port_names(name, bits):
    if len(bits) == 1:
        return [name]
    return [f"{name}{index}" for index in range(len(bits))]


def convert(netlist, cell_ports, top):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise SystemExit(f"error: module {top} not in the netlist")
    module = modules[top]

    # port nets
    net_of_bit = {}
    ports = []
    buffers = []
    for name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise SystemExit(f"error: port {name} is {port['direction']}, only input and output are handled")
        for bit, spice_name in zip(port["bits"], port_names(name, port["bits"])):
            ports.append(spice_name)
            if isinstance(bit, str):
                raise SystemExit(f"error: port {spice_name} is tied to constant {bit}; tie cells are expected")
            if bit in net_of_bit:
                # Two ports on one net can't be expressed in a subcircuit header, so the later
                # output gets its own buffer.
                if port["direction"] != "output":
                    raise SystemExit(f"error: input {spice_name} shares a net with {net_of_bit[bit]}")
                buffers.append((net_of_bit[bit], spice_name))
            else:
                net_of_bit[bit] = spice_name

    def net(bit):
        if isinstance(bit, str):
            raise SystemExit(f"error: constant {bit} on a cell pin; tie cells are expected")
        return net_of_bit.get(bit, f"n{bit}")

    # cell instances
    lines = [f".subckt {top} " + " ".join(ports + list(SUPPLIES))]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_ports:
            raise SystemExit(f"error: cell {instance} of type {kind} has no SPICE subcircuit")
        pins = []
        for pin in cell_ports[kind]:
            if pin in SUPPLIES:
                pins.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise SystemExit(f"error: pin {pin} of {instance} ({kind}) is unconnected or not one bit")
            pins.append(net(bits[0]))
        name = re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\$"))
        lines.append(f"X{name} " + " ".join(pins) + f" {kind}")

    for index, (source, target) in enumerate(buffers):
        lines.append(f"Xport_buffer{index} {target} {source} VDD VSS sg13g2_buf_1")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: netlist_to_spice.py NETLIST.json CELLS.spice TOP OUT.spice")
    json_path, spice_path, top, out_path = argv[1:]
    with open(json_path) as handle:
        netlist = json.load(handle)
    text = convert(netlist, read_cell_ports(spice_path), top)
    with open(out_path, "w") as handle:
        handle.write(f"* {top} synthesised onto sg13g2_stdcell\n")
        handle.write(text)


if __name__ == "__main__":
    main(sys.argv)
