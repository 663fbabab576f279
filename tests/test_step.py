import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rastermatch.checks import CheckError
from rastermatch.checks.step import RELATIVE_RESOLUTION, read_wrdata, step_response

ROOT = Path(__file__).resolve().parents[1]
STEP_TIME = 10e-6  # s
LOW = 20e-9  # A, compressor current before or after the 10 nA step
HIGH = 30e-9  # A
NATURAL = 2 * math.pi * 50e3  # rad/s, wn of the second-order cases
RATE = 1 / 2e-6  # 1/s, a of the first-order cases
SEED = 4117


# SYNTHETIC RECORDS
def uneven_times(stop, largest=10e-9, seed=SEED):
    """Time points from 0 to `stop` with steps that wander below `largest`, one of them on STEP_TIME."""
    rng = np.random.default_rng(seed)
    steps = largest * rng.uniform(0.3, 1.0, int(1.6 * stop / largest))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[: int(np.searchsorted(time, stop))]
    time = np.union1d(time, [STEP_TIME, stop])
    return time[time <= stop]


def second_order(elapsed, zeta):
    damped = NATURAL * math.sqrt(1 - zeta**2)
    decay = np.exp(-zeta * NATURAL * elapsed)
    return 1 - decay * (np.cos(damped * elapsed) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * elapsed))


def first_order(elapsed):
    return 1 - np.exp(-RATE * elapsed)


def stepped(time, shape, initial, final):
    """`initial` up to STEP_TIME, then initial + (final - initial) * shape(time - STEP_TIME)."""
    elapsed = np.clip(time - STEP_TIME, 0, None)
    return np.where(time > STEP_TIME, initial + (final - initial) * shape(elapsed), initial)


def reference_settling(shape, stop, band=0.02, points=4_000_001):
    """Last time on a very fine grid at which the unit response lies outside 1 +/- band."""
    elapsed = np.linspace(0, stop, points)
    outside = np.flatnonzero(np.abs(shape(elapsed) - 1) > band)
    return elapsed[outside[-1] + 1]


def wrdata_text(time, columns):
    # layout of ngspice wrdata with wr_singlescale and wr_vecnames
    lines = [" " + "".join(f"{name:<16}" for name in ["time", *columns])]
    for index, moment in enumerate(time):
        lines.append(f"{moment: .8e} " + "".join(f" {vector[index]: .8e} " for vector in columns.values()))
    return "\n".join(lines) + "\n"


