import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from squall.loopgain import LoopGainError, margin

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("stability", ROOT / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

HEADER = (("xamp_mid_p", "rf_p"),)


def load(name):
    subckts, _ = stability.parse_subckts(stability.logical_lines((CASES / name).read_text()))
    return subckts, stability.top_cell(subckts)


def single_ended_plan():
    subckts, top = load("loops_flat.sp")
    path, probes = stability.insert_probes(subckts, top, "header", HEADER)
    return stability.run_plan([("header", path, probes)])


def write_run(path, freq, names, vectors):
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join([f"{f:.12e}"] + [f"{x.real:.12e} {x.imag:.12e}" for x in values])
            for f, values in zip(freq, zip(*vectors))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def probe_runs(amplifier, output_impedance, input_admittance):
    zy = output_impedance * input_admittance
    det = amplifier - 1 - zy
    v_volt = (zy - amplifier) / det
    b_volt = -(v_volt + 1) * input_admittance
    v_curr = -output_impedance / det
    b_curr = -v_curr * input_admittance
    return v_volt, b_volt, v_curr, b_curr


def test_a_single_ended_loop_gets_one_probe_and_one_mode():
    plan = single_ended_plan()
    assert [(mode, run) for _, _, _, mode, run, _ in plan] == [("se", "volt"), ("se", "curr")]
    _, path, sides, _, _, _ = plan[0]
    assert path == "xdut"
    assert sides == [("header_0", "xdut.xamp_mid_p")]


def test_a_single_ended_loop_has_its_known_margin(tmp_path):
    freq = np.logspace(4, 9, 101)
    s = 2j * math.pi * freq
    amplifier = -300 / ((1 + s / 2e4) * (1 + s / 3e7))
    output_impedance = 2e3 + 0 * s
    input_admittance = s * 8e-12
    expected = -amplifier / (1 + output_impedance * input_admittance)
    v_volt, b_volt, v_curr, b_curr = probe_runs(amplifier, output_impedance, input_admittance)

    plan = single_ended_plan()
    for _, path, sides, _, run, filename in plan:
        names = stability.vector_names(path, sides)
        vectors = (v_volt, b_volt) if run == "volt" else (v_curr, b_curr)
        write_run(tmp_path / filename, freq, names, vectors)

    margins = stability.loop_gains(tmp_path, plan)
    known = margin(freq, expected)
    assert list(margins) == ["header_se"]
    assert margins["header_se"].phase_margin_deg == pytest.approx(known.phase_margin_deg, abs=0.01)
    assert margins["header_se"].crossover_hz == pytest.approx(known.crossover_hz, rel=1e-3)
    assert 40 < known.phase_margin_deg < 90


def test_swapped_probe_runs_are_not_read_as_the_loop(tmp_path):
    freq = np.logspace(4, 9, 101)
    s = 2j * math.pi * freq
    amplifier = -300 / ((1 + s / 2e4) * (1 + s / 3e7))
    runs = probe_runs(amplifier, 2e3 + 0 * s, s * 8e-12)

    plan = single_ended_plan()
    for _, path, sides, _, run, filename in plan:
        names = stability.vector_names(path, sides)
        vectors = runs[2:] if run == "volt" else runs[:2]
        write_run(tmp_path / filename, freq, names, vectors)

    # the runs in the wrong order give a loop gain that never falls below 0 dB
    with pytest.raises(LoopGainError, match="at or above 0 dB"):
        stability.loop_gains(tmp_path, plan)


def test_a_missing_probe_run_fails(tmp_path):
    with pytest.raises(LoopGainError, match="missing"):
        stability.loop_gains(tmp_path, single_ended_plan())
