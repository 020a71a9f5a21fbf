import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from squall import noise
from squall.measure import MeasureError

CASES = Path(__file__).parent / "cases"

NMOS = "msky130_fd_pr__nfet_01v8_lvt"
STATIC_OHM = 160.0
TRANSITION = 0.25
COMMUTATION = 2 / math.pi * math.sin(math.pi * TRANSITION / 2) / (math.pi * TRANSITION / 2)
CONVERSISTATIC_OHM = COMMUTATION * STATIC_OHM
SOURCE_A = 1e-11
LO_HZ = 2.4e9
WINDOW_S = (100e-9, 100e-9 + 48 / LO_HZ)
PHASES = 32
UNDIVIDED = {"static_division": 1.0, "conversion_division": 1.0}


def spectrum(columns, output):
    columns = dict(columns)
    columns["onoise_spectrum"] = output
    columns.setdefault("inoise_spectrum", 1.0)
    return columns


def rf_side(lnta_a, source_kelvin=290.0):
    # inoise is the output over the gain from the emf, which puts the source at source_kelvin
    output = 1e-10
    gain = SOURCE_A / math.sqrt(4 * noise.BOLTZMANN * source_kelvin * noise.SOURCE_OHM)
    return spectrum({"onoise_rsrc": SOURCE_A, f"onoise.m.xlnta.xmn1_p.{NMOS}": lnta_a,
                     "onoise_rlo_p": 5e-11, "inoise_spectrum": output / gain}, output)


def if_side(load_power, tail_power=0.0, tail_flicker=0.0):
    # the output over inoise sets the static transimpedance
    return spectrum({
        "inoise_spectrum": 1e-10,
        "onoise_r.xquad.xrl_p1.rbody": math.sqrt(load_power),
        "onoise_r.xquad.xrl_p1.rbody_thermal": math.sqrt(load_power),
        f"onoise.m.xquad.xmtail_p.{NMOS}": math.sqrt(tail_power),
        f"onoise.m.xquad.xmtail_p.{NMOS}.1overf": math.sqrt(tail_flicker),
        f"onoise.m.xquad.xmtail_p.{NMOS}.id": math.sqrt(tail_power - tail_flicker),
        "onoise_r.xif_load.rif": 1e-6,
    }, STATIC_OHM * 1e-10)


def test_transition_fraction_inverts_the_trapezoid():
    assert noise.transition_fraction(COMMUTATION) == pytest.approx(TRANSITION, rel=1e-6)
    assert noise.transition_fraction(0.5) > noise.transition_fraction(0.6)
    assert noise.transition_fraction(0.64) == 0.0
    with pytest.raises(MeasureError, match="not a positive"):
        noise.transition_fraction(-0.1)
    with pytest.raises(MeasureError, match="not a positive"):
        noise.transition_fraction(float("nan"))


def unit_terms():
    """Static and mixed quad states in which the rf, tail and quad terms are each one undivided."""
    source = 2 * SOURCE_A ** 2
    quad = CONVERSISTATIC_OHM ** 2 * source
    hard = if_side(0.6 * quad, tail_power=STATIC_OHM ** 2 * source / 2 + 2e-18,
                   tail_flicker=2e-18)
    balanced = if_side(2.2 * quad)
    fraction = noise.transition_fraction(CONVERSISTATIC_OHM / noise.static_transimpedance(hard))
    assert fraction == pytest.approx(TRANSITION, rel=1e-6)
    return hard, noise.transition_mix(hard, balanced, fraction)


def test_each_term_of_the_figure():
    # each term is exactly one, so F = 4 (6.02 dB)
    hard, quad = unit_terms()
    result = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), hard, quad, CONVERSISTATIC_OHM,
                                **UNDIVIDED)
    assert result["commutation"] == pytest.approx(COMMUTATION, rel=1e-9)
    assert result["rf_factor"] == pytest.approx(2.0, rel=1e-9)
    assert result["factor"] == pytest.approx(4.0, rel=1e-6)
    parts = result["parts"]
    assert parts[f"xquad.xmtail_p.{NMOS}"] == pytest.approx(1.0, rel=1e-6)
    assert parts["xquad.xrl_p1.rbody"] == pytest.approx(1.0, rel=1e-6)
    assert "xif_load.rif" not in parts and "rlo_p" not in parts


