# ampexcite build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/ampexcite.toml
RECORDS = benches/records.toml
BUILD = build

.PHONY: all build logic logic-bench decks function blocks noise-ss noise-ff flow sweep transfer-reltol crossings yield ripple-clock ripple-clock-avdd ripple-clock-dvdd sine-record
.PHONY: test pytest signoff signoff-csa signoff-switch signoff-main pending clean

all: build function

build: $(BUILD)/logic_cosim.vvp logic $(BUILD)/gds/csa.gds $(BUILD)/gds/switch_array.gds

# compile the logic for d_cosim and read it in Yosys
$(BUILD)/logic_cosim.vvp: rtl/ampexcite_logic.sv benches/logic_cosim.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -s logic_cosim -o $@ benches/logic_cosim.sv rtl/ampexcite_logic.sv

# draw the unit array in the derived order
$(BUILD)/gds/csa.gds: layout/csa.py ampexcite/sequence.py ampexcite/csa_netlist.py
	$(PYTHON) layout/csa.py --output $@

# render the picture of the array in doc/
doc/csa_layout.png: $(BUILD)/gds/csa.gds layout/csa_png.py
	klayout -zz -r layout/csa_png.py -rd gds=$(BUILD)/gds/csa.gds -rd png=$@

# draw the switch array with its channels in the order of csa's drain ports
$(BUILD)/gds/switch_array.gds: layout/switch_array.py ampexcite/switch_array_netlist.py $(BUILD)/gds/csa.gds
	$(PYTHON) layout/switch_array.py --csa $(BUILD)/gds/csa.gds --output $@

doc/switch_array_layout.png: $(BUILD)/gds/switch_array.gds layout/csa_png.py
	klayout -zz -r layout/csa_png.py -rd gds=$(BUILD)/gds/switch_array.gds -rd png=$@

logic: rtl/ampexcite_logic.sv
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/yosys.log -p "read_slang rtl/ampexcite_logic.sv; hierarchy -check -top ampexcite_logic; synth -top ampexcite_logic; stat" 
	@grep -E "^ +[0-9]+ cells$$" $(BUILD)/yosys.log | tail -1 | grep . || { echo "no cell count in $(BUILD)/yosys.log"; exit 1; }

# run the logic's self-checking bench and reset test in Icarus
logic-bench:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt --out $(BUILD)/logic_bench

# rewrite the transient decks after a change to their writer
decks:
	$(PYTHON) benches/generate.py

# play the sine at typical and print its figures
function: build
	$(SIGNOFF) sim $(CONFIG) sine --corner tt

# run the block check decks at tt, outside CI, and rank the output noise contributors
KIT = $(PDK_ROOT)/ihp-sg13g2
SPICEINIT = printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
  $(foreach model,psp103 psp103_nqs r3_cmc mosvar,'osdi $(KIT)/libs.tech/ngspice/osdi/$(model).osdi') \
  'setcs sourcepath = ( $$sourcepath $(KIT)/libs.tech/ngspice/models $(KIT)/libs.ref/sg13g2_stdcell/spice )'
blocks:
	mkdir -p $(BUILD)/blocks
	rm -f $(BUILD)/blocks/noise_check_devices.txt
	$(SPICEINIT) > $(BUILD)/blocks/.spiceinit
	cd benches/blocks && for deck in *.sp; do \
	  echo "== $$deck"; SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/blocks ngspice -b $$deck > $(CURDIR)/$(BUILD)/blocks/$${deck%.sp}.log 2>&1 \
	  || { echo "$$deck failed, see $(BUILD)/blocks/$${deck%.sp}.log"; exit 1; }; \
	  grep -E "PASS|FAIL|RESULT" $(CURDIR)/$(BUILD)/blocks/$${deck%.sp}.log | head -40; done
	$(PYTHON) benches/noise_contributors.py $(BUILD)/blocks/noise_check_devices.txt

