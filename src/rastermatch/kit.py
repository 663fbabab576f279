import os
from pathlib import Path


def model_library(error=RuntimeError):
    """The kit's combined ngspice library, sky130.lib.spice; raises `error` where it can't be found."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set, so the sky130A model library cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise error(f"model library {path} is missing")
    return path
