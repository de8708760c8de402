"""Add the implant and block layers that Magic leaves out of a GDS.

Run in KLayout: klayout -b -r marks.py -rd source=IN.gds -rd marks=MARKS -rd target=OUT.gds
MARKS holds one rectangle a line, "layer datatype x1 y1 x2 y2", in nanometres of
the top cell. KLayout ignores sys.exit in a script, so errors are raised.
"""

import os
import sys

import klayout.db as db

# KLayout runs this file as a script, so its folder is not on the path by itself.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import single_top


def add_marks(source, marks, target):
    layout, top = single_top(source)
    with open(marks) as lines:
        for number, line in enumerate(lines, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 6:
                raise ValueError(f"{marks}:{number}: expected layer datatype x1 y1 x2 y2")
            layer, datatype, *corners = (int(word) for word in words)
            x1, y1, x2, y2 = (round(value / 1000.0 / layout.dbu) for value in corners)
            top.shapes(layout.layer(layer, datatype)).insert(db.Box(x1, y1, x2, y2))
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(target, options)


# KLayout sets source, marks and target from its -rd options.
add_marks(source, marks, target)
