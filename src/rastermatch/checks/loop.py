import math

import numpy as np

from . import CheckError


# AC RECORDS
def read_complex(path, count):
    """Frequency and `count` complex vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise CheckError(f"ngspice output {path.name} is missing")
    rows = path.read_text().splitlines()[1:]
    if not any(row.strip() for row in rows):
        raise CheckError(f"{path.name}: no rows")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise CheckError(f"{path.name}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise CheckError(f"{path.name}: a value that is not a finite number")
    if data.shape[1] != 1 + 2 * count:
        raise CheckError(f"{path.name}: {data.shape[1]} columns where {1 + 2 * count} were expected")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


# DOUBLE INJECTION
# The loop is broken at a gate by a zero voltage source (from the gate side f to the driven side x)
# and a zero current source into x. Each run gives v(x), v(f) and the voltage source's branch current.
def double_injection(frequency, voltage_run, current_run):
    """Loop gain T (negative feedback, so T > 0 at DC) from Middlebrook's two injections."""
    x_v, f_v, _ = voltage_run
    _, _, i_probe = current_run
    tv = -x_v / f_v
    forward = -i_probe
    # written with 1/Ti, which is exactly zero where an ideal source drives the break
    inverse_ti = forward / (1 - forward)
    return (tv - inverse_ti) / (1 + (tv + 2) * inverse_ti)


# MARGINS
def margins(frequency, gain):
    """DC gain (dB, at the lowest frequency), unity-gain frequency, phase margin and gain margin of T."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape or frequency.size < 2:
        raise CheckError(f"{frequency.size} frequencies against {gain.size} loop gains")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise CheckError("the loop gain or its frequencies hold NaN or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise CheckError("the frequencies do not rise from above 0")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise CheckError("the loop gain is below 1 at the lowest frequency")
    if gain[0].real <= 0:
        raise CheckError("the loop feeds back positively at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise CheckError("the loop gain never falls below 1")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    unity = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    crossing = np.nonzero(phase <= -180)[0]
    gain_margin = math.inf
    if len(crossing):
        # interpolated like the unity crossing, because the first point past -180 overstates the margin
        j = crossing[0]
        share = (-180 - phase[j - 1]) / (phase[j] - phase[j - 1])
        gain_margin = -20 * ((1 - share) * math.log10(magnitude[j - 1]) + share * math.log10(magnitude[j]))
    return {"dc_gain_db": 20 * math.log10(magnitude[0]), "unity_hz": unity, "phase_margin": margin,
            "gain_margin_db": gain_margin}
