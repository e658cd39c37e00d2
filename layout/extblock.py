"""Add EXTBlock over the rppd units of a GDS written by Magic."""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)

    # Cover each rppd cell's pSD, which spans its body and both heads
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            sys.exit(f"extblock: {cell.name} has no pSD")
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
        count += 1

    if count == 0:
        sys.exit(f"extblock: no rppd cell in {source}")
    layout.write(target)
    print(f"extblock: {count} rppd cells covered, wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py SOURCE TARGET")
    main(sys.argv[1], sys.argv[2])
