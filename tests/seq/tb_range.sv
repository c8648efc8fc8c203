// Range change on every row (design review of the plan, second round, case 2): RANGE toggles at
// clocks that fall in different rows' integrations; every row's RNG and COMP may change only
// while that row's RSTB is low (its capacitors in reset), and every row must follow each change
// within two frames. Prints `range_violations = N` (changes outside reset, plus rows that never
// followed) and `range_changes_seen = N`.
`timescale 1ns / 1ps
module tb_range;
    logic clk = 1'b0, rstn, range_in = 1'b0, hold = 1'b0;
    wire [31:0] rstb, sel, rng, comp;
    wire clamp, ehold, valid, frame;
    mx_seq dut (.CLK(clk), .RSTN(rstn), .RANGE(range_in), .HOLD(hold), .RSTB(rstb), .SEL(sel),
                .RNG(rng), .COMP(comp), .CLAMP(clamp), .EHOLD(ehold), .VALID(valid), .FRAME(frame));
    always #19.53125 clk = ~clk;

    integer violations = 0, seen = 0;
    logic [31:0] rng_prev = 32'b0, comp_prev = 32'b0;
    always @(posedge clk) begin
        #1;
        for (int r = 0; r < 32; r++) begin
            if (rng[r] !== rng_prev[r]) begin
                seen++;
                if (rstb[r] !== 1'b0) begin
                    violations++;
                    $display("row %0d: RNG changed to %b at %0t ns outside its reset", r, rng[r], $time);
                end
            end
            if (comp[r] !== comp_prev[r] && rstb[r] !== 1'b0) begin
                violations++;
                $display("row %0d: COMP changed at %0t ns outside its reset", r, $time);
            end
        end
        rng_prev = rng;
        comp_prev = comp;
    end

    task automatic expect_all(input logic v);
        for (int r = 0; r < 32; r++)
            if (rng[r] !== v) begin
                violations++;
                $display("row %0d: RNG is %b, not %b, two frames after the change", r, rng[r], v);
            end
    endtask

    initial begin
        rstn = 1'b0;
        repeat (4) @(negedge clk);
        rng_prev = rng; comp_prev = comp;
        rstn = 1'b1;
        // changes land in row 0's reset, in row 16's integration and at a frame boundary
        repeat (650) @(negedge clk);  range_in = 1'b1;
        repeat (1290) @(negedge clk); expect_all(1'b1);
        repeat (207) @(negedge clk);  range_in = 1'b0;
        repeat (1290) @(negedge clk); expect_all(1'b0);
        repeat (633) @(negedge clk);  range_in = 1'b1;
        repeat (1290) @(negedge clk); expect_all(1'b1);
        $display("range_changes_seen = %0d", seen);
        $display("range_violations = %0d", violations);
        $finish;
    end
endmodule
