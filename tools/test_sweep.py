"""Settling of the triode gate at each strobe of the production-test sweep, from the waveform of the
test_sweep bench, in mV and, with the gain of each code from gain_steps, in dB.

Run with no argument as the bench's post script, or as
    test_sweep.py WAVEFORM GAIN_STEPS_LOG
for the table in dB.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from squall.result_line import ResultLineError, read_figures  # noqa: E402

CODES = range(16)
LIMIT_DB = 0.1
TAU_LIMIT_NS = 180.0
CLOCK_NS = 20.0
COLUMNS = ("time", "v(xdut.vgate)", "v(strobe)", "v(gain3)", "v(gain2)", "v(gain1)", "v(gain0)")


class SweepError(Exception):
    pass


def read_waveform(path):
    if not os.path.exists(path):
        raise SweepError(f"no waveform {path}")
    with open(path) as file:
        names = file.readline().split()
    if any(name not in names for name in COLUMNS):
        raise SweepError(f"{path} lacks a column of {', '.join(COLUMNS)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SweepError(f"{path} is short or garbled")
    return {name: data[:, names.index(name)] for name in COLUMNS}


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    edges = edges[above[edges + 1] == rising]
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def code_changes(time, bits, high):
    """Times at which the code read from the bits changes, each at the last of its bits to cross half of high."""
    levels = [bit > high / 2 for bit in bits]
    code = sum(level.astype(int) << shift for level, shift in zip(levels, (3, 2, 1, 0)))
    edges = np.nonzero(code[1:] != code[:-1])[0]
    times = []
    for edge in edges:
        fraction = 0.0
        for bit, level in zip(bits, levels):
            if level[edge] != level[edge + 1]:
                fraction = max(fraction, (high / 2 - bit[edge]) / (bit[edge + 1] - bit[edge]))
        times.append(time[edge] + fraction * (time[edge + 1] - time[edge]))
    return code, np.array(times)


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def settling(columns):
    """One record a strobe window, with the code, the gate at the strobe rise and at the end of the dwell."""
    time = columns["time"]
    gate = columns["v(xdut.vgate)"]
    bits = [columns[f"v(gain{bit})"] for bit in (3, 2, 1, 0)]
    high = max(float(np.max(bit)) for bit in bits + [columns["v(strobe)"]])
    if high <= 0:
        raise SweepError("the gain bits and the strobe never rise")
    code, changes = code_changes(time, bits, high)

    rises = crossings(time, columns["v(strobe)"], high / 2, True)
    falls = crossings(time, columns["v(strobe)"], high / 2, False)

    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if not len(later):
            raise SweepError(f"the strobe rising at {rise * 1e6:.3f} us never falls")
        fall = later[0]
        index = np.searchsorted(time, rise)
        window_code = int(code[min(index, len(code) - 1)])

        # the dwell ends at the first change of the code after the rise, or at the strobe fall
        after = changes[changes > rise]
        end = min(after[0], fall) if len(after) else fall
        before = changes[changes < rise]
        start = before[-1] if len(before) else time[0]

        windows.append({
            "code": window_code,
            "start": float(start),
            "rise": float(rise),
            "end": float(end),
            "initial": value_at(time, gate, start),
            "strobe": value_at(time, gate, rise),
            "final": value_at(time, gate, end),
        })

    found = [window["code"] for window in windows]
    if found != list(CODES):
        raise SweepError(f"strobe windows hold codes {found}, not 0 to 15 once each in order")
    return windows


def time_constant(columns, window):
    """Time constant from the 10 to 90 % time of one step, as for a single pole."""
    time = columns["time"]
    gate = columns["v(xdut.vgate)"]
    step = window["final"] - window["initial"]
    if step == 0:
        raise SweepError(f"code {window['code']} has no step")
    inside = (time >= window["start"]) & (time <= window["end"])
    levels = [window["initial"] + fraction * step for fraction in (0.1, 0.9)]
    times = []
    for level in levels:
        found = crossings(time[inside], gate[inside], level, step > 0)
        if not len(found):
            raise SweepError(f"code {window['code']} never crosses {level:.4f} V")
        times.append(found[0])
    return (times[1] - times[0]) / math.log(9.0)


def largest_step(windows):
    return max(windows, key=lambda window: abs(window["final"] - window["initial"]))


def gain_table(log):
    """Gain of each code from one gain_steps result line."""
    try:
        values = read_figures(log, "gain_steps")
    except ResultLineError as error:
        raise SweepError(str(error)) from None
    keys = [f"gain_code{code}" for code in CODES]
    missing = [key for key in keys if key not in values]
    if missing:
        raise SweepError(f"no finite {missing[0]} in {log}")
    return [values[key] for key in keys]


def gain_at(voltage, voltages, gains):
    """Gain in dB at a gate voltage, linear between the codes' final voltages and beyond the ends."""
    order = np.argsort(voltages)
    x = np.asarray(voltages, dtype=float)[order]
    y = np.asarray(gains, dtype=float)[order]
    if np.any(np.diff(x) <= 0):
        raise SweepError("the final gate voltages do not fall with the code")
    segment = int(np.clip(np.searchsorted(x, voltage) - 1, 0, len(x) - 2))
    slope = (y[segment + 1] - y[segment]) / (x[segment + 1] - x[segment])
    return float(y[segment] + slope * (voltage - x[segment]))


