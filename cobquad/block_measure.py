"""Block figures for the loop model, each from one small deck at a setting's corner.

Every measurement returns plain numbers and raises decks.SimulationError
when a run fails or a figure cannot be made from it.
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cobquad import decks, iq_search, pfd_bench, waveform, whole_cell
from cobquad.loop_parameters import LoopParameters, gain_code_at, preset_levels

REFERENCE_HZ = 125e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
DIVISION = 32
TIME_STEP = 5e-12
BANDS = 16
TUNING_LEVELS = (0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35, 1.5)
ROOT = Path(__file__).resolve().parent.parent

# Breakpoints on a multiple of the time step can stall ngspice with a step
# near 1e-23 s, so every source edge starts this far past one.
EDGE_OFFSET = 1.3e-12

# bias outputs in port order
BIAS_PORTS = ("ib_vco_i", "ib_vco_q", "ib_phase_i", "ib_phase_q", "ib_tap_i", "ib_tap_q",
              "ib_div", "ib_sspd", "ib_pulser", "ib_fll", "ib_qed", "vswing",
              "vpre_low", "vpre_mid", "vpre_high")

RECEIVER = """* receiving diode of an unused bias output
.subckt bias_receiver pin vss
XMd pin pin vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw pin vss 20f
.ends bias_receiver"""


def failure(error):
    """A figure that cannot be made, as the error every measurement raises."""
    return decks.SimulationError(str(error))


def bias_block(name, used):
    """bias cell whose unused current outputs each end in a receiver diode.

    used maps a bias port to the net it drives; other ports get nets of
    their own, named after the instance.
    """
    nets = [used.get(port, f"{name}_{port}") for port in BIAS_PORTS]
    lines = [f"X{name} vdd 0 {' '.join(nets)} bias"]
    for port, net in zip(BIAS_PORTS, nets):
        if port not in used and port.startswith("ib_"):
            lines.append(f"X{name}_{port} {net} 0 bias_receiver")
    return "\n".join(lines)


def logic_levels(values, vdd):
    """DC sources for logic inputs, {net: 0 or 1}."""
    return "\n".join(f"V{net} {net} 0 {vdd if level else 0}" for net, level in values.items())


def pwl(points):
    return "pwl(" + " ".join(f"{t:.7e} {v:.6g}" for t, v in points) + ")"


def stepped_levels(values, times, edge):
    """PWL points holding values[k] from times[k] on, with ramps of `edge`."""
    points = [(0.0, values[0])]
    for value, time in zip(values[1:], times[1:]):
        if value != points[-1][1]:
            points += [(time, points[-1][1]), (time + edge, value)]
    return points


# oscillator: schedules of band and vtune

@dataclass(frozen=True)
class Segment:
    """One hold of the oscillator run: band code and vtune for `hold` seconds.

    cycles, when not 0, is the count of the oscillator's cycles that the
    hold was set to last (see longer_holds).
    """

    band: int
    vtune: float
    hold: float
    cycles: int = 0


def segment_starts(segments):
    """Start time of every segment and the run's end; edges sit EDGE_OFFSET past each."""
    starts = [0.0]
    for segment in segments[:-1]:
        starts.append(starts[-1] + segment.hold + (EDGE_OFFSET if len(starts) == 1 else 0.0))
    return starts, starts[-1] + segments[-1].hold


def schedule_sources(segments, vdd, prefix="", edge=0.1e-9, band_edge=50e-12):
    """vtune and band-bit PWL sources that follow the segments."""
    starts, stop = segment_starts(segments)
    p = prefix
    lines = [f"V{p}tune {p}vtune 0 " + pwl(stepped_levels([s.vtune for s in segments], starts, edge)
                                         + [(stop, segments[-1].vtune)])]
    for bit in range(4):
        levels = [vdd if (s.band >> bit) & 1 else 0.0 for s in segments]
        lines.append(f"V{p}b{bit} {p}b{bit} 0 " + pwl(stepped_levels(levels, starts, band_edge)
                                                     + [(stop, levels[-1])]))
    return "\n".join(lines), starts, stop


OSCILLATOR = """* oscillator {p}
{sources}
{bias}
{trim}
X{p}vco vdd 0 {p}vtune {p}b0 {p}b1 {p}b2 {p}b3 {p}t0 {p}t1 {p}t2 {p}t3 {p}t4 {p}t5 {p}t6 {p}t7
+ {p}ib_vco_i {p}ib_vco_q {p}ip {p}in {p}qp {p}qn qvco
* phase buffers into their serializer inputs
X{p}phase_i vdd 0 {p}ip {p}in {p}clk_i_p {p}clk_i_n {p}ib_phase_i {p}vswing phase_buf
X{p}phase_q vdd 0 {p}qp {p}qn {p}clk_q_p {p}clk_q_n {p}ib_phase_q {p}vswing phase_buf
X{p}load_i {p}clk_i_p {p}clk_i_n vdd 0 serializer_load
X{p}load_q {p}clk_q_p {p}clk_q_n vdd 0 serializer_load
* taps, I to the sampler and Q to the divider
X{p}tap_i vdd 0 {p}ip {p}in {p}tap_i_p {p}tap_i_n {p}ib_tap_i {p}vswing tap_buf
X{p}tap_q vdd 0 {p}qp {p}qn {p}tap_q_p {p}tap_q_n {p}ib_tap_q {p}vswing tap_buf
* sampler tracking, its heaviest load, with the pump enabled and not pulsed
X{p}sampler vdd 0 {p}tap_i_p {p}tap_i_n vdd 0 0 0 0 vdd {p}ib_sspd {p}pump_out sspd
V{p}pump_out {p}pump_out 0 0.9
* divider's first stage and its wire to the level converter
X{p}div vdd 0 {p}tap_q_p {p}tap_q_n {p}half_p {p}half_n {p}ib_div cml_div2
C{p}half_p {p}half_p 0 10f
C{p}half_n {p}half_n 0 10f
* tap wires
C{p}tap_i_p {p}tap_i_p 0 10f
C{p}tap_i_n {p}tap_i_n 0 10f
C{p}tap_q_p {p}tap_q_p 0 10f
C{p}tap_q_n {p}tap_q_n 0 10f
* start kicks, I first and Q a quarter period later, which starts the wanted mode
I{p}kick_i {p}in {p}ip pulse(0 8m 0.25n 20p 20p 40p 1)
I{p}kick_q {p}qn {p}qp pulse(0 8m 0.3125n 20p 20p 40p 1)"""

GATES = ("xtank_i.gp", "xtank_i.gn", "xtank_q.gp", "xtank_q.gn")
OSCILLATOR_DATA = ("tank", "common", "gate", "itune")


def oscillator_prefix(index):
    return f"o{index}_"


def oscillator_deck(setting, schedules, data):
    """One qvco for each schedule of bands and vtune, each with its own bias, buffers and loads.

    Writes for each oscillator its I tank's differential voltage and common
    mode, the mean DC level of its four varactor gates and the current that
    its vtune source delivers.
    """
    vdd = setting.vdd
    blocks, vectors, lets, stop = [], [], [], 0.0
    for index, segments in enumerate(schedules):
        p = oscillator_prefix(index)
        sources, _, end = schedule_sources(segments, vdd, p)
        stop = max(stop, end)
        used = {port: f"{p}{port}" for port in ("ib_vco_i", "ib_vco_q", "ib_phase_i",
                                                  "ib_phase_q", "ib_tap_i", "ib_tap_q", "ib_div",
                                                  "ib_sspd", "vswing")}
        trim = logic_levels({f"{p}t{k}": iq_search.CODE_BEFORE_TRIM >> k & 1
                             for k in range(iq_search.BITS)}, vdd)
        blocks.append(OSCILLATOR.format(p=p, sources=sources, bias=bias_block(f"{p}bias", used),
                                        trim=trim))
        gates = [f"v(x{p}vco.{node})" for node in GATES]
        vectors += [f"v({p}ip)", f"v({p}in)", f"i(V{p}tune)"] + gates
        lets += [f"let {p}tank = v({p}ip) - v({p}in)",
                 f"let {p}common = (v({p}ip) + v({p}in)) / 2",
                 f"let {p}gate = ({' + '.join(gates)}) / 4",
                 f"let {p}itune = i(V{p}tune)"]
    columns = " ".join(f"{oscillator_prefix(k)}{name}" for k in range(len(schedules))
                       for name in OSCILLATOR_DATA)
    newline = "\n"
    return f"""{len(schedules)} oscillators through holds of band and vtune
{setting.preamble(parents=("qvco",))}
{RECEIVER}
Vdd vdd 0 {vdd}
{(newline * 2).join(blocks)}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {" ".join(vectors)}
tran {TIME_STEP} {stop:.7e} 0 {TIME_STEP}
{newline.join(lets)}
wrdata {data} {columns}
.endc
.end
"""


