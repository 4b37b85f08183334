"""Specification table of the datasheet and the README from a sign-off run."""

import csv
import re
import sys
from pathlib import Path

from tools.figures import MeasureError

CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- specification table: written by tools/datasheet_table.py -->"
END = "<!-- end of specification table -->"

# ROWS
# Each row: name in the sign-off run, words, limit, how the corners are summed up, unit, bench and
# source, and the corners it is judged at when not all three. "least" and "greatest" take the worst
# of several runs at one corner, and "each" lists them.
LIFT = "lift, blocks on the schematic, core extracted"
ROWS = [
    ("function", "VCE at 200 mV, 100 nA, cold start", "at least 60%", "least", "%", LIFT),
    ("vce", "VCE at 200 mV, 10 nA", "at least 60%", "least", "%", LIFT),
    ("pce", "PCE at 200 mV, 100 nA, rail counted after calibration", "at least 25%", "least", "%", LIFT),
    ("settle", "t90 after a Vin step to 200 mV, 100 nA", "at most 100 us", "post:lift:iload_1e-07_vin_0.2:t90_us", " us", LIFT),
    ("body_bias", "body-source forward bias / Vin, 200 and 250 mV", "at most 1", "each", "", LIFT),
    ("cal_code_105", "width code at 105 mV", "3", "each", "", "cal, controller RTL in d_cosim, core extracted"),
    ("cal_code_142", "width code at 142 mV", "2", "each", "", "cal, controller RTL in d_cosim, core extracted"),
    ("cal_code_185", "width code at 185 mV", "1", "each", "", "cal, controller RTL in d_cosim, core extracted"),
    ("cal_code_235", "width code at 235 mV", "0", "each", "", "cal, controller RTL in d_cosim, core extracted"),
    ("cal_clocks", "clocks from release to pgood", "at most 8", "greatest", "", "cal, controller RTL in d_cosim, core extracted"),
    ("comparator_offset", "comparator offset, mean ± 3 sigma, 30 samples", "within ±15 mV", "each", " mV", "offset, schematic", ("tt",)),
    ("rail_draw", "rail draw after calibration, 200 mV, 100 nA", "at most 10 nW", "greatest", " nW", LIFT, ("tt",)),
    ("model_vout", "model Vout against the transistors, 200 mV, 100 nA", "at most 5%", "greatest", "%", "model, against the extracted core"),
    ("pce_100mv", "PCE at 100 mV, 10 nA (stretch)", "at least 10%", "least", "%", "steady, blocks on the schematic, core extracted", ("tt",)),
    ("vce_100mv", "VCE at 100 mV, 10 nA (stretch)", "at least 70%", "least", "%", "steady, blocks on the schematic, core extracted", ("tt",)),
    ("strength_tt", "strength code at 200 mV, typical", "1", "each", "", LIFT, ("tt",)),
    ("strength_ss_cold", "strength code at 200 mV, slow and cold", "0", "each", "", LIFT, ("ss_cold",)),
    ("strength_ff_hot", "strength code at 200 mV, fast and hot", "2", "each", "", LIFT, ("ff_hot",)),
    ("lift_clocks", "clocks from release to pgood, gate-level controller", "at most 8", "greatest", "", LIFT),
    ("dead_rail_vce", "VCE at 200 mV, 10 nA, rail at 0 V", "at least 60%", "least", "%", LIFT),
    ("dead_rail_body_bias", "forward bias / Vin, rail at 0 V", "at most 1", "greatest", "", LIFT),
    ("cal_mismatch_142", "width code at 142 mV over 10 mismatch samples", "2", "each", "", "cal, controller RTL in d_cosim, core extracted", ("tt",)),
    ("fall_body_bias", "forward bias / Vin after a fall from 250 to 100 mV", "at most 1", "greatest", "", "pump_fall, drivers on the schematic, core extracted"),
    ("top_plate_ct", "top-plate parasitic of the worst flying node", "plan: at most 250 fF", "greatest", " fF", "top_plate, core extracted"),
    ("ctrl_bench", "controller bench failures", "0", "each", "", "ctrl, RTL in Icarus", ("tt",)),
    ("ctrl_reset", "unknown outputs after reset", "0", "each", "", "ctrl, RTL in Icarus", ("tt",)),
    ("flow_setup", "controller setup slack, slow and fast, 5% derate", "at least 0 ns", "least", " ns", "flow, routed controller", ("tt",)),
    ("flow_hold", "controller hold slack, slow and fast, 5% derate", "at least 0 ns", "least", " ns", "flow, routed controller", ("tt",)),
    ("flow_violations", "controller routing and DRC violations", "0", "greatest", "", "flow, routed controller", ("tt",)),
]
CORE_ROWS = [
    ("core_vce", "pump core alone, VCE at 200 mV, 10 nA", "at least 60%", "least", "%", "core, drawn core extracted, drivers on the schematic"),
    ("core_ideal_pce", "pump core alone on ideal phases, PCE at 200 mV, 100 nA", "at least 30%", "least", "%", "core_ideal, drawn core extracted", ("tt",)),
    ("settle_fast_held_cold", "t90 from empty at 200 mV, 100 nA, fast setting held on fast silicon at 0 C", "at most 100 us", "greatest", " us", "core, drawn core extracted, drivers on the schematic", ("ff_hot",)),
    ("cold_start_100mv", "VCE from empty at 100 mV, 10 nA after 1 ms, typical silicon at 0 C", "at least 25%", "least", "%", "core, drawn core extracted, drivers on the schematic", ("tt",)),
]


