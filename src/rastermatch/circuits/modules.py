import io
from decimal import Decimal

import hdl21 as h
import sky130_hdl21

from ..design import load_sizes
from . import CircuitError
from .spice import plain_subckt

KIT_DEVICES = {  # device of design/sizes.toml: kit primitive, body net
    "nfet_01v8_lvt": (sky130_hdl21.primitives.NMOS_1p8V_LOW, "vss"),
    "pfet_01v8_lvt": (sky130_hdl21.primitives.PMOS_1p8V_LOW, "vdd"),
}

# MATCHED PAIRS
PAIRS = {  # cell: ports, (drain, gate, source) of each device
    "pair": ("da db ga gb s vss", [("da", "ga", "s"), ("db", "gb", "s")]),
    "cmp_pair_n": ("iip iin vip vin vgn vss", [("iip", "vip", "vgn"), ("iin", "vin", "vgn")]),
    "cmp_pair_p": ("iip iin vip vin vgp vdd", [("iip", "vip", "vgp"), ("iin", "vin", "vgp")]),
}
DUMMIES = 2

# RATIOED MIRRORS
MIRRORS = {  # cell: ports, (drain, gate, source) of the input and the output device
    "mirror": ("din dout g s vss", [("din", "g", "s"), ("dout", "g", "s")]),
}
MAX_RATIO = 8

# RING
RING_PORTS = "dn gn sn vss dp gp sp vdd"
RING_PARTS = (("nmos", "n", "vss"), ("pmos", "p", "vdd"))


def positive(where, size, key):
    value = size.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise CircuitError(f"{where}: {key} = {value!r} is not a positive number of um")
    return Decimal(str(value))


def unit_finger(where, size, body):
    """One finger of the kit's device at the unit size, as an Hdl21 call."""
    device = size.get("device")
    if device not in KIT_DEVICES:
        raise CircuitError(f"{where}: device {device!r} is not one of {', '.join(KIT_DEVICES)}")
    primitive, kit_body = KIT_DEVICES[device]
    if kit_body != body:
        raise CircuitError(f"{where}: the body of {device} is {kit_body}, but the cell ties it to {body}")
    params = sky130_hdl21.MosParams(w=positive(where, size, "w"), l=positive(where, size, "l"))
    return primitive(params)


def finger_count(where, size):
    fingers = size.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise CircuitError(f"{where}: fingers = {fingers!r} is not a whole number of at least 1")
    return fingers


def device_names(where, size, count):
    names = size.get("devices")
    if (not isinstance(names, list) or len(names) != count or len(set(names)) != count
            or not all(isinstance(name, str) and name.isidentifier() for name in names)):
        raise CircuitError(f"{where}: devices = {names!r} is not a list of {count} distinct names")
    return names


def finger_name(device, k):
    # N1 becomes N1_0, N1_1, so that the finger index never runs into the device's own number
    return f"{device}_{k}" if device[-1].isdigit() else f"{device}{k}"


def new_module(name, ports):
    module = h.Module(name=name)
    for port in ports.split():
        module.add(h.Port(name=port))
    return module


def place(module, name, finger, drain, gate, source, body):
    nets = {"d": drain, "g": gate, "s": source, "b": body}
    module.add(finger(**{terminal: module.get(net) for terminal, net in nets.items()}), name=name)


def unit_row(cell, sizes, ports, terminals, counts):
    """A cell of unit fingers and two dummies, with counts(size, fingers) fingers for each device."""
    size = sizes.get(cell)
    if not isinstance(size, dict):
        raise CircuitError(f"design/sizes.toml has no [{cell}] table")
    body = ports.split()[-1]
    finger = unit_finger(cell, size, body)
    fingers = finger_count(cell, size)
    per_device = counts(size, fingers)
    module = new_module(cell, ports)

    # active devices
    for device, count, (drain, gate, source) in zip(device_names(cell, size, len(terminals)), per_device, terminals):
        for k in range(count):
            place(module, finger_name(device, k), finger, drain, gate, source, body)

    # dummies
    for k in range(DUMMIES):
        place(module, f"D{k}", finger, body, body, body, body)
    return module


def matched_pair(cell, sizes):
    ports, terminals = PAIRS[cell]
    return unit_row(cell, sizes, ports, terminals, lambda size, fingers: [fingers] * len(terminals))


def ratioed_mirror(cell, sizes):
    """An input device of `fingers` fingers and an output device of ratio times as many."""
    def counts(size, fingers):
        ratio = size.get("ratio")
        if isinstance(ratio, bool) or not isinstance(ratio, int) or not 1 <= ratio <= MAX_RATIO:
            raise CircuitError(f"{cell}: ratio = {ratio!r} is not a whole number from 1 to {MAX_RATIO}")
        return (fingers, ratio * fingers)

    ports, terminals = MIRRORS[cell]
    return unit_row(cell, sizes, ports, terminals, counts)


def ring(sizes):
    module = new_module("ring", RING_PORTS)
    for part, suffix, body in RING_PARTS:
        where = f"ring.{part}"
        size = sizes.get("ring", {}).get(part)
        if not isinstance(size, dict):
            raise CircuitError(f"design/sizes.toml has no [{where}] table")
        finger = unit_finger(where, size, body)
        if finger_count(where, size) != 1:
            raise CircuitError(f"{where}: fingers = {size['fingers']}, but the ring cell draws one finger per device")
        (device,) = device_names(where, size, 1)
        place(module, device, finger, f"d{suffix}", f"g{suffix}", f"s{suffix}", body)
    return module


def build(cell, sizes=None):
    """The Hdl21 module of one cell, with every device written as unit fingers of the kit's device."""
    if sizes is None:
        sizes = load_sizes()
    if cell == "ring":
        return ring(sizes)
    if cell in PAIRS:
        return matched_pair(cell, sizes)
    if cell in MIRRORS:
        return ratioed_mirror(cell, sizes)
    if cell in ("core", "ora"):
        from . import core
        return getattr(core, cell)(sizes)
    if cell in ("active_mirror_n", "active_mirror_p"):
        from . import core
        return core.active_mirror(cell, sizes)
    raise CircuitError(f"no schematic for cell {cell!r}")


def netlist(cell, sizes=None):
    """The plain ngspice subcircuit of one cell, from Hdl21's ngspice netlist."""
    text = io.StringIO()
    h.netlist(build(cell, sizes), text, fmt="ngspice")
    return plain_subckt(text.getvalue(), cell)
