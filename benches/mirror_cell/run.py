#!/usr/bin/env python3

import argparse
import concurrent.futures
import hashlib
import importlib.util
import json
import math
import queue
import re
import shutil
import string
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rastermatch.checks import CheckError, ratio, step
from rastermatch.checks.loop import double_injection, margins, read_complex

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "mirror_cell"
SIZES = ROOT / "design" / "sizes.toml"


def load_core_bench():
    spec = importlib.util.spec_from_file_location("mirror_cell_core_bench", HERE.parent / "core" / "run.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


# the core bench's ngspice runner, output readers and netlist reader
core = load_core_bench()
BenchError = core.BenchError

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20, 27, 85)
CURRENTS = (1e-9, 30e-9, 0.5e-6)
MAX_WORKERS = 2
VDD = 1.2
VREF = 0.6  # the core's rail midpoint lies at 0.601 to 0.623 V
IQ_REF = 30e-9

# LIMITS
PHASE_MARGIN_MIN = 45.0  # deg
STEP_OVERSHOOT_MAX_PCT = 20.0
INPUT_OFFSET_MAX = 1e-3  # V, input node from vref
COPY_ERROR_MAX_PCT = 0.5
COPY_LOW = 10e-9  # A, range of the copy error limit
COPY_HIGH = 1e-6
FALSE_INPUT_OFFSET = 0.05  # V, an input node this far from vref is a false operating point

# SWEEPS AND RECORDS
SWEEP_START = 1e-9
SWEEP_DECADES = 3
SWEEP_PER_DECADE = 20
AC_START = 0.1  # Hz
AC_STOP = 1e9
AC_PER_DECADE = 40
STEP_FRACTION = 0.1  # of the input current
STEP_EDGE = 1e-9
# The step record is counted in the loop's time constant 1/(2 pi f_unity) at the point, so that a
# slow loop gets a long record. A loop with 45 deg of margin settles to 2 % in about ten of them.
STEP_DELAY_CONSTANTS = 20
STEP_RECORD_CONSTANTS = 200
STEP_SAMPLES_PER_CONSTANT = 50
STEP_FINAL_WINDOW = 0.1  # of the record after the step
STEP_DRIFT_MAX = 0.002  # of the step, between the halves of the final window
# the same circuit solved twice agrees far closer than this, so a larger move is a changed circuit
LOOP_OP_MOVE_MAX = 1e-5  # V

# BENCH NODES
PORT_NODES = {"in": "in", "out": "out", "ref": "ref", "vdd": "vddcell", "vss": "0", "nbias": "nbias",
              "pbias": "pbias"}
PROBE_NODE = "sense"
VOLTAGE_PROBE = "vprobe"
CURRENT_PROBE = "iprobe"
AMPLIFIER_INPUT = "xma_"


@dataclass(frozen=True)
class CellKind:
    subcircuit: str
    input_nodes: tuple  # the input source drives its current from the first node to the second
    output_nodes: tuple  # the output source's current runs from the first node to the second
    copies_from_supply: bool  # the mirror draws the input and output currents from the cell's supply


CELLS = {
    "p": CellKind("active_mirror_p", ("in", "0"), ("out", "ref"), True),
    "n": CellKind("active_mirror_n", ("vdd", "in"), ("ref", "out"), False),
}
NETLISTS = {name: ROOT / "netlist" / f"{kind.subcircuit}.spice" for name, kind in CELLS.items()}


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    temperature: int
    current: float | None = None  # None for the copy sweep

    @property
    def tag(self):
        temperature = f"m{-self.temperature}" if self.temperature < 0 else f"{self.temperature}"
        current = "copy" if self.current is None else f"{self.current * 1e9:g}n".replace(".", "p")
        return f"{self.cell}_{self.corner}_{temperature}_{current}"

    @property
    def label(self):
        where = f"{self.cell} cell, {self.corner} {self.temperature} C"
        return where + (", copy sweep" if self.current is None else f", {current_label(self.current)}")


def current_label(current):
    return f"{current * 1e9:g} nA"


# CELL NETLIST

def cell_ports(path, subcircuit):
    for raw in path.read_text().splitlines():
        words = raw.split("$")[0].split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == subcircuit:
            return [word.lower() for word in words[2:]]
    raise BenchError(f"{path.name} has no .subckt {subcircuit} line")


