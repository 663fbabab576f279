from pathlib import Path

import pytest

from rastermatch.cells import build
from rastermatch.checks import CheckError
from rastermatch.checks.__main__ import main
from rastermatch.checks.netlist import match_netlist, transistor_counts

CASE = Path(__file__).parent / "cases" / "extracted_pair.spice"


@pytest.fixture(scope="module")
def pair_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "pair.gds"
    build("pair").write(str(path))
    return str(path)


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return str(path)


def test_counts_the_kit_transistors_of_each_subcircuit():
    assert transistor_counts(CASE) == {"pair": 6}


def test_equal_count_ties_the_gds_to_the_netlist(pair_gds):
    assert match_netlist([pair_gds], CASE) == 1


def test_one_transistor_fewer_fails(pair_gds, tmp_path):
    lines = CASE.read_text().splitlines()
    short = netlist(tmp_path, "\n".join(line for line in lines if not line.startswith("X5")))
    with pytest.raises(CheckError, match="6 gates, but .* extracts 5"):
        match_netlist([pair_gds], short)


def test_one_transistor_more_fails(pair_gds, tmp_path):
    text = CASE.read_text().replace(".ends pair", "X6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n.ends pair")
    with pytest.raises(CheckError, match="extracts 7"):
        match_netlist([pair_gds], netlist(tmp_path, text))


def test_a_netlist_of_another_cell_fails(pair_gds, tmp_path):
    text = CASE.read_text().replace(".subckt pair", ".subckt other").replace(".ends pair", ".ends other")
    with pytest.raises(CheckError, match="none of the judged cells"):
        match_netlist([pair_gds], netlist(tmp_path, text))


@pytest.mark.parametrize("text, reason", [
    ("* nothing here\n", "no subcircuit"),
    (".subckt pair a b\nX0 a b a b sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n", "no .ends"),
    (".ends\n", "outside a subcircuit"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "opens inside"),
])
def test_garbled_netlist_fails(tmp_path, text, reason):
    with pytest.raises(CheckError, match=reason):
        transistor_counts(netlist(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CheckError, match="no such netlist"):
        transistor_counts(str(tmp_path / "absent.spice"))


def test_command_prints_nothing_when_the_netlist_disagrees(pair_gds, tmp_path, capsys):
    lines = CASE.read_text().splitlines()
    short = netlist(tmp_path, "\n".join(line for line in lines if not line.startswith("X0")))
    assert main(["--netlist", short, "--centroid", "pair_offset_nm", pair_gds]) == 1
    assert capsys.readouterr().out == ""


def test_command_prints_figures_when_the_netlist_agrees(pair_gds, capsys):
    assert main(["--netlist", str(CASE), "--centroid", "pair_offset_nm", pair_gds]) == 0
    assert capsys.readouterr().out == "pair_offset_nm = 0\n"
