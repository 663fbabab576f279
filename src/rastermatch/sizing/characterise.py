import argparse
import json
import math
import os
import re
import shutil
import string
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import count
from pathlib import Path

import numpy as np

from ..kit import model_library as kit_library

ROOT = Path(__file__).resolve().parents[3]
BENCHES = ROOT / "benches" / "characterise"
RUNS = ROOT / "build" / "characterise"
COMMAND = "python -m rastermatch.sizing.characterise"

KIT = "sky130"
NGSPICE = ("ngspice",)
MAX_JOBS = max(1, len(os.sched_getaffinity(0)))
RUN_TIMEOUT = 300  # s

# DEVICES
# sign is +1 for the nfet and -1 for the pfet, rail is the body and source rail in V
VDD = 1.2
DEVICES = {"nfet_01v8_lvt": (1, 0.0), "pfet_01v8_lvt": (-1, VDD)}
LENGTHS = (0.5, 1.0, 2.0, 4.0)  # um
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-20, 27, 85)  # C
FINGER_WIDTH = 4.0  # um, one finger, nf = 1

# BIAS AND SWEEPS, as magnitudes from the rail
DRAIN_VOLTAGE = 0.6
GATE_FIRST = -0.8
GATE_LAST = 1.2
GATE_STEP = 0.001
SOURCE_STEP = 0.005
DRAIN_STEP = 0.005
OFF_DRAINS = (0.6, 1.2)
GRID_TOLERANCE = 1e-6  # V

# MEASUREMENT
BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
ZERO_CELSIUS = 273.15
SPECIFIC_RATIO = 1 - math.exp(-1)  # gm n Ut / Id of the EKV law at inversion coefficient 1
KAPPA_CURRENTS = (1, 10, 100)  # nA per square
DRAIN_CURRENT = 10  # nA per square
SPEED_DRIVE = 0.4  # V
SPEED_LENGTH = 1.0  # um
SPEED_RESOLUTION = 0.02  # a corner within 2 % of tt in current is not called fast or slow
EDGE_POINTS = 2
SIGNIFICANT_DIGITS = 4

TABLES = ("gate", "drain", "off")
COLUMNS = ("v-sweep", "v(g)", "v(s)", "v(d)", "i(vd)")
# ngspice can print an error straight after other output on the same line
ERROR_WORDS = re.compile(r"error|fatal|abort|interrupted|singular|too small", re.I)


class CharacterisationError(Exception):
    """The characterisation cannot reach a figure from its runs."""


@dataclass(frozen=True)
class Point:
    device: str
    length: float
    corner: str
    temperature: int

    @property
    def tag(self):
        return f"{self.device}_l{self.length:g}um_{self.corner}_{self.temperature}c"

    @property
    def label(self):
        return f"{self.device} L={self.length:g} um {self.corner} {self.temperature} C"

    @property
    def squares(self):
        return FINGER_WIDTH / self.length


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + ZERO_CELSIUS)


def gate_drives():
    steps = round((GATE_LAST - GATE_FIRST) / GATE_STEP)
    return GATE_FIRST + GATE_STEP * np.arange(steps + 1)


def source_levels():
    return (-SOURCE_STEP, 0.0, SOURCE_STEP)


def drain_levels():
    return (DRAIN_VOLTAGE - DRAIN_STEP, DRAIN_VOLTAGE + DRAIN_STEP)


def model_library(kit):
    if kit != KIT:
        raise CharacterisationError(f"unknown kit {kit!r}; the characterisation runs on the {KIT} kit only")
    return kit_library(CharacterisationError)


def points(corners):
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise CharacterisationError(f"unknown corner {unknown[0]!r}; the kit's corners are {', '.join(CORNERS)}")
    if "tt" not in corners:
        raise CharacterisationError("the corners must include tt, against which the others are called fast or slow")
    chosen = [corner for corner in CORNERS if corner in corners]
    return [Point(device, length, corner, temperature)
            for device in DEVICES for length in LENGTHS for corner in chosen for temperature in TEMPERATURES]


