from ..layout.primitives import guard_ring, matched_pair
from .common import finish, new_layout, sizes

NETS = {"da": "iip", "db": "iin", "ga": "vip", "gb": "vin", "s": "vgn"}


def build():
    size = sizes("cmp_pair_n")
    layout = new_layout()
    pair = matched_pair(layout, "cmp_pair_n_devices", size["device"], size["w"], size["l"], size["fingers"],
                        devices=tuple(size["devices"]), nets=NETS, group="cmp_pair_n")
    return finish(layout, guard_ring(layout, "cmp_pair_n", pair).cell)
