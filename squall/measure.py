"""Tone and supply measurements on transient waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")

    names = lines[0]
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a data row is not numeric") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: rows[:, index] for index, name in enumerate(names)}


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise MeasureError("time and values must be one-dimensional and of equal length")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("time must rise strictly")
    if not stop > start:
        raise MeasureError("the window must end after it starts")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(
            f"window {start:.4g} to {stop:.4g} s lies outside the waveform "
            f"({time[0]:.4g} to {time[-1]:.4g} s)")
    return time, values


def tone(time, values, frequency, start, stop):
    """Amplitude and phase (cosine reference, radians) of one tone over whole periods.

    The waveform is taken as the straight lines between the simulator's own points, and its
    product with the tone is integrated exactly on each of those segments. Resampling on a
    grid tied to the tone's period would alias the LO residue of a mixer output into the IF.
    """
    time, values = _window(time, values, start, stop)
    if frequency <= 0:
        raise MeasureError("the tone frequency must be positive")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(
            f"the window holds {periods:.6g} periods of {frequency:.6g} Hz, not a whole number")

    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(knots, time, values)
    coefficient = 2.0 / (stop - start) * _segment_integral(knots, levels, 2 * math.pi * frequency)
    return abs(coefficient), math.atan2(coefficient.imag, coefficient.real)


def _segment_integral(knots, levels, omega):
    """Integral of the piecewise-linear waveform times exp(-j omega t), summed over segments.

    On a segment of width h starting at t0 with values v0 and v1 it is
    h exp(-j omega t0) (v0 E1(x) + (v1 - v0) E2(x)), x = omega h, with
    E1 = (1 - exp(-jx)) / (jx) and E2 = ((1 + jx) exp(-jx) - 1) / x**2.
    """
    width = np.diff(knots)
    x = omega * width
    small = x < 1e-3
    xs = np.where(small, 1.0, x)
    e1 = np.where(small, 1 - 0.5j * x - x ** 2 / 6, -np.expm1(-1j * xs) / (1j * xs))
    e2 = np.where(small, 0.5 - 1j * x / 3 - x ** 2 / 8,
                  ((1 + 1j * xs) * np.exp(-1j * xs) - 1) / xs ** 2)
    start_levels, steps = levels[:-1], np.diff(levels)
    return np.sum(width * np.exp(-1j * omega * knots[:-1]) * (start_levels * e1 + steps * e2))


def gain_db(output_amplitude, input_amplitude):
    if not (output_amplitude > 0 and input_amplitude > 0):
        raise MeasureError("both amplitudes must be positive to give a gain in dB")
    return 20.0 * math.log10(output_amplitude / input_amplitude)


def mean(time, values, start, stop):
    """Time average over a window, by the trapezoidal rule on the simulator's own steps."""
    time, values = _window(time, values, start, stop)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))