# run the noise deck at the slow and fast corners, outside CI
NOISE_ss = -e 's/mos_tt/mos_ss/g' -e 's/res_typ/res_wcs/' -e 's/cap_typ/cap_wcs/' -e 's/avdd=3.3 dvdd=1.2/avdd=3.0 dvdd=1.08/' -e 's/celsius = 27/celsius = -40/'
NOISE_ff = -e 's/mos_tt/mos_ff/g' -e 's/res_typ/res_bcs/' -e 's/cap_typ/cap_bcs/' -e 's/avdd=3.3 dvdd=1.2/avdd=3.6 dvdd=1.32/' -e 's/celsius = 27/celsius = 125/'
noise-ss noise-ff: noise-%:
	mkdir -p $(BUILD)/noise_$*
	rm -f $(BUILD)/noise_$*/noise_check_devices.txt
	$(SPICEINIT) > $(BUILD)/noise_$*/.spiceinit
	sed $(NOISE_$*) -e 's#\.\./\.\./circuits/#$(CURDIR)/circuits/#' -e 's#\.\./\.\./build/blocks/#$(CURDIR)/$(BUILD)/noise_$*/#' \
	  benches/blocks/noise_check.sp > $(BUILD)/noise_$*/noise_check.sp
	! grep -nE 'mos_tt|res_typ|cap_typ|avdd=3.3|celsius = 27' $(BUILD)/noise_$*/noise_check.sp || { echo "the copy still holds tt settings"; exit 1; }
	cd $(BUILD)/noise_$* && SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/noise_$* ngspice -b noise_check.sp > noise_check.log 2>&1 \
	  || { echo "noise_check.sp failed at $*, see $(BUILD)/noise_$*/noise_check.log"; exit 1; }
	grep -E "PASS|FAIL|RESULT" $(BUILD)/noise_$*/noise_check.log
	$(PYTHON) benches/noise_contributors.py $(BUILD)/noise_$*/noise_check_devices.txt

# run the logic's stock OpenROAD flow at the slow and fast corners
flow:
	$(PYTHON) flow/flow.py --work $(BUILD)/flow

# simulate every code of mismatch sample 1 at tt on 7 sessions, against the built transfer
sweep: build
	$(SIGNOFF) sim $(RECORDS) transfer --corner tt --samples 2 -j 3 -D transfer_options="--sweep 7" --out $(BUILD)/sweep

# the transfer at tt with the solver ten times tighter
transfer-reltol: build
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt --samples 0 -D transfer_options="--tighten 10" --out $(BUILD)/transfer_reltol

# the whole-DAC benches once at each crossing of the specification's ranges
CROSSINGS = fast_hot_low,fast_slow_passives,slow_fast_passives,slow_hot
crossings: build
	$(SIGNOFF) sim $(RECORDS) transfer step ripple --corner $(CROSSINGS) --samples 0 -j 8 --out $(BUILD)/crossings

# the transfer at tt on 64 mismatch samples, against model dies drawn from their spread
YIELD = $(BUILD)/yield
YIELD_CORES ?= 8
yield: build
	$(SIGNOFF) sim $(CONFIG) transfer --corner tt --samples 64 -j $(YIELD_CORES) --out $(YIELD)
	$(PYTHON) benches/yield_record.py $(YIELD)/spec/transfer | tee $(YIELD)/record.txt

# run the ripple bench with the clock running at tt, outside CI, one deck a supply (make -j2 runs both at once)
RIPPLE_CLOCK = $(BUILD)/ripple_clock
ripple-clock: ripple-clock-avdd ripple-clock-dvdd
	SIGNOFF_DIR=$(RIPPLE_CLOCK) $(PYTHON) benches/post.py ripple_clock

ripple-clock-avdd ripple-clock-dvdd: ripple-clock-%:
	mkdir -p $(RIPPLE_CLOCK)/$*
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' \
	  $(foreach model,psp103 psp103_nqs r3_cmc mosvar,'osdi $(KIT)/libs.tech/ngspice/osdi/$(model).osdi') \
	  'setcs sourcepath = ( $$sourcepath $(KIT)/libs.tech/ngspice/models $(KIT)/libs.ref/sg13g2_stdcell/spice )' > $(RIPPLE_CLOCK)/$*/.spiceinit
	cd $(RIPPLE_CLOCK)/$* && SPICE_USERINIT_DIR=$(CURDIR)/$(RIPPLE_CLOCK)/$* ngspice -b $(CURDIR)/benches/ripple_clock_$*.sp > run.log 2>&1 \
	  || { echo "ripple_clock_$*.sp failed, see $(RIPPLE_CLOCK)/$*/run.log"; exit 1; }

# play one period of a full-scale 10 kHz sine on the transistors at tt, 8 segments on 8 cores, outside CI
SINE_RECORD = $(BUILD)/sine_record
sine-record: build
	$(SIGNOFF) sim $(RECORDS) sine_record --corner tt --out $(SINE_RECORD)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(MAKE) --no-print-directory signoff-csa signoff-switch signoff-main

signoff-csa:
	$(SIGNOFF) run signoff/csa.toml

signoff-switch:
	$(SIGNOFF) run signoff/switch_array.toml

signoff-main:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# run pytest and the three sign-offs side by side after the build, each one's output kept together
test:
	$(MAKE) --no-print-directory -j3 build
	$(MAKE) --no-print-directory --output-sync=recurse -j4 pytest signoff-csa signoff-switch signoff-main
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf $(BUILD)
