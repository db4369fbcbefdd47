"""Gain counts as the sequencer takes them, while vc settles from one preset to the next.

The sequencer counts the chosen band at the mid preset and then at the high
one, each after a fixed wait from the change of its hold pins. One
transient of the bias cell's ladder, the filter with its preset gates, the
disabled frequency pump and the varactors follows the hold pins through
those steps. Each count is the band's settled curve integrated along vtune
over its window, so the code that the logic reads can be set against the
code of settled counts.
"""

import math
from dataclasses import dataclass

import numpy as np

from cobquad import decks, waveform
from cobquad.block_measure import (BANDS, DIVISION, EDGE_OFFSET, RECEIVER, bias_block, curve_arrays,
                                   extended_frequency, failure, frequency_at, pwl)
from cobquad.loop_parameters import GAIN_WINDOW, gain_code_for, window_count

# sequencer waits in logic cycles, as in rtl/sequencer.sv: SettleCycles after a
# band change at the same preset, PresetSettleCycles after a change of preset
SETTLE_CYCLES = 64
PRESET_SETTLE_CYCLES = 512
# a logic cycle is two reference cycles at lock
LOGIC_REFERENCE_CYCLES = 2
# band 15 counted again at the high preset, in reference cycles
BAND_WINDOW = 512
# transient's largest step and the hold pins' edges
TIME_STEP = 20e-9
EDGE = 0.1e-9
# vtune grid on which each band's curve is read
GRID_STEP_V = 1e-3
BEYOND_V = 10e-3
DATA = ("v(vtune)", "v(vpre_mid)", "v(vpre_high)")


@dataclass(frozen=True)
class Stage:
    """One held preset: the sequencer's wait from its hold pins' change, then its window."""

    name: str
    level: str          # "mid" or "high"
    wait_s: float
    window_s: float


@dataclass
class Counted:
    """A band's gain counts as taken on the settling vtune, and from settled points."""

    reference_hz: float
    band: int
    difference: float           # counts, high window against mid window
    settled_difference: float
    count_mid: float            # mid window's count, 2048 at lock
    settled_count_mid: float
    code: int
    settled_code: int
    high_short_v: float         # mean of the high preset less vtune over the high window


def settle_cycles(previous, level):
    """The sequencer's wait in logic cycles before a count at level after previous."""
    return SETTLE_CYCLES if level == previous else PRESET_SETTLE_CYCLES


def gain_schedule(reference_hz, recount_high=False):
    """The presets that the sequencer holds from the end of the band search.

    The search itself runs at the mid preset, so vc starts settled there.
    recount_high: the search ended on band 15 still fast at the mid preset,
    which the sequencer counts again at the high one before the gain.
    Returns the stages in order; the last releases nothing and only waits.
    """
    if not reference_hz > 0.0:
        raise ValueError(f"reference frequency must be positive, got {reference_hz!r}")
    period = 1.0 / reference_hz
    logic = LOGIC_REFERENCE_CYCLES * period
    order = [("recount", "high", BAND_WINDOW)] if recount_high else []
    order += [("gain_mid", "mid", GAIN_WINDOW), ("gain_high", "high", GAIN_WINDOW),
              ("release", "mid", 0)]
    stages, previous = [], "mid"
    for name, level, window in order:
        stages.append(Stage(name, level, settle_cycles(previous, level) * logic, window * period))
        previous = level
    return stages


def stage_times(stages, start):
    """Start of each stage (its hold pins' change), its window's start and end, and the stop."""
    times, now = [], start
    for stage in stages:
        opens = now + stage.wait_s
        times.append((now, opens, opens + stage.window_s))
        now = opens + stage.window_s
    return times, now


def hold_sources(stages, start, vdd):
    """PWL sources of hold_mid and hold_high, the mid preset held until start."""
    times, stop = stage_times(stages, start)
    lines = []
    for pin in ("mid", "high"):
        level = vdd if pin == "mid" else 0.0
        points = [(0.0, level)]
        for stage, (begin, _, _) in zip(stages, times):
            wanted = vdd if stage.level == pin else 0.0
            if wanted != level:
                points += [(begin, level), (begin + EDGE, wanted)]
                level = wanted
        points.append((stop, level))
        lines.append(f"Vhold_{pin} hold_{pin} 0 {pwl(points)}")
    return "\n".join(lines), times, stop


