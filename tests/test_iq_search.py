"""The iq bench's trim search against the sequencer's RTL, on the same comparator levels."""

import random
import shutil
import subprocess
from pathlib import Path

import pytest

from cobquad.iq_search import (
    BITS, CODE_BEFORE_TRIM, TOP_PASS_CODE, SearchError, decision_settled, search_pass,
    two_pass_search,
)

ROOT = Path(__file__).resolve().parent.parent


CODES = 1 << BITS


def threshold_tables(first_null, second_null):
    """Levels of a detector that nulls at first_null with swap low and second_null with swap high.

    Swap low: high from the null up (Q lags by more than 90 deg). Swap high:
    high below the null. A null of 0 or CODES lies beyond an end.
    """
    first = sum(1 << code for code in range(CODES) if code >= first_null)
    second = sum(1 << code for code in range(CODES) if code < second_null)
    return first, second


def table_cases():
    centre = CODE_BEFORE_TRIM
    cases = []
    for first_null, second_null in [
            # centred, and an offset in both orders
            (centre, centre), (centre + 16, centre - 16), (centre - 16, centre + 16),
            # odd nulls: the flip lies between the two codes of a pass step
            (centre - 19, centre + 13), (centre + 13, centre - 19),
            (centre + 1, centre - 1), (centre - 1, centre + 1),
            # nulls right at an even code's edge
            (centre - 18, centre + 14), (centre + 14, centre - 18),
            (centre, centre + 2), (centre + 2, centre),
            # a crossing at 0, at the top code and beyond both ends, in both orders
            (0, CODES), (CODES, 0), (1, CODES - 1), (CODES - 1, 1),
            (2, TOP_PASS_CODE), (TOP_PASS_CODE, 2), (0, 0), (CODES, CODES),
            (CODES - 1, CODES - 1), (1, 1), (0, centre), (centre, CODES)]:
        cases.append(threshold_tables(first_null, second_null))
    # levels with no order at all
    generator = random.Random(7)
    for _ in range(8):
        cases.append((generator.getrandbits(CODES), generator.getrandbits(CODES)))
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
    digits = CODES // 4
    listing.write_text("".join(f"{first:0{digits}x} {second:0{digits}x}\n"
                               for first, second in cases))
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
            (first, second, code, limit), f"tables {tables[0]:x} {tables[1]:x}"
        assert [(int(t.swapped), t.code, t.level) for t in found.trials] == trials


def test_search_trials_from_the_centre_with_the_lsb_low():
    found = two_pass_search(decide_from(threshold_tables(109, 141)))
    assert len(found.trials) == 14
    assert [t.code for t in found.trials[:7]] == [128, 64, 96, 112, 104, 108, 110]
    assert [t.code for t in found.trials[7:]] == [128, 192, 160, 144, 136, 140, 142]
    assert [t.swapped for t in found.trials] == [False] * 7 + [True] * 7
    assert found.trials[0].code == CODE_BEFORE_TRIM


def test_search_centred_detector_ends_next_to_its_null():
    # both passes flip between 127 and 128 and end at 126
    found = two_pass_search(decide_from(threshold_tables(128, 128)))
    assert (found.first, found.second, found.code) == (126, 126, 127)


def test_search_odd_crossing_sets_the_lsb():
    # flips between 108 and 109, and between 140 and 141: midway 124.5
    found = two_pass_search(decide_from(threshold_tables(109, 141)))
    assert (found.first, found.second, found.code) == (108, 140, 125)
    # one code up moves each crossing to the even code's edge: midway 125.5
    found = two_pass_search(decide_from(threshold_tables(110, 142)))
    assert (found.first, found.second, found.code) == (108, 140, 125)
    found = two_pass_search(decide_from(threshold_tables(111, 143)))
    assert (found.first, found.second, found.code) == (110, 142, 127)


def test_search_midway_cancels_an_offset():
    # a detector offset of +16 codes with swap low is -16 with swap high
    found = two_pass_search(decide_from(threshold_tables(144, 112)))
    assert (found.first, found.second, found.code) == (142, 110, 127)
    found = two_pass_search(decide_from(threshold_tables(112, 144)))
    assert (found.first, found.second, found.code) == (110, 142, 127)


def test_search_flags_a_limit():
    found = two_pass_search(decide_from(threshold_tables(CODES, 128)))
    assert (found.first, found.at_limit) == (TOP_PASS_CODE, True)
    found = two_pass_search(decide_from(threshold_tables(0, CODES)))
    assert (found.first, found.second, found.code, found.at_limit) == (0, TOP_PASS_CODE, 128, True)
    found = two_pass_search(decide_from(threshold_tables(CODES, CODES)))
    assert (found.code, found.at_limit) == (255, True)
    found = two_pass_search(decide_from(threshold_tables(0, 0)))
    assert (found.code, found.at_limit) == (1, True)
    assert not two_pass_search(decide_from(threshold_tables(144, 112))).at_limit
    assert not two_pass_search(decide_from(threshold_tables(3, 253))).at_limit


def test_search_counts_the_passes_at_a_limit():
    assert two_pass_search(decide_from(threshold_tables(CODES, 128))).passes_at_limit == 1
    assert two_pass_search(decide_from(threshold_tables(128, 0))).passes_at_limit == 1
    assert two_pass_search(decide_from(threshold_tables(0, CODES))).passes_at_limit == 2
    assert two_pass_search(decide_from(threshold_tables(CODES, CODES))).passes_at_limit == 2
    assert two_pass_search(decide_from(threshold_tables(144, 112))).passes_at_limit == 0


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
