"""DSB noise figure estimate of the noise block bench, from its .noise and transient files.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
quad's share is an estimate from .noise in static LO states. The figure is

    F = 1 + N_rf / N_src + 2 S_tail / (|H|^2 N_src) + ((1 - d) S_hard + d S_bal) / (|Z|^2 N_src)

N_src, N_rf    noise of the 50 ohm source, and of the balun, LNTA, Gm and shunt, in the
               differential current into the quad (A^2/Hz), summed over both sidebands
               (f_LO - f_IF and f_LO + f_IF), one switch of each pair on
S_tail         white part of the quad tails' noise at the IF output (V^2/Hz), one switch of
               each pair on; a tail's current is converted like the signal, from both sidebands,
               and its flicker at the IF is commutated away from the IF
S_hard, S_bal  switches, loads and LO buffer at the IF output (V^2/Hz, flicker included), one
               switch of each pair on, and with both pairs balanced
H              static transimpedance from the quad input current to the IF output, at the IF
Z              conversion transimpedance from the quad input current at f_RF to the IF output,
               taken from the transient with the LO running
d              fraction of the LO period in transition, from c = |Z| / |H| = (2/pi) sinc(d/2)

The source and every device are referred to the same quad input current, so F is the DSB
figure at the 50 ohm port. The bench's LO generator, IF load and ideal bias references are
left out.
"""

import math
import os
import sys

from squall.measure import MeasureError, read_wrdata, tone

RF_HZ = 2.41e9
IF_HZ = 10e6
WINDOW_S = (50e-9, 150e-9)
SOURCE = "rsrc"
RF_BLOCKS = ("xbalun", "xlnta", "xgm", "xshunt")
QUAD_BLOCKS = ("xquad", "xlo")
TAIL_INSTANCE = "xmtail"
FLICKER_SUFFIXES = (".1overf", "_1overf")


def read_noise(path):
    """The one row of an ngspice wrdata file of a single-point .noise spectrum."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read noise file {path}: {error}") from None
    if len(lines) != 2:
        raise MeasureError(f"{path}: expected a header and one row, found {len(lines)} lines")
    names, row = lines
    if len(names) != len(row):
        raise MeasureError(f"{path}: {len(row)} values for {len(names)} names")
    try:
        values = [float(value) for value in row]
    except ValueError:
        raise MeasureError(f"{path}: a value is not numeric") from None
    if not all(math.isfinite(value) and value >= 0 for value in values[1:]):
        raise MeasureError(f"{path}: a noise density is negative or not finite")
    columns = dict(zip(names, values))
    for name in ("onoise_spectrum", "inoise_spectrum", f"onoise_{SOURCE}"):
        if name not in columns:
            raise MeasureError(f"{path}: no column {name}")
    return columns


def device_name(column):
    for prefix in ("onoise.", "onoise_"):
        if column.startswith(prefix):
            name = column[len(prefix):]
            # drop the element letter of a device inside a subcircuit (m.xlnta... -> xlnta...)
            if "." in name and name.split(".", 1)[0] in ("m", "r", "c", "d"):
                name = name.split(".", 1)[1]
            return name
    return None


def devices(columns):
    """Noise power of each device and of its flicker part, from density columns in V or A/sqrt(Hz)."""
    noise = [name for name in columns
             if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in noise
              if not any(name != other and name.startswith(other) and name[len(other)] in "._"
                         for other in noise)]
    result = {}
    for total in totals:
        flicker = sum(columns[name] ** 2 for name in noise
                      if name.startswith(total) and name.endswith(FLICKER_SUFFIXES))
        result[device_name(total)] = (columns[total] ** 2, flicker)
    return result


def block_of(device):
    return device.split(".", 1)[0]


def is_tail(device):
    """A quad tail, at any depth below the quad's instance (xquad.xdevices.xmtail_p...)."""
    return block_of(device) == "xquad" and any(
        level.startswith(TAIL_INSTANCE) for level in device.split(".")[1:])


def block_group(device):
    """Part of the figure that a device of the block bench belongs to: rf, quad, tail or none."""
    if block_of(device) in RF_BLOCKS:
        return "rf"
    if block_of(device) in QUAD_BLOCKS:
        return "tail" if is_tail(device) else "quad"
    return None


def transition_fraction(commutation):
    """Fraction d of the LO period spent in transition, from c = (2/pi) sinc(d/2)."""
    target = commutation * math.pi / 2
    if not (math.isfinite(target) and target > 0):
        raise MeasureError(f"a commutation factor of {commutation:.4g} is not a positive number")
    # a quad whose static transimpedance reads low can convert above 2/pi; it is taken as hard-switched
    if target >= 1:
        return 0.0
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        value = math.sin(math.pi * middle) / (math.pi * middle) if middle else 1.0
        low, high = (middle, high) if value > target else (low, middle)
    return 2 * (low + high) / 2


