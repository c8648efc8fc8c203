`timescale 1ns / 1ps

module mx_seq #(
    parameter int HOLD_BLANK_FRAMES = 320
) (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        RANGE,
    input  logic        HOLD,
    output logic [31:0] RSTB,
    output logic [31:0] SEL,
    output logic [31:0] RNG,
    output logic [31:0] COMP,
    output logic        CLAMP,
    output logic        EHOLD,
    output logic        VALID,
    output logic        FRAME
);
    localparam int ROWS = 32;
    localparam int SLOT = 20;
    localparam int RESET_ROWS = 6;  // reset ends 6 slots and 7 clocks after it starts (127 clocks)

    // reset synchroniser, released on the third clock
    // live is run taken by the clock with no reset of its own, so that RSTN falling reaches the
    // counters and the registers without reset only at a clock edge; go also stops the
    // outputs at once.
    logic [1:0] rst_q;
    logic       live;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) rst_q <= 2'b00;
        else       rst_q <= {rst_q[0], 1'b1};
    always_ff @(posedge CLK)
        live <= rst_q[1];
    wire go = rst_q[1] && live;

    // input synchronisers
    // RANGE's runs through a reset, so that a change made while RSTN is low is seen.
    logic [1:0] range_q, hold_q;
    always_ff @(posedge CLK)
        range_q <= {range_q[0], RANGE};
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) hold_q <= 2'b00;
        else       hold_q <= {hold_q[0], HOLD};

    // slot clock and one-hot row
    logic [4:0]      slot;
    logic [ROWS-1:0] row;
    wire slot_end    = (slot == 5'(SLOT - 1));
    wire frame_end   = slot_end && row[ROWS-1];
    wire frame_start = row[0] && (slot == 5'd0);
    always_ff @(posedge CLK)
        if (!live) begin
            slot <= '0;
            row  <= ROWS'(1);
        end else begin
            slot <= slot_end ? '0 : slot + 5'd1;
            if (slot_end) row <= {row[ROWS-2:0], row[ROWS-1]};
        end

    // range the rows are in
    // These two registers and the blanking counter have no reset, because RSTN must not end a
    // blanking or hide a range change. After a power-up with HOLD the blanking covers whatever
    // state they start in; the start values serve simulation only.
    logic range_rows = 1'b0;
    logic has_run = 1'b0;
    wire  range_next = (!live || frame_start) ? range_q[1] : range_rows;
    wire  range_step = has_run && (range_next != range_rows);
    always_ff @(posedge CLK) begin
        range_rows <= range_next;
        has_run    <= has_run | live;
    end

    // row controls
    wire [ROWS-1:0] reset_end = {row[RESET_ROWS-1:0], row[ROWS-1:RESET_ROWS]};
    logic [ROWS-1:0] rng_q;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            RSTB  <= '0;
            SEL   <= '0;
            rng_q <= '0;
            CLAMP <= 1'b1;
        end else if (!go) begin
            RSTB  <= '0;
            SEL   <= '0;
            rng_q <= {ROWS{range_q[1]}};
            CLAMP <= 1'b1;
        end else begin
            SEL   <= row & {ROWS{slot <= 5'd18}};
            RSTB  <= (RSTB & ~(row & {ROWS{slot == 5'd9}})) | (reset_end & {ROWS{slot == 5'd16}});
            if (slot == 5'd10) rng_q <= (rng_q & ~row) | (row & {ROWS{range_rows}});
            CLAMP <= (slot <= 5'd7);
        end
    assign RNG  = go ? rng_q : {ROWS{RANGE}};
    assign COMP = RNG;

    // electrode hold
    logic ehold_q;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN)                                     ehold_q <= 1'b0;
        else if (hold_q[1])                            ehold_q <= 1'b1;
        else if (!go || (row[6] && slot == 5'd8))      ehold_q <= 1'b0;  // clock 128 = 136 - 8
    assign EHOLD = HOLD | ehold_q;

    // VALID blanking, in frames
    // HOLD falls while ehold_q still reloads the preset value or while the sequencer is stopped,
    // so the preset's release never meets a count.
    localparam int BLANK_LOAD = HOLD_BLANK_FRAMES + 1;  // the frame of the load, then the blanking
    localparam int BW = $clog2(BLANK_LOAD + 1);
    logic [BW-1:0] blank = '0;
    always_ff @(posedge CLK or posedge HOLD)
        if (HOLD)                                blank <= BW'(BLANK_LOAD);
        else if (ehold_q || range_step)          blank <= BW'(BLANK_LOAD);
        else if (live && frame_end && blank != 0) blank <= blank - 1'b1;

    // the first frame after RSTN rises is blanked
    logic primed;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN)                  primed <= 1'b0;
        else if (go && frame_end)   primed <= 1'b1;

    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            VALID <= 1'b0;
            FRAME <= 1'b0;
        end else begin
            VALID <= go && primed && (blank == 0) && (slot == 5'd17 || slot == 5'd18);
            FRAME <= go && row[0] && (slot <= 5'd18);
        end
endmodule
