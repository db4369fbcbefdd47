"""Normalized phase displacement of a clock's periods against its locked period."""

import math

import numpy as np


class DisplacementError(ValueError):
    """Periods or edges that cannot be measured."""


def _locked(locked_period):
    try:
        value = float(locked_period)
    except (TypeError, ValueError):
        raise DisplacementError(f"locked period is not a number: {locked_period!r}") from None
    if not math.isfinite(value) or value <= 0.0:
        raise DisplacementError(f"locked period must be positive, got {locked_period!r}")
    return value


def phase_displacement(periods, locked_period):
    """2 pi |Te - Tlock| / Tlock in radians for each measured period Te."""
    locked = _locked(locked_period)
    try:
        values = np.asarray(periods, dtype=float)
    except (TypeError, ValueError):
        raise DisplacementError("periods are not numeric") from None
    if values.ndim != 1 or values.size == 0:
        raise DisplacementError("periods must be a non-empty list")
    if not np.all(np.isfinite(values)) or np.any(values <= 0.0):
        raise DisplacementError("periods must be finite and positive")
    return 2.0 * math.pi * np.abs(values - locked) / locked


def periods_from_edges(edge_times):
    """Periods between successive edges of one kind (rising, say)."""
    try:
        edges = np.asarray(edge_times, dtype=float)
    except (TypeError, ValueError):
        raise DisplacementError("edge times are not numeric") from None
    if edges.ndim != 1 or edges.size < 2:
        raise DisplacementError("needs at least two edges")
    if not np.all(np.isfinite(edges)):
        raise DisplacementError("edge times hold NaN or infinite values")
    periods = np.diff(edges)
    if np.any(periods <= 0.0):
        index = int(np.argmax(periods <= 0.0))
        raise DisplacementError(f"edge {index + 1} does not follow edge {index}")
    return periods


def displacement_from_edges(edge_times, locked_period):
    """Displacement of each period between successive edges."""
    return phase_displacement(periods_from_edges(edge_times), locked_period)


def worst_displacement(periods, locked_period):
    """Largest displacement over the periods, and the index of its period."""
    values = phase_displacement(periods, locked_period)
    index = int(np.argmax(values))
    return float(values[index]), index
