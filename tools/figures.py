"""Figures of the whole-circuit benches, taken from the raw file and the deck that ngspice ran."""

import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# RAW FILES

def read_raw(path):
    """Real vectors of the first plot of an ngspice raw file, binary or ascii, by lower-case name."""
    data = Path(path).read_bytes()
    head_end = data.find(b"Binary:\n")
    ascii_end = data.find(b"Values:\n")
    end = head_end if head_end >= 0 else ascii_end
    if end < 0:
        raise MeasureError(f"{path}: no Binary: or Values: section")
    header = data[:end].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) >= 3 and words[0].isdigit():
                names.append(words[1].lower())
                continue
            in_variables = False
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header lacks the variable or point count") from error
    if "complex" in fields.get("flags", "").lower():
        raise MeasureError(f"{path}: complex data is not a transient")
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} variables listed, {count} announced")
    if head_end >= 0:
        body = data[head_end + len(b"Binary:\n"):]
        if len(body) < 8 * count * points:
            raise MeasureError(f"{path}: {points} points announced, the file is cut short")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        numbers = data[ascii_end + len(b"Values:\n"):].decode("latin-1").split()
        try:
            flat = [float(word) for index, word in enumerate(numbers) if index % (count + 1) != 0]
        except ValueError as error:
            raise MeasureError(f"{path}: a value is not a number") from error
        if len(flat) < count * points:
            raise MeasureError(f"{path}: {points} points announced, the file is cut short")
        values = np.array(flat[:count * points]).reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    vectors = {}
    for index, name in enumerate(names):
        bare = re.sub(r"^v\((.*)\)$", r"\1", name)
        if bare.endswith("#branch"):
            bare = f"i({bare[:-len('#branch')]})"
        vectors[bare] = values[:, index]
    if "time" not in vectors or np.any(np.diff(vectors["time"]) < 0):
        raise MeasureError(f"{path}: no rising time axis")
    return vectors


class Waves:
    """Vectors of one run, with the ground node as zero."""

    def __init__(self, vectors):
        self.vectors = vectors
        self.time = vectors["time"]

    def __getitem__(self, name):
        name = name.lower()
        if name in ("0", "gnd"):
            return np.zeros_like(self.time)
        if name not in self.vectors:
            raise MeasureError(f"the run saved no vector {name}")
        return self.vectors[name]


# SIGNAL MEASURES

