from ..layout.primitives import guard_ring, matched_pair
from .common import finish, new_layout, sizes


def build():
    size = sizes("pair")
    layout = new_layout()
    pair = matched_pair(layout, "pair_devices", size["device"], size["w"], size["l"], size["fingers"],
                        devices=tuple(size["devices"]), group="pair")
    return finish(layout, guard_ring(layout, "pair", pair).cell)
