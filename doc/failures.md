# Design failures

Each failure met while designing: what failed, its cause, its fix. Figures are from schematic
simulations (ngspice, sky130A kit models) unless a note says otherwise.

## Reference (mx_ref) and column sink (mx_colsrc)

- **Column sink below 13 uA at slow_cold.** With NB_COL a plain unit diode the sink gave 12.66 uA.
  Cause: the sink runs at Vds 0.2 V against the diode's 0.64 V, which loses 5% at L = 2. Fix:
  the unit in mx_ref is cascoded like the sink (NB_COL is the cascode's drain): 13.7 uA.
- **VCL too low (0.708 V)** after the replica was matched to the wider CDS input device, whose
  Vgs is lower. Fix: the replica's resistor lengthened (RT 55 um): 0.800 V at tt.
- **VGMAX replica current too high** (486 nA in place of about 200 nA) with a 0.8/2 PMOS source,
  from the narrow-width effect. Fix: 0.42/4: about 215 nA at tt.
- **Bias spread over mismatch** (VCL sigma 16 mV, sink sigma 4.5%) with an 8 um2 core pair and
  8/2 mirrors. Fix: four times the area: 8.7 mV and 2.9% (20 seeds at tt).
- **VCL buffer too slow** for a load of four 1.2 pF inputs: a falling column dropped VCL by
  240 mV and it took 350 ns to recover; the class-A follower only sources its tail (17 uA) where
  that load needed about 34 uA. Fix: inputs 24/0.5 and 1 pF on VCL, with the real CDS input
  (about 7 uA of clamp current). VCL's settling within 100 ns is still open (116 ns at tt,
  241 ns at slow_cold with the real CDS stages): see the design review table, R1.

- **Start-up device outside the kit model at ss.** MS1, a pfet 0.42/20, fails the BSIM4
  parameter check at ss (Pclm negative); sign-off's runs skip that check, plain ngspice stops.
  Fix: L = 15, which the model accepts at every corner; the start-up still passes at all three.
- **Reference drawn: notches in the n-well.** Magic and KLayout reported nwell.2a (and hvi.5) all
  along the PMOS mirror row and the buffer's load mirror. Cause: the row's well rectangle ended
  0.01 um above the well that the generator draws round each device, which left slivers between
  them. Fix: the row wells are drawn 0.2 um beyond the devices' own. The n-tap at the block's
  left edge had the same cause (diff/tap.10) and now starts 0.2 um inside the well.
- **Reference drawn: bias caps against the MIM rules.** The first placement had the bottom-plate
  vias under the capm (capm.8) and the top-plate islands 1 um from the next cap (capm.11 asks
  1.34 um, met3.3d 0.4 um from a wide plate). Fix: the caps sit above the vss rail's via stacks
  and 3.28 um apart, each island 1.34 um clear of both caps. LVS then found CL's bottom plate
  open, because CL lies over the vdd part of the shared rail where there is no stack. Fix: a
  metal3 strip joins all five bottom plates.
- **VCL 10 mV lower with the mirror drawn in equal fingers.** The PMOS bias units were 16 um
  single fingers and MPR four fingers of 10 um, so their current ratio differed from 2.5
  through the width effect, and RT had been sized on that. Drawn as 8 um fingers throughout
  (schematic nf = 2 and MPR nf = 5, and RS, RT, RK in equal 4.63 um segments) the startup
  bench at tt gives VCL 0.790 V in place of 0.800 V, on the schematic and on the extraction
  (signoff sim signoff/mx_ref.toml startup); NB_TAIL, NB_COL, NB_CASC and NB_CDS move by less
  than 1 mV. No fix: RT cannot take the 2 kOhm more that 0.800 V would need without a segment
  of another length.
- **vcl bench void on the drawn reference.** The bench opens the buffer's loop with
  `alter r.xref.rfb`, but the extraction renumbers devices (RFB becomes R75), so ngspice stops
  with "no such device" and vcl_stability is not measured (signoff sim signoff/mourix.toml vcl,
  tt). A copy of that run's deck with the renumbered name gives 82.5 and 79.5 deg (CLAMP on
  and off, extracted reference, tt). Fix: RFB, the metal-1 tie from VCL to VFB, is the only
  metal-1 resistor in the bench's netlist (the extraction keeps it as R75 between VCL and
  vfb), so the bench opens it by its model, `altermod sky130_fd_pr__res_generic_m1
  rsh=1e12`, which reaches it under any instance name, schematic or extracted: 83.2 and
  79.8 deg (CLAMP on and off, signoff sim signoff/mourix.toml vcl --corner tt, every block
  extracted).
