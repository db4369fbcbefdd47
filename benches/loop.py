#!/usr/bin/env python3
"""cobquad closed loop on transistors, from preset codes and a phase step."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cobquad import decks, lock, waveform  # noqa: E402

REFERENCE_PERIOD = 8e-9
DIVISION = 32
TARGET_HZ = DIVISION / REFERENCE_PERIOD
GAIN_SCALES = (0.64, 0.82, 1.0, 1.18)
KVCO_NOMINAL = 220e6
STEP_DEGREES = 60.0
CYCLES = 40
JUDGED = 10
SETTLE = 32e-9
PROBES = 4
PROBE_PPM = 50.0
PROBE_VOLTS = 1e-3
EARLY = 12e-9
TIME_STEP = 5e-12


def levels(bits, names, vdd):
    """Voltage sources that hold logic inputs at preset levels."""
    return "\n".join(
        f"V{name} {name} 0 {vdd if bit else 0}" for name, bit in zip(names, bits)
    )


def band_bits(code):
    return [(code >> index) & 1 for index in range(4)]


# oscillator alone with its buffers

def oscillator_deck(setting, band, vtune, data):
    vdd = setting.vdd
    return f"""cobquad oscillator at band {band}, vtune {vtune:.4f} V
{setting.preamble(parents=("qvco",))}
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vtune vtune 0 {vtune}
{levels(band_bits(band), ["b0", "b1", "b2", "b3"], vdd)}
{levels([0, 0, 0, 0, 1], ["t0", "t1", "t2", "t3", "t4"], vdd)}
Xbias vdd 0 ib_vco_i ib_vco_q ib_phase_i ib_phase_q ib_tap_i ib_tap_q
+ ib_div ib_sspd ib_pulser ib_fll ib_qed vswing vpre_low vpre_mid vpre_high bias
Xvco vdd 0 vtune b0 b1 b2 b3 t0 t1 t2 t3 t4 ib_vco_i ib_vco_q ip in qp qn qvco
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
tran {TIME_STEP} 14n 0 {TIME_STEP}
wrdata {data} v(ip) v(in)
.endc
.end
"""


def oscillator_frequency(setting, band, vtune, tag):
    """Frequency of the I tank over the last 4 ns, and the tank's common mode."""
    data = f"{tag}.txt"
    log = decks.run(oscillator_deck(setting, band, vtune, data), tag, setting.folder)
    common = decks.read_echo(log, "tank_common")
    table = waveform.read_wrdata(setting.folder / data, ["v(ip)", "v(in)"])
    rises = waveform.crossings(table["time"], table["v(ip)"] - table["v(in)"], 0.0, "rise")
    rises = rises[rises > 10e-9]
    if len(rises) < 8:
        raise decks.SimulationError(f"band {band} at {vtune} V: the oscillator did not start")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    return frequency, common


def tune(setting):
    """Band search at 0.9 V, gain code from 0.6 and 1.2 V, then vtune for 4 GHz."""
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        frequency, _ = oscillator_frequency(setting, trial, 0.9, f"band_{trial}")
        print(f"band search: band {trial} at 0.9 V gives {frequency / 1e9:.4f} GHz")
        if frequency > TARGET_HZ:
            code = trial
    low, common = oscillator_frequency(setting, code, 0.6, "gain_low")
    high, _ = oscillator_frequency(setting, code, 1.2, "gain_high")
    kvco = (high - low) / 0.6
    gain_code = int(np.argmin([abs(abs(kvco) * scale - KVCO_NOMINAL) for scale in GAIN_SCALES]))

    # secant on vtune, limited to the window
    points = [(0.6, low), (1.2, high)]
    vtune = 0.9
    for attempt in range(4):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise decks.SimulationError("flat tuning curve")
        vtune = v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)
        vtune = min(max(vtune, 0.3), 1.5)
        frequency, _ = oscillator_frequency(setting, code, vtune, f"tune_{attempt}")
        points.append((vtune, frequency))
        if abs(frequency / TARGET_HZ - 1) < 20e-6:
            break
    error_ppm = (points[-1][1] / TARGET_HZ - 1) * 1e6
    return {
        "band": code, "vtune": vtune, "kvco": kvco, "gain_code": gain_code,
        "tank_common": common, "tuning_error_ppm": error_ppm,
    }


# whole loop

SAVED = [
    "v(xdut.tap_i_p)", "v(xdut.tap_i_n)", "v(clk_i_p)", "v(clk_i_n)",
    "v(xdut.sample)", "v(ref_ck)", "v(xdut.div32)", "v(xdut.up)", "v(xdut.dn)",
    "v(xdut.vtune)", "v(xdut.vc)", "v(xdut.xlpf.zero)", "v(xdut.xsspd.hp)",
    "v(xdut.xsspd.hn)", "i(vdd)",
]


