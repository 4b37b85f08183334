# kudu-lift design notes

## Whole-circuit results

The whole circuit (pump_core, two phase_driver, ladder, sense_rc, comparator, strength_sense, and the controller as the routed netlist of kit cells) pumps and calibrates at every corner. The figures below come from the clean-clone `.ci/run` of commit 258967b (`signoff run signoff/lift.toml`), bench lift at 200 mV and 100 nA from a cold start, with the blocks on the schematic and the pump core extracted from the present layout. At ff_hot the stage wells are still rising at the end of the run (section Held settings).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCE | 85.7% | 69.2% | 85.5% |
| PCE | 20.6% | 17.7% | 16.6% |
| input power (pin, both clock sources, rail) | 321 nW | 298 nW | 396 nW |
| output power | 66.1 nW | 52.9 nW | 65.6 nW |
| t90 from the Voc step | 50.8 us | 195.9 us | 57.1 us |
| largest junction forward bias / Vin | 0.95 | 1.55 | 0.91 |
| rail draw after pgood | 2.2 nW | 1.0 nW | 11.9 nW |

The other rows are in section Plates and drivers, in the README table and in `signoff/pending`. The steady bench at 100 mV and 10 nA (stretch rows) gives VCE 64.9% and PCE 4.9% at tt.

The design failures below belong to the first cut.

### Design failures

- **The controller stalled at ff_hot.** In the lift bench at ff_hot, pgood never rose. A 60 us rerun with the controller's nets saved showed step1 never set, and the gated clock over- and undershooting (from -0.10 to 2.16 V on a 1.98 V rail). Trapezoidal integration rings on the 1 ns logic edges. The controller's own testbench ran with gear and passed. Every run now integrates with gear (the [spice] options of the configuration), and pgood rises at ff_hot, though 17 to 23 clocks late (listed in `signoff/pending`).
- **A run that never calibrated gave no figures.** The lift figures stopped at the missing pgood, so the VCE of that run was lost too. Now only PCE and the rail draw, which are defined after pgood, are left out.
- **Forward bias grew with wider native switches.** With 8 um natives the drain of pB1 rises 206 mV above its DBB n-well during the cold start (1.07·Vin at tt), where the 2 um natives gave 0.997. A 5 x 5 um n-well coupling cap in place of 7 x 7 um gave 1.09, so the coupling was kept. The row stays pending.

## Held settings

The controller reads the strength code once at wake and holds it with the width code until the next reset. A restart of the pump from empty after a harvester dropout can therefore meet the die at another temperature than the wake's. Only fast silicon reads the fast setting. Fast silicon at 0 C and slow silicon at 70 C read typical, and typical silicon at 0 C reads slow (section Crossings, and `signoff sim signoff/lift.toml strength_sense --corner tt --at temp=70 --at vin=0.105,0.2,0.25`, which reads typical at all three pins).

### Fast setting on cooled fast silicon

The project row settle_fast_held_cold (signoff/lift_core.toml) runs the core bench at ff_hot moved to 0 C, 200 mV and 100 nA, from an empty pump with width code 1 and the fast setting from the first cycle. The lift bench never runs this case, since the core's lines hold the reset state until pgood. With one diode-connected LVT NMOS from core_fast into each stage's well, the wells stood at 1.70 to 1.80 V, more than a volt above the delivering PMOS sources through the start, and vout took 143.8 us to reach 90% of its level (`signoff sim signoff/lift_core.toml core --corner ff_hot --at temp=0 --at vin=0.2 --at iload=1e-7 --at str=2 --at code=1 --at wake=0`, extracted core).

Each well is now lifted through three diode-connected LVT NMOS in series. The well draws only leakage, so the diodes sit below threshold, and the drop of the stack follows three thresholds, which rise as the die cools. The wells stand at 1.44 to 1.57 V at ff_hot and at 1.13 to 1.27 V at ff and 0 C, and the same run settles in 75.8 us (61.8 us at 1.62 V). A diode stack under threshold also charges the wells slowly: after pgood in the lift bench at ff_hot they rise from about 0.6 V to 1.10 to 1.14 V by 250 us and are still rising, so that run's PCE (16.2% at 200 mV and 100 nA, against 18.2% with one diode) is taken before the lift has settled. The core bench, which starts with the wells at their settled level, gives 18.3% against 19.0%.

The attempts below are core bench runs on the extracted core, at 200 mV and 100 nA from an empty pump, width code 1 and the fast setting held from the first cycle. The PCE column is the same bench at ff_hot. Each was drawn and extracted by the layout script, except the line-level rows, which moved core_fast in a scratch copy of the bench.

| Lift of the stage wells at fast | t90 at ff, 0 C | PCE at ff_hot | Kept |
|---|---|---|---|
| one LVT diode from core_fast (before) | 143.8 us | 19.0% | |
| one LVT diode on stage 3 alone, stages 1 and 2 on their selectors | 77.2 us | 13.8% | no |
| latch PMOS in n-wells on the selector node, outside the lifted well | 140.3 us | 17.4% | no |
| every segment on at fast (code 3 in the same bench) | 96.9 us | 15.9% | no |
| core_fast at 1.6, 1.3 and 1.0 V in place of the rail (bench lines) | 90.4, 71.2, 59.6 us | 17.9, 16.6, 14.9% | no |
| one regular-Vt diode (nfet_01v8) | 114.2 us | 18.8% | no |
| two LVT diodes | 97.8 us | 18.7% | no |
| one LVT and one regular-Vt diode | 84.4 us | 18.4% | no |
| two regular-Vt diodes | 74.5 us | 17.8% | no |
| three LVT diodes | 75.8 us | 18.3% | yes |

The lift of stages 1 and 2 is worth about 5 points of PCE at ff_hot and the lift of stage 3 about 1.4, so every stage keeps its lift. The three-diode stack keeps most of it and leaves 24% of margin on the settling time at 0 C.

### Held-setting records

`make restart-records` runs the core bench from an empty pump with width code 1 and a setting held from the first cycle, at 200 mV and 100 nA: each corner's own setting and the setting that a wake at the other end of the temperature range reads on the same silicon (mk/restart.mk, extracted core, after the change above).

| Silicon, temperature | Setting held | t90 | VCE | PCE | fwd_ratio |
|---|---|---|---|---|---|
| typical, 27 C | typical (own) | 71.8 us | 85.6% | 20.6% | 1.17 |
| typical, 27 C | slow (a wake at 0 C) | 46.7 us | 84.2% | 17.0% | 0.96 |
| typical, 70 C | slow (a wake at 0 C) | 35.2 us | 79.4% | 12.6% | 0.93 |
| typical, 0 C | typical (a wake at 27 or 70 C) | 104.3 us | 84.8% | 22.3% | 1.26 |
| slow, 0 C | slow (own) | 195.9 us | 68.8% | 17.8% | 1.55 |
| slow, 0 C | typical (a wake at 70 C) | none, vout stays under the pin | 0.09% | | 0.98 |
| slow, 70 C | slow (a wake at 0 C) | 60.5 us | 82.3% | 16.6% | 0.96 |
| fast, 70 C | fast (own) | 50.6 us | 86.6% | 18.3% | 1.13 |
| fast, 70 C | typical (a wake at 0 C) | 35.6 us | 79.7% | 12.3% | 0.92 |
| fast, 0 C | fast (a wake at 70 C) | 75.8 us | 87.7% | 22.7% | 1.43 |
| fast, 0 C, 1.62 V | fast (a wake at 70 C) | 61.8 us | 87.7% | 22.0% | 1.18 |

Every fwd_ratio over 1 is the middle node of a cut stage-3 delivering segment (hb3_s1), except at slow silicon and 0 C in its own setting, where it is a3 against its well as in the lift bench.

Two held settings miss: typical silicon that wakes warm and restarts at 0 C settles in 104 us, and slow silicon that wakes at 70 C does not start at 0 C. Both come from the typical setting, which turns the start switches off. Three attempts keep the start switches on in the typical setting, each in a copy of the tree with the controller's core_start on at slow and typical (`core_start = ~done | ~measured[1]`) and the bench lines to match; none was taken, and both cases are listed in `signoff/pending`.

| Attempt | Held restarts (core bench) | Other rows at tt | Kept |
|---|---|---|---|
| 1. Start switches on in the typical setting | typical silicon at 0 C settles in 81.3 us; slow silicon at 0 C starts (VCE 34.1% at 250 us and 73.9% after 1 ms); typical silicon at 27 C settles in 58.9 us with PCE 19.6% against 20.6%, fast silicon at 70 C in the typical setting in 30.2 us | fall_body_bias 1.17 against 0.94 (b3 over the stage-3 well during the fall: the latch lags the shrinking phases and its selectors pass the well to the lower plate); core_ideal_pce 20.1% against 21.4%; lift bench (200 mV, 100 nA) PCE 16.7% against 20.4%, t90 46.8 us | no |
| 2. As 1, with the stage-3 selectors and the fast cut switch at 2 um | not run | fall_body_bias 1.24, same node | no |
| 3. As 1, with the stage-3 selectors gated from the opposite plate in place of the latch | not run | fall_body_bias 1.09: the stage-3 well now follows (0.38), and the worst node moves to the cut stage-2 segment's middle node hb2_s1 under the p-well of n1 | no |

The runs are `signoff sim signoff/lift_core.toml core` at 200 mV, 100 nA, code 1, wake 0 with str and temp set, `signoff sim signoff/lift.toml pump_fall --corner tt`, `signoff sim signoff/lift.toml lift --corner tt --at vin=0.2 --at iload=1e-7` and `signoff sim signoff/lift_core.toml core_ideal --corner tt`, on the extracted core drawn by the layout script from each copy. The start switches in the typical setting mend both held restarts, but a fall of the harvester then forward-biases the stage-3 plate or, with the selectors changed, a cut segment's node; a mend needs the cut segments' middle nodes held, which is also what the restart's forward bias below asks. A restart with a held code below 3 cuts segments from the first cycle, which is what puts the cut segment's node under the p-well of n2 while vout lags (listed in `signoff/pending`).

### Start window after a restart

To size a mend, the start line of the core bench was held high for a fixed window after the Voc step and then dropped to the typical setting's level, in a scratch copy of the bench lines (a start_window parameter, not in the project). The runs start from an empty pump at 200 mV and 100 nA with width code 1 and the typical setting held (`signoff sim signoff/lift_core.toml core --at vin=0.2 --at iload=1e-7 --at code=1 --at wake=0 --at tstop=250e-6 --at temp=0 --at str=1` on the tree of 24465c4, extracted core).

| Silicon at 0 C | Start window | t90 | VCE at 250 us | PCE | fwd_ratio |
|---|---|---|---|---|---|
| typical | none | 104.3 us | 84.8% | 22.3% | 1.26 |
| typical | 10 us | 101.3 us | 84.8% | 22.3% | 1.21 |
| typical | 20 us | 98.3 us | 84.8% | 22.3% | 1.19 |
| typical | 40 us | 92.4 us | 84.8% | 22.3% | 1.08 |
| slow | none | no start | 0.09% | | 0.98 |
| slow | 40 us | the run stopped at 56.5 us (timestep too small), also with the decks of e1698f0 | | | |
| slow | 60 us | no start | 0.44% | | 1.84 |
| slow | 100 us | no start | 0.55% | | 1.81 |
| slow | 200 us | vout still rising at 250 us | 28.5% | | 1.69 |
| slow | the whole run | vout still rising at 250 us | 34.1% | 9.3% | 1.53 |

On typical silicon a window of 20 us meets the settling time and leaves PCE where it was, since the start switches are off once the pump runs. Slow silicon in the typical setting starts only while the start switches stay on, for more than 200 us there, so no fixed window serves both. A start path that follows the pump's own state was tried next, with the pump's nodes as the detector (below).

### Start switches that follow the pump

We added natives that conduct only while a stage lags the one below it and need no line. A charging switch of stage k takes its gate from the previous stage's opposite plate (the opposite phase at stage 1), and a delivering switch from the previous stage's plate of the same phase (the same phase at stage 1). While the DC nodes are bunched the gate stands about Vin above the source. Once the stages have separated it is about Vin below it in the off half-cycle and near zero in the on half-cycle, so the switch neither returns charge nor needs core_start. Each attempt was drawn and extracted by the layout script in a scratch copy of the tree of 36f8ad3 (2/0.9 um natives unless the row says otherwise, bodies on each stage's p-well) and run as `signoff sim signoff/lift_core.toml core --corner C -j 1 --at vin=0.2 --at iload=1e-7 --at code=1 --at wake=0 --at tstop=250e-6 --at temp=T --at str=1`. PCE is the same bench on typical silicon at 27 C, where the present core gives 20.6%.

| Attempt | Typical, 0 C: t90 | Slow, 0 C: VCE at 250 us | PCE, typical, 27 C | Kept |
|---|---|---|---|---|
| present core | 104.3 us | 0.09% | 20.6% | |
| 4. charging switches of stages 2 and 3 (4 devices) | 101.8 us | 0.10% | 20.3% | no |
| 5. as 4, and stage 1 gated from the opposite phase (6 devices) | 100.8 us | 10.7% | 19.9% | no |
| 6. as 5, and the delivering switches of every stage (12 devices) | 97.3 us | 17.9% | 19.6% | no |
| 6 at 1 um, 3 um, and with the stage-1 charging switches at 4 um | 100.4, 94.8, 95.8 us | not run | 19.7, 19.5, 19.6% | no |
| 7. all 12 gated from the phases alone | 106.4 us | 9.1% | 19.7% | no |
| 5 with the delivering switches of stage 3 alone, or of stages 2 and 3 | 130.7, 97.8 us | 0.09, 1.0% | 19.8, 19.8% | no |
| the delivering switches of every stage alone (6 devices) | 116.8 us | 4.3% | 20.0% | no |

Attempt 6 was also run in the other held settings and at the top level. The restarts in the fast setting settle faster (68.2 us at ff and 0 C against 75.8 us, 44.7 us at ff_hot against 50.6 us) and slow silicon in its own setting at 0 C in 190.4 us against 195.9 us. The largest forward bias of the typical and fast restarts falls to 0.91 to 0.97, from 1.13 to 1.43, and moves from the cut stage-3 segment's middle node to a driver clamp. On slow silicon in its own setting it falls to 1.29 from 1.55. PCE falls by about a point on typical and fast silicon (17.3% against 18.3% at ff_hot in the fast setting) and by 0.2 points on slow silicon. With the rail dead at ss_cold (`signoff sim signoff/lift.toml lift --corner ss_cold --at vin=0.2 --at iload=1e-8 --at rail=0`) the pump now starts, to 39.6% VCE against 0.34%, but the largest forward bias there rises to 1.07 against 0.98, over the specification's limit. The top_plate bench gives 153.5 fF for the worst flying node against 123.6 fF.

None was kept, for three reasons.

- The added devices cost more than they save. The layout script gives every net a track along the whole row, and each native lengthens the row by its width and its spacing, so twelve of them put 30 fF on the worst flying node. The loss does not follow the devices' width (19.7% at 1 um, 19.5% at 3 um) or their gates (19.7% with every gate on a phase line), so the longer tracks, not the devices, take the point of PCE.
- They help only while the DC nodes are bunched. On typical silicon at 0 C vout reaches 0.15 V about 20 us earlier (attempt 6), but from 60 us on the settling is set by the stage-1 charging natives, whose plate stays 30 to 70 mV under the pin through the first 100 us. Code 1 at 0 C carries too little charging current, and a switch that turns off as the stages separate cannot add any. The best t90, 94.8 us, leaves 5% of margin for a point of PCE.
- Slow silicon in the typical setting still does not start. n1 stays under the pin and the latches never swing, so every switch gated from the pump's own nodes has at most Vin of drive on a bunched stage. Only the slow setting, with the start switches on at Vin from the opposite plate and every segment on, starts it.

A held setting meets the settling time at 0 C only if the start drive and width follow the die's temperature at the restart, and a code read at wake cannot give that. The strength would have to be read again at the restart (clk18 is absent after calibration), or a rail-powered detector of the pump's state would have to raise core_start and the segment lines, within the rail draw limit. Neither is built.

### Design failures

- **A controller flop flipped by a long step.** With the three-diode lift drawn, the lift bench at ff_hot (200 mV, 100 nA) loaded codes 0 and 0 with pgood a clock early. In a copy of the run with the controller's nodes saved, a 19.5 ns step ended on a clk18 edge, and in the next step the slave node of the step0 flop fell from 1.98 to 0.2 V while its clock still stood low, so the search skipped a step. A source that drives nothing now puts breakpoints 6, 4, 2 and 0.5 ns before every clk18 edge of the calibration; the same copy then calibrates right and reaches 45 us in 115 s of CPU, as without it (114 s). A 10 ns maximum step also cured it, for a third more CPU time.
- **A setting read hot and held cold.** The fast setting's lift was sized at ff_hot, where the lift bench reads the setting at the corner it runs at, so no bench held a setting across temperature. The row settle_fast_held_cold and the held-setting records now do.

## Cold start at 100 mV on typical silicon

The project row cold_start_100mv (signoff/lift_core.toml) runs the core bench on typical silicon at 0 C from an empty pump at 100 mV and 10 nA for 1 ms, with width code 3 and the slow setting, which the whole circuit loads there. At 25% VCE vout stands at the pin. The pump ends the run at VCE 6.0% (vout 24 mV, `signoff sim signoff/lift_core.toml core --corner tt --at temp=0 --at vin=0.1 --at iload=1e-8 --at code=3 --at str=0 --at tstop=1e-3`, extracted core), and the row stands in `signoff/pending`.

### What holds the start

- **The core, not the drivers.** Bench core_ideal, with ideal phases at the pin, gives VCE 7.8% after 250 us at the same point. The real drivers swing the phases from 7 to 90 mV on a 98 mV pin, with edges of about 250 ns at 0 C.
- **A second, stalled state.** The steady bench, which presets vout, n1 and n2 near their settled levels, holds VCE 69.1% at tt, 0 C, 100 mV and 10 nA on the extracted core (`signoff sim signoff/lift.toml steady --corner tt --at temp=0`, rerun on commit dae3e7a with the same figure). From empty, the pump settles instead with the stage-1 latch swinging only between about -25 and 80 mV and lagging its phase by most of a half period, its low rails above ground (about 16 to 86 mV), the plates a1 and b1 falling only to about 75 mV, and every stage's switches at 1 to 1.5 Vin of drive, where the LVT PMOS at 0 C carry a few nA/um.
- **The layout's wiring.** With its wiring capacitors removed from the extracted netlist (ngspice on a copy of the run folder, the sign-off command's own settings), the same core starts and reaches vout 272 mV (VCE 69%) after 1.2 ms, against 26 mV with them. Removing every wiring capacitor but those of ga1 and gb1 still leaves the pump stalled, and so does keeping all of them with those of ga1 and gb1 cut to 30%. The stage-1 latch nodes carry 49 and 57 fF of wiring, those of stages 2 and 3 28 to 34 fF, and the low rails about 160 fF, so no single node is the cause: the present layout's load on the latches and plates as a whole sets the stall. The schematic core starts too (VCE 10.8% after 250 us and rising), but slowly.

### Attempts

Each attempt is a core bench run at tt, 0 C, 100 mV and 10 nA with width code 3 and the slow setting, on the extracted core drawn by the layout script, for 250 us unless it says otherwise.

| Attempt | Result | Why it fell short |
|---|---|---|
| 1. Low-rail clamps Xklow1 and Xklow2 at 1/0.9 um in place of 0.42/2 um | low1 from -25 to 43 mV (16 to 86 before); vout 46 mV after 1.5 ms | the latch stays slow; its charge, returned into the low rails every cycle, keeps their tops above ground |
| 2. Attempt 1 with a 2/0.9 um native diode clamp on each low rail, enabled by core_start | low1 tops at 34 mV; VCE 1.7% | a native diode at 30 mV of forward bias and 0 C passes too little |
| 3. Latch PMOS at twice the width, latch natives at twice the width, both (with attempt 1) | VCE 1.4%, 2.4%, 2.1% | in the kit's models a 4 um LVT PMOS passes about the current of a 2 um one at these biases |
| 4. Latch PMOS as 0.42 um devices in parallel (12 a side in stage 1, 6 in stages 2 and 3), latch natives doubled, attempt 1, 1.2 ms | vout 13 mV | the stronger latch draws more charge from a1 and b1, which fall to 68 mV |
| 5. Start switches at 6 um (attempt 1), 1.2 ms | VCE 1.6% | the charging side is not what holds the start |
| 6. A 2/0.9 um native diode from each plate to the upper DC node behind an LVT enable on core_start, 1.2 ms | vout 167 mV (VCE 42%); 172 mV with attempts 1 and 5; 174 mV with 8 um diodes | the diodes lift vout above the pin as a Dickson chain, but the latch-gated switches stay in the stalled state; the diodes add plate load at every corner and leak in reset at ff_hot; not taken |

The mend at the cause is the load of the layout on the latch and flying nodes, which the redraw of the core stage by stage is to remove; a circuit that only bypasses the stall was not taken.

### Starts at 100 mV elsewhere

`make start100-records` runs the same start on typical and fast silicon at both ends of the temperature range, each in the setting that the sense reads at 105 mV there (mk/start100.mk, extracted core, after the three-diode lift of section Held settings). Only typical silicon at 0 C stalls.

| Silicon, temperature | Setting | VCE after 1 ms |
|---|---|---|
| typical, 0 C | slow | 6.0% |
| typical, 27 C | slow | 55.6% |
| typical, 70 C | typical | 62.7% |
| fast, 0 C | slow | 66.1% |
| fast, 70 C | fast | 45.8% |

## Plates and drivers

This step replaced the pump core's switch network and the phase driver, after a branch-current split and a start study on the corner step's circuit located its losses in the plates' load, in the native charging segments at Vgs = 0 and in a slow driver that could not swing the plates at ss_cold. The core no longer takes the drivers' strength lines, and the drivers take none at all. Unless a line says otherwise, the figures of this section come from `signoff run signoff/lift.toml` and `signoff run signoff/lift_core.toml` on the tree of the commit "Delivering segment enables between the plate and the segment" (blocks on the schematic, pump core extracted from the present layout, controller as the routed netlist of kit cells), and the records from the make targets named beside them on the same tree.

### Pump core

Each stage k has its two 10 pF flying capacitors (a_k on phi1, b_k on phi2) and a latch of two nodes, ga_k (in phase with phi2) and gb_k (with phi1). The latch's high level is the stage's own plate, b_k or a_k, through an LVT PMOS gated by the other latch node. Its low level comes through a native gated the same way, from a rail that does not depend on the later stages or on the DC node below:

| Stage | Latch low rail | Latch swing | Charging native off | Delivering PMOS on |
|---|---|---|---|---|
| 1 | low1, low2: nodes coupled from the phases by 1 pF and clamped with their top at ground | -Vin to 2 Vin | Vgs = -2 Vin | Vsg = 3 Vin |
| 2 | phi1, phi2 | 0 to 3 Vin | Vgs = -2 Vin | Vsg = 3 Vin |
| 3 | a1, b1 (low at vin) | Vin to 4 Vin | Vgs = -2 Vin | Vsg = 3 Vin |

The charging switch of each plate is a native (nfet_05v0_nvt, L = 0.9 um) from the lower DC node, gated from the latch node of the opposite phase: Vgs = Vin when on and -Vin or less when off, at every corner. The delivering switch is an LVT PMOS to the upper DC node on the same latch node, with 3 Vin of drive when on and Vsg = 0 when off. Every switch is a unit and segments of one and two units, on the lines seg_en0 and seg_en1, which the controller drives from the width code. A charging segment is cut by an LVT enable at its DC terminal; a delivering segment by an LVT enable between its plate and the segment, one a plate, with its body on the plate's lower DC node (section Falling Vin and the drivers' gate nodes). The deep n-well of each stage is also the n-well of its PMOS and follows the higher flying node through two selectors gated from the latch. At fast, core_fast lifts every stage's well through three diode-connected NMOS in series and cuts its selectors off through a PMOS in series with them, because a PMOS at Vsg = 0 passes 22 nA/um at ff_hot (section Held settings).

Start switches, one native per plate gated from the opposite plate as in a plain cross-coupled pump, sit behind LVT enables on core_start. The controller holds that line up in reset and calibration and, on slow silicon, after pgood. They let the latches start: a latch pulls its nodes apart only once its plates have been charged to the DC node below, and on slow silicon at Vin of drive its PMOS cannot do that from a cold start.

| Removed from the corner step's core | Why it could go |
|---|---|
| the calibration-time fast setting of the core, the fast-well ramp and the delivering-well switches Xwx*_d/e/f | the core's lines change only at pgood, and the stage-3 well switch is a PMOS in series with the selectors on core_fast, whose diffusions never stand above the well |
| the per-strength native segments, their LVT enables and the dead-rail PMOS enables | the latch-gated natives are off at -Vin or less at every corner, so one sizing serves all three |
| the LVT GBB charging units and segments (64 um a position) with their PMOS steering | the natives carry the charging current at Vin of drive |
| the 48 um GBB delivering PMOS and their enables, the unit DBB PMOS | the latch gives every delivering PMOS 3 Vin of drive |
| the start path of long natives from vin to n1, n2 and vout, and its p-well selectors | the start switches and the latches start the pump from bunched DC nodes |
| the stage-3 boost nodes g4a, g4b with their 0.8 pF caps, clamps and start diodes | stage 3's latch takes its low rail from the stage-1 plates |
| the DBB coupling caps and reset switches of the stage-2 and stage-3 p-wells | each stage's natives sit in a p-well on its lower DC node |

The core holds 94 MOSFETs and 66 MIMs against 198 and 74, and its layout is 0.123 mm² against 0.176 mm² (pump_core.area_um2 of the lift_core run). The layout script draws it with two changes: the latch nodes and then the flying nodes take the tracks nearest the device row, grouped by phase, and a p-well net may have an island in several deep n-wells (the phase lines under each stage's latch), drawn in the deep n-well of the stage that the device name gives. DRC, LVS and the layout fault pass in the lift_core run.

### Top-plate and latch loads

`make plate-records` runs the record bench plate_items on the schematic core. It takes each device's junction and overlap capacitance at a drain or source on a node, and its whole gate capacitance at a gate on it, from the operating point of the top_plate bench (code 1, plates low).

| Node (fF) | a1, b1 | a2, b2 | a3, b3 | ga1, gb1 | ga2, gb2 | ga3, gb3 |
|---|---|---|---|---|---|---|
| tt | 13.7 | 11.0 | 11.2 | 19.0 | 13.6 | 15.6 |
| ss_cold | 13.8 | 11.2 | 11.6 | 18.3 | 13.0 | 15.3 |
| ff_hot | 12.1 | 10.1 | 10.2 | 16.3 | 12.4 | 14.0 |

The devices on a flying node come to 10 to 14 fF against the 170 fF wanted; the largest items on a1 are the start switch of the opposite plate (2.4 fF at tt, its gate) and the two-unit delivering enable (1.7 fF). With the delivering enables at the plate side, a cut delivering segment leaves only its enable's drain on the plate. On the extracted core the top_plate bench gives 121 to 137 fF a flying node (row top_plate_ct, met against the plan's 250 fF), and the latch nodes carry 28 to 44 fF of wiring beside their 12 to 19 fF of devices, because the present layout gives every net a track along the whole row. The latch nodes swing 2 to 3 Vin, so each fF there costs 4 to 9 times what it costs on a flying node. The bottom side of each phase carried 334 fF to ground and 75 fF to the other phase on the extracted core before the delivering enables moved to the plate side (not rerun since), within the 0.4 pF wanted.

