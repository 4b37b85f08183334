# kudu-lift datasheet

kudu-lift is a fully integrated three-stage cross-coupled charge pump on SKY130 for a battery-free RF-harvesting tag. It lifts a 100 to 250 mV harvester output toward four times Vin into a 20 pF on-chip load, with no external capacitor. The switches use gate bias boosting and dynamic body biasing taken from the pump's own nodes, and every NMOS of the pump core and the phase drivers sits in a p-well over a deep n-well. At wake a small controller on the 1.8 V storage rail measures Vin against a resistor ladder and the strength of the silicon against replica devices, loads a width code and a strength code, raises pgood and stops its clock.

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
| Vin, harvester output | 100 to 250 mV. At 100 mV the pump does not start on slow or on typical silicon at 0 C (Wake sequence). |
| harvester | a source with at least 200 pF at its output; the benches use Voc behind 5 kΩ with 200 pF |
| clk1, clk2 | 1 MHz, two phases of 0 to Vin, each 490 ns high, one falling while the other rises, 10 ns edges through 10 kΩ in the benches. The rows are not shown for phases with a time where both are low. |
| clk18 | 1 MHz, 0 to vdd, needed from before reset release until pgood. The lift bench gives 20 periods, from 4.25 us before release to about 9 periods after pgood, and its rail draw is taken with clk18 stopped; with clk18 running to the end the lift run at tt of commit 6754296 gave 2.14 nW |
| vdd, storage rail | 1.62 to 1.98 V, or 0 V before the rail is charged |
| vref | 300 mV, needed during calibration only |
| load | up to 20 pF on chip plus the load current; the rows use 10 nA and 100 nA |
| temperature | 0 to 70 C |

## Wake sequence

The pump runs from the harvester alone. The phase drivers take no rail and no strength line: their outputs are natives driven from -Vin to 2 Vin by nodes that the clocks couple above the pin and below ground, so they swing the plates in the same way in reset, during calibration, after pgood and with the rail at 0 V. With the rail at 0 V the controller's lines sit at 0 V and the pump runs on its always-on switch units and its latches. In reset with the rail up the core's lines hold every segment and the start switches on, for a cold start. Once the tag's storage rail is charged, the tag starts clk18 and releases rst_n. The controller then takes two steps.

1. Strength. Two replica PMOS devices, one at Vsg = Vin and one at Vsg = 0, each charge a small capacitor for one clk18 period, and two comparators hold them against half the pin from a divider that is on only during calibration. The answer sets the strength code: 0 for slow silicon, and for typical silicon at the low end of the Vin range (the on replica below half the pin), 2 for fast silicon (the off replica above it), and 1 otherwise.
2. Width. The main comparator compares a matched RC copy of the pin with the ladder's 160 mV tap, then with the 125 mV or the 210 mV tap. The two answers give the width code, 3 below 125 mV (four switch units), 2 from 125 to 160 mV, 1 from 160 to 210 mV and 0 above 210 mV (one unit).

Both codes and pgood load together 6 to 7 clk18 periods after release. The specification allows 8. The core's lines change only at pgood. After pgood the ladder, the divider and the comparators are off, the controller's clock is stopped, and the rail supplies only static lines and leakage.

| Strength code | Read on | Segments (seg_en) | Start switches (core_start) | Stage wells (core_fast) |
|---|---|---|---|---|
| in reset and calibration | | all | on | follows its flying nodes |
| 0 | slow silicon, and typical silicon at the low end of the Vin range | all, whatever the width code | on | follows its flying nodes |
| 1 | typical silicon | the width code | off | follows its flying nodes |
| 2 | fast silicon | the width code | off | lifted three diode drops under vdd, selectors cut |

On slow, cold silicon the drivers need more than 100 mV: at 100 mV their high-side gate switches stay under threshold and the phases do not swing (driver bench at ss_cold), so the pump does not start there. At 200 and 250 mV they swing at every corner.

