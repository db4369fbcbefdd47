"""Time-stepped model of the loop's acquisition and the sequencer's steps 3 and 4.

The filter, the varactors' lag and the oscillator's phase advance exactly
between events: pump edges, reference edges and the divider's edges, each
found on the oscillator's own phase. The loop can be stepped by the logic's
bench through cobquad.pins.Loop, or run by lock_time and relock_time.
"""

import copy
import math
import random
from dataclasses import dataclass, replace

import numpy as np
from scipy.interpolate import PchipInterpolator

from cobquad import iq_search
from cobquad.loop_model import DETECTOR_PERIOD_S, DIVISION, REFERENCE_HZ, ModelError, tuning_curve
from cobquad.loop_parameters import gain_code_at
from cobquad.pins import AnalogOutputs, LogicOutputs

TABLE_STEP_V = 1e-3
PHASE_TOLERANCE = 1e-9          # oscillator cycles, for edges found on the phase
SETTLED_V = 1e-9                # a held filter this close to its preset is at rest
# the frequency pump's knee: a sink share this far from 1 is in it, stepped this short
KNEE_SHARE = 0.01
KNEE_STEP_S = 50e-12

# sequencer, in reference cycles
STEP3_RESET = 4
STEP3_LEAST = 116
STEP3_CLEAR = 32
STEP3_TIMEOUT = 2048
STEP4_CLEAR = 64
STEP4_TIMEOUT = 1024
STEP4_FLAGGED = 16
RETURNS = 3
REQUALIFY_CLEAR = 32
SLIP_WINDOW = 1024
# settled phase
PHASE_LIMIT_RAD = 0.1
FREQUENCY_LIMIT_HZ = 0.5e6
HOLD_CYCLES = 128


class AcquisitionError(ModelError):
    """A loop that the model cannot run, or that does not lock in its run."""


class _Modes:
    """x' = A x + b u in the eigenvectors of A, for exact steps at a constant u.

    The filter is an RC network and the oscillator's lag a first-order pole,
    so every rate is real; the network's total charge gives one rate of zero.
    """

    def __init__(self, matrix, drive, output):
        values, vectors = np.linalg.eig(matrix)
        scale = float(np.max(np.abs(values)))
        if np.max(np.abs(values.imag)) > 1e-9 * scale:
            raise AcquisitionError("the filter has complex rates")
        vectors = vectors.real
        if np.linalg.cond(vectors) > 1e8:
            raise AcquisitionError("two time constants of the filter and the varactors' lag "
                                   "coincide")
        inverse = np.linalg.inv(vectors)
        self.rates = [0.0 if abs(v) < 1e-9 * scale else float(v) for v in values.real]
        self.vectors = vectors
        self.inverse = inverse
        self.drive = [float(v) for v in inverse @ drive]
        self.output = [float(v) for v in vectors[output]]

    def modal(self, x):
        return [float(v) for v in self.inverse @ np.asarray(x, dtype=float)]

    def physical(self, z):
        return [float(v) for v in self.vectors @ np.asarray(z, dtype=float)]

    def voltage(self, z):
        return sum(c * v for c, v in zip(self.output, z))

    def node(self, z, index):
        return sum(c * v for c, v in zip(self.vectors[index], z))

    def step(self, z, h, u):
        """State after h seconds at the input u, and the output's mean over them."""
        new = []
        area = 0.0
        for rate, value, drive, weight in zip(self.rates, z, self.drive, self.output):
            if rate == 0.0:
                new.append(value + drive * u * h)
                area += weight * (value * h + drive * u * h * h / 2.0)
                continue
            growth = math.expm1(rate * h)
            new.append(value + growth * value + drive * u * growth / rate)
            area += weight * (value * growth / rate + drive * u * (growth / rate - h) / rate)
        return new, (area / h if h > 0.0 else self.voltage(z))


class _Curve:
    """Frequency against the oscillator's effective tuning voltage, one band."""

    def __init__(self, parameters, band):
        volts, hertz = tuning_curve(parameters, band)
        steps = max(int(round((volts[-1] - volts[0]) / TABLE_STEP_V)), 1)
        grid = np.linspace(volts[0], volts[-1], steps + 1)
        self.low = float(volts[0])
        self.step = float(grid[1] - grid[0])
        self.table = [float(f) for f in PchipInterpolator(volts, hertz)(grid)]
        self.last = steps
        self.sign = 1.0 if hertz[-1] > hertz[0] else -1.0
        if hertz[-1] == hertz[0]:
            raise AcquisitionError(f"band {band}: tuning curve has no slope end to end")

    def frequency(self, volts):
        # the curve holds its end values beyond its range
        position = (volts - self.low) / self.step
        if position <= 0.0:
            return self.table[0]
        index = int(position)
        if index >= self.last:
            return self.table[-1]
        share = position - index
        return self.table[index] + share * (self.table[index + 1] - self.table[index])


@dataclass
class Sample:
    """The sampler's view at one reference edge."""

    time: float                 # effective sampling instant
    phase_rad: float            # sampled oscillator phase against the lock point, in [-pi, pi)
    frequency_error_hz: float   # oscillator's frequency at the instant against the target


