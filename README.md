# kudu-lift

kudu-lift is a fully integrated three-stage cross-coupled charge pump on SKY130 for a battery-free RF-harvesting tag. It lifts a 100 to 250 mV harvester output toward four times Vin into a 20 pF on-chip load, with no external capacitor. The switches use gate bias boosting and dynamic body biasing taken from the pump's own nodes, and every NMOS of the pump core and the phase drivers sits in a p-well over a deep n-well. At reset release a small controller compares Vin with a resistor ladder in two steps and sets the switch width code (one to four units, the widest for the lowest Vin).

## Specification

The rows of the specification and the project's own rows, at the three corners, as the datasheet (doc/datasheet.md) gives them with their conditions and sources. Only a last line of SIGNOFF PASS from `signoff run` is signed off; what is missed, and why, is in `signoff/pending`.

<!-- specification table: written by tools/datasheet_table.py -->
| Row | Specification's limit | tt | ss_cold | ff_hot | Bench and source |
|---|---|---|---|---|---|
| VCE at 200 mV, 100 nA, cold start | at least 60% | 65.6% | 6.65% | 65.6% | lift, blocks on the schematic, core extracted |
| VCE at 200 mV, 10 nA | at least 60% | 82.6% | 22.8% | 79.0% | lift, blocks on the schematic, core extracted |
| PCE at 200 mV, 100 nA, rail counted after calibration | at least 25% | 12.8% | 1.32% | 12.6% | lift, blocks on the schematic, core extracted |
| t90 after a Vin step to 200 mV, 100 nA | at most 100 us | 25.6 us | none | 164.4 us | lift, blocks on the schematic, core extracted |
| body-source forward bias / Vin, 200 and 250 mV | at most 1 | 3.38, 2.47 | 3.82, 3.13 | 2.46, 1.98 | lift, blocks on the schematic, core extracted |
| width code at 105 mV | 3 | 3 | 3 | 3 | cal, controller RTL in d_cosim, core extracted |
| width code at 142 mV | 2 | 2 | 2 | 2 | cal, controller RTL in d_cosim, core extracted |
| width code at 185 mV | 1 | 1 | 1 | 1 | cal, controller RTL in d_cosim, core extracted |
| width code at 235 mV | 0 | 0 | 0 | 0 | cal, controller RTL in d_cosim, core extracted |
| clocks from release to pgood | at most 8 | 7 | 7 | 7 | cal, controller RTL in d_cosim, core extracted |
| comparator offset, mean ± 3 sigma, 30 samples | within ±15 mV | -5.49, 4.76 mV |  |  | offset, schematic |
| rail draw after calibration, 200 mV, 100 nA | at most 10 nW | 1.76 nW |  |  | lift, blocks on the schematic, core extracted |
| model Vout against the transistors, 200 mV, 100 nA | at most 5% | 4.82% | 22.2% | 5.80% | model, against the extracted core |
| PCE at 100 mV, 10 nA (stretch) | at least 10% | 2.07% |  |  | steady, blocks on the schematic, core extracted |
| VCE at 100 mV, 10 nA (stretch) | at least 70% | 62.4% |  |  | steady, blocks on the schematic, core extracted |
| strength code at 200 mV, typical | 1 | 1 |  |  | lift, blocks on the schematic, core extracted |
| strength code at 200 mV, slow and cold | 0 |  | 0 |  | lift, blocks on the schematic, core extracted |
| strength code at 200 mV, fast and hot | 2 |  |  | 2 | lift, blocks on the schematic, core extracted |
| clocks from release to pgood, gate-level controller | at most 8 | 7 | 7 | 7 | lift, blocks on the schematic, core extracted |
| VCE at 200 mV, 10 nA, rail at 0 V | at least 60% | 37.9% | 1.13% | 31.9% | lift, blocks on the schematic, core extracted |
| forward bias / Vin, rail at 0 V | at most 1 | 0.97 | 0.93 | 0.95 | lift, blocks on the schematic, core extracted |
| width code at 142 mV over 10 mismatch samples | 2 | 2 |  |  | cal, controller RTL in d_cosim, core extracted |
| forward bias / Vin after a fall from 250 to 100 mV | at most 1 | 0.62 | 0.88 | 0.71 | pump_fall, drivers on the schematic, core extracted |
| top-plate parasitic of the worst flying node | plan: at most 250 fF | 442.2 fF | 457.1 fF | 489.9 fF | top_plate, core extracted |
| controller bench failures | 0 | 0 |  |  | ctrl, RTL in Icarus |
| unknown outputs after reset | 0 | 0 |  |  | ctrl, RTL in Icarus |
| controller setup slack, slow and fast, 5% derate | at least 0 ns | 497.7 ns |  |  | flow, routed controller |
| controller hold slack, slow and fast, 5% derate | at least 0 ns | 0.25 ns |  |  | flow, routed controller |
| controller routing and DRC violations | 0 | 0 |  |  | flow, routed controller |
| pump core alone, VCE at 200 mV, 10 nA | at least 60% | 79.3% | 62.0% | 76.6% | core, drawn core extracted, drivers on the schematic |
<!-- end of specification table -->

