`timescale 1ns / 1ps

module lift_ctrl_tb;

    localparam real PERIOD     = 1000.0;   // clk18, 1 MHz
    localparam real TAU        = 150.0;    // tap node, a few hundred kOhm on a small capacitor
    localparam real DECIDE     = 20.0;     // comparator regeneration
    localparam real SETTLED    = 1.0e-3;   // tap error allowed at a strobe
    localparam real RECOVERY   = 2500.0;   // pin recovery from driver leakage before the first strobe
    localparam real QUIET      = 5.0;      // strength lines after the release of rst_n
    localparam real DIVIDER    = 2000.0;   // divider on ahead of the strength strobe
    localparam int  MAX_CLOCKS = 8;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp_out = 1'bx;          // SR latch states are unknown at power-up
    logic       on_pass = 1'bx;
    logic       off_pass = 1'bx;
    logic       strobe, ladder_en, pgood;
    logic       sense_en, sense_charge, sense_clear, sense_strobe;
    logic [2:0] tap_sel;
    logic [1:0] seg_en, code, strength;
    logic       str_slow, str_slow_n, str_typ, str_typ_n, str_fast, str_fast_n, core_fast, core_start;

    real vin = 0.0;
    real tap = 0.0;
    real target;
    logic on_strong = 1'b0;              // replica answers of the silicon under test
    logic off_strong = 1'b0;

    int failures = 0;
    int unknowns = 0;
    int strobes = 0;
    int sense_strobes = 0;
    int code_changes = 0;
    int strength_changes = 0;
    int gated_edges = 0;
    real released = 0.0;
    real first_strobe = 0.0;
    real charge_start = 0.0;
    real sense_on_since = 0.0;

    lift_ctrl dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .cmp_out      (cmp_out),
        .on_pass      (on_pass),
        .off_pass     (off_pass),
        .strobe       (strobe),
        .ladder_en    (ladder_en),
        .tap_sel      (tap_sel),
        .sense_en     (sense_en),
        .sense_charge (sense_charge),
        .sense_clear  (sense_clear),
        .sense_strobe (sense_strobe),
        .seg_en       (seg_en),
        .code         (code),
        .strength     (strength),
        .str_slow     (str_slow),
        .str_slow_n   (str_slow_n),
        .str_typ      (str_typ),
        .str_typ_n    (str_typ_n),
        .str_fast     (str_fast),
        .str_fast_n   (str_fast_n),
        .core_fast    (core_fast),
        .core_start   (core_start),
        .pgood        (pgood)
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
        if (strobes == 0) begin
            first_strobe = $realtime;
            if (first_strobe - released < RECOVERY)
                fail($sformatf("first strobe %0.0f ns after release", first_strobe - released));
        end
        strobes++;
        #(DECIDE) cmp_out = vin < tap;
    end

    // REPLICA SENSE
    always @(posedge sense_charge) begin
        charge_start = $realtime;
        if (sense_clear)
            #2 if (sense_clear)
                fail("replicas charged with the clear switch on");
    end

    always @(posedge sense_en)
        sense_on_since = $realtime;

    always @(posedge sense_strobe) begin
        if ($realtime - charge_start < PERIOD - 2.0 || $realtime - charge_start > PERIOD + 2.0)
            fail($sformatf("replicas charged for %0.1f ns", $realtime - charge_start));
        if (sense_charge || sense_clear)
            #2 if (sense_charge || sense_clear)
                fail("replica capacitors not held at the strength strobe");
        if (!sense_en || $realtime - sense_on_since < DIVIDER)
            fail("strength strobe before the divider settled");
        sense_strobes++;
        #(DECIDE) begin
            on_pass = on_strong;
            off_pass = off_strong;
        end
    end

    // MONITORS
    wire [17:0] outputs = {strobe, ladder_en, tap_sel, sense_en, sense_charge, sense_clear,
                           sense_strobe, seg_en, code, strength, pgood};
    wire [7:0]  lines = {str_slow, str_slow_n, str_typ, str_typ_n, str_fast, str_fast_n, core_fast, core_start};

    always @(negedge clk or posedge clk)
        if (^{outputs, lines} === 1'bx) begin
            unknowns++;
            fail($sformatf("unknown output %b %b", outputs, lines));
        end

    always @(code)
        code_changes++;

    always @(strength)
        strength_changes++;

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

    function automatic logic [5:0] table_lines(input logic [1:0] level);
        case (level)
            2'd0:    return 6'b10_01_01;
            2'd1:    return 6'b01_10_01;
            default: return 6'b01_01_10;
        endcase
    endfunction

    task automatic expect_strength(input string when, input logic [1:0] level);
        // the core's line follows the strength only once pgood is up
        if (strength !== level || lines !== {table_lines(level), pgood & (level == 2'd2), ~pgood | (level == 2'd0)})
            fail($sformatf("%s: strength %b lines %b, %0d expected", when, strength, lines, level));
    endtask

    task automatic expect_reset(input string when);
        if (outputs !== {1'b0, 1'b0, 3'b000, 1'b0, 1'b0, 1'b1, 1'b0, 2'b11, 2'b11, 2'b00, 1'b0})
            fail($sformatf("%s: outputs %b, reset values expected", when, outputs));
        expect_strength(when, 2'd0);
    endtask

    // One calibration, with the release placed offset ns from a rising clk edge.
    task automatic calibrate(input real volts, input real offset, input logic [1:0] expected,
                             input logic on_answer, input logic off_answer);
        real finished;
        int  clocks;
        logic [1:0] level;

        level = !on_answer ? 2'd0 : off_answer ? 2'd2 : 2'd1;
        rst_n = 1'b0;
        vin = volts;
        on_strong = on_answer;
        off_strong = off_answer;
        #(3 * PERIOD);
        expect_reset("in reset");

        @(posedge clk);
        #(PERIOD + offset) rst_n = 1'b1;
        released = $realtime;
        strobes = 0;
        sense_strobes = 0;
        code_changes = 0;
        gated_edges = 0;

        #(QUIET) expect_strength("after release", 2'd2);
        if (code !== 2'b11 || pgood !== 1'b0)
            fail("code or pgood moved at release");

        clocks = 0;
        while (!pgood && clocks < MAX_CLOCKS + 4) begin
            @(posedge clk or posedge pgood);
            if (!pgood) begin
                clocks++;
                #(QUIET) if (!pgood)
                    expect_strength("in calibration", 2'd2);
            end
        end
        finished = $realtime;
        strength_changes = 0;
        if (!pgood)
            fail("no pgood");
        else if (finished - released > MAX_CLOCKS * PERIOD)
            fail($sformatf("pgood %0.1f clocks after release", (finished - released) / PERIOD));

        #(5 * PERIOD);
        if (code !== expected)
            fail($sformatf("code %0d, %0d expected", code, expected));
        if (seg_en !== (level == 2'd0 ? 2'b11 : expected))
            fail($sformatf("seg_en %b with code %b", seg_en, code));
        expect_strength("after pgood", level);
        if (strobe !== 1'b0 || ladder_en !== 1'b0 || tap_sel !== 3'b000)
            fail("ladder or comparator still on after pgood");
        if (sense_en !== 1'b0 || sense_charge !== 1'b0 || sense_clear !== 1'b1 || sense_strobe !== 1'b0)
            fail("strength sense still on after pgood");
        if (strobes != 2 || sense_strobes != 1)
            fail($sformatf("%0d strobes and %0d strength strobes", strobes, sense_strobes));
        if (code_changes > (expected == 2'b11 ? 0 : 1))
            fail($sformatf("code changed %0d times", code_changes));
        if (strength_changes > 1)
            fail($sformatf("strength changed %0d times after pgood", strength_changes));
        if (gated_edges != 0)
            fail($sformatf("%0d gated clock edges after pgood", gated_edges));

        $display("vin %0.3f V, replicas %b%b, release %+0.1f ns: code %0d strength %0d after %0.2f clocks",
                 volts, on_answer, off_answer, offset, code, strength, (finished - released) / PERIOD);
    endtask

    // Reset asserted in the middle of the second comparison.
    task automatic reset_midway();
        calibrate(0.142, 0.0, 2'b10, 1'b1, 1'b0);
        rst_n = 1'b0;
        #(3 * PERIOD);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (6) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #5 expect_reset("reset asserted in calibration");
        #(2 * PERIOD) expect_reset("held in reset");
    endtask

    // SEQUENCE
    real volts[4] = '{0.105, 0.142, 0.185, 0.235};
    logic [1:0] codes[4] = '{2'd3, 2'd2, 2'd1, 2'd0};

    // rst_n leaves its unknown power-up level after 100 ps, so that the
    // flops see a reset edge as the async reset pins see the level in silicon.
    // The fourth replica answer (off passing, on failing) comes only from
    // mismatch, and it must read slow.
    initial begin
        #0.1 rst_n = 1'b0;
        #5 expect_reset("at power-up");

        for (int index = 0; index < 4; index++)
            for (int answer = 0; answer < 4; answer++)
                for (real offset = -2.0; offset <= 2.01; offset += 0.5)
                    calibrate(volts[index], offset, codes[index], answer[1], answer[0]);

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