### Phase driver

Both output devices are natives whose gates swing from -Vin (off) to 2 Vin (on): an 8/0.9 um follower from vin to phi and a 2/0.9 um pull-down. The gate levels come from nodes that the clocks couple to Vin above the pin (refilled from vin) and to Vin below ground (clamped at ground), and each output's high-side gate switch is gated from the other output's gate, so that an output turns on only after the other has turned off. A native at these levels passes 6.8 to 8.7 uA/um on and under 1 nA/um off at every corner, so the driver takes no strength line and no rail, and the same drive serves the dead rail. It holds 16 MOSFETs and 4 MIMs against about 40 and 6.

| Figure, lift bench, 200 mV, 100 nA | tt | ss_cold | ff_hot |
|---|---|---|---|
| phi1 top / pin (phi1_top_pct) | 98.0% | 96.3% | 99.0% |
| phi1 rise, 10 to 90% (phi1_rise_ns) | 25 ns | 36 ns | 23 ns |
| pin's lowest level in reset (vpin_reset_min_mv) | 182 mV | 191 mV | 172 mV |

At ss_cold the phase tops out 3.7% under the pin, short of the 3% wanted (listed in `signoff/pending`); its rise is within the 100 ns wanted at every corner. The drivers' own loss and clock charge at tt are within the Budgets table (driver bench, below).

### Falling Vin and the drivers' gate nodes

The first whole run of this step missed fall_body_bias at every corner (1.66 at tt, 2.11 at ss_cold, 1.25 at ff_hot, `signoff run signoff/lift.toml`). pump_fall, split by device with a scratch script over its raw file, named three causes:

- Each driver's output gate lagged its negative node at the clock edge that lifts that node: the node is kicked up by Vin through its coupling cap in a few ns, while the gate, released by its low switch, waits for the other output gate to fall. The gate's diffusion stood 159 mV (tt) and 210 mV (ss_cold) under its p-well at 250 mV, every cycle. A native follower from each output gate to its negative node, gated from the other output gate (Xup_follow, Xdown_follow), now carries the gate up with the node through its channel until the other gate falls.
- With the followers in, the high-side gate switches (0.42 um PMOS) let the output gate lag the falling boosted node by 115 mV at ss_cold; at 1 um they keep it within 96 mV.
- On slow, cold silicon the drivers stop switching at 100 mV (the high-side PMOS have 3 Vin of drive, about 0.3 V, under their threshold; the driver bench at ss_cold and 100 mV from a cold start gives a phase of 42 to 44 mV), and the fall leaves each negative node 107 mV above ground, where only its diode-connected start clamp (0.42/4 um) holds it. At 0.42/2 um the clamp holds it within 97 mV; at 0.84/2 um it held it lower but cost 2.5 nW a driver at ff_hot.
- The delivering segments' enables sat between the segment and the upper DC node, with their bodies on that node. A cut segment's middle node followed its plate's high level, which after the fall lies below the upper node: 130 mV under vout at tt and 120 mV under n1 at ff_hot. The enables now sit between the plate and the segment, one a plate, with their bodies on the plate's lower DC node, as its charging native. A cut segment then leaves the plate (only the enable's drain stays on it), and its middle node follows the upper DC node, which stands above the lower one in steady state and after the fall.

The enables' bodies were first moved to the lower DC node with the enables left at the upper node; that forward-biased vout against n2 at every cold start (body_bias 1.15 at tt), because vout lags n2 there. With the enables at the plate side, a dead-rail start, where every segment is cut from the first cycle, leaves the same lag on the cut segments' middle nodes (dead_rail_body_bias 1.08 at tt, at stage 3). No placement of a single NMOS enable serves both the fall, where the plates lie below vout, and the dead-rail start, where vout lies below n2; a PMOS enable on an inverted line would, but it has only vout of drive, which at 100 mV is under its threshold. The row stays pending (attempts below).

Driver bench, one driver, after these changes against before (`signoff sim signoff/lift.toml driver --corner C -j 1 --at str=S`, schematic):

| Corner, setting | phi top / pin | rise, fall (ns) | clock sources (nW) | own loss (nW) |
|---|---|---|---|---|
| tt, 1 | 100.0% (100.0%) | 18.7, 36.9 (19.0, 37.0) | 5.45 (5.45) | 1.92 (2.13) |
| ss_cold, 0 | 100.0% (100.0%) | 32.2, 43.6 (34.5, 44.9) | 6.16 (6.15) | 1.66 (1.89) |
| ff_hot, 2 | 100.0% (100.0%) | 14.0, 33.7 (13.9, 33.3) | 10.0 (8.07) | 10.8 (7.98) |

Figures before the change in brackets. At ff_hot the followers and the wider high-side switches cost about 2 nW of clock and 3 nW of own loss a driver.

### Controller lines

The core takes its own lines, which move only at pgood: seg_en1 and seg_en0 (the width code, every segment in reset and calibration and on slow silicon), core_fast (the stage wells at fast, from pgood) and core_start (the start switches in reset and calibration, and on slow silicon). Slow silicon keeps every segment because its switches are weakest there and leak least. The drivers ignore the strength lines, so the quiet setting between release and pgood no longer moves anything, and the reset state is the same at every corner. The controller bench checks every line in reset, in calibration and after pgood (`make ctrl-test`, row ctrl_bench).

### Ideal-phase core bench

Bench core_ideal drives the core from complementary sources from 0 to the pin with 30 ns edges, at 200 mV and 100 nA, with the lines in their reset state until 47 us. Each source counts the charge it pushes into the core at the pin's voltage and nothing for the charge it takes back, as a driver from the pin would. The project row core_ideal_pce in signoff/lift_core.toml holds it to 30% at tt. It gives 21.5% PCE at 91.7% VCE on the extracted core (18.1% on the corner step's core) and 40.5% on the schematic core (`signoff sim signoff/lift_core.toml core_ideal --corner tt -j 1 --schematic`, run before the last change of the delivering enables).

### Loss record

`make loss-records` runs the record bench loss at each corner, on the core bench (both drivers) and on core_ideal (extracted core, 200 mV, 100 nA), and writes build/records/loss_CORNER.txt and loss_ideal_CORNER.txt. It copies the netlist with a zero-volt source at the flying-node terminal of every pump switch, at the rail terminal of every latch device and at the phase terminal of every driver device, and splits each source's charge a cycle into the first 100 ns after each phase edge and the flat part of each half, in and out. At tt with both drivers (fC a cycle, both sides of a stage, forward / back):

| Class | Stage 1 | Stage 2 | Stage 3 |
|---|---|---|---|
| charging natives, flat phases | 193 / 0.2 | 192 / 0.2 | 156 / 0.3 |
| charging natives, edges | 15 / 36 | 14 / 52 | 12 / 41 |
| delivering PMOS, flat phases | 97 / 1 | 77 / 0.4 | 90 / 0.8 |
| delivering PMOS, edges | 17 / 34 | 15 / 28 | 4 / 41 |
| latch pull-ups, charge drawn from the plates | 53 | 34 | 35 |
| well selectors, in / out of the plates | 17 / 16 | 21 / 21 | 25 / 25 |

(The delivering rows count the current at the plate terminal, forward into the upper DC node.)

| Summary | tt | ss_cold | ff_hot |
|---|---|---|---|
| charging natives, forward / back (fC a cycle) | 581 / 130 | 339 / 72 | 702 / 211 |
| charging back share | 22.3% | 21.3% | 30.1% |
| drivers into the phase lines, edge windows / flat phases (fC a cycle) | 811 / 626 | 565 / 665 | 920 / 603 |
| pin power (nW) | 311 | 283 | 338 |

All of the charging side's back charge flows in the 100 ns after the phase edges: the latch turns a switch off only after its own plate has moved, so for tens of ns a charging native sees its flying node rise with its gate still high. The flat phases return almost nothing. The back share stays over the 10% wanted (listed in `signoff/pending`). Non-overlapping ideal phases made the edge loss worse, not better (core_ideal at tt on the tree before the last change of the delivering enables: 25.7% at coincident edges, 23.8, 22.0 and 18.8% with gaps of 15, 30 and 60 ns, 24.4, 22.7 and 20.2% with overlaps of 15, 30 and 60 ns).

### Budget per corner

From the loss record at 200 mV and 100 nA (pin power, extracted core, schematic drivers), with the phase charges taken at the pin's voltage, and from the driver bench for the drivers' own terms:

| Input power (nW) | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|
| pin, in all | 311 | 283 | 338 | |
| through the drivers in the edge windows (plate load, edge backflow, the latches' and wells' charge) | 156 | 109 | 176 | 95 (plates 85, backflow 10) |
| through the drivers in the flat phases (pumped charge) | 120 | 128 | 115 | 76 with the next row |
| the rest of the pin: the pump's own vin (stage-1 charging) and the drivers' own loss | 35 | 46 | 47 | |
| drivers' own loss (driver bench, both) | 3.8 | 3.3 | 21.6 | 20 |
| clock sources (driver bench, both) | 10.9 | 12.3 | 20.0 | 12 |

The edge term is the one over its budget. By C·ΔV²·f the latch nodes' wiring on the present layout (28 to 44 fF a node at 3 Vin of swing) comes to about 75 nW at tt, and their devices to about 35 nW, an estimate that the loss record bears out in the latch pull-ups' charge. The flat-phase term is about twice the pumped charge's share (300 fC a cycle for 100 nA through three stages), because the charge that flows back at the edges (130 fC through the charging natives and 106 fC through the delivering PMOS a cycle at tt) is pumped again in the flat phases, so the edge backflow costs twice. The drivers' own terms are within the Budgets table at tt; at ff_hot the followers, the wider high-side switches and the start clamps of section Falling Vin and the drivers' gate nodes bring them to about 21 and 20 nW.

### Results

| Figure, 200 mV | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|
| VCE, 100 nA, cold start | 85.6% | 70.3% | 86.9% | lift, core extracted |
| PCE, 100 nA | 20.4% | 18.1% | 18.2% | lift, core extracted |
| t90, 100 nA | 50.8 us | 194.5 us | 58.1 us | lift, core extracted |
| VCE, 10 nA | 89.4% | 86.9% | 90.0% | lift, core extracted |
| body-source forward bias / Vin, 200 and 250 mV | 0.96, 0.93 | 1.53, 1.45 | 0.91, 0.85 | lift, core extracted |
| VCE, 10 nA, rail at 0 V | 90.1% | 0.31% | 84.4% | lift, core extracted |
| forward bias / Vin, rail at 0 V | 1.08 | 0.98 | 0.91 | lift, core extracted |
| forward bias / final Vin after a fall from 250 to 100 mV | 0.94 | 0.97 | 0.95 | pump_fall, core extracted |
| width codes at 105, 142, 185, 235 mV | 3, 2, 1, 0 | 3, 2, 1, 0 | 3, 2, 1, 0 | cal from a cold start in reset, core extracted |
| core alone, VCE at 10 nA | 89.5% | 86.9% | 90.1% | core, core extracted |
| core alone on ideal phases, PCE at 100 nA | 21.5% | | | core_ideal, core extracted |
| model Vout against the transistors | 0.98 to 2.15% over the three corners | | | model |

The worst junction of the lift runs is named by fwd_at: at tt and ff_hot a driver's negative-node clamp (0.96 and 0.91), at ss_cold the stage-3 flying node a3 against its well during the cold start (x43 of the extracted core), and with the rail dead at tt the middle node of a cut stage-3 delivering segment (x96). With the pump core on the schematic the core bench gave VCE 91.8%, 89.4% and 92.7% and PCE 40.7%, 42.5% and 37.5% at tt, ss_cold and ff_hot (`signoff sim signoff/lift_core.toml core --corner C -j 1 --schematic --at iload=1e-7`, run on the tree before the drivers' and the enables' changes of this section and not rerun since), so the redraw has that much to recover.

### Planted model fault

The model fault of the corner step (a stage-2 native segment drawn four times wider) no longer fails model_vout on this core: at twice the width it gave 1.2% at tt, and the new core's row height does not take four times. A quarter-width stage-1 delivering PMOS gave 1.3%: the model characterises every stage of the extracted core, so a slip that the stage runs see moves the model and the transistors alike. The fault is now tests/faults/stage1_charging_long.patch: the stage-1 charging natives drawn at four times their length (3.6 um). In the model's stage-2 run stage 1 then carries 38.5 nA against the forced 99 nA, under the half that the model counts, so the model leaves stage 1's 878 kOhm out of its mean switch resistance and gives 656 mV where the transistors give 617 mV (6.28%, `signoff sim signoff/lift.toml model --corner tt` in a patched copy). The slip exposes the model's assumption of like stages.

### Attempts on the missed rows

Each attempt is one run of the named bench at 200 mV on the tree of its time, with the pump core extracted unless it says schematic. The attempts on pce, core_ideal_pce, settle and the ss_cold start ran during this step on the latch-gated core before its last changes, and their figures belong to the tree of their run (later changes, the stage-1 low rail among them, brought core_ideal to 21.5%); the attempts on fall_body_bias, dead_rail_body_bias, body_bias and the phase top ran during the last changes of this step, on the tree each row names.

| Row | Attempt | Figure | Why it fell short |
|---|---|---|---|
| core_ideal_pce, pce | 1. Latch and flying tracks next to the device row, grouped by phase (layout script) | core_ideal at tt 22.5% to 27.4% on the tree of that run (kept) | The wiring of every net still runs the whole row; the latch nodes keep 28 to 44 fF |
| core_ideal_pce, pce | 2. Phase p-wells per stage, under each stage's latch, in place of one phase p-well across the core | core_ideal 25.7% at tt on the tree of that run (kept) | The tracks are the larger term |
| core_ideal_pce, pce | 3. Charging natives halved in width | core_ideal +0.7 points at tt | The charging back charge is an edge effect of the latch's delay, not of the width; not kept |
| core_ideal_pce, pce | 4. Latch low rails for stages 2 and 3 from boosted B-rails (two variants, schematic) | core_ideal +2.6 points at tt | No start at ss_cold from a cold pump; not kept |
| core_ideal_pce, pce | 5. Natives in place of the delivering PMOS | no start (deadlock) | Not kept |
| core_ideal_pce, pce | 6. Stage 3 bypassed at the start | lower PCE | Not kept |
| settle, function at ss_cold | 1. Wider stage-3 latch pull-ups | no gain at ss_cold | The latch is not what holds the start |
| settle, function at ss_cold | 2. Stage-1 delivering PMOS at twice the width | code-3 VCE at ss_cold 19.8% to 30.7%, tt -1.1 points of PCE | Kept at the narrower width of attempt 3 once the low rail came in |
| settle, function at ss_cold | 3. Stage-1 latch on a low rail coupled below ground (low1, low2) | VCE at ss_cold 6.5% to 37% (kept) | The pump starts, but settles slowly |
| settle, function at ss_cold | 4. Slow silicon keeps every segment after pgood | VCE at ss_cold 70% (kept), t90 195 us | vout climbs at about 3 mV/us while stage 3's PMOS and its well rise from the bunched start |
| body_bias at ss_cold | 1. Stage-3 well selectors at 4 um | 1.56 to 1.40 | mxp3 still lags a3 by up to 0.3 V at 44 us, since the selectors have about Vin of drive until the stages separate; not kept |
| body_bias at ss_cold | 2. A native diode (0.42/2 um, gate on its drain) from each stage-3 plate into the stage-3 well, in the p-well of n2 (lift, final tree, schematic change in a copy, core extracted) | 1.53 to 1.21; VCE 70.3%, PCE 18.1% | Still over 1, with the worst junction at stage 1's plate; a native from the well to the plate sits at Vgs = 0 while the plate is low, so it would pass well charge back at ff_hot (not run); not kept |
| body_bias at ss_cold | 3. Stage-3 well selectors at 2 um and their series switch on core_fast at 4 um (same run) | 1.53 to 1.40 | The selectors' gate drive, not their width, holds the well back during the start; not kept |
| fall_body_bias | 1. Output-gate followers in each driver (pump_fall, scratch copies of the run folders) | tt 1.66 to 0.98 and ff_hot 1.25 to 0.96 (with the enable bodies of attempt 2 of dead_rail_body_bias), ss_cold 2.11 to 1.15 | At ss_cold the drivers stall at 100 mV and a negative node stands 107 mV above ground; the high-side switches let the gate lag the boosted node by 115 mV at 250 mV |
| fall_body_bias | 2. Attempt 1 with 1 um high-side switches and 0.84/2 um start clamps | ss_cold 0.955, tt 0.958, ff_hot 0.963 (met) | Met, but the start clamps cost 4.2 nW of clock and 5.5 nW of own loss a driver at ff_hot against 8.1 and 8.0 |
| fall_body_bias | 3. Attempt 2 with 0.42/2 um start clamps (kept, with the enables at the plate side) | 0.94, 0.97 and 0.95 at tt, ss_cold and ff_hot | Met; 1.9 nW of clock and 2.8 nW of own loss more a driver at ff_hot |
| dead_rail_body_bias | 1. Delivering enables at the upper DC node with their bodies on it (the tree before this change) | 0.92 at tt (met) | fall_body_bias 1.66 at tt and 1.25 at ff_hot: a cut segment's middle node follows its plate's high level, which after the fall lies under the upper node |
| dead_rail_body_bias | 2. The same enables with their bodies on the lower DC node | 1.26 at tt; body_bias 1.15 at tt | vout lags n2 at every cold start, so vout's diffusion stands under n2's p-well |
| dead_rail_body_bias | 3. Enables between the plate and the segment, bodies on the lower DC node (kept) | 1.08 at tt, 0.98 at ss_cold, 0.91 at ff_hot; fall_body_bias met | With the rail dead a cut segment's middle node follows vout, which lags n2 by up to 0.21 V during the start |
| phase top at ss_cold | 1. Driver follower at 12 um in place of 8 um (lift and pump_fall at each corner, driver bench) | phi1 top at ss_cold 96.3% to 97.4% (met), VCE 75.8%, PCE 19.1%, t90 186 us; tt PCE 20.4%, ff_hot 18.0% | fall_body_bias 1.04 at ss_cold (the larger gate load brings back the high-side lag and the stalled negative node), clock charge 12.0 nW for both drivers at tt against the 12 nW budget, own loss 13.7 nW a driver at ff_hot; not kept |
| phase top at ss_cold | 2. Follower at 10 um with 1.5 um high-side switches (pump_fall at ss_cold) | fall_body_bias 1.007 at ss_cold | Not kept; the lift run was not made |
| phase top at ss_cold | 3. Follower at 12 um, 1.5 um high-side switches and 0.84/2 um start clamps (pump_fall and lift at ss_cold) | phi1 top 97.7% (met), VCE 75.4%, PCE 19.0%, t90 187 us; fall_body_bias 0.98 at ss_cold | Meets at ss_cold, but neither tt nor ff_hot was run, and each part of it cost clock charge and own loss at ff_hot in attempts 1 and 2 of fall_body_bias and attempt 1 here; not taken in this step |
| dead_rail_vce at ss_cold | 1. Always-on charging units at 2 um in place of 1 um (lift, rail at 0 V, 10 nA, core extracted) | 0.20% | The charging side is not what holds the dead-rail start |
| dead_rail_vce at ss_cold | 2. Start switches without their enables, so that they conduct with the rail dead (lift, rail at 0 V, 10 nA, schematic core, since the layout script would not draw the then unused core_start port) | 93.1% against 75.0% for the present core on the schematic (0.31% extracted); forward bias 1.35 against 1.29 | On the schematic the present core starts with the rail dead at ss_cold, so what stops it on the extracted core is the present layout's load on the latch and flying nodes; start switches without enables would also conduct at Vgs = 0 after pgood at tt and ff_hot (not run); not kept |

### Design failures

- **Start switches joined a to b.** The first cut of the start switches took one LVT enable for both natives of a stage, so the two natives joined a_k to b_k through their shared node whenever both conducted. Each plate now has its own enable (Xeta_k, Xetb_k).
- **KLU and .ic.** The decks that preset nodes with .ic did not run with `.option klu`, so only the lift deck takes KLU (with reltol 3e-3), which cut its run time; the other decks keep the default solver.
- **The cal bench never saw a cold wake.** It started from a preset settled pump at code 3. It now starts from the reset state with a cold pump at every corner, and the 142 mV case stays met.
- **Gate nodes lagging their wells, and cut segments below their enables, after a falling Vin.** See section Falling Vin and the drivers' gate nodes: found by the first whole run of this step (fall_body_bias 1.66, 2.11 and 1.25), mended by the followers, the wider high-side switches, the shorter start clamps and the enables at the plate side (0.94, 0.97 and 0.95).
- **Enable bodies on the lower node at the upper terminal.** Moving the delivering enables' bodies to the lower DC node without moving the enables put vout's diffusion under n2's p-well at every cold start (body_bias 1.15 at tt, x21). Mended by moving the enables to the plate side.
- **Planted faults on the old files.** The code-reset patch no longer applied to the controller once its lines changed, and the widened native segment of the model fault no longer fitted the new core's row height, so its build failed DRC, which counts as no catch. The code-reset patch was made again on the present controller, and the model fault replaced (section Planted model fault).
- **CI over its CPU time.** The clean-clone `.ci/run` of d934213 passed but took 9018 s of user time, over the 150 minutes wanted: the new model fault reruns the model bench at three corners (about 20 CPU-minutes), and the lift runs grew with the extra devices. The offset bench now stops once the comparator has flipped (the same offsets in four samples compared), and the clean-clone run of 77967e5 took 8853 s (147.6 min). Two rows later (settle_fast_held_cold and cold_start_100mv, a 1 ms run) and the three-diode well lift took the clean-clone run of 6754296 to 17162 s of user time on this 8-core machine, with other simulations running beside it. Most of the time went to the twelve lift runs, which ran clk18 and its 1 ns edges for the whole run at trtol=1. The lift, steady and model reference decks now give clk18 during calibration only, as the specification's bench does (20 periods); the lift deck puts breakpoints around every clk18 edge of the calibration and runs at trtol=3 (VCE +0.20 and PCE +0.31 points at tt against trtol=1 with clk18 stopped in both, same codes and clocks at every corner); and the 250 mV runs, which serve only the forward-bias row, stop at 110 us. The sum of the runs' wall times fell from 20318 to 14243 s, and the clean-clone run of b659647 took 12118 s of user time (202 min) and 2333 s of wall time on this machine with no other simulation beside it. That is still over the 150 minutes as this machine counts it, so it was listed in `signoff/pending` (ci_cpu_time) until the cut below; no clean run of 6754296 alone was made here to compare with.
- **CI over its CPU time, second cut.** The decks of the lift, steady, calibration, model reference and both core benches now let the simulator bypass a device whose terminals stand still, as the controller's do once its clock is gated. The lift and steady decks take steps of up to 50 ns rather than 20 ns, the model's reference takes the lift deck's clk18 breakpoints and trtol=3, and the core decks solve with KLU. Single runs of the same tree with one ngspice thread, before and after, took 672 and 411 s of CPU for the lift bench at tt (200 mV, 100 nA), 496 and 331 s for the model bench at ff_hot, 559 and 409 s for three core runs at tt, 486 and 360 s for the steady bench, 107 and 56 s for the ideal-phase core, and 545 and 475 s for eleven calibration runs. No figure moved by more than 0.31 points (VCE of the lift bench at ss_cold, 69.49 to 69.19%), and each deck gives its own. The clean-clone `.ci/run` of 24465c4, started under taskset on two of this machine's cores, so that make and signoff ran two jobs a configuration as on a two-core machine, passed with 7624 s of user time (127 min) in 4285 s (71 min), and that of 258967b, which moved the clk18 breakpoints into one include and added the model reference's check, with 7472 s (125 min) in 4189 s and the same figures. The earlier figures were taken with sixteen jobs on eight cores and are not strictly comparable with it.
- **Drivers stall at 100 mV on ss_cold.** Not mended. The driver's high-side PMOS have 3 Vin of drive, which at 100 mV lies under their threshold on slow, cold silicon, so the drivers neither start there (driver bench: phi at 42 to 44 mV) nor keep running after a fall from 250 mV (pump_fall). The specification's rows at 100 mV are judged at tt only; the datasheet states the limit.

## Corner step: strength code, new drivers and pump core, drawn core

The design now reads device strength at wake and sets the drivers and the pump's delivering wells from it. Each block below was designed and measured on its own bench, on the schematic. The joined circuit (every block, the gate-level controller and the extracted pump core) was assembled at the end of this step, and no whole-circuit bench had finished on it when the step closed. Every row that depends on it stands in `signoff/pending`.

### Strength sense and controller

strength_sense holds two 10/0.35 pfet_01v8_lvt replicas of the driver PMOS (Vsg = Vin and Vsg = 0, source and n-well on the pin), each charging about 1 pF for one clk18 period, and a 1 MOhm res_high_po divider that gives half the pin. Two copies of the comparator compare each replica with that half. The controller takes both decisions with the first Vin strobe, so code, strength and pgood load together 6 to 7 clocks after release.

| Corner | Vin (mV) | on replica / half | half / off replica | s |
|---|---|---|---|---|
| tt | 105 / 200 / 250 | 0.36 / 1.56 / 1.99 | 20.6 / 26 / 27.9 | 0 / 1 / 1 |
| ss_cold | 105 / 200 / 250 | 0.02 / 0.05 / 0.13 | 48 to 59 | 0 |
| ff_hot | 105 / 200 / 250 | 2.0 | 0.56 / 0.61 / 0.64 | 2 |

Command: `signoff sim signoff/lift.toml strength_sense --corner C --at vin=V` (schematic). At tt and 105 mV the sense reads slow, which is what the replica is (about 2 nA/um against a threshold near 5). In the cal bench at tt with the pump loading the pin, the on-replica margin fell to 1.18 at 185 mV. The mismatch samples of the sense are in section Mismatch, cold-calibration and dead-rail records.

