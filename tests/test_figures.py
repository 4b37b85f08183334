import math
import os

import numpy as np
import pytest

from tools import figures
from tools.figures import MeasureError


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    head = ("\n".join(lines) + "\n").encode()
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    if binary:
        path.write_bytes(head + b"Binary:\n" + table.astype("<f8").tobytes())
    else:
        rows = [f"{row}\t" + "\n\t".join(f"{value:.12e}" for value in table[row]) for row in range(points)]
        path.write_text(head.decode() + "Values:\n" + "\n".join(rows) + "\n")


# RAW FILES

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": 2 * time, "vpin#branch": -time}, binary)
    vectors = figures.read_raw(tmp_path / "a.raw")
    assert np.allclose(vectors["out"], 2 * time)
    assert np.allclose(vectors["i(vpin)"], -time)


def test_raw_cut_short_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": time})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-40])
    with pytest.raises(MeasureError):
        figures.read_raw(tmp_path / "b.raw")


def test_raw_garbled_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: nothing here\nNo. Points: x\n")
    with pytest.raises(MeasureError):
        figures.read_raw(tmp_path / "a.raw")
    with pytest.raises(OSError):
        figures.read_raw(tmp_path / "missing.raw")


def test_missing_vector_fails():
    waves = figures.Waves({"time": np.array([0.0, 1.0])})
    with pytest.raises(MeasureError):
        waves["vout"]
    assert np.all(waves["0"] == 0)


# SIGNAL MEASURES

def test_average_known_answer():
    time = np.linspace(0, 10e-6, 20001)
    values = 0.5 + 0.2 * np.sin(2 * math.pi * 1e6 * time)
    assert figures.average(time, values, 2e-6, 7e-6) == pytest.approx(0.5, abs=1e-6)
    ramp = time * 1e5
    assert figures.average(time, ramp, 0, 10e-6) == pytest.approx(0.5, rel=1e-6)


def test_average_window_outside_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        figures.average(time, time, 0, 2e-6)


def test_settling_time_of_exponential():
    time = np.linspace(0, 200e-6, 200001)
    values = 0.8 * (1 - np.exp(-time / 10e-6))
    assert figures.settling_time(time, values, 0.8) * 1e6 == pytest.approx(10 * math.log(10), rel=1e-3)


def test_settling_never_reached_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        figures.settling_time(time, 0.1 * time / 1e-6, 1.0)
    with pytest.raises(MeasureError):
        figures.settling_time(time, time, 0.0)


def test_edges_count_rising_only():
    time = np.linspace(0, 10e-6, 100001)
    clock = np.where((time * 1e6) % 1 < 0.5, 1.8, 0.0)
    assert figures.edges_between(time, clock, 0.9, 0.2e-6, 4.2e-6) == 4
    falling = figures.crossings(time, clock, 0.9, rising=False)
    assert falling[0] == pytest.approx(0.5e-6, abs=1e-9)


# NETLIST AND FORWARD BIAS

NETLIST = """
.subckt inner a b well dnw vss
xn a g b well sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; a comment naming nets x y
xp a g b nw sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 $ another comment
xd well dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=1 perim=4
dsub vss dnw local_ps2dn area=2 pj=6
.ends
.subckt pump_core a b well dnw vss
xi a b well dnw vss inner
.ends
.subckt other a vss
xq a a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
xdut n1 n2 pw dn 0 pump_core
xo n1 0 other
"""


def test_flat_devices_maps_ports_and_keeps_inner_nets():
    devices = figures.flat_devices(NETLIST, ("pump_core",))
    by_name = {name: (kind, nets) for name, kind, nets in devices}
    assert by_name["xdut.xi.xn"] == ("nmos", ["n1", "xdut.xi.g", "n2", "pw"])
    assert by_name["xdut.xi.xp"][1][3] == "xdut.xi.nw"
    assert by_name["xdut.xi.xd"] == ("diode", ["pw", "dn"])
    assert "xo.xq" not in by_name


def test_diode_elements_are_well_junctions():
    devices = figures.flat_devices(NETLIST, ("pump_core",))
    by_name = {name: (kind, nets) for name, kind, nets in devices}
    assert by_name["xdut.xi.dsub"] == ("diode", ["0", "dn"])


