#!/usr/bin/env python3
"""cobquad loop model at the bench's corner, on block figures measured there."""

import argparse
import dataclasses
import datetime
import math
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from cobquad import (acquisition, block_measure, decks, loop_model, preset_settling,  # noqa: E402
                     waveform, whole_cell)
from cobquad.loop_parameters import LoopParameters  # noqa: E402

PARAMETER_FILE = "loop_parameters.json"
# tuning window: the pumps' compliance is not measured here, so the design's
WINDOW_V = (0.3, 1.5)
LOCK_ERROR = 0.02
# a start this share of the band's reach keeps clear of the window's edge
REACH_SHARE = 0.99
# start phases and upset points a reference period, and the model's run in reference cycles
PHASES = 8
TIMEOUT_CYCLES = 8192


def cpu_minutes():
    """CPU time of this process and every child run."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total / 60.0


def plain(value):
    """Numbers as Python floats, so the parameters write as JSON."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, (int, str)) or value is None:
        return value
    return float(value)


def extra_edge_references():
    """References that a corner asks to be searched with every window reading one div64
    edge more (its parameter extra_edge_reference_khz), beside the usual three."""
    text = os.environ.get("SIGNOFF_EXTRA_EDGE_REFERENCE_KHZ", "").strip()
    if not text:
        return ()
    try:
        reference = float(text) * 1e3
    except ValueError:
        raise decks.SimulationError(f"extra_edge_reference_khz {text!r} is not a number") from None
    if not 100e6 <= reference <= 150e6 or reference in block_measure.REFERENCES:
        raise decks.SimulationError(f"extra_edge_reference_khz {text!r} is no reference to add")
    return (reference,)


def measure(setting):
    """Every block at the setting's corner; returns the parameters and the figures behind them.

    Each reference's gain code is the one counted while the preset settles,
    as the sequencer reads it.
    """
    filters = block_measure.measure_filter(setting)
    extra = extra_edge_references()
    tuning = block_measure.measure_tuning(setting, block_measure.REFERENCES + extra, extra)
    counts, run = preset_settling.measure(setting, tuning)
    source = preset_settling.source_resistance(*run, filters, tuning.varactor_capacitance_f)
    tuning.choices = [dataclasses.replace(choice, gain_code=counts[choice.reference_hz].code)
                      for choice in tuning.choices]
    main = tuning.choices[0]
    detector = block_measure.measure_detector(
        setting, tuning.tank_peak_v, tuning.tank_common_v, main.vtune,
        math.copysign(1.0, main.kvco_hz_per_v),
        codes=sorted({choice.gain_code for choice in tuning.choices}))
    pump = block_measure.measure_pump(setting)
    sink_curve, floor = block_measure.measure_sink_curve(setting)
    pump = dict(pump, floor_v=floor)
    pfd = block_measure.measure_pfd(setting)

    curves = {int(band): [[float(v), float(f)] for v, f in curve]
              for band, curve in tuning.curves.items() if len(curve) >= 2}
    parameters = LoopParameters(
        corner=setting.corner,
        tuning_curves=curves,
        tuning_time_constant_s=float(tuning.time_constant_s),
        varactor_capacitance_f=float(tuning.varactor_capacitance_f),
        detector_gain_a_per_rad=float(detector["gain_a_per_rad"]),
        detector_offset_a=float(detector["offset_a"]),
        pump_width_s=float(detector["pump_width_s"]),
        sample_delay_s=float(detector["sample_delay_s"]),
        fll_source_a=float(pump["source_a"]),
        fll_sink_a=float(pump["sink_a"]),
        fll_sink_curve=sink_curve,
        dead_zone_up_deg=float(pfd["dz_up_deg"]),
        dead_zone_dn_deg=float(pfd["dz_dn_deg"]),
        passed_charge_up_c=abs(float(pfd["q_up_200_pc"])) * 1e-12,
        passed_charge_dn_c=abs(float(pfd["q_dn_200_pc"])) * 1e-12,
        flag_up_deg=float(pfd["flag_up_deg"]),
        flag_dn_deg=float(pfd["flag_dn_deg"]),
        r1_ohm=float(filters["r1_ohm"]),
        c1_f=float(filters["c1_f"]),
        c2_f=float(filters["c2_f"]),
        r3_ohm=float(filters["r3_ohm"]),
        c3_f=float(filters["c3_f"]),
        preset_v=tuple(plain(filters["preset_v"])),
        window_v=WINDOW_V,
        pump_delay_s=float(detector["pump_start_s"] - detector["sample_delay_s"]),
        pfd_reset_delay_s=float(pump["reset_delay_s"]),
        measured_gain_scales={int(code): float(scale)
                              for code, scale in detector["gain_scales"].items()},
        measured_offsets_a={int(code): float(value)
                            for code, value in detector["offsets_a"].items()},
        preset_source_ohm=float(source),
        source="schematic",
        run=f"python3 benches/model.py at {setting.corner}, {datetime.date.today().isoformat()}",
        extra=plain({
            "band": main.band,
            "vtune_v": main.vtune,
            "gain_code": main.gain_code,
            "kvco_hz_per_v": main.kvco_hz_per_v,
            "preset_kvco_hz_per_v": main.preset_kvco_hz_per_v,
            "band_search_trials": main.trials,
            "band_search_hz": tuning.band_frequencies,
            "tank_peak_v": tuning.tank_peak_v,
            "tank_common_v": tuning.tank_common_v,
            "detector_peak_a": detector["peak_a"],
            "detector_lock_phase_deg": detector["lock_phase_deg"],
            "fll_pulse_width_s": pump["pulse_width_s"],
            "fll_floor_v": floor,
            "not_measured": "window_v and pump_compliance_v are design values (the "
                            "frequency pump's sink follows its measured curve); the "
                            "quadrature figures are the defaults",
        }),
    )
    return loaded(setting, parameters, tuning), tuning, counts, detector, pump, pfd, filters


