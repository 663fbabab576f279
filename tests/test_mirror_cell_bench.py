import argparse
import importlib.util
import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror_cell"

spec = importlib.util.spec_from_file_location("mirror_cell_bench_run", ROOT / "benches" / "mirror_cell" / "run.py")
run = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = run
spec.loader.exec_module(run)

BenchError = run.BenchError
POINT = run.Point("p", "tt", 27, 30e-9)
SWEEP = run.Point("p", "tt", 27)


def device(instance, model="nfet_01v8_lvt"):
    return run.core.Device(instance, model, "d", "g", "s", "b", 1.0, 1.0, "xcell")


def device_values(rows):
    values = {}
    for instance, vds, vdsat in rows:
        values[f"@{device(instance).internal}[vds]".lower()] = vds
        values[f"@{device(instance).internal}[vdsat]".lower()] = vdsat
    return values


# HEADROOM
@pytest.mark.parametrize("order", [1, -1])
def test_least_vds_and_margin_in_either_order(order):
    # xmb_1 has the smaller Vds, xma_1 the smaller margin above vdsat
    rows = [("xma_1", 0.30, 0.25), ("xmb_1", -0.20, 0.10)][::order]
    (vds, vds_device), (margin, margin_device) = run.least_headroom([device(r[0]) for r in rows],
                                                                     device_values(rows))
    assert (vds, vds_device) == (pytest.approx(0.20), "xmb_1")
    assert (margin, margin_device) == (pytest.approx(0.05), "xma_1")


def wired(instance, drain, gate, source):
    return run.core.Device(instance, "nfet_01v8_lvt", drain, gate, source, "vss", 1.0, 1.0, "xcell")


@pytest.mark.parametrize("order", [1, -1])
def test_saturated_headroom_leaves_out_the_lower_half_in_either_order(order):
    # xma_1 under xmac_1 on the same gate is a lower half and xml_1 a diode; xmt_1 has the next smallest margin
    devices = [wired("xma_1", "xa", "in", "t"), wired("xmac_1", "nd", "in", "xa"), wired("xmt_1", "t", "nb", "vss"),
               wired("xmb_1", "gate", "ref", "t"), wired("xml_1", "nd", "nd", "vdd")][::order]
    rows = [("xma_1", 0.05, 0.04), ("xmac_1", 0.50, 0.10), ("xmt_1", 0.20, 0.15), ("xmb_1", 0.40, 0.10),
            ("xml_1", 0.30, 0.29)]
    assert run.self_cascode_lower_halves(devices) == {"xma_1"}
    margin, where = run.saturated_headroom(devices, device_values(rows))
    assert (margin, where) == (pytest.approx(0.05), "xmt_1")


def test_saturated_headroom_of_lower_halves_alone_fails():
    # two devices on one gate, each the other's lower half
    devices = [wired("xma_1", "x", "g", "y"), wired("xmb_1", "y", "g", "x")]
    with pytest.raises(BenchError, match="diode or the lower half"):
        run.saturated_headroom(devices, device_values([("xma_1", 0.1, 0.05), ("xmb_1", 0.1, 0.05)]))


def operating(devices, kinds=None):
    return {"op": {"devices": devices, "kinds": kinds or {name: "" for name in devices}}}


@pytest.mark.parametrize("order", [1, -1])
def test_device_extremes_pick_each_least_in_either_order(order):
    # xma_1 has its least Vds at tt 27 C and its least margin at ss -20 C; xmb_1 both at ss -20 C
    points = [(run.Point("p", "tt", 27, 1e-9), operating({"xma_1": [0.05, 0.030], "xmb_1": [0.30, 0.20]})),
              (run.Point("p", "ss", -20, 1e-9), operating({"xma_1": [0.06, 0.020], "xmb_1": [0.25, 0.15]}))][::order]
    results = {point: (figures, 1.0) for point, figures in points}
    extremes, _ = run.device_extremes(results, "p")
    assert extremes["xma_1"][0] == (pytest.approx(0.05), "tt 27 C, 1 nA")
    assert extremes["xma_1"][1] == (pytest.approx(0.020), "ss -20 C, 1 nA")
    assert extremes["xmb_1"] == [(pytest.approx(0.25), "ss -20 C, 1 nA"), (pytest.approx(0.15), "ss -20 C, 1 nA")]


