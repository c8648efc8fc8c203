# Mourix row group

Mourix is a four-channel integrating current front end for electrochemical and single-cell
imaging, one row group of a 32-row, four-column array, on SKY130 (sky130A) at 1.8 V. Each
channel holds its electrode at a common potential VPOS and integrates the electrode's current
for 20 us on 100 fF (high range) or 1.1 pF (low range). An in-pixel source follower and a
column CDS stage read the integration node out, so that each column delivers one sample a row
every 25 us (40 kS/s a channel):

    OUT = VCL + I x 200 MOhm (high range, 3 nA full scale)
    OUT = VCL + I x 18.18 MOhm (low range, 33 nA full scale), VCL about 0.69 V

The regulation loop of each channel is a five-transistor op-amp whose non-inverting half and
tail are shared by the four channels of the group (a four-way half-shared op-amp), with one
inverting half in each channel. The row sequencer is synthesisable SystemVerilog, mapped to
sky130_fd_sc_hd.

## Block diagram

```
 VPOS ─► mx_ota_nhalf: M1 PMOS diode, M2, tail M3 (10 uA) ── VMIR, VCOM ──┐  one a group
                                                                          ▼  four channels
 E[k] ─┬─ electrode (about 10 pF), its current leaving the node
       ├─► INN[k] ─► mx_ota_ihalf: M4 on VMIR, M5 on INN, M6 cascode on VGMAX ──► G[k]
       ├─◄ mx_integ: M9 (gate G, source E, drain INT), reset PMOS, Cint, range switch + 1 pF,
       │            Cc0 G-E, Cc1 G-E (low range) or G-VPOS (high range), G clamp, EHOLD switch
       └─ mx_pixel: follower (gate INT) ─ select ─► COL[k]
 ────────────── below the group, one column of four; 31 rows and 2 pF on each COL ────────────
 COL[k] ─► mx_colsrc (16 uA cascoded sink); mx_cds: C_C COL->X, clamp X->VCL, OTA,
           C_A OUT->N, C_B N->VSS ─► OUT[k]
 mx_ref: constant-gm reference with start-up: NB_TAIL NB_COL NB_CASC NB_CDS, VCL, VGMAX
 mx_seq: CLK RSTN RANGE HOLD ─► RSTB[31:0] SEL[31:0] RNG[31:0] COMP[31:0] CLAMP EHOLD VALID FRAME
```

