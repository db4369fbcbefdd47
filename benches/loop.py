#!/usr/bin/env python3
"""cobquad closed loop on transistors, from preset codes and a phase step."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cobquad import block_measure, decks, lock, waveform  # noqa: E402
from cobquad.acquisition import voltage_for  # noqa: E402
from cobquad.loop_parameters import LoopParameters, gain_code_at, preset_levels  # noqa: E402
from cobquad.whole_cell import (  # noqa: E402
    PROBE_EDGE, REFERENCE_PERIOD, START, TARGET_HZ, TIME_STEP, TRIM_NAMES, band_bits, levels,
    output_rises, probe_state, run_loop, run_probe, trim_bits,
)
from cobquad.step_compare import (  # noqa: E402
    StepError, fitted_run_response, judged_record, model_error_pct, phase_from_lock_rad,
    run_response,
)

STEP_DEGREES = 60.0
STEP_TIME = STEP_DEGREES / 360.0 / TARGET_HZ
SETTLE_CYCLES = 8
# 40 cycles in all: at ss on band 2 (gain code 1) the 60 deg step still
# read 5.1 deg at the judged window's start after 28
STEP_CYCLES = 32
JUDGED = 10
# the model's tuning curve around the lock point, V
LOCAL_LEVELS = (-0.05, 0.0, 0.05)
# the secant stops this close to 4 GHz: the probe run measures what is left,
# loaded, and C1 starts corrected by it
TUNE_TOLERANCE = 200e-6
# frequency pump and PFD reset as designed: the model's locked run never fires
# the pump (fll_pulses counts it on transistors), so this bench does not
# spend a run measuring them
FREQUENCY_PUMP_A = 490e-6
PFD_RESET_S = 0.6e-9


# oscillator alone with its buffers

def oscillator_deck(setting, band, vtune, data, time_step=TIME_STEP):
    vdd = setting.vdd
    return f"""cobquad oscillator at band {band}, vtune {vtune:.4f} V
{setting.preamble(parents=("qvco",))}
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vtune vtune 0 {vtune}
{levels(band_bits(band), ["b0", "b1", "b2", "b3"], vdd)}
{levels(trim_bits(), TRIM_NAMES, vdd)}
Xbias vdd 0 ib_vco_i ib_vco_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q
+ ib_div ib_sspd ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid vpre_high bias
Xvco vdd 0 vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 t5 t6 t7 ib_vco_i ib_vco_q ip in qp qn qvco
Xphase_i vdd 0 ip in clk_i_p clk_i_n ib_phase_i vswing phase_buf
Xphase_q vdd 0 qp qn clk_q_p clk_q_n ib_phase_q vswing phase_buf
Xtap_i vdd 0 ip in tap_i_p tap_i_n ib_tap_i vswing tap_buf
Xtap_q vdd 0 qp qn tap_q_p tap_q_n ib_tap_q vswing tap_buf
Xload_i clk_i_p clk_i_n vload 0 serializer_load
Xload_q clk_q_p clk_q_n vload 0 serializer_load
* start-up kick on the I tank
Ikick 0 ip pulse(0 200u 0.1n 20p 20p 0.2n 1)
* sampler and divider inputs
Csample_p tap_i_p 0 50f
Csample_n tap_i_n 0 50f
Cdivider_p tap_q_p 0 30f
Cdivider_n tap_q_n 0 30f
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
echo "tank_common = $&v(ip)"
tran {time_step} 14n 0 {time_step}
wrdata {data} v(ip) v(in)
.endc
.end
"""


def oscillator_frequency(setting, band, vtune, tag, time_step=TIME_STEP):
    """Frequency of the I tank over the last 4 ns, and the tank's common mode."""
    data = f"{tag}.txt"
    log = decks.run(oscillator_deck(setting, band, vtune, data, time_step), tag, setting.folder)
    common = decks.read_echo(log, "tank_common")
    table = waveform.read_wrdata(setting.folder / data, ["v(ip)", "v(in)"])
    rises = waveform.crossings(table["time"], table["v(ip)"] - table["v(in)"], 0.0, "rise")
    rises = rises[rises > 10e-9]
    if len(rises) < 8:
        raise decks.SimulationError(f"band {band} at {vtune} V: the oscillator did not start")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    return frequency, common


