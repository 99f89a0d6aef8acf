import glob
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import case_names  # noqa: E402


def test_known_clashes_in_a_case_file():
    with open(os.path.join(ROOT, "tests", "cases", "case_clash_netlist.txt")) as handle:
        found = case_names.clashes(handle.read(), "case")
    pairs = sorted((scope, first.lower()) for scope, first, _ in found)
    assert pairs == [("case:other", "b"), ("case:twobuf", "phi1"), ("case:twobuf", "phi2")]


def test_clean_netlist_has_none():
    text = ".subckt inv A Y VDD VSS\nxm1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    assert case_names.clashes(text) == []


def test_title_line_and_control_are_skipped():
    deck = "title with VDD and vdd\nv1 VDD 0 1.8\n.control\nlet vdd = 1\n.endc\n.end\n"
    assert case_names.clashes(deck, deck=True) == []


def test_order_of_appearance_does_not_matter():
    forward = case_names.clashes("r1 net NET 1k\n")
    backward = case_names.clashes("r1 NET net 1k\n")
    assert len(forward) == len(backward) == 1


def test_garbled_element_fails():
    with pytest.raises(ValueError):
        case_names.clashes("zzz a b c\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        case_names.main([str(tmp_path / "none.spice")])


def test_project_netlists_have_no_clash():
    paths = []
    for pattern in ("spice/*.spice", "benches/*.sp", "benches/*.inc", "build/xschem/*.spice"):
        paths += glob.glob(os.path.join(ROOT, pattern))
    assert paths
    for path in paths:
        with open(path) as handle:
            assert case_names.clashes(handle.read(), path, path.endswith(".sp")) == [], path
