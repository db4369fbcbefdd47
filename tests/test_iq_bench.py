"""The iq bench's fixtures in its copy of the detector's cell."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import iq  # noqa: E402
from cobquad.decks import SimulationError  # noqa: E402

CELL = (ROOT / "spice" / "qed.spice").read_text()


def test_forced_detector_adds_three_ports_and_two_switches():
    text = iq.forced_detector(CELL)
    head = [line for line in text.splitlines() if line.startswith(".subckt qed")][0]
    assert head.split()[-3:] == ["force_p", "force_n", "force_on"]
    switches = [line.split() for line in text.splitlines() if line.startswith("Sforce_")]
    assert [words[1:5] for words in switches] == [["average_p", "force_p", "force_on", "vss"],
                                                  ["average_n", "force_n", "force_on", "vss"]]


def test_forced_detector_needs_the_cell():
    with pytest.raises(SimulationError):
        iq.forced_detector(CELL.replace(".subckt qed", ".subckt other"))


def test_skewed_detector_puts_a_resistor_in_each_line_of_port_a():
    text = iq.skewed_detector(CELL, 275.0)
    lines = text.splitlines()
    assert "Rport_skew_p a_p a_skew_p 275.000" in lines
    assert "Rport_skew_n a_n a_skew_n 275.000" in lines
    assert any(line.startswith("XC_a_p a_skew_p gate_a_p") for line in lines)
    assert any(line.startswith("XC_b_p b_p ") for line in lines)


def test_skewed_detector_needs_port_a():
    with pytest.raises(SimulationError):
        iq.skewed_detector(CELL.replace("XC_a_n a_n", "XC_a_n a_x"), 275.0)
