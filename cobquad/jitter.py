"""Random jitter estimate from impulse sensitivity, device noise densities and their integral.

Densities are one-sided: A^2/Hz, V^2/Hz, s^2/Hz or rad^2/Hz. Every function
raises JitterError (a WaveformError) on input it cannot use.
"""

import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize

from cobquad.waveform import EDGES, WaveformError, crossings, require_increasing, require_number

TWO_PI = 2.0 * math.pi


class JitterError(WaveformError):
    """A jitter figure that cannot be made from its inputs."""


def _finite(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise JitterError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise JitterError(f"{name} must be a 1-D array of at least {minimum} values")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{name} holds NaN or infinite values")
    return array


def _positive(value, name):
    number = require_number(value, name)
    if number <= 0.0:
        raise JitterError(f"{name} must be positive, got {value!r}")
    return number


# averages over one cycle of a periodic piecewise-linear function

def _cycle(phases, values, name):
    """Phases sorted in [0, 2 pi) with their values; two phases alike raise."""
    phases = _finite(phases, f"{name} phases", minimum=2)
    values = _finite(values, f"{name} values", minimum=2)
    if phases.shape != values.shape:
        raise JitterError(f"{name}: {phases.size} phases and {values.size} values")
    wrapped = np.mod(phases, TWO_PI)
    order = np.argsort(wrapped)
    wrapped, values = wrapped[order], values[order]
    steps = np.diff(np.append(wrapped, wrapped[0] + TWO_PI))
    if np.any(steps < 1e-9):
        raise JitterError(f"{name}: two points share one phase")
    return wrapped, values, steps


def cycle_mean(phases, values):
    """Mean over one cycle of the periodic line through (phase, value) points."""
    _, values, steps = _cycle(phases, values, "cycle_mean")
    following = np.roll(values, -1)
    return float(np.sum(steps * (values + following) / 2.0) / TWO_PI)


def cycle_mean_square(phases, values):
    """Mean over one cycle of the square of the periodic line through the points."""
    _, values, steps = _cycle(phases, values, "cycle_mean_square")
    following = np.roll(values, -1)
    return float(np.sum(steps * (values ** 2 + values * following + following ** 2) / 3.0)
                 / TWO_PI)


def cycle_mean_magnitude(phases, values):
    """Mean over one cycle of the magnitude of the periodic line through the points."""
    _, values, steps = _cycle(phases, values, "cycle_mean_magnitude")
    following = np.roll(values, -1)
    total = 0.0
    for step, a, b in zip(steps, values, following):
        if a * b >= 0.0:
            total += step * (abs(a) + abs(b)) / 2.0
        else:
            # the segment crosses zero: two triangles
            total += step * (a * a + b * b) / (2.0 * (abs(a) + abs(b)))
    return total / TWO_PI


# impulse sensitivity

@dataclass(frozen=True)
class ImpulseSensitivity:
    """Impulse sensitivity function Gamma against the oscillator's phase.

    Phase 0 is the rising zero crossing of the tank's differential voltage.
    A kick of charge q at phase x moves the oscillator's phase, for good, by
    Gamma(x) q / charge_max radians (a positive shift is an advance).
    Between the kicks Gamma is taken as a straight line.
    """

    phases: np.ndarray
    values: np.ndarray
    charge_max: float

    def at(self, phases):
        """Gamma at the given phases (radians, any turn)."""
        points = np.mod(_finite(np.atleast_1d(phases), "phases"), TWO_PI)
        grid = np.concatenate((self.phases[-1:] - TWO_PI, self.phases, self.phases[:1] + TWO_PI))
        values = np.concatenate((self.values[-1:], self.values, self.values[:1]))
        return np.interp(points, grid, values)

    @property
    def dc(self):
        return cycle_mean(self.phases, self.values)

    @property
    def rms(self):
        return math.sqrt(cycle_mean_square(self.phases, self.values))


def impulse_sensitivity(kick_times, phase_shifts, rise_times, charge, charge_max):
    """ISF from kicks of one charge and the phase shift that each left.

    rise_times are the rising zero crossings of the unkicked oscillator; each
    kick's phase is its place between the crossings around it. At least 8
    kicks are needed, spread so that no gap between their phases exceeds a
    quarter cycle.
    """
    kicks = _finite(kick_times, "kick_times", minimum=8)
    shifts = _finite(phase_shifts, "phase_shifts", minimum=8)
    if shifts.shape != kicks.shape:
        raise JitterError(f"{kicks.size} kicks and {shifts.size} phase shifts")
    rises = require_increasing(rise_times, "rise_times")
    charge = require_number(charge, "charge")
    if charge == 0.0:
        raise JitterError("kick charge is zero")
    charge_max = _positive(charge_max, "charge_max")

    after = np.searchsorted(rises, kicks, side="right")
    if np.any(after < 1) or np.any(after >= rises.size):
        raise JitterError("a kick lies outside the oscillator's crossings")
    start, stop = rises[after - 1], rises[after]
    phases = TWO_PI * (kicks - start) / (stop - start)
    phases, values, steps = _cycle(phases, shifts * charge_max / charge, "kicks")
    if steps.max() > math.pi / 2.0:
        raise JitterError(f"the kicks leave a gap of {math.degrees(steps.max()):.0f} deg of phase")
    return ImpulseSensitivity(phases, values, charge_max)


def zero_crossings(time, signal, after=0.0):
    """Rising and falling zero crossings of a signal later than `after`, in time order."""
    found = np.sort(np.concatenate([crossings(time, signal, 0.0, edge) for edge in EDGES]))
    return found[found > after]


def kick_phase_shifts(kick_times, kicked_rises, reference_rises, skip, modes=2,
                      time_constants=None, crossings_a_cycle=1):
    """Lasting phase shift of each kick, from a kicked and an unkicked copy.

    The time error of the kicked copy's crossings against the reference
    copy's is modelled as an offset plus, from each kick on, a
    step s and decays a_m exp(-(t - kick) / tau_m), one for each of `modes`
    time constants shared by all kicks: the amplitudes that a kick disturbs
    relax and drag the phase while they do. Crossings from a tenth of `skip`
    before a kick to `skip` after it are left out, and the rest are fitted
    together, so a kick's decay seen under the next kicks still counts.
    The time constants are fitted unless given. The shift of kick k is -2 pi s_k / T, positive when the
    kick advances the oscillator, T being the period around the kick.
    With crossings_a_cycle 2 the crossings are the rising and the falling
    ones together, which doubles the points between kicks.
    Returns (shifts in rad, time constants in s).
    """
    kicks = require_increasing(kick_times, "kick_times", minimum=1)
    kicked = require_increasing(kicked_rises, "kicked_rises")
    reference = require_increasing(reference_rises, "reference_rises", minimum=4)
    skip = _positive(skip, "skip")
    if time_constants is not None:
        taus = _finite(time_constants, "time_constants")
        if np.any(taus <= 0.0):
            raise JitterError("time constants must be positive")
        modes = taus.size
    if not isinstance(modes, int) or not 1 <= modes <= 3:
        raise JitterError(f"modes must be 1, 2 or 3, got {modes!r}")
    if crossings_a_cycle not in (1, 2):
        raise JitterError(f"crossings_a_cycle must be 1 or 2, got {crossings_a_cycle!r}")

    # time error, crossing by crossing
    period = crossings_a_cycle * float(np.median(np.diff(reference)))
    nearest = np.clip(np.searchsorted(kicked, reference), 1, kicked.size - 1)
    left, right = kicked[nearest - 1], kicked[nearest]
    paired = np.where(np.abs(left - reference) <= np.abs(right - reference), left, right)
    error = paired - reference
    if np.any(np.abs(error) > period / 4.0):
        raise JitterError("the kicked copy moved by more than a quarter period: kicks too large")

    # crossings in use: some before the first kick, none during a kick or
    # just after it (a crossing a few ps before a kick's centre already moves)
    since = reference[:, None] - kicks[None, :]
    settling = np.any((since > -skip / 10.0) & (since <= skip), axis=1)
    used = ~settling & (reference > kicks[0] - 8.0 * period)
    if np.count_nonzero(used & (reference < kicks[0])) < 2:
        raise JitterError("fewer than 2 crossings before the first kick")
    bounds = np.append(kicks, np.inf)
    for k in range(kicks.size):
        inside = used & (reference > kicks[k] + skip) & (reference < bounds[k + 1])
        if np.count_nonzero(inside) < modes + 1:
            raise JitterError(f"kick {k} at {kicks[k]:.4g} s has fewer than {modes + 1} "
                              "settled crossings before the next")
    values = error[used]
    since = since[used]
    started = since > 0.0
    elapsed = np.where(started, since, 0.0)
    base = [np.ones((values.size, 1)), started.astype(float)]

    def solve(constants):
        columns = base + [np.where(started, np.exp(-elapsed / tau), 0.0) for tau in constants]
        matrix = np.column_stack(columns)
        coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
        return coefficients, float(np.sum((matrix @ coefficients - values) ** 2))

    if time_constants is None:
        # coarse grid of ordered constants, then a simplex from the best. The
        # constants are kept apart by a factor of 2 and inside the grid's span:
        # two alike, or one far longer than the kicks' spacing, leave the steps
        # free to trade against the decays.
        shortest, longest = skip / 10.0, 10.0 * skip
        grid = np.geomspace(shortest, longest, 25)

        def objective(x):
            constants = np.sort(np.exp(np.atleast_1d(x)))
            if (constants[0] < shortest or constants[-1] > longest
                    or np.any(constants[1:] < 2.0 * constants[:-1])):
                return math.inf
            return solve(constants)[1]

        best = None
        for chosen in itertools.combinations(np.log(grid), modes):
            residual = objective(np.array(chosen))
            if best is None or residual < best[0]:
                best = (residual, chosen)

        found = minimize(objective, np.array(best[1]), method="Nelder-Mead",
                         options={"xatol": 1e-3, "fatol": 1e-6 * best[0], "maxiter": 500})
        taus = np.sort(np.exp(found.x))
    coefficients, _ = solve(taus)
    steps = coefficients[1:1 + kicks.size]
    before = np.clip(np.searchsorted(reference, kicks) - 1, 0, reference.size - 1 - crossings_a_cycle)
    local = reference[before + crossings_a_cycle] - reference[before]
    return -TWO_PI * steps / local, taus


# oscillator phase noise, linear time-variant

def oscillator_phase_noise(frequencies, isf, white_density, flicker_density=None, phases=None,
                           flicker_signs=None):
    """Free-running phase noise S_phi(f), rad^2/Hz, of current noise into the kicked node.

        S_phi(f) = (Gamma_rms^2 S_white + Gamma_dc^2 S_flicker(f)) / (q_max^2 (2 pi f)^2)

    white_density is A^2/Hz, and flicker_density the 1/f part on `frequencies`.
    With `phases`, the noise is cyclostationary: white_density holds the
    density at each of those phases of the cycle, and flicker_density one
    row of densities on `frequencies` for each phase. Gamma then becomes
    Gamma(x) alpha(x), alpha being the square root of the density. A density
    carries no sign: flicker_signs gives the sign of alpha at each phase
    (the sign of the source's transfer to the kicked node), and without it
    mean |Gamma alpha| stands in for the dc of Gamma alpha, an upper bound.
    """
    if not isinstance(isf, ImpulseSensitivity):
        raise JitterError("isf must be an ImpulseSensitivity")
    f = _finite(frequencies, "frequencies")
    if np.any(f <= 0.0):
        raise JitterError("frequencies must be positive")
    scale = 1.0 / (isf.charge_max ** 2 * (TWO_PI * f) ** 2)

    if phases is None:
        white = require_number(white_density, "white_density")
        if white < 0.0:
            raise JitterError("white density is negative")
        total = isf.rms ** 2 * white * np.ones_like(f)
        if flicker_density is not None:
            flicker = _finite(flicker_density, "flicker_density")
            if flicker.shape != f.shape or np.any(flicker < 0.0):
                raise JitterError("flicker density must match the frequencies and not be negative")
            total = total + isf.dc ** 2 * flicker
        return total * scale

    x = _finite(phases, "phases", minimum=2)
    gamma = isf.at(x)
    white = _finite(white_density, "white_density", minimum=2)
    if white.shape != x.shape or np.any(white < 0.0):
        raise JitterError("white densities must match the phases and not be negative")
    total = cycle_mean_square(x, gamma * np.sqrt(white)) * np.ones_like(f)
    if flicker_density is not None:
        try:
            flicker = np.asarray(flicker_density, dtype=float)
        except (TypeError, ValueError):
            raise JitterError("flicker_density is not numeric") from None
        if flicker.shape != (x.size, f.size):
            raise JitterError(f"flicker densities must be {x.size} rows of {f.size}, "
                              f"got shape {flicker.shape}")
        if not np.all(np.isfinite(flicker)) or np.any(flicker < 0.0):
            raise JitterError("flicker densities hold NaN, infinite or negative values")
        if flicker_signs is None:
            for column in range(f.size):
                total[column] += cycle_mean_magnitude(x, gamma * np.sqrt(flicker[:, column])) ** 2
        else:
            signs = _finite(flicker_signs, "flicker_signs", minimum=2)
            if signs.shape != x.shape or not np.all(np.abs(signs) == 1.0):
                raise JitterError("flicker_signs must hold +1 or -1 for each phase")
            for column in range(f.size):
                total[column] += cycle_mean(x, gamma * signs * np.sqrt(flicker[:, column])) ** 2
    return total * scale


def dbc_per_hz(phase_density):
    """Single-sideband phase noise L(f) in dBc/Hz from a one-sided S_phi(f)."""
    density = _finite(np.atleast_1d(phase_density), "phase_density")
    if np.any(density <= 0.0):
        raise JitterError("phase noise density must be positive to be given in dB")
    return 10.0 * np.log10(density / 2.0)


# ngspice noise tables

NOISE_PREFIX = re.compile(r"^onoise(_total)?(?=[._])")


@dataclass(frozen=True)
class NoiseTable:
    """Contributions of one ngspice noise analysis, each squared.

    A spectrum holds densities on `frequencies` (V^2/Hz, or A^2/Hz behind a
    1-ohm current sense); an integrated table has no frequencies and holds
    one mean-square value per contribution. `parts` maps each device's
    noise part (thermal, 1/f, drain, body and so on) to its values, named
    as ngspice names them less the 'onoise' or 'onoise_total' start.
    """

    frequencies: object
    parts: dict
    total: np.ndarray

    def flicker(self, name):
        return name.endswith("1overf")


def read_noise_table(path, tolerance=0.01):
    """Read a `wrdata ... all` file of an ngspice noise plot.

    Only the leaves are kept: a device's total is left out wherever its
    parts are listed. The parts must add up to the output total within
    `tolerance`, or the table is taken as garbled and raises.
    """
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise JitterError(f"{path}: no data rows")
    header = [name.lower() for name in lines[0]]
    try:
        rows = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise JitterError(f"{path}: a row is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise JitterError(f"{path}: rows do not match the {len(header)} names of the header")
    if not np.all(np.isfinite(rows)):
        raise JitterError(f"{path}: NaN or infinite value")

    spectrum = header[0] == "frequency"
    total_name = "onoise_spectrum" if spectrum else "onoise_total"
    if total_name not in header:
        raise JitterError(f"{path}: no {total_name}; not a noise plot")
    frequencies = rows[:, 0] if spectrum else None
    names = [name for name in header if NOISE_PREFIX.match(name) and name != total_name]
    parents = set()
    for name in names:
        for index, character in enumerate(name):
            if character in "._" and index:
                parents.add(name[:index])
    leaves = [name for name in names if name not in parents]
    if not leaves:
        raise JitterError(f"{path}: no noise contributions")
    parts = {NOISE_PREFIX.sub("", name): rows[:, header.index(name)] ** 2 for name in leaves}
    total = rows[:, header.index(total_name)] ** 2
    summed = np.sum(list(parts.values()), axis=0)
    if np.any(np.abs(summed - total) > tolerance * total):
        raise JitterError(f"{path}: the contributions do not add up to {total_name}")
    return NoiseTable(frequencies, parts, total)


# edges

def edge_noise_v2(stationary_v2, current_density, capacitance, window_s):
    """Mean-square noise voltage of a switching node at its threshold crossing.

    Held at its crossing, a node settles to its stationary noise; an
    inverter's high gain there makes that figure far larger than what a
    fast edge gathers. Through a transition of window_s the node's noise
    current, of one-sided density S_i, builds a charge of variance
    S_i window_s / 2 on its capacitance. The smaller of the two is taken.
    """
    stationary = require_number(stationary_v2, "stationary_v2")
    density = require_number(current_density, "current_density")
    if stationary < 0.0 or density < 0.0:
        raise JitterError("noise must not be negative")
    capacitance = _positive(capacitance, "capacitance")
    window = _positive(window_s, "window_s")
    return min(stationary, density * window / 2.0 / capacitance ** 2)


def crossing_jitter_s(noise_rms_v, slew_v_per_s):
    """Timing jitter of a threshold crossing: voltage noise over the slew there."""
    noise = require_number(noise_rms_v, "noise_rms_v")
    slew = require_number(slew_v_per_s, "slew_v_per_s")
    if noise < 0.0:
        raise JitterError(f"noise must not be negative, got {noise}")
    if slew == 0.0:
        raise JitterError("slew is zero: the signal does not cross")
    return noise / abs(slew)


def sampled_density(sigma, rate):
    """One-sided density, up to rate / 2, of a white sequence of rms sigma taken at rate."""
    sigma = require_number(sigma, "sigma")
    if sigma < 0.0:
        raise JitterError(f"sigma must not be negative, got {sigma}")
    return 2.0 * sigma ** 2 / _positive(rate, "rate")


# integration

def integrate_density(frequencies, density, f_low, f_high):
    """Integral of a one-sided density from f_low to f_high.

    Between grid points the density is taken as a power law (a straight
    line on log-log axes), so white, 1/f and 1/f^2 stretches integrate
    exactly; a step with a zero end is a trapezoid. The grid must cover
    the band.
    """
    f = require_increasing(frequencies, "frequencies")
    s = _finite(density, "density", minimum=2)
    if s.shape != f.shape:
        raise JitterError(f"{f.size} frequencies and {s.size} densities")
    if f[0] <= 0.0 or np.any(s < 0.0):
        raise JitterError("frequencies must be positive and densities not negative")
    f_low, f_high = _positive(f_low, "f_low"), _positive(f_high, "f_high")
    if f_high <= f_low:
        raise JitterError(f"empty band {f_low:.4g} to {f_high:.4g} Hz")
    if f[0] > f_low * (1 + 1e-12) or f[-1] < f_high * (1 - 1e-12):
        raise JitterError(f"grid {f[0]:.4g} to {f[-1]:.4g} Hz does not cover "
                          f"{f_low:.4g} to {f_high:.4g} Hz")

    # band ends on the power law through their neighbours
    inside = (f > f_low) & (f < f_high)
    ends = []
    for point in (f_low, f_high):
        k = int(np.clip(np.searchsorted(f, point), 1, f.size - 1))
        f1, f2, s1, s2 = f[k - 1], f[k], s[k - 1], s[k]
        if s1 > 0.0 and s2 > 0.0:
            ends.append(s1 * (point / f1) ** (math.log(s2 / s1) / math.log(f2 / f1)))
        else:
            ends.append(s1 + (s2 - s1) * (point - f1) / (f2 - f1))
    grid = np.concatenate(([f_low], f[inside], [f_high]))
    values = np.concatenate(([ends[0]], s[inside], [ends[1]]))

    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if s1 <= 0.0 or s2 <= 0.0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1.0) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1.0) * ((f2 / f1) ** (exponent + 1.0) - 1.0)
    return total


def rms_jitter_s(frequencies, phase_density, carrier_hz, f_low=10e3, f_high=40e6):
    """RMS jitter in seconds of a carrier from its one-sided phase noise S_phi(f)."""
    carrier = _positive(carrier_hz, "carrier_hz")
    variance = integrate_density(frequencies, phase_density, f_low, f_high)
    return math.sqrt(variance) / (TWO_PI * carrier)
