"""Hold-node report of the core"""

import argparse
import re
import sys
from pathlib import Path

HOLDS = ["cm1", "cm2", "cn1", "cn2"]
PHASES = ["PHI1", "PHI1B", "PHI2", "PHI2B", "PHI1R", "PHI1RB", "PHI2R", "PHI2RB", "RST", "RSTB"]
SIGNALS = ["INP", "INN", "VAZ"]

# GDS layers from Metal1 up to TopMetal1, cuts between them
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126)]
CUTS = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125)]
VMIM = 129

# Cuts closer than this are one stack (um)
STACK_REACH = 0.5


class ReportError(Exception):
    pass


def number(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        raise ReportError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# Read the wiring capacitance

def couplings(netlist):
    """Wiring capacitance between each pair of nets and on each net in all (F)."""
    pairs, totals = {}, {}
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        a, b = words[1], words[2]
        value = number(words[3].lower())
        key = tuple(sorted((a, b)))
        pairs[key] = pairs.get(key, 0.0) + value
        for net in (a, b):
            totals[net] = totals.get(net, 0.0) + value
    if not pairs:
        raise ReportError(f"{netlist}: no wiring capacitance")
    for net in HOLDS + ["nout"]:
        if net not in totals:
            raise ReportError(f"{netlist}: no capacitance on {net}")
    return pairs, totals


def coupling_table(netlist):
    pairs, totals = couplings(netlist)
    rows = PHASES + SIGNALS + HOLDS
    lines = ["| net | " + " | ".join(net.upper() for net in HOLDS) + " |", "|---" * (len(HOLDS) + 1) + "|"]
    for other in rows:
        cells = []
        for hold in HOLDS:
            if other == hold:
                cells.append("")
            else:
                cells.append(f"{pairs.get(tuple(sorted((hold, other))), 0.0) * 1e18:.0f}")
        lines.append(f"| {other.upper()} | " + " | ".join(cells) + " |")
    lines.append("| total | " + " | ".join(f"{totals[hold] * 1e18:.0f}" for hold in HOLDS) + " |")
    lines.append("")
    lines.append(f"NOUT wiring {totals['nout'] * 1e15:.3f} fF")
    return "\n".join(lines)


# Count the cuts of each hold net

def cut_table(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    top.flatten(True)

    def region(number):
        return db.Region(top.begin_shapes_rec(layout.layer(number, 0)))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, number in METALS + CUTS:
        layers[name] = l2n.make_layer(layout.layer(number, 0), name)
        l2n.connect(layers[name])
    for (lower, _), (cut, _), (upper, _) in zip(METALS, CUTS, METALS[1:]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()

    # Name each top plate by its place in the array
    join = int(2 / layout.dbu)
    plates = region(VMIM).sized(join).merged().sized(-join).each()
    plates = sorted((shape.bbox() for shape in plates), key=lambda box: (box.center().y, box.center().x))
    if len(plates) != 4:
        raise ReportError(f"{gds}: {len(plates)} capacitor plates, not 4")
    names = {"cn1": plates[0], "cn2": plates[1], "cm1": plates[2], "cm2": plates[3]}
    if plates[0].center().x > plates[1].center().x or plates[2].center().x > plates[3].center().x:
        raise ReportError(f"{gds}: the plates are not in a 2 by 2 array")

    reach = int(STACK_REACH / layout.dbu / 2)
    lines = ["| net | " + " | ".join(name for name, _ in CUTS) + " | single-cut stacks |", "|---" * (len(CUTS) + 2) + "|"]
    for hold in HOLDS:
        net = l2n.probe_net(layers["TopMetal1"], names[hold].center())
        if net is None:
            raise ReportError(f"{gds}: no net on the {hold} plate")
        counts, single = [], 0
        for name, _ in CUTS:
            cuts = l2n.shapes_of_net(net, layers[name], True)
            counts.append(str(cuts.count()))
            for stack in cuts.sized(reach).merged().each():
                if (cuts & db.Region(stack)).count() == 1:
                    single += 1
        lines.append(f"| {hold.upper()} | " + " | ".join(counts) + f" | {single} |")

    # The plate's tie to VSS
    plate = region(METALS[4][1]) & region(VMIM)
    net = l2n.probe_net(layers["Metal5"], plate.bbox().center())
    if net is None:
        raise ReportError(f"{gds}: no net on the bottom plate")
    ties = l2n.shapes_of_net(net, layers["Via4"], True) & db.Region(plate.bbox().enlarged(int(2 / layout.dbu)))
    lines.append("")
    lines.append(f"bottom plate: {ties.count()} Via4 cuts within 2 um of the array")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Coupling and cuts of the core's hold nodes")
    parser.add_argument("--netlist", default="build/extracted/ducaz_core.spice")
    parser.add_argument("--gds", help="count the cuts of each hold net in this layout too")
    args = parser.parse_args()
    try:
        print(f"holdnets: coupling in aF from {args.netlist}", flush=True)
        print(coupling_table(args.netlist))
        if args.gds:
            print(f"\nholdnets: cuts from {args.gds}", flush=True)
            print(cut_table(args.gds))
    except (OSError, ReportError) as error:
        print(f"holdnets: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
