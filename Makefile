PYTHON ?= python3
CONFIG := signoff/risetrack.toml
BENCHES := function mute sfdr undersampled settling late_step feedthrough power powerdown wakeup stability noise offset
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
TIGHT := build/converge/risetrack.toml
SEQUENCER := build/spice/sequencer.spice
PACKAGES := build/packages.stamp
SCHEMATIC_BENCHES := function mute sfdr undersampled switch headroom settling late_step feedthrough power powerdown wakeup \
	stability noise

.PHONY: all rtl layout sequencer sequencer-tb test pytest signoff-macro signoff-core schematic datasheet sizing converge model crossed crossed-blocks crossed-sfdr window window-mismatch offset-breakdown clean $(addprefix model-,$(CORNERS)) $(addprefix sim-,$(BENCHES)) $(addprefix converge-,$(CORNERS))

# layout and sequencer, then the whole macro at tt, one bench after another (make -j runs them side by side)
all: layout sequencer sequencer-tb $(addprefix sim-,$(BENCHES))

# the records at the nominal input common mode only; their window rows run in make window
AT_sfdr := --at cm=1.0
AT_undersampled := --at cm=1.0

$(addprefix sim-,$(BENCHES)): sim-%: rtl layout sequencer
	signoff sim $(CONFIG) $* --corner tt --samples 0 $(AT_$*) --out build/sim/$*

# python packages of requirements.txt, once for each change of the file
$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

rtl layout sequencer sequencer-tb pytest sizing offset-breakdown schematic datasheet: | $(PACKAGES)

rtl:
	$(MAKE) -C rtl

layout:
	$(PYTHON) layout/core.py

# routed sequencer from the stock flow, written as standard-cell spice by openroad's write_cdl
sequencer: $(SEQUENCER)

$(SEQUENCER): rtl/sequencer.sv $(wildcard flow/*)
	$(PYTHON) flow/run.py build/flow
	$(PYTHON) flow/netlist.py build/flow $@

sequencer-tb:
	$(PYTHON) rtl/sequencer_tb.py build/sequencer_tb

test: rtl layout
	$(MAKE) --no-print-directory -j 4 --output-sync=target pytest signoff-macro signoff-core
	@echo "signoff/pending:"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the tests and the core's sign-off need no sequencer, so they run beside the flow and then beside the
# macro's rows; each prints whole when it ends
signoff-macro: sequencer
	signoff run $(CONFIG)

signoff-core:
	signoff run signoff/core.toml

sizing:
	$(PYTHON) -m risetrack.sizing

# the macro's benches with the core's schematic at every corner, no mismatch, for the datasheet's schematic
# rows, outside CI
schematic: rtl layout sequencer
	signoff sim $(CONFIG) $(SCHEMATIC_BENCHES) --schematic --samples 0 -j 8 --out build/schematic/risetrack
	signoff sim signoff/core.toml core_sfdr --schematic --samples 0 -j 5 --out build/schematic/core

# tables and plots of doc/datasheet.rst from the sign-off runs of make test and the runs of make schematic
datasheet:
	$(PYTHON) -m risetrack.datasheet

# sfdr at every corner with the tolerances ten times tighter, to show that the figures have converged
converge: $(addprefix converge-,$(CORNERS))

$(TIGHT): $(CONFIG)
	mkdir -p $(dir $@)
	sed 's/reltol=1e-5 vntol=1e-9 abstol=1e-15/reltol=1e-6 vntol=1e-10 abstol=1e-16/' $< > $@
	grep -q 'reltol=1e-6' $@

$(addprefix converge-,$(CORNERS)): converge-%: $(TIGHT) rtl layout sequencer
	signoff sim $(TIGHT) sfdr --corner $* --samples 0 --at cm=1.0 --out build/converge/$*

# the model bench at every corner, one after another because each runs two ngspice jobs, then the
# datasheet's sfdr3 curves from its sweeps (needs matplotlib)
model: $(addprefix model-,$(CORNERS))
	$(PYTHON) -m risetrack.plot_model $(addprefix build/model/,$(CORNERS)) --doc doc

$(addprefix model-,$(CORNERS)): model-%: rtl layout sequencer
	signoff sim $(CONFIG) model --corner $* --samples 0 --out build/model/$*

# shortest bench of every block at the crossings of the supply, temperature, process and passive
# ranges that the sign-off corners leave out, outside CI
CROSSED := ss_cold_1v9 ff_hot_1v7 ss_cold_low_rc ss_hot_low_rc ff_cold_high_rc ff_hot_high_rc sf_cold_1v7 \
	sf_cold_low_rc sf_hot_1v7 sf_cold_1v9 sf_hot_1v9 fs_cold_1v7 fs_hot_1v7 fs_cold_1v9 fs_hot_1v9

crossed: crossed-blocks crossed-sfdr

crossed-blocks: rtl layout sequencer
	set -e; for corner in $(CROSSED); do \
	    signoff sim corners/crossed_core.toml core_sfdr --corner $$corner --samples 0 --out build/crossed/$$corner/core; \
	    signoff sim corners/crossed.toml function stability settling powerdown wakeup --corner $$corner \
	        --samples 0 -j 2 --out build/crossed/$$corner/macro; \
	done

crossed-sfdr: rtl layout sequencer
	set -e; for corner in $(CROSSED); do \
	    signoff sim corners/crossed.toml sfdr undersampled --corner $$corner --samples 0 --at cm=1.0 -j 2 \
	        --out build/crossed/$$corner/sfdr; \
	done

# sfdr in both zones at the edges of the input common-mode and reference window, every corner, and at
# the common-mode edges of the crossed corners of least margin, outside CI
comma := ,
space := $(subst ,, )
window: rtl layout sequencer
	signoff sim $(CONFIG) sfdr undersampled --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
	    --at cm=0.9,1.1 -j 4 --out build/window/cm
	signoff sim $(CONFIG) sfdr undersampled --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 \
	    --at cm=1.0 --at reference=0.9u,1.1u -j 4 --out build/window/reference
	signoff sim corners/crossed.toml sfdr undersampled --corner sf_cold_low_rc,sf_cold_1v7,sf_hot_1v7,ff_hot_1v7 \
	    --samples 0 --at cm=0.9,1.1 -j 4 --out build/window/crossed

# both zones under mismatch, ten samples at the slow, cold end of the window, outside CI
window-mismatch: rtl layout sequencer
	signoff sim corners/mismatch.toml sfdr undersampled --corner ss_cold,sf_cold_low_rc --samples 10 --at cm=1.0 -j 4 \
	    --out build/window/mismatch

# held offset at tt by device group on the schematic core, into build/offset_breakdown; SAMPLES names
# the spec/offset folder of a signoff mismatch run to check the sum against its draws
offset-breakdown: rtl sequencer
	$(PYTHON) -m risetrack.offset_breakdown $(if $(SAMPLES),--samples $(SAMPLES))

clean:
	rm -rf build
