import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import CheckError
from .wrdata import read_columns

BEFORE_FRACTION = 0.2  # of the span before the step, for the default initial window
AFTER_FRACTION = 0.1  # of the whole record, for the default final window
MINIMUM_ROWS = 3

# wrdata prints nine significant digits, so a change below a part in a million of the level is
# too close to the printed resolution to be taken as a step
RELATIVE_RESOLUTION = 1e-6


@dataclass(frozen=True)
class StepResponse:
    """Levels, overshoot and settling of one signal around a step."""

    initial: float  # mean over the window before the step
    final: float  # mean over the window at the end
    change: float  # final - initial
    overshoot_pct: float  # largest excursion past final in the sense of the change, % of |change|
    settling_time: float  # s after step_time, into the band for good
    peak_time: float | None  # s after step_time, None without overshoot


# WRDATA RECORD
def read_wrdata(path, names):
    """Columns `time` and `names` of a wrdata file written with wr_singlescale and wr_vecnames."""
    time, columns, row_lines = read_columns(path, names, scale="time")
    if len(time) < MINIMUM_ROWS:
        raise CheckError(f"{path} holds {len(time)} rows, a step needs at least {MINIMUM_ROWS}")
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise CheckError(f"{path}:{row_lines[index]}: time does not rise "
                         f"({time[index - 1]:.8e} then {time[index]:.8e})")
    return {"time": time, **columns}


# WINDOWS
def window_mean(time, signal, window, label):
    """Time-weighted mean of the samples inside a closed window, so uneven time steps carry no bias."""
    inside = (time >= window[0]) & (time <= window[1])
    if not np.any(inside):
        raise CheckError(f"{label} window {window[0]:.6g} to {window[1]:.6g} s holds no sample")
    moments, values = time[inside], signal[inside]
    if len(values) == 1:
        return float(values[0])

    # The first sample is taken out before integrating, so a flat window returns its level exactly
    # and a settled signal never passes its own final value by a rounding step.
    offset = values[0]
    return float(offset + np.trapezoid(values - offset, moments) / (moments[-1] - moments[0]))


def checked_window(window, low, high, label):
    try:
        start, end = (float(bound) for bound in window)
    except (TypeError, ValueError):
        raise CheckError(f"{label} window {window!r} is not a pair of times") from None
    if not (math.isfinite(start) and math.isfinite(end)) or not low <= start < end <= high:
        raise CheckError(f"{label} window {start:.6g} to {end:.6g} s must rise and lie within "
                         f"{low:.6g} to {high:.6g} s")
    return start, end


# STEP RESPONSE
def step_response(time, signal, step_time, settle_band=0.02, before=None, after=None, resolution=1e-15):
    """Initial and final levels, overshoot and settling time of `signal` around a step at `step_time`."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise CheckError("time and signal must be arrays of one dimension and equal length")
    if len(time) < MINIMUM_ROWS:
        raise CheckError(f"record holds {len(time)} samples, a step needs at least {MINIMUM_ROWS}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise CheckError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise CheckError("time does not rise")
    if not 0 < settle_band < 1:
        raise CheckError(f"settle band {settle_band} must lie between 0 and 1")
    if not (math.isfinite(resolution) and resolution > 0):
        raise CheckError(f"resolution {resolution} must be a finite number above zero")

    # windows
    first, last = float(time[0]), float(time[-1])
    if not (math.isfinite(step_time) and first < step_time < last):
        raise CheckError(f"step time {step_time:.6g} s must lie inside the record, after its first sample "
                         f"({first:.6g} to {last:.6g} s)")
    if before is None:
        before = (step_time - BEFORE_FRACTION * (step_time - first), step_time)
    if after is None:
        after = (last - AFTER_FRACTION * (last - first), last)
    before = checked_window(before, first, step_time, "before")
    after = checked_window(after, step_time, last, "after")

    # levels
    initial = window_mean(time, signal, before, "before")
    final = window_mean(time, signal, after, "after")
    change = final - initial
    threshold = RELATIVE_RESOLUTION * max(abs(initial), abs(final)) + resolution
    if abs(change) < threshold:
        raise CheckError(f"signal moved by {change:.6g} from {initial:.6g}, below the {threshold:.3g} "
                         "that counts as a step, so the response is undecided")
    direction = math.copysign(1.0, change)
    band = settle_band * abs(change)

    # settling
    start = int(np.searchsorted(time, step_time, side="right")) - 1
    outside = np.abs(signal - final) > band
    late = outside & (time >= after[0])
    if np.any(late):
        index = int(np.argmax(late))
        raise CheckError(f"signal is {100 * abs(signal[index] - final) / abs(change):.3g} % of the change "
                         f"from its final value at {time[index]:.6g} s, outside the {100 * settle_band:g} % band "
                         f"after {after[0]:.6g} s, so it has not settled within the record")
    beyond = np.flatnonzero(outside[start:])
    if len(beyond) == 0:
        raise CheckError(f"signal is already within the {100 * settle_band:g} % band of its final value at "
                         f"{time[start]:.6g} s, so no step is seen at {step_time:.6g} s")
    k = start + int(beyond[-1])
    edge = final + math.copysign(band, signal[k] - final)
    crossing = time[k] + (edge - signal[k]) / (signal[k + 1] - signal[k]) * (time[k + 1] - time[k])
    settling_time = max(float(crossing) - step_time, 0.0)

    # overshoot
    following = slice(start + 1, None)
    excursion = direction * (signal[following] - final)
    peak = int(np.argmax(excursion))
    if excursion[peak] > 0:
        overshoot_pct = float(100 * excursion[peak] / abs(change))
        peak_time = float(time[following][peak]) - step_time
    else:
        overshoot_pct = 0.0
        peak_time = None

    return StepResponse(initial, final, change, overshoot_pct, settling_time, peak_time)


# COMMAND
def number(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m rastermatch.checks.step",
        description="Overshoot and settling time of one vector of an ngspice wrdata record (written with "
                    "wr_singlescale and wr_vecnames) around a step, printed as 'name = value' figures.",
    )
    parser.add_argument("waveform", help="ngspice wrdata file")
    parser.add_argument("--vector", required=True, help="vector name as it stands in the header, e.g. i(vm)")
    parser.add_argument("--step-time", type=number, required=True, help="time of the step in s")
    parser.add_argument("--settle-band", type=number, default=0.02,
                        help="settling band as a fraction of the change (default 0.02)")
    parser.add_argument("--before", type=number, nargs=2, metavar=("T0", "T1"),
                        help="window of the initial level in s (default: last 20 %% before the step)")
    parser.add_argument("--after", type=number, nargs=2, metavar=("T0", "T1"),
                        help="window of the final level in s (default: last 10 %% of the record)")
    parser.add_argument("--resolution", type=number, default=1e-15,
                        help="smallest change taken as a step, added to a part in a million of the level "
                             "(default 1e-15)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    try:
        record = read_wrdata(arguments.waveform, [arguments.vector])
        response = step_response(record["time"], record[arguments.vector], arguments.step_time,
                                 arguments.settle_band, arguments.before, arguments.after, arguments.resolution)
    except CheckError as error:
        print(f"rastermatch.checks.step: error: {error}", file=sys.stderr)
        return 1

    print(f"overshoot_pct = {response.overshoot_pct:.6g}")
    print(f"settling_time = {response.settling_time:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
