"""Finger folding"""
import pytest

from nuthatch import fold

NETLIST = """* nh_outstage, extracted by Magic
.subckt nh_outstage A B G VDD VSS
X0 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=2 ps=20 w=10 l=0.35
X1 B G A VDD sky130_fd_pr__pfet_01v8_lvt ad=3 pd=30 as=4 ps=40 w=10 l=0.35
X2 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=50 as=6 ps=60 w=10 l=0.35
X3 A G B VDD sky130_fd_pr__pfet_01v8_lvt ad=1 pd=10 as=1 ps=10 w=5 l=0.35
X4 A B VSS sky130_fd_pr__res_high_po_0p35 l=5.02
X5 A B VSS sky130_fd_pr__res_high_po_0p35 l=5.02
Cw0 A VSS 1e-15
.ends nh_outstage
"""


def test_fingers_fold_into_one_device():
    print("three parallel fingers, one drawn the other way round, become one device with m=3")
    kept, folded = fold.fold(NETLIST.splitlines())
    assert len(folded) == 2
    name, nodes, model, values = fold.parse(folded[0])
    assert nodes == ["A", "G", "B", "VDD"] and values["m"] == "3" and values["w"] == "10"
    assert float(values["ad"]) == pytest.approx((1 + 4 + 5) / 3)
    assert float(values["as"]) == pytest.approx((2 + 3 + 6) / 3)
    assert float(values["pd"]) == pytest.approx((10 + 40 + 50) / 3)
    assert float(values["ps"]) == pytest.approx((20 + 30 + 60) / 3)
    assert "m" not in fold.parse(folded[1])[3]


def test_resistors_and_wiring_are_kept():
    print("poly units and wiring capacitors are copied as Magic wrote them")
    kept, _ = fold.fold(NETLIST.splitlines())
    assert sum("res_high_po" in line for line in kept) == 2
    assert "Cw0 A VSS 1e-15" in kept


def test_a_multiplied_device_is_refused():
    print("a device that already carries m or nf is refused")
    with pytest.raises(ValueError, match="already carries"):
        fold.fold(["X0 A G B VDD sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2"])
