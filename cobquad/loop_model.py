"""Phase-domain model of the sampling loop: loop gain, closed loop, margin and noise transfer."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

REFERENCE_HZ = 125e6
DIVISION = 32
# The detector bench averages the pump's charge over the 125 MHz reference
# period, so detector_gain_a_per_rad is a mean current. The charge of one
# pulse is that gain times this period, whatever the reference in use.
DETECTOR_PERIOD_S = 8e-9

SOURCES = (
    "reference_time",
    "vc_current",
    "r1_voltage",
    "r3_voltage",
    "vtune_voltage",
    "oscillator_phase",
)


class ModelError(ValueError):
    """Parameters or inputs that the loop model cannot use."""


def _positive(value, name, allow_zero=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number < 0.0 or (number == 0.0 and not allow_zero):
        kind = "non-negative" if allow_zero else "positive"
        raise ModelError(f"{name} must be {kind}, got {value!r}")
    return number


def tuning_curve(parameters, band):
    """The settled tuning curve of a band as (volts, hertz) arrays."""
    curves = parameters.tuning_curves
    if band not in curves:
        raise ModelError(f"no tuning curve for band {band!r}; has {sorted(curves)}")
    try:
        points = np.asarray(curves[band], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"band {band}: tuning curve is not numeric") from None
    if points.ndim != 2 or points.shape[1] != 2 or points.shape[0] < 2:
        raise ModelError(f"band {band}: tuning curve must be two or more [vtune, Hz] pairs")
    volts, hertz = points[:, 0], points[:, 1]
    if not np.all(np.isfinite(points)):
        raise ModelError(f"band {band}: tuning curve holds NaN or infinite values")
    if np.any(np.diff(volts) <= 0.0):
        raise ModelError(f"band {band}: tuning voltages do not increase")
    if np.any(hertz <= 0.0):
        raise ModelError(f"band {band}: frequency not positive")
    return volts, hertz


def _curve_interpolator(parameters, band):
    volts, hertz = tuning_curve(parameters, band)
    return PchipInterpolator(volts, hertz, extrapolate=False), volts


def oscillator_frequency_hz(parameters, band, vtune):
    """Frequency of a band at vtune, on a monotone cubic through its curve."""
    curve, volts = _curve_interpolator(parameters, band)
    vtune = float(vtune)
    if not volts[0] <= vtune <= volts[-1]:
        raise ModelError(f"vtune {vtune} V lies outside band {band}'s curve, "
                         f"{volts[0]} to {volts[-1]} V")
    return float(curve(vtune))


def oscillator_gain_hz_per_v(parameters, band, vtune):
    """Signed local slope of a band's settled tuning curve at vtune."""
    curve, volts = _curve_interpolator(parameters, band)
    vtune = float(vtune)
    if not volts[0] <= vtune <= volts[-1]:
        raise ModelError(f"vtune {vtune} V lies outside band {band}'s curve, "
                         f"{volts[0]} to {volts[-1]} V")
    return float(curve.derivative()(vtune))