# DECK
def deck(point, library):
    sign, rail = DEVICES[point.device]
    drives = gate_drives()

    def volts(magnitude):
        return f"{rail + sign * magnitude:.6g}"

    values = {
        "device": point.device, "corner": point.corner, "temperature": point.temperature,
        "library": library, "width": f"{FINGER_WIDTH:g}", "length": f"{point.length:g}", "tag": point.tag,
        "rail": volts(0), "drain": volts(DRAIN_VOLTAGE),
        "gate_first": volts(drives[0]), "gate_last": volts(drives[-1]), "gate_step": f"{sign * GATE_STEP:g}",
        "source_first": f"{rail - SOURCE_STEP:.6g}", "source_last": f"{rail + SOURCE_STEP:.6g}",
        "source_step": f"{SOURCE_STEP:g}",
        "drain_first": volts(drain_levels()[0]), "drain_last": volts(drain_levels()[1]),
        "drain_step": f"{sign * 2 * DRAIN_STEP:g}",
        "off_first": volts(OFF_DRAINS[0]), "off_last": volts(OFF_DRAINS[1]),
        "off_step": f"{sign * (OFF_DRAINS[1] - OFF_DRAINS[0]):g}",
    }
    template = BENCHES / "unit_finger.spice"
    try:
        return string.Template(template.read_text()).substitute(values)
    except (OSError, KeyError, ValueError) as error:
        raise CharacterisationError(f"deck template {template}: {error!r}") from None


def output_path(point, folder, table):
    return Path(folder) / f"{point.tag}_{table}.txt"


