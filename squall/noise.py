"""DSB noise figure estimate at code 15, from .noise in static LO states.

ngspice has no periodic noise analysis and its devices are silent in transient, so the
quad's share is an estimate from .noise in static LO states. The figure is

    F = 1 + N_rf / N_src + 2 |d|^2 S_tail / (|H|^2 N_src) + (|d| / eta)^2 <S_quad> / (|Z|^2 N_src)

    <S_quad> = (1/K) sum over k of S_quad(k/K)

N_src, N_rf    noise of the 50 ohm source, and of the balun, LNTA, Gm and shunt, in the
               differential current into the quad (A^2/Hz), summed over both sidebands
               (f_LO - f_IF and f_LO + f_IF), one switch of each pair on
S_tail         white part of the quad tails' noise at the IF output (V^2/Hz), one switch of
               each pair on; a tail's current is converted like the signal, from both sidebands,
               and its flicker at the IF is commutated away from the IF
S_quad(p)      switches, loads and LO buffer at the IF output (V^2/Hz, flicker included), with
               the quad frozen at phase p of the LO period: its gates are held at the voltages
               that a transient with the LO running gives at that phase
K              number of equally spaced phases, at least 16
H              static transimpedance from the quad input current to the IF output, at the IF,
               one switch of each pair on
Z              conversion transimpedance from the quad input current at f_RF to the IF output,
               taken from the transient with the LO running
d              static current division Z_o / (Z_o + Z_q) at f_RF, one switch of each pair on,
               with Z_o the transconductor, gain shunt and Cc2 seen from the quad sources and
               Z_q the quad's input; N_src and N_rf reach the quad through it
eta            the same division in conversion, |Z_o / (Z_o + Z_q)| with Z_q from the quad's
               transient

The source and every device are referred to the same quad input current, so F is the DSB
figure at the 50 ohm port. The figure is defined with the source at T0 = 290 K, while ngspice
takes every resistor at the circuit temperature, so N_src is scaled by T0 / T_src, with T_src
read from the source's own part of each .noise run. N_src is measured where |d| of the
source's short-circuit current enters the quad, and in conversion eta of it does, hence
(|d| / eta)^2 on the quad's term. A tail is a current at the quad sources beside the
transconductor's, so in conversion it divides by the same eta as the source. S_tail / |H|^2
is the tail's whole current, because H is taken with a test current at the same nodes, hence
|d|^2 on the tails' term. The bench's LO generator, IF load and ideal bias references are left
out. The frozen states convert by Z_K = |(1/K) sum over k of H_k exp(-2 pi j k/K)|, with H_k the
signed static transimpedance at phase k, which checks them against Z.

The noise block bench records no gate waveform. It takes <S_quad> = (1 - t) S_hard + t S_bal,
from one switch of each pair on and both pairs balanced, with t the fraction of the LO period
in transition from c = |Z| / |H| = (2/pi) sinc(t/2). That trapezoid gives the balanced state
more weight than the gate waveform does (Design review, row 47). Its deck has no test current on
the transconductor's side of the ammeters, and its transient records no voltage at the quad
sources, so it measures neither d nor eta. It takes both as 1, which counts the tails' current
whole and holds the quad's terms against the source noise of the static state.
"""

import cmath
import math
import numbers
import os
import sys

import numpy as np

from squall.measure import MeasureError, read_wrdata, tone
from squall.rx_tran import IF_HZ, RF_HZ, WINDOW_S

MIN_PHASES = 16
SOURCE = "rsrc"
SOURCE_OHM = 50.0
STANDARD_KELVIN = 290.0
BOLTZMANN = 1.380649e-23
# a source outside this range is not the bench's 50 ohm resistor at any corner of the range
SOURCE_KELVIN_RANGE = (200.0, 400.0)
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


def check_phases(phases):
    """Number of phases, at least MIN_PHASES and evenly spaced over one period, in periods."""
    count = len(phases)
    if count < MIN_PHASES:
        raise MeasureError(f"{count} phases of the lo period, at least {MIN_PHASES} are needed")
    for index, phase in enumerate(phases):
        if not math.isclose(phase, phases[0] + index / count, abs_tol=1e-9):
            raise MeasureError(f"phase {index} is at {phase:.6g} of the lo period, where {count} "
                               f"evenly spaced phases from {phases[0]:.6g} put it at "
                               f"{phases[0] + index / count:.6g}")
    return count


