"""Self-checking cases of cobquad_logic around the loop model."""

import dataclasses
import math

import cocotb

import harness
from checks import (
    BenchError, band_count, beyond_reach, cycles_between_changes, edges_between, expected_bands,
    expected_gains, expected_trims, first_span, first_time, level_share, locked_levels,
    logic_step3_end,
    model_step3_cycles, rate_ratio, sequence, step3_timing, trim_then_lock,
)
from cobquad.acquisition import STEP3_CLEAR, STEP3_LEAST, STEP3_RESET, STEP4_FLAGGED
from harness import Bench, Forced

LOCK_LIMIT_S = 300e-6
TRIM_SEARCH_S = 12e-6
# fourteen trials of 32 logic cycles
TRIM_CYCLES = 448
# one logic cycle, in reference cycles
STEP3_TOLERANCE = 2
# a flag fall reaches the logic's pins after at most one bench step, one sample, two
# synchroniser flops and the pin register: five logic cycles
FLAG_DELAY = 10
FLAG_HELD = 100
CONTROL, BAND, TRIM, STATUS, COUNT, GAIN = range(6)
# raw I/Q error of the tt start-up that the latch and reference cases continue: at the
# recorded 0 deg the trim ends at the centre code, where a trim dropped to 128 would not show
STARTUP_TT_IQ_DEG = 1.3


def span_of(bench, step):
    return first_span(bench.samples, step)


def reference_cycles(bench, start, end):
    return edges_between(bench.ref_rises, start, end)


def frequency_ratio(bench, duration):
    return rate_ratio(bench.div64_rises, bench.ref_rises, bench.now - duration)


def judge_step3(bench, after=-math.inf):
    """Every step 3 that began after `after`: its opening, and its length against the model's.

    The model's step 3 runs from a copy of the loop as the logic's step 3 found it. The
    logic must end on the div64 rise that its rule gives from the flag levels it was driven
    with. Where its least length ends the step, its length is the model's within one logic
    cycle. Where the flag's clear run ends it, the logic reads the flag through two flops
    and the bench drives it once a step, so the logic ends no earlier than the model and
    at most FLAG_DELAY reference cycles later.
    """
    entries = [(sample, model) for sample, model in bench.entries if sample.time > after]
    index = {sample.time: number for number, sample in enumerate(bench.samples)}
    openings, lengths, found = [], [], []
    opening_ok = length_ok = bool(entries)
    for sample, model in entries:
        period = model.reference_period
        try:
            timing = step3_timing(bench.samples, index[sample.time])
            rule = logic_step3_end(bench.div64_rises, bench.flag_changes, sample.changed)
        except BenchError as error:
            opening_ok = length_ok = False
            openings.append(str(error))
            continue
        cycles = model_step3_cycles(model, sample.pins.band, sample.pins.gain)
        found.append(cycles)
        end = sample.changed + timing.length_s
        length = timing.length_s / period
        opening = timing.opening_s / period if timing.opening_s is not None else None
        opening_ok &= opening is not None and abs(opening - STEP3_RESET) <= 0.5
        on_rule = abs(end - rule.end) <= 2e-12
        late = (end - (sample.time + cycles * period)) / period if cycles is not None else None
        if cycles is None:
            length_ok = False
        elif rule.run_bound:
            length_ok &= on_rule and 0 <= late <= FLAG_DELAY
        else:
            length_ok &= on_rule and abs(length - cycles) <= STEP3_TOLERANCE
        openings.append(f"{opening:.2f}" if opening is not None else "/".join(timing.runs))
        bound = f"clear run, ends {late:.2f} after the model" if rule.run_bound else "least length"
        lengths.append(f"{length:.2f} against {cycles} ({'on' if on_rule else 'off'} the "
                       f"logic's rule, {bound})")
    bench.check("step3_opening", opening_ok,
                f"opening of {', '.join(openings) or 'no step 3'} reference cycles")
    bench.check("step3_length", length_ok,
                f"{'; '.join(lengths) or 'no step 3'} reference cycles in the model")
    return found


async def reach_lock(bench, trim=True):
    """Runs to lock, which follows the trim search, and TRIM_SEARCH_S on; time of lock, or None."""
    locked = await bench.run_until(lambda sample: sample.lock, LOCK_LIMIT_S)
    bench.check("lock", locked is not None,
                f"at {locked * 1e6:.2f} us" if locked else f"none in {LOCK_LIMIT_S * 1e6:.0f} us")
    if locked is not None and trim:
        await bench.run(TRIM_SEARCH_S)
    return locked


