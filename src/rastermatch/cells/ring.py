from ..layout.draw import Canvas
from ..layout.primitives import guard_ring, single_device
from .common import finish, new_layout, sizes

GAP = 1.0  # between the two rings' outer shapes


def build():
    size = sizes("ring")
    layout = new_layout()
    rings = []
    for polarity, suffix in (("nmos", "n"), ("pmos", "p")):
        part = size[polarity]
        device = single_device(layout, f"ring_{suffix}_device", part["device"], part["w"], part["l"],
                               nets={"d": f"d{suffix}", "g": f"g{suffix}", "s": f"s{suffix}"},
                               label=f"ring_{suffix}/{part['devices'][0]}")
        rings.append(guard_ring(layout, f"ring_{suffix}", device))
    top = Canvas(layout, "ring")
    top.insert(rings[0].cell, rings[0].extent)
    dx = rings[0].extent.right + GAP - rings[1].extent.left
    top.insert(rings[1].cell, rings[1].extent, dx=dx)
    return finish(layout, top.cell)
