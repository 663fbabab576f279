"""Schematics of the library's test cells and of logamp's cells, written with Hdl21."""

CELLS = ["pair", "ring", "cmp_pair_n", "cmp_pair_p"]


class CircuitError(ValueError):
    """A schematic that cannot be built from design/sizes.toml, or netlist text that is not as expected."""
