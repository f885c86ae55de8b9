import sys

import klayout.db as db

# Magic writes an rhigh without its nSD (7/0) and EXTBlock (111/0). Both take the shape of its pSD (14/0), as rules Rhi.b and Rhi.e ask.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
implant, body = layout.layer(14, 0), layout.layer(128, 0)
for cell in layout.each_cell():
    resistors = db.Region(cell.shapes(implant)).interacting(db.Region(cell.shapes(body)))
    for number, datatype in ((7, 0), (111, 0)):
        cell.shapes(layout.layer(number, datatype)).insert(resistors)
layout.write(path)