def test_device_extremes_without_an_operating_point_fail():
    results = {run.Point("p", "tt", 27, 1e-9): (BenchError("p cell, tt 27 C, 1 nA: ngspice failed"), 0.0),
               run.Point("n", "tt", 27, 1e-9): (operating({"xma_1": [0.1, 0.05]}), 1.0)}
    with pytest.raises(BenchError, match="no operating point of the p cell"):
        run.device_extremes(results, "p")
    assert "no operating point of the p cell ran" in run.device_table(results, "p")


def test_device_kinds_name_diodes_and_lower_halves():
    devices = [wired("xma_1", "xa", "in", "t"), wired("xmac_1", "nd", "in", "xa"), wired("xml_1", "nd", "nd", "vdd")]
    assert run.device_kinds(devices) == {"xma_1": "lower half", "xmac_1": "", "xml_1": "diode"}


def test_headroom_without_a_vector_fails():
    values = device_values([("xma_1", 0.3, 0.1)])
    values.pop(f"@{device('xma_1').internal}[vdsat]".lower())
    with pytest.raises(BenchError, match="vdsat"):
        run.least_headroom([device("xma_1")], values)


def test_headroom_without_devices_fails():
    with pytest.raises(BenchError, match="no kit transistors"):
        run.least_headroom([], {})


def test_cell_devices_use_ngspice_internal_names():
    devices = run.cell_devices(run.NETLISTS["p"], "active_mirror_p")
    assert "m.xcell.xmi_1.msky130_fd_pr__pfet_01v8_lvt" in [d.internal for d in devices]
    assert len(devices) == sum("fet_01v8" in line for line in run.NETLISTS["p"].read_text().splitlines())


# OWN CURRENT
def test_own_current_of_a_cell_whose_mirror_draws_from_its_supply():
    assert run.own_current(True, 208e-9, 30e-9, 31e-9) == pytest.approx(147e-9)


def test_own_current_of_a_cell_whose_mirror_sinks():
    assert run.own_current(False, 167e-9, 30e-9, 31e-9) == pytest.approx(167e-9)


def test_cells_are_set_up_as_the_brief_has_them():
    assert run.CELLS["p"].copies_from_supply and not run.CELLS["n"].copies_from_supply
    assert run.CELLS["p"].input_nodes == ("in", "0") and run.CELLS["n"].input_nodes == ("vdd", "in")


# LIMITS
def miss_count(check, figures):
    return len(check(POINT, figures))


@pytest.mark.parametrize("offset, count", [(1.001e-3, 1), (-1.001e-3, 1), (0.999e-3, 0), (-0.999e-3, 0),
                                           (math.nan, 1)])
def test_input_offset_limit(offset, count):
    assert miss_count(run.offset_misses, {"offset": offset}) == count


@pytest.mark.parametrize("margin, count", [(44.9, 1), (45.1, 0), (math.nan, 1)])
def test_phase_margin_limit(margin, count):
    assert miss_count(run.loop_misses, {"phase_margin": margin}) == count


@pytest.mark.parametrize("overshoot, count", [(20.1, 1), (19.9, 0), (math.nan, 1)])
def test_overshoot_limit(overshoot, count):
    assert miss_count(run.step_misses, {"overshoot_pct": overshoot}) == count


@pytest.mark.parametrize("error, count", [(0.501, 1), (0.499, 0), (math.nan, 1)])
def test_copy_error_limit(error, count):
    assert miss_count(run.copy_misses, {"worst_pct": error, "worst_at": 1e-7}) == count


def test_a_failed_point_or_stage_is_a_miss():
    good_op = {"offset": 0.1e-3}
    results = {
        POINT: ({"op": good_op, "loop": BenchError(f"{POINT.label}: the loop gain never falls below 1")}, 1.0),
        run.Point("p", "tt", 27, 1e-9): ({"op": good_op, "loop": {"phase_margin": 50.0},
                                          "step": {"overshoot_pct": 5.0}}, 1.0),
        SWEEP: (BenchError(f"{SWEEP.label}: ngspice exited with status 1"), 1.0),
    }
    found, failures = run.misses(results)
    assert found == []
    assert failures == [f"{SWEEP.label}: ngspice exited with status 1",
                        f"{POINT.label}: loop: the loop gain never falls below 1"]


# FALSE STATES
@pytest.mark.parametrize("offset, gate", [(0.0501, 0.7), (-0.0501, 0.7), (0.0, -0.01), (0.0, 1.21),
                                          (math.nan, 0.7)])
