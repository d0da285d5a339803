import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import sim_netlist  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell A B
X0 a g b b sky130_fd_pr__nfet_01v8 ad=2.475 pd=15.33 as=2.475 ps=15.33 w=15 l=0.15
X1 a g b b sky130_fd_pr__nfet_01v8 ad=2.475 pd=15.33 as=2.475 ps=15.33 w=15 l=0.15
X2 b g a b sky130_fd_pr__nfet_01v8 ad=2.475 pd=15.33 as=2.475 ps=15.33 w=15 l=0.15
X3 a g b b sky130_fd_pr__nfet_01v8 ad=4.65 pd=30.62 as=2.475 ps=15.33 w=15 l=0.15
X4 b g a b sky130_fd_pr__nfet_01v8 ad=2.475 pd=15.33 as=4.65 ps=30.62 w=15 l=0.15
X5 a g b b sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 a b sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X7 b a sky130_fd_pr__diode_pw2nd_05v5 perim=90 area=500
X8 a b sky130_fd_pr__model__parasitic__diode_pw2dn area=20 perim=18
C0 a b 1.5f
.ends
"""


def folded(text):
    return [line for line in sim_netlist.merge(text.splitlines()) if line.startswith("XF")]


def test_fingers_fold_by_count():
    lines = folded(NETLIST)
    assert len(lines) == 3
    assert lines[0].endswith("w=15 m=3")
    assert "ad=4.65" in lines[1] and "pd=30.62" in lines[1] and lines[1].endswith("m=2")
    assert lines[2].endswith("w=5 m=1")


def test_turned_finger_takes_its_areas_along():
    nets, parameters = sim_netlist.turned(["b", "g", "a", "b"], {"ad": "1", "as": "2", "pd": "3", "ps": "4"})
    assert nets == ["a", "g", "b", "b"]
    assert parameters == {"ad": "2", "as": "1", "pd": "4", "ps": "3"}


def test_other_lines_stay():
    merged = sim_netlist.merge(NETLIST.splitlines())
    assert "X6 a b sky130_fd_pr__cap_mim_m3_1 l=22 w=22" in merged
    assert "C0 a b 1.5f" in merged
    assert merged.index(".ends") == len(merged) - 1


def test_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        sim_netlist.merge([".subckt c A", "X0 a g b b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2", ".ends"])


def test_continuation_and_open_subcircuit_fail():
    with pytest.raises(ValueError):
        sim_netlist.merge([".subckt c A", "X0 a g b b sky130_fd_pr__nfet_01v8 w=1", "+ l=0.15", ".ends"])
    with pytest.raises(ValueError):
        sim_netlist.merge([".subckt c A", "X0 a g b b sky130_fd_pr__nfet_01v8 w=1 l=0.15"])


def test_cli_missing_and_empty_inputs_fail(tmp_path):
    assert sim_netlist.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt c A\nC0 a b 1f\n.ends\n")
    assert sim_netlist.main([str(empty), str(tmp_path / "out.spice")]) == 1
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    assert sim_netlist.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text().count("XF") == 3


def test_pad_diodes_lose_their_series_node():
    merged = sim_netlist.merge(NETLIST.splitlines())
    assert "X7 b a sky130_fd_pr__diode_pw2nd_05v5 perim=90 area=500 rs_int=0" in merged
    assert "X8 a b sky130_fd_pr__model__parasitic__diode_pw2dn area=20 perim=18" in merged
    with pytest.raises(ValueError):
        sim_netlist.merge([".subckt c A", "X0 a b sky130_fd_pr__diode_pd2nw_05v5 area=1 rs_int=0", ".ends"])
