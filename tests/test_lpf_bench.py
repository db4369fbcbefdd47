"""The filter bench's C1, R1 and zero on an ideal filter of known values."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "lpf.sp"
IDEAL = ROOT / "tests" / "cases" / "lpf_ideal.spice"


def run(tmp_path, c1):
    text = DECK.read_text().replace(".include ../spice/lpf.spice",
                                    f".param vdd=1.8 c1={c1}\n.include {IDEAL}")
    deck = tmp_path / "lpf.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, check=True)
    figures = dict(re.findall(r"^(c1_pf|r1_kohm|zero_mhz) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"c1_pf", "r1_kohm", "zero_mhz"}, result.stdout[-2000:]
    return {name: float(value) for name, value in figures.items()}


def test_known_filter(tmp_path):
    figures = run(tmp_path, "48p")
    assert figures["c1_pf"] == pytest.approx(48.25, rel=0.01)
    assert figures["r1_kohm"] == pytest.approx(4.0, rel=0.02)
    assert figures["zero_mhz"] == pytest.approx(1e-6 / (2 * math.pi * 4e3 * 48e-12), rel=0.03)


def test_quarter_c1_moves_the_zero_four_times(tmp_path):
    whole = run(tmp_path, "48p")
    quarter = run(tmp_path, "12p")
    assert quarter["c1_pf"] == pytest.approx(12.25, rel=0.02)
    assert quarter["zero_mhz"] / whole["zero_mhz"] == pytest.approx(4.0, rel=0.05)
