Design review
=============

Before design work the plan was reviewed by readers who had no part in it, each hunting one kind
of failure (ordinary operation; limits, errors and mode changes; the budgets), by reading and
hand calculation. A second reading of the plan against the specification added five cases
(S1..S5). The first cut as built was then read again (F1..F5), and the plan for the drawn
group went to a reviewer who had no part in it (D1..D5). The table keeps each failing case,
its severity, the fix taken (or the reason for none) and the test or run that covers it, with
that run's result today. Runs named ``runs/NAME_CORNER`` were made by ``make review-NAME
CORNER=...`` on the schematics (ngspice, sky130A models with the kit's ngspice start-up
settings, junction areas and the wire load estimates taken from the drawn group's extraction)
and are committed. Rows that name a sign-off bench give the figure of the whole ``signoff run
signoff/mourix.toml`` of CI, where the row group is simulated from its extraction and the
blocks around it from their schematics.

Changes to the architecture made since the plan, reviewed the same way (S1, S2, S4): the
electrode hold has its own input HOLD and no longer follows RSTN; RNG and COMP are one bit a
row; the sequencer has a FRAME output; mx_integ has COMP/COMPB ports for the compensation
switch; mx_ota_ihalf and mx_pixel have a VSS port for their NMOS bodies; NB_COL is the drain of
a cascoded unit in mx_ref (the sink needs it at slow_cold). With the drawn group (F2, D2): each
inverting half has a cascode M6 with its gate on VGMAX (a VCAS port on mx_ota_ihalf), and the
group has op-amp inputs INN0..INN3 apart from the electrodes E0..E3, joined by the level
above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - id
     - failing case
     - severity
     - fix taken
     - test or run, result today
   * - R1
     - VCL as a bias diode returns the clamp charge of four columns; it sags, X clamps below the
       OTA's range, outputs fall, columns cross-talk through VCL
     - function fails
     - VCL from a replica of the CDS input through a five-transistor follower (about 17 uA each
       way at tt, 14.5 uA at slow_cold); C_B returned to VSS
     - ``runs/r1_vcl_share_tt``, ``runs/r1_vcl_share_slow_cold`` (reference, four columns with
       their row loads, slot timing; all four at full scale against channel 0 alone): VCL and
       X0 at CLAMP release within 0.002 mV, OUT0 moves 0.092 mV (tt) and 0.096 mV (slow_cold):
       met. The plan's 100 ns settling of VCL after a CLAMP edge is missed (116 ns at tt,
       241 ns at slow_cold, a scratch run of the schematic reference made before VCL moved to
       0.69 V and not repeated since), with no effect on the release figures above;
       vcl_stability (project row) met on the drawn reference: 79.8 deg worst at tt
   * - R2
     - long-L reset PMOS with the range PMOS in series recharges INT + 1 pF too slowly: short at
       the reset sample
     - low-range gain at risk
     - reset PMOS 1/0.5 (W/L 2), range switch 6/0.5; recharge tau about 17 ns at slow_cold
     - inl bench prints int_reset_mv (VDD - INT of the full-scale channel at the read), low
       range: 0.38 mV (tt), 0.44 mV (slow_cold), 0.33 mV (fast_hot), limit 1 mV: met; low-range
       gain against high-range gain: function rows (frame)
   * - R3
     - NMOS select at the follower's source cannot pass the column's reset level: small
       inputs read zero
     - inl, function fail
     - lvt transmission-gate select 16/0.35 each side
     - ``runs/r3_follower_tt``, ``runs/r3_follower_slow_cold``: dCOL/dINT at INT = VDD 0.873
       and 0.857 (limit 0.8), select drop at most 6.2 and 7.6 mV: met; inl at slow_cold (its
       0% and 25% points included): 0.059 / 0.174 % FS: met
   * - R4
     - range PMOS in weak inversion at the end of a low-range full-scale frame at slow_cold
     - inl (low range) fails at slow_cold
     - first a range switch pfet 6/0.5 between INT and the range capacitor; since G2 the switch
       is a pfet 2/0.5 from the capacitor's far plate to VDD (source and well at VDD, no body
       effect), the bottom plate on INT, and a pfet 0.42/0.35 ties the far plate to INT in the
       high range
     - inl bench, low range, prints rng_drop_mv (the range plate against INT at the end of the
       full-scale integration, limit 2 mV): ``runs/range_switch`` 0.146 mV (tt), 0.169 mV
       (slow_cold), 0.132 mV (fast_hot), off-state leakage 0.09 to 0.15 pA; at the crossings
       0.12 to 0.19 mV (runs/crossings_*_inl): met
   * - R5
     - slow_cold bias falls 20-30 %: column slew and two poles miss 300 ns
     - cds_settling fails at slow_cold
     - column sink 16 uA at tt, 13.7 uA at slow_cold (cascoded unit); 25.6 MHz clock
     - cds bench prints settle_up_ns and settle_down_ns: 180.2 ns worst at slow_cold: met;
       frame bench prints out_hold_mv (OUT at VALID's fall against the read): about 0.01 mV:
       met
   * - R6
     - overload: G runs to VDD, M9 surges at reset, the aggressor's electrode overshoots and the
       shared tail moves the neighbours; the aggressor reads dark for frames
     - crosstalk fails
     - G clamp: a sense copy of M9 against a copy of the reference's 200 nA replica, the excess
       mirrored onto G (G stays within about 20 mV of VGMAX)
     - crosstalk row (both ranges): 0.33 mV at tt, 0.34 mV worst (fast_hot): met.
       ``runs/r6_overload_{tt,slow_cold,fast_hot}`` (one frame at twice full scale, then 50 %,
       both ranges): neighbours move at most 0.33 mV during the overload and 0.03 mV after it;
       the aggressor's first read after the overload is 61 mV (high) and 32 mV (low range) off
       at tt (61 to 78 mV and 32 to 34 mV over the corners; the lag of R7: its current falls
       4:1 and Cc x dG passes through M9), and it reads within 1 mV of its steady value from
       the second frame after the overload, at every corner
   * - R7
     - a change of current moves G, and Cc x dG is drawn from the electrode, not through M9:
       stepped INL points and the first frames after a step read low
     - inl fails if stepped; the model hides it
     - INL points each from their own operating point; Cc 0.15 pF (high range) and 0.64 pF
       (low range), below the plan's 0.5 / 1.5 pF; the lag goes into the model
     - ``runs/r7_step_model_tt`` (``make r7-step`` on the transistors with the group
       extracted, ``make r7-model`` on the model; high range, tt): both sides' reads of ten
       frames after the steps; see the note below. The lag after a hold: S1
   * - R8
     - power-up: E starts at 0, G runs to the rail, M9 charges 10 pF and overshoots; a
       zero-input electrode stays off VPOS for tens of ms
     - function fails after power-up
     - electrode hold EHOLD (E to VPOS) while HOLD is high; the G clamp limits any surge
     - ``runs/r8_powerup_{tt,slow_cold,fast_hot}`` (whole chip with its sequencer, 10 us supply
       ramp, 0, 1, 50 and 100 % FS, RSTN released at 20 us and HOLD at 22 us): largest
       abs(E - VPOS) after the first integration 0.11 mV (tt), 1.14 mV (slow_cold), 1.13 mV
       (fast_hot), limit 10 mV: met; VALID kept low at that read at every corner: met.
       A first version released HOLD before RSTN: E was within 2.6 mV at every corner, but the
       sequencer's blanking, cleared by RSTN, did not follow that hold and VALID marked reads of
       zero. The blanking now outlasts RSTN (D4), so HOLD may fall before or after RSTN rises
   * - R9
     - Cc1's switched plate floats in the high range; a range change steps G for all channels
     - function fails for frames after each range change
     - Cc1's plate stays on G; its far plate moves between E (low range) and VPOS (high range)
       through lvt transmission gates; the sequencer changes a row's range only in its reset
     - ``runs/r9_range_tt`` (whole chip, high range held, RANGE to 1 before a frame; two
       channels at 1 %, two at 50 % FS): E within 1.45 mV of VPOS throughout (limit 5): met.
       First low-range frame against steady state: 50 % channels 1.3 %, 1 % channels 1.8 % of
       their own signal (0.0017 % of full scale): met (limit 2 %), with the range switch at the
       far plate (G2); before it the 1 % channels read 4.5 %, missed. The compensation switch
       steps G by 0.54 mV (2.3 mV before the mean offset fell: Cc1's far plate moves from VPOS
       to E, which sits at VPOS plus the loop's offset, and the switches' edges add to it), and
       G recovers only through the lag (about 0.7 ms at 330 pA). The sequencer keeps VALID low
       for 320 frames after every range change that the rows take, counted from the first
       frame of the new range's data (tests/seq/tb_seq.sv: VALID back exactly after them, for
       changes while running and inside a reset: met); this run reads by clock, through the
       blanking
   * - R10
     - passive row loads: benches saw only the fast rising step, and the sinks idled in 31 of
       32 slots
     - settling and supply under-tested
     - one driven load row in mx_colload, selected whenever row 0 is not
     - the cds, vcl, inl and frame benches carry it; supply_current is measured with it:
       150.8 uA (high range) and 150.9 uA (low range) at tt: met
   * - R11
     - CI's CPU estimate left out the model, the fault reruns, the drawn group and the flow
     - 30-minute aim missed
     - offset and loop start from an operating point with reset held; the planted circuit fault
       aims at the short startup bench
     - CI prints each configuration's wall time: 1376 s for signoff/mourix.toml and 777 s for
       signoff/mx_group.toml, run side by side (1381 s in all on 8 cores); the slowest runs are
       the frame (10 to 16 minutes a run) and the inl bench (12 to 13 minutes a run, two frames
       a point, both configurations), each with the two configurations sharing the cores
   * - R12
     - CDS input range at slow_cold too narrow for the swing
     - cds_settling and low-end INL at slow_cold
     - lvt NMOS inputs 24/1 and lvt PMOS loads 16/2; VCL mid-window from the replica
     - ``runs/r12_cds_window_slow_cold`` (X from VCL to VCL + 0.5 V, VCL at 0.70 V): tail Vds at
       least 0.177 V (limit 0.15), least Vds - Vdsat 95.9 mV (limit 50), follower error
       0.18 mV (limit 1): met
   * - S1
     - after a reset, G starts far below its working level (EHOLD made both op-amp inputs
       equal), and the lag of R7 makes VALID mark many frames that read zero; the two-frame
       function run cannot pass
     - function fails after every reset
     - RSTN no longer holds the electrodes: every row stays in reset while each regulation loop
       keeps running, so G starts from its reset level, not from the hold. The first VALID read
       after RSTN rises is not yet settled (G still moves to its integrating level), and reads
       are settled from the second VALID frame on, which the frame bench reads. The electrode
       hold has its own input HOLD for power-up; after it VALID stays low for HOLD_BLANK_FRAMES
       frames
     - ``runs/hold_release_{tt,slow_cold,fast_hot}``: after the hold opens G needs 9 us
       (full scale), 11 us (2/3), 13 us (1/3) and 0.74 ms (1 % FS) at tt, 4.6 ms at slow_cold,
       1.05 ms at fast_hot to come within nVt ln 1.01 of its working level (4.8, 6.1 and 3.4 ms
       before the mean offset was cut, F2); VALID is blanked for 8 ms after a hold (it was
       3.2 ms, which missed at tt and slow_cold); see the note below
   * - S2
     - one RNG wire for 32 rows cannot change range only while each row is in reset: rows in
       their integration see the 1 pF joined mid-frame
     - function fails after a range change
     - RNG[31:0] and COMP[31:0], each bit changed only at clock 10 of its own row's slot,
       inside that row's reset
     - ``make seq-test`` (tests/seq/tb_seq.sv, Icarus: changes landing in row 0's reset, in
       row 16's integration, at a frame boundary and inside resets): every RNG and COMP edge
       inside its row's reset at clock 10 of its slot, every row in the new range within two
       frames: 0 failed: met
   * - S3
     - the cds bench, following the slot timing, clamps on the falling step and never sees it
     - cds_settling under-tested
     - cds bench clamps at the low level and keeps CLAMP off through both steps
     - cds bench: falling step 156.9 ns, rising 116.5 ns at tt: met
   * - S4
     - VALID does not say which row OUT belongs to; the first VALID after reset is open
     - user maps samples to the wrong rows
     - FRAME output, high in row 0's slot; the first frame after RSTN is blanked, so the first
       VALID after a reset is row 0's
     - frame bench reads at the last VALID inside FRAME; tests/seq/tb_seq.sv: the first VALID
       after each of 11 releases is row 0's, with FRAME high: met
   * - S5
     - the VCL buffer's stability is never shown; it may ring after each CLAMP edge
     - function at risk
     - a loop-probe bench of the VCL buffer with CLAMP on and off and its real loads
     - vcl bench, project row vcl_stability (at least 45 deg at every corner): 82.4 / 77.7 deg
       (tt), 85.3 / 78.7 deg (slow_cold), 80.4 / 76.7 deg (fast_hot): met
   * - F1
     - the frame bench's four reads bend about twice as much as the inl bench's five points
       (0.26 % against 0.14 % FS, schematic, tt, high range)
     - inl may miss a mechanism that the whole chip has
     - cause: the charge Cc x dG of R7 carried across frames. M9's drain falls 0.6 V over a
       full-scale integration, so G rises about 5 mV to hold its current, and that charge comes
       from the electrode; in the 4.96 us reset G returns with tau = Cc nVt / I, complete at
       full scale and not at 1/3 of it, so the next integration starts from another G than the
       operating point (-0.4 mV at full scale, +0.5 mV at 1/3, schematic, tt). The inl bench
       now reads each point in its second frame (a run about doubles, to 5 to 13 minutes)
     - schematic, tt, high range: inl 0.182 % FS against 0.181 % from the frame's four reads
       (with the first wire estimates); now 0.212 % (runs/schematic). On the extraction the
       curvature nearly vanishes: inl 0.029 % at tt, and the frame's reads step by 198.6, 199.2
       and 198.1 mV. With every parasitic capacitor of the extraction removed the extracted
       group bends as the schematic does (0.8 to 0.9 % less gain a step); removing only INT's
       coupling capacitors restores part of the bend (0.105 %). The grounded estimates of the
       schematic reproduce INT's capacitance within 0.7 % but not that effect
   * - F2
     - E - VPOS mean -2.8 mV at tt beside sigma 1.23 mV, from the halves' unequal drain
       voltages
     - offset margin; no row fails
     - M6, a 1/2 cascode with its gate at VGMAX, holds M5's drain near VMIR as M2's is, and M4
       is 0.8 % wider than M1 (10.08 um) for the PMOS pair's part; attempts in doc/failures.md
     - offset bench, no mismatch, extracted: -0.01 mV (tt), -0.90 mV (slow_cold), +0.94 mV
       (fast_hot), and -0.27 to +0.95 mV at the five crossings; 40 samples at tt: mean
       -0.12 mV, sigma 1.01 mV (extracted), mean -0.04 mV, sigma 1.24 mV (schematic). Cost:
       the worst phase margin fell from 72.1 to 61.0 deg (extracted, tt)
   * - F3
     - ``make demo`` on a fresh machine stops at the plot: no matplotlib
     - the main job fails for a new user
     - the demo installs matplotlib from PyPI into build/pylib before it plots
     - ``make demo`` in a clean clone with an empty HOME: exit 0 in about 13 minutes, the PNG
       drawn, gain error +0.25 % (schematic, tt, high range)
   * - F4
     - leaf schematics are grids of devices tied by net labels; many files open with
       summaries of ports, timing or steps
     - a designer cannot read the circuits as drawn
     - the seven leaf schematics redrawn with wires: supplies at top and bottom, signal left to
       right, the size notes beside their devices, no opening summaries; the files' opening
       summaries removed elsewhere
     - ``runs/f4_netlist_compare.txt`` (``make netlist-compare BASE=1cb117c``): every cell's
       .subckt line and device lines identical after sorting: met
   * - F5
     - the noise row is at zero input, where M9 is off; the op-amp's noise reaches INT through
       the 10 pF electrode once M9 conducts
     - the datasheet would understate the noise in use
     - the noise bench at 1 % and 10 % of full scale adds E's CDS-weighted noise, weighted by
       M9's share of the electrode's current (gm9 from two operating points, vG / vE from an
       .ac run); the unweighted figure is printed as an upper bound. The datasheet gives both
       beside the row's figure
     - ``runs/noise_in_use.txt`` (``make noise-in-use``, extracted group): 2.00 pA at 1 % and
       5.97 pA at 10 % of full scale at tt (1.83 to 2.19 and 5.62 to 6.27 pA over the corners),
       against 1.75 pA at zero input; upper bound 18.4 and 19.1 pA at tt. Estimates from
       .noise
   * - D1
     - the model's integrator gain, taken from the schematic leaf, would integrate on the wrong
       capacitance once Cint is sized on the extraction
     - model_gain fails at every corner
     - the model bench takes the integrator's gain, lag, leakage and release step from a run of
       the group as the configuration gives it (benches/model/integ.sp, extracted in
       signoff/mourix.toml), the read-out's from the pixel, loaded column and CDS stage
     - model_gain (``runs/model.txt``, ``make model-params``): -0.30 / +0.22 % (tt, high /
       low range), -0.37 / +0.20 % (slow_cold), +0.57 / +0.33 % (fast_hot); limit 2 %: met
   * - D2
     - the model-moving circuit fault patched in a leaf schematic never reaches the extracted
       group, and the loop deck's inner probes are not top-cell labels
     - the fault is not caught
     - the loop bench instantiates mx_group and opens channel 0's loop between its E0 and INN0
       ports, reading only those and VPOS; the shift bench reads E0 and the group's ports.
       Two circuit faults patch the layout script and mx_integ.sch together (LVS matches):
       the low-range compensation switch's gates tied off, and the range switch's gate tied to
       VDD
     - compensation switch tied off: phase_margin at full scale, low range, 36.3 deg (tt) and
       36.2 deg (fast_hot): caught; 46.9 deg at slow_cold: not caught there. Range switch tied
       off: electrode_shift, low range, 45.7 / 45.9 / 46.0 mV (tt / slow_cold / fast_hot):
       caught at every corner (CI's faults check on sources 16e583a, every block extracted)
   * - D3
     - redrawing the schematics moves the lines that tests/faults/no_startup.patch touches
     - a fault silently lost
     - after the redraw (F4) no_startup.patch was made again against mx_ref.sch (it now takes
       the start-up's wires too), and the two new circuit faults were made against the redrawn
       mx_integ.sch; the startup bench's release figure is kept defined by a 1 TOhm resistor
       where the start-up devices are missing, so the fault ends in a failing figure
     - CI's faults check: no_startup caught at every corner; no_cc0_via caught by lvs
   * - D4
     - RSTN clears the VALID blanking after HOLD
     - reads of the dark level marked valid
     - the blanking counter has no reset: HOLD presets it and it counts only frames that the
       sequencer runs, so RSTN neither ends nor shortens a blanking, and a hold that ends in a
       reset is followed by the whole of it (datasheet, Logic)
     - tests/seq/tb_seq.sv: HOLD falling before and after RSTN rises, a reset 40 frames into
       the blanking, a hold that ends in a reset: VALID back exactly 320 frames after the frame
       in which each blanking started: met
   * - D5
     - deleting the wire load estimates for LVS would leave every schematic run with no wiring
     - schematic runs mislead
     - the estimates stay in spice/mx_channel.spice and spice/mx_group.spice, and for the
       leaves' inner nets as ``Cw_`` capacitors in their schematics, all taken from the extraction;
       build/lvs/mx_group.spice (``make lvs-netlist``) leaves them out; benches/schematic.toml
       runs every row on the schematics
     - INT at tt: 99.2 fF (schematic) against 99.9 fF (extracted); low range 1101 against
       1099 fF; both columns side by side in the README

The sequencer's changes (the blanking without reset, the blanking after a range change) went
to one more reader who had no part in them, by reading only (E1..E4):

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - RSTN falling just before a clock edge changes the inputs of the registers without reset
       (range of the rows, has run, blanking counter) through the asynchronously cleared slot,
       row and run: a reset can lose a range change's blanking or capture any count
     - reads before G recovers marked valid
     - slot and row are cleared synchronously and every register without reset sees RSTN only
       through live, a clocked copy of the released reset; the outputs still stop at once
     - tests/seq/tb_seq.sv and the reset test on the changed RTL: 0 failures, 0 unknown outputs;
       the hazard itself needs a gate-level run with delays, which is not made
   * - E2
     - an RSTN glitch that reaches only part of the row ring leaves two rows or none selected
       until the next reset
     - lasting silent corruption
     - the ring has no asynchronous reset any more (E1's change)
     - by construction; no glitch run is made
   * - E3
     - the registers without reset start at zero in the RTL, which synthesis drops: the reset
       test without HOLD sees a power-up that the silicon does not have
     - results describe another power-up
     - kept and stated: the datasheet's power-up uses HOLD, and names the start values and the
       range of frames (2 to 512) in which VALID can return without it
     - open as a limitation (datasheet, Logic)
   * - E4
     - the datasheet said that EHOLD opens 8 clocks before row 0's reset release also after a
       hold that ends in a reset, where it follows HOLD
     - wording
     - datasheet corrected
     - tests/seq/tb_seq.sv checks the EHOLD edges as the RTL makes them

A third reading took the drawn group's extracted figures, the crossings and CI's cost
(G1..G5). Each finding, its fix and the run that shows it:

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - CI took 724 CPU-minutes and over 100 minutes of wall time on a slower machine of the same
       kind, and the whole-chip frame runs passed the bench's 60-minute limit there; on 2 cores
       it could not finish inside CI's 120 minutes
     - the project cannot land on a slower or smaller machine
     - the inl deck at reltol 1e-4 with a 50 ns step cap and KLU (from a convergence run), the
       shift, crosstalk and model decks likewise, KLU in the frame deck, the 30 idle row loads
       of each column merged into one pixel with the kit devices' own m, and the load rows' OR
       tree in XSPICE gates; no corner, point, range or sample dropped and no limit or
       minutes changed
     - ``runs/cpu_time.txt`` (``make cpu-time``, before and after, both made on one day on
       one 8-core machine): 12,305 s before, 3111 s after, 25.3 %, counted from the tt runs;
       the whole ``.ci/run`` on a clean clone measured 18,403 CPU-seconds (2581 s of wall time)
       before and 2370 (390 s) after, 12.9 %. The counted figure stays in signoff/pending
       (ci_cpu_quarter). ``runs/compare_g1_blocks.txt`` and
       ``runs/compare_g1_frame.txt`` (``make compare``, each figure before and after at tt and
       the worst corner) and ``runs/inl_convergence.txt`` (``make inl-convergence``, the cheap
       inl deck within 0.004 % FS of reltol 1e-5 with a 2 ns cap): every figure within its
       resolution except inl and model_gain at fast_hot, where the old deck had not converged
       (doc/failures.md, Benches and CI time)
   * - G2
     - low-range INL 2.60 % FS at sf, 1.7 V, 0 C with the passives low (55 mV across the range
       switch at the read)
     - row missed at a process skew that the ranges allow
     - the switch at the range capacitor's far plate, a pfet 2/0.5 to VDD with no body effect,
       the bottom plate on INT, a 0.42/0.35 tie in the high range; later a VDD metal2 plane
       over the pixel under that plate and shields at the edge channels' plates (the channel
       model's gain; doc/failures.md); sf and fs, each at 1.7 V with the passives low and at
       1.9 V with them high, at 0 and 70 C, added to the crossings
     - ``make crossings`` (runs/crossings_*, every block extracted): INL at most 0.2465 % FS in
       the high range (sf, 1.7 V, 0 C) and 0.2143 % FS in the low range (fs, 1.7 V, 70 C),
       0.12 to 0.19 mV across the switch; ``runs/range_switch``: leakage 0.09 to 0.15 pA
   * - G3
     - Magic counts metal4 over metal3 under each MIM as wiring, about 3 fF of INT's 100 fF
     - gain about 3 % off nominal in silicon, inside the 5 % row
     - Cint stays sized so that the extracted INT sums to 100 fF, as the range is defined
     - the datasheet's gain section states it
   * - G4
     - every row read "on the schematic": the reference, column sinks, CDS stages, row loads
       and the kit's drivers were schematic in every bench
     - no row signed on a drawn chain
     - mx_column and mx_ref drawn, each with its own sign-off (signoff/mx_column.toml,
       signoff/mx_ref.toml); the kit's drivers extracted from their own layouts; the row loads
       stay schematic copies of the pixel drawn in the group, named in the README
     - signoff/mourix.toml's notes name only mx_pixel and mx_pixel_x30 (the row loads)
   * - G5
     - C_A and C_B one 11 x 11 um and one 5.15 x 5.15 um MIM: their ratio, the CDS gain, keeps
       perimeter and corner terms
     - column gain mismatch
     - nine and two unit MIMs of 3.0 x 4.2 um in a common centroid
     - signoff/mx_column.toml: DRC clean, LVS match, cds_settling met at the three corners on
       the drawn column

Notes
-----

R7 and S1, the lag after a hold. The time for G to reach its working level after the hold
opens is set by the input current: the charge Cc x dG (0.15 pF x about 0.7 V) comes from the
electrode, so at 1 % of full scale (30 pA) it takes milliseconds whatever the sizing. The
sequencer's blanking after a hold was 128 frames (3.2 ms), which misses 1 % of full scale at tt
and slow_cold; it is now 320 frames (8 ms), which covers the slow_cold figure (the runs'
checks are against 8 ms). With the mean offset cut (F2) the 1 % channel now needs 0.74 ms at
tt and 4.6 ms at slow_cold. A preset of G from a replica while the hold is closed would shorten
the lag only for currents near the replica's; it is not built.

Crossings and mismatch. Each block's shortest bench ran once, outside CI, at the crossings that
the specification's ranges allow (``make crossings``, runs/crossings_*, sources 320c2e2, every
block extracted): ss at 1.7 V and 70 C, ff at 1.9 V and 0 C, ff at 1.7 V and 70 C, ss (1.7 V,
0 C) with the passives low and ff (1.9 V, 70 C) with them high, and the skews sf and fs, each
at 1.7 V with the passives low and at 1.9 V with them high, at 0 and at 70 C; the whole chip
at the first and the third. No block stops working and every row is met there. The tightest
figures are the high-range INL at sf, 1.7 V, 0 C (0.2465 % FS) and the low-range INL at fs,
1.7 V, 70 C (0.2143 % FS), the CDS settling at sf, 1.9 V, 0 C (194.6 ns), the loop's margin at
ff and 0 C (57.6 deg), the electrode shift at fs, 1.7 V, 0 C (0.91 mV) and the offset's mean
(-1.11 to +0.95 mV). int_cap reads 92.2 to 108.9 fF there, as the MIM's own corners move it;
that row is judged at typical only. The whole chip reads a gain error of -2.69 % (high range)
and -1.77 % (low) at ss, 1.7 V, 70 C with 171.6 uA of supply, and -1.84 % and -1.16 % at ff,
1.7 V, 70 C with 159.6 uA (runs/crossings_*_frame). Twenty fixed-seed mismatch samples at tt (``make
mismatch``, runs/mismatch_*, every block extracted): the reference starts and releases its
start-up branch in every sample, VCL spans 0.684 to 0.713 V and the column sink 15.3 to
17.4 uA, the CDS settles in 149.5 to 171.3 ns (limit 300) and the VCL buffer keeps 79.5 to
83.4 deg.

