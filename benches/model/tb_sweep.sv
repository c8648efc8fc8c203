`timescale 1ns / 1ps
module tb_sweep;
    parameter string PARAMETER_FILE = "";
    parameter int RANGE = -1;
    parameter int POINTS = 101;
    parameter int READ_FRAME = 0;

    localparam real TCLK = 39.0625;
    localparam real TREL = 500.0;
    localparam real TS = TREL + 504 * TCLK;
    localparam real TS2 = TS + 640 * TCLK;

    logic rstb = 1'b0, sel = 1'b0, clamp = 1'b1;
    wire rng = (RANGE == 1);
    real current[POINTS], out[POINTS];

    // one channel a point, each from its own operating point, read in its first frame (the
    // model bench) or its second (the sweep, as the inl bench reads its points)
    for (genvar p = 0; p < POINTS; p++) begin : point
        mx_channel_model #(.PARAMS(PARAMETER_FILE)) channel (.IIN(current[p]), .RSTB(rstb), .RNG(rng),
                                                             .SEL(sel), .CLAMP(clamp), .OUT(out[p]));
    end

    initial begin
        if (RANGE != 0 && RANGE != 1) $fatal(1, "tb_sweep: RANGE must be 0 or 1");
        if (POINTS < 2) $fatal(1, "tb_sweep: POINTS must be 2 or more");
        if (READ_FRAME != 1 && READ_FRAME != 2) $fatal(1, "tb_sweep: READ_FRAME must be 1 or 2");
        foreach (current[p]) current[p] = (RANGE ? 33e-9 : 3e-9) * p / (POINTS - 1);
        #(TREL)           rstb = 1'b1;
        #(TS - TREL)      sel = 1'b1;
        #(8 * TCLK)       clamp = 1'b0;
        #(TCLK)           rstb = 1'b0;
        if (READ_FRAME == 1) begin
            #(8 * TCLK);
            foreach (out[p]) $display("%.6e %.7f", current[p], out[p]);
            $finish;
        end
        #(10 * TCLK)      sel = 1'b0;
        #(TCLK)           clamp = 1'b1;
        #(116 * TCLK)     rstb = 1'b1;
        #(TS2 - TS - 136 * TCLK) sel = 1'b1;
        #(8 * TCLK)       clamp = 1'b0;
        #(TCLK)           rstb = 1'b0;
        #(8 * TCLK);
        foreach (out[p]) $display("%.6e %.7f", current[p], out[p]);
        $finish;
    end
endmodule