# |d| = 0.8 given as 0.8 at 40 degrees, eta = 0.5: tail 0.8^2 = 0.64, quad (0.8 / 0.5)^2 = 2.56,
# F = 1 + 1 + 0.64 + 2.56 = 5.2; swapped, tail 0.25 and quad 0.390625, F = 2.640625
@pytest.mark.parametrize("static_division, conversion_division, tail, quad, factor", [
    (0.8 * complex(math.cos(math.radians(40)), math.sin(math.radians(40))), 0.5, 0.64, 2.56, 5.2),
    (0.5, 0.8, 0.25, 0.390625, 2.640625),
])
def test_divisions_scale_the_tail_and_quad_terms(static_division, conversion_division, tail, quad,
                                                  factor):
    hard, mixed = unit_terms()
    result = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), hard, mixed, CONVERSISTATIC_OHM,
                                static_division=static_division, conversion_division=conversion_division)
    parts = result["parts"]
    assert parts[f"xquad.xmtail_p.{NMOS}"] == pytest.approx(tail, rel=1e-6)
    assert parts["xquad.xrl_p1.rbody"] == pytest.approx(quad, rel=1e-6)
    assert result["rf_factor"] == pytest.approx(2.0, rel=1e-9)
    assert result["factor"] == pytest.approx(factor, rel=1e-6)


def test_equal_divisions_of_one_give_the_undivided_figure():
    hard, mixed = unit_terms()
    undivided = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), hard, mixed, CONVERSISTATIC_OHM,
                                   static_division=1, conversion_division=1.0)
    assert undivided["factor"] == pytest.approx(4.0, rel=1e-6)
    # the tail still carries |d|^2 when d and eta agree
    equal = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), hard, mixed, CONVERSISTATIC_OHM,
                               static_division=0.7, conversion_division=0.7)
    assert equal["parts"]["xquad.xrl_p1.rbody"] == pytest.approx(1.0, rel=1e-6)
    assert equal["parts"][f"xquad.xmtail_p.{NMOS}"] == pytest.approx(0.49, rel=1e-6)


@pytest.mark.parametrize("divisions, message", [
    ({"conversion_division": 0.5}, "static current division d is missing"),
    ({"static_division": 0.8}, "eta is missing"),
    ({"static_division": 0.0, "conversion_division": 0.5}, "not a finite non-zero"),
    ({"static_division": 0j, "conversion_division": 0.5}, "not a finite non-zero"),
    ({"static_division": -0.8, "conversion_division": 0.5}, "give its magnitude"),
    ({"static_division": float("nan"), "conversion_division": 0.5}, "not a finite non-zero"),
    ({"static_division": complex(float("inf"), 0.1), "conversion_division": 0.5}, "not a finite non-zero"),
    ({"static_division": "0.8", "conversion_division": 0.5}, "not a number"),
    ({"static_division": True, "conversion_division": 0.5}, "not a number"),
    ({"static_division": 0.8, "conversion_division": 0.0}, "not a positive"),
    ({"static_division": 0.8, "conversion_division": -0.5}, "not a positive"),
    ({"static_division": 0.8, "conversion_division": float("inf")}, "not a positive"),
    ({"static_division": 0.8, "conversion_division": 0.5 + 0.1j}, "not a magnitude"),
    ({"static_division": 0.8, "conversion_division": None}, "eta is missing"),
])
def test_missing_or_garbled_divisions_fail(divisions, message):
    hard, mixed = unit_terms()
    with pytest.raises(MeasureError, match=message):
        noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), hard, mixed, CONVERSISTATIC_OHM,
                           **divisions)


