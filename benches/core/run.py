#!/usr/bin/env python3

import argparse
import concurrent.futures
import json
import math
import os
import queue
import re
import shutil
import string
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rastermatch.checks import CheckError, fft, step
from rastermatch.checks.loop import double_injection, margins, read_complex
from rastermatch.kit import model_library as kit_library

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "core"
CORE = ROOT / "netlist" / "core.spice"  # written by rastermatch.circuits from design/sizes.toml
ORA = ROOT / "netlist" / "ora.spice"  # written by rastermatch.circuits; benches/core/ideal_ora.spice for the study
STUDY = ""
BENCH = HERE / "bench.spice"

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20, 27, 85)
MAX_WORKERS = 4
RUN_TIMEOUT = 1800
IQ_REF = 30e-9
FREQUENCY = 1e3
SETTLING_PERIODS = 2
MEASURED_PERIODS = 4
HARMONICS = range(2, 10)

# targets
IQ_RATIO_LOW = 0.5
IQ_RATIO_HIGH = 2.0
THD_LIMIT_PCT = 0.1
PHASE_MARGIN_MIN = 45.0
OWN_CURRENT_MAX = 0.3e-6
ORA_CURRENT_MAX = 0.4e-6  # both ORAs at tt 27 C
INPUT_OFFSET_MAX = 1e-3  # input node from vref at zero input
FALSE_INPUT_OFFSET = 0.05  # an input node this far from vref is a false operating point
STEP_OVERSHOOT_MAX_PCT = 20.0
STEP_CURRENT = 10e-9

# TOP CODE
# The compressor sources move by Vgain/kappa_s, so that the compressor carries Iq/G. G is the
# 20 dB gain span of the specification, and kappa_s that of design/devices.toml at 1 nA per square.
TOP_CODE_FULL_GAIN = 10.0
TOP_CODE_GAIN = TOP_CODE_FULL_GAIN  # the compressor's share; the rest would move the expander sources
DEVICES_TOML = ROOT / "design" / "devices.toml"
BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
THD_POINTS = {(corner, 27) for corner in CORNERS} | {("fs", 85), ("ss", -20)}


class BenchError(RuntimeError):
    pass


# CORE NETLIST

@dataclass
class Device:
    instance: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    owner: str = "xcore"

    @property
    def group(self):
        return self.instance.split("_")[0][1:].upper()

    @property
    def internal(self):
        return f"m.{self.owner}.{self.instance}.msky130_fd_pr__{self.model}"

    @property
    def label(self):
        return self.instance if self.owner == "xcore" else f"{self.owner}.{self.instance}"


@dataclass
class Core:
    ports: list
    devices: list = field(default_factory=list)


def read_core(path=None, subckt="core", owners=("xcore",), allow_empty=False):
    """Ports and kit transistors of one subcircuit, once for each instance of it in the bench."""
    path = path or CORE
    ports = None
    inside = False
    devices = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
            if inside:
                ports = words[2:]
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and "fet_01v8" in line:
            model = next(w for w in words if w.startswith("sky130_fd_pr__"))
            parameters = dict(w.split("=") for w in words if "=" in w)
            for owner in owners:
                devices.append(Device(words[0].lower(), model.removeprefix("sky130_fd_pr__"), *words[1:5],
                                      float(parameters["w"]), float(parameters["l"]), owner))
    if ports is None:
        raise BenchError(f"{path} has no .subckt {subckt} line")
    if not devices and not allow_empty:
        raise BenchError(f"{path} has no kit transistors")
    return Core(ports, devices)


def read_oras():
    """The transistors of both ORAs; none where the bench's ideal ORA stands in."""
    return read_core(ORA, "ora", ("xorap", "xoran"), allow_empty=True).devices


def check_bench_ports(core):
    for raw in BENCH.read_text().splitlines():
        words = raw.split()
        if words and words[0].lower() == "xcore":
            if len(words) - 2 != len(core.ports) or words[-1] != "core":
                raise BenchError("the xcore line of bench.spice does not match the core's ports")
            return
    raise BenchError("bench.spice has no xcore line")


# NGSPICE

@dataclass(frozen=True)
class Point:
    bench: str
    corner: str
    temperature: int
    variant: str = ""

    @property
    def tag(self):
        temperature = f"m{-self.temperature}" if self.temperature < 0 else f"{self.temperature}"
        variant = re.sub(r"[^a-z0-9]+", "", self.variant.lower())
        return "_".join(filter(None, (self.bench, variant, self.corner, temperature)))

    @property
    def label(self):
        return f"{self.corner} {self.temperature} C" + (f" ({self.variant})" if self.variant else "")


def model_library():
    return kit_library(BenchError)


def write_deck(point, folder, template, values, name=None):
    values = dict(values)
    core = values.pop("core", CORE)
    text = string.Template((HERE / template).read_text()).substitute(
        library=model_library(), corner=point.corner, temperature=point.temperature,
        core=core, ora=ORA, bench=BENCH, tag=point.tag, **values)
    deck = folder / (name or f"{point.tag}.cir")
    deck.write_text(text)
    return deck


