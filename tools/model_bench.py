"""Model bench: block simulations, the real-number pump model, and a transistor reference."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tools.figures import MeasureError, Waves, average, read_raw

N = 3
F_CLK = 1e6
R_SOURCE = 5e3
LOADED_CODE = 1
STAGE_STOP = 41e-6
STAGE_WINDOW = (30e-6, 40e-6)
REFERENCE_SPAN = 10e-6
REFERENCE_STOP = {0: 61e-6, 1: 61e-6, 2: 61e-6}
FAILED_RUN = re.compile(r"^Error|error:|Timestep too small|aborted", re.M)
PRINTED = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)
MODEL_SOURCES = ("model/lift_model.sv", "model/lift_model_run.sv")
MAXIMUM_CYCLES = 100000


# STRENGTH
# The setting that the sense reads on each corner's silicon, as the static lines of the benches
# take it when no str is given.
def loaded_strength(temperature):
    if temperature < 10:
        return 0
    if temperature > 50:
        return 2
    return 1


# DECKS
def write_deck(template, folder, header, netlist, params):
    """A copy of a bench deck with the kit header, the cells and the run's parameters after its title."""
    lines = Path(template).read_text().replace("$ROOT", str(Path.cwd())).splitlines()
    settings = [f".include {header}", f".include {netlist}"]
    settings += [f".param {name}={value:.6g}" for name, value in params.items()]
    deck = Path(folder) / Path(template).name
    deck.write_text("\n".join(lines[:1] + settings + lines[1:]) + "\n")
    return deck