def test_save_lines_cover_every_junction(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST.split("xdut")[0])
    (tmp_path / "deck.sp").write_text("title\nxdut n1 n2 pw dn 0 pump_core\n.end\n")
    lines = figures.save_lines(tmp_path / "deck.sp", [tmp_path / "cells.spice"], ("vout",), ("vpin",))
    words = " ".join(lines).split()
    assert all(line.startswith(".save ") for line in lines)
    for net in ("v(n1)", "v(n2)", "v(pw)", "v(dn)", "v(xdut.xi.nw)", "v(vout)", "i(vpin)"):
        assert net in words
    assert "v(0)" not in words


def test_flat_devices_port_count_mismatch_fails():
    with pytest.raises(MeasureError):
        figures.flat_devices(NETLIST.replace("xdut n1 n2 pw dn 0", "xdut n1 n2 pw dn"), ("pump_core",))


def waves_for(n1, n2, pw, dn, nw):
    time = np.array([0.0, 1.0, 2.0])
    return figures.Waves({"time": time, "n1": np.array(n1), "n2": np.array(n2), "pw": np.array(pw),
                          "dn": np.array(dn), "xdut.xi.nw": np.array(nw)})


def test_forward_bias_signs_and_worst_in_both_orders():
    devices = figures.flat_devices(NETLIST, ("pump_core",))
    # NMOS well 0.15 V above n1 at t=1; the PMOS drain n2 0.05 V above its well
    waves = waves_for([0.0, 0.05, 0.2], [0.3, 0.3, 0.3], [0.0, 0.2, 0.1], [0.5, 0.5, 0.5], [0.25, 0.25, 0.25])
    junction, well = figures.forward_bias(waves, devices)
    assert junction[0] == pytest.approx(0.15)
    assert junction[1] == "xdut.xi.xn n1"
    # the same with the worst junction on the PMOS side
    waves = waves_for([0.0, 0.05, 0.2], [0.3, 0.3, 0.5], [0.0, 0.1, 0.1], [0.5, 0.5, 0.5], [0.25, 0.25, 0.25])
    junction, _ = figures.forward_bias(waves, devices)
    assert junction[0] == pytest.approx(0.25)
    assert junction[1].startswith("xdut.xi.xp")
    assert well[0] == 0.0


def test_well_forward_bias_sign():
    devices = figures.flat_devices(NETLIST, ("pump_core",))
    waves = waves_for([0.0] * 3, [0.0] * 3, [0.0, 0.3, 0.0], [0.1, 0.1, 0.1], [0.2, 0.2, 0.2])
    _, well = figures.forward_bias(waves, devices)
    assert well[0] == pytest.approx(0.2)
    assert well[1] == "xdut.xi.xd"


# BENCH FIGURES

def lift_waves(period=1e-6, stop=250e-6):
    time = np.linspace(0, stop, 250001)
    vdd = np.full_like(time, 1.8)
    pin = np.full_like(time, 0.2)
    vout = 0.64 * (1 - np.exp(-time / 10e-6))
    pgood = np.where(time > 48e-6, 1.8, 0.0)
    nets = {"time": time, "vdd": vdd, "pin": pin, "vout": vout, "pgood": pgood,
            "code1": np.zeros_like(time), "code0": vdd.copy(),
            "strength1": vdd.copy(), "strength0": np.zeros_like(time),
            "clk18": np.where((time * 1e6) % 1 < 0.5, 1.8, 0.0),
            "rst_n": np.where(time > 40.25e-6, 1.8, 0.0),
            "i(vload)": np.full_like(time, 1e-7), "i(vpin)": np.full_like(time, 1.2e-6),
            "clk1_src": np.full_like(time, 0.2), "clk2_src": np.full_like(time, 0.2),
            "i(vclk1)": np.full_like(time, -25e-9), "i(vclk2)": np.full_like(time, -25e-9),
            "i(vdd)": np.full_like(time, -1e-9),
            "n1": np.full_like(time, 0.2), "n2": np.full_like(time, 0.4), "pw": np.full_like(time, 0.3),
            "dn": np.full_like(time, 0.9), "xdut.xi.nw": np.full_like(time, 0.45),
            "xlift.xanalog.phi1": trapezoid(time, period, 0.194, 100e-9, 40e-9)}
    # the harvester sags to 150 mV for a while in reset
    nets["pin"][(time > 20e-6) & (time < 21e-6)] = 0.15
    return figures.Waves(nets)


