import math
from dataclasses import dataclass, field

from .bins import LayoutError, check_bin, check_kit
from .draw import Box
from .rules import DEVICES, on_grid, rule

# DERIVED PITCHES
CONTACT = rule("licon.1")
SD_GAP = 2 * rule("licon.11") + CONTACT                # diffusion between two gates
END = rule("licon.5c") + CONTACT + rule("licon.11")    # diffusion beyond the outer gate
GATE_CONTACT_GAP = max(rule("licon.14"), rule("licon.9"))
POLY_PAD = GATE_CONTACT_GAP + CONTACT + rule("licon.8a")  # poly beyond diffusion at a gate contact
MET1_STRIP = rule("via.1a") + 2 * rule("via.4a")        # met1 over a source or drain column
LI_PAD = CONTACT + 2 * rule("li.5")                     # li over one gate contact
MET1_PAD = rule("ct.1") + 2 * rule("m1.5")              # met1 over one mcon, enclosed on all sides


def check_mos(device, w, l, fingers=1, kit="sky130"):
    """Raise LayoutError, naming the argument and the rule, for a size the library can't draw."""
    check_kit(kit)
    if device not in DEVICES:
        raise LayoutError(f"device={device!r}: unknown device, the library draws {', '.join(DEVICES)}")
    for name, value in (("w", w), ("l", l)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise LayoutError(f"{name}={value!r}: a size must be a positive number of um")
        if not on_grid(value):
            raise LayoutError(f"{name}={value} um is off the 5 nm manufacturing grid")
    if l < DEVICES[device]["min_l"]:
        raise LayoutError(f"l={l} um is below the project's least gate length of {DEVICES[device]['min_l']} um")
    if w < rule("difftap.2"):
        raise LayoutError(f"w={w} um is below the least transistor width of {rule('difftap.2')} um (difftap.2)")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise LayoutError(f"fingers={fingers!r}: must be a whole number of at least 1")
    check_bin(device, w, l)


@dataclass
class Row:
    device: str
    w: float
    l: float
    diffusion: Box = None
    columns: list = field(default_factory=list)   # li strip of each diffusion, left to right
    strips: list = field(default_factory=list)    # met1 strip of each diffusion
    gates: list = field(default_factory=list)     # gate boxes (poly over diffusion), left to right
    pads: list = field(default_factory=list)      # li over each gate contact


def row_length(fingers, l):
    return 2 * END + fingers * l + (fingers - 1) * SD_GAP


def mos_row(canvas, device, w, l, sides, x0=0.0, y0=0.0):
    """One row of fingers with shared diffusion, from (x0, y0) to the right, w high.

    sides gives, for each finger, 'top' or 'bottom': where its gate contact sits.
    Every diffusion gets a licon column, an li strip, mcons and a met1 strip.
    """
    check_mos(device, w, l, len(sides))
    for side in sides:
        if side not in ("top", "bottom"):
            raise LayoutError(f"gate side {side!r}: must be 'top' or 'bottom'")
    row = Row(device, w, l)
    pitch = l + SD_GAP

    # diffusion
    row.diffusion = canvas.rect("diff", Box(x0, y0, x0 + row_length(len(sides), l), y0 + w))

    # source and drain columns
    for i in range(len(sides) + 1):
        left = x0 + rule("licon.5c") + i * pitch
        band = Box(left, y0 + rule("licon.5c"), left + CONTACT, y0 + w - rule("licon.5c"))
        contacts = canvas.cuts("licon", band, CONTACT, rule("licon.2"))
        if not contacts:
            raise LayoutError(f"w={w} um holds no diffusion contact")
        li = canvas.rect("li", Box(left, contacts[0].bottom - rule("li.5"), left + CONTACT, contacts[-1].top + rule("li.5")))
        # mcons kept inside the li ends, so the met1 strip ends no further out than the li
        mcons = canvas.cuts("mcon", li.grown(0, -rule("m1.5")), rule("ct.1"), rule("ct.2"))
        centre = left + CONTACT / 2
        strip = Box(centre - MET1_STRIP / 2, mcons[0].bottom - rule("m1.5"),
                    centre + MET1_STRIP / 2, mcons[-1].top + rule("m1.5"))
        row.columns.append(li)
        row.strips.append(canvas.rect("met1", strip))

    # gates and their contacts
    npc = {}
    for i, side in enumerate(sides):
        left = x0 + END + i * pitch
        if side == "top":
            pad = Box(left, y0 + w + GATE_CONTACT_GAP - rule("licon.8a"), left + l, y0 + w + POLY_PAD)
            poly = Box(left, y0 - rule("poly.8"), left + l, pad.top)
        else:
            pad = Box(left, y0 - POLY_PAD, left + l, y0 - GATE_CONTACT_GAP + rule("licon.8a"))
            poly = Box(left, pad.bottom, left + l, y0 + w + rule("poly.8"))
        canvas.rect("poly", poly)
        row.gates.append(Box(left, y0, left + l, y0 + w))
        band = Box(left + rule("licon.8"), pad.bottom + rule("licon.8a"), left + l - rule("licon.8"), pad.top - rule("licon.8a"))
        contacts = canvas.cuts("licon", band, CONTACT, rule("licon.2"))
        if not contacts:
            raise LayoutError(f"l={l} um holds no gate contact")
        cut_span = Box(contacts[0].left, contacts[0].bottom, contacts[-1].right, contacts[0].top)
        npc[side] = npc[side].union(cut_span) if side in npc else cut_span
        li = cut_span.grown(rule("li.5"), 0)
        centre = (li.left + li.right) / 2
        li = Box(min(li.left, centre - LI_PAD / 2), li.bottom, max(li.right, centre + LI_PAD / 2), li.top)
        row.pads.append(canvas.rect("li", li))

    # one npc band a side, because separate ones would sit closer than npc.2
    for span in npc.values():
        canvas.rect("npc", span.grown(rule("licon.15")))
    return row
