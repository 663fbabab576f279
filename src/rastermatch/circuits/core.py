"""The Hdl21 module of logamp's core at code 0: compressor, expanders, replica, vref divider,
bias diodes and the two rail regulators, every device written as unit fingers of the kit's
device with the sizes of design/sizes.toml."""

from decimal import Decimal

import hdl21 as h
import sky130_hdl21

from . import CircuitError
from .modules import KIT_DEVICES, finger_count, new_module, positive, unit_finger

PORTS = "vdd vss iip iin vip vin dn3 dn4 dn5 dn6 dp3 dp4 dp5 dp6 vsn vsp vref iqref iqrefp"
NETS = "rp centre rn xp pd pg pt xn nd ng nt"

TRANSISTORS = {  # device: kit device, drain, gate, source, body
    # compressor
    "N1": ("nfet_01v8_lvt", "iip", "vip", "vsn", "vss"),
    "N2": ("nfet_01v8_lvt", "iin", "vin", "vsn", "vss"),
    "P1": ("pfet_01v8_lvt", "iip", "vip", "vsp", "vdd"),
    "P2": ("pfet_01v8_lvt", "iin", "vin", "vsp", "vdd"),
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


def core_sizes(sizes):
    table = sizes.get("core")
    if not isinstance(table, dict):
        raise CircuitError("design/sizes.toml has no [core] table")
    names = set(TRANSISTORS) | set(CAPACITORS)
    extra = sorted(name for name, value in table.items() if isinstance(value, dict) and name not in names)
    if extra:
        raise CircuitError(f"design/sizes.toml sizes core devices that the core does not hold: {', '.join(extra)}")
    missing = [name for name in (*TRANSISTORS, *CAPACITORS) if not isinstance(table.get(name), dict)]
    if missing:
        raise CircuitError(f"design/sizes.toml has no size for core device {', '.join(missing)}")
    return table


def capacitor(where, size):
    device = size.get("device")
    if device not in CAPACITOR_DEVICES:
        raise CircuitError(f"{where}: device {device!r} is not one of {', '.join(CAPACITOR_DEVICES)}")
    if finger_count(where, size) != 1:
        raise CircuitError(f"{where}: fingers = {size['fingers']}; a capacitor is one plate")
    params = sky130_hdl21.Sky130MimParams(w=positive(where, size, "w"), l=positive(where, size, "l"), mf=Decimal(1))
    return CAPACITOR_DEVICES[device](params)


def core(sizes):
    table = core_sizes(sizes)
    module = new_module("core", PORTS)
    for net in NETS.split():
        module.add(h.Signal(name=net))

    for name, (device, drain, gate, source, body) in TRANSISTORS.items():
        where = f"core.{name}"
        size = table[name]
        if size.get("device") != device:
            raise CircuitError(f"{where}: device {size.get('device')!r}, but the core wires {name} as {device}")
        # a pfet with its body on its own source sits in a well of its own; an nfet's body is the substrate
        finger = unit_finger(where, size, KIT_DEVICES[device][1] if device.startswith("pfet") else body)
        nets = {"d": drain, "g": gate, "s": source, "b": body}
        for k in range(1, finger_count(where, size) + 1):
            # N1 becomes n1_1, n1_2, as the core benches name the fingers
            module.add(finger(**{t: module.get(net) for t, net in nets.items()}), name=f"{name.lower()}_{k}")

    for name, (top, bottom) in CAPACITORS.items():
        module.add(capacitor(f"core.{name}", table[name])(p=module.get(top), n=module.get(bottom)),
                   name=name.lower())
    return module