Three blocks are drawn in Magic and signed off on their extraction: the row group (op-amp core
and four channel columns, 96.0 x 82.74 um, 7943 um2), the column (sink and CDS stage, 24.0 x
82.85 um, 1988.3 um2, four of them abutted below the group) and the reference (124.1 x 42.6 um,
5291.4 um2). The kit's switch drivers are simulated from their own layouts, extracted. The
row loads (the other 31 rows' pixels of each column) are schematic copies of the pixel drawn
in the group.

![floorplan of a row group: the group, its four columns and the reference](plots/floorplan.png)

![layout of the row group](plots/mx_group_layout.png)

![layout of the column](plots/mx_column_layout.png)

![layout of the reference](plots/mx_ref_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V analog supply, also for the switch drivers |
| VPOS | input | electrode potential, 0.9 V, from a low-impedance source |
| E0..E3 | analog | electrodes, about 10 pF each; anodic current leaves the node |
| CLK | input | 25.6 MHz clock (39.0625 ns); a frame is 640 clocks (25 us) |
| RSTN | input, active low | stops the sequencer: every row in reset, SEL off, CLAMP on, VALID low; the regulation loops keep running |
| RANGE | input | 0 high range, 1 low range; sampled once a frame and applied to each row inside its own reset |
| HOLD | input, active high | power-up electrode hold: EHOLD ties every E to VPOS at once, without a clock |
| OUT0..OUT3 | output | CDS outputs of the row in its slot, valid while VALID is high; 1 pF load |
| VALID | output | high at clocks 17 and 18 of a slot whose read is valid |
| FRAME | output | high during row 0's slot |

RSTN, RANGE and HOLD are asynchronous and are synchronised inside mx_seq.

## Timing

A frame has 32 slots of 20 clocks (781.25 ns); row r's slot starts at clock 20 r of the frame.

```
clock in slot     0         8  9              17  19 20
SEL[r]         ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____
CLAMP          ___/‾‾‾‾‾‾‾‾‾\___________________________/‾‾  (every slot)
RSTB[r]        ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________ ... rises at clock 136
VALID          ______________________________/‾‾‾‾‾\______
COL[k]           signal level        reset level
```

| clock of row r's slot | event |
|---|---|
| 0 | SEL[r] and CLAMP rise: the column moves to row r's signal level, the CDS input is clamped to VCL |
| 8 | CLAMP falls: the signal level is held on C_C |
| 9 | RSTB[r] falls: INT (and in the low range the 1 pF) returns to VDD; the column rises to the reset level |
| 10 | RNG[r] and COMP[r] take the range sampled at the frame's first clock |
| 17 | VALID rises: OUT holds row r's sample, settled within 1 mV |
| 19 | SEL[r] and VALID fall, before the next row's SEL |
| 136 | RSTB[r] rises: row r integrates 512 clocks (20 us) up to clock 8 of its next slot |

## Operation

**Ranges.** RANGE = 0 integrates on 100 fF (3 nA full scale), RANGE = 1 adds the 1 pF range
capacitor and the second compensation capacitor Cc1 (33 nA full scale). The range is sampled
at each frame's first clock and applied to row r at clock 10 of its own slot, inside its
reset, so both capacitors reset together and no integration mixes ranges. Data read in frame f
were integrated in the range taken in frame f-1. While RSTN is low every row follows the RANGE
pin, so the rows leave a reset in the range asked for.

**Reset.** RSTN low holds every row in reset with its regulation loop running. After RSTN rises,
the first frame is blanked and the first VALID is row 0's, in the slot where FRAME is high.
That first read is not yet settled, because G still moves from its reset level to its
integrating level, so it is off as after a small current step (low over part of the range).
Reads are settled from the second VALID frame on.

**Power-up and hold.** Keep HOLD high and RSTN low while VDD ramps and for 10 us after it (the
reference settles within the ramp), then release RSTN and HOLD in either order. HOLD ties
every electrode to VPOS through EHOLD. When HOLD ends while the sequencer runs, EHOLD opens
at clock 128 of the frame, 8 clocks before row 0's reset release. While RSTN is low, EHOLD
follows HOLD itself. VALID stays low in the frame in which EHOLD opens and in the 320 frames
after it (8 ms), while each G walks from the hold to its working level. Frames are counted only while the sequencer runs,
so RSTN never ends or shortens a blanking, and a hold that ends while RSTN is low is followed
by the whole blanking after the release. A new hold or range change during a blanking starts
it again.

**Range change.** VALID stays low in the frame in which the rows take a new range and in the
320 frames after it (8 ms), which are the first whose data come from the new range. A range
change made while RSTN is low starts its blanking in the first frame after the release.
The compensation switch steps G by about 0.5 mV, and G recovers with the loop's lag: without
the blanking, a channel at 1 % of full scale reads its first low-range frame 1.8 % of its own
signal off (0.0017 % of full scale, tt; runs/r9_range_tt, schematic), with a time constant of
about 0.7 ms at tt. The 8 ms blanking was sized from runs: the lag's time constant Cc n Vt / I
at 30 pA, with the low range's Cc and n Vt from the model bench at each corner (runs/model.txt),
is 0.81 ms (tt), 0.88 ms (slow_cold) and 0.79 ms (fast_hot), so the blanking spans about nine time
constants; and the slowest settling measured after a hold at 1 % of full scale, a far larger
step of G, is 0.74 ms at tt, 4.6 ms at slow_cold and 1.05 ms at fast_hot (runs/hold_release_*,
schematic). A 50 % channel's first low-range frame is within 1.3 % even without the blanking.

**Current steps.** Cc runs from G to E, so a change of input current moves G by n Vt ln(I2/I1)
and the charge Cc dG comes from the electrode rather than through the integrator. The first
frames after a step read low, with a time constant Cc n Vt / I. The channel model carries this
lag; its parameters are in the model's table below. In the high range at tt, a step from 25 %
to 50 % of full scale at the very start of an integration loses 24 % of the step in the first
frame and is settled in the second, and a step from zero input needs four frames, because G
starts from its dark level (runs/r7_step_model_tt.txt, transistors with the model beside them).
A step that comes during a row's reset is partly recovered before the integration starts (the
full-frame record below).

**Overload.** At twice full scale INT reaches its floor (about 0.9 V) and the G clamp holds M9
to about 200 nA. Neighbours move by at most 0.34 mV, and the overloaded channel reads within
1 mV of its steady value from the second frame after the overload (runs/r6_overload_*,
schematic).

## Electrical characteristics

VDD 1.7 to 1.9 V, 0 to 70 C, 10 pF electrodes, 31 row loads and 2 pF on each column, 1 pF on
each OUT. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, 0 C, resistors and
capacitors high) and fast_hot (ff, 1.9 V, 70 C, resistors and capacitors low); min and max are
the extremes of the three. Transistor figures come from CI's `signoff run signoff/mourix.toml`
on a clean clone (sources 16e583a), in which the group, the columns and the reference are
simulated from their extracted layouts, the kit's switch drivers from their own layouts, and
the row loads from the pixel's schematic (ngspice 45, the kit's models and ngspice settings).
The channel model's figures come from the model bench in the same run (`make model-params`
records them in runs/model.txt).

