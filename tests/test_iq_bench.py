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


def test_trim_levels_put_code_128_on_t7_alone():
    assert iq.trim_levels(128) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert iq.trim_levels(5) == [1, 0, 1, 0, 0, 0, 0, 0]
    assert iq.trim_levels(255) == [1] * 8


@pytest.mark.parametrize("code", [-1, 256])
def test_trim_levels_reject_a_code_out_of_range(code):
    with pytest.raises(iq.iq_search.SearchError):
        iq.trim_levels(code)


def test_deck_holds_the_code_before_trim_on_eight_pins():
    class Setting:
        vdd = 1.8
        cells = CELL

        def preamble(self, parents=()):
            return "* preamble"

    text = iq.deck(Setting(), 7, 0.0, False)
    sources = [line.split() for line in text.splitlines() if line.startswith("Vt")]
    trims = {words[0]: words[3] for words in sources if words[0][2:].isdigit()}
    assert trims == {"Vt0": "0", "Vt1": "0", "Vt2": "0", "Vt3": "0", "Vt4": "0", "Vt5": "0",
                     "Vt6": "0", "Vt7": "1.8"}
    oscillator = [line.split() for line in text.splitlines() if line.startswith("Xvco ")][0]
    assert oscillator[8:15] == ["t0", "t1", "t2", "t3", "t4", "t5", "t6"]
