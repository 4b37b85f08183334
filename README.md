# kudu-lift

kudu-lift is a fully integrated three-stage cross-coupled charge pump on SKY130 for a battery-free RF-harvesting tag. It lifts a 100 to 250 mV harvester output toward four times Vin into a 20 pF on-chip load, with no external capacitor. The switches use gate bias boosting and dynamic body biasing taken from the pump's own nodes, and every NMOS of the pump core and the phase drivers sits in a p-well over a deep n-well. At reset release a small controller compares Vin with a resistor ladder in two steps and sets the switch width code (one to four units, the widest for the lowest Vin).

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

The design reads device strength at wake (a strength code beside the width code) and sets its drivers and the pump's delivering wells from it, so that one sizing serves slow, cold and fast, hot silicon. Every NMOS of the pump core and the drivers sits in a p-well over a deep n-well. The pump core is drawn in Magic from the kit's generators by `layout/pump_core.tcl`, and passes Magic's full DRC, the kit's KLayout deck and LVS. `signoff run signoff/lift_core.toml` (DRC, LVS, the layout fault and the core row at every corner) ends in SIGNOFF PASS.

![pump_core layout](doc/pump_core_layout.png)

The whole circuit (blocks on the schematic, the controller as a netlist of kit cells, the pump core extracted) runs at every corner. It calibrates everywhere (codes 3, 2, 1, 0 at 105, 142, 185 and 235 mV in 7 clocks, strength 1, 0, 2 at tt, ss_cold and ff_hot) and meets the VCE rows at tt and ff_hot. It misses PCE everywhere (about 13% against 25%, because the drivers' native pull-down conducts at Vgs = 0 while phi is high and each flying node carries about 0.35 to 0.45 pF of top-plate parasitic), the start at ss_cold and 200 mV (the pump reaches 90.9% at 250 mV), the settling time at ff_hot, the body-bias row and the dead-rail VCE row. doc/notes.md (Corner step) has the commands, the budget per corner, the crossings, the mismatch records and the attempts on every missed row.

| Figure (specification's limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| VCE at 200 mV, 100 nA (at least 60%) | 65.6% | 6.7% | 65.6% | lift, extracted core |
| VCE at 200 mV, 10 nA (at least 60%) | 82.6% | 22.8% | 79.0% | lift, extracted core |
| PCE at 200 mV, 100 nA (at least 25%) | 12.8% | 1.3% | 12.6% | lift, extracted core |
| t90 after the Vin step (at most 100 us) | 25.6 us | none | 164.4 us | lift, extracted core |
| forward bias / Vin at 200 and 250 mV (at most 1) | 3.38, 2.47 | 3.82, 3.13 | 2.46, 1.98 | lift, extracted core |
| rail draw after calibration (at most 10 nW, tt) | 1.70 nW | 1.61 nW | 16.0 nW | lift, extracted core |
| calibration codes at 105, 142, 185, 235 mV (3, 2, 1, 0) | 3, 2, 1, 0 | 3, 2, 1, 0 | 3, 2, 1, 0 | cal, controller RTL in d_cosim, extracted core |
| clocks from release to pgood (at most 8) | 7 | 7 | 7 | cal and lift |
| strength read at 200 mV (expected 1, 0, 2) | 1 | 0 | 2 | lift |
| comparator offset, mean ± 3 sigma (within ±15 mV) | −5.5, +4.8 mV | −5.4, +4.8 mV | −6.1, +5.3 mV | offset, 30 samples (ss_cold and ff_hot are records) |
| dead rail VCE at 200 mV, 10 nA (at least 60%) | 37.9% | 1.13% | 31.9% | lift with the rail at 0 V, extracted core |
| dead rail forward bias / Vin (at most 1) | 0.669 | 0.921 | 0.645 | lift with the rail at 0 V, extracted core |
| forward bias after a fall from 250 to 100 mV (at most 1) | 0.62 | 0.88 | 0.71 | pump_fall, extracted core |
| top-plate parasitic, worst flying node (plan: 0.25 pF) | 442 fF | 457 fF | 490 fF | top_plate, extracted core |
| core VCE at 200 mV, 10 nA (at least 60%) | 79.3% | 62.0% | 76.6% | core, extracted core with the schematic drivers |
| VCE and PCE at 100 mV, 10 nA (stretch, 70% and 10%) | 62.6%, 2.08% | | | steady, extracted core |
| controller bench failures, unknown outputs after reset (0, 0) | 0, 0 | | | ctrl |
| controller setup and hold slack, slow and fast Liberty with 5% derate (at least 0) | 497.7 ns, 0.25 ns | | | flow, routed and extracted |
| controller routing, antenna and max slew, cap and fanout violations (0) | 0 | | | flow |

Blocks other than the pump core are schematic in every run; "extracted core" marks runs in which the drawn core's extracted netlist stands in for its schematic. Every figure comes from `.ci/run` on commit aa50ba8 (`signoff run` on signoff/lift.toml and signoff/lift_core.toml, the design notes' section Third pass at three corners), except the comparator offset at ss_cold and ff_hot, which is the record `make offset-records`, and the two flow rows, which come from `signoff sim signoff/lift.toml flow` (the design notes' section OpenROAD flow). The rail draw above was measured on the controller's Yosys netlist. With the flow's netlist the lift bench gives 1.76, 1.64 and 16.4 nW at tt, ss_cold and ff_hot.

What is not met or not measured, and why, is in `signoff/pending`. The model and the model fault are not built yet.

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
| flow/ | configuration, constraints and report hook of the controller's OpenROAD flow |
| benches/ | ngspice decks of the sign-off benches and of the block records |
| tools/ | the figures of the whole-circuit benches, read from ngspice's raw files |
| signoff/ | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| records/ | configurations of the records outside CI, with the crossing corners |
| doc/ | design notes (doc/notes.md) and the review table (doc/design_review.rst) |
| tests/ | unit tests of the figures, the controller testbench, planted faults |

## Use

The project needs ngspice, Magic, Yosys (with read_slang), OpenROAD-flow-scripts under `FLOW_HOME`, Icarus Verilog, Python 3 with NumPy, the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make lift     # builds the controller netlist and the core layout, and runs the lift bench at typical
make check    # unit tests, controller testbench, and signoff run on every configuration in signoff/
```

`make records` runs the block records that are kept outside CI, the crossings among them (`make crossings`), and writes them to build/records/.
`make mismatch-records` runs the mismatch, cold-calibration and dead-rail records in the same way, in about two hours.