def cell_line(path, subcircuit):
    """The bench's instance of the cell, each port on the bench node of the same name."""
    ports = cell_ports(path, subcircuit)
    unknown = [port for port in ports if port not in PORT_NODES]
    missing = [port for port in ("in", "out", "ref", "vdd", "vss") if port not in ports]
    if unknown or missing:
        raise BenchError(f"{path.name}: the ports of {subcircuit} are {' '.join(ports)}; "
                         + (f"the bench has no node for {', '.join(unknown)}" if unknown
                            else f"{', '.join(missing)} is missing"))
    return "xcell " + " ".join(PORT_NODES[port] for port in ports) + f" {subcircuit}"


def cell_devices(path, subcircuit):
    return core.read_core(path, subcircuit, ("xcell",)).devices


def broken_cell(path, subcircuit, folder):
    """Copy the cell with the gate of every MA finger moved from in to a probe node.

    Any other transistor whose gate is on in, such as a cascode over MA that is biased from in,
    is a second way into the amplifier, so its gate is moved to the same probe node.
    """
    lines = []
    inside = False
    broken = 0
    closed = False
    for raw in path.read_text().splitlines():
        words = raw.split("$")[0].split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
        elif inside and first == ".ends":
            if not broken:
                raise BenchError(f"{path.name}: {subcircuit} has no instance {AMPLIFIER_INPUT}*, the amplifier "
                                 "input MA where the loop is broken")
            lines += ["* LOOP PROBES", f"{VOLTAGE_PROBE} {PROBE_NODE} in dc 0 ac 0",
                      f"{CURRENT_PROBE} 0 in dc 0 ac 0"]
            inside = False
            closed = True
        elif inside and words:
            if PROBE_NODE in (word.lower() for word in words[1:]) or first in (VOLTAGE_PROBE, CURRENT_PROBE):
                raise BenchError(f"{path.name}: {subcircuit} already uses {PROBE_NODE}, {VOLTAGE_PROBE} or "
                                 f"{CURRENT_PROBE}, which the loop break adds")
            if first.startswith(AMPLIFIER_INPUT):
                if len(words) < 3 or words[2].lower() != "in":
                    raise BenchError(f"{path.name}: {words[0]} has its gate on "
                                     f"{words[2] if len(words) > 2 else 'nothing'}, not on in, so breaking it "
                                     "would not break the loop")
                words[2] = PROBE_NODE
                raw = " ".join(words)
                broken += 1
            elif first.startswith("x") and len(words) > 5 and "fet_" in words[5] and words[2].lower() == "in":
                words[2] = PROBE_NODE
                raw = " ".join(words)
        lines.append(raw)
    if not closed:
        raise BenchError(f"{path.name}: no .subckt {subcircuit} closed by .ends")
    broken_path = folder / f"{path.stem}_broken.spice"
    broken_path.write_text("\n".join(lines) + "\n")
    return broken_path


def bias_diode(name, group, drain_gate, supply):
    """Instance lines of a bias diode sized as the core's group in design/sizes.toml."""
    try:
        sizes = tomllib.loads(SIZES.read_text())["core"][group]
        device, width, length, fingers = sizes["device"], sizes["w"], sizes["l"], sizes["fingers"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"cannot read [core.{group}] of {SIZES.name}: {error!r}") from None
    if not isinstance(fingers, int) or fingers < 1 or "fet_01v8" not in str(device):
        raise BenchError(f"[core.{group}] of {SIZES.name} is no transistor of one or more fingers")
    return "\n".join(f"x{name}_{k + 1} {drain_gate} {drain_gate} {supply} {supply} sky130_fd_pr__{device} "
                     f"w={width:g} l={length:g}" for k in range(fingers))


# DECKS

@dataclass(frozen=True)
class Setup:
    cell: str
    netlist: Path  # the copy that every job of the run reads
    source: Path
    vref: float
    bias_n: str
    bias_p: str

    @property
    def kind(self):
        return CELLS[self.cell]


