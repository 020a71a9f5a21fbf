import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from squall.loopgain import LoopGainError, margin, read_wrdata, tian, worst  # noqa: E402
from squall.netlist import (TOP, NetlistError as BenchError, children, logical_lines,  # noqa: E402,F401
                            parse_subckts, read_with_includes, receiver, top_cell, write_netlist)

# each loop by the nets that its feedback resistors join, output side first, named as in
# the receiver's top level; a net inside a cell is its instance path and name joined by
# underscores, which is also how extraction names it
LOOPS = [
    ("lnta_stage1", (("s1_p", "in1_p"), ("s1_n", "in1_n"))),
    ("lnta_stage2", (("ln_p", "s1_p"), ("ln_n", "s1_n"))),
    ("gm_selfbias", (("gm_p", "gate_p"), ("gm_n", "gate_n"))),
    # header loops are single-ended, broken at the series resistor from each amplifier to its gate
    ("header_lnta1", (("xloops_xlnta1_drive", "hg_lnta1"),)),
    ("header_lnta2", (("xloops_xlnta2_drive", "hg_lnta2"),)),
    ("header_gm", (("xloops_xgm_drive", "hg_gm"),)),
]
# from 1 kHz, because a header loop in triode crosses over far below the LNTA loops
SWEEP = "dec 20 1k 200g"
ROOT = Path(__file__).resolve().parents[1]
BALUN = ROOT / "benches" / "parts" / "balun.sp"
IF_LOAD = ROOT / "benches" / "parts" / "if_load.sp"


def net_name(subckts, top, chain, node):
    """Simulator name of a node of the cell at the end of chain, with the top placed as xdut."""
    levels = [("xdut", top, subckts[top]["ports"])] + chain
    for depth in range(len(levels) - 1, -1, -1):
        ports = subckts[levels[depth][1]]["ports"]
        if node not in ports:
            return ".".join([level[0] for level in levels[:depth + 1]] + [node])
        node = levels[depth][2][ports.index(node)]
    return node


def is_resistor(tokens, subckts):
    if tokens[0].lower().startswith("r"):
        return True
    model = [t for t in tokens if "=" not in t][-1].lower()
    return tokens[0].lower().startswith("x") and model not in subckts and "__res_" in model


def flat_name(path, node):
    return "_".join([instance for instance, _ in path] + [node])


def resistors(subckts, top):
    """Every resistor under the top cell as (path, subckt, line index, terminal nets).

    The path is a list of (instance, model) from the top down, and each terminal net is given by
    its flat name, the name of the highest level that the net reaches.
    """
    found = []

    def walk(name, path, names):
        for index, line in enumerate(subckts[name]["body"]):
            tokens = line.split()
            if is_resistor(tokens, subckts):
                nets = [names.get(t.lower(), flat_name(path, t.lower())) for t in tokens[1:3]]
                found.append((path, name, index, nets))
        for instance, model, nodes in children(subckts, name):
            ports = subckts[model]["ports"]
            inner = {port: names.get(node, flat_name(path, node)) for port, node in zip(ports, nodes)}
            walk(model, path + [(instance, model)], inner)

    walk(top, [], {port: port for port in subckts[top]["ports"]})
    return found


def insert_probes(subckts, top, loop, sides):
    """Break each feedback resistor of a loop at its output side and add Tian's probes there.

    Returns the instance path of the cell that holds the probes and, for each side, the probe's
    name and the simulator name of the output net. A cell on the way must be used once only,
    because a probe added to it would appear in every copy.
    """
    found = resistors(subckts, top)
    holders = set()
    probes = []
    for side, (output, feedback) in enumerate(sides):
        matches = [r for r in found if sorted(r[3]) == sorted([output, feedback])]
        if len(matches) != 1:
            raise BenchError(f"{loop}: {len(matches)} resistors join {output} and {feedback}")
        path, cell, index, nets = matches[0]
        for _, model in path:
            uses = sum(1 for name in subckts for _, child, _ in children(subckts, name) if child == model)
            if uses != 1:
                raise BenchError(f"{loop}: {model} is used {uses} times, so a probe in it would repeat")
        holders.add(tuple(path))
        body = subckts[cell]["body"]
        tokens = body[index].split()
        position = 1 + nets.index(output)
        node = tokens[position].lower()
        probe = f"{loop}_{side}"
        tokens[position] = f"tian_{probe}"
        body[index] = " ".join(tokens)
        # the voltage source's negative node is the stage output, the driving side of the break
        body.append(f"vtian_{probe} tian_{probe} {node} dc 0 ac 0")
        body.append(f"itian_{probe} 0 {node} dc 0 ac 0")
        probes.append((probe, simulator_name(subckts, top, path, node)))
    if len(holders) != 1:
        raise BenchError(f"{loop}: the two sides sit in different cells")
    path = ".".join(["xdut"] + [instance for instance, _ in matches[0][0]])
    return path, probes


