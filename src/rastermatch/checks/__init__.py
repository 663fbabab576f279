class CheckError(Exception):
    """A check that cannot reach a figure from its input."""