def judge_startup(bench, parameters, reference_hz, locked):
    samples = bench.samples
    last = bench.last
    order = sequence(samples)
    bench.check("steps_in_order", order == [0, 1, 2, 3, 4, 5, 6], f"steps {order}")

    bias = span_of(bench, 1)
    cycles = edges_between(bench.div64_rises, *bias) if bias else 0
    bench.check("bias_wait", abs(cycles - 4096) <= 2, f"{cycles} div64 cycles")

    bands = expected_bands(parameters.tuning_curves, reference_hz, parameters.preset_v)
    bench.check("band", last.pins.band in bands, f"band {last.pins.band}, expected {sorted(bands)}")
    gains = expected_gains(parameters.tuning_curves, last.pins.band, reference_hz,
                           parameters.preset_v)
    bench.check("gain", last.pins.gain in gains, f"gain {last.pins.gain}, expected {sorted(gains)}")

    judge_step3(bench)

    sampling = [sample for sample in samples if sample.step == 4]
    wrong = [sample.time for sample in sampling
             if not locked_levels(sample.pins, last.pins.band, last.pins.gain)]
    bench.check("step4_levels", sampling and not wrong,
                f"{len(sampling)} samples, {len(wrong)} off"
                + (f", first at {wrong[0] * 1e6:.3f} us" if wrong else ""))
    qualify = span_of(bench, 4)
    cycles = reference_cycles(bench, *qualify) if qualify else 0
    bench.check("step4_qualifier", cycles >= 64, f"{cycles} reference cycles")

    ratio = frequency_ratio(bench, 4e-6) if locked else 0.0
    bench.check("locked_frequency", abs(ratio / 0.5 - 1) < 200e-6,
                f"div64 at {ratio:.6f} of the reference")

    outcomes = expected_trims(parameters.iq_raw_deg, parameters.iq_trim_step_deg,
                              parameters.iq_detector_offset_deg)
    found = (last.pins.trim, last.trim_limit)
    bench.check("trim", last.step == 6 and found in outcomes,
                f"trim {found[0]}, at limit {found[1]}, expected {sorted(outcomes)}")
    try:
        search = trim_then_lock(samples, bench.div64_rises)
    except BenchError as error:
        search = None
        reason = str(error)
    bench.check("trim_length", search is not None and search.cycles == TRIM_CYCLES,
                f"step 5 of {search.cycles} logic cycles" if search else reason)
    bench.check("lock_low_in_trim", search is not None and not search.lock_in_trim,
                "lock high in step 5" if search and search.lock_in_trim else "")
    bench.check("lock_in_step6", search is not None and search.lock_step == 6,
                f"lock first high in step {search.lock_step}" if search else reason)
    bench.check("no_flags", not last.lol and not last.ref_fail,
                f"lol {last.lol}, ref_fail {last.ref_fail}")
    dropped = first_time(samples, lambda sample: not sample.lock, after=locked) if locked else None
    bench.check("lock_held", locked is not None and dropped is None,
                f"lock dropped at {dropped * 1e6:.2f} us" if dropped else "")


async def startup(dut, case, corner, reference_hz, **changes):
    loop, parameters = harness.make_loop(corner, reference_hz, **changes)
    bench = Bench(dut, loop, case, reference_hz)
    await bench.start()
    locked = await reach_lock(bench)
    if locked is not None:
        await bench.run(5e-6)
    judge_startup(bench, parameters, reference_hz, locked)
    return bench, parameters


@cocotb.test()
async def startup_tt(dut):
    """Start-up at tt, then latch events, a reference step and a stopped reference in the same run."""
    bench, parameters = await startup(dut, "startup_tt", "tt", 125e6,
                                      iq_raw_deg=STARTUP_TT_IQ_DEG)
    bench.switch("latch_events")
    await latch_events(bench)
    await bench.run(10e-6)
    bench.switch("reference_step")
    await reference_step(bench)
    await bench.run(10e-6)
    bench.switch("reference_stopped")
    await reference_stopped(bench)
    # 0.2%, the review's step
    await bench.run(10e-6)
    bench.switch("reference_step_small")
    await reference_step(bench, 125.25e6)
    # 0.3%: the sampling loop slips with the flag set and no latch event
    bench.set_reference(125e6)
    await bench.run(10e-6)
    bench.switch("reference_step_three_tenths")
    await reference_step(bench, 125.375e6)