def cycle_means(t, v, edges):
    """Mean of v over each interval between successive edges (trapezoid)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    edges = waveform.require_increasing(edges, "edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise waveform.WaveformError("edges lie outside the waveform")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    at_edges = np.interp(edges, t, area)
    return np.diff(at_edges) / np.diff(edges)


def oscillator_cycles(t, tank, gate):
    """Per cycle of the tank: mid time, frequency and mean gate level."""
    t = waveform.require_increasing(t, "time")
    rises = waveform.crossings(t, tank, 0.0, "rise")
    if rises.size < 3:
        raise waveform.WaveformError(f"{rises.size} tank crossings: the oscillator did not start")
    middle = 0.5 * (rises[1:] + rises[:-1])
    frequency = 1.0 / np.diff(rises)
    return middle, frequency, cycle_means(t, gate, rises)


def step_delay(rises, edge, stop, before, after):
    """Mean delay of the frequency's response to a step at `edge`, in seconds.

    The oscillator falls behind an ideal step by the cycles that it misses
    between the edge and `stop`, counted on its rising crossings; over the
    size of the step in frequency that is the step response's first moment,
    the time constant of a single pole with the same low-frequency lag.
    before and after are the settled frequencies either side.
    """
    rises = waveform.require_increasing(rises, "crossings", minimum=4)
    edge = waveform.require_number(edge, "edge")
    stop = waveform.require_number(stop, "stop")
    change = waveform.require_number(after, "after") - waveform.require_number(before, "before")
    if change == 0.0:
        raise waveform.WaveformError("the step does not change the frequency")
    if not rises[0] < edge < stop < rises[-1]:
        raise waveform.WaveformError("the step's window lies outside the crossings")
    count = np.arange(rises.size, dtype=float)
    cycles = float(np.interp(stop, rises, count) - np.interp(edge, rises, count))
    return (after * (stop - edge) - cycles) / change


def step_capacitance(t, current, start, stop, step, gate_left):
    """Capacitance on vtune from the charge its source delivers over a step.

    current is i(Vtune) as ngspice reports it, negative while the source
    charges its load. By `stop` the varactor gates still hold gate_left of
    the step, so the varactors have seen step - gate_left.
    """
    step = waveform.require_number(step, "step")
    gate_left = waveform.require_number(gate_left, "gate_left")
    seen = step - gate_left
    if abs(seen) < 0.2 * abs(step) or step == 0.0:
        raise waveform.WaveformError(f"step {step} V with {gate_left} V left on the gates")
    charge = -waveform.charge(t, current, start, stop)
    return charge / seen


# oscillator: band search, gain code, lock point

def curve_arrays(curve):
    """Levels and frequencies of a curve [[vtune, frequency], ...], levels rising."""
    try:
        array = np.asarray(curve, dtype=float)
    except (TypeError, ValueError):
        raise waveform.WaveformError("tuning curve is not numeric") from None
    if array.ndim != 2 or array.shape[1] != 2 or array.shape[0] < 2:
        raise waveform.WaveformError(f"tuning curve needs two or more [vtune, frequency] pairs")
    order = np.argsort(array[:, 0])
    levels = waveform.require_increasing(array[order, 0], "tuning levels")
    frequencies = array[order, 1]
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0.0):
        raise waveform.WaveformError("tuning curve holds a frequency that is not positive")
    return levels, frequencies


def frequency_at(curve, vtune):
    """Frequency of a tuning curve at vtune, by a quadratic through the nearest three points."""
    levels, frequencies = curve_arrays(curve)
    vtune = waveform.require_number(vtune, "vtune")
    if not levels[0] <= vtune <= levels[-1]:
        raise waveform.WaveformError(f"{vtune} V lies outside the curve's {levels[0]} to {levels[-1]} V")
    index = _nearest_three(levels, vtune)
    fit = np.polyfit(levels[index], frequencies[index], min(2, len(index) - 1))
    return float(np.polyval(fit, vtune))


def slope_at(curve, vtune):
    """Local gain of a tuning curve at vtune in Hz/V, from the nearest three points."""
    levels, frequencies = curve_arrays(curve)
    vtune = waveform.require_number(vtune, "vtune")
    if not levels[0] <= vtune <= levels[-1]:
        raise waveform.WaveformError(f"{vtune} V lies outside the curve's {levels[0]} to {levels[-1]} V")
    index = _nearest_three(levels, vtune)
    fit = np.polyfit(levels[index], frequencies[index], min(2, len(index) - 1))
    return float(np.polyval(np.polyder(fit), vtune))


def _nearest_three(levels, vtune):
    if levels.size <= 3:
        return np.arange(levels.size)
    first = int(np.clip(np.searchsorted(levels, vtune) - 2, 0, levels.size - 3))
    if first + 3 < levels.size and abs(levels[first + 3] - vtune) < abs(levels[first] - vtune):
        first += 1
    return np.arange(first, first + 3)


def vtune_for(curve, target):
    """vtune at which a tuning curve meets the target frequency.

    The curve may fold elsewhere (at the fast corner it rises below 0.45 V),
    but it must cross the target exactly once.
    """
    levels, frequencies = curve_arrays(curve)
    target = waveform.require_number(target, "target")
    above = frequencies > target
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if crossings.size != 1:
        raise waveform.WaveformError(
            f"the curve meets {target / 1e9:.4f} GHz {crossings.size} times, needs once "
            f"({min(frequencies) / 1e9:.4f} to {max(frequencies) / 1e9:.4f} GHz)")
    k = int(crossings[0])
    low, high = levels[k], levels[k + 1]
    guess = low + (target - frequencies[k]) * (high - low) / (frequencies[k + 1] - frequencies[k])
    # refine on the quadratic through the nearest points, inside the crossing's step
    for _ in range(20):
        slope = slope_at(curve, guess)
        if slope == 0.0:
            break
        step = (frequency_at(curve, guess) - target) / slope
        guess = float(np.clip(guess - step, low, high))
        if abs(step) < 1e-7:
            break
    return float(guess)


# oscillator: runs

# Holds are counted in cycles of the oscillator, at 4 GHz for the first run of a schedule.
# Each hold is read over its last two windows of WINDOW_CYCLES cycles, which end
# END_GUARD before the next edge; it has settled when their frequencies, read at zero
# gate level, agree within SETTLE_TOLERANCE. A hold that has not is held twice as
# many cycles in the next run of its schedule, up to MOST_HOLD_CYCLES.
NOMINAL_PERIOD = 1.0 / (DIVISION * REFERENCE_HZ)
WINDOW_CYCLES = 3
SETTLE_TOLERANCE = 1e6
COLD_START_CYCLES = 32
LEVEL_HOLD_CYCLES = 12
MOST_HOLD_CYCLES = 96
# a schedule runs at most this often: its first run and three with longer holds
MOST_RUNS = 4
COLD_START = COLD_START_CYCLES * NOMINAL_PERIOD
LEVEL_HOLD = LEVEL_HOLD_CYCLES * NOMINAL_PERIOD
# the next hold's edge shifts the last cycles of a hold
END_GUARD = 0.3e-9
# frequency per volt of gate level for a band with one point: minus a typical gain
GATE_SLOPE_ESTIMATE = 300e6


class Unsettled(waveform.WaveformError):
    """A hold whose last two windows still disagree after the most cycles it may be held."""

    def __init__(self, band, vtune, change, cycles, tolerance=SETTLE_TOLERANCE):
        self.band, self.vtune, self.change, self.cycles = band, vtune, change, cycles
        super().__init__(
            f"band {band} at {vtune} V still moves {change / 1e6:+.2f} MHz between its last two "
            f"windows of {WINDOW_CYCLES} cycles after {cycles} cycles held (tolerance "
            f"{tolerance / 1e6:.2f} MHz, at most {MOST_HOLD_CYCLES} cycles): it does not settle")


@dataclass
class Hold:
    """One segment of an oscillator run and its cycles up to END_GUARD before its end."""

    band: int
    vtune: float
    start: float
    stop: float
    mean_frequency: float   # over the last two windows of cycles
    mean_gate: float        # varactor gates' mean level over the same cycles
    gate_end: float         # over the last half nanosecond
    cycles: tuple = ()      # times, frequencies and gate levels of the hold's cycles


def run_oscillators(setting, schedules, tag):
    """Run schedules side by side; return each one's holds and table."""
    data = f"{tag}.txt"
    decks.run(oscillator_deck(setting, schedules, data), tag, setting.folder)
    names = [f"{oscillator_prefix(k)}{name}" for k in range(len(schedules))
             for name in OSCILLATOR_DATA]
    try:
        raw = waveform.read_wrdata(setting.folder / data, names)
        results = []
        for index, segments in enumerate(schedules):
            p = oscillator_prefix(index)
            table = {"time": raw["time"]}
            table.update({name: raw[f"{p}{name}"] for name in OSCILLATOR_DATA})
            results.append((read_holds(table, segments), table))
        return results
    except waveform.WaveformError as error:
        raise failure(f"{tag}: {error}") from None


def run_oscillator(setting, segments, tag):
    """Run one schedule; return its holds and table."""
    return run_oscillators(setting, [segments], tag)[0]


def window_frequencies(frequency, windows=2, cycles=WINDOW_CYCLES):
    """Frequency over each of the last `windows` windows of `cycles` cycles, oldest first.

    frequency holds one value a cycle; a window's frequency is its cycles
    over the time they take.
    """
    windows = waveform.require_whole(windows, "windows")
    cycles = waveform.require_whole(cycles, "cycles")
    try:
        frequency = np.asarray(frequency, dtype=float)
    except (TypeError, ValueError):
        raise waveform.WaveformError("cycle frequencies are not numeric") from None
    if frequency.ndim != 1:
        raise waveform.WaveformError("cycle frequencies are not one value a cycle")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0.0):
        raise waveform.WaveformError("a cycle frequency that is not positive")
    if frequency.size < windows * cycles:
        raise waveform.WaveformError(
            f"{frequency.size} cycles read, {windows} windows of {cycles} need {windows * cycles}")
    periods = 1.0 / frequency[frequency.size - windows * cycles:]
    return cycles / periods.reshape(windows, cycles).sum(axis=1)


def window_change(frequency, cycles=WINDOW_CYCLES):
    """Change in Hz from the next-to-last window of `cycles` cycles to the last."""
    earlier, last = window_frequencies(frequency, 2, cycles)
    return float(last - earlier)


def read_holds(table, segments, cycles=WINDOW_CYCLES):
    """Every segment's cycles, and its mean frequency and gate level over its last two
    windows of `cycles` cycles, which end END_GUARD before the segment does."""
    missing = [name for name in ("time", "tank", "gate") if name not in table]
    if missing:
        raise waveform.WaveformError(f"the oscillator table has no {missing[0]!r}")
    if not segments:
        raise waveform.WaveformError("no segments to read")
    starts, stop = segment_starts(segments)
    ends = starts[1:] + [stop]
    middle, frequency, gate = oscillator_cycles(table["time"], table["tank"], table["gate"])
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gate)):
        raise waveform.WaveformError("the oscillator table holds values that are not finite")
    holds = []
    for segment, start, end in zip(segments, starts, ends):
        end -= END_GUARD
        inside = (middle > start) & (middle <= end)
        count = np.count_nonzero(inside)
        if count < 2 * cycles:
            raise waveform.WaveformError(
                f"{count} cycles in {start:.4g} to {end:.4g} s, needs {2 * cycles}")
        read = np.flatnonzero(inside)[-2 * cycles:]
        periods = 1.0 / frequency[read]
        last = (middle > end - 0.5e-9) & (middle <= end)
        holds.append(Hold(segment.band, segment.vtune, start, end,
                          float(periods.size / np.sum(periods)),
                          float(np.sum(gate[read] * periods) / np.sum(periods)),
                          float(np.mean(gate[last])) if np.any(last) else float(gate[read][-1]),
                          (middle[inside], frequency[inside], gate[inside])))
    return holds


