import importlib.util
from pathlib import Path

import pytest

TOOL = Path(__file__).parent.parent / "tools" / "extraction_check.py"
spec = importlib.util.spec_from_file_location("extraction_check", TOOL)
extraction_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extraction_check)

FIGURES = {"cg_code15": 19.41, "s11": -14.59, "nf_dsb": 9.248, "iip3": -11.625}


def write_view(folder, view, shift=None, drop=None, text=None):
    spec_folder = folder / view / "spec"
    spec_folder.mkdir(parents=True)
    if text is None:
        lines = ["row,where,value,unit,netlist"]
        for row, value in FIGURES.items():
            for corner in ("tt", "ss_hot"):
                if (row, corner) == drop:
                    continue
                if shift and shift[0] == (row, corner):
                    value += shift[1]
                lines.append(f"{row},{corner},{value},dB,schematic")
        text = "\n".join(lines) + "\n"
    (spec_folder / "values.csv").write_text(text)


def run(tmp_path, capsys, **merged):
    write_view(tmp_path, "merged", **merged)
    write_view(tmp_path, "fingers")
    status = extraction_check.main([str(tmp_path), "tt", "ss_hot"])
    return status, capsys.readouterr()


def test_equal_views_pass(tmp_path, capsys):
    status, out = run(tmp_path, capsys)
    assert status == 0
    assert "largest difference 0.0000 dB" in out.out


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_a_difference_over_the_bound_fails_in_either_sign(tmp_path, capsys, shift):
    status, out = run(tmp_path, capsys, shift=(("nf_dsb", "ss_hot"), shift))
    assert status == 1
    assert "largest difference 0.0300 dB" in out.out
    assert "over 0.02" in out.out


def test_a_difference_within_the_bound_passes(tmp_path, capsys):
    status, out = run(tmp_path, capsys, shift=(("iip3", "tt"), -0.015))
    assert status == 0
    assert "largest difference 0.0150 dB" in out.out


def test_missing_row_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, drop=("s11", "ss_hot"))
    assert status == 1
    assert "merged view has no s11 at ss_hot" in out.err


def test_garbled_value_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys, text="row,where,value,unit,netlist\ncg_code15,tt,nan?,dB,schematic\n")
    assert status == 1
    assert "cg_code15 at tt reads 'nan?'" in out.err


def test_missing_file_or_columns_fail(tmp_path, capsys):
    write_view(tmp_path, "merged", text="figure;corner\n")
    assert extraction_check.main([str(tmp_path), "tt"]) == 1
    assert "no row, where and value columns" in capsys.readouterr().err
    assert extraction_check.main([str(tmp_path / "nokit"), "tt"]) == 1
    assert "no file" in capsys.readouterr().err
