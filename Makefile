SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= rx_tran
C ?= tt

# ngspice processes of one model bench run, half the machine's cores; signoff counts each corner's run
# as one of its jobs, and the model bench is the longest path of CI
MODEL_JOBS ?= $(shell n=$$(nproc); echo $$(( n > 3 ? n / 2 : 1 )))
export MODEL_JOBS

.PHONY: sim bench block crossings targets extraction-check conversion-steps two-tone-record test-sweep plots deps test layout layout-png signoff check taps clean

# main job: the whole receiver at the typical corner
sim: build/pex/rf_core.spice
	$(SIGNOFF) sim signoff/squall_rx.toml rx_tran --corner tt

bench: build/pex/rf_core.spice
	$(SIGNOFF) sim signoff/squall_rx.toml $(B) --corner $(C)

.PHONY: sequencer flow

sequencer: build/pex/rf_core.spice
	$(SIGNOFF) sim signoff/squall_rx.toml sequencer --corner tt

# the sequencer through OpenROAD-flow-scripts, in build/flow
flow: build/pex/rf_core.spice
	$(SIGNOFF) sim signoff/squall_rx.toml flow --corner tt

# a block bench of benches/blocks, outside sign-off
block:
	$(SIGNOFF) sim benches/blocks/blocks.toml $(B) --corner $(C)

# each block's shortest bench at the crossings of benches/crossings.toml, outside CI;
# the receiver's own rows there are signed off by signoff/squall_rx_crossings.toml
CROSSING_BENCHES := startup ctl_bias ctl_dac lnta_ac mix_static noise two_tone header_loops model
CROSSING_CORNERS := ff_hot_low ff_hot_high ff_hot_low_rc_high ss_rc_low ff_rc_high
crossings: build/pex/rf_core.spice
	@mkdir -p build/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner \
	    --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  grep "^$$bench $$corner:" build/crossings/$$bench.$$corner.log \
	    || { echo "$$bench $$corner: failed, see build/crossings/$$bench.$$corner.log"; status=1; }; \
	done; done; exit $$status

# rx_tran, s11 and the model at the four corners and the five crossings against the centring
# targets, extracted core, outside CI
TARGET_CORNERS := tt ss_cold ss_hot ff_cold
TARGET_CROSSINGS := ff_hot_low ff_hot_high ff_hot_low_rc_high ss_rc_low ff_rc_high
TARGET_JOBS ?= 4
targets: build/pex/rf_core.spice
	@rm -rf build/targets && mkdir -p build/targets
	@status=0; { for corner in $(TARGET_CORNERS); do echo "signoff/squall_rx.toml $$corner"; done; \
	  for corner in $(TARGET_CROSSINGS); do echo "signoff/squall_rx_crossings.toml $$corner"; done; \
	} | xargs -P $(TARGET_JOBS) -L 1 sh -c 'config=$$1 corner=$$2; \
	  MODEL_JOBS=2 $(SIGNOFF) sim $$config rx_tran s11 model --corner $$corner -j 1 --out build/targets/$$corner \
	    > build/targets/$$corner.log 2>&1; echo "$$corner: signoff sim exit $$?"' job; \
	$(PYTHON) tools/targets.py build/targets $(TARGET_CORNERS) $(TARGET_CROSSINGS) || status=1; \
	exit $$status

# rx_tran at every code against gain_steps, with the extracted core, outside CI
CONVERSION_CORNERS := tt ss_cold ss_hot ff_cold
CONVERSION_CODES := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
CONVERSION_JOBS ?= 3
conversion-steps: build/pex/rf_core.spice
	@rm -rf build/conversion && mkdir -p build/conversion
	@status=0; for corner in $(CONVERSION_CORNERS); do \
	  for code in $(CONVERSION_CODES); do echo "$$corner.conversion_gain.$$code conversion_gain $$corner --at code=$$code"; done; \
	  echo "$$corner.small_signal_steps small_signal_steps $$corner"; \
	done | xargs -P $(CONVERSION_JOBS) -L 1 sh -c 'name=$$1 bench=$$2 corner=$$3; shift 3; \
	  $(SIGNOFF) sim benches/conversion.toml $$bench --corner $$corner "$$@" --out build/conversion/$$name \
	    > build/conversion/$$name.log 2>&1 || { echo "$$name: failed, see build/conversion/$$name.log"; exit 1; }' job \
	  || status=1; \
	$(PYTHON) tools/conversion_steps.py build/conversion $(CONVERSION_CORNERS) || status=1; \
	exit $$status