def run_point(point, folder, library):
    """Run the point's deck in folder and return the ngspice log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        shutil.copyfile(BENCHES / "spiceinit", folder / ".spiceinit")
    except OSError as error:
        raise CharacterisationError(f"cannot set up the run folder {folder}: {error}") from None

    # stale outputs of an earlier run would hide a missing table
    for table in TABLES:
        output_path(point, folder, table).unlink(missing_ok=True)
    deck_path = folder / f"{point.tag}.spice"
    deck_path.write_text(deck(point, library))

    command = [*NGSPICE, "-b", deck_path.name]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=environment,
                                timeout=RUN_TIMEOUT)
    except FileNotFoundError as error:
        raise CharacterisationError(f"{point.label}: cannot start {error.filename}") from None
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{point.label}: ngspice did not finish within {RUN_TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / f"{point.tag}.log").write_text(log)

    if result.returncode != 0:
        raise CharacterisationError(f"{point.label}: ngspice exited with status {result.returncode} "
                                    f"(log {folder / point.tag}.log)")
    for line in log.splitlines():
        if ERROR_WORDS.search(line):
            raise CharacterisationError(f"{point.label}: ngspice reported {line.strip()!r}")
    return log


# TABLES
def read_table(path):
    """The rows of one wrdata table as an array with one column per name of COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"ngspice output {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(COLUMNS):
        raise CharacterisationError(f"{path}: line 1 is not the header {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise CharacterisationError(f"{path}: line {number} has {len(fields)} columns, not {len(COLUMNS)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"{path}: line {number} cannot be read: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise CharacterisationError(f"{path}: line {number} holds a value that is not a number: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise CharacterisationError(f"{path}: no rows")
    return np.array(rows)


def read_point(point, folder):
    return {table: read_table(output_path(point, folder, table)) for table in TABLES}


def magnitudes(point, table):
    """Gate drive and drain voltage from the rail, source offset from the rail and drain current, all
    signed so that the pfet reads like the nfet."""
    sign, rail = DEVICES[point.device]
    return {"drive": sign * (table[:, 1] - rail), "source": table[:, 2] - rail,
            "drain": sign * (table[:, 3] - rail), "current": -sign * table[:, 4]}


def curves(table, name, stepped, levels, held, value):
    """Drain current against gate drive, one curve per level of the stepped bias."""
    if np.any(np.abs(table[held] - value) > GRID_TOLERANCE):
        raise CharacterisationError(f"the {name} sweep does not hold the {held} at {value:g} V")
    drives = gate_drives()
    result = {}
    for wanted in levels:
        rows = np.abs(table[stepped] - wanted) < GRID_TOLERANCE
        if rows.sum() != len(drives) or not np.allclose(table["drive"][rows], drives, rtol=0, atol=GRID_TOLERANCE):
            raise CharacterisationError(f"the {name} sweep does not hold the gate sweep "
                                        f"from {GATE_FIRST} to {GATE_LAST} V at the {stepped} step {wanted:g} V")
        result[wanted] = table["current"][rows]
    if sum(len(values) for values in result.values()) != len(table["current"]):
        raise CharacterisationError(f"the {name} sweep holds rows outside its steps")
    return result


# FIGURES
def rising_branch(current):
    """Index where the drain current starts to rise steadily up to the top of the gate sweep."""
    start = len(current) - 1
    while start > 0 and 0 < current[start - 1] < current[start]:
        start -= 1
    if current[start] <= 0 or len(current) - start < 2 * EDGE_POINTS + 2:
        raise CharacterisationError("the drain current does not rise with the gate")
    return start


def gm_over_id(drives, current):
    """Start of the rising branch and gm/Id along it."""
    start = rising_branch(current)
    return start, np.gradient(np.log(current[start:]), drives[start:])


def slope_factor(drives, current, ut):
    """n and the sweep index of the largest gm/Id on the rising branch."""
    start, ratio = gm_over_id(drives, current)
    peak = int(np.argmax(ratio))
    if peak < EDGE_POINTS or peak >= len(ratio) - EDGE_POINTS:
        raise CharacterisationError(f"the largest gm/Id lies at the edge of the gate sweep "
                                    f"({drives[start + peak]:.3f} V)")
    return 1 / (ut * ratio[peak]), start + peak


def specific_current(drives, current, ut, n, peak):
    """Specific current by the EKV gm/Id method, the drain current at which gm n Ut / Id falls to 1 - 1/e
    (the EKV law's value at inversion coefficient 1)."""
    start, ratio = gm_over_id(drives, current)
    ratio = ratio[peak - start:] * n * ut
    log_current = np.log(current[peak:])
    below = np.nonzero(ratio < SPECIFIC_RATIO)[0]
    if not len(below):
        raise CharacterisationError(f"gm n Ut / Id does not fall to {SPECIFIC_RATIO:.3f} "
                                    f"within the gate sweep (lowest {ratio.min():.3f})")

    # the peak itself has a ratio of 1, so j is at least 1
    j = below[0]
    fraction = (ratio[j - 1] - SPECIFIC_RATIO) / (ratio[j - 1] - ratio[j])
    return math.exp(log_current[j - 1] + fraction * (log_current[j] - log_current[j - 1]))


def drive_for_current(drives, current, wanted):
    """Gate drive at which the rising branch carries the wanted current."""
    start = rising_branch(current)
    log_current = np.log(current[start:])
    if not log_current[0] <= math.log(wanted) <= log_current[-1]:
        raise CharacterisationError(f"no gate drive in the sweep gives {wanted:.4g} A "
                                    f"(the rising branch spans {current[start]:.3g} to {current[-1]:.3g} A)")
    return float(np.interp(math.log(wanted), log_current, drives[start:]))


def log_current_at(drives, current, drive):
    """ln of the drain current at one gate drive, cubic through the four nearest sweep points."""
    j = int(np.clip(np.searchsorted(drives, drive) - 2, 0, len(drives) - 4))
    window = current[j:j + 4]
    if np.any(window <= 0):
        raise CharacterisationError(f"drain current not positive near {drive:.4f} V")
    x = drives[j:j + 4] - drive
    return float(np.polyval(np.polyfit(x, np.log(window), 3), 0.0))


def measure(point, tables):
    """Every figure of one point from its three tables, and its drain current at |Vgs| = SPEED_DRIVE."""
    try:
        return _measure(point, tables)
    except CharacterisationError as error:
        raise CharacterisationError(f"{point.label}: {error}") from None


def _measure(point, tables):
    sign, _ = DEVICES[point.device]
    ut = thermal_voltage(point.temperature)
    squares = point.squares
    drives = gate_drives()
    table = {name: magnitudes(point, values) for name, values in tables.items()}
    gate = curves(table["gate"], "gate", "source", source_levels(), "drain", DRAIN_VOLTAGE)
    drain = curves(table["drain"], "drain", "drain", drain_levels(), "source", 0.0)
    base = gate[0.0]

    # weak and moderate inversion
    n, peak = slope_factor(drives, base, ut)
    figures = {"n": n, "ispec_na_per_square": specific_current(drives, base, ut, n, peak) / squares * 1e9}

    # source exponent, with the drain node left where it is
    low, _, high = source_levels()
    for nanoamps in KAPPA_CURRENTS:
        drive = drive_for_current(drives, base, nanoamps * 1e-9 * squares)
        difference = log_current_at(drives, gate[high], drive) - log_current_at(drives, gate[low], drive)
        figures[f"kappa_s_{nanoamps}na"] = -sign * ut * difference / (high - low)

    # drain sensitivity
    drive = drive_for_current(drives, base, DRAIN_CURRENT * 1e-9 * squares)
    near, far = drain_levels()
    difference = log_current_at(drives, drain[far], drive) - log_current_at(drives, drain[near], drive)
    figures[f"drain_sensitivity_per_v_{DRAIN_CURRENT}na"] = difference / (far - near)

    figures.update(off_currents(point, table["off"]))
    return figures, math.exp(log_current_at(drives, base, SPEED_DRIVE))


def off_currents(point, table):
    figures = {}
    for drain in OFF_DRAINS:
        rows = np.nonzero(np.abs(table["drain"] - drain) < GRID_TOLERANCE)[0]
        if len(rows) != 1 or abs(table["drive"][rows[0]]) > GRID_TOLERANCE \
                or abs(table["source"][rows[0]]) > GRID_TOLERANCE:
            raise CharacterisationError(f"the off sweep holds no single row at Vgs = 0, |Vds| = {drain:g} V")
        current = table["current"][rows[0]]
        if current <= 0:
            raise CharacterisationError(f"off-current at |Vds| = {drain:g} V is not positive ({current:.3g} A)")
        figures[f"off_na_per_square_{volt_name(drain)}"] = current / point.squares * 1e9
    if len(table["current"]) != len(OFF_DRAINS):
        raise CharacterisationError(f"the off sweep holds {len(table['current'])} rows, not {len(OFF_DRAINS)}")
    return figures


def volt_name(volts):
    return f"{volts:.1f}".replace(".", "v")


def speed(ratio):
    """'fast' or 'slow' for a corner's current over tt's."""
    if ratio >= 1 + SPEED_RESOLUTION:
        return "fast"
    if ratio <= 1 / (1 + SPEED_RESOLUTION):
        return "slow"
    raise CharacterisationError(f"current ratio {ratio:.4f} against tt is within {SPEED_RESOLUTION:.0%} "
                                f"of 1, so the corner is neither fast nor slow")


def corner_speeds(results):
    """Current ratio against tt at |Vgs| = SPEED_DRIVE and L = SPEED_LENGTH, per corner, temperature and device."""
    rows = []
    corners = sorted({point.corner for point in results}, key=CORNERS.index)
    for corner in corners:
        if corner == "tt":
            continue
        for temperature in TEMPERATURES:
            row = {"corner": corner, "temperature_c": temperature}
            for device in DEVICES:
                reference = Point(device, SPEED_LENGTH, "tt", temperature)
                point = Point(device, SPEED_LENGTH, corner, temperature)
                ratio = results[point][1] / results[reference][1]
                kind = device.split("_")[0]
                row[f"{kind}_current_ratio"] = ratio
                try:
                    row[kind] = speed(ratio)
                except CharacterisationError as error:
                    raise CharacterisationError(f"{point.label}: {error}") from None
            rows.append(row)
    return rows


# RUN
def characterise(kit=KIT, corners=CORNERS, jobs=MAX_JOBS, runs=RUNS):
    """Figures and speed current of every point, keyed by Point."""
    library = model_library(kit)
    chosen = points(corners)
    if not 1 <= jobs <= MAX_JOBS:
        raise CharacterisationError(f"jobs={jobs}; between 1 and {MAX_JOBS} ngspice runs may go at once")
    for tool in (NGSPICE[0],):
        if shutil.which(tool) is None:
            raise CharacterisationError(f"{tool} is not on PATH")

    local = threading.local()
    workers = count()

    def start_worker():
        local.folder = Path(runs) / f"worker{next(workers)}"

    def job(point):
        run_point(point, local.folder, library)
        return measure(point, read_point(point, local.folder))

    results = {}
    with ThreadPoolExecutor(max_workers=jobs, initializer=start_worker) as pool:
        futures = [(point, pool.submit(job, point)) for point in chosen]
        try:
            for point, future in futures:
                results[point] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


# OUTPUT
def figure(value):
    rounded = float(f"{value:.{SIGNIFICANT_DIGITS}g}")
    if not math.isfinite(rounded):
        raise CharacterisationError(f"figure {value!r} is not a finite number")
    return repr(rounded)


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, int):
        return str(value)
    return figure(value)


METHODS = {
    "n": f"1 / (Ut max(gm/Id)) on the rising branch of the gate sweep with the source on the body rail. "
         f"gm/Id is taken from central differences of ln(Id) in {GATE_STEP * 1e3:g} mV steps, "
         f"Ut = kT/q at the run's temperature.",
    "ispec_na_per_square": f"Drain current per square at which gm n Ut / Id falls to 1 - 1/e = {SPECIFIC_RATIO:.3f} "
                           f"above the gm/Id maximum (the EKV law at inversion coefficient 1), "
                           f"source on the body rail.",
    "kappa_s": f"-Ut dln(Id)/dVs with gate, body and drain node fixed, at "
               f"{', '.join(str(current) for current in KAPPA_CURRENTS)} nA per square. The gate voltage for the "
               f"current comes from the sweep with the source on the body rail, the source is stepped by "
               f"+/-{SOURCE_STEP * 1e3:g} mV and the central difference is taken. The pfet's signs are mirrored "
               f"so that kappa_s is positive.",
    "off_na_per_square": f"Drain current per square at Vgs = 0 with the source on the body rail, "
                         f"at |Vds| = {OFF_DRAINS[0]:g} V ({volt_name(OFF_DRAINS[0])}) "
                         f"and {OFF_DRAINS[1]:g} V ({volt_name(OFF_DRAINS[1])}).",
    f"drain_sensitivity_per_v_{DRAIN_CURRENT}na": f"dln(Id)/d|Vds| at |Vds| = {DRAIN_VOLTAGE:g} V by "
                                                  f"+/-{DRAIN_STEP * 1e3:g} mV central difference, at the gate "
                                                  f"voltage that gives {DRAIN_CURRENT} nA per square.",
    "corner_speed": f"Drain current of the corner over that of tt at |Vgs| = {SPEED_DRIVE:g} V, "
                    f"|Vds| = {DRAIN_VOLTAGE:g} V, L = {SPEED_LENGTH:g} um and the same temperature. "
                    f"The corner is fast above {1 + SPEED_RESOLUTION:g} and slow below 1/{1 + SPEED_RESOLUTION:g}.",
}


def render(results):
    lines = [f"# Generated by rastermatch.sizing.characterise; regenerate with {COMMAND} --out design/devices.toml",
             "# Every figure is for one unit finger of W = 4 um, nf = 1, because the kit's corner shift",
             "# depends on the instance width.",
             "",
             "[conditions]"]
    conditions = {
        "kit": KIT, "finger_width_um": FINGER_WIDTH, "fingers": 1, "vdd_v": VDD, "vds_v": DRAIN_VOLTAGE,
        "nfet_body": "vss", "pfet_body": "vdd", "junctions": "kit defaults (ad = as = pd = ps = 0)",
        "gate_sweep": f"|Vgs| from {GATE_FIRST:g} to {GATE_LAST:g} V in {GATE_STEP * 1e3:g} mV steps",
    }
    lines += [f"{key} = {toml_value(value)}" for key, value in conditions.items()]
    lines += ["", "[method]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in METHODS.items()]

    for device in DEVICES:
        for point in sorted((point for point in results if point.device == device),
                            key=lambda point: (point.length, CORNERS.index(point.corner), point.temperature)):
            figures, _ = results[point]
            lines += ["", f"[[{device}]]", f"l_um = {toml_value(point.length)}", f"corner = {toml_value(point.corner)}",
                      f"temperature_c = {toml_value(point.temperature)}"]
            lines += [f"{key} = {toml_value(value)}" for key, value in figures.items()]

    for row in corner_speeds(results):
        lines += ["", "[[corner_speed]]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in row.items()]
    return "\n".join(lines) + "\n"


def write_output(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def parse(argv):
    parser = argparse.ArgumentParser(
        prog=COMMAND,
        description="Characterise the unit fingers of nfet_01v8_lvt and pfet_01v8_lvt with ngspice.")
    parser.add_argument("--out", required=True, help="TOML file to write, for example design/devices.toml")
    parser.add_argument("--kit", default=KIT, help=f"process kit (default {KIT})")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), metavar="CORNER",
                        help=f"corners to run, tt among them (default {' '.join(CORNERS)})")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once (default {MAX_JOBS})")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the worker run folders")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse(argv)
    began = time.monotonic()

    # everything is measured before the file is written, so a failure writes nothing
    try:
        text = render(characterise(arguments.kit, arguments.corners, arguments.jobs, arguments.runs))
    except CharacterisationError as error:
        print(f"rastermatch.sizing.characterise: error: {error}", file=sys.stderr)
        return 1
    write_output(arguments.out, text)
    print(f"wrote {arguments.out} in {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