def extended_frequency(curve, vtune):
    """Frequency of a curve at vtune, straight on from its end slope outside it."""
    levels, _ = curve_arrays(curve)
    if levels[0] <= vtune <= levels[-1]:
        return frequency_at(curve, vtune)
    edge = levels[0] if vtune < levels[0] else levels[-1]
    return frequency_at(curve, edge) + slope_at(curve, edge) * (vtune - edge)


def settle_holds(holds, fallback=GATE_SLOPE_ESTIMATE, passes=4, cycles=WINDOW_CYCLES):
    """Settled curves of the bands in holds, and each hold's change between its last two
    windows of `cycles` cycles read at zero gate level, in Hz.

    The varactor gates are AC-coupled and held at 0 V DC through a resistor,
    so a hold whose gates sit at g runs at the settled curve's frequency at
    vtune - g. Each pass reads that shift off the curves of the pass before;
    a band with one hold shifts by `fallback` Hz per volt of gate level.
    Returns ({band: [[vtune, frequency], ...]}, [change, ...]).
    """
    if not holds:
        raise waveform.WaveformError("no holds to settle")

    def shift(curve, hold, gate):
        if curve is None or len(curve) < 2:
            return fallback * gate
        return extended_frequency(curve, hold.vtune - gate) - extended_frequency(curve, hold.vtune)

    for hold in holds:
        if not (np.isfinite(hold.mean_frequency) and hold.mean_frequency > 0.0
                and np.isfinite(hold.mean_gate)):
            raise waveform.WaveformError(f"band {hold.band} at {hold.vtune} V: no frequency read")
    curves = {}
    for _ in range(passes):
        points = {}
        for hold in holds:
            settled = hold.mean_frequency - shift(curves.get(hold.band), hold, hold.mean_gate)
            points.setdefault(hold.band, []).append([hold.vtune, settled])
        curves = {band: sorted(values) for band, values in points.items()}

    # each hold, read at zero gate level cycle by cycle, in its last two windows
    changes = []
    for hold in holds:
        if len(hold.cycles) != 3:
            raise waveform.WaveformError(f"band {hold.band} at {hold.vtune} V: no cycles read")
        _, frequency, gate = (np.asarray(part, dtype=float) for part in hold.cycles)
        if frequency.shape != gate.shape:
            raise waveform.WaveformError(
                f"band {hold.band} at {hold.vtune} V: cycle frequencies and gates differ in length")
        if frequency.size < 2 * cycles:
            raise waveform.WaveformError(
                f"band {hold.band} at {hold.vtune} V: {frequency.size} cycles read, "
                f"needs {2 * cycles}")
        recent = slice(frequency.size - 2 * cycles, None)
        settled = [f - shift(curves[hold.band], hold, g)
                   for f, g in zip(frequency[recent], gate[recent])]
        changes.append(window_change(settled, cycles))
    return curves, changes


def settle(holds, fallback=GATE_SLOPE_ESTIMATE, passes=4, tolerance=SETTLE_TOLERANCE):
    """Settled curves of the bands in holds, {band: [[vtune, frequency], ...]}.

    Raises Unsettled for a hold whose last two windows disagree by more
    than `tolerance` (see settle_holds).
    """
    curves, changes = settle_holds(holds, fallback, passes)
    for hold, change in zip(holds, changes):
        if abs(change) > tolerance:
            raise Unsettled(hold.band, hold.vtune, change, held_cycles(hold), tolerance)
    return curves


def held_cycles(hold, segment=None):
    """Cycles of the oscillator over a segment's hold: those it was set to last, or its
    length at the frequency read there."""
    if segment is not None and segment.cycles:
        return segment.cycles
    length = segment.hold if segment is not None else hold.stop + END_GUARD - hold.start
    return int(round(length * hold.mean_frequency))


def longer_holds(segments, holds, changes, tolerance=SETTLE_TOLERANCE, most=MOST_HOLD_CYCLES):
    """The schedule with every hold that has not settled held twice its cycles, up to `most`.

    Returns the new segments and, for each longer hold, (index, cycles
    before, cycles now). Raises Unsettled for a hold already held `most`
    cycles.
    """
    if not len(segments) == len(holds) == len(changes):
        raise waveform.WaveformError(
            f"{len(segments)} segments, {len(holds)} holds and {len(changes)} changes")
    longer, grown = list(segments), []
    for index, (segment, hold, change) in enumerate(zip(segments, holds, changes)):
        if abs(change) <= tolerance:
            continue
        cycles = held_cycles(hold, segment)
        if cycles >= most:
            raise Unsettled(hold.band, hold.vtune, change, cycles, tolerance)
        wanted = min(2 * cycles, most)
        longer[index] = Segment(segment.band, segment.vtune, wanted / hold.mean_frequency, wanted)
        grown.append((index, cycles, wanted))
    return longer, grown


def settled_run(run, segments, tag="run", tolerance=SETTLE_TOLERANCE, runs=MOST_RUNS,
                report=None):
    """Run a schedule until every hold has settled, holding those that have not for longer.

    run(segments) returns (holds, table) of one run. Each run after the
    first holds every hold that had not settled twice its cycles (see
    longer_holds). Returns the last run's holds, table, settled curves and
    segments. Raises Unsettled when a hold still moves at the most cycles
    it may be held, or after `runs` runs.
    """
    report = report or (lambda text: print(text, file=sys.stderr))
    for attempt in range(1, runs + 1):
        holds, table = run(segments)
        if len(holds) != len(segments):
            raise waveform.WaveformError(f"{len(holds)} holds read for {len(segments)} segments")
        curves, changes = settle_holds(holds)
        moving = [k for k, change in enumerate(changes) if abs(change) > tolerance]
        if not moving:
            return holds, table, curves, segments
        if attempt == runs:
            worst = max(moving, key=lambda k: abs(changes[k]))
            raise Unsettled(holds[worst].band, holds[worst].vtune, changes[worst],
                            held_cycles(holds[worst], segments[worst]), tolerance)
        segments, grown = longer_holds(segments, holds, changes, tolerance)
        for index, before, now in grown:
            report(f"{tag}: band {holds[index].band} at {holds[index].vtune} V moves "
                   f"{changes[index] / 1e6:+.2f} MHz between its last two windows of "
                   f"{WINDOW_CYCLES} cycles; held {now} cycles in place of {before}")
    raise AssertionError("unreachable")


def step_response(table, holds, curves, index, edge=0.1e-9):
    """Mean delay and vtune capacitance of the step into hold `index` of one band."""
    before, after = holds[index - 1], holds[index]
    step = after.vtune - before.vtune
    if step == 0.0 or before.band != after.band:
        raise waveform.WaveformError("hold is not a vtune step of one band")
    levels = {round(v, 6): f for v, f in curves[after.band]}
    rises = waveform.crossings(table["time"], table["tank"], 0.0, "rise")
    delay = step_delay(rises, after.start + edge / 2, after.stop,
                       levels[round(before.vtune, 6)], levels[round(after.vtune, 6)])
    capacitance = step_capacitance(table["time"], table["itune"], after.start - 0.05e-9,
                                   after.stop, step, after.gate_end - before.gate_end)
    return delay, capacitance


def staircase(band, levels=TUNING_LEVELS):
    """One band from a cold start at the first level, then up through the others."""
    return [Segment(band, levels[0], COLD_START)] + [Segment(band, level, LEVEL_HOLD)
                                                     for level in levels[1:]]


def oscillator_settled(setting, segments, tag):
    """Run one schedule until every hold has settled (see settled_run).

    Returns the holds, the table and the settled curves of the last run.
    """
    try:
        holds, table, curves, _ = settled_run(
            lambda schedule: run_oscillator(setting, schedule, tag), segments, tag)
    except waveform.WaveformError as error:
        raise failure(f"{tag}: {error}") from None
    return holds, table, curves


def tuning_run(setting, segments, levels, tag="curve"):
    """Run a schedule whose first `levels` holds are one band's staircase.

    Returns the holds, the table, the settled curves and (mean delay,
    capacitance) of each step of the staircase.
    """
    holds, table, curves = oscillator_settled(setting, segments, tag)
    try:
        steps = [step_response(table, holds, curves, index) for index in range(1, levels)]
    except waveform.WaveformError as error:
        raise failure(f"{tag}: {error}") from None
    return holds, table, curves, steps


# oscillator: the whole tuning measurement

RESET_BAND = 8
REFERENCES = (125e6, 121.875e6, 128.125e6)
# the band search's window: 512 reference cycles, kept at 256 counts
SEARCH_COUNT = 256


def search_target(reference, extra_edge=False):
    """Frequency above which the band search keeps a band at the mid preset.

    With extra_edge each window catches one div64 edge more, so a band up to
    one count slow still reaches the count that keeps it.
    """
    target = DIVISION * reference
    return target * (SEARCH_COUNT - 1) / SEARCH_COUNT if extra_edge else target


@dataclass
class Choice:
    """Band, lock point and gain code that the logic reaches for one reference."""

    reference_hz: float
    band: int
    trials: list
    curve: list             # [[vtune, frequency], ...] of the band
    vtune: float
    kvco_hz_per_v: float    # local settled gain at vtune
    preset_kvco_hz_per_v: float     # between the gain presets, as the logic counts
    gain_code: int


@dataclass
class Tuning:
    """Settled oscillator figures at one corner."""

    band_frequencies: dict  # band: settled frequency at the mid preset, for every band measured there
    choices: list           # a Choice for the first reference, then each other one reached
    curves: dict            # band: [[vtune, frequency], ...], every settled point measured
    time_constant_s: float  # mean delay of the frequency's response to a vtune step
    varactor_capacitance_f: float
    tank_peak_v: float      # differential peak of the tank at the lock point
    tank_common_v: float
    misses: dict            # reference: why no lock point was found there
    searches: dict          # reference: (band, trials) of its search
    levels: tuple = ()      # the presets, low, mid and high
    extra_edge: tuple = ()  # references searched with one div64 edge more a window

    def reference_fail(self, reference):
        """The logic's ref_fail: the search ends on an outer band still on the wrong side,
        band 0 at the mid preset or band 15 at the high one."""
        band, _ = self.searches[reference]
        target = search_target(reference, reference in self.extra_edge)
        if band == 0:
            return self.band_frequencies[band] < target
        if band == BANDS - 1 and self.band_frequencies[band] > target:
            return frequency_at(self.curves[band], self.levels[2]) > target
        return False


