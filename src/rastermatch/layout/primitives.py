import math
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from .bins import LayoutError, check_kit
from .draw import Box, Canvas
from .mos import CONTACT, MET1_PAD, MET1_STRIP, check_mos, mos_row, row_length
from .rules import DEVICES, KIT, rule

TRACK = rule("via.1a") + 2 * rule("m2.4")            # met2 track over one via
TRACK_PITCH = TRACK + rule("m2.2")
TRACK_START = 0.5                                     # first met2 track above the diffusion
TIE_GAP = rule("difftap.3")                           # diffusion break before a dummy
IMPLANT_MARGIN = 0.15                                 # implants beyond the drawn devices
RING_TAP = CONTACT + 2 * rule("licon.5c")             # tap width of a guard ring
BODY = {"n": "vss", "p": "vdd"}


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    fingers: int
    nets: dict          # d, g, s, b
    dummy: bool = False


@dataclass
class Primitive:
    cell: kdb.Cell
    devices: list
    area_um2: float
    extent: Box
    ties: list = field(default_factory=list)   # met1 boxes on the body net at the cell's left and right edges
    polarity: str = "n"


def _finish(canvas, devices, polarity, ties=()):
    """Implants and threshold adjust over everything drawn, then the area."""
    drawn = canvas.extent
    cover = drawn.grown(IMPLANT_MARGIN)
    canvas.rect("nsdm" if polarity == "n" else "psdm", cover)
    canvas.rect("lvtn", cover)
    return Primitive(canvas.cell, devices, canvas.area_um2(), drawn, list(ties), polarity)


def _check_nets(nets, terminals):
    missing = [terminal for terminal in terminals if not isinstance(nets.get(terminal), str) or not nets[terminal]]
    if missing:
        raise LayoutError(f"nets: no net name for {', '.join(missing)}")
    return nets


def _check_devices(devices, group):
    """Two distinct device names, neither of which is taken by the cell's dummies."""
    if (not isinstance(devices, (tuple, list)) or len(devices) != 2
            or not all(isinstance(d, str) and d.isidentifier() for d in devices) or devices[0] == devices[1]):
        raise LayoutError(f"devices = {devices!r} is not two distinct names")
    taken = [d for d in devices if d.startswith(f"{group}_dummy")]
    if taken:
        raise LayoutError(f"devices: {', '.join(taken)} is the name of a dummy of {group}")
    return devices


def _via_stack(canvas, x, y):
    """A via centred at (x, y); the caller draws its met1 and met2 landings."""
    half = rule("via.1a") / 2
    canvas.rect("via", Box(x - half, y - half, x + half, y + half))


def _pin_met1(canvas, li, net):
    """mcon on an li shape and a labelled met1 pad over it."""
    x, y = li.centre
    half = rule("ct.1") / 2
    cut = canvas.rect("mcon", Box(x - half, y - half, x + half, y + half))
    pad = canvas.rect("met1", cut.grown(rule("m1.5")))
    canvas.label("met1", pad, net)
    return pad


def _dummies(canvas, device, w, l, row, group, body):
    """A one-finger dummy at x = 0 and another a diffusion break right of the row, both tied to the body.

    Returns the met1 ties, which reach the cell's left and right edges. The body
    pin sits on the left one.
    """
    ties = []
    for side, x0 in (("left", 0.0), ("right", row.diffusion.left + row.diffusion.width + TIE_GAP)):
        dummy = mos_row(canvas, device, w, l, ["top"], x0=x0)
        canvas.note(f"{group}/dummy", *dummy.gates[0].centre)
        pad = dummy.pads[0]
        bar = Box(dummy.columns[0].left, pad.bottom, dummy.columns[1].right, pad.top)
        canvas.rect("li", bar)
        for column in dummy.columns:
            canvas.rect("li", Box(column.left, column.top - CONTACT, column.right, pad.top))
        outer = dummy.columns[0] if side == "left" else dummy.columns[1]
        x = (outer.left + outer.right) / 2
        half = rule("ct.1") / 2
        cut = canvas.rect("mcon", Box(x - half, pad.bottom, x + half, pad.top))
        tie = cut.grown(rule("m1.5"))
        plate = Box(dummy.diffusion.left, min(s.bottom for s in dummy.strips), dummy.diffusion.right, tie.top)
        canvas.rect("met1", plate)
        ties.append(Box(plate.left, tie.bottom, plate.right, tie.top))
        if side == "left":
            canvas.label("met1", tie, body)
    return ties


