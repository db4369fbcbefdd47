"""Measurements on what the logic bench records, and the tally of its checks."""

import bisect
import json
import math
import re
from dataclasses import dataclass
from typing import Optional

from cobquad import band_search, iq_search
from cobquad.acquisition import _Sequencer
from cobquad.loop_parameters import preset_levels
from cobquad.pins import LogicOutputs

# the ladder's presets at 1.8 V; a bench passes its parameters' own
PRESETS_V = preset_levels(1.8)


class BenchError(Exception):
    """A record or a tally that cannot be read."""


@dataclass(frozen=True)
class Sample:
    """Pins and status after one bench step."""

    time: float
    step: int
    lock: bool
    lol: bool
    ref_fail: bool
    trim_limit: bool
    pins: LogicOutputs
    changed: Optional[float] = None     # when the logic last changed any of the above


# observed word of the bench top, least significant bit first
OBSERVED_FIELDS = (
    ("div_reset", 1), ("swap", 1), ("clear", 1), ("guard", 1), ("bypass", 1),
    ("sample_en", 1), ("fll_en", 1), ("hold_high", 1), ("hold_mid", 1), ("hold_low", 1),
    ("gain", 2), ("trim", iq_search.BITS), ("band", 4),
    ("step", 3), ("trim_limit", 1), ("ref_fail", 1), ("lol", 1), ("lock", 1),
)
OBSERVED_WIDTH = sum(width for _, width in OBSERVED_FIELDS)


def decode(time, word):
    """Sample from the bench top's observed word."""
    if not isinstance(word, int) or word < 0 or word >> OBSERVED_WIDTH:
        raise BenchError(f"observed word {word!r} is not a {OBSERVED_WIDTH}-bit value")
    values = {}
    for name, width in OBSERVED_FIELDS:
        values[name] = word & ((1 << width) - 1)
        word >>= width
    pins = LogicOutputs(**{
        name: (values[name] if width > 1 else bool(values[name]))
        for name, width in OBSERVED_FIELDS[:13]
    })
    return Sample(time, values["step"], bool(values["lock"]), bool(values["lol"]),
                  bool(values["ref_fail"]), bool(values["trim_limit"]), pins)


def spans(samples, key=lambda sample: sample.step):
    """Runs of equal key: (value, first time, time of the first sample after the run)."""
    runs = []
    for sample in samples:
        value = key(sample)
        if runs and runs[-1][0] == value:
            runs[-1][2] = sample.time
            continue
        if runs:
            runs[-1][2] = sample.time
        runs.append([value, sample.time, sample.time])
    return [tuple(run) for run in runs]


def sequence(samples, key=lambda sample: sample.step):
    return [run[0] for run in spans(samples, key)]


def first_span(samples, value, key=lambda sample: sample.step):
    """First and end time of the first run of a value, or None."""
    for run_value, start, end in spans(samples, key):
        if run_value == value:
            return start, end
    return None


def first_time(samples, predicate, after=-math.inf):
    """Time of the first sample after `after` that meets the predicate, or None."""
    for sample in samples:
        if sample.time > after and predicate(sample):
            return sample.time
    return None


def edges_between(edges, start, end):
    """Number of edges in [start, end)."""
    return bisect.bisect_left(edges, end) - bisect.bisect_left(edges, start)


def cycles_between_changes(edges, start, end):
    """Clock cycles between two changes of the logic, each made on one of the clock's edges.

    A change time comes from the simulator's picosecond grid, so it may lie
    up to half a picosecond either side of its edge.
    """
    guard = 1e-12
    return edges_between(edges, start - guard, end - guard)


def mean_frequency(edges):
    """Mean rate of a list of edge times."""
    if len(edges) < 2:
        raise BenchError("fewer than two edges")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise BenchError("edges not in order")
    return (len(edges) - 1) / span


def rate_ratio(edges, reference_edges, start):
    """Rate of one edge list against another's, both from start on."""
    return (mean_frequency([edge for edge in edges if edge >= start])
            / mean_frequency([edge for edge in reference_edges if edge >= start]))