def choose(reference, curve, band, trials, levels):
    """Lock point on a band's settled curve, and the gain code from its points at the
    mid and high presets of `levels` (low, mid, high)."""
    target = DIVISION * reference
    vtune = vtune_for(curve, target)
    _, mid, high = levels
    at_mid, at_high = frequency_at(curve, mid), frequency_at(curve, high)
    preset_kvco = (at_high - at_mid) / (high - mid)
    return Choice(reference, band, trials, curve, vtune, slope_at(curve, vtune), preset_kvco,
                  gain_code_at(at_mid, at_high, reference))


# places the point near an outer band's lock; its curve comes from the points measured
ESTIMATE_KVCO = -300e6


def end_estimate(band_frequency, target, levels):
    """vtune near which a band measured at the mid preset should meet the target."""
    guess = levels[1] + (target - band_frequency) / ESTIMATE_KVCO
    guess = min(max(guess, TUNING_LEVELS[0] + 0.05), TUNING_LEVELS[-1] - 0.05)
    # keep it clear of the points measured anyway
    for level in levels:
        if abs(guess - level) < 0.075:
            guess = level + math.copysign(0.075, guess - level)
    return round(guess, 4)


def end_segments(band, estimates, levels):
    """An outer band from a cold start at the low preset, then up through its estimates and
    the other presets."""
    return staircase(band, sorted({*estimates, *levels}))


def cold_frequencies(setting, bands, level):
    """Each band's settled frequency at level, each from a cold start of its own.

    One oscillator to a run: two side by side take three times as long.
    """
    frequencies = {}
    for band in bands:
        tag = f"band_{band}_{level:.3f}"
        _, _, curves = oscillator_settled(setting, [Segment(band, level, COLD_START)], tag)
        frequencies[band] = curves[band][0][1]
    return frequencies


def search_steps(targets, measure):
    """The logic's binary search for each target, all searches a step at a time.

    measure(bands) returns {band: settled frequency at the middle preset}
    for the bands that a step tries and no step before it has tried.
    Returns each search's band and trials, and every frequency measured.
    """
    codes = [0] * len(targets)
    trials = [[] for _ in targets]
    frequencies = {}
    for bit in (8, 4, 2, 1):
        wanted = sorted({code | bit for code in codes} - set(frequencies))
        if wanted:
            frequencies.update(measure(wanted))
        for index, target in enumerate(targets):
            trial = codes[index] | bit
            if trial not in frequencies:
                raise waveform.WaveformError(f"band {trial} was not measured")
            trials[index].append((trial, frequencies[trial]))
            if frequencies[trial] > target:
                codes[index] = trial
    return list(zip(codes, trials)), frequencies


def measure_tuning(setting, references=REFERENCES, extra_edge=()):
    """Band search for each reference, then the chosen bands' settled curves.

    Every band runs from its own cold start at its level: a bank bit that
    turns on during a run reads several MHz low for tens of nanoseconds,
    where the logic waits a microsecond. The band chosen at the first
    reference gets the whole curve over TUNING_LEVELS and its step response.
    A band chosen only at another reference gets the three presets and one
    point near its lock point, the reset band the three presets, and the
    first band's neighbours the mid preset. The presets are the ladder's
    taps at the setting's supply. References in extra_edge are searched with
    every window reading one div64 edge more, which keeps a band up to a count
    slow.
    """
    levels = preset_levels(setting.vdd)
    mid = levels[1]
    try:
        searches, frequencies = search_steps(
            [search_target(r, r in extra_edge) for r in references],
            lambda bands: cold_frequencies(setting, bands, mid))
    except waveform.WaveformError as error:
        raise failure(f"search: {error}") from None
    main = searches[0][0]

    # the main band's curve and step response
    holds, table, measured, steps = tuning_run(setting, staircase(main), len(TUNING_LEVELS))
    if main not in frequencies:
        frequencies[main] = frequency_at(measured[main], mid)

    # the other references' bands, and the neighbours; a search that ends on band 0
    # has not tried it
    frequencies.update(cold_frequencies(
        setting, sorted({band for band, _ in searches} - set(frequencies)), mid))
    curves = {band: [[mid, frequency]] for band, frequency in frequencies.items()}
    curves[main] = measured[main]
    estimates = {}
    for reference, (band, _) in zip(references[1:], searches[1:]):
        if band != main:
            estimate = end_estimate(frequencies[band], DIVISION * reference, levels)
            estimates.setdefault(band, set()).add(estimate)
    ends = [(band, end_segments(band, sorted(points), levels))
            for band, points in estimates.items()]
    # the model starts in the reset band, which needs a curve of its own
    if RESET_BAND != main and RESET_BAND not in estimates:
        ends.append((RESET_BAND, staircase(RESET_BAND, levels)))
    for band, segments in ends:
        tag = f"band_{band}_curve"
        curves[band] = oscillator_settled(setting, segments, tag)[2][band]
    neighbours = [band for band in (main - 1, main + 1)
                  if 0 <= band < BANDS and band not in frequencies]
    frequencies.update(cold_frequencies(setting, neighbours, mid))
    curves.update({band: [[mid, frequencies[band]]] for band in neighbours})

    try:
        choices = [choose(references[0], curves[main], main, searches[0][1], levels)]
        lock = choices[0].vtune
        # step whose range holds the lock point
        index = int(np.clip(np.searchsorted(TUNING_LEVELS, lock), 1, len(TUNING_LEVELS) - 1))
        time_constant, capacitance = steps[index - 1]
        nearest = holds[int(np.argmin([abs(h.vtune - lock) for h in holds]))]
        inside = (table["time"] > nearest.stop - 2e-9) & (table["time"] <= nearest.stop)
        tank = table["tank"][inside]
        peak = 0.5 * float(np.max(tank) - np.min(tank))
        common = float(np.mean(table["common"][inside]))
    except waveform.WaveformError as error:
        raise failure(f"tuning: {error}") from None

    # the other references: a band that cannot reach its target is a finding, not a failed run
    misses = {}
    for reference, (band, trials) in zip(references[1:], searches[1:]):
        try:
            choices.append(choose(reference, curves[band], band, trials, levels))
        except waveform.WaveformError as error:
            misses[reference] = f"band {band}: {error}"
    return Tuning(frequencies, choices, curves, time_constant, capacitance, peak, common, misses,
                  dict(zip(references, searches)), levels, tuple(extra_edge))


# sampling detector

SOURCE_DELAY = 2e-9
# the reference source's 50% point, which the tank's phase refers to
SOURCE_MIDPOINT = SOURCE_DELAY + EDGE_OFFSET + 0.15e-9
SWEEP_DEGREES = tuple(90.0 * k for k in range(4))
GAIN_STEP_DEG = 10.0
MIDDLE_CODE = 2
# tank to tap buffer: the sine stands in for the tank at its measured swing
DETECTOR_DATA = ("i(vout)", "pad", "sample", "pump_en", "tap", "held")


def stepped_source(name, values, change_before=3.5e-9):
    """PWL source that holds values[k] through reference cycle k.

    Each value is set 3.5 ns before its cycle's reference edge, where the
    sampler tracks again: the pump pulse of the cycle before ends up to
    3.1 ns after its edge at the cold end of the range.
    """
    points = [(0.0, values[0])]
    for cycle in range(1, len(values)):
        change = SOURCE_DELAY + cycle * REFERENCE_PERIOD - change_before + EDGE_OFFSET
        points += [(change, values[cycle - 1]), (change + 10e-12, values[cycle])]
    return f"V{name} {name} 0 {pwl(points)}"


def detector_schedule(cases):
    """Cycles of a detector run: case 0 twice while the bias and the pump settle from
    the operating point, every case, case 0 again."""
    return [cases[0], cases[0]] + list(cases) + [cases[0]]


def detector_deck(setting, cases, tank_peak, tank_common, vout, data):
    """Reference path, pulser, tap buffer and detector through cases (phase deg, code)."""
    vdd = setting.vdd
    schedule = detector_schedule(cases)
    phases = [math.radians(phase) for phase, _ in schedule]
    stop = SOURCE_DELAY + (len(schedule) - 1) * REFERENCE_PERIOD + 7.5e-9
    frequency = DIVISION * REFERENCE_HZ
    tank = (f"{tank_common:.5f} {{sign}} {tank_peak / 2:.5f}*sin(2*pi*{frequency:.6e}*"
            f"(time - {SOURCE_MIDPOINT:.4e}) + v(phase))")
    used = {"ib_sspd": "ib_sspd", "ib_pulser": "ib_pulser", "ib_tap_i": "ib_tap",
            "vswing": "vswing"}
    return f"""detector at {len(cases)} cases of tank phase and gain code
{setting.preamble(parents=())}
{RECEIVER}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
{bias_block("bias", used)}
* reference through 50 ohm and the pad
Vsource source 0 pulse(0 {vdd} {SOURCE_DELAY + EDGE_OFFSET:.7e} 0.3n 0.3n 3.7n 8n)
Rsource source pad 50
Cpad pad 0 0.5p
Xref_buf vdd 0 pad ref ref_buf
* PFD flip-flop clock and the ref_ck wire
Cref_load ref 0 20f
Xpulser vdd 0 ref ib_pulser sample sample_b pump_en pulser
* tank at its measured swing; v(phase) is its phase in radians at the source's midpoint
{stepped_source("phase", phases)}
{stepped_source("gain0", [vdd if code & 1 else 0.0 for _, code in schedule])}
{stepped_source("gain1", [vdd if code & 2 else 0.0 for _, code in schedule])}
Btank_p tank_p 0 V = {tank.format(sign="+")}
Btank_n tank_n 0 V = {tank.format(sign="-")}
Xtap vdd 0 tank_p tank_n tap_p tap_n ib_tap vswing tap_buf
Cw_tap_p tap_p 0 10f
Cw_tap_n tap_n 0 10f
Xsspd vdd 0 tap_p tap_n sample sample_b pump_en gain0 gain1 en ib_sspd out sspd
* pump into the locked tuning voltage
Vout out 0 {vout:.5f}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(Vout) v(pad) v(sample) v(pump_en) v(tap_p) v(tap_n) v(xsspd.hp) v(xsspd.hn)
tran {TIME_STEP} {stop:.7e} 0 {TIME_STEP}
let pad = v(pad)
let sample = v(sample)
let pump_en = v(pump_en)
let tap = v(tap_p) - v(tap_n)
let held = v(xsspd.hp) - v(xsspd.hn)
wrdata {data} {" ".join(DETECTOR_DATA)}
.endc
.end
"""