def average(time, values, start, stop):
    """Time average over [start, stop] by the trapezoid rule on the simulator's own points."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(np.diff(t) * (v[1:] + v[:-1]) / 2) / (stop - start))


def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level in the given direction."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settling_time(time, values, final, share=0.9, start=0.0):
    """First time after start at which values reach share of final (rising output)."""
    if final <= 0:
        raise MeasureError("the final value is not positive, so the output never rose")
    after = time >= start
    times = crossings(time[after], values[after], share * final)
    if values[after][0] >= share * final:
        raise MeasureError("the output starts above the settling level")
    if len(times) == 0:
        raise MeasureError(f"the output never reached {share:.0%} of its final value")
    return float(times[0]) - start


def edges_between(time, values, level, start, stop):
    """Rising crossings of level in (start, stop]."""
    times = crossings(time, values, level)
    return int(np.sum((times > start) & (times <= stop)))


# NETLIST

KIND = {"nfet": "nmos", "pfet": "pmos"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def parse_netlist(text):
    """Subcircuits as {name: (ports, [(instance, nets, cell)])} and the top-level instances."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
            continue
        if words[0] == ".ends":
            if current is None:
                raise MeasureError("an .ends with no .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if words[0].startswith(("x", "d")):
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise MeasureError(f"instance {words[0]} names no cell")
            if words[0].startswith("d"):
                entry = (words[0], plain[:2], "diode:" + plain[2] if len(plain) > 2 else "diode:")
            else:
                entry = (words[0], plain[:-1], plain[-1])
            (current[2] if current else top).append(entry)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return subckts, top


def flat_devices(text, within):
    """Kit MOSFETs and well diodes below instances of the cells named in within, with flat net names."""
    subckts, top = parse_netlist(text)
    found = []

    def walk(instances, prefix, nets_of, inside):
        for name, nets, cell in instances:
            flat = [nets_of(net) for net in nets]
            if cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(flat):
                    raise MeasureError(f"{prefix}{name} gives {len(flat)} nets to {cell}, which has {len(ports)} ports")
                mapping = dict(zip(ports, flat))
                path = f"{prefix}{name}."
                walk(body, path, lambda net, m=mapping, p=path: m.get(net, "0" if net in ("0", "gnd") else p + net),
                     inside or cell in within)
            elif inside:
                kind = next((KIND[key] for key in KIND if re.search(rf"__{key}_", cell)), None)
                if kind and len(flat) == 4:
                    found.append((prefix + name, kind, flat))
                elif ("diode" in cell) and len(flat) == 2:
                    found.append((prefix + name, "diode", flat))

    walk(top, "", lambda net: net, False)
    return found


def forward_bias(waves, devices):
    """Peak source or drain junction forward bias of the MOSFETs, and peak well-junction forward bias."""
    junction = (0.0, "none")
    well = (0.0, "none")
    pmos_wells = set()
    for name, kind, (drain, _gate, source, body) in ((n, k, nets) for n, k, nets in devices if k != "diode"):
        for terminal in (drain, source):
            bias = waves[body] - waves[terminal] if kind == "nmos" else waves[terminal] - waves[body]
            peak = float(np.max(bias))
            if peak > junction[0]:
                junction = (peak, f"{name} {terminal}")
        if kind == "pmos":
            pmos_wells.add(body)
    for name, kind, (anode, cathode) in ((n, k, nets) for n, k, nets in devices if k == "diode"):
        peak = float(np.max(waves[anode] - waves[cathode]))
        if peak > well[0]:
            well = (peak, name)
    for body in sorted(pmos_wells):
        peak = float(np.max(-waves[body]))
        if peak > well[0]:
            well = (peak, f"substrate to {body}")
    if not any(kind != "diode" for _, kind, _ in devices):
        raise MeasureError("no pump or driver MOSFET was found in the netlist")
    return junction, well


# BENCH FIGURES

# The harvester charges the pin through 5 kOhm into 200 pF, so by 10 us the pin stands at Voc
# less whatever the circuit draws.
RESET_SETTLED = 10e-6

# The well junctions of the core sit in its wrapper, beside the drawn devices.
PUMP_CELLS = ("pump", "pump_core", "phase_driver")

def deck_text(folder):
    """The deck as run, with the cells that the sign-off command supplied."""
    folder = Path(folder)
    text = (folder / "run.sp").read_text()
    # The kit's model files are absolute paths and are left out. A relative include is the
    # run folder's own copy of a cell, or else a level of the project read from its root.
    for match in re.finditer(r"^\.include\s+\"?([^\s\"]+)\"?", text, re.M | re.I):
        name = Path(match[1])
        if name.suffix != ".spice" or name.is_absolute() or name.parts[0] == "build":
            continue
        path = folder / name if (folder / name).exists() else name
        text += "\n" + path.read_text()
    return text


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def power_figures(waves, start, stop, vdd_nodes):
    """Output power, and the input power from the pin, the two clock sources and the rail."""
    t = waves.time
    p_out = average(t, waves["vout"] * waves["i(vload)"], start, stop)
    p_pin = average(t, waves["pin"] * waves["i(vpin)"], start, stop)
    p_clk = sum(average(t, -waves[f"clk{k}_src"] * waves[f"i(vclk{k})"], start, stop) for k in (1, 2))
    p_rail = average(t, -waves[vdd_nodes[0]] * waves[vdd_nodes[1]], start, stop)
    return p_out, p_pin, p_clk, p_rail


def phase_swing(time, phase, vpin, start, stop, period=1e-6):
    """Top of the phase as a share of the pin, and its 10 to 90% rise, averaged over the cycles in the window.

    Each cycle's levels are its own lowest and highest values, and the rise is read on the
    edge where the phase climbs through both marks.
    """
    cycles = int(round((stop - start) / period))
    if cycles < 1 or vpin <= 0:
        raise MeasureError(f"{cycles} cycles and a pin of {vpin:g} V give no phase figures")
    tops, rises = [], []
    for index in range(cycles):
        begin = start + index * period
        inside = (time >= begin) & (time <= begin + period)
        if np.count_nonzero(inside) < 4:
            raise MeasureError("a cycle of the phase holds too few points")
        t, v = time[inside], phase[inside]
        low, top = float(np.min(v)), float(np.max(v))
        if top - low <= 0.1 * vpin:
            raise MeasureError(f"the phase swings {top - low:g} V, so it has no edge")
        up10 = crossings(t, v, low + 0.1 * (top - low))
        up90 = crossings(t, v, low + 0.9 * (top - low))
        if len(up10) == 0 or len(up90) == 0:
            raise MeasureError("a cycle of the phase holds no whole rising edge")
        after = up90[up90 > up10[0]]
        if len(after) == 0:
            raise MeasureError("the phase does not reach 90% after its 10% mark")
        tops.append(top)
        rises.append(float(after[0] - up10[0]))
    return 100 * float(np.mean(tops)) / vpin, 1e9 * float(np.mean(rises))


def lift_figures(waves, text, window=None, span=50e-6):
    """Figures of a whole-circuit run, with power and output taken over its last span unless a window is given."""
    t = waves.time
    start, stop = window or (float(t[-1]) - span, float(t[-1]))
    vdd = float(np.max(waves["vdd"]))
    vpin = average(t, waves["pin"], start, stop)
    vout = average(t, waves["vout"], start, stop)
    p_out, p_pin, p_clk, p_rail = power_figures(waves, start, stop, ("vdd", "i(vdd)"))
    if p_pin <= 0 or p_out < 0:
        raise MeasureError(f"pin power {p_pin:g} W and output power {p_out:g} W make no efficiency")
    pgood_rise = crossings(t, waves["pgood"], vdd / 2) if vdd > 0.5 else np.array([])
    calibrated = len(pgood_rise) > 0 and pgood_rise[0] <= start
    junction, well = forward_bias(waves, flat_devices(text, PUMP_CELLS))
    in_window = (t >= start) & (t <= stop)
    where = {"fwd_at": junction[1], "well_fwd_at": well[1]}
    phi1_top, phi1_rise = phase_swing(t, waves["xlift.xanalog.phi1"], vpin, start, stop)
    figures = {
        "vce_pct": 100 * vout / (4 * vpin),
        "pce_pct": 100 * p_out / (p_pin + p_clk + p_rail),
        "phi1_top_pct": phi1_top,
        "phi1_rise_ns": phi1_rise,
        "fwd_ratio": junction[0] / vpin,
        "well_fwd_ratio": well[0] / vpin,
        "p_rail_nw": 1e9 * p_rail,
        "vout_v": vout,
        "vpin_v": vpin,
        "vpin_min_v": float(np.min(waves["pin"][in_window])),
        "p_in_nw": 1e9 * (p_pin + p_clk + p_rail),
        "p_out_nw": 1e9 * p_out,
    }
    # The rail draw and PCE count the rail after pgood, so a run that never calibrated has neither.
    # With the rail held at 0 V nothing calibrates, and the code lines carry no level to read.
    # The pin's lowest level in reset, once the harvester's own RC has charged it, shows
    # whether the reset setting loads the harvester.
    released = crossings(t, waves["rst_n"], vdd / 2) if vdd > 0.5 else np.array([])
    reset_end = float(released[0]) if len(released) else stop
    if reset_end > RESET_SETTLED:
        in_reset = (t >= RESET_SETTLED) & (t <= reset_end)
        figures["vpin_reset_min_mv"] = 1e3 * float(np.min(waves["pin"][in_reset]))
    if calibrated:
        figures.update(loaded_codes(waves, vdd / 2))
        figures["pgood_us"] = 1e6 * float(pgood_rise[0])
        figures["pgood_clocks"] = release_clocks(waves, vdd / 2)[0]
    else:
        for name in ("pce_pct", "p_rail_nw", "p_in_nw"):
            del figures[name]
        where["pgood"] = "pgood did not rise before the power window"
    add_settling(figures, where, waves, vout, vpin)
    return figures, where


def add_settling(figures, where, waves, vout, vpin):
    """t90_us from the start of the run, or the reason for none in where.

    A pump that never settles still reports its other figures, and the settle row then has no
    figure. An output that stays below the pin has not pumped, and its 90% point would mean nothing.
    """
    try:
        if vout <= vpin:
            raise MeasureError("the output never rose above the pin")
        figures["t90_us"] = 1e6 * settling_time(waves.time, waves["vout"], vout)
    except MeasureError as error:
        where["t90"] = str(error)


def loaded_codes(waves, level):
    """Width code and strength code as the lines read at the end of the run."""
    def read(high, low):
        return 2 * int(waves[high][-1] > level) + int(waves[low][-1] > level)
    return {"code": read("code1", "code0"), "strength": read("strength1", "strength0")}


def release_clocks(waves, level):
    """Rising clk18 edges from the release of rst_n to the rise of pgood, with both moments."""
    t = waves.time
    release = crossings(t, waves["rst_n"], level)
    if len(release) == 0:
        raise MeasureError("rst_n was never released")
    pgood = crossings(t, waves["pgood"], level)
    pgood = pgood[pgood > release[0]]
    if len(pgood) == 0:
        raise MeasureError("pgood never rose after reset release")
    return edges_between(t, waves["clk18"], level, release[0], pgood[0]), release[0], pgood[0]


def core_figures(waves, text, span=50e-6):
    """Figures of a pump-and-drivers run over its last span, with the settling time from the Voc step."""
    t = waves.time
    start, stop = float(t[-1]) - span, float(t[-1])
    vpin = average(t, waves["pin"], start, stop)
    vout = average(t, waves["vout"], start, stop)
    junction, well = forward_bias(waves, flat_devices(text, PUMP_CELLS))
    p_out, p_pin, p_clk, p_rail = power_figures(waves, start, stop, ("vdd", "i(vdd)"))
    if p_pin <= 0 or p_out < 0:
        raise MeasureError(f"pin power {p_pin:g} W and output power {p_out:g} W make no efficiency")
    # The pump's own input is the pin current that does not enter the drivers.
    p_pump = average(t, waves["pin"] * waves["i(vpump)"], start, stop)
    p_in = p_pin + p_clk + p_rail
    figures = {
        "vce_pct": 100 * vout / (4 * vpin),
        "vout_v": vout,
        "vpin_v": vpin,
        "fwd_ratio": junction[0] / vpin,
        "well_fwd_ratio": well[0] / vpin,
        "p_out_nw": 1e9 * p_out,
        "p_pin_nw": 1e9 * p_pin,
        "p_pump_nw": 1e9 * p_pump,
        "p_drivers_nw": 1e9 * (p_pin - p_pump),
        "p_clk_nw": 1e9 * p_clk,
        "p_rail_nw": 1e9 * p_rail,
        "pce_pct": 100 * p_out / p_in,
    }
    where = {"fwd_at": junction[1], "well_fwd_at": well[1]}
    add_settling(figures, where, waves, vout, vpin)
    return figures, where


def ideal_core_figures(waves, window=(200e-6, 250e-6)):
    """Efficiency of the core on ideal phases, each phase source counted as a driver from the pin.

    A driver draws from the pin the charge that it pushes into the core and returns nothing
    to it, so only the current that leaves each source is counted, at the pin's voltage.
    """
    start, stop = window
    t = waves.time
    # the simulator may stop a rounding step short of the stop time
    if stop - 1e-9 <= t[-1] < stop:
        stop = float(t[-1])
    vpin = average(t, waves["pin"], start, stop)
    vout = average(t, waves["vout"], start, stop)
    p_out = average(t, waves["vout"] * waves["i(vload)"], start, stop)
    p_pin = average(t, waves["pin"] * waves["i(vpin)"], start, stop)
    # Each probe runs from its source to the phase line, so a positive branch current flows into the core.
    p_phases = sum(average(t, waves["pin"] * np.maximum(waves[f"i(vphi{k})"], 0.0), start, stop) for k in (1, 2))
    if p_pin + p_phases <= 0 or p_out < 0:
        raise MeasureError(f"input power {p_pin + p_phases:g} W and output power {p_out:g} W make no efficiency")
    return {
        "vce_pct": 100 * vout / (4 * vpin),
        "pce_pct": 100 * p_out / (p_pin + p_phases),
        "vout_v": vout,
        "vpin_v": vpin,
        "p_out_nw": 1e9 * p_out,
        "p_pin_nw": 1e9 * p_pin,
        "p_phases_nw": 1e9 * p_phases,
    }, {}


def fall_figures(waves, text, fall=40e-6, before=(35e-6, 40e-6), after=(84e-6, 89e-6)):
    """Pin and output before and after the harvester falls, and the forward bias from the fall on."""
    t = waves.time
    vin_before = average(t, waves["pin"], *before)
    vin_after = average(t, waves["pin"], *after)
    if vin_after <= 0:
        raise MeasureError(f"the pin ends at {vin_after:g} V, so no share of it can be taken")
    kept = t >= fall
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"the run ends before the fall at {fall:g} s")
    names = set(waves.vectors)
    junction, well = forward_bias(Waves({name: waves.vectors[name][kept] for name in names}),
                                  flat_devices(text, PUMP_CELLS))
    return {
        "vin_before_mv": 1e3 * vin_before,
        "vout_before_mv": 1e3 * average(t, waves["vout"], *before),
        "vin_after_mv": 1e3 * vin_after,
        "vout_after_mv": 1e3 * average(t, waves["vout"], *after),
        "fwd_fall_ratio": junction[0] / vin_after,
        "well_fwd_fall_ratio": well[0] / vin_after,
    }, {"fwd_at": junction[1], "well_fwd_at": well[1]}


