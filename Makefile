# ==============================================================================
# Makefile  Builds, generated benches and tests of Yarstep
# ==============================================================================

PYTHON  ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
NGSPICE ?= ngspice
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

BUILD       := build
DECODER_DIR := $(BUILD)/decoder
DECODER_LIB := $(DECODER_DIR)/decoder_cosim.so
DECODER_RTL := rtl/decoder.sv rtl/decoder_cosim.v

CLOCKS   ?= 200

# the drawn analog blocks, each with layout/BLOCK.py and signoff/BLOCK.toml
BLOCKS := cs_array sw_driver clk_tree bias_gen mode_ctl
PDK_ROOT ?= /opt/pdk

# Magic stops on signal 11 when HOME is unset, and a fresh clone may run with
# none, so the tools get a scratch HOME under build/ in that case.
ifeq ($(strip $(HOME)),)
export HOME := $(CURDIR)/$(BUILD)/home
$(shell mkdir -p $(HOME))
endif

.PHONY: all deps build decoder layout extract layout-png $(BLOCKS:%=layout-%) $(BLOCKS:%=extract-%) $(BLOCKS:%=png-%) logic reset codes test sfdr sfdr-png sfdr-doc padcap linearity300 crossings startup \
	linearity-plot zout-plot psrr-curve psrr-source conditions decoder-power decoder-pins test-mode model-frequency model-mismatch model-budget bench-minutes signoff clean

all: build

# ------------------------------------------------------------------ set-up
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

build: deps decoder extract

# ------------------------------------------------------------------ decoder
# vlnggen compiles with Verilator's own flags (-Os). Never add -march=native:
# gcc 12 miscompiles under it on some hosts. Every register starts at 0, so
# the library's first state never depends on the host. The kit's cell models
# follow the wrapper, because vlnggen names the library after the first .v
# source.
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
KIT_CELLS   := $(KIT_VERILOG)/sg13g2_stdcell.v $(KIT_VERILOG)/sg13g2_udp.v
KIT_WAIVERS := rtl/kit_cells.vlt

decoder: $(DECODER_LIB)

$(DECODER_LIB): $(DECODER_RTL) $(KIT_WAIVERS)
	rm -rf $(DECODER_DIR)
	mkdir -p $(DECODER_DIR)
	cd $(DECODER_DIR) && $(NGSPICE) -b $(VLNGGEN) -- -Wall --x-initial 0 --timescale 1ns/1ps \
		--top-module decoder_cosim $(addprefix $(CURDIR)/,$(KIT_WAIVERS) $(DECODER_RTL)) $(KIT_CELLS) \
		> vlnggen.log 2>&1
	test -f $@ || { cat $(DECODER_DIR)/vlnggen.log; exit 1; }

# ------------------------------------------------------------------ layout
# Each drawn block has its script layout/BLOCK.py and its configuration
# signoff/BLOCK.toml. A block is drawn afresh on every call, so a patched
# script always counts.
layout: $(BLOCKS:%=layout-%)

$(BLOCKS:%=layout-%): layout-%:
	$(PYTHON_EXE) layout/$*.py --output $(BUILD)/layout/$*.gds

# Magic's netlist holds every finger as a device, which slows the whole-DAC
# transients about threefold on the array. The fingers are merged into one
# device per parallel group, and signoff matches that netlist against the
# schematic. -D extracted= has Magic's own netlist written first.
extract: $(BLOCKS:%=extract-%)

