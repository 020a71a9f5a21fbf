import math
from pathlib import Path

import numpy as np
import pytest

from squall import noise
from squall.measure import MeasureError

CASES = Path(__file__).parent / "cases"

NMOS = "msky130_fd_pr__nfet_01v8_lvt"
STATIC_OHM = 160.0
TRANSITION = 0.25
COMMUTATION = 2 / math.pi * math.sin(math.pi * TRANSITION / 2) / (math.pi * TRANSITION / 2)
CONVERSION_OHM = COMMUTATION * STATIC_OHM
SOURCE_A = 1e-11


def spectrum(columns, output):
    columns = dict(columns)
    columns["onoise_spectrum"] = output
    columns.setdefault("inoise_spectrum", 1.0)
    return columns


def rf_side(lnta_a):
    return spectrum({"onoise_rsrc": SOURCE_A, f"onoise.m.xlnta.xmn1_p.{NMOS}": lnta_a,
                     "onoise_rlo_p": 5e-11}, 1e-10)


def if_side(load_power, tail_power=0.0, tail_flicker=0.0):
    # the output over inoise sets the static transimpedance
    return spectrum({
        "inoise_spectrum": 1e-10,
        "onoise_r.xquad.xrl_p1.rbody": math.sqrt(load_power),
        "onoise_r.xquad.xrl_p1.rbody_thermal": math.sqrt(load_power),
        f"onoise.m.xquad.xmtail_p.{NMOS}": math.sqrt(tail_power),
        f"onoise.m.xquad.xmtail_p.{NMOS}.1overf": math.sqrt(tail_flicker),
        f"onoise.m.xquad.xmtail_p.{NMOS}.id": math.sqrt(tail_power - tail_flicker),
        "onoise_r.xif_load.rif": 1e-6,
    }, STATIC_OHM * 1e-10)


def test_transition_fraction_inverts_the_trapezoid():
    assert noise.transition_fraction(COMMUTATION) == pytest.approx(TRANSITION, rel=1e-6)
    assert noise.transition_fraction(0.5) > noise.transition_fraction(0.6)
    assert noise.transition_fraction(0.64) == 0.0
    with pytest.raises(MeasureError, match="not a positive"):
        noise.transition_fraction(-0.1)
    with pytest.raises(MeasureError, match="not a positive"):
        noise.transition_fraction(float("nan"))


def test_each_term_of_the_figure():
    source = 2 * SOURCE_A ** 2
    # each term below is exactly one, so F = 4 (6.02 dB)
    quad = CONVERSION_OHM ** 2 * source
    hard = if_side(0.6 * quad, tail_power=STATIC_OHM ** 2 * source / 2 + 2e-18,
                   tail_flicker=2e-18)
    balanced = if_side(2.2 * quad)
    result = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), hard, balanced,
                                CONVERSION_OHM)
    assert result["commutation"] == pytest.approx(COMMUTATION, rel=1e-9)
    assert result["transition"] == pytest.approx(TRANSITION, rel=1e-6)
    assert result["rf_factor"] == pytest.approx(2.0, rel=1e-9)
    assert result["factor"] == pytest.approx(4.0, rel=1e-6)
    parts = result["parts"]
    assert parts[f"xquad.xmtail_p.{NMOS}"] == pytest.approx(1.0, rel=1e-6)
    assert parts["xquad.xrl_p1.rbody"] == pytest.approx(1.0, rel=1e-6)
    assert "xif_load.rif" not in parts and "rlo_p" not in parts


def test_sidebands_are_summed_not_averaged_twice():
    quiet = if_side(1e-30)
    one = noise.noise_figure(rf_side(SOURCE_A), rf_side(0.0), quiet, quiet, CONVERSION_OHM)
    assert one["rf_factor"] == pytest.approx(1.5, rel=1e-9)


def test_report_shares_add_up():
    quiet = if_side(1e-30)
    result = noise.noise_figure(rf_side(SOURCE_A), rf_side(SOURCE_A), quiet, quiet,
                                CONVERSION_OHM)
    figures, ranked = noise.report(result, CONVERSION_OHM)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert figures["share_source_pct"] + figures["share_lnta_pct"] == pytest.approx(100, abs=1e-6)
    assert ranked[0][0] == f"xlnta.xmn1_p.{NMOS}"


def test_conversion_transimpedance_from_waveforms():
    time = np.linspace(0, 150e-9, 150001)
    carrier = 1e-3 * np.cos(2 * math.pi * 2.41e9 * time)
    columns = {
        "time": time,
        "v(if_p)": 0.9 + 0.05 * np.cos(2 * math.pi * 10e6 * time),
        "v(if_n)": 0.9 - 0.05 * np.cos(2 * math.pi * 10e6 * time),
        "i(vam_q_p)": carrier,
        "i(vam_q_n)": -carrier,
    }
    assert noise.conversion_transimpedance(columns) == pytest.approx(100.0, rel=2e-3)
    del columns["i(vam_q_n)"]
    with pytest.raises(MeasureError, match="no column"):
        noise.conversion_transimpedance(columns)


def test_missing_source_column_fails():
    with pytest.raises(MeasureError, match="onoise_rsrc"):
        noise.read_noise(CASES / "noise_missing_source.txt")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not numeric"):
        noise.read_noise(CASES / "noise_garbled.txt")


def test_missing_files_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("device, tail", [
    (f"xquad.xmtail_p.{NMOS}", True),
    (f"xquad.xdevices.xmtail_n.{NMOS}", True),
    (f"xquad.xdevices.xmsw_1.{NMOS}", False),
    (f"xlo.xmtail.{NMOS}", False),
])
def test_tails_are_found_at_any_depth_of_the_quad(device, tail):
    assert noise.is_tail(device) is tail