def cal_figures(waves, release_level=None):
    t = waves.time
    vdd = float(np.max(waves["vdd"]))
    level = release_level or vdd / 2
    clocks, released, powered = release_clocks(waves, level)
    figures = loaded_codes(waves, level)
    figures["clocks"] = clocks
    strobes = crossings(t, waves["strobe"], level)
    strobes = strobes[(strobes > released) & (strobes < powered)]
    for index, moment in enumerate(strobes, 1):
        figures[f"vpin_strobe{index}_mv"] = 1e3 * float(np.interp(moment, t, waves["pin"]))
    figures["strobes"] = len(strobes)
    return figures, {}


def steady_figures(waves, text, window):
    """Efficiency and the forward bias of the settled pump over the window, after the preset has died away."""
    start, stop = window
    t = waves.time
    vpin = average(t, waves["pin"], start, stop)
    vout = average(t, waves["vout"], start, stop)
    p_out, p_pin, p_clk, p_rail = power_figures(waves, start, stop, ("vdd", "i(vdd)"))
    if p_pin <= 0 or p_out < 0:
        raise MeasureError(f"pin power {p_pin:g} W and output power {p_out:g} W make no efficiency")
    kept = (t >= start) & (t <= stop)
    junction, well = forward_bias(Waves({name: values[kept] for name, values in waves.vectors.items()}),
                                  flat_devices(text, PUMP_CELLS))
    return {
        "vce_pct": 100 * vout / (4 * vpin),
        "pce_pct": 100 * p_out / (p_pin + p_clk + p_rail),
        "vout_v": vout,
        "p_rail_nw": 1e9 * p_rail,
        "fwd_ratio": junction[0] / vpin,
        "well_fwd_ratio": well[0] / vpin,
    }, {"fwd_at": junction[1], "well_fwd_at": well[1]}


