"""Table of the whole receiver's two-tone runs at each corner and tone level, from the logs of
make two-tone-record."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from squall.result_line import ResultLineError, read_figures  # noqa: E402

FIGURES = ("pin_dbm", "iip3_dbm", "tone_low_mv", "tone_high_mv", "im3_low_mv", "im3_high_mv")


class RunError(Exception):
    pass


def level_name(level):
    return f"{level:g}"


def figures(folder, corner, level):
    log = os.path.join(folder, f"{corner}.{level_name(level)}.log")
    try:
        values = read_figures(log, "two_tone", corner, {"tone_dbm": level}, FIGURES)
    except ResultLineError as error:
        raise RunError(str(error)) from None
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
