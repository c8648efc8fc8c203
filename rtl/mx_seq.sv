// mx_seq: row sequencer of one Mourix row group (32 rows, one real row group and 31 load rows
// in the bench, the full array column in the product).
//
// Timing, in clocks of the 25.6 MHz bench clock (39.0625 ns):
//   frame = 32 slots of 20 clocks = 640 clocks = 25 us; row r's slot starts at clock 20 r.
//   slot clock 0      SEL[r] on, CLAMP on (the column steps to row r's signal level)
//   slot clock 8      CLAMP off: the signal level is held on the CDS input capacitor
//   slot clock 9      RSTB[r] low: INT and, in the low range, the 1 pF go back to VDD
//   slot clock 10     RNG[r], COMP[r] take the range sampled at this frame's start
//   slot clock 17     VALID high: OUT holds row r's sample
//   slot clock 19     SEL[r] off, VALID low (break before the next row's SEL)
//   RSTB[r] rises 127 clocks after it fell (clock 136 after row r's slot start), so every row
//   integrates for 512 clocks (20 us) up to the clock-8 CLAMP release of its next slot.
//
// RSTN (asynchronous, active low) stops the sequencer: every row in reset, SEL off, CLAMP on,
// VALID low. The regulation loops keep running, so the electrodes stay at VPOS and each G stays
// at its working level. After RSTN rises the first frame is blanked, so the first VALID after a
// reset is always row 0's, in the slot where FRAME is high.
//
// HOLD (active high) is the power-up electrode hold: EHOLD ties every electrode to VPOS at
// once, without a clock. After HOLD falls, EHOLD opens 8 clocks before row 0's reset release
// (at once while RSTN is low), and VALID stays low for HOLD_BLANK_FRAMES whole frames while
// each G walks to its working level (the G-E charge lag of the regulation loop): 320 frames,
// 8 ms, cover the 6.1 ms that G takes at 1% of full scale in the high range at slow_cold.
//
// HOLD must fall while RSTN is high. With RSTN low every register is held at its reset value,
// so a hold that ends during a reset leaves no trace and is not followed by the blanking.
//
// RANGE is sampled once a frame, at its first clock, and applied to a row only at clock 10 of
// that row's own slot, inside its reset, so both integration capacitors reset together and no
// row integrates a frame in mixed ranges. Data read in frame f were integrated in the range
// that the rows took in frame f-1. While the sequencer is stopped (RSTN low and the two clocks
// after it) every row is in reset and RNG/COMP follow the RANGE pin itself, so the rows leave
// the reset already in the range asked for.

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
    output logic [31:0] COMP,  // equal to RNG: the compensation follows each row's range
    output logic        CLAMP,
    output logic        EHOLD,
    output logic        VALID,
    output logic        FRAME
);
    localparam int ROWS = 32;
    localparam int SLOT = 20;
    localparam int RESET_ROWS = 6;  // reset ends 6 slots and 7 clocks after it starts (127 clocks)

    // Reset synchroniser: asynchronous assertion, release on the third clock.
    logic [2:0] rst_q;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) rst_q <= 3'b000;
        else       rst_q <= {rst_q[1:0], 1'b1};
    wire run = rst_q[2];

    // Two-stage synchronisers for the asynchronous level inputs.
    logic [1:0] range_q, hold_q;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            range_q <= 2'b00;
            hold_q  <= 2'b00;
        end else begin
            range_q <= {range_q[0], RANGE};
            hold_q  <= {hold_q[0], HOLD};
        end

    // Slot clock (0..19) and one-hot row.
    logic [4:0]      slot;
    logic [ROWS-1:0] row;
    wire slot_end  = (slot == 5'(SLOT - 1));
    wire frame_end = slot_end && row[ROWS-1];
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            slot <= '0;
            row  <= ROWS'(1);
        end else if (run) begin
            slot <= slot_end ? '0 : slot + 5'd1;
            if (slot_end) row <= {row[ROWS-2:0], row[ROWS-1]};
        end

    // Range of this frame, taken at its first clock.
    logic range_frame;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN)                                   range_frame <= 1'b0;
        else if (!run || (row[0] && slot == 5'd0))   range_frame <= range_q[1];

    // Row controls, registered so that every switch sees one clean edge.
    logic [ROWS-1:0] rng_q;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            RSTB  <= '0;
            SEL   <= '0;
            rng_q <= '0;
            CLAMP <= 1'b1;
        end else if (!run) begin
            RSTB  <= '0;
            SEL   <= '0;
            rng_q <= {ROWS{range_q[1]}};  // ready when the sequencer starts
            CLAMP <= 1'b1;
        end else begin
            for (int r = 0; r < ROWS; r++) begin
                SEL[r] <= row[r] && (slot <= 5'd18);
                if (row[r] && slot == 5'd9)
                    RSTB[r] <= 1'b0;
                else if (row[(r + RESET_ROWS) % ROWS] && slot == 5'd16)
                    RSTB[r] <= 1'b1;
                if (row[r] && slot == 5'd10)
                    rng_q[r] <= range_frame;
            end
            CLAMP <= (slot <= 5'd7);
        end
    // Stopped: every row is in reset and follows the pin. The low-range compensation follows
    // the range of each row.
    assign RNG  = run ? rng_q : {ROWS{RANGE}};
    assign COMP = RNG;

    // Electrode hold: set at once by HOLD, released by the clock.
    logic ehold_q;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN)                                     ehold_q <= 1'b0;
        else if (hold_q[1])                            ehold_q <= 1'b1;
        else if (!run || (row[6] && slot == 5'd8))     ehold_q <= 1'b0;  // clock 128 = 136 - 8
    assign EHOLD = HOLD | ehold_q;

    // VALID blanking: the first frame after RSTN, and HOLD_BLANK_FRAMES frames after a hold.
    localparam int BW = $clog2(HOLD_BLANK_FRAMES + 1);
    logic          primed;
    logic [BW-1:0] blank;
    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            primed <= 1'b0;
            blank  <= '0;
        end else if (EHOLD) begin
            blank  <= BW'(HOLD_BLANK_FRAMES);
        end else if (run && frame_end) begin
            primed <= 1'b1;
            if (blank != 0) blank <= blank - 1'b1;
        end

    always_ff @(posedge CLK or negedge RSTN)
        if (!RSTN) begin
            VALID <= 1'b0;
            FRAME <= 1'b0;
        end else begin
            VALID <= run && primed && (blank == 0) && !EHOLD && (slot == 5'd17 || slot == 5'd18);
            FRAME <= run && row[0] && (slot <= 5'd18);
        end
endmodule
