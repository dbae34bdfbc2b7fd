import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    found = 0

    # Magic names each generated cell after its device, so rhigh and rppd are told apart by cell name.
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        marker = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
        implant = db.Region(cell.begin_shapes_rec(layout.layer(*PSD))).interacting(marker)
        if marker.is_empty() or implant.is_empty():
            sys.exit(f"{source}: cell {cell.name} has no PolyRes or pSD")
        cell.shapes(layout.layer(*EXTBLOCK)).insert(implant.merged())
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).insert(implant.merged())
        found += 1
    if not found:
        sys.exit(f"{source}: no rhigh or rppd cell")
    layout.write(target)
    print(f"{target}: EXTBlock on {found} resistor cells")


if __name__ == "__main__":
    main(*sys.argv[1:])