def trapezoid(time, period, top, rise, fall):
    """A phase from 0 to top that rises linearly in rise and falls in fall, high for half the period."""
    phase = (time % period) / period
    up = np.clip(phase * period / rise, 0, 1)
    down = np.clip((phase * period - period / 2) / fall, 0, 1)
    return top * np.where(phase < 0.5, up, 1 - down)


def test_lift_figures_known_answers():
    result, where = figures.lift_figures(lift_waves(), NETLIST)
    assert result["vce_pct"] == pytest.approx(80.0, rel=1e-3)
    # Pout 64 nW over 240 + 10 + 1.8 nW
    assert result["pce_pct"] == pytest.approx(100 * 64 / (240 + 10 + 1.8), rel=1e-3)
    assert result["p_rail_nw"] == pytest.approx(1.8, rel=1e-6)
    assert result["t90_us"] == pytest.approx(10 * math.log(10), rel=1e-2)
    assert result["code"] == 1
    assert result["strength"] == 2
    # rising clk18 edges at 41, 42, ..., 48 us
    assert result["pgood_clocks"] == 8
    assert result["fwd_ratio"] == pytest.approx(0.1 / 0.2, rel=1e-6)
    assert result["phi1_top_pct"] == pytest.approx(97.0, rel=1e-3)
    # 10 to 90% of a 100 ns linear rise
    assert result["phi1_rise_ns"] == pytest.approx(80.0, rel=2e-2)
    assert result["vpin_reset_min_mv"] == pytest.approx(150.0, rel=1e-6)


def test_phase_rise_is_read_on_the_rising_edge():
    time = np.linspace(0, 20e-6, 200001)
    fast_rise = trapezoid(time, 1e-6, 0.19, 20e-9, 200e-9)
    top, rise = figures.phase_swing(time, fast_rise, 0.2, 10e-6, 20e-6)
    assert rise == pytest.approx(16.0, rel=5e-2)
    slow_rise = trapezoid(time, 1e-6, 0.19, 200e-9, 20e-9)
    top, rise = figures.phase_swing(time, slow_rise, 0.2, 10e-6, 20e-6)
    assert rise == pytest.approx(160.0, rel=2e-2)
    assert top == pytest.approx(95.0, rel=1e-3)


def test_phase_without_swing_fails():
    time = np.linspace(0, 20e-6, 20001)
    with pytest.raises(MeasureError):
        figures.phase_swing(time, np.full_like(time, 0.1), 0.2, 10e-6, 20e-6)
    with pytest.raises(MeasureError):
        figures.phase_swing(time, trapezoid(time, 1e-6, 0.19, 100e-9, 40e-9), 0.0, 10e-6, 20e-6)


def test_lift_release_before_pin_settles_has_no_reset_figure():
    waves = lift_waves()
    waves.vectors["rst_n"] = np.where(waves.time > 5e-6, 1.8, 0.0)
    result, _ = figures.lift_figures(waves, NETLIST)
    assert "vpin_reset_min_mv" not in result


def test_lift_strength_bits_in_order():
    waves = lift_waves()
    waves.vectors["strength1"], waves.vectors["strength0"] = waves["strength0"], waves["strength1"]
    result, _ = figures.lift_figures(waves, NETLIST)
    assert result["strength"] == 1


def test_lift_dead_rail_reads_no_codes():
    waves = lift_waves()
    for name in ("vdd", "pgood", "code0", "strength1", "rst_n", "clk18"):
        waves.vectors[name] = np.zeros_like(waves.time)
    waves.vectors["i(vdd)"] = np.zeros_like(waves.time)
    result, where = figures.lift_figures(waves, NETLIST)
    assert "code" not in result and "strength" not in result and "pgood_clocks" not in result
    assert result["vce_pct"] == pytest.approx(80.0, rel=1e-3)


def test_lift_missing_strength_line_fails():
    waves = lift_waves()
    del waves.vectors["strength0"]
    with pytest.raises(MeasureError):
        figures.lift_figures(waves, NETLIST)


def test_lift_output_below_pin_has_no_settling_time():
    waves = lift_waves()
    waves.vectors["vout"] = 0.001 * (1 - np.exp(-waves.time / 1e-6))
    result, where = figures.lift_figures(waves, NETLIST)
    assert "t90_us" not in result
    assert "above the pin" in where["t90"]


def test_lift_without_pgood_has_no_power_figures():
    waves = lift_waves()
    waves.vectors["pgood"] = np.zeros_like(waves.time)
    result, where = figures.lift_figures(waves, NETLIST)
    assert "pce_pct" not in result and "p_rail_nw" not in result
    assert result["vce_pct"] == pytest.approx(80.0, rel=1e-3)
    assert "pgood" in where


