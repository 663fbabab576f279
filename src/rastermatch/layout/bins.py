import re
from functools import lru_cache
from pathlib import Path

from ..kit import model_library as kit_library
from .rules import KIT

NUMBER = r"([0-9.+\-eE]+)"
BIN_FIELDS = ("lmin", "lmax", "wmin", "wmax")
TOLERANCE = 1e-9  # um, for bin edges printed in metres


class LayoutError(ValueError):
    """A primitive was asked for something the kit or its rules do not allow."""


def model_library():
    """The kit's combined ngspice library, sky130.lib.spice."""
    return kit_library(LayoutError)


def _fet_model_file(library):
    # the tt section names the continuous FET models shared by every corner
    section = re.search(r"^\.lib tt\b(.*?)^\.endl tt\b", library.read_text(), re.M | re.S)
    if not section:
        raise LayoutError(f"{library} has no tt section")
    for name in re.findall(r"^\.include\s+(\S+)", section.group(1), re.M):
        if name.endswith("models_fet.spice"):
            return library.parent / name
    raise LayoutError(f"{library} includes no models_fet.spice in its tt section")


@lru_cache(maxsize=None)
def model_bins(device, library=None):
    """(lmin, lmax, wmin, wmax) in um of every bin of sky130_fd_pr__DEVICE."""
    library = Path(library) if library else model_library()
    text = _fet_model_file(library).read_text()
    subckt = re.search(
        rf"^\.subckt\s+sky130_fd_pr__{re.escape(device)}\s(.*?)^\.ends\s+sky130_fd_pr__{re.escape(device)}\b",
        text, re.M | re.S)
    if not subckt:
        raise LayoutError(f"no model of {device} in {library}")
    bins = []
    for model in re.split(r"^\.model\s", subckt.group(1), flags=re.M)[1:]:
        header = " ".join(line.lstrip("+") for line in model.splitlines()[:4])
        values = {}
        for field in BIN_FIELDS:
            found = re.search(rf"\b{field}\s*=\s*{NUMBER}", header)
            if not found:
                raise LayoutError(f"bin of {device} without {field}: {header[:80]!r}")
            values[field] = float(found.group(1)) * 1e6
        bins.append(tuple(values[field] for field in BIN_FIELDS))
    if not bins:
        raise LayoutError(f"model of {device} has no bins")
    return tuple(sorted(bins))


def check_bin(device, w, l, library=None):
    """Raise unless one bin of the device's model holds a finger of w by l."""
    for lmin, lmax, wmin, wmax in model_bins(device, library):
        if lmin - TOLERANCE <= l <= lmax + TOLERANCE and wmin - TOLERANCE <= w <= wmax + TOLERANCE:
            return
    raise LayoutError(
        f"w={w} um, l={l} um: no model bin of sky130_fd_pr__{device} in sky130.lib.spice holds this size")


def check_kit(kit):
    if kit != KIT:
        raise LayoutError(f"kit={kit!r}: the library draws only for the {KIT} kit")
