import numpy as np
import pytest

from tools import loss
from tools.figures import MeasureError

NETLIST = """* test
.subckt pump_core vin vout phi1 phi2 n1 vss
Xna a1 ga1 vin vin sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9
Xns a1 ga1 l1_s0 vin sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9
Xpa a1 ga1 n1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xta a1 b1 ta1 vin sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9
Xlu ga1 gb1 b1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
Xld ga1 gb1 phi2 phi2 sky130_fd_pr__nfet_05v0_nvt w=2 l=0.9
Xsa mxp1 ga1 a1 mxp1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
Xen l1_s0 seg_en0 vin vin sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
Xc a1 phi1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends pump_core
.subckt phase_driver clk phi vin vss
Xup phi clk
+ vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
Xdn phi clk vss vss sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9
.ends phase_driver
"""


def classes(probes):
    return sorted((cell, kind, stage) for cell, _, kind, stage in probes)


def test_probes_classify_every_switch_and_leg():
    text, probes = loss.probe_netlist(NETLIST)
    assert classes(probes) == sorted([
        ("pump_core", "charging", 1), ("pump_core", "charging", 1), ("pump_core", "delivering", 1),
        ("pump_core", "start", 1), ("pump_core", "latch pull-up", 1), ("pump_core", "latch pull-down", 0),
        ("pump_core", "well selector", 1), ("phase_driver", "xup", 0), ("phase_driver", "xdn", 0)])
    # each probe sits between the device and its net, the device side named after the probe
    assert "Xna a1__vprobe0 ga1 vin vin" in text
    assert "vprobe0 a1__vprobe0 a1 0" in text
    # the continued driver line was joined and probed at the phase
    assert "Xup phi__vprobe" in text


def test_probes_need_both_cells():
    with pytest.raises(MeasureError):
        loss.probe_netlist(NETLIST.replace("phase_driver", "other_driver"))
    with pytest.raises(MeasureError):
        loss.probe_netlist("* nothing\n.subckt pump_core a\n.ends\n", ("pump_core",))


def test_split_charge_known_answer():
    time = np.linspace(0, 10e-6, 100001)
    phase = (time * 1e6) % 1
    # 1 uA into the node for the first 50 ns, 0.5 uA out of it through the first flat half
    current = np.where(phase < 0.05, 1e-6, np.where((phase >= 0.1) & (phase < 0.5), -0.5e-6, 0.0))
    result = loss.split_charge(time, current, window=(2e-6, 10e-6))
    assert result["edge1"][0] == pytest.approx(50e-15, rel=2e-2)
    assert result["edge1"][1] == pytest.approx(0.0, abs=1e-16)
    assert result["flat1"][1] == pytest.approx(-200e-15, rel=2e-2)
    assert result["flat2"] == (pytest.approx(0.0, abs=1e-16), pytest.approx(0.0, abs=1e-16))


def test_delivering_direction_is_out_of_the_flying_node():
    table = {("pump_core", "delivering", 1): {"edge1": (10e-15, 0.0), "flat1": (0.0, -80e-15),
                                             "edge2": (0.0, 0.0), "flat2": (0.0, 0.0)},
             ("pump_core", "charging", 1): {"edge1": (0.0, -5e-15), "flat1": (0.0, 0.0),
                                           "edge2": (0.0, 0.0), "flat2": (90e-15, 0.0)}}
    assert loss.side_totals(table, "delivering") == pytest.approx((80e-15, 10e-15))
    assert loss.side_totals(table, "charging") == pytest.approx((90e-15, 5e-15))


def test_split_charge_needs_a_whole_cycle():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        loss.split_charge(time, np.zeros_like(time), window=(0.2e-6, 0.6e-6))