@cocotb.test()
async def startup_ss(dut):
    await startup(dut, "startup_ss", "ss", 125e6)


@cocotb.test()
async def startup_ff(dut):
    await startup(dut, "startup_ff", "ff", 125e6)


@cocotb.test()
async def reference_121_875(dut):
    await startup(dut, "reference_121_875", "tt", 121.875e6)


@cocotb.test()
async def reference_128_125(dut):
    await startup(dut, "reference_128_125", "tt", 128.125e6)


@cocotb.test()
async def reference_121_875_ff(dut):
    """At ff the search may keep either of two neighbouring bands at the range's low end."""
    await startup(dut, "reference_121_875_ff", "ff", 121.875e6)


@cocotb.test()
async def reference_119_875_ff(dut):
    """At ff band 15 is still fast at the mid preset; the search counts it at the high one."""
    # below the reference range: on the plant recorded on 2026-12-23 band 15 reads 257
    # at the mid preset and 251 at the high one here, the only case of that recount
    await startup(dut, "reference_119_875_ff", "ff", 119.875e6)


async def out_of_reach(dut, case, corner, reference_hz, side):
    loop, parameters = harness.make_loop(corner, reference_hz)
    bench = Bench(dut, loop, case, reference_hz)
    curves, mid = parameters.tuning_curves, parameters.preset_v[1]
    reach = beyond_reach(curves, reference_hz, parameters.preset_v)
    bench.check("beyond_reach", reach == side,
                f"band 0 counts {band_count(curves, 0, reference_hz, mid):.1f}, "
                f"band 15 {band_count(curves, 15, reference_hz, mid):.1f} "
                f"at the {mid:.3f} V preset ({corner})")
    await bench.start()
    await bench.run(110e-6)
    samples = bench.samples
    failed = first_time(samples, lambda sample: sample.ref_fail)
    bench.check("ref_fail", failed is not None and bench.last.ref_fail,
                f"set at {failed * 1e6:.1f} us" if failed else "never set")
    bench.check("no_lock", not any(sample.lock for sample in samples))
    highest = max(sample.step for sample in samples)
    bench.check("stays_in_search", highest == 2 and bench.last.step == 2, f"highest step {highest}")
    again = first_time(samples, lambda sample: sample.pins.band == 8 and sample.step == 2,
                       after=failed) if failed else None
    bench.check("searches_again", again is not None,
                f"first trial again at {again * 1e6:.1f} us" if again else "")
    bench.check("pumps_off", not any(sample.pins.fll_en or sample.pins.sample_en for sample in samples))
    status = await bench.access(bench.read, STATUS)
    bench.check("status_register", status & 0x04 and not status & 0x01 and (status >> 4) & 7 == 2,
                f"STATUS {status:#04x}")


@cocotb.test()
async def reference_135(dut):
    """Above band 0 of the recorded ss curves at the mid preset; band 0 reaches it at tt."""
    await out_of_reach(dut, "reference_135", "ss", 135e6, "above")


@cocotb.test()
async def reference_135_tt(dut):
    """The 135 MHz case at tt, where band 0 still reaches it at the mid preset."""
    await out_of_reach(dut, "reference_135_tt", "tt", 135e6, "above")


@cocotb.test()
async def reference_145(dut):
    """Above the fastest band of the recorded tt curves at the mid preset."""
    await out_of_reach(dut, "reference_145", "tt", 145e6, "above")


@cocotb.test()
async def reference_110(dut):
    """Below the slowest band of the recorded tt curves at the mid preset."""
    await out_of_reach(dut, "reference_110", "tt", 110e6, "below")


