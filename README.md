# kudu-lift

kudu-lift is a fully integrated three-stage cross-coupled charge pump on SKY130 for a battery-free RF-harvesting tag. It lifts a 100 to 250 mV harvester output toward four times Vin into a 20 pF on-chip load, with no external capacitor. The switches use gate bias boosting and dynamic body biasing taken from the pump's own nodes, and every NMOS of the pump core and the phase drivers sits in a p-well over a deep n-well. At reset release a small controller compares Vin with a resistor ladder in two steps and sets the switch width code (one to four units, the widest for the lowest Vin).

## Specification

The rows of the specification and the project's own rows, at the three corners, as the datasheet (doc/datasheet.md) gives them with their conditions and sources. Only a last line of SIGNOFF PASS from `signoff run` is signed off; what is missed, and why, is in `signoff/pending`.

<!-- specification table: written by tools/datasheet_table.py -->
| Row | Specification's limit | tt | ss_cold | ff_hot | Bench and source |
|---|---|---|---|---|---|
| VCE at 200 mV, 100 nA, cold start | at least 60% | 85.7% | 69.2% | 85.5% | lift, blocks on the schematic, core extracted |
| VCE at 200 mV, 10 nA | at least 60% | 89.6% | 81.6% | 88.1% | lift, blocks on the schematic, core extracted |
| PCE at 200 mV, 100 nA, rail counted after calibration | at least 25% | 20.6% | 17.7% | 16.6% | lift, blocks on the schematic, core extracted |
| t90 after a Vin step to 200 mV, 100 nA | at most 100 us | 50.8 us | 195.9 us | 57.1 us | lift, blocks on the schematic, core extracted |
| body-source forward bias / Vin, 200 and 250 mV | at most 1 | 0.95, 0.93 | 1.55, 1.48 | 0.91, 0.86 | lift, blocks on the schematic, core extracted |
| width code at 105 mV | 3 | 3 | 3 | 3 | cal, controller RTL in d_cosim, core extracted |
| width code at 142 mV | 2 | 2 | 2 | 2 | cal, controller RTL in d_cosim, core extracted |
| width code at 185 mV | 1 | 1 | 1 | 1 | cal, controller RTL in d_cosim, core extracted |
| width code at 235 mV | 0 | 0 | 0 | 0 | cal, controller RTL in d_cosim, core extracted |
| clocks from release to pgood | at most 8 | 7 | 7 | 7 | cal, controller RTL in d_cosim, core extracted |
| comparator offset, mean ± 3 sigma, 30 samples | within ±15 mV | -5.49, 4.76 mV |  |  | offset, schematic |
| rail draw after calibration, 200 mV, 100 nA | at most 10 nW | 2.15 nW |  |  | lift, blocks on the schematic, core extracted |
| model Vout against the transistors, 200 mV, 100 nA | at most 5% | 1.18% | 0.91% | 4.58% | model, against the extracted core |
| PCE at 100 mV, 10 nA (stretch) | at least 10% | 4.94% |  |  | steady, blocks on the schematic, core extracted |
| VCE at 100 mV, 10 nA (stretch) | at least 70% | 64.9% |  |  | steady, blocks on the schematic, core extracted |
| strength code at 200 mV, typical | 1 | 1 |  |  | lift, blocks on the schematic, core extracted |
| strength code at 200 mV, slow and cold | 0 |  | 0 |  | lift, blocks on the schematic, core extracted |
| strength code at 200 mV, fast and hot | 2 |  |  | 2 | lift, blocks on the schematic, core extracted |
| clocks from release to pgood, gate-level controller | at most 8 | 7 | 7 | 7 | lift, blocks on the schematic, core extracted |
| VCE at 200 mV, 10 nA, rail at 0 V | at least 60% | 89.7% | 0.34% | 84.9% | lift, blocks on the schematic, core extracted |
| forward bias / Vin, rail at 0 V | at most 1 | 1.08 | 0.98 | 0.91 | lift, blocks on the schematic, core extracted |
| width code at 142 mV over 10 mismatch samples | 2 | 2 |  |  | cal, controller RTL in d_cosim, core extracted |
| forward bias / Vin after a fall from 250 to 100 mV | at most 1 | 0.94 | 0.97 | 0.96 | pump_fall, drivers on the schematic, core extracted |
| top-plate parasitic of the worst flying node | plan: at most 250 fF | 123.6 fF | 128.7 fF | 141.5 fF | top_plate, core extracted |
| controller bench failures | 0 | 0 |  |  | ctrl, RTL in Icarus |
| unknown outputs after reset | 0 | 0 |  |  | ctrl, RTL in Icarus |
| controller setup slack, slow and fast, 5% derate | at least 0 ns | 497.7 ns |  |  | flow, routed controller |
| controller hold slack, slow and fast, 5% derate | at least 0 ns | 0.24 ns |  |  | flow, routed controller |
| controller routing and DRC violations | 0 | 0 |  |  | flow, routed controller |
| pump core alone, VCE at 200 mV, 10 nA | at least 60% | 89.4% | 86.6% | 88.1% | core, drawn core extracted, drivers on the schematic |
| pump core alone on ideal phases, PCE at 200 mV, 100 nA | at least 30% | 21.4% |  |  | core_ideal, drawn core extracted |
| t90 from empty at 200 mV, 100 nA, fast setting held on fast silicon at 0 C | at most 100 us |  |  | 75.8 us | core, drawn core extracted, drivers on the schematic |
| VCE from empty at 100 mV, 10 nA after 1 ms, typical silicon at 0 C | at least 25% | 5.98% |  |  | core, drawn core extracted, drivers on the schematic |
<!-- end of specification table -->

