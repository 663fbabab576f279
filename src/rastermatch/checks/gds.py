import os
import re
from dataclasses import dataclass, field

import klayout.db as kdb

from rastermatch.layout.rules import LAYERS

from . import CheckError

LAYER = LAYERS
DEVICE_TEXT = re.compile(r"([A-Za-z][A-Za-z0-9_]*)/([A-Za-z][A-Za-z0-9_]*)")
DUMMY = "dummy"
BUCKET = 10_000  # side of a gate lookup bucket, database units


@dataclass
class Group:
    name: str
    polarity: str  # "n" or "p"
    devices: dict = field(default_factory=dict)  # device name -> gate polygons

    def matched(self):
        return {name: gates for name, gates in self.devices.items() if name != DUMMY}

    def gates(self):
        return [gate for gates in self.devices.values() for gate in gates]


class Drawing:
    """The flattened shapes of one cell of one GDS file, with its labelled groups."""

    def __init__(self, path, cell_name=None):
        self.path = str(path)
        self.layout = read_layout(self.path)
        self.cell = select_cell(self.layout, self.path, cell_name)
        self.where = f"{self.path} (cell {self.cell.name})"
        self.nm = self.layout.dbu * 1000  # nm per database unit
        self.groups = self.find_groups()

    def region(self, name):
        index = self.layout.find_layer(*LAYER[name])
        if index is None:
            return kdb.Region()
        return kdb.Region(self.cell.begin_shapes_rec(index))

    def texts(self, name):
        index = self.layout.find_layer(*LAYER[name])
        if index is None:
            return kdb.Texts()
        return kdb.Texts(self.cell.begin_shapes_rec(index))

    def at(self, point):
        return f"({point.x * self.layout.dbu:g}, {point.y * self.layout.dbu:g}) um"

    def find_groups(self):
        poly = self.region("poly")
        diff = self.region("diff").merged()
        nwell = self.region("nwell")

        # gates by polarity
        p_diff = diff.inside(self.region("psdm")).inside(nwell)
        n_diff = diff.inside(self.region("nsdm")).outside(nwell)
        other_diff = diff - p_diff - n_diff
        gates = []
        for polarity, region in (("p", poly & p_diff), ("n", poly & n_diff), (None, poly & other_diff)):
            gates.extend((polygon, polarity) for polygon in region.each())

        buckets = {}
        for number, (polygon, _) in enumerate(gates):
            box = polygon.bbox()
            for i in range(box.left // BUCKET, box.right // BUCKET + 1):
                for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                    buckets.setdefault((i, j), []).append(number)

        # texts onto gates
        labels = {}
        for text in self.texts("text").each():
            match = DEVICE_TEXT.fullmatch(text.string)
            point = kdb.Point(text.x, text.y)
            if not match:
                raise CheckError(f"{self.where}: text {text.string!r} at {self.at(point)} on 83/44 "
                                 "does not read GROUP/DEVICE")
            candidates = buckets.get((text.x // BUCKET, text.y // BUCKET), [])
            hits = [number for number in candidates if gates[number][0].inside(point)]
            if not hits:
                raise CheckError(f"{self.where}: text {text.string!r} at {self.at(point)} lies in no gate")
            if len(hits) > 1:
                raise CheckError(f"{self.where}: text {text.string!r} at {self.at(point)} lies on the edge "
                                 "of more than one gate")
            number = hits[0]
            if number in labels:
                raise CheckError(f"{self.where}: the gate at {self.at(gates[number][0].bbox().center())} "
                                 f"carries two texts, {labels[number]!r} and {text.string!r}")
            labels[number] = text.string

        if not labels:
            raise CheckError(f"{self.where}: no gate carries a GROUP/DEVICE text on 83/44, nothing to judge")

        # groups
        groups = {}
        for number, string in sorted(labels.items(), key=lambda item: item[1]):
            polygon, polarity = gates[number]
            group_name, device = string.split("/")
            if polarity is None:
                raise CheckError(f"{self.where}: gate {string!r} at {self.at(polygon.bbox().center())} is "
                                 "neither NMOS (nsdm, outside nwell) nor PMOS (psdm, inside nwell)")
            group = groups.setdefault(group_name, Group(group_name, polarity))
            if group.polarity != polarity:
                raise CheckError(f"{self.where}: group {group_name!r} mixes NMOS and PMOS gates")
            group.devices.setdefault(device, []).append(polygon)
        return groups


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such GDS file")

    # A GDS stream opens with its HEADER record. Testing for it keeps klayout
    # from reading some other format that it also recognises.
    with open(path, "rb") as stream:
        head = stream.read(4)
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise CheckError(f"{path}: not a GDS stream (no HEADER record)")

    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split(" in Layout.read")[0]
        raise CheckError(f"{path}: unreadable GDS ({reason})") from None
    return layout


def select_cell(layout, path, cell_name):
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {cell_name!r}")
        return cell
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: the layout holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {len(tops)} top cells ({names}); name one with --cell")
    return tops[0]
