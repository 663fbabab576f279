import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "core_bench"

spec = importlib.util.spec_from_file_location("core_bench_run", ROOT / "benches" / "core" / "run.py")
run = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = run
spec.loader.exec_module(run)

BenchError = run.BenchError
POINT = run.Point("op", "tt", 27)


# NGSPICE OUTPUTS

def test_read_scalars_good():
    values = run.read_scalars(CASES / "scalars_good.txt")
    assert values == {"vsn": 0.3012345, "vref": 0.6, "xcore.xp": 0.45,
                      "@m.xcore.xn1_0.msky130_fd_pr__nfet_01v8_lvt[id]": -2.5e-8}


@pytest.mark.parametrize("name", ["scalars_unparsed.txt", "scalars_empty.txt", "scalars_nan.txt",
                                  "scalars_inf.txt", "scalars_malformed.txt"])
def test_read_scalars_garbled(name):
    with pytest.raises(BenchError):
        run.read_scalars(CASES / name)


def test_read_scalars_missing(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        run.read_scalars(tmp_path / "absent.txt")


def test_read_columns_good():
    columns = run.read_columns(CASES / "columns_good.txt", ["a", "b"])
    assert list(columns) == ["x", "a", "b"]
    np.testing.assert_array_equal(columns["x"], [0.0, 1e-6, 2e-6])
    np.testing.assert_array_equal(columns["a"], [0.1, 0.11, 0.12])
    np.testing.assert_array_equal(columns["b"], [0.2, 0.21, 0.22])


@pytest.mark.parametrize("name", ["columns_unparsed.txt", "columns_empty.txt", "columns_header_only.txt",
                                  "columns_nan.txt", "columns_inf.txt", "columns_wrong_count.txt",
                                  "columns_ragged.txt"])
def test_read_columns_garbled(name):
    with pytest.raises(BenchError):
        run.read_columns(CASES / name, ["a", "b"])


def test_read_columns_asks_for_more_than_written():
    with pytest.raises(BenchError, match="columns"):
        run.read_columns(CASES / "columns_good.txt", ["a", "b", "c"])


def test_read_columns_missing(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        run.read_columns(tmp_path / "absent.txt", ["a", "b"])


# OPERATING POINT

GOOD_STATE = {"vsn": 0.3, "vref": 0.6, "vsp": 0.9, "vip": 0.5, "vin": 0.5, "iip": 0.6, "iin": 0.6}


def test_good_state_passes():
    run.check_state(POINT, dict(GOOD_STATE))


@pytest.mark.parametrize("node, value", [
    ("vsn", 0.601),   # above vref
    ("vsn", 0.6),     # on vref
    ("vsn", 0.0),     # on ground
    ("vref", 0.901),  # above vsp
    ("vref", 0.299),  # below vsn
    ("vsp", 1.201),   # above the supply
    ("vip", -0.001),  # below ground
    ("vip", 1.201),
    ("vin", -0.001),
    ("vin", 1.201),
])
def test_crossed_state_is_refused(node, value):
    with pytest.raises(BenchError, match="false operating point"):
        run.check_state(POINT, dict(GOOD_STATE, **{node: value}))


@pytest.mark.parametrize("node, value", [("iip", 0.651), ("iip", 0.549), ("iin", 0.651), ("iin", 0.549)])
def test_input_node_far_from_vref_is_refused(node, value):
    with pytest.raises(BenchError, match=f"{node} is"):
        run.check_state(POINT, dict(GOOD_STATE, **{node: value}))


@pytest.mark.parametrize("node, value", [("iip", 0.649), ("iip", 0.551), ("iin", 0.649), ("iin", 0.551)])
def test_input_node_just_inside_passes(node, value):
    run.check_state(POINT, dict(GOOD_STATE, **{node: value}))


@pytest.mark.parametrize("node", ["iip", "iin"])
def test_state_without_an_input_node_is_refused(node):
    state = dict(GOOD_STATE)
    del state[node]
    with pytest.raises(BenchError, match=f"no value of {node}"):
        run.check_state(POINT, state)


@pytest.mark.parametrize("node, value", [
    ("vsn", 0.599), ("vsn", 0.001), ("vref", 0.899), ("vref", 0.301), ("vsp", 1.199),
    ("vip", 0.0), ("vip", 0.001), ("vip", 1.2), ("vin", 0.0), ("vin", 1.199),
])
def test_state_just_inside_passes(node, value):
    state = dict(GOOD_STATE, **{node: value})
    if node == "vref":
        state.update(iip=value, iin=value)  # the input nodes follow vref
    run.check_state(POINT, state)


# HEADROOM

def device(instance, model, drain, gate):
    return run.Device(instance, model, drain, gate, "s", "b", 1.0, 1.0)


def device_values(rows):
    values = {}
    for d, vds, vdsat, current in rows:
        values[f"@{d.internal}[vds]".lower()] = vds
        values[f"@{d.internal}[vdsat]".lower()] = vdsat
        values[f"@{d.internal}[id]".lower()] = current
    return values


SHORT = device("xn1_0", "nfet_01v8_lvt", "d1", "g1")     # least |Vds|
SATURATED = device("xp1_0", "pfet_01v8_lvt", "d2", "g2")  # least margin, negative as a pfet reads
DIODE = device("xrn_0", "nfet_01v8_lvt", "d3", "d3")      # smaller on both counts, left out
ROWS = [(SHORT, 0.20, 0.05, 10e-9), (SATURATED, -0.30, -0.25, -12e-9), (DIODE, 0.10, 0.09, 5e-9)]


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 0, 2]])
def test_headroom_least_in_any_order(order):
    rows = [ROWS[k] for k in order]
    core = run.Core(["vdd"], [row[0] for row in rows])
    (vds, vds_margin, vds_device), (margin_vds, margin, margin_device) = run.headroom(core, device_values(rows))
    assert (vds, vds_device) == (pytest.approx(0.20), "xn1_0")
    assert vds_margin == pytest.approx(0.15)
    assert (margin, margin_device) == (pytest.approx(0.05), "xp1_0")
    assert margin_vds == pytest.approx(0.30)