def make_setup(cell, source, vref, folder):
    """Copy the cell's netlist and read the bias diodes' sizes once, so that every job of a run sees the
    same cell while the design moves on."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell}_{source.name}"
    shutil.copyfile(source, netlist)
    return Setup(cell, netlist, source, vref, bias_diode("bn", "BN", "nbias", "0"),
                 bias_diode("bp", "BP", "pbias", "vdd"))


def bench_text(setup):
    kind = setup.kind
    values = {"vdd": f"{VDD:g}", "vref": f"{setup.vref:g}", "iq_ref": f"{IQ_REF:g}",
              "bias_n": setup.bias_n, "bias_p": setup.bias_p,
              "cell": cell_line(setup.netlist, kind.subcircuit), "output_plus": kind.output_nodes[0],
              "output_minus": kind.output_nodes[1], "input_from": kind.input_nodes[0],
              "input_to": kind.input_nodes[1]}
    return string.Template((HERE / "bench.spice").read_text()).substitute(values)


def write_deck(setup, point, folder, template, name, **values):
    current = point.current if point.current is not None else SWEEP_START
    text = string.Template((HERE / template).read_text()).substitute(
        library=core.model_library(), corner=point.corner, temperature=point.temperature,
        netlist=values.pop("netlist", setup.netlist), bench=bench_text(setup), cell_name=setup.cell,
        current=f"{current:.9g}", current_label=current_label(current), input_to=setup.kind.input_nodes[1],
        tag=point.tag, **values)
    deck = folder / f"{point.tag}_{name}.cir"
    deck.write_text(text)
    return deck


# FIGURES

def own_current(copies_from_supply, supply, input_current, output_current):
    """The cell's supply current less the input and output currents that its mirror passes on."""
    return supply - input_current - output_current if copies_from_supply else supply


def least_headroom(devices, values):
    """Smallest |Vds| and smallest |Vds| - |Vdsat| over the devices, each with the device that has it."""
    rows = []
    for device in devices:
        try:
            vds = abs(values[f"@{device.internal}[vds]".lower()])
            vdsat = abs(values[f"@{device.internal}[vdsat]".lower()])
        except KeyError as missing:
            raise BenchError(f"no value of {missing.args[0]}") from None
        rows.append((vds, vds - vdsat, device.instance))
    if not rows:
        raise BenchError("the cell has no kit transistors")
    vds, _, vds_device = min(rows)
    _, margin, margin_device = min(rows, key=lambda row: (row[1], row[2]))
    return (vds, vds_device), (margin, margin_device)


def self_cascode_lower_halves(devices):
    """Devices whose drain is the source of another device on the same gate. Such a lower half
    works near triode by design, so its margin above vdsat says nothing of the cell's headroom."""
    return {d.instance for d in devices
            if any(e is not d and e.gate == d.gate and e.source == d.drain for e in devices)}


def saturated_headroom(devices, values):
    """Smallest |Vds| - |Vdsat|, with its device, over the devices that must saturate: every one but
    the diodes, which saturate by their connection, and the self-cascodes' lower halves."""
    lower = self_cascode_lower_halves(devices)
    rest = [d for d in devices if d.instance not in lower and d.drain != d.gate]
    if not rest:
        raise BenchError("every transistor of the cell is a diode or the lower half of a self-cascode")
    return least_headroom(rest, values)[1]


def device_kinds(devices):
    lower = self_cascode_lower_halves(devices)
    return {d.instance: "lower half" if d.instance in lower else "diode" if d.drain == d.gate else ""
            for d in devices}


def device_extremes(results, cell):
    """For each transistor of the cell, its smallest |Vds| and smallest |Vds| - |Vdsat| over the
    points of a run, each with the point where it lies."""
    extremes = {}
    kinds = {}
    for point, (figures, _) in ordered(results):
        if point.cell != cell or point.current is None or not isinstance(figures, dict):
            continue
        operating = figures.get("op")
        if not isinstance(operating, dict):
            continue
        kinds.update(operating["kinds"])
        where = point.label.removeprefix(f"{cell} cell, ")
        for name, (vds, margin) in operating["devices"].items():
            least = extremes.setdefault(name, [(vds, where), (margin, where)])
            if vds < least[0][0]:
                least[0] = (vds, where)
            if margin < least[1][0]:
                least[1] = (margin, where)
    if not extremes:
        raise BenchError(f"no operating point of the {cell} cell ran, so no device has a headroom")
    return extremes, kinds


def check_state(point, offset, gate, where="at the operating point"):
    """Refuse a false operating point: the input node far from vref or the gate outside the supply."""
    if not math.isfinite(offset) or abs(offset) > FALSE_INPUT_OFFSET:
        raise BenchError(f"{point.label}: false operating point {where} (in is {offset * 1e3:.1f} mV from vref)")
    if not 0 <= gate <= VDD:
        raise BenchError(f"{point.label}: false operating point {where} (gate at {gate:.3f} V, outside the supply)")


