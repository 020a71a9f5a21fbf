import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from squall import model
from squall.measure import MeasureError, tone
from squall.netlist import logical_lines, parse_subckts

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


# cascade: 1 V at the first input with 10 mS into a quad whose own intercept is 5 mA,
# which refers to 0.5 V at the first input, so 1 / X^2 = 1 + 4 and X = 0.4472 V
def test_cascade_matches_the_hand_worked_case():
    assert model.cascade_intercept([(1.0, 0.01), (5e-3, 300.0)]) == pytest.approx(math.sqrt(0.2), rel=1e-9)


def test_cascade_sees_a_gain_off_by_two_and_a_swapped_order():
    right = model.cascade_intercept([(1.0, 0.01), (5e-3, 300.0)])
    assert model.cascade_intercept([(1.0, 0.02), (5e-3, 300.0)]) < 0.6 * right
    assert model.cascade_intercept([(5e-3, 300.0), (1.0, 0.01)]) < 0.01 * right


def test_a_single_stage_is_its_own_intercept():
    assert model.cascade_intercept([(0.25, 7.0)]) == pytest.approx(0.25)


def test_intercept_amplitude_from_a_tone_40_db_over_its_product():
    assert model.intercept_amplitude(1e-3, 10e-3, 0.1e-3) == pytest.approx(10e-3)
    assert model.intercept_amplitude(1e-3, 0.1e-3, 10e-3) == pytest.approx(0.1e-3)


def test_available_power_of_the_row_level():
    assert model.available_dbm(math.sqrt(8 * 50 * 1e-3 * 10 ** -3.5)) == pytest.approx(-35.0)
    assert model.available_dbm(11.25e-3) == pytest.approx(-35.0, abs=0.01)


def test_conversion_gain_is_the_product_of_its_blocks():
    gain = model.conversion_gain(14.0, 0.3, 6.7e-3, 0.9, 0.58, 570.0)
    assert gain == pytest.approx(14.0 * 0.3 * 6.7e-3 * 0.9 * 0.58 * 570.0)
    assert model.db20(gain) == pytest.approx(20 * math.log10(gain))


def test_current_division_of_a_hand_worked_case():
    # 300 ohm against 100 - 100j ohm: 300 / (400 - 100j) has magnitude 300 / sqrt(170000)
    assert model.current_division(300.0, 100 - 100j) == pytest.approx(300 / math.sqrt(170000))
    assert model.current_division(300.0, 100.0) == pytest.approx(0.75)


def test_output_impedance_undoes_the_division():
    quad = 40 + 25j
    output = 250 - 60j
    division = output / (output + quad)
    assert model.output_impedance(quad, division) == pytest.approx(output)
    assert model.current_division(model.output_impedance(quad, division), quad) == pytest.approx(abs(division))


def test_noise_factor_adds_each_stage_excess():
    assert model.noise_factor(0.5, 0.3) == pytest.approx(1.8)


@pytest.mark.parametrize("model_db, transistor_db, expected", [
    ({0: 1.0, 15: 18.0}, {0: 1.5, 15: 17.0}, (1.0, 15)),
    ({0: 2.0, 15: 18.2}, {0: 1.0, 15: 18.0}, (1.0, 0)),
    ({0: -1.0, 15: 18.0}, {0: 0.5, 15: 18.1}, (1.5, 0)),
    ({0: -1.0, 15: 18.3}, {0: 0.5, 15: 18.0}, (1.5, 0)),
    ({0: 0.8, 15: 16.5}, {0: 0.5, 15: 18.0}, (1.5, 15)),
])
def test_worst_error_is_taken_in_either_order(model_db, transistor_db, expected):
    error, code = model.worst_error_db(model_db, transistor_db)
    assert (error, code) == (pytest.approx(expected[0]), expected[1])
    assert error >= 0


@pytest.mark.parametrize("call", [
    lambda: model.worst_error_db({0: 1.0, 15: 2.0}, {15: 2.0}),
    lambda: model.worst_error_db({}, {}),
    lambda: model.worst_error_db({0: float("nan")}, {0: 1.0}),
    lambda: model.conversion_gain(14.0, 0.3, -6.7e-3, 0.9, 0.58, 570.0),
    lambda: model.conversion_gain(14.0, float("nan"), 6.7e-3, 0.9, 0.58, 570.0),
    lambda: model.current_division(300.0, float("inf")),
    lambda: model.output_impedance(50.0, 1.0),
    lambda: model.cascade_intercept([]),
    lambda: model.cascade_intercept([(0.0, 1.0)]),
    lambda: model.intercept_amplitude(1e-3, 10e-3, 0.0),
    lambda: model.noise_factor(-0.1, 0.3),
])
def test_a_missing_or_impossible_figure_fails(call):
    with pytest.raises(model.ModelError):
        call()


