import os
import re
import shutil
import subprocess
import time
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from rastermatch.cells import build

ROOT = Path(__file__).resolve().parents[1]
SIZES = tomllib.loads((ROOT / "design" / "sizes.toml").read_text())
CASE = ROOT / "tests" / "cases" / "extracted_pair.spice"
EXTRACT_TIMEOUT = 120  # s for one signoff extract
NETS = {
    "pair": {"config": "signoff/primitives.toml", "drains": ("da", "db"), "gates": ("ga", "gb"),
             "source": "s", "body": "vss"},
    "cmp_pair_n": {"config": "signoff/logamp.toml", "drains": ("iip", "iin"), "gates": ("vip", "vin"),
                   "source": "vgn", "body": "vss"},
    "cmp_pair_p": {"config": "signoff/logamp.toml", "drains": ("iip", "iin"), "gates": ("vip", "vin"),
                   "source": "vgp", "body": "vdd"},
    "mirror": {"config": "signoff/primitives.toml", "drains": ("din", "dout"), "gates": ("g", "g"),
               "source": "s", "body": "vss"},
}
SCALE = {"": 1.0, "t": 1e18, "g": 1e15, "meg": 1e12, "k": 1e9, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6, "f": 1e-9}
NUMBER = re.compile(r"([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf]?)", re.I)


