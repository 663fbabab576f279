import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "design" / "sizes.toml"


def load_sizes(path=SIZES):
    """Device sizes of every cell, as written in design/sizes.toml."""
    with open(path, "rb") as handle:
        return tomllib.load(handle)
