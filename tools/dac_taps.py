#!/usr/bin/env python3
"""Place the gain DAC string taps from the kit model's triode conductance at tt.

Ron is taken across the two Gm outputs with the sense resistors of
cells/gain_shunt.sp in parallel. The share of the Gm current that reaches the
quad is x/(1+x) with x = G/(2 g), where g is the triode conductance and G the
quad side's conductance a side. G is fitted to the conversion range of the
whole receiver, so the figure it stands for is the gain in conversion rather
than the static small-signal one. The lower taps sit below the replica's own
gate-source voltage, so the replica gate joins the string part way up and its
drain is the string bottom (tap 14).
"""

import argparse
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "cells" / "dac_string.sp"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

# from simulation at tt; after a change to the quad or the transconductor, run
# rx_tran at codes 0 and 15 (--at code=0), refit with --fit RANGE_DB, and enter the result here
QUAD_CONDUCTANCE = 15.4e-3
GM_OUTPUT_V = 0.454
STRING_CURRENT = 19.5e-6

# placement, in conversion at tt
# the range is 1.5 dB lower at ss_cold; the top tap keeps 0.1 V across the string source there
RANGE_DB = 18.0
TOP_MAX = 1.37

REPLICA_WIDTH = 2.0
REPLICA_LENGTH = 0.15
WIDTHS = (2.85, 5.73)
MIN_LENGTH = 3.0
MIN_SEGMENT = 300.0
CAL_LENGTHS = (10.0, 30.0)
DELTA = 2e-3


