import dataclasses
import math
import time
from pathlib import Path

import pytest

from cobquad.acquisition import (
    AcquisitionError,
    AcquisitionModel,
    chosen_gain_code,
    LockTime,
    lock_time,
    locked_model,
    relock_time,
    searched_band,
    voltage_for,
    worst_case,
    _Sequencer,
)
from cobquad.loop_parameters import LoopParameters
from cobquad.preset_settling import network_response
from cobquad.loop_model import ModelError, oscillator_frequency_hz
from cobquad.pins import AnalogOutputs, Loop, LogicOutputs

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 8e-9


def case(corner="tt", **changes):
    parameters = LoopParameters.from_json((CASES / f"model_{corner}.json").read_text())
    return dataclasses.replace(parameters, **changes)


def charge(model):
    """Charge on the filter's capacitors; only the pumps change it."""
    p = model.parameters
    v1, vc, vtune, _ = model.tuning_voltages()
    return p.c1_f * v1 + p.c2_f * vc + (p.c3_f + p.varactor_capacitance_f) * vtune


def frequency_pump(band, bypass=False, guard=False, clear=False):
    return LogicOutputs(band=band, gain=0, hold_mid=False, fll_en=True, sample_en=False,
                        bypass=bypass, guard=guard, clear=clear)


def one_cycle(lag_deg, bypass=False, guard=False):
    """Charge the frequency pump delivers in the first reference cycle at a divided lag."""
    parameters = case()
    band = searched_band(parameters)
    model = AcquisitionModel(parameters)
    model.start_at(voltage_for(parameters, band, 4e9), divided_lag_deg=lag_deg, band=band)
    before = charge(model)
    out = model.advance(frequency_pump(band, bypass, guard), PERIOD)
    return charge(model) - before, out, model


# stepping interface

def test_is_a_loop():
    model = AcquisitionModel(case())
    for name in ("set_reference", "upset_frequency_detector", "advance"):
        assert hasattr(Loop, name) and callable(getattr(model, name))
    out = model.advance(LogicOutputs(), 16e-9)
    assert isinstance(out, AnalogOutputs)
    assert model.time == pytest.approx(16e-9)


def test_held_at_the_middle_preset():
    parameters = case()
    model = AcquisitionModel(parameters)
    rises, refs = [], []
    for _ in range(200):
        out = model.advance(LogicOutputs(), 16e-9)
        rises += out.div64_rises
        refs += out.ref_rises
    frequency = oscillator_frequency_hz(parameters, 8, 0.9)
    assert (rises[-1] - rises[0]) / (len(rises) - 1) == pytest.approx(64 / frequency, rel=1e-9)
    assert (refs[-1] - refs[0]) / (len(refs) - 1) == pytest.approx(PERIOD, rel=1e-12)
    assert len(refs) == 400


def test_preset_moves_the_oscillator():
    parameters = case()
    model = AcquisitionModel(parameters)
    pins = LogicOutputs(hold_mid=False, hold_low=True)
    for _ in range(400):
        model.advance(pins, 16e-9)
    low = oscillator_frequency_hz(parameters, 8, 0.6)
    assert model.frequency_hz() == pytest.approx(low, rel=1e-6)
    # a band two codes up runs about 2% faster
    model.advance(dataclasses.replace(pins, band=6), 16e-9)
    faster = oscillator_frequency_hz(parameters, 6, 0.6)
    assert model.frequency_hz() == pytest.approx(faster, rel=1e-6)


def test_divider_reset_holds_div64():
    model = AcquisitionModel(case())
    model.advance(LogicOutputs(), 40e-9)
    out = model.advance(LogicOutputs(div_reset=True), 100e-9)
    assert out.div64_rises == ()
    # released, div64 first rises 32 oscillator cycles later
    start = model.time
    out = model.advance(LogicOutputs(), 40e-9)
    period = 1 / model.frequency_hz()
    assert out.div64_rises[0] - start == pytest.approx(32 * period, rel=1e-6)
    assert out.div64_falls[0] - start == pytest.approx(64 * period, rel=1e-6)


