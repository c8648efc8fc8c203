# Mourix build: leaf schematics to SPICE, the sequencer for ngspice's d_cosim, tests, sign-off.
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCH      := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
PYTHON   ?= python3
SIGNOFF  ?= signoff
PLOTLIB  := build/pylib
export TMPDIR ?= /tmp

.PHONY: all netlist seq seq-reset seq-range layout lvs-netlist layout-plot test check demo clean

# Every configuration in signoff/ (the limits files are included by them, not run).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: netlist seq layout lvs-netlist

netlist: $(NETLISTS)

# One leaf cell a file; xschem writes each as a .subckt with the pin order of the schematic.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "netlist of $* not written"; exit 1; }
	@! grep -qi "error" build/xschem/$*.log || { cat build/xschem/$*.log; exit 1; }

# The drawn row group: Magic in batch, in a fresh folder (a stale .mag there would be loaded).
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/mx_group.gds
build/layout/mx_group.gds: layout/mx_group.tcl
	@rm -rf build/layout; mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mx_group.tcl > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/magic.log; echo "mx_group.gds not written"; exit 1; }

# The group's LVS schematic: its leaves and the levels above without their wire load estimates.
GROUP_LEAVES := $(addprefix build/xschem/,mx_ota_nhalf.spice mx_ota_ihalf.spice mx_integ.spice mx_pixel.spice)
lvs-netlist: build/lvs/mx_group.spice
build/lvs/mx_group.spice: $(GROUP_LEAVES) spice/mx_channel.spice spice/mx_group.spice
	@mkdir -p build/lvs
	grep -hviE '^(cw_|\* wire load)' $(GROUP_LEAVES) spice/mx_channel.spice spice/mx_group.spice > $@

# The layout plot for the datasheet (KLayout's Python module).
PYTHON_EXE ?= /opt/eda/bin/python
layout-plot: build/layout/mx_group.gds
	$(PYTHON_EXE) layout/plot.py $< doc/plots/mx_group_layout.png

# The sequencer as ngspice's d_cosim runs it (Icarus, simulation="ivlng").
seq: build/seq/mx_seq.vvp
build/seq/mx_seq.vvp: rtl/mx_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $<

# The sequencer through the kit's stock OpenROAD flow (flow/), from a clean build/flow/.
.PHONY: flow
flow:
	flow/run.sh

# Reset test in Icarus: prints unknown_outputs (X or Z output bits after reset).
build/seq/tb_reset.vvp: rtl/mx_seq.sv tests/seq/tb_reset.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $^
seq-reset: build/seq/tb_reset.vvp
	vvp -n $< | grep -E '^[a-z_]+ = '

# Range change on every row: RNG/COMP may move only inside each row's reset.
build/seq/tb_range.vvp: rtl/mx_seq.sv tests/seq/tb_range.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $^
seq-range: build/seq/tb_range.vvp
	vvp -n $< | grep -E '^[a-z_]+ = '

# The design review's runs outside the rows: `make review-NAME CORNER=tt` runs
# benches/review/NAME.sp at a corner of benches/pvt/ by hand (plain ngspice, schematic) and
# records what it printed, failures too, in runs/NAME_CORNER.txt. In those decks $ROOT is the
# project and $CORNER the corner; mx_top's d_cosim path is resolved the same way. Each run
# folder gets the kit's ngspice start-up file (HSPICE-compatible reading of W and nf, as
# sign-off runs the kit), so hand runs and sign-off simulate the same circuit.
SPINIT := $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit
CORNER ?= tt
build/review/mx_top.spice: spice/mx_top.spice
	@mkdir -p build/review
	sed 's|\$$ROOT|$(CURDIR)|g' $< > $@
review-%: netlist seq build/review/mx_top.spice
	@d=build/review/$*_$(CORNER); rm -rf $$d; mkdir -p $$d runs; \
	cp $(SPINIT) $$d/.spiceinit; \
	sed -e 's|\$$ROOT|$(CURDIR)|g' -e 's|\$$CORNER|$(CORNER)|g' benches/review/$*.sp > $$d/deck.sp; \
	s=$$(date +%s); ( cd $$d && ngspice -b deck.sp > run.log 2>&1 ); rc=$$?; \
	{ echo "# benches/review/$*.sp at $(CORNER), schematic, ngspice $$(date -u +%F); exit $$rc, $$(( $$(date +%s) - s )) s"; \
	  grep -E '^[A-Za-z_][A-Za-z0-9_]* = |^(check|error|note):' $$d/run.log; \
	  [ $$rc -eq 0 ] || grep -iE 'error' $$d/run.log | head -20; } > runs/$*_$(CORNER).txt; \
	cat runs/$*_$(CORNER).txt; exit $$rc

# The main job: the whole circuit (mx_top with its sequencer) at typical, two frames in the
# high range (RANGE=1 for the low range), then the four outputs of row 0's last read and a
# plot of them in build/demo/frame_tt.png.
RANGE ?= 0
demo: netlist seq build/review/mx_top.spice $(PLOTLIB)/.installed
	@rm -rf build/demo; mkdir -p build/demo
	cp $(SPINIT) build/demo/.spiceinit
	cat $(NETLISTS) > build/demo/cells.spice
	sed -e 's|^\.lib .*sky130.lib.spice tt|.include $(CURDIR)/benches/pvt/tt.spice\n.include cells.spice|' \
	    -e 's|\$$ROOT/spice/mx_top.spice|$(CURDIR)/build/review/mx_top.spice|' \
	    -e 's|\$$ROOT|$(CURDIR)|g' -e 's|^\.param range=0|.param range=$(RANGE)|' \
	    benches/frame.sp > build/demo/frame.sp
	cd build/demo && ngspice -b frame.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
	@grep -E '^idd_ua = ' build/demo/run.log
	$(PYTHON) -m mourix.frame build/demo/frame.txt --range $(RANGE) --outs 'v(out0),v(out1),v(out2),v(out3)' \
	    --valid 'v(valid)' --frame 'v(frame)' --fracs 0,0.333333333333,0.666666666667,1
	PYTHONPATH=$(PLOTLIB) $(PYTHON) -m mourix.plot build/demo/frame.txt build/demo/frame_tt.png