def loop_deck(setting, tune_result, first_edge, release, stop, data):
    vdd = setting.vdd
    gain = tune_result["gain_code"]
    common = tune_result["tank_common"]
    vtune = tune_result["vtune"]
    precharge = tune_result["precharge"]
    logic = levels(
        band_bits(tune_result["band"]) + [0, 0, 0, 0, 1, gain & 1, gain >> 1, 0, 0, 0, 1, 1, 0, 1, 0, 0],
        ["b0", "b1", "b2", "b3", "t0", "t1", "t2", "t3", "t4", "gain0", "gain1",
         "hold_low", "hold_mid", "hold_high", "fll_en", "sample_en", "bypass", "guard",
         "clear", "swap"],
        vdd,
    )
    return f"""cobquad closed loop, first reference edge at {first_edge * 1e9:.4f} ns
{setting.preamble()}
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
* reference through 50 ohm and the pad, 0.3 ns edges
Vsource ref_source 0 pulse(0 {vdd} {first_edge - 0.15e-9} 0.3n 0.3n 3.7n 8n)
Rsource ref_source ref 50
Cpad ref 0 0.5p
* logic outputs held at their locked levels
{logic}
* divider held in reset until just before the first reference edge
Vreset div_reset 0 pulse({vdd} 0 {release} 0.1n 0.1n 1 2)
Xdut vdd 0 ref clk_i_p clk_i_n clk_q_p clk_q_n b0 b1 b2 b3 t0 t1 t2 t3 t4
+ gain0 gain1 hold_low hold_mid hold_high fll_en sample_en bypass guard clear swap
+ div_reset ref_ck div64 flag activity qed_out cobquad
Xload_i clk_i_p clk_i_n vload 0 serializer_load
Xload_q clk_q_p clk_q_n vload 0 serializer_load
* logic inputs
Cref_ck ref_ck 0 10f
Cdiv64 div64 0 10f
Cflag flag 0 5f
Cactivity activity 0 5f
Cqed qed_out 0 5f
* start near lock, with a kick on the I tank; vc and vtune start above C1 by
* the charge that the varactors draw while the swing builds
.ic v(xdut.xlpf.zero)={vtune} v(xdut.vc)={vtune + precharge} v(xdut.vtune)={vtune + precharge}
.ic v(xdut.ip)={common + 0.1} v(xdut.in)={common - 0.1}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save {" ".join(SAVED)}
tran {TIME_STEP} {stop} 0 {TIME_STEP}
wrdata {data} {" ".join(SAVED)}
.endc
.end
"""


def run_loop(setting, tune_result, first_edge, release, stop, tag):
    data = f"{tag}.txt"
    decks.run(loop_deck(setting, tune_result, first_edge, release, stop, data), tag, setting.folder)
    return waveform.read_wrdata(setting.folder / data, SAVED)


def probe_state(probe, probe_edge):
    """Frequency error of the output clock over the 4 ns before the probe
    edge, vc and C1 there, and the start-up step of vc against C1."""
    time = probe["time"]
    rises = waveform.crossings(time, probe["v(clk_i_p)"] - probe["v(clk_i_n)"], 0.0, "rise")
    rises = rises[(rises > probe_edge - 4e-9) & (rises < probe_edge)]
    if len(rises) < 8:
        raise decks.SimulationError("the loaded oscillator does not run before the first edge")
    offset = (len(rises) - 1) / (rises[-1] - rises[0]) / TARGET_HZ - 1

    # vc - C1 early and late: an exponential through both gives its start
    unrest = probe["v(xdut.vc)"] - probe["v(xdut.xlpf.zero)"]
    early_window = (time > EARLY - 1e-9) & (time < EARLY + 1e-9)
    late_window = (time > probe_edge - 4e-9) & (time < probe_edge)
    early = float(np.mean(unrest[early_window]))
    late = float(np.mean(unrest[late_window]))
    vc = float(np.mean(probe["v(xdut.vc)"][late_window]))
    capacitor = float(np.mean(probe["v(xdut.xlpf.zero)"][late_window]))
    if early * late > 0 and abs(early) > abs(late):
        decay = (probe_edge - 2e-9 - EARLY) / math.log(early / late)
        start = early * math.exp(EARLY / decay)
    else:
        start = late
    return offset, vc, capacitor, start


def first_edge_for_step(setting, probe, probe_edge, sign):
    """Reference edge that puts the sampled phase STEP_DEGREES past lock, and the
    divider release that brings div32's first rise onto the buffered reference."""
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
    divided = divided[divided > SETTLE]
    if not len(divided):
        raise decks.SimulationError("div32 does not start after its release")
    ripple = divided[0] - SETTLE

    # lock phase: falling crossing of the tap for a rising gain, rising for a falling one
    tap_rises = waveform.crossings(time, tap, 0.0, "rise")
    lock_phase = 180.0 if sign > 0 else 0.0
    period = 1.0 / TARGET_HZ
    best = None
    for shift in np.linspace(0.0, period, 101):
        edge = SETTLE + 2e-9 + shift
        phase = waveform.phase_at(np.array([edge + sample_delay]), tap_rises)[0]
        miss = abs(waveform.wrap_degrees(phase - lock_phase - STEP_DEGREES))
        if best is None or miss < best[0]:
            best = (miss, edge)
    first_edge = best[1]
    release = first_edge + reference_delay - ripple
    return first_edge, release, lock_phase, sample_delay


