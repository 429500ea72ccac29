export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON ?= python3
BUILD := build
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
COSIM := $(BUILD)/verilator/coch_seq_cosim.so
LAYOUT := $(BUILD)/layout/coch_core.gds
EXTRACTED := $(BUILD)/extracted/coch_core.merged.spice
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz

CORNER ?= tt
BENCH ?= lpf_step

.PHONY: all netlists cosim layout extract plots datasheet ac flow unit signoff pending test block crossings dead-state dr-step overload model model-curves clean

all: netlists cosim layout extract ac

# XSCHEM NETLISTS
netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(BUILD)/xschem/home/.xschem
	HOME=$(abspath $(BUILD)/xschem/home) xschem -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile xschem/xschemrc -o $(abspath $(@D)) -N $(@F) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# SEQUENCER LIBRARY FOR D_COSIM
# vlnggen names the library after the first .v file, so the wrapper goes first
cosim: $(COSIM)

$(COSIM): rtl/coch_seq_cosim.v rtl/coch_seq.sv
	@rm -rf $(@D) && mkdir -p $(@D)
	cp $^ $(@D)/
	cd $(@D) && ngspice vlnggen -- -Wall coch_seq_cosim.v >vlnggen.log 2>&1 || { tail -30 vlnggen.log; exit 1; }
	@test -s $@

# CORE LAYOUT
layout: $(LAYOUT)

$(LAYOUT): layout/coch_core.py
	@mkdir -p $(@D)
	$(KLAYOUT) -t -r layout/coch_core.py -rd out=$@ >$(BUILD)/layout/coch_core.log 2>&1 || { cat $(BUILD)/layout/coch_core.log; exit 1; }
	@test -s $@

# EXTRACTED CORE
# Magic writes each finger as a device; the channel simulates the fingers merged back into
# transistors, with every parasitic capacitor kept
extract: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) $(NETLISTS) layout/merge_fingers.py
	signoff extract signoff/core.toml -D extracted= coch_core
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/coch_core.spice $@

# DOCUMENT PLOTS
# the layout picture in doc/ is made from the built GDS
plots: doc/core_layout.png

doc/core_layout.png: $(LAYOUT) layout/plot.py
	$(KLAYOUT) -r layout/plot.py -rd gds=$(LAYOUT) -rd png=$@

# DATASHEET CURVES
# from the records of the last `make test` (signoff run of the channel), with CF over temperature
# from an ac run at tt; the model bench gives no response at ss_cold
MODEL_CORNERS ?= tt,ff_hot
datasheet: netlists cosim extract
	@test -d $(BUILD)/signoff/channel/spec/ac || { echo "no channel run in $(BUILD)/signoff/channel: run make test first" >&2; exit 1; }
	signoff sim signoff/channel.toml ac --corner tt --at temp=0,27,70 -j 3 --out $(BUILD)/datasheet/temperature
	$(PYTHON) benches/post/datasheet.py --spec $(BUILD)/signoff/channel/spec --temperature $(BUILD)/datasheet/temperature/spec \
	  --model $(BUILD)/signoff/channel/spec/model --model-corners $(MODEL_CORNERS) --out doc

# TYPICAL RESPONSE
ac: netlists cosim extract
	signoff sim signoff/channel.toml ac --corner tt

# SEQUENCER FLOW
# the stock OpenROAD flow on coch_seq, under build/flow
flow:
	flow/run.sh

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists cosim extract
	signoff run signoff/core.toml
	signoff run signoff/channel.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlists cosim extract unit
	signoff run signoff/core.toml; core=$$?; \
	signoff run signoff/channel.toml; channel=$$?; \
	$(MAKE) --no-print-directory pending; \
	test $$core -eq 0 && test $$channel -eq 0

