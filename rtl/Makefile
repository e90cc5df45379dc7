YOSYS ?= yosys

build := ../build/rtl

.PHONY: all synth clean

all: synth

synth: $(build)/sequencer_synth.json

$(build)/sequencer_synth.json: sequencer.sv | $(build)
	$(YOSYS) -q -l $(build)/sequencer_synth.log \
	    -p 'read_slang sequencer.sv; synth -top sequencer; check -assert' \
	    -p 'select -assert-none t:$$dlatch* t:$$_DLATCH*; write_json $@'

$(build):
	mkdir -p $@

clean:
	rm -f $(build)/sequencer_synth.json $(build)/sequencer_synth.log
