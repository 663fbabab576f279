import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from rastermatch.sizing import characterise as c
from rastermatch.sizing.characterise import CharacterisationError, Point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
FAKE_NGSPICE = CASES / "fake_ngspice.py"
REFERENCE_DECK = CASES / "reference_nfet_l1_tt_27.spice"
REFERENCE_POINT = Point("nfet_01v8_lvt", 1.0, "tt", 27)
REFERENCE_TOLERANCE = 0.02
RUN_TIMEOUT = 120  # s


# SYNTHETIC DEVICE
def ekv_current(point, drive, source, drain, n=1.3, ispec=500e-9, vt=0.4, clm=0.3, floor=1e-15):
    """EKV drain current of the finger in A, all voltages as magnitudes from the body rail."""
    ut = c.thermal_voltage(point.temperature)
    pinch = (np.asarray(drive) - vt) / n

    def branch(terminal):
        return np.log1p(np.exp((pinch - terminal) / (2 * ut))) ** 2

    channel = ispec * point.squares * (branch(source) - branch(drain)) * (1 + clm * (drain - source))
    return channel + floor


# the channel-length factor at |Vds| = 0.6 V raises the specific current that the gm/Id method sees
SYNTHETIC_ISPEC = 500 * (1 + 0.3 * 0.6)  # nA per square


def ekv_tables(point, **device):
    """The three wrdata tables of one point as ngspice would write them for the synthetic device."""
    sign, rail = c.DEVICES[point.device]
    drives = c.GATE_FIRST + c.GATE_STEP * np.arange(round((c.GATE_LAST - c.GATE_FIRST) / c.GATE_STEP) + 1)

    def rows(drive, source_offset, drain):
        current = ekv_current(point, drive, sign * source_offset, drain, **device)
        gate = rail + sign * drive
        return np.column_stack([gate, gate, np.full_like(gate, rail + source_offset),
                                np.full_like(gate, rail + sign * drain), -sign * current])

    gate = np.vstack([rows(drives, offset, c.DRAIN_VOLTAGE) for offset in (-c.SOURCE_STEP, 0, c.SOURCE_STEP)])
    drain = np.vstack([rows(drives, 0, c.DRAIN_VOLTAGE + step) for step in (-c.DRAIN_STEP, c.DRAIN_STEP)])
    off = np.vstack([rows(np.zeros(1), 0, volts) for volts in c.OFF_DRAINS])
    off[:, 0] = off[:, 3]
    return {"gate": gate, "drain": drain, "off": off}


def write_tables(point, folder, tables):
    folder.mkdir(parents=True, exist_ok=True)
    for name, table in tables.items():
        np.savetxt(c.output_path(point, folder, name), table, fmt="% .8e",
                   header=" ".join(f"{column:<15}" for column in c.COLUMNS), comments=" ")


def drive_at(point, nanoamps_per_square, **device):
    wanted = nanoamps_per_square * 1e-9 * point.squares
    return brentq(lambda drive: ekv_current(point, drive, 0.0, c.DRAIN_VOLTAGE, **device) - wanted, -0.5, 1.2,
                  xtol=1e-12)


# TABLES
def test_good_table_is_read():
    table = c.read_table(CASES / "good_gate.txt")
    assert table.shape == (3, 5)
    assert table[0, 1] == pytest.approx(0.34)
    assert table[1, 2] == pytest.approx(-0.005)
    assert table[2, 4] == pytest.approx(-4.821e-8)


@pytest.mark.parametrize("case, message", [
    ("garbled_text.txt", "has 4 columns"),
    ("garbled_columns.txt", "has 4 columns, not 5"),
    ("garbled_nan.txt", "not a number"),
    ("garbled_header.txt", "not the header"),
    ("garbled_empty.txt", "no rows"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(CharacterisationError, match=message):
        c.read_table(CASES / case)


def test_unparsed_line_fails(tmp_path):
    path = tmp_path / "gate.txt"
    text = (CASES / "good_gate.txt").read_text().splitlines()
    text[2] = " 3.41000000e-01  3.41000000e-01 -5.00000000e-03  6.00000000e-01 Error:"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(CharacterisationError, match="line 3 cannot be read"):
        c.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="is missing"):
        c.read_table(tmp_path / "gate.txt")


# DRIVER OPTIONS
@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt", "xs"], "unknown corner 'xs'"),
    (["--kit", "nokit"], "unknown kit 'nokit'"),
    (["--corners", "fs"], "must include tt"),
    (["--jobs", str(c.MAX_JOBS + 1)], f"jobs={c.MAX_JOBS + 1}"),
    (["--jobs", "0"], "jobs=0"),
])
def test_bad_option_writes_nothing(tmp_path, capsys, arguments, message):
    out = tmp_path / "devices.toml"
    out.write_text("earlier\n")
    assert c.main(["--out", str(out), "--runs", str(tmp_path / "runs"), *arguments]) == 1
    assert message in capsys.readouterr().err
    assert out.read_text() == "earlier\n"
    assert not (tmp_path / "runs").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(c, "NGSPICE", ("no-such-ngspice",))
    with pytest.raises(CharacterisationError, match="no-such-ngspice is not on PATH"):
        c.characterise(corners=["tt"], runs=tmp_path)