def node_values(point, path):
    values = core.read_scalars(path)
    names = ("v(in)", "v(ref)", "v(xcell.gate)", "i(vcell)", "i(vinput)", "i(vout)")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{point.label}: {path.name} has no {', '.join(missing)}")
    return {"offset": values["v(in)"] - values["v(ref)"], "gate": values["v(xcell.gate)"],
            "supply": -values["i(vcell)"], "input": values["i(vinput)"], "output": values["i(vout)"]}


def op_figures(setup, point, folder, devices):
    vectors = [f"@{d.internal}[{parameter}]" for d in devices for parameter in ("vds", "vdsat")]
    deck = write_deck(setup, point, folder, "op.cir", "op",
                      device_prints=core.print_lines(vectors, f"{point.tag}_devices.txt"))
    core.run_ngspice(point, folder, deck)
    nodes = node_values(point, folder / f"{point.tag}_op.txt")
    if abs(nodes["input"] / point.current - 1) > 1e-6:
        raise BenchError(f"{point.label}: the input source drove {nodes['input']:.6g} A")
    check_state(point, nodes["offset"], nodes["gate"])
    values = core.read_scalars(folder / f"{point.tag}_devices.txt")
    (vds, vds_device), (margin, margin_device) = least_headroom(devices, values)
    each = {d.instance: least_headroom([d], values) for d in devices}
    saturated, saturated_device = saturated_headroom(devices, values)
    return dict(nodes, own=own_current(setup.kind.copies_from_supply, nodes["supply"], nodes["input"],
                                       nodes["output"]),
                least_vds=vds, least_vds_device=vds_device, least_margin=margin, least_margin_device=margin_device,
                saturated_margin=saturated, saturated_margin_device=saturated_device,
                devices={name: [figure[0][0], figure[1][0]] for name, figure in each.items()},
                kinds=device_kinds(devices))


def loop_figures(setup, point, folder, operating):
    broken = broken_cell(setup.netlist, setup.kind.subcircuit, folder)
    deck = write_deck(setup, point, folder, "loop.cir", "loop", netlist=broken, probe=PROBE_NODE,
                      voltage_probe=VOLTAGE_PROBE, current_probe=CURRENT_PROBE, per_decade=AC_PER_DECADE,
                      start=f"{AC_START:g}", stop=f"{AC_STOP:g}")
    core.run_ngspice(point, folder, deck)
    nodes = node_values(point, folder / f"{point.tag}_loop_op.txt")
    for name in ("offset", "gate"):
        if abs(nodes[name] - operating[name]) > LOOP_OP_MOVE_MAX:
            raise BenchError(f"{point.label}: the loop break moved the {name} by "
                             f"{(nodes[name] - operating[name]) * 1e3:.3f} mV")
    return read_loop(point, folder / f"{point.tag}_loop_v.txt", folder / f"{point.tag}_loop_i.txt")


def read_loop(point, voltage_path, current_path):
    """Margins of the loop from the records of the voltage and the current injection."""
    try:
        frequency, voltage_run = read_complex(voltage_path, 3)
        other, current_run = read_complex(current_path, 3)
        if len(other) != len(frequency) or np.any(other != frequency):
            raise CheckError("the two injections ran at different frequencies")
        return margins(frequency, double_injection(frequency, voltage_run, current_run))
    except CheckError as error:
        raise BenchError(f"{point.label}: {error}") from None


def step_timing(unity_hz):
    """Step time, record length and time step of the step bench for a loop's unity-gain frequency."""
    if not (math.isfinite(unity_hz) and unity_hz > 0):
        raise BenchError(f"no step record for a unity-gain frequency of {unity_hz!r} Hz")
    constant = 1 / (2 * math.pi * unity_hz)
    step_time = STEP_DELAY_CONSTANTS * constant
    # rounded as the deck prints them, so that the record's end is checked against the deck's own stop
    return tuple(float(f"{value:.6g}") for value in (step_time, step_time + STEP_RECORD_CONSTANTS * constant,
                                                     constant / STEP_SAMPLES_PER_CONSTANT))


def step_figures(setup, point, folder, unity_hz):
    step_time, stop, resolution = step_timing(unity_hz)
    stepped = point.current * (1 + STEP_FRACTION)
    deck = write_deck(setup, point, folder, "step.cir", "step", stepped=f"{stepped:.9g}",
                      step_time=f"{step_time:.6g}", edge=f"{STEP_EDGE:g}", tstep=f"{resolution:.6g}",
                      tstop=f"{stop:.6g}")
    core.run_ngspice(point, folder, deck)
    return read_step(point, folder / f"{point.tag}_step.txt", step_time, stop)


