`timescale 1ns / 1ps

module seq_check #(
    parameter NAME = "",
    parameter int BLANK_FRAMES = 320
) (
    input logic        CLK,
    input logic        RSTN,
    input logic        RANGE,
    input logic        HOLD,
    input logic [31:0] RSTB,
    input logic [31:0] SEL,
    input logic [31:0] RNG,
    input logic [31:0] COMP,
    input logic        CLAMP,
    input logic        EHOLD,
    input logic        VALID,
    input logic        FRAME
);
    localparam int FRAME_CLOCKS = 640;
    localparam int BLANK_LOAD = BLANK_FRAMES + 1;
    localparam int FOLLOW_CLOCKS = 2 * FRAME_CLOCKS;

    // checks
    localparam int STOPPED = 0, SEL_TIMING = 1, CLAMP_TIMING = 2, RSTB_TIMING = 3,
                   FRAME_TIMING = 4, VALID_TIMING = 5, BREAK_BEFORE_MAKE = 6, FIRST_VALID = 7,
                   EHOLD_TIMING = 8, RANGE_IN_RESET = 9, RANGE_CLOCK = 10, COMP_EQUAL = 11,
                   RANGE_FOLLOW = 12, BLANK_LENGTH = 13, CHECKS = 14;
    int made[CHECKS];
    int failed[CHECKS];

    function automatic string label(input int check);
        case (check)
            STOPPED:           return "stopped_outputs";
            SEL_TIMING:        return "sel_edges";
            CLAMP_TIMING:      return "clamp_edges";
            RSTB_TIMING:       return "rstb_edges";
            FRAME_TIMING:      return "frame_edges";
            VALID_TIMING:      return "valid_edges";
            BREAK_BEFORE_MAKE: return "sel_break_before_make";
            FIRST_VALID:       return "first_valid_row0";
            EHOLD_TIMING:      return "ehold_edges";
            RANGE_IN_RESET:    return "rng_comp_in_reset";
            RANGE_CLOCK:       return "rng_at_clock_10";
            COMP_EQUAL:        return "comp_equals_rng";
            RANGE_FOLLOW:      return "rng_follows_range";
            BLANK_LENGTH:      return "blanking_length";
            default:           return "";
        endcase
    endfunction

    // timing reference
    int     edges = 0;          // rising edges since RSTN rose
    longint all_edges = 0;
    longint t = -1;             // output clock since the sequencer started, -1 while stopped
    int     c = -1;             // clock in the frame
    int     slot = 0, clock = 0;
    longint frames_run = 0;     // frames completed, over resets
    bit     running = 1'b0, ran = 1'b0;
    int     running_clocks = 0, stopped_clocks = 0;

    // blanking: frames still without VALID, counting the current one
    int     blank = 0;
    longint blank_from = -1;
    string  blank_cause = "";

    logic [31:0] rstb_model = '0, sel_model, changed, allowed;
    logic [1:0]  hold_seen = '0;
    logic        ehold_model = 1'b0, valid_model;
    bit          awaiting_first = 1'b0;
    longint      follow_due = -1;
    logic [31:0] rng_last = '0, comp_last = '0, rstb_last = '0, sel_last = '0;
    logic        valid_last = 1'b0, range_last = 1'b0;

    function automatic void miss(input int check, input string what);
        failed[check]++;
        if (failed[check] <= 3)
            $display("fail: %0s, %s: %s at %0.1f ns (frame %0d, clock %0d)", NAME, label(check),
                     what, $realtime, (t < 0) ? -1 : t / FRAME_CLOCKS, c);
    endfunction

    function automatic void no_valid(input int frames_waited);
        made[VALID_TIMING]++;
        miss(VALID_TIMING, $sformatf("no VALID within %0d frames", frames_waited));
    endfunction

    function automatic void start_blank(input string cause);
        blank = BLANK_LOAD;
        blank_from = frames_run;
        blank_cause = cause;
    endfunction

    // counts of the checks made at every clock
    function automatic void tally();
        made[STOPPED] += stopped_clocks;
        foreach (made[check])
            if (check >= SEL_TIMING && check <= VALID_TIMING || check == RANGE_CLOCK)
                made[check] += running_clocks;
            else if (check == EHOLD_TIMING || check == BREAK_BEFORE_MAKE || check == COMP_EQUAL
                     || check == RANGE_IN_RESET)
                made[check] += int'(all_edges);
    endfunction

    always @(negedge RSTN) begin
        edges = 0;
        t = -1;
        c = -1;
        hold_seen = '0;
        ehold_model = 1'b0;
        rstb_model = '0;
        awaiting_first = 1'b0;
    end

    always @(posedge CLK) begin
        #0.001;
        all_edges++;

        // where the sequencer is
        if (RSTN === 1'b1) begin
            edges++;
            if (edges == 1) awaiting_first = 1'b1;
        end
        running = (RSTN === 1'b1) && (edges >= 4);
        if (!running) begin
            t = -1;
            c = -1;
        end else if (edges == 4) begin
            t = 0;
            c = 0;
            slot = 0;
            clock = 0;
        end else begin
            t++;
            c++;
            clock++;
            if (clock == 20) begin
                clock = 0;
                slot++;
            end
            if (c == FRAME_CLOCKS) begin
                c = 0;
                slot = 0;
            end
        end

        // EHOLD: HOLD two edges back sets it, clock 128 of a running frame opens it
        if (RSTN === 1'b1) begin
            if (hold_seen[1]) ehold_model = 1'b1;
            else if (!running || c == 128) ehold_model = 1'b0;
            hold_seen = {hold_seen[0], HOLD === 1'b1};
        end

        // events that start a blanking
        changed = RNG ^ rng_last;
        if (HOLD === 1'b1 || ehold_model) start_blank("hold");
        if (changed != 0 && (running || ran))
            start_blank(running ? "range change" : "range change in a reset");

        if (!running) begin
            // stopped: every row in reset, no select, clamp on, the rows in the pin's range
            stopped_clocks++;
            if (SEL !== '0 || RSTB !== '0 || CLAMP !== 1'b1 || VALID !== 1'b0 || FRAME !== 1'b0
                || (RNG !== {32{RANGE}} && (RSTN !== 1'b1 || edges <= 2)))
                miss(STOPPED, $sformatf("SEL %h RSTB %h CLAMP %b VALID %b FRAME %b RNG %h RANGE %b",
                                        SEL, RSTB, CLAMP, VALID, FRAME, RNG, RANGE));
        end else begin
            // slot timing
            running_clocks++;
            if (clock == 9) rstb_model[slot] = 1'b0;
            if (clock == 16) rstb_model[(slot + 26) % 32] = 1'b1;
            sel_model = (clock <= 18) ? (32'b1 << slot) : '0;
            valid_model = (clock == 17 || clock == 18) && (t >= FRAME_CLOCKS) && (blank == 0);
            allowed = (clock == 10) ? (32'b1 << slot) : '0;
            if ({SEL, RSTB, CLAMP, FRAME, VALID} !== {sel_model, rstb_model, clock <= 7,
                                                      slot == 0 && clock <= 18, valid_model}
                || (changed & ~allowed) !== '0) begin
                if (SEL !== sel_model)
                    miss(SEL_TIMING, $sformatf("SEL %h, expected %h", SEL, sel_model));
                if (CLAMP !== (clock <= 7)) miss(CLAMP_TIMING, $sformatf("CLAMP %b", CLAMP));
                if (RSTB !== rstb_model)
                    miss(RSTB_TIMING, $sformatf("RSTB %h, expected %h", RSTB, rstb_model));
                if (FRAME !== (slot == 0 && clock <= 18))
                    miss(FRAME_TIMING, $sformatf("FRAME %b", FRAME));
                if (VALID !== valid_model)
                    miss(VALID_TIMING, $sformatf("VALID %b, expected %b with %0d frames to blank",
                                                 VALID, valid_model, blank));
                if ((changed & ~allowed) !== '0)
                    miss(RANGE_CLOCK, $sformatf("RNG %h changed from %h", RNG, rng_last));
            end
        end

        if (EHOLD !== (HOLD === 1'b1 || ehold_model))
            miss(EHOLD_TIMING, $sformatf("EHOLD %b with HOLD %b", EHOLD, HOLD));

        // select: one row at a time, with a clock between rows
        if (SEL != sel_last && SEL != 0 && (sel_last != 0 || $countones(SEL) != 1))
            miss(BREAK_BEFORE_MAKE, $sformatf("SEL %h after %h", SEL, sel_last));

        // range controls move only inside each row's own reset
        if (COMP !== RNG) miss(COMP_EQUAL, $sformatf("COMP %h, RNG %h", COMP, RNG));
        if (((changed | (COMP ^ comp_last)) & (RSTB | rstb_last)) !== '0)
            miss(RANGE_IN_RESET, $sformatf("RNG %h COMP %h changed with RSTB %h", RNG, COMP, RSTB));

        // every row in the new range within two frames
        if (RANGE !== range_last) follow_due = all_edges + FOLLOW_CLOCKS;
        if (all_edges == follow_due) begin
            made[RANGE_FOLLOW]++;
            if (RNG !== {32{RANGE}})
                miss(RANGE_FOLLOW, $sformatf("RNG %h two frames after RANGE went %b", RNG, RANGE));
        end

        // the first VALID after a reset, and where each blanking ends
        if (VALID === 1'b1 && valid_last !== 1'b1) begin
            if (awaiting_first) begin
                made[FIRST_VALID]++;
                if (SEL !== 32'b1 || FRAME !== 1'b1)
                    miss(FIRST_VALID, $sformatf("first VALID with SEL %h FRAME %b", SEL, FRAME));
                awaiting_first = 1'b0;
            end
            if (blank_from >= 0) begin
                made[BLANK_LENGTH]++;
                if (frames_run - blank_from != BLANK_LOAD)
                    miss(BLANK_LENGTH, $sformatf("VALID back %0d frames after the %s, expected %0d",
                                                 frames_run - blank_from, blank_cause, BLANK_LOAD));
                else
                    $display("%0s: after the %s, VALID low for %0d frames after the one it started in",
                             NAME, blank_cause, frames_run - blank_from - 1);
                blank_from = -1;
            end
        end

        // frame end: one frame of blanking spent
        if (running && c == FRAME_CLOCKS - 1) begin
            frames_run++;
            if (blank > 0 && HOLD !== 1'b1 && !ehold_model) blank--;
        end
        if (running) ran = 1'b1;

        rng_last = RNG;
        comp_last = COMP;
        rstb_last = RSTB;
        sel_last = SEL;
        valid_last = VALID;
        range_last = RANGE;
    end
endmodule

module sequencer_under_test #(
    parameter NAME = "",
    parameter real PERIOD = 39.0625
) (
    input  logic        CLK,
    output logic [31:0] RSTB,
    output logic [31:0] SEL,
    output logic [31:0] RNG,
    output logic        CLAMP,
    output logic        VALID
);
    logic rstn, range_pin = 1'b0, hold = 1'b0;
    logic [31:0] comp;
    logic ehold, frame;

    // an initial value would give no falling edge, and the reset would wait for the clock
    initial rstn = 1'b0;

    mx_seq dut (.CLK(CLK), .RSTN(rstn), .RANGE(range_pin), .HOLD(hold), .RSTB(RSTB), .SEL(SEL),
                .RNG(RNG), .COMP(comp), .CLAMP(CLAMP), .EHOLD(ehold), .VALID(VALID), .FRAME(frame));
    seq_check #(.NAME(NAME)) check (.CLK(CLK), .RSTN(rstn), .RANGE(range_pin), .HOLD(hold),
                                    .RSTB(RSTB), .SEL(SEL), .RNG(RNG), .COMP(comp), .CLAMP(CLAMP),
                                    .EHOLD(ehold), .VALID(VALID), .FRAME(frame));

    // inputs change half a period after each rising edge, as the clock starts low at time 0
    task automatic clocks(input int count);
        #(PERIOD * count);
    endtask

    task automatic frames(input int count);
        clocks(640 * count);
    endtask

    task automatic until_clock(input int clock);
        int wait_clocks;
        wait_clocks = (clock - check.c + 640) % 640;
        clocks(wait_clocks == 0 ? 640 : wait_clocks);
    endtask

    task automatic until_valid(input int frames_at_most);
        fork
            wait (VALID === 1'b1);
            frames(frames_at_most);
        join_any
        disable fork;
        if (VALID !== 1'b1) check.no_valid(frames_at_most);
        else clocks(1);
    endtask
endmodule

module channel_group #(
    parameter NAME = "",
    parameter int RANGE_IN = 0,
    parameter real FULL_SCALE = 3e-9
) (
    input logic CLK
);
    localparam real CLOCK = 39.0625e-9;
    localparam int  INTEGRATION_CLOCKS = 512;
    localparam int  HOLD_CLOCKS = 8;  // RSTB low at clock 9, read at clock 17
    localparam real TOLERANCE = 0.5e-3;

    wire [31:0] rstb, sel, rng;
    wire clamp, valid;
    real current[4];
    real out[4];

    sequencer_under_test #(.NAME(NAME)) seq (.CLK(CLK), .RSTB(rstb), .SEL(sel), .RNG(rng),
                                             .CLAMP(clamp), .VALID(valid));
    for (genvar k = 0; k < 4; k++) begin : channel
        mx_channel_model #(.PARAMS("tests/seq/mx_channel_tt.params")) model (
            .IIN(current[k]), .RSTB(rstb[0]), .RNG(rng[0]), .SEL(sel[0]), .CLAMP(clamp),
            .OUT(out[k]));
    end

    // 1, 10, 50 and 100% of full scale, steady from the models' operating point
    initial begin
        current[0] = 0.01 * FULL_SCALE;
        current[1] = 0.1 * FULL_SCALE;
        current[2] = 0.5 * FULL_SCALE;
        current[3] = FULL_SCALE;
    end

    // The read that the model's own parameters give. The CDS pole settles from the zero level
    // after the reset step, and the hold drift reaches OUT through the same pole.
    function automatic real expected(input real current_in);
        real v_sig, dv, v, hold_time, tau, settle;
        v_sig = channel[0].model.int_reset[RANGE_IN] + channel[0].model.int_step[RANGE_IN]
                - (current_in + channel[0].model.i_leak[RANGE_IN]) * INTEGRATION_CLOCKS * CLOCK
                / channel[0].model.c_int[RANGE_IN];
        if (v_sig < channel[0].model.int_min[RANGE_IN]) v_sig = channel[0].model.int_min[RANGE_IN];
        dv = channel[0].model.int_reset[RANGE_IN] - v_sig;
        hold_time = HOLD_CLOCKS * CLOCK;
        tau = channel[0].model.tau_cds[RANGE_IN];
        settle = $exp(-hold_time / tau);
        v = channel[0].model.gain1[RANGE_IN] * dv + channel[0].model.gain2[RANGE_IN] * dv * dv;
        v = channel[0].model.out_zero[RANGE_IN] + v * (1.0 - settle)
            + channel[0].model.hold_rate[RANGE_IN] * (hold_time - tau * (1.0 - settle));
        if (v > channel[0].model.out_max[RANGE_IN]) v = channel[0].model.out_max[RANGE_IN];
        if (v < channel[0].model.out_min[RANGE_IN]) v = channel[0].model.out_min[RANGE_IN];
        return v;
    endfunction

    // reads through a power-up without HOLD and through a reset
    task automatic run();
        seq.range_pin = 1'(RANGE_IN);
        seq.clocks(4);
        seq.rstn = 1'b1;
        seq.frames(4);
        seq.until_clock(300);
        seq.rstn = 1'b0;
        seq.clocks(10);
        seq.rstn = 1'b1;
        seq.frames(3);
        seq.until_clock(30);
    endtask

    int  made = 0, failed = 0;
    real worst = 0.0;
    logic valid_last = 1'b0;
    always @(posedge CLK) begin
        #0.002;
        if (valid === 1'b1 && valid_last !== 1'b1 && sel[0] === 1'b1)
            for (int k = 0; k < 4; k++) begin
                real error;
                error = out[k] - expected(current[k]);
                made++;
                if (error < 0) error = -error;
                if (error > worst) worst = error;
                if (error > TOLERANCE) begin
                    failed++;
                    if (failed <= 3)
                        $display("fail: %0s, out_at_valid: OUT%0d %.5f V, expected %.5f V at %0.1f ns",
                                 NAME, k, out[k], expected(current[k]), $realtime);
                end
            end
        valid_last = valid;
    end
endmodule

module tb_seq;
    localparam int CHECKS = 14;

    // The instances without models run on a 0.2 ns clock. The RTL has no delays, so only the
    // count of clocks matters, and the models' 2 ns steps are then needed for a short time only.
    logic clock = 1'b0, fast_clock = 1'b0;
    bit   logic_cases_done = 1'b0;
    always #19.53125 clock = ~clock;
    always #0.1 if (!logic_cases_done) fast_clock = ~fast_clock;

    // row 0's four channels in each range, on the product clock
    channel_group #(.NAME("high range"), .RANGE_IN(0), .FULL_SCALE(3e-9)) high (.CLK(clock));
    channel_group #(.NAME("low range"), .RANGE_IN(1), .FULL_SCALE(33e-9)) low (.CLK(clock));

    // power-up orders, resets and range changes through whole blankings
    sequencer_under_test #(.NAME("hold, then reset"), .PERIOD(0.2)) ordered (.CLK(fast_clock));
    sequencer_under_test #(.NAME("reset, then hold"), .PERIOD(0.2)) released (.CLK(fast_clock));
    sequencer_under_test #(.NAME("no hold"), .PERIOD(0.2)) plain (.CLK(fast_clock));

    initial begin
        fork
            high.run();
            low.run();
            begin
                fork
                    // HOLD falls before RSTN rises, a reset 40 frames (1 ms) into the blanking,
                    // later a range change inside a reset
                    begin
                        ordered.hold = 1'b1;
                        ordered.clocks(20);
                        ordered.hold = 1'b0;
                        ordered.clocks(20);
                        ordered.rstn = 1'b1;
                        ordered.frames(40);
                        ordered.rstn = 1'b0;
                        ordered.clocks(20);
                        ordered.rstn = 1'b1;
                        ordered.until_valid(400);
                        ordered.frames(3);
                        ordered.rstn = 1'b0;
                        ordered.clocks(20);
                        ordered.range_pin = 1'b1;
                        ordered.clocks(20);
                        ordered.rstn = 1'b1;
                        ordered.until_valid(400);
                        ordered.frames(2);
                    end

                    // RSTN rises first, later a hold that ends inside a reset
                    begin
                        released.hold = 1'b1;
                        released.clocks(20);
                        released.rstn = 1'b1;
                        released.frames(5);
                        released.until_clock(300);
                        released.hold = 1'b0;
                        released.until_valid(400);
                        released.frames(3);
                        released.until_clock(200);
                        released.hold = 1'b1;
                        released.clocks(50);
                        released.rstn = 1'b0;
                        released.clocks(20);
                        released.hold = 1'b0;
                        released.clocks(20);
                        released.rstn = 1'b1;
                        released.until_valid(400);
                        released.frames(2);
                    end

                    // no hold: a range change in the power-up reset, a plain reset, range
                    // changes in row 0's reset, in row 16's integration and at a frame boundary,
                    // then a change and back inside a reset
                    begin
                        plain.clocks(4);
                        plain.range_pin = 1'b1;
                        plain.clocks(6);
                        plain.rstn = 1'b1;
                        plain.frames(3);
                        plain.rstn = 1'b0;
                        plain.clocks(20);
                        plain.rstn = 1'b1;
                        plain.frames(3);
                        plain.until_clock(60);
                        plain.range_pin = 1'b0;
                        plain.frames(2);
                        plain.until_clock(500);
                        plain.range_pin = 1'b1;
                        plain.frames(2);
                        plain.until_clock(638);
                        plain.range_pin = 1'b0;
                        plain.until_valid(400);
                        plain.frames(2);
                        plain.rstn = 1'b0;
                        plain.clocks(20);
                        plain.range_pin = 1'b1;
                        plain.clocks(20);
                        plain.range_pin = 1'b0;
                        plain.clocks(20);
                        plain.rstn = 1'b1;
                        plain.until_valid(400);
                        plain.frames(2);
                    end
                join
                logic_cases_done = 1'b1;
            end
        join
        summary();
        $finish;
    end

    // a bench that hangs has not run
    initial begin
        #2_000_000;
        $fatal(1, "tb_seq: the cases did not finish");
    end

    task automatic summary();
        int made, failed, failures;
        failures = 0;
        high.seq.check.tally();
        low.seq.check.tally();
        ordered.check.tally();
        released.check.tally();
        plain.check.tally();
        for (int check = 0; check < CHECKS; check++) begin
            made = high.seq.check.made[check] + low.seq.check.made[check]
                   + ordered.check.made[check] + released.check.made[check]
                   + plain.check.made[check];
            failed = high.seq.check.failed[check] + low.seq.check.failed[check]
                     + ordered.check.failed[check] + released.check.failed[check]
                     + plain.check.failed[check];
            $display("check %-22s %9d made, %0d failed", ordered.check.label(check), made, failed);
            failures += failed;
        end
        made = high.made + low.made;
        failed = high.failed + low.failed;
        $display("check %-22s %9d made, %0d failed (largest error %.3f mV, limit 0.5 mV)", "out_at_valid",
                 made, failed, 1e3 * ((high.worst > low.worst) ? high.worst : low.worst));
        failures += failed;
        if (made == 0) begin
            $display("fail: no OUT read at VALID");
            failures++;
        end
        $display("failures = %0d", failures);
    endtask
endmodule