def test_lift_pgood_after_window_start_is_not_calibrated():
    waves = lift_waves()
    waves.vectors["pgood"] = np.where(waves.time > 210e-6, 1.8, 0.0)
    result, _ = figures.lift_figures(waves, NETLIST)
    assert "pce_pct" not in result


def test_lift_late_wake_reads_the_last_span():
    waves = lift_waves(stop=350e-6)
    time = waves.time
    waves.vectors["vout"] = np.where(time > 250e-6, 0.72, 0.4)
    waves.vectors["rst_n"] = np.where(time > 170.25e-6, 1.8, 0.0)
    waves.vectors["pgood"] = np.where(time > 177.5e-6, 1.8, 0.0)
    result, _ = figures.lift_figures(waves, NETLIST)
    assert result["vce_pct"] == pytest.approx(90.0, rel=1e-6)
    assert result["code"] == 1
    # rising clk18 edges at 171, 172, ..., 177 us
    assert result["pgood_clocks"] == 7
    assert "pce_pct" in result


def test_lift_window_given_overrides_the_span():
    waves = lift_waves(stop=350e-6)
    waves.vectors["vout"] = np.where(waves.time > 250e-6, 0.72, 0.4)
    result, _ = figures.lift_figures(waves, NETLIST, window=(200e-6, 250e-6))
    assert result["vce_pct"] == pytest.approx(50.0, rel=1e-3)


def test_lift_missing_pump_vector_fails():
    waves = lift_waves()
    del waves.vectors["pw"]
    with pytest.raises(MeasureError):
        figures.lift_figures(waves, NETLIST)


def test_steady_figures_known_answers():
    waves = lift_waves(stop=150e-6)
    result, where = figures.steady_figures(waves, NETLIST, (100e-6, 150e-6))
    assert result["vce_pct"] == pytest.approx(80.0, rel=1e-3)
    assert result["fwd_ratio"] == pytest.approx(0.1 / 0.2, rel=1e-6)
    assert where["fwd_at"] == "xdut.xi.xn n1"


def test_steady_bias_before_the_window_is_left_out():
    waves = lift_waves(stop=150e-6)
    early = waves.time < 90e-6
    waves.vectors["pw"] = np.where(early, 0.5, waves["pw"])
    result, _ = figures.steady_figures(waves, NETLIST, (100e-6, 150e-6))
    assert result["fwd_ratio"] == pytest.approx(0.1 / 0.2, rel=1e-6)
    waves.vectors["pw"] = np.where(waves.time > 120e-6, 0.5, waves["pw"])
    result, _ = figures.steady_figures(waves, NETLIST, (100e-6, 150e-6))
    assert result["fwd_ratio"] == pytest.approx(0.3 / 0.2, rel=1e-6)


def test_steady_missing_pump_vector_fails():
    waves = lift_waves(stop=150e-6)
    del waves.vectors["n2"]
    with pytest.raises(MeasureError):
        figures.steady_figures(waves, NETLIST, (100e-6, 150e-6))


def cal_waves(release=3e-6, pgood_at=10.05e-6, strobes=(5.5e-6, 7.5e-6)):
    time = np.linspace(0, 15e-6, 150001)
    vdd = np.full_like(time, 1.8)
    clock = np.where((time * 1e6) % 1 < 0.5, 1.8, 0.0)
    strobe = np.zeros_like(time)
    for moment in strobes:
        strobe[(time >= moment) & (time < moment + 0.5e-6)] = 1.8
    return figures.Waves({"time": time, "vdd": vdd, "clk18": clock, "rst_n": np.where(time > release, 1.8, 0.0),
                          "pgood": np.where(time > pgood_at, 1.8, 0.0), "strobe": strobe,
                          "code1": vdd.copy(), "code0": np.zeros_like(time), "pin": 0.142 - 1e3 * time,
                          "strength1": np.zeros_like(time), "strength0": vdd.copy()})


def test_cal_figures_known_answers():
    result, _ = figures.cal_figures(cal_waves())
    assert result["code"] == 2
    assert result["strength"] == 1
    # rising clk18 edges at 4, 5, ..., 10 us
    assert result["clocks"] == 7
    assert result["strobes"] == 2
    assert result["vpin_strobe1_mv"] == pytest.approx(142 - 5.5, abs=0.01)


