"""Table of the gain steps in conversion against gain_steps, from the logs of make conversion-steps."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from squall.result_line import ResultLineError, read_figures  # noqa: E402

CODES = range(16)
FLAG_DB = 0.5
STEP_MIN_DB = 0.2


class RunError(Exception):
    pass


def figures(folder, corner, bench, code=None, needed=()):
    name = f"{corner}.{bench}" if code is None else f"{corner}.{bench}.{code}"
    settings = {} if code is None else {"code": code}
    try:
        return read_figures(os.path.join(folder, name + ".log"), bench, corner, settings, needed)
    except ResultLineError as error:
        raise RunError(f"{name}: {error}") from None


def corner_table(folder, corner):
    keys = [f"gain_code{code}" for code in CODES]
    small = figures(folder, corner, "small_signal_steps", needed=keys)
    small_db = [small[key] for key in keys]
    conversion_db = [figures(folder, corner, "conversion_gain", code, ["cg_db"])["cg_db"] for code in CODES]

    differences = [
        (conversion_db[code] - conversion_db[15]) - (small_db[code] - small_db[15]) for code in CODES
    ]
    conversion_steps = [conversion_db[code] - conversion_db[code - 1] for code in CODES[1:]]
    small_steps = [small_db[code] - small_db[code - 1] for code in CODES[1:]]

    print(f"{corner}, extracted core: conversion gain (rx_tran) and small-signal gain (gain_steps), dB")
    print(f"{'code':>4} {'conversion':>10} {'small':>8} {'step':>6} {'step':>6} {'difference':>10}")
    print(f"{'':>4} {'':>10} {'signal':>8} {'conv':>6} {'small':>6} {'to code 15':>10}")
    for code in CODES:
        steps = ("", "")
        if code > 0:
            steps = (f"{conversion_steps[code - 1]:.2f}", f"{small_steps[code - 1]:.2f}")
        flag = " *" if abs(differences[code]) > FLAG_DB else ""
        print(
            f"{code:>4} {conversion_db[code]:>10.2f} {small_db[code]:>8.2f}"
            f" {steps[0]:>6} {steps[1]:>6} {differences[code]:>10.2f}{flag}"
        )

    smallest = min(conversion_steps)
    lowest = conversion_steps.index(smallest)
    misses = [str(code) for code in CODES[1:] if conversion_steps[code - 1] < STEP_MIN_DB]
    flagged = [str(code) for code in CODES if abs(differences[code]) > FLAG_DB]
    print(f"range in conversion {conversion_db[15] - conversion_db[0]:.2f} dB,"
          f" small-signal {small_db[15] - small_db[0]:.2f} dB")
    print(f"smallest step in conversion {smallest:.2f} dB, from code {lowest} to {lowest + 1}")
    print(f"codes whose step is under {STEP_MIN_DB} dB or falling: {', '.join(misses) or 'none'}")
    print(f"codes whose difference exceeds {FLAG_DB} dB (*): {', '.join(flagged) or 'none'}")
    print()


def main(arguments):
    if len(arguments) < 2:
        print("usage: conversion_steps.py FOLDER CORNER...", file=sys.stderr)
        return 2
    folder, corners = arguments[0], arguments[1:]
    status = 0
    for corner in corners:
        try:
            corner_table(folder, corner)
        except RunError as error:
            print(f"{corner}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
