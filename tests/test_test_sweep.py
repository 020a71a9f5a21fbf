import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

TOOL = Path(__file__).parent.parent / "tools" / "test_sweep.py"
spec = importlib.util.spec_from_file_location("test_sweep", TOOL)
test_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(test_sweep)

START = 1e-6
DWELL = 2.56e-6
SETTLE = 1.28e-6
HIGH = 1.62


def finals():
    return [1.4 - 0.09 * code for code in range(15)] + [0.0]


def sweep(tau, strobe_codes=range(16), step=2e-9):
    """A sweep whose gate settles as one pole onto each code's final voltage."""
    time = np.arange(0.0, START + 16 * DWELL + 0.3e-6, step)
    window = np.floor((time - START) / DWELL + 1e-6).astype(int)
    code = np.where((window >= 0) & (window < 16), window, 15)
    gate = np.zeros(time.shape)
    strobe = np.zeros(time.shape)
    level = 0.0
    for index, final in enumerate(finals()):
        inside = window == index
        since = time[inside] - (START + index * DWELL)
        gate[inside] = final + (level - final) * np.exp(-since / tau)
        level = final + (level - final) * math.exp(-DWELL / tau)
        if index in strobe_codes:
            strobe[inside & (time >= START + index * DWELL + SETTLE - 1e-12)] = HIGH
    gate[window >= 16] = level
    columns = {"time": time, "v(xdut.vgate)": gate, "v(strobe)": strobe}
    for bit in range(4):
        columns[f"v(gain{bit})"] = HIGH * ((code >> bit) & 1)
    return columns


def write_waveform(path, columns):
    names = list(test_sweep.COLUMNS)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names),
               comments="")


def write_gains(path, gains):
    path.write_text("signoff 1.6c\ngain_steps ss_hot: quad_gate_drive_mv=700, "
                    + ", ".join(f"gain_code{code}={gain}" for code, gain in enumerate(gains))
                    + ", range_db=20, min_step_db=1\n")


def test_time_constant_of_a_single_pole():
    for tau in (100e-9, 200e-9):
        columns = sweep(tau)
        windows = test_sweep.settling(columns)
        biggest = test_sweep.largest_step(windows)
        assert biggest["code"] == 0
        assert test_sweep.time_constant(columns, biggest) == pytest.approx(tau, rel=0.02)


def test_settling_at_each_strobe():
    tau = 300e-9
    windows = test_sweep.settling(sweep(tau))
    assert [window["code"] for window in windows] == list(range(16))
    # the final value is read at the end of the dwell, where a little of the step is left
    residual = math.exp(-SETTLE / tau) - math.exp(-DWELL / tau)
    # code 0 rises from vss, code 5 falls by one tap, code 15 falls from tap 14 to vss
    assert windows[0]["strobe"] - windows[0]["final"] == pytest.approx(-1.4 * residual, rel=0.01)
    assert windows[5]["strobe"] - windows[5]["final"] == pytest.approx(0.09 * residual, rel=0.01)
    assert windows[15]["strobe"] - windows[15]["final"] == pytest.approx(0.14 * residual, rel=0.01)
    assert windows[15]["rise"] == pytest.approx(START + 15 * DWELL + SETTLE, abs=3e-9)


def test_gain_error_in_db(tmp_path, capsys):
    tau = 300e-9
    residual = math.exp(-SETTLE / tau) - math.exp(-DWELL / tau)
    gains = [2.0 * code - 20.0 for code in range(16)]
    write_waveform(tmp_path / "test_sweep.txt", sweep(tau))
    write_gains(tmp_path / "gain_steps.log", gains)

    windows = test_sweep.settling(sweep(tau))
    errors = test_sweep.gain_errors(windows, gains)
    # 2 dB a tap of 90 mV, and 2 dB over the 140 mV from tap 14 to vss
    assert errors[0] == pytest.approx(-2.0 / 0.09 * 1.4 * residual, rel=0.01)
    assert errors[7] == pytest.approx(2.0 * residual, rel=0.01)
    assert errors[15] == pytest.approx(2.0 * residual, rel=0.01)

    assert test_sweep.main([str(tmp_path / "test_sweep.txt"), str(tmp_path / "gain_steps.log")]) == 1
    out = capsys.readouterr().out
    assert f"worst gain error {errors[0]:.4f} dB at code 0" in out
    assert "filter time constant 299.8 ns" in out
    assert out.rstrip().endswith("FAIL")


