# Mourix row group: datasheet

Four-channel integrating current front end, one row group of a 32 x 4 electrochemical imaging
array, SKY130 (sky130A), 1.8 V. The row group (op-amp core and four channel columns, 96 x 81.7
um) is drawn; its characteristics below come from CI's `signoff run signoff/mourix.toml`, in
which the group is simulated from its extraction and the reference, columns, row loads and
drivers from their schematics (ngspice 45, kit models with the kit's ngspice settings). The
behaviour notes come from the design review's runs in runs/ (schematic, doc/design_review.rst).

## Function

Each channel holds its electrode E at VPOS and integrates the electrode's (anodic) current for
20 us on 100 fF (high range, RANGE = 0) or 1.1 pF (low range, RANGE = 1). A correlated double
sample of the integration node, read through an in-pixel follower and the column, gives

    OUT = VCL + I x 200 MOhm (high range),  VCL + I x 18.18 MOhm (low range),  VCL ~ 0.80 V

at 40 kS/s a channel, full scale 3 nA (high) and 33 nA (low) for 0.6 V.

## Pins (mx_top)

| pin | dir | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V analog supply (also the switch drivers) |
| VPOS | in | electrode potential, 0.9 V, from a low-impedance reference |
| E0..E3 | analog | electrodes (about 10 pF each) |
| CLK | in | 25.6 MHz bench clock (frame 640 clocks = 25 us) |
| RSTN | in | active low: every row in reset, SEL off, CLAMP on, VALID low; the regulation loops keep running |
| RANGE | in | 0 high range, 1 low range; sampled once a frame, applied to each row inside its own reset |
| HOLD | in | power-up electrode hold: ties every E to VPOS at once, without a clock |
| OUT0..OUT3 | out | CDS outputs of the selected row, valid while VALID is high; 1 pF load |
| VALID | out | high at slot clocks 17..18: OUT holds the slot's row |
| FRAME | out | high during row 0's slot; the first VALID after RSTN is row 0's |

## Characteristics (group extracted)

| parameter | tt | slow_cold | fast_hot | limit | source |
|---|---|---|---|---|---|
| gain error, high range | -0.66 % | -12.0 % | +12.0 % | 5 % at tt, 20 % | frame bench |
| gain error, low range | -0.19 % | -10.5 % | +11.3 % | 5 % at tt, 20 % | frame bench |
| INL, five points, high / low range | 0.03 / 0.08 % FS | 0.06 / 0.17 % FS | 0.04 / 0.06 % FS | 1 % FS | inl bench |
| electrode shift 1 % to 100 % FS, high / low | 0.16 / 0.20 mV | 0.24 / 0.54 mV | 0.14 / 0.16 mV | 10 mV | shift bench |
| electrode offset, sigma (40 samples) | 1.01 mV | | | 3 mV | offset bench |
| electrode offset, mean (no mismatch) | -0.01 mV | -0.90 mV | +0.94 mV | | offset bench |
| regulation-loop phase margin, worst | 61.0 deg | 63.9 deg | 62.0 deg | 45 deg | loop bench |
| crosstalk, aggressor at 2 x FS, high / low | 0.03 / 0.33 mV | 0.02 / 0.32 mV | 0.04 / 0.34 mV | 5 mV | crosstalk bench |
| CDS settling to 1 mV after 0.6 V | 157 ns | 180 ns | 130 ns | 300 ns | cds bench |
| CDS amplifier phase margin | 84.3 deg | 84.9 deg | 83.6 deg | 45 deg | cds bench |
| supply current (group, reference, 4 columns, drivers), high / low | 150.8 / 150.9 uA | | | 200 uA at tt | frame bench |
| reference start-up after a 10 us ramp | 0 us | 0 us | 0 us | 10 us | startup bench |
| input noise, high range, zero input (estimate from .noise) | 1.75 pA rms | 1.61 pA rms | 1.95 pA rms | 5 pA (stretch) | noise bench |
| integration capacitance at INT, high range | 99.9 fF | | | 100 fF | shift bench |

The gain's spread over corners follows the MIM capacitance (+15 / -13 % at its corners) and the
follower's gain; it is not trimmed.

## Behaviour to know

- **Current steps (G-E lag).** The regulation loop's compensation runs from G to E, so a change
  of input current moves G by n Vt ln(I2/I1) and that charge, Cc x dG, is drawn from the
  electrode rather than through the integrator: the first frames after a step read low, with a
  time constant Cc n Vt / I (Cc 0.15 pF high range, 0.64 pF low range). After the electrode
  hold opens, G reaches its working level in 9 us at full scale and 0.64 ms at 1 % of full
  scale (high range, tt; 4.6 ms at slow_cold, 1.5 ms at fast_hot): runs/hold_release_*. VALID
  stays low for 320 frames (8 ms) after a hold (HOLD_BLANK_FRAMES), which covers it.
- **Reset.** RSTN does not disturb the electrodes: data are valid from the first frame after
  the one in which RSTN rises, row 0 first.
- **Power-up.** Hold HOLD high and RSTN low while VDD ramps and for 10 us after (the reference
  settles within the ramp); release RSTN, then HOLD. HOLD must fall while RSTN is high: a hold
  that ends during a reset is not followed by the blanking. E is within a few mV of VPOS after
  the first integration at every corner (at most 1.1 mV, runs/r8_powerup_*).
- **Overload.** At twice full scale the G clamp limits the integrator's transistor to about
  200 nA; neighbours move by at most 0.34 mV, and the overloaded channel reads correctly again
  from the second frame after the overload (its first read is 62 mV low in the high range at
  tt, runs/r6_overload_*).
- **Range change.** Applied to each row inside its reset; the frame read after a change still
  holds the old range's data. The compensation switch moves G by about 0.5 mV, so at 1 % of
  full scale the first low-range frame reads 4.5 % of its own signal off (0.004 % of full
  scale), recovering with the lag's time constant (about 0.7 ms); at 50 % of full scale the
  first frame is within 1.4 % (runs/r9_range_tt). While RSTN is low the rows follow the
  RANGE pin, so a reset leaves them in the range asked for.

## Not yet characterised

The channel model and its agreement with the transistors, the sequencer's self-checking bench
and its synthesis and routing, and the noise of the clocked circuit beyond the .noise
estimate (at 1 % and 10 % of full scale as well as at zero input).

![frame bench, tt, high range](plots/frame_tt_high_range.png)

The plot (made by `make demo`, schematic, tt, high range) shows the four outputs around row 0's
read in the third frame, with VALID and FRAME.