def loaded(setting, parameters, tuning):
    """The parameters with every band's curve moved by the whole cell's load.

    The oscillator deck loads each tank with its buffers and a tracking
    sampler; the whole cell, with the sampler switching and the divider
    running, runs about 1900 ppm slower at the same vtune. One probe run of
    the whole cell at the searched band and lock point, with the sampling
    pump off, gives the ratio, and every band takes it.
    """
    main = tuning.choices[0]
    state = {"band": main.band, "vtune": main.vtune, "gain_code": main.gain_code,
             "tank_common": tuning.tank_common_v}
    probe, _ = whole_cell.run_probe(setting, state, block_measure.TIME_STEP)
    offset, vc, _, _, _ = whole_cell.probe_state(probe)
    block = loop_model.oscillator_frequency_hz(parameters, main.band, vc)
    ratio = whole_cell.TARGET_HZ * (1.0 + offset) / block
    extra = dict(parameters.extra, loaded_shift_ppm=(ratio - 1.0) * 1e6, probe_vc_v=vc)
    return dataclasses.replace(
        parameters, tuning_curves=whole_cell.shifted_curves(parameters.tuning_curves, ratio),
        extra=extra)


def linear_loop(parameters, choice):
    """The linear loop at a search's band and gain code, at the vtune where the model's
    curve meets the target."""
    target = block_measure.DIVISION * choice.reference_hz
    vtune = acquisition.voltage_for(parameters, choice.band, target)
    return loop_model.LinearLoop(parameters, choice.band, vtune, choice.gain_code,
                                 reference_hz=choice.reference_hz)


def lock_errors(parameters, band, reference_hz, largest=LOCK_ERROR):
    """Start errors above and below the target for the lock time.

    Each is 2%, or just inside the band's reach over the tuning window
    where the band cannot run that far from the target.
    """
    target = block_measure.DIVISION * reference_hz
    ends = [loop_model.oscillator_frequency_hz(parameters, band, level)
            for level in parameters.window_v]
    above, below = max(ends) / target - 1.0, min(ends) / target - 1.0
    if above <= 0.0 or below >= 0.0:
        raise loop_model.ModelError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    return min(largest, REACH_SHARE * above), max(-largest, REACH_SHARE * below)