def test_group_current():
    second = device("xn1_1", "nfet_01v8_lvt", "d4", "g4")
    core = run.Core(["vdd"], [row[0] for row in ROWS] + [second])
    values = device_values(ROWS + [(second, 0.2, 0.05, 7e-9)])
    assert run.group_current(core.devices, values, "N1") == pytest.approx(17e-9)
    assert run.group_current(core.devices, values, "P1") == pytest.approx(-12e-9)


def test_group_current_empty_group_fails():
    with pytest.raises(BenchError, match="no devices"):
        run.group_current([row[0] for row in ROWS], device_values(ROWS), "NS")


# MEAN SUPPLY CURRENT

def test_mean_over_one_number():
    # from t = 2: trapezoids (1 + 3)/2 + (3 + 2)/2 = 4.5 over 2 s gives 2.25
    time_axis = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([100.0, -50.0, 1.0, 3.0, 2.0])
    assert run.mean_over(time_axis, signal, 2.0) == pytest.approx(2.25)


def test_mean_over_uneven_steps():
    # 1 from 0 to 1, then a ramp from 1 to 3 over 1 to 3: (1 + 4) / 3
    time_axis = np.array([0.0, 0.25, 1.0, 3.0])
    signal = np.array([1.0, 1.0, 1.0, 3.0])
    assert run.mean_over(time_axis, signal, 0.0) == pytest.approx(5 / 3)