# BLOCK BENCHES
# make block BENCH=bias CORNER=ff_hot runs benches/blocks/bias.sp in its own folder; with
# CORE=extracted the core's leaves give way to its extraction
CORE ?= schematic
CORE_LEAVES := coch_lpf1_half coch_lpf1_split coch_lpf2_half coch_lpf2_split
CORE_LEVELS := spice/coch_core.spice spice/coch_lpf1.spice spice/coch_lpf2.spice
ifeq ($(CORE),extracted)
BLOCK_DIR := $(BUILD)/blocks/$(BENCH)-$(CORNER)-extracted
BLOCK_CELLS := $(filter-out $(CORE_LEAVES:%=$(BUILD)/xschem/%.spice),$(NETLISTS)) \
  $(filter-out $(CORE_LEVELS),$(wildcard spice/*.spice)) $(EXTRACTED)
else
BLOCK_DIR := $(BUILD)/blocks/$(BENCH)-$(CORNER)
BLOCK_CELLS := $(NETLISTS) $(wildcard spice/*.spice)
endif

block: netlists $(if $(filter extracted,$(CORE)),$(EXTRACTED))
	@rm -rf $(BLOCK_DIR) && mkdir -p $(BLOCK_DIR)
	cp $(SPICEINIT) $(BLOCK_DIR)/.spiceinit
	cp benches/corners/$(CORNER).spice $(BLOCK_DIR)/corner.spice
	cat $(BLOCK_CELLS) >$(BLOCK_DIR)/cells.spice
	cp benches/blocks/$(BENCH).sp $(BLOCK_DIR)/
	cd $(BLOCK_DIR) && ROOT=$(CURDIR) ngspice -b $(BENCH).sp 2>&1 | tee run.log | grep -E '^[a-z_0-9]+ *= ' || { tail -20 run.log; exit 1; }

# CROSSINGS
# each block's shortest bench at the corners that the supply, temperature and capacitor ranges
# cross, the core's bench again on its extraction, then the channel's ac at the six crossings;
# a failed run is reported, not fatal
CROSSINGS := ss_cold_1v32 ff_hot_1v08 ss_cold_cap_bcs ff_hot_cap_wcs ss_cold
CHANNEL_CROSSINGS := ss_0c_1v32 ff_70c_1v08 ss_0c_cap_bcs ss_70c_cap_bcs ff_0c_cap_wcs ff_70c_cap_wcs
CROSSING_BENCHES := bias gm lpf_step core_ac env ctl

crossings: netlists cosim extract
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench $$corner"; \
	  $(MAKE) --no-print-directory block BENCH=$$bench CORNER=$$corner || echo "FAILED $$bench $$corner"; \
	done; done
	@for corner in $(CROSSINGS); do \
	  echo "== core_ac $$corner extracted"; \
	  $(MAKE) --no-print-directory block BENCH=core_ac CORNER=$$corner CORE=extracted || echo "FAILED core_ac $$corner extracted"; \
	done
	@for corner in $(CHANNEL_CROSSINGS); do \
	  echo "== ac $$corner"; \
	  signoff sim benches/records.toml ac --corner $$corner --out $(BUILD)/records/ac_$$corner || echo "FAILED ac $$corner"; \
	done

# DEAD STATE
# 30 ms of the channel from every node at 0 V with precharge skipped, at the two extreme corners,
# outside CI (benches/records.toml)
dead-state: netlists cosim extract
	signoff sim benches/records.toml dead_state --corner ss_cold --out $(BUILD)/records/dead_state_ss_cold
	signoff sim benches/records.toml dead_state --corner ff_hot --out $(BUILD)/records/dead_state_ff_hot

# COMPRESSION STEP
# the dr bench and a copy whose compression tones run at half the step, at one corner, outside CI
# (benches/records.toml)
dr-step: netlists cosim extract
	@mkdir -p $(BUILD)/records
	sed 's/^set tone_step = 1u$$/set tone_step = 0.5u/' benches/lib/compression.spice >$(BUILD)/records/compression_half_step.spice
	grep -q '^set tone_step = 0.5u$$' $(BUILD)/records/compression_half_step.spice
	sed 's|^.include $$ROOT/benches/lib/compression.spice$$|.include $$ROOT/$(BUILD)/records/compression_half_step.spice|' benches/dr.sp >$(BUILD)/records/dr_half_step.sp
	grep -q 'compression_half_step.spice' $(BUILD)/records/dr_half_step.sp
	signoff sim benches/records.toml dr dr_half_step --corner $(CORNER) -j 2 --out $(BUILD)/records/dr_step_$(CORNER)

# OVERLOAD
# a CF tone 20 dB above compression for 5 ms, then silence, at ff_hot and ss_cold, outside CI
# (benches/records.toml)
overload: netlists cosim extract
	signoff sim benches/records.toml overload --corner ff_hot,ss_cold -j 2 --out $(BUILD)/records/overload

# CHANNEL MODEL
# make model CORNER=ss_cold runs the model bench at one corner; model-curves runs it at tt and draws
# doc/model_level.png and doc/model_ladder.png from its parameters, with transistor spot checks
model: netlists extract
	signoff sim signoff/channel.toml model --corner $(CORNER)

model-curves: netlists extract
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/channel.toml model --corner tt
	$(PYTHON) model/curves.py --spot

clean:
	rm -rf $(BUILD)
