"""Adds the EXTBlock layer (111/0) that Magic leaves out of its GDS around rppd resistors.

Run: klayout -zz -r layout/extblock.py -rd gds=build/layout/ota.gds (rewrites the file in place).
"""
import pya

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)


def add_extblock(path):
    """Covers each resistor's whole poly (heads too) grown by 0.18 um, as the kit's rppd.d asks."""
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = pya.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    res = pya.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    block = (poly.interacting(res) + res).merged().sized(int(round(0.18 / layout.dbu)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock {path}: {block.count()} shapes")


add_extblock(gds)  # noqa: F821 (gds comes from -rd)