def gate_phases(time, gate_p, gate_n, lo_hz, window, count=MIN_PHASES):
    """Phases and quad gate voltages at each, averaged over every whole LO period of the window."""
    start, stop = window
    periods = (stop - start) * lo_hz
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.6g} lo periods, not a whole number")
    time = np.asarray(time, dtype=float)
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"the gate waveform ({time[0]:.4g} to {time[-1]:.4g} s) does not cover "
                           f"the window {start:.4g} to {stop:.4g} s")
    phases = [index / count for index in range(count)]
    check_phases(phases)
    cycles = np.arange(round(periods))
    voltages = []
    for phase in phases:
        instants = start + (cycles + phase) / lo_hz
        voltages.append((float(np.mean(np.interp(instants, time, gate_p))),
                         float(np.mean(np.interp(instants, time, gate_n)))))
    return phases, voltages


def static_drive(sweep, voltages):
    """LO emf of each side that holds the quad gates at each differential voltage.

    sweep lists (emf_p, emf_n, gate_p, gate_n) of the LO buffer's static transfer, with the
    gate difference rising from one point to the next.
    """
    if len(sweep) < 2:
        raise MeasureError(f"the lo buffer's static sweep has {len(sweep)} points")
    emf_p, emf_n, gate_p, gate_n = (np.array(column, dtype=float) for column in zip(*sweep))
    difference = gate_p - gate_n
    if not np.all(np.diff(difference) > 0):
        raise MeasureError("the gate difference of the lo buffer's static sweep does not rise "
                           "at every step")
    drive = []
    for phase_p, phase_n in voltages:
        target = phase_p - phase_n
        if not difference[0] <= target <= difference[-1]:
            raise MeasureError(f"a gate difference of {target * 1e3:.1f} mV lies outside the static "
                               f"sweep ({difference[0] * 1e3:.1f} to {difference[-1] * 1e3:.1f} mV)")
        drive.append((float(np.interp(target, difference, emf_p)),
                      float(np.interp(target, difference, emf_n))))
    return drive


def phase_mean(phases, states):
    """Mean over the phases of each device's noise power and of its flicker part."""
    count = check_phases(phases)
    if len(states) != count:
        raise MeasureError(f"{len(states)} noise states for {count} phases")
    powers = [devices(state) for state in states]
    names = set().union(*powers)
    return {name: tuple(sum(power.get(name, (0, 0))[part] for power in powers) / count
                        for part in (0, 1))
            for name in names}


def phase_conversion(phases, transimpedances):
    """Conversion transimpedance Z_K of the frozen states, from their signed static transimpedance."""
    count = check_phases(phases)
    if len(transimpedances) != count:
        raise MeasureError(f"{len(transimpedances)} transimpedances for {count} phases")
    return abs(sum(value * cmath.exp(-2j * math.pi * phase)
                   for phase, value in zip(phases, transimpedances)) / count)


def source_temperature(columns, ohm=SOURCE_OHM):
    """Noise temperature of the source resistor, from a .noise run whose input is the source's emf.

    The resistor sits in series with the emf, so its noise reaches the output through the same
    gain, onoise_spectrum / inoise_spectrum, and 4 k T R is its density referred back.
    """
    output, referred = columns["onoise_spectrum"], columns["inoise_spectrum"]
    if not (output > 0 and referred > 0):
        raise MeasureError("the noise run has no gain from the source to its output")
    kelvin = (columns[f"onoise_{SOURCE}"] * referred / output) ** 2 / (4 * BOLTZMANN * ohm)
    low, high = SOURCE_KELVIN_RANGE
    if not low <= kelvin <= high:
        raise MeasureError(f"the source's noise reads as {kelvin:.4g} K, outside {low:.0f} to {high:.0f} K")
    return kelvin


def standard_source_power(columns):
    """Noise power of the source at the output, as a source at 290 K would give it."""
    return columns[f"onoise_{SOURCE}"] ** 2 * STANDARD_KELVIN / source_temperature(columns)


def read_phases(folder, count):
    return [read_noise(os.path.join(folder, f"noise_phase{index}.txt")) for index in range(count)]


def transition_fraction(commutation):
    """Fraction t of the LO period spent in transition, from c = (2/pi) sinc(t/2)."""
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


def transition_mix(hard, balanced, fraction):
    """(1 - t) S_hard + t S_bal for each device, from the two states' noise columns."""
    hard, balanced = devices(hard), devices(balanced)
    return {name: tuple((1 - fraction) * hard.get(name, (0, 0))[part]
                        + fraction * balanced.get(name, (0, 0))[part] for part in (0, 1))
            for name in set(hard) | set(balanced)}


def static_transimpedance(if_hard):
    static = if_hard["onoise_spectrum"] / if_hard["inoise_spectrum"] \
        if if_hard["inoise_spectrum"] > 0 else 0.0
    if not static > 0:
        raise MeasureError("the static transimpedance at the if is zero")
    return static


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