def test_false_state_is_refused(offset, gate):
    with pytest.raises(BenchError, match="false operating point"):
        run.check_state(POINT, offset, gate)


@pytest.mark.parametrize("offset, gate", [(0.0499, 0.7), (-0.0499, 0.7), (0.0, 0.0), (0.0, 1.2)])
def test_state_just_inside_passes(offset, gate):
    run.check_state(POINT, offset, gate)


# NGSPICE OUTPUTS
def test_operating_point_output_is_read():
    nodes = run.node_values(POINT, CASES / "op_good.txt")
    assert nodes["offset"] == pytest.approx(0.4711e-3)
    assert nodes["supply"] == pytest.approx(208.154e-9)
    assert nodes["output"] == pytest.approx(30.01407e-9)


@pytest.mark.parametrize("name, reason", [("op_no_input.txt", "i\\(vinput\\)"), ("op_nan.txt", "unparsed|finite"),
                                          ("op_garbled.txt", "unparsed"), ("op_empty.txt", "no values"),
                                          ("op_missing.txt", "missing")])
def test_bad_operating_point_output_fails(name, reason):
    with pytest.raises(BenchError, match=reason):
        run.node_values(POINT, CASES / name)


def test_sweep_output_is_read():
    figures = run.read_sweep(SWEEP, CASES / "sweep_good.txt")
    assert figures["worst_pct"] == pytest.approx(0.3, abs=1e-6)
    assert figures["worst_at"] == pytest.approx(100e-9)
    assert figures["first_pct"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("name, reason", [("sweep_short.txt", "60 points"), ("sweep_garbled.txt", "unparsed"),
                                          ("sweep_nan.txt", "not finite"), ("sweep_missing.txt", "cannot read"),
                                          ("sweep_false_state.txt", "false operating point at 31.6 nA"),
                                          ("op_good.txt", "header")])
def test_bad_sweep_output_fails(name, reason):
    with pytest.raises(BenchError, match=reason):
        run.read_sweep(SWEEP, CASES / name)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_copy_error_in_either_order(first, second):
    grid = run.sweep_grid()
    outputs = grid.copy()
    at_100n, at_500n = int(np.argmin(abs(grid - 100e-9))), int(np.argmin(abs(grid - 501e-9)))
    outputs[at_100n] *= 1 + first / 100
    outputs[at_500n] *= 1 - second / 100
    figures = run.copy_figures(SWEEP, grid, outputs, np.zeros_like(grid), np.full_like(grid, 0.7))
    assert figures["worst_pct"] == pytest.approx(max(first, second))
    assert figures["worst_at"] == pytest.approx(grid[at_100n] if first > second else grid[at_500n])


def test_sweep_off_its_grid_fails():
    grid = run.sweep_grid()
    inputs = grid.copy()
    inputs[5] *= 1.01
    with pytest.raises(BenchError, match="drove"):
        run.copy_figures(SWEEP, inputs, grid, np.zeros_like(grid), np.full_like(grid, 0.7))


def write_loop(path, frequency, columns):
    lines = ["frequency a a b b c c"] + [" ".join(f"{x:.9e}" for x in [f] + [part for value in row for part in
                                                                            (value.real, value.imag)])
                                        for f, row in zip(frequency, zip(*columns))]
    path.write_text("\n".join(lines) + "\n")


def test_loop_output_is_read(tmp_path):
    # an ideal forward gain A / (1 + s/p) and a gate input: voltage run v(f) = 1/(1 + A), no current run
    frequency = np.logspace(-1, 9, 401)
    gain = 1000 / (1 + 1j * frequency / 1e3)
    f_v = 1 / (1 + gain)
    zeros = np.zeros_like(f_v)
    write_loop(tmp_path / "v.txt", frequency, (f_v - 1, f_v, zeros))
    write_loop(tmp_path / "i.txt", frequency, (zeros, zeros, zeros))
    figures = run.read_loop(POINT, tmp_path / "v.txt", tmp_path / "i.txt")
    assert figures["unity_hz"] == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=0.02)
    assert figures["phase_margin"] == pytest.approx(90.06, abs=0.5)