def blocks_log(codes=range(16), extra=()):
    lines = ["model quad_gate_drive_mv 676.6"]
    for code in codes:
        lines.append(f"model code {code} a_rf 14.4 divider 0.3 transconductance {1e-3 * (code + 1)} "
                     "port_to_emf 0.46")
        lines.append(f"model division {code} 0.95 -0.05 42.0 18.5")
    for code in (0, 15):
        for frequency in ("1meg", "10meg"):
            for node in ("ln", "gm", "if"):
                lines.append(f"model supply {code} {frequency} {node} -20.5")
    lines.append("model static_ohm 570.5")
    for step in range(bench.SWEEP_STEPS + 1):
        lines.append(f"model transfer {1.6 + 0.01 * step} {1.6 - 0.01 * step} {1.4 + 0.005 * step} "
                     f"{1.4 - 0.005 * step}")
    return "\n".join(list(lines) + list(extra))


def test_the_block_log_is_read_whole():
    gains, division, supply, static, drive, transfer = bench.parse_blocks(blocks_log())
    assert gains[15]["transconductance"] == pytest.approx(16e-3)
    assert division[7] == (0.95 - 0.05j, 42.0 + 18.5j)
    assert len(supply) == 12 and static == pytest.approx(570.5) and drive == pytest.approx(676.6)
    assert len(transfer) == bench.SWEEP_STEPS + 1
    assert transfer[2] == pytest.approx((1.62, 1.58, 1.41, 1.39))