def locked_levels(pins, band, gain):
    """Whether the pins are those that the transistor loop bench holds in lock."""
    return (pins.band == band and pins.gain == gain and pins.trim == iq_search.CODE_BEFORE_TRIM
            and not (pins.hold_low or pins.hold_mid or pins.hold_high)
            and pins.fll_en and pins.sample_en and not pins.bypass and pins.guard
            and not pins.clear and not pins.swap and not pins.div_reset)


def step3_levels(pins, band, gain, opening):
    """Whether the pins are those of step 3, in its opening or in the plain PFD loop after it.

    The opening has the dead zone, the guard and the latch clear on; the plain
    loop has the dead zone bypassed and both off. Both release the presets and
    run the frequency pump alone.
    """
    return (pins.band == band and pins.gain == gain
            and not (pins.hold_low or pins.hold_mid or pins.hold_high)
            and pins.fll_en and not pins.sample_en and pins.bypass != opening
            and pins.guard == opening and pins.clear == opening
            and not pins.swap and not pins.div_reset)


@dataclass(frozen=True)
class StepThree:
    """One step 3 as the logic ran it: its level runs, and its opening and length in seconds."""

    runs: list
    opening_s: Optional[float]
    length_s: float


def step3_timing(samples, start):
    """The step 3 that begins at samples[start], timed on the logic's own changes.

    The runs name the samples' levels in order ("opening", "plain" or
    "other"); the opening time is None unless they are exactly an opening and
    then the plain loop.
    """
    first = samples[start]
    if first.step != 3:
        raise BenchError(f"the sample at {first.time:.4g} s is in step {first.step}, not 3")
    band, gain = first.pins.band, first.pins.gain

    def kind(sample):
        if step3_levels(sample.pins, band, gain, True):
            return "opening"
        if step3_levels(sample.pins, band, gain, False):
            return "plain"
        return "other"

    run = []
    end = None
    for sample in samples[start:]:
        if sample.step != 3:
            end = sample
            break
        run.append(sample)
    if end is None:
        raise BenchError("step 3 does not end in the record")
    for sample in run + [end]:
        if sample.changed is None:
            raise BenchError(f"the sample at {sample.time:.4g} s has no change time")
    runs = sequence(run, kind)
    opening = None
    if runs == ["opening", "plain"]:
        plain = next(sample for sample in run if kind(sample) == "plain")
        opening = plain.changed - first.changed
    return StepThree(runs, opening, end.changed - first.changed)


# the logic's step 3, in logic cycles: least length, flag samples in the clear run, and the
# flops between the flag pin and the sequencer
LOGIC_STEP3_LEAST = 58
LOGIC_STEP3_RUN = 16
FLAG_FLOPS = 2


@dataclass(frozen=True)
class LogicStepThree:
    """Where the logic's rule at its pins ends a step 3."""

    end: float                  # div64 rise at which the pins leave step 3
    run_bound: bool             # the flag's clear run, not the least length, set the end


def flag_level(changes, time):
    """Level of the flag pin just before `time`, from its (time, level) changes in order."""
    if not changes or changes[0][0] >= time:
        raise BenchError(f"no flag level recorded before {time:.4g} s")
    return changes[bisect.bisect_left([when for when, _ in changes], time) - 1][1]


def level_share(changes, start, end):
    """Share of [start, end) for which a pin recorded as (time, level) changes was high."""
    if not end > start:
        raise BenchError(f"empty span {start:.4g} to {end:.4g} s")
    before = [value for when, value in changes if when <= start]
    if not before:
        raise BenchError(f"no level recorded by {start:.4g} s")
    level, time, high = before[-1], start, 0.0
    for when, value in changes:
        if start < when < end:
            if level:
                high += when - time
            time, level = when, value
    if level:
        high += end - time
    return high / (end - start)