@cocotb.test()
async def reference_absent(dut):
    loop, parameters = harness.make_loop("tt", 125e6)
    bench = Bench(dut, loop, "reference_absent", 125e6)
    bench.set_reference(None)
    await bench.start()
    await bench.run(75e-6)
    samples = bench.samples
    failed = first_time(samples, lambda sample: sample.ref_fail)
    bench.check("ref_fail_in_time", failed is not None and failed < 12e-6 and bench.last.ref_fail,
                f"set at {failed * 1e6:.2f} us" if failed else "never set")
    bench.check("no_lock", not any(sample.lock for sample in samples))
    bench.check("reaches_search", bench.last.step == 2, f"step {bench.last.step} at the end")
    bench.check("stays_in_search", max(sample.step for sample in samples) <= 2)
    bench.check("pumps_off", not any(sample.pins.fll_en or sample.pins.sample_en for sample in samples))
    bench.check("preset_held", all(sample.pins.hold_mid and not sample.pins.hold_low
                                   and not sample.pins.hold_high for sample in samples))


async def align_after_reference(bench, delay=1e-9):
    """Steps so that the next action falls just after a reference edge."""
    await bench.step()
    last = bench.ref_rises[-1]
    period = 1.0 / bench.reference_hz
    target = last + period + delay
    while target <= bench.now:
        target += period
    await bench.step(target - bench.now)


async def reference_stopped(bench):
    locked = bench.last.lock
    bench.check("lock", locked)
    stop = bench.now
    bench.set_reference(None)
    await bench.run(30e-6)
    after = [sample for sample in bench.samples if sample.time > stop]
    dropped = first_time(after, lambda sample: not sample.lock)
    bench.check("lock_dropped", locked and dropped is not None and dropped - stop < 1e-6,
                f"{(dropped - stop) * 1e6:.2f} us after the stop" if dropped else "")
    bench.check("lol", bench.last.lol)
    failed = first_time(after, lambda sample: sample.ref_fail)
    bench.check("ref_fail", failed is not None and failed - stop < 20e-6,
                f"{(failed - stop) * 1e6:.2f} us after the stop" if failed else "never set")
    bench.check("back_to_search", bench.last.step == 2, f"step {bench.last.step}")
    bench.check("pumps_off", not bench.last.pins.fll_en and not bench.last.pins.sample_en)
    bench.check("preset_held", bench.last.pins.hold_mid)
    restart = bench.now
    bench.set_reference(125e6)
    relocked = await bench.run_until(lambda sample: sample.lock, LOCK_LIMIT_S)
    bench.check("relock", relocked is not None,
                f"{(relocked - restart) * 1e6:.1f} us after the reference returned" if relocked else "")
    bench.check("ref_fail_cleared", not bench.last.ref_fail)


async def upset_in_lock(bench):
    await align_after_reference(bench)
    moment = bench.now
    bench.upset()
    await bench.run(3e-6)
    return moment


async def latch_events(bench):
    bench.check("lock", bench.last.lock)

    # one upset: lol, requalify inside step 5
    first = await upset_in_lock(bench)
    after = [sample for sample in bench.samples if sample.time > first]
    lol = first_time(after, lambda sample: sample.lol)
    bench.check("upset_sets_lol", lol is not None and lol - first < 1e-6,
                f"{(lol - first) * 1e9:.0f} ns after the upset" if lol else "lol not set")
    dropped = first_time(after, lambda sample: not sample.lock)
    back = first_time(after, lambda sample: sample.lock, after=dropped) if dropped else None
    cycles = reference_cycles(bench, dropped, back) if back else 0
    bench.check("lock_low_32_cycles", dropped is not None and cycles >= 32,
                f"lock low for {cycles} reference cycles")
    bench.check("requalified", back is not None and back - first < 2e-6,
                f"{(back - first) * 1e6:.2f} us after the upset" if back else "no requalification")
    bench.check("stays_in_step6", all(sample.step == 6 for sample in after),
                f"steps {sequence(after)}")
    await bench.run(5e-6)
    bench.check("lol_sticky", bench.last.lol)
    await bench.access(bench.write, CONTROL, 0x05)
    bench.check("lol_cleared", not bench.last.lol and bench.last.lock)

    # an upset more than 1024 cycles after the last: requalify again
    await bench.run(2e-6)
    second = await upset_in_lock(bench)
    after = [sample for sample in bench.samples if sample.time > second]
    bench.check("late_upset_requalified",
                any(not sample.lock for sample in after) and after[-1].lock
                and all(sample.step == 6 for sample in after),
                f"{reference_cycles(bench, first, second)} reference cycles after the first")

    # another within 1024 cycles: back to step 3, and straight to lock with the trim kept
    trim = bench.last.pins.trim
    third = await upset_in_lock(bench)
    relocked = await bench.run_until(lambda sample: sample.lock, 50e-6)
    if relocked is not None:
        await bench.run(TRIM_SEARCH_S)
    after = [sample for sample in bench.samples if sample.time > third]
    steps = sequence(after)
    bench.check("second_event_returns", 3 in steps,
                f"steps {steps}, {reference_cycles(bench, second, third)} reference cycles apart")
    bench.check("no_band_search", 2 not in steps)
    bench.check("relock", relocked is not None,
                f"{(relocked - third) * 1e6:.2f} us after the upset" if relocked else "")
    judge_kept_trim(bench, after, trim)
    judge_step3(bench, third)