def measure(setting, table, first_edge):
    time = table["time"]
    vdd = setting.vdd
    sample_falls = waveform.crossings(time, table["v(xdut.sample)"], vdd / 2, "fall")
    sample_falls = sample_falls[sample_falls > first_edge]
    output = table["v(clk_i_p)"] - table["v(clk_i_n)"]
    output_rises = waveform.crossings(time, output, 0.0, "rise")
    sample_falls = sample_falls[sample_falls < output_rises[-1]]

    # period and sampled phase judged on the output pair, which the sampler's
    # kickback on the tap does not reach
    periods = waveform.mean_periods(output_rises, sample_falls)
    verdict = lock.judge_lock(sample_falls, output_rises, 1.0 / TARGET_HZ, cycles=JUDGED)
    judged_start = sample_falls[-JUDGED - 1]
    end = sample_falls[-1]

    # frequency pump pulses after the first reference edge
    pulses = (
        waveform.count_pulses(time, table["v(xdut.up)"], vdd / 2, first_edge, time[-1])
        + waveform.count_pulses(time, table["v(xdut.dn)"], vdd / 2, first_edge, time[-1])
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

    # per-cycle record for the plot
    vtune = np.interp(sample_falls, time, table["v(xdut.vtune)"])
    phases = waveform.phase_at(sample_falls, output_rises)
    error = waveform.wrap_degrees(phases - verdict.phase_lock_deg)
    period_ppm = (np.asarray(periods) * TARGET_HZ - 1) * 1e6
    rows = ["cycle,time_ns,phase_error_deg,period_error_ppm,vtune_v"]
    for index in range(len(sample_falls) - 1):
        rows.append(
            f"{index},{sample_falls[index] * 1e9:.4f},{error[index]:.3f},"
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
        "initial_phase_error_deg": float(error[0]),
        "divided_phase_deg": float(np.mean(divided_phase)),
        "divided_phase_max_deg": float(np.max(np.abs(divided_phase))),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner, when run outside signoff")
    parser.add_argument("--folder", help="run folder, when run outside signoff")
    parser.add_argument(
        "--behavioural", nargs="*", default=[],
        help="cells to replace by their behavioural views (qvco divider pulser sspd pfd_dz),"
        " or paths of other views",
    )
    arguments = parser.parse_args()
    setting = decks.Setting(arguments.corner, arguments.folder, arguments.behavioural)

    tune_result = tune(setting)
    sign = 1 if tune_result["kvco"] > 0 else -1
    print(f"band = {tune_result['band']}")
    print(f"vtune_v = {tune_result['vtune']:.4f}")
    print(f"kvco_mhz_per_v = {tune_result['kvco'] / 1e6:.1f}")
    print(f"gain_code = {tune_result['gain_code']}")
    print(f"tuning_error_ppm = {tune_result['tuning_error_ppm']:.1f}")

    # probe runs up to one reference edge. In lock vc settles onto C1, so C1
    # moves to where the loaded oscillator runs at 4 GHz, judged at vc = C1,
    # and vc starts high by the step that the varactors take from it
    probe_edge = SETTLE + 6e-9
    tune_result["precharge"] = 0.0
    for attempt in range(PROBES):
        probe = run_loop(setting, tune_result, probe_edge, SETTLE, probe_edge + 2e-9, f"probe_{attempt}")
        offset, vc, capacitor, start = probe_state(probe, probe_edge)
        settled = offset + (capacitor - vc) * tune_result["kvco"] / TARGET_HZ
        print(f"probe {attempt}: C1 at {tune_result['vtune']:.4f} V, precharge "
              f"{tune_result['precharge'] * 1e3:.1f} mV, vc {vc:.4f} V, C1 {capacitor:.4f} V, "
              f"loaded oscillator {offset * 1e6:+.0f} ppm, {settled * 1e6:+.0f} ppm at vc = C1")
        if abs(settled) < PROBE_PPM * 1e-6 and abs(vc - capacitor) < PROBE_VOLTS:
            break
        tune_result["vtune"] -= settled * TARGET_HZ / tune_result["kvco"]
        tune_result["precharge"] -= start
    print(f"loaded_offset_ppm = {settled * 1e6:.1f}")
    print(f"filter_unrest_mv = {(vc - capacitor) * 1e3:.2f}")
    first_edge, release, lock_phase, sample_delay = first_edge_for_step(
        setting, probe, probe_edge, sign)
    print(f"sample_delay_ps = {sample_delay * 1e12:.1f}")
    stop = first_edge + CYCLES * REFERENCE_PERIOD + 1.0e-9
    table = run_loop(setting, tune_result, first_edge, release, stop, "loop")

    figures = measure(setting, table, first_edge)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {decks.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, waveform.WaveformError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
