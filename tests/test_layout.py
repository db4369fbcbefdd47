"""The detector's layout script: finger sequences, geometry and the labels it writes."""

import importlib.util
from pathlib import Path

import pytest

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "sspd.py"
PORTS = "vdd vss inp inn sample sample_b pump_en gain0 gain1 en ib out".split()


def load():
    spec = importlib.util.spec_from_file_location("sspd_layout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_alternate_counts_fingers_from_the_first_net():
    sspd = load()
    assert sspd.alternate("y", "d", "g", 3) == ["y", "g", "d", "g", "y", "g", "d"]
    assert sspd.alternate("d", "y", "g", 2) == ["d", "g", "y", "g", "d"]


def test_dummy_ends_short_each_end_to_its_net():
    sspd = load()
    assert sspd.dummy_ends(["s", "g", "d"]) == ["s", "s", "s", "g", "d", "d", "d"]


def test_mirror_strip_puts_each_drain_between_two_fingers():
    sspd = load()
    seq = sspd.mirror_strip("vdd", ["a", "b"], {"a": "ga", "b": "gb"}, single="a")
    assert seq == ["vdd", "ga", "a", "ga", "vdd", "gb", "b", "gb", "vdd", "ga", "a"]


def test_island_pitch_follows_gate_length():
    sspd = load()
    island = sspd.Island("n", 1.0, 0.5, ["s", "g", "d", "g", "s"], x0=1.0)
    assert island.width == pytest.approx(2 * 0.5 + 3 * sspd.REGION)
    assert island.gate_x(1) - island.gate_x(0) == pytest.approx(0.5 + sspd.REGION)
    assert island.region_x(0) == pytest.approx(1.0 + sspd.REGION / 2)
    assert island.gate_x(0) == pytest.approx(1.0 + sspd.REGION + 0.25)


def test_flipped_reverses_the_sequence():
    sspd = load()
    island = sspd.Island("p", 4, 0.15, ["a", "g", "b", "h", "c"])
    assert sspd.flipped(island).seq == ["c", "h", "b", "g", "a"]


def test_close_nets_are_reported():
    sspd = load()
    canvas = sspd.Canvas("t")
    canvas.box("met1", 0, 0, 1, 0.3, "a")
    canvas.box("met1", 0, 0.45, 1, 0.75, "b")
    assert canvas.shorts() == []
    canvas.box("met1", 0, 0.85, 1, 1.15, "c")
    assert len(canvas.shorts()) == 1


def test_block_labels_every_port_and_the_hold_nodes(tmp_path):
    sspd = load()
    path = tmp_path / "sspd.gds"
    _, (left, bottom, right, top) = sspd.build(path)
    assert right - left < 100 and top - bottom < 100
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    assert cell.name == "sspd"
    labels = {}
    metal_labels = {(67, 5), (68, 5), (69, 5), (70, 5)}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in metal_labels:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text_string, []).append((info.layer, info.datatype))
    for name in PORTS + ["hp", "hn"]:
        assert name in labels, name
