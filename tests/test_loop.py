import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from rastermatch.checks import CheckError
from rastermatch.checks.loop import double_injection, margins, read_complex

ROOT = Path(__file__).resolve().parents[1]
GRID = np.logspace(1, 9, 8 * 40 + 1)  # the core loop bench's ac dec 40 10 1e9


# LOOP GAINS

def poles_response(frequency, dc_gain, poles_hz):
    s = 2j * np.pi * frequency
    denominator = np.ones_like(s)
    for pole in poles_hz:
        denominator = denominator * (1 + s / (2 * np.pi * pole))
    return dc_gain / denominator


def two_pole_unity(dc_gain, p1, p2):
    """Unity-gain angular frequency and phase margin of A0 / ((1 + s/p1)(1 + s/p2))."""
    # |T|^2 = 1 is a quadratic in u = w^2
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - dc_gain ** 2
    u = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    w = math.sqrt(u)
    return w, 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))


def three_pole_gain_margin(dc_gain, p1, p2, p3):
    """Gain margin in dB of A0 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)).

    The denominator is real at w^2 = p1 p2 + p1 p3 + p2 p3, where its value is
    1 - w^2 (p1 + p2 + p3) / (p1 p2 p3), a negative number, so the phase is -180 there.
    """
    w2 = p1 * p2 + p1 * p3 + p2 * p3
    denominator = 1 - w2 * (p1 + p2 + p3) / (p1 * p2 * p3)
    assert denominator < 0
    return -20 * math.log10(dc_gain / abs(denominator)), math.sqrt(w2)


@pytest.mark.parametrize("dc_gain, p1, p2", [
    (1000.0, 100.0, 1e5),  # wide apart, margin near 90
    (1000.0, 100.0, 2e4),  # near 45
    (300.0, 1e3, 1e4),     # low margin
    (50.0, 1e4, 1e4),      # coincident poles
])
def test_two_pole_margins(dc_gain, p1, p2):
    w, phase_margin = two_pole_unity(dc_gain, 2 * np.pi * p1, 2 * np.pi * p2)
    figures = margins(GRID, poles_response(GRID, dc_gain, (p1, p2)))
    assert figures["unity_hz"] == pytest.approx(w / (2 * np.pi), rel=0.02)
    assert abs(figures["phase_margin"] - phase_margin) < 1.0
    lowest = abs(poles_response(GRID[:1], dc_gain, (p1, p2))[0])
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(lowest), abs=1e-9)
    assert figures["gain_margin_db"] == math.inf


def test_two_pole_margins_coarse_grid():
    grid = np.logspace(1, 9, 8 * 10 + 1)
    w, phase_margin = two_pole_unity(1000.0, 2 * np.pi * 100, 2 * np.pi * 2e4)
    figures = margins(grid, poles_response(grid, 1000.0, (100, 2e4)))
    assert figures["unity_hz"] == pytest.approx(w / (2 * np.pi), rel=0.02)
    assert abs(figures["phase_margin"] - phase_margin) < 1.0


@pytest.mark.parametrize("dc_gain, poles", [
    (30.0, (1e3, 1e4, 1e5)),
    (10.0, (1e3, 3e3, 1e4)),
    (200.0, (10.0, 1e5, 3e5)),
])
def test_three_pole_gain_margin(dc_gain, poles):
    gain_margin, _ = three_pole_gain_margin(dc_gain, *(2 * np.pi * p for p in poles))
    assert gain_margin > 0
    figures = margins(GRID, poles_response(GRID, dc_gain, poles))
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.1)


def test_three_pole_gain_margin_coarse_grid():
    grid = np.logspace(1, 9, 8 * 10 + 1)
    gain_margin, _ = three_pole_gain_margin(30.0, *(2 * np.pi * p for p in (1e3, 1e4, 1e5)))
    figures = margins(grid, poles_response(grid, 30.0, (1e3, 1e4, 1e5)))
    assert figures["gain_margin_db"] == pytest.approx(gain_margin, abs=0.3)


def test_never_below_unity_is_refused():
    with pytest.raises(CheckError, match="never falls below 1"):
        margins(GRID, poles_response(GRID, 1e8, (1e3, 1e12)))


def test_below_unity_at_lowest_frequency_is_refused():
    with pytest.raises(CheckError, match="lowest frequency"):
        margins(GRID, poles_response(GRID, 0.9, (1e3, 1e5)))
    with pytest.raises(CheckError, match="lowest frequency"):
        margins(GRID, poles_response(GRID, 1.0, (1e3, 1e5)))


