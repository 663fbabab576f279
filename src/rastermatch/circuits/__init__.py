"""Schematics of the library's test cells, of logamp's cells and of its core, written with Hdl21."""

CELLS = ["pair", "ring", "cmp_pair_n", "cmp_pair_p", "mirror", "core", "ora", "active_mirror_n", "active_mirror_p"]


class CircuitError(ValueError):
    """A schematic that cannot be built from design/sizes.toml, or netlist text that is not as expected."""