def read_step(point, path, step_time, stop):
    """Overshoot and settling of the output current, from a record that must reach `stop` and settle."""
    try:
        waves = step.read_wrdata(path, ("output_current", "v(in)", "v(xcell.gate)"))
        if waves["time"][-1] < stop * (1 - 1e-6):
            raise CheckError(f"the record stops at {waves['time'][-1]:.6g} s, not at {stop:.6g} s")
        response = step.step_response(waves["time"], waves["output_current"], step_time)
    except CheckError as error:
        raise BenchError(f"{point.label}: {error}") from None

    # step_response takes a tail that moves by less than its band over its final window as settled,
    # so the two halves of the record's final window must also agree
    record = stop - step_time
    start, middle = stop - STEP_FINAL_WINDOW * record, stop - STEP_FINAL_WINDOW / 2 * record
    try:
        halves = [step.window_mean(waves["time"], waves["output_current"], window, "final")
                  for window in ((start, middle), (middle, stop))]
    except CheckError as error:
        raise BenchError(f"{point.label}: {error}") from None
    drift = (halves[1] - halves[0]) / response.change
    if not abs(drift) <= STEP_DRIFT_MAX:
        raise BenchError(f"{point.label}: the output current still moves by {drift * 100:.2g} % of its step "
                         "over the end of the record, so it has not settled")
    expected = STEP_FRACTION * point.current
    if not 0.5 < response.change / expected < 1.5:
        raise BenchError(f"{point.label}: the output moved by {response.change * 1e9:.4g} nA where the input "
                         f"moved by {expected * 1e9:.4g} nA")
    return {"overshoot_pct": response.overshoot_pct, "settling_time": response.settling_time,
            "change": response.change, "record": stop - step_time,
            "input_excursion": float(np.max(np.abs(waves["v(in)"] - waves["v(in)"][0])))}


def sweep_grid():
    return SWEEP_START * 10 ** (np.arange(SWEEP_DECADES * SWEEP_PER_DECADE + 1) / SWEEP_PER_DECADE)


def copy_figures(point, inputs, outputs, offsets, gates):
    """Worst copy error from COPY_LOW to COPY_HIGH and the error at the sweep's first point."""
    grid = sweep_grid()
    if len(inputs) != len(grid):
        raise BenchError(f"{point.label}: the sweep holds {len(inputs)} points where {len(grid)} were asked for")
    if np.any(np.abs(np.asarray(inputs) / grid - 1) > 1e-4):
        k = int(np.argmax(np.abs(np.asarray(inputs) / grid - 1)))
        raise BenchError(f"{point.label}: the sweep drove {inputs[k]:.6g} A where {grid[k]:.6g} A was asked for")
    for k, (offset, gate) in enumerate(zip(offsets, gates)):
        check_state(point, offset, gate, f"at {inputs[k] * 1e9:.3g} nA")
    try:
        worst = ratio.worst_copy_error(inputs, outputs, 1, COPY_LOW, COPY_HIGH)
        first = ratio.ratio_error_pct(inputs[0], outputs[0], 1)
    except CheckError as error:
        raise BenchError(f"{point.label}: {error}") from None
    return {"worst_pct": worst.error_pct, "worst_at": worst.input_current, "first_pct": first,
            "first_at": float(inputs[0]), "largest_offset": float(np.max(np.abs(offsets)))}


def sweep_figures(setup, point, folder):
    deck = write_deck(setup, point, folder, "sweep.cir", "sweep", start_current=f"{SWEEP_START:g}",
                      per_decade=SWEEP_PER_DECADE, last_step=SWEEP_DECADES * SWEEP_PER_DECADE)
    core.run_ngspice(point, folder, deck)
    return read_sweep(point, folder / f"{point.tag}_sweep.txt")


def read_sweep(point, path):
    names = ("input_current", "output_current", "offset", "gate")
    try:
        record = ratio.read_record(path, names)
    except CheckError as error:
        raise BenchError(f"{point.label}: {error}") from None
    return copy_figures(point, *(record[name] for name in names))


def measure_point(setup, point, folder):
    """Operating point, loop gain and step of one cell at one corner, temperature and input current.

    Each stage that fails leaves its error in place of its figures, and a stage that needs an
    earlier one that failed is not run.
    """
    figures = {}
    devices = cell_devices(setup.netlist, setup.kind.subcircuit)
    stages = (("op", lambda: op_figures(setup, point, folder, devices)),
              ("loop", lambda: loop_figures(setup, point, folder, figures["op"])),
              ("step", lambda: step_figures(setup, point, folder, figures["loop"]["unity_hz"])))
    for stage, function in stages:
        try:
            figures[stage] = function()
        except BenchError as error:
            text = str(error)
            figures[stage] = BenchError(text if text.startswith(point.label) else f"{point.label}: {text}")
            break
    return figures


