"""The result line that signoff sim prints for each run, such as
"rx_tran tt code=7.0: rf_port_mv=2.7, cg_db=7.3954"."""

import math
from pathlib import Path


class ResultLineError(ValueError):
    pass


def _same_settings(found, wanted):
    if found.keys() != wanted.keys():
        return False
    for name, value in wanted.items():
        try:
            if float(found[name]) != float(value):
                return False
        except ValueError:
            if found[name] != str(value):
                return False
    return True


def _matches(head, bench, corner, settings):
    words = head.split()
    if len(words) < 2 or words[0] != bench:
        return False
    if corner is not None and words[1] != corner:
        return False
    if settings is None:
        return True
    found = {}
    for word in words[2:]:
        name, _, value = word.partition("=")
        found[name] = value
    return _same_settings(found, settings)


def read_figures(log, bench, corner=None, settings=None, needed=()):
    """Figures of the one result line of bench in a signoff sim log, as floats.

    A corner of None takes any corner, and settings of None any settings. Otherwise the line's
    settings must be exactly those given, compared as numbers where they are numbers.
    """
    try:
        text = Path(log).read_text()
    except FileNotFoundError:
        raise ResultLineError(f"no log {log}") from None
    except OSError as error:
        raise ResultLineError(f"cannot read {log}: {error}") from None

    lines = []
    for line in text.splitlines():
        head, colon, tail = line.partition(":")
        if colon and _matches(head, bench, corner, settings):
            lines.append(tail)
    if len(lines) != 1:
        raise ResultLineError(f"{len(lines)} result lines in {log}")

    values = {}
    for pair in lines[0].split(","):
        key, equals, value = pair.strip().partition("=")
        if not equals or not key:
            raise ResultLineError(f"cannot read '{pair.strip()}' in {log}")
        if key in values:
            raise ResultLineError(f"{key} twice in {log}")
        try:
            values[key] = float(value)
        except ValueError:
            raise ResultLineError(f"{key} is not a number in {log}") from None
        if not math.isfinite(values[key]):
            raise ResultLineError(f"{key} is {value} in {log}")

    for key in needed:
        if key not in values:
            raise ResultLineError(f"no {key} in {log}")
    return values


def read_printout(path, names):
    """Figures that a bench printed once each as "name = number", for the names asked."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise ResultLineError(f"no printout {path}") from None
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise ResultLineError(f"{name} twice in {path}")
        try:
            found[name] = float(value)
        except ValueError:
            raise ResultLineError(f"{name} is not a number in {path}") from None
        if not math.isfinite(found[name]):
            raise ResultLineError(f"{name} is {value.strip()} in {path}")
    for name in names:
        if name not in found:
            raise ResultLineError(f"no {name} in {path}")
    return found