def cycle_charges(t, current, edges, before=1e-9):
    """Charge over each reference cycle, from `before` each edge to `before` the next.

    The last edge's cycle runs one reference period. Sign as the current.
    """
    edges = waveform.require_increasing(edges, "reference edges", minimum=1)
    starts = edges - before
    stops = np.append(starts[1:], starts[-1] + REFERENCE_PERIOD)
    return np.array([waveform.charge(t, current, a, b) for a, b in zip(starts, stops)])


def case_charges(charges, count, tolerance=0.05, floor=0.5e-15):
    """Charges of the cases from a run's cycles (see detector_schedule).

    The repeated first case must agree with its first measure within
    `tolerance` or `floor` coulombs, or the pump carries charge from one
    cycle into the next.
    """
    count = waveform.require_whole(count, "count")
    charges = np.asarray(charges, float)
    if charges.size != count + 3:
        raise waveform.WaveformError(f"{charges.size} cycles for {count} cases, needs {count + 3}")
    first, repeat = charges[2], charges[-1]
    if abs(first - repeat) > max(tolerance * abs(first), floor):
        raise waveform.WaveformError(f"case 0 gives {first:.4g} C, then {repeat:.4g} C repeated")
    return charges[2:-1]


def characteristic(phases_deg, charges, slope_sign):
    """Offset, peak and lock phase of a sweep over one oscillator cycle.

    The first harmonic fit of the charges, equally spaced in phase, gives
    the mean (the offset) and the peak of the sine. The lock phase is its
    zero crossing with the given slope sign. Returns charges per cycle.
    """
    phases = waveform.require_increasing(phases_deg, "phases", minimum=4)
    values = np.asarray(charges, float)
    if values.shape != phases.shape or not np.all(np.isfinite(values)):
        raise waveform.WaveformError("charges do not match the phases")
    steps = np.diff(np.append(phases, phases[0] + 360.0))
    if not np.allclose(steps, steps[0], atol=1e-6):
        raise waveform.WaveformError("the sweep is not equally spaced over a cycle")
    if slope_sign not in (1, -1):
        raise waveform.WaveformError(f"slope_sign must be +1 or -1, got {slope_sign!r}")
    angle = np.radians(phases)
    offset = float(np.mean(values))
    cosine = float(2 * np.mean(values * np.cos(angle)))
    sine = float(2 * np.mean(values * np.sin(angle)))
    peak = math.hypot(cosine, sine)
    if peak <= abs(offset):
        raise waveform.WaveformError("the offset is larger than the sine: no lock point")
    # offset + peak sin(x + phi) = 0 with slope sign slope_sign
    phi = math.atan2(cosine, sine)
    root = math.asin(-offset / peak)
    x = root if slope_sign > 0 else math.pi - root
    return offset, peak, float(np.degrees(x - phi) % 360.0)


def held_match(t, tap, held, fall, after=100e-12, early=125e-12, late=25e-12):
    """Instant near the sampler's opening edge where the tap equals the held voltage."""
    level = float(np.interp(fall + after, t, held))
    near = (t > fall - early) & (t < fall + late)
    if np.count_nonzero(near) < 2:
        raise waveform.WaveformError("no samples near the sampling edge")
    matches = np.concatenate([waveform.crossings(t[near], tap[near], level, edge)
                              for edge in waveform.EDGES])
    if matches.size == 0:
        raise waveform.WaveformError("the held voltage is not met on the tap near the sampling edge")
    return float(matches[np.argmin(np.abs(matches - fall))])


def tap_lock_phase(t, tap, sample, coarse, lock):
    """Tap phase at the sampling instant once the tank sits at the lock phase.

    The tap's phase at `sample` runs from its last rising zero crossing
    (waveform.phase_at), read with the tank at `coarse`; moving the tank to
    `lock` moves the tap by the same angle. Degrees in [0, 360).
    """
    sample = waveform.require_number(sample, "sampling instant")
    coarse = waveform.require_number(coarse, "coarse phase")
    lock = waveform.require_number(lock, "lock phase")
    rises = waveform.crossings(t, tap, 0.0, "rise")
    if rises.size < 2:
        raise waveform.WaveformError("the tap has no full cycle")
    return float((waveform.phase_at(sample, rises) + lock - coarse) % 360.0)


def run_detector(setting, cases, tank_peak, tank_common, vout, tag):
    data = f"{tag}.txt"
    decks.run(detector_deck(setting, cases, tank_peak, tank_common, vout, data), tag, setting.folder)
    try:
        table = waveform.read_wrdata(setting.folder / data, DETECTOR_DATA)
        vdd = setting.vdd
        edges = waveform.crossings(table["time"], table["pad"], vdd / 2, "rise")
        schedule = detector_schedule(cases)
        if edges.size != len(schedule):
            raise waveform.WaveformError(f"{edges.size} reference edges, the run has {len(schedule)}")
        charges = case_charges(cycle_charges(table["time"], table["i(vout)"], edges), len(cases))
        return charges, table, edges
    except waveform.WaveformError as error:
        raise failure(f"{tag}: {error}") from None


def lock_on_three(step, minus, centre, plus, slope_sign):
    """Lock point and slope from charges at -step, 0 and +step degrees.

    The lock point is the straight line's zero. The slope there is read on the
    parabola through the three points, as a share of the centre's slope, since
    the characteristic is not a pure sine and the zero can sit several degrees
    off the centre. Returns (lock offset in degrees, slope share).
    """
    values = [waveform.require_number(value, "charge") for value in (minus, centre, plus)]
    line = np.polyfit([-step, 0.0, step], values, 1)
    if line[0] * slope_sign <= 0.0:
        raise waveform.WaveformError("the detector's slope at the lock point has the wrong sign")
    offset = -line[1] / line[0]
    if abs(offset) > step:
        raise waveform.WaveformError(f"lock point {offset:.1f} deg beyond the points measured")
    bend = np.polyfit([-step, 0.0, step], values, 2)
    return float(offset), float(1.0 + 2.0 * bend[0] * offset / bend[1])


def code_offsets(centres, gains, middle_offset):
    """Each gain code's offset charge from its charge at one phase near the lock point.

    The code scales the phase-dependent part of the charge by its gain
    against the middle code's; what is left at that phase is the code's
    own offset, which need not scale with the code. centres maps a code to
    its charge at the phase, gains to its slope (any unit, one for all)
    and middle_offset is the middle code's offset from its sweep.
    """
    if MIDDLE_CODE not in centres or MIDDLE_CODE not in gains:
        raise waveform.WaveformError("the middle code's charge and gain are needed")
    middle = waveform.require_number(centres[MIDDLE_CODE], "charge") - middle_offset
    if gains[MIDDLE_CODE] == 0.0:
        raise waveform.WaveformError("the middle code has no gain")
    result = {}
    for code, charge in centres.items():
        if code not in gains:
            raise waveform.WaveformError(f"code {code} has a charge but no gain")
        scale = gains[code] / gains[MIDDLE_CODE]
        result[code] = float(waveform.require_number(charge, "charge") - scale * middle)
    return result


def measure_detector(setting, tank_peak, tank_common, vout, kvco_sign, codes=(MIDDLE_CODE,)):
    """Gain, offset, lock phase, pump width and sample delay of the sampling detector,
    and the tap's phase at the sampling instant at lock.

    The pump's output is held at vout, the locked tuning voltage. The loop
    locks where more oscillator phase lowers the frequency: with a negative
    oscillator gain that is a rising charge.
    """
    slope = 1 if kvco_sign < 0 else -1
    cases = [(phase, MIDDLE_CODE) for phase in SWEEP_DEGREES]
    charges, _, _ = run_detector(setting, cases, tank_peak, tank_common, vout, "detector_sweep")
    try:
        offset, peak, coarse = characteristic(SWEEP_DEGREES, charges, slope)
    except waveform.WaveformError as error:
        raise failure(f"detector_sweep: {error}") from None

    # lock point and gain at every code
    step = GAIN_STEP_DEG
    codes = sorted(set(codes) | {MIDDLE_CODE})
    cases = [(coarse, MIDDLE_CODE)]
    for code in codes:
        cases += [(coarse - step, code), (coarse + step, code)]
    others = [code for code in codes if code != MIDDLE_CODE]
    cases += [(coarse, code) for code in others]
    charges, table, edges = run_detector(setting, cases, tank_peak, tank_common, vout, "detector_gain")
    try:
        gains = {}
        for index, code in enumerate(codes):
            minus, plus = charges[1 + 2 * index], charges[2 + 2 * index]
            gains[code] = (plus - minus) / (2 * math.radians(step)) / REFERENCE_PERIOD
            if code == MIDDLE_CODE:
                offset_deg, at_lock = lock_on_three(step, minus, charges[0], plus, slope)
        if MIDDLE_CODE not in gains:
            raise waveform.WaveformError("the middle gain code was not measured")
        lock = float((coarse + offset_deg) % 360.0)
        centres = dict(zip(others, charges[1 + 2 * len(codes):]))
        centres[MIDDLE_CODE] = charges[0]
        offsets = code_offsets(centres, gains, offset)
        gains = {code: gain * at_lock for code, gain in gains.items()}

        # timing of the lock-point cycle, the third of the run
        time, vdd = table["time"], setting.vdd
        edge = edges[2]
        falls = waveform.crossings(time, table["sample"], vdd / 2, "fall")
        falls = falls[falls > edge]
        rises = waveform.crossings(time, table["pump_en"], vdd / 2, "rise")
        rises = rises[rises > edge]
        if not falls.size or not rises.size:
            raise waveform.WaveformError("no sampling edge or pump pulse after the reference edge")
        pump_falls = waveform.crossings(time, table["pump_en"], vdd / 2, "fall")
        pump_falls = pump_falls[pump_falls > rises[0]]
        if not pump_falls.size:
            raise waveform.WaveformError("the pump pulse does not end")
        sample = held_match(time, table["tap"], table["held"], falls[0])
        tap_phase = tap_lock_phase(time, table["tap"], sample, coarse, lock)
    except waveform.WaveformError as error:
        raise failure(f"detector_gain: {error}") from None
    return {
        "gain_a_per_rad": abs(gains[MIDDLE_CODE]),
        "gain_scales": {code: gains[code] / gains[MIDDLE_CODE] for code in codes},
        "offset_a": offset / REFERENCE_PERIOD,
        "offsets_a": {code: value / REFERENCE_PERIOD for code, value in offsets.items()},
        "peak_a": peak / REFERENCE_PERIOD,
        "lock_phase_deg": lock,
        "pump_width_s": float(pump_falls[0] - rises[0]),
        "pump_start_s": float(rises[0] - edge),
        "sample_delay_s": sample - edge,
        "tap_lock_phase_deg": tap_phase,
    }