| parameter | conditions | min | typ | max | unit | limit | source |
|---|---|---|---|---|---|---|---|
| transimpedance, high range | 0 to 3 nA, frame bench | 180.0 | 197.2 | 214.6 | MOhm | 200 +-5 % at tt, +-20 % | extracted |
| transimpedance, low range | 0 to 33 nA, frame bench | 16.08 | 18.07 | 20.31 | MOhm | 18.18 +-5 % at tt, +-20 % | extracted |
| gain error, high range | frame bench | -10.0 | -1.38 | +7.31 | % | 5 at tt, 20 | extracted |
| gain error, low range | frame bench | -11.6 | -0.64 | +11.7 | % | 5 at tt, 20 | extracted |
| INL, five points, high range | inl bench | 0.07 | 0.09 | 0.14 | % FS | 1 | extracted |
| INL, five points, low range | inl bench | 0.06 | 0.07 | 0.13 | % FS | 1 | extracted |
| electrode shift, 1 % to 100 % FS, high range | shift bench | 0.19 | 0.20 | 0.29 | mV | 10 | extracted |
| electrode shift, 1 % to 100 % FS, low range | shift bench | 0.20 | 0.24 | 0.57 | mV | 10 | extracted |
| electrode offset, sigma | 40 mismatch samples, tt | | 1.36 | | mV | 3 | extracted |
| electrode offset, mean of the 40 samples | tt | | +0.06 | | mV | | extracted |
| regulation-loop phase margin | worst of 1 % and 100 % FS, both ranges | 60.9 | 60.9 | 63.6 | deg | 45 | extracted |
| crosstalk, aggressor at 2 x FS, high range | crosstalk bench | 0.02 | 0.03 | 0.03 | mV | 5 | extracted |
| crosstalk, aggressor at 2 x FS, low range | crosstalk bench | 0.28 | 0.31 | 0.33 | mV | 5 | extracted |
| CDS settling to 1 mV after a 0.6 V step | cds bench | 134 | 164 | 192 | ns | 300 | extracted |
| CDS amplifier phase margin | amplifying phase, 1 pF load | 83.7 | 84.3 | 84.9 | deg | 45 | extracted |
| VCL buffer phase margin, CLAMP on / off | vcl bench | 81.6 / 78.6 | 83.2 / 79.8 | 85.2 / 80.6 | deg | 45 | extracted |
| supply current, high / low range | group, reference, four columns, drivers; tt | | 149.7 / 149.9 | | uA | 200 | extracted |
| reference start-up after a 10 us supply ramp | startup bench | 0 | 0 | 0 | us | 10 | extracted |
| integration capacitance at INT, high range | shift bench, tt | | 100.1 | | fF | 98 to 102 | extracted |
| input noise, high range, zero input | 20 us CDS window, estimate from .noise | 1.60 | 1.73 | 1.91 | pA rms | 5 (stretch) | extracted |
| model against transistors, high range | model bench | -0.89 | -0.89 | -0.26 | % | 2 | model and extracted |
| model against transistors, low range | model bench | +0.09 | +0.14 | +0.26 | % | 2 | model and extracted |

