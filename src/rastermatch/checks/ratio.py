import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import CheckError
from .wrdata import read_columns

# wrdata prints nine significant digits by default and a DC sweep lands a few parts in 1e9 off its
# nominal points, so an input within a part in a million of a bound counts as reaching it
RELATIVE_RESOLUTION = 1e-6


@dataclass(frozen=True)
class WorstCopy:
    """Largest copy error of a sweep and the input at which it lies."""

    error_pct: float  # magnitude, %
    input_current: float  # A


# COPY ERROR
def finite_number(value, label):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise CheckError(f"{label} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise CheckError(f"{label} {value!r} is not finite")
    return number


def checked_ratio(ratio):
    ratio = finite_number(ratio, "ratio")
    if ratio <= 0:
        raise CheckError(f"ratio {ratio:g} must be above zero")
    return ratio


def ratio_error_pct(input_current, output_current, ratio):
    """Magnitude of output / (ratio x input) - 1, in %.

    The magnitude is taken because the sign-off row has a lone max, so an output below its share
    must read as large as one above it. A zero output is a dead copy and reads 100 %.
    """
    input_current = finite_number(input_current, "input current")
    output_current = finite_number(output_current, "output current")
    ratio = checked_ratio(ratio)
    if input_current <= 0:
        raise CheckError(f"input current {input_current:.6g} A must be above zero, in the sense in which the "
                         "bench drives it")
    return 100 * abs(output_current / (ratio * input_current) - 1)


def worst_copy_error(input_currents, output_currents, ratio, low, high):
    """Largest copy error among the points of a DC sweep whose input lies from `low` to `high` inclusive."""
    ratio = checked_ratio(ratio)
    low = finite_number(low, "low end")
    high = finite_number(high, "high end")
    if not 0 < low < high:
        raise CheckError(f"range {low:.6g} to {high:.6g} A must rise from above zero")
    try:
        inputs = np.asarray(input_currents, dtype=float)
        outputs = np.asarray(output_currents, dtype=float)
    except (TypeError, ValueError):
        raise CheckError("sweep holds a value that is not a number") from None
    if inputs.ndim != 1 or inputs.shape != outputs.shape:
        raise CheckError(f"sweep has {inputs.size} inputs and {outputs.size} outputs, in arrays of one "
                         "dimension and equal length")
    if inputs.size < 2:
        raise CheckError(f"sweep holds {inputs.size} points")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise CheckError("sweep holds a value that is not finite")
    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        index = int(np.argmax(steps * np.sign(steps[0]) <= 0)) + 1
        raise CheckError(f"input is not monotonic at point {index} ({inputs[index - 1]:.8e} then "
                         f"{inputs[index]:.8e} A)")

    # range
    first, last = float(np.min(inputs)), float(np.max(inputs))
    if first > low * (1 + RELATIVE_RESOLUTION) or last < high * (1 - RELATIVE_RESOLUTION):
        raise CheckError(f"sweep runs from {first:.6g} to {last:.6g} A and does not cover {low:.6g} to {high:.6g} A")
    inside = np.flatnonzero((inputs >= low * (1 - RELATIVE_RESOLUTION)) & (inputs <= high * (1 + RELATIVE_RESOLUTION)))
    if inside.size == 0:
        raise CheckError(f"sweep holds no point from {low:.6g} to {high:.6g} A")

    worst = None
    for index in inside:
        error = ratio_error_pct(inputs[index], outputs[index], ratio)
        if worst is None or error > worst.error_pct:
            worst = WorstCopy(error, float(inputs[index]))
    return worst


# WRDATA RECORD
def read_record(path, names):
    """Columns `names` of a wrdata file written with wr_singlescale and wr_vecnames."""
    _, columns, row_lines = read_columns(path, names)
    if not row_lines:
        raise CheckError(f"{path} holds a header and no data")
    return columns


# COMMAND
def positive_number(text):
    try:
        number = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise argparse.ArgumentTypeError(f"{text!r} must be a finite number above zero")
    return number


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m rastermatch.checks.ratio",
        description="Copy error of a ratioed mirror at one operating point, from an ngspice wrdata file "
                    "(written with wr_singlescale and wr_vecnames) that holds its input and output "
                    "currents, printed as 'ratio_error_pct = value'.",
    )
    parser.add_argument("record", help="ngspice wrdata file of one operating point")
    parser.add_argument("--ratio", type=positive_number, required=True, help="drawn ratio N, output over input")
    parser.add_argument("--input", default="input_current",
                        help="vector of the input current (default input_current)")
    parser.add_argument("--output", default="output_current",
                        help="vector of the output current (default output_current)")
    arguments = parser.parse_args(argv)
    if arguments.input == arguments.output:
        parser.error(f"input and output are both {arguments.input}")
    return arguments


def main(argv=None):
    arguments = parse(argv)
    try:
        record = read_record(arguments.record, [arguments.input, arguments.output])
        rows = len(record[arguments.input])
        if rows != 1:
            raise CheckError(f"{arguments.record} holds {rows} rows, an operating point has one")
        error = ratio_error_pct(record[arguments.input][0], record[arguments.output][0], arguments.ratio)
    except CheckError as failure:
        print(f"rastermatch.checks.ratio: error: {failure}", file=sys.stderr)
        return 1

    print(f"ratio_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
