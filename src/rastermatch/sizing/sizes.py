"""The sizes of logamp's core, its replica and rail regulators, and of the library's test
cells, written to design/sizes.toml.

A few sizes are choices, each with its reason. Every other size follows from a choice by a
rule: a copy, a half-size copy or a whole number of unit copies, so that every ratioed
device is built from one unit finger. The figures that the choices rest on are read from
design/devices.toml and written into the file beside them.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
DEVICES = ROOT / "design" / "devices.toml"
COMMAND = "python -m rastermatch.sizing.sizes"

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
MIM = "cap_mim_m3_1"
XHIGH_PO = "res_xhigh_po_0p35"

# QUIESCENT CURRENT
IQ_REF_NA = 30
IQ_REF_BUDGET_NA = (20, 50)  # per compressor device, the design's quiescent-current budget
PEAK_INPUT_NA = 1000  # +/-1 uA input
WEAK_INVERSION = 0.1  # largest inversion coefficient of the compressor at Iq_ref
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20, 27, 85)

# REGULATORS
TAIL_UNITS = 3  # each error amplifier's tail, in copies of the Iq_ref bias diode
REGULATORS = 2
OWN_CURRENT_MAX_NA = 300  # both regulators together at tt 27 C

# ORAS
ORAS = 2
ORA_CURRENT_MAX_NA = 400  # both ORAs together at tt 27 C

# ACTIVE MIRRORS
STANDING_UNITS = 2  # standing current through each cell's mirror, in copies of the Iq_ref bias diode
ACTIVE_MIRRORS = 12  # one on each expander drain and on the drains of the second expander copies


class SizingError(ValueError):
    """A size or a figure that breaks a rule of the sizing."""


@dataclass(frozen=True)
class Size:
    device: str
    w: float
    l: float
    fingers: int
    role: str
    series: bool = False  # the fingers in series rather than in parallel


def choice(device, w, l, fingers, role):
    return Size(device, w, l, fingers, role)


def copy(of, name, role):
    return Size(of.device, of.w, of.l, of.fingers, f"{role}; a copy of {name}")


def half(of, name, role):
    if of.fingers % 2:
        raise SizingError(f"{name} has {of.fingers} fingers, so no half-size copy of it is whole unit fingers")
    return Size(of.device, of.w, of.l, of.fingers // 2, f"{role}; a half-size copy of {name}")


def times(of, name, count, role):
    if of.fingers != 1:
        raise SizingError(f"{name} has {of.fingers} fingers, but a multiple is taken of one unit finger")
    return Size(of.device, of.w, of.l, count, f"{role}; {count} copies of {name}")


def core_sizes(n1_fingers=2, p1_fingers=4):
    """Every device of the core at code 0, by name."""
    s = {}

    # compressor: N1 at 8/1 and P1 at 16/1 as in the design's feasibility runs, so that P1's
    # off-current on the regulated rail stays a small part of Iq_ref at fs 85 C
    s["N1"] = choice(NFET, 4.0, 1.0, n1_fingers, "compressor on iip, sources on vsn")
    s["P1"] = choice(PFET, 4.0, 1.0, p1_fingers, "compressor on iip, sources on vsp")
    s["N2"] = copy(s["N1"], "N1", "compressor on iin")
    s["P2"] = copy(s["P1"], "P1", "compressor on iin")

    # expanders at code 0: half-size copies at the same gate and rails
    for name in ("N3", "N4", "N5", "N6"):
        s[name] = half(s["N1"], "N1", "NMOS expander")
    for name in ("P3", "P4", "P5", "P6"):
        s[name] = half(s["P1"], "P1", "PMOS expander")

    # replica: a P1 copy and an N1 copy with two equal pfets between them, each in a well of its own
    s["RP"] = copy(s["P1"], "P1", "replica diode from vdd")
    s["RA"] = choice(PFET, 1.0, 4.0, 1, "replica middle pair, upper; long and narrow, only its equality with RB matters")
    s["RB"] = copy(s["RA"], "RA", "replica middle pair, lower")
    s["RN"] = copy(s["N1"], "N1", "replica diode to vss")

    # vref: the rail midpoint from two equal pfets in wells of their own
    s["VT"] = choice(PFET, 0.42, 4.0, 1, "vref divider from vsp; the narrowest long pfet, so the divider draws little")
    s["VB"] = copy(s["VT"], "VT", "vref divider to vsn")

    # bias diodes for Iq_ref and its unit mirrors
    s["BN"] = choice(NFET, 2.0, 2.0, 1, "bias diode that takes Iq_ref")
    s["BP"] = choice(PFET, 4.0, 2.0, 1, "bias diode that gives Iq_ref")

    # vsp regulator: the P1 copy on vsp, the error amplifier and the pass pfet
    s["PC"] = copy(s["P1"], "P1", "vsp regulator, diode from vsp")
    s["PK"] = copy(s["BN"], "BN", "vsp regulator, Iq_ref sink under PC")
    s["PA"] = choice(NFET, 4.0, 1.0, 2, "vsp error amplifier input on xp")
    s["PB"] = copy(s["PA"], "PA", "vsp error amplifier input on centre")
    s["PL"] = choice(PFET, 4.0, 2.0, 1, "vsp error amplifier mirror diode")
    s["PM"] = copy(s["PL"], "PL", "vsp error amplifier mirror output")
    s["PT"] = times(s["BN"], "BN", TAIL_UNITS, "vsp error amplifier tail")
    s["PS"] = choice(PFET, 4.0, 1.0, 1, "vsp pass device; one finger, because a wider pfet leaks more than the core's rest current at fs 85 C")

    # vsn regulator, the mirror image
    s["NC"] = copy(s["N1"], "N1", "vsn regulator, diode on vsn")
    s["NK"] = copy(s["BP"], "BP", "vsn regulator, Iq_ref source into NC")
    s["NA"] = choice(PFET, 4.0, 1.0, 4, "vsn error amplifier input on xn")
    s["NB"] = copy(s["NA"], "NA", "vsn error amplifier input on centre")
    s["NL"] = choice(NFET, 1.0, 2.0, 1, "vsn error amplifier mirror diode")
    s["NM"] = copy(s["NL"], "NL", "vsn error amplifier mirror output")
    s["NT"] = times(s["BP"], "BP", TAIL_UNITS, "vsn error amplifier tail")
    s["NS"] = choice(NFET, 0.42, 1.0, 1, "vsn pass device")

    # Miller capacitors, pass gate to rail
    s["PCC"] = choice(MIM, 14.0, 14.0, 1, "vsp Miller capacitor, pass gate to vsp")
    s["NCC"] = choice(MIM, 14.0, 14.0, 1, "vsn Miller capacitor, pass gate to vsn")
    return s


def ora_sizes(core):
    """Every device of one ORA, by name. Its bias comes from the core's diode BN."""
    s = {}

    # input stage: an NMOS pair, because the input node sits near mid-supply (R19)
    s["MA"] = choice(NFET, 2.0, 8.0, 1, "input on the input node")
    s["MB"] = copy(s["MA"], "MA", "input on vref")
    s["MT"] = choice(NFET, 2.0, 4.0, 1, "tail of about Iq_ref/2, as wide as BN and twice as long; a series pair of "
                     "BN copies would leave the lower one in triode")
    s["ML"] = choice(PFET, 0.42, 4.0, 1, "mirror diode; narrow and long, so that its Vsg stays well clear of the "
                     "lvt pfet's off state at fs 85 C")
    s["MM"] = copy(s["ML"], "ML", "mirror output")

    # output stage: only its sink is ratioed, the pfet sets the first stage's output level
    s["MP"] = choice(PFET, 2.0, 1.0, 1, "output stage, at about the current per square of ML, so that the first "
                     "stage's outputs balance")
    s["MN"] = times(core["BN"], "BN", 5, "output stage sink of 5 Iq_ref")

    # compensation: Miller capacitor with a nulling resistor, and a capacitor on the input node
    s["RZ"] = Size(XHIGH_PO, 0.35, 100.0, 4, "nulling resistor, four 100 um segments in series", series=True)
    s["CC"] = choice(MIM, 22.0, 22.0, 4, "Miller capacitor, four plates in parallel")
    s["CI"] = choice(MIM, 22.0, 22.0, 3, "input node capacitor to vss, three plates in parallel")
    return s


