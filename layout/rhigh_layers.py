import sys

import klayout.db as db

# Magic writes the kit's rhigh without nSD and EXTBlock; both cover the resistor's pSD, as the kit's own cell draws them.
PSD, NSD, EXTBLOCK, POLYRES = (14, 0), (7, 0), (111, 0), (128, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    psd, nsd, extblock, polyres = (layout.layer(*pair) for pair in (PSD, NSD, EXTBLOCK, POLYRES))
    mended = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh") or cell.shapes(polyres).is_empty():
            continue
        for shape in cell.shapes(psd).each():
            cell.shapes(nsd).insert(shape)
            cell.shapes(extblock).insert(shape)
        mended += 1
    if not mended:
        sys.exit(f"{path}: no rhigh cell to mend")
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