# NGSPICE RUN
@pytest.mark.parametrize("mode, message", [
    ("error", "ngspice reported .*Error: no such vector zz"),
    ("status", "ngspice exited with status 1"),
])
def test_ngspice_failure_fails(tmp_path, monkeypatch, mode, message):
    monkeypatch.setattr(c, "NGSPICE", (sys.executable, str(FAKE_NGSPICE), mode))
    with pytest.raises(CharacterisationError, match=message):
        c.run_point(REFERENCE_POINT, tmp_path, "sky130.lib.spice")


def test_missing_ngspice_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(c, "NGSPICE", (sys.executable, str(FAKE_NGSPICE), "partial"))
    c.run_point(REFERENCE_POINT, tmp_path, "sky130.lib.spice")
    with pytest.raises(CharacterisationError, match=r"_drain\.txt is missing"):
        c.read_point(REFERENCE_POINT, tmp_path)


def test_stale_output_is_removed_before_a_run(tmp_path, monkeypatch):
    write_tables(REFERENCE_POINT, tmp_path, ekv_tables(REFERENCE_POINT))
    monkeypatch.setattr(c, "NGSPICE", (sys.executable, str(FAKE_NGSPICE), "partial"))
    c.run_point(REFERENCE_POINT, tmp_path, "sky130.lib.spice")
    with pytest.raises(CharacterisationError, match=r"_drain\.txt is missing"):
        c.read_point(REFERENCE_POINT, tmp_path)


def test_deck_holds_the_sweeps():
    text = c.deck(Point("pfet_01v8_lvt", 0.5, "fs", -20), "/kit/sky130.lib.spice")
    assert text.splitlines()[0] == "pfet_01v8_lvt unit finger at fs -20 C"
    assert ".lib /kit/sky130.lib.spice fs" in text
    assert "sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1" in text
    assert "dc vg 2 0 -0.001 vs 1.195 1.205 0.005" in text
    assert "dc vg 2 0 -0.001 vd 0.605 0.595 -0.01" in text
    assert "dc vd 0.6 0 -0.6" in text
    assert "$" not in text


# FIGURES OF THE SYNTHETIC DEVICE
@pytest.mark.parametrize("device", list(c.DEVICES))
def test_synthetic_device_figures(tmp_path, device):
    point = Point(device, 2.0, "tt", 85)
    write_tables(point, tmp_path, ekv_tables(point))
    figures, speed_current = c.measure(point, c.read_point(point, tmp_path))
    ut = c.thermal_voltage(point.temperature)

    assert figures["n"] == pytest.approx(1.3, rel=5e-3)
    assert figures["ispec_na_per_square"] == pytest.approx(SYNTHETIC_ISPEC, rel=0.015)
    for nanoamps in c.KAPPA_CURRENTS:
        drive = drive_at(point, nanoamps)
        step = 1e-6
        slope = (math.log(ekv_current(point, drive, step, c.DRAIN_VOLTAGE))
                 - math.log(ekv_current(point, drive, -step, c.DRAIN_VOLTAGE))) / (2 * step)
        assert figures[f"kappa_s_{nanoamps}na"] == pytest.approx(-ut * slope, abs=1e-3)
    drive = drive_at(point, 10)
    slope = (math.log(ekv_current(point, drive, 0.0, 0.6 + 1e-6))
             - math.log(ekv_current(point, drive, 0.0, 0.6 - 1e-6))) / 2e-6
    assert figures["drain_sensitivity_per_v_10na"] == pytest.approx(slope, rel=1e-3)
    for volts, key in ((0.6, "off_na_per_square_0v6"), (1.2, "off_na_per_square_1v2")):
        expected = ekv_current(point, 0.0, 0.0, volts) / point.squares * 1e9
        assert figures[key] == pytest.approx(expected, rel=1e-6)
    assert speed_current == pytest.approx(ekv_current(point, 0.4, 0.0, 0.6), rel=1e-6)
    assert 0.9 < figures["kappa_s_1na"] <= 1.01