def test_cal_without_release_fails():
    waves = cal_waves()
    waves.vectors["rst_n"] = np.zeros_like(waves.time)
    with pytest.raises(MeasureError):
        figures.cal_figures(waves)


def test_main_reports_missing_raw(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["figures", "cal"]) == 1
    assert capsys.readouterr().out.startswith("error:")
    assert figures.main(["figures", "nothing"]) == 2


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    waves = cal_waves()
    write_raw(tmp_path / "cal.raw", {("time" if name == "time" else f"v({name})"): value
                                     for name, value in waves.vectors.items()})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["figures", "cal"]) == 0
    out = capsys.readouterr().out
    assert "code = 2" in out and "clocks = 7" in out


def test_core_figures_known_answers():
    waves = lift_waves()
    waves.vectors["i(vpump)"] = np.full_like(waves.time, 0.4e-6)
    result, where = figures.core_figures(waves, NETLIST)
    assert result["vce_pct"] == pytest.approx(80.0, rel=1e-3)
    # 240 nW from the pin, 80 nW of it into the pump
    assert result["p_pump_nw"] == pytest.approx(80.0, rel=1e-3)
    assert result["p_drivers_nw"] == pytest.approx(160.0, rel=1e-3)
    assert result["pce_pct"] == pytest.approx(100 * 64 / (240 + 10 + 1.8), rel=1e-3)
    assert result["fwd_ratio"] == pytest.approx(0.1 / 0.2, rel=1e-6)
    assert where["fwd_at"] == "xdut.xi.xn n1"


def test_core_settling_time_known_answer():
    waves = lift_waves()
    waves.vectors["i(vpump)"] = np.full_like(waves.time, 0.4e-6)
    result, _ = figures.core_figures(waves, NETLIST)
    # vout = 0.64 (1 - exp(-t / 10 us)) reaches 90% of its settled level after 10 us ln(10)
    assert result["t90_us"] == pytest.approx(10 * math.log(10), rel=1e-2)


def test_core_long_run_reads_its_last_span():
    waves = lift_waves(stop=600e-6)
    waves.vectors["i(vpump)"] = np.full_like(waves.time, 0.4e-6)
    # the output sags to 0.1 V until 400 us and stands at 0.64 V in the last 50 us
    waves.vectors["vout"] = np.where(waves.time < 400e-6, 0.1, 0.64)
    result, _ = figures.core_figures(waves, NETLIST)
    assert result["vce_pct"] == pytest.approx(80.0, rel=1e-3)
    assert result["t90_us"] == pytest.approx(400.0, rel=1e-3)


def test_core_output_below_pin_has_no_settling_time():
    waves = lift_waves()
    waves.vectors["i(vpump)"] = np.full_like(waves.time, 0.4e-6)
    waves.vectors["vout"] = 0.15 * (1 - np.exp(-waves.time / 10e-6))
    result, where = figures.core_figures(waves, NETLIST)
    assert "t90_us" not in result
    assert "never rose above the pin" in where["t90"]
    assert result["vce_pct"] == pytest.approx(18.75, rel=1e-3)


def test_core_missing_output_fails():
    waves = lift_waves()
    waves.vectors["i(vpump)"] = np.full_like(waves.time, 0.4e-6)
    del waves.vectors["vout"]
    with pytest.raises(MeasureError):
        figures.core_figures(waves, NETLIST)


def test_core_without_pin_power_fails():
    waves = lift_waves()
    waves.vectors["i(vpump)"] = np.full_like(waves.time, 0.4e-6)
    waves.vectors["i(vpin)"] = np.zeros_like(waves.time)
    with pytest.raises(MeasureError):
        figures.core_figures(waves, NETLIST)


def test_core_missing_pump_current_fails():
    with pytest.raises(MeasureError):
        figures.core_figures(lift_waves(), NETLIST)


def test_deck_text_reads_cells_and_project_levels(tmp_path, monkeypatch):
    (tmp_path / "run").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "run" / "cells.spice").write_text(".subckt inner a\n.ends\n")
    (tmp_path / "spice" / "outer.spice").write_text(".subckt outer a\n.ends\n")
    (tmp_path / "run" / "run.sp").write_text(
        "title\n.include /opt/kit/models.spice\n.include cells.spice\n.include spice/outer.spice\n"
        ".include build/probes/save.spice\n.end\n")
    monkeypatch.chdir(tmp_path)
    text = figures.deck_text(tmp_path / "run")
    assert ".subckt inner" in text and ".subckt outer" in text
    (tmp_path / "spice" / "outer.spice").unlink()
    with pytest.raises(OSError):
        figures.deck_text(tmp_path / "run")