def test_positive_feedback_is_refused():
    # a sign-flipped loop would otherwise read a phase margin near 205 deg
    with pytest.raises(CheckError, match="positively"):
        margins(GRID, -poles_response(GRID, 1000.0, (100, 2e4)))


def test_lagging_but_negative_feedback_passes():
    # phase -85 deg at the lowest frequency, from a pole far below the grid
    figures = margins(GRID, poles_response(GRID, 1e6, (0.9, 1e6)))
    assert figures["phase_margin"] == pytest.approx(90 - math.degrees(math.atan(figures["unity_hz"] / 1e6)),
                                                    abs=1.0)


def test_just_above_unity_at_lowest_frequency_passes():
    figures = margins(GRID, poles_response(GRID, 1.01, (1e3, 1e5)))
    assert figures["unity_hz"] > GRID[0]


def garbled_loops():
    gain = poles_response(GRID, 1000.0, (100, 2e4))
    nan_gain = gain.copy()
    nan_gain[100] = complex(math.nan, 0)
    nan_first = gain.copy()
    nan_first[0] = complex(math.nan, math.nan)
    inf_gain = gain.copy()
    inf_gain[5] = complex(math.inf, 0)
    backwards = GRID.copy()
    backwards[[50, 51]] = backwards[[51, 50]]
    repeated = GRID.copy()
    repeated[51] = repeated[50]
    nan_frequency = GRID.copy()
    nan_frequency[200] = math.nan
    return {
        "NaN in gain": (GRID, nan_gain),
        "NaN at the first gain": (GRID, nan_first),
        "inf in gain": (GRID, inf_gain),
        "frequency swapped": (backwards, gain),
        "frequency repeated": (repeated, gain),
        "frequency falling": (GRID[::-1], gain),
        "NaN in frequency": (nan_frequency, gain),
        "empty": (np.array([]), np.array([], dtype=complex)),
        "gain shorter": (GRID, gain[:-10]),
        "frequency shorter": (GRID[:-10], gain),
        "one point": (GRID[:1], gain[:1]),
    }


@pytest.mark.parametrize("name", list(garbled_loops()))
def test_garbled_loop_is_refused(name):
    frequency, gain = garbled_loops()[name]
    with pytest.raises(CheckError):
        margins(frequency, gain)


# DOUBLE INJECTION
# A single loop broken between x (fed by the forward path) and f (its input). The forward
# path is a voltage -A v(f) behind Zo into x, and f sees Zi to ground. The voltage source of
# the break holds v(f) - v(x), the current source pushes into x, and i_probe is the source's
# branch current from f to x. Then
#   voltage run: v(f) = 1 / (1 + A + Zo/Zi), v(x) = v(f) - 1, i_probe = -v(f)/Zi
#   current run: v(x) = v(f) = 1 / (1/Zi + (1 + A)/Zo), i_probe = -v(f)/Zi
# and the return ratio of the controlled source is T = A Zi / (Zi + Zo).

def single_loop(frequency, dc_gain, pole_hz, ri, ci, zo):
    s = 2j * np.pi * frequency
    a = dc_gain / (1 + s / (2 * np.pi * pole_hz))
    zi = ri / (1 + s * ri * ci)
    f_v = 1 / (1 + a + zo / zi)
    voltage_run = (f_v - 1, f_v, -f_v / zi)
    v_i = 1 / (1 / zi + (1 + a) / zo)
    current_run = (v_i, v_i, -v_i / zi)
    return voltage_run, current_run, a * zi / (zi + zo)


@pytest.mark.parametrize("dc_gain, pole_hz, ri, ci, zo", [
    (1000.0, 1e3, 1e6, 1e-12, 1e5),     # light loading
    (200.0, 1e4, 1e4, 10e-12, 1e5),     # source impedance ten times the input
    (50.0, 1e5, 1e5, 0.0, 1e5),         # equal impedances, no capacitance
    (2000.0, 30.0, 1e9, 50e-15, 2e6),   # gate-like input
])
def test_double_injection_finite_impedances(dc_gain, pole_hz, ri, ci, zo):
    voltage_run, current_run, true = single_loop(GRID, dc_gain, pole_hz, ri, ci, zo)
    loop = double_injection(GRID, voltage_run, current_run)
    assert np.max(np.abs(loop / true - 1)) < 1e-3