def included_text(deck, cells=()):
    """A deck with the text of every file it includes and of the cells given, paths from the repository root."""
    text = Path(deck).read_text()
    parts = [text] + [Path(cell).read_text() for cell in cells]
    for match in re.finditer(r"^\.include\s+\"?([^\s\"]+)\"?", text, re.M | re.I):
        if not match[1].startswith("build/"):
            parts.append(Path(match[1]).read_text())
    return "\n".join(parts)


def save_lines(deck, cells, top_nets, currents):
    """.save lines for the nets of every pump and driver junction, and the bench's own nets."""
    nets = set(top_nets)
    for _name, kind, flat in flat_devices(included_text(deck, cells), PUMP_CELLS):
        nets.update(flat if kind == "diode" else (flat[0], flat[2], flat[3]))
    nets.discard("0")
    words = [f"v({net})" for net in sorted(nets)] + [f"i({source})" for source in currents]
    return [".save " + " ".join(words[index:index + 8]) for index in range(0, len(words), 8)]


LIFT_NETS = ("pin", "vout", "vdd", "clk1_src", "clk2_src", "clk18", "rst_n", "pgood", "code1", "code0",
             "strength1", "strength0")
LIFT_CURRENTS = ("vpin", "vload", "vclk1", "vclk2", "vdd")
CORE_NETS = ("pin", "vout", "vdd", "clk1_src", "clk2_src")
CORE_CURRENTS = ("vpin", "vpump", "vload", "vclk1", "vclk2", "vdd")
FALL_NETS = ("pin", "vout", "vdd")
FALL_CURRENTS = ("vpin", "vload")


