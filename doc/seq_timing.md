# Row sequencer

The row sequencer (rtl/mx_seq.sv) drives the 32 rows of a row group from one clock of
25.6 MHz (39.0625 ns). Each row owns a slot of 20 clocks, and a frame of 32 slots lasts
640 clocks (25 us). Row r's slot starts at clock 20r of the frame.

| Port | Direction | Function |
|---|---|---|
| CLK | in | clock |
| RSTN | in | asynchronous reset, active low |
| RANGE | in | range of every row (0 high range, 1 low range) |
| HOLD | in | power-up electrode hold, active high |
| RSTB[31:0] | out | reset of each row, active low |
| SEL[31:0] | out | select of each row |
| RNG[31:0] | out | range switch of each row |
| COMP[31:0] | out | low-range compensation switch of each row, equal to RNG |
| CLAMP | out | clamp of the CDS stages |
| EHOLD | out | electrode hold switch |
| VALID | out | OUT holds the sample of the selected row |
| FRAME | out | high in row 0's slot |

## Slot timing

| Clock in row r's slot | Event |
|---|---|
| 0 | SEL[r] and CLAMP rise, and the column steps to row r's signal level |
| 8 | CLAMP falls, so the signal level is held on the CDS input capacitor |
| 9 | RSTB[r] falls, and INT (with the 1 pF in the low range) returns to VDD |
| 10 | RNG[r] and COMP[r] take the range of the frame |
| 17 | VALID rises |
| 19 | SEL[r] and VALID fall |

SEL[r] falls one clock before the next row's SEL rises, so no two rows are ever selected
together. RSTB[r] rises at clock 136 after the start of row r's slot (clock 16 of the slot of
row r+6), and every row integrates for 512 clocks (20 us) up to the CLAMP release in its next
slot. FRAME is high at clocks 0 to 18 of row 0's slot.

## Reset

RSTN stops the sequencer at once: every RSTB is low, every SEL low, CLAMP high, and VALID and
FRAME low. The regulation loops keep running, so each G stays at its working level. The
release passes a three-stage synchroniser, and SEL[0] rises on the fourth rising clock edge
after RSTN rises. The first frame after a release is blanked, so the first VALID is row 0's,
in the slot where FRAME is high.

## Range

RANGE passes a two-stage synchroniser and is sampled at the first clock of each frame. Each row
takes the sampled range at clock 10 of its own slot, inside its reset, so both integration
capacitors reset together and no row integrates a frame in mixed ranges. Data read in frame f
were integrated in the range taken in frame f-1. Every row follows a change of RANGE within two
frames.

While the sequencer is stopped (RSTN low, and the three clocks after its release) every row
follows the RANGE pin itself, so the rows leave a reset in the range asked for.

## VALID blanking

After an event that moves the G of the channels, VALID stays low in the frame in which the
blanking starts and in the HOLD_BLANK_FRAMES frames after it (320 frames, 8 ms). It comes back
in the next frame. The events are:

- the electrode hold, whose blanking starts in the frame in which EHOLD opens,
- a range change taken by the rows, whose blanking starts in the frame in which they take it,
  so the 320 blanked frames are the first whose data come from the new range.

A hold that ends or a range change made while RSTN is low starts its blanking in the first
frame after the release. A range change made before the sequencer has run once after power-up
starts none. A new event during a blanking starts it again. Frames are counted only while the
sequencer runs, so a reset never ends or shortens a blanking, which resumes after the release.

The blanking covers the lag of the regulation loop. After the hold opens, G reaches its
working level at 1% of full scale in 0.64 ms at tt and 4.6 ms at slow_cold. A range change
steps G by about 0.5 mV through the compensation switch, and a 1% channel recovers with a time
constant of about 0.7 ms.

## Electrode hold and power-up

HOLD closes EHOLD at once, without a clock. While the sequencer runs, EHOLD opens at clock 128
of the frame (8 clocks before row 0's reset ends) once the synchroniser has seen HOLD low.
While RSTN is low, EHOLD follows HOLD. A HOLD pulse given while the sequencer runs must last at
least three clocks, so that the synchroniser sees it.

At power-up, HOLD is held high and RSTN low while VDD ramps and for 10 us after. The two may
then be released in either order, and the full blanking follows in both.

The blanking counter and the register of the rows' range have no reset, because RSTN must not
clear them.

| Register | Bits | Reset | Power-up state |
|---|---|---|---|
| blanking counter (blank) | 9 | preset to 321 by HOLD | defined by HOLD |
| range of the rows (range_rows) | 1 | none | covered by the hold's blanking |
| sequencer has run (has_run) | 1 | none | covered by the hold's blanking |

After a power-up without HOLD their state in silicon is arbitrary, so VALID can return in any
frame from the second after the release to the 512th. The RTL starts all three at zero, which
is the power-up that the simulations without HOLD (the frame bench, the reset test) see.
