"""Table of the whole receiver's two-tone runs at each corner and tone level, from the logs of
make two-tone-record."""

import argparse
import math
import os
import re
import sys

FIGURES = ("pin_dbm", "iip3_dbm", "tone_low_mv", "tone_high_mv", "im3_low_mv", "im3_high_mv")


class RunError(Exception):
    pass


def level_name(level):
    return f"{level:g}"


def figures(folder, corner, level):
    name = f"{corner}.{level_name(level)}"
    log = os.path.join(folder, name + ".log")
    if not os.path.exists(log):
        raise RunError(f"no log {log}")

    # signoff sums up a run in one line, such as "two_tone tt tone_dbm=-45.0: pin_dbm=-45, ..."
    where = rf"two_tone {re.escape(corner)} tone_dbm={re.escape(level_name(level))}(\.0)?:"
    with open(log) as file:
        lines = [line for line in file if re.match(where, line)]
    if len(lines) != 1:
        raise RunError(f"{len(lines)} result lines in {log}")

    values = {}
    for pair in lines[0].split(":", 1)[1].split(","):
        key, _, value = pair.strip().partition("=")
        try:
            values[key] = float(value)
        except ValueError:
            raise RunError(f"{key} is not a number in {log}") from None
    for key in FIGURES:
        if key not in values:
            raise RunError(f"no {key} in {log}")
        if not math.isfinite(values[key]):
            raise RunError(f"{key} is {values[key]} in {log}")
    for key in FIGURES[2:]:
        if values[key] <= 0:
            raise RunError(f"{key} is {values[key]} in {log}")
    return values


def slope(lower, upper, key):
    """Rise of a product in dB for every dB of input, between two levels."""
    rise_db = 20.0 * math.log10(upper[key] / lower[key])
    step_db = upper["pin_dbm"] - lower["pin_dbm"]
    if abs(step_db) < 1.0:
        raise RunError(f"levels {lower['pin_dbm']:.2f} and {upper['pin_dbm']:.2f} dBm are too close")
    return rise_db / step_db


def corner_slopes(runs):
    """IM3 and tone slopes from the lowest and highest level that ran, or None."""
    ran = sorted((values for values in runs.values() if isinstance(values, dict)),
                 key=lambda values: values["pin_dbm"])
    if len(ran) < 2 or len(ran) < len(runs):
        return None
    lower, upper = ran[0], ran[-1]
    return {
        "im3_low": slope(lower, upper, "im3_low_mv"),
        "im3_high": slope(lower, upper, "im3_high_mv"),
        "tone_low": slope(lower, upper, "tone_low_mv"),
        "tone_high": slope(lower, upper, "tone_high_mv"),
    }


def table(folder, corners, levels, view):
    lines = [
        f"two_tone, {view}: IIP3 at the 50 ohm port, code 15, tones 4.125 MHz apart",
        "",
        "| Corner | Tone (dBm) | Pin (dBm) | IIP3 (dBm) | IM3 lower, upper (mV) "
        "| IM3 slope (dB/dB) | Tone slope (dB/dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    failures = []
    for corner in corners:
        runs = {}
        for level in levels:
            try:
                runs[level] = figures(folder, corner, level)
            except RunError as error:
                runs[level] = str(error)
                failures.append(f"{corner} {level_name(level)} dBm: {error}")

        try:
            slopes = corner_slopes(runs)
        except RunError as error:
            slopes = None
            failures.append(f"{corner}: {error}")
        if slopes:
            im3_text = f"{slopes['im3_low']:.2f}, {slopes['im3_high']:.2f}"
            tone_text = f"{slopes['tone_low']:.2f}, {slopes['tone_high']:.2f}"
        else:
            im3_text = tone_text = "none"

        for level in levels:
            values = runs[level]
            if isinstance(values, str):
                lines.append(f"| {corner} | {level_name(level)} | failed: {values} | | | | |")
                continue
            lines.append(
                f"| {corner} | {level_name(level)} | {values['pin_dbm']:.2f} | {values['iip3_dbm']:.2f}"
                f" | {values['im3_low_mv']:.4f}, {values['im3_high_mv']:.4f} | {im3_text} | {tone_text} |"
            )

    lines.append("")
    if failures:
        lines.append(f"{len(failures)} failed:")
        lines.extend(f"  {failure}" for failure in failures)
    else:
        lines.append("every run gave its figures")
    return lines, failures


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--levels", type=float, nargs="+", required=True)
    parser.add_argument("--view", default="extracted core")
    options = parser.parse_args(arguments)
    if len(options.levels) < 2:
        parser.error("give at least two tone levels")

    lines, failures = table(options.folder, options.corners, options.levels, options.view)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    with open(os.path.join(options.folder, "table.md"), "w") as file:
        file.write(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