def read_values(path):
    """Values of a sign-off run by row and corner: {row: {corner: [value, ...]}}."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: columns row, where and value wanted")
        for line in reader:
            corner = line["where"].replace(",", " ").split()[0] if line["where"] else ""
            try:
                value = float(line["value"])
            except ValueError as error:
                raise MeasureError(f"{path}: row {line['row']} has no number") from error
            table.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not table:
        raise MeasureError(f"{path}: no rows")
    return table


def printed_figure(folder, name):
    """A figure as a run's post.log printed it, or None where it printed none."""
    post = Path(folder, "post.log")
    if not post.is_file():
        raise MeasureError(f"{folder}: no post.log")
    for line in post.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            try:
                return float(value)
            except ValueError as error:
                raise MeasureError(f"{folder}: {name} is not a number") from error
    return None


def number(value):
    if value == int(value) and abs(value) < 1000:
        return str(int(value))
    if abs(value) >= 10:
        return f"{value:.1f}"
    return f"{value:.2f}"


def cell(values, how, unit):
    if not values:
        return "not measured"
    if how == "least":
        return number(min(values)) + unit
    if how == "greatest":
        return number(max(values)) + unit
    shown = []
    for value in values:
        if number(value) not in shown:
            shown.append(number(value))
    return ", ".join(shown) + unit


def rows_text(values, run_root, rows):
    lines = []
    for row in rows:
        name, words, limit, how, unit, run = row[:6]
        judged = row[6] if len(row) > 6 else CORNERS
        cells = []
        for corner in CORNERS:
            if corner not in judged:
                cells.append("")
                continue
            if how.startswith("post:"):
                _, bench, case, figure = how.split(":")
                folder = Path(run_root, "spec", bench, f"{corner}_{case}")
                if not folder.is_dir():
                    cells.append("not measured")
                    continue
                found = printed_figure(folder, figure)
                cells.append("none" if found is None else number(found) + unit)
                continue
            cells.append(cell(values.get(name, {}).get(corner, []), how, unit))
        lines.append(f"| {words} | {limit} | " + " | ".join(cells) + f" | {run} |")
    return lines


def table(lift_root, core_root):
    lift = read_values(Path(lift_root, "spec", "values.csv"))
    core = read_values(Path(core_root, "spec", "values.csv"))
    lines = ["| Row | Specification's limit | tt | ss_cold | ff_hot | Bench and source |", "|---|---|---|---|---|---|"]
    lines += rows_text(lift, lift_root, ROWS)
    lines += rows_text(core, core_root, CORE_ROWS)
    return "\n".join(lines)


def replace_block(path, text):
    content = Path(path).read_text()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(content):
        raise MeasureError(f"{path}: no specification table markers")
    Path(path).write_text(pattern.sub(lambda _: f"{BEGIN}\n{text}\n{END}", content))


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: datasheet_table LIFT_RUN CORE_RUN [FILE...]")
    text = table(argv[0], argv[1])
    if len(argv) == 2:
        print(text)
    for path in argv[2:]:
        replace_block(path, text)


if __name__ == "__main__":
    main(sys.argv[1:])
