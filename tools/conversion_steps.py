"""Table of the gain steps in conversion against gain_steps, from the logs of make conversion-steps."""

import math
import os
import re
import sys

CODES = range(16)
FLAG_DB = 0.5
STEP_MIN_DB = 0.2


class RunError(Exception):
    pass


def figures(folder, corner, bench, code=None):
    name = f"{corner}.{bench}" if code is None else f"{corner}.{bench}.{code}"
    log = os.path.join(folder, name + ".log")
    if not os.path.exists(log):
        raise RunError(f"{name}: no log {log}")

    # signoff sums up a run in one line, such as "rx_tran tt code=7.0: cg_db=7.3954, ..."
    where = re.escape(bench) + " " + re.escape(corner)
    if code is not None:
        where += rf" code={code}(\.0)?"
    with open(log) as file:
        lines = [line for line in file if re.match(where + ":", line)]
    if len(lines) != 1:
        raise RunError(f"{name}: {len(lines)} result lines in {log}")

    values = {}
    for pair in lines[0].split(":", 1)[1].split(","):
        key, _, value = pair.strip().partition("=")
        try:
            values[key] = float(value)
        except ValueError:
            raise RunError(f"{name}: {key} is not a number in {log}") from None
        if not math.isfinite(values[key]):
            raise RunError(f"{name}: {key} is {value} in {log}")
    return values


def figure(values, key, name):
    if key not in values:
        raise RunError(f"{name}: no {key}")
    return values[key]


def corner_table(folder, corner):
    small = figures(folder, corner, "gain_steps")
    small_db = [figure(small, f"gain_code{code}", f"{corner} gain_steps") for code in CODES]
    conversion_db = [
        figure(figures(folder, corner, "rx_tran", code), "cg_db", f"{corner} rx_tran {code}")
        for code in CODES
    ]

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
