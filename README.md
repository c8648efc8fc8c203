# Mourix

Mourix is a four-channel integrating current front end for electrochemical and single-cell
imaging, on SKY130 at 1.8 V (1.7 to 1.9 V, 0 to 70 C). It holds four electrodes at a common
potential VPOS (0.9 V) and converts each electrode's current, picoamps to nanoamps, into a
sampled voltage at 40 kS/s a channel: 200 MOhm (166 dBOhm) in the high range (3 nA full
scale on 100 fF), 18.18 MOhm in the low range (33 nA on 1.1 pF). It is one row group of a
32-row, four-column array; the other 31 rows of each column are column loads here. Its core
is a four-way half-shared five-transistor op-amp: one non-inverting half and the tail are
shared by the group, one inverting half sits in each channel.

This release is the first cut of the whole circuit on transistors (schematic level, with
junction areas and estimated wire loads); nothing is drawn yet.

## Block diagram

```
 VPOS ─► mx_ota_nhalf (M1 PMOS diode, M2, tail M3 = 10 uA) ── VMIR, VCOM ──┐  shared by the group
                                                                          ▼  four channels:
 E[k] ─┬─ electrode (10 pF), its current leaving the node
       ├─► mx_ota_ihalf (M4 PMOS on VMIR, M5 on E) ──► G[k], clamped near VGMAX
       ├─◄ mx_integ: M9 lvt (gate G, source E, drain INT), reset PMOS VDD->INT, Cint (MIM),
       │            range switch + 1 pF MIM, Cc0 G-E, Cc1 G-E (low range) or G-VPOS (high),
       │            EHOLD switch E-VPOS (power-up hold)
       └─ mx_pixel: follower lvt (gate INT) ─ lvt transmission-gate select ─► COL[k]
 ─────────────── below the group, one of four columns; 31 row loads + 2 pF on each COL ────────
 COL[k] ─► mx_colsrc (cascoded sink, 16 uA) ; mx_cds: C_C COL->X, clamp X->VCL, 5T OTA
           (lvt), C_A OUT->N, C_B N->VSS, OUT-N shorted while clamped ─► OUT[k]
 mx_ref: constant-gm beta multiplier + start-up -> NB_TAIL NB_COL NB_CASC NB_CDS,
         VCL (replica of the CDS input, buffered), VGMAX (replica of M9 at ~200 nA)
 mx_seq (SystemVerilog; Icarus inside ngspice): CLK RSTN RANGE HOLD -> RSTB[31:0] SEL[31:0]
        RNG[31:0] COMP[31:0] CLAMP EHOLD VALID FRAME, to the switches through kit
        sky130_fd_sc_hd cells
```

OUT[k] = VCL + (reset level - signal level of INT) x 1.00, rising with the input current.
Timing (25.6 MHz clock): frame 640 clocks = 25 us, 32 slots of 20 clocks; in row r's slot,
SEL and CLAMP on at clock 0, CLAMP off at 8, reset at 9, VALID high at 17 to 19; each row
integrates 512 clocks (20 us). FRAME is high in row 0's slot; the first VALID after RSTN is
row 0's. RSTN holds every row in reset with the regulation loops running; HOLD ties the
electrodes to VPOS at power-up, and VALID then stays low for 320 frames (8 ms). RANGE is sampled once
a frame and applied to each row inside its own reset: data read in frame f were integrated in
the range taken in frame f-1.

## Results

Schematic figures (ngspice 45, sky130A kit models with the kit's ngspice settings, junction
areas and estimated wire loads; no extracted layout yet), from one `signoff run
signoff/mourix.toml` on these sources (verdict SIGNOFF OPEN: every failing item is on the
pending list); the split of vcl_stability into CLAMP on and off is from `signoff sim
signoff/mourix.toml vcl` at each corner. The channel model, the sequencer's self-checking bench
and the flow are not built yet.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| function_typical, gain error, high / low range | within 5 % at tt | +0.51 / -0.13 % | | | frame |
| function, gain error, high / low range | within 20 % | +0.51 / -0.13 % | -11.3 / -10.9 % | +14.0 / +12.0 % | frame |
| supply_current | <= 200 uA at tt | 150.7 uA | 126.5 uA | 192.5 uA | frame |
| inl, high / low range | <= 1 % FS | 0.141 / 0.035 % | 0.083 / 0.123 % | 0.188 / 0.056 % | inl |
| electrode_shift, high / low range | <= 10 mV | 0.62 / 0.67 mV | 0.67 / 0.96 mV | 0.67 / 0.69 mV | shift |
| electrode_offset, sigma of 40 samples | <= 3 mV | 1.23 mV | - | - | offset |
| phase_margin, worst of range x frac | >= 45 deg | 71.5 deg | 73.6 deg | 72.6 deg | loop |
| crosstalk, high / low range | <= 5 mV | 0.022 / 0.33 mV | 0.015 / 0.32 mV | 0.029 / 0.32 mV | crosstalk |
| cds_settling | <= 300 ns | 156.6 ns | 179.7 ns | 130.1 ns | cds |
| cds_stability | >= 45 deg | 84.3 deg | 84.9 deg | 83.6 deg | cds |
| reference_startup | <= 10 us | 0 us | 0 us | 0 us | startup |
| vcl_stability (project row), CLAMP on / off | >= 45 deg | 82.4 / 77.7 deg | 85.3 / 78.7 deg | 80.4 / 76.7 deg | vcl |
| input_noise (stretch; an estimate from .noise) | <= 5 pA rms | 1.76 pA | 1.62 pA | 1.96 pA | noise |
| sequencer_reset | 0 unknown outputs | 0 | | | seq (Icarus) |
| model_gain, sequencer_bench, flow_* | | not built | | | |

The planted fault (the reference's start-up devices left out) is caught by reference_startup at
every corner. The inl bench runs without mismatch, so its four channels are equal. What is not
met or not built yet is in signoff/pending, which CI prints. The design review's cases and
their runs: doc/design_review.rst. Datasheet: doc/datasheet.md. Design failures met on the way:
doc/failures.md.

## Use

Tools that the project needs, on the machine: ngspice 45 with d_cosim and Icarus's libvvp
(ivlng), Icarus Verilog 13, xschem, the sky130A kit under PDK_ROOT, Python 3.9 or newer, GNU
make, and `signoff`, the project's sign-off: its last line is its verdict, and only
`SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that all that failed is on the pending list).

The main job, the whole circuit at typical for two frames (high range; `RANGE=1` for the
low range), printing the four outputs of row 0's last read and drawing them to
build/demo/frame_tt.png (needs matplotlib), about ten minutes on one core:

    make demo

What CI runs (`.ci/run` installs what it uses and calls it): builds the schematics' netlists
and the sequencer from source, runs the measurement code's tests, and `signoff run` on every
configuration in signoff/, printing signoff/pending and each configuration's wall time:

    make check

## Layout of the sources

- xschem/ leaf cells (xschem schematics, netlisted by `make netlist` into build/xschem/)
- spice/ levels above: mx_channel, mx_group, mx_column, mx_colload, mx_top
- rtl/mx_seq.sv the sequencer; tests/seq/ its Icarus reset and range-change tests
- benches/ one ngspice deck per bench; benches/review/ the design review's runs
  (`make review-NAME CORNER=tt`, results in runs/); benches/pvt/ corner headers for them
- mourix/ measurement code (wrdata reading, five-point fit, gain, settling time) used by the
  benches' post scripts; tests/ its tests (`make test`)
- signoff/ the configuration, the locked limits' copy and the pending list
- doc/ datasheet, design review table, design failures, plots
