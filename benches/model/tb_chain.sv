`timescale 1ns / 1ps
module tb_chain;
    parameter PARAMETER_FILE = "";
    parameter int RANGE = -1;

    localparam real TCLK = 39.0625;
    localparam real TREL = 500.0;
    localparam real TS = TREL + 504 * TCLK;
    localparam real TS2 = TS + 640 * TCLK;

    real full_scale, i_zero, i_full, out_zero, out_full;
    logic rstb = 1'b0, sel = 1'b0, clamp = 1'b1;
    wire rng = (RANGE == 1);

    mx_channel_model #(.PARAMS(PARAMETER_FILE)) zero (.IIN(i_zero), .RSTB(rstb), .RNG(rng), .SEL(sel),
                                              .CLAMP(clamp), .OUT(out_zero));
    mx_channel_model #(.PARAMS(PARAMETER_FILE)) full (.IIN(i_full), .RSTB(rstb), .RNG(rng), .SEL(sel),
                                              .CLAMP(clamp), .OUT(out_full));

    // the edges of benches/model/chain.sp: row 0 read in its slots at TS and TS2
    initial begin
        if (RANGE != 0 && RANGE != 1) $fatal(1, "tb_chain: RANGE must be 0 or 1");
        full_scale = RANGE ? 33e-9 : 3e-9;
        i_zero = 0.0;
        i_full = full_scale;
        #(TREL)           rstb = 1'b1;
        #(TS - TREL)      sel = 1'b1;
        #(8 * TCLK)       clamp = 1'b0;
        #(TCLK)           rstb = 1'b0;
        #(10 * TCLK)      sel = 1'b0;
        #(TCLK)           clamp = 1'b1;
        #(116 * TCLK)     rstb = 1'b1;
        #(TS2 - TS - 136 * TCLK) sel = 1'b1;
        #(8 * TCLK)       clamp = 1'b0;
        #(TCLK)           rstb = 1'b0;
        #(8 * TCLK);
        $display("model_out_zero = %.7f", out_zero);
        $display("model_out_full = %.7f", out_full);
        $finish;
    end
endmodule
