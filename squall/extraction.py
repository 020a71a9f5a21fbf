"""The drawn core's extracted netlist with its parallel fingers merged into kit instances.

Magic writes every finger as its own device. Fingers with the same four nets (drain and source in
either order), model, size and junction geometry are one kit instance with m and mult both set to
the count: m multiplies the device, and mult enters only the kit's mismatch, which scales with
1/sqrt(l w mult). Summing the width into one finger instead changes the model's evaluation.

Resistors and MIM caps keep Magic's lines, which already call the kit's subcircuits: a
res_high_po of fixed width (two ends and the guard ring as its body, and l) and a cap_mim_m3_1
(top plate first, then w and l). Each is checked against that form and never merged.
"""

import argparse
import re
import sys
from pathlib import Path

from squall.netlist import NetlistError, logical_lines, parse_subckts, read_with_includes

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
GEOMETRY = ("w", "l")
JUNCTIONS = ("ad", "pd", "as", "ps")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*$")
# kit passives by model, with their terminal count and the sizes that the line must give
PASSIVES = {
    re.compile(r"sky130_fd_pr__res_high_po_(0p35|0p69|1p41|2p85|5p73)$", re.IGNORECASE): (3, ("l",)),
    re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.IGNORECASE): (2, ("w", "l")),
}


def device(line):
    """Nets, model and parameters of one MOS line, or None for any other element."""
    tokens = line.split()
    positional = [t for t in tokens if "=" not in t]
    model = positional[-1]
    if not tokens[0].lower().startswith("x") or not MOS_MODEL.match(model):
        return None
    if len(positional) != 6 or positional != tokens[:6]:
        raise NetlistError(f"a MOS line needs four nets before its model and parameters: {line}")
    parameters = {}
    for token in tokens[6:]:
        key, _, value = token.partition("=")
        if not key or not NUMBER.match(value):
            raise NetlistError(f"unreadable parameter {token!r} in: {line}")
        parameters[key.lower()] = value
    missing = [key for key in GEOMETRY + JUNCTIONS if key not in parameters]
    if missing:
        raise NetlistError(f"a MOS line without {', '.join(missing)}: {line}")
    if {"m", "mult"} & set(parameters):
        raise NetlistError(f"a MOS line that is already multiplied: {line}")
    drain, gate, source, body = (net.lower() for net in tokens[1:5])
    return {"name": tokens[0], "drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, "parameters": parameters}


def passive(line):
    """Terminal nets of a kit resistor or MIM line in Magic's form; any other line fails."""
    tokens = line.split()
    positional = [t for t in tokens if "=" not in t]
    model = positional[-1]
    for pattern, (terminals, sizes) in PASSIVES.items():
        if pattern.match(model):
            break
    else:
        raise NetlistError(f"an element the merge does not know: {line}")
    if len(positional) != terminals + 2 or positional != tokens[:terminals + 2]:
        raise NetlistError(f"a {model} line needs {terminals} nets before its model: {line}")
    parameters = dict(token.partition("=")[::2] for token in tokens[terminals + 2:])
    missing = [key for key in sizes if not NUMBER.match(parameters.get(key, ""))]
    if missing:
        raise NetlistError(f"a {model} line without a size {', '.join(missing)}: {line}")
    return [net.lower() for net in tokens[1:terminals + 1]]


def group_key(finger):
    p = finger["parameters"]
    ends = sorted([(finger["drain"], p["ad"], p["pd"]), (finger["source"], p["as"], p["ps"])])
    others = tuple(sorted((k, v) for k, v in p.items() if k not in JUNCTIONS))
    return finger["model"].lower(), finger["gate"], finger["body"], tuple(ends), others


def instance_line(name, key, count):
    model, gate, body, ends, others = key
    (drain, ad, pd), (source, as_, ps) = ends
    parameters = [f"{k}={v}" for k, v in others]
    parameters += [f"ad={ad}", f"pd={pd}", f"as={as_}", f"ps={ps}", f"m={count}", f"mult={count}"]
    return " ".join([name, drain, gate, source, body, model] + parameters)


def merge(text, cell, ports):
    """The extracted cell as a subcircuit named cell, with the given ports and merged fingers."""
    subckts, outside = parse_subckts(logical_lines(text))
    if len(subckts) != 1:
        raise NetlistError(f"the extraction holds {len(subckts)} subcircuits, not one")
    if [line for line in outside if not line.lower().startswith(".end")]:
        raise NetlistError(f"lines outside the subcircuit: {outside[0]}")
    body = next(iter(subckts.values()))["body"]

    groups = {}
    kept = []
    nets = set()
    for line in body:
        kind = line[0].lower()
        if kind not in "xcr":
            raise NetlistError(f"an element the merge does not know: {line}")
        finger = device(line) if kind == "x" else None
        if finger is None:
            kept.append(line)
            if kind == "x":
                nets.update(passive(line))
            else:
                nets.update(t.lower() for t in line.split()[1:3])
            continue
        nets.update((finger["drain"], finger["gate"], finger["source"], finger["body"]))
        groups.setdefault(group_key(finger), []).append(finger)
    if not groups:
        raise NetlistError("the extraction holds no MOS device")
    absent = [port for port in ports if port.lower() not in nets]
    if absent:
        raise NetlistError(f"no net of the extraction is named after the port {', '.join(absent)}")

    lines = [f".subckt {cell} {' '.join(ports)}"]
    for index, (key, fingers) in enumerate(groups.items()):
        lines.append(instance_line(f"X{index}", key, len(fingers)))
    lines += kept
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n", sum(len(f) for f in groups.values()), len(groups)


def schematic_ports(path, cell):
    subckts, _ = parse_subckts(logical_lines("\n".join(read_with_includes(path))))
    if cell not in subckts:
        raise NetlistError(f"{path} holds no subcircuit {cell}")
    return subckts[cell]["ports"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path, help="Magic's flat netlist")
    parser.add_argument("schematic", type=Path, help="the cell's schematic, for its name and port order")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="rf_core")
    arguments = parser.parse_args(argv)
    try:
        ports = schematic_ports(arguments.schematic, arguments.cell)
        text, fingers, instances = merge(arguments.extracted.read_text(), arguments.cell, ports)
    except (NetlistError, OSError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(f"* {arguments.cell}: Magic's extraction of the drawn core with parallel "
                                f"fingers merged, written by squall/extraction.py\n" + text)
    print(f"{arguments.cell}: {fingers} fingers in {instances} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