def test_sidebands_are_summed_not_averaged_twice():
    quiet = if_side(1e-30)
    one = noise.noise_figure(rf_side(SOURCE_A), rf_side(0.0), quiet, noise.devices(quiet), CONVERSISTATIC_OHM,
                             **UNDIVIDED)
    assert one["rf_factor"] == pytest.approx(1.5, rel=1e-9)


def test_report_shares_add_up():
    quiet = if_side(1e-30)
    result = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), quiet, noise.devices(quiet),
                                CONVERSISTATIC_OHM, **UNDIVIDED)
    figures, ranked = noise.report(result, CONVERSISTATIC_OHM, 0.0)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figures["share_source_pct"] + figures["share_lnta_pct"] == pytest.approx(100, abs=1e-6)
    assert ranked[0][0] == f"xlnta.xmn1_p.{NMOS}"


# frozen quad states: one switch of each pair on in either polarity, or both pairs balanced
HARD_LOAD = 0.6
BALANCED_LOAD = 2.2


def frozen_state(difference):
    """Noise columns and signed static transimpedance of the quad at one gate difference."""
    quad = CONVERSISTATIC_OHM ** 2 * 2 * SOURCE_A ** 2
    if abs(difference) < 0.05:
        return if_side(BALANCED_LOAD * quad), 0.0
    return if_side(HARD_LOAD * quad, tail_power=1e-16), math.copysign(STATIC_OHM, difference)


def gates(shape):
    time = np.linspace(0, WINDOW_S[1] + 1e-9, 400001)
    # edges a half phase step away from the sampled phases
    angle = 2 * math.pi * LO_HZ * (time - WINDOW_S[0]) - math.pi / PHASES
    difference = shape(angle)
    return time, 1.45 + difference / 2, 1.45 - difference / 2


def frozen_along(shape):
    phases, voltages = noise.gate_phases(*gates(shape), LO_HZ, WINDOW_S, PHASES)
    states, ohms = zip(*(frozen_state(gate_p - gate_n) for gate_p, gate_n in voltages))
    return phases, voltages, list(states), list(ohms)


def test_gate_phases_sample_a_sine_at_its_phases():
    phases, voltages = noise.gate_phases(*gates(lambda angle: 0.6 * np.cos(angle)), LO_HZ, WINDOW_S, PHASES)
    assert phases == pytest.approx([index / PHASES for index in range(PHASES)])
    for phase, (gate_p, gate_n) in zip(phases, voltages):
        expected = 0.6 * math.cos(2 * math.pi * phase - math.pi / PHASES)
        assert gate_p - gate_n == pytest.approx(expected, abs=1e-4)
        assert gate_p + gate_n == pytest.approx(2.9, abs=1e-9)


def test_a_square_wave_gate_gives_the_hard_state_at_every_phase():
    phases, voltages, states, ohms = frozen_along(lambda angle: 0.65 * np.sign(np.cos(angle)))
    assert all(abs(gate_p - gate_n) == pytest.approx(0.65) for gate_p, gate_n in voltages)
    hard = states[0]
    mean = noise.phase_mean(phases, states)
    assert mean["xquad.xrl_p1.rbody"][0] == pytest.approx(noise.devices(hard)["xquad.xrl_p1.rbody"][0])

    # the quad's part equals the hard-switched state's, referred through the conversion
    result = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), hard, mean, CONVERSISTATIC_OHM,
                                **UNDIVIDED)
    assert result["parts"]["xquad.xrl_p1.rbody"] == pytest.approx(HARD_LOAD, rel=1e-9)

    # the square wave converts by 2/pi; 32 samples read it 0.16 % high
    assert noise.phase_conversion(phases, ohms) == pytest.approx(2 / math.pi * STATIC_OHM, rel=2e-3)


