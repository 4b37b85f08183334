import math
import shutil

import numpy as np
import pytest

from tools import model_bench
from tools.figures import MeasureError, Waves

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")

PLAIN = {
    "N": 3, "F_CLK": 1e6, "C_FLY": 10e-12, "C_TOP": 0.5e-12, "ALPHA": 0.0, "R_SWITCH": 500e3,
    "LOADED_CODE": 1, "LOADED_STRENGTH": 1, "V_CHAR": 0.2, "E_DRIVER": 0.0, "E_GATE": 0.0,
    "P_LEAK": 0.0, "R_SOURCE": 0.0, "C_LOAD": 20e-12,
}


def constant_waves(values, stop=50e-6):
    time = np.linspace(0, stop, 101)
    return Waves({"time": time, **{name: np.full_like(time, value) for name, value in values.items()}})


# MODEL

@needs_icarus
def test_model_known_answer(tmp_path):
    k = 10 / 10.5
    expected = 4 * k * 0.2 - 3 * 100e-9 * (1 / (2 * 1e6 * 10e-12) + 500e3)
    figures = model_bench.run_model(tmp_path, PLAIN, 0.2, 100e-9)
    assert figures["k"] == pytest.approx(k, rel=1e-6)
    assert figures["model_vout_mv"] == pytest.approx(1e3 * expected, abs=0.5)
    assert figures["model_vout_1nk_mv"] - figures["model_vout_mv"] == pytest.approx(1e3 * (1 - k) * 0.2, abs=0.5)
    # Pumped charge, (N + 1) Iload Vin, and the top plates, 2 N k Ct Vin^2 f.
    p_in = 4 * 100e-9 * 0.2 + 6 * k * 0.5e-12 * 0.2 ** 2 * 1e6
    assert figures["model_p_in_nw"] == pytest.approx(1e9 * p_in, rel=1e-3)
    assert figures["model_pce_pct"] == pytest.approx(100 * expected * 100e-9 / p_in, rel=1e-3)


@needs_icarus
def test_model_pin_sags_through_the_source(tmp_path):
    sagging = dict(PLAIN, R_SOURCE=5e3, E_DRIVER=150e-15)
    figures = model_bench.run_model(tmp_path, sagging, 0.2, 100e-9)
    current = 0.2 - 1e-3 * figures["model_vpin_mv"]
    assert 0 < current < 0.02


@needs_icarus
def test_model_fails_without_a_load(tmp_path):
    binary = tmp_path / "m.vvp"
    model_bench.subprocess.run(["iverilog", "-g2012", "-s", "lift_model_run", "-o", str(binary),
                                *model_bench.MODEL_SOURCES], check=True)
    result = model_bench.subprocess.run(["vvp", "-n", str(binary), "+voc=0.2"], capture_output=True, text=True)
    assert "no +iload" in result.stdout + result.stderr


@needs_icarus
def test_model_fails_on_a_negative_resistance(tmp_path):
    with pytest.raises(MeasureError):
        model_bench.run_model(tmp_path, dict(PLAIN, R_SWITCH=-1e3), 0.2, 100e-9)


# BLOCK FIGURES

def test_stage_resistance_known_answer():
    waves = constant_waves({"vin_ip": 0.2, "n1": 0.35, "i(vsink)": 100e-9})
    stage = model_bench.stage_resistance(waves, "vin_ip", "n1", "i(vsink)", 0.95, 10e-12, (10e-6, 40e-6))
    assert stage["drop"] == pytest.approx(0.04)
    assert stage["r_switch"] == pytest.approx(0.04 / 100e-9 - 50e3)


def test_stage_resistance_needs_current():
    waves = constant_waves({"vin_ip": 0.2, "n1": 0.35, "i(vsink)": -100e-9})
    with pytest.raises(MeasureError):
        model_bench.stage_resistance(waves, "vin_ip", "n1", "i(vsink)", 0.95, 10e-12, (10e-6, 40e-6))


def test_stage_resistance_needs_its_node():
    waves = constant_waves({"vin_ip": 0.2, "i(vsink)": 100e-9})
    with pytest.raises(MeasureError):
        model_bench.stage_resistance(waves, "vin_ip", "n1", "i(vsink)", 0.95, 10e-12, (10e-6, 40e-6))