def run_ngspice(deck, folder, name):
    # the kit's models need its compatibility mode, which ngspice reads from the run folder
    (pathlib.Path(folder) / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")


def read_columns(path, count):
    data = np.atleast_2d(np.loadtxt(path))
    if data.shape[1] < 2 * count:
        sys.exit(f"unexpected data in {path}")
    return [data[:, 2 * k + 1] for k in range(count)], data[:, 0]


def deck_header(pdk_root):
    return (f".lib {pdk_root}/{LIBRARY} tt\n"
            f".include {ROOT / 'cells' / 'gain_shunt.sp'}\n"
            ".temp 27\n")


def replica_line(drain, gate):
    width = REPLICA_WIDTH
    return (f"xmrep {drain} {gate} sense vss sky130_fd_pr__nfet_01v8_lvt w={width} "
            f"l={REPLICA_LENGTH} ad={0.29 * width:.3g} as={0.29 * width:.3g} "
            f"pd={2 * width + 0.58:.3g} ps={2 * width + 0.58:.3g}")


def sweep_triode(folder, pdk_root, args):
    cal = []
    for k, width in enumerate(WIDTHS):
        for j, length in enumerate(CAL_LENGTHS):
            cal.append(f"vcal{k}_{j} c{k}_{j} 0 1")
            cal.append(f"xcal{k}_{j} c{k}_{j} 0 0 sky130_fd_pr__res_high_po w={width} l={length}")
    probes = " ".join(f"i(vcal{k}_{j})" for k in range(len(WIDTHS))
                      for j in range(len(CAL_LENGTHS)))
    deck = (
        "dac tap generator, triode sweep\n" + deck_header(pdk_root) +
        f"va a 0 {args.v_out + DELTA / 2}\n"
        f"vb b 0 {args.v_out - DELTA / 2}\n"
        "vg gate 0 0\n"
        f"isense 0 sense {args.current}\n"
        "xshunt a b gate sense 0 gain_shunt\n" + "\n".join(cal) + "\n"
        ".control\n"
        f"dc vg 0 {args.v_max} 1m\n"
        "wrdata triode.txt i(va) i(vb)\n"
        "op\n"
        f"wrdata cal.txt {probes}\n"
        ".endc\n.end\n")
    run_ngspice(deck, folder, "triode")

    (current_a, current_b), gate = read_columns(pathlib.Path(folder) / "triode.txt", 2)
    conductance = (current_b - current_a) / 2 / DELTA

    # res_high_po is linear in length, head resistance included
    currents, _ = read_columns(pathlib.Path(folder) / "cal.txt", len(WIDTHS) * len(CAL_LENGTHS))
    fits = {}
    for k, width in enumerate(WIDTHS):
        short = -1 / currents[2 * k][0]
        long = -1 / currents[2 * k + 1][0]
        slope = (long - short) / (CAL_LENGTHS[1] - CAL_LENGTHS[0])
        fits[width] = (short - slope * CAL_LENGTHS[0], slope)
    return gate, conductance, fits


def replica_gate(folder, pdk_root, args, bottom):
    deck = (
        "dac tap generator, replica\n" + deck_header(pdk_root) +
        f"va a 0 {args.v_out}\nvb b 0 {args.v_out}\n"
        f"vbot bottom 0 {bottom}\n"
        "vref ref 0 1\n"
        "xshunt a b 0 sense 0 gain_shunt\n" +
        replica_line("bottom", "ref").replace(" vss ", " 0 ") + "\n"
        ".control\n"
        f"dc vref {args.v_out} {args.v_max} 0.5m\n"
        "wrdata replica.txt i(vbot)\n"
        ".endc\n.end\n")
    run_ngspice(deck, folder, "replica")
    (current,), gate = read_columns(pathlib.Path(folder) / "replica.txt", 1)
    current = -current
    if current[-1] < args.current or current[0] > args.current:
        sys.exit("the replica current never crosses the string current")
    return float(np.interp(args.current, current, gate))


def eta_of(conductance, quad):
    x = quad / conductance / 2
    return x / (1 + x)


def size_segment(resistance, fits):
    for width in WIDTHS:
        offset, slope = fits[width]
        length = (resistance - offset) / slope
        if length >= MIN_LENGTH or width == WIDTHS[-1]:
            if length < 1.0:
                sys.exit(f"a segment of {resistance:.0f} ohm is too short for res_high_po")
            length = round(length, 2)
            return width, length, offset + slope * length
    raise AssertionError("no width tried")


def place_taps(gate, conductance, args):
    if np.any(np.diff(conductance) < -1e-9):
        sys.exit("the triode conductance falls as its gate rises")
    eta = eta_of(conductance, args.quad_conductance)
    codes = np.arange(14, -1, -1)
    targets = eta[0] * 10 ** (-(15 - codes) * args.range_db / 15 / 20)
    if targets[-1] < eta[-1]:
        sys.exit("code 0 needs more conductance than the sweep reaches")
    taps = np.interp(targets[::-1], eta[::-1], gate[::-1])[::-1]
    if taps[-1] > args.top_max:
        sys.exit(f"code 0 needs {taps[-1]:.3f} V, above the {args.top_max} V allowed at tt")
    return codes, taps, eta[0]


def build_string(codes, taps, ref, args, fits):
    nodes = [(f"tap{code}", voltage) for code, voltage in zip(codes, taps)]
    nearest = min(nodes, key=lambda node: abs(node[1] - ref))
    if abs(nearest[1] - ref) / args.current < MIN_SEGMENT:
        # too short to draw, so the replica gate takes the tap and every tap
        # moves by the few millivolts between them
        gate_node = nearest[0]
    else:
        gate_node = "ref"
        nodes.append(("ref", ref))
    nodes.sort(key=lambda node: node[1])

    segments = []
    for (lower, v_lower), (upper, v_upper) in zip(nodes[:-1], nodes[1:]):
        width, length, actual = size_segment((v_upper - v_lower) / args.current, fits)
        segments.append((upper, lower, width, length, actual))

    # tap voltages as drawn, counted from the replica gate
    drawn = {gate_node: ref}
    index = [name for name, _ in nodes].index(gate_node)
    for upper, lower, _, _, actual in segments[index:]:
        drawn[upper] = drawn[lower] + actual * args.current
    for upper, lower, _, _, actual in reversed(segments[:index]):
        drawn[lower] = drawn[upper] - actual * args.current
    return gate_node, segments, drawn


def write_netlist(path, gate_node, segments, args):
    lines = [
        "* generated by python3 tools/dac_taps.py, do not edit",
        f"* tt, quad side {args.quad_conductance * 1e3:g} mS, string {args.current * 1e6:g} uA, "
        f"range {args.range_db:g} dB, gm output {args.v_out:g} V",
        "",
        ".subckt dac_string " + " ".join(f"tap{code}" for code in range(15)) + " sense vss",
        replica_line("tap14", gate_node),
    ]
    for upper, lower, width, length, _ in reversed(segments):
        lines.append(f"xr_{upper}_{lower} {upper} {lower} vss sky130_fd_pr__res_high_po "
                     f"w={width} l={length}")
    lines.append(".ends dac_string")
    path.write_text("\n".join(lines) + "\n")


def print_table(codes, drawn, gate, conductance, eta_top, gate_node, segments, args):
    print(f"code 15: gate at vss, eta {eta_top:.4f}")
    print(f"replica gate on {gate_node} at {drawn[gate_node]:.4f} V")
    print(f"{'code':>4} {'vgate V':>8} {'g mS':>8} {'eta':>7} {'gain dB':>8} {'step dB':>8}")
    previous = 0.0
    for code in codes:
        voltage = drawn[f"tap{code}"]
        g = float(np.interp(voltage, gate, conductance))
        value = eta_of(g, args.quad_conductance)
        gain = 20 * np.log10(value / eta_top)
        print(f"{code:4d} {voltage:8.4f} {g * 1e3:8.3f} {value:7.4f} {gain:8.2f} "
              f"{previous - gain:8.2f}")
        previous = gain
    print(f"{'segment':>14} {'ohm':>8} {'w um':>6} {'l um':>7}")
    for upper, lower, width, length, actual in reversed(segments):
        print(f"{upper + '-' + lower:>14} {actual:8.0f} {width:6.2f} {length:7.2f}")


def fit_quad(gate, conductance, drawn, measured_db):
    g_top = conductance[0]
    g_bottom = float(np.interp(drawn["tap0"], gate, conductance))

    def range_db(quad):
        return 20 * np.log10(eta_of(g_top, quad) / eta_of(g_bottom, quad))

    low, high = 1e-4, 1.0
    if not range_db(high) < measured_db < range_db(low):
        sys.exit(f"no quad conductance gives a range of {measured_db} dB")
    for _ in range(60):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if range_db(middle) > measured_db else (low, middle)
    return middle


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--range-db", type=float, default=RANGE_DB,
                        help="code 0 below code 15 (dB)")
    parser.add_argument("--quad-conductance", type=float, default=QUAD_CONDUCTANCE,
                        help="quad side conductance a side (S)")
    parser.add_argument("--current", type=float, default=STRING_CURRENT,
                        help="string current at tt as the source in cells/dac.sp delivers it (A)")
    parser.add_argument("--v-out", type=float, default=GM_OUTPUT_V,
                        help="Gm output voltage, the triode source (V)")
    parser.add_argument("--top-max", type=float, default=TOP_MAX,
                        help="highest tap allowed at tt (V)")
    parser.add_argument("--fit", type=float, metavar="RANGE_DB",
                        help="print the quad conductance that gives this measured range with "
                             "the taps of these settings, and write nothing")
    parser.add_argument("--v-max", type=float, default=1.8,
                        help="end of the gate sweep (V)")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("PDK_ROOT is not set")

    with tempfile.TemporaryDirectory() as folder:
        gate, conductance, fits = sweep_triode(folder, pdk_root, args)
        codes, taps, eta_top = place_taps(gate, conductance, args)
        ref = replica_gate(folder, pdk_root, args, taps[0])
    if not taps[0] < ref < taps[-1]:
        sys.exit(f"the replica gate at {ref:.3f} V lies outside the taps")

    gate_node, segments, drawn = build_string(codes, taps, ref, args, fits)
    if args.fit is not None:
        quad = fit_quad(gate, conductance, drawn, args.fit)
        print(f"QUAD_CONDUCTANCE = {quad:.4g}")
        return
    write_netlist(args.output, gate_node, segments, args)
    print_table(codes, drawn, gate, conductance, eta_top, gate_node, segments, args)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