| Run | Result |
|---|---|
| `make ctrl-bench` (RTL, 145 calibrations: 4 Vin, 4 replica answers, release swept ±2 ns) | failures 0, unknown outputs 0, pgood 6.00 to 7.00 clocks after release |
| `make ctrl-test-gates` (Yosys netlist) | pass |
| `make ctrl-gates` (kit-cell netlist in ngspice) | codes and strength right at tt, ss_cold, ff_hot, 6.25 clocks; rail with the clock stopped 1.32 / 0.83 / 6.33 nW |
| OpenSTA on the netlist | worst hold slack +0.27 ns (ff_100C_1v95), no setup violation |

The controller has 11 flops and 62 cells. Its step counter runs in Gray order, and unused steps, a strength answer of 3 and done with a nonzero step decode to reset.

### Phase driver

The driver keeps its 320/0.35 um pull-up and native pull-down, and adds setting-dependent parts: a slow-only 120 um PMOS whose gate is coupled below ground, a bootstrapped native follower for slow and dead-rail rises, a pull-down gate level-shifted below ground in the fast setting, and an n-well at vin (slow and typical) or three quarters of vdd (fast).

| Figure | tt, typical | ss_cold, slow | ff_hot, fast | ss_cold, dead rail | ff_hot, dead rail |
|---|---|---|---|---|---|
| phi rise / fall (ns) | 67 / 47 | 174 / 45 | 81 / 74 | 387 / 146 | 75 / 44 |
| phi high (mV of 200) | 197 | 198 | 198 | 152 | 184 |
| clock + crowbar + leakage (nW) | 29.6 | 20.7 | 23.4 | 12.4 | 167 |
| fwd_ratio | 0.62 | 0.53 | 0.50 | 0.81 | 0.68 |

Command: `signoff sim signoff/lift.toml driver --corner C -j 1 --at str=N` (schematic, one driver into three 10 pF plates, 200 mV). The two drivers exceed the plan's 35 nW at every corner, and the dead rail at ss_cold swings 76% of the pin against the 80% wanted.

### Pump core

The core keeps the plan's switch table with these changes: a 1/4 um native always-on charging switch and an 8 um native segment (off at fast) beside each LVT charging switch, a slow-only 48 um delivering PMOS gated by 2·Vin (GBB) beside each DBB delivering switch, delivering-side segment enables that are static, a native start path from vin to n1, n2 and vout, and PMOS n-wells held at the higher of their stage's delivering nodes and a line that is vdd in the fast setting. Every NMOS sits in a p-well over a deep n-well.

| Case (pump_block, 200 mV, code 1) | VCE | t90 (us) | fwd_ratio, cold start |
|---|---|---|---|
| tt, typical, 100 nA | 86.3% | 101.5 | 1.27 (pB1) |
| ss_cold, slow, 100 nA | 92.0% | 117 | 1.34 (pA2) |
| ff_hot, fast, 100 nA | 58.5% | 165 | 0.90 |
| ss_cold, dead rail, 10 nA | 36.1% | still rising at 180 | 0.84 |

Command (bench since removed): `signoff sim signoff/lift.toml pump_block --corner C -j 1 --at str=N` (schematic, phases from pin-level pulses behind 1 kOhm in place of the drivers, so the PCE of that bench leaves the driver losses out). The flying nodes carry an estimated 0.30 to 0.44 pF each, above the 0.25 pF of the plan, because the delivering PMOS gates now sit on them.

The core is split for layout. spice/pump_core.spice holds only kit devices, every MOSFET with one finger and every 2.5 pF unit as two 25 x 25 um MIMs (the generator stops at 30 um), and its well nets are ports. spice/pump.spice wraps it with the well junction diodes that extraction does not give.

### Layout

`layout/pump_core.tcl` draws the core in Magic from the kit's generators (`make layout`). The devices stand in one row, grouped by deep n-well (one per stage and one for the boost clamps) with one p-well per body net, and each stage's delivering PMOS island (nwp1 to nwp3) follows its own deep n-well. Sources and drains leave upwards and gates and bodies downwards on metal1, to one metal2 track a net above and below the row, and a metal3 link inside the net's own span joins its two tracks, at the first place clear of every other metal3 shape. The MIM array sits above: three stage rows in A B B A A B B A order of 2.5 pF units, between an output row below and one above. A plates connect below their row and B plates above it, and the buses leave in a staircase so that no spine crosses another bus on its own layer.

![pump_core layout](pump_core_layout.png)

The picture is drawn by `make doc/pump_core_layout.png` from the GDS that `make layout` writes. `signoff run signoff/lift_core.toml --only drc,lvs` passes Magic's full DRC, the kit's KLayout deck and LVS on this layout (area 0.176 mm²). The planted fault tests/faults/bottom_plate_via_missing.patch removes the via that joins the phi1 bottom-plate strap to its track.

### Top-plate parasitic

The bench top_plate drives one set of bottom plates with a 10 MHz small signal, holds the other set still, and reads the plate factor k = C/(C + Ct) of each flying node from the operating point with both plates low (code 1, 200 mV). Eight MIM units on their own give C at the same corner, and Ct = C·(1 − k)/k. The row top_plate_ct holds the largest Ct to the plan's 0.25 pF.

| Ct (fF) | a1 | a2 | a3 | b1 | b2 | b3 |
|---|---|---|---|---|---|---|
| schematic, tt (devices, wells, coupling caps) | 171 | 222 | 188 | 171 | 222 | 188 |
| extracted, tt, first layout | 517 | 580 | 541 | 514 | 531 | 535 |
| extracted, tt | 387 | 541 | 493 | 418 | 485 | 471 |
| extracted, ss_cold | 397 | 555 | 505 | 428 | 500 | 483 |
| extracted, ff_hot | 379 | 573 | 535 | 410 | 515 | 516 |

Commands: `signoff sim signoff/lift.toml top_plate --corner C -j 1`, and `--schematic` for the first row. The devices alone come to 0.17 to 0.22 pF, so the plan's 0.25 pF leaves almost nothing for wiring. The extracted netlist puts 250 to 390 fF of wiring on each flying node besides the 0.47 pF that lies in parallel with its own capacitor (the MIM's fringe to the bottom plate). Of that wiring, 45 to 90 fF goes to the substrate, 25 to 40 fF to the node's delivering n-well and 20 to 40 fF each to its DC nodes (vin, n1, n2, vout) and its own p-wells. The first layout placed the three delivering PMOS islands after all the deep n-wells and joined every net's tracks in one link field beyond the row, so each flying node ran about 1.1 mm of metal2 at a 0.6 um pitch. With each island beside its stage and each link inside its net's span, the metal2 tracks fell from 39.8 to 15.4 mm in all, and the worst Ct from 580 to 541 fF at tt. The rest is set by the topology, because a flying node reaches three stages (the previous stage's GBB gate, its own switches and the next stage's delivering GBB gate), and by the spines from the capacitor array, which land at the array's edges. The row stays in `signoff/pending`.

### Joined circuit at three corners