def write_record(tmp_path, text, name="step.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# SECOND ORDER
@pytest.mark.parametrize("zeta", [0.5, 0.7])
@pytest.mark.parametrize("initial, final", [(LOW, HIGH), (HIGH, LOW)], ids=["rising", "falling"])
def test_second_order_overshoot_and_settling(zeta, initial, final):
    length = 40 / (zeta * NATURAL)
    time = uneven_times(STEP_TIME + length)
    response = step_response(time, stepped(time, lambda t: second_order(t, zeta), initial, final), STEP_TIME)

    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert response.overshoot_pct == pytest.approx(expected, abs=0.5)
    settling = reference_settling(lambda t: second_order(t, zeta), length)
    assert response.settling_time == pytest.approx(settling, rel=0.02)
    assert response.peak_time == pytest.approx(math.pi / (NATURAL * math.sqrt(1 - zeta**2)), rel=0.01)
    assert response.initial == pytest.approx(initial, rel=1e-9)
    assert response.final == pytest.approx(final, rel=1e-9)
    assert response.change == pytest.approx(final - initial, rel=1e-6)


# FIRST ORDER
@pytest.mark.parametrize("initial, final", [(LOW, HIGH), (HIGH, LOW)], ids=["rising", "falling"])
def test_first_order_has_no_overshoot(initial, final):
    # 50 time constants, so the tail is flat to the last bit and never passes its own mean
    time = uneven_times(STEP_TIME + 50 / RATE)
    response = step_response(time, stepped(time, first_order, initial, final), STEP_TIME)

    assert response.overshoot_pct == 0
    assert response.peak_time is None
    assert response.settling_time == pytest.approx(math.log(50) / RATE, rel=0.01)


# SETTLE BAND EDGE
def band_case(kind, deviation):
    """First-order step from LOW to HIGH with a disturbance of `deviation` x change in one place.

    dither: the after window (80 to 100 us) alternates +/- deviation around HIGH, so its mean stays HIGH.
    tail: the record goes on past the after window (80 to 90 us) at HIGH + deviation.
    bump: a triangle of height deviation peaks at 50 us, 40 us before the default after window.
    """
    time = np.linspace(0, 100e-6, 10_001)
    signal = stepped(time, first_order, LOW, HIGH)
    change = HIGH - LOW
    after = None
    if kind == "dither":
        after = (80e-6, 100e-6)
        late = time >= after[0]
        signs = np.where(np.arange(np.count_nonzero(late)) % 2 == 0, 1.0, -1.0)
        signal[late] = HIGH + signs * deviation * change
    elif kind == "tail":
        after = (80e-6, 90e-6)
        signal[time > after[1]] = HIGH + deviation * change
    else:
        signal = signal + deviation * change * np.clip(1 - np.abs(time - 50e-6) / 2e-6, 0, None)
    return time, signal, after


@pytest.mark.parametrize("kind", ["dither", "tail"])
def test_disturbance_after_the_window_start_just_outside_the_band_fails(kind):
    time, signal, after = band_case(kind, 0.021)
    with pytest.raises(CheckError, match="not settled"):
        step_response(time, signal, STEP_TIME, after=after)


@pytest.mark.parametrize("kind", ["dither", "tail"])
def test_disturbance_after_the_window_start_just_inside_the_band_passes(kind):
    time, signal, after = band_case(kind, 0.019)
    response = step_response(time, signal, STEP_TIME, after=after)
    assert response.final == pytest.approx(HIGH, rel=1e-9)
    assert response.settling_time == pytest.approx(math.log(50) / RATE, rel=0.01)


def test_bump_just_outside_the_band_moves_the_settling_time():
    time, signal, after = band_case("bump", 0.021)
    response = step_response(time, signal, STEP_TIME, after=after)
    # the falling side of the triangle crosses 2 % at 52 us - 2 us x 0.02 / 0.021
    assert response.settling_time == pytest.approx(52e-6 - 2e-6 * 0.02 / 0.021 - STEP_TIME, rel=1e-4)


def test_bump_just_inside_the_band_leaves_the_settling_time():
    time, signal, after = band_case("bump", 0.019)
    response = step_response(time, signal, STEP_TIME, after=after)
    assert response.settling_time == pytest.approx(math.log(50) / RATE, rel=0.01)


# SMALLEST CHANGE
def sharp_step(change):
    time = np.linspace(0, 20e-6, 2001)
    signal = np.where(time > STEP_TIME, LOW + change, LOW)
    return time, signal


def change_at(factor, sense, resolution):
    """Change of `factor` times the refusal threshold, which depends on the final level when rising."""
    if sense > 0:
        return factor * (RELATIVE_RESOLUTION * LOW + resolution) / (1 - factor * RELATIVE_RESOLUTION)
    return -factor * (RELATIVE_RESOLUTION * LOW + resolution)


@pytest.mark.parametrize("resolution", [1e-15, 1e-12])
@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_change_just_below_the_threshold_is_undecided(sense, resolution):
    change = change_at(0.99, sense, resolution)
    time, signal = sharp_step(change)
    with pytest.raises(CheckError, match="undecided"):
        step_response(time, signal, STEP_TIME, resolution=resolution)


@pytest.mark.parametrize("resolution", [1e-15, 1e-12])
@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
def test_change_just_above_the_threshold_is_measured(sense, resolution):
    change = change_at(1.01, sense, resolution)
    time, signal = sharp_step(change)
    response = step_response(time, signal, STEP_TIME, resolution=resolution)
    assert response.change == pytest.approx(change, rel=1e-6)
    assert response.settling_time <= time[1] - time[0]


def test_flat_signal_is_undecided():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(CheckError, match="undecided"):
        step_response(time, np.full_like(time, LOW), STEP_TIME)


# UNEQUAL PEAKS
@pytest.mark.parametrize("heights", [(0.12, 0.05), (0.05, 0.12)], ids=["larger first", "larger second"])
@pytest.mark.parametrize("initial, final", [(LOW, HIGH), (HIGH, LOW)], ids=["rising", "falling"])
def test_larger_of_two_peaks_is_reported(heights, initial, final):
    time = np.linspace(0, 100e-6, 10_001)
    centres = (20e-6, 40e-6)
    bumps = sum(height * np.exp(-(((time - centre) / 1e-6) ** 2)) for height, centre in zip(heights, centres))
    signal = np.where(time > STEP_TIME, final + (final - initial) * bumps, initial)
    response = step_response(time, signal, STEP_TIME)

    larger = int(np.argmax(heights))
    assert response.overshoot_pct == pytest.approx(100 * heights[larger], rel=1e-6)
    assert response.peak_time == pytest.approx(centres[larger] - STEP_TIME, abs=1e-9)


@pytest.mark.parametrize("initial, final", [(LOW, HIGH), (HIGH, LOW)], ids=["rising", "falling"])
def test_excursion_against_the_change_is_no_overshoot(initial, final):
    # the signal reaches its final level and then dips back towards the initial one by 5 %
    time = np.linspace(0, 100e-6, 10_001)
    dip = 0.05 * np.exp(-(((time - 30e-6) / 1e-6) ** 2))
    signal = np.where(time > STEP_TIME, final - (final - initial) * dip, initial)
    response = step_response(time, signal, STEP_TIME)

    assert response.overshoot_pct == 0
    assert response.peak_time is None
    edge = 30e-6 + 1e-6 * math.sqrt(math.log(0.05 / 0.02))
    assert response.settling_time == pytest.approx(edge - STEP_TIME, rel=1e-3)


# REFUSED ARGUMENTS
def test_refused_arguments():
    time = np.linspace(0, 20e-6, 201)
    signal = stepped(time, first_order, LOW, HIGH)
    cases = [
        dict(step_time=0.0),  # no sample before it
        dict(step_time=-1e-6),
        dict(step_time=20e-6),
        dict(step_time=25e-6),
        dict(step_time=math.nan),
        dict(step_time=STEP_TIME, before=(5e-6, 12e-6)),  # reaches past the step
        dict(step_time=STEP_TIME, after=(8e-6, 20e-6)),
        dict(step_time=STEP_TIME, after=(18e-6, 17e-6)),
        dict(step_time=STEP_TIME, after=(18.02e-6, 18.07e-6)),  # no sample inside
        dict(step_time=STEP_TIME, settle_band=0.0),
        dict(step_time=STEP_TIME, settle_band=1.0),
        dict(step_time=STEP_TIME, resolution=0.0),
    ]
    for arguments in cases:
        with pytest.raises(CheckError):
            step_response(time, signal, **arguments)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("where", ["signal", "time"])
def test_value_that_is_not_finite_fails(value, where):
    time = np.linspace(0, 20e-6, 201)
    signal = stepped(time, first_order, LOW, HIGH)
    {"signal": signal, "time": time}[where][50] = value
    with pytest.raises(CheckError, match="not finite"):
        step_response(time, signal, STEP_TIME)


def test_unsettled_record_fails():
    # a time constant of 2 us over a record of 6 us after the step
    time = np.linspace(0, 16e-6, 1601)
    with pytest.raises(CheckError, match="not settled"):
        step_response(time, stepped(time, first_order, LOW, HIGH), STEP_TIME)


def test_step_time_after_the_real_step_fails():
    time, signal = sharp_step(HIGH - LOW)
    with pytest.raises(CheckError, match="no step is seen"):
        step_response(time, signal, 12e-6, before=(5e-6, 12e-6))


# WRDATA RECORD
GOOD = {"i(vm)": [LOW, LOW, HIGH, HIGH], "v(vip)": [0.6, 0.6, 0.61, 0.61]}
GOOD_TIME = [0.0, 1e-6, 2e-6, 3e-6]


def test_record_is_read_by_name(tmp_path):
    path = write_record(tmp_path, wrdata_text(GOOD_TIME, GOOD))
    record = read_wrdata(path, ["v(vip)", "i(vm)"])
    assert sorted(record) == ["i(vm)", "time", "v(vip)"]
    assert np.allclose(record["time"], GOOD_TIME)
    assert np.allclose(record["i(vm)"], GOOD["i(vm)"], rtol=1e-8, atol=0)
    assert np.allclose(record["v(vip)"], GOOD["v(vip)"], rtol=1e-8, atol=0)


def bad_record(case):
    lines = wrdata_text(GOOD_TIME, GOOD).splitlines()
    if case == "no header":
        lines = lines[1:]
    elif case == "header without name":
        lines[0] = " time            i(vm)           v(vin)          "
    elif case == "header twice the name":
        lines[0] = " time            i(vm)           i(vm)           "
    elif case == "garbled header":
        lines[0] = " tim e           i(vm)           v(vip)          "
    elif case == "garbled row":
        lines[2] = lines[2].replace("e-08", "e-O8", 1)
    elif case == "short row":
        lines[2] = lines[2].rsplit(maxsplit=1)[0]
    elif case == "long row":
        lines[2] += " 1.00000000e+00 "
    elif case == "nan":
        lines[3] = lines[3].replace(" 6.10000000e-01", " nan", 1)
    elif case == "inf":
        lines[3] = lines[3].replace(" 6.10000000e-01", " inf", 1)
    elif case == "equal time":
        lines[3] = lines[3].replace(" 2.00000000e-06", " 1.00000000e-06", 1)
    elif case == "falling time":
        lines[4] = lines[4].replace(" 3.00000000e-06", " 5.00000000e-07", 1)
    elif case == "two rows":
        lines = lines[:3]
    elif case == "header only":
        lines = lines[:1]
    elif case == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("case", ["no header", "header without name", "header twice the name", "garbled header",
                                  "garbled row", "short row", "long row", "nan", "inf", "equal time",
                                  "falling time", "two rows", "header only", "empty"])
def test_bad_record_fails(tmp_path, case):
    text = bad_record(case)
    assert text != wrdata_text(GOOD_TIME, GOOD)
    path = write_record(tmp_path, text)
    with pytest.raises(CheckError):
        read_wrdata(path, ["i(vm)", "v(vip)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", ["i(vm)"])


# COMMAND
def command(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "rastermatch.checks.step", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, timeout=120)


def test_command_prints_the_figures(tmp_path):
    zeta = 0.5
    length = 40 / (zeta * NATURAL)
    time = uneven_times(STEP_TIME + length, largest=20e-9)
    current = stepped(time, lambda t: second_order(t, zeta), LOW, HIGH)
    path = write_record(tmp_path, wrdata_text(time, {"i(vm)": current, "v(vip)": np.full_like(time, 0.6)}))
    result = command(path, "--vector", "i(vm)", "--step-time", STEP_TIME)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["overshoot_pct", "settling_time"]
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert figures["overshoot_pct"] == pytest.approx(expected, abs=0.5)
    assert figures["settling_time"] == pytest.approx(
        reference_settling(lambda t: second_order(t, zeta), length), rel=0.02)


@pytest.mark.parametrize("vector", ["i(vm)", "i(vx)"])
def test_command_fails_with_exit_code_one(tmp_path, vector):
    # i(vm) is in a record that has not settled, i(vx) is in no record
    time = np.linspace(0, 16e-6, 161)
    path = write_record(tmp_path, wrdata_text(time, {"i(vm)": stepped(time, first_order, LOW, HIGH)}))
    result = command(path, "--vector", vector, "--step-time", STEP_TIME)

    assert result.returncode == 1
    assert result.stdout == ""
    assert "rastermatch.checks.step: error:" in result.stderr


def test_command_fails_on_a_missing_file(tmp_path):
    result = command(tmp_path / "absent.txt", "--vector", "i(vm)", "--step-time", STEP_TIME)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
