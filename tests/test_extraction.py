from pathlib import Path

import pytest

from squall import extraction
from squall.netlist import NetlistError, logical_lines

CASES = Path(__file__).parent / "cases"
PORTS = ["in_p", "in_n", "out_p", "out_n", "bias", "bias2", "vdd", "vss"]


def merged(text=None):
    text = (CASES / "fingers_magic.spice").read_text() if text is None else text
    netlist, fingers, instances = extraction.merge(text, "pair", PORTS)
    return logical_lines(netlist), fingers, instances


def instances_on(lines, *nets):
    found = []
    for line in lines:
        tokens = line.split()
        if tokens[0].startswith("X") and set(nets) <= set(tokens[1:5]):
            found.append(dict(t.split("=") for t in tokens if "=" in t) | {"nets": tokens[1:5]})
    return found


def test_drain_and_source_exchanged_merge_with_m_and_mult():
    lines, fingers, instances = merged()
    assert (fingers, instances) == (10, 6)
    same = [i for i in instances_on(lines, "out_p", "in_p", "tail") if i["as"] == "0.87"]
    assert len(same) == 1
    assert same[0]["m"] == same[0]["mult"] == "2"
    pmos = instances_on(lines, "bias", "w_n8395_n11594#")
    assert len(pmos) == 1 and pmos[0]["m"] == "2"


def test_continuation_line_joins_its_finger():
    lines, _, _ = merged()
    pair = instances_on(lines, "out_n", "in_n")
    assert len(pair) == 1 and pair[0]["m"] == pair[0]["mult"] == "2"


def test_other_junction_areas_and_nets_stay_apart():
    lines, _, _ = merged()
    edge = [i for i in instances_on(lines, "out_p", "in_p", "tail") if i["as"] == "1.55"]
    assert len(edge) == 1 and edge[0]["m"] == "1" and edge[0]["ps"] == "10.62"
    tail = instances_on(lines, "tail", "bias2")
    assert len(tail) == 1 and tail[0]["m"] == "1" and tail[0]["l"] == "2"


def test_shorted_dummies_merge_among_themselves():
    lines, _, _ = merged()
    dummies = instances_on(lines, "vss")
    dummies = [i for i in dummies if set(i["nets"]) == {"vss"}]
    assert len(dummies) == 1 and dummies[0]["m"] == "2"


def test_ports_take_the_schematic_order_and_name():
    lines, _, _ = merged()
    assert lines[0] == ".subckt pair " + " ".join(PORTS)
    assert lines[-1] == ".ends pair"


def test_capacitors_and_other_devices_pass_unchanged():
    lines, _, _ = merged()
    assert "C0 out_p vss 12.5f" in lines
    assert "C1 out_n w_n8395_n11594# 0.0764f" in lines
    assert "X8 out_p vdd vss sky130_fd_pr__res_high_po_1p41 l=5" in lines
    assert "X11 out_n in_p sky130_fd_pr__cap_mim_m3_1 l=20 w=25" in lines


def test_schematic_ports_are_read_from_the_cell():
    assert extraction.schematic_ports(CASES / "fingers_schematic.sp", "pair") == PORTS
    with pytest.raises(NetlistError, match="no subcircuit nokit_cell"):
        extraction.schematic_ports(CASES / "fingers_schematic.sp", "nokit_cell")


@pytest.mark.parametrize("line, message", [
    ("X11 out_p in_p sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15", "four nets"),
    ("X11 out_p in_p tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=six l=0.15",
     "unreadable parameter"),
    ("X11 out_p in_p tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 w=6 l=0.15", "without as, ps"),
    ("X11 out_p in_p tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.15 m=2",
     "already multiplied"),
    ("V1 out_p 0 1.8", "does not know"),
    ("X12 out_p vdd sky130_fd_pr__res_high_po_1p41 l=5", "needs 3 nets"),
    ("X12 out_p vdd vss sky130_fd_pr__res_high_po_1p41 w=1.41", "without a size l"),
    ("X12 out_p vdd vss sky130_fd_pr__res_xhigh_po_1p41 l=5", "does not know"),
    ("X12 out_n in_p vss sky130_fd_pr__cap_mim_m3_1 l=20 w=25", "needs 2 nets"),
    ("X12 out_n in_p sky130_fd_pr__cap_mim_m3_1 l=20", "without a size w"),
    ("X12 out_n in_p nokit_subcircuit l=20", "does not know"),
])
def test_garbled_device_line_fails(line, message):
    text = (CASES / "fingers_magic.spice").read_text().replace("C0 out_p vss 12.5f", line)
    with pytest.raises(NetlistError, match=message):
        merged(text)


def test_passives_are_kept_once_each_and_never_merged():
    text = (CASES / "fingers_magic.spice").read_text()
    text = text.replace("C0 out_p vss 12.5f", "X12 out_p vdd vss sky130_fd_pr__res_high_po_1p41 l=5")
    lines, fingers, instances = merged(text)
    resistors = [line for line in lines if line.endswith("sky130_fd_pr__res_high_po_1p41 l=5")]
    assert len(resistors) == 2 and (fingers, instances) == (10, 6)
    assert not any("m=" in line for line in resistors)


def test_a_port_met_only_by_a_passive_is_found():
    extraction.merge((CASES / "fingers_magic.spice").read_text(), "pair", PORTS[:-1] + ["vss"])
    text = (CASES / "fingers_magic.spice").read_text().replace(
        "X11 out_n in_p sky130_fd_pr__cap_mim_m3_1", "X11 out_n top_plate sky130_fd_pr__cap_mim_m3_1")
    extraction.merge(text, "pair", PORTS + ["top_plate"])


def test_missing_port_net_fails():
    with pytest.raises(NetlistError, match="port nokit_pin"):
        extraction.merge((CASES / "fingers_magic.spice").read_text(), "pair", PORTS + ["nokit_pin"])


def test_empty_or_doubled_extraction_fails():
    with pytest.raises(NetlistError, match="0 subcircuits"):
        merged("* nothing extracted\n")
    text = (CASES / "fingers_magic.spice").read_text()
    with pytest.raises(NetlistError, match="2 subcircuits"):
        merged(text + text.replace("pair_flat", "pair_copy"))


def test_command_writes_the_merged_netlist(tmp_path):
    output = tmp_path / "pair.spice"
    assert extraction.main([str(CASES / "fingers_magic.spice"), str(CASES / "fingers_schematic.sp"),
                            str(output), "--cell", "pair"]) == 0
    assert ".subckt pair in_p" in output.read_text()
    assert extraction.main([str(CASES / "fingers_magic.spice"), str(CASES / "nokit.sp"),
                            str(output), "--cell", "pair"]) == 1
