`timescale 1ns / 1ps
module tb_reset;
    // power-up orders: HOLD falls before RSTN rises, HOLD falls after it, no HOLD
    localparam int ORDERS = 3;

    logic clk = 1'b0, range_in = 1'b0;
    logic [ORDERS-1:0] rstn, hold;  // unknown until the bench drives them, as at power-up
    wire [131:0] outs[ORDERS];
    always #19.53125 clk = ~clk;

    for (genvar k = 0; k < ORDERS; k++) begin : order
        wire [31:0] rstb, sel, rng, comp;
        wire clamp, ehold, valid, frame;
        mx_seq dut (.CLK(clk), .RSTN(rstn[k]), .RANGE(range_in), .HOLD(hold[k]), .RSTB(rstb),
                    .SEL(sel), .RNG(rng), .COMP(comp), .CLAMP(clamp), .EHOLD(ehold), .VALID(valid),
                    .FRAME(frame));
        assign outs[k] = {rstb, sel, rng, comp, clamp, ehold, valid, frame};
    end

    integer unknown = 0, checked = 0;
    task automatic check;
        for (int k = 0; k < ORDERS; k++)
            for (int i = 0; i < $bits(outs[k]); i++)
                if (outs[k][i] !== 1'b0 && outs[k][i] !== 1'b1) unknown++;
        checked++;
    endtask

    initial begin
        // reset asserted, no clock edge yet
        #0.5;
        rstn = '0;
        hold = 3'b011;
        #0.5 check();

        repeat (4) @(negedge clk) check();
        hold[0] = 1'b0;
        repeat (2) @(negedge clk) check();
        rstn = '1;
        repeat (10) @(negedge clk) check();
        hold[1] = 1'b0;
        repeat (2 * 640 + 10) @(negedge clk) check();
        $display("checked_clocks = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