class LinearLoop:
    """The sampling loop linearised at one band, tuning voltage and gain code.

    Phases are those of the oscillator in radians: the sampler compares the
    oscillator with the reference edge directly, so no divider appears.

        G(s) = Kd Z(s) Ko / s / (1 + s tau) exp(-s T / 2)

    Kd is the pump's mean current per radian, Z the filter's transimpedance
    from vc to vtune, Ko the oscillator's gain in rad/s/V, tau the lag of the
    frequency behind vtune and T the reference period. The loop locks on the
    slope that makes the feedback negative, so only |Ko| enters.
    """

    def __init__(self, parameters, band, vtune, gain_code, reference_hz=REFERENCE_HZ,
                 division=DIVISION):
        self.parameters = parameters
        self.band = band
        self.vtune = float(vtune)
        self.gain_code = gain_code
        self.reference_hz = _positive(reference_hz, "reference_hz")
        self.division = _positive(division, "division")
        self.period = 1.0 / self.reference_hz
        self.output_hz = self.division * self.reference_hz

        if isinstance(gain_code, bool) or not isinstance(gain_code, (int, np.integer)) \
                or not 0 <= gain_code < 4:
            raise ModelError(f"gain code must be 0 to 3, got {gain_code!r}")
        gain = _positive(parameters.detector_gain_a_per_rad, "detector_gain_a_per_rad")
        scale = parameters.gain_scale(gain_code)
        self.detector_gain = gain * scale * DETECTOR_PERIOD_S / self.period

        slope = oscillator_gain_hz_per_v(parameters, band, self.vtune)
        if slope == 0.0:
            raise ModelError(f"band {band} is flat at {self.vtune} V")
        self.kvco_hz_per_v = slope
        self.oscillator_gain = 2.0 * math.pi * abs(slope)

        self.r1 = _positive(parameters.r1_ohm, "r1_ohm")
        self.c1 = _positive(parameters.c1_f, "c1_f")
        self.c2 = _positive(parameters.c2_f, "c2_f", allow_zero=True)
        self.r3 = _positive(parameters.r3_ohm, "r3_ohm", allow_zero=True)
        self.c_tune = (_positive(parameters.c3_f, "c3_f", allow_zero=True)
                       + _positive(parameters.varactor_capacitance_f, "varactor_capacitance_f",
                                   allow_zero=True))
        self.tau = _positive(parameters.tuning_time_constant_s, "tuning_time_constant_s",
                             allow_zero=True)

    # filter

    def _s(self, f):
        frequencies = np.asarray(f, dtype=float)
        if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0.0):
            raise ModelError("frequencies must be finite and positive")
        return 2j * math.pi * frequencies

    def _zero_branch(self, s):
        # R1 in series with C1
        return self.r1 + 1.0 / (s * self.c1)

    def _vc_admittance(self, s):
        # C2 beside the R1-C1 branch
        return s * self.c2 + 1.0 / self._zero_branch(s)

    def _transimpedance(self, s):
        # vtune per amp into vc, with R3 to C3 and the varactors
        y1 = self._vc_admittance(s)
        y_tune = s * self.c_tune
        return 1.0 / (y1 * (1.0 + self.r3 * y_tune) + y_tune)

    def filter_impedance(self, f):
        """Transimpedance from a current into vc to vtune, in ohms."""
        return self._transimpedance(self._s(f))

    # loop

    def _oscillator(self, s):
        # output phase per volt at the oscillator's input
        return self.oscillator_gain / s / (1.0 + s * self.tau)

    def _delay(self, s):
        return np.exp(-s * self.period / 2.0)

    def open_loop(self, f):
        """Open-loop gain G at the frequencies f (Hz), complex."""
        s = self._s(f)
        return self.detector_gain * self._transimpedance(s) * self._oscillator(s) * self._delay(s)

    def closed_loop(self, f):
        """Reference phase to output phase, G / (1 + G), unity at DC."""
        gain = self.open_loop(f)
        return gain / (1.0 + gain)

    def crossover_hz(self):
        """Frequency where |G| falls through 1."""
        grid = np.logspace(2, math.log10(self.reference_hz / 2.0), 2000)
        magnitude = np.log(np.abs(self.open_loop(grid)))
        below = np.flatnonzero(magnitude < 0.0)
        if below.size == 0 or below[0] == 0:
            raise ModelError("the loop gain does not cross unity between 100 Hz and half "
                             "the reference")
        if np.any(magnitude[below[0]:] >= 0.0):
            raise ModelError("the loop gain crosses unity more than once")
        low, high = grid[below[0] - 1], grid[below[0]]
        return brentq(lambda x: math.log(abs(self.open_loop(x))), low, high, xtol=1e-6 * low)

    def _phase_deg(self, f):
        # angle of G, continuous from -180 deg at low frequency
        grid = np.logspace(0, math.log10(f), 4000)
        angle = np.unwrap(np.angle(self.open_loop(grid)))
        angle -= 2.0 * math.pi * round((angle[0] + math.pi) / (2.0 * math.pi))
        return math.degrees(angle[-1])

    def phase_margin_deg(self):
        """180 deg plus the angle of G at the crossover."""
        return 180.0 + self._phase_deg(self.crossover_hz())

    def bandwidth_hz(self):
        """Closed-loop -3 dB frequency: where |H| last falls through 1/sqrt(2)."""
        grid = np.logspace(2, math.log10(self.reference_hz / 2.0), 4000)
        level = np.abs(self.closed_loop(grid)) ** 2 - 0.5
        above = np.flatnonzero(level > 0.0)
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ModelError("the closed loop does not fall through -3 dB below half the reference")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        return brentq(lambda x: abs(self.closed_loop(x)) ** 2 - 0.5, low, high, xtol=1e-6 * low)

    # noise

    def _to_vtune(self, source, s):
        """Source to vtune with the detector's current held at zero."""
        z = self._transimpedance(s)
        if source == "vc_current":
            return z
        if source == "r1_voltage":
            # Norton: a voltage in series with the R1-C1 branch drives vc through that branch
            return z / self._zero_branch(s)
        if source == "r3_voltage":
            return z * self._vc_admittance(s)
        if source == "vtune_voltage":
            return np.ones_like(s)
        raise ModelError(f"no filter path for source {source!r}")

    def noise_transfer(self, source, f):
        """|H(f)|^2 from a source's one-sided density to the output phase (rad^2/Hz).

        reference_time is the sampling instant's timing noise (s^2/Hz),
        vc_current a current into vc (A^2/Hz), r1_voltage and r3_voltage a
        voltage in series with R1 or R3, vtune_voltage a voltage added at
        the varactors' gates, taken as added to the tuning voltage that the
        oscillator follows (V^2/Hz), and oscillator_phase the free-running
        oscillator's phase noise (rad^2/Hz).
        """
        if source not in SOURCES:
            raise ModelError(f"unknown noise source {source!r}; sources are {', '.join(SOURCES)}")
        s = self._s(f)
        loop = self.open_loop(f)
        if source == "oscillator_phase":
            return np.abs(1.0 / (1.0 + loop)) ** 2
        if source == "reference_time":
            scale = 2.0 * math.pi * self.output_hz
            return np.abs(scale * loop / (1.0 + loop)) ** 2
        forward = self._to_vtune(source, s) * self._oscillator(s)
        return np.abs(forward / (1.0 + loop)) ** 2

    def jitter_by_source_s(self, spectra, f_low=10e3, f_high=40e6, frequencies=None):
        """RMS output jitter in seconds from each source over f_low to f_high.

        spectra maps a source to its one-sided density, either as an array
        on `frequencies` or, when `frequencies` is None, as a pair
        (frequencies, density). Each grid must increase and cover the band.
        The output phase density is integrated as a power law between grid
        points, exact for densities that fall as a power of f.
        """
        f_low = _positive(f_low, "f_low")
        f_high = _positive(f_high, "f_high")
        if f_high <= f_low:
            raise ModelError(f"empty band: {f_low} to {f_high} Hz")
        if not isinstance(spectra, dict) or not spectra:
            raise ModelError("spectra must be a non-empty dict of source to density")
        result = {}
        for source, value in spectra.items():
            if source not in SOURCES:
                raise ModelError(f"unknown noise source {source!r}; "
                                 f"sources are {', '.join(SOURCES)}")
            if frequencies is None:
                if not isinstance(value, (tuple, list)) or len(value) != 2:
                    raise ModelError(f"{source}: give (frequencies, density) or a common grid")
                grid, density = value
            else:
                grid, density = frequencies, value
            grid, density = _spectrum(source, grid, density, f_low, f_high)
            output = density * self.noise_transfer(source, grid)
            variance = _power_law_integral(grid, output)
            result[source] = math.sqrt(variance) / (2.0 * math.pi * self.output_hz)
        return result

    def integrated_jitter_s(self, spectra, f_low=10e3, f_high=40e6, frequencies=None):
        """RMS output jitter in seconds, all sources together, over f_low to f_high."""
        parts = self.jitter_by_source_s(spectra, f_low, f_high, frequencies)
        return math.sqrt(sum(value ** 2 for value in parts.values()))


