# Mourix

Mourix is a four-channel integrating current front end for electrochemical and single-cell
imaging, on SKY130 at 1.8 V (1.7 to 1.9 V, 0 to 70 C). It holds four electrodes at a common
potential VPOS (0.9 V) and converts each electrode's current, picoamps to nanoamps, into a
sampled voltage at 40 kS/s a channel: 200 MOhm (166 dBOhm) in the high range (3 nA full
scale on 100 fF), 18.18 MOhm in the low range (33 nA on 1.1 pF). It is one row group of a
32-row, four-column array; the other 31 rows of each column are column loads here. Its core
is a four-way half-shared five-transistor op-amp: one non-inverting half and the tail are
shared by the group, one inverting half sits in each channel.

The row group (the op-amp core and four channel columns), the column (sink and CDS stage) and
the reference are drawn in Magic, and each is signed off on its extraction; every row of the
whole chain is simulated on those three extractions and on the kit's switch drivers extracted
from their own layouts. One cell stays undrawn: the row loads, the other 31 rows' pixels of
each column, are schematic copies of the pixel that is drawn in the group, because extracting
124 more pixels would cost CPU that CI does not have (the notes of signoff/mourix.toml name
them, mx_pixel and mx_pixel_x30). The sequencer is taken through the kit's stock OpenROAD flow
to a routed block and checked in Icarus by a self-checking bench around a real-number model of
the channel, whose parameters come from block runs on the transistors at each corner.

## Block diagram

