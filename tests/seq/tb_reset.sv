// Reset test of mx_seq in Icarus: after RSTN has been low for a few clocks, and at every clock
// of the two frames that follow its release, no output may be X or Z. Prints the figure
// `unknown_outputs = N` (output bits seen unknown, summed over the checked clocks) and exits
// non-zero when the bench itself cannot finish.
`timescale 1ns / 1ps
module tb_reset;
    logic rstn;                      // unknown until the bench drives it, as at power-up
    logic clk = 1'b0, range_in = 1'b0, hold = 1'b0;
    wire [31:0] rstb, sel, rng, comp;
    wire clamp, ehold, valid, frame;
    mx_seq dut (.CLK(clk), .RSTN(rstn), .RANGE(range_in), .HOLD(hold), .RSTB(rstb), .SEL(sel),
                .RNG(rng), .COMP(comp), .CLAMP(clamp), .EHOLD(ehold), .VALID(valid), .FRAME(frame));
    always #19.53125 clk = ~clk;

    wire [131:0] outs = {rstb, sel, rng, comp, clamp, ehold, valid, frame};
    integer unknown = 0, checked = 0;
    task automatic check;
        for (int i = 0; i < $bits(outs); i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown++;
        checked++;
    endtask

    initial begin
        #0.5 rstn = 1'b0;                  // reset asserted, no clock edge yet
        #0.5 check();                    // asynchronous reset alone
        repeat (4) @(negedge clk) check();
        rstn = 1'b1;
        repeat (2 * 640 + 10) @(negedge clk) check();
        $display("checked_clocks = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
