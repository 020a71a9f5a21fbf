"""Table of the whole receiver's two-tone runs at each corner and tone level, from the logs of
make two-tone-record, and with --model the model bench's IIP3 beside the receiver's."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from squall.result_line import ResultLineError, read_figures, read_printout  # noqa: E402

FIGURES = ("pin_dbm", "iip3_dbm", "tone_low_mv", "tone_high_mv", "im3_low_mv", "im3_high_mv")
MODEL_FIGURES = ("iip3_inphase_dbm", "iip3_phased_dbm")
# the model bench's tones are at the iip3 row's level, so the receiver is compared there
MODEL_LEVEL_DBM = -35.0
AGREEMENT_DB = 0.5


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


def model_log(folder, corner):
    return Path(folder) / f"{corner}.model" / "spec" / "model" / corner / "command.log"


def model_figures(folder, corner):
    """The model bench's IIP3 figures, from the printout of its run at one corner."""
    log = model_log(folder, corner)
    if not log.is_file():
        raise RunError(f"no model log {log}")
    try:
        return read_printout(log, MODEL_FIGURES)
    except ResultLineError as error:
        raise RunError(str(error)) from None


def model_table(folder, corners, receiver):
    """The receiver's IIP3 at the model's level beside the model's, from runs that gave figures."""
    lines = [
        "",
        f"model against two_tone at {MODEL_LEVEL_DBM:g} dBm a tone, IIP3 in dBm",
        "",
        "| Corner | Receiver | Model in phase | Model phased | Phased minus receiver (dB) |",
        "|---|---|---|---|---|",
    ]
    failures = []
    outside = []
    for corner in corners:
        try:
            model = model_figures(folder, corner)
        except RunError as error:
            failures.append(f"{corner} model: {error}")
            lines.append(f"| {corner} | | failed: {error} | | |")
            continue
        measured = receiver[corner]
        if not isinstance(measured, dict):
            lines.append(f"| {corner} | none | {model['iip3_inphase_dbm']:.2f} | {model['iip3_phased_dbm']:.2f} | |")
            continue
        error_db = model["iip3_phased_dbm"] - measured["iip3_dbm"]
        if abs(error_db) > AGREEMENT_DB:
            outside.append(corner)
        lines.append(f"| {corner} | {measured['iip3_dbm']:.2f} | {model['iip3_inphase_dbm']:.2f} "
                     f"| {model['iip3_phased_dbm']:.2f} | {error_db:+.2f} |")
    if outside:
        lines += ["", f"the phased model is more than {AGREEMENT_DB:g} dB from the receiver at {', '.join(outside)}"]
    elif not failures and all(isinstance(receiver[corner], dict) for corner in corners):
        lines += ["", f"the phased model is within {AGREEMENT_DB:g} dB of the receiver at every corner"]
    return lines, failures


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


def table(folder, corners, levels, view, with_model=False):
    lines = [
        f"two_tone, {view}: IIP3 at the 50 ohm port, code 15, tones 4.125 MHz apart",
        "",
        "| Corner | Tone (dBm) | Pin (dBm) | IIP3 (dBm) | IM3 lower, upper (mV) "
        "| IM3 slope (dB/dB) | Tone slope (dB/dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    failures = []
    at_model_level = {}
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

        at_model_level[corner] = runs.get(MODEL_LEVEL_DBM)
        for level in levels:
            values = runs[level]
            if isinstance(values, str):
                lines.append(f"| {corner} | {level_name(level)} | failed: {values} | | | | |")
                continue
            lines.append(
                f"| {corner} | {level_name(level)} | {values['pin_dbm']:.2f} | {values['iip3_dbm']:.2f}"
                f" | {values['im3_low_mv']:.4f}, {values['im3_high_mv']:.4f} | {im3_text} | {tone_text} |"
            )

    if with_model:
        model_lines, model_failures = model_table(folder, corners, at_model_level)
        lines.extend(model_lines)
        failures.extend(model_failures)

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
    parser.add_argument("--model", action="store_true",
                        help="set the model bench's runs, in CORNER.model of the same folder, beside the receiver")
    options = parser.parse_args(arguments)
    if len(options.levels) < 2:
        parser.error("give at least two tone levels")
    if options.model and MODEL_LEVEL_DBM not in options.levels:
        parser.error(f"the model is compared at {MODEL_LEVEL_DBM:g} dBm, which is not among the levels")

    lines, failures = table(options.folder, options.corners, options.levels, options.view, options.model)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    with open(os.path.join(options.folder, "table.md"), "w") as file:
        file.write(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
