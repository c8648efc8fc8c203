`timescale 1ns / 1ps
module tb_frames;
    parameter string PARAMETER_FILE = "";
    parameter int RANGE = -1;
    parameter int FRAMES = 50;
    parameter int STEP_FRAMES = 10;

    localparam int ROWS = 32;
    localparam int SLOT = 20;
    localparam real TCLK = 39.0625;

    logic clk = 1'b0, rstn = 1'b0, hold = 1'b0;
    wire [31:0] rstb, sel, rng, comp;
    wire clamp, ehold, valid, frame;
    real current[ROWS * 4], out[ROWS * 4];
    real full_scale;
    int frame_count = -1;

    mx_seq sequencer (.CLK(clk), .RSTN(rstn), .RANGE(RANGE == 1), .HOLD(hold), .RSTB(rstb), .SEL(sel),
                      .RNG(rng), .COMP(comp), .CLAMP(clamp), .EHOLD(ehold), .VALID(valid), .FRAME(frame));
    always #(TCLK / 2) clk = ~clk;

    for (genvar r = 0; r < ROWS; r++) begin : row
        for (genvar k = 0; k < 4; k++) begin : channel
            mx_channel_model #(.PARAMS(PARAMETER_FILE)) model (.IIN(current[4 * r + k]), .RSTB(rstb[r]), .RNG(rng[r]),
                                                               .SEL(sel[r]), .CLAMP(clamp), .OUT(out[4 * r + k]));
        end
    end

    // channel 0 in quarter steps, channel 1 from 1% to full scale and back, 2 and 3 steady
    function automatic real level(input int k, input int f);
        int stage;
        stage = f / STEP_FRAMES;
        case (k)
            0: return full_scale * ((stage > 4 ? 4 : stage) / 4.0);
            1: return full_scale * ((stage == 1 || stage == 2) ? 1.0 : 0.01);
            2: return full_scale * 0.5;
            default: return full_scale * 0.01;
        endcase
    endfunction

    task automatic apply(input int f);
        for (int r = 0; r < ROWS; r++)
            for (int k = 0; k < 4; k++) current[4 * r + k] = level(k, f);
    endtask

    // read half a clock into slot clock 17, whether VALID is up or not
    int slot_clock[ROWS];
    always @(negedge clk) begin
        for (int r = 0; r < ROWS; r++) begin
            slot_clock[r] = sel[r] ? slot_clock[r] + 1 : 0;
            if (slot_clock[r] == 18 && frame_count >= 0)
                $display("%0d %0d %b %.7f %.7f %.7f %.7f", frame_count, r, valid,
                         out[4 * r], out[4 * r + 1], out[4 * r + 2], out[4 * r + 3]);
        end
    end

    // inputs step at row 0's frame boundary
    always @(posedge frame) begin
        frame_count++;
        apply(frame_count);
        if (frame_count == FRAMES) $finish;
    end

    initial begin
        if (RANGE != 0 && RANGE != 1) $fatal(1, "tb_frames: RANGE must be 0 or 1");
        full_scale = RANGE ? 33e-9 : 3e-9;
        apply(0);
        repeat (4) @(negedge clk);
        rstn = 1'b1;
    end
endmodule