# DISPATCH

class Workers:
    """Hand each job a folder of its own under the build folder."""

    def __init__(self, count, build):
        self.folders = queue.Queue()
        for k in range(count):
            folder = build / f"worker{k}"
            folder.mkdir(parents=True, exist_ok=True)
            self.folders.put(folder)

    def run(self, function, setup, point):
        folder = self.folders.get()
        try:
            started = time.monotonic()
            try:
                result = function(setup, point, folder)
            except BenchError as error:
                text = str(error)
                result = BenchError(text if text.startswith(point.label) else f"{point.label}: {text}")
            return result, time.monotonic() - started
        finally:
            self.folders.put(folder)


def run_all(setups, corners, currents, jobs, build):
    jobs_list = []
    for setup in setups:
        for corner, temperature in corners:
            jobs_list.append((sweep_figures, setup, Point(setup.cell, corner, temperature)))
            for current in currents:
                jobs_list.append((measure_point, setup, Point(setup.cell, corner, temperature, current)))
    workers = Workers(jobs, build)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(workers.run, function, setup, point): point for function, setup, point in jobs_list}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


# LIMITS

def offset_misses(point, figures):
    if not abs(figures["offset"]) <= INPUT_OFFSET_MAX:
        return [f"{point.label}: input node {figures['offset'] * 1e3:+.3f} mV from vref, beyond "
                f"{INPUT_OFFSET_MAX * 1e3:g} mV"]
    return []


def loop_misses(point, figures):
    if not figures["phase_margin"] >= PHASE_MARGIN_MIN:
        return [f"{point.label}: phase margin {figures['phase_margin']:.1f} deg, below {PHASE_MARGIN_MIN:g} deg"]
    return []


def step_misses(point, figures):
    if not figures["overshoot_pct"] <= STEP_OVERSHOOT_MAX_PCT:
        return [f"{point.label}: step overshoot {figures['overshoot_pct']:.1f} %, above "
                f"{STEP_OVERSHOOT_MAX_PCT:g} %"]
    return []


def copy_misses(point, figures):
    if not figures["worst_pct"] <= COPY_ERROR_MAX_PCT:
        return [f"{point.label}: copy error {figures['worst_pct']:.3f} % at {figures['worst_at'] * 1e9:.3g} nA, "
                f"above {COPY_ERROR_MAX_PCT:g} % from {COPY_LOW * 1e9:g} nA to {COPY_HIGH * 1e6:g} uA"]
    return []


STAGE_MISSES = {"op": offset_misses, "loop": loop_misses, "step": step_misses}


def misses(results):
    """Every figure past its limit, and every stage that could not run, as one line each."""
    found, failures = [], []
    for point, (figures, _) in ordered(results):
        if isinstance(figures, Exception):
            failures.append(str(figures))
        elif point.current is None:
            found += copy_misses(point, figures)
        else:
            # a stage after a failed one is not run and has no entry, and the failure is listed once
            for stage, check in STAGE_MISSES.items():
                value = figures.get(stage)
                if isinstance(value, Exception):
                    failures.append(f"{point.label}: {stage}: {str(value).removeprefix(point.label + ': ')}")
                elif value is not None:
                    found += check(point, value)
    return found, failures


# REPORTS

def ordered(results):
    return sorted(results.items(), key=lambda item: (item[0].cell, CORNERS.index(item[0].corner),
                                                     item[0].temperature, item[0].current or 0.0))


def entry(figures, stage, render):
    value = figures.get(stage) if isinstance(figures, dict) else figures
    if isinstance(figures, Exception) or isinstance(value, Exception):
        return "failed"
    if value is None:
        return "not run"
    return render(value)


def point_table(results, cell, currents, stage, render):
    rows = {}
    for point, (figures, _) in ordered(results):
        if point.cell == cell and point.current is not None:
            rows.setdefault((point.corner, point.temperature), {})[point.current] = entry(figures, stage, render)
    return core.table(["corner", "T (C)"] + [current_label(c) for c in currents],
                      [[corner, temperature] + [row.get(c, "not run") for c in currents]
                       for (corner, temperature), row in rows.items()])