def run_ngspice(point, folder, deck):
    shutil.copyfile(HERE / "spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=RUN_TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{point.label}: ngspice did not finish within {RUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{point.tag}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{point.label}: ngspice exited with status {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if ("error" in lowered and "gmin" not in lowered) or "singular matrix" in lowered \
                or "timestep too small" in lowered or "no convergence" in lowered:
            raise BenchError(f"{point.label}: ngspice reported {line.strip()!r}")
    return log


SCALAR = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_scalars(path):
    if not path.is_file():
        raise BenchError(f"ngspice output {path.name} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = SCALAR.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BenchError(f"{path.name}: no finite number in {line.strip()!r}")
            name = match.group(1).lower()
            if name in values:
                raise BenchError(f"{path.name}: {name} is printed twice")
            values[name] = value
        elif line.strip():
            raise BenchError(f"{path.name}: unparsed line {line.strip()!r}")
    if not values:
        raise BenchError(f"{path.name} holds no values")
    return values


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise BenchError(f"ngspice output {path.name} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no rows")
    header = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != len(header) or len(header) != len(names) + 1:
        raise BenchError(f"{path.name}: {len(header)} columns where {len(names) + 1} were asked for")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds NaN or inf")
    columns = {"x": data[:, 0]}
    columns.update({name: data[:, k + 1] for k, name in enumerate(names)})
    return columns


# FIGURES

def device_vectors(core):
    vectors = []
    for device in core.devices:
        vectors += [f"@{device.internal}[{parameter}]" for parameter in ("id", "vdsat", "vds")]
    return vectors


def print_lines(vectors, path, per_line=12):
    """ngspice print commands that append the vectors to one file, a few per line."""
    lines = []
    for k in range(0, len(vectors), per_line):
        redirect = ">" if k == 0 else ">>"
        lines.append(f"print {' '.join(vectors[k:k + per_line])} {redirect} {path}")
    return "\n".join(lines)


def check_state(point, nodes, state="zero input"):
    """Refuse an operating point that lies outside the supply or has its rails crossed."""
    missing = [name for name in ("vsn", "vref", "vsp", "vip", "vin") if name not in nodes]
    if missing:
        raise BenchError(f"{point.label}: no value of {', '.join(missing)} at {state}")
    v = {name: nodes[name] for name in ("vsn", "vref", "vsp", "vip", "vin")}
    if not (0 < v["vsn"] < v["vref"] < v["vsp"] < 1.2) or not all(0 <= v[n] <= 1.2 for n in ("vip", "vin")):
        raise BenchError(f"{point.label}: false operating point at {state} (" +
                         ", ".join(f"{n} = {x:.3f} V" for n, x in v.items()) + ")")
    # an input node far from vref means the ORA lost its loop, whatever the rails say
    for node in ("iip", "iin"):
        if node not in nodes:
            raise BenchError(f"{point.label}: no value of {node} at {state}")
        if abs(nodes[node] - v["vref"]) > FALSE_INPUT_OFFSET:
            raise BenchError(f"{point.label}: false operating point at {state} ({node} is "
                             f"{(nodes[node] - v['vref']) * 1e3:.0f} mV from vref)")


def group_current(devices, values, group):
    members = [d for d in devices if d.group == group]
    if not members:
        raise BenchError(f"no devices in group {group}")
    return sum(values[f"@{d.internal}[id]".lower()] for d in members)


def device_headroom(core, devices):
    """|Vds| and |Vds| - |Vdsat| of every device."""
    return {d.label: (abs(devices[f"@{d.internal}[vds]".lower()]),
                      abs(devices[f"@{d.internal}[vds]".lower()]) - abs(devices[f"@{d.internal}[vdsat]".lower()]))
            for d in core.devices}


def headroom(core, devices):
    """Smallest |Vds| and smallest |Vds| - |Vdsat| over the devices that are not diodes."""
    rows = []
    for device in core.devices:
        if device.drain == device.gate:
            continue
        vds = abs(devices[f"@{device.internal}[vds]".lower()])
        vdsat = abs(devices[f"@{device.internal}[vdsat]".lower()])
        rows.append((vds, vds - vdsat, device.label))
    if not rows:
        raise BenchError("no device that is not a diode")
    least_vds = min(rows)
    least_margin = min(rows, key=lambda row: row[1])
    return least_vds, least_margin


def mean_over(time_axis, signal, start):
    mask = time_axis >= start
    return np.trapezoid(signal[mask], time_axis[mask]) / (time_axis[mask][-1] - time_axis[mask][0])


# BENCHES

def common_values(**extra):
    values = {"iq_ref": f"{IQ_REF:g}", "drain_offset_n": "0", "drain_offset_p": "0", "displace_n": "0",
              "displace_p": "0"}
    values.update(extra)
    return values


OP_RAMP = 100e-6
OP_HOLD = 200e-6
OP_STEP = 1e-6
OP_NODES = ("vsn", "vsp", "vref", "vip", "vin", "iip", "iin")


def read_table(path):
    """Every column of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    if not path.is_file():
        raise BenchError(f"ngspice output {path.name} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds fewer than two rows")
    header = [name.lower() for name in lines[0].split()]
    if len(set(header)) != len(header):
        raise BenchError(f"{path.name}: a column name repeats")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != len(header):
        raise BenchError(f"{path.name}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name} holds NaN or inf")
    return {name: data[:, k] for k, name in enumerate(header)}


def values_at(table, moment):
    """Every column at the last sample at or before the moment."""
    time_axis = table.get("time")
    if time_axis is None:
        raise BenchError("the table has no time column")
    if not time_axis[0] <= moment <= time_axis[-1] * (1 + 1e-6):
        raise BenchError(f"the table runs from {time_axis[0]:g} to {time_axis[-1]:g} s, not through {moment:g} s")
    k = int(np.searchsorted(time_axis, moment * (1 + 1e-9), side="right")) - 1
    return {name: float(column[k]) for name, column in table.items() if name != "time"}


def op_bench(point, folder, core):
    oras = Core(["in"], read_oras())
    vectors = device_vectors(core) + device_vectors(oras)
    moments = {"plus": OP_RAMP + OP_HOLD, "minus": 3 * OP_RAMP + 2 * OP_HOLD}
    values = common_values(zero_device_prints=print_lines(vectors, f"{point.tag}_zero_devices.txt"),
                           saved=" ".join([f"v({node})" for node in OP_NODES] + vectors), ramp=f"{OP_RAMP:g}",
                           plus_end=f"{moments['plus']:g}", swing_end=f"{moments['plus'] + 2 * OP_RAMP:g}",
                           minus_end=f"{moments['minus']:g}", tstep=f"{OP_STEP:g}")
    run_ngspice(point, folder, write_deck(point, folder, "op.cir", values))
    table = read_table(folder / f"{point.tag}_tran.txt")
    states = {"zero": (read_scalars(folder / f"{point.tag}_zero_nodes.txt"),
                       read_scalars(folder / f"{point.tag}_zero_devices.txt"))}
    for state, moment in moments.items():
        sample = values_at(table, moment)
        states[state] = ({node: sample[f"v({node})"] for node in OP_NODES}, sample)
    figures = {}
    for state in ("zero", "plus", "minus"):
        nodes, devices = states[state]
        check_state(point, nodes, state)
        (vds, _, vds_device), (_, margin, margin_device) = headroom(core, devices)
        figures[state] = {
            "vsn": nodes["vsn"], "vsp": nodes["vsp"], "vref": nodes["vref"],
            "vip": nodes["vip"], "vin": nodes["vin"],
            "least_vds": vds, "least_vds_device": vds_device,
            "least_margin": margin, "least_margin_device": margin_device,
            "devices": device_headroom(core, devices),
            "i_n1": group_current(core.devices, devices, "N1"),
            "i_p1": group_current(core.devices, devices, "P1"),
            "i_pass_p": group_current(core.devices, devices, "PS"),
            "i_pass_n": group_current(core.devices, devices, "NS"),
            "input_offset": (nodes["iip"] - nodes["vref"], nodes["iin"] - nodes["vref"]),
        }
        if oras.devices:
            (vds, _, vds_device), (_, margin, margin_device) = headroom(oras, devices)
            figures[state].update({"ora_least_vds": vds, "ora_least_vds_device": vds_device,
                                   "ora_least_margin": margin, "ora_least_margin_device": margin_device,
                                   "ora_devices": device_headroom(oras, devices)})
        if state == "zero":
            figures[state].update({
                "iq_ratio": figures[state]["i_n1"] / IQ_REF,
                "stack_error": nodes["xcore.xp"] - nodes["xcore.xn"],
                "replica": group_current(core.devices, devices, "RN"),
                "divider": group_current(core.devices, devices, "VT") if any(d.group == "VT" for d in core.devices)
                else 0.0,
                "own": sum(group_current(core.devices, devices, g) for g in ("PT", "NT", "PC", "NC")),
                "bias": sum(group_current(core.devices, devices, g) for g in ("BN", "BP")),
                "off_rail": nodes["voffrail#branch"], "off_vdd": nodes["voffvdd#branch"],
            })
            if oras.devices:
                figures[state]["ora_current"] = sum(group_current(oras.devices, devices, g) for g in ("MT", "MN"))
    return figures


def dc_bench(point, folder, core):
    run_ngspice(point, folder, write_deck(point, folder, "dc.cir", common_values()))
    small = read_scalars(folder / f"{point.tag}_ac.txt")
    columns = read_columns(folder / f"{point.tag}_dc.txt",
                           ["drive", "iop", "ion", "vsp", "vsn", "vref", "vip", "vin", "iip", "iin"])
    time_axis = columns["x"]
    for k in (0, int(np.argmax(columns["drive"])), int(np.argmin(columns["drive"]))):
        check_state(point, {name: columns[name][k] for name in ("vsn", "vref", "vsp", "vip", "vin", "iip", "iin")},
                    f"{2 * columns['drive'][k]:+.2f} uA differential input")
    if time_axis[-1] < 4e-3 * 0.999:
        raise BenchError(f"{point.label}: the sweep stopped at {time_axis[-1]:g} s")
    differential_in = 2e-6 * columns["drive"]
    differential_out = columns["iop"] - columns["ion"]
    gain = small["real(small)"]
    rising = time_axis <= 1e-3
    falling = (time_axis >= 1e-3) & (time_axis <= 3e-3)
    plus = differential_out[np.argmax(columns["drive"])]
    minus = differential_out[np.argmin(columns["drive"])]
    error = differential_out - gain * differential_in
    # the same input met on the way up and on the way down
    grid = np.linspace(0, 1, 101)
    up = np.interp(grid, columns["drive"][rising], differential_out[rising])
    down_drive = columns["drive"][falling][::-1]
    down = np.interp(grid, down_drive, differential_out[falling][::-1])
    return {
        "gain_zero": gain, "gain_zero_imag": small["imag(small)"],
        "gain_full_scale": (plus - minus) / 4e-6,
        "worst_deviation": float(np.max(np.abs(error))),
        "hysteresis": float(np.max(np.abs(up - down))),
        "vsp_range": float(np.ptp(columns["vsp"])), "vsn_range": float(np.ptp(columns["vsn"])),
    }


def thd_bench(point, folder, core, drain_offset_n=0.0, drain_offset_p=0.0):
    members = [d for d in core.devices if d.group == "N1"]
    vectors = [f"@{d.internal}[id]" for d in members] + ["v(vsp)", "v(vsn)", "v(vref)", "v(vip)", "v(vin)",
                                                         "v(xcore.xp)", "v(xcore.xn)", "v(iip)", "v(iin)"]
    values = common_values(
        drain_offset_n=f"{drain_offset_n:g}", drain_offset_p=f"{drain_offset_p:g}",
        op_prints=print_lines(vectors, f"{point.tag}_op.txt"), frequency=f"{FREQUENCY:g}",
        step="0.5u", stop=f"{(SETTLING_PERIODS + MEASURED_PERIODS) / FREQUENCY:g}")
    run_ngspice(point, folder, write_deck(point, folder, "thd.cir", values))
    quiescent = read_scalars(folder / f"{point.tag}_op.txt")
    check_state(point, {name[2:-1]: value for name, value in quiescent.items() if name.startswith("v(")})
    names = ["iop", "ion", "supply", "nhold", "vsp", "vsn", "xp", "xn", "iip", "iin", "vref"]
    columns = read_columns(folder / f"{point.tag}_tran.txt", names)
    time_axis = columns["x"]
    start = SETTLING_PERIODS / FREQUENCY
    if time_axis[-1] < start + MEASURED_PERIODS / FREQUENCY * 0.999:
        raise BenchError(f"{point.label}: the transient stopped at {time_axis[-1]:g} s")
    differential = columns["iop"] - columns["ion"]
    try:
        spectrum = fft.measure_spectrum(time_axis, differential, FREQUENCY, MEASURED_PERIODS, SETTLING_PERIODS,
                                        max(HARMONICS))
        thd = fft.thd_percent(spectrum, HARMONICS)
    except CheckError as error:
        raise BenchError(f"{point.label}: {error}") from None
    fundamental = spectrum.fundamental
    mask = time_axis >= start
    sag = {name: float(np.max(np.abs(columns[name][mask] - quiescent[f"v({name})"]))) for name in ("vsp", "vsn")}
    stack = columns["xp"] - columns["xn"]
    return {
        "thd_pct": thd, "gain": fundamental / 2e-6,
        "idd": mean_over(time_axis, columns["supply"], start),
        "idd_with_nhold": mean_over(time_axis, columns["supply"] + columns["nhold"], start),
        "iq_ratio": sum(quiescent[f"@{d.internal}[id]".lower()] for d in members) / IQ_REF,
        "stack_zero": quiescent["v(xcore.xp)"] - quiescent["v(xcore.xn)"],
        "stack_peak": float(np.max(np.abs(stack[mask]))),
        "sag_vsp": sag["vsp"], "sag_vsn": sag["vsn"],
        "stack": quiescent["v(vsp)"] - quiescent["v(vsn)"],
        "input_swing": float(max(np.max(np.abs(columns[node][mask] - columns["vref"][mask])) for node in ("iip", "iin"))),
    }


RAMP_RISE = 100e-6
RAMP_STOP = 1e-3


def ramp_bench(point, folder, core):
    members = [d for d in core.devices if d.group == "N1"]
    currents = [f"@{d.internal}[id]" for d in members]
    nodes = ["v(vsp)", "v(vsn)", "v(vref)", "v(vip)", "v(vin)", "v(xcore.xp)", "v(xcore.xn)", "v(iip)", "v(iin)"]
    values = common_values(vectors=" ".join(currents + nodes), rise=f"{RAMP_RISE:g}", stop=f"{RAMP_STOP:g}",
                           step="0.5u", op_prints=print_lines(currents + nodes, f"{point.tag}_op.txt"))
    run_ngspice(point, folder, write_deck(point, folder, "ramp.cir", values))
    names = ["vdd"] + [f"n1_{k}" for k in range(len(members))] + ["vsp", "vsn", "vref", "vip", "vin", "xp", "xn",
                                                                  "iip", "iin"]
    columns = read_columns(folder / f"{point.tag}_tran.txt", names)
    operating = read_scalars(folder / f"{point.tag}_op.txt")
    check_state(point, {name[2:-1]: value for name, value in operating.items() if name.startswith("v(")},
                "full supply")
    time_axis = columns["x"]
    if time_axis[-1] < RAMP_STOP * 0.999:
        raise BenchError(f"{point.label}: the ramp stopped at {time_axis[-1]:g} s")
    check_state(point, {name: columns[name][-1] for name in ("vsn", "vref", "vsp", "vip", "vin", "iip", "iin")},
                "the end of the ramp")
    if abs(columns["vdd"][0]) > 1e-9:
        raise BenchError(f"{point.label}: the ramp did not start from 0 V")
    iq = sum(columns[f"n1_{k}"] for k in range(len(members))) / IQ_REF
    stack = columns["vsp"] - columns["vsn"]
    iq_op = sum(operating[f"@{d.internal}[id]".lower()] for d in members) / IQ_REF
    stack_op = operating["v(vsp)"] - operating["v(vsn)"]
    settled = (np.abs(iq / iq_op - 1) < 0.02) & (np.abs(stack - stack_op) < 2e-3)
    unsettled = np.nonzero(~settled)[0]
    if not len(unsettled):
        settle_time = time_axis[0]
    elif unsettled[-1] + 1 < len(time_axis):
        settle_time = time_axis[unsettled[-1] + 1]
    else:
        settle_time = math.inf
    return {"iq_ratio": float(iq[-1]), "iq_ratio_op": iq_op, "stack": float(stack[-1]), "stack_op": stack_op,
            "vref": float(columns["vref"][-1]), "settle_time": settle_time,
            "iq_peak": float(np.max(iq))}


# LOOP GAIN
# Each loop is broken at a gate by a zero source and a zero current source. Middlebrook's
# double injection gives T from the two runs without moving the operating point.

LOOPS = {
    "vsp regulator": ("v.xcore.vprobep", "i.xcore.iprobep", "xcore.xp", "xcore.xpf"),
    "vsn regulator": ("v.xcore.vproben", "i.xcore.iproben", "xcore.xn", "xcore.xnf"),
    "ORA": ("vprobeip", "iprobeip", "iip", "senseip"),
}
BREAKS = {"xpa_": ("xp", "xpf"), "xna_": ("xn", "xnf")}


def broken_core(folder):
    """Copy the core with both error amplifiers' sensing gates moved to probe nodes."""
    lines = []
    broken = set()
    closed = False
    for raw in CORE.read_text().splitlines():
        words = raw.split()
        if words and any(words[0].lower().startswith(prefix) for prefix in BREAKS):
            prefix = next(p for p in BREAKS if words[0].lower().startswith(p))
            node, probe = BREAKS[prefix]
            if words[2] != node:
                raise BenchError(f"{words[0]} does not sense {node}")
            words[2] = probe
            raw = " ".join(words)
            broken.add(prefix)
        if words and words[0].lower() == ".ends" and not closed:
            lines += ["* LOOP PROBES", "vprobep xpf xp dc 0 ac 0", "iprobep 0 xp dc 0 ac 0",
                      "vproben xnf xn dc 0 ac 0", "iproben 0 xn dc 0 ac 0"]
            closed = True
        lines.append(raw)
    missing = sorted(set(BREAKS) - broken)
    if missing or not closed:
        raise BenchError(f"{CORE.name}: cannot break the regulator loops; "
                         + (f"no instance {', '.join(missing)}" if missing else "no .ends"))
    path = folder / "core_broken.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def injections(tag, loops):
    lines = []
    for name in loops:
        voltage, current, x, f = LOOPS[name]
        stem = f"{tag}_{name.split()[0].lower()}"
        for kind, source in (("v", voltage), ("i", current)):
            lines += [f"alter @{source}[acmag]=1", "ac dec 40 10 1e9",
                      f"wrdata {stem}_{kind}.txt v({x}) v({f}) i({voltage})",
                      f"alter @{source}[acmag]=0"]
    return "\n".join(lines)


SETTLE_RAMP = 100e-6
SETTLE_STOP = 400e-6
SETTLE_STEP = 1e-6


def read_raw_end(path):
    """Node voltages at the last point of an ASCII raw file, by node name."""
    if not path.is_file():
        raise BenchError(f"ngspice output {path.name} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path.name} is not an ngspice ASCII raw file") from None
    variables = [line.split() for line in lines[start:start + count]]
    if points < 1 or len(variables) != count or any(len(v) < 3 for v in variables):
        raise BenchError(f"{path.name}: garbled variable list")
    block = [line for line in lines[values_at:] if line.strip()]
    if len(block) != points * count:
        raise BenchError(f"{path.name}: {len(block)} value lines where {points * count} were expected")
    if block[(points - 1) * count].split()[:1] != [str(points - 1)]:
        raise BenchError(f"{path.name}: the last point is not numbered {points - 1}")
    last = block[(points - 1) * count:points * count]
    try:
        numbers = [float(last[0].split()[1])] + [float(line.split()[0]) for line in last[1:]]
    except (ValueError, IndexError):
        raise BenchError(f"{path.name}: garbled values at the last point") from None
    if not all(math.isfinite(x) for x in numbers):
        raise BenchError(f"{path.name}: a value that is not a finite number")
    nodes = {}
    for (_, name, kind, *_), value in zip(variables, numbers):
        if kind == "voltage":
            name = name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name
            nodes[name.lower()] = value
    if not nodes:
        raise BenchError(f"{path.name} holds no node voltages")
    return nodes


def nodeset_lines(nodes):
    return "\n".join(f".nodeset v({name})={value:.9g}" for name, value in sorted(nodes.items()))


def kappa_s(device, corner, temperature, path=None):
    """kappa_s at 1 nA per square and L = 1 um from the characterisation."""
    path = path or DEVICES_TOML
    try:
        rows = tomllib.loads(path.read_text()).get(device, [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {path.name}: {error}") from None
    found = [row.get("kappa_s_1na") for row in rows if isinstance(row, dict) and row.get("l_um") == 1.0
             and row.get("corner") == corner and row.get("temperature_c") == temperature]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)) \
            or not 0 < found[0] <= 1:
        raise BenchError(f"{path.name} has no single kappa_s_1na for {device} at {corner} {temperature} C")
    return float(found[0])


def top_code_displacement(point, path=None):
    """Source displacements (V) of the NMOS and PMOS compressor devices at the top code."""
    thermal = BOLTZMANN_OVER_CHARGE * (point.temperature + 273.15)
    vgain = thermal * math.log(TOP_CODE_GAIN)
    return (vgain / kappa_s("nfet_01v8_lvt", point.corner, point.temperature, path),
            vgain / kappa_s("pfet_01v8_lvt", point.corner, point.temperature, path))


def loop_bench(point, folder, core, load=0.0, drive=0.0, loops=("vsp regulator", "vsn regulator", "ORA"),
               top_code=False):
    n1 = [d for d in core.devices if d.group == "N1"]
    displace_n, displace_p = top_code_displacement(point) if top_code else (0.0, 0.0)
    core_file = broken_core(folder)
    settled = dict(core=core_file, load=f"{load:g}", drive=f"{drive:g}", displace_n=f"{displace_n:.6g}",
                   displace_p=f"{displace_p:.6g}", ramp=f"{SETTLE_RAMP:g}", stop=f"{SETTLE_STOP:g}",
                   tstep=f"{SETTLE_STEP:g}")
    run_ngspice(point, folder, write_deck(point, folder, "settle.cir", common_values(**settled),
                                          f"{point.tag}_settle.cir"))
    nodesets = nodeset_lines(read_raw_end(folder / f"{point.tag}_settle.raw"))
    values = common_values(core=core_file, load=f"{load:g}", drive=f"{drive:g}", nodesets=nodesets,
                           injections=injections(point.tag, loops), displace_n=f"{displace_n:.6g}",
                           displace_p=f"{displace_p:.6g}",
                           n1_prints=print_lines([f"@{d.internal}[id]" for d in n1], f"{point.tag}_n1.txt"))
    run_ngspice(point, folder, write_deck(point, folder, "loop.cir", values))
    operating = read_scalars(folder / f"{point.tag}_op.txt")
    check_state(point, {name[2:-1]: value for name, value in operating.items()}, point.variant)
    figures = {"iq_ratio": sum(read_scalars(folder / f"{point.tag}_n1.txt").values()) / IQ_REF}
    for name in loops:
        stem = f"{point.tag}_{name.split()[0].lower()}"
        try:
            frequency, voltage_run = read_complex(folder / f"{stem}_v.txt", 3)
            _, current_run = read_complex(folder / f"{stem}_i.txt", 3)
            figures[name] = margins(frequency, double_injection(frequency, voltage_run, current_run))
        except CheckError as error:
            raise BenchError(f"{point.label}: {error}") from None
    return figures


STEP_TIME = 20e-6
STEP_STOP = 120e-6
STEP_RESOLUTION = 20e-9


def step_bench(point, folder, core):
    n1 = [f"@{d.internal}[id]" for d in core.devices if d.group == "N1"]
    p1 = [f"@{d.internal}[id]" for d in core.devices if d.group == "P1"]
    if not n1 or not p1:
        raise BenchError("the core has no N1 or no P1")
    # the compressor's current out of the input node, N1 sinking and P1 sourcing
    icomp = " + ".join(n1) + " - " + " - ".join(p1)
    values = common_values(step_current=f"{STEP_CURRENT:g}", step_time=f"{STEP_TIME:g}", tstep=f"{STEP_RESOLUTION:g}",
                           tstop=f"{STEP_STOP:g}", n1_vectors=" ".join(n1), p1_vectors=" ".join(p1), icomp=icomp)
    run_ngspice(point, folder, write_deck(point, folder, "step.cir", values))
    operating = read_scalars(folder / f"{point.tag}_op.txt")
    check_state(point, {name[2:-1]: value for name, value in operating.items()})
    try:
        waves = step.read_wrdata(folder / f"{point.tag}_step.txt", ("icomp", "v(vip)", "v(iip)"))
        current = step.step_response(waves["time"], waves["icomp"], STEP_TIME)
        gate = step.step_response(waves["time"], waves["v(vip)"], STEP_TIME)
    except CheckError as error:
        raise BenchError(f"{point.label}: {error}") from None
    return {"overshoot_pct": current.overshoot_pct, "settling_time": current.settling_time,
            "change": current.change, "gate_change": gate.change, "gate_overshoot_pct": gate.overshoot_pct,
            "input_excursion": float(np.max(np.abs(waves["v(iip)"] - waves["v(iip)"][0])))}


# DISPATCH

class Workers:
    """Hand each ngspice run a folder of its own under build/core."""

    def __init__(self, count):
        self.folders = queue.Queue()
        for k in range(count):
            folder = BUILD / f"worker{k}"
            folder.mkdir(parents=True, exist_ok=True)
            self.folders.put(folder)

    def run(self, function, point, *arguments, **keywords):
        folder = self.folders.get()
        try:
            started = time.monotonic()
            result = function(point, folder, *arguments, **keywords)
            return result, time.monotonic() - started
        except BenchError as error:
            if str(error).startswith(point.label):
                raise
            raise BenchError(f"{point.label}: {error}") from None
        finally:
            self.folders.put(folder)


def run_points(points, function, jobs, core, keywords=lambda point: {}):
    workers = Workers(jobs)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(workers.run, function, point, core, **keywords(point)): point for point in points}
        for future in concurrent.futures.as_completed(futures):
            point = futures[future]
            try:
                results[point] = future.result()
            except BenchError as error:
                results[point] = (error, 0.0)
    return results


def all_points(bench):
    return [Point(bench, corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]


def pick(points, selected):
    picked = [p for p in points if selected is None or (p.corner, p.temperature) in selected]
    if not picked:
        raise BenchError("none of the chosen points is a point of this bench")
    return picked


# REPORTS

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def ordered(results):
    return sorted(results.items(), key=lambda item: (CORNERS.index(item[0].corner), item[0].temperature))


def nano(value):
    return f"{value * 1e9:.1f}"


def milli(value):
    return f"{value * 1e3:.1f}"


STATE_NAMES = {"zero": "zero input", "plus": "+1 uA", "minus": "-1 uA"}


def report_op(results):
    quiescent, headroom_rows, offcurrent = [], [], []
    for point, (figures, _) in ordered(results):
        if isinstance(figures, Exception):
            continue
        zero, plus, minus = figures["zero"], figures["plus"], figures["minus"]
        quiescent.append([point.corner, point.temperature, f"{zero['iq_ratio']:.3f}", f"{zero['vsn']:.3f}",
                          f"{zero['vsp']:.3f}", f"{(zero['vsn'] + zero['vsp']) / 2:.3f}", f"{zero['vref']:.3f}",
                          f"{zero['vip']:.3f}", f"{milli(zero['stack_error'])}", nano(zero["replica"]),
                          f"{zero['divider'] * 1e9:.2f}", nano(zero["own"])])
        headroom_rows.append([point.corner, point.temperature] + [
            f"{milli(state['least_vds'])} ({state['least_vds_device']})" for state in (zero, plus, minus)] + [
            f"{milli(state['least_margin'])} ({state['least_margin_device']})" for state in (zero, plus, minus)] + [
            f"{plus['vip']:.3f}", f"{minus['vip']:.3f}"])
        if point.temperature == 85:
            offcurrent.append([point.corner, point.temperature, f"{zero['vsp']:.3f}", f"{zero['off_rail'] * 1e9:.2f}",
                               f"{zero['off_vdd'] * 1e9:.1f}", nano(zero["i_p1"]),
                               f"{zero['i_p1'] / max(zero['off_rail'], 1e-30):.0f}"])
    groups = {}
    for point, (figures, _) in ordered(results):
        if isinstance(figures, Exception):
            continue
        for state in ("zero", "plus", "minus"):
            for instance, (vds, margin) in figures[state]["devices"].items():
                group = instance.split("_")[0][1:].upper()
                where = f"{point.corner} {point.temperature} C, {STATE_NAMES[state]}"
                entry = groups.setdefault(group, {"vds": (math.inf, ""), "margin": (math.inf, "")})
                entry["vds"] = min(entry["vds"], (vds, where))
                entry["margin"] = min(entry["margin"], (margin, where))
    device_rows = [[group, f"{entry['vds'][0] * 1e3:.0f}", entry["vds"][1], f"{entry['margin'][0] * 1e3:.0f}",
                    entry["margin"][1]] for group, entry in groups.items()]
    text = report_ora_op(results) + ["Quiescent point (zero input)", table(
        ["corner", "T (C)", "I(N1)/Iq_ref", "vsn (V)", "vsp (V)", "rail midpoint (V)", "vref (V)", "vip (V)",
         "stack error (mV)", "replica (nA)", "vref divider (nA)", "regulators' own (nA)"], quiescent),
        "", "Smallest Vds and smallest Vds - Vdsat over core and regulator devices, as magnitudes (mV)", table(
        ["corner", "T (C)", "Vds at 0", "Vds at +1 uA", "Vds at -1 uA",
         "margin at 0", "margin at +1 uA", "margin at -1 uA", "vip at +1 uA (V)", "vip at -1 uA (V)"], headroom_rows),
        "", "PMOS off-current of a P1 copy at Vsg = 0, drain on vref", table(
        ["corner", "T (C)", "vsp (V)", "source on vsp (nA)", "source on vdd (nA)", "Iq = I(P1) (nA)",
         "Iq over off-current on vsp"], offcurrent),
        "", "Smallest Vds and Vds - Vdsat of each device over every corner, temperature and input, as magnitudes",
        table(["device", "Vds (mV)", "where", "Vds - Vdsat (mV)", "where"], device_rows)]
    return "\n".join(text)


def report_ora_op(results):
    """The ORA's tables of the op bench: input node offsets, headroom and current."""
    rows, groups = [], {}
    for point, (figures, _) in ordered(results):
        if isinstance(figures, Exception) or "ora_devices" not in figures["zero"]:
            continue
        zero, plus, minus = figures["zero"], figures["plus"], figures["minus"]
        offsets = [max(abs(x) for x in state["input_offset"]) for state in (zero, plus, minus)]
        rows.append([point.corner, point.temperature] + [f"{x * 1e3:.3f}" for x in offsets] + [
            f"{milli(state['ora_least_vds'])} ({state['ora_least_vds_device']})" for state in (zero, plus, minus)] + [
            f"{milli(state['ora_least_margin'])} ({state['ora_least_margin_device']})"
            for state in (zero, plus, minus)] + [nano(zero["ora_current"])])
        for state in ("zero", "plus", "minus"):
            for label, (vds, margin) in figures[state]["ora_devices"].items():
                group = label.split(".")[-1].split("_")[0][1:].upper()
                where = f"{point.corner} {point.temperature} C, {STATE_NAMES[state]}, {label.split('.')[0]}"
                entry = groups.setdefault(group, {"vds": (math.inf, ""), "margin": (math.inf, "")})
                entry["vds"] = min(entry["vds"], (vds, where))
                entry["margin"] = min(entry["margin"], (margin, where))
    if not rows:
        return ["The ORAs are the bench's ideal amplifier in this run.", ""]
    device_rows = [[group, f"{entry['vds'][0] * 1e3:.0f}", entry["vds"][1], f"{entry['margin'][0] * 1e3:.0f}",
                    entry["margin"][1]] for group, entry in groups.items()]
    return ["ORAs: largest input node offset from vref (mV), smallest Vds and Vds - Vdsat over their devices that "
            "are not diodes (mV), and the current of both", table(
        ["corner", "T (C)", "offset at 0", "offset at +1 uA", "offset at -1 uA", "Vds at 0", "Vds at +1 uA",
         "Vds at -1 uA", "margin at 0", "margin at +1 uA", "margin at -1 uA", "both ORAs (nA)"], rows),
        "", "Smallest Vds and Vds - Vdsat of each ORA device over every corner, temperature, input and ORA, "
            "as magnitudes", table(["device", "Vds (mV)", "where", "Vds - Vdsat (mV)", "where"], device_rows), ""]


def report_dc(results):
    rows = []
    for point, (figures, _) in ordered(results):
        if isinstance(figures, Exception):
            continue
        rows.append([point.corner, point.temperature, f"{figures['gain_zero']:.5f}",
                     f"{figures['gain_full_scale']:.5f}", f"{figures['worst_deviation'] * 1e12:.0f}",
                     f"{figures['hysteresis'] * 1e12:.0f}", f"{figures['vsp_range'] * 1e3:.1f}",
                     f"{figures['vsn_range'] * 1e3:.1f}"])
    return table(["corner", "T (C)", "small-signal gain at 0", "gain over +/-1 uA",
                  "worst deviation from the small-signal line (pA)", "up against down (pA)",
                  "vsp movement (mV)", "vsn movement (mV)"], rows)


def report_thd(results):
    rows = []
    for point, (figures, _) in ordered(results):
        if isinstance(figures, Exception):
            continue
        rows.append([point.corner, point.temperature, f"{figures['thd_pct']:.2e}", f"{figures['gain']:.4f}",
                     f"{figures['idd'] * 1e6:.2f}", f"{figures['idd_with_nhold'] * 1e6:.2f}",
                     f"{figures['iq_ratio']:.3f}", f"{figures['stack'] * 1e3:.1f}",
                     f"{figures['stack_zero'] * 1e3:.2f}", f"{figures['stack_peak'] * 1e3:.2f}",
                     f"{figures['sag_vsp'] * 1e3:.2f}", f"{figures['sag_vsn'] * 1e3:.2f}",
                     f"{figures['input_swing'] * 1e3:.1f}"])
    return table(["corner", "T (C)", "THD (%)", "gain", "mean I(vdd) (uA)", "with NMOS expander current (uA)",
                  "I(N1)/Iq_ref at 0", "vsp - vsn (mV)", "stack error at 0 (mV)", "largest stack error (mV)",
                  "vsp sag (mV)", "vsn sag (mV)", "input node from vref (mV)"], rows)


def report_ramp(results):
    rows = []
    for point, (figures, _) in ordered(results):
        if isinstance(figures, Exception):
            continue
        settle = "not settled" if math.isinf(figures["settle_time"]) else f"{figures['settle_time'] * 1e6:.0f}"
        rows.append([point.corner, point.temperature, f"{figures['iq_ratio']:.3f}", f"{figures['iq_ratio_op']:.3f}",
                     f"{figures['stack'] * 1e3:.1f}", f"{figures['stack_op'] * 1e3:.1f}",
                     f"{figures['vref']:.3f}", settle, f"{figures['iq_peak']:.2f}"])
    return table(["corner", "T (C)", "I(N1)/Iq_ref after the ramp", "I(N1)/Iq_ref at the operating point",
                  "vsp - vsn after the ramp (mV)", "vsp - vsn at the operating point (mV)", "vref (V)",
                  "settled after (us)", "largest I(N1)/Iq_ref during the ramp"], rows)


def report_loop(results):
    ora_rows = []
    points = {}
    for point, (figures, _) in ordered(results):
        if isinstance(figures, Exception):
            continue
        points.setdefault((point.corner, point.temperature), {})[point.variant] = figures
    rows = []
    for (corner, temperature), conditions in sorted(points.items(), key=lambda item: (CORNERS.index(item[0][0]),
                                                                                        item[0][1])):
        row = [corner, temperature]
        for name in ("vsp regulator", "vsn regulator"):
            for condition in ("no load", "2 uA load"):
                loop = conditions.get(condition, {}).get(name)
                row += [f"{loop['phase_margin']:.0f} / {loop['gain_margin_db']:.1f} / {loop['unity_hz'] / 1e3:.0f}"
                        if loop else "not run"]
        rows.append(row)
        ora_row = [corner, temperature]
        for condition in ORA_CONDITIONS:
            loop = conditions.get(condition, {}).get("ORA")
            ora_row += [f"{loop['phase_margin']:.0f} / {loop['unity_hz'] / 1e3:.0f}" if loop else "not run"]
        top = conditions.get("top code")
        ora_row.append(f"{top['iq_ratio']:.3f}" if top else "not run")
        ora_rows.append(ora_row)
    return table(["corner", "T (C)", "vsp, no load", "vsp, 2 uA load", "vsn, no load", "vsn, 2 uA load"], rows) + (
        "\n\nRegulator entries are phase margin (deg) / gain margin (dB) / unity-gain frequency (kHz).\n\n") + table(
        ["corner", "T (C)", "ORA, zero input", "ORA, +1 uA", "ORA, -1 uA", "ORA, top code at zero input",
         "I(N1)/Iq_ref at the top code"], ora_rows) + (
        f"\n\nORA entries are phase margin (deg) / unity-gain frequency (kHz). At the top code the compressor "
        f"sources are moved by Ut ln({TOP_CODE_GAIN:g}) / kappa_s.")


def report_step(results):
    rows = []
    for point, (figures, _) in ordered(results):
        if isinstance(figures, Exception):
            continue
        rows.append([point.corner, point.temperature, f"{figures['change'] * 1e9:.2f}",
                     f"{figures['overshoot_pct']:.1f}", f"{figures['settling_time'] * 1e6:.2f}",
                     f"{figures['gate_change'] * 1e3:.2f}", f"{figures['input_excursion'] * 1e3:.2f}"])
    return table(["corner", "T (C)", "compressor current step (nA)", "overshoot (%)", "2 % settling (us)",
                  "vip step (mV)", "largest input node excursion (mV)"], rows) + (
        f"\n\nA {STEP_CURRENT * 1e9:g} nA step into iip from the quiescent point at code 0. Overshoot and settling "
        "are read from the compressor current I(N1) - I(P1).")


def report_drain(results):
    rows = []
    for point, (figures, _) in sorted(results.items(), key=lambda item: list(DRAIN_OFFSETS).index(item[0].variant)):
        if isinstance(figures, Exception):
            continue
        offset_n, offset_p = DRAIN_OFFSETS[point.variant]
        rows.append([point.corner, point.temperature, point.variant, f"{offset_n:+.1f}", f"{offset_p:+.1f}",
                     f"{figures['thd_pct']:.3g}", f"{figures['gain']:.4f}"])
    return table(["corner", "T (C)", "expander drains", "nfet drain offset (V)", "pfet drain offset (V)",
                  "THD (%)", "gain"], rows)


def save(name, results, text, command, misses=()):
    BUILD.mkdir(parents=True, exist_ok=True)
    if STUDY:
        name = f"{name}_{STUDY}"
    data = {point.tag: (str(value) if isinstance(value, Exception) else value)
            for point, (value, _) in results.items()}
    (BUILD / f"{name}.json").write_text(json.dumps(data, indent=1, default=float))
    failures = [str(value) for _, (value, _) in ordered(results) if isinstance(value, Exception)]
    longest = max((seconds for _, seconds in results.values()), default=0.0)
    body = f"`{command}`\n\n{text}\n"
    if misses:
        body += "\nMisses against the targets:\n" + "\n".join(f"- {miss}" for miss in misses) + "\n"
    if failures:
        body += "\nFailed runs:\n" + "\n".join(f"- {failure}" for failure in failures) + "\n"
    body += f"\nLongest single run {longest:.0f} s.\n"
    (BUILD / f"{name}.md").write_text(body)
    print(body)
    return not failures and not misses


# TARGETS

def succeeded(results):
    return [(point, figures) for point, (figures, _) in ordered(results) if not isinstance(figures, Exception)]


def iq_misses(point, ratio, where):
    if not IQ_RATIO_LOW <= ratio <= IQ_RATIO_HIGH:
        return [f"{point.label}: I(N1)/Iq_ref {where} is {ratio:.3f}, outside {IQ_RATIO_LOW} to {IQ_RATIO_HIGH}"]
    return []


def misses_op(results):
    found = []
    for point, figures in succeeded(results):
        found += iq_misses(point, figures["zero"]["iq_ratio"], "at zero input")
        if (point.corner, point.temperature) == ("tt", 27) and figures["zero"]["own"] > OWN_CURRENT_MAX:
            found.append(f"{point.label}: the regulators draw {figures['zero']['own'] * 1e9:.0f} nA of their own")
    return found + misses_ora_op(results)


def misses_ora_op(results):
    found = []
    for point, figures in succeeded(results):
        zero = figures["zero"]
        if "ora_devices" not in zero:
            continue
        offset = max(abs(x) for x in zero["input_offset"])
        if offset > INPUT_OFFSET_MAX:
            found.append(f"{point.label}: an input node sits {offset * 1e3:.2f} mV from vref at zero input")
        if (point.corner, point.temperature) == ("tt", 27) and zero["ora_current"] > ORA_CURRENT_MAX:
            found.append(f"{point.label}: the ORAs draw {zero['ora_current'] * 1e9:.0f} nA")
    return found


def misses_thd(results):
    found = []
    for point, figures in succeeded(results):
        found += iq_misses(point, figures["iq_ratio"], "at zero input")
        if (point.corner, point.temperature) in THD_POINTS and figures["thd_pct"] > THD_LIMIT_PCT:
            found.append(f"{point.label}: THD {figures['thd_pct']:.3g} % above {THD_LIMIT_PCT} %")
    return found


def misses_step(results):
    found = []
    for point, figures in succeeded(results):
        if figures["overshoot_pct"] > STEP_OVERSHOOT_MAX_PCT:
            found.append(f"{point.label}: step overshoot {figures['overshoot_pct']:.1f} % above "
                         f"{STEP_OVERSHOOT_MAX_PCT:g} %")
    return found


def misses_ramp(results):
    found = []
    for point, figures in succeeded(results):
        found += iq_misses(point, figures["iq_ratio"], "after the ramp")
    return found


def misses_loop(results):
    found = []
    for point, figures in succeeded(results):
        for name in ("vsp regulator", "vsn regulator"):
            if name in figures and figures[name]["phase_margin"] < PHASE_MARGIN_MIN:
                found.append(f"{point.label}: {name} phase margin {figures[name]['phase_margin']:.1f} deg")
        if "ORA" in figures and figures["ORA"]["phase_margin"] < PHASE_MARGIN_MIN:
            found.append(f"{point.label}: ORA phase margin {figures['ORA']['phase_margin']:.1f} deg")
    return found


# RUNS

LOOP_CONDITIONS = {"no load": {"load": 0.0}, "2 uA load": {"load": 2e-6},
                   "plus 1 uA input": {"drive": 1.0, "loops": ("ORA",)},
                   "minus 1 uA input": {"drive": -1.0, "loops": ("ORA",)},
                   "top code": {"top_code": True, "loops": ("ORA",)}}
ORA_CONDITIONS = ("no load", "plus 1 uA input", "minus 1 uA input", "top code")
DRAIN_OFFSETS = {"held at vref": (0.0, 0.0), "all drains 0.3 V up": (0.3, 0.3),
                 "all drains 0.3 V down": (-0.3, -0.3), "nfet drains up, pfet drains down": (0.3, -0.3)}


POINTS = []  # the --points of this run, so that each table names the run that made it
FILES = {}  # the --core, --ora and --top-code-gain of this run


def command(bench):
    points = f" --points {' '.join(POINTS)}" if POINTS else ""
    files = "".join(f" --{option} {path}" for option, path in FILES.items())
    return f"PYTHONPATH=src .venv/bin/python benches/core/run.py {bench}{files}{points}"


def run_op(core, jobs, selected):
    results = run_points(pick(all_points("op"), selected), op_bench, jobs, core)
    return save("op", results, report_op(results), command("op"), misses_op(results))


def run_dc(core, jobs, selected):
    results = run_points(pick(all_points("dc"), selected), dc_bench, jobs, core)
    return save("dc", results, report_dc(results), command("dc"))


def run_thd(core, jobs, selected):
    results = run_points(pick(all_points("thd"), selected), thd_bench, jobs, core)
    return save("thd", results, report_thd(results), command("thd"), misses_thd(results))


def run_ramp(core, jobs, selected):
    results = run_points(pick(all_points("ramp"), selected), ramp_bench, jobs, core)
    return save("ramp", results, report_ramp(results), command("ramp"), misses_ramp(results))


def run_loop(core, jobs, selected):
    points = [Point("loop", p.corner, p.temperature, variant) for p in pick(all_points("loop"), selected)
              for variant in LOOP_CONDITIONS]
    results = run_points(points, loop_bench, jobs, core, lambda point: LOOP_CONDITIONS[point.variant])
    return save("loop", results, report_loop(results), command("loop"), misses_loop(results))


def run_step(core, jobs, selected):
    results = run_points(pick(all_points("step"), selected), step_bench, jobs, core)
    return save("step", results, report_step(results), command("step"), misses_step(results))


def run_drain(core, jobs, selected):
    points = [Point("drain", c, t, variant) for c, t in (sorted(selected) if selected else [("tt", 27)])
              for variant in DRAIN_OFFSETS]
    results = run_points(points, thd_bench, jobs, core, lambda point: dict(zip(
        ("drain_offset_n", "drain_offset_p"), DRAIN_OFFSETS[point.variant])))
    return save("drain", results, report_drain(results), command("drain"))


BENCHES = {"op": run_op, "dc": run_dc, "thd": run_thd, "loop": run_loop, "ramp": run_ramp, "drain": run_drain,
           "step": run_step}


# MAIN

def main(argv=None):
    global BUILD, CORE, ORA, STUDY, TOP_CODE_GAIN
    parser = argparse.ArgumentParser(description="Run the logamp core benches at the kit's corners.")
    parser.add_argument("bench", choices=("op", "dc", "thd", "ramp", "loop", "step", "drain", "all"))
    parser.add_argument("--jobs", type=int, default=MAX_WORKERS, help=f"ngspice runs at once (at most {MAX_WORKERS})")
    parser.add_argument("--points", nargs="*", default=None, help="corner:temperature pairs, such as tt:27")
    parser.add_argument("--core", type=Path, default=None, help="another core netlist, for a study")
    parser.add_argument("--ora", type=Path, default=None, help="another file with the subcircuit ora")
    parser.add_argument("--build", type=Path, default=None, help="the folder for runs and tables (default build/core)")
    parser.add_argument("--top-code-gain", type=float, default=None,
                        help=f"the compressor's share of the top code's gain of {TOP_CODE_FULL_GAIN:g} (default: all of it)")
    arguments = parser.parse_args(argv)
    if arguments.build is not None:
        BUILD = arguments.build.resolve()
    if arguments.top_code_gain is not None:
        if not 1 < arguments.top_code_gain <= TOP_CODE_FULL_GAIN:
            parser.error(f"--top-code-gain must lie above 1 and at most {TOP_CODE_FULL_GAIN:g}")
        TOP_CODE_GAIN = arguments.top_code_gain
        FILES["top-code-gain"] = f"{TOP_CODE_GAIN:g}"
    studies = []
    for option in ("core", "ora"):
        path = getattr(arguments, option)
        if path is not None:
            if not path.is_file():
                parser.error(f"--{option} {path}: no such file")
            FILES[option] = path
            studies.append(path.stem)
    if arguments.core is not None:
        CORE = arguments.core.resolve()
    if arguments.ora is not None:
        ORA = arguments.ora.resolve()
    STUDY = "_".join(studies)
    if not 1 <= arguments.jobs <= MAX_WORKERS:
        parser.error(f"--jobs must lie between 1 and {MAX_WORKERS}")
    core = read_core()
    check_bench_ports(core)
    selected = None
    if arguments.points:
        selected = {(c, int(t)) for c, t in (p.split(":") for p in arguments.points)}
        POINTS[:] = arguments.points
    benches = ("op", "dc", "thd", "ramp", "loop", "step", "drain") if arguments.bench == "all" else (arguments.bench,)
    passed = True
    for bench in benches:
        started = time.monotonic()
        passed &= BENCHES[bench](core, arguments.jobs, selected)
        print(f"{bench} took {time.monotonic() - started:.0f} s\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