def static_division_magnitude(division):
    """|d| of the static current division, given as a magnitude or a complex number."""
    if division is None:
        raise MeasureError("the static current division d is missing")
    if isinstance(division, bool) or not isinstance(division, numbers.Complex):
        raise MeasureError(f"the static current division d is {division!r}, not a number")
    if isinstance(division, numbers.Real) and division < 0:
        raise MeasureError(f"the static current division d is {division:.4g}; give its magnitude "
                           "or the complex ratio")
    magnitude = abs(complex(division))
    if not (math.isfinite(magnitude) and magnitude > 0):
        raise MeasureError(f"the static current division d is {division!r}, not a finite non-zero ratio")
    return magnitude


def conversion_division_magnitude(division):
    """eta, the current division in conversion, a positive magnitude."""
    if division is None:
        raise MeasureError("the current division in conversion eta is missing")
    if isinstance(division, bool) or not isinstance(division, numbers.Real):
        raise MeasureError(f"the current division in conversion eta is {division!r}, not a magnitude")
    if not (math.isfinite(division) and division > 0):
        raise MeasureError(f"the current division in conversion eta is {division!r}, not a positive "
                           "finite magnitude")
    return float(division)


def noise_figure(rf_low, rf_high, if_hard, quad, transimpedance, static_division=None,
                 conversion_division=None, group=block_group):
    """DSB noise factor and each device's part of it, by the formula of this module.

    quad holds <S_quad> of each device, as power and flicker power, from phase_mean or
    transition_mix. static_division is d at f_RF (magnitude or complex) and
    conversion_division is eta. group names the part of the figure that each device belongs
    to (rf, quad or tail), or None for the bench's own sources and loads.
    """
    static_division = static_division_magnitude(static_division)
    conversion_division = conversion_division_magnitude(conversion_division)
    static = static_transimpedance(if_hard)
    low, high, hard = devices(rf_low), devices(rf_high), devices(if_hard)
    source = standard_source_power(rf_low) + standard_source_power(rf_high)
    if not source > 0:
        raise MeasureError("the source makes no noise at the quad input")

    parts = {}
    for device in set(low) | set(high):
        if group(device) == "rf":
            parts[device] = (low.get(device, (0, 0))[0] + high.get(device, (0, 0))[0]) / source
    for device, (total, flicker) in hard.items():
        if group(device) == "tail":
            parts[device] = 2 * static_division ** 2 * (total - flicker) / static ** 2 / source
    in_conversion = (static_division / conversion_division) ** 2
    for device, (total, _) in quad.items():
        if group(device) == "quad":
            parts[device] = in_conversion * total / transimpedance ** 2 / source
    if not any(group(device) == "rf" for device in parts):
        raise MeasureError("no device of the rf chain is in the rf noise files")
    if not any(group(device) == "quad" for device in parts):
        raise MeasureError("no device of the quad is in the if noise files")

    factor = 1 + sum(parts.values())
    rf_factor = 1 + sum(value for device, value in parts.items() if group(device) == "rf")
    return {
        "factor": factor,
        "rf_factor": rf_factor,
        "commutation": transimpedance / static,
        "static_ohm": static,
        "static_division": static_division,
        "conversion_division": conversion_division,
        "source_kelvin": source_temperature(rf_high),
        "parts": parts,
    }


def report(result, transimpedance, fraction):
    factor = result["factor"]
    figures = {
        "nf_dsb_db": 10 * math.log10(factor),
        "nf_rf_chain_db": 10 * math.log10(result["rf_factor"]),
        "commutation": result["commutation"],
        "transition_fraction": fraction,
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
        rf_low, rf_high, hard, balanced = noise
        transimpedance = conversion_transimpedance(
            read_wrdata(os.path.join(folder, "noise_tran.txt")))
        fraction = transition_fraction(transimpedance / static_transimpedance(hard))
        quad = transition_mix(hard, balanced, fraction)
        # the deck measures neither division, so the figure stands undivided
        result = noise_figure(rf_low, rf_high, hard, quad, transimpedance,
                              static_division=1.0, conversion_division=1.0)
    except MeasureError as error:
        print(f"noise post: {error}", file=sys.stderr)
        return 1
    figures, ranked = report(result, transimpedance, fraction)
    print("note: estimate from .noise of each block in static lo states, with the quad weighted "
          "between its hard-switched and balanced states by the commutation of a transient; "
          "not a periodic noise analysis")
    print("note: no current division is applied, because the deck measures neither the static "
          "division d into the quad nor eta in conversion, so the tails count with all of their "
          "current and the quad against the source noise of the static state")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for device, share in ranked:
        print(f"dominant: {device} {share:.1f} percent of the output noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
