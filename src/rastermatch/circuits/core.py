"""The Hdl21 module of logamp's core at code 0: compressor, expanders, replica, vref divider,
bias diodes and the two rail regulators, every device written as unit fingers of the kit's
device with the sizes of design/sizes.toml."""

from decimal import Decimal

import hdl21 as h
import sky130_hdl21

from . import CircuitError
from .modules import KIT_DEVICES, finger_count, new_module, positive, unit_finger

# vgn and vgp are the compressor sources, which the gain buffers displace at codes above 0
PORTS = "vdd vss iip iin vip vin dn3 dn4 dn5 dn6 dp3 dp4 dp5 dp6 vsn vsp vgn vgp vref iqref iqrefp"

TRANSISTORS = {  # device: kit device, drain, gate, source, body
    # compressor
    "N1": ("nfet_01v8_lvt", "iip", "vip", "vgn", "vss"),
    "N2": ("nfet_01v8_lvt", "iin", "vin", "vgn", "vss"),
    "P1": ("pfet_01v8_lvt", "iip", "vip", "vgp", "vdd"),
    "P2": ("pfet_01v8_lvt", "iin", "vin", "vgp", "vdd"),
    # NMOS expander
    "N3": ("nfet_01v8_lvt", "dn3", "vip", "vsn", "vss"),
    "N4": ("nfet_01v8_lvt", "dn4", "vip", "vsn", "vss"),
    "N5": ("nfet_01v8_lvt", "dn5", "vin", "vsn", "vss"),
    "N6": ("nfet_01v8_lvt", "dn6", "vin", "vsn", "vss"),
    # PMOS expander
    "P3": ("pfet_01v8_lvt", "dp3", "vip", "vsp", "vdd"),
    "P4": ("pfet_01v8_lvt", "dp4", "vip", "vsp", "vdd"),
    "P5": ("pfet_01v8_lvt", "dp5", "vin", "vsp", "vdd"),
    "P6": ("pfet_01v8_lvt", "dp6", "vin", "vsp", "vdd"),
    # replica: RA and RB sit in wells of their own with the body on the source
    "RP": ("pfet_01v8_lvt", "rp", "rp", "vdd", "vdd"),
    "RA": ("pfet_01v8_lvt", "centre", "centre", "rp", "rp"),
    "RB": ("pfet_01v8_lvt", "rn", "rn", "centre", "centre"),
    "RN": ("nfet_01v8_lvt", "rn", "rn", "vss", "vss"),
    # vref divider, each pfet in a well of its own
    "VT": ("pfet_01v8_lvt", "vref", "vref", "vsp", "vsp"),
    "VB": ("pfet_01v8_lvt", "vsn", "vsn", "vref", "vref"),
    # bias diodes
    "BN": ("nfet_01v8_lvt", "iqref", "iqref", "vss", "vss"),
    "BP": ("pfet_01v8_lvt", "iqrefp", "iqrefp", "vdd", "vdd"),
    # vsp regulator
    "PC": ("pfet_01v8_lvt", "xp", "xp", "vsp", "vdd"),
    "PK": ("nfet_01v8_lvt", "xp", "iqref", "vss", "vss"),
    "PA": ("nfet_01v8_lvt", "pd", "xp", "pt", "vss"),
    "PB": ("nfet_01v8_lvt", "pg", "centre", "pt", "vss"),
    "PL": ("pfet_01v8_lvt", "pd", "pd", "vdd", "vdd"),
    "PM": ("pfet_01v8_lvt", "pg", "pd", "vdd", "vdd"),
    "PT": ("nfet_01v8_lvt", "pt", "iqref", "vss", "vss"),
    "PS": ("pfet_01v8_lvt", "vsp", "pg", "vdd", "vdd"),
    # vsn regulator
    "NC": ("nfet_01v8_lvt", "xn", "xn", "vsn", "vss"),
    "NK": ("pfet_01v8_lvt", "xn", "iqrefp", "vdd", "vdd"),
    "NA": ("pfet_01v8_lvt", "nd", "xn", "nt", "vdd"),
    "NB": ("pfet_01v8_lvt", "ng", "centre", "nt", "vdd"),
    "NL": ("nfet_01v8_lvt", "nd", "nd", "vss", "vss"),
    "NM": ("nfet_01v8_lvt", "ng", "nd", "vss", "vss"),
    "NT": ("pfet_01v8_lvt", "nt", "iqrefp", "vdd", "vdd"),
    "NS": ("nfet_01v8_lvt", "vsn", "ng", "vss", "vss"),
}
CAPACITORS = {  # capacitor: top, bottom
    "PCC": ("pg", "vsp"),
    "NCC": ("ng", "vsn"),
}
CAPACITOR_DEVICES = {"cap_mim_m3_1": sky130_hdl21.primitives.MIM_M3}
RESISTOR_DEVICES = {"res_xhigh_po_0p35": (sky130_hdl21.primitives.PM_PREC_0p35, 0.35)}

