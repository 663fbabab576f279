import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from . import CheckError

POINTS_PER_PERIOD = 1024  # uniform resampling grid, a power of two
WHOLE_PERIOD_FRACTION = 0.01  # of the median time step
STEPS_PER_HARMONIC_PERIOD = 4  # coarsest time step still accepted, per period of the highest harmonic

# wrdata prints nine significant digits, so nothing below a few parts in 1e9 of a value is resolved
PRINTED_RESOLUTION = 1e-8

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
NUMBER_KINDS = {int: "whole number", float: "number"}


@dataclass(frozen=True)
class Spectrum:
    """Peak amplitudes of the harmonics of one vector over a coherent window."""

    frequency: float  # Hz, of the fundamental
    offset: float  # mean over the window
    amplitudes: tuple  # amplitudes[h - 1] is the peak amplitude of harmonic h
    floor: float  # amplitudes at or below this are numerical noise

    @property
    def fundamental(self):
        return self.amplitudes[0]

    def amplitude(self, order):
        if not 1 <= order <= len(self.amplitudes):
            raise CheckError(f"harmonic {order} was not taken, the spectrum holds 1 to {len(self.amplitudes)}")
        return self.amplitudes[order - 1]


# WRDATA RECORD
def read_wrdata(path, column=1):
    """Time and value arrays of vector `column` (counting from 1) of an ngspice wrdata file.

    ngspice writes one line per time point and a time and value pair for each vector, with no
    header unless wr_vecnames is set. Every line must hold the same even number of finite numbers.
    """
    if column < 1:
        raise CheckError(f"column {column}: vectors count from 1")
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    rows = []
    numbers = []
    width = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            hint = " (a wr_vecnames header is not accepted)" if not rows else ""
            raise CheckError(f"{path}:{number}: unparsed line {line.strip()[:60]!r}{hint}") from None
        if width is None:
            width = len(row)
            if width % 2:
                raise CheckError(f"{path}:{number}: {width} columns, wrdata writes a time and value pair per vector")
            if 2 * column > width:
                raise CheckError(f"{path}:{number}: {width // 2} vectors, column {column} asked for")
        elif len(row) != width:
            plural = "" if len(row) == 1 else "s"
            raise CheckError(f"{path}:{number}: {len(row)} column{plural} where the first line has {width}")
        if not all(math.isfinite(field) for field in row):
            raise CheckError(f"{path}:{number}: value that is not finite in {line.strip()[:60]!r}")
        rows.append(row)
        numbers.append(number)
    if not rows:
        raise CheckError(f"{path} holds no data")

    data = np.array(rows)
    time = data[:, 2 * column - 2]
    value = data[:, 2 * column - 1]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise CheckError(f"{path}:{numbers[index]}: time does not increase "
                         f"({time[index - 1]:.8e} then {time[index]:.8e})")
    return time, value


# COHERENT WINDOW
def window_bounds(time, frequency, periods, settle):
    """Start and end of the last `periods` periods, after refusing a record that is not whole.

    The record runs from its first time point to its last. Its span must be a whole number of
    periods of the fundamental to within 1 % of the median time step (or the printed resolution of
    the times, if that is coarser), and that number must be at least settle + periods. A record
    that meets this ends on a period boundary counted from its start, so the window of the last
    `periods` periods starts on one as well and no earlier than `settle` periods in. The window
    itself always spans exactly `periods` periods, so this rule guards against a stop time or a
    frequency that do not belong to the stimulus.
    """
    period = 1 / frequency
    start, end = float(time[0]), float(time[-1])
    span = end - start
    step = float(np.median(np.diff(time)))
    tolerance = max(WHOLE_PERIOD_FRACTION * step, 2 * PRINTED_RESOLUTION * max(abs(start), abs(end)))

    whole = round(span / period)
    if abs(span - whole * period) > tolerance:
        raise CheckError(f"record spans {span / period:.6f} periods of {frequency:g} Hz, not a whole number "
                         f"(off by {abs(span - whole * period):.3g} s, tolerance {tolerance:.3g} s)")
    if whole < settle + periods:
        raise CheckError(f"record spans {whole} periods of {frequency:g} Hz, "
                         f"settle {settle} and window {periods} need {settle + periods}")
    return end - periods * period, end