def clocks(window):
    """Tester clock periods from the code change, at the gain pins, to the strobe rise."""
    return (window["rise"] - window["start"]) / (CLOCK_NS * 1e-9)


def gain_errors(windows, gains):
    finals = [window["final"] for window in windows]
    return [gains[window["code"]] - gain_at(window["strobe"], finals, gains) for window in windows]


def post():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        columns = read_waveform(os.path.join(folder, "test_sweep.txt"))
        windows = settling(columns)
        biggest = largest_step(windows)
        tau = time_constant(columns, biggest)
    except SweepError as error:
        print(f"test_sweep post: {error}", file=sys.stderr)
        return 1
    for window in windows:
        print(f"settle_mv_code{window['code']} = {1e3 * (window['strobe'] - window['final']):.6g}")
    print(f"worst_settle_mv = {max(abs(1e3 * (w['strobe'] - w['final'])) for w in windows):.6g}")
    print(f"largest_step_mv = {1e3 * (biggest['final'] - biggest['initial']):.6g}")
    print(f"tau_ns = {tau * 1e9:.6g}")
    return 0


def report(waveform, log):
    columns = read_waveform(waveform)
    windows = settling(columns)
    gains = gain_table(log)
    errors = gain_errors(windows, gains)
    biggest = largest_step(windows)
    tau_ns = time_constant(columns, biggest) * 1e9

    print("| Code | Strobe (us) | Clocks to strobe | Gate at strobe (mV) | Final gate (mV) | Difference (mV) "
          "| Gain, gain_steps (dB) | Gain error (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    for window, error in zip(windows, errors):
        print(f"| {window['code']} | {window['rise'] * 1e6:.3f} | {clocks(window):.2f} | {window['strobe'] * 1e3:.2f}"
              f" | {window['final'] * 1e3:.2f} | {(window['strobe'] - window['final']) * 1e3:.3f}"
              f" | {gains[window['code']]:.2f} | {error:.4f} |")
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    print()
    fewest = min(windows, key=clocks)
    print(f"fewest clocks from a code change to its strobe {clocks(fewest):.2f} at code {fewest['code']},"
          f" clock {CLOCK_NS:.0f} ns")
    print(f"worst gain error {errors[worst]:.4f} dB at code {windows[worst]['code']}, limit {LIMIT_DB} dB")
    print(f"filter time constant {tau_ns:.1f} ns from the 10 to 90 % time of the largest step"
          f" (code {biggest['code']}, {1e3 * (biggest['final'] - biggest['initial']):.1f} mV),"
          f" limit {TAU_LIMIT_NS:.0f} ns")
    failed = abs(errors[worst]) > LIMIT_DB or tau_ns >= TAU_LIMIT_NS
    print("FAIL" if failed else "PASS")
    return 1 if failed else 0


def main(arguments):
    if not arguments:
        return post()
    if len(arguments) != 2:
        print("usage: test_sweep.py [WAVEFORM GAIN_STEPS_LOG]", file=sys.stderr)
        return 2
    try:
        return report(*arguments)
    except SweepError as error:
        print(f"test_sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
