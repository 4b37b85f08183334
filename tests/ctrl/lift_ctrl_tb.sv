`timescale 1ns / 1ps

module lift_ctrl_tb;

    localparam real PERIOD   = 1000.0;   // clk18, 1 MHz
    localparam real TAU      = 150.0;    // tap node, a few hundred kOhm on a small capacitor
    localparam real DECIDE   = 20.0;     // comparator regeneration
    localparam real SETTLED  = 1.0e-3;   // tap error allowed at a strobe
    localparam int  MAX_CLOCKS = 8;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_out = 1'bx;          // SR latch state is unknown at power-up
    logic       strobe, ladder_en, pgood;
    logic [2:0] tap_sel;
    logic [1:0] seg_dis, code;

    real vin = 0.0;
    real tap = 0.0;
    real target;

    int failures = 0;
    int unknowns = 0;
    int strobes = 0;
    int code_changes = 0;
    int gated_edges = 0;

    lift_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp_out   (cmp_out),
        .strobe    (strobe),
        .ladder_en (ladder_en),
        .tap_sel   (tap_sel),
        .seg_dis   (seg_dis),
        .code      (code),
        .pgood     (pgood)
    );

    always #(PERIOD / 2) clk = ~clk;

    // LADDER AND COMPARATOR
    always @*
        case ({ladder_en, tap_sel})
            4'b1001: target = 0.125;
            4'b1010: target = 0.160;
            4'b1100: target = 0.210;
            default: target = 0.0;
        endcase

    always #10 tap = tap + (target - tap) * (1.0 - $exp(-10.0 / TAU));

    always @(posedge strobe) begin
        if (!ladder_en || !$onehot(tap_sel))
            fail($sformatf("strobe with ladder_en %b tap_sel %b", ladder_en, tap_sel));
        else if (tap - target > SETTLED || target - tap > SETTLED)
            fail($sformatf("strobe with the tap at %0.4f V, %0.4f V expected", tap, target));
        strobes++;
        #(DECIDE) cmp_out = vin < tap;
    end

    // MONITORS
    wire [9:0] outputs = {strobe, ladder_en, tap_sel, seg_dis, code, pgood};

    always @(negedge clk or posedge clk)
        if (^outputs === 1'bx) begin
            unknowns++;
            fail($sformatf("unknown output %b", outputs));
        end

    always @(code)
        code_changes++;

    always @(posedge dut.gclk)
        if (pgood)
            gated_edges++;

    always @(ladder_en or tap_sel)
        if (ladder_en ? !$onehot(tap_sel) : tap_sel !== 3'b000)
            #1 if (ladder_en ? !$onehot(tap_sel) : tap_sel !== 3'b000)
                fail($sformatf("ladder_en %b with tap_sel %b", ladder_en, tap_sel));

    // CHECKS
    task automatic fail(input string what);
        failures++;
        $display("FAIL %0t ns vin %0.3f: %s", $realtime, vin, what);
    endtask

    task automatic expect_reset(input string when);
        if (outputs !== {1'b0, 1'b0, 3'b000, 2'b00, 2'b11, 1'b0})
            fail($sformatf("%s: outputs %b, reset values expected", when, outputs));
    endtask

    // One calibration, with the release placed offset ns from a rising clk edge.
    task automatic calibrate(input real volts, input real offset, input logic [1:0] expected);
        real released, finished;
        int  clocks;

        rst_n = 1'b0;
        vin = volts;
        #(3 * PERIOD);
        expect_reset("in reset");

        @(posedge clk);
        #(PERIOD + offset) rst_n = 1'b1;
        released = $realtime;
        strobes = 0;
        code_changes = 0;
        gated_edges = 0;

        clocks = 0;
        while (!pgood && clocks < MAX_CLOCKS + 4) begin
            @(posedge clk or posedge pgood);
            if (!pgood)
                clocks++;
        end
        finished = $realtime;
        if (!pgood)
            fail("no pgood");
        else if (finished - released > MAX_CLOCKS * PERIOD)
            fail($sformatf("pgood %0.1f clocks after release", (finished - released) / PERIOD));

        #(5 * PERIOD);
        if (code !== expected)
            fail($sformatf("code %0d, %0d expected", code, expected));
        if (seg_dis !== ~expected)
            fail($sformatf("seg_dis %b with code %b", seg_dis, code));
        if (strobe !== 1'b0 || ladder_en !== 1'b0 || tap_sel !== 3'b000)
            fail("ladder or comparator still on after pgood");
        if (strobes != 2)
            fail($sformatf("%0d strobes", strobes));
        if (code_changes > (expected == 2'b11 ? 0 : 1))
            fail($sformatf("code changed %0d times", code_changes));
        if (gated_edges != 0)
            fail($sformatf("%0d gated clock edges after pgood", gated_edges));

        $display("vin %0.3f V, release %+0.1f ns: code %0d after %0.2f clocks",
                 volts, offset, code, (finished - released) / PERIOD);
    endtask

    // Reset asserted in the middle of the second comparison.
    task automatic reset_midway();
        calibrate(0.142, 0.0, 2'b10);
        rst_n = 1'b0;
        #(3 * PERIOD);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #5 expect_reset("reset asserted in calibration");
        #(2 * PERIOD) expect_reset("held in reset");
    endtask

    // SEQUENCE
    real volts[4] = '{0.105, 0.142, 0.185, 0.235};
    logic [1:0] codes[4] = '{2'd3, 2'd2, 2'd1, 2'd0};

    // rst_n leaves its unknown power-up level after 100 ps, so that the
    // flops see a reset edge as the async reset pins see the level in silicon.
    initial begin
        #0.1 rst_n = 1'b0;
        #5 expect_reset("at power-up");

        for (int index = 0; index < 4; index++)
            for (real offset = -2.0; offset <= 2.01; offset += 0.5)
                calibrate(volts[index], offset, codes[index]);

        reset_midway();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        if (failures == 0)
            $display("PASS lift_ctrl_tb");
        else
            $fatal(1, "FAIL lift_ctrl_tb");
        $finish;
    end

endmodule