def conversion_transimpedance(columns):
    for name in ("time", "v(if_p)", "v(if_n)", "i(vam_q_p)", "i(vam_q_n)"):
        if name not in columns:
            raise MeasureError(f"waveform file has no column {name}")
    time = columns["time"]
    start, stop = WINDOW_S
    if_amplitude, _ = tone(time, columns["v(if_p)"] - columns["v(if_n)"], IF_HZ, start, stop)
    rf_current, _ = tone(time, (columns["i(vam_q_p)"] - columns["i(vam_q_n)"]) / 2,
                         RF_HZ, start, stop)
    if not (if_amplitude > 0 and rf_current > 0):
        raise MeasureError("the transient has no if or rf tone")
    return if_amplitude / rf_current


def noise_figure(rf_low, rf_high, if_hard, if_balanced, transimpedance, group=block_group):
    """DSB noise factor and each device's part of it, by the formula of this module.

    group names the part of the figure that each device belongs to (rf, quad or tail), or
    None for the bench's own sources and loads.
    """
    static = if_hard["onoise_spectrum"] / if_hard["inoise_spectrum"] \
        if if_hard["inoise_spectrum"] > 0 else 0.0
    if not static > 0:
        raise MeasureError("the static transimpedance at the if is zero")
    commutation = transimpedance / static
    fraction = transition_fraction(commutation)

    low, high = devices(rf_low), devices(rf_high)
    hard, balanced = devices(if_hard), devices(if_balanced)
    source = low[SOURCE][0] + high[SOURCE][0]
    if not source > 0:
        raise MeasureError("the source makes no noise at the quad input")

    parts = {}
    for device in set(low) | set(high):
        if group(device) == "rf":
            parts[device] = (low.get(device, (0, 0))[0] + high.get(device, (0, 0))[0]) / source
    for device in set(hard) | set(balanced):
        if group(device) == "tail":
            total, flicker = hard.get(device, (0, 0))
            parts[device] = 2 * (total - flicker) / static ** 2 / source
        elif group(device) == "quad":
            mixed = ((1 - fraction) * hard.get(device, (0, 0))[0]
                     + fraction * balanced.get(device, (0, 0))[0])
            parts[device] = mixed / transimpedance ** 2 / source
    if not any(group(device) == "rf" for device in parts):
        raise MeasureError("no device of the rf chain is in the rf noise files")
    if not any(group(device) in ("quad", "tail") for device in parts):
        raise MeasureError("no device of the quad is in the if noise files")

    factor = 1 + sum(parts.values())
    rf_factor = 1 + sum(value for device, value in parts.items() if group(device) == "rf")
    return {
        "factor": factor,
        "rf_factor": rf_factor,
        "commutation": commutation,
        "transition": fraction,
        "static_ohm": static,
        "parts": parts,
    }


def report(result, transimpedance):
    factor = result["factor"]
    figures = {
        "nf_dsb_db": 10 * math.log10(factor),
        "nf_rf_chain_db": 10 * math.log10(result["rf_factor"]),
        "commutation": result["commutation"],
        "transition_fraction": result["transition"],
        "conversion_ohm": transimpedance,
        "static_if_ohm": result["static_ohm"],
        "share_source_pct": 100 / factor,
    }
    blocks = {}
    for device, value in result["parts"].items():
        blocks[block_of(device)] = blocks.get(block_of(device), 0) + value
    for block in RF_BLOCKS + QUAD_BLOCKS:
        figures[f"share_{block[1:]}_pct"] = 100 * blocks.get(block, 0) / factor
    ranked = sorted(result["parts"].items(), key=lambda item: -item[1])[:5]
    return figures, [(device, 100 * value / factor) for device, value in ranked]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        noise = [read_noise(os.path.join(folder, name)) for name in
                 ("noise_rf_low.txt", "noise_rf_high.txt",
                  "noise_if_hard.txt", "noise_if_balanced.txt")]
        transimpedance = conversion_transimpedance(
            read_wrdata(os.path.join(folder, "noise_tran.txt")))
        result = noise_figure(*noise, transimpedance)
    except MeasureError as error:
        print(f"noise post: {error}", file=sys.stderr)
        return 1
    figures, ranked = report(result, transimpedance)
    print("note: estimate from .noise of each block in static lo states, weighted by the "
          "commutation of a transient; not a periodic noise analysis")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for device, share in ranked:
        print(f"dominant: {device} {share:.1f} percent of the output noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