def simulator_name(subckts, top, path, node):
    """ngspice name of a node of the cell at the end of path, with the top placed as xdut."""
    chain = []
    for instance, model in path:
        parent = chain[-1][1] if chain else top
        nodes = next(n for i, m, n in children(subckts, parent) if i == instance)
        chain.append((instance, model, nodes))
    return net_name(subckts, top, chain, node)


def bench_lines(ports):
    if ports != ["rf_p", "rf_n", "lo_p", "lo_n", "if_p", "if_n", "gain3", "gain2", "gain1", "gain0", "vdd", "vss"]:
        raise BenchError(f"no bench connection for the ports {' '.join(ports)}")
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0",
             "vport src 0 dc 0", "rport src port 50", "xbalun port rf_p rf_n 0 balun",
             "xif_load if_p if_n if_load"]
    # lo generator through dc blocks, at rest, so the quad sits at its balanced point
    for side in ("p", "n"):
        lines += [f"rlo_{side} lo_emf_{side} lo_{side} 50", f"clo_{side} lo_emf_{side} 0 100p"]
    # code 15, the shunt off, where the transconductor loop has its most gain
    lines.append("vgain gain_drive 0 {vdd}")
    lines += [f"rgain{bit} gain_drive gain{bit} 1k" for bit in range(4)]
    return lines


def run_plan(probes):
    plan = []
    for loop, path, sides in probes:
        for mode in (("dm", "cm") if len(sides) == 2 else ("se",)):
            for run in ("volt", "curr"):
                plan.append((loop, path, sides, mode, run, f"{loop}_{mode}_{run}.txt"))
    return plan


def vector_names(path, sides):
    return [f"v({net})" for _, net in sides] + [f"i(v.{path}.vtian_{probe})" for probe, _ in sides]


def control_lines(plan):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for loop, path, sides, mode, run, filename in plan:
        for side, (probe, _) in enumerate(sides):
            phase = 180 if (mode == "dm" and side == 1) else 0
            for kind in ("v", "i"):
                on = (kind == "v") == (run == "volt")
                device = f"@{kind}.{path}.{kind}tian_{probe}"
                lines.append(f"alter {device}[acmag] = {1 if on else 0}")
                lines.append(f"alter {device}[acphase] = {phase}")
        lines.append(f"ac {SWEEP}")
        lines.append(f"wrdata {filename} {' '.join(vector_names(path, sides))}")
        for probe, _ in sides:
            for kind in ("v", "i"):
                lines.append(f"alter @{kind}.{path}.{kind}tian_{probe}[acmag] = 0")
    lines += [".endc", ".end"]
    return lines


def loop_gains(workdir, plan):
    runs = {}
    for loop, path, sides, mode, run, filename in plan:
        names = vector_names(path, sides)
        freq, vectors = read_wrdata(workdir / filename, names)
        if mode == "se":
            voltage, current = vectors[names[0]], vectors[names[1]]
        else:
            sign = -1 if mode == "dm" else 1
            voltage = (vectors[names[0]] + sign * vectors[names[1]]) / 2
            current = (vectors[names[2]] + sign * vectors[names[3]]) / 2
        runs[(loop, mode, run)] = (freq, voltage, current)

    margins = {}
    for loop, mode in sorted({(loop, mode) for loop, mode, _ in runs}, key=str):
        freq, v_volt, b_volt = runs[(loop, mode, "volt")]
        freq_curr, v_curr, b_curr = runs[(loop, mode, "curr")]
        if freq.shape != freq_curr.shape or (freq != freq_curr).any():
            raise LoopGainError(f"{loop} {mode}: the two probe runs have different sweeps")
        margins[f"{loop}_{mode}"] = margin(freq, tian(v_volt, b_volt, v_curr, b_curr))
    return margins


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"stability: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        subckts, outside = receiver(netlist)
        top = TOP
        probes = []
        for loop, sides in LOOPS:
            path, named = insert_probes(subckts, top, loop, sides)
            probes.append((loop, path, named))

        plan = run_plan(probes)
        deck = [f"stability of {top} by tian's method",
                f".include {header}",
                f".include {BALUN}",
                f".include {IF_LOAD}",
                write_netlist(subckts, outside),
                f"xdut {' '.join(subckts[top]['ports'])} {top}"]
        deck += bench_lines(subckts[top]["ports"])
        deck += control_lines(plan)
        deck_path = workdir / "stability.sp"
        deck_path.write_text("\n".join(deck) + "\n")

        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=workdir,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (workdir / "stability.log").write_text(log)
        errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
        if result.returncode != 0 or errors:
            raise BenchError(f"ngspice failed ({result.returncode}): {errors[:3]}, see {workdir / 'stability.log'}")

        margins = loop_gains(workdir, plan)
    except (BenchError, LoopGainError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1

    for key, result in margins.items():
        print(f"pm_{key}_deg = {result.phase_margin_deg:.2f}")
        print(f"peak_{key}_db = {result.peak_gain_db:.2f}")
        if result.crossover_hz is not None:
            print(f"fc_{key}_ghz = {result.crossover_hz / 1e9:.3f}")
    name, result = worst(margins)
    print(f"worst loop is {name}")
    print(f"phase_margin_deg = {result.phase_margin_deg:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