def worst_times(run, cases, timeout_s):
    """Worst settled and flag times over the cases, and the cases that never lock.

    A case that the model cannot bring to a settled, held phase counts as
    the whole run of timeout_s.
    """
    settled, flag, failures = 0.0, 0.0, {}
    for case in cases:
        try:
            result = run(case)
            settled, flag = max(settled, result.settled_s), max(flag, result.flag_s)
        except acquisition.AcquisitionError as error:
            failures[case] = str(error)
            settled, flag = max(settled, timeout_s), max(flag, timeout_s)
    return settled, flag, failures


def lock_and_relock(parameters, choice, errors):
    """Worst lock time over the start errors and eight start phases, and worst relock
    time over both upset sides and eight upset points."""
    options = {"band": choice.band, "gain_code": choice.gain_code,
               "reference_hz": choice.reference_hz, "timeout_cycles": TIMEOUT_CYCLES}
    timeout = TIMEOUT_CYCLES / choice.reference_hz
    phases = [360.0 * k / PHASES for k in range(PHASES)]
    lock = worst_times(
        lambda case: acquisition.lock_time(parameters, case[0], case[1], **options),
        [(error, phase) for error in errors for phase in phases], timeout)
    try:
        locked = acquisition.locked_model(parameters, **options)
    except acquisition.AcquisitionError as error:
        return lock, (timeout, timeout, {"lock": str(error)})
    relock = worst_times(
        lambda case: acquisition.relock_time(parameters, case[1], case[0], locked=locked,
                                             **options),
        [(side, k / PHASES) for side in ("up", "dn") for k in range(PHASES)], timeout)
    return lock, relock


