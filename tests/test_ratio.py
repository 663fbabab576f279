import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rastermatch.checks import CheckError
from rastermatch.checks.ratio import RELATIVE_RESOLUTION, main, ratio_error_pct, read_record, worst_copy_error
from rastermatch.kit import model_library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ratio"
BENCH_DECK = ROOT / "benches" / "mirror" / "ratio.cir"
RATIO = 4
LOW = 10e-9  # A, range of the cell bench's sweep
HIGH = 1e-6
NGSPICE_TIMEOUT = 120  # s


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    return code, out, err


def figure(out):
    name, value = out.strip().split(" = ")
    assert name == "ratio_error_pct"
    return float(value)


# COPY ERROR
@pytest.mark.parametrize("output, expected", [(4.04e-7, 1.0), (3.96e-7, 1.0), (4e-7, 0.0), (3.9e-7, 2.5), (0.0, 100.0)])
def test_copy_error_is_a_magnitude(output, expected):
    assert ratio_error_pct(1e-7, output, RATIO) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("input_current, output_current, ratio", [
    (0.0, 4e-7, RATIO),
    (-1e-7, -4e-7, RATIO),
    (1e-7, 4e-7, 0),
    (1e-7, 4e-7, -4),
    (math.nan, 4e-7, RATIO),
    (1e-7, math.nan, RATIO),
    (1e-7, 4e-7, math.nan),
    (math.inf, 4e-7, RATIO),
    (None, 4e-7, RATIO),
    (1e-7, None, RATIO),
    (1e-7, 4e-7, None),
    ("1e-7", "4e-7x", RATIO),
])
def test_copy_error_refuses(input_current, output_current, ratio):
    with pytest.raises(CheckError):
        ratio_error_pct(input_current, output_current, ratio)


# WORST OVER A SWEEP
def sweep(errors, start=1e-9, stop=1e-6, points=31):
    """Logarithmic sweep with output RATIO x input x (1 + error / 100), errors given as {index: %}."""
    inputs = np.geomspace(start, stop, points)
    outputs = RATIO * inputs
    for index, error in errors.items():
        outputs[index] *= 1 + error / 100
    return inputs, outputs


@pytest.mark.parametrize("errors", [(3.0, 2.0), (2.0, 3.0), (-3.0, 2.0), (2.0, -3.0)],
                         ids=["larger first", "larger second", "negative first", "negative second"])
def test_worst_of_two_errors_is_picked(errors):
    # 50 % at 2 nA lies below the range and must be passed over
    inputs, outputs = sweep({3: 50.0, 15: errors[0], 25: errors[1]})
    worst = worst_copy_error(inputs, outputs, RATIO, LOW, HIGH)
    larger = int(np.argmax(np.abs(errors)))
    assert worst.error_pct == pytest.approx(abs(errors[larger]), rel=1e-9)
    assert worst.input_current == inputs[[15, 25][larger]]


@pytest.mark.parametrize("index", [10, 30], ids=["at low", "at high"])
def test_range_ends_are_inside(index):
    inputs, outputs = sweep({9: 40.0, 12: 1.0, index: 2.0})
    assert inputs[index] == pytest.approx([LOW, HIGH][index == 30], rel=1e-12)
    worst = worst_copy_error(inputs, outputs, RATIO, LOW, HIGH)
    assert worst.error_pct == pytest.approx(2.0, rel=1e-9)
    assert worst.input_current == inputs[index]


def test_point_above_the_range_is_passed_over():
    inputs, outputs = sweep({18: 1.5, 31: 30.0}, stop=2e-6, points=34)
    assert inputs[31] > HIGH * 1.1
    worst = worst_copy_error(inputs, outputs, RATIO, LOW, HIGH)
    assert worst.error_pct == pytest.approx(1.5, rel=1e-9)


def test_falling_sweep_reads_as_the_rising_one():
    inputs, outputs = sweep({15: 3.0, 25: -2.0})
    rising = worst_copy_error(inputs, outputs, RATIO, LOW, HIGH)
    falling = worst_copy_error(inputs[::-1], outputs[::-1], RATIO, LOW, HIGH)
    assert falling == rising


@pytest.mark.parametrize("end, shortfall, reaches", [
    ("high", 2 * RELATIVE_RESOLUTION, False),
    ("high", 0.5 * RELATIVE_RESOLUTION, True),
    ("low", 2 * RELATIVE_RESOLUTION, False),
    ("low", 0.5 * RELATIVE_RESOLUTION, True),
])
def test_sweep_just_short_of_an_end(end, shortfall, reaches):
    if end == "high":
        inputs, outputs = sweep({}, start=LOW, stop=HIGH * (1 - shortfall))
    else:
        inputs, outputs = sweep({}, start=LOW * (1 + shortfall), stop=HIGH)
    if reaches:
        assert worst_copy_error(inputs, outputs, RATIO, LOW, HIGH).error_pct == pytest.approx(0, abs=1e-9)
    else:
        with pytest.raises(CheckError, match="does not cover"):
            worst_copy_error(inputs, outputs, RATIO, LOW, HIGH)


def refused_sweep(case):
    inputs, outputs = sweep({})
    low, high, ratio = LOW, HIGH, RATIO
    if case == "empty range":
        low, high = HIGH, LOW
    elif case == "single point range":
        high = LOW
    elif case == "range from zero":
        low = 0.0
    elif case == "short of low":
        inputs, outputs = sweep({}, start=20e-9)
    elif case == "short of high":
        inputs, outputs = sweep({}, stop=0.9e-6)
    elif case == "nan input":
        inputs[12] = math.nan
    elif case == "nan output":
        outputs[20] = math.nan
    elif case == "unequal lengths":
        outputs = outputs[:-1]
    elif case == "not monotonic":
        inputs[[14, 15]] = inputs[[15, 14]]
    elif case == "repeated input":
        inputs[15] = inputs[14]
    elif case == "empty sweep":
        inputs, outputs = np.array([]), np.array([])
    elif case == "no point in range":
        inputs, outputs = np.array([1e-9, 2e-6]), np.array([4e-9, 8e-6])
    elif case == "zero ratio":
        ratio = 0
    elif case == "negative ratio":
        ratio = -RATIO
    elif case == "nan ratio":
        ratio = math.nan
    elif case == "missing ratio":
        ratio = None
    return inputs, outputs, ratio, low, high


