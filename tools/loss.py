"""Loss record: the charge of each pump switch class and each driver leg, a cycle, by window and direction.

A copy of the core bench (or of the ideal-phase bench) runs with a zero-volt source at the
flying-node terminal of every pump switch, at the rail terminal of every latch device, and at
the phase terminal of every driver device. Each source's charge a cycle is split into the
phase edges and the flat phases, and into the pumping direction and back.
"""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from tools.figures import MeasureError, Waves, average, read_raw

F_CLK = 1e6
WINDOW = (200e-6, 250e-6)
EDGE = 100e-9
# Windows of a cycle, from the rise of phi1: edge and flat part of each half.
SLICES = (("edge1", 0.0, EDGE), ("flat1", EDGE, 0.5e-6), ("edge2", 0.5e-6, 0.5e-6 + EDGE), ("flat2", 0.5e-6 + EDGE, 1e-6))
FAILED_RUN = re.compile(r"^Error|error:|Timestep too small|aborted", re.M)
FLYING = re.compile(r"^[ab][123]$")
LATCH = re.compile(r"^g[ab][123]$")
WELL_SELECT = re.compile(r"^s[123]$")
STAGE = re.compile(r"[123]")
# DC nodes below each stage, and the output above the last
LOWER = {1: "vin", 2: "n1", 3: "n2", 4: "vout"}


# CLASSES
def pump_class(model, nets):
    """Class of a pump core MOSFET and the terminal probed, or None for devices left out.

    Switch classes are probed at their flying node, so a positive charge flows into it:
    forward for the charging side and the start switches, back for the delivering side.
    Latch devices are probed at their rail, so a positive charge leaves the latch node.
    """
    drain, gate, source, _ = nets
    flying = [index for index in (0, 2) if FLYING.match(nets[index])]
    latch = [index for index in (0, 2) if LATCH.match(nets[index])]
    native, pmos = "nfet_05v0_nvt" in model, "pfet" in model
    if latch:
        other = 2 - latch[0]
        if native:
            return "latch pull-down", other
        if pmos:
            return "latch pull-up", other
        return None
    if not flying:
        return None
    other = nets[2 - flying[0]]
    stage = int(nets[flying[0]][1])
    lower = (LOWER[stage], f"l{stage}_s0", f"l{stage}_s1")
    upper = (LOWER[stage + 1], f"h{stage}_s0", f"h{stage}_s1")
    if native and FLYING.match(gate):
        return "start", flying[0]
    if LATCH.match(gate) and other in lower:
        return "charging", flying[0]
    if LATCH.match(gate) and other in upper:
        return "delivering", flying[0]
    if pmos and (WELL_SELECT.match(other) or other.startswith("mxp")):
        return "well selector", flying[0]
    return None


def driver_class(name, nets):
    """A driver device that touches the phase line, probed there, so a positive charge pulls it up."""
    for index in (0, 2):
        if nets[index] == "phi":
            return name.lower(), index
    return None


# NETLIST
def subckt_spans(lines):
    spans, current = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            current = (words[1].lower(), index)
        elif words[:1] and words[0].lower() == ".ends" and current:
            spans[current[0]] = (current[1], index)
            current = None
    return spans


def probe_netlist(text, cells=("pump_core", "phase_driver")):
    """The netlist with a probe source at each probed terminal, and the probes as (cell, name, class, stage)."""
    lines = text.splitlines()
    # continuation lines are joined, so that every device stands on one line
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines = joined
    spans = subckt_spans(lines)
    missing = [cell for cell in cells if cell not in spans]
    if missing:
        raise MeasureError("the netlist holds no subcircuit " + ", ".join(missing))
    probes = []
    for cell in cells:
        start, end = spans[cell]
        for index in range(start + 1, end):
            words = lines[index].split()
            if not words or not words[0].lower().startswith("x"):
                continue
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), "")
            if "fet" not in model:
                continue
            nets = [word.lower() for word in words[1:5]]
            found = pump_class(model, nets) if cell == "pump_core" else driver_class(words[0], nets)
            if found is None:
                continue
            kind, terminal = found
            name = f"vprobe{len(probes)}"
            net = nets[terminal]
            words[1 + terminal] = f"{net}__{name}"
            lines[index] = " ".join(words) + f"\n{name} {net}__{name} {net} 0"
            digit = STAGE.search(net if cell == "pump_core" else "")
            probes.append((cell, name, kind, int(digit.group()) if digit and kind != "latch pull-down" else 0))
    if not any(cell == "pump_core" for cell, *_ in probes):
        raise MeasureError("no pump switch was found to probe")
    return "\n".join(lines) + "\n", probes


# DECK
def write_deck(template, folder, header, netlist, params, probes, paths):
    text = Path(template).read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.include\s+spice/(phase_driver|pump_core)\.spice\s*$", "", body, flags=re.M)
    body = re.sub(r"^\.include\s+(\S+)\s*$", lambda m: f".include {Path(m[1]).resolve()}"
                  if not m[1].startswith("build/") else "", body, flags=re.M)
    body = re.sub(r"^\.param\s+(iload|code|str|start)=.*$", "", body, flags=re.M)
    body = re.sub(r"^\.save.*$", "", body, flags=re.M)
    saves = [f"i(v.{paths[cell]}.{name})" for cell, name, _, _ in probes]
    saves += ["v(pin)", "v(vout)", "v(phi1)", "i(vpin)", "i(vload)"]
    extra = [f".include {header}", f".include {netlist}"]
    extra += [".save " + " ".join(saves[index:index + 8]) for index in range(0, len(saves), 8)]
    # the run's parameters stand last, because ngspice keeps the last value of a parameter and
    # the included line file sets its own defaults
    settings = [f".param {name}={value:g}" for name, value in params.items()]
    body = re.sub(r"^\.end\s*$", "\n".join(settings) + "\n.end", body.rstrip(), flags=re.M)
    deck = Path(folder) / "loss.sp"
    deck.write_text("\n".join([title] + extra + [body]) + "\n")
    raw = Path(template).stem + ".raw"
    return deck, raw


