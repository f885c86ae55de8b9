import json
import re
import sys


def subcircuit_pins(spice_path):
    pins = {}
    with open(spice_path) as spice:
        for line in spice:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    return pins


def node_names(module):
    names = {"0": "VSS", "1": "VDD"}
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        labels = [name] if len(bits) == 1 else [f"{name}_{i}" for i in range(len(bits))]
        for bit, label in zip(bits, labels):
            names[str(bit)] = label
        ports.extend(reversed(labels))

    # internal nets, public names first
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))
        for i, bit in enumerate(net["bits"]):
            if str(bit) not in names:
                names[str(bit)] = clean if len(net["bits"]) == 1 else f"{clean}_{i}"
    return names, ports


def main():
    netlist_path, spice_path, top, output_path = sys.argv[1:5]
    with open(netlist_path) as netlist:
        module = json.load(netlist)["modules"][top]
    pins = subcircuit_pins(spice_path)
    names, ports = node_names(module)

    lines = [f".subckt {top} {' '.join(ports)} VDD VSS"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"cell {kind} has no subcircuit in {spice_path}")
        nodes = []
        for pin in pins[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                nodes.append(names.get(str(bits[0]), f"unconnected_{index}_{pin}"))
            else:
                nodes.append(f"unconnected_{index}_{pin}")
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(".ends")

    with open(output_path, "w") as output:
        output.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
