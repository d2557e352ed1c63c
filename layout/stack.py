"""Place the drawn periphery around the array, for a DRC of the joins and for the figures.

Run as: klayout -zz -r layout/stack.py -rd folder=build/layout -rd out=build/layout/sram_stack.gds
The read side (precharge, then the sense amplifier) stands on the array's top edge, where the
bit-line ports are, each block flipped so that its top edge meets the one below it. The write
drivers stand on the array's bottom edge, where WBL and WBLB end too, and the decoder stands on
the left with its right edge on the array's x = 0.
"""

import pya

COLUMNS = 16
ROWS = 16
PITCH = 3.69
ROW_PITCH = 4.4

layout = pya.Layout()
layout.dbu = 0.001
for name in ("sram_array", "sram_precharge", "sram_sa", "sram_wdrv", "sram_decoder"):
    layout.read(f"{folder}/{name}.gds")


def cell(name):
    found = layout.cell(name)
    if found is None:
        raise SystemExit(f"stack: {name} is not in {folder}")
    return found


def height(name):
    return cell(name).dbbox().height()


def place(parent, name, x, y, flipped=False):
    # Mirror about the x axis, so the cell's top edge lands at y and it grows upward.
    transform = pya.DCplxTrans(1, 0, flipped, x, y)
    parent.insert(pya.DCellInstArray(cell(name).cell_index(), transform))


top = layout.create_cell("sram_stack")
place(top, "sram_array", 0, 0)

# READ SIDE ON THE TOP EDGE
# The array's supply straps and ties reach past its cells, so its edge is taken from the rows.
edge = ROWS * ROW_PITCH
for name in ("sram_precharge", "sram_sa"):
    for column in range(COLUMNS):
        place(top, name, column * PITCH, edge + height(name), flipped=True)
    edge += height(name)

# WRITE DRIVERS ON THE BOTTOM EDGE
for column in range(COLUMNS):
    place(top, "sram_wdrv", column * PITCH, -height("sram_wdrv"))

# DECODER ON THE LEFT, ROW 0 AT Y = 0
decoder = cell("sram_decoder").dbbox()
place(top, "sram_decoder", -decoder.right, 0)

layout.write(out)
box = top.dbbox()
print(f"stack: {out}, {box.width():.2f} um x {box.height():.2f} um, {box.width() * box.height():.1f} um2")