def fall_waves():
    time = np.linspace(0, 90e-6, 90001)
    pin = np.where(time < 40e-6, 0.25, 0.1)
    vout = np.where(time < 40e-6, 0.8, 0.3)
    # the NMOS well stands 0.05 V above n1 before the fall and 0.08 V after it
    n1 = np.full_like(time, 0.2)
    pw = np.where(time < 40e-6, 0.25, 0.28)
    nets = {"time": time, "pin": pin, "vout": vout, "n1": n1, "n2": np.full_like(time, 0.4), "pw": pw,
            "dn": np.full_like(time, 0.9), "xdut.xi.nw": np.full_like(time, 0.45)}
    return figures.Waves(nets)


def test_fall_figures_known_answers():
    result, where = figures.fall_figures(fall_waves(), NETLIST)
    assert result["vin_before_mv"] == pytest.approx(250, rel=1e-3)
    assert result["vin_after_mv"] == pytest.approx(100, rel=1e-3)
    assert result["vout_after_mv"] == pytest.approx(300, rel=1e-3)
    # only the bias after the fall counts, as a share of the final pin
    assert result["fwd_fall_ratio"] == pytest.approx(0.08 / 0.1, rel=1e-3)
    assert where["fwd_at"] == "xdut.xi.xn n1"


def test_fall_bias_before_the_fall_is_left_out():
    waves = fall_waves()
    waves.vectors["pw"] = np.where(waves.time < 40e-6, 0.5, 0.21)
    result, _ = figures.fall_figures(waves, NETLIST)
    assert result["fwd_fall_ratio"] == pytest.approx(0.01 / 0.1, rel=1e-3)


def test_fall_run_ending_before_the_fall_fails():
    waves = fall_waves()
    with pytest.raises(MeasureError):
        figures.fall_figures(waves, NETLIST, fall=95e-6, before=(30e-6, 35e-6), after=(80e-6, 85e-6))


def test_fall_missing_pin_fails():
    waves = fall_waves()
    del waves.vectors["pin"]
    with pytest.raises(MeasureError):
        figures.fall_figures(waves, NETLIST)


def ideal_core_waves(stop=250e-6):
    time = np.linspace(0, stop, 250001)
    phase = (time * 1e6) % 1
    # each source pushes 2 uA for the first 100 ns of its half and takes 1 uA back in the next 100 ns
    push1 = np.where(phase < 0.1, 2e-6, np.where(phase < 0.2, -1e-6, 0.0))
    push2 = np.where((phase >= 0.5) & (phase < 0.6), 2e-6, np.where((phase >= 0.6) & (phase < 0.7), -1e-6, 0.0))
    return figures.Waves({"time": time, "pin": np.full_like(time, 0.2), "vout": np.full_like(time, 0.7),
                          "i(vload)": np.full_like(time, 1e-7), "i(vpin)": np.full_like(time, 1e-7),
                          "i(vphi1)": push1, "i(vphi2)": push2})


def test_ideal_core_counts_only_the_charge_pushed_into_the_core():
    result, _ = figures.ideal_core_figures(ideal_core_waves())
    # 0.2 pC pushed a cycle by each source at 200 mV is 40 nW each; the returned 0.1 pC earns nothing
    assert result["p_phases_nw"] == pytest.approx(80.0, rel=1e-2)
    assert result["p_pin_nw"] == pytest.approx(20.0, rel=1e-6)
    assert result["pce_pct"] == pytest.approx(100 * 70 / 100, rel=1e-2)
    assert result["vce_pct"] == pytest.approx(87.5, rel=1e-6)


def test_ideal_core_with_the_sources_reversed_counts_the_other_pulses():
    waves = ideal_core_waves()
    for name in ("i(vphi1)", "i(vphi2)"):
        waves.vectors[name] = -waves.vectors[name]
    result, _ = figures.ideal_core_figures(waves)
    assert result["p_phases_nw"] == pytest.approx(40.0, rel=1e-2)


def test_ideal_core_missing_phase_current_fails():
    waves = ideal_core_waves()
    del waves.vectors["i(vphi2)"]
    with pytest.raises(MeasureError):
        figures.ideal_core_figures(waves)