def test_reference_step_and_absence():
    model = AcquisitionModel(case())
    first = model.advance(LogicOutputs(), 32e-9).ref_rises
    model.set_reference(125e6, phase_step=1e-9)
    later = model.advance(LogicOutputs(), 32e-9).ref_rises
    assert later[0] - first[-1] == pytest.approx(PERIOD + 1e-9, rel=1e-9)
    model.set_reference(None)
    assert model.advance(LogicOutputs(), 32e-9).ref_rises == ()
    model.set_reference(135e6)
    back = model.advance(LogicOutputs(), 32e-9).ref_rises
    assert back[1] - back[0] == pytest.approx(1 / 135e6, rel=1e-9)


def test_quadrature_comparator():
    parameters = case(iq_raw_deg=3.0, iq_trim_step_deg=0.125, iq_detector_offset_deg=2.0)
    model = AcquisitionModel(parameters)
    # error 3 + (trim - 128) 0.125 and offset +2; exchanging the ports reverses the
    # error's reading and with it the comparator's polarity, as the qed bench shows
    assert model.advance(LogicOutputs(trim=87), 8e-9).qed_out is False              # -0.125
    assert model.advance(LogicOutputs(trim=89), 8e-9).qed_out is True               # +0.125
    assert model.advance(LogicOutputs(trim=119, swap=True), 8e-9).qed_out is True   # +0.125
    assert model.advance(LogicOutputs(trim=121, swap=True), 8e-9).qed_out is False  # -0.125
    # the passes flip at 88 and 120, and midway, 104, the error is zero
    assert 3.0 + (104 - 128) * 0.125 == 0.0


@pytest.mark.parametrize("trim", [-1, 256])
def test_trim_out_of_range_is_refused(trim):
    model = AcquisitionModel(case())
    with pytest.raises(AcquisitionError):
        model.advance(LogicOutputs(trim=trim), 8e-9)


def test_trim_top_code_is_taken():
    model = AcquisitionModel(case())
    model.advance(LogicOutputs(trim=255), 8e-9)


# dead zone, flag and guard

@pytest.mark.parametrize("lag", [170.0, -170.0, 60.0, -60.0])
def test_dead_zone_silent_below_180(lag):
    delivered, out, _ = one_cycle(lag)
    assert delivered == pytest.approx(0.0, abs=1e-18)
    assert out.activity is False


def test_dead_zone_opens_on_the_up_side():
    # UP 200 deg passes from its sample at 192.5 deg, 0.856 pC, sunk because the
    # oscillator's gain is negative
    delivered, _, _ = one_cycle(200.0)
    assert delivered == pytest.approx(-case().passed_charge_up_c, rel=0.02)
    assert case().passed_charge_up_c == pytest.approx(0.8556e-12, rel=1e-3)


def test_dead_zone_opens_on_the_dn_side():
    # DN 200 deg passes its 9.1 deg beyond 190.9 deg at 200 uA, and 20 fC beside it: 60.4 fC sourced
    delivered, _, _ = one_cycle(-200.0)
    expected = 200e-6 * (200.0 - 190.9) / 360 * PERIOD + 20e-15
    assert delivered == pytest.approx(expected, rel=0.02)


def test_plain_pfd_in_bypass():
    # 30 deg of UP at 200 uA: 133 fC sunk; the same lag the other way sources it
    delivered, _, _ = one_cycle(30.0, bypass=True)
    assert delivered == pytest.approx(-200e-6 * 30 / 360 * PERIOD, rel=0.01)
    delivered, _, _ = one_cycle(-30.0, bypass=True)
    assert delivered == pytest.approx(200e-6 * 30 / 360 * PERIOD, rel=0.01)


@pytest.mark.parametrize("lag, flag", [(100.0, False), (112.0, True), (-85.0, False),
                                       (-95.0, True)])