That CI run, the whole `.ci/run` on a clean clone with an empty HOME on an 8-core machine,
took 390 s of wall time and 2370 CPU-seconds (39.5 CPU-minutes); `make demo`, the whole chip
at tt for two frames on its schematics, takes 91 s on one core of that machine
(runs/cpu_time.txt and the README, Use).

The supply at slow_cold and fast_hot, outside the row (which is judged at tt): 122.8 / 122.9
and 194.4 / 194.6 uA (high / low range, the same run).

The gain follows the MIM capacitance (-13 % to +15 % over its corners) and is not trimmed.
Cint is sized so that the extracted INT node sums to 100 fF, as the range is defined. Magic's
extraction rules order the MIM layer after metal4, so the metal4 over metal3 under each MIM
(about 0.084 fF/um2) is counted as wiring on top of the MIM's own capacitance, some 3 fF of
INT's 100 fF. A field solver would ask for a Cint about 3 % larger, so the drawn high range
can read about 3 % more gain in silicon than the extracted figures give, inside the 5 % that
the typical gain allows.
The CDS and VCL figures come from benches that hold the drawn column and reference but no
part of the group.

### Noise in use

The input_noise row is taken at zero input, where M9 is off and the op-amp's noise at E does
not reach INT. Once M9 conducts, INT integrates the input current plus M9's share of the
electrode's current Ce dVE/dt, so the op-amp's noise at E adds a charge over the window. The
noise bench estimates it from .noise at E with the CDS weight, once as if all of Ce dVE/dt
passed M9 (an upper bound) and once weighted by M9's share, gm9 (vG - vE) / (omega Ce vE), with
gm9 from two operating points and vG / vE from an .ac run. Above a few kHz most of that
current comes from G through Cc and never reaches INT, so the weighted figure is the estimate
to use (`make noise-in-use`, runs/noise_in_use.txt, every block extracted, high range). All are
estimates from .noise, because ngspice's devices are silent in transient.