def deck(setting, stages, data, start=1e-6):
    """Ladder, filter and varactors stepped through the stages; vtune written to data."""
    sources, times, stop = hold_sources(stages, start + EDGE_OFFSET, setting.vdd)
    used = {"vpre_low": "vpre_low", "vpre_mid": "vpre_mid", "vpre_high": "vpre_high",
            "ib_fll": "ib_fll"}
    text = f"""preset settling through the sequencer's gain counts
{setting.preamble(parents=())}
{RECEIVER}
Vdd vdd 0 {setting.vdd}
{bias_block("bias", used)}
* hold pins as the sequencer drives them; the low preset stays off
Vhold_low hold_low 0 0
{sources}
Xlpf vdd 0 vc vtune hold_low hold_mid hold_high vpre_low vpre_mid vpre_high lpf
* frequency pump disabled, as in the band search
Xfll vdd 0 0 0 0 ib_fll vc fll_cp
* the two tanks' four varactors, gates at their 0 V bias
XMvar_ip vtune 0 vtune vtune sky130_fd_pr__pfet_01v8 w=172 l=0.5 nf=86
+ ad=24.9 as=25.2 pd=197 ps=199
XMvar_in vtune 0 vtune vtune sky130_fd_pr__pfet_01v8 w=172 l=0.5 nf=86
+ ad=24.9 as=25.2 pd=197 ps=199
XMvar_qp vtune 0 vtune vtune sky130_fd_pr__pfet_01v8 w=172 l=0.5 nf=86
+ ad=24.9 as=25.2 pd=197 ps=199
XMvar_qn vtune 0 vtune vtune sky130_fd_pr__pfet_01v8 w=172 l=0.5 nf=86
+ ad=24.9 as=25.2 pd=197 ps=199
Cwell_i vtune 0 70f
Cwell_q vtune 0 70f
* wire loads of the top
Cw_vc vc 0 10f
Cw_vtune vtune 0 15f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {TIME_STEP / 10:.3e} {stop:.7e} 0 {TIME_STEP:.3e}
wrdata {data} {" ".join(DATA)}
.endc
.end
"""
    return text, times


def band_frequency(curve, volts):
    """A band's frequency along a vtune waveform, from its settled curve.

    A curve measured at the presets' nominal shares of the supply ends where
    the ladder's own tap may lie a few mV beyond; up to BEYOND_V past an end
    the curve goes on straight from its end slope.
    """
    levels, _ = curve_arrays(curve)
    low, high = float(np.min(volts)), float(np.max(volts))
    if low < levels[0] - BEYOND_V or high > levels[-1] + BEYOND_V:
        raise waveform.WaveformError(f"vtune runs {low:.4f} to {high:.4f} V, outside the curve's "
                                     f"{levels[0]:.4f} to {levels[-1]:.4f} V")
    grid = np.append(np.arange(low, high, GRID_STEP_V), high)
    table = np.array([extended_frequency(curve, float(v)) for v in grid])
    return np.interp(volts, grid, table)


