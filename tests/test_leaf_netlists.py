"""Checks of the comparator and offset DAC netlists that xschem writes."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
from case_names import logical_lines  # noqa: E402


def netlist(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    subprocess.run(["make", "-s", f"build/xschem/{cell}.spice"], cwd=ROOT, check=True)
    return logical_lines(path.read_text())


def ports(lines):
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    return header.split()[2:]


def transistors(lines):
    devices = []
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        position = words.index(model)
        values = dict(w.lower().split("=", 1) for w in words[position + 1:] if "=" in w)
        devices.append({"name": words[0], "nodes": words[1:position], "model": model,
                        "w": float(values["w"]), "l": float(values["l"]),
                        "m": float(values.get("m", 1)), "mult": float(values.get("mult", 1))})
    return devices


@pytest.fixture(scope="module")
def dac():
    return netlist("offset_dac")


@pytest.fixture(scope="module")
def comparator():
    return netlist("comparator")


def test_dac_port_order(dac):
    assert ports(dac) == "VDD VSS VBN VBP D4 D3 D2 D1 D0 OUTP OUTN".split()


def test_comparator_port_order(comparator):
    assert ports(comparator) == "VDD VSS INP INN CLK OUT RST_N".split()


def test_no_multiplier_on_any_device(dac, comparator):
    for device in transistors(dac) + transistors(comparator):
        assert device["m"] == 1 and device["mult"] == 1, device["name"]


def test_dac_units_are_separate_instances(dac):
    devices = transistors(dac)
    cells = [d for d in devices if d["nodes"][1] == "pbias" and d["nodes"][0] != "pbias"]
    diodes = [d for d in devices if d["nodes"][:2] == ["pbias", "pbias"]]
    by_leg = {}
    for cell in cells:
        by_leg[cell["nodes"][0]] = by_leg.get(cell["nodes"][0], 0) + 1
    assert by_leg == {"s4": 16, "s3": 8, "s2": 4, "s1": 2, "s0": 1, "OUTN": 1}
    assert {(c["w"], c["l"]) for c in cells} == {(2.0, 8.0)}
    assert len(diodes) == 10
    assert {(d["w"], d["l"]) for d in diodes} == {(2.0, 2.0)}


def test_comparator_has_no_minimum_device_on_inner_nodes(comparator):
    inner = {"dp", "dn", "outp", "outn"}
    touching = [d for d in transistors(comparator) if inner & set(d["nodes"][:3])]
    assert len(touching) == 10
    for device in touching:
        assert device["w"] * device["l"] >= 0.5, device["name"]
