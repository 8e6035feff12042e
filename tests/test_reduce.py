"""The merge of parallel fingers in scripts/reduce_extracted.py, on small hand-written netlists."""

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "reduce_extracted.py"
spec = importlib.util.spec_from_file_location("reduce_extracted", SCRIPT)
reduce_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce_extracted)

NETLIST = """* test cell
.subckt cell IN OUT AVDD AVSS
X0 out in tail AVSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=1u pre_layout=0
X1 tail in out AVSS sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=4u l=1u pre_layout=0
X2 AVDD AVSS AVDD AVSS sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=2u l=0.5u pre_layout=0
X3 tail tail tail AVSS sg13_lv_nmos ad=0.19p pd=1.38u as=3p ps=20u w=1u l=2u pre_layout=0
X4 tail in out AVSS sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
C0 out AVSS 1e-15
X5 out net1 AVSS rsil l=16.5u w=0.5u
R0 net1 0 1e15
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("xm_"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_opposite_fingers_merge_with_junctions_on_their_sides():
    text, counts = reduce_extracted.reduce_netlist(NETLIST)
    nets, parameters = devices(text)["xm_in_out_tail_2"]
    assert nets == ["out", "in", "tail", "AVSS"]     # the first finger decides the tie
    assert parameters["ng"] == "2" and parameters["w"] == "8u" and parameters["l"] == "1u"
    assert parameters["ad"] == "1.06p" and parameters["as"] == "0.7p"
    assert parameters["pd"] == "6.38u" and parameters["ps"] == "4u"
    assert counts == {"found": 5, "written": 3, "dropped": 1}


def test_supply_device_dropped_and_signal_dummy_kept():
    text, _ = reduce_extracted.reduce_netlist(NETLIST)
    found = devices(text)
    assert not any(nets[0] == "AVDD" for nets, _ in found.values())
    assert found["xm_tail_tail"][0] == ["tail", "tail", "tail", "AVSS"]
    assert found["xm_tail_tail"][1]["as"] == "3p"


def test_other_finger_width_stays_apart_and_is_numbered_by_size():
    text, _ = reduce_extracted.reduce_netlist(NETLIST)
    found = devices(text)
    assert sorted(found) == ["xm_in_out_tail_1", "xm_in_out_tail_2", "xm_tail_tail"]
    assert found["xm_in_out_tail_1"][1]["w"] == "1u" and "ng" not in found["xm_in_out_tail_1"][1]


def test_passives_kept():
    text, _ = reduce_extracted.reduce_netlist(NETLIST)
    for line in ("C0 out AVSS 1e-15", "X5 out net1 AVSS rsil l=16.5u w=0.5u", "R0 net1 0 1e15"):
        assert line in text.splitlines()
    assert text.splitlines()[-1] == ".ends cell"


def test_continuation_lines_joined():
    text = NETLIST.replace(" w=4u l=1u pre_layout=0\nX1", "\n+ w=4u l=1u pre_layout=0\nX1")
    assert reduce_extracted.reduce_netlist(text)[0] == reduce_extracted.reduce_netlist(NETLIST)[0]


@pytest.mark.parametrize("line", [
    "X9 out in tail sg13_lv_nmos w=1u l=1u",
    "X9 out in tail AVSS sg13_lv_nmos w=1u l=1u as",
    "X9 out in tail AVSS sg13_lv_nmos w=wide l=1u",
    "X9 out in tail AVSS sg13_lv_nmos l=1u",
])
def test_garbled_line_fails(line):
    with pytest.raises(reduce_extracted.ReductionError, match="line 3"):
        reduce_extracted.reduce_netlist(NETLIST.replace(".subckt cell IN OUT AVDD AVSS\n", f".subckt cell IN OUT AVDD AVSS\n{line}\n"))


def test_spice_numbers():
    assert reduce_extracted.value("0.86669m") == pytest.approx(0.86669e-3)
    assert reduce_extracted.value("57f") == pytest.approx(57e-15)
    assert reduce_extracted.value("1meg") == pytest.approx(1e6)
    assert reduce_extracted.value("1.3063e-13") == pytest.approx(1.3063e-13)