def test_a_value_printed_twice_is_refused(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("vsn = 0.3\nvsn = 0.4\n")
    with pytest.raises(run.BenchError, match="printed twice"):
        run.read_scalars(path)


def test_a_state_without_a_rail_is_refused():
    with pytest.raises(run.BenchError, match="no value of vsp"):
        run.check_state(POINT, {"vsn": 0.3, "vref": 0.6, "vip": 0.6, "vin": 0.6})


# THE GENERATED CORE
def test_the_generated_core_is_read():
    core = run.read_core(ROOT / "netlist" / "core.spice")
    assert core.ports[:2] == ["vdd", "vss"]
    assert len(core.devices) == 68  # 70 instances less the two MiM capacitors
    assert {device.group for device in core.devices if device.instance.startswith("xn1_")} == {"N1"}


def test_regulator_loops_break_on_the_generated_core(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "CORE", ROOT / "netlist" / "core.spice")
    lines = run.broken_core(tmp_path).read_text().splitlines()
    sensing = [line.split() for line in lines if line.lower().startswith(("xpa_", "xna_"))]
    assert len(sensing) == 6 and all(words[2] in ("xpf", "xnf") for words in sensing)
    assert lines[-1] == ".ends" and "vprobep xpf xp dc 0 ac 0" in lines


@pytest.mark.parametrize("old, new, reason", [
    ("Xpa_1 pd xp", "Xpa_1 pd xq", "does not sense xp"),
    (".ends", "", "no .ends"),
])
def test_a_core_that_cannot_be_broken_fails(tmp_path, monkeypatch, old, new, reason):
    text = (ROOT / "netlist" / "core.spice").read_text()
    assert old in text
    changed = tmp_path / "core.spice"
    changed.write_text(text.replace(old, new))
    monkeypatch.setattr(run, "CORE", changed)
    with pytest.raises(run.BenchError, match=reason):
        run.broken_core(tmp_path)


def test_a_core_without_an_error_amplifier_fails(tmp_path, monkeypatch):
    text = (ROOT / "netlist" / "core.spice").read_text()
    changed = tmp_path / "core.spice"
    changed.write_text("\n".join(line for line in text.splitlines() if not line.startswith("Xna_")) + "\n")
    monkeypatch.setattr(run, "CORE", changed)
    with pytest.raises(run.BenchError, match="xna_"):
        run.broken_core(tmp_path)


def test_points_outside_the_bench_are_refused():
    with pytest.raises(run.BenchError, match="none of the chosen points"):
        run.pick(run.all_points("op"), {("nokit", 27)})
    assert len(run.pick(run.all_points("op"), {("tt", 27)})) == 1


# TOP CODE
def test_top_code_displacement_by_hand():
    # tt 27 C: Ut = 25.87 mV, ln 10 = 2.3026, kappa_s at 1 nA per square from design/devices.toml
    import tomllib
    rows = tomllib.loads((ROOT / "design" / "devices.toml").read_text())
    kappa = {device: next(r["kappa_s_1na"] for r in rows[device] if r["l_um"] == 1.0 and r["corner"] == "tt"
                          and r["temperature_c"] == 27) for device in ("nfet_01v8_lvt", "pfet_01v8_lvt")}
    n, p = run.top_code_displacement(run.Point("loop", "tt", 27))
    assert n == pytest.approx(0.025865 * 2.302585 / kappa["nfet_01v8_lvt"], rel=1e-3)
    assert p == pytest.approx(0.025865 * 2.302585 / kappa["pfet_01v8_lvt"], rel=1e-3)
    assert p > n  # the pfet's kappa_s is the smaller


def write_devices(tmp_path, text):
    path = tmp_path / "devices.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, reason", [
    ("[[nfet_01v8_lvt]]\nl_um = 1.0\ncorner = \"tt\"\ntemperature_c = 27\n", "no single"),
    ("[[nfet_01v8_lvt]]\nl_um = 1.0\ncorner = \"tt\"\ntemperature_c = 27\nkappa_s_1na = 1.2\n", "no single"),
    ("[[nfet_01v8_lvt]]\nl_um = 1.0\ncorner = \"tt\"\ntemperature_c = 27\nkappa_s_1na = 0.8\n" * 2, "no single"),
    ("[[nfet_01v8_lvt]\n", "cannot read"),
])
def test_bad_kappa_table_fails(tmp_path, text, reason):
    with pytest.raises(BenchError, match=reason):
        run.kappa_s("nfet_01v8_lvt", "tt", 27, write_devices(tmp_path, text))


def test_missing_kappa_table_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        run.kappa_s("nfet_01v8_lvt", "tt", 27, tmp_path / "none.toml")


# SETTLED NODESETS
RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vip)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.0
\t0.5
\t-1e-6

 1\t1e-4
\t0.75
\t-2e-6