# rx_tran, s11 and the model on the merged view and on Magic's finger-by-finger netlist, outside CI;
# signoff sim ends non-zero on a missed row too, so the table judges the runs by their figures
EXTRACTION_CORNERS := tt,ss_hot
EXTRACTION_VIEWS := merged:signoff/squall_rx.toml fingers:benches/fingers.toml
extraction-check: build/pex/rf_core.spice
	@rm -rf build/extraction_check && mkdir -p build/extraction_check
	@status=0; for entry in $(EXTRACTION_VIEWS); do \
	  view=$${entry%%:*}; config=$${entry#*:}; \
	  start=$$(date +%s); \
	  $(SIGNOFF) sim $$config rx_tran s11 model --corner $(EXTRACTION_CORNERS) -j 4 \
	    --out build/extraction_check/$$view > build/extraction_check/$$view.log 2>&1; \
	  echo "$$view: exit $$?, $$(( $$(date +%s) - start )) s of wall time, see build/extraction_check/$$view.log"; \
	done; \
	$(PYTHON) tools/extraction_check.py build/extraction_check $$(echo $(EXTRACTION_CORNERS) | tr , ' ') || status=1; \
	exit $$status

# the whole receiver's two-tone at two levels a tone, with the model bench beside it, at every corner and
# crossing, extracted core, outside CI; TWO_TONE_SCHEMATIC=1 runs the schematic core instead.
# A model run ends non-zero on a missed row, so the table judges it by its figures, and it takes one
# ngspice process, so that TWO_TONE_JOBS bounds the processes
TWO_TONE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot_low ff_hot_high ff_hot_low_rc_high ss_rc_low ff_rc_high
TWO_TONE_LEVELS := -35 -45
TWO_TONE_JOBS ?= 2
TWO_TONE_OUT = build/two_tone$(if $(TWO_TONE_SCHEMATIC),_schematic)
two-tone-record: build/pex/rf_core.spice
	@rm -rf $(TWO_TONE_OUT) && mkdir -p $(TWO_TONE_OUT)
	@status=0; for corner in $(TWO_TONE_CORNERS); do \
	  echo "$$corner.model model $$corner"; \
	  for level in $(TWO_TONE_LEVELS); do echo "$$corner.$$level two_tone $$corner --at tone_dbm=$$level"; done; \
	done | xargs -P $(TWO_TONE_JOBS) -L 1 sh -c 'name=$$1 bench=$$2 corner=$$3; shift 3; \
	  MODEL_JOBS=1 $(SIGNOFF) sim benches/records.toml $$bench --corner $$corner "$$@" \
	    $(if $(TWO_TONE_SCHEMATIC),--schematic) --out $(TWO_TONE_OUT)/$$name > $(TWO_TONE_OUT)/$$name.log 2>&1 \
	    || test $$bench = model \
	    || { echo "$$name: failed, see $(TWO_TONE_OUT)/$$name.log"; exit 1; }' job \
	  || status=1; \
	$(PYTHON) tools/two_tone_record.py $(TWO_TONE_OUT) $(TWO_TONE_CORNERS) --levels $(TWO_TONE_LEVELS) --model \
	  --view "$(if $(TWO_TONE_SCHEMATIC),schematic,extracted core)" || status=1; \
	exit $$status

# the production-test sequencer stepping the gain code on transistors at every corner, outside CI;
# the gate's settling at each strobe is taken to dB with gain_steps at the same corner
SEQUENCER_RTL ?= rtl/sequencer.sv
TEST_SWEEP_CORNERS := tt ss_cold ss_hot ff_cold
test-sweep: build/pex/rf_core.spice
	@rm -rf build/test_sweep && mkdir -p build/test_sweep
	iverilog -g2012 -o build/test_sweep/test_sweep_driver.vvp benches/test_sweep_driver.sv $(SEQUENCER_RTL)
	@status=0; for corner in $(TEST_SWEEP_CORNERS); do \
	  for bench in gain_steps test_sweep; do \
	    start=$$(date +%s); \
	    $(SIGNOFF) sim benches/records.toml $$bench --corner $$corner --out build/test_sweep/$$bench.$$corner \
	      > build/test_sweep/$$bench.$$corner.log 2>&1 || { echo "$$bench $$corner: failed, see build/test_sweep/$$bench.$$corner.log"; status=1; }; \
	    echo "$$bench $$corner: $$(( $$(date +%s) - start )) s of wall time"; \
	  done; \
	  echo "== $$corner"; \
	  $(PYTHON) tools/test_sweep.py build/test_sweep/test_sweep.$$corner/spec/test_sweep/$$corner/test_sweep.txt \
	    build/test_sweep/gain_steps.$$corner.log || status=1; \
	done; \
	exit $$status

# the runs behind the datasheet plots, then the plots themselves, outside CI;
# the gain is plotted at tt and at the corners of lowest and highest code 15 gain
PLOT_CORNERS := tt ff_cold ss_hot
PLOT_LEVELS := -50 -45 -40 -35 -30 -25
PLOT_JOBS ?= 2
plots: layout-png
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy matplotlib
	@rm -rf build/plots && mkdir -p build/plots
	@{ for level in $(PLOT_LEVELS); do echo "two_tone.tt.$$level two_tone tt --at tone_dbm=$$level"; done; \
	  for corner in $(PLOT_CORNERS); do echo "conversion_gain.$$corner conversion_gain $$corner"; done; \
	  for corner in $(PLOT_CORNERS); do echo "small_signal_steps.$$corner small_signal_steps $$corner"; done; \
	  echo "s11_sweep.tt s11_sweep tt"; \
	} | xargs -P $(PLOT_JOBS) -L 1 sh -c 'name=$$1 bench=$$2 corner=$$3; shift 3; \
	  $(SIGNOFF) sim benches/plots.toml $$bench --corner $$corner "$$@" -j 1 --out build/plots/$$name \
	    > build/plots/$$name.log 2>&1 || { echo "$$name: failed, see build/plots/$$name.log"; exit 1; }' job
	$(PYTHON) tools/plots.py build/plots --corners $(PLOT_CORNERS) --levels $(PLOT_LEVELS)

# the drawn core from its magic script, then its capacitance-only extraction with the parallel
# fingers merged, which every configuration signs off on
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	mkdir -p build/pex
	rm -f build/gds/rf_core.gds build/pex/rf_core_fingers.spice build/pex/rf_core.spice
	$(MAGIC) layout/rf_core.tcl < /dev/null > build/rf_core_layout.log 2>&1
	@test -s build/gds/rf_core.gds || { tail -20 build/rf_core_layout.log; exit 1; }
	cd build/pex && $(MAGIC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1
	@test -s build/pex/rf_core_fingers.spice || { tail -20 build/pex/extract.log; exit 1; }
	$(PYTHON) -m squall.extraction build/pex/rf_core_fingers.spice cells/rf_core.sp build/pex/rf_core.spice

# the same, for the targets that simulate the receiver, when a source of the view has changed
build/pex/rf_core.spice: layout/rf_core.tcl layout/extract.tcl squall/extraction.py cells/rf_core.sp
	$(MAKE) layout

# doc/rf_core_layout.png, generated from the built layout; the file target rebuilds it only when stale,
# so make plots does not rewrite the view under other runs
layout-png: build/pex/rf_core.spice
	$${PYTHON_EXE:-$(PYTHON)} tools/layout_png.py

taps:
	$(PYTHON) tools/dac_taps.py

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check pytest numpy

test: deps
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each with its own log, because most of a run's wall time is
# its longest bench; signoff exits 1 on SIGNOFF FAIL and 2 on a configuration it cannot read
signoff:
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@rm -rf build/runs && mkdir -p build/runs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { $(SIGNOFF) run $$config > build/runs/$$name.out 2>&1; echo $$? > build/runs/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/runs/$$name.out; \
	  test "$$(cat build/runs/$$name.status 2>/dev/null)" = 0 || { echo "== $$config ended with status $$(cat build/runs/$$name.status 2>/dev/null || echo unknown)"; status=1; }; \
	done; exit $$status

check: test layout signoff
	@echo "== signoff/pending"
	@if test -s signoff/pending; then cat signoff/pending; else echo "no pending row"; fi

clean:
	rm -rf build
