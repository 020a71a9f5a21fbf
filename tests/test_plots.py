import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).parent.parent / "tools" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", TOOL)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_intercept_of_hand_worked_lines():
    # tone = pin + 20 and im3 = 3 pin + 60 cross at pin = -20 dBm, output 0
    pin = [-50.0, -45.0, -40.0]
    tone = [p + 20.0 for p in pin]
    im3 = [3.0 * p + 60.0 for p in pin]
    iip3, oip3, tone_offset, im3_offset = plots.intercept_fit(pin, tone, im3)
    assert iip3 == pytest.approx(-20.0)
    assert oip3 == pytest.approx(0.0)
    assert (tone_offset, im3_offset) == (pytest.approx(20.0), pytest.approx(60.0))


def test_intercept_averages_scattered_points():
    # offsets of 19 and 21 average to 20, products of 59 and 61 to 60
    pin = [-50.0, -40.0]
    iip3, _, _, _ = plots.intercept_fit(pin, [-31.0, -19.0], [-91.0, -59.0])
    assert iip3 == pytest.approx(-20.0)


def test_intercept_moves_with_a_stronger_product():
    # 6 dB more IM3 lowers the intercept by 3 dB, not 6 or 1.5
    pin = [-45.0, -40.0]
    weak = plots.intercept_fit(pin, [p + 20.0 for p in pin], [3.0 * p + 60.0 for p in pin])
    strong = plots.intercept_fit(pin, [p + 20.0 for p in pin], [3.0 * p + 66.0 for p in pin])
    assert weak[0] - strong[0] == pytest.approx(3.0)


def test_intercept_needs_matching_points():
    with pytest.raises(ValueError):
        plots.intercept_fit([-40.0, -35.0], [-20.0], [-60.0, -45.0])
    with pytest.raises(ValueError):
        plots.intercept_fit([], [], [])


def test_free_slopes():
    slope, offset = plots.slope_fit([-50.0, -45.0, -40.0], [-90.0, -75.0, -60.0])
    assert slope == pytest.approx(3.0)
    assert offset == pytest.approx(60.0)
    with pytest.raises(ValueError):
        plots.slope_fit([-40.0], [-20.0])


def test_conversion_gain_from_steps():
    small = [-30.0 + code for code in range(16)]
    gains = plots.conversion_gain(19.0, small)
    assert gains[15] == pytest.approx(19.0)
    assert gains[0] == pytest.approx(4.0)
    with pytest.raises(ValueError):
        plots.conversion_gain(19.0, small[:15])


@pytest.mark.parametrize("order", [1, -1])
def test_band_worst_in_both_orders(order):
    frequency = [2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9][::order]
    s11 = [-3.0, -12.0, -15.0, -10.5, -2.0][::order]
    assert plots.band_worst(frequency, s11) == (-10.5, 2.48e9)


def test_band_worst_needs_a_point_in_band():
    with pytest.raises(ValueError):
        plots.band_worst([2.30e9, 2.35e9], [-10.0, -11.0])


def test_summary_reads_the_result_line(tmp_path):
    (tmp_path / "two_tone.tt.-35.log").write_text(
        "signoff 1.6c\ntwo_tone tt tone_dbm=-35.0: pin_dbm=-35, tone_low_mv=40.5, iip3_dbm=-12.8\n")
    values = plots.summary(tmp_path, "two_tone.tt.-35", "two_tone", "tt")
    assert values == {"pin_dbm": -35.0, "tone_low_mv": 40.5, "iip3_dbm": -12.8}


@pytest.mark.parametrize("text", [
    "",
    "two_tone tt: pin_dbm=-35\ntwo_tone tt: pin_dbm=-30\n",
    "two_tone tt: pin_dbm=low\n",
    "two_tone tt: pin_dbm=nan\n",
    "two_tone tt: pin_dbm\n",
])
def test_summary_fails_on_missing_or_garbled_lines(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(plots.RunError):
        plots.summary(tmp_path, "run", "two_tone", "tt")


def test_summary_fails_without_a_log(tmp_path):
    with pytest.raises(plots.RunError):
        plots.summary(tmp_path, "absent", "rx_tran", "tt")


def test_main_fails_on_an_empty_folder(tmp_path):
    assert plots.main([str(tmp_path), "--corners", "tt", "--levels", "-35"]) == 1
