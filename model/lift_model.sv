// Real-number model of the three-stage charge pump, updated once a pump cycle.
`timescale 1ns / 1ps

module lift_model #(
    parameter int  N               = 3,
    parameter real F_CLK           = 1.0e6,      // Hz
    parameter real C_FLY           = 10.0e-12,   // F, one flying capacitor
    parameter real C_TOP           = 0.45e-12,   // F, top-plate parasitic of one flying node
    parameter real ALPHA           = 0.0085,     // bottom-plate parasitic as a share of C_FLY
    parameter real R_SWITCH        = 0.0,        // Ohm a stage, at LOADED_CODE and LOADED_STRENGTH
    parameter int  LOADED_CODE     = 1,
    parameter int  LOADED_STRENGTH = 1,
    parameter real V_CHAR          = 0.2,        // V, pin level at which the energies were taken
    parameter real E_DRIVER        = 0.0,        // J a cycle, both drivers, beyond the plates
    parameter real E_GATE          = 0.0,        // J a cycle, both clock sources
    parameter real P_LEAK          = 0.0,        // W, rail
    parameter real R_SOURCE        = 5.0e3,      // Ohm, harvester
    parameter real C_LOAD          = 20.0e-12    // F on vout
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] code,
    input  logic [1:0] strength,
    input  real        voc,
    input  real        iload,
    output real        vout,
    output real        vpin,
    output real        p_in,
    output real        p_out,
    output logic       characterised
);

    // PLATE FACTOR
    // k = C/(C + Ct), with Ct the mean of the six flying nodes. The output takes the
    // specification's (N + 1) k Vin, which lies (1 - k) Vin below the (1 + N k) Vin of a first
    // stage fed from vin itself.
    localparam real K     = C_FLY / (C_FLY + C_TOP);
    localparam real R_SSL = 1.0 / (2.0 * F_CLK * C_FLY);

    // The segments add switch units in parallel, one for code 0 up to four for code 3.
    function automatic real units(input logic [1:0] width_code);
        return 1.0 + width_code;
    endfunction

    // OUTPUT RESISTANCE
    real r_stage, r_out;
    always @* begin
        r_stage = R_SSL + R_SWITCH * units(LOADED_CODE) / units(code);
        r_out   = N * r_stage;
    end

    assign characterised = (strength == LOADED_STRENGTH);

    // PIN CURRENT
    // Pumped charge, bottom and top plates, and the drivers' own draw, whose energy goes with v squared.
    function automatic real pin_current(input real v, input real i_pump);
        real i_bottom, i_top, i_driver;
        i_bottom = 2.0 * N * ALPHA * C_FLY * v * F_CLK;
        i_top    = 2.0 * N * K * C_TOP * v * F_CLK;
        i_driver = E_DRIVER * F_CLK * v / (V_CHAR * V_CHAR);
        return (N + 1) * i_pump + i_bottom + i_top + i_driver;
    endfunction

    function automatic real pump_current(input real v, input real v_out, input real r);
        return ((N + 1) * K * v - v_out) / r;
    endfunction

    // CYCLE UPDATE
    // The pin is solved by fixed-point steps each cycle. Behind 5 kOhm each step cuts the pin's
    // error about tenfold, so eight steps settle it.
    real v_next, i_next, vout_next;
    always @* begin
        v_next = vpin;
        for (int step = 0; step < 8; step++) begin
            i_next = pump_current(v_next, vout, r_out);
            v_next = voc - R_SOURCE * pin_current(v_next, i_next);
        end
        vout_next = vout + (i_next - iload) / (F_CLK * C_LOAD);
        if (vout_next < 0.0) vout_next = 0.0;  // the load stops at ground
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vout <= 0.0;
            vpin <= voc;
        end else begin
            vout <= vout_next;
            vpin <= v_next;
        end
    end

    // POWER
    always @* begin
        p_in  = vpin * pin_current(vpin, pump_current(vpin, vout, r_out))
              + E_GATE * F_CLK * (voc / V_CHAR) * (voc / V_CHAR)
              + P_LEAK;
        p_out = vout * iload;
    end

endmodule