def copy_table(results, cell):
    rows = []
    for point, (figures, _) in ordered(results):
        if point.cell == cell and point.current is None:
            if isinstance(figures, Exception):
                rows.append([point.corner, point.temperature] + ["failed"] * 4)
            else:
                rows.append([point.corner, point.temperature, f"{figures['worst_pct']:.3f}",
                             f"{figures['worst_at'] * 1e9:.3g}", f"{figures['first_pct']:.3f}",
                             f"{figures['largest_offset'] * 1e3:.3f}"])
    return core.table(["corner", "T (C)", f"worst from {COPY_LOW * 1e9:g} nA to {COPY_HIGH * 1e6:g} uA (%)",
                       "at (nA)", f"at {SWEEP_START * 1e9:g} nA (%)", "largest \\|in - ref\\| (mV)"], rows)


def device_table(results, cell):
    try:
        extremes, kinds = device_extremes(results, cell)
    except BenchError as error:
        return f"{error}."
    rows = [[name, kinds.get(name, ""), millivolts(vds), vds_where, millivolts(margin), margin_where]
            for name, ((vds, vds_where), (margin, margin_where)) in extremes.items()]
    return core.table(["device", "kind", "smallest \\|Vds\\| (mV)", "at", "smallest \\|Vds\\| - \\|Vdsat\\| (mV)",
                       "at"], rows)


def millivolts(value):
    return f"{value * 1e3:.0f}"


def report(results, cells, currents):
    kinds = (
        ("op", "Input node from vref, v(in) - v(ref) (mV)", lambda f: f"{f['offset'] * 1e3:+.3f}"),
        ("op", "Supply current I(vcell) / own current (nA)",
         lambda f: f"{f['supply'] * 1e9:.1f} / {f['own'] * 1e9:.1f}"),
        ("op", "Smallest \\|Vds\\| / smallest \\|Vds\\| - \\|Vdsat\\| over the cell's transistors (mV, device)",
         lambda f: f"{millivolts(f['least_vds'])} ({f['least_vds_device']}) / "
                   f"{millivolts(f['least_margin'])} ({f['least_margin_device']})"),
        ("op", "Smallest \\|Vds\\| - \\|Vdsat\\| of the devices that must saturate, diodes and self-cascode lower halves left out (mV, device)",
         lambda f: f"{millivolts(f['saturated_margin'])} ({f['saturated_margin_device']})"),
        ("loop", "Loop gain at MA's gate: phase margin (deg) / unity-gain frequency (kHz) / DC loop gain (dB) / "
                 "gain margin (dB)",
         lambda f: f"{f['phase_margin']:.1f} / {f['unity_hz'] / 1e3:.3g} / {f['dc_gain_db']:.0f} / "
                   + ("none" if math.isinf(f["gain_margin_db"]) else f"{f['gain_margin_db']:.1f}")),
        ("step", f"Output current after a +{STEP_FRACTION * 100:g} % input step: overshoot (%) / 2 % settling (us)",
         lambda f: f"{f['overshoot_pct']:.1f} / {f['settling_time'] * 1e6:.3g}"),
    )
    parts = []
    for cell in cells:
        for stage, title, render in kinds:
            parts += [f"### {CELLS[cell].subcircuit}: {title}", "", point_table(results, cell, currents, stage,
                                                                                 render), ""]
        parts += [f"### {CELLS[cell].subcircuit}: copy error \\|Iout/Iin - 1\\| over a sweep from "
                  f"{SWEEP_START * 1e9:g} nA to {SWEEP_START * 10 ** SWEEP_DECADES * 1e6:g} uA, output at vref", "",
                  copy_table(results, cell), ""]
        parts += [f"### {CELLS[cell].subcircuit}: headroom of each transistor over every point run", "",
                  device_table(results, cell), ""]
    return "\n".join(parts)


def serialisable(results):
    data = {}
    for point, (figures, seconds) in results.items():
        if isinstance(figures, Exception):
            value = str(figures)
        elif point.current is None:
            value = figures
        else:
            value = {stage: str(item) if isinstance(item, Exception) else item for stage, item in figures.items()}
        data[point.tag] = {"seconds": seconds, "figures": value}
    return data


# MAIN

def number(text):
    """A current such as 3e-8, 30n or 0.5u, in A."""
    match = re.fullmatch(r"([-+0-9.eE]+)([nu]?)", text.strip())
    try:
        value = float(match.group(1)) * {"": 1.0, "n": 1e-9, "u": 1e-6}[match.group(2)] if match else math.nan
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and 0 < value <= 1e-6):
        raise argparse.ArgumentTypeError(f"{text!r} is no current above 0 and at most 1 uA")
    return value