def tune(setting, time_step=TIME_STEP):
    """Band search at the mid preset, gain code from the mid and high presets, then
    vtune for 4 GHz."""
    _, mid, high = preset_levels(setting.vdd)
    code = 0
    runs = {}
    for bit in (8, 4, 2, 1):
        trial = code | bit
        runs[trial] = oscillator_frequency(setting, trial, mid, f"band_{trial}", time_step)
        print(f"band search: band {trial} at {mid:.4f} V gives {runs[trial][0] / 1e9:.4f} GHz")
        if runs[trial][0] > TARGET_HZ:
            code = trial
    if code not in runs:
        runs[code] = oscillator_frequency(setting, code, mid, f"band_{code}", time_step)
    low, common = runs[code]
    high_frequency, _ = oscillator_frequency(setting, code, high, "gain_high", time_step)
    kvco = (high_frequency - low) / (high - mid)
    gain_code = gain_code_at(low, high_frequency, 1.0 / REFERENCE_PERIOD)

    # secant on vtune, limited to the window
    points = [(mid, low), (high, high_frequency)]
    vtune = mid
    for attempt in range(4):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise decks.SimulationError("flat tuning curve")
        vtune = v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)
        vtune = min(max(vtune, 0.3), 1.5)
        frequency, _ = oscillator_frequency(setting, code, vtune, f"tune_{attempt}", time_step)
        points.append((vtune, frequency))
        if abs(frequency / TARGET_HZ - 1) < TUNE_TOLERANCE:
            break
    error_ppm = (points[-1][1] / TARGET_HZ - 1) * 1e6
    return {
        "band": code, "vtune": vtune, "kvco": kvco, "gain_code": gain_code,
        "tank_common": common, "tuning_error_ppm": error_ppm, "points": points,
    }


def first_edge_near_lock(setting, probe, probe_release, lock_phase, correction):
    """Reference edge that samples the tap at the detector's lock phase, and
    the divider release that brings div32's first rise onto the buffered
    reference.

    The loop run starts with C1 moved by the probe's frequency correction,
    so its oscillator runs that much faster from the start and every tap
    crossing comes earlier in proportion to its time.
    """
    probe_edge = PROBE_EDGE
    time = probe["time"]
    vdd = setting.vdd
    sample_falls = waveform.crossings(time, probe["v(xdut.sample)"], vdd / 2, "fall")
    reference_rises = waveform.crossings(time, probe["v(ref_ck)"], vdd / 2, "rise")
    sample_falls = sample_falls[sample_falls > probe_edge]
    reference_rises = reference_rises[reference_rises > probe_edge]
    if not len(sample_falls) or not len(reference_rises):
        raise decks.SimulationError("the probe run shows no sampling edge")
    reference_delay = reference_rises[0] - probe_edge

    # effective sampling instant: where the tap equals the voltage held after
    # the sampler opens, which lies some 60 ps before sample's midpoint
    tap = probe["v(xdut.tap_i_p)"] - probe["v(xdut.tap_i_n)"]
    held = np.interp(sample_falls[0] + 100e-12, time,
                     probe["v(xdut.xsspd.hp)"] - probe["v(xdut.xsspd.hn)"])
    near = (time > sample_falls[0] - 125e-12) & (time < sample_falls[0] + 25e-12)
    matches = np.concatenate([
        waveform.crossings(time[near], tap[near], held, "rise"),
        waveform.crossings(time[near], tap[near], held, "fall"),
    ])
    if not len(matches):
        raise decks.SimulationError("the held voltage is not met on the tap near the sampling edge")
    sample_delay = matches[np.argmin(np.abs(matches - sample_falls[0]))] - probe_edge

    # ripple delay from the divider's release to div32's first rise
    divided = waveform.crossings(time, probe["v(xdut.div32)"], vdd / 2, "rise")
    divided = divided[divided > probe_release]
    if not len(divided):
        raise decks.SimulationError("div32 does not start after its release")
    ripple = divided[0] - probe_release

    # tap phase where the detector's charge is zero, from its own deck
    tap_rises = waveform.crossings(time, tap, 0.0, "rise")
    period = 1.0 / TARGET_HZ
    best = None
    for shift in np.linspace(0.0, period, 101):
        edge = START + shift
        phase = waveform.phase_at(np.array([edge + sample_delay]), tap_rises)[0]
        miss = abs(waveform.wrap_degrees(phase - lock_phase))
        if best is None or miss < best[0]:
            best = (miss, edge)
    first_edge = best[1] / (1.0 + correction)
    release = first_edge + reference_delay - ripple
    return first_edge, release, sample_delay


def reference_edges(first_edge):
    """Edges of the run: settling cycles, then every later edge moved by the step."""
    count = SETTLE_CYCLES + STEP_CYCLES + 1
    edges = first_edge + REFERENCE_PERIOD * np.arange(count)
    edges[SETTLE_CYCLES:] += STEP_TIME
    return edges