def active_mirror_sizes(core):
    """Every device of the two active mirror cells, by cell and name. Each holds an expander drain
    at vref with an amplifier that drives the gate of a mirror input device, and gives the copy at
    its output. The amplifier's balancing devices are of the mirror device's type, so that its
    systematic offset follows the mirror across corners."""
    p = {}  # PMOS mirror on an NMOS expander drain

    # mirror: one finger each of two thirds of a square. A third of a square needs so much Vsg at
    # sf -20 C and 1 uA that the gate falls to where the input pair leaves saturation, and a wider
    # device leaves less room at fs 85 C and 1 nA, where the gate rises towards vdd.
    p["MI"] = choice(PFET, 2.0, 3.0, 1, "mirror input, sources the expander current and the standing current into in")
    p["MO"] = copy(p["MI"], "MI", "mirror output")
    p["MS"] = times(core["BN"], "BN", STANDING_UNITS, "standing current sink on in")
    p["MR"] = copy(p["MS"], "MS", "standing current sink on out, takes the standing current back out of the copy")

    # amplifier: NMOS pair into a pfet mirror, output on the gate of MI and MO. Each input device
    # is a self-cascode, a wide short device on the same gate above it, because the long nfet's
    # own output conductance left the input node up to 1.9 mV from vref.
    p["MA"] = choice(NFET, 2.0, 8.0, 1, "amplifier input on in, on the diode side, lower half")
    p["MAC"] = choice(NFET, 4.0, 1.0, 1, "amplifier input on in, upper half of the self-cascode")
    p["MB"] = copy(p["MA"], "MA", "amplifier input on ref, lower half")
    p["MBC"] = copy(p["MAC"], "MAC", "amplifier input on ref, upper half of the self-cascode")
    # The tail is an eighth of Iq_ref. The step on the output overshoots by about the ratio of the
    # amplifier's transconductance to the mirror's, because the Miller capacitor passes the fast
    # part of the step to the gate and the amplifier then adds its own; a tail of Iq_ref/2
    # gave up to 32 % at 1 nA.
    p["MT"] = choice(NFET, 2.0, 16.0, 1, "amplifier tail of about Iq_ref/8")
    p["ML"] = choice(PFET, 0.42, 20.0, 1, "amplifier mirror diode; narrow and long, so that its Vsg stays clear of "
                     "the lvt pfet's off state at fs 85 C")
    p["MM"] = copy(p["ML"], "ML", "amplifier mirror output, drives the gate")
    p["CC"] = choice(MIM, 8.0, 8.0, 1, "Miller capacitor, gate to in")

    n = {}  # NMOS mirror on a PMOS expander drain
    n["MI"] = choice(NFET, 2.0, 2.0, 2, "mirror input, sinks the expander current and the standing current from in")
    n["MO"] = copy(n["MI"], "MI", "mirror output")
    n["MS"] = times(core["BP"], "BP", STANDING_UNITS, "standing current source into in")
    n["MR"] = copy(n["MS"], "MS", "standing current source into out, gives the standing current back to the copy")

    # amplifier: NMOS pair, pfet diodes and copies, and an nfet mirror that balances the output
    n["MA"] = choice(NFET, 2.0, 8.0, 1, "amplifier input on in")
    n["MB"] = copy(n["MA"], "MA", "amplifier input on ref")
    n["MT"] = copy(p["MT"], "the PMOS cell's MT", "amplifier tail of about Iq_ref/8")
    n["MLA"] = choice(PFET, 0.42, 4.0, 1, "pfet diode under MA")
    n["MLB"] = copy(n["MLA"], "MLA", "pfet diode under MB")
    n["MP"] = copy(n["MLA"], "MLA", "copy of MA's current into the gate")
    n["MQ"] = copy(n["MLA"], "MLA", "copy of MB's current into MD")
    # output mirror: self-cascodes as in the PMOS cell's input pair, because MN's drain follows
    # the gate of MI while MD's stays at its own Vgs, and a plain MN left the input node 1.5 mV from vref
    n["MD"] = choice(NFET, 0.42, 4.0, 1, "nfet diode of the output mirror, lower half")
    n["MDC"] = choice(NFET, 2.0, 1.0, 1, "nfet diode of the output mirror, upper half of the self-cascode")
    n["MN"] = copy(n["MD"], "MD", "nfet mirror output, takes MB's current from the gate, lower half")
    n["MNC"] = copy(n["MDC"], "MDC", "nfet mirror output, upper half of the self-cascode")
    n["CC"] = choice(MIM, 8.0, 8.0, 1, "Miller capacitor, gate to in")
    return {"active_mirror_p": p, "active_mirror_n": n}


