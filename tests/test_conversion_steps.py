import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).parent.parent / "tools" / "conversion_steps.py"
spec = importlib.util.spec_from_file_location("conversion_steps", TOOL)
conversion_steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conversion_steps)


def write_runs(folder, conversion_db, small_db, corner="tt"):
    for code, gain in enumerate(conversion_db):
        (folder / f"{corner}.conversion_gain.{code}.log").write_text(
            f"signoff 1.6c\nconversion_gain {corner} code={code}.0: rf_port_mv=2.7, cg_db={gain}\n")
    small = ", ".join(f"gain_code{code}={gain}" for code, gain in enumerate(small_db))
    (folder / f"{corner}.small_signal_steps.log").write_text(
        f"small_signal_steps {corner}: quad_gate_drive_mv=700, {small}, range_db=20, min_step_db=1\n")


def test_steps_and_differences(tmp_path, capsys):
    conversion = [1.5 * code for code in range(16)]
    small = [1.5 * code - 9 for code in range(16)]
    small[8] -= 0.75
    write_runs(tmp_path, conversion, small)

    assert conversion_steps.main([str(tmp_path), "tt"]) == 0
    out = capsys.readouterr().out
    assert "range in conversion 22.50 dB, small-signal 22.50 dB" in out
    assert "smallest step in conversion 1.50 dB, from code 0 to 1" in out
    assert "codes whose difference exceeds 0.5 dB (*): 8" in out
    assert "codes whose step is under 0.2 dB or falling: none" in out


def test_falling_step_is_listed(tmp_path, capsys):
    conversion = [1.5 * code for code in range(16)]
    conversion[5], conversion[6] = conversion[6], conversion[5]
    write_runs(tmp_path, conversion, [1.5 * code for code in range(16)])

    conversion_steps.main([str(tmp_path), "tt"])
    out = capsys.readouterr().out
    assert "codes whose step is under 0.2 dB or falling: 6" in out
    assert "from code 5 to 6" in out


def test_missing_log_fails(tmp_path):
    write_runs(tmp_path, [float(code) for code in range(16)], [float(code) for code in range(16)])
    (tmp_path / "tt.conversion_gain.9.log").unlink()
    with pytest.raises(conversion_steps.RunError, match="no log"):
        conversion_steps.corner_table(str(tmp_path), "tt")
    assert conversion_steps.main([str(tmp_path), "tt"]) == 1


def test_nan_fails(tmp_path):
    write_runs(tmp_path, [float(code) for code in range(16)], [float(code) for code in range(16)])
    (tmp_path / "tt.conversion_gain.3.log").write_text("conversion_gain tt code=3.0: cg_db=nan\n")
    with pytest.raises(conversion_steps.RunError, match="nan"):
        conversion_steps.corner_table(str(tmp_path), "tt")


def test_missing_figure_and_repeated_line_fail(tmp_path):
    write_runs(tmp_path, [float(code) for code in range(16)], [float(code) for code in range(15)])
    with pytest.raises(conversion_steps.RunError, match="no gain_code15"):
        conversion_steps.corner_table(str(tmp_path), "tt")

    write_runs(tmp_path, [float(code) for code in range(16)], [float(code) for code in range(16)])
    log = tmp_path / "tt.conversion_gain.4.log"
    log.write_text(log.read_text() * 2)
    with pytest.raises(conversion_steps.RunError, match="2 result lines"):
        conversion_steps.corner_table(str(tmp_path), "tt")