# ORA
ORA_PORTS = "in ref out vdd vss nbias"
ORA_TRANSISTORS = {  # device: kit device, drain, gate, source, body
    "MA": ("nfet_01v8_lvt", "n1", "in", "t", "vss"),
    "MB": ("nfet_01v8_lvt", "nb", "ref", "t", "vss"),
    "MT": ("nfet_01v8_lvt", "t", "nbias", "vss", "vss"),
    "ML": ("pfet_01v8_lvt", "nb", "nb", "vdd", "vdd"),
    "MM": ("pfet_01v8_lvt", "n1", "nb", "vdd", "vdd"),
    "MP": ("pfet_01v8_lvt", "out", "n1", "vdd", "vdd"),
    "MN": ("nfet_01v8_lvt", "out", "nbias", "vss", "vss"),
}
ORA_RESISTORS = {"RZ": ("nz", "n1", "vss")}  # resistor: ends, body
ORA_CAPACITORS = {"CC": ("out", "nz"), "CI": ("in", "vss")}

# ACTIVE MIRRORS
# in is an expander drain, held at ref by the amplifier; out gives the copy; the gate rises with in
ACTIVE_MIRRORS = {  # cell: ports, transistors as device: kit device, drain, gate, source, body
    "active_mirror_p": ("in out ref vdd vss nbias", {
        "MI": ("pfet_01v8_lvt", "in", "gate", "vdd", "vdd"),
        "MO": ("pfet_01v8_lvt", "out", "gate", "vdd", "vdd"),
        "MS": ("nfet_01v8_lvt", "in", "nbias", "vss", "vss"),
        "MR": ("nfet_01v8_lvt", "out", "nbias", "vss", "vss"),
        "MA": ("nfet_01v8_lvt", "xa", "in", "t", "vss"),
        "MAC": ("nfet_01v8_lvt", "nd", "in", "xa", "vss"),
        "MB": ("nfet_01v8_lvt", "xb", "ref", "t", "vss"),
        "MBC": ("nfet_01v8_lvt", "gate", "ref", "xb", "vss"),
        "MT": ("nfet_01v8_lvt", "t", "nbias", "vss", "vss"),
        "ML": ("pfet_01v8_lvt", "nd", "nd", "vdd", "vdd"),
        "MM": ("pfet_01v8_lvt", "gate", "nd", "vdd", "vdd"),
    }),
    "active_mirror_n": ("in out ref vdd vss nbias pbias", {
        "MI": ("nfet_01v8_lvt", "in", "gate", "vss", "vss"),
        "MO": ("nfet_01v8_lvt", "out", "gate", "vss", "vss"),
        "MS": ("pfet_01v8_lvt", "in", "pbias", "vdd", "vdd"),
        "MR": ("pfet_01v8_lvt", "out", "pbias", "vdd", "vdd"),
        "MA": ("nfet_01v8_lvt", "na", "in", "t", "vss"),
        "MB": ("nfet_01v8_lvt", "nb", "ref", "t", "vss"),
        "MT": ("nfet_01v8_lvt", "t", "nbias", "vss", "vss"),
        "MLA": ("pfet_01v8_lvt", "na", "na", "vdd", "vdd"),
        "MLB": ("pfet_01v8_lvt", "nb", "nb", "vdd", "vdd"),
        "MP": ("pfet_01v8_lvt", "gate", "na", "vdd", "vdd"),
        "MQ": ("pfet_01v8_lvt", "nc", "nb", "vdd", "vdd"),
        "MD": ("nfet_01v8_lvt", "xd", "nc", "vss", "vss"),
        "MDC": ("nfet_01v8_lvt", "nc", "nc", "xd", "vss"),
        "MN": ("nfet_01v8_lvt", "xn", "nc", "vss", "vss"),
        "MNC": ("nfet_01v8_lvt", "gate", "nc", "xn", "vss"),
    }),
}
ACTIVE_MIRROR_CAPACITORS = {"CC": ("gate", "in")}


def device_sizes(sizes, table_name, names):
    table = sizes.get(table_name)
    if not isinstance(table, dict):
        raise CircuitError(f"design/sizes.toml has no [{table_name}] table")
    extra = sorted(name for name, value in table.items() if isinstance(value, dict) and name not in names)
    if extra:
        raise CircuitError(f"design/sizes.toml sizes {table_name} devices that it does not hold: {', '.join(extra)}")
    missing = [name for name in names if not isinstance(table.get(name), dict)]
    if missing:
        raise CircuitError(f"design/sizes.toml has no size for {table_name} device {', '.join(missing)}")
    return table