def active_mirror_current(cell, core, iq_ref_na):
    """Bias current of one active mirror cell at Iq_ref and no input, from its tail, its OTA's
    second branch and its two standing currents, each in squares of the bias diode it copies."""
    unit_n, unit_p = squares(core["BN"]), squares(core["BP"])
    tail = squares(cell["MT"]) / unit_n * iq_ref_na
    device = cell["MS"].device
    standing = 2 * squares(cell["MS"]) / (unit_n if device == NFET else unit_p) * iq_ref_na
    second = tail if "MQ" in cell else 0  # the NMOS cell's two copy branches carry half the tail each
    return tail + second + standing


TEST_CELLS = {  # the library's test cells, sized to show the primitive, not for logamp
    "pair": (Size(NFET, 2.0, 0.5, 2, "matched pair test cell"), ["MA", "MB"]),
    "ring.nmos": (Size(NFET, 1.0, 0.5, 1, "guard ring test cell, NMOS"), ["MN"]),
    "ring.pmos": (Size(PFET, 2.0, 0.5, 1, "guard ring test cell, PMOS"), ["MP"]),
    "mirror": (Size(NFET, 2.0, 1.0, 2, "ratioed mirror test cell, fingers of the input device"), ["MI", "MO"]),
}
TEST_RATIOS = {"mirror": 4}  # output fingers over input fingers
PAIRS = {"cmp_pair_n": ("N1", "N2"), "cmp_pair_p": ("P1", "P2")}