def test_specific_current_crossing_just_inside_and_past_the_sweep():
    point = Point("nfet_01v8_lvt", 1.0, "tt", 27)
    ut = c.thermal_voltage(27)

    # IC = 1 needs a drive of about vt + 1.08 n Ut, so vt = 1.16 V puts it inside the sweep and 1.17 V past its end
    inside, _ = c.measure(point, ekv_tables(point, vt=1.16))
    assert inside["ispec_na_per_square"] == pytest.approx(SYNTHETIC_ISPEC, rel=0.015)
    with pytest.raises(CharacterisationError, match="does not fall to 0.632"):
        c.measure(point, ekv_tables(point, vt=1.17))
    assert 1.16 + 1.08 * 1.3 * ut < c.GATE_LAST < 1.17 + 1.08 * 1.3 * ut


def test_wanted_current_just_inside_and_past_the_sweep():
    drives = np.linspace(0, 1, 101)
    current = 1e-9 * np.exp(drives * 10)
    assert c.drive_for_current(drives, current, current[-1] * (1 - 1e-9)) == pytest.approx(1.0, abs=1e-6)
    assert c.drive_for_current(drives, current, current[0] * (1 + 1e-9)) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(CharacterisationError, match="no gate drive"):
        c.drive_for_current(drives, current, current[-1] * (1 + 1e-9))
    with pytest.raises(CharacterisationError, match="no gate drive"):
        c.drive_for_current(drives, current, current[0] * (1 - 1e-9))


def test_current_above_the_sweep_fails_in_measure():
    point = Point("nfet_01v8_lvt", 4.0, "tt", 27)
    # 100 nA per square at the top of the sweep lies at IC = 2 for ispec = 50 nA
    top = brentq(lambda vt: ekv_current(point, c.GATE_LAST, 0, 0.6, ispec=50e-9, vt=vt) / point.squares - 100e-9,
                 0.5, 1.2)
    c.measure(point, ekv_tables(point, ispec=50e-9, vt=top - 1e-3))
    with pytest.raises(CharacterisationError, match="L=4 um tt 27 C: no gate drive in the sweep gives 1e-07 A"):
        c.measure(point, ekv_tables(point, ispec=50e-9, vt=top + 1e-3))


def gm_over_id_curve(profile):
    """A current whose gm/Id follows the profile (1/V) on a 1 mV grid."""
    drives = np.arange(len(profile)) * 1e-3
    return drives, 1e-12 * np.exp(np.concatenate([[0], np.cumsum((profile[1:] + profile[:-1]) / 2 * 1e-3)]))


@pytest.mark.parametrize("first, second", [(30.0, 28.0), (28.0, 30.0)])
def test_slope_factor_takes_the_larger_peak(first, second):
    drives = np.arange(400) * 1e-3
    profile = 20 + (first - 20) * np.exp(-((drives - 0.1) / 0.02) ** 2) \
        + (second - 20) * np.exp(-((drives - 0.3) / 0.02) ** 2)
    drives, current = gm_over_id_curve(profile)
    ut = 0.025
    n, peak = c.slope_factor(drives, current, ut)
    assert n == pytest.approx(1 / (ut * max(first, second)), rel=1e-3)
    assert drives[peak] == pytest.approx(0.1 if first > second else 0.3, abs=2e-3)


@pytest.mark.parametrize("peak, fails", [(c.EDGE_POINTS - 1, True), (c.EDGE_POINTS, False),
                                         (100 - c.EDGE_POINTS, True), (99 - c.EDGE_POINTS, False)])
def test_slope_factor_peak_at_the_edge(peak, fails):
    profile = np.full(100, 20.0)
    profile[peak] = 30.0
    drives, current = gm_over_id_curve(profile)
    if fails:
        with pytest.raises(CharacterisationError, match="edge of the gate sweep"):
            c.slope_factor(drives, current, 0.025)
    else:
        assert c.slope_factor(drives, current, 0.025)[1] == peak


def test_gm_over_id_without_a_floor_peaks_at_the_edge():
    point = Point("nfet_01v8_lvt", 1.0, "tt", 27)
    with pytest.raises(CharacterisationError, match="edge of the gate sweep"):
        c.measure(point, ekv_tables(point, floor=0.0))


