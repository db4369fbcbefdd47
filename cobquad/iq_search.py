"""The sequencer's two-pass I/Q trim search, and the rule that takes a settled decision.

The search is the one in the sequencer's Trim state. The trim has eight
bits; each pass searches the seven upper bits from the MSB, the code's LSB
held low, each trial the code so far with the next bit set, kept when the
comparator gives the pass's keep level. The first pass runs with swap low,
the second with swap high, both from code 0. A pass that ends at even code
c has its crossing between c and c + 2, so the trim in use, midway between
the two crossings' centres, is (first + second) / 2 + 1: an odd sum of the
passes' seven-bit codes lands on the LSB, and no rounding biases the result.
"""

from dataclasses import dataclass, field

BITS = 8
PASS_BITS = BITS - 1
CODE_BEFORE_TRIM = 1 << (BITS - 1)
# comparator level that keeps a trial bit: high means Q lags I by more than
# 90 deg with swap low, and by less with swap high
KEEP_FIRST_PASS = 0
KEEP_SECOND_PASS = 1
TOP_CODE = (1 << BITS) - 1
# highest code a pass can end at: the LSB stays low
TOP_PASS_CODE = TOP_CODE - 1


class SearchError(ValueError):
    """A decision that is not a comparator level, or a code out of range."""


@dataclass
class Trial:
    """One trial of a pass: the code held, the swap level and the comparator's level."""

    swapped: bool
    stage: int
    code: int
    level: int


@dataclass
class TrimResult:
    first: int
    second: int
    code: int
    at_limit: bool
    passes_at_limit: int
    trials: list = field(default_factory=list)


def _level(value):
    if isinstance(value, bool) or value in (0, 1):
        return int(value)
    raise SearchError(f"a comparator level must be 0 or 1, got {value!r}")


def search_pass(decide, swapped):
    """One pass over the seven upper bits; decide(code, swapped) returns the comparator level.

    Returns the pass's code, always even, and its trials in order.
    """
    keep = KEEP_SECOND_PASS if swapped else KEEP_FIRST_PASS
    code = 0
    trials = []
    for stage in range(PASS_BITS):
        trial = code | (1 << (BITS - 1 - stage))
        level = _level(decide(trial, swapped))
        trials.append(Trial(swapped, stage, trial, level))
        if level == keep:
            code = trial
    return code, trials


def two_pass_search(decide):
    """Both passes and the code midway between their crossings, as the sequencer leaves them."""
    first, first_trials = search_pass(decide, False)
    second, second_trials = search_pass(decide, True)
    code = (first + second) // 2 + 1
    passes_at_limit = sum(end in (0, TOP_PASS_CODE) for end in (first, second))
    return TrimResult(first, second, code, passes_at_limit > 0, passes_at_limit,
                      first_trials + second_trials)


def decision_settled(high, average, target, tolerance):
    """Whether a comparator level is final for an average still on its way to target.

    The averaged difference moves monotonically toward target, the settled
    mean of the detector's output. A level is final when the average moves
    away from the comparator's trip point (up while high, down while low),
    or when it lies within tolerance of its target. Returns (settled, margin)
    with margin the remaining travel, positive away from the trip point.
    """
    margin = (target - average) if high else (average - target)
    return margin >= 0.0 or abs(margin) < tolerance, margin
