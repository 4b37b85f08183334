# lift_ctrl design notes

lift_ctrl runs the two-step search of Vin against the ladder at reset release, loads the width code, raises pgood and stops its own clock. It is synthesised from `rtl/lift_ctrl.sv` onto sky130_fd_sc_hd by Yosys, and the gate netlist is written as SPICE of kit cells for every bench that counts rail power. The RTL itself runs in d_cosim through `benches/ctrl_cosim.spice`.

## Ports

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

## Sequence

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

## Clock gate

Every flop is clocked by gclk = clk AND NOT halted (one sky130_fd_sc_hd__and2_1 instantiated in the RTL). halted is a falling-edge flop, so gclk can only close while clk is low, and once it is set gclk stays low until rst_n is asserted again. After pgood no flop and no internal node switches with clk. Only the and2 input gate sees the clock, and it draws from the clock source, not from vdd.

## Cells

The tt synthesis (`make ctrl`, build/ctrl/yosys.log) gives 35 cells, 357.8 um2.

| Group | Cells |
|---|---|
| flops | 5 dfrtp_1, 2 dfstp_1, 1 dfrtn_1 |
| clock gate | 1 and2_1 |
| tie | 1 conb_1 (sync_first D) |
| logic | 25 others (a21oi, and2, and3, and3b, clkinv, mux2, nand2, nand2b, nor2, nor2b, nor4bb, o21ai, o21bai) |

The netlist writer copies the kit's own subcircuits unchanged. They use X lines of sky130_fd_pr__nfet_01v8, special_nfet_01v8, pfet_01v8_hvt and res_generic_po (in conb_1), all of which the combined library defines as subcircuits. Their sizes are written as w=420000u, which is 0.42 under the library's own `.option scale=1.0u`, so nothing was changed. ngspice must run with `set ngbehavior=hsa`, as the kit's spinit asks. The kit cell netlists carry no junction areas, so drain junction leakage is missing from every figure below.

## Results

Transistor-level figures come from `make -f mk/ctrl.mk ctrl-gates CTRL_CORNER=...` (benches/ctrl_gates.sp on build/ctrl/lift_ctrl.spice, schematic of kit cells, 5 fF on each output). Each run makes four calibrations at Vin 105, 142, 185 and 235 mV with a behavioural comparator (decision 20 ns after the strobe edge, 1 ns edges, 1 kOhm). The rail power is the average of vdd times its current, from 50 to 66 us with clk still running and from 80 to 100 us with clk stopped.

| Corner | Codes (105, 142, 185, 235 mV) | Clocks to pgood | Rail, clk running (nW) | Rail, clk stopped (nW) |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 3, 2, 1, 0 | 5.25 | 0.98 | 0.81 |
| ss_cold, 1.62 V, 0 C | 3, 2, 1, 0 | 5.25 | 0.58 | 0.51 |
| ff_hot, 1.98 V, 70 C | 3, 2, 1, 0 | 5.25 | 4.28 | 3.85 |

The plan's F4 estimate of 40 to 90 nW at ff_hot was taken from Liberty. Summed over these 35 cells, the kit's Liberty gives 0.16 nW at tt_025C_1v80 and 482 nW at ff_100C_1v95. The same deck at ff, 1.95 V and 100 C (a run-folder copy of benches/ctrl_gates.sp, not a make target) gives 18.1 nW with clk stopped, so the SPICE models and the Liberty tables differ by about 25 times there. At ff_hot the controller stays well under the 30 nW that the plan allows before a header is needed, so no header is placed.

Logic figures:

| Run | Result |
|---|---|
| `make -f mk/ctrl.mk ctrl-test` (RTL, 36 calibrations, release from -2 to +2 ns in 0.5 ns steps around a clk edge, plus a reset in the second compare) | failures = 0, unknown_outputs = 0, pgood 5.00 to 6.00 clocks after release |
| `make -f mk/ctrl.mk ctrl-test-gates` (the same bench on the Yosys gate netlist with the kit's functional models) | failures = 0, unknown_outputs = 0 |
| `make -f mk/ctrl.mk ctrl-cosim-check` (benches/ctrl_cosim_check.sp, RTL in d_cosim, tt parameters) | codes 3, 2, 1, 0, pgood 5.25 clocks after release |
| ctrl-test with the code reset value set to 0 (a copy of the RTL, outside the tree) | failures = 49, ends in $fatal |

## Interfaces for integration

- `rtl/lift_ctrl.sv` has `timescale 1ns / 1ps`, because d_cosim's Icarus interface needs a time unit.
- The Icarus builds read the kit's functional Verilog (`-DFUNCTIONAL -DUNIT_DELAY=#1`, primitives.v and sky130_fd_sc_hd.v as `-l` library files) for the and2_1 instance. Yosys reads the tt Liberty as a cell library through the link build/ctrl/hd_tt.lib.
- `benches/ctrl_cosim.spice` names its Icarus file as `$ROOT/build/ctrl/lift_ctrl.vvp`. The sign-off command replaces `$ROOT` with the repository root when it reads a deck. A deck run by hand needs the same substitution, which `make ctrl-cosim-check` does in build/ctrl/cosim.
- The wrapper's adc_bridge thresholds are the parameter {vdd}/2, since adc_bridge cannot follow a node. Its outputs are 0 to 1 V dac_bridge levels (1 ns edges) scaled by v(vdd, vss) in B sources, so they follow the rail node, also while it is at 0 V, and each output has 2 kOhm in series. d_cosim's own output delay is 300 ps.
- The d_cosim outputs are 0 V at the operating point and reach their reset values about 1.3 ns after t = 0, so code reads 0 for that time.

## Open points

- strobe stays high for a whole clock. The comparator must hold its decision in the SR latch while strobe is low and draw no static current while strobe is high.
- At e4 the new tap select rises as tap_sel[1] falls, with no break-before-make, and tap_sel[0] or tap_sel[2] can show a pulse of a few ps because step[1] and below_mid change on the same edge. The ladder multiplexer must tolerate both.
- The outputs are driven by size-1 kit cells with no buffer. The loads of the ladder switches and the pump steering are not yet known.
- Timing of the gate netlist is left to the flow bench.

## Design failures

**dlclkp clock gate drew 14 nW after pgood.** The first cut gated the clock with sky130_fd_sc_hd__dlclkp_1. With clk still running after pgood, ctrl_gates at tt gave 14.7 nW of rail power against 0.75 nW with clk stopped. The latch inside dlclkp is transparent while clk is low, so its clock inverters switch on every edge whether the gate is open or not. The gate is now an and2_1 on a falling-edge flop (halted), which gives 0.98 against 0.81 nW at tt, for one more flop.

**Reset held from t = 0 was not seen in Icarus.** With rst_n low from time 0, the flops stayed unknown until the first clock edge. In the testbench the outputs were x for the first half clock, and through d_cosim code read 0 until 0.5 us. Edge-triggered reset needs an edge, and both the variable initialiser and d_cosim's initial input values are applied before the always blocks wait on their events. The testbench now leaves rst_n unknown for 100 ps before driving it low, and the wrapper holds the RTL's rst_n high for the first 1 ps through a d_or. Silicon sees the level, so the RTL is unchanged.

**Reset checks failed on the gate netlist.** The kit's functional models give every flop a unit delay of 1 ns, and the testbench checked the outputs 1 ns after asserting reset. The checks now wait 5 ns.

**Control-block measures came out empty.** `>` in a `let` expression is taken as an output redirect, and `{vdd}` is not expanded inside `.control`. The decks use `gt` and v(vdd).
