// Calibration controller that sets the pump width code and the driver strength at wake.
`timescale 1ns / 1ps

module lift_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    input  logic       on_pass,          // on replica charged above half the pin
    input  logic       off_pass,         // off replica charged above half the pin
    output logic       strobe,
    output logic       ladder_en,
    output logic [2:0] tap_sel,
    output logic       sense_en,
    output logic       sense_charge,
    output logic       sense_clear,
    output logic       sense_strobe,
    output logic [1:0] seg_en,
    output logic [1:0] code,
    output logic [1:0] strength,
    output logic       str_slow,
    output logic       str_slow_n,
    output logic       str_typ,
    output logic       str_typ_n,
    output logic       str_fast,
    output logic       str_fast_n,
    output logic       core_fast,        // pump wells at fast, from pgood on
    output logic       core_start,       // pump start switches, until pgood and at slow
    output logic       pgood
);

    // Steps in Gray order, so that every decoded line changes on one flop
    localparam logic [2:0] SETTLE = 3'b000;
    localparam logic [2:0] CHARGE = 3'b001;
    localparam logic [2:0] FIRST  = 3'b011;
    localparam logic [2:0] RETAP  = 3'b010;
    localparam logic [2:0] SECOND = 3'b110;

    logic       gclk;
    logic       sync_first, sync_second;
    logic       run;
    (* fsm_encoding = "none" *)
    logic [2:0] step;
    logic       below_mid;        // Vin < 160 mV
    logic       below_second;     // Vin < second tap
    logic [1:0] measured;         // strength from the replicas
    logic       done;
    logic       legal;
    logic       halted;           // clock stopped after the load

    // CLOCK GATE
    // The gate is an AND on a flop that changes just after the falling edge.
    // The latch in dlclkp keeps switching on clk after pgood and draws about
    // 14 nW from vdd at tt, which a closed AND does not.
    always_ff @(negedge gclk or negedge rst_n)
        if (!rst_n) halted <= 1'b0;
        else        halted <= done & (step == SETTLE);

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
    assign legal = run & ~(done & (step != SETTLE)) & ~(step[2] & ~step[1])
                 & ~(step == 3'b111) & ~(&measured);

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            step         <= SETTLE;
            below_mid    <= 1'b1;
            below_second <= 1'b1;
            measured     <= 2'd0;
            done         <= 1'b0;
        end else if (!legal) begin
            step         <= SETTLE;
            below_mid    <= 1'b1;
            below_second <= 1'b1;
            measured     <= 2'd0;
            done         <= 1'b0;
        end else if (!done) begin
            case (step)
                SETTLE: step <= CHARGE;
                CHARGE: step <= FIRST;
                FIRST: begin
                    step      <= RETAP;
                    below_mid <= cmp_out;
                    measured  <= !on_pass ? 2'd0 : off_pass ? 2'd2 : 2'd1;
                end
                RETAP:  step <= SECOND;
                default: begin
                    step         <= SETTLE;
                    below_second <= cmp_out;
                    done         <= 1'b1;
                end
            endcase
        end

    // LADDER AND COMPARATORS
    assign ladder_en    = run & ~done;
    assign strobe       = ladder_en & step[1] & (step[0] ^ step[2]);
    assign tap_sel[0]   = ladder_en & step[1] & ~step[0] & below_mid;
    assign tap_sel[1]   = ladder_en & (~step[1] | step[0]);
    assign tap_sel[2]   = ladder_en & step[1] & ~step[0] & ~below_mid;

    // STRENGTH SENSE
    // The divider follows rst_n itself, so that it has settled long before the strobe.
    assign sense_en     = rst_n & ~done;
    assign sense_charge = ladder_en & ~step[1] & step[0];
    assign sense_clear  = ~(ladder_en & ~step[2] & step[0]);
    assign sense_strobe = ladder_en & step[1] & step[0];

    // CODES
    assign code         = {below_mid, below_second} | {2{~done}};
    // Slow silicon takes every segment, since there the switches are weakest and leak least.
    assign seg_en       = code | {2{measured == 2'd0}};
    assign pgood        = done;

    // STRENGTH LINES
    // rst_n selects slow in reset and fast from its release without the
    // synchroniser, so the drivers go quiet before the first clock edge.
    assign strength[1]  = rst_n & (~done | measured[1]);
    assign strength[0]  = rst_n & done & measured[0];
    assign str_slow     = ~(strength[1] | strength[0]);
    assign str_slow_n   = ~str_slow;
    assign str_typ      = strength[0];
    assign str_typ_n    = ~strength[0];
    assign str_fast     = strength[1];
    assign str_fast_n   = ~strength[1];

    // CORE LINES
    // The pump's wells take the loaded strength, and its start switches open, only with pgood,
    // so that nothing in the core moves while the drivers sit in the quiet setting. On slow
    // silicon the start switches stay on, because there they leak little and the latch-gated
    // switches alone bring the output up too slowly.
    assign core_fast    = done & measured[1];
    assign core_start   = ~done | (measured == 2'd0);

endmodule