def judge_kept_trim(bench, after, trim):
    """The trim in use before a return to step 3 kept through it, and no second search."""
    codes = sorted({sample.pins.trim for sample in after})
    bench.check("trim_kept", 3 in sequence(after) and codes == [trim],
                f"trim {trim} before, {codes} after")
    searched = [sample for sample in after if sample.step == 5 or sample.pins.swap]
    bench.check("no_second_trim", not searched,
                f"step 5 or swap at {searched[0].time * 1e6:.2f} us" if searched else "")


async def reference_step(bench, frequency_hz=126.25e6):
    # lol cleared first, so that only this step can set it
    await bench.access(bench.write, CONTROL, 0x05)
    bench.check("lock", bench.last.lock and not bench.last.lol,
                f"lock {bench.last.lock}, lol {bench.last.lol}")
    trim = bench.last.pins.trim
    moved = bench.now
    bench.set_reference(frequency_hz)
    await bench.run(30e-6)
    after = [sample for sample in bench.samples if sample.time > moved]
    steps = sequence(after)
    returned = first_time(after, lambda sample: sample.step == 3)
    flagged = level_share(bench.flag_changes, moved, returned or bench.now)
    bench.check("lol", bench.last.lol)
    bench.check("returned_to_step3", 3 in steps,
                f"steps {steps}, flag high {flagged:.0%} of the time from the step to "
                + (f"the return, {(returned - moved) * 1e6:.2f} us" if returned else "the end"))
    bench.check("no_band_search", 2 not in steps)
    relocked = first_time(after, lambda sample: sample.lock, after=returned) if returned else None
    bench.check("relock", relocked is not None and bench.last.lock,
                f"{(relocked - moved) * 1e6:.2f} us after the step" if relocked else "")
    ratio = frequency_ratio(bench, 4e-6) if relocked else 0.0
    bench.check("locked_frequency", abs(ratio / 0.5 - 1) < 200e-6,
                f"div64 at {ratio:.6f} of the reference" if relocked else "no relock")
    judge_kept_trim(bench, after, trim)
    judge_step3(bench, moved)


@cocotb.test()
async def step3_flag_binds(dut):
    """The flag held set over the first FLAG_HELD reference cycles of the first step 3."""
    loop, parameters = harness.make_loop("tt", 125e6)
    forced = Forced(loop)
    bench = Bench(dut, forced, "step3_flag_binds", 125e6)

    # FLAG_HELD reference cycles are whole bench steps, so the flag the model's own step 3
    # sees drops at the bench step at which the logic's does
    def hold_flag(sample):
        if not bench.entries:
            forced.flag_until = sample.time + FLAG_HELD / 125e6 + 1e-9

    bench.on_step3 = hold_flag
    await bench.start()
    await reach_lock(bench, trim=False)
    found = judge_step3(bench)
    bench.check("model_clear_run_binds", found[:1] == [FLAG_HELD + STEP3_CLEAR],
                f"model's step 3 of {found} reference cycles")


@cocotb.test()
async def step4_flag_run(dut):
    """The flag held set over FLAG_HELD reference cycles from the first step 4 on (tt)."""
    loop, parameters = harness.make_loop("tt", 125e6)
    forced = Forced(loop)
    bench = Bench(dut, forced, "step4_flag_run", 125e6)
    await bench.start()
    entered = await bench.run_until(lambda sample: sample.step == 4, LOCK_LIMIT_S)
    if entered is not None:
        forced.flag_until = bench.now + FLAG_HELD / 125e6
    await reach_lock(bench, trim=False)
    after = [sample for sample in bench.samples if entered is not None and sample.time >= entered]
    returned = next((sample for sample in after if sample.step == 3), None)
    cycles = (reference_cycles(bench, after[0].changed, returned.changed)
              if returned is not None else None)
    bench.check("returned_to_step3", returned is not None, f"steps {sequence(after)}")
    # the flag's run, behind the bench step that sees step 4, the flag's own delay
    # to the pins and the pin register
    bench.check("flag_run_length",
                cycles is not None and STEP4_FLAGGED <= cycles <= STEP4_FLAGGED + FLAG_DELAY + 2,
                f"{cycles} reference cycles in step 4")
    bench.check("no_band_search", 2 not in sequence(after))


