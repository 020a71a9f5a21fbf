"""Table of the centring targets at the four corners and the crossings, from the logs of make targets."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from squall.result_line import ResultLineError, read_printout  # noqa: E402

# name, bench, figure, low, high, format
TARGETS = (
    ("cg_code15 (dB)", "rx_tran", "cg_db", 16.5, 20.5),
    ("nf_dsb (dB)", "model", "nf_dsb_db", None, 7.0),
    ("iip3, row (dBm)", "model", "iip3_dbm", -14.0, None),
    ("iip3, phased (dBm)", "model", "iip3_phased_dbm", -14.0, None),
    ("iip3, in phase (dBm)", "model", "iip3_inphase_dbm", -14.0, None),
    ("s11 (dB)", "s11", "s11_db", None, -10.0),
    ("power (mW)", "rx_tran", "power_mw", None, 25.0),
)
POWER_CORNER = "tt"
# the file in which each bench prints its figures as "name = value", below the run's own folder
PRINTOUTS = {"rx_tran": "post.log", "s11": "run.log", "model": "command.log"}


class RunError(Exception):
    pass


def figure(folder, corner, bench, key):
    log = Path(folder) / corner / "spec" / bench / corner / PRINTOUTS[bench]
    try:
        return read_printout(log, [key])[key]
    except ResultLineError as error:
        raise RunError(f"{corner} {bench}: {error}") from None


def misses(value, low, high):
    return (low is not None and value < low) or (high is not None and value > high)


def bound(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def worst(values, low, high):
    """Condition and value nearest to failing, or furthest past its bound."""
    def margin(item):
        value = item[1]
        sides = [value - low] if low is not None else []
        sides += [high - value] if high is not None else []
        return min(sides)
    return min(values.items(), key=margin)


def table(folder, corners, view):
    lines = [f"centring targets, {view}", "",
             "| Row | Target | " + " | ".join(corners) + " | Worst |",
             "|---|---|" + "---|" * (len(corners) + 1)]
    failures, missed = [], []
    for name, bench, key, low, high in TARGETS:
        values, cells = {}, []
        for corner in corners:
            if key == "power_mw" and corner != POWER_CORNER:
                cells.append("")
                continue
            try:
                values[corner] = figure(folder, corner, bench, key)
            except RunError as error:
                failures.append(str(error))
                cells.append("failed")
                continue
            flag = " *" if misses(values[corner], low, high) else ""
            cells.append(f"{values[corner]:.2f}{flag}")
        worst_cell = ""
        if values:
            corner, value = worst(values, low, high)
            worst_cell = f"{value:.2f} ({corner})"
            if misses(value, low, high):
                missed.append(name)
        lines.append(f"| {name} | {bound(low, high)} | " + " | ".join(cells) + f" | {worst_cell} |")
    lines.append("")
    lines.append("* misses its target")
    lines.append("every run gave its figures" if not failures else "runs that gave no figure:")
    lines += [f"  {failure}" for failure in failures]
    lines.append("targets missed: " + (", ".join(missed) if missed else "none"))
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--view", default="extracted core")
    arguments = parser.parse_args(argv)
    lines, failures = table(arguments.folder, arguments.corners, arguments.view)
    text = "\n".join(lines) + "\n"
    print(text, end="")
    Path(arguments.folder, "table.md").write_text(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
