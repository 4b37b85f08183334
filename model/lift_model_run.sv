// Runs the pump model from a cold start and prints its settled figures.
`timescale 1ns / 1ps

module lift_model_run #(
    parameter int  N               = 3,
    parameter real F_CLK           = 1.0e6,
    parameter real C_FLY           = 10.0e-12,
    parameter real C_TOP           = 0.45e-12,
    parameter real ALPHA           = 0.0085,
    parameter real R_SWITCH        = 0.0,
    parameter int  LOADED_CODE     = 1,
    parameter int  LOADED_STRENGTH = 1,
    parameter real V_CHAR          = 0.2,
    parameter real E_DRIVER        = 0.0,
    parameter real E_GATE          = 0.0,
    parameter real P_LEAK          = 0.0,
    parameter real R_SOURCE        = 5.0e3,
    parameter real C_LOAD          = 20.0e-12
);

    localparam real K       = C_FLY / (C_FLY + C_TOP);
    localparam real PERIOD  = 1.0e9 / F_CLK;   // ns
    localparam int  MAXIMUM = 100000;          // cycles kept for the settling time

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] code;
    logic [1:0] strength;
    real        voc, iload;
    real        vout, vpin, p_in, p_out;
    logic       characterised;
    real        trace [MAXIMUM];

    lift_model #(
        .N(N), .F_CLK(F_CLK), .C_FLY(C_FLY), .C_TOP(C_TOP), .ALPHA(ALPHA), .R_SWITCH(R_SWITCH),
        .LOADED_CODE(LOADED_CODE), .LOADED_STRENGTH(LOADED_STRENGTH), .V_CHAR(V_CHAR),
        .E_DRIVER(E_DRIVER), .E_GATE(E_GATE), .P_LEAK(P_LEAK), .R_SOURCE(R_SOURCE), .C_LOAD(C_LOAD)
    ) model (
        .clk(clk), .rst_n(rst_n), .code(code), .strength(strength), .voc(voc), .iload(iload),
        .vout(vout), .vpin(vpin), .p_in(p_in), .p_out(p_out), .characterised(characterised)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    int  cycles, code_in, strength_in, settled_at;
    real final_vout, r_out, vout_one_plus_nk;

    initial begin
        if (!$value$plusargs("voc=%g", voc)) $fatal(1, "no +voc");
        if (!$value$plusargs("iload=%g", iload)) $fatal(1, "no +iload");
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 5000;
        if (!$value$plusargs("code=%d", code_in)) code_in = LOADED_CODE;
        if (!$value$plusargs("strength=%d", strength_in)) strength_in = LOADED_STRENGTH;
        if (cycles < 10 || cycles > MAXIMUM) $fatal(1, "+cycles=%0d outside 10 to %0d", cycles, MAXIMUM);
        if (R_SWITCH < 0.0 || C_FLY <= 0.0 || C_TOP < 0.0 || ALPHA < 0.0) $fatal(1, "a characterised value is out of range");
        code = code_in[1:0];
        strength = strength_in[1:0];
        if (!characterised) $fatal(1, "strength %0d was not characterised (loaded %0d)", strength_in, LOADED_STRENGTH);

        // COLD START
        #(PERIOD / 4.0) rst_n = 1'b1;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk);
            #1 trace[cycle] = vout;
        end

        // SETTLING
        final_vout = trace[cycles - 1];
        settled_at = cycles;
        for (int cycle = cycles - 1; cycle >= 0; cycle--)
            if (trace[cycle] >= 0.9 * final_vout) settled_at = cycle + 1;

        // F12
        // The first stage is fed from vin itself, so the ideal output is (1 + N k) Vin, above the
        // model's (N + 1) k Vin by (1 - k) Vin.
        r_out = model.r_out;
        vout_one_plus_nk = (1.0 + N * K) * vpin - iload * r_out;
        if (vout_one_plus_nk < 0.0) vout_one_plus_nk = 0.0;

        $display("model_vout_mv = %.6g", 1e3 * vout);
        $display("model_vpin_mv = %.6g", 1e3 * vpin);
        $display("model_vce_pct = %.6g", 100.0 * vout / ((N + 1) * vpin));
        $display("model_pce_pct = %.6g", 100.0 * p_out / p_in);
        $display("model_p_in_nw = %.6g", 1e9 * p_in);
        $display("model_p_out_nw = %.6g", 1e9 * p_out);
        $display("model_t90_us = %.6g", settled_at * PERIOD / 1e3);
        $display("model_r_out_mohm = %.6g", r_out / 1e6);
        $display("model_vout_1nk_mv = %.6g", 1e3 * vout_one_plus_nk);
        $display("k = %.6g", K);
        $finish;
    end

endmodule