# frequency pump

PUMP_LEAD = 3e-9            # each reference edge this far from its div32 rise
PUMP_CYCLES = 2             # cycles of each sign
PUMP_WARM = 1               # cycles before the measured ones
# no 4 GHz signal in this deck: the PFD's edges need no finer step
PUMP_STEP = 20e-12
DIV16_DELAY = 1e-9 + EDGE_OFFSET
PUMP_DATA = ("i(vout)", "up", "dn")
# the PFD's reset overlap at the end of each pulse is about 0.7 ns at tt
OVERLAP_GUARD = 1.0e-9
# every long pulse of a side, the first included, within this share of their mean
PUMP_SETTLED = 0.03


def pump_deck(setting, vout, data):
    """Reference buffer, divided clocks, dead-zone PFD in bypass and frequency pump.

    div16 comes from a source through a kit inverter and div32 from a TSPC
    stage, as the divider's last stage gives it. The reference leads div32
    by PUMP_LEAD for the first cycles and lags it after, so the pump sinks
    and then sources (the cell's wiring: UP of the PFD drives the pump's DN).
    """
    vdd = setting.vdd
    # div16 rises every 4 ns from DIV16_DELAY. div32 leaves reset between the first
    # reference edge and the div16 rise after it, so the PFD starts on the UP side.
    first_rise = DIV16_DELAY + 2 * (REFERENCE_PERIOD / 2)
    release = first_rise - 1.5e-9
    cycles = PUMP_WARM + 2 * PUMP_CYCLES
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        lead = PUMP_LEAD if cycle < PUMP_WARM + PUMP_CYCLES else -PUMP_LEAD
        rise = first_rise + cycle * REFERENCE_PERIOD - lead - 0.15e-9
        points += [(rise, 0.0), (rise + 0.3e-9, vdd), (rise + 4e-9, vdd), (rise + 4.3e-9, 0.0)]
    stop = first_rise + cycles * REFERENCE_PERIOD + 2e-9
    used = {"ib_fll": "ib_fll"}
    return f"""frequency pump at {vout} V driven by the dead-zone PFD in bypass
{setting.preamble(parents=())}
{RECEIVER}
Vdd vdd 0 {vdd}
{bias_block("bias", used)}
* reference through 50 ohm and the pad
Vsource source 0 {pwl(points)}
Rsource source pad 50
Cpad pad 0 0.5p
Xref_buf vdd 0 pad ref_ck ref_buf
* pulser input and the ref_ck wire
Cref_load ref_ck 0 20f
* divided clocks
Vdiv16 div16_b 0 pulse({vdd} 0 {DIV16_DELAY:.7e} 50p 50p 1.95n 4n)
Xdiv16 div16_b 0 0 vdd vdd div16 sky130_fd_sc_hd__inv_1
Vrst rst 0 pwl(0 {vdd} {release:.7e} {vdd} {release + 0.1e-9:.7e} 0)
Xdiv32 vdd 0 div16 rst div32 tspc_div2
Cw_div16 div16 0 8f
Cw_div32 div32 0 10f
{logic_levels({"bypass": 1, "guard": 0, "clear": 0, "fll_en": 1}, vdd)}
Xpfd vdd 0 ref_ck div32 div16 bypass guard clear up dn flag activity pfd_dz
Cw_up up 0 5f
Cw_dn dn 0 5f
Cflag flag 0 5f
Cactivity activity 0 5f
Xfll vdd 0 dn up fll_en ib_fll out fll_cp
* pump into mid-window
Vout out 0 {vout}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save i(Vout) v(up) v(dn)
tran {PUMP_STEP} {stop:.7e} 0 {PUMP_STEP}
let up = v(up)
let dn = v(dn)
wrdata {data} {" ".join(PUMP_DATA)}
.endc
.end
"""


def pulses(t, v, level):
    """Rising and falling crossings paired into (start, end) pulses."""
    rises = waveform.crossings(t, v, level, "rise")
    falls = waveform.crossings(t, v, level, "fall")
    result = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            result.append((float(rise), float(later[0])))
    return result


def pulse_currents(t, current, spans, lead=1.2e-9, trail=0.4e-9):
    """Mean current over the middle of each pulse, [start + lead, end - trail]."""
    values = []
    for start, end in spans:
        if end - trail - (start + lead) < 0.2e-9:
            raise waveform.WaveformError(f"pulse of {(end - start) * 1e9:.2f} ns is too short")
        window = end - trail - (start + lead)
        values.append(waveform.charge(t, current, start + lead, end - trail) / window)
    if not values:
        raise waveform.WaveformError("no pump pulse")
    return values


def pulse_current(t, current, spans, lead=1.2e-9, trail=0.4e-9):
    """Mean current over the middle of each pulse, averaged over the pulses."""
    return float(np.mean(pulse_currents(t, current, spans, lead, trail)))


def settled_spread(values, tolerance, name):
    """Spread of values about their mean, as a share of it; raises past tolerance.

    A pump whose pulses still drift from one to the next (a cell that does not
    settle between pulses) fails here instead of giving a figure that depends on
    how many cycles ran.
    """
    values = np.asarray([waveform.require_number(value, name) for value in values])
    if values.size < 2:
        raise waveform.WaveformError(f"{name}: {values.size} pulses, needs two to check settling")
    mean = float(np.mean(values))
    if mean == 0.0:
        raise waveform.WaveformError(f"{name}: pulses average to zero")
    spread = float((values.max() - values.min()) / abs(mean))
    if spread > tolerance:
        readings = ", ".join(f"{value * 1e6:.4g}" for value in values)
        raise waveform.WaveformError(f"{name} not settled: pulses read {readings} uA, "
                                     f"{spread:.1%} apart against {tolerance:.0%}")
    return spread


def measure_pump(setting, vout=0.9):
    """Source and sink currents of the frequency pump at vout, as magnitudes."""
    data = "pump.txt"
    decks.run(pump_deck(setting, vout, data), "pump", setting.folder)
    try:
        table = waveform.read_wrdata(setting.folder / data, PUMP_DATA)
        time, vdd = table["time"], setting.vdd
        # the side that leads gives the long pulses; the other only its reset overlap
        least = PUMP_LEAD / 2
        every_up = [span for span in pulses(time, table["up"], vdd / 2) if span[1] - span[0] > least]
        every_dn = [span for span in pulses(time, table["dn"], vdd / 2) if span[1] - span[0] > least]
        if len(every_up) != PUMP_WARM + PUMP_CYCLES or len(every_dn) != PUMP_CYCLES:
            raise waveform.WaveformError(
                f"{len(every_up)} UP and {len(every_dn)} DN pulses, "
                f"needs {PUMP_WARM + PUMP_CYCLES} and {PUMP_CYCLES}")
        # the window ends before the other side's reset pulse, which cancels the pump
        sinks = [-value for value in
                 pulse_currents(time, table["i(vout)"], every_up, trail=OVERLAP_GUARD)]
        sources = pulse_currents(time, table["i(vout)"], every_dn, trail=OVERLAP_GUARD)
        # the warm-up pulses are checked for settling but left out of the figure
        settled_spread(sinks, PUMP_SETTLED, "sink")
        settled_spread(sources, PUMP_SETTLED, "source")
        sink = float(np.mean(sinks[PUMP_WARM:]))
        source = float(np.mean(sources[1:]))
        up, dn = every_up[PUMP_WARM:], every_dn[1:]
        widths = [end - start for start, end in up + dn]
        # the lagging side's pulse lasts the PFD's reset delay
        overlaps = [end - start for name in ("up", "dn")
                    for start, end in pulses(time, table[name], vdd / 2) if end - start <= least]
        if len(overlaps) < 2 * PUMP_CYCLES:
            raise waveform.WaveformError(f"{len(overlaps)} reset pulses on the lagging side")
    except waveform.WaveformError as error:
        raise failure(f"pump: {error}") from None
    if sink <= 0.0 or source <= 0.0:
        raise failure(f"pump: sink {sink:.3g} A and source {source:.3g} A, one has the wrong sign")
    return {"source_a": source, "sink_a": sink, "pulse_width_s": float(np.mean(widths)),
            "reset_delay_s": float(np.median(overlaps))}


# frequency pump's sink against vc

SINK_SWEEP_V = (0.1, 1.6, 0.02)     # first, last and step of vc
SINK_REFERENCE_V = 0.9
SINK_SCALE = "v-sweep"


def sink_deck(setting, data):
    """The frequency pump held sinking while its output is swept, at DC."""
    vdd = setting.vdd
    first, last, step = SINK_SWEEP_V
    return f"""frequency pump's sink against its output
{setting.preamble(parents=())}
{RECEIVER}
Vdd vdd 0 {vdd}
{bias_block("bias", {"ib_fll": "ib_fll"})}
{logic_levels({"pump_up": 0, "pump_dn": 1, "fll_en": 1}, vdd)}
Xfll vdd 0 pump_up pump_dn fll_en ib_fll out fll_cp
Vout out 0 {SINK_REFERENCE_V}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc Vout {first} {last + step / 2} {step}
let sink = i(Vout)
wrdata {data} sink
.endc
.end
"""


def sink_shares(volts, sink, reference_v=SINK_REFERENCE_V):
    """Sink current against vc as shares of its value at reference_v, and the floor.

    sink is the current the pump draws out of vc. The floor is the highest vc
    at which the share crosses zero, where the pump's floor follower takes the
    whole sink; below it the pump lifts vc. None when the share never turns.
    """
    volts = waveform.require_increasing(np.asarray(volts, dtype=float), "sink sweep: vc")
    sink = np.asarray(sink, dtype=float)
    if sink.shape != volts.shape or not np.all(np.isfinite(sink)):
        raise waveform.WaveformError("sink sweep: currents do not match the levels")
    if not volts[0] <= reference_v <= volts[-1]:
        raise waveform.WaveformError(f"sink sweep: {reference_v} V lies outside "
                                     f"{volts[0]:.3g} to {volts[-1]:.3g} V")
    full = float(np.interp(reference_v, volts, sink))
    if full <= 0.0:
        raise waveform.WaveformError(f"sink sweep: the pump draws {full * 1e6:.3g} uA "
                                     f"at {reference_v} V, not a sink")
    shares = sink / full
    turns = np.nonzero((shares[:-1] <= 0.0) & (shares[1:] > 0.0))[0]
    floor = None
    if turns.size:
        k = int(turns[-1])
        floor = float(volts[k] + (volts[k + 1] - volts[k]) * -shares[k] / (shares[k + 1] - shares[k]))
    return tuple((float(v), float(x)) for v, x in zip(volts, shares)), floor