def test_rising_branch_starts_after_the_last_dip():
    current = np.array([5.0, 4.0, 3.0, 3.5, 3.2, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0])
    assert c.rising_branch(current) == 4
    with pytest.raises(CharacterisationError, match="does not rise"):
        c.rising_branch(current[::-1])
    with pytest.raises(CharacterisationError, match="does not rise"):
        c.rising_branch(-current)


def test_shifted_grid_fails():
    point = Point("pfet_01v8_lvt", 1.0, "tt", 27)
    tables = ekv_tables(point)
    tables["drain"] = tables["drain"][1:]
    with pytest.raises(CharacterisationError, match="drain sweep does not hold the gate sweep"):
        c.measure(point, tables)


def test_moved_drain_fails():
    point = Point("nfet_01v8_lvt", 1.0, "tt", 27)
    tables = ekv_tables(point)
    tables["gate"][:, 3] = 0.61
    with pytest.raises(CharacterisationError, match="does not hold the drain at 0.6 V"):
        c.measure(point, tables)


@pytest.mark.parametrize("device", list(c.DEVICES))
def test_off_current_of_the_wrong_sign_fails(device):
    point = Point(device, 1.0, "tt", 27)
    sign, _ = c.DEVICES[device]
    tables = ekv_tables(point)
    tables["off"][0, 4] = -sign * 1e-18
    c.measure(point, tables)
    tables["off"][0, 4] = sign * 1e-18
    with pytest.raises(CharacterisationError, match="off-current at .* is not positive"):
        c.measure(point, tables)


@pytest.mark.parametrize("ratio, expected", [
    (1.0201, "fast"), (1 / 1.0201, "slow"), (1.0199, None), (1 / 1.0199, None), (1.0, None)])
def test_speed_just_past_and_inside_the_resolution(ratio, expected):
    if expected:
        assert c.speed(ratio) == expected
    else:
        with pytest.raises(CharacterisationError, match="neither fast nor slow"):
            c.speed(ratio)


# OUTPUT
def fake_run(shifts):
    """A stand-in for run_point that writes the synthetic device, its threshold shifted per corner."""
    def run_point(point, folder, library):
        vt = 0.4 + shifts[point.corner][point.device]
        write_tables(point, Path(folder), ekv_tables(point, vt=vt))
    return run_point


