# kudu-lift datasheet

kudu-lift is a fully integrated three-stage cross-coupled charge pump on SKY130 for a battery-free RF-harvesting tag. It lifts a 100 to 250 mV harvester output toward four times Vin into a 20 pF on-chip load, with no external capacitor. The switches use gate bias boosting and dynamic body biasing taken from the pump's own nodes, and every NMOS of the pump core and the phase drivers sits in a p-well over a deep n-well. At wake a small controller on the 1.8 V storage rail measures Vin against a resistor ladder and the strength of the silicon against replica devices, loads a width code and a strength code, raises pgood and stops its clock.

```
 harvester ─ vin ─┬──────────── phase_driver ×2 (supply vin) ─ phi1, phi2 ─┐
 Voc, 5 kΩ, 200 pF│   clk1, clk2 (Vin amplitude)     ▲ str_*                v
                  ├──────────────────────────────────│──────────────► pump_core ─► vout ─ 20 pF, load
                  │                                   │   seg_dis, str_* ▲
                  ├─► sense_rc ─► comparator ◄── ladder ◄── vref (300 mV) │
                  └─► strength_sense (replicas) ─► comparators            │
                                   │  ▲ strobe        ▲ ladder_en, tap_sel │
                                   v  │               │                    │
                               lift_ctrl (sky130_fd_sc_hd on vdd) ─────────┘─► code[1:0], pgood
                                   ▲ clk18, rst_n
```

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

## Operating conditions

| Condition | Range |
|---|---|
| Vin, harvester output | 100 to 250 mV |
| harvester | a source with at least 200 pF at its output; the benches use Voc behind 5 kΩ with 200 pF |
| clk1, clk2 | 1 MHz, two non-overlapping phases of 0 to Vin, 10 ns edges through 10 kΩ in the benches |
| clk18 | 1 MHz, 0 to vdd, needed from before reset release until pgood |
| vdd, storage rail | 1.62 to 1.98 V, or 0 V before the rail is charged |
| vref | 300 mV, needed during calibration only |
| load | up to 20 pF on chip plus the load current; the rows use 10 nA and 100 nA |
| temperature | 0 to 70 C |

## Wake sequence

The pump runs from the harvester alone. With the rail at 0 V the drivers run from vin in their always-on units, the controller's lines sit at 0 V, and the pump lifts vout with every switch at its widest setting. In reset with the rail up the lines hold strength 0 and width 3, the strongest setting, for a cold start. Once the tag's storage rail is charged, the tag starts clk18 and releases rst_n. The controller then takes two steps.

1. Strength. Two replica PMOS devices, one at Vsg = Vin and one at Vsg = 0, each charge a small capacitor for one clk18 period, and two comparators hold them against half the pin from a divider that is on only during calibration. The answer sets the strength code: 0 for slow silicon (the on replica below half the pin), 2 for fast silicon (the off replica above it), and 1 otherwise.
2. Width. The main comparator compares a matched RC copy of the pin with the ladder's 160 mV tap, then with the 125 mV or the 210 mV tap. The two answers give the width code, 3 below 125 mV (four switch units), 2 from 125 to 160 mV, 1 from 160 to 210 mV and 0 above 210 mV (one unit).

Both codes and pgood load together 6 to 7 clk18 periods after release. The specification allows 8. From release to pgood the drivers sit in the fast setting, which draws least from the pin, so that the pin is not dragged down while it is measured. After pgood the ladder, the divider and the comparators are off, the controller's clock is stopped, and the rail supplies only static lines and leakage.

| Strength code | Read on | Drivers | Delivering switches |
|---|---|---|---|
| 0 (also in reset) | slow silicon | native pull-down segments and a pull-up gate coupled below ground, native follower on | n-wells follow their nodes, gate boost on |
| 1 | typical silicon | typical pull-down segments, pull-down gate on the clock | n-wells follow their nodes, gate boost off |
| 2 | fast silicon | pull-down gate clamped below ground, n-well at three quarters of vdd | n-wells on vdd through a 1 MOhm ramp, gate boost on |

## Specification

Every row below is measured by `signoff run signoff/lift.toml` and `signoff run signoff/lift_core.toml` at the three corners: tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V, high resistance and capacitance) and ff_hot (70 C, 1.98 V, low resistance and capacitance). The blocks other than the pump core are on the schematic with junction areas and estimated wire loads, the pump core is its extracted layout, and the controller is the routed netlist of kit cells, except where the last column says otherwise. The table is written by `make datasheet` (tools/datasheet_table.py) from the run named under it. Rows that miss their limit are listed with their cause and best figure in signoff/pending, and the three recorded attempts on each are in the design notes.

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

The comparator offset at ss_cold and ff_hot is a record outside CI (−5.4 and +4.8 mV, −6.1 and +5.3 mV, 30 samples each, schematic). The model's own figures and its records at other loads and pins are in the design notes, section Real-number model.

## Curves

Each plot is written by `make datasheet` (tools/datasheet_plots.py).

![cold start](cold_start.png)

Cold start from a Vin step to 200 mV with a 100 nA load, at the three corners. The curves come from the lift runs of the clean-clone run of commit aa50ba8 (blocks on the schematic, pump core extracted), whose lift figures at 200 mV and 100 nA are those of the table. The controller is released at 40 us and loads its codes about 7 us later. At ss_cold the pump does not start at 200 mV, and at ff_hot vout climbs slowly in the fast setting.

![load curves](load_curves.png)

Vout and PCE against load at the four Vin, from the real-number model at tt (`make model-sweep-records`). Each point is one model bench run, with the blocks characterised at that Vin and load on the extracted core. The model's output stops at ground where the load exceeds what the pump can hold. These runs were made on the tree before the drivers' n-well change and the routed controller, where the model bench at tt agreed with the current tree within 0.01 mV.

![pump_core layout](pump_core_layout.png)

The pump core as drawn by layout/pump_core.tcl (0.181 mm²): the three stages with their flying capacitors in common-centroid order inside the output capacitor, the switches beside their stages in deep n-well, and the fast-well ramp resistor.

No noise figure is given. The pump is a clocked circuit, ngspice has no periodic noise analysis, and no .noise estimate was run.
