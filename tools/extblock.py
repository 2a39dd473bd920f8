import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def mend(source, target):
    # Magic writes rppd without EXTBlock, and the kit's LVS then finds no resistor:
    # the block is drawn over each rppd body, on the cell's own pSD shapes.
    layout = db.Layout()
    layout.read(source)
    psd = layout.layer(*PSD)
    block = layout.layer(*EXTBLOCK)
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("rppd")]
    for cell in cells:
        for shape in cell.shapes(psd).each():
            cell.shapes(block).insert(shape)
    layout.write(target)
    return len(cells)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py MAGIC.gds MENDED.gds")
    if mend(sys.argv[1], sys.argv[2]) == 0:
        sys.exit(f"{sys.argv[1]}: no rppd cell found")