| input | slow_cold | tt | fast_hot | unit |
|---|---|---|---|---|
| zero (the row's figure) | 1.60 | 1.73 | 1.91 | pA rms |
| 1 % of full scale, with M9's share | 1.82 | 1.96 | 2.13 | pA rms |
| 10 % of full scale, with M9's share | 5.62 | 5.99 | 6.23 | pA rms |
| 10 % of full scale, upper bound (all of Ce dVE/dt through M9) | 17.8 | 19.0 | 20.3 | pA rms |

M9's share grows with its gm, so the noise in use grows with the input current; at 10 % of full
scale it exceeds the zero-input row's 5 pA. The input current's own shot noise is not
included.

## Channel model

rtl/mx_channel_model.sv is a real-number model of one channel and its column read-out. INT
falls by the charge through M9 over the range's capacitance, with a step at the reset's release
(the reset switch's charge) and a leakage current, and stops at its floor. M9 carries the input
current less the G-E charge, Cc dG/dt = I_in - I_M9 with I_M9 = I_FS exp((G - G_FS) / n Vt),
and G does not fall below its dark level. The follower and CDS give OUT = OUT0 + a1 dV + a2 dV^2
with dV the rise of INT since CLAMP fell, a drift over the read, a single pole from the
measured settling time and a clip at the output's swing limits. Every parameter is read from a
file written by the model bench at one corner: the integrator's gain, lag and leakage from a
run of one channel of the extracted group, and the read-out's gain, offset, hold error and
settling from a run of the pixel, loaded column and CDS stage. The model has no built-in
values.

| parameter | range | slow_cold | tt | fast_hot | unit |
|---|---|---|---|---|---|
| integration capacitance | high | 110.9 | 101.8 | 93.4 | fF |
| integration capacitance | low | 1233 | 1102 | 979 | fF |
| G-E charge capacitance Cc | high | 0.229 | 0.196 | 0.170 | pF |
| G-E charge capacitance Cc | low | 0.789 | 0.675 | 0.586 | pF |
| n Vt of M9 | high | 30.8 | 33.7 | 38.3 | mV |
| lag time constant at full scale, Cc n Vt / I_FS | high | 2.35 | 2.20 | 2.17 | us |
| lag time constant at full scale | low | 0.80 | 0.74 | 0.72 | us |
| INT step at reset release | high | 17.2 | 21.6 | 26.9 | mV |
| read-out gain a1 | high | 0.997 | 1.003 | 1.011 | V/V |
| output at zero swing OUT0 | high | 0.723 | 0.724 | 0.733 | V |
| CDS time constant | high | 22.7 | 19.1 | 15.7 | ns |
| model's transimpedance / transistors' | high | 179.7 / 181.3 | 196.9 / 198.7 | 215.6 / 216.1 | MOhm |
| model's transimpedance / transistors' | low | 16.09 / 16.07 | 18.10 / 18.07 | 20.37 / 20.32 | MOhm |

The table is runs/model.txt (`make model-params`: the model bench at the three corners, the
group, the column and the reference extracted, sources 41904f8). The transistors' figure is
channel 0's; in the high range the four channels' gains lie 0.48 to 0.56 % apart, in the low
range 0.05 to 0.07 %.

The integration capacitance here is the effective one over a full-scale integration: it
includes the charge that G takes as M9's drain falls, 1.7 % above the int_cap row's 100.1 fF
at tt (from INT's drop early in the integration), which leaves that charge out.

The model's dense sweep (101 points a range, read in the second frame as the transistors' inl
bench reads its five points; `make model-sweep`, runs/model_sweep.txt) gives:

| INL, model | high range, five points / all points | low range, five points / all points |
|---|---|---|
| slow_cold | 0.035 / 0.079 % FS | 0.037 / 0.055 % FS |
| tt | 0.026 / 0.062 % FS | 0.037 / 0.051 % FS |
| fast_hot | 0.033 / 0.064 % FS | 0.038 / 0.053 % FS |

The model's INL comes from the read-out's curvature alone (a2); the transistors' five-point
INL is 0.029 % (high) and 0.079 % (low range) at tt, extracted. Between the five points the
model's bend adds about half again.

Full frames (`make model-frames`, runs/model_frames_tt.txt: the sequencer and 32 rows of four
channel models, high range, tt, 50 frames, currents stepped at row 0's frame boundaries) show
the lag after each step, read by row 0:

| step | first read after the step, share of the step | within 1 % of the step from |
|---|---|---|
| 0 to 25 % of full scale | 2 % of the step | fifth read |
| 25 to 50 % | 89 % | second read |
| 50 to 75 % | 96 % | second read |
| 75 to 100 % | 99 % | second read |
| 1 to 100 % | 75 % | second read |
| 100 to 1 % | 86 % | seventh read (0.14 % of the step left after 19 reads) |

A step from zero input is slow because G starts from its dark level, about 0.24 V below its
full-scale level, and the whole charge Cc dG must come from the electrode. A step down to a
small current is slow because the lag's time constant Cc n Vt / I grows as the current falls
(about 0.2 ms at 1 % of full scale).

Design review R7's case, transistors against the model (runs/r7_step_model_tt.txt from `make
r7-step`, every block extracted, and `make r7-model`; high range, tt; both steps
at the reset release of frame 1, so frame 2 is the first read after them):

| read | 0 to 25 %, transistors | 0 to 25 %, model | 25 to 50 %, transistors | 25 to 50 %, model |
|---|---|---|---|---|
| frame 2 | -1.2 % of the step | 0.8 % | 75.9 % | 70.0 % |
| frame 3 | 23.0 % | 14.6 % | 100.0 % | 99.9 % |
| frame 4 | 90.1 % | 70.1 % | 100 % | 100 % |
| frame 5 | 99.8 % | 97.3 % | 100 % | 100 % |

The model lags the transistors slightly after a step from zero input, and its steady reads lie
1.8 to 2.8 mV below the transistors' in this run: the model starts every frame from an
operating point, while the transistors carry a little of G's charge from frame to frame (design
review, F1). Both effects are below the model's gain agreement of 2 %, which is
judged on the first read from an operating point.

![the model's transfer at three corners](plots/model_transfer.png)

![the model's INL from 101 points a range](plots/model_inl.png)

![CDS output settling, cds bench, tt](plots/cds_settling_tt.png)

![the frame bench's outputs, schematic, tt (generated by make demo, sources 996be6a)](plots/frame_tt_high_range.png)

## Logic

The sequencer (rtl/mx_seq.sv) is taken through the kit's stock OpenROAD flow on sky130hd
(`make flow`: Yosys with read_slang, slow and fast Liberty corners, a 5 % derate on every
delay): 605 cells after synthesis, 6853 um2 of cells in a 20143 um2 die, routed with no DRC or
antenna violation.

| figure | slow (ss_100C_1v60) | fast (ff_n40C_1v95) | limit |
|---|---|---|---|
| setup slack at 25.6 MHz | 9.01 ns | 10.77 ns | 0 |
| hold slack | 0.596 ns | 0.147 ns | 0 |

Its self-checking bench (tests/seq/tb_seq.sv, Icarus) drives the channel models of row 0 with
1, 10, 50 and 100 % of full scale in each range and checks, at every clock, each slot's SEL,
CLAMP, RSTB, VALID and FRAME edges, break-before-make between rows, the first VALID after a
release, RNG and COMP moving only inside their row's reset and at clock 10, the blanking's
length after holds and range changes in every order with RSTN, and each read at VALID
against the model (0.5 mV): 0 failures. The reset test (tests/seq/tb_reset.sv) sees no X or Z
on any output after RSTN, in three power-up orders.

| register | bits | reset | state at power-up |
|---|---|---|---|
| blanking counter | 9 | preset to 321 by HOLD | defined by HOLD |
| range of the rows | 1 | none | covered by the hold's blanking |
| sequencer has run | 1 | none | covered by the hold's blanking |

These three registers have no reset, so that RSTN can neither end a blanking nor hide a range
change. RSTN reaches their inputs, and the slot and row counters, only through a clocked copy of
the released reset (live). A reset that falls just before a clock edge therefore cannot leave
them a half-made decision, and a glitch on RSTN cannot break the one-hot row ring. The RTL
starts them at zero, which is the power-up that the simulations without HOLD (the frame
bench, the reset test) see. In silicon, after a power-up without HOLD, their state
is arbitrary and VALID can return in any frame from the second to the 512th after the
release: HOLD is part of the power-up sequence. A HOLD pulse given while the sequencer runs
must last at least three clocks.

## Known limitations

- The row group, the column and the reference are drawn and extracted, the switch drivers
  from the kit's own layouts; the 31 row loads of each column are schematic copies of the
  drawn pixel, with a 2 pF estimate of the column wire.
- The sequencer, its input cells at the CLK, RSTN, RANGE and HOLD pins included, is simulated
  as logic (Icarus through d_cosim); its supply current is not in the supply figure, which
  covers the group, the reference, the four column sources and CDS stages and the switch
  drivers.
- The four channels' gains differ by about 0.5 % in the high range (model bench, chain
  spread), because the edge channel 0's INT sums 0.47 fF less than the inner channels'. The
  gain is not trimmed per channel.
- The noise figures are estimates from .noise (ngspice has no periodic noise analysis, and
  its devices are silent in transient).
- The gain is not trimmed and follows the MIM capacitance over corners (-11.6 % to +11.7 %).
- VALID stays low for 8 ms after a hold and after every range change. A faster recovery after
  a hold needs a preset of G (listed in signoff/pending as hold_g_preset, a project
  improvement, not a row of the specification).
- The low-range compensation switch's planted fault is caught by phase_margin at tt and
  fast_hot only; the range switch's fault is caught at every corner.
- The channel model has no G clamp (overload beyond INT's floor is not modelled), no step of G
  at a range change, and a single n Vt for M9 over each range.

Open items (signoff/pending, printed by CI): hold_g_preset, a weak PMOS that would park G
near VGMAX while EHOLD is closed, to shorten the lag after a hold at 1 % of full scale (0.74 ms
at tt, 4.6 ms at slow_cold, against the 8 ms blanking); and ci_cpu_quarter, CI's CPU time at
25.3 % of its cost before the cuts, where a quarter is asked (doc/failures.md). Both are
project figures, and no row of the specification is open.