def test_bad_loop_output_fails(tmp_path):
    frequency = np.logspace(-1, 9, 401)
    ones = np.ones(401, dtype=complex)
    write_loop(tmp_path / "v.txt", frequency, (ones, ones, ones))
    write_loop(tmp_path / "short.txt", frequency[:-1], (ones[:-1],) * 3)
    (tmp_path / "garbled.txt").write_text("frequency a a b b c c\n1 2 3 4 5 6 seven\n")
    with pytest.raises(BenchError, match="missing"):
        run.read_loop(POINT, tmp_path / "v.txt", tmp_path / "absent.txt")
    with pytest.raises(BenchError, match="different frequencies"):
        run.read_loop(POINT, tmp_path / "v.txt", tmp_path / "short.txt")
    with pytest.raises(BenchError, match=POINT.label):
        run.read_loop(POINT, tmp_path / "v.txt", tmp_path / "garbled.txt")


def write_step(path, time, output):
    lines = [" time output_current v(in) v(xcell.gate)"]
    lines += [f" {t:.9e} {y:.9e} 6.0e-01 7.2e-01" for t, y in zip(time, output)]
    path.write_text("\n".join(lines) + "\n")


def first_order_step(constant):
    time = np.linspace(0, 200e-6, 4001)
    return time, 30e-9 + 3e-9 * np.where(time > 20e-6, 1 - np.exp(-(time - 20e-6) / constant), 0)


@pytest.mark.parametrize("constant", [60e-6, 200e-6])
def test_step_that_has_not_settled_fails(tmp_path, constant):
    # 60 us moves by less than the 2 % band over the final window, 200 us leaves it
    write_step(tmp_path / "step.txt", *first_order_step(constant))
    with pytest.raises(BenchError, match="not settled"):
        run.read_step(POINT, tmp_path / "step.txt", 20e-6, 200e-6)


def test_step_that_has_settled_passes(tmp_path):
    write_step(tmp_path / "step.txt", *first_order_step(15e-6))
    figures = run.read_step(POINT, tmp_path / "step.txt", 20e-6, 200e-6)
    assert figures["overshoot_pct"] < 0.01
    assert figures["settling_time"] == pytest.approx(15e-6 * math.log(50), rel=0.01)


def test_step_record_that_stops_early_fails(tmp_path):
    time = np.linspace(0, 100e-6, 2001)
    output = 30e-9 + 3e-9 * np.where(time > 20e-6, 1 - np.exp(-(time - 20e-6) / 1e-6), 0)
    write_step(tmp_path / "step.txt", time, output)
    assert run.read_step(POINT, tmp_path / "step.txt", 20e-6, 100e-6)["overshoot_pct"] == 0
    with pytest.raises(BenchError, match="stops at"):
        run.read_step(POINT, tmp_path / "step.txt", 20e-6, 200e-6)
    with pytest.raises(BenchError, match="cannot read"):
        run.read_step(POINT, tmp_path / "absent.txt", 20e-6, 100e-6)


def test_step_in_the_wrong_sense_fails(tmp_path):
    time = np.linspace(0, 100e-6, 2001)
    output = 30e-9 - 3e-9 * np.where(time > 20e-6, 1 - np.exp(-(time - 20e-6) / 1e-6), 0)
    write_step(tmp_path / "step.txt", time, output)
    with pytest.raises(BenchError, match="output moved by -3"):
        run.read_step(POINT, tmp_path / "step.txt", 20e-6, 100e-6)


def test_step_record_follows_the_unity_frequency():
    fast, slow = run.step_timing(300e3), run.step_timing(3e3)
    assert slow[1] == pytest.approx(100 * fast[1], rel=1e-5)
    assert fast[0] == pytest.approx(20 / (2 * math.pi * 300e3), rel=1e-5)
    with pytest.raises(BenchError):
        run.step_timing(math.nan)


# LOOP BREAK
def transistor_gates(lines):
    return {words[0].lower(): words[2] for words in (line.split() for line in lines)
            if len(words) > 5 and words[0].lower().startswith("x") and "fet_" in words[5]}