def window_mean(t, values, start, stop):
    """Mean of a sampled waveform over [start, stop], by the trapezoid rule."""
    t = waveform.require_increasing(t, "time")
    if not t[0] <= start < stop <= t[-1]:
        raise waveform.WaveformError(f"window {start:.4g} to {stop:.4g} s lies outside the run's "
                                     f"{t[0]:.4g} to {t[-1]:.4g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    points = np.interp(times, t, values)
    return float(np.trapezoid(points, times) / (stop - start))


def counted(table, times, stages, curve, band, reference_hz, levels):
    """The gain counts of one band along the run's vtune, and from its settled curve."""
    t, vtune = table["time"], table["v(vtune)"]
    windows = {stage.name: (opens, closes) for stage, (_, opens, closes) in zip(stages, times)}
    frequency = band_frequency(curve, vtune)
    mid = window_count(window_mean(t, frequency, *windows["gain_mid"]), reference_hz)
    high = window_count(window_mean(t, frequency, *windows["gain_high"]), reference_hz)
    _, mid_level, high_level = levels
    settled_mid = window_count(frequency_at(curve, mid_level), reference_hz)
    settled_high = window_count(frequency_at(curve, high_level), reference_hz)
    short = window_mean(t, table["v(vpre_high)"] - vtune, *windows["gain_high"])
    return Counted(reference_hz, band, abs(mid - high), abs(settled_mid - settled_high),
                   mid, settled_mid, gain_code_for(mid, high),
                   gain_code_for(settled_mid, settled_high), short)


def read_run(path):
    """vtune and the two presets of one run; a missing or garbled file raises."""
    try:
        return waveform.read_wrdata(path, DATA)
    except waveform.WaveformError as error:
        raise failure(f"preset settling: {error}") from None


def recounts_high(tuning, reference_hz, band):
    """The search ended on band 15 still fast at the mid preset."""
    return band == BANDS - 1 and tuning.band_frequencies[band] > DIVISION * reference_hz


def network_response(times, filters, varactor_f, source_ohm, start_v, level_v):
    """vtune of the filter after vc's preset moves from start_v to level_v through source_ohm.

    filters holds r1_ohm, c1_f, c2_f, r3_ohm and c3_f; the varactors sit
    beside C3. times count from the move.
    """
    g1, g3, gs = 1.0 / filters["r1_ohm"], 1.0 / filters["r3_ohm"], 1.0 / source_ohm
    c1, c2, ct = filters["c1_f"], filters["c2_f"], filters["c3_f"] + varactor_f
    matrix = np.array([[-g1 / c1, g1 / c1, 0.0],
                       [g1 / c2, -(g1 + g3 + gs) / c2, g3 / c2],
                       [0.0, g3 / ct, -g3 / ct]])
    rates, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.full(3, start_v - level_v))
    decay = np.exp(np.outer(np.asarray(times, dtype=float), rates.real))
    return level_v + decay @ (vectors[2].real * weights.real)


def source_resistance(table, times, stages, filters, varactor_f, lowest=1e3, highest=1e7):
    """Resistance from the high preset to vc that gives the filter the run's settling.

    Fitted by least squares to vtune over the gain's high stage, its wait
    and window, from vtune just before the move to the preset's own level.
    The gates' resistance rises near the preset, so this is an effective
    figure for the stage. A best fit at either end of the range raises.
    """
    names = [stage.name for stage in stages]
    begin, _, closes = times[names.index("gain_high")]
    t, vtune = table["time"], table["v(vtune)"]
    start = float(vtune[t <= begin][-1])
    level = float(np.interp(closes, t, table["v(vpre_high)"]))
    inside = (t >= begin) & (t <= closes)
    seen = vtune[inside]

    def miss(log_ohm):
        model = network_response(t[inside] - begin, filters, varactor_f, math.exp(log_ohm),
                                 start, level)
        return float(np.mean((model - seen) ** 2))

    low, high = math.log(lowest), math.log(highest)
    for _ in range(80):
        a, b = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if miss(a) < miss(b):
            high = b
        else:
            low = a
    best = 0.5 * (low + high)
    if best < math.log(lowest) + 0.01 or best > math.log(highest) - 0.01:
        raise waveform.WaveformError(f"the preset's settling fits no resistance between "
                                     f"{lowest:.0f} and {highest:.0f} ohm")
    return math.exp(best)


def measure(setting, tuning):
    """Counted and settled gain codes of every reference's chosen band, and the first
    reference's run as (table, times, stages).

    One transient for each reference; the band changes nothing on vtune.
    """
    results, runs = {}, {}
    for choice in tuning.choices:
        recount = recounts_high(tuning, choice.reference_hz, choice.band)
        stages = gain_schedule(choice.reference_hz, recount)
        key = (choice.reference_hz, recount)
        if key not in runs:
            tag = f"preset_{choice.reference_hz / 1e3:.0f}{'_recount' if recount else ''}"
            text, times = deck(setting, stages, f"{tag}.txt")
            decks.run(text, tag, setting.folder)
            runs[key] = (read_run(setting.folder / f"{tag}.txt"), times, stages)
        table, times, _ = runs[key]
        try:
            results[choice.reference_hz] = counted(table, times, stages, choice.curve, choice.band,
                                                   choice.reference_hz, tuning.levels)
        except waveform.WaveformError as error:
            raise failure(f"gain counts at {choice.reference_hz / 1e6:.3f} MHz: {error}") from None
    return results, next(iter(runs.values()))