# FIGURES FROM THE CHARACTERISATION

def specific_currents(devices_path=DEVICES):
    """The specific current per square of each device at L = 1 um, by (device, corner, temperature)."""
    try:
        with open(devices_path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{devices_path} is missing; run make devices") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{devices_path}: {error}") from None
    currents = {}
    for device in (NFET, PFET):
        rows = table.get(device)
        if not isinstance(rows, list):
            raise SizingError(f"{devices_path} has no [[{device}]] rows")
        for row in rows:
            if not isinstance(row, dict) or row.get("l_um") != 1.0:
                continue
            key = (device, row.get("corner"), row.get("temperature_c"))
            value = row.get("ispec_na_per_square")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                    or not math.isfinite(value):
                raise SizingError(f"{devices_path}: {key} has no positive ispec_na_per_square")
            if key in currents:
                raise SizingError(f"{devices_path}: {key} appears twice")
            currents[key] = float(value)
        missing = [(c, t) for c in CORNERS for t in TEMPERATURES if (device, c, t) not in currents]
        if missing:
            raise SizingError(f"{devices_path}: {device} at L = 1 um has no row for "
                              + ", ".join(f"{c} {t} C" for c, t in missing))
    return currents


def inversion(size, current_na, currents):
    """The largest inversion coefficient of a device at a current, over every corner-temperature,
    with the corner-temperature where it lies."""
    if size.l != 1.0:
        raise SizingError(f"the characterisation gives the specific current at L = 1 um only, not {size.l}")
    squares = size.fingers * size.w / size.l
    worst = max(((current_na / (squares * currents[(size.device, c, t)]), c, t)
                 for c in CORNERS for t in TEMPERATURES), key=lambda item: item[0])
    return worst


def squares(size):
    count = 1 / size.fingers if size.series else size.fingers
    return count * size.w / size.l


def ora_current(ora, core, iq_ref_na):
    """Bias current of one ORA at Iq_ref, from its tail and its output stage sink, both mirrored from BN."""
    return (squares(ora["MT"]) + squares(ora["MN"])) / squares(core["BN"]) * iq_ref_na


def check(core, iq_ref_na, currents, ora=None):
    """The rules that the sizes must keep, and the figures for the file's comments."""
    low, high = IQ_REF_BUDGET_NA
    if not low <= iq_ref_na <= high:
        raise SizingError(f"Iq_ref = {iq_ref_na} nA lies outside the budget of {low} to {high} nA per compressor device")
    own = REGULATORS * (TAIL_UNITS + 1) * iq_ref_na
    if own > OWN_CURRENT_MAX_NA:
        raise SizingError(f"the regulators draw {own} nA of their own at Iq_ref, more than {OWN_CURRENT_MAX_NA} nA")
    figures = {"own_current_na": own}
    if ora is not None:
        oras = ORAS * ora_current(ora, core, iq_ref_na)
        if oras > ORA_CURRENT_MAX_NA:
            raise SizingError(f"the ORAs draw {oras:g} nA at Iq_ref, more than {ORA_CURRENT_MAX_NA} nA")
        figures["ora_current_na"] = oras
    for name in ("N1", "P1"):
        quiescent = inversion(core[name], iq_ref_na, currents)
        if quiescent[0] > WEAK_INVERSION:
            raise SizingError(f"{name} at Iq_ref reaches an inversion coefficient of {quiescent[0]:.3g} at "
                              f"{quiescent[1]} {quiescent[2]} C, above {WEAK_INVERSION}")
        figures[name] = (quiescent, inversion(core[name], PEAK_INPUT_NA, currents))
    return figures


# THE FILE

def drawn(size):
    return size.device, size.w, size.l, size.fingers