def test_flag_near_90_deg(lag, flag):
    # the tt set trips UP at 106.0 deg and DN at 89.9 deg
    _, out, _ = one_cycle(lag)
    assert out.flag is flag


def test_guard_cuts_the_pass_and_sets_the_latch():
    delivered, out, model = one_cycle(200.0, guard=True)
    assert out.activity is True
    # one reset delay of the pump's current
    assert delivered == pytest.approx(-200e-6 * 0.5e-9, rel=0.02)
    band = model.pins.band
    held = model.advance(frequency_pump(band, guard=True), PERIOD)
    assert held.activity is True
    cleared = model.advance(frequency_pump(band, guard=True, clear=True), 1e-9)
    assert cleared.activity is False


def test_upset_in_lock_sets_the_latch():
    parameters = case()
    model, sequencer = locked_model(parameters, gain_code=0)
    pins = LogicOutputs(band=sequencer.band, gain=sequencer.gain, hold_mid=False, fll_en=True,
                        sample_en=True, bypass=False, guard=True)
    assert model.advance(pins, 4 * PERIOD).activity is False
    model.upset_frequency_detector("up")
    assert model.advance(pins, 2 * PERIOD).activity is True


def test_absent_reference_opens_the_dn_side():
    parameters = case()
    band = searched_band(parameters)
    model = AcquisitionModel(parameters)
    model.start_at(voltage_for(parameters, band, 4e9), band=band)
    model.set_reference(None)
    out = model.advance(frequency_pump(band, guard=True), 4 * PERIOD)
    assert out.ref_rises == ()
    assert out.activity is True


# lock and relock

@pytest.mark.parametrize("error", [0.02, -0.02])
def test_locks_from_two_percent(error):
    result = lock_time(case(), error, 0.0, gain_code=0)
    assert 0.8e-6 < result.settled_s < 2e-6
    # step 3 lasts 116 cycles and step 4 qualifies over 64
    assert result.flag_s == pytest.approx(180 * PERIOD, abs=2 * PERIOD)


def test_locked_phase_sits_at_the_lock_point():
    model, _ = locked_model(case(), gain_code=0)
    last = model.samples[-20:]
    assert max(abs(sample.phase_rad) for sample in last) < 0.01
    assert max(abs(sample.frequency_error_hz) for sample in last) < 10e3


def test_relock_after_an_upset():
    result = relock_time(case(), 0.0, "up", gain_code=0)
    assert 0.05e-6 < result.settled_s < 1e-6
    # the latch drops lock, which comes back after 32 clear cycles
    assert result.flag_s == pytest.approx(33 * PERIOD, abs=2 * PERIOD)


def test_an_upset_the_dead_zone_hides_keeps_lock():
    # DN set late in the period is reset by the next reference edge before its sample
    result = relock_time(case(), 0.75, "dn", gain_code=0)
    assert result.flag_s == 0.0
    assert result.settled_s < PERIOD


# slow, cold crossing: band 5 folds under its lock point

def cold(**changes):
    parameters = LoopParameters.from_json((CASES / "model_cold.json").read_text())
    return dataclasses.replace(parameters, **changes)


def cold_start(parameters, watch=None):
    """Model and sequencer 2% low at 180 deg on band 5; watch(model, outputs) sees each cycle."""
    model = AcquisitionModel(parameters)
    model.pins = dataclasses.replace(model.pins, gain=0)
    model.start_at(voltage_for(parameters, 5, 0.98 * 4e9), divided_lag_deg=180.0, band=5)
    sequencer = _Sequencer(model, 5, 0)
    if watch is not None:
        cycle = sequencer.cycle

        def watched(pins):
            out = cycle(pins)
            watch(model, out)
            return out

        sequencer.cycle = watched
    return model, sequencer


def cold_hand_over(compliance):
    """Frequency at C1's voltage against the target when step 3 ends, from 2% low at 180 deg."""
    model, sequencer = cold_start(cold(pump_compliance_v=compliance))
    assert sequencer.frequency_loop()
    v1 = model.tuning_voltages()[0]
    return model.time, model.curve.frequency(v1) - 4e9