def _phase_kinds(parameters):
    """Divider events as (name, offset in oscillator cycles from a count of 0, period in cycles).

    div32 rises at a count of 16 and div64 at 32; the PFD's samples sit at
    fixed divided phases from the div32 rise that closes (UP) or opens (DN)
    the pulse.
    """
    per_degree = DIVISION / 360.0
    kinds = [
        ("div32_rise", 16.0, DIVISION),
        ("up_sample", 16.0 - per_degree * parameters.dead_zone_up_deg, DIVISION),
        ("dn_sample", 16.0 + per_degree * parameters.dead_zone_dn_deg, DIVISION),
        ("flag_up_sample", 16.0 - per_degree * parameters.flag_up_deg, DIVISION),
        ("flag_dn_sample", 16.0 + per_degree * parameters.flag_dn_deg, DIVISION),
        ("div64_rise", 32.0, 2 * DIVISION),
        ("div64_fall", 0.0, 2 * DIVISION),
    ]
    return [(name, offset % period, period) for name, offset, period in kinds]


class AcquisitionModel:
    """The analog cell as the logic sees it, stepped one call at a time.

    The reference is a square wave whose rising edges start at reference_hz;
    seed sets the oscillator's and divider's starting phases and the side of
    an upset when none is named. The detector's gain is a mean current over
    the 125 MHz period of its bench, so one pulse carries that gain times
    8 ns of charge per radian, spread over pump_width_s.
    """

    def __init__(self, parameters, reference_hz=REFERENCE_HZ, seed=1, band=None):
        self.parameters = parameters
        self.random = random.Random(seed)
        self._check(parameters)
        self.time = 0.0
        if (not isinstance(reference_hz, (int, float)) or not math.isfinite(reference_hz)
                or reference_hz <= 0):
            raise AcquisitionError(f"reference frequency must be positive, got {reference_hz!r}")
        self.reference_period = 1.0 / float(reference_hz)
        self.next_reference = 0.5 * self.reference_period
        # the reset band unless another is named, for a set that holds only that band's curve
        self.pins = LogicOutputs() if band is None else LogicOutputs(band=band)
        self.curves = {}
        self.curve = self._curve(self.pins.band)
        self.samples = []
        self.recording_target = None

        # filter: x = [v1 on C1, vc, vtune, oscillator's effective vtune]
        self._build_networks()
        mid = parameters.preset_v[1]
        self.hold_level = mid
        self.clamp_level = None
        self.compliance = tuple(float(v) for v in parameters.pump_compliance_v)
        self._sink_curve(parameters.fll_sink_curve)
        self.sink_on = False
        self.modes = self.held
        self.z = self.modes.modal([mid] * self.size)
        self.quiet = True

        # oscillator and divider
        self.theta = self.random.random()
        self.divider_running = True
        self.origin = self.theta - self.random.random() * 2 * DIVISION
        self.kinds = _phase_kinds(parameters)
        self._schedule_divider()

        # pumps and PFD
        self.pending_samples = []
        self.pulse = None           # (start, end, current) of the sampling pump
        self.pulse_on = False
        self.up = self.dn = False
        self.up_pass = self.dn_pass = False
        self.dn_tail_end = None
        self.reset_at = None
        self.flag_up = self.flag_dn = False
        self.activity = False

    # set-up

    @staticmethod
    def _check(parameters):
        for name in ("tuning_time_constant_s", "varactor_capacitance_f", "detector_gain_a_per_rad",
                     "pump_width_s", "fll_source_a", "fll_sink_a", "passed_charge_up_c",
                     "passed_charge_dn_c", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "pfd_reset_delay_s"):
            value = getattr(parameters, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0.0:
                raise AcquisitionError(f"{name} must be positive, got {value!r}")
        if (not isinstance(parameters.preset_source_ohm, (int, float))
                or not math.isfinite(parameters.preset_source_ohm)
                or parameters.preset_source_ohm < 0.0):
            raise AcquisitionError(f"preset_source_ohm must be 0 or more, "
                                   f"got {parameters.preset_source_ohm!r}")
        for name in ("detector_offset_a", "sample_delay_s", "pump_delay_s", "c3_f", "iq_raw_deg",
                     "iq_trim_step_deg", "iq_detector_offset_deg"):
            value = getattr(parameters, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AcquisitionError(f"{name} must be a number, got {value!r}")
        for name in ("dead_zone_up_deg", "dead_zone_dn_deg", "flag_up_deg", "flag_dn_deg"):
            value = getattr(parameters, name)
            if not isinstance(value, (int, float)) or not 0.0 < value < 360.0:
                raise AcquisitionError(f"{name} must lie between 0 and 360 deg, got {value!r}")
        for code, value in parameters.measured_offsets_a.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise AcquisitionError(f"offset of gain code {code} must be a number, got {value!r}")
        if len(parameters.preset_v) != 3:
            raise AcquisitionError(f"preset_v needs three levels, got {parameters.preset_v!r}")

    def _sink_curve(self, curve):
        """The frequency pump's sink against vc, and the highest vc of its knee."""
        self.sink_volts = self.sink_shares = None
        self.knee_top = None
        if not curve:
            return
        try:
            volts = np.array([float(v) for v, _ in curve])
            shares = np.array([float(s) for _, s in curve])
        except (TypeError, ValueError):
            raise AcquisitionError(f"fll_sink_curve must hold (vc, share) pairs, got {curve!r}") from None
        if (volts.size < 2 or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(shares))
                or np.any(np.diff(volts) <= 0.0)):
            raise AcquisitionError("fll_sink_curve needs two or more finite points, "
                                   "vc rising")
        self.sink_volts, self.sink_shares = volts, shares
        bent = volts[np.abs(shares - 1.0) > KNEE_SHARE]
        self.knee_top = float(bent.max()) if bent.size else None

    def _sink_share(self, vc):
        if self.sink_volts is None:
            return 1.0
        return float(np.interp(vc, self.sink_volts, self.sink_shares))

    def _build_networks(self):
        p = self.parameters
        g1, g3 = 1.0 / p.r1_ohm, 1.0 / p.r3_ohm
        c1, c2 = p.c1_f, p.c2_f
        ct = p.c3_f + p.varactor_capacitance_f
        tau = p.tuning_time_constant_s
        self.size = 4
        free = np.array([
            [-g1 / c1, g1 / c1, 0.0, 0.0],
            [g1 / c2, -(g1 + g3) / c2, g3 / c2, 0.0],
            [0.0, g3 / ct, -g3 / ct, 0.0],
            [0.0, 0.0, 1.0 / tau, -1.0 / tau],
        ])
        drive = np.array([0.0, 1.0 / c2, 0.0, 0.0])
        self.free = _Modes(free, drive, 3)
        # a pump at its compliance holds vc: its row is still
        clamped = free.copy()
        clamped[1, :] = 0.0
        self.clamped = _Modes(clamped, np.zeros(4), 3)
        # a preset holds vc through its source resistance, whose current is the drive,
        # or at once when it has none. The pumps' current goes to the preset either way.
        self.source_siemens = 1.0 / p.preset_source_ohm if p.preset_source_ohm > 0.0 else None
        if self.source_siemens is None:
            self.held = self.clamped
        else:
            held = free.copy()
            held[1, 1] -= self.source_siemens / c2
            self.held = _Modes(held, drive, 3)

    def _curve(self, band):
        if band not in self.curves:
            self.curves[band] = _Curve(self.parameters, band)
        return self.curves[band]

    def _schedule_divider(self):
        count = self.theta - self.origin
        self.next_phase = {}
        for name, offset, period in self.kinds:
            turns = math.floor((count - offset) / period) + 1
            self.next_phase[name] = self.origin + offset + turns * period
        self.div64_high = (count % (2 * DIVISION)) >= DIVISION

    def start_at(self, vtune, divided_lag_deg=0.0, sampled_phase_rad=None, band=None):
        """Release the preset with every capacitor at vtune and place the divider.

        For a lag in [0, 360) deg the reference's edge comes first, just
        after now, and div32 rises that lag later; for a lag in (-360, 0)
        div32 rises first and the reference follows. The oscillator's phase
        at that reference edge's sampling instant is sampled_phase_rad from
        the lock point (from the seed when None). Both are placed at the
        frequency that vtune gives.
        """
        if not -360.0 < divided_lag_deg < 360.0:
            raise AcquisitionError(f"divided lag must lie in (-360, 360) deg, "
                                   f"got {divided_lag_deg!r}")
        if band is not None:
            self.pins = replace(self.pins, band=band)
            self.curve = self._curve(band)
        self.pins = replace(self.pins, hold_low=False, hold_mid=False, hold_high=False)
        self.hold_level = None
        self.modes = self.free
        self.z = self.modes.modal([float(vtune)] * self.size)
        self.quiet = False
        self.up = self.dn = self.up_pass = self.dn_pass = False
        self.pulse = None
        self.pulse_on = False
        self.pending_samples = []

        # first edge a thousandth of a period from now
        frequency = self.curve.frequency(float(vtune))
        first = self.time + 1e-3 * self.reference_period
        lag = divided_lag_deg / 360.0 * self.reference_period
        self.next_reference = first + max(-lag, 0.0)
        rise = first + max(lag, 0.0)
        sample = self.next_reference + self.parameters.sample_delay_s
        if sampled_phase_rad is None:
            sampled_phase_rad = 2 * math.pi * self.random.random()
        lock = self.lock_phase_rad()
        self.theta = (sampled_phase_rad + lock) / (2 * math.pi) - (sample - self.time) * frequency
        theta_rise = self.theta + (rise - self.time) * frequency
        self.divider_running = True
        self.origin = theta_rise - 16.0
        while self.origin > self.theta:
            self.origin -= DIVISION
        self._schedule_divider()

    # reference

    def set_reference(self, frequency_hz, phase_step=0.0):
        if frequency_hz is None:
            self.reference_period = None
            self.next_reference = None
            return
        if not math.isfinite(frequency_hz) or frequency_hz <= 0.0:
            raise AcquisitionError(f"reference frequency must be positive, got {frequency_hz!r}")
        edge = self.next_reference
        if edge is None:
            edge = self.time + 1.0 / frequency_hz
        if not math.isfinite(phase_step) or edge + phase_step < self.time:
            raise AcquisitionError("a phase step may not move the next reference edge "
                                   "into the past")
        self.reference_period = 1.0 / frequency_hz
        self.next_reference = edge + phase_step

    def upset_frequency_detector(self, side=None):
        """Flip the PFD's state now: an idle PFD gains an UP or a DN, a high one drops it."""
        if side is None:
            side = "up" if self.random.random() < 0.5 else "dn"
        if side not in ("up", "dn"):
            raise AcquisitionError(f"side must be 'up' or 'dn', got {side!r}")
        if self.up or self.dn:
            self.up = self.dn = False
            self.up_pass = self.dn_pass = False
        elif side == "up":
            self.up = True
        else:
            self.dn = True

    # one step

    def advance(self, pins, duration):
        if not isinstance(pins, LogicOutputs):
            raise AcquisitionError(f"pins must be LogicOutputs, got {type(pins).__name__}")
        if not math.isfinite(duration) or duration <= 0.0:
            raise AcquisitionError(f"duration must be positive, got {duration!r}")
        outputs = {"ref": [], "rise": [], "fall": []}
        self._apply(pins, outputs)
        self._run(self.time + duration, outputs)
        if pins.clear:
            self.activity = False
        return AnalogOutputs(
            ref_rises=tuple(outputs["ref"]),
            div64_rises=tuple(outputs["rise"]),
            div64_falls=tuple(outputs["fall"]),
            flag=self.flag_up or self.flag_dn,
            activity=self.activity,
            qed_out=self.quadrature_output(pins),
        )

    def quadrature_output(self, pins):
        """Comparator of the quadrature detector.

        Exchanging the ports and inverting one reverses the cell's reading of
        the error but not its own offset, so the comparator flips polarity
        and nulls on the other side of the true error, as the qed cell does.
        """
        p = self.parameters
        error = p.iq_raw_deg + (pins.trim - iq_search.CODE_BEFORE_TRIM) * p.iq_trim_step_deg
        if pins.swap:
            error = -error
        return error + p.iq_detector_offset_deg > 0.0

    def _apply(self, pins, outputs):
        holds = [level for level, on in zip(self.parameters.preset_v,
                                            (pins.hold_low, pins.hold_mid, pins.hold_high)) if on]
        if len(holds) > 1:
            raise AcquisitionError("more than one preset holds vc")
        if (not 0 <= pins.band < 16 or not 0 <= pins.trim <= iq_search.TOP_CODE
                or not 0 <= pins.gain < 4):
            raise AcquisitionError(f"band, trim or gain out of range: {pins}")
        if pins.band != self.pins.band:
            self.curve = self._curve(pins.band)
        level = holds[0] if holds else None
        if level != self.hold_level:
            self.clamp_level = None
            self._network(level)
            self.hold_level = level
            self.quiet = False
        if pins.div_reset and self.divider_running:
            self.divider_running = False
            if self.div64_high:
                outputs["fall"].append(self.time)
            self.div64_high = False
            self.up = self.dn = self.up_pass = self.dn_pass = False
        elif not pins.div_reset and not self.divider_running:
            self.divider_running = True
            self.origin = self.theta
            self._schedule_divider()
        if pins.clear:
            self.activity = False
        self.pins = pins

    # event loop

    def _network(self, level):
        """Hold vc with a preset at level, or free it when level is None, keeping every
        capacitor's voltage."""
        x = self.modes.physical(self.z)
        if level is not None and self.source_siemens is None:
            x[1] = level
        self.modes = self.held if level is not None else self.free
        self.z = self.modes.modal(x)

    def _clamp(self, limit):
        """Hold vc at a pump's compliance limit."""
        x = self.modes.physical(self.z)
        x[1] = limit
        self.modes = self.clamped
        self.z = self.modes.modal(x)

    def _drive(self):
        """Current into vc now; a pump at the end of its compliance delivers none."""
        if self.hold_level is not None:
            self.sink_on = False
            return 0.0 if self.source_siemens is None else self.source_siemens * self.hold_level
        current = self._current()
        if self.clamp_level is not None:
            if (current < 0.0) == (self.clamp_level == self.compliance[0]) and current != 0.0:
                return 0.0
            self.clamp_level = None
            self._network(None)
        return current

    def _current(self):
        """Net pump current into vc, ignoring holds and compliance."""
        p = self.parameters
        current = 0.0
        self.sink_on = False
        if self.pulse_on:
            current += self.pulse[2]
        if self.pins.fll_en:
            # more phase error on the UP side asks for a higher frequency; the
            # sink follows its curve against vc
            sink = -p.fll_sink_a * self._sink_share(self.modes.node(self.z, 1))
            up, dn = (p.fll_source_a, sink) if self.curve.sign > 0 else (sink, p.fll_source_a)
            up_sinks = self.curve.sign < 0
            if self.pins.bypass:
                if self.up and not self.dn:
                    current += up
                    self.sink_on = up_sinks
                elif self.dn and not self.up:
                    current += dn
                    self.sink_on = not up_sinks
            else:
                if self.up_pass:
                    # UP passes from its sample to its end: a near-constant share of a period
                    share = p.dead_zone_up_deg / 360.0 * DETECTOR_PERIOD_S
                    full = p.fll_sink_a if up_sinks else p.fll_source_a
                    current += p.passed_charge_up_c / share * up / full
                    self.sink_on = self.sink_on or up_sinks
                if self.dn_pass or self.dn_tail_end is not None:
                    current += dn
                    self.sink_on = self.sink_on or not up_sinks
        return current

    def _next_timed(self, t_end):
        best, kind = t_end, "end"
        if self.sink_on and self.knee_top is not None and self.hold_level is None:
            # step the sink's knee in short steps, its current read again at each
            if self.modes.node(self.z, 1) < self.knee_top and self.time + KNEE_STEP_S < best:
                best, kind = self.time + KNEE_STEP_S, "knee"
        for name, value in (("reference", self.next_reference), ("reset", self.reset_at),
                            ("dn_tail", self.dn_tail_end)):
            if value is not None and value < best:
                best, kind = value, name
        if self.pending_samples and self.pending_samples[0] < best:
            best, kind = self.pending_samples[0], "sample"
        if self.pulse is not None:
            edge = self.pulse[1] if self.pulse_on else self.pulse[0]
            if edge < best:
                best, kind = edge, "pulse"
        return best, kind

    def _next_phase(self):
        if not self.divider_running:
            return None, None
        name = min(self.next_phase, key=self.next_phase.get)
        return name, self.next_phase[name]

    def _propagate(self, h, u):
        if self.quiet:
            return self.z, self.theta + h * self.curve.frequency(self.modes.voltage(self.z))
        z, mean = self.modes.step(self.z, h, u)
        return z, self.theta + h * self.curve.frequency(mean)

    def _solve(self, target, u, h_max):
        """Time from now until the oscillator's phase reaches target."""
        frequency = self.curve.frequency(self.modes.voltage(self.z))
        h = min(max((target - self.theta) / frequency, 0.0), h_max)
        for _ in range(30):
            z, theta = self._propagate(h, u)
            error = theta - target
            if abs(error) < PHASE_TOLERANCE:
                return h
            slope = self.curve.frequency(self.modes.voltage(z))
            h = min(max(h - error / slope, 0.0), h_max)
        raise AcquisitionError(f"no time found for oscillator phase {target:.6f} "
                               f"at {self.time:.6g} s")

    def _run(self, t_end, outputs):
        while True:
            u = self._drive()
            t_next, timed = self._next_timed(t_end)
            kind, target = self._next_phase()
            h = max(t_next - self.time, 0.0)
            z, theta = self._propagate(h, u)
            phase_first = kind is not None and theta >= target
            if phase_first:
                h = self._solve(target, u, h)
                z, _ = self._propagate(h, u)
                theta = target
            limit = self._beyond_compliance(z, u)
            if limit is not None:
                h = self._solve_compliance(limit, u, h)
                self.z, self.theta = self._propagate(h, u)
                self.time += h
                self.clamp_level = limit
                self._clamp(limit)
                continue
            self.z, self.theta = z, theta
            self.time = self.time + h if phase_first else t_next
            self._check_quiet()
            if phase_first:
                self._fire_phase(kind, outputs)
            elif timed == "end":
                return
            else:
                self._fire_timed(timed, outputs)

    def _beyond_compliance(self, z, u):
        if u == 0.0:
            return None
        vc = self.modes.node(z, 1)
        low, high = self.compliance
        if u < 0.0 and vc < low:
            return low
        if u > 0.0 and vc > high:
            return high
        return None

    def _solve_compliance(self, limit, u, h_max):
        """Time from now until vc reaches a compliance limit, by bisection."""
        low, high = 0.0, h_max
        outward = 1.0 if u > 0.0 else -1.0
        for _ in range(60):
            middle = 0.5 * (low + high)
            z, _ = self.modes.step(self.z, middle, u)
            if outward * (self.modes.node(z, 1) - limit) > 0.0:
                high = middle
            else:
                low = middle
        return low

    def _check_quiet(self):
        if self.hold_level is None or self.quiet:
            return
        x = self.modes.physical(self.z)
        if max(abs(v - self.hold_level) for v in x) < SETTLED_V:
            self.z = self.modes.modal([self.hold_level] * self.size)
            self.quiet = True

    def _fire_timed(self, kind, outputs):
        p = self.parameters
        if kind == "reference":
            outputs["ref"].append(self.time)
            self.pending_samples.append(self.time + p.sample_delay_s)
            self.next_reference += self.reference_period
            self._reference_edge()
        elif kind == "sample":
            self.pending_samples.pop(0)
            self._sample()
        elif kind == "pulse":
            if self.pulse_on:
                self.pulse = None
                self.pulse_on = False
            else:
                self.pulse_on = True
        elif kind == "reset":
            self.reset_at = None
            self.up = self.dn = self.up_pass = self.dn_pass = False
        elif kind == "dn_tail":
            self.dn_tail_end = None
        elif kind == "knee":
            pass

    def _fire_phase(self, kind, outputs):
        period = DIVISION if kind not in ("div64_rise", "div64_fall") else 2 * DIVISION
        self.next_phase[kind] += period
        if kind == "div32_rise":
            self._divider_edge()
        elif kind == "div64_rise":
            outputs["rise"].append(self.time)
            self.div64_high = True
        elif kind == "div64_fall":
            outputs["fall"].append(self.time)
            self.div64_high = False
        elif kind == "up_sample":
            if self.up and not self.dn and not self.up_pass:
                self.up_pass = True
                self._passed()
        elif kind == "dn_sample":
            if self.dn and not self.up and not self.dn_pass:
                self.dn_pass = True
                self._passed()
        elif kind == "flag_up_sample":
            self.flag_up = self.up and not self.dn
        elif kind == "flag_dn_sample":
            self.flag_dn = self.dn and not self.up

    # PFD

    def _reference_edge(self):
        if self.dn:
            self.dn = False
            if self.dn_pass:
                # DN passes its excess, and the charge of a pass just past the threshold beside it
                self.dn_pass = False
                if self.reset_at is None:
                    tail = self.parameters.passed_charge_dn_c / self._dn_amps()
                    self.dn_tail_end = self.time + tail
        else:
            self.up = True

    def _divider_edge(self):
        if self.up:
            self.up = False
            self.up_pass = False
        else:
            self.dn = True

    def _dn_amps(self):
        p = self.parameters
        return p.fll_sink_a if self.curve.sign > 0 else p.fll_source_a

    def _passed(self):
        if self.pins.guard and self.reset_at is None:
            # a guarded pass resets the PFD after its reset delay
            self.reset_at = self.time + self.parameters.pfd_reset_delay_s
            if not self.pins.clear:
                self.activity = True

    # sampler

    def lock_phase_rad(self):
        """Sampled phase where the pump's mean current is zero, on the restoring slope."""
        p = self.parameters
        peak = p.detector_gain_a_per_rad * p.gain_scale(self.pins.gain)
        ratio = self.curve.sign * p.offset_a(self.pins.gain) / peak
        if abs(ratio) >= 1.0:
            raise AcquisitionError("the detector's offset exceeds its peak current: no lock point")
        return math.asin(ratio)

    def _sample(self):
        p = self.parameters
        phase = 2 * math.pi * (self.theta % 1.0)
        if self.recording_target is not None:
            error = (phase - self.lock_phase_rad() + math.pi) % (2 * math.pi) - math.pi
            frequency = self.curve.frequency(self.modes.voltage(self.z))
            self.samples.append(Sample(self.time, error, frequency - self.recording_target))
        if not self.pins.sample_en or self.hold_level is not None:
            return
        peak = p.detector_gain_a_per_rad * p.gain_scale(self.pins.gain)
        # the oscillator's gain sets the sign of the restoring current
        mean = -self.curve.sign * peak * math.sin(phase) + p.offset_a(self.pins.gain)
        start = self.time + p.pump_delay_s
        self.pulse = (start, start + p.pump_width_s, mean * DETECTOR_PERIOD_S / p.pump_width_s)
        self.pulse_on = False

    # state for benches and tests

    def record(self, target_hz):
        """Keep a Sample at every reference edge from now on, frequency against target_hz."""
        self.recording_target = float(target_hz)

    def tuning_voltages(self):
        """[v1, vc, vtune, effective vtune] now."""
        return self.modes.physical(self.z)

    def frequency_hz(self):
        return self.curve.frequency(self.modes.voltage(self.z))


# sequencer steps 3 and 4

@dataclass(frozen=True)
class LockTime:
    settled_s: float            # to a phase within 0.1 rad and a frequency within 0.5 MHz, held
    flag_s: float               # to the lock flag


def searched_band(parameters, reference_hz=REFERENCE_HZ):
    """Band that the binary search at the middle preset leaves.

    That is the highest code whose frequency there is still above the target.
    """
    target = DIVISION * reference_hz
    code = 0
    for bit in (8, 4, 2, 1):
        if _Curve(parameters, code | bit).frequency(parameters.preset_v[1]) > target:
            code |= bit
    return code


def chosen_gain_code(parameters, band, reference_hz=REFERENCE_HZ):
    """Gain code from the band's counts at the mid and high presets, as the logic
    chooses it."""
    curve = _Curve(parameters, band)
    _, mid, high = parameters.preset_v
    return gain_code_at(curve.frequency(mid), curve.frequency(high), reference_hz)


def voltage_for(parameters, band, frequency_hz):
    """Tuning voltage where a band runs at frequency_hz, inside the usable window."""
    curve = _Curve(parameters, band)
    low, high = parameters.window_v
    grid = np.arange(low, high + TABLE_STEP_V / 2, TABLE_STEP_V)
    values = np.array([curve.frequency(v) for v in grid]) - frequency_hz
    crossing = np.flatnonzero((values[:-1] > 0.0) != (values[1:] > 0.0))
    if crossing.size != 1:
        raise AcquisitionError(f"band {band} reaches {frequency_hz / 1e9:.4f} GHz "
                               f"{crossing.size} times inside {low} to {high} V, needs once")
    k = int(crossing[0])
    return float(grid[k] - values[k] * (grid[k + 1] - grid[k]) / (values[k + 1] - values[k]))


def sequencer_pins(band, gain, step):
    """The logic's levels in step 3 (plain PFD loop) or from step 4 on.

    From step 4 the dead zone, the guard and the sampling pump are on.
    """
    if step == 3:
        return LogicOutputs(band=band, gain=gain, hold_mid=False, fll_en=True, sample_en=False,
                            bypass=True, guard=False)
    return LogicOutputs(band=band, gain=gain, hold_mid=False, fll_en=True, sample_en=True,
                        bypass=False, guard=True)


def _inside(sample):
    return (abs(sample.phase_rad) <= PHASE_LIMIT_RAD
            and abs(sample.frequency_error_hz) <= FREQUENCY_LIMIT_HZ)


class _Settling:
    """The first sample of the run of samples inside the limits that lasts to now."""

    def __init__(self, samples, start):
        self.samples = samples
        self.checked = start
        self.start = None

    def held(self, count):
        """The run's first sample once the run holds `count` samples, else None."""
        while self.checked < len(self.samples):
            if not _inside(self.samples[self.checked]):
                self.start = None
            elif self.start is None:
                self.start = self.checked
            self.checked += 1
        if self.start is not None and self.checked - self.start >= count:
            return self.samples[self.start]
        return None


class _Sequencer:
    """Steps 3 and 4 in reference cycles, and requalification after a latch event."""

    def __init__(self, model, band, gain):
        self.model = model
        self.band = band
        self.gain = gain
        self.period = model.reference_period

    def cycle(self, pins):
        return self.model.advance(pins, self.period)

    def frequency_loop(self):
        """Step 3: at least STEP3_LEAST cycles, ending once the flag has been clear for the last
        STEP3_CLEAR.

        Its first STEP3_RESET cycles keep the dead zone, the guard and the latch clear on,
        so a PFD state beyond 180 deg left by the band search is reset before the plain loop.
        """
        pins = sequencer_pins(self.band, self.gain, 3)
        opening = replace(pins, bypass=False, guard=True, clear=True)
        clear = 0
        for cycle in range(1, STEP3_TIMEOUT + 1):
            out = self.cycle(opening if cycle <= STEP3_RESET else pins)
            clear = clear + 1 if not out.flag else 0
            if cycle >= STEP3_LEAST and clear >= STEP3_CLEAR:
                return True
        return False

    def sampling_loop(self):
        """Step 4: lock after STEP4_CLEAR cycles with the flag and latch clear; None on its timeout
        or after STEP4_FLAGGED cycles in a row with the flag set.

        A latch event clears the latch and starts the count again.
        """
        pins = sequencer_pins(self.band, self.gain, 4)
        clearing = replace(pins, clear=True)
        clear = 0
        flagged = 0
        latched = False
        for _ in range(STEP4_TIMEOUT):
            out = self.cycle(clearing if latched else pins)
            latched = out.activity
            # a slipping divided phase: lock, which needs the flag clear, cannot come
            flagged = flagged + 1 if out.flag else 0
            if flagged >= STEP4_FLAGGED:
                return None
            clear = clear + 1 if not (out.flag or out.activity) else 0
            if clear >= STEP4_CLEAR:
                return self.model.time
        return None

    def acquire(self):
        """Steps 3 and 4, back to step 3 on a timeout; the time of the lock flag."""
        for _ in range(RETURNS + 1):
            if self.frequency_loop():
                flag = self.sampling_loop()
                if flag is not None:
                    return flag
        raise AcquisitionError(f"no lock after {RETURNS} returns to step 3, "
                               f"{self.model.time * 1e6:.2f} us")

    def hold(self, start_index, timeout):
        """Run in lock until the phase has held for HOLD_CYCLES samples.

        A latch event drops lock, clears the latch and requalifies over
        REQUALIFY_CLEAR clear cycles; a second one within SLIP_WINDOW cycles
        of the first returns to step 3. Returns the time of the settled
        sample and the time lock last came back, None when it never dropped.
        """
        pins = sequencer_pins(self.band, self.gain, 4)
        clearing = replace(pins, clear=True)
        latched = False
        requalified = None
        clear = 0
        dropped = False
        since_event = None
        settling = _Settling(self.model.samples, start_index)
        for _ in range(timeout):
            held = settling.held(HOLD_CYCLES)
            if held is not None and (not dropped or requalified is not None):
                return held.time, requalified
            out = self.cycle(clearing if latched else pins)
            latched = out.activity
            if since_event is not None:
                since_event += 1
            if out.activity:
                if since_event is not None and since_event <= SLIP_WINDOW:
                    requalified = self.acquire()
                    since_event = None
                    latched = False
                    clear = 0
                    continue
                dropped = True
                requalified = None
                since_event = 0
            clear = clear + 1 if not (out.flag or out.activity) else 0
            if dropped and requalified is None and clear >= REQUALIFY_CLEAR:
                requalified = self.model.time
        raise AcquisitionError(f"phase not settled and held within {timeout} reference cycles")


def lock_time(parameters, frequency_error=0.02, start_phase=0.0, reference_hz=REFERENCE_HZ,
              band=None, gain_code=None, timeout_cycles=8192, seed=1):
    """Lock time from a searched band with a frequency error, through steps 3 and 4.

    The band is the search's (or `band`), and the loop starts released with
    every capacitor where that band runs frequency_error away from 32 times
    the reference, as if the curve had moved since the search. div32 rises
    start_phase degrees after the first reference edge. Time counts from the
    release. Returns the time to a settled phase and the time to the lock
    flag; raises AcquisitionError when either is not reached.
    """
    target = DIVISION * reference_hz
    band = searched_band(parameters, reference_hz) if band is None else band
    gain = chosen_gain_code(parameters, band, reference_hz) if gain_code is None else gain_code
    voltage_for(parameters, band, target)
    start = voltage_for(parameters, band, target * (1.0 + frequency_error))

    model = AcquisitionModel(parameters, reference_hz, seed)
    model.pins = replace(model.pins, gain=gain)
    model.start_at(start, divided_lag_deg=start_phase, band=band)
    model.record(target)
    sequencer = _Sequencer(model, band, gain)

    flag = sequencer.acquire()
    settled, requalified = sequencer.hold(0, timeout_cycles)
    return LockTime(settled_s=settled, flag_s=flag if requalified is None else requalified)


def locked_model(parameters, reference_hz=REFERENCE_HZ, band=None, gain_code=None, seed=1,
                 timeout_cycles=8192):
    """A model run through steps 3 and 4 from the lock point until settled and held.

    Returns the model and its sequencer.
    """
    target = DIVISION * reference_hz
    band = searched_band(parameters, reference_hz) if band is None else band
    gain = chosen_gain_code(parameters, band, reference_hz) if gain_code is None else gain_code
    model = AcquisitionModel(parameters, reference_hz, seed)
    model.pins = replace(model.pins, gain=gain)
    model.start_at(voltage_for(parameters, band, target), band=band)
    model.record(target)
    sequencer = _Sequencer(model, band, gain)
    sequencer.acquire()
    sequencer.hold(0, timeout_cycles)
    return model, sequencer


def relock_time(parameters, upset_phase=0.0, side="up", reference_hz=REFERENCE_HZ, band=None,
                gain_code=None, timeout_cycles=8192, seed=1, locked=None):
    """Time back to a settled phase and to the lock flag after an upset of the PFD in lock.

    The upset comes upset_phase (a share of the reference period) after a
    reference edge of a loop settled and held; at 0 it comes just before
    the edge fires. The sequencer then clears
    the activity latch and requalifies over 32 clear cycles. A settled
    phase that the upset never leaves counts from the first sample after
    it, and a lock flag that never drops counts as zero. `locked` reuses a
    (model, sequencer) pair from locked_model.
    """
    if not 0.0 <= upset_phase < 1.0:
        raise AcquisitionError(f"upset_phase must lie in [0, 1), got {upset_phase!r}")
    if locked is None:
        locked = locked_model(parameters, reference_hz, band, gain_code, seed, timeout_cycles)
    model, sequencer = copy.deepcopy(locked)
    pins = sequencer_pins(sequencer.band, sequencer.gain, 4)

    # to the chosen point of the next reference period
    edge = model.next_reference
    model.advance(pins, edge - model.time + upset_phase * model.reference_period)
    upset = model.time
    first = len(model.samples)
    model.upset_frequency_detector(side)

    settled, requalified = sequencer.hold(first, timeout_cycles)
    flag = 0.0 if requalified is None else requalified - upset
    return LockTime(settled_s=max(settled - upset, 0.0), flag_s=flag)


@dataclass(frozen=True)
class WorstCase:
    settled_s: float
    flag_s: float
    settled_case: tuple         # the case that gave the worst settled time
    flag_case: tuple


def worst_case(results):
    """Worst settled and flag times over {case: LockTime}."""
    if not results:
        raise AcquisitionError("no cases")
    settled = max(results, key=lambda case: results[case].settled_s)
    flag = max(results, key=lambda case: results[case].flag_s)
    return WorstCase(results[settled].settled_s, results[flag].flag_s, settled, flag)


def worst_lock_time(parameters, errors=(0.02, -0.02), phases=8, **options):
    """Worst lock time over the frequency errors and `phases` start phases evenly spread."""
    results = {}
    for error in errors:
        for k in range(phases):
            phase = 360.0 * k / phases
            try:
                results[(error, phase)] = lock_time(parameters, error, phase, **options)
            except AcquisitionError as failure:
                raise AcquisitionError(f"from {error:+.1%} at {phase:.0f} deg: {failure}") from None
    return worst_case(results), results


def worst_relock_time(parameters, phases=8, sides=("up", "dn"), **options):
    """Worst relock time over both upset sides and `phases` upset points in a reference period."""
    locked = locked_model(parameters, **options)
    results = {}
    for side in sides:
        for k in range(phases):
            try:
                results[(side, k / phases)] = relock_time(parameters, k / phases, side,
                                                          locked=locked, **options)
            except AcquisitionError as failure:
                raise AcquisitionError(f"{side} upset at {k / phases:.3f} of a period: "
                                       f"{failure}") from None
    return worst_case(results), results
