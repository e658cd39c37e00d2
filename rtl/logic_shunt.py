"""Sequencer gate netlist with a capacitance on every logic node"""

import sys


# Internal nodes of each kit cell
def internal_nodes(kit_spice):
    nodes, pins, cell = {}, {}, None
    for line in open(kit_spice):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            pins[cell] = {word.upper() for word in words[2:]}
            nodes[cell] = []
        elif keyword == ".ends":
            cell = None
        elif cell:
            for node in words[1:5]:
                if node.upper() not in pins[cell] and node not in nodes[cell]:
                    nodes[cell].append(node)
    return nodes


def shunted(netlist, nodes, capacitance):
    lines, nets = [], []
    for line in open(netlist):
        words = line.split()
        keyword = words[0].lower() if words else ""

        # Load every net once, supplies and ports included, before the end
        if keyword == ".ends":
            lines += [f"Cshunt_{net} {net} VSS {capacitance}" for net in nets]
        lines.append(line.rstrip("\n"))
        if keyword == ".subckt":
            nets += [word for word in words[2:] if word != "VSS"]
        elif keyword.startswith("x"):
            cell = words[-1]
            if cell not in nodes:
                sys.exit(f"logic_shunt: no kit cell {cell}")
            nets += [net for net in words[1:-1] if net not in nets and net != "VSS"]

            # Reach each cell's inner nodes by their hierarchical names
            lines += [f"Cshunt_{words[0]}_{node} {words[0]}.{node} VSS {capacitance}" for node in nodes[cell]]
    if not nets:
        sys.exit(f"logic_shunt: no cells in {netlist}")
    return lines


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: logic_shunt.py KIT_SPICE GATE_NETLIST CAPACITANCE")
    kit_spice, netlist, capacitance = argv[1:]
    lines = shunted(netlist, internal_nodes(kit_spice), capacitance)
    print(f"* Written by rtl/logic_shunt.py from {netlist}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv)
