# ------------------------------------------------------------------------------
# gds_extblock.py   add EXTBlock over the rppd resistors of a GDS
# ------------------------------------------------------------------------------

import argparse

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18
MERGE_UM = 0.155


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    grow = int(round(GROW_UM / layout.dbu))
    merge = int(round(MERGE_UM / layout.dbu))

    # Magic writes the rppd body and heads but leaves EXTBlock out, and without it
    # the kit does not see a resistor. Each body and the heads that touch it are
    # covered, grown as in the kit's cells.
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    heads = db.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    block = db.Region()
    for body in bodies.each():
        touched = heads.interacting(db.Region(body))
        box = body.bbox()
        for head in touched.each():
            box += head.bbox()
        block.insert(box.enlarged(grow, grow))
    # neighbours closer than the EXTBlock space (EXTB.b) share one block
    block = block.merged().sized(merge).sized(-merge)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(args.gds)


if __name__ == "__main__":
    main()
