"""EXTBlock and fill blocking for bank_ring"""
import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
TOPMETAL1 = (126, 0)
KEEP_FEOL = 0.5
KEEP_TOP = 5.0

# Fill blocking: NoMetFiller for Metal1 to Metal5, nofill (datatype 23) for the rest,
# each kept a distance (um) off the drawn shapes of the layers listed with it
NOMETFILLER = (160, 0)
NOFILL = [
    ((1, 23), [ACTIV, GATPOLY, POLYRES], KEEP_FEOL),
    ((5, 23), [ACTIV, GATPOLY, POLYRES], KEEP_FEOL),
    ((126, 23), [TOPMETAL1], KEEP_TOP),
    ((134, 23), [], 0.0),
]

# EXTB.b: pieces closer than this are merged into one block
MERGE_UM = 0.31


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    dbu = layout.dbu

    # Cover the resistors' own pSD with EXTBlock, as the kit's PCell does. Magic writes
    # rppd without EXTBlock, which the kit's DRC deck then reports.
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD)))
    block = psd.interacting(bodies).merged()

    # Close the gaps between neighbouring runs
    grow = int(round(MERGE_UM / 2 / dbu)) + 1
    block = block.sized(grow).sized(-grow).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    print(f"extblock: {block.count()} blocks over {bodies.count()} resistor bodies in {path}")

    # Keep chip fill off the whole block. Fill on the chip's grid would land differently
    # in each turned quarter and break the symmetry of the four tanks.
    outline = top.bbox()
    top.shapes(layout.layer(*NOMETFILLER)).insert(outline)

    # Magic reads nofill as obstruction on the layer's own plane, and extraction then
    # loses the coupling from a wire to a nearby obstruction, or takes poly across it
    # for a transistor. Keep each nofill off the drawn shapes to avoid both.
    for nofill, layers, keep in NOFILL:
        drawn = db.Region()
        for layer in layers:
            drawn += db.Region(top.begin_shapes_rec(layout.layer(*layer)))
        area = db.Region(outline) - drawn.sized(int(round(keep / dbu)))
        top.shapes(layout.layer(*nofill)).insert(area)
    print(f"extblock: fill blocked over {outline.to_dtype(dbu)}")
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
