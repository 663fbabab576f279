import math
import runpy
import sys
from pathlib import Path

import numpy as np
import pytest

from rastermatch.checks import CheckError
from rastermatch.checks.fft import main, measure_spectrum, read_wrdata, thd_percent

ROOT = Path(__file__).resolve().parents[1]
NGSPICE_RECORD = ROOT / "tests" / "fixtures" / "ngspice_sine_wrdata.txt"
FREQUENCY = 1000.0  # Hz
PERIOD = 1 / FREQUENCY
SETTLE = 2
PERIODS = 4
SEED = 20240


# SYNTHETIC RECORDS
def uneven_times(periods=SETTLE + PERIODS, points_per_period=400, seed=SEED):
    """Time points from 0 to exactly `periods` periods with steps that vary as ngspice's do.

    ngspice starts with a run of doubling steps from a tiny first one, then takes steps that
    wander below its largest. The steps are drawn from a fixed seed and scaled to end on the span.
    """
    rng = np.random.default_rng(seed)
    largest = PERIOD / points_per_period
    opening = largest * 1e-3 * 2.0 ** np.arange(10)
    wandering = largest * rng.uniform(0.3, 1.0, int(periods * points_per_period * 1.5))
    steps = np.concatenate([opening, wandering])
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[: int(np.searchsorted(time, periods * PERIOD)) + 1]
    time *= periods * PERIOD / time[-1]
    time[-1] = periods * PERIOD
    return time


def tone(time, harmonics=(), amplitude=1.0, offset=0.0):
    """Sine at FREQUENCY plus harmonics given as (order, fraction of the fundamental), added in that order."""
    phase = 2 * np.pi * FREQUENCY * np.asarray(time)
    signal = offset + amplitude * np.sin(phase)
    for order, fraction in harmonics:
        signal = signal + fraction * amplitude * np.sin(order * phase + 0.3 * order)
    return signal


def wrdata_text(time, *vectors):
    # ngspice prints every number as "% .8e" followed by a space, the time again for each vector
    lines = []
    for index, moment in enumerate(time):
        lines.append("".join(f"{moment: .8e} {vector[index]: .8e} " for vector in vectors))
    return "\n".join(lines) + "\n"


def write_record(tmp_path, time, *vectors, name="record.txt"):
    path = tmp_path / name
    path.write_text(wrdata_text(time, *vectors))
    return path


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def thd_of(capsys, path, *options):
    code, out, err = run(capsys, path, "--frequency", FREQUENCY, "--periods", PERIODS, "--settle", SETTLE, *options)
    assert code == 0, err
    return figures(out)["thd_pct"]


# NGSPICE FORMAT
def test_parser_reads_the_ngspice_record():
    time, first = read_wrdata(NGSPICE_RECORD)
    same_time, second = read_wrdata(NGSPICE_RECORD, column=2)
    assert len(time) == 8
    assert time[1] == pytest.approx(2e-7) and time[-1] == pytest.approx(1.28e-5)
    assert np.array_equal(time, same_time)
    assert first == pytest.approx(np.sin(2 * np.pi * FREQUENCY * time), abs=1e-8)
    assert second == pytest.approx(first / 2, abs=1e-8)


def test_synthetic_records_are_written_as_ngspice_writes_them():
    text = NGSPICE_RECORD.read_text()
    time, first = read_wrdata(NGSPICE_RECORD)
    _, second = read_wrdata(NGSPICE_RECORD, column=2)
    assert wrdata_text(time, first, second) == text


# DISTORTION FIGURES
def test_one_percent_third_harmonic(tmp_path, capsys):
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time, [(3, 0.01)]))
    assert 0.98 <= thd_of(capsys, path) <= 1.02


def test_second_and_fifth_add_as_root_sum_square(tmp_path, capsys):
    # 0.5 % and 0.5 % give sqrt(0.25 + 0.25) = sqrt(0.5) = 0.7071 %
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time, [(2, 0.005), (5, 0.005)]))
    expected = math.sqrt(0.5)
    assert expected * 0.98 <= thd_of(capsys, path) <= expected * 1.02


def test_pure_sine_reads_nearly_zero(tmp_path, capsys):
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time))
    assert thd_of(capsys, path) < 1e-4


