Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. Each finding below came with a failing case worked by hand. A second review of the plan added R1 and R2. R3 records the departures of the first cut from the plan, which have not been through a review. The last column names the test or run that covers the finding, and says where that is not built yet.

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
     - Disable lines (0 V enables), and steering driven from pump nodes so that no gate floats with vdd at 0 V.
     - Dead-rail records at 105 mV and 10 nA (``make dead-rail-records``, rail at 0 V throughout, three corners) and the late wake with the rail ramped after vout settles (``make late-wake-records``, lift parameter wake_at, 105 mV at three corners and 200 mV at ss_cold and ff_hot). Calibration is right in every case, and every case misses VCE.
   * - F6
     - Calibration at 142 mV with the pump starting cold pulls the pin under the 125 mV tap.
     - medium
     - Wake order rail, settled pump, clk18, rst_n. The cal bench presets the pump at code 3.
     - ``cal`` prints the pin at each strobe. The record at 142 mV with the pump cold (``make cal-cold-records``, cal parameter cold) loads code 2 at tt and ff_hot. At ff_hot the second strobe sees only 4.3 mV above the 125 mV tap, and the ss_cold run stops just after pgood.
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
     - Not met. The flying nodes carry 0.35 to 0.49 pF on the extracted core. The delivering PMOS islands now sit beside their stages and each net's tracks are linked inside its own span, and the flying tracks take the tracks next to the device row, grouped by phase, which took the worst node from 0.58 to 0.44 pF at tt. On the joined circuit at tt each driver draws 957 nA from the pin, mostly through its native pull-down at Vgs = 0 while phi is high. PCE is now 12.8% at tt and 12.6% at ff_hot.
     - pce row at every corner (pending, three attempts in the design notes), and the top_plate bench with its row top_plate_ct (pending: 0.17 to 0.22 pF a node on the schematic, 0.35 to 0.49 pF extracted).
   * - C5
     - Cold-start forward bias of pB1 and of a steering clamp.
     - medium
     - Steering clamps with their bodies on their own sources. The delivering n-wells follow the higher of their nodes. On the joined circuit the worst junction is the vfast diffusion of the delivering-well switches as the wells rise to the fast setting at release: 3.38, 3.82 and 2.46·Vin at tt, ss_cold and ff_hot.
     - body_bias row at 200 and 250 mV (pending, three attempts in the design notes).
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
     - Always-on follower enabled through a PMOS on a line pumped below ground when the rail is dead. phi swings 76% of the pin at ss_cold, short of the 80% wanted.
     - dead_rail_vce and dead_rail_body_bias rows at every corner (VCE pending: 37.9% at tt, 1.13% at ss_cold and 31.9% at ff_hot, three attempts in the design notes; forward bias met: 0.97, 0.93 and 0.95·Vin, at the drivers' stack with the rail dead). With the rail dead the drivers' PMOS n-well is held on the pin by an LVT device gated from the dead-rail line.
   * - S4
     - A slow n-well at vss forward-biases the driver by Vin.
     - medium
     - The slow n-well sits on vin, with the slow drive taken from a gate coupled below ground. This departs from the plan's level near vin/2 and is listed for review.
     - driver bench fwd_ratio (0.53 at ss_cold), body_bias row.
   * - S5
     - Four decisions do not fit in 8 clocks.
     - medium
     - The strength decisions run on two comparators of their own, with their own divider node, beside the first Vin decision.
     - cal_clocks at every corner, ctrl bench (6 to 7 clocks).
