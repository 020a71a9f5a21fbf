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


def write_model(folder, corner, inphase, phased, extra=""):
    log = folder / f"{corner}.model" / "spec" / "model" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(f"note: a note\niip3_lnta_dbm = 2.5\niip3_inphase_dbm = {inphase}\n"
                   f"iip3_phased_dbm = {phased}\niip3_dbm = {inphase}\n{extra}")


def test_the_model_stands_beside_the_receiver_at_its_level(tmp_path, capsys):
    for corner, iip3, phased in (("tt", -13.4, -13.1), ("ff_rc_high", -13.78, -14.6)):
        write_run(tmp_path, corner, -45, 0.01, 0.01, iip3=iip3 + 0.1)
        write_run(tmp_path, corner, -35, 0.1, 0.1, iip3=iip3)
        write_model(tmp_path, corner, -15.38, phased)

    assert two_tone_record.main([str(tmp_path), "tt", "ff_rc_high", "--levels", "-35", "-45", "--model"]) == 0
    out = capsys.readouterr().out
    assert "| tt | -13.40 | -15.38 | -13.10 | +0.30 |" in out
    assert "| ff_rc_high | -13.78 | -15.38 | -14.60 | -0.82 |" in out
    assert "more than 0.5 dB from the receiver at ff_rc_high" in out
    assert "every run gave its figures" in out


def test_a_model_within_half_a_db_everywhere_is_said_so(tmp_path, capsys):
    write_run(tmp_path, "tt", -45, 0.01, 0.01)
    write_run(tmp_path, "tt", -35, 0.1, 0.1, iip3=-13.4)
    write_model(tmp_path, "tt", -15.0, -13.9)
    assert two_tone_record.main([str(tmp_path), "tt", "--levels", "-45", "-35", "--model"]) == 0
    assert "within 0.5 dB of the receiver at every corner" in capsys.readouterr().out


@pytest.mark.parametrize("extra, message", [
    (None, "no model log"),
    ("iip3_phased_dbm = -13.0\n", "iip3_phased_dbm twice"),
])
def test_a_missing_or_garbled_model_run_is_a_listed_failure(tmp_path, capsys, extra, message):
    write_run(tmp_path, "tt", -45, 0.01, 0.01)
    write_run(tmp_path, "tt", -35, 0.1, 0.1)
    if extra is not None:
        write_model(tmp_path, "tt", -15.0, -13.9, extra)
    assert two_tone_record.main([str(tmp_path), "tt", "--levels", "-45", "-35", "--model"]) == 1
    out = capsys.readouterr().out
    assert "1 failed:" in out and message in out


def test_model_figures_that_are_missing_or_not_numbers_fail(tmp_path):
    log = two_tone_record.model_log(tmp_path, "tt")
    log.parent.mkdir(parents=True)
    log.write_text("iip3_inphase_dbm = -15.0\n")
    with pytest.raises(two_tone_record.RunError, match="no iip3_phased_dbm"):
        two_tone_record.model_figures(tmp_path, "tt")
    log.write_text("iip3_inphase_dbm = -15.0\niip3_phased_dbm = -13.9?\n")
    with pytest.raises(two_tone_record.RunError, match="not a number"):
        two_tone_record.model_figures(tmp_path, "tt")
    log.write_text("iip3_inphase_dbm = inf\niip3_phased_dbm = -13.9\n")
    with pytest.raises(two_tone_record.RunError, match="iip3_inphase_dbm is inf"):
        two_tone_record.model_figures(tmp_path, "tt")


def test_the_model_needs_its_level_among_the_runs(tmp_path):
    with pytest.raises(SystemExit):
        two_tone_record.main([str(tmp_path), "tt", "--levels", "-40", "-45", "--model"])
