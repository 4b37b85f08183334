"""Parasitic of each flying node and latch node, itemised by device, from the operating point of the schematic core.

Each MOSFET with a terminal on a flying node adds, at the bias of the top-plate bench (code 1,
both plates low), its junction and overlap capacitance at a drain or source on the node and its
whole gate capacitance at a gate on it. Coupling MIMs on a flying node are counted at their value.
"""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from tools.figures import MeasureError, logical_lines

FLYING = ("a1", "a2", "a3", "b1", "b2", "b3")
# The latch nodes swing 2 to 3 Vin and take their charge from the flying nodes, so they are
# itemised beside them.
LATCH = ("ga1", "gb1", "ga2", "gb2", "ga3", "gb3")
NODES = FLYING + LATCH
FAILED_RUN = re.compile(r"^Error|error:|Timestep too small|aborted", re.M)
PRINTED = re.compile(r"^@m\.xpump\.xcore\.(\S+?)\.m\S+\[(\w+)\]\s*=\s*(\S+)", re.M)
DRAIN = ("capbd", "cgdo")
SOURCE = ("capbs", "cgso")
GATE = ("cgg", "cgdo", "cgso")


def core_devices(text):
    """MOSFETs of pump_core with a terminal on a flying or latch node: (instance, model, nets)."""
    devices, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "pump_core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0].lower().startswith("x"):
            model = next((word for word in words if word.startswith("sky130_fd_pr__") and "fet" in word), None)
            nets = [word.lower() for word in words[1:5]]
            if model and any(net in NODES for net in nets[:3]):
                devices.append((words[0].lower(), model, nets))
    if not devices:
        raise MeasureError("pump_core holds no device on a flying or latch node")
    return devices


def items(devices, values):
    """Capacitance in F by node and device, from the printed operating-point values."""
    table = defaultdict(dict)
    for name, _model, (drain, gate, source, _body) in devices:
        found = values.get(name)
        if found is None:
            raise MeasureError(f"no operating point was printed for {name}")
        for net, keys in ((drain, DRAIN), (source, SOURCE), (gate, GATE)):
            if net in NODES:
                missing = [key for key in keys if key not in found]
                if missing:
                    raise MeasureError(f"{name} lacks {', '.join(missing)}")
                table[net][name] = table[net].get(name, 0.0) + sum(abs(found[key]) for key in keys)
    return table


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"error: plate items: {error} is not set")
        return 1
    try:
        devices = core_devices(Path(netlist).read_text())
        deck = Path("benches/top_plate.sp").read_text().split("\n", 1)[1]
        deck = re.sub(r"^\.include\s+spice/pump_core\.spice\s*$", "", deck, flags=re.M)
        deck = re.sub(r"^\.include\s+(\S+)\s*$", lambda m: f".include {Path(m[1]).resolve()}", deck, flags=re.M)
        control = "\n".join(["op"] + [f"print @m.xpump.xcore.{name}.m{model}[{key}]" for name, model, _ in devices
                                      for key in sorted(set(DRAIN + SOURCE + GATE))])
        deck = re.sub(r"^\.control.*?^\.endc", f".control\n{control}\n.endc", deck, flags=re.M | re.S)
        path = folder / "plate_items.sp"
        path.write_text(f"kudu-lift top-plate items\n.include {header}\n.include {netlist}\n{deck}")
        log = folder / "plate_items.log"
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        if status != 0 or FAILED_RUN.search(text):
            raise MeasureError(f"{path.name} failed, see {log}")
        values = defaultdict(dict)
        for name, key, value in PRINTED.findall(text):
            values[name.lower()][key] = float(value)
        table = items(devices, values)
    except (MeasureError, OSError) as error:
        print(f"error: plate items: {error}")
        return 1
    for node in NODES:
        for name, value in sorted(table[node].items(), key=lambda item: -item[1]):
            print(f"# {node} | {name} | {1e15 * value:.2f} fF")
        kind = "ct" if node in FLYING else "cg"
        print(f"{kind}_devices_{node}_ff = {1e15 * sum(table[node].values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
