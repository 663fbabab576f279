from ..layout.primitives import guard_ring, ratioed_mirror
from .common import finish, new_layout, sizes


def build():
    size = sizes("mirror")
    layout = new_layout()
    mirror = ratioed_mirror(layout, "mirror_devices", size["device"], size["w"], size["l"], size["ratio"],
                            input_fingers=size["fingers"], devices=tuple(size["devices"]), group="mirror")
    return finish(layout, guard_ring(layout, "mirror", mirror).cell)