@pytest.mark.parametrize("case", ["empty range", "single point range", "range from zero", "short of low",
                                  "short of high", "nan input", "nan output", "unequal lengths", "not monotonic",
                                  "repeated input", "empty sweep", "no point in range", "zero ratio",
                                  "negative ratio", "nan ratio", "missing ratio"])
def test_worst_copy_error_refuses(case):
    with pytest.raises(CheckError):
        worst_copy_error(*refused_sweep(case))


# WRDATA RECORD
def test_operating_point_record_is_read_by_name():
    record = read_record(CASES / "inside_limit.txt", ["output_current", "input_current"])
    assert sorted(record) == ["input_current", "output_current"]
    assert record["input_current"].tolist() == [1e-7]
    assert record["output_current"].tolist() == [4.0396e-7]


def test_scale_column_is_not_a_vector():
    with pytest.raises(CheckError, match="'din' is not in the header"):
        read_record(CASES / "inside_limit.txt", ["din"])


# COMMAND
def test_just_past_the_limit_reads_above_it(capsys):
    code, out, err = run(capsys, "--ratio", RATIO, CASES / "above_limit_high.txt")
    assert code == 0, err
    assert figure(out) == pytest.approx(1.01, abs=1e-6)
    assert figure(out) > 1.0


def test_output_below_its_share_reads_as_a_positive_magnitude(capsys):
    code, out, err = run(capsys, "--ratio", RATIO, CASES / "above_limit_low.txt")
    assert code == 0, err
    assert figure(out) == pytest.approx(1.01, abs=1e-6)
    assert figure(out) > 1.0


def test_just_inside_the_limit_reads_below_it(capsys):
    code, out, err = run(capsys, "--ratio", RATIO, CASES / "inside_limit.txt")
    assert code == 0, err
    assert figure(out) == pytest.approx(0.99, abs=1e-6)
    assert figure(out) < 1.0


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "cannot read"),
    ("empty.txt", "holds no data"),
    ("garbled.txt", "unparsed line"),
    ("nan.txt", "not finite"),
    ("missing_column.txt", "'output_current' is not in the header"),
    ("short_row.txt", "2 columns where the header has 3"),
    ("no_header.txt", "not a wr_vecnames header"),
    ("header_only.txt", "no data"),
    ("two_rows.txt", "2 rows, an operating point has one"),
])
def test_bad_record_fails_and_prints_no_figure(capsys, name, message):
    assert (CASES / name).exists() == (name != "absent.txt")
    code, out, err = run(capsys, "--ratio", RATIO, CASES / name)
    assert code != 0
    assert out == ""
    assert message in err


@pytest.mark.parametrize("arguments", [["--ratio", "0"], ["--ratio", "-4"], ["--ratio", "nan"], ["--ratio", "four"],
                                       [], ["--ratio", RATIO, "--input", "input_current", "--output", "input_current"]])
def test_bad_arguments_fail_and_print_no_figure(capsys, arguments):
    with pytest.raises(SystemExit) as stop:
        main([str(argument) for argument in arguments] + [str(CASES / "inside_limit.txt")])
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""


# HAND CALCULATION
def mirror_subcircuit(input_fingers, output_fingers):
    lines = [".subckt mirror din dout g s vss"]
    lines += [f"XMI{k} din g s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1" for k in range(input_fingers)]
    lines += [f"XMO{k} dout g s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1" for k in range(output_fingers)]
    return "\n".join(lines + [".ends"]) + "\n"


def test_ratio_figure_of_a_real_mirror_matches_the_hand_calculation(tmp_path):
    """2 input and 8 output unit fingers judged against a declared ratio of 5: |8 / (5 x 2) - 1| = 20 %.

    The deck is the bench's own, with the kit's models and this mirror put after its title line, so
    a factor of 2 or a swapped input and output in either the bench or the command shows here.
    """
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    library = model_library(AssertionError)
    (tmp_path / "mirror.spice").write_text(mirror_subcircuit(2, 8))
    title, *body = BENCH_DECK.read_text().splitlines()
    (tmp_path / "ratio.cir").write_text("\n".join([title, f".lib {library} tt", ".include mirror.spice", *body]) + "\n")
    shutil.copyfile(library.parent / "spinit", tmp_path / ".spiceinit")

    simulation = subprocess.run(["ngspice", "-b", "ratio.cir"], cwd=tmp_path, capture_output=True, text=True,
                                env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=NGSPICE_TIMEOUT)
    log = simulation.stdout + simulation.stderr
    assert simulation.returncode == 0, log
    assert not [line for line in log.splitlines() if line.lower().startswith("error")], log

    record = read_record(tmp_path / "ratio.txt", ["input_current", "output_current"])
    assert record["input_current"].tolist() == pytest.approx([100e-9], rel=1e-6)

    measured = subprocess.run([sys.executable, "-m", "rastermatch.checks.ratio", "--ratio", "5", "ratio.txt"],
                              cwd=tmp_path, capture_output=True, text=True, timeout=NGSPICE_TIMEOUT,
                              env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert measured.returncode == 0, measured.stderr
    assert figure(measured.stdout) == pytest.approx(20.0, abs=0.5)
