"""Steps a loop model against cobquad_logic under cocotb and records what the logic does."""

import copy
import dataclasses
import heapq
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from checks import Checks, decode

STEP_S = 16e-9
REG_CLOCK_NS = 20


def make_loop(corner, reference_hz, **changes):
    """The acquisition model at one corner's recorded parameters, with any changes named."""
    from cobquad.acquisition import AcquisitionModel
    from cobquad.loop_parameters import LoopParameters

    parameters = dataclasses.replace(LoopParameters.for_corner(corner), **changes)
    return AcquisitionModel(parameters, reference_hz=reference_hz, seed=1), parameters


class Forced:
    """A loop whose flag or comparator level is held by the bench.

    flag_until holds the flag set in every step that ends before that time.
    """

    def __init__(self, loop, flag=None, qed_out=None):
        self.loop = loop
        self.flag = flag
        self.qed_out = qed_out
        self.flag_until = None

    @property
    def time(self):
        return self.loop.time

    @property
    def reference_period(self):
        return self.loop.reference_period

    def set_reference(self, frequency_hz, phase_step=0.0):
        self.loop.set_reference(frequency_hz, phase_step)

    def upset_frequency_detector(self):
        self.loop.upset_frequency_detector()

    def advance(self, pins, duration):
        result = self.loop.advance(pins, duration)
        changes = {}
        if self.flag is not None:
            changes["flag"] = self.flag
        if self.flag_until is not None and self.loop.time < self.flag_until:
            changes["flag"] = True
        if self.qed_out is not None:
            changes["qed_out"] = self.qed_out
        return dataclasses.replace(result, **changes)


class Bench:
    """One case: the logic, a loop and the checks, stepped together."""

    def __init__(self, dut, loop, case, reference_hz):
        self.dut = dut
        self.loop = loop
        self.reference_hz = reference_hz
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            raise RuntimeError("LOGIC_RESULTS is not set")
        self.checks = Checks(case, path, log=dut._log.info)
        self.samples = []
        self.ref_rises = []
        self.div64_rises = []
        self.events = []
        self.sequence = 0
        self.actions = []
        self.levels = {}
        self.origin_ps = 0
        self.toggle = 0
        self.word = None
        self.decoded = None
        self.entries = []
        self.on_step3 = None
        # on_drive(result) may replace the levels that a step drives at its end
        self.on_drive = None
        self.flag_changes = []

    def switch(self, case):
        """Reports later checks under another case, for cases that continue a run."""
        self.checks = Checks(case, self.checks.path, log=self.checks.log)

    def check(self, name, passed, detail=""):
        return self.checks.check(name, passed, detail)

    @property
    def now(self):
        return self.loop.time

    @property
    def last(self):
        return self.samples[-1]

    def simulator_ps(self, time):
        return self.origin_ps + round(time * 1e12)

    def loop_time(self, nanoseconds):
        return (nanoseconds * 1e3 - self.origin_ps) * 1e-12

    # model actions, taken between two steps
    def set_reference(self, frequency_hz, phase_step=0.0):
        def action():
            self.loop.set_reference(frequency_hz, phase_step)
            if frequency_hz is not None:
                self.reference_hz = frequency_hz
                self.dut.ref_half_ps.value = round(0.5e12 / frequency_hz)
        self.actions.append(action)

    def upset(self):
        self.actions.append(self.loop.upset_frequency_detector)

    # stepping
    def schedule(self, time, handle, value):
        self.sequence += 1
        heapq.heappush(self.events, (self.simulator_ps(time), self.sequence, handle, value))

    async def play(self, until_ps):
        while self.events and self.events[0][0] <= until_ps:
            when, _, handle, value = heapq.heappop(self.events)
            now = get_sim_time("ps")
            if when > now:
                await Timer(when - now, "ps")
            handle.value = value
        now = get_sim_time("ps")
        if until_ps > now:
            await Timer(until_ps - now, "ps")

    def drive_level(self, name, value):
        value = int(bool(value))
        if self.levels.get(name) != value:
            getattr(self.dut, name).value = value
            self.levels[name] = value
            if name == "flag":
                self.flag_changes.append((self.loop.time, bool(value)))

    async def step(self, duration=STEP_S):
        for action in self.actions:
            action()
        self.actions.clear()
        word = self.dut.observed.value.to_unsigned()
        if word != self.word:
            self.word = word
            changed = self.loop_time(float(self.dut.changed_at.value))
            self.decoded = dataclasses.replace(decode(0.0, word), changed=changed)
        sample = dataclasses.replace(self.decoded, time=self.loop.time)
        # the loop as step 3 finds it, for the model's own step 3 from the same state
        if sample.step == 3 and (not self.samples or self.samples[-1].step != 3):
            if self.on_step3:
                self.on_step3(sample)
            self.entries.append((sample, copy.deepcopy(self.loop)))
        self.samples.append(sample)
        before = self.loop.time
        result = self.loop.advance(sample.pins, duration)
        if abs(self.loop.time - before - duration) > 1e-12:
            raise RuntimeError(f"loop stepped {self.loop.time - before:.4g} s for a step of {duration:.4g} s")
        for rise in result.ref_rises:
            self.toggle ^= 1
            self.schedule(rise, self.dut.ref_toggle, self.toggle)
        for rise in result.div64_rises:
            self.schedule(rise, self.dut.div64, 1)
        for fall in result.div64_falls:
            self.schedule(fall, self.dut.div64, 0)
        self.ref_rises.extend(result.ref_rises)
        self.div64_rises.extend(result.div64_rises)
        await self.play(self.simulator_ps(self.loop.time))
        if self.on_drive:
            result = self.on_drive(result)
        self.drive_level("flag", result.flag)
        self.drive_level("activity", result.activity)
        self.drive_level("qed_out", result.qed_out)
        return self.samples[-1]

    async def run(self, duration):
        end = self.loop.time + duration
        while self.loop.time < end - 1e-12:
            await self.step()

    async def run_until(self, predicate, limit):
        """Steps until the predicate holds for the latest sample; its time, or None at the limit."""
        end = self.loop.time + limit
        while self.loop.time < end:
            sample = await self.step()
            if predicate(sample):
                return sample.time
        return None

    # reset and registers
    async def start(self, reset_s=100e-9):
        dut = self.dut
        Clock(dut.reg_clk, REG_CLOCK_NS, "ns").start()
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.ref_toggle.value = 0
        dut.ref_half_ps.value = round(0.5e12 / self.reference_hz)
        dut.div64.value = 0
        for name in ("flag", "activity", "qed_out"):
            self.levels[name] = None
            self.drive_level(name, 0)
        dut.rst_n.value = 0
        await Timer(1, "ns")
        self.origin_ps = get_sim_time("ps") - round(self.loop.time * 1e12)
        await self.run(reset_s)
        dut.rst_n.value = 1

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.reg_clk)
        dut.reg_we.value = 1
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        await RisingEdge(dut.reg_clk)
        await FallingEdge(dut.reg_clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.reg_clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.reg_clk)
        return dut.reg_rdata.value.to_unsigned()

    async def access(self, operation, *arguments, steps_s=200e-9):
        """A register access while the loop keeps running; its result."""
        task = cocotb.start_soon(operation(*arguments))
        await self.run(steps_s)
        if not task.done():
            raise RuntimeError(f"register access {operation.__name__} did not finish")
        return task.result()
