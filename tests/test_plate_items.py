import pytest

from tools import plate_items
from tools.figures import MeasureError

NETLIST = """* test
.subckt pump_core a1 ga1 vin mxp1 n1 vss
Xna a1 ga1 vin vin sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9
Xlu ga1 gb1 b1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xen l1_s0 seg_en0 vin vin sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Xc a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends pump_core
"""


def test_devices_on_flying_and_latch_nodes_only():
    names = [name for name, _, _ in plate_items.core_devices(NETLIST)]
    assert names == ["xna", "xlu"]


def test_items_take_drain_terms_at_the_drain_and_the_whole_gate_at_the_gate():
    devices = plate_items.core_devices(NETLIST)
    values = {"xna": {"capbd": 1e-15, "cgdo": 0.2e-15, "capbs": 5e-15, "cgso": 0.3e-15, "cgg": 2e-15},
              "xlu": {"capbd": 0.5e-15, "cgdo": 0.1e-15, "capbs": 0.7e-15, "cgso": 0.1e-15, "cgg": -3e-15}}
    table = plate_items.items(devices, values)
    # xna: drain on a1, gate on ga1; xlu: drain on ga1, source on b1, gate on gb1
    assert table["a1"]["xna"] == pytest.approx(1.2e-15)
    assert table["ga1"]["xna"] == pytest.approx(2.5e-15)
    assert table["ga1"]["xlu"] == pytest.approx(0.6e-15)
    assert table["b1"]["xlu"] == pytest.approx(0.8e-15)
    assert table["gb1"]["xlu"] == pytest.approx(3.2e-15)


def test_missing_operating_point_fails():
    devices = plate_items.core_devices(NETLIST)
    with pytest.raises(MeasureError):
        plate_items.items(devices, {"xna": {"capbd": 1e-15}})
    with pytest.raises(MeasureError):
        plate_items.core_devices("* nothing\n.subckt pump_core a\n.ends\n")