# sequencer state and qualifier count two logic cycles before the qualifying one: a level
# driven now passes the two flops and reaches the sequencer on that cycle
SAMPLING_STATE = 5
QUALIFY_BEFORE = 30


@cocotb.test()
async def qualifying_event(dut):
    """A latch event on exactly the cycle that qualifies lock from reset (tt), then an upset."""
    loop, parameters = harness.make_loop("tt", 125e6)
    bench = Bench(dut, loop, "qualifying_event", 125e6)
    steps = dut.dut.steps
    injected = []

    def inject(result):
        if (not injected and int(steps.state.value) == SAMPLING_STATE
                and int(steps.qualify.value) == QUALIFY_BEFORE):
            injected.append(bench.now)
            return dataclasses.replace(result, activity=True)
        return result

    bench.on_drive = inject
    await bench.start()
    await bench.run_until(lambda sample: bool(injected), LOCK_LIMIT_S)
    bench.on_drive = None
    event = injected[0] if injected else None
    await bench.run(0.5e-6)
    hits = int(dut.qualifying_events.value)
    bench.check("event_on_qualifying_cycle", event is not None and hits == 1,
                f"{hits} latch events on a qualifying cycle"
                + (f", driven at {event * 1e6:.3f} us" if event else ", none driven"))

    # the qualification waits for a fresh qualifier run
    if event is not None:
        await bench.run_until(lambda sample: sample.step == 5, 5e-6)
    after = [sample for sample in bench.samples if event is not None and sample.time > event]
    entered = next((sample for sample in after if sample.step == 5), None)
    cycles = reference_cycles(bench, event, entered.changed) if entered else 0
    bench.check("qualification_waits", entered is not None and cycles >= 64,
                f"step 5 {cycles} reference cycles after the event" if entered else "no step 5")

    # an upset in the trim, within the event window: back to step 3
    await bench.run(0.5e-6)
    upset = await upset_in_lock(bench)
    relocked = await bench.run_until(lambda sample: sample.lock, LOCK_LIMIT_S)
    after = [sample for sample in bench.samples if sample.time > upset]
    steps_after = sequence(after)
    apart = reference_cycles(bench, event, upset) if event else 0
    bench.check("second_event_returns", 3 in steps_after,
                f"steps {steps_after}, upset {apart} reference cycles after the event")
    bench.check("no_band_search", 2 not in steps_after)
    bench.check("relock", relocked is not None,
                f"{(relocked - upset) * 1e6:.2f} us after the upset" if relocked else "")


@cocotb.test()
async def calibration_fails(dut):
    loop, parameters = harness.make_loop("tt", 125e6)
    bench = Bench(dut, Forced(loop, flag=False, qed_out=True), "calibration_fails", 125e6)
    await bench.start()
    locked = await reach_lock(bench)
    await bench.run(5e-6)
    # the flag held clear: the least length alone ends step 3, in exactly half as many logic cycles
    cycles, logic = 0.0, 0
    if bench.entries:
        sample, model = bench.entries[0]
        timing = step3_timing(bench.samples, bench.samples.index(sample))
        cycles = timing.length_s / model.reference_period
        logic = cycles_between_changes(bench.div64_rises, sample.changed,
                                       sample.changed + timing.length_s)
    bench.check("step3_minimum_binds",
                abs(cycles - STEP3_LEAST) <= STEP3_TOLERANCE and 2 * logic == STEP3_LEAST,
                f"{cycles:.2f} reference cycles, {logic} logic cycles")
    last = bench.last
    bench.check("trim_at_limit", last.trim_limit)
    # first pass at 0, second at 254: 0 + 127 + 1
    bench.check("trim_mean", last.pins.trim == 128, f"trim {last.pins.trim}")
    bench.check("no_hang", locked and last.step == 6 and last.lock and not last.pins.swap,
                f"step {last.step}, lock {last.lock}")
    status = await bench.access(bench.read, STATUS)
    bench.check("status_register", status == 0x69, f"STATUS {status:#04x}")