def measure(setting, table, edges):
    time = table["time"]
    vdd = setting.vdd
    sample_falls = waveform.crossings(time, table["v(xdut.sample)"], vdd / 2, "fall")
    sample_falls = sample_falls[sample_falls > edges[0] - 1e-9]
    rises = output_rises(table)
    sample_falls = sample_falls[sample_falls < rises[-1]]
    if len(sample_falls) != len(edges):
        raise decks.SimulationError(
            f"{len(sample_falls)} sampling edges for {len(edges)} reference edges")

    # period and sampled phase judged on the output pair, which the sampler's
    # kickback on the tap does not reach
    periods = waveform.mean_periods(rises, sample_falls)
    verdict = lock.judge_lock(sample_falls, rises, 1.0 / TARGET_HZ, cycles=JUDGED)
    judged_start = sample_falls[-JUDGED - 1]
    end = sample_falls[-1]

    # frequency pump pulses after the first reference edge
    pulses = (
        waveform.count_pulses(time, table["v(xdut.up)"], vdd / 2, edges[0], time[-1])
        + waveform.count_pulses(time, table["v(xdut.dn)"], vdd / 2, edges[0], time[-1])
    )
    supply = -table["i(vdd)"]
    power = waveform.average_power(time, supply, vdd, judged_start, end)

    # divided-clock phase against the buffered reference
    reference_rises = waveform.crossings(time, table["v(ref_ck)"], vdd / 2, "rise")
    reference_rises = reference_rises[reference_rises > judged_start - 1e-9]
    divided = waveform.crossings(time, table["v(xdut.div32)"], vdd / 2, "rise")
    divided_phase = []
    for edge in reference_rises[:JUDGED]:
        nearest = divided[np.argmin(np.abs(divided - edge))]
        divided_phase.append(360.0 * (edge - nearest) / REFERENCE_PERIOD)

    # phase error of each sample against the final lock phase, which is the
    # lock phase before the step too: the loop brings the moved samples back
    phases = waveform.phase_at(sample_falls, rises)
    error = waveform.wrap_degrees(phases - verdict.phase_lock_deg)
    before = error[:SETTLE_CYCLES]
    response = error[SETTLE_CYCLES:]

    # spur from the output's own crossings over the judged cycles
    judged_rises = rises[(rises >= judged_start) & (rises <= end)]
    spur, time_error = waveform.edge_spur(judged_rises, 1.0 / REFERENCE_PERIOD)

    # C1 over the judged cycles: its drift shows how far the loop still is from its lock point
    capacitor = block_measure.cycle_means(
        time, table["v(xdut.xlpf.zero)"], sample_falls[-JUDGED - 1:])

    # per-cycle record for the plot
    vtune = np.interp(sample_falls, time, table["v(xdut.vtune)"])
    period_ppm = (np.asarray(periods) * TARGET_HZ - 1) * 1e6
    rows = ["cycle,time_ns,phase_error_deg,period_error_ppm,vtune_v"]
    for index in range(len(sample_falls) - 1):
        rows.append(
            f"{index - SETTLE_CYCLES},{sample_falls[index] * 1e9:.4f},{error[index]:.3f},"
            f"{period_ppm[index]:.1f},{vtune[index]:.5f}"
        )
    (setting.folder / "lock.csv").write_text("\n".join(rows) + "\n")

    return {
        "locked": int(verdict.locked),
        "fll_pulses": pulses,
        "power_analog_mw": power * 1e3,
        "phase_error_max_deg": verdict.worst_phase_error_deg,
        "period_error_max_ppm": verdict.worst_period_error_ppm,
        "lock_phase_deg": verdict.phase_lock_deg,
        "settled_phase_error_deg": float(np.max(np.abs(before[-3:]))),
        "step_deg": float(response[0] - before[-1]),
        "divided_phase_deg": float(np.mean(divided_phase)),
        "divided_phase_max_deg": float(np.max(np.abs(divided_phase))),
        "lock_vtune_v": float(np.mean(vtune[-JUDGED:])),
        "loop_spur_dbc": spur,
        "loop_time_error_fs": time_error * 1e15,
    }, error, capacitor