On typical silicon at 0 C the phases swing at 100 mV, but from an empty pump the stage-1 latch stalls and vout stays under the pin (VCE 6.0% after 1 ms at 10 nA, core bench, extracted core). A pump preset near its settled levels holds VCE 69.1% there (`signoff sim signoff/lift.toml steady --corner tt --at temp=0` on commit dae3e7a, whole circuit with the core extracted), so it is the start that fails (row cold_start_100mv, listed in `signoff/pending`).

On other silicon the pump starts slowly at 100 mV. From an empty pump at 100 mV and 10 nA, with width code 3 and the setting that the sense reads at 105 mV, VCE after 1 ms is 55.6% on typical silicon at 27 C, 62.7% at 70 C, 66.1% on fast silicon at 0 C and 45.8% at 70 C (core bench, extracted core, `make start100-records`).

The codes are loaded only at wake. After the harvester falls below the level that they were loaded at, a narrower width code may not hold the output under load: with the code of a wake at 250 mV, vout runs down at 100 nA after a fall to 150 or 100 mV at tt and ff_hot.

A restart of the pump from empty after a dropout also keeps the setting read at wake, which depends on the temperature of the wake. From an empty pump at 200 mV and 100 nA with width code 1 (core bench, extracted core, `make restart-records`), fast silicon woken at 70 C and restarted at 0 C settles in 75.8 us, typical silicon woken at 27 C and restarted at 0 C settles in 104 us, and slow silicon woken at 70 C reads typical and does not start at 0 C.

## Specification

Every row below is measured by `signoff run signoff/lift.toml` and `signoff run signoff/lift_core.toml` at the three corners: tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V, high resistance and capacitance) and ff_hot (70 C, 1.98 V, low resistance and capacitance). The blocks other than the pump core are on the schematic with junction areas and estimated wire loads, the pump core is its extracted layout, and the controller is the routed netlist of kit cells, except where the last column says otherwise. The table is written by `make datasheet` (tools/datasheet_table.py) from the run named under it. Rows that miss their limit are listed with their cause and best figure in signoff/pending, and the attempts on each are in the design notes.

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

At ff_hot the stage wells, lifted through three diodes under the rail from pgood, are still rising at the end of the lift run, so the table's ff_hot PCE is taken before they settle; the core bench, which starts with the wells at their level, gives 18.3% (design notes, section Held settings).

The comparator offset at ss_cold and ff_hot is a record outside CI (−5.4 and +4.8 mV, −6.1 and +5.3 mV, 30 samples each, schematic). The model's own figures and its records at other loads and pins are in the design notes, section Real-number model.

## Curves

Each plot is written by `make datasheet` (tools/datasheet_plots.py).

![cold start](cold_start.png)

Cold start from a Vin step to 200 mV with a 100 nA load, at the three corners, from the lift runs of the run named under the table (blocks on the schematic, pump core extracted). The controller is released at 40 us and loads its codes about 7 us later. At ss_cold vout is still rising at the end of the run, and crosses 90% of its level there after 196 us, against the 100 us of the specification.

![load curves](load_curves.png)

Vout and PCE against load at the four Vin, from the real-number model at tt (`make model-sweep-records`, reference=0), run on commit 9a0da94. Each point is one model bench run, with the blocks characterised at that Vin and load on the extracted core. The model's output stops at ground where the load exceeds what the pump can hold. The model's figures are the model's, not the transistors': at 200 mV and 100 nA it lies within 1.2% of the whole circuit at tt and ss_cold and 4.6% at ff_hot (row model_vout, run named under the table), where the transistor reference's stage wells are still rising.

![pump_core layout](pump_core_layout.png)

The pump core as drawn by layout/pump_core.tcl (0.127 mm², written by `make doc/pump_core_layout.png` from the layout of commit b659647): the three stages with their flying capacitors in common-centroid order inside the output capacitor, and the switches and latches in one row in deep n-well, one deep n-well a stage. This script is the corner step's, kept for the latch-gated core; the redraw stage by stage is still to come.

No noise figure is given. The pump is a clocked circuit, ngspice has no periodic noise analysis, and no .noise estimate was run.
