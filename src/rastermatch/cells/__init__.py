"""Floorplans of the library's test cells and of logamp's cells."""

import importlib

CELLS = ["pair", "ring", "cmp_pair_n", "cmp_pair_p", "mirror"]


def build(name):
    """The klayout.db layout of one cell, its top cell flattened."""
    module = importlib.import_module(f"{__name__}.{name}")
    return module.build()