def logic_step3_end(rises, flag_changes, entered, least=LOGIC_STEP3_LEAST,
                    run=LOGIC_STEP3_RUN, flops=FLAG_FLOPS):
    """The div64 rise at which the logic ends a step 3 whose pins changed at `entered`.

    The state changes one rise before the pins. At the k-th rise in the step
    the sequencer sees the flag pin as sampled `flops` rises earlier; the step
    ends at the first k from `least` on whose sample completes `run` clear
    samples since the state changed, and the pins follow one rise later.
    """
    guard = 1e-12
    start = bisect.bisect_left(rises, entered - guard)
    if start >= len(rises) or abs(rises[start] - entered) > guard:
        raise BenchError(f"step 3 entered at {entered:.4g} s, off every div64 rise")
    state = start - 1
    if state - flops + 1 < 0:
        raise BenchError("too few div64 rises before step 3")
    clear = 0
    k = 1
    while state + k + 1 < len(rises):
        clear = clear + 1 if not flag_level(flag_changes, rises[state + k - flops]) else 0
        if k >= least and clear >= run:
            return LogicStepThree(rises[state + k + 1], k > least)
        k += 1
    raise BenchError("the record ends before the logic's step 3 would")


def model_step3_cycles(model, band, gain):
    """Length of step 3 in reference cycles by the model's own rule, from the model's state.

    The model runs on; None when its step 3 reaches the timeout.
    """
    start, period = model.time, model.reference_period
    if not _Sequencer(model, band, gain).frequency_loop():
        return None
    return round((model.time - start) / period)


def curve_frequency(curve, volts):
    """Frequency of a settled tuning curve [[V, Hz], ...] at a voltage, linear between points."""
    points = sorted(curve)
    if len(points) < 2:
        raise BenchError("tuning curve with fewer than two points")
    xs = [point[0] for point in points]
    if not xs[0] <= volts <= xs[-1]:
        raise BenchError(f"{volts} V outside the tuning curve")
    index = min(bisect.bisect_right(xs, volts) - 1, len(xs) - 2)
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    return y0 + (volts - x0) * (y1 - y0) / (x1 - x0)


def band_count(curves, band, reference_hz, volts=PRESETS_V[1], window=512):
    """Exact div64 count of one band over a reference window."""
    return curve_frequency(curves[band], volts) / 64 * window / reference_hz


# the gain's expectations take every whole count within two counts of each exact one whose
# difference lies within two counts of the exact difference: the readings alone reach
# less than one count either way, and the logic's plant reads the recorded curves as a
# PCHIP where these checks read them straight between the recorded levels, up to 2 MHz
# apart at the ss and ff presets (one long count)
GAIN_SLACK_COUNTS = 2


def curve_reader(curves):
    """frequency(band, level) of the recorded curves, for the sequencer's rule."""
    if sorted(curves) != list(range(16)):
        raise BenchError("tuning curves must cover bands 0 to 15")
    return lambda band, level: curve_frequency(curves[band], level)


def search_outcomes(curves, reference_hz, presets=PRESETS_V):
    """Every outcome of the sequencer's search (cobquad.band_search, the rule that the vco
    bench's window check runs too), over every reading of its counts."""
    try:
        return band_search.outcomes(curve_reader(curves), reference_hz, presets)
    except band_search.SearchError as error:
        raise BenchError(f"band search: {error}") from None


def expected_bands(curves, reference_hz, presets=PRESETS_V):
    """Bands that the search may leave in use, each count read as the integer below or
    above: the binary search at the mid preset, band 15 counted again at the high
    preset when it is still fast, band 0 counted when no trial kept its bit."""
    return {outcome.band for outcome in search_outcomes(curves, reference_hz, presets)
            if not outcome.ref_fail}


def beyond_reach(curves, reference_hz, presets=PRESETS_V):
    """"above" or "below" when every reading of the search's counts ends in ref_fail, else None.

    Above: band 0, the fastest, counts under the target at the mid preset. Below: band
    15, the slowest, counts over it at the mid preset and again at the high one.
    """
    results = search_outcomes(curves, reference_hz, presets)
    if not all(outcome.ref_fail for outcome in results):
        return None
    bands = {outcome.band for outcome in results}
    if bands == {0}:
        return "above"
    if bands == {15}:
        return "below"
    raise BenchError(f"the search fails at bands {sorted(bands)} at once")