def in_series(where, size):
    connection = size.get("connection", "parallel")
    if connection not in ("parallel", "series"):
        raise CircuitError(f"{where}: connection = {connection!r} is neither parallel nor series")
    return connection == "series"


def capacitor(where, size):
    device = size.get("device")
    if device not in CAPACITOR_DEVICES:
        raise CircuitError(f"{where}: device {device!r} is not one of {', '.join(CAPACITOR_DEVICES)}")
    if in_series(where, size):
        raise CircuitError(f"{where}: capacitor plates are placed in parallel")
    params = sky130_hdl21.Sky130MimParams(w=positive(where, size, "w"), l=positive(where, size, "l"), mf=Decimal(1))
    return CAPACITOR_DEVICES[device](params)


def resistor(where, size):
    device = size.get("device")
    if device not in RESISTOR_DEVICES:
        raise CircuitError(f"{where}: device {device!r} is not one of {', '.join(RESISTOR_DEVICES)}")
    primitive, width = RESISTOR_DEVICES[device]
    if positive(where, size, "w") != Decimal(str(width)):
        raise CircuitError(f"{where}: {device} is {width} um wide, not {size['w']}")
    return primitive(sky130_hdl21.Sky130PrecResParams(l=positive(where, size, "l")))


def chain(name, first, last, count):
    """Nets of count devices in series from first to last."""
    return [first] + [f"{name.lower()}_n{k}" for k in range(1, count)] + [last]


def place_transistors(module, table_name, table, transistors):
    for name, (device, drain, gate, source, body) in transistors.items():
        where = f"{table_name}.{name}"
        size = table[name]
        if size.get("device") != device:
            raise CircuitError(f"{where}: device {size.get('device')!r}, but the circuit wires {name} as {device}")
        # a pfet with its body on its own source sits in a well of its own; an nfet's body is the substrate
        finger = unit_finger(where, size, KIT_DEVICES[device][1] if device.startswith("pfet") else body)
        if in_series(where, size):
            raise CircuitError(f"{where}: transistor fingers are placed in parallel")
        terminals = {"d": drain, "g": gate, "s": source, "b": body}
        for k in range(1, finger_count(where, size) + 1):
            # N1 becomes n1_1, n1_2, as the core benches name the fingers
            module.add(finger(**{t: net_of(module, net) for t, net in terminals.items()}), name=f"{name.lower()}_{k}")


def place_capacitors(module, table_name, table, capacitors):
    for name, (top, bottom) in capacitors.items():
        where = f"{table_name}.{name}"
        plate = capacitor(where, table[name])
        for k in range(1, finger_count(where, table[name]) + 1):
            module.add(plate(p=net_of(module, top), n=net_of(module, bottom)), name=f"{name.lower()}_{k}")


def place_resistors(module, table_name, table, resistors):
    for name, (first, last, body) in resistors.items():
        where = f"{table_name}.{name}"
        size = table[name]
        segment = resistor(where, size)
        count = finger_count(where, size)
        if not in_series(where, size):
            raise CircuitError(f"{where}: resistor segments are placed in series")
        nets = chain(name, first, last, count)
        for k in range(count):
            module.add(segment(p=net_of(module, nets[k]), n=net_of(module, nets[k + 1]), b=net_of(module, body)),
                       name=f"{name.lower()}_{k + 1}")


def net_of(module, name):
    net = module.get(name)
    if net is None:
        net = module.add(h.Signal(name=name))
    return net


def core(sizes):
    names = (*TRANSISTORS, *CAPACITORS)
    table = device_sizes(sizes, "core", names)
    module = new_module("core", PORTS)
    place_transistors(module, "core", table, TRANSISTORS)
    for name in CAPACITORS:
        if finger_count(f"core.{name}", table[name]) != 1:
            raise CircuitError(f"core.{name}: fingers = {table[name]['fingers']}; a Miller capacitor is one plate")
    place_capacitors(module, "core", table, CAPACITORS)
    return module


def ora(sizes):
    table = device_sizes(sizes, "ora", (*ORA_TRANSISTORS, *ORA_RESISTORS, *ORA_CAPACITORS))
    module = new_module("ora", ORA_PORTS)
    place_transistors(module, "ora", table, ORA_TRANSISTORS)
    place_resistors(module, "ora", table, ORA_RESISTORS)
    place_capacitors(module, "ora", table, ORA_CAPACITORS)
    return module


def active_mirror(cell, sizes):
    ports, transistors = ACTIVE_MIRRORS[cell]
    table = device_sizes(sizes, cell, (*transistors, *ACTIVE_MIRROR_CAPACITORS))
    module = new_module(cell, ports)
    place_transistors(module, cell, table, transistors)
    place_capacitors(module, cell, table, ACTIVE_MIRROR_CAPACITORS)
    return module