def test_cold_band_peaks_under_its_lock_point():
    parameters = cold()
    lock = voltage_for(parameters, 5, 4e9)
    grid = [0.3 + 0.01 * k for k in range(121)]
    frequencies = [oscillator_frequency_hz(parameters, 5, v) for v in grid]
    peak = grid[frequencies.index(max(frequencies))]
    assert 0.85 < lock < 0.89
    assert 0.5 < peak < 0.7
    assert 50e6 < max(frequencies) - 4e9 < 65e6


def test_frequency_loop_winds_up_past_the_cold_fold():
    # the design's 0.2 V lets the pump's kick through R1 drive vc past the peak
    end, error = cold_hand_over((0.2, 1.6))
    assert end == pytest.approx(116 * PERIOD, abs=PERIOD)
    assert error > 10e6
    assert lock_time(cold(), -0.02, 180.0, band=5, gain_code=0).settled_s > 2e-6


def test_slipping_sampling_loop_returns_to_step_three():
    flags, watching = [], []
    model, sequencer = cold_start(cold(), lambda _, out: flags.append(out.flag) if watching else None)
    assert sequencer.frequency_loop()
    start = model.time
    watching.append(True)
    assert sequencer.sampling_loop() is None
    cycles = round((model.time - start) / PERIOD)
    # 16 flagged cycles in a row end step 4, long before its 1024-cycle timeout
    assert 16 <= cycles < 200
    assert flags[-16:] == [True] * 16
    assert False in flags[-17:-16]


def test_pump_stopped_above_the_cold_fold_locks_in_time():
    _, error = cold_hand_over((0.4, 1.6))
    assert abs(error) < 5e6
    result = lock_time(cold(pump_compliance_v=(0.4, 1.6)), -0.02, 180.0, band=5, gain_code=0)
    assert result.settled_s < 2e-6


@pytest.mark.parametrize("order", [1, -1])
def test_worst_case_in_either_order(order):
    results = {("a", 0): LockTime(1.0e-6, 1.5e-6), ("b", 45): LockTime(1.7e-6, 1.3e-6),
               ("c", 90): LockTime(1.2e-6, 1.6e-6)}
    ordered = dict(list(results.items())[::order])
    worst = worst_case(ordered)
    assert worst.settled_s == 1.7e-6 and worst.settled_case == ("b", 45)
    assert worst.flag_s == 1.6e-6 and worst.flag_case == ("c", 90)


def test_speed():
    parameters = case()
    model, sequencer = locked_model(parameters, gain_code=0)
    pins = LogicOutputs(band=sequencer.band, gain=sequencer.gain, hold_mid=False, fll_en=True,
                        sample_en=True, bypass=False, guard=True)
    start = time.process_time()
    for _ in range(500):
        model.advance(pins, 16e-9)
    assert (time.process_time() - start) / 500 < 2e-3


# bad inputs

@pytest.mark.parametrize("change", [
    {"pump_width_s": 0.0},
    {"fll_sink_a": -1e-6},
    {"dead_zone_up_deg": 400.0},
    {"c2_f": float("nan")},
    {"detector_offset_a": "x"},
    {"preset_v": (0.6, 0.9)},
    {"tuning_curves": {8: [[0.3, 4e9]]}},
])
def test_bad_parameters_fail(change):
    with pytest.raises(ModelError):
        AcquisitionModel(case(**change))


def test_offset_beyond_the_peak_has_no_lock_point():
    parameters = case(detector_offset_a=5e-6)
    with pytest.raises(AcquisitionError):
        lock_time(parameters, 0.02, 0.0)


@pytest.mark.parametrize("pins, duration", [
    (LogicOutputs(hold_low=True), 8e-9),
    (LogicOutputs(band=16), 8e-9),
    (LogicOutputs(), 0.0),
    (LogicOutputs(), float("nan")),
    ({"band": 8}, 8e-9),
])
def test_bad_steps_fail(pins, duration):
    with pytest.raises(AcquisitionError):
        AcquisitionModel(case()).advance(pins, duration)