@cocotb.test()
async def registers(dut):
    loop, parameters = harness.make_loop("tt", 125e6)
    bench = Bench(dut, loop, "registers", 125e6)
    await bench.start()
    await bench.run(1e-6)
    values = [await bench.access(bench.read, address) for address in (CONTROL, BAND, TRIM, GAIN)]
    bench.check("reset_values", values == [0x01, 8, 128, 2], f"CTRL, BAND, TRIM, GAIN {values}")

    # writes during the search reach no pin
    await bench.run_until(lambda sample: sample.step == 2, 80e-6)
    await bench.run(6e-6)
    before = bench.last.pins
    await bench.access(bench.write, BAND, 3)
    await bench.access(bench.write, TRIM, 5)
    await bench.access(bench.write, GAIN, 1)
    await bench.run(1e-6)
    now = bench.last.pins
    bench.check("writes_ignored_in_search",
                now.trim == 128 and now.gain == before.gain and now.band == before.band,
                f"band {before.band} to {now.band}, trim {now.trim}, gain {now.gain}")
    values = [await bench.access(bench.read, address) for address in (BAND, TRIM, GAIN)]
    pins = bench.last.pins
    bench.check("reads_in_use", values == [pins.band, pins.trim, pins.gain],
                f"BAND, TRIM, GAIN {values} against pins {[pins.band, pins.trim, pins.gain]}")

    # COUNT in the gain's second window: the last band window was the search's
    # last trial, the chosen band with its lowest bit set, or band 0 on its own
    await bench.run_until(lambda sample: sample.pins.hold_high, 100e-6)
    await bench.run(0.5e-6)
    chosen = bench.last.pins.band
    trial = chosen | 1 if chosen else 0
    count = await bench.access(bench.read, COUNT)
    signed = count - 256 if count > 127 else count
    exact = band_count(parameters.tuning_curves, trial, 125e6, parameters.preset_v[1]) - 256
    bench.check("count_register", abs(signed - exact) <= 1.5,
                f"COUNT {signed} after band {trial}, {exact:.2f} expected")

    # manual mode: the written codes, no search
    band = min(expected_bands(parameters.tuning_curves, 125e6, parameters.preset_v))
    gain = min(expected_gains(parameters.tuning_curves, band, 125e6, parameters.preset_v))
    # both ends of the trim's byte set
    trim = 0x95
    await bench.access(bench.write, BAND, band)
    await bench.access(bench.write, TRIM, trim)
    await bench.access(bench.write, GAIN, gain)
    manual = bench.now
    await bench.access(bench.write, CONTROL, 0x03)
    entered = await bench.run_until(lambda sample: sample.step == 3, 10e-6)
    bench.check("manual_skips_search", entered is not None,
                f"step 3 {(entered - manual) * 1e6:.2f} us after the write" if entered else "")
    locked = await bench.run_until(lambda sample: sample.lock, 30e-6)
    bench.check("manual_lock", locked is not None)
    await bench.run(TRIM_SEARCH_S)
    pins = bench.last.pins
    bench.check("manual_codes", (pins.band, pins.trim, pins.gain) == (band, trim, gain),
                f"band, trim, gain {(pins.band, pins.trim, pins.gain)}")
    after = [sample for sample in bench.samples if sample.time > manual]
    bench.check("no_trim_search", not any(sample.pins.swap for sample in after)
                and all(sample.pins.trim == trim for sample in after if sample.step >= 3))
    status = await bench.access(bench.read, STATUS)
    bench.check("status_register", status == 0x61, f"STATUS {status:#04x}")

    # stop and start again
    await bench.access(bench.write, CONTROL, 0x00)
    await bench.run(1e-6)
    last = bench.last
    bench.check("stop_goes_idle",
                last.step == 0 and not last.lock and last.pins.band == 8 and last.pins.hold_mid
                and not last.pins.fll_en and not last.pins.sample_en and last.pins.bypass,
                f"step {last.step}, band {last.pins.band}")
    bench.check("stop_sets_no_lol", not last.lol)
    await bench.access(bench.write, CONTROL, 0x01)
    await bench.run(1e-6)
    bench.check("restart", bench.last.step == 1, f"step {bench.last.step}")