The table comes from `make signoff` (`signoff run` on signoff/lift.toml and signoff/lift_core.toml, 2 jobs on two cores) in the clean-clone `.ci/run` of commit 258967b, which ended in SIGNOFF OPEN for both (every failure listed in signoff/pending). Every lift, cal, steady, pump_fall, top_plate, core and core_ideal figure is the extracted pump core from the present layout with the other blocks on the schematic, the model row is the real-number model against the whole circuit on the extracted core, and the flow rows are the routed controller. The commit that carries this table changes no circuit, bench or configuration after it.

```
 harvester ─ vin ─┬──────────── phase_driver ×2 (supply vin) ─ phi1, phi2 ─┐
 Voc, 5 kΩ, 200 pF│   clk1, clk2 (Vin amplitude)                           v
                  ├──────────────────────────────────────────────────► pump_core ─► vout ─ 20 pF, load
                  │                      seg_en[1:0], core_fast, core_start ▲
                  ├─► sense_rc ─► comparator ◄── ladder ◄── vref (300 mV)   │
                  └─► strength_sense (replicas) ─► comparators              │
                                   │  ▲ strobe        ▲ ladder_en, tap_sel   │
                                   v  │               │                      │
                               lift_ctrl (sky130_fd_sc_hd on vdd) ───────────┘─► code[1:0], strength[1:0], pgood
                                   ▲ clk18, rst_n
```

## Results

Each stage of the pump core is a cross-coupled pair of 10 pF flying capacitors with a latch of its own: the latch takes its high level from the stage's plates and its low level from a rail below the stage's DC node, so every charging native is off at -Vin or less and every delivering PMOS has 3 Vin of drive, at every corner and with one sizing. The phase drivers are natives driven from -Vin to 2 Vin by clock-coupled nodes; they take no rail and no strength line. The controller reads Vin and the strength of the silicon at wake and sets the core's segment, start and well lines, which change only at pgood. Every NMOS of the pump core and the drivers sits in a p-well over a deep n-well. The pump core is drawn in Magic from the kit's generators by `layout/pump_core.tcl` and passes DRC and LVS; `signoff run signoff/lift_core.toml` ends in SIGNOFF OPEN, with two open rows: the core's PCE on ideal phases (21.4% against the project's 30%) and the start from empty at 100 mV on typical silicon at 0 C.

![pump_core layout](doc/pump_core_layout.png)

The whole circuit (blocks on the schematic, the controller as the routed netlist of kit cells, the pump core extracted) runs at every corner, in the run named under the table. It calibrates everywhere (codes 3, 2, 1, 0 at 105, 142, 185 and 235 mV in 7 clocks from a cold start in reset, strength 1, 0, 2 at tt, ss_cold and ff_hot at 200 mV; typical silicon reads 0 at 105 and 142 mV), meets both VCE rows at every corner (69.2% to 89.6%), settles in 51 and 57 us at tt and ff_hot, and keeps every junction within Vin after a fall from 250 to 100 mV. It misses PCE at every corner (20.6%, 17.7% and 16.6% against 25%, the last with the stage wells still rising at the end of the run: the drivers' charge at the phase edges, of which the present layout's wiring on the latch and flying nodes is the largest part; the schematic core gave about 40% on the core bench earlier in this step), the settling time at ss_cold (196 us), the body-bias row at ss_cold (1.55·Vin during the cold start) and at 0 C on typical silicon, where the sense reads slow, the dead-rail VCE at ss_cold (0.34% on the extracted core; the schematic core starts there, at 75.0%, in a lift run recorded among the design notes' attempts), and the dead-rail body bias at tt (1.08·Vin). On slow, cold silicon the drivers do not run at 100 mV, and on typical silicon at 0 C the pump stalls there from empty (VCE 6.0% at 10 nA after 1 ms). The real-number model (model/lift_model.sv) takes its parameters from block runs on the extracted core at each corner and lies within 1.2% of the whole circuit at tt and ss_cold and 4.6% at ff_hot, where the transistor reference's stage wells are still rising. The controller is placed and routed by the kit's stock OpenROAD flow, and every transistor bench simulates its routed netlist. doc/datasheet.md gives the operating conditions and the wake sequence, and doc/notes.md has the commands, the loss record, the budget per corner and the attempts on every missed row.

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
| code[1:0] | out | 0 to vdd | width code, for observation |
| strength[1:0] | out | 0 to vdd | strength code, for observation |
| pgood | out | 0 to vdd | high once both codes are loaded |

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
`make mismatch-records` runs the mismatch, cold-calibration and dead-rail records in the same way, in about two hours, and `make model-records` the model's records, and `make loss-records` and `make plate-records` the pump core's branch-charge record and its top-plate items. `make restart-records` restarts the core from empty with a strength setting held from a wake at another temperature. `make datasheet` writes the specification table of the datasheet and of this file, and the datasheet's plots, from a whole sign-off run in build/signoff (it installs matplotlib).
