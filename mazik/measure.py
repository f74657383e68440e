"""Waveform measurements: edges, period, phase, power, duty cycle and quadrature."""

from pathlib import Path
from typing import NamedTuple

import numpy as np


class PhaseError(NamedTuple):
    errors: np.ndarray
    flags: np.ndarray


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into (scale, {name: column}).

    The default layout is the one wrdata writes without wr_singlescale, a scale and a value column for
    each vector. With single_scale=True the file holds one scale column followed by one column a vector.
    A header line of vector names (wr_vecnames) is skipped.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("read_wrdata needs at least one vector name")
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    columns = len(names) + 1 if single_scale else 2 * len(names)

    rows = []
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            if number == 1 and len(words) == columns and not any(_is_number(word) for word in words):
                continue
            raise ValueError(f"{path}:{number}: non-numeric text {line.strip()[:60]!r}") from None
        if len(row) != columns:
            raise ValueError(f"{path}:{number}: {len(row)} columns where {columns} were expected (truncated file?)")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")

    if single_scale:
        scale, values = table[:, 0], table[:, 1:]
    else:
        scales, values = table[:, 0::2], table[:, 1::2]
        scale = scales[:, 0]
        tolerance = 1e-9 * np.max(np.abs(scale)) + 1e-30
        if np.any(np.abs(scales - scale[:, None]) > tolerance):
            raise ValueError(f"{path}: the scale columns of the vectors disagree")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 2
        raise ValueError(f"{path}: scale does not increase at data row {row}")
    return scale, {name: values[:, k] for k, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def edges(time, signal, threshold, direction="rise", minimum=1):
    """Times at which the signal crosses the threshold, by linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be one-dimensional arrays of the same length")
    if len(time) < 2:
        raise ValueError(f"{len(time)} samples, at least 2 are needed to find edges")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    above = signal >= threshold
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    found = time[index] + (threshold - before) / (after - before) * (time[index + 1] - time[index])
    if len(found) < minimum:
        raise ValueError(f"{len(found)} {direction} edges through {threshold:g}, at least {minimum} required")
    return found


def period(edge_times):
    """Mean period and its spread (standard deviation of the cycle lengths)."""
    edge_times = np.asarray(edge_times, dtype=float)
    if len(edge_times) < 2:
        raise ValueError(f"{len(edge_times)} edges, at least 2 are needed for a period")
    cycles = np.diff(edge_times)
    if np.any(cycles <= 0):
        raise ValueError("edge times do not increase")
    return float(np.mean(cycles)), float(np.std(cycles))


def frequency(edge_times):
    return 1.0 / period(edge_times)[0]


def phase_error(reference_edges, feedback_edges, period):
    """Signed time from each reference edge to its feedback edge, positive when the feedback lags.

    Edges are paired one to one, nearest first. A reference edge with no feedback edge within half a
    period gets a full period (feedback a cycle late), and a feedback edge left over inside the reference
    record gives its nearest reference edge minus a full period (feedback a cycle early). Both are flagged.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if period <= 0:
        raise ValueError("period must be positive")
    if len(reference) == 0:
        raise ValueError("no reference edges")

    # Candidate pairs within half a period, nearest first
    half = period / 2
    pairs = []
    for k, edge in enumerate(reference):
        low, high = np.searchsorted(feedback, [edge - half, edge + half])
        pairs.extend((abs(feedback[j] - edge), k, j) for j in range(low, high))
    pairs.sort()

    errors = np.full(len(reference), float(period))
    flags = np.ones(len(reference), dtype=bool)
    used = np.zeros(len(feedback), dtype=bool)
    for _, k, j in pairs:
        if flags[k] and not used[j]:
            errors[k] = feedback[j] - reference[k]
            flags[k] = False
            used[j] = True

    # Extra feedback edges
    inside = (feedback >= reference[0] - half) & (feedback <= reference[-1] + half)
    for j in np.nonzero(inside & ~used)[0]:
        k = int(np.argmin(np.abs(reference - feedback[j])))
        errors[k] = -float(period)
        flags[k] = True
    return PhaseError(errors, flags)


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite value")
    return float(values[np.argmax(np.abs(values))])


def power(time, supply_current, vdd, start, stop):
    """Average power delivered by a supply between start and stop.

    ngspice reports a source's branch current as negative when it delivers current, so the power
    delivered is -vdd * i.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    voltage = np.broadcast_to(np.asarray(vdd, dtype=float), time.shape)
    if time.shape != current.shape or len(time) < 2:
        raise ValueError("time and current must have the same length, at least 2")
    if not stop > start:
        raise ValueError("stop must be after start")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the record {time[0]:g} to {time[-1]:g}")

    delivered = -voltage * current
    inner = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inner], [stop]))
    values = np.concatenate(([np.interp(start, time, delivered)], delivered[inner], [np.interp(stop, time, delivered)]))
    return float(np.trapezoid(values, window) / (stop - start))


def duty_cycle(rise_edges, fall_edges):
    """Mean high time as a percentage of the period, over every complete cycle (rise, fall, rise)."""
    rises = np.asarray(rise_edges, dtype=float)
    falls = np.asarray(fall_edges, dtype=float)
    if len(rises) < 2:
        raise ValueError("at least 2 rising edges are needed for a duty cycle")
    ratios = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges between rising edges at {start:g} and {end:g}")
        ratios.append((inside[0] - start) / (end - start))
    return 100.0 * float(np.mean(ratios))


def quadrature_error(i_edges, q_edges, period):
    """Mean quadrature error in degrees. Q lags I by 90 degrees at zero error; positive means Q lags more."""
    i_edges = np.asarray(i_edges, dtype=float)
    q_edges = np.asarray(q_edges, dtype=float)
    if period <= 0:
        raise ValueError("period must be positive")
    if len(i_edges) == 0 or len(q_edges) == 0:
        raise ValueError("no edges")
    errors = []
    for edge in i_edges:
        expected = edge + period / 4
        nearest = q_edges[np.argmin(np.abs(q_edges - expected))]
        if abs(nearest - expected) >= period / 2:
            continue
        errors.append((nearest - expected) / period * 360.0)
    if len(errors) < max(1, len(i_edges) - 1):
        raise ValueError(f"only {len(errors)} of {len(i_edges)} I edges have a Q edge within half a period")
    return float(np.mean(errors))