def _tracks(canvas, row, track_nets, diffusion_nets):
    """Labelled met2 tracks above the row, bottom to top, and each diffusion's met1 strip up to its track."""
    top = row.diffusion.top
    track_y = {net: top + TRACK_START + k * TRACK_PITCH for k, net in enumerate(track_nets)}
    overhang = rule("via.1a") / 2 + rule("m2.5")
    left = row.strips[0].centre[0] - overhang
    right = row.strips[-1].centre[0] + overhang
    for net in track_nets:
        y = track_y[net]
        canvas.rect("met2", Box(left, y, right, y + TRACK))
        canvas.label("met2", Box(left, y, left + TRACK, y + TRACK), net)
    for strip, net in zip(row.strips, diffusion_nets):
        centre = (strip.left + strip.right) / 2
        y = track_y[net] + TRACK / 2
        canvas.rect("met1", Box(strip.left, strip.bottom, strip.right, y + rule("via.1a") / 2 + rule("via.5a")))
        _via_stack(canvas, centre, y)


def matched_pair(layout, name, device, w, l, fingers, devices=("MA", "MB"),
                 nets=None, group=None, kit=KIT):
    """Two devices of `fingers` fingers each in ABBA order, with a dummy at each end.

    The sources are common. Drains and source run on met2 tracks above the row,
    gate B on a met1 bus below it and gate A on an li bus under that. Every
    terminal ends on a labelled metal pin, the body on the left dummy's plate.
    The dummies are tied to the body and reach the cell's left and right
    edges on met1 for a guard ring to take.
    """
    check_kit(kit)
    check_mos(device, w, l, fingers, kit)
    if fingers % 2:
        raise LayoutError(f"fingers={fingers}: an ABBA pair needs an even number of fingers per device")
    a, b = devices
    nets = _check_nets(nets or {"da": "da", "db": "db", "ga": "ga", "gb": "gb", "s": "s"}, ("da", "db", "ga", "gb", "s"))
    group = group or name
    polarity = DEVICES[device]["polarity"]
    body = BODY[polarity]
    canvas = Canvas(layout, name)

    # FINGER ORDER
    order = []
    for k in range(fingers):
        order += [a, b] if k % 2 == 0 else [b, a]
    # drains at the odd-numbered diffusions from each device's side, sources between pairs
    diffusion_nets = []
    for i in range(len(order) + 1):
        if i % 2 == 0:
            left = order[i - 1] if i else None
            right = order[i] if i < len(order) else None
            owner = right if left is None else left
            diffusion_nets.append(nets["da"] if owner == a else nets["db"])
        else:
            diffusion_nets.append(nets["s"])

    # ACTIVE ROW
    dummy_length = row_length(1, l)
    x_active = dummy_length + TIE_GAP
    row = mos_row(canvas, device, w, l, ["bottom"] * len(order), x0=x_active)
    for gate, owner in zip(row.gates, order):
        canvas.note(f"{group}/{owner}", *gate.centre)

    ties = _dummies(canvas, device, w, l, row, group, body)
    _tracks(canvas, row, [nets["da"], nets["s"], nets["db"]], diffusion_nets)

    # GATE BUSES
    pads_a = [pad for pad, owner in zip(row.pads, order) if owner == a]
    pads_b = [pad for pad, owner in zip(row.pads, order) if owner == b]
    half = rule("ct.1") / 2
    cuts_b = [canvas.rect("mcon", Box(p.centre[0] - half, p.bottom, p.centre[0] + half, p.top)) for p in pads_b]
    bus_b = canvas.rect("met1", Box(cuts_b[0].left - rule("m1.5"), cuts_b[0].bottom - rule("m1.5"),
                                    cuts_b[-1].right + rule("m1.5"), cuts_b[0].top + rule("m1.5")))
    canvas.label("met1", Box(bus_b.left, bus_b.bottom, bus_b.left + MET1_PAD, bus_b.top), nets["gb"])
    bus_a_top = bus_b.bottom - rule("m1.2") - rule("m1.5")
    bus_a = Box(pads_a[0].left, bus_a_top - CONTACT, pads_a[-1].right, bus_a_top)
    canvas.rect("li", bus_a)
    for pad in pads_a:
        canvas.rect("li", Box(pad.left, bus_a.bottom, pad.right, pad.top))
    first = pads_a[0]
    _pin_met1(canvas, Box(first.left, bus_a.bottom, first.right, bus_a.top), nets["ga"])

    unit = dict(w=w, l=l, fingers=fingers)
    parts = [Device(a, device, nets={"d": nets["da"], "g": nets["ga"], "s": nets["s"], "b": body}, **unit),
             Device(b, device, nets={"d": nets["db"], "g": nets["gb"], "s": nets["s"], "b": body}, **unit)]
    parts += [Device(f"{group}_dummy{k}", device, w, l, 1, {"d": body, "g": body, "s": body, "b": body}, dummy=True)
              for k in range(2)]
    return _finish(canvas, parts, polarity, ties)


