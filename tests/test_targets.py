import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).parent.parent / "tools" / "targets.py"
spec = importlib.util.spec_from_file_location("targets", TOOL)
targets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(targets)


def printout(folder, corner, bench, name, text):
    path = folder / corner / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def write_run(folder, corner, cg=18.0, nf=6.5, iip3=-13.0, phased=-12.5, inphase=-13.0, s11=-12.0,
              power=23.5):
    printout(folder, corner, "rx_tran", "post.log", f"rf_port_mv = 2.9\ncg_db = {cg}\npower_mw = {power}\n")
    printout(folder, corner, "s11", "run.log", f"No. of Data Rows : 17\ns11_db = {s11}\n")
    printout(folder, corner, "model", "command.log",
             f"nf_dsb_db = {nf}\niip3_dbm = {iip3}\niip3_phased_dbm = {phased}\niip3_inphase_dbm = {inphase}\n")


def test_every_target_met(tmp_path, capsys):
    write_run(tmp_path, "tt")
    write_run(tmp_path, "ss_rc_low", cg=16.6)

    assert targets.main([str(tmp_path), "tt", "ss_rc_low"]) == 0
    out = capsys.readouterr().out
    assert "| cg_code15 (dB) | 16.5 to 20.5 | 18.00 | 16.60 | 16.60 (ss_rc_low) |" in out
    assert "| power (mW) | at most 25 | 23.50 |  | 23.50 (tt) |" in out
    assert "targets missed: none" in out
    assert (tmp_path / "table.md").read_text() == out


@pytest.mark.parametrize("order", [["tt", "ff_rc_high"], ["ff_rc_high", "tt"]])
def test_worst_is_the_nearest_bound_in_either_order(tmp_path, capsys, order):
    write_run(tmp_path, "tt", cg=17.0)
    write_run(tmp_path, "ff_rc_high", cg=20.9, inphase=-15.38)

    assert targets.main([str(tmp_path), *order]) == 0
    out = capsys.readouterr().out
    assert "20.90 (ff_rc_high) |" in out
    assert "20.90 *" in out
    assert "| iip3, in phase (dBm) | at least -14 |" in out
    assert "-15.38 (ff_rc_high) |" in out
    assert "targets missed: cg_code15 (dB), iip3, in phase (dBm)" in out


def test_factor_and_sign_slips_are_misses(tmp_path, capsys):
    write_run(tmp_path, "tt", nf=14.0, s11=12.0)

    assert targets.main([str(tmp_path), "tt"]) == 0
    assert "targets missed: nf_dsb (dB), s11 (dB)" in capsys.readouterr().out


def test_missing_and_garbled_runs_fail(tmp_path, capsys):
    write_run(tmp_path, "tt")
    write_run(tmp_path, "ss_cold")
    printout(tmp_path, "ss_cold", "rx_tran", "post.log", "cg_db = nan\npower_mw = 15\n")
    printout(tmp_path, "ss_cold", "model", "command.log", "nf_dsb_db = x\nnf_dsb_db = 6\n")
    printout(tmp_path, "ss_cold", "s11", "run.log", "s11_db = -12\n")

    assert targets.main([str(tmp_path), "tt", "ss_cold", "ff_cold"]) == 1
    out = capsys.readouterr().out
    assert "ss_cold rx_tran: cg_db is nan" in out
    assert "ss_cold model: nf_dsb_db is not a number" in out
    assert "ss_cold model: nf_dsb_db is not a number" in out
    assert "ff_cold rx_tran: no printout" in out
    assert "failed" in out