def test_a_gate_held_at_the_crossing_gives_the_balanced_state_alone():
    phases, _, states, ohms = frozen_along(lambda angle: 0.0 * angle)
    mean = noise.phase_mean(phases, states)
    result = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), frozen_state(0.65)[0], mean,
                                CONVERSISTATIC_OHM, **UNDIVIDED)
    assert result["parts"]["xquad.xrl_p1.rbody"] == pytest.approx(BALANCED_LOAD, rel=1e-9)
    assert noise.phase_conversion(phases, ohms) == pytest.approx(0.0, abs=1e-9)


def test_the_mean_weights_each_phase_equally():
    # a quarter of the phases balanced: (3 * 0.6 + 2.2) / 4 = 1.0
    phases = [index / PHASES for index in range(PHASES)]
    states = [frozen_state(0.0 if index % 4 == 0 else 0.65)[0] for index in range(PHASES)]
    mean = noise.phase_mean(phases, states)
    result = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), states[1], mean, CONVERSISTATIC_OHM,
                                **UNDIVIDED)
    assert result["parts"]["xquad.xrl_p1.rbody"] == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("phases, message", [
    ([], "0 phases"),
    ([index / 8 for index in range(8)], "8 phases"),
    ([index / 32 for index in range(31)] + [0.99], "phase 31 is at 0.99"),
    ([index / 32 for index in range(16)] + [index / 32 for index in range(16)], "phase 16"),
    ([(index * 3 % 32) / 32 for index in range(32)], "phase 1"),
])
def test_empty_or_uneven_phases_fail(phases, message):
    state = frozen_state(0.65)[0]
    with pytest.raises(MeasureError, match=message):
        noise.phase_mean(phases, [state] * len(phases))
    with pytest.raises(MeasureError, match=message):
        noise.phase_conversion(phases, [1.0] * len(phases))


def test_a_phase_count_that_does_not_match_the_states_fails():
    phases = [index / 32 for index in range(32)]
    with pytest.raises(MeasureError, match="31 noise states for 32 phases"):
        noise.phase_mean(phases, [frozen_state(0.65)[0]] * 31)


def test_gate_phases_need_whole_periods_inside_the_waveform():
    time, gate_p, gate_n = gates(lambda angle: np.cos(angle))
    with pytest.raises(MeasureError, match="not a whole number"):
        noise.gate_phases(time, gate_p, gate_n, LO_HZ, (WINDOW_S[0], WINDOW_S[1] + 0.3 / LO_HZ), PHASES)
    with pytest.raises(MeasureError, match="does not cover"):
        noise.gate_phases(time, gate_p, gate_n, LO_HZ, (WINDOW_S[0] + 2e-9, WINDOW_S[1] + 2e-9), PHASES)


def test_static_drive_inverts_the_buffer_transfer():
    # gates swing 0.7 times the emf offset a side, about a 1.15 V common mode
    sweep = [(1.15 + offset, 1.15 - offset, 1.45 + 0.7 * offset, 1.45 - 0.7 * offset)
             for offset in np.linspace(-0.9, 0.9, 73)]
    drive = noise.static_drive(sweep, [(1.59, 1.31), (1.31, 1.59), (1.45, 1.45)])
    assert [value for pair in drive for value in pair] == pytest.approx([1.35, 0.95, 0.95, 1.35, 1.15, 1.15],
                                                                        abs=1e-9)
    with pytest.raises(MeasureError, match="outside the static sweep"):
        noise.static_drive(sweep, [(1.45 + 0.64, 1.45 - 0.64)])
    with pytest.raises(MeasureError, match="does not rise"):
        noise.static_drive(sweep[::-1], [(1.45, 1.45)])
    with pytest.raises(MeasureError, match="does not rise"):
        noise.static_drive(sweep[:40] + sweep[39:], [(1.45, 1.45)])


def write_phases(folder, count, replace=None):
    for index in range(count):
        name = replace if index == 3 and replace else "noise_phase.txt"
        shutil.copy(CASES / name, folder / f"noise_phase{index}.txt")


