IVERILOG ?= iverilog
YOSYS    ?= yosys

build   := ../build/rtl
sources := sequencer.sv sequencer_cosim.sv

.PHONY: all cosim synth clean

all: cosim synth

# d_cosim takes the first top-level module as the cosimulation boundary
cosim: $(build)/sequencer.vvp

$(build)/sequencer.vvp: $(sources) | $(build)
	$(IVERILOG) -g2012 -Wall -s sequencer_cosim -o $@ $(sources)

synth: $(build)/sequencer_synth.json

$(build)/sequencer_synth.json: sequencer.sv | $(build)
	$(YOSYS) -q -l $(build)/sequencer_synth.log \
	    -p 'read_slang sequencer.sv; synth -top sequencer; check -assert' \
	    -p 'select -assert-none t:$$dlatch* t:$$_DLATCH*; write_json $@'

$(build):
	mkdir -p $@

clean:
	rm -f $(build)/sequencer.vvp $(build)/sequencer_synth.json $(build)/sequencer_synth.log