MAX_RATIO = 8


def mirror_order(ratio, input_fingers):
    """Finger order of a ratioed mirror row, "in" or "out" for each finger, and which
    diffusions are drains, left to right.

    The row is a palindrome of drain-sharing finger pairs, with a lone output finger
    at each end where the pair counts need it. The input pairs are spread through
    the row, and one that falls midway between two positions takes the outer one.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not 1 <= ratio <= MAX_RATIO:
        raise LayoutError(f"ratio={ratio!r}: must be a whole number from 1 to {MAX_RATIO}")
    if isinstance(input_fingers, bool) or not isinstance(input_fingers, int) or input_fingers < 1:
        raise LayoutError(f"input_fingers={input_fingers!r}: must be a whole number of at least 1")
    if input_fingers % 2:
        raise LayoutError(f"input_fingers={input_fingers}: an odd input device cannot be placed symmetrically in "
                          "one row with shared diffusion, because two fingers that share a drain belong to one "
                          "device; give an even number")
    input_pairs = input_fingers // 2
    output_pairs = input_fingers * ratio // 2
    lone = (input_pairs % 2 == 1) and (output_pairs % 2 == 1)
    if lone:
        output_pairs -= 1
    units = input_pairs + output_pairs
    half = units // 2
    sequence = ["out"] * units
    for k in range(input_pairs // 2):
        # centre of the k-th of input_pairs equal spans of the row, rounded in exact arithmetic
        position = math.ceil(Fraction((2 * k + 1) * units, 2 * input_pairs) - 1)
        sequence[position] = sequence[units - 1 - position] = "in"
    if units % 2:
        sequence[half] = "in" if input_pairs % 2 else "out"

    order = [owner for owner in sequence for _ in range(2)]
    if lone:
        order = ["out"] + order + ["out"]
    # the lone fingers put drains at the row's ends, otherwise the ends are sources
    drains = [(i % 2 == 0) == lone for i in range(len(order) + 1)]
    return order, drains


def ratioed_mirror(layout, name, device, w, l, ratio, input_fingers=2, devices=("MI", "MO"),
                   nets=None, group=None, kit=KIT):
    """An input device of `input_fingers` fingers and an output device of `ratio` times as many,
    in one common-centroid row with shared diffusion and a dummy at each end.

    Gate and source are common, the drains separate, and the input is not
    diode-connected here. Drains and source run on met2 tracks above the row and
    the gate on a met1 bus below it. Every terminal ends on a labelled metal pin,
    the body on the left dummy's plate, and the dummies reach the cell's left and
    right edges on met1 for a guard ring to take.
    """
    check_kit(kit)
    check_mos(device, w, l, 1, kit)
    order, drains = mirror_order(ratio, input_fingers)
    nets = _check_nets(nets or {"din": "din", "dout": "dout", "g": "g", "s": "s"}, ("din", "dout", "g", "s"))
    group = group or name
    _check_devices(devices, group)
    polarity = DEVICES[device]["polarity"]
    body = BODY[polarity]
    canvas = Canvas(layout, name)
    owners = {"in": devices[0], "out": devices[1]}
    drain_nets = {"in": nets["din"], "out": nets["dout"]}

    # a drain diffusion belongs to the finger on its left, or at the row's left end to the first finger
    diffusion_nets = [drain_nets[order[max(i - 1, 0)]] if drain else nets["s"] for i, drain in enumerate(drains)]

    # ACTIVE ROW
    x_active = row_length(1, l) + TIE_GAP
    row = mos_row(canvas, device, w, l, ["bottom"] * len(order), x0=x_active)
    for gate, owner in zip(row.gates, order):
        canvas.note(f"{group}/{owners[owner]}", *gate.centre)

    ties = _dummies(canvas, device, w, l, row, group, body)
    _tracks(canvas, row, [nets["din"], nets["s"], nets["dout"]], diffusion_nets)

    # GATE BUS
    half = rule("ct.1") / 2
    cuts = [canvas.rect("mcon", Box(p.centre[0] - half, p.bottom, p.centre[0] + half, p.top)) for p in row.pads]
    bus = canvas.rect("met1", Box(cuts[0].left - rule("m1.5"), cuts[0].bottom - rule("m1.5"),
                                  cuts[-1].right + rule("m1.5"), cuts[0].top + rule("m1.5")))
    canvas.label("met1", Box(bus.left, bus.bottom, bus.left + MET1_PAD, bus.top), nets["g"])

    parts = [Device(owners[side], device, w, l, order.count(side),
                    {"d": drain_nets[side], "g": nets["g"], "s": nets["s"], "b": body}) for side in ("in", "out")]
    parts += [Device(f"{group}_dummy{k}", device, w, l, 1, {"d": body, "g": body, "s": body, "b": body}, dummy=True)
              for k in range(2)]
    return _finish(canvas, parts, polarity, ties)


def single_device(layout, name, device, w, l, nets=None, label=None, kit=KIT):
    """One finger with its source, drain and gate on labelled met1 pins."""
    check_kit(kit)
    check_mos(device, w, l, 1, kit)
    nets = _check_nets(nets or {"d": "d", "g": "g", "s": "s"}, ("d", "g", "s"))
    polarity = DEVICES[device]["polarity"]
    canvas = Canvas(layout, name)
    row = mos_row(canvas, device, w, l, ["bottom"])
    canvas.note(label or f"{name}/M", *row.gates[0].centre)
    for strip, net in zip(row.strips, (nets["s"], nets["d"])):
        canvas.label("met1", strip, net)
    _pin_met1(canvas, row.pads[0], nets["g"])
    part = Device(name, device, w, l, 1, {**nets, "b": BODY[polarity]})
    return _finish(canvas, [part], polarity)


def guard_ring(layout, name, child, kit=KIT):
    """A tap ring around a primitive, tied to the primitive's body supply.

    NMOS gets a p-tap ring; PMOS an n-tap ring inside an nwell that covers
    the whole cell. The ring's inner edge abuts the child's implant, so the
    two implants meet without overlap.
    """
    check_kit(kit)
    polarity = child.polarity
    body = BODY[polarity]
    canvas = Canvas(layout, name)
    canvas.insert(child.cell, child.extent.grown(IMPLANT_MARGIN))
    implant = child.extent.grown(IMPLANT_MARGIN)
    inner = implant.grown(rule("psd.5a"))
    outer = inner.grown(RING_TAP)
    sides = [Box(outer.left, outer.bottom, outer.right, inner.bottom),
             Box(outer.left, inner.top, outer.right, outer.top),
             Box(outer.left, inner.bottom, inner.left, inner.top),
             Box(inner.right, inner.bottom, outer.right, inner.top)]

    # tap, contacts, li and met1 follow the same loop
    for side in sides:
        canvas.rect("tap", side)
        canvas.rect("li", side)
        canvas.rect("met1", side)
    margin = RING_TAP + rule("licon.7")
    runs = [Box(outer.left + margin, outer.bottom, outer.right - margin, inner.bottom),
            Box(outer.left + margin, inner.top, outer.right - margin, outer.top),
            Box(outer.left, inner.bottom + margin - RING_TAP, inner.left, inner.top - margin + RING_TAP),
            Box(inner.right, inner.bottom + margin - RING_TAP, outer.right, inner.top - margin + RING_TAP)]
    for run in runs:
        canvas.cuts("licon", run, CONTACT, rule("licon.2"))
        canvas.cuts("mcon", run, rule("ct.1"), rule("ct.2"))

    # body ties of the child
    for tie in child.ties:
        if tie.left <= child.extent.left + 1e-9:
            canvas.rect("met1", Box(inner.left, tie.bottom, tie.right, tie.top))
        else:
            canvas.rect("met1", Box(tie.left, tie.bottom, inner.right, tie.top))

    # implant of the tap and the well
    tap_implant = "psdm" if polarity == "n" else "nsdm"
    for side in sides:
        canvas.rect(tap_implant, side.grown(rule("psd.5a")))
    if polarity == "p":
        canvas.rect("nwell", outer.grown(rule("difftap.10")))
    canvas.label("met1", sides[0], body)
    return Primitive(canvas.cell, child.devices, canvas.area_um2(), canvas.extent, [], polarity)