The joined circuit (both drivers, the strength sense, the gate-level controller on the kit's cells, the calibration blocks and the extracted pump core) now runs to the end at every corner. The lift figures below come from `signoff sim signoff/lift.toml lift --corner tt,ss_cold,ff_hot -j 8` (blocks on the schematic, pump core extracted, vfast ramp of 1 MOhm in res_xhigh_po; the dead-rail figures at ff_hot come from the same command at ff_hot with the res_high_po ramp, and the ss_cold run at 200 mV and 100 nA with it gave VCE 4.79% and forward bias 3.55), the cal figures from `signoff sim signoff/lift.toml cal --corner tt,ss_cold,ff_hot --samples 0`, and the fall figures from `signoff sim signoff/lift.toml pump_fall --corner C` (`make fall-records`).

| Figure (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCE, 200 mV, 100 nA (60%) | 59.2% | 4.8% | 16.5% |
| VCE, 200 mV, 10 nA (60%) | 79.2% | 18.4% | 62.6% |
| VCE, 250 mV, 100 nA | 79.6% | 89.7% | 69.6% |
| PCE, 200 mV, 100 nA (25%) | 10.5% | 0.74% | 3.1% |
| input power / output power, 200 mV, 100 nA | 424 / 44 nW | 316 / 2.3 nW | 380 / 12 nW |
| t90, 200 mV, 100 nA (100 us) | 23.1 us | none, vout below the pin | none, vout below the pin |
| forward bias / Vin, 200 and 250 mV (1.0) | 3.03, 2.21 | 3.51, 2.87 | 2.02, 1.63 |
| rail after pgood, 200 mV, 100 nA (10 nW at tt) | 1.85 nW | 1.50 nW | 18.4 nW |
| strength read, code at 200 mV | 1, 1 | 0, 1 | 2, 1 |
| clocks from release to pgood (8) | 7 | 7 | 7 |
| dead rail VCE, 200 mV, 10 nA (60%) | 34.6% | 1.0% | 31.8% |
| dead rail forward bias / Vin (1.0) | 1.017 | 1.004 | 1.106 |
| cal codes at 105, 142, 185, 235 mV | 3, 2, 1, 0 | 3, 2, 1, 0 | 3, 2, 1, 0 |
| cal clocks | 7 | 7 | 7 |
| forward bias after the fall, 250 to 100 mV (1.0) | 0.84 (a driver's dead_pump) | 1.15 (a start-path device at vin) | 1.14 (a driver's dead_pump) |

At ss_cold the pump starts at 250 mV and not at 200 mV: at 200 mV a1 swings from 0.19 to 0.36 V, but n1 sits at 0.27 V and n2 at 0.07 V, below n1, so stage 2 never charges and the load holds vout at 37 mV. At ff_hot and 100 nA the fast setting (native segments off, every delivering segment on, wells at vdd) carries too little current. The steady bench at 100 mV and 10 nA (stretch rows) gives VCE 61.2% and PCE 1.96% at tt (`signoff sim signoff/lift.toml steady --corner tt`). Run again with the forward bias added (100 to 150 us, after the preset has died away), it gave VCE 61.0%, PCE 1.96%, a largest junction forward bias of 0.67·Vin (the dead-rail clamp of driver 2) and a largest well forward bias of 0.075·Vin, so the stage-3 boost clamps of C6 stay under 0.67·Vin in steady state at 100 mV.

**Where the power goes at tt.** A copy of the lift deck with a zero-volt source in each supply branch of lift_analog (200 mV, 10 nA, 120 to 150 us) gave 957 nA from the pin into each driver, 6.7 nA into the pump's vin, and almost nothing from the clock sources and the rail. Each driver draws about 5 uA while phi rises, and then about 0.6 uA for as long as phi is high. In the typical setting the pull-down gate is tied to the clock, so while phi is high the native pull-down (7 um) sits at Vgs = 0, where a native passes about 85 nA/um at tt.

**Run time.** With a maximum step of 20 ns in place of 10 ns a tt lift run took 8.2 minutes in place of 10.7, and gave VCE 59.740% against 59.738% and PCE 10.589% against 10.593%. The lift bench now uses 20 ns.

### Second pass at three corners

Three changes followed the first joined runs: the delivering PMOS islands beside their stages with each net's tracks linked inside its own span (section Top-plate parasitic), the stage-3 boost clamps in the p-well of n2, and the delivering GBB devices enabled at fast as well as at slow. The figures below come from `make signoff`, which runs `signoff run signoff/lift.toml` and `signoff run signoff/lift_core.toml` (blocks on the schematic, pump core extracted, the controller as kit cells).

| Figure (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCE, 200 mV, 100 nA (60%) | 64.0% | 6.0% | 63.9% |
| VCE, 200 mV, 10 nA (60%) | 81.7% | 21.0% | 78.5% |
| VCE, 250 mV, 100 nA | 80.7% | 90.4% | 75.1% |
| PCE, 200 mV, 100 nA (25%) | 12.1% | 1.1% | 12.1% |
| input power / output power, 200 mV, 100 nA | 398 / 48 nW | 305 / 3.4 nW | 401 / 48 nW |
| t90, 200 mV, 100 nA (100 us) | 24.9 us | none, vout below the pin | 165.5 us |
| forward bias / Vin, 200 and 250 mV (1.0) | 3.38, 2.48 | 3.81, 3.13 | 2.46, 1.99 |
| rail after pgood, 200 mV, 100 nA (10 nW at tt) | 1.87 nW | 1.72 nW | 16.2 nW |
| strength read, code at 200 mV | 1, 1 | 0, 1 | 2, 1 |
| clocks from release to pgood (8) | 7 | 7 | 7 |
| dead rail VCE, 200 mV, 10 nA (60%) | 36.8% | 1.1% | 31.9% |
| dead rail forward bias / Vin (1.0) | 1.016 | 1.004 | 1.105 |
| cal codes at 105, 142, 185, 235 mV, and clocks | 3, 2, 1, 0; 7 | 3, 2, 1, 0; 7 | 3, 2, 1, 0; 7 |
| forward bias after the fall, 250 to 100 mV (1.0) | 0.84 | 1.15 | 1.14 |
| top-plate parasitic, worst node (0.25 pF, plan) | 542 fF | 556 fF | 577 fF |
| core VCE, 200 mV, 10 nA, drawn core (60%) | 78.1% | 57.6% | 75.7% |
| core cold-start forward bias / Vin | 1.21 | 1.46 | 1.01 |

After this run the stage-1 start-path selector Xss1_x was widened (fall_body_bias, attempt 2), and pump_fall then gave 0.79 at ss_cold and 1.14 at ff_hot (`signoff sim signoff/lift.toml pump_fall --corner ss_cold,ff_hot`); the other figures of the table were not run again before it. At tt the steady bench at 100 mV and 10 nA gives VCE 62.1%, PCE 2.04% and a forward bias of 0.67·Vin. The comparator offset at tt is −5.5 to +4.8 mV (mean ± 3 sigma of 30 samples), and every one of ten mismatch samples of the cal bench at 142 mV loads code 2. The lift rows took 22 minutes of the run on 8 cores, in two waves of lift runs.

### Third pass at three corners

After the second pass the driver's dead-rail group and its n-well were reworked (sections Driver dead-rail group and Driver n-well with the rail dead), the fast-well ramp was drawn inside the core, and the flying tracks moved next to the device row (section Top-plate parasitic, third attempt). The figures below come from `.ci/run` on a clean clone of commit aa50ba8 (`signoff run` on signoff/lift.toml and signoff/lift_core.toml, blocks on the schematic, pump core extracted, controller as kit cells). lift gave SIGNOFF OPEN and lift_core SIGNOFF PASS, in 1799 s on 8 cores that two other simulations shared.

| Figure (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCE, 200 mV, 100 nA (60%) | 65.6% | 6.7% | 65.6% |
| VCE, 200 mV, 10 nA (60%) | 82.6% | 22.8% | 79.0% |
| VCE, 250 mV, 100 nA | 81.6% | 90.9% | 75.6% |
| PCE, 200 mV, 100 nA (25%) | 12.8% | 1.3% | 12.6% |
| input power / output power, 200 mV, 100 nA | 388 / 49.6 nW | 297 / 3.9 nW | 396 / 49.8 nW |
| t90, 200 mV, 100 nA (100 us) | 25.6 us | none, vout below the pin | 164.4 us |
| forward bias / Vin, 200 and 250 mV (1.0) | 3.38, 2.47 | 3.82, 3.13 | 2.46, 1.98 |
| rail after pgood, 200 mV, 100 nA (10 nW at tt) | 1.70 nW | 1.61 nW | 16.0 nW |
| strength read, code at 200 mV | 1, 1 | 0, 1 | 2, 1 |
| clocks from release to pgood (8) | 7 | 7 | 7 |
| dead rail VCE, 200 mV, 10 nA (60%) | 37.9% | 1.13% | 31.9% |
| dead rail forward bias / Vin (1.0) | 0.669 | 0.921 | 0.645 |
| cal codes at 105, 142, 185, 235 mV, and clocks | 3, 2, 1, 0; 7 | 3, 2, 1, 0; 7 | 3, 2, 1, 0; 7 |
| forward bias after the fall, 250 to 100 mV (1.0) | 0.62 | 0.88 | 0.71 |
| top-plate parasitic, worst node (0.25 pF, plan) | 442 fF | 457 fF | 490 fF |
| core VCE, 200 mV, 10 nA, drawn core (60%) | 79.3% | 62.0% | 76.6% |
| core cold-start forward bias / Vin | 1.22 | 1.47 | 0.91 |
| steady, 100 mV, 10 nA: VCE, PCE, forward bias (stretch) | 62.6%, 2.08%, 0.57 | | |

The worst forward bias of the lift runs with the rail up is still the vfast diffusion of the delivering-well switches at release (x195 and x226 of the extracted core). With the rail dead it is a start-path junction of the core against vin (x133) at tt and ss_cold, and a stage-1 GBB node at ff_hot.

### Attempts on the missed rows

Each attempt below is one lift run at tt or ss_cold (200 mV, 100 nA) on the joined circuit unless it says otherwise.

| Row | Attempt | Figure | Why it fell short |
|---|---|---|---|
| pce, function_tt | 1. Native charging segments enabled at slow only (their enables on str_slow and str_slow_n) | VCE 50.9%, PCE 10.3%, 372 nW in | The pin current fell by 50 nW only, and the LVT charging units alone leave a1 below vin at tt |
| pce, function_tt | 2. Attempt 1, and the driver pull-down gate shifted below ground in the typical setting too, with the fast segment enabled | VCE 17.2%, PCE 8.4%, 153 nW in | The input power fell by 270 nW, which locates the loss, but with its gate top near 0 V the native pull-down falls in 295 ns (driver bench), so the phases overlap |
| pce, function_tt | 3. Driver bench only: attempt 2 with the slow segment also on at typical (38 um of native pull-down) | fall 208 ns, 18.4 nW driver loss against 29.7 | Still too slow for a 500 ns phase; the gate needs a level below ground when off and near Vin when on, which a coupled gate clamped at one end cannot give |
| body_bias | 1. vfast wired straight to str_fast (the pull-down PMOS that had left vfast at vdd after the quiet setting removed) | 5.34 at tt, 4.90 at ff_hot | The source junctions of Xwx*_f charged the delivering wells in nanoseconds at release, 1.0 V forward; at ss_cold the run stopped there |
| body_bias | 2. vfast through 1 MOhm from str_fast | 3.51 at ss_cold, 3.03 at tt, 2.02 at ff_hot | The ramp ended the abort at ss_cold, but Xwx*_f, gated from mxp, conducts only once vfast is a threshold above mxp, and until then its diffusion stands that far above the well (0.65 V at 40.4 to 41.0 us at ss_cold) |
| body_bias | 3. Attempt 2, with the well ties Xwx*_d and Xwx*_e gated from vfast in place of str_fast (ss_cold) | 3.50 | The worst point is on the rise of vfast, not its fall, so the order of the ties does not matter |
| function, pce, settle at ff_hot | 1. Delivering GBB PMOS enabled at fast as well as at slow, their enables on str_typ, which is low at slow, at fast and with a dead rail (the core no longer takes str_slow_n) | VCE 64.0% (met), PCE 12.1%, t90 165 us, fwd_ratio 2.46 | vout still rises at 250 us (0.28 V at 60 us, 0.47 V at 200 us, about 26 nA net into 20 pF). In reset (slow setting, code 3) the drivers pull the pin to 118 mV at ff_hot, so the pump starts only after release, and in the fast setting the GBB devices stand off at Vsg = Vin, where the device table gives about 7.8 nA/um with the well at vdd (an estimate of 370 nA back through each 48 um device) |
| dead_rail_vce | 1. The six delivering GBB enables as LVT NMOS on str_typ_n, so that the GBB devices are off with a dead rail as at typical (lift, tt, 200 mV, 10 nA, rail at 0 V) | 38.3% against 36.8% without the change | The GBB devices' reverse current is not what holds the dead rail back. In both runs n1 stays below the pin for most of the run and the delivering n-well nwp1 sits at 67 to 131 mV, under its own sources, because with the rail dead it charges only through the two stacked 1/1 um ties Xwx1_d and Xwx1_e at Vsg of about Vin. The change was not kept |
| dead_rail_vce | 2. The stacked well ties Xwx*_d and Xwx*_e at 4/0.5 um in place of 1/1 um, so that the delivering n-wells charge with the rail dead (lift, tt, 200 mV, 10 nA, rail at 0 V) | 36.8%, as without the change | nwp1 rose faster (0.18 V at 245 us against 0.13), but n1 still stays below the pin. phi1 swings only 6 to 157 mV, and a1 falls to 96 mV in its low phase, so the charging side does not refill a1 from vin. With the rail dead the native charging segments reach vin only through their dead-rail PMOS enables Xpe*_nat, at Vsg = Vin in stage 1. The change was not kept |
| dead_rail_vce | 3. The dead-rail PMOS enables Xpe*_nat of the native charging segments at 48/0.35 um in place of 8/0.35 um (lift, 200 mV, 10 nA, rail at 0 V) | 40.1% at tt against 36.8%, 1.18% at ss_cold against 1.0% | The charging side gains a little at tt, but at ss_cold nothing starts, and the analysis of the function row at ss_cold applies: the GBB gates rest on the DC node below while the DC nodes are bunched, and the drivers swing about 0.8 of the pin with the rail dead. The change was not kept, because it leaves the row far short and was not run in the other settings |
| fall_body_bias | 2. The stage-1 start-path selector Xss1_x at 2 um in place of 0.42 um, so that pws1 follows a falling pin (pump_fall at ss_cold and ff_hot) | 0.79 at ss_cold (met, against 1.15), 1.14 at ff_hot | At ff_hot the worst junction is the driver's dead-rail clamp, which stands 0.11 V forward against its p-well dead_gate in every cycle, before the fall as after it. dead_gate is rectified from dead_pump by a diode-connected native, so it sits a native threshold above dead_pump's minimum. Moving the clamp's p-well lower would forward-bias the rectifier with the rail dead, when dead_gate is pumped below ground, so the driver's dead-rail path needs its own rework |
| fall_body_bias | 3. The p-well of the driver's dead-rail clamp and rectifier on its own node dead_well, held at the lower of dead_gate and dead_pump by two 1/2 um natives, and the pull-down gate holder Xdown_hold in its own n-well on clk (pump_fall at each corner) | 0.70 at ff_hot against 1.14, 0.62 at tt against 0.84, 0.81 at ss_cold against 0.79 | Met at every corner. The driver's dead-rail group now stands at most 66 mV forward (ff_hot, before the fall), and the worst junction at ff_hot is a stage-3 boost clamp of the pump against g4a. At ss_cold the worst junction is still the stage-2 start-path native of the core against n1 (80 mV against 78 mV); in three runs of nearly the same driver this figure was 0.81, 0.86 and 0.81 |
| dead_rail_body_bias | 1. The change of fall_body_bias attempt 3 (lift, 200 mV, 10 nA, rail at 0 V, each corner) | 0.890 at ff_hot against 1.105, 0.926 at tt against 1.016, 0.992 at ss_cold against 1.004; VCE 31.9%, 36.8% and 1.13%, as before | Met at every corner. The worst junction is now the vin source of Xwell_dead against the drivers' PMOS n-well, which floats near ground with the rail dead (see Design failures), so ss_cold has less than 1% of margin |
| dead_rail_body_bias | 2. Xwell_dead as a 1 um LVT device on dead_gate, and Xwell_mid in its own well held at the higher of vdd and vin by two HVT selectors, Xwell_mid at 0.84 um (driver bench, rail dead) | mid_well 80 mV at ss_cold against a pin at 198 mV, Xwell_mid drain 0.70·Vin forward | HVT at Vsg = Vin passes less than 0.1 fA at ss_cold, less than the well's junction leakage. Not kept |
| dead_rail_body_bias | 3. Attempt 2 with the vin-side selector as LVT, at 0.42/1, 0.42/4 and two 0.42/2 in series (driver bench) | mid_well 195 mV at ss_cold, but the rail power in the fast setting at ff_hot was 2.88, 0.75 and 0.79 nW against 0.50 | The selector conducts in subthreshold at Vgs = 0 with 1.8 V across it, and stacking did not help. It costs rail draw. Not kept |
| dead_rail_body_bias | 4. The well of Xwell_mid on stack1 with the rail up (HVT selector gated on vin) and on vin with the rail dead (LVT on vdd), so that the selector sees Vgs = -0.5 V with the rail up (lift, each corner) | 0.951 at ss_cold, 0.695 at tt, 0.647 at ff_hot against 0.992, 0.926 and 0.890 | Met with more margin, but at ss_cold the n-well still lags the pin at wake (0.951 at 4 us) and reaches vin only after 20 to 50 us, and mid_well reaches only 147 mV in 250 us. Replaced by attempt 5 |
| dead_rail_body_bias | 5. Attempt 4 with Xwell_dead at 10 um and the dead-rail selector of mid_well from the n-well on dead_gate (lift, each corner, and lift at ff_hot with the rail up, 200 mV, 100 nA) | 0.924 at ss_cold, 0.672 at tt, 0.647 at ff_hot; dead_rail_vce 1.13%, 36.9% and 31.9%. Rail up at ff_hot: VCE 64.0%, PCE 12.1%, rail 16.1 nW against 16.2, t90 165.8 us against 165.5 | Met at every corner, and the worst junction is now in the pump core at every corner. Kept. The settle at ff_hot is 0.3 us longer, on a row that misses its limit by 65 us, and the fast driver takes 0.18 nW more from the pin on the driver bench |
| dead_rail_body_bias | 6. Attempt 5 with the n-well decoupling cap on vin in place of vss, and a 50 fF cap from mid_well to vin, so that both wells follow the pin at wake (lift, ss_cold only) | 0.925 at ss_cold against 0.924 | The worst driver junction fell from 0.904 to 0.581·Vin (Xdead_well_pump at 1 us), but the row is set by the pump core's vin_ip junctions at 4.2 us. tt, ff_hot and the rail-up runs were not made. Not kept |
| pce, settle at ff_hot | 2. A 24 um GBB device beside each 48 um one, with a 48 um PMOS on str_fast in series with the 48 um device, so that only the 24 um device conducts at fast (schematic core) | PCE 19.1% against 18.5% (312 against 322 nW in), t90 155.7 us against 141.3, VCE 76.8% against 76.9% | The branch-current copy of the deck gave 140 nA returned by the GBB devices in place of 247 nA, and 1302 nA into the drivers in place of 1361 nA. But from 50 to 100 us, while the DC nodes are bunched, the GBB devices return almost nothing (11 nA) and their forward current fell from 479 to 381 nA, so vout settles later. The change was not kept |
| pce, settle at ff_hot | 3. The fast n-well of the drivers from the half-vdd node of the diode stack in place of the three-quarter node, for more pull-up current (schematic core) | VCE 6.0%, PCE 0.38%, 747 nW in, no t90 | The half-vdd node passes only a few nA, and the n-well stayed at 0.16 to 0.19 V for the whole run, below the pin. The 320 um pull-up then conducted in its off phase and phi never fell below 71 mV. The change was not kept |
| pce, settle at ff_hot | 4. The fast pull-down segment Xdn_fast at 40 um in place of 20, with its enable at 8 um (schematic core) | t90 126.8 us against 141.3, VCE 79.6% against 76.9%, PCE 17.6% against 18.5% (350 nW in) | phi falls to 4 mV in place of 9 mV, so every stage gains drive, but the segment's leakage while phi is high doubles and the larger swing moves more parasitic charge. The settle row is still missed, and PCE is worse. Not kept |
| pce, settle at ff_hot | 5. The GBB enables Xpe*_slow at 48 um in place of 24, so that the enable does not limit the series pair (schematic core) | t90 135.9 us against 141.3, PCE 18.1% against 18.5% (328 nW in) | The forward current gained little, and the wider drain adds capacitance to every flying node at every setting. Not kept |
| pce, settle at ff_hot | 6. Attempt 2 in stage 1 only, where the GBB gate comes from the phase and keeps 2 Vin of drive during the start (schematic core) | PCE 18.6% against 18.5%, t90 148.7 us against 141.3 | Stage 1 carries the same start current as the others, so its narrow device delays the settle as well. Not kept |
| pce, settle at ff_hot | 7. Attempt 2 with the enables of attempt 5, so that the pair at fast (48 and 24 um) passes what 24 and 48 um passed (schematic core) | PCE 18.7% against 18.5%, t90 151.7 us against 141.3. At tt, VCE 75.3%, PCE 20.0% and t90 27.7 us against 75.9%, 20.5% and 28.6 us | The settle still got longer, so the narrow GBB device, not the enable, sets the start current. The wider enables cost 0.6 points of PCE at tt. Not kept |
| pce, settle at ff_hot | 8. A fast-only 160 um pull-up segment Xup_fast beside the 320 um pull-up, behind an NMOS enable on str_fast, to bring the top of phi and the off level of every GBB gate nearer the pin (schematic core) | VCE 78.1%, PCE 17.6% (343 nW in), t90 144.3 us against 141.3 | The top of phi rose by only 3 mV. Just after release the drivers' fast n-well is still at 0.5 V, so the added segment conducts in its off phase, and vout gained more slowly up to 60 us. Not kept |
| pce, settle at ff_hot | 9. Attempts 4 and 5 together, to see how far the settle moves with the strongest fast pull-down and enables (schematic core) | t90 121.7 us against 141.3, VCE 79.4%, PCE 17.2% (357 nW in) | Still 22 us over the limit on the schematic core, which settles 24 us sooner than the extracted one, and PCE falls by 1.3 points. Not kept |
| top_plate_ct | 1. Delivering PMOS islands beside their stages and each net's tracks linked inside its own span (section Top-plate parasitic) | 541 fF at tt against 580 | The flying nodes reach three stages each, and the capacitor spines land at the array's edges, so the tracks stay long |
| top_plate_ct | 2. Attempt 1 with the metal2 track pitch at 1.2 um in place of 0.6 um (top_plate at tt) | 558 fF at tt (a3) against 541 | Less coupling between tracks, but the taller channels lengthen every drop and spine by as much, and the worst node got worse. Not kept |
| top_plate_ct | 3. After a split of a2's extracted capacitance by layer, the flying nodes' tracks nearest the row in both channels, grouped by phase (a1 a2 a3, b1 b2 b3) with an empty track after each group (top_plate at each corner) | 442 fF at tt (a2) against 542, 457 at ss_cold against 556, 490 at ff_hot against 577 | The devices take 222 of the 250 fF, and a2 still carries about 220 fF of wiring, mostly metal1 drops from the bottom-aligned devices (104 fF) and the metal4 bus and spine (77 fF). Kept. The core row is now met at ss_cold (62.0%), and the lift forward bias at ss_cold is 3.83 against 3.81 |
| function, ss_cold | 4. An LVT NMOS on str_fast_n from each mxp to its delivering n-well, so that the wells follow mxp firmly whenever the rail is up and the setting is not fast | VCE 7.0% against 6.0%; tt 63.7% against 64.0% | The wells were not what held the start, as attempt 2 found. The change was not kept |
| fall_body_bias | 1. Stage-3 boost clamps Xlg4a and Xlg4b moved into the p-well of n2, and the selectors Xmg4a and Xmg4b of the lower boost node removed (pump_fall at each corner) | 0.84 at tt (met), 1.15 at ss_cold, 1.15 at ff_hot | At ss_cold the p-well pws1 of the stage-1 start path lags the falling pin by 0.11 V, because its selector is 0.42 um wide. At ff_hot the driver's dead-rail clamp stands 0.11 V forward against its well in every cycle, before the fall as after it, which is 0.47·Vin at 240 mV and 1.15·Vin at 98 mV |
| function, ss_cold | 1. A native from each stage-2 and stage-3 flying node to the next DC node, gated from the previous stage's same-phase node (a1, b1 for stage 2, a2, b2 for stage 3), behind an LVT enable on str_fast_n (tree and layout before the islands moved beside their stages) | no figure: the run stopped at 47.0 us at pgood ("timestep too small" at phi1); the core bench at 10 nA gave 54.6% against 47.5% | The gate sits above both terminals in the off phase whenever the lower DC node leads (n1 above n2, and n1 below vin at the start), so the natives conduct backwards and tie each flying node to its DC node. On the schematic core at 100 nA, stage 3 alone gave 10.7% against 40.9% |
| function, ss_cold | 2. A 0.42/1 um PMOS from each mxp to its stage's upper DC node, gated by str_fast, to return the well charge left by the quiet setting (same tree as attempt 1) | VCE 4.91%, PCE 0.77%, fwd_ratio 3.52, no t90; tt 60.9% and ff_hot 16.1% against 59.2% and 16.5% | The tie passes a few nA at Vsg of 0.4 V on ss_cold with its body above its source, and the pump had not started before release (n2 0.03 to 0.05 V, vout 9 mV at 39 us), so the wells were not what held it |
| function, ss_cold | 3. Two start branches in stage 2 behind the slow enables: a 24/0.35 um PMOS gated by the other phase, a2's own bottom plate, in series with a 24/0.35 um PMOS gated by vout (tree with the stage-3 clamps in the p-well of n2, before the GBB enables moved to str_typ) | VCE 5.65%, PCE 0.97%, fwd_ratio 3.57, no t90, against 6.03%, 1.11% and 3.57 on the same tree without it; tt 63.8% against the 64.3% of the design notes (not rerun here) | n2 reached 0.20 to 0.22 V at 245 us against 0.07 to 0.09 V, so stage 2 now delivers, but stage 3 stays off: its GBB gate b2 rests on n1 (0.22 V), above the top of a3 less a threshold, and vout stays at 45 mV |

The analysis of these rows: at tt the loss lies in the native pull-down of the drivers while phi is high, and a gate that is below ground when off and near Vin when on (a two-level gate drive from a pumped node) is the next step; the delivering-well switch needs a gate that goes low as vfast starts to rise, with the dead-rail case held apart, so that no diffusion leads its well by more than Vin.

**Cold start at 200 mV on ss_cold.** The lift run at ss_cold (200 mV, 100 nA, extracted core) now gives VCE 6.04%, PCE 1.11%, fwd_ratio 3.81 and no t90, with vout at 47 mV. The node levels below come from the run before the GBB enables moved to str_typ, which gave 6.03%. The pump has not started when calibration begins. At 39 us a1 swings from 0.17 to 0.33 V and n1 sits at 0.21 V, but n2 is at 0.03 to 0.05 V and vout at 11 mV. The slow-setting GBB gate of stage 2 is b1, whose low level is vin, so the delivering PMOS sees Vsg = n1 + k·Vphi − vin, about 0.19 V here. Stage 3's GBB gate is b2, whose low level is n1, so with n2 below n1 its drive is less than k·Vphi, and at 245 us b2 rests at 0.27 V against a top of a3 of 0.26 V. GBB gives 2·Vin only once the lower DC nodes stand a Vin apart. During a cold start they are bunched, so stages 2 and 3 start on PMOS at Vsg ≤ Vin, against the plan's start rule. At 250 mV the exponential gain of that drive is enough. The quiet setting from release to pgood adds to it: vfast charges the delivering wells to about 1.4 V, and on slow silicon the mxp selectors, at Vsg of about Vin, return that charge slowly. mxp3 still stood above every stage-3 node at 48 us, nwp3 was at 0.59 to 0.65 V, and it was 0.33 V against a top of a3 of 0.26 V at 245 us. On that tree the core bench, with no calibration, gave 14.3% at 100 nA on the same core (`signoff sim signoff/lift_core.toml core --corner ss_cold -j 1 --at iload=1e-7`), against 6.0% in the lift run. On the layout before the islands moved, the same bench at 10 nA gave 86.3% on the schematic and 47.5% extracted, so the extracted wiring takes much of the start margin too.

Core bench at ss_cold, 100 nA, extracted core (diagnosis runs, not attempts): 14.3% on that tree, 19.6% with attempt 3, and 22.8% with attempt 3 and a 24/0.35 um diode-connected PMOS from pga3 and pgb3 to vout. With both, n1, n2 and a3's low level all sit near 0.27 V at 245 us and vout at 0.18 V. Stage 1 itself then stops 60 mV below the top of a1 (0.34 V), because phi swings only 0.17 V of a 0.19 V pin, so the start needs the stages to separate from the first stage up, not a start device in one stage. No change is kept. The next step is a start path for stages 2 and 3 that does not rest on the DC levels, together with the phase amplitude of the slow driver at 100 nA.

**Aborts at release.** The lift run at ss_cold stopped 0.14 to 0.46 us after reset release with "timestep too small" (at phi1 or str_fast_n). It followed the step of str_fast from 0 to vdd at release, when the delivering wells were charged through forward-biased junctions, and it did not move with gmin, abstol, reltol, chgtol or itl4. The ramp resistor on vfast ended it at ss_cold, with the configuration's `method=gear trtol=1` unchanged. The first ramp resistor was a res_xhigh_po, whose voltage coefficient overflowed ("out of range for ^") in the operating point of the dead-rail run at ff_hot. Eight 51 kOhm res_high_po units (410 kOhm) gave a ramp too fast: the ss_cold run stopped again at 43.8 us. The ramp is now twenty such units (1 MOhm), the value with which every ss_cold run had finished.

### Fast-well ramp in the drawn core

The 1 MOhm ramp from str_fast to vfast (twenty res_high_po units, w = 0.35 um, l = 50 um) has moved from the pump wrapper into pump_core, in the schematic and in the layout. The wrapper now holds only the well junctions. The port list of pump_core is unchanged, with str_fast and vfast as before, so no caller changed.

In the layout the units stand in one array from the kit's generator (res_high_po_0p35, nx = 20, with its own guard ring) after the last PMOS island. They are strapped in series on metal1, at the top heads and the bottom heads in turn. Both free ends are bottom heads, so str_fast and vfast drop to the lower channel. vfast gets a lower track there, linked on metal3 to its upper track at the Xwx*_f sources. The str_fast route from the core's port to the ramp is now extracted. The only estimated wire load on str_fast is the existing one outside the core (20 fF in lift_analog and 15 fF in the benches' static lines), and nothing was added inside the core.

Magic extracts the units as res_high_po_0p35 with l = 50. In the combined models that the signoff runs load, this gives the same 50.7 kOhm per unit at tt as the generic res_high_po at w = 0.35 and l = 50, so the schematic keeps the generic device. LVS merges the series units and does not compare resistor bodies. Note that the two names differ by 13% in the kit's sky130.lib.spice (49.5 against 55.9 kOhm). A first cut used 44 um units, sized for that library. In the signoff models this made the ramp 12% faster, and the forward bias at ss_cold rose from 3.81 to 3.86 Vin. That cut was not kept.

With the ramp drawn and the tracks as before, the figures match the previous layout:

| Figure, 200 mV | previous layout | ramp drawn |
|---|---|---|
| DRC and LVS of the core | pass | pass |
| core VCE, 10 nA, tt | 78.1% | 78.1% |
| lift, 100 nA, tt: VCE, PCE, t90, forward bias | 64.0%, 12.1%, 24.9 us, 3.38 | 64.0%, 12.2%, 25.0 us, 3.37 |
| top-plate Ct, worst node, tt | 542 fF | 541 fF |
| core area | 0.174 mm² | 0.181 mm² |

Commands: `signoff run signoff/lift_core.toml --only drc,lvs -j 1`, `signoff sim signoff/lift_core.toml core --corner tt -j 1`, `signoff sim signoff/lift.toml lift --corner tt -j 1 --at vin=0.2 --at iload=1e-7 --at rail=1` and `signoff sim signoff/lift.toml top_plate --corner tt -j 1`. The lift run used the drivers from before the dead-rail rework.

### Top-plate parasitic, third attempt

We split the extracted capacitance of a2, the worst node, by layer and by neighbour. In a flattened copy of the layout every contact and via of a2 was cut, so each layer's piece of the node became a node of its own. The copy was extracted with Magic, and each piece's capacitance to the substrate and to the other nets was summed. The 118 fF from the metal4 bus to the phi1 metal3 bus under it lies in parallel with the flying capacitor, so it is left out.

| a2 at tt, previous track order (fF) | to substrate | to other nets | largest neighbours |
|---|---|---|---|
| metal1 drops | 13 | 123 | n1 22, nwp2 20, pwa2 12, dnw2 10 |
| metal2 tracks | 28 | 124 | str_fast_n 40, gnb2_s1 24, vin 20, pwa2 9 |
| metal4 bus and spine | 31 | 41 | b1 14, b2 13, a3 7, a1 5 |
| metal3, poly, li and diffusion | 3 | 19 | |
| total | 74 | 307 | |

The tracks were stacked in the order in which the devices reached them. a2's lower track ran beside str_fast_n, and its upper track ran between gnb2_s1 and nsa2. A static neighbour takes the full swing of the flying node, and a neighbour that swings in phase with it takes almost none. The six flying nodes now take the tracks nearest the row in both channels, in the order a1 a2 a3 and b1 b2 b3, with one empty track after each group. Each flying track then runs beside flying tracks of its own phase, and the nearest static line is two pitches away. The flying drops also get shorter, because their tracks are now nearest the devices. Every other track moves out by eight pitches (4.8 um).

| Ct (fF) | a1 | a2 | a3 | b1 | b2 | b3 |
|---|---|---|---|---|---|---|
| extracted, tt, previous track order | 386 | 541 | 499 | 418 | 484 | 475 |
| extracted, tt | 352 | 442 | 424 | 396 | 438 | 405 |
| extracted, ss_cold | 361 | 457 | 437 | 406 | 453 | 418 |
| extracted, ff_hot | 358 | 490 | 485 | 395 | 480 | 464 |

After the change, most of a2's metal2 coupling goes to a3 (66 fF) and a1 (36 fF), which swing with it. To the substrate and the static nets its tracks keep 22 and 41 fF. The metal1 drops fell from 136 to 104 fF, and the metal4 bus and spine stayed at 77 fF.

The row is still missed. On the schematic the devices alone give a2 222 fF, which leaves 28 fF of the plan's 250 fF for wiring, and the drawn node still carries about 220 fF. Most of it is in the metal1 drops. The devices are bottom-aligned in a 50 um row, so the drain drop of a 16 um switch climbs about 35 um over its own well, beside the drop of its DC node. The rest is in the 0.5 mm metal4 bus along the array. Two further tries at tt were not kept. Metal2 tracks 0.2 um wide at the same pitch gave 437.6 fF (a2) but 36 Magic DRC errors. The unit order A A B B B B A A in each stage row, which is still common-centroid, gave 441.5 fF.

The change is kept. DRC, LVS and the bottom-plate fault pass, and the core row is now met at every corner. The tables below come from runs on the tree with both changes.

| Core bench, 200 mV, 10 nA | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCE (60%), previous layout | 78.1% | 57.6% | 75.7% |
| VCE, both changes | 79.3% | 62.0% | 76.6% |
| cold-start forward bias / Vin, both changes | 1.22 | 1.47 | 0.91 |

These runs used the reworked drivers. With the drivers from before that rework the VCE figures are the same to 0.01%, and the ff_hot forward bias is 1.01.

| Lift, 200 mV, 100 nA, drivers before the dead-rail rework | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCE (60%), previous layout | 64.0% | 6.0% | 63.9% |
| VCE, both changes | 65.6% | 6.7% | 65.6% |
| PCE (25%), previous layout | 12.1% | 1.1% | 12.1% |
| PCE, both changes | 12.8% | 1.3% | 12.6% |
| t90 (100 us), previous layout | 24.9 us | none | 165.5 us |
| t90, both changes | 25.6 us | none | 164.4 us |
| forward bias / Vin (1.0), previous layout | 3.38 | 3.81 | 2.46 |
| forward bias / Vin, both changes | 3.38 | 3.83 | 2.46 |

On the tree with the reworked drivers the tt run gives the same figures: VCE 65.6%, PCE 12.8%, t90 25.6 us and forward bias 3.38. The ss_cold and ff_hot runs were not repeated on that tree.

VCE and PCE rise at every corner, and the input power at tt falls from 398 to 387 nW. t90 at tt grows by 0.6 us because vout settles 12 mV higher. It stays well inside 100 us. The forward bias at ss_cold rises by 0.02 Vin on a row that is missed by a factor of 3.8. It is the same vfast diffusion of Xwx*_f on the rise of vfast.

### Fast setting at ff_hot

**Where the power goes at ff_hot.** We ran the lift bench at ff_hot (200 mV, 100 nA) on the schematic core, with the `layout` key of pump_core left out of a copy of the configuration (`signoff sim signoff/lift.toml lift --corner ff_hot -j 1 --at vin=0.2 --at iload=1e-7 --at rail=1`). These runs used the driver from before its dead-rail group moved to its own p-well (section Driver dead-rail group), a change that left the lift figures at ff_hot with the rail up as they were. It gave VCE 76.9%, PCE 18.5% (321.7 nW in, 59.5 nW out) and t90 141.3 us, against 63.9%, 12.1% and 165.5 us on the extracted core. The same run at tt gave VCE 75.9%, PCE 20.5% and t90 28.6 us on the schematic core. A copy of the deck with a zero-volt source in each supply branch of lift_analog, at the drivers' pull-up and pull-down sources and at the DC terminal of every pump switch, split the input as below.

| Term at ff_hot, 200 to 250 us, schematic core | nW |
|---|---|
| pumped charge, 4·Iload·Vpin | 77 |
| charge returned by the delivering GBB devices (247 nA, all six) | 48 |
| driver pull-up and pull-down conducting in their off phase (about 68 nA a driver, averaged) | 26 |
| clock sources | 22 |
| rail | 17 |
| charge returned by the charging NMOS while their node is high (81 nA) | 16 |
| charge returned by the always-on natives (35 nA) | 7 |
| rest: plate parasitics, phase crossings, DBB switches | 109 |
| input | 322 |

The two drivers draw 1361 nA from the pin and the pump's vin 106 nA. Each GBB device passes about 90 nA forward and 40 nA back, averaged over the cycle. The back current flows while its flying node is low, at a Vsg of about 0.15 V from the DC node against the gate's high level, and the drivers pump it up again in the next phase. The DBB devices pass 1 to 4 nA each at fast, because their Vsg is 0.17 V with the well at vdd, so every delivering path at fast is a GBB device.

In reset at ff_hot (slow setting, code 3, 5 to 40 us) each driver draws 8.0 uA and the pin sits at 119 mV. The slow pull-up carries 6.0 uA of it. Its gate top sits at +10 to +55 mV, so the 120 um PMOS sees about the whole pin when it should be off, and it fights the pull-down natives, whose gate follows the clock in the slow setting. The phases swing only from 31 to 119 mV, and vout reaches 0.20 V before release.

After release, vout rises at about 3.3 mV/us, from 0.26 V at pgood (47 us) to 0.43 V at 100 us. While the DC nodes are bunched, both sides of every stage run at about Vin of drive with the wells at vdd. The charging NMOS gates swing from the DC node one stage up (a1 is left 70 mV below the pin at 60 us and 15 mV at 249 us), and the GBB gates of stages 2 and 3 rest on the DC node below. The settle row is set by this slow ramp and by the missing start in reset.

Attempts 2 to 9 on the rows pce and settle at ff_hot are in the table of section Attempts on the missed rows. Each is one lift run at ff_hot (200 mV, 100 nA) on the schematic core, compared with the schematic-core baseline above.

The GBB devices return almost no charge while the DC nodes are bunched and 247 nA once they have separated, so the two rows want a wide delivering path during the start and a narrow one after it. The next step is a wide GBB path at fast that is cut once the stages have separated, for example by a line that the controller raises a few tens of microseconds after pgood. The start in reset at ff_hot needs the slow pull-up's off level to follow the silicon, or a reset setting other than slow at ff_hot.

Not run: no attempt ran on the extracted core, since the layout was not changed, and none ran at ss_cold, although attempts 2 and 5 to 7 also change the GBB path of the slow setting. Only attempt 7 ran at tt. No change was kept, so no kept change needed a tt check.

### Driver dead-rail group

The dead-rail clamp and rectifier of each phase driver now sit in a p-well on dead_well, which two natives hold at the lower of dead_gate and dead_pump, and the pull-down gate holder Xdown_hold has its own n-well on clk. This meets dead_rail_body_bias and fall_body_bias at every corner (attempts above). The figures come from `signoff sim signoff/lift.toml lift --corner C -j 1 --at vin=0.2 --at iload=1e-8 --at rail=0` and `signoff sim signoff/lift.toml pump_fall --corner C`.

Checks run on the kept change (blocks on the schematic, pump core extracted):

| Run | Before | After |
|---|---|---|
| lift, tt, 200 mV, 100 nA, rail 1: VCE, PCE | 64.0%, 12.1% | 64.0%, 12.1% |
| same run: t90, fwd_ratio, rail after pgood, code, strength, clocks | 24.9 us, 3.38, 1.87 nW, 1, 1, 7 | 25.0 us, 3.38, 1.72 nW, 1, 1, 7 |
| lift, ff_hot, 200 mV, 100 nA, rail 1: VCE, PCE, t90 | 63.9%, 12.1%, 165.5 us | 64.0%, 12.1%, 165.5 us |
| lift, rail 0, well_fwd_ratio at ff_hot, tt, ss_cold | 1.055 at ff_hot | 1.050, 0.965, 0.960 |

The ff_hot run at rail 1 was made on the change without the new n-well diode Dhold_nwell and with the former Ddead_well and Ddead_dnw areas. Every other figure above comes from the netlist handed back. The figures before the change at rail 1 are those of section Second pass at three corners. Of the figures before the change at rail 0 and after the fall, the dead-rail figure at ff_hot (1.105) and the fall figure at ss_cold (0.79) were run again here, and the others are those of `signoff/pending`.

The driver bench gives the dead-rail function as follows (`signoff sim signoff/lift.toml driver --corner C -j 1 --at str=N`, 200 mV). The figures before the change come from the same deck with every node saved.

| Figure, before / after | tt, typical | ss_cold, slow | ff_hot, fast | ss_cold, dead rail | tt, dead rail | ff_hot, dead rail |
|---|---|---|---|---|---|---|
| phi rise (ns) | 67.8 / 67.9 | 175.1 / 175.1 | 81.0 / 80.9 | 389 / 395 | 136 / 136 | 78 / 82 |
| phi fall (ns) | 47.4 / 47.5 | 44.9 / 45.0 | 74.3 / 74.2 | 146 / 190 | 75.0 / 75.2 | 44.4 / 45.1 |
| phi high (mV) | 197.5 / 197.5 | 197.9 / 197.9 | 197.8 / 197.7 | 152.0 / 150.2 | 184.9 / 185.0 | 184.3 / 185.4 |
| clock + crowbar + leakage (nW) | 29.7 / 30.1 | 20.7 / 21.1 | 23.4 / 23.6 | 12.4 / 12.0 | 35.1 / 35.4 | 166.6 / 164.9 |
| dead_gate (mV) | | | | −130 / −126 | −110 / −102 | −11 / −11 |

With the rail dead at ss_cold the fall is 44 ns slower and phi 2 mV lower. With the n-well on clk the hold keeps down_gate 14 mV nearer the clock (low level 3.7 mV in place of 17.3 mV), so the always-on pull-down gets less gate drive. The live settings lose 0.2 to 0.5 nW a driver to the larger dead-rail group. The driver bench now reads the dead-rail group's junctions against dead_well.

### Driver n-well with the rail dead

With the rail dead, the drivers' PMOS n-well is pulled to vin by Xwell_dead, an LVT PMOS gated from dead_gate. It is 10 um wide because at wake the pin rises in about 3 us, before dead_gate has fallen below ground. The old HVT device on vdd had Vsg = Vin and left the well near ground. Once the n-well sits on vin, the drain of Xwell_mid on the n-well would stand Vin forward against its body on stack1, because the stack is near ground with the rail dead. Xwell_mid therefore sits in its own n-well (mid_well). With the rail up, an HVT selector with its gate on vin (Xmid_well_up) ties mid_well to stack1, as before. With the rail dead, an LVT selector gated from dead_gate (Xmid_well_dead) ties it to the n-well. With the rail up, Xmid_well_dead sees about -0.5 V of Vgs, and in the fast setting its two terminals are at nearly the same level, so it adds no leakage from vdd or from the stack.

The "after" columns below are attempt 5, which is kept. The lift runs were made at 200 mV and 10 nA with the rail at 0 V on the tree before the fast-well ramp moved into the pump core. The figures before the change are those of the second pass.

| Figure (lift, 200 mV, 10 nA, rail at 0 V) | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| dead_rail_body_bias (V/V) | 0.926 | 0.672 | 0.992 | 0.924 | 0.890 | 0.647 |
| Worst junction | vin source of Xwell_dead | vin_ip junction of x116 (pump core) | vin source of Xwell_dead | vin_ip junction of x116 (pump core) | vin source of Xwell_dead | gnb1_s1 junction of x108 (pump core) |
| Worst driver junction (V/V) | 0.926 | 0.600, Xwell_dead at 1.1 us | 0.992 | 0.904, Xwell_dead at 3.0 us | 0.890 | 0.341, Xdead_well_pump |
| N-well (mV), before over the whole run, after from 20 us | 15 to 60 | 168 to 215 | 13 to 50 | 177 to 216 | 18 to 77 | 160 to 193 |
| Pin (mV), as above | 177 to 196 | 192 to 194 | 177 to 196 | 196 to 197 | 177 to 196 | 175 to 178 |
| dead_rail_vce (%) | 36.8 | 36.9 | 1.13 | 1.13 | 31.9 | 31.9 |

The driver bench was run with the rail up in the setting that each corner reads at wake.

| Driver bench | tt typical before | after | ss_cold slow before | after | ff_hot fast before | after |
|---|---|---|---|---|---|---|
| phi rise (ns) | 67.87 | 67.87 | 175.08 | 175.09 | 80.93 | 79.27 |
| phi fall (ns) | 47.46 | 47.46 | 45.01 | 45.01 | 74.21 | 74.23 |
| phi high (mV) | 197.49 | 197.49 | 197.89 | 197.88 | 197.74 | 197.77 |
| Input power from the pin (nW) | 85.47 | 85.47 | 75.04 | 75.05 | 76.72 | 76.90 |
| Driver loss (nW) | 30.10 | 30.10 | 21.07 | 21.07 | 23.59 | 23.77 |
| Rail power (nW) | -0.056 | -0.061 | -0.682 | -0.755 | 0.502 | 0.506 |
| N-well (V) | 0.198 | 0.198 | 0.198 | 0.198 | 1.441 | 1.432 |

Note that the driver bench's own forward-bias figure with the rail dead (str 3) now reads about 1.1·Vin (1.14 at ss_cold and 1.09 at ff_hot, run with attempt 3, whose n-well sits at the same level). Its list still holds a junction from the n-well to vdd, from a vdd switch that is no longer in the netlist, and that term is now the n-well level itself. The full device check that the lift bench uses gave 0.59·Vin on the driver bench at ss_cold with attempt 4 (Xstack1 source). The bench was not changed.

### Design failures

- **Dead-rail p-well above dead_pump.** The p-well of the driver's dead-rail clamp and rectifier was on dead_gate, which a diode-connected native rectifies from dead_pump. It leaks back at ff_hot, so the well stood 0.09 to 0.11 V above the low level of dead_pump in every cycle, with the rail up or dead, which counted as 1.14·Vin after the fall to 100 mV. The p-well is now on dead_well, held at the lower of the two nodes by two natives. At L = 0.9 um they leaked dead_gate up from −110 to −84 mV at tt with the rail dead, so they are 2 um long.
- **Hold PMOS source ahead of its n-well at wake.** Xdown_hold had its n-well on vin and its source on clk. In the lift bench the clock reaches full swing within 50 ns while the pin charges through 5 kOhm into 200 pF, so the source stood 0.196 V forward (1.105·Vin at ff_hot with the rail dead). It now has its own n-well on clk.
- **Driver PMOS n-well floats near ground with the rail dead.** Xwell_dead (HVT, gate on vdd) had Vsg = Vin and barely conducted, so the well charged only through junction leakage, and its vin source stood 0.89 to 0.99·Vin forward. Xwell_dead is now a 10 um LVT device on dead_gate, and Xwell_mid sits in its own n-well (on stack1 with the rail up, on the n-well with the rail dead). The n-well stays within the phi kick of the pin after 20 us at every corner, and the row gives 0.924 at ss_cold, 0.672 at tt and 0.647 at ff_hot (attempt 5).
- **Coupling cap lifts stack1 at a dead-rail wake.** Not mended. With the rail dead, mid_well rises with the pin at wake, and the 72 fF cap carries stack1 up with it, so the source of Xstack1 stands forward against its n-well on the dead rail. In the clean-clone run of commit 1d9d1c1 dead_rail_body_bias gave 0.97, 0.93 and 0.95 at tt, ss_cold and ff_hot, all at Xstack1, against 0.67, 0.92 and 0.64 before the cap. The row is met, but above the plan's 0.8 target. A cap to a node that stays low with the rail dead, or a smaller cap with a stronger selector, is the next step.
- **Fast-well switch well behind stack1 after a late rail ramp.** With Xwell_mid in its own n-well, the HVT selector that ties the well to stack1 with the rail up has only about 0.55 V of Vsg at ss_cold, so after a late rail ramp the well stayed 0.5 V under stack1 for more than 100 us (3.42·Vin forward). A 72 fF MIM cap from the well to stack1 now carries the well up with the ramp. An LVT selector fixed the ramp too, but with the rail dead it filled stack1 from the n-well and forward-biased Xstack1 by 1.056·Vin at ff_hot.
- **Driver n-well lags the pin at wake on slow silicon.** Found with attempt 5, not mended. At ss_cold the pin reaches 170 mV within 2 us, while dead_gate is still above ground until about 2 us and reaches -60 mV only at 5 us. The n-well is 76 mV at 5 us and 171 mV at 10 us, so the vin source of Xwell_dead stands 0.90·Vin forward at 3 us. The pump core's own junctions peak in the same window (0.924·Vin at 4.2 us at x116 and x137), so the row is set there. With the decoupling cap on vin (attempt 6) the driver's worst junction fell to 0.581·Vin, and the row stayed at 0.925.
- **Stack drawn from the n-well with the rail dead.** Found with attempt 5. With str_fast_n at 0 V, Xwell_mid conducts from the n-well into stack1 at Vsg = Vin, so stack1 rises to 15 to 28 mV in the lift runs. The source of Xstack1 then stands that far forward against its body on vdd, far below the pump core's junctions. On the driver bench, which starts from the operating point, stack1 reached 117 mV at ss_cold with attempt 4 (0.59·Vin).
- **Pull-down gate well above vin at wake.** Not mended, and outside the junction figure. The clock lifts down_gate through its 1.25 pF coupling cap before the pin has charged, so the p-well of the pull-down gate group stands up to 0.19 V above its deep n-well on vin in the first 60 ns (well figure 1.05 at ff_hot with the rail dead).
- **Drivers load the pin in reset at ff_hot.** In the slow setting the slow pull-up's gate top sits a little above ground, which leaves about Vin of Vsg on the 120 um PMOS when it should be off. At ff_hot each driver then draws 8.0 uA, and the pin falls to 119 mV, so the pump starts only after release. Not mended, because the controller must hold the slow setting in reset, and any fixed lift of the gate's off level would take the 2 Vin of drive that ss_cold needs.
- **Fast n-well from the half-vdd node.** It stayed below the pin (attempt 3), because the diode stack supplies only a few nA. The driver keeps the three-quarter node. Note that even from that node the fast n-well is at 0.52 V at pgood, 1.07 V at 60 us and 1.28 V at 249 us, so the fast driver's strength still changes during the settle window.
- **Returned charge of the GBB devices at fast.** At about 0.15 V of Vsg from the DC node while their flying node is low, the six GBB devices return 247 nA, which is the largest loss after the pumped charge and the plate parasitics (48 of 322 nW on the schematic core). Narrowing them at fast cuts it but delays the settle (attempts 2, 6 and 7). Not mended.
- **Stages 2 and 3 do not start at 200 mV on ss_cold.** Their GBB gates (b1 and b2) rest on the DC node below, so the drive is 2·Vin only once the DC nodes stand a Vin apart, and at a cold start the delivering PMOS conduct at Vsg ≤ Vin. The quiet setting during calibration leaves the delivering wells near 0.6 V after pgood, which the mxp selectors return slowly on slow silicon. Not mended (three attempts above).
- **Cross-stage native switches conducted backwards.** A native delivering switch gated from the previous stage's same-phase node is at Vgs = −Vin in steady state, but during the start the lower DC node leads, and the gate then sits above both terminals in the off phase. Removed.
- **Tap check on a full-row n-well.** With four more natives in pws2 and pws3 the delivering PMOS island of nwp3 moved, and Magic's nwell.4 check flagged a corner of its full-row n-well above the 1 um well switches, far from every tap. Stepping the island's n-well down to each device's height cleared it. The islands have since moved beside their stages, and the current layout passes without the step.
- **Flying tracks a millimetre long.** The first layout placed the delivering PMOS islands after every deep n-well and joined each net's two tracks in one link field beyond the row, so every flying node ran about 1.1 mm of metal2 at a 0.6 um pitch (0.52 to 0.58 pF of top-plate parasitic at tt). Each island now follows its stage and each link stands inside its net's span. With nothing else changed, the lift run at tt (200 mV, 100 nA) went from VCE 59.2% and PCE 10.5% to 64.3% and 12.3%, and t90 from 23.1 to 25.1 us (`signoff sim signoff/lift.toml lift --corner tt -j 1 --at vin=0.2 --at iload=1e-7`), and ff_hot from 16.5% to 20.0%.
- **Boost-clamp well above its node.** After the fall from 250 to 100 mV the p-well pwg4 of the stage-3 boost clamps stood 0.13 V above the lower boost node (1.35·Vin at tt). Its selectors had only the boost swing of gate drive, about 0.18 V at 240 mV, and lost to the well's coupling to dnw3 and dnw4, in steady state as well. The clamps now sit in the p-well of n2, which is below both boost nodes at every Vin (fall figure 0.84 at tt).
- **Fast setting too weak at ff_hot.** With the delivering n-wells at vdd the DBB switches pass about 7.8 nA/um, and VCE at 200 mV and 100 nA was 16.5%. The GBB devices are now enabled at fast as well (VCE 63.9%), as the plan's Corners section proposed for one block bench.
- **Start-path p-well lagging a falling pin.** After the fall at ss_cold the p-well pws1 stood 0.11 V above vin (1.15·Vin), because its 0.42 um selector could not follow a 1 us fall. Xss1_x is now 2 um (0.79·Vin).
- **N-well spacing in a deep n-well with PMOS only.** With the boost clamps gone from dnw4, its PMOS zone started 1.2 um from the ring's n-well (nwell.2a). A zone with no p-well before it now starts 0.1 um further in.
- **Silent zero PCE in the core bench.** The first cut of the core bench's power split printed PCE 0 for a run with no input power. It now fails, as the lift and steady figures do.
- **Ideal plate drive in the top-plate bench.** The first cut drove the bottom plates from ideal sources. They now go through 1 kOhm, and k is read against the plate's own swing (541.7 and 540.6 fF at tt, before and after).
- **Whole circuit stops at reset release on ss_cold.** The fast-well line stepped the delivering wells through their junctions. Mended with a ramp resistor on vfast (see Aborts at release).
- **vfast left at vdd after the quiet setting.** Its pull-down was a PMOS, which stops a threshold above ground and discharged slowly, so Xwx*_f stood 4.8 Vin forward at tt. vfast now follows the controller's str_fast line, which drives both ways.
- **Driver native pull-down at Vgs = 0 at typical.** About 0.6 uA a driver while phi is high. Not mended (attempts above).
- **CI failed on a planted fault that no longer applied.** The comparator-swap patch had the top level's old context, from before the strength comparators were added beside the comparator, so `patch` refused it and the faults check failed. The patch now carries the current context. With the patch mended, a whole `.ci/run` on a clean clone passed in 19 minutes on 8 cores (both configurations running at once, each ending SIGNOFF OPEN).
- **pump_fall still held the first cut's core.** It now instantiates the pump and both drivers with the lines of a wake at 250 mV, and takes its forward bias from the same code as the lift bench.
- **Late pgood at ff_hot (C7).** It was no hold race. STA of the first cut's netlist at ff_100C_1v95 showed every hold path met (worst +0.27 ns). In a whole-circuit deck at ff_hot two rising-edge flops changed on falling gclk edges, because a long implicit step let the kit's dfrtp pass its input through on the falling edge. A 0.2 ns maximum step or trtol=1 gave the right sequence, so every run now uses `method=gear trtol=1`.
- **Slow n-well at 365 mV.** The first half-level path was an HVT PMOS at Vsg of about 0.1 V, which lost to the vdd switch's leakage. The slow n-well now sits on vin, and the slow PMOS gets its drive from a gate coupled below ground instead.
- **ff_hot edges of 200 ns.** With the n-well on vdd a PMOS passes 7.8 nA/um. A fast n-well at three quarters of vdd from a diode stack gave 81 ns with the 320 um PMOS alone.
- **Driver dead-rail follower starved.** Its enable PMOS saw only about 330 mV of Vsg from a one-stage negative pump. Not mended (pending).
- **Pump stage 3 never delivered at ss_cold.** The slow GBB drive is only about Vin while the stages are level. The slow PMOS went from 8 to 48 um (VCE 36% to 92%).
- **tt VCE of 59% with a 1/4 native alone.** a1 sat 85 mV below vin. The 8 um native segment is now on at typical too, at the cost of 44% reverse share through nA1.
- **543 nW from vdd at ff_hot.** The pull-down of the fast-well line leaked 210 nA. It is now 0.42/4 um (4.4 nW).
- **ff_hot VCE of 46 to 50%.** The well selectors leaked about 120 nA each at Vsg = 0. Their bodies moved to the delivering n-well, which is high at fast (58.5%).
- **Gate wire of a long native broke met1.3b.** A 4 um gate's contact is over 3 um wide, so the layout now leaves it with a narrow wire.
- **Capacitor spines too near the MIM.** capm.11 needs 1.34 um from unrelated metal3, so the spines moved 1.5 um out.
- **Links crossing the right spines.** The metal3 links between channels were placed before the array and shorted its right-side spines. They are now placed beyond everything.

## Real-number model

`model/lift_model.sv` is a real-number SystemVerilog model of the pump (Icarus, `iverilog -g2012`). It updates vout once a pump cycle into the 20 pF output and the load, from the Thevenin form of the three stages:

- Vout(open) = (N+1)·k·Vin, with N = 3 and k = C/(C+Ct),
- r_out = N·(1/(2f·C) + R_sw), with R_sw scaled by the number of switch units that the width code enables,
- P_in = (N+1)·I·Vin + 2N·alpha·C·Vin²·f + 2N·k·Ct·Vin²·f + driver + gate + leakage.

The pin is solved each cycle behind the harvester's 5 kΩ, so the model gives its own pin sag. The model takes the width code and the strength code as inputs. It holds only for the strength it was characterised in, and the runner (`model/lift_model_run.sv`) stops on any other. The load stops at ground, so a load beyond what the pump can carry gives 0 V.

k is C/(C+Ct) with Ct the mean top-plate parasitic of the six flying nodes of the extracted core. The output uses the specification's (N+1)·k·Vin. With the first stage fed from vin itself, the ideal output is (1+N·k)·Vin (design review, F12), which is (1−k)·Vin higher, and the bench prints the error of that form beside the main one.

### Model bench

The bench `model` in signoff/lift.toml is a command bench (`python3 -m tools.model_bench`). At its corner it runs three block simulations through the sign-off header and netlist, so the kit models, the corner and the extracted pump core come from signoff. It then compiles and runs the model with what they gave, and last it runs a transistor reference.

| Run | Deck | What it gives |
|---|---|---|
| plates | benches/model_plates.sp | C of one flying capacitor from its eight MIMs, k of the six flying nodes (as in the top_plate bench), and the plates' input capacitance with both phases in antiphase, which gives alpha once the top plates' series share is taken off |
| stage 2 under forced current | benches/model_stage2.sp | pump and both drivers from the harvester, code 1, the corner's setting; n1 held halfway between the pin and n2, forced current at n2, stage 3 unloaded. Gives stage 2's drop, stage 1's drop and current, the drivers' and clock sources' energy a cycle and the rail draw |
| stage 3 under forced current | benches/model_stage3.sp | the same with n2 held halfway between n1 and vout and the forced current at vout |
| reference | benches/model_reference.sp | the whole circuit (controller, calibration blocks, drivers, extracted core) from preset nodes, as in the steady bench, at 200 mV and 100 nA; vout over the last 10 us of 61 us. The bench fails unless pgood stands high through that span and the controller has loaded width code 1 and the strength setting that the model takes |

A stage's drop is its lower DC node plus k·Vpin less its upper DC node, and its switch resistance is drop/I − 1/(2f·C). The model takes the mean over the three stages. Stage 1 is not forced, since no port lies between it and stage 2, so its current is whatever the n1 hold draws from it. Its resistance joins the mean only where that current lies within a factor of two of the forced one. At 100 mV it carries 4 nA at 100 nA forced and runs backwards at 1 nA. The driver energy is the drivers' draw from the pin less the bottom- and top-plate charge of the model's own terms. The leakage term is the rail's draw in the stage-2 run, which is a fraction of a nanowatt below zero at tt and ss_cold, and the model takes it as it is.

Command: `signoff sim signoff/lift.toml model --corner C -j 1`. A run takes 4.6 to 5.9 CPU-minutes, most of it in the reference. `--at vin=V --at iload=I` moves the bench, `--at reference=0` leaves out the reference, `--at reference_us=T` sets its length, and `--at iforce=I` forces another current through the stages than the model's load.

### Model against transistors

Model figures come from the model, the others from the extracted core with the schematic drivers (block runs) or from the whole circuit (reference). 200 mV, 100 nA, one bench run a corner. A first ff_hot run with a 61 us reference gave 426.4 mV for the transistors, still rising by 13.5 mV in its last 10 us, and 16.8%.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| strength, code | 1, 1 | 0, 1 | 2, 1 |
| C (pF), Ct mean (fF), k | 10.12, 410, 0.961 | 11.37, 422, 0.964 | 8.94, 445, 0.953 |
| alpha | 4.10% | 3.69% | 5.17% |
| stage drop (mV) at current (nA), stage 1 / 2 / 3 | 96.0 at 128.5 / 94.8 at 98.1 / 85.5 at 99.2 | 144.2 at 133.6 / 143.4 at 96.8 / 141.9 at 97.7 | 64.3 at 76.1 / 62.2 at 99.2 / 75.4 at 99.8 |
| R_sw, stage 1 / 2 / 3 (kΩ) | 697 / 917 / 813 | 1035 / 1436 / 1408 | 789 / 571 / 700 |
| R_sw, mean (kΩ) | 809 | 1293 | 687 |
| driver and gate energy a cycle (fJ) | 166, 23.7 | 71.9, 27.3 | 122.9, 21.9 |
| rail (nW) | −0.10 | −0.72 | 1.92 |
| model vout (mV) | 469.3 | 337.1 | 500.3 |
| model vout with (1+N·k) (mV) | 476.7 | 344.0 | 509.3 |
| model pin (mV), input power (nW), PCE | 189.1, 437, 10.7% | 191.4, 356, 9.5% | 189.8, 412, 12.1% |
| reference vout (mV), change over its last 10 us | 493.1, −0.4 | 275.9, −33.4 | 531.2, +0.1 |
| reference n1, n2 (mV) | 295.1, 394.2 | 278.3, 321.5 | 312.4, 432.3 |
| reference pin (mV), PCE | 190.4, 12.6% | 193.1, 9.0% | 190.8, 13.6% |
| vout_error_pct (5% at most) | 4.82% (met) | 22.2% | 5.80% |
| error with (1+N·k) | 3.33% | 24.7% | 4.11% |

The row is met at tt only. At ss_cold the whole circuit does not start at 200 mV from cold (section Attempts on the missed rows), and from the preset nodes of the reference it does not hold either: vout falls 33 mV in the last 10 us, with n2 above vout. The stage runs hold the neighbouring DC nodes a stage step apart, so every stage there pumps (drops of 142 to 144 mV), which the whole circuit never reaches. At ff_hot the slow setting in reset pulls the pin to 139 mV and vout from its 500 mV preset to about 340 mV within 5 us, and after release vout climbs at about 1.4 mV/us. The reference therefore runs 301 us in the fast setting, and ends within 0.1 mV of settled. The model then lies 31 mV below the transistors (5.80%). Stage 1 there carries only 76 nA in its run, and its resistance taken at that current and applied at 100 nA gives 84 mV of drop, where stage 1 of the reference drops 60 mV.

At tt the (1+N·k) form would bring the error from 4.82% to 3.33%, so the F12 difference, (1−k)·Vin = 7.4 mV, explains 31% of it. At ff_hot it explains 29% (4.11% against 5.80%, (1−k)·Vin = 9.0 mV), and the (1+N·k) form would meet the row there. At ss_cold the model lies above the transistors, and the (1+N·k) form adds to the error. The row is judged on the specification's (N+1)·k form.

The stage runs read stage 2 as the weakest at tt (94.8 mV at 98 nA against the reference's 84 mV between n1 and n2). With n1 held at the midpoint, n1 sits at 276 mV against 295 mV in the whole circuit, so stage 2 works at lower levels than in the chain.

### Records

Every record runs at tt, one run a line, with the commands `make model-settle-records`, `make model-sweep-records` and `make model-load-records` (`make model-records` for all three). The printed output of each run is kept in build/records/NAME.txt.

**Settling at 100 mV and 1 nA (model).**

| Run | Stage current forced | R_sw mean | model vout | model VCE | model t90 |
|---|---|---|---|---|---|
| model_settle_100mv_1na | 1 nA | 46.9 MΩ | 234.8 mV | 60.1% | 6.49 ms |
| model_settle_100mv_1na_force_100na | 100 nA | 973 kΩ | 372.4 mV | 95.3% | 144 us |

The model settles on one resistance for the whole transient. At 1 nA the stages drop 40 to 52 mV, most of which stands at zero current, so drop/I is 41 to 53 MΩ and the settling time is far too long. Taken at 100 nA the resistance is nearer what a cold start sees, but the zero-current part of the drop is then lost and the output is too high. The two figures bound the model's t90 at 100 mV and 1 nA, 144 us to 6.5 ms. A drop with a zero-current offset and a slope, from two forced currents, would serve both, and is not built.

**PCE and VCE against load (model).** Each point is its own bench run, with the blocks characterised at that Vin and load (`make model-sweep-records`, runs model_sweep_VIN_LOAD). Every figure is the model's.

| Load (model VCE, PCE) | 100 mV | 150 mV | 200 mV | 250 mV |
|---|---|---|---|---|
| 1 nA | 60.1%, 0.46% | 63.2%, 0.21% | 73.1%, 0.15% | 84.2%, 0.13% |
| 3 nA | 59.1%, 1.35% | 62.5%, 0.63% | 72.7%, 0.46% | 84.0%, 0.39% |
| 10 nA | 56.4%, 4.06% | 61.6%, 2.02% | 71.7%, 1.49% | 83.5%, 1.28% |
| 30 nA | 48.5%, 9.14% | 43.9%, 4.06% | 69.1%, 4.12% | 82.3%, 3.64% |
| 100 nA | 16.0%, 6.95% | 38.6%, 9.80% | 62.1%, 10.74% | 78.2%, 10.24% |
| 300 nA | 0.0%, 0.00% | 0.0%, 0.00% | 17.1%, 6.54% | 65.2%, 19.62% |
| 1 uA | 0.0%, 0.00% | 0.0%, 0.00% | 0.0%, 0.00% | 0.0%, 0.00% |
| 3 uA | 0.0%, 0.00% | 0.0%, 0.00% | 0.0%, 0.00% | 0.0%, 0.00% |

Where the load exceeds what (N+1)·k·Vin can hold across r_out, the model's output stops at ground and both figures are 0, and just short of that it falls steeply (16.0% at 100 mV and 100 nA, 17.1% at 200 mV and 300 nA). The dip at 150 mV and 30 nA comes from stage 1, which carries 17 nA in its run and just joins the mean (4.9 MΩ against 2.7 and 2.3 MΩ for stages 2 and 3). At 1 and 3 uA the load mirror of the stage runs cannot carry the forced current, so those points say only that the pump does not deliver it.

**Model against transistors at three loads (tt).** The transistor side is the bench's reference at each load (whole circuit from preset nodes, vout over 50 to 60 us), the model side the model characterised at that load.

| Load | model vout, pin | transistors vout (change over the last 10 us), pin | transistors n1, n2 | error | error with (1+N·k) | model PCE | transistors PCE |
|---|---|---|---|---|---|---|---|
| 10 nA | 547.6 mV, 191.0 mV | 584.6 mV (+9.5), 191.0 mV | 320.1, 448.7 mV | 6.33% | 5.06% | 1.49% | 1.61% |
| 100 nA | 469.3 mV, 189.1 mV | 493.1 mV (−0.4), 190.4 mV | 295.1, 394.2 mV | 4.82% | 3.33% | 10.7% | 12.6% |
| 1 uA | 0 mV, 185.9 mV | 25.9 mV (−3.0), 189.3 mV | 175.2, 98.4 mV | 100% | | 0 | 1.46% |

At 10 nA the reference is still rising (a preset near the 100 nA level lies below the 10 nA level), so the error there is an upper bound on a rising figure, and stage 1 carries 90 nA in its run and is left out of the mean. At 1 uA neither side pumps: the stage runs could force only 221 to 343 nA, because the load mirror, sized for 1 to 100 nA, leaves saturation as its node falls, and the whole circuit holds vout at 26 mV with n2 below n1 and n1 below the pin. The model's output stops at ground there.

### Design failures

- **Quarter-width slips not caught.** The plan's model fault, a switch unit at a quarter of its width, raises vout at tt in the model and in the transistors alike, because a narrower switch returns less charge, so no such slip moves the error over 5%. The planted fault widens a native segment instead (below).
- **One switch resistance for every load.** Taken at 1 nA the stage drop is mostly a zero-current offset, and the model's t90 at 100 mV and 1 nA comes out at 6.5 ms, against 144 us when taken at 100 nA. Not mended; a drop with an offset and a slope is the fix.
- **CI over 30 minutes.** The clean-clone run of 1d9d1c1 took 2739 s. The ff_hot reference runs 301 us (12 CPU-minutes) because the slow reset setting pulls vout down from its preset at ff_hot, and the model fault reruns the bench at all three corners (987 s of faults phase). Not mended; an earlier release in the reference deck is the next step.
- **Ideal hold in the stage runs.** The stage decks hold the neighbouring DC node at the midpoint of its neighbours with a linear controlled source behind 1 kOhm, an ideal element on an inner node of the pump. It is a characterisation fixture like the forced current, and the whole-circuit reference has none, but it sets stage 2 at lower levels than the chain (n1 276 against 295 mV at tt). Not mended.

### Planted fault

tests/faults/switch_unit_wide.patch draws the stage-2 native charging segment Xnva2_slow at four times its width (32 um in place of 8 um) in layout/pump_core.tcl, so the extracted core carries it and the schematic does not. It is the `[[fault]]` of signoff/lift.toml with `fails = "spec:model_vout"`.

| Run at tt, 200 mV, 100 nA | model vout | transistors vout | error |
|---|---|---|---|
| clean | 469.3 mV | 493.1 mV | 4.82% |
| Xnva2_slow at four times its width | 459.7 mV | 490.9 mV | 6.37% |
| Xpa2_u at a quarter of its width (tried, earlier tree) | 476.2 mV | 493.5 mV | 3.49% |
| Xna2_u at a quarter of its width (tried, earlier tree) | 480.0 mV | 496.4 mV | 3.31% |
| Xnva2_slow at a quarter of its width (tried, earlier tree) | 485.4 mV | 496.6 mV | 2.26% |

The model moves by 9.6 mV and the transistors by 2.1 mV. The wider native returns more charge while it sits at Vgs = 0, and the stage runs see it in the drops of both stage 1 and stage 2 (101.7 and 100.2 mV against 96.0 and 94.8), while in the whole circuit n1 falls 6.4 mV and vout only 2.1 mV. The quarter-width slips named in the plan raise vout at tt, in the whole circuit as in the model, because every narrower switch returns less charge there, so none of them moves the error above 5%.

Because the row fails at ss_cold and ff_hot without the fault, the faults check of signoff/lift.toml cannot count it, since signoff counts a fault only on a row that passes without it. It stands in signoff/pending as lift:faults:switch_unit_wide. A scratch configuration at tt alone (the model bench, the row and this fault, not kept) was run through the faults check with `signoff run CONFIG --only faults -j 1`, and gave "caught by spec:model_vout: 6.37008 % (at most 5) at tt". `signoff run signoff/lift.toml --only faults` was not run, because without the spec check in the same run it reruns every row of the configuration at every corner without the fault, which is the CI run itself.

### Not run

- `signoff run signoff/lift.toml --only faults` and a whole `signoff run` (see Planted fault).
- The records and the tried slips ran on the tree before the drivers' PMOS n-well was held on the pin with the rail dead and before the benches took the routed controller. The bench at each corner and the fault at tt ran again on the current tree (routed controller), and at tt the figures agree with the earlier tree within 0.01 mV (4.818% against 4.818%, 6.371% against 6.370% with the fault).
- A drop model with a zero-current offset and a slope, which the settling record wants.
- The model at the crossings, and the model at any strength other than the one that the sense reads on each corner's silicon. The runner stops when asked for another.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow. A crossing is a locked corner with its temperature or rail moved by `--at`, or one of the two corners of records/crossing_corners.toml for passives against transistors. records/crossings.toml (the models configuration) and records/crossings_core.toml (the drawn core's configuration) include the locked configuration and those two corners, and nothing in records/ is run by CI. Slow and cold at the low rail is the locked ss_cold corner itself, so it was not run again.

| Crossing | Process | Rail (V) | Temperature (C) | res, cap | Corner and overrides |
|---|---|---|---|---|---|
| fast, hot, low rail | ff | 1.62 | 70 | low | ff_hot, `--at vdd=1.62` |
| slow, hot | ss | 1.62 | 70 | high | ss_cold, `--at temp=70` |
| fast, cold | ff | 1.98 | 0 | low | ff_hot, `--at temp=0` |
| fast, passives high | ff | 1.98 | 70 | high | ff_rc_high |
| slow, passives low | ss | 1.62 | 0 | low | ss_rc_low |

`make crossings` makes every run below, one after another, and keeps the printed figures in build/records/NAME.txt. Each run is `signoff sim records/crossings.toml BENCH --corner CORNER -j 1 [overrides] --out build/records/run/NAME`, with records/crossings_core.toml for the core bench. The strength sense runs at 105, 200 and 250 mV. The driver and core benches run at 200 mV in the setting that the sense reads there (`--at str=N`), because the static lines otherwise pick the setting from the temperature of the locked corners. The core is extracted with the schematic drivers, and every other block is on the schematic.

| Figure | ff, 1.62 V | ss, 70 C | ff, 0 C | ff, res/cap high | ss, res/cap low |
|---|---|---|---|---|---|
| strength read at 105 / 200 / 250 mV | 2 / 2 / 2 | 0 / 1 / 1 | 0 / 1 / 1 | 2 / 2 / 2 | 0 / 0 / 0 |
| on replica / half, 200 mV (1 is the decision) | 2.00 | 1.22 | 2.00 | 2.01 | 0.060 |
| half / off replica, 200 mV (1 is the decision) | 0.61 | 26.8 | 12.4 | 0.69 | 45.1 |
| driver setting | fast | typical | typical | fast | slow |
| phi low / high (mV) | 2.3 / 198.5 | -0.4 / 195.5 | 0.9 / 198.2 | 0.3 / 197.8 | -0.8 / 197.8 |
| phi rise / fall (ns) | 36 / 76 | 89 / 52 | 30 / 38 | 82 / 75 | 180 / 45 |
| driver clock + crowbar + leakage (nW) | 37.7 | 42.2 | 38.9 | 24.5 | 20.7 |
| driver fwd_ratio | 0.50 | 0.64 | 0.60 | 0.54 | 0.54 |
| comparator decisions, 142 then 185 mV | 1 0, 0 1 | 1 0, 0 1 | 1 0, 0 1 | 1 0, 0 1 | 1 0, 0 1 |
| comparator delay (ns) | 5.6 to 6.1 | 7.3 to 7.9 | 3.0 to 3.2 | 3.1 to 3.2 | 8.2 to 8.9 |
| common kick on inp and inm (mV) | 30 to 37 | 26 to 32 | 52 to 60 | 53 to 60 | 22 to 28 |
| taps (mV) | 124.79 / 159.73 / 209.65 | 124.81 / 159.76 / 209.69 | 124.83 / 159.79 / 209.72 | 124.87 / 159.83 / 209.78 | 124.77 / 159.71 / 209.61 |
| tap Thevenin R, 160 mV (kOhm) | 33.9 | 44.2 | 32.5 | 44.5 | 32.3 |
| vref current, en low (pA) | 42 | 5.2 | 0.77 | 42 | 0.33 |
| controller codes at 105, 142, 185, 235 mV | 3, 2, 1, 0 | 3, 2, 1, 0 | 3, 2, 1, 0 | 3, 2, 1, 0 | 3, 2, 1, 0 |
| controller clocks to pgood | 6.25 (7.25 at 235 mV, see below) | 6.25 | 6.25 | 6.25 | 6.25 |
| controller rail, clock stopped (nW) | 3.01 | 0.89 | 2.37 | 6.33 | 0.83 |
| core VCE, 200 mV, 10 nA (60%) | 75.4% | 60.0% | 85.8% | 72.5% | 65.5% |
| core cold-start forward bias / Vin | 1.02 | 1.20 | 1.14 | 1.00 | 1.47 |
| core pin power, 10 nA (nW) | 400 | 398 | 376 | 347 | 285 |

The same core bench at the locked corners gives VCE 78.1% at tt, 57.6% at ss_cold and 75.8% at ff_hot (`make core-records`). No block misses its row at a crossing, although the core's cold-start forward bias stands above Vin at every crossing, as at the locked corners. The comparator, ladder and controller work at every crossing: the decisions and codes are right, the taps stay within 0.4 mV of their values, and the comparator delay stays under 9 ns. The controller's strength answers come from the bench's replica model, so they do not test the sense.

### Margins at the crossings

- **Core VCE at ss and 70 C, 60.0% in the typical setting.** The row is met by 0.02 points. The sense reads typical there, with the on replica at 1.22 of its decision level against 1.56 at tt. The slow setting (`--at str=0`) gives 82.8%, with 726 nW drawn by the drivers against 386 nW. The read is one that the core works with, but only just, so the on replica's decision sits close to the weakest silicon that the typical setting serves.
- **Core at ff with res and cap high.** The fast setting gives 72.5%. The typical setting (`--at str=1`) would give 60.3% there, with the pin sagging to 160 mV and 1.27 uW drawn by the drivers, so the fast read is the right one.
- **Core forward bias.** The cold-start forward bias of the core lies between 1.00 and 1.47·Vin at every crossing, as at the locked corners (1.21 at tt, 1.46 at ss_cold, 1.01 at ff_hot). The largest is at ss with res and cap low, on a device at a3, as at ss_cold.
- **Slow driver at 105 mV.** At ss and 70 C and at ff and 0 C the sense reads slow at 105 mV, although it reads typical at 200 mV. The slow driver at 105 mV swings 84 mV (ss, 70 C) and 92 mV (ff, 0 C) of a 102 mV pin, 82% and 90%, and loses 49 and 43 nW a driver, 36 and 32 nW of it off leakage. The core was not run at 105 mV.
- **Marginal read at ff, 0 C and 105 mV.** The on replica reads 0.974 of its decision level, so a mismatch sample can read typical there. No mismatch sample of the sense was run, and the driver was not run in the typical setting at 105 mV.
- **Late pgood at ff and 1.62 V.** In the fourth calibration (235 mV) of ctrl_gates, ladder_en rose one clock late and pgood came 7.25 clocks after release, against 6.25 in the other three, inside the specification's 8. A copy of the deck with a 2 ns maximum step in place of 50 ns gave 6.25 clocks in all four calibrations, so the late edge comes from the step control of the simulator (the kit's flops passing their input on a long implicit step, as in the ff_hot design failure), and not from the controller. The bench's step is unchanged.

## Mismatch, cold-calibration and dead-rail records

These records are kept outside CI. `make mismatch-records` runs them one after another from mk/records_mismatch.mk, with two simulations at once for the sample runs and one for the others. Each run writes build/records/NAME.txt and its run folder build/records/run/NAME. Every figure below is schematic, with the pump core extracted in the lift and cal runs. The lift and cal records were run again on the current core and layout, each table saying on which commit. The offset and strength records do not involve the pump.

### Comparator offset at the extremes

The row comparator_offset is judged at tt only. At ss_cold and ff_hot the offset is a record, from `signoff sim signoff/lift.toml offset --corner C --samples 30 -j 2 --out build/records/run/offset_C` (`make offset-records`). spec/table.md gives only mean minus and plus 3 sigma, so the sample figures were read from the offset_mv line of each sample's run.log. Sigma is the sample standard deviation, as the sign-off command takes it.

| Figure, 30 fixed-seed samples | ss_cold | ff_hot | Limit or target |
|---|---|---|---|
| mean | -0.30 mV | -0.42 mV | target within ±3 mV |
| sigma | 1.70 mV | 1.90 mV | |
| 3 sigma | 5.09 mV | 5.70 mV | target 9 mV, limit 15 mV |
| mean - 3 sigma, mean + 3 sigma | -5.39 mV, +4.79 mV | -6.11 mV, +5.28 mV | within ±15 mV |
| worst sample | -3.45 mV (sample 24) | -4.11 mV (sample 2) | |
| greatest sample | +2.28 mV (sample 3) | +2.99 mV (sample 3) | |

Both corners meet the target. Sigma is 1.79 mV at tt, so ff_hot spreads about 6% more.

### Strength sense under mismatch

The decision to sample was chosen from the margins of section Strength sense and controller and from two nominal runs at tt, 200 mV and ff_hot, 250 mV (`signoff sim signoff/lift.toml strength_sense --corner C -j 1 --at vin=V`). The corners fix an answer at 200 mV only. Of those answers the on-replica decision at tt lies nearest its threshold, with a margin of 1.562 (rep_on 154.9 mV against half at 99.2 mV). The off-replica decision at ff_hot comes a close second, with 0.638 at 250 mV (1/1.568) and about 0.61 at 200 mV. At tt the on-replica margin passes 1 between 105 mV (0.36) and 200 mV, where no answer is fixed, so that crossing was not sampled.

The strength_sense bench has no row, so `--samples` does nothing for it from signoff/lift.toml. records/strength_mismatch.toml includes signoff/lift.toml and adds two stretch rows at tt and 200 mV with 30 samples, on_margin at least 1 and strength exactly 1. records/strength_mismatch_fast.toml does the same at ff_hot and 250 mV for off_margin (at most 1) and strength 2, in a file of its own because `signoff sim` runs every row of a configuration at the corner it is given. Both files sit outside signoff/, since CI runs every configuration there, and `signoff validate` passes on both.

Commands (`make strength-mismatch-record`):
- `signoff sim records/strength_mismatch.toml strength_sense --corner tt --samples 30 -j 2 --at vin=0.2 --out build/records/run/strength_mismatch_tt`
- `signoff sim records/strength_mismatch_fast.toml strength_sense --corner ff_hot --samples 30 -j 2 --at vin=0.25 --out build/records/run/strength_mismatch_ff_hot`

| Figure, 30 fixed-seed samples | tt, 200 mV, on replica | ff_hot, 250 mV, off replica |
|---|---|---|
| margin nearest 1 | 1.315 (sample 16) | 0.746 (sample 26) |
| margin, mean and sigma | 1.538, 0.113 | 0.640, 0.044 |
| margin, mean ∓ 3 sigma | 1.20 | 0.77 |
| margin, other end | 1.833 | 0.565 |
| replica at the strobe | 130.5 to 181.9 mV, sigma 11.2 mV | 166.1 to 219.3 mV, sigma 12.8 mV |
| half at the strobe | 98.9 to 99.5 mV | 123.4 to 124.1 mV |
| least distance from replica to half | 31.2 mV | 42.2 mV |
| other replica's margin, worst | off 21.8 | on 2.00 |
| strength read | 1 in every sample | 2 in every sample |

Every sample reads the right strength. The spread comes from the replicas, because half moves by only 0.13 to 0.16 mV sigma, and the least distance to half is more than five times the comparator's 3 sigma. The lowest tt sample falls in the 1.3 to 1.4 that the plan expected for the nominal margin.

### Calibration with the pump cold (F6)

The cal bench has a parameter cold, 0 by default. cold=1 multiplies the preset of vout, n1 and n2 by zero and sets the pin to Voc, so the pump starts empty while the controller wakes. The default run is unchanged: cal at tt and 142 mV printed the same figures with the bench before and after the change (post-processing output identical, code 2, strength 0, 7 clocks, pin 136.845 and 136.842 mV at the strobes).

Command: `signoff sim signoff/lift.toml cal --corner C -j 1 --samples 0 --at vin=0.142 --at cold=1 --out build/records/run/cal_cold_C` (`make cal-cold-records`, which also runs the settled case at tt as cal_settled_tt). `--samples 0` leaves out the ten mismatch samples that the row cal_mismatch_142 adds at tt.

| Figure, 142 mV | tt, settled | tt, cold | ss_cold, cold | ff_hot, cold |
|---|---|---|---|---|
| code (2 wanted) | 2 | 2 | 2 at pgood, then the run stopped | 2 |
| strength | 0 | 0 | 0 at pgood, then the run stopped | 2 |
| clocks (8) | 7 | 7 | 7 at pgood | 7 |
| pin at strobe 1, 160 mV tap | 137.32 mV | 137.47 mV | 141.19 mV | 125.28 mV |
| pin at strobe 2, 125 mV tap | 137.37 mV | 137.57 mV | 141.14 mV | 129.31 mV |
| lowest pin | 136.5 mV | 131.0 mV, at release | | 88.1 mV, at release |
| vout at 14.9 us | 521 mV | 56 mV | 35 mV at the stop | 43 mV |

These runs were made on commit 545c9ea (drawn ramp and flying tracks next to the row), before the driver's n-well change, which does not act with the rail up apart from a 1.6 ns faster fast-setting rise on the driver bench. The first records, on the tree before the boost-clamp, GBB and layout changes, gave the same codes and pins within 0.5 mV.

- At tt the cold pump barely loads the pin. The second strobe sees 12.7 mV above the 125 mV tap (124.83 mV), so the sag that F6 describes does not appear at this corner.
- At ff_hot the pin falls to 88.1 mV at release and is back at 125.3 mV by the first strobe. The second strobe sees 129.31 mV, which is 4.5 mV above the 125 mV tap (124.82 mV). The right code is loaded, but a comparator whose offset is above +4.5 mV would load code 3. At ff_hot the offset's mean + 3 sigma is +5.28 mV, so about 2.5 sigma of margin is left. We count this case as a miss, because the margin is smaller than the offset's 3 sigma at ff_hot (5.70 mV), where the design expected 13.5 mV at 142 mV.
- At ss_cold the run stopped with "timestep too small" at node xanalog.phi1 at 10.002 us, 0.4 ns after pgood crossed half the rail, while the loaded lines switched the drivers. A copy of the run deck with a 2 ns maximum step in place of 10 ns, every node saved, went on to 10.234 us and stopped again (node vdd#branch, the last steps moving the load mirror at vout = 35 mV). In that copy both strobes had been taken (141.19 and 141.14 mV, far from either tap), and the code lines read 2 and the strength lines 0 from pgood on. The sign-off run is void, so this case failed. The late-wake run at ss_cold and 105 mV stops at pgood in the same way (below).

### Dead-rail start at 105 mV (F5)

Command: `signoff sim signoff/lift.toml lift --corner C -j 1 --at vin=0.105 --at iload=1e-8 --at rail=0 --out build/records/run/dead_rail_105_C` (`make dead-rail-records`). The location of the worst forward bias is the fwd_at line that the lift figures print.

| Figure, 105 mV, 10 nA, rail at 0 V | ss_cold | ff_hot | tt |
|---|---|---|---|
| VCE (60%) | 0.30% | 25.4% | 5.54% |
| vout, pin | 1.2 mV, 104.9 mV | 97.9 mV, 96.2 mV | 22.9 mV, 103.2 mV |
| fwd_ratio (1.0, target 0.8) | 0.979 | 0.570 | 0.802 |
| worst junction | driver 1, Xwell_dead, at its vin terminal | pump core, a stage-1 GBB node (x68, gna1_s0) | pump core, start path at vin (x133) |
| well fwd_ratio | 0.953, driver 2 ddown_well | 1.010, the same | 0.954, the same |
| t90 | none, vout below the pin | 37.7 us | none, vout below the pin |

These runs were made on commit 3ed0029, with the driver's n-well held on the pin. Every corner misses the 60% of VCE, and the forward bias is met at every corner. With the rail dead the pump does not start at 105 mV at ss_cold and tt, and at ff_hot vout sits only 1.7 mV above the pin. At ss_cold the driver's n-well still lags the pin in the first microseconds of the wake (section Driver n-well with the rail dead). The first records, before the boost-clamp, GBB, layout and driver changes, gave the same VCE within 0.5 points and a forward bias of 0.994, 1.068 and 1.002 at Xdown_hold. The p-well of the pull-down gate group stands 1.01·Vin above its deep n-well at ff_hot at wake, outside the junction figure (section Design failures of the Corner step).

### Late wake: rail ramped after vout settles

lift.sp has a parameter wake_at, 0 by default, which leaves the run as it was. With wake_at=T the rail stays at 0 V until T and ramps to vdd in 10 us, clk18 starts 5 us after the ramp, rst_n is released 5.25 us after that (a quarter clock after a clk18 edge), and the run stops at T + 200 us. The lift figures take the power window as the last 50 us of the run, which is the old 200 to 250 us for a default run. They find the release from rst_n itself, so nothing assumed 40.25 us. tests/test_figures.py has a late-wake case.

The default run was checked against the bench before the change. The dead-rail case at ff_hot and 105 mV, run again on the new deck, gave the same 23129 points and no difference in any saved vector.

Command: `signoff sim signoff/lift.toml lift --corner C -j 1 --at vin=0.105 --at iload=1e-8 --at rail=1 --at wake_at=150e-6 --out build/records/run/late_wake_105_C` (`make late-wake-records`). `--at rail=1` keeps the sign-off command from adding the rail=0 case of the dead-rail rows.

| Figure, 105 mV, 10 nA, rail ramped from 150 us | ss_cold | ff_hot | tt |
|---|---|---|---|
| code (3 wanted) | run void | 3 | 3 |
| strength (0 at ss_cold, 2 at ff_hot) | run void | 2 | 0, the answer of the nominal sense at 105 mV |
| pgood, clocks from release (8) | 177.0 us, then the run stopped | 177.0 us, 7 | 177.0 us, 7 |
| vout before the ramp (149 us) | | 97.9 mV | 19.7 mV |
| vout just after pgood (178 us) | | 129 mV | 85 mV |
| vout at 350 us | | 77 mV, falling | 185 mV, rising |
| VCE over 300 to 350 us (60%) | | 19.5%, vout below the pin | 44.0% |
| PCE | | 0.90% | 1.29% |
| rail after pgood | | 16.7 nW | 1.55 nW |
| fwd_ratio (1.0) | | 4.16 | 4.96 |
| worst junction | | Xwx*_f (x195) against vfast | Xwx*_f (x226) against vfast |
| well fwd_ratio | | 0.95, driver 2 ddown_well | 2.05, ddpw_n1 |
| pin between ramp and release | | 70 mV | 98.9 mV |

These runs were made on commit 3ed0029. At ss_cold the run stopped with "timestep too small" at xlift.xanalog.phi1 at 177.04 us, just after pgood, as the cold calibration at ss_cold does; on the tree before the boost-clamp, GBB and layout changes the same run had finished (VCE 3.7%, fwd_ratio 5.06). Calibration loads the right code and strength at ff_hot, and the code at tt, in 7 clocks. The pump does not lift after it at ff_hot, where vout falls below the pin in the fast setting, and at tt it is still rising at 350 us (t90 290 us). Every corner misses the 60% of VCE.

The forward bias peaks just after release, while vfast rises and the PMOS n-wells of the stages still sit near 0.1 V because the pump had hardly pumped on the dead rail. This is the Xwx*_f hazard of the body_bias row, made larger by the low wells. At ff_hot the drivers pull the pin down to 70 mV while the rail is up and rst_n is still low.

At 200 mV the same late wake was run at ff_hot and ss_cold (`--at vin=0.2`, otherwise the same command). Calibration is right at both corners, and both miss VCE and forward bias.

| Figure, 200 mV, 10 nA, rail ramped from 150 us | ff_hot | ss_cold |
|---|---|---|
| code (1 wanted), strength (2 at ff_hot, 0 at ss_cold) | 1, 2 | 1, 0 |
| pgood, clocks from release | 177.0 us, 7 | 177.0 us, 7 |
| vout before the ramp, at 350 us | 227 mV, 605 mV | 8 mV, 145 mV, rising |
| VCE over 300 to 350 us (60%) | 78.5%, t90 254 us | 17.0%, vout below the pin |
| fwd_ratio (1.0) | 2.39, Xwx*_f (x195) against vfast just after release | 3.42, driver 1 Xwell_mid against stack1; 3.22 at Xwx*_f (x226) with the coupling cap below |
| pin between ramp and release | 118 mV | 192 mV |

At ss_cold and 200 mV this run found a fault of the driver. After the ramp the n-well mid_well of the fast-well switch Xwell_mid stayed about 0.5 V below stack1 for more than 100 us (0.24 V against 0.75 V at 160 us, 0.49 against 0.83 V at 250 us), because its HVT selector, gated from vin, has only about 0.55 V of Vsg on slow, cold silicon, and the source of Xwell_mid stood 3.42·Vin forward. This came with the driver's n-well change (section Driver n-well with the rail dead) and is not seen in runs whose rail is up from the start, where the operating point sets the well. Two fixes were run on the same late wake (`signoff sim signoff/lift.toml lift --corner ss_cold -j 1 --at vin=0.2 --at iload=1e-8 --at rail=1 --at wake_at=150e-6`):

| Change | Late wake, ss_cold, 200 mV | Dead rail, 200 mV, 10 nA | Kept |
|---|---|---|---|
| the selector Xmid_well_up as LVT at 0.42/0.35 um | fwd_ratio 3.22 at Xwx*_f (x226), the body_bias hazard; Xwell_mid no longer the worst | 1.056 at ff_hot, at Xstack1 against its n-well on vdd (0.921 at ss_cold): with the rail dead the LVT selector at Vsg = 0 fills stack1 from the n-well | no |
| a 72 fF MIM cap from mid_well to stack1, so that the well follows stack1 when the rail ramps (about 8 fF of well) | fwd_ratio 3.22 at Xwx*_f (x226); VCE 17.0%, unchanged | 0.928 at ss_cold against 0.921 (Xstack1); in the clean-clone run 0.97 at tt and 0.95 at ff_hot against 0.67 and 0.64, at Xstack1 | yes |


### Design failures

- **.if in the lift deck.** A first version selected the late-wake sources with `.if (wake_at > 0)`. ngspice then lost the kit's parameters (undefined rrdl, rcrdlcon, cp1f) and stopped. The deck now selects them with conditional expressions inside braces.
- **Release moved by a rounding.** Inside an expression 40.25u rounds to another double than the written 40.25u. With the release written as an expression the default run's time points moved by up to 5e-14 s from 40.25 us on, and its waveforms by up to 88 nV, with the same figures. The release keeps its written corners, and the late wake adds its own after them. The flat rail has its corners at and after the stop time.

## First cut: pump core

pump_core is the three-stage cross-coupled pump of the plan, with 10 pF flying caps (four 2.5 pF cap_mim_m3_1 units each) and the 20 pF output cap (eight units). Stage k has flying nodes a_k and b_k between the DC nodes vin, n1, n2 and vout. The a caps are driven by phi1 and the b caps by phi2. Each switch position has an always-on unit, a one-unit segment (seg_dis0) and a two-unit segment (seg_dis1). A segment gate is fed through a PMOS pass gated by its seg_dis line and clamped off by an NMOS, so 0 V on seg_dis (also a dead rail) enables it, and no gate floats.

The switch table departs from the plan in four places. Each is an architecture change that has not been through the plan's review yet.

| Device | Plan | As built | Reason |
|---|---|---|---|
| nA2, nB2 | gate b2 (a2), DBB | gate b3 (a3), GBB, well DBB from b2 (a2) | at Vgs = Vin an LVT switch needs about 1000 um for 100 nA |
| nA3, nB3 | gate b3 (a3), DBB | gate g4b (g4a), boosted, well DBB from b3 (a3) | no pump node lies 2·Vin above n2. g4a and g4b are coupled from phi1 and phi2 by 0.8 pF and clamped to dnw3 |
| pA3, pB3 | gate b2 (a2), GBB | gate b3 (a3), well the higher of vout and a3 | a PMOS at Vsg = Vin when off conducts 23 nA/um, so the GBB unit would leak 10% of the load at minimum width |
| charging switches | LVT NMOS only | a native nfet_05v0_nvt (8/0.9 um) in parallel with each charging NMOS, gate on the opposite flying node, in the substrate | the LVT units alone could not start the pump (see the design failures) |

A start-up diode (a diode-connected pfet_01v8_lvt, 40/0.35 um) from each lower DC node to its flying node refills a flying node that sits below its DC node at a cold start. In steady state its Vsg is zero or negative in both phases.

Every LVT NMOS sits in a p-well over a deep n-well. Each deep n-well is held by a maximum selector over its stage's flying nodes and its lower DC node (vin, n1, n2, and vout for dnw3). The lower DC node had to be added, because without it dnw1 sat below vin at a cold start and the p-well junctions conducted. The six native switches sit in the substrate, so the specification's rule that every NMOS sits in deep n-well is not met by them. This stands in the pending list.

Each DBB well is coupled from its opposite flying node by 100 fF and reset once a cycle to its DC terminal by a small clamp. nA1 and nB1 take the lower of vin and their flying node, and pA3 and pB3 the higher of vout and theirs.

| Part | W/L (um) | Code 3 total |
|---|---|---|
| charging NMOS, LVT (all stages) | 25/0.15 unit | 100 um |
| charging NMOS, native | 8/0.9, nf 4 | one device |
| delivering PMOS (all stages) | 12/0.35 unit | 48 um |
| start-up diode | 40/0.35 | one device |
| steering pass PMOS, clamp NMOS | 1/0.35, 0.42/0.15 | per segment |
| DBB coupling cap | 7 x 7 cap_mim_m3_1 (100 fF) | |
| stage-3 boost caps | 20 x 20 cap_mim_m3_1 (0.8 pF) | |

The top-plate parasitic of a flying node was estimated from the device sizes at about 0.45 pF (gates of the switches it drives, its own junctions, the steering passes and its DBB coupling cap in series with a well). That is above the 0.4 pF that the second review of the plan allows, and it is one reason for the PCE miss below.

The well junctions (a pw2dn for each p-well to its deep n-well, a ps2dn for each deep n-well and a pd2nw for each DBB n-well to the substrate) use local diode models with the kit's junction and corner parameters but without the kit's series resistance. The kit's value comes out near 9 pOhm with areas in um^2, and ngspice then reads spurious microamps at the operating point and stops with "timestep too small" as soon as a well conducts. Their capacitance matches the kit's subcircuits (53 fF for 100 um^2 and 40 um of pw2dn).

## First cut: phase driver

Each phase driver is one CMOS inverter on vin: a pfet_01v8_lvt of 600/0.35 um and a native nfet_05v0_nvt of 16/0.9 um. It takes the opposite clock phase, so phi1's driver inverts clk2 and phi2's inverts clk1, and no weak first stage is needed. The 10 kOhm clock source charges the 600 um gate faster than any on-chip PMOS at Vsg = Vin could.

Driver size against a cold start at tt (200 mV, 100 nA, 250 us), with the core at three times its present unit widths and without the native switches. These came from scratch decks that are not kept in the project:

| PMOS / native NMOS (um) | vout at 250 us (V) |
|---|---|
| 300 / 4 | 0.302 (core at 6 times the unit widths) |
| 600 / 4 | 0.362 |
| 600 / 8 | 0.404 |
| 600 / 16 | 0.414 |
| 600 / 32 | 0.405 |
| 1200 / 16 | 0.437 |
| ideal 500 Ohm drives | 0.590 |

We kept 600 / 16. The clock power grows with the PMOS gate (23 nW for both drivers at 600 um), and doubling it gave 6% more output.

The driver's PMOS is the F2 case in full. At ff_hot its 600 um leaks 22 nA/um at Vsg = 0, about 13 µA from the pin, and the pin sags by tens of millivolts. The plan's remedy, super cut-off gate levels from a boosted node or a corner trim that thins the driver on fast, hot silicon, is not built in this first cut.

### Design failures

- **The first cut did not pump.** From a cold start at 200 mV and 100 nA with code 3, vout stayed near 14 mV. The charging switches were LVT NMOS only, and at Vgs = Vin they pass 0.14 nA/um. With ideal 500 Ohm phase drives the same core reached 0.28 V after 100 us. A native nfet_05v0_nvt was added beside each charging NMOS. It passes 1.3 uA/um at Vgs = Vin. At 2/0.9 um the core reached 0.63 V at 250 us with the real drivers (a scratch run at tt). pump_block at tt (200 mV, 100 nA) then gave VCE 81.5%, 84.7% and 86.0% and t90 96.9, 81.1 and 73.9 us for natives of 2, 4 and 8 um, with PCE between 19.2% and 19.9%, so the natives are 8 um.
- **The bootstrapped driver could not pull down.** The first driver had an LVT NMOS whose gate was coupled from clk and restored to vin. With the fixed ports there is no level above vin or below ground to restore from, so phi swung only 44 to 197 mV at tt. The driver is now one inverter with a native pull-down, and it takes the opposite clock phase, so no first inverter is needed.
- **The start-up PMOS did not conduct at a cold start.** It was gated by the same-phase node of the next stage, which at a cold start sits at the same DC level as the flying node, so its Vsg stayed near zero. With ideal drives a1 swung from 74 to 259 mV around a 200 mV vin after 100 us. The device is now diode-connected from the lower DC node to the flying node.
- **Wider LVT switches did not help.** Six times the unit widths with ideal drives gave 0.58 V at 100 nA, but only 0.64 V at 1 nA, so the loss was not conduction. The PMOS off current at Vsg = 0 (0.19 nA/um at tt) grows with width and flows back through every delivering switch. The units were kept at the first sizes.
- **Deep n-wells below vin at a cold start.** The first selectors took only the flying nodes, and dnw1 sat below vin, so the p-well junctions conducted. The selectors now include the stage's lower DC node.
- **Stage 3 held off by its boost reference.** With g4a and g4b referenced to vout, they sat below n2 at a cold start, and vout never rose. They are referenced to dnw3.
- **Kit well diodes stopped the transient.** See the well junctions above.
- **The whole-circuit raw file was 537 MB.** The lift bench saved every node, the controller's cells included. It now saves only the nets of the pump and driver junctions and the bench's own nets, listed by `make probes` from the netlists (18 MB).

## Pump and driver records
These records characterise pump_core and phase_driver of the first cut, one bench at one corner at a time, outside CI. Every figure below is from the schematic (estimated wire loads and 0.85% bottom-plate parasitics, junction areas on every device). `make pump-records` now runs the current driver in each corner's own setting, the core bench and pump_fall, and keeps the printed output of each run in `build/records/NAME.txt`, with the run folders under `build/records/run/`. Their figures are in the sections PCE budget per corner and Joined circuit at three corners, and the tables below stay as records of the first cut. Each run is `signoff sim signoff/lift.toml BENCH --corner CORNER -j 1 --out build/records/run/NAME_CORNER`, with the overrides given in the tables.

The benches share one set of sources. The harvester is Voc behind 5 kOhm with 200 pF at the pin, the clocks are 0 to Vin pulses at 1 MHz with 10 ns edges through 10 kOhm, the width code comes through 1 kOhm, and the load is load_sink mirrored from an ideal reference current.

### Phase driver

One phase_driver drives three 10 pF caps (four cap_mim_m3_1 units each) with their bottom-plate parasitic, 30 fF of wire, and 0.4 pF on each top plate with 1 GOhm to ground. Vin is 200 mV. Crowbar is the smaller of the two channel currents within 100 ns of a clock edge, and off leakage is the same current elsewhere. The channel currents are the id vectors of the kit devices.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| phi_rise_ns (10 to 90%) | 35.9 | 390 | 10.7 |
| phi_fall_ns (10 to 90%) | 23.7 | 39.7 | 17.3 |
| phi_low_mv | 0.3 | -1.6 | 18.7 |
| phi_high_mv | 197.0 | 66.5 | 179.3 |
| vin_current_na | 489 | 123 | 4882 |
| vin power (nW) | 96.6 | 24.5 | 857 |
| clock_power_nw | 12.6 | 12.2 | 17.9 |
| crowbar_nw | 5.2 | 0.1 | 168.7 |
| off_leakage_nw | 23.4 | 1.3 | 637 |
| load charge (nW) | 68.0 | 23.1 | 51.7 |

Command: `signoff sim signoff/lift.toml driver --corner CORNER -j 1 --out build/records/run/driver_CORNER` (schematic).

- At tt the off leakage is already 23 nW a driver. The native pull-down passes about 150 nA at Vgs = 0 while phi is high, and the 600 um PMOS about 100 nA at Vsg = 0 while phi is low.
- At ss_cold the PMOS cannot pull phi up. phi reaches 66 mV of 200 mV, with a 390 ns rise (F2).
- At ff_hot both devices conduct when off. Off leakage is 633 nW and crowbar 173 nW a driver, and phi never reaches 0 V (F2).

### Pump block

pump_core with both drivers, wired as at the top level, from a Voc step at t = 0, 200 us run, 100 nA load. The figures are averaged from 190 to 200 us. PCE counts the pin power and both clock sources. Charge per cycle through nA1 (unit and both segments), the native xnva1 and pA3 (unit and both segments) is integrated from the id vectors of the kit devices inside pump_core. ngspice gives id as a magnitude whichever way the device conducts, so the direction is taken from the flying node against its DC terminal (A1 above vin is reverse for nA1, A3 below vout is reverse for pA3).

| Figure | tt, 200 mV | ss_cold, 200 mV | ff_hot, 200 mV | tt, 105 mV | tt, 235 mV, code 0 |
|---|---|---|---|---|---|
| vout (mV) | 660 | 0.02 | 327 | 14.7 | 777 |
| pin (mV) | 192 | 199 | 148 | 102 | 226 |
| vce_pct | 86.0 | 0.0 | 55.3 | 3.6 | 85.9 |
| pce_pct | 19.7 | 0.0 | 2.0 | 0.6 | 18.2 |
| pout (nW) | 66.4 | 0.0 | 32.1 | 0.4 | 78.9 |
| pin power (nW) | 312 | 50.5 | 1541 | 71.1 | 397 |
| clock power (nW) | 24.9 | 22.9 | 32.5 | 6.1 | 36.2 |
| t90_us | 73.9 | not reached | 13.1 | not reached | 70.1 |
| mean vin current (nA) | 1624 | 254 | 10436 | 701 | 1756 |
| phi rise / fall (ns) | 39.6 / 25.2 | no full swing | 22.5 / 106.5 | 193 / 63 | 21.1 / 16.3 |
| phi high (mV) | 189 | 68 | 150 | 79 | 225 |
| nA1 reverse / forward (fC) | 3.03 / 10.9 | 0 / 0 | 4.51 / 19.2 | 0.04 / 0.03 | 1.85 / 10.3 |
| xnva1 reverse / forward (fC) | 19.3 / 82.3 | 0.27 / 3.56 | 124 / 416 | 15.2 / 33.6 | 20.0 / 104 |
| nA1 with xnva1, reverse share (%) | 23.9 | 7.6 | 29.5 | 45.5 | 19.2 |
| pA3 reverse / forward (fC) | 8.35 / 64.1 | 0.0002 / 0.021 | 259 / 364 | 0 / 12.8 | 4.49 / 59.8 |
| pA3 reverse share (%) | 13.0 | 0.8 | 71.1 | 0 | 7.5 |

Commands (schematic):

The pump_block and pump_stage benches named in this section were removed in the corner step: pump_block's phases were behavioural sources standing in for the drivers, and pump_stage was a hand-kept copy of the first cut's stage 2 (C8). Their figures stay here as records of those runs.

- `signoff sim signoff/lift.toml pump_block --corner CORNER -j 1 --out build/records/run/pump_block_CORNER`
- `signoff sim signoff/lift.toml pump_block --corner tt -j 1 --at vin=0.105 --out build/records/run/pump_block_vin105_tt`
- `signoff sim signoff/lift.toml pump_block --corner tt -j 1 --at vin=0.235 --at seg=1.8 --out build/records/run/pump_block_code0_vin235_tt`

The t90 and edge figures at ss_cold and at 105 mV come from waveforms that never settle or never swing, so they are printed but carry no meaning. They are marked "not reached" and "no full swing" above.

What fails:

- PCE misses the specification's 25% at every corner. At tt the pin draws 1.62 uA for 100 nA out. The two drivers alone account for about 200 nW in the driver testbench (57 nW of it off leakage and crowbar), against 110 nW budgeted for the plate parasitics, drivers and clock sources together.
- The pump does not start at ss_cold. The drivers give 68 mV of swing from a 200 mV pin, which is below what the native charging switches need.
- At ff_hot the pin draws 10 uA and sags to 148 mV. pA3 returns 71% of its forward charge, as F2 predicts for a Vin-driven PMOS.
- At 105 mV and code 3 the pump does not start at tt (vout 15 mV). The F10 pair is therefore only meaningful at 200 mV, where the reverse share is 23.9% through nA1 with the native xnva1 and 13.0% through pA3. Most of the reverse charge goes through the native switch, which is off only at Vgs = 0. At 2 um the native gave 7.6% and a t90 of 97 us, so the 8 um natives trade reverse charge for settling.
- t90 at tt is 74 us, inside the specification's 100 us but above the 50 us target.

### One stage under forced current

The bench holds stage 2 of pump_core as a local subcircuit (pump_stage_test) whose device lines are copied unchanged from the stage 2 lines of the cell. n1 is held at 1.95·Vin through 1 kOhm, n2 carries a 20 pF hold cap and a forced current sink. A3 and B3, which gate the stage 2 NMOS and reset the p-wells, are kept as the stage 3 flying caps with their native refill from n2 and the dnw3 selectors. C is measured on a replica of four units at the corner, k is the jump of B2 over the phi2 rising edge against the phi swing, and kb is the well jump against the B2 jump (pwa2 on the rising edge, nwa2 on the falling one). The formula is kb·k·Vphi + I/(2f(C+Ct)) with C+Ct = C/k. Peaks are taken from 30 to 40 us on both channel terminals.

| Figure (tt) | 0.1 uA | 0.4 uA | 1 uA |
|---|---|---|---|
| n2 (mV) | 559 | 511 | 346 |
| k | 0.949 | 0.934 | 0.867 |
| kb, p-well / n-well | 0.169 / 0.438 | 0.175 / 0.439 | 0.184 / 0.432 |
| I/(2f(C+Ct)) (mV) | 4.7 | 18.7 | 43.4 |
| A2 undershoot below n1 (mV) | 8.3 | 25.4 | 87.4 |
| NMOS peak, measured / formula (mV) | 40.8 / 35.8 | 62.8 / 49.8 | 77.6 / 73.2 |
| PMOS peak, measured / formula (mV) | 93.2 / 85.3 | 128.4 / 97.0 | 216.6 / 113.3 |

| Error, measured minus formula (mV) | 0.1 uA | 0.4 uA | 1 uA |
|---|---|---|---|
| NMOS, tt | 5.0 | 12.9 | 4.4 |
| PMOS, tt | 7.9 | 31.4 | 103.3 |
| NMOS, ss_cold | 30.3 | 3.1 | 98.1 |
| NMOS, ff_hot | 40.5 | 33.9 | 15.9 |
| PMOS, ff_hot | 47.7 | 40.3 | 26.6 |

Command: `signoff sim signoff/lift.toml pump_stage --corner CORNER -j 1 --out build/records/run/pump_stage_CORNER` (schematic).

- The 5 mV agreement holds only for the NMOS at tt at 0.1 and 1 uA. Elsewhere the flying node falls below its DC terminal by more than I/(2f(C+Ct)) (25 against 18.7 mV at 0.4 uA, tt), because the refill through the charging switches is limited by their on-resistance and not by charge alone. The formula leaves this term out.
- At 1 uA the stage sags (n2 falls to 346 mV at tt). At ss_cold n2 does not settle above 0.1 uA and the PMOS figures are negative, so the ss_cold row is listed for the NMOS only.
- The p-well coupling kb is 0.17 to 0.33 and the n-well coupling 0.39 to 0.54, against about 0.5 in the architecture.

### Falling Vin

pump_core with both drivers, code 3, 100 nA, preset near its settled state at Voc = 250 mV. Voc falls to 100 mV at 40 us with a 1 us time constant, and the clock amplitude follows Voc. The peak is taken from 40 to 90 us over every NMOS of the core, body against each channel terminal, and given as a share of the pin voltage from 85 to 90 us. The switch p-wells are also tracked on their own. The well lag is the p-well average against its DC terminal from 85 to 90 us.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pin before / after (mV) | 239 / 97 | 246 / 100 | 189 / 72 |
| vout before / after (mV) | 872 / 514 | 709 / 490 | 460 / 82 |
| fwd_fall_ratio | 1.49 | 0.84 | 1.57 |
| peak (mV), device | 144, xlg4b (g4b below dnw3) | 84, xlg4a (g4a below dnw3) | 112, xlg4b (g4b below dnw3) |
| peak time (us) | 40.06 | 40.01 | 40.04 |
| same pair before the fall (mV) | 145 | 103 | 113 |
| switch p-wells only, ratio | 0.53, nA2 | 0.78, nB2 | 1.12, nB2 |
| p-well lag, stage 1 / 2 / 3 (mV) | -28 to -6 / -8 to 0 / -39 | 38 to 42 / -8 to 35 / -34 to -16 | -25 / -28 / -41 |

Command: `signoff sim signoff/lift.toml pump_fall --corner CORNER -j 1 --out build/records/run/pump_fall_CORNER` (schematic).

- Forward bias stays under the final Vin only at ss_cold. At tt and ff_hot the worst device is the stage 3 gate clamp xlg4b, whose drain g4b swings about 110 to 145 mV below its body dnw3 in every cycle, before the fall as well as after it. Measured against 97 mV and 72 mV, that is 1.49 and 1.57·Vin.
- At ff_hot the switch p-wells alone reach 1.12·Vin (nB2). The pump has collapsed there (vout 82 mV) and the stage 2 nodes sit close together.
- The p-wells follow their DC terminal within 42 mV at every corner by 45 us. At ss_cold pwa1, pwb1 and pwb2 sit 35 to 42 mV above theirs.

### Open

- F2 is not resolved. phi has no full swing at ss_cold, each driver leaks about 0.8 uW at ff_hot, and pA3 sends back 71% of its forward charge at ff_hot.
- The g4a and g4b clamps are forward-biased against dnw3 by 120 to 146 mV in every cycle.

## LVT devices at low gate drive

Drain current per micron of width (nA/um) at |Vds| = Vin, source and body tied, W = 10 um, from `benches/devices.sp` (`make devices-records`, schematic, one run per corner). The NMOS is nfet_01v8_lvt at L = 0.15 um and the PMOS is pfet_01v8_lvt at L = 0.35 um.

| Device | Vin (mV) | corner | Vgs = 0 | Vgs = Vin | Vgs = 2·Vin |
|---|---|---|---|---|---|
| nfet_01v8_lvt | 100 | tt | 0.00082 | 0.0095 | 0.112 |
| nfet_01v8_lvt | 100 | ss_cold | 0.000035 | 0.00041 | 0.0065 |
| nfet_01v8_lvt | 100 | ff_hot | 0.036 | 0.29 | 2.35 |
| nfet_01v8_lvt | 200 | tt | 0.0010 | 0.142 | 18.2 |
| nfet_01v8_lvt | 200 | ss_cold | 0.000051 | 0.0080 | 2.01 |
| nfet_01v8_lvt | 200 | ff_hot | 0.049 | 3.14 | 170 |
| pfet_01v8_lvt | 100 | tt | 0.127 | 1.64 | 15.7 |
| pfet_01v8_lvt | 100 | ss_cold | 0.00066 | 0.0129 | 0.241 |
| pfet_01v8_lvt | 100 | ff_hot | 14.9 | 85.5 | 350 |
| pfet_01v8_lvt | 200 | tt | 0.190 | 23.2 | 634 |
| pfet_01v8_lvt | 200 | ss_cold | 0.00098 | 0.360 | 48.5 |
| pfet_01v8_lvt | 200 | ff_hot | 22.0 | 500 | 3027 |

What follows from the table:

- At 200 mV and tt the LVT PMOS carries about 160 times the current of the LVT NMOS at the same |Vgs| = Vin. An NMOS switch driven with Vgs = Vin needs hundreds of microns to pass 200 nA, so every NMOS that can take a boosted gate should get one.
- The PMOS off current at ff_hot (22 nA/um at Vgs = 0) is about equal to its on current at tt (23 nA/um at Vgs = Vin). This is F2 in numbers: a Vin-driven PMOS that is sized to conduct at ss_cold (0.36 nA/um) leaks sixty times more when it is off at ff_hot.
- The NMOS spread from ss_cold to ff_hot at Vgs = 2·Vin is 85 times at 200 mV and 360 times at 100 mV.
- The same bench carries both devices at L = 0.5 um. At tt and 200 mV the nfet_01v8_lvt at L = 0.5 um carries about twice the current of L = 0.15 um at Vgs = 2·Vin (reverse short-channel effect), while the pfet_01v8_lvt at L = 0.5 um carries a tenth of its L = 0.35 um current at Vsg = Vin. The PMOS on/off ratio is about 120 at either length.

## PCE budget per corner

The plan's budget splits the input at 200 mV and 100 nA into six terms. We measured them per corner on the current drivers and the drawn core, each from a block bench: the driver bench in each corner's own setting (typical at tt, slow at ss_cold, fast at ff_hot), the core bench (extracted core with the schematic drivers) at 10 and 100 nA, and the lift bench's rail figures from the section Joined circuit at three corners. `make pump-records` makes the driver and core runs (build/records/driver_CORNER.txt, core_CORNER.txt and core_100na_CORNER.txt). The core bench carries a zero-volt source in the pump's vin, so it prints the pump's own input apart from the drivers' draw from the pin.

| Term at 200 mV, 100 nA (nW) | Plan, each corner | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| pumped charge, (N+1)·Iload·Vin | 80 | 75.9 | 76.8 | 76.3 | computed from the core bench's pin voltage |
| bottom-plate parasitic | 20 | 46.3 | 46.6 | 46.1 | computed from the extracted phi capacitance (estimate) |
| top-plate parasitic | 60 | 105 | 108 | 109 | computed from the top_plate bench's Ct (estimate) |
| two drivers: clock gate charge, crowbar, off leakage | 35 | 59.3 | 41.3 | 46.8 | driver bench, two drivers |
| switch reverse charge and GBB off current, at the pump's vin | 15 | 5.2 | no pumping | 9.4 | core bench, pump input less Iload·Vin |
| vdd after calibration | 2 (30 at ff_hot) | 1.85 | 1.50 | 18.4 | lift bench |
| sum of the terms | 212 | 293 | | 306 | |
| input: pin, clocks and vdd after calibration | 212 | 418 | 331 | 393 | core bench, with the lift bench's vdd |
| rest, input less the terms | | 125 | | 87 | |
| output | 66 | 39.5 | 10.2 | 36.4 | core bench |
| PCE | 31% | 9.5% | 3.1% | 9.3% | output over the input row |

The driver terms in detail (one driver, 200 mV, three plates on Ct of 0.4 pF, schematic):

| Driver bench figure (nW) | tt, typical | ss_cold, slow | ff_hot, fast |
|---|---|---|---|
| clock source (gate charge) | 10.9 | 12.7 | 10.4 |
| crowbar | 4.9 | 1.5 | 3.4 |
| off leakage | 13.8 | 6.4 | 9.6 |
| load charge (bottom plate, wire, plates into Ct) | 66.7 | 67.1 | 63.7 |
| power from the pin | 85.5 | 75.0 | 76.7 |
| phi rise / fall (ns) | 68 / 47 | 175 / 45 | 81 / 74 |

The core bench, both drivers and the pump together (200 mV, code 1, extracted core):

| Core bench figure | tt, 10 nA | ss_cold, 10 nA | ff_hot, 10 nA | tt, 100 nA | ss_cold, 100 nA | ff_hot, 100 nA |
|---|---|---|---|---|---|---|
| VCE | 78.1% | 57.6% | 75.8% | 52.9% | 14.3% | 48.4% |
| pump's own input (nW) | 7.3 | 17.7 | 5.9 | 24.2 | 22.2 | 28.5 |
| drivers' draw from the pin (nW) | 342 | 281 | 327 | 369 | 282 | 324 |
| clock sources (nW) | 22.4 | 25.4 | 21.5 | 22.4 | 25.4 | 21.4 |
| rail (nW) | 0.0 | 0.0 | 3.3 | 0.0 | 0.0 | 3.4 |
| output (nW) | 6.0 | 4.4 | 5.9 | 39.5 | 10.2 | 36.4 |

Commands: `signoff sim signoff/lift.toml driver --corner C -j 1 --at str=N` and `signoff sim signoff/lift_core.toml core --corner C -j 1`, with `--at iload=1e-7` for 100 nA.

How the computed terms were formed:

- The pumped charge is 4·Iload·Vpin with the core bench's pin voltage (190 to 192 mV). At ss_cold the core does not pump at 100 nA (vout stays below the pin), so that term and the reverse-charge term mean nothing there, and no sum is given.
- The bottom plate is (C1 + C2 + 4·C12)·V²·f at the driver swing of 198 mV, from the extracted core (349 fF and 337 fF from phi1 and phi2 to ground, 109 fF between them) and the bench's 30 fF of wire on each phase. The schematic's 0.85% estimate gives 22 nW.
- The top plate is the sum of k·Ct·V²·f over the six flying nodes, with the extracted Ct of the top_plate bench (section Top-plate parasitic, 387 to 573 fF). The driver bench's load charge less its own bottom plate gives 111, 112 and 105 nW for the bench's Ct of 0.4 pF, close to these.
- The reverse-charge term counts only what enters the pump's vin beyond the load current. Charge that flows back through a switch and is made up by the drivers falls in the rest.

What the split shows:

- At tt the plan's terms add up to 293 nW against 418 nW of input, and at ff_hot to 306 against 393 nW. Inside the pump at tt the two drivers draw 369 nW from the pin at 100 nA and 342 nW at 10 nA, against 171 nW for two in the driver bench, whose plates carry about the same top-plate charge. The excess of 170 to 200 nW (170 nW at ff_hot) hardly changes with the load, so it is not pumped charge. No bench separates it yet. The candidates are charge passed back through the switches while the phases cross and the drivers' pull-down at Vgs = 0 in the pump, where the lift deck's branch currents (section Joined circuit at three corners) gave about 0.6 uA a driver while phi is high.
- The bottom plate of the drawn core is more than twice the plan's 20 nW, mostly from the phase buses to ground and to each other.
- The drivers' own losses exceed the plan's 35 nW at every corner (59, 41 and 47 nW). At tt the off leakage is the largest part (28 nW for two).
- vdd after calibration is inside the plan at every corner.
- At ss_cold the core delivers little at 100 nA (VCE 14.3%), so the PCE there is set by the missing pumping and not by the losses.

## Comparator, ladder and sense RC

The calibration compares the harvester pin with one ladder tap per strobe. The ladder tap drives the comparator's inp directly, and the pin reaches inm through sense_rc, a copy of the tap's source impedance. Out is 1 when inp is above inm, that is, when Vin is below the tap.

| Subcircuit | Ports, in order |
|---|---|
| comparator | inp inm strobe out vdd vss |
| ladder | vref en sel2 sel1 sel0 tap vdd vss |
| sense_rc | in out vss |

### Comparator

The comparator is a PMOS-input StrongARM on vdd, followed by two inverters and a NAND SR latch. While strobe is low the reset devices hold p, q, x and y at vss and the tail is off. On the rising edge of strobe the resets let go first and the tail turns on one inverter later. The side with the lower gate charges its drain faster, the latch resolves in 3 to 9 ns, and the SR latch holds out until the next decision. With strobe held low the block draws only leakage.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| input pair, pfet_01v8 | 16/1, nf 4 | 16 um2 gives sigma(Vt) 1.5 mV. pfet_01v8 is used because its Vt mismatch coefficient is half that of pfet_01v8_lvt |
| tail, pfet_01v8 | 1/1 | weak, so the pair stays near threshold and its gm/Id stays high |
| latch pfets, pfet_01v8_lvt, well on vdd | 4/1 | low Vt, so the latch starts while the input pair is still in saturation |
| latch nfets, nfet_01v8 | 1/0.5 | enter late, their mismatch counts about 1/60 |
| resets, nfet_01v8 | 0.42/0.15 | least injected charge |
| x and y inverters | n 0.42/0.15, p 1.5/0.15 | threshold 0.91 V (dc sweep of the inverter alone, tt), above the common rise of x and y, so that rise does not set the SR latch |
| SR latch and reset_b inverter pfets | pfet_01v8_hvt 0.84/0.15 | a 0.15 um pfet_01v8 leaks 0.3 nA/um at tt |

Input-referred sensitivities were taken with the offset bench at tt without mismatch, on a copy of the comparator (not kept in the project) with an offset source in series with the gate of one device of each pair (schematic). An input pair offset moves the trip by 1.01 mV/mV, a latch pfet by 0.06, a latch nfet by 0.015, and a reset or x/y inverter by less than 0.008.

### Ladder

The string has 60 equal res_high_po units (w 1, l 6.5, about 2.49 kOhm each, 149.5 kOhm in all) from vref to vss. The 210, 160 and 125 mV taps sit 18, 28 and 35 units below the top. An nfet_01v8 (10/0.15) at the top is the series switch. With en low the string drains to vss, so no tap and no transmission gate sees vref, whether vdd is up or not. The multiplexer is three transmission gates (nfet_01v8 and pfet_01v8, 1/0.15) with their select inverters on vdd. A 22 x 22 um cap_mim_m3_1 (about 1 pF) sits on the tap.

The string current is 2.0 uA at tt, and it flows only while en is high.

### Sense RC and the kickback

At the strobe the tail rises by about 0.5 V and pulls both gates up through Cgs. We give both inputs the same source impedance and a 1 pF kit capacitor, so that the kick is common mode and stays at tens of millivolts. A preamplifier would need a static bias current, and a lower-impedance ladder would need several times the vref current. During the 3 to 9 ns decision the kick is set by the capacitors, not by the resistors, because RC is about 38 ns. The resistor mismatch between the taps (32 to 38 kOhm) therefore matters little.

sense_rc is 15 of the ladder's resistor units in series (37.4 kOhm nominal) and the same 22 x 22 um cap_mim_m3_1, so it tracks the tap over process and temperature.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tap Thevenin R, 125 / 160 / 210 mV (kOhm) | 37.3 / 38.2 / 32.5 | 41.6 / 42.6 / 36.3 | 32.9 / 33.7 / 28.6 |
| tap node C with the comparator on it (fF) | 1024 | 1153 | 902 |

These come from ladder_taps (a 100 nA step into the tap, R from the step and C from the time constant, schematic).

### Results

All figures are schematic.

Offset, from `signoff sim signoff/lift.toml offset --corner tt` (30 fixed-seed mismatch samples, tt_mm):

| Figure | Value | Limit or target |
|---|---|---|
| mean offset | -0.37 mV | target within +/-3 mV |
| sigma | 1.79 mV | target 3 sigma <= 9 mV |
| mean - 3 sigma, mean + 3 sigma | -5.73 mV, +4.99 mV | within +/-15 mV |
| samples, least and greatest | -3.77 mV, +2.43 mV | |
| 160 mV tap across the samples | 159.50 to 160.05 mV, sigma 0.15 mV | |

The offset is the pin voltage at the flip minus the tap voltage, both taken 2 ns before the strobe, so a positive offset means the comparator trips with Vin above the tap. Without mismatch the offset bench gives -0.20 mV at tt, -0.14 mV at ss_cold and -0.24 mV at ff_hot. A sample runs in about 18 s.

Calibration cases, from comparator_kick (Vin 142 mV compared with the 160 and 125 mV taps, 185 mV with the 160 and 210 mV taps, pin behind 5 kOhm and 200 pF and sense_rc):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| decisions, 142 mV then 185 mV | 1 0, 0 1 | 1 0, 0 1 | 1 0, 0 1 |
| common kick on inp and inm (mV) | 37 to 44 | 21 to 27 | 57 to 65 |
| differential kick at the start of regeneration (mV) | -1.6 to +1.2 | -1.4 to +1.0 | -1.9 to +1.3 |
| delay from strobe to x or y at vdd/2 (ns) | 4.9 to 5.2 | 8.5 to 9.1 | 3.2 to 3.3 |
| comparator vdd draw, strobe low (nW) | 0.12 | 0.10 | 0.40 |

The differential kick follows the decision in sign, so it is the decision's own coupling and not an error. Its effect near the trip is part of the offset figure.

Ladder, from ladder_taps:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| taps (mV) | 124.83 / 159.79 / 209.72 | 124.83 / 159.78 / 209.71 | 124.82 / 159.77 / 209.70 |
| vref current, en high (uA) | 2.00 | 1.80 | 2.27 |
| vref current, en low (pA) | 1.2 | 0.33 | 42 |
| vref current, en low and vdd at 0 V (pA) | 1.2 | 0.33 | 42 |
| ladder vdd draw, en low (nW) | 0.037 | 0.024 | 0.11 |

The taps sit 0.2 to 0.3 mV low because of the head switch and the bench's 100 Ohm reference output resistance. Adding this ladder error to the offset's mean plus 3 sigma gives about 6 mV, inside the 13.5 mV gap that is left at 142 mV.

The records are made by `make comparator-records`, which runs `signoff sim signoff/lift.toml BENCH --corner CORNER -j 1` for each bench and corner and writes build/records/comparator_kick_CORNER.txt and build/records/ladder_taps_CORNER.txt for tt, ss_cold and ff_hot. In the records, a_out1 to b_out2 are given as a share of vdd.

### Design failures

- **Vref current with vdd dead.** The first ladder had its switch at the foot. With en low the string floated up to vref, and with vdd at 0 V the transmission gate pfets' drains forward-biased into their n-well, so 11 nA flowed from vref at tt. The switch was moved to the top, so the string now drains to vss, and the current is 1.2 pA.
- **Idle draw of 1 nW.** The SR latch used 0.15 um pfet_01v8, which leaks 0.3 nA/um at tt with Vgs = 0. The comparator drew 0.98 nW with strobe low. Every pfet that is off while idle is now hvt (0.13 nW).
- **False flips in the offset bench.** With the time step left to the step control (up to 20 ns) the bench reported -21 mV on the nominal circuit. Out glitched low while x and y rose together, and a 2 ns step in the regeneration moved the trip by 0.6 mV. The strobe source now has corners every 0.5 ns for 12 ns after each rising edge, which gives the same trip as a 0.25 ns maximum step, within 0.1 mV.
- **Glitch on out.** With a strong tail (4/0.5) p and q charged almost to the tail before the latch moved, and x and y rose together to 0.6 V, so both inverters switched. The tail was made weak (1/1) and the x/y inverters were given standard pfets for a 0.91 V threshold (hvt had put it lower).
- **Sigma of 7 mV.** The first samples spread with sigma near 7 mV. The kit scales nfet_01v8 Vt mismatch up about four times at 0.42/0.15 (sigma about 55 mV), and the resets released at the same time as the tail turned on, so their spread set when each side began. The latch pfets, with the well on vdd and their Vt raised by body effect, started only when the input pair was already in triode, which gave a latch gain of only 2.3. The resets now let go one inverter ahead of the tail, and the latch pfets are lvt. The latch sensitivity fell from 0.44 to 0.06 and the reset sensitivity fell below 0.008.
- **Wrong decisions with well-tied latch pfets.** Tying the latch pfets' wells to p and q removed their body effect, but their gate capacitance to the well then coupled x to q and y to p. The faster side pulled the wrong output up first, so every decision was inverted. The wells went back to vdd, with lvt devices.
- **Comparing samples across decks.** A mismatch draw depends on the instance order in the deck, so the same seed in a deck with other blocks gives another comparator. Sensitivities were therefore taken with deliberate offsets on the nominal circuit.

### Open

- Only the tt offset is a row. The offsets at ss_cold and ff_hot are records, in section Mismatch, cold-calibration and dead-rail records.
- The n-well loads of p and q and the wire loads are estimates (5 fF and 2 to 10 fF), marked in the netlists.
- The calibration bench with the controller has not been run with these blocks here.

## Controller

lift_ctrl runs the two-step search of Vin against the ladder at reset release, loads the width code, raises pgood and stops its own clock. It is synthesised from `rtl/lift_ctrl.sv` onto sky130_fd_sc_hd by Yosys and placed and routed by the kit's stock OpenROAD flow (section OpenROAD flow), and the routed netlist is written as SPICE of kit cells for every bench that counts rail power. The RTL itself runs in d_cosim through `benches/ctrl_cosim.spice`.

### Ports

| Port | Dir | Function |
|---|---|---|
| clk | in | clk18, 1 MHz, 0 to vdd |
| rst_n | in | active low, asynchronous assertion, synchronised release |
| cmp_out | in | comparator output, 1 when Vin < selected tap |
| strobe | out | registered pulse, high for one whole clock in each compare step |
| ladder_en | out | 1 from the synchroniser release to pgood |
| tap_sel[2:0] | out | one-hot, [0] 125 mV, [1] 160 mV, [2] 210 mV, 0 while the ladder is off |
| seg_dis[1:0] | out | ~code, 0 V enables a segment |
| code[1:0] | out | 3 in reset and during calibration, loaded once with pgood |
| pgood | out | 0 in reset, 1 from the load on |

The SPICE port order is `clk rst_n cmp_out strobe ladder_en tap_sel2 tap_sel1 tap_sel0 seg_dis1 seg_dis0 code1 code0 pgood vdd vss`, for both `lift_ctrl` (build/ctrl/lift_ctrl.spice) and `ctrl_cosim`.

### Sequence

Edges are rising edges of clk counted from the release of rst_n. The comparator decides on the rising edge of strobe, and its latched output is taken at the next rising edge, when strobe falls.

| Edges | step | ladder_en | tap | strobe | At the closing edge |
|---|---|---|---|---|---|
| up to e1 | | 0 | off | 0 | sync_first set |
| e1 to e2 | | 0 | off | 0 | sync_second set, search runs |
| e2 to e3 | 0 | 1 | 160 mV | 0 | ladder settles |
| e3 to e4 | 1 | 1 | 160 mV | 1 | below_mid = cmp_out |
| e4 to e5 | 2 | 1 | 125 mV if below_mid, else 210 mV | 0 | tap settles |
| e5 to e6 | 3 | 1 | same | 1 | below_second = cmp_out, done set, step back to 0 |
| after e6 | 0 | 0 | off | 0 | halted set at the next falling edge, clock stopped |

- code = {below_mid, below_second} while pgood is high, and 3 before. Both decision flops reset to 1, so the code outputs move once, at e6, even for code0, whose flop is written on the same edge as done.
- Each tap gets one clock period to settle before its strobe, less one gate delay.
- pgood rises 5 to 6 clocks after release, depending on where the release falls in the clock period. The specification's limit is 8, so two clocks are left for a corner trim.
- Unused states go back to reset. The synchroniser state (sync_first 0, sync_second 1) does not count as running, and done with a nonzero step keeps the clock running and clears the state on the next edge.

### Clock gate

Every flop is clocked by gclk = clk AND NOT halted (one sky130_fd_sc_hd__and2_1 instantiated in the RTL). halted is a falling-edge flop, so gclk can only close while clk is low, and once it is set gclk stays low until rst_n is asserted again. After pgood no flop and no internal node switches with clk. Only the and2 input gate sees the clock, and it draws from the clock source, not from vdd.

### Cells

The tt synthesis (`make ctrl`, build/ctrl/yosys.log) gives 35 cells, 357.8 um2.

| Group | Cells |
|---|---|
| flops | 5 dfrtp_1, 2 dfstp_1, 1 dfrtn_1 |
| clock gate | 1 and2_1 |
| tie | 1 conb_1 (sync_first D) |
| logic | 25 others (a21oi, and2, and3, and3b, clkinv, mux2, nand2, nand2b, nor2, nor2b, nor4bb, o21ai, o21bai) |

The netlist writer copies the kit's own subcircuits unchanged. They use X lines of sky130_fd_pr__nfet_01v8, special_nfet_01v8, pfet_01v8_hvt and res_generic_po (in conb_1), all of which the combined library defines as subcircuits. Their sizes are written as w=420000u, which is 0.42 under the library's own `.option scale=1.0u`, so nothing was changed. ngspice must run with `set ngbehavior=hsa`, as the kit's spinit asks. The kit cell netlists carry no junction areas, so drain junction leakage is missing from every figure below.

### Results

Transistor-level figures come from `make ctrl-gates` (benches/ctrl_gates.sp through `signoff sim` at tt, ss_cold and ff_hot, on build/ctrl/lift_ctrl.spice, schematic of kit cells, 5 fF on each output). Each run makes four calibrations at Vin 105, 142, 185 and 235 mV with a behavioural comparator (decision 20 ns after the strobe edge, 1 ns edges, 1 kOhm). The rail power is the average of vdd times its current, from 50 to 66 us with clk still running and from 80 to 100 us with clk stopped.

| Corner | Codes (105, 142, 185, 235 mV) | Clocks to pgood | Rail, clk running (nW) | Rail, clk stopped (nW) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 3, 2, 1, 0 | 5.25 | 0.98 | 0.81 |
| ss_cold, 1.62 V, 0 C | 3, 2, 1, 0 | 5.25 | 0.58 | 0.51 |
| ff_hot, 1.98 V, 70 C | 3, 2, 1, 0 | 5.25 | 4.28 | 3.85 |

The plan's F4 estimate of 40 to 90 nW at ff_hot was taken from Liberty. Summed over these 35 cells, the kit's Liberty gives 0.16 nW at tt_025C_1v80 and 482 nW at ff_100C_1v95. The same deck at ff, 1.95 V and 100 C (a run-folder copy of benches/ctrl_gates.sp, not a make target) gives 18.1 nW with clk stopped, so the SPICE models and the Liberty tables differ by about 25 times there. At ff_hot the controller stays well under the 30 nW that the plan allows before a header is needed, so no header is placed.

Logic figures:

| Run | Result |
|---|---|
| `make ctrl-test` (RTL, 36 calibrations, release from -2 to +2 ns in 0.5 ns steps around a clk edge, plus a reset in the second compare) | failures = 0, unknown_outputs = 0, pgood 5.00 to 6.00 clocks after release |
| `make ctrl-test-gates` (the same bench on the Yosys gate netlist with the kit's functional models) | failures = 0, unknown_outputs = 0 |
| `make ctrl-cosim-check` (benches/ctrl_cosim_check.sp, RTL in d_cosim, tt parameters) | codes 3, 2, 1, 0, pgood 5.25 clocks after release |
| ctrl-test with the code reset value set to 0 (a copy of the RTL, outside the tree) | failures = 49, ends in $fatal |

### Integration

- `rtl/lift_ctrl.sv` has `timescale 1ns / 1ps`, because d_cosim's Icarus interface needs a time unit.
- The Icarus builds read the kit's functional Verilog (`-DFUNCTIONAL -DUNIT_DELAY=#1`, primitives.v and sky130_fd_sc_hd.v as `-l` library files) for the and2_1 instance. Yosys reads the tt Liberty as a cell library through the link build/ctrl/hd_tt.lib.
- `benches/ctrl_cosim.spice` names its Icarus file as `$ROOT/build/ctrl/lift_ctrl.vvp`. The sign-off command replaces `$ROOT` with the repository root when it reads a deck. A deck run by hand needs the same substitution, which `make ctrl-cosim-check` does in build/ctrl/cosim.
- The wrapper's adc_bridge thresholds are the parameter {vdd}/2, since adc_bridge cannot follow a node. Its outputs are 0 to 1 V dac_bridge levels (1 ns edges) scaled by v(vdd, vss) in B sources, so they follow the rail node, also while it is at 0 V, and each output has 2 kOhm in series. d_cosim's own output delay is 300 ps.
- The d_cosim outputs are 0 V at the operating point and reach their reset values about 1.3 ns after t = 0, so code reads 0 for that time.

### Open points

- strobe stays high for a whole clock. The comparator must hold its decision in the SR latch while strobe is low and draw no static current while strobe is high.
- At e4 the new tap select rises as tap_sel[1] falls, with no break-before-make, and tap_sel[0] or tap_sel[2] can show a pulse of a few ps because step[1] and below_mid change on the same edge. The ladder multiplexer must tolerate both.
- The outputs are driven by size-1 kit cells with no buffer. The loads of the ladder switches and the pump steering are not yet known.
- Timing of the gate netlist is left to the flow bench.

### Design failures

**dlclkp clock gate drew 14 nW after pgood.** The first cut gated the clock with sky130_fd_sc_hd__dlclkp_1. With clk still running after pgood, ctrl_gates at tt gave 14.7 nW of rail power against 0.75 nW with clk stopped. The latch inside dlclkp is transparent while clk is low, so its clock inverters switch on every edge whether the gate is open or not. The gate is now an and2_1 on a falling-edge flop (halted), which gives 0.98 against 0.81 nW at tt, for one more flop.

**Reset held from t = 0 was not seen in Icarus.** With rst_n low from time 0, the flops stayed unknown until the first clock edge. In the testbench the outputs were x for the first half clock, and through d_cosim code read 0 until 0.5 us. Edge-triggered reset needs an edge, and both the variable initialiser and d_cosim's initial input values are applied before the always blocks wait on their events. The testbench now leaves rst_n unknown for 100 ps before driving it low, and the wrapper holds the RTL's rst_n high for the first 1 ps through a d_or. Silicon sees the level, so the RTL is unchanged.

**Reset checks failed on the gate netlist.** The kit's functional models give every flop a unit delay of 1 ns, and the testbench checked the outputs 1 ns after asserting reset. The checks now wait 5 ns.

**Control-block measures came out empty.** `>` in a `let` expression is taken as an output redirect, and `{vdd}` is not expanded inside `.control`. The decks use `gt` and v(vdd).

### OpenROAD flow

The controller is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts under `FLOW_HOME`, platform sky130hd), and the routed netlist is the one every transistor bench simulates. The flow starts from the Yosys netlist of `synth/lift_ctrl.ys`, times the block at a slow and a fast Liberty corner with a 5% derate, and writes `6_final.v`. Yosys reads that netlist back to JSON, and `synth/gates_spice.py` writes it as build/ctrl/lift_ctrl.spice, the cell lift_ctrl of signoff/lift.toml.

`make flow` runs it into build/flow, and `make build` runs it as part of the controller build. The flow takes 76 to 100 s on two cores (`FLOW_CORES`, 2 by default), and the whole `make build` under 2 minutes. The files are flow/config.mk, flow/constraint.sdc and flow/corner_slack.tcl, a hook at the end of the final report that writes the worst setup and hold slack of each corner. Nothing of the flow is copied into the project.

#### Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow, fast | |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_n40C_1v60 | the kit's slow library nearest the 1.62 V rail minimum |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | the fastest library at the 1.98 V rail maximum |
| derate | set_timing_derate -early 0.95, -late 1.05 (in the SDC) | |
| clock | clk18 on clk, 1000 ns | |
| inputs | cmp_out, on_pass, off_pass at 10 ns (min) and 500 ns (max) after clk | |
| rst_n | false path | |
| outputs | no output delay | |
| floorplan | CORE_UTILIZATION 30, PLACE_DENSITY 0.6, die 45.2 x 45.2 um | |
| placement | GPL_TIMING_DRIVEN 0, DONT_BUFFER_PORTS 1 | see below |
| clock tree | CTS_BUF_LIST clkbuf_1, clkbuf_2 | see below |
| repair | HOLD_SLACK_MARGIN 0.1 ns, SETUP_SLACK_MARGIN 0 | |
| seed | OR_SEED 42 | a rebuild gave the same netlist |

We checked the choice of libraries on the routed design with OpenSTA. On ss_n40C_1v60 the worst setup path arrives at 2.55 ns, against 2.38 ns on ss_100C_1v60. On ff_n40C_1v95 the worst hold slack is 0.247 ns, against 0.258 ns on ff_100C_1v95. Each chosen library is therefore the worse one of its pair for its check.

The inputs come from the comparators, which fire on strobe and sense_strobe. Both are launched by this block, so a decision moves at the earliest a clock-to-output plus a latch delay after a clk edge, and it is read at the next edge. The release of rst_n is asynchronous to every flop. The search holds all its flops in their reset state until the two-flop synchroniser releases, so removal and recovery are not checked. The outputs drive analog blocks with no capture clock.

#### Results

| Figure | Value | Where |
|---|---|---|
| worst setup slack | 497.73 ns | slow, step[2] to halted (the half period to the falling-edge flop) |
| worst hold slack | 0.247 ns | fast, sync_first to sync_second |
| setup and hold slack at the other corner | 499.35 ns, 0.831 ns | fast setup, slow hold |
| routing DRC after the last pass of the detailed router | 0 | |
| antenna net violations after routing | 0 | |
| max slew, max capacitance and max fanout violators (final report) | 0 | |
| cells (without fill and tap) | 66 of 25 kit cells | |
| cell area, utilization | 611 um2, 35% | |

The slack is from OpenROAD's sta on the routed design with the extracted parasitics (6_final.spef). The hold race suspected in the design review's finding C7 is not in the netlist, since the worst hold slack at the fast corner is +0.247 ns with the derate. Hold repair found no violation with its 0.1 ns margin, so the flow inserted no hold buffer. The netlist differs from the Yosys netlist by the clock tree alone. Three clkbuf_2 drive gclk after the clock gate, and one clkbuf_1 hangs on a leaf as the tree builder's balancing load. The clk net has a single sink, the and2_1 of the gate, and the clock-tree builder skips it, so no cell on vdd sees clk after pgood.

The figures come from `signoff sim signoff/lift.toml flow --corner tt` (rows flow_setup, flow_hold and flow_violations met). The bench runs `make -s flow-bench`, which runs the flow if make finds it out of date and reads its reports with `tools/flow_report.py`.

- setup_slack_ns and hold_slack_ns are the smaller of the two corners in 6_corner_slack.rpt.
- violations is the sum of the routing DRC count (the last "Number of violations" of the route log, which must equal the entries of 5_route_drc.rpt), the antenna net violations of the last check after routing, and the max slew, max capacitance and max fanout violation counts of 6_finish.rpt.
- A missing report, a missing corner or a line that does not parse stops the bench with a non-zero exit and no figure.

tests/test_flow_report.py holds a known answer, the worst corner picked with either corner worse, a sum of violations, and missing or garbled reports that must fail.

#### Flow netlist in the transistor benches

Every transistor bench now includes the flow's netlist as cell lift_ctrl. The Yosys column below was run on a copy of the project without this change.

| Run | Corner | Flow netlist | Yosys netlist |
|---|---|---|---|
| `make ctrl-test-gates` (Icarus, the kit's functional models) | | failures 0, unknown outputs 0 | failures 0, unknown outputs 0 |
| ctrl_gates, codes at 105, 142, 185, 235 mV | tt, ss_cold, ff_hot | 3, 2, 1, 0 | 3, 2, 1, 0 |
| ctrl_gates, strength | tt, ss_cold, ff_hot | 0, 1, 2, 1 as the replica answers ask | the same |
| ctrl_gates, clocks to pgood | tt, ss_cold, ff_hot | 6.25 | 6.25 |
| ctrl_gates, rail with clk running / stopped (nW) | tt | 1.56 / 1.37 | 1.50 / 1.32 |
| | ss_cold | 0.94 / 0.87 | 0.91 / 0.83 |
| | ff_hot | 7.23 / 6.78 | 6.78 / 6.33 |
| lift, p_rail_nw (nW) | tt | 1.76 | 1.70 |
| | ss_cold | 1.64 | 1.61 |
| | ff_hot | 16.4 | 16.0 |
| lift, clocks to pgood, code, strength | tt | 7, 1, 1 | 7, 1, 1 |
| | ss_cold | 7, 1, 0 | 7, 1, 0 |
| | ff_hot | 7, 1, 2 | 7, 1, 2 |

The lift runs are `signoff sim signoff/lift.toml lift --corner C -j 1 --at vin=0.2 --at iload=1e-7 --at rail=1` (pump core extracted, the other blocks on the schematic), and their Yosys column is the third pass at three corners. VCE, PCE and t90 did not move (65.6%, 12.8% and 25.6 us at tt, 6.65% and 1.32% at ss_cold, 65.6%, 12.6% and 164.4 us at ff_hot). ctrl_gates is `signoff sim signoff/lift.toml ctrl_gates --corner C -j 1`. The rail draw rises by 0.03 to 0.45 nW for the four clock buffers. It stays within the plan's targets of 2 nW at tt and 30 nW at ff_hot.

#### Exceptions and checks left out

- OpenSTA infers no clock-gating check on the and2_1 of the clock gate, so the path from halted to its B pin is not timed. halted is clocked by the falling edge of gclk, which is taken after the gate, so it can only change while clk is low at the gate, and it has half a period before the next rising edge.
- The outputs carry no output delay, and 22 endpoints are unconstrained.
- LVS of the controller is not part of the flow script, because the stock `make lvs` fails as installed.
- The kit's cell netlists carry no junction areas, so drain junction leakage is missing from every transistor figure of the controller.

#### Build and fault

- The flow's own make is started with MAKEFLAGS cleared, so that `make -B` or `make -s` of a caller does not reach it. A failed run removes 6_final.v, so make never takes a broken run as current.
- The planted fault code_reset_zero now rebuilds only the Icarus builds (`make -B build/ctrl/lift_ctrl_tb.vvp build/ctrl/lift_ctrl.vvp`, 0.2 s). Its row, ctrl_bench, reads nothing else, and the flow would add about 80 s. On a patched copy the bench gives failures = 329, so the row fails.

#### Design failures

- **The stock synthesis gave larger cells.** With the flow's own Yosys step (read_slang, ABC_AREA 1) the controller came out as 91 cells and 704 um2, with nor2_8, nand3_4 and buf_6, against 62 cells and 561 um2 of size 1 from `synth/lift_ctrl.ys`. Every cell leaks from vdd after pgood, so the flow now starts from the project's netlist (SYNTH_NETLIST_FILES).
- **Two ports were joined.** Timing-driven placement removes every buffer before it places, also the buf_1 between strength0 and str_typ, and the netlist came out with `assign strength[0] = str_typ`. A SPICE subcircuit cannot join two ports, so timing-driven placement is off. At 1 MHz it has nothing to gain.
- **The stock clock tree drew more.** The clock tree builder chose clkbuf_8 for the root and both leaves. ctrl_gates at tt gave 1.67 / 1.49 nW (clk running / stopped) with them and 1.56 / 1.37 nW with clkbuf_1 and clkbuf_2, at 0.247 ns of hold slack against 0.236 ns. In a copy of the project from before the third pass, lift at tt gave p_rail_nw = 1.86 nW with the stock tree, 1.74 nW with the small buffers and 1.69 nW with the Yosys netlist.
- **The slack hook first printed 0.0000.** OpenSTA's worst_slack_scene returns seconds. The hook converts with time_sta_ui.