"""


def test_raw_end_reads_the_last_point(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text(RAW)
    assert run.read_raw_end(path) == {"vip": 0.75}
    assert run.nodeset_lines({"vip": 0.75, "xorap.n1": 1.0}) == ".nodeset v(vip)=0.75\n.nodeset v(xorap.n1)=1"


@pytest.mark.parametrize("old, new, reason", [
    ("No. Points: 2", "No. Points: 3", "value lines"),
    (" 1\t1e-4", " 7\t1e-4", "not numbered"),
    ("\t0.75", "\tnan", "not a finite number"),
    ("\t0.75", "\tx", "garbled values"),
    ("Values:", "Data:", "not an ngspice ASCII raw file"),
    ("\t1\tv(vip)\tvoltage", "\t1\tv(vip)\tcurrent", "no node voltages"),
])
def test_garbled_raw_fails(tmp_path, old, new, reason):
    assert old in RAW
    path = tmp_path / "settle.raw"
    path.write_text(RAW.replace(old, new))
    with pytest.raises(BenchError, match=reason):
        run.read_raw_end(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        run.read_raw_end(tmp_path / "settle.raw")


# OP TABLE
TABLE = "time v(vip) @m.xcore.xn1_1.msky130_fd_pr__nfet_01v8_lvt[id]\n0 0.5 1e-8\n1e-4 0.6 2e-8\n2e-4 0.7 3e-8\n"


def test_values_at_take_the_last_sample_before_the_moment(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(TABLE)
    table = run.read_table(path)
    assert run.values_at(table, 1.5e-4) == {"v(vip)": 0.6, "@m.xcore.xn1_1.msky130_fd_pr__nfet_01v8_lvt[id]": 2e-8}
    assert run.values_at(table, 2e-4)["v(vip)"] == 0.7
    with pytest.raises(BenchError, match="not through"):
        run.values_at(table, 2.1e-4)


@pytest.mark.parametrize("text, reason", [
    ("time v(vip)\n0 0.5\n", "fewer than two rows"),
    ("time v(vip) v(vip)\n0 0.5 0.5\n1 0.5 0.5\n", "repeats"),
    ("time v(vip)\n0 0.5 0.1\n1 0.5 0.2\n", "columns under"),
    ("time v(vip)\n0 nan\n1 0.5\n", "NaN"),
])
def test_garbled_table_fails(tmp_path, text, reason):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=reason):
        run.read_table(path)


# ORA DEVICES
def test_ora_devices_are_read_for_both_oras():
    devices = run.read_core(ROOT / "netlist" / "ora.spice", "ora", ("xorap", "xoran")).devices
    assert {d.owner for d in devices} == {"xorap", "xoran"}
    assert len(devices) == 2 * 11
    ma = next(d for d in devices if d.owner == "xoran" and d.group == "MA")
    assert ma.internal == "m.xoran.xma_1.msky130_fd_pr__nfet_01v8_lvt" and ma.label == "xoran.xma_1"


def test_ideal_ora_has_no_devices():
    assert run.read_core(ROOT / "benches" / "core" / "ideal_ora.spice", "ora", ("xorap",), allow_empty=True).devices == []
    with pytest.raises(BenchError, match="no kit transistors"):
        run.read_core(ROOT / "benches" / "core" / "ideal_ora.spice", "ora", ("xorap",))


def test_a_subcircuit_that_is_not_there_fails():
    with pytest.raises(BenchError, match="no .subckt nokit"):
        run.read_core(ROOT / "netlist" / "ora.spice", "nokit")


# STEP AND ORA MISSES
def step_results(*overshoots):
    return {run.Point("step", corner, 27): ({"overshoot_pct": value}, 1.0)
            for corner, value in zip(run.CORNERS, overshoots)}


def test_step_overshoot_limit():
    found = run.misses_step(step_results(20.0, 20.1))
    assert len(found) == 1 and found[0].startswith("ss 27 C")


def ora_op_results(offsets, current):
    zero = {"input_offset": offsets, "ora_devices": {}, "ora_current": current}
    return {run.Point("op", "tt", 27): ({"zero": zero}, 1.0)}


@pytest.mark.parametrize("offsets", [(1.01e-3, 0.0), (0.0, -1.01e-3), (-1.01e-3, 0.5e-3)])
def test_input_offset_just_past_the_limit_is_a_miss(offsets):
    assert any("mV from vref" in miss for miss in run.misses_ora_op(ora_op_results(offsets, 0.3e-6)))


def test_input_offset_and_current_inside_pass():
    assert run.misses_ora_op(ora_op_results((0.99e-3, -0.99e-3), 0.399e-6)) == []


def test_ora_current_just_past_the_limit_is_a_miss():
    assert any("ORAs draw" in miss for miss in run.misses_ora_op(ora_op_results((0.0, 0.0), 0.401e-6)))


@pytest.mark.parametrize("gain", ["1.0", "10.01", "-3"])
def test_top_code_share_out_of_range_is_refused(gain):
    with pytest.raises(SystemExit) as stop:
        run.main(["loop", "--top-code-gain", gain, "--points", "nokit:27"])
    assert stop.value.code == 2
