import klayout.db as kdb

from ..design import load_sizes
from ..layout.draw import DBU


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def sizes(cell):
    return load_sizes()[cell]


def finish(layout, top):
    """Flatten the top cell so that every label is in it, and drop the rest."""
    top.flatten(True)
    for cell in list(layout.top_cells()):
        if cell.cell_index() != top.cell_index():
            layout.delete_cell(cell.cell_index())
    return layout