The table comes from `.ci/run` on a clean clone of commit 1d9d1c1, which passed in 2739 s on 8 cores with signoff/lift.toml SIGNOFF OPEN (spec and faults open, every failure in signoff/pending) and signoff/lift_core.toml SIGNOFF PASS. Every lift, cal, steady, pump_fall, top_plate and core figure is the extracted pump core with the other blocks on the schematic, the model row is the real-number model against the whole circuit on the extracted core, and the flow rows are the routed controller.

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

The whole circuit (blocks on the schematic, the controller as a netlist of kit cells, the pump core extracted) runs at every corner. It calibrates everywhere (codes 3, 2, 1, 0 at 105, 142, 185 and 235 mV in 7 clocks, strength 1, 0, 2 at tt, ss_cold and ff_hot) and meets the VCE rows at tt and ff_hot. Every figure in this paragraph comes from the clean-clone runs named under the table. It misses PCE everywhere (about 13% against 25%, because the drivers' native pull-down conducts at Vgs = 0 while phi is high and each flying node carries 0.35 to 0.49 pF of top-plate parasitic on the extracted core), the start at ss_cold and 200 mV (the pump reaches 90.9% at 250 mV, lift with the core extracted, in the run of aa50ba8 of the design notes' section Third pass at three corners), the settling time at ff_hot, the body-bias row, the dead-rail VCE row and the model's agreement at ss_cold and ff_hot. The real-number model (model/lift_model.sv) takes its parameters from block runs on the extracted core at each corner and is compared with the whole circuit by the model bench. The controller is placed and routed by the kit's stock OpenROAD flow, and every transistor bench simulates its routed netlist. doc/datasheet.md gives the operating conditions and the wake sequence, and doc/notes.md has the commands, the budget per corner, the crossings, the mismatch records and the attempts on every missed row.

What is not met or not measured, and why, is in `signoff/pending`.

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
| tools/ | the figures of the whole-circuit benches, read from ngspice's raw files, the model bench, the flow's report reader, and the datasheet's table and plots |
| model/ | the real-number model of the pump and its runner |
| signoff/ | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| records/ | configurations of the records outside CI, with the crossing corners |
| doc/ | datasheet (doc/datasheet.md), design notes (doc/notes.md) and the review table (doc/design_review.rst) |
| tests/ | unit tests of the figures, the controller testbench, planted faults |

## Use

The project needs ngspice, Magic, Yosys (with read_slang), OpenROAD-flow-scripts under `FLOW_HOME`, Icarus Verilog, Python 3 with NumPy, the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make lift     # builds the controller netlist and the core layout, and runs the lift bench at typical
make check    # unit tests, controller testbench, and signoff run on every configuration in signoff/
```

`make records` runs the block records that are kept outside CI, the crossings among them (`make crossings`), and writes them to build/records/.
`make mismatch-records` runs the mismatch, cold-calibration and dead-rail records in the same way, in about two hours, and `make model-records` the model's records. `make datasheet` writes the specification table of the datasheet and of this file, and the datasheet's plots, from a whole sign-off run in build/signoff (it installs matplotlib).
