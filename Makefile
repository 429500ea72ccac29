export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

PYTHON ?= python3
BUILD := build
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/xschem/%.spice)
COSIM := $(BUILD)/verilator/coch_seq_cosim.so

CORNER ?= tt
BENCH ?= lpf_step

.PHONY: all netlists cosim ac unit signoff pending test block clean

all: netlists cosim ac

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

# TYPICAL RESPONSE
ac: netlists cosim
	signoff sim signoff/channel.toml ac --corner tt

# CHECKS
unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists cosim
	signoff run signoff/channel.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlists cosim unit
	signoff run signoff/channel.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# BLOCK BENCHES
# make block BENCH=bias CORNER=ff_hot runs benches/blocks/bias.sp in its own folder
block: netlists
	@rm -rf $(BUILD)/blocks/$(BENCH)-$(CORNER) && mkdir -p $(BUILD)/blocks/$(BENCH)-$(CORNER)
	cp $(SPICEINIT) $(BUILD)/blocks/$(BENCH)-$(CORNER)/.spiceinit
	cp benches/corners/$(CORNER).spice $(BUILD)/blocks/$(BENCH)-$(CORNER)/corner.spice
	cat $(NETLISTS) $(wildcard spice/*.spice) >$(BUILD)/blocks/$(BENCH)-$(CORNER)/cells.spice
	cp benches/blocks/$(BENCH).sp $(BUILD)/blocks/$(BENCH)-$(CORNER)/
	cd $(BUILD)/blocks/$(BENCH)-$(CORNER) && ngspice -b $(BENCH).sp 2>&1 | tee run.log | grep -E '^[a-z_0-9]+ *= ' || { tail -20 run.log; exit 1; }

clean:
	rm -rf $(BUILD)
