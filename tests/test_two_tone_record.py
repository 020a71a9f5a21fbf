import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).parent.parent / "tools" / "two_tone_record.py"
spec = importlib.util.spec_from_file_location("two_tone_record", TOOL)
two_tone_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(two_tone_record)


def write_run(folder, corner, level, im3_low, im3_high, tone=40.0, iip3=-12.5, pin=None):
    pin = level if pin is None else pin
    (folder / f"{corner}.{level:g}.log").write_text(
        "signoff 1.6c\n"
        f"two_tone {corner} tone_dbm={level:.1f}: pin_dbm={pin}, tone_low_mv={tone},"
        f" tone_high_mv={tone}, im3_low_mv={im3_low}, im3_high_mv={im3_high}, iip3_dbm={iip3}\n")


def test_third_order_slope(tmp_path, capsys):
    # a product 1000 times larger for 10 dB more input rises 60 dB, so 6 dB per dB
    write_run(tmp_path, "tt", -45, 0.01, 0.01, tone=10.0)
    write_run(tmp_path, "tt", -35, 0.3162, 0.01 * 1000, tone=31.62)

    assert two_tone_record.main([str(tmp_path), "tt", "--levels", "-35", "-45"]) == 0
    out = capsys.readouterr().out
    assert "| tt | -35 | -35.00 | -12.50 | 0.3162, 10.0000 | 3.00, 6.00 | 1.00, 1.00 |" in out
    assert "every run gave its figures" in out
    assert (tmp_path / "table.md").read_text() == out


@pytest.mark.parametrize("levels", [["-35", "-45"], ["-45", "-35"]])
def test_slope_sign_does_not_follow_the_level_order(tmp_path, capsys, levels):
    write_run(tmp_path, "ss_hot", -45, 0.01, 0.01, tone=10.0)
    write_run(tmp_path, "ss_hot", -35, 0.1, 0.1, tone=31.62)

    assert two_tone_record.main([str(tmp_path), "ss_hot", "--levels", *levels]) == 0
    assert "| 2.00, 2.00 | 1.00, 1.00 |" in capsys.readouterr().out


def test_slope_uses_the_measured_input_power(tmp_path, capsys):
    # 30 dB of rise over 5 dB of measured input is 6 dB per dB
    write_run(tmp_path, "tt", -45, 0.01, 0.01, pin=-40.0)
    write_run(tmp_path, "tt", -35, 0.3162, 0.3162, pin=-35.0)

    two_tone_record.main([str(tmp_path), "tt", "--levels", "-35", "-45"])
    assert "| 6.00, 6.00 |" in capsys.readouterr().out


def test_missing_run_is_a_listed_failure(tmp_path, capsys):
    write_run(tmp_path, "tt", -35, 0.1, 0.1)
    write_run(tmp_path, "tt", -45, 0.01, 0.01)
    write_run(tmp_path, "ss_cold", -35, 0.1, 0.1)

    assert two_tone_record.main([str(tmp_path), "tt", "ss_cold", "--levels", "-35", "-45"]) == 1
    out = capsys.readouterr().out
    assert "| ss_cold | -45 | failed: no log" in out
    assert "| ss_cold | -35 | -35.00 | -12.50 | 0.1000, 0.1000 | none | none |" in out
    assert "1 failed:" in out


def test_garbled_runs_fail(tmp_path):
    write_run(tmp_path, "tt", -35, 0.1, 0.1)
    log = tmp_path / "tt.-35.log"
    log.write_text(log.read_text().replace("iip3_dbm=-12.5", "iip3_dbm=nan"))
    with pytest.raises(two_tone_record.RunError, match="iip3_dbm is nan"):
        two_tone_record.figures(str(tmp_path), "tt", -35)

    write_run(tmp_path, "tt", -35, 0.0, 0.1)
    with pytest.raises(two_tone_record.RunError, match="im3_low_mv is 0"):
        two_tone_record.figures(str(tmp_path), "tt", -35)

    log.write_text("two_tone tt tone_dbm=-35.0: pin_dbm=-35, iip3_dbm=-12\n")
    with pytest.raises(two_tone_record.RunError, match="no tone_low_mv"):
        two_tone_record.figures(str(tmp_path), "tt", -35)

    log.write_text("two_tone tt tone_dbm=-35.0: pin_dbm=-35\n" * 2)
    with pytest.raises(two_tone_record.RunError, match="2 result lines"):
        two_tone_record.figures(str(tmp_path), "tt", -35)

    log.write_text("ngspice: error\n")
    with pytest.raises(two_tone_record.RunError, match="0 result lines"):
        two_tone_record.figures(str(tmp_path), "tt", -35)
