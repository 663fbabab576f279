import os
import re

import klayout.db as kdb

from . import CheckError
from .gds import read_layout, select_cell, LAYER

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)
MOS = re.compile(r"\bsky130_fd_pr__[np]fet_\w+")


def transistor_counts(path):
    """Kit MOS instances of each subcircuit of an extracted netlist."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such netlist")
    counts, current = {}, None
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, 1):
            line = line.strip()
            opened = SUBCKT.match(line)
            if opened:
                if current is not None:
                    raise CheckError(f"{path}:{number}: .subckt {opened.group(1)} opens inside {current}")
                current = opened.group(1)
                counts[current] = 0
            elif ENDS.match(line):
                if current is None:
                    raise CheckError(f"{path}:{number}: .ends outside a subcircuit")
                current = None
            elif current is not None and line[:1] in "xX" and MOS.search(line):
                counts[current] += 1
    if current is not None:
        raise CheckError(f"{path}: subcircuit {current} has no .ends")
    if not counts:
        raise CheckError(f"{path}: the netlist holds no subcircuit")
    return counts


def gate_count(layout, cell):
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYER["poly"])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYER["diff"])))
    return (poly & diff).merged().count()


def match_netlist(paths, netlist, cell_name=None):
    """Hold each GDS whose cell the extracted netlist holds to its transistor count.

    This ties the judged GDS to the layout that was extracted. At least one
    GDS must be found in the netlist.
    """
    counts = transistor_counts(netlist)
    matched = 0
    for path in paths:
        layout = read_layout(path)
        cell = select_cell(layout, path, cell_name)
        if cell.name not in counts:
            continue
        gates = gate_count(layout, cell)
        if gates != counts[cell.name]:
            raise CheckError(f"{path}: cell {cell.name} has {gates} gates, but {netlist} extracts "
                             f"{counts[cell.name]} transistors from it")
        matched += 1
    if not matched:
        raise CheckError(f"{netlist}: none of the judged cells is in this netlist")
    return matched