def parse(argv):
    parser = argparse.ArgumentParser(description="Run the active mirror cell bench at the kit's corners.")
    parser.add_argument("--cells", nargs="+", choices=sorted(CELLS), default=sorted(CELLS))
    parser.add_argument("--points", nargs="+", default=None, help="corner:temperature pairs, such as tt:27")
    parser.add_argument("--currents", nargs="+", type=number, default=list(CURRENTS),
                        help="input currents, such as 1n 30n 0.5u (default 1 nA, 30 nA and 500 nA)")
    parser.add_argument("--jobs", type=int, default=MAX_WORKERS, help=f"ngspice runs at once (at most {MAX_WORKERS})")
    parser.add_argument("--build", type=Path, default=BUILD, help="the folder for runs and tables")
    parser.add_argument("--vref", type=float, default=VREF, help=f"the voltage of ref and out (default {VREF:g} V)")
    parser.add_argument("--cell-netlist", action="append", default=[], metavar="CELL=PATH",
                        help="another netlist for a cell, for a study")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= MAX_WORKERS:
        parser.error(f"--jobs must lie between 1 and {MAX_WORKERS}")
    if not 0 < arguments.vref < VDD:
        parser.error(f"--vref must lie inside the {VDD:g} V supply")
    netlists = dict(NETLISTS)
    for item in arguments.cell_netlist:
        cell, _, path = item.partition("=")
        if cell not in CELLS or not path:
            parser.error(f"--cell-netlist {item}: give CELL=PATH with CELL one of {', '.join(sorted(CELLS))}")
        if not Path(path).is_file():
            parser.error(f"--cell-netlist {item}: no such file")
        netlists[cell] = Path(path).resolve()
    arguments.netlists = netlists
    corners = [(c, t) for c in CORNERS for t in TEMPERATURES]
    if arguments.points:
        try:
            chosen = [(c, int(t)) for c, t in (p.split(":") for p in arguments.points)]
        except ValueError:
            parser.error("--points takes corner:temperature pairs, such as tt:27")
        unknown = [f"{c}:{t}" for c, t in chosen if (c, t) not in corners]
        if unknown:
            parser.error(f"--points {' '.join(unknown)}: not a corner and temperature of this bench")
        corners = [point for point in corners if point in chosen]
    arguments.corners = corners
    arguments.currents = sorted(set(arguments.currents))
    return arguments


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def main(argv=None):
    arguments = parse(argv)
    started = time.monotonic()
    build = arguments.build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    cells = [cell for cell in sorted(CELLS) if cell in arguments.cells]
    try:
        setups = [make_setup(cell, arguments.netlists[cell], arguments.vref, build / "netlists") for cell in cells]
    except BenchError as error:
        print(f"run.py: error: {error}", file=sys.stderr)
        return 1
    results = run_all(setups, arguments.corners, arguments.currents, arguments.jobs, build)
    found, failures = misses(results)

    command = "PYTHONPATH=src .venv/bin/python benches/mirror_cell/run.py " + " ".join(
        argv if argv is not None else sys.argv[1:])
    netlists = ", ".join(f"{CELLS[s.cell].subcircuit} from {s.source} (sha256 {digest(s.netlist)})" for s in setups)
    body = [f"`{command.strip()}`", "", f"Cells: {netlists}. vref = {arguments.vref:g} V, Iq_ref = "
            f"{IQ_REF * 1e9:g} nA, bias diodes `{setups[0].bias_n}` and `{setups[0].bias_p}`.", ""]
    body += [f"{s.source} was written again during the run. The figures are those of the copy taken at the "
             f"start, {s.netlist}.\n" for s in setups if digest(s.source) != digest(s.netlist)]
    body.append(report(results, cells, arguments.currents))
    body += ["Misses against the limits:"] + ([f"- {miss}" for miss in found] or ["- none"]) + [""]
    if failures:
        body += ["Points that could not run, each a miss:"] + [f"- {failure}" for failure in failures] + [""]
    longest = max((seconds for _, seconds in results.values()), default=0.0)
    body.append(f"Longest single job {longest:.0f} s, whole run {time.monotonic() - started:.0f} s.")
    text = "\n".join(body) + "\n"
    (build / "tables.md").write_text(text)
    (build / "results.json").write_text(json.dumps(serialisable(results), indent=1, default=float))
    print(text)
    return 1 if found or failures else 0


if __name__ == "__main__":
    sys.exit(main())