def test_plate_figures_known_answer():
    c_top = 10e-12 * 0.05 / 0.95
    series = 6 * 10e-12 * c_top / (10e-12 + c_top)
    printed = {"c_fly_pf": 10.0, "cin_phi1_pf": 1e12 * (series / 2 + 0.3e-12),
               "cin_phi2_pf": 1e12 * (series / 2 + 0.3e-12)}
    printed.update({f"k_{side}{stage}": 0.95 for side in "ab" for stage in (1, 2, 3)})
    plates = model_bench.plate_figures(printed)
    assert plates["c_top"] == pytest.approx(c_top)
    assert plates["k"] == pytest.approx(0.95)
    assert plates["alpha"] == pytest.approx(0.6e-12 / (6 * 10e-12))


def test_plate_factor_above_one_fails():
    printed = {"c_fly_pf": 10.0, "cin_phi1_pf": 1.0, "cin_phi2_pf": 1.0}
    printed.update({f"k_{side}{stage}": 1.2 for side in "ab" for stage in (1, 2, 3)})
    with pytest.raises(MeasureError):
        model_bench.plate_figures(printed)


# PRINTED FIGURES

def test_printed_figures_read_ngspice_lines():
    text = "c_fly_pf = 1.0120360000e+01\nk_a1 = 9.66e-01\n"
    assert model_bench.printed_figures(text, ("c_fly_pf", "k_a1")) == {"c_fly_pf": 10.12036, "k_a1": 0.966}


@pytest.mark.parametrize("text", ["k_a1 = 9.66e-01\n", "c_fly_pf = garbled\nk_a1 = 0.9\n", "c_fly_pf = nan\nk_a1 = 0.9\n"])
def test_printed_figures_missing_or_garbled_fail(text):
    with pytest.raises(MeasureError):
        model_bench.printed_figures(text, ("c_fly_pf", "k_a1"))


# ERROR

def test_error_is_a_magnitude_against_the_transistors():
    assert model_bench.error_pct(0.47, 0.5) == pytest.approx(6.0)
    assert model_bench.error_pct(0.53, 0.5) == pytest.approx(6.0)
    with pytest.raises(MeasureError):
        model_bench.error_pct(0.5, 0.0)


def test_f12_share():
    # The (1 + N k) form closes 10 mV of a 40 mV shortfall.
    assert model_bench.f12_share_pct(0.46, 0.47, 0.50) == pytest.approx(25.0)
    assert math.isclose(model_bench.f12_share_pct(0.5, 0.51, 0.5), 0.0)


def test_loaded_strength_follows_the_corner_temperature():
    assert [model_bench.loaded_strength(t) for t in (0, 27, 70)] == [0, 1, 2]


# REFERENCE

def test_reference_figures_known_answer():
    time = np.linspace(0, 61e-6, 611)
    waves = Waves({
        "time": time, "pin": np.full_like(time, 0.19), "vout": 0.5 + 1e3 * time,
        "xlift.xanalog.xpump.n1": np.full_like(time, 0.29), "xlift.xanalog.xpump.n2": np.full_like(time, 0.39),
        "i(vpin)": np.full_like(time, 2e-6), "i(vload)": np.full_like(time, 100e-9),
        "clk1_src": np.zeros_like(time), "clk2_src": np.zeros_like(time), "vdd": np.full_like(time, 1.8),
        "i(vclk1)": np.zeros_like(time), "i(vclk2)": np.zeros_like(time), "i(vdd)": np.zeros_like(time),
        **loaded_lines(time, code=1, strength=2),
    })
    figures = model_bench.reference_figures(waves, model_bench.reference_window(61e-6))
    assert (figures["code"], figures["strength"]) == (1, 2)
    assert figures["vout"] == pytest.approx(0.5 + 1e3 * 55e-6)
    assert figures["drift"] == pytest.approx(10e-3)
    assert figures["pce"] == pytest.approx(figures["vout"] * 100e-9 / (0.19 * 2e-6))


def loaded_lines(time, code, strength, pgood_at=10e-6):
    """Controller outputs on a 1.8 V rail: pgood from pgood_at, the codes from the start."""
    high = np.full_like(time, 1.8)
    low = np.zeros_like(time)
    return {"pgood": np.where(time >= pgood_at, 1.8, 0.0),
            "code1": high if code & 2 else low, "code0": high if code & 1 else low,
            "strength1": high if strength & 2 else low, "strength0": high if strength & 1 else low}