@pytest.mark.parametrize("cell", ["p", "n"])
def test_the_generated_cells_break_at_ma(cell, tmp_path):
    kind = run.CELLS[cell]
    lines = run.broken_cell(run.NETLISTS[cell], kind.subcircuit, tmp_path).read_text().splitlines()
    unbroken = run.NETLISTS[cell].read_text().splitlines()
    before, after = transistor_gates(unbroken), transistor_gates(lines)
    assert before["xma_1"] == "in" and after["xma_1"] == run.PROBE_NODE
    assert "in" not in after.values()
    assert {name for name, gate in after.items() if gate != before[name]} == \
        {name for name, gate in before.items() if gate == "in"}
    assert lines[-3:] == [f"{run.VOLTAGE_PROBE} sense in dc 0 ac 0", f"{run.CURRENT_PROBE} 0 in dc 0 ac 0", ".ends"]
    moved = {name for name, gate in before.items() if gate == "in"}
    added = ["* LOOP PROBES", f"{run.VOLTAGE_PROBE} sense in dc 0 ac 0", f"{run.CURRENT_PROBE} 0 in dc 0 ac 0"]
    assert [line for line in lines if line.split()[0].lower() not in moved and line not in added] == \
        [line for line in unbroken if line.split()[0].lower() not in moved]


def test_a_cascode_gate_on_in_is_broken_with_ma(tmp_path):
    lines = run.broken_cell(CASES / "cascode_on_input.spice", "active_mirror_p", tmp_path).read_text().splitlines()
    gates = transistor_gates(lines)
    assert gates == {"xmi_1": "gate", "xma_1": "sense", "xmac_1": "sense", "xmb_1": "ref", "xmbc_1": "ref"}
    assert "Xcc_1 gate in sky130_fd_pr__cap_mim_m3_1 w=8 l=8" in lines


@pytest.mark.parametrize("name, reason", [
    ("no_amplifier.spice", "no instance xma_"),
    ("amplifier_off_input.spice", "Xma_1 has its gate on ref"),
    ("second_finger_off_input.spice", "Xma_2 has its gate on nd"),
    ("probe_node_taken.spice", "already uses sense"),
    ("unclosed.spice", "closed by .ends"),
])
def test_a_cell_that_cannot_be_broken_fails(name, reason, tmp_path):
    with pytest.raises(BenchError, match=reason):
        run.broken_cell(CASES / name, "active_mirror_p", tmp_path)


def test_a_cell_of_another_name_is_not_broken(tmp_path):
    with pytest.raises(BenchError, match="no .subckt active_mirror_n"):
        run.broken_cell(run.NETLISTS["p"], "active_mirror_n", tmp_path)


# BENCH TEXT
def test_cell_lines_map_every_port():
    assert run.cell_line(run.NETLISTS["p"], "active_mirror_p") == \
        "xcell in out ref vddcell 0 nbias active_mirror_p"
    assert run.cell_line(run.NETLISTS["n"], "active_mirror_n") == \
        "xcell in out ref vddcell 0 nbias pbias active_mirror_n"
    with pytest.raises(BenchError, match="no node for trim"):
        run.cell_line(CASES / "unknown_port.spice", "active_mirror_p")


def test_bias_diodes_follow_the_sizes(monkeypatch, tmp_path):
    assert run.bias_diode("bn", "BN", "nbias", "0") == \
        "xbn_1 nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2"
    assert run.bias_diode("bp", "BP", "pbias", "vdd") == \
        "xbp_1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2"
    sizes = tmp_path / "sizes.toml"
    sizes.write_text('[core.BN]\ndevice = "nfet_01v8_lvt"\nw = 2.0\nl = 3.0\nfingers = 2\n')
    monkeypatch.setattr(run, "SIZES", sizes)
    assert run.bias_diode("bn", "BN", "nbias", "0").splitlines()[1] == \
        "xbn_2 nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=3"
    with pytest.raises(BenchError, match="core.BP"):
        run.bias_diode("bp", "BP", "pbias", "vdd")


@pytest.mark.parametrize("text, value", [("30n", 30e-9), ("0.5u", 0.5e-6), ("1e-9", 1e-9)])
def test_currents_are_parsed(text, value):
    assert run.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0", "-3n", "2u", "30 nA", "nan", "x"])
def test_bad_currents_are_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        run.number(text)