def test_tenth_harmonic_is_left_out(tmp_path, capsys):
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time, [(4, 0.003), (10, 0.02)]))
    assert thd_of(capsys, path) == pytest.approx(0.3, rel=0.02)
    assert thd_of(capsys, path, "--harmonics", "2-10") == pytest.approx(math.hypot(0.3, 2.0), rel=0.02)


@pytest.mark.parametrize("harmonics", [[(2, 0.003), (7, 0.006), (10, 0.02)],
                                       [(10, 0.02), (7, 0.006), (2, 0.003)]], ids=["rising", "falling"])
def test_harmonic_selection_ignores_the_order_of_addition(tmp_path, capsys, harmonics):
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time, harmonics))
    assert thd_of(capsys, path) == pytest.approx(math.hypot(0.3, 0.6), rel=0.02)
    spectrum = measure_spectrum(*read_wrdata(path), FREQUENCY, PERIODS, SETTLE, highest=10)
    assert thd_percent(spectrum, [9, 8, 7, 6, 5, 4, 3, 2]) == thd_percent(spectrum, range(2, 10))


def test_window_is_the_last_whole_periods(tmp_path, capsys):
    # the first three periods carry a 20 % second harmonic that the window must leave out
    time = uneven_times(periods=9)
    signal = tone(time, [(3, 0.01)])
    signal[time < 3 * PERIOD] += 0.2 * np.sin(4 * np.pi * FREQUENCY * time[time < 3 * PERIOD])
    path = write_record(tmp_path, time, signal)
    assert 0.98 <= thd_of(capsys, path) <= 1.02


# PYTHON INTERFACE
def test_amplitudes_of_the_second_vector(tmp_path):
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time, [(3, 0.01)]), tone(time, [(2, 0.04)], amplitude=0.5, offset=0.2))
    spectrum = measure_spectrum(*read_wrdata(path, column=2), FREQUENCY, PERIODS, SETTLE)
    assert spectrum.fundamental == pytest.approx(0.5, rel=1e-5)
    assert spectrum.amplitude(2) == pytest.approx(0.02, rel=1e-3)
    assert spectrum.amplitude(3) < 1e-8
    assert spectrum.offset == pytest.approx(0.2, abs=1e-7)
    assert len(spectrum.amplitudes) == 9
    with pytest.raises(CheckError, match="harmonic 10"):
        spectrum.amplitude(10)


def test_amplitude_option_prints_the_fundamental(tmp_path, capsys):
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time, [(3, 0.01)], amplitude=1e-6))
    code, out, err = run(capsys, path, "--frequency", FREQUENCY, "--periods", PERIODS,
                         "--name", "thd_out", "--amplitude", "fundamental_a")
    assert code == 0, err
    result = figures(out)
    assert list(result) == ["thd_out", "fundamental_a"]
    assert result["fundamental_a"] == pytest.approx(1e-6, rel=1e-4)


@pytest.mark.parametrize("amplitude, accepted", [(2e-8, True), (0.5e-8, False)])
def test_fundamental_just_either_side_of_the_floor(amplitude, accepted):
    # the floor is 1e-8 of the largest magnitude, here the offset of 1
    time = uneven_times()
    spectrum = measure_spectrum(time, tone(time, amplitude=amplitude, offset=1.0), FREQUENCY, PERIODS, SETTLE)
    assert spectrum.fundamental == pytest.approx(amplitude, rel=1e-3)
    if accepted:
        assert thd_percent(spectrum) < 0.1
    else:
        with pytest.raises(CheckError, match="numerical floor"):
            thd_percent(spectrum)


@pytest.mark.parametrize("change, reason", [
    (lambda time, value: (time, value, 1000.0, 4.5, 2), "periods a whole number"),
    (lambda time, value: (time, value, 0.0, 4, 2), "frequency must be positive"),
    (lambda time, value: (time, value[:-1], 1000.0, 4, 2), "equal length"),
    (lambda time, value: (time[::-1], value, 1000.0, 4, 2), "time does not increase"),
    (lambda time, value: (time, np.where(time > 3e-3, np.nan, value), 1000.0, 4, 2), "not finite"),
], ids=["fractional_periods", "zero_frequency", "unequal_lengths", "falling_time", "nan"])
def test_bad_arrays_are_refused(change, reason):
    time = uneven_times()
    with pytest.raises(CheckError, match=reason):
        measure_spectrum(*change(time, tone(time)))