def _spectrum(source, grid, density, f_low, f_high):
    """A source's grid and density cut to [f_low, f_high], ends interpolated."""
    try:
        grid = np.asarray(grid, dtype=float)
        density = np.asarray(density, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{source}: spectrum is not numeric") from None
    if grid.ndim != 1 or density.shape != grid.shape or grid.size < 2:
        raise ModelError(f"{source}: density and frequencies must be 1-D arrays of one "
                         "length, 2 or more")
    if not np.all(np.isfinite(grid)) or not np.all(np.isfinite(density)):
        raise ModelError(f"{source}: spectrum holds NaN or infinite values")
    if np.any(np.diff(grid) <= 0.0) or grid[0] <= 0.0:
        raise ModelError(f"{source}: frequencies must be positive and increasing")
    if np.any(density < 0.0):
        raise ModelError(f"{source}: negative density")
    if grid[0] > f_low * (1 + 1e-12) or grid[-1] < f_high * (1 - 1e-12):
        raise ModelError(f"{source}: grid {grid[0]:.4g} to {grid[-1]:.4g} Hz does not cover "
                         f"{f_low:.4g} to {f_high:.4g} Hz")
    inside = (grid > f_low) & (grid < f_high)
    ends = _log_interpolate(grid, density, np.array([f_low, f_high]))
    return (np.concatenate(([f_low], grid[inside], [f_high])),
            np.concatenate(([ends[0]], density[inside], [ends[1]])))


def _log_interpolate(grid, density, points):
    """Density at points, as a power law between grid points where both ends are positive."""
    linear = np.interp(points, grid, density)
    if np.all(density > 0.0):
        return np.exp(np.interp(np.log(points), np.log(grid), np.log(density)))
    return linear


def _power_law_integral(grid, density):
    """Integral of density over grid, each step a power law (trapezoid where a value is zero)."""
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], density[:-1], density[1:]):
        if s1 <= 0.0 or s2 <= 0.0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1.0) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1.0) * ((f2 / f1) ** (exponent + 1.0) - 1.0)
    return total