@pytest.mark.parametrize("log, message", [
    (blocks_log(codes=range(15)), "not 0 to 15"),
    (blocks_log(extra=["model code 3 a_rf 14.4 divider nan? transconductance 1 port_to_emf 1"]), "unread"),
    (blocks_log(extra=["model static_ohm"]), "unread"),
    (blocks_log(extra=["model gain 3"]), "unread"),
    (blocks_log(extra=["model division 3 0.9 0.1 40"]), "unread"),
    ("\n".join(line for line in blocks_log().splitlines() if "division 9 " not in line), "divisions"),
    ("\n".join(line for line in blocks_log().splitlines() if "static_ohm" not in line), "static"),
    ("\n".join(line for line in blocks_log().splitlines() if " if " not in line), "supply"),
    ("\n".join(line for line in blocks_log().splitlines() if "transfer 1.65" not in line), "static sweep"),
    (blocks_log(extra=["model transfer 1.6 1.6 1.4"]), "unread"),
])
def test_a_garbled_or_short_block_log_fails(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_blocks(log)


def phases_log(count, extra=(), skip=None):
    lines = []
    for index in range(count):
        if index != skip:
            lines.append(f"model phase {index} gates {1.4 + 0.01 * index} 1.4")
        lines.append(f"model phase {index} ohm {500 - 10 * index} -40.5")
    return "\n".join(["Circuit: model phases"] + lines + list(extra))


def test_the_phase_log_is_read_in_phase_order():
    gates, ohms = bench.parse_phases(phases_log(32), 32)
    assert gates[3] == pytest.approx((1.43, 1.4))
    assert ohms[31] == pytest.approx(190 - 40.5j)


@pytest.mark.parametrize("log, message", [
    (phases_log(32, skip=5), "not phases 0 to 31"),
    (phases_log(31), "not phases 0 to 31"),
    (phases_log(32, extra=["model phase 4 ohm 500 -40.5"]), "twice"),
    (phases_log(32, extra=["model phase 4 ohm 500"]), "unread"),
    (phases_log(32, extra=["model phase x ohm 500 1"]), "unread"),
    (phases_log(32, extra=["model phase 4 gain 500 1"]), "unread"),
])
def test_a_garbled_or_short_phase_log_fails(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_phases(log, 32)


def grouping():
    subckts, _ = parse_subckts(logical_lines((CASES / "model_core.sp").read_text()))
    return bench.noise_grouping(subckts)


@pytest.mark.parametrize("device, expected", [
    ("xdut.xcore.x1.msky130_fd_pr__pfet_01v8_lvt", "rf"),
    ("xdut.xcore.x2.msky130_fd_pr__nfet_01v8", "tail"),
    ("xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt", "quad"),
    ("xdut.xcore.x4.msky130_fd_pr__nfet_01v8", "quad"),
    ("xdut.xcore.xinner.x5.msky130_fd_pr__nfet_01v8", "tail"),
    ("xdut.xcore.x6.rhrpoly_5p73", "quad"),
    ("xdut.xcore.x6.x0.rbody", "quad"),
    ("xdut.xcore.x7.msky130_fd_pr__nfet_01v8_lvt", "rf"),
    ("xdut.xcore.x8.rs1", "rf"),
    ("xdut.xlo.xm1.msky130_fd_pr__nfet_01v8", "quad"),
    ("xdut.xbias.xm1.msky130_fd_pr__nfet_01v8", "rf"),
    ("xbalun.rbal_a", "rf"),
    ("rsrc", None),
    ("xif_load.rif", None),
])
def test_devices_are_grouped_by_their_nets(device, expected):
    assert grouping()(device) == expected


@pytest.mark.parametrize("device", ["xdut.xcore.x99.msky130_fd_pr__nfet_01v8", "xdut.xstray.xm1.m1"])
def test_a_device_outside_the_known_blocks_fails(device):
    with pytest.raises(MeasureError):
        grouping()(device)


@pytest.mark.parametrize("environ, expected", [
    ({}, 1),
    ({"MODEL_JOBS": "2"}, 2),
    ({"MODEL_JOBS": " 3 "}, 3),
])
def test_the_job_count_comes_from_the_environment(environ, expected):
    assert bench.job_count(environ) == expected


@pytest.mark.parametrize("text, message", [
    ("0", "at least one"),
    ("-2", "at least one"),
    ("two", "not a whole number"),
    ("1.5", "not a whole number"),
    ("", "not a whole number"),
])
def test_a_garbled_or_non_positive_job_count_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.job_count({"MODEL_JOBS": text})


def test_the_static_lo_lift_off_is_written_once():
    fragment = ROOT / "benches" / "parts" / "static_lo.sp"
    lines = [line for line in fragment.read_text().splitlines() if not line.startswith("*")]
    assert "alter rlo_p r = 1e12" in lines and "alter vlo_n dc = $&lo_low" in lines
    for deck in ("gain_steps", "s11", "psrr"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert ".include benches/parts/static_lo.sp" in text
        assert "alter rlo_p" not in text and "lo_cm" not in text
    for deck in ("blocks", "rf_tones"):
        text = (bench.DECKS / f"{deck}.sp").read_text()
        assert ".include ../parts/static_lo.sp" in text and "lo_cm" not in text
        assert f".include {fragment}" in bench.fill(deck, {})


DECKS = sorted(path.stem for path in (ROOT / "benches" / "model").glob("*.sp") if path.stem != "dut")


def test_every_model_deck_is_a_plain_deck():
    assert DECKS == ["blocks", "phases", "quad", "rf_tones", "rx"]
    for deck in DECKS:
        lines = (bench.DECKS / f"{deck}.sp").read_text().splitlines()
        assert lines[0].startswith(f"model ") and lines[-1] == ".end"
        assert not any(line.lower().startswith(".lib") for line in lines)
        assert ".include {header}" in lines and ".include {netlist}" in lines and ".include dut.sp" in lines


def test_the_dut_deck_connects_the_probed_ports_in_order():
    line = next(line for line in (bench.DECKS / "dut.sp").read_text().splitlines() if line.startswith("xdut "))
    nodes = line.split()[1:-1]
    assert line.split()[-1] == bench.PROBED
    assert nodes == [port if port != "vss" else "0" for port in bench.DUT_PORTS]


def test_a_deck_is_filled_and_its_includes_made_absolute():
    text = bench.fill("rx", {"header": "/corner/header.spice", "netlist": "/run/model_netlist.sp", "code": 15})
    lines = text.splitlines()
    assert lines[0] == "model transistors: the receiver at code 15"
    assert ".param code=15" in lines and any(line.startswith("wrdata rx_code15.txt ") for line in lines)
    assert ".include /corner/header.spice" in lines and ".include /run/model_netlist.sp" in lines
    assert f".include {ROOT / 'benches' / 'parts' / 'balun.sp'}" in lines
    assert f".include {bench.DECKS / 'dut.sp'}" in lines
    assert "vlo_p lo_emf_p 0 sin(0 0.4472 {lo_hz})" in lines


@pytest.mark.parametrize("values", [{"code": 15, "tone_emf": 0.01}, {"cod": 15}])
def test_a_field_that_the_deck_lacks_fails(values):
    with pytest.raises(bench.BenchError, match="no field"):
        bench.fill("rx", values)


def frequencies(deck):
    text = (bench.DECKS / f"{deck}.sp").read_text()
    found = [float(value) * 1e6 for value in re.findall(r"sin\(0 \S+ ([0-9.]+)meg\)", text)]
    lo = re.search(r"^\.param lo_hz=([0-9.]+)meg$", text, re.MULTILINE)
    return found, float(lo.group(1)) * 1e6 if lo else None


def stop_and_start(deck):
    text = (bench.DECKS / f"{deck}.sp").read_text()
    step, stop, start = re.search(r"^tran (\S+)p (\S+)n (\S+)n", text, re.MULTILINE).groups()
    return float(stop) * 1e-9, float(start) * 1e-9


def test_the_decks_hold_the_bench_tones_and_windows():
    assert frequencies("rf_tones") == (list(bench.TONES_HZ), None)
    assert frequencies("quad") == (list(bench.TONES_HZ), bench.LO_HZ)
    assert frequencies("rx") == ([bench.RF_HZ], bench.RF_HZ - bench.IF_HZ)
    for deck, (start, stop) in (("rf_tones", bench.RF_WINDOW_S), ("quad", bench.QUAD_WINDOW_S)):
        deck_stop, deck_start = stop_and_start(deck)
        assert deck_start < start and stop < deck_stop < stop + 1e-9


# third order: a memoryless stage y = x - k x^3 with two tones of A each puts its products at
# 3/4 k A^3 against tones of A (1 - 9/4 k A^2), opposite to the tones' own third-order phase
SPACING_HZ = 1e6
LOW_HZ, HIGH_HZ = 10e6, 11e6
WINDOW_S = (0.0, 2e-6)


def two_tones(amplitude, phases, steps=40001):
    time = np.linspace(*WINDOW_S, steps)
    wave = sum(amplitude * np.cos(2 * math.pi * f * time + phase) for f, phase in zip((LOW_HZ, HIGH_HZ), phases))
    return time, wave


def delayed(time, wave, delay_s):
    return np.interp(time - delay_s, time, wave, left=0.0)


@pytest.mark.parametrize("phases", [(0.0, 0.0), (0.7, -1.1), (-2.5, 2.9)])
@pytest.mark.parametrize("k, expected", [(0.02, math.pi), (-0.02, 0.0)])
def test_third_order_of_a_memoryless_stage(phases, k, expected):
    time, wave = two_tones(0.5, phases)
    results = bench.third_order(time, wave - k * wave ** 3, (LOW_HZ, HIGH_HZ), (0.5, 0.5), WINDOW_S)
    for intercept, phase in results:
        assert intercept == pytest.approx(math.sqrt(4 / (3 * abs(k))), rel=0.02)
        assert abs(math.remainder(phase - expected, 2 * math.pi)) < 1e-3


@pytest.mark.parametrize("upper", [False, True])
def test_product_phase_drops_a_delay_and_the_time_base(upper):
    # a slip of sign or of the factor 2 in the reference leaves the tones' phases in the result
    time, wave = two_tones(0.5, (0.7, -1.1))
    output = delayed(time, wave - 0.02 * wave ** 3, 13e-9)
    window = (1e-6, 2e-6)
    low, high = (tone(time, output, f, *window)[1] for f in (LOW_HZ, HIGH_HZ))
    product = tone(time, output, 2 * HIGH_HZ - LOW_HZ if upper else 2 * LOW_HZ - HIGH_HZ, *window)[1]
    assert abs(math.remainder(model.product_phase(low, high, product, upper) - math.pi, 2 * math.pi)) < 2e-3
    for slip in (-(2 * low - high), 2 * low + high, low - high, 2 * high - low if not upper else 2 * low - high):
        assert abs(math.remainder(product - slip - math.pi, 2 * math.pi)) > 0.1


# the hand-worked case above as terms of 1 and 4 at the first input
HAND = [(1.0, 0.01), (5e-3, 300.0)]


def phased(stages, phases):
    return model.phased_intercept([(x, gain, phase) for (x, gain), phase in zip(stages, phases)])


@pytest.mark.parametrize("phase", [0.0, math.pi, 1.3, -2.0])
def test_products_in_phase_give_the_in_phase_sum(phase):
    assert phased(HAND, (phase, phase)) == pytest.approx(model.cascade_intercept(HAND), rel=1e-12)


@pytest.mark.parametrize("stages", [HAND, [(0.5, 0.01), (1e-2, 300.0)]])
@pytest.mark.parametrize("phases", [(0.0, math.pi), (math.pi, 0.0), (2.0, 2.0 - math.pi)])
def test_opposed_products_cancel_to_their_difference(stages, phases):
    # terms of 1 and 4, or 4 and 1, leave 3 whichever is larger and whichever comes first
    assert phased(stages, phases) == pytest.approx(3 ** -0.5, rel=1e-12)


@pytest.mark.parametrize("phases", [(0.0, math.pi / 2), (math.pi / 2, 0.0), (1.0, 1.0 - math.pi / 2)])
def test_products_in_quadrature_add_as_the_root_of_their_squares(phases):
    assert phased(HAND, phases) == pytest.approx(17 ** -0.25, rel=1e-12)


def test_a_phase_off_by_two_or_a_term_off_by_two_is_seen():
    # |1 + 4 exp(j pi/3)| = sqrt(21); a doubled phase gives sqrt(13), a gain off by 2 sqrt(73)
    assert phased(HAND, (0.0, math.pi / 3)) == pytest.approx(21 ** -0.25, rel=1e-12)
    assert phased(HAND, (0.0, 2 * math.pi / 3)) == pytest.approx(13 ** -0.25, rel=1e-12)
    assert phased([(1.0, 0.02), (5e-3, 300.0)], (0.0, math.pi / 3)) == pytest.approx(273 ** -0.25, rel=1e-12)


def test_a_stage_that_expands_offsets_one_that_compresses():
    # two memoryless stages, measured apart on their own time bases, against the cascade run whole
    amplitude, gain, k1, k2 = 0.2, 2.0, 0.05, -0.004
    first = lambda x: gain * (x - k1 * x ** 3)  # noqa: E731
    second = lambda y: y - k2 * y ** 3  # noqa: E731
    time, wave = two_tones(amplitude, (0.3, 1.9))
    stage1 = bench.third_order(time, first(wave), (LOW_HZ, HIGH_HZ), (amplitude, amplitude), WINDOW_S)
    time, wave = two_tones(gain * amplitude, (-1.0, 0.4))
    stage2 = bench.third_order(time, second(wave), (LOW_HZ, HIGH_HZ), (gain * amplitude,) * 2, WINDOW_S)
    time, wave = two_tones(amplitude, (0.0, 0.0))
    whole = bench.third_order(time, second(first(wave)), (LOW_HZ, HIGH_HZ), (amplitude, amplitude), WINDOW_S)
    for side in range(2):
        (x1, phase1), (x2, phase2) = stage1[side], stage2[side]
        cascade = model.phased_intercept([(x1, gain, phase1), (x2, 1.0, phase2)])
        assert cascade == pytest.approx(whole[side][0], rel=0.03)
        assert model.cascade_intercept([(x1, gain), (x2, 1.0)]) < 0.8 * cascade


@pytest.mark.parametrize("phase", [None, float("nan"), float("inf"), "0.3", True])
def test_a_product_without_a_phase_fails(phase):
    with pytest.raises(model.ModelError, match="phase"):
        model.phased_intercept([(1.0, 0.01, math.pi), (5e-3, 300.0, phase)])


@pytest.mark.parametrize("call", [
    lambda: model.phased_intercept([]),
    lambda: model.phased_intercept([(1.0, 0.01, 0.0), (5e-3, 300.0)]),
    lambda: model.phased_intercept([(0.5, 0.01, 0.0), (5e-3, 300.0, math.pi)]),
    lambda: model.phased_intercept([(-1.0, 0.01, 0.0)]),
    lambda: model.product_phase(0.1, None, 0.3, False),
])
def test_a_cascade_that_cannot_be_summed_fails(call):
    with pytest.raises(model.ModelError):
        call()