# WHOLE PERIODS
@pytest.mark.parametrize("shift, accepted", [(0.005, True), (0.02, False), (-0.005, True), (-0.02, False)])
def test_record_end_just_either_side_of_whole_periods(shift, accepted):
    # the tolerance is 1 % of the median time step
    time = uneven_times()
    time[-1] += shift * np.median(np.diff(time))
    signal = tone(time, [(3, 0.01)])
    if accepted:
        spectrum = measure_spectrum(time, signal, FREQUENCY, PERIODS, SETTLE)
        assert 0.98 <= thd_percent(spectrum) <= 1.02
    else:
        with pytest.raises(CheckError, match="not a whole number"):
            measure_spectrum(time, signal, FREQUENCY, PERIODS, SETTLE)


def test_wrong_frequency_is_refused(tmp_path, capsys):
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time))
    code, out, err = run(capsys, path, "--frequency", 1100, "--periods", PERIODS, "--settle", SETTLE)
    assert code == 1 and out == ""
    assert "not a whole number" in err


@pytest.mark.parametrize("periods, accepted", [(6, True), (5, False)])
def test_record_just_long_enough_for_settle_and_window(periods, accepted):
    time = uneven_times(periods=periods)
    if accepted:
        measure_spectrum(time, tone(time), FREQUENCY, PERIODS, SETTLE)
    else:
        with pytest.raises(CheckError, match="need 6"):
            measure_spectrum(time, tone(time), FREQUENCY, PERIODS, SETTLE)


@pytest.mark.parametrize("steps_per_period, accepted", [(38, True), (34, False)])
def test_time_step_just_either_side_of_the_coarsest(steps_per_period, accepted):
    # harmonic 9 needs a step of at most a 36th of the period
    time = np.linspace(0, (SETTLE + PERIODS) * PERIOD, (SETTLE + PERIODS) * steps_per_period + 1)
    if accepted:
        spectrum = measure_spectrum(time, tone(time, [(3, 0.01)]), FREQUENCY, PERIODS, SETTLE)
        assert 0.98 <= thd_percent(spectrum) <= 1.02
    else:
        with pytest.raises(CheckError, match="too coarse"):
            measure_spectrum(time, tone(time), FREQUENCY, PERIODS, SETTLE)


# BAD INPUT
def good_text(periods=SETTLE + PERIODS):
    time = uneven_times(periods=periods)
    return wrdata_text(time, tone(time, [(3, 0.01)]))


def replace_line(index, text):
    def change(lines):
        lines[index] = text
        return lines
    return change


def swap_times(lines):
    lines[40], lines[41] = lines[41], lines[40]
    return lines


def repeat_time(lines):
    time = lines[40].split()[0]
    lines[41] = f" {time}  {lines[41].split()[1]} "
    return lines


BAD_RECORDS = {
    "empty": (lambda lines: [], "holds no data"),
    "blank": (lambda lines: ["", "   "], "holds no data"),
    "header": (lambda lines: [" time            v(out)          "] + lines, ":1: unparsed line"),
    "text": (replace_line(100, " 1.00000000e-04  Error: timestep too small "), ":101: unparsed line"),
    "odd_columns": (lambda lines: [line + " 1.00000000e+00" for line in lines], ":1: 3 columns"),
    "short_line": (replace_line(100, " 1.00000000e-04 "), ":101: 1 column where"),
    "long_line": (replace_line(100, " 1.00000000e-04  1.0  1.00000000e-04  1.0 "), ":101: 4 columns where"),
    "nan": (replace_line(100, " 1.00000000e-04  nan "), ":101: value that is not finite"),
    "inf": (replace_line(100, " 1.00000000e-04  inf "), ":101: value that is not finite"),
    "negative_inf": (replace_line(100, " 1.00000000e-04 -inf "), ":101: value that is not finite"),
    "time_decreases": (swap_times, ":42: time does not increase"),
    "time_repeats": (repeat_time, ":42: time does not increase"),
    "short_record": (lambda lines: good_text(periods=5).splitlines(), "settle 2 and window 4 need 6"),
    "half_period": (lambda lines: good_text(periods=6.5).splitlines(), "not a whole number"),
    "zero_signal": (lambda lines: [f" {line.split()[0]}  0.00000000e+00 " for line in lines], "numerical floor"),
}