def measure_sink_curve(setting):
    """The frequency pump's sink against vc, as shares of its 0.9 V value, and its floor."""
    data = "sink.txt"
    decks.run(sink_deck(setting, data), "sink", setting.folder)
    try:
        table = read_sweep(setting.folder / data, ["sink"], scale=SINK_SCALE)
        # i(Vout) flows from out into the source, so the sink reads negative
        return sink_shares(table[SINK_SCALE], -table["sink"])
    except waveform.WaveformError as error:
        raise failure(f"sink: {error}") from None


# filter and presets

FILTER_FREQUENCIES = (1e3, 1e8)
FILTER_DATA = ("vc_re", "vc_im", "r3_re", "r3_im", "vtune_re", "vtune_im")


def filter_deck(setting, level, data):
    """lpf twice with its presets from bias: vc driven with vtune held, and the reverse."""
    vdd = setting.vdd
    used = {"vpre_low": "vpre_low", "vpre_mid": "vpre_mid", "vpre_high": "vpre_high"}
    low, high = FILTER_FREQUENCIES
    return f"""lpf as built, and the preset levels
{setting.preamble(parents=())}
{RECEIVER}
Vdd vdd 0 {vdd}
{bias_block("bias", used)}
* presets released
Vhold hold 0 0
* vc driven, vtune held
Xfrom_vc vdd 0 vc_a vtune_a hold hold hold vpre_low vpre_mid vpre_high lpf
Vvc_a vc_a 0 dc {level} ac 1
Vvtune_a vtune_a 0 dc {level}
* vtune driven, vc held
Xfrom_vtune vdd 0 vc_b vtune_b hold hold hold vpre_low vpre_mid vpre_high lpf
Vvc_b vc_b 0 dc {level}
Vvtune_b vtune_b 0 dc {level} ac 1
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
echo "preset_low = $&v(vpre_low)"
echo "preset_mid = $&v(vpre_mid)"
echo "preset_high = $&v(vpre_high)"
ac dec 20 {low:.3e} {high:.3e}
let vc_re = real(-i(Vvc_a))
let vc_im = imag(-i(Vvc_a))
let r3_re = real(i(Vvtune_a))
let r3_im = imag(i(Vvtune_a))
let vtune_re = real(-i(Vvtune_b))
let vtune_im = imag(-i(Vvtune_b))
wrdata {data} {" ".join(FILTER_DATA)}
.endc
.end
"""


def fit_zero_branch(frequency, admittance, taus=None):
    """R1, C1 and C2 from the admittance jwC2 + jwC1 / (1 + jw R1 C1).

    For each time constant R1 C1 the admittance is linear in C1 and C2,
    so the fit scans the time constant and solves the rest by least
    squares. Raises when the best fit misses any point by more than 2%.
    """
    frequency = waveform.require_increasing(frequency, "frequency", minimum=4)
    admittance = np.asarray(admittance, complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise waveform.WaveformError("admittance does not match the frequencies")
    omega = 2 * np.pi * frequency
    if taus is None:
        taus = np.geomspace(1e-3 / omega[-1], 1e3 / omega[0], 4001)

    def solve(tau):
        columns = np.stack([1j * omega, 1j * omega / (1 + 1j * omega * tau)], axis=1)
        matrix = np.concatenate([columns.real, columns.imag])
        target = np.concatenate([admittance.real, admittance.imag])
        values, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        model = columns @ values
        miss = np.max(np.abs(model - admittance) / np.abs(admittance))
        return miss, values

    misses = [solve(tau)[0] for tau in taus]
    best = int(np.argmin(misses))
    # refine between the neighbours
    low, high = taus[max(best - 1, 0)], taus[min(best + 1, len(taus) - 1)]
    for _ in range(60):
        a, b = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if solve(a)[0] < solve(b)[0]:
            high = b
        else:
            low = a
    tau = 0.5 * (low + high)
    miss, (c2, c1) = solve(tau)
    if miss > 0.02 or c1 <= 0.0 or c2 <= 0.0:
        raise waveform.WaveformError(f"no R1 C1 C2 fits the admittance (worst miss {miss:.1%})")
    return tau / c1, float(c1), float(c2)


def fit_shunt(frequency, admittance):
    """Conductance and capacitance of G + jwC, by least squares. Raises on a 2% miss."""
    frequency = waveform.require_increasing(frequency, "frequency", minimum=2)
    admittance = np.asarray(admittance, complex)
    if admittance.shape != frequency.shape or not np.all(np.isfinite(admittance)):
        raise waveform.WaveformError("admittance does not match the frequencies")
    omega = 2 * np.pi * frequency
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    model = conductance + 1j * omega * capacitance
    miss = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    if miss > 0.02 or conductance <= 0.0 or capacitance < 0.0:
        raise waveform.WaveformError(f"no G and C fit the admittance (worst miss {miss:.1%})")
    return conductance, capacitance


def read_sweep(path, names, scale="frequency"):
    """Columns of an ac or dc wrdata file (the scale first, names on the first line)."""
    path = Path(path)
    if not path.is_file():
        raise waveform.WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0][0].lower() != scale:
        raise waveform.WaveformError(f"{path}: header does not start with {scale!r}")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise waveform.WaveformError(f"{path}: no column {missing[0]!r}")
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise waveform.WaveformError(f"{path}: a row that is not numeric") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise waveform.WaveformError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise waveform.WaveformError(f"{path}: values that are not finite")
    table = {scale: waveform.require_increasing(rows[:, 0], f"{path}: {scale}")}
    for name in names:
        table[name] = rows[:, header.index(name.lower())]
    return table


def measure_filter(setting, level=0.9):
    """R1, C1, C2, R3 and C3 of lpf at vc = vtune = level, and the three preset levels."""
    data = "filter.txt"
    log = decks.run(filter_deck(setting, level, data), "filter", setting.folder)
    presets = tuple(decks.read_echo(log, f"preset_{name}") for name in ("low", "mid", "high"))
    try:
        table = read_sweep(setting.folder / data, FILTER_DATA)
        frequency = table["frequency"]
        r3_current = table["r3_re"] + 1j * table["r3_im"]
        conductance, _ = fit_shunt(frequency[frequency <= 1e6], r3_current[frequency <= 1e6])
        zero_branch = table["vc_re"] + 1j * table["vc_im"] - r3_current
        r1, c1, c2 = fit_zero_branch(frequency, zero_branch)
        g3, c3 = fit_shunt(frequency, table["vtune_re"] + 1j * table["vtune_im"])
        if c3 <= 0.0:
            raise waveform.WaveformError("no capacitance on vtune")
    except waveform.WaveformError as error:
        raise failure(f"filter: {error}") from None
    return {"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "r3_ohm": 1.0 / conductance, "c3_f": c3,
            "r3_from_vtune_ohm": 1.0 / g3, "preset_v": presets}


# dead-zone PFD

PFD_DECK = ROOT / "benches" / "pfd.sp"
INCLUDE = re.compile(r"^\.include\s+\S*?spice/(\w+)\.spice\s*$", re.IGNORECASE | re.MULTILINE)
SWEEP_RUN = re.compile(r"^(tran\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE | re.MULTILINE)


def pfd_deck_text(setting, deck_text, stop=None):
    """The pfd bench's deck with its cell includes replaced by the setting's preamble.

    With stop, the deck's last transient (the sweep) ends there.
    """
    names = INCLUDE.findall(deck_text)
    if not names:
        raise failure("the pfd deck includes no cell from spice/")
    parents = tuple(name for name in names if name in decks.PARENTS)
    first = True

    def replace(match):
        nonlocal first
        if first:
            first = False
            return setting.preamble(parents=parents)
        return ""

    text = INCLUDE.sub(replace, deck_text)
    if stop is not None:
        runs = list(SWEEP_RUN.finditer(text))
        if not runs:
            raise failure("the pfd deck has no transient run")
        last = runs[-1]
        text = (text[:last.start()] + f"{last.group(1)}{stop * 1e9:.3f}n{last.group(3)}"
                + text[last.end():])
    return text


# Drive the divider's div4 node from a clock at a quarter of 4 GHz: its CML stage,
# converter and first TSPC stage cost half the sweep's time. The PFD still sees the
# divider's own TSPC stages, and the probe places the reference against their edges.
DIVIDER_CLOCK_NODE = "div4"
DIVIDER_CLOCK_START = 2.3e-9 + EDGE_OFFSET
DIVIDER_CLOCK_PERIOD = 4.0 / (DIVISION * REFERENCE_HZ)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\w+)\s+([^\n]*)\n(.*?)^\.ends\b",
                        re.IGNORECASE | re.MULTILINE | re.DOTALL)


def divider_from_clock(divider_text, name="divider_from_div4"):
    """The divider cell with a clock on its div4 node in place of the stages before it.

    Keeps every TSPC stage fed from div4 or from a kept stage, with the
    cell's own ports, and ends the unused bias input in a receiver.
    Returns the subcircuit's text.
    """
    cells = {match.group(1).lower(): match for match in SUBCIRCUIT.finditer(divider_text)}
    if "divider" not in cells:
        raise failure("no divider subcircuit to feed from a clock")
    ports = cells["divider"].group(2).split()
    if len(ports) != 10:
        raise failure(f"the divider has {len(ports)} ports, expected 10")
    vdd, vss, _, _, ib, rst = ports[:6]
    stages = [line.split() for line in cells["divider"].group(3).splitlines()
              if line.lower().startswith("x")]
    fed, kept = {DIVIDER_CLOCK_NODE}, []
    for fields in stages:
        if len(fields) == 7 and fields[-1].lower() == "tspc_div2" and fields[3] in fed:
            kept.append(" ".join(fields))
            fed.add(fields[5])
    missing = set(ports[6:]) - fed
    if missing:
        raise failure(f"divider outputs {sorted(missing)} are not fed from {DIVIDER_CLOCK_NODE}")
    half = DIVIDER_CLOCK_PERIOD / 2
    return "\n".join([
        f".subckt {name} {' '.join(ports)}",
        "* a quarter of 4 GHz through a kit inverter",
        f"Vclock clock_b {vss} pulse({{vdd}} 0 {DIVIDER_CLOCK_START:.7e} 50p 50p "
        f"{half - 50e-12:.4e} {DIVIDER_CLOCK_PERIOD:.4e})",
        f"Xclock clock_b {vss} {vss} {vdd} {vdd} {DIVIDER_CLOCK_NODE} sky130_fd_sc_hd__inv_1",
        *kept,
        f"Xib_receiver {ib} {vss} bias_receiver",
        f".ends {name}",
    ])


