"""Receiver model: conversion gain at each code, DSB noise figure and third-order intercept.

Each parameter is a block figure that the model bench simulates at the corner it runs at, with
the bias block's own currents:

    CG(code) = A_rf * D * G(code) * eta(code) * c * H

    A_rf     balun and LNTA, differential LNTA output over the port voltage at 2.41 GHz
    D        Cc1 divider, transconductor gate over LNTA output
    G(code)  transconductor with the gain shunt, short-circuit output current over gate voltage
    eta      current division between the transconductor with its shunt (output impedance
             Z_o(code)) and the quad in conversion (input impedance Z_q, taken with the LO
             running): eta = |Z_o / (Z_o + Z_q)|
    c        commutation factor, conversion over static transimpedance of the quad
    H        static transimpedance of the quad and its loads at the IF

    F = 1 + N_rf / N_src + N_quad / N_src

    Friis with every term referred to the quad's input current, both sidebands: the source's
    noise N_src, the RF chain's N_rf, and the quad's N_quad (tails, switches, loads, LO buffer)
    from .noise in static LO states, the switches, loads and LO buffer as the mean over phases of
    the quad's gate waveform. N_src is measured through the static division d, so the switches'
    part is scaled by (|d| / eta)^2 and the tails' by |d|^2 (squall.noise).

    1 / X^2 = sum over stages of (a_1 ... a_(k-1))^2 / X_k^2

    the coherent cascade of third-order intercepts, X_k at the input of stage k in its own unit
    (emf volts, or amperes into the quad) and a_k the small-signal gain of stage k. It adds every
    stage's IM3 in phase, so it bounds the intercept from below.

    1 / X^2 = | sum over stages of (a_1 ... a_(k-1))^2 / X_k^2 * exp(j psi_k) |

    the same terms added with the phase psi_k of each stage's product, taken against the phase
    that a memoryless third-order term would give the stage's own output tones (2 phi_1 - phi_2
    for the lower product). Port and LO phases drop out of psi_k, so two block transients on
    their own time bases can be compared, provided each block's gain and phase are smooth over
    the product's frequency. A compressive memoryless stage has psi = pi.
"""

import cmath
import math

SOURCE_OHM = 50.0


class ModelError(ValueError):
    pass


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} must be a positive finite number, not {value!r}")
    return float(value)


def _finite(name, value):
    if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def conversion_gain(a_rf, divider, transconductance_s, division, commutation, static_ohm):
    """Differential IF amplitude over port voltage, as a plain ratio."""
    return (_positive("a_rf", a_rf) * _positive("divider", divider)
            * _positive("transconductance_s", transconductance_s) * _positive("division", division)
            * _positive("commutation", commutation) * _positive("static_ohm", static_ohm))


def current_division(output_ohm, quad_ohm):
    """Part of the transconductor's current that enters the quad, from two complex impedances."""
    for name, value in (("output_ohm", output_ohm), ("quad_ohm", quad_ohm)):
        if not (isinstance(value, (int, float, complex)) and math.isfinite(abs(value)) and abs(value) > 0):
            raise ModelError(f"{name} must be a non-zero finite impedance, not {value!r}")
    total = output_ohm + quad_ohm
    if abs(total) == 0:
        raise ModelError("the two impedances cancel")
    return abs(output_ohm / total)


def output_impedance(quad_ohm, division):
    """Output impedance of the transconductor, from the quad's impedance and the complex division
    that a test current sees: division = Z_o / (Z_o + Z_q)."""
    if not (isinstance(division, (int, float, complex)) and 0 < abs(division) and abs(1 - division) > 0):
        raise ModelError(f"the division {division!r} gives no output impedance")
    return quad_ohm * division / (1 - division)


def noise_factor(rf_chain_excess, quad_excess):
    """DSB noise factor from the excess of each stage, both referred to the source's noise."""
    for name, value in (("rf_chain_excess", rf_chain_excess), ("quad_excess", quad_excess)):
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"{name} must be finite and not negative, not {value!r}")
    return 1.0 + rf_chain_excess + quad_excess


def intercept_amplitude(input_amplitude, fundamental, product):
    """Input amplitude at the third-order intercept, from a tone and its IM3 product.

    The product rises three times as fast as the tone, so they meet where the input is
    sqrt(fundamental / product) times larger.
    """
    _positive("input_amplitude", input_amplitude)
    return input_amplitude * math.sqrt(_positive("fundamental", fundamental)
                                       / _positive("product", product))


def cascade_intercept(stages):
    """Input intercept of stages in order, each given as (intercept at its input, its gain)."""
    if not stages:
        raise ModelError("a cascade needs at least one stage")
    total = 0.0
    gain = 1.0
    for intercept, stage_gain in stages:
        total += (gain / _positive("intercept", intercept)) ** 2
        gain *= _positive("stage gain", stage_gain)
    return 1.0 / math.sqrt(total)


def product_phase(low_phase, high_phase, phase, upper):
    """Phase of an IM3 product against the one that the output tones would give it, in (-pi, pi].

    The lower product (2 f1 - f2) is referred to 2 phi_1 - phi_2 and the upper one to
    2 phi_2 - phi_1, every phase in radians on one time base.
    """
    for name, value in (("low_phase", low_phase), ("high_phase", high_phase), ("phase", phase)):
        _finite(name, value)
    reference = 2 * high_phase - low_phase if upper else 2 * low_phase - high_phase
    return -math.remainder(reference - phase, 2 * math.pi)


def phased_intercept(stages):
    """Input intercept of stages in order, each (intercept at its input, its gain, phase of its
    product in radians), with the products added as complex numbers."""
    if not stages:
        raise ModelError("a cascade needs at least one stage")
    total = 0j
    size = 0.0
    gain = 1.0
    for stage in stages:
        if len(stage) != 3:
            raise ModelError(f"the stage {stage!r} has no product phase")
        intercept, stage_gain, phase = stage
        term = (gain / _positive("intercept", intercept)) ** 2
        total += term * cmath.exp(1j * _finite("phase", phase))
        size += term
        gain *= _positive("stage gain", stage_gain)
    # products that cancel to rounding leave no intercept to speak of
    if abs(total) <= 1e-9 * size:
        raise ModelError("the products cancel, which leaves no third-order intercept")
    return 1.0 / math.sqrt(abs(total))


def available_dbm(emf_amplitude):
    """Power that an emf of this peak amplitude delivers into a matched 50 ohm load."""
    return 10.0 * math.log10(_positive("emf_amplitude", emf_amplitude) ** 2 / (8.0 * SOURCE_OHM) / 1e-3)


def db20(ratio):
    return 20.0 * math.log10(_positive("ratio", ratio))


def worst_error_db(model_db, transistor_db):
    """Largest absolute difference over the codes that both give, and the code it is at."""
    if not model_db or set(model_db) != set(transistor_db):
        raise ModelError(f"codes differ: model {sorted(model_db)}, transistors {sorted(transistor_db)}")
    worst = None
    for code in sorted(model_db):
        error = abs(model_db[code] - transistor_db[code])
        if not math.isfinite(error):
            raise ModelError(f"code {code}: the error is not finite")
        if worst is None or error > worst[0]:
            worst = (error, code)
    return worst