@pytest.mark.parametrize("case", sorted(BAD_RECORDS))
def test_bad_record_fails_without_a_figure(tmp_path, capsys, case):
    change, reason = BAD_RECORDS[case]
    path = tmp_path / "record.txt"
    path.write_text("\n".join(change(good_text().splitlines())) + "\n")
    code, out, err = run(capsys, path, "--frequency", FREQUENCY, "--periods", PERIODS, "--settle", SETTLE)
    assert code == 1
    assert out == ""
    assert err.startswith("rastermatch.checks.fft: error: ")
    assert reason in err


def test_second_harmonic_alone_has_no_fundamental(tmp_path, capsys):
    time = uneven_times()
    path = write_record(tmp_path, time, np.sin(4 * np.pi * FREQUENCY * time))
    code, out, err = run(capsys, path, "--frequency", FREQUENCY, "--periods", PERIODS, "--settle", SETTLE)
    assert code == 1 and out == ""
    assert "numerical floor" in err


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "absent.txt", "--frequency", FREQUENCY, "--periods", PERIODS)
    assert code == 1 and out == ""
    assert "cannot read" in err


def test_column_beyond_the_record_fails(tmp_path, capsys):
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time))
    code, out, err = run(capsys, path, "--frequency", FREQUENCY, "--periods", PERIODS, "--column", 2)
    assert code == 1 and out == ""
    assert "column 2" in err


@pytest.mark.parametrize("options", [
    [],
    ["--frequency", "0", "--periods", "4"],
    ["--frequency", "1000", "--periods", "0"],
    ["--frequency", "1000", "--periods", "4", "--settle", "-1"],
    ["--frequency", "1000", "--periods", "4", "--harmonics", "9-2"],
    ["--frequency", "1000", "--periods", "4", "--harmonics", "1-9"],
    ["--frequency", "1000", "--periods", "4", "--column", "0"],
    ["--frequency", "1000", "--periods", "4", "--name", "thd pct"],
    ["--frequency", "1000", "--periods", "4", "--amplitude", "thd_pct"],
], ids=["no_options", "zero_frequency", "zero_periods", "negative_settle", "falling_harmonics",
        "first_harmonic", "zero_column", "spaced_name", "same_name"])
def test_bad_option_is_refused(tmp_path, capsys, options):
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time))
    with pytest.raises(SystemExit) as raised:
        main([str(path), *options])
    assert raised.value.code == 2
    assert capsys.readouterr().out == ""


# MODULE COMMAND
def test_module_command_prints_the_figure(tmp_path, capsys, monkeypatch):
    # runpy in this process stands in for "python -m", which would pay the scipy import again
    time = uneven_times()
    path = write_record(tmp_path, time, tone(time, [(3, 0.01)]))
    monkeypatch.setattr(sys, "argv", ["fft", str(path), "--frequency", "1000", "--periods", "4"])
    monkeypatch.delitem(sys.modules, "rastermatch.checks.fft")
    with pytest.raises(SystemExit) as raised:
        runpy.run_module("rastermatch.checks.fft", run_name="__main__")
    out, err = capsys.readouterr()
    assert raised.value.code == 0, err
    name, value = out.strip().split(" = ")
    assert name == "thd_pct" and 0.98 <= float(value) <= 1.02


def test_module_command_fails_on_a_missing_file(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["fft", str(tmp_path / "absent.txt"), "--frequency", "1000", "--periods", "4"])
    monkeypatch.delitem(sys.modules, "rastermatch.checks.fft")
    with pytest.raises(SystemExit) as raised:
        runpy.run_module("rastermatch.checks.fft", run_name="__main__")
    out, err = capsys.readouterr()
    assert raised.value.code == 1 and out == ""
    assert "cannot read" in err