- **CDS output out of room at fs, 1.7 V, 70 C with the passives low.** The inl bench read
  0.684 / 0.809 % FS (high / low range) there and the cds bench 399.9 ns, against 0.077 /
  0.068 % FS and 161.8 ns at tt (signoff sim benches/crossings.toml inl cds, every block
  extracted). The full-scale read fell short in both ranges. Operating points at the
  full-scale read (schematic) showed the cause. OUT reached 1.52 V at VDD 1.7 V, where the CDS
  OTA's PMOS load M4 had 0.18 V across it against a Vdsat of 0.22 V, and its falling gain bent
  the top step and slowed the rising step's settling. The sink's cascode was also just out of
  saturation with COL at 0.30 V, but COL itself stayed within about 0.1 % FS of a straight
  line. The top was short because INT swings about 0.68 V with the MIMs low and VCL stood at
  0.856 V in place of 0.790 V, since the replica's drop across RT follows the beta
  multiplier's current, which goes as 1/R^2. Fix: RT shortened from ten segments to seven (the
  three freed segments stay in the array as dummies), so VCL is 0.694 V at tt, 0.701 V at
  slow_cold and 0.746 V at fs_low_hot (extracted). At slow_cold the design review's R12 window
  deck (benches/review/r12_cds_window.sp, schematic) gives at least 0.177 V across the CDS
  tail against 0.15 V, every OTA device at least 96 mV above its Vdsat and 0.18 mV of follower
  error, and the VCL buffer's tail stays 70 mV above its Vdsat (schematic). Every crossing of
  benches/crossings.toml then reads at most 0.246 % FS and 195 ns, fs_low_hot 0.149 / 0.218 %
  FS and 130.6 ns, fs_low_cold 0.091 / 0.157 % FS and slow_rclow 0.203 / 0.153 % FS (every
  block extracted). Attempts, each a hand run of the inl bench's deck at fs_low_hot (high /
  low range) with the group extracted and the reference and column on their schematics: this
  design 0.737 / 0.859; RT of eight segments with the loads M3 and M4 at 32/2, 0.165 / 0.233;
  RT of eight alone (column extracted), 0.244 / 0.320; RT of seven with the loads at 16/2,
  0.158 / 0.227, at 24/2, 0.124 / 0.189, at 32/2, 0.108 / 0.171, and at 48/2, 0.093 / 0.156.
  The loads stay at 16/2, because each step that straightens the OTA's top raises the high
  range at sf, 1.7 V, 0 C with the passives low: 0.237, 0.244 and 0.247 % FS with the loads at
  16, 24 and 32 um in the same runs. There INT alone reads 0.224 % FS and COL 0.259 % FS
  (column extracted), and the CDS stage's slight compression at the top is what keeps the
  output at 0.246 % FS, the narrowest margin of the crossings. An input pair of 12/1 with the
  loads at 32/2 and C_A of 11 units (the pair's depletion capacitance makes the input
  divider's ratio rise by about 1 % over the swing) gave 0.093 / 0.156 % FS at fs_low_hot but
  0.252 % FS at sf_low_cold, and was set aside. RT of six segments was not taken, because the
  tail's Vds at slow_cold would fall to 0.155 V and VCL to 0.658 V at fast_hot, next to the
  startup bench's 0.65 V floor. VCL keeps its dependence on R, since the drop across RT tracks
  the tail's own overdrive (0.12 V of Vdsat at fs_low_hot against 0.08 V at slow_cold). The
  high range at the specification's corners moved from 0.077 to 0.090 % FS at tt, 0.058 to
  0.072 % FS at slow_cold and 0.125 to 0.141 % FS at fast_hot for the same reason (every block
  extracted).

## Op-amp halves, integrator, group

- **G clamp did not clamp.** The clamp's PMOS mirror was a standard pfet 1/2 whose source-gate
  drop (about 1 V) put the sense node below VPOS, so the sense copy of M9 could not conduct; G
  ran to 1.71 V, 0.2 V above VGMAX, in a low-range overload. Fix: an lvt PMOS mirror 2/1
  (0.68 V at 1 uA, slow_cold): G stays within about 20 mV of VGMAX.
- **Systematic offset too large** (E - VPOS -5.4 mV at tt, -7.3 mV at slow_cold) with M2 and
  M5 at 20/2. Cause: M5's drain sits about 1 V (at G), M2's about 0.35 V (at VMIR); a short
  device with low output resistance turns that into input offset. Fix: 10/4: mean -2.8 mV.
- **Mean offset still -2.7 mV at tt** (-3.8 mV at slow_cold, -1.8 mV at fast_hot) with the halves at
  10/4. Cause: M5's drain at G (1.32 V) against M2's at VMIR (0.63 V) at tt; from the operating
  point's gds and gm the NMOS pair accounts for about 2.5 mV, the PMOS pair (M4 Vsd 0.48 V,
  M1 1.17 V) for about 0.4 mV. Attempts, each at tt / slow_cold / fast_hot on the offset bench
  with no mismatch: M4 alone wider (10.5 um) -0.32 / -1.57 / +1.04 mV, which only shifts the
  corners together; all four halves at 20/8 -3.3 / -4.5 / -2.1 mV; an lvt cascode on M5 with its
  gate at VGMAX -1.3 / -2.1 / -0.5 mV (M5's drain still 0.25 V above VMIR); a standard nfet
  cascode 1/2 -0.37 / -1.25 / +0.52 mV. Fix: that cascode (M6) with M4 0.8% wider than M1
  (10.08 um, two fingers of 5.04): +0.02 / -0.89 / +0.99 mV. It costs phase margin, because G's
  output resistance rises and its pole moves below the crossing: the worst margin at tt fell
  from 72.1 to 61.5 deg (full scale, high range). The electrode shift fell from 0.62 to 0.13 mV.
- **Noise deck had no operating point.** In the integrating state at zero input INT floated on
  leakage (0.77 V), E was pulled off VPOS and G sat at the clamp. Fix: the .noise operating
  point is taken in the reset state, and the integrate-and-dump window is applied to it.

## Pixel, CDS stage, column

- **Pixel select dropped 18-22 mV** at the top of the column window with a W = 4 transmission
  gate (both devices weak there, with body effect). Fix: 16/0.35 each: 8.4 mV worst.
- **CDS amplifier gain 48** (inputs 12/0.5, loads 8/1): the CDS INL reached 0.15% at slow_cold
  with VCL 0.85 V. Cause: the output conductance of short lvt devices. Fix: inputs 24/1, loads
  16/2: gain 65, INL at most 0.11%.
- **Chain gain 0.957 in place of 1.** The CDS input attenuation alpha came out 0.88, not 0.96:
  the input device's gate capacitance is only partly carried along by the tail. Fix: C_B from
  41 fF to 56 fF: chain gain 0.999 at tt.
- **Clamp and auto-zero switches too weak at slow_cold.** The minimum kit transmission gate
  (0.42/0.15) measured 78-430 kOhm at VCL (narrow-device threshold with body effect); X settled
  slowly and the error followed the signal (INL 0.12%). Fix: lvt 1/0.35 gates, at most 8.3 kOhm.
- **CDS bench started from the wrong switch state.** Sources with both a dc value and a PWL:
  ngspice 45 takes the dc value for the transient's operating point too. Fix: PWL only.
- **CDS settling at fs, 1.7 V, 70 C, low passives** (crossing fs_low_hot, schematic): 551 ns
  against 300 ns (runs/crossings_fs_low_hot_cds), the rising step taking 466 ns. The CDS output
  settles to 1.46 V there, with VCL at 0.87 V, so its PMOS load keeps too little Vsd with slow
  PMOS at 1.7 V. The same ceiling compresses the inl bench's full-scale reads at that crossing.
  It is not mended yet, since it lies in the column stage.

## Whole chip and sequencer

- **Frame bench's supply figure not measured.** The deck took half the supply from v(vdd),
  which was not saved. Fix: the bench's supply is passed to the control section by .csparam.
- **Frame curvature missed by the INL bench.** The whole chip's four-point reads bent about
  three times more than the INL bench's five points. Cause: the charge Cc x dG of design review
  R7 within and across frames. M9's drain falls 0.6 V over a full-scale integration, so G rises
  about 5 mV to keep its current, and that charge (0.8 fC of 60 fC at full scale) comes from the
  electrode. During the 4.96 us reset G returns with tau = Cc nVt / I, which is complete at full
  scale and not at 1/3 of it (5 us), so the second frame starts from another G than the
  operating point that the bench started from. Fix: the INL bench reads each point in its second
  frame: 0.182% at tt, high range, against 0.181% from the whole chip's reads (both schematic).
  A longer M9 (L = 1 and 2 um) bent the reads more, through its larger gate capacitance.
- **INL bench wrote no records.** `wrdata inl_$&k.txt` is not a valid ngspice file name
  expression (the variable swallowed `.txt`). Fix: the name is built in a string variable.
- **Sequencer outputs unknown after reset in Icarus** when RSTN started at 0 with no edge: an
  asynchronous reset written as `negedge RSTN` acts only on an edge. In the chip and in ngspice
  RSTN starts unknown and falls to 0, which is an edge; the reset test now drives it the same
  way (unknown, then 0 before the first clock), and reports no unknown output.
- **VALID blanking after an electrode hold too short.** 128 frames (3.2 ms) did not cover the
  time G needs to reach its working level after the hold opens at 1% of full scale in the high
  range: 4.8 ms at tt, 6.1 ms at slow_cold (runs/hold_release_*). Cause: the charge Cc x dG
  comes from the electrode current alone (design review R7). Fix: 320 frames (8 ms).
- **Supply current read 150.7 uA under sign-off and 163.4 uA in hand runs of the same deck.**
  Cause: the hand runs (make demo, make review-...) started ngspice without the kit's start-up
  file, which sets HSPICE-compatible reading of W with nf (ngbehavior=hsa); sign-off uses it.
  Devices with fingers were then simulated with other sizes. Fix: every hand run folder gets
  the kit's spinit as .spiceinit; the demo now gives 150.7 uA and +0.51 %, as sign-off does, and
  every review run was made again.

## Drawn group and its sign-off

- **Channel tracks coupled in the op-amp core.** With the G and INN tracks of neighbouring
  channels side by side, each coupled 6.5 to 7.8 fF to the next, and G and INN totals differed
  by up to 24% between channels. Fix: every channel track between two shield tracks (VSS in
  the NMOS rows, VDD in the PMOS row): G within 1.2% and INN within 1.8% between channels, no
  cross-channel pair above 0.66 fF, for 1 um more core height.
- **M4 off the grid.** Two fingers of 5.035 um snap to 5.04 um in the generator. Fix: the
  schematic takes M4 = 10.08 um, which LVS matches exactly.
- **Channel column taller than planned.** The MIM generator's bottom-plate via column (its
  ear) at the kit's end spacing made the column about 1.8 um taller. Fix: end_spacing 0.25,
  which keeps the 0.4 um metal4 spacing between plates (the layout script's mim proc).
- **Column line coupled to the electrode** (1.69 fF) where COL passes the Cc0 and Cc1 plates.
  Fix: COL on metal1 under a metal2 shield tied to VDD there: 0.23 fF.
- **INT above 100 fF once drawn.** The extraction gave 108.0 fF (11.3 fF of wiring against the
  schematic's 3 fF estimate), and the low range 1155.7 fF. Fix: Cint 13.2 x 3.08 to 12.03 x
  3.08 um and CRNG 21.58 to 20.55 um wide: 99.9 and 1098.5 fF extracted at tt. About 0.084
  fF/um2 of the wiring that Magic extracts lies between each MIM's metal4 and its metal3 plate,
  where the MIM's own top plate should shield it: roughly 3.4 fF on INT and 40 fF in the low
  range are probably counted twice, so silicon may integrate on a few percent less than the
  extraction says. The sizes follow the extraction, which sign-off simulates.
- **Frame bench void on the extracted group.** It read v(xtop.xgrp.xch3.int), an inner net two
  levels down, which sign-off does not map into the flat extraction (one level, as
  v(xgrp.xch0.int), is mapped). Fix: the reset-level check of design review R2 moved to the INL
  bench, where the group is instantiated at the top.
- **Planted start-up fault voided the run** in place of failing it: the start-up bench's new
  release figure measured v(xref.su), a net that the fault deletes, and a missing vector is an
  ngspice error. Fix: a 1 TOhm resistor from xref.su to ground in the bench keeps the net
  defined; the fault now ends in settle_us = 1000.
- **inl row failed in the kind analog configuration** with "no layout yet" for the reference,
  the column blocks and the pixel, which that configuration listed as cells without layout.
  Fix: those are not listed there; the INL deck includes their netlists itself, so the row is
  judged on the extracted group.

- **Low-range INL at the process skews.** With the range switch a PMOS between INT and the
  range capacitor's top plate (6/0.5, n-well at VDD), the low range read 2.59 % FS at sf, 1.7 V,
  0 C with the passives low and 0.79 % FS at ss there (inl bench, extracted). Cause: at the
  read the switch's source sits near 1.0 V, and the body effect leaves it in weak inversion,
  55 mV and 18 mV across it. Fix: the switch moved to the capacitor's far plate, a PMOS 2/0.5
  from that plate to VDD with its source and well at VDD (gate at 0 V, no body effect), the
  capacitor's bottom plate on INT, and a PMOS tie from the far plate to INT in the high range:
  0.19 % FS at sf and 0.26 % FS at ss with 0.19 mV across the switch. An NMOS from the
  bottom plate to VSS was weighed first and set aside, because its off-state leakage with
  INT's 1.3 to 1.9 V across it at fast_hot is 3 to 5 pA in the kit's models (about 2 pA of
  which is ngspice's 1 pS gmin at the drain), against 1 pA allowed.
- **Neighbouring channels coupled through the range capacitor.** With INT on the range
  capacitor's bottom plate, its bottom-plate ear coupled 2.5 fF to the next channel's INT
  (channels 1 and 2, ears facing) and 1.2 fF to its G (extraction), 1 to 2.5 % of full scale
  in the high range. Fix: the capacitor 0.5 um in from the column's right edge and at most
  20.95 um wide, a vss metal3 strip between neighbouring plates, 1.34 um from each cap layer,
  and a vss metal4 strip over it joined to Cint's ear. No cross-channel pair on INT is now
  above 0.05 fF. The column grew 0.64 um in height for the range capacitor's lost width.
- **Splitting the plates broke DRC.** With Cint's bottom plate on VSS and the range
  capacitor's on INT, the two plates needed 1.34 um between each cap layer and the other
  plate (capm.11, capm.2b_a), the via3 procedure widened the 0.35 um metal3 strip past that
  distance, a metal3 joint to Cint's plate left a 0.14 um notch beside its ear (met3.3c), and
  the range switch's and the tie's n-wells stood 0.015 um apart (nwell.2a). Fix: Cint's l at
  most 2.85 um, its plate fed by a metal3 riser from the VSS bus, the strip's via3 drawn as a
  bare cut, and one n-well over both devices.
- **High-range INL rose to 0.43 % FS at sf, 1.7 V, 0 C, low passives** with the new switch
  (inl bench, extracted; 0.136 % FS before). Two causes, found by moving couplings of the
  extracted netlist one group at a time: the electrode's metal2 trunk under the range
  capacitor coupled 2.1 fF from E to INT, so each reset's step of INT kicked E and the
  loop's slow recovery took charge from the next integration, most at low currents; and a
  tie of 1/0.5 put 1.5 fF of channel capacitance that varies with INT's level on INT. Fix:
  the trunk on metal1 under a VDD metal2 shield where it passes the capacitor (E to INT
  0.58 fF) and the tie at 0.42/0.35: 0.198 % FS.
- **The channel model 2.3 % below the chain in the high range** (model bench, extracted
  group, tt: -2.285 %, -2.20 % at slow_cold, limit 2 %), and the four channels' chain gains
  0.94 % apart. Cause, found by saving INT, G, the follower's source and COL around SEL in the
  chain run and by removing couplings from the extracted netlist: with the range capacitor's
  bottom plate on INT, that plate lay over the follower and the select pair with no metal2
  between, 1.6 fF from INT to the follower's source and 0.94 fF to COL. At SEL the source
  falls from where it floated during the integration to the signal level, 0.96 V at full
  scale and 0.49 V at zero, and INT followed by 18 mV more at full scale than at zero: a gain
  term of about 3 % that the model's read-out run, with the pixel on its schematic and INT
  on a lumped capacitor, does not see. The edge channels had a shield on one side of their
  range plate only, so their INT was 1 fF smaller. Fix: a VDD metal2 plane over the follower
  and the select pair, cut into strips under 3 um (met2.3b); the source and COL joins moved to
  the strips' lower ends, below the range plate and under Cint's VSS plate; VSS shields on
  the outer side of the edge channels' range plates, the plates 20.5 x 23.1 um so that they
  fit inside the 24 um pitch (the group 0.4 um taller); Cint 8.52 x 2.85 um for the plane's
  3.5 fF. Extracted INT to the source 0.42 fF and to COL 0.32 fF; model bench -0.889 % at tt
  and slow_cold, -0.256 % at fast_hot; int_cap 100.1 fF at tt; chain spread 0.52 % at tt,
  left because channel 0's INT is still 0.47 fF below the inner channels' (0.33 fF of it to
  VSS, with no mirror-image cause found in the extraction).
- **INL above 0.25 % FS at the low-supply crossings with the passives low** (inl bench,
  extracted group, limit 1 %; runs/crossings_*_inl): low range 0.337 % FS at fs, 0 C, 0.260 %
  at ss, 0 C, 0.283 % at sf, 70 C, and both ranges at fs, 70 C (0.818 and 0.943 % FS). Cause:
  not the range switch (0.13 to 0.19 mV across it) but the read-out at the top of its window.
  At fs_low_cold INT is linear to 0.04 % FS and COL to 0.10 %, while COL reaches 0.30 V at full
  scale and the column sink's cascode leaves saturation; at fs_low_hot INT and COL are as
  linear and the CDS output, 1.52 V at full scale, takes the rest (see the CDS stage's note).
  The old switch hid part of it in the low range, because its drop grew at the end of the ramp
  (4.7 mV, 0.087 % FS at fs_low_cold), and the high range showed it before (0.325 % FS at
  fs_low_cold, 1.094 % FS at fs_low_hot). Attempts at fs_low_cold, low range, extracted
  netlist: this design, 0.337 % FS; the range capacitor 2.9 % larger (INT's end 1.043 V in
  place of 1.026 V), 0.273 % FS; 4.9 % larger (1.054 V), 0.243 % FS. Neither larger capacitor
  is kept, because it would move the low range's gain by about -3 and -5 % at tt. Best figures
  kept: those above.

## Drawn column and its sign-off

- **MIM array refused by DRC** (drc of signoff/mx_column.toml). The first array held the eleven
  units (2.38 x 5.26 um) in five columns of three rows, with 0.3 um between bottom plates and
  each via2 under its capm. The kit asks 1.2 um between unrelated bottom plates (capm.2b), 1.2
  um from other metal3 to a bottom plate and 1.34 um to a capm (capm.2b_a, capm.11), and no
  via2 under a capm (capm.8). Five columns at that spacing do not fit 24 um beside the risers.
  Fix: units of 3.0 x 4.2 um in three columns of five rows with the corners empty, each bottom
  plate reached by a via2 beside its capm.
- **VDD shorted to CLAMPB** (lvs of signoff/mx_column.toml). The tap of MCP's ring was drawn on
  metal1 across the switch's top gate pad. Fix: the ring is tapped from its bottom bar.
- **Input pair's dummies left unmatched** (lvs of signoff/mx_column.toml). Their gates were on
  VSS and both strips on T, and LVS drops only a device whose gate, source and drain share one
  net. Fix: each dummy's gate is tied to its outer strip (T).
- **Load gates open from D1** (lvs of signoff/mx_column.toml). The metal2 drop from the gate
  bar came down beside the end of the D1 track, not on it. Fix: the track runs on to the drop.
- **Loop probe lost on the extraction**, found by reading the extracted netlist. The cds bench
  opened the net tie by its instance name, r.xcol.xcds.rlp, which the extraction renumbers.
  Fix: RLP is a square of metal4 (res_generic_m4), the only metal-4 resistor in the cds bench,
  and the bench opens that model with altermod. A metal-4 resistor added to any block of that
  bench would be opened with it. `signoff sim signoff/mx_column.toml cds --corner tt` gives
  84.26 deg on the schematic (--schematic) and 84.30 deg extracted. A copy of the extracted
  run's deck without the altermod line reads 360 deg at 3.1 GHz, so the line does open the
  loop.
- **Mirrored columns broke the metal3 spacing** (four abutted columns in both orientations,
  the kit's KLayout deck and Magic's full rules). Abutted as drawn the joints were clean, but
  two columns mirrored against each other, as the group mirrors its right two channels, put
  their VDD risers 0.18 um apart (met3.2 asks 0.3 um). Fix: the VDD riser moved from 23.72 to
  23.65 um, which leaves 0.32 um across that joint.

## Channel model and its bench

- **Model's zero output 26 mV low** (tt, high range) against the whole chain, with its gain
  within 0.7 %. Cause: the read-out block run drove INT through 1 kOhm, so it missed the kick
  that INT takes when the follower turns on with SEL (the follower's gate charge on 100 fF);
  the chain's signal sample sits that much lower. Fix: in the block run INT is the range's
  capacitance set through a transmission gate that opens before SEL rises, each swing taken
  from INT just before SEL, and the read-out's parameters are taken for each range: the zero
  output now agrees within 2 mV.
- **INT step at the reset's release** (21.7 mV in the high range at tt) read as a negative
  leakage of 106 pA. Fix: the step is a parameter of its own, the leakage is taken from the
  dark channel's slope after it.
- **No INT floor in the low range**: at twice full scale INT still falls by 11 mV in the last
  2 us of the integration, so the first test (INT flat within 2 mV) failed. Fix: a floor for
  each range, accepted once the fall has slowed to a fifth of its start.
- **Stimulus edges lost**: the read-out deck's PWL times printed with six digits merged edges
  1 ps apart, and INT fell during some reads. Fix: each waveform is built in time order, nine
  digits, and its times are checked to rise.
- **Icarus**: a string parameter passed on to the model's typed string parameter did not bind
  ("Unable to bind variable"), so the model's PARAMS is an untyped parameter; an automatic
  function variable with an initialiser (`int stage = f / N;`) made vvp crash with a
  segmentation fault in the full-frame testbench, so it is assigned on its own line.
- **The compensation-switch fault is not caught at slow_cold**: with both gates of the
  low-range compensation switch tied off, the loop's margin at full scale in the low range
  falls to 36.3 deg at tt and 36.2 deg at fast_hot, but stays at 46.9 deg at slow_cold
  (CI's fault runs, every block extracted). The fault stays in, caught at two corners; a second circuit fault, the range
  switch's gate tied to VDD, is caught by electrode_shift at every corner (about 45 mV).
- **A reset could corrupt the blanking** (found by reading, not in a run): RSTN cleared slot, row
  and run at once, and they fed the registers without reset, so a reset falling just before a
  clock edge could lose a range change's blanking or capture any count. Fix: slot and row are
  cleared by the clock, and those registers see RSTN only through live, a clocked copy of the
  released reset; the sequencer bench and reset test pass unchanged.

## Benches and CI time

- **CI over its time limit on a slower machine.** The whole run took 724 CPU-minutes there, and
  both whole-chip frame runs at tt passed their 60-minute limit. Cause: the inl deck and the
  model's block decks capped their step at 2 ns (0.5 ns in the read-out deck) over whole frames,
  about 23,000 steps a point where about 1,200 do; the frame bench simulated the 30 idle rows of
  every column load one by one and the load row's kit OR tree (104 transistors), and its device
  evaluation was 72% of its time. Fix: reltol 1e-4 with a 50 ns cap (10 ns in the read-out deck),
  steps cut at the sources' corners, KLU; the idle rows merged into one pixel at m=30 on the kit
  devices; the OR taken in the logic. Every figure stayed within its resolution
  (runs/compare_g1_blocks.txt, runs/compare_g1_frame.txt, on the group's extraction with the
  other blocks on their schematics), except the two below. The CPU time, counted from the tt
  runs: see the next note.
- **CI back above a quarter once the column and reference were drawn.** With every block
  extracted and the kit's cells from their layouts, the frame bench took 910 CPU-seconds at tt
  (both ranges) against 1713 before the cuts, and the whole run 4267 s against 12,305 s
  (runs/cpu_time.txt, both records made on one day on one 8-core
  machine): 35 % of it, not 25 %. Cause, found with ngspice's counters on 5 us of the frame
  deck at tt: the kit buffer at the CLK pin switched at every clock edge, and with it the run
  took 28,826 Newton iterations and 23.9 s of device evaluation, without it 11,738 and 10.4 s
  (10 us of the deck: 74 s of CPU against 32 s). The extracted columns' split fingers and
  dummies cost about a third more than the columns' schematic. Fix: the digital pins go
  straight into the sequencer's logic, as its other cells do; the four pin buffers leave mx_top. At tt the
  gain moves by -0.026 % (high) and -0.017 % (low), within the 0.1 % resolution, and the supply
  by -0.26 uA; at fast_hot by -0.013 and +0.007 % and -0.45 uA (frame bench with and without
  the buffers, signoff sim and CI). The supply's step is the pin buffers' own current, which
  lies outside the supply row's definition (group, reference, four column sources, four CDS
  stages, switch drivers): the figure now measures what the row defines. The whole run then took 3111 CPU-seconds at tt
  counted, 25.3 % of the 12,305 s before (runs/cpu_time.txt, third record of that day):
  35 s above a quarter, which is inside the 11 % that the same jobs moved between two records.
  Tried and not taken, each on 5 or 10 us of the frame deck at tt with ngspice's counters:
  clock edges of 0.2 ns and of 5 ns (more steps both), trtol 20, vntol 1e-5 with abstol 1e-11,
  and Gear integration (no fewer steps; Gear 50 % more); a clock made in the logic by d_osc,
  which halved the time but made Icarus report time reversals, because the logic then ran
  ahead of steps that ngspice rejected; KLU in the loop bench (no faster); reltol 1e-3 in the
  model's read-out deck (the model bench 10 % faster, about 20 s of the whole run). The step count
  is set by the clock's four breakpoints a period (about seven steps each). The whole
  `.ci/run` measured directly on clean clones of both sources on the same day took 18,403
  CPU-seconds before and 2370 after (12.9 %); the before ran up to 14 processes on the 8
  cores, which inflates its CPU time, so the counted 25.3 % is the figure kept. Listed in
  signoff/pending as ci_cpu_quarter with its best figure.
- **INL and the chain's gain not converged at fast_hot.** At reltol 1e-3 the inl deck read
  0.043% FS at fast_hot in the high range, where a reltol 1e-5 run with a 2 ns cap reads 0.0715%
  (runs/inl_convergence.txt, extracted group). Cause: the full-scale read drifts by about 1 mV
  with reltol, and the model bench's whole-chain gain there was 0.24% low for the same reason
  (model_gain 0.574% then, 0.383% now). Fix: the cheaper deck itself, which reads 0.0708%.
- **Shift and crosstalk decks refused their records** on the first cut. `tran 5n 21u 50n` takes
  50 ns as the start of the record, not as the cap, so the linearized records began late and the
  decks' own checks voided the runs. Fix: `tran 5n 21u 0 50n`.
- **The hold-release record missed its 8 ms at fast_hot** (benches/review/hold_release.sp,
  schematic, 8033 us estimated for the channel at 1 % of full scale, 1465 us the day before).
  Cause: the deck ran at ngspice's default reltol of 1e-3, so after 8 ms of transient G stood
  0.41 mV from its operating point, outside the 0.34 mV band that it is judged by, and the run
  extrapolated. Fix: reltol 1e-5 in that deck (still 4 s a corner): 0.74 ms at tt, 4.55 ms at
  slow_cold and 1.05 ms at fast_hot.
