import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("stability", ROOT / "benches" / "stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

STAGE1 = (("xamp_mid_p", "rf_p"), ("xamp_mid_n", "rf_n"))
STAGE2 = (("ln_p", "xamp_mid_p"), ("ln_n", "xamp_mid_n"))


def load(name):
    subckts, _ = stability.parse_subckts(stability.logical_lines((CASES / name).read_text()))
    return subckts, stability.top_cell(subckts)


def test_probes_in_the_hierarchical_schematic():
    subckts, top = load("loops_hierarchical.sp")
    assert top == "core"
    path, probes = stability.insert_probes(subckts, top, "stage2", STAGE2)
    assert path == "xdut.xamp"
    assert probes == [("stage2_0", "ln_p"), ("stage2_1", "ln_n")]
    body = subckts["amp"]["body"]
    assert "xrf2_p tian_stage2_0 mid_p vss sky130_fd_pr__res_high_po w=1.41 l=7" in body
    assert "vtian_stage2_0 tian_stage2_0 out_p dc 0 ac 0" in body


def test_probes_at_the_output_side_in_either_terminal_order():
    subckts, top = load("loops_flat.sp")
    path, probes = stability.insert_probes(subckts, top, "stage1", STAGE1)
    assert path == "xdut"
    assert probes == [("stage1_0", "xdut.xamp_mid_p"), ("stage1_1", "xdut.xamp_mid_n")]
    body = subckts["core"]["body"]
    # X2 is written gate side first, X3 output side first; each is broken at the output
    assert "X2 rf_p tian_stage1_0 vss sky130_fd_pr__res_high_po w=1.41 l=5" in body
    assert "X3 tian_stage1_1 rf_n vss sky130_fd_pr__res_high_po w=1.41 l=5" in body


def test_probes_at_a_port_of_the_flat_core():
    subckts, top = load("loops_flat.sp")
    _, probes = stability.insert_probes(subckts, top, "stage2", STAGE2)
    assert probes == [("stage2_0", "ln_p"), ("stage2_1", "ln_n")]


def test_a_loop_with_no_resistor_fails():
    subckts, top = load("loops_flat.sp")
    with pytest.raises(stability.BenchError, match="0 resistors join"):
        stability.insert_probes(subckts, top, "gm", (("gm_p", "xgm_gate_p"), ("gm_n", "xgm_gate_n")))


def test_a_cell_used_twice_fails():
    subckts, top = load("loops_hierarchical.sp")
    subckts["amp"]["body"] = [line.replace("stage_n", "stage_p") for line in subckts["amp"]["body"]]
    with pytest.raises(stability.BenchError, match="used 2 times"):
        stability.insert_probes(subckts, top, "stage1", STAGE1)


def test_the_given_core_takes_the_place_of_the_schematic(tmp_path):
    core = tmp_path / "rf_core.spice"
    ports = stability.parse_subckts(stability.logical_lines(
        "\n".join(stability.read_with_includes(ROOT / "cells" / "rf_core.sp"))))[0]["rf_core"]["ports"]
    core.write_text(f".subckt rf_core {' '.join(ports)}\nC0 if_p vss 1f\n.ends rf_core\n")
    subckts, _ = stability.receiver(core)
    assert subckts["rf_core"]["body"] == ["C0 if_p vss 1f"]
    assert "squall_rx" in subckts


@pytest.mark.parametrize("text, message", [
    ("* nothing here\n", "holds no subcircuit"),
    (".subckt stray a b\nR1 a b 1k\n.ends stray\n", "does not use stray"),
])
def test_a_core_netlist_that_does_not_fit_fails(tmp_path, text, message):
    core = tmp_path / "rf_core.spice"
    core.write_text(text)
    with pytest.raises(stability.BenchError, match=message):
        stability.receiver(core)