@pytest.mark.parametrize("steep_code", [3, 12])
def test_worst_code_is_found_wherever_it_is(tmp_path, capsys, steep_code):
    gains = [2.0 * code - 20.0 for code in range(16)]
    gains[steep_code - 1] -= 40.0
    write_waveform(tmp_path / "test_sweep.txt", sweep(300e-9))
    write_gains(tmp_path / "gain_steps.log", gains)
    test_sweep.main([str(tmp_path / "test_sweep.txt"), str(tmp_path / "gain_steps.log")])
    assert f"dB at code {steep_code}, limit 0.1 dB" in capsys.readouterr().out


def test_settled_sweep_passes(tmp_path, capsys):
    write_waveform(tmp_path / "test_sweep.txt", sweep(100e-9))
    write_gains(tmp_path / "gain_steps.log", [1.4 * code for code in range(16)])
    assert test_sweep.main([str(tmp_path / "test_sweep.txt"), str(tmp_path / "gain_steps.log")]) == 0
    assert capsys.readouterr().out.rstrip().endswith("PASS")


def test_clocks_to_each_strobe(tmp_path, capsys):
    windows = test_sweep.settling(sweep(100e-9))
    assert [test_sweep.clocks(window) for window in windows] == pytest.approx([64.0] * 16, abs=0.01)

    write_waveform(tmp_path / "test_sweep.txt", sweep(100e-9))
    write_gains(tmp_path / "gain_steps.log", [1.4 * code for code in range(16)])
    test_sweep.main([str(tmp_path / "test_sweep.txt"), str(tmp_path / "gain_steps.log")])
    assert "fewest clocks from a code change to its strobe 64.00" in capsys.readouterr().out


def test_code_change_waits_for_its_last_bit():
    # code 1 to 2 through 0, gain0 crossing half of 1.6 V at 1.5 ns and gain1 at 2.5 ns
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    gain0 = np.array([1.6, 1.2, 0.4, 0.0, 0.0])
    gain1 = np.array([0.0, 0.0, 0.4, 1.2, 1.6])
    zero = np.zeros(time.shape)
    code, changes = test_sweep.code_changes(time, [zero, zero, gain1, gain0], 1.6)
    assert list(code) == [1, 1, 0, 2, 2]
    assert changes == pytest.approx([1.5e-9, 2.5e-9])


def test_post_prints_millivolts(tmp_path, capsys, monkeypatch):
    write_waveform(tmp_path / "test_sweep.txt", sweep(300e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert test_sweep.main([]) == 0
    out = capsys.readouterr().out
    assert "settle_mv_code5 = 1.2" in out
    assert "largest_step_mv = 1399.7" in out
    assert "tau_ns = 299.7" in out


def test_missing_strobe_fails():
    with pytest.raises(test_sweep.SweepError, match="not 0 to 15"):
        test_sweep.settling(sweep(100e-9, strobe_codes=[code for code in range(16) if code != 9]))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(test_sweep.SweepError, match="no waveform"):
        test_sweep.read_waveform(str(tmp_path / "test_sweep.txt"))

    (tmp_path / "short.txt").write_text("time v(xdut.vgate)\n0 0\n1e-9 0\n")
    with pytest.raises(test_sweep.SweepError, match="lacks a column"):
        test_sweep.read_waveform(str(tmp_path / "short.txt"))

    (tmp_path / "garbled.txt").write_text(" ".join(test_sweep.COLUMNS) + "\n0 0 0 0 0 0 0\n1e-9 0 nan 0 0 0 0\n")
    with pytest.raises(test_sweep.SweepError, match="garbled"):
        test_sweep.read_waveform(str(tmp_path / "garbled.txt"))

    write_gains(tmp_path / "gain_steps.log", [float(code) for code in range(15)])
    with pytest.raises(test_sweep.SweepError, match="no finite gain_code15"):
        test_sweep.gain_table(str(tmp_path / "gain_steps.log"))
    assert test_sweep.main([str(tmp_path / "garbled.txt"), str(tmp_path / "gain_steps.log")]) == 1


def test_gate_that_does_not_fall_with_the_code_fails():
    voltages = finals()
    voltages[4], voltages[5] = voltages[5], voltages[4]
    with pytest.raises(test_sweep.SweepError, match="do not fall"):
        test_sweep.gain_at(0.5, voltages[:15] + [voltages[14]], list(range(16)))