# matplotlib for the plots, installed into build/ (nothing on the machine provides it)
$(PLOTLIB)/.installed:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-warn-conflicts --root-user-action=ignore --target $(PLOTLIB) matplotlib
	touch $@

# Records outside CI, one file a case in runs/, failures too: each block's shortest bench at the
# corner crossings (benches/crossings.toml), and 20 mismatch samples at typical where matching
# matters (benches/mismatch.toml). A case that did not run (no figure printed, a row not
# measured) fails the target after the others have run; a missed row is a result and is
# recorded.
CROSSING_CORNERS := slow_hot fast_cold fast_hot_low slow_rclow fast_rchigh
CROSSING_BENCHES := startup loop cds vcl shift inl offset noise
FRAME_CORNERS    := slow_hot fast_hot_low
MISMATCH_BENCHES := startup cds vcl
RECORD_CORES     ?= 2
RECORD := record() { name=$$1; shift; log=build/records/$$name.log; mkdir -p build/records runs; \
  start=$$(date +%s); sources=$$(git describe --always --dirty); $(SIGNOFF) sim "$$@" --out build/records/$$name -j $(RECORD_CORES) > $$log 2>&1; e=$$?; \
  { echo "\# signoff sim $$*: exit $$e, $$(( $$(date +%s) - start )) s, $$(date -u +%F), sources $$sources"; \
    echo "\# $$(tail -n 1 $$log)"; grep -E '^row |=' $$log; } > runs/$$name.txt; \
  echo "runs/$$name.txt: exit $$e"; \
  [ $$e -le 1 ] && grep -qE '^[a-z0-9_]+ [a-z_,]+[^:]*: [a-z_0-9]+=' $$log && ! grep -q '^row .*not measured' $$log; }

SCHEMATIC_BENCHES := frame inl shift offset loop crosstalk cds startup noise vcl

.PHONY: crossings mismatch schematic-record
crossings: all
	@$(RECORD); rc=0; \
	for c in $(CROSSING_CORNERS); do for b in $(CROSSING_BENCHES); do \
	  o=""; [ $$b != offset ] || o="--samples 0"; \
	  record crossings_$${c}_$$b benches/crossings.toml $$b --corner $$c $$o || rc=1; \
	done; done; \
	for c in $(FRAME_CORNERS); do record crossings_$${c}_frame benches/crossings.toml frame --corner $$c || rc=1; done; \
	exit $$rc
mismatch: all
	@$(RECORD); rc=0; \
	for b in $(MISMATCH_BENCHES); do record mismatch_$$b benches/mismatch.toml $$b --corner tt || rc=1; done; \
	exit $$rc
# Every bench at the three corners on the schematics (benches/schematic.toml): the results'
# schematic column.
schematic-record: all
	@$(RECORD); record schematic benches/schematic.toml $(SCHEMATIC_BENCHES) --corner tt,slow_cold,fast_hot

# The input noise at zero input and with M9 conducting (1% and 10% of full scale, where the
# op-amp's noise at E reaches INT through the electrode), at three corners.
.PHONY: noise-in-use
noise-in-use: all
	@$(RECORD); record noise_in_use signoff/mourix.toml noise --corner tt,slow_cold,fast_hot --at frac=0,0.01,0.1

# The step of channels 0 and 1 through the transistor chain at typical, read in frames 1 to 10.
# signoff's summary shortens a long list of figures, so the deck's own lines follow it.
.PHONY: r7-step
r7-step: all
	@$(RECORD); record r7_step_tt benches/records.toml r7_step --corner tt; e=$$?; \
	grep -hE '^out[0-3]_f[0-9]+ = ' build/records/r7_step_tt/spec/r7_step/tt/run.log >> runs/r7_step_tt.txt; \
	exit $$e

# Measurement code's own tests.
test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# What CI runs: build from source, the measurement tests, then `signoff run` whole on each
# configuration, side by side. Prints the pending list and each configuration's wall time;
# fails when a configuration ends FAIL or ERROR (only SIGNOFF PASS is signed off).
check: all test seq-range
	@echo "== signoff/pending"; cat signoff/pending
	@[ -n "$(CONFIGS)" ] || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/check; rm -f build/check/*; pids=""; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( s=$$(date +%s); $(SIGNOFF) run $$c > build/check/$$n.log 2>&1; e=$$?; \
	    echo "$$n: exit $$e, wall time $$(( $$(date +%s) - s )) s" > build/check/$$n.time; exit $$e ) & \
	  pids="$$pids $$!"; \
	done; \
	rc=0; for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== $$c"; cat build/check/$$n.log; \
	  cat build/check/$$n.time || rc=1; \
	  tail -n 1 build/check/$$n.log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || { echo "$$c: no PASS or OPEN verdict"; rc=1; }; \
	done; \
	exit $$rc

clean:
	rm -rf build