def run_deck(deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    if status != 0 or FAILED_RUN.search(log.read_text(errors="replace")):
        raise MeasureError(f"{deck.name} failed, see {log}")


# CHARGE
def split_charge(time, current, window=WINDOW, period=1e-6):
    """Charge a cycle in each slice of the cycle, positive and negative parts apart, in C."""
    start, stop = window
    cycles = int(round((stop - start) / period))
    if cycles < 1:
        raise MeasureError("the window holds no whole cycle")
    points = 2000
    step = period / points
    # midpoints of equal steps, so that every step falls in exactly one slice
    index = np.arange(cycles * points)
    values = np.interp(start + (index + 0.5) * step, time, current)
    phase = (index % points + 0.5) * step
    result = {}
    for name, low, high in SLICES:
        inside = (phase >= low) & (phase < high)
        result[name] = (float(np.sum(np.maximum(values, 0)[inside]) * step / cycles),
                        float(np.sum(np.minimum(values, 0)[inside]) * step / cycles))
    return result


def loss_table(waves, probes, paths, window=WINDOW):
    """Charge a cycle by class and stage: {(cell, class, stage): {slice: (positive, negative)}}."""
    table = defaultdict(lambda: {name: (0.0, 0.0) for name, _, _ in SLICES})
    for cell, name, kind, stage in probes:
        charges = split_charge(waves.time, waves[f"i(v.{paths[cell]}.{name})"], window)
        row = table[(cell, kind, stage)]
        for slice_name, (positive, negative) in charges.items():
            row[slice_name] = (row[slice_name][0] + positive, row[slice_name][1] + negative)
    return dict(table)


def side_totals(table, kind):
    """Forward and back charge a cycle of one switch class, summed over stages and slices."""
    positive = sum(p for (cell, name, _), row in table.items() if name == kind for p, _ in row.values())
    negative = -sum(n for (cell, name, _), row in table.items() if name == kind for _, n in row.values())
    # charging and start switches pump into their flying node, delivering switches out of it
    return (negative, positive) if kind == "delivering" else (positive, negative)


def summary(table, waves, window=WINDOW):
    figures = {}
    for kind, label in (("charging", "charging"), ("delivering", "delivering"), ("start", "start")):
        if not any(name == kind for (_, name, _) in table):
            continue
        forward, back = side_totals(table, kind)
        figures[f"{label}_forward_fc"] = 1e15 * forward
        figures[f"{label}_back_fc"] = 1e15 * back
        if forward > 0:
            figures[f"{label}_back_pct"] = 100 * back / forward
    # Charge the drivers push into the phase lines, at the edges (the plates' capacitive load)
    # and through the flat phases (the pumped charge), both drivers together.
    drivers = [(name, row) for (cell, name, _), row in table.items() if cell != "pump_core"]
    if drivers:
        figures["phase_edge_fc"] = 1e15 * sum(row[s][0] for _, row in drivers for s in ("edge1", "edge2"))
        figures["phase_flat_fc"] = 1e15 * sum(row[s][0] for _, row in drivers for s in ("flat1", "flat2"))
    t = waves.time
    figures["vout_v"] = average(t, waves["vout"], *window)
    figures["vpin_v"] = average(t, waves["pin"], *window)
    figures["p_pin_nw"] = 1e9 * average(t, waves["pin"] * waves["i(vpin)"], *window)
    return figures


def print_table(table):
    print("# cell | class | stage | " + " | ".join(f"{name} +/- (fC)" for name, _, _ in SLICES))
    for (cell, kind, stage), row in sorted(table.items()):
        cells = " | ".join(f"{1e15 * p:.1f} / {1e15 * n:.1f}" for p, n in (row[name] for name, _, _ in SLICES))
        print(f"# {cell} | {kind} | {stage or '-'} | {cells}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        params = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vin",)}
        for name, default in (("iload", 1e-7), ("code", 1), ("str", -1), ("start", 0), ("ideal", 0)):
            params[name] = float(os.environ.get(f"SIGNOFF_{name.upper()}", default))
    except KeyError as error:
        print(f"error: loss: {error} is not set")
        return 1
    ideal = params.pop("ideal") > 0
    try:
        text, probes = probe_netlist(Path(netlist).read_text(), ("pump_core",) if ideal else ("pump_core", "phase_driver"))
        probed = folder / "probed.spice"
        probed.write_text(text)
        template = "benches/core_ideal.sp" if ideal else "benches/core.sp"
        paths = {"pump_core": "xpump.xcore", "phase_driver": None}
        driver_paths = {"xdriver1", "xdriver2"}
        if not ideal:
            # each driver gets its own probes, named through the instance
            probes = [(cell if cell == "pump_core" else instance, name, kind, stage)
                      for cell, name, kind, stage in probes for instance in
                      ((cell,) if cell == "pump_core" else sorted(driver_paths))]
            paths.update({instance: instance for instance in driver_paths})
        deck, raw = write_deck(template, folder, header, probed, params, probes, paths)
        run_deck(deck)
        waves = Waves(read_raw(folder / raw))
        table = loss_table(waves, probes, paths)
        figures = summary(table, waves)
    except (MeasureError, OSError) as error:
        print(f"error: loss: {error}")
        return 1
    print_table(table)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