```
 VPOS ─► mx_ota_nhalf (M1 PMOS diode, M2, tail M3 = 10 uA) ── VMIR, VCOM ──┐  shared by the group
                                                                          ▼  four channels:
 E[k] ─┬─ electrode (10 pF), its current leaving the node
       ├─► INN[k] ─► mx_ota_ihalf (M4 on VMIR, M5 on INN, M6 cascode on VGMAX) ──► G[k]
       ├─◄ mx_integ: M9 lvt (gate G, source E, drain INT), reset PMOS VDD->INT, Cint (MIM),
       │            range switch + 1 pF MIM, Cc0 G-E, Cc1 G-E (low range) or G-VPOS (high),
       │            G clamp near VGMAX, EHOLD switch E-VPOS (power-up hold)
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

E[k] and INN[k] are separate ports of the group, joined by the level above (mx_top), so that a
bench can open each regulation loop there. OUT[k] = VCL + (reset level - signal level of INT)
x 1.00, rising with the input current. Timing (25.6 MHz clock): frame 640 clocks = 25 us, 32
slots of 20 clocks; in row r's slot, SEL and CLAMP on at clock 0, CLAMP off at 8, reset at 9,
VALID high at 17 to 19; each row integrates 512 clocks (20 us). FRAME is high in row 0's slot;
the first VALID after RSTN is row 0's. RSTN holds every row in reset with the regulation loops
running; HOLD ties the electrodes to VPOS at power-up, and VALID then stays low for 320 frames
(8 ms), as it does after every range change. RANGE is sampled once a frame and applied to each
row inside its own reset: data read in frame f were integrated in the range taken in frame f-1.

## Layout

Three blocks are drawn, each by a Magic script in layout/ (`make layout`, Magic in batch, the
shared drawing procedures in layout/lib.tcl), and each is signed off by its own configuration
in signoff/ (zero DRC errors in Magic and KLayout, an LVS match in netgen, its rows on the
extraction). The plots are drawn from the GDS by layout/plot.py and the floorplan by
layout/floorplan.py (`make layout-plot`).

| block | script | size | area (signoff figure) | configuration |
|---|---|---|---|---|
| mx_group, op-amp core and four channels | layout/mx_group.tcl | 96.0 x 82.74 um | 7943 um2 | signoff/mx_group.toml |
| mx_column, sink and CDS stage, one of four | layout/mx_column.tcl | 24.0 x 82.85 um | 1988.3 um2 | signoff/mx_column.toml |
| mx_ref, bias reference, VCL and VGMAX | layout/mx_ref.tcl | 124.1 x 42.6 um | 5291.4 um2 | signoff/mx_ref.toml |
| one row group with its four columns and the reference | | 124.1 x 208.2 um | 21188 um2 of blocks (group, four columns, reference) | (floorplan only) |

![floorplan of a row group](doc/plots/floorplan.png)

**mx_group** ![mx_group](doc/plots/mx_group_layout.png)

The op-amp core (96 x 24 um) lies along the bottom: M2 and the four M5 in one row and M1 and
the four M4 in another, each device in two fingers ordered d A B C D S S D C B A d (common
centroid, dummies at the ends), the four M6 cascodes and the tail M3 below. Each channel's G
and INN tracks run the full width of the core between shield tracks. Four channel columns of
24 x 55.7 um sit above it, the right two mirrored, with Cint, the range capacitor, Cc1 and Cc0
as MIMs over the devices and twelve horizontal buses along their bottom edge. The range
capacitor's bottom plate is INT: a VDD metal2 plane covers the follower and the select pair
under it, and a VSS metal3 strip with a metal4 strip over it stands on each side of every
channel's plate, the outer two included, so that the four INT nodes see alike surroundings.

**mx_column** ![mx_column](doc/plots/mx_column_layout.png)

24 um wide, so that four abut below the group's channel pitch (mirrored or not). The CDS
amplifier's input pair is interdigitated with dummies at both ends (d M1 M1 M2 M2 M2 M2 M1 M1
d); C_A and C_B are nine and two equal unit MIMs of 3.0 x 4.2 um in a common centroid, so that
the CDS gain, their ratio, keeps no perimeter or corner term. From the bus band up: the
cascoded sink, the amplifier's tail and its loads (d M3 M3 M4 M4 d), the C_A and C_B array,
the input pair with the auto-zero switch (N to OUT) below it and the clamp switch (X to VCL)
above, and C_C (11 x 11 um) at the top. C_C lies above the pair rather than beside C_A and
C_B, as the column's plan had it: the three do not fit side by side within 24 um, and with C_C
above and C_A, C_B below, X and N each reach their gates of the pair in a few microns.

**mx_ref** ![mx_ref](doc/plots/mx_ref_layout.png)

Three rows on a shared rail: the PMOS mirror row, every unit 8/4 in a common centroid about
the reference unit; the middle row with the beta multiplier (MN1 between two pairs of MN2
fingers), the bias diodes and the buffer's tail; and the lower row with the VCL buffer's load
mirror and input pair (A B B A A B B A), the start-up devices, the VGMAX replica (drawn as the
channel's M9) and the VCL replica of the CDS input. RS, RT and RK are 35 res_high_po segments
of 4.63 um side by side, with dummies between and at both ends; the bias capacitors lie over
the rows with their bottom plates tied to the vss rail.

## Results

Extracted figures are from the whole `.ci/run` on a clean clone of these sources with an
empty HOME (sources 16e583a, 8 cores): every block is simulated from its extraction, the
kit's switch drivers from their own layouts, and only the 31 row loads of each column from
the pixel's schematic, which is why signoff's status still reads "on the schematic" for the
rows whose benches hold row loads. Schematic figures are from `make schematic-record`
(runs/schematic.txt, sources 23abef9: benches/schematic.toml, every block on its schematic
with junction areas and the wire load estimates taken from the extraction). Both are ngspice
45 with the sky130A kit models and the kit's ngspice settings. The worst corner is the one of slow_cold and
fast_hot that comes nearer the limit.

| row | limit | schematic, tt | extracted, tt | extracted, worst corner | bench |
|---|---|---|---|---|---|
| function_typical, gain error, high / low range | within 5 % at tt | +0.11 / -0.47 % | -1.38 / -0.64 % | (tt only) | frame |
| function, gain error, high / low range | within 20 % | +0.11 / -0.47 % | -1.38 / -0.64 % | -10.0 % (slow_cold) / +11.7 % (fast_hot) | frame |
| supply_current, high / low range | <= 200 uA at tt | 149.3 / 149.5 uA | 149.7 / 149.9 uA | (tt only) | frame |
| inl, high / low range | <= 1 % FS | 0.161 / 0.061 % | 0.086 / 0.073 % | 0.139 % (fast_hot) / 0.129 % (slow_cold) | inl |
| electrode_shift, high / low range | <= 10 mV | 0.13 / 0.16 mV | 0.20 / 0.24 mV | 0.29 / 0.57 mV (slow_cold) | shift |
| electrode_offset, sigma of 40 samples (mean) | <= 3 mV | 1.36 mV (+0.18 mV) | 1.36 mV (+0.06 mV) | (tt only) | offset |
| phase_margin, worst of range x frac | >= 45 deg | 59.3 deg | 60.9 deg | 62.0 deg (fast_hot) | loop |
| crosstalk, high / low range | <= 5 mV | 0.03 / 0.31 mV | 0.03 / 0.31 mV | 0.03 / 0.33 mV (fast_hot) | crosstalk |
| cds_settling, on the whole chain's column | <= 300 ns | 158.7 ns | 163.6 ns | 191.8 ns (slow_cold) | cds |
| cds_stability | >= 45 deg | 84.3 deg | 84.3 deg | 83.7 deg (fast_hot) | cds |
| reference_startup | <= 10 us | 0 us | 0 us | 0 us (both) | startup |
| input_noise (stretch; an estimate from .noise) | <= 5 pA rms | 1.74 pA | 1.73 pA | 1.91 pA (fast_hot) | noise |
| input noise in use, 1 % / 10 % of full scale (record, estimate with M9's share) | | | 1.96 / 5.99 pA | 2.13 / 6.23 pA (fast_hot) | noise, `make noise-in-use` |
| vcl_stability (project row), CLAMP on / off | >= 45 deg | 83.6 / 78.8 deg | 83.2 / 79.8 deg | 81.6 / 78.6 deg (fast_hot) | vcl |
| int_cap (project row), INT capacitance | 98 to 102 fF at tt | 99.1 fF | 100.1 fF | (tt only) | shift |
| sequencer_reset | 0 unknown outputs | | 0 | | seq (Icarus) |
| mx_group: DRC, LVS, inl on the extraction | 0 errors, match, <= 1 % FS | | clean, match, 0.085 % | 0.135 % (fast_hot, high range) | signoff/mx_group.toml |
| mx_column: DRC, LVS, cds_settling on the extraction | 0 errors, match, <= 300 ns | | clean, match, 163.4 ns | 190.3 ns (slow_cold) | signoff/mx_column.toml |
| mx_ref: DRC, LVS, reference_startup on the extraction | 0 errors, match, <= 10 us | | clean, match, 0 us | 0 us (both) | signoff/mx_ref.toml |
| areas (figures) | | | 7943 / 1988.3 / 5291.4 um2 | | group / column / reference |
| flow_violations, routed sequencer, DRC and antennas | 0 | | 0 | | flow (OpenROAD) |
| flow_setup_slack, slow / fast Liberty | >= 0 ns | | 9.01 / 10.77 ns | | flow (OpenROAD) |
| flow_hold_slack, slow / fast Liberty | >= 0 ns | | 0.596 / 0.147 ns | | flow (OpenROAD) |
| model_gain, high / low range | within 2 % | | -0.89 / +0.14 % | -0.89 % (slow_cold) / +0.26 % (fast_hot) | model |
| sequencer_bench | 0 failures | | 0 | | seq (Icarus) |

Against the figures of the drawn group with its surroundings on their schematics (the
previous release): function_typical -0.66 / -0.19 %, inl 0.174 % FS worst, shift 0.54 mV,
offset sigma 1.01 mV, margin 61.0 deg, crosstalk 0.34 mV, cds 180.2 ns, noise 1.95 pA,
model_gain 0.57 %. The high range's gain at tt reads 1.4 % low (0.7 % before): over a
full-scale integration INT behaves as 101.8 fF (model bench, runs/model.txt), 1.7 % above the
int_cap row's 100.1 fF, where the previous release read 101.0 against 99.9 fF. The inl rows
moved with the range switch at the far plate and its shields (doc/failures.md); the offset's
sigma rose with the drawn columns (1.28 mV in their first run on the group) to 1.36 mV.
signoff notes that the vcl bench's operating point converged only by ngspice's fallback: with
RFB opened for the .ac, VFB is held only through the probe's path; the margins lie within
0.7 deg of a plain ngspice run of that deck with the extraction's device name. CI's own
cost: see Use.

The supply current and function_typical rows hold at typical only; int_cap (a project row) is
judged at typical, since the MIM's own corners move it by design. The flow rows are from
`signoff sim signoff/mourix.toml flow`. They stand in the tt column because the flow times its
own corners, ss_100C_1v60 and ff_n40C_1v95, each with a 5% derate, on the routed sequencer
(605 cells after synthesis, 6853 um2 of cells in a 20143 um2 die). The planted faults, each
a patch applied to a copy: the reference's start-up devices left out (reference_startup, every
corner); a via2 dropped from each channel's Cc0 bottom plate (lvs of signoff/mx_group.toml);
the low-range compensation switch's gates tied off (phase_margin, caught at tt and fast_hot,
not at slow_cold, where the margin stays at 46.9 deg); the range switch's gate tied to VDD
(electrode_shift, every corner); and CLAMP released one clock late (sequencer_bench). The two
switch faults change the layout script and the schematic together, so the extraction carries
them and LVS still matches. What is not
met or not built yet is in signoff/pending, which CI prints. The design review's cases and
their runs: doc/design_review.rst. Datasheet: doc/datasheet.md. Design failures met on the
way: doc/failures.md. Records outside CI: the corner crossings (`make crossings`,
runs/crossings_*), 20-sample mismatch runs of the start-up, CDS and VCL benches (`make
mismatch`, runs/mismatch_*), the design review's runs (`make review-NAME CORNER=...`), the
model bench at the three corners with its parameter files (`make model-params`, runs/model.txt),
the model's dense linearity sweep (`make model-sweep`, runs/model_sweep.txt), 50 full frames
of 32 rows on the model (`make model-frames`, runs/model_frames_tt.txt), the step of design
review R7 on the transistors and the model (`make r7-step`, `make r7-model`,
runs/r7_step_model_tt.txt), the noise at 1 % and 10 % of full scale (`make noise-in-use`,
runs/noise_in_use.txt), the range switch's leakage, drop and recharge (`make range-switch`,
runs/range_switch.txt), the CPU time of every CI job (`make cpu-time LABEL=...`,
runs/cpu_time.txt), the figures of two sources side by side (`make compare BASE=...`,
runs/compare_g1_*), the inl deck against a tight reference run (`make inl-convergence`,
runs/inl_convergence.txt) and the comparison of the redrawn schematics' netlists (`make
netlist-compare BASE=...`, runs/f4_netlist_compare.txt). The crossings add the process skews
sf and fs to the specification's corners, each at 1.7 V with the passives low and at 1.9 V
with them high, at 0 and 70 C; every row is met there, INL at most 0.2465 % FS.

## Use

Tools that the project needs, on the machine: ngspice 45 with d_cosim and Icarus's libvvp
(ivlng), Icarus Verilog 13, xschem, Magic 8.3, the sky130A kit under PDK_ROOT, Python 3.9 or
newer (3.11 for `make cpu-time`, which reads the configurations with tomllib), GNU make, and
`signoff`, the project's sign-off: its last line is its verdict, and only
`SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that all that failed is on the pending
list). The layout plot needs KLayout's Python module ($PYTHON_EXE); the demo's plot installs
matplotlib from PyPI into build/pylib. The sequencer's flow needs OpenROAD, Yosys with its
built-in read_slang, KLayout (the GDS is streamed by it) and the OpenROAD flow scripts under
FLOW_HOME, and takes about 2.5 minutes on two cores.