def test_double_injection_inductive_source():
    zo = 1e4 + 2j * np.pi * GRID * 1e-3
    voltage_run, current_run, true = single_loop(GRID, 500.0, 1e3, 1e5, 1e-12, zo)
    loop = double_injection(GRID, voltage_run, current_run)
    assert np.max(np.abs(loop / true - 1)) < 1e-3


def test_double_injection_ideal_source_at_break():
    # with Zo = 0 the current run moves nothing: v(x) = v(f) = 0, i_probe = 0, so 1/Ti = 0 and T = A
    s = 2j * np.pi * GRID
    a = 1000.0 / (1 + s / (2 * np.pi * 1e3))
    zi = 1e5 / (1 + s * 1e5 * 1e-12)
    f_v = 1 / (1 + a)
    voltage_run = (f_v - 1, f_v, -f_v / zi)
    zeros = np.zeros_like(s)
    current_run = (zeros, zeros, zeros)
    loop = double_injection(GRID, voltage_run, current_run)
    assert np.max(np.abs(loop / a - 1)) < 1e-3
    assert np.all(np.isfinite(loop))


def test_double_injection_feeds_margins():
    # Zi = Zo halves the forward gain, so T = 500 / (1 + s/p), unity at p sqrt(500^2 - 1)
    voltage_run, current_run, _ = single_loop(GRID, 1000.0, 1e3, 1e6, 0.0, 1e6)
    figures = margins(GRID, double_injection(GRID, voltage_run, current_run))
    unity = 1e3 * math.sqrt(500.0 ** 2 - 1)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(500.0), abs=0.01)
    assert figures["unity_hz"] == pytest.approx(unity, rel=0.02)
    assert figures["phase_margin"] == pytest.approx(180 - math.degrees(math.atan(unity / 1e3)), abs=1.0)


# LOOP FILES
@pytest.mark.parametrize("text, reason", [
    ("frequency a b c d e f\n1 1 0 1 0 1 0\n2 nan 0 1 0 1 0\n", "finite"),
    ("frequency a b c d e f\n1 1 0 1 0 one 0\n", "could not convert|one"),
    ("frequency a b c d e f\n", "no rows"),
    ("frequency a b c d e f\n1 1 0 1 0 1\n", "columns|wrong number"),
])
def test_read_complex_refuses_a_garbled_loop_file(tmp_path, text, reason):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(CheckError, match=reason):
        read_complex(path, 3)


def test_read_complex_reads_a_good_loop_file(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency a b c d e f\n10 1 2 3 4 5 6\n100 7 8 9 10 11 12\n")
    frequency, values = read_complex(path, 3)
    assert list(frequency) == [10, 100]
    assert values[1][1] == 9 + 10j


# CORE LOOP BENCH
def test_core_loop_bench_names_the_point_of_a_failed_loop(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("core_bench_for_loop", ROOT / "benches" / "core" / "run.py")
    core = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = core
    spec.loader.exec_module(core)

    # every ngspice run is left out, and the test writes the loop records below
    point = core.Point("loop", "tt", 27, "no load")
    monkeypatch.setattr(core, "run_ngspice", lambda *arguments: "")
    monkeypatch.setattr(core, "write_deck", lambda *arguments, **keywords: tmp_path / "deck.cir")
    monkeypatch.setattr(core, "read_raw_end", lambda path: {"vsp": 0.9})
    monkeypatch.setattr(core, "check_state", lambda *arguments: None)
    (tmp_path / f"{point.tag}_op.txt").write_text("v(vsp) = 0.9\n")
    (tmp_path / f"{point.tag}_n1.txt").write_text("@m.xcore.xn1_1[id] = 3e-8\n")
    with pytest.raises(core.BenchError, match=r"^tt 27 C \(no load\): ngspice output .*_ora_v.txt is missing"):
        core.loop_bench(point, tmp_path, core.read_core(), loops=("ORA",))

    rows = "".join(f"{f:g} 1e6 0 1 0 0 0\n" for f in GRID)
    for kind in ("v", "i"):
        (tmp_path / f"{point.tag}_ora_{kind}.txt").write_text("frequency a a b b c c\n" + rows)
    with pytest.raises(core.BenchError, match=r"^tt 27 C \(no load\): the loop"):
        core.loop_bench(point, tmp_path, core.read_core(), loops=("ORA",))