def expected_gains(curves, band, reference_hz, presets=PRESETS_V):
    """Gain codes that the band's counts at the mid and high presets may give, each read as
    the integer below or above, or as any whole count within GAIN_SLACK_COUNTS of its exact
    value whose difference lies within GAIN_SLACK_COUNTS of the exact one."""
    try:
        return band_search.gain_codes(curve_reader(curves), band, reference_hz, presets,
                                      GAIN_SLACK_COUNTS)
    except band_search.SearchError as error:
        raise BenchError(f"gain counts: {error}") from None


@dataclass(frozen=True)
class RangeCase:
    """The linear loop at one reference, band and gain code that the logic may reach."""

    bandwidth_hz: float
    margin_deg: float
    reference_hz: float
    band: int
    code: int
    vtune: float


def reference_range_cases(parameters, steps=51):
    """The linear loop over the reference range in equal steps, from 121.875 to
    128.125 MHz, at every band the search may keep and every gain code its counts may
    give, on a parameter set's curves and presets. A band that meets the target more
    than once inside the tuning window raises."""
    from cobquad.acquisition import voltage_for
    from cobquad.loop_model import LinearLoop

    curves, presets = parameters.tuning_curves, parameters.preset_v
    cases = []
    for step in range(steps):
        reference = 121.875e6 + 6.25e6 * step / (steps - 1)
        for band in sorted(expected_bands(curves, reference, presets)):
            vtune = voltage_for(parameters, band, 32 * reference)
            for code in sorted(expected_gains(curves, band, reference, presets)):
                loop = LinearLoop(parameters, band, vtune, code, reference_hz=reference)
                cases.append(RangeCase(loop.bandwidth_hz(), loop.phase_margin_deg(), reference,
                                       band, code, vtune))
    return cases


@dataclass(frozen=True)
class TrimThenLock:
    """The first trim search as the logic ran it, and the first rise of lock."""

    cycles: int                 # logic cycles from the pins' change into step 5 to the next step
    lock_in_trim: bool          # lock high in any step-5 sample
    lock_step: Optional[int]    # step of the first sample with lock, None when it never rose


def trim_then_lock(samples, rises):
    """The first step 5 in the record, timed on the logic's own changes, and where lock rose."""
    index = next((number for number, sample in enumerate(samples) if sample.step == 5), None)
    if index is None:
        raise BenchError("no step 5 in the record")
    end = next((sample for sample in samples[index:] if sample.step != 5), None)
    if end is None:
        raise BenchError("step 5 does not end in the record")
    start = samples[index]
    if start.changed is None or end.changed is None:
        raise BenchError("step 5 has no change times")
    trim = [sample for sample in samples[index:] if sample.step == 5 and sample.time < end.time]
    locked = next((sample for sample in samples if sample.lock), None)
    return TrimThenLock(cycles_between_changes(rises, start.changed, end.changed),
                        any(sample.lock for sample in trim),
                        locked.step if locked is not None else None)


# a null this close to an even code may end its pass on either side of it
NULL_TOLERANCE_CODES = 1e-6


def pass_ends(null):
    """Even codes that a pass whose comparator flips at `null` may end at.

    A pass keeps the highest even code on the keeping side of its null, or
    the one below when the null falls on an even code; nulls beyond the ends
    give 0 or the top pass code.
    """
    low = 2 * math.floor(null / 2)
    ends = {low}
    if null - low < NULL_TOLERANCE_CODES:
        ends.add(low - 2)
    if low + 2 - null < NULL_TOLERANCE_CODES:
        ends.add(low + 2)
    return {min(max(code, 0), iq_search.TOP_PASS_CODE) for code in ends}