def run_deck(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or FAILED_RUN.search(text):
        raise MeasureError(f"{deck.name} failed, see {log}")
    return text


def printed_figures(text, names):
    """Values printed as 'name = number', each of the names required and finite."""
    found = {}
    for name, value in PRINTED.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    missing = [name for name in names if name not in found or found[name] != found[name]]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return {name: found[name] for name in names}


# PLATES
def plate_figures(printed):
    """C, the top-plate parasitic, k and alpha from the small-signal run."""
    c_fly = 1e-12 * printed["c_fly_pf"]
    factors = [printed[f"k_{side}{stage}"] for side in "ab" for stage in (1, 2, 3)]
    if c_fly <= 0 or not all(0 < k <= 1 for k in factors):
        raise MeasureError(f"C of {c_fly:g} F or plate factors {factors} make no capacitor")
    c_top = sum(c_fly * (1 - k) / k for k in factors) / len(factors)
    k = c_fly / (c_fly + c_top)
    # The plates' input capacitance holds each top plate in series with its own C as well.
    c_input = 1e-12 * (printed["cin_phi1_pf"] + printed["cin_phi2_pf"])
    c_series = sum(c_fly * (c_fly * (1 - f) / f) / (c_fly + c_fly * (1 - f) / f) for f in factors)
    alpha = (c_input - c_series) / (2 * N * c_fly)
    if alpha < 0:
        raise MeasureError(f"plate input {c_input:g} F is below the top plates' share {c_series:g} F")
    k_stages = [(factors[stage] + factors[stage + 3]) / 2 for stage in range(3)]
    return {"c_fly": c_fly, "c_top": c_top, "k": k, "k_stages": k_stages, "alpha": alpha}


# STAGES UNDER FORCED CURRENT
def stage_resistance(waves, lower, upper, current, k, c_fly, window=STAGE_WINDOW, forced=True):
    """Switch resistance of one stage from its step, its plate factor and the current through it.

    A stage whose current is not forced may run backwards, and then has no resistance.
    """
    t = waves.time
    vpin = average(t, waves["vin_ip"], *window)
    through = average(t, waves[current], *window)
    if vpin <= 0 or (forced and through <= 0):
        raise MeasureError(f"stage current {through:g} A at a pin of {vpin:g} V")
    drop = average(t, waves[lower], *window) + k * vpin - average(t, waves[upper], *window)
    r_switch = drop / through - 1 / (2 * F_CLK * c_fly) if through > 0 else None
    return {"current": through, "drop": drop, "r_switch": r_switch}


def counted(stage, forced):
    return stage["r_switch"] is not None and 0.5 <= stage["current"] / forced["current"] <= 2


def stage_figures(stage2, stage3, plates, window=STAGE_WINDOW):
    """Switch resistance of each stage, and the drivers' and clock sources' energy a cycle.

    Stage 1 is read from the stage-2 run, where it feeds the held n1 and its current is the
    pump's own input, which the hold sets and nothing forces. Its resistance joins the mean
    only where that current lies within a factor of two of the forced one, because the drop
    is far from linear in the current (at 100 mV the stage carries 4 nA or runs backwards).
    """
    k = plates["k_stages"]
    stages = [
        stage_resistance(stage2, "vin_ip", "xpump.n1", "i(vpump)", k[0], plates["c_fly"], window, forced=False),
        stage_resistance(stage2, "xpump.n1", "xpump.n2", "i(vsink)", k[1], plates["c_fly"], window),
        stage_resistance(stage3, "xpump.n2", "vout", "i(vsink)", k[2], plates["c_fly"], window),
    ]
    t = stage2.time
    vpin = average(t, stage2["vin_ip"], *window)
    p_drive = average(t, stage2["vin_ip"] * stage2["i(vdrive)"], *window)
    p_clock = sum(average(t, -stage2[f"clk{k}_src"] * stage2[f"i(vclk{k})"], *window) for k in (1, 2))
    p_rail = average(t, -stage2["vdd"] * stage2["i(vdd)"], *window)
    p_plates = 2 * N * (plates["alpha"] * plates["c_fly"] + plates["k"] * plates["c_top"]) * vpin ** 2 * F_CLK
    return {
        "vpin": vpin,
        "stages": stages,
        "r_switch": float(np.mean([stage["r_switch"] for stage in stages if counted(stage, stages[1])])),
        "e_driver": (p_drive - p_plates) / F_CLK,
        "e_gate": p_clock / F_CLK,
        "p_leak": p_rail,
    }


# TRANSISTOR REFERENCE
def reference_window(stop):
    """The last span of the reference run, short of its end by a microsecond."""
    return stop - 1e-6 - REFERENCE_SPAN, stop - 1e-6


def reference_figures(waves, window):
    t = waves.time
    start, stop = window
    span = stop - start
    vout = average(t, waves["vout"], start, stop)
    before = average(t, waves["vout"], start - span, start)
    vpin = average(t, waves["pin"], start, stop)
    p_in = (average(t, waves["pin"] * waves["i(vpin)"], start, stop)
            + sum(average(t, -waves[f"clk{k}_src"] * waves[f"i(vclk{k})"], start, stop) for k in (1, 2))
            + average(t, -waves["vdd"] * waves["i(vdd)"], start, stop))
    p_out = average(t, waves["vout"] * waves["i(vload)"], start, stop)
    if p_in <= 0:
        raise MeasureError(f"reference input power {p_in:g} W")
    n1 = average(t, waves["xlift.xanalog.xpump.n1"], start, stop)
    n2 = average(t, waves["xlift.xanalog.xpump.n2"], start, stop)
    figures = {"vout": vout, "vpin": vpin, "n1": n1, "n2": n2, "drift": vout - before, "pce": p_out / p_in}
    figures.update(loaded_setting(waves, window))
    return figures


def loaded_setting(waves, window):
    """Width and strength codes that the reference's controller loaded, read over the window.

    The comparison holds only where pgood stands high through the window.
    """
    t = waves.time
    start, stop = window
    level = average(t, waves["vdd"], start, stop) / 2
    inside = (t >= start) & (t <= stop)
    if level <= 0 or not np.any(inside) or np.min(waves["pgood"][inside]) <= level:
        raise MeasureError("pgood is not high through the reference window")

    def read(high, low):
        return 2 * int(average(t, waves[high], start, stop) > level) + int(average(t, waves[low], start, stop) > level)
    return {"code": read("code1", "code0"), "strength": read("strength1", "strength0")}


def check_setting(loaded, code, strength):
    """The reference must run the codes that the model was given."""
    if (loaded["code"], loaded["strength"]) != (code, strength):
        raise MeasureError(f"the reference loaded code {loaded['code']} and strength {loaded['strength']}, "
                           f"the model code {code} and strength {strength}")


# MODEL
def model_parameters(plates, stage, vin, strength):
    return {
        "N": N, "F_CLK": F_CLK, "C_FLY": plates["c_fly"], "C_TOP": plates["c_top"],
        "ALPHA": plates["alpha"], "R_SWITCH": stage["r_switch"], "LOADED_CODE": LOADED_CODE,
        "LOADED_STRENGTH": strength, "V_CHAR": stage["vpin"], "E_DRIVER": stage["e_driver"],
        "E_GATE": stage["e_gate"] * (stage["vpin"] / vin) ** 2, "P_LEAK": stage["p_leak"],
        "R_SOURCE": R_SOURCE, "C_LOAD": 20e-12,
    }


def settling_cycles(parameters):
    """Ten time constants of the output, r_out into C_LOAD, in pump cycles, at least 2000."""
    r_out = parameters["N"] * (1 / (2 * parameters["F_CLK"] * parameters["C_FLY"]) + parameters["R_SWITCH"])
    return int(min(MAXIMUM_CYCLES, max(2000, 10 * r_out * parameters["C_LOAD"] * parameters["F_CLK"])))


def run_model(folder, parameters, voc, iload, cycles=None):
    """The model in Icarus, compiled with the characterised values, from a cold start."""
    cycles = cycles or settling_cycles(parameters)
    binary = Path(folder) / "lift_model.vvp"
    command = ["iverilog", "-g2012", "-s", "lift_model_run", "-o", str(binary)]
    for name, value in parameters.items():
        command += ["-P", f"lift_model_run.{name}={value:.9g}" if isinstance(value, float)
                    else f"lift_model_run.{name}={value}"]
    subprocess.run(command + list(MODEL_SOURCES), check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+voc={voc:g}", f"+iload={iload:g}",
                             f"+cycles={cycles}"], capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError("model run failed: " + (result.stdout + result.stderr).strip())
    return printed_figures(result.stdout, ("model_vout_mv", "model_vpin_mv", "model_vce_pct", "model_pce_pct",
                                           "model_p_in_nw", "model_t90_us", "model_r_out_mohm",
                                           "model_vout_1nk_mv", "k"))


def error_pct(model, transistors):
    if transistors <= 0:
        raise MeasureError(f"transistor vout of {transistors:g} V gives no relative error")
    return 100 * abs(model - transistors) / transistors


def f12_share_pct(model, model_one_plus_nk, transistors):
    """Share of the model's error that the (1 + N k) form removes."""
    error = transistors - model
    if error == 0:
        return 0.0
    return 100 * (model_one_plus_nk - model) / error


# MAIN
def setting(name, default):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    return default if value in (None, "") else float(value)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vin = setting("vin", 0.2)
    iload = setting("iload", 1e-7)
    iforce = setting("iforce", iload)
    reference = setting("reference", 1) != 0
    strength = int(setting("str", -1))
    if strength < 0:
        strength = loaded_strength(setting("temp", 27))
    reference_stop = 1e-6 * setting("reference_us", 1e6 * REFERENCE_STOP[strength])

    plates_deck = write_deck("benches/model_plates.sp", folder, header, netlist, {"vin": vin})
    plates = plate_figures(printed_figures(run_deck(plates_deck), (
        "c_fly_pf", "k_a1", "k_a2", "k_a3", "k_b1", "k_b2", "k_b3", "cin_phi1_pf", "cin_phi2_pf")))

    runs = {}
    for name in ("model_stage2", "model_stage3"):
        run_deck(write_deck(f"benches/{name}.sp", folder, header, netlist,
                            {"vin": vin, "iload": iforce, "stop": STAGE_STOP}))
        runs[name] = Waves(read_raw(folder / f"{name}.raw"))
    stage = stage_figures(runs["model_stage2"], runs["model_stage3"], plates)

    parameters = model_parameters(plates, stage, vin, strength)
    model = run_model(folder, parameters, vin, iload)

    figures = {
        "c_fly_pf": 1e12 * plates["c_fly"],
        "ct_ff": 1e15 * plates["c_top"],
        "k": plates["k"],
        "alpha_pct": 100 * plates["alpha"],
        "r_switch_kohm": 1e-3 * stage["r_switch"],
        "e_driver_fj": 1e15 * stage["e_driver"],
        "e_gate_fj": 1e15 * stage["e_gate"],
        "p_leak_nw": 1e9 * stage["p_leak"],
        "strength": strength,
    }
    for index, each in enumerate(stage["stages"], 1):
        figures[f"stage{index}_current_na"] = 1e9 * each["current"]
        figures[f"stage{index}_drop_mv"] = 1e3 * each["drop"]
        if each["r_switch"] is not None:
            figures[f"stage{index}_r_switch_kohm"] = 1e-3 * each["r_switch"]
        figures[f"stage{index}_counted"] = int(counted(each, stage["stages"][1]))
    figures.update(model)

    if reference:
        window = reference_window(reference_stop)
        reference_deck = write_deck("benches/model_reference.sp", folder, header, netlist,
                                    {"vin": vin, "iload": iload, "stop": reference_stop})
        run_deck(reference_deck)
        transistors = reference_figures(Waves(read_raw(folder / "model_reference.raw")), window)
        check_setting(transistors, LOADED_CODE, strength)
        model_vout = 1e-3 * model["model_vout_mv"]
        figures.update({
            "reference_code": transistors["code"],
            "reference_strength": transistors["strength"],
            "vout_mv": 1e3 * transistors["vout"],
            "vpin_mv": 1e3 * transistors["vpin"],
            "n1_mv": 1e3 * transistors["n1"],
            "n2_mv": 1e3 * transistors["n2"],
            "vout_drift_mv": 1e3 * transistors["drift"],
            "pce_pct": 100 * transistors["pce"],
            "vout_error_pct": error_pct(model_vout, transistors["vout"]),
            "vout_error_1nk_pct": error_pct(1e-3 * model["model_vout_1nk_mv"], transistors["vout"]),
            "f12_share_pct": f12_share_pct(model_vout, 1e-3 * model["model_vout_1nk_mv"], transistors["vout"]),
        })

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if reference:
        print(f"# reference: whole circuit from preset nodes, as in the steady bench, {1e3 * vin:g} mV, "
              f"{1e9 * iload:g} nA, vout over {1e6 * window[0]:g} to {1e6 * window[1]:g} us")
    else:
        print("# reference: not run (reference=0)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"error: model bench: {error}")
        sys.exit(1)