# BEHAVIOURAL CELL
# The stand-in has GM = 1e-4, RA = 1e8, CA = 15.9154943 fF, gmi = 1 uS, RIN = 1e5, CIN = 15.9154943 nF,
# VOS = 1.5 mV and a copy of 0.99, so T = A0 / ((1 + s/p1) (1 + s/p2)) with A0 = GM RA gmi RIN = 1000,
# p1 = 1 / (RIN CIN) = 2 pi 100 Hz and p2 = 1 / (RA CA) = 2 pi 100 kHz.
#   The mirror current is Iin A0 / (1 + A0) at DC, so the copy error is 1 - 0.99 A0 / (1 + A0) at every input.
#   The residual at the amplifier input is Iin / (gmi GM RA (1 + 1/A0)), so in - ref = VOS - 2.997 uV at 30 nA.
#   The closed loop from Iin to the mirror current has wn^2 = p1 p2 (1 + A0) and
#   zeta = (p1 + p2) / (2 wn), which gives the overshoot exp(-pi zeta / sqrt(1 - zeta^2)).
#   The own current is vdd/RQ = 100 nA, the 0.3 nA that RA carries and the 0.03 nA residual that the
#   mirror gives short of Iin.
#   The off transistor xmz_1 has Vds = vref, the smallest.

A0 = 1000.0
P1 = 2 * math.pi * 100
P2 = 2 * math.pi * 100e3


def two_pole_unity(dc_gain, p1, p2):
    """Unity-gain angular frequency and phase margin of A0 / ((1 + s/p1)(1 + s/p2))."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - dc_gain ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return w, 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))


def test_bench_on_a_behavioural_cell(tmp_path):
    assert shutil.which("ngspice"), "ngspice is part of the machine and must be on PATH"
    code = run.main(["--cells", "p", "--points", "tt:27", "--currents", "30n", "--jobs", "2",
                     "--build", str(tmp_path), "--cell-netlist", f"p={CASES / 'behavioural_p.spice'}"])
    results = json.loads((tmp_path / "results.json").read_text())
    point = results["p_tt_27_30n"]["figures"]
    sweep = results["p_tt_27_copy"]["figures"]
    assert all(isinstance(value, dict) for value in point.values()), point
    assert isinstance(sweep, dict), sweep

    unity, phase_margin = two_pole_unity(A0, P1, P2)
    natural = math.sqrt(P1 * P2 * (1 + A0))
    zeta = (P1 + P2) / (2 * natural)
    overshoot = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    copy_error = 100 * (1 - 0.99 * A0 / (1 + A0))
    assert (phase_margin, overshoot, copy_error) == (pytest.approx(51.90, abs=0.01), pytest.approx(16.28, abs=0.01),
                                                     pytest.approx(1.0989, abs=1e-4))

    assert point["loop"]["phase_margin"] == pytest.approx(phase_margin, abs=0.5)
    assert point["loop"]["unity_hz"] == pytest.approx(unity / (2 * math.pi), rel=0.01)
    assert point["loop"]["dc_gain_db"] == pytest.approx(60, abs=0.05)
    assert point["loop"]["gain_margin_db"] == math.inf
    assert point["op"]["offset"] == pytest.approx(1.5e-3 - 30e-9 / (1e-2 * (1 + 1 / A0)), abs=0.1e-6)
    assert point["op"]["own"] == pytest.approx(100.27e-9, abs=0.5e-9)
    assert point["op"]["least_vds"] == pytest.approx(0.6, abs=1e-6)
    assert point["op"]["least_vds_device"] == "xmz_1"
    assert point["step"]["overshoot_pct"] == pytest.approx(overshoot, abs=0.5)
    assert sweep["worst_pct"] == pytest.approx(copy_error, abs=1e-3)
    assert sweep["first_pct"] == pytest.approx(copy_error, abs=1e-3)

    # the offset and the copy error are past their limits, the phase margin and the overshoot are not
    assert code == 1
    misses = (tmp_path / "tables.md").read_text().split("Misses against the limits:")[1]
    assert "p cell, tt 27 C, 30 nA: input node +1.497 mV from vref" in misses
    assert "p cell, tt 27 C, copy sweep: copy error 1.099 %" in misses
    assert "phase margin" not in misses and "overshoot" not in misses and "could not run" not in misses


def test_a_run_reads_the_netlist_as_it_was_at_the_start(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    original = run.NETLISTS["p"].read_text()
    netlist.write_text(original)
    seen = []

    def edit_during_run(setups, *arguments):
        netlist.write_text(original.replace("w=2 l=8", "w=2 l=9"))
        seen.extend(setup.netlist.read_text() for setup in setups)
        return {}

    monkeypatch.setattr(run, "run_all", edit_during_run)
    run.main(["--cells", "p", "--points", "tt:27", "--build", str(tmp_path / "build"),
              "--cell-netlist", f"p={netlist}"])
    assert seen == [original]
    assert f"{netlist} was written again during the run" in (tmp_path / "build" / "tables.md").read_text()
