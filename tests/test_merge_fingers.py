"""Merging an extraction's parallel fingers: counts, junction sums and refusals."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "merge_fingers_case.spice"


def load():
    spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(fields):
    return dict(field.split("=") for field in fields if "=" in field)


def test_three_fingers_become_one_device_of_three():
    merged = load().merge(CASE.read_text())
    pfets = [fields for fields in devices(merged) if "pfet" in fields[5]]
    assert len(pfets) == 1
    values = parameters(pfets[0])
    assert values["m"] == "3"
    assert (values["w"], values["l"]) == ("0.84", "0.35")


def test_junctions_are_the_fingers_mean_with_drain_and_source_kept_apart():
    merged = load().merge(CASE.read_text())
    fields = next(fields for fields in devices(merged) if "pfet" in fields[5])
    values = parameters(fields)
    # drain on a: 0.1, 0.2 (drawn as source) and 0.3; source on vdd: 0.3, 0.2, 0.1
    assert fields[1:5] == ["a", "g", "vdd", "vdd"]
    assert float(values["ad"]) * 3 == pytest.approx(0.6)
    assert float(values["as"]) * 3 == pytest.approx(0.6)
    assert float(values["pd"]) * 3 == pytest.approx(6.0)


def test_unequal_junctions_keep_their_sides_in_both_orders():
    module = load()
    forward = "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.4 ps=4 w=1 l=0.15\n"
    backward = "X0 b g a vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=4 as=0.1 ps=1 w=1 l=0.15\n"
    for text in (forward, backward):
        values = parameters(devices(module.merge(text))[0])
        assert float(values["ad"]) == pytest.approx(0.1)
        assert float(values["as"]) == pytest.approx(0.4)


def test_lone_device_resistor_and_capacitors_pass_through():
    merged = load().merge(CASE.read_text())
    nfet = next(fields for fields in devices(merged) if "nfet" in fields[5])
    assert parameters(nfet)["m"] == "1"
    assert "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=5.87" in merged
    assert "C0 a vss 1.5e-15" in merged and "C1 a b 2e-17" in merged


def test_other_nets_or_sizes_are_not_merged():
    module = load()
    text = ("X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n"
            "X1 a g2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15\n"
            "X2 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15\n")
    assert len(devices(module.merge(text))) == 3


@pytest.mark.parametrize("line", [
    "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1 w=1\n",
    "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad= w=1 l=0.15\n",
    "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2\n",
    "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 w=1\n+ l=0.15\n",
])
def test_garbled_lines_fail(line):
    module = load()
    with pytest.raises(module.NetlistError):
        module.merge(line)


def test_missing_input_fails(tmp_path):
    module = load()
    assert module.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