def test_characterise_writes_every_point(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(c, "LENGTHS", (0.5, 1.0))
    shifts = {"tt": {"nfet_01v8_lvt": 0.0, "pfet_01v8_lvt": 0.0},
              "fs": {"nfet_01v8_lvt": 0.03, "pfet_01v8_lvt": -0.03}}
    monkeypatch.setattr(c, "run_point", fake_run(shifts))
    out = tmp_path / "devices.toml"
    assert c.main(["--out", str(out), "--corners", "fs", "tt", "--runs", str(tmp_path / "runs")]) == 0
    text = out.read_text()
    assert text.startswith("# Generated by rastermatch.sizing.characterise; regenerate with "
                           "python -m rastermatch.sizing.characterise")
    data = tomllib.loads(text)
    assert data["conditions"]["finger_width_um"] == 4.0
    assert data["conditions"]["vds_v"] == 0.6
    assert set(data["method"]) >= {"n", "ispec_na_per_square", "kappa_s", "off_na_per_square"}
    for device in c.DEVICES:
        assert len(data[device]) == len(c.LENGTHS) * 2 * len(c.TEMPERATURES)
        assert [(p["l_um"], p["corner"], p["temperature_c"]) for p in data[device][:4]] == \
            [(0.5, "tt", -20), (0.5, "tt", 27), (0.5, "tt", 85), (0.5, "fs", -20)]
    speeds = data["corner_speed"]
    assert [row["corner"] for row in speeds] == ["fs"] * 3
    assert all(row["nfet"] == "slow" and row["pfet"] == "fast" for row in speeds)
    assert all(row["nfet_current_ratio"] < 1 < row["pfet_current_ratio"] for row in speeds)
    workers = {path.name for path in (tmp_path / "runs").iterdir()}
    assert workers and workers <= {f"worker{i}" for i in range(c.MAX_JOBS)}

    # rounding and order do not depend on the run
    for point in data["nfet_01v8_lvt"]:
        for key, value in point.items():
            if isinstance(value, float):
                assert value == float(f"{value:.4g}")
    again = tmp_path / "again.toml"
    assert c.main(["--out", str(again), "--corners", "tt", "fs", "--runs", str(tmp_path / "runs"),
                   "--jobs", "2"]) == 0
    assert again.read_text() == text


def test_undecided_corner_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(c, "LENGTHS", (1.0,))
    shifts = {"tt": {"nfet_01v8_lvt": 0.0, "pfet_01v8_lvt": 0.0},
              "sf": {"nfet_01v8_lvt": -0.03, "pfet_01v8_lvt": 0.0}}
    monkeypatch.setattr(c, "run_point", fake_run(shifts))
    out = tmp_path / "devices.toml"
    assert c.main(["--out", str(out), "--corners", "tt", "sf", "--runs", str(tmp_path / "runs")]) == 1
    assert "pfet_01v8_lvt L=1 um sf -20 C: current ratio 1.0000" in capsys.readouterr().err
    assert not out.exists()


def test_failed_point_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(c, "LENGTHS", (1.0, 2.0))
    def run_point(point, folder, library):
        if point == Point("pfet_01v8_lvt", 2.0, "tt", 85):
            raise CharacterisationError(f"{point.label}: ngspice exited with status 1")
        write_tables(point, Path(folder), ekv_tables(point))
    monkeypatch.setattr(c, "run_point", run_point)
    out = tmp_path / "devices.toml"
    assert c.main(["--out", str(out), "--corners", "tt", "--runs", str(tmp_path / "runs")]) == 1
    assert "pfet_01v8_lvt L=2 um tt 85 C: ngspice exited with status 1" in capsys.readouterr().err
    assert not out.exists()


def test_figure_that_is_not_a_number_fails():
    assert c.figure(0.000123456) == "0.0001235"
    assert c.figure(1234.56) == "1235.0"
    with pytest.raises(CharacterisationError, match="not a finite number"):
        c.figure(float("nan"))


# REAL RUN
@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    """The driver's deck and the plain reference deck for nfet_01v8_lvt 4/1 at tt 27 C, run side by side."""
    library = c.model_library("sky130")
    folder = tmp_path_factory.mktemp("reference")
    (folder / "reference.spice").write_text(REFERENCE_DECK.read_text().replace("MODEL_LIBRARY", str(library)))
    shutil.copyfile(library.parent / "spinit", folder / ".spiceinit")
    reference = subprocess.Popen(["ngspice", "-b", "reference.spice"], cwd=folder,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                 env=dict(os.environ, OMP_NUM_THREADS="1"))
    try:
        runs = tmp_path_factory.mktemp("driver")
        c.run_point(REFERENCE_POINT, runs, library)
        log, _ = reference.communicate(timeout=RUN_TIMEOUT)
    finally:
        reference.kill()
    assert reference.returncode == 0, log
    numbers = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    return runs, {name: float(value) for name, value in numbers.items()}


def test_real_run_matches_the_reference_deck(real_run):
    runs, reference = real_run
    figures, _ = c.measure(REFERENCE_POINT, c.read_point(REFERENCE_POINT, runs))
    assert figures["kappa_s_10na"] == pytest.approx(reference["kappa"], rel=REFERENCE_TOLERANCE)
    assert figures["ispec_na_per_square"] == pytest.approx(reference["ispec"] / 4 * 1e9, rel=REFERENCE_TOLERANCE)
    assert figures["n"] == pytest.approx(reference["n"], rel=REFERENCE_TOLERANCE)


@pytest.mark.parametrize("damage, message", [
    ("remove drain", r"_drain\.txt is missing"),
    ("nan in gate", "not a number"),
    ("cut off", "has 3 columns"),
    ("row lost", "gate sweep does not hold the gate sweep"),
])
def test_real_output_damaged_fails(real_run, tmp_path, damage, message):
    runs, _ = real_run
    for table in c.TABLES:
        shutil.copyfile(c.output_path(REFERENCE_POINT, runs, table), c.output_path(REFERENCE_POINT, tmp_path, table))
    gate = c.output_path(REFERENCE_POINT, tmp_path, "gate")
    lines = gate.read_text().splitlines()
    if damage == "remove drain":
        c.output_path(REFERENCE_POINT, tmp_path, "drain").unlink()
    elif damage == "nan in gate":
        lines[500] = re.sub(r"\S+\s*$", "nan", lines[500])
    elif damage == "cut off":
        lines[-1] = " ".join(lines[-1].split()[:3])
    else:
        del lines[700]
    gate.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacterisationError, match=message):
        c.measure(REFERENCE_POINT, c.read_point(REFERENCE_POINT, tmp_path))