def test_phase_noise_files_are_read_in_order(tmp_path):
    write_phases(tmp_path, 32)
    states = noise.read_phases(tmp_path, 32)
    assert len(states) == 32 and states[31]["onoise_r.xquad.xrl_p1.rbody"] == pytest.approx(4.4e-9)


def test_a_missing_phase_noise_file_fails(tmp_path):
    write_phases(tmp_path, 32)
    (tmp_path / "noise_phase17.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read noise file .*noise_phase17.txt"):
        noise.read_phases(tmp_path, 32)


def test_a_garbled_phase_noise_file_fails(tmp_path):
    write_phases(tmp_path, 32, replace="noise_garbled.txt")
    with pytest.raises(MeasureError, match="noise_phase3.txt: a value is not numeric"):
        noise.read_phases(tmp_path, 32)


def test_conversion_transimpedance_from_waveforms():
    time = np.linspace(0, 150e-9, 150001)
    carrier = 1e-3 * np.cos(2 * math.pi * 2.41e9 * time)
    columns = {
        "time": time,
        "v(if_p)": 0.9 + 0.05 * np.cos(2 * math.pi * 10e6 * time),
        "v(if_n)": 0.9 - 0.05 * np.cos(2 * math.pi * 10e6 * time),
        "i(vam_q_p)": carrier,
        "i(vam_q_n)": -carrier,
    }
    assert noise.conversion_transimpedance(columns) == pytest.approx(100.0, rel=2e-3)
    del columns["i(vam_q_n)"]
    with pytest.raises(MeasureError, match="no column"):
        noise.conversion_transimpedance(columns)


def test_missing_source_column_fails():
    with pytest.raises(MeasureError, match="onoise_rsrc"):
        noise.read_noise(CASES / "noise_missing_source.txt")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not numeric"):
        noise.read_noise(CASES / "noise_garbled.txt")


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("device, tail", [
    (f"xquad.xmtail_p.{NMOS}", True),
    (f"xquad.xdevices.xmtail_n.{NMOS}", True),
    (f"xquad.xdevices.xmsw_1.{NMOS}", False),
    (f"xlo.xmtail.{NMOS}", False),
])
def test_tails_are_found_at_any_depth_of_the_quad(device, tail):
    assert noise.is_tail(device) is tail


def test_source_temperature_reads_the_resistor_back():
    assert noise.source_temperature(rf_side(SOURCE_A)) == pytest.approx(290.0, rel=1e-9)
    assert noise.source_temperature(rf_side(SOURCE_A, 358.15)) == pytest.approx(358.15, rel=1e-9)
    assert noise.source_temperature(rf_side(SOURCE_A, 253.15)) == pytest.approx(253.15, rel=1e-9)


def test_a_hot_source_is_referred_to_290_kelvin():
    # the same devices with the source simulated at 85 C: the figure stays that of a 290 K source,
    # where the source's own noise would have given 1 + 3 * 290 / 358.15
    hard, quad = unit_terms()
    hot = [rf_side(SOURCE_A), rf_side(SOURCE_A)]
    for columns in hot:
        columns["onoise_rsrc"] = SOURCE_A * math.sqrt(358.15 / 290)
    result = noise.noise_figure(*hot, hard, quad, CONVERSISTATIC_OHM, **UNDIVIDED)
    assert result["source_kelvin"] == pytest.approx(358.15, rel=1e-9)
    assert result["factor"] == pytest.approx(4.0, rel=1e-6)
    assert result["factor"] != pytest.approx(1 + 3 * 290 / 358.15, rel=1e-3)


def test_a_source_that_is_no_resistor_at_a_corner_fails():
    for kelvin in (100.0, 600.0):
        with pytest.raises(MeasureError, match="outside"):
            noise.source_temperature(rf_side(SOURCE_A, kelvin))
    columns = rf_side(SOURCE_A)
    columns["inoise_spectrum"] = 0.0
    with pytest.raises(MeasureError, match="no gain"):
        noise.source_temperature(columns)
