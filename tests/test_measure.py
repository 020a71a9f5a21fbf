import math
from pathlib import Path

import numpy as np
import pytest

from squall import rx_tran
from squall.measure import MeasureError, gain_db, mean, read_wrdata, tone

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, steps, seed=7):
    generator = np.random.default_rng(seed)
    widths = generator.uniform(0.3, 1.7, steps)
    return np.concatenate(([0.0], np.cumsum(widths) / np.sum(widths) * stop))


def test_tone_amplitude_and_phase_on_uneven_steps():
    time = uneven_time(150e-9, 60000)
    wave = (0.25 + 0.0123 * np.cos(2 * math.pi * 10e6 * time + 0.4)
            + 0.5 * np.cos(2 * math.pi * 2.41e9 * time))
    amplitude, phase = tone(time, wave, 10e6, 50e-9, 150e-9)
    assert amplitude == pytest.approx(0.0123, rel=2e-3)
    assert phase == pytest.approx(0.4, abs=5e-3)


@pytest.mark.parametrize("residue_hz", [4.8e9, 4.81e9, 4.82e9])
def test_tone_ignores_a_large_lo_residue(residue_hz):
    # a mixer output: a 10 mV IF tone under a 300 mV residue near twice the LO,
    # on the simulator's uneven steps of up to 10 ps and on a plain 10 ps grid
    for time in (uneven_time(150e-9, 20000, seed=11), np.arange(15001) * 10e-12):
        wave = 0.010 * np.cos(2 * math.pi * 10e6 * time + 0.3) + 0.3 * np.cos(2 * math.pi * residue_hz * time + 1.1)
        amplitude, phase = tone(time, wave, 10e6, 50e-9, 150e-9)
        assert amplitude == pytest.approx(0.010, rel=1.5e-3)
        assert phase == pytest.approx(0.3, abs=2e-3)


def test_tone_sign_of_phase():
    time = np.linspace(0, 100e-9, 20001)
    amplitude, phase = tone(time, np.sin(2 * math.pi * 10e6 * time), 10e6, 0, 100e-9)
    assert amplitude == pytest.approx(1.0, rel=1e-3)
    assert phase == pytest.approx(-math.pi / 2, abs=1e-3)


def test_tone_rejects_part_periods_and_reversed_window():
    time = np.linspace(0, 100e-9, 1001)
    wave = np.cos(2 * math.pi * 10e6 * time)
    with pytest.raises(MeasureError, match="whole number"):
        tone(time, wave, 10e6, 0, 75e-9)
    with pytest.raises(MeasureError, match="end after"):
        tone(time, wave, 10e6, 100e-9, 0)
    with pytest.raises(MeasureError, match="outside"):
        tone(time, wave, 10e6, 0, 200e-9)


def test_gain_db_both_orders():
    assert gain_db(10.0, 1.0) == pytest.approx(20.0)
    assert gain_db(1.0, 10.0) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        gain_db(0.0, 1.0)


def test_mean_of_a_ramp_inside_a_window():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 3.0, 4.0])
    assert mean(time, values, 1.0, 3.0) == pytest.approx(2.0)
    assert mean(time, values, 0.5, 2.5) == pytest.approx(1.5)


def test_read_wrdata_columns():
    columns = read_wrdata(CASES / "ramp_wrdata.txt")
    assert list(columns) == ["time", "v(a)", "i(vsupply)"]
    assert columns["i(vsupply)"][2] == pytest.approx(-6e-3)


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "short_row_wrdata.txt", "absent.txt"])
def test_read_wrdata_refuses_bad_files(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def synthetic_receiver(gain, supply_ma):
    time = uneven_time(150e-9, 40000, seed=3)
    port = 3.16e-3 * np.cos(2 * math.pi * 2.41e9 * time)
    difference = 3.16e-3 * gain * np.cos(2 * math.pi * 10e6 * time + 1.0)
    return {
        "time": time,
        "v(port)": port,
        "v(if_p)": 1.6 + difference / 2,
        "v(if_n)": 1.6 - difference / 2,
        "i(vsupply)": np.full_like(time, -supply_ma * 1e-3),
    }


def test_rx_tran_figures_from_a_known_receiver():
    results = rx_tran.figures(synthetic_receiver(gain=10 ** (18.0 / 20), supply_ma=8.0), vdd=1.8)
    assert results["cg_db"] == pytest.approx(18.0, abs=0.05)
    assert results["power_mw"] == pytest.approx(14.4, rel=1e-6)


def test_rx_tran_swapped_outputs_keep_gain_and_missing_column_fails():
    columns = synthetic_receiver(gain=2.0, supply_ma=5.0)
    columns["v(if_p)"], columns["v(if_n)"] = columns["v(if_n)"], columns["v(if_p)"]
    assert rx_tran.figures(columns, vdd=1.8)["cg_db"] == pytest.approx(20 * math.log10(2.0), abs=0.05)
    del columns["i(vsupply)"]
    with pytest.raises(MeasureError, match="i\\(vsupply\\)"):
        rx_tran.figures(columns, vdd=1.8)