def measure_spectrum(time, value, frequency, periods, settle, highest=9):
    """Harmonics 1 to `highest` of `value` over the last `periods` periods of the record.

    The uneven ngspice time points are resampled by a cubic spline onto POINTS_PER_PERIOD evenly
    spaced points per period. The window holds whole periods, so every harmonic falls on its own
    bin and no window function is applied. The floor is PRINTED_RESOLUTION of the largest
    magnitude in the window.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise CheckError("time and value must be arrays of one dimension and equal length")
    if frequency <= 0 or periods < 1 or periods != int(periods) or settle < 0:
        raise CheckError(f"frequency {frequency}, periods {periods}, settle {settle}: frequency must be "
                         "positive, periods a whole number from 1, settle not negative")
    periods = int(periods)
    if not 1 <= highest < POINTS_PER_PERIOD // 2:
        raise CheckError(f"harmonic {highest} is outside 1 to {POINTS_PER_PERIOD // 2 - 1}")
    if len(time) < 2:
        raise CheckError(f"record holds {len(time)} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise CheckError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise CheckError("time does not increase")

    start, end = window_bounds(time, frequency, periods, settle)
    period = 1 / frequency

    # Three time points ahead of the window go into the spline too, so its end condition lies outside.
    first = max(int(np.searchsorted(time, start, side="right")) - 4, 0)
    knots, samples = time[first:], value[first:]
    coarsest = float(np.max(np.diff(knots)))
    if coarsest > period / (STEPS_PER_HARMONIC_PERIOD * highest):
        raise CheckError(f"time step of {coarsest:.3g} s in the window is too coarse for harmonic {highest} "
                         f"of {frequency:g} Hz (at most {period / (STEPS_PER_HARMONIC_PERIOD * highest):.3g} s)")

    # coherent window
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (period / POINTS_PER_PERIOD)
    uniform = CubicSpline(knots, samples)(grid)

    bins = np.fft.rfft(uniform) / count
    amplitudes = tuple(float(2 * abs(bins[order * periods])) for order in range(1, highest + 1))
    inside = (time >= start) & (time <= end)
    largest = float(max(np.max(np.abs(value[inside])), np.max(np.abs(uniform))))
    return Spectrum(frequency, float(bins[0].real), amplitudes, PRINTED_RESOLUTION * largest)


def thd_percent(spectrum, harmonics=range(2, 10)):
    """Root-sum-square of the given harmonics over the fundamental, in percent."""
    harmonics = sorted(set(harmonics))
    if not harmonics or harmonics[0] < 2:
        raise CheckError(f"harmonics {harmonics} must start at 2 or above")
    if spectrum.fundamental <= spectrum.floor:
        raise CheckError(f"fundamental at {spectrum.frequency:g} Hz is {spectrum.fundamental:.3g}, at or below "
                         f"the numerical floor {spectrum.floor:.3g}, so no distortion figure can be formed")
    total = math.sqrt(sum(spectrum.amplitude(order) ** 2 for order in harmonics))
    return 100 * total / spectrum.fundamental


# COMMAND
def harmonic_range(text):
    match = re.fullmatch(r"(\d+)(?:-(\d+))?", text)
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a harmonic range such as 2-9")
    low = int(match[1])
    high = int(match[2] or low)
    if not 2 <= low <= high < POINTS_PER_PERIOD // 2:
        raise argparse.ArgumentTypeError(f"{text!r} must run upwards from 2 and stay below "
                                         f"{POINTS_PER_PERIOD // 2}")
    return range(low, high + 1)


def positive(kind):
    def convert(text):
        try:
            number = kind(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a {NUMBER_KINDS[kind]}") from None
        if not number > 0:
            raise argparse.ArgumentTypeError(f"{text!r} must be above zero")
        return number
    return convert


def not_negative(text):
    try:
        number = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if number < 0:
        raise argparse.ArgumentTypeError(f"{text!r} must not be negative")
    return number


def figure_name(text):
    if not FIGURE_NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a figure name")
    return text


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m rastermatch.checks.fft",
        description="Total harmonic distortion of one vector of an ngspice wrdata record over a coherent "
                    "window of whole periods, printed as a 'name = value' figure.",
    )
    parser.add_argument("waveform", help="ngspice wrdata file")
    parser.add_argument("--frequency", type=positive(float), required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=positive(int), required=True,
                        help="whole periods in the window, taken from the end of the record")
    parser.add_argument("--settle", type=not_negative, default=2,
                        help="periods at the start of the record that the window must leave out (default 2)")
    parser.add_argument("--column", type=positive(int), default=1,
                        help="vector of the record, counting from 1 (default 1)")
    parser.add_argument("--harmonics", type=harmonic_range, default=range(2, 10),
                        help="harmonic orders in the distortion, as LOW-HIGH (default 2-9)")
    parser.add_argument("--name", type=figure_name, default="thd_pct", help="figure name (default thd_pct)")
    parser.add_argument("--amplitude", type=figure_name, metavar="NAME",
                        help="also print the peak amplitude of the fundamental under this name")
    arguments = parser.parse_args(argv)
    if arguments.amplitude == arguments.name:
        parser.error(f"figure {arguments.name} given twice")
    return arguments


def main(argv=None):
    arguments = parse(argv)
    try:
        time, value = read_wrdata(arguments.waveform, arguments.column)
        spectrum = measure_spectrum(time, value, arguments.frequency, arguments.periods, arguments.settle,
                                    max(arguments.harmonics))
        figures = [(arguments.name, thd_percent(spectrum, arguments.harmonics))]
        if arguments.amplitude:
            figures.append((arguments.amplitude, spectrum.fundamental))
    except CheckError as error:
        print(f"rastermatch.checks.fft: error: {error}", file=sys.stderr)
        return 1

    for name, number in figures:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