def number(value):
    return repr(float(value))


def table(name, size, devices=None, role=True):
    lines = [f"[{name}]", f'device = "{size.device}"']
    if devices:
        lines.append("devices = [" + ", ".join(f'"{device}"' for device in devices) + "]")
    lines += [f"w = {number(size.w)}", f"l = {number(size.l)}", f"fingers = {size.fingers}"]
    if size.series:
        lines.append('connection = "series"')
    if role:
        lines.append(f'role = "{size.role}"')
    return lines + [""]


def render(core, iq_ref_na, figures, ora=None, mirrors=None):
    lines = [
        f"# Generated by rastermatch.sizing.sizes; regenerate with {COMMAND} --out design/sizes.toml",
        "# w is the width of one unit finger and l its length, in um; fingers counts the unit",
        "# fingers of one device, each netlisted and drawn as its own instance with nf = 1.",
        "",
        "# LOGAMP CORE AT CODE 0",
        f"# Iq_ref lies in the budget of {IQ_REF_BUDGET_NA[0]} to {IQ_REF_BUDGET_NA[1]} nA per compressor device.",
        f"# Both regulators draw {figures['own_current_na']} nA of their own at Iq_ref "
        f"(tails of {TAIL_UNITS} units and the two copies), at most {OWN_CURRENT_MAX_NA} nA.",
    ]
    for name in ("N1", "P1"):
        (quiet, qc, qt), (peak, pc, pt) = figures[name]
        lines.append(f"# {name}: largest inversion coefficient {quiet:.3g} at Iq_ref ({qc} {qt} C) and "
                     f"{peak:.3g} at {PEAK_INPUT_NA} nA ({pc} {pt} C), from design/devices.toml.")
    lines += ["", "[core]", f"iq_ref_na = {iq_ref_na}", ""]
    for name, size in core.items():
        lines += table(f"core.{name}", size)

    if ora is not None:
        lines += ["# ORA, one for each input node",
                  f"# Both ORAs draw {figures['ora_current_na']:g} nA at Iq_ref, at most {ORA_CURRENT_MAX_NA} nA.", ""]
        for name, size in ora.items():
            lines += table(f"ora.{name}", size)

    if mirrors is not None:
        twelve = ACTIVE_MIRRORS // len(mirrors) * sum(active_mirror_current(devices, core, iq_ref_na)
                                                      for devices in mirrors.values())
        lines += [f"# {ACTIVE_MIRRORS} active mirror cells, {ACTIVE_MIRRORS // len(mirrors)} of each kind, "
                  f"draw {twelve:g} nA at Iq_ref and no input.", ""]
        for cell, devices in mirrors.items():
            own = active_mirror_current(devices, core, iq_ref_na)
            lines += [f"# {cell.upper().replace('_', ' ')}, an expander drain held at vref",
                      f"# One cell draws {own:g} nA at Iq_ref and no input, of which "
                      f"{2 * STANDING_UNITS * iq_ref_na:g} nA is its standing current in and out.", ""]
            for name, size in devices.items():
                lines += table(f"{cell}.{name}", size)

    lines += ["# COMPRESSOR PAIRS, the cells of N1 with N2 and of P1 with P2"]
    for cell, (first, second) in PAIRS.items():
        if drawn(core[first]) != drawn(core[second]):
            raise SizingError(f"{first} and {second} differ, so {cell} is no matched pair")
        lines += table(cell, core[first], [first, second], role=False)

    lines += ["# LIBRARY TEST CELLS"]
    for cell, (size, devices) in TEST_CELLS.items():
        lines += table(cell, size, devices, role=False)
        if cell in TEST_RATIOS:
            lines.insert(-1, f"ratio = {TEST_RATIOS[cell]}")
    return "\n".join(lines).rstrip("\n") + "\n"


def sizes_text(devices_path=DEVICES, iq_ref_na=IQ_REF_NA, **choices):
    core = core_sizes(**choices)
    ora = ora_sizes(core)
    mirrors = active_mirror_sizes(core)
    return render(core, iq_ref_na, check(core, iq_ref_na, specific_currents(devices_path), ora), ora, mirrors)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write design/sizes.toml from the sizing rules.")
    parser.add_argument("--out", type=Path, required=True, help="the sizes file to write")
    parser.add_argument("--devices", type=Path, default=DEVICES, help="the characterisation to read")
    arguments = parser.parse_args(argv)
    try:
        text = sizes_text(arguments.devices)
    except SizingError as error:
        print(f"rastermatch.sizing.sizes: error: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text, encoding="ascii")
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
