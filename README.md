# kudu-lift

kudu-lift is a fully integrated three-stage cross-coupled charge pump on SKY130 for a battery-free RF-harvesting tag. It lifts a 100 to 250 mV harvester output toward four times Vin into a 20 pF on-chip load, with no external capacitor. The switches use gate bias boosting and dynamic body biasing taken from the pump's own nodes, and every NMOS sits in deep n-well. At reset release a small controller compares Vin with a resistor ladder in two steps and sets the switch width code (one to four units, the widest for the lowest Vin).

```
 harvester ─ vin ─┬──────────── phase_driver ×2 (supply vin) ─ phi1, phi2 ─┐
 Voc, 5 kΩ, 200 pF│   clk1, clk2 (Vin amplitude) ─┘                        v
                  ├─────────────────────────────────────────────────► pump_core ─► vout ─ 20 pF, load
                  │                                          seg_dis[1:0] ▲
                  └─► sense_rc ─► comparator ◄── ladder ◄── vref (300 mV) │
                                   │  ▲          ▲ ladder_en, tap_sel     │
                                   v  │ strobe   │                        │
                               lift_ctrl (sky130_fd_sc_hd on vdd) ────────┘─► code[1:0], pgood
                                   ▲ clk18, rst_n
```

## Results

The design reads device strength at wake (a strength code beside the width code) and sets its drivers and the pump's delivering wells from it, so that one sizing serves slow, cold and fast, hot silicon. Every NMOS of the pump core and the drivers sits in a p-well over a deep n-well. The pump core is drawn in Magic from the kit's generators by `layout/pump_core.tcl`, and passes Magic's full DRC, the kit's KLayout deck and LVS (`signoff run signoff/lift_core.toml --only drc,lvs`).

![pump_core layout](doc/pump_core_layout.png)

The blocks were joined into the whole circuit, with the extracted core, at the end of the corner step. There it calibrates (cal bench, codes 3, 2, 1 at 105, 142 and 185 mV on every corner where the run finished), but the lift bench stops at reset release on ss_cold with a time step too small at phi1, and its tt runs take longer than the 30 minutes a run may have. The rows of the specification therefore stand in `signoff/pending`, and the table below gives the figures that exist, from the schematic unless marked extracted, with the bench named. doc/notes.md has the commands.

| Figure (specification's limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| core VCE at 200 mV, 10 nA, extracted core with the schematic drivers (at least 60%) | 74.2% | 44.9% | 46.9% | core (extracted) |
| core forward bias / Vin, cold start (at most 1) | 1.17 | 1.40 | 1.01 | core (extracted) |
| pump VCE at 200 mV, 100 nA (at least 60%) | 86.3% | 92.0% | 58.5% | pump_block, phases from pin-level pulses behind 1 kOhm |
| pump t90 after the Vin step (at most 100 us) | 101.5 us | 117 us | 165 us | pump_block |
| strength read at 200 mV (expected 1, 0, 2) | 1 | 0 | 2 | strength_sense |
| driver loss, clock, crowbar and leakage, one driver (plan 17 nW) | 29.6 nW | 20.7 nW | 23.4 nW | driver |
| clocks from release to pgood (at most 8) | 6.25 | 6.25 | 6.25 | ctrl_gates, kit-cell netlist |
| calibration codes at 105, 142, 185, 235 mV (3, 2, 1, 0), tt | 3, 2, 1, 0 | | | cal, controller RTL in d_cosim, first-cut pump |
| controller bench failures, unknown outputs after reset (0, 0) | 0, 0 | | | ctrl |

What is not met or not measured, and why, is in `signoff/pending`. The model, the controller's OpenROAD flow and the model fault are not built yet.

## Ports

| Port | Dir | Level | Function |
|---|---|---|---|
| vin | in | 100 to 250 mV | harvester output, pump and driver supply |
| vout | out | up to about 4·Vin | pump output, 20 pF on chip |
| clk1, clk2 | in | 0 to Vin | 1 MHz two-phase clock |
| clk18 | in | 0 to vdd | 1.8 V copy of the clock, needed during calibration only |
| rst_n | in | 0 to vdd | active low, its release starts calibration |
| vref | in | 300 mV | ladder reference, used during calibration only |
| vdd | supply | 1.62 to 1.98 V, or 0 V | tag storage rail, charged downstream from vout |
| vss | supply | 0 | ground |
| code[1:0], pgood | out | 0 to vdd | width code and power-good, for observation |

The IP needs a harvester that holds at least 200 pF at its output. The benches model it as Voc behind 5 kΩ with 200 pF.

## Files

| Folder | Content |
|---|---|
| spice/ | one subcircuit a file: pump_core (as drawn), pump (the core with its well junctions), phase_driver, strength_sense, comparator, ladder, sense_rc, and the levels lift_analog and lift |
| layout/ | the Magic script that draws pump_core |
| rtl/ | lift_ctrl, the calibration controller |
| synth/ | Yosys script and the writer of the controller's SPICE netlist of kit cells |
| benches/ | ngspice decks of the sign-off benches and of the block records |
| tools/ | the figures of the whole-circuit benches, read from ngspice's raw files |
| signoff/ | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| doc/ | design notes (doc/notes.md) and the review table (doc/design_review.rst) |
| tests/ | unit tests of the figures, the controller testbench, planted faults |

## Use

The project needs ngspice, Magic, Yosys (with read_slang), Icarus Verilog, Python 3 with NumPy, the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make lift     # builds the controller netlist and the core layout, and runs the lift bench at typical
make check    # unit tests, controller testbench, and signoff run on every configuration in signoff/
```

`make records` runs the block records that are kept outside CI, and writes them to build/records/.
