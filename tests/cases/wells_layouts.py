"""Small GDS cases for the well report, drawn on the IHP SG13G2 layers in um.

Run in KLayout: klayout -b -r wells_layouts.py -rd case=NAME -rd target=OUT.gds
"""

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
PSD = (14, 0)
NWELL = (31, 0)
TEXT = 25

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wells")


def box(layer, x1, y1, x2, y2, cell=top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y, cell=top):
    cell.shapes(layout.layer(layer[0], TEXT)).insert(db.DText(text, x, y))


def contact(x, y):
    box(CONT, x + 0.4, y + 0.4, x + 0.6, y + 0.6)
    box(METAL1, x, y, x + 1, y + 1)


# An n-tap 1 um square with a contact and a Metal1 pad
def tap(x, y):
    box(ACTIV, x, y, x + 1, y + 1)
    contact(x, y)


def supply_well(x):
    box(NWELL, x, 0, x + 10, 5)
    tap(x + 1, 1)
    label(METAL1, "VDD", x + 1.5, 1.5)


# A well on P, drawn as two touching boxes that merge into an L of 56 um2 and 36 um,
# with a p+ diffusion on n inside it that must not tie it to n
def signal_well():
    box(NWELL, 0, 0, 10, 4)
    box(NWELL, 0, 4, 4, 8)
    tap(1, 1)
    box(VIA1, 1.4, 1.4, 1.6, 1.6)
    box(METAL2, 1, 1, 3, 3)
    label(METAL2, "P", 2.5, 2.5)
    box(PSD, 5.5, 0.5, 8.5, 3.5)
    box(ACTIV, 6, 1, 8, 3)
    contact(6.5, 1.5)
    label(METAL1, "n", 7, 2)


def draw(case):
    if case == "supply":
        supply_well(0)
        box(METAL2, 20, 0, 22, 2)
        label(METAL2, "P", 21, 1)
    elif case == "signal":
        signal_well()
        supply_well(20)
    elif case == "floating":
        supply_well(0)
        box(NWELL, 20, 0, 30, 5)
    elif case == "unlabelled":
        box(NWELL, 0, 0, 10, 5)
        tap(1, 1)
    elif case == "p_diffusion":
        box(NWELL, 0, 0, 10, 5)
        box(PSD, 0.5, 0.5, 2.5, 2.5)
        tap(1, 1)
        label(METAL1, "P", 1.5, 1.5)
    elif case == "subcell_label":
        box(NWELL, 0, 0, 10, 5)
        tap(1, 1)
        pin = layout.create_cell("pin")
        box(METAL1, 0, 0, 1, 1, pin)
        label(METAL1, "P", 0.5, 0.5, pin)
        top.insert(db.DCellInstArray(pin.cell_index(), db.DTrans(1, 1)))
    elif case == "two_labels":
        box(NWELL, 0, 0, 10, 5)
        tap(1, 1)
        label(METAL1, "P", 1.2, 1.5)
        label(METAL1, "n", 1.8, 1.5)
    else:
        raise ValueError(f"no layout case {case}")


# KLayout sets case and target from its -rd options.
draw(case)
layout.write(target)
