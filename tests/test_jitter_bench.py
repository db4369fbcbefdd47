"""The jitter bench's oscillator block and the nodes its noise deck must not hold."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import jitter  # noqa: E402


def test_oscillator_block_holds_eight_trim_pins_at_code_128():
    lines = jitter.oscillator_block("", 7, "vtune", 1.8).splitlines()
    trims = {words[1]: words[3] for words in (line.split() for line in lines)
             if words and words[0][:2] == "Vt" and words[0][2:].isdigit()}
    assert trims == {"t0": "0.0", "t1": "0.0", "t2": "0.0", "t3": "0.0", "t4": "0.0",
                     "t5": "0.0", "t6": "0.0", "t7": "1.8"}
    oscillator = [line.split() for line in lines if line.startswith("Xvco ")][0]
    assert oscillator[8:16] == ["t0", "t1", "t2", "t3", "t4", "t5", "t6", "t7"]


def test_every_source_driven_pin_is_left_unheld():
    # an inductor hold on a pin that a source drives makes the matrix singular
    lines = jitter.oscillator_block("", 7, "vtune", 1.8).splitlines()
    driven = {line.split()[1] for line in lines if line.startswith(("Vb", "Vt"))}
    assert driven <= jitter.OSCILLATOR_SOURCES
    nodes = ["t5", "t6", "xvco.xtrim.t6_b", "xvco.ct_i", "ip"]
    held = jitter.held_nodes(nodes, jitter.OSCILLATOR_SOURCES, ["ip", "in", "qp", "qn"])
    assert held == ["xvco.xtrim.t6_b"]
