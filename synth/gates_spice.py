#!/usr/bin/env python3
"""Write the Yosys JSON netlist of lift_ctrl as SPICE of kit cells, with the kit's own subcircuits appended."""
import json
import re
import sys

PORTS = ["clk", "rst_n", "cmp_out", "on_pass", "off_pass", "strobe", "ladder_en",
         "tap_sel2", "tap_sel1", "tap_sel0", "sense_en", "sense_charge", "sense_clear", "sense_strobe",
         "seg_en1", "seg_en0", "code1", "code0", "strength1", "strength0",
         "str_slow", "str_slow_n", "str_typ", "str_typ_n", "str_fast", "str_fast_n", "core_fast", "core_start", "pgood", "vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_subcircuits(path):
    cells, name, lines = {}, None, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words[:1] == [".subckt"]:
                name, lines = words[1], [line.rstrip()]
            elif name:
                lines.append(line.rstrip())
                if words[:1] == [".ends"]:
                    cells[name] = lines
                    name = None
    return cells


def bit_names(module):
    names = {}
    for net, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, str):
                name = net if len(bits) == 1 else f"{net}{index + info.get('offset', 0)}"
                names[bit] = re.sub(r"\W", "_", name)
    if len(set(names.values())) != len(names):
        sys.exit("two nets share a name once written for SPICE")
    return names


def main(json_path, kit_path, out_path):
    module = json.load(open(json_path))["modules"]["lift_ctrl"]
    kit = kit_subcircuits(kit_path)
    names = bit_names(module)

    # PORTS
    port_nets = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            label = port if len(info["bits"]) == 1 else f"{port}{index}"
            if bit in port_nets.values():
                sys.exit(f"port {label} shares its net with another port")
            port_nets[label] = bit
            names[bit] = label
    if sorted(port_nets) != sorted(PORTS[:-2]):
        sys.exit(f"ports differ from the expected list: {sorted(port_nets)}")

    # INSTANCES
    lines, used = [".subckt lift_ctrl " + " ".join(PORTS)], []
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"{instance}: {kind} is not a kit cell")
        pins = kit[kind][0].split()[2:]
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                nodes.append(f"open{len(lines)}_{pin.lower()}")
                continue
            if isinstance(bits[0], str):
                sys.exit(f"{instance}: pin {pin} is tied to constant {bits[0]}")
            nodes.append(names.setdefault(bits[0], f"n{bits[0]}"))
        label = instance if re.fullmatch(r"\w+", instance) else f"{len(lines)}"
        lines.append(f"x{label} " + " ".join(nodes) + f" {kind}")
        if kind not in used:
            used.append(kind)
    lines.append(".ends lift_ctrl")

    # KIT CELLS
    for kind in sorted(used):
        lines += [""] + kit[kind]
    open(out_path, "w").write("\n".join(lines) + "\n")
    print(f"{out_path}: {len(module['cells'])} instances of {len(used)} kit cells")


if __name__ == "__main__":
    main(*sys.argv[1:4])
