`timescale 1ns / 1ps
module tb_step;
    parameter string PARAMETER_FILE = "";
    parameter int RANGE = -1;
    parameter int FRAMES = 10;

    localparam real TCLK = 39.0625;
    localparam int FRAME_CLOCKS = 640;

    logic rstb = 1'b0, sel = 1'b0, clamp = 1'b1;
    wire rng = (RANGE == 1);
    real current[4], out[4], full_scale;

    for (genvar k = 0; k < 4; k++) begin : channel
        mx_channel_model #(.PARAMS(PARAMETER_FILE)) model (.IIN(current[k]), .RSTB(rstb), .RNG(rng),
                                                           .SEL(sel), .CLAMP(clamp), .OUT(out[k]));
    end

    // row 0's slot every frame, channels 0 and 1 stepped at frame 1's reset release
    initial begin
        if (RANGE != 0 && RANGE != 1) $fatal(1, "tb_step: RANGE must be 0 or 1");
        full_scale = RANGE ? 33e-9 : 3e-9;
        current = '{0.0, 0.25 * full_scale, 0.25 * full_scale, 0.5 * full_scale};
        for (int n = 0; n <= FRAMES; n++)
            for (int c = 0; c < FRAME_CLOCKS; c++) begin
                sel = (c <= 18);
                clamp = (c % 20 < 8);
                rstb = !(c >= 9 && c < 136);
                if (n == 1 && c == 136) current = '{0.25 * full_scale, 0.5 * full_scale, 0.25 * full_scale, 0.5 * full_scale};
                if (n >= 1 && c == 17)
                    for (int k = 0; k < 4; k++) $display("out%0d_f%0d = %.6f", k, n, out[k]);
                #(TCLK);
            end
        $finish;
    end
endmodule
