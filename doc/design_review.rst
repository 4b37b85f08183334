Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. Each finding below came with a failing case worked by hand. A second review of the plan added R1 and R2. R3 records the departures of the first cut from the plan, which have not been through a review. D1 to D8 come from the review of the corner step, which measured the landed circuit. H1 and L1 are cases found after the plates and drivers step. The last column names the test or run that covers the finding, and says where that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix taken
     - Covered by
   * - F1
     - Cold start at 200 and 250 mV with code 3. A body tied to the opposite flying node peaks at k·Vphi + I/(2f(C+Ct)), 1.07 to 1.25·Vin.
     - high
     - DBB wells are coupled from the opposite flying node by 100 fF (kb measured 0.17 to 0.54) and reset once a cycle to their DC terminal. nA1/nB1 take the lower of vin and their flying node, pA3/pB3 the higher of vout and theirs.
     - ``lift`` fwd_ratio at three corners, 200 and 250 mV (row body_bias, met at tt, missed at ss_cold). The one-stage record that compared a stage with the formula was a hand-kept copy of the first cut's stage 2 and is removed (C8).
   * - F2
     - ff_hot, 200 mV. The pfet_01v8_lvt threshold moves 0.3 V across corners, so Vin-driven PMOS devices that conduct at ss_cold leak several µA at ff_hot.
     - high
     - Device data per corner in the design notes. The corner remedies (super cut-off driver gates, corner trim at wake) are not built in this first cut, and the records confirm the finding: no full phi swing at ss_cold, about 0.8 µW of leakage and crowbar in each driver at ff_hot.
     - ``benches/devices.sp`` (``make devices-records``), ``benches/driver.sp`` at three corners (``make pump-records``), the former pump_block bench (phases from behavioural sources, removed), and the pce, vce and function rows at ss_cold and ff_hot (missed, pending).
   * - F3
     - Calibration at 142, 185 and 235 mV. Kickback on the high-impedance tap reads as "tap above vin".
     - high
     - sense_rc on inm matches the tap's Thevenin resistance and capacitance, so kickback is common mode.
     - ``offset`` with both real source impedances (row comparator_offset), ``benches/comparator_kick.sp``, and the cal_code rows.
   * - F4
     - pce at ff_hot after pgood. Liberty puts an eight-flop controller at 40 to 90 nW.
     - medium
     - Eight flops, and the clock is stopped after pgood by an AND gate on a falling-edge flop. The kit's SPICE gives 3.85 nW at ff_hot for the 35-cell netlist, against 482 nW from the Liberty tables at ff_100C_1v95, so no header was placed.
     - ``lift`` p_rail_nw at every corner, ``benches/ctrl_gates.sp`` at three corners.
   * - F5
     - First wake with vdd at 0 V. Active-high enables give one unit and floating segment gates.
     - medium
     - The core's segment and start lines come from the controller on vdd, so with the rail dead the pump runs on its always-on units and latches alone, and no segment gate floats. The drivers take no rail.
     - dead_rail_vce and dead_rail_body_bias at every corner (lift, rail at 0 V throughout): VCE met at tt and ff_hot, 0.34% at ss_cold (pending); forward bias met at ss_cold and ff_hot, 1.08 at tt (pending). Three attempts each in the design notes.
   * - F6
     - Calibration at 142 mV with the pump starting cold pulls the pin under the 125 mV tap.
     - medium
     - Wake order rail, clk18, rst_n; the drivers draw no more in reset than after it, and the pin in reset stays at 172 mV or more at 200 mV (ff_hot).
     - ``cal`` starts from the reset state with a cold pump at every corner and prints the pin at each strobe (cal_code_142 met at every corner); the lift bench prints vpin_reset_min_mv.
   * - F7
     - rst_n released on a clk18 edge skips a comparison or enters an unused state.
     - medium
     - Two-flop reset synchroniser, unused states decode to reset, clk18 runs before release.
     - ``ctrl`` bench sweeps the release ±2 ns around a clk18 edge (rows ctrl_bench, ctrl_reset).
   * - F8
     - Cold start at ss_cold. Wells tied to vout are forward-biased while vout lags.
     - medium
     - Each deep n-well and the n-wells of pA3 and pB3 are held by a maximum selector across their stage's nodes and vout.
     - ``lift`` well_fwd_ratio from t = 0 at every corner.
   * - F9
     - A harvester with 20 pF of output capacitance dips by 27 mV at each bottom-plate edge.
     - medium
     - The harvester model is Voc behind 5 kΩ with 200 pF, stated in the datasheet as the source the IP needs.
     - ``lift`` prints the lowest pin voltage of the power window (vpin_min_v).
   * - F10
     - GBB switches never turn off fully, 26 nW of reverse current with DBB-sized units.
     - low
     - The GBB units are sized apart from the DBB units.
     - Reverse against forward charge per cycle through nA1 and pA3 in the former pump_block bench (removed, its phases were behavioural sources): 23.9% (mostly through the native switch) and 13.0% at tt and 200 mV. The 105 mV case has no figure, because the pump does not start there.
   * - F11
     - The MIM model has no bottom-plate parasitic, so schematic PCE leaves out about 20 nW.
     - low
     - Each schematic bottom plate carries its estimated metal3-to-substrate capacitance.
     - Schematic against extracted PCE once the core is drawn. Not built yet.
   * - F12
     - The model's (N+1)·k·Vin differs from the pump's (1+N·k)·Vin by about 1% of Vout.
     - low
     - The model will state which k it uses.
     - model_vout at every corner. The model is not built yet.
   * - R1
     - Harvester falls from 250 to 100 mV with a 1 µs time constant. Capacitively coupled p-wells lag their falling DC terminal by up to 2·Vin.
     - high
     - Each DBB p-well is reset once a cycle to its DC terminal, so it follows a falling DC terminal within 40 mV by 5 µs after the fall.
     - Row fall_body_bias of the project's own configuration (pump_fall, pump and both drivers, the lines of a wake at 250 mV). The stage-3 boost node g4a stands 1.36·Vin forward after the fall at tt (schematic drivers, extracted core). Still open, pending.
   * - R2
     - The budget uses Ct = 0.3 pF where the plan estimates 0.4 to 0.8 pF. At 0.8 pF, PCE is 23% at tt.
     - medium
     - The kit's well-junction parameters are in the schematic (local models without the kit's series resistance). Ct per flying node is estimated at 0.45 pF, above the 0.4 pF limit, and not yet reduced.
     - pce row at every corner, on the schematic with well diodes (19.3% at tt, pending).
   * - R3
     - The first cut departs from the switch table: nA2/nB2 gated from stage 3, nA3/nB3 from boost nodes g4a/g4b, pA3/pB3 from b3/a3, native charging switches in the substrate, and drivers that invert the opposite clock with a native pull-down.
     - high
     - None yet. These changes need the plan's review, and the native devices break the rule that every NMOS sits in deep n-well.
     - Listed in ``signoff/pending``.
   * - C1
     - Nothing starts at ss_cold: phi swings 68 of 200 mV, n1 52 mV, n2 5 mV, vout 0.
     - high
     - Strength code read at wake. Slow setting: drivers with a follower and a gate coupled below ground, delivering PMOS with 2·Vin of gate drive, native start path from vin to n1, n2 and vout.
     - Rows function, vce and settle at ss_cold on the joined circuit: at 200 mV the pump does not start (VCE 6.0% at 100 nA, 21.0% at 10 nA), at 250 mV it reaches 90.4% (pending, four attempts in the design notes).
   * - C2
     - Driver and switch leakage at ff_hot, about 0.8 µW a driver, pin at 148 mV.
     - high
     - Fast setting: driver n-well at three quarters of vdd, pull-down gate shifted below ground, delivering n-wells and selectors on a line at vdd, native segments off, and the delivering GBB devices enabled at fast as at slow.
     - driver bench at ff_hot (23.4 nW a driver), rows function (met at ff_hot, 65.6%), pce (12.6%, pending) and settle (164.4 us, pending) at ff_hot on the joined circuit.
   * - C3
     - Natives in the substrate, against every NMOS in deep n-well.
     - high
     - Every NMOS of the core and the drivers sits in a p-well over a deep n-well.
     - DRC and LVS of the drawn core (pass), with every NMOS body on a p-well net of the extracted netlist.
   * - C4
     - PCE 20% at tt from top-plate and driver charge.
     - medium
     - Not met. The latch-gated core of the plates and drivers step cut the devices on a flying node to 10 to 14 fF and the drivers' own loss to 3.8 nW at tt; the present layout's wiring (28 to 44 fF a latch node, 121 to 137 fF a flying node) is what remains. PCE is 20.4% at tt, 18.1% at ss_cold and 18.2% at ff_hot.
     - pce at every corner and core_ideal_pce at tt (pending, attempts in the design notes), the loss record and top_plate_ct (met).
   * - C5
     - Cold-start forward bias of pB1 and of a steering clamp.
     - medium
     - The steering is gone: each delivering PMOS takes its gate from its stage's latch and its n-well from the stage's deep n-well, held at the higher flying node. At ss_cold the stage-3 flying node still runs ahead of its well during the cold start.
     - body_bias at 200 and 250 mV at every corner: met at tt and ff_hot, 1.55 at ss_cold (pending, attempts in the design notes).
   * - C6
     - Stage-3 boost clamps forward-biased in every cycle.
     - medium
     - The clamps sit in the p-well of n2, below both boost nodes at every Vin. A selector pair of the lower boost node had only the boost swing of gate drive and left the well 0.13 V above that node.
     - body_bias row, and fwd_ratio of the steady bench at 100 mV and 10 nA in steady state (0.67·Vin at tt, at a driver's dead-rail clamp, so every boost clamp is lower), and fall_body_bias (0.62 at tt).
   * - C7
     - Gate-level controller late at ff_hot.
     - medium
     - A simulator step, not a hold race: STA shows every hold path met, and a long gear step let a dfrtp pass its input on the falling edge. Every run uses trtol=1. The routed netlist of the OpenROAD flow has +0.247 ns of hold slack at the fast corner with a 5% derate, and the transistor benches simulate it.
     - lift_clocks row at every corner (met, 7 clocks), ctrl_gates at three corners (6.25 clocks), flow_hold row (met).
   * - C8
     - A hand-kept copy of stage 2 in a record bench.
     - low
     - The copy (pump_stage) is removed, with pump_block, whose phases came from behavioural sources. pump_fall now instantiates the pump and both drivers and takes its forward bias with the same code as the lift and core benches.
     - Row fall_body_bias (pump_fall: 0.62, 0.88 and 0.71 at tt, ss_cold and ff_hot, met), unit tests of the fall figures.
   * - S1
     - Vin search in the slow setting drags the pin down at ff_hot.
     - high
     - The controller switches the drivers to the fast setting asynchronously at release. The first strobe comes 3 to 4 µs later.
     - cal_code rows at ff_hot with the pin printed at each strobe.
   * - S2
     - A low or sagged pin reads as slow silicon.
     - high
     - Replicas compared with half the pin from a divider that is on only during calibration.
     - strength_sense bench at 105, 200 and 250 mV at three corners, strength rows of the lift bench (met: 1, 0, 2).
   * - S3
     - A dead rail leaves the weakest driver.
     - high
     - The driver takes no rail and no strength line: both outputs are natives driven from -Vin to 2 Vin by clock-coupled nodes, so a dead rail changes nothing in it.
     - driver bench with the rail dead (phi top 99.97% of the pin at ss_cold), dead_rail_vce and dead_rail_body_bias rows (see F5).
   * - S4
     - A slow n-well at vss forward-biases the driver by Vin.
     - medium
     - The driver has no slow setting. Its high-side PMOS have their n-wells on their own boosted sources, and its NMOS sit in p-wells on vss, phi and the two negative nodes over a deep n-well on vin.
     - Every lift, core and pump_fall figure counts the driver's junctions (fwd_at names a driver device at tt and ff_hot, within 1·Vin).
   * - S5
     - Four decisions do not fit in 8 clocks.
     - medium
     - The strength decisions run on two comparators of their own, with their own divider node, beside the first Vin decision.
     - cal_clocks at every corner, ctrl bench (6 to 7 clocks).
   * - D1
     - Every wake, the core took the drivers' fast line from release to pgood, so a well switch gated from mxp turned on a threshold late and its diffusion stood 0.64 to 0.74 V forward of its n-well.
     - high
     - The core has its own lines from the controller, seg_en1 and seg_en0 (the width code, every segment in reset and calibration and on slow silicon), core_fast and core_start, and each changes only at pgood. The calibration-time fast setting, the fast-well ramp and the delivering-well switches are gone. At fast the stage-3 well is cut from its selectors by a PMOS on core_fast in series with them, whose diffusions never stand above the well.
     - ``ctrl`` bench (every line in reset, in calibration and after pgood), body_bias at every corner with the junction named (fwd_at): met at tt (0.95) and ff_hot (0.91); at ss_cold (1.55) it is the stage-3 flying node at a cold start, not a well switch (pending, attempts in the design notes).
   * - D2
     - Reset in the slow setting loaded a 200 mV harvester on fast silicon (pin at 119 mV), and the cal bench started from a preset settled pump.
     - high
     - The drivers take no strength line: both outputs are natives driven from -Vin to 2 Vin by clock-coupled gate nodes, so the reset state is the same at every corner. The cal bench starts from the reset state with a cold pump at every corner.
     - The lift bench prints the pin's lowest level in reset (vpin_reset_min_mv) and the cal rows run from a cold start at every corner (every code met, 142 mV included); settle at ff_hot is met.
   * - D3
     - The plates carried about 2.8 pF a phase, and even ideal phases gave the extracted core 18.1% PCE.
     - high
     - A latch-gated core of 94 MOSFETs and 66 MIMs in place of 198 and 74, with the removals in the design notes (section Plates and drivers). The devices on a flying node come to 10 to 14 fF (schematic). A delivering segment is cut by an LVT enable between its plate and the segment, so only the enable's drain stays on the plate; a charging segment is cut at its DC terminal, so its gate and drain stay on the plate (about 1.4 fF for the two-unit one).
     - Bench core_ideal with its row core_ideal_pce (pending: 21.4% at tt on the extracted core, 40.5% on the schematic core, from the present layout's latch and flying-node wiring), the record bench plate_items (``make plate-records``), top_plate_ct (met, 121 to 137 fF), pce (pending).
   * - D4
     - The native charging segments at Vgs = 0 returned 390 of 804 fC a cycle.
     - high
     - Each charging native is gated from a latch node whose low lies Vin below its DC terminal or lower, so it is off at -Vin or less at every corner and conducts at Vin of drive at every strength. The back charge that remains flows in the 100 ns after each phase edge, before the latch has turned the switch off.
     - Record bench loss (``make loss-records``): the charging back share is 22.3% of the forward charge at tt against the 10% wanted (listed in ``signoff/pending``). The dead-rail start works at tt and ff_hot (dead_rail_vce met) and not at ss_cold (pending).
   * - D5
     - At ss_cold the slow driver's phase topped out 18 mV under the pin and rose in 214 ns, and stage 3's GBB device had no drive while the DC nodes were bunched.
     - high
     - The new driver (D2) swings the plates at every corner with one sizing. The latch low rails of stages 2 and 3 are the phases and the stage-1 plates, not a DC node below, so their drive does not wait for the stages to separate.
     - The lift bench prints phi1's top and rise at every corner: at ss_cold 96.3% of the pin (3.7% under it, against 3% wanted, listed in ``signoff/pending``) and 36 ns. function and vce are met at ss_cold, settle is not (pending). The driver bench gives the drivers' own loss and clock charge at tt (3.8 and 10.9 nW for both) within the Budgets table.
   * - D6
     - The layout script is a schematic-driven placer and router with no matching, and its wiring loads the latch and flying nodes.
     - medium
     - None in this step: the present script draws the new core with a clean DRC and LVS, and the redraw of the core stage by stage is its own step.
     - For the redraw: top_plate_ct and core_ideal_pce on the extracted core.
   * - D7
     - The model's stage runs hold the neighbouring DC node from an ideal controlled source.
     - medium
     - None in this step: the stage runs still hold the node through 1 kOhm from a controlled source. It is for the open model step.
     - model_vout at every corner (met, 0.91 to 4.58%; 4.58% at ff_hot, where the reference's stage wells still rise).
   * - D8
     - The PCE pending reason named the wrong terms.
     - low
     - The reason of lift:spec:pce now comes from the loss record: the edge term (plate, latch and well charge and the edge backflow) is the one over its budget, and the schematic core gives twice the extracted core's PCE.
     - Record bench loss with its table and command in the design notes (section Plates and drivers).
   * - H1
     - Fast silicon woken hot and restarted empty at 0 C in the held fast setting: wells at 1.7 V, t90 144 us.
     - high
     - Three stacked LVT diodes lift each well, and their drop grows as the die cools.
     - settle_fast_held_cold, ``make restart-records``.
   * - L1
     - Cold start at 100 mV and 10 nA on typical silicon at 0 C: the pump stalls with vout under the pin.
     - high
     - None yet. The layout's load on the latch and flying nodes holds the start, so the redraw is the mend.
     - cold_start_100mv (pending).
