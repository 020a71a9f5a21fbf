from pathlib import Path

import pytest

from squall.result_line import ResultLineError, read_figures

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "result_line_good.txt"
GARBLED = CASES / "result_line_garbled.txt"
MISSING = CASES / "result_line_missing.txt"


def test_figures_of_one_line():
    values = read_figures(GOOD, "gain_steps", "tt")
    assert values == {"quad_gate_drive_mv": 676.65, "gain_code0": -10.882, "range_db": 20.41,
                      "min_step_db": 1.2134}


@pytest.mark.parametrize("code, corner, port, gain", [
    (7, "tt", 2.7, 7.3954),
    (8, "tt", 2.7, 8.612),
    (7, "ss_cold", 2.9, 4.25),
])
def test_line_is_chosen_by_corner_and_settings(code, corner, port, gain):
    values = read_figures(GOOD, "rx_tran", corner, {"code": code}, ["cg_db"])
    assert values == {"rf_port_mv": port, "cg_db": gain}


def test_settings_compare_as_numbers():
    assert read_figures(GOOD, "two_tone", "tt", {"tone_dbm": -35})["iip3_dbm"] == -12.8
    assert read_figures(GOOD, "two_tone", "tt", {"tone_dbm": "-35.0"})["pin_dbm"] == -35.02
    with pytest.raises(ResultLineError, match="0 result lines"):
        read_figures(GOOD, "two_tone", "tt", {"tone_dbm": -30})


def test_any_corner_and_any_settings():
    assert read_figures(GOOD, "gain_steps")["range_db"] == 20.41
    assert read_figures(GOOD, "two_tone", "tt")["pin_dbm"] == -35.02
    with pytest.raises(ResultLineError, match="3 result lines"):
        read_figures(GOOD, "rx_tran")
    with pytest.raises(ResultLineError, match="2 result lines"):
        read_figures(GOOD, "rx_tran", "tt")


def test_needed_figure_that_is_absent_fails():
    with pytest.raises(ResultLineError, match="no gain_code15 in .*result_line_good.txt"):
        read_figures(GOOD, "gain_steps", "tt", needed=["gain_code0", "gain_code15"])


@pytest.mark.parametrize("bench, message", [
    ("gain_steps", "cannot read 'gain_code1'"),
    ("s11", "s11_code15_db is not a number"),
    ("psrr", "psrr_db is not a number"),
    ("offset", "offset_mv is nan"),
    ("startup", "cannot read '1 of 2 runs failed"),
    ("rx_tran", "cg_db twice"),
])
def test_garbled_line_fails(bench, message):
    with pytest.raises(ResultLineError, match=message):
        read_figures(GARBLED, bench, "tt")


def test_missing_line_fails():
    with pytest.raises(ResultLineError, match="0 result lines in .*result_line_missing.txt"):
        read_figures(MISSING, "gain_steps", "tt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ResultLineError, match="no log"):
        read_figures(tmp_path / "absent.log", "gain_steps", "tt")