The main job, the whole circuit at typical for two frames (high range; `RANGE=1` for the
low range), printing the four outputs of row 0's last read and drawing them to
build/demo/frame_tt.png: 91 s of wall time on one core of the 8-core machine that made the
records here, from a fresh clone with an empty HOME (matplotlib's install included; sources
996be6a, schematic, gain 200.23 MOhm, +0.11 %):

    make demo

What CI runs (`.ci/run` installs what it uses and calls it): builds the schematics' netlists,
the three layouts, their LVS netlists and the sequencer from source, runs the measurement
code's tests, and `signoff run` on every configuration in signoff/ side by side, printing
signoff/pending and each configuration's wall time. On a clean clone with an empty HOME on an
8-core machine, the whole `.ci/run` took 390 s of wall time and 2370 CPU-seconds (39.5
CPU-minutes, user and system) on sources 16e583a, against 2581 s and 18,403 CPU-seconds (306.7
CPU-minutes) for the sources before the cuts (3f77738) on the same machine on the same
day: 12.9 % of the CPU time. Counted from each job's tt run one at a time (`make
cpu-time`, runs/cpu_time.txt), which does not share the cores, the sum is 3111 s against
12,305 s, 25.3 %; that figure stays in signoff/pending as ci_cpu_quarter. On 2 cores the
whole run would need about 20 minutes of wall time at this machine's speed (an estimate from
the CPU time, not a run).

    make check

## Layout of the sources

- xschem/ leaf cells (xschem schematics, netlisted by `make netlist` into build/xschem/)
- spice/ levels above: mx_channel, mx_group, mx_column, mx_colload, mx_top
- layout/ the three blocks' Magic scripts, their shared procedures (lib.tcl), the plot and
  floorplan scripts
- rtl/mx_seq.sv the sequencer; rtl/mx_channel_model.sv the real-number channel model;
  tests/seq/ the sequencer's Icarus reset test and its self-checking bench around the model
  (`make seq-test`), with the model's parameters at tt (generated by `make model-params`)
- benches/ one ngspice deck per bench and the bench definitions (benches.toml, inl.toml);
  benches/model/ the model bench's block decks and its Icarus testbenches;
  benches/schematic.toml, crossings.toml, mismatch.toml and records.toml for the records;
  benches/records/ decks run on the extracted group for records; benches/review/ the design
  review's runs (results in runs/); benches/pvt/ corner headers
- mourix/ measurement code (wrdata reading, five-point fit, gain, settling time, the model's
  parameter fits and its bench, the sweep, the datasheet's curves) used by the benches and the
  records; tests/ its tests (`make test`) and the planted faults
- flow/ the sequencer's OpenROAD configuration, SDC and the script that runs it and reads its
  figures (`make flow`, into build/flow/)
- signoff/ the four configurations, the locked limits' copies and the pending list
- doc/ datasheet, design review table, design failures, plots