def test_unreachable_start_fails():
    # band 0 cannot reach 4 GHz inside the window
    with pytest.raises(AcquisitionError):
        lock_time(case(), 0.02, 0.0, band=0)


def test_bad_upset_and_reference_fail():
    model = AcquisitionModel(case())
    with pytest.raises(AcquisitionError):
        model.upset_frequency_detector("both")
    with pytest.raises(AcquisitionError):
        model.set_reference(-125e6)
    with pytest.raises(AcquisitionError):
        model.set_reference(125e6, phase_step=-1e-6)
    assert math.isfinite(model.time)


# bandwidth over the reference range

def straight(corner="tt"):
    """Every band straight at -250 MHz/V, 40 MHz apart, 4.3 GHz for band 0 at 0.75 V."""
    curves = {band: [[0.3, 4.3e9 - 40e6 * band + 250e6 * 0.45],
                     [1.5, 4.3e9 - 40e6 * band - 250e6 * 0.75]] for band in range(16)}
    return case(corner, tuning_curves=curves, preset_v=(0.6, 0.75, 1.05))


def test_search_and_gain_code_follow_the_counts():
    parameters = straight()
    # 125 MHz: band 7 runs 4.02 GHz at 0.75 V and meets 4 GHz at 0.83 V;
    # 75 MHz over the 0.3 V between the presets is 38.4 counts, code 1
    assert searched_band(parameters, 125e6) == 7
    assert voltage_for(parameters, 7, 4e9) == pytest.approx(0.83, abs=2e-3)
    assert chosen_gain_code(parameters, 7, 125e6) == 1
    # 121.5 MHz: band 10 runs 3.90 GHz and meets 3.888 GHz at 0.798 V; the
    # same 75 MHz reads 39.5 counts at the lower reference, still code 1
    assert searched_band(parameters, 121.5e6) == 10
    assert voltage_for(parameters, 10, 32 * 121.5e6) == pytest.approx(0.798, abs=2e-3)
    assert chosen_gain_code(parameters, 10, 121.5e6) == 1
    # a gain half as steep reads half the counts and takes code 2, the highest chosen
    gentle = dataclasses.replace(parameters, tuning_curves={
        band: [[0.3, 4.3e9 - 40e6 * band + 125e6 * 0.45], [1.5, 4.3e9 - 40e6 * band - 125e6 * 0.75]]
        for band in range(16)})
    assert chosen_gain_code(gentle, 7, 125e6) == 2


def test_each_gain_code_locks_on_its_own_offset():
    base = case()
    peak = base.detector_gain_a_per_rad * base.gain_scale(0)
    parameters = dataclasses.replace(base, detector_offset_a=0.0,
                                     measured_offsets_a={0: 0.5 * peak})
    model = AcquisitionModel(parameters)
    model.pins = dataclasses.replace(model.pins, gain=0)
    # sin(lock) = sign x offset / peak; the recorded bands fall with vtune
    assert model.curve.sign < 0
    assert model.lock_phase_rad() == pytest.approx(-math.asin(0.5), rel=1e-9)
    # a code without its own offset takes detector_offset_a
    model.pins = dataclasses.replace(model.pins, gain=1)
    assert model.lock_phase_rad() == 0.0


def test_measured_offsets_survive_json_and_bad_ones_fail():
    parameters = case(measured_offsets_a={0: 0.2e-6, 2: -0.1e-6})
    again = LoopParameters.from_json(parameters.to_json())
    assert again.measured_offsets_a == {0: 0.2e-6, 2: -0.1e-6}
    assert again.offset_a(0) == 0.2e-6 and again.offset_a(3) == again.detector_offset_a
    with pytest.raises(ModelError):
        AcquisitionModel(case(measured_offsets_a={0: float("nan")}))


# frequency pump's sink against vc