def size_um(text):
    """A SPICE size with no unit or an SI suffix, in um."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(f"size {text!r} is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def read_transistors(text, cell):
    """Terminals, model, w and l of every transistor of one subcircuit of a flat netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation before any line: {line!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    transistors = []
    inside = found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ValueError(f"subcircuit opens inside another: {line!r}")
            inside = words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif not inside:
            continue
        elif keyword.startswith("x"):
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if len(positional) != 6 or not {"w", "l"} <= set(parameters):
                raise ValueError(f"transistor line not understood: {line!r}")
            name, d, g, s, b, model = positional
            transistors.append({"name": name, "d": d, "g": g, "s": s, "b": b, "model": model,
                                "w": size_um(parameters["w"]), "l": size_um(parameters["l"])})
        elif keyword[0] in "cr" and len(words) == 4:
            continue  # wiring capacitance and the substrate resistors of a cell with no substrate tap
        else:
            raise ValueError(f"line not understood: {line!r}")
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    if inside:
        raise ValueError(f"subcircuit {cell} has no .ends")
    return transistors


def finger_counts(size):
    """Fingers of each device; a mirror's output device has ratio times those of its input."""
    return dict(zip(size["devices"], (size["fingers"], size["fingers"] * size.get("ratio", 1))))


def size_problems(transistors, size, nets):
    """Where the extracted transistors differ from the cell's entry in sizes.toml."""
    problems = []
    model = f"sky130_fd_pr__{size['device']}"
    body, source = nets["body"], nets["source"]
    fingers = Counter()
    dummies = 0
    for device in transistors:
        where = f"{device['name']} ({device['d']} {device['g']} {device['s']} {device['b']})"
        if device["model"] != model:
            problems.append(f"{where} is a {device['model']}, not a {model}")
        if abs(device["w"] - size["w"]) > 1e-6 or abs(device["l"] - size["l"]) > 1e-6:
            problems.append(f"{where} is w={device['w']} l={device['l']}, not w={size['w']} l={size['l']}")
        terminals = (device["d"], device["g"], device["s"], device["b"])
        if terminals == (body,) * 4:
            dummies += 1
            continue
        owner = [name for name, drain, gate in zip(size["devices"], nets["drains"], nets["gates"])
                 if {device["d"], device["s"]} == {drain, source} and device["g"] == gate and device["b"] == body]
        if owner:
            fingers[owner[0]] += 1
        else:
            problems.append(f"{where} is neither a finger of {' or '.join(size['devices'])} nor a dummy")
    for name, count in finger_counts(size).items():
        if fingers[name] != count:
            problems.append(f"{name} has {fingers[name]} fingers, not {count}")
    if dummies != 2:
        problems.append(f"{dummies} dummies, not 2")
    return problems


@pytest.fixture(scope="module")
def extracted():
    """The GDS of each cell, built now, and the netlists that signoff extracts from it."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so no netlist can be extracted")
    gds = ROOT / "build" / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    # each GDS is written under another name and moved into place, because sign-off may read the folder meanwhile
    for name in NETS:
        partial = gds / f".{name}.{os.getpid()}.gds"
        try:
            build(name).write(str(partial))
            os.replace(partial, gds / f"{name}.gds")
        finally:
            partial.unlink(missing_ok=True)

    start = time.time()
    configs = {}
    for name, nets in NETS.items():
        configs.setdefault(nets["config"], []).append(name)
    for config, cells in configs.items():
        command = ["signoff", "extract", config, *cells]
        try:
            run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
        except subprocess.TimeoutExpired:
            pytest.fail(f"{' '.join(command)} ran over {EXTRACT_TIMEOUT} s")
        if run.returncode != 0:
            pytest.fail(f"{' '.join(command)} exited {run.returncode}:\n{run.stdout}\n{run.stderr}")

    netlists = {}
    for name in NETS:
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"signoff extract wrote no {path.relative_to(ROOT)}")
        # file times can trail the clock by a tick
        if path.stat().st_mtime < start - 0.05:
            pytest.fail(f"{path.relative_to(ROOT)} is older than this extraction")
        netlists[name] = path.read_text()
    return netlists


# EXTRACTED CELLS
@pytest.mark.parametrize("name", NETS)
def test_drawn_sizes_are_the_design_sizes(extracted, name):
    transistors = read_transistors(extracted[name], name)
    assert size_problems(transistors, SIZES[name], NETS[name]) == []
    assert len(transistors) == sum(finger_counts(SIZES[name]).values()) + 2


# THE CHECK ON WRITTEN NETLISTS
def case_problems(text):
    return size_problems(read_transistors(text, "pair"), SIZES["pair"], NETS["pair"])


def test_pair_case_agrees():
    assert case_problems(CASE.read_text()) == []


def test_sizes_in_si_units_agree():
    text = CASE.read_text().replace("w=2 l=0.5", "w=2u l=500n")
    assert case_problems(text) == []


@pytest.mark.parametrize("old, new, problem", [
    pytest.param("X1 s ga da vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.5",
                 "X1 s ga da vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.505",
                 "X1 .* l=0.505", id="l-one-step-long"),
    pytest.param("X2 db gb s vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=0.5",
                 "X2 db gb s vss sky130_fd_pr__nfet_01v8_lvt ad=0.28 pd=2.28 as=0.28 ps=2.28 w=1.995 l=0.5",
                 "X2 .* w=1.995", id="w-one-step-narrow"),
    pytest.param("X3 s gb db vss sky130_fd_pr__nfet_01v8_lvt", "X3 s gb db vss sky130_fd_pr__pfet_01v8_lvt",
                 "X3 .*pfet_01v8_lvt, not a sky130_fd_pr__nfet_01v8_lvt", id="other-model"),
    pytest.param("X4 da ga s vss", "X4 da gb s vss", "X4 .* neither a finger", id="gate-swapped"),
    pytest.param("X4 da ga s vss", "X4 db gb s vss", "MA has 1 fingers, not 2", id="finger-moved"),
    pytest.param("X5 vss vss vss vss", "X5 vss vss s vss", "X5 .* neither a finger", id="dummy-on-source"),
])
def test_one_difference_is_found(old, new, problem):
    text = CASE.read_text()
    assert old in text
    problems = case_problems(text.replace(old, new))
    assert any(re.search(problem, line) for line in problems), problems


def test_one_dummy_fewer_is_found():
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("X5 ")]
    assert "1 dummies, not 2" in case_problems("\n".join(lines))


def test_one_dummy_more_is_found():
    text = CASE.read_text().replace(".ends pair", "X6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n.ends pair")
    assert "3 dummies, not 2" in case_problems(text)


def test_one_finger_fewer_is_found():
    lines = [line for line in CASE.read_text().splitlines() if not line.startswith("X4 ")]
    assert "MA has 1 fingers, not 2" in case_problems("\n".join(lines))


@pytest.mark.parametrize("text, reason", [
    pytest.param("* nothing\n", "no subcircuit pair", id="empty"),
    pytest.param(".subckt other a\n.ends\n", "no subcircuit pair", id="other-cell"),
    pytest.param(".subckt pair da\nX0 da da sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n.ends\n", "transistor line", id="short-line"),
    pytest.param(".subckt pair da\nX0 da da da da sky130_fd_pr__nfet_01v8_lvt w=2\n.ends\n", "transistor line", id="no-l"),
    pytest.param(".subckt pair da\nX0 da da da da sky130_fd_pr__nfet_01v8_lvt w=two l=0.5\n.ends\n", "not a number", id="garbled-w"),
    pytest.param(".subckt pair da\nM0 da ga s vss nfet w=2 l=0.5\n.ends\n", "line not understood", id="bare-mosfet"),
    pytest.param(".subckt pair da\nR0 da s\n.ends\n", "line not understood", id="resistor-no-value"),
    pytest.param(".subckt pair da\nX0 da da da da sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n", "no .ends", id="no-ends"),
    pytest.param("+ w=2\n", "continuation before", id="lone-continuation"),
])
def test_garbled_netlist_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        read_transistors(text, "pair")


def test_continued_lines_are_joined():
    text = CASE.read_text().replace(" w=2 l=0.5", "\n+ w=2 l=0.5")
    assert case_problems(text) == []


# THE CHECK ON A RATIOED MIRROR, read from its schematic netlist
MIRROR = ROOT / "netlist" / "mirror.spice"


def mirror_problems(text, size=None):
    return size_problems(read_transistors(text, "mirror"), size or SIZES["mirror"], NETS["mirror"])


def test_mirror_schematic_agrees():
    assert mirror_problems(MIRROR.read_text()) == []


@pytest.mark.parametrize("old, new, problems", [
    pytest.param("XMO7 dout g s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1\n", "", ["MO has 7 fingers, not 8"],
                 id="output-finger-fewer"),
    pytest.param("XD0 ", "XMO8 dout g s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1\nXD0 ", ["MO has 9 fingers, not 8"],
                 id="output-finger-more"),
    pytest.param("XMI1 din g s", "XMI1 dout g s", ["MI has 1 fingers, not 2", "MO has 9 fingers, not 8"],
                 id="input-finger-on-dout"),
    pytest.param("XMO0 dout g s", "XMO0 din g s", ["MI has 3 fingers, not 2", "MO has 7 fingers, not 8"],
                 id="output-finger-on-din"),
])
def test_mirror_difference_is_found(old, new, problems):
    text = MIRROR.read_text()
    assert old in text
    assert mirror_problems(text.replace(old, new)) == problems


def test_mirror_without_its_ratio_is_found():
    size = {key: value for key, value in SIZES["mirror"].items() if key != "ratio"}
    assert mirror_problems(MIRROR.read_text(), size) == ["MO has 8 fingers, not 2"]