def local_curve(setting, band, centre):
    """The band's settled curve at centre and LOCAL_LEVELS about it, with the
    frequency's lag behind vtune and the varactors' load from the middle step."""
    levels = [round(centre + offset, 3) for offset in LOCAL_LEVELS]
    _, _, curves, steps = block_measure.tuning_run(
        setting, block_measure.staircase(band, levels), len(levels), "local_curve")
    lag, capacitance = steps[len(steps) // 2]
    volts, hertz = np.array(curves[band]).T
    return volts, hertz, lag, capacitance


def model_parameters(setting, tune_result, curve, detector, filters, lock_vtune):
    """Loop parameters for the model's run, from this bench's own runs at its corner.

    The band's settled curve around the lock point, the frequency's lag
    behind vtune and the varactors' load come from one staircase of the
    oscillator; the filter and detector are measured here too. The frequency
    loop is silent in a locked run (fll_pulses counts it on transistors), so
    the model's PFD opens at the dead zone's bound and passes what the guard
    lets through, one reset delay of the pump at its design current.

    The curve, taken about the tuned point, is moved to meet 4 GHz at the
    transistor loop's own lock point: the sampler's load and the loop's time
    step shift the oscillator's frequency, and only the slope counts. The
    detector's gain and its offset at the gain code in use come from the
    deck that aimed the first edge, with its pump held at C1's start.
    """
    band = tune_result["band"]
    volts, hertz, lag, capacitance = curve
    shift = TARGET_HZ - float(np.interp(lock_vtune, volts, hertz))
    return LoopParameters(
        corner=setting.corner,
        tuning_curves={band: [[float(v), float(f + shift)] for v, f in zip(volts, hertz)]},
        tuning_time_constant_s=lag,
        varactor_capacitance_f=capacitance,
        detector_gain_a_per_rad=detector["gain_a_per_rad"],
        detector_offset_a=detector["offset_a"],
        pump_width_s=detector["pump_width_s"],
        sample_delay_s=detector["sample_delay_s"],
        fll_source_a=FREQUENCY_PUMP_A,
        fll_sink_a=FREQUENCY_PUMP_A,
        dead_zone_up_deg=180.0,
        dead_zone_dn_deg=180.0,
        passed_charge_up_c=FREQUENCY_PUMP_A * PFD_RESET_S,
        passed_charge_dn_c=FREQUENCY_PUMP_A * PFD_RESET_S,
        flag_up_deg=90.0,
        flag_dn_deg=90.0,
        r1_ohm=filters["r1_ohm"],
        c1_f=filters["c1_f"],
        c2_f=filters["c2_f"],
        r3_ohm=filters["r3_ohm"],
        c3_f=filters["c3_f"],
        preset_v=tuple(filters["preset_v"]),
        window_v=(0.3, 1.5),
        pump_delay_s=detector["pump_start_s"] - detector["sample_delay_s"],
        pfd_reset_delay_s=PFD_RESET_S,
        measured_gain_scales={int(code): float(scale)
                              for code, scale in detector["gain_scales"].items()},
        measured_offsets_a={int(code): float(value)
                            for code, value in detector["offsets_a"].items()},
        source="schematic",
        run=f"python3 benches/loop.py at {setting.corner}",
    )


def compare_with_model(parameters, tune_result, lock_vtune, error_deg):
    """The model's run on the same edges, from the start that best matches the
    transistor run before the step; returns its error in degrees at every
    edge, model_error_pct over the cycles from the step on, the start, and
    the model's own distance from its lock point over the judged cycles.

    Both records are referred to the mean of their judged cycles: 32 cycles
    after the step the loop is still on the slow tail of its filter's zero,
    some degrees from its lock point, and the transistor record cannot see
    where that point lies.
    """
    seconds = 1.0 / (360.0 * TARGET_HZ)
    band, gain = tune_result["band"], tune_result["gain_code"]
    before = error_deg[:SETTLE_CYCLES] * seconds
    step_cycles = len(error_deg) - SETTLE_CYCLES
    model, start, offset = fitted_run_response(
        parameters, band, lock_vtune, gain, before, STEP_TIME, step_cycles, judged=JUDGED)
    own = run_response(parameters, band, lock_vtune, gain, start, STEP_TIME, SETTLE_CYCLES,
                       step_cycles, initial_v=offset)
    unsettled = float(np.mean((own - judged_record(own, JUDGED, TARGET_HZ))[-JUDGED:]))
    model = model / seconds
    error = model_error_pct(error_deg[SETTLE_CYCLES:], model[SETTLE_CYCLES:], STEP_DEGREES)
    return model, error, start / seconds, offset, unsettled / seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner, when run outside signoff")
    parser.add_argument("--folder", help="run folder, when run outside signoff")
    parser.add_argument(
        "--behavioural", nargs="*", default=[],
        help="cells to replace by their behavioural views (qvco divider pulser sspd pfd_dz),"
        " or paths of other views",
    )
    parser.add_argument(
        "--time-step", type=float, default=TIME_STEP,
        help="largest time step of every run, s",
    )
    arguments = parser.parse_args()
    setting = decks.Setting(arguments.corner, arguments.folder, arguments.behavioural)

    tune_result = tune(setting, arguments.time_step)
    sign = 1 if tune_result["kvco"] > 0 else -1
    print(f"band = {tune_result['band']}")
    print(f"vtune_v = {tune_result['vtune']:.4f}")
    print(f"kvco_mhz_per_v = {tune_result['kvco'] / 1e6:.1f}")
    print(f"gain_code = {tune_result['gain_code']}")
    print(f"tuning_error_ppm = {tune_result['tuning_error_ppm']:.1f}")

    # the local slope corrects C1 for the probe's offset: the secant between the
    # presets misreads it by 10% and more on the S-shaped curves, which left
    # the run 250 ppm off at ss
    curve = local_curve(setting, tune_result["band"], tune_result["vtune"])
    volts, hertz = curve[0], curve[1]
    local_kvco = float((hertz[-1] - hertz[0]) / (volts[-1] - volts[0]))
    print(f"local_kvco_mhz_per_v = {local_kvco / 1e6:.1f}")

    # probe run with the reference on and the sampling pump off, as the loop
    # stands when step 4 begins: C1 then moves to where the loaded oscillator
    # runs at 4 GHz with the sampler switching and vc at rest on C1
    probe, probe_release = run_probe(setting, tune_result, arguments.time_step)
    offset, vc, capacitor, tank_peak, tank_common = probe_state(probe)
    settled = offset + (capacitor - vc) * local_kvco / TARGET_HZ
    print(f"loaded_offset_ppm = {settled * 1e6:.1f}")
    print(f"filter_unrest_mv = {(vc - capacitor) * 1e3:.2f}")
    tune_result["vtune"] -= settled * TARGET_HZ / local_kvco
    print(f"c1_start_v = {tune_result['vtune']:.4f}")

    # detector and filter before the loop run: the first edge aims at the
    # detector's own lock phase, and the model reuses the same figures.
    # Hold the detector's pump at C1's start: the loop's lock voltage comes
    # only after the run, and the deck then runs once.
    filters = block_measure.measure_filter(setting)
    detector = block_measure.measure_detector(
        setting, tank_peak, tank_common, tune_result["vtune"], sign,
        codes=(tune_result["gain_code"],))
    print(f"tap_lock_phase_deg = {detector['tap_lock_phase_deg']:.2f}")
    first_edge, release, sample_delay = first_edge_near_lock(
        setting, probe, probe_release, detector["tap_lock_phase_deg"], -settled)
    print(f"sample_delay_ps = {sample_delay * 1e12:.1f}")

    edges = reference_edges(first_edge)
    stop = edges[-1] + 1.0e-9
    table = run_loop(setting, tune_result, edges, release, stop, "loop",
                     time_step=arguments.time_step)

    figures, error_deg, capacitor = measure(setting, table, edges)

    # the model on the same plan, from block figures measured here
    lock_vtune = figures["lock_vtune_v"]
    parameters = model_parameters(setting, tune_result, curve, detector, filters, lock_vtune)
    (setting.folder / "loop_parameters.json").write_text(parameters.to_json() + "\n")
    try:
        model, figures["model_error_pct"], start, offset, unsettled = compare_with_model(
            parameters, tune_result, lock_vtune, error_deg)
        slope = parameters.detector_gain_a_per_rad * parameters.gain_scale(tune_result["gain_code"])
        figures["unsettled_deg"] = math.degrees(phase_from_lock_rad(
            capacitor, parameters.c1_f, REFERENCE_PERIOD, slope, sign))
    except StepError as error:
        raise decks.SimulationError(f"model comparison: {error}") from None
    figures["model_unsettled_deg"] = unsettled
    figures["model_last_difference_deg"] = float(model[-1] - error_deg[-1])
    figures["model_start_deg"] = start
    figures["model_start_offset_mv"] = offset * 1e3
    figures["model_step_peak_deg"] = float(np.max(model[SETTLE_CYCLES:]))
    figures["detector_gain_ua_per_rad"] = parameters.detector_gain_a_per_rad * 1e6
    rows = (setting.folder / "lock.csv").read_text().splitlines()
    rows = [rows[0] + ",model_error_deg"] + [
        f"{row},{value:.3f}" for row, value in zip(rows[1:], model)]
    (setting.folder / "lock.csv").write_text("\n".join(rows) + "\n")

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {decks.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, waveform.WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
