"""GDS reading shared by the KLayout scripts of the layout step."""

import klayout.db as db


def single_top(source):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{source} has {len(tops)} top cells, not one")
    return layout, tops[0]