$(BLOCKS:%=extract-%): extract-%: layout-%
	mkdir -p $(BUILD)/magic/$*
	signoff extract signoff/$*.toml $* -D extracted= --to $(BUILD)/magic/$* \
		> $(BUILD)/magic/$*/extract.log 2>&1 || { cat $(BUILD)/magic/$*/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py $(BUILD)/magic/$*/$*.spice $(BUILD)/extracted/$*_merged.spice

# doc/BLOCK_layout.png for each block
layout-png: $(BLOCKS:%=png-%)

$(BLOCKS:%=png-%): png-%: layout-%
	$(PYTHON_EXE) layout/$*.py --output $(BUILD)/layout/$*.gds --render doc/$*_layout.png

# ------------------------------------------------------------------ logic benches
# Verilator runs the self-checking bench and prints failures = N. Icarus runs
# the reset test, which is four-state, and prints reset_unknowns = N and
# reset_failures = N. Both read the kit's own model of the clock gate.
LOGIC_DIR := $(BUILD)/logic

logic:
	rm -rf $(LOGIC_DIR)/verilator
	mkdir -p $(LOGIC_DIR)
	verilator --binary --timing -Wno-TIMESCALEMOD --top-module decoder_tb -Mdir $(LOGIC_DIR)/verilator \
		$(KIT_WAIVERS) rtl/decoder.sv rtl/tb/decoder_tb.sv $(KIT_CELLS) > /dev/null
	$(LOGIC_DIR)/verilator/Vdecoder_tb | grep -v '^- '

reset:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/decoder_reset.vvp rtl/tb/decoder_reset_tb.sv rtl/decoder.sv $(KIT_CELLS) \
		> $(LOGIC_DIR)/iverilog.log 2>&1 || { cat $(LOGIC_DIR)/iverilog.log; exit 1; }
	vvp -n $(LOGIC_DIR)/decoder_reset.vvp | grep '^reset_'

# ------------------------------------------------------------------ code table
codes: benches/sine_codes.inc

benches/sine_codes.inc: yarstep/codes.py yarstep/spectrum.py
	$(PYTHON) -m yarstep.codes --clocks $(CLOCKS) --output $@

# ------------------------------------------------------------------ tests
test: build
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------ main job
# The SFDR bench's sine deck at typical, without the model's fits, then its
# spectrum in build/. sfdr-png redraws that spectrum from the last run
# without simulating again, and sfdr-doc draws it into the datasheet's copy
# in doc/. Each plot names the commit of the run that it shows.
COMMIT      := $(shell git describe --always --dirty 2>/dev/null || echo unknown)
SFDR_OUT    := $(BUILD)/sfdr
SFDR_RUN    := $(SFDR_OUT)/spec/sfdr_deck/tt
SFDR_COMMIT := $(BUILD)/sfdr_commit.txt
SFDR_PNG    := $(BUILD)/sfdr_spectrum.png
SFDR_DOC    := doc/sfdr_spectrum_tt.png

sfdr: build
	rm -f $(SFDR_COMMIT)
	signoff sim benches/crossings.toml sfdr_deck --corner tt --out $(SFDR_OUT)
	echo $(COMMIT) > $(SFDR_COMMIT)
	$(MAKE) sfdr-png

sfdr-png:
	test -s $(SFDR_COMMIT) || { echo "no finished sfdr run: make sfdr"; exit 1; }
	SIGNOFF_DIR=$(SFDR_RUN) $(PYTHON) benches/sfdr_post.py --plot $(SFDR_PNG) \
		--label "sfdr bench, tt, extracted blocks, commit $$(cat $(SFDR_COMMIT))"
	@echo "spectrum: $(SFDR_PNG)"

sfdr-doc:
	$(MAKE) sfdr-png SFDR_PNG=$(SFDR_DOC)

# ------------------------------------------------------------------ pad capacitance
# One-off measurement at tt; the benches carry its figure.
PAD_DIR := $(BUILD)/padcap

padcap:
	mkdir -p $(PAD_DIR)
	printf 'set num_threads=1\nosdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\nosdi $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi\n' > $(PAD_DIR)/.spiceinit
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|g' benches/pad_cap.spice > $(PAD_DIR)/pad_cap.spice
	cd $(PAD_DIR) && SPICE_USERINIT_DIR=. $(NGSPICE) -b pad_cap.spice | grep '^c_pad'

# ------------------------------------------------------------------ long runs, outside CI
# Each writes a summary to build/ and fails after writing it when a run did.
JOBS ?= 3

# 300 mismatch samples of the linearity bench at tt. signoff's own table
# gives the worst of each figure and its sample; a sample whose states fail
# the node-range or current-sum check is listed with the bench's message.
LINEARITY_RUN := $(BUILD)/linearity300

linearity300:
	mkdir -p $(BUILD)
	status=0; signoff sim signoff/yarstep.toml linearity --corner tt --samples 300 -j $(JOBS) \
		--out $(LINEARITY_RUN) > $(LINEARITY_RUN).log 2>&1 || status=$$?; \
	{ echo "# Linearity, 300 mismatch samples at tt, extracted array and bias"; echo; \
	  cat $(LINEARITY_RUN)/spec/table.md 2>/dev/null || echo "no table: the run did not finish"; echo; \
	  echo "## Failed samples"; echo; \
	  grep -H '^linearity:' $(LINEARITY_RUN)/spec/linearity/*/command.log 2>/dev/null \
	    | sed 's|^$(LINEARITY_RUN)/spec/linearity/||; s|/command.log:| |' || true; \
	  echo; echo "signoff sim exit status: $$status"; } > $(LINEARITY_RUN).md; \
	cat $(LINEARITY_RUN).md; exit $$status

# Short benches at the crossings that the specification's ranges allow, from
# benches/crossings.toml: driver and psrr_ac at every case, zout where
# supplies are not split and at the passives case with the least room for T0,
# the whole-DAC psrr where supplies are split and at that passives case.
CROSSINGS        := $(BUILD)/crossings
CROSSING_CASES   := ss_cold,ff_hot_low,sf,fs,ss_cold_split_up,ss_cold_split_down,ff_hot_split_up,ff_hot_split_down,ss_cold_passives_bcs,ff_hot_passives_wcs,ss_hot_passives_bcs
CROSSING_UNSPLIT := ss_cold,ff_hot_low,sf,fs,ss_cold_passives_bcs,ff_hot_passives_wcs
CROSSING_SPLIT   := ss_cold_split_up,ss_cold_split_down,ff_hot_split_up,ff_hot_split_down,ss_hot_passives_bcs

# Power-up from zero at the slow-cold and fast-hot corners, and once at tt
# with iref absent
STARTUP := $(BUILD)/startup

startup:
	signoff sim benches/crossings.toml startup --corner ss_cold,ff_hot -j $(JOBS) \
		--out $(STARTUP)/with_iref > $(STARTUP)_with_iref.log 2>&1; \
	status=$$?; \
	signoff sim benches/crossings.toml startup --corner tt --at iref_on=0 -j $(JOBS) \
		--out $(STARTUP)/without_iref > $(STARTUP)_without_iref.log 2>&1 || status=1; \
	grep -h '^startup' $(STARTUP)_with_iref.log $(STARTUP)_without_iref.log; \
	exit $$status

crossings:
	signoff validate benches/crossings.toml
	mkdir -p $(CROSSINGS)
	status=0; \
	signoff sim benches/crossings.toml driver --corner $(CROSSING_CASES) -j $(JOBS) \
		--out $(CROSSINGS)/driver > $(CROSSINGS)/driver.log 2>&1 || status=1; \
	signoff sim benches/crossings.toml zout --corner $(CROSSING_UNSPLIT),ss_hot_passives_bcs -j $(JOBS) \
		--out $(CROSSINGS)/zout > $(CROSSINGS)/zout.log 2>&1 || status=1; \
	signoff sim benches/crossings.toml psrr_ac --corner $(CROSSING_CASES) -j $(JOBS) \
		--out $(CROSSINGS)/psrr_ac > $(CROSSINGS)/psrr_ac.log 2>&1 || status=1; \
	signoff sim benches/crossings.toml psrr --corner $(CROSSING_SPLIT) -j $(JOBS) \
		--out $(CROSSINGS)/psrr > $(CROSSINGS)/psrr.log 2>&1 || status=1; \
	$(PYTHON) benches/crossings_table.py --output $(CROSSINGS).md \
		$(CROSSINGS)/driver $(CROSSINGS)/zout $(CROSSINGS)/psrr_ac $(CROSSINGS)/psrr || status=1; \
	grep -h '^row ' $(CROSSINGS)/driver.log $(CROSSINGS)/zout.log $(CROSSINGS)/psrr_ac.log $(CROSSINGS)/psrr.log | grep -v ' met ' || true; \
	exit $$status

# ------------------------------------------------------------------ datasheet plots
# Each plot names its bench, corner and commit. linearity-plot also writes
# the test-mode states of its worst sample as the tester's example log.
LINEARITY30 := $(BUILD)/linearity30
ZOUT_SWEEP  := $(BUILD)/zout_sweep
TEST_MODE   := $(BUILD)/test_mode

linearity-plot:
	signoff sim signoff/yarstep.toml linearity --corner tt --samples 30 -j $(JOBS) \
		--out $(LINEARITY30) > $(LINEARITY30).log 2>&1 || { tail -20 $(LINEARITY30).log; exit 1; }
	$(PYTHON) benches/linearity_record.py $(LINEARITY30) --png doc/linearity_tt.png \
		--log tests/cases/tester_tt_worst_inl.csv --label "tt, extracted array and bias, commit $(COMMIT)"

zout-plot:
	signoff sim signoff/yarstep.toml zout_sweep --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) \
		--out $(ZOUT_SWEEP) > $(ZOUT_SWEEP).log 2>&1 || { tail -20 $(ZOUT_SWEEP).log; exit 1; }
	grep '^zout_sweep' $(ZOUT_SWEEP).log
	$(PYTHON) benches/zout_sweep.py --plot $(ZOUT_SWEEP) doc/zout_unary.png \
		--label "extracted array and bias, commit $(COMMIT)"

# avdd rejection of array and bias from 100 kHz to 100 MHz at four corners,
# with each path's share, into build/psrr_curve.md and doc/psrr_frequency.png
PSRR_CURVE  := $(BUILD)/psrr_curve
PSRR_SOURCE := $(BUILD)/psrr_source

psrr-curve:
	signoff sim benches/psrr_curve.toml psrr_curve --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) \
		--out $(PSRR_CURVE) > $(PSRR_CURVE).log 2>&1 || { tail -20 $(PSRR_CURVE).log; exit 1; }
	{ echo "# avdd rejection and its paths, extracted array and bias, commit $(COMMIT)"; echo; \
	  echo "Levels are dB below the avdd tone at the differential output, full scale."; \
	  for corner in tt ss_cold ss_hot ff_hot; do echo; echo "## $$corner"; echo; \
	    cat $(PSRR_CURVE)/spec/psrr_curve/$$corner/psrr_paths.md; done; } > $(PSRR_CURVE).md
	grep '^psrr_curve' $(PSRR_CURVE).log
	$(PYTHON) benches/psrr_curve.py --plot $(PSRR_CURVE) doc/psrr_frequency.png \
		--label "extracted array and bias, commit $(COMMIT)"

# Rejection at 10 MHz at the slow corners against iref's source resistance,
# returned to avdd with 0.1 pF
psrr-source:
	signoff sim benches/psrr_curve.toml psrr_source --corner ss_cold,ss_hot -j $(JOBS) \
		--out $(PSRR_SOURCE) > $(PSRR_SOURCE).log 2>&1 || { tail -20 $(PSRR_SOURCE).log; exit 1; }
	grep '^psrr_source' $(PSRR_SOURCE).log

# Runs behind the datasheet's operating conditions: full scale settling after
# iref starts, zout and psrr_ac with iref 10 % low and high, each at four
# corners, and the driver bench with the clock high for 40 % and 60 % of the
# period at the slow-cold and fast-hot corners
CONDITIONS := $(BUILD)/conditions
CONDITION_BENCHES := bias_settle zout_iref90 zout_iref110 psrr_ac_iref90 psrr_ac_iref110

conditions:
	$(PYTHON) benches/driver_duty.py --output $(BUILD)/duty
	$(PYTHON) benches/iref_range.py --output $(BUILD)/iref
	mkdir -p $(CONDITIONS)
	status=0; \
	for bench in $(CONDITION_BENCHES); do \
		signoff sim benches/conditions.toml $$bench --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) \
			--out $(CONDITIONS)/$$bench > $(CONDITIONS)/$$bench.log 2>&1 || status=1; \
	done; \
	for duty in 40 60; do \
		signoff sim benches/conditions.toml driver_duty$$duty --corner ss_cold,ff_hot -j $(JOBS) \
			--out $(CONDITIONS)/duty$$duty > $(CONDITIONS)/duty$$duty.log 2>&1 || status=1; \
	done; \
	grep -h '^[a-z_0-9]* [a-z_]*: \|^row ' $(CONDITIONS)/*.log; \
	exit $$status

# The routed decoder's power at the typical library with the activity of the
# sine table, from a gate-level run of the routed netlist
FLOW_RESULTS := $(BUILD)/flow/results/ihp-sg13g2/decoder/base

decoder-power:
	test -f $(FLOW_RESULTS)/6_final.odb || $(PYTHON) flow/run.py
	status=0; $(PYTHON) flow/power.py > $(BUILD)/decoder_power.log 2>&1 || status=$$?; \
	cat $(BUILD)/decoder_power.log; exit $$status

# Setup and hold at the decoder's input pins, and the latches' margin on q with
# the clock high 40, 50 and 60 % of the period, at three library corners
decoder-pins:
	test -f $(FLOW_RESULTS)/6_final.odb || $(PYTHON) flow/run.py
	status=0; $(PYTHON) flow/pins.py > $(BUILD)/decoder_pins.log 2>&1 || status=$$?; \
	cat $(BUILD)/decoder_pins.log; exit $$status

# The whole DAC in test mode at tt: the reading of each state and its settling
test-mode:
	signoff sim benches/crossings.toml test_mode --corner tt -j 1 \
		--out $(TEST_MODE) > $(TEST_MODE).log 2>&1 || { tail -20 $(TEST_MODE).log; exit 1; }
	grep '^test_mode' $(TEST_MODE).log

# ------------------------------------------------------------------ model sweeps
# Model sweeps at tt from the model's own fits (benches/model.toml). Each
# writes a summary and a plot under build/, and fails after writing them when
# a run did. model-frequency also renews the datasheet's curve in doc/.
MODEL_FITS     := $(BUILD)/model_fits
MODEL_FITS_RUN := $(MODEL_FITS)/spec/model_fits/tt
MODEL_STATIC   := $(BUILD)/model_static

$(MODEL_FITS_RUN)/model.json:
	signoff sim benches/model.toml model_fits --corner tt -j $(JOBS) --out $(MODEL_FITS) \
		> $(MODEL_FITS).log 2>&1 || { cat $(MODEL_FITS).log; exit 1; }

model-frequency:
	rm -rf $(MODEL_FITS)
	mkdir -p $(BUILD)
	status=0; $(MAKE) -s $(MODEL_FITS_RUN)/model.json || status=$$?; \
	$(PYTHON) benches/model_sweeps.py frequency --fits $(MODEL_FITS_RUN)/model.json \
		--run "model_fits bench at tt, extracted blocks, commit $$(git rev-parse --short HEAD)" \
		--output $(BUILD)/model_frequency.md --plot $(BUILD)/model_frequency.png \
		--datasheet-plot doc/model_sfdr_frequency.png || status=$$?; \
	[ $$status = 0 ] || { echo "# Model SFDR against tone and amplitude"; echo; \
		echo "The run failed (status $$status); see $(MODEL_FITS).log."; } > $(BUILD)/model_frequency.md; \
	cat $(BUILD)/model_frequency.md; exit $$status

# The cell currents of mismatch samples 1 to 30 (seed k for sample k),
# every other fit nominal at tt
model-mismatch:
	rm -rf $(MODEL_FITS) $(MODEL_STATIC)
	mkdir -p $(BUILD)
	status=0; $(MAKE) -s $(MODEL_FITS_RUN)/model.json || status=$$?; \
	signoff sim benches/model.toml model_static --corner tt --samples 30 -j $(JOBS) --out $(MODEL_STATIC) \
		> $(MODEL_STATIC).log 2>&1 || status=$$?; \
	$(PYTHON) benches/model_sweeps.py mismatch --fits $(MODEL_FITS_RUN)/model.json \
		--samples $(MODEL_STATIC)/spec/model_static --expected 30 \
		--run "model_fits at tt and model_static over 30 samples, extracted blocks, commit $$(git rev-parse --short HEAD)" \
		--output $(BUILD)/model_mismatch.md --plot $(BUILD)/model_mismatch.png || status=$$?; \
	[ -s $(BUILD)/model_mismatch.md ] || { echo "# Model SFDR with mismatch samples"; echo; \
		echo "The run failed (status $$status); see $(MODEL_FITS).log and $(MODEL_STATIC).log."; } \
		> $(BUILD)/model_mismatch.md; \
	echo "signoff and sweep exit status: $$status" >> $(BUILD)/model_mismatch.md; \
	cat $(BUILD)/model_mismatch.md; exit $$status

# The switching fits at tt against the budgets of feedthrough charge per
# unary edge and of hand-off time between 1 and 19 cells switching. The
# bench's message names a figure over its budget.
MODEL_BUDGET := $(BUILD)/model_budget

model-budget:
	mkdir -p $(BUILD)
	status=0; signoff sim benches/model.toml model_budget --corner tt -j $(JOBS) --out $(MODEL_BUDGET) \
		> $(MODEL_BUDGET).log 2>&1 || status=$$?; \
	grep -h '^model' $(MODEL_BUDGET)/spec/model_budget/tt/command.log 2>/dev/null || true; \
	grep -h '^model_budget' $(MODEL_BUDGET).log || true; \
	exit $$status

# ------------------------------------------------------------------ sign-off
signoff: build
	signoff run signoff/yarstep.toml

# Minutes of each bench in the last sign-off run of the whole DAC, from the
# file times of its run folders
bench-minutes:
	$(PYTHON) benches/bench_minutes.py $(BUILD)/signoff/yarstep

clean:
	rm -rf $(DECODER_DIR) $(LOGIC_DIR)
