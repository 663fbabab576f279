import math
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from rastermatch.checks import CheckError
from rastermatch.checks.__main__ import format_nm, main
from rastermatch.checks.centroid import group_offsets, worst_offset
from rastermatch.checks.gds import LAYER
from rastermatch.checks.rings import missing_rings, open_rings

ROOT = Path(__file__).resolve().parents[1]
CASES = tomllib.loads((ROOT / "tests" / "cases" / "checks_geometry.toml").read_text())
LIMITS = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
POLY_EXTENSION = 130
DIFF_EXTENSION = 250


def draw(layout, name, cell_name=None):
    case = CASES[name]
    cell = layout.create_cell(cell_name or name)

    def rect(layer, left, bottom, right, top):
        cell.shapes(layout.layer(*LAYER[layer])).insert(kdb.Box(left, bottom, right, top))

    def text(layer, string, x, y):
        cell.shapes(layout.layer(*LAYER[layer])).insert(kdb.Text(string, kdb.Trans(x, y)))

    for label, left, bottom, right, top in case.get("devices", []):
        rect("poly", left, bottom - POLY_EXTENSION, right, top + POLY_EXTENSION)
        rect("diff", left - DIFF_EXTENSION, bottom, right + DIFF_EXTENSION, top)
        if label:
            text("text", label, (left + right) // 2, (bottom + top) // 2)
    for layer, left, bottom, right, top in case.get("rects", []):
        rect(layer, left, bottom, right, top)
    for layer, left, bottom, right, top, width in case.get("frames", []):
        rect(layer, left, bottom, right, bottom + width)
        rect(layer, left, top - width, right, top)
        rect(layer, left, bottom + width, left + width, top - width)
        rect(layer, right - width, bottom + width, right, top - width)
    for layer, string, x, y in case.get("texts", []):
        text(layer, string, x, y)
    return cell


def write_gds(tmp_path, name, cell_names=(None,)):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for cell_name in cell_names:
        draw(layout, name, cell_name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def limit(spec_name):
    return next(row for row in LIMITS["spec"] if row["name"] == spec_name)["max"]


def run(capsys, *argv):
    code = main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# CENTROID RULE
def test_one_step_passes_the_pair_limit_and_two_steps_fail(tmp_path):
    maximum = limit("pair_centroid")
    assert maximum == 5

    assert worst_offset([write_gds(tmp_path, "pair_centred")]) == 0
    one_step = worst_offset([write_gds(tmp_path, "pair_one_step")])
    two_steps = worst_offset([write_gds(tmp_path, "pair_two_steps")])
    assert one_step == 5 and one_step <= maximum
    assert two_steps == 10 and two_steps > maximum


def test_one_step_printed_against_the_limit(tmp_path, capsys):
    maximum = limit("pair_centroid")
    for name, passes in (("pair_one_step", True), ("pair_two_steps", False)):
        code, out, err = run(capsys, "--centroid", "geometry.pair_offset_nm", write_gds(tmp_path, name))
        assert code == 0 and err == ""
        figure, value = out.strip().split(" = ")
        assert figure == "geometry.pair_offset_nm"
        assert (float(value) <= maximum) is passes


@pytest.mark.parametrize("name, alpha, beta", [
    ("two_groups_small_first", 5, 10),
    ("two_groups_large_first", 10, 5),
])
def test_worst_of_two_groups_in_either_order(tmp_path, name, alpha, beta):
    path = write_gds(tmp_path, name)
    assert group_offsets(path) == {"alpha": alpha, "beta": beta}
    assert worst_offset([path]) == 10


def test_worst_over_files_in_either_order(tmp_path):
    one_step = write_gds(tmp_path, "pair_one_step")
    two_steps = write_gds(tmp_path, "pair_two_steps")
    assert worst_offset([one_step, two_steps]) == 10
    assert worst_offset([two_steps, one_step]) == 10


def test_area_weighted_centroid_against_hand_arithmetic(tmp_path, capsys):
    # MA: gate 0..500 x 0..1000 (area 500000, centroid 250, 500) and
    #     gate 2000..3000 x 0..1000 (area 1000000, centroid 2500, 500)
    ma_x = (500_000 * 250 + 1_000_000 * 2500) / (500_000 + 1_000_000)
    ma_y = 500
    assert ma_x == 1750

    # MB: gate 600..1100 x 1500..1900, centroid 850, 1700
    mb_x, mb_y = 850, 1700

    # dx 900, dy 1200, so 1500 nm; the plain mean of MA's gates (1375, 500) would give 1309.8
    expected = math.hypot(ma_x - mb_x, ma_y - mb_y)
    assert expected == 1500
    assert math.hypot((250 + 2500) / 2 - mb_x, ma_y - mb_y) == pytest.approx(1309.8, abs=0.05)

    path = write_gds(tmp_path, "weighted")
    assert group_offsets(path) == {"ratio": expected}
    code, out, _ = run(capsys, "--centroid", "ratio_offset_nm", path)
    assert code == 0 and out == "ratio_offset_nm = 1500\n"


def test_offsets_print_to_a_tenth_of_a_nm():
    assert format_nm(0.0) == "0"
    assert format_nm(5.0) == "5"
    assert format_nm(math.hypot(5, 5)) == "7.1"
    assert format_nm(1309.84) == "1309.8"


# RING RULE
@pytest.mark.parametrize("name, missing", [
    ("ring_tied", []),
    ("ring_met2", []),
    ("ring_pmos", []),
    ("ring_gap", ["pair"]),
    ("ring_wrong_type", ["pair"]),
    ("ring_untied", ["pair"]),
    ("pair_centred", ["pair"]),
])
def test_rings(tmp_path, name, missing):
    path = write_gds(tmp_path, name)
    assert missing_rings(path) == missing
    assert open_rings([path]) == len(missing)


def test_three_groups_two_without_rings(tmp_path, capsys):
    # pair_n sits in a closed ring tied to vss; pair_p (PMOS) has no ring at all;
    # the ring of mirror_n leaves its dummy outside, and dummies belong to the group
    path = write_gds(tmp_path, "three_groups")
    assert missing_rings(path) == ["mirror_n", "pair_p"]
    code, out, _ = run(capsys, "--rings", "layout.missing_rings", path)
    assert code == 0 and out == "layout.missing_rings = 2\n"


def test_rings_add_up_over_files(tmp_path):
    paths = [write_gds(tmp_path, name) for name in ("three_groups", "ring_gap", "ring_tied")]
    assert open_rings(paths) == 3


# COMMAND LINE
def test_bench_prints_both_figures(tmp_path):
    pair = write_gds(tmp_path, "pair_ringed")
    ring = write_gds(tmp_path, "ring_tied")
    command = [sys.executable, "-m", "rastermatch.checks",
               "--centroid", "pair_offset_nm", pair, "--rings", "open_rings", pair, ring]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "pair_offset_nm = 0\nopen_rings = 0\n"


def test_bench_fails_on_a_missing_file(tmp_path):
    command = [sys.executable, "-m", "rastermatch.checks", "--rings", "open_rings", str(tmp_path / "absent.gds")]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such GDS file" in result.stderr


def test_cell_option_selects_one_of_two_top_cells(tmp_path, capsys):
    path = write_gds(tmp_path, "pair_one_step", cell_names=("left", "right"))
    code, out, _ = run(capsys, "--cell", "right", "--centroid", "offset_nm", path)
    assert code == 0 and out == "offset_nm = 5\n"


@pytest.mark.parametrize("argv", [
    [],
    ["--centroid", "pair_offset_nm"],
    ["--centroid", "pair.gds", "other.gds"],
    ["--rings", "open_rings", "a.gds", "--centroid", "open_rings", "a.gds"],
])
def test_bad_arguments(argv, capsys):
    with pytest.raises(SystemExit) as stop:
        main(argv)
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""


# BAD INPUTS
def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n" * 8)
    return str(path)


def truncated(tmp_path):
    whole = Path(write_gds(tmp_path, "pair_centred")).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return str(path)


BAD_FILES = {
    "missing file": (lambda tmp_path: str(tmp_path / "absent.gds"), "no such GDS file"),
    "garbled file": (garbled, "not a GDS stream"),
    "truncated file": (truncated, "unreadable GDS"),
    "no labelled devices": (lambda tmp_path: write_gds(tmp_path, "unlabelled"), "nothing to judge"),
    "unparsed text": (lambda tmp_path: write_gds(tmp_path, "bad_text"), "does not read GROUP/DEVICE"),
    "text in no gate": (lambda tmp_path: write_gds(tmp_path, "text_outside"), "lies in no gate"),
    "gate with two texts": (lambda tmp_path: write_gds(tmp_path, "two_texts"), "carries two texts"),
    "mixed polarity": (lambda tmp_path: write_gds(tmp_path, "mixed_polarity"), "mixes NMOS and PMOS"),
    "gate without implant": (lambda tmp_path: write_gds(tmp_path, "no_implant"), "neither NMOS"),
    "two top cells": (lambda tmp_path: write_gds(tmp_path, "pair_centred", cell_names=("left", "right")),
                      "2 top cells"),
}


@pytest.mark.parametrize("kind", ["centroid", "rings"])
@pytest.mark.parametrize("case", list(BAD_FILES))
def test_bad_input_fails(tmp_path, capsys, case, kind):
    make, message = BAD_FILES[case]
    path = make(tmp_path)
    check = worst_offset if kind == "centroid" else open_rings
    with pytest.raises(CheckError, match=message):
        check([path])

    code, out, err = run(capsys, f"--{kind}", "figure", path)
    assert code != 0
    assert out == ""
    assert message in err


def test_unknown_cell_fails(tmp_path, capsys):
    path = write_gds(tmp_path, "pair_centred")
    code, out, err = run(capsys, "--cell", "nokit_pair", "--centroid", "figure", path)
    assert code != 0 and out == "" and "no cell named" in err


def test_centroid_without_a_pair_fails(tmp_path, capsys):
    path = write_gds(tmp_path, "single_device")
    with pytest.raises(CheckError, match="no group of two or more"):
        worst_offset([path])
    code, out, err = run(capsys, "--centroid", "figure", path, "--rings", "rings", path)
    assert code != 0 and out == "" and "no group of two or more" in err


def test_one_bad_file_among_good_ones_prints_nothing(tmp_path, capsys):
    good = write_gds(tmp_path, "pair_ringed")
    code, out, err = run(capsys, "--centroid", "offset", good, "--rings", "rings", good, garbled(tmp_path))
    assert code != 0 and out == "" and "not a GDS stream" in err


# SPEED
def test_checks_are_fast(tmp_path):
    paths = [write_gds(tmp_path, name) for name in ("three_groups", "pair_ringed", "weighted")]
    for path in paths:
        start = time.perf_counter()
        group_offsets(path)
        missing_rings(path)
        assert time.perf_counter() - start < 0.2