def expected_trims(iq_raw_deg, step_deg, offset_deg):
    """(trim, at a limit) pairs that the two-pass search may end with.

    step_deg is the trim's step a code. The first pass nulls the error plus
    the detector's offset, the second the error less it. The trim is midway
    between the passes' crossings, (first + second) / 2 + 1.
    """
    if step_deg <= 0:
        raise BenchError("trim step must be positive")
    centre = iq_search.CODE_BEFORE_TRIM
    first = centre - (iq_raw_deg + offset_deg) / step_deg
    second = centre - (iq_raw_deg - offset_deg) / step_deg
    outcomes = set()
    for a in pass_ends(first):
        for b in pass_ends(second):
            at_limit = bool({a, b} & {0, iq_search.TOP_PASS_CODE})
            outcomes.add(((a + b) // 2 + 1, at_limit))
    return outcomes


class Checks:
    """Named pass or fail results of one case, written one JSON line each."""

    def __init__(self, case, path, log=print):
        self.case = case
        self.path = path
        self.log = log
        self.results = []

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        record = {"check": f"{self.case}.{name}", "passed": passed, "detail": str(detail)}
        self.results.append(record)
        with open(self.path, "a") as handle:
            handle.write(json.dumps(record) + "\n")
        self.log(f"check {record['check']}: {'pass' if passed else 'FAIL'} {detail}")
        return passed


def tally(lines, expected):
    """Failed checks from the result lines: failures, checks that never ran, and their names.

    Every expected check must appear; a check that did not run counts as failed.
    """
    if not expected:
        raise BenchError("no expected checks")
    seen = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
            name, passed = record["check"], record["passed"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise BenchError(f"result line {number} cannot be read: {line!r}") from error
        if not isinstance(passed, bool) or not isinstance(name, str):
            raise BenchError(f"result line {number} cannot be read: {line!r}")
        seen[name] = seen.get(name, True) and passed
    failed = sorted(name for name, passed in seen.items() if not passed)
    missing = sorted(set(expected) - set(seen))
    unexpected = sorted(set(seen) - set(expected))
    return failed, missing, unexpected


LISTED_PREFIX = "logic-case-"


def listed_misses(text):
    """Checks listed in the open items as known misses: {check: reason}.

    Rows whose key starts with LISTED_PREFIX name one check each; every such
    row needs a reason.
    """
    listed = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(LISTED_PREFIX):
            continue
        name = fields[0][len(LISTED_PREFIX):]
        if not name or len(fields) < 2 or not fields[1].strip():
            raise BenchError(f"open item on line {number} names no check or gives no reason")
        if name in listed:
            raise BenchError(f"open item on line {number} lists {name} twice")
        listed[name] = fields[1].strip()
    return listed


def judge(failed, missing, unexpected, listed, expected):
    """Failures that count, listed misses that still fail, and listed checks that now pass.

    A listed check only excuses its own failure; one that passes, or that no
    case names, counts as a failure so that the list cannot go stale.
    """
    unknown = sorted(set(listed) - set(expected))
    if unknown:
        raise BenchError(f"listed checks that no case names: {', '.join(unknown)}")
    counted = [name for name in failed if name not in listed]
    still = [name for name in failed if name in listed]
    stale = sorted(set(listed) - set(failed))
    return counted + list(missing) + list(unexpected), still, stale


RESET_LINE = re.compile(r"reset_case ref (\d) div (\d) reg (\d) inputs (\d) unknowns = (\d+)")
RESET_TOTAL = re.compile(r"reset_cases = (\d+)")


def reset_unknowns(text):
    """Unknown output bits summed over the reset test's cases; each case must report once."""
    counts = {}
    declared = None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("reset_case "):
            match = RESET_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"reset test line cannot be read: {line!r}")
            case = match.groups()[:4]
            if case in counts:
                raise BenchError(f"reset case {case} reported twice")
            counts[case] = int(match[5])
        elif line.startswith("reset_cases"):
            match = RESET_TOTAL.fullmatch(line)
            if not match:
                raise BenchError(f"reset test line cannot be read: {line!r}")
            declared = int(match[1])
    if declared is None:
        raise BenchError("the reset test did not finish")
    if declared == 0 or len(counts) != declared:
        raise BenchError(f"{len(counts)} reset cases reported, {declared} run")
    return sum(counts.values())
