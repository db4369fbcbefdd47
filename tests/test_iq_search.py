"""The iq bench's trim search against the sequencer's RTL, on the same comparator levels."""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

from cobquad.iq_search import SearchError, decision_settled, search_pass, two_pass_search

ROOT = Path(__file__).resolve().parent.parent


def threshold_tables(first_null, second_null):
    """Levels of a detector that nulls at first_null with swap low and second_null with swap high.

    Swap low: high from the null up (Q lags by more than 90 deg). Swap high:
    high below the null.
    """
    first = sum(1 << code for code in range(32) if code >= first_null)
    second = sum(1 << code for code in range(32) if code < second_null)
    return first, second


def table_cases():
    cases = []
    # nulls in both orders, at the ends and between
    for first_null, second_null in [(16, 16), (9, 23), (23, 9), (0, 32), (32, 0), (1, 31),
                                    (31, 1), (12, 13), (13, 12), (5, 6), (27, 20), (32, 32),
                                    (0, 0), (17, 4)]:
        cases.append(threshold_tables(first_null, second_null))
    # levels with no order at all
    generator = random.Random(7)
    for _ in range(8):
        cases.append((generator.getrandbits(32), generator.getrandbits(32)))
    return cases


def decide_from(tables):
    first, second = tables

    def decide(code, swapped):
        return (second if swapped else first) >> code & 1
    return decide


def rtl_results(tmp_path, cases):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    listing = tmp_path / "cases.txt"
    listing.write_text("".join(f"{first:08x} {second:08x}\n" for first, second in cases))
    binary = tmp_path / "trim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tests" / "cases" / "iq_trim_sequencer.sv"),
                    str(ROOT / "rtl" / "sequencer.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary), f"+cases={listing}"], check=True,
                            capture_output=True, text=True).stdout
    assert "mismatch" not in output and "timeout" not in output and "error" not in output
    results, trials = [], []
    for line in output.splitlines():
        words = line.split()
        if words[:1] == ["trial"]:
            trials.append(tuple(int(word) for word in words[1:]))
        elif words[:1] == ["result"]:
            results.append((tuple(int(word) for word in words[1:]), trials))
            trials = []
    assert "done" in output.splitlines()
    return results


def test_search_equals_the_rtl(tmp_path):
    cases = table_cases()
    results = rtl_results(tmp_path, cases)
    assert len(results) == len(cases)
    for tables, ((first, second, code, limit), trials) in zip(cases, results):
        found = two_pass_search(decide_from(tables))
        assert (found.first, found.second, found.code, int(found.at_limit)) == \
            (first, second, code, limit), f"tables {tables[0]:08x} {tables[1]:08x}"
        assert [(int(t.swapped), t.code, t.level) for t in found.trials] == trials


def test_search_centred_detector_ends_at_its_null():
    found = two_pass_search(decide_from(threshold_tables(16, 16)))
    assert (found.first, found.second, found.code) == (15, 15, 15)


def test_search_mean_rounds_up_and_cancels_an_offset():
    # a detector offset of +4 codes with swap low is -4 with swap high
    found = two_pass_search(decide_from(threshold_tables(24, 16)))
    assert (found.first, found.second, found.code) == (23, 15, 19)
    found = two_pass_search(decide_from(threshold_tables(16, 24)))
    assert (found.first, found.second, found.code) == (15, 23, 19)


def test_search_flags_a_limit():
    assert two_pass_search(decide_from(threshold_tables(32, 16))).at_limit
    assert not two_pass_search(decide_from(threshold_tables(20, 12))).at_limit


@pytest.mark.parametrize("level", [2, -1, None, 0.5, "1"])
def test_search_refuses_a_level_that_is_not_a_bit(level):
    with pytest.raises(SearchError):
        search_pass(lambda code, swapped: level, False)


def test_settled_when_moving_away_from_the_trip():
    # high and rising, low and falling: final
    assert decision_settled(True, 0.010, 0.020, 0.0005) == (True, pytest.approx(0.010))
    assert decision_settled(False, 0.010, -0.004, 0.0005) == (True, pytest.approx(0.014))


def test_not_settled_when_moving_toward_the_trip():
    settled, margin = decision_settled(True, 0.010, -0.004, 0.0005)
    assert not settled and margin == pytest.approx(-0.014)
    settled, margin = decision_settled(False, -0.002, 0.003, 0.0005)
    assert not settled and margin == pytest.approx(-0.005)


def test_settled_within_tolerance_of_its_target():
    assert decision_settled(True, 0.0103, 0.0100, 0.0005)[0]
    assert not decision_settled(True, 0.0110, 0.0100, 0.0005)[0]