def main(argv):
    if len(argv) >= 3 and argv[1] in ("probes", "core-probes", "fall-probes"):
        nets, currents = {"probes": (LIFT_NETS, LIFT_CURRENTS), "core-probes": (CORE_NETS, CORE_CURRENTS),
                          "fall-probes": (FALL_NETS, FALL_CURRENTS)}[argv[1]]
        try:
            print("\n".join(save_lines(argv[2], argv[3:], nets, currents)))
        except (MeasureError, OSError) as error:
            print(f"error: probes: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 2 or argv[1] not in ("lift", "cal", "steady", "core", "core_ideal", "pump_fall"):
        print("usage: python3 -m tools.figures lift|cal|steady|core|core_ideal|pump_fall", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        waves = Waves(read_raw(folder / f"{bench}.raw"))
        if bench == "lift":
            figures, where = lift_figures(waves, deck_text(folder))
        elif bench == "cal":
            figures, where = cal_figures(waves)
        elif bench == "core":
            figures, where = core_figures(waves, deck_text(folder))
        elif bench == "core_ideal":
            figures, where = ideal_core_figures(waves)
        elif bench == "pump_fall":
            figures, where = fall_figures(waves, deck_text(folder))
        else:
            figures, where = steady_figures(waves, deck_text(folder), (100e-6, 150e-6))
    except (MeasureError, OSError) as error:
        print(f"error: {bench} figures: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in where.items():
        print(f"# {name}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