def test_reference_setting_reads_both_codes_in_order():
    time = np.linspace(0, 61e-6, 611)
    window = model_bench.reference_window(61e-6)
    waves = Waves({"time": time, "vdd": np.full_like(time, 1.8), **loaded_lines(time, code=2, strength=1)})
    assert model_bench.loaded_setting(waves, window) == {"code": 2, "strength": 1}
    waves = Waves({"time": time, "vdd": np.full_like(time, 1.8), **loaded_lines(time, code=1, strength=2)})
    assert model_bench.loaded_setting(waves, window) == {"code": 1, "strength": 2}


def test_reference_without_pgood_in_the_window_fails():
    time = np.linspace(0, 61e-6, 611)
    waves = Waves({"time": time, "vdd": np.full_like(time, 1.8), **loaded_lines(time, 1, 1, pgood_at=55e-6)})
    with pytest.raises(MeasureError):
        model_bench.loaded_setting(waves, model_bench.reference_window(61e-6))


def test_reference_setting_must_match_the_model():
    model_bench.check_setting({"code": 1, "strength": 2}, 1, 2)
    with pytest.raises(MeasureError):
        model_bench.check_setting({"code": 0, "strength": 2}, 1, 2)
    with pytest.raises(MeasureError):
        model_bench.check_setting({"code": 1, "strength": 1}, 1, 2)
    with pytest.raises(MeasureError):
        model_bench.check_setting({"code": 2, "strength": 1}, 1, 2)


def test_reference_without_input_power_fails():
    time = np.linspace(0, 61e-6, 611)
    zero = np.zeros_like(time)
    waves = Waves({"time": time, "pin": zero, "vout": zero, "xlift.xanalog.xpump.n1": zero,
                   "xlift.xanalog.xpump.n2": zero, "i(vpin)": zero, "i(vload)": zero, "clk1_src": zero,
                   "clk2_src": zero, "vdd": zero, "i(vclk1)": zero, "i(vclk2)": zero, "i(vdd)": zero})
    with pytest.raises(MeasureError):
        model_bench.reference_figures(waves, model_bench.reference_window(61e-6))


def test_backward_first_stage_is_left_out():
    time = np.linspace(0, 50e-6, 101)
    flat = {name: np.full_like(time, value) for name, value in {
        "vin_ip": 0.2, "xpump.n1": 0.35, "xpump.n2": 0.5, "vout": 0.65, "i(vpump)": -5e-9, "i(vsink)": 100e-9,
        "i(vdrive)": 1e-6, "clk1_src": 0.0, "clk2_src": 0.0, "vdd": 1.8, "i(vclk1)": 0.0, "i(vclk2)": 0.0,
        "i(vdd)": 0.0}.items()}
    waves = Waves({"time": time, **flat})
    plates = {"k_stages": [0.95, 0.95, 0.95], "c_fly": 10e-12, "alpha": 0.0, "k": 0.95, "c_top": 0.5e-12}
    figures = model_bench.stage_figures(waves, waves, plates, (10e-6, 40e-6))
    assert figures["stages"][0]["r_switch"] is None
    assert figures["r_switch"] == pytest.approx(0.04 / 100e-9 - 50e3)


def test_first_stage_far_from_the_forced_current_is_left_out():
    time = np.linspace(0, 50e-6, 101)
    flat = {name: np.full_like(time, value) for name, value in {
        "vin_ip": 0.2, "xpump.n1": 0.35, "xpump.n2": 0.5, "vout": 0.65, "i(vpump)": 4e-9, "i(vsink)": 100e-9,
        "i(vdrive)": 1e-6, "clk1_src": 0.0, "clk2_src": 0.0, "vdd": 1.8, "i(vclk1)": 0.0, "i(vclk2)": 0.0,
        "i(vdd)": 0.0}.items()}
    waves = Waves({"time": time, **flat})
    plates = {"k_stages": [0.95, 0.95, 0.95], "c_fly": 10e-12, "alpha": 0.0, "k": 0.95, "c_top": 0.5e-12}
    figures = model_bench.stage_figures(waves, waves, plates, (10e-6, 40e-6))
    assert figures["stages"][0]["r_switch"] == pytest.approx(0.04 / 4e-9 - 50e3)
    assert figures["r_switch"] == pytest.approx(0.04 / 100e-9 - 50e3)


@needs_icarus
def test_model_output_stops_at_ground(tmp_path):
    figures = model_bench.run_model(tmp_path, PLAIN, 0.2, 10e-6)
    assert figures["model_vout_mv"] == 0.0