def test_sink_at_half_everywhere_is_a_half_pump():
    # a share of 0.5 at every vc keeps the knee's short steps on; the lock
    # must match a pump whose sink and its passed charge are halved
    halved = case(fll_sink_curve=((0.0, 0.5), (2.0, 0.5)))
    p = case()
    plain = dataclasses.replace(p, fll_sink_a=p.fll_sink_a / 2,
                                passed_charge_up_c=p.passed_charge_up_c / 2)
    for error in (0.02, -0.02):
        a = lock_time(halved, error, 90.0, gain_code=0)
        b = lock_time(plain, error, 90.0, gain_code=0)
        assert a.settled_s == pytest.approx(b.settled_s, abs=2 * PERIOD)


def test_flat_sink_curve_changes_nothing():
    flat = case(fll_sink_curve=((0.0, 1.0), (2.0, 1.0)))
    for error in (0.02, -0.02):
        assert (lock_time(flat, error, 180.0, gain_code=0).settled_s
                == lock_time(case(), error, 180.0, gain_code=0).settled_s)


@pytest.mark.parametrize("curve", [((0.5, 1.0),), ((0.5, 1.0), (0.4, 1.0)),
                                   ((0.1, 0.0), (0.9, float("nan"))), (("a", 1.0), (1.0, 1.0))])
def test_bad_sink_curve_fails(curve):
    with pytest.raises(AcquisitionError):
        AcquisitionModel(case(fll_sink_curve=curve))


def cold_floor():
    """The cold crossing with a sink that the floor takes over below 0.62 V, as measured there."""
    curve = ((0.1, -4.0), (0.45, 0.0), (0.52, 0.5), (0.62, 0.9), (0.75, 1.0), (1.6, 1.0))
    return cold(fll_sink_curve=curve)


def test_floor_keeps_the_cold_frequency_loop_off_the_fold():
    parameters = cold_floor()
    lowest = []
    model, sequencer = cold_start(parameters, lambda m, _: lowest.append(m.tuning_voltages()[0]))
    assert sequencer.frequency_loop()
    v1 = model.tuning_voltages()[0]
    assert abs(model.curve.frequency(v1) - 4e9) < 5e6
    assert min(lowest) > 0.5
    assert lock_time(parameters, -0.02, 180.0, band=5, gain_code=0).settled_s < 2e-6


# presets through their source resistance

def test_a_preset_settles_through_its_source_as_the_filter_does():
    parameters = case(preset_source_ohm=40e3)
    model = AcquisitionModel(parameters)
    mid, high = parameters.preset_v[1], parameters.preset_v[2]
    pins = LogicOutputs(hold_mid=False, hold_high=True)
    filters = {name: getattr(parameters, name) for name in ("r1_ohm", "c1_f", "c2_f", "r3_ohm",
                                                             "c3_f")}
    start = model.time
    shorts = []
    for stop in (1e-6, 4e-6):
        while model.time < start + stop - 1e-12:
            model.advance(pins, min(16e-9, start + stop - model.time))
        expected = network_response([stop], filters, parameters.varactor_capacitance_f, 40e3,
                                    mid, high)[0]
        assert model.tuning_voltages()[2] == pytest.approx(expected, abs=1e-6)
        shorts.append(high - model.tuning_voltages()[2])
    # a microsecond leaves most of the step, four leave a tenth of it
    assert shorts[0] > 0.5 * (high - mid) and 0.05 * (high - mid) < shorts[1] < 0.2 * (high - mid)


def test_a_preset_with_no_source_holds_vc_at_once():
    parameters = case()
    model = AcquisitionModel(parameters)
    model.advance(LogicOutputs(hold_mid=False, hold_high=True), 16e-9)
    assert model.tuning_voltages()[1] == pytest.approx(parameters.preset_v[2], abs=1e-12)


def test_a_negative_source_resistance_is_refused():
    with pytest.raises(AcquisitionError):
        AcquisitionModel(case(preset_source_ohm=-1.0))
