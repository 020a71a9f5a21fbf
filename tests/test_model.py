import importlib.util
import math
from pathlib import Path

import pytest

from squall import model
from squall.measure import MeasureError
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
    assert bench.STATIC_LO == fragment
    lines = [line for line in fragment.read_text().splitlines() if not line.startswith("*")]
    assert "alter rlo_p r = 1e12" in lines and "alter vlo_n dc = $&lo_low" in lines
    for deck in ("gain_steps", "s11", "psrr"):
        text = (ROOT / "benches" / f"{deck}.sp").read_text()
        assert ".include benches/parts/static_lo.sp" in text
        assert "alter rlo_p" not in text and "lo_cm" not in text
    for control in (bench.blocks_deck()[1], bench.rf_tones_deck()[1]):
        assert f".include {fragment}" in control
        assert not any("lo_cm" in line for line in control)