def clocked_divider(deck_text, divider_text):
    """A deck whose divider instance becomes divider_from_clock's cell."""
    instance = re.compile(r"^(X\S+(?:\s+\S+){10}\s+)divider\s*$", re.IGNORECASE | re.MULTILINE)
    found = instance.findall(deck_text)
    if len(found) != 1:
        raise failure(f"the pfd deck holds {len(found)} divider instances, expected 1")
    text = instance.sub(lambda match: match.group(1) + "divider_from_div4", deck_text)
    cells = f"{RECEIVER}\n{divider_from_clock(divider_text)}\n"
    control = re.search(r"^\.control\b", text, re.IGNORECASE | re.MULTILINE)
    if not control:
        raise failure("the pfd deck has no control section")
    return text[:control.start()] + cells + text[control.start():]


def forward_cycles():
    """Cycles of the pfd sweep up to the end of its forward pass, and the time that it ends."""
    start, forward, _ = pfd_bench.sweep_parts()
    count = len(start) + len(forward)
    return count, pfd_bench.NOMINAL_DELAY + count * pfd_bench.PERIOD


def forward_figures(data, vdd):
    """Dead-zone thresholds, charge at 200 deg and flags from the sweep's forward pass.

    The forward pass alone steps 4 deg around the dead-zone edge and the
    flag, against 2 deg with the backward pass; the pfd bench holds the
    finer figures.
    """
    count, _ = forward_cycles()
    start = count - len(pfd_bench.sweep_parts()[1])
    time = data["time"]
    ref_rise = waveform.crossings(time, data["v(ref_ck)"], vdd / 2, "rise")
    div_rise = waveform.crossings(time, data["v(div32)"], vdd / 2, "rise")
    if ref_rise.size < count:
        raise waveform.WaveformError(f"{ref_rise.size} reference edges, the forward pass has {count}")
    planned = pfd_bench.schedule()[:count]
    errors, anchors = pfd_bench.cycle_errors(ref_rise[:count], div_rise, planned[0])
    pfd_bench.check_plan(errors, planned)
    charges = pfd_bench.cycle_charges(time, data["charge"], errors, anchors)
    flags = pfd_bench.cycle_flags(time, data["v(flag)"], anchors, vdd)
    forward = np.arange(count) >= start
    passing = forward & (np.abs(charges) > pfd_bench.PASS_CHARGE)
    flagged = forward & flags
    return {
        "dz_up_deg": pfd_bench.least_magnitude(errors, passing, +1),
        "dz_dn_deg": pfd_bench.least_magnitude(errors, passing, -1),
        "q_up_200_pc": pfd_bench.charge_at(errors, charges, 200.0, (forward,)) * 1e12,
        "q_dn_200_pc": pfd_bench.charge_at(errors, charges, -200.0, (forward,)) * 1e12,
        "flag_up_deg": pfd_bench.least_magnitude(errors, flagged, +1),
        "flag_dn_deg": pfd_bench.least_magnitude(errors, flagged, -1),
    }


def measure_pfd(setting, deck=PFD_DECK):
    """Dead-zone thresholds, passed charge and flag trip points from the pfd bench's deck.

    The sweep stops after its forward pass, which the model needs, at
    about half the bench's simulated time, and the divider runs from a
    clock on its div4 node (see divider_from_clock).
    """
    _, stop = forward_cycles()
    text = pfd_deck_text(setting, Path(deck).read_text(), stop=stop)
    text = clocked_divider(text, (decks.SPICE / "divider.spice").read_text())
    decks.run(text, "pfd", setting.folder)
    try:
        data = waveform.read_wrdata(setting.folder / pfd_bench.DATA_FILE, pfd_bench.COLUMNS)
        return forward_figures(data, setting.vdd)
    except waveform.WaveformError as error:
        raise failure(f"pfd: {error}") from None


# every band's settled curve, for the recorded parameter sets

def measure_all_curves(setting, levels=TUNING_LEVELS):
    """Settled curve of every band over levels, each band from its own cold start.

    A bank bit switched on during a run reads several MHz low for tens of
    nanoseconds, so no run changes its band.
    """
    curves = {}
    for band in range(BANDS):
        tag = f"band_{band}_curve"
        curves[band] = oscillator_settled(setting, staircase(band, levels), tag)[2][band]
    return curves


# trim's step a code by corner, which the model bench does not measure: the error
# after the trim against the error before, a least-squares fit over trimmed codes
# 48 to 175 of make iq-draws on 2026-12-23 (I/Q bench, section Results)
IQ_TRIM_STEP_DEG = {"tt": 0.33, "ss": 0.42, "ff": 0.28}


def record(run_file, curves, corner, command, date, process=None):
    """A model bench's parameters with every band's curve and the corner's I/Q step, as JSON text.

    The curves come from the oscillator block; each is moved by the whole cell's
    load that the model bench found (loaded_shift_ppm), as the bench moves its own.
    A point beyond the three corners names its process for the I/Q step.
    """
    process = process or corner
    if not Path(run_file).is_file():
        raise failure(f"{run_file}: no such file; run the model bench first")
    parameters = LoopParameters.from_json(Path(run_file).read_text())
    if parameters.corner != corner:
        raise failure(f"{run_file} holds corner {parameters.corner}, not {corner}")
    missing = sorted(set(range(BANDS)) - set(curves))
    if missing:
        raise failure(f"no curve for bands {missing}")
    if process not in IQ_TRIM_STEP_DEG:
        raise failure(f"no I/Q trim step recorded for process {process}")
    shift_ppm = parameters.extra.get("loaded_shift_ppm")
    if not isinstance(shift_ppm, (int, float)) or not math.isfinite(shift_ppm):
        raise failure(f"{run_file} holds no whole-cell load (loaded_shift_ppm)")
    parameters.extra = dict(parameters.extra)
    parameters.extra["bench_tuning_curves"] = {str(b): c for b, c in parameters.tuning_curves.items()}
    block = {int(band): [[float(v), float(f)] for v, f in curve]
             for band, curve in sorted(curves.items())}
    parameters.tuning_curves = whole_cell.shifted_curves(block, 1.0 + shift_ppm * 1e-6)
    parameters.iq_trim_step_deg = IQ_TRIM_STEP_DEG[process]
    parameters.extra["recorded"] = (
        "every band's curve from the oscillator block, moved by loaded_shift_ppm; "
        "iq_trim_step_deg from make iq-draws of 2026-12-23 (I/Q bench, section Results); "
        "iq_raw_deg and iq_detector_offset_deg are the defaults")
    parameters.source = "schematic"
    parameters.run = f"{command}, {date}"
    return parameters.to_json() + "\n"


def main(argv=None):
    import argparse
    import datetime
    import json
    import os

    parser = argparse.ArgumentParser(description="every band's settled curve, and the recorded "
                                     "parameter sets")
    parser.add_argument("action", choices=("curves", "record"))
    parser.add_argument("--corner", required=True,
                        help="the run's corner: tt, ss, ff or a crossing's own name")
    parser.add_argument("--process", help="transistor corner of a crossing (record's I/Q step; "
                        "the curves' runs are named by it, their models come from the run's "
                        "header); default the corner")
    parser.add_argument("--vdd", type=float, help="supply of a crossing (curves); default the "
                        "corner's")
    parser.add_argument("--run", required=True,
                        help="signoff's folder of the corner's model run (header, cells, "
                        "loop_parameters.json)")
    parser.add_argument("--curves", required=True, help="JSON file of every band's curve")
    parser.add_argument("--output", help="recorded parameter set to write (record)")
    parser.add_argument("--command", help="command named in the record's run")
    arguments = parser.parse_args(argv)
    run = Path(arguments.run)
    process = arguments.process or arguments.corner
    if arguments.action == "curves":
        if arguments.vdd is None and arguments.corner not in decks.CORNERS:
            parser.error(f"curves at corner {arguments.corner} needs --vdd")
        vdd = arguments.vdd if arguments.vdd is not None else decks.CORNERS[arguments.corner]["vdd"]
        # the corner's models and cells exactly as signoff gave them to the model bench
        # signoff's ngspice settings for the run, beside its spec folder
        init = run.resolve().parents[2] / "spice"
        for path in (run / "header.spice", run / "cells.spice", init / ".spiceinit"):
            if not path.is_file():
                raise failure(f"{path}: no such file; run the model bench first")
        folder = Path(arguments.curves).resolve().parent / f"all_bands_{arguments.corner}"
        folder.mkdir(parents=True, exist_ok=True)
        os.environ.update({
            "SIGNOFF_HEADER": str(run / "header.spice"),
            "SIGNOFF_NETLIST": str(run / "cells.spice"),
            "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": str(vdd),
            "SIGNOFF_CORNER": process,
            "SPICE_USERINIT_DIR": str(init),
        })
        curves = measure_all_curves(decks.Setting())
        Path(arguments.curves).write_text(json.dumps({str(b): c for b, c in curves.items()},
                                                     indent=1) + "\n")
        print(f"cpu_minutes = {decks.cpu_minutes():.2f}")
        return 0
    if not arguments.output:
        parser.error("record needs --output")
    curves = {int(band): curve for band, curve in
              json.loads(Path(arguments.curves).read_text()).items()}
    command = arguments.command or (
        f"make model-parameters: signoff sim signoff/cobquad.toml model --corner "
        f"{arguments.corner}, then python3 -m cobquad.block_measure curves and record")
    text = record(run / "loop_parameters.json", curves, arguments.corner, command,
                  datetime.date.today().isoformat(), process)
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    import sys

    try:
        sys.exit(main())
    except (decks.SimulationError, waveform.WaveformError, ValueError) as error:
        print(f"block_measure: {error}", file=sys.stderr)
        sys.exit(1)
