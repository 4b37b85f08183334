// Calibration controller that sets the pump width code from two ladder comparisons.
`timescale 1ns / 1ps

module lift_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    output logic       strobe,
    output logic       ladder_en,
    output logic [2:0] tap_sel,
    output logic [1:0] seg_dis,
    output logic [1:0] code,
    output logic       pgood
);

    logic       gclk;
    logic       sync_first, sync_second;
    logic       run;
    logic [1:0] step;             // 0 settle, 1 strobe, 2 settle, 3 strobe
    logic       below_mid;        // Vin < 160 mV
    logic       below_second;     // Vin < second tap
    logic       done;
    logic       legal;
    logic       halted;           // clock stopped after the load

    // CLOCK GATE
    // The gate is an AND on a flop that changes just after the falling edge.
    // The latch in dlclkp keeps switching on clk after pgood and draws about
    // 14 nW from vdd at tt, which a closed AND does not.
    always_ff @(negedge gclk or negedge rst_n)
        if (!rst_n) halted <= 1'b0;
        else        halted <= done & (step == 2'd0);

    sky130_fd_sc_hd__and2_1 clock_gate (
        .A (clk),
        .B (~halted),
        .X (gclk)
    );

    // RESET SYNCHRONISER
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) {sync_second, sync_first} <= 2'b00;
        else        {sync_second, sync_first} <= {sync_first, 1'b1};

    assign run = sync_first & sync_second;

    // SEARCH
    // Decisions reset to 1 so that code stays 3 until done rises, even where
    // the second decision and done are written on the same edge.
    assign legal = run & ~(done & (step != 2'd0));

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            step         <= 2'd0;
            below_mid    <= 1'b1;
            below_second <= 1'b1;
            done         <= 1'b0;
        end else if (!legal) begin
            step         <= 2'd0;
            below_mid    <= 1'b1;
            below_second <= 1'b1;
            done         <= 1'b0;
        end else if (!done) begin
            step <= step + 2'd1;
            if (step == 2'd1)
                below_mid <= cmp_out;
            if (step == 2'd3) begin
                below_second <= cmp_out;
                done         <= 1'b1;
            end
        end

    // OUTPUTS
    assign ladder_en  = run & ~done;
    assign strobe     = step[0] & ~done;
    assign tap_sel[0] = ladder_en & step[1] & below_mid;
    assign tap_sel[1] = ladder_en & ~step[1];
    assign tap_sel[2] = ladder_en & step[1] & ~below_mid;
    assign code       = {below_mid, below_second} | {2{~done}};
    assign seg_dis    = ~code;
    assign pgood      = done;

endmodule
