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

The first cut pumps, settles and calibrates at the typical corner, and misses most rows at the slow and fast corners. Every figure below is from the schematic (estimated wire loads, bottom-plate parasitics and well junctions). None is from an extracted layout or from the model, since neither exists yet. The whole-circuit figures come from `signoff run signoff/lift.toml` (bench lift, cold start from a Voc step, 250 us), the others from the bench named.

| Figure (specification's limit) | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| VCE at 200 mV, 100 nA (function, at least 60%) | 82.4% | 0.004% | 55.3% | lift |
| VCE at 200 mV, 10 nA (at least 60%) | 91.7% | 0.03% | 56.8% | lift |
| PCE at 200 mV, 100 nA (at least 25%) | 20.0% | 0% | no figure (pgood late) | lift |
| t90 after the Vin step (at most 100 us) | 82.2 us | no rise | 13.1 us (to a low final value) | lift |
| body-source forward bias / Vin, 200 mV (at most 1) | 1.07 | 1.07 | 0.80 | lift |
| body-source forward bias / Vin, 250 mV (at most 1) | 1.04 | 1.21 | 0.79 | lift |
| 1.8 V rail draw after calibration (at most 10 nW, tt) | 0.95 nW | | | lift |
| calibration codes at 105, 142, 185, 235 mV (3, 2, 1, 0) | 3, 2, 1, 0 | 3, 2, 1, 0 | 3, 3, 2, 1 | cal |
| clocks from reset release to pgood (at most 8) | 6 | 6 | 6 | cal |
| comparator offset, mean ± 3 sigma, 30 samples (within ±15 mV) | −5.6 to +4.8 mV | | | offset |
| controller bench failures, unknown outputs after reset (0, 0) | 0, 0 | | | ctrl |
| PCE at 100 mV, 10 nA (stretch, at least 10%) | 3.8% | | | steady |
| VCE at 100 mV, 10 nA (stretch, at least 70%) | 65.0% | | | steady |
| forward bias / final Vin after a 250 to 100 mV fall (project row, at most 1) | 1.49 | 0.84 | 1.57 | pump_fall |

What is not met, and why, is in `signoff/pending`. In short, the corner spread of the LVT devices (F2 of the design review) is not handled yet. At ss_cold the drivers cannot swing the bottom plates, and at ff_hot their leakage pulls the harvester pin down by up to 50 mV. The model, the controller's OpenROAD flow and the pump core layout are not built yet. doc/notes.md holds the block notes, the device data and the records made outside CI.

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
| spice/ | one subcircuit a file: pump_core, phase_driver, comparator, ladder, sense_rc, and the levels lift_analog and lift |
| rtl/ | lift_ctrl, the calibration controller |
| synth/ | Yosys script and the writer of the controller's SPICE netlist of kit cells |
| benches/ | ngspice decks of the sign-off benches and of the block records |
| tools/ | the figures of the whole-circuit benches, read from ngspice's raw files |
| signoff/ | the sign-off configuration, the project's copy of the locked limits, and the pending list |
| doc/ | design notes (doc/notes.md) and the review table (doc/design_review.rst) |
| tests/ | unit tests of the figures, the controller testbench, planted faults |

## Use

The project needs ngspice, Yosys (with read_slang), Icarus Verilog, Python 3 with NumPy, the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges the benches against the locked limits. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make lift     # builds the controller netlist and runs the lift bench at typical
make check    # unit tests, controller testbench, and signoff run on every configuration in signoff/
```

`make records` runs the block records that are kept outside CI, and writes them to build/records/.
