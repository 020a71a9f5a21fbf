"""Reading and writing the receiver's SPICE netlists for the command benches."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "squall_rx"
RECEIVER = ROOT / "cells" / "squall_rx.sp"


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_subckts(lines):
    subckts = {}
    outside = []
    current = None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = tokens[1].lower()
            ports = [t.lower() for t in tokens[2:] if "=" not in t]
            subckts[current] = {"line": line, "ports": ports, "body": []}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            subckts[current]["body"].append(line)
        elif keyword != ".end":
            outside.append(line)
    return subckts, outside


def children(subckts, name):
    found = []
    for line in subckts[name]["body"]:
        tokens = line.split()
        if tokens[0].lower().startswith("x"):
            model = [t for t in tokens if "=" not in t][-1].lower()
            if model in subckts:
                nodes = [t.lower() for t in tokens[1:1 + len(subckts[model]["ports"])]]
                found.append((tokens[0].lower(), model, nodes))
    return found


def top_cell(subckts):
    used = {model for name in subckts for _, model, _ in children(subckts, name)}
    tops = [name for name in subckts if name not in used]
    if len(tops) != 1:
        raise NetlistError(f"expected one top cell, found {tops or 'none'}")
    return tops[0]


def write_netlist(subckts, outside):
    text = list(outside)
    for name, subckt in subckts.items():
        text.append(subckt["line"])
        text += subckt["body"]
        text.append(f".ends {name}")
    return "\n".join(text)


def read_with_includes(path, seen=()):
    path = Path(path).resolve()
    if path in seen:
        raise NetlistError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include":
            lines += read_with_includes(path.parent / tokens[1].strip("'\""), seen + (path,))
        else:
            lines.append(line)
    return lines


def receiver(netlist, schematic=RECEIVER, top=TOP):
    """The receiver's subcircuits, with the cell that signoff gives in place of the project's."""
    subckts, _ = parse_subckts(logical_lines("\n".join(read_with_includes(schematic))))
    given, outside = parse_subckts(logical_lines(netlist.read_text()))
    if not given:
        raise NetlistError(f"{netlist} holds no subcircuit")
    subckts.update(given)
    if top not in subckts:
        raise NetlistError(f"{schematic} holds no {top}")

    reached = set()
    pending = [top]
    while pending:
        name = pending.pop()
        if name not in reached:
            reached.add(name)
            pending += [model for _, model, _ in children(subckts, name)]
    missing = set(given) - reached
    if missing:
        raise NetlistError(f"the receiver does not use {', '.join(sorted(missing))}")
    return {name: subckts[name] for name in subckts if name in reached}, outside