def reference_tag(reference_hz):
    return f"{reference_hz / 1e3:.0f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner, when run outside signoff")
    parser.add_argument("--folder", help="run folder, when run outside signoff")
    arguments = parser.parse_args()
    setting = decks.Setting(arguments.corner, arguments.folder)

    parameters, tuning, counts, detector, pump, pfd, filters = measure(setting)
    (setting.folder / PARAMETER_FILE).write_text(parameters.to_json() + "\n")
    main_choice = tuning.choices[0]

    # the loop at 125 MHz
    loop = linear_loop(parameters, main_choice)
    bandwidth, crossover, margin = (loop.bandwidth_hz() / 1e6, loop.crossover_hz() / 1e6,
                                    loop.phase_margin_deg())
    errors = lock_errors(parameters, main_choice.band, main_choice.reference_hz)
    lock, relock = lock_and_relock(parameters, main_choice, errors)
    print(f"bw_mhz = {bandwidth:.4f}")
    print(f"crossover_mhz = {crossover:.4f}")
    print(f"pm_deg = {margin:.3f}")
    print(f"lock_us = {lock[0] * 1e6:.4f}")
    print(f"lock_flag_us = {lock[1] * 1e6:.4f}")
    print(f"relock_us = {relock[0] * 1e6:.4f}")
    print(f"relock_flag_us = {relock[1] * 1e6:.4f}")
    print(f"lock_error_above_pct = {errors[0] * 100:.3f}")
    print(f"lock_error_below_pct = {errors[1] * 100:.3f}")
    # a case that never locks counts as the model's whole run, and is named here
    for name, (_, _, failures) in (("lock", lock), ("relock", relock)):
        for case, reason in failures.items():
            print(f"{name} case {case} did not settle: {reason}", file=sys.stderr)
        print(f"{name}_failures = {len(failures)}")

    # blocks
    print(f"band = {main_choice.band}")
    print(f"vtune_v = {loop.vtune:.4f}")
    print(f"kvco_mhz_per_v = {loop.kvco_hz_per_v / 1e6:.1f}")
    print(f"preset_kvco_mhz_per_v = {main_choice.preset_kvco_hz_per_v / 1e6:.1f}")
    print(f"gain_code = {main_choice.gain_code}")
    main_counts = counts[main_choice.reference_hz]
    print(f"gain_code_settled = {main_counts.settled_code}")
    print(f"gain_count_difference = {main_counts.difference:.3f}")
    print(f"gain_count_difference_settled = {main_counts.settled_difference:.3f}")
    print(f"preset_high_short_mv = {main_counts.high_short_v * 1e3:.3f}")
    print(f"preset_source_kohm = {parameters.preset_source_ohm / 1e3:.2f}")
    print(f"loaded_shift_ppm = {parameters.extra['loaded_shift_ppm']:.1f}")
    print(f"gain_scale_measured = {detector['gain_scales'][main_choice.gain_code]:.4f}")
    print(f"tuning_delay_ps = {parameters.tuning_time_constant_s * 1e12:.1f}")
    print(f"varactor_pf = {parameters.varactor_capacitance_f * 1e12:.3f}")
    print(f"tank_peak_v = {tuning.tank_peak_v:.4f}")
    print(f"detector_gain_ua_per_rad = {parameters.detector_gain_a_per_rad * 1e6:.4f}")
    print(f"detector_offset_ua = {parameters.detector_offset_a * 1e6:.4f}")
    print(f"detector_offset_code_ua = {parameters.offset_a(main_choice.gain_code) * 1e6:.4f}")
    print(f"pump_width_ps = {parameters.pump_width_s * 1e12:.1f}")
    print(f"sample_delay_ps = {parameters.sample_delay_s * 1e12:.1f}")
    print(f"pump_delay_ps = {parameters.pump_delay_s * 1e12:.1f}")
    print(f"fll_source_ua = {parameters.fll_source_a * 1e6:.2f}")
    print(f"fll_sink_ua = {parameters.fll_sink_a * 1e6:.2f}")
    # a pump without a floor still runs the model, on its curve; no figure then
    if pump["floor_v"] is None:
        print("the frequency pump's sink never turns: no floor on vc", file=sys.stderr)
    else:
        print(f"fll_floor_v = {pump['floor_v']:.4f}")
    print(f"pfd_reset_ps = {parameters.pfd_reset_delay_s * 1e12:.1f}")
    print(f"dz_up_deg = {parameters.dead_zone_up_deg:.2f}")
    print(f"dz_dn_deg = {parameters.dead_zone_dn_deg:.2f}")
    print(f"q_up_pc = {parameters.passed_charge_up_c * 1e12:.4f}")
    print(f"q_dn_pc = {parameters.passed_charge_dn_c * 1e12:.4f}")
    print(f"flag_up_deg = {parameters.flag_up_deg:.2f}")
    print(f"flag_dn_deg = {parameters.flag_dn_deg:.2f}")
    print(f"r1_kohm = {parameters.r1_ohm / 1e3:.4f}")
    print(f"c1_pf = {parameters.c1_f * 1e12:.3f}")
    print(f"c2_pf = {parameters.c2_f * 1e12:.4f}")
    print(f"r3_kohm = {parameters.r3_ohm / 1e3:.4f}")
    print(f"c3_pf = {parameters.c3_f * 1e12:.4f}")
    for name, level in zip(("low", "mid", "high"), parameters.preset_v):
        print(f"preset_{name}_v = {level:.4f}")

    # the reference's ends and any searched with an edge more, with the band, vtune and
    # gain code that the search reaches there
    for choice in tuning.choices[1:]:
        tag = reference_tag(choice.reference_hz)
        end = linear_loop(parameters, choice)
        print(f"band_{tag} = {choice.band}")
        print(f"extra_edge_{tag} = {int(choice.reference_hz in tuning.extra_edge)}")
        print(f"vtune_{tag}_v = {end.vtune:.4f}")
        print(f"kvco_{tag}_mhz_per_v = {end.kvco_hz_per_v / 1e6:.1f}")
        print(f"gain_code_{tag} = {choice.gain_code}")
        print(f"gain_code_{tag}_settled = {counts[choice.reference_hz].settled_code}")
        print(f"bw_{tag}_mhz = {end.bandwidth_hz() / 1e6:.4f}")
        print(f"pm_{tag}_deg = {end.phase_margin_deg():.3f}")
    for reference, reason in tuning.misses.items():
        print(f"no lock point at {reference / 1e6:.3f} MHz: {reason}", file=sys.stderr)
    for reference in tuning.searches:
        print(f"ref_fail_{reference_tag(reference)} = {int(tuning.reference_fail(reference))}")
    print(f"reference_misses = {len(tuning.misses)}")
    # references whose code, counted as the preset settles, is not the settled counts' code
    misread = [item for item in counts.values() if item.code != item.settled_code]
    print(f"gain_code_misread = {len(misread)}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, waveform.WaveformError, loop_model.ModelError) as error:
        # AcquisitionError is a ModelError
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
